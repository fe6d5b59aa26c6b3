* dqs_delay: the byte's strobe-centring delay line of COIR (current-starved, 7-bit code), second cut.
*
* What it does: delays the gated strobe by one of 128 codes, 0 shortest, for both edges; monotonic at tt and
* ff, not at ss's top codes and edges lost at ss_cold (Not met, below). Two identical current-starved
* stages in series, each a loaded node, its sense inverter and a flip:
*   in -> S1 -> y1 -> se1 -> s1 -> fl1 -> f1 -> S2 -> y2 -> se2 -> s2 -> fl2 -> out
* y1 falls on the strobe's rising edge while y2 rises (y2 is anti-phase to y1: se1, fl1 and S2 are three
* inversions), and the other way round on the falling edge. Each node ramps on a mirrored current (NMOS
* source for a falling ramp, PMOS source for a rising one) until its sense trips.
* Code: a unit is a cap_cmim of minimum size (1.14 x 1.14 um, 2.13 fF) behind a switch; bit k has 2^k units,
* half on y1 and half on y2 (bit 0: one unit, on y1). A unit adds C x dV / I to each edge on its node.
* Why two nodes in anti-phase: each strobe edge then sees one falling and one rising ramp carrying the same
* units, so (vdd - Vm)/In + Vm/Ip is the same for both edges whatever the corner does to the trip Vm and to
* the N/P current ratio: the duty cycle does not move with the code. This needs the two stages to be equal
* (same sources, switches, sense and sense load), which is why fl1 is the same inverter as the output
* driver fl2 and why both senses carry about 24 um of gate. Why two and not more: each stage costs about
* 170 ps at code 0 at tt, and the code-0 delay is what the strobe path is short of.
* Why the sense and the flip: a starved stage driven by a slow ramp is switch-limited (the first cut's
* fault); S2's switches see f1, a sharp CMOS edge, so the sources, not the switches, set the ramp.
* Snap: each sense output also turns on a strong device beside its stage's source (fp/fn), so once a node
* has passed its sense the stage finishes the swing through its own switch (which is off on the next edge,
* so the snap never fights it). Every ramp must start from its rail: a node that has not finished its swing
* when the next edge comes starts nearer its trip and shortens that edge. At ss the nodes at code 127
* carry about 170 fF each and use about 300 ps of the 625 ps half period to reach the trip, the sense then
* answers the slow ramp only after about 150 ps, and the snap has the rest; the ss sizes below are set so
* that the four completions (y1 up, y1 down, y2 up, y2 down) end equally late, which keeps the duty cycle
* at the top codes. What is left of a swing (60..80 mV at ss, code 127) still delays the first edge after
* idle against the steady ones (first_ps below). That balance has no margin: at ss, code 127 the duty cycle
* moves about 20 ps per um of the PMOS sources (63 um), and with a sharper, differently skewed edge on `in`
* (the pass gate of the pending dqs_gate rewrite, scratch stand-in) it moved by 50 ps above code 94 at ss.
* The PMOS source width is the trim for the final strobe driver; set it in the lane or a dqs_path bench.
* Units on y1 switch their bottom plate to vdd through a PMOS, units on y2 to vss through an NMOS: between
* bursts y1 rests high and y2 low, and an off unit's floating bottom plate leaks to the rail of its switch.
* With an NMOS switch on y1 (the first cut and the first version of this one) the plate leaked to 0 V under a
* high y1 and the first falling edge drove it 1.1 V below ground into the switch's drain diode: the first
* edge after idle came 104 ps late at code 0 (tt). With the PMOS the plate swings between vdd and about 0.1 V.
*
* Bias: rx_bias.ibias_dly sources 20 uA into the diode mb0 (2/0.5 um); the NMOS sources are its x16 copies
* (32/0.5 um, 2 um fingers like the diode, about 320 uA); a x0.5 copy (10 uA) feeds the PMOS diode mp0
* (2/0.5 um), whose x31.5 copies (63/0.5 um) are the PMOS sources (about 315 uA). Both bias lines carry a MOS
* decoupling capacitor: each switch-on kicks its source's drain by about 0.2 V and couples into the line
* through the source's gate-drain capacitance; on bare lines the currents moved with the code's timing.
* en = 0: the PMOS line to vdd and the NMOS line to vss (no current), y1 held high and y2 low, so out is low.
*
* Designed to (architecture.md dqs_delay row, R9; docs/interfaces.md; the second cut's brief): step <= 8 ps
* at ss, monotonic at every corner, range >= 500 ps at ff, duty-cycle change over the codes <= 10 ps, code-0
* delay <= 350 ps at tt, first edge after idle within 20 ps of the steady delay, with dqs_gate <= 0.7 mW at tt,
* with the lane's load on out (eight deskew inputs and the clock spine, 230 fF).
* Bench: benches/dqs_delay/dqs_delay.sp (`signoff sim signoff/coir.toml dqsdelay --corner C`), delays taken
* at the 8th edge of each run. Figures on the bench as it is now (bias from rx_bias's ibias_dly: 20.05 / 17.0
* / 23.7 uA at tt / ss / ff, 17.3 at ss_cold), commit 27b375c, 2026-12-22 (tt, ss, ff: `signoff sim
* signoff/crossed.toml dqsdelay --corner C`, 20:23..20:43 UTC; the crossings: the lead's runs, started
* 19:44..19:46 UTC):
*           delay_min range step_max/min monotonic dcd    dcd0  d_delay_dvdd idd(127) idd64 first_ps
*   tt      336.0     562.8 5.45/2.67    1         -3.2   -2.5  -45.8        671 uA   562   38.3
*   ss      453.8     680.3 7.14/-9.23   0         -162.7 -1.8  -64.5        581 uA   531   2577
*   ff      252.2     447.4 4.37/2.34    1         +2.6   +0.5  -30.3        719 uA   595   2.8
*   ss_cold no figure: from code 115 an edge is lost (docs/design-notes.md, issue 5, second crossed run)
*   ff_hot_lo 296.3   435.5 4.06/2.06    1         +2.3   +3.0  -33.0        662 uA   547   11.2
*   ss_bcs  439.7     521.2 5.05/2.40    1         -3.3   -2.4  -62.4        595 uA   512   48.7
*   ff_wcs  267.2     597.5 6.01/2.81    1         -5.8   +0.3  -34.6        764 uA   623   26.2
*   (ps unless marked). The sizes and balances described above were set on the bench's earlier flat 20 uA
*   (then: ss 442.5 / 589.8 ps, dcd -7.2, monotonic; ff 264.1 / 505.6 ps): with the real 17.0 / 17.3 uA at
*   ss / ss_cold the top codes' nodes no longer finish their swing in the half period (ss: monotonic 0, dcd
*   -163 ps; ss_cold: edges lost). Not mended in this cut; see the design note.
* Not met: ss and ss_cold at the top codes (above); first_ps (the first edge after idle is late by the
* unfinished swing: over 20 ps from code 111 at tt and, on the flat 20 uA, from code 81 at ss); power
* (562 uA at code 64 is 0.67 mW at tt, with dqs_gate's 0.1 mW 0.77 mW
* against 0.7; the lane's 230 fF takes 0.27 mW and 64 minimum units 0.16 mW of it, so 0.5 mW is out of reach
* with cmim units; the sense, flip, snap and switch sizes are what lets the ss top codes finish: 15 uA less
* of them (scratch) cost 4 ps of ss duty cycle and 9 ps of ff range).
* en = 0 expects `in` low (dqs_gate holds it low while closed): with `in` high the y1 clamp fights the snap
* and draws about 50 uA.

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
.subckt dqsd_c32 n b
X1 n b dqsd_c16
X2 n b dqsd_c16
.ends dqsd_c32

.subckt dqs_delay in out code6 code5 code4 code3 code2 code1 code0 ibias en vdd vss
*
* ---- bias ---------------------------------------------------------------------------------------------
* input diode 2/0.5 um at 20 uA (Vov about 0.1 V); L = 0.5 um for matching and output resistance
XMb0 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* x0.5 copy (10 uA) into the PMOS diode, switched off by en; half the current of a x1 copy, same PMOS sources
XMb1 pb ibias nb1 vss sg13_lv_nmos w=1u l=0.5u ng=1
XMb1s nb1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMp0 pb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
* en = 0: pb to vdd and the NMOS line to vss (minimum devices; wake is set by the decoupling, about 50 ns)
XMi1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi2 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMpen pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMnen ibias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* line decoupling, 20 x 10 um MOS gates (about 1 pF on the NMOS line, 1.5 pF on the PMOS line): keeps each
* switch-on kick on the lines to a few mV
XDn vss ibias vss vss sg13_lv_nmos w=20u l=10u ng=2
XDp vdd pb vdd vdd sg13_lv_pmos w=20u l=10u ng=2
*
* ---- S1: starved inverter, in -> y1 --------------------------------------------------------------------
* sources: x16 NMOS (320 uA), x31.5 PMOS on the 10 uA diode (315 uA); the currents set the range (505 ps
* at ff, average step 4.0 ps at ff and 4.6 ps at ss) and their ratio balances the falling and rising ramps so
* that both stages' completions at ss end alike (the ss duty cycle at code 127 moves about 20 ps per 1.5 % of
* ratio). Switches 8/3 um (P/N): the snap's current passes them, and at ss code 127 their resistance times
* the node's 170 fF is what limits the completion (with 7/2.5 um the ss code-127 run no longer settled);
* they load `in` with about 16 fF (dqs_gate's 1.2/2.4 um output stage drives it)
XMps1 ps1 pb vdd vdd sg13_lv_pmos w=63u l=0.5u ng=32
XMp1 y1 in ps1 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMn1 y1 in ns1 vss sg13_lv_nmos w=3u l=0.13u ng=2
XMns1 ns1 ibias vss vss sg13_lv_nmos w=32u l=0.5u ng=16
* snap of S1, on once s1 (= not y1) has tripped: 5 um P, 3.5 um N. The stages' snaps differ (S2: 9 um P,
* 1.5 um N): with the source ratio they make the unfinished swings equal for both edges at ss, code 127
* (found by scan; with equal 5/1.5 um snaps and the ratio that balances tt, ss was 43 ps off at code 127)
XMfp1 ps1 s1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
XMfn1 ns1 s1 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
* sense of y1: 3/6 um, trip near vdd/2; its load is fl1 (15 um) and the snaps (8.5 um). Smaller senses answer
* the slow ramps later (the lag grows as 1/sqrt(slope)) and leave the snap less of the half period; larger
* ones add to the node's own capacitance and to the code-0 delay (2.5/5 um: +7 ps at code 0)
XMse1n s1 y1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMse1p s1 y1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
* flip: 5/10 um, the same inverter as the output driver fl2, so that se1 and se2 see equal loads; it gives S2
* a sharp edge of y1's polarity (the third inversion that makes y2 anti-phase)
XMfl1n f1 s1 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMfl1p f1 s1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
*
* ---- S2: starved inverter, f1 -> y2 (a copy of S1 but for the snap sizes) -----------------------------
XMps2 ps2 pb vdd vdd sg13_lv_pmos w=63u l=0.5u ng=32
XMp2 y2 f1 ps2 vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMn2 y2 f1 ns2 vss sg13_lv_nmos w=3u l=0.13u ng=2
XMns2 ns2 ibias vss vss sg13_lv_nmos w=32u l=0.5u ng=16
* snap of S2: 9 um P, 1.5 um N (see S1); se2's load (fl2 15 um + snaps 10.5 um) then equals se1's within 2 um
XMfp2 ps2 s2 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4
XMfn2 ns2 s2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* sense of y2: equal to se1
XMse2n s2 y2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMse2p s2 y2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4
* output driver: 5/10 um into the lane's 230 fF (about FO15: edges about 100 ps at tt); P/N 2 keeps the
* fixed duty-cycle offset at code 0 within 3 ps (4/10 um gave 10..20 ps)
XMfl2n out s2 vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMfl2p out s2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5
*
* en = 0 holds y2 low and y1 high (out low, s1 and s2 defined); minimum devices, off in use
XMcl y2 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMch y1 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
*
* ---- code inverters: the gates of y1's PMOS unit switches (static) ----------------------------------------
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
* ---- switched loads: 127 units, bit k = 2^k units, half on each node ------------------------------------
* y2 (rests low): NMOS switch to vss, 0.15 um a unit: 4.9 kohm x 2.13 fF = 10 ps at tt, and 0.14 fF of drain
* left on the node when off. y1 (rests high): PMOS switch to vdd, 0.2 um a unit (0.15 um lagged the fast
* low-code edges enough to shorten every step that carries into bit 2 or higher by about 2 ps at ss; 0.45 um
* added 40 ps to the code-0 delay at ss in drain capacitance). A group's switch is one single-finger device of N units'
* width: a two-finger switch shares its drain and leaves a third less off-state load a unit, so the groups'
* off loads no longer add up to the same total at a carry (63 -> 64 stepped 12 ps at tt in the first cut).
X6a y1 b6a dqsd_c32
XS6a b6a cb6 vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=1
X6b y2 b6b dqsd_c32
XS6b b6b code6 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1
X5a y1 b5a dqsd_c16
XS5a b5a cb5 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1
X5b y2 b5b dqsd_c16
XS5b b5b code5 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
X4a y1 b4a dqsd_c8
XS4a b4a cb4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
X4b y2 b4b dqsd_c8
XS4b b4b code4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
X3a y1 b3a dqsd_c4
XS3a b3a cb3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
X3b y2 b3b dqsd_c4
XS3b b3b code3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
X2a y1 b2a dqsd_c2
XS2a b2a cb2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
X2b y2 b2b dqsd_c2
XS2b b2b code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
X1a y1 b1a dqsd_c1
XS1a b1a cb1 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
X1b y2 b1b dqsd_c1
XS1b b1b code1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* bit 0: one unit, on y1 (its half-unit share of the duty cycle is under 1 ps at tt)
X0a y1 b0a dqsd_c1
XS0a b0a cb0 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1
.ends dqs_delay
