* dqs_gate: the strobe gate of COIR, one a byte (docs/interfaces.md, "Strobe gating").
*
* What it does: strobe_out follows strobe_in (dqs_rx.out) only while the gate is open: strobe_out = strobe_in
* and ton, one NAND and one inverter. A latch that is transparent while strobe_in is low holds `open`, so
* the gate opens and closes only while the strobe is low: it opens as soon as gate_en rises (anywhere in
* the undriven time before the preamble, where dqs_rx's offset holds the strobe low). ofs_en = 1 while
* closed and stays 1 after opening until strobe_out has risen once (second review, case 1), so noise on the
* undriven strobe makes no edge. The gate counts strobe_out's falling edges and closes after
* 2 + 8 x (bl + 1) + 1 of them (preamble, data, postamble; second review, case 3): the done flop rises in
* the low phase after the last falling edge and turns the strobe path off directly (the strobe has no edge
* after it), and the latch takes done too, so the gate stays closed until gate_en falls (which resets it)
* and rises again. bl[5:0] is held by the sequencer while open.
*
* Counter: a 10-bit ripple counter of negative-edge toggle flops, preset while gate_en = 0 to 1018 (1024 - 6).
* After k falling edges it holds (1018 + k) mod 1024; it first equals 8 bl + 4 after N - 1 = 8 bl + 10 edges
* (every earlier value is >= 1018 or smaller than 8 bl + 4), and the `done` flop takes that match on the
* N-th falling edge. The preset puts the low bits' wrap, and with it the ripple through the upper bits,
* four edges before the match, so the match settles through three stages only (about 0.4 ns of the 1.25 ns
* period at ss). Bit k's value is the flop's q where the preset bit is 0 and its qb where it is 1, so every
* flop resets to q = 0; each stage is clocked by the falling edge of the previous bit's value. The done flop
* is clocked by sob (the inverted strobe_out), one inverter ahead of the counter's clock sck, so the
* counter's change after the N-th edge reaches the match after done has taken it (hold).
*
* Designed to (bench benches/dqs_gate/dqs_gate.sp, `signoff sim signoff/coir.toml dqsgate`): false_edges = 0,
* edges_bl0 = 11, edges_bl1 = 19, closed_low = 1, with gate_en 9.9, 5 and 0.3 ns before the preamble;
* strobe_in to strobe_out delay <= 40 ps at tt (not met: see the strobe path below) and duty-cycle change
* within a few ps; dqs_gate plus dqs_delay <= 0.7 mW at tt. The bench loads strobe_out with dqs_delay itself
* (code 0) and 4 fF of wire, as in the lane, and times the edge from dqs_rx's input as well.
* Second cut, `signoff sim signoff/coir.toml dqsgate`, tt / ss / ff: false_edges 0, edges_bl0 11,
* edges_bl1 19, closed_low 1 at all three; gate_delay_ps 94.3 / 125.5 / 75.6 (rising), gate_delay_fall_ps
* 92.4 / 124.8 / 72.1, gate_dcd_ps -1.9 / -0.6 / -3.6, rx_to_gated_ps 217 / 281 / 182, rx_to_dly_ps
* 548 / 714 / 444, close_ps (last falling edge to the strobe path off) 347 / 480 / 256, gate_idd_ua
* 113 / 104 / 123 (0.14 mW at tt).
* First cut (NAND 1.2/1.5, inverter 1.2/2.4) in the same bench with the same dqs_rx and dqs_delay, tt (a
* scratch copy of the run): gate_delay_ps 126, rx_to_dly_ps 579, close_ps 499, gate_dcd_ps -5.3, 98 uA;
* as first reported (older dqs_rx and a 10 fF load): 88 / 123 / 65 ps.

* ---- helpers (used by dqs_gate only) ------------------------------------------------------------
* minimum logic inverter: 0.3/0.6 um (P/N 2 for equal edges)
.subckt dqsg_inv a y vdd vss
XMn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends dqsg_inv
* inverter 0.6/1.2 um: the latch output that drives the enable NOR, and sob
.subckt dqsg_inv2 a y vdd vss
XMn y a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends dqsg_inv2
* NOR2: series PMOS doubled (1.2 um) to match the inverter's pull-up
.subckt dqsg_nor2 a b y vdd vss
XMn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp1 y a pm vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMp2 pm b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends dqsg_nor2
* NAND2: series NMOS doubled (0.6 um)
.subckt dqsg_nand2 a b y vdd vss
XMn1 y a nm vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMn2 nm b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends dqsg_nand2
* NAND3 and NAND4 of the match tree: series NMOS 0.9 and 1.2 um
.subckt dqsg_nand3 a b c y vdd vss
XMn1 y a n1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMn2 n1 b n2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMn3 n2 c vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1
XMp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMp3 y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends dqsg_nand3
.subckt dqsg_nand4 a b c d y vdd vss
XMn1 y a n1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMn2 n1 b n2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMn3 n2 c n3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMn4 n3 d vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMp3 y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMp4 y d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends dqsg_nand4
* NOR3 of the match tree: series PMOS 1.8 um
.subckt dqsg_nor3 a b c y vdd vss
XMn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMn3 y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp1 y a p1 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
XMp2 p1 b p2 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
XMp3 p2 c vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
.ends dqsg_nor3
* transmission gate, 0.3/0.6 um: on while en = 1 (enb = 0)
.subckt dqsg_tg a y en enb vdd vss
XMn a en y vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp a enb y vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends dqsg_tg
* negative-edge D flop with asynchronous reset (r = 1, rb = 0: q = 0): transmission-gate master-slave,
* master transparent while c = 1, slave while c = 0. Reset forces the master's NAND output mx to 1 (the
* stored 0) and the slave's NOR output q to 0, so both latches hold one consistent state when it is released.
* qb is the slave's feedback inverter (q's complement).
.subckt dqsg_dffnr d c r rb q qb vdd vss
Xci c cb vdd vss dqsg_inv
Xt1 d m c cb vdd vss dqsg_tg
Xg1 m rb mx vdd vss dqsg_nand2
Xf1 mx mf vdd vss dqsg_inv
Xt2 mf m cb c vdd vss dqsg_tg
Xt3 mx s cb c vdd vss dqsg_tg
Xg2 s r q vdd vss dqsg_nor2
Xf2 q qb vdd vss dqsg_inv
Xt4 qb s c cb vdd vss dqsg_tg
.ends dqsg_dffnr
* the same flop on the rising edge of c (master transparent while c = 0): the done flop, clocked by the
* inverted strobe so that it takes the N-th falling edge one inverter earlier
.subckt dqsg_dffpr d c r rb q qb vdd vss
Xci c cb vdd vss dqsg_inv
Xt1 d m cb c vdd vss dqsg_tg
Xg1 m rb mx vdd vss dqsg_nand2
Xf1 mx mf vdd vss dqsg_inv
Xt2 mf m c cb vdd vss dqsg_tg
Xt3 mx s c cb vdd vss dqsg_tg
Xg2 s r q vdd vss dqsg_nor2
Xf2 q qb vdd vss dqsg_inv
Xt4 qb s cb c vdd vss dqsg_tg
.ends dqsg_dffpr

.subckt dqs_gate strobe_in gate_en strobe_out ofs_en bl5 bl4 bl3 bl2 bl1 bl0 vdd vss
*
* ---- reset: r = 1 (rb = 0) while gate_en = 0 --------------------------------------------------------------
* reset drivers 1.2/2.4 um: each line loads eleven flops (about 30 fF), about 50 ps edges
XMrin r gate_en vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMrip r gate_en vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMrbn rb r vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMrbp rb r vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
*
* ---- gating latch: transparent while strobe_in = 0, D = gate_en and not done ----------------------
* closed also drives the enable NOR below (about 4 fF): its inverter 0.6/1.2 um
Xsi strobe_in sib vdd vss dqsg_inv
Xdg r done dg vdd vss dqsg_nor2
Xlt dg lt sib strobe_in vdd vss dqsg_tg
Xl1 lt closed vdd vss dqsg_inv2
Xl2 closed open vdd vss dqsg_inv
Xlf open lt strobe_in sib vdd vss dqsg_tg
*
* ---- enable: ton = open and not done, toff its complement ---------------------------------------------
* done turns the strobe path off directly (it rises in the low phase after the N-th falling edge, after
* which the strobe has no edge to cut), one gate after the done flop instead of three through the latch;
* the latch also takes it, so that it stays closed after done is reset. NOR: NMOS 1 um on done for the
* closing edge into the NAND's 2.4 um enable input, series PMOS 2.4 um; toff (minimum) resets seen.
XMen1 ton closed vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMen2 ton done vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMep1 ton closed pe vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMep2 pe done vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
Xtf ton toff vdd vss dqsg_inv
*
* ---- strobe path: strobe_out = strobe_in and ton (NAND, inverter) --------------------------------------
* The strobe drives only the NAND's upper NMOS and its PMOS (and the latch's small inverter), ton the rest.
* Sized for the delay from dqs_rx's input to dqs_delay's output, not for this gate alone: dqs_rx's output is
* one 3/6 um inverter fed from an analog node, so its edge slows with every fF here. Scratch (an ideal
* 120 ps strobe into dqs_rx through 24 ohm and 450 fF a leg, this cell, dqs_delay at code 0), rising /
* falling ps at tt: first cut (NAND 1.2/1.5, inverter 1.2/2.4, sck on the NAND's output) 573 / 566;
* NAND 2.4/2, inverter 2/4 539 / 549; 2.4/2.4, 3/6 538 / 542; 3.6/3, 3/6 535 / 545; 4.8/4, 4/8 539 / 549
* (a plateau); a transmission gate in place of both 572 / 555 (its own delay 43 ps, but dqs_rx's edge 45 ps
* later). Chosen: NAND NMOS 2.4 um each (series), strobe PMOS 3 um, inverter 3/6 um: 542 / 537 at tt,
* 696 / 693 at ss, 440 / 438 at ff (first cut 745 / 737 and 461 / 457), the NAND's PMOS set so that the
* gate's duty-cycle change is within 3 ps at all corners (2.4 um: +7 ps at tt, +11 at ss). The enable's
* PMOS is minimum: it only holds sn high while closed, when the strobe is low and its own PMOS is on.
XMan sn strobe_in na vss sg13_lv_nmos w=2.4u l=0.13u ng=2
XMbn na ton vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
XMap sn strobe_in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMbp sn ton vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMon strobe_out sn vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMop strobe_out sn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
* counter clocks off strobe_out: sob (inverted, 0.6/1.2 um, about 2 fF on strobe_out) for the done flop,
* sck (strobe polarity, minimum) for the counter and the seen latch
Xk1 strobe_out sob vdd vss dqsg_inv2
Xk2 sob sck vdd vss dqsg_inv
*
* ---- ofs_en: 1 unless the strobe path is on (ton) and the first rising edge has passed ---------------
* seen: NOR set-reset latch, set by sck high, held reset by toff (sck is 0 whenever toff = 1)
Xs1 toff seenb seen vdd vss dqsg_nor2
Xs2 sck seen seenb vdd vss dqsg_nor2
Xof ton seen ofs_en vdd vss dqsg_nand2
*
* ---- falling-edge counter, preset 1018 = 11 1111 1010 (bit values b9..b0) ------------------------
* value of bit k: q where the preset bit is 0 (b0, b2), qb where it is 1 (b1, b3..b9);
* stage k+1 is clocked by the falling edge of bit k's value; each stage toggles (d = qb)
Xc0 qb0 sck r rb q0 qb0 vdd vss dqsg_dffnr
Xc1 qb1 q0 r rb q1 qb1 vdd vss dqsg_dffnr
Xc2 qb2 qb1 r rb q2 qb2 vdd vss dqsg_dffnr
Xc3 qb3 q2 r rb q3 qb3 vdd vss dqsg_dffnr
Xc4 qb4 qb3 r rb q4 qb4 vdd vss dqsg_dffnr
Xc5 qb5 qb4 r rb q5 qb5 vdd vss dqsg_dffnr
Xc6 qb6 qb5 r rb q6 qb6 vdd vss dqsg_dffnr
Xc7 qb7 qb6 r rb q7 qb7 vdd vss dqsg_dffnr
Xc8 qb8 qb7 r rb q8 qb8 vdd vss dqsg_dffnr
Xc9 qb9 qb8 r rb q9 qb9 vdd vss dqsg_dffnr
*
* ---- match: count = 8 bl + 4, i.e. b2..b0 = 100, b8..b3 = bl5..bl0, b9 = 0 -------------------------
* fixed bits: eq = the node that is 1 when the bit has its target value
* b0 = 0: qb0; b1 = 0: q1 (value qb1); b2 = 1: q2; b9 = 0: q9 (value qb9)
* bl bits (b3..b8, value qb): eq = qb where bl = 1, q where bl = 0, by a transmission-gate mux
Xbi0 bl0 blb0 vdd vss dqsg_inv
Xbi1 bl1 blb1 vdd vss dqsg_inv
Xbi2 bl2 blb2 vdd vss dqsg_inv
Xbi3 bl3 blb3 vdd vss dqsg_inv
Xbi4 bl4 blb4 vdd vss dqsg_inv
Xbi5 bl5 blb5 vdd vss dqsg_inv
Xm3a qb3 eq3 bl0 blb0 vdd vss dqsg_tg
Xm3b q3 eq3 blb0 bl0 vdd vss dqsg_tg
Xm4a qb4 eq4 bl1 blb1 vdd vss dqsg_tg
Xm4b q4 eq4 blb1 bl1 vdd vss dqsg_tg
Xm5a qb5 eq5 bl2 blb2 vdd vss dqsg_tg
Xm5b q5 eq5 blb2 bl2 vdd vss dqsg_tg
Xm6a qb6 eq6 bl3 blb3 vdd vss dqsg_tg
Xm6b q6 eq6 blb3 bl3 vdd vss dqsg_tg
Xm7a qb7 eq7 bl4 blb4 vdd vss dqsg_tg
Xm7b q7 eq7 blb4 bl4 vdd vss dqsg_tg
Xm8a qb8 eq8 bl5 blb5 vdd vss dqsg_tg
Xm8b q8 eq8 blb5 bl5 vdd vss dqsg_tg
Xa1 qb0 q1 q2 na1 vdd vss dqsg_nand3
Xa2 eq3 eq4 eq5 eq6 na2 vdd vss dqsg_nand4
Xa3 eq7 eq8 q9 na3 vdd vss dqsg_nand3
Xa4 na1 na2 na3 match vdd vss dqsg_nor3
*
* ---- done: takes the match on the N-th falling edge; held until gate_en falls -------------------
Xdn match sob r rb done doneb vdd vss dqsg_dffpr
.ends dqs_gate
