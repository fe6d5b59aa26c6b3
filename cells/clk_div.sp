* clk_div: divide-by-4 of the gated, delayed strobe for COIR's word clock sclk (200 MHz), one a byte.
*
* What it does: a two-flop Johnson counter on `in`'s rising edges, (q0, q1) -> (not q1, q0), runs through
* (0,0) (1,0) (1,1) (0,1); sclk = q1 buffered, so sclk rises on entering (1,1). rst (asynchronous, active
* high, from the logic, released in the gap before a burst) is taken in the delayed-strobe domain: it sets
* a release flop's output low (rq = 0), which holds both counter flops at (0,0); the first rising edge of
* the burst clocks rq to 1 while the counter is still held, so after edge 1 the state is (0,0), after edge 2
* (1,0), and edge 3 (the first data rising edge) enters (1,1): sclk rises on the third rising edge of the
* burst and on every fourth after it (docs/interfaces.md, "Clocks and framing": the preamble's two rising
* edges are the last two states of a word). Between bursts `in` is low (the gate is closed), so the release
* never meets an edge in flight. After rst, sclk is low (state (0,0) held) until the burst's third edge.
*
* Designed to: alignment as above for every burst after rst; in-to-sclk delay about 150 ps; <= 0.2 mW at tt.
* Bench: benches/clk_div/clk_div.sp (`signoff sim signoff/coir.toml clkdiv`) prints align_ok, t_sclk_ps,
* period_ns and idd_ua. First cut, tt / ss / ff: align_ok 1 / 1 / 1, t_sclk 382 / 534 / 277 ps into 100 fF,
* period 5 ns, 71 / 66 / 76 uA (0.085 mW at tt).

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
*
* ---- release flop: rst holds rq = 0; the burst's first rising edge clocks in a 1 ----------------
Xrb rst rstb vdd vss dvd_inv
Xr vdd ck rst rstb rq rqb vdd vss dvd_dffpr
*
* ---- Johnson counter, held at (0,0) while rq = 0 (r = rqb, rb = rq) -----------------------------
Xq0 qb1 ck rqb rq q0 qb0 vdd vss dvd_dffpr
Xq1 q0 ck rqb rq q1 qb1 vdd vss dvd_dffpr
*
* ---- sclk buffer: 1/2 um then 3/6 um, for the eight bits' deser2to8 and the FIFO (about 100 fF) -----
XMs1n sb q1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMs1p sb q1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMs2n sclk sb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMs2p sclk sb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
.ends clk_div
