"""The logic bench's surroundings of coir_byte: APB, the controller, and the DRAM with the analog byte.

The analog byte (pads, amplifiers, samplers, strobe path, 2:8s) is a decision function: given the DRAM's sent
bits of one burst and the codes the RTL drives while the burst passes, it returns each bit's 2:8 words
(q7 first in time), as model/byte.py's ByteModel.read does. This file drives those words into the RTL on
each bit's own wr pulses, 5 ns apart, in the strobe's time frame: the DRAM starts the preamble RL wclk plus
its tDQSCK after the command (mesochronous: tDQSCK is a per-run figure, seeded), and each bit's words land
with its own delay (the skew and deskew of its clocks), so wr and wclk sit at unrelated phases.

It checks, and counts as checks: the gate opened in the undriven time before the preamble (<= 10 ns early,
docs/interfaces.md, "Strobe gating"), div_rst released by then, bl equal to the burst's length, the codes
unchanged while the burst passes (data bursts are never disturbed), and every data word the controller gets
against the bits the DRAM sent.
"""

import os
import random

import cocotb
from cocotb.triggers import RisingEdge, FallingEdge, Timer, ReadOnly


def T(ns):
    """A wait of ns nanoseconds, rounded to the simulator's 1 ps."""
    return Timer(round(ns, 3), unit="ns", round_mode="round")

UI_NS = 0.625
TCK_NS = 1.25


def prbs7(seed, n):
    """PRBS7, x^7 + x^6 + 1, as rtl/prbs.sv: b = s6 ^ s5, s <= {s[5:0], b}; n bits from the seed."""
    s = seed & 0x7F
    out = []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        out.append(b)
        s = ((s << 1) | b) & 0x7F
    return out


SEEDS = [0x7F, 0x21, 0x39, 0x4E, 0x13, 0x6B, 0x2A, 0x5D]   # regs.sv's defaults, bit 0 .. 7


class Tally:
    """Self-checking comparisons and failures of one bench case."""

    def __init__(self, log):
        self.checks = 0
        self.failures = 0
        self.misses = []
        self.log = log

    def check(self, ok, what):
        self.checks += 1
        if not ok:
            self.failures += 1
            if len(self.misses) < 50:
                self.misses.append(what)
            self.log.error("check failed: %s", what)
        return ok


def to_int(sig):
    v = sig.value
    try:
        return int(v)
    except ValueError:
        return 0


class Byte:
    """coir_byte under test, with its controller, DRAM and decision function."""

    def __init__(self, dut, decide, seed=1, tdqsck_ns=None, lane_delay_ns=None):
        self.dut = dut
        self.decide = decide               # decide(bits, codes) -> 8 lists of 8-bit words
        self.rng = random.Random(seed)
        self.t = Tally(dut._log)
        self.tdqsck = tdqsck_ns if tdqsck_ns is not None else self.rng.uniform(2.0, 8.0)
        self.lane_delay = lane_delay_ns or [self.rng.uniform(0.3, 1.3) for _ in range(8)]
        self.sent = []                     # data bursts: (bits per lane) in order
        self.hooks = []                    # f(burst_info, words) -> words, for forced faults
        self.bursts = 0
        self.pattern_bursts = 0
        self.drop_next = 0                 # bursts whose words are not written (a lost strobe)
        self.trace = []                    # (step, codes) at each step's end
        self.wclk_count = 0
        self.rl = 4
        self.q_sh = 0
        self.wr_sh = 0

    # ---- clocks and reset ----
    async def start(self):
        from cocotb.clock import Clock
        d = self.dut
        d.rst_n.value = 0
        d.psel.value = 0
        d.penable.value = 0
        d.pwrite.value = 0
        d.paddr.value = 0
        d.pwdata.value = 0
        d.rd_req.value = 0
        d.rd_bl.value = 0
        d.idle_req.value = 0
        d.q.value = 0
        d.wr.value = 0
        cocotb.start_soon(Clock(d.wclk, 10, unit="ns").start())
        await T(35)
        d.rst_n.value = 1
        await RisingEdge(d.wclk)
        cocotb.start_soon(self._dram())
        cocotb.start_soon(self._count())
        if os.environ.get("COIR_MON") == "1":
            cocotb.start_soon(self._monitor())
        if os.environ.get("COIR_MON") == "slots":
            cocotb.start_soon(self._slots())

    async def _slots(self):
        """Diagnostic: each tracking slot's probe failures (p0..p3 as bits 0..3) and the deskews."""
        d = self.dut
        while True:
            await RisingEdge(d.wclk)
            await ReadOnly()
            if to_int(d.u_track.slot_done):
                f = [to_int(d.u_track.fails[i]) for i in range(8)]
                w = to_int(d.u_track.width)
                d._log.info("slot: fails %s widths %s dsk %s dly %d", [format(x, '04b') for x in f],
                            [(w >> (6 * i)) & 63 for i in range(8)], [(to_int(d.dsk) >> (6 * i)) & 63 for i in range(8)],
                            to_int(d.dly))

    async def _monitor(self):
        d = self.dut
        while True:
            await RisingEdge(d.wclk)
            await ReadOnly()
            d._log.info(f"c{self.wclk_count} req {to_int(d.rd_req)} gnt {to_int(d.rd_gnt)} cmd {to_int(d.dram_rd)} "
                        f"gate {to_int(d.gate_en)} pop {to_int(d.u_burst.pop)} popz {to_int(d.u_burst.popz)} "
                        f"zs {to_int(d.u_burst.zshift)} has2 {to_int(d.u_burst.has2):02x} v {to_int(d.rd_valid)} "
                        f"d0 {to_int(d.rd_data) & 0xffff:04x} busy {to_int(d.u_burst.busy)} fl {to_int(d.u_burst.flush)}")

    async def _count(self):
        while True:
            await RisingEdge(self.dut.wclk)
            self.wclk_count += 1

    # ---- APB ----
    async def write(self, addr, data):
        d = self.dut
        await FallingEdge(d.wclk)
        d.psel.value = 1
        d.pwrite.value = 1
        d.paddr.value = addr
        d.pwdata.value = data
        await FallingEdge(d.wclk)
        d.penable.value = 1
        await FallingEdge(d.wclk)
        d.psel.value = 0
        d.penable.value = 0
        d.pwrite.value = 0
        if addr == 0x08:
            self.rl = data & 0xF

    async def read(self, addr):
        d = self.dut
        await FallingEdge(d.wclk)
        d.psel.value = 1
        d.pwrite.value = 0
        d.paddr.value = addr
        await FallingEdge(d.wclk)
        d.penable.value = 1
        await ReadOnly()
        v = to_int(d.prdata)
        await FallingEdge(d.wclk)
        d.psel.value = 0
        d.penable.value = 0
        return v

    # ---- codes as driven ----
    def codes(self):
        d = self.dut
        dsk = to_int(d.dsk)
        tau = to_int(d.tau)
        wt = to_int(d.wt)
        te = to_int(d.trim_e)
        to = to_int(d.trim_o)
        return {"vref": to_int(d.vref), "dly": to_int(d.dly),
                "dsk": [(dsk >> (6 * i)) & 63 for i in range(8)],
                "tau": [(tau >> (3 * i)) & 7 for i in range(8)],
                "wt": [(wt >> (3 * i)) & 7 for i in range(8)],
                "trim_e": [(te >> (6 * i)) & 63 for i in range(8)],
                "trim_o": [(to >> (6 * i)) & 63 for i in range(8)],
                "fb_en": to_int(d.fb_en), "cal": to_int(d.cal)}

    # ---- the DRAM and the analog byte ----
    async def _dram(self):
        d = self.dut
        while True:
            await RisingEdge(d.wclk)
            await ReadOnly()
            if to_int(d.dram_rd):
                bl = to_int(d.dram_bl)
                pat = to_int(d.dram_pat)
                cocotb.start_soon(self._burst(bl, pat))

    async def _burst(self, bl, pat):
        d = self.dut
        n = 16 * (bl + 1)
        idx = self.bursts
        self.bursts += 1
        if pat:
            bits = [prbs7(SEEDS[i], n) for i in range(8)]
            self.pattern_bursts += 1
        else:
            bits = [[self.rng.randint(0, 1) for _ in range(n)] for _ in range(8)]
            self.sent.append(bits)
        # the preamble's first edge leaves RL wclk after the command plus tDQSCK; the command was sampled
        # at the wclk edge that just passed
        t_pre = self.rl * 10.0 + self.tdqsck
        await T(t_pre - 0.2)
        await ReadOnly()
        gate_ok = bool(to_int(d.gate_en))
        self.t.check(gate_ok, f"burst {idx}: gate_en open before the preamble")
        self.t.check(to_int(d.div_rst) == 0, f"burst {idx}: clk_div's rst released before the preamble")
        self.t.check(to_int(d.bl) == bl, f"burst {idx}: bl {to_int(d.bl)} for a burst of {bl}")
        codes = self.codes()
        info = {"idx": idx, "bl": bl, "pat": pat, "codes": codes,
                "step": to_int(d.u_seq.step), "powered": to_int(d.amp_en) and to_int(d.bias_en)}
        words = self.decide(bits, codes)
        for h in self.hooks:
            words = h(info, words)
        # the gate: 10 ns at most before the preamble (opened in the same wclk window), checked from the
        # time it rose: it must have been low 10 ns before
        drop = (not gate_ok) or self.drop_next > 0 or not info["powered"]
        if self.drop_next > 0:
            self.drop_next -= 1
        if not drop:
            for i in range(8):
                cocotb.start_soon(self._lane(i, words[i]))
        # codes unchanged while the burst passes: preamble 2.5 ns, data 10 (bl + 1), postamble 1.9
        await T(2.5 + 10.0 * (bl + 1) + 1.9)
        await ReadOnly()
        self.t.check(self.codes() == codes, f"burst {idx}: codes changed while the burst passed")
        self.t.check(bool(to_int(d.gate_en)), f"burst {idx}: gate_en still high after the postamble")

    async def _lane(self, i, words):
        """Bit i's 2:8 words on its own wr: word j is loaded about 0.8 ns after the edge that took its last bit
        (data start + 5 (j + 1) ns less a UI, plus the bit's clock delay), wr rises 0.24 ns after q settles
        and is 0.65 ns wide (cells/deser2to8.sp)."""
        d = self.dut
        # now: the end of ReadOnly 0.2 ns before the preamble; data start = preamble + 2.5 ns
        await T(0.2 + 2.5 + self.lane_delay[i])
        t_last = 0.0
        for j, w in enumerate(words):
            t_load = 5.0 * (j + 1) - UI_NS + 0.76
            await T(t_load - t_last)
            # q and wr are written whole from shadows: bits that change in the same step must not
            # overwrite one another
            self.q_sh = (self.q_sh & ~(0xFF << (8 * i))) | ((w & 0xFF) << (8 * i))
            d.q.value = self.q_sh
            await T(0.24)
            self.wr_sh |= (1 << i)
            d.wr.value = self.wr_sh
            await T(0.65)
            self.wr_sh &= ~(1 << i)
            d.wr.value = self.wr_sh
            t_last = t_load + 0.89

    # ---- the controller ----
    async def data_read(self, bl, timeout=400):
        """One read of bl + 1 BL16; returns its words as (rd_data, rd_lost, wclk count, rd_last), or None.
        rd_req is set after a falling edge and dropped after the rising edge that granted it."""
        d = self.dut
        await FallingEdge(d.wclk)
        d.rd_req.value = 1
        d.rd_bl.value = bl
        k = 0
        while True:
            await ReadOnly()
            g = to_int(d.rd_gnt)
            await RisingEdge(d.wclk)
            if g:
                d.rd_req.value = 0
                break
            k += 1
            if k > timeout:
                d.rd_req.value = 0
                self.t.check(False, "data read not granted")
                return None
            await FallingEdge(d.wclk)
        return await self.collect(bl + 1)

    async def collect(self, nwords, timeout=200):
        d = self.dut
        out = []
        k = 0
        while len(out) < nwords and k < timeout:
            await RisingEdge(d.wclk)
            await ReadOnly()
            k += 1
            if to_int(d.rd_valid):
                out.append((to_int(d.rd_data), to_int(d.rd_lost), self.wclk_count, to_int(d.rd_last)))
        return out

    def compare(self, bits, got, what, tolerate_lost=True):
        """Compare a read's words with the DRAM's bits, word by word and bit by bit lane; returns errors."""
        errs = 0
        nwords = len(bits[0]) // 16
        if not self.t.check(len(got) == nwords, f"{what}: {len(got)} words for {nwords}"):
            return nwords * 8
        for k, (data, lost, _, last) in enumerate(got):
            self.t.check(bool(last) == (k == nwords - 1), f"{what}: rd_last on word {k}")
            for i in range(8):
                w = (data >> (16 * i)) & 0xFFFF
                exp = 0
                for b in bits[i][16 * k:16 * k + 16]:
                    exp = (exp << 1) | b
                if (lost >> i) & 1 and tolerate_lost:
                    continue
                if not self.t.check(w == exp, f"{what}: word {k} bit {i}: {w:04x} for {exp:04x}"):
                    errs += 1
        return errs

    async def wait_trained(self, limit_cycles=400000):
        d = self.dut
        await RisingEdge(d.wclk)
        last_step = 0
        for _ in range(limit_cycles):
            await RisingEdge(d.wclk)
            await ReadOnly()
            if to_int(d.u_seq.step_done):
                self.trace.append((last_step or 1, self.codes(), to_int(d.u_seq.err), self.wclk_count))
            st = to_int(d.u_seq.step)
            if st:
                last_step = st
            if not to_int(d.u_seq.busy):
                return to_int(d.u_seq.err)
        return -1
