* dqs_rx stand-in: a comparator with 30 mV offset toward low while ofs_en, 30 ps output pole, 1 mA.
.subckt dqs_rx inp inn out ofs_en ibias en vdd vss
Rb ibias vss 25k
Bc oi vss V = v(vdd) * (0.5 + 0.5 * tanh((v(inp) - v(inn) - 0.03 * (v(ofs_en) > 0.6)) / 0.005))
Ro oi out 100
Co out vss 0.3p
Idd vdd vss 1m
.ends dqs_rx
