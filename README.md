# saved-band

saved-band is an integer-N clock multiplier IP for a network-switch port. From a 250 MHz reference it multiplies
by N = 16 to 20 and gives eight phases of a 4.0 to 5.0 GHz receive clock to four serial lanes. It is a charge-pump
PLL of hand-written SPICE blocks in ASAP7 low-threshold FinFETs at 0.7 V: a dead-zone-free tri-state phase
detector, a replica-biased charge pump whose dummy node a servo amplifier holds at the filter voltage, a
second-order passive filter, a four-stage pseudo-differential current-starved ring with a 6-bit switched-capacitor
bank on each of its eight nodes, a TSPC 2/3 divider chain, a ripple counter for the band calibration, a
beta-multiplier bias with a supply-independent reference, and a low-dropout regulator that supplies the ring;
around them a SystemVerilog controller (start-up sequencer, band calibration, lock and reference-loss detectors,
APB registers). What sets it apart is a fast band calibration: the oscillator's quarter cycles are counted over k
reference periods and a binary search over the bank keeps the code of least difference, in 6(k+2)+3 reference
periods (444 ns at k = 16). It is a pre-layout design on the kit's predictive models; an event-driven C++17 model
of the loop around the Verilated controller judges lock, relock, code choice, bandwidth and margin from block runs
at each corner.

The datasheet, for a user of the IP (pins, registers, modes, electrical characteristics at tt, ss and ff with the
run of each figure, plots, unmet rows): `doc/datasheet.md`.

## Block diagram

```
 ref 250 MHz ──►┌─────┐ up/dn ┌──────┐ vctrl ┌────────┐ vtp/vtn ┌───────────────────────────┐ ck0..ck7 ──► 4 lanes
                │ pfd │──────►│  cp  │──┬───►│ vco_vi │────────►│ ring: 4 x vco_stage        │ (phase_buf, 2 fF each)
          fb ──►└─────┘       └──────┘  │    └────────┘         │ 8 x cap_bank (band[5:0])   │
           ▲      │ upl dnl      ▲ i_cp │ lpf: R1 C1 | C2,      │ 8 x phase_buf, 8 x tap_buf │
           │      ▼              │      │ cal switches to vcal  └───────────────────────────┘
           │  ┌──────────── sb_ctrl (rtl/): sequencer · band calibration · lock │ tap0          │ tap0, tap2,
           │  │ and reference-loss detectors · APB registers, on ref_clk,       │               │ tap4, tap6
           │  │ fb_clk and cnt_clk ──► band p isel pd cal cp_en pfd_rst div_rst cnt_en cnt_clr ▼
           └──┴─────────────────── divider: 4 x div23 ◄────── ripple: cnt_gate + 4 x tff ──► qa qb qf q0..q3, cnt_clk
                                   (N = 16 + p[3:0])
                        bias: beta multiplier, i_cp = alpha vdd / R_b, vcal = vdd / 2 ──► cp, vco_vi, lpf
                        bias's vref ──► vreg (LDO, 0.58-0.60 V) ──► vco_vi, ring: stages, tap buffers, phase
                                        buffers' first stages (the buffers' output stages on vdd)
```

The blocks, their ports, the current convention between them, the controller's ports, registers and sequence,
and the model's parameters are in `doc/interfaces.md`; each analog block is one file in `spice/`, each device
with the reason for its size; `doc/pump.md` is the pump group's datasheet.

## Results

The figures below are from the CI run of 2026-12-23 08:38 (`.ci/run` with an empty HOME on a clean clone of commit
667ba84, bench ring reading each seed at 5.0 GHz: 92.2 minutes wall on 8 cores, 603.6 core-minutes, SIGNOFF OPEN,
the four faults caught by signoff's own reruns); every row but bench ring's reads as in the run of 2026-12-22 21:50
(a143bc8), the circuit being the same. Each names
its bench (a row's figure is `bench.name`) and says whether it comes from the schematic (ngspice on the blocks'
transistors) or from the model (the C++17 loop model on parameters that the same bench measured on the
transistors at that corner). `make results` (`tools/results.py`) prints every row, the project's block rows
included, from a run's folder.

| row | limit | tt | ss | ff | from | status |
|---|---|---|---|---|---|---|
| range_low: f(63, vcal) | <= 4.0 GHz | 2.345 | 1.557 | 3.669 | osc, schematic | met |
| range_high: f(1, vcal) | >= 5.0 GHz | 7.632 | 5.861 | 9.908 | osc, schematic | met |
| band_overlap | >= 15.6 MHz | 217.1 | 110.6 | 399.9 | osc, schematic | met |
| range_low / range_high, doubled wires | as above | 2.328 / 6.860 | 1.544 / 5.143 | 3.645 / 9.138 | osc, schematic | met |
| band_overlap, doubled wires | >= 15.6 MHz | 216.9 | 107.4 | 399.5 | osc, schematic | met |
| lock_time (cold start, calibration included) | <= 1500 ns | 1114 | 1194 | 1074 | model | met |
| relock_time (1 us reference loss) | <= 600 ns | 324 | 340 | 300 | model | met |
| code_choice: excess over the nearest code | <= 15.6 MHz | 0 | 9.214 | 0 | model | met |
| calibration_time (k = 16) | <= 444 ns | 444 | 444 | 444 | model | met |
| bandwidth (least / greatest over N = 16..20) | 7 to 13 MHz | 8.99 / 10.53 | 7.90 / 10.61 | 10.50 / 10.70 | model | met |
| phase_margin | >= 50 deg | 60.19 | 58.37 | 58.64 | model | met |
| lock (transistor loop, N = 20) | 1 | 1 | 1 | 1 | loop, schematic | met |
| static_phase_error, untrimmed (worst of three mismatch seeds, each run from its settled error) | <= 15 ps | 1.14 | 1.86 | 1.04 | loop run (a), seed runs, schematic | met |
| reference_spur | <= -32 dBc | -79.2 | -78.6 | -79.3 | loop run (a), schematic | met |
| model_agreement: step response from the same initial deviation | <= 20 % | 2.22 | 1.74 | 4.86 | loop run (a), step run with no mismatch, and model | met |
| model_agreement_t50 / _t10 (project rows, R4-3, R5-1): times to 50% and 10%, in % of the shorter | <= 20 % | 4.51 / 3.74 | 2.91 / 1.19 | 8.61 / 10.67 | loop run (a), step run, and model | met |
| loop_crossing (project row, R5-1): the model's crossing x t50_model / t50_tran | 7 to 13 MHz | 8.677 | 8.615 | 9.863 | loop run (a), step run, and model | met |
| power at 5 GHz (vreg's share included) | <= 20 mW | 1.109 | - | - | loop run (b), schematic | met |
| phase_spacing, 3 sigma of 48 seeds, each at 5.0 GHz | <= 2.5 ps | 2.034 | 2.085 | 1.966 | ring, schematic | met |
| duty_low / duty_high, 3 sigma of 48 seeds at 5.0 GHz | 47 / 53 % | 48.95 / 52.40 | 48.30 / 52.35 | 49.18 / 52.02 | ring, schematic | met |
| phase_spacing, doubled wires, 16 seeds at 5.0 GHz | <= 2.5 ps | 2.032 | 2.168 | 1.908 | ring, schematic | met |
| duty_low / duty_high, doubled wires, 16 seeds at 5.0 GHz | 47 / 53 % | 48.83 / 51.96 | 47.98 / 51.90 | 49.11 / 51.67 | ring, schematic | met |
| jitter, 10 kHz-100 MHz (an estimate) | <= 4 ps at ss | - | 3.865 | - | model (ISF and .noise) | met at ss |
| jitter_supply (project row, R4-1): for 1 mV rms of white vdd noise to 100 MHz | <= 1.5 ps at ss | - | 0.448 | - | model (ISF, .ac and .noise) | met |
| logic_bench failures / logic_reset unknowns | 0 / 0 | 0 / 0 | - | - | logic (no analog corner) | met |
| flow_complete, flow_violations, setup and hold slack | 1, 0, >= 0 ns | 1, 0, 0.4093 ns, 0.0187 ns | - | - | flow (stock OpenROAD flow, its slow and fast corners in one run) | met |
| vco_pd_current (project row): supply current 2-3 ns into power-down | <= 10 uA | 2.177 | 5.807 | 2.626 | osc_supply, schematic | met |
| vco_supply (project row, R3-5, R4-1): df/f for 10 mV of vdd over that for 10 mV of vctrl | <= 0.3 | 0.058 | 0.111 | 0.053 | osc_supply, schematic | met |
| vreg_rejection (project row, R4-1): vdd to vreg, 1-100 MHz | >= 20 dB at ss | - | 24.65 | - | vreg, schematic | met |
| vreg_start (project row, R4-10): vreg's distance from its final value when the search's first window opens, 400 ns after pd falls | <= 0.3 mV | 0.0071 | 0.1189 | 0.0114 | vreg, schematic | met |
| vreg_cal (project row, R4-10): vreg over the band search against its dc operating point | <= 0.35 mV | 0.0129 | 0.1011 | 0.0367 | vreg, schematic | met |
| vreg_power (project row) | <= 100 uW | 96.68 | 88.05 | 122.59 | vreg, schematic | missed at ff |
| vco_gain_span_low (project row, R3-2) | >= 0.288 /V | 0.2920 | 0.2547 | 0.3184 | osc, schematic | missed at ss |
| vco_gain_window_floor (project row, R3-10) | >= 0.18 /V | 0.1819 | 0.2055 | 0.1680 | osc, schematic | missed at ff |
| span_gain_low (project row, R3-2) | >= 0.2067 | 0.2196 | 0.1922 | 0.2465 | model | missed at ss |

Jitter by source at ss (ps rms, doc/jitter.md; CI run of 2026-12-22 21:50): vreg 2.75, ring devices 2.24, vco_vi 1.36,
pump 0.55, R1 0.42, bias 0.13; 3.87 in all. Bench model runs the jitter budget at ss only, where the jitter rows
are; `make jitter-budget CORNER=C` runs it at another corner.

The band calibration on transistors (bench cal: bias, vco_vi, ring, divider, ripple and lpf on transistors, sb_cal
cosimulated through d_cosim, N = 20, k = 2, from code 32) chose codes 19 / 7 / 43 at tt / ss / ff, each the model's
code on the same corner's band table, every trial's count within one quarter cycle of the ring's edges
(`make cal-corners`, 2026-12-20, doc/cal.md). It is a make target, not a CI bench: 25 minutes and 30 core-minutes a
run (pending cal-ci-cost). Those runs had the ring on vdd; bench cal has not been run since the ring moved onto
vreg.

Bench loop (`bench/loop.py loop`) judges the closed loop at N = 20 (5.0 GHz) by the two runs of the
architecture, since the whole saved_band (845 FinFETs) on transistors needs hours a corner for the 320 ns that a
100 ps phase error takes to settle: (a) the settling runs, transistor bias, pfd, cp and lpf around an oscillator and
divider fitted at that corner from short transistor runs, with one integration method and step at every corner,
chosen by convergence (gear at 5 ps, within 0.03 ps and 0.2% of a run at 2.5 ps; `make loop-convergence`,
`doc/convergence.md`): a step run with no mismatch from a 100 ps phase error, 120 periods, and three seed runs with
the pfd's and pump's mismatch drawn at the three seeds of the largest offset in 16 short pfd and cp runs, each
started at its settled error and run 30 periods; (b) ten reference periods of the whole saved_band on transistors,
started in lock from 0 V with no operating point (the kit's models give none below about -25 C). A run counts as
settled when its last two 10-period means agree within 0.2 ps. `locked` is 1 only when every run says so; spe_ps
comes from the seed runs (the worst), spur_dbc from all four, power_mw from run (b), and step_err_pct, the t50 and
t10 rows and the loop's own crossing (the model's crossing times t50_model / t50_tran) from the step run against the
model started from its own initial deviation, each response read as a fraction of its own and each time error in
% of the shorter time. Bench model (`bench/loop.py model`) measures every code at vcal, the window of the
codes N = 16..20 choose, the pump's currents over the window, the pfd's delays, the divider's delay and the
filter, writes the model's parameter file, and runs the model over N = 16..20, start phases and reference losses.

Bench ring (`bench/ring.py`) is the mismatch run: the ring with vco_vi, vreg and the bias, each phase loaded by four
lanes' 2 fF, seeds 1..48 (1..16 with doubled wires) with every FinFET's threshold drawn at 10 mV over the root of
its fins, each seed read at 5.0 GHz, at the code and vctrl that give that seed 5.0 GHz as the locked loop would,
mean and 3 sigma over the seeds. Bench model also prints the jitter budget: the ring's
impulse sensitivity function from charge kicks, each device's noise from .noise at the cycle's bias points, the
pump's, bias's and R1's noise, each shaped by the loop (`doc/jitter.md`). `doc/wires.md` sets every ring, bank and
loop margin with single and doubled wire loads side by side.

Block rows of the project (the architecture's budgets) are met at tt, ss and ff except where `signoff/pending`
says otherwise. `doc/design_review.rst` is the review table: every finding with its failing case, severity, fix,
test and status with the figure and run. `doc/crossings.md` has each block at the four crossings of the corners.

![tuning curves at tt](doc/plots/tuning_tt.png) ![lock transient at tt](doc/plots/lock_tt.png)
![the model's cold start at tt](doc/plots/coldstart_tt.png) ![phase noise by source at ss](doc/plots/phase_noise_ss.png)

## Status

**Not signed off.** The last whole run (CI run of 2026-12-23 08:38, commit 667ba84) ends **SIGNOFF OPEN**: every row
of the specification is built and met at tt, ss and ff with the ring on its own regulated supply (the closed loop
locks on transistors at all three, static phase error 1.14 / 1.86 / 1.04 ps, the band calibration chooses within
9.2 MHz of the nearest code's error with vreg over the search within 0.11 mV of its settled value, lock in 1194 ns
at ss, jitter 3.87 ps at ss of which vreg's own noise is 2.75, the supply line 0.45 ps for 1 mV rms of vdd noise,
the logic routed with no violation and positive slack at its slow and fast corners), and the four planted faults
are caught by signoff's own reruns. What stands unmet, each on `signoff/pending` with its figure and reason:

- four of the project's block rows, each after three or more recorded attempts (doc/failures.md, Oscillator, Model
  bench and Regulator): two gain-flatness rows (vco_gain_span_low 0.2547 /V at ss against 0.288, span_gain_low
  0.1922 at ss against 0.2067), the gain at the window's top (vco_gain_window_floor 0.1680 /V at ff against 0.18),
  and vreg's own power at ff (122.59 uW against 100); the gain rows are the next issue's (loop-gain calibration
  and a flatter gain);
- vreg's own noise and line against their design targets (no rows);
- the pfd's reset pulse and t_ld at ss with doubled wires (no row asks the pfd at doubled wires), and five block
  rows at the crossings of the corners (doc/crossings.md);
- the mm deck's ranking of the mismatch seeds for run (a)'s seed runs (loop-seed-ranking);
- the CI budget: 603.6 core-minutes against 200 on this machine, bench loop 33 to 37 minutes wall a corner and bench ring
  33 at ff (its folder's first file to last) against 25 a bench, and bench flow's 27 minutes wall against the architecture's 8; bench cal, the calibration on transistors, is a make target for its cost
  (30 core-minutes a corner) and has not been run since the ring moved onto vreg (doc/ci-budget.md).

## CI time

The CI run of 2026-12-23 08:38 (`.ci/run` with an empty HOME on a clean clone of commit 667ba84, this 8-core
machine, nothing else simulating beside it) took 92.2 minutes wall (make test 5530 s; `signoff run`'s spec 4609 s and
faults 839 s) and 603.6 core-minutes (user 600.6 + sys 3.0 minutes), over the budget of 200 (CI may get 2 cores
and 120 minutes): pending as ci-budget. By bench (tools/cpu_by_bench.py, 598.1 of it found): loop 149.1, ring 113.0
(31.4 in the run of 2026-12-22 05:36, which read 16 seeds at the nominal code; now 48 seeds, each at its own 5.0
GHz in two or three runs), osc_supply 65.1, osc 50.6, model 46.4, the pump fault's rerun of bench model 33.5, flow 21.7, cnt_long 21.7,
osc_settle 18.5, cnt 12.8, pfd_cp_mm 12.7, cp_pulse 10.2, ring_start 9.7, div 7.5, cp 7.1, vreg 3.5, the rest 15.1 (tools/cpu_by_bench.py's watch ran beside it, one Python process sampling once a second).
`doc/ci-budget.md` has the table by bench, the cuts made and those tried and not kept.

## Use

On a fresh machine of this workplace (Debian, with the tools below), from the project's root:

    make          # the main job: the closed loop at the typical corner (bench loop), then its plots
    make test     # the test command: build everything (tables, the loop model), the tests of the
                  # measurement code and the model, `signoff run` whole on each configuration in
                  # signoff/, then print signoff/pending

`make tables` builds the gm/ID and delay tables that the blocks are sized from (build/tables/), `make sim-BENCH`
runs one bench at tt through `signoff sim` (`CORNER=ss` for another corner), `tools/hand CORNER DECK` runs a
deck by hand at a corner, `make model` builds the loop model (`model/build/sbmodel`), `make rtl` lints and
synthesises the controller, `make logic` runs bench logic, `make cases` remakes the model's test parameters from
a bench model run at tt, `make cal-corners` runs bench cal (the calibration on transistors) at tt, ss and ff, `make flow` runs bench flow
(the stock OpenROAD flow on sb_ctrl) into build/flow/ and `make flow-plot` draws its routed block,
`make noise-plot PARAMS=RUN/params.json` draws the phase noise by source, `tools/wires.py` makes the tables of
`doc/wires.md`, and `tools/crossings.py` runs the blocks' decks at the crossings of the corners.

## Tools

The project needs these tools of the machine, which no package registry carries:

- `signoff`, the tested sign-off command. It is the project's sign-off: it runs every bench at the typical, slow
  and fast corners and holds each figure to the specification's limits (`signoff/saved_band.limits.toml`, locked)
  and the project's own block rows. Only a last line of **SIGNOFF PASS** is signed off. While items stand on
  `signoff/pending`, the last line is SIGNOFF OPEN: not signed off.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG models).
- Verilator 5 (the controller in the model and bench logic), Icarus Verilog (the reset test) and Yosys (the
  synthesis check).
- The kit's stock OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys and KLayout (bench flow; the
  routed block's plot takes the klayout Python module, e.g. `$PYTHON_EXE`).

`.ci/run` installs the rest (Debian's make, git, patch and g++ where missing; numpy, matplotlib and pytest from
PyPI) and runs `make test`.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one block a file: the twelve leaves, and the parents `ring`, `divider`, `ripple`, `saved_band` |
| `bench/` | the benches: plain ngspice decks, the command benches `loop.py` (loop and model), `ring.py` (code in `bench/sb/`) and `pfd_cp_mm.py`, bench logic (`bench/logic/`) and bench flow (`bench/flow/`: the flow's configuration, SDC, script and corner timing) |
| `rtl/` | the controller sb_ctrl and its parts, synthesisable SystemVerilog |
| `model/` | the C++17 loop model (`loop.hpp`: the loop's equations) and its tests |
| `tests/` | tests of the measurement code (pytest); `tests/cases/`, the inputs the project writes; `tests/faults/`, the planted faults (deliberate test bugs, patches for a copy) |
| `tables/` | the decks that generate the gm/ID and delay tables (the tables are built, not committed) |
| `signoff/` | the sign-off configuration, the locked limits, and `pending`, the open items |
| `doc/` | `datasheet.md` (the datasheet), `design_review.rst` (the review table), `failures.md` (design failures), `interfaces.md`, `crossings.md`, `pump.md`, `jitter.md` (the jitter budget), `wires.md` (doubled wires), `flow.md` (the logic's layout), `faults.md` (the planted faults), `ci-budget.md`, plots |
| `tools/` | `hand` (a deck at a corner by hand), `crossings.py` (the crossings), `cases.py` (`make cases`), `results.py`, `wires.py` (`doc/wires.md`'s tables) |
