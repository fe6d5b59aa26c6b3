# Notes of the helper `model` (for the lead to move into place)

Runs: `signoff sim signoff/coir.toml budget --corner C` in /work/h/model (branch h/model), 2026-12-20:
tt 14:01..14:11 UTC, ss 14:22..14:33 UTC, ff after 14:33 UTC (figures in model/data/C.json, `run` names each).

## Proposed docs/design-notes.md entries

### budget: the strobe path moves 100..170 ps for a 5% supply step (L4 measured)
- Symptom: the budget's timing margin is 0.149 UI at tt and 0.043 UI at ss against 0.15 UI, with every eye
  edge 236..242 ps from the placed strobe; the supply item alone is 123 ps (tt) and 170 ps (ss) a side.
- Measured (benches/budget/measure.py, measure_supply: lane.measure_strobe at one dqs_delay code and deskew
  32, and lane.measure_pulse, at VDD x 1.05 and x 0.95 of the corner's): the strobe path's DRAM-edge-to-clk_e
  delay at tt, code 25: 1701 ps, 1601 ps at +5%, 1828 ps at -5%; at ss, code 0: 1971 / 1833 / 2151 ps. The DQ
  path's pulse edge moves 2..10 ps. Strobe less DQ: up -98 / -132 ps, down +123 / +170 ps (tt / ss), against
  the 20 ps item of architecture.md ("Budgets") and the review's 60 ps estimate (design-review.md, L4).
- Cause: some 1.6..2 ns of CMOS gates (dqs_rx's output stages, dqs_gate, dqs_delay's starved stages, clk
  buffers, deskew) on the bare VDD; a delay of CMOS gates moves about 1:1 with the relative supply change
  times its length (6..9% of 1.7..2 ns here).
- Fix: not this helper's (strobe path): L4's regulated or replica-biased strobe supply, supply-compensated
  stages, or a shorter path. The budget keeps the item as measured.

### budget: a bookkeeping fault stopped the first ss run
- Symptom: `budget ss: the command of bench budget exited with 1: TypeError: keywords must be strings`.
- Cause: the strobe's two transients' results (dicts keyed by integer dqs_delay codes) were merged with
  `dict(a, **b)`, which needs string keys.
- Fix: `{**a, **b}` (commit after 77a83dc); a fake-function dry run of measure_all checks the bookkeeping.

## Proposed pending rows (signoff/pending)
- Replace the rows `coir:spec:timing_margin`, `coir:spec:voltage_margin` and `model` (the model and the bench
  exist now) with:
  `coir:spec:timing_margin   the budget's timing margin, before the drift run, is 0.149 / 0.043 / (ff) UI
  (tt / ss / ff) against 0.15: the strobe path less the DQ path moves 123 / 170 ps for a 5% VDD step (L4,
  measured in transistors by the budget) against the 20 ps item; the drift run (make drift) is not built yet
  (signoff sim signoff/coir.toml budget --corner C, 2026-12-20)`
- voltage_margin is met at tt and ss (250 / 210.5 mV) in the model; it needs no row unless ff misses.
- `budget-time   the budget takes 602 / 652 s (tt / ss) on two ngspice processes against the 6 minutes of
  architecture.md ("Budgets", Simulation) on a machine at load 9..11: its decks (strobe path at five dqs_delay
  codes and at +-5% VDD, fifteen DFE codes, pulses, aperture, deskew, noise) take about 900 CPU-seconds`
- `model-agreement-risk` (for the lane helper's row model_agreement): the model is a linear superposition
  of the single-bit pulse from the long-zero state; at tt its peak-distortion inner eye is 280 mV where the
  lane's own pattern margin (simulated bursts with the IIR recursion) gives about 2 x 106..118 mV and the
  transistor lane's eye 135..150 mV (/work/ci_clone run of 12:14, /work/h/lane run of 14:04). The amplifier's
  large-signal response and the DFE's running feedback (iir_err_mv 39 / 54 / 19 in the dfe bench) are what
  the linear model leaves out; eye_for_bursts reports what the model sees.

## Proposed review lines (docs/review.md)
- R4 (first bit after a gap): the model starts every burst from v_F = 0 and decides the preamble's three
  zeros first (link.c_n, link.burst_x); test tests/test_model.py::test_peak_distortion_of_a_known_pulse
  (inner eye h0 - w rho^3 / (1 - rho) with a matched DFE); passes (pytest, 2026-12-20).
- R8 (timing budget): the budget prints edge_slope_mv_per_ps (0.76 / 0.79 mV/ps tt / ss), each item
  t_item_*_ps and eye_width_ui (0.771 / 0.758) at 1e-12 (signoff sim ... budget, 2026-12-20).
- L4 (supply step): measured in transistors by the budget at every corner, t_item_supply_up_ps and
  t_item_supply_down_ps: -98 / +123 ps (tt), -132 / +170 ps (ss): not met (20 ps).

## For the lead
- `make budget CORNER=ss` runs `signoff sim signoff/coir.toml budget --corner $(CORNER)` (as `lane`); the
  [[bench]] budget entry is in signoff/coir.toml (minutes = 20).
- After a run, `python3 -m model.figures take build/signoff/coir.sim.budget/spec/budget/C C` refreshes
  model/data/C.json and `python3 -m model.plots` the plots (benches/budget/Makefile: take, plots).
