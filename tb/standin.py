"""A plain stand-in for the analog byte, for the logic bench's cases that need no model.

It is not the link model (model/byte.py) and gives no figure of the design: it only has an eye that the RTL
can find, with the same interface as ByteModel.read (8 lists of sent bits in, 8 lists of 2:8 words out, q7
first in time). Its sampling instant is a straight line in the codes; a phase off by half a UI or more takes
the neighbouring bit (a slip); inside its eye (a timing half-width and a VREF window that the DFE codes widen
toward tau 3, wt 4) a decision is the sent bit, outside it a coin toss (seeded). With cal = 1 a decision is the
sign of the latch's own offset less its trim, plus seeded noise.
"""

import random

UI = 625e-12


class StandInByte:
    def __init__(self, seed=1, skew_ps=None, t_dly_ps=4.4, t_dsk_ps=8.0, centre_ps=560.0,
                 eye_half_ps=190.0, vref_centre=27, offset_mv=None):
        self.rng = random.Random(seed)
        self.skew = skew_ps or [self.rng.uniform(-60, 60) for _ in range(8)]
        self.t_dly = t_dly_ps
        self.t_dsk = t_dsk_ps
        self.centre = centre_ps          # the phase (dly * t_dly + dsk * t_dsk + skew) at a bit's eye centre
        self.eye_half = eye_half_ps
        self.vref_c = vref_centre
        self.offset = offset_mv or [[self.rng.gauss(0, 8) for _ in range(2)] for _ in range(8)]
        self.trim_step_mv = 2.0
        self.drift_ps = 0.0              # added to every bit's phase (tracking cases)

    def phase(self, i, codes):
        return codes["dly"] * self.t_dly + codes["dsk"][i] * self.t_dsk + self.skew[i] + self.drift_ps

    def slip_of(self, i, codes):
        """e: the decision framed as bit j takes sent bit j + e."""
        x = (self.phase(i, codes) - self.centre) / (UI * 1e12)
        return int(round(x)), x - round(x)

    def read(self, bits, codes):
        words = []
        for i in range(8):
            n = len(bits[i])
            if codes["cal"]:
                r = []
                for j in range(n):
                    latch = j & 1
                    tc = codes["trim_o" if latch else "trim_e"][i]
                    t = (tc & 31) * self.trim_step_mv * (1 if tc & 32 else -1)
                    v = self.offset[i][latch] - t + self.rng.gauss(0, 0.8)
                    r.append(1 if v > 0 else 0)
            else:
                e, frac = self.slip_of(i, codes)
                vwin = 10 - 2 * abs(codes["wt"][i] - 4) - abs(codes["tau"][i] - 3)
                half = self.eye_half * (0.6 + 0.05 * max(vwin, 0))
                ok = abs(frac) * UI * 1e12 < half and abs(codes["vref"] - self.vref_c) <= max(vwin, 0)
                r = []
                for j in range(n):
                    k = j + e
                    b = bits[i][k] if 0 <= k < n else 0
                    if not ok and self.rng.random() < 0.5:
                        b ^= 1
                    r.append(b)
            w = []
            for k in range(n // 8):
                v = 0
                for b in r[8 * k:8 * k + 8]:
                    v = (v << 1) | b
                w.append(v)
            words.append(w)
        return words
