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
- Dummy node: 15 pF (ideal, with the corner's cscale). During an unpaired up pulse the dn sources keep drawing
  from it; a 1.2 ns pulse at isel 11 takes 160 fC at ff (133 uA), 13 mV on ff's 12 pF (R5-4). It was 100 fF,
  which a 100 ps pulse at 50 uA moved 47 mV (R5-3's runs).
- Servo: rail-to-rail input (NMOS and PMOS pairs of 64 fins, l = 252n, 5 uA tails from i_amp), both halves
  folded into one output mirror of the dn sources' length; fold mirrors 32 fins with 16 kohm in their sources,
  output mirror 32 fins with 8 kohm (each about 1/gm): four times the fins and four times the current of the
  first servo, so every density and rest point is as before, and the degeneration halves the mirrors' share of
  the offset. Output zero Rz = 7.5 kohm and integrator Cvbn = 10 pF: with the 15 pF dummy node the loop has two
  integrators, and the zero (2.1 MHz) sits below every crossing.
- Reference amplifier: the same rail-to-rail circuit, unchanged (4-fin pairs, 1.25 uA tails, plain mirrors),
  output zero 2 kohm and integrator 4 pF.
- en = 0 steers every source to the dummy node. Every mirror and fold diode carries a 20 Mohm bleed: no gate
  node rests on leakage when an input pair is off (slow-cold).

Bench cp reads each vctrl point in its own short transient from that point's operating point (the servo and the
reference loop settled, as in lock); the model's pump run does the same. A 15 pF dummy node follows a 50 mV step
of vctrl only at the sources' own current into it, so points stepped in one run read unsettled (doc/failures.md,
Pump).
Bench model with that pump run and this pump (signoff sim model, 2026-12-21: tt 14:46-14:50, ss 15:06-15:11,
ff 15:11-15:19; 7.98 / 7.17 / 14.72 core-minutes): icp_ua 50.791 / 41.896 / 66.25 uA, bw_max_mhz 10.45 / 10.11 /
11.28, pm_min_deg 60.27 / 59.12 / 58.62, jitter_ps 2.497 at ss (jitter_cp_ps 0.519); its rows met as before but
span_gain_low at ss, 0.1897 against 0.2067 (on signoff/pending at 0.1902 from the CI run of 09:09).

| figure (bench cp, signoff sim, 2026-12-21: tt 14:39, ss 14:30, ff 14:32) | tt | ss | ff | unit | budget |
|---|---|---|---|---|---|
| Icp at isel 01, vctrl = vdd/2 | 50.79 | 41.90 | 66.25 | uA | 50 at tt |
| Icp at isel 00 / 10 / 11 | 25.40 / 76.18 / 101.58 | 21.14 / 62.66 / 83.42 | 33.13 / 99.38 / 132.50 | uA | 25 / 75 / 100 at tt |
| Icp x R1 as bench cp reckons it, R1 13.8 kohm x rscale (the filter on vdd), CI run of 2026-12-22 21:50 | 0.701 | 0.694 | 0.731 | V | 0.562 .. 0.843 |
| Icp x R1 with the filter's R1 15.6 kohm x rscale: the same run's Icp x 15.6 / 13.8 (arithmetic, no row) | 0.792 | 0.785 | 0.827 | V | 0.562 .. 0.843 |
| Icp spread over vctrl 0.2 .. vdd - 0.2, +- | 0.31 | 0.68 | 0.31 | % | 2 |
| up/dn mismatch over the window, worst isel | 0.087 | 0.26 | 0.12 | % | 5 |
| servo offset (mm = 0), largest over the window | 1.30 | 2.36 | 1.08 | mV | 10 |
| reference loop offset (mm = 0) | 2.08 | 2.60 | 2.05 | mV | 10 |
| leakage into vctrl, en low | 0.052 | 0.30 | 0.10 | nA | 5 |
| power at isel 01, locked at 250 MHz | 61.1 | 52.6 | 78.4 | uW | 150 |
| zero-charge offset with mm = 0 (bench pfd_cp: tt 14:34, ss 14:36, ff 14:37) | 0.42 | 1.15 | 0.072 | ps | 5 |
| charge's departure from a line over +-20 ps (bench pfd_cp) | 1.16 | 2.65 | 1.10 | % | 10 |
| bench cp's run: wall / core-minutes (three runs with the crossing rows') | 89 s / 3.95 | 85 s / 4.07 | 110 s / 5.11 | | |
| bench pfd_cp's run: wall / core-minutes | 48 s / 0.80 | 37 s / 0.63 | 54 s / 0.88 | | |

The same bench on the pump before this redesign (100 fF, the first servo; tools/hand at tt, 2026-12-21 14:43)
reads mismatch 0.92% and servo offset 2.91 mV, power 53.7 uW; the stepped bench had read 1.33% (2026-12-20).

Mismatch (bench pfd_cp_mm, signoff sim, 2026-12-21: tt 14:40, ss 14:42, ff 14:44; pfd, cp and bias with mm = 1,
seeds 1..16, isel 01, two runs side by side). Offset: the phase error, fb after ref positive, at which pfd and
pump deliver no net charge. The servo's offset: dummy - vctrl at the operating point (rst high, up = dn = 0, the
idle state), per seed (R5-3):

| figure | tt | ss | ff | unit | budget |
|---|---|---|---|---|---|
| sigma((Iup - Idn) / Icp) | 0.097 | 0.117 | 0.085 | % | 4.2 |
| zero-charge offset, mean | -0.62 | -1.27 | +0.03 | ps | |
| zero-charge offset, sigma | 0.95 | 1.30 | 0.74 | ps | |
| zero-charge offset, abs(mean) + 3 sigma | 3.48 | 5.17 | 2.25 | ps | 10 |
| worst seed (its offset) | 16 (-2.48 ps) | 16 (-3.57 ps) | 16 (-1.47 ps) | | for the loop's settling run |
| servo offset, mean | +0.11 | +0.11 | +0.06 | mV | |
| servo offset, sigma | 1.87 | 1.83 | 1.84 | mV | |
| servo offset, abs(mean) + 3 sigma | 5.70 | 5.59 | 5.59 | mV | 10 |
| servo offset, largest over the seeds | 3.46 | 3.44 | 3.41 | mV | |
| Icp over the seeds, min .. max | 45.1 .. 59.5 | 38.7 .. 47.5 | 57.1 .. 79.9 | uA | |
| the bench's run: wall / core-minutes | 121 s / 3.96 | 95 s / 3.04 | 149 s / 4.84 | | |

Before the redesign (pfd_cp_mm@tt, signoff sim, 2026-12-21 14:04, the first servo): servo offset sigma 7.40 mV,
abs(mean) + 3 sigma 23.46 mV, largest 15.09 mV; zero-charge offset 7.13 ps at 3 sigma, sigma(dI/I) 0.26%. The
servo's offset was most of the zero-charge offset's spread. The worst seed of the loop's settling run moves from
3 to 16 at tt.

### Dummy node and servo: the choice (R5-3, R5-4)

Three ways to hold the dummy node within 20 mV of vctrl at the largest pulse, an unpaired 1.2 ns up pulse at
isel 11:

| way | swing | settling after a pulse | area | power | offset | kept |
|---|---|---|---|---|---|---|
| larger Cdum (15 pF), servo re-compensated | 10.6 / 10.0 / 13.5 mV at tt / ss / ff (bench cp_pulse) | the next pulse's charge depends on the one before by 0.25% at most (row 1%) | ideal capacitors Cdum 15 pF and Cvbn 10 pF (0.1 and 4 pF before): 532 um2 at 47 fF/um2 | +7.4 uW at tt (61.1 against 53.7, bench cp; the servo's two tails 3.75 uA more each) | servo's own, 5.7 mV at 3 sigma | yes |
| a buffer from vctrl onto the dummy node | within the buffer's output impedance | the buffer's | small capacitors | a class-A buffer that sinks the dn sources' 133 uA at ff within 20 mV needs about that much bias: about 98 uW at 0.735 V, the pump then about 170 uW at ff (row 150) | the buffer's offset lands on dummy - vctrl; and the buffer takes up the idle imbalance that the servo reads, so the servo would have to read the buffer's current instead | no (hand estimate, not built) |
| the steered-off current kept off the node (a third switch position during the other side's unpaired pulse) | none on the dummy node | moves to the third node, which must itself sit within 20 mV of vctrl (its drains' charge returns at each swap): the same problem again | small | small | eight more switch pairs in the timing path; widened drivers once moved the zero-charge point 4-6 ps (doc/failures.md, Pump) | no (not built) |

The kept way costs area and nothing that the rows judge. Its servo has two integrators (the dummy node, and Cvbn
behind the amplifier's transconductance), so Rz puts a zero below the crossing: the crossing moves with the dn
sources' transconductance, four times from isel 00 to 11 and about four from ss to ff, and Rz Cvbn (75 ns) is
the slow part of its settling.

Servo loop gain (bench cp_pulse's loop runs: subckt cp copied with the dn sources' gate node on vbnx, 1 GH to vbn
and 1 F to the AC source; idle, vctrl = vdd/2; signoff sim, 2026-12-21: tt 14:45, ss 14:52, ff 14:38):

| | tt | ss | ff | unit | budget |
|---|---|---|---|---|---|
| crossing, isel 00 / 11 | 6.66 / 25.39 | 3.67 / 13.57 | 13.09 / 50.59 | MHz | |
| phase margin, isel 00 / 11 | 73.3 / 84.5 | 70.1 / 84.6 | 76.1 / 83.8 | deg | 60 (row cp_servo_margin) |

Capacitor area. The kit under $PDK_ROOT/asap7 states no MOS-capacitor density in its README or model files; its
design rule manual is a PDF that this machine has no tool to read as text. The density used here is measured
from the models and the kit's pitches: a FinFET's gate capacitance per fin at l = 21n (.ac at 1 MHz, TT models,
25 C, ngspice by hand, 2026-12-21) is 68.9 aF for an NMOS at vgs = 0.7 V (26.7 / 53.5 / 63.6 aF at 0.2 / 0.35 /
0.5 V), over one fin pitch (27 nm, the models' fpitch) times one gate pitch (54 nm, the width of the stock flow's
asap7 standard-cell site): 47 fF/um2. A capacitor on a node that sits at vctrl (0.2 .. 0.5 V) is better an NMOS to
vss beside a PMOS to vdd, 91 to 109 aF for the two over that range: 31 fF/um2 at its lowest.

| capacitor | value | at 47 fF/um2 | at 31 fF/um2 |
|---|---|---|---|
| Cdum (dummy node) | 15 pF | 319 um2 | 484 um2 |
| Cvbn (servo integrator) | 10 pF | 213 um2 | 323 um2 |
| Cvbp (reference loop integrator) | 4 pF | 85 um2 | 129 um2 |
| the pump's together | 29 pF | 617 um2 | 936 um2 |

### Pulse trains (bench cp_pulse; R5-4)

The pump from the real bias, as in bench cp, vctrl held at vdd/2 by a source whose current is integrated per
period (Gear). One deck at isel 00 and one at isel 11, side by side, driven alike: each 4 ns period up rises at its
start and is high for w_k + 50 ps, dn is high for the last 50 ps (the pfd's reset overlap), as the pfd drives
the pump when fb lags ref by w_k. w_k: random.Random(20261221), whole ps over 40 .. 1200 ps, written into each
deck's comment, with 1.2 ns twice in a row at periods 19 and 20; 36 periods, then 40 ns idle. Per period: Q_k,
the charge into vctrl from 0.3 ns before its start to 0.3 ns before the next, and the largest |dummy - vctrl|.
Over the 24 periods after the first 12 (the servo's adaptation to the train: every pulse is an up pulse, so it
lowers the dn sources' idle current by about mean(w) / T, 15%): the fit Q_k = q0 + g w_k + h w_(k-1) and its residual.
Row cp_pulse_memory holds |h| x 1.16 ns within 1% of a 1.2 ns pulse's charge: a memory that is linear in the width
before only filters the modulator's shaped error by 1 + (h/g) z^-1, so it adds no spur, and at 1% it changes that
error by 0.09 dB; the residual is the nonlinear part, which the fractional model takes from the table.

| figure (bench cp_pulse, signoff sim, 2026-12-21: tt 14:45, ss 14:52, ff 14:38) | tt | ss | ff | unit | budget |
|---|---|---|---|---|---|
| largest abs(dummy - vctrl), isel 11 (row cp_dummy_swing) | 10.60 | 10.02 | 13.49 | mV | 20 |
| the same over the fitted periods only | 9.96 | 10.02 | 11.41 | mV | |
| largest abs(dummy - vctrl), isel 00 | 5.53 | 6.53 | 4.98 | mV | |
| g (charge per width), isel 00 / 11 | 25.40 / 101.98 | 21.14 / 83.59 | 33.16 / 133.63 | uA | |
| q0, isel 00 / 11 | -0.362 / +0.168 | -0.283 / +0.301 | -0.337 / +0.053 | fC | |
| charge of a 1.2 ns pulse, isel 00 / 11 | 30.12 / 122.69 | 25.06 / 100.60 | 39.50 / 160.82 | fC | |
| h, isel 00 / 11 | -0.0016 / +0.115 | -0.012 / -0.0018 | +0.035 / +0.346 | uA | |
| abs(h) x 1.16 ns against a 1.2 ns pulse's charge, isel 00 / 11 (row cp_pulse_memory: the worse) | 0.006 / 0.108 | 0.057 / 0.002 | 0.103 / 0.249 | % | 1 |
| fit residual, rms (largest), isel 00 | 0.023 (0.046) | 0.021 (0.041) | 0.024 (0.057) | fC | |
| fit residual, rms (largest), isel 11 | 0.065 (0.147) | 0.060 (0.115) | 0.081 (0.163) | fC | |
| after the train, isel 00: dummy - vctrl at the idle's start / largest / at 40 ns | +0.13 / 4.57 / +4.57 | -3.30 / 3.30 / +2.22 | +2.22 / 4.40 / +3.56 | mV | |
| after the train, isel 11: the same | +2.40 / 5.34 / +4.16 | +0.71 / 5.63 / +5.45 | +2.67 / 4.86 / +2.70 | mV | |
| the bench's run: wall / core-minutes | 80 s / 2.39 | 81 s / 2.58 | 87 s / 2.80 | | about 3 |

At the crossings where the dummy node sees the most current on the least capacitance, or the servo's zero comes
nearest its crossing (signoff sim cp_pulse with --at, 2026-12-21):

| crossing | largest abs(dummy - vctrl), isel 11 | memory (row 1%) | servo crossing, isel 00 / 11 | margin, isel 00 / 11 | run: wall / core-minutes |
|---|---|---|---|---|---|
| slow devices, 125 C, 0.665 V, R and C -20% (--corner ss --at rscale=0.8 --at cscale=0.8, 15:00) | 16.17 mV | 0.040% | 6.55 / 23.40 MHz | 66.0 / 83.2 deg | 97 s / 2.96 |
| fast devices, 125 C, 0.665 V, R and C -20% (--corner ff --at temp=125 --at vdd=0.665, 15:02) | 15.46 mV | 0.164% | 8.80 / 32.75 MHz | 70.9 / 83.6 deg | 104 s / 3.26 |

![the dummy node over the train and the charge a period at tt](plots/pulse_tt.png)

The plot (bench/plot_pulse.py, `make pulse-plot`) is of cp_pulse@tt's run above: the dummy node over the whole
train at both isel settings, then each fitted period's charge against its width.

Largest step 8 ps (Gear, chgtol 1e-16, abstol 1 nA). Convergence pair at tt: the same header and netlist at 4 ps
(signoff sim cp_pulse@tt, 2026-12-21 14:31, 168 s wall, 5.28 core-minutes) and at 8 ps (bench/cp_pulse.py by hand
on that run's header and netlist, 14:34, 85 s, 2.42 core-minutes): g 101.98 against 101.985 uA, h 0.106 against
0.108% at isel 11, the swing 10.596 mV in both, each period's charge within 0.010 fC (isel 00) and 0.032 fC (isel
11, 0.026% of the largest). Ff runs at 8 ps too (the bench at ff above). Count of periods: at tt's residual
(0.065 fC rms at isel 11) and the fitted widths' spread (376 ps rms), 24 fitted periods give h to about 0.03% of
the largest charge (one standard error), a thirtieth of the row's limit.

After the train the dummy node rises a few mV and returns slowly: every pulse of the train was an up pulse, so the
servo had lowered the dn sources' idle current by about 15% (the widths' mean, 588 ps, over 3.95 ns), and it
restores it at the pace of Rz Cvbn (75 ns): that step of the servo's loop, 40 ns of it, is the idle at the train's end. In lock up and dn pulses balance on
average and the servo holds its idle current.

Table pulse_charge.csv, in the bench's run folder at each corner (build/signoff/.../cp_pulse/CORNER/), for the
fractional mode's model: a header line, then one row a fitted period at isel 00 and at isel 11 (24 each), comma
separated: corner (tt, ss, ff), isel (00 or 11, as text), k (the period, 12 .. 35), w_k_ps (the up pulse's width
less the 50 ps overlap, whole ps), w_prev_ps (the period before's), q_fc (the charge into vctrl over that period,
fC, four decimals). The widths are the same at every corner and isel.

Other isel settings at tt, the pump before the dummy node's redesign (bench/pfd_cp_mm.py --isel NN, run by hand on a header like tools/hand's, 2026-12-20):

| isel | Icp nominal | sigma(dI/I) | offset mean | offset sigma | abs(mean) + 3 sigma | worst seed |
|---|---|---|---|---|---|---|
| 00 | 25 uA | 0.41% | -1.27 ps | 2.99 ps | 10.24 ps (over 10) | 16 (-5.66 ps) |
| 01 | 50 uA | 0.36% | -0.37 ps | 1.99 ps | 6.34 ps | 6 (+3.21 ps) |
| 10 | 75 uA | 0.33% | -0.20 ps | 1.69 ps | 5.29 ps | 6 (+3.01 ps) |
| 11 | 100 uA | 0.32% | -0.02 ps | 1.55 ps | 4.67 ps | 6 (+3.00 ps) |

At isel 00 the drivers' timing mismatch and the servo's offset weigh against half the current.
With the redesigned servo, isel 00 at tt (bench/pfd_cp_mm.py --isel 00 by hand on the header and netlist of
pfd_cp_mm@tt's run of 14:40, 2026-12-21 15:03, 88 s wall, 2.89 core-minutes): sigma(dI/I) 0.10%, offset mean
-1.37 ps, sigma 1.30 ps, abs(mean) + 3 sigma 5.27 ps, worst seed 16 (-4.02 ps); the servo's offset 5.69 mV at 3
sigma. The other settings were not rerun.

The gain's spread over the seeds, sigma 7.1% at tt (5.3% ss, 8.6% ff), was 35.3 .. 60.0 uA with the pump of
issue 5 (pfd_cp_mm@tt). With the pump's own mismatch off (cp at mm = 0, an intermediate bias of 16 : 32 fins in its
i_cp mirror) the bias alone gave 7.4%; that mirror is now 64 : 128 fins.

Crossings of the corners (bench cp, 2026-12-20, the pump before the dummy node's redesign; the four again with the redesign below). Icp x R1 stays within -3% and +5% of tt at the passive
crossings, since i_cp = vdd / R_b follows R1 (R3-12):

| crossing | Icp, uA | Icp x R1, V | spread, +- | mismatch | servo / reference offset | note |
|---|---|---|---|---|---|---|
| slow devices, -40 C, 0.665 V, R and C +20% (row cp_run_slow_cold, signoff sim cp --corner ss) | 39.92 | 0.662 | 0.36% | 1.2% | 2.5 / 2.1 mV | runs to its end; its op failed before (doc/failures.md) |
| fast devices, 125 C, 0.665 V (by hand) | 53.03 | 0.732 | 0.81% | 1.2% | 4.0 / 2.1 mV | |
| slow devices, 125 C, R and C -20% (row icp_flat_slow_low_rc, signoff sim cp --corner ss) | 61.80 | 0.682 | 1.26% | 1.0% | 6.6 / 3.2 mV | 2.8% before the switches' p sides were widened |
| fast devices, -40 C, 0.735 V, R and C +20% (by hand) | 44.33 | 0.734 | 0.51% | 1.9% | 2.2 / 1.9 mV | |

The redesigned pump at the four crossings (the first two are rows: signoff sim cp --corner ss, 2026-12-21 14:30):

| crossing | Icp, uA | Icp x R1, V | spread, +- | mismatch | servo / reference offset |
|---|---|---|---|---|---|
| slow devices, -40 C, 0.665 V, R and C +20% (row cp_run_slow_cold: runs to its end) | 39.83 | 0.660 | 0.23% | 0.069% | 1.16 / 2.10 mV |
| slow devices, 125 C, R and C -20% (row icp_flat_slow_low_rc) | 61.69 | 0.681 | 1.07% | 0.64% | 3.84 / 3.20 mV |
| fast devices, 125 C, 0.665 V, R and C -20% (signoff sim cp --corner ff --at temp=125 --at vdd=0.665, 14:55) | 64.69 | 0.714 | 0.66% | 0.17% | 1.69 / 2.19 mV |
| fast devices, -40 C, 0.735 V, R and C +20% (signoff sim cp --corner ff --at rscale=1.2 --at cscale=1.2, 14:58) | 44.22 | 0.732 | 0.35% | 0.095% | 0.92 / 1.86 mV |

Power at these four: 42.5 / 76.3 / 80.8 / 52.7 uW (row 150).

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

R1 15.6 kohm in series with C1 5.19 pF, C2 0.2077 pF (b = 25), all with the corner's rscale and cscale; two NMOS
switches (24 and 160 fins) tie vctrl and the R1-C1 node to vcal while cal is high. Values for 10 MHz at tt with
the oscillator's measured Kv/f = 0.3345 /V at vcal, the ring on vreg (bench osc at tt, signoff sim, 2026-12-21
20:20) and Icp = 50 uA (bench/lpf_values.py): zero 1.96 MHz, ripple pole 51.0 MHz, margin 61.6 / 60.6 / 59.0 deg at
0.75 / 1.0 / 1.2 x gain, the reference-sampling delay included; 8.6 to 11.3 MHz over 0.283-0.382 /V across the span
of lock points at tt. With the ring on vdd (0.379 /V) the filter was 13.8 kohm, 5.88 pF, 0.235 pF. For another
measured Kv/f, `python3 bench/lpf_values.py --kvf K`. The loop's figures with this filter (bench model and loop,
CI run of 2026-12-22 21:50): bandwidth 8.992 .. 10.53 / 7.901 .. 10.61 / 10.5 .. 10.7 MHz, least margin 60.19 /
58.37 / 58.64 deg at tt / ss / ff over N = 16 .. 20 (saved-band datasheet, section 6.3).

| figure (benches lpf, bias_lpf, CI run of 2026-12-22 21:50) | tt | ss | ff | unit | budget |
|---|---|---|---|---|---|
| on resistance, vctrl switch | 550 | 812 | 360 | ohm | 1000 |
| on resistance, C1 switch | 73 | 107 | 38 | ohm | 1000 |
| off leakage, vctrl at 0.2 V and vdd - 0.2 V | 0.34 | 0.88 | 0.59 | nA | 1 |
| step on vctrl as cal falls | -0.47 | -0.42 | -0.55 | mV | |
| largest abs(vctrl - vcal) at the six trial windows (bias_lpf, DR3) | 3.5e-7 | 0.0060 | 2.9e-7 | mV | 2 |
