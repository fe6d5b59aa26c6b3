rx_bias bench: output currents, supply and temperature coefficients, settling on en, start-up
* ---- Include ----
* signoff supplies the kit models, .temp, .param vdd and vddq, and the cell rx_bias.
* ---- Options ----
.option reltol=1e-4 method=gear
* gear: trapezoidal integration rings in the branch currents of the 0 V sense sources after the en step
* ---- Parameters ----
.param ten=200n
* ---- Force ----
* Each instance has its own supply. Each output runs through a 0 V source into a diode-connected
* sg13_lv_nmos w=2u l=0.5u to vss, the consumer's stand-in (docs/interfaces.md, "Bias currents").
* X0: nominal supply, en = 1 (currents, supply current, temperature sweep)
V0 vdd0 0 {vdd}
* X1: en rises at 200 ns (settling; its operating point gives the currents with en = 0)
V1 vdd1 0 {vdd}
Ven1 en1 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
* X2, X3: vdd -5% and +5%, en = 1
V2 vdd2 0 {0.95*vdd}
V3 vdd3 0 {1.05*vdd}
* X4: supply ramps from 0 to vdd in 100 ns, en = 1 (start-up)
V4 vdd4 0 pwl(0 0 100n {vdd})
* ---- DUT ----
X0 a0 d0 y0 vdd0 vdd0 0 rx_bias
X1 a1 d1 y1 en1 vdd1 0 rx_bias
X2 a2 d2 y2 vdd2 vdd2 0 rx_bias
X3 a3 d3 y3 vdd3 vdd3 0 rx_bias
X4 a4 d4 y4 vdd4 vdd4 0 rx_bias
* consumers
Va0 a0 ka0 0
Vd0 d0 kd0 0
Vy0 y0 ky0 0
XKA0 ka0 ka0 0 0 sg13_lv_nmos w=2u l=0.5u
XKD0 kd0 kd0 0 0 sg13_lv_nmos w=2u l=0.5u
XKY0 ky0 ky0 0 0 sg13_lv_nmos w=2u l=0.5u
Va1 a1 ka1 0
Vd1 d1 kd1 0
Vy1 y1 ky1 0
XKA1 ka1 ka1 0 0 sg13_lv_nmos w=2u l=0.5u
XKD1 kd1 kd1 0 0 sg13_lv_nmos w=2u l=0.5u
XKY1 ky1 ky1 0 0 sg13_lv_nmos w=2u l=0.5u
Vy2 y2 ky2 0
Vy3 y3 ky3 0
XKY2 ky2 ky2 0 0 sg13_lv_nmos w=2u l=0.5u
XKY3 ky3 ky3 0 0 sg13_lv_nmos w=2u l=0.5u
XKA2 a2 a2 0 0 sg13_lv_nmos w=2u l=0.5u
XKD2 d2 d2 0 0 sg13_lv_nmos w=2u l=0.5u
XKA3 a3 a3 0 0 sg13_lv_nmos w=2u l=0.5u
XKD3 d3 d3 0 0 sg13_lv_nmos w=2u l=0.5u
Va4 a4 ka4 0
XKA4 ka4 ka4 0 0 sg13_lv_nmos w=2u l=0.5u
XKD4 d4 d4 0 0 sg13_lv_nmos w=2u l=0.5u
XKY4 y4 y4 0 0 sg13_lv_nmos w=2u l=0.5u
* ---- Measures, Probe, Control ----
.control
op
let ia = i(va0)*1e6
let id = i(vd0)*1e6
let iy = i(vy0)*1e6
let ivdd = -i(v0)*1e6
let iylo = i(vy2)*1e6
let iyhi = i(vy3)*1e6
let ioff = abs(i(va1))
if abs(i(vd1)) > ioff
  let ioff = abs(i(vd1))
end
if abs(i(vy1)) > ioff
  let ioff = abs(i(vy1))
end
* outputs off: every output below 1 nA while en = 0
let offok = 0
if ioff < 1e-9
  let offok = 1
end
let ivdd_off = -i(v1)*1e6
* supply coefficient of ibias_dly, %/% (1 is a current in proportion to vdd)
let sc = (iyhi-iylo)/iy/0.1
echo "i_amp_ua = $&ia"
echo "i_dqs_ua = $&id"
echo "i_dly_ua = $&iy"
echo "i_vdd_ua = $&ivdd"
echo "i_dly_lo_ua = $&iylo"
echo "i_dly_hi_ua = $&iyhi"
echo "i_dly_sc_pct_per_pct = $&sc"
echo "outputs_off = $&offok"
echo "i_vdd_off_ua = $&ivdd_off"
* en step at 200 ns: each output within 1% of its final value
tran 20p 400n 0 0.5n
let f1 = i(va1)[length(i(va1))-1]
let ea = abs(i(va1)-f1) - 0.01*abs(f1)
let f2 = i(vd1)[length(i(vd1))-1]
let ed = abs(i(vd1)-f2) - 0.01*abs(f2)
let f3 = i(vy1)[length(i(vy1))-1]
let ey = abs(i(vy1)-f3) - 0.01*abs(f3)
meas tran ta when ea=0 fall=last > /dev/null
meas tran td when ed=0 fall=last > /dev/null
meas tran ty when ey=0 fall=last > /dev/null
let ts = ta
if td > ts
  let ts = td
end
if ty > ts
  let ts = ty
end
let settle = (ts-200.05n)*1e9
echo "settle_ns = $&settle"
* start-up from a supply ramp: ibias_amp 300 ns after the ramp ends
let ist = i(va4)[length(i(va4))-1]*1e6
echo "i_start_ua = $&ist"
* temperature coefficients over -40..105 C, against 25 C
dc temp -40 105 72.5
let ty0 = i(vy0)
let ta0 = i(va0)
let tcy = (ty0[2]-ty0[0])/ty0[1]/145*1e6
let tca = (ta0[2]-ta0[0])/ta0[1]/145*1e6
echo "i_dly_tc_ppm_per_k = $&tcy"
echo "i_amp_tc_ppm_per_k = $&tca"
.endc
.end
