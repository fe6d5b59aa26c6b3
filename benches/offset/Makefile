# offset bench: the samplers' offset before and after the trim search, one mismatch sample a run, over
# temperature, the supply step, the first preamble decision and the legs' running common mode
# (make CORNER=ss SAMPLES=30).
CORNER ?= tt
SAMPLES ?= 30

.PHONY: sim
sim:
	cd ../.. && signoff sim signoff/coir.toml offset --corner $(CORNER) --samples $(SAMPLES)

# the per-sample plot of a finished run (OUT as given to signoff's --out)
OUT ?= build/signoff/coir.sim.offset
.PHONY: plot
plot:
	cd ../.. && python3 benches/offset/plot_offset.py $(OUT) $(CORNER) docs/plots/offset-$(CORNER).png
