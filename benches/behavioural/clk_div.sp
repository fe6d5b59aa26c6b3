* clk_div stand-in: XSPICE flip-flops. A 2-bit count of the input's falling edges, reset to state 3, so
* the preamble's first falling edge enters state 0 and sclk (= state 0 or 1, registered) rises on the second
* falling edge of the burst (docs/interfaces.md, "Clocks and framing").
.subckt clk_div in rst sclk vdd vss
aadc [in rst] [din drst] adcd
ainv din dinb invd
ast0 nst0 dinb drst null st0 nst0 dffd
ax [st1 st0] x1 xord
ast1 x1 dinb drst null st1 nst1 dffd
asc nst1 dinb null drst sc nsc dffd
adac [sc] [sclk] dacd
.model adcd adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model dffd d_dff(clk_delay=60e-12 set_delay=60e-12 reset_delay=60e-12 rise_delay=1e-12 fall_delay=1e-12)
.model xord d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model invd d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model dacd dac_bridge(out_low=0 out_high=1.2 t_rise=40e-12 t_fall=40e-12)
.ends clk_div
