#!/usr/bin/env python3
"""The bench `wake`: wake from idle, rx_bias and rx_amp settling in transistors at the corner, then the logic
(rtl/) against the model at the corner (specification row wake_from_idle, <= 32 word clocks).

  1. settle   benches/wake/wake.sp's sections, written with $SIGNOFF_HEADER and $SIGNOFF_NETLIST: rx_bias and
              rx_amp with their enables rising together at 20 ns (idle keeps rx_bias's reference on and
              turns its outputs off, cells/rx_bias.sp), DQ at a long 1 and at a long 0 (two amplifiers),
              VREF at the ladder's middle; each amplifier output loaded as in the lane (the samplers' input
              and the wire, 64 fF a side: benches/rx_amp/amp.sp's `cl`). settle_ns is the time from en to the
              last moment either amplifier's outp, outn or outp - outn is more than 1% of its final value
              (the final value: the mean of the last 20 ns of 400 ns) away from it.
  2. count    the settle count, word clocks of 10 ns, rounded up: settle = ceil(settle_ns / 10).
  3. logic    tb/test_byte.py's case `wake` at the corner: training against model/byte.py at the corner's
              figures (model/data/CORNER.json), then idles of 2, 20 and 150 us (the byte wakes itself every
              100 us for a tracking slot, case 4) each left with a data read waiting; word_clocks is the
              worst count of wclk from the idle exit to the first error-free word.

Prints: settle_ns, settle_diff_ns, settle_cm_ns, settle_count, word_clocks, and the logic case's checks and
failures (wake_checks, wake_failures). Exits non-zero when a simulation did not run or gave no figure.
"""

import json
import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

DECK = """* wake bench: rx_bias and rx_amp from en (benches/wake/run.py), corner {corner}
* ---- Include ----
.include {header}
.include {netlist}
* ---- Options ----
.option reltol=1e-4 method=gear
* ---- Parameters ----
* vr: VREF at the ladder's middle (0.20 V at VDDQ 0.6); dh: DQ's long 1 at the pad (VDDQ x 60/100);
* cl: the samplers' input and the wire a side (benches/rx_amp/amp.sp)
.param vr={{vddq/3}} dh={{vddq*0.6}} cl=64f ten=20n
* ---- Force ----
Vdd vdd 0 {{vdd}}
Ven en 0 pwl(0 0 {{ten}} 0 {{ten+100p}} {{vdd}})
Vr vr 0 {{vr}}
Vd1 dq1 0 {{dh}}
Vd0 dq0 0 0
* ---- DUT ----
* rx_bias: ibias_amp feeds amplifier 1; ibias_dqs feeds amplifier 0 (the same constant-gm current);
* ibias_dly into dqs_delay's stand-in diode
XB ia1 ia0 iy en vdd 0 rx_bias
XKY iy iy 0 0 sg13_lv_nmos w=2u l=0.5u
XA1 dq1 vr op1 on1 ia1 en 0 vdd 0 rx_amp
XA0 dq0 vr op0 on0 ia0 en 0 vdd 0 rx_amp
C1p op1 0 {{cl}}
C1n on1 0 {{cl}}
C0p op0 0 {{cl}}
C0n on0 0 {{cl}}
* ---- Control ----
.control
set num_threads=1
tran 10p 400n 0 100p
wrdata {out} v(op1) v(on1) v(op0) v(on0)
.endc
.end
"""


def settle_time(t, y, t0, frac=0.01, tail=20e-9):
    """Last time after t0 that y is more than frac of its final value from it; final = mean of the last tail."""
    tend = t[-1]
    sel = [v for tt, v in zip(t, y) if tt >= tend - tail]
    final = sum(sel) / len(sel)
    band = frac * abs(final)
    last = t0
    for tt, v in zip(t, y):
        if tt >= t0 and abs(v - final) > band:
            last = tt
    return last - t0, final


def run_settle(corner):
    env = os.environ
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(k):
            raise SystemExit(f"wake: {k} unset: run it as `signoff sim signoff/coir.toml wake --corner C`")
    d = env["SIGNOFF_DIR"]
    osdi = os.path.join(PDK, "libs.tech", "ngspice", "osdi")
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        for m in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            f.write(f"osdi {os.path.join(osdi, m + '.osdi')}\n")
    out = os.path.join(d, "wake.txt")
    deck = DECK.format(corner=corner, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], out=out)
    path = os.path.join(d, "wake.sp")
    with open(path, "w") as f:
        f.write(deck)
    r = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True, timeout=1800)
    with open(os.path.join(d, "wake.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode or not os.path.exists(out):
        raise SystemExit(f"wake: ngspice failed ({r.returncode}); see {d}/wake.log")
    cols = [[], [], [], [], []]
    with open(out) as f:
        for line in f:
            p = line.split()
            try:
                v = [float(x) for x in p]
            except ValueError:
                continue
            if len(v) < 8:
                continue
            cols[0].append(v[0])
            for k in range(4):
                cols[k + 1].append(v[2 * k + 1])
    t = cols[0]
    t0 = 20e-9
    s_diff = s_cm = 0.0
    for a, b in ((1, 2), (3, 4)):
        sd, fd = settle_time(t, [p - n for p, n in zip(cols[a], cols[b])], t0)
        sp, _ = settle_time(t, cols[a], t0)
        sn, _ = settle_time(t, cols[b], t0)
        s_diff = max(s_diff, sd)
        s_cm = max(s_cm, sp, sn)
        print(f"amp_{'one' if a == 1 else 'zero'}_out_mv = {fd * 1e3:.2f}")
    return s_diff * 1e9, s_cm * 1e9


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    s_diff, s_cm = run_settle(corner)
    settle_ns = max(s_diff, s_cm)
    count = max(1, math.ceil(settle_ns / 10.0))
    print(f"settle_diff_ns = {s_diff:.2f}")
    print(f"settle_cm_ns = {s_cm:.2f}")
    print(f"settle_ns = {settle_ns:.2f}")
    print(f"settle_count = {count}")
    sys.stdout.flush()
    sys.path.insert(0, os.path.join(ROOT, "tb"))
    from run import build_and_run
    out = os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build")), "logic_wake")
    res = build_and_run(["wake"], corner, out, extra_env={"COIR_SETTLE": str(count)})
    r = res["wake"]
    for m in r.get("misses", []):
        print(f"miss: {m}")
    print(f"wake_checks = {r['checks']}")
    print(f"wake_failures = {r['failures']}")
    if "word_clocks" not in r:
        print("wake: the logic case gave no word_clocks", file=sys.stderr)
        return 1
    print(f"word_clocks = {r['word_clocks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
