# Notes of the lane bench's figures (L2, L7, energy by block, CPU time, model agreement)

Branch h/lane. Runs: `signoff sim signoff/coir.toml lane --corner tt` from the worktree, 2026-12-20, named
here as run1 (COIR_LANE_BURSTS=3 COIR_LANE_JOBS=2, 48 bits, 14:16..14:41 UTC) and run2 (COIR_LANE_JOBS=2,
all 15 bursts, 256 bits, from 14:42 UTC). ss and ff were not run from this branch (the lead's three-corner
run follows).

## Design notes (for docs/design-notes.md)

### lane: the eye read at the aperture is some 50 mV smaller than the decisions' eye
- Symptom: at tt (run1) the inner eye read where the brief put it, (inp - inn) - (tp - tn) at the clock's
  crossing plus the 90 ps aperture, was 197.9 mV (centre -25.8 mV); the legs at the same instant gave
  198.8 mV; but the threshold scan on the lane's own waveforms kept every decision right from 87 mV up
  (99 mV wrong) to 155 mV down (175 mV wrong): an eye of at least 250 mV, centre +30 mV. The model's eye
  (model.link.eye_for_bursts on this run's figures, at the lane's measured instant of 1121 ps) was 250.9 mV,
  so eye_height_error_pct printed 26.8 % against the port reading (row model_agreement, at most 20 %), and
  0.4 % against the decisions' eye.
- Cause: not established. What the waveforms show (run1's raws, benches/lane/plots/lane-eye-tt.png):
  the amplifier output moves by tens of mV within 100 ps of the sampling instant, both from the data (the
  lowest 1, the first bit of a burst after the preamble's zeros, is still rising: (inp - inn) went from
  -194 to -75 mV over the 190 ps before the aperture's end) and from the latches' kick (0s lift by
  15..22 mV about 50 ps after their clock's crossing, then return); a reading at one instant inside that
  window does not give the latch's threshold, which integrates its input over its first stage. The
  aperture itself (90 ps at tt) is measured with a +-100 mV step from a stiff source; the effective
  instant for the lane's slower edges is not measured. A deck that re-drives the pair with the recorded
  input delayed by a few steps, to find the instant at which a single reading agrees with the decisions,
  is the next test (open).
- Fix: none in the circuit (not this bench's to change). The bench prints the three readings side by side
  (eye_height_mv at the aperture on the port, eye_height_legs_mv on the legs, eye_height_clk_mv the first
  reading) with the decisions' eye (eye_decision_mv); which one the row eye_height_slow judges is the
  lead's (the brief names the port reading at the aperture, and eye_height_mv stays that).

### lane: the decision scan's first search did not bracket the 0 side
- Symptom: run1's scan tried offsets about the port reading's margins (-30, -10, +10, +30 mV); every offset
  down passed (up to 154.8 mV), and the second round, stepping out by 20, 40, 80 and 160 mV, bracketed the
  threshold only to 20 mV (154.8 right, 174.8 wrong): eye_decision_step_mv = 20.
- Cause: the port reading understates the 0 side by more than 30 mV (the note above), and the second
  round's steps were too coarse.
- Fix: steps out of 10, 20, 30 and 45 mV, a third round, and a bracket split in five until it is under
  5 mV (measure_decisions). Proved in run2.

### lane: the decision scan took 10 minutes at tt with two decks of four copies
- Symptom: run1's two rounds took 12 minutes of wall time with two jobs (753 CPU s); the deck over the
  first part's raw took 5.8 minutes against 2.75 for the second part's.
- Cause: a deck of four copies runs on one core, and the recorded waveforms carry every time point of the
  whole lane's transient (each a PWL breakpoint); the first part's raw had about twice as many points a
  nanosecond (the other burst of that part was still switching).
- Fix: decks of two copies, the longest first, spread over COIR_LANE_JOBS; only the directions whose bracket
  is still wider than 5 mV run another round. Run2 gives the time (cpu_scan_s).

### lane: a 0.5 mV change of the old eye with the supplies split
- Symptom: eye_height_clk_mv (the first reading) was 135.6 mV in run1, where the same schedule and codes on
  cells/lane.sp with four supply sources (the baseline run of 13:53, same branch before the change) printed
  eye_height_mv = 135.1 mV; errors 0 and energy 2.632 pJ/bit in both.
- Cause: lane_pwr has the same devices and nets, each leaf block on its own ideal source; the matrix and
  its ordering under KLU differ, and the time steps with them. A difference of numerical noise, not of the
  circuit. No fix; noted so that a reader comparing runs does not look for one.

## Review lines (for docs/review.md)

| finding | test | result | run |
|---|---|---|---|
| L2 (lane part) figures read where the latch does not look | the lane prints eye_height_mv at each decision's clock crossing plus the measured aperture from the port (tp, tn), eye_height_legs_mv from the legs at the same instant, eye_height_clk_mv (the first reading) and eye_decision_mv from a threshold scan (the sampler pair re-driven by the lane's recorded amplifier outputs and clocks with a series offset, up and down to the first wrong decision); row review_l2_eye_decision (>= 50 mV) | tt, 48 bits: 197.9 / 198.8 / 135.6 / 250 mV (decisions right from +87 to -155 mV, resolution 20 mV); the reading at the aperture understates the decisions' eye by some 50 mV (design note above); the deskew bench's load is not this bench's | run1 |
| L7 (lane part) the DFE's code ranges | the lane prints rho and w for every tau (wt 4) and every wt (tau 4) it measured, tau_monotonic, wt_monotonic and the chosen codes' distance from each end; rows review_l7_* (monotonic = 1, room >= 1) | tt: rho 0.345..0.550 over tau 0..7, monotonic; w 31.6..138 mV over wt 1..7, monotonic (w3 73.2 mV, w4 73.9 mV: a step of 0.7 mV); run1 chose tau 7, wt 4 (tau_room_hi = 0: the range's top) | run1 |

## Pending rows proposed (signoff/pending)

    coir:spec:model_agreement   the model's eye (250.9 mV at tt) agrees with the decisions' eye (250 mV) but not with eye_height_mv read at the aperture on the port (197.9 mV): 26.8 % at tt (run1); the reading's kick (notes/lane.md)
