* dqs_delay bench: delay at every code with an 800 MHz strobe
* Prints delay_min_ps, range_ps, step_max_ps, step_min_ps, monotonic, dcd_ps, d_delay_dvdd_ps,
* idd_ua (code 127) and idd64_ua (code 64).
* Run: cd ../.. && signoff sim signoff/coir.toml dqsdelay --corner tt   (or make CORNER=ss here)

*---- Include ----------------------------------------------------------------------------------
* signoff supplies the kit models, temperature, .param vdd and the listed cell dqs_delay.

*---- Options ----------------------------------------------------------------------------------
* transient steps: tran 10p lets the step grow to 10 ps between edges (delays within 0.2 ps of 2 ps steps)
.option method=gear maxord=2

*---- Parameters -------------------------------------------------------------------------------
* code bits (0 or 1) and a supply step dv (R9: +60 mV, 5% of nominal)
.param c6=0 c5=0 c4=0 c3=0 c2=0 c1=0 c0=0 dv=0
.param tck=1.25n
.csparam tck={tck} vdd_c={vdd}

*---- Force ------------------------------------------------------------------------------------
Vdd vdd 0 {vdd+dv}
* rx_bias.ibias_dly stand-in: 20 uA sourced into the block's diode, flat (docs/interfaces.md)
Ib 0 ibias dc 20u
Ven en 0 {vdd+dv}
* the gated strobe, as dqs_gate drives it: 800 MHz, 40 ps edges, from 0.5 ns
Vin in 0 pulse(0 {vdd+dv} 0.5n 40p 40p {tck/2-40p} {tck})
Vc6 code6 0 {c6*(vdd+dv)}
Vc5 code5 0 {c5*(vdd+dv)}
Vc4 code4 0 {c4*(vdd+dv)}
Vc3 code3 0 {c3*(vdd+dv)}
Vc2 code2 0 {c2*(vdd+dv)}
Vc1 code1 0 {c1*(vdd+dv)}
Vc0 code0 0 {c0*(vdd+dv)}

*---- DUT --------------------------------------------------------------------------------------
X1 in out code6 code5 code4 code3 code2 code1 code0 ibias en vdd 0 dqs_delay
* load: eight deskew inputs (2.5 fF each), clk_div, and the byte's clock spine (wire load, doubled until drawn)
Cl out 0 60f

*---- Control ----------------------------------------------------------------------------------
.control
*---- Measures ---------------------------------------------------------------------------------
set wr_singlescale
let vh = vdd_c/2
let dl = vector(128) * 0
set s_prev = "0.4n"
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
  tran 10p 7n
  * fourth input rising edge (4.25 ns), after the line has settled from its start; the output edge is
  * the first one after (that input edge + the previous code's delay - 0.4 ns), since the delay passes tCK
  meas tran tir when v(in)=$&vh rise=4 > /dev/null
  let tds = tir + $s_prev - 0.4n
  meas tran tor when v(out)=$&vh rise=1 td=$&tds > /dev/null
  let t1 = tor - tir
  if i eq 127
    meas tran tof when v(out)=$&vh fall=1 td=$&tor > /dev/null
    let t2 = (tof - tor) - tck/2
    set s_dcd = "$&t2"
  end
  set s1 = "$&t1"
  set s_prev = "$&t1"
  set tp = $curplot
  setplot const
  destroy $tp
  let dl[i] = $s1
  let i = i + 1
end
let dcd_ps = $s_dcd * 1e12
* ---- supply current over two periods at codes 127 and 64 ----
alterparam c6 = 1
alterparam c5 = 1
alterparam c4 = 1
alterparam c3 = 1
alterparam c2 = 1
alterparam c1 = 1
alterparam c0 = 1
reset
tran 10p 7n
meas tran ia avg i(vdd) from=3.25n to=5.75n > /dev/null
let x = -ia*1e6
set s_i127 = "$&x"
alterparam c5 = 0
alterparam c4 = 0
alterparam c3 = 0
alterparam c2 = 0
alterparam c1 = 0
alterparam c0 = 0
reset
tran 10p 7n
meas tran ia avg i(vdd) from=3.25n to=5.75n > /dev/null
meas tran tir when v(in)=$&vh rise=4 > /dev/null
let tds = tir + dl[64] - 0.4n
meas tran tor when v(out)=$&vh rise=1 td=$&tds > /dev/null
let x = -ia*1e6
set s_i64 = "$&x"
let x = tor - tir
set s_d64 = "$&x"
* ---- R9: the code-64 delay with vdd 60 mV higher ----
alterparam dv = 60m
reset
tran 10p 7n
meas tran tir when v(in)=$&vh rise=4 > /dev/null
let tds = tir + $s_d64 - 0.4n
meas tran tor when v(out)=$&vh rise=1 td=$&tds > /dev/null
let x = tor - tir
set s_d64v = "$&x"
setplot const
let idd_ua = $s_i127
let idd64_ua = $s_i64
let d_delay_dvdd_ps = ($s_d64v - $s_d64) * 1e12
* ---- figures over the codes ----
let st = dl[1,127] - dl[0,126]
let delay_min_ps = dl[0] * 1e12
let range_ps = (dl[127] - dl[0]) * 1e12
let step_max_ps = vecmax(st) * 1e12
let step_min_ps = vecmin(st) * 1e12
let monotonic = vecmin(st) gt 0
*---- Probe ------------------------------------------------------------------------------------
echo "delay_min_ps = $&delay_min_ps"
echo "range_ps = $&range_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "monotonic = $&monotonic"
echo "dcd_ps = $&dcd_ps"
echo "d_delay_dvdd_ps = $&d_delay_dvdd_ps"
echo "idd_ua = $&idd_ua"
echo "idd64_ua = $&idd64_ua"
.endc
.end
