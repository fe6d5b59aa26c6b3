rx_amp bench: output common mode (R1), gain, bandwidth, second pole, step tail, linearity, current
* ---- Include ----
* signoff supplies the kit models, .temp, .param vdd and vddq, and the cell rx_amp.
* ---- Options ----
.option reltol=1e-4
* ---- Parameters ----
.param vr=0.18 vstep=0.05 cl=20f
* ---- Force ----
* Each instance has its own vdd source, so one operating point gives every current.
* X1: the measured amplifier, vref = 0.18 V, dq around it (ac, dc sweep and step)
Vdd1 vdd1 0 {vdd}
Vr1 vr1 0 {vr}
Vdq1 dq1 0 dc {vr} ac 1 pwl(0 {vr-vstep} 1n {vr-vstep} 1.01n {vr+vstep})
Ib1 vbb ib1 20u
* X2, X3: dq = vref at the ends of the VREF range (common mode over the range)
Vdd2 vdd2 0 {vdd}
Vr2 vr2 0 0.10
Vdq2 dq2 0 dc 0.10 ac 1
Ib2 vbb ib2 20u
Vdd3 vdd3 0 {vdd}
Vr3 vr3 0 0.30
Vdq3 dq3 0 dc 0.30 ac 1
Ib3 vbb ib3 20u
* X4: cal = 1 with dq at a long 1 (0.36 V): both inputs must see vref
Vdd4 vdd4 0 {vdd}
Vr4 vr4 0 {vr}
Vdq4 dq4 0 0.36
Ib4 vbb ib4 20u
* X5: en = 0 at the operating point (ibias still fed, as when rx_bias stays on); en rises at 10 ns
Vdd5 vdd5 0 {vdd}
Vr5 vr5 0 {vr}
Ib5 vbb ib5 20u
Von on 0 {vdd}
Ven5 en5 0 pwl(0 0 10n 0 10.1n {vdd})
Vbb vbb 0 {vdd}
Voff off 0 0
* ---- DUT ----
X1 dq1 vr1 op1 on1 ib1 on off vdd1 0 rx_amp
X2 dq2 vr2 op2 on2 ib2 on off vdd2 0 rx_amp
X3 dq3 vr3 op3 on3 ib3 on off vdd3 0 rx_amp
X4 dq4 vr4 op4 on4 ib4 on on vdd4 0 rx_amp
X5 vr5 vr5 op5 on5 ib5 en5 off vdd5 0 rx_amp
* the DFE latch input gates, about 20 fF on each output (not in the cell)
C1p op1 0 {cl}
C1n on1 0 {cl}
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
* output noise, differential, integrated 10 kHz..100 GHz (the 320 MHz pole bounds it)
noise v(op1,on1) vdq1 dec 20 1e4 100e9
setplot noise2
let nout = onoise_total*1e3
echo "noise_out_mv_rms = $&nout"
* step +-50 mV about vref: tail time constant from the 20%..80% points of the settled swing
tran 2p 60n
let vdt = v(op1)-v(on1)
meas tran v0 find vdt at=0.99n > /dev/null
meas tran v1 find vdt at=3.9n > /dev/null
let l20 = v0+0.2*(v1-v0)
let l80 = v0+0.8*(v1-v0)
meas tran t20 when vdt=l20 rise=1 > /dev/null
meas tran t80 when vdt=l80 rise=1 > /dev/null
let tau = (t80-t20)/ln(4)*1e12
echo "tau_ps = $&tau"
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
let n0 = 30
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
