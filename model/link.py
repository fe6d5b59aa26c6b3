"""The link of one DQ bit: peak distortion and the statistical eye with the IIR DFE, written as its equations.

Notation (architecture.md, "Model"; docs/interfaces.md, "Clocks and framing"):

    b[n] in {0, 1}            the bit sent at n; d[n] = 2 b[n] - 1 the decision (+-1), taken as right
    p(t)                      the single-bit pulse at the amplifier output (outp - outn), base subtracted,
                              t from the DRAM's launch of the bit (fig["pulse"], with the samplers running
                              at fig["pulse_run"]'s instant when it is there: pulse())
    h_k = p(t_s + k UI)       the cursors at a sampling instant t_s (k < 0: precursors, k = 0 the main one)
    y[n] = base + sum_k b[n-k] h_k                  the amplifier's output at decision n (a linear channel)
    v_F[n] = rho v_F[n-1] + w d[n-1]                the IIR feedback; rho = exp(-UI/tau)
    x[n] = y[n] - v_F[n] - th                       what the latch decides on (1 when x > 0); th its
                                                    threshold after trim (0 in the eye, +-12 mV offset bound)

A burst starts after a gap of zeros in which the network has decayed to rest (v_F = 0) and the amplifier
has settled to its long-zero output (base). The samplers decide the preamble's three undriven zeros first
(R4), so at the burst's data bit n (n = 0, 1, ...):

    v_F[n] = sum_{j=1}^{n+3} w rho^(j-1) d[n-j]      (the closed form of the recursion from v_F = 0)
    x[n]   = c_n + h_0 b[n] + sum_{k<0} h_k b[n-k] + sum_{j=1}^{n} g_j b[n-j]
    g_j    = h_j - 2 w rho^(j-1)                     the residual post-cursor after the feedback
    c_n    = base + w (1 - rho^(n+3)) / (1 - rho)    the preamble's and the history's -1s

so each burst position n has its own constant and only its first n post-cursors free. The peak-distortion
eye takes, at every position, the worst sum of the free cursors; the statistical eye takes their
distribution (each bit 0 or 1 with probability 1/2), with Gaussian noise (noise_rms) added in voltage and
Gaussian jitter (jitter_rms) on the sampling instant, which reaches the eye through the pulse's slope: the
error probability at instant t is the jitter-weighted mean of the error probabilities at t + delta. The
worst burst position is taken at each voltage and instant (a bound: every position is met in every burst).

The model chooses what training would (architecture.md, "Logic", seq): tau and wt and the sampling instant
for the widest peak-distortion eye, then VREF (the code that centres the 1e-12 eye on the latch's
threshold), and the strobe at the middle of the 1e-12 eye's width at that threshold, placed with the
dqs_delay and deskew codes as the lane places it (quantised).
"""

import math

import numpy as np

UI = 625e-12
BER = 1e-12
OFFSET_BOUND = 12e-3          # V, architecture.md "Budgets": offset bound at the sampler input
T_ITEM_TEMP = 5e-12           # s, the temperature item's allocation (architecture.md); the drift run replaces it
PRE = 3                       # the preamble's decisions before the first data bit
NPRE = 2                      # precursors carried


# ---------------------------------------------------------------------------------------------------------
# the pulse and its cursors
# ---------------------------------------------------------------------------------------------------------

def pulse(fig):
    """p(t) on the record's grid: the pulse taken with the samplers' clocks held (fig["pulse"]), and, when the
    figures carry one taken with them running at one sampling instant t_r (fig["pulse_run"]), corrected by
    the running less the held pulse at that instant's cursors, linear between them:

        p(t) = p_held(t) + delta(t),   delta(t_r + k UI) = p_run(t_r + k UI) - p_held(t_r + k UI),  k = -2 .. 15

    so that the cursors at t_r are the running lane's (its samplers' load and kick, and its feedback's
    coupling back into the amplifier's output: notes/model.md), while at another instant the pulse keeps the
    held one's shape. The running pulse itself is not taken whole: its kick sits at the clock crossings of
    the instant it was taken at, and read at another phase it misplaces them (the RTL's training, which
    sweeps the phase, slipped a bit at ss on it)."""
    t = np.asarray(fig["pulse"]["t"], float)
    y = np.asarray(fig["pulse"]["y"], float)
    run = fig.get("pulse_run")
    if run and "y" in run:
        tr, yr = np.asarray(run["t"], float), np.asarray(run["y"], float)
        tk = float(run["t_sample"]) + np.arange(-NPRE, 16) * UI
        delta = np.interp(tk, tr, yr) - np.interp(tk, t, y)
        y = y + np.interp(t, tk, delta, left=0.0, right=0.0)
    return t, y


def tail_tau(fig):
    """Time constant of the pulse's slow tail, from its record's last 2 ns: tau = dt / ln(p(t1) / p(t2)).

    The channel's skin-effect tail is still a few mV at the record's end (10 ns); it is carried on as
    p(t) = p(t_end) exp(-(t - t_end) / tau) rather than held at its last value (which adds it again for
    every older bit of a long burst) or cut off. None when the record's end does not decay.
    """
    tp, yp = pulse(fig)
    t2 = tp[-1]
    t1 = t2 - 2e-9
    y1, y2 = float(np.interp(t1, tp, yp)), float(yp[-1])
    if y1 <= 0 or y2 <= 0 or y2 >= y1:
        return None
    return (t2 - t1) / np.log(y1 / y2)


def p_at(fig, t):
    """p(t): the pulse at instants t after a launch: 0 before the record, its tail's exponential after it."""
    tp, yp = pulse(fig)
    t = np.asarray(t, float)
    p = np.interp(t, tp, yp, left=0.0, right=0.0)
    tau = tail_tau(fig)
    if tau is not None:
        late = t > tp[-1]
        p = np.where(late, yp[-1] * np.exp(-np.clip(t - tp[-1], 0.0, None) / tau), p)
    return p


def n_post(fig):
    """Post-cursors that the pulse's record carries."""
    tp, _ = pulse(fig)
    return int(tp[-1] // UI) - 1


def cursors(fig, t_s, npost=None):
    """h_k = p(t_s + k UI) for k = -NPRE .. npost; returns (k, h)."""
    npost = n_post(fig) if npost is None else npost
    k = np.arange(-NPRE, npost + 1)
    return k, p_at(fig, t_s + k * UI)


# ---------------------------------------------------------------------------------------------------------
# the IIR DFE
# ---------------------------------------------------------------------------------------------------------

def dfe_table(fig):
    """(w, rho) for every (tau, wt) code: measured where measured, else w(4, wt) w(tau, 4) / w(4, 4) and
    rho(tau, 4) (the lane's dfe_table: tau sets R, wt the dumped charge)."""
    meas = {(r["tau"], r["wt"]): (r["w"], r["rho"]) for r in fig["dfe"]}
    w44 = meas[(4, 4)][0]
    table = {}
    for tau in range(8):
        for wt in range(8):
            if (tau, wt) in meas:
                table[(tau, wt)] = meas[(tau, wt)]
            else:
                scale = meas[(tau, 4)][0] / w44 if abs(w44) > 1e-6 else 1.0
                table[(tau, wt)] = (meas[(4, wt)][0] * scale, meas[(tau, 4)][1])
    return table


def iir(w, rho, d, v0=0.0):
    """v_F[n] = rho v_F[n-1] + w d[n-1] for n = 0 .. len(d): v_F[0] = v0, the value before decision 0."""
    v = np.empty(len(d) + 1)
    v[0] = v0
    for n in range(1, len(d) + 1):
        v[n] = rho * v[n - 1] + w * d[n - 1]
    return v


def iir_closed(w, rho, d, v0=0.0):
    """The same, closed: v_F[n] = rho^n v0 + w sum_{j=1}^{n} rho^(j-1) d[n-j]."""
    d = np.asarray(d, float)
    return np.array([rho ** n * v0 + w * sum(rho ** (j - 1) * d[n - j] for j in range(1, n + 1))
                     for n in range(len(d) + 1)])


def residual(h, k, w, rho):
    """g_j = h_j - 2 w rho^(j-1) for the post-cursors j >= 1 (h_j unchanged for j <= 0)."""
    g = h.copy()
    post = k >= 1
    g[post] = h[post] - 2 * w * rho ** (k[post] - 1)
    return g


def c_n(base, w, rho, n):
    """c_n = base + w (1 - rho^(n+3)) / (1 - rho): the constant at burst position n."""
    if rho == 0:
        return base + w * (1.0 if n + PRE >= 1 else 0.0)
    return base + w * (1 - rho ** (n + PRE)) / (1 - rho)


# ---------------------------------------------------------------------------------------------------------
# peak distortion
# ---------------------------------------------------------------------------------------------------------

def pd_eye(h, k, w, rho, base, positions=None):
    """Worst 1 and worst 0 of x (th = 0) over every burst position and every pattern of the free bits.

    Returns (low1, high0): the eye is open when low1 > high0; its inner height is low1 - high0."""
    g = residual(h, k, w, rho)
    npost = int(k.max())
    positions = npost + 1 if positions is None else positions
    pre = g[k < 0]
    low1, high0 = np.inf, -np.inf
    neg_pre, pos_pre = np.minimum(pre, 0).sum(), np.maximum(pre, 0).sum()
    post = g[k >= 1]
    cneg = np.concatenate([[0.0], np.cumsum(np.minimum(post, 0))])
    cpos = np.concatenate([[0.0], np.cumsum(np.maximum(post, 0))])
    h0 = float(h[k == 0][0])
    for n in range(positions):
        m = min(n, npost)
        c = c_n(base, w, rho, n)
        low1 = min(low1, c + h0 + neg_pre + cneg[m])
        high0 = max(high0, c + pos_pre + cpos[m])
    return low1, high0


def choose_dfe(fig, fb=True):
    """The sampling instant (5 ps steps within 0.5 UI of the pulse's peak) and (tau, wt) with the largest
    peak-distortion inner eye (low1 - high0): what the training's DFE pass and centring converge to."""
    tp, yp = pulse(fig)
    t_pk = float(tp[int(np.argmax(yp))])
    table = dfe_table(fig) if fb else {(0, 0): (0.0, 0.0)}
    base = fig["pulse_base"]
    best = None
    for ts in np.arange(t_pk - 0.5 * UI, t_pk + 0.5 * UI, 5e-12):
        k, h = cursors(fig, ts)
        for code, (w, rho) in table.items():
            lo, hi = pd_eye(h, k, w, rho, base)
            if best is None or lo - hi > best[0]:
                best = (lo - hi, float(ts), code)
    return best


# ---------------------------------------------------------------------------------------------------------
# the statistical eye
# ---------------------------------------------------------------------------------------------------------

class Grid:
    """Voltage grid of the statistical eye."""

    def __init__(self, vmax=1.0, dv=0.25e-3):
        self.dv = dv
        self.v = np.arange(-vmax, vmax + dv / 2, dv)


def add_bit(pdf, g, dv):
    """pdf of S + g b, b in {0, 1} with probability 1/2 each: half of it moved by g (split between bins)."""
    s = g / dv
    i = int(math.floor(s))
    a = s - i
    moved = np.zeros_like(pdf)
    n = len(pdf)

    def shift(x, j):
        y = np.zeros_like(x)
        if j >= 0:
            y[j:] = x[:n - j] if j < n else 0
        else:
            y[:n + j] = x[-j:] if -j < n else 0
        return y
    moved = (1 - a) * shift(pdf, i) + a * shift(pdf, i + 1)
    return 0.5 * pdf + 0.5 * moved


def gauss_kernel(sigma, dx, nsig=8.0):
    m = max(1, int(math.ceil(nsig * sigma / dx)))
    x = np.arange(-m, m + 1) * dx
    g = np.exp(-0.5 * (x / sigma) ** 2)
    return g / g.sum()


def tails_at(fig, ts, w, rho, noise, grid):
    """At sampling instant ts: P(x < v | 1) and P(x > v | 0) on the grid, the worst over burst positions,
    with Gaussian noise of sigma `noise` (th = 0: v is the latch's threshold)."""
    k, h = cursors(fig, ts)
    g = residual(h, k, w, rho)
    npost = int(k.max())
    h0 = float(h[k == 0][0])
    base = fig["pulse_base"]
    dv = grid.dv
    v = grid.v
    pdf = np.zeros(len(v))
    pdf[np.argmin(np.abs(v))] = 1.0               # S = 0 at grid index of 0 V
    v0 = v[np.argmin(np.abs(v))]
    for gk in g[k < 0]:
        pdf = add_bit(pdf, gk, dv)
    kern = gauss_kernel(noise, dv) if noise > 0 else np.array([1.0])
    cdf1 = np.zeros(len(v))
    ccdf0 = np.zeros(len(v))
    for n in range(npost + 1):
        if n >= 1:
            pdf = add_bit(pdf, g[k == n][0], dv)
        pn = np.convolve(pdf, kern, mode="same")
        cdf = np.cumsum(pn)                       # P(S + noise <= v - v0)
        ccdf = np.cumsum(pn[::-1])[::-1]          # P(S + noise >= v - v0)
        c = c_n(base, w, rho, n)
        # ones: x = c + h0 + S + noise; P(x < v) = P(S + noise < v - c - h0)
        c1 = np.interp(v - c - h0 + v0, v, cdf, left=0.0, right=1.0)
        c0 = np.interp(v - c + v0, v, ccdf, left=1.0, right=0.0)
        cdf1 = np.maximum(cdf1, c1)
        ccdf0 = np.maximum(ccdf0, c0)
    return cdf1, ccdf0


def stat_eye(fig, w, rho, t_lo, t_hi, dt=2e-12, grid=None, noise=None, jitter=None):
    """The statistical eye over instants t_lo .. t_hi: BER(t, v) = (P(x < v | 1) + P(x > v | 0)) / 2 with
    noise and jitter. Returns (t, v, ber)."""
    grid = grid or Grid()
    noise = fig["noise_rms"] if noise is None else noise
    jitter = fig["jitter_rms"] if jitter is None else jitter
    # instants widened by the jitter kernel's reach, so that the mean over t + delta is taken inside
    kj = gauss_kernel(jitter, dt) if jitter > 0 else np.array([1.0])
    m = len(kj) // 2
    t = np.arange(t_lo - m * dt, t_hi + m * dt + dt / 2, dt)
    c1 = np.empty((len(t), len(grid.v)))
    c0 = np.empty((len(t), len(grid.v)))
    for i, ts in enumerate(t):
        c1[i], c0[i] = tails_at(fig, ts, w, rho, noise, grid)
    ber = 0.5 * (c1 + c0)
    if m:
        out = np.zeros((len(t) - 2 * m, len(grid.v)))
        for j, wj in enumerate(kj):
            out += wj * ber[j:j + len(out)]
        ber = out
        t = t[m:len(t) - m]
    return t, grid.v, ber


def opening(x, ok):
    """Extent of the run of True in ok that holds the middle-most True (about the largest run)."""
    if not ok.any():
        return None
    idx = np.nonzero(ok)[0]
    runs = np.split(idx, np.nonzero(np.diff(idx) > 1)[0] + 1)
    r = max(runs, key=len)
    return x[r[0]], x[r[-1]]


def eye_height_at(t, v, ber, ts, shift=0.0, level=BER):
    """Eye height at 1e-12 at instant ts: the run of thresholds about which BER <= level; shift moves
    the threshold (the VREF code's offset). Returns (height, low, high) in V (against the shifted
    threshold), or (0, nan, nan) when shut."""
    i = int(np.argmin(np.abs(t - ts)))
    o = opening(v, ber[i] <= level)
    if o is None:
        return 0.0, float("nan"), float("nan")
    return o[1] - o[0], o[0] - shift, o[1] - shift


def bathtub(t, v, ber, shift=0.0):
    """BER against the sampling instant at the latch's threshold (v = shift: the VREF code's offset)."""
    j = int(np.argmin(np.abs(v - shift)))
    return t, ber[:, j]


def eye_width(t, v, ber, shift=0.0, level=BER):
    """Edges and width (s) of the eye at 1e-12 at the latch's threshold."""
    tb, b = bathtub(t, v, ber, shift)
    o = opening(tb, b <= level)
    if o is None:
        return None
    return o[0], o[1], o[1] - o[0]


# ---------------------------------------------------------------------------------------------------------
# bursts, as the lane sends them
# ---------------------------------------------------------------------------------------------------------

def burst_x(fig, bits, w, rho, t_sample, base_shift=0.0, fb=True):
    """x[n] of every decision of one burst (preamble's three zeros first, then the bits), th = 0, with the
    decisions taken as sent, sampled t_sample after each bit's launch; returns the data bits' x."""
    b = np.array([0] * PRE + list(bits), float)
    n = len(b)
    m = np.arange(n)
    # y[n] = base + sum_m b[m] p(t_sample + (n - m) UI), the bits before the burst and the preamble 0
    dt = t_sample + (m[:, None] - m[None, :]) * UI
    y = fig["pulse_base"] + base_shift + (p_at(fig, dt) * b[None, :]).sum(axis=1)
    v = iir(w, rho, 2 * b - 1)[:n] if fb else np.zeros(n)
    return (y - v)[PRE:]


def _code(x):
    return int(x[0] if isinstance(x, (list, tuple)) else x)


def eye_for_bursts(fig, bursts, codes, t_sample):
    """The model's eye height (V) for given bursts of bits (each after a gap of zeros, the three preamble
    zeros decided first) and DFE codes (codes["tau"], codes["wt"], optionally codes["fb_en"] and
    codes["vref"]), sampled t_sample after each bit's launch: lowest 1 less highest 0 (the lane's
    eye_height_mv in the model)."""
    tau, wt = _code(codes["tau"]), _code(codes["wt"])
    fb = bool(codes.get("fb_en", 1)) and wt != 0
    w, rho = dfe_table(fig)[(tau, wt)] if fb else (0.0, 0.0)
    shift = 0.0
    if "vref" in codes and "vref_code" in fig:
        vr = fig["vref"]
        shift = fig["vref_gain"] * (vr[int(codes["vref"])] - vr[fig["vref_code"]])
    ones, zeros = [], []
    for bits in bursts:
        x = burst_x(fig, bits, w, rho, t_sample, shift, fb)
        for bit, xv in zip(bits, x):
            (ones if bit else zeros).append(xv)
    if not ones or not zeros:
        raise ValueError("eye_for_bursts: the bursts need both 1s and 0s")
    return float(min(ones) - max(zeros))


# ---------------------------------------------------------------------------------------------------------
# the strobe's placement and the budget
# ---------------------------------------------------------------------------------------------------------

def code_delay(s, dly):
    """clk_e delay at dqs_delay code dly: linear between the measured codes, and beyond the last measured
    code along the last two (a code whose run lost edges is not in the figures)."""
    x, y = np.asarray(s["dly"], float), np.asarray(s["delay"], float)
    if dly > x[-1] and len(x) >= 2:
        return float(y[-1] + (dly - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2]))
    if dly < x[0] and len(x) >= 2:
        return float(y[0] + (dly - x[0]) * (y[1] - y[0]) / (x[1] - x[0]))
    return float(np.interp(dly, x, y))


def strobe_delay(fig, dly, dsk, odd=False):
    """DRAM strobe edge to the latch's clock crossing at dqs_delay dly and deskew dsk (the strobe was
    measured at deskew fig["strobe"]["dsk"], 32); the clk_o latch's by the spacing later."""
    d = code_delay(fig["strobe"], dly)
    s = fig["strobe"]
    ds = fig["deskew"]
    d += ds[int(dsk)] - ds[int(s.get("dsk", 32))]
    if odd:
        d += fig["spacing"]
    return d


def sample_instant(fig, dly, dsk, odd=False):
    """The sampling instant after the bit's launch: the edge sent one UI before the bit, its path delay,
    the aperture."""
    return strobe_delay(fig, dly, dsk, odd) - UI + fig["aperture"]


def place(fig, t_target):
    """dqs_delay and deskew codes for a sampling instant t_target (the lane's placement: dqs_delay to the
    nearest code with deskew 32, deskew for the rest), and the instant they give."""
    s = fig["strobe"]
    need = t_target + UI - fig["aperture"]
    codes = np.arange(int(min(s["dly"])), int(max(s["dly"])) + 1)
    fine = np.interp(codes, s["dly"], s["delay"])
    dly = int(codes[np.argmin(np.abs(fine - need))])
    ds = np.asarray(fig["deskew"])
    rest = need - float(np.interp(dly, s["dly"], s["delay"])) + ds[int(s.get("dsk", 32))]
    dsk = int(np.argmin(np.abs(ds - rest)))
    return dly, dsk, sample_instant(fig, dly, dsk)


def choose_vref(fig, centre):
    """The VREF code whose offset to the reference code best moves the eye's centre (V, at the reference
    code) onto the latch's threshold; returns (code, shift of x in V)."""
    vr = np.asarray(fig["vref"])
    shifts = fig["vref_gain"] * (vr - vr[fig["vref_code"]])
    code = int(np.argmin(np.abs(centre + shifts)))
    return code, float(shifts[code])


def budget(fig, dt=2e-12):
    """The budget at a corner from its figures: the model's choices, the eyes, the margins, the items.

    Returns {"print": [(name, value, fmt)], "json": {...}, "eye": (t, v, ber), ...}."""
    P = []

    def pr(name, value, fmt="{:.4g}"):
        P.append((name, value, fmt))

    pd_h, ts0, (tau, wt) = choose_dfe(fig)
    w, rho = dfe_table(fig)[(tau, wt)]
    pr("# the model's choices, as training would make them (model/link.py)", 0)
    pr("tau_code", tau, "{:d}")
    pr("wt_code", wt, "{:d}")
    pr("dfe_w_mv", w * 1e3)
    pr("dfe_rho", rho)
    pr("pd_eye_height_mv", pd_h * 1e3)
    pr("pd_t_sample_ps", ts0 * 1e12)
    # the statistical eye at these codes, over a UI and a half about the peak-distortion instant
    t, v, ber = stat_eye(fig, w, rho, ts0 - 0.75 * UI, ts0 + 0.75 * UI, dt=dt)
    # VREF: centre the eye at ts0 on the threshold
    h, lo, hi = eye_height_at(t, v, ber, ts0)
    centre = (lo + hi) / 2 if h > 0 else 0.0
    vref_code, shift = choose_vref(fig, centre)
    # the threshold sits at v = -shift in the reference code's x
    thr = -shift
    wd = eye_width(t, v, ber, thr)
    if wd is None:
        t_l = t_r = ts0
        width = 0.0
    else:
        t_l, t_r, width = wd
    t_c = (t_l + t_r) / 2
    dly, dsk, t_pl = place(fig, t_c)
    h_pl, lo_pl, hi_pl = eye_height_at(t, v, ber, t_pl, shift=thr)
    pr("vref_code", vref_code, "{:d}")
    pr("vref_mv", fig["vref"][vref_code] * 1e3)
    pr("vref_centre_err_mv", ((lo_pl + hi_pl) / 2) * 1e3 if h_pl > 0 else float("nan"))
    pr("t_centre_ps", t_c * 1e12)
    pr("dly_code", dly, "{:d}")
    pr("dsk_code", dsk, "{:d}")
    pr("t_sample_ps", t_pl * 1e12)

    # timing items of architecture.md's table, each side
    s = fig["strobe"]
    step_dly = float(np.mean(np.diff(s["delay"]) / np.diff(s["dly"])))
    ds = np.asarray(fig["deskew"])
    step_dsk = float(np.max(np.abs(np.diff(ds))))
    sup = fig.get("supply_step")
    items = {
        "dly_track": abs(step_dly),                       # dqs_delay under tracking, +-1 step
        "deskew": step_dsk / 2,                           # deskew +-1/2 step (its drift: the drift run)
        "spacing": abs(fig["spacing"]) / 2,               # clk_e against clk_o, half of it
        "supply": max(abs(sup["up"]), abs(sup["down"])) if sup else float("nan"),   # 5% VDD step (L4)
        "temp": T_ITEM_TEMP,                              # allocation, before the drift run
    }
    fixed = sum(items.values())
    pr("# timing items, each side (architecture.md, Budgets); random jitter is in the statistical eye", 0)
    pr("t_item_rj_ps_rms", fig["jitter_rms"] * 1e12)
    pr("t_item_dly_track_ps", items["dly_track"] * 1e12)
    pr("t_item_deskew_ps", items["deskew"] * 1e12)
    pr("t_item_spacing_ps", items["spacing"] * 1e12)
    pr("t_item_supply_ps", items["supply"] * 1e12)
    if sup:
        pr("t_item_supply_up_ps", sup["up"] * 1e12)
        pr("t_item_supply_down_ps", sup["down"] * 1e12)
    pr("t_item_temp_ps", items["temp"] * 1e12)
    pr("t_items_fixed_ps", fixed * 1e12)

    d_l, d_r = t_pl - t_l, t_r - t_pl
    tm = (min(d_l, d_r) - fixed) / UI if width > 0 else -1.0
    # edge slope: the 1e-12 boundary's slope at the eye's edges, against time
    slope = edge_slope(t, v, ber, t_l, t_r, thr)
    pr("# eyes at 1e-12 (statistical: noise and jitter below)", 0)
    pr("noise_mv_rms", fig["noise_rms"] * 1e3)
    pr("jitter_ps_rms", fig["jitter_rms"] * 1e12)
    pr("eye_height_mv", h_pl * 1e3)
    pr("voltage_margin_mv", (h_pl - OFFSET_BOUND) * 1e3)
    pr("eye_left_ps", t_l * 1e12)
    pr("eye_right_ps", t_r * 1e12)
    pr("eye_width_ui", width / UI)
    pr("edge_slope_mv_per_ps", slope * 1e-9)
    pr("strobe_to_left_ps", d_l * 1e12)
    pr("strobe_to_right_ps", d_r * 1e12)
    pr("# timing_margin is before the drift run (its temperature item is the allocation)", 0)
    pr("timing_margin_ui", tm)
    js = {name: value for name, value, _ in P if not name.startswith("#")}
    js["corner"] = fig["corner"]
    return {"print": P, "json": js, "eye": (t, v, ber), "thr": thr,
            "codes": dict(tau=tau, wt=wt, vref=vref_code, dly=dly, dsk=dsk), "w": w, "rho": rho}


def edge_slope(t, v, ber, t_l, t_r, thr):
    """|dV/dt| of the 1e-12 boundary where it crosses the threshold at the eye's two edges (the smaller),
    V/s: how fast the eye opens in voltage against time at its edges (R8)."""
    def boundary(tq):
        i = int(np.argmin(np.abs(t - tq)))
        o = opening(v, ber[i] <= BER)
        return o
    slopes = []
    for te, sgn in ((t_l, 1), (t_r, -1)):
        ti = te + sgn * 10e-12
        o = boundary(ti)
        if o is None:
            continue
        # the eye opens by (high - low) over 10 ps inward: half of it a side
        slopes.append((o[1] - o[0]) / 2 / 10e-12)
    return min(slopes) if slopes else float("nan")
