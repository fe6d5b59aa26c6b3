* clk_div: divide-by-4 of the gated, delayed strobe for COIR's word clock sclk (200 MHz), one a byte.
*
* What it does: sclk rises on the burst's second falling edge of `in` (f2, the clk_e edge that takes bit 0)
* and on every fourth falling edge after it, and falls on the falling edges halfway between (f4, f8, ...):
* the logic's word clock (docs/interfaces.md, "Clocks and framing"). Each deser2to8 frames its words alike
* from the same rst on its own deskewed clock and no longer samples sclk (design-review.md, L5). rst
* (asynchronous, active high, from the logic, released in the gap before a burst while in is low) is taken
* in the delayed-strobe domain: it holds a release flop's output rq low, which holds the counter, the enables
* and sclk low; the burst's first rising edge (r1) clocks rq to 1, so the counter counts from f1 (the
* preamble's first falling edge, the last state of a word). After rst, sclk is low until f2.
*
* How, and why it is fast: sclk is driven by one clocked stage whose switches are `in` itself and its
* inverse nin. A pull-up stack (P1, gate = in; P2, gate = enrb) and a pull-down stack (N1, gate = nin; N2,
* gate = enf) act only while in is low; enrb = 0 in the low phases where sclk must rise, enf = 1 where it
* must fall, neither elsewhere, and a weak keeper holds sclk between. So a falling edge of in raises sclk
* through P1 with no gate between (one stage), and lowers it through nin and N1 (two stages); the counting
* is done beforehand, off that path:
* - state (a, q1): a two-flop Johnson counter on in's falling edges, (a, q1) -> (q1, not a), held at (0,0)
*   while rq = 0; after f1 (0,1), f2 (1,1), f3 (1,0), f4 (0,0), ... Decode dr = 1 in (0,1) and dfb = 0 in
*   (1,0), so the state left by f(k-1) says what f(k) does: (0,1) raise, (1,0) lower.
* - two latches, transparent while in is high (clocked by nin and its copy ninb), pass dr and dfb to the
*   stack gates: the enables change only in the high phase, when P1 and N1 are off, and the decode has the
*   whole low phase and more to settle (about 500 ps after a falling edge at ss, against 1250). They open
*   on nin, after in, so N1 is off before enf can rise (no pull at the rising edge). While rq = 0 they are
*   forced to "no change" (for power-up, when nothing else sets them).
* - after a burst sclk stays high (it rose on the last word's edge) until the next rst.
* The first cut (a flop on the clock edge, then a two-inverter buffer into the load) took 382 ps at tt into
* 100 fF: a flop's clock-to-output and a buffer chain, where this cell has one or two gates.
*
* Cost: `in` sees P1 and the nin inverter, about 45 fF (scratch: dqs_delay's output driver, 5/10 um into
* the lane's 195 fF, draws 44 uA more at 800 MHz with this cell on its output, its output is 11 ps later at
* tt and its 20-80% edge 106 ps instead of 85).
*
* Designed to: sclk on f2, f6, f10, ... of every burst after rst; in-to-sclk <= 100 ps at tt into the lane's
* 160 fF (the 2:8's first cut sampled sclk and tolerated about 220 ps at tt, 140 at ff, 340 at ss; its
* framing now counts its own clock, so the delay only sets where q's window sits in the sclk period);
* <= 0.2 mW at tt. Bench: benches/clk_div/clk_div.sp (`signoff sim signoff/coir.toml clkdiv`) prints
* align_ok, t_sclk_ps, t_sclk_fall_ps, period_ns and idd_ua.
* Second cut, `signoff sim signoff/coir.toml clkdiv` (in driven as dqs_delay's 5/10 um stage drives it),
* tt / ss / ff, sclk into 160 fF (2026-12-20, after the 2:8 stopped taking sclk): align_ok 1 / 1 / 1,
* t_sclk_ps 94.6 / 137.5 / 65.4, t_sclk_fall_ps 102.6 / 148.2 / 73.6, period_ns 5.00, idd_ua 159 / 147 / 172
* (0.19 mW at tt; the input's 45 fF take another 0.05 mW from the strobe driver's supply). With one 2:8's
* sclk buffer on sclk as well (before): 95.0 / 138.0 / 65.7 ps.
* First cut (rising edges, sclk on the third): t_sclk 382 / 534 / 277 ps into 100 fF, 71 / 66 / 76 uA.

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
* the same flop on the falling edge of c (master transparent while c = 1, slave while c = 0)
.subckt dvd_dffnr d c r rb q qb vdd vss
Xci c cb vdd vss dvd_inv
Xt1 d m c cb vdd vss dvd_tg
Xg1 m rb mx vdd vss dvd_nand2
Xf1 mx mf vdd vss dvd_inv
Xt2 mf m cb c vdd vss dvd_tg
Xt3 mx s cb c vdd vss dvd_tg
Xg2 s r q vdd vss dvd_nor2
Xf2 q qb vdd vss dvd_inv
Xt4 qb s c cb vdd vss dvd_tg
.ends dvd_dffnr

.subckt clk_div in rst sclk vdd vss
*
* ---- nin: in's inverse, the pull-down switch's gate --------------------------------------------------
* 3.5/7 um for N1's 12 um gate (about 15 fF): nin rises about 40 ps after in falls at tt; larger loads in
* more than it saves (4/8 um: the fall 1 ps faster, the rise 2 ps slower)
XMin nin in vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1
XMip nin in vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2
* ninb: the latches' second clock phase (minimum)
Xnb nin ninb vdd vss dvd_inv
* ck: the counter's clock, a minimum two-inverter buffer, so the flops put one small gate on in
Xb1 in inb1 vdd vss dvd_inv
Xb2 inb1 ck vdd vss dvd_inv
*
* ---- release: rst holds rq = 0; r1 clocks in a 1 (this flop clocked by in itself: rq rises about 200 ps
* after r1 at ss, and the counter is free about 450 ps before its first clock, f1 through ck) ------------
Xrb rst rstb vdd vss dvd_inv
Xr vdd in rst rstb rq rqb vdd vss dvd_dffpr
*
* ---- state: Johnson counter on falling edges, held at (0,0) while rq = 0 (r = rqb, rb = rq) ----------
Xqa q1 ck rqb rq a ab vdd vss dvd_dffnr
Xq1 ab ck rqb rq q1 q1b vdd vss dvd_dffnr
* decode: dr = not a and q1 (raise next), dfb = not (a and not q1) (lower next)
Xdr a q1b dr vdd vss dvd_nor2
Xdf a q1b dfb vdd vss dvd_nand2
*
* ---- enable latches, transparent while nin = 0 --------------------------------------------------------
* R: xr follows dr; enrb = not xr, 1.5/3 um for P2's 36 um gate (about 40 fF): it settles about 270 ps
* after the rising edge at tt, 370 at ss, inside the 625 ps high phase; feedback through a minimum inverter
* and gate while nin = 1; while rq = 0 an NMOS holds xr low (enrb = 1, pull-up off)
Xlr dr xr ninb nin vdd vss dvd_tg
XMbrn enrb xr vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMbrp enrb xr vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
Xkr enrb xrk vdd vss dvd_inv
Xlrf xrk xr nin ninb vdd vss dvd_tg
XMfr xr rqb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* F: xf follows dfb; enf = not xf, 1/2 um for N2's 24 um gate (about 25 fF); while rq = 0 a PMOS holds
* xf high (enf = 0, pull-down off)
Xlf dfb xf ninb nin vdd vss dvd_tg
XMbfn enf xf vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMbfp enf xf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Xkf enf xfk vdd vss dvd_inv
Xlff xfk xf nin ninb vdd vss dvd_tg
XMff xf rq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
*
* ---- output stage: 160 fF of sclk wire and inputs ---------------------------------------------------
* P1 (gate = in) next to sclk, P2 (enable) next to vdd, whose node pu is then precharged when P1 turns on.
* Scratch sweep at tt (in driven by an 8/16 um inverter into 200 fF; rise / fall in-to-sclk ps, supply
* uA): P1 28 / P2 20, N1 14 / N2 14 um 95 / 96 ps, 142 uA; P1 28 / 28, N 14 / 20 86 / 92, 148 uA; P1 28 /
* 40, N 14 / 28 80 / 90, 159 uA; P1 24 / 20, N 12 / 14 97 / 100. P1 loads in, P2 and N2 do not (the
* latches drive them), so P1 24 um and the enable devices wide: P2 36, N1 12, N2 24 um gives 85 / 95 ps,
* 152 uA (46 fF on in, 5 fF less than with P1 28). With dqs_delay's present 5/10 um driver: 95 / 103 ps;
* P1 20 100 / 106; P1 28, N1 14 91 / 99; P2 48, N2 36 92 / 101 at 165 uA: kept.
XMp1 sclk in pu vdd sg13_lv_pmos w=24u l=0.13u ng=12
XMp2 pu enrb vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18
XMn1 sclk nin pd vss sg13_lv_nmos w=12u l=0.13u ng=6
XMn2 pd enf vss vss sg13_lv_nmos w=24u l=0.13u ng=12
* keeper: holds sclk through the phases where neither stack drives it; the feedback devices 0.15/1 um are
* about 100 times weaker than the stacks
XMk1n sk sclk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMk1p sk sclk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMk2n sclk sk vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XMk2p sclk sk vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
* reset: sclk low while rq = 0 (1 um: about 1 ns into 160 fF, in the gap)
XMrs sclk rqb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends clk_div
