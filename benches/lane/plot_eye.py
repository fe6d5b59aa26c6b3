#!/usr/bin/env python3
"""The lane's eye where the latch looks, drawn from a lane run's own waveforms.

    python3 benches/lane/plot_eye.py RUN_DIR OUT.png [LABEL]

RUN_DIR is a lane run's folder (build/signoff/coir.sim.lane/spec/lane/CORNER after `signoff sim
signoff/coir.toml lane --corner CORNER`): its lane_run*.raw and its command.log (the printed figures). The
plot folds (inp - inn) - (tp - tn), the amplifier output less the sampler pair's port, on each data bit's
sampling instant (its clock's crossing plus the aperture), 1s and 0s apart, and marks the three readings the
bench prints: the eye at the aperture (eye_height_mv, eye_centre_mv), the eye at the clock's crossing on the
legs (eye_height_clk_mv) and the eye from the decisions' threshold scan (eye_decision_mv,
eye_decision_centre_mv). The schedule is rebuilt from the run's bursts and jobs (COIR_LANE_BURSTS,
COIR_LANE_JOBS, as the run had them); each bit is read in its place after the trained slip (slip_code). The title names the run: LABEL, or the run folder.
"""

import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "fixtures"))

from spice import read_raw, crossings  # noqa: E402
import stimulus as st  # noqa: E402

UI = st.UI


def figures(log):
    f = {}
    for line in open(log):
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            f[m.group(1)] = float(m.group(2))
    return f


def main(run, png, label=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import lane
    f = figures(os.path.join(run, "command.log"))
    nb = int(os.environ.get("COIR_LANE_BURSTS", "15"))
    jobs = int(os.environ.get("COIR_LANE_JOBS", "3"))
    sched = st.make_schedule(([0] * 7 + [1] + [0] * 7)[:nb], [14, 16, 18])
    parts = lane.segments(sched, jobs)
    ap = f["aperture_ps"] * 1e-12
    slip = int(f.get("slip_code", 0))
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=80)
    span = np.linspace(-UI, UI, 81)
    for j, part in enumerate(parts):
        r = read_raw(os.path.join(run, f"lane_run{j}.raw"))
        t = r["time"]
        x = (r["v(xlane.xdq.ap)"] - r["v(xlane.xdq.an)"]) - (r["v(xlane.xdq.xdfe.tp)"] - r["v(xlane.xdq.xdfe.tn)"])
        ce = crossings(t, r["v(xlane.xdq.clk_e)"], 0.6)
        co = crossings(t, r["v(xlane.xdq.clk_o)"], 0.6)
        for k, b in enumerate(part.bursts):
            lo = b.t0
            hi = part.bursts[k + 1].t0 if k + 1 < len(part.bursts) else t[-1] + 1
            e = ce[(ce >= lo) & (ce < hi)]
            o = co[(co >= lo) & (co < hi)]
            n = len(b.bits)
            if len(e) < 1 + n // 2 or len(o) < 2 + n // 2:
                continue
            for m in range(n):
                # bit m was decided in framed place m + slip (the slip that training chose, lane.check)
                q = m + slip
                if q < 0 or q >= n or (q % 2 == 0 and 1 + q // 2 >= len(e)) or (q % 2 and 2 + q // 2 >= len(o)):
                    continue
                ts = (e[1 + q // 2] if q % 2 == 0 else o[2 + q // 2]) + ap
                ax.plot(span * 1e12, np.interp(ts + span, t, x) * 1e3, lw=0.4,
                        color="tab:red" if b.bits[m] else "tab:blue", alpha=0.5)
    c, h = f["eye_centre_mv"], f["eye_height_mv"]
    ax.plot([0, 0], [c - h / 2, c + h / 2], color="k", lw=2.5,
            label=f"at the aperture, port: {h:.0f} mV")
    if "eye_decision_mv" in f:
        cd, hd = f["eye_decision_centre_mv"], f["eye_decision_mv"]
        ax.plot([25, 25], [cd - hd / 2, cd + hd / 2], color="tab:green", lw=2.5,
                label=f"from the decisions: {hd:.0f} mV")
    if "eye_height_clk_mv" in f:
        cc, hc = f["eye_centre_clk_mv"], f["eye_height_clk_mv"]
        ax.plot([-ap * 1e12] * 2, [cc - hc / 2, cc + hc / 2], color="tab:gray", lw=2.5,
                label=f"at the clock's crossing, legs: {hc:.0f} mV")
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("time from the sampling instant (clock crossing + aperture), ps")
    ax.set_ylabel("(inp - inn) - (tp - tn), mV")
    ax.set_title(f"lane eye at the samplers, {int(f.get('bits', 0))} bits, {label or os.path.relpath(run)}", fontsize=8)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        print(__doc__)
        sys.exit(2)
    main(*sys.argv[1:])
