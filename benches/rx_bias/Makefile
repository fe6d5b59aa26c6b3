# rx_bias bench: `make` runs benches/rx_bias/bias.sp at CORNER (tt, ss or ff) through signoff.
CORNER ?= tt
.PHONY: all corners
all:
	cd ../.. && signoff sim signoff/coir.toml bias --corner $(CORNER)
corners:
	for c in tt ss ff; do $(MAKE) CORNER=$$c; done
