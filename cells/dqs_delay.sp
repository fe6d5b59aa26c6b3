* dqs_delay: the byte's strobe-centring delay line of COIR (current-starved, 7-bit code), third cut.
*
* What it does: delays the gated strobe by one of 128 codes, 0 shortest, monotonic, for both edges. Four
* identical current-starved stages in series, each a loaded node, its sense inverter and a flip:
*   in -> S1 -> y1 -> se1 -> s1 -> fl1 -> f1 -> S2 -> y2 -> ... -> S4 -> y4 -> se4 -> s4 -> fl4 -> out
* On the strobe's rising edge y1 and y3 fall while y2 and y4 rise (each stage is three inversions), and
* the other way round on the falling edge. Each node ramps on a mirrored current (NMOS source for a falling
* ramp, PMOS source for a rising one) until its sense trips.
* Why four stages (the second cut had two): the line must reach one UI plus the drift (705 ps) at ff with
* steps of <= 8 ps at ss (docs/interfaces.md, "Strobe path delay budget"; the lane review's L3), so a node
* at code 127 carries about 1.5 times the second cut's delay, and with two nodes each ramp took most of
* the 625 ps half period at ss: the second cut lost strobe edges at codes 96 and 127 at ss in the lane
* (its nodes had not finished their swing when the next edge came). Four nodes halve each node's ramp.
* The cost is the code-0 delay (two stages more) and power; the training picks the strobe edge that takes
* bit 0 (architecture.md, L3), so the code-0 delay no longer limits the lane, only the reach does.
* Code: a unit is a cap_cmim of minimum size (1.14 x 1.14 um, 2.13 fF) behind a switch; bit k has 2^k units
* spread over the four nodes (bits 2..6 a quarter on each; bit 1 one unit on y1 and one on y2; bit 0 one
* unit on y1). A unit adds C x dV / I to each edge on its node.
* Why nodes in anti-phase pairs (y1 with y2, y3 with y4, each pair carrying the same units): each strobe
* edge then sees one falling and one rising ramp for every unit pair, so (vdd - Vm)/In + Vm/Ip is the same
* for both edges whatever the corner does to the trip Vm and the N/P current ratio: the duty cycle does
* not move with the code. This needs the stages to be equal (same sources, switches, sense and sense
* load), which is why fl1..fl3 are the same inverter as the output driver fl4.
* Why the sense and the flip: a starved stage driven by a slow ramp is switch-limited; each stage's
* switches see the previous flip's sharp CMOS edge, so the sources, not the switches, set the ramp.
* Snap: each sense output also turns on a strong device beside its stage's source (fp/fn), so once a node
* has passed its sense the stage finishes the swing through its own switch (off on the next edge, so the
* snap never fights it). Every ramp must start from its rail: a node that has not finished its swing when
* the next edge comes starts nearer its trip and shortens that edge.
* Units on y1 and y3 (resting high between bursts) switch their bottom plate to vdd through a PMOS, units
* on y2 and y4 (resting low) to vss through an NMOS: an off unit's floating bottom plate leaks to the rail
* of its switch, and with an NMOS switch on a high node the first falling edge drove the plate 1.1 V below
* ground into the switch's drain diode (the first cut: the first edge after idle came 104 ps late).
*
* Bias: rx_bias.ibias_dly sources 20 uA into the diode mb0 (2/0.5 um). Since this cut ibias_dly is a
* constant-gm current (cells/rx_bias.sp): it rises about 0.23 %/K, so the line's starved delay falls with
* temperature against the rest of the strobe path's CMOS gates, which slow, and it does not follow vdd.
* The NMOS sources are x12 copies of the diode (24/0.5 um, 2 um fingers like the diode, 240 uA); a x0.5
* copy (10 uA) feeds the PMOS diode mp0 (2/0.5 um), whose x23.5 copies (47/0.5 um) are the PMOS sources
* (235 uA). The currents set the range, and the slow corner sets them: at ss each stage at code 127 must
* ramp, sense and finish its swing inside the 625 ps half period; with x11 (22/0.5 um) the first edge after
* idle at code 127 was lost at ss and the duty cycle moved 41 ps (scratch, this bias); x12 finishes.
* The second cut's x16 and x31.5 (320 and 315 uA) on two nodes gave about 490 ps of range at ff.
* Both bias lines carry a MOS decoupling capacitor: each switch-on kicks its source's drain by about 0.2 V
* and couples into the line through the source's gate-drain capacitance.
* en = 0: the PMOS line to vdd and the NMOS line to vss (no current), y1 and y3 held high, y2 and y4 low,
* so out is low.
*
* Designed to (architecture.md dqs_delay row, R9; docs/interfaces.md; the lane review's L3): reach >= 705 ps
* (one UI plus 80 ps of drift) at every corner with rx_bias's current, steps <= 8 ps at ss, monotonic at
* every corner, no strobe edge lost at any code, duty-cycle change over the codes <= 10 ps, with the lane's
* load on out (eight deskew inputs and the clock spine, 230 fF).
* Bench: benches/dqs_delay/dqs_delay.sp (`signoff sim signoff/coir.toml dqsdelay --corner C`), delays taken
* at the 8th edge of each run, rx_bias in the bench. Figures: see the table at the end of this header.
* Figures of the final runs (`signoff sim signoff/coir.toml dqsdelay --corner C`, 2026-12-20, rx_bias's
* ibias_dly as the bias), tt / ss / ff:
*         delay_min range step_max/min monotonic dcd   dcd0  d_delay_dvdd idd(127) idd64 first_ps
*   tt    629.4     811.6 8.21/3.70  1         +11.0 -4.4  -51.9        896 uA   768   7.3
*   ss    810.4     957.2 9.91/3.94  1         +11.6 -4.9  -77.5        834 uA   720   61.8
*   ff    499.7     650.2 6.68/1.99  1         +11.8 +0.7  -32.2        957 uA   826   7.2
*   (ps unless marked; d_delay_dvdd with rx_bias taking the 60 mV step too)
* Not met (the lane review's L3): the reach at ff, 650 ps against one UI plus the drift (705 ps with the
* 80 ps allowance), and the largest step at ss, 9.9 ps (8.2 at tt) against 8 ps; both follow from the
* line's ss/ff spread of 1.47 (957 / 650 ps): cmim's +-10 % and the ss/ff temperature ends of the bias's
* -0.12 %/K, which the drift asks for. A reach of 705 ps at ff within 8 ps steps at ss needs a spread of
* about 1.25 or less; with cmim units and an rppd- or Vgs-referenced current that is not reachable without
* giving up the drift (a PTAT current: ss/ff 1.32, about 2 ps/K more drift); a current referenced to tCK
* (a master line locked to the clock) or MOS-capacitor units (whose oxide spreads the other way, 0.96 /
* 1.04) would remove it. The ss bound also stands against the half period: at ss each stage's delay at
* code 127 is near what it can finish in 625 ps (x11 sources lost the first edge after idle).
* Not met in the strobe path: at ss the line at code 127 swallowed the preamble's first pulse (10 clk_e
* edges of 11 at the samplers; `signoff sim signoff/coir.toml strobe --corner ss`, 2026-12-20), though its
* own bench's driver (40 ps edges through two inverters) passes it 62 ps late. The path's first pulse was
* not probed; the likely cause is a first high phase (dqs_gate's output after idle) shorter than what a
* stage at code 127 needs at ss. More current (x13) or six stages would shorten a stage's share; not tried
* (the cells froze at 16:05).
* dcd (the duty-cycle change over the codes, +11 ps) is 1 to 2 ps over its 10 ps at every corner; power
* (768 uA at code 64, 0.92 mW at tt) is over the 0.7 mW allotted to dqs_gate and dqs_delay together;
* first_ps at ss, code 127 (62 ps) is over 20 ps as in the second cut (141 ps there).
* The second cut (two stages, flat 20 uA in its bench): 336 / 443 / 264 ps at code 0, range 564 / 590 /
* 506 ps; with rx_bias's then (2/3) vdd / R current, 563 / about 780 / 447 ps (scratch) and edges lost at ss.
* en = 0 expects `in` low (dqs_gate holds it low while closed).

* ---- switched loads ----------------------------------------------------------------------------------
* dqsd_cN: N minimum cmim in parallel, each drawn alone, so that area and perimeter (the model's 40 aF/um
* edge term is 8% of a unit) both scale with N and every unit is equal.
.subckt dqsd_c1 n b
XC n b cap_cmim w=1.14u l=1.14u
.ends dqsd_c1
.subckt dqsd_c2 n b
X1 n b dqsd_c1
X2 n b dqsd_c1
.ends dqsd_c2
.subckt dqsd_c4 n b
X1 n b dqsd_c2
X2 n b dqsd_c2
.ends dqsd_c4
.subckt dqsd_c8 n b
X1 n b dqsd_c4
X2 n b dqsd_c4
.ends dqsd_c8
.subckt dqsd_c16 n b
X1 n b dqsd_c8
X2 n b dqsd_c8
.ends dqsd_c16

.subckt dqs_delay in out code6 code5 code4 code3 code2 code1 code0 ibias en vdd vss
*
* ---- bias ---------------------------------------------------------------------------------------------
* input diode 2/0.5 um at 20 uA (Vov about 0.1 V); L = 0.5 um for matching and output resistance
XMb0 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* x0.5 copy (10 uA) into the PMOS diode, switched off by en
XMb1 pb ibias nb1 vss sg13_lv_nmos w=1u l=0.5u ng=1
XMb1s nb1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMp0 pb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
* en = 0: pb to vdd and the NMOS line to vss (minimum devices; wake is set by the decoupling, about 50 ns)
XMi1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi2 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMpen pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMnen ibias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* line decoupling, 20 x 10 um MOS gates (about 1 pF on the NMOS line, 1.5 pF on the PMOS line): keeps each
* switch-on kick on the lines to a few mV (four stages kick them now, at the same times in pairs)
XDn vss ibias vss vss sg13_lv_nmos w=20u l=10u ng=2
XDp vdd pb vdd vdd sg13_lv_pmos w=20u l=10u ng=2
*
* ---- S1: starved inverter, in -> y1 (falls on the strobe's rising edge) --------------------------------
* sources: x11 NMOS (220 uA), x21.5 PMOS on the 10 uA diode (215 uA): the currents set the range; their
* ratio is the second cut's, which balanced the falling and rising ramps. Switches 8/3 um (P/N): the
* snap's current passes them; they load `in` with about 16 fF (dqs_gate's output stage drives it)
XMps1 ps1 pb vdd vdd sg13_lv_pmos w=47u l=0.5u ng=24
XMp1 y1 in ps1 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMn1 y1 in ns1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XMns1 ns1 ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=12
* snap of S1 and S3, on once the sense has tripped: 5.5 um P, 3.25 um N; S2 and S4 have 8.5 um P, 1.75 um
* N. The split sets what is left of each swing at ss, code 127, for the two edges, and so the duty cycle
* there: with the second cut's 5/3.5 and 9/1.5 um it moved +21 ps at ss, code 127, with 6/3 and 8/2 um
* -17 ps, with these 0 ps (scratch, dqs_delay with rx_bias at codes 0, 64, 127); with all four equal
* (7/2.5 um) -36 ps
XMfp1 ps1 s1 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=3
XMfn1 ns1 s1 vss vss sg13_lv_nmos w=3.25u l=0.13u ng=2
* sense of y1: 3/6 um, trip near vdd/2; its load is the flip (15 um) and the snaps (8.5 um). Smaller senses
* answer the slow ramps later (the lag grows as 1/sqrt(slope)); larger ones add to the node's capacitance
* and the code-0 delay (2.5/5 um: +7 ps at code 0 in the second cut)
XMse1n s1 y1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMse1p s1 y1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
* flip: 5/10 um, the same inverter as the output driver fl4, so that every sense sees the same load
XMfl1n f1 s1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMfl1p f1 s1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
*
* ---- S2: f1 -> y2 (rises on the strobe's rising edge) ------------------------------------------------
XMps2 ps2 pb vdd vdd sg13_lv_pmos w=47u l=0.5u ng=24
XMp2 y2 f1 ps2 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMn2 y2 f1 ns2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XMns2 ns2 ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=12
XMfp2 ps2 s2 vdd vdd sg13_lv_pmos w=8.5u l=0.13u ng=4
XMfn2 ns2 s2 vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1
XMse2n s2 y2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMse2p s2 y2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
XMfl2n f2 s2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMfl2p f2 s2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
*
* ---- S3: f2 -> y3 (falls on the strobe's rising edge; a copy of S1) -------------------------------------
XMps3 ps3 pb vdd vdd sg13_lv_pmos w=47u l=0.5u ng=24
XMp3 y3 f2 ps3 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMn3 y3 f2 ns3 vss sg13_lv_nmos w=3u l=0.13u ng=2
XMns3 ns3 ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=12
XMfp3 ps3 s3 vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=3
XMfn3 ns3 s3 vss vss sg13_lv_nmos w=3.25u l=0.13u ng=2
XMse3n s3 y3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMse3p s3 y3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
XMfl3n f3 s3 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMfl3p f3 s3 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
*
* ---- S4: f3 -> y4 (rises on the strobe's rising edge; a copy of S2) -------------------------------------
XMps4 ps4 pb vdd vdd sg13_lv_pmos w=47u l=0.5u ng=24
XMp4 y4 f3 ps4 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMn4 y4 f3 ns4 vss sg13_lv_nmos w=3u l=0.13u ng=2
XMns4 ns4 ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=12
XMfp4 ps4 s4 vdd vdd sg13_lv_pmos w=8.5u l=0.13u ng=4
XMfn4 ns4 s4 vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1
XMse4n s4 y4 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMse4p s4 y4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
* output driver: 5/10 um into the lane's 230 fF (about FO15: edges about 100 ps at tt); P/N 2 keeps the
* fixed duty-cycle offset at code 0 within a few ps
XMfl4n out s4 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMfl4p out s4 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
*
* en = 0 holds y1, y3 high and y2, y4 low (out low, every sense defined); minimum devices, off in use
XMch1 y1 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMcl2 y2 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMch3 y3 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMcl4 y4 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
*
* ---- code inverters: the gates of the PMOS unit switches on y1 and y3 (static) ---------------------------
XMc6n cb6 code6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMc6p cb6 code6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc5n cb5 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMc5p cb5 code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc4n cb4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMc4p cb4 code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc3n cb3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMc3p cb3 code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc2n cb2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMc2p cb2 code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc1n cb1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMc1p cb1 code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMc0n cb0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMc0p cb0 code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
*
* ---- switched loads: 127 units, bit k = 2^k units --------------------------------------------------------
* y2, y4 (rest low): NMOS switch to vss, 0.15 um a unit: 4.9 kohm x 2.13 fF = 10 ps at tt, and 0.14 fF of
* drain left on the node when off. y1, y3 (rest high): PMOS switch to vdd, 0.2 um a unit (0.15 um lagged
* the fast low-code edges; 0.45 um added 40 ps to the code-0 delay at ss in drain capacitance). A group's
* switch is one single-finger device of N units' width: a two-finger switch shares its drain and leaves a
* third less off-state load a unit, so the groups' off loads would not add up alike at a carry.
* bit 6: 16 units on each node
X6a y1 b6a dqsd_c16
XS6a b6a cb6 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1
X6b y2 b6b dqsd_c16
XS6b b6b code6 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
X6c y3 b6c dqsd_c16
XS6c b6c cb6 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1
X6d y4 b6d dqsd_c16
XS6d b6d code6 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
* bit 5: 8 units on each node
X5a y1 b5a dqsd_c8
XS5a b5a cb5 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
X5b y2 b5b dqsd_c8
XS5b b5b code5 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
X5c y3 b5c dqsd_c8
XS5c b5c cb5 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
X5d y4 b5d dqsd_c8
XS5d b5d code5 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
* bit 4: 4 units on each node
X4a y1 b4a dqsd_c4
XS4a b4a cb4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
X4b y2 b4b dqsd_c4
XS4b b4b code4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
X4c y3 b4c dqsd_c4
XS4c b4c cb4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
X4d y4 b4d dqsd_c4
XS4d b4d code4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* bit 3: 2 units on each node
X3a y1 b3a dqsd_c2
XS3a b3a cb3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
X3b y2 b3b dqsd_c2
XS3b b3b code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
X3c y3 b3c dqsd_c2
XS3c b3c cb3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
X3d y4 b3d dqsd_c2
XS3d b3d code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* bit 2: one unit on each node
X2a y1 b2a dqsd_c1
XS2a b2a cb2 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
X2b y2 b2b dqsd_c1
XS2b b2b code2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
X2c y3 b2c dqsd_c1
XS2c b2c cb2 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
X2d y4 b2d dqsd_c1
XS2d b2d code2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* bit 1: one unit on y1 and one on y2 (an anti-phase pair)
X1a y1 b1a dqsd_c1
XS1a b1a cb1 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
X1b y2 b1b dqsd_c1
XS1b b1b code1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* bit 0: one unit, on y1 (its half-unit share of the duty cycle is under 1 ps at tt)
X0a y1 b0a dqsd_c1
XS0a b0a cb0 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
.ends dqs_delay
