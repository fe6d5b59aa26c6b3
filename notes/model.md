# notes/model.md: entries for the lead (helper "model", branch s2/model, 2026-12-20)

## model-data (pending row model-data): done
- model/data/{tt,ss,ff}.json taken from budget runs on the merged (third-pass dfe) cells:
  `signoff sim signoff/coir.toml budget --corner tt` (build/signoff/coir.sim.budget, 20:13 UTC),
  `... --corner ss --out build/signoff/budget_ss` (20:15 UTC), `... --corner ff --out build/signoff/budget_ff`
  (20:15 UTC), each copied by `python3 -m model.figures take DIR C`; commit 5b8b5ce ("model/data: ...").
  Those runs printed: tau/wt 0/5, 3/7, 0/3; eye_height_mv 269 / 185.5 / 308.7; timing_margin_ui 0.146 /
  0.058 / 0.190 (tt / ss / ff). The dfe bench decided other than driven at tau 4 wt 7 (tt) and tau 4 wt 6,
  wt 7 (ss): their "ok" is false in the files. The ss strobe run lost dqs_delay 127 (7 edges of 11), as in CI.
- Then (f218696) taken again with the running pulse as the model's pulse, which broke the training at
  ss (attempt 4), and reverted (99be62a, the files of 5b8b5ce).
- Last: taken from `signoff sim signoff/coir.toml budget --corner C --out build/signoff/last_C` on
  3a32f74 (the held pulse as "pulse", the running one as "pulse_run"; every other figure identical to
  5b8b5ce's runs): tt 21:32, ss 21:41, ff 21:50 UTC. `python3 tb/train.py --corner C` on them: failures
  0, slips 0 at tt, ss and ff. Budget figures: eye_height_mv 234 / 162 / 294, timing_margin_ui 0.150 /
  0.034 / 0.193, eye_width_ui 0.778 / 0.698 / 0.774 (were 269 / 185.5 / 308.7, 0.146 / 0.058 / 0.190,
  0.774 / 0.749 / 0.768); cpu_total_s 1029 / 1017 / 1041, measure_wall_s 552 / 539 / 544.
- Proposed pending row: remove model-data.

## model_agreement at ss (row model_agreement, 20 %): three attempts, the third in reach

All offline on copies of the CI lane folders of commit ff12354 (/tmp/ci.sd7U/.../spec/lane/{tt,ss,ff}:
lane_figures.json, command.log, lane_run*.raw, lane_pattern.raw, lane_dfe_*.raw), with scratch scripts
(not committed) that rebuild the lane's schedule, read (ap - an) and (tp - tn) at each decision's clock
crossing plus the aperture as lane.check does, and evaluate model.link on the lane's bursts. The
reconstruction gives the CI figures back: lane 149.5 mV, model 190.9 mV (CI: 191.3) at ss.

### Attempt 1: which cause carries the gap (diagnosis)
- Symptom: model 191.3 mV against the lane's 149.5 mV at ss (28 %); 6.0 % tt, 3.5 % ff.
- Test: swap one part of the model for the lane's own reading at the same instants (ss):
  | amplifier output y     | feedback v_F             | eye (mV) |
  | model (held pulse)     | model (w 50.0, rho 0.695)| 190.9    |
  | lane's (ap - an)       | model                    | 183.6    |
  | model                  | lane's (tp - tn)         | 203.7    |
  | lane's                 | lane's                   | 149.5    |
  Least squares over the lane's decisions (n >= 2 of each burst): the running amplifier's cursors are
  h0..h3 = 362, 189, 64, 28 mV against the held pulse's 354, 157, 52, 23 mV (ss; tt 389/189 against
  397/159, ff 446/179 against 438/151); the feedback at the aperture is c_j = 39.7, 18.8, 10.0, 6.3 mV
  against the model's w rho^(j-1) = 50.0, 34.7, 24.1, 16.8. A linear model with both fitted sets gives
  146.3 mV (lane 149.5). Neither cause alone carries the gap: the residual first post-cursor
  h1 - 2 c1 is 109 mV in the lane against 54 mV in the model, half from each.
- Cause: the pulse taken with the samplers' clocks held (h1 about 30 mV low at every corner) and the
  feedback measured against +-400 mV inputs (the dfe bench in lane.measure_dfe) reads stronger and slower
  than the running lane's.

### Attempt 2: the feedback read running, at the aperture (not kept)
- Fix tried: w and rho, or the steps c_j themselves, from a running front deck (DQ path, samplers clocked
  at the lane's phase, feedback on at the lane's codes): one 1 among zeros less the zeros, (tp - tn) read
  at the clock crossing plus the aperture.
- Figures (ss, tau 5 wt 7): steps 50.6, 24.1, 19.0, 12.3, 8.4 mV: after an isolated 1 the feedback decays
  as slowly as in the dfe bench, unlike the lane's PRBS fit. The model's eye on the lane's bursts with
  these steps: 230.7 mV on the held pulse, 198.9 mV on the running pulse (+33 %); tt 286.4 (+9.9 %), ff
  338.6 (+8.9 %). Worse at ss; not kept.
- Open: under PRBS the lane's feedback decays faster (c2/c1 about 0.47 at ss) than after an isolated 1
  (0.48, then 0.79, alternating between the two latches); cells/dfe.sp's header names the decisions' own
  discharge into the legs (iir_err_mv 93 / 111 / 51). Modelling it needs a measurement under data.

### Attempt 3: the pulse taken with the samplers running (kept, in the budget's measurement)
- Fix: benches/budget/measure.py measure_pulse_running: the lane's front deck with clk_e / clk_o running
  (ideal, 40 ps edges, clk_e's crossing at t_sample - aperture after the bit), the feedback on at the
  codes, the bit 5 ns into the run, less a run of zeros with the same clocks; 6 ns of record, the held
  pulse's tail beyond. First taken by the budget as fig["pulse"] (commit 3339082, data f218696); that
  broke the training (attempt 4), and it is now the figure pulse_run.
- Figures (scratch runs of that deck on the CI corners' headers at the lane's codes and instant, the
  whole 11 ns record; model.link.eye_for_bursts on the lane's bursts with the table's w and rho as now):
  252.9 / 167.4 / 287.3 mV against the lane's 260.5 / 149.5 / 310.8 mV: -2.9 / +12.0 / -7.6 % (tt / ss /
  ff), inside the row's 20 % at all three (held: +6.0 / +28.0 / -3.5 %). Spliced at 6 ns as the budget
  takes it: 255.8 / 168.1 / 290.7 mV.
- Sensitivities, same scratch at ss: the pulse run with the feedback off 179.5 mV (+20.1 %; the steps on
  the port couple back into (ap - an) through the input pair: h0 +19, h1 +18 mV); clk_e 72 ps later
  152.1 mV; the bit 3 ns into the run (network still charging) h1 175 mV and 190.6 mV, 5 and 8 ns in
  h1 185.3 / 185.7 mV. The pulse holds only taken at the lane's codes and instant, from the long-zero
  state.
- The row is the lane's: lane.model_agreement builds its figures from lane.measure_pulse (held), so it
  moves only when the lane takes the running pulse (the change for benches/lane/lane.py is in the report).
- A first scratch evaluator cut the running pulse to zero past its record, where model.link.p_at carries
  the tail on as an exponential, and read 176.1 mV at ss; the figures above are the model's own.

## budget-time (pending row budget-time)
CPU seconds of each ngspice run, now printed by the bench (`# cpu RUN: s`, `cpu_total_s`,
`measure_wall_s`):

| run                                        | tt before (base_tt, 20:21) | tt after (fin_tt, 21:02) | ss after (new_ss, 20:50) |
| lane_strobe (5 codes in 2 decks, +-5 % VDD)| 328 s                      | 319 s                    | 402 s |
| lane_dfe_* (15 decks, the lane's)          | 368 s                      | 310 s                    | 358 s |
| lane_pulse (held; also at +-5 % VDD before)| 145 s (3 runs)             | 36 s (1 run)             | 46 s |
| budget_pulse_edge (+-5 % VDD, edge only)   | -                          | 48 s (2 runs)            | 45 s |
| budget_pulse_run_* (running pulse, new)    | -                          | 61 s (2 runs)            | 77 s |
| lane_aperture / budget_deskew              | 72 / 48 s                  | 108 / 63 s               | 83 / 67 s |
| total CPU (cpu_total_s)                    | 997 s                      | 969 s                    | 1129 s |
| measure wall (measure_wall_s), 2 processes | 553 s (9.2 min)            | 513 s (8.6 min)          | 606 s (10.1 min) |

All three runs: `signoff sim signoff/coir.toml budget --corner C --out build/signoff/NAME`, 2026-12-20, load
about 10 on 8 cores. The same deck's CPU moved by up to 40 % between runs (lane_aperture 72 / 108 s at
tt), so differences under about 20 % are the load's. Against the step-1 tt run (20:13), fin_tt printed
the same figures to the last digit for everything that does not depend on the pulse's shape (strobe,
deskew, spacing, supply step and its items, noise, jitter, trim), and figures.json differs only in
pulse (then the running one, whole), pulse_held (the old pulse, identical) and pulse_run; the
pulse-dependent figures moved with it: eye_height_mv 269 -> 233.5, timing_margin_ui 0.146 -> 0.126 (tt);
at ss eye_height_mv 185.5 -> 154.5, timing_margin_ui 0.058 -> 0.011 (new_ss). Those runs took the running
pulse whole as the model's pulse (commit 3339082); the final code (3a32f74) runs the same decks, so the
CPU figures hold, and takes it as pulse_run (runs last_tt / last_ss / last_ff, below).

- Kept: the DQ path's pulses at VDD +-5 % run only to 2.5 ns past the launch (benches/budget/measure.py
  pulse_edge; the supply step reads the rising edge at half the peak, 1.1..1.2 ns after the launch): 16 ns
  of transient a run against 7.5; the DQ edges came out identical to 1 fs (7.84151e-10 / 7.89917e-10 s,
  both runs), and every printed figure that does not depend on the pulse's shape is the same.
- Tried, not kept (1): the strobe reads on a schedule no longer than the edges need (the gate 1 ns early,
  4 ns between reads, 4 ns of tail): 15 % fewer time points (5668 -> 4819 for three codes) but no CPU
  saved within the load's noise (349 s against 328 s), and the delays moved by up to 1.7 ps (code 127:
  2145.10 -> 2143.40 ps; clk_e-clk_o spacing 10.1 -> 11.9 ps): the quiet gaps cost 50 points a ns (the
  20 ps step limit), the reads about 85, and the reads' time is the same.
- Tried, not kept (2): the strobe deck's step limit 60 ps instead of 20 ps (the lane's deck, three codes,
  /usr/bin/time, same machine): 21 % fewer points, 9 % less CPU (114 -> 104 s), the delays 1.6..2.0 ps
  later. The strobe path's CPU is in its reads' edges, not in its windows.
- Not cut: the budget measures again, at the same corner, what the lane measures (levels, ladder, held
  pulse, the dfe's 15 decks, the aperture, the strobe at the same five codes): about 740 s of the 997 s at
  tt. In CI one bench reading the other's figures (or both reading one measuring bench) would remove that
  half; it is a change of the benches' wiring in signoff/coir.toml, for the lead.
- The running pulse adds two front-deck runs (about 90 s at tt with the 6 ns record).

### Attempt 4: the running pulse's cursors carried into the model, not its shape (kept: model/link.py)
- Symptom of attempt 3 as first committed (f218696, the running pulse as fig["pulse"] in model/data): the
  RTL's training against the byte model at ss (`python3 tb/train.py --corner ss`, 2026-12-20 21:1x)
  ended with every bit slipped by one (slips -1 x 8, "96 bits lost at burst ends", failures 1); on the
  held-pulse files (5b8b5ce, and main's c3c8f10) it passes (slips 0, failures 0).
- Cause: the running pulse carries the latches' kick at the clock crossings of the instant it was taken
  at (ripples of 10..50 mV about its peak at ss: 312 / 338 / 335 / 301 / 299 mV at 1100..1300 ps);
  training sweeps the phase, and read at other phases the pulse misplaces them.
- Fix: model/data back to the held-pulse files (99be62a); the budget keeps the running pulse as the
  figure pulse_run (t, y, t_sample, tau, wt), and model.link.pulse() takes p(t) = p_held(t) + delta(t),
  delta at the instant's cursors the running less the held pulse, linear between them (zero before k =
  -2 and after k = 15). At the instant it was taken the cursors are the running ones; elsewhere the held
  shape. tests/test_model.py: test_pulse_with_a_running_pulse_takes_its_cursors_at_its_instant.
- Figures: training at ss on held + delta (from the budget run build/signoff/new_ss): slips 0, failures 0
  (checks 5152). The model on the CI lane's bursts with pulse_run taken at the lane's instant: 253.9 /
  168.5 / 290.2 mV against 260.5 / 149.5 / 310.8 mV: -2.5 / +12.7 / -6.6 % (tt / ss / ff); taken 72 ps
  late at ss, +15.5 %.

## Change proposed for benches/lane/lane.py (s2/train's file; not edited here)
For the row model_agreement to see attempt 4, the lane's model figures need pulse_run: in main(), after
the lane run and before model_agreement, and in lane_figures:

    sys.path.insert(0, os.path.join(HERE, "..", "budget"))
    import measure as M                      # benches/budget/measure.py
    tr, pr, _ = M.measure_pulse_running(c, k, t_lane, aperture)     # the lane's codes and instant
    fig["pulse_run"] = {"t": list(t), "y": list(np.where(t <= tr[-1], np.interp(t, tr, pr), p)),
                        "t_sample": t_lane}

Two front-deck transients of 11.5 ns (about 40 s of CPU each at ss). Expected on the CI run of ff12354
(scratch): -2.5 / +12.7 / -6.6 % (tt / ss / ff).

## Design-notes entries (for docs/design-notes.md)
### model: the held pulse carries a first post-cursor 30 mV short of the running lane's
- Symptom: CI run of ff12354: model_eye_height_mv 191.3 against eye_height_mv 149.5 at ss (28 %).
- Cause: the pulse is taken with the samplers' clocks held (lane.front_text): 33 fF a side against 48 fF
  running, no kick and no coupling of the feedback's port steps into (ap - an). Least squares over the
  lane's own decisions give h1 = 189 mV at ss against the held pulse's 157 mV (tt 189 / 159, ff 179 /
  151); the running pulse (scratch, the lane's codes and instant) 185 mV. The feedback as measured
  (dfe bench, +-400 mV) is also stronger and slower than the lane's under data (c_j 39.7, 18.8, 10.0 mV
  against w rho^j 50.0, 34.7, 24.1 mV at ss); that part is not mended (attempt 2).
- Fix: benches/budget/measure.py measure_pulse_running (the budget's figure pulse_run), and
  model.link.pulse() takes its cursors at its instant over the held pulse's shape; the lane to take it too
  (proposed above). Scratch on the CI run: -2.5 / +12.7 / -6.6 % (tt / ss / ff).
### budget: the strobe path's CPU is in its reads, not its windows
- Symptom: budget 11..13 minutes a corner against 6 (pending budget-time).
- Cause: per-run CPU (new comment lines of the bench): at tt 997 s, of which the strobe's seven reads
  328 s, the dfe's 15 decks 368 s, three held pulses 145 s. Tighter windows cut the strobe's points 15 %
  and no CPU; a 60 ps step limit cut 9 % of CPU and moved the delays by 2 ps.
- Fix: the supply step's pulses cut to their edge (-40 s at tt, figures identical); the rest is the
  lane's measurements made twice in CI (see budget-time above).

## Review lines (finding, test, result, run)
- model_agreement: the model's pulse is the held one | model on the CI lane's bursts with pulse_run
  (scratch of the budget's measure_pulse_running deck on the CI corners, model.link.pulse) | -2.5 /
  +12.7 / -6.6 % (was +6.0 / +28.0 / -3.5) | scratch runs 2026-12-20 20:15..20:25 UTC on /tmp/ci.sd7U
- training on the running pulse as fig["pulse"] | python3 tb/train.py --corner ss | slips -1 x 8, failed;
  on held + delta slips 0, passed | 2026-12-20 21:1x UTC
- budget-time | per-run CPU printed by the budget | tt 997 s before (base_tt, 20:21), 1135 s after
  (new_tt, 20:35, an earlier variant with 11 ns of running record), ss 1129 s (new_ss, 20:50) | not met

## Pending rows proposed
- model_agreement: "the lane's figures carry no pulse_run yet (lane.measure_pulse, held): -2.5 / +12.7 /
  -6.6 % expected with it (benches/budget/measure.py measure_pulse_running, model.link.pulse; scratch on
  the CI run of ff12354); the lane to take it (s2/train)"; the feedback under data (attempt 2) stays open.
- budget-time: "about 1000..1130 s of CPU a corner (two processes: 9..10 minutes at load 10), half of it
  the lane's own measurements made again; the strobe's reads and the dfe's 15 decks are the rest".
- model-data: see the top of this file.
