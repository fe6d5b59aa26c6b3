* dfe_amp bench (the lane review's L1): the sampler pair driven by a real rx_amp, with its rx_bias, as the
* lane wires them (cells/dq_bit.sp: 16 fF of wire a side). DQ is a source at the amplifier's input (the
* pad side, 0.2 V VREF at VDDQ = 0.6 V), so everything from the amplifier's input pair to the latches is
* transistors: the latches' kick acts on the amplifier's rppd / cap_cmim output, 5 kohm and its load.
* Two 0 V sources (Vsp, Vsn) between the amplifier's outputs (ap, an) and the latches' inputs (sp, sn) carry
* the aperture run's step; they are 0 V in every other run.
* The feedback runs: fb_en = 1, tau = 2, wt = 3 (about the codes the lane chose at tt, re-centred).
* Bits at 1.6 Gb/s; bit k is taken by the clk_e latch (k even) or the clk_o latch (k odd) at its clock's
* vdd/2 crossing t_k = 0.32 ns + k x 625 ps; its DQ level holds from t_k - 700 ps to t_k - 75 ps (the
* amplifier's delay). Pattern (25 bits):
*   1 x 10, T1, 0 x 10, T2, 1, T3, T4
*   T1 +30 mV deep in a run of ones      T2 -30 mV deep in a run of zeros
*   T3 -30 mV right after a 1            T4 +30 mV right after a 0 (T3)
* where +-30 mV is the margin (sp - sn) - v_F at the latch's aperture t_k + aperture_ps, the sign the
* bit's. The aperture is measured first, on this deck at its corner (run A, dfetrim's step search with the
* step riding on the amplifier's output). Every other bit is a full DQ level (0.36 / 0 V at tt, VDDQ x 0.6
* and 0). The test bits' DQ levels are searched: run 0 at full level, run 1 40 mV nearer VREF, then a
* secant step a run on each bit's last two levels, all four bits at once (the margin is far from linear in
* the level between the rail and VREF, and each test bit's level moves the next bits' margins; a test bit
* decided wrong steps back halfway instead, since its kick and the feedback then turn over), until every
* margin is within 2 mV of its target, 10 runs at most; then the last run's levels again with the clocks
* held low (no decision, no kick) for the kick.
* Prints, for T = 1..4 (and a line a run of the search, levels, margins and decisions):
*   aperture_ps    run A's aperture (the margins are read at t_k + aperture_ps)
*   runs           runs of the level search used (at most 10)
*   margins_met    1 when every test margin of the last run is within 2 mV of its target
*   margin_mv_tT   (sp - sn) - v_F at the aperture in the last run (the kick included)
*   kick_mv_tT     (sp - sn) at the aperture less the same with the clocks held (the latches' kick)
*   ok_tT          1 when the test bit was decided right in the last run
*   t_decide_ps_tT from the clock's vdd/2 crossing to the first of o1, o2 below vdd/2 (999: none in 620 ps)
*   ok_all         1 when all 25 bits were decided right in the last run and margins_met is 1: a search
*                  that ran out of runs fails the row (review_l1_decisions)
* Run: signoff sim signoff/coir.toml dfeamp --corner tt (ss, ff); the crossed corners with
* signoff/crossed.toml

**** Include
* (signoff supplies the kit's models, the corner, .param vdd and vddq, and cells/rx_bias.sp,
* cells/rx_amp.sp, cells/dfe.sp)

**** Options
.option noinit

**** Parameters
* VREF 0.2 V at VDDQ = 0.6 V (ratiometric), a full 1 at the pad VDDQ x 60/100 (docs/interfaces.md)
.param vrf={vddq/3} vhi={0.6*vddq}
.csparam vv={vdd}
.csparam vr={vrf}
.csparam vh={vhi}

**** Force
Vsup vdd 0 {vdd}
Vref vref 0 {vrf}
Vdq dq 0 pwl(0 {vrf} 1u {vrf})
Ven en 0 {vdd}
Vcal cal 0 0
Vce clk_e 0 pulse(0 {vdd} 0.3n 40p 40p 585p 1.25n)
Vco clk_o 0 pulse(0 {vdd} 0.925n 40p 40p 585p 1.25n)
Vfb fb_en 0 {vdd}
Vt2 tau2 0 0
Vt1 tau1 0 {vdd}
Vt0 tau0 0 0
Vw2 wt2 0 0
Vw1 wt1 0 {vdd}
Vw0 wt0 0 {vdd}
Ve5 te5 0 0
Ve4 te4 0 0
Ve3 te3 0 0
Ve2 te2 0 0
Ve1 te1 0 0
Ve0 te0 0 0
Vo5 to5 0 0
Vo4 to4 0 0
Vo3 to3 0 0
Vo2 to2 0 0
Vo1 to1 0 0
Vo0 to0 0 0

**** DUT
xb ibias ibias_dqs ibias_dly en vdd 0 rx_bias
xamp dq vref ap an ibias en cal vdd 0 rx_amp
Cwap ap 0 16f
Cwan an 0 16f
* the aperture run's step at the latches' inputs (0 V otherwise)
Vsp sp ap pwl(0 0 1u 0)
Vsn sn an pwl(0 0 1u 0)
xd sp sn clk_e clk_o fb_en 0 de do tau2 tau1 tau0 wt2 wt1 wt0 te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0
+ vdd 0 dfe
* the 2:8's input on each output (estimate), and loads for the unused bias outputs
Cde de 0 10f
Cdo do 0 10f
Rdqs ibias_dqs 0 20k
Rdly ibias_dly 0 20k

**** Measures
* in the runs below: sp - sn and v(xd.vfp) - v(xd.vfn) at each test bit's aperture, each bit's decision
* from its latch's o1, o2 590 ps after its edge, and the test bits' decision times

**** Probe
* none saved beyond the measures

**** Control
.control
set wr_singlescale
let h = vv/2
* the bits: 1 = one, 0 = zero; test bits at indices 10 (T1), 21 (T2), 23 (T3), 24 (T4)
let nb = 25
let bits = 0*vector(25)
let j = 0
while j lt 10
  let bits[j] = 1
  let j = j + 1
end
let bits[10] = 1
let bits[22] = 1
let bits[24] = 1
let tix = vector(4)
let tix[0] = 10
let tix[1] = 21
let tix[2] = 23
let tix[3] = 24
* target margins (V)
let tgt = vector(4)
let tgt[0] = 0.03
let tgt[1] = -0.03
let tgt[2] = -0.03
let tgt[3] = 0.03
* the search: at most nrun runs of levels, a run ends it when every test margin is within tol of its
* target; each step is a secant on the bit's last two levels (slope bounded to smin..smax V/V), at most
* dmax, and the level stays within 0..the full 1 level
let nrun = 10
let tol = 0.002
let dmax = 0.08
let smin = 0.1
let smax = 3

* ---------------------------------------------------------------- run A: aperture
* The clk_e latch alone (clk_o held low), feedback off, DQ at VREF, a -100 mV to +100 mV differential step
* (20 ps ramp, Vsp / Vsn) at the latch's inputs whose midpoint lies d after the clock's vdd/2 crossing at
* 0.32 ns: a step the latch takes decides 1, one that comes later 0. d is bisected over -160..+320 ps (8
* runs, 1.9 ps), as bench dfetrim does on stiff inputs; here the step rides on the amplifier's own output,
* its common mode and its 5 kohm, at whatever corner the deck runs.
alter Vfb dc = 0
alter @Vco[pulse] = [ 0 0 0.925n 40p 40p 585p 1.25n ]
let lo = -160e-12
let hi = 320e-12
let i = 0
while i lt 8
  let d = (lo + hi)/2
  let ta = 0.31n + d
  let tb = 0.33n + d
  alter @Vsp[pwl] = [ 0 -0.05 $&ta -0.05 $&tb 0.05 2n 0.05 ]
  alter @Vsn[pwl] = [ 0 0.05 $&ta 0.05 $&tb -0.05 2n -0.05 ]
  tran 5p 0.92n
  meas tran de1 find v(xd.xle.o1) at=0.91n > /dev/null
  meas tran de2 find v(xd.xle.o2) at=0.91n > /dev/null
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
let apt = 1e12*(lo + hi)/2
alter Vfb dc = $&vv
alter @Vco[pulse] = [ 0 $&vv 0.925n 40p 40p 585p 1.25n ]
alter @Vsp[pwl] = [ 0 0 1u 0 ]
alter @Vsn[pwl] = [ 0 0 1u 0 ]

* ---------------------------------------------------------------- runs 0..: the test bits' levels
* run 0: test bits at full level; run 1: 40 mV less (toward VREF); then secant steps, all four bits
* together (a bit within tol holds its level), until every margin is within tol or nrun runs are spent;
* then one run with the last levels and the clocks held low (no decision, no kick) for the kick. A run in
* which a test bit is decided wrong steps that bit back halfway to its previous level (below).
let lev = vector(4)
let lp = vector(4)
let mp = vector(4)
let sl = smin + 0*vector(4)
let ya = vector(4)
let kk = vector(4)
let oks = vector(4)
let tdd = vector(4)
let j = 0
while j lt 4
  let lev[j] = vh*bits[tix[j]]
  let j = j + 1
end
let nr = 0
let met = 0
let ok_all = 0
let held = 0
let r = 0
while held lt 2
  if held eq 1
    alter @Vce[pulse] = [ 0 0 0.3n 40p 40p 585p 1.25n ]
    alter @Vco[pulse] = [ 0 0 0.925n 40p 40p 585p 1.25n ]
  end
  * DQ: bit k from t_k - 700 ps to t_k - 75 ps, 40 ps edges
  set pw = "0 $&vr"
  let vprev = vr
  let k = 0
  while k lt nb
    let v = vh*bits[k]
    let j = 0
    while j lt 4
      let v = v*(k ne tix[j]) + lev[j]*(k eq tix[j])
      let j = j + 1
    end
    let ta = 0.32e-9 + k*0.625e-9 - 0.7e-9
    let ta = ta*(ta gt 0) + 1e-12*(ta le 0)
    let tb = ta + 40e-12
    set pw = "$pw $&ta $&vprev $&tb $&v"
    let vprev = v
    let k = k + 1
  end
  let tend = 0.32e-9 + nb*0.625e-9
  set pw = "$pw $&tend $&v"
  alter @Vdq[pwl] = [ $pw ]
  tran 20p $&tend
  * decisions: bit k on clk_e (k even) or clk_o (k odd), read 590 ps after its edge (just before the clock
  * falls, as dfetrim reads): 1 if o1 is below vdd/2 and o2 above, 0 the reverse, anything else undecided
  * (counted wrong).
  let nok = 0
  let okt = 0*vector(4)
  let k = 0
  while k lt nb
    let tr = 0.32e-9 + k*0.625e-9 + 0.59e-9
    if k - 2*floor(k/2) eq 0
      meas tran q1 find v(xd.xle.o1) at=$&tr > /dev/null
      meas tran q2 find v(xd.xle.o2) at=$&tr > /dev/null
    else
      meas tran q1 find v(xd.xlo.o1) at=$&tr > /dev/null
      meas tran q2 find v(xd.xlo.o2) at=$&tr > /dev/null
    end
    let d1 = (q1 lt h)*(q2 gt h)
    let d0 = (q2 lt h)*(q1 gt h)
    let rk = d1*bits[k] + d0*(1 - bits[k])
    let nok = nok + rk
    let okt = okt + rk*(tix eq k)
    let k = k + 1
  end
  * margins, sp - sn and decision times of the test bits, gathered in the transient's plot and copied to
  * the constants plot before the transient's is dropped
  let mmv = 0*vector(4)
  let yyv = 0*vector(4)
  let tdv = 0*vector(4)
  let j = 0
  while j lt 4
    * margin (sp - sn) - v_F and sp - sn at the test bit's aperture
    let te = 0.32e-9 + tix[j]*0.625e-9
    let tq = te + apt*1e-12
    meas tran y1 find v(sp) at=$&tq > /dev/null
    meas tran y2 find v(sn) at=$&tq > /dev/null
    meas tran f1 find v(xd.vfp) at=$&tq > /dev/null
    meas tran f2 find v(xd.vfn) at=$&tq > /dev/null
    let mmv[j] = (y1 - y2) - (f1 - f2)
    let yyv[j] = y1 - y2
    * decision time: the first instant after the edge at which o1 or o2 is below vdd/2
    if tix[j] - 2*floor(tix[j]/2) eq 0
      let w = (time gt te)*(time lt (te + 0.62e-9))*(((v(xd.xle.o1) lt h) + (v(xd.xle.o2) lt h)) gt 0)
    else
      let w = (time gt te)*(time lt (te + 0.62e-9))*(((v(xd.xlo.o1) lt h) + (v(xd.xlo.o2) lt h)) gt 0)
    end
    let tx = 1e12*(vecmin(time*w + 1*(1 - w)) - te)
    let tdv[j] = tx*(tx lt 700) + 999*(tx ge 700)
    let j = j + 1
  end
  set tp = $curplot
  setplot const
  let mm = {$tp}.mmv
  let yy = {$tp}.yyv
  let okr = {$tp}.okt
  let tdr = {$tp}.tdv
  let nokr = {$tp}.nok
  destroy $tp
  if held eq 1
    let kk = 1e3*(kk - yy)
    let held = 2
  else
    let ya = 1e3*mm
    let kk = yy
    let oks = okr
    let tdd = tdr
    let nr = r + 1
    set sl1 = ""
    set sl2 = ""
    set sl3 = ""
    let j = 0
    while j lt 4
      let a = 1e3*lev[j]
      let b = ya[j]
      let okv = okr[j]
      set sl1 = "$sl1 $&a"
      set sl2 = "$sl2 $&b"
      set sl3 = "$sl3 $&okv"
      let j = j + 1
    end
    echo "run $&r: levels (mV)$sl1; margins (mV)$sl2; test bits right$sl3; $&nokr of 25 right"
    let err = tgt - mm
    let nbad = 0
    let j = 0
    while j lt 4
      let nbad = nbad + (abs(err[j]) gt tol)
      let j = j + 1
    end
    let met = (nbad eq 0)
    let ok_all = (nokr eq nb)*met
    if met + (r ge nrun - 1) gt 0
      let held = 1
    else
      if r eq 0
        let lp = lev
        let mp = mm
        let j = 0
        while j lt 4
          let lev[j] = lev[j] - 0.04*(2*bits[tix[j]] - 1)
          let j = j + 1
        end
      else
        * a test bit decided wrong: its margin (its own kick turned over) and the next bits' (the
        * feedback turned over) are off the branch being searched, so this run is not used; the wrong
        * bits step back halfway to their previous levels, the others hold
        let nwr = 4 - okr[0] - okr[1] - okr[2] - okr[3]
        let j = 0
        while j lt 4
          if nwr gt 0
            if okr[j] eq 0
              let lev[j] = (lev[j] + lp[j])/2
            end
          else
            let dl = lev[j] - lp[j]
            if abs(dl) gt 1e-4
              let s = (mm[j] - mp[j])/dl
              let s = s*(s ge smin) + smin*(s lt smin)
              let s = s*(s le smax) + smax*(s gt smax)
              let sl[j] = s
            end
            if abs(err[j]) gt tol
              let st = err[j]/sl[j]
              let st = st*(abs(st) le dmax) + dmax*(st gt dmax) - dmax*(st lt -dmax)
              let nl = lev[j] + st
              let nl = nl*(nl gt 0)
              let nl = nl*(nl le vh) + vh*(nl gt vh)
              let lp[j] = lev[j]
              let mp[j] = mm[j]
              let lev[j] = nl
            end
          end
          let j = j + 1
        end
      end
    end
  end
  let r = r + 1
end
echo "aperture_ps = $&apt"
echo "runs = $&nr"
echo "margins_met = $&met"
let j = 0
foreach tt 1 2 3 4
  let a = ya[j]
  let b = kk[j]
  let okv = oks[j]
  let tdo = tdd[j]
  echo "margin_mv_t$tt = $&a"
  echo "kick_mv_t$tt = $&b"
  echo "ok_t$tt = $&okv"
  echo "t_decide_ps_t$tt = $&tdo"
  let j = j + 1
end
echo "ok_all = $&ok_all"
.endc

.end
