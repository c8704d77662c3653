# saved-band pump group: bias, cp, lpf

Datasheet of the three blocks between the pfd and the oscillator. ASAP7 LVT FinFETs, 0.7 V, ideal R and C.
Ports and levels: doc/interfaces.md. Failures met on the way: doc/failures.md, section Pump.

## cp: charge pump

Replica-biased, current-steering pump. Each unit's up source (PMOS) and dn source (NMOS) run all the time;
transmission gates steer each either to vctrl or to a dummy node, which a transistor amplifier (the servo) holds
at vctrl. Units: A 25 uA always, B 25 uA with isel0, C 50 uA with isel1.

- Up sources: replica-biased, gate vbp from the reference loop. A reference PMOS, a replica of a source at its density (0.31 uA a fin,
  l = 84n) carries i_cp (10 uA, sunk by bias); an amplifier holds its drain, behind a switch of the units' drop,
  at vctrl. The sources therefore deliver 2.5 x i_cp a unit at their own drain voltage, at any vctrl.
- Dn sources: gate vbn from the servo. While idle, every source flows into the dummy node; the servo holds
  the dummy node at vctrl by setting vbn, so the idle up and dn currents balance. At lock both pulses go to
  vctrl together and the same balance holds there. The dn side needs no replica: the main sources balance
  themselves, so their own mismatch does not reach the pump's offset (R3-3).
- Both amplifiers: rail-to-rail input (NMOS and PMOS pairs, 1.25 uA tails from i_amp; the servo's pairs 16 fins,
  for its random offset, which dummy and vctrl differ by at each swap), both halves folded into
  one output mirror of the driven sources' density and length, so that the rest point is the needed gate voltage
  at every corner and at both ends of the window; output zero 2 kohm and integrator 4 pF.
- en = 0 steers every source to the dummy node. Every mirror and fold diode carries a 20 Mohm bleed: no gate
  node rests on leakage when an input pair is off (slow-cold).

| figure (bench cp, signoff sim, 2026-12-20) | tt | ss | ff | unit | budget |
|---|---|---|---|---|---|
| Icp at isel 01, vctrl = vdd/2 | 50.91 | 42.06 | 66.62 | uA | 50 at tt |
| Icp at isel 00 / 10 / 11 | 25.46 / 76.34 / 101.77 | 21.21 / 62.92 / 83.76 | 33.30 / 99.91 / 133.19 | uA | 25 / 75 / 100 at tt |
| Icp x R1 (R1 13.8 kohm x rscale) | 0.703 | 0.697 | 0.736 | V | tt +- 20% |
| Icp spread over vctrl 0.2 .. vdd - 0.2, +- | 0.45 | 0.91 | 0.59 | % | 2 |
| up/dn mismatch over the window, worst isel | 1.33 | 1.15 | 1.63 | % | 5 |
| servo offset (mm = 0) | 2.9 | 5.0 | 2.5 | mV | 10 |
| reference loop offset (mm = 0) | 2.1 | 2.6 | 2.1 | mV | 10 |
| leakage into vctrl, en low | 0.055 | 0.34 | 0.10 | nA | 5 |
| power at isel 01, locked at 250 MHz | 53.7 | 44.8 | 70.5 | uW | 150 |
| zero-charge offset with mm = 0 (bench pfd_cp) | 0.11 | 1.37 | 0.58 | ps | 5 |
| charge's departure from a line over +-20 ps (bench pfd_cp) | 0.31 | 3.28 | 0.92 | % | 10 |

Mismatch (bench pfd_cp_mm, signoff sim, 2026-12-20: pfd, cp and bias with mm = 1, seeds 1..16, isel 01, two runs
side by side). Offset: the phase error, fb after ref positive, at which pfd and pump
deliver no net charge:

| figure | tt | ss | ff | unit | budget |
|---|---|---|---|---|---|
| sigma((Iup - Idn) / Icp) | 0.36 | 0.41 | 0.54 | % | 4.2 |
| zero-charge offset, mean | -0.37 | -1.77 | +0.44 | ps | |
| zero-charge offset, sigma | 1.99 | 2.07 | 1.79 | ps | |
| zero-charge offset, abs(mean) + 3 sigma | 6.34 | 7.98 | 5.80 | ps | 10 |
| worst seed (its offset) | 6 (+3.21 ps) | 3 (-4.78 ps) | 6 (+3.42 ps) | | for the loop's settling run |
| Icp over the seeds, min .. max | 44.0 .. 58.6 | 37.5 .. 46.5 | 55.8 .. 79.0 | uA | |
| the bench's own time | 82 | 95 | 104 | s | about 120 at ss |

Other isel settings at tt (bench/pfd_cp_mm.py --isel NN, run by hand on a header like tools/hand's, 2026-12-20):

| isel | Icp nominal | sigma(dI/I) | offset mean | offset sigma | abs(mean) + 3 sigma | worst seed |
|---|---|---|---|---|---|---|
| 00 | 25 uA | 0.41% | -1.27 ps | 2.99 ps | 10.24 ps (over 10) | 16 (-5.66 ps) |
| 01 | 50 uA | 0.36% | -0.37 ps | 1.99 ps | 6.34 ps | 6 (+3.21 ps) |
| 10 | 75 uA | 0.33% | -0.20 ps | 1.69 ps | 5.29 ps | 6 (+3.01 ps) |
| 11 | 100 uA | 0.32% | -0.02 ps | 1.55 ps | 4.67 ps | 6 (+3.00 ps) |

At isel 00 the drivers' timing mismatch and the servo's offset weigh against half the current.

The gain's spread over the seeds, sigma 7.1% at tt (5.3% ss, 8.6% ff), was 35.3 .. 60.0 uA with the pump of
issue 5 (pfd_cp_mm@tt). With the pump's own mismatch off (cp at mm = 0, an intermediate bias of 16 : 32 fins in its
i_cp mirror) the bias alone gave 7.4%; that mirror is now 64 : 128 fins.

Crossings of the corners (bench cp, 2026-12-20, final pump). Icp x R1 stays within -3% and +5% of tt at the passive
crossings, since i_cp = vdd / R_b follows R1 (R3-12):

| crossing | Icp, uA | Icp x R1, V | spread, +- | mismatch | servo / reference offset | note |
|---|---|---|---|---|---|---|
| slow devices, -40 C, 0.665 V, R and C +20% (row cp_run_slow_cold, signoff sim cp --corner ss) | 39.92 | 0.662 | 0.36% | 1.2% | 2.5 / 2.1 mV | runs to its end; its op failed before (doc/failures.md) |
| fast devices, 125 C, 0.665 V (by hand) | 53.03 | 0.732 | 0.81% | 1.2% | 4.0 / 2.1 mV | |
| slow devices, 125 C, R and C -20% (row icp_flat_slow_low_rc, signoff sim cp --corner ss) | 61.80 | 0.682 | 1.26% | 1.0% | 6.6 / 3.2 mV | 2.8% before the switches' p sides were widened |
| fast devices, -40 C, 0.735 V, R and C +20% (by hand) | 44.33 | 0.734 | 0.51% | 1.9% | 2.2 / 1.9 mV | |

## bias: references and vcal

- Core: beta multiplier (NMOS 2 : 16 fins, ideal Rs), 2.5 uA a branch; it biases Ab and Ac and sinks i_amp
  (5 uA) and i_vco (10 uA) through NMOS mirror outputs.
- i_cp = vdd / R_b: amplifier Ab holds x, the foot of R_b (ideal, of R1's kind), at vref = vdd/2, so R_b carries
  vdd / (2 R_b), 5 uA at tt, mirrored 1:2 (64 and 128 fins, weak inversion, for the pump's gain spread) under
  cascodes whose gate vk sits about 0.1 V above their sources: i_cp does not follow the pump's node, which sits
  at vctrl. Icp x R1 then follows neither R, process nor temperature (DR5).
- vcal = vdd/2 from a class-AB inverter driven by amplifier Ac (gain about 10, set by 220 kohm to a replica
  inverter's trip point); compensated by vcal's own 1 pF and the filter while cal is high (DR3).
- Start-up: a sense NMOS on the core's gate holds node s low while the core runs; with the core off, s rises
  through Rst and a kick NMOS pulls the PMOS gate low. A state, not an edge: it starts the core after a supply
  ramp and after pd falls alike.
- pd = 1: core gates to their rails, i_cp's gate and cascode gate to vss, vref to 0, the vcal inverter cut from
  the supplies: every current off, vcal left to the filter.

| figure (bench bias, signoff sim, 2026-12-20) | tt | ss | ff | unit | budget |
|---|---|---|---|---|---|
| i_cp (10 nominal) | 10.16 | 8.35 | 13.26 | uA | 7 .. 15 |
| i_amp | 5.14 | 5.74 | 5.15 | uA | 4 .. 7 |
| i_vco | 9.99 | 10.89 | 10.08 | uA | 8 .. 12.5 |
| vcal - vdd/2 | 2.0 | 3.4 | 1.7 | mV | 5 |
| start-up from a 0 V ramp (10 ns) | 12.1 | 15.6 | 10.6 | ns | 50 |
| start-up after pd, first / second | 2.75 / 2.75 | 2.09 / 2.09 | 2.80 / 2.80 | ns | 50 |
| (R_vcal + Ron)(C1 + C2), vcal's own 1 pF included | 2.21 | 4.76 | 1.01 | ns | 5 |
| power, output currents at vdd included | 43.0 | 38.3 | 54.1 | uW | 60 |
| current with pd = 1 | 7.0 | 155.7 | 2.4 | nA | 1000 |

## lpf: loop filter

R1 13.8 kohm in series with C1 5.88 pF, C2 0.235 pF (b = 25), all with the corner's rscale and cscale; two NMOS
switches (24 and 160 fins) tie vctrl and the R1-C1 node to vcal while cal is high. Values for 10 MHz at tt with
the oscillator's measured Kv/f = 0.379 /V at vcal (bench osc at tt, 2026-12-20) and Icp = 50 uA
(bench/lpf_values.py): margin 61.6 / 60.6 / 59.0 deg at 0.75 / 1.0 / 1.2 x gain, the reference-sampling delay
included; 9.2 to 10.7 MHz over that bench's 0.347-0.409 /V across the span of lock points. For another measured
Kv/f, `python3 bench/lpf_values.py --kvf K`.

| figure (benches lpf, bias_lpf, signoff sim, 2026-12-20) | tt | ss | ff | unit | budget |
|---|---|---|---|---|---|
| on resistance, vctrl switch | 548 | 808 | 359 | ohm | 1000 |
| on resistance, C1 switch | 82 | 121 | 44 | ohm | 1000 |
| off leakage, vctrl at 0.2 V and vdd - 0.2 V | 0.34 | 0.88 | 0.59 | nA | 1 |
| step on vctrl as cal falls | -0.42 | -0.37 | -0.48 | mV | |
| largest abs(vctrl - vcal) at the six trial windows (bias_lpf, DR3) | 5e-7 | 0.037 | 1.7e-7 | mV | 2 |
