# COIR review table

Each finding of the plan's review ("Design review of the plan", `design-review.md`, R1..R12) and each case of
the second review of the plan (issue 4, cases 1..5), with the test or run that covers it and its result now.
The second review asked for its cases in a file doc/design_review.rst; they are kept here instead, in the
project's one review table, in the project's own words. The rows named are the project's own, in
signoff/coir.toml; `signoff run` judges them at every corner, and a miss stands in signoff/pending.
A result names the run that made it; "not built yet" names what is missing, and the item stands in
`signoff/pending`.

## First review (design-review.md)

| finding | test or run | result now |
|---|---|---|
| R1 amplifier output common mode too low for the latches | bench `amp` (`benches/rx_amp/amp.sp`): vcm_out_v, gain_db, bw_mhz at tt, ss and ff | held: vcm_out_v 0.776 / 0.761 / 0.791 V (tt / ss / ff), 0.744..0.795 V over the VREF range, loaded by a dfe and 16 fF a side (signoff sim amp, 2026-12-20); rows review_r1_vcm, review_r1_vcm_vref_lo, review_r1_vcm_vref_hi |
| R2 IIR network blind to data or of the wrong sign | bench `dfe` (`benches/dfe/dfe_fb.sp`): step1_mv_wK > 0 after a 1, step0_mv_wK < 0 after a 0, tau_ps_tK, iir_err_mv | held in the dfe's own bench (first cut: steps positive after a 1 and negative after a 0 at every weight, 2026-12-19); rows review_r2_step_after_1, review_r2_step_after_0. In the lane the first cut decided late, so the lane's eye is not yet the design's (docs/design-notes.md); the second pass is under way |
| R3 the end of every burst lost | bench `lane`: every bit of every burst compared, the last word included, bursts with gaps and one double read; bench `deser`: last_word_ok with the clocks stopped after the postamble; the logic case (back-to-back bursts, a tracking burst straight after data) | held in the deser bench (last_word_ok 1 at tt, ss, ff, clocks stopped after the postamble, 2026-12-19; row review2_case2_last_word); the lane compares every bit of every burst with its last word, see the lane's rows in README.md; the logic cases are not built yet |
| R4 the first bit after a gap meets a network with no history | bench `lane`: every burst starts after a gap with a 1, the preamble's decisions charge the network (stimulus.py); the model's eye of that bit | in the lane: every burst starts after a 14..18 ns gap with a 1, and three preamble decisions on the undriven DQ precede it (docs/interfaces.md, edges of a read); the lane's codes are chosen by the IIR recursion from that state. The model's eye of that bit is not built yet (pending `model`) |
| R5 the strobe receiver's offset as a duty-cycle error | bench `dqsrx`: spacing_err_ps on the channel's strobe, gate open; bench `lane` prints strobe_spacing_err_ps through the whole strobe path | held: spacing_err_ps 6.7 / 8.2 / 4.1 ps (tt / ss / ff, second pass of dqs_rx, 2026-12-20), row review_r5_spacing; the lane prints strobe_spacing_err_ps through the whole path. Mismatch (8.3 ps rms at tt in a 20-seed scratch run) is not in a row yet |
| R6 training in the wrong order | the logic bench's training trace from default codes at each corner | not built yet: the logic (`seq`) comes with a later issue; pending `logic` |
| R7 offset calibration with the feedback live | bench `dfe`: fboff_step_mv (fb_en = 0, wt = 7) and wt0_step_mv; the offset bench with fb_en = 0, before and after trim | held in the dfe bench (fboff_step_mv and wt0_step_mv 0 at tt, first cut); rows review_r7_fboff, review_r7_wt0. The offset bench is not built yet (pending `coir:spec:offset_residual`) |
| R8 the timing budget left out noise and offset | the budget bench: edge slope, each timing item, eye width at 1e-12 | not built yet: the model and the budget bench come with a later issue; pending `model` |
| R9 drift that nothing tracks | `make drift` and the budget bench over temperature and supply; bench `dqsdelay` prints the raw supply sensitivity now | not built yet (track, the model, the drift run); pending `model`, `logic` |
| R10 slips that no checker sees | bench `lane`: aligned word compare on each wr pulse, a missing or extra word counts all its bits; the logic cases with a slipped bit and word | the lane's checker reads each word on wr and compares aligned words; a missing or extra word counts all its bits (benches/lane/lane.py, check). The logic cases are not built yet |
| R11 the 2:8's handoff untimed | bench `deser`: q_stable_min_ns and the window q_change_early_ns..q_change_late_ns over the deskew range; the flow's SDC states it | held: q_stable_min_ns 4.44 / 4.21 / 4.60 ns over the deskew range (tt / ss / ff, 2026-12-19), row review_r11_q_stable; the flow's SDC is not built yet (pending `flow`) |
| R12 eight amplifier inputs kick VREF | bench `vref`: kick_mv from eight rx_amp inputs switching together; bench `lane` loads VREF with the other seven amplifiers' inputs switching with this bit | held: kick_mv 1.34 mV at tt (signoff sim vref, 2026-12-20), row review_r12_vref_kick; the lane loads VREF with the other seven amplifiers (one m = 7 instance) switching with this bit |

## Second review (issue 4)

| case | where it is handled | result now |
|---|---|---|
| 1 the gate must open within about 1 ns but is placed to 10 ns | `dqs_gate` keeps `ofs_en` on after opening until the first rising edge of the strobe has passed; bench `dqsgate` opens the gate 9.9, 5 and 0.3 ns early on a noisy undriven strobe; the lane opens it at a seeded 0.3..9.9 ns before each preamble | fixed: false_edges 0 with the gate opened 9.9, 5 and 0.3 ns early at tt, ss and ff (dqs_gate first cut, 2026-12-19), row review2_case1_false_edges |
| 2 the last word of a read has no sclk edge to write it into the FIFO | `deser2to8` has an output `wr`, a pulse per word made from the edge that took its last bit, delayed past the q load; the lane's checker reads q on wr; `rd_fifo` is to write on it | fixed: deser2to8's wr, last_word_ok 1 at tt, ss and ff (2026-12-19), row review2_case2_last_word; rd_fifo's rule is in docs/interfaces.md |
| 3 dqs_gate is never told the burst's length | `dqs_gate` has an input `bl[5:0]` (BL16 units less one) and counts 2 + 8 (bl + 1) + 1 falling edges; bench `dqsgate` with bl = 0 and 1; the lane sends one double read (bl = 1) among single reads | fixed: edges_bl0 11 and edges_bl1 19 at tt, ss and ff (dqs_gate first cut, 2026-12-19), rows review2_case3_bl0 and review2_case3_bl1; seq's rule is in docs/interfaces.md |
| 4 a long idle leaves the strobe untracked | the rule (wake from idle for a tracking burst at a stated longest interval, the drift run's idle that long, the drift in the budget) is written into the descriptions of `idle`, `track` and the drift run in docs/interfaces.md | not built yet: logic and model; pending `review-case-4` |
| 5 the offset bench trims at each corner's temperature, the chip keeps its 25 C trim | the rule (search the trim at 25 C, hold the code, measure at -40 and 105 C and after the supply step, print the largest) is written into the offset bench's description in docs/interfaces.md | not built yet: the offset bench; pending `review-case-5` |
