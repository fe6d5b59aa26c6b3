* dqs_rx: differential strobe receiver of COIR (DQS_t, DQS_c -> CMOS strobe), one a byte.
*
* What it does: compares DQS_t (inp) with DQS_c (inn), each leg 0..0.38 V at the pad after the channel, and
* gives `out` high while inp > inn. A PMOS-input preamplifier (rppd loads) feeds two mirrored five-transistor
* stages with swapped inputs; their outputs oa and ob are complementary with equal edge shapes, so the
* crossing of oa and ob is free of the 5T's rise/fall asymmetry. Two inverter chains, cross-coupled at
* their first two levels, turn the pair into one CMOS edge per strobe edge; the output is taken after four
* inversions so that each strobe edge passes two NMOS-driven and two PMOS-driven transitions.
* ofs_en = 1 (gate closed, and until the first strobe rising edge after opening) adds about 30 mV of offset
* toward low, so an undriven strobe (both legs at 0 V) reads low (design-review R5); ofs_en = 0 removes it
* completely (both offset branches are switched off in series). en = 0 turns every current off and holds
* out low.
* Bias: `ibias` is the drain and gate of this block's diode; rx_bias.ibias_dqs sources 20 uA into it.
*
* Designed to (architecture.md, docs/interfaces.md): preamplifier bandwidth >= 2 GHz; duty-cycle (spacing)
* error <= 10 ps at the slow corner with the channel's strobe; offset 20..40 mV toward low with ofs_en = 1;
* <= 1.5 mW at tt (about 0.8 mW at 800 MHz).
* Bench: benches/dqs_rx/dqs_rx.sp (`signoff sim signoff/coir.toml dqsrx`) prints spacing_err_ps,
* pad_spacing_err_ps, delay_ps, rise_ps, idle_low, idd_ua and bw_mhz. First cut, tt / ss / ff: spacing error
* 4.9 / 8.4 / 10.4 ps (the channel alone 5.7 / 5.3 / 6.0), delay 316 / 389 / 268 ps, 669 / 593 / 734 uA,
* preamplifier bandwidth 2.66 / 2.43 / 2.94 GHz; offset with ofs_en = 1 (ofs_mv, the rising threshold with
* both legs near 0 V) 30.3 mV at all three. With ofs_en = 0 the dc thresholds (scratch) are +-0.8 mV at tt,
* -2.2 mV at ss and +-4 mV of hysteresis at ff.
.subckt dqs_rx inp inn out ofs_en ibias en vdd vss
*
* ---- bias --------------------------------------------------------------------------------------
* input diode for the 20 uA: L = 1 um for matching and a gate voltage (about 0.5 V) that the mirrors track
XMb0 ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
* NMOS mirror x2 (40 uA) into the PMOS diode; switched off by en in series
XMb1 pb ibias nb1 vss sg13_lv_nmos w=4u l=1u ng=2
XMb1s nb1 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* PMOS diode for the tail currents: 2 um a finger at L = 0.5 um, 40 uA, |Vgs| about 0.7 V
XMp0 pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
* en = 0 pulls pb to vdd: every PMOS source off
XMpen pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* local inverters for the enables (minimum size, static)
XMi1 ofsb ofs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi2 ofsb ofs_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMi3 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi4 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
*
* ---- preamplifier: PMOS pair for the 0..0.38 V legs ---------------------------------------------
* tail 15 fingers of the diode's 2 um: 7.5 x 36 uA = 265 uA at tt
XMt1 s1 pb vdd vdd sg13_lv_pmos w=30u l=0.5u ng=15
* pair: 24 um in 4 fingers at L = 0.13 um, 5.5 uA/um, near weak inversion for gm/I (1.65 mS at 132 uA);
* bulk on the source so |Vt| stays low with the legs at 0 V (source sits at 0.6..0.9 V)
XM1 d1 inp s1 s1 sg13_lv_pmos w=24u l=0.13u ng=4
XM2 d2 inn s1 s1 sg13_lv_pmos w=24u l=0.13u ng=4
* loads: rppd w=0.5u l=3.6u, 7.2 squares x 260 ohm plus two heads, about 1.97 kohm: output common mode
* 0.26 V (room for the next PMOS pair), gain 3.2, pole with about 30 fF near 2.6 GHz at tt
XR1 d1 vss vss rppd w=0.5u l=3.6u b=0
XR2 d2 vss vss rppd w=0.5u l=3.6u b=0
*
* ---- offset toward low (ofs_en = 1) ------------------------------------------------------------
* 25 uA into d1 and 25 uA out of d2: 50 uA / 1.65 mS = 30 mV at the input, common mode unchanged;
* each source has its own series switch, so with ofs_en = 0 nothing reaches d1 or d2
XMo1 o1 pb vdd vdd sg13_lv_pmos w=2.8u l=0.5u ng=1
XMo1s d1 ofsb o1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMo2 o2 ibias vss vss sg13_lv_nmos w=2.5u l=1u ng=1
XMo2s d2 ofs_en o2 vss sg13_lv_nmos w=1u l=0.13u ng=1
*
* ---- limiting stage: two 5T stages with swapped inputs -----------------------------------------
* tails 16 um at L = 0.5 um (the diode's density, 9 uA/um): about 120 uA each at tt, so that oa and ob
* slew about 10 V/ns into their 12 fF
* A: oa high when d2 > d1 (strobe high)
XMta sa pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
XMa1 ma d2 sa sa sg13_lv_pmos w=4u l=0.13u ng=2
XMa2 oa d1 sa sa sg13_lv_pmos w=4u l=0.13u ng=2
* mirror 1 um: its diode sets the balanced level of oa (0.74 V); 1 um gave the smallest duty-cycle
* error over tt, ss and ff with the channel's strobe (2 um: -8 ps at every corner)
XMa3 ma ma vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMa4 oa ma vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMa5 oa enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* B: ob high when d1 > d2 (strobe low)
XMtb sb pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
XMb1a mb d1 sb sb sg13_lv_pmos w=4u l=0.13u ng=2
XMb2 ob d2 sb sb sg13_lv_pmos w=4u l=0.13u ng=2
XMb3 mb mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMb4 ob mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMb5 ob en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
*
* ---- to CMOS: two chains, cross-coupled at the first two levels --------------------------------
* level 1: 1/2 um (P/N 2 for equal drive), small load on the 5T outputs
XM1an ya oa vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM1ap ya oa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM1bn yb ob vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM1bp yb ob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* weak cross-coupling (15% of level 1): pulls ya and yb to complementary crossings, too weak to latch
XMxan ya yb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMxap ya yb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMxbn yb ya vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMxbp yb ya vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* level 2: 1/2 um, cross-coupled at 30%
XM2an za ya vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM2ap za ya vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM2bn zb yb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM2bp zb yb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMyan za zb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMyap za zb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMybn zb za vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMybp zb za vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* level 3: fan-out 2.5 towards the output; side b carries the same gate so za and zb see equal loads
XM3an wa za vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3ap wa za vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XM3bn wb zb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3bp wb zb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
* level 4: output driver, 4/8 um for about 20 ps 20-80% into dqs_gate and its wire; side b a dummy
* of the same size so that wa and wb see equal loads
XM4an out wa vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM4ap out wa vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XM4bn wd wb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XM4bp wd wb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
.ends dqs_rx
