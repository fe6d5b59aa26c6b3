#!/usr/bin/env python3
"""The bench `budget`: the corner's block figures in transistors, then the peak-distortion and statistical
model of one DQ bit with its strobe (model/), and the margins.

Run by signoff once a corner (`signoff sim signoff/coir.toml budget --corner ss`, or `make budget CORNER=ss`).

  1. measure   model.figures.measure(c): levels, VREF ladder, the held pulse at the amplifier output, the
               DFE's w and rho, aperture, strobe path delay at five dqs_delay codes (the lane's own
               functions, benches/lane/lane.py); the deskew curve with settled codes, the noise at the
               sampler input (.noise), the VREF gain, the 5% supply step of strobe path less DQ path, and
               the pulse with the samplers' clocks running at the codes and instant the model chooses on
               the held one, kept as the figure pulse_run (benches/budget/measure.py). At most two ngspice processes at
               a time, one thread each. The figures go to $SIGNOFF_DIR/figures.json; the CPU seconds of
               each run are printed as comment lines, with cpu_total_s and measure_wall_s.
  2. model     model.link.budget(fig): the model's own best VREF code, sampling phase, tau and wt (as
               training would choose them), the statistical eye with the noise and jitter, eye height and
               width at 1e-12, the placed strobe (dqs_delay and deskew codes, quantised), and the timing
               items of architecture.md's table ("Budgets").

It prints `name = number` figures: voltage_margin_mv, eye_height_mv, noise_mv_rms, jitter_ps_rms,
eye_width_ui, timing_margin_ui, edge_slope_mv_per_ps, t_item_*_ps, and the codes and intermediate figures.
timing_margin is before the drift run (the drift over temperature comes with the drift run's issue; its
item here is the allocation of architecture.md). It exits non-zero when a simulation did not run.
"""

import json
import os
import sys
import traceback

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
os.environ.setdefault("COIR_LANE_JOBS", "2")        # this bench's ngspice processes at a time
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches", "lane"))

from spice import Corner, SimError  # noqa: E402
import model.figures as figures  # noqa: E402


def out(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def main():
    try:
        c = Corner()
    except SimError as e:
        print(f"budget: {e}", file=sys.stderr)
        return 2
    print(f"# budget at {c.name}: vdd {c.vdd} V, vddq {c.vddq} V, {c.temp} C", flush=True)
    try:
        fig = figures.measure(c, log=lambda s: print(s, flush=True))
    except SimError as e:
        print(f"budget: a simulation did not run: {e}", file=sys.stderr, flush=True)
        return 1
    # CPU seconds of each ngspice run (user + system, the processes' own resource usage), longest first
    for name, s in sorted(c.cpu.items(), key=lambda x: -x[1]):
        print(f"# cpu {name}: {s:.0f} s", flush=True)
    out("cpu_total_s", sum(c.cpu.values()))
    out("measure_wall_s", fig["measure_s"])
    figures.save(fig, os.path.join(c.dir, "figures.json"))
    # the model runs on the figures as saved (6 significant digits), so that the committed model/data file
    # gives what this bench prints (a near-tie of two VREF codes can turn on the last digit)
    with open(os.path.join(c.dir, "figures.json")) as f:
        fig = json.load(f)
    print(f"# figures in {os.path.join(c.dir, 'figures.json')} ({fig['measure_s']:.0f} s)", flush=True)
    try:
        import model.link as link
        res = link.budget(fig)
    except Exception:                                   # the model failing is the bench failing
        traceback.print_exc()
        print("budget: the model did not run", file=sys.stderr, flush=True)
        return 1
    with open(os.path.join(c.dir, "budget.json"), "w") as f:
        json.dump(res["json"], f, indent=1)
    for name, value, fmt in res["print"]:
        if name.startswith("#"):
            print(name, flush=True)
        else:
            out(name, value, fmt)
    return 0


if __name__ == "__main__":
    sys.exit(main())
