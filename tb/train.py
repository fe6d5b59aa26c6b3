#!/usr/bin/env python3
"""make train [CORNER=ss]: seq's training (rtl/) from all-default codes against the model's byte at the corner
(model/byte.py, model/data/CORNER.json), on Icarus under cocotb (tb/test_byte.py, case `train`). Prints each
step's codes and the time-outs, then writes docs/plots/training-trace.png: the byte's codes (VREF, dqs_delay)
and each bit's deskew, tau and wt at the end of each step, against the word clocks spent.

    python3 tb/train.py --corner ss [--plot docs/plots/training-trace.png]
    python3 tb/train.py --corner tt --fig RUN/lane_figures.json --byte RUN/train_byte.json --plot none

--fig trains against another figures file (the lane bench's own run), --byte states the byte's DQ-to-DQS
skews and latch offsets (lane_byte() below writes the lane bench's). The lane bench calls train_lane().
"""

import argparse
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from run import build_and_run, summary  # noqa: E402

STEP_NAMES = ("offset", "coarse", "deskew", "dfe", "fine", "dfe2", "final")


class TrainingFailed(Exception):
    """seq ended with an error code or a time-out, the cocotb run crashed, or its codes could not be read."""


def lane_byte(fig, lane_bit=0, seed=1):
    """The byte around the transistor lane, for the training in the lane bench.

    The lane is one DQ bit of the byte. Its DQ and DQS run through identical channels and pads, so its own
    DQ-to-DQS skew is 0, and the lane's transistors carry no mismatch, so its two latches' offsets are 0.
    The other seven bits take the model's stated skew spread (model/byte.py, SKEW_SPREAD, +-0.1 UI) evenly,
    from one end to the other (-0.1, -0.067 .. +0.1 UI): the shared dqs_delay is then pulled by the byte's
    worst bits on both sides, as in a real byte, while its centre, where that code lands, is the lane's own
    skew, so the lane's deskew code shows the per-bit search's own result and not a seeded accident. Their
    latch offsets are drawn from the corner's offset_sigma (seeded), so step 1 (OFFSET) has work to do on
    them while the lane's own trims come out near 0."""
    import random
    from model.byte import SKEW_SPREAD
    r = random.Random(seed)
    others = [SKEW_SPREAD * (-1.0 + 2.0 * k / 6.0) for k in range(7)]
    skew, offset = [], []
    for i in range(8):
        if i == lane_bit:
            skew.append(0.0)
            offset.append([0.0, 0.0])
        else:
            skew.append(others.pop(0))
            offset.append([r.gauss(0, fig["offset_sigma"]), r.gauss(0, fig["offset_sigma"])])
    return {"lane_bit": lane_bit, "skew_s": skew, "offset_v": offset,
            "why": "benches/lane: the lane's bit at skew 0 with no latch offset, the other seven across the "
                   "model's stated skew spread with seeded offsets (tb/train.py, lane_byte)"}


def train_lane(fig_path, byte_path, corner, out):
    """seq's training from all-default codes against ByteModel on fig_path's figures and byte_path's byte
    (tb/test_byte.py, case `train`); returns the case's record (codes of every bit, slips, trace, error,
    train_wclk). Raises TrainingFailed on a training error or time-out, a crash, or codes it cannot read."""
    env = {"COIR_FIG": os.path.abspath(fig_path), "COIR_BYTE": os.path.abspath(byte_path)}
    res = build_and_run(["train"], corner, out, extra_env=env)
    rec = res.get(f"train_{corner}", {})
    if "codes" not in rec:
        raise TrainingFailed("no trained codes written: " + "; ".join(rec.get("misses", ["no record"])))
    err = rec.get("error")
    if err != 0 or rec.get("trained") != 1:
        kind = f"time-out of step {err - 16} ({STEP_NAMES[err - 17]})" if isinstance(err, int) and 17 <= err <= 23 \
            else f"error code {err}"
        raise TrainingFailed(f"seq ended with {kind}, trained {rec.get('trained')}")
    c = rec["codes"]
    for key, n, top in (("dsk", 8, 63), ("tau", 8, 7), ("wt", 8, 7), ("trim_e", 8, 63), ("trim_o", 8, 63),
                        ("slip", 8, 31)):
        if len(c.get(key, [])) != n or any(not isinstance(x, int) or x > top or x < (-32 if key == "slip" else 0)
                                           for x in c[key]):
            raise TrainingFailed(f"trained code {key} unreadable: {c.get(key)}")
    for key, top in (("vref", 63), ("dly", 127)):
        if not isinstance(c.get(key), int) or not 0 <= c[key] <= top:
            raise TrainingFailed(f"trained code {key} unreadable: {c.get(key)}")
    return rec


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
    ap.add_argument("--fig", help="figures file to train against (default model/data/CORNER.json)")
    ap.add_argument("--byte", help="the byte's skews and offsets (JSON: skew_s, offset_v)")
    a = ap.parse_args()
    env = {}
    if a.fig:
        env["COIR_FIG"] = os.path.abspath(a.fig)
    if a.byte:
        env["COIR_BYTE"] = os.path.abspath(a.byte)
    res = build_and_run(["train"], a.corner, os.path.join(a.out, a.corner), extra_env=env)
    checks, failures = summary(res)
    rec = res.get(f"train_{a.corner}", {})
    for r in rec.get("trace", []):
        c = r["codes"]
        print(f"step {r['step']} {r['name']:7s} wclk {r['wclk']:6d} error {r['err']:2d} vref {c['vref']:2d} "
              f"dly {c['dly']:3d} dsk {c['dsk']} tau {c['tau']} wt {c['wt']} trim_e {c['trim_e']} "
              f"trim_o {c['trim_o']}")
    if rec.get("trace"):
        print(f"slips {rec.get('slips')} time-outs (wclk) {rec.get('timeouts')} error {rec.get('error')} "
              f"training took {rec.get('train_wclk')} wclk")
        if a.plot != "none":
            plot(rec, a.corner, a.plot)
            print(f"wrote {a.plot}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    return 1 if failures or not rec.get("trace") else 0


if __name__ == "__main__":
    sys.exit(main())
