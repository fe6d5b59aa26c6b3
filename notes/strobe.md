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
  rest of the strobe path less the DQ path moves little (scratch build/scr/rest.tpl: +35 ps from 25 to
  -40 C, -5 ps from 25 to 105 C). A PTAT current would add about 2 ps/K: some 300 ps of drift.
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

### strobe deck: an isolated DQ bit does not cross before the DFE; the front end's .op at -40 C
- Symptom: the first strobe deck stopped at tt: "dq_nom: transition 14 has 0 crossings near its expected
  time"; at -40 C its VREF operating point ran for minutes (gmin and source stepping failed, transient op).
- Cause: through this channel the amplifier's output for a lone bit does not reach the middle before the
  DFE cancels the tail; the lane's front-end .op at -40 C falls back to a slow transient.
- Fix: benches/strobe/strobe.py reads the amplifier's two levels from plateaus of 16 bits and times the
  crossings of the middle after runs of eight, with no operating-point run.
- Run: `signoff sim signoff/coir.toml strobe --corner tt`, 2026-12-20.

## Review lines (for docs/review.md)

RESULTS

## Pending rows proposed (for signoff/pending)

PENDING
