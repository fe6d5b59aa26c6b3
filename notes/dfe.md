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

### dfeamp: the last test bit missed its +30 mV margin (bench, first run)
- Symptom: `signoff sim ... dfeamp --corner tt`, first version: T4 (+30 mV right after a 0) read -15.6 mV
  of margin and decided 0, T3 -51 mV instead of -30 mV.
- Cause: the test bits' DQ levels were set from two runs with each test's margin linear in its own level
  alone; T3's level, moved from a full 0 to a marginal one, changed the amplifier's tail under T4 (and
  the decisions before T3 changed T3's start).
- Fix: a second setting pass from the margins of the run with the first levels (a Newton step with the
  same slopes); the bench then reads the run with those levels, and the clocks-held run for the kick.

### offset: ngspice took `$kb[pwl]` for an index of the variable kb (bench, first run)
- Symptom: every code searched to 31 (both latches decided 1 at every code) in a scratch run of the offset
  deck.
- Cause: `alter @Ve$kb[pwl]` expands `$kb[pwl]` as the variable kb indexed by "pwl", so no source changed.
- Fix: `set src = "@Ve{$kb}[pwl]"` then `alter $src = ...`.

### offset: 131 s of CPU a run (bench, first runs)
- Symptom: one sample took 84..131 s of CPU (scratch, tt, load 13..19 on 8 cores) against about 40 s.
- Cause: 30 transients, each with its own operating point (about 1.1..1.7 s with gmin stepping), a
  gallop that spent 4 transients a condition, and a part-5 search that began at the held code rather than
  where v_F puts the balance.
- Fix: windows of 8 codes bisected in 3 transients (extended only when the balance is at an edge), part
  5 starting from the expected v_F: 22 transients, 53 s of CPU under the same load. Still over 40 s on
  this machine; not lower without fewer parts.

### offset: 13 of 30 samples over 12 mV at tt, most with the port on the legs (not fixed)
- Symptom: `signoff sim signoff/coir.toml offset --corner tt --samples 30` (2026-12-20, 14:58..15:36):
  residual_mv 4.76..30.0 mV, 13 samples over 12 mV; by part, samples over 12 mV and the largest: legs at
  their running common mode (res_cm_mv) 12, 30.0 mV; -40 C (res_cold_mv) 4, 14.3; supply up 1, 14.3; first
  preamble decision (res_preamble_mv) 2, 14.3; 105 C 0, 11.9; supply down 0, 11.9. before_mv 9.5..59.5 mV
  (held codes -23..24, sigma about 10 codes).
- Cause (as far as read): the code is searched with fb_en = 0, the port tied to vss through 30 ohm; in
  use the port sits on the legs (0.92 pF each, at rest at the first preamble decision and some 95 mV up
  at the aperture when running). Each decision's x-node charge then lifts the legs during the decision,
  each side by its own charge, so the latch's mismatch acts through a different source impedance and
  level than when it was trimmed: the offset moves by up to some 15 mV in samples with small codes (6:
  code 1, 16.2 mV) and more with large ones (11: code 22, 30 mV). The capacitive trim's step goes as
  I / gm, so a large code also moves with temperature (14.3 mV at -40 C for codes 17 and -23). The
  part-5 test decision follows decisions forced with codes -31 / +31, which a running lane does not
  make, so part of res_cm_mv may be that history; not separated yet.
- Fix (proposed, not made: the cell was frozen at 16:05 for the lane): search the trim with the port on
  the legs and the latches running, as they run in the lane: wt = 0 opening the dump paths but leaving the
  port on the legs (fb_en alone choosing the port), and the search made with fb_en = 1, wt = 0, cal = 1, so
  that the legs sit at their running common mode while each latch decides (R7 still holds: nothing is
  dumped); and a smaller raw offset (sigma about 24 mV at the sampler input now, the trim's range 57..69
  mV) so that the codes, and what temperature does to them, stay small.

## Review lines (docs/review.md)

| finding | test | result | run |
|---|---|---|---|
| L1 kickback into the amplifier's output | bench `dfeamp` (benches/dfe/dfe_amp.sp): the dfe behind a real rx_amp and rx_bias (16 fF of wire a side), fb_en = 1, tau 2, wt 3; test bits T1 +30 mV deep in ones, T2 -30 mV deep in zeros, T3 -30 mV right after a 1, T4 +30 mV right after a 0; row review_l1_decisions (ok_all) | all 25 bits right at tt, ss and ff (ok_all 1). Kick at the aperture (clocked less clocks held, ap - an) T1..T4: 10.4 / -11.3 / 17.1 / -3.1 mV (tt), 13.2 / -16.2 / 11.5 / -3.6 (ss), 7.3 / -6.4 / 12.9 / 3.0 (ff). Margins read: T1, T2 at 30.0 / -30.4 (tt), 30.0 / -30.1 (ss), 30.0 / -31.3 (ff); T3 and T4 missed their setting (T3 -2.8 / -14.9 / -9.1 mV, decided right; T4 +57 / +46 / +57 mV) | `signoff sim signoff/coir.toml dfeamp --corner tt/ss/ff`, 2026-12-20 15:37..15:48 |
| L6 trim found at one common mode of the legs, used at another | bench `dfe`: legs_cm_mv, trim_cm_shift_mv_c0/_c16, trim_cm_err_mv (nominal devices); bench `offset`: res_cm_mv (clk_o latch after five decisions, legs running) and res_preamble_mv (clk_e latch, first decision with fb_en = 1) with mismatch | nominal: legs 88 / 87 / 84 mV up, the trim's step at code 16 moves 3.6 / 1.9 / 1.8 mV (tt / ss / ff). With mismatch, tt, 30 samples: res_cm_mv 1.5..30.0 mV, 12 samples over 12 mV; res_preamble_mv up to 14.3 mV (2 over). Not met: see the design note "offset: 13 of 30 samples over 12 mV at tt" | `signoff sim ... dfe --corner C`; `signoff sim ... offset --corner tt --samples 30`, 2026-12-20 |
| L7 codes at the ends of their ranges, tau not monotonic | bench `dfe`: rho_t0..7, w_mv_w1..7, tau_monotonic, wt_monotonic, aperture_ps (bisected to 2 ps) | tau string one code up (617..1752 / 727..1942 / 514..1510 ps), flying unit 1.5 x (w 41..245 / 27..174 / 35..223 mV over wt 1..7); tau_monotonic 1, wt_monotonic 1 at tt, ss, ff; aperture 102 / 135 / 79 ps. At ss the step grows less (26 -> 27 mV at wt 1): the dump is cut by the clock (design note 4 of 4). Whether the lane's choices now sit inside the ranges is for the lane's next run | `signoff sim ... dfe --corner C`, 2026-12-20 14:42..15:00 |
| R7 (offset part) calibration with the feedback live | bench `offset`: the search with fb_en = 0, cal = 1; before_mv, residual_mv of both latches | tt, 30 samples: before_mv 9.5..59.5 mV, residual_mv 4.8..30.0 mV, 13 over 12 mV (row offset_residual missed). ss, 10 samples: before 12.6..35.3, residual 5.9..15.1 (4 over: legs 15.1, -40 C 12.6, 105 C 12.6). ff, 8 samples: before 10.4..57.0, residual 6.3..20.7 (3 over: 105 C 20.7, legs 20.5, -40 C 15.5) | `signoff sim ... offset --corner tt --samples 30 -j 2`, 14:58..15:36; `--corner ss --samples 10 -j 1`, 15:37..16:03; `--corner ff --samples 8 -j 1`, 15:49..16:03 |
| second review, case 5: trim carried over temperature | bench `offset`: code held from 25 C; res_cold_mv, res_hot_mv, res_up_mv, res_down_mv | tt, 30 samples: -40 C up to 14.3 mV (4 over 12), 105 C up to 11.9, supply +60 mV up to 14.3 (1 over), -60 mV up to 11.9 (each bound includes one code of quantisation, 2.38 mV) | the same |
| R2, R7 planted faults | tests/faults/r2_dump_wrong_leg.patch (fails review_r2_step_after_1), tests/faults/r7_fboff_dump_closed.patch (fails review_r7_fboff), [[fault]] entries | scratch runs of the dfe bench's runs 2..4 on the patched cell at tt: step1_mv_w1 -37.9 mV (clean +39.6), fboff_step_mv 257 mV (clean 0.0004); signoff's own fault run (every corner, the whole dfe bench) not run here | scratch decks in build/scratch, 2026-12-20 15:37 |

## Pending rows proposed (signoff/pending)

- `coir:spec:offset_residual`: replace "not built yet" with: the offset bench misses at tt: residual_mv
  up to 30.0 mV, 13 of 30 samples over 12 mV, mostly with the legs at their running common mode (res_cm_mv
  up to 30.0) and at -40 C (14.3); the trim is searched with the port at vss and used with the port on
  the legs (`signoff sim signoff/coir.toml offset --corner tt --samples 30`, 2026-12-20); ss (10
  samples) 15.1 mV and ff (8 samples) 20.7 mV (105 C with a code of 21); 30 samples at ss and ff not run
  here (about 3 minutes a sample on this machine under its load).
- `dfe-contract`: drop the trim half (met: trim_range_mv 62.7 / 57.4 / 68.6, trim_lsb_mv 2.38 / 2.52 /
  2.59); keep the decision time: t_decide_ps 357 / 509 / 256 against 250 ps at ss.
- `review-case-5`: the offset bench is built; keep the row with its figures (-40 C up to 14.3 mV at tt).
- new `dfe-l6`: the trim does not hold with the port on the legs (res_cm_mv up to 30 mV at tt); the
  proposed fix is in the design note.
- `tool:` none.
