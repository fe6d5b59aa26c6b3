"""Plots of the model: the statistical eye at each corner and the bathtub at ss (docs/plots/).

    python3 -m model.plots            draws docs/plots/stat-eye-{tt,ss,ff}.png and docs/plots/bathtub-ss.png

from the committed figures model/data/CORNER.json (each names the budget run that measured it, `run`),
through model.link.budget, the same function the bench `budget` prints from. Each plot's title names the
run.
"""

import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)

from model import figures, link  # noqa: E402

PLOTS = os.path.join(ROOT, "docs", "plots")


def run_name(fig):
    return fig["run"].split(",")[-1].strip()


def draw_eye(fig, res, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, v, ber = res["eye"]
    thr = res["thr"]
    lb = np.log10(np.clip(ber, 1e-30, 1)).T
    fig_, ax = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    x = (t - t[0]) * 1e12 + t[0] * 1e12
    y = (v - thr) * 1e3
    cs = ax.contourf(x, y, lb, levels=[-31, -24, -18, -15, -12, -9, -6, -3, 0], cmap="viridis")
    ax.contour(x, y, lb, levels=[-12], colors="w", linewidths=1.2)
    j = res["json"]
    ax.axvline(j["t_sample_ps"], color="r", lw=0.8, ls="--")
    ax.axhline(0, color="r", lw=0.8, ls="--")
    ax.set_xlabel("sampling instant after the DRAM's launch (ps)")
    ax.set_ylabel("latch input less threshold (mV)")
    ax.set_ylim(-250, 250)
    ax.set_title(f"{fig['corner']}: eye {j['eye_height_mv']:.0f} mV x {j['eye_width_ui']:.2f} UI at 1e-12\n"
                 f"budget run {run_name(fig)}", fontsize=8)
    fig_.colorbar(cs, ax=ax, label="log10 BER")
    fig_.tight_layout()
    fig_.savefig(path)
    plt.close(fig_)


def draw_bathtub(fig, res, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, v, ber = res["eye"]
    tb, b = link.bathtub(t, v, ber, res["thr"])
    j = res["json"]
    fig_, ax = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    ax.semilogy(tb * 1e12, np.clip(b, 1e-20, 1), "b")
    ax.axhline(link.BER, color="k", lw=0.8, ls=":")
    ax.axvline(j["t_sample_ps"], color="r", lw=0.8, ls="--", label="placed strobe")
    ax.set_ylim(1e-20, 1)
    ax.set_xlabel("sampling instant after the DRAM's launch (ps)")
    ax.set_ylabel("BER at the threshold")
    ax.set_title(f"{fig['corner']}: bathtub, width {j['eye_width_ui']:.2f} UI at 1e-12, "
                 f"timing margin {j['timing_margin_ui']:.2f} UI\nbudget run {run_name(fig)}", fontsize=8)
    ax.legend(fontsize=7)
    fig_.tight_layout()
    fig_.savefig(path)
    plt.close(fig_)


def main():
    os.makedirs(PLOTS, exist_ok=True)
    for corner in ("tt", "ss", "ff"):
        fig = figures.load(corner)
        res = link.budget(fig)
        draw_eye(fig, res, os.path.join(PLOTS, f"stat-eye-{corner}.png"))
        if corner == "ss":
            draw_bathtub(fig, res, os.path.join(PLOTS, "bathtub-ss.png"))
        print(f"docs/plots/stat-eye-{corner}.png from model/data/{corner}.json ({fig['run']})")


if __name__ == "__main__":
    main()
