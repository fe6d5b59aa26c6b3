# dqs_gate bench: runs dqs_gate.sp through signoff at CORNER (tt, ss or ff).
# make            -> tt
# make CORNER=ss
CORNER ?= tt

.PHONY: sim all
all: sim

sim:
	cd ../.. && signoff sim signoff/coir.toml dqsgate --corner $(CORNER)

.PHONY: corners
corners:
	for c in tt ss ff; do $(MAKE) sim CORNER=$$c || exit 1; done
