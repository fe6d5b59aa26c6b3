"""The byte as a bit-level decision function: what the logic benches run the RTL against.

    b = ByteModel(fig, skew=None, seed=1)
    words = b.read(bits, codes)

`bits` holds the DRAM's sent bits of one read burst, one list a DQ (8 lists of 16 (bl + 1) bits); `read`
returns, for each DQ, the 2:8's q words as the logic receives them (8-bit ints, q7 the first bit in time),
len(bits[i]) / 8 of them. Each call is one burst after a gap: the network starts at rest (v_F = 0), the
amplifier at its long-zero output, and the samplers decide the preamble's three undriven zeros first.

The decisions, as model/link.py writes them (docs/interfaces.md, "Clocks and framing"):

    launch of bit m on DQ i        m UI + skew_i                          (bit 0 with the strobe's r3)
    its sampling instant           (m - 1) UI + D(dly) + dsk(code_i) - dsk(32) + aperture + e_m
                                   (the strobe edge sent one UI before the bit; odd bits on clk_o,
                                   the spacing later; e_m Gaussian jitter, jitter_rms)
    the amplifier's output there   y = base + gain_vref (VREF(vref) - VREF(ref)) + sum_m' b[m'] p(t - launch m')
    the latch's decision           1 when y - v_F - th_l + n > 0, n Gaussian (noise_rms)
    feedback                       v_F <- rho v_F + w d  after each decision (d = +-1), IIR codes of bit i
    latch threshold                th_l = trim_l - o_l: o_l the latch's own offset (seeded, offset_sigma,
                                   positive o_l decides 1 more often), trim_l sign-magnitude (bit 5 set:
                                   raises the threshold), step trim_step, at most trim_range

The decision slots are the strobe's edges: r1, f1, r2 (the preamble: bits -3, -2, -1, undriven, 0 V), then
f2 (bit 0, clk_e) .. r10 (bit 15); an instant off by more than half a UI reads the neighbouring bit out of
the superposed waveform, which is a bit slip. The clk_e latch (even slots) and the clk_o latch (odd) have
their own offsets and trims. sclk frames 8 decisions from the one on f2: word j is decisions 8j .. 8j+7.
cal = 1 ties both amplifier inputs to VREF: y is then 0 (the amplifier's own offset is counted in the
latch's) and a decision is the sign of o_l - trim_l (less v_F, when the feedback is on) plus noise.
fb_en = 0 or wt = 0 opens the feedback.

The DQ-to-DQS skews, unless given, are drawn from random.Random(seed): uniform in +-SKEW_SPREAD, a stated
spread (LPDDR4's tDQSQ is 0.18 UI; 0.1 UI a side keeps the per-bit deskew search of +-0.5 UI meaningful).
"""

import random

import numpy as np

from . import link

UI = link.UI
SKEW_SPREAD = 0.1 * UI          # s, stated DQ-to-DQS skew spread, uniform +-
NPRE_DEC = link.PRE             # preamble decisions before bit 0


def trim_value(code, step, rng):
    """Sign-magnitude trim (bit 5 the sign, 1 raises the threshold), in V, clipped at +-rng."""
    mag = min((int(code) & 31) * step, rng)
    return mag if (int(code) >> 5) & 1 else -mag


class ByteModel:
    def __init__(self, fig, skew=None, seed=1):
        self.fig = fig
        self.seed = seed
        r = random.Random(seed)
        self.skew = list(skew) if skew is not None else [r.uniform(-SKEW_SPREAD, SKEW_SPREAD) for _ in range(8)]
        if len(self.skew) != 8:
            raise ValueError("skew: 8 DQ-to-DQS skews in s")
        # per-latch offsets, (clk_e, clk_o) for each DQ
        self.offset = [(r.gauss(0, fig["offset_sigma"]), r.gauss(0, fig["offset_sigma"])) for _ in range(8)]
        self.rng = np.random.default_rng(seed)
        self.table = link.dfe_table(fig)
        self.tp, self.yp = link.pulse(fig)
        self.base = fig["pulse_base"]
        self.ref = fig.get("vref_code", int(np.argmin(np.abs(np.asarray(fig["vref"]) - (fig["dq_high"] + fig["dq_low"]) / 2))))

    def _p(self, t):
        return link.p_at(self.fig, t)

    def read(self, bits, codes):
        if len(bits) != 8:
            raise ValueError("bits: one list a DQ, 8 of them")
        fig = self.fig
        vr = fig["vref"]
        shift = fig["vref_gain"] * (vr[int(codes["vref"])] - vr[self.ref])
        cal = bool(codes.get("cal", 0))
        out = []
        for i in range(8):
            b = np.asarray(bits[i], float)
            n = len(b)
            if n % 8:
                raise ValueError(f"bits[{i}]: {n} bits, not whole words")
            tau, wt = int(codes["tau"][i]), int(codes["wt"][i])
            fb = bool(codes.get("fb_en", 1)) and wt != 0
            w, rho = self.table[(tau, wt)] if fb else (0.0, 0.0)
            # slots m = -3 .. n-1; even m: clk_e, odd m: clk_o
            m = np.arange(-NPRE_DEC, n)
            odd = (m % 2) != 0
            ts_e = link.sample_instant(fig, codes["dly"], codes["dsk"][i], odd=False)
            ts_o = link.sample_instant(fig, codes["dly"], codes["dsk"][i], odd=True)
            t_s = m * UI + np.where(odd, ts_o, ts_e) + self.rng.normal(0.0, fig["jitter_rms"], len(m))
            launch = np.arange(n) * UI + self.skew[i]
            if cal:
                y = np.zeros(len(m))
            else:
                y = self.base + shift + (self._p(t_s[:, None] - launch[None, :]) * b[None, :]).sum(axis=1)
            th = np.array([trim_value(codes["trim_o" if o else "trim_e"][i], fig["trim_step"], fig["trim_range"])
                           - self.offset[i][1 if o else 0] for o in odd])
            noise = self.rng.normal(0.0, fig["noise_rms"], len(m))
            vf = 0.0
            dec = np.empty(len(m), int)
            for j in range(len(m)):
                x = y[j] - vf - th[j] + noise[j]
                dec[j] = 1 if x > 0 else 0
                vf = rho * vf + w * (1 if dec[j] else -1)
            data = dec[NPRE_DEC:]
            words = [int("".join(str(x) for x in data[k:k + 8]), 2) for k in range(0, n, 8)]
            out.append(words)
        return out
