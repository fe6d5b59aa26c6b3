* offset bench: the samplers' offset before and after the trim search, one mismatch sample a run
* DUT: rx_bias, rx_amp (cal = 1: both inputs at VREF) and the dfe, wired as in cells/dq_bit.sp (16 fF of
* wire a side between amplifier and samplers). Nothing ideal sits between the amplifier and the latches:
* the offset is read through the trim step. The clocks run without a break, as in a burst (clk_e rises at
* 0.3 ns + 1.25 ns k, clk_o 0.625 ns later); a latch's decision is read 610 ps after its edge (15
* ps before its clock falls) from its outputs o1, o2 (o1 below o2: decided 1). The transient stops there
* (ngspice stop / resume, one stop set at a time), the search takes the decision, and that latch's next
* code is set by alter,
* 640 ps before its next edge: its trim lines start to move about 230 ps later (330 at ss) and are
* settled (1 mV) some 430 ps after the alter at tt, 530 at ss (scratch, 2026-12-20), while its own x
* nodes precharge and after the other latch's aperture (102 / 135 / 79 ps), so a code change disturbs
* neither latch's next decision. Read at 450 ps, the alter moved the lines inside the other latch's
* aperture. Time step at most 10 ps: with 20 ps the balances moved by up to 3 codes (held codes and parts
* 2, 3, scratch, tt samples 1 and 2), with 5 ps every figure was as with 10 ps (docs/design-notes.md,
* "offset: a 20 ps time step moved the balances by up to 3 codes").
* Codes are signed: s = +k is sign 1 and magnitude k (threshold up), s = -k sign 0; a latch decides 1 for
* s below its balance point and 0 above. A search keeps lo (decides 1) and lo + 1 (decides 0).
* Run (docs/interfaces.md, "Rules for parts not built yet", the offset bench; second review case 5;
* design-review.md R6, R7, L6), each part for both latches unless it says otherwise:
*   1. 25 C, the corner's supply, the calibration condition of rtl/seq.sv: cal = 1, fb_en = 1, wt = 0,
*      tau = 2 (L6's repair: the dfe's port on the legs while cal = 1, below). Each latch's code searched by bisection
*      over -32..31, one step a cycle, both latches in one transient (6 cycles); the code c = lo is held
*      (it and c + 1 decide 1 and 0: R6's rule)
*   2. -40 C and 105 C, the calibration condition, code held: one cycle at c, then the balance searched
*      in c - 4 .. c + 4 (3 cycles); for a latch whose balance lies at that window's edge the outer code
*      is tried (1 cycle) and, if the balance lies beyond it, 7 codes further out (3 more cycles); one
*      transient each
*   3. after the 5% supply step at 25 C (architecture.md, Model: up 60 mV from the slow corner's 1.14 V,
*      down 60 mV from the fast corner's 1.26 V, both ways at tt), code held, searched as in 2
*   4. the first preamble decision (clk_e latch): fb_en = 1, tau = 2, wt = 1, the legs at rest; a gallop
*      from c - 0.395 c (where the first decision's balance lies: the trim acts more strongly there; then
*      1, 2, 4 codes out from the bound found, then bisection; up to 12 tries), a transient a try from the
*      operating point (the legs at rest are the operating point's), up to the read 470 ps after the edge
*   5. the legs at their running common mode (clk_o latch, L6): in part 1's transient, wt = 1 from the
*      end of the search (one cycle to settle), then tries of three cycles each: five decisions forced by
*      the trim codes (clk_e -31, clk_o +31, clk_e -31, clk_o -31, clk_e +31: decided 1, 0, 1, 1, 0), then
*      the clk_o latch's test decision; v_F = vfp - vfn is read at that edge plus the aperture and taken
*      off (the feedback is the intended threshold, not an offset). Each try is centred on c - v_F /
*      step + b5 - k5 c with the v_F measured at the last used test (the first on a median v_F at the
*      corner, vfg; b5, k5 from this bench's runs, where the legs' common mode puts the balance: 1, 0.37
*      at tt, 1, 0 at ss, 0, 0 at ff): reached from the known bound in one step, else a gallop from it (1, 2, 4 ...
*      codes), then bisection; up to 16 tries. A try whose forced decisions did not all go as forced, or
*      whose stops were not all met in turn, is not used (its history was another) and is repeated;
*      three such in a row end the part (99). The figure does not depend on where the tries start, but
*      for the code next to the balance, which can decide either way with the test before it
* What the cell does with the calibration condition (cells/dfe.sp, "enable and weight decode"): the port
* switches follow en = fb_en and (wt != 0 or cal), and cal is tied to this bench's cal (1), so in parts 1..3
* (wt = 0) the port stays on the legs with no flying capacitor selected: the x nodes' discharge holds the
* legs at their running common mode while the trim is searched (L6, attempt 3), built up over part 1's
* first, coarse steps and over the first cycle of parts 2 and 3. In use (cal = 0) wt = 0 ties the port to
* vss as fb_en = 0 does (R7). Part 4's start (c - 0.395 c) and part 5's centre (b5, k5) were fitted on runs
* of the cell before the cal input (attempt 2, the legs at 0 while searching); only where the tries start
* depends on them.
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
* Cost: 4 (ss, ff) or 5 (tt) transients with stops for parts 1, 2, 3, 5 and 3..12 short ones for part 4.
* The CPU goes into the simulated time at the 10 ps step (about 1.2 s a ns on this machine unloaded,
* 90 % of it in the models' evaluation), each operating point (gmin stepping: about 1.6 s with ngspice's
* sparse solver, half that with KLU, chosen here; same figures, tt sample 1) and about 3 s of netlist
* expansion: 74..117 s a sample with -j 3 on this machine (signoff's totals, 2026-12-21: tt 105, ss 95,
* ff 74 s), about what attempt 2 took (the parts need the simulated time they take, within some 10 %).
* This deck against attempt 2's, sample by sample, figures and CPU: docs/design-notes.md,
* "offset: CPU a sample, attempt 2's deck against this one".
* signoff runs the samples side by side (-j).
* Run: make (CORNER=tt|ss|ff, SAMPLES=30) in this folder, or
*      signoff sim signoff/coir.toml offset --corner tt --samples 30
* docs/plots/offset-tt.png (generated by plot_offset.py from the tt samples of the clean-clone CI run of
* commit 5e88568, 2026-12-21 04:19.., this deck with the dfe's cal input: the 30 tt_sample_* folders of its
* build/signoff/coir/spec/offset copied alone into a folder, as the script reads every sample there) plots
* each part against the sample.

**** Include
* (signoff supplies the kit's models with mismatch and the sample's seed, the corner, .param vdd and
* vddq, and cells/rx_bias.sp, cells/rx_amp.sp, cells/dfe.sp)

**** Options
.option noinit klu

**** Parameters
* VREF at the middle of its range (0.2 V at VDDQ = 0.6 V, ratiometric), where the lane trains it
.param vrf={vddq/3}
.csparam vv={vdd}
* clk_e's first rising edge: 0.3 ns from the operating point, as in attempt 2 (with 50 ps, part 4's
* balance moved by a code in ss sample 8: the circuit is not quite at rest in the transient's first
* 0.3 ns; docs/design-notes.md, "offset: the clocks' first edge stays at 0.3 ns")
.param tce=300p
.csparam tce={tce}

**** Force
Vsup vdd 0 {vdd}
Vref vref 0 {vrf}
Vdq dq 0 {vrf}
Ven en 0 {vdd}
Vcal cal 0 {vdd}
* clocks: clk_e rises at tce, clk_o 625 ps later, 800 MHz, 40 ps edges
Vce clk_e 0 pulse(0 {vdd} {tce} 40p 40p 585p 1.25n)
Vco clk_o 0 pulse(0 {vdd} {tce+625p} 40p 40p 585p 1.25n)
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
* code) and aperture (ps), where part 5's first test goes (vfg, mV: the median v_F read at the test, tt
* -7.0 and ff -10.7 in the CI run of 9dad00c, ss -0.9 in this deck's run, build/ofs_new_ss, 2026-12-21
* 03:29; only the first try's place, see part 5), b5, k5 (part 5's centre, see there), the supply steps
let v0 = vv
let lsb = 2.38
let apt = 102
let vfg = -7.0
let k5 = 0.37
let b5 = 1
let vup = v0 + 0.06
let vdn = v0 - 0.06
if v0 lt 1.17
  let lsb = 2.52
  let apt = 135
  let vfg = -0.9
  let k5 = 0
  let vdn = 0
end
if v0 gt 1.23
  let lsb = 2.59
  let apt = 80
  let vfg = -10.7
  let k5 = 0
  let b5 = 0
  let vup = 0
end
* clock timing (as the sources above): clk_e's first rising edge t0, clk_o's 625 ps later, period per
let t0 = tce
let per = 1.25e-9
* per latch (0: clk_e, 1: clk_o): held code cs; in a search, lk the largest code known to decide 1, hk the
* smallest known to decide 0 (-99 and 99 while unknown), st the gallop's step, tc the code being tried,
* sd a latch's search ended; in parts 2 and 3, nst the decisions counted, eph 0 in the window, 1 while its
* edge code is tried, 2 in the window 7 codes further out (eup 1: above); rs the parts' residuals (0: held
* code, 1..4: parts 2, 3, 5: preamble, 6: cm)
let cs = 0*vector(2)
let lk = 0*vector(2)
let hk = 0*vector(2)
let st = 0*vector(2)
let tc = 0*vector(2)
let sd = 0*vector(2)
let nst = 0*vector(2)
let eph = 0*vector(2)
let eup = 0*vector(2)
let rs = 0*vector(7)
let nbad = 0
let bef0 = 99
let bef1 = 99
let vfr = 0
let vflk = 0
let vfhk = 0
let legs_cm_mv = 0
let ntry = 0
let done = 0
let fl = 0
let nfe = 0
let nfo = 0
let ctr = 0
let nfl = 0
let nbt = 0
let nskip = 0
let nbu = 0
* ---------------------------------------------------------------- the continuous transients
* kp part 1's last cycle, kt the first cycle of part 5's tries (one cycle after kp for wt's switch); ntm
* part 5's most tries: from its centre the gallop reaches either end of the trim's range in 6 tries
* and the bisection then ends in 5 more, so a balance inside the range is found in 13 tries with the
* first (16: room for tries not used, below); the transient is only simulated as far as the search runs
let kp = 5
let kt = kp + 2
let ntm = 16
* kind 1: part 1, then part 5, at 25 C and the corner's supply (tries from cycle 7, three cycles each:
*   r = (k - 7) mod 3 is 0 and 1 for the forced cycles, 2 for the test)
* kind 2..5: part 2 (-40 C, 105 C), part 3 (supply up, down): cycle 0 at c, then the window's steps
foreach kk 1 2 3 4 5
  let kind = $kk
  let run = 1
  if kind eq 1
    option temp=25
    let ncyc = kp + 2 + 3*ntm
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
    * cycle 0 at c, 3 steps in the window, its edge code, 3 steps 7 codes further out
    let ncyc = 8
    let lk = cs - 4
    let hk = cs + 4
    let tc = cs
    let nst = 0*cs
    let eph = 0*cs
    let eup = 0*cs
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
    * one stop at a time, set while the transient waits at the one before: the next read, or a part-5
    * test edge plus the aperture; 'time =' with 'time >' 1 ps later in case the first is passed over
    * (with every stop set before the transient, ngspice passed over the first test's clk_o read in every
    * ss sample, and later ones in some: docs/design-notes.md, "offset: part 5's test reads passed over
    * at ss"); the stops are checked to come in turn below
    delete all
    let ts = t0 + 0.61e-9
    let tsl = ts + 1e-12
    stop when time = $&ts
    stop when time > $&tsl
    * the transient ends 60 ps after its last stop: with 5 ps between them, the last clk_o read was not
    * met in 3 of the first 11 ss samples (part 5's eighth try: the transient ran out, 99)
    let tend = t0 + 1.295e-9 + per*(ncyc - 1)
    let ntry = 0
    let done = 0
    let kx = 0
    let evx = 1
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
      * a stop met late (by 'time >', its 'time =' passed over): up to one 10 ps step, still before the
      * clock falls (read 610 ps after the edge, the clock falls 625 ps after it); printed
      let dl = (tn - ts)*1e12
      if dl gt 0.5
        echo "stop late by $&dl ps at $&tn"
      end
      * a transient that ran to its end without the search ending: flagged
      if tn ge tend - 1e-12
        let fl = 1
        let done = 1
      end
      let k = floor((tn - t0)/per + 1e-3)
      let ph = tn - t0 - per*k
      let ev = 1 + (ph gt 0.65e-9) + (ph gt 1.0e-9)
      * every stop must be met in turn (at ss the first test's clk_o read was once passed over): a stop
      * passed over flags the part (part 5: that try is not used)
      let sq = (k eq kx)*(ev eq evx)
      if (sq lt 1)*(done lt 1)
        let nskip = nskip + 1
        let fl = fl + (kind gt 1) + (kind eq 1)*(k le kp + 1)
        echo "stop passed over: kind $&kind, cycle $&kx, event $&evx (met: cycle $&k, event $&ev)"
      end
      let r2 = (k + 1*(ev gt 1) - kt) - 3*floor((k + 1*(ev gt 1) - kt)/3)
      let kx = k + (ev eq 3)
      let evx = 3*(ev eq 2) + 1*(ev eq 3) + (ev eq 1)*(2 + ((kind ne 1) + (k lt kt) + (r2 ne 2) gt 0))
      * ev 1: clk_e read; 2: part-5 v_F; 3: clk_o read. li the latch whose code is set, q the code
      let chg = 0
      let li = (ev eq 3)
      let dd = d_e*(ev eq 1) + d_o*(ev eq 3)
      let rn = (k + 1) - kt - 3*floor((k + 1 - kt)/3)
      let pend = (done lt 1)
      if (ev eq 2)*pend
        let vfr = vfd
        let legs_cm_mv = vfc
      end
      * -- part 1: bisection over -32..31, cycles 0..5, the latch read here
      if (kind eq 1)*(k le kp)*(ev ne 2)*pend
        if sd[li] lt 1
          let lk[li] = tc[li]*dd + lk[li]*(1 - dd)
          let hk[li] = tc[li]*(1 - dd) + hk[li]*dd
          if k eq kp
            let sd[li] = 1
          end
          if sd[li] lt 1
            let tc[li] = floor((lk[li] + hk[li])/2)
            let tc[li] = tc[li]*(abs(tc[li]) le 31) + 31*(tc[li] gt 31) - 31*(tc[li] lt -31)
            let q = tc[li]
            let chg = 1
          end
        end
      end
      * -- parts 2, 3: from cycle 1, bisection in c - 4 .. c + 4 (3 steps); a balance at the window's
      * edge (its outer code never tried) has that code tried once: it decides as the window assumed
      * (done) or the window moves 7 codes further out (3 more steps)
      if (kind gt 1)*(k ge 1)*(ev ne 2)*pend
        if sd[li] lt 1
          let lk[li] = tc[li]*dd + lk[li]*(1 - dd)
          let hk[li] = tc[li]*(1 - dd) + hk[li]*dd
          let nst[li] = nst[li] + 1
          if eph[li] eq 1
            let uu = eup[li]
            let ex = uu*dd + (1 - uu)*(1 - dd)
            let hk[li] = hk[li]*(1 - ex*uu) + (cs[li] + 11)*ex*uu
            let lk[li] = lk[li]*(1 - ex*(1 - uu)) + (cs[li] - 11)*ex*(1 - uu)
            let eph[li] = 2
          end
          if (eph[li] eq 0)*(nst[li] eq 3)
            let up = (lk[li] ge cs[li] + 3)
            let dw = (hk[li] le cs[li] - 3)
            let eph[li] = up + dw
            let eup[li] = up
          end
          let sd[li] = ((hk[li] - lk[li]) le 1)*(eph[li] ne 1)
          if sd[li] lt 1
            let tc[li] = floor((lk[li] + hk[li])/2)
            if eph[li] eq 1
              let tc[li] = cs[li] + 8*eup[li] - 4
            end
            let tc[li] = tc[li]*(abs(tc[li]) le 31) + 31*(tc[li] gt 31) - 31*(tc[li] lt -31)
            let q = tc[li]
            let chg = 1
          end
        end
        let done = (sd[0] + sd[1]) eq 2
      end
      * -- part 1 ends at cycle 5: codes held, wt = 1 after the clk_o read, part 5's search set up
      if (kind eq 1)*(k eq kp)*(ev eq 3)*pend
        let cs = lk
        alter Vw0 dc = $&vv
        let lk[1] = -99
        let hk[1] = 99
        let st[1] = 1
        let ctr = cs[1] - floor(vfg/lsb + 0.5) + floor(0.5 + b5 - k5*cs[1])
      end
      * -- part 5 (kind 1, from cycle 5 on): the forced codes and the test
      if (kind eq 1)*(k ge kp)*(ev ne 2)*pend
        let r = k - kt - 3*floor((k - kt)/3)
        if ev eq 1
          if k ge kt
            let xe = (r lt 2)
            let nfe = nfe + (dd ne xe)
            if dd ne xe
              echo "part5 forced clk_e decision at cycle $&k not as forced"
            end
          end
          let q = -31*(rn ne 2) + 31*(rn eq 2)
          let chg = 1
        end
        if ev eq 3
          if (k ge kt)*(r lt 2)
            let xo = (r eq 1)
            let nfo = nfo + (dd ne xo)
            if dd ne xo
              echo "part5 forced clk_o decision at cycle $&k not as forced"
            end
          end
          if (k ge kt)*(r eq 2)
            * the test decision: bounds, each with the v_F of its own try; the centre from this v_F. A
            * try whose forced decisions did not all go as forced had another history: its decision
            * and v_F are not used, and the code is tried again
            let ok = (nfe + nfo + nskip) eq nfl
            let nfl = nfe + nfo + nskip
            let dk = dd*ok
            let dh = (1 - dd)*ok
            let vflk = vflk*(1 - dk) + vfr*dk
            let vfhk = vfhk*(1 - dh) + vfr*dh
            let lk[1] = tc[1]*dk + lk[1]*(1 - dk)
            let hk[1] = tc[1]*dh + hk[1]*(1 - dh)
            let ntry = ntry + 1
            let nbt = nbt + (1 - ok)
            let nbu = (nbu + 1)*(1 - ok)
            let ctr = (cs[1] - floor(vfr/lsb + 0.5) + floor(0.5 + b5 - k5*cs[1]))*ok + ctr*(1 - ok)
            let xa = tc[1]
            echo "part5 try $&ntry code $&xa decided $&dd vf $&vfr mV legs $&legs_cm_mv mV centre $&ctr used $&ok"
            * three tries in a row not used: the history cannot be forced (a clk_e balance outside the
            * trim's range: tt sample 25 of the CI run), the search ends and is flagged
            let done = ((hk[1] - lk[1]) le 1) + (lk[1] ge 31) + (hk[1] le -31) + (ntry ge ntm) + (nbu ge 3)
            let done = done gt 0
          end
          let q = 31*(rn eq 0) - 31*(rn eq 1)
          if rn eq 2
            * the next test code: the centre c - v_F / step + b5 - k5 c (v_F of the last used try;
            * before the first, vfg; the balance with the legs at their running common mode lies
            * 1 - 0.37 c codes from c - v_F / step at tt, 2.6 codes rms about it against 5.2 without,
            * 30 samples, scratch, L6; at ss +1 code, at ff -0.8, no trend with c in 10 and 5 samples:
            * b5, k5 1, 0.37 at tt, 1, 0 at ss, 0, 0 at ff; only where the tries go), reached from a
            * known bound in one step, else a gallop from the bound known (1, 2, 4 ... codes), then
            * bisection
            let kl = lk[1] gt -90
            let kh = hk[1] lt 90
            let ju = kl*(1 - kh)*(ctr gt lk[1])
            let jd = (1 - kl)*kh*(ctr lt hk[1])
            let gu = kl*(1 - kh)*(1 - ju)
            let gd = (1 - kl)*kh*(1 - jd)
            let t1 = ((1 - kl)*(1 - kh) + ju + jd)*ctr + gu*(lk[1] + st[1]) + gd*(hk[1] - st[1]) + kl*kh*floor((lk[1] + hk[1])/2)
            let st[1] = st[1]*(1 + gu + gd)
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
        * the next stop: kx, evx (1: clk_e read, 2: part-5 v_F, 3: clk_o read)
        let ts = t0 + per*kx + 0.61e-9*(evx eq 1) + (0.625e-9 + apt*1e-12)*(evx eq 2) + 1.235e-9*(evx eq 3)
        let tsl = ts + 1e-12
        delete all
        if kx lt ncyc
          stop when time = $&ts
          stop when time > $&tsl
        end
        resume
      end
    end
    delete all
    destroy $tp
    let xa = lk[0]
    let xb = lk[1]
    let xk = k
    echo "transient $&kind ended at cycle $&xk: lk $&xa $&xb"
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
    echo "part5 forced decisions not as forced: clk_e $&nfe, clk_o $&nfo; tries $&ntry, not used $&nbt"
    * the held code's own bound at 25 C: one step
    let rs[0] = lsb
    * part 5: offset = (c - balance) x step - v_F, the balance between lk and lk + 1
    let f = fl + (ntry ge ntm)*(hk[1] - lk[1] gt 1) + (lk[1] lt -31) + (lk[1] gt 30) + (nbu ge 3)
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
* fb_en = 1, wt = 1 from the start, legs at rest; clk_o's first edge (t0 + 625 ps) comes after the stop
* time. A gallop from c4 (below), 1, 2, 4 ... codes out from the bound found, then bisection; a transient
* a try, each from the operating point, read 470 ps after the clk_e edge (t0 + 0.47 ns). 12 tries at
* most: the gallop reaches either end of the range in 6 and the bisection ends in 5 more.
alter Vw0 dc = $&vv
let lk[0] = -99
let hk[0] = 99
let st[0] = 1
let i = 0
* the gallop's start: the balance of the first decision lies near 0.6 c (c - 0.395 c - 0.23 fitted, 2.1
* codes rms about it, against 5.4 about c: 30 tt samples, scratch; only where the first try goes)
let c4 = cs[0] + floor(0.27 - 0.395*cs[0])
let done = 0
let tr4 = t0 + 0.48e-9
let tm4 = t0 + 0.47e-9
while (i lt 12)*(done lt 1)
  let kl = lk[0] gt -90
  let kh = hk[0] lt 90
  let t0c = (1 - kl)*(1 - kh)*c4 + kl*(1 - kh)*(lk[0] + st[0]) + (1 - kl)*kh*(hk[0] - st[0]) + kl*kh*floor((lk[0] + hk[0])/2)
  let st[0] = st[0]*(1 + ((kl + kh) eq 1))
  let t0c = t0c*(abs(t0c) le 31) + 31*(t0c gt 31) - 31*(t0c lt -31)
  let me = abs(t0c)
  let p2 = 1
  foreach kb 0 1 2 3 4
    let g = vv*(floor(me/p2) - 2*floor(me/(2*p2)))
    set src = "Ve{$kb}"
    alter $src dc = $&g
    let p2 = 2*p2
  end
  let g = vv*(t0c gt 0)
  alter Ve5 dc = $&g
  tran 10p $&tr4
  meas tran ea1 find v(xd.xle.o1) at=$&tm4 > /dev/null
  meas tran ea2 find v(xd.xle.o2) at=$&tm4 > /dev/null
  set ya = "$&ea1"
  set za = "$&ea2"
  set tp = $curplot
  setplot const
  destroy $tp
  let d0 = ($ya lt $za)
  let lk[0] = t0c*d0 + lk[0]*(1 - d0)
  let hk[0] = t0c*(1 - d0) + hk[0]*d0
  let done = ((hk[0] - lk[0]) le 1) + (lk[0] ge 31) + (hk[0] le -31)
  let i = i + 1
end
let f = (done lt 1) + (lk[0] lt -31) + (lk[0] gt 30)
let x1 = abs(cs[0] - lk[0])
let x2 = abs(cs[0] - lk[0] - 1)
let rs[5] = lsb*(x1*(x1 ge x2) + x2*(x2 gt x1))*(f eq 0) + 99*(f gt 0)
let res_preamble_mv = rs[5]
let xa = lk[0]
let xb = hk[0]
echo "part4 tries $&i: lk $&xa hk $&xb"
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
