* rx_bias: the byte's bias currents, one for the lane.
* 1) A constant-gm reference (PMOS beta multiplier: MP1 diode, MP2 four times wider over the rppd RB,
*    NMOS mirror MN3/MN4, with a start-up): 10 uA whose gm tracks 1/RB, mirrored x2 to ibias_amp and
*    ibias_dqs (20 uA each at tt), so the consumers' gm R tracks their rppd loads.
* 2) ibias_dly = (2/3) vdd / R_DL: an OTA forces 2/3 of vdd (an rppd divider) across the rppd R_DL.
*    A current-starved cell's delay is about C (vdd/2) / I, so a current in proportion to vdd holds
*    it over supply (supply coefficient +1 %/%); rppd's +0.015 %/K makes the current's temperature
*    coefficient small and negative (bench prints it), left for the delay line's fine compensation.
* The reference and the ibias_dly loop stay on while en = 0; en = 0 opens each output's series switch
* and grounds the output, so every consumer is off.
* Designed to (bench benches/rx_bias/bias.sp, `signoff sim signoff/coir.toml bias`, each output into a
* diode-connected sg13_lv_nmos w=2u l=0.5u): i_amp_ua = i_dqs_ua = 20, i_dly_ua = 20 at tt;
* settle_ns < 150 after en rises; i_dly_lo_ua / i_dly_hi_ua at vdd -5% / +5%; i_vdd_ua about 112 (60 uA of it the three outputs).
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

* ---- ibias_dly: (2/3) vdd across R_DL ----
* Divider: three equal rppd units (w=0.5u l=120u: 61.7 kohm body + 140 ohm heads), so the ratio 2/3
* holds over process and temperature; 185 kohm draws 6.5 uA at 1.2 V.
XRD1 vdd vdv vss rppd w=0.5u l=120u b=0
XRD2 vdv nd2 vss rppd w=0.5u l=120u b=0
XRD3 nd2 vss vss rppd w=0.5u l=120u b=0
* OTA: NMOS pair at 0.8 V (0.76 V at ss) with a PMOS mirror load; its tail (MTL, half of MN3:
* 5 uA) comes from the core. MA's gate is the non-inverting input (x: the PMOS stage inverts).
* MA/MB w=4u l=1u: V_GS near 0.5 V, which leaves MB 0.35 V of V_DS under the output (go, 0.6..0.75 V).
XMTL ota_t vn vss vss sg13_lv_nmos w=1u l=2u ng=1
XMA oa x ota_t vss sg13_lv_nmos w=4u l=1u ng=1
XMB go vdv ota_t vss sg13_lv_nmos w=4u l=1u ng=1
XMLA oa oa vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XMLB go oa vdd vdd sg13_lv_pmos w=2u l=1u ng=1
* CC: cap_cmim 20u x 20u (600 fF) from go to vdd: the loop's dominant pole; with R_DL's node as the
* second pole the loop settles a 5% supply step in about 20 ns with a 1% overshoot. Tied to vdd, as
* MVI's source is, so supply steps do not kick MVI's V_GS.
XCC go vdd cap_cmim w=20u l=20u
* MVI: the V/I device, PMOS common source into x; w=16u l=1u gives |V_GS| about 0.5 V at 20 uA, which
* keeps go high enough for MB (see above).
XMVI x go vdd vdd sg13_lv_pmos w=16u l=1u ng=1
* R_DL: rppd w=1u l=157.5u, 40.7 kohm + 70 ohm heads: 0.8 V / 40.8 kohm = 19.6 uA in MVI.
XRDL x vss vss rppd w=1u l=157.5u b=0
* MVO: copy of MVI to the output (same gate, same size); its V_DS (0.6 V) is near MVI's (0.4 V).
XMVO dy go vdd vdd sg13_lv_pmos w=16u l=1u ng=1
XMWY ibias_dly enb dy vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMKY ibias_dly enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends rx_bias
