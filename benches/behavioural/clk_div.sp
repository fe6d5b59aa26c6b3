* clk_div stand-in: XSPICE flip-flops. A 2-bit count of the input's rising edges, reset to state 2, so
* the preamble's two rising edges are states 2 and 3 and sclk (= state 0 or 1, registered) rises on the third.
.subckt clk_div in rst sclk vdd vss
aadc [in rst] [din drst] adcd
ast0 nst0 din null drst st0 nst0 dffd
ax [st1 st0] x1 xord
ast1 x1 din drst null st1 nst1 dffd
asc nst1 din null drst sc nsc dffd
adac [sc] [sclk] dacd
.model adcd adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model dffd d_dff(clk_delay=60e-12 set_delay=60e-12 reset_delay=60e-12 rise_delay=1e-12 fall_delay=1e-12)
.model xord d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model dacd dac_bridge(out_low=0 out_high=1.2 t_rise=40e-12 t_fall=40e-12)
.ends clk_div
