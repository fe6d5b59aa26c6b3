# deser bench: deskew codes 0 and 63, three bursts, the real deskew, dfe and clk_div around the 2:8, at one
# corner (make CORNER=ss), through signoff. `make deck` rewrites deser.sp from gen_deser.py.
CORNER ?= tt

.PHONY: sim deck
sim:
	cd ../.. && signoff sim signoff/coir.toml deser --corner $(CORNER)

deck:
	python3 gen_deser.py
