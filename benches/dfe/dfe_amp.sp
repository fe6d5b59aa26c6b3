* dfe_amp bench (the lane review's L1): the sampler pair driven by a real rx_amp, with its rx_bias, as the
* lane wires them (cells/dq_bit.sp: 16 fF of wire a side). DQ is a source at the amplifier's input (the
* pad side, 0.2 V VREF at VDDQ = 0.6 V), so everything from the amplifier's input pair to the latches is
* transistors: the latches' kick acts on the amplifier's rppd / cap_cmim output, 5 kohm and its load.
* The feedback runs: fb_en = 1, tau = 2, wt = 3 (about the codes the lane chose at tt, re-centred).
* Bits at 1.6 Gb/s; bit k is taken by the clk_e latch (k even) or the clk_o latch (k odd) at its clock's
* vdd/2 crossing t_k = 0.32 ns + k x 625 ps; its DQ level holds from t_k - 700 ps to t_k - 75 ps (the
* amplifier's delay). Pattern (25 bits):
*   1 x 10, T1, 0 x 10, T2, 1, T3, T4
*   T1 +30 mV deep in a run of ones      T2 -30 mV deep in a run of zeros
*   T3 -30 mV right after a 1            T4 +30 mV right after a 0 (T3)
* where +-30 mV is the margin (ap - an) - v_F at the latch's aperture (t_k + aperture_ps, the dfe bench's
* figure at the corner), the sign the bit's. Every other bit is a full DQ level (0.36 / 0 V at tt, VDDQ
* x 0.6 and 0). The test bits' DQ levels are set from two runs with the test bits at full level and 40 mV
* less (each test's margin taken as linear in its own DQ level), set once more from the margins of the
* run with the set levels (a test bit's level moves the next one's margin), then the run with those
* levels is read, and again with the clocks held low (no decision, no kick) for the kick.
* Prints, for T = 1..4:
*   margin_mv_tT   (ap - an) - v_F at the aperture in the final run (the kick included)
*   kick_mv_tT     (ap - an) at the aperture less the same with the clocks held (the latches' kick)
*   ok_tT          1 when the test bit was decided right
*   ok_all         1 when all 25 bits were decided right
* Run: signoff sim signoff/coir.toml dfeamp --corner tt (ss, ff)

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
xd ap an clk_e clk_o fb_en 0 de do tau2 tau1 tau0 wt2 wt1 wt0 te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0
+ vdd 0 dfe
* the 2:8's input on each output (estimate), and loads for the unused bias outputs
Cde de 0 10f
Cdo do 0 10f
Rdqs ibias_dqs 0 20k
Rdly ibias_dly 0 20k

**** Measures
* in the runs below: ap - an and v(xd.vfp) - v(xd.vfn) at each test bit's aperture, each bit's decision
* from its latch's o1, o2 450 ps after its edge

**** Probe
* none saved beyond the measures

**** Control
.control
set wr_singlescale
* aperture (ps) from the supply (1.14 V ss, 1.26 V ff, else tt): the dfe bench's aperture_ps
let apt = 102
if vv lt 1.17
  let apt = 135
end
if vv gt 1.23
  let apt = 80
end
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
* target margins (V) and the test bits' DQ levels in the three runs: full, 40 mV less, set
let tgt = vector(4)
let tgt[0] = 0.03
let tgt[1] = -0.03
let tgt[2] = -0.03
let tgt[3] = 0.03
let lev = vector(4)
let ma = vector(4)
let mb = vector(4)
let ya = vector(4)
let mc = vector(4)
let oks = vector(4)
let kk = vector(4)
let j = 0
while j lt 4
  let lev[j] = vh*bits[tix[j]]
  let j = j + 1
end
* run 0: test bits at full level; run 1: 40 mV less (toward VREF); run 2: levels set from 0 and 1; run
* 3: set again from run 2's margins (a test bit's level moves the next bits' margins too: T3 before T4);
* run 4: run 3's levels with the clocks held low
let sl = vector(4)
let r = 0
while r lt 5
  if r eq 1
    let j = 0
    while j lt 4
      let lev[j] = lev[j] - 0.04*(2*bits[tix[j]] - 1)
      let j = j + 1
    end
  end
  if r eq 2
    * margin linear in the DQ level: set each test bit's level for its target
    let j = 0
    while j lt 4
      let sl[j] = (ma[j] - mb[j])/(0.04*(2*bits[tix[j]] - 1))
      let l0 = vh*bits[tix[j]]
      let lev[j] = l0 + (tgt[j] - ma[j])/sl[j]
      let j = j + 1
    end
  end
  if r eq 3
    let j = 0
    while j lt 4
      let lev[j] = lev[j] + (tgt[j] - mc[j])/sl[j]
      let j = j + 1
    end
  end
  if r eq 4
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
  * decisions: bit k on clk_e (k even) or clk_o (k odd), read 450 ps after its edge (in the transient's
  * plot; the results go to the constants plot through strings)
  let nok = 0
  let okt = 0*vector(4)
  let k = 0
  while k lt nb
    let tr = 0.32e-9 + k*0.625e-9 + 0.45e-9
    if k - 2*floor(k/2) eq 0
      meas tran q1 find v(xd.xle.o1) at=$&tr > /dev/null
      meas tran q2 find v(xd.xle.o2) at=$&tr > /dev/null
    else
      meas tran q1 find v(xd.xlo.o1) at=$&tr > /dev/null
      meas tran q2 find v(xd.xlo.o2) at=$&tr > /dev/null
    end
    let dk = (q1 lt q2)
    let nok = nok + (dk eq bits[k])
    let okt = okt + (dk eq bits[k])*(tix eq k)
    let k = k + 1
  end
  set snok = "$&nok"
  let o0 = okt[0]
  let o1 = okt[1]
  let o2 = okt[2]
  let o3 = okt[3]
  set so0 = "$&o0"
  set so1 = "$&o1"
  set so2 = "$&o2"
  set so3 = "$&o3"
  * margins (ap - an) - v_F and ap - an at the test bits' apertures
  let tq = 0.32e-9 + tix[0]*0.625e-9 + apt*1e-12
  meas tran y1 find v(ap) at=$&tq > /dev/null
  meas tran y2 find v(an) at=$&tq > /dev/null
  meas tran f1 find v(xd.vfp) at=$&tq > /dev/null
  meas tran f2 find v(xd.vfn) at=$&tq > /dev/null
  let m = (y1 - y2) - (f1 - f2)
  let y = y1 - y2
  set sm0 = "$&m"
  set sy0 = "$&y"
  let tq = 0.32e-9 + tix[1]*0.625e-9 + apt*1e-12
  meas tran y1 find v(ap) at=$&tq > /dev/null
  meas tran y2 find v(an) at=$&tq > /dev/null
  meas tran f1 find v(xd.vfp) at=$&tq > /dev/null
  meas tran f2 find v(xd.vfn) at=$&tq > /dev/null
  let m = (y1 - y2) - (f1 - f2)
  let y = y1 - y2
  set sm1 = "$&m"
  set sy1 = "$&y"
  let tq = 0.32e-9 + tix[2]*0.625e-9 + apt*1e-12
  meas tran y1 find v(ap) at=$&tq > /dev/null
  meas tran y2 find v(an) at=$&tq > /dev/null
  meas tran f1 find v(xd.vfp) at=$&tq > /dev/null
  meas tran f2 find v(xd.vfn) at=$&tq > /dev/null
  let m = (y1 - y2) - (f1 - f2)
  let y = y1 - y2
  set sm2 = "$&m"
  set sy2 = "$&y"
  let tq = 0.32e-9 + tix[3]*0.625e-9 + apt*1e-12
  meas tran y1 find v(ap) at=$&tq > /dev/null
  meas tran y2 find v(an) at=$&tq > /dev/null
  meas tran f1 find v(xd.vfp) at=$&tq > /dev/null
  meas tran f2 find v(xd.vfn) at=$&tq > /dev/null
  let m = (y1 - y2) - (f1 - f2)
  let y = y1 - y2
  set sm3 = "$&m"
  set sy3 = "$&y"
  set tp = $curplot
  setplot const
  destroy $tp
  let mm = vector(4)
  let mm[0] = $sm0
  let mm[1] = $sm1
  let mm[2] = $sm2
  let mm[3] = $sm3
  let yy = vector(4)
  let yy[0] = $sy0
  let yy[1] = $sy1
  let yy[2] = $sy2
  let yy[3] = $sy3
  if r eq 0
    let ma = mm
  end
  if r eq 1
    let mb = mm
  end
  if r eq 2
    let mc = mm
  end
  if r eq 3
    let ya = 1e3*mm
    let kk = yy
    let ok_all = ($snok eq nb)
    let oks[0] = $so0
    let oks[1] = $so1
    let oks[2] = $so2
    let oks[3] = $so3
  end
  if r eq 4
    let kk = 1e3*(kk - yy)
  end
  let r = r + 1
end
let j = 0
foreach tt 1 2 3 4
  let a = ya[j]
  let b = kk[j]
  echo "margin_mv_t$tt = $&a"
  echo "kick_mv_t$tt = $&b"
  let j = j + 1
end
let ok0 = oks[0]
let ok1 = oks[1]
let ok2 = oks[2]
let ok3 = oks[3]
echo "ok_t1 = $&ok0"
echo "ok_t2 = $&ok1"
echo "ok_t3 = $&ok2"
echo "ok_t4 = $&ok3"
echo "ok_all = $&ok_all"
.endc

.end
