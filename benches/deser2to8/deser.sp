* deser bench: cells/deser2to8.sp framing and loading words on the bit's own clocks, as cells/dq_bit.sp
* wires it: the transistor deskew (codes 0 and 63) drives the 2:8 and one dfe (its two latches' clock
* inputs, the real load), clk_div makes sclk from the same delayed strobe with the logic's rst, over three
* read bursts with gaps. Words are read on wr and compared with what was sent (the lane review's L5 test,
* R3, R11, the second review's case 2). Written by benches/deser2to8/gen_deser.py; edit that, not this.
*
* Stimulus (times at the driver's input; the delayed strobe, UI 625 ps, tCK 1.25 ns):
*   burst A, r1 at 4 ns: 2 tCK preamble r1 f1 r2 f2, 32 bits (two BL16 back to back), postamble r19 f19;
*   burst B, r1 at 39 ns (35 ns later, so sclk's 5 ns grid runs on), 16 bits; burst C, r1 at 69 ns, 16 bits.
*   Words sent, q7 first: 0x96 0x5a 0xc3 0x71 0x0f 0xe8 0xa5 0x3c.
*   rst (as the logic moves it, benches/fixtures/stimulus.py): high at the start, falls 2, 6 and 9 ns before
*   each r1, rises 1 ns after each postamble's last falling edge.
*   de, do (ideal CMOS, as the dfe's SR latches give them): bit 2m is taken on f(2+m) by the samplers'
*   clk_e (deskew's complement output), bit 2m+1 on r(3+m) by clk_o; each decision changes 150..250 ps (a
*   fixed cycle of 150, 250, 200, 175, 225) after its own clock's edge at the 2:8; preamble and postamble
*   decide 0. The deck shifts de by the deskew delay (clk_in falling to clk_e rising) and do by clk_in
*   rising to clk_o rising, which a first short run measures at each code (dly_e, dly_o).
*   Runs: deskew code 0 and code 63 (the deskew's whole range at the corner).
* Prints (figures):
*   frame_ok_d0, frame_ok_d63   1 if at that code every word of every burst was read on wr, in order, equal
*                   to the word sent (the same framing for both codes: bit 0 on f2)
*   misframed_d0, misframed_d63 words read equal to the sent stream one strobe period (2 bits) early or
*                   late: the slip of L5; words_bad_d0, words_bad_d63: words sent and not read right
*   words_ok, words_sent, words_read   over both runs
*   last_word_ok    1 if, in both runs, the last word of each burst was read on wr (second review, case 2)
*   q_change_early_ns, q_change_late_ns   earliest and latest change of any q after the last rising edge
*                   of sclk (clk_div's, 50%), both runs: the window the logic's SDC states
*   q_stable_min_ns 5 ns less (late - early): the part of every sclk period in which q is stable, whatever
*                   the deskew code (R11)
*   wr_margin_ns    least time from wr falling to the next change of any q; wr_setup_ns the least time from
*                   the last q change to wr rising; wr_width_ns the narrowest wr pulse
*   release_ns      least time from the 2:8's framing release (rq rising) to its next framing clock (cf)
*   dly_min_ns, dly_max_ns   deskew delay (clk_in falling to the samplers' clk_e rising) of the two runs
*   t_sclk_ps       clk_div's delay, the first data falling edge at clk_in to sclk rising (code 0 run)
*   idd_ua          the deserialiser's own supply current over burst A's data, at deskew code 0
* Run: make (CORNER=tt|ss|ff), from this folder; or signoff sim signoff/coir.toml deser --corner tt

**** Include
* (signoff supplies the kit's models, the corner, .param vdd and the cells deskew, deser2to8, dfe, clk_div)

**** Options
* no listing of the initial transient solution
.option noinit
* rshunt 1 Tohm from every node to ground, for the start-up only: the strobe idles low before the
* preamble, so the dfe's clk_e latch (clk_e = deskew's complement output, high) is held evaluating at t = 0,
* and its bootstrapped tail gates g1, g2 (behind their Cb), its x and s nodes (tails off) have no DC path,
* and its second stage (p1, p2) sits at its balanced point. At ss, 1.14 V, -40 C no operating point was
* found without it (gmin and source stepping and the transient op failed); the first clk_e fall defines
* every one of these nodes, 2 tCK before the first data bit (docs/design-notes.md, issue 5, second
* crossed run: "deser, deserlast: no operating point at ss_cold"; the amp bench's fix). 1 pA at 1 V
* against the 2:8's and clk_div's fF nodes over 88 ns: under 0.1 mV.
.option rshunt=1e12

**** Parameters
* dly_e, dly_o: deskew delays (s), set from the first short run; cd: 1 sets all six deskew code bits (63)
.param dly_e=0 dly_o=0 cd=0
.csparam vh={vdd/2}

**** Force
Vdd vdd 0 {vdd}
* the deserialiser's own supply, so that its current is measured alone; the strobe driver's and the dfe's
Vddd vddd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vdfe vdfe 0 {vdd}
Vcd cd 0 {cd*vdd}
* the delayed strobe at the driver's input (the two driver stages do not invert it)
Vsp sp 0 PWL(0.0000n 0 3.9800n 0 4.0200n {vdd} 4.6050n {vdd} 4.6450n 0 5.2300n 0 5.2700n {vdd} 5.8550n {vdd} 
+ 5.8950n 0 6.4800n 0 6.5200n {vdd} 7.1050n {vdd} 7.1450n 0 7.7300n 0 7.7700n {vdd} 8.3550n {vdd} 
+ 8.3950n 0 8.9800n 0 9.0200n {vdd} 9.6050n {vdd} 9.6450n 0 10.2300n 0 10.2700n {vdd} 10.8550n {vdd} 
+ 10.8950n 0 11.4800n 0 11.5200n {vdd} 12.1050n {vdd} 12.1450n 0 12.7300n 0 12.7700n {vdd} 
+ 13.3550n {vdd} 13.3950n 0 13.9800n 0 14.0200n {vdd} 14.6050n {vdd} 14.6450n 0 15.2300n 0 
+ 15.2700n {vdd} 15.8550n {vdd} 15.8950n 0 16.4800n 0 16.5200n {vdd} 17.1050n {vdd} 17.1450n 0 
+ 17.7300n 0 17.7700n {vdd} 18.3550n {vdd} 18.3950n 0 18.9800n 0 19.0200n {vdd} 19.6050n {vdd} 
+ 19.6450n 0 20.2300n 0 20.2700n {vdd} 20.8550n {vdd} 20.8950n 0 21.4800n 0 21.5200n {vdd} 
+ 22.1050n {vdd} 22.1450n 0 22.7300n 0 22.7700n {vdd} 23.3550n {vdd} 23.3950n 0 23.9800n 0 
+ 24.0200n {vdd} 24.6050n {vdd} 24.6450n 0 25.2300n 0 25.2700n {vdd} 25.8550n {vdd} 25.8950n 0 
+ 26.4800n 0 26.5200n {vdd} 27.1050n {vdd} 27.1450n 0 38.9800n 0 39.0200n {vdd} 39.6050n {vdd} 
+ 39.6450n 0 40.2300n 0 40.2700n {vdd} 40.8550n {vdd} 40.8950n 0 41.4800n 0 41.5200n {vdd} 
+ 42.1050n {vdd} 42.1450n 0 42.7300n 0 42.7700n {vdd} 43.3550n {vdd} 43.3950n 0 43.9800n 0 
+ 44.0200n {vdd} 44.6050n {vdd} 44.6450n 0 45.2300n 0 45.2700n {vdd} 45.8550n {vdd} 45.8950n 0 
+ 46.4800n 0 46.5200n {vdd} 47.1050n {vdd} 47.1450n 0 47.7300n 0 47.7700n {vdd} 48.3550n {vdd} 
+ 48.3950n 0 48.9800n 0 49.0200n {vdd} 49.6050n {vdd} 49.6450n 0 50.2300n 0 50.2700n {vdd} 
+ 50.8550n {vdd} 50.8950n 0 51.4800n 0 51.5200n {vdd} 52.1050n {vdd} 52.1450n 0 68.9800n 0 
+ 69.0200n {vdd} 69.6050n {vdd} 69.6450n 0 70.2300n 0 70.2700n {vdd} 70.8550n {vdd} 70.8950n 0 
+ 71.4800n 0 71.5200n {vdd} 72.1050n {vdd} 72.1450n 0 72.7300n 0 72.7700n {vdd} 73.3550n {vdd} 
+ 73.3950n 0 73.9800n 0 74.0200n {vdd} 74.6050n {vdd} 74.6450n 0 75.2300n 0 75.2700n {vdd} 
+ 75.8550n {vdd} 75.8950n 0 76.4800n 0 76.5200n {vdd} 77.1050n {vdd} 77.1450n 0 77.7300n 0 
+ 77.7700n {vdd} 78.3550n {vdd} 78.3950n 0 78.9800n 0 79.0200n {vdd} 79.6050n {vdd} 79.6450n 0 
+ 80.2300n 0 80.2700n {vdd} 80.8550n {vdd} 80.8950n 0 81.4800n 0 81.5200n {vdd} 82.1050n {vdd} 
+ 82.1450n 0)
Vrst rst 0 PWL(0.0000n {vdd} 1.9800n {vdd} 2.0200n 0 28.1050n 0 28.1450n {vdd} 32.9800n {vdd} 33.0200n 0 53.1050n 0 
+ 53.1450n {vdd} 59.9800n {vdd} 60.0200n 0 83.1050n 0 83.1450n {vdd})
Vde de 0 PWL(0.0000n 0 6.1050n 0 6.1450n {vdd} 7.3050n {vdd} 7.3450n 0 9.8300n 0 9.8700n {vdd} 11.0050n {vdd} 
+ 11.0450n 0 13.5550n 0 13.5950n {vdd} 17.2550n {vdd} 17.2950n 0 19.8050n 0 19.8450n {vdd} 
+ 21.0300n {vdd} 21.0700n 0 22.3300n 0 22.3700n {vdd} 23.5050n {vdd} 23.5450n 0 43.6050n 0 
+ 43.6450n {vdd} 49.8550n {vdd} 49.8950n 0 71.1050n 0 71.1450n {vdd} 73.5300n {vdd} 73.5700n 0 
+ 77.3550n 0 77.3950n {vdd} 79.7800n {vdd} 79.8200n 0) td={dly_e}
Vdo do 0 PWL(0.0000n 0 7.9300n 0 7.9700n {vdd} 10.4550n {vdd} 10.4950n 0 11.6300n 0 11.6700n {vdd} 14.1800n {vdd} 
+ 14.2200n 0 16.7050n 0 16.7450n {vdd} 17.8800n {vdd} 17.9200n 0 20.4300n 0 20.4700n {vdd} 
+ 24.1300n {vdd} 24.1700n 0 25.4800n 0 25.5200n {vdd} 26.6800n {vdd} 26.7200n 0 44.1550n 0 
+ 44.1950n {vdd} 47.9800n {vdd} 48.0200n 0 74.1300n 0 74.1700n {vdd} 76.6800n {vdd} 76.7200n 0 
+ 77.9050n 0 77.9450n {vdd} 80.3800n {vdd} 80.4200n 0) td={dly_o}
* the amplifier's output at the dfe: 0.75 V common mode, +-100 mV, turning every 3.1 ns (not a multiple of
* the strobe period, so both latches decide ones and zeros and their clocks see every kind of cycle)
Vinp inp 0 PULSE({0.75-0.1} {0.75+0.1} 1n 50p 50p 3.05n 6.2n)
Vinn inn 0 PULSE({0.75+0.1} {0.75-0.1} 1n 50p 50p 3.05n 6.2n)
* the dfe's codes: feedback on, tau 4, wt 4, trims 0 (a mid-range setting; the clock load barely moves)
Vfb fb_en 0 {vdd}
Vt2 t2 0 {vdd}
Vw2 w2 0 {vdd}

**** DUT
* clk_in as in the lane: dqs_delay's output driver (5/10 um) from a 3/6 um stage (cells/dqs_delay.sp), its
* load the other seven bits' deskew inputs and the clock spine (190 fF, cells/lane.sp), this deskew and clk_div
XMa1 sa sp 0 0 sg13_lv_nmos w=3u l=0.13u ng=2
XMa2 sa sp vdrv vdrv sg13_lv_pmos w=6u l=0.13u ng=4
XMd1 clk_in sa 0 0 sg13_lv_nmos w=5u l=0.13u ng=2
XMd2 clk_in sa vdrv vdrv sg13_lv_pmos w=10u l=0.13u ng=5
Ccko clk_in 0 190f
Xdiv clk_in rst sclk vdd 0 clk_div
* sclk: the other bits' inputs and the wire (160 fF, cells/lane.sp), and the logic
Cskl sclk 0 160f
* the bit's clocks as cells/dq_bit.sp wires them: deskew's complement output is the samplers' clk_e, its
* true output their clk_o; all six code bits tied to cd (code 0 or 63)
Xdsk clk_in cd cd cd cd cd cd clk_o clk_e vdd 0 deskew
* the real load on both clocks: one dfe (both latches' clock inputs, local clocks and bootstraps)
Xdfe inp inn clk_e clk_o fb_en 0 dfe_e dfe_o t2 0 0 w2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdfe 0 dfe
Xdes de do clk_e clk_o rst q7 q6 q5 q4 q3 q2 q1 q0 wr vddd 0 deser2to8
* the FIFO's inputs: 5 fF on each q, 10 fF on wr (estimates)
Cq7 q7 0 5f
Cq6 q6 0 5f
Cq5 q5 0 5f
Cq4 q4 0 5f
Cq3 q3 0 5f
Cq2 q2 0 5f
Cq1 q1 0 5f
Cq0 q0 0 5f
Cwr wr 0 10f

**** Measures
* in the control section: per run the wr pulses, q at each pulse's middle against the words sent (and the
* same stream one strobe period early and late), q's change times against sclk's rising edges

**** Probe
* default node voltages and supply currents only

**** Control
.control
compose wexp values 150 90 195 113 15 232 165 60
compose wm2 values 37 150 176 220 3 250 41 79
compose wp2 values 89 107 13 196 63 160 148 240
compose rcd values 0 1
let nok = 0
let nsent = 0
let nread = 0
let lastok = 1
let qe = 1
let ql = -1
let wm = 1
let ws = 1
let ww = 1
let rel = 1
let dmin = 1
let dmax = -1
let idd = 0
let tsc = 0
let fok = vector(2)
let fmis = vector(2)
let fbad = vector(2)
let ir = 0
while ir < 2
    let c = rcd[ir]
    alterparam cd = $&c
    alterparam dly_e = 0
    alterparam dly_o = 0
    reset
    * first short run: the deskew delays at this code (third falling and rising edges of clk_in: f3, r3)
    tran 10p 9n
    meas tran ta when v(clk_in)=$&vh fall=3 > /dev/null
    meas tran tb when v(clk_e)=$&vh rise=3 > /dev/null
    meas tran tc when v(clk_in)=$&vh rise=3 > /dev/null
    meas tran td when v(clk_o)=$&vh rise=3 > /dev/null
    let d = tb - ta
    let d2 = td - tc
    set s_d = "$&d"
    set s_d2 = "$&d2"
    set tp = $curplot
    setplot const
    destroy $tp
    alterparam dly_e = $s_d
    alterparam dly_o = $s_d2
    reset
    tran 20p 88.0n
    * sclk's first rise (burst A's f2 through clk_div) starts the 5 ns grid; clk_div's delay from f2
    meas tran t0 when v(sclk)=$&vh rise=1 > /dev/null
    meas tran tf2 when v(clk_in)=$&vh fall=2 > /dev/null
    let tsd = t0 - tf2
    * q changes: each q's crossings of vdd/2 after 3 ns, interpolated between time points (tc_qN, mask
    * cx_qN); their phase after the last sclk rising edge
    let n = length(time)
    let ta0 = time[0,n-2]
    let ta1 = time[1,n-1]
    let e1 = 1
    let l1 = -1
    foreach b q7 q6 q5 q4 q3 q2 q1 q0
      let va = v($b)[0,n-2]
      let vb = v($b)[1,n-1]
      let cx_$b = abs((vb gt $&vh) - (va gt $&vh)) * (ta0 gt 3e-9)
      let tc_$b = ta0 + (ta1 - ta0) * ($&vh - va) / (vb - va + 1 - cx_$b)
      let ph = (tc_$b - t0) - 5e-9 * floor((tc_$b - t0) / 5e-9)
      let a = vecmin(ph * cx_$b + 1 * (1 - cx_$b))
      let e1 = e1 * (e1 le a) + a * (a lt e1)
      let a = vecmax(ph * cx_$b - 1 * (1 - cx_$b))
      let l1 = l1 * (l1 ge a) + a * (a gt l1)
    end
    * wr pulses: count the rising edges, then read q at each pulse's middle
    let dw = v(wr) gt $&vh
    let nw = floor(mean((dw[1,n-1] - dw[0,n-2]) gt 0) * (n - 1) + 0.5)
    let k = 1
    let okr = 0
    let mis = 0
    let m1 = 1
    let s1 = 1
    let w1 = 1
    while k le nw
      meas tran tr when v(wr)=$&vh rise=$&k > /dev/null
      meas tran tf when v(wr)=$&vh fall=$&k > /dev/null
      let tm = (tr + tf) / 2
      let word = 0
      let wt = 128
      foreach b q7 q6 q5 q4 q3 q2 q1 q0
        meas tran qv find v($b) at=$&tm > /dev/null
        let word = word + wt * (qv gt $&vh)
        let wt = wt / 2
        * next change of this q after wr falls, its last change before wr rises
        let mn = cx_$b * (tc_$b gt tf)
        let nx = vecmin(tc_$b * mn + 1 * (1 - mn)) - tf
        let mb = cx_$b * (tc_$b lt tr)
        let pv = tr - vecmax(tc_$b * mb)
        let m1 = m1 * (m1 le nx) + nx * (nx lt m1)
        let s1 = s1 * (s1 le pv) + pv * (pv lt s1)
      end
      let good = 0
      if k le 8
        let good = word eq wexp[k-1]
        if good eq 0
          let mis = mis + (((word eq wm2[k-1]) + (word eq wp2[k-1])) gt 0)
        end
      end
      let okr = okr + good
      * the last word of each burst
      if ((k eq 4) + (k eq 6) + (k eq 8)) * (good eq 0)
        let lastok = 0
      end
      let w1 = w1 * (w1 le (tf - tr)) + (tf - tr) * ((tf - tr) lt w1)
      let k = k + 1
    end
    if nw ne 8
      let lastok = 0
    end
    * release: least time from the 2:8's release (rq rising) to the next framing clock (cf rising)
    let va = v(xdes.rq)[0,n-2]
    let vb = v(xdes.rq)[1,n-1]
    let cx_rq = ((vb gt $&vh) - (va gt $&vh)) gt 0
    let tc_rq = ta0 + (ta1 - ta0) * ($&vh - va) / (vb - va + 1 - cx_rq)
    let dc = v(xdes.cf) gt $&vh
    let ncf = floor(mean((dc[1,n-1] - dc[0,n-2]) gt 0) * (n - 1) + 0.5)
    let k = 1
    while k le ncf
      meas tran tcf when v(xdes.cf)=$&vh rise=$&k > /dev/null
      let dd = tcf - tc_rq
      let mk = cx_rq * (dd gt 0) * (dd lt 1.25e-9)
      let a = vecmin(dd * mk + 1 * (1 - mk))
      let rel = rel * (rel le a) + a * (a lt rel)
      let k = k + 1
    end
    meas tran iav avg i(Vddd) from=6.5n to=26.5n > /dev/null
    set r_ok = "$&okr"
    set r_mis = "$&mis"
    set r_nw = "$&nw"
    set r_e = "$&e1"
    set r_l = "$&l1"
    set r_m = "$&m1"
    set r_s = "$&s1"
    set r_w = "$&w1"
    set r_i = "$&iav"
    set r_t = "$&tsd"
    set tp = $curplot
    setplot const
    destroy $tp
    let fok[ir] = ($r_ok eq 8) * ($r_nw eq 8)
    let fmis[ir] = $r_mis
    let fbad[ir] = 8 - $r_ok
    let nok = nok + $r_ok
    let nsent = nsent + 8
    let nread = nread + $r_nw
    let wm = wm * (wm le $r_m) + $r_m * ($r_m lt wm)
    let ws = ws * (ws le $r_s) + $r_s * ($r_s lt ws)
    let ww = ww * (ww le $r_w) + $r_w * ($r_w lt ww)
    let dmin = dmin * (dmin le $s_d) + $s_d * ($s_d lt dmin)
    let dmax = dmax * (dmax ge $s_d) + $s_d * ($s_d gt dmax)
    let qe = qe * (qe le $r_e) + $r_e * ($r_e lt qe)
    let ql = ql * (ql ge $r_l) + $r_l * ($r_l gt ql)
    if ir eq 0
      let idd = -$r_i
      let tsc = $r_t
    end
  let ir = ir + 1
end
let frame_ok_d0 = fok[0]
let frame_ok_d63 = fok[1]
let misframed_d0 = fmis[0]
let misframed_d63 = fmis[1]
let words_bad_d0 = fbad[0]
let words_bad_d63 = fbad[1]
let words_ok = nok
let words_sent = nsent
let words_read = nread
let last_word_ok = lastok
let q_change_early_ns = 1e9 * qe
let q_change_late_ns = 1e9 * ql
let q_stable_min_ns = 5 - 1e9 * (ql - qe)
let wr_margin_ns = 1e9 * wm
let wr_setup_ns = 1e9 * ws
let wr_width_ns = 1e9 * ww
let release_ns = 1e9 * rel
let dly_min_ns = 1e9 * dmin
let dly_max_ns = 1e9 * dmax
let t_sclk_ps = 1e12 * tsc
let idd_ua = 1e6 * idd
echo "frame_ok_d0 = $&frame_ok_d0"
echo "frame_ok_d63 = $&frame_ok_d63"
echo "misframed_d0 = $&misframed_d0"
echo "misframed_d63 = $&misframed_d63"
echo "words_bad_d0 = $&words_bad_d0"
echo "words_bad_d63 = $&words_bad_d63"
echo "words_ok = $&words_ok"
echo "words_sent = $&words_sent"
echo "words_read = $&words_read"
echo "last_word_ok = $&last_word_ok"
echo "q_stable_min_ns = $&q_stable_min_ns"
echo "q_change_early_ns = $&q_change_early_ns"
echo "q_change_late_ns = $&q_change_late_ns"
echo "wr_margin_ns = $&wr_margin_ns"
echo "wr_setup_ns = $&wr_setup_ns"
echo "wr_width_ns = $&wr_width_ns"
echo "release_ns = $&release_ns"
echo "dly_min_ns = $&dly_min_ns"
echo "dly_max_ns = $&dly_max_ns"
echo "t_sclk_ps = $&t_sclk_ps"
echo "idd_ua = $&idd_ua"
.endc

.end
