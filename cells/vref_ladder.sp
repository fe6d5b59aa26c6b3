* vref_ladder: the byte's VREF, one for eight DQ receivers.
* Two resistor strings (a dual-string DAC, 3 + 3 bits), every resistor a long rppd of about the same length:
*   coarse string, vddq to vss: RT (93.5 units) | RC0..RC7 (8 units each, taps T0..T8 = codes 0, 8, .., 64) |
*     RB (31.5 units) | foot switch. One unit is a code step, about 50 ohm; the string is 9.45 kohm, 64 uA
*     at tt (55..74 over corners and crossings).
*   fine string, 10 kohm: two 8:1 trees on code5..3 connect it across the one coarse segment T(j)..T(j+1)
*     (j = code[5:3]); its nodes n0..n7 (n0 is T(j)) are eighths of the segment, and a third 8:1 tree on
*     code2..0 takes one of them to vref.
* VREF(code) = vddq (31.5 + code) / 189: 0.100 V at code 0, 0.300 V at code 63 for VDDQ = 0.6 V, 3.17 mV a step.
* Monotonic by construction: inside a segment the fine string is a series of resistors; across a boundary,
*   code 8j+7 lies below T(j+1) as loaded by segment j, code 8j+8 above T(j+1) as loaded by segment j+1, and
*   loading segment j pulls T(j+1) down while loading segment j+1 pushes it up.
* Ratiometric over corners: the body of rppd has +170 ppm/K, its heads -950 ppm/K, and only the body moves with
*   the sheet corner, so pieces of different head share would split apart at ss and ff (a 100 ohm unit is 35%
*   heads, a 3 kohm one 1%). Every resistor here is 12..20 um long (heads 1..2% of it) and is sized by its
*   width, so all of them have the same make-up and move together: VREF is within 0.08 mV of the ratio at
*   tt, ss and ff. Every resistor is two in parallel (m=2) and every switch has twice the fingers of the
*   first cut, so each resistance halved and each ratio held exactly (issue 5's mend, below).
* Why two strings: a 64-tap string needs 63 tap resistors and a 126-switch tree; this one has 18 resistors
*   and 42 switches, because VREF is a DC node in the lane's long transient and every device costs time there.
* The fine string loads the selected segment (400 ohm in parallel with 10 kohm, 4%) and the coarse trees add
*   their on-resistance to its ends; both would make each segment's last step about 35% short of the others.
*   The top piece RFY is shorter than the others by that much, so the step is even: 3.15..3.20 mV at tt.
* en = 0 opens the coarse string at its foot (no current) and leaves vref floating toward vddq.
* The port list has no vdd: the decoder's six inverters run from en (a CMOS 1 is vdd), so they need no supply
*   of their own and are dead, like the string, while en = 0.
* Designed to (bench benches/vref_ladder/vref.sp, `signoff sim signoff/coir.toml vref`): vref_lo_mv 100,
*   vref_hi_mv 300, step_max_mv <= 3.5, monotonic 1, kick_mv <= 2 (eight rx_amp inputs switching
*   0 -> 0.36 V together, about 45 fC) at every corner and crossing, i_vddq_ua about 64 (55..74),
*   settling of a code change to half a step within 2 us.
* Issue 5 (crossed corners): at ss, 1.14 V, -40 C the first cut kicked 2.60 mV (its NMOS decap falls to
*   0.96 fF/um2 at 0.17 V there, against 2.7 at tt), over the 2 mV of architecture.md. The decap grew by half
*   (4400 -> 6800 um2, 1.72 mV at ss_cold), which alone slowed a code change's settling from 2.3 to over
*   3 us at tt, so both strings' resistances were halved (m=2, switches doubled) to win it back: 1.3..1.8 us
*   at tt, for 19 uW more from VDDQ (docs/design-notes.md, "vref_ladder: the decap lost its depth at the slow, cold crossing"; `signoff sim signoff/crossed.toml vref --corner C`).
* Devices: 18 rppd (each m=2), 56 MOS (42 switches, 12 in inverters, foot, decap), 2 cap_cmim.

* ---- coarse 8:1 tree: picks one of the coarse taps for one end of the fine string ----
* NMOS w=80u (8 fingers) l=0.13u: about 8..23 ohm each at 0.1..0.3 V with a 1.14..1.26 V gate, 25..65
* ohm for three in series. The fine string's 2.5 uA flows through two such chains, so their resistance
* shortens each segment's last step by 2 x Ron / 1.25 kohm (4..10%); RFY takes the typical part out, and the
* width keeps what is left over codes and corners to +-2% of a step. Twice the first cut's width, as the
* strings' resistances halved, so the ratio is the same. Eighty microns of gate load the inverters with
* 1.6 pF at most, which they charge once a code change (tens of ns, against microseconds of settling).
.subckt vref_ladder_mux8c i0 i1 i2 i3 i4 i5 i6 i7 y s0 s0b s1 s1b s2 s2b vss
XA0 i0 s0b a0 vss sg13_lv_nmos w=80u l=0.13u ng=8
XA1 i1 s0 a0 vss sg13_lv_nmos w=80u l=0.13u ng=8
XA2 i2 s0b a1 vss sg13_lv_nmos w=80u l=0.13u ng=8
XA3 i3 s0 a1 vss sg13_lv_nmos w=80u l=0.13u ng=8
XA4 i4 s0b a2 vss sg13_lv_nmos w=80u l=0.13u ng=8
XA5 i5 s0 a2 vss sg13_lv_nmos w=80u l=0.13u ng=8
XA6 i6 s0b a3 vss sg13_lv_nmos w=80u l=0.13u ng=8
XA7 i7 s0 a3 vss sg13_lv_nmos w=80u l=0.13u ng=8
XB0 a0 s1b b0 vss sg13_lv_nmos w=80u l=0.13u ng=8
XB1 a1 s1 b0 vss sg13_lv_nmos w=80u l=0.13u ng=8
XB2 a2 s1b b1 vss sg13_lv_nmos w=80u l=0.13u ng=8
XB3 a3 s1 b1 vss sg13_lv_nmos w=80u l=0.13u ng=8
XC0 b0 s2b y vss sg13_lv_nmos w=80u l=0.13u ng=8
XC1 b1 s2 y vss sg13_lv_nmos w=80u l=0.13u ng=8
.ends vref_ladder_mux8c

* ---- fine 8:1 tree: picks one node of the fine string for vref ----
* NMOS w=4u (2 fingers) l=0.13u: 0.2..0.45 kohm each, 0.5..1.5 kohm for three in series. It carries only
* the decap's recharge and leakage, so its resistance makes no static error; it adds its 0.5..1.5 kohm to
* the strings' 3..5 kohm of source resistance in the settling (halved with them for the larger decap).
.subckt vref_ladder_mux8f i0 i1 i2 i3 i4 i5 i6 i7 y s0 s0b s1 s1b s2 s2b vss
XA0 i0 s0b a0 vss sg13_lv_nmos w=4u l=0.13u ng=2
XA1 i1 s0 a0 vss sg13_lv_nmos w=4u l=0.13u ng=2
XA2 i2 s0b a1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XA3 i3 s0 a1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XA4 i4 s0b a2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XA5 i5 s0 a2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XA6 i6 s0b a3 vss sg13_lv_nmos w=4u l=0.13u ng=2
XA7 i7 s0 a3 vss sg13_lv_nmos w=4u l=0.13u ng=2
XB0 a0 s1b b0 vss sg13_lv_nmos w=4u l=0.13u ng=2
XB1 a1 s1 b0 vss sg13_lv_nmos w=4u l=0.13u ng=2
XB2 a2 s1b b1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XB3 a3 s1 b1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XC0 b0 s2b y vss sg13_lv_nmos w=4u l=0.13u ng=2
XC1 b1 s2 y vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends vref_ladder_mux8f

.subckt vref_ladder vddq vref code5 code4 code3 code2 code1 code0 en vss

* ---- enable: the coarse string's foot switch ----
* NMOS W=200u (20 fingers) at Vgs = 1.2 V: about 3 ohm in series with 9.45 kohm, a 0.2 mV rise of every
* code, taken into RB's length at tt; en = 0 opens it and the string draws nothing (leakage 30..120 nA).
XMEN foot en vss vss sg13_lv_nmos w=200u l=0.13u ng=20

* ---- coarse string ----
* A unit is the step, vddq / 189 / 64 uA, about 50 ohm (each resistor two in parallel, m=2). Every piece is rppd about 18 um long, so the heads
* are 1..2% of each and the ratios hold over corners and temperature; the widths set the values.
* RB, 31.5 units (1.58 kohm): w = 6u x 8 / 31.5; its length trimmed so that code 0 is 100.0 mV at tt.
XRB foot t0 vss rppd w=1.5u l=18u b=0 m=2
* RC0..RC7, 8 units each (400 ohm), one coarse segment: w=6u; the length sets the string's current at tt
* (64 uA); the fine string (10 kohm) loads it by 4%.
XRC0 t0 t1 vss rppd w=6u l=18.235u b=0 m=2
XRC1 t1 t2 vss rppd w=6u l=18.235u b=0 m=2
XRC2 t2 t3 vss rppd w=6u l=18.235u b=0 m=2
XRC3 t3 t4 vss rppd w=6u l=18.235u b=0 m=2
XRC4 t4 t5 vss rppd w=6u l=18.235u b=0 m=2
XRC5 t5 t6 vss rppd w=6u l=18.235u b=0 m=2
XRC6 t6 t7 vss rppd w=6u l=18.235u b=0 m=2
XRC7 t7 t8 vss rppd w=6u l=18.235u b=0 m=2
* RT, 93.5 units above tap 64 (4.65 kohm): the kit's narrowest rppd (0.5 um); its length trimmed so that
* code 63 is 300.0 mV at tt.
XRT t8 vddq vss rppd w=0.5u l=18.205u b=0 m=2

* ---- coarse select: the fine string's bottom end (lo) to T(j), its top end (hi) to T(j+1) ----
XML t0 t1 t2 t3 t4 t5 t6 t7 lo code3 c3b code4 c4b code5 c5b vss vref_ladder_mux8c
XMH t1 t2 t3 t4 t5 t6 t7 t8 hi code3 c3b code4 c4b code5 c5b vss vref_ladder_mux8c

* ---- fine string, lo to hi: seven steps of 1.25 kohm and a shortened top piece ----
* RF, 1.25 kohm (w=2u l=19.4u, m=2): the string of eight is 25 times the segment it spans, so its load on the
* coarse string is 4%, which RFY corrects. Larger would slow the decap's settling, which the strings' source
* resistance (up to 5 kohm, at n4 of the top segment) sets: with the first cut's 2.5 kohm and 4400 um2 of
* decap code 0 -> 60 settled in 2.3 us at tt (3.3 us with 5 kohm); with the larger decap, 3 us or more at
* 2.5 kohm and 1.8 us at 1.25 kohm.
XRF0 lo n1 vss rppd w=2u l=19.4u b=0 m=2
XRF1 n1 n2 vss rppd w=2u l=19.4u b=0 m=2
XRF2 n2 n3 vss rppd w=2u l=19.4u b=0 m=2
XRF3 n3 n4 vss rppd w=2u l=19.4u b=0 m=2
XRF4 n4 n5 vss rppd w=2u l=19.4u b=0 m=2
XRF5 n5 n6 vss rppd w=2u l=19.4u b=0 m=2
XRF6 n6 n7 vss rppd w=2u l=19.4u b=0 m=2
* RFY, n7 to hi: one step (1.25 kohm) less the two coarse chains' on-resistance (2 x 0.045 kohm) and the
* fine string's load on the segment (4% of 8 steps, 0.4 kohm): 0.8 kohm, its length trimmed at tt so that
* the step across a segment boundary equals the step inside one.
XRFY n7 hi vss rppd w=2u l=12.225u b=0 m=2

* ---- fine select: one of n0..n7 to vref ----
XMF lo n1 n2 n3 n4 n5 n6 n7 vref code0 c0b code1 c1b code2 c2b vss vref_ladder_mux8f

* ---- decoder inverters (code complements), supplied from en ----
* minimum size: each drives the gates of at most eight switches (1.6 pF in the coarse trees) once a code
* change; VREF's settling (microseconds) hides their edges.
XI0N c0b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI0P c0b code0 en en sg13_lv_pmos w=1u l=0.13u ng=1
XI1N c1b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI1P c1b code1 en en sg13_lv_pmos w=1u l=0.13u ng=1
XI2N c2b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P c2b code2 en en sg13_lv_pmos w=1u l=0.13u ng=1
XI3N c3b code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI3P c3b code3 en en sg13_lv_pmos w=1u l=0.13u ng=1
XI4N c4b code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI4P c4b code4 en en sg13_lv_pmos w=1u l=0.13u ng=1
XI5N c5b code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI5P c5b code5 en en sg13_lv_pmos w=1u l=0.13u ng=1

* ---- decap on vref (R12) ----
* Eight rx_amp inputs moving 0 -> 0.36 V together move about 45 fC into vref (5.6 fC each: the
* reference transistor's gate against its moving source). Kick <= 2 mV (architecture.md) at every corner and
* crossing; the strings then restore it within a microsecond or two. The decap is sized at the slow, cold
* crossing (ss, 1.14 V, -40 C, VREF 0.17 V), where the NMOS below is deepest in depletion: measured at
* 0.17 V and 100 MHz it gives 2.7 fF/um2 at tt, 3.2 at ss (105 C), 2.3 at ff with wcs passives (-40 C) and
* 0.96 at ss and -40 C; the MIM gives 1.5..1.66 fF/um2 everywhere (scratch deck, 2026-12-20). A decap tied
* to vdd (an inverted NMOS or a PMOS in its well) would be denser but would put the supply's noise on VREF,
* which the ground-referenced DQ does not share, so both parts go to vss.
* MIM, two of 58u x 58u (the kit's MIM stays within 75 um a side): 10 pF, drawn over the NMOS capacitor
* below (same 6800 um2 footprint).
XCM1 vref vss cap_cmim w=58u l=58u
XCM2 vref vss cap_cmim w=58u l=58u
* NMOS gate capacitor, 34 x (20u x 10u) (m=34, 6800 um2, half as much again as the first cut's 22): at
* 0.17..0.19 V its channel is in depletion to weak inversion, 6.5..22 pF over corners and crossings; with the
* MIM 17 pF at ss and -40 C, where the first cut had 11. The kick: 0.87 mV at tt, 1.68 at ss_cold (first cut
* 1.34 and 2.60).
XMC vss vref vss vss sg13_lv_nmos w=20u l=10u ng=2 m=34
.ends vref_ladder
