#!/usr/bin/env python3
"""VREF kick at the locked corners and the crossings, first cut against the mended vref_ladder.

Reads the crossed runs' logs (build/crossed/vref/CORNER/sim.log for the mended cell,
build/crossed/vref/CORNER@first-cut/sim.log for the first cut, benches/crossed/run.py) and writes
docs/plots/crossed_vref_kick.png. Generated; rerun after the runs.
"""
import os
import re

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CORNERS = ["tt", "ss", "ff", "ss_cold", "ff_hot_lo", "ss_bcs", "ff_wcs"]
FIRST_CUT_LOCKED = {"tt": 1.34}  # README.md, Results (signoff sim ... vref, 2026-12-20): the first cut at tt


def kick(path):
    if not os.path.exists(path):
        return None
    m = re.search(r"kick_mv=([-0-9.eE+]+)", open(path).read())
    return float(m.group(1)) if m else None


new = [kick(os.path.join(ROOT, "build/crossed/vref", c, "sim.log")) for c in CORNERS]
old = [kick(os.path.join(ROOT, "build/crossed/vref", c + "@first-cut", "sim.log")) or FIRST_CUT_LOCKED.get(c)
       for c in CORNERS]
fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
x = range(len(CORNERS))
ax.bar([i - 0.2 for i in x], [v or 0 for v in old], 0.4, label="first cut", color="#bbbbbb")
ax.bar([i + 0.2 for i in x], [v or 0 for v in new], 0.4, label="mended (decap x1.5, strings /2)", color="#3366aa")
ax.axhline(2.0, color="k", ls="--", lw=1)
ax.text(len(CORNERS) - 0.5, 2.05, "architecture.md: 2 mV", ha="right", va="bottom", fontsize=8)
ax.axhline(3.5, color="r", ls=":", lw=1)
ax.text(len(CORNERS) - 0.5, 3.45, "row review_r12_vref_kick: 3.5 mV", ha="right", va="top", fontsize=8)
ax.set_xticks(list(x))
ax.set_xticklabels(CORNERS, fontsize=8)
ax.set_ylabel("VREF kick, eight inputs (mV)")
ax.set_ylim(0, 4)
ax.legend(fontsize=8, loc="upper left")
ax.set_title("vref_ladder kick at the locked corners and the crossings", fontsize=9)
fig.tight_layout()
fig.savefig(os.path.join(ROOT, "docs/plots/crossed_vref_kick.png"))
print("wrote docs/plots/crossed_vref_kick.png")
