#!/usr/bin/env python3
"""The bench `lane`: one DQ bit of COIR and its strobe path in transistors, PRBS7 through the channel.

Run by signoff once a corner (`make lane CORNER=tt`, or `signoff sim signoff/coir.toml lane --corner tt`).
It measures at the corner what the codes need, then runs the whole lane with those codes:

  1. levels   DQ high and low at the amplifier input (.op through driver, channel and pad), and the
              VREF ladder at all 64 codes: the code nearest the middle of the two levels is the VREF the
              measurements below run at (printed as py_vref_code, py_vref_mv).
  2. pulse    the single-bit pulse response at the amplifier output (driver, channel, pad, amplifier).
  3. dfe      the sampler pair's feedback: v_F after one decided 1 among 0s, for each tau and wt code;
              w and rho = exp(-UI/tau) of each code, read at the decision instants.
  4. (none)   the script's own choice of the other codes from a run of the DQ path alone over the lane's
              bursts (py_tau_code, py_wt_code, py_dly_code, py_dsk_code, for comparison) was dropped for
              CI's time (docs/design-notes.md, "lane: the script's
              own choice of codes cost a fifth of the measurements"); the budget bench prints the model's
              own choice (model.link.budget) at the same corner.
  5. strobe   the samplers' aperture (how long after its clock's 50 % crossing at its pins a latch takes
              its input: the pair alone from a stiff source, +-30 mV steps on a 20 ps and then a 4 ps
              grid, its clocks through kit inverters with about the lane's own 20..80 % edges at the
              pins; measure_aperture), and the strobe path's delay, DRAM edge to clk_e at the samplers,
              at five dqs_delay codes, and the deskew's delay at every code.
  5a. train   the model's figures of this run (lane_figures: the levels, the VREF ladder and the
              amplifier's VREF gain, the pulse, the DFE table, the aperture, the strobe delays, the deskew
              curve; trim, offset, noise and jitter from model/data/<corner>.json), written to
              lane_figures.json; then the RTL's seq trains the byte from all-default codes against
              model/byte.py's ByteModel on those figures, on Icarus under cocotb (tb/train.py, train_lane;
              tb/test_byte.py, case `train`), with the lane as bit LANE_BIT of a byte stated in
              tb/train.py (lane_byte). The lane runs on the codes seq chose for that bit: vref, dly, dsk,
              tau, wt, trim_e, trim_o and the slip. A training that ends with an error code or a time-out,
              a crash or an unreadable code stops the bench (non-zero exit, no errors figure).
  6. lane     the whole lane with those codes: PRBS7 in read bursts with gaps, preambles and postambles
              (benches/fixtures/stimulus.py), the gate opened on the word clock's grid, the other seven
              bits' amplifier inputs switching on VREF with this one (R12). The bursts run as
              COIR_LANE_JOBS transients side by side (3: bursts 1-5, 6-10, 11-15), each from its own
              operating point; a gap of 14..18 ns, with the gate closed and the clocks stopped, lies before
              every burst in either arrangement.

  7. scan     the eye from the decisions (L2 of design-review.md): the sampler pair alone, re-driven by
              the lane's recorded amplifier outputs and samplers' clocks with a series offset, for the
              burst that holds the lowest 1 and the one that holds the highest 0 by the port reading; the
              offset is moved up and down, in rounds of four offsets each way (at most three, to a
              5 mV bracket), to the first wrong decision.
  8. model    the model's eye height (model.link.eye_for_bursts) on figures from this run, for the lane's
              own bursts, codes and sampling instant, against eye_height_mv.

Steps 2 to 5 are independent and run side by side too; COIR_LANE_JOBS (default 3) bounds the ngspice
processes, each one thread. The lane of step 6 is cells/lane.sp with each leaf block's supply brought out
to a source of its own (lane_pwr, made at every run from cells/dq_bit.sp, dqs_path.sp and lane.sp by
metered_lane: the same devices and nets).

It prints, at every corner, even when the lane fails:
  errors             bits that differ, compared as aligned words read on each wr pulse against what was sent;
                     a missing or extra word counts all its bits (R10); every bit of every burst, the last
                     word included (R3)
  bits               bits sent and compared
  eye_height_mv      inner eye where the latch looks: (inp - inn) - (tp - tn), the amplifier output less the
                     sampler pair's port (the input pair's sources sit on tp, tn through the tails), at each
                     decision's clock crossing (clk_e or clk_o at vdd/2 at the samplers) plus the measured
                     aperture (step 5: from clocks of the lane's own edge rate; the ideal 40 ps ramps of
                     the first version put it 15 ps early at ss, docs/design-notes.md, "lane: the
                     aperture from ideal clock ramps"); lowest 1 less highest 0 over all compared bits.
                     This is the row eye_height_slow's figure: it is read at the instant and on the nodes the latch compares, which the clock
                     crossing and the legs are not (design-review.md, L2)
  eye_centre_mv      where that eye's middle sits against the samplers' threshold (0 V)
  eye_height_clk_mv  the first reading, kept beside it: (inp - inn) - (vfp - vfn), the legs, at the clock's
                     crossing
  eye_centre_clk_mv  that eye's middle
  eye_height_legs_mv the amplifier output less the legs (vfp - vfn) at the crossing plus the aperture: the
                     port reading without the drop that the evaluating latch's own current makes on the port
  eye_centre_legs_mv that eye's middle
  eye_decision_mv    the eye from the decisions (step 7): how far the threshold moved up plus how far down
                     before the first wrong decision, each the largest offset that passed
  eye_decision_centre_mv  the middle of that eye against the samplers' threshold
  eye_decision_step_mv    the scan's resolution: the larger of the two gaps from a passing to a failing offset
  energy_pj_per_bit  the energy of vdd for this DQ bit, the whole strobe path and the byte's bias, with the
                     VREF ladder's VDDQ current, while the bursts' data pass, over the bits that passed
                     (termination current is the far end's and is not metered)
  energy_<block>_pj_per_bit  the same energy by leaf block (dq_pad_rx, rx_amp, dfe, deskew, deser2to8,
                     dqs_pad_rx (both strobe pads), dqs_rx, dqs_gate, dqs_delay, clk_div, rx_bias, vref_ladder),
                     which add up to energy_pj_per_bit; a comment line names the block that costs most
  cpu_s_per_bit      CPU seconds (user + system, the ngspice processes' own resource usage) of the lane's
                     transients of step 6, over the bits compared
  cpu_scan_s         CPU seconds of step 7's runs
  cpu_total_s        CPU seconds of every ngspice run of this bench
  tau_monotonic      1 if rho rises with every tau code (wt 4), else 0
  wt_monotonic       1 if w rises with every wt code (tau 4), else 0
  tau_room_lo, tau_room_hi, wt_room_lo, wt_room_hi   the chosen codes' distance from code 0 and code 7
  dfe_rho_t<k>, dfe_w_mv_t<k>   rho and w at tau k (wt 4); dfe_w_mv_w<k>, dfe_rho_w<k> at wt k (tau 4)
  t_sample_lane_ps   the lane's own sampling instant from the DRAM's launch of a bit: the clock's measured
                     place (strobe_delay_lane_ps) less one UI, plus the aperture
  model_eye_height_mv    the model's eye height for the lane's bursts, codes and t_sample_lane_ps (step 8)
  eye_height_error_pct   |model_eye_height_mv - eye_height_mv| / eye_height_mv x 100 (row model_agreement);
                     neither is printed when model/link.py is not on the branch (the row then has no value)
  vref_code, dly_code, dsk_code, tau_code, wt_code, trim_e_code, trim_o_code, slip_code
                     the codes the lane ran on: those the RTL's training chose for the lane's bit
  train_error        seq's error code at the training's end (0: trained; the bench stops otherwise)
  train_wclk         word clocks (10 ns) from the training's start to its end
  train_case_failures  the training case's other self-checks against the model (data reads after it)
  cpu_train_s        CPU seconds of the training (Icarus, cocotb, the model)
  py_vref_code, py_vref_mv   the measurements' VREF code (nearest the middle of the levels) and its value
and the intermediate figures. It exits non-zero when a simulation did not run or the training failed.
"""

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "fixtures"))

sys.path.insert(0, os.path.join(HERE, "..", "..", "tb"))
sys.path.insert(0, os.path.join(HERE, "..", ".."))

from spice import PDK, Corner, SimError, read_raw, code_sources, crossings  # noqa: E402
import stimulus as st  # noqa: E402
from train import TrainingFailed, lane_byte, train_lane  # noqa: E402

UI = st.UI
NBURSTS = int(os.environ.get("COIR_LANE_BURSTS", "15"))   # 15 bursts, one of them two reads back to back
JOBS = int(os.environ.get("COIR_LANE_JOBS", "3"))          # ngspice runs at a time, each one thread
# issue 20: a continuous read of 16 x BL16 (bl = 15, 256 bits) after the short bursts, as a controller's
# streaming read gives it: the IIR feedback and the amplifier run on with no gap to reset them, and the
# threshold's place against the eye's edges is tried over 256 bits in a row
STREAM_BL = 15
# the training's passes on the pulse taken with the samplers running (train_running): at most RUN_PASSES,
# until the lane bit's sampling instant moves by less than RUN_SETTLE
RUN_PASSES = 2
RUN_SETTLE = 20e-12


def out(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


# ---------------------------------------------------------------------------------------------------------
# The bench around the lane
# ---------------------------------------------------------------------------------------------------------

def codes_text(c, k):
    v = c.vdd
    return (code_sources("vref", 6, k["vref"], v) + code_sources("dly", 7, k["dly"], v)
            + code_sources("dsk", 6, k["dsk"], v) + code_sources("tau", 3, k["tau"], v)
            + code_sources("wt", 3, k["wt"], v) + code_sources("trim_e", 6, k["trim_e"], v)
            + code_sources("trim_o", 6, k["trim_o"], v)
            + f"Vodt odt_en 0 {v}\nVen en 0 {v}\nVcal cal 0 0\nVfb fb_en 0 {v if k['fb_en'] else 0}\n")


def lane_text(c, k, others=True, pwr=None):
    """Supplies, far end, channels, the lane, and the other seven bits' amplifier inputs on VREF.

    pwr: (lane_pwr's ports, {net: block}) from metered_lane: the lane as lane_pwr, one source a block (named
    Vp_<net>), for the energy by block; otherwise the lane as cells/lane.sp, one source a supply."""
    if pwr:
        ports, names = pwr
        sup = "".join(f"Vp_{n} {n} 0 {{vddq}}\n" if n == "vddq_ref" else f"Vp_{n} {n} 0 {{vdd}}\n"
                      for n in names)
    else:
        sup = "Vdd_dq vdd_dq 0 {vdd}\nVdd_dqs vdd_dqs 0 {vdd}\nVdd_byte vdd_byte 0 {vdd}\nVddq_ref vddq_ref 0 {vddq}\n"
    if pwr:
        dut = "xlane " + " ".join("0" if n == "vss" else n for n in ports) + " lane_pwr"
    else:
        dut = """xlane dq_pad dqs_t_pad dqs_c_pad vref gate_en rst bl5 bl4 bl3 bl2 bl1 bl0
+ vref5 vref4 vref3 vref2 vref1 vref0 dly6 dly5 dly4 dly3 dly2 dly1 dly0
+ dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 tau2 tau1 tau0 wt2 wt1 wt0
+ trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0
+ odt_en en cal fb_en q7 q6 q5 q4 q3 q2 q1 q0 wr sclk clk_out
+ vdd_dq vdd_dqs vdd_byte vddq_ref 0 lane"""
    b = f"""
* ---- Force: supplies, metered apart
{sup}Vddq_drv vddq_drv 0 {{vddq}}
Vdd_oth vdd_oth 0 {{vdd}}
* ---- Force: far end (bench fixtures)
xdrv_dq dq_far dq_data dq_en vddq_drv drv_far
xch_dq dq_far dq_pad channel
xdrv_t dqst_far dqs_t_data dqs_en vddq_drv drv_far
xch_t dqst_far dqs_t_pad channel
xdrv_c dqsc_far dqs_c_data dqs_en vddq_drv drv_far
xch_c dqsc_far dqs_c_pad channel
* ---- Codes
{codes_text(c, k)}
* ---- DUT
{dut}
"""
    if others:
        b += OTHERS
    return b


# the other seven bits' amplifiers on VREF, one instance of seven in parallel (m = 7): they are identical
# and their DQ switches with this bit's (R12), so seven instances would only cost seven times the time
OTHERS = """* ---- Load: the other seven bits' amplifiers on VREF, their DQ switching with this bit's (R12)
Eoth dq_oth 0 dq_pad 0 1
Ven_oth en_oth 0 {vdd}
Vcal_oth cal_oth 0 0
Ioth vdd_oth ib_oth 140u
xoth dq_oth vref op_oth on_oth ib_oth en_oth cal_oth vdd_oth 0 rx_amp m=7
Cop op_oth 0 140f
Con on_oth 0 140f
"""


def front_text(c, k):
    """The DQ path alone, for the measurements that need no strobe: far end, channel, VREF ladder, bias,
    pad, amplifier, the samplers as its load, the other seven amplifiers. The samplers' clocks are held as
    the idle strobe holds them (clk_e high, clk_o low: the gated strobe is low). With the first-cut dfe that
    loaded the amplifier as running clocks do to within 2 fF a side at tt; the second pass's held latches
    load it with 33 fF a side against 48 fF running (benches/rx_amp/amp.sp, cload_dfe_ff against
    cload_run_ff, 2026-12-20), a pole of 375 MHz here against 308 MHz in the running lane at tt, so the
    pulse and the pattern read here are somewhat faster than the lane's (the lane review's L2 asks for
    the eye read where the latch looks; issue 7)."""
    return f"""
* ---- Force: supplies
Vdd_dq vdd_dq 0 {{vdd}}
Vdd_byte vdd_byte 0 {{vdd}}
Vddq_ref vddq_ref 0 {{vddq}}
Vddq_drv vddq_drv 0 {{vddq}}
Vdd_oth vdd_oth 0 {{vdd}}
Vck0 ck0 0 0
Vck1 ck1 0 {{vdd}}
* ---- Force: far end (bench fixtures)
xdrv_dq dq_far dq_data dq_en vddq_drv drv_far
xch_dq dq_far dq_pad channel
* ---- Codes
{codes_text(c, k)}
* ---- DUT: the DQ path of the lane (cells/lane.sp, cells/dq_bit.sp) up to the samplers
xvref vddq_ref vref vref5 vref4 vref3 vref2 vref1 vref0 en 0 vref_ladder
xbias ibias_amp ibias_dqs ibias_dly en vdd_byte 0 rx_bias
Rdqs ibias_dqs 0 25k
Rdly ibias_dly 0 25k
xpad dq_pad dq odt_en vdd_dq 0 pad_rx
xamp dq vref ap an ibias_amp en cal vdd_dq 0 rx_amp
xdfe ap an ck1 ck0 fb_en cal de do tau2 tau1 tau0 wt2 wt1 wt0
+ trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0 vdd_dq 0 dfe
Cwap ap 0 16f
Cwan an 0 16f
""" + OTHERS


def default_codes():
    return dict(vref=32, dly=64, dsk=32, tau=4, wt=4, trim_e=0, trim_o=0, fb_en=1, slip=0)


# ---------------------------------------------------------------------------------------------------------
# 1. levels and VREF
# ---------------------------------------------------------------------------------------------------------

def measure_levels(c):
    """DQ at the amplifier input for a long 1 and a long 0 (one operating point a run)."""
    k = default_codes()
    v = {}
    for name, data in (("v_hi", 1), ("v_lo", 0)):
        body = front_text(c, k) + f"""
Vdqd dq_data 0 {data}
Vdqe dq_en 0 1
.control
op
echo "{name} = $&v(dq)"
.endc
"""
        v.update(c.run(f"lane_{name}", c.deck(f"DQ level at the amplifier input, data {data}", body), want=(name,)))
    return v["v_hi"], v["v_lo"]


def measure_vref(c):
    body = f"""
Vq vddq 0 {{vddq}}
Ven en 0 {{vdd}}
{code_sources("c", 6, 0, c.vdd)}
xv vddq vref c5 c4 c3 c2 c1 c0 en 0 vref_ladder
.control
* every operating point first, then every value: a solver's note on stderr (gmin stepping) can land
* inside a line still in stdout's buffer, so nothing is echoed while an operating point may still print
let vr = vector(64)
let k = 0
while k < 64
  alter Vc5 dc = {c.vdd} * (floor(k / 32) % 2)
  alter Vc4 dc = {c.vdd} * (floor(k / 16) % 2)
  alter Vc3 dc = {c.vdd} * (floor(k / 8) % 2)
  alter Vc2 dc = {c.vdd} * (floor(k / 4) % 2)
  alter Vc1 dc = {c.vdd} * (floor(k / 2) % 2)
  alter Vc0 dc = {c.vdd} * (k % 2)
  op
  let vr[k] = v(vref)
  let k = k + 1
end
let k = 0
while k < 64
  let vk = vr[k]
  echo "vref_$&k = $&vk"
  let k = k + 1
end
.endc
"""
    want = tuple(f"vref_{i}" for i in range(64))
    f = c.run("lane_vref", c.deck("VREF ladder at every code", body, levels=False), want=want)
    return np.array([f[w] for w in want])


# ---------------------------------------------------------------------------------------------------------
# 2. pulse response at the amplifier output
# ---------------------------------------------------------------------------------------------------------

def measure_pulse(c, k):
    t_on = 5e-9
    pw = st.Pwl()
    pw.go(t_on, 1.0)
    pw.go(t_on + UI, 0.0)
    body = front_text(c, k) + pw.line("Vdqd", "dq_data") + f"""
Vdqe dq_en 0 1
.control
save v(ap) v(an) v(dq)
tran 2p 16n 0 5p
linearize
write {c.path('lane_pulse.raw')}
.endc
"""
    c.run("lane_pulse", c.deck("single-bit pulse response at the amplifier output", body))
    r = read_raw(c.path("lane_pulse.raw"))
    t = r["time"]
    v = r["v(ap)"] - r["v(an)"]
    base = np.interp(t_on - 0.2e-9, t, v)
    vcm = float(np.interp(t_on - 0.2e-9, t, (r["v(ap)"] + r["v(an)"]) / 2))
    return t - t_on, v - base, base, vcm


# ---------------------------------------------------------------------------------------------------------
# 3. the sampler pair's feedback, for each tau and wt code
# ---------------------------------------------------------------------------------------------------------

def dfe_alone(c, vcm, din, clk_e, clk_o, tau, wt, fb, t_stop, raw, rs="2k", chain=False):
    """The sampler pair alone: input vd (differential, about vcm) through rs a side.

    chain False: clk_e and clk_o are ideal sources on the pair's clock pins. chain True: they are the
    sources' specifications of ideal edges into a chain of kit inverters a clock (CLOCK_CHAIN), whose last
    stage drives the pins with about the lane's own edge; the sources must then be the clocks' complements
    (three inversions)."""
    if chain:
        clocks = CLOCK_CHAIN.format(stdcell=STDCELL, clk_e=clk_e, clk_o=clk_o)
    else:
        clocks = f"Vce clk_e 0 {clk_e}\nVco clk_o 0 {clk_o}\n"
    return din.line("Vd", "vd") + f"""
Vcm cmn 0 {vcm}
Ep inp_s cmn vd 0 0.5
En inn_s cmn vd 0 -0.5
Rp inp_s inp {rs}
Rn inn_s inn {rs}
{clocks}Vdd vdd 0 {{vdd}}
Vfb fb_en 0 {c.vdd if fb else 0}
{code_sources("tau", 3, tau, c.vdd)}{code_sources("wt", 3, wt, c.vdd)}{code_sources("te", 6, 0, c.vdd)}{code_sources("to", 6, 0, c.vdd)}
xd inp inn clk_e clk_o fb_en 0 de do tau2 tau1 tau0 wt2 wt1 wt0 te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0 vdd 0 dfe
Cde de 0 5f
Cdo do 0 5f
.control
save v(xd.vfp) v(xd.vfn) v(clk_e) v(clk_o) v(de) v(do)
tran 2p {t_stop:.4e} 0 10p
linearize
write {c.path(raw)}
.endc
"""


STDCELL = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# The samplers' clocks for the aperture: each an ideal 40 ps edge into three kit inverters, so that the edge
# at the pair's clock pins is about the lane's own. In the lane, deskew's drivers (3.0/6.2 um on clk_e,
# 4.6/7.0 on clk_o) drive the pair and the 2:8; their 20..80 % times there are, clk_e rise / fall and clk_o
# rise / fall, 46 / 39, 39 / 36 ps at tt, 61 / 52, 52 / 48 at ss, 36 / 30, 29 / 28 at ff (benches/lane/
# clk_edges.sp; the lane at ss, run of bd48be6: 65 / 56, 54 / 50). This chain gives 44 / 39 ps at tt,
# 58 / 54 at ss, 33 / 30 at ff on both clocks (notes/aperture.md): the mean of the two edges that start a
# clk_e decision (clk_e rising, clk_o falling) within 1.3 ps of clk_edges.sp's at each corner.
CLOCK_CHAIN = """* ---- Force: the clocks through kit inverters (the lane's edge rate at the pins)
.include {stdcell}
Vse se 0 {clk_e}
Vso so 0 {clk_o}
* inv_1: takes the ideal edge, so that the next stage sees a gate's edge
xse1 se1 se vdd 0 sg13g2_inv_1
xso1 so1 so vdd 0 sg13g2_inv_1
* inv_2: a fan-out of 4 into the driver; with inv_1 here the driver's input edge was so slow that inv_8
* fell in 64 ps at ss with the pair alone on it, 12 ps slower than the lane
xse2 se2 se1 vdd 0 sg13g2_inv_2
xso2 so2 so1 vdd 0 sg13g2_inv_2
* inv_8 (5.9/9.0 um): the driver. inv_4 (3.0/4.5 um; deskew's is 3.0/6.2) rose in 67 ps at ss with the
* pair alone on it, 6 ps slower than the lane's clk_e with no room for the 2:8's load
xse3 clk_e se2 vdd 0 sg13g2_inv_8
xso3 clk_o so2 vdd 0 sg13g2_inv_8
* the 2:8's clock inputs, which share the pins in the lane (deskew's estimate of them, 20 fF): with this
* load inv_8's edges come within 6 ps of the lane's on each edge at every corner
Cse clk_e 0 20f
Cso clk_o 0 20f
"""


def _aperture_pass(c, vcm, delays, name):
    """One transient of measure_aperture: clk_e decisions for input steps at the given delays after the
    sources' edges; returns, for each, the step's centre less clk_e's 50 % crossing at the pins, and the
    decision (1: the step was taken)."""
    t_start = 2e-9
    per = 4 * UI
    lead = 2
    # +-30 mV: about the signal at the eye's edge, where the lane's sampling instant matters (the ss eye is
    # about 75 mV); issue 20 found +-10 and +-100 mV on the same 20 ps step of the old grid
    amp = 0.03
    din = st.Pwl(-amp)
    for i, d in enumerate(delays):
        te = t_start + (lead + i) * per
        din.go(te + d, amp, 20e-12)
        din.go(te + d + 1000e-12, -amp, 20e-12)
    # the sources are the clocks' complements (three inverters): each falls at its clock's edge
    clk_e = f"PULSE({c.vdd} 0 {t_start} 40p 40p {UI - 40e-12:.4e} {2 * UI:.4e})"
    clk_o = f"PULSE({c.vdd} 0 {t_start + UI:.4e} 40p 40p {UI - 40e-12:.4e} {2 * UI:.4e})"
    t_stop = t_start + (lead + len(delays) + 1) * per
    # a stiff source (10 ohm): the latch's own aperture against the voltage at its inputs, where the lane's
    # sampling instant is chosen. Through 2 kohm alone (no capacitance) the second-pass latch's kick on
    # its own input (about 4 fF of gate-drain charge swinging 1.2 V into some 20 fF) outweighed the
    # 200 mV step and turned the decisions over at tt and ss.
    c.run(name, c.deck("sampler aperture", dfe_alone(c, vcm, din, clk_e, clk_o, 4, 0, 0, t_stop, name + ".raw",
                                                     rs="10", chain=True),
                       levels=False, klu=False))
    r = read_raw(c.path(name + ".raw"))
    t = r["time"]
    ups = crossings(t, r["v(clk_e)"], c.vdd / 2, rising=True)
    rel, got, lag = [], [], []
    for i, d in enumerate(delays):
        te = t_start + (lead + i) * per
        x = ups[(ups > te) & (ups < te + UI)]
        if len(x) != 1:
            raise SimError(f"aperture: {len(x)} rising crossings of clk_e at the pins after the edge at "
                           f"{te * 1e9:.3f} ns")
        rel.append(te + d - x[0])
        lag.append(x[0] - (te + 20e-12))
        got.append(int(np.interp(x[0] + 0.95 * UI, t, r["v(de)"]) > c.vdd / 2))
    # the chain's delay, the source's 50 % point to the pins' crossing (measure_pulse_running places its
    # clocks with it)
    c.clock_chain_delay = float(np.mean(lag))
    # a step before the sampling instant is taken (1), a step after it is not (0): 1s first, then 0s
    if got[0] != 1 or got[-1] != 0:
        raise SimError(f"aperture: the decisions did not turn over {rel[0] * 1e12:.0f}.."
                       f"{rel[-1] * 1e12:.0f} ps ({got})")
    i0 = got.index(0)
    if any(got[i0:]):
        raise SimError(f"aperture: the decisions turned more than once ({got})")
    return rel, got, i0


def measure_aperture(c, vcm):
    """The samplers' aperture: how long after its clock's crossing at its pins a latch takes its input.

    Feedback off. The clk_e latch decides once every 4 UI (clk_o runs as its complement, its decisions are
    not read). The clocks come through kit inverters (CLOCK_CHAIN) with about the lane's own edges at the
    pins: from the ideal 40 ps ramps of the first version it came out 20 / 15 / 12 ps early at tt / ss /
    ff (docs/design-notes.md, "lane: the aperture from ideal clock ramps"). Before each clk_e edge the input
    sits at -30 mV; it steps to +30 mV at a delay d after the edge and returns 1000 ps later, after the
    decision and well before the next edge's step. A latch that samples before the step decides 0, after
    it 1. A coarse pass moves the step on 20 ps over 560 ps, about -190..+370 ps from the crossing at
    ss; a fine pass moves it on 4 ps over the coarse bracket and 8 ps either side. Each d is counted from
    clk_e's 50 % crossing at the pair's pins, read from the waveform, to the centre of the input's 20 ps
    step; the aperture is the middle of the fine pair that brackets the turn (to +-2 ps). In each pass
    the decisions must turn exactly once. Both passes run with a 10 ps step limit, as the first version
    did: with 5 ps the fine pass cost 51 CPU s against 30 at ss and moved the aperture by 0.2 ps. (A
    return 300 ps after the step, as first written, came before the second-pass latch had finished
    integrating at ss, and the decisions then turned twice.)
    Returns the aperture and the fine pass's (delay, decision) pairs.
    """
    # the sources' delays: 0..560 ps. The chain takes about 190 ps from the source's edge to the pins'
    # crossing at ss (less at tt and ff), so this spans about -190..+370 ps from the crossing at ss
    coarse = [20e-12 * i for i in range(29)]
    rel, _, i0 = _aperture_pass(c, vcm, coarse, "lane_aperture")
    # the same shift from the sources' delays to the pins' on both passes: the fine delays about the bracket
    lo, hi = coarse[i0 - 1], coarse[i0]
    fine = [lo - 8e-12 + 4e-12 * i for i in range(int(round((hi - lo + 16e-12) / 4e-12)) + 1)]
    rel, got, i0 = _aperture_pass(c, vcm, fine, "lane_aperture_fine")
    return (rel[i0 - 1] + rel[i0]) / 2, list(zip(rel, got))


def measure_dfe(c, vcm):
    """w and rho of the feedback for each tau code (wt 4) and each wt code (tau 4).

    The pair decides 0s for 14 UI, one 1, then 0s (input +-400 mV, beyond any feedback, through 2 kohm
    each, about the amplifier's output resistance). v_F is read just before each decision; its deviation
    from the long-zero level after the 1 is 2w, then 2w rho, 2w rho^2: rho is the least-squares slope of
    log(deviation) over the first four.
    """
    n0, n_after = 14, 6
    bits = [0] * n0 + [1] + [0] * n_after
    t_start = 2e-9
    din = st.Pwl(-0.15)
    for i, b in enumerate(bits):
        din.go(t_start + i * UI - UI / 2, 0.4 if b else -0.4, 40e-12)
    clk_e = f"PULSE(0 {c.vdd} {t_start} 40p 40p {UI - 40e-12:.4e} {2 * UI:.4e})"
    clk_o = f"PULSE(0 {c.vdd} {t_start + UI:.4e} 40p 40p {UI - 40e-12:.4e} {2 * UI:.4e})"
    t_stop = t_start + (len(bits) + 1) * UI
    runs = [(tau, 4) for tau in range(8)] + [(4, wt) for wt in range(8) if wt != 4]
    jobs = [(f"lane_dfe_t{tau}_w{wt}",
             c.deck(f"DFE feedback, tau {tau}, wt {wt}",
                    dfe_alone(c, vcm, din, clk_e, clk_o, tau, wt, 1, t_stop, f"lane_dfe_t{tau}_w{wt}.raw"),
                    levels=False, klu=False), ()) for tau, wt in runs]
    c.run_many(jobs, JOBS)
    res = {}
    for tau, wt in runs:
        r = read_raw(c.path(f"lane_dfe_t{tau}_w{wt}.raw"))
        t = r["time"]
        vf = r["v(xd.vfp)"] - r["v(xd.vfn)"]
        # decision instants: clock edges, alternating e and o, one per bit
        te = [t_start + i * UI for i in range(len(bits))]
        vfn = np.array([np.interp(x - 5e-12, t, vf) for x in te])
        # long-zero level, read before the 1, apart for the two latches' instants (even and odd)
        ss = {par: np.mean([vfn[i] for i in range(n0 - 8, n0 + 1) if i % 2 == par]) for par in (0, 1)}
        dev = np.array([vfn[i] - ss[i % 2] for i in range(n0 + 1, n0 + 5)])
        w = dev[0] / 2
        use = dev > 0.03 * dev[0] if dev[0] > 1e-4 else np.zeros(len(dev), bool)
        if use.sum() >= 2:
            kk = np.arange(len(dev))[use]
            rho = float(np.clip(np.exp(np.polyfit(kk, np.log(dev[use]), 1)[0]), 0.0, 0.99))
        else:
            rho = 0.0
        # the decisions themselves: de after even bits, do after odd
        got = []
        for i, x in enumerate(te):
            wave = r["v(de)"] if i % 2 == 0 else r["v(do)"]
            got.append(int(np.interp(x + UI * 0.9, t, wave) > c.vdd / 2))
        res[(tau, wt)] = dict(w=w, rho=rho, ok=(got == bits))
    return res


# ---------------------------------------------------------------------------------------------------------
# 4. where the trained codes put the clock
# ---------------------------------------------------------------------------------------------------------

def lane_clock(sd, dsk_curve, dly, dsk):
    """clk_e's delay from the DRAM's strobe edge at dqs_delay dly and deskew dsk, from this run's strobe
    path (measured at deskew 32, interpolated between its dqs_delay codes) and deskew curve."""
    dl = np.array(sorted(sd))
    de = np.array([sd[d][0] for d in dl])
    return float(np.interp(dly, dl, de) + dsk_curve[dsk] - dsk_curve[32])


# ---------------------------------------------------------------------------------------------------------
# 5. strobe path delay
# ---------------------------------------------------------------------------------------------------------

def strobe_text(c, k):
    """The strobe path alone, for its delay: far end and channels of DQS_t and DQS_c, the bias, the byte's
    strobe path (cells/dqs_path.sp) with the lane's load on clk_out, and one bit's deskew whose two outputs
    carry that bit's clock loads (a latch's clock, about 65 fF, and the 2:8's inputs, as in measure_deskew).
    The DQ bit's samplers and 2:8 are left out: they cost most of the lane's simulation time and only load
    these clocks."""
    return f"""
* ---- Force: supplies
Vdd_dqs vdd_dqs 0 {{vdd}}
Vdd_byte vdd_byte 0 {{vdd}}
Vddq_drv vddq_drv 0 {{vddq}}
* ---- Force: far end (bench fixtures)
xdrv_t dqst_far dqs_t_data dqs_en vddq_drv drv_far
xch_t dqst_far dqs_t_pad channel
xdrv_c dqsc_far dqs_c_data dqs_en vddq_drv drv_far
xch_c dqsc_far dqs_c_pad channel
* ---- Codes
{code_sources("dsk", 6, k["dsk"], c.vdd)}Vodt odt_en 0 {c.vdd}
Ven en 0 {c.vdd}
* ---- DUT: the strobe path of the lane (cells/lane.sp, cells/dqs_path.sp) and one bit's deskew
xbias ibias_amp ibias_dqs ibias_dly en vdd_byte 0 rx_bias
Ramp ibias_amp 0 25k
xdqs dqs_t_pad dqs_c_pad ibias_dqs ibias_dly gate_en rst bl5 bl4 bl3 bl2 bl1 bl0
+ dly6 dly5 dly4 dly3 dly2 dly1 dly0 odt_en en clk_out sclk vdd_dqs 0 dqs_path
Ccko clk_out 0 190f
Cskl sclk 0 160f
xdsk clk_out dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 ck_o ck_e vdd_dqs 0 deskew
Cce ck_e 0 70f
Cco ck_o 0 70f
"""


def measure_strobe(c, k, dlys):
    """Delay from the DRAM's strobe edges to clk_e rising and clk_o rising at the samplers, deskew at code
    k["dsk"], for each dqs_delay code of dlys: one transient, one BL16 read for each code, the code set in
    the gap before its read while the gate is closed.

    clk_e rises on the delayed strobe's falling edges (f1, f2, ... f11), clk_o on its rising edges (r1 ...
    r11); bit 0 is taken on f2, launched one UI before it, and odd bit m on the rising edge launched one
    UI before it. The delay is averaged over the edges that take the data's bits.
    """
    sched = st.make_schedule([0] * len(dlys), [12], t_first=4e-9)
    src = st.sources(sched, c.vdd, "s")
    keep = "\n".join(l for l in src.splitlines() if not l.startswith(("Vs_dq ", "Vs_dqen ")))
    bits = [st.Pwl() for _ in range(7)]
    for b, dly in zip(sched.bursts, dlys):
        for i in range(7):
            bits[i].go(b.t_gate - 1e-9, c.vdd if (dly >> i) & 1 else 0.0, 50e-12)
    codes = "".join(bits[i].line(f"Vdly{i}", f"dly{i}") for i in range(7))
    body = strobe_text(c, k) + keep + "\n" + codes + f"""
.control
save v(ck_e) v(ck_o)
tran 5p {sched.t_stop:.4e} 0 20p
write {c.path('lane_strobe.raw')}
.endc
"""
    beh = f"beh_dly_td={100 + 6 * dlys[0]}p beh_dsk_td={60 + 8 * k['dsk']}p"
    c.run("lane_strobe", c.deck("strobe path delay at dqs_delay codes " + " ".join(map(str, dlys)), body,
                                params=beh))
    r = read_raw(c.path("lane_strobe.raw"))
    t = r["time"]
    ce = crossings(t, r["v(ck_e)"], c.vdd / 2)
    co = crossings(t, r["v(ck_o)"], c.vdd / 2)
    res = {}
    for j, (b, dly) in enumerate(zip(sched.bursts, dlys)):
        lo = b.t_gate
        hi = sched.bursts[j + 1].t_gate if j + 1 < len(dlys) else t[-1] + 1
        e = ce[(ce >= lo) & (ce < hi)]
        o = co[(co >= lo) & (co < hi)]
        n = len(b.bits)
        if len(e) != n // 2 + 3 or len(o) != n // 2 + 3:
            # a code that loses or adds an edge is a finding, printed; the codes are chosen among the others
            print(f"# strobe path at dqs_delay {dly}, deskew {k['dsk']}: {len(e)} clk_e and {len(o)} clk_o "
                  f"edges where {n // 2 + 3} were sent", flush=True)
            continue
        launch_e = b.r3 + np.arange(-1, n - 1, 2) * UI  # falling edges f2 .. f9, one UI before the even bits
        launch_o = b.r3 + np.arange(0, n, 2) * UI       # rising edges r3 .. r10, one UI before the odd bits
        res[dly] = (float(np.mean(e[1:1 + n // 2] - launch_e)), float(np.mean(o[2:2 + n // 2] - launch_o)))
    return res


def measure_deskew(c):
    """Delay of this bit's deskew at every code, less that at code 32 (one transient): from clk_in's falling
    edge to the rise of its complement output, which is the samplers' clk_e (cells/dq_bit.sp).

    The code steps once every two clock periods, while the clock is low; both outputs carry the lane's
    loads (a latch's clock, about 65 fF, and the 2:8's inputs).
    """
    if "deskew" in c.behavioural:
        return np.array([8e-12 * (code - 32) for code in range(64)])
    t0, per = 1e-9, 2 * UI
    seg = 2 * per
    bits = [st.Pwl() for _ in range(6)]
    for code in range(64):
        for b in range(6):
            bits[5 - b].go(t0 + code * seg - 0.3e-9, c.vdd if (code >> b) & 1 else 0.0, 20e-12)
    t_stop = t0 + 64 * seg + 0.5e-9
    body = "".join(bits[5 - b].line(f"Vk{b}", f"k{b}") for b in range(6)) + f"""
Vdd vdd 0 {{vdd}}
Vck ck 0 PULSE(0 {c.vdd} {t0} 40p 40p {UI - 40e-12:.4e} {per:.4e})
xd ck k5 k4 k3 k2 k1 k0 clk_e clk_o vdd 0 deskew
Ce clk_e 0 70f
Co clk_o 0 70f
.control
save v(ck) v(clk_o)
tran 5p {t_stop:.4e} 0 10p
write {c.path('lane_deskew.raw')}
.endc
"""
    c.run("lane_deskew", c.deck("deskew delay at every code", body, levels=False))
    r = read_raw(c.path("lane_deskew.raw"))
    t = r["time"]
    co = crossings(t, r["v(clk_o)"], c.vdd / 2)
    d = []
    for code in range(64):
        tin = t0 + code * seg + per + UI              # the segment's second falling edge
        after = co[co > tin]
        if not len(after):
            raise SimError(f"deskew: no complement edge at code {code}")
        d.append(after[0] - tin)
    d = np.array(d)
    return d - d[32]


def beh_params(dly, dsk):
    """Delays of the stand-ins of dqs_delay and deskew (used only when they are behavioural; the deskew's
    matches measure_deskew's line for a stand-in)."""
    return f"beh_dly_td={100 + 6 * dly}p beh_dsk_td={60 + 8 * dsk}p"


# ---------------------------------------------------------------------------------------------------------
# Energy by block: the lane's levels with one supply net a block
# ---------------------------------------------------------------------------------------------------------

def _subckts(path):
    """The subcircuits of a netlist file: name -> (ports, body lines), continuation lines joined."""
    lines = []
    for l in open(path).read().splitlines():
        if l.startswith("+") and lines:
            lines[-1] += " " + l[1:].strip()
        else:
            lines.append(l.strip())
    out, cur = {}, None
    for l in lines:
        low = l.lower()
        if low.startswith(".subckt"):
            tok = l.split()
            cur = (tok[1], tok[2:], [])
        elif low.startswith(".ends") and cur:
            out[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur and l and not l.startswith("*"):
            cur[2].append(l)
    return out


def _meter(name, ports, body, supplies, done):
    """One level's subcircuit with each supply in `supplies` split into a net an instance.

    An instance of a leaf block on supply s gets the net s_<instance>; an instance of a level already split
    (in `done`: name -> (new name, ports, {net: leaf block})) gets s_<its own net's suffix> for each of its
    nets. Returns (new name, ports, {net: leaf block}); the devices and their other nets are unchanged.
    """
    new_body, nets = [], {}
    still = set()
    for l in body:
        tok = l.split()
        if not tok[0].lower().startswith("x"):
            still |= set(tok[1:]) & set(supplies)
            if still:
                raise SimError(f"metered netlist: a device of {name} on its supply itself: {l}")
            new_body.append(l)
            continue
        if any("=" in t for t in tok):
            raise SimError(f"metered netlist: parameters on an instance line of {name}: {l}")
        inst, nodes, sub = tok[0], tok[1:-1], tok[-1]
        out_nodes = []
        if sub in done:
            sub_new, sub_ports, sub_nets = done[sub]
            orig = _LEVELS[sub][0]
            # the child's original port list, with its split supply expanded, maps onto the instance's nodes
            i = 0
            for p, n in zip(orig, nodes):
                if p in _SPLIT[sub] and n in supplies:
                    for q in sub_ports[i:]:
                        if not q.startswith(p + "_"):
                            break
                        net = n + q[len(p):]
                        out_nodes.append(net)
                        nets[net] = sub_nets[q]
                        i += 1
                else:
                    out_nodes.append(n)
                    i += 1
            sub = sub_new
        else:
            for n in nodes:
                if n in supplies:
                    net = f"{n}_{inst.lower()}"
                    out_nodes.append(net)
                    nets[net] = sub
                else:
                    out_nodes.append(n)
        new_body.append(" ".join([inst] + out_nodes + [sub]))
    new_ports = []
    for p in ports:
        if p in supplies:
            new_ports += [n for n in nets if n.startswith(p + "_")]
            if p in still:
                new_ports.append(p)
        else:
            new_ports.append(p)
    text = f".subckt {name}_pwr " + " ".join(new_ports) + "\n" + "\n".join(new_body) + f"\n.ends {name}_pwr\n"
    return (f"{name}_pwr", new_ports, nets), text


_LEVELS = {}
_SPLIT = {"dq_bit": ("vdd",), "dqs_path": ("vdd",), "lane": ("vdd_dq", "vdd_dqs")}


def metered_lane(c):
    """cells/dq_bit.sp, dqs_path.sp and lane.sp rewritten with one supply net a leaf block (lane_pwr.sp in
    the run's folder, made at every run from the cells as they are): the same devices and nets, the supply
    of each block brought out to a source of its own. Returns (path, lane_pwr's ports, {net: block name})."""
    for f in ("dq_bit.sp", "dqs_path.sp", "lane.sp"):
        _LEVELS.update(_subckts(os.path.join(HERE, "..", "..", "cells", f)))
    done, text = {}, "* generated by benches/lane/lane.py (metered_lane) from cells/dq_bit.sp, dqs_path.sp, lane.sp\n"
    for name in ("dq_bit", "dqs_path", "lane"):
        ports, body = _LEVELS[name]
        done[name], t = _meter(name, ports, body, _SPLIT[name], done)
        text += t
    _, ports, nets = done["lane"]
    # the lane's own leaf supplies (rx_bias on vdd_byte, vref_ladder on vddq_ref)
    for l in _LEVELS["lane"][1]:
        tok = l.split()
        for s in ("vdd_byte", "vddq_ref"):
            if tok[0].lower().startswith("x") and s in tok[1:-1]:
                nets[s] = tok[-1]
    # a block's name is its cell's; a cell under two levels (pad_rx) is named for the level too
    count = {}
    for net, cell in nets.items():
        count.setdefault(cell, set()).add(net.split("_x")[0])
    names = {}
    for net, cell in nets.items():
        lvl = net.split("_x")[0]
        names[net] = f"{lvl.replace('vdd_', '')}_{cell}" if len(count[cell]) > 1 else cell
    path = c.path("lane_pwr.sp")
    with open(path, "w") as f:
        f.write(text)
    return path, ports, names


# ---------------------------------------------------------------------------------------------------------
# 6. the lane
# ---------------------------------------------------------------------------------------------------------

def lane_parts(sched, n):
    """The lane's n transients: the continuous read (the schedule's last burst, STREAM_BL) alone as part 0,
    then the short bursts in n - 1 consecutive groups (segments). Every part starts 12 ns into a run of its
    own, after a gap with the gate closed. With n = 3 the three take about the same CPU (ss, 2026-12-22:
    the continuous read's 183 ns about 10 CPU minutes, five short bursts' 155 ns about 6.5)."""
    return segments(st.Schedule(bursts=sched.bursts[-1:]), 1) + \
        segments(st.Schedule(bursts=sched.bursts[:-1]), max(1, n - 1))


def segments(sched, n):
    """The schedule's bursts in n consecutive groups, each moved to start 12 ns into a run of its own."""
    import copy
    per = -(-len(sched.bursts) // n)
    out = []
    for i in range(0, len(sched.bursts), per):
        group = [copy.copy(b) for b in sched.bursts[i:i + per]]
        dt = group[0].t0 - 12e-9
        for b in group:
            b.t0 -= dt
            b.t_gate -= dt
            b.t_end -= dt
        out.append(st.Schedule(bursts=group, t_stop=group[-1].t_end + 6e-9))
    return out


def run_lane(c, k, parts):
    """The whole lane, one transient for each part of the schedule, JOBS at a time; returns their raws.

    The lane is lane_pwr (metered_lane): each leaf block on a supply source of its own, Vp_<net>; the
    blocks' nets are returned in c.blocks ({net: block})."""
    path, ports, names = metered_lane(c)
    c.blocks = names
    probes = ("v(xlane.xdq.ap) v(xlane.xdq.an) v(xlane.xdq.xdfe.vfp) v(xlane.xdq.xdfe.vfn) "
              "v(xlane.xdq.xdfe.tp) v(xlane.xdq.xdfe.tn) "
              "v(xlane.xdq.clk_e) v(xlane.xdq.clk_o) v(wr) " + " ".join(f"v(q{i})" for i in range(8)) + " " +
              " ".join(f"i(vp_{n})" for n in names))
    jobs = []
    for j, part in enumerate(parts):
        body = f".include {path}\n" + lane_text(c, k, pwr=(ports, names)) + st.sources(part, c.vdd, "lane") + f"""
.control
save {probes}
tran 5p {part.t_stop:.4e} 0 20p
write {c.path(f'lane_run{j}.raw')}
.endc
"""
        jobs.append((f"lane_run{j}", c.deck(f"the lane: PRBS7 in read bursts, part {j + 1} of {len(parts)}", body,
                                            params=beh_params(k["dly"], k["dsk"])), ()))
    c.run_many(jobs, JOBS)
    return [read_raw(c.path(f"lane_run{j}.raw")) for j in range(len(parts))]


def check(c, r, sched, aperture=0.0, blocks=None, slip=0):
    """Aligned word compare on wr, eye height at the sampling instants, energy over the data (by block when
    blocks, {net: block}, names the lane's supply sources Vp_<net>).

    The compare aligns as the logic does with the slip that training chose (rtl/bitlane.sv): the words read
    on wr are the burst's framed decisions r[0 ..] from f2, and data bit j is r[j + slip]. A place j + slip
    outside the burst's framed decisions was taken by no framed decision: the logic masks it (lost), so it
    is neither compared nor counted in bits. A word that never came counts its places as errors, an extra
    word all its 8 bits (R10)."""
    t = r["time"]
    half = c.vdd / 2
    wr_rise = crossings(t, r["v(wr)"], half)
    wr_fall = crossings(t, r["v(wr)"], half, rising=False)
    words = []
    for tr in wr_rise:
        after = wr_fall[wr_fall > tr]
        tm = (tr + after[0]) / 2 if len(after) else tr + 100e-12
        words.append((tm, [int(np.interp(tm, t, r[f"v(q{i})"]) > half) for i in range(7, -1, -1)]))
    errors = 0
    bits = 0
    diff = r["v(xlane.xdq.ap)"] - r["v(xlane.xdq.an)"]
    vf = r["v(xlane.xdq.xdfe.vfp)"] - r["v(xlane.xdq.xdfe.vfn)"]
    vt = r["v(xlane.xdq.xdfe.tp)"] - r["v(xlane.xdq.xdfe.tn)"]
    ce = crossings(t, r["v(xlane.xdq.clk_e)"], half)
    co = crossings(t, r["v(xlane.xdq.clk_o)"], half)
    ones, zeros = [], []            # at the clock's crossing, against the legs (vfp - vfn): the first reading
    ones_ap, zeros_ap = [], []      # at the crossing plus the aperture, against the port (tp - tn)
    ones_lg, zeros_lg = [], []      # at the crossing plus the aperture, against the legs (vfp - vfn)
    samples = []                    # (burst, bit index, bit, port reading, clock crossing) of every data bit
    lost_edges = 0
    placed = []              # the strobe path's delay in the lane: f2 .. f9 to the samplers' clk_e
    bursts = sched.bursts
    for j, b in enumerate(bursts):
        lo = b.t0
        hi = bursts[j + 1].t0 if j + 1 < len(bursts) else t[-1] + 1
        got = [w for tm, w in words if lo <= tm < hi]
        want = b.words
        n = len(b.bits)
        raw = [x for w in got[:len(want)] for x in w]
        for jb in range(n):
            pos = jb + slip
            if pos < 0 or pos >= n:
                continue                       # lost: no framed decision of this burst took it
            bits += 1
            if pos >= len(raw) or raw[pos] != b.bits[jb]:
                errors += 1
        errors += 8 * max(0, len(got) - len(want))
        # sampling instants: clk_e (f1, then f2 .. for the even data bits), clk_o (r1 r2, then r3 .. for the
        # odd data bits)
        e = ce[(ce >= lo) & (ce < hi)]
        o = co[(co >= lo) & (co < hi)]
        if len(e) < 1 + n // 2 or len(o) < 2 + n // 2:
            lost_edges += 1
            continue
        placed += list(e[1:1 + n // 2] - (b.r3 + np.arange(-1, n - 1, 2) * UI))
        for m in range(n):
            # bit m was decided in framed place p = m + slip: even places on clk_e (f2 ..), odd on clk_o
            # (r3 ..); a place outside 0 .. n-1 is masked by the logic and left out of the eye as well
            p_ = m + slip
            ie, io = 1 + p_ // 2, 2 + p_ // 2
            if p_ < 0 or p_ >= n or (p_ % 2 == 0 and ie >= len(e)) or (p_ % 2 and io >= len(o)):
                continue
            ts = e[ie] if p_ % 2 == 0 else o[io]
            x = np.interp(ts, t, diff) - np.interp(ts, t, vf)
            (ones if b.bits[m] else zeros).append(x)
            xa = np.interp(ts + aperture, t, diff) - np.interp(ts + aperture, t, vt)
            (ones_ap if b.bits[m] else zeros_ap).append(xa)
            xl = np.interp(ts + aperture, t, diff) - np.interp(ts + aperture, t, vf)
            (ones_lg if b.bits[m] else zeros_lg).append(xl)
            samples.append((j, p_, b.bits[m], xa, ts))   # p_: its place, whose parity names the latch
    # energy while each burst's data pass the samplers: from its first to past its last sampling instant
    blocks = blocks or {}
    if blocks:
        pb = {n: (c.vddq if n == "vddq_ref" else c.vdd) * -r[f"i(vp_{n})"] for n in blocks}
    else:
        pb = {"vdd_dq": c.vdd * -r["i(vdd_dq)"], "vdd_dqs": c.vdd * -r["i(vdd_dqs)"],
              "vdd_byte": c.vdd * -r["i(vdd_byte)"], "vddq_ref": c.vddq * -r["i(vddq_ref)"]}
    eb = {n: 0.0 for n in pb}
    nb = 0
    for j, b in enumerate(bursts):
        lo = b.t0
        hi = bursts[j + 1].t0 if j + 1 < len(bursts) else t[-1] + 1
        e = ce[(ce >= lo) & (ce < hi)]
        if len(e) < 2:
            continue
        t_a = e[1] - UI / 2
        t_b = t_a + len(b.bits) * UI
        sel = (t >= t_a) & (t <= t_b)
        ts_ = t[sel]
        for n, p in pb.items():
            ps_ = p[sel]
            eb[n] += float(np.sum((ps_[1:] + ps_[:-1]) / 2 * np.diff(ts_)))
        nb += len(b.bits)
    by_block = {}
    for n, v in eb.items():
        name = blocks.get(n, n)
        by_block[name] = by_block.get(name, 0.0) + v
    return dict(errors=errors, bits=bits, ones=ones, zeros=zeros, ones_ap=ones_ap, zeros_ap=zeros_ap,
                ones_lg=ones_lg, zeros_lg=zeros_lg,
                samples=samples, words=len(words), lost_edges=lost_edges, energy=sum(eb.values()),
                by_block=by_block, energy_bits=nb, placed=placed)


def combine(results):
    """The parts' checks as one: counts and energy add, the eye is taken over every compared bit."""
    tot = {key: sum(r[key] for r in results) for key in ("errors", "bits", "words", "lost_edges", "energy",
                                                          "energy_bits")}
    for suffix, a, b in (("", "ones_ap", "zeros_ap"), ("_clk", "ones", "zeros"), ("_legs", "ones_lg", "zeros_lg")):
        ones = [x for r in results for x in r[a]]
        zeros = [x for r in results for x in r[b]]
        tot["eye" + suffix] = (min(ones) - max(zeros)) if ones and zeros else float("nan")
        tot["centre" + suffix] = (min(ones) + max(zeros)) / 2 if ones and zeros else float("nan")
    nb = tot["energy_bits"]
    tot["energy"] = tot["energy"] / nb if nb else float("nan")
    tot["by_block"] = {}
    for r in results:
        for name, v in r["by_block"].items():
            tot["by_block"][name] = tot["by_block"].get(name, 0.0) + (v / nb if nb else float("nan"))
    placed = [x for r in results for x in r["placed"]]
    tot["placed"] = float(np.mean(placed)) if placed else float("nan")
    return tot


# ---------------------------------------------------------------------------------------------------------
# 7. the eye from the decisions: a threshold scan on the lane's own waveforms
# ---------------------------------------------------------------------------------------------------------

def _pwl(name, node, t, v):
    """A PWL source from recorded points (strictly increasing times), a few points a line."""
    keep = np.concatenate(([True], np.diff(t) > 1e-15))
    t, v = t[keep], v[keep]
    pts = [f"{a:.6e} {b:.6g}" for a, b in zip(t, v)]
    lines = [" ".join(pts[i:i + 6]) for i in range(0, len(pts), 6)]
    return f"{name} {node} 0 PWL(\n+ " + "\n+ ".join(lines) + ")\n"


def scan_deck(c, k, r, t_a, t_b, offsets, raw):
    """The sampler pair alone, one copy an offset, all driven by the lane's recorded amplifier outputs and
    samplers' clocks from t_a to t_b (time moved to start at 0), with the lane's codes. Copy i sees
    (inp - inn) - offsets[i]: a positive offset raises the threshold (a 1 must clear it), a negative one lowers
    it. Ideal sources: the recording holds the lane's own latches' kick, so the copies see what the lane's
    samplers saw as long as they decide alike."""
    t = r["time"]
    sel = (t >= t_a) & (t <= t_b)
    tt = t[sel] - t_a
    text = "* ---- Force: the lane's recorded amplifier outputs and samplers' clocks\n"
    text += _pwl("Vap", "apr", tt, r["v(xlane.xdq.ap)"][sel])
    text += _pwl("Van", "anr", tt, r["v(xlane.xdq.an)"][sel])
    text += _pwl("Vce", "clk_e", tt, r["v(xlane.xdq.clk_e)"][sel])
    text += _pwl("Vco", "clk_o", tt, r["v(xlane.xdq.clk_o)"][sel])
    text += f"""Vdd vdd 0 {{vdd}}
Vfb fb_en 0 {c.vdd if k['fb_en'] else 0}
* ---- Codes: the lane's
{code_sources("tau", 3, k["tau"], c.vdd)}{code_sources("wt", 3, k["wt"], c.vdd)}{code_sources("te", 6, k["trim_e"], c.vdd)}{code_sources("to", 6, k["trim_o"], c.vdd)}* ---- DUT: one sampler pair an offset, the 2:8's inputs as load (as in dfe_alone)
"""
    save = []
    for i, vo in enumerate(offsets):
        text += f"""Vop{i} inp{i} apr {-vo / 2:.6g}
Von{i} inn{i} anr {vo / 2:.6g}
xd{i} inp{i} inn{i} clk_e clk_o fb_en 0 de{i} do{i} tau2 tau1 tau0 wt2 wt1 wt0 te5 te4 te3 te2 te1 te0 to5 to4 to3 to2 to1 to0 vdd 0 dfe
Cde{i} de{i} 0 5f
Cdo{i} do{i} 0 5f
"""
        save += [f"v(de{i})", f"v(do{i})"]
    text += f"""* ---- Control
.control
save {" ".join(save)}
tran 5p {t_b - t_a:.4e} 0 20p
write {c.path(raw)}
.endc
"""
    return text


# a re-driven window that starts inside a burst (the continuous read's) runs WARM before the first bit it
# checks: the copies' feedback network starts at rest and meets the lane's within a few of its time
# constants (rho about 0.65 a UI at tau 7, so 16 UI leave about 1e-3 of the difference)
WARM = 16 * UI


def window_start(b, ts_first):
    """Where a re-driven window of burst b starts, and the first instant it checks: 0.5 ns before the
    driver turns on (in the gap, clocks stopped, legs at rest) when the first bit to check lies within WARM
    of the burst's start, else WARM before that bit, checking from there on."""
    if ts_first - WARM <= b.t0:
        return b.t0 - 0.5e-9, 0.0
    return ts_first - WARM, ts_first - 0.6 * UI


# round 1's offsets about the port reading's margin, each way (measure_decisions), V
FIRST = {d: (-0.006, -0.002, 0.002, 0.006, 0.010, 0.014) for d in ("up", "down")}


def measure_decisions(c, k, raws, parts, checks, n_worst=1, rounds=3, step=0.005, per=2):
    """The eye from the decisions: how far the samplers' threshold moves up, and down, before the first
    wrong decision, with everything else as the lane ran it.

    Re-driven: the sampler pair alone (scan_deck), from 0.5 ns before a burst's driver turns on (in the gap,
    clocks stopped, the legs at rest) to 1.2 UI past the last bit it checks, so each burst starts from the
    state the lane's did. Checked: the burst holding the lowest 1 (scan up) and the one holding the highest
    0 (scan down) by the port reading at the aperture (n_worst of each); every data bit of those bursts up
    to the window's end must be decided right, read at the clock's crossing plus 0.95 UI, before the 2:8
    takes it on the next clock edge (cells/deser2to8.sp). A deck holds `per` copies of the pair, each at
    one offset, over one direction's window in one burst (window_start: a window that starts inside a
    burst checks from WARM on); the decks of a round run side by side (JOBS). Round 1 tries six
    offsets each way about the port reading's margin (FIRST); a direction with no pass and fail bracketing
    its threshold tries 4, 8, 16 and 32 mV beyond its last offset; a bracket wider than `step` is split in
    five; at most `rounds` rounds. A pass above a fail is not taken (the first wrong decision
    bounds it). Returns {'up': (largest passing, smallest failing), 'down': (...)}, in V of threshold
    movement (down as a positive figure; None where no offset passed or failed), and the runs' names.
    A round cost about 8.5 CPU minutes at tt over a BL16 burst each way with four offsets (run of
    2026-12-20 14:30, two decks of four copies: 2.75 and 5.8 minutes).

    FIRST's offsets are 4 mV apart over -6..+14 mV about the port reading's margin, where the decisions'
    edges lay in the twelve scans (three corners, up and down) of the CI run of commit ff12354 and of the
    lane runs on trained codes of 2026-12-20 20:00 UTC: one round of twelve copies then brackets both edges
    to 4 mV, the resolution that two rounds of eight (20 mV, then 4 mV) gave, with a quarter less CPU and
    half the wall time. An edge outside that span is found by the later rounds as before.
    """
    samples = [(p, j, m, bit, x, ts) for p, ch in enumerate(checks) for (j, m, bit, x, ts) in ch["samples"]]
    if not samples:
        raise SimError("decision scan: the lane gave no sampled bit")
    ones = sorted([s for s in samples if s[3]], key=lambda s: s[4])
    zeros = sorted([s for s in samples if not s[3]], key=lambda s: -s[4])
    plan = {}
    starts = {}                     # (direction, part, burst): the earliest checked bit's instant
    for d, worst in (("up", ones[:n_worst]), ("down", zeros[:n_worst])):
        if not worst:
            raise SimError(f"decision scan: no {'1' if d == 'up' else '0'} was sampled")
        wins = {}
        for p, j, m, bit, x, ts in worst:
            t_end = max(w[5] for w in worst if w[0] == p and w[1] == j) + 1.2 * UI
            wins[(p, j)] = max(wins.get((p, j), 0.0), t_end)
            starts[(d, p, j)] = min(starts.get((d, p, j), ts), ts)
        margin = worst[0][4] if d == "up" else -worst[0][4]
        plan[d] = dict(wins=wins, pred=margin, passed=None, failed=None, tried=[])
    # one window a direction and burst: in the continuous read the lowest 1 and the highest 0 can lie
    # hundreds of UI apart, and a window shared by both directions carried every copy over that span
    runs = []
    for rnd in range(rounds):
        todo = []
        for d, pl in plan.items():
            lo, hi = pl["passed"], pl["failed"]
            if lo is None and hi is None:
                pl["trial"] = [pl["pred"] + dv for dv in FIRST[d]]
            elif hi is None:
                pl["trial"] = [lo + dv for dv in (0.004, 0.008, 0.016, 0.032)]
            elif lo is None:
                pl["trial"] = [hi - dv for dv in (0.004, 0.008, 0.016, 0.032)]
            elif hi - lo > step:
                pl["trial"] = [lo + (hi - lo) * f for f in (0.2, 0.4, 0.6, 0.8)]
            else:
                pl["trial"] = []
            if pl["trial"]:
                todo.append(d)
        if not todo:
            break
        # decks of `per` copies: a direction's copies in a burst spread over the jobs, each deck that
        # direction's window in the burst
        jobs, meta = [], []
        for d, (p, j), t_end in [(d, pj, te) for d in todo for pj, te in plan[d]["wins"].items()]:
            copies = [(d, v, v if d == "up" else -v) for v in plan[d]["trial"]]
            t_a, t_chk0 = window_start(parts[p].bursts[j], starts[(d, p, j)])
            for q in range(0, len(copies), per):
                part_c = copies[q:q + per]
                name = f"lane_scan_r{rnd}_{d}_p{p}_b{j}_{q // per}"
                jobs.append((name, c.deck(f"decision scan, round {rnd + 1}, part {p + 1} burst {j + 1}",
                                          scan_deck(c, k, raws[p], t_a, t_end, [o for _, _, o in part_c],
                                                    name + ".raw"), levels=False, klu=False), ()))
                meta.append((p, j, t_a, t_chk0, name, part_c))
                runs.append(name)
        # the longest windows first, so that the jobs end together
        order = sorted(range(len(jobs)), key=lambda i: -len(jobs[i][1]))
        c.run_many([jobs[i] for i in order], JOBS)
        ok = {d: {v: True for v in plan[d]["trial"]} for d in todo}
        for p, j, t_a, t_chk0, name, part_c in meta:
            r = read_raw(c.path(name + ".raw"))
            t = r["time"] + t_a
            for i, (d, v, _) in enumerate(part_c):
                t_chk = plan[d]["wins"][(p, j)]
                for (pp, jj, m, bit, x, ts) in samples:
                    if pp != p or jj != j or ts < t_chk0 or ts + 0.95 * UI > t_chk:
                        continue
                    wave = r[f"v(de{i})"] if m % 2 == 0 else r[f"v(do{i})"]
                    if int(np.interp(ts + 0.95 * UI, t, wave) > c.vdd / 2) != bit:
                        ok[d][v] = False
        for d in todo:
            pl = plan[d]
            pl["tried"] += list(ok[d].items())
            bad = [v for v, g in pl["tried"] if not g]
            pl["failed"] = min(bad) if bad else None
            good = [v for v, g in pl["tried"] if g and (pl["failed"] is None or v < pl["failed"])]
            pl["passed"] = max(good) if good else None
            print(f"# decision scan {d}, round {rnd + 1}: " + ", ".join(
                f"{v * 1e3:+.1f} mV {'right' if g else 'wrong'}" for v, g in ok[d].items()), flush=True)
    return {d: (pl["passed"], pl["failed"]) for d, pl in plan.items()}, runs


# ---------------------------------------------------------------------------------------------------------
# 8. the model against the transistors
# ---------------------------------------------------------------------------------------------------------

def measure_vref_gain(c, k, vref, step=4):
    """d(outp - outn)/d(vref) of the amplifier for a long 0, from two operating points at VREF codes
    k["vref"] -+ step (the DQ path of front_text)."""
    out_ = {}
    for code in (k["vref"] - step, k["vref"] + step):
        body = front_text(c, dict(k, vref=code)) + f"""
Vdqd dq_data 0 0
Vdqe dq_en 0 1
.control
op
echo "vout_{code} = $&v(ap) $&v(an)"
let d = v(ap) - v(an)
echo "vd_{code} = $&d"
.endc
"""
        name = f"vd_{code}"
        out_.update(c.run(f"lane_vgain_{code}", c.deck(f"amplifier output for a long 0 at VREF code {code}", body),
                          want=(name,)))
    lo, hi = k["vref"] - step, k["vref"] + step
    return (out_[f"vd_{hi}"] - out_[f"vd_{lo}"]) / (vref[hi] - vref[lo])


def measure_pulse_running(c, k, t_s, aperture, t_on=5e-9, t_rec=6e-9, prefix="budget"):
    """The single-bit pulse at the amplifier output (outp - outn) with the samplers' clocks running and the
    feedback on at k's codes, the clk_e latch's clock crossing t_s - aperture after the bit's launch: what
    the running lane's latch sees. Returns (t from the launch, pulse, the base run's level at t_on - 0.2 ns,
    the instant it was taken: clk_e's crossing at the pins, read from the run, less the launch, plus the
    aperture).

    The lane's front deck (lane.front_text) holds the clocks (clk_e high, clk_o low): the held latches load
    the amplifier with 33 fF a side against 48 fF running, and neither kicks it nor couples the feedback's
    steps on the port back into it through the input pair's gate-source capacitance. Taken held, the pulse
    read at ss a first post-cursor of 157 mV where the CI lane's own bursts (ff12354) give 188 mV by least
    squares, and the running pulse 185 mV (notes/model.md). Two transients side by side, the bit and a base
    of zeros with the same clocks and codes; the pulse is their difference, so the clocks' own kick and the
    network's start from rest cancel. Clocks: through the aperture's kit-inverter chain (CLOCK_CHAIN), so
    that the latches decide at t_s, where the aperture says, with the lane's edge rate. The bit comes 5 ns
    into the run, after the network has run from rest to near its long-zero state (2.6 of the slowest
    tau, 1.9 ns at ss): launched 3 ns in, the bit met a network still charging and read h1 = 175 mV at ss
    against 185.3 and 185.7 mV launched 5 and 8 ns in (scratch, notes/model.md). The record ends t_rec =
    6 ns past the bit; beyond it the caller takes the held pulse's tail (the channel's, within 0.5 mV of
    the running one there): the model's eye on the CI lane's bursts moved by 1.7 mV at most at ss between
    a splice at 5 ns and the whole running record (scratch)."""
    t_x = t_on + t_s - aperture                        # clk_e's crossing for the bit launched at t_on
    # the clocks come through the aperture's kit-inverter chain (CLOCK_CHAIN: the lane's edge rate, on which
    # the aperture was measured), the sources the clocks' complements, their edges the chain's delay early
    d_chain = getattr(c, "clock_chain_delay", None)
    if d_chain is None:
        raise SimError("running pulse: the clock chain's delay is not known (measure_aperture runs first)")
    t_src = t_x - d_chain
    t_e0 = t_src - 20e-12 - 2 * UI * int((t_src - 1e-9) / (2 * UI))
    clk_e = f"PULSE({c.vdd} 0 {t_e0:.5e} 40p 40p {UI - 40e-12:.4e} {2 * UI:.4e})"
    clk_o = f"PULSE({c.vdd} 0 {t_e0 + UI:.5e} 40p 40p {UI - 40e-12:.4e} {2 * UI:.4e})"
    front = front_text(c, k)
    held = ("Vck0 ck0 0 0\n", "Vck1 ck1 0 {vdd}\n")
    if not all(h in front for h in held):
        raise SimError("running pulse: front_text no longer holds the clocks as Vck0 / Vck1")
    # in front_text the samplers' clk_e is ck1 and clk_o is ck0; the 2:8's load is the chain's 20 fF
    chain = CLOCK_CHAIN.format(stdcell=STDCELL, clk_e=clk_e, clk_o=clk_o)
    chain = chain.replace("clk_e", "ck1").replace("clk_o", "ck0").replace(" vdd 0 sg13g2", " vdd_ck 0 sg13g2")
    front = front.replace(held[0], "").replace(held[1], chain + "Vdd_ck vdd_ck 0 {vdd}\n")
    jobs = []
    for tag, bit in (("bit", 1), ("base", 0)):
        pw = st.Pwl()
        if bit:
            pw.go(t_on, 1.0)
            pw.go(t_on + UI, 0.0)
        drive = pw.line("Vdqd", "dq_data") if bit else "Vdqd dq_data 0 0\n"
        body = front + "* ---- Force: one bit, or none, from the far end\n" + drive + f"""Vdqe dq_en 0 1
* ---- Control
.control
save v(ap) v(an) v(ck1)
tran 2p {t_on + t_rec + 0.5e-9:.4e} 0 5p
linearize
write {c.path(f'{prefix}_pulse_run_{tag}.raw')}
.endc
"""
        jobs.append((f"{prefix}_pulse_run_{tag}",
                     c.deck(f"single-bit pulse at the amplifier output, samplers running ({tag})", body), ()))
    c.run_many(jobs, 2)
    rb = read_raw(c.path(f"{prefix}_pulse_run_bit.raw"))
    r0 = read_raw(c.path(f"{prefix}_pulse_run_base.raw"))
    t = rb["time"]
    y0 = np.interp(t, r0["time"], r0["v(ap)"] - r0["v(an)"])
    p = (rb["v(ap)"] - rb["v(an)"]) - y0
    # where the pulse was taken: clk_e's crossing at the pins nearest t_x, plus the aperture
    ups = crossings(t, rb["v(ck1)"], c.vdd / 2, rising=True)
    if not len(ups):
        raise SimError("running pulse: clk_e never crossed")
    x = float(ups[np.argmin(np.abs(ups - t_x))])
    return t - t_on, p, float(np.interp(t_on - 0.2e-9, t, y0)), x - t_on + aperture


def lane_figures(c, k, m):
    """The model's figures of this corner (docs: the model's interface, "Figures of a corner") from what
    this run measured. Figures the lane does not measure (trim, offset, noise, jitter, supply step) are
    taken from model/data/<corner>.json when it is there, and named in "not_measured_here"."""
    import datetime
    import json
    dl = sorted(m["sd"])
    fig = {
        "corner": c.name, "vdd": c.vdd, "temp": c.temp, "vddq": c.vddq, "ui": UI,
        "generated_by": f"python3 benches/lane/lane.py (signoff sim signoff/coir.toml lane --corner {c.name})",
        "run": datetime.datetime.utcnow().strftime("%Y-%m-%d %H:%M UTC") + ", " + c.dir,
        "dq_high": m["v_hi"], "dq_low": m["v_lo"], "vref": [float(x) for x in m["vref"]],
        "pulse": {"t": [float(x) for x in m["t"]], "y": [float(x) for x in m["p"]]},
        "pulse_base": float(m["base"]), "vref_gain": float(m["vref_gain"]),
        "dfe": [{"tau": a, "wt": b, "w": float(v["w"]), "rho": float(v["rho"])} for (a, b), v in sorted(m["fb"].items())],
        "aperture": float(m["aperture"]),
        "vref_code": int(k["vref"]),
        "strobe": {"dly": [int(d) for d in dl], "delay": [float(m["sd"][d][0]) for d in dl],
                   "delay_o": [float(m["sd"][d][1]) for d in dl], "dsk": 32},
        "deskew": [float(x) for x in m["dsk"]],
        "spacing": float(m["sd"][dl[len(dl) // 2]][1] - m["sd"][dl[len(dl) // 2]][0]),
    }
    data = os.path.join(HERE, "..", "..", "model", "data", f"{c.name}.json")
    fig["not_measured_here"] = []
    if os.path.exists(data):
        ref = json.load(open(data))
        for key in ("trim_step", "trim_range", "offset_sigma", "noise_rms", "jitter_rms", "supply_step"):
            if key in ref:
                fig[key] = ref[key]
                fig["not_measured_here"].append(key)
    return fig


def model_agreement(fig, k, sched, t_sample):
    """The model's eye height (model.link.eye_for_bursts) for the lane's own bursts, the codes the lane ran
    on and its sampling instant (t_sample, from the DRAM's launch of each bit), on figures from this run
    (lane_figures, measured before the training). None, with a comment line, when the model is not on this
    branch: the figures eye_height_error_pct and model_eye_height_mv are then not printed, and the row
    model_agreement has no value."""
    root = os.path.abspath(os.path.join(HERE, "..", ".."))
    if root not in sys.path:
        sys.path.insert(0, root)
    try:
        from model.link import eye_for_bursts
    except ImportError as e:
        print(f"# model_agreement: model/link.py is not on this branch ({e}); no model figure", flush=True)
        return None
    bursts = [list(b.bits) for b in sched.bursts]
    codes = dict(vref=k["vref"], dly=k["dly"], dsk=k["dsk"], tau=k["tau"], wt=k["wt"],
                 trim_e=k["trim_e"], trim_o=k["trim_o"], fb_en=k["fb_en"], cal=0)
    return float(eye_for_bursts(fig, bursts, codes, t_sample))


# ---------------------------------------------------------------------------------------------------------
# The RTL's training against the model on this run's figures (issue 7, part 6)
# ---------------------------------------------------------------------------------------------------------

# the byte's bit that the transistor lane is (tb/train.py, lane_byte: its skew and offsets 0)
LANE_BIT = 0


def train_running(c, fig, k, sd, dsk_curve, aperture):
    """seq's training against the model with the pulse the running lane's latches see (issue 20).

    The held pulse (front_text: the samplers' clocks held) leaves out what running latches do to the
    amplifier's output: their load, their kick and the feedback's steps coupled back through the input
    pair; at ss the lane's own bursts carried some 30 mV more first post-cursor than the held pulse, the
    model put the eye's middle about 25 mV from the lane's, and the training chose a VREF 6 to 7 codes
    off (docs/design-notes.md, "lane at ss: the training's VREF and sampling point"). So the training runs
    in passes: pass 1 on the held pulse; then the pulse with the samplers running (measure_pulse_running)
    at the lane bit's codes and sampling instant of the last pass, as fig["pulse_run"] (model.link.pulse
    corrects the held pulse's cursors at that instant), and the training again, at most RUN_PASSES times,
    until the lane bit's sampling instant moves by less than RUN_SETTLE. The last pass's codes and figures
    are the lane's. Prints run_passes and, for each pass, its codes as a comment."""
    def t_samp(kk):
        return lane_clock(sd, dsk_curve, kk["dly"], kk["dsk"]) - UI + aperture + kk["slip"] * UI
    kk, tr = trained_codes(c, fig, k, final=(RUN_PASSES == 0))
    printed = RUN_PASSES == 0
    n = 0
    for n in range(1, RUN_PASSES + 1):
        ts = t_samp(kk)
        tr_, pr, base_r, ts = measure_pulse_running(c, dict(k, tau=kk["tau"], wt=kk["wt"]), ts, aperture,
                                                    prefix=f"lane_p{n}")
        tg = np.asarray(fig["pulse"]["t"])
        yg = np.asarray(fig["pulse"]["y"])
        y_run = np.where(tg <= tr_[-1], np.interp(tg, tr_, pr), yg)     # past the running record: the held tail
        fig = dict(fig, pulse_run={"t": [float(x) for x in tg], "y": [float(x) for x in y_run],
                                   "tau": int(kk["tau"]), "wt": int(kk["wt"]), "t_sample": float(ts),
                                   "base": base_r})
        k2, tr = trained_codes(c, fig, k, final=(n == RUN_PASSES))
        printed = n == RUN_PASSES
        moved = abs(t_samp(k2) - ts)
        print(f"# training pass {n + 1} on the pulse taken running at {ts * 1e12:.0f} ps (tau {kk['tau']}, "
              f"wt {kk['wt']}): the lane bit's instant moved {moved * 1e12:.0f} ps", flush=True)
        kk = k2
        if moved < RUN_SETTLE:
            break
    if not printed:
        # the last pass printed nothing: print its record now
        kk, tr = trained_codes(c, fig, k, final=True, rec=tr)
    out("run_passes", n, "{:d}")
    if "pulse_run" in fig:
        out("pulse_run_t_ps", fig["pulse_run"]["t_sample"] * 1e12)
    return kk, fig, tr


def trained_codes(c, fig, k, final=True, rec=None):
    """seq (rtl/) trains the byte from all-default codes against model/byte.py's ByteModel on this run's
    figures (written to lane_figures.json), on Icarus under cocotb (tb/train.py, train_lane); returns the
    lane's codes, those seq chose for bit LANE_BIT, and the training's record. Prints train_error and
    train_wclk. A training error or time-out, a crash or an unreadable code raises TrainingFailed."""
    import json
    byte = lane_byte(fig, LANE_BIT)
    if rec is None:
        with open(c.path("lane_figures.json"), "w") as f:
            json.dump(fig, f)
        with open(c.path("train_byte.json"), "w") as f:
            json.dump(byte, f, indent=1)
        t0 = os.times()
        try:
            rec = train_lane(c.path("lane_figures.json"), c.path("train_byte.json"), c.name, c.path("train"))
        finally:
            t1 = os.times()
            c.cpu_train = getattr(c, "cpu_train", 0.0) + (t1.children_user + t1.children_system + t1.user
                                                           + t1.system) - (t0.children_user + t0.children_system
                                                                           + t0.user + t0.system)
    if not final:
        cc = rec["codes"]
        print(f"# training pass on {'the held pulse' if 'pulse_run' not in fig else 'the running pulse'}: "
              f"vref {cc['vref']} dly {cc['dly']} bit {LANE_BIT}: dsk {cc['dsk'][LANE_BIT]} "
              f"tau {cc['tau'][LANE_BIT]} wt {cc['wt'][LANE_BIT]} slip {cc['slip'][LANE_BIT]}", flush=True)
        return bit_codes(k, cc), rec
    out("cpu_train_s", c.cpu_train)
    out("train_error", rec["error"], "{:d}")
    out("train_wclk", rec["train_wclk"], "{:d}")
    out("train_case_failures", rec["failures"], "{:d}")
    for miss in rec.get("misses", []):
        print(f"# training case: {miss}", flush=True)
    for row in rec["trace"]:
        cc = row["codes"]
        print(f"# training step {row['step']} {row['name']:7s} wclk {row['wclk']:6d} error {row['err']:2d} "
              f"vref {cc['vref']:2d} dly {cc['dly']:3d} bit {LANE_BIT}: dsk {cc['dsk'][LANE_BIT]} "
              f"tau {cc['tau'][LANE_BIT]} wt {cc['wt'][LANE_BIT]} trim_e {cc['trim_e'][LANE_BIT]} "
              f"trim_o {cc['trim_o'][LANE_BIT]}", flush=True)
    cc = rec["codes"]
    print(f"# trained byte: vref {cc['vref']} dly {cc['dly']} dsk {cc['dsk']} tau {cc['tau']} wt {cc['wt']} "
          f"trim_e {cc['trim_e']} trim_o {cc['trim_o']} slips {cc['slip']}; skews "
          f"{[round(x * 1e12, 1) for x in byte['skew_s']]} ps; the lane is bit {LANE_BIT}", flush=True)
    return bit_codes(k, cc), rec


def bit_codes(k, cc):
    """The lane's codes: the byte's VREF and dqs_delay and bit LANE_BIT's own codes from seq's record cc."""
    b = LANE_BIT
    return dict(k, vref=cc["vref"], dly=cc["dly"], dsk=cc["dsk"][b], tau=cc["tau"][b], wt=cc["wt"][b],
                trim_e=cc["trim_e"][b], trim_o=cc["trim_o"][b], slip=cc["slip"][b], fb_en=1)


# ---------------------------------------------------------------------------------------------------------

def main():
    try:
        c = Corner()
    except SimError as e:
        print(f"lane: {e}", file=sys.stderr)
        return 2
    print(f"# lane at {c.name}: vdd {c.vdd} V, vddq {c.vddq} V, {c.temp} C", flush=True)
    if c.behavioural:
        print("# behavioural stand-ins in this run: " + ", ".join(c.behavioural), flush=True)
        out("behavioural_blocks", len(c.behavioural), "{:d}")
    try:
        k = default_codes()
        v_hi, v_lo = measure_levels(c)
        vref = measure_vref(c)
        # the measurements' VREF (and the model's reference code, lane_figures): the code nearest the middle
        # of the two levels; the lane itself runs on the VREF that training chooses
        k["vref"] = int(np.argmin(np.abs(vref - (v_hi + v_lo) / 2)))
        out("dq_high_mv", v_hi * 1e3)
        out("dq_low_mv", v_lo * 1e3)
        out("py_vref_code", k["vref"], "{:d}")
        out("py_vref_mv", vref[k["vref"]] * 1e3)

        t, p, base, vcm = measure_pulse(c, k)
        out("amp_vcm_v", vcm)
        out("pulse_peak_mv", float(np.max(p)) * 1e3)

        # the measurements below are independent: run side by side, COIR_LANE_JOBS ngspice runs at a time
        from concurrent.futures import ThreadPoolExecutor
        sched = st.make_schedule(([0] * 7 + [1] + [0] * 7)[:NBURSTS] + [STREAM_BL], [14, 16, 18])
        dlys = (0, 32, 64, 96, 127)
        with ThreadPoolExecutor(max_workers=5) as pool:
            f_ap = pool.submit(measure_aperture, c, vcm)
            f_fb = pool.submit(measure_dfe, c, vcm)
            f_dsk = pool.submit(measure_deskew, c)
            f_sd = pool.submit(measure_strobe, c, dict(k, dsk=32), dlys)
            aperture, _ = f_ap.result()
            fb = f_fb.result()
            dsk_curve = f_dsk.result()
            sd = f_sd.result()
        out("aperture_ps", aperture * 1e12)
        # L7: rho and w of every code measured (tau at wt 4, wt at tau 4)
        for tau in range(8):
            out(f"dfe_rho_t{tau}", fb[(tau, 4)]["rho"])
            out(f"dfe_w_mv_t{tau}", fb[(tau, 4)]["w"] * 1e3)
        for wt in range(8):
            out(f"dfe_w_mv_w{wt}", fb[(4, wt)]["w"] * 1e3)
            out(f"dfe_rho_w{wt}", fb[(4, wt)]["rho"])
        rho_t = [fb[(tau, 4)]["rho"] for tau in range(8)]
        w_w = [fb[(4, wt)]["w"] for wt in range(8)]
        out("tau_monotonic", int(all(b > a for a, b in zip(rho_t, rho_t[1:]))), "{:d}")
        out("wt_monotonic", int(all(b > a for a, b in zip(w_w, w_w[1:]))), "{:d}")
        bad = [f"tau {a} wt {b}" for (a, b), v in fb.items() if not v["ok"]]
        if bad:
            print("# the DFE bench decided other than it was driven at: " + ", ".join(bad), flush=True)
        out("dsk_range_ps", (dsk_curve[63] - dsk_curve[0]) * 1e12)
        out("strobe_codes_lost", len(dlys) - len(sd), "{:d}")
        if len(sd) < 2:
            raise SimError("the strobe path lost edges at all but %d of the dqs_delay codes measured" % len(sd))
        dl = np.array(sorted(sd))
        de = np.array([sd[d][0] for d in dl])
        out("strobe_delay_min_ps", de[0] * 1e12)
        out("strobe_delay_max_ps", de[-1] * 1e12)
        out("dly_step_ps", float(np.mean(np.diff(de) / np.diff(dl))) * 1e12)
        mid = dl[len(dl) // 2]
        out("strobe_spacing_err_ps", (sd[mid][1] - sd[mid][0]) * 1e12)

        # the model's figures of this run, then seq's training against them (issue 7, part 6)
        vref_gain = measure_vref_gain(c, k, vref)
        out("vref_gain", vref_gain)
        m = dict(v_hi=v_hi, v_lo=v_lo, vref=vref, t=t, p=p, base=base, fb=fb, aperture=aperture, sd=sd,
                 dsk=dsk_curve, sched=sched, vref_gain=vref_gain)
        fig = lane_figures(c, k, m)
        k, fig, tr = train_running(c, fig, k, sd, dsk_curve, aperture)
        out("vref_code", k["vref"], "{:d}")
        out("vref_mv", vref[k["vref"]] * 1e3)
        out("dly_code", k["dly"], "{:d}")
        out("dsk_code", k["dsk"], "{:d}")
        out("tau_code", k["tau"], "{:d}")
        out("wt_code", k["wt"], "{:d}")
        out("trim_e_code", k["trim_e"], "{:d}")
        out("trim_o_code", k["trim_o"], "{:d}")
        out("slip_code", k["slip"], "{:d}")
        out("tau_room_lo", k["tau"], "{:d}")
        out("tau_room_hi", 7 - k["tau"], "{:d}")
        out("wt_room_lo", k["wt"], "{:d}")
        out("wt_room_hi", 7 - k["wt"], "{:d}")
        # where the trained codes put the clock, by this run's strobe and deskew measurements
        t_clk = lane_clock(sd, dsk_curve, k["dly"], k["dsk"])
        out("strobe_delay_target_ps", t_clk * 1e12)
        out("t_sample_ps", (t_clk - UI + aperture + k["slip"] * UI) * 1e12)

        parts = lane_parts(sched, JOBS)
        raws = run_lane(c, k, parts)
        checks = [check(c, r, part, aperture, c.blocks, slip=k["slip"]) for r, part in zip(raws, parts)]
        res = combine(checks)
        # the continuous read alone (part 0, lane_parts): issue 20's row lane_stream_errors
        stream = combine(checks[:1])
        out("stream_errors", stream["errors"], "{:d}")
        out("stream_bits", stream["bits"], "{:d}")
        out("stream_eye_height_mv", stream["eye"] * 1e3)
        out("stream_eye_centre_mv", stream["centre"] * 1e3)
        out("strobe_delay_lane_ps", res["placed"] * 1e12)
        out("words_read", res["words"], "{:d}")
        out("bursts_missing_edges", res["lost_edges"], "{:d}")
        out("errors", res["errors"], "{:d}")
        out("bits", res["bits"], "{:d}")
        out("eye_height_mv", res["eye"] * 1e3)
        out("eye_centre_mv", res["centre"] * 1e3)
        out("eye_height_clk_mv", res["eye_clk"] * 1e3)
        out("eye_centre_clk_mv", res["centre_clk"] * 1e3)
        out("eye_height_legs_mv", res["eye_legs"] * 1e3)
        out("eye_centre_legs_mv", res["centre_legs"] * 1e3)
        out("energy_pj_per_bit", res["energy"] * 1e12)
        for name in sorted(res["by_block"]):
            out(f"energy_{name}_pj_per_bit", res["by_block"][name] * 1e12)
        top = max(res["by_block"], key=res["by_block"].get)
        print(f"# the block that costs most: {top}, {res['by_block'][top] * 1e12:.3g} pJ/bit of "
              f"{res['energy'] * 1e12:.3g}", flush=True)
        cpu_lane = sum(v for n, v in c.cpu.items() if n.startswith("lane_run"))
        out("cpu_s_per_bit", cpu_lane / res["bits"] if res["bits"] else float("nan"))

        # the eye from the decisions (L2)
        scan, scan_runs = measure_decisions(c, k, raws, parts, checks)
        (up, up_f), (dn, dn_f) = scan["up"], scan["down"]
        if up is None or dn is None:
            # no figure: the row review_l2_eye_decision then has no value, which fails it
            print("# decision scan: no offset tried " + ("up" if up is None else "down") + " kept every "
                  "decision right; eye_decision_mv not printed", flush=True)
        else:
            out("eye_decision_mv", (up + dn) * 1e3)
            # the eye spans -dn .. +up about the threshold (a 1 fails when the threshold rises past up)
            out("eye_decision_centre_mv", (up - dn) / 2 * 1e3)
            steps = [f - q for q, f in ((up, up_f), (dn, dn_f)) if f is not None]
            out("eye_decision_step_mv", max(steps) * 1e3 if len(steps) == 2 else float("nan"))
        out("cpu_scan_s", sum(c.cpu.get(n, 0.0) for n in scan_runs))

        # the model against the transistors (row model_agreement), at the trained codes and the slip
        t_lane = res["placed"] - UI + aperture + k["slip"] * UI
        out("t_sample_lane_ps", t_lane * 1e12)
        model_eye = model_agreement(fig, k, sched, t_lane)
        if model_eye is not None:
            out("model_eye_height_mv", model_eye * 1e3)
            out("eye_height_error_pct", abs(model_eye - res["eye"]) / abs(res["eye"]) * 100)
        out("cpu_total_s", sum(c.cpu.values()))
    except SimError as e:
        print(f"lane: a simulation did not run: {e}", file=sys.stderr, flush=True)
        return 1
    except TrainingFailed as e:
        # never a fallback to the script's codes: the lane does not run, no errors figure
        print(f"lane: the RTL's training failed: {e}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
