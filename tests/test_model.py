"""Tests of the model (model/): fast, no ngspice. The figures here are synthetic (a known pulse), written
beside each test; the corners' measured figures are model/data/*.json."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(__file__), "..")))

from model import link, byte  # noqa: E402

UI = link.UI
T_S = 1.2e-9          # the synthetic pulse's sampling instant after the launch


def known_fig(h0=0.2, b1=0.1, r=0.5, w=0.05, rho=0.5, noise=0.0, jitter=0.0, offset_sigma=0.0):
    """A pulse with cursors h_0 = h0 and h_j = b1 r^(j-1) (j >= 1) at T_S + j UI, linear between them and
    zero before T_S - UI; DFE codes all (w, rho); a linear strobe path."""
    k = np.arange(-4, 16)
    h = np.where(k == 0, h0, np.where(k >= 1, b1 * r ** (k - 1.0), 0.0))
    t = T_S + k * UI
    dfe = [{"tau": a, "wt": b, "w": (w if b else 0.0), "rho": rho} for a in range(8) for b in range(8)
           if a == 4 or b == 4]
    return {
        "corner": "test", "vdd": 1.2, "temp": 25, "vddq": 0.6, "ui": UI,
        "dq_high": 0.36, "dq_low": 0.0, "vref": list(np.linspace(0.1, 0.3, 64)), "vref_code": 32,
        "pulse": {"t": list(t), "y": list(h)}, "pulse_base": -h.sum() / 2, "vref_gain": -2.0,
        "dfe": dfe, "trim_step": 3e-3, "trim_range": 45e-3, "offset_sigma": offset_sigma,
        "noise_rms": noise, "aperture": 25e-12,
        # delay(dly) = 1.0 ns + 12.5 ps x dly (UI = 50 codes); T_S is met at dly = 64
        "strobe": {"dly": [0, 127], "delay": [1.0e-9, 1.0e-9 + 127 * 12.5e-12], "dsk": 32},
        "deskew": list(np.arange(64) * 8e-12), "spacing": 0.0, "jitter_rms": jitter,
        "supply_step": {"up": 0.0, "down": 0.0},
    }


def test_iir_recursion_against_closed_form():
    rng = np.random.default_rng(4)
    d = rng.choice([-1.0, 1.0], 40)
    for w, rho, v0 in ((0.05, 0.45, 0.0), (0.02, 0.9, -0.1), (0.1, 0.0, 0.03)):
        assert np.allclose(link.iir(w, rho, d, v0), link.iir_closed(w, rho, d, v0), atol=1e-15)
    # the long-zero state: -w / (1 - rho)
    v = link.iir(0.05, 0.5, -np.ones(200))
    assert v[-1] == pytest.approx(-0.1, rel=1e-12)


def test_peak_distortion_of_a_known_pulse():
    # the DFE matches the tail (w = b1 / 2, rho = r): every residual cursor is 0, and the inner eye is h0
    # less what the preamble's three zeros leave of the long-zero state (R4): w rho^3 / (1 - rho)
    fig = known_fig(h0=0.2, b1=0.1, r=0.5, w=0.05, rho=0.5)
    k, h = link.cursors(fig, T_S)
    assert np.allclose(link.residual(h, k, 0.05, 0.5)[k >= 1], 0.0, atol=1e-12)
    lo, hi = link.pd_eye(h, k, 0.05, 0.5, fig["pulse_base"])
    assert lo - hi == pytest.approx(0.2 - 0.05 * 0.5 ** 3 / 0.5, abs=1e-6)
    # without feedback: h0 less every post-cursor's sum
    lo, hi = link.pd_eye(h, k, 0.0, 0.0, fig["pulse_base"])
    assert lo - hi == pytest.approx(0.2 - 0.1 / 0.5 * (1 - 0.5 ** int(k.max())), abs=1e-6)


def test_statistical_eye_of_a_known_pulse():
    # no ISI, Gaussian noise sigma: BER = Q((h0/2 - |v|) / sigma) / ... ; the 1e-12 height is
    # h0 - 2 sigma Q^-1(2e-12) (each of the two tails carries half the BER)
    sigma = 2e-3
    fig = known_fig(h0=0.2, b1=0.0, w=0.0, rho=0.0, noise=sigma)
    t, v, ber = link.stat_eye(fig, 0.0, 0.0, T_S - 2e-12, T_S + 2e-12, dt=2e-12)
    h, lo, hi = link.eye_height_at(t, v, ber, T_S)
    from scipy.special import erfcinv
    q = math.sqrt(2) * erfcinv(2 * 2e-12)
    assert h == pytest.approx(0.2 - 2 * sigma * q, abs=0.6e-3)
    assert (lo + hi) / 2 == pytest.approx(0.0, abs=0.3e-3)


def test_eye_for_bursts_matches_the_peak_distortion_bound():
    fig = known_fig(h0=0.2, b1=0.1, r=0.5, w=0.05, rho=0.5)
    bursts = [[1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0], [1, 1, 1, 1, 0, 0, 0, 0] * 2]
    h = link.eye_for_bursts(fig, bursts, {"tau": 4, "wt": 4}, T_S)
    k, hh = link.cursors(fig, T_S)
    lo, hi = link.pd_eye(hh, k, 0.05, 0.5, fig["pulse_base"])
    assert h >= lo - hi - 1e-9
    assert h <= 0.2 + 1e-9


def ideal_codes(fig, shift_ui=0.0):
    dly = (T_S + shift_ui * UI + UI - fig["aperture"] - 1.0e-9) / 12.5e-12
    assert abs(dly - round(dly)) < 1e-6 and 0 <= round(dly) <= 127
    return {"vref": 32, "dly": int(round(dly)), "dsk": [32] * 8, "tau": [4] * 8, "wt": [0] * 8,
            "trim_e": [0] * 8, "trim_o": [0] * 8, "fb_en": 0, "cal": 0}


def words_of(bits):
    return [int("".join(map(str, bits[i:i + 8])), 2) for i in range(0, len(bits), 8)]


def test_byte_read_framing_and_a_slipped_bit():
    fig = known_fig(h0=0.2, b1=0.0, w=0.0, rho=0.0)
    rng = np.random.default_rng(7)
    bits = [[1] + list(rng.integers(0, 2, 31)) for _ in range(8)]
    b = byte.ByteModel(fig, skew=[0.0] * 8, seed=1)
    got = b.read(bits, ideal_codes(fig))
    assert got == [words_of(x) for x in bits]          # q7 the first bit in time, 4 words of BL32
    # the strobe one UI late: the decision on f2 takes bit 1, so every word is the stream one bit on
    late = b.read(bits, ideal_codes(fig, shift_ui=1.0))
    assert late == [words_of(x[1:] + [0]) for x in bits]
    # one UI early: bit 0's slot reads the preamble's last undriven zero
    early = b.read(bits, ideal_codes(fig, shift_ui=-1.0))
    assert early == [words_of([0] + x[:-1]) for x in bits]
    # a phase 0.4 UI off stays on its own bit with this ISI-free pulse
    dly = ideal_codes(fig)["dly"] + 20                   # +250 ps = 0.4 UI
    assert b.read(bits, dict(ideal_codes(fig), dly=dly)) == [words_of(x) for x in bits]


def test_cal_gives_the_offsets_sign():
    fig = known_fig(h0=0.2, b1=0.0, w=0.0, rho=0.0, offset_sigma=6e-3)
    b = byte.ByteModel(fig, skew=[0.0] * 8, seed=3)
    bits = [[1, 0] * 8 for _ in range(8)]
    codes = dict(ideal_codes(fig), cal=1)
    got = b.read(bits, codes)
    for i in range(8):
        dec = [int(c) for w in got[i] for c in f"{w:08b}"]
        o_e, o_o = b.offset[i]
        assert dec[0::2] == [int(o_e > 0)] * 8         # even slots: the clk_e latch
        assert dec[1::2] == [int(o_o > 0)] * 8         # odd slots: the clk_o latch
    # a trim larger than the offset and of its sign turns the decisions over (bit 5 set raises the threshold)
    i = 0
    o_e, o_o = b.offset[i]
    mag = min(31, int(abs(o_e) / fig["trim_step"]) + 2)
    te = [0] * 8
    te[i] = (32 if o_e > 0 else 0) | mag
    got = b.read(bits, dict(codes, trim_e=te))
    dec = [int(c) for w in got[i] for c in f"{w:08b}"]
    assert dec[0::2] == [int(o_e < 0)] * 8


def test_committed_figures_are_whole():
    from model import figures
    for corner in ("tt", "ss", "ff"):
        path = os.path.join(figures.DATA, f"{corner}.json")
        if not os.path.exists(path):
            pytest.fail(f"model/data/{corner}.json is missing")
        fig = figures.load(corner)
        assert figures.check(fig) == [], corner
        assert fig["corner"] == corner and len(fig["vref"]) == 64 and len(fig["deskew"]) == 64


def test_pulse_with_a_running_pulse_takes_its_cursors_at_its_instant():
    """pulse(): with fig["pulse_run"] the cursors at its instant are the running pulse's, the shape between
    them the held one's plus a correction linear between cursors; without it the held pulse unchanged."""
    fig = known_fig()
    t, y = link.pulse(fig)
    assert np.array_equal(y, np.asarray(fig["pulse"]["y"]))
    tg = np.arange(-0.5e-9, 10e-9, 5e-12)
    held = np.interp(tg, t, y)
    fig["pulse"] = {"t": list(tg), "y": list(held)}
    bump = 0.03 * np.exp(-0.5 * ((tg - (T_S + UI)) / 50e-12) ** 2)      # a kick 1 UI after the instant
    fig["pulse_run"] = {"t": list(tg), "y": list(held + bump), "t_sample": T_S}
    t2, y2 = link.pulse(fig)
    k, h = link.cursors(fig, T_S, 6)
    assert h[k == 1][0] == pytest.approx(np.interp(T_S + UI, tg, held + bump), abs=1e-9)
    assert h[k == 0][0] == pytest.approx(np.interp(T_S, tg, held), abs=1e-6)
    # half a UI off the instant the correction is half the cursor's, not the bump's shape
    mid = T_S + 1.5 * UI
    assert np.interp(mid, t2, y2) - np.interp(mid, tg, held) == pytest.approx(0.015, rel=1e-3)
