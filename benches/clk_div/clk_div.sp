* clk_div bench: word alignment over two bursts with rst pulsed in the gap between them
* Each burst is the gated, delayed strobe of one BL16 read: two preamble rising edges, eight data rising
* edges, one postamble rising edge (11 in all, docs/interfaces.md), 800 MHz, 40 ps edges; low between.
* rst is high at the start, released 3 ns before the first burst, and pulsed high for 5 ns in the gap.
* Prints align_ok, t_sclk_ps, period_ns, idd_ua.
* Run: cd ../.. && signoff sim signoff/coir.toml clkdiv --corner tt   (or make CORNER=ss here)

*---- Include ----------------------------------------------------------------------------------
* signoff supplies the kit models, temperature, .param vdd and the listed cell clk_div.

*---- Options ----------------------------------------------------------------------------------
.option method=gear maxord=2

*---- Parameters -------------------------------------------------------------------------------
.param tck=1.25n ed=40p t1=5n t2=32n tstop=47n
.csparam tck={tck} ed={ed} t1={t1} t2={t2} tstop={tstop} vdd_c={vdd}

*---- Force ------------------------------------------------------------------------------------
Vdd vdd 0 {vdd}
* the strobe bursts: written edge by edge in .control
Vin in 0 pwl(0 0 1 0)
* rst: high at start, low from 2 ns; high again 22..27 ns, in the gap (asynchronous to the strobe)
Vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 22n 0 22.1n {vdd} 27n {vdd} 27.1n 0)

*---- DUT --------------------------------------------------------------------------------------
X1 in rst sclk vdd 0 clk_div
* load: eight deser2to8 sclk inputs and the FIFO's, plus the wire (wire load, doubled until drawn)
Cl sclk 0 100f

*---- Control ----------------------------------------------------------------------------------
.control
*---- Measures ---------------------------------------------------------------------------------
set wr_singlescale
let vh = vdd_c/2
* ---- two bursts of 11 rising edges, high for tCK/2 ----
let np = 2*2*11*2 + 3
let pw = vector(2*np)
let j = 1
let b = 0
while b lt 2
  if b eq 0
    let ts = t1
  else
    let ts = t2
  end
  let k = 0
  while k lt 11
    let tr = ts + k*tck
    let pw[2*j] = tr - ed/2
    let pw[2*j+1] = 0
    let j = j + 1
    let pw[2*j] = tr + ed/2
    let pw[2*j+1] = vdd_c
    let j = j + 1
    let pw[2*j] = tr + tck/2 - ed/2
    let pw[2*j+1] = vdd_c
    let j = j + 1
    let pw[2*j] = tr + tck/2 + ed/2
    let pw[2*j+1] = 0
    let j = j + 1
    let k = k + 1
  end
  let b = b + 1
end
while j lt np
  let pw[2*j] = tstop + j*1n
  let pw[2*j+1] = 0
  let j = j + 1
end
alter @vin[pwl] = pw
* 5 ps steps: with `tran 2p` ngspice stopped at rst's edge in the gap (timestep too small, vdd#branch)
tran 5p $&tstop
* ---- sclk must rise once for each of the strobe's rising edges 3, 7, 11 of each burst, and never else ----
let s = v(sclk) gt vh
let n = length(s)
let m1 = n - 1
let m2 = n - 2
let up = s[1,$&m1] gt s[0,$&m2]
let nup = mean(up)*length(up)
let align_ok = nup eq 6
let g = vector(6)
let g[0] = 3
let g[1] = 7
let g[2] = 11
let g[3] = 14
let g[4] = 18
let g[5] = 22
let j = 0
while j lt 6
  let jj = j + 1
  let gg = g[j]
  meas tran ts when v(sclk)=$&vh rise=$&jj > /dev/null
  meas tran ti when v(in)=$&vh rise=$&gg > /dev/null
  let d = ts - ti
  if (d lt 0) or (d gt 0.6n)
    let align_ok = 0
  end
  if j eq 0
    let t_sclk_ps = d*1e12
  end
  let j = j + 1
end
meas tran sa when v(sclk)=$&vh rise=1 > /dev/null
meas tran sb when v(sclk)=$&vh rise=2 > /dev/null
let period_ns = (sb - sa)*1e9
let ta = t1
let tb = t1 + 8*tck
meas tran ia avg i(vdd) from=$&ta to=$&tb > /dev/null
let idd_ua = -ia*1e6
*---- Probe ------------------------------------------------------------------------------------
echo "align_ok = $&align_ok"
echo "t_sclk_ps = $&t_sclk_ps"
echo "period_ns = $&period_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
