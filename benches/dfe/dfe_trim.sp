* dfe trim bench: the trim of the sampler pair (cells/dfe.sp), its aperture and the trim with the legs at
* their running common mode (L6), at one corner; the deck, the amplifier stand-in and the codes are those of
* benches/dfe/dfe_fb.sp (bench dfe), split from it so that the planted faults of R2 and R7, which rerun
* bench dfe at every corner, do not rerun the trim search. The trim search and the aperture use stiff inputs
* (the resistors set to 1 ohm), since they characterise the latch itself.
* v_F = v(x1.vfp) - v(x1.vfn). Clocks are ideal 800 MHz pulses with 40 ps edges; the edge of a pulse
* that starts at td is taken at td + 20 ps. Codes are voltage sources; each run starts from the deck's
* codes (fb_en = 1, tau = 3, wt = 4, trims 0), the state in which the one-deck bench took the trim search.
* Prints (figures, one a line):
*   trim_lsb_mv      largest threshold step at 0 -> 1 and at the major carry 15 -> 16, sign 0 on the
*                    clk_e latch and sign 1 on the clk_o latch (bisection on the decisions)
*   trim_range_mv    the smaller of |threshold(31) - threshold(0)| of the two signs
*   trim_step_min_mv the smallest of those steps (positive if they go the right way)
*   aperture_ps      how long after the clock's vdd/2 crossing the clk_e latch takes its input: a +-100 mV
*                    step (20 ps ramp) decided 1 when it comes earlier, 0 later, bisected to 2 ps
*   legs_cm_mv       the legs' common mode (vfp + vfn) / 2 at a decision with the feedback running (tau 2,
*                    wt 1, three periods of 1, 0 data): L6's running common mode
*   trim_cm_shift_mv_c0, _c16  the clk_e latch's threshold (less v_F at its aperture) at that decision,
*                    less its threshold with fb_en = 0, at trim code 0 and 16 (sign 0)
*   trim_cm_err_mv   _c16 less _c0: what the legs' common mode does to the trim's own step (L6)
* Run: make trim (CORNER=tt|ss|ff) in this folder, or signoff sim signoff/coir.toml dfetrim --corner tt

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
* ---------------------------------------------------------------- run 7: trim search
* Feedback off, stiff inputs. In each run the clk_e latch (sign 0) decides at 0.32 ns on its input
* v_e and the clk_o latch (sign 1) at 1.40 ns on v_o (the source switches at 0.775 ns, so the clk_o
* latch sees v_o through most of a precharge, as in operation: its floating sources remember the
* input of the last few hundred ps); the decisions are read from the StrongARM outputs 450 ps after
* each edge (long enough to resolve 0.1 mV; read earlier, a near-threshold latch still shows the
* sign of its first phase). Both thresholds are found by bisection at the same time, code by code: 0
* (+-3 mV, 7 steps), 1 (0.5 to 5 mV below or above code 0, 7 steps), 15 (10 to 20 code-1 steps away, 8
* steps), 16 (-3..+6 mV from 15, 7 steps), 31 (0.7 to 1.2 of code 16's shift beyond code 16, 8 steps);
* resolution 0.05..0.2 mV. Binary codes step most at 0 -> 1 and at the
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
    let lee = -0.003
    let hee = 0.003
    let loo = -0.003
    let hoo = 0.003
    let ns = 7
  end
  if c eq 1
    let lee = thv[0] - 0.005
    let hee = thv[0] - 0.0005
    let loo = thv[1] + 0.0005
    let hoo = thv[1] + 0.005
    let ns = 7
  end
  if c eq 15
    let lee = thv[0] + 20*(thv[2] - thv[0])
    let hee = thv[0] + 10*(thv[2] - thv[0])
    let loo = thv[1] + 10*(thv[3] - thv[1])
    let hoo = thv[1] + 20*(thv[3] - thv[1])
    let ns = 8
  end
  if c eq 16
    let lee = thv[4] - 0.006
    let hee = thv[4] + 0.003
    let loo = thv[5] - 0.003
    let hoo = thv[5] + 0.006
    let ns = 7
  end
  if c eq 31
    let lee = thv[6] + 1.2*(thv[6] - thv[0])
    let hee = thv[6] + 0.7*(thv[6] - thv[0])
    let loo = thv[7] + 0.7*(thv[7] - thv[1])
    let hoo = thv[7] + 1.2*(thv[7] - thv[1])
    let ns = 8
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
* ---------------------------------------------------------------- run 7b: aperture
* The clk_e latch alone (clk_o held low), feedback off, stiff inputs at -100 mV stepping to +100 mV (20
* ps ramp) whose midpoint lies d after the clock's vdd/2 crossing at 0.32 ns: a step the latch takes
* decides 1, one that comes later 0. d is searched over -160..+320 ps (8 steps, 1.9 ps); aperture_ps is
* where the decisions turn (the lane's aperture, to a few ps).
foreach vs Ve5 Ve4 Ve3 Ve2 Ve1 Ve0 Vo5 Vo4 Vo3 Vo2 Vo1 Vo0
  alter $vs dc = 0
end
alter @Vce[pulse] = [ 0 $&vv 0.3n 40p 40p 585p 100n ]
alter @Vco[pulse] = [ 0 0 0.3n 40p 40p 585p 100n ]
let hp = vc + 0.05
let lp = vc - 0.05
let lo = -160e-12
let hi = 320e-12
let i = 0
while i lt 8
  let d = (lo + hi)/2
  let ta = 0.31n + d
  let tb = 0.33n + d
  alter @Vip[pwl] = [ 0 $&lp $&ta $&lp $&tb $&hp 2n $&hp ]
  alter @Vin[pwl] = [ 0 $&hp $&ta $&hp $&tb $&lp 2n $&lp ]
  tran 5p 0.92n
  meas tran de1 find v(x1.xle.o1) at=0.91n > /dev/null
  meas tran de2 find v(x1.xle.o2) at=0.91n > /dev/null
  set ye = "$&de1"
  set ze = "$&de2"
  set tp = $curplot
  setplot const
  destroy $tp
  * decided 1: the step came before the aperture, which is later than d
  let se1 = ($ye lt $ze)
  let lo = d*se1 + lo*(1 - se1)
  let hi = d*(1 - se1) + hi*se1
  let i = i + 1
end
let aperture_ps = 1e12*(lo + hi)/2
echo "aperture_ps = $&aperture_ps"
* ---------------------------------------------------------------- run 7c: trim with the legs running (L6)
* The clk_e latch at code 0 and at code 16 of sign 0 (thresholds thv[0] and thv[6] of run 7, found with
* fb_en = 0 and the port tied to vss) decides again with the feedback running: fb_en = 1, tau = 2 (the
* tau the lane chose at tt and ss, code 3 before the string moved up a code), wt = 1 (the legs' common
* mode comes from the x nodes' charge, which every decision gives to both legs whatever the weight; the
* smallest weight keeps v_F and its decay small), stiff inputs, three clock periods of data 1 (clk_e)
* and 0 (clk_o) at +-150 mV, which lift the legs to their running common mode, then the test decision at
* the clk_e edge at 4.07 ns on v_F + d, with v_F read at the aperture (4.07 ns + aperture_ps of run 7b,
* where the latch takes its input, v_F decaying meanwhile), d searched over +-8 mV about the run-7
* threshold (8 steps, 0.06 mV). Prints
*   legs_cm_mv          (vfp + vfn) / 2 at the test edge
*   trim_cm_shift_mv_c0 (threshold - v_F) at the test less thv[0]; _c16 the same at code 16
*   trim_cm_err_mv      _c16 less _c0: how much of the trim's own step the legs' common mode moves
alter Vfb dc = $&vv
alter Vt2 dc = 0
alter Vt1 dc = $&vv
alter Vt0 dc = 0
alter Vw2 dc = 0
alter Vw1 dc = 0
alter Vw0 dc = $&vv
alter Ve5 dc = 0
alter Vo5 dc = 0
alter Vo4 dc = 0
alter Vo3 dc = 0
alter Vo2 dc = 0
alter Vo1 dc = 0
alter Vo0 dc = 0
alter Ve3 dc = 0
alter Ve2 dc = 0
alter Ve1 dc = 0
alter Ve0 dc = 0
alter @Vce[pulse] = [ 0 $&vv 0.3n 40p 40p 585p 1.25n ]
alter @Vco[pulse] = [ 0 $&vv 0.925n 40p 40p 585p 1.25n ]
let hp = vc + 0.075
let lp = vc - 0.075
let tap = 4.07e-9 + aperture_ps*1e-12
let cms = vector(2)
let thc = vector(2)
foreach cc 0 16
  let c = $cc
  alter Ve4 dc = vv*(c gt 0)
  let k2 = 6*(c gt 0)
  let vfr = 0
  let lo = thv[k2] - 0.008
  let hi = thv[k2] + 0.008
  let i = -1
  while i lt 8
    * the first pass (i = -1) reads v_F and the legs at the test edge with d = 0
    let x = (lo + hi)/2
    if i lt 0
      let x = 0
    end
    let tpp = vc + (vfr + x)/2
    let tpn = vc - (vfr + x)/2
    alter @Vip[pwl] = [ 0 $&hp 0.6325n $&hp 0.6425n $&lp 1.2575n $&lp 1.2675n $&hp 1.8825n $&hp 1.8925n $&lp 2.5075n $&lp 2.5175n $&hp 3.1325n $&hp 3.1425n $&lp 3.7575n $&lp 3.7675n $&tpp 5n $&tpp ]
    alter @Vin[pwl] = [ 0 $&lp 0.6325n $&lp 0.6425n $&hp 1.2575n $&hp 1.2675n $&lp 1.8825n $&lp 1.8925n $&hp 2.5075n $&hp 2.5175n $&lp 3.1325n $&lp 3.1425n $&hp 3.7575n $&hp 3.7675n $&tpn 5n $&tpn ]
    tran 20p 4.53n
    meas tran vfa find v(x1.vfp) at=$&tap > /dev/null
    meas tran vfb find v(x1.vfn) at=$&tap > /dev/null
    meas tran de1 find v(x1.xle.o1) at=4.52n > /dev/null
    meas tran de2 find v(x1.xle.o2) at=4.52n > /dev/null
    set va = "$&vfa"
    set vb = "$&vfb"
    set ye = "$&de1"
    set ze = "$&de2"
    set tp = $curplot
    setplot const
    destroy $tp
    if i lt 0
      let vfr = $va - $vb
      let cms[k2/6] = 1e3*($va + $vb)/2
    else
      let se1 = ($ye lt $ze)
      let hi = x*se1 + hi*(1 - se1)
      let lo = x*(1 - se1) + lo*se1
    end
    let i = i + 1
  end
  let thc[k2/6] = 1e3*((lo + hi)/2 - thv[k2])
end
let legs_cm_mv = cms[0]
let c0 = thc[0]
let c16 = thc[1]
let trim_cm_err_mv = c16 - c0
echo "legs_cm_mv = $&legs_cm_mv"
echo "trim_cm_shift_mv_c0 = $&c0"
echo "trim_cm_shift_mv_c16 = $&c16"
echo "trim_cm_err_mv = $&trim_cm_err_mv"
alter Vfb dc = 0
alter Ve4 dc = 0
alter Vt2 dc = 0
alter Vt1 dc = $&vv
alter Vt0 dc = $&vv
.endc

.end
