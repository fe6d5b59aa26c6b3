#!/usr/bin/env python3
"""Writes the 2:8's benches from one template (the sources' PWL lines, the expected words, the figures).

    python3 benches/deser2to8/gen_deser.py            # both benches as committed (2:8 with its rst input):
                                                      # deser.sp (bench deser, three bursts) and
                                                      # deser_last.sp (bench deserlast, one burst)
    python3 benches/deser2to8/gen_deser.py --sclk     # the first cut's port (sclk sampled for framing),
                                                      # written to build/deser_sclk.sp for the lane review's
                                                      # L5 test of the framing it replaced

The stimulus is the delayed strobe of read bursts (docs/interfaces.md, "Clocks and framing"), the logic's
rst around them as benches/fixtures/stimulus.py moves it, and the two latches' NRZ decisions de, do as the
dfe's SR latches give them, each a fixed 150..250 ps after its own sampling clock's edge at the 2:8.
Everything here is a bench fixture; nothing is measured. The two decks share the circuit, the two deskew
codes and the control; deser_last.sp has one BL16 burst that starts as burst A, the case the second
review's case 2 and its planted fault need (tests/faults/case2_wr_on_sclk.patch), and one transient a code
(RUNS_LAST) where deser.sp has a delay run and a transient.
"""

import os
import sys

TCK = 1.25       # ns
UI = TCK / 2
EDGE = 0.04      # ns, the PWL source's edges (the two driver stages then shape them)
VH = "{vdd}"

# bursts: (r1 at the driver's input, ns; words, q7 first; how long before r1 rst falls, ns)
BURSTS = [(4.0, [0x96, 0x5A, 0xC3, 0x71], 2.0),     # two BL16 back to back (bl = 1)
          (39.0, [0x0F, 0xE8], 6.0),                # 35 ns later: sclk's 5 ns grid runs on
          (69.0, [0xA5, 0x3C], 9.0)]                # 30 ns later
RST_AFTER = 1.0  # ns from the postamble's last falling edge at the 2:8's input to rst rising (lane: 1.1 ns
                 # at the slowest strobe path, t_end + 2.5 ns at the far end; earlier is harder)
DEC = [0.150, 0.250, 0.200, 0.175, 0.225]   # ns, decision delay after the sampling clock's edge, cycled
T_STOP = 88.0
# deser_last.sp: one BL16 burst after the same 4 ns start as burst A (rst high, released 2 ns before r1,
# the clocks still), its first word burst A's and its last word burst A's last, which ends in a 1 (a load
# after the postamble's zero decisions would read 0);
# the run stops 3 ns after the postamble's last falling edge: 2 ns after rst rises and 1.2 ns after the
# last wr pulse ends at ss (wr_end_ns, printed: 0.84 / 1.79 ns at tt / ss, `signoff sim signoff/coir.toml
# deserlast --corner tt|ss`, 2026-12-21); with the planted case-2 fault the pulses end 2.12 ns after it (tt)
BURSTS_LAST = [(4.0, [0x96, 0x71], 2.0)]
T_SHIFT = 6.0    # ns: deser_last.sp stops here to shift de and do (RUNS_LAST)
T_STOP_LAST = 20.125


def bits_of(w):
    return [(w >> (7 - i)) & 1 for i in range(8)]


def pwl(points, td=None, init=0):
    """PWL text of a logic level list [(t, level)] from level init, with EDGE ramps; lines of about 110 chars."""
    line = [f"0.0000n {VH if init else 0}"]
    cur = init
    for t, lv in points:
        if lv == cur:
            continue
        a = f"{t - EDGE / 2:.4f}n {VH if cur else 0}"
        b = f"{t + EDGE / 2:.4f}n {VH if lv else 0}"
        line += [a, b]
        cur = lv
    text, n = "", 0
    for tok in line:
        if n + len(tok) > 100:
            text += "\n+ "
            n = 0
        text += tok + " "
        n += len(tok) + 1
    return "PWL(" + text.strip() + ")" + (f" td={{{td}}}" if td else "")


def build(bursts):
    strobe, rst, de, do = [], [], [], []
    wexp, wm2, wp2, last = [], [], [], []
    k_dec = 0
    for r1, words, pre in bursts:
        n = len(words)
        nr = 3 + 4 * n                                   # rising edges: r1 r2, data, postamble
        rise = [r1 + i * TCK for i in range(nr)]          # r(i+1)
        fall = [t + UI for t in rise]                     # f(i+1)
        for a, b in zip(rise, fall):
            strobe += [(a, 1), (b, 0)]
        rst += [(r1 - pre, 0), (fall[-1] + RST_AFTER, 1)]
        bits = sum((bits_of(w) for w in words), [])
        # decisions: do on r1, de on f1, do on r2 (preamble, zeros); bit 2m on f(2+m), 2m+1 on r(3+m);
        # after the last bit de on f(2+4n), do on r(3+4n), de on f(3+4n) (postamble, zeros)
        even = [0] + bits[0::2] + [0, 0]                 # on f1, f2 .. f(1+4n), f(2+4n), f(3+4n)
        odd = [0, 0] + bits[1::2] + [0]                  # on r1, r2, r3 .. r(2+4n), r(3+4n)
        for i, v in enumerate(even):
            de.append((fall[i] + DEC[k_dec % len(DEC)], v))
            k_dec += 1
        for i, v in enumerate(odd):
            do.append((rise[i] + DEC[k_dec % len(DEC)], v))
            k_dec += 1
        # the stream as decided, three zeros each side; words one strobe period (2 bits) early and late
        s = [0, 0, 0] + bits + [0, 0, 0]
        for k in range(n):
            val = lambda off: sum(b << (7 - i) for i, b in enumerate(s[3 + 8 * k + off: 11 + 8 * k + off]))
            wexp.append(val(0))
            wm2.append(val(-2))
            wp2.append(val(2))
        last.append(len(wexp))
    return strobe, rst, de, do, wexp, wm2, wp2, last


FIGURES = ["frame_ok_d0", "frame_ok_d63", "misframed_d0", "misframed_d63", "words_bad_d0", "words_bad_d63",
           "words_ok", "words_sent", "words_read", "last_word_ok", "q_stable_min_ns", "q_change_early_ns",
           "q_change_late_ns", "wr_margin_ns", "wr_setup_ns", "wr_width_ns", "release_ns", "dly_min_ns",
           "dly_max_ns", "t_sclk_ps", "idd_ua"]
# deser_last.sp prints the case's figure and what shows the run was whole: the words, wr's timing, the delays
FIGURES_LAST = ["last_word_ok", "words_ok", "words_sent", "words_read", "wr_end_ns", "wr_margin_ns",
                "wr_setup_ns", "wr_width_ns", "dly_min_ns", "dly_max_ns", "dly_first_err_ps"]


def deck(sclk_port, last=False):
    bursts = BURSTS_LAST if last else BURSTS
    strobe, rst, de, do, wexp, wm2, wp2, lastw = build(bursts)
    t_a, words_a = bursts[0][0], bursts[0][1]
    t_grid = t_a + TCK + UI     # f2 of burst A at the driver's input: sclk's first rise follows it
    port = "sclk" if sclk_port else "rst"
    words = " ".join(f"{w:#04x}" for w in wexp)
    r1_z, words_z = bursts[-1][0], bursts[-1][1]
    t_post = r1_z + (2 + 4 * len(words_z)) * TCK + UI      # the last postamble's last falling edge
    # deser_last.sp: de's and do's first change as written (before the shift) must come after T_SHIFT
    t_first = min(next(t for t, v in seq if v) for seq in (de, do)) - EDGE / 2
    assert not last or T_SHIFT < t_first, (T_SHIFT, t_first)
    head = (HEAD_LAST if last else HEAD_FULL).format(gen=" --sclk" if sclk_port else "", words=words)
    return TEMPLATE.format(
        head=head,
        strobe=pwl(strobe), rst=pwl(rst, init=1),
        de=pwl(de, None if last else "dly_e"), do=pwl(do, None if last else "dly_o"),
        params=PARAMS_LAST if last else PARAMS_FULL,
        runs=RUNS_LAST.format(tshift=T_SHIFT, tfirst=f"{t_first:.3f}", tstop=T_STOP_LAST,
                             delays1=delays(1, "d1e", "d1o"), delays3=DELAYS3) if last else RUNS_FULL.format(tstop=T_STOP, delays3=DELAYS3),
        wexp=" ".join(map(str, wexp)), wm2=" ".join(map(str, wm2)), wp2=" ".join(map(str, wp2)),
        lastk="(" + " + ".join(f"(k eq {k})" for k in lastw) + ")",
        nw=len(wexp), port=port, tstop=T_STOP_LAST if last else T_STOP,
        ta=f"{t_a}n", tgrid=f"{t_grid}n", tdata0=f"{t_a + 2 * TCK}n",
        tdata1=f"{t_a + 2 * TCK + 8 * len(words_a) * UI}n",
        sclk_note=("* (first cut: the 2:8's framing flops sample sclk: Xdes takes sclk in rst's place)\n"
                   if sclk_port else ""),
        rel=(SDM if sclk_port else REL),
        last_init="let wend = -1\nlet derr = 0\n" if last else "",
        wrend=WREND.format(tpost=f"{t_post:.4f}n") if last else "",
        echo=("let wr_end_ns = 1e9 * wend\nlet dly_first_err_ps = 1e12 * derr\n" if last else "")
        + "".join(f'echo "{f} = $&{f}"\n' for f in (FIGURES_LAST if last else FIGURES)))


PARAMS_FULL = r"""* dly_e, dly_o: deskew delays (s), set from the first short run; cd: 1 sets all six deskew code bits (63)
.param dly_e=0 dly_o=0 cd=0
"""
PARAMS_LAST = r"""* cd: 1 sets all six deskew code bits (63); de and do are shifted by the deskew delays in the control
.param cd=0
"""

RUNS_FULL = r"""    alterparam dly_e = 0
    alterparam dly_o = 0
    reset
    * first short run: the deskew delays at this code (third falling and rising edges of clk_in: f3, r3)
    tran 10p 9n
{delays3}    set tp = $curplot
    setplot const
    destroy $tp
    alterparam dly_e = $s_d
    alterparam dly_o = $s_d2
    reset
    tran 20p {tstop}n
"""

def delays(k, e, o):
    """Control lines: the deskew delays at clk_in's k-th edges, clk_e's (into e) and clk_o's (into o)."""
    return (f"    meas tran ta when v(clk_in)=$&vh fall={k} > /dev/null\n"
            f"    meas tran tb when v(clk_e)=$&vh rise={k} > /dev/null\n"
            f"    meas tran tc when v(clk_in)=$&vh rise={k} > /dev/null\n"
            f"    meas tran td when v(clk_o)=$&vh rise={k} > /dev/null\n"
            f"    let {e} = tb - ta\n    let {o} = td - tc\n")


DELAYS3 = delays(3, "d", "d2") + '    set s_d = "$&d"\n    set s_d2 = "$&d2"\n'


# deser_last.sp: one transient a code. It stops at T_SHIFT, after the first rising edges of clk_o and clk_e
# (r1 and f1 through the deskew) and before de or do first changes as written, reads the deskew delays there,
# shifts de and do by them and resumes: the delay runs' operating point and 9 ns are saved. The third edges'
# delays (deser.sp's) are read after the run, and the first edges' error against them is printed.
RUNS_LAST = r"""    reset
    * one transient: stopped at {tshift} ns, after r1 and f1 have passed the deskew (clk_o and clk_e rising, at
    * most 5.7 ns at ss, code 63) and before de or do first changes as written ({tfirst} ns), to shift de and do by
    * the deskew delays of those first edges; then resumed
    stop when time > {tshift}n
    tran 20p {tstop}n
    delete all
{delays1}    let pe = @vde[pwl]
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
{delays3}    let er = abs(d1e - d)
    let derr = derr * (derr ge er) + er * (er gt derr)
    let er = abs(d1o - d2)
    let derr = derr * (derr ge er) + er * (er gt derr)
"""

# deser_last.sp: when the last wr pulse ends, after the postamble's last falling edge, which the run's tail
# must cover (tf is the last pulse's fall from the wr loop)
WREND = r"""    * the last wr pulse's end after the postamble's last falling edge (driver input): the tail covers it
    let we = 0
    if nw gt 0
      let we = tf - {tpost}
    end
    let wend = wend * (wend ge we) + we * (we gt wend)
"""

REL = r"""    * release: least time from the 2:8's release (rq rising) to the next framing clock (cf rising)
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
"""

SDM = r"""    * first cut only: each framing sample (cf rising) against the edges of sclk after its input buffer (sd):
    * the least time since the last sd edge (early) and to the next one (late), printed as release_ns (late)
    * and, in the log, both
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
    echo "first cut, run $&ir: frame_early_ns $&f1 frame_late_ns $&f2"
    let rel = rel * (rel le f2) + f2 * (f2 lt rel)
"""

HEAD_FULL = r"""* deser bench: cells/deser2to8.sp framing and loading words on the bit's own clocks, as cells/dq_bit.sp
* wires it: the transistor deskew (codes 0 and 63) drives the 2:8 and one dfe (its two latches' clock
* inputs, the real load), clk_div makes sclk from the same delayed strobe with the logic's rst, over three
* read bursts with gaps. Words are read on wr and compared with what was sent (the lane review's L5 test,
* R3, R11, the second review's case 2). Written by benches/deser2to8/gen_deser.py{gen}; edit that, not this.
*
* Stimulus (times at the driver's input; the delayed strobe, UI 625 ps, tCK 1.25 ns):
*   burst A, r1 at 4 ns: 2 tCK preamble r1 f1 r2 f2, 32 bits (two BL16 back to back), postamble r19 f19;
*   burst B, r1 at 39 ns (35 ns later, so sclk's 5 ns grid runs on), 16 bits; burst C, r1 at 69 ns, 16 bits.
*   Words sent, q7 first: {words}.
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
"""

HEAD_LAST = r"""* deserlast bench: the second review's case 2 alone (the last word of a burst loaded and written on wr
* with no edge after the postamble) on the deser bench's circuit and control (cells/deser2to8.sp, the
* transistor deskew at codes 0 and 63, one dfe as the clocks' load, clk_div, rst as the logic moves it), over
* one burst: the short bench that the case's row and its planted fault (tests/faults/case2_wr_on_sclk.patch,
* rerun at every corner) read; deser.sp keeps the three bursts and every other figure. Written by
* benches/deser2to8/gen_deser.py{gen}; edit that, not this.
*
* Stimulus (times at the driver's input; the delayed strobe, UI 625 ps, tCK 1.25 ns), as deser.sp's burst A
* up to its first word: the clocks still and rst high from the start, rst falling 2 ns before r1 (4 ns);
* 2 tCK preamble r1 f1 r2 f2, 16 bits (one BL16, bl = 0), postamble r11 f11; rst rises 1 ns after f11 (the
* earliest the deser bench takes, while the last word's load and wr are still running); the run ends 3 ns
* after f11, 2 ns after rst rises and over a nanosecond after the last wr pulse ends (wr_end_ns).
*   Words sent, q7 first: {words} (the last ends in a 1, which a load after the postamble's zero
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
"""

TEMPLATE = r"""{head}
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
{params}.csparam vh={{vdd/2}}

**** Force
Vdd vdd 0 {{vdd}}
* the deserialiser's own supply, so that its current is measured alone; the strobe driver's and the dfe's
Vddd vddd 0 {{vdd}}
Vdrv vdrv 0 {{vdd}}
Vdfe vdfe 0 {{vdd}}
Vcd cd 0 {{cd*vdd}}
* the delayed strobe at the driver's input (the two driver stages do not invert it)
Vsp sp 0 {strobe}
Vrst rst 0 {rst}
Vde de 0 {de}
Vdo do 0 {do}
* the amplifier's output at the dfe: 0.75 V common mode, +-100 mV, turning every 3.1 ns (not a multiple of
* the strobe period, so both latches decide ones and zeros and their clocks see every kind of cycle)
Vinp inp 0 PULSE({{0.75-0.1}} {{0.75+0.1}} 1n 50p 50p 3.05n 6.2n)
Vinn inn 0 PULSE({{0.75+0.1}} {{0.75-0.1}} 1n 50p 50p 3.05n 6.2n)
* the dfe's codes: feedback on, tau 4, wt 4, trims 0 (a mid-range setting; the clock load barely moves)
Vfb fb_en 0 {{vdd}}
Vt2 t2 0 {{vdd}}
Vw2 w2 0 {{vdd}}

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
{sclk_note}Xdes de do clk_e clk_o {port} q7 q6 q5 q4 q3 q2 q1 q0 wr vddd 0 deser2to8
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
compose wexp values {wexp}
compose wm2 values {wm2}
compose wp2 values {wp2}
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
{last_init}let fok = vector(2)
let fmis = vector(2)
let fbad = vector(2)
let ir = 0
while ir < 2
    let c = rcd[ir]
    alterparam cd = $&c
{runs}    * sclk's first rise (burst A's f2 through clk_div) starts the 5 ns grid; clk_div's delay from f2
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
      if k le {nw}
        let good = word eq wexp[k-1]
        if good eq 0
          let mis = mis + (((word eq wm2[k-1]) + (word eq wp2[k-1])) gt 0)
        end
      end
      let okr = okr + good
      * the last word of each burst
      if {lastk} * (good eq 0)
        let lastok = 0
      end
      let w1 = w1 * (w1 le (tf - tr)) + (tf - tr) * ((tf - tr) lt w1)
      let k = k + 1
    end
    if nw ne {nw}
      let lastok = 0
    end
{wrend}{rel}    meas tran iav avg i(Vddd) from={tdata0} to={tdata1} > /dev/null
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
    let fok[ir] = ($r_ok eq {nw}) * ($r_nw eq {nw})
    let fmis[ir] = $r_mis
    let fbad[ir] = {nw} - $r_ok
    let nok = nok + $r_ok
    let nsent = nsent + {nw}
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
{echo}.endc

.end
"""

if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))
    if "--sclk" in sys.argv[1:]:
        outs = [(os.path.join(here, "..", "..", "build", "deser_sclk.sp"), deck(True))]
    else:
        outs = [(os.path.join(here, "deser.sp"), deck(False)),
                (os.path.join(here, "deser_last.sp"), deck(False, last=True))]
    for path, text in outs:
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as f:
            f.write(text)
        print(f"wrote {os.path.relpath(path)}")
