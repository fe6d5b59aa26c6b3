* deskew bench: delay, step, range, monotonicity, clk_e/clk_o skew, edges and supply current over all 64 codes
* of cells/deskew.sp, at 800 MHz, with the loads the cell drives in the lane: one dfe (both latches' clock
* inputs, the real samplers) and one deser2to8, wired as cells/dq_bit.sp wires them (the lane review's L2).
* Prints (figures, one a line): step_ps range_ps monotonic step_min_ps skew_eo_ps delay_min_ps rise_ps fall_ps
*   dcd_ps idd_ua first_ps
*   step_ps       largest delay step between adjacent codes, rising or falling edge (spec <= 30 at ss)
*   range_ps      code 63 less code 0, rising edge (spec >= 320 at ff)
*   monotonic     1 if every step of both edges is positive
*   step_min_ps   smallest step between adjacent codes, rising or falling edge (the monotonic margin)
*   skew_eo_ps    largest |clk_o crossing - clk_e crossing| over codes and both edges (<= 10)
*   delay_min_ps  clk_in to clk_e at code 0, rising edge
*   rise_ps       slowest 20-80% rising edge of clk_e or clk_o over codes; fall_ps likewise falling
*   dcd_ps        largest |rising - falling delay| over codes (the duty-cycle change the cell adds)
*   idd_ua        largest average supply current over codes (spec: 0.5 mW at tt, so <= 417 uA)
*   first_ps      largest |first rising edge's delay after idle - steady delay| over codes 0, 15, 16, 31, 32,
*                 47, 48 and 63 (the preamble's first edge; the first cut's floating switch plates made it
*                 about 90 ps late)
* How: one transient steps the code every three clock periods, while clk_in is low, through 0..63, and
*   reads each code's delays, edges and current in its third period (the first cut's 64 runs of 7 ns, each
*   from its own operating point, took about 70 min a corner once a dfe and a 2:8 loaded the outputs);
*   then eight short runs, each from its own operating point, give the first edge after idle.
* Run: make (CORNER=tt|ss|ff), from this folder; or signoff sim signoff/coir.toml deskew --corner tt

**** Include
* (signoff supplies the kit's models, the corner, .param vdd and the cells deskew, dfe and deser2to8)

**** Options
.option reltol=1e-4
* no listing of the initial transient solution
.option noinit

**** Parameters
* code bits of the short first-edge runs (c5..c0, set in the loop below; scan = 0 selects them); the scan
* drives k5..k0 instead; vh is the 50% level, v2/v8 the 20%/80% levels
.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0 scan=1
.csparam vh={vdd/2}
.csparam v2={0.2*vdd}
.csparam v8={0.8*vdd}
.csparam vdd_c={vdd}

**** Force
Vdd vdd 0 {vdd}
* clk_in: 800 MHz CMOS strobe with 40 ps (0-100%) edges, as dqs_delay's output might give
Vin clk_in 0 pulse(0 {vdd} 0.5n 40p 40p 585p 1.25n)
* the code: in the scan, k5..k0 step through 0..63 (their PWL points are written in the control section),
* 0.3 ns before each segment's first rising edge, while clk_in is low; in the first-edge runs, c5..c0
Vk5 k5 0 pwl(0 0 1 0)
Vk4 k4 0 pwl(0 0 1 0)
Vk3 k3 0 pwl(0 0 1 0)
Vk2 k2 0 pwl(0 0 1 0)
Vk1 k1 0 pwl(0 0 1 0)
Vk0 k0 0 pwl(0 0 1 0)
B5 code5 0 V = {scan} * v(k5) + {(1-scan)*c5*vdd}
B4 code4 0 V = {scan} * v(k4) + {(1-scan)*c4*vdd}
B3 code3 0 V = {scan} * v(k3) + {(1-scan)*c3*vdd}
B2 code2 0 V = {scan} * v(k2) + {(1-scan)*c2*vdd}
B1 code1 0 V = {scan} * v(k1) + {(1-scan)*c1*vdd}
B0 code0 0 V = {scan} * v(k0) + {(1-scan)*c0*vdd}
* the loads' own supplies, so that idd is the deskew's alone
Vdfe vdfe 0 {vdd}
Vdes vdes 0 {vdd}
* the amplifier's output at the dfe: 0.75 V common mode, +-100 mV, turning every 3.1 ns (not a multiple of
* the strobe period, so both latches decide ones and zeros); its codes: feedback on, tau 4, wt 4, trims 0
Vinp inp 0 PULSE({0.75-0.1} {0.75+0.1} 0.2n 50p 50p 3.05n 6.2n)
Vinn inn 0 PULSE({0.75+0.1} {0.75-0.1} 0.2n 50p 50p 3.05n 6.2n)
Vfb fb_en 0 {vdd}
Vt2 t2 0 {vdd}
Vw2 w2 0 {vdd}

**** DUT
X1 clk_in code5 code4 code3 code2 code1 code0 clk_e clk_o vdd 0 deskew
* loads, as cells/dq_bit.sp wires them: the deskew's complement output clk_o is the samplers' and the 2:8's
* clk_e, its true output clk_e their clk_o. One dfe (the two latches' clock inputs, local clocks and
* bootstraps: the first cut's 50 fF lumps stood for 30 fF of StrongARM clock and 20 fF of 2:8) and one
* deser2to8 running (rst low, de and do held low)
Xdfe inp inn clk_o clk_e fb_en dfe_e dfe_o t2 0 0 w2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdfe 0 dfe
Xdes 0 0 clk_o clk_e 0 q7 q6 q5 q4 q3 q2 q1 q0 wr vdes 0 deser2to8

**** Measures
* in the loop below: the 4th input rising edge (steady state) and the falling edge after it

**** Probe
* nothing saved beyond the default node voltages and the supply current

**** Control
.control
* ---- scan: one transient through all 64 codes, three clock periods each ----
let per = 1.25e-9
let seg = 3 * per
let t0 = 0.5e-9
let tst = t0 + 64 * seg + 0.2e-9
foreach b 0 1 2 3 4 5
  let pw = vector(2 * (2 + 2 * 64))
  let pw[0] = 0
  let pw[1] = 0
  let j = 1
  let code = 0
  while code lt 64
    let lv = vdd_c * (floor(code / 2^$b) - 2 * floor(code / 2^($b + 1)))
    let tc = t0 + code * seg - 0.3e-9
    let pw[2*j] = tc
    let pw[2*j+1] = pw[2*j-1]
    let pw[2*j+2] = tc + 20e-12
    let pw[2*j+3] = lv
    let j = j + 2
    let code = code + 1
  end
  let pw[2*j] = tst + 1e-9
  let pw[2*j+1] = pw[2*j-1]
  alter vk$b pwl = pw
end
* results a code (in the constants plot, which outlives the transient)
let dr = vector(64) * 0
let df = vector(64) * 0
let sk = vector(64) * 0
let rt = vector(64) * 0
let ft = vector(64) * 0
let id = vector(64) * 0
tran 5p $&tst
let i = 0
while i < 64
  * the segment's third rising edge of clk_in and the falling edge after it; each output edge after its input
  let tr0 = t0 + i * seg + 2 * per - 0.1e-9
  meas tran tir when v(clk_in)=$&vh rise=1 td=$&tr0 > /dev/null
  meas tran tif when v(clk_in)=$&vh fall=1 td=$&tir > /dev/null
  meas tran ter when v(clk_e)=$&vh rise=1 td=$&tir > /dev/null
  meas tran tef when v(clk_e)=$&vh fall=1 td=$&tif > /dev/null
  meas tran tof when v(clk_o)=$&vh fall=1 td=$&tir > /dev/null
  meas tran tor when v(clk_o)=$&vh rise=1 td=$&tif > /dev/null
  meas tran er2 when v(clk_e)=$&v2 rise=1 td=$&tir > /dev/null
  meas tran er8 when v(clk_e)=$&v8 rise=1 td=$&tir > /dev/null
  meas tran or2 when v(clk_o)=$&v2 rise=1 td=$&tif > /dev/null
  meas tran or8 when v(clk_o)=$&v8 rise=1 td=$&tif > /dev/null
  meas tran ef8 when v(clk_e)=$&v8 fall=1 td=$&tif > /dev/null
  meas tran ef2 when v(clk_e)=$&v2 fall=1 td=$&tif > /dev/null
  meas tran of8 when v(clk_o)=$&v8 fall=1 td=$&tir > /dev/null
  meas tran of2 when v(clk_o)=$&v2 fall=1 td=$&tir > /dev/null
  * supply current over the segment's third period (the first cut averaged two, the same in steady state)
  let ta = tir + 0.02e-9 - per
  let tb = tir + 0.02e-9
  meas tran iav avg i(Vdd) from=$&ta to=$&tb > /dev/null
  let dr[i] = ter - tir
  let df[i] = tef - tif
  let a1 = abs(tof - ter)
  let a2 = abs(tor - tef)
  let sk[i] = a1*(a1 ge a2) + a2*(a2 gt a1)
  let a1 = er8 - er2
  let a2 = or8 - or2
  let rt[i] = a1*(a1 ge a2) + a2*(a2 gt a1)
  let a1 = ef2 - ef8
  let a2 = of2 - of8
  let ft[i] = a1*(a1 ge a2) + a2*(a2 gt a1)
  let id[i] = -iav
  let i = i + 1
end
set tp = $curplot
setplot const
destroy $tp
* ---- first edge after idle: short runs from each code's operating point ----
compose fcode values 0 15 16 31 32 47 48 63
alterparam scan = 0
let fd = vector(8) * 0
let i = 0
while i < 8
  let cc = fcode[i]
  let b5 = floor(cc/32)
  let b4 = floor(cc/16) - 2*floor(cc/32)
  let b3 = floor(cc/8) - 2*floor(cc/16)
  let b2 = floor(cc/4) - 2*floor(cc/8)
  let b1 = floor(cc/2) - 2*floor(cc/4)
  let b0 = cc - 2*floor(cc/2)
  alterparam c5 = $&b5
  alterparam c4 = $&b4
  alterparam c3 = $&b3
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  reset
  tran 5p 2.2n
  meas tran ti1 when v(clk_in)=$&vh rise=1 > /dev/null
  meas tran te1 when v(clk_e)=$&vh rise=1 > /dev/null
  let t7 = te1 - ti1
  set s7 = "$&t7"
  set tp = $curplot
  setplot const
  destroy $tp
  let fd[i] = abs($s7 - dr[cc])
  let i = i + 1
end
let stepr = dr[1,63] - dr[0,62]
let stepf = df[1,63] - df[0,62]
let a1 = vecmax(stepr)
let a2 = vecmax(stepf)
let step_ps = 1e12 * (a1*(a1 ge a2) + a2*(a2 gt a1))
let monotonic = (vecmin(stepr) gt 0) * (vecmin(stepf) gt 0)
let a1 = vecmin(stepr)
let a2 = vecmin(stepf)
let step_min_ps = 1e12 * (a1*(a1 le a2) + a2*(a2 lt a1))
let range_ps = 1e12 * (dr[63] - dr[0])
let skew_eo_ps = 1e12 * vecmax(sk)
let delay_min_ps = 1e12 * dr[0]
let rise_ps = 1e12 * vecmax(rt)
let fall_ps = 1e12 * vecmax(ft)
let dcd_ps = 1e12 * vecmax(abs(dr - df))
let idd_ua = 1e6 * vecmax(id)
let first_ps = 1e12 * vecmax(fd)
echo "step_ps = $&step_ps"
echo "range_ps = $&range_ps"
echo "monotonic = $&monotonic"
echo "step_min_ps = $&step_min_ps"
echo "skew_eo_ps = $&skew_eo_ps"
echo "delay_min_ps = $&delay_min_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "dcd_ps = $&dcd_ps"
echo "idd_ua = $&idd_ua"
echo "first_ps = $&first_ps"
.endc

.end
