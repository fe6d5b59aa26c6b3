* deskew: per-bit clock delay of COIR's read path (one DQ bit), second cut.
*
* clk_in is the byte's gated, delayed strobe (CMOS, 800 MHz, from dqs_delay); clk_e follows it, clk_o is its
* complement, both for the two StrongARM latches of dfe and for deser2to8.
*
* Topology: a coarse turnaround line (code5, code4) with fine switched loads (code3..code0), then a phase
* splitter and the output drivers.
* - Coarse: the clock runs forward through cells 0, 2, 4 (each a NAND gate g enabled by the code, then an
*   inverter) to the turnaround cell C = 2*code5 + code4, whose NAND u turns it back into the return chain
*   (an inverter, then a NAND r merging the next cell's u). Code C adds C coarse steps of four gate delays
*   (NAND, inverter, inverter, NAND: every step passes one rising and one falling edge of each kind, so the
*   duty cycle does not move with C). Cells beyond the turnaround are held still (forward gate closed), the
*   ones before it pass through (their u held high): only the active path switches.
*     e0 = C >= 1 opens g0, e1 = code5 = C >= 2 opens g2, e2 = C >= 3 opens g4; u0, u2, u4 turn when
*     C = 0, 1, 2 (their enable is the complement), u6 always (last cell).
* - Fine: every turnaround node u0, u2, u4, u6 carries the same 15 switched unit cells (code3: 8, code2: 4,
*   code1: 2, code0: 1), a cap_cmim each whose bottom plate a PMOS switch ties to vdd when its bit is 1.
*   Only the active cell's u moves, so the fine step is one unit cell's delay at whatever coarse code; the
*   fine code counts cells, monotonic by construction. A coarse step (about 17.5 fine steps at tt, 16 at ss,
*   20 at ff) is larger than the fine range (15 steps) at tt, ss and ff, so code = 16 C + fine is monotonic
*   across the coarse boundaries there. Not at the crossed corners (run of 27b375c, 2026-12-22): the ratio
*   runs from about 14.5 (ss_cold: a boundary step of -5.4 ps, not monotonic) to 21.5 (ff_hot_lo: 37.0 ps;
*   ss_bcs 40.1 ps), because the coarse step scales with MOS capacitance and the fine step with cmim. Open:
*   docs/design-notes.md, "issue 5, second crossed run: deskew".
* - Switch polarity: every u idles high (clk_in idles low), so the cells switch to vdd through PMOS: an off
*   cell's floating plate then rests at vdd and only swings below it, never forward-biasing its junction.
*   (The first cut's NMOS switches on idle-high nodes pumped their plates below ground, which made the first
*   edge after idle about 90 ps late.)
* - Splitter: clk_e through an inverter (e1) and its driver, clk_o through an always-on transmission gate (o1)
*   and its driver; weak cross-coupled inverters pull e1 and o1 into complementary crossings.
* Why a coarse line (second cut): the first cut's eight loaded inverter stages cost 521 ps at code 0 at tt.
* Switched loads alone cannot be made much shorter: each loaded node must settle within the 625 ps half
* period at ss, and with MOS drive and cmim both spreading about 2.5x from ff to ss, the 320 ps needed at ff
* takes at least six or seven loaded nodes. The coarse line keeps the code-0 path at four gates (u0, r0, e1,
* driver), which is also about the fewest that take a 7 fF input to two 50 fF loads (FO4 is about 70 ps at
* tt in this kit), and its spread from ff to ss is about 2.0 rather than 2.5.
*
* Designed to (docs/interfaces.md, architecture.md): 64 codes, 0 shortest, monotonic; range >= 320 ps at ff;
* step <= 30 ps at ss (target 12); clk_e and clk_o crossings within 10 ps; 20-80% edges of about 50 ps at tt
* into 50 fF each (30 fF StrongARM clock + 20 fF deserialiser, the bench's loads); <= 0.5 mW at tt, 800 MHz,
* at the worst code, with those loads. Input load on clk_in: about 7 fF (g0 and u0).
* Second cut, bench figures (tt / ss / ff): code-0 delay 206 / 284 / 153 ps, range 501 / 716 / 358 ps,
* largest step 20.2 / 13.7 / 26.0 ps (the coarse boundaries; fine steps 7.4 / 11.4 / 4.9), smallest step
* 6.5 / 8.8 / 4.3 ps, clk_e-clk_o skew 3.7 / 5.1 / 2.9 ps, duty-cycle change 4.2 / 7.7 / 5.4 ps, supply
* 354 / 332 / 380 uA at the worst code (425 uW at tt), first edge after idle within 0.4 / 7.8 / 0.3 ps.
* Bench: benches/deskew/deskew.sp prints step_ps, range_ps, monotonic, step_min_ps, skew_eo_ps, delay_min_ps,
* rise_ps, fall_ps, dcd_ps, idd_ua, first_ps.
* Codes are static CMOS levels from the logic's registers; they drive gates only.
.subckt deskew clk_in code5 code4 code3 code2 code1 code0 clk_e clk_o vdd vss
*
* ---- code inverters and coarse decoder (static; minimum devices) ----
XMc0n cb0 code0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMc0p cb0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMc1n cb1 code1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMc1p cb1 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMc2n cb2 code2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMc2p cb2 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMc3n cb3 code3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMc3p cb3 code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMc4n cb4 code4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMc4p cb4 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMc5n cb5 code5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMc5p cb5 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* e0 = code5 | code4 = NAND(cb5, cb4); eb0 its complement
XMd0n1 e0 cb5 d0s vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMd0n2 d0s cb4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMd0p1 e0 cb5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMd0p2 e0 cb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMd1n eb0 e0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMd1p eb0 e0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* eb2 = NAND(code5, code4); e2 = code5 & code4 its complement (e1 is code5 itself, eb1 is cb5)
XMd2n1 eb2 code5 d2s vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMd2n2 d2s code4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMd2p1 eb2 code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMd2p2 eb2 code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMd3n e2 eb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMd3p e2 eb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
*
* ---- forward path. NAND sizes: series NMOS 1.0 um against PMOS 1.1 um balances rise and fall at this
* load (one forward inverter and one turnaround NAND); the clock input on the NMOS next to the output.
* g0 = NAND(clk_in, e0) -> x1; with u0 it is clk_in's whole load (about 7 fF)
XMg0n1 x1 clk_in g0s vss sg13_lv_nmos w=1.0u l=0.13u ng=2
XMg0n2 g0s e0 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=2
XMg0p1 x1 clk_in vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=2
XMg0p2 x1 e0 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=2
* forward inverter of cell 0: half the size of the others (0.5/1.0). g0 switches on clk_in's sharp edge,
* faster than g2 and g4 on x2 and x4; at full size the first coarse step came out 7 ps short of the others
XMf1n x2 x1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMf1p x2 x1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=2
* g2 = NAND(x2, code5) -> x3
XMg2n1 x3 x2 g2s vss sg13_lv_nmos w=1.0u l=0.13u ng=2
XMg2n2 g2s code5 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=2
XMg2p1 x3 x2 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=2
XMg2p2 x3 code5 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=2
* forward inverter (1.0/2.0: drives the next cell's g and u, about 10 fF, with a sharp edge)
XMf3n x4 x3 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=2
XMf3p x4 x3 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
* g4 = NAND(x4, e2) -> x5
XMg4n1 x5 x4 g4s vss sg13_lv_nmos w=1.0u l=0.13u ng=2
XMg4n2 g4s e2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=2
XMg4p1 x5 x4 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=2
XMg4p2 x5 e2 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=2
XMf5n x6 x5 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=2
XMf5p x6 x5 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
* dummy forward gate on x6 (output held high): x6 carries the same load as x2 and x4
XMg6n1 g6o x6 g6s vss sg13_lv_nmos w=1.0u l=0.13u ng=2
XMg6n2 g6s vss vss vss sg13_lv_nmos w=1.0u l=0.13u ng=2
XMg6p1 g6o x6 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=2
XMg6p2 g6o vss vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=2
*
* ---- turnaround NANDs u = NAND(x, turn enable). 1.3/1.3: drives the fine cells (one unit cell adds about
* 7 ps at tt) and r's input; the series NMOS as wide as the PMOS balances the fine step's rising and falling
* edges at tt (within 0.4 ps a cell)
XMu0n1 u0 clk_in u0s vss sg13_lv_nmos w=1.3u l=0.13u ng=2
XMu0n2 u0s eb0 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=2
XMu0p1 u0 clk_in vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=2
XMu0p2 u0 eb0 vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=2
XMu2n1 u2 x2 u2s vss sg13_lv_nmos w=1.3u l=0.13u ng=2
XMu2n2 u2s cb5 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=2
XMu2p1 u2 x2 vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=2
XMu2p2 u2 cb5 vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=2
XMu4n1 u4 x4 u4s vss sg13_lv_nmos w=1.3u l=0.13u ng=2
XMu4n2 u4s eb2 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=2
XMu4p1 u4 x4 vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=2
XMu4p2 u4 eb2 vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=2
* u6: the last cell always turns (its enable tied high); a NAND like the others so that its step matches
XMu6n1 u6 x6 u6s vss sg13_lv_nmos w=1.3u l=0.13u ng=2
XMu6n2 u6s vdd vss vss sg13_lv_nmos w=1.3u l=0.13u ng=2
XMu6p1 u6 x6 vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=2
XMu6p2 u6 vdd vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=2
*
* ---- return path: r = NAND(u, next return), then an inverter. 1.6/1.8 NANDs and 1.0/2.0 inverters set the
* coarse step (about 130 ps at tt, 17.5 fine steps) at moderate power; r6's second input tied high
XMr6n1 r6 u6 r6s vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XMr6n2 r6s vdd vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XMr6p1 r6 u6 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
XMr6p2 r6 vdd vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
XMr5n r5 r6 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=2
XMr5p r5 r6 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
XMr4n1 r4 u4 r4s vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XMr4n2 r4s r5 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XMr4p1 r4 u4 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
XMr4p2 r4 r5 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
XMr3n r3 r4 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=2
XMr3p r3 r4 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
XMr2n1 r2 u2 r2s vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XMr2n2 r2s r3 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XMr2p1 r2 u2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
XMr2p2 r2 r3 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
XMr1n r1 r2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=2
XMr1p r1 r2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2
* r0 = NAND(u0, r1) drives the splitter (e1, the gate and clk_o's driver behind it, about 40 fF): 3/3.6
XMr0n1 r0 u0 r0s vss sg13_lv_nmos w=3u l=0.13u ng=2
XMr0n2 r0s r1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMr0p1 r0 u0 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2
XMr0p2 r0 r1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2
*
* ---- fine cells: 15 unit cells on each u. Switch PMOS 0.3 um a cell (2.4, 1.2, 0.6, 0.3 um for 8, 4, 2, 1
* cells): with half that, the plate bounced while u moved and a lone cell counted 30% more than one of a
* group (steps of 2.6 ps next to 6 ps at ff); at 0.3 um all bits give the same step a cell within 10%. Their
* junctions (an off cell's residual load) cost the code-0 path about 10 ps at tt.
* fine cells on u0: 1.16 um squares (smaller than the others: u0 is driven straight from clk_in's sharp edge,
* which makes its cells count for about 15% more; sized so that its step matches the other three cells'
XCf0b3a u0 f0b3 cap_cmim w=1.16u l=1.16u
XCf0b3b u0 f0b3 cap_cmim w=1.16u l=1.16u
XCf0b3c u0 f0b3 cap_cmim w=1.16u l=1.16u
XCf0b3d u0 f0b3 cap_cmim w=1.16u l=1.16u
XCf0b3e u0 f0b3 cap_cmim w=1.16u l=1.16u
XCf0b3f u0 f0b3 cap_cmim w=1.16u l=1.16u
XCf0b3g u0 f0b3 cap_cmim w=1.16u l=1.16u
XCf0b3h u0 f0b3 cap_cmim w=1.16u l=1.16u
XCf0b2a u0 f0b2 cap_cmim w=1.16u l=1.16u
XCf0b2b u0 f0b2 cap_cmim w=1.16u l=1.16u
XCf0b2c u0 f0b2 cap_cmim w=1.16u l=1.16u
XCf0b2d u0 f0b2 cap_cmim w=1.16u l=1.16u
XCf0b1a u0 f0b1 cap_cmim w=1.16u l=1.16u
XCf0b1b u0 f0b1 cap_cmim w=1.16u l=1.16u
XCf0b0a u0 f0b0 cap_cmim w=1.16u l=1.16u
* fine cells on u2: 1.25 um squares (about 2.3 fF, one fine step: 7.4 ps at tt, 11.4 at ss, 4.9 at ff)
XCf2b3a u2 f2b3 cap_cmim w=1.25u l=1.25u
XCf2b3b u2 f2b3 cap_cmim w=1.25u l=1.25u
XCf2b3c u2 f2b3 cap_cmim w=1.25u l=1.25u
XCf2b3d u2 f2b3 cap_cmim w=1.25u l=1.25u
XCf2b3e u2 f2b3 cap_cmim w=1.25u l=1.25u
XCf2b3f u2 f2b3 cap_cmim w=1.25u l=1.25u
XCf2b3g u2 f2b3 cap_cmim w=1.25u l=1.25u
XCf2b3h u2 f2b3 cap_cmim w=1.25u l=1.25u
XCf2b2a u2 f2b2 cap_cmim w=1.25u l=1.25u
XCf2b2b u2 f2b2 cap_cmim w=1.25u l=1.25u
XCf2b2c u2 f2b2 cap_cmim w=1.25u l=1.25u
XCf2b2d u2 f2b2 cap_cmim w=1.25u l=1.25u
XCf2b1a u2 f2b1 cap_cmim w=1.25u l=1.25u
XCf2b1b u2 f2b1 cap_cmim w=1.25u l=1.25u
XCf2b0a u2 f2b0 cap_cmim w=1.25u l=1.25u
* fine cells on u4: 1.25 um squares (about 2.3 fF, one fine step: 7.4 ps at tt, 11.4 at ss, 4.9 at ff)
XCf4b3a u4 f4b3 cap_cmim w=1.25u l=1.25u
XCf4b3b u4 f4b3 cap_cmim w=1.25u l=1.25u
XCf4b3c u4 f4b3 cap_cmim w=1.25u l=1.25u
XCf4b3d u4 f4b3 cap_cmim w=1.25u l=1.25u
XCf4b3e u4 f4b3 cap_cmim w=1.25u l=1.25u
XCf4b3f u4 f4b3 cap_cmim w=1.25u l=1.25u
XCf4b3g u4 f4b3 cap_cmim w=1.25u l=1.25u
XCf4b3h u4 f4b3 cap_cmim w=1.25u l=1.25u
XCf4b2a u4 f4b2 cap_cmim w=1.25u l=1.25u
XCf4b2b u4 f4b2 cap_cmim w=1.25u l=1.25u
XCf4b2c u4 f4b2 cap_cmim w=1.25u l=1.25u
XCf4b2d u4 f4b2 cap_cmim w=1.25u l=1.25u
XCf4b1a u4 f4b1 cap_cmim w=1.25u l=1.25u
XCf4b1b u4 f4b1 cap_cmim w=1.25u l=1.25u
XCf4b0a u4 f4b0 cap_cmim w=1.25u l=1.25u
* fine cells on u6: 1.25 um squares (about 2.3 fF, one fine step: 7.4 ps at tt, 11.4 at ss, 4.9 at ff)
XCf6b3a u6 f6b3 cap_cmim w=1.25u l=1.25u
XCf6b3b u6 f6b3 cap_cmim w=1.25u l=1.25u
XCf6b3c u6 f6b3 cap_cmim w=1.25u l=1.25u
XCf6b3d u6 f6b3 cap_cmim w=1.25u l=1.25u
XCf6b3e u6 f6b3 cap_cmim w=1.25u l=1.25u
XCf6b3f u6 f6b3 cap_cmim w=1.25u l=1.25u
XCf6b3g u6 f6b3 cap_cmim w=1.25u l=1.25u
XCf6b3h u6 f6b3 cap_cmim w=1.25u l=1.25u
XCf6b2a u6 f6b2 cap_cmim w=1.25u l=1.25u
XCf6b2b u6 f6b2 cap_cmim w=1.25u l=1.25u
XCf6b2c u6 f6b2 cap_cmim w=1.25u l=1.25u
XCf6b2d u6 f6b2 cap_cmim w=1.25u l=1.25u
XCf6b1a u6 f6b1 cap_cmim w=1.25u l=1.25u
XCf6b1b u6 f6b1 cap_cmim w=1.25u l=1.25u
XCf6b0a u6 f6b0 cap_cmim w=1.25u l=1.25u
XMs0b3 f0b3 cb3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMs0b2 f0b2 cb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XMs0b1 f0b1 cb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMs0b0 f0b0 cb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMs2b3 f2b3 cb3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMs2b2 f2b2 cb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XMs2b1 f2b1 cb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMs2b0 f2b0 cb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMs4b3 f4b3 cb3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMs4b2 f4b2 cb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XMs4b1 f4b1 cb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMs4b0 f4b0 cb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMs6b3 f6b3 cb3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XMs6b2 f6b2 cb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XMs6b1 f6b1 cb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMs6b0 f6b0 cb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
*
* ---- splitter and drivers ----
* e1: inverter 2.2/4.4 (about the gate's delay into clk_e's driver, so that e1 and o1 cross together)
XMe1n e1 r0 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2
XMe1p e1 r0 vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=4
* o1: always-on transmission gate 2/4, r0 passed without inversion to clk_o's driver
XMtgn r0 vdd o1 vss sg13_lv_nmos w=2u l=0.13u ng=2
XMtgp r0 vss o1 vdd sg13_lv_pmos w=4u l=0.13u ng=4
* cross-coupled keepers (0.2/0.4, weak: they align the crossings without much contention current)
XMkan o1 e1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XMkap o1 e1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XMkbn e1 o1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XMkbp e1 o1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
* clk_e driver 3.0/6.2: 50 fF with about 45 ps 20-80% edges at tt; the PMOS a little over twice the NMOS
* evens clk_e's rising and falling delays
XMden clk_e e1 vss vss sg13_lv_nmos w=3.0u l=0.13u ng=2
XMdep clk_e e1 vdd vdd sg13_lv_pmos w=6.2u l=0.13u ng=4
* clk_o driver 4.6/7.0: skewed against clk_e's to make up for the gate's slower edge at o1, which sets both
* of clk_o's crossings against clk_e's within 3 ps at tt, 6 at ss
XMdon clk_o o1 vss vss sg13_lv_nmos w=4.6u l=0.13u ng=4
XMdop clk_o o1 vdd vdd sg13_lv_pmos w=7.0u l=0.13u ng=4
.ends deskew
