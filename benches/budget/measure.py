"""The budget's measurements at a corner: the lane's own functions (benches/lane/lane.py, imported, not
copied) and the few the model needs besides, in transistors through signoff's header and netlist.

measure_all(c) returns the figures dict of model/figures.py. Runs: at most COIR_LANE_JOBS ngspice processes
at a time (the bench sets 2), each one thread; every deck is written and run in $SIGNOFF_DIR.
"""

import copy
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "lane"))

import lane as L  # noqa: E402
from spice import SimError, read_raw, code_sources, crossings  # noqa: E402

UI = L.UI
K_BOLTZ = 1.380649e-23
DLYS = (0, 32, 64, 96, 127)          # dqs_delay codes measured (the lane's)

# ---- Stated figures (each with its reason) -------------------------------------------------------------
# Trim at the sampler input, per corner: the dfe's own bench (cells/dfe.sp header, trim_lsb_mv and
# trim_range_mv, `signoff sim signoff/coir.toml dfe --corner C`, runs of 2026-12-20 about 11:00). The budget
# does not search the trim itself yet; the range is short of the 40 mV of architecture.md (dfe-contract in
# signoff/pending), and the byte model clips the trim at it.
TRIM = {"tt": (3.95e-3, 18e-3), "ss": (1.95e-3, 50e-3), "ff": (3.95e-3, 20e-3)}
# Offset of a latch before trim, 1 sigma at the sampler input, until the offset bench gives it:
#   the latch pair, 10u/0.13u (cells/dfe.sp XM1/XM2): sqrt(2) A_VT / sqrt(WL) = 1.41 x 2.2 mV.um / 1.14 um
#   = 2.7 mV, times 1.5 for the double tail's second stage and the clock's dynamic mismatch: 4 mV;
#   the amplifier's pair (1.6 mV sigma, cells/rx_amp.sp) times its gain of 2.5 (8 dB): 4 mV;
#   together sqrt(4^2 + 4^2) = 5.7 mV, stated as 6 mV.
OFFSET_SIGMA = 6e-3
# The latch's own input-referred noise (a stated method: the latch is a clocked circuit with no static
# operating point that .noise could linearise). Integration phase, as cells/dfe.sp's header estimates it:
# sigma^2 = 4 kT gamma (I/gm) / (C_X dV), with I/gm about 80 mV, C_X about 20 fF, dV about 0.5 V,
# gamma 1.5 (short channel): 0.44 mV rms at 300 K (cells/dfe.sp's 0.3 mV takes gamma near 2/3); the
# reset and regeneration terms about double its variance. Stated as the integration term times sqrt(2):
# 0.63 mV rms at 25 C, scaled with the corner's absolute temperature.
def latch_noise(temp_c):
    kt = K_BOLTZ * (temp_c + 273.15)
    return math.sqrt(2 * 4 * kt * 1.5 * 0.080 / (20e-15 * 0.5))
# Random jitter (architecture.md, "Budgets": <= 2.5 ps rms for strobe and DQ paths, far end 2 ps stated):
#   far end, DQ against DQS: 2 ps rms, stated by the specification's budget;
#   the strobe path's own: dqs_rx's input-referred noise (about 1 mV rms, a differential pair of the
#   amplifier's kind) over the strobe's slope at the pads (about 3 mV/ps after the channel's 6 dB, 120 ps
#   edges of 0.36 V): 0.35 ps; some 20 CMOS stages (dqs_gate, dqs_delay's starved stages, clk buffers,
#   deskew), each sqrt(kT/C) of about 10 fF (0.64 mV) over its edge of about 6 mV/ps (starved) to
#   30 mV/ps (buffers): 0.02..0.1 ps a stage, 0.3 ps in quadrature; strobe path about 0.5 ps rms, stated
#   as 1 ps rms to carry the supply's own random noise, which the budget does not simulate;
#   the DQ path's own: the amplifier's and latch's noise, already in noise_rms (the statistical eye turns
#   it into timing through the pulse's slope), so not counted twice.
JITTER_FAR = 2.0e-12
JITTER_STROBE = 1.0e-12


def jitter_rms():
    return math.sqrt(JITTER_FAR ** 2 + JITTER_STROBE ** 2)


# ---- Measured here --------------------------------------------------------------------------------------

def measure_noise_gain(c, k, v_hi, v_lo, vref):
    """The amplifier's output noise at the sampler input (.noise, no KLU) with DQ held on VREF, and
    d(outp - outn)/d(vref) from operating points at VREF codes k-4 and k+4 with a long 0 on DQ.

    The far end is its Thevenin source held at a data level that puts DQ on VREF (the driver is linear:
    dq = v_lo + data (v_hi - v_lo)); its 40 ohm legs are noiseless (behavioural), the channel's, the pad's
    60 ohm, the ladder's and the amplifier's noise are the receiver's own. Integrated 100 kHz .. 20 GHz
    (the pole is near 320 MHz; below 100 kHz the 1/f noise moves slower than a tracking interval and is
    offset, which the trim and the training take)."""
    kv = k["vref"]
    lo, hi = max(0, kv - 4), min(63, kv + 4)
    frac = float(np.clip((vref[kv] - v_lo) / (v_hi - v_lo), 0.0, 1.0))

    def alter(code):
        return "".join(f"alter Vvref{b} dc = {c.vdd if (code >> b) & 1 else 0}\n" for b in range(6))

    body = L.front_text(c, k) + f"""
Vdqd dq_data 0 DC 0 AC 1
Vdqe dq_en 0 1
.control
{alter(lo)}op
let o = v(ap) - v(an)
echo "out_lo = $&o"
{alter(hi)}op
let o = v(ap) - v(an)
echo "out_hi = $&o"
{alter(kv)}alter Vdqd dc = {frac}
op
let o = v(ap) - v(an)
echo "out_mid = $&o"
let vq = v(dq) - v(vref)
echo "dq_less_vref = $&vq"
noise v(ap,an) Vdqd dec 20 1e5 2e10
let nz = onoise_total
echo "amp_noise = $&nz"
.endc
"""
    f = c.run("budget_noise", c.deck("noise at the sampler input and VREF gain", body, klu=False),
              want=("out_lo", "out_hi", "out_mid", "amp_noise", "dq_less_vref"))
    gain = (f["out_hi"] - f["out_lo"]) / (vref[hi] - vref[lo])
    return dict(amp_noise=f["amp_noise"], vref_gain=gain, out_mid=f["out_mid"], dq_less_vref=f["dq_less_vref"])


def corner_at(c, vdd, tag):
    """A copy of corner c with VDD changed (the header's .param vdd), in a folder of its own."""
    cv = copy.copy(c)
    cv.vdd = vdd
    cv.dir = os.path.join(c.dir, tag)
    os.makedirs(cv.dir, exist_ok=True)
    shutil.copy(os.path.join(c.dir, ".spiceinit"), os.path.join(cv.dir, ".spiceinit"))
    lines = open(c.header).read().splitlines()
    n = 0
    for i, l in enumerate(lines):
        if l.strip().lower().startswith(".param vdd="):
            lines[i] = f".param vdd={vdd:.4f}"
            n += 1
    if n != 1:
        raise SimError(f"supply step: the header has {n} '.param vdd=' lines, not one")
    cv.header = os.path.join(cv.dir, "header.spice")
    with open(cv.header, "w") as f:
        f.write("\n".join(lines) + "\n")
    return cv


def dq_delay(t, p):
    """The DQ path's delay read from its pulse: the rising edge's crossing of half the peak."""
    i = int(np.argmax(p))
    half = p[i] / 2
    j = np.nonzero(p[:i] < half)[0][-1]
    return float(t[j] + (half - p[j]) * (t[j + 1] - t[j]) / (p[j + 1] - p[j]))


def pulse_edge(c, k, t_on=5e-9, t_after=2.5e-9):
    """The DQ path's single-bit pulse as lane.measure_pulse takes it (its front deck, the bit launched at
    t_on, the same steps), cut t_after past the launch: the supply step reads only its rising edge at half
    its peak (dq_delay), and the peak comes 1.1..1.2 ns after the launch (tt, ss, ff). The lane's run goes on
    to 11 ns past the launch for the model's tail: 16 ns of transient against 7.5 here."""
    pw = L.st.Pwl()
    pw.go(t_on, 1.0)
    pw.go(t_on + UI, 0.0)
    body = L.front_text(c, k) + pw.line("Vdqd", "dq_data") + f"""Vdqe dq_en 0 1
* ---- Control
.control
save v(ap) v(an)
tran 2p {t_on + t_after:.4e} 0 5p
linearize
write {c.path('budget_pulse_edge.raw')}
.endc
"""
    c.run("budget_pulse_edge", c.deck("the single-bit pulse's rising edge at the amplifier output", body))
    r = read_raw(c.path("budget_pulse_edge.raw"))
    t = r["time"]
    v = r["v(ap)"] - r["v(an)"]
    base = np.interp(t_on - 0.2e-9, t, v)
    if t[-1] < t_on + t_after - 1e-12 or int(np.argmax(v)) >= len(v) - 1:
        raise SimError("supply step: the pulse's edge run ended before the pulse's peak")
    return t - t_on, v - base


def supply_pulses(c, k):
    """The DQ path's pulse at VDD x 1.05 and x 0.95 (each in a folder of its own): its edge for the supply
    step (pulse_edge: the rising edge and the peak, not the tail)."""
    out = {}
    for tag, f in (("up", 1.05), ("down", 0.95)):
        cv = corner_at(c, c.vdd * f, f"vdd_{tag}")
        t, p = pulse_edge(cv, k)
        out[tag] = dq_delay(t, p)
    return out


def supply_strobe(c, k, dly, tag, f):
    """The strobe path's DRAM-edge-to-clk_e delay at VDD x f, dqs_delay dly, deskew 32 (one BL16 read)."""
    cv = corner_at(c, c.vdd * f, f"vdd_{tag}")
    sd = L.measure_strobe(cv, dict(k, dsk=32), [dly])
    if dly not in sd:
        raise SimError(f"supply step: the strobe path lost edges at VDD {cv.vdd:.3f} V")
    return sd[dly][0]


def supply_step(strobe, dq):
    """Strobe path less DQ path for VDD +5% and -5% (L4), from the delays at the three supplies (strobe at one
    dqs_delay code and deskew 32; DQ path: the pulse's rising edge at half its peak). A positive figure moves
    the sampling clock later against the data. The nominal strobe delay is the main strobe run's at that code:
    a run of one read at the code gave the same to 0.01 ps (ss, code 0; ff, code 96; 2026-12-20)."""
    return {tag: (strobe[tag] - strobe["nom"]) - (dq[tag] - dq["nom"]) for tag in ("up", "down")}


def measure_deskew(c):
    """This bit's deskew delay at every code, less that at code 0: from clk_in's falling edge to the rise
    of its complement output (the samplers' clk_e, cells/dq_bit.sp), both outputs loaded as in the lane.

    The lane's measure_deskew steps the code 0.3 ns before each two-period segment, which is 0.325 ns after
    the edge it measures: the deskew takes 150..1000 ps, so the next code's loads switch while that edge is
    still in flight, and at ss its curve alternates by -19..+43 ps a code where the deskew bench's largest
    step is 13.7 ps. Here each segment is three clock periods and the code steps 0.6 ns before it, at least
    1.2 ns after the last measured edge and 2.5 ns before the next one."""
    if "deskew" in c.behavioural:
        return np.array([8e-12 * code for code in range(64)])
    t0, per = 1e-9, 2 * UI
    seg = 3 * per
    bits = [L.st.Pwl() for _ in range(6)]
    for code in range(64):
        for b in range(6):
            bits[5 - b].go(t0 + code * seg - 0.6e-9, c.vdd if (code >> b) & 1 else 0.0, 20e-12)
    t_stop = t0 + 64 * seg + 0.5e-9
    body = "".join(bits[5 - b].line(f"Vk{b}", f"k{b}") for b in range(6)) + f"""
* ---- Force: supply, clock (the deskew's input), its code a segment at a time
Vdd vdd 0 {{vdd}}
Vck ck 0 PULSE(0 {c.vdd} {t0} 40p 40p {UI - 40e-12:.4e} {per:.4e})
* ---- DUT: one bit's deskew, the lane's loads on both outputs (a latch's clock and the 2:8's inputs)
xd ck k5 k4 k3 k2 k1 k0 clk_e clk_o vdd 0 deskew
Ce clk_e 0 70f
Co clk_o 0 70f
.control
save v(ck) v(clk_o)
tran 5p {t_stop:.4e} 0 10p
write {c.path('budget_deskew.raw')}
.endc
"""
    c.run("budget_deskew", c.deck("deskew delay at every code, settled codes", body, levels=False))
    r = read_raw(c.path("budget_deskew.raw"))
    t = r["time"]
    co = crossings(t, r["v(clk_o)"], c.vdd / 2)
    d = []
    for code in range(64):
        tin = t0 + code * seg + per + UI              # the segment's second falling edge
        after = co[co > tin]
        if not len(after) or after[0] - tin > 1.2e-9:
            raise SimError(f"deskew: no complement edge within 1.2 ns at code {code}")
        d.append(after[0] - tin)
    d = np.array(d)
    return d - d[0]


def pick_dly(sd, t_clk):
    """The dqs_delay code whose clk_e delay (interpolated between measured codes) is nearest t_clk."""
    dl = np.array(sorted(sd))
    de = np.array([sd[d][0] for d in dl])
    fine = np.interp(np.arange(dl[0], dl[-1] + 1), dl, de)
    return int(dl[0] + np.argmin(np.abs(fine - t_clk)))


def measure_all(c, log=print):
    t0 = time.time()
    k = L.default_codes()
    with ThreadPoolExecutor(max_workers=2) as pool:
        f_lv = pool.submit(L.measure_levels, c)
        f_vr = pool.submit(L.measure_vref, c)
        v_hi, v_lo = f_lv.result()
        vref = f_vr.result()
    k["vref"] = int(np.argmin(np.abs(vref - (v_hi + v_lo) / 2)))
    log(f"# levels and ladder: {time.time() - t0:.0f} s")
    with ThreadPoolExecutor(max_workers=4) as pool:
        f_pu = pool.submit(L.measure_pulse, c, k)
        f_nz = pool.submit(measure_noise_gain, c, k, v_hi, v_lo, vref)
        f_sp = pool.submit(supply_pulses, c, k)
        t, p, base, vcm = f_pu.result()
        nz = f_nz.result()
        dq_sup = f_sp.result()
    dq_sup["nom"] = dq_delay(t, p)
    log(f"# pulse, noise and the pulses at +-5% VDD: {time.time() - t0:.0f} s")
    with ThreadPoolExecutor(max_workers=8) as pool:
        # the longest chain first: the strobe's five codes in two transients side by side (one BL16 read a
        # code; the second in a folder of its own, measure_strobe names its raw file alike), then the
        # strobe at +-5% VDD at the measured code nearest the placement
        f_sd = pool.submit(L.measure_strobe, c, dict(k, dsk=32), DLYS[:3])
        f_sd2 = pool.submit(L.measure_strobe, corner_at(c, c.vdd, "strobe_b"), dict(k, dsk=32), DLYS[3:])
        f_ap = pool.submit(L.measure_aperture, c, vcm)
        f_fb = pool.submit(L.measure_dfe, c, vcm)
        f_dsk = pool.submit(measure_deskew, c)
        sd = {**f_sd.result(), **f_sd2.result()}
        aperture, _ = f_ap.result()
        log(f"# strobe and aperture: {time.time() - t0:.0f} s")
        if len(sd) < 2:
            raise SimError("the strobe path lost edges at all but %d of the dqs_delay codes measured" % len(sd))
        # the supply step at the measured dqs_delay code nearest the one that places the strobe at the
        # pulse's peak (as the lane places it)
        t_pk = float(t[int(np.argmax(p))])
        near = pick_dly(sd, t_pk - aperture + UI)
        dly = min(sd, key=lambda d: abs(d - near))
        f_up = pool.submit(supply_strobe, c, k, dly, "up", 1.05)
        f_dn = pool.submit(supply_strobe, c, k, dly, "down", 0.95)
        dsk = f_dsk.result()
        fb = f_fb.result()
        log(f"# deskew and dfe: {time.time() - t0:.0f} s")
        st_sup = {"nom": sd[dly][0], "up": f_up.result(), "down": f_dn.result()}
        sup = dict(supply_step(st_sup, dq_sup), strobe=st_sup, dq=dq_sup)
        log(f"# supply step: {time.time() - t0:.0f} s")

    # the pulse on a 5 ps grid from 0.5 ns before the launch to 10 ns after it
    tg = np.arange(-0.5e-9, 10e-9 + 1e-15, 5e-12)
    yg = np.interp(tg, t, p)
    dl = sorted(sd)
    mid = dl[len(dl) // 2]
    trim_step, trim_range = TRIM.get(c.name, TRIM["ss"])
    n_latch = latch_noise(c.temp)
    fig = {
        "corner": c.name, "vdd": c.vdd, "temp": c.temp, "vddq": c.vddq, "ui": UI,
        "generated_by": f"signoff sim signoff/coir.toml budget --corner {c.name} (benches/budget/budget.py)",
        "run": f"{c.dir}, {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}",
        "dq_high": v_hi, "dq_low": v_lo,
        "vref": [float(x) for x in vref],
        "vref_code": k["vref"],
        "pulse": {"t": [float(x) for x in tg], "y": [float(x) for x in yg]},
        "pulse_base": float(base),
        "amp_vcm": float(vcm),
        "vref_gain": nz["vref_gain"],
        "dfe": [{"tau": a, "wt": b, "w": v["w"], "rho": v["rho"], "ok": bool(v["ok"])}
                for (a, b), v in sorted(fb.items())],
        "trim_step": trim_step, "trim_range": trim_range, "trim_source": "stated: cells/dfe.sp header (dfe bench)",
        "offset_sigma": OFFSET_SIGMA, "offset_source": "stated: benches/budget/measure.py OFFSET_SIGMA",
        "noise_amp": nz["amp_noise"], "noise_latch": n_latch,
        "noise_rms": math.sqrt(nz["amp_noise"] ** 2 + n_latch ** 2),
        "noise_dq_less_vref": nz["dq_less_vref"],
        "aperture": aperture,
        "strobe": {"dly": [int(d) for d in dl], "delay": [sd[d][0] for d in dl],
                   "delay_o": [sd[d][1] for d in dl], "dsk": 32},
        "deskew": [float(x) for x in dsk],
        "deskew_source": "benches/budget/measure.py measure_deskew (settled codes)",
        "spacing": sd[mid][1] - sd[mid][0],
        "jitter_rms": jitter_rms(), "jitter_far": JITTER_FAR, "jitter_strobe": JITTER_STROBE,
        "supply_step": {"up": sup["up"], "down": sup["down"], "dly": dly,
                        "strobe": sup["strobe"], "dq": sup["dq"]},
    }
    # the pulse with the samplers running (lane.measure_pulse_running), at the codes and the instant the model
    # chooses on the held pulse (model.link.choose_dfe), past its 6 ns record the held pulse's tail. It is a
    # figure of that instant: the latches' kick sits at the clock's crossings, so read at another phase it
    # misplaces them, and the RTL's training against the byte model, which sweeps the phase, slipped a bit
    # at ss on it (notes/model.md). The model's phase-free pulse stays the held one; pulse_run is for the
    # eye at the lane's own instant (row model_agreement) until the model carries the phase.
    sys.path.insert(0, ROOT)
    import model.link as link
    _, ts, (tau, wt) = link.choose_dfe(fig)
    tr, pr, base_r, ts = L.measure_pulse_running(c, dict(k, tau=tau, wt=wt), ts, aperture)
    log(f"# pulse with the samplers running (tau {tau}, wt {wt}, clk_e at {(ts - aperture) * 1e12:.0f} ps "
        f"after the launch): {time.time() - t0:.0f} s")
    y_run = np.where(tg <= tr[-1], np.interp(tg, tr, pr), yg)     # past the running record: the held tail
    fig["pulse_run"] = {"t": [float(x) for x in tg], "y": [float(x) for x in y_run], "tau": int(tau),
                        "wt": int(wt), "t_sample": float(ts), "base": base_r}
    fig["measure_s"] = time.time() - t0
    return fig
