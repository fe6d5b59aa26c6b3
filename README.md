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
what the project uses and calls `make test`. `make lane` takes about half an hour at one corner on an idle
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

RESULTS_TABLE

## Folders

| folder | what |
|---|---|
| `cells/` | the leaf blocks, one hand-written SPICE subcircuit a file, and the levels above (dq_bit, dqs_path, lane) |
| `benches/` | one folder a block with its deck and Makefile; `fixtures/` channel, far-end driver, stimulus; `lane/` the lane bench; `behavioural/` the stand-ins used to close the lane first (never listed) |
| `tests/` | the project's own tests (pytest) |
| `docs/` | interfaces, review table, design notes, plots |
| `signoff/` | sign-off configuration, the locked limits' copy, the pending list |

## Status

STATUS_TEXT
