# dfe helper notes (third pass of the sampler pair: trim, code ranges, offset bench, L1 bench, faults)

For the lead to move into place: design notes (docs/design-notes.md), review lines (docs/review.md) and
pending rows (signoff/pending). Figures are `signoff sim signoff/coir.toml BENCH --corner C` runs of
2026-12-20 in the worktree h/dfe unless a line says "scratch" (a deck in build/scratch, not committed).

## Design notes

### dfe: the trim's fingers reached 18 mV; a capacitive trim replaces them (third pass, 1 of 4)
- Symptom: trim_range_mv 18 / 50 / 20 and trim_lsb_mv 3.95 / 1.95 / 3.95 (tt / ss / ff, second pass);
  signoff/pending dfe-contract.
- Cause: in the double tail a finger in parallel with an input device slows its own side through its
  source diffusion on the floating source more than its current speeds it ("dfe: the trim's sign turned
  over in the double tail"); the two effects nearly cancel and their balance moves with the corner.
- Fix: NMOS varactors (gate on x1 or x2, source and drain on a select line, 2^k of them for bit k) on the
  first stage's integrating nodes: the loaded side falls more slowly, so the threshold moves by
  (I / gm)(dC / C_x), with nothing on the amplifier's output. 0.15/0.27 um a unit. Result (dfe bench):
  trim_lsb_mv 2.38 / 2.52 / 2.59, trim_range_mv 62.7 / 57.4 / 68.6, trim_step_min_mv 2.35 / 1.82 / 2.35
  (tt / ss / ff): met (range >= 40, step <= 3). The fingers' gate load (up to 31 of them a side) left
  the amplifier's output.

### dfe: the trim's select lines kicked by x gave 8 mV at code 0 (third pass, 2 of 4)
- Symptom: scratch staircase (pair alone, stiff inputs, fb_en = 0) at tt with the first varactor trim:
  the clk_e latch balanced at -8.4 mV and the clk_o latch at +8.5 mV at code 0, and codes 1..31 stepped
  unevenly (4.3, 7, 10, 13 mV at 1, 2, 4, 8).
- Cause: each select line was a NAND output whose pull-up depended on the sign bit (one PMOS on for sign
  1, two for sign 0); x swings 1.2 V at each decision and kicks the line through the varactors' overlap,
  so the two sides' lines moved differently.
- Fix: each bit's line driven by an inverter scaled with the bit (0.3 um a unit) behind a NOR decode, and
  held by a PMOS decap of the varactor's size. Same staircase: 0.03 mV at code 0, steps of 3.8 mV a
  code evenly at 0.15/0.30 um (scratch, tt).

### dfe: the trim step does not scale with the varactor's area (third pass, 3 of 4)
- Symptom: scratch staircases: 0.15/0.30 um 3.8 mV a code, 0.15/0.35 um 3.1 mV, 0.15/0.31 um 2.75 mV
  (tt) and up to 2.9 mV at ff; 0.15/0.29 um 2.0..2.75 mV over corners with the 15 -> 16 step at ff at 2.75.
- Cause: the gate overlap and fringe, on in both states, carry a large part of a minimum-width device's
  capacitance; the step goes roughly as W (L - 0.22 um).
- Fix: 0.15/0.27 um, which leaves 0.4 mV of room under the 3 mV step at ff and 17 mV over the 40 mV range
  at ss (dfe bench figures above).

### dfe: at ss the dump is cut short by the clock (third pass, 4 of 4; not fixed)
- Symptom: with the flying-capacitor unit 1.5 times larger (12.6 -> 18.9 fF) step1_mv_w1 rose x1.5 at tt
  (26.5 -> 39.6 mV) and ff (23 -> 36 mV) but only 24 -> 26 mV at ss.
- Cause: at ss a decided 1 of 100 mV reaches dpd some 480..530 ps after the clock's edge (scratch probe:
  local clock 118 ps, x at 0.6 V 188 ps, p 248, o 308, a 352, dpb 448, dpd 528 ps), and the dump ends with
  the clock ~625 ps after the edge, so the flying capacitors move about 60% of their charge before the
  other latch's edge; the rest arrives during its aperture. Upsizing the local clock and the NAND3 took
  dpd 46 ps earlier but de 30 ps later (scratch), and was not kept.
- Fix: none in this pass. It is the decision time of docs/interfaces.md (250 ps at ss against 509 ps,
  dfe-contract); until it is met the step at ss reaches 26..152 mV (wt 1..7) at the next edge, and more
  (about 1.4 x at the other latch's aperture, scratch) as the dump ends.

## Review lines (docs/review.md)

| finding | test | result | run |
|---|---|---|---|
| L1 kickback into the amplifier's output | bench `dfeamp` (benches/dfe/dfe_amp.sp): the dfe behind a real rx_amp and rx_bias; kick_mv_t1..4 at the aperture, margin_mv_t1..4, ok_t1..4 for +-30 mV deep in runs of ones and zeros and right after an opposite decision, ok_all | FILL | `signoff sim ... dfeamp --corner tt/ss/ff` |
| L6 trim found at one common mode of the legs, used at another | bench `dfe`: legs_cm_mv, trim_cm_shift_mv_c0/_c16, trim_cm_err_mv; bench `offset`: res_cm_mv (the clk_o latch after five forced decisions with the legs at their running common mode) and res_preamble_mv | FILL | `signoff sim ... dfe`, `... offset --samples 30` |
| L7 codes at the ends of their ranges, tau not monotonic | bench `dfe`: rho_t0..7, w_mv_w1..7, tau_monotonic, wt_monotonic, aperture_ps to 2 ps | tau string one code up (x1.17), flying unit x1.5; tau_monotonic 1 and wt_monotonic 1 at tt, ss, ff; centring to be read from the lane's next run | `signoff sim ... dfe` |
| R7 (offset part) calibration with the feedback live | bench `offset`: fb_en = 0 and cal = 1 for the search; before_mv and residual_mv of both latches, 30 samples a corner | FILL | `signoff sim ... offset --corner C --samples 30` |
| second review, case 5: trim carried over temperature | bench `offset`: code held from 25 C, res_cold_mv (-40 C), res_hot_mv (105 C), res_up_mv / res_down_mv (5% supply step) | FILL | the same |

## Pending rows proposed (signoff/pending)

- `coir:spec:offset_residual`: remove if the 90 runs pass (FILL).
- `dfe-contract`: drop the trim half (met); keep the decision time (FILL: t_decide_ps tt / ss / ff).
- `review-case-5`: remove when the offset bench's rows hold (FILL).
