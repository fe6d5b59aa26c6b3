# The channel fixture's bench: insertion loss at 800 MHz (locked row channel_loss) and delay.
# The channel is passive, so only tt is a row; other corners print the same.
CORNER ?= tt

.PHONY: all sim fit
all: sim

sim:
	cd ../.. && signoff sim signoff/coir.toml channel --corner $(CORNER)

# Rederive the skin and dielectric branch weights written in benches/fixtures/channel.sp.
fit:
	python3 fit_branches.py
