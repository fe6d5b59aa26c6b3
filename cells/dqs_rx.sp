* dqs_rx: differential strobe receiver of COIR (DQS_t, DQS_c -> CMOS strobe), one a byte. Second pass.
*
* What it does: compares DQS_t (inp) with DQS_c (inn), each leg 0..0.38 V at the pad (terminated to vss),
* and gives `out` high while inp > inn. Three differential stages and one inverter:
*   1. common-gate input: an NMOS whose source is the leg itself, one for each leg, rppd loads to vdd.
*      The legs are low-impedance nodes near 0 V, so the stage has no input pole and no PMOS in the path;
*      its gates sit one Vgs above the legs' midpoint (a replica diode standing on the midpoint `cm`), so
*      its currents do not follow the legs' common mode (undriven 0 V against toggling 0.18 V). Each gate
*      line is decoupled to the opposite leg by a cmim: above about 300 MHz the gate moves with the other
*      leg, which doubles the differential drive there (a continuous-time equaliser for the channel's
*      6 dB at 800 MHz; with it stage 1 crosses 22 ps after the pads at tt instead of 54 ps, out 42 ps
*      earlier).
*   2. NMOS pair with split tails, rppd/cmim source degeneration (peaking above 1.7 GHz), rppd loads.
*   3. NMOS pair with rppd loads hung from a common node h3; a loop (sense rppds, 5T OTA, PMOS header)
*      holds the outputs' common mode at the switching threshold of a diode-connected replica of the
*      output inverter, at every corner and supply.
*   4. one inverter (3/6 um) drives `out` from a3n; the same inverter on a3p (into `outd`) keeps the
*      two stage-3 outputs loaded alike.
* Stages 1..3 are fully differential and symmetric, so their crossings carry no rise/fall asymmetry; the
* only single-ended step is the last inverter, whose input common mode is set at its own threshold.
* ofs_en = 1 (gate closed, and until the first strobe rising edge after opening) raises the inp-leg gate
* line by about 30 mV over the inn-leg one (10 uA through Ro), an input-referred offset toward low that
* does not depend on gm, so an undriven strobe (both legs 0 V) reads low (design-review R5); ofs_en = 0
* steers the same 10 uA straight into the replica diode, Ro carries nothing and both gate lines are equal
* (no offset, and the replica's current does not change when ofs_en toggles). en = 0 turns every current
* off (all tails, the gate lines, the header and the replica switched) and holds out low.
* Bias: `ibias` is the drain and gate of this block's diode; rx_bias.ibias_dqs sources 20 uA into it.
* Stage 1 draws its bias current (about 2 x 0.2 mA) from vdd through the legs into the 60 ohm
* terminations (about 12 mV of common mode); it needs odt on whenever en = 1.
*
* Designed to (architecture.md, docs/interfaces.md): pad-to-out delay <= 150 ps at tt (strobe-path
* budget), as short as possible at ss; spacing (duty-cycle) error <= 10 ps at every corner with the
* channel's strobe; offset 20..40 mV toward low with ofs_en = 1 and none with ofs_en = 0 (R5); bandwidth
* of the first stage >= 2 GHz; <= 1.5 mW at tt.
* Bench: benches/dqs_rx/dqs_rx.sp (`signoff sim signoff/coir.toml dqsrx`), schematic, one run a corner;
* tt, ss, ff and the crossed corners of signoff/crossed.toml (`signoff sim signoff/crossed.toml dqsrx
* --corner C`, commit bf9642d, 2026-12-22 21:02..21:07 UTC):
*   corner     delay rise/fall  spacing_err  pad_spacing_err  rise_ps  idd_ua  bw_mhz  gdrop_2g_db  ofs_mv  ofs0_mv  off_ua
*   tt         136 / 137 ps     3.7 ps       6.0 ps           85       1021    16552   1.9          33.1    0.32     0.001
*   ss         170 / 172 ps     4.3 ps       5.6 ps           106      884     35337   2.3          33.5    0.00     0.005
*   ff         118 / 122 ps     3.5 ps       6.3 ps           79       1189    14556   1.5          32.2    0.34     0.001
*   ss_cold    221 / 219 ps     6.7 ps       5.8 ps           136      850     15714   2.0          33.1    0.28     0.000
*   ff_hot_lo  125 / 129 ps     4.0 ps       6.1 ps           100      1152    (0)     1.8          31.7    1.04     0.161
*   ss_bcs     175 / 176 ps     6.0 ps       6.0 ps           135      913     (0)     2.0          28.1    0.24     0.005
*   ff_wcs     123 / 126 ps     3.2 ps       5.9 ps           70       1141    12880   1.5          38.5    0.18     0.001
* (0): no -3 dB point: with bcs rppd loads the stage's 10 MHz gain (6.8, 7.4 dB) is less than 3 dB over
* its high-frequency floor, so the gain never falls 3 dB under it (the bench prints 0 then; gdrop_2g_db,
* the gain at 2 GHz less that at 10 MHz, holds the 2 GHz need at every corner). With the 3/6 um output
* inverter of the second pass: tt 136/135 ps, 6.7 ps, 86 ps, 1014 uA; ss 171/170 ps, 8.2 ps; ff 117/119 ps,
* 4.1 ps; ss_cold 224/215 ps, 13.7 ps (docs/design-notes.md, issue 5, second crossed run). First cut:
* 316 / 389 / 268 ps at tt / ss / ff. 1.22 mW at tt. spacing_err includes the channel's own high-time
* error (pad_spacing_err, -6 ps in the first data cycles, 0 later); the receiver adds -1..+5 ps over the
* seven corners. bw_mhz is the first stage's -3 dB point under its 10 MHz gain (the equaliser lifts it in
* between, hence 35 GHz at ss). out is low (off_out_v ~ 0) with en = 0. Not in the corner bench, from
* scratch runs with the 3/6 um output inverter (tt, MOS mismatch models alone, 20 and 30 seeds): random
* duty error of the receiver 8.3 ps rms (first cut 10.8 ps with the same deck; 3/7 um: 8.3 ps rms, 10
* seeds; with the rppd mismatch models too 17.6 ps rms, 10 seeds, 2026-12-22, design-notes), dc offset
* 5.2 mV rms (first cut 6.0 mV). The price of the speed is the output edge: 85 ps 20-80 % at tt (first
* cut 20 ps), because one inverter follows an rppd-loaded stage whose outputs move at 2.5 mV/ps; two more
* inverters to sharpen it cost 95 ps. dqs_gate passes this edge on to dqs_delay. Crossings after the
* pads' at tt (scratch): stage 1 22 ps, stage 2 30 ps, stage 3 60 ps, out 135 ps: the last inverter takes
* half the delay; a faster last step (more stage-3 current, or a regenerative stage) is the next gain.
.subckt dqs_rx inp inn out ofs_en ibias en vdd vss
*
* ---- bias and enables ---------------------------------------------------------------------------
* input diode for the 20 uA, L = 1 um (10 uA/um): the stage-2/3 tails and the OTA mirror it
XMb0 ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
* 20 uA into a PMOS diode (pb, 10 uA/um at L = 0.5 um) for the two 10 uA PMOS sources below
XMb1 pb ibias nb1 vss sg13_lv_nmos w=2u l=1u ng=1
XMb1s nb1 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMp0 pb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
* en = 0 pulls pb to vdd: both PMOS sources off
XMpen pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* local inverters for the enables (minimum size, static)
XMi1 ofsb ofs_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi2 ofsb ofs_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMi3 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMi4 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
*
* ---- stage-1 gate lines: common-mode sensing, R5 offset, equaliser -------------------------------
* midpoint of the legs: 2 x 5.2 kohm (rppd 0.5/9.6 um), 10 kohm across the legs against their 2 x 60 ohm
XRcp inp cm vss rppd w=0.5u l=9.6u b=0
XRcn inn cm vss rppd w=0.5u l=9.6u b=0
* replica diode standing on cm: 20 uA (10 from XMrp, 10 from the offset source) at the stage-1 device's
* L; W 1.2 um sets stage 1 at about 0.2 mA a side (1/6.7 of its W, and cm stands 50 mV above the legs:
* the replica's 20 uA in the midpoint resistors)
XMrp vgn pb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMrn vgn vgn cm vss sg13_lv_nmos w=1.2u l=0.5u ng=1
XMrd vgn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* offset source, 10 uA: into vgp through Ro (ofs_en = 1) or straight into vgn (ofs_en = 0)
XMos os pb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMoss vgp ofsb os vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMosn vgn ofs_en os vdd sg13_lv_pmos w=1u l=0.13u ng=1
* Ro: rppd 0.5/7.5 um: with the 10 uA it gives the 33..34 mV that the bench prints (ofs_mv) at all corners
XRo vgp vgn vss rppd w=0.5u l=7.5u b=0
* equaliser: each gate line to the opposite leg, 8 x 8 um cmim (about 100 fF, four times the gate's
* Cgs, so the gate follows the other leg above 1/(2 pi 5 kohm 100 fF) = 300 MHz)
XCgn vgn inp cap_cmim w=8u l=8u
XCgp vgp inn cap_cmim w=8u l=8u
*
* ---- stage 1: common gate, sources on the legs ----------------------------------------------------
* 8/0.5 um in 2 fingers: W.L = 4 um2 for 2 mV of Vt mismatch a device (4/0.13 um: 5.4 mV, about 30 ps
* faster at tt but twice the random offset); a1p follows inp (less current when inp rises)
XMca a1p vgp inp vss sg13_lv_nmos w=8u l=0.5u ng=2
XMcb a1n vgn inn vss sg13_lv_nmos w=8u l=0.5u ng=2
* loads rppd 0.5/4 um, about 2.2 kohm: common mode 0.70..0.77 V (stage-2 tails keep 0.11..0.19 V),
* gain 3.2, first-stage bandwidth 17 GHz at tt
XRa a1p vdd vss rppd w=0.5u l=4u b=0
XRb a1n vdd vss rppd w=0.5u l=4u b=0
*
* ---- stage 2: degenerated NMOS pair ----------------------------------------------------------------
* pair 4/0.13 um at about 75 uA a side; split tails 7.5/0.5 um each off the 1 um diode
XM2a a2n a1p t2p vss sg13_lv_nmos w=4u l=0.13u ng=2
XM2b a2p a1n t2n vss sg13_lv_nmos w=4u l=0.13u ng=2
XM2tp t2p ibias t2s vss sg13_lv_nmos w=7.5u l=0.5u ng=2
XM2tn t2n ibias t2s vss sg13_lv_nmos w=7.5u l=0.5u ng=2
XM2s t2s en vss vss sg13_lv_nmos w=8u l=0.13u ng=2
* degeneration 1.7 kohm (rppd 0.5/3 um) bypassed by 6 x 6 um cmim (about 55 fF): zero near 1.7 GHz, so
* the gain at dc is lower than near the strobe's edges; without it ss was 12 ps slower
XRd2 t2p t2n vss rppd w=0.5u l=3u b=0
XCd2 t2p t2n cap_cmim w=6u l=6u
* loads rppd 0.5/4 um: common mode 1.0 V, room for stage 3's Vgs and tail
XR2a a2p vdd vss rppd w=0.5u l=4u b=0
XR2b a2n vdd vss rppd w=0.5u l=4u b=0
*
* ---- stage 3: NMOS pair, common mode held at the inverter's threshold ---------------------------
* pair 4/0.13 um at about 125 uA a side; tail 20/0.5 um: at L = 1 um its drain capacitance made the
* outputs' common mode dip at each crossing (+25 ps of duty error at ss; -1..+5 ps with L = 0.5 um)
XM3a a3n a2p t3 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM3b a3p a2n t3 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM3t t3 ibias t3s vss sg13_lv_nmos w=20u l=0.5u ng=4
XM3s t3s en vss vss sg13_lv_nmos w=8u l=0.13u ng=2
* loads rppd 0.5/3 um (1.7 kohm): +-0.2 V swing, small enough to keep the two edges alike (4 um: +7 ps)
XR3a a3p h3 vss rppd w=0.5u l=3u b=0
XR3b a3n h3 vss rppd w=0.5u l=3u b=0
* pull-ups for en = 0 (header off): both outputs high, out low
XM3pa a3p en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM3pn a3n en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
*
* ---- common-mode loop of stage 3 ---------------------------------------------------------------------
* header 16/0.13 um: drops 0.34..0.43 V, so the loop can move the common mode both ways at every corner;
* the common mode ends 2..5 mV under vm
XMh h3 hg vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2
* sense: 2 x 20 kohm (rppd 0.5/38 um), 12 times the loads
XRs3a vcm3 a3p vss rppd w=0.5u l=38u b=0
XRs3b vcm3 a3n vss rppd w=0.5u l=38u b=0
* replica of the output inverter, diode-connected, switched by en (switches 4 and 8 um, a few mV);
* half the output inverter (1.5/3.5 um, the same P/N ratio), so the dc threshold tracks it at every corner
XMvn vm vm vmf vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMvp vm vm vmh vdd sg13_lv_pmos w=3.5u l=0.13u ng=1
XMvf vmf en vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XMvh vmh enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
* OTA: 5T, 4/1 um devices, 20 uA tail (with 2/0.5 um devices this loop and the output inverters alone
* gave 10 ps rms of random duty error in a 10-seed mismatch run);
* hg rises when vcm3 > vm, which lowers the header's current and the common mode
XMo1 otd vcm3 ot vss sg13_lv_nmos w=4u l=1u ng=1
XMo2 hg vm ot vss sg13_lv_nmos w=4u l=1u ng=1
XMo3 otd otd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMo4 hg otd vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMot ot ibias ots vss sg13_lv_nmos w=2u l=1u ng=1
XMots ots en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMoe hg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* Miller compensation across the header (h3 is a high-impedance node: two current sources meet there):
* 6 x 6 um cmim with 4.3 kohm (rppd 0.5/8 um) in series. With a plain capacitor from hg to vss the
* loop rang for 6 ns after the preamble (delay +-10 ps at ff); the Miller capacitor alone left +-2 ps
* of ringing, the series resistor removes it
XCc hg zc cap_cmim w=6u l=6u
XRz zc h3 vss rppd w=0.5u l=8u b=0
*
* ---- output ------------------------------------------------------------------------------------------
* 3/7 um into the 10 fF of dqs_gate and wire; its edge (86 ps 20-80 % at tt) is set by a3's slope, not by
* its size: a 2/4 um inverter loads a3 less but was 6 ps slower. P/N 7/3, not 2: on a3's slow ramp
* (1.5..2.5 mV/ps) the inverter's output rise lags its fall even with its input centred on its own dc
* threshold (with 3/6 um out's high time came 3..7 ps short of a3n's, more in the first cycles), and at
* ss_cold the stage-3 common mode at the crossings no longer covered it (13.7 ps spacing error); 3/7 um
* leaves the receiver's own share of the high-time error at -1..+5 ps over the seven corners (9u: +11 ps
* at ss_cold; the inverter alone: 9u +11 ps, 4.5u -19 ps at ss_cold)
XLn out a3n vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XLp out a3n vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2
* the same inverter on a3p, so that a3p and a3n see the same load
XLdn outd a3p vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XLdp outd a3p vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2
.ends dqs_rx
