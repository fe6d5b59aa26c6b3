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
  5. strobe   the strobe path's delay, DRAM edge to clk_e at the samplers, for dqs_delay and deskew codes;
              dqs_delay and deskew are set so the strobe lands on the chosen sampling instant.
  6. lane     the whole lane with those codes: PRBS7 in read bursts with gaps, preambles and postambles
              (benches/fixtures/stimulus.py), the gate opened on the word clock's grid, the other seven
              bits' amplifier inputs switching on VREF with this one (R12).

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
    pad, amplifier, the samplers as its load (unclocked, both precharging), the other seven amplifiers."""
    return f"""
* ---- Force: supplies
Vdd_dq vdd_dq 0 {{vdd}}
Vdd_byte vdd_byte 0 {{vdd}}
Vddq_ref vddq_ref 0 {{vddq}}
Vddq_drv vddq_drv 0 {{vddq}}
Vdd_oth vdd_oth 0 {{vdd}}
Vck0 ck0 0 0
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
xdfe ap an ck0 ck0 fb_en de do tau2 tau1 tau0 wt2 wt1 wt0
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
tran 2p 16n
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

def measure_dfe(c, vcm):
    """w and rho of the feedback for each tau code (wt 4) and each wt code (tau 4).

    The pair decides 0s for 24 UI, one 1, then 0s (input +-400 mV, beyond any feedback, through 2 kohm
    each, about the amplifier's output resistance). v_F is read just before each decision; its deviation
    from the long-zero level after the 1 is 2w, then 2w rho, 2w rho^2: rho is the least-squares slope of
    log(deviation) over the first four.
    """
    n0, n_after = 24, 6
    bits = [0] * n0 + [1] + [0] * n_after
    t_start = 2e-9
    din = st.Pwl(-0.15)
    for i, b in enumerate(bits):
        din.go(t_start + i * UI - UI / 2, 0.4 if b else -0.4, 40e-12)
    clk_e = f"PULSE(0 {c.vdd} {t_start} 40p 40p {UI - 40e-12:.4e} {2 * UI:.4e})"
    clk_o = f"PULSE(0 {c.vdd} {t_start + UI:.4e} 40p 40p {UI - 40e-12:.4e} {2 * UI:.4e})"
    t_stop = t_start + (len(bits) + 1) * UI
    runs = [(tau, 4) for tau in range(8)] + [(4, wt) for wt in range(8) if wt != 4]
    res = {}
    for tau, wt in runs:
        body = din.line("Vd", "vd") + f"""
Vcm cmn 0 {vcm}
Ep inp_s cmn vd 0 0.5
En inn_s cmn vd 0 -0.5
Rp inp_s inp 2k
Rn inn_s inn 2k
Vce clk_e 0 {clk_e}
Vco clk_o 0 {clk_o}
Vdd vdd 0 {{vdd}}
Vfb fb_en 0 {c.vdd}
{code_sources("tau", 3, tau, c.vdd)}{code_sources("wt", 3, wt, c.vdd)}{code_sources("te", 6, 0, c.vdd)}{code_sources("to", 6, 0, c.vdd)}
xd inp inn clk_e clk_o fb_en de do tau2 tau1 tau0 wt2 wt1 wt0 te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0 vdd 0 dfe
Cde de 0 5f
Cdo do 0 5f
.control
save v(xd.vfp) v(xd.vfn) v(clk_e) v(clk_o) v(de) v(do)
tran 2p {t_stop:.4e}
linearize
write {c.path('lane_dfe.raw')}
.endc
"""
        c.run(f"lane_dfe_t{tau}_w{wt}", c.deck(f"DFE feedback, tau {tau}, wt {wt}", body, levels=False))
        r = read_raw(c.path("lane_dfe.raw"))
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
        de = r["v(de)"]
        dq = r["v(do)"]
        got = []
        for i, x in enumerate(te):
            wave = de if i % 2 == 0 else dq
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
tran 5p {sched.t_stop:.4e}
linearize
write {c.path('lane_pattern.raw')}
.endc
"""
    c.run("lane_pattern", c.deck("the amplifier's output for the lane's DQ bursts", body))
    r = read_raw(c.path("lane_pattern.raw"))
    return r["time"], r["v(ap)"] - r["v(an)"]


def pattern_y(tp, yp, ts, sched):
    """The amplifier's output at every decision of the lane's bursts if each is sampled ts after its launch.

    Returns, a burst at a time, the preamble's four decisions (zeros: DQ undriven) and the data's, with the
    bits and the time of the first.
    """
    out = []
    for b in sched.bursts:
        bits = [0, 0, 0, 0] + list(b.bits)
        tn = b.r3 + (np.arange(len(bits)) - 4) * UI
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
            if n >= 4:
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

def measure_strobe(c, k, points):
    """Delay from the DRAM's strobe edges to clk_e rising and clk_o rising at the samplers, for code pairs."""
    sched = st.make_schedule([0], [14], t_first=4e-9)
    b = sched.bursts[0]
    src = st.sources(sched, c.vdd, "s")
    res = {}
    for dly, dsk in points:
        kk = dict(k, dly=dly, dsk=dsk)
        body = lane_text(c, kk, others=False) + src + f"""
.control
save v(xlane.xdq.clk_e) v(xlane.xdq.clk_o)
tran 5p {sched.t_stop:.4e}
linearize
write {c.path('lane_strobe.raw')}
.endc
"""
        c.run(f"lane_strobe_{dly}_{dsk}", c.deck(f"strobe delay, dqs_delay {dly}, deskew {dsk}", body,
                                                   params=beh_params(dly, dsk)))
        r = read_raw(c.path("lane_strobe.raw"))
        t = r["time"]
        n = len(b.bits)
        ce = crossings(t, r["v(xlane.xdq.clk_e)"], c.vdd / 2)
        co = crossings(t, r["v(xlane.xdq.clk_o)"], c.vdd / 2)
        launch_e = b.r3 + np.arange(0, n, 2) * UI       # strobe rising edges of the data
        launch_o = b.r3 + np.arange(1, n, 2) * UI
        if len(ce) != n // 2 + 3 or len(co) != n // 2 + 3:
            raise SimError(f"strobe path at dqs_delay {dly}, deskew {dsk}: {len(ce)} clk_e and {len(co)} "
                           f"clk_o edges where {n // 2 + 3} were sent")
        d_e = np.mean(ce[2:2 + n // 2] - launch_e)
        d_o = np.mean(co[2:2 + n // 2] - launch_o)
        res[(dly, dsk)] = (d_e, d_o)
    return res


def beh_params(dly, dsk):
    """Delays of the stand-ins of dqs_delay and deskew (used only when they are behavioural)."""
    return f"beh_dly_td={100 + 6 * dly}p beh_dsk_td={60 + 8 * dsk}p"


# ---------------------------------------------------------------------------------------------------------
# 6. the lane
# ---------------------------------------------------------------------------------------------------------

def run_lane(c, k, sched):
    src = st.sources(sched, c.vdd, "lane")
    probes = ("v(xlane.xdq.ap) v(xlane.xdq.an) v(xlane.xdq.xdfe.vfp) v(xlane.xdq.xdfe.vfn) "
              "v(xlane.xdq.clk_e) v(xlane.xdq.clk_o) v(wr) " + " ".join(f"v(q{i})" for i in range(8)) +
              " i(vdd_dq) i(vdd_dqs) i(vdd_byte) i(vddq_ref)")
    body = lane_text(c, k) + src + f"""
.control
save {probes}
tran 5p {sched.t_stop:.4e}
write {c.path('lane_run.raw')}
.endc
"""
    c.run("lane_run", c.deck("the lane: PRBS7 in read bursts", body, params=beh_params(k["dly"], k["dsk"])))
    return read_raw(c.path("lane_run.raw"))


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
        # sampling instants: clk_e edges R1 R2 (preamble) then the even data bits; clk_o likewise
        e = ce[(ce >= lo) & (ce < hi)]
        o = co[(co >= lo) & (co < hi)]
        n = len(b.bits)
        if len(e) < 2 + n // 2 or len(o) < 2 + n // 2:
            lost_edges += 1
            continue
        for m in range(n):
            ts = e[2 + m // 2] if m % 2 == 0 else o[2 + m // 2]
            x = np.interp(ts, t, diff) - np.interp(ts, t, vf)
            (ones if b.bits[m] else zeros).append(x)
    eye = (min(ones) - max(zeros)) if ones and zeros else float("nan")
    centre = (min(ones) + max(zeros)) / 2 if ones and zeros else float("nan")
    # energy while each burst's data pass the samplers: from its first to past its last sampling instant
    p = c.vdd * (-r["i(vdd_dq)"] - r["i(vdd_dqs)"] - r["i(vdd_byte)"]) + c.vddq * (-r["i(vddq_ref)"])
    energy = 0.0
    nb = 0
    for j, b in enumerate(bursts):
        lo = b.t0
        hi = bursts[j + 1].t0 if j + 1 < len(bursts) else t[-1] + 1
        e = ce[(ce >= lo) & (ce < hi)]
        if len(e) < 3:
            continue
        t_a = e[2] - UI / 2
        t_b = t_a + len(b.bits) * UI
        sel = (t >= t_a) & (t <= t_b)
        ts_, ps_ = t[sel], p[sel]
        energy += float(np.sum((ps_[1:] + ps_[:-1]) / 2 * np.diff(ts_)))
        nb += len(b.bits)
    return dict(errors=errors, bits=bits, eye=eye, centre=centre, words=len(words), lost_edges=lost_edges,
                energy=energy / nb if nb else float("nan"))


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

        fb = measure_dfe(c, vcm)
        for tau in range(8):
            out(f"dfe_rho_t{tau}", fb[(tau, 4)]["rho"])
        for wt in range(8):
            out(f"dfe_w_mv_w{wt}", fb[(4, wt)]["w"] * 1e3)
        bad = [f"tau {a} wt {b}" for (a, b), v in fb.items() if not v["ok"]]
        if bad:
            print("# the DFE bench decided other than it was driven at: " + ", ".join(bad), flush=True)
        sched = st.make_schedule(([0] * 7 + [1] + [0] * 7)[:NBURSTS], [14, 16, 18])
        tp, yp = measure_pattern(c, k, sched)
        margin, ts, (k["tau"], k["wt"]) = choose(t, p, tp, yp, dfe_table(fb), sched)
        out("pattern_margin_mv", margin * 1e3)
        out("t_sample_ps", ts * 1e12)
        out("tau_code", k["tau"], "{:d}")
        out("wt_code", k["wt"], "{:d}")

        pts = [(d, 32) for d in (0, 64, 127)] + [(64, 0), (64, 63)]
        sd = measure_strobe(c, k, pts)
        dl = np.array([0, 64, 127])
        de = np.array([sd[(d, 32)][0] for d in dl])
        per_dsk = (sd[(64, 63)][0] - sd[(64, 0)][0]) / 63
        out("strobe_delay_min_ps", de[0] * 1e12)
        out("strobe_delay_max_ps", de[-1] * 1e12)
        out("dly_step_ps", float(np.mean(np.diff(de) / np.diff(dl))) * 1e12)
        out("dsk_step_ps", per_dsk * 1e12)
        fine = np.interp(np.arange(128), dl, de)
        k["dly"] = int(np.argmin(np.abs(fine - ts)))
        rest = ts - fine[k["dly"]]
        k["dsk"] = int(np.clip(round(32 + rest / per_dsk), 0, 63)) if per_dsk > 0 else 32
        out("dly_code", k["dly"], "{:d}")
        out("dsk_code", k["dsk"], "{:d}")
        out("strobe_spacing_err_ps", (sd[(64, 32)][1] - sd[(64, 32)][0]) * 1e12)

        r = run_lane(c, k, sched)
        res = check(c, r, sched)
    except SimError as e:
        print(f"lane: a simulation did not run: {e}", file=sys.stderr, flush=True)
        return 1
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
