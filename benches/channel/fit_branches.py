"""Design script of the channel fixture (benches/fixtures/channel.sp): derives the weights of its skin and
dielectric branches and measures what lumping the line costs. It writes nothing; channel.sp is hand-written
from what it prints.

1. Skin effect. A series R||L pair of resistance R_k and corner f_k = R_k / (2 pi L_k) has the impedance
   R_k x^2/(1+x^2) + j R_k x/(1+x^2), x = f/f_k: its resistance rises from 0 to R_k around f_k. Three
   pairs at 40 MHz, 420 MHz and 4.6 GHz, weighted by least squares (relative error) so that their summed
   resistance is Rac * sqrt(f / 800 MHz) from 50 MHz to 10 GHz.
2. Dielectric. A series R-C branch has the conductance (1/R) x^2/(1+x^2), x = f/f_d: two branches at
   190 MHz and 3.5 GHz, weighted so that their conductance is omega C tan_d from 100 MHz to 6.4 GHz.
3. Lumping. The channel as channel.sp builds it (LC cells of 2 to 3 mm, loss lumped every two cells, Rdc once a
   segment) against the distributed line with the same impedance and admittance per mm (the telegrapher's
   solution, cosh/sinh of gamma l), both between 50 ohm: the difference in insertion loss and in delay.

Run: python3 benches/channel/fit_branches.py   (numpy only)
"""

import numpy as np

F0 = 800e6
TWO_PI = 2 * np.pi
SKIN_CORNERS = [40e6, 420e6, 4.6e9]
DIEL_CORNERS = [190e6, 3.5e9]


def branch(fc, f):
    """Real and imaginary parts of a unit branch (R||L or series R-C as a conductance) at f."""
    x = f[:, None] / np.array(fc)[None, :]
    return x**2 / (1 + x**2), x / (1 + x**2)


def fit(fc, flo, fhi, power):
    f = np.geomspace(flo, fhi, 300)
    re, _ = branch(fc, f)
    target = (f / F0) ** power
    w, *_ = np.linalg.lstsq(re / target[:, None], np.ones_like(target), rcond=None)
    return np.round(w, 3)


def report(name, fc, w, flo, fhi, power):
    f = np.geomspace(flo, fhi, 300)
    re, _ = branch(fc, f)
    err = (re @ w) / (f / F0) ** power - 1
    at_f0 = (branch(fc, np.array([F0]))[0] @ w)[0]
    print(f"{name}: corners {[f'{c / 1e9:g} GHz' for c in fc]}, weights {[float(v) for v in w]}, "
          f"error {err.min() * 100:+.1f}..{err.max() * 100:+.1f}% over {flo / 1e9:g}..{fhi / 1e9:g} GHz, "
          f"{at_f0:.3f} at 800 MHz")


# ---- the channel as channel.sp builds it (segment: length in units, td a cell, z0, rac a unit, tan_d, Rdc)
SEGMENTS = [  # DRAM side first
    ("DRAM package", 1, 12.4e-12, 45.0, 6.94, 0.01, 0.18),
    ("board", 8, 20.84e-12, 50.0, 9.031, 0.02, 0.64),
    ("controller package", 1, 18.6e-12, 45.0, 10.41, 0.01, 0.28),
]


def unit_parts(f, td, z0, rac, tand, ws, wd):
    """Series skin impedance and the two dielectric admittances of one unit (two cells)."""
    w = TWO_PI * f
    zs = sum(k * rac * 1j * w * (k * rac / (TWO_PI * fc)) / (k * rac + 1j * w * k * rac / (TWO_PI * fc))
             for k, fc in zip(ws, SKIN_CORNERS))
    c2 = 2 * td / z0
    yd = []
    for k, fd in zip(wd, DIEL_CORNERS):
        rd = 1 / (k * TWO_PI * F0 * c2 * tand)
        cd = 1 / (TWO_PI * fd * rd)
        yd.append((1j * w * cd) / (1 + 1j * w * cd * rd))
    # the cell capacitance less what its branch adds at 800 MHz: Cd / (1 + (F0/fd)^2), Cd = k c2 tand F0/fd
    cfix = [td / z0 - k * c2 * tand * (F0 / fd) / (1 + (F0 / fd) ** 2) for k, fd in zip(wd, DIEL_CORNERS)]
    return zs, yd, cfix


def abcd_series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]])


def abcd_shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]])


def cascade(*ms):
    out = ms[0]
    for m in ms[1:]:
        out = np.einsum("ijf,jkf->ikf", out, m)
    return out


def s21(m, z=50.0):
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    return 2 / (a + b / z + c * z + d)


def lumped(f, ws, wd):
    w = TWO_PI * f
    parts = []
    for _, n, td, z0, rac, tand, rdc in SEGMENTS:
        zs, yd, cfix = unit_parts(f, td, z0, rac, tand, ws, wd)
        unit = cascade(abcd_series(1j * w * z0 * td), abcd_shunt(1j * w * cfix[0] + yd[0]),
                       abcd_series(1j * w * z0 * td + zs), abcd_shunt(1j * w * cfix[1] + yd[1]))
        seg = abcd_series(rdc + 0j * f)
        for _ in range(n):
            seg = cascade(seg, unit)
        parts.append(seg)
    return cascade(*parts)


def distributed(f, ws, wd):
    w = TWO_PI * f
    parts = []
    for _, n, td, z0, rac, tand, rdc in SEGMENTS:
        zs, yd, cfix = unit_parts(f, td, z0, rac, tand, ws, wd)
        zu = 2j * w * z0 * td + zs + rdc / n  # per unit (two cells), Rdc spread along the segment
        yu = 1j * w * (cfix[0] + cfix[1]) + yd[0] + yd[1]
        gl = np.sqrt(zu * yu) * n  # gamma x length
        zc = np.sqrt(zu / yu)
        parts.append(np.array([[np.cosh(gl), zc * np.sinh(gl)], [np.sinh(gl) / zc, np.cosh(gl)]]))
    return cascade(*parts)


def main():
    ws = fit(SKIN_CORNERS, 50e6, 10e9, 0.5)
    wd = fit(DIEL_CORNERS, 100e6, 6.4e9, 1.0)
    report("skin (R||L pairs)", SKIN_CORNERS, ws, 50e6, 10e9, 0.5)
    report("dielectric (R-C branches)", DIEL_CORNERS, wd, 100e6, 6.4e9, 1.0)

    f = np.arange(1, 2001) * 10e6  # 10 MHz .. 20 GHz
    sl, sd = s21(lumped(f, ws, wd)), s21(distributed(f, ws, wd))
    il_l, il_d = -20 * np.log10(abs(sl)), -20 * np.log10(abs(sd))
    ph_l, ph_d = np.unwrap(np.angle(sl)), np.unwrap(np.angle(sd))
    for fq in (400e6, 800e6, 1.6e9, 3.2e9):
        i = int(round(fq / 10e6)) - 1
        print(f"insertion loss at {fq / 1e9:g} GHz: ladder {il_l[i]:.3f} dB, distributed line {il_d[i]:.3f} dB")
    for fhi in (3.2e9, 10e9, 20e9):
        band = f <= fhi
        dil = np.abs(il_l - il_d)[band].max()
        dtd = (np.abs(ph_l - ph_d) / (TWO_PI * f))[band].max()
        print(f"ladder vs line to {fhi / 1e9:g} GHz: loss within {dil:.3f} dB, phase delay within {dtd * 1e12:.2f} ps")


if __name__ == "__main__":
    main()
