# COIR review table

Each finding of the plan's review ("Design review of the plan", `design-review.md`, R1..R12) and each case of
the second review of the plan (issue 4, cases 1..5), with the test or run that covers it and its result now.
The second review asked for its cases in a file doc/design_review.rst; they are kept here instead, in the
project's one review table, in the project's own words. The rows named are the project's own, in
signoff/coir.toml; `signoff run` judges them at every corner, and a miss stands in signoff/pending.
A result names the run that made it; "not built yet" names what is missing, and the item stands in
`signoff/pending`.

## First review (design-review.md)

| finding | test or run | result now |
|---|---|---|
| R1 amplifier output common mode too low for the latches | bench `amp` (`benches/rx_amp/amp.sp`): vcm_out_v, gain_db, bw_mhz at tt, ss and ff | held: vcm_out_v 0.776 / 0.761 / 0.791 V (tt / ss / ff), 0.744..0.795 V over the VREF range, loaded by a dfe and 16 fF a side (signoff sim amp, 2026-12-20); rows review_r1_vcm, review_r1_vcm_vref_lo, review_r1_vcm_vref_hi |
| R2 IIR network blind to data or of the wrong sign | bench `dfe` (`benches/dfe/dfe_fb.sp`): step1_mv_wK > 0 after a 1, step0_mv_wK < 0 after a 0, tau_ps_tK, iir_err_mv | held in the dfe's own bench (second pass: steps +27..+166 / +24..+151 / +23..+146 mV after a 1 and as much negative after a 0 over wt 1..7 at tt / ss / ff, `signoff sim ... dfe`, 2026-12-20); rows review_r2_step_after_1, review_r2_step_after_0. iir_err_mv is 39 / 54 / 19 mV: the latches' own discharge into the legs shortens the decay while they run, which the dfe bench's tau (no latch running) leaves out; the lane measures w and rho with the latches running and chooses its codes from those (docs/design-notes.md, the dfe's second-pass notes) |
| R3 the end of every burst lost | bench `lane`: every bit of every burst compared, the last word included, bursts with gaps and one double read; bench `deser`: last_word_ok with the clocks stopped after the postamble; the logic case (back-to-back bursts, a tracking burst straight after data) | held in the deser bench (last_word_ok 1 at tt, ss, ff, clocks stopped after the postamble, 2026-12-19; row review2_case2_last_word); the lane compares every bit of every burst with its last word, see the lane's rows in README.md; the logic cases are not built yet |
| R4 the first bit after a gap meets a network with no history | bench `lane`: every burst starts after a gap with a 1, the preamble's decisions charge the network (stimulus.py); the model's eye of that bit | in the lane: every burst starts after a 14..18 ns gap with a 1, and three preamble decisions on the undriven DQ precede it (docs/interfaces.md, edges of a read); the lane's codes are chosen by the IIR recursion from that state. The model's eye of that bit is not built yet (pending `model`) |
| R5 the strobe receiver's offset as a duty-cycle error | bench `dqsrx`: spacing_err_ps on the channel's strobe, gate open; bench `lane` prints strobe_spacing_err_ps through the whole strobe path | held: spacing_err_ps 6.7 / 8.2 / 4.1 ps (tt / ss / ff, second pass of dqs_rx, 2026-12-20), row review_r5_spacing; the lane prints strobe_spacing_err_ps through the whole path. Mismatch (8.3 ps rms at tt in a 20-seed scratch run) is not in a row yet |
| R6 training in the wrong order | the logic bench's training from all-default codes against model/byte.py at tt, ss and ff, steps in R6's order with their codes and time-outs (tb/test_byte.py `train`, make train, docs/plots/training-trace.png) | training error 0 at tt, ss and ff; logic_failures 0, logic_checks 66194 (CI run of ff12354, 2026-12-20); see "Issue 7's tests" below. The transistor lane does not run on the trained codes yet (signoff/pending, training-in-loop) |
| R7 offset calibration with the feedback live | bench `dfe`: fboff_step_mv (fb_en = 0, wt = 7) and wt0_step_mv; the offset bench with fb_en = 0, before and after trim | held in the dfe bench (fboff_step_mv and wt0_step_mv below 0.001 mV at tt, ss and ff, second pass, `signoff sim ... dfe`, 2026-12-20); rows review_r7_fboff, review_r7_wt0. The offset bench is not built yet (pending `coir:spec:offset_residual`) |
| R8 the timing budget left out noise and offset | the budget bench (`make budget`): edge slope, each timing item t_item_*_ps, eye width at 1e-12, noise and offset through the statistical eye | edge slope 1.31 / 1.49 mV/ps (tt / ff), eye_width 0.774 / 0.749 / 0.768 UI, timing_margin 0.146 / 0.058 / 0.190 UI with the measured supply step (tt, ff: CI run of ff12354, 2026-12-20; ss: budget alone after the read-out's mend): pending timing_margin |
| R9 drift that nothing tracks | `make drift` and the budget bench over temperature and supply; `track` in the logic bench | track moves codes on two agreeing bursts (logic bench, cases track and track_model, CI run of ff12354, 2026-12-20); the budget measures the supply step (L4); make drift is issue 9's (signoff/pending, drift) |
| R10 slips that no checker sees | bench `lane`: aligned word compare on each wr pulse; the logic bench's `slips` case; planted fault r10_self_sync_checker | the lane compares aligned words (0 errors in 256 bits at tt, ss, ff, CI run of ff12354, 2026-12-20); the logic bench flags a slipped bit and a slipped word; the fault's result is in the CI run's faults group (README) |
| R11 the 2:8's handoff untimed | bench `deser`: q_stable_min_ns and the window q_change_early_ns..q_change_late_ns over the deskew range; the flow's SDC states it | held: q_stable_min_ns 4.44 / 4.21 / 4.60 ns over the deskew range (tt / ss / ff, 2026-12-19), row review_r11_q_stable; the flow's SDC is not built yet (pending `flow`) |
| R12 eight amplifier inputs kick VREF | bench `vref`: kick_mv from eight rx_amp inputs switching together; bench `lane` loads VREF with the other seven amplifiers' inputs switching with this bit | held: kick_mv 1.34 mV at tt (signoff sim vref, 2026-12-20), row review_r12_vref_kick; the lane loads VREF with the other seven amplifiers (one m = 7 instance) switching with this bit |

## Second review (issue 4)

| case | where it is handled | result now |
|---|---|---|
| 1 the gate must open within about 1 ns but is placed to 10 ns | `dqs_gate` keeps `ofs_en` on after opening until the first rising edge of the strobe has passed; bench `dqsgate` opens the gate 9.9, 5 and 0.3 ns early on a noisy undriven strobe; the lane opens it at a seeded 0.3..9.9 ns before each preamble | fixed: false_edges 0 with the gate opened 9.9, 5 and 0.3 ns early at tt, ss and ff (dqs_gate second cut, `signoff sim ... dqsgate`, 2026-12-20), row review2_case1_false_edges |
| 2 the last word of a read has no sclk edge to write it into the FIFO | `deser2to8` has an output `wr`, a pulse per word made from the edge that took its last bit, delayed past the q load; the lane's checker reads q on wr; `rd_fifo` is to write on it | fixed: deser2to8's wr, last_word_ok 1 at tt, ss and ff (2026-12-19), row review2_case2_last_word; rd_fifo's rule is in docs/interfaces.md |
| 3 dqs_gate is never told the burst's length | `dqs_gate` has an input `bl[5:0]` (BL16 units less one) and counts 2 + 8 (bl + 1) + 1 falling edges; bench `dqsgate` with bl = 0 and 1; the lane sends one double read (bl = 1) among single reads | fixed: edges_bl0 11 and edges_bl1 19 at tt, ss and ff (dqs_gate second cut, `signoff sim ... dqsgate`, 2026-12-20), rows review2_case3_bl0 and review2_case3_bl1; seq's rule is in docs/interfaces.md |
| 4 a long idle leaves the strobe untracked | `idle` and `track` wake for a tracking burst every 100 us and run bursts until two agree after a longer idle (logic bench, case wake); the drift run's idle | the logic part met at tt, ss, ff (logic bench); the drift run is not built yet (signoff/pending, review-case-4) |
| 5 the offset bench trims at each corner's temperature, the chip keeps its 25 C trim | bench `offset`: the code searched at 25 C and held, then -40 C, 105 C and VDD +-5 % | not met: with mismatch, residual up to 99 mV over the 90 runs, 46 over 12 mV (CI run of ff12354, 2026-12-20); signoff/pending, offset_residual and review-case-5 |

## Review of the lane (design-review.md, L1..L7)

Issue 7 builds the tests these findings name. The results below are from the clean-clone CI run of commit
ff12354 (2026-12-20) unless a line names another run; each part's own runs are in "Issue 7's tests" at the
end.

| finding | test or run | result now |
|---|---|---|
| L1 kickback into the amplifier's output, wrong 1s in runs of ones | bench `dfeamp`: the dfe behind a real rx_amp, test bits for 30 mV deep in runs and right after an opposite decision, the kick at the aperture | met: all 25 bits right at tt, ss and ff, kick up to 17 / 16 / 13 mV at the aperture (row review_l1_decisions, CI run of ff12354, 2026-12-20); the samplers are not isolated from the amplifier |
| L2 figures read where the latch does not look | the lane's eye at the clock's crossing plus the aperture, on the port, beside the eye from a threshold scan of the decisions; the deskew bench with real loads | the lane: 260.5 / 149.5 / 310.8 mV on the port at the aperture, 272.5 / 153.5 / 306.8 mV from the decisions, 205.3 / 43.9 / 253.6 mV at the clock's crossing (row review_l2_eye_decision, CI run of ff12354, 2026-12-20); the deskew bench with real loads misses at ss on its branch (signoff/pending, l2-deskew-loads) |
| L3 the strobe path's reach over corners and drift | bench `strobe`: the path at dqs_delay 0, 64, 127 against the target with one UI of edge choice and 40 ps of drift each way | not met with the second cut kept: reach_ok 1 / 0 / 0 (CI run of ff12354, 2026-12-20); the third cut and the edge choice by training are on branches (signoff/pending, strobe-reach, review_l3_reach) |
| L4 a 5% supply step against the strobe path | bench `strobe` and the budget: the strobe path less the DQ path for VDD +-5 % in transistors | not met: -104.4 / -143.9 / -73.7 ps for +5 %, +128.6 / +179.8 / +89.3 ps for -5 % (CI run of ff12354, 2026-12-20); the budget carries the measured figure (pending review_l4_*) |
| L5 the word framing window at ss | bench `deser` with the real deskew at codes 0 and 63, the real clk_div and a dfe's clock load | repaired (the 2:8 frames on its own clocks): every word framed right at tt, ss and ff (rows review_l5_*, CI run of ff12354, 2026-12-20) |
| L6 the trim's common mode | bench `dfe` (trim with the legs at their running common mode, nominal devices) and bench `offset` (res_cm_mv with mismatch) | not met: the capacitive trim meets its range and step, but with mismatch the legs' running common mode moves the trimmed offset past 12 mV in many samples (CI run of ff12354, 2026-12-20; signoff/pending, offset_residual) |
| L7 the DFE's code ranges | the dfe bench and the lane print rho and w of every code, their monotonicity and the chosen codes' room | monotonic at tt, ss and ff in both; at ss the lane chose wt 7, the top (CI run of ff12354, 2026-12-20); the room rows wait for the decision-time repair (signoff/pending, l7-rows) |

## Issue 7's tests (2026-12-20)

The lines below come from each part's own runs on its branch before the merge (the run named in each line);
the clean-clone run of `.ci/run` after the merge is named in README.md, "Results".

### the sampler pair's third pass, the offset bench and the L1 bench (branch h/dfe)

| finding | test | result | run |
|---|---|---|---|
| L1 kickback into the amplifier's output | bench `dfeamp` (benches/dfe/dfe_amp.sp): the dfe behind a real rx_amp and rx_bias (16 fF of wire a side), fb_en = 1, tau 2, wt 3; test bits T1 +30 mV deep in ones, T2 -30 mV deep in zeros, T3 -30 mV right after a 1, T4 +30 mV right after a 0; row review_l1_decisions (ok_all) | all 25 bits right at tt, ss and ff (ok_all 1). Kick at the aperture (clocked less clocks held, ap - an) T1..T4: 10.4 / -11.3 / 17.1 / -3.1 mV (tt), 13.2 / -16.2 / 11.5 / -3.6 (ss), 7.3 / -6.4 / 12.9 / 3.0 (ff). Margins read: T1, T2 at 30.0 / -30.4 (tt), 30.0 / -30.1 (ss), 30.0 / -31.3 (ff); T3 and T4 missed their setting (T3 -2.8 / -14.9 / -9.1 mV, decided right; T4 +57 / +46 / +57 mV) | `signoff sim signoff/coir.toml dfeamp --corner tt/ss/ff`, 2026-12-20 15:37..15:48 |
| L6 trim found at one common mode of the legs, used at another | bench `dfe`: legs_cm_mv, trim_cm_shift_mv_c0/_c16, trim_cm_err_mv (nominal devices); bench `offset`: res_cm_mv (clk_o latch after five decisions, legs running) and res_preamble_mv (clk_e latch, first decision with fb_en = 1) with mismatch | nominal: legs 88 / 87 / 84 mV up, the trim's step at code 16 moves 3.6 / 1.9 / 1.8 mV (tt / ss / ff). With mismatch, tt, 30 samples: res_cm_mv 1.5..30.0 mV, 12 samples over 12 mV; res_preamble_mv up to 14.3 mV (2 over). Not met: see the design note "offset: 13 of 30 samples over 12 mV at tt" | `signoff sim ... dfe --corner C`; `signoff sim ... offset --corner tt --samples 30`, 2026-12-20 |
| L7 codes at the ends of their ranges, tau not monotonic | bench `dfe`: rho_t0..7, w_mv_w1..7, tau_monotonic, wt_monotonic, aperture_ps (bisected to 2 ps) | tau string one code up (617..1752 / 727..1942 / 514..1510 ps), flying unit 1.5 x (w 41..245 / 27..174 / 35..223 mV over wt 1..7); tau_monotonic 1, wt_monotonic 1 at tt, ss, ff; aperture 102 / 135 / 79 ps. At ss the step grows less (26 -> 27 mV at wt 1): the dump is cut by the clock (design note 4 of 4). Whether the lane's choices now sit inside the ranges is for the lane's next run | `signoff sim ... dfe --corner C`, 2026-12-20 14:42..15:00 |
| R7 (offset part) calibration with the feedback live | bench `offset`: the search with fb_en = 0, cal = 1; before_mv, residual_mv of both latches | tt, 30 samples: before_mv 9.5..59.5 mV, residual_mv 4.8..30.0 mV, 13 over 12 mV (row offset_residual missed). ss, 10 samples: before 12.6..35.3, residual 5.9..15.1 (4 over: legs 15.1, -40 C 12.6, 105 C 12.6). ff, 8 samples: before 10.4..57.0, residual 6.3..20.7 (3 over: 105 C 20.7, legs 20.5, -40 C 15.5) | `signoff sim ... offset --corner tt --samples 30 -j 2`, 14:58..15:36; `--corner ss --samples 10 -j 1`, 15:37..16:03; `--corner ff --samples 8 -j 1`, 15:49..16:03 |
| second review, case 5: trim carried over temperature | bench `offset`: code held from 25 C; res_cold_mv, res_hot_mv, res_up_mv, res_down_mv | tt, 30 samples: -40 C up to 14.3 mV (4 over 12), 105 C up to 11.9, supply +60 mV up to 14.3 (1 over), -60 mV up to 11.9 (each bound includes one code of quantisation, 2.38 mV) | the same |
| R2, R7 planted faults | tests/faults/r2_dump_wrong_leg.patch (fails review_r2_step_after_1), tests/faults/r7_fboff_dump_closed.patch (fails review_r7_fboff), [[fault]] entries | scratch runs of the dfe bench's runs 2..4 on the patched cell at tt: step1_mv_w1 -37.9 mV (clean +39.6), fboff_step_mv 257 mV (clean 0.0004); signoff's own fault run (every corner, the whole dfe bench) not run here | scratch decks in build/scratch, 2026-12-20 15:37 |

### word framing on the bit's own clocks and the deskew bench's loads (branch h/framing)

| finding | test | result | run |
|---|---|---|---|
| L5 framing window closes at ss | deser bench: real deskew at codes 0 and 63, one dfe's clock load, real clk_div from rst, bursts of 4, 2 and 2 words with rst released 2, 6, 9 ns before r1, at tt, ss, ff; rows review_l5_frame_code0, review_l5_frame_code63, review_l5_misframed, review_r11_q_stable, review2_case2_last_word | first cut (samples sclk, run at ss only, scratch) right with clk_div's second cut, 211 ps left at ss code 63, the window being what the range leaves; repaired: the 2:8 frames on its own clk_e edges from rst, the same at both codes and every corner: frame_ok 1 / 1 and misframed 0 at tt, ss, ff; q_stable_min_ns 4.453 / 4.220 / 4.609 | `signoff sim signoff/coir.toml deser --corner tt`, `ss`, `ff`, 2026-12-20 |
| L2 (deskew part) bench loads | deskew bench loaded by one dfe and one deser2to8 as dq_bit wires them | ff: range_ps 357.7 (met), step_ps 26.4, monotonic; ss: step_ps 39.6 (deskew_step_slow missed), monotonic 0, range 715 ps; open (below). This bench stays on branch h/framing: the landing keeps the 50 fF bench for the deskew rows until the ss miss is traced to the cell or to the bench's code stepping (signoff/pending, l2-deskew-loads) | `signoff sim signoff/coir.toml deskew --corner ss`, `ff`, 2026-12-20 |
| second review, case 2 | fault tests/faults/case2_wr_on_sclk.patch (wr made from sclk, not from the word's own pulse) aimed at review2_case2_last_word | clean: last_word_ok 1 at tt, ss, ff (above); patched: last_word_ok 0 at tt (22 wr pulses for 16 words, every word read out of place; the L5 rows miss too). Run at tt only; signoff's faults check reruns it at every corner | `signoff sim signoff/coir.toml deser --corner tt` in a copy of 544b830 with the patch applied (`patch -p1`), 2026-12-20 16:15 |

### the strobe path's reach and supply step (branch h/strobe; its dqs_delay third cut and rx_bias are held back from this landing, see strobe-reach in signoff/pending)

| finding | test | result | run |
|---|---|---|---|
| L3 the strobe path cannot reach its target over corners and drift | `signoff sim signoff/coir.toml strobe --corner C` (benches/strobe/strobe.py): path from the DRAM's edge to the dfe's clk_e at dqs_delay 0 / 64 / 127 (deskew 32, real dfe and deser2to8 loads), target = DQ crossing + UI/2 + m UI - aperture, slack at each end with 40 ps of drift each way; `--at temp=-40`, `--at temp=105` at tt; dqs_delay bench (now on rx_bias) at tt, ss, ff | partly met. dqs_delay third cut (four stages, ibias_dly = Vgs/R): line range 812 / 957 / 650 ps, largest step 8.2 / 9.9 / 6.7 ps, monotonic (tt / ss / ff); path 1862..2688 ps at tt (reach 826, m = 2, slack 642 / 104 ps, reach_ok 1), 1569..2232 at ff (reach 663, m = 1, slack 270 / 313, reach_ok 1), 2301 / 2821 at ss codes 0 / 64 but code 127 swallows the preamble's first pulse (reach_ok 0; about 3270 ps steady, reach about 970). Not met: reach 650 ps at ff against 705 ps (1 UI + 80), 9.9 ps steps at ss against 8, the lost first edge at ss, code 127. Second cut for comparison (run lane_d): 1584..2147 / 1971..2364 (edges lost at 96, 127) / 1334..1784 ps. Drift at tt (`--at temp=105`, supply runs left out): path 1874 / 2288 / 2701 ps at codes 0 / 64 / 127 and DQ centre 1402 ps against 1862 / 2279 / 2688 and 1384 at 25 C: the path less the DQ path moves -6 / -9 / -5 ps from 25 to 105 C (the second cut's bias would have given about -60 ps at code 64, scratch). -40 C: not measured (the strobe path's operating point fails at tt, -40 C; below); in the same try the DQ centre came 56 ps later at -40 C than at 25 C (1440 against 1384 ps), so the cold end of the drift may be larger than the hot end: to be run once the operating point is found | `signoff sim ... strobe`, 2026-12-20, tt / ss / ff; `signoff sim ... dqsdelay`, 2026-12-20 |
| L4 a 5% supply step moves the strobe path by more than the budget | the same bench: the strobe path and the DQ path (driver, channel, pad, rx_amp) with every core supply at 1.05 and 0.95 of the corner's, dqs_delay 64 | not met: strobe path less DQ path -110.6 / +137.5 ps at tt, -158 / +198 ps at ss, -78.3 / +94.0 ps at ff (+5 % / -5 %); the DQ path moves -3.0 / +4.2 ps at tt. The budget's 20 ps item must carry the measured figure until the strobe path's supply is regulated or replica-biased (a later repair). The third cut's bias made the line's current nearly supply-flat (0.15 %/%, from about 1), but four stages put more gates in the path; dqs_delay alone moves -51.9 / -77.5 / -32.2 ps at code 64 for +60 mV | `signoff sim ... strobe`, 2026-12-20 (ss figures read from that run's raw files: its script stopped at the lost edge before printing them; not rerun with the fixed script for want of time) |
| second review case 1 (planted) | tests/faults/case1_ofs_release.patch: dqs_gate releases ofs_en as the gate opens; [[fault]] case1_ofs_release aimed at review2_case1_false_edges | caught: dqsgate at tt gives false_edges 1 (and edges_bl0 10) with the patch, 0 (and 11) without | `signoff sim ... dqsgate --corner tt` on a patched copy and on the worktree, 2026-12-20 |

### the lane bench's figures (branch h/lane)

| finding | test | result | run |
|---|---|---|---|
| L2 (lane part) figures read where the latch does not look | the lane prints eye_height_mv at each decision's clock crossing plus the measured aperture from the port (tp, tn), eye_height_legs_mv from the legs at that instant, eye_height_clk_mv (the first reading), and eye_decision_mv from a threshold scan (the sampler pair re-driven by the lane's recorded amplifier outputs and clocks with a series offset, up and down to the first wrong decision, to 4 mV); row review_l2_eye_decision (>= 50 mV); plot docs/plots/lane-eye-tt.png | tt, 256 bits: 200.0 / 199.0 / 149.7 / 220 mV; the decisions' eye is 20 mV wider than the reading at the aperture, 70 mV wider than the first reading; ss and ff not run here; the deskew bench's load is not this bench's | run2 |
| L7 (lane part) the DFE's code ranges | the lane prints rho and w for every tau (wt 4) and every wt (tau 4) it measured, tau_monotonic, wt_monotonic, and the chosen codes' distance from each end; rows review_l7_tau_monotonic, review_l7_wt_monotonic, review_l7_{tau,wt}_room_{lo,hi} (>= 1) | tt: rho 0.345..0.550 over tau 0..7 and w 31.6..138 mV over wt 1..7, both monotonic (w3 73.2 mV, w4 73.9 mV: a step of 0.7 mV, the thinnest); chosen tau 3, wt 5: room 3 / 4 and 5 / 2, all rows met; run1's 3-burst schedule chose tau 7 (room 0 at the top) | run2 |
| model agreement | model.link.eye_for_bursts on figures from this run (levels, ladder, pulse, running w and rho, aperture, strobe, deskew; trim, offset, noise, jitter and supply step from model/data/tt.json, named in not_measured_here), the lane's bursts, codes and its measured instant | 250.9 mV against 200.0: 25.5 % (row model_agreement missed at tt) | run2 |

### the model and the budget bench (branch h/model)

- R4 (first bit after a gap): the model starts every burst from v_F = 0 and decides the preamble's three
  zeros first (link.c_n, link.burst_x); test tests/test_model.py::test_peak_distortion_of_a_known_pulse
  (inner eye h0 - w rho^3 / (1 - rho) with a matched DFE); passes (pytest, 2026-12-20).
- R8 (timing budget): the budget prints edge_slope_mv_per_ps (1.14 / 0.63 / 1.54 mV/ps), each item
  t_item_*_ps and eye_width_ui (0.742 / 0.758 / 0.755) at 1e-12 (signoff sim ... budget, 2026-12-20).
- L4 (supply step): measured in transistors by the budget at every corner, t_item_supply_up_ps and
  t_item_supply_down_ps: -100 / +124 ps (tt), -132 / +170 ps (ss), -79 / +98 ps (ff): not met (20 ps).
- R5 (clk_e against clk_o through the transistor dqs_rx): the budget measures it (`spacing`, half of it the
  item t_item_spacing_ps): 10.1 / 14.5 / 0.7 ps spacing (tt / ss / ff).

### the logic and its bench (branch h/logic)

| finding | test | result | run |
|---|---|---|---|
| R3 (logic case) | tb/test_byte.py `back_to_back`: two BL16 back to back as one burst (bl = 1), reads at the least spacing, four pipelined reads, a tracking slot straight after data and data during and after it; every word compared, no short burst, no extra word; FIFO pointers never reset | met: 364 checks, 0 failures | `signoff sim ... logic --corner tt` |
| R6 | `train`: from all-default codes against model/byte.py at the corner, steps in R6's order, each step's codes and time-outs printed; then 12 data reads (none may lose a bit) and a pattern check | training error 0 at all three: tt 13727 wclk, VREF 19, dly 24, deskew 29..34; ss 14209 wclk, VREF 19, dly 14, deskew 11..16 (base 8: no slip-0 eye with the deskews at 32); ff 13487 wclk, VREF 18, dly 96, deskew 31; slips 0 on every bit at every corner (docs/plots/training-trace.png, ss). Data after training: tt and ff whole; ss 6 words with single-bit errors, in the last words of 64-bit reads (the model's held pulse tail, below) | the same, 2026-12-20 |
| R9 (track part) | `track`: stand-in strobe drifting 69 ps in 3 ps steps with slots every 300 wclk and data reads between: 50 ps compensated, no data word lost, codes unchanged during every burst. `track_model`: the model's strobe delay moved +60 then -60 ps at tt | stand-in met (6540 checks, 0 failures); against the model no code moved: every 256-bit probe fails on both sides from the model's held pulse tail (below); with 64-bit probes (diagnostic) met | the same |
| R10 | `slips`: after centred codes, DQ2's decisions one place late and DQ5's eight places late (a 2:8 word) are flagged (13 and 14 errors in 32 bits), no other bit; a wrong slip code on DQ6 flagged. Planted fault tests/faults/r10_self_sync_checker.patch (a self-synchronising checker): the case then fails 3 checks | met; with the fault the case fails 3 checks (signoff's faults check not run to its end: see "The planted fault") | the same; fault by `patch -p1` and `python3 tb/run.py --cases slips` |
| case 1 (logic part) | every burst of every case: gate_en high before the preamble (it rises RL wclk after the command, tDQSCK = 2..8 ns before the preamble), div_rst released, checked by the bench | met (counted in the checks) | the same |
| case 3 (logic part) | every burst: bl equal to the burst's length, held; back-to-back reads as one burst with bl = 1 | met | the same |
| case 4 (logic part) | `wake`: idle keeps every code; a tracking slot every 100 us of idle (the 150 us idle woke once); after an idle longer than the interval with no slot, slots until two of the wake agree before data | met at tt, ss, ff (4683 / 4843 / 4603 checks, 0 failures) | `signoff sim ... wake --corner C` |
| L3 (logic part) | prbs.sv's slip finder (the pattern's 7-bit window matched at offsets -16..+15) and bitlane.sv's rotation; seq prefers a slip-0 eye (deskew base 32, 8, 56) | slips found and undone (diagnostic: tt figures with the strobe 300 / 500 ps longer train at slip 0 / slip -1); at ss training needed the deskew base 8 for a slip-0 eye (dly 14 of 127); a slip of +-1 still loses a bit at each burst's end (design note above): open for the strobe path or the framing | the same |

### the crossed corners, issue 5 (branch h/crossed)

| finding | test or run | result now |
|---|---|---|
| issue 5: the crossed corners | each block bench once at ss_cold, ff_hot_lo, ss_bcs, ff_wcs (signoff/crossed.toml, benches/crossed/run.py, table in docs/crossed-corners.md), 2026-12-20 | vref_ladder mended (kick 2.60 -> 1.68 mV at ss_cold); amp bench mended (op at ss_cold); pad_rx, rx_bias, rx_amp, dqs_gate met; dqs_delay, deskew, dqs_rx, dfe miss at some crossing (pending rows below) |
| R12 VREF kick | bench `vref` at tt, ss, ff and the crossings | 0.87 / 0.73 / 0.93 mV (tt / ss / ff), 1.68 / 0.62 / 0.75 / 0.91 mV at the crossings; the first cut's 2.60 mV at ss_cold missed architecture.md's 2 mV |
| R1 output common mode | bench `amp` at the crossings | 0.727..0.789 V over the VREF range at the four crossings |
| R5 spacing | bench `dqsrx` at the crossings | missed at ss_cold 13.69 ps and ss_bcs 10.52 ps |


### the crossed corners, second run (issue 5, 2026-12-22)

Each block bench at ss_cold, ff_hot_lo, ss_bcs and ff_wcs on commit 27b375c (2026-12-22 19:27..20:15 UTC,
`python3 benches/crossed/run.py`), the mended benches and cell again on the merged branch h5/lead; table in
docs/crossed-corners.md, notes in docs/design-notes.md ("Issue 5, second crossed run").

| finding | test or run | result now |
|---|---|---|
| L1 at the crossings | bench `dfeamp` | first run: T3 decided wrong at ss_cold and ff_wcs, T3 and T4 wrong at ff_wcs; cause the bench's level search (T3's margin ended at -2.8 mV at tt, +14.3 at ss_cold, against -30); with the search mended (secant a run, up to 10 runs, margins within 2 mV, the aperture measured) all 25 bits right at the seven corners (branch h5/dfeamp, runs of dcad61e, 20:41..21:02 UTC) |
| R5 spacing at the crossings | bench `dqsrx` | 13.69 ps at ss_cold before; the output inverter and its replica P/N 7/3: 3.7 / 4.3 / 3.5 ps at tt / ss / ff, 6.7 / 4.0 / 6.1 / 3.2 ps at the crossings (runs of bf9642d, 21:02..21:07 UTC); bandwidth: gdrop_2g_db +1.5..+2.3 dB everywhere; random duty error with rppd mismatch 17.6 ps rms at tt (scratch, 10 seeds): pending dqsrx-mismatch |
| R11, L5, case 2 at ss_cold | benches `deser`, `deserlast` | no operating point before (the held clk_e latch's nodes have no DC path at -40 C); with rshunt 1 Tohm every row met at ss_cold, tt, ss, ff (runs of 8d1356c, 20:32..21:24 UTC) |
| dqs_delay at ss_cold | bench `dqsdelay` | edges lost from code 115; at the locked ss not monotonic on rx_bias's current: not mended (pending crossed-dqs_delay) |
| deskew at the crossings | bench `deskew` | 36.98 / 40.08 ps at ff_hot_lo / ss_bcs, not monotonic at ss_cold: not mended (pending crossed-deskew) |
| rx_amp's pole | bench `amp` | bw_run 443 MHz at ff, 437 / 434 at ff_hot_lo / ss_bcs against 240..400: listed (crossed-rx_amp) |
| dfe at the crossings | benches `dfe`, `dfetrim` | R2, R7 met; decision time 522 / 319 / 511 / 255 ps, trim step 3.08 mV at ff_hot_lo: listed (crossed-dfe, dfe-contract) |

## Issue 7's tests, second landing (2026-12-20, evening)

From each part's own runs on its branch before the merge (the run named in each line); the clean-clone
run of `.ci/run` after the merge is named in README.md, "Results".

### training in the loop: the lane on the RTL's trained codes (branch s2/train)

- Issue 7, part 6, training in the loop | test: the lane bench trains the RTL's seq against the model on
  its own run's figures and runs PRBS7 on the codes of its bit (printed: vref_code .. slip_code, train_error,
  train_wclk; the script's choice as py_*) | result: lane_errors 0 and lane_bits 256 at tt, ss and ff,
  train_error 0 at each, 13239..14381 word clocks, 21..27 CPU s | run: the three lane runs above.
- A training failure stops the lane | test: offline, a figures file with the pulse cut to 2 % | result: seq
  error 2, "lane: the RTL's training failed", exit 1, no errors figure | run: /tmp mock of lane.main on the
  CI run's figures, 2026-12-20.

### the offset bench in the calibration condition, L6 attempt 2 (branch s2/offset)

| finding | test | result | run |
|---|---|---|---|
| L6 the trim found at one common mode of the legs, used at another (attempt 2) | bench `offset`: the trim searched in seq's calibration condition (cal = 1, fb_en = 1, wt = 0) with the clocks running; res_cm_mv (clk_o latch, legs running, wt = 1) and res_preamble_mv with mismatch | not met: with cells/dfe.sp as it stands wt = 0 ties the port to vss (legs 0.00 mV while searching, scratch), so the condition does not reach the legs. tt, 30 samples: res_cm_mv 1.7..26.5 mV (11 over 12), res_preamble_mv 2.4..35.7 (11 over). With the port on fb_en alone (scratch cell, below): 30 samples, residual_mv 7.14..19.0 mV, 2 over 12 mV (105 C 19.0 in sample 25, legs running 15.5 in sample 14), first preamble decision at most 11.9, -40 C and supply steps at most 9.5; held codes clk_e -20..16, clk_o -14..18; legs 64..72 mV while searching | `signoff sim signoff/coir.toml offset --corner tt --samples 30 -j 2`, 20:32..21:04 (88463b6); scratch build/x, 21:04..21:35 |
| R7 (offset part) calibration with the feedback live | rtl/seq.sv step 1: cal = 1, fb_en = 1, wt = 0 on every bit (no flying capacitor selected); the logic bench's `train` case records every calibration burst's fb_en and wt and the wt after the step | met in the logic: `signoff sim signoff/coir.toml logic --corner tt`: failures 0, 66200 checks (train at tt, ss, ff each with both new checks). In the offset bench the search runs with wt = 0; the dfe bench's review_r7_wt0 is unchanged (cells not touched) | `signoff sim ... logic --corner tt`, 2026-12-20 20:09 (b5ae506's sources, uncommitted then) |
| second review, case 5: trim carried over temperature (attempt 2) | bench `offset`: code held from 25 C, searched running; res_cold_mv, res_hot_mv, res_up_mv, res_down_mv | tt, 30 samples: -40 C up to 11.9 mV (0 over 12), 105 C up to 14.3 (2 over) and 99 (sample 25, balance beyond the trim's range while running), supply +60 mV up to 9.5, -60 mV up to 7.1 apart from sample 25's 99 | the same tt run |

### the model's corner data, its agreement with the lane and the budget's cost (branch s2/model)

- model_agreement: the model's pulse is the held one | model on the CI lane's bursts with pulse_run
  (scratch of the budget's measure_pulse_running deck on the CI corners, model.link.pulse) | -2.5 /
  +12.7 / -6.6 % (was +6.0 / +28.0 / -3.5) | scratch runs 2026-12-20 20:15..20:25 UTC on /tmp/ci.sd7U
- training on the running pulse as fig["pulse"] | python3 tb/train.py --corner ss | slips -1 x 8, failed;
  on held + delta slips 0, passed | 2026-12-20 21:1x UTC
- budget-time | per-run CPU printed by the budget | tt 997 s before (base_tt, 20:21), 1135 s after
  (new_tt, 20:35, an earlier variant with 11 ns of running record), ss 1129 s (new_ss, 20:50) | not met

### CI's time: the block benches' CPU (branch s2/speed)

Table rows in review.md's form (finding | test | result | run); each planted fault on a scratch copy of this
branch (`patch -p1`), after the bench changes:

| second review case 1 (planted), after the dqsgate bench's 10 ps step | tests/faults/case1_ofs_release.patch; `signoff sim signoff/coir.toml dqsgate --corner C` on the patched copy | caught at all three: false_edges 1 / 1 / 2 (tt / ss / ff), edges_bl0 10 / 11 / 9; without the patch 0 and 11 at tt and ff | 2026-12-20 21:07..21:32, branch s2/speed |
| R2 (planted), after the dfe bench's split | tests/faults/r2_dump_wrong_leg.patch; `... dfe --corner ss` | caught: step1_mv_w1 -25.72 mV (row review_r2_step_after_1 missed) | 2026-12-20 20:56, branch s2/speed |
| R7 (planted), after the split | tests/faults/r7_fboff_dump_closed.patch; `... dfe --corner ff` | caught: fboff_step_mv 271.05 mV (row review_r7_fboff missed) | 2026-12-20 21:07, branch s2/speed |
| L6 / L7 figures after the split | bench dfetrim prints aperture_ps, legs_cm_mv, trim_cm_shift_mv_c0/_c16, trim_cm_err_mv (and the trim figures) | equal to the one-deck bench's at tt to the last digit (aperture 101.56 ps, legs_cm_mv 87.87, trim_cm_err_mv 3.5625) | `signoff sim ... dfetrim --corner tt`, 2026-12-20 20:52 |

The case-2 fault (deser) was not rerun: its bench and the cells are unchanged on this branch.

## Issue 7's tests, third landing (2026-12-21)

Each line: the finding, its test, the result, the run. The clean-clone CI run of this landing is named in
README.md ("Results").

### L6's third attempt and the dfe's cal input (branch s3/lead)

| finding | test | result | run |
|---|---|---|---|
| L6 the trim found at one common mode of the legs, used at another (attempt 3) | cells/dfe.sp: a cal input, the port on the legs with no flying capacitor while cal = 1 (seq's offset step: fb_en = 1, wt = 0); bench `offset` (attempt 2's deck) | tt, 10 samples: residual_mv 7.14..11.35 mV, none over 12 (attempt 2 on the same samples: 4 over 12); ss, 4 samples: 18.3..99 mV, all over 12 (-40 C up to 15.1 mV, part 5's window 99 in two) | `signoff sim signoff/coir.toml offset --corner tt --samples 10 -j 3`, `... --corner ss --samples 4 -j 2`, 2026-12-21 02:38..03:05, branch s3/lead |
| R7 with the cal input (cal = 0) | bench `dfe`: rows review_r7_fboff, review_r7_wt0 | met at tt, ss, ff: 0.00041 / 0.00025 / 0.00061 mV, as before | `signoff sim signoff/coir.toml dfe --corner C`, 2026-12-21 02:37..03:30, branch s3/lead |
| R7 (planted) after the decode's change | tests/faults/r7_fboff_dump_closed.patch (XW2's fb_en input tied off, on the new line) on a copy | caught at tt: the bench's decision-time run (feedback left on) gives no value, the row fails, as in the CI run of 9dad00c | `signoff sim signoff/coir.toml dfe --corner tt` in /tmp/r7copy, 2026-12-21 03:21 |
| the lane on the changed dfe (cal = 0) | bench `lane` at tt and ss | the same trained codes as CI's run of 9dad00c, 0 errors in 256 bits, eye_height_mv 165.6 / 75.48 (CI 166.1 / 75.48) | `signoff sim signoff/coir.toml lane --corner tt|ss`, 2026-12-21 02:48..03:52, branch s3/lead |

### CI's time

| finding | test | result | run |
|---|---|---|---|
| the tracker's CI of the second landing over its 7200 s | `.ci/run` on a clean clone (empty HOME, ../shared linked, nothing else on the machine) | 93 minutes, rc 0, SIGNOFF OPEN (spec 5100 s, faults 455 s, 5 of 5 caught); issue 7's 90 minutes not met (signoff/pending, ci-time) | commit 5e88568, 2026-12-21 04:19..05:52 UTC, /tmp/ci.Uemw |

### short benches for the second review's cases 1 and 2 (branch s3/faults)

| finding | test | result | run |
|---|---|---|---|
| second review, case 1 | bench `dqsopen` (dqs_gate_open.sp): the gate opened 9.9, 5 and 0.3 ns before t0 over the undriven, noisy strobe, one BL16 read a run, its edges counted in and outside r1 - 0.3 ns .. tend until 0.9 ns after gate_en falls; row review2_case1_false_edges; dqsgate's two bursts a run under review2_case1_false_edges_bursts | false_edges 0 at tt, ss, ff (edges_bl0 11), equal to dqsgate's 0 / 0 / 0 | `signoff sim signoff/coir.toml dqsopen --corner tt`, `ss`, `ff`, 2026-12-21 02:41..03:08 UTC, branch s3/faults |
| second review, case 2 | bench `deserlast` (deser_last.sp): one BL16 burst after rst released 2 ns before r1, deskew codes 0 and 63, rst rising 1 ns after the postamble, the last word (0x71, ending in a 1) read on wr; row review2_case2_last_word; deser's three bursts under review2_case2_last_word_bursts | last_word_ok 1 at tt, ss, ff (words 4 of 4, no other wr), equal to deser's 1 / 1 / 1 | `signoff sim signoff/coir.toml deserlast --corner tt`, `ss`, `ff`, 2026-12-21 02:52..03:08 UTC, branch s3/faults |
| second review case 1 (planted), on the short bench | tests/faults/case1_ofs_release.patch applied to a copy of the worktree (`cp -a`, `patch -p1`); [[fault]] case1_ofs_release aimed at review2_case1_false_edges (bench dqsopen) | caught at tt: false_edges 1, edges_bl0 10 (run 1, gate 9.9 ns early: 10 in the burst, 1 outside), as dqsgate's CI fault run at tt (1 outside, 10 in burst a of that run) | `signoff sim signoff/coir.toml dqsopen --corner tt` in /tmp/flt_case1_ofs_release, 2026-12-21 02:56..02:58 UTC |
| second review case 2 (planted), on the short bench | tests/faults/case2_wr_on_sclk.patch (both decks' Xdes and the cell's wr line) applied to a copy of the worktree; [[fault]] case2_wr_on_sclk aimed at review2_case2_last_word (bench deserlast) | caught at tt: last_word_ok 0, words_ok 0 of 4, 6 wr pulses for 4 words, the last ending 2.12 ns after the postamble (inside the run's 3 ns tail) | `signoff sim signoff/coir.toml deserlast --corner tt` in /tmp/flt_case2_wr_on_sclk, 2026-12-21 02:56..02:58 UTC |
| second review case 2 (planted), on the short bench with the dfe's cal pin | tests/faults/case2_wr_on_sclk.patch on a copy of the merged branch | caught at tt: last_word_ok 0; without the patch 1 | `signoff sim signoff/coir.toml deserlast --corner tt`, 2026-12-21 03:45..03:53, branch s3/integ |

### the offset bench's CPU and its part 5 at ss (branch s3/offset)

| finding | test | result | run |
|---|---|---|---|
| Offset bench part 5 at ss (CI of 9dad00c: res_cm_mv 99 in 17 of 30) | the CI logs' met stops against the reads set (all 30 ss samples passed over part-5 clk_o reads, tt and ff none), scratch ss 6, 8, 11, 20; the deck now sets one stop at a time with a 'time >' beside it, checks the stops' order and the forced decisions | ss 1..10 no 99, no stop passed over, no try unused | `signoff sim signoff/coir.toml offset --corner ss --samples 10 -j 3 --out build/ofs_new_ss`, 2026-12-21 04:00..04:06. |
| Offset bench CPU (CI over 120 minutes) | the same samples side by side under /usr/bin/time | not met (tt 1..5 +17 %, ss 1..5 -11 %, ff 1..3 -11 %; simulated time -10 %) | build/scr/pairs.sh, 2026-12-21 04:09..04:24. |

### issue 20 (2026-12-22)

| finding | test | result | run |
|---|---|---|---|
| ss: errors on trained codes | lane: continuous 16 x BL16 read, 120 ps 20..80 % edges, real-edge aperture; rows lane_stream_* | old training 5 errors, 45.1 mV; repaired 0 errors, 109.4 mV | /work/run2; CI run of 347833f |
