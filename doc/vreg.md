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
- **Buffer and filter** (vreg): a unity follower (PMOS pair, 16 uA) drives Rf = 300 Mohm into Cf = 0.7 pF
  (vf). A one-shot (os = NOT(od), od = pdb through Ros Cos) holds an NMOS switch across Rf closed through
  power-down and for about 0.69 Ros Cos after pd falls (35 / 50 / 22 ns at tt / ss / ff by that formula), so the follower charges Cf from 0 V before
  Rf takes over. No dummy switch takes back the switch's charge: one with source and drain on vf left ngspice's
  operating point unsolved at ff, and without it the start row holds (0.064 mV at ss). In power-down the follower's output and,
  through the closed switch, Cf are pulled to 0 V: every enable starts from the same state.
- **Error amplifier**: PMOS pair (96 fins, about 96 uA) with vf on the diode side and the divider's tap on the
  output side, into a low-voltage cascode NMOS mirror (cascode bias 2 uA), so its output conductance is the pair's
  alone. Its current is set by noise: the pair's shot noise over its gm, times the divider's 1.94, is most of
  vreg's own noise, which the ring takes at about 2 /V.
- **Driver and pass device**: the amplifier drives an NMOS sink into a 32-fin PMOS diode; the 1536-fin pass
  device (l = 42n) is its 48:1 mirror output. The pass gate sits one vsg below vdd at every frequency, so vdd
  reaches vreg only through the pass device's drain conductance.
- **Divider**: 71.4 k over 80 k (3.8 uA): vreg = 1.89 vf plus the amplifier's offset. Compensated: 10.5 pF over
  the upper resistor and 9.375 pF over the lower (equal time constants, 750 ns at tt), so the tap is vreg x 80 /
  151.4 at every frequency while the resistors' noise is shunted above about 0.2 MHz. No pd switch in series with
  it (its resistance would spoil the compensation); with vreg pulled to vss in power-down it carries nothing.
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

All from `signoff sim signoff/saved_band.toml BENCH --corner C` on this 8-core machine, 2026-12-21: bench bias at
20:20-20:21 (bias.sp as in this release), bench vreg at 21:34-21:35 (this release's spice/vreg.sp). Load a: the largest;
load b: the smallest.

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
| vreg, load a, vdd = 0.665 / 0.700 / 0.735 V | 0.5684 / 0.5719 / 0.5754 | 0.5884 / 0.5945 / 0.6012 | 0.5620 / 0.5644 / 0.5670 | V | about 0.60 (0.57-0.60 allowed) |
| vreg, load b, vdd = 0.665 / 0.700 / 0.735 V | 0.5696 / 0.5731 / 0.5767 | 0.5926 / 0.5988 / 0.6054 | 0.5626 / 0.5651 / 0.5676 | V | |
| regulation at 0.665 V: move 0.700 -> 0.665 over move 0.735 -> 0.700, load a | 1.00 | 0.90 | 0.95 | | <= 1.5 (row vreg_regulation) |
| line: move for 10 mV of vdd about the corner's vdd, worse load | 1.07 | 0.98 | 0.70 | mV | 0.2 (design target, not met; no row) |
| rejection vreg/vdd, load a, 1 / 10 / 30 / 100 MHz | 38.1 / 38.1 / 38.1 / 38.2 | 23.3 / 23.4 / 23.9 / 27.1 | 42.3 / 42.3 / 42.3 / 42.2 | dB | >= 20 at ss (row vreg_rejection) |
| rejection vreg/vdd, load b, 1 / 10 / 30 / 100 MHz | 37.9 / 37.9 / 38.0 / 38.8 | 24.2 / 24.5 / 26.1 / 32.1 | 42.2 / 42.2 / 42.2 / 42.1 | dB | |
| least rejection over the four points and both loads | 37.9 | 23.3 | 42.1 | dB | >= 20 at ss |
| own noise at vreg, load a, 0.1 / 1 / 10 / 31.6 MHz (.noise) | 55 / 15.0 / 10.8 / 10.7 | 57 / 19.0 / 16.5 / 15.3 | 54 / 14.6 / 7.7 / 7.6 | nV/rtHz | near 5 (design target, not met) |
| distance from the final value 60 ns after pd falls, worse load | 0.010 | 0.079 | 0.020 | mV | <= 0.3 (R4-10; row vreg_start) |
| last time 0.3 mV or more off, after pd falls / after the ramp's start (load a) | 31.0 / 37.7 | 50.2 / 57.7 | 17.7 / 24.5 | ns | |
| own power at the corner's vdd, load a / load b | 98.7 / 85.5 | 94.5 / 73.4 | 124.6 / 112.0 | uW | <= 100 (row vreg_power): missed at ff |
| own supply current with pd = 1 | 0.089 | 3.95 | 0.0020 | uA | row vreg_pd_current <= 5; the IP's < 10 |
| vreg 300 ns into power-down | 1.31 | 22.3 | 0.013 | mV | |
| load step of 30% of each load's current: fall, ringing above the new level (load a) | 0.54 mV, 5.7% | 1.58 mV, 0.0% | 0.40 mV, 21.1% | | about 30% (design target) |

Convergence: the restart at ss with the transient's largest step halved (25 ps against 50; tools/hand on a copy of
bench/vreg.sp, 2026-12-21 22:52) reads 0.0792 mV at 60 ns and 50.22 ns to 0.3 mV, against 0.0793 mV and 50.22 ns.

Cost of bench vreg (signoff sim, `/usr/bin/time`, three benches at once on this machine, 21:34): tt 35.3 s wall,
0.59 core-minutes; ss 36.6 s, 0.61; ff 37.3 s, 0.62. Bench bias with vref's analyses: tt 14.9 s, 0.25
core-minutes; ss 17.5 s, 0.30; ff 16.6 s, 0.28.

At the crossing fast devices hot at 0.665 V (ff, 125 C, R and C x0.8; signoff sim 2026-12-21 20:28) bench bias
reads 61.82 uW against its row's 60 (60.29 before vref, a hand run of the previous bias.sp the same day: vref's
copy adds about 1.5 uW there), vref 0.2834 V and 0.64 mV for 10 mV.

Loop gain (hand deck, tools/hand, an ac source between the divider's tap and the pair's gate, load a,
2026-12-21 20:17, the design before the amplifier's current tripled and the divider was compensated; not rerun): gain at 10 kHz 40.5 / 24.1 / 47.5 dB, crossing 200 / 64 / 341 MHz, phase margin
68 / 90 / 48 deg (tt / ss / ff). The single injection holds only while the divider's 19 kohm is small against the
pair's gate; read it as a guide.

### 4.3 Plot

Rejection vreg / vdd against frequency and vreg's restart after pd falls, at tt, ss and ff: bench vreg in the CI run
of 2026-12-22 05:36, `bench/plot_vreg.py` on its vreg_ac.txt and vreg_tran.txt (as `make vreg-plot`).

![rejection and restart](plots/vreg.png)

Rejection vdd to vreg with the largest load, and vreg's distance from its final value after pd falls, at tt, ss
and ff (`make vreg-plot`: bench vreg by signoff sim, 2026-12-21 21:37-21:39, through bench/plot_vreg.py). The
dashed lines: the 20 dB row, and the 60 ns at which R4-10 reads vreg; dotted: +-0.3 mV.

### 4.4 Area of the ideal capacitors (MOS capacitor at 47 fF/um2, doc/pump.md)

| capacitor | value | area |
|---|---|---|
| Cdec (vreg) | 350 pF | 7447 um2 |
| Cdz (vreg, through Rz = 4.5 ohm) | 150 pF | 3191 um2 |
| Cf (vref filter) | 0.7 pF | 15 um2 |
| Cff, Cb (the divider's compensation) | 10.5 pF, 9.375 pF | 223 um2, 199 um2 |
| Cos (one-shot) | 100 fF | 2.1 um2 |
| all | 520.7 pF | 11077 um2 |

## 5. Limitations

- **vreg is 0.565-0.592 V, not 0.60 V.** With vreg near 0.60 V at ss (about 67 mV of dropout at vdd = 0.665 V)
  the pass device's drain conductance in weak inversion held the rejection at ss to 16-19 dB (hand runs); at
  0.580 V (85 mV) it is 23.3 dB. The ring's bank is sized at the measured vreg.
- **Own noise 15-19 nV/rtHz at 1 MHz, 8-17 at 10 MHz**, against a target near 5. At ss by device at 10 MHz
  (.noise, 2026-12-21 21:00, the amplifier at twice its first current): the pair 9.8 and 9.7 nV/rtHz, the cascode
  bias 9.6 and its resistor 6.5, the mirror 8.2 and 6.5; the compensated divider's own is shunted. The first cut
  (32 uA, an uncompensated divider) gave 39-60 nV/rtHz: with the ring on vreg that was 7.8-8.3 ps of jitter, twice
  the locked row. Three attempts (doc/failures.md, Regulator) set the current: 16.5 nV/rtHz at 10 MHz at ss gives
  jitter_ps 3.92 with the ring on vreg, at 124.6 uW of vreg's own at ff (row 100: missed).
- **The line** is vref's own (0.3-0.7 mV for 10 mV) times 1.89 plus the loop's; 0.2 mV for 10 mV is not met. Over
  the 15 ns that bench osc_supply reads, vf holds still and vreg's own line rules: 0.551 mV for 10 mV with vf held
  at ss, about half through the error amplifier's tail (doc/failures.md, Regulator: vco_supply after four
  attempts).
- **Slow drift of vf after enable**: the pair's gate leakage through Rf puts vf +0.70 / +3.00 / -0.37 mV off the
  follower's output at dc (tt / ss / ff, .op by hand, 2026-12-21 20:18), reached over Rf Cf = 0.21 ms after the
  switch opens; vreg follows by 1.94 times that (+1.4 / +5.8 / -0.7 mV), far slower than the band search's
  windows, and the locked loop tracks it (about 1.2% of f at ss). The row reads vreg against its value 400 ns
  later; the dc figures of 4.2 hold the drift. A smaller Rf trades it for more noise at 100 kHz.
- **Power-down current at ss**: 3.8 uA, the pass device's leakage at 125 C; vreg holds 22 mV after 300 ns.
- **Ringing at ff**: 21% after a 30% load step (100 ps); 38% before the amplifier's current tripled.
