# Notes of the faults group's time (helper "faults", branch s3/faults, from main 23ab064)

For the lead to move into place: design-notes entries, review lines, the pending rows proposed, and what
lies in files this branch does not own. Every figure names its run; "CPU" is user time of
`/usr/bin/time -v signoff sim signoff/coir.toml BENCH --corner C` run from the worktree (ngspice inside),
on the shared 8-core machine with the lead's and other helpers' runs beside it (load average 4..8), so the
CPU seconds of two runs compare only roughly.

## For docs/design-notes.md

### part: short benches for the second review's cases 1 and 2 (branch s3/faults)

### faults: the case-1 and case-2 faults reran the long dqsgate and deser benches at every corner
- Symptom: in the clean-clone CI run of 9dad00c (/tmp/ci.M5L5, 2026-12-20 23:58..00:24 UTC) the faults group
  took 1543 s, set by case2_wr_on_sclk (1537 s: deser at tt, ss, ff) and case1_ofs_release (1097 s: dqsgate).
- Cause: rows review2_case2_last_word and review2_case1_false_edges read deser (three bursts, two codes,
  with L5's, R11's and wr's figures) and dqsgate (two bursts a run, with case 3's and the gate's timing);
  a [[fault]] reruns its row's bench at every corner (tool-notes.md: aim each fault at a short bench).
- Fix: two short benches on the same circuits. deserlast (benches/deser2to8/deser_last.sp, written by
  gen_deser.py from deser.sp's template: one BL16 burst that starts as deser.sp's burst A, deskew codes 0 and
  63, rst rising 1 ns after the postamble, the run ending 3 ns after it). dqsopen (benches/dqs_gate/
  dqs_gate_open.sp: gate_en 9.9, 5 and 0.3 ns before t0, each run 2.1 ns closed, the lead, one BL16 read, tend,
  gate_en falling 2 ns later and 0.9 ns more; the same noise draws as dqs_gate.sp at the same times from the
  burst). dqs_gate.sp's circuit and fixed sources moved to benches/dqs_gate/dqs_gate_dut.sp, which both
  decks include. The two rows read the short benches; deser and dqsgate keep their figures under new rows
  review2_case2_last_word_bursts and review2_case1_false_edges_bursts. The faults name the short rows; the
  case-2 patch gives both decks' Xdes the sclk port. deser.sp's text is unchanged (regenerated, no diff).
- Runs (2026-12-21, `signoff sim signoff/coir.toml B --corner C`, worktree s3/faults): see the table below.

### deserlast: one burst still cost 43 % of deser's CPU
- Symptom: the first cut (one burst, a 23 ns run, deser.sp's 9 ns delay run kept at each code) took 261.5
  CPU s at tt against deser's 609.6 s (43 %; runs of 02:32..02:43 UTC).
- Cause: ngspice `rusage` lines in a copy of that run deck (tt): each 9 ns delay run 41 / 60 s wall, each
  main run 91 / 87 s; each transient's operating point needs dynamic gmin stepping (6..12 s) and each reset
  reloads the circuit (3..4 s). The delay runs, with their operating points, were a third of the bench.
- Tried: a 20 ps bound in the delay runs and a 3 ns tail: 218.9 s (36 %), and dly_max_ns moved 3.4 ps from
  deser's: not kept.
- Fix: one transient a code. It stops at 6 ns (`stop when time > 6n`), when r1 and f1 have passed the deskew
  (at most 5.7 ns at ss, code 63) and before de or do first changes as written (6.105 ns; gen_deser.py asserts
  it), reads the deskew delays of those first edges, shifts de's and do's PWL by them (`alter @vde[pwl]`) and
  resumes. After the run it reads the third edges' delays as deser.sp does (dly_min_ns, dly_max_ns) and
  prints how far the shift was from them (dly_first_err_ps 2.9 / 5.3 / 3.1 ps at tt / ss / ff; the 2:8 takes
  de and do about 560 ps from their changes). The tail after the postamble's last falling edge is 3 ns, 2 ns
  after rst rises; wr_end_ns (printed) says the last wr pulse ends 0.84 / 1.79 / 0.22 ns after that edge.
  172.1 CPU s at tt (28 % of 609.6).
- dly_min_ns / dly_max_ns read on the main run's 20 ps bound differ from deser's (10 ps delay run) by 1..6 ps
  (tt 0.2490 / 0.7404 against 0.2479 / 0.7351).

### deserlast: ngspice prints "doAnalyses: Too many iterations without convergence" at the stop
- Symptom: each stop at 6 ns prints it, then "tran simulation interrupted"; the run resumes and ends whole
  (1306..1320 rows a code, words_read 4, row met at tt, ss, ff; the fault's run the same).
- Cause: read as the operating point's message (its Newton stage fails before dynamic gmin stepping), printed
  again on the pause; a 1-resistor deck stopped the same way prints "pause requested". Not traced in
  ngspice's source.
- Fix: none; signoff takes the run (figures parsed). A reader of the log should know it.

### dqsgate: its circuit in dqs_gate_dut.sp (no change of figures)
- The Include, Force and DUT lines that do not move with the bursts are in dqs_gate_dut.sp; dqs_gate.sp keeps
  its sources sen, gate_en, bl0, its parameters and its control. tt after the move (02:45..02:55 UTC): all
  eleven figures equal CI's of 9dad00c to the last digit (false_edges 0, edges_bl0 11, edges_bl1 19,
  closed_low 1, gate_dcd_ps -1.963, gate_delay_ps 94.46, gate_delay_fall_ps 92.5, rx_to_gated_ps 217.67,
  rx_to_dly_ps 548.63, close_ps 346.65, gate_idd_ua 113.12); 506.9 CPU s. ss and ff: see the table.

### Figures, short against long, a corner a row (2026-12-21 UTC, worktree s3/faults)

CPU: user seconds of the `signoff sim` run (ngspice inside), with its UTC window; the machine's load average
was 4..12 from other sessions' runs, so a run's CPU moves by some 20 % with the load. The long benches'
figures at all three corners equal the CI run's of 9dad00c (/tmp/ci.M5L5) to the printed digit.

| corner | deser last_word_ok | deser CPU s | deserlast last_word_ok | deserlast CPU s | short / long |
|---|---|---|---|---|---|
| tt | 1 | 609.6 (02:32..02:43) | 1 | 172.1 (02:52..02:55) | 28 % |
| ss | 1 | 610.1 (03:05..03:18) | 1 | 158.9 (02:59..03:02) | 26 % |
| ff | 1 | 662.4 (03:18..03:30) | 1 | 145.0 (03:02..03:05) | 22 % |

deserlast's other figures, tt / ss / ff: words_ok 4 / 4 / 4 of words_sent 4, words_read 4; wr_end_ns 0.837 /
1.793 / 0.217; wr_margin_ns 4.054 / 3.885 / 4.156 (deser 4.052 / 3.879 / 4.153); wr_setup_ns 0.2415 / 0.3692 /
0.1590 (deser 0.2418 / 0.3664 / 0.1588); wr_width_ns 0.6518 / 0.6696 / 0.6468 (deser 0.6487 / 0.6653 /
0.6462); dly_min_ns 0.2490 / 0.3472 / 0.1847 (deser 0.2479 / 0.3467 / 0.1834); dly_max_ns 0.7404 / 1.048 /
0.5382 (deser 0.7351 / 1.042 / 0.5279); dly_first_err_ps 2.854 / 5.286 / 3.055.

| corner | dqsgate false_edges | dqsgate CPU s | dqsopen false_edges | dqsopen CPU s | short / long |
|---|---|---|---|---|---|
| tt | 0 | 506.9 (02:45..02:55) | 0 | 152.0 (02:41..02:44) | 30 % |
| ss | 0 | 412.2 (03:05..03:13); 439.5 (03:30..03:38) | 0 | 171.1 (02:59..03:02); 200.0 (03:30..03:34, load 10..12) | 42 %; 46 % (side by side) |
| ff | 0 | 417.6 (03:13..03:20) | 0 | 152.9 (03:02..03:05) | 37 % |

dqsopen's edges_bl0 is 11 at every corner (dqsgate's 11), each run "11 in the burst, 0 outside". By ngspice's
own count (rusage in a copy of the ss run deck, 03:40 UTC) dqsopen takes 10816 time points and 37300 Newton
iterations over its three runs (OP 1..2.6 s and reset 0.9 s a run), against dqsgate's 3 x 9884 points
(CI log): about 37 %, over the third that the brief set for deserlast. The runs' 2.1 ns head with the gate
closed is kept so that run 1 is dqsgate's first run to the time step (the planted fault's false edge at tt is
the same edge in both benches); a 0.5 ns head and a 2.5 ns tail (0.4 ns after gate_en's ramp) would take
8.6 % of the simulated time off (about 33 %), not made.

## For docs/review.md (finding | test | result | run)

| second review, case 1 | bench `dqsopen` (dqs_gate_open.sp): the gate opened 9.9, 5 and 0.3 ns before t0 over the undriven, noisy strobe, one BL16 read a run, its edges counted in and outside r1 - 0.3 ns .. tend until 0.9 ns after gate_en falls; row review2_case1_false_edges; dqsgate's two bursts a run under review2_case1_false_edges_bursts | false_edges 0 at tt, ss, ff (edges_bl0 11), equal to dqsgate's 0 / 0 / 0 | `signoff sim signoff/coir.toml dqsopen --corner tt`, `ss`, `ff`, 2026-12-21 02:41..03:08 UTC, branch s3/faults |
| second review, case 2 | bench `deserlast` (deser_last.sp): one BL16 burst after rst released 2 ns before r1, deskew codes 0 and 63, rst rising 1 ns after the postamble, the last word (0x71, ending in a 1) read on wr; row review2_case2_last_word; deser's three bursts under review2_case2_last_word_bursts | last_word_ok 1 at tt, ss, ff (words 4 of 4, no other wr), equal to deser's 1 / 1 / 1 | `signoff sim signoff/coir.toml deserlast --corner tt`, `ss`, `ff`, 2026-12-21 02:52..03:08 UTC, branch s3/faults |
| second review case 1 (planted), on the short bench | tests/faults/case1_ofs_release.patch applied to a copy of the worktree (`cp -a`, `patch -p1`); [[fault]] case1_ofs_release aimed at review2_case1_false_edges (bench dqsopen) | caught at tt: false_edges 1, edges_bl0 10 (run 1, gate 9.9 ns early: 10 in the burst, 1 outside), as dqsgate's CI fault run at tt (1 outside, 10 in burst a of that run) | `signoff sim signoff/coir.toml dqsopen --corner tt` in /tmp/flt_case1_ofs_release, 2026-12-21 02:56..02:58 UTC |
| second review case 2 (planted), on the short bench | tests/faults/case2_wr_on_sclk.patch (both decks' Xdes and the cell's wr line) applied to a copy of the worktree; [[fault]] case2_wr_on_sclk aimed at review2_case2_last_word (bench deserlast) | caught at tt: last_word_ok 0, words_ok 0 of 4, 6 wr pulses for 4 words, the last ending 2.12 ns after the postamble (inside the run's 3 ns tail) | `signoff sim signoff/coir.toml deserlast --corner tt` in /tmp/flt_case2_wr_on_sclk, 2026-12-21 02:56..02:58 UTC |

## Pending rows proposed (signoff/pending)
- None new. The `ci-time` row could say: "the case-1 and case-2 faults now rerun dqsopen and deserlast,
  30 % and 28 % of dqsgate's and deser's CPU at tt (branch s3/faults, 2026-12-21)". The faults group's new
  length has not been measured (no `signoff run` here).

## In files this branch does not own (misses to mend)
- benches/crossed/table.py lines 56 and 65 pair dqsgate.false_edges and deser.last_word_ok with the rows
  review2_case1_false_edges and review2_case2_last_word, which now read dqsopen and deserlast: those two
  pairs should name review2_case1_false_edges_bursts and review2_case2_last_word_bursts (or add the short
  benches' figures).
- README.md (blocks table: deser2to8 / `deser`, dqs_gate / `dqsgate`) and docs/review.md (lines of R3,
  case 1, case 2, L5) name the long benches as the rows' benches; the lines above replace or follow them.
- cells/deser2to8.sp and cells/dqs_gate.sp name only their long benches in their headers.
