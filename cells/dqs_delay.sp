* dqs_delay: the byte's strobe-centring delay line of COIR (current-starved, 7-bit code).
*
* What it does: delays the gated strobe by 128 codes, 0 shortest, monotonic. Eight current-starved inverters
* in a chain (each node n1..n8 is charged and discharged by a mirrored current) carry switched loads: units
* of a small cap_cmim (1.2 x 1.2 um, about 2.2 fF) whose bottom plate an NMOS switch ties to vss when its
* code bit is 1. Delay is C V / I: a unit adds about C_unit x (trip voltage) / I_starve on its node; all
* units are equal, so a code step is meant to be one unit's delay (monotonic by construction). In this cut the
* units on odd and even nodes add different delays to a rising edge, enough to break that at ff.
* Bit k has 2^k units, spread so that every node carries 15 or 16 units at code 127:
*   code6: 8 units on each of n1..n8   code5: 4 on each   code4: 2 on each   code3: 1 on each
*   code2: 1 on each of n1..n4         code1: 1 on n5, n6  code0: 1 on n7
* Eight inverting stages: each strobe edge is a rising transition on four nodes and a falling one on the
* other four, so a difference between the pull-up and pull-down currents or trip points cancels in the duty
* cycle (in principle: see the figures below), and the three low bits sit on as many odd as even nodes
* (code0 excepted).
* The starving currents mirror rx_bias.ibias_dly (20 uA sourced into this block's diode, supply- and
* temperature-compensated); the step still follows the switches' thresholds and vdd (figures below).
* The output is NAND(en, n8) and an inverter: en = 0 turns the currents off and holds out low.
*
* Designed to (architecture.md, docs/interfaces.md): step <= 8 ps at ss, range >= 750 ps at ff (0.15..0.85
* UI plus the path difference), monotonic; duty-cycle change small at code 127; with dqs_gate <= 0.7 mW at
* tt. R9's raw figure (the code-64 delay's change for +60 mV of vdd) is printed for the later judgement.
* Bench: benches/dqs_delay/dqs_delay.sp (`signoff sim signoff/coir.toml dqsdelay`) prints delay_min_ps,
* range_ps, step_max_ps, step_min_ps, monotonic, dcd_ps, d_delay_dvdd_ps, idd_ua, idd64_ua.
* First cut, tt / ss / ff: range 759 / 915 / 632 ps, step max 7.0 / 8.8 / 6.4 ps, monotonic 1 / 1 / 0 (a
* -0.6 ps step at ff), code-0 delay 619 / 795 / 521 ps, duty-cycle change at code 127 -15 / +47 / -26 ps,
* code-64 delay -50 / -94 / -16 ps for +60 mV, 565 / 525 / 600 uA at code 127. It misses the ss step, the
* ff monotonicity and range, the duty cycle and (with dqs_gate) the 0.7 mW; see docs/design-notes.md.

* ---- load cells: n equal units, one cmim and its switch each -------------------------------------------
* A unit is a cmim 1.2 x 1.2 um (1.44 um2, about 2.2 fF; the kit's model has no edge term to speak of) and an
* NMOS switch 0.3 um (2.5 kohm on, so the cell's time constant, 6 ps, stays far below a node's ramp; its drain
* junction, about 0.3 fF, is the off-state load). One unit adds about 7.5 ps at ss and 4.9 ps at ff.
* Cells of 2, 4 and 8 units are the unit drawn n times as long and n times as wide in the switch: the same
* area and width per unit, so every unit is equal (and the netlist is a third as long for the simulator).
.subckt dqsd_u1 n c vss
XC n b cap_cmim w=1.2u l=1.2u
XM b c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends dqsd_u1
.subckt dqsd_u2 n c vss
XC n b cap_cmim w=1.2u l=2.4u
XM b c vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends dqsd_u2
.subckt dqsd_u4 n c vss
XC n b cap_cmim w=1.2u l=4.8u
XM b c vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends dqsd_u4
.subckt dqsd_u8 n c vss
XC n b cap_cmim w=1.2u l=9.6u
XM b c vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
.ends dqsd_u8

* ---- current-starved inverter ---------------------------------------------------------------------
* NMOS source 18 um at L = 1 um mirrors the bias line x9 (about 180 uA). PMOS source 32 um (x8 of its diode's
* 4 um fingers): the duty-cycle change at code 127 was -39 ps with 36 um, -15 ps with 32 um and +211 ps with
* 24 um (there the rising nodes no longer settle within the half period), so 32 um sits short of that cliff.
* Switches 3/6 um (P/N 2), wide so that the sources, not the switches, set the current once the input has
* passed the switch's threshold: with 1/2 um switches the step at ss was twice that at ff (switch-limited).
* The stages drive each other directly (slow ramps at the switch gates), and the polarity alternates from
* node to node.
.subckt dqsd_stage a y pb nb vdd vss
XMps ps pb vdd vdd sg13_lv_pmos w=32u l=1u ng=8
XMp y a ps vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMn y a ns vss sg13_lv_nmos w=3u l=0.13u ng=1
XMns ns nb vss vss sg13_lv_nmos w=18u l=1u ng=3
.ends dqsd_stage

.subckt dqs_delay in out code6 code5 code4 code3 code2 code1 code0 ibias en vdd vss
*
* ---- bias ----------------------------------------------------------------------------------------
* input diode, 2/1 um at 20 uA; the NMOS sources are its x9 copies
XMb0 ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
* a x1 copy into the PMOS diode (4/1 um, 20 uA); the PMOS sources are its x8 copies. Switched off by en.
XMb1 pb ibias nb1 vss sg13_lv_nmos w=2u l=1u ng=1
XMb1s nb1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMp0 pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* en = 0: pb to vdd and the NMOS bias line to vss, so every stage is off
XMi1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi2 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMpen pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMnen ibias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
*
* ---- eight starved stages --------------------------------------------------------------------------
X1 in n1 pb ibias vdd vss dqsd_stage
X2 n1 n2 pb ibias vdd vss dqsd_stage
X3 n2 n3 pb ibias vdd vss dqsd_stage
X4 n3 n4 pb ibias vdd vss dqsd_stage
X5 n4 n5 pb ibias vdd vss dqsd_stage
X6 n5 n6 pb ibias vdd vss dqsd_stage
X7 n6 n7 pb ibias vdd vss dqsd_stage
X8 n7 n8 pb ibias vdd vss dqsd_stage
*
* ---- switched loads: 127 equal units --------------------------------------------------------------
* code6: 8 units on each node (64); code5: 4 on each (32); code4: 2 on each (16); code3: 1 on each (8)
XL6n1 n1 code6 vss dqsd_u8
XL6n2 n2 code6 vss dqsd_u8
XL6n3 n3 code6 vss dqsd_u8
XL6n4 n4 code6 vss dqsd_u8
XL6n5 n5 code6 vss dqsd_u8
XL6n6 n6 code6 vss dqsd_u8
XL6n7 n7 code6 vss dqsd_u8
XL6n8 n8 code6 vss dqsd_u8
XL5n1 n1 code5 vss dqsd_u4
XL5n2 n2 code5 vss dqsd_u4
XL5n3 n3 code5 vss dqsd_u4
XL5n4 n4 code5 vss dqsd_u4
XL5n5 n5 code5 vss dqsd_u4
XL5n6 n6 code5 vss dqsd_u4
XL5n7 n7 code5 vss dqsd_u4
XL5n8 n8 code5 vss dqsd_u4
XL4n1 n1 code4 vss dqsd_u2
XL4n2 n2 code4 vss dqsd_u2
XL4n3 n3 code4 vss dqsd_u2
XL4n4 n4 code4 vss dqsd_u2
XL4n5 n5 code4 vss dqsd_u2
XL4n6 n6 code4 vss dqsd_u2
XL4n7 n7 code4 vss dqsd_u2
XL4n8 n8 code4 vss dqsd_u2
XL3n1 n1 code3 vss dqsd_u1
XL3n2 n2 code3 vss dqsd_u1
XL3n3 n3 code3 vss dqsd_u1
XL3n4 n4 code3 vss dqsd_u1
XL3n5 n5 code3 vss dqsd_u1
XL3n6 n6 code3 vss dqsd_u1
XL3n7 n7 code3 vss dqsd_u1
XL3n8 n8 code3 vss dqsd_u1
* code2: 1 on each of n1..n4, two odd and two even nodes (4)
XL2n1 n1 code2 vss dqsd_u1
XL2n2 n2 code2 vss dqsd_u1
XL2n3 n3 code2 vss dqsd_u1
XL2n4 n4 code2 vss dqsd_u1
* code1: 1 on n5 and n6, one odd and one even (2); code0: 1 on n7 (1)
XL1n5 n5 code1 vss dqsd_u1
XL1n6 n6 code1 vss dqsd_u1
XL0n7 n7 code0 vss dqsd_u1
*
* ---- output: NAND(en, n8) and an inverter ------------------------------------------------------------
* NAND 2/2 um (series NMOS doubled), inverter 3/6 um for the byte's clock spine (eight deskew inputs,
* clk_div and the wire: about 60 fF); eight starved stages and two gates make an even count, so out follows in
XMan o1 n8 oa vss sg13_lv_nmos w=2u l=0.13u ng=1
XMbn oa en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMap o1 n8 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMbp o1 en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMon out o1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMop out o1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
.ends dqs_delay
