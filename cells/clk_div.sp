* clk_div: divide-by-4 of the gated, delayed strobe for COIR's word clock sclk (200 MHz), one a byte.
*
* What it does: a two-flop Johnson counter on `in`'s FALLING edges (the samplers' clk_e edges, docs/
* interfaces.md "Clocks and framing"), (q0, q1) -> (not q1, q0), runs through (0,0) (1,0) (1,1) (0,1);
* sclk = q1 buffered, so sclk rises on entering (1,1). rst (asynchronous, active high, from the logic,
* released in the gap before a burst while `in` is low) sets a release flop's output low (rq = 0), which
* holds both counter flops at (0,0); the burst's first RISING edge (r1) clocks rq to 1, so the counter
* counts from the preamble's first falling edge f1: after f1 (1,0), and f2 (the edge that takes bit 0)
* enters (1,1): sclk rises on the burst's second falling edge and on every fourth after it, and falls two
* falling edges later. Between bursts `in` is low (the gate is closed), so the release never meets an edge
* in flight. After rst, sclk is low until f2.
*
* This is the first cut with its counter clocked by an inverter of `in` (one added inverter, 0.6/1.2 um),
* made by the lead on 2026-12-20 when the lane moved to taking each bit on the edge sent one UI before it;
* a faster second cut is under way (docs/design-notes.md). Not run in its bench at ss or ff: the clkdiv
* bench at tt (benches/clk_div/clk_div.sp, new rule) counted 8 sclk rises and 7 falls as expected,
* t_sclk_ps 378, t_sclk_fall_ps 413, 95 uA, but printed align_ok = 0 from a check that was not traced
* before this commit; the lane's aligned word compare is the test of its framing.
* Designed to: alignment as above for every burst after rst; <= 0.2 mW at tt. The 2:8's framing window
* takes about 220 ps of in-to-sclk delay at tt with deskew at code 0 and more at higher codes
* (cells/deser2to8.sp, "Framing window"); this cut's 378 ps needs deskew above about code 10 at tt.

* ---- helpers (used by clk_div only) -------------------------------------------------------------
* minimum logic inverter 0.3/0.6 um (P/N 2)
.subckt dvd_inv a y vdd vss
XMn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends dvd_inv
* NOR2 (series PMOS 1.2 um) and NAND2 (series NMOS 0.6 um), sized to the inverter's drive
.subckt dvd_nor2 a b y vdd vss
XMn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp1 y a pm vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMp2 pm b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends dvd_nor2
.subckt dvd_nand2 a b y vdd vss
XMn1 y a nm vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMn2 nm b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends dvd_nand2
* transmission gate 0.3/0.6 um, on while en = 1 (enb = 0)
.subckt dvd_tg a y en enb vdd vss
XMn a en y vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp a enb y vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends dvd_tg
* positive-edge D flop with asynchronous reset (r = 1, rb = 0: q = 0): transmission-gate master-slave,
* master transparent while c = 0, slave while c = 1; reset forces the master's NAND output mx to 1 (the
* stored 0) and the slave's NOR output q to 0, one consistent state on release; qb = not q
.subckt dvd_dffpr d c r rb q qb vdd vss
Xci c cb vdd vss dvd_inv
Xt1 d m cb c vdd vss dvd_tg
Xg1 m rb mx vdd vss dvd_nand2
Xf1 mx mf vdd vss dvd_inv
Xt2 mf m c cb vdd vss dvd_tg
Xt3 mx s c cb vdd vss dvd_tg
Xg2 s r q vdd vss dvd_nor2
Xf2 q qb vdd vss dvd_inv
Xt4 qb s cb c vdd vss dvd_tg
.ends dvd_dffpr

.subckt clk_div in rst sclk vdd vss
*
* ---- clock buffer: one inverter pair 0.6/1.2 um, so the three flops load the delay line's output
* with one small gate
Xb1 in inb vdd vss dvd_inv
XMb2n ck inb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMb2p ck inb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
* the counter's clock, rising on in's falling edges (the samplers' clk_e edges): one inverter 0.6/1.2 um
XMb3n ckf in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMb3p ckf in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
*
* ---- release flop: rst holds rq = 0; the burst's first rising edge (r1) clocks in a 1 -----------
Xrb rst rstb vdd vss dvd_inv
Xr vdd ck rst rstb rq rqb vdd vss dvd_dffpr
*
* ---- Johnson counter on in's falling edges, held at (0,0) while rq = 0 (r = rqb, rb = rq) --------
Xq0 qb1 ckf rqb rq q0 qb0 vdd vss dvd_dffpr
Xq1 q0 ckf rqb rq q1 qb1 vdd vss dvd_dffpr
*
* ---- sclk buffer: 1/2 um then 3/6 um, for the eight bits' deser2to8 and the FIFO (about 100 fF) -----
XMs1n sb q1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMs1p sb q1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMs2n sclk sb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMs2p sclk sb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
.ends clk_div
