* vref_ladder: the byte's VREF, one for eight DQ receivers.
* Two resistor strings (a dual-string DAC, 3 + 3 bits), every resistor a long rppd of about the same length:
*   coarse string, vddq to vss: RT (93.5 units) | RC0..RC7 (8 units each, taps T0..T8 = codes 0, 8, .., 64) |
*     RB (31.5 units) | foot switch. One unit is a code step, about 100 ohm; the string is 18.9 kohm, 32 uA
*     at tt (27 at ss, 37 at ff).
*   fine string, 20 kohm: two 8:1 trees on code5..3 connect it across the one coarse segment T(j)..T(j+1)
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
*   tt, ss and ff.
* Why two strings: a 64-tap string needs 63 tap resistors and a 126-switch tree; this one has 18 resistors
*   and 42 switches, because VREF is a DC node in the lane's long transient and every device costs time there.
* The fine string loads the selected segment (800 ohm in parallel with 20 kohm, 4%) and the coarse trees add
*   their on-resistance to its ends; both would make each segment's last step about 35% short of the others.
*   The top piece RFY is shorter than the others by that much, so the step is even: 3.15..3.20 mV at tt.
* en = 0 opens the coarse string at its foot (no current) and leaves vref floating toward vddq.
* The port list has no vdd: the decoder's six inverters run from en (a CMOS 1 is vdd), so they need no supply
*   of their own and are dead, like the string, while en = 0.
* Designed to (bench benches/vref_ladder/vref.sp, `signoff sim signoff/coir.toml vref`): vref_lo_mv 100,
*   vref_hi_mv 300, step_max_mv <= 3.5, monotonic 1, kick_mv <= 2 (eight rx_amp inputs switching
*   0 -> 0.36 V together, about 45 fC), i_vddq_ua about 32 (27..37 over corners), settling of a code
*   change to half a step within 2.7 us.
* Devices: 18 rppd, 56 MOS (42 switches, 12 in inverters, foot, decap), 1 cap_cmim.

* ---- coarse 8:1 tree: picks one of the coarse taps for one end of the fine string ----
* NMOS w=40u (4 fingers) l=0.13u: about 15..45 ohm each at 0.1..0.3 V with a 1.14..1.26 V gate, 50..130
* ohm for three in series. The fine string's 1.25 uA flows through two such chains, so their resistance
* shortens each segment's last step by 2 x Ron / 2.5 kohm (4..10%); RFY takes the typical part out, and the
* width keeps what is left over codes and corners to +-2% of a step. Forty microns of gate load the
* inverters with 0.8 pF at most, which they charge once a code change.
.subckt vref_ladder_mux8c i0 i1 i2 i3 i4 i5 i6 i7 y s0 s0b s1 s1b s2 s2b vss
XA0 i0 s0b a0 vss sg13_lv_nmos w=40u l=0.13u ng=4
XA1 i1 s0 a0 vss sg13_lv_nmos w=40u l=0.13u ng=4
XA2 i2 s0b a1 vss sg13_lv_nmos w=40u l=0.13u ng=4
XA3 i3 s0 a1 vss sg13_lv_nmos w=40u l=0.13u ng=4
XA4 i4 s0b a2 vss sg13_lv_nmos w=40u l=0.13u ng=4
XA5 i5 s0 a2 vss sg13_lv_nmos w=40u l=0.13u ng=4
XA6 i6 s0b a3 vss sg13_lv_nmos w=40u l=0.13u ng=4
XA7 i7 s0 a3 vss sg13_lv_nmos w=40u l=0.13u ng=4
XB0 a0 s1b b0 vss sg13_lv_nmos w=40u l=0.13u ng=4
XB1 a1 s1 b0 vss sg13_lv_nmos w=40u l=0.13u ng=4
XB2 a2 s1b b1 vss sg13_lv_nmos w=40u l=0.13u ng=4
XB3 a3 s1 b1 vss sg13_lv_nmos w=40u l=0.13u ng=4
XC0 b0 s2b y vss sg13_lv_nmos w=40u l=0.13u ng=4
XC1 b1 s2 y vss sg13_lv_nmos w=40u l=0.13u ng=4
.ends vref_ladder_mux8c

* ---- fine 8:1 tree: picks one node of the fine string for vref ----
* NMOS w=2u l=0.13u: 0.4..0.9 kohm each, 1..3 kohm for three in series. It carries only the decap's recharge
* and leakage, so its resistance makes no static error; it adds its 1..3 kohm to the fine string's 2..5
* kohm of source resistance in the settling.
.subckt vref_ladder_mux8f i0 i1 i2 i3 i4 i5 i6 i7 y s0 s0b s1 s1b s2 s2b vss
XA0 i0 s0b a0 vss sg13_lv_nmos w=2u l=0.13u ng=1
XA1 i1 s0 a0 vss sg13_lv_nmos w=2u l=0.13u ng=1
XA2 i2 s0b a1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XA3 i3 s0 a1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XA4 i4 s0b a2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XA5 i5 s0 a2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XA6 i6 s0b a3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XA7 i7 s0 a3 vss sg13_lv_nmos w=2u l=0.13u ng=1
XB0 a0 s1b b0 vss sg13_lv_nmos w=2u l=0.13u ng=1
XB1 a1 s1 b0 vss sg13_lv_nmos w=2u l=0.13u ng=1
XB2 a2 s1b b1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XB3 a3 s1 b1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XC0 b0 s2b y vss sg13_lv_nmos w=2u l=0.13u ng=1
XC1 b1 s2 y vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends vref_ladder_mux8f

.subckt vref_ladder vddq vref code5 code4 code3 code2 code1 code0 en vss

* ---- enable: the coarse string's foot switch ----
* NMOS W=100u (10 fingers) at Vgs = 1.2 V: about 6 ohm in series with 18.9 kohm, a 0.2 mV rise of every
* code, taken into RB's length at tt; en = 0 opens it and the string draws nothing (leakage 30..120 nA).
XMEN foot en vss vss sg13_lv_nmos w=100u l=0.13u ng=10

* ---- coarse string ----
* A unit is the step, vddq / 189 / 32 uA, about 100 ohm. Every piece is rppd about 18 um long, so the heads
* are 1..2% of each and the ratios hold over corners and temperature; the widths set the values.
* RB, 31.5 units (3.15 kohm): w = 6u x 8 / 31.5; its length trimmed so that code 0 is 100.0 mV at tt.
XRB foot t0 vss rppd w=1.5u l=18u b=0
* RC0..RC7, 8 units each (800 ohm), one coarse segment: w=6u; the length sets the string's current at tt
* (32 uA); the fine string (20 kohm) loads it by 4%.
XRC0 t0 t1 vss rppd w=6u l=18.235u b=0
XRC1 t1 t2 vss rppd w=6u l=18.235u b=0
XRC2 t2 t3 vss rppd w=6u l=18.235u b=0
XRC3 t3 t4 vss rppd w=6u l=18.235u b=0
XRC4 t4 t5 vss rppd w=6u l=18.235u b=0
XRC5 t5 t6 vss rppd w=6u l=18.235u b=0
XRC6 t6 t7 vss rppd w=6u l=18.235u b=0
XRC7 t7 t8 vss rppd w=6u l=18.235u b=0
* RT, 93.5 units above tap 64 (9.3 kohm): the kit's narrowest rppd (0.5 um); its length trimmed so that
* code 63 is 300.0 mV at tt.
XRT t8 vddq vss rppd w=0.5u l=18.205u b=0

* ---- coarse select: the fine string's bottom end (lo) to T(j), its top end (hi) to T(j+1) ----
XML t0 t1 t2 t3 t4 t5 t6 t7 lo code3 c3b code4 c4b code5 c5b vss vref_ladder_mux8c
XMH t1 t2 t3 t4 t5 t6 t7 t8 hi code3 c3b code4 c4b code5 c5b vss vref_ladder_mux8c

* ---- fine string, lo to hi: seven steps of 2.5 kohm and a shortened top piece ----
* RF, 2.5 kohm (w=2u l=19.4u): the string of eight is 25 times the segment it spans, so its load on the
* coarse string is 4%, which RFY corrects. Larger would slow the decap's settling, which the string's source
* resistance (up to 5 kohm, at n4) sets: code 0 -> 60 settles in 2.3 us at tt with 2.5 kohm, 3.3 us with
* 5 kohm, 5.3 us with 10 kohm.
XRF0 lo n1 vss rppd w=2u l=19.4u b=0
XRF1 n1 n2 vss rppd w=2u l=19.4u b=0
XRF2 n2 n3 vss rppd w=2u l=19.4u b=0
XRF3 n3 n4 vss rppd w=2u l=19.4u b=0
XRF4 n4 n5 vss rppd w=2u l=19.4u b=0
XRF5 n5 n6 vss rppd w=2u l=19.4u b=0
XRF6 n6 n7 vss rppd w=2u l=19.4u b=0
* RFY, n7 to hi: one step (2.5 kohm) less the two coarse chains' on-resistance (2 x 0.09 kohm) and the
* fine string's load on the segment (4% of 8 steps, 0.8 kohm): 1.6 kohm, its length trimmed at tt so that
* the step across a segment boundary equals the step inside one.
XRFY n7 hi vss rppd w=2u l=12.225u b=0

* ---- fine select: one of n0..n7 to vref ----
XMF lo n1 n2 n3 n4 n5 n6 n7 vref code0 c0b code1 c1b code2 c2b vss vref_ladder_mux8f

* ---- decoder inverters (code complements), supplied from en ----
* minimum size: each drives the gates of at most eight switches (0.8 pF in the coarse trees) once a code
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
* reference transistor's gate against its moving source). Kick <= 2 mV needs >= 23 pF at the operating
* VREF (about 0.18 V); the fine string then restores it within a few microseconds.
* MIM, 66u x 66u: 6.5 pF, drawn over the NMOS capacitor below (same 4400 um2 footprint).
XCM vref vss cap_cmim w=66u l=66u
* NMOS gate capacitor, one device of 22 x (20u x 10u) (m=22): at 0.18 V its channel is in weak inversion,
* 5.2..6.8 fF/um2 over corners (23..30 pF); at code 0 (0.1 V) it falls to 1.8..3.9 fF/um2, where no eye is
* trained.
XMC vss vref vss vss sg13_lv_nmos w=20u l=10u ng=2 m=22
.ends vref_ladder
