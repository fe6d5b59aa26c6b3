#!/usr/bin/env python3
"""Run each block's bench at the crossed corners of issue 5 (outside CI).

Each run is `signoff sim signoff/crossed.toml BENCH --corner C --out build/crossed/BENCH/C -j 1` under
`nice -n 10`, with its output kept as build/crossed/BENCH/C/sim.log, headed by the command, the UTC start
time and the cells' git state, and ended by the wall time and exit code. At most JOBS runs at once (the
project's share of the machine). benches/crossed/table.py reads these logs.

    python3 benches/crossed/run.py                         every bench at every crossing
    python3 benches/crossed/run.py --benches amp,vref --corners tt,ss_cold
    python3 benches/crossed/run.py --benches amp --corners ss_cold --at ib=13.07u   (folder ss_cold@ib=13.07u)
"""
import argparse
import datetime
import os
import subprocess
import threading
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CONFIG = "signoff/crossed.toml"
# The block benches of signoff/coir.toml (the lane and the channel fixture are not block benches).
BENCHES = ["pad", "vref", "bias", "amp", "dfe", "dfetrim", "dfeamp", "dqsrx", "dqsgate", "dqsopen", "dqsdelay", "clkdiv",
           "deser", "deserlast", "deskew"]
CROSSINGS = ["ss_cold", "ff_hot_lo", "ss_bcs", "ff_wcs"]


def git_state():
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                         text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "signoff"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    paths = " ".join(line[3:] for line in dirty.splitlines())
    return rev + (" (uncommitted: %s)" % paths if dirty else "")


def run_one(bench, corner, at=""):
    out = os.path.join("build", "crossed", bench, corner + ("@" + at if at else ""))
    cmd = ["nice", "-n", "10", "signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out, "-j", "1"]
    if at:
        cmd += ["--at", at]
    start = datetime.datetime.now(datetime.timezone.utc)
    t0 = time.time()
    res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    wall = time.time() - t0
    os.makedirs(os.path.join(ROOT, out), exist_ok=True)
    with open(os.path.join(ROOT, out, "sim.log"), "w") as f:
        f.write("# command: " + " ".join(cmd[3:]) + "\n")
        f.write("# started: " + start.strftime("%Y-%m-%d %H:%M UTC") + "\n")
        f.write("# commit: " + git_state() + "\n")
        f.write(res.stdout)
        f.write(res.stderr)
        f.write("# wall_s: %.0f\n# exit: %d\n" % (wall, res.returncode))
    print("%-9s %-10s exit %d, %4.0f s" % (bench, corner, res.returncode, wall), flush=True)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--benches", default=",".join(BENCHES))
    ap.add_argument("--corners", default=",".join(CROSSINGS))
    ap.add_argument("--skip", default="", help="BENCH:CORNER pairs to leave out, with commas between them")
    ap.add_argument("--at", default="", help="one parameter setting, NAME=VALUE, for every run (own folder)")
    ap.add_argument("--reverse", action="store_true", help="take the list from its end")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    skip = set(a.skip.split(","))
    todo = [(b, c) for b in a.benches.split(",") for c in a.corners.split(",") if b + ":" + c not in skip]
    if a.reverse:
        todo.reverse()
    lock = threading.Lock()

    def worker():
        while True:
            with lock:
                if not todo:
                    return
                b, c = todo.pop(0)
            # a claim file lets two runners share one list: the second skips what the first took
            claim = os.path.join(ROOT, "build", "crossed", b, c + ("@" + a.at if a.at else "") + ".claim")
            os.makedirs(os.path.dirname(claim), exist_ok=True)
            try:
                os.close(os.open(claim, os.O_CREAT | os.O_EXCL))
            except FileExistsError:
                continue
            run_one(b, c, a.at)

    threads = [threading.Thread(target=worker) for _ in range(a.jobs)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()


if __name__ == "__main__":
    main()
