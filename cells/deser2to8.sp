* deser2to8: one DQ bit's 2:8 deserialiser of COIR, on the bit's own clocks (clk_e, clk_o from deskew).
*
* de is the clk_e latch's NRZ decision (even bits), do the clk_o latch's (odd bits). A word is the 8 bits
* taken from the clk_e edge of the burst's second falling strobe edge (f2, b0, sent first) and every fourth
* clk_e edge after it, to the clk_o edge three strobe periods later (b7). Out: q7 = b0 ... q0 = b7, held
* for 5 ns; wr, one pulse a word. rst (asynchronous, active high, the logic's reset that clk_div takes too)
* is high in the gap between bursts and is released in the gap, while the clocks are still.
*
* How it works, and how its two banks are used:
* - Framing, in the bit's own clock domain (design-review.md, L5): a two-flop Johnson counter (P, Q) with two
*   more flops (R, S) shifting Q, all clocked about 160 ps after each clk_e rising edge (cf), counts this
*   bit's own clk_e edges from the burst's first. rst holds a release flop's output rq low, and rq holds
*   the counter at P,Q,R,S = 0100; the burst's first clk_o rising edge (the strobe's r1) clocks rq to 1, so
*   the counter leaves 0100 on f1 (the preamble's first falling edge) for 0010, and reads 1001, 1100, 0110,
*   0011 after the edges taking b0, b2, b4, b6 (f2, f3, f4, f5), and so on every four edges. Neither 0100
*   nor 0010 is a word's state, so the preamble loads nothing. Framing is thus fixed per burst and is the
*   same at every deskew code and corner: no sample of sclk is taken. (The first cut sampled sclk, made
*   from the strobe before deskew, on cf: its window was what the deskew's range left of the strobe period,
*   and it closed at ss with clk_div's first cut; docs/design-notes.md, "deser2to8: framing sampled sclk,
*   so its window was what the deskew range left".)
* - Bank 1, capture (written in place): each capture flop is written once a word, at its own bit's position,
*   by clk_o gated with the state. The gate pulse G1 (clk_o high while the state reads 1001) takes b0 from de
*   on its rising edge and b1 from do on its falling edge (= the next clk_e edge); G3 and G5 likewise take
*   b2,b3 and b4,b5; G7 (clk_o high while the state reads 0011) takes b6 from de. The state changes only
*   while clk_o is low, so each gate pulse is whole. Every capture flop then holds its bit for 5 ns, until
*   its position comes round again; de and do are sampled about 560 ps from their last possible change on
*   both sides.
* - Bank 2, output (written at once): the q flops are clocked by G7 delayed (ld, about 760 ps after the
*   clk_o edge that took b7, at tt): by then do holds b7 (valid 250 ps after that edge at the latest), and
*   no capture flop has changed. No edge after the word's last bit is needed (R3). q holds until the next
*   word's load, 5 ns later.
* - wr is ld delayed by about 420 ps: it rises about 240 ps after q has settled, is as wide as clk_o's high
*   phase (about 650 ps), and falls about 4 ns before q next changes.
* - Release: rq rises about 200 ps (tt) after the first clk_o edge and the counter's first clock comes half a
*   strobe period plus cf's delay after that edge, so the release has about 550 ps at tt (printed by the
*   bench as release_ns). rst may rise again as soon as the last word's gate pulse G7 has risen: the load
*   and wr run from G7 alone; while rst is high the postamble's edges move nothing.
*
* Designed to: words loaded on the bit's own clocks, framed alike at every deskew code and corner, the last
* word with no edge after the postamble; q stable for >= 4 ns of each 5 ns sclk period; wr >= 300 ps wide,
* rising after q has settled and falling >= 1 ns before q changes; <= 0.2 mW at tt (1.6 Gb/s).
* Bench: benches/deser2to8/deser.sp (the real deskew, dfe and clk_div around it) prints frame_ok_d0,
* frame_ok_d63, misframed_d0, misframed_d63, words_ok, last_word_ok, q_stable_min_ns, q_change_early_ns,
* q_change_late_ns, wr_margin_ns, release_ns and more. `signoff sim signoff/coir.toml deser --corner C`,
* 2026-12-20, tt / ss / ff: frame_ok_d0 and _d63 1 / 1 / 1, misframed 0, last_word_ok 1 / 1 / 1,
* q_stable_min_ns 4.45 / 4.22 / 4.61, wr_margin_ns 4.05 / 3.88 / 4.15, wr_setup_ns 0.24 / 0.37 / 0.16,
* release_ns 0.56 / 0.54 / 0.59, idd_ua 126 / 116 / 140 (0.15 mW at tt).
*
* Helper cells below are private to this block (prefix deser2to8_).

* static master-slave D flip-flop, rising edge; transmission gates with clocked feedback, a local clock
* inverter; devices near minimum: de and do have about 560 ps of setup and hold at the capture flops, the
* q flops 300 ps or more, and the framing flops 100 ps or more (printed by the bench as frame_margin_ns)
.subckt deser2to8_dff d ck q qb vdd vss
* local inverted clock (0.3/0.6: drives four gate pairs)
XMcn ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMcp ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* master input gate, open while ck is low (0.3/0.3)
XMt1n d ckb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt1p d ck m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* master inverter (0.3/0.6) and its weak feedback (minimum) through a gate open while ck is high
XMm1n mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMm1p mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMm2n mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMm2p mf mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMt2n mf ck m vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt2p mf ckb m vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* slave input gate, open while ck is high (0.3/0.3)
XMt3n mb ck s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt3p mb ckb s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* slave output inverter (0.3/0.6) and weak feedback through a gate open while ck is low
XMs1n q s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMs1p q s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMs2n sf q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMs2p sf q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMt4n sf ckb s vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt4p sf ck s vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* complement output (minimum, drives one decode gate input)
XMqn qb q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqp qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends deser2to8_dff

* the framing flops: the same master-slave flop with an asynchronous reset (r = 1, rb = 0: q = 0) that acts
* on master and slave, whichever the clock's level (in the lane clk_e rests high in the gap, so cf does and
* the slaves are open then). The master's output stage is a NAND with rb, the slave's a NOR with r, so the
* forced state is the one each stage stores and nothing moves on release. NAND: series NMOS 0.6 um (two in
* series pull down like the 0.3 um inverter), PMOS 0.3 um; NOR: series PMOS 1.2 um, NMOS 0.3 um
.subckt deser2to8_dffr d ck r rb q qb vdd vss
XMcn ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMcp ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* master input gate, open while ck is low (0.3/0.3)
XMt1n d ckb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt1p d ck m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* master: mb = NAND(m, rb); weak feedback inverter (minimum) through a gate open while ck is high
XMm1n mb m mn vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMm1r mn rb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMm1p mb m vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMm1q mb rb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMm2n mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMm2p mf mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMt2n mf ck m vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt2p mf ckb m vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* slave input gate, open while ck is high (0.3/0.3)
XMt3n mb ck s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt3p mb ckb s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* slave: q = NOR(s, r); weak feedback through a gate open while ck is low
XMs1n q s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMs1r q r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMs1p q s sp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMs1q sp r vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMs2n sf q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMs2p sf q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMt4n sf ckb s vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt4p sf ck s vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* complement output (minimum, drives one decode gate input or the next flop)
XMqn qb q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqp qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends deser2to8_dffr

* the same flop with an asynchronous set (s = 1, sb = 0: q = 1): master NOR with s, slave NAND with sb
.subckt deser2to8_dffs d ck s sb q qb vdd vss
XMcn ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMcp ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMt1n d ckb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt1p d ck m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* master: mb = NOR(m, s)
XMm1n mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMm1s mb s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMm1p mb m mp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMm1q mp s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMm2n mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMm2p mf mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMt2n mf ck m vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt2p mf ckb m vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMt3n mb ck sl vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt3p mb ckb sl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* slave: q = NAND(sl, sb)
XMs1n q sl sn vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMs1s sn sb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMs1p q sl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMs1q q sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMs2n sf q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMs2p sf q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMt4n sf ckb sl vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt4p sf ck sl vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMqn qb q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqp qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends deser2to8_dffs

* inverter, given sizes
.subckt deser2to8_inv a y vdd vss wn=0.3u wp=0.6u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends deser2to8_inv

* 3-input NAND of the gate pulses: series NMOS 0.6 um (three in series, pulls down like a 0.2 um device
* against a 0.3 um PMOS), parallel PMOS 0.3 um
.subckt deser2to8_nand3 a b c y vdd vss
XMn1 y a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMn2 n1 b n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMn3 n2 c vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMp1 y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMp2 y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMp3 y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends deser2to8_nand3

* 4-input NAND for G7: series NMOS 0.8 um, parallel PMOS 0.3 um
.subckt deser2to8_nand4 a b c d y vdd vss
XMn1 y a n1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMn2 n1 b n2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMn3 n2 c n3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMn4 n3 d vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMp1 y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMp2 y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMp3 y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMp4 y d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends deser2to8_nand4

* delay stage of the load and wr lines: an inverter (0.3/0.6) loaded by two minimum cap_cmim cells (2 x 2.1 fF),
* about 50 ps at tt; MOS drive into cmim, so that the lines scale over corners as the clocks' own gates do
.subckt deser2to8_dly a y vdd vss
XMn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XC1 y vss cap_cmim w=1.14u l=1.14u
XC2 y vss cap_cmim w=1.14u l=1.14u
.ends deser2to8_dly

.subckt deser2to8 de do clk_e clk_o rst q7 q6 q5 q4 q3 q2 q1 q0 wr vdd vss
*
* clock inputs: clk_o through two small inverters (co) for the gates; clk_e through four (cf, about 160 ps
* at tt), so that the framing state changes well after clk_o has fallen (no runt at the gates)
Xco1 clk_o cob vdd vss deser2to8_inv wn=0.3u wp=0.6u
Xco2 cob co vdd vss deser2to8_inv wn=0.6u wp=1.2u
Xcf1 clk_e cf1 vdd vss deser2to8_inv wn=0.3u wp=0.6u
Xcf2 cf1 cf2 vdd vss deser2to8_inv wn=0.3u wp=0.6u
Xcf3 cf2 cf3 vdd vss deser2to8_inv wn=0.3u wp=0.6u
Xcf4 cf3 cf vdd vss deser2to8_inv wn=0.6u wp=1.2u
*
* release: rst holds rq low (rstb through a minimum inverter); the first clk_o rising edge of a burst (co)
* clocks a 1 in. rst is released in the gap, while co is low and steady, so the release flop's master
* already holds the 1 and rq rises one clock-to-output after that edge
Xrb rst rstb vdd vss deser2to8_inv wn=0.3u wp=0.6u
Xrel vdd co rst rstb rq rqb vdd vss deser2to8_dffr
*
* framing counter on cf, held at P,Q,R,S = 0100 while rq = 0: P <- not Q, Q <- P (a Johnson counter, four
* states a word), R <- Q, S <- R
Xfp fqb cf rqb rq fp fpb vdd vss deser2to8_dffr
Xfq fp cf rqb rq fq fqb vdd vss deser2to8_dffs
Xfr fq cf rqb rq fr frb vdd vss deser2to8_dffr
Xfs fr cf rqb rq fs fsb vdd vss deser2to8_dffr
*
* gate pulses: gNb = NAND(co, state); gN = its inverse (0.3/0.6, drives one or two flop clocks). G5 also
* needs R = 1, so that the held state 0100 opens no gate
Xg1 co fp fqb g1b vdd vss deser2to8_nand3
Xg3 co fp fq g3b vdd vss deser2to8_nand3
Xg5 co fpb fq fr g5b vdd vss deser2to8_nand4
Xg7 co fpb fqb fs g7b vdd vss deser2to8_nand4
Xi1 g1b g1 vdd vss deser2to8_inv wn=0.3u wp=0.6u
Xi3 g3b g3 vdd vss deser2to8_inv wn=0.3u wp=0.6u
Xi5 g5b g5 vdd vss deser2to8_inv wn=0.3u wp=0.6u
Xi7 g7b g7 vdd vss deser2to8_inv wn=0.3u wp=0.6u
*
* bank 1: capture flops; even bits from de on gN rising, odd bits from do on gN falling (gNb rising)
Xb0 de g1 b0 b0b vdd vss deser2to8_dff
Xb1 do g1b b1 b1b vdd vss deser2to8_dff
Xb2 de g3 b2 b2b vdd vss deser2to8_dff
Xb3 do g3b b3 b3b vdd vss deser2to8_dff
Xb4 de g5 b4 b4b vdd vss deser2to8_dff
Xb5 do g5b b5 b5b vdd vss deser2to8_dff
Xb6 de g7 b6 b6b vdd vss deser2to8_dff
*
* load delay: g7 through seven loaded stages and an inverting buffer to the eight q clocks (about 590 ps at
* tt from g7 to ld; ld then comes about 760 ps after clk_o's edge: do has held b7 for 500 ps, and do and
* b0 change no earlier than 1.4 ns after that edge)
Xl1 g7 l1 vdd vss deser2to8_dly
Xl2 l1 l2 vdd vss deser2to8_dly
Xl3 l2 l3 vdd vss deser2to8_dly
Xl4 l3 l4 vdd vss deser2to8_dly
Xl5 l4 l5 vdd vss deser2to8_dly
Xl6 l5 l6 vdd vss deser2to8_dly
Xl7 l6 l7 vdd vss deser2to8_dly
Xlb l7 ld vdd vss deser2to8_inv wn=0.6u wp=1.2u
*
* bank 2: output flops, all clocked by ld
Xq7 b0 ld q7 q7b vdd vss deser2to8_dff
Xq6 b1 ld q6 q6b vdd vss deser2to8_dff
Xq5 b2 ld q5 q5b vdd vss deser2to8_dff
Xq4 b3 ld q4 q4b vdd vss deser2to8_dff
Xq3 b4 ld q3 q3b vdd vss deser2to8_dff
Xq2 b5 ld q2 q2b vdd vss deser2to8_dff
Xq1 b6 ld q1 q1b vdd vss deser2to8_dff
Xq0 do ld q0 q0b vdd vss deser2to8_dff
*
* wr: ld through four more loaded stages and two inverters (about 420 ps at tt)
Xw1 ld w1 vdd vss deser2to8_dly
Xw2 w1 w2 vdd vss deser2to8_dly
Xw3 w2 w3 vdd vss deser2to8_dly
Xw4 w3 w4 vdd vss deser2to8_dly
Xw5 w4 w5 vdd vss deser2to8_inv wn=0.3u wp=0.6u
Xwb w5 wr vdd vss deser2to8_inv wn=0.6u wp=1.2u
.ends deser2to8
