# notes/speed: the block benches' CPU (issue 7), for the lead to move into place

Branch s2/speed, from main c3c8f10. Files changed: benches/dqs_gate/dqs_gate.sp, benches/dfe/dfe_fb.sp,
benches/dfe/dfe_trim.sp (new), benches/dfe/Makefile, benches/deskew/deskew.sp, benches/strobe/strobe.py,
signoff/coir.toml (bench dfetrim, rows dfe_trim_range and dfe_trim_step). All runs below on this machine,
2026-12-20, with other sessions' jobs on it (load 8..17 on 8 logical CPUs): the CPU seconds of one run
depend on that load by up to 1.6 times, so the gains are taken from pairs of decks run side by side (same
load) and from ngspice's own counts (`rusage everything`: time points, iterations), and the signoff runs'
minutes are given as measured.

## Design-notes entries (docs/design-notes.md)

### block benches: CPU for issue 7 (where it goes)
- Symptom: the block benches cost (CI run of ff12354, minutes a corner under load) dqsgate 9..10, deser
  9..11, strobe 7..9, dfe 5..6, deskew 4..5, and the faults group reruns dqsgate, deser and dfe (twice) at
  every corner.
- Cause: ngspice's own counts (`rusage everything` after each transient, scratch copies of the decks, tt):
  the device evaluation of the PSP103 transistors takes 85..93 % of a transient (dqsgate 160 of 185 s,
  deser's delay run 38.5 of 43.5 s, deskew 3.5 of 3.8 s a code); the matrix factor and solve take 2..7 %. So
  the cost is time points x Newton iterations x transistors, and the sparse solver does not matter: KLU ran
  the dqsgate run 3 % faster (176.6 against 185.0 s) and made deser's operating point 1700 iterations
  instead of 480 (its transient the same). Every operating point of these benches falls back to dynamic
  gmin stepping after 100 failed direct iterations (dfe: 330 of a short run's 718 iterations are the
  operating point). A `reset` parses the deck again: 0.5 s of a deskew code's 4.8 s, 5 s of each of
  deser's four runs.
- Fix: per bench below; no cell, stimulus, tolerance or measure changed, so every figure keeps its meaning.
- Run: scratch copies of the build/signoff decks under /tmp, `ngspice -b` with signoff's .spiceinit, 2026-12-20
  20:05..20:50.

### dqsgate bench: a 5 ps largest step where 10 ps fits the edges
- Symptom: 16037 time points in each 67.75 ns run (4.2 ps on average): the 5 ps bound set every step, also
  in the 26 ns a run with the gate closed and in the flat half of every strobe period.
- Cause: the bound came from the first-cut gate's stop at a strobe breakpoint with 10 ps ("dqs_gate: scratch
  bench stopped at a strobe breakpoint"); the edges themselves take shorter steps from the truncation error.
- Fix: `tran 2p tstop 0 10p`: 9884 points a run (about 750 rejected and retaken shorter at the edges),
  28 % fewer Newton iterations. No timestep-too-small at tt, ss (the case-1 fault's run) or ff.
- Run (the old and new deck side by side, same load, tt): 554 against 372 CPU s (-33 %). Figures, old / new:
  false_edges 0 / 0, edges_bl0 11 / 11, edges_bl1 19 / 19, closed_low 1 / 1, gate_dcd_ps -1.863 / -1.963,
  gate_delay_ps 94.28 / 94.46, gate_delay_fall_ps 92.41 / 92.50, rx_to_gated_ps 217.18 / 217.67,
  rx_to_dly_ps 547.91 / 548.63, close_ps 346.81 / 346.65, gate_idd_ua 113.02 / 113.12
  (`signoff sim signoff/coir.toml dqsgate --corner tt`, 19:56 and 20:33). 20 ps (10 % less CPU again) moved
  them up to 1.4 ps (rx_to_dly 549.27): not taken. ff (`... dqsgate --corner ff`, 21:16): false_edges 0,
  edges_bl0 11, edges_bl1 19, closed_low 1, gate_delay_ps 75.29, rx_to_dly_ps 445.11, close_ps 256.29 (the
  old deck's ff run was not repeated here); ss (21:44): false_edges 0, edges_bl0 11, edges_bl1 19,
  closed_low 1, gate_delay_ps 125.45, rx_to_dly_ps 714.76, close_ps 479.56. Left: starting each run's bursts at its own lead (t0 = lead +
  2.1 ns) would save 14 % more, but shortens the closed-gate stretches with noise that false_edges also
  counts; not done.

### dfe bench: the R2 and R7 faults reran the trim search at every corner
- Symptom: each of the six fault reruns of bench dfe (r2_dump_wrong_leg, r7_fboff_dump_closed, three
  corners) ran all 83 transients, 63 of them the trim search, the aperture and the trim at the legs'
  running common mode (L6), which no row of R2 or R7 reads.
- Cause: one deck for the feedback and the trim; tool-notes.md: aim each fault at a short bench.
- Fix: runs 7, 7b and 7c moved unchanged to benches/dfe/dfe_trim.sp, bench dfetrim (its figures trim_lsb_mv,
  trim_range_mv, trim_step_min_mv, aperture_ps, legs_cm_mv, trim_cm_shift_mv_c0/_c16, trim_cm_err_mv);
  dfe_fb.sp sets before run 8 the state the trim runs left (fb_en 0, 1 ohm sources, tau 3, wt 1), so
  t_decide_ps and idd_ua are taken as before. signoff runs only the benches that rows read (README: CI does
  not run dqsdelay), so two rows from docs/interfaces.md's trim contract go with dfetrim: dfe_trim_range
  (trim_range_mv >= 40) and dfe_trim_step (trim_lsb_mv <= 3), met at tt, ss and ff by the third pass (62.7 /
  57.4 / 68.6 and 2.38 / 2.52 / 2.59 mV, README); CI then runs the trim search once a corner, as inside dfe
  before, and the six fault reruns leave it out. Both decks go straight to gmin stepping (`.option
  noopiter`): 618 instead of 718 iterations a short run, the same operating point (gmin stepping starts from
  zero either way).
- Run: `signoff sim signoff/coir.toml dfe --corner tt` and `... dfetrim --corner tt`, 20:39 and 20:52: every
  figure equal to the old deck's to the last printed digit (20:05 run); dfe 97 CPU s, dfetrim 233 s, against
  345 s for the old bench (different loads). Faults still caught: r2 at ss (step1_mv_w1 -25.72, row
  review_r2_step_after_1 missed), r7 at ff (below). dfetrim at ss (21:44): trim_lsb_mv 2.5195, trim_range_mv
  57.408, aperture_ps 135.31, trim_cm_err_mv 1.9375; rows dfe_trim_range and dfe_trim_step met (164 CPU s).

### deskew bench: a parse a code and half a nanosecond past the last edge
- Symptom: 64 runs of 7 ns, each after `alterparam` and `reset`.
- Cause: the reset parses the deck again (0.51 s of a code's 4.8 s); the last measure (clk_e's 4th fall at
  20 %) comes near 5.95 ns at ss for code 63; each operating point fails 100 direct iterations first.
- Fix: the code set by `alter` on the six sources, 6.5 ns runs (the largest step is 5 ps either way, so
  the time points up to 6.5 ns are those of the 7 ns run), `.option noopiter`. The 5 ps step stays: 10 ps
  moved rise_ps and fall_ps by 0.45 ps (interpolated 20/80 % crossings) for 40 % less.
- Run: `signoff sim signoff/coir.toml deskew --corner tt`, 20:05 and 20:53: every figure equal (step_ps
  20.166, range_ps 500.73, monotonic 1, step_min_ps 6.545, skew_eo_ps 3.684, delay_min_ps 205.89, rise_ps
  51.448, fall_ps 43.875, dcd_ps 4.215, idd_ua 354.41, first_ps 0.399); 272 against 193 CPU s (loads
  differ). ss (old deck on a scratch copy, 21:09, and the new, 21:16): equal again (step_ps 13.73, range_ps
  715.51, monotonic 1, step_min_ps 8.765, skew_eo_ps 5.137, delay_min_ps 284.36, rise_ps 70.954, fall_ps
  61.579, dcd_ps 7.737, idd_ua 331.61, first_ps 7.797), 236 and 248 CPU s beside different runs; the first
  eight codes of both decks side by side (tt, scratch): 23.7 against 18.4 CPU s (-22 %).

### deser bench: not changed (its cost is its circuit's)
- Symptom: 9..11 minutes a corner, and the case-2 fault reruns it at every corner.
- Cause: about 1000 transistors (deskew, dfe, deser2to8, clk_div, driver) at 12 ms a Newton iteration; the
  88 ns run at its 20 ps bound (5550 points, 20062 iterations a code) and the 9 ns delay run (998 points);
  the four operating points and parses about 11 s each.
- Tried: a 40 ps bound in the 88 ns run, -17 % CPU (4090 points), but q_change_early_ns moved 4.6 ps,
  q_change_late_ns 8.1 ps, wr_setup_ns and release_ns 4.4 ps: the q crossings are interpolated between
  points, so the figures would lose resolution; not taken. KLU: no gain (above).
- Left: `alter` of the sources instead of the four resets, and `noopiter`, about 5 % together; the gaps
  between bursts (41 % of the 88 ns) set rst's timing and the sclk grid that L5 and case 2 test.

### strobe bench: 12 ns of gaps in the three-code run that no figure reads
- Symptom: the strobe path's run of three reads (dqs_delay 0, 64, 127) was 79 ns, 398 s of its bench's
  920 s (tt; wall time of each run, two at a time).
- Cause: make_schedule's 12 ns gaps, sized for its gate leads of up to 9.9 ns (the gate's early opening,
  which the dqsgate bench tests); here nothing read depends on how early the gate opens.
- Fix: gate_en and rst 1.6 ns before each t0 (make_schedule's first draw was 1.59 ns) and 6 ns from a
  read's end to the next t0: the gate closes 2 ns after the end, the next code comes 1.4 ns later and 1 ns
  before gate_en, rst is high 1.9 ns (the lane's schedules go down to 0.6 ns). 67 ns, 5064 points against
  5671. The bench prints each ngspice run's CPU as a comment line.
- Run: `signoff sim signoff/coir.toml strobe --corner tt`, 20:11 and 20:57. Old / new: strobe_edges_lost
  0 / 0, strobe_delay_min_ps 1568 / 1568, _mid 1880 / 1879, _max 2128 / 2127, dly_reach_ps 560.9 / 559.6,
  slack_lo_ps 252 / 252, slack_hi_ps 228.9 / 227.7, reach_ok 1 / 1, strobe_step_up_ps -107.3 / -107.0,
  strobe_step_down_ps 132.9 / 133.2, supply_step_up_ps -104.4 / -104.1, supply_step_down_ps 128.6 / 129.0;
  the DQ path's, aperture and pulse figures equal. CPU 924 / 986 s (15.4 / 16.4 min, two processes, wall
  8.3 / 9.0 min) under different loads; the new run's own split: strobe_nom 389 s, strobe_up 159,
  strobe_dn 172, lane_aperture 103, lane_pulse 45, dq 37..44 each. The gain is about 6 % of the bench: its
  cost is the strobe path with its real loads (dfe, deser2to8, deskew: about 5 s a nanosecond). ss (old
  bench on a scratch copy, 21:52, new 21:33): both lose the same edges at dqs_delay 127 (7 clk_e of 11,
  reach_ok 0, as in CI), strobe_delay_mid_ps 2338 / 2337, strobe_step_up_ps -152.8 / -152.0,
  strobe_step_down_ps 192.9 / 193.7, supply_step_up_ps -143.9 / -143.1, supply_step_down_ps 179.8 / 180.6,
  the DQ path's figures equal; strobe_nom 5868 / 5251 points; CPU 877 / 907 s beside different runs (a
  single run's CPU is not a measure of a 6 % change on this machine).

## Review lines (docs/review.md)

Table rows in review.md's form (finding | test | result | run); each planted fault on a scratch copy of this
branch (`patch -p1`), after the bench changes:

| second review case 1 (planted), after the dqsgate bench's 10 ps step | tests/faults/case1_ofs_release.patch; `signoff sim signoff/coir.toml dqsgate --corner C` on the patched copy | caught at all three: false_edges 1 / 1 / 2 (tt / ss / ff), edges_bl0 10 / 11 / 9; without the patch 0 and 11 at tt and ff | 2026-12-20 21:07..21:32, branch s2/speed |
| R2 (planted), after the dfe bench's split | tests/faults/r2_dump_wrong_leg.patch; `... dfe --corner ss` | caught: step1_mv_w1 -25.72 mV (row review_r2_step_after_1 missed) | 2026-12-20 20:56, branch s2/speed |
| R7 (planted), after the split | tests/faults/r7_fboff_dump_closed.patch; `... dfe --corner ff` | caught: fboff_step_mv 271.05 mV (row review_r7_fboff missed) | 2026-12-20 21:07, branch s2/speed |
| L6 / L7 figures after the split | bench dfetrim prints aperture_ps, legs_cm_mv, trim_cm_shift_mv_c0/_c16, trim_cm_err_mv (and the trim figures) | equal to the one-deck bench's at tt to the last digit (aperture 101.56 ps, legs_cm_mv 87.87, trim_cm_err_mv 3.5625) | `signoff sim ... dfetrim --corner tt`, 2026-12-20 20:52 |

The case-2 fault (deser) was not rerun: its bench and the cells are unchanged on this branch.

## Pending rows proposed (signoff/pending)

- ci-time: append to the row: "The block benches (branch s2/speed, notes of 2026-12-20): dqsgate about a
  third less CPU (10 ps largest step), deskew about a fifth less, strobe about 6 % less; the dfe's trim
  search is bench dfetrim, so the six R2/R7 fault reruns run about 0.3 of the old dfe bench (97 of 345 CPU s
  at tt); deser unchanged (its 88 ns run at 20 ps is its circuit's cost)". No new row: nothing that was met
  is missed after these changes.

## Changes in files this branch does not own (for the lead)

- benches/crossed/table.py: the rows on trim_range_mv and trim_lsb_mv read bench "dfetrim", not "dfe";
  benches/crossed/run.py: "dfetrim" added to BENCHES (the crossed run otherwise loses the trim figures).
- README.md's block table, dfe row: the trim and the aperture come from bench `dfetrim`.
- docs/review.md, L6 and L7 rows: legs_cm_mv, trim_cm_shift_mv_c0/_c16, trim_cm_err_mv and aperture_ps are
  printed by bench dfetrim (benches/dfe/dfe_trim.sp); R2's row still names bench dfe (unchanged).
- /work/shared/tool-notes.md (the lead's copy of the facts): KLU gave no gain on the block benches (dqsgate
  3 %, deser's operating point 3.5 times the iterations), where the PSP103 evaluation is 85..93 % of the
  time; every operating point of these benches falls back to gmin stepping, so `.option noopiter` saves
  the 100 failed direct iterations.
- benches/lane/lane.py (measure_aperture, 103 CPU s in the strobe bench's run at tt; measure_pulse, 45 s):
  not looked into; they are the lane's own.
