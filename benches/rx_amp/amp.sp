rx_amp bench: output common mode (R1), gain, bandwidth, second pole, step tail, linearity, current, load
* The amplifier under test (X1) is loaded as in the lane (cells/dq_bit.sp): the dfe's inputs (cells/dfe.sp,
* two StrongARM latches with their trim fingers) and 16 fF of wire a side. Its dfe's clocks are held in
* the state the lane spends every half period in, and in which an idle lane waits (clk_e high: that latch
* evaluating, its input pair on; clk_o low: that latch precharging); the op, ac, noise, step and dc runs
* see that load. X6 is the same amplifier and load with the clocks running at 800 MHz: its step response,
* read at the sampling instants, checks that the held state stands for the running load. Both dfes run
* with fb_en = 0 (port to vss, the legs' rest level), so their decisions hold through the check's step.
* With its inputs equal, X1's held latch may find its balanced (metastable) operating point rather than a
* decided one; its input pair sits in triode at V_DS near 0 either way, and the load differs by under
* 1 fF (49.3 fF decided against 50.1 fF balanced, ff).
* Prints (one a line):
*   vcm_out_v, vcm_vref_lo_v, vcm_vref_hi_v   output common mode at vref = 0.18, 0.10, 0.30 V (R1)
*   idd_ua, idd_off_ua    amplifier supply current with en = 1 and en = 0; cal_out_uv output with cal = 1
*   gain_db, bw_mhz, p2_ratio   differential gain at 1 MHz, its -3 dB frequency, second pole / first
*   gain_vref_lo_db, gain_vref_hi_db   the gain at the ends of the VREF range
*   cload_dfe_ff          the dfe's input capacitance a side, differential, from the current into its
*                         inputs at 320 MHz (held clocks)
*   cout_total_ff         all the capacitance a side on the output (amplifier, wire, dfe), from the
*                         differential output admittance at 320 MHz (a test current, dq at ac 0)
*   noise_out_mv_rms      differential output noise, 10 kHz..100 GHz
*   tau_ps                tail time constant of a +-50 mV step, 20..80% of the swing (held clocks)
*   tau_held_ps, tau_run_ps   tail time constant of a 30 mV step (decisions held at 1) from the output
*                         read 10 ps before each sampling edge, for held (X1) and running (X6) clocks
*   bw_run_mhz            1 / (2 pi tau_run_ps): the pole that the samplers see with the clocks running
*   gain_run_ratio        settled step at the sampling instants, running over held
*   cload_run_ff          the dfe's input capacitance a side with the clocks running:
*                         cload_dfe_ff + (tau_run / tau_held - 1) cout_total_ff
*   wake_ns, lin_err_pct  common-mode settling after en rises; gain error at +-150 mV

* ---- Include ----
* signoff supplies the kit models, .temp, .param vdd and vddq, and the cells rx_amp and dfe.

* ---- Options ----
* rshunt 1 Tohm from every node to ground: with clk_e held high, X1's evaluating latch has nodes that
* no DC path holds (the bootstrapped tail gates g1, g2 behind their Cb, and the first stage's x and
* floating sources with the tails off), and its second stage sits at its balanced point; at ss, 1.14 V,
* -40 C no operating point was found without it (gmin and source stepping failed; docs/design-notes.md, "rx_amp bench: no operating point with the held latch at ss, -40 C").
* Against the 5 kohm outputs and the microamp branches it moves nothing (tt, ss and ff figures as before).
.option reltol=1e-4 rshunt=1e12

* ---- Parameters ----
* vr: vref of X1 and X6; cw: wire a side, amplifier to samplers (cells/dq_bit.sp, Cwap/Cwan)
.param vr=0.18 cw=16f
* cl: the lane's load a side on X2..X5, whose figures are static or common mode: the dfe's input as
* cload_dfe_ff prints it at tt (47.6 fF), plus the wire
.param cl=64f
* ib: the bias current from rx_bias (ibias_amp), 20 uA at tt; `--at ib=13.07u` runs the amplifier on the
* current that rx_bias gives at another corner (bias.sp's i_amp_ua), since rx_bias is constant-gm and
* the amplifier's gain rests on that tracking
.param ib=20u

* ---- Force ----
* Each instance has its own vdd source, so one operating point gives every current.
* X1 (held clocks) and X6 (running clocks) share dq: vref - 50 mV, up to vref + 50 mV at 1 ns (tau_ps;
* X6's decisions turn), down to vref + 20 mV at 6 ns (the load check: decisions stay at 1, since the
* output stays 50 mV or more above the threshold).
Vdd1 vdd1 0 {vdd}
Vdd6 vdd6 0 {vdd}
* the dfes' supplies, apart from the amplifiers' (idd_ua is the amplifier's alone)
Vdf1 vdf1 0 {vdd}
Vdf6 vdf6 0 {vdd}
Vr1 vr1 0 {vr}
Vdq1 dq1 0 dc {vr} ac 1 pwl(0 {vr-0.05} 1n {vr-0.05} 1.01n {vr+0.05} 6n {vr+0.05} 6.01n {vr+0.02})
Ib1 vbb ib1 {ib}
Ib6 vbb ib6 {ib}
* test current for the output admittance (switched on in the control section)
Iout op1 on1 dc 0 ac 0
* X2, X3: dq = vref at the ends of the VREF range (common mode over the range)
Vdd2 vdd2 0 {vdd}
Vr2 vr2 0 0.10
Vdq2 dq2 0 dc 0.10 ac 1
Ib2 vbb ib2 {ib}
Vdd3 vdd3 0 {vdd}
Vr3 vr3 0 0.30
Vdq3 dq3 0 dc 0.30 ac 1
Ib3 vbb ib3 {ib}
* X4: cal = 1 with dq at a long 1 (0.36 V): both inputs must see vref
Vdd4 vdd4 0 {vdd}
Vr4 vr4 0 {vr}
Vdq4 dq4 0 0.36
Ib4 vbb ib4 {ib}
* X5: en = 0 at the operating point (ibias still fed, as when rx_bias stays on); en rises at 10 ns
Vdd5 vdd5 0 {vdd}
Vr5 vr5 0 {vr}
Ib5 vbb ib5 {ib}
Von on 0 {vdd}
Ven5 en5 0 pwl(0 0 10n 0 10.1n {vdd})
Vbb vbb 0 {vdd}
Voff off 0 0
* dfe clocks. Held (X1): clk_e high, clk_o low. Running (X6): 800 MHz, 40 ps edges, clk_e crossing
* vdd/2 at 0.32 ns + k 1.25 ns, clk_o at 0.945 ns + k 1.25 ns (the sampling instants, every 625 ps);
* 11 periods (to 14 ns, past the check's last sample), then both low, so the rest of the run is cheap.
* Codes of both dfes: fb_en = 0, tau = 3, wt = 4, trims 0 (the trim fingers' gates are on the inputs
* at every code; a full trim moves the load by 0.2 fF).
Vce6 cke6 0 pulse(0 {vdd} 0.3n 40p 40p 585p 1.25n 11)
Vco6 cko6 0 pulse(0 {vdd} 0.925n 40p 40p 585p 1.25n 11)

* ---- DUT ----
X1 dq1 vr1 op1 on1 ib1 on off vdd1 0 rx_amp
X6 dq1 vr1 op6 on6 ib6 on off vdd6 0 rx_amp
X2 dq2 vr2 op2 on2 ib2 on off vdd2 0 rx_amp
X3 dq3 vr3 op3 on3 ib3 on off vdd3 0 rx_amp
X4 dq4 vr4 op4 on4 ib4 on on vdd4 0 rx_amp
X5 vr5 vr5 op5 on5 ib5 en5 off vdd5 0 rx_amp
* X1's load: wire, then the dfe through 0 V sources that read its input current
Cw1p op1 0 {cw}
Cw1n on1 0 {cw}
Vsp op1 ip1 0
Vsn on1 in1 0
Xd1 ip1 in1 vdf1 0 off 0 de1 do1 0 vdf1 vdf1 vdf1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdf1 0 dfe
Cde1 de1 0 10f
Cdo1 do1 0 10f
* X6's load: the same, clocks running
Cw6p op6 0 {cw}
Cw6n on6 0 {cw}
Xd6 op6 on6 cke6 cko6 off 0 de6 do6 0 vdf6 vdf6 vdf6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdf6 0 dfe
Cde6 de6 0 10f
Cdo6 do6 0 10f
* X2..X5: the lane's load as a capacitor
C2p op2 0 {cl}
C2n on2 0 {cl}
C3p op3 0 {cl}
C3n on3 0 {cl}
C4p op4 0 {cl}
C4n on4 0 {cl}
C5p op5 0 {cl}
C5n on5 0 {cl}

* ---- Measures, Probe, Control ----
.control
op
let vcm = (v(op1)+v(on1))/2
let vcm_lo = (v(op2)+v(on2))/2
let vcm_hi = (v(op3)+v(on3))/2
let idd = -i(vdd1)*1e6
let idd_off = -i(vdd5)*1e6
let calo = (v(op4)-v(on4))*1e6
echo "vcm_out_v = $&vcm"
echo "vcm_vref_lo_v = $&vcm_lo"
echo "vcm_vref_hi_v = $&vcm_hi"
echo "idd_ua = $&idd"
echo "idd_off_ua = $&idd_off"
echo "cal_out_uv = $&calo"
* small signal: dq ac 1, vref ac 0
ac dec 50 1e6 100e9
let vd = v(op1)-v(on1)
meas ac g1 find vdb(vd) at=1e6 > /dev/null
let g3db = g1-3
let gain = g1
meas ac f3 when vdb(vd)=g3db > /dev/null
meas ac ph3 find vp(vd) at=f3 > /dev/null
let bw = f3/1e6
* second pole from the phase at the -3 dB point: phi = -45 deg - atan(f3/p2)
let exc = -ph3 - pi/4
if exc lt 1e-4
  let exc = 1e-4
end
let p2r = 1/tan(exc)
echo "gain_db = $&gain"
echo "bw_mhz = $&bw"
echo "p2_ratio = $&p2r"
let vd2 = v(op2)-v(on2)
let vd3 = v(op3)-v(on3)
meas ac g2 find vdb(vd2) at=1e6 > /dev/null
meas ac g3 find vdb(vd3) at=1e6 > /dev/null
echo "gain_vref_lo_db = $&g2"
echo "gain_vref_hi_db = $&g3"
* the dfe's input capacitance a side (differential): C = Im(I/V)/w, I the current into its inputs
let cdv = imag((i(vsp)-i(vsn))/vd)/(2*pi*frequency)*1e15
meas ac cdfe find cdv at=320e6 > /dev/null
echo "cload_dfe_ff = $&cdfe"
set cdfe_s = "$&cdfe"
* all the capacitance a side on X1's output: a differential test current, dq at ac 0; the
* differential admittance Y holds C/2, so C a side = 2 Im(Y)/w
alter @vdq1[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 320e6 320e6
let ctot = 2*imag(-1/(v(op1)-v(on1)))/(2*pi*320e6)*1e15
echo "cout_total_ff = $&ctot"
set ctot_s = "$&ctot"
alter @iout[acmag] = 0
alter @vdq1[acmag] = 1
* output noise, differential, integrated 10 kHz..100 GHz (the 320 MHz pole bounds it)
noise v(op1,on1) vdq1 dec 20 1e4 100e9
* (the integrated noise is the current plot after the run)
let nout = onoise_total*1e3
echo "noise_out_mv_rms = $&nout"
* steps: +-50 mV about vref at 1 ns, then -30 mV at 6 ns; wake of X5 from 10 ns
* the stop sits off the 50 ps grid of the late, quiet steps: a stop on it (60 ns) left a last step of a
* few ulps, and ngspice aborted there ('timestep too small' at tstop)
tran 10p 60.02n 0 50p
* tail time constant from the 20%..80% points of the settled swing (X1)
let vdt = v(op1)-v(on1)
meas tran v0 find vdt at=0.99n > /dev/null
meas tran v1 find vdt at=3.9n > /dev/null
let l20 = v0+0.2*(v1-v0)
let l80 = v0+0.8*(v1-v0)
meas tran t20 when vdt=l20 rise=1 > /dev/null
meas tran t80 when vdt=l80 rise=1 > /dev/null
let tau = (t80-t20)/ln(4)*1e12
echo "tau_ps = $&tau"
* load check: the 6 ns step read 10 ps before clk_e's edges at 6.57 and 7.82 ns (a clock period
* apart; 5.32 ns before the step, 12.82 ns settled), held and running: tau = 1.25 ns / ln(ratio of the
* distances to the settled value). At one phase of each period, the running load's periodic kick drops out.
let vd6 = v(op6)-v(on6)
meas tran ha find vdt at=6.56n > /dev/null
meas tran hb find vdt at=7.81n > /dev/null
meas tran hz find vdt at=12.81n > /dev/null
meas tran hs find vdt at=5.31n > /dev/null
meas tran ra find vd6 at=6.56n > /dev/null
meas tran rb find vd6 at=7.81n > /dev/null
meas tran rz find vd6 at=12.81n > /dev/null
meas tran rs find vd6 at=5.31n > /dev/null
let tauh = 1250/ln((ha-hz)/(hb-hz))
let taur = 1250/ln((ra-rz)/(rb-rz))
let grat = (rs-rz)/(hs-hz)
let crun = $cdfe_s + (taur/tauh - 1)*$ctot_s
echo "tau_held_ps = $&tauh"
echo "tau_run_ps = $&taur"
let bwr = 1e6/(2*pi*taur)
echo "bw_run_mhz = $&bwr"
echo "gain_run_ratio = $&grat"
echo "cload_run_ff = $&crun"
* wake: en rising at 10 ns, output common mode within 5 mV of its final value
let vcm5 = (v(op5)+v(on5))/2
meas tran vcmf find vcm5 at=59n > /dev/null
let werr = abs(vcm5-vcmf)-0.005
meas tran tw when werr=0 fall=last > /dev/null
let wake = (tw-10.05n)*1e9
echo "wake_ns = $&wake"
* linearity: large-signal gain at +-150 mV against the small-signal gain
dc vdq1 0.03 0.33 0.005
let vdd_ = v(op1)-v(on1)
let a0 = (vdd_[31]-vdd_[29])/0.01
let gp = (vdd_[60]-vdd_[30])/0.15
let gn = (vdd_[30]-vdd_[0])/0.15
let ep = abs(1-gp/a0)*100
let en = abs(1-gn/a0)*100
let lin = ep
if en gt ep
  let lin = en
end
echo "lin_err_pct = $&lin"
.endc
.end
