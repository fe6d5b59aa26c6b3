# dfe bench: the sampler pair's IIR feedback (tau and weight codes), its off states, precharge
# injection, IIR fidelity, trim, decision time and supply current, at one corner (make CORNER=ss).
CORNER ?= tt

.PHONY: sim
sim:
	cd ../.. && signoff sim signoff/coir.toml dfe --corner $(CORNER)
