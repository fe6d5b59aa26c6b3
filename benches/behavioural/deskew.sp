* deskew stand-in: an ideal delay of beh_dsk_td (the lane script sets it from the code); clk_o = not clk_e.
.subckt deskew clk_in code5 code4 code3 code2 code1 code0 clk_e clk_o vdd vss
Bin a vss V = v(clk_in)
T1 a vss b vss z0=50 td={beh_dsk_td}
Rt b vss 50
Be ei vss V = v(vdd) * (0.5 + 0.5 * tanh((v(b) - v(vdd) / 2) / 0.03))
Bo oi vss V = v(vdd) * (0.5 - 0.5 * tanh((v(b) - v(vdd) / 2) / 0.03))
Re ei clk_e 100
Ro oi clk_o 100
Ce clk_e vss 0.2p
Co clk_o vss 0.2p
Idd vdd vss 0.3m
.ends deskew
