# saved-band planted faults

Slips a designer could make, each a patch for `patch -p1` whose first lines say it is a deliberate test bug. Each
is a `[[fault]]` of the configuration: signoff plants it in a copy of the project and its build, and it must turn
a row (or an own test) that passes on the clean project into a failure; a crash, a time-out or a bench error is
no catch. None is a switch in the product: spice/, rtl/ and bench/ stay as they are.

## Summary

| fault | slip (patch) | caught by | on the copy | clean | runs |
|---|---|---|---|---|---|
| logic_late_upl_only | sb_lockdet's lock window sees up only, `late = upl_f` (DR1's slip) (tests/faults/logic_late_upl_only.patch) | row logic_bench (logic.failures, max 0), bench logic | 8 failed cases | 0 | copy: `signoff run signoff/saved_band.toml --only faults`, 2026-12-20 22:47; clean: `signoff sim signoff/saved_band.toml logic`, 2026-12-20 22:56 |
| pfd_no_reset_delay | the pfd's reset delay (22 k from g1 into r's NAND) left out (tests/faults/pfd_no_reset_delay.patch) | row pfd_reset_up (pfd.reset_up_ps, 30 to 60 ps), bench pfd (7 ns) | 29.83 / 41.22 / 22.62 ps at tt / ss / ff: missed at tt and ff | 42.34 / 55.60 / 33.20 ps | `signoff sim signoff/saved_band.toml pfd --corner C`, copy 2026-12-21 06:57-06:58, clean 2026-12-21 (section pfd_no_reset_delay); the same figures as the 69.5 ns bench of 2026-12-20 22:33-22:37 and its faults run |
| cp_mirror_x2 | the pump's up sources at twice their fins against the reference (tests/faults/cp_mirror_x2.patch) | row bandwidth_high (model.bw_max_mhz, max 13 MHz), bench model rerun by signoff on the copy at tt, ss and ff | bw_max_mhz 19.54 / 18.47 / 21.37 MHz at tt / ss / ff (icp_ua 100.83 uA at tt): missed at all three | 10.47 / 10.15 / 11.33 MHz (icp_ua 50.906 uA at tt) | `signoff sim signoff/saved_band.toml model --corner C` on a patched copy (2026-12-21 07:18, 08:07, 08:14) and on the clean tree (07:25, 07:12, 07:43) |
| flow_pin_spacing | the pin placer's spacing in um where tracks were meant, `PLACE_PINS_ARGS = -min_distance 4` with no -min_distance_in_tracks, in bench/flow/config.mk (tests/faults/flow_pin_spacing.patch) | row flow_complete (flow.flow_complete, min 1), bench flow | the pin placer stops the flow at placement (3_2_place_iop, [ERROR PPL-0024], 36 positions for 59 pins): flow_complete 0 | flow_complete 1 | copy: `python3 bench/flow/run.py`, 2026-12-21 06:51-06:53, and `signoff sim signoff/saved_band.toml flow --corner tt`, 07:51-07:52 ("row flow_complete, missed: 0"); clean: doc/flow.md, Figures |

## pfd_no_reset_delay

The reset pulse is the NAND of up and dn (g1), an ideal 22 k into the 8 fin-gates of r's NAND, r's NAND, and the
flip-flops' clear path. The slip drives r's NAND from g1 directly (the resistor and its wire load gone).

| figure | corner | clean | copy | row |
|---|---|---|---|---|
| reset_up_ps | tt | 42.34 | **29.83** | 30 to 60 ps |
| reset_up_ps | ss | 55.60 | 41.22 | 30 to 60 ps |
| reset_up_ps | ff | 33.20 | **22.62** | 30 to 60 ps |
| reset_dn_ps | tt / ss / ff | 42.27 / 55.50 / 33.15 | 29.81 / 41.20 / 22.63 | 30 to 60 ps |
| run_complete | tt / ss / ff | 1 / 1 / 1 | 1 / 1 / 1 | at least 1 |

Runs: `signoff sim signoff/saved_band.toml pfd --corner C` (tt, ss, ff) on a copy with the patch, 2026-12-21
06:57:32-06:58:28, and on the clean project (ss 06:54, tt and ff 07:31), both with bench pfd of 7 ns. The
figures equal those of the 69.5 ns bench of 2026-12-20 22:33-22:37 to the last digit, clean and copy; the fault is
caught at ff by 7.4 ps and at tt by 0.17 ps, ss stays inside. The copy's crossing runs at ff missed as well (cold
24.22 ps, hot 29.31 ps).

Cost: bench pfd stops at 7 ns (periods 0 and 1: the rst hold, the reset pulse, path match and t_ld); the DR1 sweep
is bench pfd_dr1. The fault reruns row pfd_reset_up alone at tt, ss and ff. On the copy each `signoff sim --corner
C` (the row's crossings at that corner too, three runs) took 20.96, 17.76 and 17.95 s of CPU at tt, ss and ff: about
6.5 s a run, about 0.35 core-minutes for the fault's three, against about 2.4 with the 69.5 ns bench (2.43
core-minutes for its three runs at ss, 2026-12-21 06:46-06:49).

## cp_mirror_x2

The up sources of units A, B and C go from 80, 80, 160 fins to 160, 160, 320 against the 32-fin reference that
carries i_cp (10 uA): Icp doubles at every isel, and the servo sets the dn sources to match.

`fails = "spec:bandwidth_high"`: signoff plants the patch in a copy and reruns bench model there, at every corner of
the row (tt, ss, ff); the bench's own pump run reads the patched pump, and the loop model takes its Icp from it.
Bench model at tt (`signoff sim signoff/saved_band.toml model --corner tt`, 2026-12-21, this branch: on a copy with
the patch applied by `patch -p1`, 07:18 to 07:24, and on the clean tree, 07:25 to 07:31):

| figure (bench model at tt) | row | clean | copy |
|---|---|---|---|
| icp_ua (isel 01, vdd/2, from its pump run) | | 50.906 uA | 100.83 uA |
| icp_flat_pct | | 0.449 % | 0.520 % |
| gain_vcal | | 0.25837 | 0.51175 |
| bw_min_mhz | bandwidth_low, min 7 | 9.468 | 17.74 |
| bw_max_mhz | bandwidth_high, max 13 | 10.47 | **19.54** |
| pm_min_deg | phase_margin, min 50 | 60.25 | **49.23** |
| span_bw_max_mhz | span_bandwidth_high, max 13 | 10.98 | **20.46** |
| span_pm_min_deg | span_phase_margin, min 50 | 59.81 | **47.93** |
| gain_span_max | span_gain_high, max 0.3100 | 0.2891 | **0.5735** |
| lock_ns | lock_time, max 1500 | 774 | 714 |

On the copy the greatest crossing is N = 17 at code 25 (vctrl 0.3241 V, Kv 1.662 GHz/V, Icp 101 uA): 19.537 MHz, 52%
above the row's 13 MHz; every lock point sits inside the control window, every run of the bench reached its end,
and the model rows not named above met. The row's other corners on the same copy (08:07 and 08:14): bw_max_mhz
18.47 MHz at ss (icp_ua 83.065 uA; pm_min_deg 44.95 missed too; clean 10.15 and 42.063 uA, 07:12) and 21.37 MHz at
ff (icp_ua 132.06 uA; pm_min_deg 51.43 met; clean 11.33 and 66.623 uA, 07:43): the row is missed at all three, and
no run of the bench failed.

Cost in CI: bench model on the copy at tt, ss and ff, as on the clean tree (`/usr/bin/time` of `signoff sim ... model
--corner C`, user + sys, 2026-12-21, this branch): on the copy 10.4 core-minutes at tt (5:50 wall), 8.1 at ss (its
noise runs included, 5:06 wall) and 15.6 at ff (8:41 wall), 34.1 in all; on the clean tree 10.0, 8.5 and 14.8. About
34 core-minutes a faults run, against about 7.5 for the own test it replaces (bench cp at tt on a clean and on a
patched copy).
The patch was made again from the pump of the dummy node's redesign (R5-5: its context had gone stale, so that
`git apply` refused it and GNU patch took it with fuzz); the planted slip is the same three lines. tests/test_faults.py
runs `git apply --check` on every patch in tests/faults and fails when git is missing or a patch does not apply.
Bench model at tt on a copy of this branch (git archive of commit f1ae39b, the patch applied by `git apply`;
`signoff sim signoff/saved_band.toml model --corner tt`, 14:52 to 14:57, 301 s wall, 8.95 core-minutes) and on the
clean tree (14:46 to 14:50, 271 s wall, 7.98 core-minutes): icp_ua 100.73 against 50.791 uA, bw_max_mhz **19.52**
against 10.45 MHz (row 13), pm_min_deg 49.26 against 60.27, span_bw_max_mhz 20.44 against 10.97: the row is still
missed on the copy. Not rerun at ss and ff.
The own test (`make fault-pump-model`, tools/fault_pump_model.py, scaling the committed tt parameter file's pump
tables by bench cp's Icp) is retired: it reused committed parameters, and bench model's own pump run never saw the
patched pump (design review R4-4).

## The faults run

CI run of 2026-12-21 16:18 (`.ci/run` on a clean clone of commit 1313e7c, `signoff run` whole, the pump of R5-4 and
cp_mirror_x2 made again from it): check faults 4 of 4 caught in 822 s, each by signoff's own rerun of its row on the
patched copy; its report's lines, and each fault's CPU in that run (tools/cpu_by_bench.py, doc/ci-budget.md):

| fault | signoff's line | core-minutes |
|---|---|---|
| pfd_no_reset_delay | caught by spec:pfd_reset_up: 22.621 ps (at least 30, at most 60) at ff; 3 values from 22.621 to 41.223, 2 outside | 0.26 |
| logic_late_upl_only | caught by spec:logic_bench: 8 (at most 0) at tt | 0.72 |
| flow_pin_spacing | caught by spec:flow_complete: 0 (at least 1) at tt | 1.57 |
| cp_mirror_x2 | caught by spec:bandwidth_high: 21.32 MHz (at most 13) at ff; 3 values from 18.34 to 21.32, 3 outside | 35.22 |

The CI run of 2026-12-21 09:09 (commit c68e986) caught the same four in 764 s, cp_mirror_x2 at 18.47 to 21.37 MHz
(30.31 core-minutes; bench model's pump run then stepped vctrl in one transient, now one short run a point).

The run before (CI run of 2026-12-21 01:16, commit 89f708e) caught the four of then in 712 s: the layout fault
flow_route_passes (routing capped at pass 2) by flow_violations (20, rerunning the whole flow), and cp_mirror_x2 by
its own test `make fault-pump-model` (retired, section cp_mirror_x2).

In a whole run signoff reruns each fault's row on its patched copy only, and runs an own test on a clean and on a
patched copy. `signoff run ... --only faults` alone also reran the clean spec (an empty item list, every bench) on
2026-12-20 22:47; it was stopped there, and the whole run above stands for it.

Cost of the faults: in the run before, about 32 core-minutes (the layout fault's flow run about 21, the pump fault's
own test about 7.5, pfd about 2.4, logic 0.7); in the CI run of 2026-12-21 09:09, 32.6 (the table above): the
layout and pfd faults cost 19.9 less, the pump fault's rerun of bench model at three corners 22.8 more (R4-4).
