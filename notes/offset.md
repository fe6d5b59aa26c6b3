# notes/offset.md: the offset bench's CPU and its part 5 at ss (helper "offset", branch s3/offset)

For the lead to move into docs/design-notes.md (entries), docs/review.md (review lines) and signoff/pending
(rows). Runs are of 2026-12-21 on this branch. "Scratch" runs are ngspice on a copy of a run folder under
build/scr (not committed): the CI run's header for that sample (models, seed, corner) and the deck named.
The deck's commits: a3fa578 (first cut), e7e3b0a (first edge back at 0.3 ns), b15830e / baab3ee / 07fbdbb
(where parts 4 and 5 start: the figures' runs below are of 07fbdbb; tt ran on baab3ee, the same at tt).

## Design-notes entries

### offset: part 5's test reads passed over at ss (the 99s of CI)
- Symptom: the CI run of 9dad00c printed res_cm_mv = 99 in 17 of 30 ss samples, vf_cm_mv about +9 mV in
  most (docs/design-notes.md, "offset: part 5 printed 99 in 17 of 30 samples at ss in CI (not fixed)").
- Cause: not the stated v_F0, which only placed the first try. ngspice passed over the stop at the first
  part-5 test's clk_o read in every ss sample (ss_sample_6/run.log of that run: stop 27 at 12.31 ns met,
  stop 26 at 12.785 ns never, then stop 28 at 13.41 ns), and in some samples later test reads too. Read
  over all 90 CI logs (each met stop against the reads the deck sets): all 30 ss samples passed over 1 or
  3 part-5 clk_o reads, no tt or ff sample any, and no transient of parts 2 and 3 at any corner. The deck
  then saw no test and left the clk_o latch at the test code for the next cycle, where it should have been
  forced to decide 0 at +31; the next try ran on another history, read v_F at +9..+15 mV (scratch, ss 6,
  8, 20 with deck a3fa578: +12.7, +14.7, +14.5 mV; those tries with the stop met: -0.6, +1.8, +0.3 mV)
  and its decision was still taken as a bound, so the search ran out of its eight tries (99). The 13 ss
  samples without 99 had res_cm_mv from such a search too (CI: samples 3, 7, 9 at 18.2, 19.2, 18.3 mV).
  Why ngspice passes the stop over at ss was not found: with every stop set in time order before the
  transient it still did (scratch ss 20), and with only the next stop set, while the transient waited, the
  stop at 12.535 ns was passed over as well (scratch ss 11 and 20 ran on past it; stopped by hand).
- Fix (benches/offset/offset.sp): one stop at a time, set as 'time = t' with 'time > t + 1 ps' beside it:
  with both, every stop of the runs below was met at its time (no "stop late" line in any log). The deck
  checks that the stops come in turn (one passed over flags parts 1..3 with 99 and leaves a part-5 try
  unused) and that a try's five forced decisions went as forced (else the try is not used and its code is
  tried again; three unused in a row end part 5 with 99). Part 5 is centred on the v_F measured at the
  last used test and may take 16 tries, so that 99 is left for a balance outside the trim's range, a
  history that cannot be forced, a stop passed over or a search that did not end.
- Runs: `signoff sim signoff/coir.toml offset --corner ss --samples 10 -j 3 --out build/ofs_new_ss` (deck
  07fbdbb, 2026-12-21 04:00..04:06): no 99 (CI, the same seeds: 2 in samples 1..10, 17 in 30), no try
  unused, no stop passed over or late; res_cm_mv 2.48..13.82 mV (CI 2.71..99); parts 2, 3 and 4 as in CI
  in every sample. tt (30 samples) and ff (5) had no try unused and no stop passed over or late either.

### offset: CPU a sample, attempt 2's deck against this one
- What was cut: KLU for every operating point (about half the Newton iterations: 256 against 490, scratch
  tt 1), part 5's tries placed where the balance is (below), part 4's gallop started where the first
  decision's balance lies (below), the edge of a part-2/3 window checked with one decision before a window
  7 codes further out (3 decisions were spent before). Kept: the 10 ps step, the calibration condition,
  every part's temperature, supply and definition, the trim's step, the bounds and their resolution.
- Measured: CPU of `ngspice -b run.sp` under /usr/bin/time, attempt 2's run.sp of the CI run of 9dad00c
  against this deck's run.sp of build/ofs_new_C, the same samples and seeds, jobs interleaved old/new, 3 at
  a time on the shared machine (build/scr/pairs.sh, 04:09..04:24; load 3..6 beside other sessions):
  tt samples 1..5 100 -> 117 s (+17 %), ss 1..5 108 -> 96 s (-11 %), ff 1..3 79 -> 71 s (-11 %); per
  sample in the table below. At tt 1..5 attempt 2's part 5 ended in 2 tries in every sample (its centre
  c + 4 happened to sit on these balances), this deck's in 2..6; over all 30 tt samples attempt 2 took
  4.9 tries on average and this deck 3.7 (simulated time below). signoff's own totals with -j 3 (not side
  by side): tt 30 samples 3156 s (105 s a sample), ss 10 949 s (95 s), ff 5 370 s (74 s).
- Not met: the 40 % cut. The CPU goes with the simulated time at the 10 ps step (90 % of it in the models'
  evaluation: scratch tt 1, kind 1 alone, 41.6 of 46.0 s of transient analysis in the load), and the parts
  as defined need it: part 1 six cycles, part 5 a lead-in cycle and three cycles a try, each part-2/3
  transient one cycle at c and three search cycles (plus an operating point), part 4 a short transient a
  try. Simulated time a sample, mean, attempt 2 (CI) -> this deck (build/scr/simtime.py, the runs
  below): tt (30) 55.0 -> 49.1 ns (part 1 + 5: 27.3 -> 23.0, parts 2 and 3: 23.5 -> 23.2, part 4: 5.3 ->
  3.7 tries), operating points 10.3 -> 8.7; ss (10) 48.1 -> 43.2 ns, 8.4 -> 7.8; ff (5) 42.8 -> 38.9 ns,
  8.8 -> 7.2. About 10 % of the simulated time and half of each operating point: some 10..20 % of CPU,
  not 40.
- What would meet it (each changes what a part measures or how, so not made here): two-cycle part-5 tries
  (three forced decisions: -1 cycle a try), no cycle at c in parts 2 and 3 (-4 cycles at tt; the first
  decision from the operating point is known to differ, design-notes "offset: L6's repair, attempt 2",
  item 2), the supply steps inside a running transient (-1 operating point each, but 3..4 cycles of
  settling, below), or fewer samples or corners for the rows (locked).

### offset: parts 4 and 5 start where their balance lies
- Part 5: relative to c - v_F / step, the balance with the legs at their running common mode lay at
  1 - 0.37 c codes at tt (least squares over 30 samples of deck e7e3b0a's run, 2.6 codes rms about the
  fit against 5.2 about c - v_F / step; 0.085 c_e more, left out), +1 code at ss and -0.8 at ff with no
  trend with c (10 and 5 samples, deck b15830e). The deck centres each try on c - v_F / step + b5 - k5 c
  (b5, k5 = 1, 0.37 at tt; 1, 0 at ss; 0, 0 at ff); the first try on a median v_F at the corner (vfg).
- Part 4: the first decision's balance lay at c - 0.395 c - 0.23 (2.1 codes rms about it against 5.4
  about c; 30 tt and 10 ss samples): the gallop starts at c + round(0.27 - 0.395 c).
- In both the start changes the number of tries, not the figure, but for the code next to the balance,
  which can decide either way (next entry). The trend says the trim acts about 1.6 times as strongly at
  the first decision and, at tt, with the legs at their running common mode, as the calibration sees it:
  part of L6, for the cell change (design-notes "offset: attempt 3 (the port on fb_en alone) not made").

### offset: the code next to part 5's balance decides either way (the test before it)
- Symptom: res_cm_mv moved from 5.59 to 7.97 mV (tt 1) and 6.45 to 8.83 mV (tt 2) with nothing but the
  order of part 5's tries changed (deck a3fa578, scratch).
- Cause: the test before a try is its sixth decision back; a 0 there leaves v_F at the next test about
  0.75 mV lower at tt (tt 1: -7.08 mV after a 0, -6.31 after a 1), enough for the code next to the
  balance (13 in tt 1) to decide either way. Both brackets hold, each end with the v_F of its own try; the
  figure is the bracket's larger end, so it can move by up to a step with the path.
- Not changed: the bound stays conservative. A fixed history would need the test before every try to
  decide the same way (a forced cycle more a try).

### offset: the clocks' first edge stays at 0.3 ns
- Tried: the first clk_e edge at 50 ps instead of 0.3 ns (deck a3fa578), taking the circuit to be at rest
  from its operating point. Part 4 of ss sample 8 then held its balance a code lower (res_preamble_mv 7.56
  to 10.08); scratch part 4 alone on that sample: 0.3 ns with KLU 7.56, 50 ps with KLU 10.08, 50 ps with
  the sparse solver 10.08. So the circuit is not quite at rest in the transient's first 0.3 ns, and the
  first decision from the operating point depends on when it comes.
- Fix: back to 0.3 ns (deck e7e3b0a), as attempt 2; the saving (0.25 ns a transient) was small.

### offset: a supply step inside the running transient was not used
- Tried (scratch, tt 1): the supply stepped from 1.20 to 1.26 V at a clk_o read with the clocks running,
  against a transient from the operating point at 1.26 V. The amplifier's output common mode settles with
  a time constant of about 1.7 ns: +18 mV 0.7 ns after the step, +9 mV at 2.6 ns, +4 mV at 3.9 ns, +1 mV
  at 5.7 ns; ibias -1.2 mV at 0.7 ns, -0.4 mV at 3.2 ns; (ap - an) within 0.04 mV after 1.9 ns.
- So a step inside a transient needs 3..4 cycles before the searched decisions, against an operating
  point (about 0.8 s with KLU) and one cycle at c for a transient of its own: parts 3 keep theirs.

### offset: the temperature does not change inside a transient
- Tried (scratch, tt 1): `option temp=105` at a stop, then resume: ngspice went on at 25 C ("Doing
  analysis at TEMP = 25"), ibias 0.4673 V against 0.4986 V from a 105 C operating point. Parts 2 keep
  their own transients.

### offset: KLU for the operating points (and the warning it prints)
- With `.option klu` an operating point took 256 Newton iterations against 490 (scratch, tt 1, op alone:
  1.69 against 3.02 s of analysis), the whole sample 110.6 against 118.7 s of CPU side by side, every
  figure of that sample the same (deck 9dad00c with and without the option).
- KLU prints "Warning: singular matrix: check node ...#NOI" (a PSP noise node) once at each operating
  point before gmin stepping, where the sparse solver printed "Too many iterations without convergence";
  both end in the same stepping. Not an error to signoff.

### offset: the stops of parts 2 and 3 are set "in the past" (not changed)
- Attempt 2 set each transient's stops before its `tran`, while ngspice's time was still at the end of the
  transient before: "Warning: command 'stop' would set breakpoint in the past, ignored!" (36..38 a log in
  CI). The stops were met all the same. This deck sets one stop at a time; the first of each transient is
  still set before `tran` (the warning remains once a transient) and is met.

## CPU and figures, sample by sample
Attempt 2 (CI run of 9dad00c, 2026-12-20 22:37..23:29) / this deck (07fbdbb; `signoff sim
signoff/coir.toml offset --corner C --samples N -j 3 --out build/ofs_new_C`, 2026-12-21: tt 03:42..04:01
(30 samples, 1..10 here), ss 04:00..04:06, ff 04:06..04:09); one value where both agree. mV but codes and
tries; "tries 5 (4)": part 5's tries (part 4's). CPU: user + system s of ngspice, side by side (above).
Generated by build/scr/table.py (scratch, not committed) from those logs.

Where a figure moved, and why:
- res_cm_mv at ss (all samples): attempt 2's part-5 searches ran on broken histories (first entry);
  samples 6 and 8 from 99 to 7.14 and 2.48 mV, samples 3, 7, 9 from 18.2, 19.2, 18.3 to 5.9, 12.4, 6.2.
- res_cm_mv at tt and ff by up to 2.4 mV: another order of tries, and the code next to the balance
  deciding either way with the test before it ("the code next to part 5's balance ..."); v_F as read
  moves with the path by up to 0.8 mV.
- tt 6 (code_o -1 -> -2, then 105 C 11.90 -> 16.66 mV), tt 14 (code_e 25 -> 23: 105 C, -60 mV and the
  preamble with it), tt 17 (code_e 17 -> 18), tt 24 (105 C 9.52 -> 11.90), tt 28 (-40 C 4.76 -> 7.14),
  ff 3 (-40 C 5.18 -> 2.59): a decision at the code next to a balance (part 1's bisection, or a part-2/3
  window) went the other way. Not KLU: part 1 of tt 6 and tt 14 with the sparse solver held the same codes
  as with KLU (scratch, this deck with and without the option, 04:24..04:25: code_o -2, code_e 23). The
  change left that reaches parts 1..3 is how the stops are set (one at a time, a 'time >' beside each),
  which moves ngspice's time points near each stop; a decision one code from its balance turns on a few
  mV at the integrating nodes (design-notes "offset: a 20 ps time step moved the balances by up to 3
  codes"). Not run further. A held code one step off moves every part measured from it by a step.
- Over 12 mV: tt 1..10 4 -> 5 (tt 6 through its held code), tt 1..30 20 -> 22 (tt 6, 14 at 105 C 14.28);
  ss 1..10 9 -> 8; ff 1..5 4 -> 4. 99: ss 2 -> 0 (1..10); tt 25 stays 99 (clk_e balance below -31).

#### tt

| sample | code e/o | before | -40 C | 105 C | +60 mV | -60 mV | preamble | cm | v_F | residual | tries 5 (4) | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2, 8 | 21.42 | 7.14 | 4.76 | 4.76 | 4.76 | 4.76 | 5.59 / 7.22 | -6.31 / -7.10 | 7.14 / 7.22 | 2 (4) / 6 (4) | 76 / 101 (+33 %) |
| 2 | 14, 8 | 35.70 | 4.76 | 2.38 | 2.38 | 4.76 | 11.90 | 6.45 / 8.14 | -5.45 / -6.19 | 11.90 | 2 (6) / 6 (4) | 122 / 140 (+15 %) |
| 3 | -4, -4 | 9.52 | 4.76 | 9.52 | 7.14 | 2.38 | 2.38 | 4.01 / 3.65 | -7.89 / -8.39 | 9.52 | 2 (2) / 2 (4) | 66 / 72 (+10 %) |
| 4 | 6, -7 | 16.66 | 4.76 | 7.14 | 2.38 | 4.76 | 14.28 | 3.31 / 2.94 | -6.62 / -5.78 | 14.28 | 2 (6) / 6 (4) | 132 / 158 (+20 %) |
| 5 | -8, -1 | 19.04 | 4.76 | 11.90 | 7.14 | 4.76 | 2.38 | 1.86 / 1.86 | -8.04 / -8.04 | 11.90 | 2 (2) / 2 (4) | 107 / 113 (+6 %) |
| 6 | -12, -1 / -2 | 28.56 | 4.76 / 2.38 | 11.90 / 16.66 | 9.52 | 4.76 | 7.14 | 10.22 / 7.84 | -7.82 / -7.82 | 11.90 / 16.66 | 6 (4) / 6 (4) | - |
| 7 | 8, -4 | 21.42 | 9.52 | 4.76 | 4.76 | 7.14 | 7.14 | 17.67 / 16.95 | -6.13 / -6.89 | 17.67 / 16.95 | 6 (4) / 6 (2) | - |
| 8 | 10, 16 | 40.46 | 7.14 | 14.28 | 4.76 | 4.76 | 4.76 | 10.83 / 10.40 | -6.07 / -5.30 | 14.28 | 6 (4) / 2 (4) | - |
| 9 | -8, -2 | 19.04 | 7.14 | 4.76 | 4.76 | 7.14 | 9.52 | 9.16 / 11.54 | -8.23 / -8.20 | 9.52 / 11.54 | 4 (6) / 4 (2) | - |
| 10 | 15, -5 | 38.08 | 4.76 | 7.14 | 2.38 | 2.38 | 19.04 | 3.93 / 5.72 | -7.97 / -8.72 | 19.04 | 2 (8) / 2 (4) | - |

residual over 12 mV: 4 -> 5 of 10; 99: 0 -> 0
CPU mean 100 -> 117 s (+17 %), 5 samples

#### ss

| sample | code e/o | before | -40 C | 105 C | +60 mV | -60 mV | preamble | cm | v_F | residual | tries 5 (4) | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0, 11 | 30.24 | 10.08 | 7.56 | 5.04 | -1 | 2.52 | 3.86 / 3.83 | 0.32 / -0.28 | 10.08 | 5 (2) / 2 (2) | 84 / 75 (-11 %) |
| 2 | 17, 7 | 45.36 | 7.56 | 2.52 | 2.52 | -1 | 15.12 | 17.51 / 13.82 | 2.78 / 1.22 | 17.51 / 15.12 | 3 (6) / 6 (4) | 116 / 101 (-13 %) |
| 3 | -8, -4 | 20.16 | 7.56 | 7.56 | 5.04 | -1 | 2.52 | 18.18 / 5.87 | -0.17 / -1.69 | 18.18 / 7.56 | 3 (2) / 3 (4) | 62 / 78 (+25 %) |
| 4 | 5, -4 | 15.12 | 5.04 | 7.56 | 2.52 | -1 | 15.12 | 3.82 / 3.81 | -1.30 / -1.29 | 15.12 | 5 (6) / 4 (6) | 141 / 118 (-16 %) |
| 5 | -6, -2 | 15.12 | 2.52 | 12.60 | 7.56 | -1 | 2.52 | 3.00 / 3.89 | -1.14 / -1.15 | 12.60 | 5 (2) / 2 (4) | 136 / 107 (-22 %) |
| 6 | -12, -6 | 129.24 / 30.24 | 5.04 | 15.12 | 10.08 | -1 | 7.56 | 99 / 7.14 | 8.86 / -2.14 | 99 / 15.12 | 8 (5) / 4 (4) | - |
| 7 | 7, 0 | 20.16 | 5.04 | 7.56 | 5.04 | -1 | 5.04 | 19.22 / 12.44 | 1.47 / -0.16 | 19.22 / 12.44 | 3 (4) / 6 (4) | - |
| 8 | 13, 11 | 134.28 / 35.28 | 7.56 | 12.60 | 5.04 | -1 | 7.56 | 99 / 2.48 | 10.68 / 0.04 | 99 / 12.60 | 8 (5) / 3 (4) | - |
| 9 | -9, 2 | 22.68 | 7.56 | 2.52 | 2.52 | -1 | 12.60 | 18.25 / 6.22 | 0.33 / -1.34 | 18.25 / 12.60 | 3 (6) / 4 (4) | - |
| 10 | 10, -5 | 27.72 | 5.04 | 7.56 | 5.04 | -1 | 12.60 | 2.71 / 6.02 | -0.85 / -1.54 | 12.60 | 5 (6) / 3 (2) | - |

residual over 12 mV: 9 -> 8 of 10; 99: 2 -> 0
CPU mean 108 -> 96 s (-11 %), 5 samples

#### ff

| sample | code e/o | before | -40 C | 105 C | +60 mV | -60 mV | preamble | cm | v_F | residual | tries 5 (4) | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 7, 6 | 20.72 | 7.77 | 2.59 | -1 | 7.77 | 5.18 | 2.04 / 2.68 | -10.91 / -10.27 | 7.77 | 4 (4) / 2 (4) | 86 / 80 (-8 %) |
| 2 | 14, 8 | 38.85 | 5.18 | 2.59 | -1 | 5.18 | 15.54 | 1.54 / 1.79 | -8.88 / -9.56 | 15.54 | 2 (6) / 2 (2) | 67 / 58 (-13 %) |
| 3 | -1, -5 | 12.95 | 5.18 / 2.59 | 15.54 | -1 | 5.18 | 2.59 | 1.65 / 2.32 | -11.30 / -10.63 | 15.54 | 4 (2) / 2 (2) | 85 / 75 (-11 %) |
| 4 | 8, -10 | 25.90 | 7.77 | 5.18 | -1 | 5.18 | 18.13 | 5.54 / 4.89 | -10.66 / -10.65 | 18.13 | 4 (6) / 4 (6) | - |
| 5 | -14, 2 | 36.26 | 5.18 | 7.77 | -1 | 2.59 | 12.95 | 8.47 / 9.12 | -11.06 / -11.02 | 12.95 | 4 (6) / 4 (2) | - |

residual over 12 mV: 4 -> 4 of 5; 99: 0 -> 0
CPU mean 79 -> 71 s (-11 %), 3 samples


## Review lines
- Offset bench part 5 at ss (CI of 9dad00c: res_cm_mv 99 in 17 of 30): test: the CI logs' met stops against
  the reads set (all 30 ss samples passed over part-5 clk_o reads, tt and ff none), scratch ss 6, 8, 11, 20;
  the deck now sets one stop at a time with a 'time >' beside it, checks the stops' order and the forced
  decisions; result: ss 1..10 no 99, no stop passed over, no try unused; run: `signoff sim
  signoff/coir.toml offset --corner ss --samples 10 -j 3 --out build/ofs_new_ss`, 2026-12-21 04:00..04:06.
- Offset bench CPU (CI over 120 minutes): test: the same samples side by side under /usr/bin/time; result:
  not met (tt 1..5 +17 %, ss 1..5 -11 %, ff 1..3 -11 %; simulated time -10 %); run: build/scr/pairs.sh,
  2026-12-21 04:09..04:24.

## Pending rows proposed
- None new. coir:spec:offset_residual stays (L6: residual_mv over 12 mV in 22 of 30 tt, 8 of 10 ss, 4 of
  5 ff samples run here; the cell change of attempt 3 is not this task). The CPU of the offset bench in CI is not a row: the lead's call
  (above, "What would meet it").
