# Notes of the lane bench's figures (L2, L7, energy by block, CPU time, model agreement)

Branch h/lane. Runs, all `signoff sim signoff/coir.toml lane --corner tt` from the worktree, 2026-12-20:
- base: COIR_LANE_BURSTS=3 COIR_LANE_JOBS=2, 48 bits, 13:53..14:12 UTC, the bench before these changes;
- run1: the same schedule with the new figures (commit 673d09c; h/model was merged into the worktree while it ran, so its model step found model/link.py), 14:16..14:41 UTC;
- run2: all 15 bursts, 256 bits, COIR_LANE_JOBS=2 (commit 38d3892, h/model merged), 14:42..15:34 UTC;
- run3: COIR_LANE_BURSTS=3 COIR_LANE_JOBS=2 at commit bd67bff (the sign fix), 15:34..16:05 UTC: errors 0 of
  48, eye_height_mv 197.9, eye_decision_mv 249.9 (centre -29.81, now with eye_centre_mv's sign; step 4),
  model 250.9 (recomputed from its lane_figures.json: 250.93 mV; run2's 250.9 with other codes and bursts
  is a coincidence, recomputed 251.06), eye_height_error_pct 26.8, cpu_scan_s 1101 (three rounds).
ss and ff were not run from this branch (the lead's three-corner run follows).

run2 at tt (tau 3, wt 5, VREF 25, dqs_delay 21, deskew 32, as lane_d chose): errors 0 of 256 bits;
eye_height_mv 200.0 (centre -40.4), eye_height_legs_mv 199.0, eye_height_clk_mv 149.7 (centre -49.2, lane_d
149.9), eye_decision_mv 220 (step 4 mV; printed centre +52.35, which is -52.35: the sign error fixed after
the run); energy 2.68 pJ/bit (lane_d 2.68), dqs_rx 0.761 the most, then dfe 0.698, dqs_delay 0.367, rx_amp
0.268, deskew 0.212, clk_div 0.111, dqs_gate 0.085, rx_bias 0.084, deser2to8 0.082, vref_ladder 0.012, pads
~0; cpu_s_per_bit 8.82 (the lane's two transients, 2258 CPU s), cpu_scan_s 905, cpu_total_s 4090;
t_sample_lane_ps 1131; model_eye_height_mv 250.9, eye_height_error_pct 25.5 (row model_agreement, at most
20 %: missed). L7 rows met: tau_monotonic 1, wt_monotonic 1, tau room 3 / 4, wt room 5 / 2.

## Design notes (for docs/design-notes.md)

### lane: the model's eye is 25 % over the transistors' eye read at the aperture
- Symptom: run2 at tt printed model_eye_height_mv 250.9 against eye_height_mv 200.0 (the port at the
  clock's crossing plus the 90 ps aperture): eye_height_error_pct 25.5 %, over the 20 % of the row
  model_agreement. Against the decisions' eye (220 mV) the model is 14 % over; against the clock-crossing
  reading (149.7 mV) 68 %. In run1 (3 bursts, tau 7, wt 4) the three were 250.9 / 197.9 / 250 mV (the
  decision scan's 0 side bracketed to 20 mV only).
- Cause: not established. The model (model.link.eye_for_bursts on this run's figures) takes the pulse
  from the front deck, whose samplers' clocks are held: 33 fF a side against 48 fF running (front_text's
  docstring), a faster pole, so a larger pulse and a smaller tail than the running lane's; it takes v_F as
  the recursion with the running w and rho, and no kick. Which of these makes the 50 mV is not measured.
  The folded waveforms (benches/lane/plots/lane-eye-tt.png) show (inp - inn) moving by tens of mV within
  100 ps of the instant: the lowest 1s are the first bits of bursts, still rising, and the 0s lift by
  15..22 mV about 50 ps after their clock's crossing (the latches' kick), so a single reading depends on
  the instant chosen.
- Fix: none here (the model and the circuit are not this bench's). Next tests: the model on the lane's own
  running pulse (the pulse read from the lane's waveforms, or the front deck with running clocks), and the
  decision scan against a reading at a few instants about the aperture.

### lane: the decision scan's first search did not bracket the 0 side
- Symptom: run1's scan tried offsets about the port reading's margins (-30, -10, +10, +30 mV); every offset
  down passed (up to 154.8 mV), and the second round, stepping out by 20, 40, 80 and 160 mV, bracketed the
  threshold only to 20 mV (154.8 right, 174.8 wrong): eye_decision_step_mv = 20.
- Cause: the port reading understated the 0 side by more than 30 mV in that run, and the second round's
  steps were too coarse.
- Fix: steps out of 10, 20, 30 and 45 mV, a third round, and a bracket split in five until it is under
  5 mV (measure_decisions). run2 bracketed both sides in two rounds: up 57.6 right / 61.6 wrong, down
  162.3 right / 166.3 wrong.

### lane: the decision scan took 12 minutes at tt with two decks of four copies
- Symptom: run1's two rounds took 12 minutes of wall time with two jobs (753 CPU s); the deck over the
  first part's raw took 5.8 minutes against 2.75 for the second part's.
- Cause: a deck of four copies runs on one core, and the recorded waveforms carry every time point of the
  whole lane's transient (each a PWL breakpoint); the first part's raw had about twice as many points a
  nanosecond.
- Fix: decks of two copies, the longest first, spread over COIR_LANE_JOBS; only directions whose bracket is
  wider than 5 mV run another round. run2 (the worst 1 in the BL32 burst): 905 CPU s, 12 minutes with two
  jobs (15:22..15:34); with the lead's three jobs about 8 minutes at tt; ss is slower (not run here).

### lane: eye_decision_centre_mv printed with the wrong sign
- Symptom: run2 printed eye_decision_centre_mv = +52.35 where the eye from the decisions spans -162.3 ..
  +57.6 mV about the threshold, and eye_centre_mv was -40.4.
- Cause: the centre was written (down - up) / 2.
- Fix: (up - down) / 2 (commit bd67bff); run3 printed -29.81 against eye_centre_mv -25.81. The committed plot takes run2's figures
  with the sign corrected by hand in a copy of its log (build/, not committed).

### lane: a CPU second a bit is nine
- Symptom: tool-notes.md says a lane costs about a CPU second a bit; run2's transients took 8.82 CPU s a
  bit (2258 s for 256 bits), run1's 7.8.
- Cause: the figure now comes from the ngspice processes' own resource usage (os.wait4), where the older
  one was an estimate; each part also simulates 12 ns before its first burst and the gaps.
- Fix: none needed; the tool note should read about 9 CPU s a bit at tt (the lead's file).

### lane: a 0.5 mV change of the clock-crossing eye with the supplies split
- Symptom: eye_height_clk_mv was 135.6 mV in run1, where base (same schedule and codes on cells/lane.sp with
  four supply sources) printed 135.1 mV as eye_height_mv; errors 0 and energy 2.632 pJ/bit in both.
- Cause: lane_pwr has the same devices and nets, each leaf block on its own ideal source; the matrix and its
  ordering under KLU differ, and the time steps with them: numerical, not the circuit. run2's 149.7 mV
  against lane_d's 149.9 mV is the same.
- Fix: none; noted so that a reader comparing runs does not look for one.

## Review lines (for docs/review.md)

| finding | test | result | run |
|---|---|---|---|
| L2 (lane part) figures read where the latch does not look | the lane prints eye_height_mv at each decision's clock crossing plus the measured aperture from the port (tp, tn), eye_height_legs_mv from the legs at that instant, eye_height_clk_mv (the first reading), and eye_decision_mv from a threshold scan (the sampler pair re-driven by the lane's recorded amplifier outputs and clocks with a series offset, up and down to the first wrong decision, to 4 mV); row review_l2_eye_decision (>= 50 mV); plot benches/lane/plots/lane-eye-tt.png | tt, 256 bits: 200.0 / 199.0 / 149.7 / 220 mV; the decisions' eye is 20 mV wider than the reading at the aperture, 70 mV wider than the first reading; ss and ff not run here; the deskew bench's load is not this bench's | run2 |
| L7 (lane part) the DFE's code ranges | the lane prints rho and w for every tau (wt 4) and every wt (tau 4) it measured, tau_monotonic, wt_monotonic, and the chosen codes' distance from each end; rows review_l7_tau_monotonic, review_l7_wt_monotonic, review_l7_{tau,wt}_room_{lo,hi} (>= 1) | tt: rho 0.345..0.550 over tau 0..7 and w 31.6..138 mV over wt 1..7, both monotonic (w3 73.2 mV, w4 73.9 mV: a step of 0.7 mV, the thinnest); chosen tau 3, wt 5: room 3 / 4 and 5 / 2, all rows met; run1's 3-burst schedule chose tau 7 (room 0 at the top) | run2 |
| model agreement | model.link.eye_for_bursts on figures from this run (levels, ladder, pulse, running w and rho, aperture, strobe, deskew; trim, offset, noise, jitter and supply step from model/data/tt.json, named in not_measured_here), the lane's bursts, codes and its measured instant | 250.9 mV against 200.0: 25.5 % (row model_agreement missed at tt) | run2 |

## Pending rows proposed (signoff/pending)

    coir:spec:model_agreement   the model's eye is 250.9 mV at tt against the lane's 200.0 mV read at the aperture on the port (25.5 %, run2 of notes/lane.md; 14 % against the decisions' eye of 220 mV); the model's pulse is the held-clock front deck's (notes/lane.md, "the model's eye is 25 % over")

The row that stood there ("the peak-distortion model is not built yet") goes: the figure is now printed.
