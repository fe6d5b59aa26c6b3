# Notes of the part `logic` (rtl/, tb/, benches logic and wake), for the lead to move into place

Runs named here: `signoff sim signoff/coir.toml logic --corner tt` and `signoff sim signoff/coir.toml wake
--corner C`, 2026-12-20, branch h/logic; `python3 tb/run.py --cases ...` for single cases while working.

## docs/design-notes.md entries (symptom, cause, fix, run)

- **logic, track: a data read sampled with a tracking probe's deskew offsets.** Symptom: in the case `track`
  (stand-in strobe drifting 3 ps a step), two whole data reads came back wrong (drift 21 and 66 ps), every
  bit of every word, while the codes check around each burst passed. Cause: between two probes of a slot the
  track sat in T_REQ with its probe offsets applied to dsk, the arbiter served the waiting data read first,
  and the data burst went out with the offsets (up to half the trained eye). Fix: a waiting or running data
  read goes before a probe (T_SET waits), but a probe once requested goes before data, and the offsets apply
  from T_REQ to the probe's end only (rtl/track.sv, rtl/coir_byte.sv's arbiter). Run: `python3 tb/run.py
  --cases track,back_to_back`, 0 failures in 6904 checks after the fix.
- **logic, track: code moves while a burst was in flight.** Cause: the move was made in the cycle the slot's
  last probe ended, and a data burst could already have been granted. Fix: T_MOVE waits for no burst in
  flight (a move lands before the next command's preamble at the earliest).
- **logic, seq: a time-out changed cal and fb_en while a calibration burst passed.** Symptom: the bench's check
  "codes unchanged while the burst passed" failed once in the case `timeouts` (step 1 forced to time out).
  Cause: S_FAIL restored cal = 0, fb_en = 1 at once. Fix: S_FAIL waits until no burst is in flight.
- **logic, idle: a wake that met a periodic tracking slot released data after one slot.** Symptom: the case
  `wake`'s long idle (tracking off for 120 us) released data with track.agree = 0. Cause: turning tracking on
  while idle started a periodic slot at once (its interval had passed); the controller's exit during that
  slot went straight to ready; and track forgot its last estimate whenever idle powered the byte down, so a
  periodic slot could never agree with the one before it and never moved a code. Fix: a periodic slot that
  ends after the exit counts as the wake's first slot and the wake runs slots until two of its own agree;
  track keeps its last estimate across idle and forgets it only in training (hist_clr). Run: case `wake`,
  0 failures in 4683 checks; 4 slots, 245 wclk to the first word after that long idle.
- **logic, seq: a deskew pass width of 64 codes read 0.** Symptom: a tracking slot's diagnostic showed bit 4's
  trained width 0 (probes at its centre). Cause: the 7-bit run length stored in a 6-bit width. Fix: 64 reads 63.
- **logic, L3: a trained slip of +-1 loses a bit at every burst's end.** Symptom: training against the tt
  figures with the strobe path 500 ps longer (a diagnostic, COIR_FIG=build/tt_shift500.json) passed with
  slip -1 on every bit, and 96 bits of 12 data reads came back flagged lost (rd_lost). Cause: the 2:8 frames 16
  decisions from f2 (docs/interfaces.md); with slip -1 bit 0 is taken on r2 (a preamble edge no word holds),
  with slip +1 bit 15 on f10 (no word either). The rotation aligns the stream but cannot make that decision.
  Fix in seq (partial): the coarse step prefers an eye with every slip 0, trying the deskews at 32, 8 and 56
  (deskew range as byte delay) before a slipped eye; +300 ps then trains at slip 0 (dly 15, deskew base 8),
  +500 ps still slips (no slip-0 eye within dqs_delay's 563 ps and the deskew's 498 ps at tt). The rest
  belongs to the strobe path or the framing: a dqs_delay reach of one UI plus drift *and* the framing edge
  chosen by the logic (clk_div's count started one edge earlier or later, a code), or a DLL-referenced delay.
  The case `train` counts lost bits as failures, so a corner that trains slipped shows it.
- Bench (tb/byte_env.py), not design: lanes written in the same time step overwrote each other's q and wr
  (read-modify-write of the vector); q and wr are now written whole from shadows. A read's grant was sampled
  after the clock edge and the request was granted twice; the grant is now sampled before the edge.

## Review lines (finding, test, result, run)

| finding | test | result | run |
|---|---|---|---|
| R3 (logic case) | tb/test_byte.py `back_to_back`: two BL16 back to back as one burst (bl = 1), reads at the least spacing, four pipelined reads, a tracking slot straight after data and data during and after it; every word compared, no short burst, no extra word; FIFO pointers never reset | met: 364 checks, 0 failures | `signoff sim ... logic --corner tt` |
| R6 | `train`: from all-default codes against model/byte.py at the corner, steps in R6's order, each step's codes and time-outs printed; then 12 data reads (none may lose a bit) and a pattern check | training error 0 at all three: tt 13727 wclk, VREF 19, dly 24, deskew 29..34; ss 14209 wclk, VREF 19, dly 14, deskew 11..16 (base 8: no slip-0 eye with the deskews at 32); ff 13487 wclk, VREF 18, dly 96, deskew 31; slips 0 on every bit at every corner (docs/plots/training-trace.png, ss). Data after training: tt and ff whole; ss 6 words with single-bit errors, in the last words of 64-bit reads (the model's held pulse tail, below) | the same, 2026-12-20 |
| R9 (track part) | `track`: stand-in strobe drifting 69 ps in 3 ps steps with slots every 300 wclk and data reads between: 50 ps compensated, no data word lost, codes unchanged during every burst. `track_model`: the model's strobe delay moved +60 then -60 ps at tt | stand-in met (6540 checks, 0 failures); against the model no code moved: every 256-bit probe fails on both sides from the model's held pulse tail (below); with 64-bit probes (diagnostic) met | the same |
| R10 | `slips`: after centred codes, DQ2's decisions one place late and DQ5's eight places late (a 2:8 word) are flagged (13 and 14 errors in 32 bits), no other bit; a wrong slip code on DQ6 flagged. Planted fault tests/faults/r10_self_sync_checker.patch (a self-synchronising checker): the case then fails 3 checks | met; with the fault the case fails 3 checks (signoff's faults check not run to its end: see "The planted fault") | the same; fault by `patch -p1` and `python3 tb/run.py --cases slips` |
| case 1 (logic part) | every burst of every case: gate_en high before the preamble (it rises RL wclk after the command, tDQSCK = 2..8 ns before the preamble), div_rst released, checked by the bench | met (counted in the checks) | the same |
| case 3 (logic part) | every burst: bl equal to the burst's length, held; back-to-back reads as one burst with bl = 1 | met | the same |
| case 4 (logic part) | `wake`: idle keeps every code; a tracking slot every 100 us of idle (the 150 us idle woke once); after an idle longer than the interval with no slot, slots until two of the wake agree before data | met at tt, ss, ff (4683 / 4843 / 4603 checks, 0 failures) | `signoff sim ... wake --corner C` |
| L3 (logic part) | prbs.sv's slip finder (the pattern's 7-bit window matched at offsets -16..+15) and bitlane.sv's rotation; seq prefers a slip-0 eye (deskew base 32, 8, 56) | slips found and undone (diagnostic: tt figures with the strobe 300 / 500 ps longer train at slip 0 / slip -1); at ss training needed the deskew base 8 for a slip-0 eye (dly 14 of 127); a slip of +-1 still loses a bit at each burst's end (design note above): open for the strobe path or the framing | the same |

## Rows (for signoff/pending)

- `coir:spec:logic_failures   8 failures (66274 checks) at tt, 2026-12-20: train_ss 7 (6 data words with single-bit
  errors at the ends of 64-bit reads after training at ss) and track_model_tt 1 (no code moved); both from
  model/byte.py holding the pulse's last sample for every later bit (notes/logic.md); every other case passes`
- `coir:spec:logic_checks`: met (66274, at least 1000): the row leaves pending.
- `coir:spec:wake_from_idle`: met at tt, ss, ff: 15 / 14 / 15 word clocks (settle_ns 37.0 / 24.6 / 32.6, settle
  count 4 / 3 / 4): the row leaves pending.
- `review-case-4`: the logic's part is built and met (wake case); the drift run is not mine.
- new key `l3-framing`: a trained slip of +-1 loses one bit at each burst's end (the 2:8 frames from f2); ss
  trains at slip 0 only with the deskew base at 8 and dqs_delay at 14 of 127.
- `logic` (part not built): built; the OpenROAD flow (`flow`) is not mine.

## README lines

```
make train [CORNER=ss]   the RTL's training (seq) against the model's byte at the corner: each step's codes and
                         time-outs, docs/plots/training-trace.png      (python3 tb/train.py --corner $(CORNER))
make idle [CORNER=ss]    wake from idle: rx_bias and rx_amp settling from en in transistors, the settle count
                         from it, then the RTL's idle exit against the model: word_clocks and settle_ns
                         (signoff sim signoff/coir.toml wake --corner $(CORNER))
```
Makefile (the lead's): `train: deps tools` → `$(PYTHON) tb/train.py --corner $(CORNER)`; `idle: deps tools`
→ `signoff sim $(CONFIG) wake --corner $(CORNER)`.

## Found in files not mine

- **model/byte.py holds the pulse's last sample for ever.** `ByteModel._p` interpolates the pulse with
  `right=self.yp[-1]`; at tt the table ends at 10 ns with 3.97 mV, so every bit older than 10 ns adds 4 mV
  (times the bit) to every later decision. At trained codes (tt) PRBS7 bursts of 32 and 64 bits decide
  without error, 128 bits give 2..5 errors a bit, 256 bits 43..55 (python, model/data/tt.json, ByteModel seed
  10). Tracking's probes (bl = 15, 256 bits, the architecture's 64-wclk tracking burst in four) therefore
  fail on both sides against the model and no code moves: the case `track_model` is a listed miss at tt
  until the tail goes to 0 (or decays) past the table. With 64-bit probes (diagnostic, COIR_PROBE_BL=3) the
  same case passes: 7930 checks, no data word lost over +60..-60 ps of strobe drift, codes followed.
  The same tail is why `train` at ss misses: trained from defaults at ss (error 0, slip 0 on every bit, dly
  14, deskew base 8), 6 of 12 data reads' words had single-bit errors, all in the last words of 64-bit reads;
  ByteModel at ss with those codes gives errors by 16-bit word of a 64-bit burst of 3, 10, 36, 145 (20 random
  bursts): they grow with the place in the burst, as the held tail does (ss.json's pulse ends at 3.55 mV).

## The planted fault

tests/faults/r10_self_sync_checker.patch (first lines: a deliberate test bug) makes prbs.sv's checker
self-synchronising (each bit predicted from the 7 received before it). Checked by hand: `patch -p1` then
`python3 tb/run.py --cases slips,back_to_back`: slips fails 3 checks (the slipped bit 0 errors, the slipped
word 3, the wrong slip code 0), back_to_back passes; reverted. `signoff run signoff/coir.toml --only faults`
was started and stopped: it first runs the whole clean sign-off with -j 8 (lane, budget, deskew ...), beyond
this part's cores. Until logic_failures passes on a clean copy (the model's pulse tail, above) signoff's
faults check cannot see the fault turn that row.

## Asks of files not mine

- requirements.txt needs `cocotb==2.1.0` (the bench imports cocotb and cocotb_tools; installed here by hand).
- .ci/run: the bench needs iverilog and yosys (the machine's, as ngspice).
