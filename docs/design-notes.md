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
