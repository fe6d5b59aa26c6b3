* lane: one DQ bit of COIR with the byte's strobe path, VREF ladder and bias (not a listed cell).
* Supplies are split so that a bench can meter them: vdd_dq (this bit), vdd_dqs (the strobe path),
* vdd_byte (rx_bias), vddq_ref (the ladder's VDDQ). The other seven bits of the byte are not simulated
* here but load what they share: their deskew inputs on clk_out, their 2:8 inputs on sclk (the bench adds
* their amplifier inputs on vref through the port vref).
.subckt lane dq_pad dqs_t_pad dqs_c_pad vref gate_en rst bl5 bl4 bl3 bl2 bl1 bl0
+ vref5 vref4 vref3 vref2 vref1 vref0 dly6 dly5 dly4 dly3 dly2 dly1 dly0
+ dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 tau2 tau1 tau0 wt2 wt1 wt0
+ trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0
+ odt_en en cal fb_en q7 q6 q5 q4 q3 q2 q1 q0 wr sclk clk_out
+ vdd_dq vdd_dqs vdd_byte vddq_ref vss
xvref vddq_ref vref vref5 vref4 vref3 vref2 vref1 vref0 en vss vref_ladder
xbias ibias_amp ibias_dqs ibias_dly en vdd_byte vss rx_bias
xdqs dqs_t_pad dqs_c_pad ibias_dqs ibias_dly gate_en rst bl5 bl4 bl3 bl2 bl1 bl0
+ dly6 dly5 dly4 dly3 dly2 dly1 dly0 odt_en en clk_out sclk vdd_dqs vss dqs_path
xdq dq_pad vref ibias_amp clk_out rst odt_en en cal fb_en tau2 tau1 tau0 wt2 wt1 wt0
+ trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0
+ dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 q7 q6 q5 q4 q3 q2 q1 q0 wr vdd_dq vss dq_bit
* the other seven bits' deskew inputs (estimated 5 fF each) and the byte-wide clock wire
* (about 300 um at 0.2 fF/um), doubled until drawn
Ccko clk_out vss 190f
* the other seven 2:8 inputs on sclk (estimated 3 fF each) and its wire, doubled until drawn
Cskl sclk vss 160f
.ends lane
