# saved-band

saved-band is an integer-N clock multiplier IP for a network-switch port. From a 250 MHz reference it
multiplies by N = 16 to 20 and gives eight phases of a 4.0 to 5.0 GHz receive clock to four serial lanes. It is
a charge-pump PLL of hand-written SPICE blocks in ASAP7 low-threshold FinFETs at 0.7 V: a dead-zone-free
tri-state phase detector, a replica-biased charge pump, a second-order passive filter, a four-stage
pseudo-differential current-starved ring with a 6-bit switched-capacitor bank on each of its eight nodes, a
TSPC 2/3 divider chain, a ripple counter for the band calibration, and a beta-multiplier bias. What sets it apart
is a fast band calibration: the oscillator's cycles are counted over k reference periods and a binary search
over the bank keeps the code of least difference, in 6(k+2)+3 reference periods (444 ns at k = 16). It is a
pre-layout design on the kit's predictive models.

## Status and results

Status (issue: close the loop at typical): every analog block is first-cut transistors, and the closed loop of
transistors locks at typical (`loop.locked = 1` at tt, row `lock_typical` met). Not signed off: the CI run of 2026-12-20 ended
SIGNOFF FAIL only on the loop rows at ff (lock, static_phase_error, reference_spur), which were then put on
`signoff/pending` with their reason; with them a whole run is expected to end **SIGNOFF OPEN**, which was not yet
seen in a whole run. Everything else still failing is on `signoff/pending` with its reason. Not built yet: the SystemVerilog
logic, the C++17 loop model (and with it the lock-time, bandwidth, margin, code-choice and jitter rows), the ring's
mismatch bench, the logic's flow, the four faults and the datasheet.

The figures below are from the CI run of 2026-12-20 (`.ci/run` on a clean clone: `make test`, `signoff run signoff/saved_band.toml` on 8 cores, 29 minutes). Each names its bench (the row's figure is `bench.name`) and the corner. The
full table of every row, the project's block rows included, is printed by `make results` (`tools/results.py`) from
a run's folder. The two plots are from `signoff sim` runs at tt of benches osc and loop (run settle).

Binding rows of the specification:

| row (bench.figure) | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| range_low (osc.f_lo_ghz) | at most 4.0 GHz | 2.324 | 1.427 | 3.797 | met |
| range_high (osc.f_hi_ghz) | at least 5.0 GHz | 8.632 | 6.288 | 11.333 | met |
| band_overlap (osc.overlap_min_mhz) | at least 15.6 MHz | 145.9 | 38.5 | 288.1 | met |
| range_low_wire2x | at most 4.0 GHz | 2.310 | 1.419 | 3.777 | met |
| range_high_wire2x | at least 5.0 GHz | 7.751 | 5.496 | 10.473 | met |
| band_overlap_wire2x | at least 15.6 MHz | 145.5 | 24.8 | 288.4 | met |
| lock_typical (loop.locked) | 1 | 1 | - | - | met |
| lock (loop.locked) | 1 | 1 | 1 | no figure | pending: at ff the ten transistor periods fail their operating point |
| static_phase_error (loop.spe_ps) | at most 15 ps | 0.106 | 1.759 | no figure | pending (ff) |
| reference_spur (loop.spur_dbc) | at most -32 dBc | -82.0 | -74.8 | no figure | pending (ff) |
| power (loop.power_mw, tt) | at most 20 mW | 1.020 | - | - | met |
| phase_spacing, duty_low, duty_high (ring.*), and their _wire2x | 2.5 ps, 47 %, 53 % | | | | pending: bench ring not built |
| lock_time, relock_time, code_choice, calibration_time, bandwidth_*, phase_margin, jitter (model.*) | | | | | pending: the model is not built |
| model_agreement (loop.step_err_pct) | at most 20 % | | | | pending: the model is not built |
| logic_bench, logic_reset, flow_* | | | | | pending: the logic is not built |

The loop bench (`bench/loop.py`) runs the closed loop at N = 20 (5.0 GHz) in the two runs of the architecture, since
the whole saved_band (775 FinFETs) on transistors takes about 22 to 26 s a simulated ns, over two hours a corner for
the 320 ns that a 100 ps phase error needs to settle: (a) the settling run, transistor bias, pfd, cp and lpf around
an oscillator and divider fitted at that corner from short transistor runs of the ring and divider; (b) ten reference
periods of the whole saved_band on transistors, started in lock. `locked` is 1 only when both runs say so; spe_ps and
spur_dbc come from run (a), power_mw from run (b). Its log in the run folder names the run of each figure.

Block rows of the project (budgets of the architecture) are met at tt, ss and ff except where `signoff/pending`
says otherwise; `doc/review.md` has the tests of the design reviews with their figures and bench times.

![tuning curves at tt](doc/plots/tuning_tt.png) ![lock transient at tt](doc/plots/lock_tt.png)

## Block diagram

```
 ref 250 MHz ──►┌─────┐ up/dn ┌──────┐ vctrl ┌────────┐ vtp/vtn ┌──────────────────────────┐ ck0..ck7 ──► 4 lanes
                │ pfd │──────►│  cp  │──┬───►│ vco_vi │────────►│ ring: 4 x vco_stage       │   (phase_buf, 2 fF each)
          fb ──►└─────┘       └──────┘  │    └────────┘         │ 8 x cap_bank (band[5:0])  │
           ▲      │ upl dnl      ▲ i_cp │ lpf: R1 C1 | C2,      │ 8 x phase_buf, 8 x tap_buf│
           │      ▼              │      │ cal switches to vcal  └──────────────────────────┘
           │   (logic: sequencer, band calibration, lock and      │ tap0          │ tap0, tap4
           │    reference-loss detectors, registers: later)       ▼               ▼
           └────────────────────── divider: 4 x div23 ◄────── ripple: cnt_gate + 4 x tff ──► count to the logic
                                   (N = 16 + p[3:0])
                        bias: beta multiplier, i_cp = alpha vdd / R_b, vcal = vdd / 2 ──► cp, vco_vi, lpf
```

The blocks, their ports and the current convention between them are in `doc/interfaces.md`; each block is one
file in `spice/`, each device with the reason for its size.

## Use

On a fresh machine of this workplace (Debian, with the tools below), from the project's root:

    make          # the main job: the closed loop at the typical corner (bench loop), then its plots
    make test     # the test command: build everything, `signoff run` whole on each configuration in
                  # signoff/, then print signoff/pending

`make tables` builds the gm/ID and delay tables that the blocks are sized from (build/tables/), `make sim-BENCH`
runs one bench at tt through `signoff sim` (`CORNER=ss` for another corner), and `tools/hand CORNER DECK` runs a
deck by hand at a corner.

## Tools

The project needs these tools of the machine, which no package registry carries:

- `signoff`, the tested sign-off command. It is the project's sign-off: it runs every bench at the typical, slow
  and fast corners and holds each figure to the specification's limits (`signoff/saved_band.limits.toml`, locked)
  and the project's own block rows. Only a last line of **SIGNOFF PASS** is signed off. While items stand on
  `signoff/pending`, the last line is SIGNOFF OPEN: not signed off.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG models).

`.ci/run` installs the rest (Debian's make, git and patch where missing; numpy and matplotlib from PyPI) and runs
`make test`.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one block a file: the twelve leaves, and the parents `ring`, `divider`, `ripple`, `saved_band` |
| `bench/` | the benches: plain ngspice decks, and the command bench `loop.py` |
| `tables/` | the decks that generate the gm/ID and delay tables (the tables are built, not committed) |
| `signoff/` | the sign-off configuration, the locked limits, and `pending`, the open items |
| `doc/` | `review.md` (the review table), `failures.md` (design failures), `interfaces.md`, plots |
| `tools/` | `hand`, to run a deck at a corner by hand |
