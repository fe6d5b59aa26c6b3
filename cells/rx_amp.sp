* rx_amp: the DQ receiver's low-swing amplifier, one a bit.
* PMOS-input folded cascode: M1/M2 compare DQ (0..0.38 V) with VREF (0.10..0.30 V); their drains fold
* into NMOS current sinks and NMOS cascodes that lift the signal to rppd loads from vdd, each with a
* cap_cmim to vss. The output pole R_L x C_L is the amplifier's only low pole (the DFE cancels its
* first-order tail). The output common mode (R1: NMOS StrongARM gates) is vdd - I_c R_L, where the
* cascode current I_c is a copy of a replica leg, vdd -> R_c + R_x (same rppd as R_L) -> NMOS diode,
* so I_c R_L = 3 R_L (vdd - V_GS) / (R_c + R_x): rppd's corner cancels and the common mode is
* 0.4 vdd + 0.6 V_GS, about 0.78 V; the sinks' share that carries the pair's current (I_tail/2) comes
* from ibias like the tail itself, so the tail's spread does not reach the common mode.
* Load (as in the lane, cells/dq_bit.sp): the dfe's inputs and 16 fF of wire a side. The bench prints the
* dfe's load with the clocks held (cload_dfe_ff) and with them running (cload_run_ff); the pole the
* samplers see is bw_run_mhz. C_L below was set against the first-cut dfe (47.6 fF held, within a few fF
* of running); the second-pass dfe (double-tail latches, 2026-12-20) loads 32..33 fF held and 48..50 fF
* running, so the pole with the clocks running stayed within 320 MHz +-25% and the held one rose.
* Figures (bench benches/rx_amp/amp.sp, `signoff sim signoff/coir.toml amp`, dfe + 16 fF a side; bw with
* clk_e held high, clk_o low; bw_run with the clocks running):
*   first-cut dfe (runs of 2026-12-20, before the dfe's second pass)
*   corner  vcm_out_v  vcm, vref 0.10..0.30  gain_db  bw_mhz  bw_run_mhz  p2_ratio  idd_ua  cload_dfe_ff
*   tt      0.776      0.767..0.780          8.03     320     311         8.5       359     47.6
*   ss      0.761      0.744..0.767          7.33     284     269         6.9       313     45.2
*   ff      0.791      0.784..0.795          8.42     360     359         8.9       415     50.1
*   second-pass dfe (runs of 2026-12-20, with the committed dfe)
*   tt      0.776      0.767..0.780          8.03     375     308         7.2       359     32.8
*   ss      0.761      0.744..0.767          7.33     326     269         6.0       313     32.0
*   ff      0.791      0.784..0.795          8.42     432     348         7.3       415     33.2
* The held-clock pole at ff (432 MHz) is over 400 MHz; the lane's pulse and pattern runs hold the clocks
* (benches/lane/lane.py, front_text, says so). lin_err_pct 5.2..7.4 at 150 mV; tau_ps 495/545/443 with
* the first-cut dfe, 425/465/372 with the second pass. Amplifier 0.43 mW at tt (rx_bias, 0.13 mW for the
* byte, apart).
* outp - outn > 0 when dq > vref. cal = 1 ties both inputs to vref (offset calibration);
* en = 0 powers the amplifier down. ibias: 20 uA in from rx_bias, sunk here in a diode (MB0).
.subckt rx_amp dq vref outp outn ibias en cal vdd vss

* ---- control: local inverters for en and cal (minimum size, they drive only gates) ----
XIE1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIE2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIC1 calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XIC2 calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ---- input select (cal) ----
* Series NMOS from dq to M1's gate, on while cal = 0: W=3u gives about 700 ohm at 0.2 V against
* M1's 25 fF, a 17 ps time constant (9 GHz, far above the 320 MHz pole); it adds about 3 fF to dq.
XMSD dq calb gdq vss sg13_lv_nmos w=3u l=0.13u ng=1
* Shunt NMOS from vref to M1's gate, on while cal = 1 (the series switch then isolates the pad, so
* the 60 ohm termination never loads vref); only charges a gate, so W=1u.
XMSC vref cal gdq vss sg13_lv_nmos w=1u l=0.13u ng=1

* ---- bias from ibias (20 uA) ----
* MB0: the consumer diode of docs/interfaces.md. L=2u for matching of the sinks it sets (MST);
* W=4u puts it at V_GS about 0.46 V with 20 uA.
XMB0 ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1
* Gate-line switch and clamp: en = 0 isolates the mirror gates (nb) from ibias and grounds them, so
* every sink and the tail turn off while rx_bias may still be feeding MB0.
XMBP ibias en nb vss sg13_lv_nmos w=1u l=0.13u ng=1
XMBD nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* MBN: 1:1 copy of MB0 (20 uA) into the PMOS diode MPD that sets the tail.
XMBN pb nb vss vss sg13_lv_nmos w=4u l=2u ng=1
* MPD: PMOS diode, 1/7 of the tail (W = 40u/7); MPU pulls pb to vdd while en = 0 (tail off).
XMPD pb pb vdd vdd sg13_lv_pmos w=5.714u l=0.5u ng=1
XMPU pb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ---- tail and input pair ----
* Tail 140 uA (x7 of MPD). W=40u keeps |V_DS,sat| near 0.15 V: with vref at 0.30 V and the ss
* supply of 1.14 V it still has 0.3 V; L=0.5u for output resistance (the common mode's I_tail/2 term).
XMT tail pb vdd vdd sg13_lv_pmos w=40u l=0.5u ng=5
* Input pair, 70 uA each: W/L = 11u/0.35u sets V_ov about 0.2 V, so the gain stays within 6..8% of
* small-signal at +-150 mV (lin_err_pct), with gm about 0.55 mS for 2.5 V/V into R_L.
* L=0.35u and 3.9 um2 a device keep the pair's offset near 1.6 mV sigma (A_VT 2.2 mV.um) while the
* gate stays near 25 fF (the VREF kick, R12). Bodies tied to the common source: no body effect, and
* a lower |V_GS| for the tail's headroom.
XM1 fa gdq tail tail sg13_lv_pmos w=11u l=0.35u ng=2
XM2 fb vref tail tail sg13_lv_pmos w=11u l=0.35u ng=2

* ---- folding sinks (each side: I_tail/2 + I_c = 70 + 80 uA) ----
* MST: the pair's share, 70 uA (x3.5 of MB0, same L). Long L=2u at W/L=7 keeps their gm near the
* pair's, so their mismatch refers to the input at about 1:1, and keeps V_DS,sat below 0.2 V.
XMSTA fa nb vss vss sg13_lv_nmos w=14u l=2u ng=2
XMSTB fb nb vss vss sg13_lv_nmos w=14u l=2u ng=2
* MSC: the cascode current I_c, x3 of the replica diode MDC (same L): 24 um2 for matching.
XMSCA fa ncm vss vss sg13_lv_nmos w=12u l=2u ng=2
XMSCB fb ncm vss vss sg13_lv_nmos w=12u l=2u ng=2

* ---- common-mode replica and cascode bias ----
* MRE: cuts the replica leg while en = 0 (W=4u: 5 mV drop at 27 uA, small against 0.7 V).
XMRE rtop enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* R_c: rppd w=1u l=46u, 11.9 kohm body + 70 ohm heads; with R_x it sets I_rep = (vdd - V_GS) / 26 kohm,
* about 27 uA, and I_c = 3 I_rep, so I_c R_L = 0.57 (vdd - V_GS): common mode about 0.78 V at tt.
XRC rtop vcg vss rppd w=1u l=46u b=0
* R_x: rppd w=1u l=54u, 14 kohm: lifts the cascode gate vcg I_rep R_x (0.38 V) above the diode's
* V_GS, which puts the fold nodes fa/fb near 0.29 V (sinks saturated, pair's drains low enough).
XRX vcg ncm vss rppd w=1u l=54u b=0
* MDC: replica diode, 1/3 of MSC. MDD grounds ncm while en = 0.
XMDC ncm ncm vss vss sg13_lv_nmos w=4u l=2u ng=1
XMDD ncm enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- cascodes ----
* 80 uA each; W=10u (two fingers) gives gm near 1.2 mS, so the fold node's pole (its 60 fF over
* 1/gm) sits near 2.6 GHz, eight times the output pole (p2_ratio); L=0.13u for speed.
XMCA outn vcg fa vss sg13_lv_nmos w=10u l=0.13u ng=2
XMCB outp vcg fb vss sg13_lv_nmos w=10u l=0.13u ng=2

* ---- loads: the pole ----
* R_L: rppd w=1u l=19u, 4.91 kohm body + 70 ohm heads = 4.98 kohm; gain gm R_L about 2.5, and
* I_c R_L about 0.42 V of drop. Same width as R_c and R_x so that the ratio holds over corners.
XRLA vdd outn vss rppd w=1u l=19u b=0
XRLB vdd outp vss rppd w=1u l=19u b=0
* C_L: cap_cmim 4.2u x 4.2u, 27 fF (+-10% over corners). With the dfe's 47.6 fF, 16 fF of wire and
* about 11 fF of drains and resistor, 101 fF a side on 4.93 kohm: 320 MHz at tt. The MIM is the smaller
* part of the node now (the first cut's 6.9u, 72 fF, was sized for a 20 fF latch and gave 222 MHz with this
* lane); the dfe's gate capacitance moves the other way from rppd over corners, so the pole spreads less
* (-11%..+12%) than with MIM alone.
XCLA outn vss cap_cmim w=4.2u l=4.2u
XCLB outp vss cap_cmim w=4.2u l=4.2u
.ends rx_amp
