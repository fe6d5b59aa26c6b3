# deser benches, at one corner (make CORNER=ss), through signoff: `make` runs deser (deskew codes 0 and 63,
# three bursts, the real deskew, dfe and clk_div around the 2:8), `make last` deserlast (the same over one
# burst: the second review's case 2). `make deck` rewrites deser.sp and deser_last.sp from gen_deser.py.
CORNER ?= tt

.PHONY: sim last deck
sim:
	cd ../.. && signoff sim signoff/coir.toml deser --corner $(CORNER)

last:
	cd ../.. && signoff sim signoff/coir.toml deserlast --corner $(CORNER)

deck:
	python3 gen_deser.py
