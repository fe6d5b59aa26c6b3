* dqs_gate: the strobe gate of COIR, one a byte (docs/interfaces.md, "Strobe gating").
*
* What it does: strobe_out follows strobe_in (dqs_rx.out) only while the gate is open. A latch that is
* transparent while strobe_in is low holds `open`, so the gate opens and closes only while the strobe is
* low: it opens as soon as gate_en rises (anywhere in the undriven time before the preamble, where dqs_rx's
* offset holds the strobe low) and closes after the burst's last falling edge. ofs_en = 1 while closed and
* stays 1 after opening until strobe_out has risen once (second review, case 1), so noise on the undriven
* strobe makes no edge. The gate counts strobe_out's falling edges and closes, while the strobe is low,
* after 2 + 8 x (bl + 1) + 1 of them (preamble, data, postamble; second review, case 3); it then stays
* closed until gate_en falls (which resets it) and rises again. bl[5:0] is held by the sequencer while open.
*
* Counter: a 10-bit ripple counter of negative-edge toggle flops, preset while gate_en = 0 to 1018 (1024 - 6).
* After k falling edges it holds (1018 + k) mod 1024; it first equals 8 bl + 4 after N - 1 = 8 bl + 10 edges
* (every earlier value is >= 1018 or smaller than 8 bl + 4), and the `done` flop takes that match on the
* N-th falling edge. The preset puts the low bits' wrap, and with it the ripple through the upper bits,
* four edges before the match, so the match settles through three stages only (about 0.4 ns of the 1.25 ns
* period at ss). Bit k's value is the flop's q where the preset bit is 0 and its qb where it is 1, so every
* flop resets to q = 0; each stage is clocked by the falling edge of the previous bit's value.
*
* Designed to (bench benches/dqs_gate/dqs_gate.sp, `signoff sim signoff/coir.toml dqsgate`): false_edges = 0,
* edges_bl0 = 11, edges_bl1 = 19, closed_low = 1, with gate_en 9.9, 5 and 0.3 ns before the preamble;
* strobe_in to strobe_out duty-cycle change within a few ps (printed as gate_dcd_ps); dqs_gate plus
* dqs_delay <= 0.7 mW at tt. First cut, tt / ss / ff: false_edges 0, edges_bl0 11, edges_bl1 19, closed_low 1
* at all three; gate_dcd_ps -2.2 / -4.1 / -3.8, gate_delay_ps 88 / 123 / 65, gate_idd_ua 86 / 81 / 93.

* ---- helpers (used by dqs_gate only) ------------------------------------------------------------
* minimum logic inverter: 0.3/0.6 um (P/N 2 for equal edges)
.subckt dqsg_inv a y vdd vss
XMn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends dqsg_inv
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
Xsi strobe_in sib vdd vss dqsg_inv
Xdg r done dg vdd vss dqsg_nor2
Xlt dg lt sib strobe_in vdd vss dqsg_tg
Xl1 lt closed vdd vss dqsg_inv
Xl2 closed open vdd vss dqsg_inv
Xlf open lt strobe_in sib vdd vss dqsg_tg
*
* ---- strobe path: strobe_out = strobe_in and open -------------------------------------------------
* NAND: series NMOS 1.2 um, PMOS 1.5 um; output inverter 1.2/2.4 um for dqs_delay's input and the wire; a
* second inverter 0.6/1.2 um gives the internal clock sck, so the flops' clock load stays off the delay
* line's path. The NAND's PMOS sets the duty cycle through the gate (ideal 25 ps strobe, scratch): 1.2 um
* gave +9 / +15 / +2 ps at tt / ss / ff, 2 um -15 / -19 / -16 ps, 1.5 um -2 / -1 / -6 ps
XMan sn strobe_in na vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMbn na open vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMap sn strobe_in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMbp sn open vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMon strobe_out sn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMop strobe_out sn vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMcn sck sn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMcp sck sn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
*
* ---- ofs_en: 1 unless open and the first rising edge has passed ----------------------------------
* seen: NOR set-reset latch, set by sck high, held reset while closed (sck is 0 whenever closed)
Xs1 closed seenb seen vdd vss dqsg_nor2
Xs2 sck seen seenb vdd vss dqsg_nor2
Xof open seen ofs_en vdd vss dqsg_nand2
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
Xdn match sck r rb done doneb vdd vss dqsg_dffnr
.ends dqs_gate
