# notes/model.md: entries for the lead (helper "model", branch s2/model, 2026-12-20)

## model-data (pending row model-data): done
- model/data/{tt,ss,ff}.json taken from budget runs on the merged (third-pass dfe) cells:
  `signoff sim signoff/coir.toml budget --corner tt` (build/signoff/coir.sim.budget, 20:13 UTC),
  `... --corner ss --out build/signoff/budget_ss` (20:15 UTC), `... --corner ff --out build/signoff/budget_ff`
  (20:15 UTC), each copied by `python3 -m model.figures take DIR C`; commit 5b8b5ce ("model/data: ...").
  Those runs printed: tau/wt 0/5, 3/7, 0/3; eye_height_mv 269 / 185.5 / 308.7; timing_margin_ui 0.146 /
  0.058 / 0.190 (tt / ss / ff). The dfe bench decided other than driven at tau 4 wt 7 (tt) and tau 4 wt 6,
  wt 7 (ss): their "ok" is false in the files. The ss strobe run lost dqs_delay 127 (7 edges of 11), as in CI.
- Proposed pending row: remove model-data (or: "model/data from the budget runs of 2026-12-20 20:13..20:15 on
  the third-pass dfe, with the held pulse; to be taken again once the budget's running pulse is merged").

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
  pulse's tail beyond. The budget takes it as fig["pulse"] at the codes and instant the model chooses on
  the held pulse, and keeps the held one as pulse_held (pulse_run names the codes and instant).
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
`measure_wall_s`). Runs at tt on a machine at load 8..12 (8 cores), so a run's CPU varies by about +-20 %
with the load alone:

| run (tt)                                   | before: base_tt, 20:21 UTC | after: new_tt, 20:35 UTC |
| lane_strobe (5 codes in 2 decks, +-5 % VDD)| 328 s                      | 349 s (windows cut, see below; reverted) |
| lane_dfe_* (15 decks, the lane's)          | 368 s                      | 355 s |
| lane_pulse (held; also at +-5 % VDD before)| 145 s (3 runs)             | 39 s (1 run) |
| budget_pulse_edge (+-5 % VDD, edge only)   | -                          | 58 s (2 runs) |
| budget_pulse_run_* (running pulse, new)    | -                          | 136 s (2 runs, 11 ns of record then; 6 ns now) |
| lane_aperture / budget_deskew / noise / ops| 72 / 48 / 18 / 18 s        | 100 / 65 / 17 / 14 s |
| total CPU / measure wall                   | 997 s / 553 s              | 1135 s / 606 s |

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
