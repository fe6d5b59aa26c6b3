"""Running ngspice from the lane's scripts: decks, runs, raw files and code sources.

A command bench of signoff gives $SIGNOFF_HEADER (models, temperature, seed, .param vdd and vddq) and
$SIGNOFF_NETLIST (the listed cells) and a folder of its own, $SIGNOFF_DIR; every deck written here
includes those two, the levels above the cells (cells/dq_bit.sp, dqs_path.sp, lane.sp) and the bench
fixtures, and runs in that folder with one thread.
"""

import os
import re
import subprocess
import threading
import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
LEAVES = ["pad_rx", "vref_ladder", "rx_bias", "rx_amp", "dfe", "deskew", "deser2to8",
          "dqs_rx", "dqs_gate", "dqs_delay", "clk_div"]


class SimError(RuntimeError):
    """A simulation that did not run, or ran without giving what the bench needs."""


class Corner:
    """The corner of this run, from signoff's environment."""

    def __init__(self):
        env = os.environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(k)]
        if missing:
            raise SimError("not run by signoff: " + ", ".join(missing) + " unset (use `make lane`)")
        self.name = env.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(env["SIGNOFF_VDD"])
        self.vddq = float(env["SIGNOFF_VDDQ"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.header = env["SIGNOFF_HEADER"]
        self.dir = env["SIGNOFF_DIR"]
        self.behavioural = [c for c in env.get("COIR_BEHAVIOURAL", "").replace(" ", "").split(",") if c]
        unknown = [c for c in self.behavioural if c not in LEAVES]
        if unknown:
            raise SimError("COIR_BEHAVIOURAL names no leaf block: " + ", ".join(unknown))
        self.cells = self._cells(env["SIGNOFF_NETLIST"])
        self._spiceinit()
        self.slots = threading.BoundedSemaphore(max(1, int(env.get("COIR_LANE_JOBS", "3"))))
        self.lock = threading.Lock()
        self.cpu = {}        # CPU seconds (user + system) of each ngspice run, by run name

    def _cells(self, netlist):
        """The listed cells' netlist, with any block named in COIR_BEHAVIOURAL swapped for its stand-in."""
        text = open(netlist).read()
        for cell in self.behavioural:
            text = re.sub(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*\n?", "", text)
            text += "\n" + open(os.path.join(ROOT, "benches", "behavioural", cell + ".sp")).read()
        path = os.path.join(self.dir, "lane_cells.spice")
        with open(path, "w") as f:
            f.write(text)
        return path

    def _spiceinit(self):
        osdi = os.path.join(PDK, "libs.tech", "ngspice", "osdi")
        with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\nset filetype=binary\n")
            for m in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
                f.write(f"osdi {os.path.join(osdi, m + '.osdi')}\n")

    def deck(self, title, body, levels=True, params="", klu=True):
        lines = [f"* {title} (benches/lane, corner {self.name})",
                 f".include {self.header}", f".include {self.cells}"]
        if levels:
            lines += [f".include {os.path.join(ROOT, 'cells', f)}" for f in ("dq_bit.sp", "dqs_path.sp", "lane.sp")]
            lines += [f".include {os.path.join(ROOT, 'benches', 'fixtures', f)}" for f in ("channel.sp", "driver.sp")]
        # KLU, the sparse solver: the lane's matrix is large and sparse (three channels' ladders and about
        # 1600 transistors); it ran the lane's decks about 1.5 times as fast as the default solver (tt). A
        # small deck (the sampler pair alone) ran 13 times slower with it (2 ns of the dfe alone at tt: 107 s
        # against 8 s), so those decks leave it out.
        if klu:
            lines.append(".option klu")
        lines.append(".param beh_dly_td=100p beh_dsk_td=100p " + params)
        return "\n".join(lines) + "\n" + body + "\n.end\n"

    def run(self, name, text, want=(), where=None):
        """Run a deck; return its printed figures (name = number). Raise SimError if it failed."""
        where = where or self.dir
        path = os.path.join(where, name + ".sp")
        with open(path, "w") as f:
            f.write(text)
        logpath = os.path.join(where, name + ".log")
        with self.slots:                       # at most COIR_LANE_JOBS ngspice processes at a time
            with open(logpath, "w") as lf:
                p = subprocess.Popen(["ngspice", "-b", path], cwd=where, stdout=lf, stderr=subprocess.STDOUT)
                # an hour at most; the child's own CPU time (user + system) from its resource usage
                timer = threading.Timer(3600, p.kill)
                timer.start()
                _, status, ru = os.wait4(p.pid, 0)
                timer.cancel()
                p.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.cpu[name] = self.cpu.get(name, 0.0) + ru.ru_utime + ru.ru_stime
        if p.returncode == -9:
            raise SimError(f"{name}: ngspice ran past an hour")
        log = open(logpath, errors="replace").read()
        bad = [l for l in log.splitlines()
               if re.search(r"(?i)\berror\b|timestep too small|aborted|no convergence|doanalyses", l)
               and "error(s)" not in l.lower()]
        if p.returncode or bad:
            raise SimError(f"{name}: ngspice failed ({p.returncode}): " + "; ".join(bad[:3]))
        figs = {}
        for l in log.splitlines():
            m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", l)
            if m:
                figs[m.group(1).lower()] = float(m.group(2))
        lost = [w for w in want if w not in figs]
        if lost:
            raise SimError(f"{name}: no value for " + ", ".join(lost))
        return figs

    def run_many(self, jobs, workers):
        """Run independent decks side by side (the Corner's slots bound the processes), each in a folder of its own
        (job k in job<k>/, with its own .spiceinit); jobs are (name, text, want); returns their figures in
        order. A deck's raw file name is its own, under the lane's folder."""
        from concurrent.futures import ThreadPoolExecutor
        dirs = []
        for k in range(len(jobs)):
            d = os.path.join(self.dir, f"job{k}")
            os.makedirs(d, exist_ok=True)
            with open(os.path.join(self.dir, ".spiceinit")) as a, open(os.path.join(d, ".spiceinit"), "w") as b:
                b.write(a.read())
            dirs.append(d)
        with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
            futs = [pool.submit(self.run, n, t, w, d) for (n, t, w), d in zip(jobs, dirs)]
            return [f.result() for f in futs]

    def path(self, name):
        return os.path.join(self.dir, name)


def read_raw(path):
    """Vectors of an ngspice binary (or ascii) raw file of one real transient, by lower-case name."""
    with open(path, "rb") as f:
        data = f.read()
    head_end = data.find(b"Binary:\n")
    ascii_mode = head_end < 0
    if ascii_mode:
        head_end = data.find(b"Values:\n")
        if head_end < 0:
            raise SimError(f"{path}: not a raw file")
    head = data[:head_end].decode("latin-1").splitlines()
    nvar = npts = None
    names = []
    for i, l in enumerate(head):
        if l.startswith("No. Variables:"):
            nvar = int(l.split(":")[1])
        elif l.startswith("No. Points:"):
            npts = int(l.split(":")[1])
        elif l.startswith("Variables:"):
            for v in head[i + 1:i + 1 + nvar]:
                names.append(v.split()[1].lower())
    if nvar is None or npts is None or len(names) != nvar:
        raise SimError(f"{path}: unreadable header")
    if ascii_mode:
        raise SimError(f"{path}: an ascii raw file (set filetype=binary)")
    arr = np.frombuffer(data[head_end + 8:], dtype="<f8")
    if arr.size < nvar * npts:
        npts = arr.size // nvar
    arr = arr[:nvar * npts].reshape(npts, nvar)
    return {n: arr[:, i] for i, n in enumerate(names)}


def code_sources(prefix, width, value, vdd):
    """One DC source a bit for a code, MSB first: nodes prefix{width-1} .. prefix0."""
    return "".join(f"V{prefix}{b} {prefix}{b} 0 {vdd if (value >> b) & 1 else 0}\n"
                   for b in range(width - 1, -1, -1))


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])
