"""Plot the offset bench's parts, sample by sample, from the run logs of one `signoff sim` run.

Usage: python3 benches/offset/plot_offset.py RUN_FOLDER CORNER OUT.png
       (RUN_FOLDER as given to --out, e.g. build/ofs30_tt; it reads RUN_FOLDER/spec/offset/*/run.log)
Writes a PNG of residual offset (mV) per part against the sample number, with the 12 mV bound, and
the untrimmed offset (before_mv) in a second panel.
"""
import glob
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

PARTS = [("res_cold_mv", "-40 C"), ("res_hot_mv", "105 C"), ("res_up_mv", "supply +60 mV"),
         ("res_down_mv", "supply -60 mV"), ("res_preamble_mv", "first preamble decision"),
         ("res_cm_mv", "legs at running common mode")]


def read(folder):
    rows = {}
    for path in glob.glob(f"{folder}/spec/offset/*_sample_*/run.log"):
        n = int(re.search(r"_sample_(\d+)", path).group(1))
        figs = {}
        for line in open(path, errors="replace"):
            m = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line)
            if m:
                figs[m.group(1)] = float(m.group(2))
        if "residual_mv" in figs:
            rows[n] = figs
    return dict(sorted(rows.items()))


def main():
    folder, corner, out = sys.argv[1:4]
    rows = read(folder)
    if not rows:
        sys.exit(f"no finished runs under {folder}")
    n = list(rows)
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, height_ratios=[2, 1])
    for key, label in PARTS:
        y = [rows[i].get(key, float("nan")) for i in n]
        y = [v if v >= 0 else float("nan") for v in y]
        a.plot(n, y, "o", ms=3, label=label)
    a.axhline(12, color="k", lw=1, ls="--")
    a.set_ylabel("residual offset (mV)")
    a.set_title(f"offset bench, {corner}: trim searched at 25 C, code held")
    a.legend(fontsize=7, ncol=2)
    b.bar(n, [rows[i]["before_mv"] for i in n], color="grey")
    b.set_ylabel("before trim (mV)")
    b.set_xlabel("mismatch sample")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
