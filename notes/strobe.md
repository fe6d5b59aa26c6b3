# strobe: notes for the lead (the lane review's L3 and L4, second review case 1)

Helper `strobe`, branch h/strobe, 2026-12-20. Every figure names the run that made it; "scratch" runs are
hand-run ngspice decks under build/scr (not committed) on the same kit and corners as signoff's.

## Design-notes entries (for docs/design-notes.md)

### dqs_delay: its bench's flat bias hid the line's spread over the corners
- Symptom: the second cut's own bench gave a range of 564 / 590 / 505 ps (tt / ss / ff, ss/ff 1.17), but
  in the lane the same line spanned 563 / about 780 (to code 64: 393) / 450 ps (run lane_d, ss/ff about 1.75).
- Cause: benches/dqs_delay fed the cell a flat 20 uA; the cell's real bias, rx_bias.ibias_dly =
  (2/3) vdd / R_DL, is 17.0 / 20.05 / 23.7 uA at ss / tt / ff (rppd +-10 % and vdd +-5 % in the same
  direction as cmim's +-10 %), so the line's reach spread as rppd x cmim x 1, about 1.5, on top of the
  transistors. Scratch, dqs_delay with rx_bias at codes 0 / 64 / 127: range 563 / 680 (code 127 broken) / 447 ps.
- Fix: the bench now instantiates rx_bias (benches/dqs_delay/dqs_delay.sp, Force), and ibias_dly is a
  Vgs/R current that is flat over process (below).
- Run: scratch build/scr/dly3.tpl at tt, ss, ff, 2026-12-20; `signoff sim signoff/coir.toml dqsdelay`.

### dqs_delay: two nodes cannot carry one UI of reach at ss
- Symptom: the lane's strobe deck lost edges at dqs_delay 96 and 127 at ss (run lane_d); with the real bias
  the second cut's code-127 first edge after idle came two periods late at ss (scratch: 3711 ps).
- Cause: each node at code 127 ramped, sensed and finished within the 625 ps half period only just at
  ss with a flat 20 uA; with 17 uA (the real ss bias) or with more range it no longer finishes, the next
  edge starts from an unfinished swing and the first edge after idle is lost.
- Fix: four starved stages (two anti-phase pairs) with the units spread over four nodes, sources x12 /
  x23.5; at x11 / x21.5 the ss code-127 first edge was still lost with the new bias (scratch v4a), x12
  finishes (scratch v4h, v4m).
- Run: scratch build/scr/dly3.tpl, variants v4a, v4g, v4h, v4i, v4j, v4m at ss, 2026-12-20.

### dqs_delay: a constant-gm (PTAT) bias would trade the spread for drift
- Symptom: with ibias_dly from the constant-gm core (ibias_amp's kind) the four-stage line's range was
  870 / 950 / 722 ps (ss/ff 1.32, scratch v4a), but that current rises 0.24 %/K.
- Cause: the line with a temperature-flat current already falls 0.27 (code 0) to 0.74 ps/K (code 64) by
  itself (scratch v4a with the second cut's bias at -40, 25, 105 C: code 64 1152 / 1097 / 1045 ps); the
  rest of the strobe path less the DQ path moved little in a scratch estimate (build/scr/rest.tpl, VREF
  fixed at 0.18 V and the crossing read at zero: +35 ps from 25 to -40 C, -5 ps from 25 to 105 C; the
  strobe bench later found the DQ centre 56 ps later at -40 C, so the cold end is not settled). A PTAT current would add about 2 ps/K: some 300 ps of drift.
- Fix: ibias_dly = Vgs(MDD)/R_DL, MDD 4/0.5 um on a 10 uA PTAT copy: -0.12 %/K, supply +0.15 %/%,
  19.8 uA at tt, 17.8 uA at ss (105 C), 21.5 uA at ff (-40 C); at 25 C 19.7 / 19.8 / 20.0 uA over ss / tt / ff.
- Run: scratch build/scr/comp.tpl and bt.tpl, 2026-12-20; `signoff sim signoff/coir.toml bias`.

### dqs_delay: the duty cycle at ss, code 127 follows the snaps' split
- Symptom: with the second cut's snaps (5/3.5 and 9/1.5 um) on four stages the duty cycle moved +21 ps at
  ss, code 127; equal snaps (7/2.5 um) -36 ps; 6/3 and 8/2 um -17 ps.
- Cause: at ss, code 127 a node still finishes its swing after the sense trips; what is left of each
  swing when the next edge comes differs between the rising and falling ramps by the snaps' N/P split.
- Fix: 5.5/3.25 um (S1, S3) and 8.5/1.75 um (S2, S4): 0 ps at ss, code 127 (scratch v4m).
- Run: scratch build/scr/dly3.tpl at ss, 2026-12-20.

### strobe path: the four-stage line swallows the preamble's first pulse at ss, code 127
- Symptom: `signoff sim signoff/coir.toml strobe --corner ss` (2026-12-20): at dqs_delay 127 the samplers'
  clk_e had 10 edges of 11; the first came 4440 ps after the preamble's f1 at the far end against about
  3190 ps for the data edges that followed, so the preamble's first pulse was lost. Codes 0 and 64 kept
  every edge. The dqs_delay bench at ss passes code 127 with its first edge 62 ps late (first_ps).
- Cause: not probed. Likely the first high phase out of dqs_gate after idle is shorter than a stage at
  code 127 needs at ss (each stage takes about 210 ps at code 0 and 240 ps more at code 127, near the
  half period); the bench's stand-in driver gives a full 625 ps first pulse.
- Fix: not made (the cells froze at 16:05). Candidates: sources x13 (about 8 % less range: ss 890 ps,
  ff 600 ps), or six stages (three anti-phase pairs; about 300 ps more at code 0 at tt).
- Run: `signoff sim signoff/coir.toml strobe --corner ss`, 2026-12-20 (its raw files read again by hand for
  the figures below, since that run's script stopped at the lost edge before printing them).

### strobe deck: no operating point at tt, -40 C
- Symptom: `signoff sim signoff/coir.toml strobe --corner tt --at temp=-40` stopped: "strobe_nom: ... Transient
  op failed, timestep too small; trouble with diodevdd_mod-instance d.xdqs.xpadt.xdp.diodevdd_2k"; gmin and
  source stepping failed too; with .option rshunt=1e12 and without KLU the same (scratch build/scr/m40).
  The ff corner (also -40 C) found its operating point.
- Cause: not found (the pads' ESD diodes at -40 C with the typical models; the dfe's rppd also warned).
- Fix: not found. A second try from zero (uic, core supplies ramped over 20 ns, 80 ns before the first read)
  gave no strobe edge at the samplers in any read (cause not found); it was taken out again, so the run at
  tt, -40 C fails, as a run that cannot start must. The DQ path, the aperture (90 ps) and the DQ crossing
  (1127 ps, centre 1440 ps) did run at -40 C in that try; the lane's pulse (.op) did not.
- Run: `signoff sim signoff/coir.toml strobe --corner tt --at temp=-40`, twice, 2026-12-20.

### strobe deck: an isolated DQ bit does not cross before the DFE; the front end's .op at -40 C
- Symptom: the first strobe deck stopped at tt: "dq_nom: transition 14 has 0 crossings near its expected
  time"; at -40 C its VREF operating point ran for minutes (gmin and source stepping failed, transient op).
- Cause: through this channel the amplifier's output for a lone bit does not reach the middle before the
  DFE cancels the tail; the lane's front-end .op at -40 C falls back to a slow transient.
- Fix: benches/strobe/strobe.py reads the amplifier's two levels from plateaus of 16 bits and times the
  crossings of the middle after runs of eight, with no operating-point run.
- Run: `signoff sim signoff/coir.toml strobe --corner tt`, 2026-12-20.

## Review lines (for docs/review.md)

| finding | test | result | run |
|---|---|---|---|
| L3 the strobe path cannot reach its target over corners and drift | `signoff sim signoff/coir.toml strobe --corner C` (benches/strobe/strobe.py): path from the DRAM's edge to the dfe's clk_e at dqs_delay 0 / 64 / 127 (deskew 32, real dfe and deser2to8 loads), target = DQ crossing + UI/2 + m UI - aperture, slack at each end with 40 ps of drift each way; `--at temp=-40`, `--at temp=105` at tt; dqs_delay bench (now on rx_bias) at tt, ss, ff | partly met. dqs_delay third cut (four stages, ibias_dly = Vgs/R): line range 812 / 957 / 650 ps, largest step 8.2 / 9.9 / 6.7 ps, monotonic (tt / ss / ff); path 1862..2688 ps at tt (reach 826, m = 2, slack 642 / 104 ps, reach_ok 1), 1569..2232 at ff (reach 663, m = 1, slack 270 / 313, reach_ok 1), 2301 / 2821 at ss codes 0 / 64 but code 127 swallows the preamble's first pulse (reach_ok 0; about 3270 ps steady, reach about 970). Not met: reach 650 ps at ff against 705 ps (1 UI + 80), 9.9 ps steps at ss against 8, the lost first edge at ss, code 127. Second cut for comparison (run lane_d): 1584..2147 / 1971..2364 (edges lost at 96, 127) / 1334..1784 ps. Drift at tt (`--at temp=105`, supply runs left out): path 1874 / 2288 / 2701 ps at codes 0 / 64 / 127 and DQ centre 1402 ps against 1862 / 2279 / 2688 and 1384 at 25 C: the path less the DQ path moves -6 / -9 / -5 ps from 25 to 105 C (the second cut's bias would have given about -60 ps at code 64, scratch). -40 C: not measured (the strobe path's operating point fails at tt, -40 C; below); in the same try the DQ centre came 56 ps later at -40 C than at 25 C (1440 against 1384 ps), so the cold end of the drift may be larger than the hot end: to be run once the operating point is found | `signoff sim ... strobe`, 2026-12-20, tt / ss / ff; `signoff sim ... dqsdelay`, 2026-12-20 |
| L4 a 5% supply step moves the strobe path by more than the budget | the same bench: the strobe path and the DQ path (driver, channel, pad, rx_amp) with every core supply at 1.05 and 0.95 of the corner's, dqs_delay 64 | not met: strobe path less DQ path -110.6 / +137.5 ps at tt, -158 / +198 ps at ss, -78.3 / +94.0 ps at ff (+5 % / -5 %); the DQ path moves -3.0 / +4.2 ps at tt. The budget's 20 ps item must carry the measured figure until the strobe path's supply is regulated or replica-biased (a later repair). The third cut's bias made the line's current nearly supply-flat (0.15 %/%, from about 1), but four stages put more gates in the path; dqs_delay alone moves -51.9 / -77.5 / -32.2 ps at code 64 for +60 mV | `signoff sim ... strobe`, 2026-12-20 (ss figures read from that run's raw files: its script stopped at the lost edge before printing them; not rerun with the fixed script for want of time) |
| second review case 1 (planted) | tests/faults/case1_ofs_release.patch: dqs_gate releases ofs_en as the gate opens; [[fault]] case1_ofs_release aimed at review2_case1_false_edges | caught: dqsgate at tt gives false_edges 1 (and edges_bl0 10) with the patch, 0 (and 11) without | `signoff sim ... dqsgate --corner tt` on a patched copy and on the worktree, 2026-12-20 |

## Pending rows proposed (for signoff/pending)

strobe-reach      (replaces the row of that name) the strobe path's reach is not met: dqs_delay's third cut reaches 650 ps at ff (705 asked: 1 UI + 80 ps) with 9.9 ps steps at ss (8 asked), and at ss the path loses the preamble's first pulse at dqs_delay 127 (`signoff sim signoff/coir.toml strobe --corner C` and `... dqsdelay --corner C`, 2026-12-20). The line's ss/ff spread (1.47) is cmim's +-10 % plus the bias's temperature coefficient that the drift needs; a tCK-referenced current or MOS-capacitor units are the repair. The lane review's L3
coir:spec:review_l3_reach  reach_ok 0 at ss (the lost first edge at dqs_delay 127); 1 at tt and ff, where the path's reach (826, 663 ps) holds the target with 104 and 270 ps of least slack (`signoff sim ... strobe`, 2026-12-20)
coir:spec:review_l4_supply_up  the strobe path less the DQ path moves -110.6 / -158 / -78.3 ps for VDD +5 % (tt / ss / ff) against 20 ps; the budget carries the measured figure until the strobe path's supply is regulated (the lane review's L4)
coir:spec:review_l4_supply_down  +137.5 / +198 / +94.0 ps for VDD -5 % (tt / ss / ff) against 20 ps; as above
dqs-delay-contract  dqs_delay's third cut misses the duty-cycle change (+11.0 / +11.6 / +11.8 ps against 10), power (768 uA at code 64, 0.92 mW at tt with dqs_gate's 0.14 mW against 0.7 mW) and the first edge after idle at ss (62 ps against 20), `signoff sim ... dqsdelay`, 2026-12-20
