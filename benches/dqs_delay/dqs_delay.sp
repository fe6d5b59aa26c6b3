* dqs_delay bench: both edges' delay at every one of the 128 codes of cells/dqs_delay.sp, with an 800 MHz strobe
* driven as dqs_gate drives it, the output loaded as in the lane and the bias from rx_bias itself (its
* ibias_dly, whose spread over the corners sets the line's: a flat 20 uA stand-in hid it until the third cut);
* supply current; the R9 supply step.
* Prints (figures, one a line):
*   delay_min_ps     in to out at code 0, rising edge
*   range_ps         code 127 less code 0, rising edge (the reach: >= 705 ps, one UI plus 80 ps of drift, at
*                    every corner; the lane review's L3)
*   step_max_ps      largest step between adjacent codes, rising or falling edge (<= 8 at ss)
*   step_min_ps      smallest such step (the monotonic margin)
*   monotonic        1 if every step of both edges is positive
*   dcd_ps           the duty-cycle change over the codes: the largest |(fall - rise delay) at a code
*                    less (fall - rise delay) at code 0|, signed (<= 10); the high time of out is the
*                    input's plus (fall - rise delay)
*   dcd0_ps          fall less rise delay at code 0 (the fixed part, which the path's other blocks see too)
*   d_delay_dvdd_ps  code-64 rising-edge delay with vdd 60 mV (5%) higher, less at nominal (R9); rx_bias
*                    takes the step too
*   idd_ua           average supply current of the cell at code 127 (steady 800 MHz strobe)
*   idd64_ua         the same at code 64 (dqs_gate + dqs_delay <= 0.7 mW at tt; aim for this cell 0.5 mW)
*   first_ps         largest |first rising edge's delay after idle - steady delay| over the codes (the
*                    preamble's first edge, which clk_div counts)
* Steady means the 8th edge of a run (10 ns after the DC start): at the top codes a node may not finish its
* swing in the half period, and the delay then settles over several edges (at ss, code 127, the second cut's
* first version still moved 100 ps between the 4th and the 8th edge).
* Run: make (CORNER=tt|ss|ff), from this folder; or signoff sim signoff/coir.toml dqsdelay --corner tt

**** Include
* (signoff supplies the kit's models, the corner's temperature, .param vdd, cells/dqs_delay.sp and
* cells/rx_bias.sp)

**** Options
* no listing of the initial transient solution; gear keeps the 10 ps steps quiet on the slow ramps
.option noinit
.option method=gear maxord=2

**** Parameters
* code bits (0 or 1), set by the loop below; dv: the supply step of R9 (60 mV, 5% of nominal)
.param c6=0 c5=0 c4=0 c3=0 c2=0 c1=0 c0=0 dv=0
.param tck=1.25n
.csparam tck={tck}
.csparam vh={vdd/2}

**** Force
Vdd vdd 0 {vdd+dv}
* the stimulus's own supply, so that idd counts the cell alone; it takes the step too
Vdrv vdrv 0 {vdd+dv}
* the bias: rx_bias on its own supply (so that idd counts the delay line alone), its ibias_dly into the cell's
* diode; its other two outputs into 25 kohm
Vbias vbias 0 {vdd+dv}
Xb ib_amp ib_dqs ibias en vbias 0 rx_bias
Rba ib_amp 0 25k
Rbd ib_dqs 0 25k
Ven en 0 {vdd+dv}
* the gated strobe as dqs_gate drives it: an 800 MHz clock with 40 ps edges through dqs_gate's output stage
* (a 0.6/1.2 um inverter, then its 1.2/2.4 um output inverter), so the cell sees a real CMOS edge and loads it.
* This is the committed dqs_gate's output; a rewrite that drives `in` from dqs_rx through a pass gate was
* pending when this bench last ran. The cell's duty cycle at the top codes at ss depends on this edge (see the
* cell's header): when the strobe driver changes, change this stand-in with it and rerun ss.
Vs s 0 pulse(0 {vdd+dv} 0.5n 40p 40p {tck/2-40p} {tck})
XMs1n sb s 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XMs1p sb s vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u ng=1
XMs2n in sb 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
XMs2p in sb vdrv vdrv sg13_lv_pmos w=2.4u l=0.13u ng=1
Vc6 code6 0 {c6*(vdd+dv)}
Vc5 code5 0 {c5*(vdd+dv)}
Vc4 code4 0 {c4*(vdd+dv)}
Vc3 code3 0 {c3*(vdd+dv)}
Vc2 code2 0 {c2*(vdd+dv)}
Vc1 code1 0 {c1*(vdd+dv)}
Vc0 code0 0 {c0*(vdd+dv)}

**** DUT
X1 in out code6 code5 code4 code3 code2 code1 code0 ibias en vdd 0 dqs_delay
* the lane's load on out: eight deskew inputs (5 fF each) and the byte's clock spine with clk_div's input
* (190 fF, wire load estimate until the spine is drawn)
Cdsk out 0 40f
Cspine out 0 190f

**** Measures
* in the loop below, one transient a code: the 8th input rising and falling edges (steady state) and the out
* edges after them, found after (input edge + the previous code's delay - 0.3 ns) since the delay can pass
* half a period; the first rising edge (after the DC start, as after idle); the supply current over two periods

**** Probe
* nothing saved beyond the default node voltages and the supply current

**** Control
.control
let dr = vector(128) * 0
let df = vector(128) * 0
let fd = vector(128) * 0
set s_pr = "0.3n"
set s_pf = "0.3n"
let i = 0
while i lt 128
  let b6 = floor(i/64)
  let b5 = floor(i/32) - 2*floor(i/64)
  let b4 = floor(i/16) - 2*floor(i/32)
  let b3 = floor(i/8) - 2*floor(i/16)
  let b2 = floor(i/4) - 2*floor(i/8)
  let b1 = floor(i/2) - 2*floor(i/4)
  let b0 = i - 2*floor(i/2)
  alterparam c6 = $&b6
  alterparam c5 = $&b5
  alterparam c4 = $&b4
  alterparam c3 = $&b3
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  reset
  tran 10p 12n
  meas tran tir when v(in)=$&vh rise=8 > /dev/null
  meas tran tif when v(in)=$&vh fall=8 > /dev/null
  let tds = tir + $s_pr - 0.3n
  meas tran tor when v(out)=$&vh rise=1 td=$&tds > /dev/null
  let tds = tif + $s_pf - 0.3n
  meas tran tof when v(out)=$&vh fall=1 td=$&tds > /dev/null
  meas tran ti1 when v(in)=$&vh rise=1 > /dev/null
  meas tran to1 when v(out)=$&vh rise=1 td=$&ti1 > /dev/null
  let t1 = tor - tir
  let t2 = tof - tif
  let t3 = abs((to1 - ti1) - t1)
  set s_pr = "$&t1"
  set s_pf = "$&t2"
  set s3 = "$&t3"
  set tp = $curplot
  setplot const
  destroy $tp
  let dr[i] = $s_pr
  let df[i] = $s_pf
  let fd[i] = $s3
  let i = i + 1
end
let x = dr[64]
set s_d64 = "$&x"
* ---- supply current over two steady periods at codes 127 and 64 ----
alterparam c6 = 1
alterparam c5 = 1
alterparam c4 = 1
alterparam c3 = 1
alterparam c2 = 1
alterparam c1 = 1
alterparam c0 = 1
reset
tran 10p 11n
meas tran ia avg i(Vdd) from=8.0n to=10.5n > /dev/null
let x = -ia
set s_i127 = "$&x"
alterparam c5 = 0
alterparam c4 = 0
alterparam c3 = 0
alterparam c2 = 0
alterparam c1 = 0
alterparam c0 = 0
reset
tran 10p 11n
meas tran ia avg i(Vdd) from=8.0n to=10.5n > /dev/null
let x = -ia
set s_i64 = "$&x"
* ---- R9: the code-64 delay with vdd 60 mV higher ----
alterparam dv = 60m
reset
tran 10p 12n
meas tran tir when v(in)=$&vh rise=8 > /dev/null
let tds = tir + $s_d64 - 0.3n
meas tran tor when v(out)=$&vh rise=1 td=$&tds > /dev/null
let x = tor - tir
set s_d64v = "$&x"
setplot const
* ---- figures over the codes ----
let idd_ua = $s_i127 * 1e6
let idd64_ua = $s_i64 * 1e6
let d_delay_dvdd_ps = ($s_d64v - $s_d64) * 1e12
let str = dr[1,127] - dr[0,126]
let stf = df[1,127] - df[0,126]
let a1 = vecmax(str)
let a2 = vecmax(stf)
let step_max_ps = 1e12 * (a1*(a1 ge a2) + a2*(a2 gt a1))
let a1 = vecmin(str)
let a2 = vecmin(stf)
let step_min_ps = 1e12 * (a1*(a1 le a2) + a2*(a2 lt a1))
let monotonic = (vecmin(str) gt 0) * (vecmin(stf) gt 0)
let delay_min_ps = 1e12 * dr[0]
let range_ps = 1e12 * (dr[127] - dr[0])
let dd = (df - dr) - (df[0] - dr[0])
let a1 = vecmax(dd)
let a2 = vecmin(dd)
let dcd_ps = 1e12 * (a1*(a1 ge -a2) + a2*(-a2 gt a1))
let dcd0_ps = 1e12 * (df[0] - dr[0])
let first_ps = 1e12 * vecmax(fd)
echo "delay_min_ps = $&delay_min_ps"
echo "range_ps = $&range_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "monotonic = $&monotonic"
echo "dcd_ps = $&dcd_ps"
echo "dcd0_ps = $&dcd0_ps"
echo "d_delay_dvdd_ps = $&d_delay_dvdd_ps"
echo "idd_ua = $&idd_ua"
echo "idd64_ua = $&idd64_ua"
echo "first_ps = $&first_ps"
.endc

.end
