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
  ss: frame_ok 1 / 1, misframed 0 / 0, q_stable_min_ns 4.22, deskew 0.346..1.042 ns (real loads).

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
  codes 0 and 63 (above), but only inside what the deskew range (696 ps at ss from 0.346 ns, real loads)
  leaves of the 1.25 ns period; a later strobe path (L3's reach), a slower divider or drift moves it out.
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
- Run: DESKEW

## Review lines

| finding | test | result | run |
|---|---|---|---|
| L5 framing window closes at ss | deser bench: real deskew at codes 0 and 63, one dfe's clock load, real clk_div from rst, bursts of 4, 2 and 2 words with rst released 2, 6, 9 ns before r1, at tt, ss, ff; rows review_l5_frame_code0, review_l5_frame_code63, review_l5_misframed, review_r11_q_stable, review2_case2_last_word | first cut (samples sclk) right at ss with clk_div's second cut, inside what the range leaves; repaired: the 2:8 frames on its own clk_e edges from rst, the same at both codes and every corner: frame_ok 1 / 1 and misframed 0 at tt, ss, ff; q_stable_min_ns 4.453 / 4.220 / 4.609 | `signoff sim signoff/coir.toml deser --corner tt`, `ss`, `ff`, 2026-12-20 |
| L2 (deskew part) bench loads | deskew bench loaded by one dfe and one deser2to8 as dq_bit wires them | DESKEWROW | `signoff sim signoff/coir.toml deskew --corner ss`, `ff`, 2026-12-20 |
| second review, case 2 | fault tests/faults/case2_wr_on_sclk.patch (wr made from sclk, not from the word's own pulse) aimed at review2_case2_last_word | FAULTROW | scratch, patched copy of HEAD |

## Changes outside this part's files (for the lead)
- cells/lane.sp: `xdq ... clk_out sclk odt_en ...` must pass `rst` in sclk's place (dq_bit's fifth port is
  now rst; the count is the same, so an unchanged lane.sp ties the 2:8's rst to sclk without an error);
  Cskl's comment: the 2:8s no longer load sclk.
- benches/behavioural/deser2to8.sp: port sclk -> rst, framing by counting its clk_o edges from rst.
- docs/interfaces.md (port table, "Clocks and framing": deser2to8 frames from rst on its own clocks) and
  architecture.md's port list (shared: deser2to8 ... rst ...).

## Pending rows proposed
None, if the runs above stand.
