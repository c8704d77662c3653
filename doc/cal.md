# saved-band band calibration on transistors (bench cal)

The band calibration of saved-band run on the transistor circuit, the calibration logic cosimulated, against
the loop model's choice on the same corner's band table. Bench: `cal` (bench/cal/cal.toml,
bench/cal.py, bench/sb/cal.py). It is not a CI bench, for its cost (Cost, below): `make cal-corners` runs it at
tt, ss and ff, and its results are recorded below, failures too.

## What runs

| part | as |
|---|---|
| bias, vco_vi, ring (4 vco_stage, 8 cap_bank, 8 phase_buf with the lanes' 4 x 2 fF a phase, 8 tap_buf) | transistors ($SIGNOFF_NETLIST) |
| divider (4 div23), N = 20 | transistors, held in reset (fb high) as during a calibration |
| ripple (cnt_gate, 4 tff) | transistors, counting tap0, tap2, tap4, tap6 |
| lpf | transistors and ideal R, C; cal = 1: vctrl and the R1-C1 node tied to the bias's vcal by the cell's own switches |
| sb_cal, sb_wraps, sb_refwd, sb_rstsync | rtl/ through bench/cal/sb_cal_tb.sv, Verilated by ngspice's vlnggen into a d_cosim library in the run folder |
| reference | ideal 250 MHz (tanh edges, 14 ps 10-90%) |
| pfd, cp | not in the deck: held (pfd_rst = 1, cp_en = 0) during a calibration |

- The wrapper sets N = 20 (p = 4) and k = 2, and starts one search one period after its reset's release; the
  search starts from code 32 (sb_cal's reset and first trial). One input vector and one output vector to
  d_cosim (vlnggen reorders ports): in = {rst_n, ref_clk, cnt_clk, q3, q2, q1, q0, qa, qb, qf}; out = {band[5:0],
  cnt_en, cnt_clr, busy, done, err, a void flag, reads[3:0], the count read n[12:0]}.
- Bridges: adc_bridge at vdd/2 with 10 ps delay (adds up to one time step of jitter); the logic's outputs 20 ps
  after their clock edge (d_cosim delay); dac_bridge 0..1 with 20 ps edges, scaled by v(vdd) in a B-source so that
  every level follows the supply. The count, reads and flags stay digital and are written by eprvcd.
- Start: no operating point. Every node at 0 V, the supply ramps through vdd/2 at 0.1 ns (20 ps 10-90%); vctrl and
  the R1-C1 node are pulled to vdd/2 by a 0.1 S bench conductance until 5.5 ns (the state that the sequencer's 16
  settling periods reach, tested by bench bias_lpf, DR3), then only the lpf's switches hold them. The logic's
  reset is released at 6 ns; the search starts (S_START) at 21 ns: 27 periods (108 ns) to done at 125.03 ns. The run
  stops at done (`stop when`); a run without done ends after three searches' time (333 ns) and fails.
- Step at most 2 ps, trapezoidal: bench model's ring runs' step, so that f is the band table's (2 ps moved the
  ring's f by 0.05 % against 1 ps at tt, bench/sb/params.py); the count against 1 ps: section The step.
- The band table: f(code, vcal) for the 64 codes from bench model's two ring runs (`model.vcal_plan`,
  `model.osc_run`: bias, vco_vi, ring with the lanes' loads, vctrl = vcal), in the same bench at the same corner.
- The model's choice: `model/build/sbmodel TABLE.json calsearch --n 20 --k 2 --phase P` (P = 0, 1/8, .. 7/8): the
  Verilated sb_ctrl around the loop model (cold start, 16 settling periods, the search at k = 2), f(code) the
  table's at vcal whatever vctrl does; the code at phase 0 is model_code, the log holds all eight.

## Figures

| figure | definition |
|---|---|
| cal_code | the band at the logic's done (sb_cal's result) |
| cal_count_1..6 | the count that sb_cal read at each trial of the last search, quarter cycles (target 4 N k = 160) |
| model_code | the model's code on the band table at phase 0 |
| cal_match | 1 when cal_code equals model_code or f(cal_code) lies within f_ref / k = 125 MHz of f(model_code) by the band table, and both end with the same error flag |
| cal_count_dev_max | largest \|count - quarter edges\| over the trials: rising edges of tap0, tap2, tap4, tap6 between cnt_en's rise and fall at the ripple (ripple.sp's rule: within 1) |
| cal_err, cal_reads | sb_cal's error flag at done; reads in all searches (6: one search) |

Rows (project, bench/cal/cal.toml): cal_match at least 1, cal_count at most 1 quarter cycle; met at tt, ss and ff.

## Results

Runs: `make cal-CORNER` (`signoff sim signoff/saved_band.toml cal --corner CORNER` under /usr/bin/time -v), 2026-12-20:
tt from 20:37 UTC, ss from 19:17 and again from 21:14 (the same figures), ff from 19:53. The same bench code at tt
through a tools/hand header (`python3 bench/cal.py --jobs 1`, from 17:45 UTC) gave the same figures, read from its
run's files again after the fix of the failure notes' "first whole run at tt".

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| cal_code | 19 | 7 | 43 | |
| f(cal_code, vcal) | 4.97195 | 4.88847 | 4.99661 GHz | |
| model_code | 19 | 7 | 43 | |
| cal_match | 1 | 1 | 1 | at least 1 (tt) |
| cal_count_dev_max | 1 | 1 | 1 | at most 1 quarter cycle (tt) |
| cal_err | 0 | 0 | 0 | |
| cal_reads (searches) | 6 (1) | 6 (1) | 6 (1) | |
| done at | 125.031 | 125.031 | 125.031 ns | 27 periods from S_START at 21 ns |
| vctrl - vcal in the windows | within 0.1 uV | within 0.8 uV | within 0.1 uV | |
| vcal (bias, vcal runs) | 0.3480 | 0.3291 | 0.3658 V | |

The model chose the same code at all eight start phases at each corner. Bench model's N = 20 code at tt is 19 too
(signoff/saved_band.model.toml's note, bench model at tt, 2026-12-20 16:18).

Each trial: the code tried, the count that sb_cal read (quarter cycles), the ring's quarter edges inside the
window (tap0, tap2, tap4, tap6 rising between cnt_en's edges) and the band table's 4 f(code, vcal) k / f_ref;
the target is 4 N k = 160, and a count above it keeps the bit.

| trial | tt: code, count, edges, table | ss: code, count, edges, table | ff: code, count, edges, table |
|---|---|---|---|
| 1 | 32, 119, 119, 119.3 | 32, 74, 74, 73.3 | 32, 192, 192, 192.0 |
| 2 | 16, 174, 174, 174.1 | 16, 112, 111, 111.8 | 48, 150, 150, 149.9 |
| 3 | 24, 140, 141, 140.8 | 8, 151, 150, 150.8 | 40, 168, 168, 168.0 |
| 4 | 20, 156, 156, 155.4 | 4, 182, 182, 182.2 | 44, 158, 158, 157.9 |
| 5 | 18, 164, 164, 163.9 | 6, 165, 164, 164.3 | 42, 163, 162, 162.6 |
| 6 | 19, 159, 159, 159.1 | 7, 156, 156, 156.4 | 43, 160, 159, 159.9 |

Each count is within 0.8 quarter cycles (25 MHz) of the band table's, so the ring's f during the windows, with
vctrl held by the lpf's switches, the divider held and the ripple counting, is the band table's within the
count's quantisation. Neighbours of the chosen code (band table): tt f(18) 5.12258, f(20) 4.85492 GHz; ss f(6)
5.13516, f(8) 4.71274 GHz; ff f(42) 5.08094, f(44) 4.93347 GHz: each chosen code is the nearest to 5.0 GHz.

![The search's trials at tt](plots/cal_tt.png)

doc/plots/cal_tt.png: `python3 bench/cal/plot_cal.py RUN doc/plots/cal_tt.png` on the tt run above.

## The step

The search run at tt with its largest step 1 ps against 2 ps (the search deck alone, through the bench's code
and a tools/hand header, from 2026-12-20 18:20 UTC; 3135 s for 125.03 ns):

| trial | code | count at 2 ps | count at 1 ps | quarter edges at 1 ps |
|---|---|---|---|---|
| 1 | 32 | 119 | 119 | 119 |
| 2 | 16 | 174 | 174 | 174 |
| 3 | 24 | 140 | 141 | 141 |
| 4 | 20 | 156 | 155 | 155 |
| 5 | 18 | 164 | 164 | 164 |
| 6 | 19 | 159 | 159 | 160 |

The same trials and code (19) at both steps; counts 3 and 4 moved by one quarter cycle, where the band table puts
them 0.2 and 0.4 quarter cycles from a step of the count (140.8 and 155.4), and each count stays within one of
its own run's quarter edges. The count needs only right edges, and 2 ps gives them.

## Cost

Each run by `make cal-CORNER` (`signoff sim ... cal --corner CORNER` under /usr/bin/time -v), 2026-12-20. The
search run is one ngspice process for nearly all of the time; the two vcal runs go beside it (two processes at
most). Core-minutes are user + system CPU.

| run | machine | wall | core-min | search | vcal_a + vcal_b | vlnggen |
|---|---|---|---|---|---|---|
| ss, from 21:14 UTC | idle (load about 1) | 25:11 | 29.7 | 1488 s (11.9 s a ns) | 147 + 130 s | 19 s |
| ss, from 19:17 UTC | shared with other runs | 28:42 | 31.9 | 1699 s (13.6 s a ns) | 144 + 133 s | 20 s |
| ff, from 19:53 UTC | shared | 34:30 | 39.3 | 2049 s (16.4 s a ns) | 157 + 141 s | 19 s |
| tt, from 20:37 UTC | shared | 32:54 | 36.3 | 1952 s (15.6 s a ns) | 125 + 112 s | 19 s |
| tt by hand, from 17:45 UTC (search alone timed) | shared with a CI run | | | 1569 s (12.5 s a ns) | 104 + 99 s | 15 s |

- At ss the bench takes 25.2 minutes of wall time on an idle machine, over the 25 minutes a bench of the CI
  budget (DR9), and about 30 core-minutes at every corner, while the whole CI already takes 358 against 200
  (doc/ci-budget.md): bench cal is the make target `make cal-corners` (bench/cal/cal.toml), not a CI bench, with
  the results above; signoff/pending names it (cal-ci-cost).
- Where the time goes (by hand at tt, the search deck's first 5 ns, 2026-12-20 20:45 UTC): the held divider costs
  23 % of the search's CPU (52.7 against 68.2 s without and with it); KLU in place of the default solver saves 4 %
  (67.8 against 70.7 s). Neither is applied: the divider belongs on transistors in this bench, and 4 % does not
  bring the bench within its share.
- The search covers 125 ns: 21 ns of start (supply, bias, the logic's reset and start) and 27 reference periods
  (108 ns) at k = 2; at 2 ps steps, about 62,500 time points.
