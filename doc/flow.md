# saved-band logic layout: sb_ctrl through the stock OpenROAD flow (bench flow)

The control logic sb_ctrl (rtl/, the Makefile's RTL_SRCS) placed and routed by the kit's stock
OpenROAD-flow-scripts, and timed at the slow and fast corners one at a time. Bench: `flow`
(signoff/saved_band.flow.toml, `python3 bench/flow/run.py`); `make flow` runs the same script into
build/flow/. Rows: flow_violations, flow_setup_slack, flow_hold_slack (locked limits, at tt; the bench has no
analog corner).

## Set-up

| item | value | where |
|---|---|---|
| flow | stock OpenROAD-flow-scripts of the kit ($FLOW_HOME), `make -C $FLOW_HOME DESIGN_CONFIG=bench/flow/config.mk`, run to the final report | bench/flow/run.py |
| RTL | SystemVerilog read by Yosys's read_slang (SYNTH_HDL_FRONTEND = slang), top sb_ctrl | bench/flow/config.mk |
| cells | asap7sc7p5t 7.5-track, LVT (ASAP7_USE_VT = LVT); the platform's dont-use list (x1p and xp sizes, SDF, ICG) | config.mk |
| synthesis corner | CORNER = WC (SS Liberty) | config.mk |
| repair corners | CORNERS = slow fast: SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES) (SS, 0.63 V, 100 C), FAST_LIB_FILES = $(BC_NLDM_LIB_FILES) (FF, 0.77 V, 25 C) | config.mk |
| clocks | ref_clk 4000 ps; fb_clk 1400 ps; cnt_clk 1400 ps; uncertainty 20 ps setup, 10 ps hold | bench/flow/sb_ctrl.sdc |
| crossings | set_clock_groups -asynchronous {ref_clk} {fb_clk} {cnt_clk}: every crossing goes through sb_sync2 or a word held still for a period before it is read | sb_ctrl.sdc |
| inputs | APB, cnt_bits and upl on ref_clk, 800 ps late (20%), 100 ps early (upl 70 ps, the pfd's least t_ld); dnl on fb_clk (its domain), 280 ps late, 70 ps early; rst_n on ref_clk 800 ps late, with no hold (removal) check (set_false_path -hold: its release is asynchronous to sb_rstsync's clock); all driven by BUFx2_ASAP7_75t_L | sb_ctrl.sdc |
| outputs | on ref_clk: 800 ps late, 0 early; cp_en, pfd_rst, lock, ref_lost (gated by fb_clk's reference-lost flag) also on fb_clk: 280 ps late, 0 early; 2 fF load | sb_ctrl.sdc |
| derate | set_timing_derate -early 0.95, -late 1.05 (cells and nets) | sb_ctrl.sdc |
| margins | HOLD_SLACK_MARGIN 20 ps, SETUP_SLACK_MARGIN 0 | config.mk |
| floorplan | CORE_UTILIZATION 30%, aspect 1, core margin 2 um, PLACE_DENSITY 0.45; routing M2-M7 (clocks M4-M7), the platform's grid | config.mk |
| threads | NUM_CORES = the CPUs the bench may use (nproc), at most 2, for every OpenROAD step | run.py |

The bench times the routed block itself, one corner loaded at a time (bench/flow/sta_corner.tcl): 6_final.odb,
the platform's SS or FF Liberty list (WC_NLDM_LIB_FILES, BC_NLDM_LIB_FILES, read from the platform, not from
the design's CORNERS), the project's SDC with its derate, clocks propagated, and the flow's extracted
6_final.spef.

## Figures

What the bench prints, each read from the flow's own reports:

| figure | read from |
|---|---|
| flow_complete | 1 when the flow's make ran to its final report; 0 when it stopped and a step's log (logs/.../N_M_step.log, the first in the flow's order) holds a tool's own error line, `[ERROR XXX-NNNN]`: the step and the line go to stderr, and the bench prints no other figure and exits 0. A flow that stops with no such line (a missing tool, a crash) stops the bench with a non-zero exit |
| drc | detailed routing: the last `Number of violations` of 5_2_route.log, equal to the entries of reports/5_route_drc.rpt |
| antennas | detailed routing's last check_antennas (5_2_route.log; reports/drt_antennas.log must exist): net or pin violations, the larger |
| slew, cap, fanout | max slew, capacitance and fanout violations: the largest of the flow's 6_report.json (both corners loaded) and sta_corner.tcl at each corner (report_check_types, violation counts) |
| violations | drc + antennas + slew + cap + fanout |
| setup_slack_slow_ns, _fast_ns, _flow_ns | report_worst_slack -max at each corner alone; the flow's finish__timing__setup__ws |
| hold_slack_slow_ns, _fast_ns, _flow_ns | report_worst_slack -min at each corner alone; the flow's finish__timing__hold__ws |
| setup_slack_ns, hold_slack_ns | the worst of the three above |
| cells, area_um2 | standard cells and their area after routing (6_report.json; fillers and taps aside) |

A report that is missing, cut short or has a figure that can't be read stops the bench with a message and a
non-zero exit (tests/test_flow.py).

Run: `signoff sim signoff/saved_band.toml flow --corner tt` at a9a055b, 2026-12-20 23:25-23:39 (run folder
build/signoff/saved_band.sim.flow/spec/flow/tt/).

The CI run of 2026-12-21 01:16 (`.ci/run` on a clean clone of commit 89f708e) gave the same three figures,
violations 0, setup_slack_ns 0.4097, hold_slack_ns 0.0189, in 20.6 minutes of wall at that run's load.
`signoff sim signoff/saved_band.toml flow --corner tt` at 9d1abb0 (bench flow with row flow_complete and NUM_CORES
from nproc, 2 here), 2026-12-21 07:54-08:10, gave every figure of the table below to the last digit, and
flow_complete 1 (row flow_complete met).

| figure | value | row |
|---|---|---|
| standard cells after routing (fillers and taps aside) | 2761, of which 230 DFFASRHQNx1 flip-flops and 56 hold buffers (inserted after the tree) | - |
| cell area | 307.75 um2 | - |
| die, core | 34.515 x 34.515 um (1191 um2); core 921 um2, 33.4% filled by cells | - |
| routed wire | 7479 um, M2-M5 | - |
| drc, antennas, slew, cap, fanout | 0, 0, 0, 0, 0 | - |
| violations | 0 | flow_violations (at most 0): met |
| setup slack, slow / fast / flow's final report | 0.4175 / 0.4103 / 0.4097 ns | - |
| setup_slack_ns | 0.4097 ns | flow_setup_slack (at least 0): met |
| hold slack, slow / fast / flow's final report | 0.0295 / 0.0199 / 0.0189 ns | - |
| hold_slack_ns | 0.0189 ns | flow_hold_slack (at least 0): met |

- Worst setup path, both corners: dnl (280 ps after fb_clk at the port) into sb_refloss's dnl_f on fb_clk's
  falling edge, half a period (700 ps) of budget: 0.4175 ns slow, 0.4103 ns fast. Every other group has more
  than 0.9 ns (ref_clk 0.93 ns to pfd_rst at slow; cnt_clk 0.92 ns in sb_wraps' counter at slow).
- Worst hold path: a ref_clk register's own loop in sb_cal (n_keep_q[4]), 19.87 ps at fast, where the flow
  repaired hold to its 20 ps margin; the flow's final report, both corners loaded, reads 18.9 ps.
- Antenna violations are 0 by construction on this kit: the asap7 LEFs carry no antenna rules, and the flow has
  no antenna diode cell for it ("No diode with LEF class CORE ANTENNACELL found").
- The 5% derate and the 20 ps / 10 ps uncertainties are in every slack above.

## Routed block

![routed sb_ctrl](plots/flow_routed.png)

doc/plots/flow_routed.png is generated by `make flow-plot` (bench/flow/plot_routed.py, KLayout in batch mode on
6_final.gds with the platform's asap7.lyp; M2 grey, M3 blue, M4 red, M5 green, M6 orange, M7 purple) from
the run above (`make flow-plot FLOW_RUN=build/signoff/saved_band.sim.flow/spec/flow/tt`).

## Layout fault

tests/faults/flow_pin_spacing.patch ([[fault]] flow_pin_spacing, fails = "spec:flow_complete"): the pin placer's
spacing written in um where tracks were meant, `PLACE_PINS_ARGS = -min_distance 4` with no
-min_distance_in_tracks, in bench/flow/config.mk. On the die's 138 um of edge the pin placer (step 3_2_place_iop)
finds 36 positions for sb_ctrl's 59 pins and stops the flow:

    [ERROR PPL-0024] Number of IO pins (59) exceeds maximum number of available positions (36). Increase the die
    perimeter from 138.06um to 237.89um.

The bench prints flow_complete = 0 (exit 0) and row flow_complete (at least 1) fails; on the clean set-up it reads 1.

Run: the patch applied (`patch -p1`) to a copy of this tree (bench/flow/ as committed with row flow_complete),
then `/usr/bin/time python3 bench/flow/run.py` there, 2026-12-21 06:51:52-06:53:50: flow_complete
= 0 after synthesis, the floorplan and the first global placement; 1:58 wall, 108.8 + 8.9 s, **1.96 core-minutes**.
The same copy through `signoff sim signoff/saved_band.toml flow --corner tt`, 2026-12-21 07:51:03-07:52:51: "row
flow_complete, missed: 0 (at least 1) at tt", the three locked flow rows "not measured" (no figure printed); 1:48
wall, 99.8 + 8.2 s, 1.80 core-minutes.

| fault | stops at | caught by | core-minutes a run |
|---|---|---|---|
| flow_route_passes (before, removed): detailed routing capped at pass 2 | the end (passes 0-2 of routing, 20 violations) | flow_violations: 20 | 21.2 (13:05 wall, 2026-12-20 23:42) |
| flow_pin_spacing (now) | pin placement, step 3_2 | flow_complete: 0 | 1.96 (1:58 wall, 2026-12-21 06:51) |

Tried first and dropped: the placement density below the core's utilisation (PLACE_DENSITY = 0.25 against 30%).
This OpenROAD gives a warning only, `[WARNING GPL-0302] Target density 0.2500 is too low for the available free
area. Automatically adjusting to uniform density 0.3500.`, and places on at 0.35 (a copy, 2026-12-21 06:49; the run
was stopped at step 3_2 by hand): a slip that the flow mends itself stops nothing early.

Routing capped at pass 2 (flow_route_passes, in CI until this change) was caught by flow_violations (20 routing
DRC violations), after the whole flow less one routing pass. A first layout fault before it, the hold margin
of an exploration set-up (HOLD_SLACK_MARGIN = -100 ps), was dropped: under this SDC the block has no hold path
under 5.6 ps of slack even with no hold repair, so that slip breaks no row (doc/failures.md, Flow).

## Cost

| run | wall | user + sys | core-minutes |
|---|---|---|---|
| `signoff sim signoff/saved_band.toml flow --corner tt` at a9a055b, 2026-12-20 23:25-23:39, `/usr/bin/time -v` | 13:51 | 1329.8 + 53.1 s | 23.1 |
| `signoff sim signoff/saved_band.toml flow --corner ss` at 1e0b480 (bench/flow/ as at a9a055b but run.py's docstring), 2026-12-21 00:29-00:43, `/usr/bin/time -v`: the same printed figures | 13:52 | 1298.1 + 57.8 s | 22.6 |
| `signoff sim signoff/saved_band.toml flow --corner tt` at 9d1abb0, 2026-12-21 07:54-08:10, `/usr/bin/time` (machine at load 6, other workers' runs beside) | 15:56 | 1480.1 + 65.0 s | 25.8 |
| the same set-up (a copy of this tree), 2026-12-21 08:29-08:41, load 2-3: the same printed figures | 12:12 | 1135.0 + 55.3 s | 19.8 |
| of which detailed routing (5_2_route), tt run | 8:29 | - | - |
| of which global routing with pin access (5_1_grt), tt run | 1:13 | - | - |
| both corners' timing (sta_corner.tcl) | under 10 s | - | - |

NUM_CORES for every OpenROAD step is the number of CPUs the bench may use (nproc), at most 2: 2 here and on a
CI machine of two cores, 1 on one core (Yosys and ABC run one thread). The bench's `minutes` is 40, about three
times the wall. Over its 8-minute share of the CI budget: detailed routing takes four passes here, the first two
2:39 and 3:21 on two threads (502 and 29 violations left), with 6641 of the 7479 um of wire on M2 and M3
(doc/failures.md, Flow). Giving global routing a fifth of M2 cut the first pass's violations to 382 but took a
pass more and saved nothing at like load (doc/failures.md, CI budget). The same flow's CPU moved from 19.8 to 25.8
core-minutes with the machine's load on one morning. The layout fault adds a flow run that stops at pin
placement, 1.96 core-minutes (Layout fault, above), in place of a second whole flow (21.2).
