# saved-band jitter budget

Integrated random jitter of the 5.0 GHz clock (N = 20), 10 kHz to 100 MHz, single-sided phase noise. It is an
**estimate from simulated sensitivities and device noise**: the ring's impulse sensitivity function (ISF) from
charge kicks in a transient, each device's noise from ngspice's .noise (thermal and flicker) on the kit's
BSIM-CMG models, each source shaped by the loop's transfer functions in the loop model. It is not the jitter of a
noiseless transient. Reference ideal; the pfd, the divider and the phase buffers add no noise in it.

Bench model (`bench/loop.py model`, noise runs in `bench/sb/noise.py`) makes it at ss, where the locked rows `jitter`
(4 ps) and `jitter_stretch` (3 ps) judge it, and prints `jitter_ps` and the budget by source. At tt and ff no row
reads it, so CI leaves the noise runs out there; `make jitter-budget CORNER=tt` (or ff) runs the same bench through
`signoff sim ... --at jitter=1`, noise runs included, into build/jitter-CORNER/. `make noise-plot
PARAMS=RUN/params.json` (model/plot_noise.py) draws the phase noise by source from a run's parameter file.

## Figures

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

![phase noise by source at ss](plots/phase_noise_ss.png)

L(f) = S_phi / 2 by source at ss (the ss run above; sbmodel jitter's log), dBc/Hz:

| offset | ring | vco_vi | bias | cp | R1 | total | ring free-running |
|---|---|---|---|---|---|---|---|
| 10 kHz | -130.1 | -125.9 | -110.2 | -106.3 | -155.0 | -104.8 | -29.3 |
| 100 kHz | -118.2 | -115.6 | -120.1 | -109.5 | -135.0 | -107.8 | -57.4 |
| 1 MHz | -103.0 | -104.5 | -123.7 | -109.2 | -116.3 | -100.0 | -80.9 |
| 10 MHz | -100.5 | -104.3 | -123.4 | -111.0 | -113.6 | -98.6 | -101.4 |
| 100 MHz | -121.4 | -125.5 | -147.1 | -141.0 | -143.6 | -119.9 | -121.5 |

The ring dominates above the loop's crossing and vco_vi next to it: vco_vi's noise referred to vctrl is 49 nV/rtHz
white at ss (518 nV/rtHz at 10 kHz), 2.7 times R1's 19 nV/rtHz, and it enters after the filter. Below 100 kHz
the pump and the bias (through the pump's i_cp) lead, at levels that add little to the integral.

## Sources and their paths

| source | simulated by | enters the loop as | transfer to the output phase |
|---|---|---|---|
| ring (`ring`) | ISF of r0 (kicks, one transient) x each vco_stage device's noise current into r0 at 16 bias points of a cycle (.noise) | the free-running ring's phase noise | 1 / (1 + L): high-passed |
| vco_vi (`vcovi`) | .noise of bias and vco_vi at the lock point's vctrl, output v(vtn) - v(vtp), referred to vctrl | a voltage at the oscillator's input | 2 pi Kv / s / (1 + L) |
| bias (`bias`) | the bias block's devices in the same two runs: through i_vco into the ring's current, through i_cp and i_amp into the pump | as vco_vi, and as the pump | both |
| charge pump (`cp`) | .noise of the pump with up and dn on together at the lock point's vctrl, output current into vctrl, averaged by the on fraction | a current into vctrl | 2 pi Kv Z(s) / s / (1 + L): low-passed, 2 pi N / Icp in band |
| R1 (`r1`) | 4 k T R1, R1 and T from the parameter file | a voltage in series with R1: C1 / (C1 + C2) / (1 + s tp) at vctrl | as vco_vi |

L(s) = Icp Kv Z(s) / (N s) exp(-s T/2), Z(s) = (1 + s R1 C1) / (s (C1 + C2)(1 + s tp)), tp = R1 C1 C2 / (C1 + C2):
the open loop of rows bw_min_mhz and pm_min_deg (model/loop.hpp, OpenLoop), taken at the N = 20 lock point of
the code the noise runs were made at (the code N = 20 chooses at vcal), with Kv the window table's slope and Icp
the pump's mean there. jitter = sqrt(integral of S_phi) / (2 pi f0), f0 = N f_ref, the sources' spectra read on
40 points a decade (power law between the runs' 41 points) and integrated exactly for a power law between
points (model/noise.hpp).

## The runs (bench/sb/noise.py)

All at the corner's models, temperature, supply and R, C scale, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`,
after bench model's other runs (the lock point needs the window table).

- **lead**: vco_vi and the ring with the lanes' 8 fF loads, vctrl held at the lock point (where the window
  table gives N f_ref, by straight lines between its points), the ring inlined from spice/ring.sp so that its
  nodes r0..r7 are reachable; vco_vi's reference i_vco a current source at the bias's value from the vco run's
  operating point; 2.0 ns, 3 ps steps at most below 0.72 V of supply (ss, tt), 2 ps at ff. Gives the period (16 edge trains, least squares over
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
  C(r0) = Im(Y) / omega at 1 GHz, Y the admittance into r0; q_max = C(r0) vdd.
- **stage**: 16 copies of the vco_stage that drives r0 (inputs r7 and r3, outputs r4 and r0), each with its ports
  and vtp, vtn held at the node voltages of the isf run's last cycle before the kicks, at the ISF's 16 phases;
  the internal nodes (the starved sources xa, ya, xb, yb) free, so their devices' noise reaches r0 through the
  stage as at that instant (quasi-static). The noise currents into r0 of all copies are summed by chained
  CCVS, and ngspice's per-device vectors give each device's total and flicker (`_1overf`) density at each bias
  point; white = total - flicker.
- **vco**: bias and vco_vi, vctrl a source at the lock point (the .noise input), output v(vtn) - v(vtp) (the
  ring's pull-down and pull-up starving gates weighed alike); each device's output density over the run's gain
  refers it to vctrl.
- **pump**: pump, bias and vco_vi as in bench model's pump run, up and dn held on together (as while the pfd's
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

## Cost

`signoff sim signoff/saved_band.toml model --corner C`, 2026-12-20, on this machine while other runs shared it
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

- The reference (ideal), the pfd's and divider's noise, the phase buffers' (after the ring node), the cap
  bank switches' (through the bank capacitors: their Ron C is under 2 ps, so their thermal noise reaches the node
  weakly), gate leakage noise of the next stage's and the buffers' inputs on r0.
- The white noise of vtp and vtn near the ring's harmonics (the stage run holds them; their low-frequency noise
  is in vco_vi's and bias's term).
- The ring's ISF and noise at the other codes and vctrl of N = 16..19, and at the other lock points that
  calibration can leave.
