# dfe benches at one corner (make CORNER=ss):
#   sim  the sampler pair's IIR feedback (tau and weight codes, rho, w, monotonicity), its off states,
#        precharge injection, IIR fidelity, decision time and supply current (benches/dfe/dfe_fb.sp)
#   trim the trim, the aperture and the trim at the legs' running common mode (benches/dfe/dfe_trim.sp)
#   amp  the pair behind a real rx_amp and rx_bias: kick at the aperture and +-30 mV decisions in runs of
#        ones and zeros and after an opposite decision (benches/dfe/dfe_amp.sp, the lane review's L1)
CORNER ?= tt

.PHONY: sim trim amp
sim:
	cd ../.. && signoff sim signoff/coir.toml dfe --corner $(CORNER)
trim:
	cd ../.. && signoff sim signoff/coir.toml dfetrim --corner $(CORNER)
amp:
	cd ../.. && signoff sim signoff/coir.toml dfeamp --corner $(CORNER)
