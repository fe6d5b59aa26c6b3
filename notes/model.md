# Notes of the helper `model` (for the lead to move into place)

Runs: `signoff sim signoff/coir.toml budget --corner C` in /work/h/model (branch h/model), 2026-12-20; the
committed model/data/C.json are the runs of 15:02 (ss), 15:21 (tt) and 15:32 UTC (ff), each named in `run`.
Figures from those files through model.link.budget (what the bench prints; tt / ss / ff):

| figure | tt | ss | ff |
|---|---|---|---|
| eye_height_mv (1e-12) | 258.2 | 219.0 | 281.7 |
| voltage_margin_mv | 246.2 | 207.0 | 269.7 |
| eye_width_ui (1e-12) | 0.742 | 0.758 | 0.755 |
| noise_mv_rms (amplifier .noise + latch, stated) | 1.13 | 1.19 | 1.05 |
| jitter_ps_rms (stated) | 2.24 | 2.24 | 2.24 |
| t_item_supply_up / down_ps (measured) | -99.9 / +124.3 | -131.5 / +169.7 | -79.0 / +98.0 |
| t_items_fixed_ps | 148.5 | 194.7 | 120.6 |
| strobe to left / right edge, ps | 230 / 234 | 239 / 235 | 235 / 237 |
| timing_margin_ui (before the drift run) | 0.131 | 0.065 | 0.183 |
| bench time, s (two ngspice processes, load 9..14) | 747 | 708 | 652 |

## Proposed docs/design-notes.md entries

### budget: the strobe path moves 100..170 ps for a 5% supply step (L4 measured)
- Symptom: the budget's timing margin is 0.131 UI at tt and 0.065 UI at ss against 0.15 UI, with every eye
  edge 230..239 ps from the placed strobe; the supply item alone is 124 ps (tt) and 170 ps (ss) a side.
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

### lane: measure_deskew steps the code while the measured edge is in flight
- Symptom: the deskew curve of lane.measure_deskew at ss alternates by -19..+43 ps a code above code 40
  (budget runs of 14:33 UTC, ss), where the deskew bench's largest step is 13.7 ps; the budget's deskew item
  (half the largest step) read 21.6 ps at ss.
- Cause: the code steps 0.3 ns before each two-period segment, which is 0.325 ns after the edge measured in
  the segment before; the deskew takes 150..1000 ps, so the next code's loads switch while that edge is still
  in flight (worst at ss, where the delay is longest).
- Fix: benches/budget/measure.py measure_deskew: three-period segments, the code stepped 0.6 ns before each
  (at least 1.2 ns after the last measured edge, 2.5 ns before the next); at ss the largest step is then
  14.7 ps and the item 7.3 ps (budget run of 15:04 UTC, ss). The lane's own function is the lane helper's
  to change (its dsk code choice at ss reads the same curve).

### budget: a bookkeeping fault stopped the first ss run
- Symptom: `budget ss: the command of bench budget exited with 1: TypeError: keywords must be strings`.
- Cause: the strobe's two transients' results (dicts keyed by integer dqs_delay codes) were merged with
  `dict(a, **b)`, which needs string keys.
- Fix: `{**a, **b}` (commit after 77a83dc); a fake-function dry run of measure_all checks the bookkeeping.

## Proposed pending rows (signoff/pending)
- Replace the rows `coir:spec:timing_margin`, `coir:spec:voltage_margin` and `model` (the model and the bench
  exist now) with:
  `coir:spec:timing_margin   the budget's timing margin, before the drift run, is 0.131 / 0.065 / 0.183 UI
  (tt / ss / ff) against 0.15: the strobe path less the DQ path moves 124 / 170 / 98 ps for a 5% VDD step
  (L4, measured in transistors by the budget) against the 20 ps item; the drift run (make drift) is not built
  yet (signoff sim signoff/coir.toml budget --corner C, 2026-12-20)`
- voltage_margin is met at every corner (246 / 207 / 270 mV); the row `coir:spec:voltage_margin` goes.
- `budget-time   the budget takes 747 / 708 / 652 s (tt / ss / ff) on two ngspice processes against the 6 minutes of
  architecture.md ("Budgets", Simulation) on a machine at load 9..11: its decks (strobe path at five dqs_delay
  codes and at +-5% VDD, fifteen DFE codes, pulses, aperture, deskew, noise) take about 900 CPU-seconds`
- `model-agreement-risk` (for the lane helper's row model_agreement): the model is a linear superposition
  of the single-bit pulse from the long-zero state; at tt its peak-distortion inner eye is 280 mV where the
  lane's own pattern margin (simulated bursts with the IIR recursion) gives about 2 x 106..118 mV and the
  transistor lane's eye 135..150 mV (/work/ci_clone run of 12:14, /work/h/lane run of 14:04). The amplifier's
  large-signal response and the DFE's running feedback (iir_err_mv 39 / 54 / 19 in the dfe bench) are what
  the linear model leaves out; eye_for_bursts reports what the model sees. With the lane's own bursts
  (make_schedule of lane.py) and codes (tau 7, wt 4) on model/data/tt.json, eye_for_bursts gives 222 mV at
  the lane's t_sample (1138 ps) and 181..193 mV at its clock crossings (t_sample less the 90 ps aperture,
  less the 17 ps the lane's strobe lands early): 35..65% over the transistor lane's 135 mV.
- The pulse with the samplers' clocks running (a scratch run at tt, 15:05 UTC, /tmp/prtest: lane.front_text
  with complementary 800 MHz clocks on the latches, fb_en = 0, the difference of a run with the bit and one
  without): peak 330 mV against 373 mV held, h1 198 against 157 mV, h2 81 against 55 mV, with the latches'
  kick left in it as 15..40 mV notches at the clock edges; eye_for_bursts at the lane's crossings then gives
  168..182 mV, still 25..35% over the lane. The held-clock pulse (lane.measure_pulse) stays the model's: the
  running one depends on the clock's phase, which the statistical eye sweeps. For model_agreement the lane
  helper may want lane.measure_pulse with the clocks running at the lane's own phase (the lane review's L2).

## Proposed review lines (docs/review.md)
- R4 (first bit after a gap): the model starts every burst from v_F = 0 and decides the preamble's three
  zeros first (link.c_n, link.burst_x); test tests/test_model.py::test_peak_distortion_of_a_known_pulse
  (inner eye h0 - w rho^3 / (1 - rho) with a matched DFE); passes (pytest, 2026-12-20).
- R8 (timing budget): the budget prints edge_slope_mv_per_ps (1.14 / 0.63 / 1.54 mV/ps), each item
  t_item_*_ps and eye_width_ui (0.742 / 0.758 / 0.755) at 1e-12 (signoff sim ... budget, 2026-12-20).
- L4 (supply step): measured in transistors by the budget at every corner, t_item_supply_up_ps and
  t_item_supply_down_ps: -100 / +124 ps (tt), -132 / +170 ps (ss), -79 / +98 ps (ff): not met (20 ps).
- R5 (clk_e against clk_o through the transistor dqs_rx): the budget measures it (`spacing`, half of it the
  item t_item_spacing_ps): 10.1 / 14.5 / 0.7 ps spacing (tt / ss / ff).

## For the lead
- `make budget CORNER=ss` runs `signoff sim signoff/coir.toml budget --corner $(CORNER)` (as `lane`); the
  [[bench]] budget entry is in signoff/coir.toml (minutes = 20).
- After a run, `python3 -m model.figures take build/signoff/coir.sim.budget/spec/budget/C C` refreshes
  model/data/C.json and `python3 -m model.plots` the plots (benches/budget/Makefile: take, plots).
