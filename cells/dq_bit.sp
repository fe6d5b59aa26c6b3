* dq_bit: one DQ bit of COIR, the level above its leaf blocks (not a listed cell; benches .include it).
* pad -> pad_rx -> rx_amp -> dfe (two StrongARM latches on the shared IIR network) -> deser2to8,
* clocked by this bit's deskew of the byte's delayed strobe. Ports and levels: docs/interfaces.md.
* Each bit is taken by the strobe edge sent one UI before it (docs/interfaces.md, "Clocks and framing"):
* the samplers' clk_e (even bits) is deskew's complement output, rising on the delayed strobe's falling
* edge, and clk_o is deskew's true output.
* The 2:8 frames words on this bit's own clocks from the logic's rst (the reset clk_div takes), not from sclk
* (design-review.md, L5): rst is a port here, and sclk no longer reaches the bit.
.subckt dq_bit pad vref ibias clk_in rst odt_en en cal fb_en
+ tau2 tau1 tau0 wt2 wt1 wt0
+ trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0
+ dsk5 dsk4 dsk3 dsk2 dsk1 dsk0
+ q7 q6 q5 q4 q3 q2 q1 q0 wr vdd vss
xpad pad dq odt_en vdd vss pad_rx
xamp dq vref ap an ibias en cal vdd vss rx_amp
xdfe ap an clk_e clk_o fb_en cal de do tau2 tau1 tau0 wt2 wt1 wt0
+ trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0 vdd vss dfe
xdsk clk_in dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 clk_o clk_e vdd vss deskew
xdes de do clk_e clk_o rst q7 q6 q5 q4 q3 q2 q1 q0 wr vdd vss deser2to8
* wire load, doubled until drawn: amplifier to samplers, about 40 um at 0.2 fF/um
Cwap ap vss 16f
Cwan an vss 16f
.ends dq_bit
