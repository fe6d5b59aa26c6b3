* dqs_gate stand-in: XSPICE logic. Opens on gate_en rising (the stimulus raises it while the strobe is
* low), counts the strobe's falling edges in a 5-bit ripple counter, closes after 3 + 8 (bl + 1) of them;
* ofs_en stays 1 until the first rising edge has passed. The stand-in knows bl = 0 and 1 only (11 and 19
* falling edges), which is all the lane's stimulus uses.
.subckt dqs_gate strobe_in gate_en strobe_out ofs_en bl5 bl4 bl3 bl2 bl1 bl0 vdd vss
aadc [strobe_in gate_en bl0] [ds dg dbl0] adcg
* open: set by gate_en rising, cleared by done
aopen one dg null done open nopen dffg
aone one oneg
* seen: the first rising edge of the strobe since opening
aseen one ds null nopen seen nseen dffg
* counter of falling edges, held at 0 while closed
ac0 one nds null nopen c0 nc0 tffg
ac1 one nc0 null nopen c1 nc1 tffg
ac2 one nc1 null nopen c2 nc2 tffg
ac3 one nc2 null nopen c3 nc3 tffg
ac4 one nc3 null nopen c4 nc4 tffg
ainv ds nds invg
* 11 = 01011, 19 = 10011
ad11 [nc4 c3 nc2 c1 c0 ndbl0] d11 andg
ad19 [c4 nc3 nc2 c1 c0 dbl0] d19 andg
ainb dbl0 ndbl0 invg
ado [d11 d19] done org
aso [ds open] so andg
aofs [open seen] nofs nandg
adac [so nofs] [strobe_out ofs_en] dacg
.model adcg adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model dffg d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12)
.model tffg d_tff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)
.model oneg d_pullup(load=0)
.model invg d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model andg d_and(rise_delay=10e-12 fall_delay=10e-12)
.model org d_or(rise_delay=1e-12 fall_delay=1e-12)
.model nandg d_nand(rise_delay=1e-12 fall_delay=1e-12)
.model dacg dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.ends dqs_gate
