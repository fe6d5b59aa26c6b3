# The samplers' aperture from clocks of the lane's own edge rate (issue 20, part)

The lane reads its eye (row eye_height_slow) at each decision's clock crossing plus the aperture, the time
from the clock's 50 % crossing at the sampler pair's pins to the instant the latch takes its input.
benches/lane/lane.py's measure_aperture took it with ideal PULSE clocks of 40 ps ramps (24 ps from 20 to
80 %); the lane's own clocks at the pins are two to three times slower, and a latch on a slower edge
takes its input later after the crossing. measure_aperture now drives the pair through kit inverters
(sg13g2_inv_1, inv_2, inv_8, with 20 fF beside the pins for the 2:8's clock inputs) and reads the
crossing from the waveform at the pins.

## Runs

- Lane edge rate: benches/lane/clk_edges.sp (one bit's deskew at code 32 driving its dfe and deser2to8 as
  cells/dq_bit.sp does, clk_in with the spine's 190 fF driven by a copy of dqs_delay's 5/10 um output
  inverter; 800 MHz; the 5th..12th edges), by hand at tt, ss and ff, 2026-12-22 05:14..05:17 UTC, on
  bd48be6's cells. The deck is .included after the corner's header (as signoff writes it) and the leaf
  cells' netlist.
- The lane at ss: signoff's lane run of bd48be6 in /work/base (build/signoff/coir.sim.lane/spec/lane/ss,
  lane_run0..2.raw, 2026-12-22 05:19..05:20 UTC; read, not run here). Its transients have a 20 ps step
  limit and are not linearised, so its edge times are a few ps coarse.
- Aperture: lane.measure_aperture, old (bd48be6) and new (this change), called by a scratch driver that
  sets signoff's variables by hand (SIGNOFF_HEADER as signoff writes it for the corner, SIGNOFF_NETLIST
  the leaf cells concatenated, SIGNOFF_VDD/VDDQ/TEMP from signoff/coir.limits.toml, one ngspice process a
  run), 2026-12-22 05:23..05:38 UTC. vcm (the amplifier's output common mode, lane.measure_pulse): 0.7809 /
  0.7707 / 0.7931 V at tt / ss / ff (the old function's runs at tt and ff measured it; ss's is the lane's
  amp_vcm_v). The old function at ss gives 130 ps, the lane's printed aperture_ps of the same run.

## Edge rates at the pair's clock pins (20..80 %, ps)

| corner | lane: clk_e rise / fall | lane: clk_o rise / fall | new bench: clk_e rise / fall | new bench: clk_o rise / fall | old bench (ideal) |
|---|---|---|---|---|---|
| tt | 46.2 / 38.6 | 39.4 / 35.6 | 43.7 / 38.8 | 43.7 / 38.9 | 24 / 24 |
| ss | 60.7 / 52.4 (lane run: 64.9 / 56.2) | 51.9 / 48.2 (lane run: 53.9 / 50.0) | 57.9 / 53.5 | 57.8 / 53.5 | 24 / 24 |
| ff | 35.8 / 29.6 | 29.5 / 28.0 | 32.9 / 30.2 | 32.9 / 30.2 | 24 / 24 |

"lane" is clk_edges.sp; "lane run" the signoff lane at ss. A clk_e decision starts on clk_e rising and
clk_o falling together; the mean of those two edges is 40.9 / 54.5 / 31.9 ps in clk_edges.sp (57.4 in the
ss lane run) and 41.3 / 55.7 / 31.6 ps in the new bench. clk_o's falling crossing comes before clk_e's
rising one by 4.1 / 5.4 / 3.9 ps in clk_edges.sp (7.4 in the ss lane run) and 2.5 / 3.2 / 1.0 ps in the
new bench.

## Aperture (ps)

| corner | old: ideal 40 ps ramps, +-100 mV, 20 ps grid | new: kit inverters, +-30 mV, 20 ps then 4 ps grid | new - old | CPU s old / new |
|---|---|---|---|---|
| tt | 90 | 110.2 | +20 | 59 / 110 |
| ss | 130 | 145.2 | +15 | 61 / 102 |
| ff | 70 | 82.4 | +12 | 60 / 108 |

New: the middle of the fine pair that brackets the turn, +-2 ps (the fine pairs: 108.2 / 112.2, 143.2 /
147.2, 80.4 / 84.4 ps). Each pass's decisions turned exactly once.

Checks made at ss (same driver, same vcm):
- the fine pass with a 5 ps step limit instead of 10 ps: 145.0 against 145.2 ps (51 against 30 CPU s for
  that pass); both passes now run at 10 ps, as the old function did.
- sensitivity to the edge: 30 fF instead of 20 fF beside the pins (edges 64.5 / 58.3 ps, 6 ps slower):
  147.7 ps, about 0.45 ps of aperture per ps of 20..80 % time, in line with the 15 ps from the ideal
  ramps' 24 ps to the new bench's 56 ps. The ss lane run's edges, about 2 ps slower than the new bench's,
  would add about 1 ps.

Against issue 20's 155 ps at ss: the new bench gives 145 ps. The issue read 155 ps (kit-inverter clocks of
about 60 ps) and 135 ps (ideal 40 ps ramps; the old function gives 130 here) on a 20 ps grid, each +-10 ps;
its edges, about 4 ps slower than the new bench's mean of 56 ps, would add about 2 ps here. The rest lies
within the issue's grid; no run here separates it further.

## Not done

- The lane and budget benches were not run with the new function (each a corner's whole measurement);
  only measure_aperture at three corners. eye_height_mv and the model's sampling instant move with it
  (the eye is read 12..20 ps later than before).
- benches/budget/measure.py's measure_pulse_running still places ideal-edge clocks at t_s - aperture;
  with the new aperture its latch takes its input 12..20 ps before t_s. Its effect on the running pulse
  was not measured.
- cells/dfe.sp's header still quotes aperture_ps 102 / 135 / 79 from the dfe bench (ideal clocks there).
