* deser2to8: one DQ bit's 2:8 deserialiser of COIR, on the bit's own clocks (clk_e, clk_o from deskew).
*
* de is the clk_e latch's NRZ decision (even bits), do the clk_o latch's (odd bits). A word is the 8 bits
* taken from the clk_e edge of the strobe's rising edge on which sclk rose (b0, sent first) to the clk_o edge
* three strobe periods later (b7). Out: q7 = b0 ... q0 = b7, held for 5 ns; wr, one pulse a word.
*
* How it works, and how its two banks are used:
* - Framing: four flip-flops clocked about 160 ps after each clk_e rising edge (cf) shift in samples of sclk
*   (through a two-inverter buffer, sd). Over a word they read P,Q,R,S = 1001, 1100, 0110, 0011 after the edges
*   taking b0, b2, b4, b6. A preamble reads 0000 (after the idle clear, below) or, after a short gap,
*   0100 and 0010: none of them is a word's state, so the preamble loads nothing.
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
* - Framing window: each framing sample must fall clear of sd's edges. With the deskew's delay D (clk_in to
*   clk_e) a sample lands about D + 100 ps (tt) after the sclk edge it follows, so D from about -100 to
*   1150 ps at tt keeps it clear. The second-cut deskew gives D = 0.20..0.70 ns at tt, 0.15..0.51 at ff,
*   0.27..0.99 at ss (with this bench's 30 fF loads), so no replica delay is needed on sclk (the first cut's
*   eight stages, about 540 ps, matched the first deskew's 0.5 ns fixed delay and went with it).
*   Least distance from a sample to the sd edge before it (code 0; the side that clk_div's clock-to-sclk
*   delay eats): 219 ps at ff, 297 at tt, 417 at ss; to the edge after it (code 63): 101 ps at ss, 435 at
*   tt, 660 at ff (benches/deser2to8 prints both). So clk_div's clock-to-sclk delay may be up to about
*   140 ps at ff (220 at tt, 340 at ss) with 75 ps left; the bench's run with 150 ps keeps 68 ps at ff.
*   Moving the samples later by x ps (tt) would give the fast corner 0.7x more room and take 1.4x from the
*   slow corner's 101 ps; at ss the two distances add up to what the deskew's 716 ps range leaves of the
*   1.25 ns period, so the window cannot be wider there.
* - Idle clear: when clk_e has stopped for a few ns (3.7 ns at tt, 2.3 at ff, 6.3 at ss) the framing flops
*   are cleared. That is the state a postamble leaves anyway; it matters at power-up, where it keeps the
*   first preamble from looking like a word's end. After a burst with no postamble it also ends wr.
*
* Designed to: words loaded on the bit's own clocks, the last word with no edge after the postamble; q
* stable for >= 4 ns of each 5 ns sclk period; wr >= 300 ps wide, rising after q has settled and falling
* >= 1 ns before q changes; <= 0.2 mW at tt (1.6 Gb/s). Bench: benches/deser2to8/deser.sp prints
* words_ok, words_sent, last_word_ok, q_stable_min_ns, q_change_early_ns, q_change_late_ns, wr_margin_ns,
* the framing margins (frame_early_ns, frame_late_ns, frame_lag_ns) and more.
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

* the same flip-flop with an asynchronous clear (clrb low forces q = 0): a PMOS (0.3 um, stronger than the
* 0.15 um slave feedback) pulls the slave node s high; the master needs no clear, because the clear acts
* only while the clocks are stopped and cf is low, when the master follows its input
.subckt deser2to8_dffc d ck clrb q qb vdd vss
XMcn ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMcp ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMt1n d ckb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt1p d ck m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMm1n mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMm1p mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMm2n mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMm2p mf mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMt2n mf ck m vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt2p mf ckb m vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMt3n mb ck s vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt3p mb ckb s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMs1n q s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMs1p q s vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMs2n sf q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMs2p sf q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMt4n sf ckb s vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMt4p sf ck s vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMqn qb q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMqp qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* clear
XMclr s clrb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends deser2to8_dffc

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

.subckt deser2to8 de do clk_e clk_o sclk q7 q6 q5 q4 q3 q2 q1 q0 wr vdd vss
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
* sclk input buffer: two small inverters (0.3/0.6, then 0.3/0.6) give sd, a clean copy of sclk about 50 ps
* later at tt, and keep the framing flop's input gate off the byte's sclk net
Xs1 sclk sb vdd vss deser2to8_inv wn=0.3u wp=0.6u
Xs2 sb sd vdd vss deser2to8_inv wn=0.3u wp=0.6u
*
* idle clear: each clk_e high phase charges node act through a PMOS (0.5 um, about 100 ps); a long NMOS
* (0.15/10 um, a few uA) discharges it, so that act falls below the inverter's threshold only when clk_e
* has stopped for several ns (about 4 ns at tt, never within one 1.25 ns period at ff); then clrb clears
* the framing flops. The cleared state is the one a postamble leaves anyway, so a clear in a short gap
* changes nothing, and at power-up (act = 0) it gives the first burst the right state.
XMa1 act cf1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMa2 act vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1
* act's capacitance: four cap_cmim unit cells (about 8.5 fF) set the decay time with the NMOS
XCa1 act vss cap_cmim w=1.14u l=1.14u
XCa2 act vss cap_cmim w=1.14u l=1.14u
XCa3 act vss cap_cmim w=1.14u l=1.14u
XCa4 act vss cap_cmim w=1.14u l=1.14u
Xa3 act actb vdd vss deser2to8_inv wn=0.3u wp=0.3u
Xa4 actb clrb vdd vss deser2to8_inv wn=0.3u wp=0.6u
*
* framing: P <- sd, Q <- P, R <- Q, S <- R on cf, all cleared while idle
Xfp sd cf clrb fp fpb vdd vss deser2to8_dffc
Xfq fp cf clrb fq fqb vdd vss deser2to8_dffc
Xfr fq cf clrb fr frb vdd vss deser2to8_dffc
Xfs fr cf clrb fs fsb vdd vss deser2to8_dffc
*
* gate pulses: gNb = NAND(co, state); gN = its inverse (0.3/0.6, drives one or two flop clocks)
Xg1 co fp fqb g1b vdd vss deser2to8_nand3
Xg3 co fp fq g3b vdd vss deser2to8_nand3
Xg5 co fpb fq g5b vdd vss deser2to8_nand3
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
