# COIR

COIR is the read path of an LPDDR-style DRAM interface for a memory controller: one byte (eight DQ bits and
a differential strobe DQS_t/DQS_c) at 1.6 Gb/s per pin, in IHP SG13G2 1.2 V CMOS (sg13_lv devices), for
VDD 1.14..1.26 V and -40..105 C. A PMOS-input amplifier on each DQ pin feeds two half-rate StrongARM latches
that cancel the amplifier's first-order tail with an IIR DFE on a shared rppd/cap_cmim network; a gated,
delayed and per-bit deskewed strobe clocks them; a 2:8 deserialiser hands words to SystemVerilog logic that
trains, calibrates, tracks and idles the byte; a Python peak-distortion model, fed by ngspice pulse
responses at each corner, gives the margins (the drawn sampler pair and the logic's flow come with later
issues; see "Status").

```
make lane              # one DQ bit and its strobe in transistors at tt (CORNER=ss or ff for the others)
make test              # the project's tests, then the whole sign-off: signoff run signoff/coir.toml
make budget CORNER=ss  # the model's eye and its voltage and timing budget at the corner (bench budget)
make train CORNER=ss   # the RTL's training (seq) against the model's byte: each step's codes, the trace plot
make idle CORNER=ss    # wake from idle: rx_bias and rx_amp settling in transistors, then the RTL's idle
                       # exit against the model: word_clocks (bench wake)
```

All install what they need (`make deps`: the Python packages of `requirements.txt`, cocotb among them); the
EDA tools (ngspice, Icarus, Yosys) and the kit (`$PDK_ROOT/ihp-sg13g2`) are the machine's. `.ci/run` is CI:
it installs what the project uses into a virtual environment under build/ and calls `make test`. `make lane`
takes about 25..45 minutes at one corner on three ngspice processes (26 minutes at ss beside other runs,
lane run of 89d1353 on 2026-12-22, /work/run3: its measurements, the RTL's training on Icarus in two or three
passes, 40..90 CPU seconds, the 512 bits in three transients side by side, the continuous read and two
groups of short reads, then the decision scan; 3.5..3.8 CPU seconds a bit in the CI run of 347833f),
`make budget` about 10 minutes on two; each block has its own bench folder under
`benches/` with a Makefile (`make` there runs its deck through signoff at `CORNER`).

## Sign-off

The project needs the tested sign-off command `signoff` (on the machine's PATH; `signoff help`). It judges
every row of the specification from the benches' printed figures, over the locked corners; only
**SIGNOFF PASS**, its last line, is signed off. SIGNOFF OPEN means that everything that failed is on
`signoff/pending`, the one list of what is not met or not built yet, which `make test` prints.

- `signoff/coir.limits.toml`: the specification's corners and rows, an equal copy of the locked file.
- `signoff/coir.toml`: the leaf cells and the benches.
- `signoff/pending`: every row not met (with its figure) or not built, every cell and fault of the
  specification not built yet.

## Block diagram

```
 far end (bench)         channel (bench)            COIR, per DQ bit                                        logic (later)
 40 ohm from VDDQ   ->   pkg + board + pkg   ->  pad_rx -> rx_amp --------------> dfe: 2 StrongARM + IIR RC -> deser2to8 -> rd_fifo
 120 ps, 250 fF          RLGC, 6.25 dB @ 800 MHz  60 ohm    ^ vref (vref_ladder)     ^ clk_e / clk_o              ^ sclk   ^ wr
                                                            ^ ibias (rx_bias)        |
 DQS_t/DQS_c  ->  same channel  ->  pad_rx x2 -> dqs_rx -> dqs_gate -> dqs_delay -> deskew (per bit) -> clk_e, clk_o
                                                           ^ gate_en, bl            '-> clk_div (/4) -> sclk
```

The contract between the blocks (ports, levels, codes, timing, the strobe path's delay budget) is
`docs/interfaces.md`; the plan's review and the second review, each finding with its test and result, are in
`docs/review.md`; each design failure met on the way, with its cause and fix, is in `docs/design-notes.md`.

## Results

Latest clean-clone run, of commit c7a7ab3 (2026-12-23 07:27..09:17 UTC, /tmp/ci.IEbY, empty HOME, ../shared
beside the clone, nothing else running): rc 0, SIGNOFF OPEN, 6570 s (110 minutes) and 13.5 CPU hours, spec
6043 s, faults 495 s (5 of 5); over the 60 minutes and 6 CPU hours set for CI (signoff/pending, ci-time). It
printed the same figures as the run of 93a63d2 (2026-12-22, /tmp/ci.Vaxf), the first after the strobe
receiver's output inverter changed (issue 5) and the lane retrained: 0 errors in 512 bits and 0 in the 256-bit stream at tt / ss / ff, eye
138.6 / 94.7 / 163.4 mV, energy 2.682 pJ/bit at tt, model_agreement 52.3 / 50.6 / 59.8 %, timing_margin
0.136 / 0.046 / 0.19 UI, voltage_margin 216.5 / 144.2 / 276 mV. The table below keeps the run of 347833f
where this paragraph does not give a figure.

Figures from the clean-clone run of `.ci/run` on commit 347833f (2026-12-22 06:15..07:28 UTC, /tmp/ci.bmUl,
empty HOME, ../shared beside the clone, the three corners and every bench side by side on 8 cores; other
runs shared the machine for its first 14 minutes) unless a row names another run. Schematic netlists; no
block is drawn yet. Its spec group took 4105 s (OPEN: every failure on signoff/pending), faults 231 s (5 of 5
caught), 4353 s (73 minutes) and 7.9 CPU hours in all (bash `times` around `.ci/run`), last line SIGNOFF
OPEN, exit 0; over the 60 minutes set for CI on 8 cores (signoff/pending, ci-time). The commits after it change
docs and signoff/pending's texts only.

**Rows of the specification**

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| channel_loss | 6.0..6.5 dB | 6.284 | | | CI run of 347833f |
| deskew_step_slow | <= 30 ps at ss | | 13.73 | | the same (the bench with 50 fF loads) |
| deskew_range_fast | >= 320 ps at ff | | | 357.75 | the same |
| lane_errors | 0 | 0 | 0 | 0 | the same, on the RTL's trained codes: 15 short reads and a continuous 16 x BL16 read, far-end edges 120 ps from 20 to 80 % |
| lane_bits | >= 254 | 512 | 512 | 512 | the same |
| eye_height_slow | >= 50 mV at ss | (137.8) | 109.4 | (171.1) | the same: read at the clock's crossing plus the aperture (measured on clocks of the lane's edge rate: 110.2 / 145.2 / 82.4 ps) on the port (L2); from the decisions 141.8 / 101.4 / 163.1 mV |
| energy_per_bit | <= 6 pJ/bit at tt | 2.676 | (2.194) | (3.298) | the same |
| model_agreement | <= 20 % | **52.14** | **46.21** | **54.84** | the same: pending (the model's feedback, five attempts recorded) |
| offset_residual | <= 12 mV, 30 samples | **7.14..99 mV, 4 of 30 over 12** | **7.56..20.16 mV, 21 over 12** | **7.77..99 mV, 10 over 12** | the same, attempt 3 (the dfe's port on the legs while cal = 1): pending (L6, case 5; three attempts recorded) |
| offset_before_trim | printed | 4.76..47.6 mV | 5.04..63.0 mV | 5.18..51.8 mV | the same |
| voltage_margin | >= 20 mV | 223.2 | 144.5 | 274.2 | the same |
| timing_margin | >= 0.15 UI | **0.135** | **0.044** | 0.192 | the same; before the drift run, with the measured 5% supply step (L4): pending. tt gave 0.150 in the run of 5e88568, on far-end ramps of 72 ps from 20 to 80 % and the aperture of ideal clock ramps |
| noise_stated, jitter_stated | printed | 1.198 mV, 2.236 ps | 1.259 mV, 2.236 ps | 1.122 mV, 2.236 ps | the same |
| eye_width (stretch) | >= 0.5 UI | 0.771 | 0.714 | 0.781 | the same |
| wake_from_idle | <= 32 word clocks | 15 | 14 | 15 | the same. The row assumes SETTLE programmed to the wake bench's settle_count (4 / 3 / 4 word clocks at tt / ss / ff). The reset value, 20, lengthens the wake by 20 less that count |
| logic_failures, logic_checks | 0, >= 1000 | 0, 107040 | | | the same (the RTL trained against the model at tt, ss and ff, Yosys: no latch) |
| flow_*, lane_2g | | | | | not built yet (issue 9) |

The project's rows lane_stream_errors and lane_stream_bits (issue 20: the continuous read alone) read 0 errors
in 256 bits at tt, ss and ff, its eye 137.8 / 120.2 / 171.1 mV (the same run).

In the CI run the RTL's `seq` trained the byte from all-default codes against the model on each run's own
figures, first on the pulse taken with the samplers' clocks held and then on the pulse taken with them
running at the lane bit's codes and instant (2 / 1 / 1 running passes), and the lane ran on its bit's codes:
VREF 19 / 24 / 17, dqs_delay 20 / 8 / 76, deskew 27 / 2 / 30, tau 3 / 3 / 3, wt 2 / 7 / 2, trims 1 and 1,
slip 0 (tt / ss / ff); the training took 23383 / 20327 / 22423 word clocks and 44..81 CPU seconds. At ss the
eye's middle sits 2.9 mV from the samplers' threshold (7.5 / 3.7 mV at tt / ff), where the codes of the run
of 5e88568 (VREF 18, dqs_delay 12, deskew 14) left it 25..40 mV off and sampled 0.29 UI after the pulse's
peak; on the new bench the old training (VREF 19, dqs_delay 11, deskew 13) made 5 errors in 512 bits with a
45.1 mV eye (lane run at ss, 2026-12-22, /work/run2; docs/design-notes.md, issue 20). The lane took 3.5..3.8 CPU seconds a bit.

**Blocks** (tt / ss / ff)

| block | figures | bench |
|---|---|---|
| pad_rx | termination 59.9 / 67.95 / 53.65 ohm, 199 / 203 / 196 fF at the pad | `pad` |
| vref_ladder (second cut) | 100.0..300.0 mV in 64 codes at tt, largest step 3.20 mV, monotonic; kick from eight amplifiers 0.87 / 0.73 / 0.93 mV (R12), 1.68 mV at the slow, cold crossing; 63.5 uA from VDDQ at tt (issue 5's runs, 2026-12-20, docs/crossed-corners.md) | `vref` |
| rx_bias | ibias_amp 19.9 / 19.5 / 21.1 uA; ibias_dly 20.05 / 17.0 / 23.7 uA | `bias` |
| rx_amp | output common mode 0.776 / 0.761 / 0.791 V (R1), gain 8.0 / 7.3 / 8.4 dB; with the second-pass dfe and 16 fF a side as load, pole 308 / 269 / 348 MHz with the samplers' clocks running, 375 / 326 / 432 MHz with them held (2026-12-20); 0.43 mW at tt | `amp` |
| dfe (third pass) | double-tail latches with bootstrapped tails; tau 617..1752 / 727..1942 / 514..1510 ps, w 41..245 / 27..174 / 35..223 mV over wt 1..7, both monotonic (L7), the right sign (R2), nothing dumped with fb_en = 0 or wt = 0 (R7), the port kept on the legs with no flying capacitor while cal = 1 (the offset calibration, L6); capacitive trim 62.7 / 57.4 / 68.6 mV, largest step 2.38 / 2.52 / 2.59 mV; aperture 102 / 135 / 79 ps; all 25 test bits right behind a real rx_amp (L1, bench `dfeamp`); decision 357 / 509 / 256 ps for 20 mV (over 250 at ss: signoff/pending, dfe-contract); 957 / 804 / 1094 uA (2026-12-20, branch h/dfe) | `dfe`, `dfetrim` (trim, aperture, L6), `dfeamp` |
| deskew | code-0 delay 206 / 284 / 153 ps, range 501 / 716 / 358 ps, largest step 20.2 / 13.7 / 26 ps; monotonic on the bench's 50 fF loads. With this bit's samplers and 2:8 as its loads, the delay steps back at the first coarse boundary (code 15 to 16) at tt and ss | `deskew` |
| deser2to8 (second cut) | frames words on its own clocks from the logic's rst (L5): every word framed right at deskew 0 and 63 with the real deskew, dfe and clk_div around it, the last word written (R3, case 2), q stable 4.45 / 4.22 / 4.61 ns of 5 (R11); 0.15 mW at tt (2026-12-20, branch h/framing) | `deser`, `deserlast` (case 2 on one burst, the fault's bench) |
| dqs_rx | pad to out 136 / 170 / 118 ps, clk_e-to-clk_o spacing error 3.7 / 4.3 / 3.5 ps (R5; 3.2..6.7 ps at the crossed corners), 1.22 mW at tt (runs of bf9642d, 2026-12-22) | `dqsrx` |
| dqs_gate (second cut, NAND) | no false edge with the gate opened 9.9, 5 or 0.3 ns early (second review case 1), 11 and 19 falling edges for bl = 0 and 1 (case 3); strobe_in to strobe_out 94 / 125 / 76 ps with dqs_delay as its load (over the 40 ps allotted), dqs_rx's input to dqs_delay's output 548 / 714 / 444 ps, closes 347 / 480 / 256 ps after the last falling edge (2026-12-20) | `dqsgate`, `dqsopen` (case 1 on one read a lead, the fault's bench) |
| dqs_delay (second cut) | code-0 delay 336 ps, range 564 ps, largest step 5.5 ps, monotonic, duty-cycle change -3.2 ps at tt; ss and ff of this cut not recorded here (its own bench at ss and ff is in cells/dqs_delay.sp's header; CI does not run the `dqsdelay` bench, as no row uses it) | `dqsdelay` |
| clk_div (second cut) | 8 sclk rises and 7 falls as expected (align_ok 1), in to sclk 95 / 138 / 66 ps rising and 103 / 149 / 74 ps falling, 159 / 147 / 172 uA with its bench's 2:8 load (2026-12-20) | `clkdiv` |


## Folders

| folder | what |
|---|---|
| `cells/` | the leaf blocks, one hand-written SPICE subcircuit a file, and the levels above (dq_bit, dqs_path, lane) |
| `model/` | the peak-distortion model (figures.py: the corner's figures from ngspice; link.py: the eye, the statistical eye, the bathtub; byte.py: the bit-level decision function of a byte; plots.py) and `data/`, each corner's figures from a budget run (generated, each file names its command and run) |
| `rtl/` | the byte's logic in SystemVerilog, one module a file: coir_byte, rd_fifo, prbs, bitlane, burst, seq, track, idle, regs |
| `tb/` | the logic's cocotb bench on Icarus against model/byte.py (test_byte.py, byte_env.py), train.py (make train) |
| `benches/` | one folder a block with its deck and Makefile; `fixtures/` channel, far-end driver, stimulus; `lane/` the lane bench; `behavioural/` the stand-ins used to close the lane first (never listed) |
| `tests/` | the project's own tests (pytest: the channel, the model) and `faults/`, the planted faults (patches) |
| `docs/` | interfaces, review table, design notes, plots |
| `signoff/` | sign-off configuration, the locked limits' copy, the pending list |

## Status

Built: every leaf block of the plan as a hand-written transistor subcircuit with its bench, the levels above,
the fixtures, the lane bench, the channel bench and test, the project's rows for the design review and the
lane review, and this sign-off configuration (issues 1..4); and, from issue 7 (open): the dfe's third pass
(capacitive trim), the 2:8 framing on its own clocks (L5), the VREF ladder's second cut (issue 5's slow,
cold crossing), the peak-distortion model (`model/`) with the budget bench (`make budget`), the byte's logic
(`rtl/`) with its cocotb bench against the model, `make train` and the wake bench (`make idle`), the offset
bench (the trim searched in seq's calibration condition), the strobe-path bench (L3, L4), the
dfe-behind-rx_amp bench (L1), the lane's L2 and L7 figures, energy by block and CPU time, five planted
faults (`tests/faults/`), and the crossed corners' runs (`signoff/crossed.toml`, docs/crossed-corners.md;
outside CI).

The lane carries PRBS7 through the channel without an error at tt, ss and ff with every block in
transistors, short reads and a continuous 16 x BL16 read, on the codes that the RTL's `seq` trained against
the model on the lane's own measured figures (training in the loop, issue 7 part 6; issue 20).

Not met yet (each with its figure in `signoff/pending`, which `make test` prints): the residual offset after
trim (L6, case 5: three attempts recorded, the third, the dfe's port on the legs while cal = 1, holds tt
but not ss), the model's agreement with the transistors
on the trained codes (the model trains on the pulse taken with the samplers running, but its feedback
decays more slowly than the lane's under data), the timing margin (the strobe path's supply step, L4, and its
reach, L3: at ss the earliest codes sample near the eye's tallest place, with no room earlier), the dfe's
decision time, the CI's and the budget's time, and what the crossed corners found in dqs_delay, deskew,
rx_amp's running pole and the dfe (docs/crossed-corners.md). Not landed: the third-cut dqs_delay (a
branch of 2026-12-20, not in this repository). Not built yet: the drawn
sampler pair, the logic's flow, the drift run, the 2 Gb/s lane and the datasheet (issues 8 and 9).
