# budget bench: the corner's block figures in transistors (benches/budget/measure.py, the lane's own
# functions), then the model (model/link.py): eyes at 1e-12, voltage and timing margins, timing items
# (make CORNER=ss). `take` copies the run's figures into model/data/CORNER.json (committed, generated);
# `plots` draws docs/plots/stat-eye-*.png and bathtub-ss.png from the committed figures.
CORNER ?= tt

.PHONY: sim take plots
sim:
	cd ../.. && signoff sim signoff/coir.toml budget --corner $(CORNER)

take:
	cd ../.. && python3 -m model.figures take build/signoff/coir.sim.budget/spec/budget/$(CORNER) $(CORNER)

plots:
	cd ../.. && python3 -m model.plots
