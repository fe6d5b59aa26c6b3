# COIR

COIR is the read path of an LPDDR-style DRAM interface for a memory controller: one byte (eight DQ bits and
a differential strobe DQS_t/DQS_c) at 1.6 Gb/s per pin, in IHP SG13G2 1.2 V CMOS (sg13_lv devices), for
VDD 1.14..1.26 V and -40..105 C. A PMOS-input amplifier on each DQ pin feeds two half-rate StrongARM latches
that cancel the amplifier's first-order tail with an IIR DFE on a shared rppd/cap_cmim network; a gated,
delayed and per-bit deskewed strobe clocks them; a 2:8 deserialiser hands words to SystemVerilog logic that
trains, calibrates, tracks and idles the byte (the logic, the link model and the drawn sampler pair come
with later issues; see "Status").

```
make lane              # one DQ bit and its strobe in transistors at tt (CORNER=ss or ff for the others)
make test              # the project's tests, then the whole sign-off: signoff run signoff/coir.toml
```

Both install what they need (`make deps`: the Python packages of `requirements.txt`); the EDA tools (ngspice,
Icarus, Verilator) and the kit (`$PDK_ROOT/ihp-sg13g2`) are the machine's. `.ci/run` is CI: it installs
what the project uses and calls `make test`. `make lane` takes about 35 minutes at one corner on an idle
8-core machine (three ngspice runs side by side); each block has its own bench folder under `benches/`
with a Makefile (`make` there runs its deck through signoff at `CORNER`).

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

Figures from `signoff sim signoff/coir.toml BENCH --corner C` runs of 2026-12-19 and 2026-12-20 (each block's
header comment names its run). Schematic netlists; no block is drawn yet.

**Rows of the specification**

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| channel_loss | 6.0..6.5 dB | 6.284 | | | `signoff sim ... channel`, 2026-12-20 (3 mm ladder) |
| deskew_step_slow | <= 30 ps at ss | | 13.7 | | `signoff sim ... deskew`, 2026-12-19 |
| deskew_range_fast | >= 320 ps at ff | | | 358 | the same |
| lane_errors | 0 | 0 | 0 | 0 | `signoff sim ... lane --corner C`, 2026-12-20, the three corners side by side (runs lane_d, docs/design-notes.md swap log) |
| lane_bits | >= 254 | 256 | 256 | 256 | the same |
| eye_height_slow | >= 50 mV at ss | (149.9) | 75.9 | (173.1) | the same |
| energy_per_bit | <= 6 pJ/bit at tt | 2.68 | (2.21) | (3.26) | the same |

In those runs the lane chose VREF 25 / 27 / 22, tau 3 / 3 / 6 and wt 5 / 7 / 4, dqs_delay 21 / 0 / 89 and
deskew 32 / 6 / 32 (tt / ss / ff) for a strobe delay of 1683 / 1683 / 1651 ps from the DRAM's edge; the clocks
landed at 1666 / 1674 / 1642 ps; every burst gave its 32 words with no strobe edge lost. The eye (amplifier
output less v_F at the clock's crossing, lowest 1 less highest 0) sat 49 / 35 / 38 mV below the samplers'
threshold. At ss the strobe path at dqs_delay 0 is 288 ps longer than the target, so deskew is spent as
byte delay (code 6 of 63), and the strobe deck loses edges at dqs_delay 96 and 127: the reach over corners
and drift is the lane review's L3 (issue 7). Each lane took about 50 minutes, the three side by side with
three block benches on 8 cores.

**Blocks** (tt / ss / ff)

| block | figures | bench |
|---|---|---|
| pad_rx | termination 59.9 / 67.95 / 53.65 ohm, 199 / 203 / 196 fF at the pad | `pad` |
| vref_ladder | 100.0..300.0 mV in 64 codes at tt, largest step 3.2 mV, monotonic, kick from eight amplifiers 1.34 mV (R12), 31.7 uA from VDDQ | `vref` |
| rx_bias | ibias_amp 19.9 / 19.5 / 21.1 uA; ibias_dly 20.05 / 17.0 / 23.7 uA | `bias` |
| rx_amp | output common mode 0.776 / 0.761 / 0.791 V (R1), gain 8.0 / 7.3 / 8.4 dB; with the second-pass dfe and 16 fF a side as load, pole 308 / 269 / 348 MHz with the samplers' clocks running, 375 / 326 / 432 MHz with them held (2026-12-20); 0.43 mW at tt | `amp` |
| dfe (second pass) | double-tail latches with bootstrapped tails; tau 523..1486 ps at tt, steps +27..+166 mV over wt 1..7 with the right sign (R2), nothing dumped with fb_en = 0 or wt = 0 (R7); decision 358 / 510 / 257 ps for 20 mV (over 250 at tt and ss), trim 18 / 50 / 20 mV (under 40), 1.1 mW at tt: signoff/pending, dfe-contract | `dfe` |
| deskew | code-0 delay 206 / 284 / 153 ps, range 501 / 716 / 358 ps, largest step 20.2 / 13.7 / 26 ps, monotonic | `deskew` |
| deser2to8 | every word of its bench right, the last one included (R3, second review case 2), q stable 4.44 / 4.21 / 4.60 ns of 5 (R11) | `deser` |
| dqs_rx | pad to out 136 / 171 / 117 ps, clk_e-to-clk_o spacing error 6.7 / 8.2 / 4.1 ps (R5), 1.22 mW at tt | `dqsrx` |
| dqs_gate (second cut, NAND) | no false edge with the gate opened 9.9, 5 or 0.3 ns early (second review case 1), 11 and 19 falling edges for bl = 0 and 1 (case 3); strobe_in to strobe_out 94 / 125 / 76 ps with dqs_delay as its load (over the 40 ps allotted), dqs_rx's input to dqs_delay's output 548 / 714 / 444 ps, closes 347 / 480 / 256 ps after the last falling edge (2026-12-20) | `dqsgate` |
| dqs_delay (second cut) | code-0 delay 336 ps, range 564 ps, largest step 5.5 ps, monotonic, duty-cycle change -3.2 ps at tt; ss and ff of this cut not recorded here (its own bench at ss and ff is in cells/dqs_delay.sp's header; CI does not run the `dqsdelay` bench, as no row uses it) | `dqsdelay` |
| clk_div (second cut) | 8 sclk rises and 7 falls as expected (align_ok 1), in to sclk 95 / 138 / 66 ps rising and 103 / 149 / 74 ps falling, 159 / 147 / 172 uA with its bench's 2:8 load (2026-12-20) | `clkdiv` |


## Folders

| folder | what |
|---|---|
| `cells/` | the leaf blocks, one hand-written SPICE subcircuit a file, and the levels above (dq_bit, dqs_path, lane) |
| `benches/` | one folder a block with its deck and Makefile; `fixtures/` channel, far-end driver, stimulus; `lane/` the lane bench; `behavioural/` the stand-ins used to close the lane first (never listed) |
| `tests/` | the project's own tests (pytest) |
| `docs/` | interfaces, review table, design notes, plots |
| `signoff/` | sign-off configuration, the locked limits' copy, the pending list |

## Status

Built: every leaf block of the plan as a hand-written transistor subcircuit with its bench, the levels
above, the fixtures, the lane bench, the channel bench and test, the project's rows for the design review,
and this sign-off configuration. The lane takes each bit on the strobe edge sent one UI before it
(docs/interfaces.md, "Clocks and framing"), because the strobe path is longer than the DQ path.

The lane carries PRBS7 through the channel without an error at tt, ss and ff with every block in transistors
(the dfe's second pass, a double-tail latch, replaced the first cut, whose regeneration stood on the legs).

Not met yet (each with its figure in `signoff/pending`, which `make test` prints): the dfe's decision time and
trim range against docs/interfaces.md, and the slow corner's strobe path, which sits at the end of the
codes' reach. Not built yet: the logic, the link model and the budget, the offset and wake benches, the drawn
sampler pair, the flow and the datasheet (later issues); the crossed corners of issue 5 have not been run.
