* deserlast bench: the second review's case 2 alone (the last word of a burst loaded and written on wr
* with no edge after the postamble) on the deser bench's circuit and control (cells/deser2to8.sp, the
* transistor deskew at codes 0 and 63, one dfe as the clocks' load, clk_div, rst as the logic moves it), over
* one burst: the short bench that the case's row and its planted fault (tests/faults/case2_wr_on_sclk.patch,
* rerun at every corner) read; deser.sp keeps the three bursts and every other figure. Written by
* benches/deser2to8/gen_deser.py; edit that, not this.
*
* Stimulus (times at the driver's input; the delayed strobe, UI 625 ps, tCK 1.25 ns), as deser.sp's burst A
* up to its first word: the clocks still and rst high from the start, rst falling 2 ns before r1 (4 ns);
* 2 tCK preamble r1 f1 r2 f2, 16 bits (one BL16, bl = 0), postamble r11 f11; rst rises 1 ns after f11 (the
* earliest the deser bench takes, while the last word's load and wr are still running); the run ends 3 ns
* after f11, 2 ns after rst rises and over a nanosecond after the last wr pulse ends (wr_end_ns).
*   Words sent, q7 first: 0x96 0x71 (the last ends in a 1, which a load after the postamble's zero
*   decisions would read as 0).
*   de, do (ideal CMOS, as the dfe's SR latches give them) as in deser.sp: bit 2m is taken on f(2+m) by the
*   samplers' clk_e (deskew's complement output), bit 2m+1 on r(3+m) by clk_o; each decision changes
*   150..250 ps (a fixed cycle of 150, 250, 200, 175, 225) after its own clock's edge at the 2:8; preamble and
*   postamble decide 0. deser.sp shifts de and do by the deskew delays that a first 9 ns run measures at
*   each code; here one transient a code stops at 6 ns, when r1 and f1 have passed the deskew and before de
*   or do first changes, reads the delays of those first edges, shifts de and do by them and resumes. After
*   the run the third edges' delays (deser.sp's) are read too: dly_first_err_ps says how far the shift was
*   from them (the 2:8 takes de and do about 560 ps from their changes on both sides).
*   Runs: deskew code 0 and code 63 (the deskew's whole range at the corner).
* Prints (figures):
*   last_word_ok    1 if, in both runs, the last word of the burst was read on wr and equal to the word sent,
*                   and no other wr pulse came (row review2_case2_last_word)
*   words_ok, words_sent, words_read   over both runs
*   wr_end_ns       latest end of the last wr pulse after the postamble's last falling edge (driver input)
*   wr_margin_ns, wr_setup_ns, wr_width_ns   as in deser.sp, over this burst
*   dly_min_ns, dly_max_ns   deskew delay (clk_in falling to clk_e rising, third edges) of the two runs
*   dly_first_err_ps   largest difference of the first edges' delays (clk_e and clk_o) from the third's
*   (the shared control computes deser.sp's other figures too; over one burst they stand for nothing and are
*   not printed)
* Run: make last (CORNER=tt|ss|ff), from this folder; or signoff sim signoff/coir.toml deserlast --corner tt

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
* cd: 1 sets all six deskew code bits (63); de and do are shifted by the deskew delays in the control
.param cd=0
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
+ 15.2700n {vdd} 15.8550n {vdd} 15.8950n 0 16.4800n 0 16.5200n {vdd} 17.1050n {vdd} 17.1450n 0)
Vrst rst 0 PWL(0.0000n {vdd} 1.9800n {vdd} 2.0200n 0 18.1050n 0 18.1450n {vdd})
Vde de 0 PWL(0.0000n 0 6.1050n 0 6.1450n {vdd} 7.3050n {vdd} 7.3450n 0 9.8300n 0 9.8700n {vdd} 11.0050n {vdd} 
+ 11.0450n 0 12.3550n 0 12.3950n {vdd} 13.5550n {vdd} 13.5950n 0)
Vdo do 0 PWL(0.0000n 0 7.9550n 0 7.9950n {vdd} 10.4800n {vdd} 10.5200n 0 11.6800n 0 11.7200n {vdd} 14.2050n {vdd} 
+ 14.2450n 0 15.3800n 0 15.4200n {vdd} 16.7300n {vdd} 16.7700n 0)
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
compose wexp values 150 113
compose wm2 values 37 156
compose wp2 values 89 196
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
let wend = -1
let derr = 0
let fok = vector(2)
let fmis = vector(2)
let fbad = vector(2)
let ir = 0
while ir < 2
    let c = rcd[ir]
    alterparam cd = $&c
    reset
    * one transient: stopped at 6.0 ns, after r1 and f1 have passed the deskew (clk_o and clk_e rising, at
    * most 5.7 ns at ss, code 63) and before de or do first changes as written (6.105 ns), to shift de and do by
    * the deskew delays of those first edges; then resumed
    stop when time > 6.0n
    tran 20p 20.125n
    delete all
    meas tran ta when v(clk_in)=$&vh fall=1 > /dev/null
    meas tran tb when v(clk_e)=$&vh rise=1 > /dev/null
    meas tran tc when v(clk_in)=$&vh rise=1 > /dev/null
    meas tran td when v(clk_o)=$&vh rise=1 > /dev/null
    let d1e = tb - ta
    let d1o = td - tc
    let pe = @vde[pwl]
    let po = @vdo[pwl]
    let i = 2
    while i lt length(pe)
      let pe[i] = pe[i] + d1e
      let i = i + 2
    end
    let i = 2
    while i lt length(po)
      let po[i] = po[i] + d1o
      let i = i + 2
    end
    alter @vde[pwl] = pe
    alter @vdo[pwl] = po
    resume
    * the deskew delays at the third edges (f3, r3), as deser.sp's first short run reads them, and the first
    * edges' error against them (what the shift of de and do was off by)
    meas tran ta when v(clk_in)=$&vh fall=3 > /dev/null
    meas tran tb when v(clk_e)=$&vh rise=3 > /dev/null
    meas tran tc when v(clk_in)=$&vh rise=3 > /dev/null
    meas tran td when v(clk_o)=$&vh rise=3 > /dev/null
    let d = tb - ta
    let d2 = td - tc
    set s_d = "$&d"
    set s_d2 = "$&d2"
    let er = abs(d1e - d)
    let derr = derr * (derr ge er) + er * (er gt derr)
    let er = abs(d1o - d2)
    let derr = derr * (derr ge er) + er * (er gt derr)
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
      if k le 2
        let good = word eq wexp[k-1]
        if good eq 0
          let mis = mis + (((word eq wm2[k-1]) + (word eq wp2[k-1])) gt 0)
        end
      end
      let okr = okr + good
      * the last word of each burst
      if ((k eq 2)) * (good eq 0)
        let lastok = 0
      end
      let w1 = w1 * (w1 le (tf - tr)) + (tf - tr) * ((tf - tr) lt w1)
      let k = k + 1
    end
    if nw ne 2
      let lastok = 0
    end
    * the last wr pulse's end after the postamble's last falling edge (driver input): the tail covers it
    let we = 0
    if nw gt 0
      let we = tf - 17.1250n
    end
    let wend = wend * (wend ge we) + we * (we gt wend)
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
    meas tran iav avg i(Vddd) from=6.5n to=16.5n > /dev/null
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
    let fok[ir] = ($r_ok eq 2) * ($r_nw eq 2)
    let fmis[ir] = $r_mis
    let fbad[ir] = 2 - $r_ok
    let nok = nok + $r_ok
    let nsent = nsent + 2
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
let wr_end_ns = 1e9 * wend
let dly_first_err_ps = 1e12 * derr
echo "last_word_ok = $&last_word_ok"
echo "words_ok = $&words_ok"
echo "words_sent = $&words_sent"
echo "words_read = $&words_read"
echo "wr_end_ns = $&wr_end_ns"
echo "wr_margin_ns = $&wr_margin_ns"
echo "wr_setup_ns = $&wr_setup_ns"
echo "wr_width_ns = $&wr_width_ns"
echo "dly_min_ns = $&dly_min_ns"
echo "dly_max_ns = $&dly_max_ns"
echo "dly_first_err_ps = $&dly_first_err_ps"
.endc

.end
