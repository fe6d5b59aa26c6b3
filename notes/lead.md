# Lead's notes, session of 2026-12-21 (to fold into docs/design-notes.md and docs/review.md)

## ci: the tracker's run of the second landing did not finish in 7200 s
- Symptom: the project's CI of the second landing (commit 23ab064) stopped at its limit of 7200 s (`issues
  ci`: make's jobs cut off after the spec group's table); the clean-clone run of 9dad00c on this machine took
  108 minutes (spec group 4868 s, faults group 1543 s).
- Cause (the run folders of /tmp/ci.M5L5, file times): the spec group is CPU-bound on 8 cores: three lanes of
  about 4300 CPU s each (measurements 14 minutes, PRBS 22, decision scan 8, three ngspice runs a corner), 90
  offset runs of 100..300 s of wall each five at a time beside them, then 31 minutes of block benches
  (deser 12 minutes a corner, strobe 10, dqsgate 9, budget 14); the faults group runs each fault's corners
  two at a time, so case2_wr_on_sclk (the deser bench, 527 / 500 / 510 s) took 1537 s and
  case1_ofs_release (dqsgate) 1097 s, the other three within 4 minutes.
- Fix: (1) the two faults aimed at short benches of their own case (branch s3/faults); (2) the offset bench's
  CPU a sample (branch s3/offset); (3) the lane's run of the DQ path over its bursts, used only for the
  script's own choice of codes printed for comparison (py_*), dropped (below). A cache of runs shared by
  the lane, the budget and the strobe bench (the budget's measurements repeat the lane's decks at the same
  corner) was written and withdrawn before any run gated on it: issue 7 asks the model's figures "from
  ngspice at the corner ... no cache".

## lane: the script's own choice of codes cost a fifth of the measurements
- Symptom: the lane's measurement step took 14 minutes a corner in CI; lane_pattern (the DQ path alone over
  the lane's 16 bursts, 5 ps step) ran 22:38..22:50 at tt (about 420 CPU s), longer than every other
  measurement but the strobe's.
- Cause: since the second landing the lane runs on the codes the RTL's training chose; lane_pattern fed only
  script_choice, whose codes were printed as py_* for comparison and used by nothing else.
- Fix: measure_pattern, pattern_y, pattern_margin, choose, script_choice and dfe_table removed from
  benches/lane/lane.py with the py_* figures; the budget bench prints the model's own choice of codes
  (model.link.budget) at the same corner, the comparison that remains.

## offset: L6's repair, attempt 3 of 3: the dfe's port on the legs while cal = 1
- Symptom: attempt 2 (the trim searched in seq's calibration condition, fb_en = 1, wt = 0, clocks running)
  left 20 of 30 tt samples over 12 mV, 27 at ss and 27 at ff in CI (run of 9dad00c): with wt = 0 the cell
  tied its port to vss, so the search saw the legs at 0 and the running lane sees them at 85..90 mV.
- Cause: cells/dfe.sp decoded en = fb_en and (wt != 0) for the port as for the flying capacitors; R7 (row
  review_r7_wt0) needs wt = 0 in use to keep the network at rest, so the port cannot simply follow fb_en.
- Fix: a cal input on the dfe (the bit's calibration line, the one that puts rx_amp's inputs on VREF; 0 in
  use): en = fb_en and (wt != 0 or cal) (XWc1, XWc2: two minimum gates in the static decode). With cal = 1,
  fb_en = 1, wt = 0 (seq's offset step) the port is on the legs and no flying capacitor is selected, so the
  x nodes' discharge holds the legs at their running common mode while the trim is searched. With cal = 0
  the decode is the old one: the dfe bench at tt gives every figure as before (step1_mv_w1 39.57, fboff and
  wt0 steps 0.0004 mV; `signoff sim signoff/coir.toml dfe --corner tt`, 2026-12-21 02:37). Every instance
  takes the pin (cal in cells/dq_bit.sp, the lane's and strobe bench's DQ paths and the offset bench, 0
  elsewhere); the R7 fault's patch follows the decode's new line; docs/interfaces.md states the addition to
  architecture.md's port list.
- Figures: tt, 10 samples (`signoff sim signoff/coir.toml offset --corner tt --samples 10 -j 3 --out
  build/v_ofs_tt`, attempt 2's deck, 2026-12-21 02:38..02:52): residual_mv 7.14..11.35 mV, none over 12
  (attempt 2, the same samples in the CI run of 9dad00c: 7.14..19.04 mV, 4 over 12); by part, largest: -40 C 9.52, 105 C 9.52, supply
  steps 9.52, first preamble decision 9.52, legs running 11.35 mV.
- ss, 4 samples (`signoff sim signoff/coir.toml offset --corner ss --samples 4 -j 2 --out build/v_ofs_ss`,
  attempt 2's deck, 2026-12-21 02:49..03:05), against the same samples of attempt 2 in the CI run of 9dad00c:
  residual_mv 99 / 18.7 / 18.3 / 99 (attempt 2: 10.1 / 17.5 / 18.2 / 15.1). By part: -40 C 15.1 / 12.6 /
  15.1 / 10.1 (attempt 2: 10.1 / 7.6 / 7.6 / 5.0): worse, the held code now carries the legs' common mode
  at 25 C, which moves with temperature; first preamble decision 2.5 / 12.6 / 12.6 / 2.5 (2.5 / 15.1 / 2.5 /
  15.1); legs running 99 / 18.7 / 18.3 / 99 (3.9 / 17.5 / 18.2 / 3.8): the 99s are part 5's window (its
  gallop starts from the stated v_F0 = -4.4 mV, these runs read v_F = +10.0 and +9.95 mV; branch s3/offset
  starts it from the measured v_F); the 18 mV of samples 2 and 3 are the same in both attempts, so not the
  legs' common mode: part 5 forces the other latch's decisions with its trim at -31 / +31, which moves the
  tested latch's threshold by some codes (attempt 2's note, item 3).
- Result: at tt the repair holds every sample of ten under 12 mV; at ss it does not (cold and part 5), so
  row offset_residual stays pending after three recorded attempts, with the CI run's figures.
