# saved-band

saved-band is an integer-N clock multiplier IP for a network-switch port. From a 250 MHz reference it
multiplies by N = 16 to 20 and gives eight phases of a 4.0 to 5.0 GHz receive clock to four serial lanes. It is
a charge-pump PLL of hand-written SPICE blocks in ASAP7 low-threshold FinFETs at 0.7 V: a dead-zone-free
tri-state phase detector, a replica-biased charge pump whose dummy node a servo amplifier holds at the filter
voltage, a second-order passive filter, a four-stage pseudo-differential current-starved ring with a 6-bit
switched-capacitor bank on each of its eight nodes, a TSPC 2/3 divider chain, a ripple counter for the band
calibration, and a beta-multiplier bias; around them a SystemVerilog controller (start-up sequencer, band
calibration, lock and reference-loss detectors, APB registers). What sets it apart is a fast band calibration:
the oscillator's quarter cycles are counted over k reference periods and a binary search over the bank keeps the
code of least difference, in 6(k+2)+3 reference periods (444 ns at k = 16). It is a pre-layout design on the
kit's predictive models; an event-driven C++17 model of the loop around the Verilated controller judges lock,
relock, code choice, bandwidth and margin from block runs at each corner.

## Status and results

STATUS_TEXT

The figures below are from CI_RUN. Each names its bench (a row's figure is `bench.name`) and says whether it
comes from the schematic (ngspice on the blocks' transistors) or from the model (the C++17 loop model on
parameters that the same bench measured on the transistors at that corner). `make results` (`tools/results.py`)
prints every row, the project's block rows included, from a run's folder.

RESULTS_TABLE

Bench loop (`bench/loop.py loop`) judges the closed loop at N = 20 (5.0 GHz) by the two runs of the
architecture, since the whole saved_band (845 FinFETs) on transistors needs hours a corner for the 320 ns that a
100 ps phase error takes to settle: (a) the settling run, transistor bias, pfd, cp and lpf (the pfd's and pump's
mismatch drawn at the worst of 16 seeds of a short pfd and cp run) around an oscillator and divider fitted at that
corner from short transistor runs; (b) ten reference periods of the whole saved_band on transistors, started in
lock from 0 V with no operating point (the kit's models give none below about -25 C). `locked` is 1 only when
both runs say so; spe_ps and spur_dbc come from run (a), power_mw from run (b), step_err_pct from run (a) against
the model on the same step. Bench model (`bench/loop.py model`) measures every code at vcal, the window of the
codes N = 16..20 choose, the pump's currents over the window, the pfd's delays, the divider's delay and the
filter, writes the model's parameter file, and runs the model over N = 16..20, start phases and reference losses.

Block rows of the project (the architecture's budgets) are met at tt, ss and ff except where `signoff/pending`
says otherwise. `doc/design_review.rst` is the review table: every finding with its failing case, severity, fix,
test and status with the figure and run. `doc/crossings.md` has each block at the four crossings of the corners.

![tuning curves at tt](doc/plots/tuning_tt.png) ![lock transient at tt](doc/plots/lock_tt.png)
![the model's cold start at tt](doc/plots/coldstart_tt.png)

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
```

The blocks, their ports, the current convention between them, the controller's ports, registers and sequence,
and the model's parameters are in `doc/interfaces.md`; each analog block is one file in `spice/`, each device
with the reason for its size; `doc/pump.md` is the pump group's datasheet.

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
a bench model run at tt, and `tools/crossings.py` runs the blocks' decks at the crossings of the corners.

## Tools

The project needs these tools of the machine, which no package registry carries:

- `signoff`, the tested sign-off command. It is the project's sign-off: it runs every bench at the typical, slow
  and fast corners and holds each figure to the specification's limits (`signoff/saved_band.limits.toml`, locked)
  and the project's own block rows. Only a last line of **SIGNOFF PASS** is signed off. While items stand on
  `signoff/pending`, the last line is SIGNOFF OPEN: not signed off.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG models).
- Verilator 5 (the controller in the model and bench logic), Icarus Verilog (the reset test) and Yosys (the
  synthesis check).

`.ci/run` installs the rest (Debian's make, git, patch and g++ where missing; numpy, matplotlib and pytest from
PyPI) and runs `make test`.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one block a file: the twelve leaves, and the parents `ring`, `divider`, `ripple`, `saved_band` |
| `bench/` | the benches: plain ngspice decks, the command benches `loop.py` (loop and model, code in `bench/sb/`) and `pfd_cp_mm.py`, and bench logic (`bench/logic/`) |
| `rtl/` | the controller sb_ctrl and its parts, synthesisable SystemVerilog |
| `model/` | the C++17 loop model (`loop.hpp`: the loop's equations) and its tests |
| `tests/` | tests of the measurement code (pytest); `tests/cases/`, the inputs the project writes; `tests/logic/`, the planted logic fault |
| `tables/` | the decks that generate the gm/ID and delay tables (the tables are built, not committed) |
| `signoff/` | the sign-off configuration, the locked limits, and `pending`, the open items |
| `doc/` | `design_review.rst` (the review table), `failures.md` (design failures), `interfaces.md`, `crossings.md`, `pump.md`, plots |
| `tools/` | `hand` (a deck at a corner by hand), `crossings.py` (the crossings), `cases.py` (`make cases`), `results.py` |
