# saved-band jitter budget

Integrated random jitter of the 5.0 GHz clock (N = 20), 10 kHz to 100 MHz, single-sided phase noise. It is an
**estimate from simulated sensitivities and device noise**: the ring's impulse sensitivity function (ISF) from
charge kicks in a transient, each device's noise from ngspice's .noise (thermal and flicker) on the kit's
BSIM-CMG models, each source shaped by the loop's transfer functions in the loop model. It is not the jitter of a
noiseless transient. Reference ideal; the pfd, the divider and the phase buffers add no noise in it.

**What is in jitter_ps, and what is apart.** `jitter_ps` (rows `jitter` and `jitter_stretch`, the specification's
random jitter) holds the IP's own noise sources: the ring's devices, vco_vi, the bias, the pump, R1, and since
issue 13 vreg's own noise (its error amplifier, pass device and divider, and the bias's vref that it copies),
which reaches the ring through its supply sensitivity K_s (`jitter_vreg_ps`). The **supply line**
`jitter_supply_ps` is not in it: the rms jitter that a stated 1 mV rms of white noise on vdd, 10 kHz to 100 MHz,
would add through vreg's rejection and K_s (and the small direct path K_d that passes vreg by). It scales with the supply noise (ps per mV rms) and belongs to the
user's supply, so it is a line of its own with its own row (`jitter_supply`, at most 1.5 ps at ss, R4-1).

Bench model (`bench/loop.py model`, noise runs in `bench/sb/noise.py`) makes it at ss, where the locked rows `jitter`
(4 ps) and `jitter_stretch` (3 ps) judge it, and prints `jitter_ps` and the budget by source. At tt and ff no row
reads it, so CI leaves the noise runs out there; `make jitter-budget CORNER=tt` (or ff) runs the same bench through
`signoff sim ... --at jitter=1`, noise runs included, into build/jitter-CORNER/. `make noise-plot
PARAMS=RUN/params.json` (model/plot_noise.py) draws the phase noise by source from a run's parameter file.

## Figures

### The ring on vreg (issue 13)

Runs, 2026-12-21 UTC, on this branch with h-vreg's and h-ring's work merged, the machine shared with the other
helpers' runs; every figure is `model.NAME` of the run or a line of its model.log and sbmodel_jitter.log:

- **ss: model@ss 20:42**, commit d119515: h-vreg's vreg redesign (b91983e and its later commits to 35469a4: vref's
  copy at 2 fins) and h-ring's work to 0e75cf0 (e210468: vco_vi's tuning outputs on vdd; the lpf re-centred, R1
  15.6k; Rg 6k), `signoff sim signoff/saved_band.toml model --corner ss --out build/model-ss-last`, 20:42 to 20:47
  (parameters stamped 20:46). The same bench on commit 5e7310c (20:18, before those later commits) read jitter_ps
  8.203 (vreg 7.721) and the supply line 1.163 ps per mV rms.
- **tt: make jitter-budget CORNER=tt**, 20:56 to 21:02 (parameters stamped 21:01), commit 57dac5c (d119515 with
  docs, a no-op merge and a cosmetic line in noise.py). The same on the circuits of 5e7310c (20:24) read jitter_ps
  8.530 and the supply line 0.430 ps per mV rms.
- **ff: make jitter-budget CORNER=ff**, 21:02 to 21:11 (parameters stamped 21:09), commit 57dac5c. The same on the
  circuits of 5e7310c (20:31) read jitter_ps 6.934 and the supply line 0.265 ps per mV rms.
- **ss, vreg's first cut: model@ss 19:29**, commit d0b403b (h-vreg's 4f565d6 and h-ring's abf17df), 19:29 to 19:35,
  before K_d was measured (the line there is K_s H alone).

| figure | tt | **ss** | ff | ss, vreg's first cut | unit | row |
|---|---|---|---|---|---|---|
| jitter_ps, 10 kHz .. 100 MHz (vreg's own noise in it) | 8.556 | **8.309** | 6.859 | 3.358 | ps rms | at most 4 at ss: **missed** (met at 19:29) |
| jitter_vreg_ps (vreg's own noise through K_s) | 8.270 | 7.846 | 6.646 | 1.931 | ps | |
| jitter_ring_ps (ring devices through the ISF) | 1.788 | 2.186 | 1.341 | 2.194 | ps | |
| jitter_vcovi_ps (vco_vi) | 1.141 | 1.463 | 0.956 | 1.488 | ps | |
| jitter_cp_ps (charge pump, an overestimate) | 0.416 | 0.556 | 0.292 | 0.530 | ps | |
| jitter_r1_ps (R1) | 0.334 | 0.456 | 0.270 | 0.442 | ps | |
| jitter_bias_ps (bias, both paths) | 0.162 | 0.216 | 0.061 | 0.208 | ps | |
| share of the variance: vreg / ring / vco_vi / cp / R1 / bias | 93 / 4 / 2 / 0 / 0 / 0 | 89 / 7 / 3 / 0 / 0 / 0 | 94 / 4 / 2 / 0 / 0 / 0 | 33 / 43 / 20 / 2 / 2 / 0 | % | |
| **jitter_supply_ps: 1 mV rms of white vdd noise, not in jitter_ps** | 0.430 | **1.173** | 0.262 | 8.921 | ps per mV rms | at most 1.5 at ss: **met** (missed at 19:29) |
| K_s = df / dvreg at the lock point; over f | 13.726; 2.746 | 10.932; 2.193 | 15.119; 3.022 | 10.586; 2.110 | GHz/V; /V | |
| K_d = df / dvdd with vreg held (the direct path) | +0.028 | +0.115 | +0.018 | not measured | GHz/V | |
| vreg / vdd (ac, the ring's load) at 1, 10, 30, 100 MHz | -34.8, -34.8, -34.7, -34.4 | -23.7, -23.9, -25.6, -31.6 | -39.4, -39.4, -39.4, -39.0 | -2.3, -5.8, -13.6, -23.3 | dB | (bench vreg's row: at least 20 dB at ss) |
| vreg's output noise at 100 kHz, 1 MHz, 10 MHz (its devices and the bias's) | 52.1, 39.2, 38.9 | 61.0, 51.3, 49.5 | 50.8, 30.5, 30.2 | 18.2, 16.8, 11.1 | nV/rtHz | (about 8 would match vco_vi's term) |
| vreg's loaded level; vref | 0.5727; 0.2973 | 0.5842; 0.2980 | 0.5708; 0.2979 | 0.6071; 0.5367 | V | |
| the ring's standing load on vreg: current, slope | 798.1, 3.453 | 651.4, 2.476 | 1024.8, 4.703 | 815.8, 2.686 | uA, mS | |
| lock point: code, vctrl (noise runs) | 15, 0.3637 | 5, 0.2960 | 35, 0.3723 | 6, 0.3237 | -, V | |
| ring in the isf run | 4.99789 | 4.99630 | 4.99965 | 5.01583 | GHz | |
| loop at the lock point: fc, margin | 9.095, 61.2 | 9.872, 59.5 | 10.331, 58.6 | 8.509, 61.3 | MHz, deg | |
| Gamma rms, dc (of r0, 16 phases) | 0.223, +0.002 | 0.219, +0.003 | 0.227, -0.000 | 0.225, +0.002 | | |
| C(r0) (stopped ring, 1 GHz), q_max = C(r0) vreg | 7.06, 4.05 | 5.20, 3.04 | 9.84, 5.61 | 5.57, 3.38 | fF, fC | |
| linearity: +-0.5 against +-0.25 fC, of the peak | 2.4 | 2.9 | 1.2 | 4.2 | % | |
| residual of the settled edges | 0.007 | 0.016 | 0.003 | 0.017 | ps rms | |
| pump on fraction t_reset f_ref | 1.04 | 1.38 | 0.82 | 1.38 | % | |
| ring free-running, L(1 MHz) | -81.3 | -79.6 | -83.2 | -80.0 | dBc/Hz | |
| total, L(1 MHz) / L(10 MHz) | -93.6 / -87.9 | -91.8 / -87.7 | -99.2 / -89.5 | -97.4 / -96.0 | dBc/Hz | |
| supply line, L(1 MHz) / L(10 MHz) | -119.7 / -113.8 | -108.9 / -104.7 | -127.8 / -117.9 | -87.6 / -87.6 | dBc/Hz | |

jitter_ps at tt and ff is printed, not judged (the rows read ss). The two cuts of vreg trade one row for the other.
The first sat near dropout at ss (vreg / vdd -2 to -6 dB from 1 to 10 MHz, where 1 / (1 + L) passes the ring's
supply): the supply line missed by a factor of 6, and its own noise (17 nV/rtHz) was a third of the variance. The
redesign rejects 24 dB at ss and 35 to 39 dB at tt and ff and meets the supply line, but puts 31 to 51 nV/rtHz (at
1 MHz) of its own on the ring's supply, amplified 1.94 times from its divider's tap (doc/failures.md, Jitter): with
K_s 6.5 times Kv at ss, that alone is 7.8 ps, and jitter_ps misses the locked 4 ps row. The ring's own term rose
1.992 -> 2.186 ps against the ring on vdd (its swing is vreg's 0.584 V: q_max 4.54 -> 3.04 fC at ss) and vco_vi's
1.333 -> 1.463 ps. K_d, the path that passes vreg by, is 1 % of K_s at ss, a sixth of K_s |H| near the loop's
crossing; it is the least certain figure of the line: a 10 mV step moved the ring 1.15 MHz at ss, while its two lo
levels differ by 0.77 MHz (a drift, taken out as a straight line). Each miss hangs on vreg's design, not on the
budget's method.

![phase noise by source at ss](plots/phase_noise_ss.png)

L(f) = S_phi / 2 by source at ss (model@ss 20:42; sbmodel jitter's log), dBc/Hz; the supply line is not in the
total:

| offset | ring | vco_vi | vreg | bias | cp | R1 | total | ring free-running | supply line |
|---|---|---|---|---|---|---|---|---|---|
| 10 kHz | -132.6 | -128.4 | -116.2 | -104.6 | -108.4 | -155.5 | -102.8 | -29.7 | -147.3 |
| 100 kHz | -119.9 | -117.8 | -109.4 | -116.9 | -111.4 | -135.5 | -106.3 | -57.1 | -127.4 |
| 1 MHz | -103.8 | -105.8 | -92.3 | -119.4 | -111.1 | -116.9 | -91.8 | -79.6 | -108.9 |
| 10 MHz | -99.8 | -103.3 | -88.2 | -119.6 | -111.5 | -112.8 | -87.7 | -99.9 | -104.7 |
| 100 MHz | -119.8 | -123.5 | -115.9 | -150.0 | -140.8 | -142.0 | -113.9 | -120.0 | -132.0 |

### The ring on vdd (before issue 13)

Runs: bench model through `signoff sim signoff/saved_band.toml model --corner C --out build/signoff/model-C`,
2026-12-20: tt and ss side by side from 19:50 (parameter files stamped 19:56), ff from 20:01 (stamped 20:10).
Every figure is `model.NAME` of that run. The row judges ss only; tt and ff were printed by bench model then, and
now come from `make jitter-budget CORNER=C` (these tt and ff columns are the recorded runs above). The target at tt
on the tree of 2026-12-21 (`make jitter-budget CORNER=tt`, 07:54 to 08:02 UTC, 12.2 core-minutes, 7:19 wall) gave
jitter_ps 1.823 ps (ring 1.309, vco_vi 1.173, cp 0.3102, R1 0.3645, bias 0.0782 ps), the tt column within 0.002
ps; ff was not rerun.

| figure | tt | ss | ff | unit | row |
|---|---|---|---|---|---|
| jitter_ps, 10 kHz .. 100 MHz | 1.825 | **2.517** | 1.384 | ps rms | at most 4 at ss (stretch 3): met |
| jitter_ring_ps (ring devices through the ISF) | 1.311 | 2.002 | 0.898 | ps | |
| jitter_vcovi_ps (vco_vi) | 1.173 | 1.324 | 0.965 | ps | |
| jitter_cp_ps (charge pump, an overestimate) | 0.310 | 0.611 | 0.297 | ps | |
| jitter_r1_ps (R1) | 0.365 | 0.422 | 0.294 | ps | |
| jitter_bias_ps (bias, both paths) | 0.078 | 0.146 | 0.060 | ps | |
| share of the variance: ring / vco_vi / cp / R1 / bias | 52 / 41 / 3 / 4 / 0 | 63 / 28 / 6 / 3 / 0 | 42 / 49 / 5 / 5 / 0 | % | |
| lock point: code, vctrl (noise runs) | 19, 0.3641 | 7, 0.3987 | 43, 0.3677 | -, V | |
| ring in the isf run | 5.00342 | 4.99750 | 5.00233 | GHz | |
| loop at the lock point: fc, margin | 9.517, 60.9 | 7.927, 61.9 | 10.832, 58.7 | MHz, deg | |
| Gamma rms, dc (of r0, 16 phases) | 0.251, +0.002 | 0.251, +0.005 | 0.256, +0.001 | | |
| C(r0) (stopped ring, 1 GHz), q_max = C(r0) vdd | 10.04, 7.03 | 6.83, 4.54 | 14.99, 11.02 | fF, fC | |
| linearity: +-0.5 against +-0.25 fC, of the peak | 1.8 | 3.3 | 0.6 | % | |
| residual of the settled edges | 0.006 | 0.019 | 0.001 | ps rms | |
| pump on fraction t_reset f_ref | 1.04 | 1.38 | 0.82 | % | |
| ring free-running, L(1 MHz) | -83.5 | -80.9 | -85.9 | dBc/Hz | |
| total, L(1 MHz) / L(10 MHz) | -105.2 / -101.3 | -100.0 / -98.6 | -110.3 / -103.5 | dBc/Hz | |

Gamma's scale hangs on q_max, whose C(r0) is a small-signal value with the ring stopped and r0 low (the bank's
code differs by corner: 19 at tt, 7 at ss, 43 at ff); the jitter does not: it uses dphi/dq (Gamma / q_max) directly.
On vdd, q_max was C(r0) vdd. The same bench at ss on this branch before the merges (commit 1a96bc7, model@ss
2026-12-21 19:12) gave jitter_ps 2.497 (ring 1.992, vco_vi 1.333, cp 0.519, R1 0.425, bias 0.207 ps).

## Sources and their paths

| source | simulated by | enters the loop as | transfer to the output phase |
|---|---|---|---|
| ring (`ring`) | ISF of r0 (kicks, one transient) x each vco_stage device's noise current into r0 at 16 bias points of a cycle (.noise) | the free-running ring's phase noise | 1 / (1 + L): high-passed |
| vco_vi (`vcovi`) | .noise of bias and vco_vi at the lock point's vctrl, output v(vtn) - v(vtp), referred to vctrl | a voltage at the oscillator's input | 2 pi Kv / s / (1 + L) |
| bias (`bias`) | the bias block's devices in the same two runs: through i_vco into the ring's current, through i_cp and i_amp into the pump | as vco_vi, and as the pump | both |
| charge pump (`cp`) | .noise of the pump with up and dn on together at the lock point's vctrl, output current into vctrl, averaged by the on fraction | a current into vctrl | 2 pi Kv Z(s) / s / (1 + L): low-passed, 2 pi N / Icp in band |
| R1 (`r1`) | 4 k T R1, R1 and T from the parameter file | a voltage in series with R1: C1 / (C1 + C2) / (1 + s tp) at vctrl | as vco_vi |
| vreg (`vreg`) | .noise of bias and vreg at vreg's output with the ring's standing load: vreg's devices and the bias's (vref) | a voltage on the ring's supply (vco_vi's too) | 2 pi K_s / s / (1 + L): as vco_vi with K_s for Kv |
| supply line (`supply`, not in jitter_ps) | white vdd noise, (1 mV)^2 / (100 MHz - 10 kHz) = 1.0e-14 V^2/Hz, through H = vreg / vdd (.ac of bias and vreg, bias's vref on the same vdd, the ring's standing load) and the direct path K_d | a voltage on the ring's supply, H S_vdd, and vdd itself on vco_vi's tuning outputs, the phase buffers' output stages and the bank's bits | \|2 pi / s / (1 + L)\|^2 \|K_s H + K_d\|^2 S_vdd |

L(s) = Icp Kv Z(s) / (N s) exp(-s T/2), Z(s) = (1 + s R1 C1) / (s (C1 + C2)(1 + s tp)), tp = R1 C1 C2 / (C1 + C2):
the open loop of rows bw_min_mhz and pm_min_deg (model/loop.hpp, OpenLoop), taken at the N = 20 lock point of
the code the noise runs were made at (the code N = 20 chooses at vcal), with Kv the window table's slope and Icp
the pump's mean there. jitter = sqrt(integral of S_phi) / (2 pi f0), f0 = N f_ref, the sources' spectra read on
40 points a decade (power law between the runs' 41 points) and integrated exactly for a power law between
points (model/noise.hpp).

K_s = df / dvreg is the ring's frequency per volt of its supply at the N = 20 lock point (code, vctrl), with vco_vi,
the stages, the tap buffers and the phase buffers' first stages on that supply, as in the IP; the bias (i_vco, vref)
held. K_d = df / dvdd with vreg held is the path that passes vreg by: since h-ring's e210468 the tuning part of
vco_vi has its output devices on vdd, and the phase buffers' output stages and the bank's bits (the logic's
outputs) are on vdd too. The line adds the two as complex numbers, K_s H + K_d, as they act on one vdd. 1 / (1 + L)
= 1 - T is the loop's high-pass that every oscillator source sees.

## The runs (bench/sb/noise.py)

All at the corner's models, temperature, supply and R, C scale, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`,
after bench model's other runs (the lock point needs the window table).

- **vreg_dc**: the op of bias and vreg with a guess of the ring's load, 0.8 mA (vco_vi sinks the bias's i_vco on a
  copy of vreg that does not load it): vreg's level for the supply and pump runs, vref and i_vco. Made first, alone.
- **supply**: vco_vi and the ring (inlined, as in lead below) on an ideal supply through a 0 V probe, stepped
  -5, +5, -5 mV about that level (tanh steps of 20 ps); 1.5 ns lead, then each level's frequency from the 16 edge
  trains of r0..r7 (crossings of half the level) over 0.8 ns after 0.3 ns of settling, and its mean current over
  r0's whole periods there. K_s = (f_hi - mean f_lo) / 10 mV and the load's slope g = dI/dv the same way (the two
  lo levels cancel a slow drift of the ring); the ring's mean current I0 at the middle. Then, vreg held at its lo
  level, vdd +10 mV and back (the bank's bits following vdd): K_d the same way. Five levels, 6.7 ns.
- **vreg**: bias and vreg with the ring's standing load, a noiseless B source drawing I0 + g (v(vreg) - v0): the op
  (vreg's loaded level, which every ring run below holds on an ideal source), the .ac from vdd to vreg (H, complex,
  on the budget's 41 points, the bias's vref on the same vdd) and the .noise at vreg's output (vreg's devices and
  the bias's, by device; vco_vi on its copy of vreg and the bench loads left out). If the loaded level lies more
  than 5 mV from the supply run's, the supply run is made again there (once). The decoupling capacitor is vreg's
  own; the ring's own capacitance on vreg is not in the load.
- **lead**: vco_vi and the ring with the lanes' 8 fF loads, vctrl held at the lock point (where the window
  table gives N f_ref, by straight lines between its points), the ring inlined from spice/ring.sp so that its
  nodes r0..r7 are reachable; vco_vi's reference i_vco a current source at the bias's value from the vco run's
  operating point, vref a source at the bias's; the ring's supply vreg an ideal source at vreg's loaded level (run
  vreg), so that vreg's noise enters once, through K_s; 2.0 ns, 3 ps steps at most below 0.72 V of supply (ss, tt), 2 ps at ff. Gives the period (16 edge trains, least squares over
  the last 0.5 ns) and r0's phase, by which the kicks are timed.
- **isf**: the same deck with gaussian current pulses into r0 (sigma 1.5 ps, 1.8% of a period): at each of 16
  phases spread over 1.12 cycles from -0.06 after r0's rising crossing (the ring's period drifts by 0.1% over
  the run; the spread leaves no gap) a kick of +0.25 fC and two periods later -0.25 fC; at phases 0, 6 and 12
  also +0.5 and -0.5 fC: 38 kicks in one transient of 17.6 ns, 15 ns of kicks after the 2.0 ns lead.
  q_max = C(r0) vdd, 4.5 fC at ss, so a kick is 5.5% (11%) of q_max. Each kick's step in time comes from the crossings of vdd/2 of r0..r7, rising and falling, in the settled windows
  before and after it (from 0.8 periods after a kick, at most 2.5 periods a side, with their own slope and the
  run's cubic drift taken out). Gamma(theta) = 2 pi dt / T q_max / dq, positive when the kick advances the ring.
  Each kick also shows a step of -0.05 to +0.03 ps whatever its sign (the time step's refinement at the pulse,
  doc/failures.md, Jitter): the mean of the +q and -q readings at a phase cancels it. Linearity: the +-0.5 fC
  pairs read within 0.6, 1.8 and 3.3% of the peak of the +-0.25 fC pairs at the same phases (ff, tt, ss).
- **cnode**: the lead's deck with the ring stopped (pd = 1, every stage output low) and an AC current into r0:
  C(r0) = Im(Y) / omega at 1 GHz, Y the admittance into r0; q_max = C(r0) vreg (the ring's swing).
- **stage**: 16 copies of the vco_stage that drives r0 (inputs r7 and r3, outputs r4 and r0), each with its ports
  and vtp, vtn held at the node voltages of the isf run's last cycle before the kicks, at the ISF's 16 phases, its
  supply port at vreg's level;
  the internal nodes (the starved sources xa, ya, xb, yb) free, so their devices' noise reaches r0 through the
  stage as at that instant (quasi-static). The noise currents into r0 of all copies are summed by chained
  CCVS, and ngspice's per-device vectors give each device's total and flicker (`_1overf`) density at each bias
  point; white = total - flicker.
- **vco**: bias and vco_vi, vco_vi's supply an ideal source at vreg's loaded level, vctrl a source at the lock point
  (the .noise input), output v(vtn) - v(vtp) (the ring's pull-down and pull-up starving gates weighed alike); each
  device's output density over the run's gain refers it to vctrl.
- **pump**: pump, bias and vco_vi as in bench model's pump run (vco_vi, which sinks the bias's i_vco, on an ideal
  source at vreg_dc's level), up and dn held on together (as while the pfd's
  reset pulse overlaps), vctrl a source at the lock point; the current into vctrl through a CCVS, 10 kHz to
  10 GHz. Left out: the servo's amplifier and the dummy node's switches (with both sources on, the dummy node
  has no source and the servo runs open-loop, doc/failures.md, Jitter). Averaged by the on fraction
  d = t_reset f_ref (1.38% at ss): d^2 S(f) + d (1 - d) S_hf, S_hf the median of S between f_ref and
  1 / (2 t_reset) (the gating's harmonics fold the white level down). An overestimate: the same open-loop servo
  leaves the dn sources at a larger current in that operating point.

The ring's phase noise (Hajimiri and Lee, "A general theory of phase noise in electrical oscillators": the
cyclostationary noise through the effective ISF Gamma x noise modulation, flicker through its dc value):

    S_phi,ring(f) = 8 / (2 pi f)^2 x sum over devices d of [ <h^2 S_w,d(theta)> + <h sqrt(S_fl,d(f, theta))>^2 ]

h = Gamma / q_max (rad/C), <> the mean over a cycle (trapezoid over the 16 phases), 8 the eight alike stage
outputs with their own devices. A device's flicker is one slow process whose size follows its bias, so it enters
through the dc value of h sqrt(S_fl); the devices' processes are independent, so their terms add.

## Parameter file: the noise section

bench model adds it to params.json after its other runs; `sbmodel PARAMS.json jitter [--csv F] [--log F]` prints
the rows (exit 2 with a message naming the key when the section is missing or broken), and `figures` prints
them too when the section is there.

| key | unit | meaning |
|---|---|---|
| `noise.n`, `noise.code`, `noise.vctrl_v` | -, -, V | the lock point of the runs (N = 20) |
| `noise.f0_hz` | Hz | the ring's frequency in the isf run (mean over the run) |
| `noise.f_hz` | Hz | the grid, 10 kHz to 100 MHz, 10 points a decade, rising |
| `noise.ring.sphi_rad2_hz` (`white_rad2_hz`, `flicker_rad2_hz`) | rad^2/Hz | the free-running ring's phase noise (its two parts) |
| `noise.ring.theta`, `noise.ring.gamma`, `gamma_rms`, `gamma_dc`, `q_max_c`, `c_node_f`, `linearity`, `residual_s` | | the ISF and its reading (not used by the model) |
| `noise.vctrl_v2_hz.vcovi`, `.bias` | V^2/Hz | noise referred to vctrl |
| `noise.pump_a2_hz.cp`, `.bias` | A^2/Hz | current into vctrl, averaged by the on fraction |
| `noise.pump_on_fraction` | - | t_reset f_ref |
| `noise.supply.ks_hz_v` | Hz/V | K_s = df / dvreg at the lock point (run supply) |
| `noise.supply.kd_hz_v` | Hz/V | K_d = df / dvdd with vreg held, the direct path (run supply) |
| `noise.supply.h_re`, `h_im` | - | H = vreg / vdd on `noise.f_hz` (run vreg, .ac) |
| `noise.supply.vdd_rms_v` | V rms | the supply line's white vdd noise over 10 kHz .. 100 MHz (1 mV) |
| `noise.supply.i_load_a`, `g_load_s`, `v_supply_run_v`, `f_supply_run_hz`, `vreg_v`, `vref_v`, `ring_supply_v`, `on_vreg` | A, S, V, Hz, V, V, V, - | the ring's standing load, the supply run's level and frequency, vreg's loaded level, vref, the ring runs' supply (not used by the model) |
| `noise.vreg_v2_hz.vreg`, `.vref` | V^2/Hz | vreg's output noise: its own devices', the bias's (vref) |

## Cost

**Issue 13's runs (vreg_dc, supply, vreg) at ss, before and after.** Bench model at ss through `signoff sim
signoff/saved_band.toml model --corner ss`, wall and core (user + sys of the whole `signoff sim`) from
`/usr/bin/time -f '%U %S %e'`, each run's CPU from its NAME.time in the run folder; the machine shared with the
other helpers' runs (load average 2 to 4 on 8 cores), so the two whole-bench figures differ by more than the new
runs:

| run | bench model: wall | bench model: core | noise runs: core | the new runs: core |
|---|---|---|---|---|
| before: model@ss 19:12, commit 1a96bc7 (the ring on vdd) | 3 min 26 s | 5.80 core-min | 36.8 s | - |
| model@ss 19:29, commit d0b403b (the ring on vreg's first cut) | 5 min 37 s | 8.91 core-min | 65.5 s | 17.2 s = 0.29 core-min |
| model@ss 20:18, commit 5e7310c | 4 min 48 s | 8.08 core-min | 60.4 s | 14.9 s = 0.25 core-min |
| after: model@ss 20:42, commit d119515 (the merged tree) | 5 min 17 s | 8.56 core-min | 69.0 s | 17.4 s = 0.29 core-min |

After, by run (s of CPU): noise_isf 41.3, noise_supply 16.0 (6.7 ns with vdd's own step), noise_lead 4.5,
noise_cnode 2.8, noise_pump 2.1, noise_vreg 0.9, noise_stage 0.6, noise_vco 0.5, noise_vreg_dc 0.5. At 19:29 the
supply and vreg runs were made twice (vreg_dc had no load and put vreg at vdd: doc/failures.md, Jitter); with the
0.8 mA guess since, they run once. The rest of the growth is the ring on vreg and the machine's load (the other
helpers' runs): the vcal and window runs took 52 / 46 / 87 / 56 s before, 88 / 78 / 103 / 95 s at 19:29 and 78 / 67 / 114 / 96 s after.

At tt and ff (`make jitter-budget`, outside CI: the rows read ss): tt 20:56 (commit 57dac5c), 5 min 34 s wall and
9.08 core-minutes, noise runs 60.2 s of CPU (noise_supply 12.3, noise_vreg 1.0, noise_vreg_dc 0.7); ff 21:02, 9 min
14 s and 15.75 core-minutes, noise runs 86.7 s; on the circuits of 5e7310c, tt 20:24, 7 min 06 s and 11.86
core-minutes, noise runs 92.2 s (noise_supply 16.8, noise_vreg 1.7, noise_vreg_dc 1.0); ff 20:31, 9 min 32 s and
15.99 core-minutes, noise runs 77.8 s (noise_supply 19.1, noise_vreg 2.5, noise_vreg_dc 0.7).

**Earlier.** `signoff sim signoff/saved_band.toml model --corner C`, 2026-12-20, on this machine while other runs shared it
(load average 5 to 10 on 8 cores); wall and core (user + sys of the whole `signoff sim`) from `/usr/bin/time -v`,
the noise runs' seconds from the bench's log (cost lines):

| run | bench model: wall | bench model: core | noise runs: wall | noise runs: core |
|---|---|---|---|---|
| ss alone, 19:09 (as many kicks; no noise_cnode yet) | 7 min 09 s | 10.6 core-min | 114 s | 120 s = 2.0 core-min |
| ss beside tt, 19:50 | 8 min 11 s | 12.0 core-min | 140 s | 148 s = 2.5 core-min |
| tt beside ss, 19:50 | 8 min 54 s | 13.5 core-min | 142 s | 157 s = 2.6 core-min |
| ff alone, 20:01 (load average near 10) | 12 min 24 s | 20.2 core-min | 156 s | 159 s = 2.6 core-min |

At ss, 19:50: noise_isf 123.0 s (17.6 ns, 1 ps steps at most), noise_lead 13.3, noise_pump
7.6, noise_cnode 2.5, noise_stage 0.8, noise_vco 0.3 s. The noise runs come after the model's other runs, two at a
time: noise_vco, noise_cnode, noise_lead and noise_isf one after another beside noise_pump, then noise_stage.
They add 2.0 to 2.6 core-minutes a corner against the 3 allowed; the spread is the machine's load (the ring's
transient ran 5.7 to 7.7 s a simulated ns).

Since 2026-12-21 CI makes the noise runs at ss only (bench/sb/params.py, JITTER_CORNERS: the corners of the rows
that read them), and the lead and isf runs take 3 ps at most below 0.72 V of supply (2 ps at ff, where 3 ps stopped
the ring in bench osc). At ss, the same bench before and after (`signoff sim ... model --corner ss`, 2026-12-21
06:46 and 07:12): noise_isf 76.8 -> 46.4 s, noise_lead 8.9 -> 6.7 s; the ISF's Gamma rms 0.2501 -> 0.2499, the
ring's phase noise 0.2% lower at every offset, jitter_ps 2.513 -> 2.511 ps (ring 1.997 -> 1.989, vco_vi 1.324 ->
1.331, cp 0.611 -> 0.613, R1 0.422 -> 0.424, bias 0.1460 -> 0.1465 ps; the loop's crossing at N = 20 moved 7.927 ->
7.990 MHz with the window table, doc/failures.md, CI budget); the committed tree at ss (08:23) printed the same
figures to the last digit. tt and ff left out: 78 to 83 s of noise runs a corner
(model@tt 06:55, model@ff 07:32, before).

## Not in the budget

- Supply paths through the bias: it stays on vdd, so vdd moves i_vco (into vco_vi), vcal and the pump's i_cp and
  i_amp; the supply run holds i_vco as a current source. The supply line counts vdd through vreg / vdd (the bias's
  vref on the same vdd is inside H) with K_s, and through K_d (vco_vi's tuning outputs, the phase buffers' output
  stages, the bank's bits); bench osc_supply measures the whole path at dc.
- The correlation of the bias's noise through vref (in `jitter_vreg_ps`) with the same devices' noise through
  i_vco and i_cp (in `jitter_bias_ps`): the two are added as if independent.
- The ring's own capacitance on vreg and its current's ripple at the ring's frequency (the standing load is its
  mean current and slope); vreg's rejection and noise come from .ac and .noise at one operating point.

- The reference (ideal), the pfd's and divider's noise, the phase buffers' (after the ring node), the cap
  bank switches' (through the bank capacitors: their Ron C is under 2 ps, so their thermal noise reaches the node
  weakly), gate leakage noise of the next stage's and the buffers' inputs on r0.
- The white noise of vtp and vtn near the ring's harmonics (the stage run holds them; their low-frequency noise
  is in vco_vi's and bias's term).
- The ring's ISF and noise at the other codes and vctrl of N = 16..19, and at the other lock points that
  calibration can leave.
