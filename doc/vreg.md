# vreg and vref: the ring's regulated supply

`vreg` (spice/vreg.sp) is a low-dropout regulator for the ring, vco_vi, tap_buf and the first stage of each
phase_buf; `vref` is its reference, an output of `bias` (spice/bias.sp). Status: built, benched (bench vreg, bench
bias) and in the IP's supply path: the ring, vco_vi, the tap buffers and the phase buffers' first stages run from
vreg in saved_band. Architecture: "The fourth plan",
"The ring's supply (R4-1, R4-10)"; review: R4-1, R4-10.

## 1. Ports

| cell | ports, in order | senses |
|---|---|---|
| `vreg` | pd vref vdd vreg vss | pd = 1: every branch off, the pass gate at vdd, vreg and the filter node pulled to vss |
| `bias` | pd i_cp i_amp i_vco vcal vref vdd vss | vref: about 0.30 V, high impedance (about 80 kohm); only gates may hang on it |

## 2. How it works

- **vref** (bias): a 16-fin, l = 672n copy of the beta multiplier's current (about 1.4 uA, PTAT / R) into 53 kohm
  and a 32-fin diode at l = 336n in weak inversion. The resistor's I R rises with temperature as the diode's vgs
  falls; 53 kohm puts vref at 0.297 V at tt and its drift from -40 to 125 C near 14 mV. The core, its copies and
  vref's devices run at eight times the fins and the length of the first cut (2 fins at 42n and 84n): the
  densities and ratios stay and the offsets' variance falls eightfold, so that vref's sigma over seeds 1..16 at ss
  is 8.3 mV, not 20.7 (vreg's 14.1 mV, not 28.0), which had moved the ring by 5.9 % sigma (doc/failures.md,
  Regulator).
  No filter in bias: the filter needs a driver to charge it at enable, and bias's power row (60 uW, 55 at ff)
  has no room for one.
- **Buffer and filter** (vreg): a unity follower (PMOS pair, 16 uA) drives Rf = 3.5 Mohm into Cf = 2.5 pF
  (vf; Rf Cf = 8.75 us, 18 kHz). A one-shot (os = NOT(od), od = pdb through Ros Cos) holds a transmission gate
  across Rf closed through power-down and for about 0.69 Ros Cos after pd falls (250 / 360 / 160 ns at tt / ss /
  ff by that formula), so the follower charges Cf from 0 V before Rf takes over; the gate's PMOS half takes back
  the NMOS half's charge on release. The width scales with R and C as the follower's Cf / gm does. In power-down
  the follower's output and, through the closed gate, Cf are pulled to 0 V: every enable starts from the same
  state.
- **Why Rf is small**: the error amplifier's input pair leaks about 30 pA from its gate at ss (13 at tt). Through
  Rf it sets vf's dc value I Rf above the follower's output, which vf reaches only over Rf Cf after the
  one-shot, after the band search. 3.5 Mohm keeps I Rf at 0.02 / 0.12 / -0.02 mV at tt / ss / ff, so the search
  measures the ring the loop runs on (row vreg_cal). Rf's noise at vf falls as sqrt(1 / Rf) / Cf above the
  corner, so the small Rf takes the larger Cf.
- **Error amplifier**: PMOS pair (96 fins, about 96 uA) with vf on the diode side and the divider's tap on the
  output side, into a low-voltage cascode NMOS mirror (cascode bias 2 uA, bypassed to vdd by 0.5 pF), so its
  output conductance is the pair's alone. Its current is set by noise: the pair's shot noise over its gm, times
  the divider's 1.95, is most of vreg's own noise, which the ring takes at about 2 /V. The cascode bias's
  bypass holds its noise off vreg above about 3 MHz (with Cf at 2.5 pF it gave 24 % of vreg's noise power at
  10 MHz at ss), and to vdd it keeps the rejection (to vss it fell to 18.4 dB at ss).
- **Driver and pass device**: the amplifier drives an NMOS sink into a 28-fin PMOS diode; the 1536-fin pass
  device (l = 42n) is its 55:1 mirror output. The pass gate sits one vsg below vdd at every frequency, so vdd
  reaches vreg only through the pass device's drain conductance. The diode's current, the load's over 55, is
  about a fifth of vreg's own power.
- **Divider**: 114.3 k over 120 k (2.5 uA): vreg = 1.95 vf plus the amplifier's offset, which puts vreg at ss
  where the ring's bank was sized (0.583 V at the largest load). Compensated: 6.562 pF over the upper resistor
  and 6.25 pF over the lower (equal time constants, 750 ns at tt), so the tap is vreg x 120 / 234.3 at every
  frequency while the resistors' noise is shunted above about 0.2 MHz. No pd switch in series with it (its
  resistance would spoil the compensation); with vreg pulled to vss in power-down it carries nothing.
- **Decoupling**: 350 pF on vreg, and 150 pF through 4.5 ohm (a zero near 240 MHz that damps the loop at ff).

## 3. The load that stands for the ring

vco_vi and the ring on an ideal source, with bias on vdd and its i_vco into vco_vi, the lanes' 8 fF loads and
taps' 1 fF: a hand deck built from bench/osc_probe.sp (tools/hand, wirex = 1, 2026-12-21 19:23-19:24; not
committed: it used private copies of ring and phase_buf with the agreed split supply, the ring and the first
stage of each phase_buf on the source, the output stages on vdd). Mean current over 2-4 ns at 0.600 V, and
dI/dV from the mean over 6-8 ns after a 10 mV step:

| case | corner | f (tap0) | mean current | dI/dV | R | V0 | run (wall, user + sys) |
|---|---|---|---|---|---|---|---|
| largest: code 1, vctrl = vdd - 0.2 | ff | 10.71 GHz | 1.579 mA | 6.469 mS | 154.6 ohm | 0.3559 V | 27.2 s, 27.1 s |
| | tt | 8.24 GHz | 1.187 mA | 4.546 mS | 220.0 ohm | 0.3389 V | 27.6 s, 27.6 s |
| | ss | 6.22 GHz | 0.918 mA | 3.206 mS | 311.9 ohm | 0.3137 V | 22.6 s, 22.6 s |
| smallest: code 63, vctrl = 0.2 | ff | 2.71 GHz | 1.096 mA | 4.278 mS | 233.8 ohm | 0.3437 V | 20.9 s, 20.9 s |
| | tt | 1.72 GHz | 0.838 mA | 3.180 mS | 314.4 ohm | 0.3367 V | 21.0 s, 21.0 s |
| | ss | 1.14 GHz | 0.671 mA | 2.406 mS | 415.6 ohm | 0.3210 V | 18.7 s, 18.6 s |

Bench vreg's loads are I = max(v - V0, 0) / R: the largest of all (ff, code 1) and the smallest of all (ss,
code 63), both at every corner. The ring's bank was re-sized for vreg when the ring moved onto it (issue 13); these currents are those of the
bank at the time of the run.

## 4. Electrical characteristics

All from `signoff sim signoff/saved_band.toml BENCH --corner C` on this 8-core machine: bench bias on 2026-12-21 at
20:20-20:21 (bias.sp as in this release), bench vreg on 2026-12-22 at 21:26 (this release's spice/vreg.sp; every figure it prints is the same in the CI run of
2026-12-22 21:50). Load a:
the largest; load b: the smallest.

### 4.1 vref (bench bias)

| figure | tt | ss | ff | unit | budget |
|---|---|---|---|---|---|
| vref at the corner's vdd | 0.2973 | 0.2980 | 0.2979 | V | row vref_level 0.27-0.33 |
| vref's move for 10 mV of vdd (dc, about the corner's vdd) | 0.40 | 0.68 | 0.31 | mV | <= 1 (architecture; row vref_line) |
| vref at vdd = 0.665 / 0.735 V | 295.8 / 298.6 | 298.0 / 302.4 | 295.6 / 297.9 | mV | |
| vref at -40 / 125 C (the corner's models and vdd) | 302.1 / 290.1 | 309.5 / 298.0 | 297.9 / 287.5 | mV | |
| drift over -40..125 C (max - min) | 12.0 | 11.6 | 10.4 | mV | stated |
| noise at 0.1 / 1 / 10 MHz (.noise, raw, before vreg's filter) | 88 / 73 / 71 | 114 / 90 / 87 | 68 / 59 / 58 | nV/rtHz | |
| bias's power, its own and the three output currents | 43.9 | 39.3 | 55.1 | uW | <= 60 (row bias_power) |
| bias start-up from the ramp / after pd (vref included) | 12.1 / 2.8 | 15.6 / 2.1 | 10.6 / 2.8 | ns | <= 50 |

### 4.2 vreg (bench vreg)

| figure | tt | ss | ff | unit | budget |
|---|---|---|---|---|---|
| vreg, load a, vdd = 0.665 / 0.700 / 0.735 V | 0.5798 / 0.5829 / 0.5862 | 0.5833 / 0.5870 / 0.5916 | 0.5800 / 0.5827 / 0.5856 | V | about 0.60 (0.57-0.60 allowed) |
| vreg, load b, vdd = 0.665 / 0.700 / 0.735 V | 0.5811 / 0.5842 / 0.5875 | 0.5876 / 0.5914 / 0.5961 | 0.5806 / 0.5834 / 0.5862 | V | |
| regulation at 0.665 V: move 0.700 -> 0.665 over move 0.735 -> 0.700, load a | 0.93 | 0.80 | 0.97 | | <= 1.5 (row vreg_regulation) |
| line: move for 10 mV of vdd about the corner's vdd, worse load | 0.97 | 0.22 | 0.80 | mV | 0.2 (design target, not met; no row) |
| rejection vreg/vdd, load a, 1 / 10 / 30 / 100 MHz | 38.4 / 45.7 / 48.9 / 49.4 | 24.6 / 33.3 / 36.0 / 38.9 | 44.0 / 50.5 / 59.2 / 69.7 | dB | >= 20 at ss (row vreg_rejection) |
| rejection vreg/vdd, load b, 1 / 10 / 30 / 100 MHz | 38.2 / 43.3 / 44.6 / 45.5 | 24.8 / 31.7 / 34.8 / 41.0 | 43.9 / 49.8 / 55.5 / 56.5 | dB | |
| least rejection over the four points and both loads | 38.2 | 24.6 | 43.9 | dB | >= 20 at ss |
| own noise at vreg, load a, 0.1 / 1 / 10 / 31.6 MHz (.noise) | 103 / 19.0 / 11.1 / 10.9 | 93 / 22.4 / 16.1 / 14.7 | 116 / 20.3 / 8.1 / 7.9 | nV/rtHz | near 5 (design target, not met) |
| vf - the follower's output at dc (Na1's gate leakage through Rf) | 0.022 | 0.115 | -0.017 | mV | |
| greatest distance from the dc operating point over the band search, 400-844 ns after pd falls, worse load | 0.013 | 0.101 | 0.037 | mV | <= 0.35 (R4-10; row vreg_cal) |
| distance from the final value 400 ns after pd falls (the search's first window), worse load | 0.007 | 0.119 | 0.011 | mV | <= 0.3 (R4-10; row vreg_start) |
| last time 0.3 mV or more off, after pd falls / after the ramp's start (load a) | 128 / 161 | 301 / 199 | 59 / 79 | ns | < 400 (the sequencer's wait) |
| own power at the corner's vdd, load a / load b | 96.7 / 84.1 | 88.0 / 71.2 | 122.6 / 110.3 | uW | <= 100 (row vreg_power): missed at ff |
| own supply current with pd = 1 | 0.165 | 4.08 | 0.044 | uA | row vreg_pd_current <= 5; the IP's < 10 |
| vreg 300 ns into power-down | 1.35 | 22.7 | 0.013 | mV | |
| load step of 30% of each load's current: fall, ringing above the new level (load a) | 0.53 mV, 4.5% | 1.67 mV, 0.0% | 0.38 mV, 19.3% | | about 30% (design target) |

Convergence: the restart at ss with the transient's largest step halved (25 ps against 50; tools/hand on a copy of
bench/vreg.sp, 2026-12-22 21:37) reads 0.1008 mV over the search, 0.119 mV at 400 ns and 300.84 ns to 0.3 mV,
against 0.1011 mV, 0.1189 mV and 300.90 ns.

Cost of bench vreg (signoff sim, `/usr/bin/time`, three benches at once on this machine, 2026-12-21 21:34, with a
1000 ns transient; the transient is 1600 ns since the settling wait grew): tt 35.3 s wall, 0.59 core-minutes; ss
36.6 s, 0.61; ff 37.3 s, 0.62. Bench bias with vref's analyses: tt 14.9 s, 0.25
core-minutes; ss 17.5 s, 0.30; ff 16.6 s, 0.28.

At the crossing fast devices hot at 0.665 V (ff, 125 C, R and C x0.8; signoff sim 2026-12-21 20:28) bench bias
reads 61.82 uW against its row's 60 (60.29 before vref, a hand run of the previous bias.sp the same day: vref's
copy adds about 1.5 uW there), vref 0.2834 V and 0.64 mV for 10 mV.

Loop gain (hand deck, tools/hand, an ac source between the divider's tap and the pair's gate, load a,
2026-12-21 20:17, the design before the amplifier's current tripled and the divider was compensated; not rerun): gain at 10 kHz 40.5 / 24.1 / 47.5 dB, crossing 200 / 64 / 341 MHz, phase margin
68 / 90 / 48 deg (tt / ss / ff). The single injection holds only while the divider's 19 kohm is small against the
pair's gate; read it as a guide.

### 4.3 Plot

![rejection and restart](plots/vreg.png)

Rejection vdd to vreg with the largest load, and vreg's distance from its final value after pd falls, at tt, ss
and ff: bench vreg by signoff sim, 2026-12-22 21:26, through bench/plot_vreg.py (as `make vreg-plot`). The dashed
lines: the 20 dB row, and the 400 ns at which the band search's first window opens and R4-10 reads vreg; dotted:
+-0.3 mV. The step near 250 / 360 / 160 ns (tt / ss / ff) is the one-shot's release.

### 4.4 Area of the ideal capacitors (MOS capacitor at 47 fF/um2, doc/pump.md)

| capacitor | value | area |
|---|---|---|
| Cdec (vreg) | 350 pF | 7447 um2 |
| Cdz (vreg, through Rz = 4.5 ohm) | 150 pF | 3191 um2 |
| Cf (vref filter) | 2.5 pF | 53 um2 |
| Cff, Cb (the divider's compensation) | 6.562 pF, 6.25 pF | 140 um2, 133 um2 |
| Ccn (the cascode bias's bypass) | 0.5 pF | 11 um2 |
| Cos (one-shot) | 100 fF | 2.1 um2 |
| all | 515.4 pF | 10977 um2 |

## 5. Limitations

- **vreg is 0.580-0.596 V, not 0.60 V.** With vreg near 0.60 V at ss (about 67 mV of dropout at vdd = 0.665 V)
  the pass device's drain conductance in weak inversion held the rejection at ss to 16-19 dB (hand runs); at
  0.583 V (82 mV) it is 24.6 dB. The ring's bank is sized at the measured vreg at ss.
- **Own noise 19-22 nV/rtHz at 1 MHz, 8-16 at 10 MHz, 93-116 at 100 kHz**, against a target near 5. At ss by
  device at 10 MHz (.noise by hand, 2026-12-22 21:38, this release): the pair 8.2 and 8.1 nV/rtHz, the mirror 6.9
  and 5.2, the cascode bias 2.0 (bypassed); the compensated divider's own is shunted. Below 1 MHz Rf's own noise
  and the bias's (filtered from 18 kHz) rule; the loop takes that band out of the ring's phase. The first cut
  (32 uA, an uncompensated divider) gave 39-60 nV/rtHz: with the ring on vreg that was 7.8-8.3 ps of jitter, twice
  the locked row. Three attempts (doc/failures.md, Regulator) set the current; vreg's own power at ff is 122.6 uW
  (row 100: missed).
- **The line** is vref's own (0.3-0.7 mV for 10 mV) times 1.95 plus the loop's; 0.2 mV for 10 mV is not met. Over
  the 15 ns that bench osc_supply reads, vf holds still and vreg's own line rules: 0.551 mV for 10 mV with vf held
  at ss, about half through the error amplifier's tail (doc/failures.md, Regulator: vco_supply after four
  attempts).
- **The search and the settled ring**: vreg over the band search stays within 0.013 / 0.101 / 0.037 mV of its dc
  value (row vreg_cal, at most 0.35 mV), about 0.02 % of f at ss. What is left at ss is Na1's gate leakage through Rf (0.12 mV of vf
  at dc, 30 pA at 125 C) less the transmission gate's charge on release; the leakage grows with temperature.
- **Power-down current at ss**: 4.1 uA, the pass device's leakage at 125 C; vreg holds 23 mV after 300 ns.
- **Ringing at ff**: 19% after a 30% load step (100 ps); 38% before the amplifier's current tripled.
