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

RESULTS_AND_STATUS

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

The blocks, their ports and the current convention between them are in `docs/interfaces.md`; each block is one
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
| `docs/` | `review.md` (the review table), `failures.md` (design failures), `interfaces.md`, plots |
| `tools/` | `hand`, to run a deck at a corner by hand |
