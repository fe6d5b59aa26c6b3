#!/usr/bin/env python3
"""The bench `logic`: the byte's SystemVerilog (rtl/) synthesised and simulated (rows logic_failures, logic_checks).

  1. synth   yosys -p "read_slang rtl/*.sv; synth -top coir_byte; stat": an error, or any latch ($dlatch,
             $_DLATCH_*) in the netlist, is a failure; prints latches and synth_cells.
  2. cases   tb/test_byte.py on Icarus under cocotb (tb/run.py): fifo_crossing, back_to_back, slips, timeouts,
             track on the stand-in (tb/standin.py: the cases that need no model), and `train` against the
             model's byte (model/byte.py) at tt, ss and ff, each from all-default codes with the corner's figures
             (model/data/CORNER.json), and `track_model` at tt (the strobe drifting +-60 ps under tracking
             against the model); a corner whose figures are missing is a failure, never skipped.
Prints every case's checks and failures, each miss, and the totals `checks` and `failures`. A case that failed
stays in and counts; the bench exits non-zero only when it could not run at all.
"""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "tb"))

from run import build_and_run, summary  # noqa: E402


def synth(out):
    os.makedirs(out, exist_ok=True)
    log = os.path.join(out, "yosys.log")
    r = subprocess.run(["yosys", "-p", "read_slang rtl/*.sv; synth -top coir_byte; stat"], cwd=ROOT,
                       capture_output=True, text=True, timeout=1800)
    text = r.stdout + r.stderr
    with open(log, "w") as f:
        f.write(text)
    fails = []
    if r.returncode != 0:
        fails.append(f"yosys exited {r.returncode} (see {log})")
    errs = [l for l in text.splitlines() if re.search(r"(?i)^\s*error|: error", l)]
    if errs:
        fails.append("yosys error: " + errs[0].strip())
    latches = 0
    for m in re.finditer(r"^\s+(\d+)\s+(\$_DLATCH\w*|\$dlatch\w*)\s*$", text, re.M):
        latches += int(m.group(1))
    cells = re.findall(r"^\s+(\d+)\s+cells\s*$", text, re.M)
    if not cells:
        fails.append("yosys printed no cell count (no synthesis result)")
    if latches:
        fails.append(f"{latches} latches in the synthesised netlist")
    print(f"latches = {latches}")
    if cells:
        print(f"synth_cells = {cells[-1]}")
    return fails


def main():
    out = os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build")), "logic")
    checks = 0
    failures = 0
    sf = synth(out)
    checks += 1
    if sf:
        failures += len(sf)
        for m in sf:
            print(f"miss: synth: {m}")
    results = build_and_run(["fifo_crossing", "back_to_back", "slips", "timeouts", "track"], "tt",
                            os.path.join(out, "standin"))
    for corner in ("tt", "ss", "ff"):
        if not os.path.exists(os.path.join(ROOT, "model", "data", f"{corner}.json")):
            results[f"train_{corner}"] = {"checks": 0, "failures": 1,
                                          "misses": [f"model/data/{corner}.json missing: training at {corner} not run"]}
            continue
        results.update(build_and_run(["train"] + (["track_model"] if corner == "tt" else []), corner,
                                     os.path.join(out, corner)))
    for corner in ("tt", "ss", "ff"):
        r = results.get(f"train_{corner}", {})
        for t in r.get("trace", []):
            c = t["codes"]
            print(f"train {corner} step {t['step']} {t['name']}: wclk {t['wclk']} error {t['err']} vref {c['vref']} "
                  f"dly {c['dly']} dsk {c['dsk']} tau {c['tau']} wt {c['wt']} trim_e {c['trim_e']} trim_o {c['trim_o']}")
        if r.get("trace"):
            print(f"train {corner}: slips {r.get('slips')}, time-outs (wclk) {r.get('timeouts')}, error {r.get('error')}")
    c, f = summary(results)
    print(f"checks = {checks + c}")
    print(f"failures = {failures + f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
