# dqs_gate benches: run dqs_gate.sp (bench dqsgate) or dqs_gate_open.sp (bench dqsopen, the second review's
# case 1 alone) through signoff at CORNER (tt, ss or ff).
# make            -> dqsgate at tt
# make CORNER=ss
# make open       -> dqsopen
CORNER ?= tt

.PHONY: sim all open corners
all: sim

sim:
	cd ../.. && signoff sim signoff/coir.toml dqsgate --corner $(CORNER)

open:
	cd ../.. && signoff sim signoff/coir.toml dqsopen --corner $(CORNER)

corners:
	for c in tt ss ff; do $(MAKE) sim CORNER=$$c || exit 1; done
