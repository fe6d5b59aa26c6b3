vref_ladder bench: range, step, monotonicity, ratio error, VDDQ current, kick from eight amplifiers, settling
* ---- Include ----
* signoff supplies the kit models, .temp, .param vdd and vddq, and the cells vref_ladder and rx_amp.
* ---- Options ----
.option reltol=1e-4
* ---- Parameters ----
* kick test: VREF at code 25 (0.179 V at VDDQ = 0.6 V), the middle of a 0..0.36 V DQ swing
.param vdq_hi=0.36 tedge=120p
* ---- Force ----
Vdd vdd 0 {vdd}
Vq1 vddq1 0 {vddq}
Vq2 vddq2 0 {vddq}
Vq3 vddq3 0 {vddq}
Ven en 0 {vdd}
* XL: the measured ladder; its code bits are set by the control loop (alter), then left at code 25
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
* eight DQ inputs switching together: 0 -> 0.36 V at 10 ns, back at 60 ns (one source, eight amplifiers)
Vdq dq 0 pwl(0 0 10n 0 {10n+tedge} {vdq_hi} 60n {vdq_hi} {60n+tedge} 0)
Vbb vbb 0 {vdd}
Voff off 0 0
* XL2: a second ladder for settling, code 0 -> 63 at 200 ns (all six bits rise together)
Vfs fs 0 pwl(0 0 200n 0 200.1n {vdd})
* XL4: a third, code 0 -> 60 at 200 ns (code5..2 rise): the fine string's middle node, its slowest tap
Vz z 0 0
* ---- DUT ----
XL vddq1 vref c5 c4 c3 c2 c1 c0 en 0 vref_ladder
XA1 dq vref ap1 an1 ib1 en off vdd 0 rx_amp
XA2 dq vref ap2 an2 ib2 en off vdd 0 rx_amp
XA3 dq vref ap3 an3 ib3 en off vdd 0 rx_amp
XA4 dq vref ap4 an4 ib4 en off vdd 0 rx_amp
XA5 dq vref ap5 an5 ib5 en off vdd 0 rx_amp
XA6 dq vref ap6 an6 ib6 en off vdd 0 rx_amp
XA7 dq vref ap7 an7 ib7 en off vdd 0 rx_amp
XA8 dq vref ap8 an8 ib8 en off vdd 0 rx_amp
* each amplifier's 20 uA bias (rx_bias stand-in) and its 20 fF latch loads
Ib1 vbb ib1 20u
Ib2 vbb ib2 20u
Ib3 vbb ib3 20u
Ib4 vbb ib4 20u
Ib5 vbb ib5 20u
Ib6 vbb ib6 20u
Ib7 vbb ib7 20u
Ib8 vbb ib8 20u
Cp1 ap1 0 20f
Cn1 an1 0 20f
Cp2 ap2 0 20f
Cn2 an2 0 20f
Cp3 ap3 0 20f
Cn3 an3 0 20f
Cp4 ap4 0 20f
Cn4 an4 0 20f
Cp5 ap5 0 20f
Cn5 an5 0 20f
Cp6 ap6 0 20f
Cn6 an6 0 20f
Cp7 ap7 0 20f
Cn7 an7 0 20f
Cp8 ap8 0 20f
Cn8 an8 0 20f
XL2 vddq2 vref2 fs fs fs fs fs fs en 0 vref_ladder
XL4 vddq2 vref4 fs fs fs fs z z en 0 vref_ladder
* XL3: en = 0 (its code pins on en, so code 0), for the string's current while disabled
XL3 vddq3 vref3 en en en en en en 0 0 vref_ladder
* ---- Measures, Probe, Control ----
.control
op
let vdv = v(vdd)
set vdv = "$&vdv"
let vq = v(vddq1)
set vq = "$&vq"
* every code, by operating point: range, largest and smallest step, monotonicity, and the error against
* the ratio vddq (31.5 + code) / 189 that the ladder is drawn to
set prev = 0
set smax = 0
set smin = 1e3
set mono = 1
set emax = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let b0 = ($k - 2*floor($k/2))*$vdv
  let b1 = (floor($k/2) - 2*floor($k/4))*$vdv
  let b2 = (floor($k/4) - 2*floor($k/8))*$vdv
  let b3 = (floor($k/8) - 2*floor($k/16))*$vdv
  let b4 = (floor($k/16) - 2*floor($k/32))*$vdv
  let b5 = floor($k/32)*$vdv
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  alter vc5 dc = $&b5
  op
  let vv = v(vref)*1e3
  let err = vv - $vq*(31.5 + $k)/189*1e3
  let ae = abs(err)
  if ae > $emax
    set emax = "$&ae"
  end
  if $k = 0
    let vlo = vv
    echo "vref_lo_mv = $&vlo"
    echo "vref_lo_err_mv = $&err"
  else
    let d = vv - $prev
    if d > $smax
      set smax = "$&d"
    end
    if d < $smin
      set smin = "$&d"
    end
    if d <= 0
      set mono = 0
    end
  end
  if $k = 60
    let vt = v(vref)
    set vt60 = "$&vt"
  end
  if $k = 63
    let vt = v(vref)
    set vt63 = "$&vt"
    echo "vref_hi_mv = $&vv"
    echo "vref_hi_err_mv = $&err"
  end
  set prev = "$&vv"
end
echo "step_max_mv = $smax"
echo "step_min_mv = $smin"
echo "ratio_err_mv = $emax"
echo "monotonic = $mono"
* code 25 for the kick; the ladder's VDDQ current there
let b0 = $vdv
let b3 = $vdv
let b4 = $vdv
alter vc0 dc = $&b0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = $&b3
alter vc4 dc = $&b4
alter vc5 dc = 0
op
let iq = -i(vq1)*1e6
echo "i_vddq_ua = $&iq"
let iqoff = -i(vq3)*1e9
echo "i_vddq_off_na = $&iqoff"
* kick: the largest excursion of vref from its value before the edge, through both edges
tran 5p 3u 0 1n
meas tran v0 find v(vref) at=9.9n > /dev/null
meas tran vmax max v(vref) from=10n to=190n > /dev/null
meas tran vmin min v(vref) from=10n to=190n > /dev/null
let kup = abs(vmax-v0)
let kdn = abs(v0-vmin)
let kick = kup
if kdn > kup
  let kick = kdn
end
let kick = kick*1e3
echo "kick_mv = $&kick"
* settling of a full-scale code step (0 -> 63) to within half a step (vddq / 378, 1.6 mV at VDDQ = 0.6 V)
* of the code's operating point from the sweep above
let serr = abs(v(vref2)-$vt63) - $vq/189/2
meas tran tset when serr=0 fall=last > /dev/null
let settle = (tset-200n)*1e9
echo "settle_ns = $&settle"
* the same for code 0 -> 60, where the fine string's source resistance is largest
let serr4 = abs(v(vref4)-$vt60) - $vq/189/2
meas tran tset4 when serr4=0 fall=last > /dev/null
let settle4 = (tset4-200n)*1e9
echo "settle_mid_ns = $&settle4"
.endc
.end
