* offset bench: the samplers' offset before and after the trim search, one mismatch sample a run
* DUT: rx_bias, rx_amp (cal = 1: both inputs at VREF) and the dfe, wired as in cells/dq_bit.sp (16 fF of
* wire a side between amplifier and samplers). Nothing ideal sits between the amplifier and the latches:
* the offset is read through the trim step. The clocks run without a break, as in a burst (clk_e rises at
* 0.3 ns + 1.25 ns k, clk_o 0.625 ns later); a latch's decision is read 610 ps after its edge (15 ps
* before its clock falls) from its outputs o1, o2 (o1 below o2: decided 1). The transient stops there
* (ngspice stop / resume), the search takes the decision, and that latch's next code is set by alter,
* 640 ps before its next edge: its trim lines start to move about 230 ps later (330 at ss) and are
* settled (1 mV) some 430 ps after the alter at tt, 530 at ss (scratch, 2026-12-20), while its own x
* nodes precharge and after the other latch's aperture (102 / 135 / 79 ps), so a code change disturbs
* neither latch's next decision. Read at 450 ps, the alter moved the lines inside the other latch's
* aperture. Time step at most 10 ps: with 20 ps the balances moved by up to 3 codes (held codes and parts
* 2, 3, scratch, tt samples 1 and 2), with 5 ps every figure was as with 10 ps (notes/offset.md).
* Codes are signed: s = +k is sign 1 and magnitude k (threshold up), s = -k sign 0; a latch decides 1 for
* s below its balance point and 0 above. A search keeps lo (decides 1) and lo + 1 (decides 0).
* Run (docs/interfaces.md, "Rules for parts not built yet", the offset bench; second review case 5;
* design-review.md R6, R7, L6), each part for both latches unless it says otherwise:
*   1. 25 C, the corner's supply, the calibration condition of rtl/seq.sv: cal = 1, fb_en = 1, wt = 0,
*      tau = 2 (L6's repair as far as the cell allows: see below). Each latch's code searched by bisection
*      over -32..31, one step a cycle, both latches in one transient (6 cycles); the code c = lo is held
*      (it and c + 1 decide 1 and 0: R6's rule)
*   2. -40 C and 105 C, the calibration condition, code held: one cycle at c, then the balance searched
*      in c - 4 .. c + 4 (3 cycles), then 8 codes further out for a latch whose balance lies at that
*      window's edge (3 more cycles); one transient each
*   3. after the 5% supply step at 25 C (architecture.md, Model: up 60 mV from the slow corner's 1.14 V,
*      down 60 mV from the fast corner's 1.26 V, both ways at tt), code held, searched as in 2
*   4. the first preamble decision (clk_e latch): fb_en = 1, tau = 2, wt = 1, the legs at rest; a gallop
*      from c (c, c + 1 or c - 1, then 2, 4 codes out, then bisection), a transient a try from the
*      operating point (the legs at rest are the operating point's)
*   5. the legs at their running common mode (clk_o latch, L6): in part 1's transient, wt = 1 from the
*      end of the search (one cycle to settle), then tries of three cycles each: five decisions forced by
*      the trim codes (clk_e -31, clk_o +31, clk_e -31, clk_o -31, clk_e +31: decided 1, 0, 1, 1, 0), then
*      the clk_o latch's test decision; v_F = vfp - vfn is read at that edge plus the aperture and taken
*      off (the feedback is the intended threshold, not an offset); a gallop from c - v_F0 / step, v_F0
*      the v_F expected there at the corner (this bench's own runs)
* What the cell does with the calibration condition (cells/dfe.sp, "enable and weight decode"): the port
* switches follow en = fb_en and (wt != 0), so with wt = 0 the port is tied to vss and off the legs
* exactly as with fb_en = 0; no flying capacitor is selected (R7 holds). With this cell the search
* therefore sees the legs at 0, not at their running common mode (L6 is not repaired by the condition
* alone); with a port switched by fb_en alone (the flying capacitors still selected by fb_en and wt), the
* same condition puts the legs at their running common mode, built up over part 1's first, coarse steps
* and over the first cycle of parts 2 and 3.
* An offset is the latch's threshold at code c less the input it sees (0, and v_F in part 5), referred to
* the sampler input: (c - balance) x step, with the balance point between lo and lo + 1 (so its bound is
* taken: the larger of |c - lo| and |c - lo - 1| steps, one step at 25 C by construction; in part 5 each
* end less the v_F of its own try). The step is the dfe bench's largest trim step at the corner
* (trim_lsb_mv 2.38 / 2.52 / 2.59 mV at tt / ss / ff), the aperture its aperture_ps (102 / 135 / 79 ps),
* `signoff sim signoff/coir.toml dfe --corner C`, 2026-12-20 runs of this cell: the conservative step
* for a figure that must stay small. The corner is told by its supply (1.14 V ss, 1.26 V ff).
* Prints: code_e, code_o (held), before_e_mv, before_o_mv (untrimmed: the bound of |balance| steps),
* res_cold_mv, res_hot_mv, res_up_mv, res_down_mv (supply +-60 mV; -1 where the step would leave the
*   specification's 1.14..1.26 V and is not run: down at ss, up at ff), res_preamble_mv,
* res_cm_mv, legs_cm_mv and vf_cm_mv (the legs' common mode and v_F at the last part-5 test), and
*   residual_mv  the largest of the parts 2..5 and of the held code's own bound at 25 C
*   before_mv    the larger of before_e_mv, before_o_mv
* A balance beyond the searched windows or the trim's range, or a search that did not end, prints 99 for
* its part, so the row fails.
* Cost: 4 (ss, ff) or 5 (tt) transients with stops for parts 1, 2, 3, 5 and 3..5 short ones for part 4:
* 89..104 s of CPU a run at tt on this machine under load (attempt 1's deck: 121..127 s at 10 ps steps,
* 75 s at its 20 ps; notes/offset.md). signoff runs the samples side by side (-j).
* Run: make (CORNER=tt|ss|ff, SAMPLES=30) in this folder, or
*      signoff sim signoff/coir.toml offset --corner tt --samples 30
* offset-tt.png (generated by plot_offset.py from `signoff sim signoff/coir.toml offset --corner tt
* --samples 30 -j 2 --out build/ofs30_tt`, 2026-12-20 20:32..21:04, commit 88463b6) plots each part
* against the sample.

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
* the calibration condition (rtl/seq.sv, step 1): fb_en = 1, wt = 0, tau = 2 (the lane's tau at tt and ss)
Vfb fb_en 0 {vdd}
Vt2 tau2 0 0
Vt1 tau1 0 {vdd}
Vt0 tau0 0 0
Vw2 wt2 0 0
Vw1 wt1 0 0
Vw0 wt0 0 0
* trim codes, set between decisions by alter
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
xd ap an clk_e clk_o fb_en cal de do tau2 tau1 tau0 wt2 wt1 wt0 te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0
+ vdd 0 dfe
* the 2:8's input on each output (estimate), and loads for the unused bias outputs
Cde de 0 10f
Cdo do 0 10f
Rdqs ibias_dqs 0 20k
Rdly ibias_dly 0 20k

**** Measures
* at each stop: o1, o2 of the latch read there; at a part-5 test edge plus the aperture: v(xd.vfp),
* v(xd.vfn)

**** Probe
* none saved beyond the measures
.save v(xd.xle.o1) v(xd.xle.o2) v(xd.xlo.o1) v(xd.xlo.o2) v(xd.vfp) v(xd.vfn)

**** Control
.control
set wr_singlescale
* the corner, from its supply (1.14 V ss, 1.26 V ff, else tt): the dfe bench's largest trim step (mV a
* code) and aperture (ps), v_F expected at the part-5 test, and the supply steps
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
* smallest known to decide 0 (-99 and 99 while unknown), st the gallop's step, tc the code being tried,
* sd a latch's search ended; rs the parts' residuals (0: held code, 1..4: parts 2, 3, 5: preamble, 6: cm)
let cs = 0*vector(2)
let lk = 0*vector(2)
let hk = 0*vector(2)
let st = 0*vector(2)
let tc = 0*vector(2)
let sd = 0*vector(2)
let rs = 0*vector(7)
let nbad = 0
let bef0 = 99
let bef1 = 99
let vfr = 0
let vflk = 0
let vfhk = 0
let legs_cm_mv = 0
let ntry = 0
let p5 = 0
let done = 0
let fl = 0
* ---------------------------------------------------------------- the continuous transients
* rep cycles a bisection step (the step's code decided rep times, the last one counted): 1, since a code
* is settled at its latch's next edge and its lines move outside the other latch's aperture (rep = 2 was
* not run with this deck); kp part 1's last cycle, kt the first cycle of part 5's tries
* (one cycle after kp for wt's switch)
let rep = 1
let kp = 6*rep - 1
let kt = kp + 2
* kind 1: part 1, then part 5, at 25 C and the corner's supply (tries from cycle 7, three cycles each:
*   r = (k - 7) mod 3 is 0 and 1 for the forced cycles, 2 for the test)
* kind 2..5: part 2 (-40 C, 105 C), part 3 (supply up, down): cycle 0 at c, then the window's steps
foreach kk 1 2 3 4 5
  let kind = $kk
  let run = 1
  if kind eq 1
    option temp=25
    let ncyc = 6*rep + 1 + 24
    let lk = 0*cs - 32
    let hk = 0*cs + 32
    let tc = 0*cs
  end
  if kind eq 2
    option temp=-40
  end
  if kind eq 3
    option temp=105
  end
  if kind eq 4
    option temp=25
    let run = (vup gt 0)
    alter Vsup dc = $&vup
  end
  if kind eq 5
    let run = (vdn gt 0)
    alter Vsup dc = $&vdn
  end
  if kind gt 1
    let ncyc = 1 + 6*rep
    let lk = cs - 4
    let hk = cs + 4
    let tc = cs
    alter Vw0 dc = 0
  end
  let sd = 0*cs
  let fl = 0
  if run gt 0
    * codes for cycle 0, set before the operating point
    let ix = 0
    foreach lt e o
      let q = tc[ix]
      let ix = ix + 1
      let qm = abs(q)
      let p2 = 1
      foreach kb 0 1 2 3 4
        let g = vv*(floor(qm/p2) - 2*floor(qm/(2*p2)))
        set src = "V{$lt}{$kb}"
        alter $src dc = $&g
        let p2 = 2*p2
      end
      let g = vv*(q gt 0)
      set src = "V{$lt}5"
      alter $src dc = $&g
    end
    * a stop at every read, and at each part-5 test edge plus the aperture
    delete all
    let k = 0
    while k lt ncyc
      let ts = 0.91e-9 + 1.25e-9*k
      stop when time = $&ts
      let ts = 1.535e-9 + 1.25e-9*k
      stop when time = $&ts
      let r = k - kt - 3*floor((k - kt)/3)
      if (kind eq 1)*(k ge kt)*(r eq 2)
        let ts = 0.925e-9 + 1.25e-9*k + apt*1e-12
        stop when time = $&ts
      end
      let k = k + 1
    end
    * the transient ends 60 ps after its last stop: with 5 ps between them, the last clk_o read was not
    * met in 3 of the first 11 ss samples (part 5's eighth try: the transient ran out, 99)
    let tend = 1.595e-9 + 1.25e-9*(ncyc - 1)
    let ntry = 0
    let done = 0
    let tlast = 0
    tran 10p $&tend
    set tp = $curplot
    while done lt 1
      setplot $tp
      let n = length(time)
      let tn = time[n-1]
      let ea = v(xd.xle.o1)[n-1] lt v(xd.xle.o2)[n-1]
      let ob = v(xd.xlo.o1)[n-1] lt v(xd.xlo.o2)[n-1]
      let vfd = 1e3*(v(xd.vfp)[n-1] - v(xd.vfn)[n-1])
      let vfc = 1e3*(v(xd.vfp)[n-1] + v(xd.vfn)[n-1])/2
      set s_tn = "$&tn"
      set s_ea = "$&ea"
      set s_ob = "$&ob"
      set s_vd = "$&vfd"
      set s_vc = "$&vfc"
      setplot const
      * (one value a string: a list such as "1.2 -4e-05" would be read as a difference)
      let tn = $s_tn
      let d_e = $s_ea
      let d_o = $s_ob
      let vfd = $s_vd
      let vfc = $s_vc
      * a transient that ran to its end without the search ending: flagged
      if tn ge tend - 1e-12
        let fl = 1
        let done = 1
      end
      let k = floor((tn - 0.3e-9)/1.25e-9 + 1e-3)
      let ph = tn - 0.3e-9 - 1.25e-9*k
      let ev = 1 + (ph gt 0.65e-9) + (ph gt 1.0e-9)
      * ev 1: clk_e read; 2: part-5 v_F; 3: clk_o read. lt the latch whose code is set, q the code
      let chg = 0
      let li = (ev eq 3)
      let dd = d_e*(ev eq 1) + d_o*(ev eq 3)
      let rn = (k + 1) - kt - 3*floor((k + 1 - kt)/3)
      let pend = (done lt 1)
      if (ev eq 2)*pend
        let vfr = vfd
        let legs_cm_mv = vfc
      end
      * -- bisection (part 1: cycles 0..5; parts 2, 3: cycles 1..6), the latch read here
      let cnt1 = (kind eq 1)*(k le kp)*(((k + 1) - rep*floor((k + 1)/rep)) eq 0)
      let cnt2 = (kind gt 1)*(k ge 1)*((k - rep*floor(k/rep)) eq 0)
      let jj = cnt1*((k + 1)/rep - 1) + cnt2*(k/rep - 1)
      let bis = (ev ne 2)*pend*(cnt1 + cnt2)
      if bis gt 0
        if sd[li] lt 1
          let lk[li] = tc[li]*dd + lk[li]*(1 - dd)
          let hk[li] = tc[li]*(1 - dd) + hk[li]*dd
          if (kind gt 1)*(jj eq 2)
            * a balance at an edge of the window (its outer code never tried): the window 8 codes out
            let up = (lk[li] ge cs[li] + 3)
            let dw = (hk[li] le cs[li] - 3)
            let hk[li] = hk[li]*(1 - up) + (cs[li] + 11)*up
            let lk[li] = lk[li]*(1 - dw) + (cs[li] - 11)*dw
            let sd[li] = ((up + dw) eq 0)
          end
          if (kind gt 1)*(jj eq 5)
            let sd[li] = 1
          end
          if (kind eq 1)*(jj eq 5)
            let sd[li] = 1
          end
          if sd[li] lt 1
            let tc[li] = floor((lk[li] + hk[li])/2)
            let tc[li] = tc[li]*(abs(tc[li]) le 31) + 31*(tc[li] gt 31) - 31*(tc[li] lt -31)
            let q = tc[li]
            let chg = 1
          end
        end
        if kind gt 1
          let done = (sd[0] + sd[1]) eq 2
        end
      end
      * -- part 1 ends at cycle 5: codes held, wt = 1 after the clk_o read, part 5's search set up
      if (kind eq 1)*(k eq kp)*(ev eq 3)*pend
        let cs = lk
        alter Vw0 dc = $&vv
        let lk[1] = -99
        let hk[1] = 99
        let st[1] = 1
        let p5 = 1
      end
      * -- part 5 (kind 1, from cycle 5 on): the forced codes and the test
      if (kind eq 1)*(k ge kp)*(ev ne 2)*pend
        if ev eq 1
          let q = -31*(rn ne 2) + 31*(rn eq 2)
          let chg = 1
        end
        if ev eq 3
          let r = k - kt - 3*floor((k - kt)/3)
          if (k ge kt)*(r eq 2)
            * the test decision: bounds, each with the v_F of its own try
            let vflk = vflk*(1 - dd) + vfr*dd
            let vfhk = vfhk*dd + vfr*(1 - dd)
            let lk[1] = tc[1]*dd + lk[1]*(1 - dd)
            let hk[1] = tc[1]*(1 - dd) + hk[1]*dd
            let ntry = ntry + 1
            let done = ((hk[1] - lk[1]) le 1) + (lk[1] ge 31) + (hk[1] le -31) + (ntry ge 8)
            let done = done gt 0
          end
          let q = 31*(rn eq 0) - 31*(rn eq 1)
          if rn eq 2
            * the next test code: gallop from c - v_F0 / step, then bisection
            let kl = lk[1] gt -90
            let kh = hk[1] lt 90
            let ctr = cs[1] - floor(vf0/lsb + 0.5)
            let t1 = (1 - kl)*(1 - kh)*ctr + kl*(1 - kh)*(lk[1] + st[1]) + (1 - kl)*kh*(hk[1] - st[1]) + kl*kh*floor((lk[1] + hk[1])/2)
            let st[1] = st[1]*(1 + ((kl + kh) eq 1))
            let t1 = t1*(abs(t1) le 31) + 31*(t1 gt 31) - 31*(t1 lt -31)
            let tc[1] = t1
            let q = t1
          end
          let chg = 1
        end
      end
      if (chg gt 0)*(done lt 1)
        set lt = "e"
        if li gt 0
          set lt = "o"
        end
        let qm = abs(q)
        let p2 = 1
        foreach kb 0 1 2 3 4
          let g = vv*(floor(qm/p2) - 2*floor(qm/(2*p2)))
          set src = "V{$lt}{$kb}"
          alter $src dc = $&g
          let p2 = 2*p2
        end
        let g = vv*(q gt 0)
        set src = "V{$lt}5"
        alter $src dc = $&g
      end
      if done lt 1
        resume
      end
    end
    delete all
    destroy $tp
  end
  * -- the figures of this transient
  if kind eq 1
    * held codes (R6: c decides 1, c + 1 decides 0); a balance beyond the trim's range is flagged
    let nbad = (cs[0] lt -31) + (cs[0] gt 30) + (cs[1] lt -31) + (cs[1] gt 30) + fl
    let x1 = abs(cs[0])
    let x2 = abs(cs[0] + 1)
    let bef0 = lsb*(x1*(x1 ge x2) + x2*(x2 gt x1))
    let x1 = abs(cs[1])
    let x2 = abs(cs[1] + 1)
    let bef1 = lsb*(x1*(x1 ge x2) + x2*(x2 gt x1))
    let code_e = cs[0]
    let code_o = cs[1]
    echo "code_e = $&code_e"
    echo "code_o = $&code_o"
    echo "before_e_mv = $&bef0"
    echo "before_o_mv = $&bef1"
    * the held code's own bound at 25 C: one step
    let rs[0] = lsb
    * part 5: offset = (c - balance) x step - v_F, the balance between lk and lk + 1
    let f = fl + (ntry ge 8)*(hk[1] - lk[1] gt 1) + (lk[1] lt -31) + (lk[1] gt 30)
    let x1 = abs((cs[1] - lk[1])*lsb - vflk)
    let x2 = abs((cs[1] - lk[1] - 1)*lsb - vfhk)
    let rs[6] = (x1*(x1 ge x2) + x2*(x2 gt x1))*(f eq 0) + 99*(f gt 0)
  end
  if kind gt 1
    if run gt 0
      let f = fl + (lk[0] lt -31) + (lk[0] gt 30) + (lk[1] lt -31) + (lk[1] gt 30)
      let f = f + (lk[0] lt cs[0] - 10) + (hk[0] gt cs[0] + 10) + (lk[1] lt cs[1] - 10) + (hk[1] gt cs[1] + 10)
      let x1 = abs(cs[0] - lk[0])
      let x2 = abs(cs[0] - lk[0] - 1)
      let r0 = lsb*(x1*(x1 ge x2) + x2*(x2 gt x1))
      let x1 = abs(cs[1] - lk[1])
      let x2 = abs(cs[1] - lk[1] - 1)
      let r1 = lsb*(x1*(x1 ge x2) + x2*(x2 gt x1))
      let rs[kind - 1] = (r0*(r0 ge r1) + r1*(r1 gt r0))*(f eq 0) + 99*(f gt 0)
    else
      let rs[kind - 1] = -1
    end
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
* fb_en = 1, wt = 1 from the start, legs at rest; clk_o's first edge (0.925 ns) comes after the stop time.
* Gallop from c as in part 5; a transient a try, each from the operating point.
alter Vw0 dc = $&vv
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
    set src = "Ve{$kb}"
    alter $src dc = $&g
    let p2 = 2*p2
  end
  let g = vv*(t0 gt 0)
  alter Ve5 dc = $&g
  tran 10p 0.78n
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
* ---------------------------------------------------------------- part 5's figures (its search ran above)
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
