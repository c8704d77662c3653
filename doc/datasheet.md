# saved-band datasheet

Integer-N clock multiplier IP: 250 MHz in, N = 16 to 20, eight phases of 4.0 to 5.0 GHz out to four serial lanes.
ASAP7 LVT FinFETs at 0.7 V, pre-layout, on the kit's predictive models. Status and the runs that its figures name: section 2.

## 1. The IP

saved-band is a charge-pump PLL for a network-switch port. A 250 MHz reference is multiplied by N = 16 to 20; the
eight phases of the 4.0 to 5.0 GHz oscillator, 25 ps apart at 5 GHz, drive four lanes' 2 fF clock inputs each. A
band calibration picks one of 64 bank codes before the loop closes: the oscillator's quarter cycles are counted
over k reference periods, and a binary search over the 6-bit bank keeps the code of least difference, in
6(k+2)+3 reference periods (444 ns at k = 16).

### 1.1 Features

- Tri-state, dead-zone-free pfd with NAND reset, and two identical samplers (upl, dnl) for the detectors (DR1).
- Replica-biased charge pump, Icp 25 / 50 / 75 / 100 uA by register, its dummy node held at vctrl by a servo
  amplifier; Icp = alpha vdd / R_b, so that Icp R1 follows neither R, process nor temperature (DR5).
- Passive filter, R1 15.6 kohm, C1 5.19 pF, C2 0.208 pF at tt; two switches tie vctrl and the R1-C1 node to
  vcal = vdd / 2 during calibration (DR3).
- Four-stage pseudo-differential current-starved ring, a 6-bit switched-capacitor bank on each of its eight nodes,
  latched phase buffers into the lanes; TSPC 2/3 divider chain; quarter-cycle ripple counter; beta-multiplier bias
  with a supply-independent vref.
- The ring's own supply: a low-dropout regulator (vreg) from vref supplies the ring, vco_vi, the tap buffers and the
  phase buffers' first stages, so that the supply's noise reaches the clock through vreg's rejection.
- Controller `sb_ctrl`: start-up sequencer, band calibration (k in a register), lock detector, reference-loss
  detector that keeps the band and relocks without a new search, error flag for a target outside the bank (DR4),
  APB registers.

### 1.2 Block diagram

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

Each analog block is one file in `spice/`; `spice/saved_band.sp` is the top parent. Block ports and the current
convention between blocks: `doc/interfaces.md`. The pump group's block datasheet: `doc/pump.md`.

### 1.3 Operating conditions

The corners of the specification (locked), at which every figure below is given:

| corner | devices | vdd | temperature | ideal R and C | wire load a net (single / doubled) |
|---|---|---|---|---|---|
| tt | TT | 0.700 V | 25 C | x 1.0 | 0.15 / 0.30 fF |
| ss | SS | 0.665 V | 125 C | x 1.2 | 0.18 / 0.36 fF |
| ff | FF | 0.735 V | -40 C | x 0.8 | 0.12 / 0.24 fF |

ASAP7 LVT at 0.665 V is slower hot than cold, so slow is 125 C. Mismatch: a threshold offset of 10 mV sigma on a
one-fin device, over the root of the fin count, drawn where matching matters (bench ring, pfd_cp_mm, the loop's
settling run). Control window: vctrl in [0.20, vdd - 0.20] V.

## 2. Status and the runs of the figures

**Status: not signed off.** The last whole sign-off run (CI run of 2026-12-23 08:38, commit 667ba84), with the ring,
vco_vi, the tap buffers and the phase buffers' first stages on vreg (issue 13), vreg's reference filter charged
before the band search (issue 25) and bench ring reading each mismatch seed at 5.0 GHz (issue 26), ends SIGNOFF
OPEN: 149 of 153 spec items pass, and the four planted faults are caught by signoff's own reruns (4 of 4). Every
row of the specification that has a bench is met at tt, ss and ff, the jitter at ss and the logic's layout rows
(flow_violations, flow_setup_slack, flow_hold_slack) included; the project's row vco_supply (supply sensitivity) is
met at every corner. Open (section 12): four of the project's block rows (the oscillator's least gain over the span
at ss and over the window at ff, the loop's least gain over the span at ss, vreg's power at ff), two pfd margins
with doubled wires, block rows at the crossings of the corners, vreg's noise and line against their design targets,
the mm deck's ranking of the loop's seeds, bench cal's cost, bench flow's time against its 8-minute share, and the
CI budget. The figures of this datasheet name the run that made them.

How to read the figures. Each figure names its run:

| run | what it is |
|---|---|
| CI run of 2026-12-23 08:38 | `.ci/run` with an empty HOME on a clean clone of commit 667ba84 (bench ring reading each seed at 5.0 GHz; no circuit changed since a143bc8): `signoff run` whole at tt, ss, ff, ending SIGNOFF OPEN (spec 149 of 153 items passed, 4609 s; faults 4 of 4 caught, 839 s); 92.2 minutes wall on 8 cores, 603.6 core-minutes (user 36035.3 + sys 181.0 s), of which `make test` 5530 s; split by bench with `tools/cpu_by_bench.py` (section 12). Every row outside bench ring reads as in the CI run of 2026-12-22 21:50, whose name the figures below keep; section 6.7 quotes this run |
| CI run of 2026-12-22 21:50 | `.ci/run` with an empty HOME on a clean clone of commit a143bc8: `signoff run` whole at tt, ss, ff, ending SIGNOFF OPEN (spec 149 of 153 items passed, 3864 s; faults 4 of 4 caught, 893 s); 80.5 minutes wall on 8 cores, 507.5 core-minutes (user 30288.4 + sys 163.8 s), of which `make test` 4826 s. Its core-minutes were not split by bench (`tools/cpu_by_bench.py` did not watch it). Its figures are quoted as `tools/results.py` prints its rows, and where no row holds a figure, as its bench run folders' logs print it |
| CI run of 2026-12-22 05:36 | `.ci/run` with an empty HOME on a clean clone of commit 60eaacc, the first whole run with the ring on vreg, before vreg's reference filter of issue 25: ending SIGNOFF OPEN (spec 147 of 152 items passed, faults 4 of 4 caught); 84.6 minutes wall on 8 cores, 498.2 core-minutes (user 495.6 + sys 2.6 minutes, `/usr/bin/time`), of which `make test` 5071 s; the CI run of 2026-12-22 04:01 (its fault stage) shared the machine for its first 9 minutes and one helper's simulations of vreg (at most 2 cores) for its first 35. Section 7's plots and section 12 (the CI budget) quote it by name |
| CI run of 2026-12-21 21:39 | `.ci/run` with an empty HOME on a clean clone of commit 483c0a0, the ring on vdd: 54.2 minutes wall, 350.9 core-minutes (other work on the machine at about 2 cores for 35 of its minutes). Section 12 quotes its flow figures |
| CI run of 2026-12-21 16:18 | `.ci/run` with an empty HOME on a clean clone of commit 1313e7c: `signoff run` whole at tt, ss, ff, ending SIGNOFF OPEN (spec 140 of 143 items passed, faults 4 of 4 caught); 65.5 minutes wall on 8 cores, 418.1 core-minutes, of which `make test` 3928 s; the ring on vdd. Sections 6.6 and 12 quote it by name |
| CI run of 2026-12-21 01:16 | `.ci/run` with an empty HOME on a clean clone of commit 89f708e: `signoff run` whole at tt, ss, ff, ending SIGNOFF OPEN (spec 128 of 131 items passed, faults 4 of 4 caught); 53.7 minutes wall on 8 cores, 333.8 core-minutes (user 330.75 + sys 3.03 minutes, `/usr/bin/time`), of which `make test` 3219 s. Sections 6.2, 6.9, 6.10 and 8 quote its figures with the ring on vdd by name |
| `bench@corner, signoff sim, DATE` | one bench at one corner through `signoff sim signoff/saved_band.toml BENCH --corner C` |
| `make cal-CORNER` | bench cal (the calibration on transistors), a make target, not a CI bench |
| by hand | a deck through `tools/hand` or the bench's code on a corner's header, with its date |

The column "from" says whether a figure comes from the **schematic** (ngspice on the blocks' transistors) or the
**model** (the C++17 loop model around the Verilated controller, on parameters that bench model measured on the
transistors at the same corner). Limits marked "spec" are the specification's locked rows
(`signoff/saved_band.limits.toml`); "project" rows are the architecture's block budgets in the other
`signoff/saved_band.*.toml` files. DRn, R2-n and R3-n name findings of the design review (`doc/design_review.rst`).

## 3. Pins

### 3.1 Analog top level (`spice/saved_band.sp`)

The subcircuit's ports, in order. "Domain" is the clock that moves the pin; controls from `sb_ctrl` change on
ref_clk unless stated.

| pin | direction | domain | function |
|---|---|---|---|
| ref | in | reference, 250 MHz | reference clock into the pfd (also sb_ctrl's ref_clk) |
| pd | in | ref_clk | power-down: 1 turns every bias current off, stops the ring and pulls vreg to vss |
| cal | in | ref_clk | 1 ties vctrl and the R1-C1 node to vcal (calibration, settling, power-down, cal_err) |
| cp_en | in | ref_clk; forced 0 by ref_lost without a clock | pump on; 0 steers both sources to the dummy node |
| pfd_rst | in | ref_clk (released on a falling edge); forced 1 by ref_lost | 1 holds up and dn low |
| div_rst | in | ref_clk | 1 holds the divider (fb high); the first period after the release is N |
| cnt_en | in | ref_clk | counting window of a calibration trial, k reference periods; sampled on all four taps |
| cnt_clr | in | ref_clk | 1 clears the ripple counter |
| isel0, isel1 | in | ref_clk, static (ICP register) | Icp = 25 uA x (1 + 2 isel1 + isel0) |
| b0 .. b5 | in | ref_clk (band[5:0]) | bank code: bi = 1 adds the capacitor of weight 2^i on every ring node; f falls as the code rises |
| p0 .. p3 | in | ref_clk, still while the divider runs | divide ratio N = 16 + p |
| ck0 .. ck7 | out | oscillator, 4.0 to 5.0 GHz | the eight phases, ckK at K x 45 degrees, each through a phase_buf into four lanes' 2 fF |
| fb | out | fb, f_osc / N | divider output; pfd input and sb_ctrl's fb_clk |
| up, dn | out | ref, fb | the pfd's outputs (they drive the pump inside) |
| upl, dnl | out | ref, fb | up sampled at ref + t_ld, dn sampled at fb + t_ld: levels for the period |
| qa, qb, qf, q0 .. q3 | out | oscillator; still once the gate has stopped | the ripple counter's bits, read by sb_ctrl as cnt_bits |
| cnt_clk | out | cnt: a period of 16 oscillator cycles while counting | the ripple's wrap: q3 inverted, rising as the count wraps 15 -> 0; sb_ctrl's cnt_clk |
| vctrl | out, analog | analog | the filter's control voltage |
| vdd, vss | supply | | 0.7 V +-5 %, ground |

### 3.2 Control logic (`rtl/sb_ctrl.sv`)

The controller's ports, with the reset value of each output:

| port | direction | width | domain | reset | function |
|---|---|---|---|---|---|
| rst_n | in | 1 | asynchronous | | reset, active low; each domain releases through its own rule (3.4) |
| ref_clk | in | 1 | ref | | reference, 250 MHz |
| fb_clk | in | 1 | fb | | divider output |
| cnt_clk | in | 1 | cnt | | ripple wrap |
| upl | in | 1 | ref | | taken on ref_clk's falling edge |
| dnl | in | 1 | fb | | taken on fb_clk's falling edge (reference loss); through a two-flop synchroniser on ref_clk (lock) |
| cnt_bits | in | 7 | cnt, still when read | | {q3, q2, q1, q0, qa, qb, qf}, read after the gate has stopped |
| psel, penable, pwrite, paddr, pwdata | in | 1, 1, 1, 3, 8 | ref | | APB: select, enable, write, register address, write data |
| prdata | out | 8 | ref | register at paddr | read data, a mux of the registers by paddr |
| pready | out | 1 | | 1 | always 1: no wait states |
| band | out | 6 | ref | 32 | bank code in use: the trial code during calibration, then the chosen or forced code |
| p | out | 4 | ref | 4 | N - 16, taken through SETTLE, fixed at the calibration's start |
| isel | out | 2 | ref | 01 | pump current (ICP) |
| pd | out | 1 | ref | 1 | power-down, 1 until CTRL.enable |
| cal | out | 1 | ref | 1 | loop tied to vcal |
| cp_en | out | 1 | ref; forced 0 by ref_lost | 0 | pump on from the close |
| pfd_rst | out | 1 | ref; forced 1 by ref_lost | 1 | pfd held; released on the falling edge after the divider's release |
| div_rst | out | 1 | ref | 1 | divider held |
| cnt_en | out | 1 | ref | 0 | counting window, exactly k periods a trial |
| cnt_clr | out | 1 | ref | 1 | ripple clear: high in each trial's apply period and whenever no trial runs |
| lock | out | 1 | ref; forced 0 by ref_lost | 0 | locked |
| cal_done | out | 1 | ref | 0 | the last calibration ended with a code in use |
| cal_err | out | 1 | ref | 0 | the last calibration ended at R = 0 or 63 (DR4) |
| ref_lost | out | 1 | fb | 0 | reference lost, until the sequencer has taken the hold over |

### 3.3 Connection of the two

How the controller and the analog top level are joined:

| sb_ctrl | saved_band |
|---|---|
| ref_clk, fb_clk, cnt_clk | ref, fb, cnt_clk |
| upl, dnl | upl, dnl |
| cnt_bits[6:0] | q3, q2, q1, q0, qa, qb, qf |
| band[5:0], p[3:0], isel[1:0] | b5 .. b0, p3 .. p0, isel1 isel0 |
| pd, cal, cp_en, pfd_rst, div_rst, cnt_en, cnt_clr | the pins of the same names |

### 3.4 Clock domains and resets

Three domains: ref (ref_clk, reset through a synchroniser, released two ref_clk edges after rst_n rises), fb
(fb_clk, reset by rst_n and div_rst) and cnt (cnt_clk, reset by rst_n and cnt_clr); the fb and cnt domains leave
reset only while their clocks are stopped. Every crossing goes through a two-flop synchroniser, a Gray count or a
word held still for the period it is read in (`doc/interfaces.md`, Clock domains and resets, Crossings).

## 4. Registers

APB on ref_clk, 8-bit data, 3-bit address, no wait states (pready = 1). A write is taken at the ref_clk rising edge
with psel, penable and pwrite high; reads are a mux of the registers by paddr. A write out of range, to a
read-only address or to address 7 is refused: the register keeps its value and STATUS.bad_write is set. Access:
RW read-write, RO read-only, WO write-only (reads 0), W1C write 1 to clear. Checked against `rtl/sb_regs.sv`.

| addr | name | reset | field | bits | access | meaning |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0x08 | enable | 0 | RW | 1: power up, settle, calibrate, close; 0: back to power-down at the next edge |
| | | | recal | 1 | WO | write 1: a new calibration (also out of cal_err) |
| | | | force_band | 2 | RW | no calibration: BAND's written code is used |
| | | | auto_recal | 3 | RW, reset 1 | a new calibration when the wait for lock lasts 2 us |
| | | | (reserved) | 7:4 | | reads 0; a non-zero write is refused |
| 1 | N | 0x14 | N | 4:0 | RW | 16 .. 20 (reset 20), other values refused; taken through SETTLE, fixed at the calibration's start; an accepted write while enabled starts a new calibration |
| 2 | K | 0x10 | k | 4:0 | RW | 1 .. 31 reference periods a trial window (reset 16); 0 and 32 .. 255 refused; taken through SETTLE |
| 3 | BAND | 0x20 (read) | code | 5:0 | write: forced code; read: code in use | write 0 .. 63 (bits 7:6 zero) for force_band; a read returns the band output (32 from reset) |
| 4 | ICP | 0x01 | isel | 1:0 | RW | pump current 25 / 50 / 75 / 100 uA nominal; bits 7:2 non-zero refused |
| 5 | STATUS | 0x00 | lock | 0 | RO | locked and no reference loss |
| | | | cal_done | 1 | RO | the last calibration ended with a code in use |
| | | | cal_err | 2 | RO | the last calibration ended at R = 0 or 63 |
| | | | ref_lost | 3 | RO | ref_lost synchronised to ref_clk |
| | | | lol_sticky | 4 | W1C | lock was lost (loss of lock or reference loss); a clear in the period that sets it is ignored |
| | | | bad_write | 5 | W1C | a write was refused |
| | | | | 7:6 | | read 0; every write to STATUS is accepted |
| 6 | LEASTDIFF | 0xFF | | 7:0 | RO | least abs(count - 4 N k) of the last calibration, in quarter cycles, saturating at 255 |
| 7 | | 0x00 | | | | absent: reads 0, a write is refused |

The ICP settings measured at tt (bench cp, CI run of 2026-12-22 21:50, schematic): 25.4015 / 50.7946 / 76.1901 /
101.585 uA at isel 00 / 01 / 10 / 11.

## 5. Modes

The sequencer (`sb_seq`) runs on ref_clk. Its states and the outputs it drives, in reference periods:

| state | periods | pd | cal | cp_en | pfd_rst | div_rst | leaves for |
|---|---|---|---|---|---|---|---|
| OFF | until CTRL.enable | 1 | 1 | 0 | 1 | 1 | SETTLE |
| SETTLE | 100: bias, vreg's filter, ring and vcal settle (DR3, R4-10); N and K taken each period | 0 | 1 | 0 | 1 | 1 | CAL, or CLOSE with force_band |
| CAL | 6(k+2)+3: 111 at k = 16, 444 ns | 0 | 1 | 0 | 1 | 1 | CLOSE, or ERR when R = 0 or 63 |
| CLOSE | 1: divider released on its rising edge, pfd on the falling edge after it | 0 | 0 | 1 | 1 -> 0 | 0 | WAIT |
| WAIT | until lock; after 500 (2 us) SETTLE when auto_recal | 0 | 0 | 1 | 0 | 0 | LOCKED, SETTLE, HOLD |
| LOCKED | while the detector holds lock | 0 | 0 | 1 | 0 | 0 | WAIT (loss of lock), HOLD (ref_lost) |
| HOLD | until the reference's toggle has changed four times in the fb domain | 0 | 0 | 0 | 1 | 0 | ACK |
| ACK | until ref_lost and back have fallen | 0 | 0 | 0 | 1 | 0 | REALIGN |
| REALIGN | 1: divider reset | 0 | 0 | 0 | 1 | 1 | CLOSE, no new search |
| ERR | until CTRL.recal or a new N (DR4) | 0 | 1 | 0 | 1 | 1 | SETTLE |

From every state CTRL.enable = 0 leads to OFF at the next edge. CTRL.recal or an accepted N write leads to SETTLE
from SETTLE, CAL, WAIT, LOCKED and ERR; in CLOSE, HOLD, ACK and REALIGN it waits and acts in WAIT.

### 5.1 Power-down

CTRL.enable = 0 (the reset state): pd = 1, cal = 1, pump off, pfd and divider held, cnt_clr = 1; cal_done and
cal_err cleared. pd stops the ring (vtp to vreg, vtn to vss, keepers pull the stage outputs up to vreg, so every
lane's clock rests high), pulls vreg to vss and turns every bias current off; vcal is left to the filter's own
state. vco_vi makes pdb, pd inverted at vreg's level: it turns the keepers off and closes the phase buffers' latch
footers while the ring runs, and in power-down opens the footers, so no path from vdd remains while vreg
discharges.

| figure | tt | ss | ff | limit | from (run) |
|---|---|---|---|---|---|
| supply current of bias, vreg, vco_vi and ring, last 1 ns of 3 ns with pd = 1 (vreg pulled to vss) | 2.177 | 5.807 | 2.626 uA | <= 10 uA (project) | osc_supply, schematic (CI run of 2026-12-22 21:50; the ns before it 3.991 / 10.512 / 2.881 uA) |
| edges on the eight lanes' clocks in the last 2 ns of power-down | 0 | 0 | 0 | 0 (project) | osc_supply, schematic (the same run) |
| vreg's own supply current with pd = 1 (the pass device's leakage into the pull-down) | 0.164936 | 4.07648 | 0.0442352 uA | <= 5 uA (project) | vreg, schematic (CI run of 2026-12-22 21:50) |
| bias current with pd = 1 (leakage) | 9.47424 | 164.545 | 4.91909 nA | <= 1000 nA (project) | bias, schematic (CI run of 2026-12-22 21:50) |
| bias start-up from pd falling, first / second time | 9.6173 / 9.6173 | 9.7484 / 9.7484 | 9.1556 / 9.1554 ns | <= 50 ns (project) | bias, schematic (CI run of 2026-12-22 21:50) |
| bias start-up from a 0 V supply ramp (10 ns) | 15.43 | 16.39 | 15.11 ns | <= 50 ns (project) | bias, schematic (CI run of 2026-12-22 21:50) |

### 5.2 Calibration

The outputs from the write of CTRL.enable = 1, in ref_clk periods after it, at k = 16 (`sb_seq`, `sb_cal`):

| period | state | outputs |
|---|---|---|
| 1 | SETTLE | pd falls; cal, div_rst, pfd_rst stay 1; cal_done, cal_err cleared |
| 101 | CAL | band steps through the trial codes from 32; cnt_clr falls and cnt_en is high for k periods in each trial |
| 212 | CLOSE | cal falls, cp_en rises, div_rst falls (divider released); band holds the chosen code; cal_done rises |
| 212.5 | CLOSE | pfd_rst falls on the falling edge after the divider's release |
| 213 | WAIT | the lock detector counts; the 2 us timer runs |
| 32 quiet periods later | LOCKED | lock rises, STATUS.lock with it |

The pump is on 212 periods (848 ns) after the write. The 100 settling periods (400 ns) cover vreg's restart:
its reference filter is charged within a one-shot of up to 360 ns (ss), so that the search measures the ring at
the supply the loop runs it on (section 8, vreg). The calibration (`sb_cal`) tries each bit from b5 down, one
apply period, k counting periods and one read period a bit (section 10).

The count is in quarter cycles of the oscillator: n = 4 (16 c + q) + 2 qa + d, c the wraps counted on cnt_clk, q
the ripple's four bits, d = 0, +1 or -1 from qa, qb and qf. A bit is kept when n > 4 N k (f too high: more
capacitance). The least-difference register keeps the trial code of least abs(n - 4 N k), a tie going to the higher
code, and that code is loaded. With a monotonic bank both neighbours of the search's result R are among the
trials. Resolution f_ref / k: 15.6 MHz at k = 16. The calibration's duration for other k is 6(k+2)+3 periods
(section 10).

A reference stop during a window is caught: a wraps counter that saturates or a watchdog on cnt_clk voids the
window and the search starts again; a spoilt result (least difference above 4 N k / 32 + 2, or a step between R
and R + 1 larger than the bank allows) searches again, at most twice (`doc/interfaces.md`, Calibration). Bench logic
(logic@tt, 2026-12-20, as `doc/design_review.rst` records it under R2-2): 54 stop cases of 3 to 250 ns, held high
and low, end on the right code and lock.

### 5.3 Lock

The lock detector (`sb_lockdet`) reads late = upl or dnl each reference period. It counts only in WAIT and LOCKED
and is cleared while pfd_rst or cal is high or a reference loss is seen (DR1).

| event | rule |
|---|---|
| lock rises | 32 periods in a row with late low |
| lock falls | 4 periods in a row with late high: lock falls 5 periods after the first late up sample, up to 2 more when dn is late first |
| after a loss of lock | LOCKED -> WAIT, STATUS.lol_sticky set; the 2 us timer restarts |

Lock time from reset, calibration included: 1114 / 1194 / 1074 ns at tt / ss / ff (model, CI run of 2026-12-22
21:50; section 6.4).

### 5.4 Reference loss (DR2)

`sb_refloss` runs on fb_clk, so it works while the reference is stopped.

| step | what happens |
|---|---|
| detect, in LOCKED | dnl high at two fb edges in a row |
| detect, in WAIT | the reference's 3-bit Gray count of periods, synchronised to fb_clk, the same at three fb edges in a row: found 22 to 26 ns after the missing edge (bench logic, logic@tt, 2026-12-20) |
| at once, with no clock | ref_lost = 1: cp_en = 0, pfd_rst = 1, lock = 0; the divider keeps running and the band is kept |
| reference back | its toggle, synchronised to fb_clk, changes four times: back rises |
| sequencer | HOLD (pump off, pfd held), ACK (handshake clears ref_lost and back), REALIGN (divider held one period), CLOSE as at start-up; the 2 us timer restarts in WAIT; no new search |

Relock after a 1 us loss, from the first returning edge: 324 / 340 / 300 ns at tt / ss / ff (model, CI run of
2026-12-22 21:50; limit 600 ns, spec).

### 5.5 Forced band

CTRL.force_band = 1: SETTLE goes straight to CLOSE with BAND's written code, loaded while no search runs; no
calibration. cal_done is not set by a forced close.

### 5.6 Automatic recalibration

With CTRL.auto_recal = 1 (reset value), a wait for lock that lasts 500 periods (2 us) starts a new calibration
(WAIT -> SETTLE). The timer starts at every entry to WAIT, the first included (R2-2). It is the last guard, for a
band that does not lock for any other reason.

### 5.7 Calibration error (DR4)

A search result R = 0 or 63 (the target outside the bank) ends the calibration in ERR: cal_err = 1, cal stays 1,
the pump off, pfd and divider held, lock 0, and no automatic recalibration. CTRL.recal or a new N leaves it. Bench
logic (logic@tt, 2026-12-20): a band table shifted past each end gives cal_err, pump off, no lock and no
recalibration for 10 us, left by CTRL.recal and by a new N.

## 6. Electrical characteristics

Figures at tt, ss and ff. Unless a row or a table names another run, every figure is from the CI run of
2026-12-22 21:50, with the ring, vco_vi, the tap buffers and the phase buffers' first stages on vreg.

### 6.1 Frequency range and bands (bench osc)

The ring with vco_vi, vreg, the real bias and the banks in one transient, every code at vcal and at the window's
ends; the ring, vco_vi, the tap buffers and the phase buffers' first stages on vreg (issue 13). Run: benches osc and
osc_settle in the CI run of 2026-12-22 21:50.

| figure | tt | ss | ff | unit | limit | from |
|---|---|---|---|---|---|---|
| f(63, vcal): range bottom | 2.3451 | 1.5565 | 3.6688 | GHz | <= 4.0 (spec) | schematic |
| f(1, vcal): range top | 7.6324 | 5.8612 | 9.9082 | GHz | >= 5.0 (spec) | schematic |
| least overlap of adjacent bands 1 .. 62 | 217.1 | 110.6 | 399.9 | MHz | >= 15.6 (spec) | schematic |
| 3969 MHz - f(63, vcal) | 1623.9 | 2412.5 | 300.2 | MHz | >= 0 (project, DR8) | schematic |
| f(1, vcal) - 5031 MHz | 2601.4 | 830.2 | 4877.2 | MHz | >= 0 (project, DR8) | schematic |
| least fall of f(vcal) from a code to the next | 23.42 | 17.82 | 29.79 | MHz | >= 0 (project) | schematic |
| least band headroom spare | 101.1 | 59.7 | 136.8 | MHz | >= 30 (project, R3-1) | schematic |
| f's departure after a code step of the search (bench osc_settle, steps at 40 and 60 ns) | 0.147 | 0.386 | 0.132 | MHz | <= 2.4 (project, R3-8) | schematic |

With every wire load doubled (the same run, `wirex = 2`):

| figure | tt | ss | ff | unit | limit | from |
|---|---|---|---|---|---|---|
| f(63, vcal) | 2.3283 | 1.5444 | 3.6447 | GHz | <= 4.0 (spec) | schematic |
| f(1, vcal) | 6.8597 | 5.1426 | 9.138 | GHz | >= 5.0 (spec) | schematic |
| least overlap | 216.9 | 107.4 | 399.5 | MHz | >= 15.6 (spec) | schematic |
| 3969 MHz - f(63, vcal) | 1640.7 | 2424.6 | 324.3 | MHz | >= 0 (project) | schematic |
| f(1, vcal) - 5031 MHz | 1828.7 | 111.6 | 4107.0 | MHz | >= 0 (project) | schematic |
| least fall a code | 21.66 | 15.06 | 31.36 | MHz | >= 0 (project) | schematic |
| least band headroom spare | 79.7 | 31.9 | 131.8 | MHz | >= 30 (project) | schematic |

### 6.2 Oscillator gain (bench osc)

Kv is given as Kv / f (per volt), the form in which the loop's gain Icp R1 Kv / f is held; Kv = (Kv / f) x f.
The same run as 6.1; on vdd (CI run of 2026-12-21 01:16) the figures were 0.3783 at tt and vcal, 0.3403 /
0.2772 / 0.3657 and 0.4137 / 0.3927 / 0.4073 over the span, 0.2453 / 0.2415 / 0.248 over the window.

| figure | tt | ss | ff | unit | limit | from |
|---|---|---|---|---|---|---|
| Kv/f at vcal, band nearest 4.5 GHz (band 20) | 0.3397 | - | - | 1/V | 0.33 .. 0.40 at tt (project, R3-10) | schematic |
| least Kv/f over the span of lock points | 0.292 | **0.2547** | 0.3184 | 1/V | >= 0.288 (project, R3-2): missed at ss | schematic |
| greatest Kv/f over the span | 0.383 | 0.3606 | 0.3794 | 1/V | <= 0.432 (project) | schematic |
| least Kv/f over the whole window | 0.1819 | 0.2055 | **0.168** | 1/V | >= 0.18 (project): missed at ff | schematic |
| supply current of bias, vreg, vco_vi and ring at vcal, band nearest 5.0 GHz (band 16 / 5 / 37) | 1467.3 | 1342.3 | 1775.5 | uA | none | schematic |

The span of lock points is each band from its lower to its upper decision point, +- 7.8 MHz; "-" is a figure the
bench does not make at that corner.

### 6.3 Loop dynamics (bench model)

Open-loop unity-gain frequency and the phase margin there, the reference-sampling delay exp(-s T/2) included, at
each N's lock point of the chosen codes (N = 16 to 20), and over the whole span of lock points:

| figure | tt | ss | ff | unit | limit | from |
|---|---|---|---|---|---|---|
| bandwidth, least over N = 16 .. 20 | 8.992 | 7.901 | 10.5 | MHz | >= 7 (spec) | model |
| bandwidth, greatest | 10.53 | 10.61 | 10.7 | MHz | <= 13 (spec) | model |
| phase margin, least | 60.19 | 58.37 | 58.64 | deg | >= 50 (spec) | model |
| bandwidth over the span, least / greatest | 8.504 / 11.38 | 7.323 / 11.32 | 9.806 / 11.77 | MHz | 7 .. 13 (project, R3-2) | model |
| phase margin over the span, least | 59.44 | 57.27 | 58.5 | deg | >= 50 (project) | model |
| Icp R1 Kv/f over the span, least | 0.2196 | **0.1922** | 0.2465 | | >= 0.2067 (project, R3-2): missed at ss | model |
| Icp R1 Kv/f over the span, greatest | 0.3002 | 0.3083 | 0.301 | | <= 0.3100 (project) | model |
| closed-loop -3 dB bandwidth, least / greatest (1) | 14.809 / 18.085 | 13.094 / 18.929 | 17.382 / 17.788 | MHz | none | model |

(1) |L/(1 + L)| = 1/sqrt(2) at the same lock points, from the model's log, not a row: bench model's run of the loop
model (its log `sbmodel.log` in the run folder spec/model/CORNER/, one line "lock point N ... closed-loop -3 dB ...
MHz" a lock point) in the CI run of 2026-12-22 21:50. Least / greatest at N = 20 / 18 (tt), 16 / 19 (ss), 19 / 20
(ff).

### 6.4 Calibration, lock and relock times (bench model)

Worst over N = 16 to 20 and the oscillator's start phases, k = 16, from cold (every capacitor at 0 V):

| figure | tt | ss | ff | unit | limit | from |
|---|---|---|---|---|---|---|
| lock time, calibration included | 1114 | 1194 | 1074 | ns | <= 1500 (spec) | model |
| relock time after a 1 us reference loss | 324 | 340 | 300 | ns | <= 600 (spec) | model |
| calibration time, k = 16 | 444 | 444 | 444 | ns | <= 444 (spec) | model |
| chosen code's error beyond the nearest code's | 0 | 9.214 | 0 | MHz | <= 15.6 (spec) | model |
| code chosen on transistors, N = 20, k = 2 (bench cal, `make cal-CORNER`, 2026-12-20) | 19 | 7 | 43 | | the model's code (project) | schematic, logic cosimulated |

Lock time is the later of the lock flag's last rise and the moment after which every fb edge stays within 20 ps
of its reference edge; relock is the same from the first returning edge.

### 6.5 Transistor loop (bench loop)

The closed loop at N = 20 (5.0 GHz) by two runs: (a) the settling runs, transistor bias, pfd, cp and lpf around an
oscillator and divider fitted at that corner: a step run with no mismatch from a 100 ps step (120 periods; the step
comparison, t50, t10 and the loop's crossing), and three seed runs with the pfd's and pump's mismatch drawn at the
three seeds of the largest offset of 16 short pfd and cp runs, each started at its settled error (30 periods; the
static phase error, the worst of the three); (b) ten reference periods of the whole saved_band on transistors,
started in lock from 0 V. Every run (a) takes gear at a 5 ps largest step, chosen by convergence against 2.5 ps
(`doc/convergence.md`), and counts as settled when its last two 10-period means agree within 0.2 ps. The ring runs
(cal, fit, run (b)) take a 3 ps largest step at tt and ss, 2 ps at ff.

| figure | tt | ss | ff | unit | limit | from |
|---|---|---|---|---|---|---|
| locked (both runs) | 1 | 1 | 1 | | 1 (spec) | schematic, runs (a) and (b) |
| static phase error, untrimmed (worst of three seed runs: seed 10 at tt and ss, seed 6 at ff) | 1.141 | 1.859 | 1.035 | ps | <= 15 (spec) | schematic, run (a), seed runs |
| largest drift of a seed run (its last two 10-period means) | 0.041 | 0.054 | 0.117 | ps | < 0.2 to count as settled | schematic, run (a), seed runs |
| settled error of the step run, no mismatch (its drift 0.024 / 0.107 / 0.000 ps) | -0.818 | -1.770 | -0.361 | ps | | schematic, run (a), step run |
| reference spur (worst of the four runs) | -79.18 | -78.56 | -79.3 | dBc | <= -32 (spec; stretch -35) | schematic, run (a) |
| model agreement on the step response, from the same initial deviation | 2.22 | 1.74 | 4.86 | % | <= 20 (spec) | step run against the model |
| time to 50% / 10% of the initial deviation, model against the step run, in % of the shorter time | 4.51 / 3.74 | 2.91 / 1.19 | 8.61 / 10.67 | % | <= 20 (project, R4-3, R5-1) | step run against the model |
| open-loop crossing: the model's at the step run's lock point / the transistor loop's (the model's x t50_model / t50_tran) | 9.068 / 8.677 | 8.866 / 8.615 | 10.712 / 9.863 | MHz | 7 .. 13 (project, R5-1: the second) | step run and the model |
| power at 5 GHz | 1.109 | 0.894 | 1.439 | mW | <= 20 at tt (spec; the row at tt only) | schematic, run (b) |

### 6.6 Random jitter (bench model, an estimate)

Integrated from 10 kHz to 100 MHz at N = 20, 5.0 GHz; the method is in section 11. With the ring on vreg (issue
13), jitter holds vreg's own noise (its amplifier, pass device and divider, and the bias's vref), reaching the clock
through the ring's supply sensitivity K_s; the **supply line** is apart from it: the rms jitter for 1 mV rms of white
vdd noise from 10 kHz to 100 MHz, through vreg's rejection vreg / vdd and K_s (with the small direct path K_d that
passes vreg by), shaped by the loop. It scales with the supply's noise. Bench model runs the jitter budget at ss
only, the rows' corner: ss is the CI run of 2026-12-22 21:50. tt and ff are not made by that run: they are bench
model's budget with vreg's first cut (50 nV/rtHz at 1 MHz, before the error amplifier's tripled current), `make
jitter-budget`, 2026-12-21 20:56 and 21:02, commit 57dac5c (`doc/jitter.md`).

| figure | tt (vreg's first cut) | ss | ff (vreg's first cut) | unit | limit | from |
|---|---|---|---|---|---|---|
| jitter, rms (vreg's own noise in it) | 8.556 | 3.865 | 6.859 | ps | <= 4 at ss (spec): met; stretch 3: missed | model (ISF and .noise) |
| of it: ring devices, through the ISF | 1.788 | 2.244 | 1.341 | ps | | model |
| of it: vreg's own noise | 8.270 | 2.748 | 6.646 | ps | | model |
| of it: vco_vi | 1.141 | 1.362 | 0.956 | ps | | model |
| of it: charge pump (an overestimate) | 0.416 | 0.5473 | 0.292 | ps | | model |
| of it: R1 | 0.334 | 0.4241 | 0.270 | ps | | model |
| of it: bias | 0.162 | 0.1269 | 0.061 | ps | | model |
| total L(1 MHz) / L(10 MHz) | | -96.1 / -94.6 | | dBc/Hz | | model |
| supply line, per mV rms of white vdd noise (not in the jitter) | 0.430 | 0.4483 | 0.262 | ps per mV rms | <= 1.5 at ss (project): met | model (K_s, vreg / vdd, K_d) |
| K_s = df / dvreg at the N = 20 lock point, over f | 2.746 | 2.1675 | 3.022 | /V | | supply run |
| K_d, vdd to f with vreg held, over f | | 0.0243 | | /V | | supply run |
| vreg / vdd at 1, 10, 30, 100 MHz, the ring's load | -34.8, -34.8, -34.7, -34.4 | -24.94, -31.51, -34.45, -40.20 | -39.4, -39.4, -39.4, -39.0 | dB | | ac |
| vreg's output noise at 1 MHz, its own devices (bias's vref at ss: 2.06) | 39.2 | 22.88 | 30.5 | nV/rtHz | | .noise |

At ss vreg's own noise is 50.5 % of the variance and the ring's devices 33.7 % (bench model's `sbmodel_jitter.log`,
CI run of 2026-12-22 21:50); with vreg's first cut vreg's noise was 89 to 94 % of it and the jitter 8.2 to 8.6 ps
(`doc/failures.md`, Regulator). With the ring on vdd the jitter was 1.823 / 2.497 / 1.382 ps at tt / ss / ff (ss:
CI run of 2026-12-21 16:18; tt: `make jitter-budget CORNER=tt`, 2026-12-21 07:54; ff: bench model of 2026-12-20
20:01), of it at ss ring 1.992, vco_vi 1.333, pump 0.519, R1 0.425, bias 0.207 ps.

### 6.7 Phases and duty (benches ring and duty)

Bench ring: the ring with vco_vi, vreg and the bias, each phase loaded by four lanes' 2 fF, seeds 1 to 48 (1 to 16
with doubled wires), each seed read at 5.0 GHz (within 10 MHz), at the code and vctrl that give that seed 5.0 GHz
as the locked loop would; mean +- 3 sigma over the seeds, untrimmed. 48 seeds leave about 0.2 points of sampling
error on the duty's mean + 3 sigma. The duty follows vdd - vreg (each phase buffer's output stage is on vdd,
driven 0..vreg). Bench duty: the ring near 5 GHz at vcal, without mismatch.
Each phase buffer is a first stage on vreg and an output stage on vdd with a latch (`spice/phase_buf.sp`). Figures:
the CI run of 2026-12-23 08:38 (bench duty's and ring_start's read as in the run of 2026-12-22 21:50). Convergence:
at half the largest step (1.5 ps, tt; signoff sim ring on a copy of the bench with that step, 2026-12-23 12:21) the
rows read 2.038 ps and 48.977 / 52.418 %, with doubled wires 2.034 ps and 48.856 / 51.980 %: within 0.004 ps and
0.031 points of the 3 ps run, against about 0.2 points of sampling error.

| figure | tt | ss | ff | unit | limit | from |
|---|---|---|---|---|---|---|
| phase spacing error, 3 sigma, 48 seeds | 2.034 | 2.085 | 1.966 | ps | <= 2.5 (spec) | schematic |
| duty, lowest / highest, 3 sigma, 48 seeds | 48.946 / 52.395 | 48.303 / 52.352 | 49.180 / 52.022 | % | 47 .. 53 (spec) | schematic |
| phase spacing error, doubled wires, 16 seeds | 2.032 | 2.168 | 1.908 | ps | <= 2.5 (spec) | schematic |
| duty, doubled wires, 16 seeds | 48.828 / 51.955 | 47.984 / 51.900 | 49.110 / 51.669 | % | 47 .. 53 (spec) | schematic |
| seeds' f at the nominal code and vctrl, least / greatest | 4.582 / 5.556 | 4.707 / 5.441 | 4.519 / 5.638 | GHz | (none) | schematic |
| seeds' codes of 5.0 GHz / vctrl there | 12 .. 20 / 0.308 .. 0.387 | 3 .. 7 / 0.274 .. 0.389 | 30 .. 46 / 0.344 .. 0.387 | / V | (none) | schematic |
| duty without mismatch, lowest / highest (bench duty; on vdd 50.13 / 49.94 / 50.18) | 50.6274 / 50.6293 | 50.3134 / 50.3152 | 50.5597 / 50.5604 | % | 49 .. 51 (project, R3-4) | schematic |
| the ring's start: cases that oscillate, of 12 / least swing of ck0, share of vdd | 12 / 1.00947 | 12 / 0.999763 | 12 / 1.01346 | | 12 / >= 0.8 (project) | schematic, bench ring_start |

### 6.8 Charge pump and phase detector (benches cp, pfd_cp_mm, pfd_cp, pfd)

Icp at isel 01 follows vdd / R_b by design, so Icp R1 is the held figure at ss and ff. The dummy node is 15 pF and
the servo's integrator 10 pF (R5-4; ideal capacitors, 617 to 936 um2 for the pump's 29 pF at the density measured
from the models, `doc/pump.md`). Bench cp_pulse drives the pump with seeded trains of widths 40 ps to 1.2 ns at isel
00 and 11 and writes each pulse's charge against its width and the width before it (pulse_charge.csv in its run
folder) for the fractional mode's model. Figures: the CI run of 2026-12-22 21:50. The bias's and the filter's
block figures are in `doc/pump.md`.

| figure | tt | ss | ff | unit | limit | from |
|---|---|---|---|---|---|---|
| Icp at isel 01, vctrl = vdd / 2 | 50.7946 | - | - | uA | 45 .. 55 at tt (project) | schematic |
| Icp R1, as bench cp reckons it (R1 13.8 kohm x rscale, the filter before the move; with spice/lpf.sp's 15.6 kohm the same Icp gives 0.792 / 0.785 / 0.827 V, arithmetic, not a row) | 0.700965 | 0.694046 | 0.731426 | V | 0.562 .. 0.843 (project, DR5) | schematic |
| Icp spread over the window, +- | 0.311989 | 0.656967 | 0.327372 | % | <= 2 (project, R3-10) | schematic |
| up / dn mismatch over the window, worst isel | 0.0933969 | 0.282009 | 0.111772 | % | <= 5 (project) | schematic |
| leakage into vctrl, cp_en low | 0.0516139 | 0.299932 | 0.102318 | nA | <= 5 (project) | schematic |
| servo offset, dummy - vctrl, mm = 0, over the window | 1.35765 | 2.56731 | 1.12576 | mV | <= 10 (project) | schematic |
| servo offset, abs(mean) + 3 sigma, 16 seeds | 6.51417 | 6.60766 | 6.44355 | mV | <= 10 (project, R5-3) | schematic |
| dummy node's largest swing from vctrl, pulse trains 40 ps .. 1.2 ns at isel 11 | 10.6893 | 10.2126 | 13.7047 | mV | <= 20 (project, R5-4) | schematic, bench cp_pulse |
| a pulse's charge against the width before it, worst isel | 0.0937408 | 0.05367 | 0.240044 | % | <= 1 (project, R5-4) | schematic, bench cp_pulse |
| servo's phase margin, worst isel | 72.667 | 69.409 | 75.528 | deg | >= 60 (project, R5-4) | schematic, bench cp_pulse |
| pump power at isel 01, locked at 250 MHz | 60.2851 | 51.7501 | 77.4055 | uW | <= 150 (project) | schematic |
| sigma((Iup - Idn) / Icp), 16 seeds | 0.120011 | 0.141385 | 0.11658 | % | <= 4.2 (project, R3-11) | schematic |
| pfd and pump offset, abs(mean) + 3 sigma, 16 seeds | 3.83172 | 5.23975 | 2.69424 | ps | <= 10 (project, R3-3) | schematic |
| pfd and pump offset without mismatch | 0.434446 | 1.17543 | 0.0628258 | ps | <= 5 (project) | schematic |
| pfd reset pulse, up / dn | 42.34 / 42.273 | 55.6 / 55.503 | 33.198 / 33.153 | ps | 30 .. 60 (project) | schematic |
| pfd t_ld (ref to the sampling edge of upl) | 97.324 | 123.876 | 79.56 | ps | 70 .. 130 (project) | schematic |
| pfd path match, ref -> up against fb -> dn | 0.066 | 0.087 | 0.06 | ps | <= 2 (project) | schematic |

### 6.9 Power

| figure | tt | ss | ff | unit | limit | from (run) |
|---|---|---|---|---|---|---|
| whole saved_band at 5 GHz, N = 20 | 1.109 | 0.894 | 1.439 | mW | <= 20 at tt (spec) | schematic, loop run (b), the ring on vreg: CI run of 2026-12-22 21:50 (row power at tt; ss and ff from bench loop's `command.log` at each corner); on vdd 1.239 / 0.924 / 1.762 mW (CI run of 2026-12-21 01:16 and, at ss, by hand at 1 ps steps) |

Power by block: section 9.

### 6.10 Control logic layout (bench flow)

sb_ctrl (`rtl/`) through the kit's stock OpenROAD-flow-scripts to a routed block, then timed one cell corner at a
time on the flow's extracted parasitics, clocks propagated (`doc/flow.md`). The bench simulates no analog corner;
its rows are given at tt.

| set-up | value |
|---|---|
| synthesis | Yosys with read_slang, top sb_ctrl, at the SS Liberty |
| cells | asap7sc7p5t 7.5-track LVT, the platform's dont-use list |
| timing corners | slow: SS, 0.63 V, 100 C; fast: FF, 0.77 V, 25 C (repair at both, then each timed alone) |
| clocks | ref_clk 4000 ps, fb_clk 1400 ps, cnt_clk 1400 ps, asynchronous to each other; uncertainty 20 ps setup, 10 ps hold |
| ports | ref_clk inputs 800 ps late, 100 ps early (upl 70 ps, the pfd's least t_ld); dnl on fb_clk 280 ps late, 70 ps early; outputs 800 ps late on ref_clk (280 ps on fb_clk for cp_en, pfd_rst, lock, ref_lost), 2 fF |
| derate | 0.95 early, 1.05 late, cells and nets; hold repair margin 20 ps |
| floorplan | core utilisation 30 %, aspect 1, core margin 2 um, placement density 0.45; routing M2 to M7 (clocks M4 to M7) |

Figures of bench flow in the CI run of 2026-12-22 21:50 (run folder spec/flow/tt: the bench's figures, the flow's
final report 6_report, its floorplan and detailed-routing logs, and the two corners' timing reports):

| figure | value | limit |
|---|---|---|
| standard cells after routing (fillers aside; the 276 tap and end-cap cells in) | 2650, of which 230 DFFASRHQNx1 flip-flops and 57 hold buffers | |
| cell area | 295.54 um2 | |
| die; core | 33.896 x 33.896 um (1148.94 um2); core 885.298 um2, 33.4 % filled by cells | |
| routed wire | 7038 um: M2 2841, M3 3348, M4 715, M5 132 um | |
| detailed routing's violations after passes 0 / 1 / 2 / 3 | 450 / 28 / 20 / 0 | |
| drc, antennas, slew, cap, fanout violations | 0, 0, 0, 0, 0 | |
| violations | 0 | flow_violations: at most 0 (spec): met |
| setup slack, slow / fast / the flow's final report | 0.4170 / 0.4099 / 0.4093 ns | |
| setup slack, worst | 0.4093 ns | flow_setup_slack: at least 0 (spec): met |
| hold slack, slow / fast / the flow's final report | 0.0286 / 0.0199 / 0.0187 ns | |
| hold slack, worst | 0.0187 ns | flow_hold_slack: at least 0 (spec): met |
| bench's wall | 27.44 minutes, the flow's own count, detailed routing 14:34 of it (20.46 in the CI run of 2026-12-21 01:16, detailed routing 10:10 of it) | 8 minutes (architecture): missed, section 12 |

- Worst setup path, both corners: dnl (280 ps after fb_clk at the port) into sb_refloss's dnl_f on fb_clk's
  falling edge, half a period (700 ps) of budget: 417.00 ps slow, 409.90 ps fast. The other groups at slow:
  ref_clk 939.97 ps (to the pfd_rst port), cnt_clk 905.90 ps (sb_wraps' counter).
- Worst hold path: a ref_clk register's own loop in sb_cal (n_keep_q[8]), 19.95 ps at fast, where the flow
  repaired hold to its 20 ps margin; at slow, 28.63 ps (pwdata[5] into sb_regs' band_force[5]); the flow's final
  report, both corners loaded, 18.7 ps.
- Antenna violations are 0 on this kit by construction: its LEFs carry no antenna rules.
- The derate and the uncertainties are in every slack above.

## 7. Plots

Each plot is a committed PNG in `doc/plots/`, drawn by the script named from the run named. The plots of the CI
run of 2026-12-22 05:36 were not redrawn from the run of 21:50: they show the design before issue 25 (the cold
start with 16 settling periods).

**Tuning curves at tt.** f against vctrl over the control window for every fourth code (1 to 61), the target
range 4.0 to 5.0 GHz dashed. Bench osc at tt in the CI run of 2026-12-22 05:36 (the ring on vreg),
`bench/plot_tuning.py`.

![tuning curves at tt](plots/tuning_tt.png)

**Lock transient at tt.** fb - ref and vctrl after a 100 ps phase step at N = 20: the step run of bench loop's run
(a) (transistor bias, pfd, cp and lpf with no mismatch; oscillator and divider fitted; gear at 5 ps) against the
loop model from the same initial deviation, the +-20 ps lock window dashed. Bench loop at tt in the CI run of
2026-12-22 05:36, `bench/plot_lock.py`.

![lock transient at tt](plots/lock_tt.png)

**The model's cold start at tt.** f and the band code, vctrl with cal and lock, and fb - ref, from reset at N =
20, k = 16, phase 0: the search's trials, the close, lock. Bench model at tt in the CI run of 2026-12-22 05:36
(its parameter file; the model's run by hand from it), `model/plot_coldstart.py` (as `make model-plot`).

![the model's cold start at tt](plots/coldstart_tt.png)

**Phase noise by source at ss.** L(f) of each source shaped by the loop (vreg's own noise among them), the total,
the free-running ring and, dashed and not in the total, the supply line for 1 mV rms of white vdd noise through
vreg; N = 20, 10 kHz to 100 MHz: an estimate from the ISF and .noise. Bench model at ss in the CI run of
2026-12-22 05:36 (parameters stamped 06:00), `model/plot_noise.py` (as `make noise-plot`).

![phase noise by source at ss](plots/phase_noise_ss.png)

**The calibration's trials at tt, on transistors.** The count that the logic read at each of the six trials
against the band table's 4 f(code) k / f_ref, target 4 N k = 160, N = 20, k = 2: code 19. Bench cal at tt
(`make cal-tt`, run of 2026-12-20 from 20:37 UTC, the ring on vdd), `bench/cal/plot_cal.py`.

![the search's trials at tt](plots/cal_tt.png)

**The routed control logic.** sb_ctrl after detailed routing, 34.515 um square; M2 grey, M3 blue, M4 red, M5 green,
M6 orange, M7 purple; the wide green and orange stripes are the platform's power grid. Bench flow at tt, `signoff
sim signoff/saved_band.toml flow --corner tt` at a9a055b, 2026-12-20 23:25 to 23:39 (before the CI run of 2026-12-21
01:16, whose flow figures are the same), `bench/flow/plot_routed.py` (`make flow-plot`, KLayout in batch mode on the
run's 6_final.gds).

![the routed control logic](plots/flow_routed.png)

## 8. Supply sensitivity

Row vco_supply (project, R3-5, R4-1): the greatest ratio of abs(df/f) for 10 mV of vdd to df/f for 10 mV of vctrl,
over the span of lock points, at most 0.3 (bench osc_supply: bands 9, 23, 41 at vcal and vcal -+ 70 mV; vdd reaches
the ring through vreg, and each vdd level is read 15 ns after its step, with vreg settled). Run: bench osc_supply in
the CI run of 2026-12-22 21:50, the ring, vco_vi, the tap buffers and the phase buffers' first stages on vreg.

| figure | tt | ss | ff | limit | from |
|---|---|---|---|---|---|
| df/f per 10 mV of vdd over df/f per 10 mV of vctrl | 0.058 | 0.111 | 0.053 | <= 0.3: met | schematic, osc_supply |
| greatest abs(df/f) for 10 mV of vdd | 0.0238 | 0.0427 | 0.0209 % | | schematic, osc_supply |
| least df/f for 10 mV of vctrl | 0.2523 | 0.2434 | 0.2539 % | | schematic, osc_supply |
| vreg's move for 10 mV of vdd, in the bench | 0.0316 | 0.2234 | 0.0239 mV | | schematic, osc_supply |
| vreg's drift over a level read (settled) | 2.65 | 7.72 | 1.36 uV | | schematic, osc_supply |

On vdd (R3-5; CI run of 2026-12-21 01:16) the ratio was 5.381 / 6.486 / 4.266. The ring, its tuning current's
devices, the tap buffers and the phase buffers' first stages run from vreg, so vdd reaches f by two paths: vreg's
own move, which the ring follows at K_s = 2.1675 /V of f at ss (bench model's supply run, the same CI run), and the
direct path through vco_vi's tuning amplifier, whose output devices and the phase buffers' output stages stay on
vdd: K_d 0.0243 /V at ss (the same run), about 0.05 of the ratio at tt (0.0186 against 0.32 /V, osc_probe on an
ideal vreg by hand, 2026-12-21). The same paths in the jitter budget, for white vdd noise: section 6.6, supply
line. The attempts on vco_supply at ss before vreg's present filter: "saved-band: design failures", Regulator.

### 8.1 vreg at the band search (R4-10)

vreg is pulled to vss in power-down and restarts as pd falls, at the start of SETTLE. Its reference filter, a
unity follower from vref driving Rf 3.5 Mohm into Cf 2.5 pF, is bridged by a transmission gate that a one-shot
holds closed through power-down and for about 250 / 360 / 160 ns (tt / ss / ff) after pd falls, so that the
follower charges Cf before Rf takes over. The band search waits the 100 settling periods (400 ns after pd falls,
section 5.2), so that each trial counts the ring at the vreg the loop runs it on (row vreg_cal). Bench vreg, the CI
run of 2026-12-22 21:50, with the ring's largest load (load a) and its smallest (load b):

| figure | tt | ss | ff | unit | limit | from |
|---|---|---|---|---|---|---|
| vreg at the corner's vdd, load a / load b | 0.583336 / 0.584564 | 0.583347 / 0.587565 | 0.585815 / 0.586438 | V | | schematic, vreg |
| distance from the final value 400 ns after pd falls (the search's first window), worse load | 0.0071 | 0.1189 | 0.0114 | mV | <= 0.3 (project, R4-10; row vreg_start) | schematic, vreg |
| greatest distance from the dc operating point over the search, 400-844 ns after pd falls, worse load | 0.0128541 | 0.10109 | 0.0367408 | mV | <= 0.35 (project, R4-10; row vreg_cal) | schematic, vreg |
| last time 0.3 mV or more off, after pd falls (load a) | 128.02 | 300.903 | 59.1562 | ns | < 400 (the settling wait) | schematic, vreg |

vreg's own rejection, noise, line and load step: "vreg and vref: the ring's regulated supply", section 4.2.

## 9. Power by block

The blocks measured alone and the whole at 5 GHz, the ring on vreg (CI run of 2026-12-22 21:50 unless named):

| block | tt | ss | ff | unit | budget | from (run) |
|---|---|---|---|---|---|---|
| bias (its own supply and the three output currents at vdd) | 42.9718 | 38.2809 | 53.9899 | uW | < 60 (project) | bias, schematic |
| vreg's own (amplifier, divider, bias of the pass device), at its larger ring load, 1.47113 / 1.47119 / 1.48716 mA | 96.6765 | 88.0474 | **122.587** | uW | <= 100 (project): missed at ff | vreg, schematic |
| bias, vreg, vco_vi and ring with its tap and phase buffers, at vcal, band nearest 5.0 GHz (16 / 5 / 37): supply current at the corner's vdd | 1467.3 | 1342.3 | 1775.5 | uA | none | osc, schematic (printed, no row) |
| cp at isel 01, locked at 250 MHz, its diodes' i_cp and i_amp included | 60.2851 | 51.7501 | 77.4055 | uW | < 150 (project) | cp, schematic |
| divider at 5 GHz, N = 20, over one fb period | 12.1745 | 11.6862 | 13.4922 | uW | none | div, schematic (printed, no row) |
| phase_buf, each at 5 GHz | not measured | not measured | not measured | | < 120 uW (architecture) | |
| ripple, pfd, lpf | not measured | not measured | not measured | | | |
| whole saved_band at 5 GHz | 1.109 mW | 0.894 mW | 1.439 mW | | 20 mW at tt (spec) | loop run (b), section 6.9 |

vreg's own power is the bench's figure at its larger load; the ring's current that passes through vreg is counted
with the ring. The oscillator with vreg, its buffers and loads takes most of the whole; of the 1.109 mW at tt, bias
takes 42.97 uW and the pump 60.29 uW (the bias's output currents count in both), the divider 12.17 uW. Power-down:
section 5.1.

## 10. The calibration's timing

The calibration takes 6(k+2)+3 reference periods after the 100 settling periods: a start period, six trials of
apply, count and read (bits b5 to b0), a load and a finish period (`sb_cal`):

| period | periods | cnt_clr | cnt_en | band |
|---|---|---|---|---|
| start | 1 | 1 | 0 | held; target 4 N k latched |
| apply (bit b5 .. b0) | 1 | 1 | 0 | trial = bits kept, with this bit set |
| count | k | 0 | 1 | trial |
| read and decide | 1 | 0 | 0 | trial; the count is read at the period's end |
| load | 1 | 1 | 0 | the code of least difference |
| finish | 1 | 1 | 0 | that code; R = 0 or 63 gives cal_err |

By the formula, at f_ref = 250 MHz:

| k | periods | time | resolution f_ref / k |
|---|---|---|---|
| 2 (bench cal) | 27 | 108 ns | 125 MHz |
| 16 (reset value) | 111 | 444 ns | 15.6 MHz (15.625) |
| 31 (largest) | 201 | 804 ns | 8.06 MHz |

The model's calibration_time row holds 444 ns at k = 16 at tt, ss and ff (CI run of 2026-12-22 21:50). A reference
stop lengthens a calibration: 1 + (b + 1)(k + 2) periods more for a voided window of bit b5 - b, 1 + 6(k + 2) for a
whole search again, at most twice.

The search on transistors (bench cal, `doc/cal.md`): bias, vco_vi, ring with the lanes' loads, the held divider,
the ripple and the lpf on transistors, sb_cal cosimulated, N = 20, k = 2, from code 32. Runs: `make cal-CORNER`,
2026-12-20, tt from 20:37, ss from 19:17 and 21:14 (the same figures), ff from 19:53 UTC.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| chosen code / the model's code | 19 / 19 | 7 / 7 | 43 / 43 | cal_match >= 1 (project): met |
| f(chosen code, vcal) | 4.97195 | 4.88847 | 4.99661 GHz | |
| largest abs(count - quarter edges) over the trials | 1 | 1 | 1 | <= 1 quarter cycle (project): met |
| cal_err; searches | 0; 1 | 0; 1 | 0; 1 | |
| done at (27 periods from the search's start at 21 ns) | 125.031 | 125.031 | 125.031 ns | |
| abs(vctrl - vcal) in the windows | within 0.1 uV | within 0.8 uV | within 0.1 uV | |

Each trial, code and count (quarter cycles; target 160; a count above it keeps the bit):

| trial | tt | ss | ff |
|---|---|---|---|
| 1 | 32: 119 | 32: 74 | 32: 192 |
| 2 | 16: 174 | 16: 112 | 48: 150 |
| 3 | 24: 140 | 8: 151 | 40: 168 |
| 4 | 20: 156 | 4: 182 | 44: 158 |
| 5 | 18: 164 | 6: 165 | 42: 163 |
| 6 | 19: 159 | 7: 156 | 43: 160 |

Each count lies within 0.8 quarter cycles (25 MHz at k = 2) of the band table's. The bench costs 25:11 wall and
29.7 core-minutes at ss on an idle machine, so it is a make target, not a CI bench (section 12).

## 11. What is estimated and how

**Random jitter.** An estimate from simulated sensitivities and device noise, not the jitter of a noiseless
transient (`doc/jitter.md`). The ring's impulse sensitivity function comes from 38 charge kicks of +-0.25 and
+-0.5 fC into one ring node in one transient (16 phases); each vco_stage device's noise current into that node
comes from ngspice's .noise (thermal and flicker, the kit's BSIM-CMG models) at 16 bias points of a cycle; vco_vi,
bias, pump and R1 come from .noise at the lock point. The loop model shapes each source by the loop's transfer
functions at the N = 20 lock point and integrates 10 kHz to 100 MHz. Left out: the reference (ideal), the pfd's,
divider's and phase buffers' noise, the bank switches', vtp and vtn's white noise near the ring's harmonics, and
the ring's ISF at the other codes and N. The pump's share is an overestimate (its servo runs open-loop in the
noise run); without the pump the ss total would be 2.44 against 2.52 ps (model@ss, 2026-12-20 19:50).

**Model against transistors.** Lock, relock, code choice, calibration time, bandwidth and margin come from the
event-driven C++17 loop model around the Verilated `sb_ctrl`, on parameters that bench model measures on the
transistors at the same corner (every code at vcal, the window of the chosen codes, the pump's currents over vctrl,
the pfd's delays, the divider's delay, the filter). Checks of the model against the transistors:

| check | tt | ss | ff | run |
|---|---|---|---|---|
| step response, run (a)'s step run against the model from the same initial deviation | 2.22 % | 1.74 % | 4.86 % | loop, CI run of 2026-12-22 21:50 (row model_agreement, <= 20 %; times to 50% and 10% within 10.67 % of the shorter; the loop's own crossing 8.677 / 8.615 / 9.863 MHz, row loop_crossing 7 .. 13) |
| calibration on transistors: code against the model's | 19 = 19 | 7 = 7 | 43 = 43 | bench cal, `make cal-CORNER`, 2026-12-20 |
| Icp at vdd / 2, bench model's pump run against bench cp | 50.795 / 50.795 | 41.911 / 41.911 | 66.252 / 66.252 uA | model and cp, CI run of 2026-12-22 21:50 |

**No layout of the analog part.** Every block is simulated from its SPICE netlist, with no layout extracted. Each
local net carries an ideal 0.15 fF x cscale wire load, and the ring, bank and loop-model benches run again with all
wire loads doubled in its place (`doc/wires.md`). With doubled wires every ring, bank and loop margin met with
single wires stays met; the smallest spare is the band headroom at ss, 31.9 MHz against 30 (CI run of 2026-12-22
21:50, the ring on vreg). Outside the ring, the pfd's reset pulse and t_ld miss at ss with doubled wires (section 12). Resistors and
capacitors are ideal, +-20 % over the corners.

**Layout of the control logic.** sb_ctrl is placed and routed by the kit's stock OpenROAD flow and timed at the
cells' slow and fast corners on the flow's extracted parasitics (section 6.10); its rows are met.

**Corner crossings.** The corners pair slow devices with hot, high R and C, and fast with cold, low R and C. Each
block's shortest bench also ran at the four crossings (`doc/crossings.md`); the rows missed there are in section 12.

## 12. Unmet rows and limitations

Every item of `signoff/pending`, with its figure. The crossing-* items come from each block's shortest bench run at
the four crossings of the corners by `tools/crossings.py`, 2026-12-20 (`doc/crossings.md`).

| item | figure and reason |
|---|---|
| vco_gain_span_low (project) | 0.292 / **0.2547** / 0.3184 /V at tt / ss / ff against >= 0.288, missed at ss (osc, CI run of 2026-12-22 21:50; on vdd 0.2877 at ss): the ring on vreg (0.5833 V at ss, section 8) is less current-limited, and Kv/f falls across the top of the window |
| span_gain_low (project) | 0.2196 / **0.1922** / 0.2465 at tt / ss / ff against >= 0.2067, missed at ss (model, CI run of 2026-12-22 21:50; 0.1897 on vdd): the oscillator's gain slope, as row vco_gain_span_low. Bandwidth and margin over the span stay within their rows |
| vco_gain_window_floor (project) | 0.1819 / 0.2055 / **0.168** /V at tt / ss / ff against >= 0.18, missed at ff (osc, CI run of 2026-12-22 21:50): at the window's top the ring on vreg (0.5858 V at ff, section 8) is least current-limited; section 6.2 |
| vreg_power (project) | 96.68 / 88.05 / **122.59** uW at tt / ss / ff against <= 100, missed at ff (vreg, CI run of 2026-12-22 21:50): the error amplifier at three times its current for the noise that the jitter row needs with the ring on vreg; its bias follows (vdd - vsg) / Rb, highest at ff; section 9 |
| wire2x-pfd-reset | pfd reset pulse 71.80 / 71.70 ps (up / dn) at ss with doubled wires against 30 .. 60 ps (bench pfd's deck at ss, wirex 2, ngspice, 2026-12-20 19:49); 55.60 ps with single wires |
| wire2x-pfd-t-ld | pfd t_ld 155.09 ps at ss with doubled wires against 70 .. 130 ps (same run); 123.88 ps with single wires |
| crossing-bias-currents | i_amp 3.2 .. 9.0 uA (row 4 .. 7) and i_vco 6.3 .. 16.7 uA (row 8 .. 12.5) across the four crossings: the beta multiplier's current follows temperature and R |
| crossing-bias-power | bias power 61.82 uW at fast devices hot (row 60; signoff sim bias at ff with temp 125 C and vdd 0.665 V, 2026-12-21 20:28); 60.29 before vref's copy (issue 13) |
| crossing-lpf-leakage | cal switches' off leakage 2.0 nA at fast devices hot (row 1 nA) |
| crossing-div-slow-end | divider wrong at its slow end (1.3 GHz) at fast devices hot: 8 wrong periods |
| crossing-osc-gain | Kv/f over the span 0.180 /V and the window's floor 0.103 /V with ss devices and R, C -20 %; 0.476 /V (row 0.432) slow-cold |
| loop-seed-ranking | run (a)'s seed runs settle -0.75 to +0.02 ps from the mm deck's offsets (positive seeds 0.28-0.75 ps nearer zero), as the step run with no mismatch itself settles at -0.805 / -1.022 / -0.292 ps (loop, CI run of 2026-12-21 16:18): positive seeds take two of the three places; the next negative seed lies 0.72-1.41 ps inside seed 16, the reported one, at every corner; the loop's own offset not explained |
| vreg-noise | vreg's own noise 18.96 / 22.43 / 20.28 nV/rtHz at 1 MHz and 11.09 / 16.14 / 8.08 at 10 MHz (tt / ss / ff; bench vreg, CI run of 2026-12-22 21:50) against a design target near 5: the error amplifier's pair and mirror times the divider's gain. It gives 2.748 ps of the jitter's 3.865 ps at ss (section 6.6), within the locked 4 ps |
| vreg-line | vreg's move for 10 mV of vdd 0.9691 / 0.2153 / 0.8023 mV at its worse load (tt / ss / ff; bench vreg, CI run of 2026-12-22 21:50) against a design target of 0.2; no row. Row vco_supply, the whole path from vdd to f over the 15 ns that bench osc_supply reads, is met at every corner (section 8) |
| cal-ci-cost | bench cal (rows cal_match, cal_count met at tt, ss, ff) takes 25:11 wall and 29.7 core-minutes at ss on an idle machine (signoff sim, 2026-12-20): a make target (`make cal-corners`), not a CI bench |
| flow-time | bench flow takes 27.1 minutes wall and 21.05 core-minutes in the CI run of 2026-12-21 21:39 (30.2 and 24.35 at 16:18) against the architecture's 8 minutes; 27.44 minutes by the flow's own count in the CI run of 2026-12-22 21:50, detailed routing 14:34 of it; the layout fault stops at pin placement (1.24 core-minutes); section 6.10 |
| ci-budget | the whole CI takes 603.6 core-minutes and 92.2 minutes wall on this 8-core machine against 200 (CI run of 2026-12-23 08:38; bench ring 113.0 of it since it reads 48 seeds, each at its own 5.0 GHz, and 33.4 minutes wall at ff against 25 a bench; 507.5 and 80.5 minutes in the CI run of 2026-12-22 21:50; 498.2 and 84.6 minutes in the CI run of 2026-12-22 05:36, the first with the ring on vreg; 350.9 and 54.2 minutes in the CI run of 2026-12-21 21:39, the ring on vdd; 198.5 for the work before R5 on the review's machine); set by ngspice's device evaluation. Bench loop is the largest part (149.1 core-minutes in the run of 08:38, `doc/ci-budget.md`); on a 2-core machine it would pass 120 minutes |

Other limitations: pre-layout on predictive models and jitter an estimate (section 11); the transistor loop
judged by two runs (section 6.5); power measured for the whole and for bias, vreg, the oscillator group, the pump and the divider, not for the phase buffers, ripple, pfd and lpf (section 9); the
closed-loop -3 dB bandwidth from the model only (section 6.3); the loop model's pump has no dummy node, so the servo's recovery after long acquisition pulses (15 pF, Rz Cvbn 75 ns) is not in the model's lock times (not measured); fractional-N operation (a MASH 1-1-1 modulator) is later work.

## 13. Planted faults

Four slips a designer could make, each a patch that signoff plants in a copy of the project; each must turn a row
that passes on the clean project into a failure, caught by signoff rerunning that row on the copy (`doc/faults.md`;
the layout fault in `doc/flow.md`, Layout fault). None is a switch in the product. In the CI run of 2026-12-22
21:50 (its faults check: 4 of 4 caught, 893 s):

| fault | slip | caught by | CI run of 2026-12-22 21:50 |
|---|---|---|---|
| logic_late_upl_only | sb_lockdet's lock window sees up only (DR1's slip) | row logic_bench, bench logic | caught: 8 failed cases (at most 0) at tt |
| pfd_no_reset_delay | the pfd's reset delay left out | row pfd_reset_up, bench pfd | caught: 22.621 ps (30 .. 60) at ff; 22.621 to 41.223 ps over tt, ss, ff, 2 of 3 outside |
| cp_mirror_x2 | the pump's up sources at twice their fins | row bandwidth_high, bench model rerun on the copy at tt, ss, ff | caught: bw_max_mhz 19.15 to 20.22 MHz against at most 13, 3 of 3 outside |
| flow_pin_spacing | the pin placer's spacing in um where tracks were meant | row flow_complete, bench flow | caught: the flow stops at pin placement, flow_complete 0 (at least 1) at tt |
