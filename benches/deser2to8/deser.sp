* deser bench: cells/deser2to8.sp on the bit's own clocks from the transistor deskew (codes 0 and 63), three
* read bursts with gaps (R3, R11, idle clear), and a run with clk_div's clock-to-sclk delay. Words are read on
* wr and compared with what was sent.
*
* Stimulus (times at the deskew input, the delayed strobe; UI 625 ps, tCK 1.25 ns):
*   burst A at 3 ns: 2 tCK preamble, 32 data bits (4 words), 1.5 tCK postamble, then the strobe stops low;
*   burst B at 38 ns (35 ns later, so sclk's 5 ns grid runs on): preamble, 16 bits (2 words), postamble;
*   burst C at 68 ns, 16.8 ns after B's postamble (the lane's gaps are 14..18 ns): preamble, 2 words, postamble.
*   Words sent, q7 first: A 0x96 0x5A 0xC3 0x71, B 0x0F 0xE8, C 0xA5 0x3C.
*   sclk (ideal, as clk_div makes it, delayed by slag): rises on each word's first rising edge and on the
*   postamble's rise, high 2.5 ns; after a postamble it stays high until rst (30, 55 and 90 ns).
*   de, do (ideal CMOS, as the dfe's SR latches give them): each decision changes 150..250 ps (a fixed cycle
*   of 150, 250, 200, 175, 225) after its own clock edge at the deskew output; preamble and postamble decide
*   0. The deck shifts them by the deskew delay that a first short run measures (dly).
*   Runs: deskew code 0 and code 63 with slag = 0 (the deskew's whole range at the corner), then code 0 with
*   slag = 150 ps, clk_div's clock-to-sclk delay, which moves every framing sample towards the edge before
*   it (code 0 is that side's worst case). The q phase figures come from the two slag = 0 runs.
* Prints (figures): words_ok words_sent words_read last_word_ok q_stable_min_ns q_change_early_ns
*   q_change_late_ns wr_margin_ns wr_setup_ns wr_width_ns frame_margin_ns frame_early_ns frame_late_ns
*   frame_lag_ns dly_min_ns dly_max_ns idd_ua
*   words_ok        words read on wr (q at the middle of each wr pulse) equal to the word sent, all runs
*   words_sent      words sent, all runs (8 a run); words_read: wr pulses, all runs
*   last_word_ok    1 if, in every run, the last word of each burst was read on wr
*   q_change_early_ns, q_change_late_ns   earliest and latest change of any q after the last sclk rising
*                   edge, over the slag = 0 runs: the window the logic's SDC states
*   q_stable_min_ns 5 ns less (late - early): the part of every sclk period in which q is stable, whatever
*                   the deskew code (R11)
*   wr_margin_ns    least time from wr falling to the next change of any q
*   wr_setup_ns     least time from the last q change to wr rising; wr_width_ns the narrowest wr pulse
*   frame_early_ns  least time from an edge of sclk (after the deser's input buffer, sd) to the next framing
*                   sample (cf rising), slag = 0 runs: a clock-to-sclk delay of clk_div eats into it
*   frame_late_ns   least time from a framing sample to the next edge of sd, slag = 0 runs
*   frame_lag_ns    least distance between a framing sample and an sd edge in the run with slag = 150 ps
*   frame_margin_ns least of the three
*   dly_min_ns, dly_max_ns   deskew delay (clk_in to clk_e, first data edge) of the runs
*   idd_ua          the deserialiser's own supply current over burst A's data, at deskew code 0
* Run: make (CORNER=tt|ss|ff), from this folder; or signoff sim signoff/coir.toml deser --corner tt

**** Include
* (signoff supplies the kit's models, the corner, .param vdd and the cells deskew and deser2to8)

**** Options
* no listing of the initial transient solution
.option noinit

**** Parameters
* dly: deskew delay (s), set from the first short run; slag: sclk lag (s); cd: 1 sets all six deskew
* code bits (code 63), 0 clears them
.param dly=0 slag=0 cd=0
.csparam vh={vdd/2}

**** Force
Vdd vdd 0 {vdd}
* the deserialiser's own supply, so that its current is measured alone
Vddd vddd 0 {vdd}
Vcd cd 0 {cd*vdd}
Vin clk_in 0 PWL(0.0000n 0 2.9800n 0 3.0200n {vdd} 3.6050n {vdd} 3.6450n 0 4.2300n 0 4.2700n {vdd}
+ 4.8550n {vdd} 4.8950n 0 5.4800n 0 5.5200n {vdd} 6.1050n {vdd} 6.1450n 0 6.7300n 0 6.7700n {vdd}
+ 7.3550n {vdd} 7.3950n 0 7.9800n 0 8.0200n {vdd} 8.6050n {vdd} 8.6450n 0 9.2300n 0 9.2700n {vdd}
+ 9.8550n {vdd} 9.8950n 0 10.4800n 0 10.5200n {vdd} 11.1050n {vdd} 11.1450n 0 11.7300n 0 11.7700n {vdd}
+ 12.3550n {vdd} 12.3950n 0 12.9800n 0 13.0200n {vdd} 13.6050n {vdd} 13.6450n 0 14.2300n 0 14.2700n {vdd}
+ 14.8550n {vdd} 14.8950n 0 15.4800n 0 15.5200n {vdd} 16.1050n {vdd} 16.1450n 0 16.7300n 0 16.7700n {vdd}
+ 17.3550n {vdd} 17.3950n 0 17.9800n 0 18.0200n {vdd} 18.6050n {vdd} 18.6450n 0 19.2300n 0 19.2700n {vdd}
+ 19.8550n {vdd} 19.8950n 0 20.4800n 0 20.5200n {vdd} 21.1050n {vdd} 21.1450n 0 21.7300n 0 21.7700n {vdd}
+ 22.3550n {vdd} 22.3950n 0 22.9800n 0 23.0200n {vdd} 23.6050n {vdd} 23.6450n 0 24.2300n 0 24.2700n {vdd}
+ 24.8550n {vdd} 24.8950n 0 25.4800n 0 25.5200n {vdd} 26.1050n {vdd} 26.1450n 0 37.9800n 0 38.0200n {vdd}
+ 38.6050n {vdd} 38.6450n 0 39.2300n 0 39.2700n {vdd} 39.8550n {vdd} 39.8950n 0 40.4800n 0 40.5200n {vdd}
+ 41.1050n {vdd} 41.1450n 0 41.7300n 0 41.7700n {vdd} 42.3550n {vdd} 42.3950n 0 42.9800n 0 43.0200n {vdd}
+ 43.6050n {vdd} 43.6450n 0 44.2300n 0 44.2700n {vdd} 44.8550n {vdd} 44.8950n 0 45.4800n 0 45.5200n {vdd}
+ 46.1050n {vdd} 46.1450n 0 46.7300n 0 46.7700n {vdd} 47.3550n {vdd} 47.3950n 0 47.9800n 0 48.0200n {vdd}
+ 48.6050n {vdd} 48.6450n 0 49.2300n 0 49.2700n {vdd} 49.8550n {vdd} 49.8950n 0 50.4800n 0 50.5200n {vdd}
+ 51.1050n {vdd} 51.1450n 0 67.9800n 0 68.0200n {vdd} 68.6050n {vdd} 68.6450n 0 69.2300n 0 69.2700n {vdd}
+ 69.8550n {vdd} 69.8950n 0 70.4800n 0 70.5200n {vdd} 71.1050n {vdd} 71.1450n 0 71.7300n 0 71.7700n {vdd}
+ 72.3550n {vdd} 72.3950n 0 72.9800n 0 73.0200n {vdd} 73.6050n {vdd} 73.6450n 0 74.2300n 0 74.2700n {vdd}
+ 74.8550n {vdd} 74.8950n 0 75.4800n 0 75.5200n {vdd} 76.1050n {vdd} 76.1450n 0 76.7300n 0 76.7700n {vdd}
+ 77.3550n {vdd} 77.3950n 0 77.9800n 0 78.0200n {vdd} 78.6050n {vdd} 78.6450n 0 79.2300n 0 79.2700n {vdd}
+ 79.8550n {vdd} 79.8950n 0 80.4800n 0 80.5200n {vdd} 81.1050n {vdd} 81.1450n 0)
Vsclk sclk 0 PWL(0.0000n 0 5.4800n 0 5.5200n {vdd} 7.9800n {vdd} 8.0200n 0 10.4800n 0 10.5200n {vdd}
+ 12.9800n {vdd} 13.0200n 0 15.4800n 0 15.5200n {vdd} 17.9800n {vdd} 18.0200n 0 20.4800n 0 20.5200n {vdd}
+ 22.9800n {vdd} 23.0200n 0 25.4800n 0 25.5200n {vdd} 29.9800n {vdd} 30.0200n 0 40.4800n 0 40.5200n {vdd}
+ 42.9800n {vdd} 43.0200n 0 45.4800n 0 45.5200n {vdd} 47.9800n {vdd} 48.0200n 0 50.4800n 0 50.5200n {vdd}
+ 54.9800n {vdd} 55.0200n 0 70.4800n 0 70.5200n {vdd} 72.9800n {vdd} 73.0200n 0 75.4800n 0 75.5200n {vdd}
+ 77.9800n {vdd} 78.0200n 0 80.4800n 0 80.5200n {vdd} 89.9800n {vdd} 90.0200n 0) td={slag}
Vde de 0 PWL(0.0000n 0 5.6300n 0 5.6700n {vdd} 6.9300n {vdd} 6.9700n 0 9.4800n 0 9.5200n {vdd} 10.6550n {vdd}
+ 10.6950n 0 13.1800n 0 13.2200n {vdd} 16.9050n {vdd} 16.9450n 0 19.4300n 0 19.4700n {vdd} 20.7050n {vdd}
+ 20.7450n 0 21.9800n 0 22.0200n {vdd} 23.1550n {vdd} 23.1950n 0 43.1550n 0 43.1950n {vdd} 49.4050n {vdd}
+ 49.4450n 0 70.6800n 0 70.7200n {vdd} 73.2300n {vdd} 73.2700n 0 76.9300n 0 76.9700n {vdd} 79.4800n {vdd}
+ 79.5200n 0) td={dly}
Vdo do 0 PWL(0.0000n 0 7.5300n 0 7.5700n {vdd} 10.0550n {vdd} 10.0950n 0 11.3300n 0 11.3700n {vdd}
+ 13.7800n {vdd} 13.8200n 0 16.3050n 0 16.3450n {vdd} 17.5800n {vdd} 17.6200n 0 20.0300n 0 20.0700n {vdd}
+ 23.8300n {vdd} 23.8700n 0 25.1050n 0 25.1450n {vdd} 26.2800n {vdd} 26.3200n 0 43.8300n 0 43.8700n {vdd}
+ 47.5050n {vdd} 47.5450n 0 73.8050n 0 73.8450n {vdd} 76.3550n {vdd} 76.3950n 0 77.5300n 0 77.5700n {vdd}
+ 80.0550n {vdd} 80.0950n 0) td={dly}
* words sent: 0x96 0x5A 0xC3 0x71, 0x0F 0xE8, 0xA5 0x3C (150 90 195 113, 15 232, 165 60: wexp below)

**** DUT
* the bit's clocks from the transistor deskew, all six code bits tied to cd (code 0 or 63)
Xdsk clk_in cd cd cd cd cd cd clk_e clk_o vdd 0 deskew
* one StrongARM's clock transistors on each clock (30 fF estimate, as in the deskew bench)
Cle clk_e 0 30f
Clo clk_o 0 30f
Xdes de do clk_e clk_o sclk q7 q6 q5 q4 q3 q2 q1 q0 wr vddd 0 deser2to8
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
* in the control section: per run the wr pulses, q at each pulse's middle, q's change times, and the framing
* samples against the edges of sd

**** Probe
* default node voltages and supply currents only

**** Control
.control
compose wexp values 150 90 195 113 15 232 165 60
compose rcd values 0 1 0
compose rlag values 0 0 150e-12
let nok = 0
let nsent = 0
let nread = 0
let lastok = 1
let qe = 1
let ql = -1
let wm = 1
let ws = 1
let ww = 1
let dmin = 1
let dmax = -1
let idd = 0
let fe = 1
let fl = 1
let fg = 1
let ir = 0
while ir < 3
    let c = rcd[ir]
    let g = rlag[ir]
    alterparam cd = $&c
    alterparam slag = $&g
    alterparam dly = 0
    reset
    * first short run: the deskew delay at this code (third rising edge: the first data edge)
    tran 10p 8n
    meas tran ta when v(clk_in)=$&vh rise=3 > /dev/null
    meas tran tb when v(clk_e)=$&vh rise=3 > /dev/null
    let d = tb - ta
    set s_d = "$&d"
    set tp = $curplot
    setplot const
    destroy $tp
    alterparam dly = $s_d
    reset
    tran 20p 96n
    * q changes: each q's crossings of vdd/2 after 3 ns, interpolated between time points (tc_qN, mask
    * cx_qN); their phase after the last sclk rising edge, which rises on a 5 ns grid from 5.5 ns
    let n = length(time)
    let ta0 = time[0,n-2]
    let ta1 = time[1,n-1]
    let t0 = 5.5e-9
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
      end
      let okr = okr + good
      * the last word of each burst (4th, 6th, 8th)
      if ((k eq 4) + (k eq 6) + (k eq 8)) * (good eq 0)
        let lastok = 0
      end
      let w1 = w1 * (w1 le (tf - tr)) + (tf - tr) * ((tf - tr) lt w1)
      let k = k + 1
    end
    if nw ne 8
      let lastok = 0
    end
    * framing: the crossings of sd (tc_sd, mask cx_sd); for each framing sample (cf rising) the time since
    * the last sd edge (early) and to the next one (late)
    let va = v(xdes.sd)[0,n-2]
    let vb = v(xdes.sd)[1,n-1]
    let cx_sd = abs((vb gt $&vh) - (va gt $&vh))
    let tc_sd = ta0 + (ta1 - ta0) * ($&vh - va) / (vb - va + 1 - cx_sd)
    let dc = v(xdes.cf) gt $&vh
    let ncf = floor(mean((dc[1,n-1] - dc[0,n-2]) gt 0) * (n - 1) + 0.5)
    let f1 = 1
    let f2 = 1
    let k = 1
    while k le ncf
      meas tran tcf when v(xdes.cf)=$&vh rise=$&k > /dev/null
      let dd = tcf - tc_sd
      let mk = cx_sd * (dd gt 0)
      let a = vecmin(dd * mk + 1 * (1 - mk))
      let f1 = f1 * (f1 le a) + a * (a lt f1)
      let mk = cx_sd * (dd lt 0)
      let a = vecmin(-dd * mk + 1 * (1 - mk))
      let f2 = f2 * (f2 le a) + a * (a lt f2)
      let k = k + 1
    end
    meas tran iav avg i(Vddd) from=5.5n to=25.5n > /dev/null
    set r_ok = "$&okr"
    set r_nw = "$&nw"
    set r_e = "$&e1"
    set r_l = "$&l1"
    set r_m = "$&m1"
    set r_s = "$&s1"
    set r_w = "$&w1"
    set r_i = "$&iav"
    set r_f1 = "$&f1"
    set r_f2 = "$&f2"
    set tp = $curplot
    setplot const
    destroy $tp
    let nok = nok + $r_ok
    let nsent = nsent + 8
    let nread = nread + $r_nw
    let wm = wm * (wm le $r_m) + $r_m * ($r_m lt wm)
    let ws = ws * (ws le $r_s) + $r_s * ($r_s lt ws)
    let ww = ww * (ww le $r_w) + $r_w * ($r_w lt ww)
    let dmin = dmin * (dmin le $s_d) + $s_d * ($s_d lt dmin)
    let dmax = dmax * (dmax ge $s_d) + $s_d * ($s_d gt dmax)
    if ir lt 2
      let qe = qe * (qe le $r_e) + $r_e * ($r_e lt qe)
      let ql = ql * (ql ge $r_l) + $r_l * ($r_l gt ql)
      let fe = fe * (fe le $r_f1) + $r_f1 * ($r_f1 lt fe)
      let fl = fl * (fl le $r_f2) + $r_f2 * ($r_f2 lt fl)
    else
      let a = $r_f1 * ($r_f1 le $r_f2) + $r_f2 * ($r_f2 lt $r_f1)
      let fg = fg * (fg le a) + a * (a lt fg)
    end
    if ir eq 0
      let idd = -$r_i
    end
  let ir = ir + 1
end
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
let frame_early_ns = 1e9 * fe
let frame_late_ns = 1e9 * fl
let frame_lag_ns = 1e9 * fg
let a = fe * (fe le fl) + fl * (fl lt fe)
let frame_margin_ns = 1e9 * (a * (a le fg) + fg * (fg lt a))
let dly_min_ns = 1e9 * dmin
let dly_max_ns = 1e9 * dmax
let idd_ua = 1e6 * idd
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
echo "frame_margin_ns = $&frame_margin_ns"
echo "frame_early_ns = $&frame_early_ns"
echo "frame_late_ns = $&frame_late_ns"
echo "frame_lag_ns = $&frame_lag_ns"
echo "dly_min_ns = $&dly_min_ns"
echo "dly_max_ns = $&dly_max_ns"
echo "idd_ua = $&idd_ua"
.endc

.end
