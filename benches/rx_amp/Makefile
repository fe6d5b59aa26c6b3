# rx_amp bench: `make` runs benches/rx_amp/amp.sp at CORNER (tt, ss or ff) through signoff.
CORNER ?= tt
.PHONY: all corners
all:
	cd ../.. && signoff sim signoff/coir.toml amp --corner $(CORNER)
corners:
	for c in tt ss ff; do $(MAKE) CORNER=$$c; done
