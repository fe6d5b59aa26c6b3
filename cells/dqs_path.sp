* dqs_path: the byte's strobe path, the level above its leaf blocks (not a listed cell; benches .include it).
* DQS_t/DQS_c pads -> dqs_rx -> dqs_gate -> dqs_delay -> clk_out (to the eight bits' deskew) and clk_div.
.subckt dqs_path pad_t pad_c ibias_dqs ibias_dly gate_en rst bl5 bl4 bl3 bl2 bl1 bl0
+ dly6 dly5 dly4 dly3 dly2 dly1 dly0 odt_en en clk_out sclk vdd vss
xpadt pad_t st odt_en vdd vss pad_rx
xpadc pad_c sc odt_en vdd vss pad_rx
xrx st sc strobe ofs_en ibias_dqs en vdd vss dqs_rx
xgate strobe gate_en gated ofs_en bl5 bl4 bl3 bl2 bl1 bl0 vdd vss dqs_gate
xdly gated clk_out dly6 dly5 dly4 dly3 dly2 dly1 dly0 ibias_dly en vdd vss dqs_delay
xdiv clk_out rst sclk vdd vss clk_div
.ends dqs_path
