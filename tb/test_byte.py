"""The logic bench's cases: coir_byte (rtl/) on Icarus under cocotb, against the model's decision function of a
byte (model/byte.py, ByteModel, at the corner's figures model/data/CORNER.json) or, for the cases that need
no model, the plain stand-in tb/standin.py. Run by tb/run.py (the bench `logic`, `make train`, the bench
`wake`); each case writes its checks, failures and misses to $COIR_RESULTS/<case>.json, which run.py adds up.

Cases (design-review.md and docs/interfaces.md name what each answers):
  fifo_crossing   data reads with wr and wclk at unrelated phases (tDQSCK and each bit's delay swept)
  back_to_back    two BL16 back to back, separate reads at the least spacing, a tracking slot straight after
                  data and data straight after it (R3)
  slips           a slipped bit and a slipped word after training's codes, both flagged by the checker (R10)
  timeouts        each step's time-out forced (error 16 + step), and error codes 1..8 forced
  train           training from all-default codes at the corner, each step's codes printed, then data reads
  track           the strobe drifts under tracking while data reads run: codes follow, data stays whole
  wake            idle, then wake with the settle count: wclk from idle exit to the first error-free word;
                  a long idle with no tracking runs slots until two agree before data is released
"""

import json
import os
import sys

import cocotb
from cocotb.triggers import RisingEdge, FallingEdge, Timer, ReadOnly

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)

from byte_env import Byte, SEEDS, prbs7, to_int  # noqa: E402
from standin import StandInByte  # noqa: E402

CORNER = os.environ.get("COIR_CORNER", "tt")
RESULTS = os.environ.get("COIR_RESULTS", os.path.join(ROOT, "build", "logic"))
SKEW_SEED = int(os.environ.get("COIR_SEED", "1"))


def model_decide(corner=CORNER, seed=SKEW_SEED):
    """ByteModel at the corner's figures; raises if the model or its figures are missing (never a stand-in).

    COIR_FIG: another figures file (the lane bench's lane_figures.json of its own run, or a diagnostic run;
    the logic bench uses the corner's committed model/data/CORNER.json).
    COIR_BYTE: a JSON file that states the byte instead of the seeded draw: "skew_s", 8 DQ-to-DQS skews in s,
    and "offset_v", 8 pairs (clk_e latch, clk_o latch) of latch offsets in V (positive decides 1 more often).
    Either key may be left out, and that part of the byte is then drawn from the seed as ByteModel does."""
    from model.byte import ByteModel
    path = os.environ.get("COIR_FIG") or os.path.join(ROOT, "model", "data", f"{corner}.json")
    with open(path) as f:
        fig = json.load(f)
    byte = {}
    if os.environ.get("COIR_BYTE"):
        with open(os.environ["COIR_BYTE"]) as f:
            byte = json.load(f)
    bm = ByteModel(fig, skew=byte.get("skew_s"), seed=seed)
    if "offset_v" in byte:
        off = [tuple(float(x) for x in pair) for pair in byte["offset_v"]]
        if len(off) != 8 or any(len(pair) != 2 for pair in off):
            raise ValueError("COIR_BYTE offset_v: 8 pairs (clk_e, clk_o) of latch offsets in V")
        bm.offset = off
    return bm, bm.read


def save(env, name, extra=None):
    os.makedirs(RESULTS, exist_ok=True)
    rec = {"case": name, "checks": env.t.checks, "failures": env.t.failures, "misses": env.t.misses}
    rec.update(extra or {})
    with open(os.path.join(RESULTS, f"{name}.json"), "w") as f:
        json.dump(rec, f, indent=1)
    env.t.log.info("%s: checks %d failures %d", name, env.t.checks, env.t.failures)


def centred_codes(si):
    """Codes that put the stand-in's eye centre on every bit, as a saved training would (no slip)."""
    dly = 64
    dsk = []
    for i in range(8):
        c = round((si.centre - dly * si.t_dly - si.skew[i]) / si.t_dsk)
        dsk.append(max(0, min(63, c)))
    return dly, dsk


async def restore(env, si, vref=None, slip=None):
    dly, dsk = centred_codes(si)
    await env.write(0x40, vref if vref is not None else si.vref_c)
    await env.write(0x44, dly)
    await env.write(0x48, 1)
    for i in range(8):
        s = (slip[i] if slip else 0) & 63
        await env.write(0x50 + 4 * i, dsk[i] | (3 << 8) | (4 << 12) | (s << 16))
        await env.write(0x70 + 4 * i, 0)
    await env.write(0x00, 0x22)                 # track_en, restore
    for _ in range(3):
        await RisingEdge(env.dut.wclk)


async def check_burst(env):
    """One pattern burst at the codes now set (CTRL.check); returns per-bit errors and bits of it."""
    before_e = [await env.read(0x90 + 4 * i) for i in range(8)]
    before_b = [await env.read(0xB0 + 4 * i) for i in range(8)]
    await env.write(0x00, 0x12)
    for _ in range(60):
        await RisingEdge(env.dut.wclk)
    e = [(await env.read(0x90 + 4 * i)) - before_e[i] for i in range(8)]
    b = [(await env.read(0xB0 + 4 * i)) - before_b[i] for i in range(8)]
    return e, b


async def reads(env, n, what, bls=(0, 1, 3, 0, 2)):
    errs = 0
    lost = 0
    for k in range(n):
        bl = bls[k % len(bls)]
        nsent = len(env.sent)
        got = await env.data_read(bl)
        if got is None:
            errs += 1
            continue
        bits = env.sent[nsent]
        errs += env.compare(bits, got, f"{what} read {k} (bl {bl})")
        lost += sum(bin(x[1]).count("1") for x in got)
    return errs, lost


# ---------------------------------------------------------------- cases that need no model

@cocotb.test()
async def fifo_crossing(dut):
    si = StandInByte(seed=3)
    env = Byte(dut, si.read, seed=3)
    await env.start()
    await env.write(0x10, 60000)                 # no tracking slot in this case
    await restore(env, si)
    sweeps = [(2.0, [0.3] * 8), (8.0, [4.2] * 8), (5.1, [0.3 + 0.55 * i for i in range(8)]),
              (3.3, [4.4 - 0.5 * i for i in range(8)]), (6.7, [1.7, 0.2, 3.9, 2.2, 4.6, 0.9, 3.1, 2.8])]
    total = 0
    for tq, lanes in sweeps:
        env.tdqsck = tq
        env.lane_delay = lanes
        e, _ = await reads(env, 6, f"tDQSCK {tq} ns")
        total += e
    # a phase that walks against wclk: 37 ps a read over 40 reads (1.5 ns)
    for k in range(40):
        env.tdqsck = 2.0 + 0.037 * k
        env.lane_delay = [0.3 + 0.037 * k * (1 + i % 3) for i in range(8)]
        e, _ = await reads(env, 1, f"walk {k}", bls=(k % 4,))
        total += e
    ovf = to_int(dut.g_lane[0].u_lane.ovf)
    env.t.check(ovf == 0, "no FIFO overflow")
    save(env, "fifo_crossing", {"word_errors": total})


@cocotb.test()
async def back_to_back(dut):
    si = StandInByte(seed=4)
    env = Byte(dut, si.read, seed=4)
    await env.start()
    await env.write(0x10, 60000)
    await restore(env, si)
    # two BL16 back to back (one burst, bl = 1), then reads at the least spacing the burst allows
    e1, _ = await reads(env, 8, "back-to-back", bls=(1, 0, 0, 1, 3, 0, 0, 0))
    # pipelined requests: hold rd_req for several reads and collect every word
    d = dut
    nsent = len(env.sent)
    await FallingEdge(d.wclk)
    d.rd_req.value = 1
    d.rd_bl.value = 0
    grants = 0
    words = []
    for _ in range(120):
        await ReadOnly()
        g = to_int(d.rd_gnt)
        await RisingEdge(d.wclk)
        if g:
            grants += 1
            if grants == 4:
                d.rd_req.value = 0
        await ReadOnly()
        if to_int(d.rd_valid):
            words.append((to_int(d.rd_data), to_int(d.rd_lost), env.wclk_count, to_int(d.rd_last)))
        await FallingEdge(d.wclk)
    env.t.check(grants == 4, f"four pipelined reads granted ({grants})")
    for k in range(min(grants, len(env.sent) - nsent)):
        env.compare(env.sent[nsent + k], words[k:k + 1], f"pipelined read {k}")
    # a tracking slot straight after data, then data straight after it
    await env.write(0x10, 8)                     # period 8: a slot starts as soon as the data burst is done
    e2, _ = await reads(env, 1, "data before tracking", bls=(3,))
    for _ in range(3):
        await RisingEdge(d.wclk)
    await env.write(0x10, 60000)
    busy = to_int(d.u_track.busy)
    env.t.check(busy == 1, "a tracking slot starts straight after the data burst")
    e3, _ = await reads(env, 3, "data during and after tracking", bls=(1,))
    for _ in range(2000):
        await RisingEdge(d.wclk)
        if not to_int(d.u_track.busy):
            break
    slots = (await env.read(0xD8)) & 0xFFFF
    env.t.check(slots >= 1, f"tracking slot ran ({slots})")
    errs = [await env.read(0x90 + 4 * i) for i in range(8)]
    env.t.check(sum(errs) == 0, f"tracking probes inside the eye found no error ({errs})")
    short = await env.read(0xDC)
    env.t.check(short == 0, f"no short burst, no extra word ({short:08x})")
    save(env, "back_to_back")


@cocotb.test()
async def slips(dut):
    si = StandInByte(seed=5)
    env = Byte(dut, si.read, seed=5)
    await env.start()
    await env.write(0x10, 60000)
    await restore(env, si)
    e, b = await check_burst(env)
    env.t.check(sum(e) == 0 and all(x > 0 for x in b), f"aligned pattern: no error ({e}, bits {b})")

    def shift(lane, places):
        def h(info, words):
            if not info["pat"]:
                return words
            bits = []
            for w in words[lane]:
                bits += [(w >> (7 - k)) & 1 for k in range(8)]
            bits = bits[places:] + [0] * places          # the bit's decisions one (or 8) places late
            out = list(words)
            out[lane] = [int("".join(map(str, bits[8 * k:8 * k + 8])), 2) for k in range(len(bits) // 8)]
            return out
        return h

    env.hooks = [shift(2, 1)]
    e, b = await check_burst(env)
    env.t.check(e[2] >= 4, f"slipped bit on DQ2 flagged: {e[2]} errors in {b[2]}")
    env.t.check(sum(e) - e[2] == 0, f"no other bit flagged ({e})")
    env.dut._log.info("slipped bit: errors %s of bits %s", e, b)
    env.hooks = [shift(5, 8)]
    e, b = await check_burst(env)
    env.t.check(e[5] >= 4, f"slipped word on DQ5 flagged: {e[5]} errors in {b[5]}")
    env.t.check(sum(e) - e[5] == 0, f"no other bit flagged ({e})")
    env.dut._log.info("slipped word: errors %s of bits %s", e, b)
    # the trained slip register undoes a slip found in training; a wrong one is flagged
    env.hooks = []
    await env.write(0x50 + 4 * 6, (await env.read(0x50 + 4 * 6)) | (1 << 16))
    e, b = await check_burst(env)
    env.t.check(e[6] >= 4, f"a wrong slip code on DQ6 flagged: {e[6]} errors in {b[6]}")
    save(env, "slips")


@cocotb.test()
async def timeouts(dut):
    si = StandInByte(seed=6)
    env = Byte(dut, si.read, seed=6)
    await env.start()
    await env.write(0x10, 60000)
    results = {}
    # each step's time-out: 30 wclk for that step, the default for the others
    for k in range(1, 8):
        await env.write(0x20 + 4 * (k - 1), 30)
        await env.write(0x00, 0x03)
        err = await env.wait_trained()
        results[f"timeout_step{k}"] = err
        env.t.check(err == 16 + k, f"step {k} time-out forced: error {err} for {16 + k}")
        await env.write(0x20 + 4 * (k - 1), 60000)
    # error codes, each forced by a fault in the decision function
    forced = {}

    def at_step(step, fn):
        def h(info, words):
            return fn(info, words) if info["step"] == step else words
        return h

    def zero_lanes(lanes):
        def f(info, words):
            return [[0] * len(w) if i in lanes else w for i, w in enumerate(words)]
        return f

    def ones_cal(info, words):               # a latch that decides 1 whatever its trim
        if info["codes"]["cal"]:
            return [[0xFF] * len(w) if i == 0 else w for i, w in enumerate(words)]
        return words

    step7 = {"n": 0}

    def nth7(which):
        def h(info, words):
            if info["step"] != 7:
                return words
            step7["n"] += 1
            return zero_lanes({0})(info, words) if step7["n"] == which else words
        return h

    cases = [
        (1, [ones_cal]),
        (2, [at_step(2, zero_lanes(set(range(8))))]),
        (4, [at_step(3, zero_lanes({3}))]),
        (5, [at_step(4, zero_lanes(set(range(8))))]),
        (6, [nth7(2)]),
        (8, [nth7(1)]),
    ]
    for code, hooks in cases:
        env.hooks = hooks
        step7["n"] = 0
        await env.write(0x00, 0x03)
        err = await env.wait_trained()
        forced[f"error{code}"] = err
        env.t.check(err == code, f"error code {code} forced: got {err}")
    env.hooks = []
    # error 3: VREF found by the coarse scan at an odd default only (the VREF scan steps by 2)
    si2 = StandInByte(seed=6, vref_centre=27)
    base_read = si2.read

    def odd_only(bits, codes):
        words = base_read(bits, codes)
        if codes["vref"] != 27 and not codes["cal"] and to_int(dut.u_seq.step) == 2:
            return [[w ^ 0x5A for w in ws] for ws in words]
        return words
    env.decide = odd_only
    await env.write(0x18, 27 | (3 << 8) | (4 << 12) | (32 << 16) | (1 << 24))
    await env.write(0x00, 0x03)
    err = await env.wait_trained()
    forced["error3"] = err
    env.t.check(err == 3, f"error code 3 forced: got {err}")
    env.decide = si.read
    await env.write(0x18, 26 | (3 << 8) | (4 << 12) | (32 << 16) | (1 << 24))
    # error 7: a burst whose words never come (a lost strobe) during training
    env.drop_next = 0

    def drop_once(info, words):
        if info["step"] == 3 and not drop_once.done:
            drop_once.done = True
            env.drop_next = 1
        return words
    drop_once.done = False
    env.hooks = [drop_once]
    await env.write(0x00, 0x03)
    err = await env.wait_trained()
    forced["error7"] = err
    env.t.check(err == 7, f"error code 7 forced: got {err}")
    env.hooks = []
    # and a clean training afterwards
    await env.write(0x00, 0x03)
    err = await env.wait_trained()
    env.t.check(err == 0 and to_int(dut.u_seq.trained) == 1, f"clean training after the faults: error {err}")
    env.dut._log.info("time-outs %s, error codes %s", results, forced)
    save(env, "timeouts", {"timeouts": results, "errors": forced})


# ---------------------------------------------------------------- cases against the model

def print_trace(env, log):
    names = {1: "offset", 2: "coarse", 3: "deskew", 4: "dfe", 5: "fine", 6: "dfe2", 7: "final"}
    rows = []
    for step, c, err, cyc in env.trace:
        line = (f"step {step} {names.get(step, '?'):7s} wclk {cyc:6d} err {err:2d} vref {c['vref']:2d} "
                f"dly {c['dly']:3d} dsk {c['dsk']} tau {c['tau']} wt {c['wt']} "
                f"trim_e {c['trim_e']} trim_o {c['trim_o']}")
        log.info(line)
        rows.append({"step": step, "name": names.get(step, "?"), "wclk": cyc, "err": err, "codes": c})
    return rows


@cocotb.test()
async def train(dut):
    bm, decide = model_decide()
    env = Byte(dut, decide, seed=7)
    await env.start()
    await env.write(0x10, 60000)
    # dsk_half: the deskew codes of half a UI at the corner's figures
    dsk = bm.fig["deskew"]
    per = (dsk[-1] - dsk[0]) / 63.0
    half = max(4, min(32, int(0.5 * 625e-12 / per)))
    await env.write(0x18, 26 | (3 << 8) | (4 << 12) | (half << 16) | (1 << 24))
    cal_codes, after = [], []                # the offset step's bursts: fb_en, wt (R7, L6); the next step's wt

    def rec_cal(info, words):
        if info["codes"]["cal"]:
            cal_codes.append((info["codes"]["fb_en"], info["codes"]["wt"]))
        elif info["step"] == 2:
            after.append(info["codes"]["wt"])
        return words
    env.hooks = [rec_cal]
    await env.write(0x00, 0x03)
    wclk0 = env.wclk_count
    err = await env.wait_trained()
    train_wclk = env.wclk_count - wclk0
    env.hooks = []
    env.t.check(len(cal_codes) > 0 and all(fb == 1 and not any(w) for fb, w in cal_codes),
                f"offset step with fb_en = 1, wt = 0 on every bit: {len(cal_codes)} bursts")
    env.t.check(len(after) > 0 and after[0] == [4] * 8, f"wt_def (4) back after the offset step: {after[:1]}")
    rows = print_trace(env, dut._log)
    tos = [await env.read(0x20 + 4 * k) for k in range(7)]
    dut._log.info("time-outs (wclk) %s; error %d; skews %s ps; %d wclk", tos, err,
                  [round(s * 1e12, 1) for s in bm.skew], train_wclk)
    env.t.check(err == 0, f"training at {CORNER}: error code {err}")
    trained = to_int(dut.u_seq.trained)
    env.t.check(trained == 1, f"trained at {CORNER}")
    slips = [((await env.read(0x50 + 4 * i)) >> 16) & 63 for i in range(8)]
    slips = [s - 64 if s >= 32 else s for s in slips]
    # the trained codes as the registers read them back (the codes the byte drives, bit by bit)
    final = env.codes()
    final["slip"] = slips
    head = {"error": err, "trained": trained, "train_wclk": train_wclk, "codes": final, "trace": rows,
            "slips": slips, "timeouts": tos, "skew_ps": [s * 1e12 for s in bm.skew],
            "offset_mv": [[o * 1e3 for o in pair] for pair in bm.offset]}
    e, lost = await reads(env, 12, f"data after training ({CORNER})")
    env.t.check(e == 0, f"data after training at {CORNER}: {e} word errors")
    # a trained slip of +-1 leaves a place at a burst's end that no framed decision took (the 2:8 frames from
    # f2, docs/interfaces.md): the controller would get that bit flagged lost, not data
    env.t.check(lost == 0, f"data after training at {CORNER} complete: {lost} bits lost at burst ends "
                           f"(slips {slips})")
    ce, cb = await check_burst(env)
    env.t.check(sum(ce) == 0, f"pattern check after training: {ce}")
    save(env, f"train_{CORNER}", dict(head, lost_bits=lost))


@cocotb.test()
async def track(dut):
    si = StandInByte(seed=8)
    env = Byte(dut, si.read, seed=8)
    await env.start()
    await env.write(0x10, 60000)
    await env.write(0x00, 0x03)
    err = await env.wait_trained()
    env.t.check(err == 0, f"training on the stand-in: error {err}")
    await env.write(0x10, 300)                   # a slot every 3 us here (1024 in use), so drift shows sooner
    d0 = [(await env.read(0x50 + 4 * i)) & 63 for i in range(8)]
    dly0 = await env.read(0x44)
    total = 0
    for k in range(24):
        si.drift_ps = 3.0 * k                    # the strobe path shortens 3 ps a step: 69 ps in all
        e, _ = await reads(env, 2, f"drift {si.drift_ps:.0f} ps", bls=(1, 3))
        total += e
        for _ in range(200):
            await RisingEdge(dut.wclk)
    d1 = [(await env.read(0x50 + 4 * i)) & 63 for i in range(8)]
    dly1 = await env.read(0x44)
    tr = await env.read(0xD8)
    moved = (dly0 - dly1) * si.t_dly + sum(d0[i] - d1[i] for i in range(8)) / 8 * si.t_dsk
    dut._log.info("tracking: dly %d -> %d, dsk %s -> %s, slots %d moves %d, compensated %.0f ps of 69",
                  dly0, dly1, d0, d1, tr & 0xFFFF, tr >> 16, moved)
    env.t.check(total == 0, f"no data word lost while the strobe drifted ({total})")
    env.t.check(moved > 25, f"tracking followed the drift: {moved:.0f} ps of 69 compensated")
    save(env, "track", {"moved_ps": moved})


@cocotb.test()
async def track_model(dut):
    """R9 against the model at the corner: after training, the strobe path's delay drifts by up to +-60 ps
    (model figures' strobe delay moved, a stated drift: the budget's temperature and supply items are larger
    than one slot's share) while data reads run; tracking follows and no data word is lost."""
    bm, decide = model_decide()
    env = Byte(dut, decide, seed=10)
    await env.start()
    await env.write(0x10, 60000)
    dsk = bm.fig["deskew"]
    per = (dsk[-1] - dsk[0]) / 63.0
    half = max(4, min(32, int(0.5 * 625e-12 / per)))
    await env.write(0x18, 26 | (3 << 8) | (4 << 12) | (half << 16) | (1 << 24))
    await env.write(0x00, 0x03)
    err = await env.wait_trained()
    env.t.check(err == 0, f"training at {CORNER}: error {err}")
    # COIR_PROBE_BL: a diagnostic probe length (the bench runs the design's 15)
    await env.write(0x1C, 7 | (int(os.environ.get("COIR_PROBE_BL", "15")) << 8))
    base = list(bm.fig["strobe"]["delay"])
    base_o = list(bm.fig["strobe"].get("delay_o", base))
    await env.write(0x10, 300)
    d0 = [(await env.read(0x50 + 4 * i)) & 63 for i in range(8)]
    dly0 = await env.read(0x44)
    total = 0
    drift = [3.0 * k for k in range(21)] + [60.0 - 6.0 * k for k in range(21)]   # +60 ps, then to -60 ps
    for dd in drift:
        bm.fig["strobe"]["delay"] = [x + dd * 1e-12 for x in base]
        if "delay_o" in bm.fig["strobe"]:
            bm.fig["strobe"]["delay_o"] = [x + dd * 1e-12 for x in base_o]
        e, _ = await reads(env, 2, f"strobe drift {dd:+.0f} ps", bls=(1, 3))
        total += e
        for _ in range(250):
            await RisingEdge(dut.wclk)
    d1 = [(await env.read(0x50 + 4 * i)) & 63 for i in range(8)]
    dly1 = await env.read(0x44)
    tr = await env.read(0xD8)
    dut._log.info("tracking against the model: drift +60 then -60 ps; dly %d -> %d, dsk %s -> %s, slots %d moves %d",
                  dly0, dly1, d0, d1, tr & 0xFFFF, tr >> 16)
    env.t.check(total == 0, f"no data word lost while the strobe drifted ({total})")
    env.t.check((tr >> 16) > 0, "tracking moved codes")
    save(env, f"track_model_{CORNER}", {"moves": tr >> 16, "slots": tr & 0xFFFF})


@cocotb.test()
async def wake(dut):
    """Idle exit to the first error-free word, against the model at the corner, with the settle count of
    $COIR_SETTLE wclk (the bench `wake` sets it from rx_bias and rx_amp in transistors)."""
    use_model = os.environ.get("COIR_WAKE_MODEL", "1") == "1"
    settle = int(os.environ.get("COIR_SETTLE", "20"))
    if use_model:
        bm, decide = model_decide()
    else:
        si = StandInByte(seed=9)
        decide = si.read
    env = Byte(dut, decide, seed=9)
    await env.start()
    await env.write(0x10, 60000)
    await env.write(0x0C, settle)
    if use_model:
        dsk = bm.fig["deskew"]
        per = (dsk[-1] - dsk[0]) / 63.0
        half = max(4, min(32, int(0.5 * 625e-12 / per)))
        await env.write(0x18, 26 | (3 << 8) | (4 << 12) | (half << 16) | (1 << 24))
    await env.write(0x00, 0x03)
    err = await env.wait_trained()
    env.t.check(err == 0, f"training before idle: error {err}")
    d = dut
    worst = 0
    for idle_us in (2.0, 20.0, 150.0):
        await FallingEdge(d.wclk)
        d.idle_req.value = 1                     # the controller's idle request (pin)
        await Timer(idle_us, unit="us")
        env.t.check(to_int(d.amp_en) == 0 and to_int(d.bias_en) == 0 and to_int(d.dqs_en) == 0
                    and to_int(d.dly_en) == 0 and to_int(d.gate_en) == 0,
                    f"idle {idle_us} us: rx_amp, rx_bias outputs, dqs_rx, dqs_delay off, gate closed")
        await FallingEdge(d.wclk)
        d.idle_req.value = 0                     # idle exit: taken at the next wclk edge, word clock 1
        c0 = env.wclk_count
        nsent = len(env.sent)
        got = await env.data_read(0, timeout=2000)
        if got is None:
            continue
        errs = env.compare(env.sent[nsent], got, f"first read after {idle_us} us of idle")
        # word clocks from the idle exit's edge to the edge that delivers the first (error-free) word
        wc = got[0][2] - c0 if got else 9999
        env.t.check(errs == 0, f"first word after {idle_us} us of idle error-free")
        worst = max(worst, wc)
        d._log.info("idle %.0f us: word_clocks %d (settle %d)", idle_us, wc, settle)
    # a long idle with tracking off: slots until two agree before data
    await env.write(0x00, 0x00)                  # track_en off
    await FallingEdge(d.wclk)
    d.idle_req.value = 1
    await Timer(120, unit="us")
    await env.write(0x00, 0x02)                  # track_en on again: the wake tracks
    await FallingEdge(d.wclk)
    d.idle_req.value = 0
    c0 = env.wclk_count
    nsent = len(env.sent)
    got = await env.data_read(0, timeout=5000)
    slots = (await env.read(0xD8)) & 0xFFFF
    agree = to_int(d.u_track.agree)
    env.t.check(got is not None and agree == 1,
                f"long idle: data released after tracking slots agreed ({slots} slots, agree {agree})")
    if got:
        env.compare(env.sent[nsent], got, "first read after a long idle")
        d._log.info("long idle (tracking off): %d wclk to the first word, slots %d", got[0][2] - c0, slots)
    save(env, "wake", {"word_clocks": worst, "settle": settle})
