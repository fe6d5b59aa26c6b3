* dfe: the sampler pair of one DQ bit with its shared IIR feedback network (COIR read path)
*
* What it does. Two NMOS StrongARM latches sample the amplifier output (inp - inn) at half rate: the
* clk_e latch evaluates while clk_e is high (even bits), the clk_o latch while clk_o is high (odd bits).
* Each compares (inp - inn) with v_F = vfp - vfn, the voltage of one two-leg network that both latches
* share: a decided 1 is inp - inn > v_F. After each decision the latch dumps a charge onto the legs,
* positive on vfp for a 1 and on vfn for a 0 (R2), so that at the next sampling instant
*     v_F[n] = rho v_F[n-1] + w d[n-1],  d = +-1,  rho = exp(-625 ps / tau),
* the first-order tail of the amplifier cancelled in the samplers (the local-feedback IIR DFE of "A
* 19.6-Gbps CMOS Optical Receiver with Local Feedback IIR DFE", Section II). The feedback delay is the
* latch settling time: for a clear decision the dump is over ~400 ps after the clock edge at tt (~450
* ps at ss), before the other latch samples; a near-threshold decision dumps later (see the notes).
*
* Topology.
*  - Latch (dfe_lat): NMOS StrongARM. The input pair's sources reach the legs through clocked tail
*    switches and a shared port (tp, tn), so that the comparison of gate-source voltages includes v_F and
*    the precharging latch, its tails open, injects nothing. The falling output's own charge (the outputs,
*    the X nodes) goes down its own input transistor into that side's leg: with no flying capacitor
*    selected (wt = 1) that charge alone is the feedback step.
*  - Weight: three binary flying capacitors a latch (1, 2, 4 units of 6.6 fF), precharged to VDD while the
*    latch precharges and, after a decision, connected across the port, top plate to the side of the
*    decision and bottom plate to the other. The charge goes in as +Q on one leg and -Q on the other, so
*    it adds no common mode to the legs (a one-sided dump would lift the input pair's sources by about
*    w tau / 2 UI, up to 90 mV, with the input common mode as low as 0.65 V). wt = k selects k - 1 units
*    (wt - 1 in binary), so w(k) is about k x 14..17 mV at tt.
*  - fb_en = 0 or wt = 0: the port switches tie tp and tn to vss and open them from the legs, and no
*    flying capacitor is selected, so every dump path is open (R7) and each latch decides plainly against
*    its trim; the legs decay to 0.
*  - Legs: each a cap_cmim (18.2 um square, 497 fF, with about 170 fF of switch and wire capacitance on the
*    port) to vss and an rppd string to vss with eight taps; tau[2:0] closes one tap switch, one-hot, so
*    tau is 300 ps x 1.17^code (300..900 ps, near-geometric; rppd x cap_cmim, as the amplifier's pole).
*  - Trim: sign-magnitude per latch. Bit k connects 2^k unit fingers (0.15/0.25 um) in parallel with the
*    input transistor of the side the sign picks (sign 1: the inn side, threshold up).
*  - Outputs: an inverter on each StrongARM output (equal, history-free loads), then an SR latch (set by
*    the buffered falling output, reset by the other, weak keeper) gives NRZ de / do; two gates make the
*    mutually exclusive dump pulses dpd / dnd.
*
* Figures it was designed to (bench benches/dfe/dfe_fb.sp, `make` in benches/dfe; the numbers of the
* first cut, at tt, ss and ff, are in docs/design-notes.md): tau_ps_t0..7 about 300..900 ps at tt;
* step1_mv_w1..7 about +15..+120 mV and step0_mv_w1..7 the same negative; fboff_step_mv and wt0_step_mv
* about 0; precharge_inj_mv < 1 mV; iir_err_mv a few mV; trim_lsb_mv <= 3 and trim_range_mv >= 40 (the
* trim's corner spread is the weak point); t_decide_ps <= 250 at ss for 20 mV; idd_ua <= 333 (0.4 mW).
* Input-referred noise of a latch, estimated from its integration phase (4 kT gamma (I/gm) / (C_X dV),
* I/gm ~ 80 mV, C_X ~ 20 fF, dV ~ 0.5 V) plus the reset and regeneration terms: about 0.3 mV rms, well
* inside the 1.2 mV rms shared with the amplifier.
*
* Loads it puts on the amplifier: about 30..60 fF a side of gate capacitance (two 10 um input devices,
* and up to 31 trim fingers each when trimmed to that side) and its kickback, shown in the bench through
* 2.5 kohm and 250 fF.
* Wire loads are estimates, doubled until drawn. Port order per docs/interfaces.md.

*---------------------------------------------------------------------------- small static gates
* Minimum-length logic; default sizes are for static code decoding, callers upsize the timed ones.
.subckt dfe_inv a y vdd vss wn=0.3u wp=0.6u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends dfe_inv

* NOR2: a drives the PMOS next to vdd, b the one next to the output
.subckt dfe_nor2 a b y vdd vss wn=0.3u wp=1.2u
XMN1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMN2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMP1 n1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMP2 y b n1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends dfe_nor2

.subckt dfe_nand3 a b c y vdd vss wn=0.9u wp=0.6u
XMN1 y a n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMN2 n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMN3 n2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMP1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMP2 y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMP3 y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends dfe_nand3

.subckt dfe_nor3 a b c y vdd vss wn=0.3u wp=1.8u
XMN1 y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMN2 y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMN3 y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMP1 n1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMP2 n2 b n1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMP3 y c n2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends dfe_nor3

*---------------------------------------------------------------------------- flying-capacitor unit
* nu unit capacitors between plates a and b. While rst is high (the latch precharging, its dump pulses
* low): a to wv (VDD if this unit is selected, 0 if not) and b to vss. After a decision: dp (a 1) puts a
* on tp and b on tn, dn (a 0) a on tn and b on tp, so the cap's charge C (VDD - v_F) leaves as +Q on the
* decided side and -Q on the other. wv also gates b's path, so an unselected unit never touches the
* port. Switches scale with nu so that every unit settles alike (about 60 ps at tt).
.subckt dfe_fly wv rst rstb dp dn tp tn vdd vss nu=1
* 6.6 fF unit (2.1 um square, above the 1.3 um2 MIM minimum): 2 x 6.6 fF x 1.2 V on ~750 fF of leg
* gives about 17 mV of w per unit at the next sampling instant
XC1 a b cap_cmim w=2.1u l=2.1u m={nu}
* precharge of a to wv: a transmission gate, since wv is either rail
XMPa a rstb wv vdd sg13_lv_pmos w={0.5u*nu} l=0.13u ng=1
XMNa a rst wv vss sg13_lv_nmos w={0.5u*nu} l=0.13u ng=1
* b to vss while precharging
XMNb b rst vss vss sg13_lv_nmos w={0.5u*nu} l=0.13u ng=1
* unit select in b's path (wider: it is in series with the dump switch)
XMsb b wv bs vss sg13_lv_nmos w={1u*nu} l=0.13u ng=1
* dump switches; their sources sit near 0 V, so NMOS alone passes the whole swing
XM1a a dp tp vss sg13_lv_nmos w={0.5u*nu} l=0.13u ng=1
XM1b bs dp tn vss sg13_lv_nmos w={0.5u*nu} l=0.13u ng=1
XM0a a dn tn vss sg13_lv_nmos w={0.5u*nu} l=0.13u ng=1
XM0b bs dn tp vss sg13_lv_nmos w={0.5u*nu} l=0.13u ng=1
.ends dfe_fly

*---------------------------------------------------------------------------- one sampler
* inp/inn: the amplifier output; clk: this latch's clock (evaluate while high); tp/tn: the shared port;
* wv2..wv0: flying-capacitor selects; t5..t0: trim (t5 the sign); q: NRZ decision (1 = inp - inn > v_F).
* Side 1 is the inp side: o1 falls on a decided 1 and its charge goes to tp (vfp).
.subckt dfe_lat inp inn clk tp tn wv2 wv1 wv0 t5 t4 t3 t2 t1 t0 q vdd vss
* -- StrongARM core
* input pair 10 um: enough current at an input common mode of 0.65 V with the sources lifted by v_F's
* common mode (t_decide), gm for ~0.3 mV rms noise, trim units of 1.5 % of its width; 4 fingers
XM1 x1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=4
XM2 x2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=4
* tail switches 16 um (~45 ohm): the floating sources settle to the port within the clock edge; smaller
* tails made the trim step depend on the corner (1.8x ss to ff at 8 um, 1.5x at 16 um)
XMt1 s1 clk tp vss sg13_lv_nmos w=16u l=0.13u ng=4
XMt2 s2 clk tn vss sg13_lv_nmos w=16u l=0.13u ng=4
* cross-coupled NMOS 4 um: regeneration from X near 0 V; wider added output load without speed
XM3 o1 o2 x1 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM4 o2 o1 x2 vss sg13_lv_nmos w=4u l=0.13u ng=2
* cross-coupled PMOS 2 um: restores the losing output
XM5 o1 o2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM6 o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* output and X precharge 1 um: complete (to a few mV) within the 625 ps precharge at ss; at 0.6 um and
* 0.3 um the unfinished precharge left up to 13 mV of memory of the previous decision at ss
XM7 o1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM8 o2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM9 x1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM10 x2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* wire loads, doubled until drawn
Co1 o1 vss 2f
Co2 o2 vss 2f
Cx1 x1 vss 1f
Cx2 x2 vss 1f
* -- trim: bit k switches 2^k unit fingers (0.15/0.25 um, ~2 mV each at tt; 0.25 um is where the
* halo-doped device is strongest for its size) in parallel with M1 (sign 0) or M2 (sign 1). Fingers
* sit between X and the source node, switched at the source, so X sees the same load at every code.
* The switch gates are static but each source swing kicks them: a MOS decap (5x the switch gate)
* holds them, else a 16-unit bit lost a fifth of its weight and 15 -> 16 stepped backwards.
XTi5 t5 t5b vdd vss dfe_inv
XTi0 t0 t0b vdd vss dfe_inv
XTi1 t1 t1b vdd vss dfe_inv
XTi2 t2 t2b vdd vss dfe_inv
XTi3 t3 t3b vdd vss dfe_inv
XTi4 t4 t4b vdd vss dfe_inv
* sign 0: the inp side
XGp0 t0b t5 gp0 vdd vss dfe_nor2
XDp0 vss gp0 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XFp0 x1 inp fp0 vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1
XSp0 fp0 gp0 s1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XGp1 t1b t5 gp1 vdd vss dfe_nor2
XDp1 vss gp1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=2
XFp1 x1 inp fp1 vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=2
XSp1 fp1 gp1 s1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
XGp2 t2b t5 gp2 vdd vss dfe_nor2
XDp2 vss gp2 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=4
XFp2 x1 inp fp2 vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=4
XSp2 fp2 gp2 s1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
XGp3 t3b t5 gp3 vdd vss dfe_nor2
XDp3 vss gp3 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8
XFp3 x1 inp fp3 vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=8
XSp3 fp3 gp3 s1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8
XGp4 t4b t5 gp4 vdd vss dfe_nor2
XDp4 vss gp4 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=16
XFp4 x1 inp fp4 vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=16
XSp4 fp4 gp4 s1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
* sign 1: the inn side
XGn0 t0b t5b gn0 vdd vss dfe_nor2
XDn0 vss gn0 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XFn0 x2 inn fn0 vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=1
XSn0 fn0 gn0 s2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XGn1 t1b t5b gn1 vdd vss dfe_nor2
XDn1 vss gn1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=2
XFn1 x2 inn fn1 vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=2
XSn1 fn1 gn1 s2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
XGn2 t2b t5b gn2 vdd vss dfe_nor2
XDn2 vss gn2 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=4
XFn2 x2 inn fn2 vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=4
XSn2 fn2 gn2 s2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
XGn3 t3b t5b gn3 vdd vss dfe_nor2
XDn3 vss gn3 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=8
XFn3 x2 inn fn3 vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=8
XSn3 fn3 gn3 s2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8
XGn4 t4b t5b gn4 vdd vss dfe_nor2
XDn4 vss gn4 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=16
XFn4 x2 inn fn4 vss sg13_lv_nmos w=0.15u l=0.25u ng=1 m=16
XSn4 fn4 gn4 s2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
* -- outputs. One inverter on each StrongARM output: its load is the same whatever the latch decided
* before (a NAND SR latch straight on o1/o2 gave 7.6 mV of hysteresis). PMOS-heavy (VM ~ 0.6 V) so
* that it trips early on the falling output (2 um PMOS: still at ~0.3..0.4 V at ss).
XI1 o1 a1 vdd vss dfe_inv wn=0.4u wp=2u
XI2 o2 a2 vdd vss dfe_inv wn=0.4u wp=2u
XI3 a1 b1 vdd vss dfe_inv wn=1u wp=1u
XI4 a2 b2 vdd vss dfe_inv wn=1u wp=1u
* SR latch: q pulled up by b1 (a decided 1) through a 3 um PMOS and down by a2 (a decided 0) through a
* 1.5 um NMOS, both sized for a 10 fF load in ~40 ps; a weak keeper (0.15/0.5 um) holds q in between
XQp q b1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XQn q a2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XK1 q qb vdd vss dfe_inv wn=0.3u wp=0.6u
XKp q qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XKn q qb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
* exclusive dump pulses: dpd only while the clock is high, o1 low and o2 high (a 1), dnd the reverse, so
* that a slow (metastable) decision never closes both dump paths and shorts the legs, and the dump ends
* as this latch's clock falls (the other latch is then sampling). NAND3 with a 2 um stack and 3 um
* drivers: at ss the dump starts ~280 ps after the edge for a large input (0.9 um: 350 ps)
XE1 a1 b2 clk dpb vdd vss dfe_nand3 wn=2u wp=1.5u
XE2 a2 b1 clk dnb vdd vss dfe_nand3 wn=2u wp=1.5u
* drivers for the 7 um of dump-switch gates a side (+ the rst gate)
XB2 dpb dpd vdd vss dfe_inv wn=1.5u wp=3u
XB4 dnb dnd vdd vss dfe_inv wn=1.5u wp=3u
* flying-cap precharge only when the clock is low and both dump pulses are down: no overlap with a dump
XR1 dpd dnd clk rst vdd vss dfe_nor3
XR2 rst rstb vdd vss dfe_inv
* -- weight: 1, 2 and 4 units
XF0 wv0 rst rstb dpd dnd tp tn vdd vss dfe_fly nu=1
XF1 wv1 rst rstb dpd dnd tp tn vdd vss dfe_fly nu=2
XF2 wv2 rst rstb dpd dnd tp tn vdd vss dfe_fly nu=4
.ends dfe_lat

*---------------------------------------------------------------------------- the block
.subckt dfe inp inn clk_e clk_o fb_en de do tau2 tau1 tau0 wt2 wt1 wt0
+ trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0 vdd vss
* the two samplers, identical, on one port
XLe inp inn clk_e tp tn wv2 wv1 wv0 trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0 de vdd vss dfe_lat
XLo inp inn clk_o tp tn wv2 wv1 wv0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0 do vdd vss dfe_lat
* -- enable and weight decode (static). en = fb_en and (wt != 0); wv = (wt - 1) in binary, when en.
XW0 wt2 wt1 wt0 wz vdd vss dfe_nor3
XW1 fb_en fbb vdd vss dfe_inv
XW2 fbb wz enx vdd vss dfe_nor2
XW3 enx enb vdd vss dfe_inv
* en drives 48 um of port-switch gates: a larger inverter (static, only its settling after a code change)
XW3b enb en vdd vss dfe_inv wn=1u wp=2u
XW4 wt1 wt0 n10 vdd vss dfe_nor2
XW5 wt1 n10 xp vdd vss dfe_nor2
XW6 wt0 n10 xq vdd vss dfe_nor2
XW7 wt2 w2b vdd vss dfe_inv
* wv0 = en & !wt0; wv1 = en & (wt1 xnor wt0); wv2 = en & wt2 & (wt1 | wt0)
XW8 enb wt0 wv0 vdd vss dfe_nor2
XW9 enb xp xq wv1 vdd vss dfe_nor3
XW10 enb w2b n10 wv2 vdd vss dfe_nor3
* -- port select: 24 um (~30 ohm) carries both latches' evaluation current (up to ~1.5 mA peak) with
* little lift of the sources; the bypass is as strong, so t_decide is the same with the feedback off
XMenp tp en vfp vss sg13_lv_nmos w=24u l=0.13u ng=8
XMenn tn en vfn vss sg13_lv_nmos w=24u l=0.13u ng=8
XMdp tp enb vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMdn tn enb vss vss sg13_lv_nmos w=24u l=0.13u ng=8
* wire loads of the port, which runs past both latches; doubled until drawn
Ctp tp vss 10f
Ctn tn vss 10f
* -- the legs. C: 497 fF MIM plus ~170 fF of port switches, tails and flying-cap switches and wire
* (0.67 pF, from the measured tau); a flying unit then gives ~16 mV
XCFp vfp vss cap_cmim w=18.2u l=18.2u
XCFn vfn vss cap_cmim w=18.2u l=18.2u
* wire loads, doubled until drawn
Cvfp vfp vss 10f
Cvfn vfn vss 10f
* R: rppd strings, w = 4 um so that every segment is longer than the 0.5 um minimum; heads 17.5 ohm.
* Totals to each tap (with ~36 ohm of tap switch): 415, 492, 583, 688, 812, 958, 1126, 1324 ohm for
* tau = 300 ps x 1.17^code on the ~0.67 pF leg (the flying caps detached)
* R0 415 ohm
XRp0 vfp rp0 vss rppd w=4u l=6.125u b=0
XRn0 vfn rn0 vss rppd w=4u l=6.125u b=0
* +77 ohm
XRp1 rp0 rp1 vss rppd w=4u l=0.911u b=0
XRn1 rn0 rn1 vss rppd w=4u l=0.911u b=0
* +91 ohm
XRp2 rp1 rp2 vss rppd w=4u l=1.137u b=0
XRn2 rn1 rn2 vss rppd w=4u l=1.137u b=0
* +105 ohm
XRp3 rp2 rp3 vss rppd w=4u l=1.345u b=0
XRn3 rn2 rn3 vss rppd w=4u l=1.345u b=0
* +124 ohm
XRp4 rp3 rp4 vss rppd w=4u l=1.641u b=0
XRn4 rn3 rn4 vss rppd w=4u l=1.641u b=0
* +147 ohm
XRp5 rp4 rp5 vss rppd w=4u l=1.988u b=0
XRn5 rn4 rn5 vss rppd w=4u l=1.988u b=0
* +168 ohm
XRp6 rp5 rp6 vss rppd w=4u l=2.319u b=0
XRn6 rn5 rn6 vss rppd w=4u l=2.319u b=0
* +198 ohm
XRp7 rp6 rp7 vss rppd w=4u l=2.782u b=0
XRn7 rn6 rn7 vss rppd w=4u l=2.782u b=0
* -- tau decode, one-hot: s_k high for code k
XT0 tau0 a0b vdd vss dfe_inv
XT1 tau1 a1b vdd vss dfe_inv
XT2 tau2 a2b vdd vss dfe_inv
XS0 tau2 tau1 tau0 s0 vdd vss dfe_nor3
XS1 tau2 tau1 a0b s1 vdd vss dfe_nor3
XS2 tau2 a1b tau0 s2 vdd vss dfe_nor3
XS3 tau2 a1b a0b s3 vdd vss dfe_nor3
XS4 a2b tau1 tau0 s4 vdd vss dfe_nor3
XS5 a2b tau1 a0b s5 vdd vss dfe_nor3
XS6 a2b a1b tau0 s6 vdd vss dfe_nor3
XS7 a2b a1b a0b s7 vdd vss dfe_nor3
* tap switches 10 um (~36 ohm, 3..10 % of the string, so tau moves little with the switch's corner)
XKp0 rp0 s0 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XKn0 rn0 s0 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XKp1 rp1 s1 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XKn1 rn1 s1 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XKp2 rp2 s2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XKn2 rn2 s2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XKp3 rp3 s3 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XKn3 rn3 s3 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XKp4 rp4 s4 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XKn4 rn4 s4 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XKp5 rp5 s5 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XKn5 rn5 s5 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XKp6 rp6 s6 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XKn6 rn6 s6 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XKp7 rp7 s7 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XKn7 rn7 s7 vss vss sg13_lv_nmos w=10u l=0.13u ng=4
.ends dfe
