* dfe bench: the IIR feedback of the sampler pair (cells/dfe.sp), its codes, trim, timing and supply
* current, at one corner. The amplifier is stood in for by two sources behind 2.5 kohm and 250 fF a side
* (its rppd load and cap_cmim), so the latches' kickback acts on their own input; t_decide and the trim
* search use stiff inputs (the resistors set to 1 ohm), since they characterise the latch itself.
* v_F = v(x1.vfp) - v(x1.vfn). Clocks are ideal 800 MHz pulses with 40 ps edges; the edge of a pulse
* that starts at td is taken at td + 20 ps. Codes are voltage sources.
* Prints (figures, one a line):
*   tau_ps_t0..7     decay time constant of v_F after one decision (wt = 4), fit between 0.78 and 1.48 ns
*                    after the edge, when the dump is over and no latch evaluates
*   step1_mv_w1..7   change of v_F across one decided 1 from v_F = 0 (tau = 3): 625 ps after the clk_e
*                    edge less 5 ps before it; step0_mv_w1..7 the same for a decided 0 (clk_o latch)
*   fboff_step_mv    largest |v_F| over six decisions of toggling data with fb_en = 0, wt = 7
*   wt0_step_mv      the same with fb_en = 1, wt = 0
*   precharge_inj_mv largest change of v_F beyond its own decay (exp(-t/tau_t3)) across each half period
*                    in which no latch evaluates (from 150 ps after the clk_o fall): clk_o latch clocked
*                    with data, clk_e latch held in precharge, wt = 7, tau = 3
*   iir_err_mv       decided sequence 1,1,1,0,0 (wt = 4, tau = 3): largest |v_F[n] - (rho v_F[n-1] +
*                    w d[n-1])| before each decision, v_F sampled 5 ps before each edge, rho = exp(-625
*                    ps / tau_ps_t3), w = step1_mv_w4 for a 1 and step0_mv_w4 for a 0
*   trim_lsb_mv      largest threshold step at 0 -> 1 and at the major carry 15 -> 16, sign 0 on the
*                    clk_e latch and sign 1 on the clk_o latch (bisection on the decisions)
*   trim_range_mv    the smaller of |threshold(31) - threshold(0)| of the two signs
*   trim_step_min_mv the smallest of those steps (positive if they go the right way)
*   t_decide_ps      clock edge to de or do crossing vdd/2 for a 20 mV input whose sign alternates each
*                    decision (the worst of rise and fall of both latches)
*   idd_ua           average supply current at 1.6 Gb/s, data 1,1,0,0,.. at +-150 mV, wt = 4, tau = 3
* Run: make (CORNER=tt|ss|ff) in this folder, or signoff sim signoff/coir.toml dfe --corner tt

**** Include
* (signoff supplies the kit's models, the corner, .param vdd and cells/dfe.sp)

**** Options
* no listing of the initial transient solution
.option noinit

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
X1 inp inn clk_e clk_o fb_en de do tau2 tau1 tau0 wt2 wt1 wt0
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
  set tp = $curplot
  setplot const
  destroy $tp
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
  set tp = $curplot
  setplot const
  destroy $tp
end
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
* ---------------------------------------------------------------- run 7: trim search
* Feedback off, stiff inputs. In each run the clk_e latch (sign 0) decides at 0.32 ns on its input
* v_e and the clk_o latch (sign 1) at 1.40 ns on v_o (the source switches at 0.775 ns, so the clk_o
* latch sees v_o through most of a precharge, as in operation: its floating sources remember the
* input of the last few hundred ps); the decisions are read from the StrongARM outputs 450 ps after
* each edge (long enough to resolve 0.1 mV; read earlier, a near-threshold latch still shows the
* sign of its first phase, which the trim fingers' source capacitance tilts the other way). Both thresholds are found by bisection
* at the same time, code by code: 0 (+-3 mV, 6 steps), 1 (0.3 to 4 mV below or above code 0, 6 steps), 15
* (8 to 20 code-1 steps away, 8 steps), 16 (-2..+4 mV from 15, 6 steps), 31 (0.6 to 1.2 of code 16's
* shift beyond code 16, 7 steps); resolution 0.1 mV. Binary codes step most at 0 -> 1 and at the
* major carry 15 -> 16; the steps in between repeat the weights of the lower bits.
alter Vfb dc = 0
alter Rp resistance = 1
alter Rn resistance = 1
alter @Vce[pulse] = [ 0 $&vv 0.3n 40p 40p 585p 100n ]
alter @Vco[pulse] = [ 0 $&vv 1.38n 40p 40p 585p 100n ]
alter Ve5 dc = 0
alter Vo5 dc = $&vv
let thv = vector(10)
foreach cc 0 1 15 16 31
  let c = $cc
  let b4 = floor(c/16)
  let b3 = floor(c/8) - 2*b4
  let b2 = floor(c/4) - 2*floor(c/8)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b0 = c - 2*floor(c/2)
  alter Ve4 dc = b4*vv
  alter Ve3 dc = b3*vv
  alter Ve2 dc = b2*vv
  alter Ve1 dc = b1*vv
  alter Ve0 dc = b0*vv
  alter Vo4 dc = b4*vv
  alter Vo3 dc = b3*vv
  alter Vo2 dc = b2*vv
  alter Vo1 dc = b1*vv
  alter Vo0 dc = b0*vv
  * brackets [lo, hi] for the clk_e latch (thresholds fall with the code) and mirrored for clk_o
  if c eq 0
    let lee = -0.002
    let hee = 0.002
    let loo = -0.002
    let hoo = 0.002
    let ns = 5
  end
  if c eq 1
    let lee = thv[0] - 0.004
    let hee = thv[0] - 0.0003
    let loo = thv[1] + 0.0003
    let hoo = thv[1] + 0.004
    let ns = 6
  end
  if c eq 15
    let lee = thv[0] + 15*(thv[2] - thv[0])
    let hee = thv[0] + 12*(thv[2] - thv[0])
    let loo = thv[1] + 12*(thv[3] - thv[1])
    let hoo = thv[1] + 15*(thv[3] - thv[1])
    let ns = 6
  end
  if c eq 16
    let lee = thv[4] - 0.004
    let hee = thv[4] + 0.002
    let loo = thv[5] - 0.002
    let hoo = thv[5] + 0.004
    let ns = 6
  end
  if c eq 31
    let lee = thv[6] + 0.9*(thv[6] - thv[0])
    let hee = thv[6] + 0.65*(thv[6] - thv[0])
    let loo = thv[7] + 0.65*(thv[7] - thv[1])
    let hoo = thv[7] + 0.9*(thv[7] - thv[1])
    let ns = 6
  end
  let i = 0
  while i lt ns
    let ve = (lee + hee)/2
    let vo = (loo + hoo)/2
    let e1 = vc + ve/2
    let e2 = vc - ve/2
    let o1 = vc + vo/2
    let o2 = vc - vo/2
    alter @Vip[pwl] = [ 0 $&e1 0.77n $&e1 0.78n $&o1 ]
    alter @Vin[pwl] = [ 0 $&e2 0.77n $&e2 0.78n $&o2 ]
    tran 20p 1.86n
    meas tran de1 find v(x1.xle.o1) at=0.77n > /dev/null
    meas tran de2 find v(x1.xle.o2) at=0.77n > /dev/null
    meas tran do1 find v(x1.xlo.o1) at=1.85n > /dev/null
    meas tran do2 find v(x1.xlo.o2) at=1.85n > /dev/null
    * o1 below o2: decided 1, so the threshold is below this input
    set ye = "$&de1"
    set ze = "$&de2"
    set yo = "$&do1"
    set zo = "$&do2"
    set tp = $curplot
    setplot const
    destroy $tp
    let se1 = ($ye lt $ze)
    let so1 = ($yo lt $zo)
    let hee = ve*se1 + hee*(1 - se1)
    let lee = ve*(1 - se1) + lee*se1
    let hoo = vo*so1 + hoo*(1 - so1)
    let loo = vo*(1 - so1) + loo*so1
    let i = i + 1
  end
  let k2 = 0
  if c eq 1
    let k2 = 2
  end
  if c eq 15
    let k2 = 4
  end
  if c eq 16
    let k2 = 6
  end
  if c eq 31
    let k2 = 8
  end
  let thv[k2] = (lee + hee)/2
  let thv[k2+1] = (loo + hoo)/2
end
* steps 0 -> 1 and 15 -> 16 of both signs, in mV (positive when the code moves the threshold its way)
let st = vector(4)
let st[0] = 1e3*(thv[0] - thv[2])
let st[1] = 1e3*(thv[3] - thv[1])
let st[2] = 1e3*(thv[4] - thv[6])
let st[3] = 1e3*(thv[7] - thv[5])
let trim_lsb_mv = vecmax(st)
let trim_step_min_mv = vecmin(st)
let a1 = 1e3*abs(thv[8] - thv[0])
let a2 = 1e3*abs(thv[9] - thv[1])
let trim_range_mv = a1*(a1 le a2) + a2*(a2 lt a1)
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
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
