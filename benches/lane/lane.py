#!/usr/bin/env python3
"""The bench `lane`: one DQ bit of COIR and its strobe path in transistors, PRBS7 through the channel.

Run by signoff once a corner (`make lane CORNER=tt`, or `signoff sim signoff/coir.toml lane --corner tt`).
It measures at the corner what the codes need, then runs the whole lane with those codes:

  1. levels   DQ high and low at the amplifier input (.op through driver, channel and pad), and the
              VREF ladder at all 64 codes: VREF is the code nearest the middle of the two levels.
  2. pulse    the single-bit pulse response at the amplifier output (driver, channel, pad, amplifier).
  3. dfe      the sampler pair's feedback: v_F after one decided 1 among 0s, for each tau and wt code;
              w and rho = exp(-UI/tau) of each code, read at the decision instants.
  4. codes    the amplifier's output for the lane's own DQ bursts (strobe idle); the sampling instant
              (within 0.4 UI of the pulse's peak) and the DFE codes that give the largest least margin
              about the samplers' threshold over those bursts, v_F by the IIR recursion with each code's
              w and rho (bursts start after gaps of zeros, so this traffic's eye is not symmetric, and the
              amplifier is not linear at full swing: the bursts themselves are simulated).
  5. strobe   the samplers' aperture (how long after its clock's crossing a latch takes its input), and
              the strobe path's delay, DRAM edge to clk_e at the samplers, for dqs_delay and deskew codes;
              each bit is taken by the strobe edge sent one UI before it (docs/interfaces.md, "Clocks and
              framing"), so dqs_delay and deskew are set for a path delay of one UI plus the chosen
              sampling instant less the aperture.
  6. lane     the whole lane with those codes: PRBS7 in read bursts with gaps, preambles and postambles
              (benches/fixtures/stimulus.py), the gate opened on the word clock's grid, the other seven
              bits' amplifier inputs switching on VREF with this one (R12). The bursts run as
              COIR_LANE_JOBS transients side by side (3: bursts 1-5, 6-10, 11-15), each from its own
              operating point; a gap of 14..18 ns, with the gate closed and the clocks stopped, lies before
              every burst in either arrangement.

Steps 2 to 5 are independent and run side by side too; COIR_LANE_JOBS (default 3) bounds the ngspice
processes, each one thread.

It prints, at every corner, even when the lane fails:
  errors             bits that differ, compared as aligned words read on each wr pulse against what was sent;
                     a missing or extra word counts all its bits (R10); every bit of every burst, the last
                     word included (R3)
  bits               bits sent and compared
  eye_height_mv      inner eye at the sampler input, (inp - inn) - v_F at the sampling instants (clk_e or
                     clk_o crossing vdd/2 at the samplers), lowest 1 less highest 0 over all compared bits
  eye_centre_mv      where that eye's middle sits against the samplers' threshold (0 V)
  energy_pj_per_bit  the energy of vdd for this DQ bit, the whole strobe path and the byte's bias, with the
                     VREF ladder's VDDQ current, while the bursts' data pass, over the bits that passed
                     (termination current is the far end's and is not metered)
and the codes and intermediate figures it chose. It exits non-zero only when a simulation did not run.
"""

import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "fixtures"))

from spice import Corner, SimError, read_raw, code_sources, crossings  # noqa: E402
import stimulus as st  # noqa: E402

UI = st.UI
NBURSTS = int(os.environ.get("COIR_LANE_BURSTS", "15"))   # 15 bursts, one of them two reads back to back
JOBS = int(os.environ.get("COIR_LANE_JOBS", "3"))          # ngspice runs at a time, each one thread
PRE = 3      # sampler decisions in a burst before its first data bit (preamble edges r1, f1, r2)


def out(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


# ---------------------------------------------------------------------------------------------------------
# The bench around the lane
# ---------------------------------------------------------------------------------------------------------

def codes_text(c, k):
    v = c.vdd
    return (code_sources("vref", 6, k["vref"], v) + code_sources("dly", 7, k["dly"], v)
            + code_sources("dsk", 6, k["dsk"], v) + code_sources("tau", 3, k["tau"], v)
            + code_sources("wt", 3, k["wt"], v) + code_sources("trim_e", 6, k["trim_e"], v)
            + code_sources("trim_o", 6, k["trim_o"], v)
            + f"Vodt odt_en 0 {v}\nVen en 0 {v}\nVcal cal 0 0\nVfb fb_en 0 {v if k['fb_en'] else 0}\n")


def lane_text(c, k, others=True):
    """Supplies, far end, channels, the lane, and the other seven bits' amplifier inputs on VREF."""
    b = f"""
* ---- Force: supplies, metered apart
Vdd_dq vdd_dq 0 {{vdd}}
Vdd_dqs vdd_dqs 0 {{vdd}}
Vdd_byte vdd_byte 0 {{vdd}}
Vddq_ref vddq_ref 0 {{vddq}}
Vddq_drv vddq_drv 0 {{vddq}}
Vdd_oth vdd_oth 0 {{vdd}}
* ---- Force: far end (bench fixtures)
xdrv_dq dq_far dq_data dq_en vddq_drv drv_far
xch_dq dq_far dq_pad channel
xdrv_t dqst_far dqs_t_data dqs_en vddq_drv drv_far
xch_t dqst_far dqs_t_pad channel
xdrv_c dqsc_far dqs_c_data dqs_en vddq_drv drv_far
xch_c dqsc_far dqs_c_pad channel
* ---- Codes
{codes_text(c, k)}
* ---- DUT
xlane dq_pad dqs_t_pad dqs_c_pad vref gate_en rst bl5 bl4 bl3 bl2 bl1 bl0
+ vref5 vref4 vref3 vref2 vref1 vref0 dly6 dly5 dly4 dly3 dly2 dly1 dly0
+ dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 tau2 tau1 tau0 wt2 wt1 wt0
+ trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0
+ odt_en en cal fb_en q7 q6 q5 q4 q3 q2 q1 q0 wr sclk clk_out
+ vdd_dq vdd_dqs vdd_byte vddq_ref 0 lane
"""
    if others:
        b += OTHERS
    return b


# the other seven bits' amplifiers on VREF, one instance of seven in parallel (m = 7): they are identical
# and their DQ switches with this bit's (R12), so seven instances would only cost seven times the time
OTHERS = """* ---- Load: the other seven bits' amplifiers on VREF, their DQ switching with this bit's (R12)
Eoth dq_oth 0 dq_pad 0 1
Ven_oth en_oth 0 {vdd}
Vcal_oth cal_oth 0 0
Ioth vdd_oth ib_oth 140u
xoth dq_oth vref op_oth on_oth ib_oth en_oth cal_oth vdd_oth 0 rx_amp m=7
Cop op_oth 0 140f
Con on_oth 0 140f
"""


def front_text(c, k):
    """The DQ path alone, for the measurements that need no strobe: far end, channel, VREF ladder, bias,
    pad, amplifier, the samplers as its load, the other seven amplifiers. The samplers' clocks are held as
    the idle strobe holds them (clk_e high, clk_o low: the gated strobe is low). With the first-cut dfe that
    loaded the amplifier as running clocks do to within 2 fF a side at tt; the second pass's held latches
    load it with 33 fF a side against 48 fF running (benches/rx_amp/amp.sp, cload_dfe_ff against
    cload_run_ff, 2026-12-20), a pole of 375 MHz here against 308 MHz in the running lane at tt, so the
    pulse and the pattern read here are somewhat faster than the lane's (the lane review's L2 asks for
    the eye read where the latch looks; issue 7)."""
    return f"""
* ---- Force: supplies
Vdd_dq vdd_dq 0 {{vdd}}
Vdd_byte vdd_byte 0 {{vdd}}
Vddq_ref vddq_ref 0 {{vddq}}
Vddq_drv vddq_drv 0 {{vddq}}
Vdd_oth vdd_oth 0 {{vdd}}
Vck0 ck0 0 0
Vck1 ck1 0 {{vdd}}
* ---- Force: far end (bench fixtures)
xdrv_dq dq_far dq_data dq_en vddq_drv drv_far
xch_dq dq_far dq_pad channel
* ---- Codes
{codes_text(c, k)}
* ---- DUT: the DQ path of the lane (cells/lane.sp, cells/dq_bit.sp) up to the samplers
xvref vddq_ref vref vref5 vref4 vref3 vref2 vref1 vref0 en 0 vref_ladder
xbias ibias_amp ibias_dqs ibias_dly en vdd_byte 0 rx_bias
Rdqs ibias_dqs 0 25k
Rdly ibias_dly 0 25k
xpad dq_pad dq odt_en vdd_dq 0 pad_rx
xamp dq vref ap an ibias_amp en cal vdd_dq 0 rx_amp
xdfe ap an ck1 ck0 fb_en de do tau2 tau1 tau0 wt2 wt1 wt0
+ trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0 vdd_dq 0 dfe
Cwap ap 0 16f
Cwan an 0 16f
""" + OTHERS


def default_codes():
    return dict(vref=32, dly=64, dsk=32, tau=4, wt=4, trim_e=0, trim_o=0, fb_en=1)


# ---------------------------------------------------------------------------------------------------------
# 1. levels and VREF
# ---------------------------------------------------------------------------------------------------------

def measure_levels(c):
    """DQ at the amplifier input for a long 1 and a long 0 (one operating point a run)."""
    k = default_codes()
    v = {}
    for name, data in (("v_hi", 1), ("v_lo", 0)):
        body = front_text(c, k) + f"""
Vdqd dq_data 0 {data}
Vdqe dq_en 0 1
.control
op
echo "{name} = $&v(dq)"
.endc
"""
        v.update(c.run(f"lane_{name}", c.deck(f"DQ level at the amplifier input, data {data}", body), want=(name,)))
    return v["v_hi"], v["v_lo"]


def measure_vref(c):
    body = f"""
Vq vddq 0 {{vddq}}
Ven en 0 {{vdd}}
{code_sources("c", 6, 0, c.vdd)}
xv vddq vref c5 c4 c3 c2 c1 c0 en 0 vref_ladder
.control
let k = 0
while k < 64
  alter Vc5 dc = {c.vdd} * (floor(k / 32) % 2)
  alter Vc4 dc = {c.vdd} * (floor(k / 16) % 2)
  alter Vc3 dc = {c.vdd} * (floor(k / 8) % 2)
  alter Vc2 dc = {c.vdd} * (floor(k / 4) % 2)
  alter Vc1 dc = {c.vdd} * (floor(k / 2) % 2)
  alter Vc0 dc = {c.vdd} * (k % 2)
  op
  echo "vref_$&k = $&v(vref)"
  let k = k + 1
end
.endc
"""
    want = tuple(f"vref_{i}" for i in range(64))
    f = c.run("lane_vref", c.deck("VREF ladder at every code", body, levels=False), want=want)
    return np.array([f[w] for w in want])


# ---------------------------------------------------------------------------------------------------------
# 2. pulse response at the amplifier output
# ---------------------------------------------------------------------------------------------------------

def measure_pulse(c, k):
    t_on = 5e-9
    pw = st.Pwl()
    pw.go(t_on, 1.0)
    pw.go(t_on + UI, 0.0)
    body = front_text(c, k) + pw.line("Vdqd", "dq_data") + f"""
Vdqe dq_en 0 1
.control
save v(ap) v(an) v(dq)
tran 2p 16n 0 5p
linearize
write {c.path('lane_pulse.raw')}
.endc
"""
    c.run("lane_pulse", c.deck("single-bit pulse response at the amplifier output", body))
    r = read_raw(c.path("lane_pulse.raw"))
    t = r["time"]
    v = r["v(ap)"] - r["v(an)"]
    base = np.interp(t_on - 0.2e-9, t, v)
    vcm = float(np.interp(t_on - 0.2e-9, t, (r["v(ap)"] + r["v(an)"]) / 2))
    return t - t_on, v - base, base, vcm


# ---------------------------------------------------------------------------------------------------------
# 3. the sampler pair's feedback, for each tau and wt code
# ---------------------------------------------------------------------------------------------------------

def dfe_alone(c, vcm, din, clk_e, clk_o, tau, wt, fb, t_stop, raw, rs="2k"):
    """The sampler pair alone: input vd (differential, about vcm) through rs a side, ideal clocks."""
    return din.line("Vd", "vd") + f"""
Vcm cmn 0 {vcm}
Ep inp_s cmn vd 0 0.5
En inn_s cmn vd 0 -0.5
Rp inp_s inp {rs}
Rn inn_s inn {rs}
Vce clk_e 0 {clk_e}
Vco clk_o 0 {clk_o}
Vdd vdd 0 {{vdd}}
Vfb fb_en 0 {c.vdd if fb else 0}
{code_sources("tau", 3, tau, c.vdd)}{code_sources("wt", 3, wt, c.vdd)}{code_sources("te", 6, 0, c.vdd)}{code_sources("to", 6, 0, c.vdd)}
xd inp inn clk_e clk_o fb_en de do tau2 tau1 tau0 wt2 wt1 wt0 te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0 vdd 0 dfe
Cde de 0 5f
Cdo do 0 5f
.control
save v(xd.vfp) v(xd.vfn) v(clk_e) v(clk_o) v(de) v(do)
tran 2p {t_stop:.4e} 0 10p
linearize
write {c.path(raw)}
.endc
"""


def measure_aperture(c, vcm):
    """The samplers' aperture: how long after its clock's crossing a latch takes its input.

    Feedback off. The clk_e latch decides once every 4 UI (clk_o runs as its complement, its decisions are
    not read). Before each clk_e edge the input sits at -100 mV; it steps to +100 mV at a delay d after the
    edge (d from -160 to +320 ps, 20 ps apart, 20 ps steps) and returns 1000 ps later, after the decision
    and well before the next edge's step. A latch that samples before the step decides 0, after it 1; the
    aperture is where the decisions turn, interpolated between the two delays that bracket it. (A return
    300 ps after the step, as first written, came before the second-pass latch had finished integrating at
    ss, and the decisions then turned twice.)
    """
    t_start = 2e-9
    delays = [(-160 + 20 * i) * 1e-12 for i in range(25)]
    per = 4 * UI
    lead = 2
    din = st.Pwl(-0.1)
    for i, d in enumerate(delays):
        te = t_start + (lead + i) * per
        din.go(te + d, 0.1, 20e-12)
        din.go(te + d + 1000e-12, -0.1, 20e-12)
    clk_e = f"PULSE(0 {c.vdd} {t_start} 40p 40p {UI - 40e-12:.4e} {2 * UI:.4e})"
    clk_o = f"PULSE(0 {c.vdd} {t_start + UI:.4e} 40p 40p {UI - 40e-12:.4e} {2 * UI:.4e})"
    t_stop = t_start + (lead + len(delays) + 1) * per
    # a stiff source (10 ohm): the latch's own aperture against the voltage at its inputs, where the lane's
    # sampling instant is chosen. Through 2 kohm alone (no capacitance) the second-pass latch's kick on
    # its own input (about 4 fF of gate-drain charge swinging 1.2 V into some 20 fF) outweighed the
    # 200 mV step and turned the decisions over at tt and ss.
    c.run("lane_aperture", c.deck("sampler aperture", dfe_alone(c, vcm, din, clk_e, clk_o, 4, 0, 0, t_stop,
                                                                 "lane_aperture.raw", rs="10"),
                                  levels=False, klu=False))
    r = read_raw(c.path("lane_aperture.raw"))
    t = r["time"]
    got = []
    for i, d in enumerate(delays):
        te = t_start + (lead + i) * per
        got.append(int(np.interp(te + 0.95 * UI, t, r["v(de)"]) > c.vdd / 2))
    # a step before the sampling instant is taken (1), a step after it is not (0): 1s first, then 0s
    if got[0] != 1 or got[-1] != 0:
        raise SimError(f"aperture: the decisions did not turn over {delays[0] * 1e12:.0f}.."
                       f"{delays[-1] * 1e12:.0f} ps ({got})")
    i0 = got.index(0)
    if any(got[i0:]):
        raise SimError(f"aperture: the decisions turned more than once ({got})")
    # delays count from the start of the clock's 40 ps ramp; it crosses vdd/2 20 ps later
    return (delays[i0 - 1] + delays[i0]) / 2 - 20e-12, got


def measure_dfe(c, vcm):
    """w and rho of the feedback for each tau code (wt 4) and each wt code (tau 4).

    The pair decides 0s for 14 UI, one 1, then 0s (input +-400 mV, beyond any feedback, through 2 kohm
    each, about the amplifier's output resistance). v_F is read just before each decision; its deviation
    from the long-zero level after the 1 is 2w, then 2w rho, 2w rho^2: rho is the least-squares slope of
    log(deviation) over the first four.
    """
    n0, n_after = 14, 6
    bits = [0] * n0 + [1] + [0] * n_after
    t_start = 2e-9
    din = st.Pwl(-0.15)
    for i, b in enumerate(bits):
        din.go(t_start + i * UI - UI / 2, 0.4 if b else -0.4, 40e-12)
    clk_e = f"PULSE(0 {c.vdd} {t_start} 40p 40p {UI - 40e-12:.4e} {2 * UI:.4e})"
    clk_o = f"PULSE(0 {c.vdd} {t_start + UI:.4e} 40p 40p {UI - 40e-12:.4e} {2 * UI:.4e})"
    t_stop = t_start + (len(bits) + 1) * UI
    runs = [(tau, 4) for tau in range(8)] + [(4, wt) for wt in range(8) if wt != 4]
    jobs = [(f"lane_dfe_t{tau}_w{wt}",
             c.deck(f"DFE feedback, tau {tau}, wt {wt}",
                    dfe_alone(c, vcm, din, clk_e, clk_o, tau, wt, 1, t_stop, f"lane_dfe_t{tau}_w{wt}.raw"),
                    levels=False, klu=False), ()) for tau, wt in runs]
    c.run_many(jobs, JOBS)
    res = {}
    for tau, wt in runs:
        r = read_raw(c.path(f"lane_dfe_t{tau}_w{wt}.raw"))
        t = r["time"]
        vf = r["v(xd.vfp)"] - r["v(xd.vfn)"]
        # decision instants: clock edges, alternating e and o, one per bit
        te = [t_start + i * UI for i in range(len(bits))]
        vfn = np.array([np.interp(x - 5e-12, t, vf) for x in te])
        # long-zero level, read before the 1, apart for the two latches' instants (even and odd)
        ss = {par: np.mean([vfn[i] for i in range(n0 - 8, n0 + 1) if i % 2 == par]) for par in (0, 1)}
        dev = np.array([vfn[i] - ss[i % 2] for i in range(n0 + 1, n0 + 5)])
        w = dev[0] / 2
        use = dev > 0.03 * dev[0] if dev[0] > 1e-4 else np.zeros(len(dev), bool)
        if use.sum() >= 2:
            kk = np.arange(len(dev))[use]
            rho = float(np.clip(np.exp(np.polyfit(kk, np.log(dev[use]), 1)[0]), 0.0, 0.99))
        else:
            rho = 0.0
        # the decisions themselves: de after even bits, do after odd
        got = []
        for i, x in enumerate(te):
            wave = r["v(de)"] if i % 2 == 0 else r["v(do)"]
            got.append(int(np.interp(x + UI * 0.9, t, wave) > c.vdd / 2))
        res[(tau, wt)] = dict(w=w, rho=rho, ok=(got == bits))
    return res


def dfe_table(res):
    """w and rho for every (tau, wt), from the two sweeps: rho by tau, w scaled by tau's share."""
    table = {}
    w_tau = {tau: res[(tau, 4)]["w"] for tau in range(8)}
    for tau in range(8):
        for wt in range(8):
            w_wt = res[(4, wt)]["w"] if wt != 4 else res[(4, 4)]["w"]
            scale = w_tau[tau] / w_tau[4] if abs(w_tau[4]) > 1e-6 else 1.0
            table[(tau, wt)] = (w_wt * scale, res[(tau, 4)]["rho"])
    return table


# ---------------------------------------------------------------------------------------------------------
# 4. sampling instant and DFE codes from the pulse response
# ---------------------------------------------------------------------------------------------------------

def measure_pattern(c, k, sched):
    """The amplifier's output for the lane's own DQ bursts: the DQ path alone, the samplers unclocked."""
    src = st.sources(sched, c.vdd, "p")
    keep = [l for l in src.splitlines() if l.startswith(("Vp_dq ", "Vp_dqen "))]
    body = front_text(c, k) + "\n".join(keep) + f"""
.control
save v(ap) v(an)
tran 5p {sched.t_stop:.4e} 0 20p
linearize
write {c.path('lane_pattern.raw')}
.endc
"""
    c.run("lane_pattern", c.deck("the amplifier's output for the lane's DQ bursts", body))
    r = read_raw(c.path("lane_pattern.raw"))
    return r["time"], r["v(ap)"] - r["v(an)"]


def pattern_y(tp, yp, ts, sched):
    """The amplifier's output at every decision of the lane's bursts if each is sampled ts after its launch.

    Returns, a burst at a time, the preamble's three decisions before the first data bit (clk_o on r1,
    clk_e on f1, clk_o on r2; zeros: DQ undriven) and the data's, with the bits and the time of the first.
    """
    out = []
    for b in sched.bursts:
        bits = [0] * PRE + list(b.bits)
        tn = b.r3 + (np.arange(len(bits)) - PRE) * UI
        out.append((bits, np.interp(tn + ts, tp, yp), tn[0]))
    return out


def pattern_margin(ys, w, rho):
    """Least margin about the samplers' threshold: min over 1s of (y - v_F), over 0s of (v_F - y), in V.

    v_F[n] = rho v_F[n-1] + w d[n-1] over the preamble's and the data's decisions (d = +-1), and decays as
    rho per UI through a gap, where no clock runs.
    """
    worst = np.inf
    vf = 0.0
    t_prev = None
    for bits, y, t_first in ys:
        if t_prev is not None and rho > 0:
            vf *= rho ** ((t_first - t_prev) / UI)
        for n, bit in enumerate(bits):
            if n >= PRE:
                x = y[n] - vf
                worst = min(worst, x if bit else -x)
            vf = rho * vf + w * (1 if bit else -1)
        t_prev = t_first + len(bits) * UI
    return worst


def choose(t, p, tp, yp, table, sched):
    """The sampling instant and (tau, wt) with the largest least margin over the lane's bursts."""
    i_pk = int(np.argmax(p))
    best = None
    for ts in np.arange(t[i_pk] - 0.4 * UI, t[i_pk] + 0.4 * UI, 10e-12):
        ys = pattern_y(tp, yp, ts, sched)
        for code, (w, rho) in table.items():
            m = pattern_margin(ys, w, rho)
            if best is None or m > best[0]:
                best = (m, ts, code)
    return best


# ---------------------------------------------------------------------------------------------------------
# 5. strobe path delay
# ---------------------------------------------------------------------------------------------------------

def strobe_text(c, k):
    """The strobe path alone, for its delay: far end and channels of DQS_t and DQS_c, the bias, the byte's
    strobe path (cells/dqs_path.sp) with the lane's load on clk_out, and one bit's deskew whose two outputs
    carry that bit's clock loads (a latch's clock, about 65 fF, and the 2:8's inputs, as in measure_deskew).
    The DQ bit's samplers and 2:8 are left out: they cost most of the lane's simulation time and only load
    these clocks."""
    return f"""
* ---- Force: supplies
Vdd_dqs vdd_dqs 0 {{vdd}}
Vdd_byte vdd_byte 0 {{vdd}}
Vddq_drv vddq_drv 0 {{vddq}}
* ---- Force: far end (bench fixtures)
xdrv_t dqst_far dqs_t_data dqs_en vddq_drv drv_far
xch_t dqst_far dqs_t_pad channel
xdrv_c dqsc_far dqs_c_data dqs_en vddq_drv drv_far
xch_c dqsc_far dqs_c_pad channel
* ---- Codes
{code_sources("dsk", 6, k["dsk"], c.vdd)}Vodt odt_en 0 {c.vdd}
Ven en 0 {c.vdd}
* ---- DUT: the strobe path of the lane (cells/lane.sp, cells/dqs_path.sp) and one bit's deskew
xbias ibias_amp ibias_dqs ibias_dly en vdd_byte 0 rx_bias
Ramp ibias_amp 0 25k
xdqs dqs_t_pad dqs_c_pad ibias_dqs ibias_dly gate_en rst bl5 bl4 bl3 bl2 bl1 bl0
+ dly6 dly5 dly4 dly3 dly2 dly1 dly0 odt_en en clk_out sclk vdd_dqs 0 dqs_path
Ccko clk_out 0 190f
Cskl sclk 0 160f
xdsk clk_out dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 ck_o ck_e vdd_dqs 0 deskew
Cce ck_e 0 70f
Cco ck_o 0 70f
"""


def measure_strobe(c, k, dlys):
    """Delay from the DRAM's strobe edges to clk_e rising and clk_o rising at the samplers, deskew at code
    k["dsk"], for each dqs_delay code of dlys: one transient, one BL16 read for each code, the code set in
    the gap before its read while the gate is closed.

    clk_e rises on the delayed strobe's falling edges (f1, f2, ... f11), clk_o on its rising edges (r1 ...
    r11); bit 0 is taken on f2, launched one UI before it, and odd bit m on the rising edge launched one
    UI before it. The delay is averaged over the edges that take the data's bits.
    """
    sched = st.make_schedule([0] * len(dlys), [12], t_first=4e-9)
    src = st.sources(sched, c.vdd, "s")
    keep = "\n".join(l for l in src.splitlines() if not l.startswith(("Vs_dq ", "Vs_dqen ")))
    bits = [st.Pwl() for _ in range(7)]
    for b, dly in zip(sched.bursts, dlys):
        for i in range(7):
            bits[i].go(b.t_gate - 1e-9, c.vdd if (dly >> i) & 1 else 0.0, 50e-12)
    codes = "".join(bits[i].line(f"Vdly{i}", f"dly{i}") for i in range(7))
    body = strobe_text(c, k) + keep + "\n" + codes + f"""
.control
save v(ck_e) v(ck_o)
tran 5p {sched.t_stop:.4e} 0 20p
write {c.path('lane_strobe.raw')}
.endc
"""
    beh = f"beh_dly_td={100 + 6 * dlys[0]}p beh_dsk_td={60 + 8 * k['dsk']}p"
    c.run("lane_strobe", c.deck("strobe path delay at dqs_delay codes " + " ".join(map(str, dlys)), body,
                                params=beh))
    r = read_raw(c.path("lane_strobe.raw"))
    t = r["time"]
    ce = crossings(t, r["v(ck_e)"], c.vdd / 2)
    co = crossings(t, r["v(ck_o)"], c.vdd / 2)
    res = {}
    for j, (b, dly) in enumerate(zip(sched.bursts, dlys)):
        lo = b.t_gate
        hi = sched.bursts[j + 1].t_gate if j + 1 < len(dlys) else t[-1] + 1
        e = ce[(ce >= lo) & (ce < hi)]
        o = co[(co >= lo) & (co < hi)]
        n = len(b.bits)
        if len(e) != n // 2 + 3 or len(o) != n // 2 + 3:
            # a code that loses or adds an edge is a finding, printed; the codes are chosen among the others
            print(f"# strobe path at dqs_delay {dly}, deskew {k['dsk']}: {len(e)} clk_e and {len(o)} clk_o "
                  f"edges where {n // 2 + 3} were sent", flush=True)
            continue
        launch_e = b.r3 + np.arange(-1, n - 1, 2) * UI  # falling edges f2 .. f9, one UI before the even bits
        launch_o = b.r3 + np.arange(0, n, 2) * UI       # rising edges r3 .. r10, one UI before the odd bits
        res[dly] = (float(np.mean(e[1:1 + n // 2] - launch_e)), float(np.mean(o[2:2 + n // 2] - launch_o)))
    return res


def measure_deskew(c):
    """Delay of this bit's deskew at every code, less that at code 32 (one transient): from clk_in's falling
    edge to the rise of its complement output, which is the samplers' clk_e (cells/dq_bit.sp).

    The code steps once every two clock periods, while the clock is low; both outputs carry the lane's
    loads (a latch's clock, about 65 fF, and the 2:8's inputs).
    """
    if "deskew" in c.behavioural:
        return np.array([8e-12 * (code - 32) for code in range(64)])
    t0, per = 1e-9, 2 * UI
    seg = 2 * per
    bits = [st.Pwl() for _ in range(6)]
    for code in range(64):
        for b in range(6):
            bits[5 - b].go(t0 + code * seg - 0.3e-9, c.vdd if (code >> b) & 1 else 0.0, 20e-12)
    t_stop = t0 + 64 * seg + 0.5e-9
    body = "".join(bits[5 - b].line(f"Vk{b}", f"k{b}") for b in range(6)) + f"""
Vdd vdd 0 {{vdd}}
Vck ck 0 PULSE(0 {c.vdd} {t0} 40p 40p {UI - 40e-12:.4e} {per:.4e})
xd ck k5 k4 k3 k2 k1 k0 clk_e clk_o vdd 0 deskew
Ce clk_e 0 70f
Co clk_o 0 70f
.control
save v(ck) v(clk_o)
tran 5p {t_stop:.4e} 0 10p
write {c.path('lane_deskew.raw')}
.endc
"""
    c.run("lane_deskew", c.deck("deskew delay at every code", body, levels=False))
    r = read_raw(c.path("lane_deskew.raw"))
    t = r["time"]
    co = crossings(t, r["v(clk_o)"], c.vdd / 2)
    d = []
    for code in range(64):
        tin = t0 + code * seg + per + UI              # the segment's second falling edge
        after = co[co > tin]
        if not len(after):
            raise SimError(f"deskew: no complement edge at code {code}")
        d.append(after[0] - tin)
    d = np.array(d)
    return d - d[32]


def beh_params(dly, dsk):
    """Delays of the stand-ins of dqs_delay and deskew (used only when they are behavioural; the deskew's
    matches measure_deskew's line for a stand-in)."""
    return f"beh_dly_td={100 + 6 * dly}p beh_dsk_td={60 + 8 * dsk}p"


# ---------------------------------------------------------------------------------------------------------
# 6. the lane
# ---------------------------------------------------------------------------------------------------------

def segments(sched, n):
    """The schedule's bursts in n consecutive groups, each moved to start 12 ns into a run of its own."""
    import copy
    per = -(-len(sched.bursts) // n)
    out = []
    for i in range(0, len(sched.bursts), per):
        group = [copy.copy(b) for b in sched.bursts[i:i + per]]
        dt = group[0].t0 - 12e-9
        for b in group:
            b.t0 -= dt
            b.t_gate -= dt
            b.t_end -= dt
        out.append(st.Schedule(bursts=group, t_stop=group[-1].t_end + 6e-9))
    return out


def run_lane(c, k, parts):
    """The whole lane, one transient for each part of the schedule, JOBS at a time; returns their raws."""
    probes = ("v(xlane.xdq.ap) v(xlane.xdq.an) v(xlane.xdq.xdfe.vfp) v(xlane.xdq.xdfe.vfn) "
              "v(xlane.xdq.clk_e) v(xlane.xdq.clk_o) v(wr) " + " ".join(f"v(q{i})" for i in range(8)) +
              " i(vdd_dq) i(vdd_dqs) i(vdd_byte) i(vddq_ref)")
    jobs = []
    for j, part in enumerate(parts):
        body = lane_text(c, k) + st.sources(part, c.vdd, "lane") + f"""
.control
save {probes}
tran 5p {part.t_stop:.4e} 0 20p
write {c.path(f'lane_run{j}.raw')}
.endc
"""
        jobs.append((f"lane_run{j}", c.deck(f"the lane: PRBS7 in read bursts, part {j + 1} of {len(parts)}", body,
                                            params=beh_params(k["dly"], k["dsk"])), ()))
    c.run_many(jobs, JOBS)
    return [read_raw(c.path(f"lane_run{j}.raw")) for j in range(len(parts))]


def check(c, r, sched):
    """Aligned word compare on wr, eye height at the sampling instants, energy over the data."""
    t = r["time"]
    half = c.vdd / 2
    wr_rise = crossings(t, r["v(wr)"], half)
    wr_fall = crossings(t, r["v(wr)"], half, rising=False)
    words = []
    for tr in wr_rise:
        after = wr_fall[wr_fall > tr]
        tm = (tr + after[0]) / 2 if len(after) else tr + 100e-12
        words.append((tm, [int(np.interp(tm, t, r[f"v(q{i})"]) > half) for i in range(7, -1, -1)]))
    errors = 0
    bits = 0
    diff = r["v(xlane.xdq.ap)"] - r["v(xlane.xdq.an)"]
    vf = r["v(xlane.xdq.xdfe.vfp)"] - r["v(xlane.xdq.xdfe.vfn)"]
    ce = crossings(t, r["v(xlane.xdq.clk_e)"], half)
    co = crossings(t, r["v(xlane.xdq.clk_o)"], half)
    ones, zeros = [], []
    lost_edges = 0
    placed = []              # the strobe path's delay in the lane: f2 .. f9 to the samplers' clk_e
    bursts = sched.bursts
    for j, b in enumerate(bursts):
        lo = b.t0
        hi = bursts[j + 1].t0 if j + 1 < len(bursts) else t[-1] + 1
        got = [w for tm, w in words if lo <= tm < hi]
        want = b.words
        bits += len(b.bits)
        for i, wv in enumerate(want):
            if i < len(got):
                errors += sum(x != y for x, y in zip(wv, got[i]))
            else:
                errors += 8
        errors += 8 * max(0, len(got) - len(want))
        # sampling instants: clk_e (f1, then f2 .. for the even data bits), clk_o (r1 r2, then r3 .. for the
        # odd data bits)
        e = ce[(ce >= lo) & (ce < hi)]
        o = co[(co >= lo) & (co < hi)]
        n = len(b.bits)
        if len(e) < 1 + n // 2 or len(o) < 2 + n // 2:
            lost_edges += 1
            continue
        placed += list(e[1:1 + n // 2] - (b.r3 + np.arange(-1, n - 1, 2) * UI))
        for m in range(n):
            ts = e[1 + m // 2] if m % 2 == 0 else o[2 + m // 2]
            x = np.interp(ts, t, diff) - np.interp(ts, t, vf)
            (ones if b.bits[m] else zeros).append(x)
    # energy while each burst's data pass the samplers: from its first to past its last sampling instant
    p = c.vdd * (-r["i(vdd_dq)"] - r["i(vdd_dqs)"] - r["i(vdd_byte)"]) + c.vddq * (-r["i(vddq_ref)"])
    energy = 0.0
    nb = 0
    for j, b in enumerate(bursts):
        lo = b.t0
        hi = bursts[j + 1].t0 if j + 1 < len(bursts) else t[-1] + 1
        e = ce[(ce >= lo) & (ce < hi)]
        if len(e) < 2:
            continue
        t_a = e[1] - UI / 2
        t_b = t_a + len(b.bits) * UI
        sel = (t >= t_a) & (t <= t_b)
        ts_, ps_ = t[sel], p[sel]
        energy += float(np.sum((ps_[1:] + ps_[:-1]) / 2 * np.diff(ts_)))
        nb += len(b.bits)
    return dict(errors=errors, bits=bits, ones=ones, zeros=zeros, words=len(words), lost_edges=lost_edges,
                energy=energy, energy_bits=nb, placed=placed)


def combine(results):
    """The parts' checks as one: counts and energy add, the eye is taken over every compared bit."""
    tot = {key: sum(r[key] for r in results) for key in ("errors", "bits", "words", "lost_edges", "energy",
                                                          "energy_bits")}
    ones = [x for r in results for x in r["ones"]]
    zeros = [x for r in results for x in r["zeros"]]
    tot["eye"] = (min(ones) - max(zeros)) if ones and zeros else float("nan")
    tot["centre"] = (min(ones) + max(zeros)) / 2 if ones and zeros else float("nan")
    tot["energy"] = tot["energy"] / tot["energy_bits"] if tot["energy_bits"] else float("nan")
    placed = [x for r in results for x in r["placed"]]
    tot["placed"] = float(np.mean(placed)) if placed else float("nan")
    return tot


# ---------------------------------------------------------------------------------------------------------

def main():
    try:
        c = Corner()
    except SimError as e:
        print(f"lane: {e}", file=sys.stderr)
        return 2
    print(f"# lane at {c.name}: vdd {c.vdd} V, vddq {c.vddq} V, {c.temp} C", flush=True)
    if c.behavioural:
        print("# behavioural stand-ins in this run: " + ", ".join(c.behavioural), flush=True)
        out("behavioural_blocks", len(c.behavioural), "{:d}")
    try:
        k = default_codes()
        v_hi, v_lo = measure_levels(c)
        vref = measure_vref(c)
        k["vref"] = int(np.argmin(np.abs(vref - (v_hi + v_lo) / 2)))
        out("dq_high_mv", v_hi * 1e3)
        out("dq_low_mv", v_lo * 1e3)
        out("vref_code", k["vref"], "{:d}")
        out("vref_mv", vref[k["vref"]] * 1e3)

        t, p, base, vcm = measure_pulse(c, k)
        out("amp_vcm_v", vcm)
        out("pulse_peak_mv", float(np.max(p)) * 1e3)

        # the measurements below are independent: run side by side, COIR_LANE_JOBS ngspice runs at a time
        from concurrent.futures import ThreadPoolExecutor
        sched = st.make_schedule(([0] * 7 + [1] + [0] * 7)[:NBURSTS], [14, 16, 18])
        dlys = (0, 32, 64, 96, 127)
        with ThreadPoolExecutor(max_workers=5) as pool:
            f_ap = pool.submit(measure_aperture, c, vcm)
            f_fb = pool.submit(measure_dfe, c, vcm)
            f_pat = pool.submit(measure_pattern, c, k, sched)
            f_dsk = pool.submit(measure_deskew, c)
            f_sd = pool.submit(measure_strobe, c, dict(k, dsk=32), dlys)
            aperture, _ = f_ap.result()
            fb = f_fb.result()
            tp, yp = f_pat.result()
            dsk_curve = f_dsk.result()
            sd = f_sd.result()
        out("aperture_ps", aperture * 1e12)
        for tau in range(8):
            out(f"dfe_rho_t{tau}", fb[(tau, 4)]["rho"])
        for wt in range(8):
            out(f"dfe_w_mv_w{wt}", fb[(4, wt)]["w"] * 1e3)
        bad = [f"tau {a} wt {b}" for (a, b), v in fb.items() if not v["ok"]]
        if bad:
            print("# the DFE bench decided other than it was driven at: " + ", ".join(bad), flush=True)
        margin, ts, (k["tau"], k["wt"]) = choose(t, p, tp, yp, dfe_table(fb), sched)
        out("pattern_margin_mv", margin * 1e3)
        out("t_sample_ps", ts * 1e12)
        out("tau_code", k["tau"], "{:d}")
        out("wt_code", k["wt"], "{:d}")

        out("dsk_range_ps", (dsk_curve[63] - dsk_curve[0]) * 1e12)
        out("strobe_codes_lost", len(dlys) - len(sd), "{:d}")
        if len(sd) < 2:
            raise SimError("the strobe path lost edges at all but %d of the dqs_delay codes measured" % len(sd))
        dl = np.array(sorted(sd))
        de = np.array([sd[d][0] for d in dl])
        out("strobe_delay_min_ps", de[0] * 1e12)
        out("strobe_delay_max_ps", de[-1] * 1e12)
        out("dly_step_ps", float(np.mean(np.diff(de) / np.diff(dl))) * 1e12)
        fine = np.interp(np.arange(dl[0], dl[-1] + 1), dl, de)
        # the edge sent one UI before the bit, its clock leading the sampling instant by the aperture
        t_clk = ts - aperture + UI
        k["dly"] = int(dl[0] + np.argmin(np.abs(fine - t_clk)))
        rest = t_clk - fine[k["dly"] - dl[0]]
        k["dsk"] = int(np.argmin(np.abs(dsk_curve - rest)))
        out("dly_code", k["dly"], "{:d}")
        out("dsk_code", k["dsk"], "{:d}")
        mid = dl[len(dl) // 2]
        out("strobe_spacing_err_ps", (sd[mid][1] - sd[mid][0]) * 1e12)
        out("strobe_delay_target_ps", t_clk * 1e12)

        parts = segments(sched, JOBS)
        raws = run_lane(c, k, parts)
        res = combine([check(c, r, part) for r, part in zip(raws, parts)])
    except SimError as e:
        print(f"lane: a simulation did not run: {e}", file=sys.stderr, flush=True)
        return 1
    out("strobe_delay_lane_ps", res["placed"] * 1e12)
    out("words_read", res["words"], "{:d}")
    out("bursts_missing_edges", res["lost_edges"], "{:d}")
    out("errors", res["errors"], "{:d}")
    out("bits", res["bits"], "{:d}")
    out("eye_height_mv", res["eye"] * 1e3)
    out("eye_centre_mv", res["centre"] * 1e3)
    out("energy_pj_per_bit", res["energy"] * 1e12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
