* deser2to8 stand-in: XSPICE flip-flops, with the framing of cells/deser2to8.sp (second cut, on the bit's own
* clocks). Even bits shift in on clk_o (half a period after their decision), odd bits on clk_e. Framing: a
* release flop (rq) is held low by rst and set by the burst's first clk_o rising edge; while rq is low a
* Johnson counter (P, Q, with R, S shifting Q) clocked by clk_e is held at 0100, after it counts 0010 (f1),
* 1001 (f2, b0), 1100, 0110, 0011 (f5, b6), 1001 ... The clk_o edge that takes a word's last bit (b7) comes
* while the state reads 0011: that edge fires the load, 300 ps after it the word goes into q, and wr rises
* 300 ps later for clk_o's high phase (R3: no edge after the last bit is needed). No sample of sclk is taken.
.subckt deser2to8 de do clk_e clk_o rst q7 q6 q5 q4 q3 q2 q1 q0 wr vdd vss
aadc [de do clk_e clk_o rst] [dde ddo dce dco drst] adcs
apu one pullup
* even shift register on clk_o: e0 newest
ae0 dde dco null null e0 ne0 dffs
ae1 e0 dco null null e1 ne1 dffs
ae2 e1 dco null null e2 ne2 dffs
ae3 e2 dco null null e3 ne3 dffs
* odd shift register on clk_e
ao0 ddo dce null null o0 no0 dffs
ao1 o0 dce null null o1 no1 dffs
ao2 o1 dce null null o2 no2 dffs
* framing: release on the first clk_o edge after rst falls; the counter held at 0100 until then
arq one dco null drst rq nrq dffs
acp nq dce null nrq p np dffs
acq p dce nrq null q nq dffs
acr q dce null nrq r nr dffs
acs r dce null nrq s ns dffs
ast [np nq r s] last ands
afi last dco null null fire nfire dffs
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
.model pullup d_pullup(load=1e-15)
.model dffs d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=1e-12 fall_delay=1e-12)
.model ands d_and(rise_delay=1e-12 fall_delay=1e-12)
.model bufl d_buffer(rise_delay=300e-12 fall_delay=300e-12)
.model dacs dac_bridge(out_low=0 out_high=1.2 t_rise=40e-12 t_fall=40e-12)
.ends deser2to8
