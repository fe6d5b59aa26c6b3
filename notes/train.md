# notes/train.md: training in the loop (issue 7, part 6), helper "train", branch s2/train

What the lead moves into place: the design-notes entries, the review lines and the pending rows below.
Runs named here: `COIR_LANE_JOBS=2 signoff sim signoff/coir.toml lane --corner C` from the worktree root
(tt and ss with `--out build/signoff/lane_C`, ff in build/signoff/coir.sim.lane), started 2026-12-20 20:00 UTC
on commit 21fe7a7 (the lane on trained codes; the decision scan of that commit, the old plan).

## What changed

- benches/lane/lane.py: after the measurements (levels, VREF ladder, pulse, pattern, aperture, DFE table,
  strobe delays at five dqs_delay codes, deskew curve) the bench measures vref_gain, builds the model's
  figures of the run (lane_figures, written to lane_figures.json), and calls tb/train.py's train_lane: seq
  (rtl/) trains the byte from all-default codes against model/byte.py's ByteModel on those figures, on
  Icarus under cocotb (tb/test_byte.py, case `train`). The lane then runs on the codes seq chose for its
  bit (LANE_BIT = 0): vref, dly, dsk, tau, wt, trim_e, trim_o and the slip. The script's own choice is
  printed beside them as py_vref_code, py_dly_code, py_dsk_code, py_tau_code, py_wt_code,
  py_pattern_margin_mv, py_t_sample_ps, py_strobe_delay_target_ps, for comparison only. New figures:
  vref_gain, train_error, train_wclk, train_case_failures, cpu_train_s, trim_e_code, trim_o_code,
  slip_code; each training step's codes of the lane's bit and the whole trained byte as comment lines.
  A training error code or time-out, a cocotb crash or an unreadable code stops the bench before the lane
  runs (exit 1, no errors figure): tested offline with a figures file whose pulse was cut to 2 % (seq
  ended with error 2; "lane: the RTL's training failed: seq ended with error code 2, trained 0", rc 1).
- lane.check aligns as rtl/bitlane.sv does: data bit j is framed place j + slip; places outside the burst
  are masked (not compared, not counted in bits); the eye readings and the decision scan's samples take each
  bit at its place's clock (the place's parity names the latch). On the CI run of ff12354's raws at tt the
  new check gives 0 errors in 256 bits at slip 0 (as that run printed), 115 errors in 241 bits at +-1.
- The byte around the lane (tb/train.py, lane_byte): the lane's bit at skew 0 with latch offsets 0 (its DQ
  and DQS channels are identical and its transistors carry no mismatch); the other seven bits evenly over
  the model's stated skew spread (-0.1 .. +0.1 UI, model/byte.py SKEW_SPREAD), so the shared dqs_delay is
  pulled by the byte's worst bits both ways while its centre is the lane's own skew; their offsets seeded
  from the corner's offset_sigma. Written to train_byte.json in the run folder.
- tb/test_byte.py: COIR_BYTE (skews and offsets of the byte) beside COIR_FIG; the case `train` records the
  trained codes of every bit as read back, the slips, train_wclk and the offsets. tb/train.py: --fig, --byte,
  `--plot none`, and train_lane/lane_byte/TrainingFailed for the lane.
- The decision scan (part 4): round 1 now tries six offsets each way, 4 mV apart, over -6..+14 mV about
  the port reading's margin (FIRST in lane.py), the span where the decisions' edges lay in all twelve scans
  of the CI run of ff12354 and of these three runs; a direction not bracketed steps out by 4, 8, 16, 32 mV
  and brackets are split in five as before. One round of twelve copies instead of two of eight: a quarter
  less CPU, half the wall time, the same 4 mV resolution. The three lane runs above ran the old plan (they
  loaded lane.py before the change); the new plan was replayed on their raws (see "Runs").

## Runs (2026-12-20, commit 21fe7a7; COIR_LANE_JOBS=2, three corners side by side on a machine at load 10..14)

| corner | errors | bits | eye_height_mv | eye_decision_mv | model_eye_height_mv | eye_height_error_pct | train_error | train_wclk | cpu_train_s | cpu_scan_s | cpu_total_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 256 | 166.0 | 186.0 | 257.8 | 55.25 (missed, <= 20) | 0 | 13719 | 24.1 | 878.6 | 4325 |
| ss | 0 | 256 | 75.12 | 63.12 | 137.7 | 83.36 (missed) | 0 | 14381 | 27.1 | 797.3 | 4253 |
| ff | 0 | 256 | 186.7 | 190.7 | 288.7 | 54.63 (missed) | 0 | 13239 | 21.1 | 913.2 | 4449 |

Trained codes of the lane's bit against the script's own choice (py_*), and the CI run of ff12354's codes:

| corner | vref (py) | dly (py) | dsk (py) | tau (py) | wt (py) | trim_e, trim_o | slip | t_sample_ps (py) |
|---|---|---|---|---|---|---|---|---|
| tt | 19 (25) | 20 (18) | 31 (32) | 3 (1) | 2 (5) | 1, 1 | 0 | 1127 (1136) |
| ss | 19 (27) | 12 (0) | 14 (5) | 3 (5) | 7 (7) | 1, 1 | 0 | 1353 (1174) |
| ff | 16 (22) | 78 (90) | 31 (32) | 3 (2) | 2 (3) | 1, 1 | 0 | 1033 (1102) |

The py_* codes equal those of the CI run of ff12354 (tau 1/5/2, wt 5/7/3, dly 18/0/90, dsk 32/5/32). The
trained VREF moves the eye's centre onto the threshold (eye_centre_mv -1.6 / +18.4 / +2.4 against the CI
run's -44.2 / -34.1 / -46.0 at the middle code). Trims of 1 (sign-magnitude: 1 step down) on a latch with no
offset: the successive approximation ends one step off zero on the model's noise. All rows of the lane at
each corner: lane_errors, lane_bits, eye_height_slow (ss: 75.12 >= 50), energy_per_bit (tt: 2.683 <= 6),
review_l2_eye_decision met; model_agreement missed at all three.

Offline, before the runs (`python3 tb/train.py --corner C --fig ... --byte ... --plot none`, no ngspice):
training on the CI run's three lane_figures.json gave the same codes for bit 0 as the runs above; on the
runs' own figures with model/data of s2/model's commit 5b8b5ce (noise_rms 6 % higher) the lane's bit kept
every code at tt and ff, and at ss VREF 18 instead of 19. `make train CORNER=tt` (model/data) still passes:
4842 checks, 0 failures, 14 s.

The decision scan's new first round, replayed on the three runs' raws (`python3 /tmp/.../replay.py`: the
run's check and measure_decisions of this branch, COIR_LANE_JOBS=2 each):
| corner | round 1 (new plan): up / down, last right - first wrong | eye_decision_mv (run) | centre (run) | step | cpu_scan_s new (run, old plan: two rounds) |
|---|---|---|---|---|---|
| tt | 91.4 - 95.4 / 94.6 - 98.6 mV | 186.0 (186.0) | -1.604 (-1.604) | 4 | 672 (878.6) |
| ss | 49.9 - 53.9 / 13.2 - 17.2 mV | 63.12 (63.12) | 18.35 (18.35) | 4 | 615 (797.3) |
| ff | 101.8 - 105.8 / 88.9 - 92.9 mV | 190.7 (190.7) | 6.433 (6.433) | 4 | 679 (913.2) |

The same figures to the last digit in one round instead of two: 24..26 % less CPU, one batch of decks instead
of two (about 5 minutes of wall time less a corner at this load). At ss both edges lay at the span's low end
(-6 mV right, -2 mV wrong): an edge below it costs a second round, as much as the old plan.
The replay script (replay.py, /tmp, not committed) sets signoff's environment by hand for the run folder;
the plan itself is lane.py's measure_decisions.

## Design-notes entries

### lane: on trained codes the transistors' eye is a third under the model's (model_agreement 55 / 83 / 55 %)
- Symptom: the lane on RTL-trained codes: eye_height_mv 166.0 / 75.12 / 186.7 at tt / ss / ff against
  model_eye_height_mv 257.8 / 137.7 / 288.7; eye_height_error_pct 55.25 / 83.36 / 54.63 (row
  model_agreement, at most 20). On the script's codes the CI run of ff12354 had 6.0 / 28.0 / 3.5 %.
- What was measured: a least-squares fit of the run's own amplifier output at the sampling instants
  (ap - an, a base and six cursors over the 256 bits; /tmp script, not committed) against the model's
  cursors at the same instant, tt: h0 384.5 / 395.4 mV, h1 185.1 / 161.4, h2 59.6 / 49.5, h3 31.1 / 22.5,
  h4 24.3 / 14.7, h5 24.3 / 11.6 (lane / model); h1 +25 mV at ff, +30 mV at ss; the fit leaves 19.5 / 55 /
  23 mV rms at tt / ss / ff. In the running lane the amplifier output carries about 25 mV more of the
  previous bit, and 10 mV more of each of the next four, than the model's pulse. The training against the
  model takes a weak DFE (tau 3, wt 2: w 44 mV at tt) that the model says suffices (267 mV), where the
  script's choice took tau 1 wt 5 (83 mV), which covers the extra. With the run's figures' pulse given the
  lane's fitted post-cursors (offline, indicative), the model's eye at the trained codes is 190 mV (14 %
  over the lane's 166) and at the script's codes 273 mV (the CI lane: 260), and training against it takes
  tau 3 wt 3, dly 28.
- Cause: not established. Not the samplers' clock load (the first guess, front_text's docstring): the
  front deck's pulse with the samplers' clocks running at the strobe's rate (fb_en 0, tt, two transients of
  16 ns, 111 CPU s; /tmp script) has h0..h5 345.3 148.0 48.7 21.7 13.6 10.5 mV, no larger a tail than the
  held clocks' 395.4 161.4 49.5 22.5 14.7 11.6. Left: terms that follow past decisions rather than past
  bits, as the latches' kick into the amplifier output does (the folded eye shows the 0s lifted 15..22 mV
  50 ps after the crossing, docs/design-notes.md), and the amplifier's non-linearity at full swing in runs.
- Fix: none in these runs (a lane run costs an hour). Next: the model's pulse and a decision-following term
  fitted from a running deck with the samplers deciding (the lane's pattern run with clocks), or the
  model's figures taken from the lane's own recorded bursts; then a lane run at three corners.
- Run: `COIR_LANE_JOBS=2 signoff sim signoff/coir.toml lane --corner tt|ss|ff`, 2026-12-20 20:00 UTC.

### lane at ss: training samples 0.29 UI after the pulse's peak (eye 75 mV against 150 on the script's codes)
- Symptom: at ss the trained codes (dly 12, dsk 14) put the sampling instant at 1353 ps after the launch
  (the lane read 1339), the script's choice at 1174 (dly 0, dsk 5: the ends of both ranges); eye_height_mv
  75.12 against the CI run's 149.5, eye_decision_mv 63.12 (row review_l2_eye_decision, at least 50: met).
- Cause: at ss the strobe path at dly 0 and deskew 32 is 1971 ps, so the eye's early half lies beyond
  the codes' reach: seq's coarse step found no slip-0 eye at deskew 32 and took the deskew base 8 (trace:
  step 2 dsk 8, dly 8); the byte's passing run of dqs_delay then starts at code 0, cut by the range, and seq
  takes the run's centre, later than the eye's. The model says 122 mV at that instant, 222 mV at the peak.
- Fix: not here (rtl/seq.sv and the strobe path are not this branch's). The strobe path's reach at ss
  (L3: dqs_delay's code 0 at ss) or a coarse step that, on a run cut by the code range, centres on the
  eye's early edge plus half the eye found at the other corners. The ss eye still meets eye_height_slow.
- Run: as above.

## Review lines (docs/review.md)
- Issue 7, part 6, training in the loop | test: the lane bench trains the RTL's seq against the model on
  its own run's figures and runs PRBS7 on the codes of its bit (printed: vref_code .. slip_code, train_error,
  train_wclk; the script's choice as py_*) | result: lane_errors 0 and lane_bits 256 at tt, ss and ff,
  train_error 0 at each, 13239..14381 word clocks, 21..27 CPU s | run: the three lane runs above.
- A training failure stops the lane | test: offline, a figures file with the pulse cut to 2 % | result: seq
  error 2, "lane: the RTL's training failed", exit 1, no errors figure | run: /tmp mock of lane.main on the
  CI run's figures, 2026-12-20.

## Pending rows proposed
- model_agreement: missed on RTL-trained codes, 55.25 / 83.36 / 54.63 % at tt / ss / ff (the running lane's
  amplifier output carries about 25 mV more of the previous bit than the model's pulse; cause not
  established, see the design note), lane runs of 2026-12-20 20:00 UTC.
- lane-ss-late-sampling: at ss the trained sampling instant is 0.29 UI after the pulse's peak (eye 75 mV,
  eye_decision 63 mV: met, with half the margin of the script's codes).
- model-strobe-lost-codes: at ss the strobe path loses edges at dqs_delay 96 and 127 (both runs); the
  model's code_delay extrapolates beyond code 64 and knows nothing of it, so a training against the model
  could choose a code the transistors cannot run (it did not: dly 12).
