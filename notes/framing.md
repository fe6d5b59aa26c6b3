# framing: word framing in each bit's own clock domain (L5), the deskew bench's real loads (L2), case 2's fault

Notes for docs/design-notes.md, docs/review.md and signoff/pending. Runs named below are
`signoff sim signoff/coir.toml BENCH --corner C` from this worktree (branch h/framing), 2026-12-20, unless
marked "scratch": the same deck run by hand with ngspice on the same corner's model lines (build/scratch,
not committed).

## Design notes (symptom, cause, fix, run)

### deser bench: the deck did not test the 2:8 as the lane wires it
- Symptom: the deser bench passed at tt, ss and ff with the 2:8's clk_e driven by deskew's clk_e (the
  strobe's rising edge), an ideal sclk with no divider delay, and 30 fF lumps for the samplers' clocks.
- Cause: the deck predates the one-UI-earlier strobe edge. cells/dq_bit.sp wires deskew's complement output
  to the samplers' and the 2:8's clk_e, so in the lane the 2:8's clk_e rests high in the gap (its idle
  clear, charged on clk_e's high phases, never fired there), and sclk comes from clk_div 65..138 ps late.
- Fix: benches/deser2to8/deser.sp, written by gen_deser.py: deskew, one dfe and the 2:8 wired as dq_bit
  wires them; clk_in through dqs_delay's output stages into the lane's clk_out load; sclk from the real
  clk_div with the logic's rst (released 2, 6 and 9 ns before r1, raised 1 ns after the postamble); prints
  frame_ok_d0, frame_ok_d63, misframed_d0, misframed_d63, words_bad_d0, words_bad_d63 beside R11's and case
  2's figures. The 2:8's first cut in that deck (`python3 benches/deser2to8/gen_deser.py --sclk`), scratch,
  ss, 16:26: frame_ok 1 / 1, misframed 0 / 0, q_stable_min_ns 4.22, deskew 0.346..1.042 ns (real loads);
  least distance from a framing sample to the sd edge before it 321 ps (code 0), to the edge after it
  211 ps (code 63): 321 + 211 + the 696 ps range fill the 1.25 ns period.

### deser bench: do shifted one strobe period by the deck's own delay measurement
- Symptom: the new deck's first runs read every word wrong at tt and ss, first and second 2:8 alike: even
  bits right, odd bits each one strobe period late (0x96 read as 0x87).
- Cause: the deck measured clk_o's delay from clk_in's third rising edge to clk_o's fourth; clk_o follows
  clk_in and rests low, so the third is the matching edge, and do was placed 1.25 ns late.
- Fix: rise=3 for both. The deck now also compares each word with the sent stream two bits early and late,
  so a deck error (every word bad, none misframed) reads differently from a framing slip.
- Run: scratch, tt and ss, 14:22; the runs below.

### deser2to8: framing sampled sclk, so its window was what the deskew range left (L5)
- Symptom (design-review.md, L5): at ss with clk_div's first cut (530 ps) every burst framed one strobe
  period late. With clk_div's second cut (137 ps at ss) and the real loads the first cut frames right at
  codes 0 and 63 (above, 211 ps left at code 63), but only inside what the deskew range (696 ps at ss,
  real loads) leaves of the 1.25 ns period: a longer range (L3's reach of 1 UI and drift), a slower divider
  or a slower 2:8 clock buffer takes it away, and the framing then depends on the deskew code.
- Cause: the framing flops sampled sclk, made from the strobe before deskew, on the bit's deskewed clock:
  where the sample falls in sclk's period moves with the deskew code and the corner.
- Fix: the 2:8 counts its own clk_e edges. A Johnson counter (P <- not Q, Q <- P) with R, S shifting Q,
  held at 0100 by a release flop while rst is high, released on the burst's first clk_o rising edge (r1),
  leaves 0100 on f1 and reads the word states 1001, 1100, 0110, 0011 after f2..f5 and every four edges
  after; G5 also needs R, so the held state opens no gate. The framing flops reset master and slave
  (NAND/NOR stages), since clk_e, so cf, rests high in the gap. The idle clear (act, a 0.15/10 um NMOS,
  four cmim) went. Port: `sclk` replaced by `rst`, the logic's reset that clk_div takes; dq_bit passes it.
- Run: `signoff sim signoff/coir.toml deser --corner tt|ss|ff`: frame_ok_d0 and frame_ok_d63 1 / 1 / 1,
  misframed 0, words_ok 16 of 16, last_word_ok 1 / 1 / 1, q_stable_min_ns 4.453 / 4.220 / 4.609, release_ns
  0.565 / 0.538 / 0.586, wr_margin_ns 4.05 / 3.88 / 4.15, wr_setup_ns 0.242 / 0.366 / 0.159, deskew
  0.248..0.735 / 0.346..1.042 / 0.183..0.528 ns, clk_div 94 / 137 / 65 ps, idd_ua 126 / 116 / 140.

### deskew bench: 50 fF lumps where the samplers are; 70 minutes a corner with them
- Symptom (design-review.md, L2): the deskew bench loaded each output with 50 fF. With a real dfe and 2:8
  in their place the first deck (64 runs of 7 ns, each from its own operating point) ran about 70 s a code
  at tt and signoff stopped the ss run at its 30 minute limit after 25 codes.
- Cause: the dfe's and 2:8's ~450 transistors and their fast inner nodes make every time point about ten
  times dearer than the deskew alone (4 s a code before); the transient, not the operating point (7 s),
  is the cost.
- Fix: the real loads wired as dq_bit wires them (deskew's clk_o on the dfe's and 2:8's clk_e), on their
  own supplies; one 240 ns transient steps the code every three periods while clk_in is low and reads each
  code in its third period; eight short runs (codes 0, 15, 16, 31, 32, 47, 48, 63) give first_ps;
  minutes = 90. Scratch check at tt, codes 0..3: steps 7.2..7.9 ps, delay at code 0 200.16 ps, the same as
  the per-code runs (200.155).
- Run: `signoff sim signoff/coir.toml deskew --corner ff --out build/sig_deskew_ff`: step_ps 26.4, range_ps
  357.7, monotonic 1, step_min_ps 3.9, skew_eo_ps 4.89, delay_min_ps 150.0, rise_ps 36.7, fall_ps 30.9,
  dcd_ps 7.7, idd_ua 384, first_ps 0.27 (the second cut's header, 50 fF: 26.0, 358, 153 ps at code 0). The
  real loads are lighter than the 50 fF lumps (code-0 delay 200 against 206 ps at tt, scratch): L2's 68 fF a
  latch was the first-cut StrongARM's 16 um tails; the double-tail latch's clock drives a 3/6 um inverter
  and the precharge PMOS. ss (`... deskew --corner ss --out build/sig_deskew_ss`, 16:21): step_ps 39.6
  (row deskew_step_slow missed, <= 30), range_ps 715.4, monotonic 0, step_min_ps -16, skew_eo_ps 8.2,
  delay_min_ps 274.5, rise_ps 63.2, fall_ps 54.4, dcd_ps 35.4, idd_ua 325, first_ps 8.4 (the second cut's
  header, 50 fF, per-code runs: step 13.7, range 716, dcd 7.7, code 0 284 ps). Not yet separated: a real
  effect of the loads at ss or of the stepped scan (each code meets another pattern of the dfe's decisions,
  so a data-dependent clock load shows as step noise; the per-code runs all saw the same pattern). See
  "Open" below.

### deskew bench: the scan ended before code 63's last output edge at ss
- Symptom: the first ss run of the stepped scan failed: the measures of code 63's falling edges found
  nothing ("out of interval").
- Cause: the scan stopped 0.2 ns after code 63's third rising edge's period; at ss the falling output edge
  comes about 1.04 ns after clk_in falls, past the end.
- Fix: the scan runs 1.6 ns past it. ff was not affected (0.53 ns).
- Run: `signoff sim signoff/coir.toml deskew --corner ss --out build/sig_deskew_ss`, 16:15 (failed), rerun
  16:21.

## Review lines

| finding | test | result | run |
|---|---|---|---|
| L5 framing window closes at ss | deser bench: real deskew at codes 0 and 63, one dfe's clock load, real clk_div from rst, bursts of 4, 2 and 2 words with rst released 2, 6, 9 ns before r1, at tt, ss, ff; rows review_l5_frame_code0, review_l5_frame_code63, review_l5_misframed, review_r11_q_stable, review2_case2_last_word | first cut (samples sclk, run at ss only, scratch) right with clk_div's second cut, 211 ps left at ss code 63, the window being what the range leaves; repaired: the 2:8 frames on its own clk_e edges from rst, the same at both codes and every corner: frame_ok 1 / 1 and misframed 0 at tt, ss, ff; q_stable_min_ns 4.453 / 4.220 / 4.609 | `signoff sim signoff/coir.toml deser --corner tt`, `ss`, `ff`, 2026-12-20 |
| L2 (deskew part) bench loads | deskew bench loaded by one dfe and one deser2to8 as dq_bit wires them | ff: range_ps 357.7 (met), step_ps 26.4, monotonic; ss: step_ps 39.6 (deskew_step_slow missed), monotonic 0, range 715 ps; open (below) | `signoff sim signoff/coir.toml deskew --corner ss`, `ff`, 2026-12-20 |
| second review, case 2 | fault tests/faults/case2_wr_on_sclk.patch (wr made from sclk, not from the word's own pulse) aimed at review2_case2_last_word | clean: last_word_ok 1 at tt, ss, ff (above); patched: last_word_ok 0 at tt (22 wr pulses for 16 words, every word read out of place; the L5 rows miss too). Run at tt only; signoff's faults check reruns it at every corner | `signoff sim signoff/coir.toml deser --corner tt` in a copy of 544b830 with the patch applied (`patch -p1`), 2026-12-20 16:15 |

## Changes outside this part's files (for the lead)
- cells/lane.sp: `xdq ... clk_out sclk odt_en ...` must pass `rst` in sclk's place (dq_bit's fifth port is
  now rst; the count is the same, so an unchanged lane.sp ties the 2:8's rst to sclk without an error);
  Cskl's comment: the 2:8s no longer load sclk.
- benches/behavioural/deser2to8.sp: port sclk -> rst, framing by counting its clk_o edges from rst.
- docs/interfaces.md (port table, "Clocks and framing": deser2to8 frames from rst on its own clocks) and
  architecture.md's port list (shared: deser2to8 ... rst ...).

## Open
- deskew at ss with the real loads: step_ps 39.6 ps, not monotonic (step_min_ps -16), dcd_ps 35.4 in the
  stepped scan, against 13.7 / 7.7 with 50 fF per-code runs. The per-code deck with the real loads ran out
  of time (30 min limit, 25 codes done) and was not rerun. The deskew cell was not changed (16:05 rule).
  Scratch at ss (16:55), the scan over codes 0..8 only: steps 11.2..13.2 ps, monotonic, dcd 5.4 ps,
  code 0 at 274.5 ps, the same with the dfe's inputs toggling or held (0.85 / 0.65 V): the dfe's decisions
  do not move the clock, and the fine steps are as with 50 fF. The bad steps lie in codes 9..63 (the coarse
  boundaries 15/16, 31/32, 47/48 are the suspects, or the scan's code change while the previous falling
  edge is still inside the line at ss, 0.3 ns before the rising edge against a 0.3..1.0 ns delay). Next:
  print dr and df for all 64 codes at ss. A likely mechanism: at ss the code changes while the falling
  edge is still inside the line, so a u node may be low when its cells' switches open; their floating
  plates then sit a swing above where a code set at idle (u high, as in the per-code runs) leaves them, and
  keep it. If so, the scan should change the code with the clock stopped (as tracking does between bursts).

## Pending rows proposed
- `coir:spec:deskew_step_slow  with one dfe and one 2:8 as its load (L2) the deskew bench's stepped scan gives
  step_ps 39.6 at ss, not monotonic (step_min_ps -16), against 13.7 with 50 fF per code (`signoff sim
  signoff/coir.toml deskew --corner ss`, 2026-12-20); load effect or method not yet separated (issue 7)`
