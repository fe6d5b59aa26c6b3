* dfe: the sampler pair of one DQ bit with its shared IIR feedback network (COIR read path)
*
* What it does. Two double-tail NMOS latches sample the amplifier output (inp - inn) at half rate: the
* clk_e latch evaluates while clk_e is high (even bits), the clk_o latch while clk_o is high (odd bits).
* Each compares (inp - inn) with v_F = vfp - vfn, the voltage of one two-leg network that both latches
* share: a decided 1 is inp - inn > v_F. After each decision the latch dumps a charge onto the legs,
* positive on vfp for a 1 and on vfn for a 0 (R2), so that at the next sampling instant
*     v_F[n] = rho v_F[n-1] + w d[n-1],  d = +-1,  rho = exp(-625 ps / tau),
* the first-order tail of the amplifier cancelled in the samplers (the local-feedback IIR DFE of "A
* 19.6-Gbps CMOS Optical Receiver with Local Feedback IIR DFE", Section II). The feedback delay is the
* latch settling time: for a clear decision the dump is over about 300 ps after the clock edge at tt,
* before the other latch samples.
*
* Topology.
*  - Latch (dfe_lat), second pass: a double-tail latch. Its first stage is the input pair, whose sources
*    reach the legs through tail switches and a shared port (tp, tn), so that the comparison of gate-source
*    voltages includes v_F and the precharging latch, its tails open, injects nothing; its drains (x1, x2),
*    precharged to vdd and equalised, fall at rates set by that comparison. Each tail's gate rests at its
*    own leg and is lifted by one step through a cap_cmim (bootstrapped), so both tails close at the same
*    instant whatever the legs hold. The second stage is a cross-coupled inverter pair on its own tail
*    from vdd, held low through two NMOS (MR) while x1 and x2 are high: the side whose x falls first lets
*    its output rise first. Two local inverters time the stages (rest and second tail, bootstrap). The
*    first cut was a StrongARM whose regenerating NMOS pair stood on x1/x2, so on the legs: in a run of
*    ones (vfp about 0.2 V, vfn near 0) the leg voltages became an offset of the regeneration on top of
*    v_F at the input pair, and the lane's latch decided 0 for inputs 90..130 mV above v_F; its clocked
*    tails also closed at their legs' voltage (docs/design-notes.md, "dfe: ... second pass, 1 of 5" to
*    "5 of 5"). Both x nodes discharge into their legs at every decision, so that charge is common mode;
*    the feedback step is the flying capacitors' alone.
*  - Weight: three binary flying capacitors a latch (1, 2, 4 units of 18.9 fF), precharged to VDD while
*    the latch precharges and, after a decision, connected across the port, top plate to the side of the
*    decision and bottom plate to the other. The charge goes in as +Q on one leg and -Q on the other, so
*    it adds no common mode to the legs. wt = k selects k units (wt in binary), so w(k) is about
*    k x 38 mV of step at tt (dfe bench); the lane's choices of the second pass (wt 5 / 7 / 4 with a
*    12.6 fF unit, tt / ss / ff) fall near 3 / 5 / 3 (the lane review's L7). At ss the dump is still
*    running at the next edge (the decision takes ~480 ps there), so its step grows less (see below).
*  - fb_en = 0 or wt = 0: the port switches tie tp and tn to vss and open them from the legs, and no
*    flying capacitor is selected, so every dump path is open (R7) and each latch decides plainly against
*    its trim; the legs decay to 0. cal = 1 (the offset calibration: fb_en = 1, wt = 0) is the one
*    exception: the port stays on the legs with no flying capacitor selected, so the x nodes' discharge
*    holds the legs at the common mode they have in a burst while the trim is searched (L6). cal is the
*    bit's calibration line, the one that puts both amplifier inputs on VREF (rx_amp); it is 0 in use.
*  - Legs: each a cap_cmim (22.3 um square, 746 fF, with about 180 fF of switch and wire capacitance on the
*    port) to vss and an rppd string to vss with eight taps; tau[2:0] closes one tap switch, one-hot, so
*    tau is about 1.17^code apart (617..1752 ps at tt, rho 0.36..0.70; rppd x cap_cmim, as the
*    amplifier's pole). The string sits one code above the second pass's (523..1486 ps), whose codes the
*    lane chose at 3 / 3 / 6 (tt / ss / ff): those taus now fall near codes 2 / 2 / 5 (L7).
*  - Trim: sign-magnitude per latch, capacitive: bit k puts 2^k NMOS varactors (0.15/0.27 um) on the
*    integrating node x1 (sign 1) or x2 (sign 0); the loaded side falls more slowly, so sign 1 raises the
*    threshold (see the trim's notes below). Nothing of the trim sits on the amplifier's output.
*  - Outputs: an inverter on each second-stage output (equal, history-free loads), giving o1, o2 that
*    fall on a decided 1 and 0, then an SR latch (set by the buffered falling output, reset by the other,
*    weak keeper) gives NRZ de / do; two gates make the mutually exclusive dump pulses dpd / dnd.
*
* Figures of the third pass (bench benches/dfe/dfe_fb.sp, `signoff sim signoff/coir.toml dfe --corner C`,
* runs of 2026-12-20 about 14:50, tt / ss / ff):
*   tau_ps_t0..t7     617..1752 / 727..1942 / 514..1510, monotonic (tau_monotonic 1), x1.16 a code
*   step1_mv_w1..w7   +40..+242 / +27..+168 / +35..+220 (step0 the same, negative: R2; wt_monotonic 1);
*                     fboff, wt0 below 0.001 mV (R7)
*   precharge_inj_mv  4.3 / 6.6 / 2.3;  iir_err_mv 93 / 111 / 51 (the decisions' own discharge into
*                     the legs shortens the decay while the latches run; the lane measures w and rho running)
*   trim_lsb_mv       2.38 / 2.52 / 2.59, trim_range_mv 62.7 / 57.4 / 68.6, trim_step_min_mv 2.35 / 1.82 /
*                     2.35: met (docs/interfaces.md, Codes: >= +-40 mV, <= 3 mV)
*   legs_cm_mv        88 / 87 / 84 with the feedback running; the trim at code 16 (about 38 mV) moves by
*                     trim_cm_err_mv 3.6 / 1.9 / 1.8 mV with the legs there (L6)
*   aperture_ps       102 / 135 / 79
*   t_decide_ps       357 / 509 / 256 for 20 mV: over the 250 ps of docs/interfaces.md at tt and ss
*   idd_ua            957 / 804 / 1094 (1.1 mW at tt: the local clocks, the bootstraps and the x nodes)
* A scratch staircase of the second pass (the pair alone, stiff inputs, complementary clocks, feedback off)
* decided every input of 0.5 mV and more right at each corner, 10 mV in 277 / 401 / 197 ps to o1, o2.
* What is not met is listed in signoff/pending (dfe-contract).
* Input-referred noise of a latch, estimated from its integration phase (4 kT gamma (I/gm) / (C_X dV),
* I/gm ~ 80 mV, C_X ~ 20 fF, dV ~ 0.5 V) plus the reset and regeneration terms: about 0.3 mV rms, well
* inside the 1.2 mV rms shared with the amplifier.
*
* Loads it puts on the amplifier: the gate capacitance of two 10 um input devices a side (the second
* pass's trim fingers, up to 31 a side, are gone) and its kickback, shown in the dfe bench through 2.5
* kohm and 250 fF and behind a real rx_amp in the dfeamp bench (benches/dfe/dfe_amp.sp, L1).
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

*---------------------------------------------------------------------------- trim bit
* nu NMOS varactors on the integrating node x, selected when both ab (the bit, inverted) and sb (the
* sign, inverted) are low. The select line l is driven by an inverter and held by a PMOS decap, both
* scaled with nu, because x swings 1.2 V each decision and kicks l through the varactors: with NAND
* drivers whose pull-up depended on the sign, the kick alone gave the latch 8 mV of offset at code 0
* (scratch, tt); with these the staircase reads 0.03 mV at code 0.
.subckt dfe_tbit ab sb x vdd vss nu=1
XG ab sb a vdd vss dfe_nor2
* line driver 0.3 um a unit (about 5 kohm a unit against its unit's gate charge)
XI a l vdd vss dfe_inv wn={0.3u*nu} wp={0.3u*nu}
* varactor: gate on x, source and drain on l (low: inverted, the gate's full capacitance; vdd: off)
XV l x l vss sg13_lv_nmos w=0.15u l=0.27u ng=1 m={nu}
* decap on the selected (low) line: a PMOS inverted while l is low, the varactor's size
XD vdd l vdd vdd sg13_lv_pmos w=0.15u l=0.27u ng=1 m={nu}
.ends dfe_tbit

*---------------------------------------------------------------------------- flying-capacitor unit
* nu unit capacitors between plates a and b. While rst is high (the latch precharging, its dump pulses
* low): a to wv (VDD if this unit is selected, 0 if not) and b to vss. After a decision: dp (a 1) puts a
* on tp and b on tn, dn (a 0) a on tn and b on tp, so the cap's charge C (VDD - v_F) leaves as +Q on the
* decided side and -Q on the other. wv also gates b's path, so an unselected unit never touches the
* port. Switches scale with nu so that every unit settles alike (about 60 ps at tt).
.subckt dfe_fly wv rst rstb dp dn tp tn vdd vss nu=1
* 18.9 fF unit (3.55 um square). The second pass's 12.6 fF unit gave about 24 mV of step a unit at tt
* (dfe bench), and the lane chose wt 5 / 7 / 4 (tt / ss / ff, lane_d), at the top at ss, where the h1 to
* cancel is largest; 1.5 times the unit was meant to put them near 3 / 5 / 3, but the CI run of ff12354
* (2026-12-20) chose wt 5 / 7 / 3: at ss the dump is cut short by the next clock, so the larger unit adds
* little there (signoff/pending, dfe-contract and l7-rows)
XC1 a b cap_cmim w=3.55u l=3.55u m={nu}
* precharge of a to wv: a transmission gate, since wv is either rail (switches 1.5 um a unit, scaled
* with the unit's capacitance from the first cut's 6.6 fF and 0.5 um, for the same settling)
XMPa a rstb wv vdd sg13_lv_pmos w={1.5u*nu} l=0.13u ng=1
XMNa a rst wv vss sg13_lv_nmos w={1.5u*nu} l=0.13u ng=1
* b to vss while precharging
XMNb b rst vss vss sg13_lv_nmos w={1.5u*nu} l=0.13u ng=1
* unit select in b's path (wider: it is in series with the dump switch)
XMsb b wv bs vss sg13_lv_nmos w={3u*nu} l=0.13u ng=1
* dump switches; their sources sit near 0 V, so NMOS alone passes the whole swing
XM1a a dp tp vss sg13_lv_nmos w={1.5u*nu} l=0.13u ng=1
XM1b bs dp tn vss sg13_lv_nmos w={1.5u*nu} l=0.13u ng=1
XM0a a dn tn vss sg13_lv_nmos w={1.5u*nu} l=0.13u ng=1
XM0b bs dn tp vss sg13_lv_nmos w={1.5u*nu} l=0.13u ng=1
.ends dfe_fly

*---------------------------------------------------------------------------- one sampler
* inp/inn: the amplifier output; clk: this latch's clock (evaluate while high); tp/tn: the shared port;
* wv2..wv0: flying-capacitor selects; t5..t0: trim (t5 the sign); q: NRZ decision (1 = inp - inn > v_F).
* Side 1 is the inp side: x1 falls faster, p1 rises and o1 falls on a decided 1, whose dump goes to tp (vfp).
.subckt dfe_lat inp inn clk tp tn wv2 wv1 wv0 t5 t4 t3 t2 t1 t0 q vdd vss
* -- first stage: the input pair on the legs, through bootstrapped tail switches
* input pair 10 um: enough current at an input common mode of 0.65 V with the sources lifted by the legs'
* common mode, gm for ~0.3 mV rms noise; 4 fingers
XM1 x1 inp s1 vss sg13_lv_nmos w=10u l=0.13u ng=4
XM2 x2 inn s2 vss sg13_lv_nmos w=10u l=0.13u ng=4
* tail switches 16 um (~45 ohm): the floating sources settle to the port within the clock edge; smaller
* tails made the trim step depend on the corner (1.8x ss to ff at 8 um, 1.5x at 16 um). Their gates g1, g2
* rest at their own leg's level while the latch precharges and are lifted by the same clkd step through
* Cb, so each tail turns on at the same instant whatever its leg's voltage. Driven by clk itself, a tail
* whose leg sat 0.1 V lower turned on some 4 ps earlier on a 50 ps edge, while the X nodes fall at tens
* of mV a ps: the leg voltages then acted as a second, larger v_F on top of the intended one at the
* input pair (docs/design-notes.md, "dfe: the tails turned on at their legs' voltage")
XMt1 s1 g1 tp vss sg13_lv_nmos w=16u l=0.13u ng=4
XMt2 s2 g2 tn vss sg13_lv_nmos w=16u l=0.13u ng=4
* Cb 6.3 um square (60 fF) against the tail's ~20 fF of gate: the step reaches the gate as ~0.75 vdd
XCb1 clkd g1 cap_cmim w=6.3u l=6.3u
XCb2 clkd g2 cap_cmim w=6.3u l=6.3u
* gate rest switches 0.5 um: g to its leg while clkb is high (precharge)
XMg1 g1 clkb tp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMg2 g2 clkb tn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* source equaliser 1 um, on while precharging: the floating sources rest at one level (the larger input
* less a Vt) instead of each at its own input less a Vt, so the charge they give up to their legs when the
* tails close carries no copy of the input's difference into v_F
XMeq s1 clkb s2 vss sg13_lv_nmos w=1u l=0.13u ng=1
* local clock, two inverters: clkb (3/6 um: the rest switches, the equaliser, the second tail, the next
* inverter) and clkd (6/12 um: the two Cb, about 40 fF with the tails' gates behind them). The second
* stage is armed from clkb, about 25 ps before the tails close, and MR (2 um) holds its outputs low
* against its 3 um PMOS until x falls. Armed after the tails (from a third inverter), the x nodes had
* fallen before it could see them at ss (x1 and x2 150 mV apart at the arming, then the pair regenerated
* from its own mismatch: 500 ps and wrong, scratch); armed from clkb with MR at 1 um and a 4 um PMOS, the
* fight lifted both outputs to 0.2..0.3 V before the first stage had a difference
XCK clk clkb vdd vss dfe_inv wn=3u wp=6u
XCK2 clkb clkd vdd vss dfe_inv wn=6u wp=12u
* x precharge 3 um and an x equaliser 1.5 um: x (with the trim's varactors on it) and, through the input
* device, the floating source reach vdd within the 625 ps precharge at ss, and x1, x2 start each decision
* equal. With 1.5 um and no equaliser x1 and x2 ended the precharge at ss 40 mV apart (1.09 / 1.05 V of
* 1.14), and the lower one won: a +10 mV input decided 0 (scratch, ss); the first cut's 0.6 um and 0.3 um
* left up to 13 mV of memory of the previous decision at ss
XM9 x1 clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XM10 x2 clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMxe x1 clk x2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
* -- second stage: cross-coupled inverters on their own tail, referenced to vdd and vss, not to the legs
* MR 2 um: holds p low while x is high, against the armed second tail; it loads x with about 3 fF
* (x carries the input pair's drains, the precharge and the trim's varactors, about 20 fF with none
* selected, up to some 15 fF more on the trimmed side)
XMR1 p1 x1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMR2 p2 x2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* latch NMOS 3 um and PMOS 3 um: the PMOS no stronger than the NMOS, so that MR keeps p low until its x
* falls; regeneration time C_p / gm of about 15 ps at tt into p's ~15 fF
XMN3 p1 p2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMN4 p2 p1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMP3 p1 p2 ph vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMP4 p2 p1 ph vdd sg13_lv_pmos w=3u l=0.13u ng=1
* second tail 8 um: carries both PMOS' current while the pair is balanced; on while clk is high, through
* the local clock (clkb), so it is off whenever the first stage precharges even where the other latch's
* clock is not this one's complement (the dfe bench's single pulses, a stopped strobe)
XMT2 ph clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* wire loads, doubled until drawn
Cp1 p1 vss 2f
Cp2 p2 vss 2f
Cx1 x1 vss 1f
Cx2 x2 vss 1f
Co1 o1 vss 2f
Co2 o2 vss 2f
* -- trim: a capacitive trim on the integrating nodes. Bit k adds 2^k NMOS varactors (0.15/0.27 um)
* to x1 (sign 1) or x2 (sign 0): gate on x, source and drain on a select line that is low when the bit is
* set (channel inverted while x is above a threshold, so the full gate capacitance loads x through its
* whole fall) and at vdd when not (no channel, only the overlap, alike on both sides). The loaded side
* falls more slowly, so sign 1 raises the threshold as docs/interfaces.md asks. The first stage
* integrates, x_i falling at I_i / C_i: the threshold moves by (I / gm) (dC / C_x), the charge of the
* input pair against x's capacitance, with nothing on the legs or the amplifier's output. Figures of a
* scratch staircase (the pair alone, stiff inputs, fb_en = 0): 0.15/0.30 um gave 3.8 mV a code at tt,
* 0.15/0.35 um 3.1 mV, 0.15/0.31 um 2.75 mV at tt and up to 2.9 mV at ss, 0.15/0.29 um 2.0..2.75 mV over
* tt, ss and ff with 62..74 mV of range; the step falls more slowly than the area (the gate's overlap is
* on in both states), so 0.27 um is set for about 2.3 mV a code and 55 mV or more of range at every
* corner (the dfe bench's trim figures). The second pass's fingers in parallel with the input pair (0.15/0.25 um,
* switched at the floating source) reached 18 mV: their source diffusion slowed the side they joined
* more than their current sped it ("dfe: the trim's sign turned over in the double tail"), and their
* gates loaded the amplifier; they are gone.
XTi5 t5 t5b vdd vss dfe_inv
XTi0 t0 t0b vdd vss dfe_inv
XTi1 t1 t1b vdd vss dfe_inv
XTi2 t2 t2b vdd vss dfe_inv
XTi3 t3 t3b vdd vss dfe_inv
XTi4 t4 t4b vdd vss dfe_inv
* sign 1: the x1 (inp) side
XBp0 t0b t5b x1 vdd vss dfe_tbit nu=1
XBp1 t1b t5b x1 vdd vss dfe_tbit nu=2
XBp2 t2b t5b x1 vdd vss dfe_tbit nu=4
XBp3 t3b t5b x1 vdd vss dfe_tbit nu=8
XBp4 t4b t5b x1 vdd vss dfe_tbit nu=16
* sign 0: the x2 (inn) side
XBn0 t0b t5 x2 vdd vss dfe_tbit nu=1
XBn1 t1b t5 x2 vdd vss dfe_tbit nu=2
XBn2 t2b t5 x2 vdd vss dfe_tbit nu=4
XBn3 t3b t5 x2 vdd vss dfe_tbit nu=8
XBn4 t4b t5 x2 vdd vss dfe_tbit nu=16
* -- outputs. One inverter on each second-stage output (p rises on its side's decision): its load is the
* same whatever the latch decided before (the first cut's NAND SR latch straight on the latch outputs
* gave 7.6 mV of hysteresis); NMOS-heavy so that it trips early on the rising p
XP1 p1 o1 vdd vss dfe_inv wn=1.5u wp=1u
XP2 p2 o2 vdd vss dfe_inv wn=1.5u wp=1u
* then PMOS-heavy (VM ~ 0.6 V) so that it trips early on the falling o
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
* drivers for the 21 um of dump-switch gates a side (+ the rst gate): 4.5/9 um, scaled with the
* flying capacitors' switches (3/6 um for the second pass's 14 um)
XB2 dpb dpd vdd vss dfe_inv wn=4.5u wp=9u
XB4 dnb dnd vdd vss dfe_inv wn=4.5u wp=9u
* flying-cap precharge only when the clock is low and both dump pulses are down: no overlap with a dump.
* NOR3 NMOS 0.6 um and rstb's inverter 0.6/1.2 um for the 21 um of precharge-switch gates of the 18.9 fF
* units: with the minimum NMOS, rst took some 500 ps to fall at ss and was still at 0.3 V when the dump
* began (scratch, ss, wt 7)
XR1 dpd dnd clk rst vdd vss dfe_nor3 wn=0.6u
XR2 rst rstb vdd vss dfe_inv wn=0.6u wp=1.2u
* -- weight: 1, 2 and 4 units
XF0 wv0 rst rstb dpd dnd tp tn vdd vss dfe_fly nu=1
XF1 wv1 rst rstb dpd dnd tp tn vdd vss dfe_fly nu=2
XF2 wv2 rst rstb dpd dnd tp tn vdd vss dfe_fly nu=4
.ends dfe_lat

*---------------------------------------------------------------------------- the block
.subckt dfe inp inn clk_e clk_o fb_en cal de do tau2 tau1 tau0 wt2 wt1 wt0
+ trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0 vdd vss
* the two samplers, identical, on one port
XLe inp inn clk_e tp tn wv2 wv1 wv0 trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0 de vdd vss dfe_lat
XLo inp inn clk_o tp tn wv2 wv1 wv0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0 do vdd vss dfe_lat
* -- enable and weight decode (static). en = fb_en and (wt != 0 or cal): the port on the legs; wv = wt in
* binary, when en. cal = 1 (seq's offset step: fb_en = 1, wt = 0) puts the port on the legs with no flying
* capacitor selected, so the trim is searched with the legs at the common mode that the x nodes' discharge
* gives them while the latches run (L6); with cal = 0 and wt = 0 every dump path stays open (R7).
XW0 wt2 wt1 wt0 wz vdd vss dfe_nor3
XW1 fb_en fbb vdd vss dfe_inv
* wzc = (wt == 0) and not cal
XWc1 wz wnz vdd vss dfe_inv
XWc2 wnz cal wzc vdd vss dfe_nor2
XW2 fbb wzc enx vdd vss dfe_nor2
XW3 enx enb vdd vss dfe_inv
* en drives 48 um of port-switch gates: a larger inverter (static, only its settling after a code change)
XW3b enb en vdd vss dfe_inv wn=1u wp=2u
XW4 wt0 w0b vdd vss dfe_inv
XW5 wt1 w1b vdd vss dfe_inv
XW6 wt2 w2b vdd vss dfe_inv
* wv_k = en & wt_k
XW8 enb w0b wv0 vdd vss dfe_nor2
XW9 enb w1b wv1 vdd vss dfe_nor2
XW10 enb w2b wv2 vdd vss dfe_nor2
* -- port select: 24 um (~30 ohm) carries both latches' evaluation current (up to ~1.5 mA peak) with
* little lift of the sources; the bypass is as strong, so t_decide is the same with the feedback off
XMenp tp en vfp vss sg13_lv_nmos w=24u l=0.13u ng=8
XMenn tn en vfn vss sg13_lv_nmos w=24u l=0.13u ng=8
XMdp tp enb vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMdn tn enb vss vss sg13_lv_nmos w=24u l=0.13u ng=8
* wire loads of the port, which runs past both latches; doubled until drawn
Ctp tp vss 10f
Ctn tn vss 10f
* -- the legs. C: 746 fF MIM plus ~180 fF of port switches, tails, flying-cap switches and wire
* (0.91 pF effective, from the first cut's measured tau less its 497 fF MIM, plus this MIM); larger than
* the first cut's 497 fF so that the longer tau needs no larger R, whose drop under the x nodes' common-
* mode charge would lift the input pair's sources
XCFp vfp vss cap_cmim w=22.3u l=22.3u
XCFn vfn vss cap_cmim w=22.3u l=22.3u
* wire loads, doubled until drawn
Cvfp vfp vss 10f
Cvfn vfn vss 10f
* R: rppd strings, w = 4 um so that every segment is longer than the 0.5 um minimum; 260 ohm/sq and
* 17.5 ohm of heads a segment. Totals to each tap: 546, 650, 772, 915, 1085, 1285, 1521, 1781 ohm, about
* x1.17 a code. The second pass had 458..1521 ohm (523..1486 ps at tt) and the lane chose tau 3 / 3 / 6
* (tt / ss / ff, lane_d), ff two codes from the top: the string moves up one code (its first two segments
* made one, a 260 ohm segment on top), so that those choices fall near 2 / 2 / 5 with two codes of room
* each side (the lane review's L7). R rather than C grows: a larger leg C would need larger flying
* capacitors for the same step.
* R0 546 ohm
XRp0 vfp rp0 vss rppd w=4u l=8.131u b=0
XRn0 vfn rn0 vss rppd w=4u l=8.131u b=0
* +104 ohm
XRp1 rp0 rp1 vss rppd w=4u l=1.331u b=0
XRn1 rn0 rn1 vss rppd w=4u l=1.331u b=0
* +122 ohm
XRp2 rp1 rp2 vss rppd w=4u l=1.608u b=0
XRn2 rn1 rn2 vss rppd w=4u l=1.608u b=0
* +143 ohm
XRp3 rp2 rp3 vss rppd w=4u l=1.931u b=0
XRn3 rn2 rn3 vss rppd w=4u l=1.931u b=0
* +170 ohm
XRp4 rp3 rp4 vss rppd w=4u l=2.346u b=0
XRn4 rn3 rn4 vss rppd w=4u l=2.346u b=0
* +200 ohm
XRp5 rp4 rp5 vss rppd w=4u l=2.808u b=0
XRn5 rn4 rn5 vss rppd w=4u l=2.808u b=0
* +236 ohm
XRp6 rp5 rp6 vss rppd w=4u l=3.362u b=0
XRn6 rn5 rn6 vss rppd w=4u l=3.362u b=0
* +260 ohm
XRp7 rp6 rp7 vss rppd w=4u l=3.731u b=0
XRn7 rn6 rn7 vss rppd w=4u l=3.731u b=0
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
