#!/usr/bin/env python3
"""make train [CORNER=ss]: seq's training (rtl/) from all-default codes against the model's byte at the corner
(model/byte.py, model/data/CORNER.json), on Icarus under cocotb (tb/test_byte.py, case `train`). Prints each
step's codes and the time-outs, then writes docs/plots/training-trace.png: the byte's codes (VREF, dqs_delay)
and each bit's deskew, tau and wt at the end of each step, against the word clocks spent.

    python3 tb/train.py --corner ss [--plot docs/plots/training-trace.png]
"""

import argparse
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from run import build_and_run, summary  # noqa: E402


def plot(rec, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tr = rec["trace"]
    x = [r["wclk"] / 1000.0 for r in tr]
    names = [f"{r['step']} {r['name']}" for r in tr]
    fig, ax = plt.subplots(2, 2, figsize=(8, 5.2), sharex=True)
    ax[0][0].step(x, [r["codes"]["vref"] for r in tr], where="post", label="vref")
    ax[0][0].step(x, [r["codes"]["dly"] for r in tr], where="post", label="dly")
    ax[0][0].set_title("byte codes")
    ax[0][0].legend(fontsize=7)
    for i in range(8):
        ax[0][1].step(x, [r["codes"]["dsk"][i] for r in tr], where="post", lw=1)
        ax[1][0].step(x, [r["codes"]["tau"][i] + 0.04 * i for r in tr], where="post", lw=1)
        ax[1][1].step(x, [r["codes"]["wt"][i] + 0.04 * i for r in tr], where="post", lw=1)
    ax[0][1].set_title("deskew, each bit")
    ax[1][0].set_title("DFE tau, each bit")
    ax[1][1].set_title("DFE wt, each bit")
    for a in ax[1]:
        a.set_xlabel("word clocks (thousands) at each step's end")
    for a in ax.flat:
        a.grid(alpha=0.3)
        for xx, n in zip(x, names):
            a.axvline(xx, color="0.85", lw=0.6)
    import datetime
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    fig.suptitle(f"COIR training trace, {corner}: seq (rtl/) against model/byte.py, model/data/{corner}.json; steps "
                 + ", ".join(names) + f"\n`python3 tb/train.py --corner {corner}`, {day}", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=os.environ.get("CORNER", "tt"))
    ap.add_argument("--plot", default=os.path.join(ROOT, "docs", "plots", "training-trace.png"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "train"))
    a = ap.parse_args()
    res = build_and_run(["train"], a.corner, os.path.join(a.out, a.corner))
    checks, failures = summary(res)
    rec = res.get(f"train_{a.corner}", {})
    for r in rec.get("trace", []):
        c = r["codes"]
        print(f"step {r['step']} {r['name']:7s} wclk {r['wclk']:6d} error {r['err']:2d} vref {c['vref']:2d} "
              f"dly {c['dly']:3d} dsk {c['dsk']} tau {c['tau']} wt {c['wt']} trim_e {c['trim_e']} "
              f"trim_o {c['trim_o']}")
    if rec.get("trace"):
        print(f"slips {rec.get('slips')} time-outs (wclk) {rec.get('timeouts')} error {rec.get('error')}")
        plot(rec, a.corner, a.plot)
        print(f"wrote {a.plot}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    return 1 if failures or not rec.get("trace") else 0


if __name__ == "__main__":
    sys.exit(main())
