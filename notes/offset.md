# notes/offset.md: the offset bench, L6's repair (attempt 2) and its cost (branch s2/offset)

Entries for docs/design-notes.md, review lines, pending rows and a cell change, for the lead to move into
place. Runs named here were made in this worktree on 2026-12-20; "scratch" runs are hand runs of the deck
(or a one-purpose deck) under build/x with the sample's seed in signoff's header, not committed.

## Design notes

### offset: L6's repair, attempt 2 of 3: the trim searched in seq's calibration condition, clocks running
- Symptom (attempt 1's state, the first landing): row offset_residual missed, residual_mv 4.76..99 mV over
  90 runs, 46 over 12 mV (CI run of ff12354); at tt 13 of 30 over 12 mV, 12 of them with the legs at their
  running common mode (res_cm_mv up to 30.0 mV), 4 at -40 C (docs/design-notes.md, "offset: 13 of 30
  samples over 12 mV at tt").
- Cause, as read in the cell and measured in scratch runs (items 1..4):
  1. the proposed condition fb_en = 1, wt = 0 does not reach the legs in this dfe: cells/dfe.sp decodes
     en = fb_en and (wt != 0) (XW0, XW2), and en alone connects the port (XMenp/XMenn) or ties it to vss
     (XMdp/XMdn). With wt = 0 the port is on vss exactly as with fb_en = 0, so the search still sees the
     legs at 0. The condition is right for R7 (no flying capacitor is selected: wv = en and wt) but not
     for L6 without a cell change (below, "Cell change").
  2. attempt 1 searched each code in its own transient from the operating point: the clk_e latch's trial
     decision was its first (the other latch precharged since t = 0), the clk_o latch's followed one
     clk_e decision at a trial code. A running latch decides otherwise: tt sample 2, both codes static,
     clocks running: clk_e at code 13 decided 0 at its first edge and 1 at the nine after (o at 12);
     attempt 1's search held clk_e at 11, this bench's at 14.
  3. the other latch's code moves a latch's threshold: tt sample 2, from the operating point, fb_en = 1,
     wt = 0, the clk_o latch's balance after one clk_e decision with clk_e at -31 / 0 / 12 / +31 (deciding
     1 / 1 / 0 / 0) is between codes 11-12 / 8-9 / 7-8 / 6-7: some 4 codes over clk_e's range, 1 code
     for clk_e's own decision (0 to 12). Not separated further (the likeliest path: the clk_e latch's x
     nodes, loaded on one side by its trim, precharge at the clk_o edge and kick the amplifier's outputs).
     Attempt 1's part 5 made its test with clk_e at +31, forced, so its res_cm_mv carries this shift.
  4. attempt 1's part 5 set the tried code 355..375 ps before the test edge (3.05..3.07 ns for 3.425 ns):
     the trim's select lines need about 430 ps at tt and 530 ps at ss to settle (scratch, code 0 to 31,
     line of bit 4 within 1 mV), so at ss the test decided on half-switched lines. Not rerun at ss; a
     likely part of ss's 99 mV.
- Fix made (benches/offset/offset.sp, rtl/seq.sv, tb/test_byte.py): the search runs in seq's calibration
  condition (cal = 1, fb_en = 1, wt = 0, tau = 2) with the clocks running without a break, one transient a
  condition (ngspice stop / resume at each decision; the next code set by alter 640 ps before that latch's
  next edge, outside the other latch's aperture, so both latches decide every cycle as in a burst and
  each is searched with the other near its own code); -40 C, 105 C and the supply steps searched the same
  way after one cycle at the held code; part 5 inside part 1's transient after wt goes to 1, its five
  forced decisions and test every three cycles, each bound taken with the v_F of its own try; part 4
  (first preamble decision) still a transient a try from the operating point. seq's offset step sets
  fb_en = 1 and wt = 0 on every bit and gives wt_def back at its end (and on a failure); the logic bench
  checks both.
- Figures: `signoff sim signoff/coir.toml offset --corner tt --samples 30 -j 2 --out build/ofs30_tt`
  (commit 88463b6, 2026-12-20 20:32..21:04; plot benches/offset/offset-tt.png): row offset_residual missed,
  residual_mv 6.67..99 mV, 20 of 30 over 12 mV (attempt 1 at tt: 13). By part, largest and samples over
  12 mV: -40 C 11.9, 0 (attempt 1: 14.3, 4); 105 C 99, 3 (11.9, 0); supply +60 mV 9.52, 0 (14.3, 1);
  -60 mV 99, 1 (11.9, 0); first preamble decision 35.7, 11 (14.3, 2); legs at running common mode 26.5,
  11 (30.0, 12). Held codes clk_e -32..25, clk_o -24..26 (attempt 1: -23..24); sample 25's clk_e decided
  0 at code -31 while running (its balance below the trim's range: 99 in its parts 3 and 105 C, before_mv
  175 = 99 + 76). before_mv 9.52..76.2 mV in the other samples. legs_cm_mv 85.4..89.7 at the part-5 test.
  What moved: -40 C and the supply steps stay under 12 mV (but sample 25's 99), with the code searched
  as the latch runs; the
  first preamble decision now carries the difference between a first decision and a running one, which
  grows with the code (codes -24 / 25 / -32 give 26.2 / 21.4 / 35.7 mV; but codes 5 and 6 also gave
  14.3 mV); res_cm_mv is still over 12 mV in 11 samples, with the legs at 0 while searching
  (item 1) and the part-5 test made with clk_e at +31 (item 3).
- Left: with this cell the condition leaves the legs at 0 while searching (item 1); the cell change below
  was tried in scratch only, at tt: 30 samples, residual_mv 7.14..19.0 mV, 2 over 12 mV (105 C 19.0 in sample 25, legs running 15.5 in sample 14), first preamble decision at most 11.9, -40 C and supply steps at most 9.5; held codes clk_e -20..16, clk_o -14..18; legs 64..72 mV while searching ("Cell change" below).

### offset: a 20 ps time step moved the balances by up to 3 codes
- Symptom: the same deck and sample gave different held codes and residuals with `tran 20p` and `tran
  10p`: tt sample 2, code_e 13 / 14, res_hot_mv 9.52 / 2.38, res_up_mv 7.14 / 2.38; sample 1 res_hot_mv
  7.14 / 4.76 (scratch, 2026-12-20 20:20..20:28). With 5 ps every figure of both samples was as with 10
  ps (res_cm_mv within 0.02 mV).
- Cause: ngspice's largest step is the smaller of tstep and a fiftieth of the span, 20 ps in every
  transient of attempt 1 (1.4 ns spans: 20 ps; 0.78 ns: 15.6 ps); a decision a code from its balance
  turns on a few mV at the integrating nodes, which a 20 ps step does not resolve. With 50 ps code_e of
  sample 2 was 17.
- Fix: `tran 10p` in every transient of the bench. Attempt 1's figures were made at 20 ps.

### offset: values read back as a list were subtracted (bench, fixed before the recorded runs)
- Symptom: in the first scratch runs of the continuous deck, tt sample 1 held code_e = 19 (attempt 1: 3)
  and res_preamble_mv 99.
- Cause: `compose v values $s` with s = "1.2 -4.6e-05" reads one value, the difference of the two.
- Fix: each value read back alone (the decision computed in the transient's plot as 0 or 1).

### offset: a transient ended 5 ps after its last stop, which was then not met (bench, fixed after the runs)
- Symptom: `signoff sim signoff/coir.toml offset --corner ss --samples 30 -j 2 --out build/ofs30_ss`
  (commit 2579027, 21:38..22:06): res_cm_mv 99 and before_mv 99 + the bound in 15 of the first 26
  samples (6, 8, 11, 13, 16..26); sample 8's log shows the stop at the eighth part-5 read (39.035 ns) never met, the transient running to its end
  (39.04 ns) and the run's end flag set.
- Cause: the deck ended each transient 5 ps after its last stop; at ss part 5 used all eight tries (at tt
  it ended within fewer), and ngspice did not stop at a time 5 ps before the end.
- Fix: each transient ends 60 ps after its last stop (commit 8843a67). Not rerun: the ss figures of
  this deck are still to be made. The 11 unflagged ss samples of that run: residual_mv 7.56..22.7 mV, 9
  over 12 (first preamble decision up to 22.7, 5 over; legs running up to 19.2, 6 over; 105 C up to
  12.6, 1 over; -40 C and supply +60 mV under 12), before_mv 15.1..65.5 mV. The tt run is not touched
  by the defect in its parts 1 and 5 (no before_mv at 99 but sample 25's, whose clk_e balance was out
  of range); whether sample 25's 99 at 105 C and -60 mV came from it was not checked.

### offset: CPU a sample
- Before (c3c8f10's deck, attempt 1): 75 s a sample at its 20 ps step (tt samples 1, 2: 149.5 s of user
  time, `signoff sim ... offset --corner tt --samples 2`, load 4..8 on 8 cores, 19:57); at a converged
  10 ps step the same deck took 127 and 121 s (samples 1, 2, scratch, 21:35..21:39, load 6..9), and its
  figures moved (sample 1: res_cold_mv 4.76 to 9.52; sample 2: code_e 11 to 10).
- After (this deck, 10 ps): 89 and 99 s for samples 1 and 2 (scratch, 20:26..20:28, load 10..17; part 4
  then still at 20 ps), 66..161 s, mean 104 s over the 30 scratch runs with the cell change (the same
  deck and one print, two runs at a time, load 6..17). The signoff run of 30 samples took 32 minutes
  with -j 2 (20:32..21:04).
- So: about a quarter less than attempt 1's deck at the same, converged step, and about a third more than
  attempt 1's figure at 20 ps; not the cut that CI's 90 minutes asks for. Where it goes: each transient
  costs about 1.6 s of operating point and about 1 s of CPU a simulated ns at 20 ps steps (1.2..1.3 s at
  10 ps). The stops save one operating point a bisection step (6 in part 1, 3..6 in each of parts 2 and
  3) and one for each of part 5's tries; running clocks add the first cycle of parts 2 and 3, part 5's
  lead-in cycle and its three-cycle tries. Not tried: part 5 with two-cycle tries (the forced history
  changes), the supply steps inside the 25 C transient (a step while running, with the bias to settle),
  fewer cycles a try in part 4 (from the operating point it is a single decision already).

## Review lines
| finding | test | result | run |
|---|---|---|---|
| L6 the trim found at one common mode of the legs, used at another (attempt 2) | bench `offset`: the trim searched in seq's calibration condition (cal = 1, fb_en = 1, wt = 0) with the clocks running; res_cm_mv (clk_o latch, legs running, wt = 1) and res_preamble_mv with mismatch | not met: with cells/dfe.sp as it stands wt = 0 ties the port to vss (legs 0.00 mV while searching, scratch), so the condition does not reach the legs. tt, 30 samples: res_cm_mv 1.7..26.5 mV (11 over 12), res_preamble_mv 2.4..35.7 (11 over). With the port on fb_en alone (scratch cell, below): 30 samples, residual_mv 7.14..19.0 mV, 2 over 12 mV (105 C 19.0 in sample 25, legs running 15.5 in sample 14), first preamble decision at most 11.9, -40 C and supply steps at most 9.5; held codes clk_e -20..16, clk_o -14..18; legs 64..72 mV while searching | `signoff sim signoff/coir.toml offset --corner tt --samples 30 -j 2`, 20:32..21:04 (88463b6); scratch build/x, 21:04..21:35 |
| R7 (offset part) calibration with the feedback live | rtl/seq.sv step 1: cal = 1, fb_en = 1, wt = 0 on every bit (no flying capacitor selected); the logic bench's `train` case records every calibration burst's fb_en and wt and the wt after the step | met in the logic: `signoff sim signoff/coir.toml logic --corner tt`: failures 0, 66200 checks (train at tt, ss, ff each with both new checks). In the offset bench the search runs with wt = 0; the dfe bench's review_r7_wt0 is unchanged (cells not touched) | `signoff sim ... logic --corner tt`, 2026-12-20 20:09 (b5ae506's sources, uncommitted then) |
| second review, case 5: trim carried over temperature (attempt 2) | bench `offset`: code held from 25 C, searched running; res_cold_mv, res_hot_mv, res_up_mv, res_down_mv | tt, 30 samples: -40 C up to 11.9 mV (0 over 12), 105 C up to 14.3 (2 over) and 99 (sample 25, balance beyond the trim's range while running), supply +60 mV up to 9.5, -60 mV up to 7.1 apart from sample 25's 99 | the same tt run |

## Pending rows proposed
Replacing the offset_residual row (keep its key):

    coir:spec:offset_residual     the offset bench (attempt 2: trim searched in seq's calibration condition, cal = 1, fb_en = 1, wt = 0, with the clocks running, held; then -40 C, 105 C, VDD +-5 %, the legs at their running common mode and the first preamble decision) misses at tt: residual_mv 6.67..99 mV, 20 of 30 over 12 mV (first preamble decision 11, legs running 11, 105 C 3; sample 25's clk_e balance below code -31 while running); ss and ff not run with this deck. With cells/dfe.sp as it stands wt = 0 ties the port to vss, so the search sees the legs at 0 (L6 not repaired by the condition alone): the dfe's port on fb_en alone is attempt 3 (notes/offset.md, "Cell change"); tt run of 88463b6, 2026-12-20

New:

    dfe-l6-port       cells/dfe.sp: the port switches follow en = fb_en and (wt != 0), so seq's calibration condition (fb_en = 1, wt = 0) leaves the legs at 0 while the trim is searched (L6); the port on fb_en alone, with wt still selecting no flying capacitor, is proposed (notes/offset.md, "Cell change"); scratch tt: 30 samples, residual_mv 7.14..19.0 mV, 2 over 12 mV (105 C 19.0 in sample 25, legs running 15.5 in sample 14), first preamble decision at most 11.9, -40 C and supply steps at most 9.5; held codes clk_e -20..16, clk_o -14..18; legs 64..72 mV while searching

Restating (figures for the row's text):

    ci-time           (restated for the offset bench) about 90..130 s of CPU a sample at tt with a converged 10 ps step (attempt 1's deck: 121..127 s at 10 ps, 75 s at its unconverged 20 ps), 32 minutes for 30 samples with -j 2; 90 runs still one of CI's largest parts

## Cell change (not made: cells/ is not this branch's)
In cells/dfe.sp, block "enable and weight decode":

    XW2 fbb wz enx vdd vss dfe_nor2      becomes      XW2 fbb enx vdd vss dfe_inv

so en = fb_en: the port (XMenp / XMenn on, XMdp / XMdn off) is on the legs whenever fb_en = 1. The flying
capacitors' selects are unchanged, wv_k = en and wt_k (XW8..XW10), so wt = 0 still selects none and
nothing is dumped (R7). XW0 (the NOR3 that made wz) then drives nothing and goes, with net wz. The cell's
comment "fb_en = 0 or wt = 0: the port switches tie tp and tn to vss ..." becomes: fb_en = 0 ties the
port to vss and opens it from the legs; wt = 0 with fb_en = 1 leaves the port on the legs with no flying
capacitor selected, so the legs take only the x nodes' charge (their running common mode, about 70 mV
in part 1's search) and decay between bursts.
What it touches: the dfe bench's wt0_step_mv (row review_r7_wt0, below 0.001 mV now) then measures the
legs with the x nodes' charge on them, a common mode and whatever difference mismatch and trim give; the
row's reading needs the lead's word (its limit is not to be eased). The lane, dfeamp and dfe benches
stand on the cell and need rerunning.
Scratch evidence (build/x/cells_mod.spice: the cells netlist that signoff wrote for sample runs, with that
one line changed; the committed deck with one added print of the legs' common mode at the end of part 1;
seeds as signoff's samples; tt): 
    samples 1..30, build/x/hmod.sh, 2026-12-20 21:04..21:35, two at a time
    residual_mv      7.14..19.04 mV, 2 of 30 over 12 (cells as they are, same deck: 6.67..99, 20 of 30)
    res_cold_mv      2.38..9.52   (0 over)      res_hot_mv   2.38..19.04 (1 over: sample 25, code_e -20)
    res_up_mv        2.38..9.52   (0 over)      res_down_mv  2.38..9.52  (0 over)
    res_preamble_mv  2.38..11.90  (0 over)      res_cm_mv    1.09..15.46 (1 over: sample 14, code_e 16)
    before_mv        4.76..47.6 mV (cells as they are: 9.52..76.2 and sample 25's flag); codes clk_e
                     -20..16, clk_o -14..18 (-32..25, -24..26)
    legs while searching (end of part 1) 64.2..72.4 mV; at the part-5 test with wt = 1, 85.5..89.8 mV
The legs while searching sit some 17 mV under their level with the feedback running (the flying
dumps add some common mode; not separated); the two misses are among the larger codes, and
sample 14's part-5 test is still made with clk_e at +31 (item 3 of attempt 2's note). The change is
attempt 3's candidate, not a recorded attempt: it has to be made in the cell and run through signoff at
tt, ss and ff.

## Open (not done on this branch)
- ss: the run of 2579027 is voided in 15 of 26 samples by the stop defect above; ss and ff are still to be
  run with 8843a67 (the scratch cell change was run at tt only).
- Part 5's test is still made with clk_e at +31 (its forced 0 before the clk_o test), whose code moves
  the clk_o latch's balance (attempt 2's item 3: 1..5 codes over clk_e's range, tt sample 2). A test with
  clk_e at its held code for that decision (it decides 0 there by itself, v_F being some +30 mV after the
  clk_o latch's forced 1) would keep the forced pattern and put the cross-coupling at the lane's value;
  not run.
- The first preamble decision and a running decision differ by more for larger codes (cells as they
  are: 26..36 mV for codes -24 and -32; codes 5, 6 up to 14.3 mV); not explained. Smaller raw offsets
  (the cell change gives held codes -20..18 against -32..26) keep it under 12 mV in the scratch runs.
- Attempt 1's deck also ran at 20 ps: its recorded figures (CI run of ff12354) carry that step's error.
