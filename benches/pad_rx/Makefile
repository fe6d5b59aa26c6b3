# pad_rx bench: `make` runs benches/pad_rx/pad.sp at CORNER (tt, ss or ff) through signoff.
CORNER ?= tt
.PHONY: all corners
all:
	cd ../.. && signoff sim signoff/coir.toml pad --corner $(CORNER)
corners:
	for c in tt ss ff; do $(MAKE) CORNER=$$c; done
