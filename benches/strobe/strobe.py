#!/usr/bin/env python3
"""The bench `strobe`: the strobe path's reach against its target, and its supply step (the lane review's
L3 and L4).

Run by signoff once a corner (`make` here, or `signoff sim signoff/coir.toml strobe --corner tt`, and
`--at temp=-40,25,105` for the drift). Everything is in transistors but the far end and the channel (bench
fixtures, benches/fixtures):

  Strobe path   far-end drivers and channels of DQS_t and DQS_c, the strobe pads (pad_rx), dqs_rx, dqs_gate,
                dqs_delay, clk_div (cells/dqs_path.sp) with rx_bias, the lane's load on clk_out and sclk, and
                one bit's deskew at code 32 with its real loads: a dfe's two clocks and a deser2to8's, wired
                as cells/dq_bit.sp wires them (the samplers' clk_e is deskew's complement output). One BL16
                read for each dqs_delay code, the code set in the gap while the gate is closed.
                Delay: from the DRAM's strobe edges to clk_e rising at the dfe, for the edges that take the
                data's even bits (f2 .. f9), averaged (as benches/lane/lane.py measures it).
  DQ path       far-end driver and channel of DQ, the pad, rx_amp with the dfe as its load (clocks held),
                the VREF ladder (code 25), rx_bias: one read with plateaus of 16 1s and 0s, then runs of
                eight. Delay: from each DQ step at the DRAM to the amplifier's differential output crossing
                the middle of its two levels, averaged over the four steps after runs of eight (the eye's
                crossing); the eye's centre is half a UI later.
  Aperture      the samplers' aperture, measured as the lane measures it (benches/lane/lane.py,
                measure_aperture: the clk_e latch alone from a stiff source).

Target: each bit is taken by a strobe edge sent m UI before it (docs/interfaces.md, "Clocks and framing";
the lane review's L3: training picks m, with a bit and word slip in the logic), so the strobe path must
take  target(m) = DQ centre + m UI - aperture.  For each m the slack at the ends of dqs_delay's range is
    slack_lo = target(m) - drift_lo - delay(code 0)      slack_hi = delay(code 127) - target(m) - drift_hi
with the drift from 25 C codes over -40..105 C taken as 40 ps each way (80 ps: 0.5 ps/K over 145 K plus
margin, architecture.md R9). The chosen m is the one with the larger least slack; reach_ok = 1 when both
slacks are >= 0 (the target and the drift fit inside with one UI of edge choice).

Supply step (L4): the strobe path less the DQ path at dqs_delay 64, deskew 32, with every supply of both
paths (and the codes' and enables' levels) 5% above and below the corner's vdd; VDDQ (the far end's) is not
stepped.

Prints (name = number, at the corner and temperature of the run):
  strobe_delay_min_ps, strobe_delay_mid_ps, strobe_delay_max_ps   path delay at dqs_delay 0, 64, 127
  dly_reach_ps        max less min
  strobe_edges_lost   reads (of the three codes' and the two supply runs') that lost or added a clk_e edge
  dq_cross_ps, dq_cross_spread_ps, dq_centre_ps, aperture_ps
  dq_pulse_peak_ps    the single-bit pulse's peak at the amplifier (the lane chooses its sampling instant
                      within 0.4 UI of it), a cross-check of dq_centre_ps
  target_ps           target(m) for the chosen m;  edge_ui  m
  slack_lo_ps, slack_hi_ps, reach_ok
  strobe_step_up_ps, strobe_step_down_ps, dq_step_up_ps, dq_step_down_ps
  supply_step_up_ps, supply_step_down_ps       (strobe less DQ) at +5% and -5%, less at nominal
  supply_budget_ok    1 when both are within the timing budget's 20 ps (architecture.md)
It exits non-zero when a simulation did not run. A strobe edge lost or added at an end of dqs_delay's range
is a result of the circuit, not a failed run: it prints strobe_edges_lost and reach_ok = 0 (the row
review_l3_reach then fails) and leaves out the reach figures it cannot measure.
"""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "lane"))
sys.path.insert(0, os.path.join(HERE, "..", "fixtures"))
os.environ.setdefault("COIR_LANE_JOBS", "2")       # at most two ngspice processes, one thread each

import lane as L                                    # noqa: E402
from spice import Corner, SimError, read_raw, crossings   # noqa: E402
import stimulus as st                               # noqa: E402

UI = st.UI
DRIFT = 40e-12          # s, each way: 80 ps over -40..105 C from 25 C codes
BUDGET = 20e-12         # s, the timing budget's item for a 5% supply step (architecture.md)
DSK = 32                # deskew code: the middle, as the lane holds it for the byte's centring
CODES = (0, 64, 127)    # dqs_delay codes of the nominal run
# the reads of a strobe run: gate_en and rst 1.6 ns before t0 (make_schedule's first draw is 1.59 ns), 6 ns
# from one read's end to the next t0. The gate closes 2 ns after a read's end and the next code comes 1.4 ns
# later, 1 ns before gate_en (the last strobe edge long through dqs_delay); rst stays high 1.9 ns (the lane's
# schedules go down to 0.6 ns). make_schedule's own leads (0.3..9.9 ns, the gate's early opening) and 12 ns
# gaps cost 12 ns more of the three-code run, and nothing read here depends on how early the gate opens.
GATE_LEAD = 1.6e-9
GAP_NS = 6
STEP_CODE = 64          # dqs_delay code of the supply runs
# COIR_STROBE_SUPPLY=0 leaves the four supply runs out (for hand-run drift sweeps with --at temp=...; the
# sign-off's run always makes them)
SUPPLY = os.environ.get("COIR_STROBE_SUPPLY", "1") != "0"


def out(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def levels(prefix, width, value):
    """One source a bit, MSB first, at the stepped supply's level."""
    return "".join(f"V{prefix}{b} {prefix}{b} 0 {{vdd*ks*{(value >> b) & 1}}}\n" for b in range(width - 1, -1, -1))


# ---------------------------------------------------------------------------------------------------------
# Strobe path
# ---------------------------------------------------------------------------------------------------------

def strobe_text():
    """Far end, channels and the strobe path to one bit's samplers and 2:8, supplies at vdd x ks."""
    return f"""
* ---- Force: supplies (ks: the supply step), far end (bench fixtures)
Vdd_dqs vdd_dqs 0 {{vdd*ks}}
Vdd_byte vdd_byte 0 {{vdd*ks}}
Vdd_dq vdd_dq 0 {{vdd*ks}}
Vddq_drv vddq_drv 0 {{vddq}}
xdrv_t dqst_far dqs_t_data dqs_en vddq_drv drv_far
xch_t dqst_far dqs_t_pad channel
xdrv_c dqsc_far dqs_c_data dqs_en vddq_drv drv_far
xch_c dqsc_far dqs_c_pad channel
* ---- Codes and enables
{levels("dsk", 6, DSK)}Vodt odt_en 0 {{vdd*ks}}
Ven en 0 {{vdd*ks}}
Vfb fb_en 0 0
{levels("tau", 3, 0)}{levels("wt", 3, 0)}{levels("te", 6, 0)}{levels("to", 6, 0)}
* ---- DUT: the strobe path of the lane (cells/lane.sp, cells/dqs_path.sp), with its bias
xbias ibias_amp ibias_dqs ibias_dly en vdd_byte 0 rx_bias
Ramp ibias_amp 0 25k
xdqs dqs_t_pad dqs_c_pad ibias_dqs ibias_dly gate_en rst bl5 bl4 bl3 bl2 bl1 bl0
+ dly6 dly5 dly4 dly3 dly2 dly1 dly0 odt_en en clk_out sclk vdd_dqs 0 dqs_path
* the other seven bits' deskew inputs and the clock spine, the other seven 2:8s on sclk (cells/lane.sp)
Ccko clk_out 0 190f
Cskl sclk 0 160f
* ---- DUT: one bit's deskew with its real loads, wired as cells/dq_bit.sp: deskew's clk_o output is the
* samplers' clk_e (it rises on the delayed strobe's falling edge), its clk_e output their clk_o
xdsk clk_out dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 ck_o ck_e vdd_dq 0 deskew
* the dfe's inputs held 50 mV apart about the amplifier's common mode (its clocks' load is what counts)
Vinp inp 0 {{0.78 + 0.025}}
Vinn inn 0 {{0.78 - 0.025}}
xdfe inp inn ck_e ck_o fb_en 0 de do tau2 tau1 tau0 wt2 wt1 wt0
+ te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0 vdd_dq 0 dfe
* the 2:8 takes the logic's rst, as cells/dq_bit.sp wires it (its clocks' load is what counts here)
xdes de do ck_e ck_o rst q7 q6 q5 q4 q3 q2 q1 q0 wr vdd_dq 0 deser2to8
"""


def strobe_run(c, name, codes, ks):
    """One transient: a BL16 read for each dqs_delay code; returns the delay (DRAM edge to clk_e rising at
    the dfe) for each code, or None for a code whose read lost or added an edge."""
    sched = st.make_schedule([0] * len(codes), [GAP_NS], t_first=4e-9)
    for b in sched.bursts:
        b.t_gate = b.t0 - GATE_LEAD
    src = st.sources(sched, c.vdd * ks, "s")
    keep = "\n".join(l for l in src.splitlines() if not l.startswith(("Vs_dq ", "Vs_dqen ")))
    bits = [st.Pwl() for _ in range(7)]
    for b, dly in zip(sched.bursts, codes):
        for i in range(7):
            bits[i].go(b.t_gate - 1e-9, c.vdd * ks if (dly >> i) & 1 else 0.0, 50e-12)
    code_src = "".join(bits[i].line(f"Vdly{i}", f"dly{i}") for i in range(7))
    raw = c.path(name + ".raw")
    body = f".param ks={ks}\n" + strobe_text() + keep + "\n" + code_src + f"""
.control
save v(ck_e) v(ck_o)
tran 5p {sched.t_stop:.4e} 0 20p
write {raw}
.endc
"""
    c.run(name, c.deck(f"strobe path at dqs_delay codes {' '.join(map(str, codes))}, supply x {ks}", body))
    r = read_raw(raw)
    t = r["time"]
    half = c.vdd * ks / 2
    ce = crossings(t, r["v(ck_e)"], half)
    co = crossings(t, r["v(ck_o)"], half)
    res = {}
    for j, (b, dly) in enumerate(zip(sched.bursts, codes)):
        lo = b.t_gate
        hi = sched.bursts[j + 1].t_gate if j + 1 < len(codes) else t[-1] + 1
        e = ce[(ce >= lo) & (ce < hi)]
        o = co[(co >= lo) & (co < hi)]
        n = len(b.bits)
        if len(e) != n // 2 + 3 or len(o) != n // 2 + 3:
            print(f"# strobe path at dqs_delay {dly}, supply x {ks}: {len(e)} clk_e and {len(o)} clk_o edges "
                  f"where {n // 2 + 3} were sent", flush=True)
            res[dly] = None
            continue
        launch_e = b.r3 + np.arange(-1, n - 1, 2) * UI     # f2 .. f9, one UI before the even bits
        res[dly] = float(np.mean(e[1:1 + n // 2] - launch_e))
    return res


# ---------------------------------------------------------------------------------------------------------
# DQ path
# ---------------------------------------------------------------------------------------------------------

def dq_text(vref_code):
    return f"""
* ---- Force: supplies (ks: the supply step), far end (bench fixture)
Vdd_dq vdd_dq 0 {{vdd*ks}}
Vdd_byte vdd_byte 0 {{vdd*ks}}
Vddq_ref vddq_ref 0 {{vddq}}
Vddq_drv vddq_drv 0 {{vddq}}
xdrv_dq dq_far dq_data dq_en vddq_drv drv_far
xch_dq dq_far dq_pad channel
* ---- Codes and enables; the samplers' clocks held as the idle strobe holds them
{levels("vref", 6, vref_code)}{levels("tau", 3, 0)}{levels("wt", 3, 0)}{levels("te", 6, 0)}{levels("to", 6, 0)}
Vodt odt_en 0 {{vdd*ks}}
Ven en 0 {{vdd*ks}}
Vcal cal 0 0
Vfb fb_en 0 0
Vck0 ck0 0 0
Vck1 ck1 0 {{vdd*ks}}
* ---- DUT: the DQ path of the lane (cells/dq_bit.sp) up to the samplers, with the VREF ladder and bias
xvref vddq_ref vref vref5 vref4 vref3 vref2 vref1 vref0 en 0 vref_ladder
xbias ibias_amp ibias_dqs ibias_dly en vdd_byte 0 rx_bias
Rdqs ibias_dqs 0 25k
Rdly ibias_dly 0 25k
xpad dq_pad dq odt_en vdd_dq 0 pad_rx
xamp dq vref ap an ibias_amp en cal vdd_dq 0 rx_amp
xdfe ap an ck1 ck0 fb_en cal de do tau2 tau1 tau0 wt2 wt1 wt0
+ te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0 vdd_dq 0 dfe
* wire load, as in cells/dq_bit.sp
Cwap ap 0 16f
Cwan an 0 16f
"""


# plateaus for the amplifier's two levels, then steps after runs of eight: the eye's crossings
DQ_BITS = [1] * 16 + [0] * 16 + [1] * 8 + [0] * 8 + [1] * 8 + [0] * 8
VREF_CODE = 25          # the ladder's code nearest the middle of the DQ levels at tt (the lane's choice)


def dq_run(c, name, ks):
    """One read of 64 bits on DQ: 16 1s and 16 0s give the amplifier's two differential levels, then runs
    of eight. The delay from each DRAM step to the amplifier's differential output crossing the middle of
    its two levels (the threshold that VREF at the middle of the DQ levels gives), averaged over the four
    steps after runs of eight, their spread, and the amplifier's common mode. The crossing is read at the
    middle of the amplifier's levels rather than at zero with VREF searched, so that no operating point is
    needed (at -40 C the front end's .op falls back to a slow transient). Through this channel an isolated
    bit need not cross before the DFE, so the steps after runs are the eye's crossings that the DFE
    restores; the eye's centre is half a UI after them."""
    sched = st.make_schedule([3], [12], t_first=4e-9)
    b = sched.bursts[0]
    b.bits = list(DQ_BITS)
    src = st.sources(sched, c.vdd * ks, "p")
    keep = "\n".join(l for l in src.splitlines() if l.startswith(("Vp_dq ", "Vp_dqen ")))
    raw = c.path(name + ".raw")
    body = f".param ks={ks}\n" + dq_text(VREF_CODE) + keep + f"""
.control
save v(ap) v(an)
tran 5p {sched.t_stop:.4e} 0 20p
write {raw}
.endc
"""
    c.run(name, c.deck(f"DQ path crossings, supply x {ks}", body))
    r = read_raw(raw)
    t = r["time"]
    v = r["v(ap)"] - r["v(an)"]
    hi = float(np.interp(b.r3 + 15.5 * UI, t, v))
    lo = float(np.interp(b.r3 + 31.5 * UI, t, v))
    mid = (hi + lo) / 2
    x_up = crossings(t, v, mid, rising=True)
    x_dn = crossings(t, v, mid, rising=False)
    delays = []
    for k in (32, 40, 48, 56):
        tl = b.r3 + k * UI
        xs = x_up if b.bits[k] else x_dn
        after = xs[(xs > tl) & (xs < tl + 8 * UI)]
        if len(after) != 1:
            raise SimError(f"{name}: the step at bit {k} crossed the middle {len(after)} times in the next 8 UI")
        delays.append(after[0] - tl)
    delays = np.array(delays)
    quiet = (t > b.t0 - 1e-9) & (t < b.t0)
    vcm = float(np.mean((r["v(ap)"][quiet] + r["v(an)"][quiet]) / 2))
    return float(np.mean(delays)), float(np.max(delays) - np.min(delays)), vcm


# ---------------------------------------------------------------------------------------------------------

def main():
    try:
        c = Corner()
    except SimError as e:
        print(f"strobe: {e}", file=sys.stderr)
        return 2
    print(f"# strobe path at {c.name}: vdd {c.vdd} V, vddq {c.vddq} V, {c.temp} C", flush=True)
    if c.behavioural:
        print("# behavioural stand-ins in this run: " + ", ".join(c.behavioural), flush=True)
        out("behavioural_blocks", len(c.behavioural), "{:d}")
    try:
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(max_workers=6) as pool:
            f_s0 = pool.submit(strobe_run, c, "strobe_nom", CODES, 1.0)
            f_q0 = pool.submit(dq_run, c, "dq_nom", 1.0)
            if SUPPLY:
                f_sp = pool.submit(strobe_run, c, "strobe_up", (STEP_CODE,), 1.05)
                f_sm = pool.submit(strobe_run, c, "strobe_dn", (STEP_CODE,), 0.95)
                f_qp = pool.submit(dq_run, c, "dq_up", 1.05)
                f_qm = pool.submit(dq_run, c, "dq_dn", 0.95)
            f_pk = pool.submit(L.measure_pulse, c, L.default_codes())
            q0, spread, vcm = f_q0.result()
            f_ap = pool.submit(L.measure_aperture, c, vcm)
            s0 = f_s0.result()
            sp, sm, qp, qm = {}, {}, None, None
            if SUPPLY:
                sp, sm = f_sp.result(), f_sm.result()
                qp, qm = f_qp.result()[0], f_qm.result()[0]
            aperture, _ = f_ap.result()
            tp, pp, _, _ = f_pk.result()
    except SimError as e:
        print(f"strobe: a simulation did not run: {e}", file=sys.stderr, flush=True)
        return 1
    print("# ngspice CPU s: " + ", ".join(f"{k} {v:.0f}" for k, v in sorted(c.cpu.items()))
          + f"; total {sum(c.cpu.values()):.0f}", flush=True)

    lost = sum(1 for d in list(s0.values()) + list(sp.values()) + list(sm.values()) if d is None)
    out("strobe_edges_lost", lost, "{:d}")
    out("dq_cross_ps", q0 * 1e12)
    out("dq_cross_spread_ps", spread * 1e12)
    centre = q0 + UI / 2
    out("dq_centre_ps", centre * 1e12)
    out("aperture_ps", aperture * 1e12)
    # a cross-check against the lane's way: the single-bit pulse's peak (benches/lane/lane.py, measure_pulse),
    # near which the lane chooses its sampling instant
    out("dq_pulse_peak_ps", float(tp[int(np.argmax(pp))]) * 1e12)
    ends_ok = s0[CODES[0]] is not None and s0[CODES[-1]] is not None
    if not ends_ok:
        print("# the strobe path lost or added an edge at an end of dqs_delay's range: no reach figures",
              flush=True)
        out("reach_ok", 0, "{:d}")
    else:
        d_min, d_max = s0[CODES[0]], s0[CODES[-1]]
        out("strobe_delay_min_ps", d_min * 1e12)
        out("strobe_delay_max_ps", d_max * 1e12)
        out("dly_reach_ps", (d_max - d_min) * 1e12)
    if s0[STEP_CODE] is not None:
        out("strobe_delay_mid_ps", s0[STEP_CODE] * 1e12)
    if ends_ok:
        best = None
        for m in range(0, 6):
            tgt = centre + m * UI - aperture
            lo = tgt - DRIFT - d_min
            hi = d_max - tgt - DRIFT
            if best is None or min(lo, hi) > min(best[2], best[3]):
                best = (m, tgt, lo, hi)
        m, tgt, lo, hi = best
        out("edge_ui", m, "{:d}")
        out("target_ps", tgt * 1e12)
        out("slack_lo_ps", lo * 1e12)
        out("slack_hi_ps", hi * 1e12)
        out("reach_ok", int(lo >= 0 and hi >= 0), "{:d}")
    rc = 0

    if not SUPPLY:
        print("# supply runs left out (COIR_STROBE_SUPPLY=0)", flush=True)
        return rc
    if s0[STEP_CODE] is None or sp[STEP_CODE] is None or sm[STEP_CODE] is None:
        print("strobe: the strobe path lost edges in a supply run", file=sys.stderr, flush=True)
        return 1
    out("strobe_step_up_ps", (sp[STEP_CODE] - s0[STEP_CODE]) * 1e12)
    out("strobe_step_down_ps", (sm[STEP_CODE] - s0[STEP_CODE]) * 1e12)
    out("dq_step_up_ps", (qp - q0) * 1e12)
    out("dq_step_down_ps", (qm - q0) * 1e12)
    up = (sp[STEP_CODE] - qp) - (s0[STEP_CODE] - q0)
    dn = (sm[STEP_CODE] - qm) - (s0[STEP_CODE] - q0)
    out("supply_step_up_ps", up * 1e12)
    out("supply_step_down_ps", dn * 1e12)
    out("supply_budget_ok", int(abs(up) <= BUDGET and abs(dn) <= BUDGET), "{:d}")
    if not ends_ok:
        print("# the strobe path lost edges at an end of dqs_delay's range (reach_ok 0)", flush=True)
    return rc


if __name__ == "__main__":
    sys.exit(main())
