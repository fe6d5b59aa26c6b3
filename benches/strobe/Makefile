# strobe-path bench: runs strobe.py through signoff at CORNER (tt, ss or ff), at the corner's temperature;
# `make drift` runs it at -40, 25 and 105 C.
# make            -> tt
# make CORNER=ss
CORNER ?= tt

.PHONY: sim all drift corners
all: sim

sim:
	cd ../.. && signoff sim signoff/coir.toml strobe --corner $(CORNER)

drift:
	cd ../.. && signoff sim signoff/coir.toml strobe --corner $(CORNER) --at temp=-40,25,105

corners:
	for c in tt ss ff; do $(MAKE) sim CORNER=$$c || exit 1; done
