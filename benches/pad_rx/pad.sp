pad_rx bench: ODT resistance, pad capacitance, leakage with ODT off
* ---- Include ----
* signoff supplies the kit models, .temp, .param vdd and vddq, and the cell pad_rx.
* ---- Options ----
.option reltol=1e-4
* ---- Parameters ----
.param vpad=0.18
* ---- Force ----
* instance 1: ODT on, pad held at 0.18 V (mid DQ), ac 1 V for the admittance
Vdd vdd 0 {vdd}
Von odt1 0 {vdd}
Vp1 pad1 0 {vpad} ac 1
* instance 2: ODT off, pad held at vddq (the highest level a driver puts on the pin), for leakage
Voff odt2 0 0
Vp2 pad2 0 {vddq}
* ---- DUT ----
X1 pad1 out1 odt1 vdd 0 pad_rx
X2 pad2 out2 odt2 vdd 0 pad_rx
* out is left open: the 200 fF is the pad cell's own; rx_amp adds its input behind XRS.
* ---- Measures / Probe / Control ----
.control
op
let leak = -i(vp2)*1e6
echo "leak_ua = $&leak"
ac lin 3 1e6 800e6
let y = -i(vp1)
let r = 1/real(y[0])
let c = imag(y[2])/(2*pi*800e6)*1e15
echo "r_odt_ohm = $&r"
echo "c_pad_ff = $&c"
.endc
.end
