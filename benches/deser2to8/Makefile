# deser bench: deskew codes 0 and 63, three bursts, one run with a late sclk, at one corner (make CORNER=ss),
# through signoff.
CORNER ?= tt

.PHONY: sim
sim:
	cd ../.. && signoff sim signoff/coir.toml deser --corner $(CORNER)
