* deskew bench: delay, step, range, monotonicity, clk_e/clk_o skew, edges and supply current over all 64 codes
* of cells/deskew.sp, at 800 MHz, with the loads the cell drives in the lane.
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
*   first_ps      largest |first rising edge's delay after idle - steady delay| over codes (the preamble's
*                 first edge; the first cut's floating switch plates made it about 90 ps late)
* Run: make (CORNER=tt|ss|ff), from this folder; or signoff sim signoff/coir.toml deskew --corner tt

**** Include
* (signoff supplies the kit's models, the corner, .param vdd and cells/deskew.sp)

**** Options
.option reltol=1e-4
* no listing of the initial transient solution
.option noinit
* straight to gmin stepping for each code's operating point (the direct Newton iteration fails at every code)
.option noopiter

**** Parameters
* code bits, set by the loop below; vh is the 50% level, v2/v8 the 20%/80% levels
.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0
.csparam vh={vdd/2}
.csparam v2={0.2*vdd}
.csparam v8={0.8*vdd}
.csparam vv={vdd}

**** Force
Vdd vdd 0 {vdd}
* clk_in: 800 MHz CMOS strobe with 40 ps (0-100%) edges, as dqs_delay's output might give
Vin clk_in 0 pulse(0 {vdd} 0.5n 40p 40p 585p 1.25n)
V5 code5 0 {c5*vdd}
V4 code4 0 {c4*vdd}
V3 code3 0 {c3*vdd}
V2 code2 0 {c2*vdd}
V1 code1 0 {c1*vdd}
V0 code0 0 {c0*vdd}

**** DUT
X1 clk_in code5 code4 code3 code2 code1 code0 clk_e clk_o vdd 0 deskew
* loads: one StrongARM's clock transistors (30 fF estimate) and the deserialiser (20 fF estimate) on each
Cle clk_e 0 50f
Clo clk_o 0 50f

**** Measures
* in the loop below: the 4th input rising edge (steady state) and the falling edge after it

**** Probe
* nothing saved beyond the default node voltages and the supply current

**** Control
.control
let dr = vector(64) * 0
let df = vector(64) * 0
let sk = vector(64) * 0
let rt = vector(64) * 0
let ft = vector(64) * 0
let id = vector(64) * 0
let fd = vector(64) * 0
let i = 0
while i < 64
  let b5 = floor(i/32)
  let b4 = floor(i/16) - 2*floor(i/32)
  let b3 = floor(i/8) - 2*floor(i/16)
  let b2 = floor(i/4) - 2*floor(i/8)
  let b1 = floor(i/2) - 2*floor(i/4)
  let b0 = i - 2*floor(i/2)
  * the code set on the sources themselves: no reset, so the deck is not parsed again for each code
  * (0.5 s of CPU a code at tt)
  alter V5 dc = b5*vv
  alter V4 dc = b4*vv
  alter V3 dc = b3*vv
  alter V2 dc = b2*vv
  alter V1 dc = b1*vv
  alter V0 dc = b0*vv
  * 6.5 ns: the last measure is clk_e's 4th falling edge at 20 %, about 5.95 ns at ss for code 63 (clk_in's
  * 4th fall at 4.9 ns, about 1.0 ns of delay); the steps up to it are the same as a longer run's
  tran 5p 6.5n
  meas tran tir when v(clk_in)=$&vh rise=4 > /dev/null
  meas tran tif when v(clk_in)=$&vh fall=4 > /dev/null
  meas tran ter when v(clk_e)=$&vh rise=4 > /dev/null
  meas tran tef when v(clk_e)=$&vh fall=4 > /dev/null
  meas tran tof when v(clk_o)=$&vh fall=4 > /dev/null
  meas tran tor when v(clk_o)=$&vh rise=4 > /dev/null
  meas tran er2 when v(clk_e)=$&v2 rise=4 > /dev/null
  meas tran er8 when v(clk_e)=$&v8 rise=4 > /dev/null
  meas tran or2 when v(clk_o)=$&v2 rise=4 > /dev/null
  meas tran or8 when v(clk_o)=$&v8 rise=4 > /dev/null
  meas tran ef8 when v(clk_e)=$&v8 fall=4 > /dev/null
  meas tran ef2 when v(clk_e)=$&v2 fall=4 > /dev/null
  meas tran of8 when v(clk_o)=$&v8 fall=4 > /dev/null
  meas tran of2 when v(clk_o)=$&v2 fall=4 > /dev/null
  meas tran iav avg i(Vdd) from=3.02n to=5.52n > /dev/null
  meas tran ti1 when v(clk_in)=$&vh rise=1 > /dev/null
  meas tran te1 when v(clk_e)=$&vh rise=1 > /dev/null
  let t1 = ter - tir
  let t2 = tef - tif
  let a1 = abs(tof - ter)
  let a2 = abs(tor - tef)
  let t3 = a1*(a1 ge a2) + a2*(a2 gt a1)
  let a1 = er8 - er2
  let a2 = or8 - or2
  let t4 = a1*(a1 ge a2) + a2*(a2 gt a1)
  let a1 = ef2 - ef8
  let a2 = of2 - of8
  let t5 = a1*(a1 ge a2) + a2*(a2 gt a1)
  let t6 = -iav
  let t7 = abs((te1 - ti1) - t1)
  set s1 = "$&t1"
  set s2 = "$&t2"
  set s3 = "$&t3"
  set s4 = "$&t4"
  set s5 = "$&t5"
  set s6 = "$&t6"
  set s7 = "$&t7"
  set tp = $curplot
  setplot const
  destroy $tp
  let dr[i] = $s1
  let df[i] = $s2
  let sk[i] = $s3
  let rt[i] = $s4
  let ft[i] = $s5
  let id[i] = $s6
  let fd[i] = $s7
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
