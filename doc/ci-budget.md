# saved-band: CI budget

Budget (architecture, CI budget, R4-8): the whole CI, fault reruns included, at most 200 core-minutes, because CI
may get a machine of 2 cores and has 120 minutes; near 30 minutes wall on 8 cores; no bench over 25 minutes a
corner. Status: **missed, out of reach with the specification's work** (signoff/pending, ci-budget).

## The latest run: CI run of 2026-12-23 08:38

`.ci/run` with an empty HOME on a clean clone of commit 667ba84 (bench ring reading each of 48 seeds at its own 5.0
GHz, issue 26; no circuit changed since a143bc8), this 8-core machine, nothing else simulating beside it: exit 0,
SIGNOFF OPEN (spec 149 of 153 items, the four failures on signoff/pending; faults 4 of 4), **92.2 minutes wall,
603.6 core-minutes** (`/usr/bin/time` of the whole run: user 36 035.3 s + sys 181.0 s), `make test` 5530 s, of which
`signoff run`'s spec 4609 s and faults 839 s. By bench (tools/cpu_by_bench.py's watch beside it, 598.1 of it found):

| bench | runs | core-minutes | at 2026-12-22 05:36 |
|---|---|---|---|
| loop | 3 | 149.05 | 142.65 |
| ring | 6 | 113.01 | 31.40 |
| osc_supply | 3 | 65.11 | 60.60 |
| osc | 6 | 50.64 | 48.35 |
| model | 3 | 46.42 | 45.93 |
| fault cp_mirror_x2 (bench model rerun) | 1 | 33.45 | 38.63 |
| flow | 1 | 21.68 | 22.10 |
| cnt_long | 4 | 21.65 | 20.38 |
| osc_settle | 3 | 18.46 | 17.53 |
| cnt | 7 | 12.84 | 10.40 |
| pfd_cp_mm | 3 | 12.70 | 10.35 |
| cp_pulse | 3 | 10.15 | 8.32 |
| ring_start | 3 | 9.74 | 8.98 |
| div | 4 | 7.46 | 6.33 |
| cp | 5 | 7.10 | (in the rest) |
| vreg | 3 | 3.46 | 2.01 |
| the rest (pfd_dr1, duty, pfd_cp, bias, bias_lpf, logic, pfd, three faults, build) | | 15.15 | |

(The tool counts 7 ring runs: the six of 3 corners x 2 wires, 26.0 / 21.9 / 32.5 core-minutes at tt / ss / ff and
10.1 / 9.5 / 13.0 with doubled wires, and a process in the bench's top folder with no CPU.) Bench ring's +81.6
core-minutes are issue 26's method: 48 seeds with single wires (16 before), each in a short run at the nominal code
and vctrl and one to three runs at its own 5.0 GHz, and the band table once a corner. Its wall time a corner: 20.9
/ 16.5 / 33.4 minutes at tt / ss / ff, 11.0 / 9.6 / 15.1 with doubled wires (its folder's first file to last), under
its 60-minute time-out and over the 25 a bench may take at ff. Wall time of the others: loop 34.6 / 33.2 / 36.8,
osc_supply 28.2 / 25.6 / 34.6, model 14.3 / 14.1 / 21.8, flow 27.0. The other benches ran the same decks as at 21:50
and read the same figures; their few per cent more CPU is the busier machine while ring's 48 seeds ran beside them.

## The run of 2026-12-22 21:50

`.ci/run` with an empty HOME on a clean clone of commit a143bc8 (vreg's small-Rf filter and the sequencer's 400 ns
settling wait, issue 25), this 8-core machine, nothing else simulating beside it: exit 0, SIGNOFF OPEN (spec 149 of
153 items, the four failures on signoff/pending; faults 4 of 4), **80.5 minutes wall, 507.5 core-minutes**
(`/usr/bin/time` of the whole run: user 30 288.4 s + sys 163.8 s), `make test` 4826 s, of which `signoff run`'s
spec 3864 s and faults 893 s. The split by bench was not recorded (tools/cpu_by_bench.py's watch was not run beside
it). Wall time a corner, each bench's folder's first file to its last: loop 35.9 / 34.2 / 38.0 minutes at tt / ss
/ ff, osc_supply 30.7 / 25.3 / 34.0, model 14.1 / 13.5 / 20.4, flow 27.7; bench vreg 1.5-1.6 minutes (its
transient 1600 ns, was 1000). Against the run of 05:36 (498.2): +9.3 core-minutes.

## The run of 2026-12-22 05:36

`.ci/run` with an empty HOME on a clean clone of commit 60eaacc (the ring, vco_vi, the tap buffers and the phase
buffers' first stages on vreg, issue 13), this 8-core machine; for its first 35 minutes one helper's simulations of
vreg (at most 2 cores) ran beside it, and for its first 9 the fault stage of the CI run of 04:01: exit 0, SIGNOFF OPEN (spec 147 of 152 items, the five failures on
signoff/pending; faults 4 of 4), **84.6 minutes wall, 498.2 core-minutes** (`/usr/bin/time` of the whole run: user
29 736.8 s + sys 156.9 s), `make test` 5071 s, of which `signoff run`'s spec 4144 s and faults 857 s. By bench
(tools/cpu_by_bench.py, 493.85 of it found):

| bench | runs | core-minutes | at 2026-12-21 21:39 (the ring on vdd) |
|---|---|---|---|
| loop | 3 | 142.65 | 129.51 |
| osc_supply | 3 | 60.60 | 8.31 |
| osc | 6 | 48.35 | 28.20 |
| model | 3 | 45.93 | 28.08 |
| fault cp_mirror_x2 (bench model rerun) | 1 | 38.63 | 22.82 |
| ring | 6 | 31.40 | 19.03 |
| flow | 1 | 22.10 | 21.05 |
| cnt_long | 4 | 20.38 | 15.37 |
| osc_settle | 3 | 17.53 | 6.7 |
| cnt | 7 | 10.40 | 9.37 |
| pfd_cp_mm | 3 | 10.35 | 12.24 |
| ring_start | 3 | 8.98 | 6.2 |
| cp_pulse | 3 | 8.32 | 9.62 |
| div | 4 | 6.33 | 7.12 |
| vreg | 3 | 2.01 | 2.55 |
| the rest (cp, pfd_dr1, duty, pfd_cp, bias, bias_lpf, logic, pfd, three faults, build) | | 19.89 | |

What the ring's move onto vreg costs: osc_supply waits 15 ns for vreg after every point and supply step (316 ns a
corner, 2 ps steps at ff): +52 core-minutes; osc_settle waits 40 ns for vreg after each code step: +11; the
oscillator decks of osc, model (and its fault rerun) and ring carry vreg and its 500 pF, and their runs took 60-70%
more CPU. The loop's runs (a), whose oscillator is fitted, took about what they took before (+10%). Bench loop at ff
took 1774.5 s wall for run step alone (1001.8 s CPU): 30 of the 40 minutes a run may take. The run before it (04:01,
clean clone of 69c81c5) ran past those 40 minutes at ff with about 4 cores of other simulations beside it
(doc/failures.md, Regulator).

## The run of 2026-12-21 21:39

`.ci/run` with an empty HOME on a clean clone of commit 483c0a0 (vref and vreg with bench vreg, issue 13's first
half), this 8-core machine; two other simulations of about one core each ran beside it for 35 of its minutes: exit 0,
SIGNOFF OPEN (spec 147 of 151 items, the four failures on signoff/pending; faults 4 of 4), **54.2 minutes wall, 350.9
core-minutes** (`/usr/bin/time` of the whole run: user 20 907.5 s + sys 144.3 s), `make test` 3247 s, of which
`signoff run`'s spec 2667 s and faults 518 s. By bench (tools/cpu_by_bench.py, 347.25 of it found):

| bench | runs | core-minutes | at 16:18 |
|---|---|---|---|
| loop | 3 | 129.51 | 146.55 |
| osc | 6 | 28.20 | 33.43 |
| model | 3 | 28.08 | 33.01 |
| fault cp_mirror_x2 (bench model rerun) | 1 | 22.82 | 35.22 |
| flow | 1 | 21.05 | 24.35 |
| ring | 6 | 19.03 | 22.11 |
| cnt_long | 4 | 15.37 | 23.89 |
| pfd_cp_mm | 3 | 12.24 | 14.57 |
| cp_pulse | 3 | 9.62 | 11.14 |
| cnt | 7 | 9.37 | 13.17 |
| osc_supply | 3 | 8.31 | 8.7 |
| div | 4 | 7.12 | 8.4 |
| vreg (new) | 3 | 2.55 | - |
| the rest (osc_settle, cp, ring_start, pfd_dr1, pfd_cp, duty, bias, bias_lpf, pfd, logic, three faults, build) | | 33.98 | |

The same benches took 4-36% fewer core-minutes than at 16:18 with nothing changed in them but bias's vref branch:
the run-to-run spread of this machine (370.0 to 418.1 for like work the same day). Bench vreg adds 2.55. Not in CI
yet: the ring's move onto vreg (branch i13), whose bench osc_supply settles 15 ns after each supply step and took
45.5 core-minutes over the three corners there (signoff sim, 2026-12-21 20:25-21:09), about 37 more than now.

## The run of 2026-12-21 16:18

`.ci/run` with an empty HOME on a clean clone of commit 1313e7c (the second review's repairs, R5-1..R5-5), this
8-core machine, nothing else running: exit 0, SIGNOFF OPEN (spec 140 of 143 items, the three failures on
signoff/pending; faults 4 of 4 caught by signoff's own reruns), **65.5 minutes wall, 418.1 core-minutes**
(`/usr/bin/time` of the whole run: user 24 923.0 s + sys 161.6 s), `make test` 3928 s, of which `signoff run`'s spec
3028 s and faults 822 s. The clone lay in /tmp, with no ../shared beside it, so signoff's lock check read N/A; the
project's copy of the lock equals ../shared/lock (the before-stop hook's comparison).

Core-minutes by bench (`tools/cpu_by_bench.py watch` through that run, 414.25 of the 418.1 found), against the CI run
of 2026-12-21 09:09 (the table below) on the same machine:

| bench | rows | 09:09 | 16:18 | what changed |
|---|---|---|---|---|
| loop | spec | 147.5 | 146.55 | run (a) as a step run (120 periods) and three seed runs (30 periods each from their settled errors), gear at 5 ps everywhere, no trap retry at ff; the mm deck after fit (R5-1..R5-3). Per corner, CPU of the runs (tt / ss / ff): step 975 / 902 / 1045 s, seed runs 740 / 686 / 823 s, run (b) 709 / 662 / 1061 s; bench wall 34.2 / 32.6 / 36.4 minutes (42.6 at ff before) |
| cp_mirror_x2 (fault) | spec | 30.31 | 35.22 | bench model's pump run now one short run a vctrl point from its own operating point (R5-4) |
| osc | spec | 32.3 | 33.43 | none |
| model | spec | 33.8 | 33.01 | the pump run as above |
| flow | spec | 24.0 | 24.35 | none |
| ring | spec | 22.0 | 22.11 | none |
| the other three faults, logic | spec | 2.28 + 0.7 | 2.55 + 0.60 | none |
| cnt_long | own | 24.3 | 23.89 | none |
| pfd_cp_mm | own | 13.7 | 14.57 | the servo's offset per seed (R5-3) |
| cnt | own | 13.9 | 13.17 | none |
| cp_pulse | own | - | 11.14 | new (R5-4): two pulse trains and two loop-gain runs a corner |
| osc_supply, div, osc_settle, ring_start | own | 34.9 | 31.72 | none |
| cp | own | 6.6 | 8.00 | one short run a vctrl point from its operating point (R5-4) |
| pfd_dr1, pfd_cp, duty, bias, bias_lpf, pfd, lpf | own | 11.3 | 11.65 | none |
| tables, model build, tests | | 2.3 | 2.29 | |
| **all** | | **399.7 (403.6 whole)** | **414.25 (418.1 whole)** | |

By kind: the specification's rows and faults 297.8 core-minutes (loop 146.6, model 33.0, osc 33.4, faults 37.8, flow
24.4, ring 22.1, logic 0.6), the project's own block decks 114.1, the build and tests 2.3. Of the 14.5 more than at
09:09, the new bench cp_pulse is 11.1 and the pump's per-point runs (bench cp, bench model's pump run and its fault
rerun) about 6; the loop's new runs cost the same as its old ones in this run (146.6 against 147.5), where bench
loop alone on a quieter machine took 45.2 core-minutes at tt after against 36.8 before (loop@tt, signoff sim,
2026-12-21, doc/convergence.md, Bench loop's cost). The review's clean-clone run of the landed main on another 8-core machine took
198.5 core-minutes for the work that took 403.6 here: core-minutes differ about twofold between machines, and the
figures here are this machine's.

## The budget by bench, CI run of 2026-12-21 09:09

CI run of 2026-12-21 09:09 (`.ci/run` with an empty HOME on a clean clone of commit c68e986, 8 cores, nothing
else running): exit 0, SIGNOFF OPEN (spec 134 of 137 items, the three failures on signoff/pending; faults 4 of 4
caught by signoff's own reruns), **63.8 minutes wall, 403.6 core-minutes** (`/usr/bin/time -v` of the whole run:
user 24 059.7 s + sys 156.9 s), `make test` 3823 s, of which `signoff run`'s spec 2982 s and faults 764 s.

Core-minutes by bench: `tools/cpu_by_bench.py watch` sampled every process under the clone once a second through
that run (399.7 of the 403.6 core-minutes found; the rest is processes of under a second and the last second of
each). Before: each bench's CPU measured alone before this issue (section Whole CI of 2026-12-21 01:16, Why 200 is
out of reach: the same work as the CI run of 01:16, 333.8 core-minutes whole). Wall: the CI run's folders, first
file to last, summed over the bench's runs (longest run). "Spec" benches run because locked rows ask them; "own"
benches carry only the project's block rows (the architecture's budgets).

| bench | rows | runs | before (core-min) | after, CI 09:09 (core-min) | wall summed (longest), min | cuts made (measured before -> after, bench@corner, signoff sim, 2026-12-21) | tried and not kept (doc/failures.md, CI budget) |
|---|---|---|---|---|---|---|---|
| loop | spec | 3 | about 81 | 147.5 | 109.4 (42.6, ff) | none kept; R4-5 added run (a) at the three worst mismatch seeds: 28.75 -> 44.45 at tt, 40.57 at ss, 58.07 at ff | the mm deck on run (a)'s conditions (ranked no better); abstol 1e-9 and xmu 0.45 for the trap stall at ff; run (b)'s lead (9.87 of 50.17 ns, mostly bias start-up: at most 4-6% of run (b), not tried); earlier: seeds at 8 ps, run (a) at 7-20 ps, run (b) at 3 ps alone, KLU |
| model | spec | 3 | about 31 | 33.8 | 38.1 (17.1) | noise runs at ss only, where the jitter rows are (tt, ff: `make jitter-budget CORNER=C`); vcal runs and the noise lead and isf runs at 3 ps below 0.72 V: ss 11.64 -> 8.50 (6.91 again), tt 11.94 -> 9.97, ff 16.63 -> 14.78 | window runs at 3 ps (bw_min_mhz +2.5% at ss) |
| osc | spec | 6 | 41.3 | 32.3 | 39.6 (7.8) | codes swept at each vctrl, code steps settled by the highest bit switched (50-500 ps), 750 ps after each of four vctrl steps; windows x 0.61 at tt and x 0.40 at ff (at least 1.13-1.22 periods read at every corner): ss 7.14 -> 6.75 and 6.94 -> 6.50 (wirex 1, 2), tt 5.73 -> 5.44 and 4.57 -> 4.40, ff 5.65 -> 4.17 (side by side) and 6.76 -> 6.16 | windows x 0.365 at ff (a level of 1.02 periods, too few edges); 3 ps at ff (itl4, abstol, gear, vntol: the stop at xb.pdb stays) |
| ring | spec | 6 | about 42 | 22.0 | 18.2 (5.8) | 8 cycles a seed from 1.0 ns (20 from 0.3 ns) at 3 ps at tt and ss: ss w2 6.79 -> 4.12, ss w1 7.00 -> 3.71, tt w1 7.33 -> 4.18, ff w1 7.91 -> 5.12 | 8 cycles from 0.3 ns (duty_low -0.036 points) |
| flow | spec | 1 | 23 | 24.0 | 28.6 | NUM_CORES from the machine, at most 2 (no CPU saved) | a fifth of M2 to global routing (21.6 against 19.8 at like load) |
| logic | spec | 1 | 0.7 | 0.7 | 1.1 | | |
| faults | spec (four faults) | 4 | about 32 | 32.6 | 764 s for the check | layout fault aimed at pin placement (flow_pin_spacing): 21.2 -> 1.42; pfd fault on the 7 ns bench pfd: 2.4 -> 0.24; R4-4 made the pump fault a rerun of bench model on the copy at tt, ss, ff: 7.5 -> 30.3 | placement density below utilisation (the flow warns and places on) |
| cnt_long | own | 4 | 21.1 | 24.3 | 24.3 (7.1) | none (its window is its row's; it stops 0.6 ns after its read) | 6 ps and 33 steps a cycle (stopped at ff) |
| cnt | own | 7 | 12.8 | 13.9 | 14.3 (2.9) | no 8 ns hold in the 11.5 GHz runs (no row reads it there): ss 207 -> 128 s, ff 229 -> 190 s (the corner's two runs) | no hold in the cold run (129 against 134 s wall) |
| pfd_cp_mm | own | 3 | 13.0 | 13.7 | 11.0 (4.5) | none (R4-5 redrew three pump sources; 3.35 -> 3.44 at ss) | |
| osc_supply | own | 3 | 8.8 | 10.2 | 19.1 (8.0) | none | 3 ps at ff (as osc) |
| div | own | 4 | 8.9 | 8.8 | 9.3 (2.5) | none (1 period after fb's 4th edge) | |
| osc_settle | own | 3 | 7.4 | 8.4 | 16.6 (7.9) | none | 3 ps at ff (as osc) |
| ring_start | own | 3 | 7.2 | 7.5 | 14.0 (5.8) | none | 3 ps at ff (as osc) |
| cp | own | 5 | 5.8 | 6.6 | 10.7 (2.6) | none (4.5 ns unread of 210 ns) | |
| pfd, pfd_dr1 | own | 7 + 7 | 6.5 | 0.6 + 4.0 | 0.8 + 5.0 | bench pfd stops at 7 ns (its reset, path match, t_ld, rst hold), the DR1 sweep its own bench pfd_dr1 at 8 ps below 0.72 V: pfd@ss 2.43 -> 0.30 (three runs), pfd_dr1@ss 2.32 -> 1.39 | bench pfd at 8 ps (reset pulse +0.3 to +1.0 ps); pfd_dr1 at 8 ps at ff (stopped) |
| pfd_cp | own | 3 | 2.5 | 2.8 | 4.3 (1.5) | none | 8 ps (linearity figure halved at tt) |
| duty, bias, bias_lpf, lpf | own | 12 | 4.7 | 3.9 | 5.3 | none | |
| tables, model build, tests | | | | 2.3 | | | |
| **all** | | | **about 350** | **399.7 (403.6 whole)** | **63.8 minutes wall** | | |

By kind: the specification's rows and faults 292.9 core-minutes (loop 147.5, model 33.8, osc 32.3, faults 32.6,
flow 24.0, ring 22.0, logic 0.7), the project's own block decks 104.6, the build and tests 2.3. The CPU of a run
moved by up to 30% between runs of the same deck on the shared machine (osc@ff 9.12 and 5.65 core-minutes, the same
deck; model@ss 8.50 and 6.91): each cut above was measured against a run of the same day, and the whole run's
figure is the one that counts.

### What the figures did

Each cut was kept only where the figures it moved stayed within the bench's accuracy, measured at the corner where
the figure is tightest (the runs of 2026-12-21 before this CI run, recorded in doc/failures.md, CI budget, and in the
commits):

- ring: the per-seed spread between a 2 ps and a 3 ps run, at most 0.013 ps and 0.008 % at ss with doubled wires
  (0.040 ps, 0.012 % at tt); the rows moved by at most 0.003 ps and 0.006 points (ss with doubled wires 1.888 ->
  1.885 ps, 49.014-51.033 -> 49.018-51.031 %).
- osc: levels read after the same kind of step in both orders agree within 0.04-0.08%, the bench's repeatability.
  The levels that the old order read 50 ps after a carry (up to 1.35% low) or 250 ps after a vctrl step (-0.18 to
  +0.14%) were unsettled, so rows moved with them: at ss bank_headroom 53.8 -> 59.8 MHz (doubled wires 35.6 ->
  37.5), vco_gain_span_low 0.2772 -> 0.2877 /V (still missed against 0.288), kvf_win_min 0.2415 -> 0.2442. The
  CI run of 09:09 gives these figures (osc@ss, tt, ff).
- model: the vcal runs at 3 ps moved bw_min_mhz 7.927 -> 7.99 MHz at ss, gain_span_max 0.2928 -> 0.2973, jitter_ps
  2.513 -> 2.511 ps, against 1.5% taken as the bench's accuracy (the same run with only the windows resized).
- pfd, pfd_dr1, cnt: every figure of the rows equal to the last digit (pfd, cnt counts), or all 30 readings equal
  (pfd_dr1).
- loop: R4-5's three seeds changed spe_ps to 5.152 / 6.048 / 3.025 ps at tt / ss / ff (5.148 / 5.832 / 2.597 at one
  seed ranked in the mm deck), the worst seed being the deck's third at ss.

### Why 200 is out of reach

The specification's rows and faults alone take 292.9 core-minutes in the CI run of 09:09: three corners of the
transistor loop with run (a) at three mismatch seeds and ten periods of the whole saved_band on transistors
(147.5), the band tables at three corners twice (osc, 32.3) and again for the model (33.8), 16 mismatch seeds at
three corners twice (ring, 22.0), the routed logic (24.0), and the four faults, of which the model's circuit fault
reruns bench model at three corners (30.3, R4-4). Taking every project deck out of CI would still leave 293. ngspice's
device evaluation sets the cost (8.2 ms a Newton iteration for run (b)'s 2266 equations, 3.3 iterations a step). A
budget of 200 needs fewer runs than the locked rows ask (a corner of the loop, the doubled-wire runs, or the pump
fault's reruns as make targets), which is the specification owner's choice. Run (a) at three seeds could be made
cheaper by starting the second and third seeds near their settled error (their deviation, not 100 ps, sets the tail
that the last 10 periods read): not built or measured.

## Earlier runs and cuts

The sections below are the record before this issue (the issue of the flow and faults, and the one before),
kept as they were measured.

### Whole CI of 2026-12-21 01:16

CI run of 2026-12-21 01:16 (`.ci/run` with an empty HOME on a clean clone of commit 89f708e, 8 cores, nothing else
running on the machine; the run's own benches held the load average at 8 to 17): exit 0, SIGNOFF OPEN (spec 128 of
131 items passed, the three failures on signoff/pending; faults 4 of 4 caught), **53.7 minutes wall, 333.8
core-minutes** (`/usr/bin/time` of the whole run: user 330.75 + sys 3.03 minutes), `make test` 3219 s, of which
`signoff run`'s spec 2428 s and faults 712 s. Against the budget of 200 it is over by 134 (signoff/pending, ci-budget).

Per bench, from that run's folders (build/signoff/saved_band/spec/BENCH/RUN): runs, the wall minutes from the first
file written to the last summed over its runs, and the longest run.

| bench | runs | wall summed (min) | longest run (min) |
|---|---|---|---|
| loop | 3 | 66.3 | 25.8 |
| osc | 6 | 47.1 | 9.2 |
| model | 3 | 39.6 | 15.8 |
| ring | 6 | 30.6 | 7.5 |
| flow | 1 | 20.6 | 20.6 |
| cnt_long | 4 | 18.3 | 5.4 |
| osc_supply | 3 | 12.3 | 5.4 |
| osc_settle | 3 | 11.2 | 4.6 |
| cnt | 7 | 10.7 | 1.8 |
| cp | 5 | 9.8 | 2.5 |
| ring_start | 3 | 9.2 | 4.2 |
| pfd_cp_mm | 3 | 8.2 | 3.3 |
| div | 4 | 6.2 | 1.6 |
| pfd | 7 | 6.1 | 1.1 |
| pfd_cp | 3 | 3.6 | 1.3 |
| duty | 3 | 2.2 | 0.8 |
| bias | 3 | 1.1 | 0.4 |
| logic | 1 | 1.0 | 1.0 |
| bias_lpf | 3 | 1.0 | 0.4 |
| lpf | 3 | 0.0 | 0.0 |
| faults (4) | | 11.9 | |

#### Why 200 is out of reach with the specification's work

Each bench's CPU measured a bench at a time (`/usr/bin/time` of `signoff sim ... --corner C`), times the runs that
the locked rows and the project's rows ask in CI:

| part | runs in CI | CPU (core-minutes) | source |
|---|---|---|---|
| loop | tt, ss, ff | 26.0 + 26.4 + about 29 | loop@tt and loop@ss after the cuts (section Cuts of 2026-12-20 night); ff scaled by the 20:16 CI run's ff / tt process time, 68.6 / 61.7 |
| model | tt, ss, ff | 9.1 + 9.3 + about 13 | model@tt, model@ss (same section); ff scaled alike, 37.2 / 27.5 |
| osc | 6 | 41.3 | section Table, CPU a run after, by corner |
| ring | 6 | about 42 | 7.0 a run at ss (section Whole CI of 20:16, Cuts) |
| other deck benches | 54 | 98.7 | section Table, 140.0 less osc's 41.3 |
| flow | 1 | 23 | signoff sim, 2026-12-20 23:25 (doc/flow.md) |
| faults | 4 | about 32 | flow 21 (doc/flow.md), pump 7.5 (clean and patched own test, both with bench cp at tt: 9.3 core-minutes of a scratch run of that fault and the logic fault, 2026-12-21 00:58), pfd 2.4, logic 0.7 (doc/faults.md) |
| logic | 1 | 0.7 | doc/faults.md |
| all | | about 350 | |

The sum stands near the whole run's 333.8: the budget is spent by the work itself, not by the run's load. Its largest
parts are the specification's fixed work: ten reference periods of the whole saved_band on transistors and the
324 ns settling run at every corner (loop), the band tables at every corner (model, osc, with doubled wires too),
16 mismatch seeds twice (ring, with doubled wires), and the logic's routed layout with its fault. ngspice's device
evaluation sets the cost: 8.2 ms of load a Newton iteration for run (b)'s 2266 equations, 3.3 iterations a step and
every step at the largest (run (b) at ss, 3 ns by hand with `rusage`, 2026-12-20 22:36; KLU stopped that deck at
its first step). Three rounds of cuts are recorded: the deck benches' steps and windows (166 -> 140 core-minutes,
section What changed and why), the loop's ring runs at 3 ps and the model's div run (about 5, section Cuts of
2026-12-20 night), and the cuts tried and not kept (mismatch seeds at 8 ps, run (a) at 7 to 20 ps, run (b) at 3 ps
alone, cnt_long at 6 ps, osc at ff at 3 ps: doc/failures.md, CI budget). A budget of 200 would need fewer runs than
the rows ask (for example the doubled-wire runs or a corner of the loop as make targets), which is the
specification owner's choice, not the project's.

### Whole CI of 2026-12-20 20:16

CI run of 2026-12-20 20:16 (`.ci/run` with an empty HOME on a clean clone of commit ccc9e08, 8 cores, another
worker's calibration runs beside it, load average 12-15): 55.97 minutes wall, **358.2 core-minutes** (bash `time`
of the whole run: user 356.7 min, sys 1.6 min), `make test` 3354 s, `signoff run` 3260 s of it, ending SIGNOFF
OPEN (exit 0). The budget is 200 core-minutes; the run is over it by 158 (signoff/pending, ci-budget).

Per bench, from that run's folders (build/signoff/saved_band/spec/BENCH/RUN): runs, the sum over its runs of the
wall time from the first file written to the last, and the longest run. Wall on a loaded machine stands above a
run's CPU; loop runs up to three ngspice processes at once and model two, so theirs stand below.

| bench | runs | wall summed (min) | longest run (min) |
|---|---|---|---|
| loop | 3 | 99.4 | 33.8 |
| osc | 6 | 63.8 | 13.0 |
| model | 3 | 53.9 | 21.9 |
| ring | 6 | 40.0 | 8.8 |
| cnt_long | 4 | 29.4 | 8.8 |
| osc_supply | 3 | 20.5 | 8.8 |
| cnt | 7 | 19.1 | 3.6 |
| osc_settle | 3 | 17.4 | 8.1 |
| ring_start | 3 | 13.1 | 5.2 |
| pfd_cp_mm | 3 | 11.3 | 4.9 |
| div | 4 | 11.1 | 3.0 |
| cp | 5 | 10.7 | 2.5 |
| pfd | 7 | 8.6 | 1.4 |
| pfd_cp | 3 | 4.3 | 1.6 |
| duty | 3 | 3.1 | 1.1 |
| bias | 3 | 1.7 | 0.6 |
| bias_lpf | 3 | 1.4 | 0.5 |
| logic | 1 | 1.1 | 1.1 |
| lpf | 3 | 0.0 | 0.0 |

Loop, by its own log (ngspice process time, seconds of wall each process ran): 61.7 / 60.3 / 68.6 minutes at tt /
ss / ff, of which run (b) 1776 / 1705 / 1771 s and run (a) 940 / 946 / 1316 s; model 27.5 / 23.9 / 37.2 minutes, the
jitter budget's runs about 2.6 of them a corner. The loop's share is the architecture's fixed work: ten reference
periods of the whole saved_band on transistors (about 560 FinFETs, 50 ns at 2 ps steps) and a 324 ns settling run
at every corner, beside 16 mismatch seeds.

Cuts of this issue outside the deck benches: the loop bench's ring runs (cal, fit, run (b)) at a 2 ps largest step
as benches osc and model (run (b) 1216 s against 2292 s at tt, the errors within 0.1 ps; doc/failures.md, Loop),
and bench ring at 2 ps (7.0 against 11.9 core-minutes at ss; doc/failures.md, Ring mismatch). Bench cal (the
calibration on transistors, 32 core-minutes and 28.7 minutes at ss) is a make target, not a CI bench.

### Table (cuts of 2026-12-20)

CPU time of the block benches that `signoff run` makes at every corner (all but loop, model and logic), before and
after the cuts of 2026-12-20, and the figures each cut moved. Budget: 200 core-minutes for the whole CI (it may get
2 cores and 120 minutes); these benches' share, at most 60 core-minutes.

Measured with `/usr/bin/time -f '%U %S %e' signoff sim signoff/saved_band.toml BENCH --corner C -j 1 --out DIR`
(CPU = user + sys), 2026-12-20 18:33-20:06 UTC, on the shared 8-core machine (load 7-10, two of these simulations
at a time; CPU time is not inflated by the load as wall time is). Before: the tree of commit 46c26ff. After: this
branch. A run is one corner with one set of `at` values; signoff makes a bench's runs at ss in one `signoff sim`,
and its CPU is shared out evenly among them. Figures before come from the same runs or, where named, from the CI
run of 2026-12-20 17:30 on 46c26ff (same decks and cells; its osc at ss reproduced to the last digit).

| bench | runs in CI | CPU a run, ss, before (min) | in all, before | CPU a run, ss, after (min) | in all, after | minutes |
|---|---|---|---|---|---|---|
| osc | 6 | 9.69 | 58.1 | 6.55 | 41.3 | 26 |
| cnt_long | 4 | 5.28 | 21.1 | 5.28 | 21.1 | 16 |
| pfd_cp_mm | 3 | 5.00 | 15.0 | 3.20 | 13.0 | 10 |
| cnt | 7 | 1.82 | 12.8 | 1.82 | 12.8 | 6 |
| osc_supply | 3 | 3.70 | 11.1 | 2.57 | 8.8 | 12 |
| div | 4 | 2.22 | 8.9 | 2.22 | 8.9 | 7 |
| osc_settle | 3 | 2.86 | 8.6 | 1.96 | 7.4 | 9 |
| ring_start | 3 | 2.85 | 8.6 | 2.14 | 7.2 | 9 |
| cp | 5 | 1.65 | 8.2 | 1.07 | 5.8 | 5 |
| pfd | 7 | 0.93 | 6.5 | 0.93 | 6.5 | 3 |
| pfd_cp | 3 | 0.84 | 2.5 | 0.84 | 2.5 | 3 |
| duty | 3 | 0.82 | 2.5 | 0.82 | 2.5 | 3 |
| bias | 3 | 0.36 | 1.1 | 0.36 | 1.1 | 2 |
| bias_lpf | 3 | 0.32 | 1.0 | 0.32 | 1.0 | 2 |
| lpf | 3 | 0.03 | 0.1 | 0.03 | 0.1 | 2 |
| all | 60 | | 166.0 | | 140.0 | |

Runs in CI: each corner once for every set of `at` values its rows ask (osc: tt, ss, ff, each with wirex 1 and 2;
cnt: tt, ss, ff, fck = 11.5 GHz at each, ss at -40 C; pfd: tt, ss, ff, the cold and hot crossings at ss and ff; cp:
tt, ss, ff, ss with R and C x0.8, ss at -40 C; div and cnt_long: tt, ss, ff, ss at -40 C). In all, before: each run
at its ss CPU, 166.0 core-minutes; the ss CPU understates osc, whose ff runs (the fastest bands, 2 ps steps) took
8.1-8.5 minutes after the cut, so about 12 before (159 ns against 106 ns of the same 2 ps steps). In all, after:
140.0 core-minutes, with the CPU measured at each corner where a change made the corners differ (osc, osc_supply,
osc_settle, ring_start, pfd_cp_mm, cp: tt and ff runs of 19:09-19:51), ss CPU times runs elsewhere; at the ss CPU
alone, 130.6. The target of 60 core-minutes is not reached (Not reached, below).

CPU a run after, by corner: osc at ss 6.64 and 6.47 minutes (wirex 1, 2), at tt 5.11 and 6.59, at ff 8.08 and 8.45;
osc_supply 2.57 / 2.42 / 3.82 at ss / tt / ff; osc_settle 1.96 / 2.50 / 2.98; ring_start 2.14 / 2.25 / 2.80;
pfd_cp_mm 3.20 / 3.91 / 5.87 (wall 1.8 / 2.2 / 3.1 minutes, two seeds at a time); cp 1.07 / 1.20 / 1.44. The same
bench's CPU varied by up to 30% between runs of equal steps (osc at tt: 5.11 and 6.59 minutes for 41 276 steps
each), the shared machine's load.

minutes (signoff's time-out of a run): about three times the slowest measured CPU of a run (standing for the wall
time of a run alone on an idle core), at least 2; for pfd_cp_mm three times its wall at ff. osc had 15 and timed
out in the CI run of 17:30 at ff and at tt with doubled wires (a machine at load 12-13).

### What changed and why

1. **Largest step of the oscillator decks 2 -> 3 ps at tt and ss** (osc, osc_supply, osc_settle, ring_start). Every
   step of these runs was the largest one (data rows = stop time / 2 ps: osc 79 523 rows for 159 ns), so the step,
   not the accuracy control, set their cost. 3 ps is 67 steps a period at 5 GHz (tool notes: 50 a period for
   frequency). At ff the decks keep 2 ps: 3 ps stopped osc@ff at 0.185 ns ("timestep too small" at xb.pdb;
   doc/failures.md, CI budget), so each deck sets its step from its supply (above 0.72 V: 2 ps).
2. **osc's windows by corner.** Each level's window is 1.1 periods of the slowest case at ss with doubled wires; at
   tt the bands run at least 1.38 times faster (same code and vctrl; the CI run's tables), at ff faster still, so
   the windows are scaled by osc_sp = 0.7 at tt and 0.55 at ff (a `.param` chosen by the supply, as bench duty
   chooses its code): 124 and 106 ns against 159 ns. The settling before each level is not scaled. The shortest
   window in periods of its own corner (1.1 osc_sp period(code) times the measured f): 1.13 at ss with doubled
   wires (unchanged), 1.32 and 1.31 at tt, 1.73 and 1.71 at ff (single and doubled wires, runs below).
3. **pfd_cp_mm: largest step 4 -> 8 ps at tt and ss** (Gear). Every step of the 4 ps runs was 4 ps (2 519 rows for
   9.6 ns); at 8 ps the edges set the step (1 394 rows). At ff it keeps 4 ps: 8 ps stopped seed 5 there ("timestep
   too small" at xbias.pdb; doc/failures.md, CI budget), so the deck sets its step from its supply as the
   oscillator decks do.
4. **cp: largest step 50 -> 100 ps** in the four current transients (through the 20 ns idles).
5. **Tried and not kept: osc's levels swept code by code at each vctrl** (four vctrl steps in all, 131 ns against
   159 ns). Levels read 50 ps after a carry came out up to 1.76% low (doc/failures.md, CI budget). The same runs
   showed that the committed order reads the even codes' top level (vctrl = vdd - 0.20) 50 ps after a carry, up to
   0.75% low (code 48, ss, doubled wires); that stays as it was, recorded there.
6. **Tried and not kept: pfd_cp at 8 ps** (below).

### Figures moved

Before -> after, each run named. Margin: distance from the row's limit before.

#### osc (3 ps at tt and ss; windows x 0.7 at tt, x 0.55 at ff, 2 ps there)

Before: ss from `signoff sim ... osc --corner ss` (18:33, equal to the CI run), tt from the CI run; ff from the
design review's figures (bench osc, 2026-12-20: f(63, vcal) 3.858 and 3.839 GHz with doubled wires, f(1, vcal)
12.733 GHz, headroom 178.2 MHz). After: `signoff sim ... osc --corner C --at wirex=W` (ss 18:53-19:01, tt w1 19:09,
ff w1 19:13, tt w2 19:24, ff w2 19:24).

| row | figure | limit | ss before | ss after | ss w2 before | ss w2 after | tt before | tt after |
|---|---|---|---|---|---|---|---|---|
| range_low | f_lo_ghz | <= 4.0 | 1.3626 | 1.3626 | 1.3550 | 1.3549 | 2.2824 | 2.2820 |
| range_high | f_hi_ghz | >= 5.0 | 6.7407 | 6.7313 | 5.8789 | 5.8724 | 9.4623 | 9.4364 |
| band_overlap | overlap_min_mhz | >= 15.6 | 105.1 | 104.9 | 104.3 | 103.5 | 233.6 | 232.9 |
| bank_low_guard | lo_guard_mhz | >= 0 | 2606.4 | 2606.4 | 2614.0 | 2614.1 | 1686.6 | 1687.0 |
| bank_high_guard | hi_guard_mhz | >= 0 | 1709.7 | 1700.3 | 847.9 | 841.4 | 4431.3 | 4405.4 |
| bank_monotonic | mono_min_mhz | >= 0 | 8.64 | 8.59 | 16.18 | 16.13 | 12.00 | 12.07 |
| bank_headroom | headroom_min_mhz | >= 30 | 54.3 | 53.8 | 35.8 | 35.6 | 128.2 | 128.0 |
| vco_gain_vcal (tt) | kvf_vcal_mid | 0.33-0.40 | 0.3424 | 0.3420 | 0.3411 | 0.3417 | 0.3784 | 0.3783 |
| vco_gain_span_low | kvf_span_min | >= 0.288 | 0.2783 | 0.2772 | 0.2700 | 0.2696 | 0.3406 | 0.3403 |
| vco_gain_span_high | kvf_span_max | <= 0.432 | 0.3928 | 0.3927 | 0.4031 | 0.4050 | 0.4123 | 0.4137 |
| vco_gain_window_floor | kvf_win_min | >= 0.18 | 0.2432 | 0.2415 | 0.2389 | 0.2381 | 0.2558 | 0.2453 |
| (no row) | kvf_fit_err_pct | | 0.142 | 0.135 | 0.083 | 0.096 | 0.095 | 0.101 |

At ff (2 ps as before, windows x 0.55): f_lo_ghz 3.8582 (before 3.858), lo_guard_mhz 110.8 (111), f_hi_ghz 12.7396
(12.733), headroom_min_mhz 178.1 (178.2); doubled wires 3.8395 (3.839), lo_guard_mhz 129.5 (130), headroom 180.1.
tt with doubled wires (no run before: the CI run's timed out): lo_guard_mhz 1699.2, hi_guard_mhz 3429.9, overlap
233.2, headroom 126.1 MHz, every osc row met.

The 3 ps step lowers every band alike by 0.03% at ss and 0.08% at tt (mean over the 204 levels); apart from the
levels read 50 ps after a carry (below), no level moved from that mean by more than 0.14% at ss and 0.23% at tt,
the most at codes 0 and 1 (the fastest bands, the fewest steps a period). The guards move with f_hi (-6.5 to -26
MHz against margins of 841 MHz or more) and the headroom by -0.2 to -0.5 MHz against margins of 5.8 MHz (ss,
doubled wires) and more. The levels just after a carry (even codes at vdd - 0.20) moved by up to -0.58% ((32, 4) at
ss with doubled wires), which shows them still settling (doc/failures.md, CI budget); they move kvf_win_min at tt
by -0.0105 (margin 0.076). The rows that were missed (vco_gain_span_low at ss) stay missed by about as much (0.2772
against 0.2783).

#### osc_supply, osc_settle, ring_start (3 ps at tt and ss, 2 ps at ff as before)

| row | figure | limit | ss before | ss after | tt before | tt after |
|---|---|---|---|---|---|---|
| vco_supply | supply_ratio_max | <= 1 | 6.504 | 6.486 | 5.399 | 5.381 |
| vco_pd_current | pd_idd_ua | <= 10 | 2.958 | 2.958 | 0.207 | 0.207 |
| vco_pd_stopped | pd_edges | 0 | 0 | 0 | 0 | 0 |
| bank_settle | settle_err_mhz | <= 2.4 | 0.283 | 0.299 | 0.246 | 0.246 |
| ring_start_cm | start_ok | >= 12 | 12 | 12 | 12 | 12 |
| ring_start_swing | start_swing_min | >= 0.8 | 0.9885 | 0.9868 | 1.0143 | 1.0135 |

Before: ss from base runs of 46c26ff (18:50-19:06), tt from the CI run. After: osc_supply ss 18:50, tt 19:10;
osc_settle ss 19:01, tt 19:16; ring_start ss 19:03, tt 19:19. osc_supply at ff (19:31) equal to the CI run's to the
last digit (same 2 ps steps). vco_supply stays missed (pending).

#### pfd_cp_mm (8 ps)

| row | figure | limit | ss before | ss after | tt before | tt after |
|---|---|---|---|---|---|---|
| pump_offset_3sigma | mm_offset_3s_ps | <= 10 | 8.938 | 8.921 | 7.136 | 7.120 |
| pump_di_sigma | mm_di_sigma_pct | <= 4.2 | 0.390 | 0.388 | 0.267 | 0.263 |
| pump_mm_seeds | mm_seeds | >= 16 | 16 | 16 | 16 | 16 |

Each seed's offset moved by at most 0.25 ps at ss (0.06 ps at tt), mean +0.08 ps: the 3-sigma figure by -0.017 ps
against a margin of 1.06 ps. The worst seed stays seed 16 at ss and 3 at tt. Before: ss base run of 46c26ff
(19:05), tt the CI run; after: ss 19:06, tt 19:21.

#### cp (100 ps through the idles)

| row | figure | limit | ss before | ss after | tt before | tt after | ff before | ff after |
|---|---|---|---|---|---|---|---|---|
| icp_default (tt) | icp_ua | 45-55 | 42.064 | 42.063 | 50.906 | 50.906 | 66.623 | 66.626 |
| icp_r1 | icp_r1_v | 0.562-0.843 | 0.69657 | 0.69657 | 0.70250 | 0.70250 | 0.73552 | 0.73555 |
| icp_flat | icp_flat_pct | <= 2 | 0.9064 | 0.9069 | 0.4495 | 0.4548 | 0.5872 | 0.5915 |
| icp_flat_slow_low_rc (ss, R and C x0.8) | icp_flat_pct | <= 2 | 1.2596 | 1.2596 | | | | |
| cp_mismatch | mismatch_pct | <= 5 | 1.1491 | 1.1489 | 1.3314 | 1.3127 | 1.6317 | 1.6383 |
| cp_leakage, offsets, power | leak_na, servo/ref_offset_mv, power_uw | | unchanged (DC sweeps and the 5 ps power run) | | | | | |
| cp_run, cp_run_slow_cold | run_complete | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

Every Icp within 0.02%, every spread and mismatch within 0.025 percentage points (mismatch at isel 00, ss at -40
C). Before: ss base runs of 46c26ff (19:39, its three runs at ss), tt and ff the CI run; after: ss 19:39, tt 19:44,
ff 19:47 (each corner's three runs of `--corner`, the crossing rows' `at` included).

#### Tried and not kept: pfd_cp at 8 ps

pump_offset_ps 1.025 -> 0.778 ps at ss and 0.170 -> 0.325 at tt, pump_lin_pct 2.84 -> 2.37 and 2.40 -> 0.99% (rows
5 ps, 10%): within the margins, but the linearity figure changed by more than half at tt, and the saving was 12 s a
run (50 -> 38 s at ss). Runs: pfd_cp@ss (base 19:51, 8 ps 19:51), pfd_cp@tt 19:51 against the CI run. pfd_cp stays
at 4 ps.

### Not reached

140 core-minutes after against a share of 60. What stays, biggest first, and what would cut it (none tried here
unless said):

- osc, 41.3: the ff runs keep 2 ps (8.1-8.5 minutes each) because 3 ps stopped at xb.pdb; chgtol = 1e-16 cured that
  collapse in bench bias (doc/failures.md, Pump) and would allow 3 ps at ff, about -5 core-minutes, after a
  before/after at ff. Sweeping the codes at each vctrl (-17% of each run) needs a settling after a code step that
  grows with the bits it switches (doc/failures.md, CI budget), which would also mend the carry levels.
- cnt_long, 21.1: its window of 1279 quarter cycles is the row's; its step is set by the accuracy control (25 422
  rows for 65.4 ns at a 4 ps cap) and 8 ps stopped it (doc/failures.md, Counting). Nothing cut.
- pfd_cp_mm, 13.0: ff keeps 4 ps (5.9 minutes). The 16 seeds are the row's.
- cnt, 12.8 (seven runs) and div, 8.9: their steps are set by 50 a cycle and the accuracy control; nothing cut.
- pfd, 6.5 (seven runs): every step is its 4 ps cap (17 942 rows for 69.5 ns), but the reset pulse at ss is 55.6 ps
  against at most 60, and 4 ps was already 0.5 ps from a 1 ps run; a coarser step would move it by a share of that
  margin, so it was not cut.
- osc_supply, osc_settle, ring_start: 2 ps at ff as osc.

The committed decks (the step set by the supply) of ring_start and osc_settle at ss and of pfd_cp_mm at tt, run
again at 20:07-20:11, gave the figures above to the last digit. Not run: the whole `signoff run` of the
configuration after the cuts (only the benches above, one corner at a time, through `signoff sim`); osc at tt with
doubled wires has no run before (the CI run's timed out).

### Cuts of 2026-12-20 night (loop and model)

Before and after on the same machine and the same day, each with `/usr/bin/time -f '%U %S %e' signoff sim
signoff/saved_band.toml BENCH --corner ss` (CPU = user + sys, ngspice's children included), the shared 8-core machine
at load 2.6-3.3 (other workers' runs beside): before on the tree of commit 5d8e01d (a plain copy of it), after on
this branch. Loop runs three ngspice processes at once and model two; nothing else of this issue ran beside them.
The same deck's run time varied by up to 15% between runs of the day (loop's run (a), identical decks: 430 and 494
s; model's window_a 80 and 103 s), so a cut below that shows in its run's own time, not in the bench's total.

| bench | corner | CPU before (min) | CPU after (min) | wall before / after (s) | run cut: time before -> after (s) |
|---|---|---|---|---|---|
| loop | tt | 28.22 | 25.96 | 959 / 767 | run (b) 878.4 -> 688.1; fit 43.1 -> 41.2; cal 34.6 -> 34.1 |
| loop | ss | 28.32 | 26.41 | 963 / 791 | run (b) 868.8 -> 718.2; fit 43.7 -> 37.2; cal 46.8 -> 32.5 |
| model | tt | 8.79 | 9.08 | 325 / 325 | div 71.7 -> 54.0 |
| model | ss | 9.08 | 9.27 | 357 / 346 | div 87.1 -> 62.1 |

Runs: loop@ss before 23:35-23:51, after 23:12-23:26; model@ss before 23:52-23:58, after 23:27-23:33 (2026-12-20);
loop@tt before 00:44-01:00, after 00:29-00:42; model@tt before 01:07-01:13, after 01:01-01:07 (2026-12-21). Run (a), the same deck before and after, took 467.9 and
468.0 s at tt. The CI run of 20:16 gave loop@tt 61.7, loop@ss 60.3 and model@ss 23.9 minutes by their own logs:
the seconds of wall each ngspice process ran, at load 12-15, not CPU; the same decks took 28.2, 28.3 and 9.1
core-minutes here.

#### What changed

1. **Bench loop's ring runs (cal, fit, run (b)) at a 3 ps largest step at tt and ss**, 2 ps at ff (bench/sb/params.py,
   tmax_loop: below 0.72 V of supply, as the oscillator decks choose theirs; 3 ps stopped the ring at ff). Every step
   of run (b) was the largest (25 112 points for 50.2 ns at 2 ps; 16 747 at 3 ps). The fit and run (b) take the same
   step: run (b) at 3 ps started from the cubic fitted at 2 ps drifted out of lock (doc/failures.md, CI budget).
2. **Bench model's div run** held again 2 N + 3 periods x 1.05 after the release (DIV_PERIODS 1.3 -> 1.05: 10.04
   against 12.24 ns at ss), fb's second edge coming 39.8-40.0 periods after it, and at 3 ps at tt and ss (2 ps at ff).

#### Figures

loop@tt and loop@ss, signoff sim (runs above); rows lock, lock_typical, model_agreement, static_phase_error,
reference_spur and power met as before. Before equals the CI run of 20:16 to the last digit at both corners.

| figure | tt before | tt after | ss before | ss after | tolerance |
|---|---|---|---|---|---|
| code, f_code_ghz | 19, 4.97316 | 19, 4.96963 | 7, 4.89102 | 7, 4.88773 | code |
| kv_ghz_per_v, vctrl_lock_v | 1.771, 0.3635 | 1.76, 0.3656 | 1.458, 0.4009 | 1.449, 0.4033 | |
| div_delay_ps | 11.8 | 11.8 | 16.5 | 16.5 | |
| mm_seed, mm_offset_worst_ps | 9, -3.54 | 9, -3.54 | 3, -5.06 | 3, -5.06 | unchanged decks |
| spe_ps | 5.141 | 5.148 (+0.14%) | 5.840 | 5.832 (-0.14%) | 2% |
| spur_dbc | -76.50 | -76.51 | -72.97 | -72.97 | 2% |
| step_err_pct | 5.86 | 5.86 | 6.06 | 6.09 (+0.5%) | 2% |
| locked, settle_ns | 1, 73.0 | 1, 73.0 | 1, 29.0 | 1, 29.0 | |
| tran_err_first_ps, tran_err_last_ps | 16.12, 0.46 | 16.17, 0.15 | 18.56, 11.27 | 18.62, 11.41 | within +-20 ps (lock) |
| tran_dv1_mv, power_mw | 1.1081, 1.237 | 1.1241, 1.239 | 1.8861, 0.925 | 1.8970, 0.927 | |

The fit and run (b) by hand at 3 ps (bench/sb/blocks.py and runs.py through the CI run's header and cells, 2026-12-20
23:00-23:12) gave the after figures above to the last digit at both corners. ff is unchanged (2 ps).

model@ss and model@tt, signoff sim: div_delay_ps 16.45 -> 16.56 ps at ss and 11.76 -> 11.75 ps at tt (tolerance
0.5 ps); every other figure of the bench equal to the last digit printed at both (ss: f_lo_ghz 1.3612 ...
gain_span_max 0.2928, jitter_ps 2.513; tt: 2.2807 ... 0.2878, 1.823), row span_gain_low missed at ss as before
(0.1901). By hand through the CI run's header and cells: ff at 2 ps and 9.84 ns 8.699 -> 8.699 ps, fb's edges at
the same times (94.9 s); ss at 2 ps and 10.04 ns 16.455 -> 16.455 ps. model@ff not run through signoff sim.

#### Tried and not kept (doc/failures.md, CI budget)

- Bench loop's 16 mismatch seeds at 8 ps at ss: offsets moved by -0.23 to +0.47 ps and the worst seed from 3 (-5.07
  ps) to 16 (-4.66 ps), against 0.1 ps; charges over 1.5 ns in place of 2.5 ns moved them by up to 0.29 ps and
  made 16 the worst too. tt (worst two seeds 0.06 ps apart) not run.
- Run (a) at 7, 10 and 20 ps: 20 ps stalled with trap, trap at chgtol = 1e-16 and gear at chgtol = 1e-17; 10 ps
  stalled with trap; with chgtol = 1e-17, 10 ps moved spe_ps by +2.8% and step_err_pct by +5.0%, 7 ps spe_ps by
  -4.0%, against 2%. Run (a) keeps 5 ps.
- Run (b) at 3 ps with the fit at 2 ps: did not lock (fb - ref 21.3 rising to 25.0 ps).
- cnt_long at 33 steps a cycle and 6 ps in place of 50 and 4 ps: counted exactly at tt, ss and ss at -40 C, stopped
  at ff; cnt_long@ss (its two runs, signoff sim -j 2) 9.11 core-minutes against 8.45 before (points -14% at ss,
  +1% at -40 C): no saving beyond the day's spread. The deck's other steps: cnt's last 8.1 ns (the hold that row
  cnt_hold reads 8 ns after the gate) and div's runs are set by 50 a cycle and the accuracy control, not by a cap
  alone (points 1.3 to 1.8 times stop / step): not tried.
- osc and osc_supply at ff at 3 ps with chgtol = 1e-16: stopped at xb.pdb at 21.5 and 18.8 ns; they keep 2 ps there.

#### Whole CI after these cuts (estimate)

Saved a CI run: loop 2.26 core-minutes at tt and 1.91 at ss (the benches' CPU above; the cut runs' own times, 192 and
171 s); model 0.4 at ss and 0.3 at tt (the div run's own times; the benches' totals moved within the spread), about
0.3 at ff (the stop 18% shorter; by hand, not through signoff sim). In all about 5.2 core-minutes of the 358.2 of the
CI run of 20:16: about 353 core-minutes, still over the 200 of the budget (signoff/pending, ci-budget). The runs of
this section took about half the seconds of the same runs in that CI run, so at that run's rate the saving is about
10 core-minutes (about 348).
