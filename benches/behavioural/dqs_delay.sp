* dqs_delay stand-in: an ideal delay of beh_dly_td (the lane script sets it from the code), regenerated.
.subckt dqs_delay in out code6 code5 code4 code3 code2 code1 code0 ibias en vdd vss
Rb ibias vss 25k
Bin a vss V = v(in)
T1 a vss b vss z0=50 td={beh_dly_td}
Rt b vss 50
Bo oi vss V = v(vdd) * (0.5 + 0.5 * tanh((v(b) - v(vdd) / 2) / 0.03))
Ro oi out 100
Co out vss 0.2p
Idd vdd vss 0.3m
.ends dqs_delay
