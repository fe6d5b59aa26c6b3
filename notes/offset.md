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
  stop at 12.535 ns was passed over as well (scratch ss 11 and 20 ran on to the transient's end).
- Fix (benches/offset/offset.sp): one stop at a time, set as 'time = t' with 'time > t + 1 ps' beside it:
  with both, every stop of the runs below was met at its time (no "stop late" line in any log). The deck
  checks that the stops come in turn (one passed over flags parts 1..3 with 99 and leaves a part-5 try
  unused) and that a try's five forced decisions went as forced (else the try is not used and its code is
  tried again; three unused in a row end part 5 with 99). Part 5 is centred on the v_F measured at the
  last used test and may take 16 tries, so that 99 is left for a balance outside the trim's range, a
  history that cannot be forced, a stop passed over or a search that did not end.
- Runs: `signoff sim signoff/coir.toml offset --corner ss --samples 10 -j 3 --out build/ofs_new_ss` (deck
  07fbdbb, TBD): TBD

### offset: CPU a sample, attempt 2's deck against this one
- What was cut: KLU for every operating point (about half the Newton iterations: 256 against 490, scratch
  tt 1), part 5's tries placed where the balance is (below), part 4's gallop started where the first
  decision's balance lies (below), the edge of a part-2/3 window checked with one decision before a window
  7 codes further out (3 decisions were spent before). Kept: the 10 ps step, the calibration condition,
  every part's temperature, supply and definition, the trim's step, the bounds and their resolution.
- Measured: CPU of `ngspice -b run.sp` under /usr/bin/time, attempt 2's run.sp of the CI run of 9dad00c
  against this deck's run.sp of build/ofs_new_C, the same samples and seeds, jobs interleaved old/new, 3 at
  a time on the shared machine (build/scr/pairs.sh, TBD): TBD
- Not met: the 40 % cut. The CPU goes with the simulated time at the 10 ps step (90 % of it in the models'
  evaluation: scratch tt 1, kind 1 alone, 41.6 of 46.0 s of transient analysis in the load), and the parts
  as defined need it: part 1 six cycles, part 5 a lead-in cycle and three cycles a try, each part-2/3
  transient one cycle at c and three search cycles (plus an operating point), part 4 a short transient a
  try. Simulated time a sample, mean (build/scr/simtime.py over the runs below): TBD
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
TBD

## Review lines
TBD

## Pending rows proposed
- None new. coir:spec:offset_residual stays (L6: residual_mv over 12 mV in TBD of the samples run; the cell
  change of attempt 3 is not this task). The CPU of the offset bench in CI is not a row: the lead's call
  (above, "What would meet it").
