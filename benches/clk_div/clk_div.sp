* clk_div bench: word alignment on the delayed strobe's falling edges over two bursts, rst pulsed in the gap
* Each burst is the gated, delayed strobe of a read (docs/interfaces.md, "Clocks and framing"): preamble
* r1 f1 r2 f2, data r3 f3 ... (8 tCK for each BL16), postamble r11 f11 (BL16) or r19 f19 (BL32), 800 MHz,
* low before and after. Burst A is one BL16 read (11 rising edges), burst B two back to back (19).
* rst is high at the start, released 3 ns before burst A, and pulsed high for 3 ns in the gap, released
* 2 ns before burst B (in is low then).
* `in` is driven as dqs_delay's output stage drives it in the lane (5/10 um from a 3/6 um stage, on its
* own supply) and carries the lane's clk_out load; sclk carries the lane's 160 fF (the 2:8s no longer take
* sclk: they frame on their own clocks, cells/deser2to8.sp, so the 160 fF now overstate the logic's load).
* Prints:
*   align_ok        1 if sclk rises exactly on f2, f6, f10 of A and f2, f6, f10, f14, f18 of B (8 rises, each
*                   0..600 ps after its falling edge of in), falls on f4, f8 of A and f4, f8, f12, f16 of B,
*                   and is low from rst until f2 of each burst
*   t_sclk_ps       largest delay from a falling edge of in (50%) to the sclk rise it makes (50%)
*   t_sclk_fall_ps  the same for sclk's falls
*   period_ns       sclk period in a burst (5 ns)
*   idd_ua          clk_div's supply current over burst A's preamble and data
* Run: cd ../.. && signoff sim signoff/coir.toml clkdiv --corner tt   (or make CORNER=ss here)

*---- Include ----------------------------------------------------------------------------------
* signoff supplies the kit models, temperature, .param vdd and the cell clk_div.

*---- Options ----------------------------------------------------------------------------------
.option method=gear maxord=2

*---- Parameters -------------------------------------------------------------------------------
* ta, tb: first rising edge (r1) of bursts A and B at the driver's input; na, nb: their rising edges
.param tck=1.25n ed=60p ta=5n na=11 nb=19
.param tb={ta + na*tck + 10n} tstop={tb + nb*tck + 5n}
.param trst={tb - 5n}
.csparam tck={tck} ed={ed} ta={ta} tb={tb} na={na} nb={nb} tstop={tstop} trst={trst} vdd_c={vdd}

*---- Force ------------------------------------------------------------------------------------
Vdd vdd 0 {vdd}
* the strobe driver's own supply, so that idd is clk_div's alone
Vdrv vdrv 0 {vdd}
* the strobe at the driver's input: written edge by edge in .control
Vsp sp 0 pwl(0 0 1 0)
* rst: high at start, low from 2 ns; high again for 3 ns in the gap, low 2 ns before burst B
Vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 {trst} 0 {trst+0.1n} {vdd} {trst+3n} {vdd} {trst+3.1n} 0)

*---- DUT --------------------------------------------------------------------------------------
* in, as in the lane: dqs_delay's output driver (5/10 um) from a 3/6 um stage (its sense se2); its load the
* other seven bits' deskew inputs and the clock spine (190 fF, cells/lane.sp) and this bit's deskew input
* (about 5 fF)
XMa1 sa sp 0 0 sg13_lv_nmos w=3u l=0.13u ng=2
XMa2 sa sp vdrv vdrv sg13_lv_pmos w=6u l=0.13u ng=4
XMd1 in sa 0 0 sg13_lv_nmos w=5u l=0.13u ng=2
XMd2 in sa vdrv vdrv sg13_lv_pmos w=10u l=0.13u ng=5
Ccko in 0 195f
X1 in rst sclk vdd 0 clk_div
* sclk load: the wire and the inputs it reached in the lane (160 fF, cells/lane.sp)
Cl sclk 0 160f

*---- Control ----------------------------------------------------------------------------------
.control
*---- Measures ---------------------------------------------------------------------------------
set wr_singlescale
let vh = vdd_c/2
* ---- the strobe at the driver's input (inverted by the two stages: none), high for tCK/2 ----
let np = 2*2*(na + nb) + 3
* (vector() counts 0, 1, 2, ...: the first point is set here, every other one below)
let pw = vector(2*np)
let pw[0] = 0
let pw[1] = 0
let j = 1
let b = 0
while b lt 2
  if b eq 0
    let ts = ta
    let nr = na
  else
    let ts = tb
    let nr = nb
  end
  let k = 0
  while k lt nr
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
alter @vsp[pwl] = pw
* 5 ps largest step (the first cut's bench stopped at rst's edge in the gap with 2 ps steps and no limit)
tran 2p $&tstop 0 5p
* ---- sclk's rises and falls, counted ----
let s = v(sclk) gt vh
let n = length(s)
let m1 = n - 1
let m2 = n - 2
let up = s[1,$&m1] gt s[0,$&m2]
let dn = s[1,$&m1] lt s[0,$&m2]
let nup = mean(up)*length(up)
let ndn = mean(dn)*length(dn)
let align_ok = 1
* (counts from mean x length carry rounding: compare within 0.5)
if abs(nup - 8) gt 0.5
  let align_ok = 0
end
* falls: f4, f8 of A; the rst pulse in the gap; f4, f8, f12, f16 of B
if abs(ndn - 7) gt 0.5
  let align_ok = 0
end
echo "sclk rises $&nup (8 expected), falls $&ndn (7 expected, one of them rst's)"
* ---- each rise on its falling edge of in: falling edges 2, 6, 10 (A) and 11 + 2, 6, 10, 14, 18 (B) ----
let g = vector(8)
let g[0] = 2
let g[1] = 6
let g[2] = 10
let g[3] = 13
let g[4] = 17
let g[5] = 21
let g[6] = 25
let g[7] = 29
let t_sclk_ps = 0
let j = 0
while j lt 8
  let jj = j + 1
  let gg = g[j]
  meas tran tsr when v(sclk)=$&vh rise=$&jj > /dev/null
  meas tran tif when v(in)=$&vh fall=$&gg > /dev/null
  let d = tsr - tif
  if (d lt 0) or (d gt 0.6n)
    let align_ok = 0
  end
  if d*1e12 gt t_sclk_ps
    let t_sclk_ps = d*1e12
  end
  let j = j + 1
end
* ---- each fall on its falling edge of in: sclk falls 1, 2 (A: f4, f8), 4..7 (B: 11 + 4, 8, 12, 16) ----
let h = vector(6)
let hf = vector(6)
let h[0] = 1
let hf[0] = 4
let h[1] = 2
let hf[1] = 8
let h[2] = 4
let hf[2] = 15
let h[3] = 5
let hf[3] = 19
let h[4] = 6
let hf[4] = 23
let h[5] = 7
let hf[5] = 27
let t_sclk_fall_ps = 0
let j = 0
while j lt 6
  let hh = h[j]
  let gg = hf[j]
  meas tran tsf when v(sclk)=$&vh fall=$&hh > /dev/null
  meas tran tif when v(in)=$&vh fall=$&gg > /dev/null
  let d = tsf - tif
  if (d lt 0) or (d gt 0.6n)
    let align_ok = 0
  end
  if d*1e12 gt t_sclk_fall_ps
    let t_sclk_fall_ps = d*1e12
  end
  let j = j + 1
end
* ---- low after rst until f2: sclk low at each burst's f1 + 300 ps, and rst's fall in the gap ----
let k = 1
while k le 2
  if k eq 1
    let gg = 1
  else
    let gg = 12
  end
  meas tran tf1 when v(in)=$&vh fall=$&gg > /dev/null
  let tq = tf1 + 300p
  meas tran sq find v(sclk) at=$&tq > /dev/null
  if sq gt vh
    let align_ok = 0
  end
  let k = k + 1
end
meas tran tsg when v(sclk)=$&vh fall=3 > /dev/null
if (tsg lt trst) or (tsg gt tb)
  let align_ok = 0
end
meas tran sa when v(sclk)=$&vh rise=1 > /dev/null
meas tran sb when v(sclk)=$&vh rise=2 > /dev/null
let period_ns = (sb - sa)*1e9
let t1 = ta
let t2 = ta + 10*tck
meas tran ia avg i(vdd) from=$&t1 to=$&t2 > /dev/null
let idd_ua = -ia*1e6
*---- Probe ------------------------------------------------------------------------------------
echo "align_ok = $&align_ok"
echo "t_sclk_ps = $&t_sclk_ps"
echo "t_sclk_fall_ps = $&t_sclk_fall_ps"
echo "period_ns = $&period_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
