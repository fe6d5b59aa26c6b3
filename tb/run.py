#!/usr/bin/env python3
"""Run cases of the logic bench (tb/test_byte.py) on Icarus under cocotb and add up their results.

    python3 tb/run.py --cases slips,timeouts [--corner tt] [--out build/logic]

Each case writes <out>/results/<case>.json; this prints one line a case and returns the totals. A case
that wrote no result (a crash, a time-out, a build error) counts as one failure and is listed as a miss.
"""

import argparse
import glob
import json
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def build_and_run(cases, corner, out, extra_env=None, timeout_s=3000):
    from cocotb_tools.runner import get_runner
    out = os.path.abspath(out)
    os.makedirs(out, exist_ok=True)
    res = os.path.join(out, "results")
    shutil.rmtree(res, ignore_errors=True)
    os.makedirs(res)
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="coir_byte", build_dir=os.path.join(out, "sim_build"),
                 build_args=["-g2012"], always=True, log_file=os.path.join(out, "build.log"))
    env = {"COIR_CORNER": corner, "COIR_RESULTS": res, "PYTHONPATH": HERE + os.pathsep + ROOT}
    env.update(extra_env or {})
    results = {}
    for case in cases:
        try:
            runner.test(hdl_toplevel="coir_byte", test_module="test_byte", testcase=[case],
                        build_dir=os.path.join(out, "sim_build"), test_dir=out,
                        extra_env=env, log_file=os.path.join(out, f"{case}.log"),
                        results_xml=os.path.join(out, f"{case}.xml"))
        except BaseException as e:            # a failed case still leaves its json; a crash leaves none
            print(f"case {case}: the run raised {type(e).__name__}: {e}")
        name = f"{case}_{corner}" if case in ("train", "track_model") else case
        path = os.path.join(res, f"{name}.json")
        if os.path.exists(path):
            with open(path) as f:
                results[name] = json.load(f)
        else:
            results[name] = {"case": name, "checks": 0, "failures": 1,
                             "misses": [f"{name}: no result written (crash or time-out; see {case}.log)"]}
    return results


def summary(results):
    checks = sum(r["checks"] for r in results.values())
    failures = sum(r["failures"] for r in results.values())
    for name, r in results.items():
        print(f"case {name}: checks {r['checks']} failures {r['failures']}")
        for m in r.get("misses", []):
            print(f"  miss: {m}")
    return checks, failures


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cases", default="fifo_crossing,back_to_back,slips,timeouts,track")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "logic"))
    a = ap.parse_args()
    a.out = os.path.abspath(a.out)
    res = build_and_run(a.cases.split(","), a.corner, os.path.join(a.out, a.corner))
    checks, failures = summary(res)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
