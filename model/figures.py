"""Figures of a corner: what the model needs from ngspice, measured at the corner, in SI units.

`measure(c)` runs at the corner that signoff gives (c: benches/lane/spice.py's Corner, from
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR) and returns the figures dict of the model's interface
(the brief "The model's interface", item 1). Nothing is cached: every call measures. The lane's own
measurements are imported from benches/lane/lane.py and reused as they stand:

    dq_high, dq_low      lane.measure_levels      DQ at the amplifier input for a long 1 and a long 0
    vref                 lane.measure_vref        the ladder at all 64 codes
    pulse, pulse_base    lane.measure_pulse       single-bit pulse at the amplifier output, the samplers'
                                                  clocks held (the lane's front deck), VREF at the code
                                                  nearest the middle of the two levels
    aperture             lane.measure_aperture    clock crossing to the latch's sampling instant
    dfe                  lane.measure_dfe         w and rho of each tau (wt 4) and each wt (tau 4)
    strobe, spacing      lane.measure_strobe      DRAM edge to clk_e (and clk_o) at deskew 32

and measured here (benches/budget/measure.py):

    pulse_run            the single-bit pulse with the samplers' clocks running and the feedback on, at the
                         codes and instant the model chooses on the held pulse (measure_pulse_running,
                         with them): the running lane's load, kick and feedback coupling on the
                         amplifier's output, which the held pulse lacks. A figure of that instant only (the
                         kick sits at its clock's crossings); not the model's pulse (notes/model.md)

    noise_rms            .noise of the DQ path (far-end Thevenin, channel, pad, VREF ladder, amplifier,
                         the samplers as load) at the sampler input with DQ on VREF, without KLU
                         (tool-notes.md: KLU breaks .noise), plus the latch's own input-referred noise
    vref_gain            d(outp - outn)/d(vref) from two operating points, a long 0 on DQ
    deskew               delay against code, code 0 = 0 s: the lane's measure_deskew with its code stepped
                         well clear of the measured edge (the lane's steps it while that edge is in flight)
    supply_step          strobe path less DQ path for VDD +-5% of the corner's VDD (L4), in transistors

and stated (each with its reason beside it in benches/budget/measure.py): the trim step and range (from
the dfe's own bench until the budget searches the trim), the latch offset's sigma (until the offset bench
gives it), the latch's noise, the random jitter.

`python3 -m model.figures take DIR CORNER` copies the figures a budget run wrote ($SIGNOFF_DIR/figures.json)
into model/data/CORNER.json, the committed per-corner file; `generated_by` and `run` say which.
"""

import json
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DATA = os.path.join(os.path.dirname(os.path.abspath(__file__)), "data")
UI = 625e-12

KEYS = ("corner", "vdd", "temp", "vddq", "ui", "generated_by", "run", "dq_high", "dq_low", "vref", "pulse",
        "pulse_base", "vref_gain", "dfe", "trim_step", "trim_range", "offset_sigma", "noise_rms", "aperture",
        "strobe", "deskew", "spacing", "jitter_rms", "supply_step")


def load(corner):
    """The committed figures of a corner (model/data/CORNER.json)."""
    with open(os.path.join(DATA, f"{corner}.json")) as f:
        return json.load(f)


def save(fig, path):
    """One key a line (the long vectors on theirs), floats to 6 significant digits."""
    def r(x):
        if isinstance(x, float):
            return float(f"{x:.6g}")
        if isinstance(x, list):
            return [r(y) for y in x]
        if isinstance(x, dict):
            return {k: r(v) for k, v in x.items()}
        return x
    with open(path, "w") as f:
        f.write("{\n" + ",\n".join(f" {json.dumps(k)}: {json.dumps(r(v))}" for k, v in fig.items()) + "\n}\n")


def check(fig):
    """The keys of the interface that a figures dict lacks."""
    return [k for k in KEYS if k not in fig]


def measure(c, log=print):
    """All figures at corner c, measured now (see the module's docstring)."""
    sys.path.insert(0, os.path.join(ROOT, "benches", "budget"))
    import measure as m
    return m.measure_all(c, log)


def take(src, corner):
    """Copy a budget run's figures (its $SIGNOFF_DIR, or the figures.json in it) into model/data (the
    committed, generated per-corner file); the run's folder is written relative to the project's root."""
    path = os.path.join(src, "figures.json") if os.path.isdir(src) else src
    with open(path) as f:
        fig = json.load(f)
    where, when = fig["run"].rsplit(", ", 1)
    if os.path.isabs(where) and where.startswith(ROOT):
        fig["run"] = f"{os.path.relpath(where, ROOT)}, {when}"
    if fig.get("corner") != corner:
        raise SystemExit(f"{path} is of corner {fig.get('corner')}, not {corner}")
    lost = check(fig)
    if lost:
        raise SystemExit(f"{path} lacks " + ", ".join(lost))
    fig["generated_by"] = (f"signoff sim signoff/coir.toml budget --corner {corner} "
                           f"(benches/budget/budget.py, model.figures.measure), copied by "
                           f"python3 -m model.figures take {fig['run'].rsplit(', ', 1)[0]} {corner}")
    save(fig, os.path.join(DATA, f"{corner}.json"))
    return fig


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "take":
        f = take(sys.argv[2], sys.argv[3])
        print(f"model/data/{sys.argv[3]}.json from {f['run']}")
    else:
        print(__doc__)
        raise SystemExit("usage: python3 -m model.figures take BUILD_DIR|FIGURES_JSON CORNER")
