* dfe bench: the IIR feedback of the sampler pair (cells/dfe.sp), its codes, off states, timing and supply
* current, at one corner. The trim, the aperture and L6 are bench dfetrim (benches/dfe/dfe_trim.sp), so that
* the planted faults of R2 and R7, which rerun this bench at every corner, do not rerun the trim search. The
* amplifier is stood in for by two sources behind 2.5 kohm and 250 fF a side
* (its rppd load and cap_cmim), so the latches' kickback acts on their own input; t_decide uses stiff
* inputs (the resistors set to 1 ohm), since they characterise the latch itself.
* v_F = v(x1.vfp) - v(x1.vfn). Clocks are ideal 800 MHz pulses with 40 ps edges; the edge of a pulse
* that starts at td is taken at td + 20 ps. Codes are voltage sources.
* Prints (figures, one a line):
*   tau_ps_t0..7     decay time constant of v_F after one decision (wt = 4), fit between 0.78 and 1.48 ns
*                    after the edge, when the dump is over and no latch evaluates
*   step1_mv_w1..7   change of v_F across one decided 1 from v_F = 0 (tau = 3): 625 ps after the clk_e
*                    edge less 5 ps before it; step0_mv_w1..7 the same for a decided 0 (clk_o latch)
*   rho_t0..7        exp(-625 ps / tau_ps_t), the feedback's decay per UI (L7)
*   w_mv_w1..7       (step1_mv_w - step0_mv_w) / 2, the weight per code (L7)
*   tau_monotonic    1 when tau rises at every code; wt_monotonic 1 when step1 rises and step0 falls at
*                    every code from wt 1 (the lane reads w and rho running; these are from rest)
*   fboff_step_mv    largest |v_F| over six decisions of toggling data with fb_en = 0, wt = 7
*   wt0_step_mv      the same with fb_en = 1, wt = 0
*   precharge_inj_mv largest change of v_F beyond its own decay (exp(-t/tau_t3)) across each half period
*                    in which no latch evaluates (from 150 ps after the clk_o fall): clk_o latch clocked
*                    with data, clk_e latch held in precharge, wt = 7, tau = 3
*   iir_err_mv       decided sequence 1,1,1,0,0 (wt = 4, tau = 3): largest |v_F[n] - (rho v_F[n-1] +
*                    w d[n-1])| before each decision, v_F sampled 5 ps before each edge, rho = exp(-625
*                    ps / tau_ps_t3), w = step1_mv_w4 for a 1 and step0_mv_w4 for a 0
*   t_decide_ps      clock edge to de or do crossing vdd/2 for a 20 mV input whose sign alternates each
*                    decision (the worst of rise and fall of both latches)
*   idd_ua           average supply current at 1.6 Gb/s, data 1,1,0,0,.. at +-150 mV, wt = 4, tau = 3
* Run: make (CORNER=tt|ss|ff) in this folder, or signoff sim signoff/coir.toml dfe --corner tt

**** Include
* (signoff supplies the kit's models, the corner, .param vdd and cells/dfe.sp)

**** Options
* no listing of the initial transient solution
.option noinit
* straight to gmin stepping for each run's operating point: the direct Newton iteration fails on the
* latches' floating nodes at every run (100 iterations lost, 14 % of a short run's), and gmin stepping
* starts from zero either way
.option noopiter

**** Parameters
* input common mode (middle of the amplifier's 0.65..0.90 V); source resistance and capacitance of the
* amplifier stand-in; vh the 50% level, vx the X-node level where the trim search reads the differential
.param vcm=0.775 rs=2.5k cs=250f
.csparam vh={vdd/2}
.csparam vv={vdd}
.csparam vc={vcm}
.csparam rsv={rs}

**** Force
Vsup vdd 0 {vdd}
* amplifier stand-in: one source a side, set by the runs below
Vip ip 0 pwl(0 {vcm} 1u {vcm})
Vin in 0 pwl(0 {vcm} 1u {vcm})
Rp ip inp {rs}
Rn in inn {rs}
Cp inp 0 {cs}
Cn inn 0 {cs}
* clocks (re-timed by the runs below)
Vce clk_e 0 pulse(0 {vdd} 0.3n 40p 40p 585p 1.25n)
Vco clk_o 0 pulse(0 {vdd} 0.925n 40p 40p 585p 1.25n)
* codes
Vfb fb_en 0 {vdd}
Vt2 tau2 0 0
Vt1 tau1 0 {vdd}
Vt0 tau0 0 {vdd}
Vw2 wt2 0 {vdd}
Vw1 wt1 0 0
Vw0 wt0 0 0
Ve5 trim_e5 0 0
Ve4 trim_e4 0 0
Ve3 trim_e3 0 0
Ve2 trim_e2 0 0
Ve1 trim_e1 0 0
Ve0 trim_e0 0 0
Vo5 trim_o5 0 0
Vo4 trim_o4 0 0
Vo3 trim_o3 0 0
Vo2 trim_o2 0 0
Vo1 trim_o1 0 0
Vo0 trim_o0 0 0

**** DUT
X1 inp inn clk_e clk_o fb_en 0 de do tau2 tau1 tau0 wt2 wt1 wt0
+ trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0 vdd 0 dfe
* the 2:8 deserialiser's input on each output (estimate)
Cde de 0 10f
Cdo do 0 10f

**** Measures
* in the runs below

**** Probe
* v(x1.vfp), v(x1.vfn) and the X nodes of both latches, read by the runs below

**** Control
.control
set wr_singlescale
* ---------------------------------------------------------------- run 1: tau per code (wt = 4)
alter Vfb dc = $&vv
alter Vw2 dc = $&vv
alter Vw1 dc = 0
alter Vw0 dc = 0
let vp = vc + 0.05
let vn = vc - 0.05
alter @Vip[pwl] = [ 0 $&vp 1u $&vp ]
alter @Vin[pwl] = [ 0 $&vn 1u $&vn ]
alter @Vce[pulse] = [ 0 $&vv 0.3n 40p 40p 585p 100n ]
alter @Vco[pulse] = [ 0 0 0.3n 40p 40p 585p 100n ]
let tauv = vector(8)
foreach kk 0 1 2 3 4 5 6 7
  let k = $kk
  let b2 = floor(k/4)
  let b1 = floor(k/2) - 2*b2
  let b0 = k - 2*floor(k/2)
  alter Vt2 dc = b2*vv
  alter Vt1 dc = b1*vv
  alter Vt0 dc = b0*vv
  tran 20p 1.85n
  let vf = v(x1.vfp) - v(x1.vfn)
  meas tran fa find vf at=1.1n > /dev/null
  meas tran fb find vf at=1.8n > /dev/null
  let tau = 0.7e3/ln(fa/fb)
  echo "tau_ps_t$kk = $&tau"
  if k eq 3
    set tau3 = "$&tau"
  end
  set tauk = "$&tau"
  set tp = $curplot
  setplot const
  destroy $tp
  let tauv[k] = $tauk
end
* ---------------------------------------------------------------- run 2: steps per weight (tau = 3)
alter Vt2 dc = 0
alter Vt1 dc = $&vv
alter Vt0 dc = $&vv
* +100 mV for the clk_e decision at 0.32 ns, -100 mV (from 1.1 ns) for the clk_o decision at 3.32 ns,
* when v_F has decayed to below 0.1 mV (6 tau)
let vp = vc + 0.05
let vn = vc - 0.05
alter @Vip[pwl] = [ 0 $&vp 1.1n $&vp 1.15n $&vn ]
alter @Vin[pwl] = [ 0 $&vn 1.1n $&vn 1.15n $&vp ]
alter @Vce[pulse] = [ 0 $&vv 0.3n 40p 40p 585p 100n ]
alter @Vco[pulse] = [ 0 $&vv 3.3n 40p 40p 585p 100n ]
let w1v = vector(8)
let w0v = vector(8)
foreach kk 1 2 3 4 5 6 7
  let k = $kk
  let b2 = floor(k/4)
  let b1 = floor(k/2) - 2*b2
  let b0 = k - 2*floor(k/2)
  alter Vw2 dc = b2*vv
  alter Vw1 dc = b1*vv
  alter Vw0 dc = b0*vv
  tran 20p 4.0n
  let vf = v(x1.vfp) - v(x1.vfn)
  meas tran f1a find vf at=0.315n > /dev/null
  meas tran f1b find vf at=0.945n > /dev/null
  meas tran f0a find vf at=3.315n > /dev/null
  meas tran f0b find vf at=3.945n > /dev/null
  let s1 = 1e3*(f1b - f1a)
  let s0 = 1e3*(f0b - f0a)
  echo "step1_mv_w$kk = $&s1"
  echo "step0_mv_w$kk = $&s0"
  if k eq 4
    set w1 = "$&s1"
    set w0 = "$&s0"
  end
  set s1k = "$&s1"
  set s0k = "$&s0"
  set tp = $curplot
  setplot const
  destroy $tp
  let w1v[k] = $s1k
  let w0v[k] = $s0k
end
* rho and w of every code, and whether they are monotonic (L7): rho_t = exp(-625 ps / tau_t), w_mv_w the
* mean of the two steps' sizes; tau_monotonic = 1 when tau rises at every code, wt_monotonic = 1 when
* step1 rises and step0 falls at every code from wt 1 (and wt 1 is already past 0)
let tau_monotonic = 1
let wt_monotonic = (w1v[1] gt 0)*(w0v[1] lt 0)
foreach kk 0 1 2 3 4 5 6 7
  let k = $kk
  let r = exp(-625/tauv[k])
  echo "rho_t$kk = $&r"
  if k gt 0
    let tau_monotonic = tau_monotonic*(tauv[k] gt tauv[k-1])
    let w = (w1v[k] - w0v[k])/2
    echo "w_mv_w$kk = $&w"
  end
  if k gt 1
    let wt_monotonic = wt_monotonic*(w1v[k] gt w1v[k-1])*(w0v[k] lt w0v[k-1])
  end
end
echo "tau_monotonic = $&tau_monotonic"
echo "wt_monotonic = $&wt_monotonic"
* ---------------------------------------------------------------- runs 3, 4: feedback off, weight 0
* both latches clocked, data 1,1,0,1,0,0,1,1 at +-200 mV (one UI each, changing midway between edges)
alter @Vce[pulse] = [ 0 $&vv 0.3n 40p 40p 585p 1.25n ]
alter @Vco[pulse] = [ 0 $&vv 0.925n 40p 40p 585p 1.25n ]
let hp = vc + 0.1
let lp = vc - 0.1
alter @Vip[pwl] = [ 0 $&hp 1.25n $&hp 1.3n $&lp 1.87n $&lp 1.92n $&hp 2.5n $&hp 2.55n $&lp 3.75n $&lp 3.8n $&hp 5n $&hp ]
alter @Vin[pwl] = [ 0 $&lp 1.25n $&lp 1.3n $&hp 1.87n $&hp 1.92n $&lp 2.5n $&lp 2.55n $&hp 3.75n $&hp 3.8n $&lp 5n $&lp ]
alter Vw2 dc = $&vv
alter Vw1 dc = $&vv
alter Vw0 dc = $&vv
alter Vfb dc = 0
tran 20p 4.1n
let vf = v(x1.vfp) - v(x1.vfn)
meas tran fmx max vf > /dev/null
meas tran fmn min vf > /dev/null
let a = 1e3*abs(fmx)*(abs(fmx) ge abs(fmn)) + 1e3*abs(fmn)*(abs(fmn) gt abs(fmx))
echo "fboff_step_mv = $&a"
set tp = $curplot
setplot const
destroy $tp
alter Vfb dc = $&vv
alter Vw2 dc = 0
alter Vw1 dc = 0
alter Vw0 dc = 0
tran 20p 4.1n
let vf = v(x1.vfp) - v(x1.vfn)
meas tran fmx max vf > /dev/null
meas tran fmn min vf > /dev/null
let a = 1e3*abs(fmx)*(abs(fmx) ge abs(fmn)) + 1e3*abs(fmn)*(abs(fmn) gt abs(fmx))
echo "wt0_step_mv = $&a"
set tp = $curplot
setplot const
destroy $tp
* ---------------------------------------------------------------- run 5: precharge injection
* clk_e latch held in precharge; clk_o latch decides the data above with wt = 7; each window runs from
* 150 ps after a clk_o falling edge (its dump pulses are cut ~75 ps after that edge) to 2 ps before the
* next rising edge: no latch evaluates and no dump path is closed
alter Vw2 dc = $&vv
alter Vw1 dc = $&vv
alter Vw0 dc = $&vv
alter @Vce[pulse] = [ 0 0 0.3n 40p 40p 585p 1.25n ]
tran 20p 5.3n
let vf = v(x1.vfp) - v(x1.vfn)
let inj = 0
let j = 0
while j lt 3
  let ta = 1.72n + 1.25n*j
  let tb = 2.193n + 1.25n*j
  meas tran fa find vf at=$&ta > /dev/null
  meas tran fb find vf at=$&tb > /dev/null
  let r = 1e3*abs(fb - fa*exp(-(tb - ta)/($tau3*1e-12)))
  let inj = inj*(inj ge r) + r*(r gt inj)
  let j = j + 1
end
echo "precharge_inj_mv = $&inj"
set tp = $curplot
setplot const
destroy $tp
* ---------------------------------------------------------------- run 6: IIR check, 1,1,1,0,0
* edges: e 0.32, o 0.945, e 1.57, o 2.195, e 2.82, o 3.445 ns; the source goes from +300 mV to -300 mV
* just after the third edge, so the fourth and fifth decisions are 0 against v_F > 0
alter Vw2 dc = $&vv
alter Vw1 dc = 0
alter Vw0 dc = 0
alter @Vce[pulse] = [ 0 $&vv 0.3n 40p 40p 585p 1.25n ]
alter @Vco[pulse] = [ 0 $&vv 0.925n 40p 40p 585p 1.25n ]
let hp = vc + 0.15
let lp = vc - 0.15
alter @Vip[pwl] = [ 0 $&hp 1.6n $&hp 1.65n $&lp 1u $&lp ]
alter @Vin[pwl] = [ 0 $&lp 1.6n $&lp 1.65n $&hp 1u $&hp ]
tran 20p 3.6n
let vf = v(x1.vfp) - v(x1.vfn)
let fs = vector(6)
let j = 0
while j lt 6
  let ts = 0.315n + 0.625n*j
  meas tran fx find vf at=$&ts > /dev/null
  let fs[j] = 1e3*fx
  let j = j + 1
end
let rho = exp(-625/$tau3)
let d = vector(5)
let d[0] = $w1
let d[1] = $w1
let d[2] = $w1
let d[3] = $w0
let d[4] = $w0
let err = 0
let j = 1
while j lt 6
  let e = abs(fs[j] - (rho*fs[j-1] + d[j-1]))
  let err = err*(err ge e) + e*(e gt err)
  let j = j + 1
end
echo "iir_err_mv = $&err"
set tp = $curplot
setplot const
destroy $tp
* ---------------------------------------------------------------- before run 8
* the state in which run 8 has always been taken (the trim runs, now in dfe_trim.sp, left it so): feedback
* off, stiff inputs (1 ohm), tau = 3, wt = 1; run 8 sets the trims, clocks and inputs itself
alter Vfb dc = 0
alter Rp resistance = 1
alter Rn resistance = 1
alter Vt2 dc = 0
alter Vt1 dc = $&vv
alter Vt0 dc = $&vv
alter Vw2 dc = 0
alter Vw1 dc = 0
alter Vw0 dc = $&vv
* ---------------------------------------------------------------- run 8: decision time, 20 mV
* stiff +-10 mV a side, sign changing 300 ps after each clk_o edge (mid-precharge of the clk_e latch),
* so that each latch's decision alternates
alter Ve5 dc = 0
alter Ve4 dc = 0
alter Ve3 dc = 0
alter Ve2 dc = 0
alter Ve1 dc = 0
alter Ve0 dc = 0
alter Vo5 dc = 0
alter Vo4 dc = 0
alter Vo3 dc = 0
alter Vo2 dc = 0
alter Vo1 dc = 0
alter Vo0 dc = 0
alter @Vce[pulse] = [ 0 $&vv 0.3n 40p 40p 585p 1.25n ]
alter @Vco[pulse] = [ 0 $&vv 0.925n 40p 40p 585p 1.25n ]
* (the stimulus is written for vcm = 0.775 V: 0.765 / 0.785 V)
alter @Vip[pwl] = [ 0 0.765 1.245n 0.765 1.265n 0.785 2.495n 0.785 2.515n 0.765 3.745n 0.765 3.765n 0.785 4.995n 0.785 5.015n 0.765 6.245n 0.765 6.265n 0.785 ]
alter @Vin[pwl] = [ 0 0.785 1.245n 0.785 1.265n 0.765 2.495n 0.765 2.515n 0.785 3.745n 0.785 3.765n 0.765 4.995n 0.765 5.015n 0.785 6.245n 0.785 6.265n 0.765 ]
tran 10p 5.6n
meas tran ter when v(de)=$&vh rise=1 td=3.0n > /dev/null
meas tran tef when v(de)=$&vh fall=1 td=3.0n > /dev/null
meas tran tor when v(do)=$&vh rise=1 td=3.0n > /dev/null
meas tran tof when v(do)=$&vh fall=1 td=3.0n > /dev/null
let d1 = ter - (0.32n + 1.25n*floor((ter - 0.32n)/1.25n))
let d2 = tef - (0.32n + 1.25n*floor((tef - 0.32n)/1.25n))
let d3 = tor - (0.945n + 1.25n*floor((tor - 0.945n)/1.25n))
let d4 = tof - (0.945n + 1.25n*floor((tof - 0.945n)/1.25n))
let a1 = d1*(d1 ge d2) + d2*(d2 gt d1)
let a2 = d3*(d3 ge d4) + d4*(d4 gt d3)
let t_decide_ps = 1e12*(a1*(a1 ge a2) + a2*(a2 gt a1))
echo "t_decide_ps = $&t_decide_ps"
set tp = $curplot
setplot const
destroy $tp
* ---------------------------------------------------------------- run 9: supply current, 1.6 Gb/s
* data 1,1,0,0,... at +-150 mV (every decision of each latch changes its output), bits changing midway
* between sampling edges; wt = 4, tau = 3; average over 5 ns (4 clock periods) after 2.8 ns
* (the stimulus is written for vcm = 0.775 V: 0.850 / 0.700 V)
alter Rp resistance = $&rsv
alter Rn resistance = $&rsv
alter Vfb dc = $&vv
alter Vw2 dc = $&vv
alter Vw1 dc = 0
alter Vw0 dc = 0
alter @Vip[pwl] = [ 0 0.850 1.257n 0.850 1.307n 0.700 2.507n 0.700 2.557n 0.850 3.757n 0.850 3.807n 0.700 5.008n 0.700 5.058n 0.850 6.258n 0.850 6.308n 0.700 7.508n 0.700 7.558n 0.850 8.758n 0.850 8.808n 0.700 10.01n 0.700 10.06n 0.850 11.26n 0.850 11.31n 0.700 12.51n 0.700 12.56n 0.850 13.76n 0.850 13.81n 0.700 15.3n 0.700 ]
alter @Vin[pwl] = [ 0 0.700 1.257n 0.700 1.307n 0.850 2.507n 0.850 2.557n 0.700 3.757n 0.700 3.807n 0.850 5.008n 0.850 5.058n 0.700 6.258n 0.700 6.308n 0.850 7.508n 0.850 7.558n 0.700 8.758n 0.700 8.808n 0.850 10.01n 0.850 10.06n 0.700 11.26n 0.700 11.31n 0.850 12.51n 0.850 12.56n 0.700 13.76n 0.700 13.81n 0.850 15.3n 0.850 ]
tran 20p 7.8n
meas tran iav avg i(Vsup) from=2.8n to=7.8n > /dev/null
let idd_ua = -1e6*iav
echo "idd_ua = $&idd_ua"
.endc

.end
