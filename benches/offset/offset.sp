* offset bench: the samplers' offset before and after the trim search, one mismatch sample a run
* DUT: rx_bias, rx_amp (cal = 1: both inputs at VREF) and the dfe, wired as in cells/dq_bit.sp (16 fF of
* wire a side between amplifier and samplers). Nothing ideal sits between the amplifier and the latches:
* the offset is read through the trim step. A decision of the clk_e latch is read 450 ps after its edge
* (0.32 ns) from its outputs o1, o2 (o1 below o2: decided 1), the clk_o latch's likewise (edge 0.945 ns).
* Codes are signed: s = +k is sign 1 and magnitude k (threshold up), s = -k sign 0; a latch decides 1 for
* s below its balance point and 0 above. A search keeps lo (decides 1) and lo + 1 (decides 0).
* Run (docs/interfaces.md, "Rules for parts not built yet", the offset bench; second review case 5;
* design-review.md R6, R7, L6), each part for both latches unless it says otherwise:
*   1. 25 C, the corner's supply, fb_en = 0: each latch's code searched by bisection over -32..31 (6 steps,
*      both latches in one transient); the code c = lo is held (it and c + 1 decide 1 and 0: R6's rule)
*   2. -40 C and 105 C, code held: the balance searched in c - 4 .. c + 4 (3 steps, both latches in each
*      transient), then 8 codes further out for a latch whose balance lies at that window's edge
*   3. after the 5% supply step at 25 C (architecture.md, Model: up 60 mV from the slow corner's 1.14 V,
*      down 60 mV from the fast corner's 1.26 V, both ways at tt), code held, searched as in 2
*   4. the first preamble decision (clk_e latch): fb_en = 1, tau = 2, wt = 1, the legs at rest; a gallop
*      from c (c, c + 1 or c - 1, then 2, 4 codes out, then bisection)
*   5. the legs at their running common mode (clk_o latch, L6): fb_en = 1, tau = 2, wt = 1, five decisions
*      forced by the trim codes (clk_e -31, clk_o +31, clk_e -31, clk_o -31, clk_e +31: decided 1, 0, 1,
*      1, 0), then the clk_o latch's test decision at 3.445 ns; v_F = vfp - vfn is read at that edge plus
*      the aperture and taken off (the feedback is the intended threshold, not an offset); a gallop from
*      c - v_F0 / step, v_F0 the v_F expected there at the corner (this bench's own runs)
* An offset is the latch's threshold at code c less the input it sees (0, and v_F in part 5), referred to
* the sampler input: (c - balance) x step, with the balance point between lo and lo + 1 (so its bound is
* taken: the larger of |c - lo| and |c - lo - 1| steps, one step at 25 C by construction). The step is
* the dfe bench's largest trim step at the corner (trim_lsb_mv 2.38 / 2.52 / 2.59 mV at tt / ss / ff),
* the aperture its aperture_ps (102 / 135 / 79 ps), `signoff sim signoff/coir.toml dfe --corner C`,
* 2026-12-20 runs of this cell: the conservative step for a figure that must stay small. The corner is
* told by its supply (1.14 V ss, 1.26 V ff).
* Prints: code_e, code_o (held), before_e_mv, before_o_mv (untrimmed: the bound of |balance| steps),
* res_cold_mv, res_hot_mv, res_up_mv, res_down_mv (supply; -1 where not run), res_preamble_mv,
* res_cm_mv, legs_cm_mv and vf_cm_mv (the legs' common mode and v_F at the part-5 test), and
*   residual_mv  the largest of the parts 2..5 and of the held code's own bound at 25 C
*   before_mv    the larger of before_e_mv, before_o_mv
* A balance beyond the searched windows or the trim's range prints 99 for its part, so the row fails.
* Cost: 22 transients a run (about 38 ns simulated), 53 s of CPU on this machine under a load of 13..19;
* signoff runs the samples side by side (-j).
* Run: make (CORNER=tt|ss|ff, SAMPLES=30) in this folder, or
*      signoff sim signoff/coir.toml offset --corner tt --samples 30

**** Include
* (signoff supplies the kit's models with mismatch and the sample's seed, the corner, .param vdd and
* vddq, and cells/rx_bias.sp, cells/rx_amp.sp, cells/dfe.sp)

**** Options
.option noinit

**** Parameters
* VREF at the middle of its range (0.2 V at VDDQ = 0.6 V, ratiometric), where the lane trains it
.param vrf={vddq/3}
.csparam vv={vdd}

**** Force
Vsup vdd 0 {vdd}
Vref vref 0 {vrf}
Vdq dq 0 {vrf}
Ven en 0 {vdd}
Vcal cal 0 {vdd}
* clocks: clk_e rises at 0.3 ns, clk_o at 0.925 ns, 800 MHz, 40 ps edges
Vce clk_e 0 pulse(0 {vdd} 0.3n 40p 40p 585p 1.25n)
Vco clk_o 0 pulse(0 {vdd} 0.925n 40p 40p 585p 1.25n)
Vfb fb_en 0 0
Vt2 tau2 0 0
Vt1 tau1 0 {vdd}
Vt0 tau0 0 0
Vw2 wt2 0 0
Vw1 wt1 0 0
Vw0 wt0 0 {vdd}
* trim codes, piecewise linear so that part 5 can change them between decisions
Ve5 te5 0 pwl(0 0 10n 0)
Ve4 te4 0 pwl(0 0 10n 0)
Ve3 te3 0 pwl(0 0 10n 0)
Ve2 te2 0 pwl(0 0 10n 0)
Ve1 te1 0 pwl(0 0 10n 0)
Ve0 te0 0 pwl(0 0 10n 0)
Vo5 to5 0 pwl(0 0 10n 0)
Vo4 to4 0 pwl(0 0 10n 0)
Vo3 to3 0 pwl(0 0 10n 0)
Vo2 to2 0 pwl(0 0 10n 0)
Vo1 to1 0 pwl(0 0 10n 0)
Vo0 to0 0 pwl(0 0 10n 0)

**** DUT
xb ibias ibias_dqs ibias_dly en vdd 0 rx_bias
xamp dq vref ap an ibias en cal vdd 0 rx_amp
Cwap ap 0 16f
Cwan an 0 16f
xd ap an clk_e clk_o fb_en de do tau2 tau1 tau0 wt2 wt1 wt0 te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0
+ vdd 0 dfe
* the 2:8's input on each output (estimate), and loads for the unused bias outputs
Cde de 0 10f
Cdo do 0 10f
Rdqs ibias_dqs 0 20k
Rdly ibias_dly 0 20k

**** Measures
* in the runs below: o1, o2 of each latch 450 ps after its edge; v(xd.vfp), v(xd.vfn) in part 5

**** Probe
* none saved beyond the measures

**** Control
.control
set wr_singlescale
* the corner, from its supply (1.14 V ss, 1.26 V ff, else tt): the dfe bench's largest trim step (mV a
* code) and aperture (ps), and the supply steps
let v0 = vv
let lsb = 2.38
let apt = 102
let vf0 = -8.5
let vup = v0 + 0.06
let vdn = v0 - 0.06
if v0 lt 1.17
  let lsb = 2.52
  let apt = 135
  let vf0 = -4.4
  let vdn = 0
end
if v0 gt 1.23
  let lsb = 2.59
  let apt = 80
  let vf0 = -8.3
  let vup = 0
end
* per latch (0: clk_e, 1: clk_o): held code cs; in a search, lk the largest code known to decide 1, hk the
* smallest known to decide 0 (-99 and 99 while unknown), st the gallop's step, tc the code to try
let cs = 0*vector(2)
let lk = 0*vector(2)
let hk = 0*vector(2)
let st = 0*vector(2)
let tc = 0*vector(2)
let rs = 0*vector(7)
let nbad = 0
* ---------------------------------------------------------------- part 1: search at 25 C
option temp=25
alter Vfb dc = 0
let lk[0] = -32
let lk[1] = -32
let hk[0] = 32
let hk[1] = 32
let i = 0
while i lt 6
  let tc[0] = floor((lk[0] + hk[0])/2)
  let tc[1] = floor((lk[1] + hk[1])/2)
  let me = abs(tc[0])
  let mo = abs(tc[1])
  let p2 = 1
  foreach kb 0 1 2 3 4
    let g = vv*(floor(me/p2) - 2*floor(me/(2*p2)))
    set src = "@Ve{$kb}[pwl]"
    alter $src = [ 0 $&g 10n $&g ]
    let g = vv*(floor(mo/p2) - 2*floor(mo/(2*p2)))
    set src = "@Vo{$kb}[pwl]"
    alter $src = [ 0 $&g 10n $&g ]
    let p2 = 2*p2
  end
  let g = vv*(tc[0] gt 0)
  alter @Ve5[pwl] = [ 0 $&g 10n $&g ]
  let g = vv*(tc[1] gt 0)
  alter @Vo5[pwl] = [ 0 $&g 10n $&g ]
  tran 20p 1.4n
  meas tran ea1 find v(xd.xle.o1) at=0.77n > /dev/null
  meas tran ea2 find v(xd.xle.o2) at=0.77n > /dev/null
  meas tran ob1 find v(xd.xlo.o1) at=1.395n > /dev/null
  meas tran ob2 find v(xd.xlo.o2) at=1.395n > /dev/null
  set ya = "$&ea1"
  set za = "$&ea2"
  set yb = "$&ob1"
  set zb = "$&ob2"
  set tp = $curplot
  setplot const
  destroy $tp
  let d0 = ($ya lt $za)
  let d1 = ($yb lt $zb)
  let lk[0] = tc[0]*d0 + lk[0]*(1 - d0)
  let hk[0] = tc[0]*(1 - d0) + hk[0]*d0
  let lk[1] = tc[1]*d1 + lk[1]*(1 - d1)
  let hk[1] = tc[1]*(1 - d1) + hk[1]*d1
  let i = i + 1
end
* held codes (R6: c decides 1, c + 1 decides 0); a balance beyond the trim's range is flagged
let cs[0] = lk[0]
let cs[1] = lk[1]
let nbad = (lk[0] lt -31) + (lk[0] gt 30) + (lk[1] lt -31) + (lk[1] gt 30)
let x1 = abs(lk[0])
let x2 = abs(lk[0] + 1)
let bef0 = lsb*(x1*(x1 ge x2) + x2*(x2 gt x1))
let x1 = abs(lk[1])
let x2 = abs(lk[1] + 1)
let bef1 = lsb*(x1*(x1 ge x2) + x2*(x2 gt x1))
let code_e = cs[0]
let code_o = cs[1]
echo "code_e = $&code_e"
echo "code_o = $&code_o"
echo "before_e_mv = $&bef0"
echo "before_o_mv = $&bef1"
* the held code's own bound at 25 C: one step
let rs[0] = lsb
* ---------------------------------------------------------------- parts 2, 3: temperature and supply
* k = 1: -40 C; 2: 105 C; 3: 25 C, supply up; 4: 25 C, supply down. The held code's neighbourhood
* c - 4 .. c + 4 bisected in three transients (both latches in each), then, for a latch whose balance
* lies at an edge of that window, the next 8 codes out in three more
foreach kk 1 2 3 4
  let k = $kk
  let run = 1
  if k eq 1
    option temp=-40
  end
  if k eq 2
    option temp=105
  end
  if k eq 3
    option temp=25
    let run = (vup gt 0)
    alter Vsup dc = $&vup
  end
  if k eq 4
    let run = (vdn gt 0)
    alter Vsup dc = $&vdn
  end
  if run gt 0
    let lk = cs - 4
    let hk = cs + 4
    let i = 0
    let done = 0
    while (i lt 6)*(done lt 1)
      let tc = floor((lk + hk)/2)
      let tc = tc*(abs(tc) le 31) + 31*(tc gt 31) - 31*(tc lt -31)
      let me = abs(tc[0])
      let mo = abs(tc[1])
      let p2 = 1
      foreach kb 0 1 2 3 4
        let g = vv*(floor(me/p2) - 2*floor(me/(2*p2)))
        set src = "@Ve{$kb}[pwl]"
        alter $src = [ 0 $&g 10n $&g ]
        let g = vv*(floor(mo/p2) - 2*floor(mo/(2*p2)))
        set src = "@Vo{$kb}[pwl]"
        alter $src = [ 0 $&g 10n $&g ]
        let p2 = 2*p2
      end
      let g = vv*(tc[0] gt 0)
      alter @Ve5[pwl] = [ 0 $&g 10n $&g ]
      let g = vv*(tc[1] gt 0)
      alter @Vo5[pwl] = [ 0 $&g 10n $&g ]
      tran 20p 1.4n
      meas tran ea1 find v(xd.xle.o1) at=0.77n > /dev/null
      meas tran ea2 find v(xd.xle.o2) at=0.77n > /dev/null
      meas tran ob1 find v(xd.xlo.o1) at=1.395n > /dev/null
      meas tran ob2 find v(xd.xlo.o2) at=1.395n > /dev/null
      set ya = "$&ea1"
      set za = "$&ea2"
      set yb = "$&ob1"
      set zb = "$&ob2"
      set tp = $curplot
      setplot const
      destroy $tp
      let d0 = ($ya lt $za)
      let d1 = ($yb lt $zb)
      let lk[0] = tc[0]*d0 + lk[0]*(1 - d0)
      let hk[0] = tc[0]*(1 - d0) + hk[0]*d0
      let lk[1] = tc[1]*d1 + lk[1]*(1 - d1)
      let hk[1] = tc[1]*(1 - d1) + hk[1]*d1
      * after three steps: a balance at an edge of the window (its outer code never tried) moves that
      * latch's window 8 codes out for three more steps
      if i eq 2
        let up = (lk ge cs + 3)
        let dw = (hk le cs - 3)
        let hk = hk*(1 - up) + (cs + 11)*up
        let lk = lk*(1 - dw) + (cs - 11)*dw
        let done = (vecmax(up + dw) eq 0)
      end
      let i = i + 1
    end
    let done = ((lk[0] lt cs[0] + 10)*(hk[0] gt cs[0] - 10)*(lk[1] lt cs[1] + 10)*(hk[1] gt cs[1] - 10))
    let f = (done lt 1) + (lk[0] lt -31) + (lk[0] gt 30) + (lk[1] lt -31) + (lk[1] gt 30)
    let x1 = abs(cs[0] - lk[0])
    let x2 = abs(cs[0] - lk[0] - 1)
    let r0 = lsb*(x1*(x1 ge x2) + x2*(x2 gt x1))
    let x1 = abs(cs[1] - lk[1])
    let x2 = abs(cs[1] - lk[1] - 1)
    let r1 = lsb*(x1*(x1 ge x2) + x2*(x2 gt x1))
    let rs[k] = (r0*(r0 ge r1) + r1*(r1 gt r0))*(f eq 0) + 99*(f gt 0)
  else
    let rs[k] = -1
  end
end
option temp=25
alter Vsup dc = $&v0
let res_cold_mv = rs[1]
let res_hot_mv = rs[2]
let res_up_mv = rs[3]
let res_down_mv = rs[4]
echo "res_cold_mv = $&res_cold_mv"
echo "res_hot_mv = $&res_hot_mv"
echo "res_up_mv = $&res_up_mv"
echo "res_down_mv = $&res_down_mv"
* ---------------------------------------------------------------- part 4: first preamble decision (clk_e)
* fb_en = 1 from the start, legs at rest; clk_o's first edge (0.925 ns) comes after the stop time. Gallop
* from c as in parts 2, 3.
alter Vfb dc = $&vv
let lk[0] = -99
let hk[0] = 99
let st[0] = 1
let i = 0
let done = 0
while (i lt 8)*(done lt 1)
  let kl = lk[0] gt -90
  let kh = hk[0] lt 90
  let t0 = (1 - kl)*(1 - kh)*cs[0] + kl*(1 - kh)*(lk[0] + st[0]) + (1 - kl)*kh*(hk[0] - st[0]) + kl*kh*floor((lk[0] + hk[0])/2)
  let st[0] = st[0]*(1 + ((kl + kh) eq 1))
  let t0 = t0*(abs(t0) le 31) + 31*(t0 gt 31) - 31*(t0 lt -31)
  let me = abs(t0)
  let p2 = 1
  foreach kb 0 1 2 3 4
    let g = vv*(floor(me/p2) - 2*floor(me/(2*p2)))
    set src = "@Ve{$kb}[pwl]"
    alter $src = [ 0 $&g 10n $&g ]
    let p2 = 2*p2
  end
  let g = vv*(t0 gt 0)
  alter @Ve5[pwl] = [ 0 $&g 10n $&g ]
  tran 20p 0.78n
  meas tran ea1 find v(xd.xle.o1) at=0.77n > /dev/null
  meas tran ea2 find v(xd.xle.o2) at=0.77n > /dev/null
  set ya = "$&ea1"
  set za = "$&ea2"
  set tp = $curplot
  setplot const
  destroy $tp
  let d0 = ($ya lt $za)
  let lk[0] = t0*d0 + lk[0]*(1 - d0)
  let hk[0] = t0*(1 - d0) + hk[0]*d0
  let done = ((hk[0] - lk[0]) le 1) + (lk[0] ge 31) + (hk[0] le -31)
  let i = i + 1
end
let f = (done lt 1) + (lk[0] lt -31) + (lk[0] gt 30)
let x1 = abs(cs[0] - lk[0])
let x2 = abs(cs[0] - lk[0] - 1)
let rs[5] = lsb*(x1*(x1 ge x2) + x2*(x2 gt x1))*(f eq 0) + 99*(f gt 0)
let res_preamble_mv = rs[5]
echo "res_preamble_mv = $&res_preamble_mv"
* ---------------------------------------------------------------- part 5: legs at their running common mode
* clk_e codes: -31 to 2.45 ns (decides 1 at 0.32 and 1.57 ns), then +31 (decides 0 at 2.82 ns); clk_o
* codes: +31 to 1.8 ns (0 at 0.945 ns), -31 to 3.05 ns (1 at 2.195 ns), then the code tried (3.445 ns).
* v_F and the legs are read at the test edge plus the aperture. A latch that sees v_F above its input
* balances lower: the search gallops (1, 2, 4 codes out, then bisection) from c - v_F0 / step, v_F0 the
* v_F expected there (-8.5 / -4.4 / -8.3 mV at tt / ss / ff, runs of this bench); the measured v_F is used
alter @Ve5[pwl] = [ 0 0 2.45n 0 2.47n $&vv 10n $&vv ]
alter @Ve4[pwl] = [ 0 $&vv 10n $&vv ]
alter @Ve3[pwl] = [ 0 $&vv 10n $&vv ]
alter @Ve2[pwl] = [ 0 $&vv 10n $&vv ]
alter @Ve1[pwl] = [ 0 $&vv 10n $&vv ]
alter @Ve0[pwl] = [ 0 $&vv 10n $&vv ]
let tap = 3.445e-9 + apt*1e-12
let vfr = 0
let ctr = cs[1] - floor(vf0/lsb + 0.5)
let lk[1] = -99
let hk[1] = 99
let st[1] = 1
let i = 0
let done = 0
while (i lt 8)*(done lt 1)
  let kl = lk[1] gt -90
  let kh = hk[1] lt 90
  let t1 = (1 - kl)*(1 - kh)*ctr + kl*(1 - kh)*(lk[1] + st[1]) + (1 - kl)*kh*(hk[1] - st[1]) + kl*kh*floor((lk[1] + hk[1])/2)
  let st[1] = st[1]*(1 + ((kl + kh) eq 1))
  let t1 = t1*(abs(t1) le 31) + 31*(t1 gt 31) - 31*(t1 lt -31)
  let mo = abs(t1)
  let g = vv*(t1 gt 0)
  alter @Vo5[pwl] = [ 0 $&vv 1.8n $&vv 1.82n 0 3.05n 0 3.07n $&g 10n $&g ]
  let p2 = 1
  foreach kb 0 1 2 3 4
    let g = vv*(floor(mo/p2) - 2*floor(mo/(2*p2)))
    set src = "@Vo{$kb}[pwl]"
    alter $src = [ 0 $&vv 3.05n $&vv 3.07n $&g 10n $&g ]
    let p2 = 2*p2
  end
  tran 20p 3.9n
  meas tran ob1 find v(xd.xlo.o1) at=3.895n > /dev/null
  meas tran ob2 find v(xd.xlo.o2) at=3.895n > /dev/null
  meas tran fa find v(xd.vfp) at=$&tap > /dev/null
  meas tran fb find v(xd.vfn) at=$&tap > /dev/null
  set yb = "$&ob1"
  set zb = "$&ob2"
  set va = "$&fa"
  set vb = "$&fb"
  set tp = $curplot
  setplot const
  destroy $tp
  let d1 = ($yb lt $zb)
  * v_F and the legs' common mode (the same in every transient: the test decision comes last)
  let vfr = 1e3*($va - $vb)
  let legs_cm_mv = 1e3*($va + $vb)/2
  let lk[1] = t1*d1 + lk[1]*(1 - d1)
  let hk[1] = t1*(1 - d1) + hk[1]*d1
  let done = ((hk[1] - lk[1]) le 1) + (lk[1] ge 31) + (hk[1] le -31)
  let i = i + 1
end
* offset = (c - balance) x step - v_F, the balance between lk and lk + 1
let f = (done lt 1) + (lk[1] lt -31) + (lk[1] gt 30)
let x1 = abs((cs[1] - lk[1])*lsb - vfr)
let x2 = abs((cs[1] - lk[1] - 1)*lsb - vfr)
let rs[6] = (x1*(x1 ge x2) + x2*(x2 gt x1))*(f eq 0) + 99*(f gt 0)
let res_cm_mv = rs[6]
echo "legs_cm_mv = $&legs_cm_mv"
echo "vf_cm_mv = $&vfr"
echo "res_cm_mv = $&res_cm_mv"
* ---------------------------------------------------------------- the figures
let residual_mv = vecmax(rs)
let before_mv = bef0*(bef0 ge bef1) + bef1*(bef1 gt bef0) + 99*(nbad gt 0)
echo "residual_mv = $&residual_mv"
echo "before_mv = $&before_mv"
.endc

.end
