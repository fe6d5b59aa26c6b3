#!/usr/bin/env python3
"""Write docs/crossed-corners.md from the crossed-corner runs' logs (build/crossed/BENCH/CORNER/sim.log).

Each log is what benches/crossed/run.py kept of one `signoff sim signoff/crossed.toml BENCH --corner C`
run: the command, its start (UTC), the commit, the figures line, signoff's verdicts on the rows, and the
exit code. Every figure in the page names its run by that log. A check whose figure a run did not print is
written "not measured" and counts as a miss, never as met.

    python3 benches/crossed/table.py            # writes docs/crossed-corners.md
"""
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
RUNS = os.path.join(ROOT, "build", "crossed")
OUT = os.path.join(ROOT, "docs", "crossed-corners.md")

CROSSINGS = [
    ("ss_cold", "ss, 1.14 V, -40 C, res/cap/hbt wcs, VDDQ 0.57 V", "slow and cold"),
    ("ff_hot_lo", "ff, 1.14 V, 105 C, res/cap/hbt bcs, VDDQ 0.57 V", "fast and hot at low supply"),
    ("ss_bcs", "ss, 1.14 V, 105 C, res/cap/hbt bcs, VDDQ 0.57 V", "slow transistors, best-case passives"),
    ("ff_wcs", "ff, 1.26 V, -40 C, res/cap/hbt wcs, VDDQ 0.63 V", "fast transistors, worst-case passives"),
]
LOCKED = ["tt", "ss", "ff"]

# The checks: (bench, figure, min, max, what, source). Rows of signoff/coir.toml (and its locked limits)
# first, then the block's own contract in docs/interfaces.md and architecture.md.
ROW = "signoff/coir.toml, row "
LIM = "locked row "
IF = "docs/interfaces.md"
AR = "architecture.md, Leaf blocks"
CHECKS = [
    ("vref", "kick_mv", None, 3.5, "VREF kick from eight amplifier inputs", ROW + "review_r12_vref_kick"),
    ("vref", "kick_mv", None, 2.0, "VREF kick from eight amplifier inputs", AR + " (vref_ladder, R12)"),
    ("vref", "step_max_mv", None, 3.5, "largest step", IF + " (vref: step <= 3.5 mV)"),
    ("vref", "monotonic", 1, None, "monotonic", IF),
    ("vref", "ratio_err_mv", None, 3.5, "ratiometric to VDDQ: within one step of vddq (31.5 + code) / 189", IF + " (ratiometric)"),
    ("bias", "settle_ns", None, 150, "outputs settle to 1% after en", IF + " (rx_bias)"),
    ("bias", "outputs_off", 1, None, "en = 0 turns the outputs off", IF + " (rx_bias)"),
    ("amp", "vcm_out_v", 0.65, 0.90, "output common mode (R1)", ROW + "review_r1_vcm"),
    ("amp", "vcm_vref_lo_v", 0.65, 0.90, "the same, VREF 0.10 V", ROW + "review_r1_vcm_vref_lo"),
    ("amp", "vcm_vref_hi_v", 0.65, 0.90, "the same, VREF 0.30 V", ROW + "review_r1_vcm_vref_hi"),
    ("amp", "bw_run_mhz", 240, 400, "pole the samplers see (clocks running), 320 MHz +-25%", IF + " (rx_amp) and " + AR),
    ("dfe", "step1_mv_w1", 5, None, "a decided 1 raises the threshold (R2)", ROW + "review_r2_step_after_1"),
    ("dfe", "step0_mv_w1", None, -5, "a decided 0 lowers it (R2)", ROW + "review_r2_step_after_0"),
    ("dfe", "fboff_step_mv", -1, 1, "fb_en = 0: network at rest (R7)", ROW + "review_r7_fboff"),
    ("dfe", "wt0_step_mv", -1, 1, "wt = 0: network at rest (R7)", ROW + "review_r7_wt0"),
    ("dfe", "t_decide_ps", None, 250, "decision within 250 ps of the clock for 20 mV", IF + " (de, do); signoff/pending dfe-contract"),
    ("dfetrim", "trim_range_mv", 40, None, "trim range >= +-40 mV", IF + " (Codes); signoff/pending dfe-contract"),
    ("dfetrim", "trim_lsb_mv", None, 3, "trim step <= 3 mV", IF + " (Codes); signoff/pending dfe-contract"),
    ("dfeamp", "ok_all", 1, None, "behind a real rx_amp, all 25 bits right with the test bits at +-30 mV (L1)", ROW + "review_l1_decisions"),
    ("dqsrx", "spacing_err_ps", None, 10, "clk_e-to-clk_o spacing error (R5)", ROW + "review_r5_spacing"),
    ("dqsrx", "idle_low", 1, None, "an undriven strobe reads low with ofs_en = 1", AR + " (dqs_rx, R5)"),
    ("dqsrx", "ofs_mv", 20, 40, "offset toward low with ofs_en = 1", AR + " (dqs_rx: 20..40 mV)"),
    ("dqsrx", "gdrop_2g_db", -3, None, "bandwidth >= 2 GHz: the gain at 2 GHz within 3 dB of the 10 MHz gain (bw_mhz has no -3 dB point where the equaliser holds the gain up)", AR + " (dqs_rx)"),
    ("dqsgate", "false_edges", None, 0, "no edge from an undriven strobe (second review, case 1)", ROW + "review2_case1_false_edges_bursts"),
    ("dqsgate", "edges_bl1", 19, 19, "bl = 1: 19 falling edges (case 3)", ROW + "review2_case3_bl1"),
    ("dqsgate", "edges_bl0", 11, 11, "bl = 0: 11 falling edges (case 3)", ROW + "review2_case3_bl0"),
    ("dqsgate", "closed_low", 1, None, "opens and closes only while the strobe is low", AR + " (dqs_gate)"),
    ("dqsopen", "false_edges", None, 0, "no edge from an undriven strobe, gate opened early (case 1)", ROW + "review2_case1_false_edges"),
    ("dqsdelay", "step_max_ps", None, 8, "steps <= 8 ps (bound at ss)", AR + " (dqs_delay)"),
    ("dqsdelay", "monotonic", 1, None, "monotonic", AR + " (dqs_delay)"),
    ("dqsdelay", "dcd_ps", -10, 10, "duty-cycle change over the codes", "benches/dqs_delay/dqs_delay.sp (<= 10); architecture.md, Budgets (clk_e against clk_o)"),
    ("clkdiv", "align_ok", 1, None, "8 sclk rises and 7 falls where expected", "benches/clk_div/clk_div.sp; " + IF + " (clk_div)"),
    ("deser", "q_stable_min_ns", 4, None, "q stable >= 4 ns of 5 (R11)", ROW + "review_r11_q_stable"),
    ("deser", "last_word_ok", 1, None, "last word of a burst written (case 2)", ROW + "review2_case2_last_word_bursts"),
    ("deser", "wr_width_ns", 0.3, None, "wr pulse at least 300 ps", IF + " (deser2to8.wr)"),
    ("deser", "wr_setup_ns", 0, None, "wr rises after q has settled", IF + " (deser2to8.wr)"),
    ("deser", "wr_margin_ns", 1, None, "wr falls at least 1 ns before q next changes", IF + " (deser2to8.wr)"),
    ("deserlast", "last_word_ok", 1, None, "last word written, deskew codes 0 and 63 (case 2)", ROW + "review2_case2_last_word"),
    ("deskew", "step_ps", None, 30, "largest step <= 30 ps (bound at ss)", LIM + "deskew_step_slow"),
    ("deskew", "range_ps", 320, None, "range >= 320 ps (bound at ff)", LIM + "deskew_range_fast"),
    ("deskew", "monotonic", 1, None, "monotonic", AR + " (deskew)"),
    ("deskew", "skew_eo_ps", -10, 10, "clk_o the complement of clk_e within 10 ps", AR + " (deskew)"),
]
# Figures whose contract has a nominal value and no tolerance: a crossing is compared with the spread of
# the locked corners' runs (tt, ss, ff, run here), and one outside it is written "outside", not "missed".
SPREAD = [
    ("pad", "r_odt_ohm", "ODT termination, 60 ohm nominal", AR + " (pad_rx: 60 ohm, no tolerance written)"),
    ("pad", "c_pad_ff", "pad capacitance, 200 fF nominal", AR + " (pad_rx: 200 fF, no tolerance written)"),
]
# Checks that compare two figures of one run: (bench, what, function of the figures, source)
PAIRED = [
    ("deser", "words_ok = words_sent: every word right", lambda f: (f["words_ok"], f["words_ok"] == f["words_sent"]),
     "benches/deser2to8/deser.sp (R3)"),
]
BENCH_ORDER = ["pad", "vref", "bias", "amp", "dfe", "dfetrim", "dfeamp", "dqsrx", "dqsgate", "dqsopen", "dqsdelay", "clkdiv",
               "deser", "deserlast", "deskew"]
BENCH_CELL = {"pad": "pad_rx", "vref": "vref_ladder", "bias": "rx_bias", "amp": "rx_amp", "dfe": "dfe", "dfetrim": "dfe",
              "dfeamp": "dfe behind rx_amp", "dqsrx": "dqs_rx", "dqsgate": "dqs_gate", "dqsopen": "dqs_gate", "dqsdelay": "dqs_delay", "clkdiv": "clk_div",
              "deser": "deser2to8", "deserlast": "deser2to8", "deskew": "deskew"}


def read_log(path):
    """Figures, header and exit code of one sim.log."""
    run = {"figures": {}, "lines": [], "exit": None, "started": "", "commit": "", "command": ""}
    with open(path) as f:
        for line in f:
            line = line.rstrip("\n")
            m = re.match(r"# (command|started|commit|exit|wall_s): (.*)", line)
            if m:
                run[m.group(1)] = m.group(2)
                continue
            run["lines"].append(line)
            m = re.match(r"(\S+) (\S+): (.*)$", line)
            if m and "=" in m.group(3) and not line.startswith("row "):
                for part in m.group(3).split(", "):
                    part = re.sub(r" and \d+ more$", "", part)
                    if "=" in part:
                        k, v = part.split("=", 1)
                        try:
                            run["figures"][k.strip()] = float(v)
                        except ValueError:
                            pass
    # signoff shortens its line ("and N more"): read every figure from the ngspice log as well
    spec = os.path.join(os.path.dirname(path), "spec")
    for dirpath, _, files in os.walk(spec):
        if "run.log" in files:
            with open(os.path.join(dirpath, "run.log"), errors="replace") as f:
                for line in f:
                    m = re.match(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", line.strip())
                    if m:
                        try:
                            run["figures"].setdefault(m.group(1), float(m.group(2)))
                        except ValueError:
                            pass
    return run


def fmt(v):
    if v is None:
        return ""
    if abs(v) >= 1000:
        return "%.0f" % v
    if abs(v) >= 100:
        return "%.1f" % v
    if abs(v) >= 1 or v == 0:
        return "%.3g" % v if abs(v) < 10 else "%.2f" % v
    return "%.3g" % v


def judge(v, lo, hi):
    if v is None:
        return "not measured"
    ok = (lo is None or v >= lo) and (hi is None or v <= hi)
    return "%s met" % fmt(v) if ok else "**%s missed**" % fmt(v)


def bar(lo, hi):
    if lo is not None and hi is not None:
        return "%s" % fmt(lo) if lo == hi else "%s..%s" % (fmt(lo), fmt(hi))
    return (">= %s" % fmt(lo)) if lo is not None else ("<= %s" % fmt(hi))


def main():
    corners = [c for c, _, _ in CROSSINGS]
    runs = {}
    for b in BENCH_ORDER:
        for c in LOCKED + corners:
            p = os.path.join(RUNS, b, c, "sim.log")
            if os.path.exists(p):
                runs[(b, c)] = read_log(p)
    extra = []  # runs at a parameter setting, folder CORNER@NAME=VALUE
    for b in BENCH_ORDER:
        d = os.path.join(RUNS, b)
        if os.path.isdir(d):
            for c in sorted(os.listdir(d)):
                if "@" in c and os.path.exists(os.path.join(d, c, "sim.log")):
                    extra.append((b, c, read_log(os.path.join(d, c, "sim.log"))))

    out = []
    w = out.append
    w("# Crossed corners (issue 5)")
    w("")
    w("Generated by `python3 benches/crossed/table.py` from the logs that `python3 benches/crossed/run.py` keeps")
    w("(build/crossed/BENCH/CORNER/sim.log, not committed); do not edit by hand. Each run is")
    w("`signoff sim signoff/crossed.toml BENCH --corner CORNER` (one ngspice process, nice 10), with the")
    w("configuration signoff/crossed.toml: the project's signoff/coir.toml whole, and through it the locked")
    w("corners, plus the four crossings below. The locked corners and signoff/coir.toml are unchanged; CI does")
    w("not read signoff/crossed.toml. Schematic netlists.")
    w("")
    w("| crossing | process, supply, temperature, passives | what it crosses |")
    w("|---|---|---|")
    for c, d, what in CROSSINGS:
        w("| %s | %s | %s |" % (c, d, what))
    w("")
    w("Each block's bench is judged against the rows of signoff/coir.toml (and its locked limits) that its")
    w("figures answer, and against its own contract in docs/interfaces.md and architecture.md. A row that the")
    w("locked file binds at one corner only (deskew's step at ss, range at ff; dqs_delay's step at ss) is")
    w("judged at every crossing here, as the issue asks what the ranges allow. A figure that a run did not")
    w("print is 'not measured' and counts as a miss. Runs at tt, ss and ff are listed where a cell or bench")
    w("changed in this work (vref_ladder, the amp bench), as the proof of the mend.")
    w("Six vref runs (ss .. ff_wcs, 14:46..14:53 UTC) say \"commit 53dfa87 (sources changed since)\": the")
    w("uncommitted files then were in benches/crossed/ (run.py and table.py, committed in 0fa84be at 14:55), which")
    w("the vref bench does not read; cells/vref_ladder.sp was as committed in 2007071. Later logs name the files.")
    w("")
    w("docs/plots/crossed_vref_kick.png (docs/plots/plot_crossed_kick.py, from the same logs) shows the VREF kick")
    w("before and after the vref_ladder mend; docs/design-notes.md (\"part: the crossed corners\") has each failure with its cause and fix.")
    w("")
    # summary
    w("## Summary")
    w("")
    w("| bench (cell) | " + " | ".join(corners) + " |")
    w("|---|" + "---|" * len(corners))
    summary_misses = []
    for b in BENCH_ORDER:
        cells = []
        for c in corners:
            r = runs.get((b, c))
            if r is None:
                cells.append("not run")
                continue
            miss = []
            for (bb, fig, lo, hi, what, src) in CHECKS:
                if bb != b:
                    continue
                v = r["figures"].get(fig)
                if v is None or not ((lo is None or v >= lo) and (hi is None or v <= hi)):
                    miss.append(fig + (" not measured" if v is None else " " + fmt(v)))
            for (bb, what, fn, src) in PAIRED:
                if bb != b:
                    continue
                try:
                    val, ok = fn(r["figures"])
                except KeyError:
                    val, ok = None, False
                if not ok:
                    miss.append(what.split(":")[0] + (" not measured" if val is None else ""))
            if r.get("exit") not in ("0", None) and not miss:
                miss.append("exit " + r["exit"])
            note = []
            for (bb, fig, what, src) in SPREAD:
                ref = [runs[(b, k)]["figures"].get(fig) for k in LOCKED if (b, k) in runs]
                ref = [v for v in ref if v is not None]
                v = r["figures"].get(fig)
                if bb == b and len(ref) == 3 and v is not None and not (min(ref) <= v <= max(ref)):
                    note.append("%s %s outside tt..ff spread" % (fig, fmt(v)))
                elif bb == b and (len(ref) < 3 or v is None):
                    note.append("%s not judged" % fig)
            cells.append(("met" if not miss else "missed: " + "; ".join(miss)) + (" (" + "; ".join(note) + ")" if note else ""))
            if miss:
                summary_misses.append((b, c, miss))
        w("| %s (%s) | %s |" % (b, BENCH_CELL[b], " | ".join(cells)))
    w("")
    # per bench
    for b in BENCH_ORDER:
        have = [c for c in LOCKED + corners if (b, c) in runs]
        if not have:
            continue
        w("## %s (%s)" % (b, BENCH_CELL[b]))
        w("")
        w("| check | bar | source | " + " | ".join(have) + " |")
        w("|---|---|---|" + "---|" * len(have))
        for (bb, fig, lo, hi, what, src) in CHECKS:
            if bb != b:
                continue
            w("| %s: `%s` | %s | %s | %s |" % (what, fig, bar(lo, hi), src,
                                              " | ".join(judge(runs[(b, c)]["figures"].get(fig), lo, hi) for c in have)))
        for (bb, fig, what, src) in SPREAD:
            if bb != b:
                continue
            ref = [runs[(b, c)]["figures"].get(fig) for c in LOCKED if (b, c) in runs]
            ref = [v for v in ref if v is not None]
            if len(ref) < 3:
                w("| %s: `%s` | spread of tt, ss, ff | %s | %s |" % (what, fig, src, " | ".join(
                    "not judged (tt, ss, ff not all run)" for c in have)))
                continue
            lo, hi = min(ref), max(ref)
            cells = []
            for c in have:
                v = runs[(b, c)]["figures"].get(fig)
                if v is None:
                    cells.append("not measured")
                else:
                    cells.append("%s %s" % (fmt(v), "inside" if lo <= v <= hi else
                                            "outside, by %s" % fmt(max(lo - v, v - hi))))
            w("| %s: `%s` | %s..%s (tt, ss, ff) | %s | %s |" % (what, fig, fmt(lo), fmt(hi), src, " | ".join(cells)))
        for (bb, what, fn, src) in PAIRED:
            if bb != b:
                continue
            cells = []
            for c in have:
                try:
                    val, ok = fn(runs[(b, c)]["figures"])
                    cells.append("%s %s" % (fmt(val), "met" if ok else "**missed**"))
                except KeyError:
                    cells.append("not measured")
            w("| %s | | %s | %s |" % (what, src, " | ".join(cells)))
        w("")
        w("All figures printed (one run a line):")
        w("")
        for c in have:
            r = runs[(b, c)]
            figs = ", ".join("%s %s" % (k, fmt(v)) for k, v in r["figures"].items())
            w("- %s: %s. Run: `%s`, %s, commit %s, exit %s." % (c, figs or "no figure printed", r["command"],
                                                                  r["started"], r["commit"], r["exit"]))
            for line in r["lines"]:
                if line.startswith("row ") or "found nothing" in line or "Error" in line:
                    w("  - signoff: " + line.strip())
        for (bb, c, r) in extra:
            if bb != b:
                continue
            figs = ", ".join("%s %s" % (k, fmt(v)) for k, v in r["figures"].items())
            w("- %s: %s. Run: `%s`, %s, commit %s, exit %s." % (c, figs or "no figure printed", r["command"],
                                                                  r["started"], r["commit"], r["exit"]))
        w("")
    with open(OUT, "w") as f:
        f.write("\n".join(out) + "\n")
    print("wrote %s: %d runs, %d bench-crossing pairs with a miss" % (os.path.relpath(OUT, ROOT), len(runs),
                                                                      len(summary_misses)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
