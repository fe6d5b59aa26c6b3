# COIR design notes

Each design failure met while building COIR: the symptom, its cause and its fix, with the run that showed it
(a `signoff sim` bench at a corner, or a lane run named in the swap log below). Blocks in the order of the
signal path; the lane's swap log at the end.

Where the notes come from: each block's designer (a helper session or the lead) adds a note when a bench or
lane run shows a failure. Notes written during the blocks' first passes were kept in a scratch folder that
did not survive a change of machine on 2026-12-20; the failures of those passes that are still on record
(the cells' header comments, the commit messages and the lane runs of the lead's log) are written again
below, and say so. Figures are `signoff sim signoff/coir.toml BENCH --corner C` unless a note says otherwise.

## behavioural stand-ins: d_cosim dropped (rewritten from the record)
- Symptom: the first stand-ins for the logic blocks (dqs_gate, clk_div, deser2to8) ran as Verilog through
  ngspice's d_cosim. With Icarus only one model could run in a process; with the Verilator build the models'
  delays were dropped, so the stand-ins switched in zero time against the analog clocks.
- Cause: d_cosim's limits on this machine's builds, not the models.
- Fix: the stand-ins are XSPICE digital primitives (d_dff, d_tff, gates, bridges) with explicit rise, fall and
  clock delays (benches/behavioural/README.md).

## deskew: fixed delay of the first cut (rewritten from the record)
- Symptom: the first deskew had about 0.5 ns of fixed delay at code 0, and deser2to8's first cut carried an
  eight-stage replica delay (about 540 ps) on sclk to match it; the strobe path was long.
- Fix: the second pass is a coarse turn-back line with switched fine loads (cells/deskew.sp): code-0 delay
  206 / 284 / 153 ps (tt / ss / ff), range 501 / 716 / 358 ps, largest step 20.2 / 13.7 / 26 ps, monotonic
  (signoff sim deskew). The 2:8 dropped its replica delay with it (cells/deser2to8.sp, "Framing window").

## lane: the DFE's first cut decided late in the lane (lane swap 4)
- Symptom: with the transistor front end and the first-cut dfe in the lane at tt (4 bursts), no word was
  wrong but the inner eye at the samplers fell from 221 mV (dfe stand-in) to 57 mV, centred at +25 mV. A
  deck driving the dfe alone with the lane's own waveforms showed the clk_o latch deciding 0 for an input
  107 mV above v_F, its do falling about 350 ps after the clock edge. The 2:8 stand-in of that run masked
  the wrong bit.
- Cause: under investigation in the dfe's second pass (the dfe bench had driven the latches from an ideal
  source with the previous decision's dump finished; the lane's source is the amplifier's rppd load, and the
  decision time of the first cut is 302 ps at ss for 20 mV, over the 250 ps contract).
- Fix: see the dfe's second-pass notes.

## lane: the amplifier's pole moved with the real samplers' load
- Symptom: rx_amp's bandwidth was 316 / 264 / 381 MHz with the amp bench's 20 fF load, but 223 MHz at tt in
  the lane's own pulse measurement, outside 320 MHz +-25% (docs/interfaces.md), so the tail that the IIR DFE
  matches was slower than designed.
- Cause: the dfe's input devices, trim fingers and kickback, with 16 fF of wire a side, load the output more
  than the bench's 20 fF.
- Fix: the amp bench is loaded by a dfe instance and the wire, and the load capacitors are retuned (rx_amp's
  notes).

## lane: strobe path longer than the DQ path
- Symptom: with the transistor deskew and behavioural strobe blocks at tt (lane swap 5), the strobe path at
  dqs_delay 0 and deskew 32 already took 1151 ps from the DRAM's edge against a needed 1148 ps; the first
  cuts of the strobe blocks then measured dqs_rx 316 ps, dqs_gate 88 ps, dqs_delay 619 ps (350 ps in its
  second cut) and deskew 206 ps at code 0, far above the 660..760 ps from the strobe pads that taking each
  bit on its own launching edge needs.
- Cause: the DQ path is short against the strobe path: the amplifier's pulse peaks about 660 ps after the
  strobe edge reaches the pads, while a strobe path with a 128-step delay line, a 64-step deskew, a
  receiver and a gate costs about 1 ns at its codes 0.
- Fix: each bit is taken by the strobe edge sent one UI before it (docs/interfaces.md, "Clocks and
  framing"): the samplers' clk_e is the delayed strobe's falling edge, clk_div counts falling edges and sclk
  rises on the burst's second one; the strobe path's target becomes about 1285 ps less the aperture at tt.
  The strobe blocks were still asked to be fast, since code-0 delay is range lost at the slow corner.

## lane: the lane did not finish in CI's time
- Symptom: the first CI run of the lane (all three corners) stopped at signoff's 30-minute limit at tt with
  no figure, so every lane row gave no value.
- Cause: the three corners run side by side, each with three ngspice runs at a time, and the transistor
  lane's 15 bursts with all the measurements before them took longer than the limit allowed.
- Measured (the lead's profile of 2026-12-20, a 12 ns piece of the whole lane at tt, on a machine shared with
  five other simulations): 3438 time points, 10521 iterations, 299 s with the default solver and 10 ps
  largest step; about 28 ms an iteration for some 1550 transistors (dfe 432, deser2to8 468, dqs_gate 342 of
  them), and about 300 time points a ns, 2.6 times as many as with the channels replaced by resistors: the
  1 mm cells of the channel fixture ring near 48 GHz and the step control follows them.
- Fix: KLU (`.option klu`, 20 s against 32 s on a 3 ns piece); a 20 ps largest step in the lane's long runs
  (the gaps); the strobe path's delay measured in one strobe-only transient of five reads at five
  dqs_delay codes instead of three whole-lane transients; the channel fixture's cells lengthened to 2..3 mm
  (12 ns of the lane: 2122 time points against 3257, 146 s against 208 s, benches/fixtures/channel.sp);
  and the lane's limit raised to 100 minutes (signoff/coir.toml). The lane run of the CI clone named in
  README.md gives the time this costs now.

## rx_amp: pole at 222 MHz with the lane's load
Symptom: with the dfe's inputs and 16 fF of wire a side on its outputs, as in the lane, the first cut's pole
was 222 MHz at tt (`signoff sim signoff/coir.toml amp --corner tt` with the new bench and the first-cut
cell: bw_mhz = 221.9, bw_run_mhz = 218.0 with the clocks running, cload_dfe_ff = 47.6), outside the
contract's 320 MHz +-25%. Cause: C_L (cap_cmim 6.9 um, 72 fF) was sized against a 20 fF stand-in for the
latch gates; the dfe's inputs are 47.6 fF a side (evaluating latch about 32 fF, precharging latch about
14 fF), so the node held 147 fF, not 101. Fix: the amp bench now loads the amplifier with a dfe instance
and 16 fF a side (clocks held for ac; a second copy with the clocks running checks the load from its
step at the sampling instants) and prints the load; C_L cut to 4.2 um (27 fF). Same bench after the fix:
bw_mhz 320 / 284 / 360 and bw_run_mhz 311 / 269 / 359 at tt / ss / ff, gain and common mode unchanged.

## rx_amp: amp bench's transient aborted at its stop time
Symptom: `signoff sim signoff/coir.toml amp` at tt and ff reported "TRAN: Timestep too small; time = 6e-08,
timestep = 6.25e-23: trouble with node vsn#branch" (every figure printed; the run counted as failed).
Cause: with the dfe loads added, the late, quiet part of the run steps at the 50 ps maximum on a grid
that reaches the 60 ns stop a few ulps short; ngspice then tries the remaining sub-ulp step and gives up
(a 30 ns stop ran clean, 60 and 61 ns did not). Fix: stop at 60.02 ns, off that grid; the wake's final
value is still read at 59 ns. The same bench then ran clean at tt, ss and ff.

## dqs_rx: four inverters after a slow stage took half the delay
- Symptom: first cut 316 / 389 / 268 ps pad to out (`signoff sim signoff/coir.toml dqsrx`, tt / ss / ff).
  Scratch probes at tt: preamplifier crossing 62 ps after the pads, the 5T pair 131 ps, then 70, 46, 41
  and 27 ps for the four inverter levels.
- Cause: each level was driven by a ramp of 5..10 mV/ps; an inverter near its threshold delivers little
  current, so a slow input costs 40..70 ps a level whatever its size; the rppd preamplifier (60 ps pole)
  was also still saturated from the last edge when the pads crossed.
- Fix (second pass): a common-gate input stage on the legs (no input pole, no PMOS), an equaliser that
  couples each gate line to the opposite leg, a degenerated second stage, a third stage whose common
  mode a loop holds at the output inverter's threshold, and one inverter. 136 / 171 / 117 ps (same
  bench). What is left: the last inverter still takes 75 of the 136 ps at tt and gives an 86 ps
  (20-80 %) edge, because stage 3 moves at 2.5 mV/ps; two more inverters to sharpen it cost 95 ps.

## dqs_rx: common-gate stage followed the legs' common mode
- Symptom: scratch run, common-gate input with its gate replica standing on vss: idle_low = 0 (out high
  while the strobe was undriven) at tt.
- Cause: with both legs at 0 V instead of 0.18 V each common-gate device had 0.18 V more Vgs, about twice
  the current; stage 1's outputs fell to 0.35 V and cut the NMOS pair of stage 2 off, so both stage-2
  outputs went high and out with them, whatever the 30 mV offset said.
- Fix: the replica diode stands on the legs' midpoint (two 5 kohm rppd), so the gates follow the legs'
  common mode; the stage's current no longer depends on it.

## dqs_rx: R5 offset current moved the gate bias
- Symptom: scratch op at tt: the replica's gate line rose 56 mV when ofs_en went to 1, and stage 1's
  current with it.
- Cause: the 10 uA that makes the offset through Ro flowed on into the replica diode only while ofs_en = 1.
- Fix: ofs_en steers the 10 uA either through Ro or straight into the replica, so the replica always
  carries the same current; Ro carries it only with ofs_en = 1 (offset 33 mV, and 0.5..0.8 mV with
  ofs_en = 0 at tt, ss, ff: ofs_mv and ofs0_mv of the dqsrx bench).

## dqs_rx: last stage's common mode against the inverter's threshold
- Symptom: scratch runs with rppd loads to vdd: the receiver's own high-time error was +9 / +7 / -7 ps at
  tt / ss / ff with one output inverter, +27 ps at ff with two.
- Cause: the stage's common mode (vdd less I R/2) and the inverter's threshold (about vdd/2) move
  differently with supply, temperature and rppd corner; at 2.5 mV/ps each millivolt between them is
  0.4..1 ps of duty error.
- Fix: stage-3 loads hang from a header node; a 5T OTA compares the outputs' midpoint (2 x 20 kohm) with a
  diode-connected replica of the output inverter and sets the header. Own error -2..+4 ps.

## dqs_rx: stage-3 tail capacitance and the crossing level
- Symptom: scratch runs with 40/1 um tails: own high-time error +14 / +25 / +12 ps (tt / ss / ff) with
  the common-mode loop holding the average at the threshold; at ss the outputs crossed 45 mV under their
  average.
- Cause: the outputs' common mode dipped at each crossing (the large tail's drain capacitance and the
  tail node moving as the pair switched), so the crossing level was not the level the loop held.
- Fix: tails at L = 0.5 um (20/0.5 um): own error about 0 at all three corners, and 3 ps faster.

## dqs_rx: common-mode loop rang after the preamble
- Symptom: scratch runs: the delay swung 100..126 ps over 6 ns at ff after the strobe started (a 7 ns
  period), with the loop compensated by a capacitor from the header gate to vss.
- Cause: two integrating nodes: the OTA output and the header's drain h3, where two current sources meet.
- Fix: Miller capacitor (6 x 6 um cmim) from the header gate to h3 with 4.3 kohm in series; the delay is
  flat within 1 ps from the third edge on at all corners.

## dqs_rx: random offset of a small common-gate input
- Symptom: scratch Monte Carlo (tt, mismatch models, 30 seeds): 9.0 mV rms dc offset with 4/0.13 um input
  devices; the first cut had 6.0 mV.
- Cause: Vt mismatch of the two input devices (3.9 mV um / sqrt(WL), 5.4 mV a device) is input-referred
  one to one in a common-gate stage.
- Fix: 8/0.5 um input devices and 4/1 um OTA devices: 5.2 mV rms, and a random high-time error of 8.3 ps
  rms (20 seeds; the first cut 10.8 ps with the same deck). It cost about 30 ps at tt. Neither cut meets
  the 10 ps spacing budget at 3 sigma by design alone; no bench checks mismatch; a trim or a duty-cycle
  loop on the strobe would.

## dqs_rx: bench counted the far end's turn-on as a falling edge
- Symptom: `signoff sim signoff/coir.toml dqsrx --corner tt` with the second-pass cell printed
  pad_spacing_err_ps = 1257.
- Cause: with ofs_en = 1 the inp-leg input draws more current, so the undriven legs differ by a few mV and
  the far end's turn-on crosses 0 going down; the bench took the k-th fall from the start as the end of
  the k-th high time.
- Fix: each high time ends at the first fall after its own rise (both for out and for the pads): 6.0 ps.

## dqs_rx: corrections to two notes above
- "stage-3 tail capacitance": with the 20/0.5 um tails the own high-time error was -1..+5 ps in that
  scratch run (not about 0), and the delay was not shorter.
- "common-mode loop rang": the final cell's delay is flat within 2 ps (not 1) from the third edge on.

## dqs_delay: first edge after idle 104 ps late at code 0 (floating unit plates)
- Symptom: second cut, first version: first_ps 104.3 at tt (signoff sim dqsdelay --corner tt); a scratch run at
  code 0 gave 453.8 ps for the first rising edge against 349 ps for the next ones.
- Cause: y1 rests high between bursts. The bottom plate of an off unit on y1 (NMOS switch to vss) leaks to
  0 V, so the first falling edge of y1 drives it about 1.1 V below ground into the switch's drain diode, which
  clamps and hangs the unit's full capacitance on y1 for that edge.
- Fix: y1's units switch to vdd through PMOS (0.2 um a unit, gates from seven code inverters): their plates
  leak to vdd and swing vdd..0.1 V. y2 rests low and keeps NMOS switches. Code-0 first edge within 0.2 ps at
  tt, ss and ff (scratch runs of the bench, per code).

## dqs_delay: the bench read the delay before it had settled
- Symptom: at ss, code 127 (first version) the rising-edge delay went 1225, 1166, 1123, 1093, 1074 ... 1051 ps
  over the first eight edges and the falling one settled at 1180 ps (scratch run, 15 ns). The bench took the
  4th edge and printed monotonic 1, dcd -17.9 ps at ss; taken at the 8th edge the same cell gives monotonic 0,
  step_min -4.8, dcd 115 ps (scratch run of the bench with 12 ns transients).
- Cause: at the top codes the nodes do not finish their swing in the half period; each ramp starts where the
  last stopped, and that converges over several edges.
- Fix: benches/dqs_delay/dqs_delay.sp measures at the 8th edge (12 ns runs, idd over 8.0..10.5 ns); the cell
  changes in the next note.

## dqs_delay: nodes short of their rails at ss, top codes
- Symptom: first version, ss, code 127 (scratch): y1 rose only to 1.00 V and y2 to 1.06 V (of 1.14 V) before
  their next ramp; steady duty-cycle change 130 ps.
- Cause: at ss a node carries about 170 fF at code 127 and needs 250..300 ps to reach its trip; the sense
  (1.1/2.2 um into 18 fF) answered that 1.5 V/ns ramp 185..205 ps later (at 1.14 V and 105 C, vdd/2 is about
  Vth, so the sense is barely on at its trip); then the snap drove 170 fF through a 5 um PMOS switch (about
  190 ps of RC). The PMOS completion cannot finish in the 625 ps half period.
- Fix: both stages equal (sense 3/6 um each, fl1 the same 5/10 um inverter as the output driver, so the two
  senses see equal loads), switches 8/3 um, snaps S1 5/3.5 um and S2 9/1.5 um, PMOS sources 63 um against
  NMOS 32 um, the last three found by scanning the ss code-127 duty cycle. Now 60..80 mV is left at each rail
  at ss, code 127, equally for both edges: dcd -3.2 / -7.2 / +1.9 ps at tt / ss / ff, monotonic everywhere
  (signoff sim dqsdelay at each corner).
- Left: the unfinished swing still makes the first edge after idle late: first_ps 38.6 ps at tt, 140.9 at ss
  (over 20 ps from code 111 at tt and code 81 at ss). The ss balance has no margin: about 20 ps of duty cycle
  at code 127 per um of PMOS source, and with a scratch stand-in of the pending dqs_gate (pass gate from a
  4/8 um driver) in place of the committed 1.2/2.4 um output inverter, ss dcd reached -56.6 ps (|dcd| > 10
  from code 94) while tt and ff stayed within 5 ps. A range of 500 ps at ff needs about 300 ps of ramp per
  node at ss (cmim is +-10 % between wcs and bcs, so ss/ff range is about 1.17); more completion margin needs
  smaller ramps per node (a third and fourth stage, about 170 ps more at code 0) or a stronger strobe
  driver-independent input (an inverter pair in the cell, about 50 ps at code 0).

## dqs_delay: duty cycle moved with the code
- Symptom: first version, 4th-edge bench: dcd -18.55 / -17.9 / -18.9 ps at tt / ss / ff.
- Cause: the two stages pair their ramps only if they are equal. se2 was 2.7 times se1 with a different load,
  and its input put about 8 fF more on y2; the senses' lags grow with the code's slower ramps and no longer
  matched. At ss the unfinished swings (previous note) added to it.
- Fix: equal senses with equal loads (previous note); the fixed part at code 0 (dcd0) came from the output
  driver's P/N ratio: 4/10 um gave 10..20 ps, 5/10 um gives -2.5 / -2.3 / +0.9 ps.

## dqs_delay: power over budget
- Symptom: idd64_ua 562 at tt (0.67 mW; 535 uA in the first version), against 0.6 mW left for this cell by
  dqs_gate + dqs_delay <= 0.7 mW, and the 0.5 mW aim.
- Cause: the lane's 230 fF on out takes 221 uA and 64 minimum cmim units at code 64 take 131 uA; the sense,
  flip, snap and switch sizes that let the ss top codes finish take most of the rest (split-supply scratch
  run: senses 95 uA, flip and driver 266 uA with the out load, sources, units and bias 201 uA).
- Fix: none that keeps the ss top codes: 15 uA less of those sizes cost 4 ps of ss duty cycle and 9 ps of ff
  range (scratch). Not met; the PMOS diode branch was halved (10 uA).

## dqs_delay: corrections to the notes above
- In "nodes short of their rails at ss, top codes": with the pass-gate stand-in, tt stayed within 4 ps over all
  codes (full bench run) but ff was checked at code 127 only (within 4 ps); and the extra stages that would
  halve each node's ramp are two (about 340 ps more at code 0), the input buffer an inverter pair (about 50 ps)
  that makes the cell independent of the strobe driver's edge.

## dfe: the regeneration stood on the legs (second pass, 1 of 5)
- Symptom: in the lane at tt (run "base" below) two 1s after runs of 1s decided 0 with (ap - an) - v_F at
  +91 and +116 mV; each decision in a run of ones took longer than the one before it (150, 170, 190, 210,
  230, 239, then 289 ps and wrong). A scratch replay of the lane's DQ path (driver, channel, pad, rx_amp,
  the dfe, the other seven amplifiers on VREF, ideal clocks at the lane's instants, codes as the lane chose
  them; about 90 s for two bursts at tt) repeated it with the same bit.
- Cause: in the first cut's StrongARM the regenerating NMOS pair stood on x1 and x2, which the input pair
  pulls down to its sources, the legs. In a run of ones vfp sat near 0.2 V and vfn near 0.02 V, so the
  pull-down on the 1 side had 0.18 V less gate drive than the other: an offset of the regeneration toward
  0, on top of the v_F that the input pair already compares (the latch's outputs in the replay fell
  together to 0.75 V before the 0 side won).
- Fix: a double-tail latch: the input pair on the legs as the first stage, and a cross-coupled inverter
  pair on its own tail, referenced to vdd and vss, as the second (cells/dfe.sp). Both x nodes now
  discharge into their legs at every decision, so the feedback step is the flying capacitors' alone: wt
  = k selects k units (it selected k - 1 with the first cut's own charge as the first unit).

## dfe: the tails turned on at their legs' voltage (second pass, 2 of 5)
- Symptom: with the double tail and clocked tails, the replay decided a bit 1 with (ap - an) - v_F at
  -71 mV (tt), and the dfe bench's steps came out with the wrong sign after a change to the first stage.
- Cause: a tail switch gated by the clock turns on when the clock passes its leg's voltage plus a
  threshold; with v_F = -0.1 V the tail on the lower leg closed about 4 ps earlier on a 50 ps edge, while
  the x nodes fall at tens of mV a ps, so the leg voltages acted as a second, larger v_F. (A try with the
  clock switch at the input pair's drains instead, sources fixed on the legs, lost the first stage's
  timing to charge sharing: x fell to about 0.4 V on both sides at once through the drains' ~30 fF.)
- Fix: bootstrapped tails: each tail's gate rests at its own leg while the latch precharges and is lifted
  by one step through a 60 fF cap_cmim, so both tails close at the same instant whatever the legs hold.
  An ideal version (gate = leg + clock, B-sources in a scratch copy) first showed decisions that followed
  (ap - an) - v_F; the cell's version repeats it in the replay.

## dfe: the second stage armed before the first had a difference (second pass, 3 of 5)
- Symptom: with the second tail on the other latch's clock, the dfe bench's single clock pulses left a
  latch's second tail on while it precharged; with a local inverter on clkb, the replay's latch
  regenerated from the fight between the second tail's PMOS and MR, 80 ps before the tails closed.
- Cause: the bootstrap's clock (two inverters) lagged the second tail's (one inverter), and the first
  inverters (1/2, 2/4 um) were too small for the Cb and the tail gates (clkd rose over 150 ps).
- Fix: three local inverters (3/6, 6/12, 2/4 um): clkb for the rest switches, clkd for the Cb, clkdb for
  the second tail, which now turns on just after the tails close.

## dfe: x1 and x2 ended the precharge 40 mV apart at ss (second pass, 4 of 5)
- Symptom: a scratch staircase (the dfe alone, stiff inputs, complementary 800 MHz clocks, feedback off)
  decided 0 for +10 mV and +2 mV inputs at ss on both latches; tt and ff were within 0.5 mV.
- Cause: x also charges the floating source through the input device (and the trim fingers' switches
  hang on that node); with a 1.5 um precharge PMOS at 1.14 V and 105 C, x1 and x2 stood at 1.09 and
  1.05 V when the clock rose, and the lower one won.
- Fix: 3 um precharge PMOS and a 1.5 um PMOS equaliser between x1 and x2 while the clock is low. Same
  staircase after the fix: 0.5 mV at every corner; 10 mV decided in 282 / 431 / 197 ps (tt / ss / ff, to
  the outputs o1, o2 crossing apart by vdd/2).

## dfe: the trim's sign turned over in the double tail (second pass, 5 of 5)
- Symptom: the dfe bench printed the same trim figures at every corner (trim_lsb_mv 1.05, trim_range_mv
  17.6, the bisection's window limits); a scratch staircase at tt with 0.4 um fingers found the clk_e
  latch's threshold 10 mV up at code 16 and 26 mV up at 31 with sign 0, the opposite way to the
  contract.
- Cause: a finger switched onto a side adds its source diffusion to that side's floating source, which
  starts each decision from the equaliser's level and must fall to its leg before the side's current
  rises; that delay outweighs the finger's own current in the double tail.
- Fix (part): the sign decode swapped (sign 1 puts the fingers on the inp side, which raises the
  threshold as docs/interfaces.md says) and the bench's first window 0.3..4 mV. Wider fingers (0.65 um)
  gave trim_range_mv 53 / 83 / 27 (tt / ss / ff, `signoff sim ... dfe`): the capacitive mechanism spreads
  with the corner; and their gates, on the amplifier's output whatever the code, took the lane's pulse
  peak at tt from 335 to 303 mV, so the fingers went back to 0.15 um. Not met: trim_lsb_mv 3.95 / 1.95 /
  3.95 and trim_range_mv 18 / 50 / 20 (tt / ss / ff, `signoff sim ... dfe`, 2026-12-20, the final cell). The trim belongs to the offset
  bench's work (the second review's case 5 and the lane review's L6), still to be built; signoff/pending
  says so (dfe-contract).

## lane: the aperture measurement turned twice at ss
- Symptom: the lane at ss with the second-pass dfe stopped in its aperture measurement: decisions
  [0, 0, 1, 1, 1, 1, 1, 0, ...] over step delays of -120..+160 ps.
- Cause: each step returned 300 ps after it came, before the latch at ss had finished its first stage.
- Fix: benches/lane/lane.py measures the aperture on the clk_e latch alone, once every 4 UI, with steps
  that last 1000 ps, over -160..+320 ps, turning once. A second failure followed with 0.15 um trim
  fingers: through the bench's 2 kohm (no capacitance) the latch's kick on its own input (about 4 fF of
  gate-drain charge swinging 1.2 V into some 20 fF) turned the decisions over at tt and ss; the aperture is
  now measured from a stiff source (10 ohm), the voltage at the latch's inputs being where the lane
  chooses its sampling instant: 90 / 130 / 70 ps (tt / ss / ff, lane runs lane_d). The sampler-alone decks also run without KLU now: with it they ran 13 times slower.

## lane: swap log
Each row is one lane run at tt, named by its date and the lead's run name; the blocks not listed as
stand-ins were transistor subcircuits. Runs before 2026-12-20 took each bit on its own launching edge.

| run | stand-ins | bursts | errors / bits | eye (centre) | what it showed |
|---|---|---|---|---|---|
| 2026-12-19, swap 1 | all eleven | 15 | 0 / 256 | 182 mV (-48) | the bench, fixtures, stimulus and checker close on stand-ins |
| 2026-12-19, swap 2 | all but pad_rx | 4 | 0 / 64 | 192 mV | |
| 2026-12-19, swap 3 | + vref_ladder, rx_bias, rx_amp in transistors | 4 | 0 / 64 | 221 mV | pulse peak 349 mV about 1180 ps after launch; strobe at the pads about 520 ps after launch |
| 2026-12-19, swap 4 | + dfe first cut | 4 | 0 / 64 | 57 mV (+25) | the dfe's late decision ("the DFE's first cut decided late in the lane"), masked by the 2:8 stand-in |
| 2026-12-19, swap 5 | dfe and strobe blocks stand-ins; deskew, deser2to8 in transistors | 4 | 0 / 64 | 218 mV | the strobe path at dqs_delay 0 and deskew 32 already at the needed delay ("strobe path longer than the DQ path") |
| 2026-12-20, snap1 | clk_div (new rule) | 4 | none | | stopped by signoff's 30-minute limit in the lane parts: a 12 ns piece of the whole lane took 299 s without KLU, which led to KLU, the strobe-only delay deck and the 3 mm channel ladder |
| 2026-12-20, mech1 | clk_div (new rule); dfe, dqs_rx, dqs_gate first cuts; dqs_delay second cut in progress | 2 | 1 / 32 | 134 mV (-39) | the one-UI-earlier edge frames every word right (4 words, no missing edge); the strobe path at dqs_delay 0 was 1758 ps against a target of 1759 ps, so dqs_rx and dqs_gate must be faster; the error is the dfe's: a 1 at +89 mV decided 0; energy 1.84 pJ/bit |
| 2026-12-20, int1 | clk_div (new rule); rx_amp and dqs_rx second passes | 15 | none | | stopped in its strobe measurement: at dqs_delay 127 the last read lost its first edge pair (the dqs_delay cut then in progress); the lane now prints such codes and chooses among the others |
| 2026-12-20, CI clone of 01da76b | none | 15 (all three corners) | 3 / 256 (tt), 138 / 256 (ss), 0 / 256 (ff) | 96.2 mV (+2.1) tt, 85.9 (-18.7) ss, 248.5 (-44.0) ff | every block in transistors (dfe, dqs_gate first cuts; clk_div first cut on falling edges); see "lane: errors at tt and ss in the first all-transistor run" |
| 2026-12-20, base | none | 15 | 2 / 256 | 93.9 mV (+1.8) | dqs_gate (NAND) and clk_div second cuts with the first-cut dfe: 32 words, no edge lost, the clock landed at 1703 ps against 1713; both wrong bits the dfe's (1s after runs of 1s) |
| 2026-12-20, lane_a | none | 15 | 0 / 256 | 92.3 mV (-50.9) | the dfe's second pass (double-tail latch, bootstrapped tails, wt = k units, tau 450..1450 ps) with the strobe blocks of "base": codes tau 7, wt 4, vref 25, dqs_delay 51, deskew 32; energy 2.65 pJ/bit |
| 2026-12-20, lane_d | none | 15 (all three corners) | 0 / 256 (tt), 0 / 256 (ss), 0 / 256 (ff) | 149.9 mV (-49.3) tt, 75.9 (-34.6) ss, 173.1 (-37.7) ff | the dfe's final second pass (x equaliser, 0.15 um trim fingers, second stage armed from clkb) and the aperture measured from a stiff source: aperture 90 / 130 / 70 ps; codes tau 3 / 3 / 6, wt 5 / 7 / 4, dqs_delay 21 / 0 / 89, deskew 32 / 6 / 32; energy 2.68 / 2.21 / 3.26 pJ/bit. Of the runs before it, lane_ss_a (ss alone) stopped in the aperture measurement (steps that returned 300 ps after they came), lane_b was stopped by hand when its pulse peak (303 mV at tt) showed the 0.65 um trim fingers' load, and lane_c stopped in the aperture measurement at tt and ss (a 2 kohm source without capacitance, whose kick turned the decisions over): "lane: the aperture measurement turned twice at ss" |

## dqs_gate: a NAND and an inverter cannot pass the strobe in 40 ps
Symptom: the first cut took 88 / 123 / 65 ps from strobe_in to strobe_out (`signoff sim ... dqsgate`, tt /
ss / ff) against the 40 ps allotted at tt. Cause: two gate stages in this kit; a scratch sweep with
dqs_rx's output stage as the driver and dqs_delay's input as the load (/tmp, tt) gave 47..63 ps rising and
57..73 ps falling for NAND and inverter sizes up to a 6 um NAND input, about 50 ps at best. Fix: the strobe
passes one transmission gate (N 2 um, P 4 um) enabled by the gate's state, with an NMOS holding strobe_out
low when closed; dqs_rx's output stage drives dqs_delay's input through it. `signoff sim ... dqsgate`:
gate_delay_ps 21.5 / 30.2 / 15.8, gate_dcd_ps -0.67 / -0.97 / -0.78. The cost moves to dqs_rx's output
(its load is now 22..31 fF, not the 10 fF of its bench); from the node before dqs_rx's output stage to
dqs_delay's output the path is still 25..40 ps shorter at tt (scratch).

## dqs_gate: the pass gate closed later after the postamble
Symptom: with the pass gate driven from the gating latch, the gate turned off 466 / 671 ps after the last
falling edge at tt / ss (scratch deck of the dqsgate bench with an ideal strobe), the first cut 400 / 571,
while the DRAM drives the strobe low for only 625 ps after it. Cause: done reached the pass gate through
the latch (NOR, latch gate, inverter) whose outputs now also drive the pass gate's wide devices, and the
done flop was clocked one inverter after the counter's clock. Fix: done turns the pass gate off directly
(ton = NOR(closed, done), toff its inverse; the latch still takes done), and the done flop is a rising-edge
flop on sob, the inverted strobe_out. `signoff sim ... dqsgate` prints close_ps 288 / 402 / 209.

## dqs_gate: scratch bench stopped at a strobe breakpoint
Symptom: "timestep too small ... vddg#branch" at the first rising ramp of the second burst, with dqs_delay
as the load and the dqsgate deck's 10 ps largest step (scratch copy, tt; the first-cut cell did the same).
Cause: ngspice's step control at that PWL breakpoint, not the circuit (shifting the breakpoint by 1 ps or a
5 ps largest step both ran). Fix: the dqsgate bench now runs `tran 2p ... 0 5p`.

## clk_div: a flop and a buffer on the clock edge miss 100 ps; then the enables came late at ss
Symptom: the first cut took 382 / 534 / 277 ps from in to sclk into 100 fF. A second design with sclk
driven by one clocked stage (pull-up P1 gated by in, pull-down N1 gated by its inverse, each in series with
an enable) but with the enables decoded from a counter on in's rising edges settled 607 ps after the rising
edge at ss (scratch, /tmp), with the falling edge that uses them 625 ps after it. Cause: clock buffer, a
minimum flop's clock-to-output, the decode and the enable devices' wide gates in series within one half
period. Fix: the counter counts falling edges and its decode passes to the enables through two latches
transparent while in is high (clocked by nin), so the decode has more than a period and only the latch and
its driver sit in the high phase: enrb settles 265 / 372 ps after the rising edge at tt / ss (scratch).
`signoff sim ... clkdiv`: t_sclk_ps 84.1 / 121.0 / 58.3, t_sclk_fall_ps 94.9 / 136.1 / 68.4, align_ok 1.

## clk_div: bench PWL started at 1 V, and its edge counts compared floats
Symptom: the new clkdiv bench printed align_ok = 0 with t_sclk_ps 1335 at tt while sclk rose 8 times as
expected. Cause: `vector(n)` counts 0, 1, 2, ..., so the PWL's first point (pw[1], never written) was 1 V
and `in` started high and gave an extra falling edge, shifting every edge index by one (the first cut's
bench had the same start, harmless for a rising-edge count); then `nup ne 8` failed on a count formed as
mean x length (7.9999...). Fix: pw[0] and pw[1] set to 0, counts compared within 0.5. The fixed bench gives
align_ok = 1 for this cell and 0 for the first cut's cell (scratch, tt).

## lane: errors at tt and ss in the first all-transistor run (CI clone of 01da76b)
- Symptom: 3 errors in 256 bits at tt with a positive inner eye of 96 mV at the clock crossings; 138 at ss,
  all 32 words read and no edge missing; ff error-free with a 248 mV eye.
- Cause, tt: the dfe's first cut decides wrongly for inputs well clear of v_F (its late decisions, see the
  note above); the eye at the clock crossing does not show a decision that comes too late.
- Cause, ss: the strobe path at dqs_delay 0 and deskew 32 took 1981 ps against a target of 1753 ps, so the
  lane set deskew to code 11 (the clock then landed at 1744 ps); clk_div's first cut takes about 530 ps
  from the strobe to sclk at ss, and the 2:8's framing samples, about deskew's delay plus 100 ps after the
  strobe edge, then read sclk before it has risen (cells/deser2to8.sp, "Framing window"): words framed
  wrongly. At ss the strobe deck also lost edges at dqs_delay 96 and 127 (3 of 11 at 127), which the
  dqs_delay bench with the first-cut dqs_gate's driver did not show.
- Fix (under way, not in this run): the dfe's second pass; clk_div's second cut (under 100 ps to sclk);
  dqs_gate's second cut (88 ps at tt now); and dqs_delay's top codes at ss with the real strobe driver.

## dqs_gate: the pass gate lost its gain behind dqs_rx's second pass (back to a NAND)
Symptom: after dqs_rx's second pass landed (its output one 3/6 um inverter fed from an analog node), the
pass-gate dqs_gate gave the slowest path: from an ideal strobe at dqs_rx's input to dqs_delay's output
(scratch, tt) 572 / 555 ps rising / falling, against 573 / 566 for the first cut and 538 / 542 for a NAND
2.4/2.4 um and inverter 3/6 um. Cause: through the pass gate dqs_rx's inverter drives dqs_delay's 16 fF
input and the wire (22..31 fF in all), and its edge then comes 45 ps later; the gate's own 43 ps hid that.
The first fix had been chosen against the first dqs_rx (a 4/8 um output stage, 21.5 ps gate delay). A
stronger dqs_rx inverter (6/12 um, scratch) still left the pass gate at 557 / 559. Fix: NAND (NMOS 2.4 um
each, strobe PMOS 3 um) and inverter 3/6 um, the enable and the direct close by done kept; the bench now
also prints rx_to_gated_ps and rx_to_dly_ps, the edge timed from dqs_rx's input. `signoff sim ...
dqsgate`: gate_delay_ps 94 / 126 / 76 (tt / ss / ff), rx_to_dly_ps 548 / 714 / 444, gate_dcd_ps -1.9 /
-0.6 / -3.6, close_ps 347 / 480 / 256; the first cut in a scratch copy of the same tt run: 126, 579, -5.3,
499. The 40 ps for strobe_in to strobe_out is not met: two gates from this dqs_rx's edge take about 90 ps
at tt, and no sizing from 1.2 to 4.8 um moved the path to dqs_delay's output by more than 5 ps.

## clk_div: bench driver stronger than dqs_delay's output stage
Symptom: the clkdiv bench drove `in` with an 8/16 um inverter (dqs_delay's first-cut output stage), while
dqs_delay's second cut drives clk_out with 5/10 um; with this cell's 45 fF on it, in's 20-80% edge is
106 ps, not 80, and in-to-sclk 95 / 103 ps (rise / fall) at tt instead of 85 / 95 (scratch). Cause: the
bench was written against the older cell. Fix: the bench's driver is now 5/10 um from a 3/6 um stage (as
dqs_delay's sense and driver); sizes kept (P1 28 um or wider enables gained 3..4 ps for more load or power).

# Issue 7, 2026-12-20: the lane review's repairs, the model, the logic and the crossed corners

Failures met by each part of issue 7's work, written where each part was built (a helper session on its own
branch, merged by the lead); the figures name their runs. `## part:` headings below group them.

## part: the sampler pair's third pass, the offset bench and the L1 bench (branch h/dfe)

## dfe: the trim's fingers reached 18 mV; a capacitive trim replaces them (third pass, 1 of 4)
- Symptom: trim_range_mv 18 / 50 / 20 and trim_lsb_mv 3.95 / 1.95 / 3.95 (tt / ss / ff, second pass);
  signoff/pending dfe-contract.
- Cause: in the double tail a finger in parallel with an input device slows its own side through its
  source diffusion on the floating source more than its current speeds it ("dfe: the trim's sign turned
  over in the double tail"); the two effects nearly cancel and their balance moves with the corner.
- Fix: NMOS varactors (gate on x1 or x2, source and drain on a select line, 2^k of them for bit k) on the
  first stage's integrating nodes: the loaded side falls more slowly, so the threshold moves by
  (I / gm)(dC / C_x), with nothing on the amplifier's output. 0.15/0.27 um a unit. Result (dfe bench):
  trim_lsb_mv 2.38 / 2.52 / 2.59, trim_range_mv 62.7 / 57.4 / 68.6, trim_step_min_mv 2.35 / 1.82 / 2.35
  (tt / ss / ff): met (range >= 40, step <= 3). The fingers' gate load (up to 31 of them a side) left
  the amplifier's output.

## dfe: the trim's select lines kicked by x gave 8 mV at code 0 (third pass, 2 of 4)
- Symptom: scratch staircase (pair alone, stiff inputs, fb_en = 0) at tt with the first varactor trim:
  the clk_e latch balanced at -8.4 mV and the clk_o latch at +8.5 mV at code 0, and codes 1..31 stepped
  unevenly (4.3, 7, 10, 13 mV at 1, 2, 4, 8).
- Cause: each select line was a NAND output whose pull-up depended on the sign bit (one PMOS on for sign
  1, two for sign 0); x swings 1.2 V at each decision and kicks the line through the varactors' overlap,
  so the two sides' lines moved differently.
- Fix: each bit's line driven by an inverter scaled with the bit (0.3 um a unit) behind a NOR decode, and
  held by a PMOS decap of the varactor's size. Same staircase: 0.03 mV at code 0, steps of 3.8 mV a
  code evenly at 0.15/0.30 um (scratch, tt).

## dfe: the trim step does not scale with the varactor's area (third pass, 3 of 4)
- Symptom: scratch staircases: 0.15/0.30 um 3.8 mV a code, 0.15/0.35 um 3.1 mV, 0.15/0.31 um 2.75 mV
  (tt) and up to 2.9 mV at ff; 0.15/0.29 um 2.0..2.75 mV over corners with the 15 -> 16 step at ff at 2.75.
- Cause: the gate overlap and fringe, on in both states, carry a large part of a minimum-width device's
  capacitance; the step goes roughly as W (L - 0.22 um).
- Fix: 0.15/0.27 um, which leaves 0.4 mV of room under the 3 mV step at ff and 17 mV over the 40 mV range
  at ss (dfe bench figures above).

## dfe: at ss the dump is cut short by the clock (third pass, 4 of 4; not fixed)
- Symptom: with the flying-capacitor unit 1.5 times larger (12.6 -> 18.9 fF) step1_mv_w1 rose x1.5 at tt
  (26.5 -> 39.6 mV) and ff (23 -> 36 mV) but only 24 -> 26 mV at ss.
- Cause: at ss a decided 1 of 100 mV reaches dpd some 480..530 ps after the clock's edge (scratch probe:
  local clock 118 ps, x at 0.6 V 188 ps, p 248, o 308, a 352, dpb 448, dpd 528 ps), and the dump ends with
  the clock ~625 ps after the edge, so the flying capacitors move about 60% of their charge before the
  other latch's edge; the rest arrives during its aperture. Upsizing the local clock and the NAND3 took
  dpd 46 ps earlier but de 30 ps later (scratch), and was not kept.
- Fix: none in this pass. It is the decision time of docs/interfaces.md (250 ps at ss against 509 ps,
  dfe-contract); until it is met the step at ss reaches 26..152 mV (wt 1..7) at the next edge, and more
  (about 1.4 x at the other latch's aperture, scratch) as the dump ends.

## dfeamp: the last test bit missed its +30 mV margin (bench, first run)
- Symptom: `signoff sim ... dfeamp --corner tt`, first version: T4 (+30 mV right after a 0) read -15.6 mV
  of margin and decided 0, T3 -51 mV instead of -30 mV.
- Cause: the test bits' DQ levels were set from two runs with each test's margin linear in its own level
  alone; T3's level, moved from a full 0 to a marginal one, changed the amplifier's tail under T4 (and
  the decisions before T3 changed T3's start).
- Fix: a second setting pass from the margins of the run with the first levels (a Newton step with the
  same slopes); the bench then reads the run with those levels, and the clocks-held run for the kick.

## offset: ngspice took `$kb[pwl]` for an index of the variable kb (bench, first run)
- Symptom: every code searched to 31 (both latches decided 1 at every code) in a scratch run of the offset
  deck.
- Cause: `alter @Ve$kb[pwl]` expands `$kb[pwl]` as the variable kb indexed by "pwl", so no source changed.
- Fix: `set src = "@Ve{$kb}[pwl]"` then `alter $src = ...`.

## offset: 131 s of CPU a run (bench, first runs)
- Symptom: one sample took 84..131 s of CPU (scratch, tt, load 13..19 on 8 cores) against about 40 s.
- Cause: 30 transients, each with its own operating point (about 1.1..1.7 s with gmin stepping), a
  gallop that spent 4 transients a condition, and a part-5 search that began at the held code rather than
  where v_F puts the balance.
- Fix: windows of 8 codes bisected in 3 transients (extended only when the balance is at an edge), part
  5 starting from the expected v_F: 22 transients, 53 s of CPU under the same load. Still over 40 s on
  this machine; not lower without fewer parts.

## offset: 13 of 30 samples over 12 mV at tt, most with the port on the legs (not fixed)
- Symptom: `signoff sim signoff/coir.toml offset --corner tt --samples 30` (2026-12-20, 14:58..15:36):
  residual_mv 4.76..30.0 mV, 13 samples over 12 mV; by part, samples over 12 mV and the largest: legs at
  their running common mode (res_cm_mv) 12, 30.0 mV; -40 C (res_cold_mv) 4, 14.3; supply up 1, 14.3; first
  preamble decision (res_preamble_mv) 2, 14.3; 105 C 0, 11.9; supply down 0, 11.9. before_mv 9.5..59.5 mV
  (held codes -23..24, sigma about 10 codes).
- Cause (as far as read): the code is searched with fb_en = 0, the port tied to vss through 30 ohm; in
  use the port sits on the legs (0.92 pF each, at rest at the first preamble decision and some 95 mV up
  at the aperture when running). Each decision's x-node charge then lifts the legs during the decision,
  each side by its own charge, so the latch's mismatch acts through a different source impedance and
  level than when it was trimmed: the offset moves by up to some 15 mV in samples with small codes (6:
  code 1, 16.2 mV) and more with large ones (11: code 22, 30 mV). The capacitive trim's step goes as
  I / gm, so a large code also moves with temperature (14.3 mV at -40 C for codes 17 and -23). The
  part-5 test decision follows decisions forced with codes -31 / +31, which a running lane does not
  make, so part of res_cm_mv may be that history; not separated yet.
- Fix (proposed, not made: the cell was frozen at 16:05 for the lane): search the trim with the port on
  the legs and the latches running, as they run in the lane: wt = 0 opening the dump paths but leaving the
  port on the legs (fb_en alone choosing the port), and the search made with fb_en = 1, wt = 0, cal = 1, so
  that the legs sit at their running common mode while each latch decides (R7 still holds: nothing is
  dumped); and a smaller raw offset (sigma about 24 mV at the sampler input now, the trim's range 57..69
  mV) so that the codes, and what temperature does to them, stay small.

## part: word framing on the bit's own clocks and the deskew bench's loads (branch h/framing)

## deser bench: the deck did not test the 2:8 as the lane wires it
- Symptom: the deser bench passed at tt, ss and ff with the 2:8's clk_e driven by deskew's clk_e (the
  strobe's rising edge), an ideal sclk with no divider delay, and 30 fF lumps for the samplers' clocks.
- Cause: the deck predates the one-UI-earlier strobe edge. cells/dq_bit.sp wires deskew's complement output
  to the samplers' and the 2:8's clk_e, so in the lane the 2:8's clk_e rests high in the gap (its idle
  clear, charged on clk_e's high phases, never fired there), and sclk comes from clk_div 65..138 ps late.
- Fix: benches/deser2to8/deser.sp, written by gen_deser.py: deskew, one dfe and the 2:8 wired as dq_bit
  wires them; clk_in through dqs_delay's output stages into the lane's clk_out load; sclk from the real
  clk_div with the logic's rst (released 2, 6 and 9 ns before r1, raised 1 ns after the postamble); prints
  frame_ok_d0, frame_ok_d63, misframed_d0, misframed_d63, words_bad_d0, words_bad_d63 beside R11's and case
  2's figures. The 2:8's first cut in that deck (`python3 benches/deser2to8/gen_deser.py --sclk`), scratch,
  ss, 16:26: frame_ok 1 / 1, misframed 0 / 0, q_stable_min_ns 4.22, deskew 0.346..1.042 ns (real loads);
  least distance from a framing sample to the sd edge before it 321 ps (code 0), to the edge after it
  211 ps (code 63): 321 + 211 + the 696 ps range fill the 1.25 ns period.

## deser bench: do shifted one strobe period by the deck's own delay measurement
- Symptom: the new deck's first runs read every word wrong at tt and ss, first and second 2:8 alike: even
  bits right, odd bits each one strobe period late (0x96 read as 0x87).
- Cause: the deck measured clk_o's delay from clk_in's third rising edge to clk_o's fourth; clk_o follows
  clk_in and rests low, so the third is the matching edge, and do was placed 1.25 ns late.
- Fix: rise=3 for both. The deck now also compares each word with the sent stream two bits early and late,
  so a deck error (every word bad, none misframed) reads differently from a framing slip.
- Run: scratch, tt and ss, 14:22; the runs below.

## deser2to8: framing sampled sclk, so its window was what the deskew range left (L5)
- Symptom (design-review.md, L5): at ss with clk_div's first cut (530 ps) every burst framed one strobe
  period late. With clk_div's second cut (137 ps at ss) and the real loads the first cut frames right at
  codes 0 and 63 (above, 211 ps left at code 63), but only inside what the deskew range (696 ps at ss,
  real loads) leaves of the 1.25 ns period: a longer range (L3's reach of 1 UI and drift), a slower divider
  or a slower 2:8 clock buffer takes it away, and the framing then depends on the deskew code.
- Cause: the framing flops sampled sclk, made from the strobe before deskew, on the bit's deskewed clock:
  where the sample falls in sclk's period moves with the deskew code and the corner.
- Fix: the 2:8 counts its own clk_e edges. A Johnson counter (P <- not Q, Q <- P) with R, S shifting Q,
  held at 0100 by a release flop while rst is high, released on the burst's first clk_o rising edge (r1),
  leaves 0100 on f1 and reads the word states 1001, 1100, 0110, 0011 after f2..f5 and every four edges
  after; G5 also needs R, so the held state opens no gate. The framing flops reset master and slave
  (NAND/NOR stages), since clk_e, so cf, rests high in the gap. The idle clear (act, a 0.15/10 um NMOS,
  four cmim) went. Port: `sclk` replaced by `rst`, the logic's reset that clk_div takes; dq_bit passes it.
- Run: `signoff sim signoff/coir.toml deser --corner tt|ss|ff`: frame_ok_d0 and frame_ok_d63 1 / 1 / 1,
  misframed 0, words_ok 16 of 16, last_word_ok 1 / 1 / 1, q_stable_min_ns 4.453 / 4.220 / 4.609, release_ns
  0.565 / 0.538 / 0.586, wr_margin_ns 4.05 / 3.88 / 4.15, wr_setup_ns 0.242 / 0.366 / 0.159, deskew
  0.248..0.735 / 0.346..1.042 / 0.183..0.528 ns, clk_div 94 / 137 / 65 ps, idd_ua 126 / 116 / 140.

## deskew bench: 50 fF lumps where the samplers are; 70 minutes a corner with them
- Symptom (design-review.md, L2): the deskew bench loaded each output with 50 fF. With a real dfe and 2:8
  in their place the first deck (64 runs of 7 ns, each from its own operating point) ran about 70 s a code
  at tt and signoff stopped the ss run at its 30 minute limit after 25 codes.
- Cause: the dfe's and 2:8's ~450 transistors and their fast inner nodes make every time point about ten
  times dearer than the deskew alone (4 s a code before); the transient, not the operating point (7 s),
  is the cost.
- Fix: the real loads wired as dq_bit wires them (deskew's clk_o on the dfe's and 2:8's clk_e), on their
  own supplies; one 240 ns transient steps the code every three periods while clk_in is low and reads each
  code in its third period; eight short runs (codes 0, 15, 16, 31, 32, 47, 48, 63) give first_ps;
  minutes = 90. Scratch check at tt, codes 0..3: steps 7.2..7.9 ps, delay at code 0 200.16 ps, the same as
  the per-code runs (200.155).
- Run: `signoff sim signoff/coir.toml deskew --corner ff --out build/sig_deskew_ff`: step_ps 26.4, range_ps
  357.7, monotonic 1, step_min_ps 3.9, skew_eo_ps 4.89, delay_min_ps 150.0, rise_ps 36.7, fall_ps 30.9,
  dcd_ps 7.7, idd_ua 384, first_ps 0.27 (the second cut's header, 50 fF: 26.0, 358, 153 ps at code 0). The
  real loads are lighter than the 50 fF lumps (code-0 delay 200 against 206 ps at tt, scratch): L2's 68 fF a
  latch was the first-cut StrongARM's 16 um tails; the double-tail latch's clock drives a 3/6 um inverter
  and the precharge PMOS. ss (`... deskew --corner ss --out build/sig_deskew_ss`, 16:21): step_ps 39.6
  (row deskew_step_slow missed, <= 30), range_ps 715.4, monotonic 0, step_min_ps -16, skew_eo_ps 8.2,
  delay_min_ps 274.5, rise_ps 63.2, fall_ps 54.4, dcd_ps 35.4, idd_ua 325, first_ps 8.4 (the second cut's
  header, 50 fF, per-code runs: step 13.7, range 716, dcd 7.7, code 0 284 ps). Not yet separated: a real
  effect of the loads at ss or of the stepped scan (each code meets another pattern of the dfe's decisions,
  so a data-dependent clock load shows as step noise; the per-code runs all saw the same pattern). See
  "Open" below.

## deskew bench: the scan ended before code 63's last output edge at ss
- Symptom: the first ss run of the stepped scan failed: the measures of code 63's falling edges found
  nothing ("out of interval").
- Cause: the scan stopped 0.2 ns after code 63's third rising edge's period; at ss the falling output edge
  comes about 1.04 ns after clk_in falls, past the end.
- Fix: the scan runs 1.6 ns past it. ff was not affected (0.53 ns).
- Run: `signoff sim signoff/coir.toml deskew --corner ss --out build/sig_deskew_ss`, 16:15 (failed), rerun
  16:21.

## part: the strobe path's reach and supply step (branch h/strobe; its dqs_delay third cut and rx_bias are held back from this landing, see strobe-reach in signoff/pending)

## dqs_delay: its bench's flat bias hid the line's spread over the corners
- Symptom: the second cut's own bench gave a range of 564 / 590 / 505 ps (tt / ss / ff, ss/ff 1.17), but
  in the lane the same line spanned 563 / about 780 (to code 64: 393) / 450 ps (run lane_d, ss/ff about 1.75).
- Cause: benches/dqs_delay fed the cell a flat 20 uA; the cell's real bias, rx_bias.ibias_dly =
  (2/3) vdd / R_DL, is 17.0 / 20.05 / 23.7 uA at ss / tt / ff (rppd +-10 % and vdd +-5 % in the same
  direction as cmim's +-10 %), so the line's reach spread as rppd x cmim x 1, about 1.5, on top of the
  transistors. Scratch, dqs_delay with rx_bias at codes 0 / 64 / 127: range 563 / 680 (code 127 broken) / 447 ps.
- Fix: the bench now instantiates rx_bias (benches/dqs_delay/dqs_delay.sp, Force), and ibias_dly is a
  Vgs/R current that is flat over process (below).
- Run: scratch build/scr/dly3.tpl at tt, ss, ff, 2026-12-20; `signoff sim signoff/coir.toml dqsdelay`.

## dqs_delay: two nodes cannot carry one UI of reach at ss
- Symptom: the lane's strobe deck lost edges at dqs_delay 96 and 127 at ss (run lane_d); with the real bias
  the second cut's code-127 first edge after idle came two periods late at ss (scratch: 3711 ps).
- Cause: each node at code 127 ramped, sensed and finished within the 625 ps half period only just at
  ss with a flat 20 uA; with 17 uA (the real ss bias) or with more range it no longer finishes, the next
  edge starts from an unfinished swing and the first edge after idle is lost.
- Fix: four starved stages (two anti-phase pairs) with the units spread over four nodes, sources x12 /
  x23.5; at x11 / x21.5 the ss code-127 first edge was still lost with the new bias (scratch v4a), x12
  finishes (scratch v4h, v4m).
- Run: scratch build/scr/dly3.tpl, variants v4a, v4g, v4h, v4i, v4j, v4m at ss, 2026-12-20.

## dqs_delay: a constant-gm (PTAT) bias would trade the spread for drift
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

## dqs_delay: the duty cycle at ss, code 127 follows the snaps' split
- Symptom: with the second cut's snaps (5/3.5 and 9/1.5 um) on four stages the duty cycle moved +21 ps at
  ss, code 127; equal snaps (7/2.5 um) -36 ps; 6/3 and 8/2 um -17 ps.
- Cause: at ss, code 127 a node still finishes its swing after the sense trips; what is left of each
  swing when the next edge comes differs between the rising and falling ramps by the snaps' N/P split.
- Fix: 5.5/3.25 um (S1, S3) and 8.5/1.75 um (S2, S4): 0 ps at ss, code 127 (scratch v4m).
- Run: scratch build/scr/dly3.tpl at ss, 2026-12-20.

## strobe path: the four-stage line swallows the preamble's first pulse at ss, code 127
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

## strobe deck: no operating point at tt, -40 C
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

## strobe deck: an isolated DQ bit does not cross before the DFE; the front end's .op at -40 C
- Symptom: the first strobe deck stopped at tt: "dq_nom: transition 14 has 0 crossings near its expected
  time"; at -40 C its VREF operating point ran for minutes (gmin and source stepping failed, transient op).
- Cause: through this channel the amplifier's output for a lone bit does not reach the middle before the
  DFE cancels the tail; the lane's front-end .op at -40 C falls back to a slow transient.
- Fix: benches/strobe/strobe.py reads the amplifier's two levels from plateaus of 16 bits and times the
  crossings of the middle after runs of eight, with no operating-point run.
- Run: `signoff sim signoff/coir.toml strobe --corner tt`, 2026-12-20.

## part: the lane bench's figures (branch h/lane)

## lane: the model's eye is 25 % over the transistors' eye read at the aperture
- Symptom: run2 at tt printed model_eye_height_mv 250.9 against eye_height_mv 200.0 (the port at the
  clock's crossing plus the 90 ps aperture): eye_height_error_pct 25.5 %, over the 20 % of the row
  model_agreement. Against the decisions' eye (220 mV) the model is 14 % over; against the clock-crossing
  reading (149.7 mV) 68 %. In run1 (3 bursts, tau 7, wt 4) the three were 250.9 / 197.9 / 250 mV (the
  decision scan's 0 side bracketed to 20 mV only).
- Cause: not established. The model (model.link.eye_for_bursts on this run's figures) takes the pulse
  from the front deck, whose samplers' clocks are held: 33 fF a side against 48 fF running (front_text's
  docstring), a faster pole, so a larger pulse and a smaller tail than the running lane's; it takes v_F as
  the recursion with the running w and rho, and no kick. Which of these makes the 50 mV is not measured.
  The folded waveforms (docs/plots/lane-eye-tt.png) show (inp - inn) moving by tens of mV within
  100 ps of the instant: the lowest 1s are the first bits of bursts, still rising, and the 0s lift by
  15..22 mV about 50 ps after their clock's crossing (the latches' kick), so a single reading depends on
  the instant chosen.
- Fix: none here (the model and the circuit are not this bench's). Next tests: the model on the lane's own
  running pulse (the pulse read from the lane's waveforms, or the front deck with running clocks), and the
  decision scan against a reading at a few instants about the aperture.

## lane: the decision scan's first search did not bracket the 0 side
- Symptom: run1's scan tried offsets about the port reading's margins (-30, -10, +10, +30 mV); every offset
  down passed (up to 154.8 mV), and the second round, stepping out by 20, 40, 80 and 160 mV, bracketed the
  threshold only to 20 mV (154.8 right, 174.8 wrong): eye_decision_step_mv = 20.
- Cause: the port reading understated the 0 side by more than 30 mV in that run, and the second round's
  steps were too coarse.
- Fix: steps out of 10, 20, 30 and 45 mV, a third round, and a bracket split in five until it is under
  5 mV (measure_decisions). run2 bracketed both sides in two rounds: up 57.6 right / 61.6 wrong, down
  162.3 right / 166.3 wrong.

## lane: the decision scan took 12 minutes at tt with two decks of four copies
- Symptom: run1's two rounds took 12 minutes of wall time with two jobs (753 CPU s); the deck over the
  first part's raw took 5.8 minutes against 2.75 for the second part's.
- Cause: a deck of four copies runs on one core, and the recorded waveforms carry every time point of the
  whole lane's transient (each a PWL breakpoint); the first part's raw had about twice as many points a
  nanosecond.
- Fix: decks of two copies, the longest first, spread over COIR_LANE_JOBS; only directions whose bracket is
  wider than 5 mV run another round. run2 (the worst 1 in the BL32 burst): 905 CPU s, 12 minutes with two
  jobs (15:22..15:34); with the lead's three jobs about 8 minutes at tt; ss is slower (not run here).

## lane: eye_decision_centre_mv printed with the wrong sign
- Symptom: run2 printed eye_decision_centre_mv = +52.35 where the eye from the decisions spans -162.3 ..
  +57.6 mV about the threshold, and eye_centre_mv was -40.4.
- Cause: the centre was written (down - up) / 2.
- Fix: (up - down) / 2 (commit bd67bff); run3 printed -29.81 against eye_centre_mv -25.81. The committed plot takes run2's figures
  with the sign corrected by hand in a copy of its log (build/, not committed).

## lane: a CPU second a bit is nine
- Symptom: tool-notes.md says a lane costs about a CPU second a bit; run2's transients took 8.82 CPU s a
  bit (2258 s for 256 bits), run1's 7.8.
- Cause: the figure now comes from the ngspice processes' own resource usage (os.wait4), where the older
  one was an estimate; each part also simulates 12 ns before its first burst and the gaps.
- Fix: none needed; the tool note should read about 9 CPU s a bit at tt (the lead's file).

## lane: a 0.5 mV change of the clock-crossing eye with the supplies split
- Symptom: eye_height_clk_mv was 135.6 mV in run1, where base (same schedule and codes on cells/lane.sp with
  four supply sources) printed 135.1 mV as eye_height_mv; errors 0 and energy 2.632 pJ/bit in both.
- Cause: lane_pwr has the same devices and nets, each leaf block on its own ideal source; the matrix and its
  ordering under KLU differ, and the time steps with them: numerical, not the circuit. run2's 149.7 mV
  against lane_d's 149.9 mV is the same.
- Fix: none; noted so that a reader comparing runs does not look for one.

## part: the model and the budget bench (branch h/model)

## budget: the strobe path moves 100..170 ps for a 5% supply step (L4 measured)
- Symptom: the budget's timing margin is 0.131 UI at tt and 0.065 UI at ss against 0.15 UI, with every eye
  edge 230..239 ps from the placed strobe; the supply item alone is 124 ps (tt) and 170 ps (ss) a side.
- Measured (benches/budget/measure.py, measure_supply: lane.measure_strobe at one dqs_delay code and deskew
  32, and lane.measure_pulse, at VDD x 1.05 and x 0.95 of the corner's): the strobe path's DRAM-edge-to-clk_e
  delay at tt, code 25: 1701 ps, 1601 ps at +5%, 1828 ps at -5%; at ss, code 0: 1971 / 1833 / 2151 ps. The DQ
  path's pulse edge moves 2..10 ps. Strobe less DQ: up -98 / -132 ps, down +123 / +170 ps (tt / ss), against
  the 20 ps item of architecture.md ("Budgets") and the review's 60 ps estimate (design-review.md, L4).
- Cause: some 1.6..2 ns of CMOS gates (dqs_rx's output stages, dqs_gate, dqs_delay's starved stages, clk
  buffers, deskew) on the bare VDD; a delay of CMOS gates moves about 1:1 with the relative supply change
  times its length (6..9% of 1.7..2 ns here).
- Fix: not this helper's (strobe path): L4's regulated or replica-biased strobe supply, supply-compensated
  stages, or a shorter path. The budget keeps the item as measured.

## lane: measure_deskew steps the code while the measured edge is in flight
- Symptom: the deskew curve of lane.measure_deskew at ss alternates by -19..+43 ps a code above code 40
  (budget runs of 14:33 UTC, ss), where the deskew bench's largest step is 13.7 ps; the budget's deskew item
  (half the largest step) read 21.6 ps at ss.
- Cause: the code steps 0.3 ns before each two-period segment, which is 0.325 ns after the edge measured in
  the segment before; the deskew takes 150..1000 ps, so the next code's loads switch while that edge is still
  in flight (worst at ss, where the delay is longest).
- Fix: benches/budget/measure.py measure_deskew: three-period segments, the code stepped 0.6 ns before each
  (at least 1.2 ns after the last measured edge, 2.5 ns before the next); at ss the largest step is then
  14.7 ps and the item 7.3 ps (budget run of 15:04 UTC, ss). The lane's own function is the lane helper's
  to change (its dsk code choice at ss reads the same curve).

## budget: a bookkeeping fault stopped the first ss run
- Symptom: `budget ss: the command of bench budget exited with 1: TypeError: keywords must be strings`.
- Cause: the strobe's two transients' results (dicts keyed by integer dqs_delay codes) were merged with
  `dict(a, **b)`, which needs string keys.
- Fix: `{**a, **b}` (commit after 77a83dc); a fake-function dry run of measure_all checks the bookkeeping.

## part: the logic and its bench (branch h/logic)

- **logic, track: a data read sampled with a tracking probe's deskew offsets.** Symptom: in the case `track`
  (stand-in strobe drifting 3 ps a step), two whole data reads came back wrong (drift 21 and 66 ps), every
  bit of every word, while the codes check around each burst passed. Cause: between two probes of a slot the
  track sat in T_REQ with its probe offsets applied to dsk, the arbiter served the waiting data read first,
  and the data burst went out with the offsets (up to half the trained eye). Fix: a waiting or running data
  read goes before a probe (T_SET waits), but a probe once requested goes before data, and the offsets apply
  from T_REQ to the probe's end only (rtl/track.sv, rtl/coir_byte.sv's arbiter). Run: `python3 tb/run.py
  --cases track,back_to_back`, 0 failures in 6904 checks after the fix.
- **logic, track: code moves while a burst was in flight.** Cause: the move was made in the cycle the slot's
  last probe ended, and a data burst could already have been granted. Fix: T_MOVE waits for no burst in
  flight (a move lands before the next command's preamble at the earliest).
- **logic, seq: a time-out changed cal and fb_en while a calibration burst passed.** Symptom: the bench's check
  "codes unchanged while the burst passed" failed once in the case `timeouts` (step 1 forced to time out).
  Cause: S_FAIL restored cal = 0, fb_en = 1 at once. Fix: S_FAIL waits until no burst is in flight.
- **logic, idle: a wake that met a periodic tracking slot released data after one slot.** Symptom: the case
  `wake`'s long idle (tracking off for 120 us) released data with track.agree = 0. Cause: turning tracking on
  while idle started a periodic slot at once (its interval had passed); the controller's exit during that
  slot went straight to ready; and track forgot its last estimate whenever idle powered the byte down, so a
  periodic slot could never agree with the one before it and never moved a code. Fix: a periodic slot that
  ends after the exit counts as the wake's first slot and the wake runs slots until two of its own agree;
  track keeps its last estimate across idle and forgets it only in training (hist_clr). Run: case `wake`,
  0 failures in 4683 checks; 4 slots, 245 wclk to the first word after that long idle.
- **logic, seq: a deskew pass width of 64 codes read 0.** Symptom: a tracking slot's diagnostic showed bit 4's
  trained width 0 (probes at its centre). Cause: the 7-bit run length stored in a 6-bit width. Fix: 64 reads 63.
- **logic, L3: a trained slip of +-1 loses a bit at every burst's end.** Symptom: training against the tt
  figures with the strobe path 500 ps longer (a diagnostic, COIR_FIG=build/tt_shift500.json) passed with
  slip -1 on every bit, and 96 bits of 12 data reads came back flagged lost (rd_lost). Cause: the 2:8 frames 16
  decisions from f2 (docs/interfaces.md); with slip -1 bit 0 is taken on r2 (a preamble edge no word holds),
  with slip +1 bit 15 on f10 (no word either). The rotation aligns the stream but cannot make that decision.
  Fix in seq (partial): the coarse step prefers an eye with every slip 0, trying the deskews at 32, 8 and 56
  (deskew range as byte delay) before a slipped eye; +300 ps then trains at slip 0 (dly 15, deskew base 8),
  +500 ps still slips (no slip-0 eye within dqs_delay's 563 ps and the deskew's 498 ps at tt). The rest
  belongs to the strobe path or the framing: a dqs_delay reach of one UI plus drift *and* the framing edge
  chosen by the logic (clk_div's count started one edge earlier or later, a code), or a DLL-referenced delay.
  The case `train` counts lost bits as failures, so a corner that trains slipped shows it.
- Bench (tb/byte_env.py), not design: lanes written in the same time step overwrote each other's q and wr
  (read-modify-write of the vector); q and wr are now written whole from shadows. A read's grant was sampled
  after the clock edge and the request was granted twice; the grant is now sampled before the edge.

## part: the crossed corners, issue 5 (branch h/crossed)

## vref_ladder: the decap lost its depth at the slow, cold crossing (issue 5)
- Symptom: the kick from eight amplifier inputs switching together was 2.60 mV at ss_cold against the
  2 mV of architecture.md (vref_ladder, R12); 0.96 / 1.17 / 1.41 mV at ff_hot_lo / ss_bcs / ff_wcs, 1.34 mV
  at tt. The row review_r12_vref_kick (<= 3.5 mV) held. Run: `signoff sim signoff/crossed.toml vref
  --corner ss_cold`, 2026-12-20 13:54 UTC, commit 9a9cadd.
- Cause: the decap's NMOS part (gate on VREF, 0.17 V at code 25 with VDDQ 0.57 V) sits in depletion. A
  scratch deck (ac at 100 MHz, 20u x 10u device) gave 0.96 fF/um2 at ss and -40 C against 2.7 at tt,
  3.2 at ss and 105 C, 2.3 at ff and -40 C; with the MIM (1.5..1.66 fF/um2 everywhere) the node had about
  11 pF at ss_cold against 19 at tt. The first cut's decap was sized at the locked corners only.
- Fix: the decap grew by half (NMOS m = 22 -> 34, MIM 66u square -> two of 58u square over the same
  6800 um2): 1.72 mV at ss_cold. That alone slowed a code change (0 -> 60) past the bench's 3 us at tt
  (settle_mid_ns not found), so both strings' resistances were halved (every rppd m=2, every switch twice
  the fingers, the foot switch 200 um), which keeps every ratio and the codes' voltages exactly. Result,
  `signoff sim signoff/crossed.toml vref --corner C`, commit 2007071: kick 0.87 / 0.73 / 0.93 mV at
  tt / ss / ff, 1.68 / 0.62 / 0.75 / 0.91 mV at ss_cold / ff_hot_lo / ss_bcs / ff_wcs; code 0 -> 60
  settles in 1.78 / 2.06 / 1.65 us (tt / ss / ff; the first cut took 2.3 us at tt); VREF 100.0..300.0 mV
  at tt, largest step 3.20 mV, monotonic everywhere. Cost: 63.5 uA from VDDQ at tt (31.7 before), 19 uW
  more, about 0.012 pJ/bit; disabled leakage 1.19 uA at ff_hot_lo (0.64 before), from the wider foot.
  A decap tied to vdd (denser, in inversion) was not taken: it would put the supply's noise on VREF, which
  the ground-referenced DQ does not share.

## rx_amp bench: no operating point with the held latch at ss, -40 C (issue 5)
- Symptom: `signoff sim signoff/crossed.toml amp --corner ss_cold` (2026-12-20, started about 13:57 UTC,
  commit 9a9cadd):
  "Dynamic gmin stepping failed ... source stepping failed ... Transient op failed, timestep too small";
  every figure empty, the run still busy after 14 minutes (stopped). The same deck ran at tt, ss, ff and
  the three other crossings.
- Cause: X1's dfe is held with clk_e high (its latch evaluating) for the ac runs. In that DC state the
  bootstrapped tail gates g1, g2 (behind their Cb) and the first stage's x and floating source nodes have
  no DC path, and the second stage has no input difference (x1 = x2 = s), so its balanced point is the
  one to find. Scratch ops printed g1 about 0.2 mV and x1 = x2 = s1 = 82 / 62 mV at tt / ss. With the
  clocks running (X6) or with the amplifiers alone the operating point converged at ss_cold at once.
  A .nodeset on the latch's nodes (or on the amplifier's outputs) crashed this ngspice (exit -11): a tool
  trap for tool-notes.md.
- Fix: `.option rshunt=1e12` in benches/rx_amp/amp.sp (1 Tohm from every node to ground): the op is found
  in seconds at ss_cold; the held latch's floating nodes then sit at about 0.2 V (x = s, tails off), as
  before within tens of mV. Proven (commit 2007071 and after): tt vcm_out_v 0.776 V, gain 8.03 dB, bw 374
  MHz held, 306 running, cload_dfe 32.9 fF; ss 0.761 / 7.33 / 326 / 269; ff 0.791 / 8.42 / 432 / 348: the
  cell header's figures to the last digit. ss_cold: vcm 0.727..0.751 V, bw_run 266 MHz (R1 and the pole
  met). The bench also takes the bias current as a parameter (`--at ib=13.07u`): on the 13.07 uA that
  rx_bias gives at ss_cold (bias bench, i_amp_ua) the amplifier keeps vcm 0.752..0.765 V, gain 7.63 dB
  (9.40 on an ideal 20 uA), bw_run 267 MHz. On rx_bias's current at the other crossings (27.38 / 25.92 /
  15.88 uA at ff_hot_lo / ss_bcs / ff_wcs): vcm 0.721..0.783 V, gain 7.44 / 6.48 / 9.13 dB, bw_run 345 /
  345 / 272 MHz. The gain's spread (6.5..9.1 dB, against 7.3..8.4 at tt / ss / ff on 20 uA) has no bar of
  its own; whether ss_bcs's 6.5 dB keeps the eye is the lane's and the budget's to show (not run here).
  The amp runs at ff_hot_lo, ss_bcs and ff_wcs before and after the rshunt line agree to the last digit.

## pad_rx at the crossings (no change)
- 57.4..64.7 ohm and 196.0..203.4 fF at the four crossings, inside the locked corners' 53.65..67.95 ohm;
  the capacitance lies up to 0.7 fF outside tt..ff's 196.3..202.8 fF (passives and diodes crossed), within
  2% of 200 fF. architecture.md writes no tolerance; listed, not mended.

## crossed corners: failures in blocks owned by other parts (listed, not mended)

Figures from `signoff sim signoff/crossed.toml BENCH --corner C`, 2026-12-20, cells of commit 9a9cadd (the
runs' logs name their commit); each is in docs/crossed-corners.md with its run.
- dqs_delay, ss_cold (the block stops working properly): not monotonic (smallest step -23.2 ps), largest
  step 18.6 ps (bar 8 at ss), duty-cycle change over the codes 275 ps (bench's bar 10), the first edge after
  idle 1497 ps off the steady delay at some code; code-0 delay 443 ps, range 508 ps. Met at ff_hot_lo,
  ss_bcs and ff_wcs (largest step 4.2 / 5.2 / 5.6 ps). Supply step at code 64: -54.8 ps at ss_cold, -47.7
  at ss_bcs (L4, for the budget).
- deskew: largest step 36.98 ps at ff_hot_lo and 40.08 ps at ss_bcs against the 30 ps of the locked row
  deskew_step_slow (bound at ss in the locked file, 13.7 ps there); not monotonic at ss_cold (smallest step
  -5.38 ps). Range >= 320 ps everywhere (371.8 ps at ff_wcs the least).
- dqs_rx: review_r5_spacing (<= 10 ps) missed at ss_cold, 13.69 ps, and at ss_bcs, 10.52 ps (tt / ss / ff
  6.7 / 8.2 / 4.1); pad to out 224 ps at ss_cold (171 at ss). The deck's bandwidth measure (f3: the first
  stage's -3 dB point in an ac sweep to 50 GHz) found no point at ff_hot_lo and ss_bcs, so bw_mhz was not
  printed and signoff voided the runs; their other figures are read from the runs' ngspice logs.
- dfe (pending dfe-contract, already listed at tt / ss / ff): decision for 20 mV 524 / 318 / 511 / 256 ps
  at ss_cold / ff_hot_lo / ss_bcs / ff_wcs (bar 250); trim range 30.3 mV at ss_cold and 13.7 mV at ff_wcs
  (bar 40); largest trim step 3.39 mV at ff_hot_lo (bar 3). R2 and R7 rows met at every crossing.
- The strobe path at ss_cold is longer than at the locked ss: dqs_rx input to dqs_delay output 787 ps in the
  dqsgate bench (714 at ss), dqs_rx 224 ps (171). The strobe reach (pending strobe-reach, L3) is worst at
  the slow, cold crossing, not at the locked ss.
- Met at every crossing: rx_bias (settling 35..39 ns, outputs off with en = 0; ibias_amp 13.1..27.4 uA,
  constant-gm; ibias_dly 17.3..21.0 uA), dqs_gate (no false edge, 11 and 19 edges, closes low; strobe_in to
  strobe_out 148 ps at ss_cold), clk_div (align_ok 1, in to sclk 80..138 ps), deser2to8 (24 of 24 words,
  last word written, q stable 4.21 ns at least (ss_cold), wr 0.64 ns or wider, 3.89 ns or more before q moves).

## part: the lead's merge of issue 7's parts (2026-12-20)

## model: the byte model held the pulse's last sample for every older bit
- Symptom: the logic bench (`signoff sim ... logic`, branch h/logic) failed 8 checks: after training at ss,
  single-bit errors in the last words of 64-bit reads, and every 256-bit tracking probe at tt failing on both
  sides; the model alone gave 43..55 errors a bit in 256-bit PRBS7 bursts at trained codes.
- Cause: model/byte.py interpolated the pulse with its last sample (about 4 mV at 10 ns) held beyond the
  record, so every bit older than 10 ns added it again; link.p_at did the same.
- Fix: the tail beyond the record is carried as an exponential fitted to the record's last 2 ns
  (link.tail_tau, about 5.6 ns; byte.py calls link.p_at). The logic bench then gave 0 failures in 66194 checks
  (`signoff sim ... logic --corner tt` on the merge, 2026-12-20, and the CI run of ff12354).

## lane: the 2:8's reset tied to sclk after the 2:8's port changed
- Symptom: after the merge, cells/lane.sp still passed `sclk` in the dq_bit port where the 2:8 now takes the
  logic's `rst` (found by reading the merge, before any run; the port count is the same, so ngspice would not
  have complained).
- Cause: the 2:8's framing input changed from sclk to rst (L5) in cells/dq_bit.sp; cells/lane.sp belonged to
  another part of the work.
- Fix: cells/lane.sp passes rst; benches/strobe/strobe.py's 2:8 load takes rst too. The lane then made 0
  errors in 256 bits at tt, ss and ff (CI run of ff12354).

## lane: the third-cut dqs_delay moves the strobe path beyond the lane's placement
- Symptom: the strobe part's third cut (branch h/strobe) makes the path from the DRAM's edge 1862 / 2301 /
  1569 ps at code 0 (tt / ss / ff, `signoff sim ... strobe`, branch h/strobe) against 1584 / 1971 / 1334 ps for
  the second cut, while the lane places each bit on the edge sent one UI before it, at 1650..1683 ps.
- Cause: four starved stages add about 280..330 ps at code 0; the reach it buys (812 / 957 / 650 ps) is meant
  to be used with training choosing the edge (L3), which the lane does not do yet (its codes are chosen in
  Python, signoff/pending training-in-loop).
- Fix: none in this landing: the third cut and its rx_bias stay on branch h/strobe, and the second cut stays
  in cells/ until the lane runs on the RTL's trained codes with the bit and word slip.

## lane: a solver's note split a VREF value (the budget stopped at ss in CI)
- Symptom: in the CI run of ff12354 the budget bench stopped at ss: "lane_vref: no value for vref_24"; the
  lane at ss, running the same function, read all 64 values.
- Cause: the VREF ladder's second cut (issue 5) needs gmin stepping at some codes at ss; ngspice's note about
  it goes to stderr unbuffered, and landed inside the line "vref_24 = 0.167426", still in stdout's buffer.
- Fix: measure_vref (benches/lane/lane.py) runs every operating point first and echoes the 64 values after
  the last one. `signoff sim signoff/coir.toml budget --corner ss` then ran: voltage_margin 173.5 mV,
  timing_margin 0.058 UI, eye_width 0.749 UI (2026-12-20).


# Issue 7, second landing, 2026-12-20 (evening): training in the loop, L6's second attempt, CI's time

Failures met by each part of this landing, written where each part was built (a helper session on its
own branch, merged by the lead); the figures name their runs.

## part: training in the loop: the lane on the RTL's trained codes (branch s2/train)

## lane: on trained codes the transistors' eye is a third under the model's (model_agreement 55 / 83 / 55 %)
- Symptom: the lane on RTL-trained codes: eye_height_mv 166.0 / 75.12 / 186.7 at tt / ss / ff against
  model_eye_height_mv 257.8 / 137.7 / 288.7; eye_height_error_pct 55.25 / 83.36 / 54.63 (row
  model_agreement, at most 20). On the script's codes the CI run of ff12354 had 6.0 / 28.0 / 3.5 %.
- What was measured: a least-squares fit of the run's own amplifier output at the sampling instants
  (ap - an, a base and six cursors over the 256 bits; /tmp script, not committed) against the model's
  cursors at the same instant, tt: h0 384.5 / 395.4 mV, h1 185.1 / 161.4, h2 59.6 / 49.5, h3 31.1 / 22.5,
  h4 24.3 / 14.7, h5 24.3 / 11.6 (lane / model); h1 +25 mV at ff, +30 mV at ss; the fit leaves 19.5 / 55 /
  23 mV rms at tt / ss / ff. In the running lane the amplifier output carries about 25 mV more of the
  previous bit, and 10 mV more of each of the next four, than the model's pulse. The training against the
  model takes a weak DFE (tau 3, wt 2: w 44 mV at tt) that the model says suffices (267 mV), where the
  script's choice took tau 1 wt 5 (83 mV), which covers the extra. With the run's figures' pulse given the
  lane's fitted post-cursors (offline, indicative), the model's eye at the trained codes is 190 mV (14 %
  over the lane's 166) and at the script's codes 273 mV (the CI lane: 260), and training against it takes
  tau 3 wt 3, dly 28.
- Cause: not established. Not the samplers' clock load (the first guess, front_text's docstring): the
  front deck's pulse with the samplers' clocks running at the strobe's rate (fb_en 0, tt, two transients of
  16 ns, 111 CPU s; /tmp script) has h0..h5 345.3 148.0 48.7 21.7 13.6 10.5 mV, no larger a tail than the
  held clocks' 395.4 161.4 49.5 22.5 14.7 11.6. Left: terms that follow past decisions rather than past
  bits, as the latches' kick into the amplifier output does (the folded eye shows the 0s lifted 15..22 mV
  50 ps after the crossing, docs/design-notes.md), and the amplifier's non-linearity at full swing in runs.
- Fix: none in these runs (a lane run costs an hour). Next: the model's pulse and a decision-following term
  fitted from a running deck with the samplers deciding (the lane's pattern run with clocks), or the
  model's figures taken from the lane's own recorded bursts; then a lane run at three corners.
- Run: `COIR_LANE_JOBS=2 signoff sim signoff/coir.toml lane --corner tt|ss|ff`, 2026-12-20 20:00 UTC.

## lane at ss: training samples 0.29 UI after the pulse's peak (eye 75 mV against 150 on the script's codes)
- Symptom: at ss the trained codes (dly 12, dsk 14) put the sampling instant at 1353 ps after the launch
  (the lane read 1339), the script's choice at 1174 (dly 0, dsk 5: the ends of both ranges); eye_height_mv
  75.12 against the CI run's 149.5, eye_decision_mv 63.12 (row review_l2_eye_decision, at least 50: met).
- Cause: at ss the strobe path at dly 0 and deskew 32 is 1971 ps, so the eye's early half lies beyond
  the codes' reach: seq's coarse step found no slip-0 eye at deskew 32 and took the deskew base 8 (trace:
  step 2 dsk 8, dly 8); the byte's passing run of dqs_delay then starts at code 0, cut by the range, and seq
  takes the run's centre, later than the eye's. The model says 122 mV at that instant, 222 mV at the peak.
- Fix: not here (rtl/seq.sv and the strobe path are not this branch's). The strobe path's reach at ss
  (L3: dqs_delay's code 0 at ss) or a coarse step that, on a run cut by the code range, centres on the
  eye's early edge plus half the eye found at the other corners. The ss eye still meets eye_height_slow.
- Run: as above.

## part: the offset bench in the calibration condition, L6 attempt 2 (branch s2/offset)

## offset: L6's repair, attempt 2 of 3: the trim searched in seq's calibration condition, clocks running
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
  (commit 88463b6, 2026-12-20 20:32..21:04; plot docs/plots/offset-tt.png): row offset_residual missed,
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

## offset: a 20 ps time step moved the balances by up to 3 codes
- Symptom: the same deck and sample gave different held codes and residuals with `tran 20p` and `tran
  10p`: tt sample 2, code_e 13 / 14, res_hot_mv 9.52 / 2.38, res_up_mv 7.14 / 2.38; sample 1 res_hot_mv
  7.14 / 4.76 (scratch, 2026-12-20 20:20..20:28). With 5 ps every figure of both samples was as with 10
  ps (res_cm_mv within 0.02 mV).
- Cause: ngspice's largest step is the smaller of tstep and a fiftieth of the span, 20 ps in every
  transient of attempt 1 (1.4 ns spans: 20 ps; 0.78 ns: 15.6 ps); a decision a code from its balance
  turns on a few mV at the integrating nodes, which a 20 ps step does not resolve. With 50 ps code_e of
  sample 2 was 17.
- Fix: `tran 10p` in every transient of the bench. Attempt 1's figures were made at 20 ps.

## offset: values read back as a list were subtracted (bench, fixed before the recorded runs)
- Symptom: in the first scratch runs of the continuous deck, tt sample 1 held code_e = 19 (attempt 1: 3)
  and res_preamble_mv 99.
- Cause: `compose v values $s` with s = "1.2 -4.6e-05" reads one value, the difference of the two.
- Fix: each value read back alone (the decision computed in the transient's plot as 0 or 1).

## offset: a transient ended 5 ps after its last stop, which was then not met (bench, fixed after the runs)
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

## offset: CPU a sample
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

## part: the model's corner data, its agreement with the lane and the budget's cost (branch s2/model)

## model_agreement: four attempts on the first landing's lane folders (model helper, branch s2/model)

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

## model: the held pulse carries a first post-cursor 30 mV short of the running lane's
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
## budget: the strobe path's CPU is in its reads, not its windows
- Symptom: budget 11..13 minutes a corner against 6 (pending budget-time).
- Cause: per-run CPU (new comment lines of the bench): at tt 997 s, of which the strobe's seven reads
  328 s, the dfe's 15 decks 368 s, three held pulses 145 s. Tighter windows cut the strobe's points 15 %
  and no CPU; a 60 ps step limit cut 9 % of CPU and moved the delays by 2 ps.
- Fix: the supply step's pulses cut to their edge (-40 s at tt, figures identical); the rest is the
  lane's measurements made twice in CI (see budget-time above).

## part: CI's time: the block benches' CPU (branch s2/speed)

## block benches: CPU for issue 7 (where it goes)
- Symptom: the block benches cost (CI run of ff12354, minutes a corner under load) dqsgate 9..10, deser
  9..11, strobe 7..9, dfe 5..6, deskew 4..5, and the faults group reruns dqsgate, deser and dfe (twice) at
  every corner.
- Cause: ngspice's own counts (`rusage everything` after each transient, scratch copies of the decks, tt):
  the device evaluation of the PSP103 transistors takes 85..93 % of a transient (dqsgate 160 of 185 s,
  deser's delay run 38.5 of 43.5 s, deskew 3.5 of 3.8 s a code); the matrix factor and solve take 2..7 %. So
  the cost is time points x Newton iterations x transistors, and the sparse solver does not matter: KLU ran
  the dqsgate run 3 % faster (176.6 against 185.0 s) and made deser's operating point 1700 iterations
  instead of 480 (its transient the same). Every operating point of these benches falls back to dynamic
  gmin stepping after 100 failed direct iterations (dfe: 330 of a short run's 718 iterations are the
  operating point). A `reset` parses the deck again: 0.5 s of a deskew code's 4.8 s, 5 s of each of
  deser's four runs.
- Fix: per bench below; no cell, stimulus, tolerance or measure changed, so every figure keeps its meaning.
- Run: scratch copies of the build/signoff decks under /tmp, `ngspice -b` with signoff's .spiceinit, 2026-12-20
  20:05..20:50.

## dqsgate bench: a 5 ps largest step where 10 ps fits the edges
- Symptom: 16037 time points in each 67.75 ns run (4.2 ps on average): the 5 ps bound set every step, also
  in the 26 ns a run with the gate closed and in the flat half of every strobe period.
- Cause: the bound came from the first-cut gate's stop at a strobe breakpoint with 10 ps ("dqs_gate: scratch
  bench stopped at a strobe breakpoint"); the edges themselves take shorter steps from the truncation error.
- Fix: `tran 2p tstop 0 10p`: 9884 points a run (about 750 rejected and retaken shorter at the edges),
  28 % fewer Newton iterations. No timestep-too-small at tt, ss (the case-1 fault's run) or ff.
- Run (the old and new deck side by side, same load, tt): 554 against 372 CPU s (-33 %). Figures, old / new:
  false_edges 0 / 0, edges_bl0 11 / 11, edges_bl1 19 / 19, closed_low 1 / 1, gate_dcd_ps -1.863 / -1.963,
  gate_delay_ps 94.28 / 94.46, gate_delay_fall_ps 92.41 / 92.50, rx_to_gated_ps 217.18 / 217.67,
  rx_to_dly_ps 547.91 / 548.63, close_ps 346.81 / 346.65, gate_idd_ua 113.02 / 113.12
  (`signoff sim signoff/coir.toml dqsgate --corner tt`, 19:56 and 20:33). 20 ps (10 % less CPU again) moved
  them up to 1.4 ps (rx_to_dly 549.27): not taken. ff (`... dqsgate --corner ff`, 21:16): false_edges 0,
  edges_bl0 11, edges_bl1 19, closed_low 1, gate_delay_ps 75.29, rx_to_dly_ps 445.11, close_ps 256.29 (the
  old deck's ff run was not repeated here); ss (21:44): false_edges 0, edges_bl0 11, edges_bl1 19,
  closed_low 1, gate_delay_ps 125.45, rx_to_dly_ps 714.76, close_ps 479.56. Left: starting each run's bursts at its own lead (t0 = lead +
  2.1 ns) would save 14 % more, but shortens the closed-gate stretches with noise that false_edges also
  counts; not done.

## dfe bench: the R2 and R7 faults reran the trim search at every corner
- Symptom: each of the six fault reruns of bench dfe (r2_dump_wrong_leg, r7_fboff_dump_closed, three
  corners) ran all 83 transients, 63 of them the trim search, the aperture and the trim at the legs'
  running common mode (L6), which no row of R2 or R7 reads.
- Cause: one deck for the feedback and the trim; tool-notes.md: aim each fault at a short bench.
- Fix: runs 7, 7b and 7c moved unchanged to benches/dfe/dfe_trim.sp, bench dfetrim (its figures trim_lsb_mv,
  trim_range_mv, trim_step_min_mv, aperture_ps, legs_cm_mv, trim_cm_shift_mv_c0/_c16, trim_cm_err_mv);
  dfe_fb.sp sets before run 8 the state the trim runs left (fb_en 0, 1 ohm sources, tau 3, wt 1), so
  t_decide_ps and idd_ua are taken as before. signoff runs only the benches that rows read (README: CI does
  not run dqsdelay), so two rows from docs/interfaces.md's trim contract go with dfetrim: dfe_trim_range
  (trim_range_mv >= 40) and dfe_trim_step (trim_lsb_mv <= 3), met at tt, ss and ff by the third pass (62.7 /
  57.4 / 68.6 and 2.38 / 2.52 / 2.59 mV, README); CI then runs the trim search once a corner, as inside dfe
  before, and the six fault reruns leave it out. Both decks go straight to gmin stepping (`.option
  noopiter`): 618 instead of 718 iterations a short run, the same operating point (gmin stepping starts from
  zero either way).
- Run: `signoff sim signoff/coir.toml dfe --corner tt` and `... dfetrim --corner tt`, 20:39 and 20:52: every
  figure equal to the old deck's to the last printed digit (20:05 run); dfe 97 CPU s, dfetrim 233 s, against
  345 s for the old bench (different loads). Faults still caught: r2 at ss (step1_mv_w1 -25.72, row
  review_r2_step_after_1 missed), r7 at ff (below). dfetrim at ss (21:44): trim_lsb_mv 2.5195, trim_range_mv
  57.408, aperture_ps 135.31, trim_cm_err_mv 1.9375; rows dfe_trim_range and dfe_trim_step met (164 CPU s).

## deskew bench: a parse a code and half a nanosecond past the last edge
- Symptom: 64 runs of 7 ns, each after `alterparam` and `reset`.
- Cause: the reset parses the deck again (0.51 s of a code's 4.8 s); the last measure (clk_e's 4th fall at
  20 %) comes near 5.95 ns at ss for code 63; each operating point fails 100 direct iterations first.
- Fix: the code set by `alter` on the six sources, 6.5 ns runs (the largest step is 5 ps either way, so
  the time points up to 6.5 ns are those of the 7 ns run), `.option noopiter`. The 5 ps step stays: 10 ps
  moved rise_ps and fall_ps by 0.45 ps (interpolated 20/80 % crossings) for 40 % less.
- Run: `signoff sim signoff/coir.toml deskew --corner tt`, 20:05 and 20:53: every figure equal (step_ps
  20.166, range_ps 500.73, monotonic 1, step_min_ps 6.545, skew_eo_ps 3.684, delay_min_ps 205.89, rise_ps
  51.448, fall_ps 43.875, dcd_ps 4.215, idd_ua 354.41, first_ps 0.399); 272 against 193 CPU s (loads
  differ). ss (old deck on a scratch copy, 21:09, and the new, 21:16): equal again (step_ps 13.73, range_ps
  715.51, monotonic 1, step_min_ps 8.765, skew_eo_ps 5.137, delay_min_ps 284.36, rise_ps 70.954, fall_ps
  61.579, dcd_ps 7.737, idd_ua 331.61, first_ps 7.797), 236 and 248 CPU s beside different runs; the first
  eight codes of both decks side by side (tt, scratch): 23.7 against 18.4 CPU s (-22 %).

## deser bench: not changed (its cost is its circuit's)
- Symptom: 9..11 minutes a corner, and the case-2 fault reruns it at every corner.
- Cause: about 1000 transistors (deskew, dfe, deser2to8, clk_div, driver) at 12 ms a Newton iteration; the
  88 ns run at its 20 ps bound (5550 points, 20062 iterations a code) and the 9 ns delay run (998 points);
  the four operating points and parses about 11 s each.
- Tried: a 40 ps bound in the 88 ns run, -17 % CPU (4090 points), but q_change_early_ns moved 4.6 ps,
  q_change_late_ns 8.1 ps, wr_setup_ns and release_ns 4.4 ps: the q crossings are interpolated between
  points, so the figures would lose resolution; not taken. KLU: no gain (above).
- Left: `alter` of the sources instead of the four resets, and `noopiter`, about 5 % together; the gaps
  between bursts (41 % of the 88 ns) set rst's timing and the sclk grid that L5 and case 2 test.

## strobe bench: 12 ns of gaps in the three-code run that no figure reads
- Symptom: the strobe path's run of three reads (dqs_delay 0, 64, 127) was 79 ns, 398 s of its bench's
  920 s (tt; wall time of each run, two at a time).
- Cause: make_schedule's 12 ns gaps, sized for its gate leads of up to 9.9 ns (the gate's early opening,
  which the dqsgate bench tests); here nothing read depends on how early the gate opens.
- Fix: gate_en and rst 1.6 ns before each t0 (make_schedule's first draw was 1.59 ns) and 6 ns from a
  read's end to the next t0: the gate closes 2 ns after the end, the next code comes 1.4 ns later and 1 ns
  before gate_en, rst is high 1.9 ns (the lane's schedules go down to 0.6 ns). 67 ns, 5064 points against
  5671. The bench prints each ngspice run's CPU as a comment line.
- Run: `signoff sim signoff/coir.toml strobe --corner tt`, 20:11 and 20:57. Old / new: strobe_edges_lost
  0 / 0, strobe_delay_min_ps 1568 / 1568, _mid 1880 / 1879, _max 2128 / 2127, dly_reach_ps 560.9 / 559.6,
  slack_lo_ps 252 / 252, slack_hi_ps 228.9 / 227.7, reach_ok 1 / 1, strobe_step_up_ps -107.3 / -107.0,
  strobe_step_down_ps 132.9 / 133.2, supply_step_up_ps -104.4 / -104.1, supply_step_down_ps 128.6 / 129.0;
  the DQ path's, aperture and pulse figures equal. CPU 924 / 986 s (15.4 / 16.4 min, two processes, wall
  8.3 / 9.0 min) under different loads; the new run's own split: strobe_nom 389 s, strobe_up 159,
  strobe_dn 172, lane_aperture 103, lane_pulse 45, dq 37..44 each. The gain is about 6 % of the bench: its
  cost is the strobe path with its real loads (dfe, deser2to8, deskew: about 5 s a nanosecond). ss (old
  bench on a scratch copy, 21:52, new 21:33): both lose the same edges at dqs_delay 127 (7 clk_e of 11,
  reach_ok 0, as in CI), strobe_delay_mid_ps 2338 / 2337, strobe_step_up_ps -152.8 / -152.0,
  strobe_step_down_ps 192.9 / 193.7, supply_step_up_ps -143.9 / -143.1, supply_step_down_ps 179.8 / 180.6,
  the DQ path's figures equal; strobe_nom 5868 / 5251 points; CPU 877 / 907 s beside different runs (a
  single run's CPU is not a measure of a 6 % change on this machine).

## part: the lead's merge of the second landing (2026-12-20, evening)

## lane: on trained codes the model's amplifier output, not its feedback, is off
- Symptom: model_agreement 55 / 83 / 55 % on the RTL's trained codes (lane runs of branch s2/train, above).
- Test (offline, scratch scripts on those runs' raws, not committed): at tt, burst 8 of 15 (bits
  11001010101111111000000100000110, the lane's codes vref 19, tau 3, wt 2), each decision's amplifier output
  (ap - an) and port (tp - tn) at the clock's crossing plus the aperture, beside the model's y and v_F at the
  same instant, and beside the amplifier output of the lane's pattern run (the DQ path alone, samplers
  unclocked). The first 0 after seven 1s: lane y 0.2 mV, model -72.9, pattern run -69.6 (model and pattern
  run differ by the VREF shift only); its port 73.4 mV against the model's v_F 100.8. Over the burst the
  port follows the model's v_F within about 10 mV, while the lane's y sits 30..70 mV above the model's for
  the 0s and 10..60 mV for the 1s. Least-squares fits of the pattern run's own output (a linear pulse, and
  separate rising and falling edge responses) give the model's eye within 1..8 mV (258.9 and 258.0 mV at tt
  against 257.7): the amplifier's non-linearity at full swing in the unclocked run is not the gap.
- Cause: the amplifier's output with the samplers running carries more of the previous bits than with them
  unclocked (the model helper's attempt 1: h1 about 30 mV more at every corner); the model's feedback is
  close. Against the running lane the model therefore overrates a weak DFE, and the training, which
  maximises the model's eye, takes one (tau 3, wt 2 at tt and ff).
- Fix: not in this landing (a lane run a corner is an hour): the lane to measure the pulse with the
  samplers running (benches/budget/measure.py's measure_pulse_running) and carry it as pulse_run, which
  model/link.py now takes (attempt 4); then the training and a lane run at three corners.

## crossed corners: benches/crossed/table.py did not parse
- Symptom: `python3 -c "import ast; ast.parse(open('benches/crossed/table.py').read())"` failed at its
  closing line on docs/design-notes.md (found while adding bench dfetrim to it).
- Cause: the first landing's edit of a plot path put double quotes inside a double-quoted string.
- Fix: the inner quotes escaped; dfetrim added to benches/crossed/run.py and table.py (the trim figures now
  come from it).

## offset: attempt 3 (the port on fb_en alone) not made in this landing
- Symptom: attempt 2 (above) meets no more samples than attempt 1 at tt (20 of 30 over 12 mV): with
  cells/dfe.sp as it stands wt = 0 ties the port to vss, so the calibration condition does not reach the
  legs. The offset helper's scratch cell (XW2 an inverter of fbb, the port on fb_en alone, the flying
  capacitors' selects unchanged) gave 2 of 30 over 12 mV at tt (residual 7.14..19.0 mV).
- Cause of holding it back: with the port on the legs at wt = 0, each decision's x-node charge moves the
  legs, which row review_r7_wt0 (wt = 0: network at rest, +-1 mV) reads as feedback; that row is met now
  and its limit is not to be eased. The repair needs the calibration to choose the port (a cal input to the
  dfe, or the port on the legs only while cal = 1) so that wt = 0 in use keeps the network at rest, then
  the dfe, dfeamp, offset and lane benches again.
- Fix: proposed, not made (signoff/pending, coir:spec:offset_residual).

## offset: part 5 printed 99 in 17 of 30 samples at ss in CI (not fixed)
- Symptom: the CI run of commit 9dad00c (/tmp/ci.M5L5): offset at ss, res_cm_mv = 99 in 17 of 30 samples
  (the other parts at most 22.7 mV); the 3-sample check of the merged commit at ss (samples 1..3) had none.
- Cause (as read in the logs, not rerun): part 5's search window is placed about the v_F the deck expects
  at the test (vf0 = -4.4 mV at ss), while these runs read vf_cm_mv about +9 mV (sample 6: +8.86 mV); a
  balance outside the window is flagged 99 (the row then fails, as it should for a search that did not end).
- Fix: not made; the window to start from the v_F measured in part 1's transient, with attempt 3.

# Issue 7, third landing, 2026-12-21: CI's time, L6's third attempt

The second landing's CI run on the tracker went over 7200 s; this landing cuts the CPU of the spec and
faults groups (branches s3/faults, s3/offset and the lead's s3/lead, merged on s3/integ) and makes L6's
third attempt, a cal input on the dfe.

## part: the lead's branch (s3/lead)

## ci: the tracker's run of the second landing did not finish in 7200 s
- Symptom: the project's CI of the second landing (commit 23ab064) stopped at its limit of 7200 s (`issues
  ci`: make's jobs cut off after the spec group's table); the clean-clone run of 9dad00c on this machine took
  108 minutes (spec group 4868 s, faults group 1543 s).
- Cause (the run folders of /tmp/ci.M5L5, file times): the spec group is CPU-bound on 8 cores: three lanes of
  about 4300 CPU s each (measurements 14 minutes, PRBS 22, decision scan 8, three ngspice runs a corner), 90
  offset runs of 100..300 s of wall each five at a time beside them, then 31 minutes of block benches
  (deser 12 minutes a corner, strobe 10, dqsgate 9, budget 14); the faults group runs each fault's corners
  two at a time, so case2_wr_on_sclk (the deser bench, 527 / 500 / 510 s) took 1537 s and
  case1_ofs_release (dqsgate) 1097 s, the other three within 4 minutes.
- Fix: (1) the two faults aimed at short benches of their own case (branch s3/faults); (2) the offset bench's
  CPU a sample (branch s3/offset); (3) the lane's run of the DQ path over its bursts, used only for the
  script's own choice of codes printed for comparison (py_*), dropped (below). A cache of runs shared by
  the lane, the budget and the strobe bench (the budget's measurements repeat the lane's decks at the same
  corner) was written and withdrawn before any run gated on it: issue 7 asks the model's figures "from
  ngspice at the corner ... no cache".
- Result: the clean-clone run of commit 5e88568 (2026-12-21 04:19..05:52 UTC, /tmp/ci.Uemw) took 93
  minutes, rc 0, SIGNOFF OPEN: spec group 5100 s (lanes 46 minutes, offset runs 51, block benches 34, the
  strobe bench last), faults 455 s (was 1543). Still over issue 7's 90 minutes: the offset bench's deck
  costs what attempt 2's did (its part-5 repair and checks take what KLU and the placed tries saved), the
  two short benches add about 300 CPU s a corner to the spec group, and the lanes' CPU a bit rose with the
  machine's load (10.1 against 8.6 CPU s a bit). signoff/pending, ci-time, names the next cuts.

## lane: the script's own choice of codes cost a fifth of the measurements
- Symptom: the lane's measurement step took 14 minutes a corner in CI; lane_pattern (the DQ path alone over
  the lane's 16 bursts, 5 ps step) ran 22:38..22:50 at tt (about 420 CPU s, estimated from its wall time
  and that run's ratio of wall to CPU time; the lane does not print each run's CPU), longer than every other
  measurement but the strobe's.
- Cause: since the second landing the lane runs on the codes the RTL's training chose; lane_pattern fed only
  script_choice, whose codes were printed as py_* for comparison and used by nothing else.
- Fix: measure_pattern, pattern_y, pattern_margin, choose, script_choice and dfe_table removed from
  benches/lane/lane.py with the py_* figures; the budget bench prints the model's own choice of codes
  (model.link.budget) at the same corner, the comparison that remains.

## offset: L6's repair, attempt 3 of 3: the dfe's port on the legs while cal = 1
- Symptom: attempt 2 (the trim searched in seq's calibration condition, fb_en = 1, wt = 0, clocks running)
  left 20 of 30 tt samples over 12 mV, 27 at ss and 27 at ff in CI (run of 9dad00c): with wt = 0 the cell
  tied its port to vss, so the search saw the legs at 0 and the running lane sees them at 85..90 mV.
- Cause: cells/dfe.sp decoded en = fb_en and (wt != 0) for the port as for the flying capacitors; R7 (row
  review_r7_wt0) needs wt = 0 in use to keep the network at rest, so the port cannot simply follow fb_en.
- Fix: a cal input on the dfe (the bit's calibration line, the one that puts rx_amp's inputs on VREF; 0 in
  use): en = fb_en and (wt != 0 or cal) (XWc1, XWc2: two minimum gates in the static decode). With cal = 1,
  fb_en = 1, wt = 0 (seq's offset step) the port is on the legs and no flying capacitor is selected, so the
  x nodes' discharge holds the legs at their running common mode while the trim is searched. With cal = 0
  the decode is the old one: the dfe bench at tt gives every figure as before (step1_mv_w1 39.57, fboff and
  wt0 steps 0.0004 mV; `signoff sim signoff/coir.toml dfe --corner tt`, 2026-12-21 02:37). Every instance
  takes the pin (cal in cells/dq_bit.sp, the lane's and strobe bench's DQ paths and the offset bench, 0
  elsewhere); the R7 fault's patch follows the decode's new line; docs/interfaces.md states the addition to
  architecture.md's port list.
- Figures: tt, 10 samples (`signoff sim signoff/coir.toml offset --corner tt --samples 10 -j 3 --out
  build/v_ofs_tt`, attempt 2's deck, 2026-12-21 02:38..02:52): residual_mv 7.14..11.35 mV, none over 12
  (attempt 2, the same samples in the CI run of 9dad00c: 7.14..19.04 mV, 4 over 12); by part, largest: -40 C 9.52, 105 C 9.52, supply
  steps 9.52, first preamble decision 9.52, legs running 11.35 mV.
- ss, 4 samples (`signoff sim signoff/coir.toml offset --corner ss --samples 4 -j 2 --out build/v_ofs_ss`,
  attempt 2's deck, 2026-12-21 02:49..03:05), against the same samples of attempt 2 in the CI run of 9dad00c:
  residual_mv 99 / 18.7 / 18.3 / 99 (attempt 2: 10.1 / 17.5 / 18.2 / 15.1). By part: -40 C 15.1 / 12.6 /
  15.1 / 10.1 (attempt 2: 10.1 / 7.6 / 7.6 / 5.0): worse, the held code now carries the legs' common mode
  at 25 C, which moves with temperature; first preamble decision 2.5 / 12.6 / 12.6 / 2.5 (2.5 / 15.1 / 2.5 /
  15.1); legs running 99 / 18.7 / 18.3 / 99 (3.9 / 17.5 / 18.2 / 3.8): the 99s are part 5's window (its
  gallop starts from the stated v_F0 = -4.4 mV, these runs read v_F = +10.0 and +9.95 mV; branch s3/offset
  starts it from the measured v_F); the 18 mV of samples 2 and 3 are the same in both attempts, so not the
  legs' common mode: part 5 forces the other latch's decisions with its trim at -31 / +31, which moves the
  tested latch's threshold by some codes (attempt 2's note, item 3).
- Result: at tt the repair holds every sample of ten under 12 mV; at ss it does not (cold and part 5), so
  row offset_residual stays pending after three recorded attempts, with the CI run's figures.
- CI run of commit 5e88568 (clean clone, 2026-12-21 04:19.., /tmp/ci.Uemw; 30 samples a corner, the deck of
  branch s3/offset with this cell): residual_mv at tt 7.14..99 mV, 4 of 30 over 12 (attempt 2 in CI: 20),
  every part under 12 mV (-40 C, 105 C, VDD +-5 %, first preamble decision up to 11.9 mV) but the legs
  running: two at 12.6..14.3 mV and two 99 (part 5's forced histories did not go as forced three tries in
  a row; the clk_e latch held at -17 and -20, forced at +-31); at ss 7.56..20.16 mV, 21 over 12 (attempt 2:
  27): VDD +5 % up to 20.2 mV (12 over), -40 C up to 17.6 (8), 105 C up to 15.1 (8), first preamble
  decision 12.6 (6), legs running 14.9 (4); at ff 7.77..99 mV, 10 over 12 (attempt 2: 27): 105 C up to 15.5
  (8), -40 C and VDD -5 % 13.0 (1 each), one part-5 99 (clk_e at -20). before_mv 4.76..47.6 / 5.04..63.0 /
  5.18..51.8 mV. So the running common mode was most of tt's residual; at ss and ff what remains is the
  offset's drift with temperature and supply from a 25 C code (case 5), which a trim at 2.5 mV a step
  holds only to within 12 mV where the drift is under about 4 codes.
- The cell change elsewhere (cal = 0), runs of branch s3/lead, 2026-12-21: the lane at tt and ss on the
  changed dfe and without lane_pattern trained the same codes as CI's run of 9dad00c (tt VREF 19, dqs_delay
  20, deskew 31, tau 3, wt 2, trims 1 / 1, slip 0; ss 18, 12, 14, 3, 7), 0 errors in 256 bits, eye_height_mv
  165.6 (CI 166.1) and 75.48 (75.48), eye_decision_mv 185.6 and 63.48 (`signoff sim signoff/coir.toml lane
  --corner tt|ss --out build/v_lane_C`, 02:48..03:16 and 03:19..03:52); the dfe bench at ss and ff (R7 rows
  0.00025 / 0.00061 mV, as before), the amp bench at tt (review_r1 rows 0.776 / 0.780 / 0.767 V, as CI),
  the strobe bench at tt (the L4 rows as before, 129 ps down); the R7 fault on a patched copy at tt caught
  as in CI (run 8 of the dfe bench gives no decision-time value, the row fails); deserlast at tt met and the
  case-2 fault caught on it (branch s3/integ, 03:45..03:53).

## offset: part 5's forced decisions fail where the other latch's held code is large (CI, attempt 3)
- Symptom: in the CI run of 5e88568 part 5 printed 99 in tt samples 21 and 25 and ff sample 25 (clk_e held
  at -17, -20 and -20): after some used tries, three tries in a row had a forced clk_e decision that did
  not go as forced ("part5 forced clk_e decision at cycle 22 not as forced", tt_sample_21/run.log), and the
  deck ended the part (its rule: three unused tries in a row).
- Cause (read in the logs, not rerun): part 5 forces the clk_e latch with its trim at -31 and +31 while the
  feedback runs (wt = 1, w about 40 mV at tt). With the latch's balance at -17..-20 codes, -31 clears it
  by only 11..14 codes (about 26..33 mV at 2.38 mV a code), less than the threshold that two decided 1s in
  a row leave on the legs, so the forced 1 after a 1 can decide 0. Attempt 2's CI run held clk_e codes up
  to -32..25 as well, but its part 5 did not check the forced decisions (its 99s at ss were stops passed
  over, branch s3/offset's entry above).
- Fix (not made; the next attempt at the bench, not at the cell): force the other latch through its input
  rather than its trim (the amplifier's cal released and DQ driven to a long 1 or 0 for the forced cycles),
  or size the forced codes from the held code and the corner's w so that each clears its balance by more
  than the feedback; the row stays pending either way (signoff/pending, offset_residual).

## dqsopen: its row could pass on a run in which the gate never opens (noticed at the review read, not mended)
- Symptom (read in benches/dqs_gate/dqs_gate_open.sp, not run): row review2_case1_false_edges reads only
  false_edges, the gated strobe's rising edges outside the burst's window; a run in which the gate or the
  strobe path never moves counts 0 and meets the row. The deck prints edges_bl0 (11 when the burst passes),
  but no row reads it.
- What guards it now: the long bench dqsgate runs the same circuit (dqs_gate_dut.sp) in the same sign-off
  run, and its rows review2_case3_bl0 / _bl1 (11 and 19 edges) fail on a dead gate.
- Fix (for a later change, with its own CI run): a row on dqsopen.edges_bl0 = 11, or false_edges printed
  as failing when a run's burst did not pass its 11 edges; not made here, as it adds a gate after the CI run.

## part: short benches for the second review's cases 1 and 2 (branch s3/faults)

## faults: the case-1 and case-2 faults reran the long dqsgate and deser benches at every corner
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

## deserlast: one burst still cost 43 % of deser's CPU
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

## deserlast: ngspice prints "doAnalyses: Too many iterations without convergence" at the stop
- Symptom: each stop at 6 ns prints it, then "tran simulation interrupted"; the run resumes and ends whole
  (1306..1320 rows a code, words_read 4, row met at tt, ss, ff; the fault's run the same).
- Cause: read as the operating point's message (its Newton stage fails before dynamic gmin stepping), printed
  again on the pause; a 1-resistor deck stopped the same way prints "pause requested". Not traced in
  ngspice's source.
- Fix: none; signoff takes the run (figures parsed). A reader of the log should know it.

## dqsgate: its circuit in dqs_gate_dut.sp (no change of figures)
- The Include, Force and DUT lines that do not move with the bursts are in dqs_gate_dut.sp; dqs_gate.sp keeps
  its sources sen, gate_en, bl0, its parameters and its control. tt after the move (02:45..02:55 UTC): all
  eleven figures equal CI's of 9dad00c to the last digit (false_edges 0, edges_bl0 11, edges_bl1 19,
  closed_low 1, gate_dcd_ps -1.963, gate_delay_ps 94.46, gate_delay_fall_ps 92.5, rx_to_gated_ps 217.67,
  rx_to_dly_ps 548.63, close_ps 346.65, gate_idd_ua 113.12); 506.9 CPU s. ss and ff: see the table.

## Figures, short against long, a corner a row (2026-12-21 UTC, worktree s3/faults)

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

## part: the offset bench's CPU and its part 5 at ss (branch s3/offset)

## offset: part 5's test reads passed over at ss (the 99s of CI)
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

## offset: CPU a sample, attempt 2's deck against this one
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

## offset: parts 4 and 5 start where their balance lies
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

## offset: the code next to part 5's balance decides either way (the test before it)
- Symptom: res_cm_mv moved from 5.59 to 7.97 mV (tt 1) and 6.45 to 8.83 mV (tt 2) with nothing but the
  order of part 5's tries changed (deck a3fa578, scratch).
- Cause: the test before a try is its sixth decision back; a 0 there leaves v_F at the next test about
  0.75 mV lower at tt (tt 1: -7.08 mV after a 0, -6.31 after a 1), enough for the code next to the
  balance (13 in tt 1) to decide either way. Both brackets hold, each end with the v_F of its own try; the
  figure is the bracket's larger end, so it can move by up to a step with the path.
- Not changed: the bound stays conservative. A fixed history would need the test before every try to
  decide the same way (a forced cycle more a try).

## offset: the clocks' first edge stays at 0.3 ns
- Tried: the first clk_e edge at 50 ps instead of 0.3 ns (deck a3fa578), taking the circuit to be at rest
  from its operating point. Part 4 of ss sample 8 then held its balance a code lower (res_preamble_mv 7.56
  to 10.08); scratch part 4 alone on that sample: 0.3 ns with KLU 7.56, 50 ps with KLU 10.08, 50 ps with
  the sparse solver 10.08. So the circuit is not quite at rest in the transient's first 0.3 ns, and the
  first decision from the operating point depends on when it comes.
- Fix: back to 0.3 ns (deck e7e3b0a), as attempt 2; the saving (0.25 ns a transient) was small.

## offset: a supply step inside the running transient was not used
- Tried (scratch, tt 1): the supply stepped from 1.20 to 1.26 V at a clk_o read with the clocks running,
  against a transient from the operating point at 1.26 V. The amplifier's output common mode settles with
  a time constant of about 1.7 ns: +18 mV 0.7 ns after the step, +9 mV at 2.6 ns, +4 mV at 3.9 ns, +1 mV
  at 5.7 ns; ibias -1.2 mV at 0.7 ns, -0.4 mV at 3.2 ns; (ap - an) within 0.04 mV after 1.9 ns.
- So a step inside a transient needs 3..4 cycles before the searched decisions, against an operating
  point (about 0.8 s with KLU) and one cycle at c for a transient of its own: parts 3 keep theirs.

## offset: the temperature does not change inside a transient
- Tried (scratch, tt 1): `option temp=105` at a stop, then resume: ngspice went on at 25 C ("Doing
  analysis at TEMP = 25"), ibias 0.4673 V against 0.4986 V from a 105 C operating point. Parts 2 keep
  their own transients.

## offset: KLU for the operating points (and the warning it prints)
- With `.option klu` an operating point took 256 Newton iterations against 490 (scratch, tt 1, op alone:
  1.69 against 3.02 s of analysis), the whole sample 110.6 against 118.7 s of CPU side by side, every
  figure of that sample the same (deck 9dad00c with and without the option).
- KLU prints "Warning: singular matrix: check node ...#NOI" (a PSP noise node) once at each operating
  point before gmin stepping, where the sparse solver printed "Too many iterations without convergence";
  both end in the same stepping. Not an error to signoff.

## offset: the stops of parts 2 and 3 are set "in the past" (not changed)
- Attempt 2 set each transient's stops before its `tran`, while ngspice's time was still at the end of the
  transient before: "Warning: command 'stop' would set breakpoint in the past, ignored!" (36..38 a log in
  CI). The stops were met all the same. This deck sets one stop at a time; the first of each transient is
  still set before `tran` (the warning remains once a transient) and is met.

## offset: the deck against attempt 2's, sample by sample (branch s3/offset)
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

### tt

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

### ss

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

### ff

| sample | code e/o | before | -40 C | 105 C | +60 mV | -60 mV | preamble | cm | v_F | residual | tries 5 (4) | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 7, 6 | 20.72 | 7.77 | 2.59 | -1 | 7.77 | 5.18 | 2.04 / 2.68 | -10.91 / -10.27 | 7.77 | 4 (4) / 2 (4) | 86 / 80 (-8 %) |
| 2 | 14, 8 | 38.85 | 5.18 | 2.59 | -1 | 5.18 | 15.54 | 1.54 / 1.79 | -8.88 / -9.56 | 15.54 | 2 (6) / 2 (2) | 67 / 58 (-13 %) |
| 3 | -1, -5 | 12.95 | 5.18 / 2.59 | 15.54 | -1 | 5.18 | 2.59 | 1.65 / 2.32 | -11.30 / -10.63 | 15.54 | 4 (2) / 2 (2) | 85 / 75 (-11 %) |
| 4 | 8, -10 | 25.90 | 7.77 | 5.18 | -1 | 5.18 | 18.13 | 5.54 / 4.89 | -10.66 / -10.65 | 18.13 | 4 (6) / 4 (6) | - |
| 5 | -14, 2 | 36.26 | 5.18 | 7.77 | -1 | 2.59 | 12.95 | 8.47 / 9.12 | -11.06 / -11.02 | 12.95 | 4 (6) / 4 (2) | - |

residual over 12 mV: 4 -> 4 of 5; 99: 0 -> 0
CPU mean 79 -> 71 s (-11 %), 3 samples

# Issue 20, 2026-12-22: the slow corner on the codes the RTL trains

Issue 20 found that at ss, on the codes seq trained against the model (VREF 18, dqs_delay 12, deskew 14,
tau 3, wt 7), the lane made 8 and 11 errors in a continuous 16 x BL16 read, with an eye of 35..53 mV at the
latches' instant, where the project's bench (15 short bursts, far-end ramps 72 ps from 20 to 80 %, the eye
read at an aperture from ideal 40 ps clock ramps) had shown 0 errors and 75 mV. The bench was made to show
it first, then the training was mended. The notes below go in that order.

## lane: the aperture from ideal clock ramps
- Symptom: issue 20: the lane reads its eye (eye_height_slow) at the clock's crossing plus the aperture, and
  measure_aperture (benches/lane/lane.py) put that instant about 20 ps before the latches decide in the lane
  at ss: 130 ps at ss from the old function (the lane run of bd48be6, aperture_ps), against about 155 ps
  from clocks of the lane's edge rate in the issue.
- Cause: the pair's clocks in measure_aperture were ideal PULSE sources with 40 ps ramps (24 ps from 20 to
  80 %); in the lane deskew's drivers give 46 / 39 ps (clk_e rise / fall) at tt, 61 / 52 at ss, 36 / 30 at
  ff at the pair's pins (benches/lane/clk_edges.sp, 2026-12-22 05:14..05:17 UTC; the ss lane run: 65 / 56),
  and a latch on a slower edge takes its input later after the crossing (about 0.45 ps per ps of 20..80 %
  time at ss).
- Fix: measure_aperture drives the pair's clk_e and clk_o through kit inverters (sg13g2_inv_1, inv_2,
  inv_8, 20 fF beside the pins for the 2:8's clock inputs: edges 44 / 39, 58 / 54, 33 / 30 ps), reads each
  clk_e crossing from the waveform at the pins, and steps the input by +-30 mV on a 20 ps grid and then a
  4 ps grid about the turn. Old / new aperture: 90 / 110.2 ps at tt, 130 / 145.2 at ss, 70 / 82.4 at ff
  (measure_aperture alone through a scratch driver with signoff's variables set by hand, 2026-12-22
  05:23..05:38 UTC; notes/aperture.md). Its CPU rose from about 60 s to 102..110 s a corner. At ss the
  new figure is 10 ps under the issue's 155: the issue read 155 and 135 (ideal ramps; 130 here) on a 20 ps
  grid (+-10 ps), with edges of about 60 ps against 56 here (about 2 ps of aperture). The lane and budget
  benches were not rerun with the new function.

## lane: the bench did not carry the fault (issue 20, the bench)
- Symptom: the lane bench passed at ss (0 errors in 256 bits, eye 75.48 mV, lane run of bd48be6 at ss,
  2026-12-22 05:10..05:24 UTC, /work/base) on codes that make errors in a continuous read.
- Cause: its traffic was 15 short bursts, each after a gap in which the IIR network and the amplifier come to
  rest, so the threshold's place against the eye's edges was tried only a few bits deep; its far-end ramps
  were 120 ps 0..100 %, 72 ps from 20 to 80 %, faster than the specification's 120 ps edges; and the eye was
  read at an aperture measured with ideal clock ramps (the note above).
- Fix: benches/fixtures/stimulus.py draws the far end's edges as 200 ps ramps (120 ps from 20 to 80 %);
  benches/lane/lane.py sends a continuous 16 x BL16 PRBS7 read (bl = 15) after the short bursts, as a
  transient of its own (lane_parts: the continuous read and two groups of short bursts, three transients
  side by side), prints stream_errors, stream_bits and the continuous read's own eye, and the rows
  lane_stream_errors and lane_stream_bits (signoff/coir.toml) judge it at every corner; the decision scan
  re-drives a window inside the continuous read from WARM (16 UI) before the bit it checks. With the old
  training (seq of bd48be6, the model on the held pulse alone) the new bench fails at ss: 5 errors in 512
  bits, all 5 in the continuous read, eye_height_mv 45.14 mV with its centre 30.9 mV off the threshold,
  on VREF 19, dqs_delay 11, deskew 13, tau 3, wt 7 (lane run of 89d1353 with rtl/seq.sv of bd48be6 and
  RUN_PASSES = 0, 2026-12-22 05:41..06:07 UTC, /work/run2). lane_errors, lane_stream_errors and
  eye_height_slow fail on it, as they must.

## lane at ss: the training's VREF and sampling point (issue 20, the repair)
- Symptom: at ss the trained VREF left the eye's middle 25..40 mV above the samplers' threshold, and the
  trained deskew put the sampling instant 0.29 UI after the pulse's peak.
- Cause, VREF: the model's amplifier output was taken from the held pulse (the samplers' clocks held). A
  least-squares fit of the lane's own amplifier output at its 256 decisions (run of bd48be6 at ss,
  /work/base; scratch /work/scratch/decomp.py) gave cursors h-1..h3 = 111.7, 323.5, 145.8, 49.4 mV against
  the held pulse's 109.1, 320.1, 114.6, 39.7 mV at the same instant, and about 2..4 mV more in each later
  post-cursor: the running latches' load, their kick and the feedback's steps coupled back add some 63 mV of
  post-cursors in all, which on PRBS7 moves the amplifier's output up by 25..28 mV at both the 1s and the 0s.
  Its constant (-327.6 mV) and the VREF gain were right to 1..2 mV (the amplifier's VREF gain at its balance,
  -2.29, against -1.875 at the long zero: 10 mV of the 25, the rest the cursors).
- Cause, timing: at ss the strobe path is long (dqs_delay 0 with deskew 8 samples 1211 ps after the launch,
  the eye's tallest place is near 1200 ps), so the deskew step's passing runs started at code 0 and seq took
  their middle, late in the eye.
- Fix, the model: benches/lane/lane.py train_running trains in passes: on the held pulse, then on the pulse
  taken with the samplers running (measure_pulse_running, moved from benches/budget/measure.py into
  lane.py, its clocks now through the aperture's kit-inverter chain) at the lane bit's codes and instant, as
  fig["pulse_run"], at most twice, until the instant moves under 20 ps. Offline, the ss figures of bd48be6
  with the lane's own cursors in pulse_run trained VREF 25, the code issue 20's control run found by hand.
- Fix, the training: rtl/seq.sv, step 3: a bit whose passing deskew run ends at code 0 or 63 is cut by the
  reach; its deskew is scanned again in steps of 2, with VREF scanned in steps of 2 over the coarse VREF
  +- 20 at each code, and it takes the middle of the codes with the widest VREF window. Step 5 keeps
  dqs_delay when the byte's run ends at code 0 or 127. Training now takes 20..22k word clocks (13..14.7k
  before), under every step's time-out (60000); the logic bench gave 0 failures in 107040 checks
  (`signoff sim signoff/coir.toml logic`, 2026-12-22 05:28..05:37 UTC). At tt and ff the deskew runs also
  reach code 0 or 63 (the model's eye is wider than the deskew's range there), so those bits are placed by
  the same rule: against model/data's figures the training gave deskews spread with the bits' skews (tt
  24..39, ff 22..46) where the old rule gave 27..31 and 31 on every bit (`python3 tb/train.py --corner tt`
  and `ff`, each seq, 2026-12-22 05:30..05:33 UTC).
- Result at ss (lane run of 89d1353, 2026-12-22 05:42..06:07 UTC, /work/run3): VREF 24, dqs_delay 8, deskew
  2, tau 3, wt 7, sampling 1209 ps after the launch; 0 errors in 512 bits, 0 in the continuous read;
  eye_height_mv 109.4 mV, centre +2.9 mV; the continuous read's eye 120.2 mV; eye from the decisions
  101.4 mV; one running pass (the instant moved 12 ps). An earlier cut with the old aperture and ideal clocks
  in the running pulse (run of 2c7f083, 05:26..05:47 UTC, /work/run1): VREF 22, 0 errors, 92.7 mV, centre
  +14.6 mV.
- The CI run of 347833f (2026-12-22 06:15..07:28 UTC, /tmp/ci.bmUl) gave the same figures at ss, and at tt
  and ff 0 errors in 512 bits, eyes 137.8 and 171.1 mV, centres 7.5 and 3.7 mV, on VREF 19 / 17, dqs_delay
  20 / 76, deskew 27 / 30, tau 3, wt 2. The budget's timing_margin at tt fell from 0.150 to 0.135 UI in it
  (the specified edges and the new aperture, not run apart; signoff/pending).
- What stays: the model's eye is still 46 % over the lane's at ss (159.9 against 109.4 mV). The amplifier
  output now agrees (h1 179.4 mV in the lane against 172.4 in the model at 1201 ps, run1); the feedback does
  not: a fit of the lane's port (tp - tn) gives steps of 68.4, 31.7, 17.0, 10.6 mV after a 1 against the
  table's 73.4, 47.0, 30.1, 19.3 (rho 0.46..0.62 under data against 0.64 after one 1 at rest), and it moves
  16.5 mV with the bit being decided. model_agreement stays pending.

## lane: CPU a bit (issue 20; a helper's probe, branch s5/cost, not merged)
- What was measured: the lane's transient on 48 bits (one BL16 and one BL32 burst) at tt and ss, one thread,
  KLU: 4.48 / 4.46 CPU s a bit on an idle machine, 90 % of it in the PSP103 device evaluation (about 8 ms a
  Newton iteration, 3.5 iterations a time point); the gaps take about 18 % of the iterations. CI's 9..11
  CPU s a bit came from a loaded machine; the lane runs of this issue gave 3.6 CPU s a bit (runs above).
- Tried: the step cap (100 ps, 1 ns), trtol, reltol, chgtol, abstol/vntol, gear, bypass, no KLU, the
  stimulus as B sources. Only a 100 ps cap kept the words and the eye within 1 mV of the reference (1.13x
  in iterations, saved in the gaps only); settings of 1.65x and more moved the eye by over 1 mV. Not taken:
  the gain is small and it would change every corner's figures.

# Issue 5, second crossed run, 2026-12-22: each block's bench at the crossings on today's cells

Every block bench (benches/crossed/run.py, now with dfeamp, dqsopen and deserlast) ran at the four crossings
of signoff/crossed.toml on commit 27b375c (2026-12-22 19:27..20:15 UTC, six at a time; logs
build/crossed/BENCH/CORNER/sim.log, not committed), amp and pad at tt, ss and ff as well (20:20..20:31).
docs/crossed-corners.md is the table. What failed, and what became of it (one note each below):
- dfeamp at ss_cold and ff_wcs (a test bit decided wrong): the bench's level search, not the dfe; mended.
- deser and deserlast at ss_cold (no operating point): the bench's start-up; mended.
- dqsrx: spacing 13.69 ps at ss_cold; no bandwidth figure at ff_hot_lo and ss_bcs (the whole run voided):
  the output inverter's P/N and the bench's ac measure; mended.
- dqs_delay at ss_cold: edges lost from code 115; at the locked ss not monotonic on rx_bias's current: not
  mended (diagnosis below; pending crossed-dqs_delay).
- deskew: coarse-boundary steps 37.0 / 40.1 ps at ff_hot_lo / ss_bcs, not monotonic at ss_cold: not mended
  (pending crossed-deskew).
- dfe: decision time over 250 ps at three crossings (as at ss; pending dfe-contract), trim step 3.08 mV at
  ff_hot_lo: listed (crossed-dfe).
- rx_amp: the pole the samplers see above 400 MHz at ff, ff_hot_lo and ss_bcs: listed (crossed-rx_amp).

## crossed table: which runs it holds, and runs voided by the lead
- docs/crossed-corners.md (written by benches/crossed/table.py, 2026-12-23 about 00:00 UTC) takes each
  bench's latest log: dfeamp, dqsrx, dqsopen, deserlast and dqsgate at ss_cold were rerun on the merged
  branch (commits 4e644de..93a63d2, 21:16..23:58 UTC); the other benches' logs are the runs of 27b375c.
- Voided by the lead, not by the design: to give the CI run of 93a63d2 the machine, the lead stopped the
  crossed runs' processes (SIGSTOP) at 22:37 UTC for about 65 minutes; signoff's 1800 s time-out then failed
  eight runs (dqsopen at ff_hot_lo, ss_bcs, ff_wcs, dqsgate at ss_cold, ff_hot_lo, ss_bcs, deser at ss_cold,
  ff_hot_lo, ss_bcs; their logs are not kept in the table). dqsopen and dqsgate at ss_cold were rerun and met;
  for dqsgate at ff_hot_lo and ss_bcs and deser at ff_hot_lo, ss_bcs and ff_wcs the table holds the runs of
  27b375c (met; the deser bench's rshunt line came after them). deser at ss_cold in the table is the failed
  run of 27b375c (no operating point); with the bench's rshunt it met every row there (the deser note above
  this section's end, runs of 8d1356c on branch h5/deser), but that run is not in the table.

## rx_amp: the running pole rose with the dfe's third pass (listed, not mended)
- Symptom: bw_run_mhz 391 / 342 / 443 at tt / ss / ff, 437 at ff_hot_lo and 434 at ss_bcs against
  docs/interfaces.md's 320 MHz +-25 % (`signoff sim signoff/crossed.toml amp --corner C`, commit 27b375c,
  2026-12-22 19:27..20:31 UTC); the cell's header gave 308 / 269 / 348 with the second-pass dfe.
- Cause: cload_run_ff, the dfe's input capacitance a side with the clocks running, is 23.1 / 25.1 / 25.3 fF
  (tt / ss / ff) in these runs against 48..50 fF with the second-pass dfe; C_L (27 fF) was set against the
  heavier load and was not re-centred after the dfe's third pass (41dea7c).
- Not mended here: a larger C_L brings the pole back to its contract but slows the amplifier the lane trains
  on, and needs the lane at three corners; the lane is error-free on the lighter load (CI run of 347833f).

## lane: the decision scan's windows one a direction and burst
- Symptom: the decision scan cost 5040 CPU s at ff in the CI run of 347833f (ci-time).
- Cause: the scan shared one window a burst among both directions; in the continuous read the lowest 1 and
  the highest 0 lie far apart, so every copy of both directions ran over the whole span between them.
- Fix: one window a direction and burst (benches/lane/lane.py, measure_decisions); each direction checks
  its bits from WARM after its own window's start. Run: `signoff sim signoff/coir.toml lane --corner tt`,
  commit 1b62b97, 2026-12-22 20:19..21:15 UTC (machine load 7..14): the same decisions as the CI run of
  347833f (eye from the decisions 141.8 mV, 0 errors in 512 bits, stream 0 in 256), cpu_scan_s 651 s.

## issue 5, second crossed run: dqs_delay loses edges at ss_cold from code 115 (diagnosis; not mended)
- Symptom: `signoff sim signoff/crossed.toml dqsdelay --corner ss_cold` (the lead's run, commit 27b375c,
  started 2026-12-22 19:44 UTC, build/crossed/dqsdelay/ss_cold) printed no figure: the measure tof failed at
  code 115 and tor and tof at code 118 on (run.log); the first crossed run (2026-12-20, docs/crossed-corners.md)
  still printed step_max 18.6 ps, step_min -23.2 ps, dcd 275 ps there.
- Where (scratch copies of that run's deck, /work/scratch/dqsdelay, one transient a code, delays at the 6th,
  7th and 8th edge as the bench takes them, 2026-12-22 20:20..20:30 UTC): rising / falling delay 460.0 / 456.9
  ps at code 0, 922 / 915 at 64, 1008 / 1008 at 80 (6.9 ps a code, balanced); at 96 1059 / 1094 (dcd +34.5,
  the rising delay has stopped growing); at 104 the rising delay falls, 1055, 1048, 1044 ps over the three
  edges (not monotonic and no steady state), at 108 1050 -> 1020 and at 110 1049 -> 1003 ps, the falling
  1180 -> 1197. At 115 and above each edge's delay walks by 50..60 ps a period (the output's period at code
  127 is 1.17..1.20 ns against the strobe's 1.25), so after the previous code's delay the bench's window
  (0.3 ns early) no longer holds the edge: that is the "found nothing". Code 127: y1 swings 0.06..1.01 V and
  y2 0.01..1.15 V of 1.14.
- Cause: the two nodes' top-code ramps do not fit in the 625 ps half period at the slow corners on the real
  bias. The cell's balances (snaps, source ratio, switch sizes: its header) were set on the bench's earlier
  flat 20 uA; rx_bias's ibias_dly = (2/3) vdd / R_DL gives 17.3 uA at ss_cold, 17.0 at ss, 20.05 at tt, 23.7
  at ff (operating points of the same deck), so at the slow corners a node carries wcs cmim on 15 % less
  current. At ss_cold a code costs 6.9..7.2 ps against 4.4 at tt (range about 915 ps if it held): at code 64
  the rising edge's y1 ramp takes 203 ps (77 at code 0) and the sense s1 answers 150 ps after y1 crosses
  vdd/2 (79 at code 0); y2 186 ps, s2 174 ps (79). Against ss (105 C, same deck) the cold adds the sense's
  lag (132 / 146 ps at code 64 there): at -40 C and 1.14 V the slow corner's thresholds leave the 3/6 um sense
  barely on at its trip, and the lag grows as the ramp slows. A node at code 127 thus needs about 400 ps to
  its trip and 200+ ps of sense lag, and the completion through the 8/3 um switch (about 1 kohm on some
  190 fF: a 200 ps time constant read off the waveform) has nothing left. The locked corner ss fails the
  same way on today's bench: `signoff sim
  signoff/crossed.toml dqsdelay --corner ss --out build/h/base/dqsdelay/ss` (commit 27b375c, 20:23 UTC):
  delay_min 453.78, range 680.26, step_max 7.141, step_min -9.234, monotonic 0, dcd -162.71, dcd0 -1.817,
  d_delay_dvdd -64.471, idd 581.48, idd64 530.6, first_ps 2577.1 (the header's ss figures, monotonic with
  dcd -7.2, were the flat 20 uA's). tt and ff on the same commit (20:31..20:43 UTC): tt 336.0 / 562.82 /
  5.451 / 2.671 / 1 / -3.205 / -2.513 / -45.767 / 671.4 / 562.29 / 38.254; ff 252.18 / 447.35 / 4.366 /
  2.337 / 1 / 2.608 / 0.452 / -30.29 / 718.96 / 594.58 / 2.8197 (same order).
- Tried (scratch, same decks): sources x19 / x37.5 (20.5 uA-equivalent at ss_cold): code 127 at ss_cold
  1073 / 1115 ps (dcd about +45); with 1.5x switches and snaps as well the code-0 delay grew 42 ps and code
  127 got worse (+90); 1.5x senses: 1024 / 1091 (+67); equal strong snaps (S1 fp 9 um, S2 fn 3.5 um):
  1141 / 1082 (-58), so the ss_cold balance lies between but moves with the corner. x19 on rx_bias's
  third-cut Vgs/R ibias_dly (aba7468: 21.1 / 17.8 / 19.8 / 21.5 uA at ss_cold / ss / tt / ff): code 127
  1018 / 1029 at ss_cold (about +10), 1007 / 978 at ss (about -29). Sources x22 / x43.5 (about 23.8
  uA-equivalent at ss_cold): the whole bench at ss_cold passes (scratch run of the bench deck, 20:43..20:56
  UTC: delay_min 413.9, range 618.0, step_max 6.03, step_min 2.33, monotonic 1, dcd -7.3, dcd0 -1.9,
  d_delay_dvdd -74.7, idd 625.8, idd64 531.0, first_ps 59.3), but ss still misses the duty cycle (range
  541.3, step_max 5.41, monotonic 1, dcd -22.7, first_ps 53.8) and the range falls to 435 ps at tt and
  328 ps at ff (codes 0 / 127: 306 / 741 and 225 / 553 ps) from 563 and 447: a weaker line, not taken.
- Why no mend here: two nodes carry about 300 ps of range each at the slowest corner; with a bias that
  spreads 17.0..23.7 uA over process in the same direction as cmim (and the cold sense's lag on top), the
  line's range spreads about 2:1 between ss_cold and ff, so the current that lets ss_cold's top codes finish
  leaves ff near 330 ps. A mend needs the spread cut (an ibias_dly flat over process, at about 23..24 uA,
  and the snaps' balance scanned again at ss and ss_cold together: at that current ss's dcd was -22.7) or
  shorter ramps per node (the third cut's four nodes, +280..330 ps at code 0). Neither was reachable in this
  session with the seven corners to rerun; the cell is unchanged, its header's figures are now those of
  today's bench.

## issue 5, second crossed run: deskew's coarse boundaries (not mended; branch h5/deskew)
- Symptom (crossed run of 27b375c, 2026-12-22, /work/main/build/crossed/deskew/*/sim.log, `signoff sim
  signoff/crossed.toml deskew --corner C`): ss_cold step 13.7 ps but monotonic 0 (smallest step -5.38 ps);
  ff_hot_lo largest step 36.98 ps (range 453 ps); ss_bcs 40.08 ps (range 692 ps); ff_wcs met. The bench by
  hand on the same cell (below) puts all of it at the coarse boundaries 15>16, 31>32, 47>48: ss_cold
  4.6 / 1.8, -3.8 / -5.4, -3.0 / -1.4 ps (rising / falling edge), ff_hot_lo 21.0 / 37.0, 24.1 / 32.8,
  25.2 / 35.6 ps; the fine steps inside a coarse cell are 10.5..13.0 ps and 5.2..6.5 ps there.
- Cause: a boundary step is b = f (r - 15), f the fine step, r the coarse step over the fine step. The coarse
  step is four gate delays (MOS capacitance, intrinsic delay), the fine step a gate driving cmim; r runs from
  about 14.5 (ss_cold: slow, cold, wcs cmim) to 21.5 (ff_hot_lo: fast, hot, bcs cmim), 1.48 to 1. For b in
  (0, 30] everywhere, r must stay above 15 at every corner and under about 18 where f is largest (ss_bcs,
  f about 9.5 ps): a spread of at most about 1.18. No sizing of the cmim cells meets that (a smaller cell
  lifts ss_cold and raises ff_hot_lo's step to about 41 ps).
- Tried (decks by hand, /work/scratch/deskew/q.py and qr.py: the bench's source, loads and 4th-edge measures on
  a subset of codes, the kit's corner libraries as signoff sets them; one thread, two runs at once; 2026-12-22
  20:20..21:00 UTC, on 27b375c's cell with the fine cells replaced; none committed):
  - PMOS gate capacitors (0.5 x 0.5 um) on the plate switches in place of cmim: fine step 3.5 ps rising,
    6.5 falling at tt (a PMOS capacitor is on only while u is below vdd - |Vtp|), boundary steps 71..108 ps
    rising; code 0 28 ps later at tt. Rejected: one edge only.
  - NMOS + PMOS capacitors with their plates driven to the rails by inverters (off: reversed): code 0 67 ps
    later at tt (the off cells' depletion capacitance) and the step of one cell falling from 12.5 to 6.7 ps
    along the code at ss_bcs. Rejected.
  - Dummy gate loads behind transmission gates: code 0 only 13 ps later at tt, but at ss_bcs the last cell's
    step fell from 18.5 ps (code 0>1) to 1.2 ps (62>63): at 1.14 V and ss both halves of the gate are
    nearly off at mid-rail, just where u crosses r's threshold. Rejected.
  - NMOS + PMOS capacitors (0.42 x 0.45 um each a cell) with plate switches (PMOS to vdd, floating when off,
    as today; NMOS to vss, held at vdd by a 0.15 um PMOS when off, so that no plate is pumped below ground):
    even edges, steps within 15 % along the code. Boundary steps (rising / falling): tt 1.0 / -2.8, 8.0 / 5.4,
    9.1 / 7.5; ss_cold 24.0 / 19.6, 20.8 / 18.6, 20.6 / 22.9; ss_bcs 21.8 / 19.9, 27.9 / 25.2, 27.8 / 29.3;
    ff_hot_lo -18.3 / 1.7, -3.9 / 7.4, -2.8 / 10.3 ps. Code 0 255 / 345 / 356 / 241 ps (206 / 277 / - / 192
    with cmim). The cmim's passives corner is gone, but r now moves with the process: 17.75 at ss_bcs
    against 14.52 at ff_hot_lo on the rising edge (1.22), 17.49 against 16.02 falling (1.09). Moving the
    NMOS / PMOS share (0.30 / 0.50, 0.52 / 0.32), the return NAND's PMOS (3.0, 1.0 um) or the turnaround
    NAND's NMOS (2.6, 0.8 um) gave rising-edge spreads of 1.21, 1.22, 1.22, 1.24, 1.29, 1.16 (the last with a
    falling-edge spread of 1.65).
  - The same with fixed NMOS + PMOS loads (2.0 x 0.45 um) on the return inverters' outputs r1, r3, r5 (the
    inverters cut to 0.5 / 1.0 um), so that part of the coarse step is the fine cells' kind of load: spread
    1.17 rising, 1.13 falling over tt, ss_bcs, ff_hot_lo and ss_cold, but a coarse step of 231 ps at tt (131
    before) and a range of 817 ps. Direction that works, sizes that do not.
- State: cells/deskew.sp unchanged (the cmim cell of 27b375c) but for its header, which no longer claims
  monotonic at every corner. The bench was not rerun on it (the crossed logs above and the header's tt / ss
  / ff figures stand). deskew_step_slow and deskew_range_fast are still met at ss and ff; monotonic at every
  corner (docs/interfaces.md) fails at ss_cold, and step <= 30 ps fails at ff_hot_lo and ss_bcs.
- What a mend needs: a coarse step whose share of the fine cells' kind of load is large (over about two
  thirds by the figures above) at a step near today's 130 ps at tt, so the gates in it must be faster and
  lighter than today's; or switched MOS loads whose threshold dependence matches the gates' (the rising
  edge's 1.22 is the process axis ss against ff at 105 C, 1.14 V). Either changes the code-0 delay the lane
  was trained with, so it goes with a lane rerun.

## issue 5, second crossed run: dfeamp's test bits missed their margins (bench, not the dfe)
- Symptom: the lead's crossed run of commit 27b375c (2026-12-22 19:27..20:15 UTC, `signoff sim
  signoff/crossed.toml dfeamp --corner C`): the test bits' final margins, set for +-30 mV, read T3 -2.8 /
  T4 +57.1 mV at tt, T3 -14.9 / T4 +45.8 at ss, T3 -9.1 / T4 +56.9 at ff; at ss_cold T3 +14.3 mV (ok_t3 0)
  and at ff_wcs T3 +17.2, T4 -31.2 mV (ok_t3 = ok_t4 = 0): row review_l1_decisions failed at both.
- Cause (bench): (1) the levels came from a line through a run at full level and one 40 mV nearer VREF,
  then one correction with the same slope. The margin is far from linear in the level: T3 at ss_cold
  (lead's debug run) rose 0.78 mV a mV from 0 to 40 mV, 0.39 from 40 to 124; at tt (this run) 0.55 from 120
  to 151 mV and 1.52 from 151 to 176. (2) The test bits move each other's margins: at ss_cold T3 went from
  -31.1 to -39.5 mV with its own level held, when T2 moved 120 -> 145 mV and T4 222 -> 203 mV. (3) A level
  that overshoots puts the margin past zero; the latch then decides by the sign of what it was given, its
  kick and the feedback turn over, and the next bit's margin with them. So ss_cold's and ff_wcs's T3 "wrong"
  decisions were the latch deciding 1 on +14.3 / +17.2 mV of margin (right for its input), and ff_wcs's T4
  was read after that wrong 1 with v_F turned over. (4) The aperture came from the supply (102 / 135 / 80
  ps): at ff_hot_lo (1.14 V) the bench read its margins at 135 ps while the latch takes its input at 88.4 ps
  there (90.3 ps in dfetrim of the same run); ss_bcs at 135 against 135.3 here (139.1 in dfetrim).
- Not the dfe: with the margins reached, every test bit is decided right at every corner (below). The
  latch's threshold at trim 0 sits within a few mV of zero margin: in the searches it decided right on
  -6.5 mV (tt, run 4), -4.4 mV (ss, run 5) and -3.6 mV (ff_wcs, run 8 of fc0756c), and decided 1 on +4.0
  mV (ff_wcs, run 4) and +25.0 mV (ss, run 4). T3's kick (+10.4..+21.8 mV, against its 0) is included in
  its -30 mV; at ss_cold the kick deep in runs is +36.1 / -34.5 mV (T1 / T2), in the bit's own direction.
- Fix (benches/dfe/dfe_amp.sp): run A measures the aperture on the deck itself (dfetrim's step search,
  8 runs, the step riding on the amplifier's output through two 0 V sources Vsp / Vsn between ap, an and
  the latches' inputs sp, sn); then the levels are searched: run 0 at full level, run 1 40 mV nearer VREF,
  then a secant step a run on each bit's last two levels, all four bits at once (slope held within 0.1..3,
  step at most 80 mV, level within 0 .. the full 1; a bit within 2 mV holds), until every margin is within
  2 mV of its target, 10 runs at most; a run in which a test bit is decided wrong is not used (its branch
  turned over): that bit steps back halfway to its previous level, the others hold. The clocks-held run for
  the kick stays. Decisions are read 590 ps after the edge (as dfetrim reads; was 450), 1 only with o1 below
  vdd/2 and o2 above, so an undecided latch counts wrong; the test bits' decision times are printed (to
  the transient's time points, about 10..20 ps). A search that runs out prints margins_met = 0 and ok_all =
  0, so the row fails: a scratch copy of this tt deck with nrun = 3 (`ngspice -b`, by hand, 2026-12-22
  21:02..21:05 UTC) printed runs 3, margins_met 0, margins +30.3 / -24.8 / -60.4 / +108.0 mV and ok_all 0
  with all 25 bits right.
- Runs: `nice -n 5 signoff sim signoff/crossed.toml dfeamp --corner C --out build/h/dfeamp/C -j 1`, commit
  dcad61e, 2026-12-22 20:41..21:02 UTC, two at a time (margin / kick in mV, ok):

| corner | aperture ps | runs | T1 | T2 | T3 | T4 | t_decide ps T1..T4 | ok_all |
|---|---|---|---|---|---|---|---|---|
| tt | 99.7 | 6 | +30.3 / +9.4, 1 | -30.1 / -10.7, 1 | -29.3 / +19.0, 1 | +28.3 / -1.0, 1 | 229 / 250 / 229 / 237 | 1 |
| ss | 135.3 | 8 | +28.9 / +13.3, 1 | -30.1 / -16.2, 1 | -29.5 / +12.5, 1 | +29.0 / -2.9, 1 | 322 / 322 / 322 / 330 | 1 |
| ff | 77.2 | 6 | +30.5 / +5.5, 1 | -30.4 / -4.9, 1 | -29.0 / +13.7, 1 | +29.6 / +5.3, 1 | 168 / 169 / 191 / 190 | 1 |
| ss_cold | 139.1 | 6 | +30.1 / +36.1, 1 | -30.0 / -34.5, 1 | -29.7 / +10.4, 1 | +29.2 / -2.5, 1 | 301 / 321 / 301 / 310 | 1 |
| ff_hot_lo | 88.4 | 6 | +30.2 / +1.4, 1 | -30.2 / -0.7, 1 | -29.6 / +16.3, 1 | +30.8 / +0.0, 1 | 208 / 208 / 207 / 221 | 1 |
| ss_bcs | 135.3 | 6 | +29.9 / +11.4, 1 | -30.0 / -11.2, 1 | -30.0 / +10.5, 1 | +28.5 / -3.5, 1 | 322 / 322 / 322 / 330 | 1 |
| ff_wcs | 77.2 | 9 | +29.6 / +2.6, 1 | -30.7 / -4.4, 1 | -31.6 / +21.8, 1 | +29.1 / +5.8, 1 | 183 / 183 / 170 / 170 | 1 |

- The first version of the search (commit fc0756c, no step back) reached the margins at ss_cold in 6 runs
  (the same figures) and at ff_wcs only in its 10th and last run (-31.3 / +28.0 mV), after two runs with T3
  decided wrong had thrown T4's secant to 271 mV; hence the step back.
- What stays: ff_wcs takes 9 of the 10 runs (T3 and T4 move each other's margins: T3's moved +1.1 mV when
  only T4's level moved +2.6 mV, runs 6 -> 7); docs/review.md's L1 row and README's dfe row still quote the 2026-12-20
  figures (not changed here).

## issue 5, second crossed run: dqs_rx's spacing error at ss_cold and its bench's bandwidth measure
- Symptom (lead's crossed run of 27b375c, 2026-12-22 19:36 UTC, build/crossed/dqsrx): at ss_cold
  spacing_err_ps 13.69 against review_r5_spacing (<= 10 ps), pad_spacing_err 5.8 ps, delay 224 ps; at
  ff_hot_lo and ss_bcs the measure f3 found nothing, and signoff voided every figure of those runs.
- Cause, bench: the first stage's gain does not roll off for good: above about 50 GHz it settles on a floor
  of 4.5..5.4 dB (scratch ac runs to 2 THz at tt, ss, ss_bcs, ff_hot_lo, 2026-12-22 ~20:50 UTC). Where
  the 10 MHz gain is under about 8 dB (bcs rppd loads: 6.8 dB at ss_bcs, 7.4 dB at ff_hot_lo) it never
  falls 3 dB under it, so a longer sweep would not have helped. The failed measure then made
  `let bw_mhz = f3/1e6` an ngspice error, which voids the run, though no other figure used f3.
- Fix, bench (benches/dqs_rx/dqs_rx.sp): the ac section is last in the deck; the -3 dB measure (same
  sweep, 10 MHz..50 GHz, 40 points a decade, same definition) runs only when the sweep holds a point 3 dB
  under the 10 MHz gain, so tt, ss and ff print the same bw_mhz as before (16552 / 35337 / 14556 against
  16565 / 35174 / 14574 with the old inverter); without one it prints bw_mhz = 0, which fails any
  bandwidth bar plainly, with an echo saying why. New figure gdrop_2g_db (gain at 2 GHz less gain at 10
  MHz, found at every corner; the cell's ">= 2 GHz" is gdrop_2g_db > -3): +1.5..+2.3 dB at all seven.
- Cause, cell (scratch decks of bench dqsrx with the crossings of x1's stages measured each cycle,
  /work/scratch/dqsrx, 2026-12-22 20:20..20:50 UTC): at ss_cold, in the 4th data cycle (the worst),
  the pads' high time was 4.45 ps short, stage 1..3's differential crossings 5.06 ps (equaliser and
  stages 1..3 add 0.6 ps there, -0.6..+0.9 ps at the seven corners: neither the equaliser nor rppd
  against MOS),
  a3n's crossing of the replica's vm 5.59 ps, out 13.69 ps. Two steps at the single-ended end:
  (1) the output inverter: on a3's slow ramp its output rise lags its fall with its input centred on its
  own dc threshold; with 3/6 um out's high time came 3.3..7.4 ps short of a3n's at the seven corners
  (steady cycles), more in the first cycles; (2) the stage-3 common mode at the crossing instants: the
  loop holds its average 2..5 mV under vm, which put the crossings 4..9 mV under vm at ss and made up
  +3..+7 ps of (1) at tt, ss, ff and the other crossings; at ss_cold the tail node t3 jumps some 50 mV at each
  crossing (the pair's Vgs at half current against the stage-2 swing), the tail current charging it
  lifts the common mode, and the crossings sat 0.4..2.4 mV above vm (-1.2 ps instead of +3..+7).
  ss_bcs had the same lack (10.5 ps in the first cycles, hidden by the voided run).
- Fix, cell (cells/dqs_rx.sp): output inverter and its dummy 3/6 -> 3/7 um, the replica 1.5/3 ->
  1.5/3.5 um (same P/N ratio, so the dc threshold still tracks). Tried in scratch: PMOS 9 um (inverter's
  own share +11 ps at ss_cold, too far), 4.5 um (-19 ps), stage-3 pair 6/0.13 um (ss_cold 8.3 ps but ss
  +4 ps of delay), cross-coupled inverters between out and outd (1.5/3, 0.5/1, 0.3/0.6 um: a latch at the
  larger size, ss delay 190..205 ps at the smaller). The receiver's own share of the high-time error is
  now -1..+5 ps at the seven corners, against the channel's -6..0 ps.
- Runs (`nice -n 5 signoff sim signoff/crossed.toml dqsrx --corner C --out build/h/dqsrx/C -j 1`, commit
  bf9642d, 2026-12-22 21:02..21:07 UTC, review_r5_spacing met at every one):

  | corner | spacing_err_ps | pad_spacing_err_ps | delay rise / fall ps | rise_ps | idd_ua | bw_mhz | gdrop_2g_db | ofs_mv | ofs0_mv |
  | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
  | tt | 3.71 | 6.00 | 135.7 / 137.4 | 85.0 | 1020.6 | 16552 | 1.92 | 33.08 | 0.32 |
  | ss | 4.28 | 5.61 | 169.7 / 172.4 | 105.8 | 884.1 | 35337 | 2.26 | 33.51 | 0.00 |
  | ff | 3.54 | 6.32 | 117.7 / 121.7 | 79.4 | 1189.2 | 14556 | 1.50 | 32.16 | 0.34 |
  | ss_cold | 6.72 | 5.81 | 220.8 / 219.2 | 136.3 | 850.3 | 15714 | 1.96 | 33.09 | 0.28 |
  | ff_hot_lo | 3.96 | 6.08 | 125.0 / 129.4 | 99.9 | 1151.7 | 0 (none) | 1.85 | 31.69 | 1.04 |
  | ss_bcs | 6.05 | 6.03 | 175.3 / 176.3 | 135.2 | 913.2 | 0 (none) | 2.01 | 28.11 | 0.24 |
  | ff_wcs | 3.16 | 5.90 | 123.3 / 126.5 | 69.5 | 1141.2 | 12880 | 1.75 | 38.50 | 0.18 |

  Against the 3/6 um inverter: rising delay tt 136.1 -> 135.7, ss 171.0 -> 169.7, ff 117.4 -> 117.7 ps;
  falling delay 2.4..2.7 ps longer (tt 134.7 -> 137.4, ss 170 -> 172.4, ff 119 -> 121.7 ps); idd at tt
  1013.5 -> 1020.6 uA (+0.7 %); ofs_mv within 0.5 mV, ofs0_mv 0.0..0.34 mV (was 0.48..0.81).
- Mismatch, scratch (tt, 10 seeds, seed 1..10, the receiver's share of the high time at the 23rd cycle,
  decks of bench dqsrx with tran only, /work/scratch/dqsrx, 2026-12-22 21:10..21:28 UTC): with the kit's
  MOS and rppd mismatch models 17.7 ps rms for the 3/6 um inverter and 17.6 ps rms for 3/7 um (every seed
  moved by +3.0 ps, the spread unchanged; worst spacing_err of the ten 33.8 and 30.6 ps); with MOS
  mismatch alone 8.3 ps rms for 3/7 um, as the header's 8.3 ps (which was MOS alone). The rppd mismatch
  doubles the receiver's random duty error: not in the corner bench and not mended here; an open item for
  R5 (which rppds carry it was not run).
- Not run: the dc-offset mismatch run with 3/7 um. docs/crossed-corners.md (the first crossed run) and the project's
  pending row crossed-dqs_rx are left as they were.

## issue 5, second crossed run: deser, deserlast: no operating point at ss_cold (branch h5/deser)
- Symptom: in the lead's crossed run of 27b375c (2026-12-22, `signoff sim signoff/crossed.toml deser
  --corner ss_cold --out build/crossed/deser/ss_cold -j 1`, 19:48 UTC, and deserlast the same) both benches
  printed no figure: "Dynamic gmin stepping failed ... True gmin stepping failed ... source stepping failed
  ... Transient op failed, timestep too small", every node nan. Both ran at tt, ss, ff and the three other
  crossings (each operating point there by dynamic gmin stepping). In the first crossed run (2026-12-20)
  deser ran at ss_cold, before the bench had the real dfe on the clocks.
- Where (by hand, on a scratch copy of the ss_cold run.sp with an `op` in place of the control, ngspice -b,
  /work/scratch/deser, 2026-12-22 20:19..20:30 UTC): as run, the op failed after 8 min 49 s CPU (every node
  nan). With the dfe instance taken out it converged by dynamic gmin stepping in under a minute: clk_in 6 nV,
  clk_e 1.14 V, clk_o 2 nV, sclk 42 nV; clk_div, the deskew and the 2:8 (all held by rst) have their states.
  With the dfe and `.option rshunt=1e12` it converged the same way, and showed the nodes: the clk_e latch
  (XLe, clk_e high: held evaluating) has its bootstrapped tail gates g1 / g2 at 2.4 / 5.5 mV (only Cb to
  clkd; Mg1/Mg2 off), x1 = s1 = 0.148 V and x2 = 0.221 V (tails off, M9/M10 off, Meq off: only off
  currents) and its second stage at its balanced point, p1 = p2 = 0.5494 V. The clk_o latch (clk_o low,
  precharging) is defined: g1 0.1 uV (tied to tp), p1 = p2 2 nV. These are the nodes of the amp bench's
  failure (issue 5, "rx_amp bench: no operating point with the held latch at ss, -40 C"). ss_cold is the
  only corner with slow devices at -40 C, where the off currents that are those nodes' only DC paths are the
  smallest: a scratch op of one Mg1 (nmos 0.5/0.13 um, gate at its source, 0.1 V across) gave 0.80 fA at
  ss, -40 C against 590 fA at ff, -40 C, 2.6 pA at tt, 9.3 pA at ss, 105 C, 497 pA at ff_hot_lo; one M9
  (pmos 3/0.13 um off, 0.94 V across) 0.29 pA against 31 / 81 / 381 pA / 15.7 nA (the same order of
  corners; /work/scratch/deser/leak, 2026-12-22 21:25 UTC).
- Bench, not circuit: the strobe idles low before the preamble (dqs_gate closes low), so clk_e (deskew's
  complement output) is high between reads in the chip as at the bench's t = 0, and a held StrongARM's
  tail gates and internal nodes float by design. The first clk_e fall defines every one of them (Mg1/Mg2
  tie g to tp/tn, M9/M10 pull x high, Meq joins s1 and s2, MR1/MR2 reset p1 and p2), and the preamble
  gives two strobe periods of edges before the first data bit while rst holds the 2:8. In the chip the
  held latch settles to a state that its leakage and noise choose, which no block reads: the 2:8 takes de
  only after the framing release. clk_div, the deskew and the 2:8 need no help (above). No cell changed.
- The other benches with the dfe: dfe_fb.sp, dfe_trim.sp and dfe_amp.sp start both clocks low (pulse from
  0), so both latches precharge at t = 0 and every latch node has a DC path (dfe, dfetrim and dfeamp gave
  figures at ss_cold in the lead's run; dfe_fb and dfe_trim go straight to gmin stepping with noopiter). amp.sp holds
  clk_e high and has `rshunt=1e12` (issue 5). The lane holds the same latch: front_text ties the dfe's
  clk_e to ck1 = vdd, and in the whole lane each bit's clk_e is high while the strobe idles; it has no
  rshunt and converges at tt, ss, ff (CI). The lane is not a block bench and has not been run at the
  crossings (not run here either); run at ss_cold it would likely need the same option (not tried).
- Fix: `.option rshunt=1e12` (1 Tohm from every node to ground) in gen_deser.py's Options section, with
  the reason beside it, both decks regenerated (commit 8d1356c). A .nodeset was not tried (it crashed this
  ngspice in the amp bench). 1 pA at 1 V into the 2:8's and clk_div's fF nodes over an 88 ns run moves them
  under 0.1 mV.
- Runs, commit 8d1356c (the rshunt line), "after": `nice -n 5 signoff sim signoff/crossed.toml deser
  --corner C --out build/h/deser/C -j 1` and the same for deserlast, 2026-12-22: ss_cold both 20:32..20:44
  UTC, deserlast tt / ss / ff 20:43..20:55, deser tt 20:43..21:00, ss 21:00..21:11, ff 21:11..21:24; every
  run exit 0, every row met (review_r11_q_stable, review_l5_frame_code0 / code63, review_l5_misframed,
  review2_case2_last_word_bursts; review2_case2_last_word). "before": signoff's run.sp of each after-run
  with the rshunt line taken out, run by hand (`ngspice -b run.sp`, /work/scratch/deser/before/BENCH/C),
  deserlast tt / ss / ff 20:55..21:04, deser tt / ss / ff 21:04..21:38 UTC. At ss_cold the before-run is the
  lead's (no operating point, no figure).

deser:

| corner | run | frame_ok_d0 | frame_ok_d63 | misframed_d0 | misframed_d63 | words_bad_d0 | words_bad_d63 | words_ok | words_sent | words_read | last_word_ok | q_stable_min_ns | q_change_early_ns | q_change_late_ns | wr_margin_ns | wr_setup_ns | wr_width_ns | release_ns | dly_min_ns | dly_max_ns | t_sclk_ps | idd_ua |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | after | 1 | 1 | 0 | 0 | 0 | 0 | 16 | 16 | 16 | 1 | 4.2195 | 0.88921 | 1.6698 | 3.9 | 0.35356 | 0.65698 | 0.54206 | 0.33848 | 1.0383 | 134.88 | 116.64 |
| tt | after | 1 | 1 | 0 | 0 | 0 | 0 | 16 | 16 | 16 | 1 | 4.4536 | 0.44005 | 0.98647 | 4.0523 | 0.24284 | 0.64874 | 0.56469 | 0.24792 | 0.73511 | 93.975 | 126.37 |
| tt | before | 1 | 1 | 0 | 0 | 0 | 0 | 16 | 16 | 16 | 1 | 4.4536 | 0.44006 | 0.98647 | 4.0523 | 0.2418 | 0.64874 | 0.56469 | 0.24793 | 0.73511 | 93.975 | 126.37 |
| ss | after | 1 | 1 | 0 | 0 | 0 | 0 | 16 | 16 | 16 | 1 | 4.2202 | 0.92568 | 1.7055 | 3.8793 | 0.36637 | 0.6653 | 0.5375 | 0.34665 | 1.042 | 136.71 | 116.11 |
| ss | before | 1 | 1 | 0 | 0 | 0 | 0 | 16 | 16 | 16 | 1 | 4.2202 | 0.92568 | 1.7055 | 3.8793 | 0.36637 | 0.6653 | 0.5375 | 0.34665 | 1.042 | 136.71 | 116.11 |
| ff | after | 1 | 1 | 0 | 0 | 0 | 0 | 16 | 16 | 16 | 1 | 4.6088 | 0.11751 | 0.50872 | 4.1531 | 0.1588 | 0.64616 | 0.58432 | 0.18341 | 0.52793 | 65.161 | 139.81 |
| ff | before | 1 | 1 | 0 | 0 | 0 | 0 | 16 | 16 | 16 | 1 | 4.6087 | 0.11745 | 0.50872 | 4.1531 | 0.1588 | 0.64616 | 0.58445 | 0.18342 | 0.52793 | 65.235 | 139.81 |

deserlast:

| corner | run | last_word_ok | words_ok | words_sent | words_read | wr_end_ns | wr_margin_ns | wr_setup_ns | wr_width_ns | dly_min_ns | dly_max_ns | dly_first_err_ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | after | 1 | 4 | 4 | 4 | 1.7248 | 3.9043 | 0.35606 | 0.65724 | 0.33915 | 1.0421 | 3.466 |
| tt | after | 1 | 4 | 4 | 4 | 0.83738 | 4.0538 | 0.24286 | 0.64936 | 0.24904 | 0.74037 | 2.855 |
| tt | before | 1 | 4 | 4 | 4 | 0.83738 | 4.0538 | 0.24147 | 0.65183 | 0.24904 | 0.74037 | 2.854 |
| ss | after | 1 | 4 | 4 | 4 | 1.7927 | 3.8847 | 0.36916 | 0.66982 | 0.34723 | 1.048 | 5.285 |
| ss | before | 1 | 4 | 4 | 4 | 1.7927 | 3.8847 | 0.36916 | 0.6696 | 0.34724 | 1.048 | 5.286 |
| ff | after | 1 | 4 | 4 | 4 | 0.21678 | 4.1555 | 0.15896 | 0.64746 | 0.18464 | 0.53817 | 3.055 |
| ff | before | 1 | 4 | 4 | 4 | 0.21678 | 4.1555 | 0.15896 | 0.64682 | 0.18465 | 0.53817 | 3.056 |

- What moved: wr_setup_ns at tt by +1.0 ps (deser) and +1.4 ps (deserlast), deserlast's wr_width_ns by -2.5
  / +0.2 / +0.6 ps at tt / ss / ff, at ff deser's release_ns by -0.13 ps, t_sclk_ps by -0.07 ps and
  q_change_early_ns by +0.06 ps, and the fifth digit of a few others; nothing at ss in deser. Not traced:
  the start differs (the held latch begins from the balanced point) and with it the transient's time grid
  (20 ps at most), on which the crossings are interpolated; 1 pA into fF nodes cannot move a CMOS edge by a
  picosecond. At ss_cold the figures lie next to ss's (q_stable_min_ns 4.2195 against 4.2202; the first
  crossed run, lumped clock loads: 4.21); dly 0.338..1.038 ns against 0.264..0.975 then.
