* clk_edges: the samplers' clock edges as the lane makes them, for the aperture bench's clock chain
* (benches/lane/lane.py, measure_aperture). One bit's deskew (cells/deskew.sp) drives its own dfe and
* deser2to8 as cells/dq_bit.sp connects them; its input clk_in carries the clock spine's load of
* cells/lane.sp (Ccko, 190 fF) and is driven by a copy of dqs_delay's output driver (cells/dqs_delay.sp,
* fl2, 5/10 um), so that deskew sees the edge it sees in the lane.
* Prints rise_e_ps, fall_e_ps, rise_o_ps, fall_o_ps: the 20..80 % times of clk_e and clk_o at the pins of
* dfe and deser2to8, averaged over the 5th..12th edges of an 800 MHz clock.
* Run by hand (no signoff row); see notes/aperture.md.

**** Include
* a wrapper deck .includes the corner's header as signoff writes it (models, .temp, .param vdd) and the
* leaf cells' netlist (cells/deskew.sp, dfe.sp, deser2to8.sp), then this file

**** Options
.option noinit

**** Parameters
* dsk 32 (mid code, the lane's usual range); the inputs at about the amplifier's common mode (amp_vcm_v
* 0.77 V at ss) with +-100 mV of alternating data, so that both latches decide and kick as in the lane
.param vcm=0.77
.csparam v2={0.2*vdd}
.csparam v8={0.8*vdd}

**** Force
Vdd vdd 0 {vdd}
Vsrc src 0 PULSE(0 {vdd} 1n 40p 40p 585p 1.25n)
* rst released after 2.2 ns, so that deser2to8 counts and gates as in a burst
Vrst rst 0 PWL(0 {vdd} 2.2n {vdd} 2.25n 0)
Vdp inp_s 0 PULSE({vcm-0.05} {vcm+0.05} 1.2n 40p 40p 585p 1.25n)
Vdn inn_s 0 PULSE({vcm+0.05} {vcm-0.05} 1.2n 40p 40p 585p 1.25n)
Rp inp_s inp 2k
Rn inn_s inn 2k
Vfb fb_en 0 {vdd}
Vcal cal 0 0
Vt2 tau2 0 {vdd}
Vt1 tau1 0 0
Vt0 tau0 0 0
Vw2 wt2 0 {vdd}
Vw1 wt1 0 0
Vw0 wt0 0 0
Vtr t0 0 0
Vd5 dsk5 0 {vdd}
Vd4 dsk4 0 0
Vd3 dsk3 0 0
Vd2 dsk2 0 0
Vd1 dsk1 0 0
Vd0 dsk0 0 0

**** DUT
* dqs_delay's output driver (fl2): an inverter from the ideal edge; its input from a 40 ps ramp
XMfn clk_in src_b 0 0 sg13_lv_nmos w=5u l=0.13u ng=2
XMfp clk_in src_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
XMbn src_b src 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMbp src_b src vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* the clock spine (cells/lane.sp): seven other deskew inputs and the byte-wide wire, doubled until drawn
Ccko clk_in 0 190f
xdsk clk_in dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 clk_o clk_e vdd 0 deskew
xdfe inp inn clk_e clk_o fb_en cal de do tau2 tau1 tau0 wt2 wt1 wt0
+ t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 t0 vdd 0 dfe
xdes de do clk_e clk_o rst q7 q6 q5 q4 q3 q2 q1 q0 wr vdd 0 deser2to8
Cwap inp 0 16f
Cwan inn 0 16f

**** Measures
* in the control block: 20..80 % of each of the 5th..12th edges, averaged

**** Probe
* clk_e, clk_o and clk_in only

**** Control
.control
save v(clk_e) v(clk_o) v(clk_in)
tran 2p 17n 0 5p
let re = 0
let fe = 0
let ro = 0
let fo = 0
let k = 5
while k <= 12
  meas tran a when v(clk_e)=$&v2 rise=$&k > /dev/null
  meas tran b when v(clk_e)=$&v8 rise=$&k > /dev/null
  let re = re + (b - a)
  meas tran a when v(clk_e)=$&v8 fall=$&k > /dev/null
  meas tran b when v(clk_e)=$&v2 fall=$&k > /dev/null
  let fe = fe + (b - a)
  meas tran a when v(clk_o)=$&v2 rise=$&k > /dev/null
  meas tran b when v(clk_o)=$&v8 rise=$&k > /dev/null
  let ro = ro + (b - a)
  meas tran a when v(clk_o)=$&v8 fall=$&k > /dev/null
  meas tran b when v(clk_o)=$&v2 fall=$&k > /dev/null
  let fo = fo + (b - a)
  let k = k + 1
end
let rise_e_ps = re / 8 * 1e12
let fall_e_ps = fe / 8 * 1e12
let rise_o_ps = ro / 8 * 1e12
let fall_o_ps = fo / 8 * 1e12
echo "rise_e_ps = $&rise_e_ps"
echo "fall_e_ps = $&fall_e_ps"
echo "rise_o_ps = $&rise_o_ps"
echo "fall_o_ps = $&fall_o_ps"
.endc
.end
