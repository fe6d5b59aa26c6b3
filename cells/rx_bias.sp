* rx_bias: the byte's bias currents, one for the lane.
* 1) A constant-gm reference (PMOS beta multiplier: MP1 diode, MP2 four times wider over the rppd RB,
*    NMOS mirror MN3/MN4, with a start-up): 10 uA whose gm tracks 1/RB, mirrored x2 to ibias_amp and
*    ibias_dqs (20 uA each at tt), so the consumers' gm R tracks their rppd loads.
* 2) ibias_dly = Vgs / R_DL: an OTA forces the gate-source voltage of a diode-connected NMOS (MDD, fed
*    10 uA by a copy of the constant-gm current) across the rppd R_DL. Why (third cut, the lane review's
*    L3): the strobe path must keep its place over -40..105 C from 25 C codes within about 80 ps, and
*    dqs_delay with a temperature-flat current (the second cut's (2/3) vdd / R_DL) loses 0.3 (code 0) to
*    1.0 ps/K (code 127) by itself; MDD's Vgs falls about 0.26 mV/K at its current density (4/0.5 um at
*    a 10 uA PTAT current: moderate inversion), so ibias_dly falls about 0.11 %/K and the line's starved
*    ramps gain back about what it loses. The same Vgs/R is nearly flat over process (8.49 / 8.50 / 8.55 uA
*    at 25 C for tt / ss / ff in the scratch design runs: a slow corner's higher Vt offsets its higher
*    rppd), where (2/3) vdd / R_DL followed the supply and rppd (17.0 / 20.05 / 23.7 uA at ss / tt / ff), so
*    the delay line's reach no longer spreads with rppd and vdd on top of cmim. Its supply coefficient is
*    about +0.1 (%/%), against +1 for the second cut.
* The reference and the ibias_dly loop stay on while en = 0; en = 0 opens each output's series switch
* and grounds the output, so every consumer is off.
* Designed to (bench benches/rx_bias/bias.sp, `signoff sim signoff/coir.toml bias`, each output into a
* diode-connected sg13_lv_nmos w=2u l=0.5u): i_amp_ua = i_dqs_ua = 20, i_dly_ua = 20 at tt;
* settle_ns < 150 after en rises; i_dly_lo_ua / i_dly_hi_ua at vdd -5% / +5%.
* Figures (`signoff sim signoff/coir.toml bias --corner C`, 2026-12-20), tt / ss / ff: i_amp_ua 19.90 /
* 19.50 / 21.09; i_dly_ua 19.78 / 17.84 / 21.54 (at the corners' 25 / 105 / -40 C); i_dly_tc -1226 / -1159 /
* -1255 ppm/K; i_dly supply coefficient 0.15 / 0.18 / 0.14 %/%; settle_ns 38.4 / 42.8 / 34.3; i_vdd_ua 114.2
* / 108.8 / 122.2. The second cut's ibias_dly: 20.05 / 17.0 / 23.7 uA, supply coefficient about 1.
.subckt rx_bias ibias_amp ibias_dqs ibias_dly en vdd vss

* ---- control ----
XIE1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIE2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ---- constant-gm core, 10 uA a branch ----
* MP1: W/L = 4 at 10 uA puts it in moderate inversion (|V_GS| 0.6 V), where the current moves least
* over process and temperature (19.5..21.1 uA at the outputs over the three corners); L=1u for the
* mirrors' output resistance.
XMP1 vp vp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* MP2: K = 4 times MP1, so gm(MP1) = 2 (1 - 1/sqrt(K)) / RB = 1 / RB.
XMP2 vn vp vr vdd sg13_lv_pmos w=16u l=1u ng=1
* RB: rppd w=1u l=43.5u: 11.24 kohm body + 70 ohm heads, trimmed in simulation for 10 uA at tt.
XRB vdd vr vss rppd w=1u l=43.5u b=0
* MN3/MN4: the NMOS mirror that forces equal branch currents; L=2u for matching.
XMN3 vn vn vss vss sg13_lv_nmos w=2u l=2u ng=1
XMN4 vp vn vss vss sg13_lv_nmos w=2u l=2u ng=1

* ---- start-up ----
* With no current, vn = 0: MS3 is off, the weak MS2 (W/L = 1/40, under 1 uA) holds st high and MS1
* pulls vp down until the loop conducts; then vn (0.47 V) turns MS3 on, st falls to a few mV and MS1
* is off. MS2's current is the only cost.
XMS2 st vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1
XMS3 st vn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMS1 vp st vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* ---- outputs ibias_amp and ibias_dqs: x2 of MP1, 20 uA each ----
* MO*: 2 x MP1 (w=8u l=1u). MW*: series PMOS switch (w=4u: 10 mV at 20 uA), on while en = 1.
* MK*: clamps the output to vss while en = 0, so the consumer's diode and mirrors are off.
XMOA da vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1
XMWA ibias_amp enb da vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMKA ibias_amp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOD dd vp vdd vdd sg13_lv_pmos w=8u l=1u ng=1
XMWD ibias_dqs enb dd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMKD ibias_dqs enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- ibias_dly: Vgs of MDD across R_DL ----
* MDR: a copy of MP1 (10 uA, PTAT like the core) into MDD, 4/0.5 um: Vgs about 0.34 V at tt, 25 C, where it
* falls about 0.26 mV/K (a 2/1 um diode sat near its zero-TC point and gave a flat current; 8/0.5 um fell
* 0.5 mV/K, more than the line needs). Its current and size set the temperature coefficient of ibias_dly.
XMDR vdv vp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMDD vdv vdv vss vss sg13_lv_nmos w=4u l=0.5u ng=1
* OTA: NMOS pair at about 0.34 V with a PMOS mirror load; its tail (MTL, half of MN3: 5 uA) comes from the
* core and sits near 0 V at this input level (in triode: the pair still steers it, and the loop holds x
* within 1 mV of vdv in the design runs). MA's gate is the non-inverting input (x: the PMOS stage inverts).
* MA/MB w=4u l=1u.
XMTL ota_t vn vss vss sg13_lv_nmos w=1u l=2u ng=1
XMA oa x ota_t vss sg13_lv_nmos w=4u l=1u ng=1
XMB go vdv ota_t vss sg13_lv_nmos w=4u l=1u ng=1
XMLA oa oa vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMLB go oa vdd vdd sg13_lv_pmos w=2u l=1u ng=1
* CC: cap_cmim 20u x 20u (600 fF) from go to vdd: the loop's dominant pole; with R_DL's node as the
* second pole the loop settles a 5% supply step in about 20 ns with a 1% overshoot. Tied to vdd, as
* MVI's source is, so supply steps do not kick MVI's V_GS.
XCC go vdd cap_cmim w=20u l=20u
* MVI: the V/I device, PMOS common source into x; w=16u l=1u, |V_GS| about 0.5 V at 20 uA.
XMVI x go vdd vdd sg13_lv_pmos w=16u l=1u ng=1
* R_DL: rppd w=1u l=66u, 17.2 kohm + 70 ohm heads: 0.344 V / 17.2 kohm = 20 uA in MVI at tt.
XRDL x vss vss rppd w=1u l=66u b=0
* MVO: copy of MVI to the output (same gate, same size); its V_DS (0.6 V) is near MVI's (0.85 V).
XMVO dy go vdd vdd sg13_lv_pmos w=16u l=1u ng=1
XMWY ibias_dly enb dy vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMKY ibias_dly enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends rx_bias
