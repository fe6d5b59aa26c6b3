# deskew bench: all 64 codes at one corner (make CORNER=ss), through signoff from the project's root.
CORNER ?= tt

.PHONY: sim
sim:
	cd ../.. && signoff sim signoff/coir.toml deskew --corner $(CORNER)
