# vref_ladder bench: `make` runs benches/vref_ladder/vref.sp at CORNER (tt, ss or ff) through signoff.
CORNER ?= tt
.PHONY: all corners
all:
	cd ../.. && signoff sim signoff/coir.toml vref --corner $(CORNER)
corners:
	for c in tt ss ff; do $(MAKE) CORNER=$$c; done
