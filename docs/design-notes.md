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
- Fix: see the swap log below for the timing of each run and what was changed.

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
