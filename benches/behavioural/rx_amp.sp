* rx_amp stand-in: gm 1 mS with a soft limit at 250 mV, 2.5 kohm || 199 fF loads to 0.78 V:
* gain 2.5, pole 320 MHz, output common mode 0.78 V, 0.5 mA from vdd.
.subckt rx_amp dq vref outp outn ibias en cal vdd vss
Rb ibias vss 25k
Vcm cm vss 0.78
Bi vss outp I = 0.5e-3 * 0.25 * tanh((v(dq) - v(vref)) * (1 - (v(cal) > 0.6)) / 0.25)
Bn vss outn I = -0.5e-3 * 0.25 * tanh((v(dq) - v(vref)) * (1 - (v(cal) > 0.6)) / 0.25)
Rp outp cm 2.5k
Rn outn cm 2.5k
Cp outp vss 199f
Cn outn vss 199f
Idd vdd vss 0.5m
Cin dq vss 20f
.ends rx_amp
