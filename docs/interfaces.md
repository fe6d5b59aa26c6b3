# COIR lane interfaces

The contract between the leaf blocks of the lane, the fixtures and the benches. The blocks, their duties and
the budgets are in `architecture.md` (in the shared plan); this page fixes what the plan leaves to the
designers: port order in SPICE, levels, code conventions, bias currents and clock timing. Every listed cell
keeps to it, and the levels above (`cells/dq_bit.sp`, `cells/dqs_path.sp`, `cells/lane.sp`) are wired by it.

## Supplies and levels

| net | value | used by |
|---|---|---|
| `vdd` | 1.2 V (1.14 at ss, 1.26 at ff): `{vdd}` in a deck | every cell |
| `vss` | 0 V | every cell |
| `vddq` | 0.6 V (0.57 at ss, 0.63 at ff): `{vddq}` in a deck | `vref_ladder`, the far-end driver |

Codes and enables are CMOS levels: 0 V is 0, `vdd` is 1. Every enable is active high.

## Port order (SPICE)

Buses are spelled MSB first, one port a bit, as `code5 code4 ... code0` for `code[5:0]`.

| cell | `.subckt` line |
|---|---|
| pad_rx | `pad_rx pad out odt_en vdd vss` |
| vref_ladder | `vref_ladder vddq vref code5 code4 code3 code2 code1 code0 en vss` |
| rx_bias | `rx_bias ibias_amp ibias_dqs ibias_dly en vdd vss` |
| rx_amp | `rx_amp dq vref outp outn ibias en cal vdd vss` |
| dfe | `dfe inp inn clk_e clk_o fb_en cal de do tau2 tau1 tau0 wt2 wt1 wt0 trim_e5 trim_e4 trim_e3 trim_e2 trim_e1 trim_e0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0 vdd vss` |
| deskew | `deskew clk_in code5 code4 code3 code2 code1 code0 clk_e clk_o vdd vss` |
| deser2to8 | `deser2to8 de do clk_e clk_o rst q7 q6 q5 q4 q3 q2 q1 q0 wr vdd vss` |
| dqs_rx | `dqs_rx inp inn out ofs_en ibias en vdd vss` |
| dqs_gate | `dqs_gate strobe_in gate_en strobe_out ofs_en bl5 bl4 bl3 bl2 bl1 bl0 vdd vss` |
| dqs_delay | `dqs_delay in out code6 code5 code4 code3 code2 code1 code0 ibias en vdd vss` |
| clk_div | `clk_div in rst sclk vdd vss` |

`dqs_gate` has one input more than the plan's table: `bl[5:0]`, the burst length, added for the second
review's case 3 (a gate that counts a fixed number of edges closes early in a tracking burst or late after a
short read). See "Strobe gating" below. `deser2to8` has one output more: `wr`, the FIFO's write pulse for
each word, made from the edge that took the word's last bit and delayed past the latest `q` load over the
deskew range (second review, case 2: the last word of a read has no `sclk` edge to write it). Since the lane
review's L5 its framing input is the logic's `rst` (the one clk_div takes), not `sclk`: the 2:8 frames words
on its own clocks (see "Clocks and framing").

## Bias currents (rx_bias)

Each `ibias_*` port of `rx_bias` sources a DC current out of `rx_bias` into the consumer, which sinks it in a
diode-connected NMOS to `vss` (the consumer's `ibias` port is that diode's drain and gate). Nominal 20 uA each
at tt; the consumer mirrors it up to what it needs.

| port | kind | consumer |
|---|---|---|
| `ibias_amp` | constant-gm, from an rppd reference (gain then tracks the rppd loads) | `rx_amp` |
| `ibias_dqs` | constant-gm, from the same reference | `dqs_rx` |
| `ibias_dly` | supply- and temperature-compensated (architecture.md, R9) | `dqs_delay` |

The reference stays on while `en` = 0; `en` = 0 turns the three outputs off. Outputs settle to 1% within
150 ns of `en` rising.

## Data path levels

- `pad_rx.out`: the pad after ESD; DQ sits at 0..0.38 V (driver 40 ohm from VDDQ into the 60 ohm rppd
  termination: a long 1 is VDDQ x 60/100 = 0.36 V at tt).
- `vref`: 0.10..0.30 V at VDDQ = 0.6 V, ratiometric to VDDQ, code 0 lowest, step <= 3.5 mV, monotonic.
- `rx_amp.outp - outn`: differential, positive when DQ > VREF; common mode 0.65..0.90 V at every corner (R1);
  first-order response with its pole at 320 MHz +-25% set by an rppd load and a cap_cmim.
- `dfe`: the latch pair compares `(inp - inn)` with `v_F = vfp - vfn`, the voltage of the shared two-leg network
  (the internal nets are named `vfp` and `vfn`, so a bench probes `v(x1.vfp)`). A decided 1 is `inp - inn > v_F`.
  The output that falls on a decided 1 dumps its charge onto `vfp` (R2), so
  `v_F[n] = rho v_F[n-1] + w d[n-1]` with `d = +-1` and `rho = exp(-UI/tau)`.
  `fb_en` = 0 or `wt` = 0 opens every dump path (R7), except that `cal` = 1 with `fb_en` = 1 and `wt` = 0
  (seq's offset step) keeps the port on the legs with no flying capacitor selected, so the trim is searched
  with the legs at the common mode the latches' own discharge gives them in a burst (L6). `cal` is the bit's
  calibration line, the one that puts both `rx_amp` inputs on VREF; it is 0 in use. The port `cal` is an
  addition to architecture.md's port list for the dfe ("Blocks"), made for L6 (docs/design-notes.md,
  "offset: L6's repair, attempt 3").
- `de`, `do`: CMOS NRZ from SR latches; `de` is the latest decision of the `clk_e` latch, `do` of the `clk_o`
  latch. A decision is valid at the SR output within 250 ps of its clock's rising edge at the slow corner
  (the dfe's second pass takes 510 ps for 20 mV at ss and 358 ps at tt, `signoff sim ... dfe`, 2026-12-20:
  not met, signoff/pending `dfe-contract`).
- `q[7:0]`: CMOS; `q7` is the first bit of the group in time, `q0` the last.

## Codes

| code | meaning |
|---|---|
| `vref_ladder.code[5:0]` | VREF, 0 lowest, 63 highest |
| `dfe.tau[2:0]` | the network's time constant, 0 shortest; 617..1752 ps at tt, 727..1942 at ss, 514..1510 at ff, monotonic (third pass, `signoff sim ... dfe`, 2026-12-20, branch h/dfe) |
| `dfe.wt[2:0]` | the dumped charge, 0 none (dump paths open), k selects k flying-capacitor units of 18.9 fF (step 41..245 mV over wt 1..7 at tt, 27..174 at ss, 35..223 at ff, monotonic; third pass, `signoff sim ... dfe`, 2026-12-20, branch h/dfe), 7 largest |
| `dfe.trim_e[5:0]`, `trim_o[5:0]` | sign-magnitude: bit 5 is the sign (1 moves the latch's threshold up, so it needs a more positive `inp - inn` to decide 1), bits 4..0 the magnitude; range >= +-40 mV, step <= 3 mV at the sampler input. The third pass trims with binary-weighted NMOS varactors on the first stage's integrating nodes: 62.7 / 57.4 / 68.6 mV, largest step 2.38 / 2.52 / 2.59 mV (tt / ss / ff, `signoff sim ... dfe`, 2026-12-20, branch h/dfe) |
| `deskew.code[5:0]` | per-bit clock delay, 0 shortest; monotonic on the bench's 50 fF loads. With this bit's samplers and 2:8 as its loads, the delay steps back at the first coarse boundary (code 15 to 16) at tt and ss |
| `dqs_delay.code[6:0]` | strobe delay, 0 shortest; monotonic at tt and ff; at ss the top codes are not (smallest step -9.2 ps, duty-cycle change -162.7 ps), and at ss, 1.14 V, -40 C edges are lost from code 115 (cells/dqs_delay.sp, header; signoff/pending, crossed-dqs_delay) |
| `dqs_gate.bl[5:0]` | the burst's length in BL16 units less one: 0 is one BL16 read (8 tCK of data), 63 is 64 of them (a 64-wclk tracking burst) |

## Clocks and framing

- UI = 625 ps at 1.6 Gb/s; tCK = 1.25 ns (DQS at 800 MHz). DQ and DQS leave the DRAM edge-aligned.
- `dqs_rx.out` is high when DQS_t > DQS_c. Its first stage is common-gate: the input devices' sources are
  the strobe pads, and each draws about 0.2 mA from vdd into its pad (cells/dqs_rx.sp), so the strobe pads'
  termination (`odt_en`) is on whenever `dqs_rx.en` is; an undriven strobe then sits about 12 mV above 0 V. `dqs_gate.strobe_out` follows it only while the gate is open.
- `deskew.clk_e` follows `clk_in` (its rising edge is the strobe's rising edge); `clk_o` is its complement
  (its rising edge is the strobe's falling edge), within 10 ps.
- **Each bit is taken by the strobe edge sent one UI before it.** The amplifier's pulse peaks about 660 ps
  after its strobe edge reaches the strobe pads (tt), while the strobe path takes more than that at code 0
  (see "Strobe path delay budget"), so the edge that launched a bit cannot reach the samplers at that bit's
  sampling instant; the edge sent one UI earlier can, with a strobe path of one UI more. The samplers'
  `clk_e` is therefore the delayed strobe's falling edge and `clk_o` its rising edge: `cells/dq_bit.sp` wires
  `deskew.clk_o` to the samplers' and the 2:8's `clk_e`, and `deskew.clk_e` to their `clk_o`.
- Each StrongARM latch evaluates while its clock is high and precharges while it is low; the `clk_e` latch
  takes the even bits (sent on the strobe's rising edges, taken on the falling edge one UI before), the
  `clk_o` latch the odd bits (sent on falling edges, taken on the rising edge one UI before).
- Edges of a read on the gated strobe: preamble r1 f1 r2 f2; data r3 f3 ... r10 f10 for BL16 (8 x (bl + 1)
  tCK); postamble r11 f11. Bit 0 (sent with r3) is taken on f2, bit 15 (sent with f10) on r10. Before bit 0
  the samplers decide three times on the undriven DQ (r1, f1, r2: zeros), so the IIR network is near its
  long-zero state when data starts (R4); the postamble's edges decide on the undriven DQ after the burst
  and load nothing.
- A read burst on DQS: both legs undriven (0 V) before it; a 2 tCK toggling preamble (two rising edges
  before the first data edge, DQ undriven, 0 V, so its bits are zeros); the data, 8 tCK for each BL16; a
  1.5 tCK postamble (one more rise and fall, then low for 0.5 tCK); then undriven again.
- `clk_div`: `rst` is asynchronous from the logic and is released in the gap before a burst; the divider
  takes it in the delayed-strobe domain and counts the delayed strobe's falling edges (the samplers' `clk_e`
  edges) from the first of the burst. The preamble's first falling edge is counted as the last state of a
  word, so `sclk` (strobe / 4, 200 MHz) rises on the burst's second falling edge (f2, which takes bit 0) and
  on every fourth falling edge after it: a word is the 8 bits taken from a `clk_e` edge where `sclk` rose to
  the `clk_o` edge three strobe periods later.
- `deser2to8`: frames words on this bit's own clocks (the lane review's L5): a Johnson counter on its `clk_e`,
  held by the logic's `rst` and released on the burst's first `clk_o` rising edge (r1), so its word states
  follow f2..f5 and every four edges after, the same framing as `sclk` above for every deskew code and corner
  (bench `deser`, frame_ok_d0 / frame_ok_d63). `sclk` no longer frames the 2:8; clk_div still makes it for
  the byte's word clock. Each group of 8 is loaded into `q` by a pulse made from the `clk_o` rising edge that
  took the group's last bit (no edge after it is needed, R3); `q` then holds for the next 5 ns less its
  switching time, and is stable for >= 4 ns of each 5 ns word period over the whole deskew range (R11).
- Edge choice (the lane review's L3): which strobe edge takes bit 0 is found by training, with a bit and word
  slip in the logic (rtl/seq.sv, rtl/bitlane.sv); a slip of one UI loses one bit at a burst's end or start
  while the 2:8 frames from f2 (signoff/pending, l3-framing). The lane bench still places the strobe on the
  edge sent one UI before the bit.
- `deser2to8.wr`: one positive pulse of at least 300 ps for each word, rising after `q` has settled and falling
  at least 1 ns before `q` next changes; `rd_fifo` writes `q` on it, and the lane's checker reads `q` on it.

## Strobe path delay budget

Each strobe edge must reach the samplers at the sampling instant of the bit sent one UI after it; there is
no DQ delay. Measured in the lane at tt (transistor pad and amplifier): the amplifier's pulse peaks about
1180 ps after the DRAM launches the bit, and a strobe edge crosses at the strobe pads about 520 ps after its
launch, so the strobe path from its pads to the samplers' clocks must take about 660 + 625 = 1285 ps at tt,
less the latches' aperture, with dqs_delay's and deskew's codes inside their ranges (deskew near its
middle, for the per-bit search of +-0.5 UI).

The first plan was to take each bit on its own edge, with a strobe path of about 660..760 ps; the first cuts
of the strobe blocks took about 960 ps at codes 0 (dqs_rx 316, dqs_gate 88, dqs_delay 350, deskew 206 ps at
tt), so that plan was dropped for the one above (docs/design-notes.md, "lane: strobe path longer than the
DQ path"). The allocation below is kept as the target for each block: what a block saves at code 0 is range
gained at the slow corner, where the path is longest against the DQ path. Allocation at tt:

| block | delay at code 0 |
|---|---|
| dqs_rx, pad to out | <= 150 ps |
| dqs_gate, strobe_in to strobe_out | <= 40 ps |
| dqs_delay, in to out | <= 350 ps (its two loaded nodes and their senses, cells/dqs_delay.sp) |
| deskew, clk_in to clk_e | <= 210 ps, and about 250 ps more at code 32 |
| clk_div, in to sclk | <= 100 ps (the 2:8's framing window) |

That is about 1000 ps at tt with deskew at code 32, so the eye centre (about 1255 ps) falls near dqs_delay's
code 50, with its range (>= 500 ps) covering the corners' spread of the rest.

## Strobe gating

- `gate_en` comes from the sequencer on the 100 MHz word clock: it rises anywhere in the undriven time before
  the preamble (up to 10 ns early) and falls after the burst.
- While the gate is closed, `ofs_en` = 1 and `dqs_rx` reads the undriven strobe (both legs at 0 V) as low. On
  `gate_en` the gate opens while the strobe is low, but keeps `ofs_en` = 1 until the first rising edge of the
  strobe has passed, so noise on an undriven strobe before the preamble makes no edge (second review, case 1).
- The gate counts the strobe's falling edges and closes, while the strobe is low, after the postamble's
  falling edge: 2 preamble + 8 x (bl + 1) data + 1 postamble falling edges. Back-to-back reads are one burst.

## Fixtures (benches/fixtures)

- `channel.sp`: `.subckt channel in out` (reference ground), the RLGC ladder of controller package, board trace
  and DRAM package, 6.0..6.5 dB insertion loss at 800 MHz in 50 ohm. One instance for each of DQ, DQS_t and
  DQS_c.
- `driver.sp`: `.subckt drv_far pad data en vddq`: the DRAM's output, 40 ohm to `vddq` or to ground as `data`
  says (0..1 V control, edges carried by the stimulus), high impedance while `en` < 0.5 V, and 250 fF of
  pad at `pad`. Behavioural, a bench fixture only.
- `stimulus.py`: writes the PWL sources of a run (DQ data and enable, DQS_t and DQS_c, `gate_en`, `rst`,
  `bl`) and the list of bursts with their bits, for the lane and the benches that need the channel's strobe.
  The far end's edges are the specification's 120 ps read from 20 to 80 %, drawn as 200 ps linear ramps
  (0..100 %). The block benches that draw their own strobe (dqs_rx.sp, dqs_gate.sp, dqs_gate_open.sp) and
  vref.sp keep 120 ps ramps 0..100 %, faster than the lane's (signoff/pending, stimulus-edges).
- The lane's traffic (benches/lane/lane.py): 15 short reads after gaps (fourteen BL16 and one BL32, 256
  bits), then a continuous 16 x BL16 read (bl = 15, 256 bits) after its own gap, all PRBS7; the rows
  lane_stream_errors and lane_stream_bits judge the continuous read alone.
- The samplers' aperture (benches/lane/lane.py, measure_aperture): the time from a latch's clock crossing
  vdd/2 at its pins to the instant it takes its input, measured on the pair alone with its clocks through kit
  inverters that give the lane's own edge rate at the pins (about 40 / 55 / 30 ps from 20 to 80 % at tt /
  ss / ff), a +-30 mV step, on a 4 ps grid. The lane reads its eye (row eye_height_slow) at each decision's
  clock crossing plus this aperture.

## Rules for parts not built yet

Written here so that the issue that builds each part starts from them (second review, issue 4).

- `idle` and `track` (logic, case 4): idle keeps every code but is left for a tracking burst at a stated
  longest interval (100 us, about 7 ps of strobe drift at 0.5 ps/K and 145 K/ms), and a wake after a longer
  idle runs tracking bursts until two agree before data is released. The drift run (`make drift`) holds its
  idle for that whole interval, and the budget carries the drift accrued over it as a timing item.
- The offset bench (case 5): for each mismatch sample the trim is searched at 25 C in seq's calibration
  condition (cal = 1, fb_en = 1, wt = 0: the legs at their running common mode, L6), the code is
  held, and the offset is then measured at -40 C and 105 C and after the 5% supply step; `residual_mv` is
  the largest of these, `before_mv` the largest untrimmed offset.
- `rd_fifo` (case 2): writes each word on `deser2to8.wr`, not on `sclk`, so the last word of a read is
  written with no strobe edge after it.
- `seq` (case 1 and 3): opens the gate anywhere in the undriven time before the preamble (dqs_gate holds
  `ofs_en` until the first rising edge) and sets `bl` for each burst, back-to-back reads as one burst.
