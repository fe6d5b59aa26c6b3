* deser2to8 stand-in: XSPICE flip-flops. Even bits shift in on clk_o (half a period after their decision),
* odd bits on clk_e. sclk, sampled on clk_o, reads high, high, low, low over a word; the clk_o edge after
* high, high, low takes the word's last bit, and 300 ps after that edge the word is loaded into q and
* wr rises for the rest of clk_o's high phase (R3: no edge after the last bit is needed).
.subckt deser2to8 de do clk_e clk_o sclk q7 q6 q5 q4 q3 q2 q1 q0 wr vdd vss
aadc [de do clk_e clk_o sclk] [dde ddo dce dco dsc] adcs
* even shift register on clk_o: e0 newest
ae0 dde dco null null e0 ne0 dffs
ae1 e0 dco null null e1 ne1 dffs
ae2 e1 dco null null e2 ne2 dffs
ae3 e2 dco null null e3 ne3 dffs
* odd shift register on clk_e
ao0 ddo dce null null o0 no0 dffs
ao1 o0 dce null null o1 no1 dffs
ao2 o1 dce null null o2 no2 dffs
* framing: s1 = sclk at the last clk_o edge, s2 and s3 the ones before; high, high, low arms the next
* edge (the postamble's high sample followed by the preamble's lows is high, low, low and arms nothing)
as1 dsc dco null null s1 ns1 dffs
as2 s1 dco null null s2 ns2 dffs
as3 s2 dco null null s3 ns3 dffs
afa [ns1 s2 s3] fn ands
afi fn dco null null fire nfire dffs
* load: clk_o delayed 300 ps, gated by fire; wr: the same, 300 ps later
adl dco dcod bufl
ald [dcod fire] ld ands
awr ld wrd bufl
aq7 e3 ld null null b7 nb7 dffs
aq6 o2 ld null null b6 nb6 dffs
aq5 e2 ld null null b5 nb5 dffs
aq4 o1 ld null null b4 nb4 dffs
aq3 e1 ld null null b3 nb3 dffs
aq2 o0 ld null null b2 nb2 dffs
aq1 e0 ld null null b1 nb1 dffs
aq0 ddo ld null null b0 nb0 dffs
adac [b7 b6 b5 b4 b3 b2 b1 b0 wrd] [q7 q6 q5 q4 q3 q2 q1 q0 wr] dacs
.model adcs adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model dffs d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=1e-12 fall_delay=1e-12)
.model ands d_and(rise_delay=1e-12 fall_delay=1e-12)
.model bufl d_buffer(rise_delay=300e-12 fall_delay=300e-12)
.model dacs dac_bridge(out_low=0 out_high=1.2 t_rise=40e-12 t_fall=40e-12)
.ends deser2to8
