# saved-band run (a): the step and method by convergence (R5-3)

Run (a) of bench loop (transistor bias, pfd, cp, lpf and vco_vi around the fitted oscillator and divider,
bench/sb/runs.py `settle`) takes one integration method and one largest step at every corner: **gear with
chgtol = 1e-17, largest step 5 ps** (TMAX_SETTLE, SETTLE_METHOD). The choice is held by the convergence pair: the
step run at 5 ps against the same run at 2.5 ps, within 0.2 ps of settled error and 2% of t50 and t10.

`make loop-convergence CORNER=tt` reruns the pair (bench loop with `--at convergence=1`: cal, fit, then the step
run at 5 ps and at 2.5 ps side by side; not a CI bench). The bench prints each run's figures as `cv_a_*` (5 ps) and
`cv_b_*` (2.5 ps) and their differences as `cv_settled_diff_ps`, `cv_t50_diff_pct`, `cv_t10_diff_pct` and
`cv_converged`; the signoff rows that need the whole bench read "not measured" in this mode.

## The pair

The step run: no mismatch, vctrl and the R1-C1 node at the locked value, fb 100 ps behind ref, 120 reference
periods (480 ns). Settled error: the mean of fb - ref over the last 10 periods; drift: its difference from the 10
periods before; t50, t10: the times at which the response, as a fraction of its initial deviation about its settled
value, first falls to 50% and 10%; undershoot: the least fb - ref. Wall and core-minutes are the ngspice run's own
(/usr/bin/time, user + sys).

| corner | method | largest step | undershoot | settled error | drift | t50 | t10 | periods | locked | wall | core-minutes | run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | gear, chgtol 1e-17 | 5 ps | -15.112 ps | -0.585 ps | 0.024 ps | 11.621 ns | 24.791 ns | 120 | 1 | 881 s | 14.65 | step_a, 2026-12-21 14:09-14:24 |
| tt | gear, chgtol 1e-17 | 2.5 ps | -15.131 ps | -0.592 ps | 0.024 ps | 11.627 ns | 24.804 ns | 120 | 1 | 1288 s | 21.42 | step_b, 2026-12-21 14:09-14:31 |
| ss | gear, chgtol 1e-17 | 5 ps | -13.462 ps | -0.880 ps | 0.121 ps | 15.142 ns | 31.013 ns | 120 | 1 | 792 s | 13.17 | step_a, 2026-12-21 14:09-14:22 |
| ss | gear, chgtol 1e-17 | 2.5 ps | -13.484 ps | -0.905 ps | 0.120 ps | 15.148 ns | 31.051 ns | 120 | 1 | 1280 s | 21.29 | step_b, 2026-12-21 14:09-14:30 |

| corner | settled error, 5 ps less 2.5 ps | t50 apart (% of the shorter) | t10 apart | within 0.2 ps and 2% |
|---|---|---|---|---|
| tt | 0.007 ps | 0.049% | 0.053% | yes (cv_converged = 1) |
| ss | 0.024 ps | 0.039% | 0.122% | yes (cv_converged = 1) |

Runs: `make loop-convergence CORNER=tt` and `CORNER=ss` side by side (`signoff sim signoff/saved_band.toml loop
--corner tt --at convergence=1`, its own --out folder per corner), 2026-12-21 14:07:59-14:30:41 (tt) and
14:07:59-14:30:25 (ss), this 8-core machine, four ngspice processes of this pair with another helper's pump
runs beside them (load average 4.3 to 6.9). Whole targets: tt 1362 s wall, 37.5 core-minutes (2243.19 s user +
7.03 s sys); ss 1348 s wall, 35.7 core-minutes (2137.04 + 6.95 s), cal and fit included (code 19, locked vctrl
0.3656 V at tt; code 7, 0.4033 V at ss).

## The pair on the final tree

The same pair on the merged tree (commit 207edb1: the pump of R5-4, its 15 pF dummy node and re-compensated servo),
`make loop-convergence CORNER=tt` and `CORNER=ss` side by side, 2026-12-21 17:32-17:54, this 8-core machine with
nothing else running. Whole targets: tt 1319 s wall, 36.0 core-minutes (2155.15 s user + 6.42 s sys); ss 1293 s,
35.2 core-minutes (2108.16 + 6.34 s).

| corner | largest step | undershoot | settled error | drift | t50 | t10 | periods | locked | wall (= CPU within 1%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5 ps | -13.855 ps | -0.805 ps | 0.029 ps | 11.291 ns | 24.331 ns | 120 | 1 | 834 s |
| tt | 2.5 ps | -13.904 ps | -0.824 ps | 0.025 ps | 11.297 ns | 24.362 ns | 120 | 1 | 1240 s |
| ss | 5 ps | -11.823 ps | -1.022 ps | 0.118 ps | 14.719 ns | 30.249 ns | 120 | 1 | 813 s |
| ss | 2.5 ps | -11.856 ps | -1.067 ps | 0.135 ps | 14.725 ns | 30.295 ns | 120 | 1 | 1214 s |

| corner | settled error apart | t50 apart (% of the shorter) | t10 apart | within 0.2 ps and 2% |
|---|---|---|---|---|
| tt | 0.019 ps | 0.057% | 0.127% | yes (cv_converged = 1) |
| ss | 0.045 ps | 0.038% | 0.152% | yes (cv_converged = 1) |

The 5 ps runs read what the CI run of 2026-12-21 16:18 read for the step run (settled -0.805 / -1.022 ps, t50 11.29 /
14.72 ns at tt / ss). The new pump moved the undershoot by 1.3-1.6 ps and t50 by 0.3-0.4 ns against the pair above.

## The tail

One exponential and a constant fitted to periods 52..119 of the same runs (by hand from loop.log, least squares over
the time constant): at tt 15.2 periods (both steps; rms residual 0.006 and 0.009 ps), asymptote -0.56 and -0.57 ps;
at ss 23.8 and 24.0 periods, asymptote -0.65 and -0.67 ps. The loop model's step from the same initial deviation
(bench loop's step comparison, loop@tt and loop@ss, signoff sim 2026-12-21 14:31-14:45 and 15:05-15:20) gives 15.1
periods at tt and 23.1 at ss over the same periods: the tail is the loop's own mode; trap at 5 ps, the CI's method
before, gave 41 periods at tt (R5-3's rerun of loop@tt's settle_seed09.sp). At ss the last 10 periods of the step
run still sit 0.23 ps beyond that asymptote (drift 0.12 ps, under the 0.2 ps of the settled test): 0.2% of the 100
ps step that the step comparison normalises by, and no part of spe_ps, which the seed runs give from their own
settled starts.

## Before

Trap at 5 ps was the CI's run (a) until this change, and gear at 5 ps its second try where trap stalled (ff).
R5-3's reruns of loop@tt's and loop@ss's settle_seed09.sp (seed 9, outside CI, 2026-12-21) gave trap at 5 ps
0.75 ps (tt) and 0.48 ps (ss) off trap at 2 ps in the last-10 mean, and a tail of 41 periods at tt against 18: not
converged. Gear at 5 ps was within 0.25 ps of trap at 2 ps there, and is within 0.024 ps of itself at 2.5 ps
above, so one method serves tt, ss and ff, and the trap retry at ff is gone.

## Bench loop's cost, before and after

`signoff sim signoff/saved_band.toml loop --corner tt` on this 8-core machine, under /usr/bin/time, beside another
helper's pump benches (load average 1.7 to 7.2 where read). Before: the tree of commit 99a92c4 (run (a) at the mm
deck's three seeds ranked with RUN_A_SHIFT, trap at 5 ps, 80 periods each), 2026-12-21 14:48:26-15:03:41. After
(1): commit 6cc0bca's bench (step and seed runs; mm deck at vdd/2 beside cal and fit), 14:31:10-14:45:08. After
(2): commit f3d7450's bench, this branch's (the mm deck at the locked vctrl, so after fit), 15:59:07-16:16:37. By
run, seconds of CPU (after: /usr/bin/time of each ngspice run; before: each run's wall, which that tree logs alone;
in the after runs every run's CPU is its wall within 1%).

| run | before | after (1) | after (2) |
|---|---|---|---|
| mm (16 seeds, 4 ps) | 256 | 235 | 224 |
| run (a) | 1152: three seeds, 80 periods, trap (379, 410, 363) | 1306: step 721 (120 periods), three seed runs 585 (30 periods: 206, 226, 153), gear | 1616: step 887, seed runs 729 (245, 250, 234), gear |
| tran (b) and pump_op | 677 | 590 | 754 |
| cal, fit, pump, lpf, pfd | 113 | 109 | 105 |
| **bench, wall** | **915 s** | **837 s** | **1050 s** |
| **bench, core-minutes** | **36.80** (2202.13 s user + 5.87 s sys) | **37.53** (2245.87 + 6.18) | **45.22** (2706.37 + 7.11) |

The same decks took different times between runs on the shared machine: run (b) 676, 590 and 754 s, the step run
721 and 887 s. Read against run (b) of the same run, run (a) takes 1.70 x run (b) before, 2.21 x after (1) and 2.14 x
after (2): about 25-30% more CPU than the three 80-period trap runs. After (2) starts the mm seeds only once fit has
given the lock point (about 80 s of cal and fit no longer overlapped).

Other corners, after: loop@ss 884.77 s wall, 39.36 core-minutes (commit 6cc0bca's bench, 15:05:46-15:20:31) and
974.81 s, 42.30 core-minutes (f3d7450's, 15:40:58-15:57:12); loop@ff 1013.10 s wall, 45.92 core-minutes (6cc0bca's,
15:20:49-15:37:42; gear from the start, no trap stall and retry).

## Bench loop with the converged runs

| figure | tt (2) | ss (2) | ff (1) | rows |
|---|---|---|---|---|
| seed runs (mm deck -> settled, ps) | 10 +3.431 -> +2.587, 9 -3.402 -> -3.843, 16 -3.274 -> -3.552 | 10 +4.101 -> +3.117, 16 -4.067 -> -4.086, 14 +3.982 -> +3.163 | 10 +3.336 -> +2.555, 1 +3.320 -> +2.366, 9 -2.640 -> -3.068 | |
| their largest drift | 0.043 ps | 0.025 ps | 0.071 ps | under 0.2 |
| spe_ps | 3.843 (seed 9) | 4.086 (seed 16) | 3.068 (seed 9) | at most 15 |
| step run: settled, drift, undershoot | -0.585, 0.024, -15.11 ps | -0.880, 0.121, -13.46 ps | -0.118, 0.001, -18.35 ps | |
| step_err_pct | 3.44 | 2.84 | 6.26 | at most 20 |
| t50 tran / model, err | 11.62 / 10.86 ns, 6.97% | 15.14 / 14.34 ns, 5.63% | 10.08 / 8.87 ns, 13.73% | at most 20 |
| t10 tran / model, err | 24.79 / 23.63 ns, 4.92% | 31.01 / 30.46 ns, 1.80% | 21.89 / 19.66 ns, 11.38% | at most 20 |
| fc_model_mhz, fc_tran_mhz | 9.494, 8.875 | 7.657, 7.249 | 10.829, 9.521 | fc_tran 7 to 13 |
| spur_dbc, settle_ns | -78.70, 25.0 | -78.66, 29.0 | -78.92, 21.0 | at most -32 |
| locked, power_mw | 1, 1.239 | 1, 0.927 | 1, 1.762 | |

(2): the runs of commit f3d7450's bench above; (1): 6cc0bca's, its mm deck at vdd/2 = 0.3675 V, 0.3 mV from the lock
point (0.3678 V) at ff. The step run, run (b) and the step comparison are the same decks in (1) and (2). At ff the
deck's fourth and fifth seeds, 3 and 16, settled at -2.756 and -2.648 ps in seed runs by hand on that run's deck
(15:42-15:51). The positive seeds settle 0.78-0.98 ps nearer zero than the deck reads them (signoff/pending,
loop-seed-ranking).
