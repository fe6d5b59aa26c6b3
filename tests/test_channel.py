"""Checks of the bench fixtures benches/fixtures/channel.sp and benches/fixtures/driver.sp.

test_pulse_ac_matches_tran
    The channel's S21 from an ngspice ac run (50 ohm at both ends, 0..20 GHz in 10 MHz steps) times the
    spectrum of a one-UI pulse (0..1 V, 625 ps wide at 50%, 120 ps edges, behind 50 ohm), brought back to
    time by an inverse FFT, must equal the same pulse sent through the channel in an ngspice transient.
    Both responses share the time origin (the pulse starts rising at t = 0 in both); nothing is aligned.

    Bound: the largest difference over 0..20 ns is under 1% of the peak (3 mV on a peak of 330 mV). Why
    this bound:
    - What the check is for: an element whose ac and transient models differ (TXL and CPL have no valid
      ac: a TXL channel makes the ac run singular and the test fails there; LTRA stalls; a behavioural or
      frequency-domain element is linearised in ac), a non-causal ladder, a wrong sign or ground. These
      move the response by far more than the bound.
    - What a correct ladder still shows: the transient's time discretisation (trapezoidal rule, 1 ps
      steps: phase error (w dt)^2/12, 3e-5 at 3 GHz), the ac grid's truncation at 20 GHz (the pulse's
      spectrum times S21 is down some 80 dB there) and the 10 MHz grid's wrap-around (a 100 ns period,
      far past the tail). Measured: 0.02% with 1 ps steps, 0.13% with 5 ps steps.
    - What the lane needs: the model takes its pulse responses from ngspice transients; 1% of the peak
      is a few mV at the receiver, under a tenth of the 50 mV eye and far inside the 20% model/transistor
      agreement row.
    The test prints both peaks, the time of each and the error.

test_driver_levels
    drv_far is a 40 ohm Thevenin source of data x vddq: into 60 ohm it gives vddq x 60/100, it sinks the
    same magnitude from a pad pulled up, and with en low it leaves the pad to its 1 Mohm leakage.

Both run ngspice (one thread, in a temporary folder removed after the test); a missing ngspice or a failed run
fails the test, it never skips.
"""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "benches" / "fixtures" / "channel.sp"
DRIVER = ROOT / "benches" / "fixtures" / "driver.sp"

# the one-UI pulse
UI = 625e-12  # width at 50%
TR = 120e-12  # 0..100% edge
# the ac grid: 0..20 GHz in 10 MHz steps (period of the inverse FFT: 100 ns)
DF = 10e6
FMAX = 20e9
# the comparison window and the time step of both responses
TSTOP = 20e-9
DT = 1e-12
BOUND = 0.01  # of the peak


@pytest.fixture
def workdir():
    """A temporary folder for the decks and ngspice's output, removed after the test."""
    with tempfile.TemporaryDirectory(prefix="coir_channel_") as tmp:
        yield Path(tmp)


def run_ngspice(folder: Path, deck: str, name: str) -> str:
    """Run one deck in batch mode in `folder`; fail on a missing ngspice or any error."""
    exe = shutil.which("ngspice")
    assert exe is not None, "ngspice is not on PATH: the channel's checks need it"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    path = folder / name
    path.write_text(deck)
    proc = subprocess.run([exe, "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          timeout=600, env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0, f"ngspice failed on {name}:\n{log[-3000:]}"
    for line in log.splitlines():
        low = line.lower()
        assert not (low.startswith("error") or "fatal" in low or "singular" in low
                    or "timestep too small" in low), f"ngspice error in {name}: {line}"
    return log


def read_columns(path: Path) -> np.ndarray:
    assert path.exists(), f"ngspice wrote no {path.name}"
    data = np.loadtxt(path)
    assert data.ndim == 2 and data.shape[0] > 10, f"{path.name} holds too few points"
    return data


def read_columns_op(path: Path) -> list[float]:
    """wrdata of an op writes one row of (index, value) pairs."""
    assert path.exists(), f"ngspice wrote no {path.name}"
    data = np.atleast_2d(np.loadtxt(path))
    return [float(v) for v in data[0, 1::2]]


def pulse_spectrum(f: np.ndarray) -> np.ndarray:
    """Spectrum of the 0..1 V trapezoid rising from t = 0: a rect of the 50% width convolved with a
    rect of the edge's length (normalised to unit area), centred at (UI + TR) / 2."""
    return UI * np.sinc(f * UI) * np.sinc(f * TR) * np.exp(-2j * np.pi * f * (UI + TR) / 2)


def test_pulse_ac_matches_tran(workdir):
    nf = int(round(FMAX / DF)) + 1
    ac_deck = f"""* channel S21: 1 V ac behind 50 ohm, 50 ohm load
.include {CHANNEL}
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Xch in out channel
Rload out 0 50
.control
set num_threads=1
ac lin {nf} 0 {FMAX:g}
wrdata h.txt v(out)
.endc
.end
"""
    tran_deck = f"""* channel pulse response: the one-UI pulse behind 50 ohm, 50 ohm load
.include {CHANNEL}
Vsrc src 0 pwl(0 0 {TR:g} 1 {UI:g} 1 {UI + TR:g} 0)
Rsrc src in 50
Xch in out channel
Rload out 0 50
.control
set num_threads=1
tran {DT:g} {TSTOP:g} 0 {DT:g}
wrdata y.txt v(out)
.endc
.end
"""
    run_ngspice(workdir, ac_deck, "ac.sp")
    run_ngspice(workdir, tran_deck, "tran.sp")

    h = read_columns(workdir / "h.txt")
    f = h[:, 0]
    assert len(f) == nf and abs(f[1] - DF) < 1.0 and abs(f[-1] - FMAX) < 1e3, "unexpected ac grid"
    # the source is 1 V behind 50 ohm: S21 = 2 v(out); the pulse is 0..1 V behind the same 50 ohm,
    # so v(out) = S21 / 2 x pulse
    s21 = 2 * (h[:, 1] + 1j * h[:, 2])
    y_f = s21 / 2 * pulse_spectrum(f)

    # inverse FFT onto a 1 ps grid: pad the spectrum with zeros above 20 GHz
    n = int(round(1 / (DF * DT)))
    spec = np.zeros(n // 2 + 1, dtype=complex)
    spec[:nf] = y_f
    spec[0] = spec[0].real
    y_ifft = np.fft.irfft(spec, n) * n * DF
    t = np.arange(n) * DT
    keep = t <= TSTOP
    t, y_ifft = t[keep], y_ifft[keep]

    tr = read_columns(workdir / "y.txt")
    y_tran = np.interp(t, tr[:, 0], tr[:, 1])

    peak_ifft, peak_tran = y_ifft.max(), y_tran.max()
    err = np.abs(y_tran - y_ifft).max()
    rel = err / peak_ifft
    print(f"\npeak from ac x pulse (inverse FFT): {peak_ifft * 1e3:.2f} mV at {t[y_ifft.argmax()] * 1e12:.0f} ps")
    print(f"peak from the ngspice transient:    {peak_tran * 1e3:.2f} mV at {t[y_tran.argmax()] * 1e12:.0f} ps")
    print(f"largest difference over 0..{TSTOP * 1e9:.0f} ns: {err * 1e3:.3f} mV, "
          f"{rel * 100:.3f}% of the peak (bound {BOUND * 100:.0f}%) at {t[np.abs(y_tran - y_ifft).argmax()] * 1e12:.0f} ps")
    assert peak_ifft > 0.05, "the pulse response has no peak: the channel or the source is broken"
    assert rel < BOUND


def test_driver_levels(workdir):
    deck = f"""* drv_far levels: 60 ohm to ground, 60 ohm to vddq, disabled
.include {DRIVER}
Vq vq 0 0.6
Vhi dhi 0 1
Vlo dlo 0 0
Von on 0 1
Voff off 0 0
* data 1 into 60 ohm to ground
X1 p1 dhi on vq drv_far
R1 p1 0 60
* data 0 from 60 ohm to vddq
X2 p2 dlo on vq drv_far
R2 p2 vq 60
* disabled, 60 ohm to vddq
X3 p3 dhi off vq drv_far
R3 p3 vq 60
.control
set num_threads=1
op
wrdata op.txt v(p1) v(p2) v(p3)
.endc
.end
"""
    run_ngspice(workdir, deck, "drv.sp")
    row = read_columns_op(workdir / "op.txt")
    v1, v2, v3 = row
    print(f"\ndata 1 into 60 ohm: {v1 * 1e3:.2f} mV (0.6 x 60/100 = 360 mV)")
    print(f"data 0 against 60 ohm to vddq: {v2 * 1e3:.2f} mV (0.6 x 40/100 = 240 mV)")
    print(f"disabled against 60 ohm to vddq: {v3 * 1e3:.2f} mV (leakage of 1 Mohm: 599.96 mV)")
    assert v1 == pytest.approx(0.36, abs=0.5e-3)
    assert v2 == pytest.approx(0.24, abs=0.5e-3)
    assert v3 == pytest.approx(0.6 * 1e6 / (1e6 + 60), abs=0.5e-3)

