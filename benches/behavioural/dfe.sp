* dfe stand-in: two ideal samplers (XSPICE flip-flops on a comparator) against v_F = vfp - vfn of an ideal
* two-leg network; 100 ps after each clock edge the decision injects w C_F onto vfp (a 1) or vfn (a 0):
* v_F[n] = rho v_F[n-1] + w d[n-1]. tau = 300 ps x 1.17^tau code, w = 15 mV x wt code, C_F = 400 fF.
.subckt dfe inp inn clk_e clk_o fb_en cal de do tau2 tau1 tau0 wt2 wt1 wt0
+ trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0 vdd vss
Bt nt vss V = 4*(v(tau2)>0.6) + 2*(v(tau1)>0.6) + (v(tau0)>0.6)
Bw nw vss V = (4*(v(wt2)>0.6) + 2*(v(wt1)>0.6) + (v(wt0)>0.6)) * (v(fb_en)>0.6)
Cfp vfp vss 400f
Cfn vfn vss 400f
Brp vfp vss I = v(vfp) * 400e-15 / (300e-12 * pow(1.17, v(nt)))
Brn vfn vss I = v(vfn) * 400e-15 / (300e-12 * pow(1.17, v(nt)))
Bc cmp vss V = v(vdd) * (0.5 + 0.5 * tanh(((v(inp) - v(inn)) - (v(vfp) - v(vfn))) / 0.001))
aadc [cmp clk_e clk_o] [dcmp dclke dclko] adcb
adffe dcmp dclke null null dqe null dffb
adffo dcmp dclko null null dqo null dffb
* dump windows: 50 ps, from 100 ps after each clock's rising edge
adle dclke dcle bufb
adlo dclko dclo bufb
adle2 dclke dcle2 bufc
adlo2 dclko dclo2 bufc
awe [dcle dcle2] we andw
awo [dclo dclo2] wo andw
adac [dqe dqo we wo] [de do ce cd] dacb
.model adcb adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model dffb d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=1e-12 fall_delay=1e-12)
.model bufb d_buffer(rise_delay=100e-12 fall_delay=100e-12)
.model bufc d_inverter(rise_delay=150e-12 fall_delay=150e-12)
.model andw d_and(rise_delay=1e-12 fall_delay=1e-12)
.model dacb dac_bridge(out_low=0 out_high=1.2 t_rise=10e-12 t_fall=10e-12)
* charge per decision: w C_F, delivered as a current over the 50 ps window (ce, cd: 0..1.2 V)
Bdpe vss vfp I = 15e-3 * v(nw) * 400e-15 / 50e-12 * v(ce) / 1.2 * (v(de) > 0.6)
Bdne vss vfn I = 15e-3 * v(nw) * 400e-15 / 50e-12 * v(ce) / 1.2 * (v(de) < 0.6)
Bdpo vss vfp I = 15e-3 * v(nw) * 400e-15 / 50e-12 * v(cd) / 1.2 * (v(do) > 0.6)
Bdno vss vfn I = 15e-3 * v(nw) * 400e-15 / 50e-12 * v(cd) / 1.2 * (v(do) < 0.6)
Idd vdd vss 0.2m
.ends dfe
