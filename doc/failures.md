# saved-band: design failures

Each failure met while designing, with its cause and its fix, grouped by block. The run that showed it is named.

## Oscillator: ring, vco_vi, vco_stage, cap_bank, phase_buf, tap_buf

- **Unstarved latch froze the ring** (prototype ring of small stages, tt, ideal starving current 20 uA: no
  oscillation in 6 ns). Cause: the cross-coupled pair ran from the rails while the main inverters were starved,
  so at low current the latch out-drove them. Fix: the latch shares each output's starved rails (xa/ya, xb/yb),
  so the main : latch ratio holds at any current; the same prototype then ran at 2.3 GHz at 20 uA.
- **Plain 2^i bank steps 7% at the major carry** (first full ring, tt, codes 31 and 32 at vcal: 3.617 and
  3.372 GHz, against a window span of 5.4%). Cause: every bottom plate carries the same 0.15 fF wire, so the
  small bits' capacitors are divided down far more than the large ones' when off: bit 5 added over 70 x bit 0.
  Fix: capacitor values that solve C^2 / (C + Cp) = 2^i x LSB (cap_bank.sp), with the wire taken at 1.5 x so
  that doubled wires leave at most 1.8 LSB at a carry and single wires at least 0.3 LSB.
- **Gain and speed spread over the corners** (quick corner runs with a corner-fixed 190 uA from i_vco: Kv/f at
  code 32 0.27 /V at tt, 0.155 at ss, 0.45 at ff; f(1) at ff below tt). Cause: with a fixed current the ring is
  current-limited at ff (d ln f / d ln I above 1) and device-limited at ss, and the 1/R transconductor tilts the
  same way. Fix: three quarters of the ring's current from an NMOS at vgs = vdd, which tracks the devices (less
  current at ss, more at ff). Bench osc: Kv/f 0.248..0.255 /V at ss with doubled wires, 0.265..0.270 at tt,
  0.282..0.289 at ff.
- **No overlap at ss with doubled wires** (first run of bench osc, ss, wirex = 2: overlap_min_mhz = 0.6 at codes 15
  and 16, where the window spanned 172 MHz). Cause: a single NMOS transconductor is off below about 0.3 V, so the
  lower part of the window tuned almost nothing, and the carries grew with the wires (above). Fix: a PMOS
  transconductor, the NMOS's mirror image, that tunes the lower half of the window. After the latch change
  (below) the same run gave 14.3 MHz at codes 7 and 8; the wire taken at 1.5 x (was 1.3 x) in the bank's
  weights and 8.7k (was 9k) of degeneration gave 24.8 MHz.
- **Band 0 at vcal not measured at start-up** (first run of bench osc at ss with doubled wires: "too few edges at
  code 0"). Cause: the ring needs about 1 ns to start from its DC operating point, longer than the first level.
  Fix: the first level has 1.5 ns more; the ring still starts with no kick.
- **A weak latch let the common-mode state hold** (first runs of bench ring_start at tt and ss, latch 8 fins
  against a 32-fin main: both common-mode copies static, ck0 swinging 3e-11 of vdd; the stage outputs rested at
  0.556 V and 0.096 V). Cause: in that state the fighting main and latch hold each output near a rail, where the
  latch has no gain to pull the two outputs apart. Probes at ss, code 63, with stage 0's outputs 10 mV apart:
  latch 8 and 12 fins held the state, 16 broke it. Fix: the latch at half the main. With the main at 32 fins that
  cost a third of the speed (f(1, vcal) 7.1 to 4.9 GHz at tt), so the main went to 16 fins and the latch to 8: the
  starving devices set the current, and the ring's own load per node halved. Bench ring_start: 12 of 12 cases
  oscillate at tt, ss and ff. Also found: without the 10 mV seed, a symmetric simulation stayed on the unstable
  common-mode state (32 : 16 ring, ss, code 63), so the deck keeps the seed.
- **Floating bottom plates drift after a switch opens** (ring at tt, code 1 from the DC point: f fell 0.3% over the
  first ns). Cause: an off switch's plate swings below ground, the switch conducts backwards and pumps the plate
  up until leakage balances it. A resistor from each plate to its node (400 k / 2^i) stopped the drift but
  shunted the bank (f(63, vcal) rose from 3.75 to 4.45 GHz) and was taken out. Left as it is: after a code step
  the drift is under 0.02% a period from the second period on (tt, codes 31 and 32), and the calibration's
  windows of k = 16 reference periods are far longer. Open: a plate bias that does not load the node.
- **Transients abort at 4 ps steps** (bench osc drafts at tt and ff: "timestep too small ... trouble with node
  i_vco", the same with a resistive sink, gear integration, KLU or looser tolerances). Not a circuit fault found:
  the decks run with 2 ps steps at most (about 60 a period at 8 GHz), which sets bench osc at about 4 to 6
  minutes a corner.

## Pump: bias, pfd, cp, lpf

- **pfd reset pulse out of 30-60 ps at ss.** bench/pfd.sp (tools/hand, three corners), all-plain reset path (NAND,
  inverters, NOR with rst): 32.7 / 43.8 / 62.3 ps at ff / tt / ss. Cause: plain gates are 1.42x slower at ss and
  0.73x at ff than at tt (delay table), a spread of 1.9 that the 30-60 ps window cannot hold with margin. Fix: the
  reset NAND's pull-down is starved by a 20-fin NMOS with its gate at vdd/3 (ideal divider); a FinFET at vgs =
  vdd/3 conducts more hot than cold, so that stage is faster at ss: 39.0 / 42.9 / 50.2 ps (signoff sim, pfd).
- **pfd t_ld spread 64-176 ps, lock window 34 ps at ff.** Same deck, t_ld from four inverters into 2 fF ideal caps:
  64 / 107 / 176 ps (ff / tt / ss); the lock window (t_ld less the reset pulse) fell to 34 ps at ff, next to the
  30 ps readings that must stay 0. Cause: gate spread and cscale together. Fix: stages 1 and 3 starved at vdd/3 as
  above, 1 fF on stage 2: 91 / 99 / 102 ps.
- **Step collapse on ASAP7 (ngspice "Timestep too small", step 1e-23 s).** pfd deck with trapezoidal integration
  and a 4 ps largest step stopped at 31.93 ns at every corner (trouble with node vfbs#branch, a source driving
  only gates); bias_lpf at ff on pd's 20 ps fall (node xb.pdb); bias at ff on a 100 ps pd fall. The place moves
  with any change of step or edge; Newton fails at a quiet moment or mid-edge, not on the physics. Cause: not
  found; the 1 pA current tolerance on sources and gate-driven nodes is involved (abstol = 1 nA cures the pfd
  deck; chgtol = 1e-16 cures bias and bias_lpf). Fix: pfd deck trapezoidal with abstol = 1e-9; bias and bias_lpf
  Gear with chgtol = 1e-16 (bias_lpf also abstol = 1e-9, it reads voltages only); pd and cal edges of 100 ps. A
  deck that stops short prints run_complete = 0 and fails its row.
- **Current probes 30% off after an edge (trapezoidal ringing).** bench/bias.sp at ff, trapezoidal: i_amp read
  5.15 uA before a pd cycle and 3.59 uA after, with every node voltage equal to 6 digits. Cause: the trapezoidal
  rule leaves an undamped current alternating in sign in the FinFETs' capacitances after a step; a probe samples
  it. Fix: Gear integration in every deck that reads a current (bias, cp, lpf); the same probe then reads 5.147 uA
  throughout. The loop bench's power and pump-current readings should do the same.
- **bias drew 14 uA with pd = 1.** Hand op at pd = 1 (tt). Cause: the divider was cut at both ends, so vref
  floated at 0.43 V; with x at vdd, Ab's input pair conducted backward into the grounded i_cp gate. Fix: the
  divider is cut at the top only, so vref falls to 0 with pd: 5.4 / 123 / 1.6 nA at tt / ss / ff (bench bias).
- **bias: i_cp started 40 ns late and vcal dipped up to 100 mV at each pd restart.** bench/bias.sp at ff, first cut:
  start-up after pd 25-37 ns. Causes: Ab (1.25 uA tail) slewing 200 fF on the i_cp gate; vref rising through a
  20 fF filter (5 ns) while Ac pulled vcal toward it. Fix: Ab tail 2.5 uA into 50 fF, the vref filter removed:
  start-up after pd 4.7 / 5.3 / 3.6 ns (tt / ss / ff), vcal dip about 1 mV.
- **vcal time constant 6.3 ns at ss (budget 5 ns).** Hand DR3 run (bias + lpf, pd released at the ramp's end),
  first cut: Ac gain about 4 (150 kohm load, 2.5 uA tail), C1 switch 64 fins (0.30 kohm at ss). Fix: Ac tail
  5 uA, load 220 kohm (gain about 10; the cal = 0 loop still settles with 13% undershoot at ff), C1 switch 96
  fins (0.20 kohm): 3.57 ns at ss, 1.66 at tt, 0.75 at ff (bench bias).
- **bias power 59-61 uW at ff (budget 60, output currents counted).** Hand op, after the faster Ac. Fix: R_b
  carries 5 uA, mirrored 1:2 to i_cp, and the trip-point replica inverter at l = 84n: 53.2 uW at ff.
- **cp amplifier offset 10.9 mV at the top of the window.** bench/cp.sp at tt, first cut with l = 42n input pairs
  and l = 84n mirrors: A2 10.9 mV, A1 8.1 mV at vctrl = vdd - 0.2 (ss worse). Cause: drain-induced barrier
  lowering of short input devices whose drains sit at different levels when only the NMOS pair is alive. Fix:
  pairs and mirrors at l = 252n: A1 / A2 at most 6.0 / 6.7 mV (ss), 4.1 / 4.2 mV (tt).
- **pfd + cp delivered 0.35 fC a period at zero phase error (a 7 ps static phase error).** Hand run of pfd into
  cp (now bench/pfd_cp.sp), tt and ss, isel = 01. Cause: each transmission gate's n side switched 4.2 ps after its
  p side: the n side's drive comes from upb through a NOR, the p side's from up through a NAND, and upb trails up
  by the pfd's output inverter. With ideal aligned inputs the pump delivered -0.01 fC, with 6 ps of skew 0.57 fC. Fix: the NAND paths' first buffer stage
  is one fin instead of three, so both sides of each gate switch together (-1.7 ps left): offset 0.07 / 0.02 /
  0.01 ps at tt / ss / ff (bench pfd_cp).
- **No operating point for bias + pfd + cp at ff with rst = 0.** Hand run; gmin and source stepping fail. Cause:
  at DC the pfd's reset loop (up and dn set, reset clears them) has a mid-rail equilibrium (pfd alone: up = dn =
  0.41 V at tt), which the solver cannot leave. Fix (benches): hold rst = 1 at the start, as the sequencer does;
  the loop bench should do the same or set the pfd's nodes by .ic.

- **Pump offset -48 to +43 ps, sigma 25 ps over seeds (R3-3, R3-11).** Run: pfd_cp_mm@tt (signoff sim,
  2026-12-20, the cp of issue 5, mm = 1, seeds 1..16): sigma(dI/I) 17.2%, zero-charge offset sigma 25.4 ps,
  |mean| + 3 sigma 76.5 ps, Icp 35.3 to 60.0 uA. The offset followed dI/I (-1.4 ps per %) seed by seed. Cause: the
  dn sources' gate came from a quarter-size replica (5 and 4 fins) balanced by A2, so four small devices set
  dI/I; charge shared at the swap was not the main part. Fix: no replica; a servo sets vbn from the main
  sources' own idle balance in the dummy node (the dummy node sits where that balance puts it, A1 removed), so
  dI/I rests on the servo's offset through the sources' output conductance: sigma(dI/I) 0.49%, offset sigma 2.6
  ps, 7.8 ps at 3 sigma (pfd_cp_mm@tt by hand, 2026-12-20).
- **Widened driver stages moved the zero-charge point by 4-6 ps.** Runs: pfd_cp@tt by hand with the first
  buffer stages of the NAND and NOR paths at 2/4, 2/6, 2/8 fins (1/3 before): pump_offset_ps 3.7, 4.9, 6.2 (0.33
  with 1/3). Cause: the n and p sides of each switch no longer switch together (the earlier failure "pfd + cp
  delivered 0.35 fC"). Kept 1 and 3 fins; their mismatch is in the sigma above (with the pfd at mm = 0 the cp
  alone gave 2.8 of the 3.0 ps sigma, 2/6 stages).
- **Icp fell 9-11% across the control window (R3-10).** Run: bench cp at ss (issue 5 cp, 43.0 to 48.3 uA); a
  scratch sweep of a PMOS mirror at ss and tt: l = 21n to 252n, 40 to 160 fins, span 4.9% at best at ss (l = 84n,
  160 fins), 6.1% at tt; a longer channel did not raise the output resistance on this kit and raised vdsat.
  Cause: the up sources' drain follows vctrl while their mirror diode's does not. Fix: the up sources' gate comes
  from a reference loop that holds a reference PMOS, carrying i_cp, at vctrl behind a switch like the sources';
  bias's i_cp output is cascoded so that its current does not follow vctrl.
- **Slow-cold operating point of bench cp failed (R3-12).** Run: bench cp at SS models, -40 C, 0.665 V (hand
  header): a DC sweep at isel 10 with up = 1 stopped at vx = 0.55, "timestep too small; trouble with node
  xbias.pdb", and every later analysis in the deck failed from the NaN left behind (the transient's op too).
  Cause: xbias.pdb is only the first node of the matrix; every node was NaN. The dummy node below vctrl turned
  A1's PMOS input off, and A1's NMOS mirror diode (a1ya) carried only leakage (about 1e-15 A at -40 C): a gate
  node that only leakage set. A 1 Gohm bleeder on that node alone let the deck run. Fix: A1 is gone; every
  mirror or fold diode of the pump's amplifiers carries a 20 Mohm bleed (15-20 nA), and bias's new cascode gate
  is held at 0 by pd. Row cp_run_slow_cold keeps the case.
- **Slow-cold op failed again in the en-low leakage sweep.** Run: bench cp by hand at SS models, -40 C, after
  the fixes above: the DC sweep with en = 0 and up = dn = 0 stopped at its first point ("trouble with node
  xbias.pdb"). Cause: with en = 0 and up = 0 both devices of the NAND(up, en) stack are off and its middle node
  floats (the NOR's PMOS stack likewise); 1 Gohm on those four nodes cured it. Fix: a 1-fin device on each
  stack's middle, gated by en (enb), holds it to its rail while en = 0.
- **Amplifier offsets 15-17 mV at the window's ends (ss, fast-hot).** Runs: bench cp at ss and at FF models,
  125 C, 0.665 V by hand, plain rail-to-rail amplifiers with a mirror per input pair: servo 15.3 / 17.5 mV,
  reference 36 / 16.8 mV. Cause: at each end one input pair is off and the other's mirror rests 0.1-0.26 V
  from the gate voltage that the sources need, against a gain of 5-15. Tried: dn sources at 0.78 uA a fin
  (servo 6.5 mV at ss), a 190 kohm level shift in one mirror (reference 4.6 mV at tt/ss/ff but 16.8 mV
  fast-hot). Fix: both halves folded into one output mirror of the driven sources' own density and length, so
  its rest point is the needed gate voltage at every corner: 3.2 mV at most at ss and fast-hot.
- **lpf off leakage 1.07 nA at ss (budget 1 nA).** Run: bench lpf@ss by hand after the cal switches were
  widened to 32 and 192 fins for the larger C1. Fix: 24 and 160 fins: 0.88 nA, and tau_vcal 4.55 ns at ss
  (bench bias by hand).

## Counting: div23, divider, cnt_gate, tff, ripple

- **Plain TSPC divider fails below 0.85 GHz at ss (a limit, kept).** Run: bench/div_limits.sp by hand at ss
  (`tools/hand ss bench/div_limits.sp`): N = 31 divides right down to 0.85 GHz, wrong at 0.7 GHz (first cut and
  final cell alike). Cause: in the last cell a clock phase lasts up to 11 input cycles (15.7 ns at 0.7 GHz);
  stage 1's node x floats low while the clock is
  high, leaks up through the clocked p-device (0.1 V in a few ns at 125 C), turns the stage-2 n-device partly on
  and lets y droop, so z flips. Decision: the design point is 2.0 GHz (2.35 x margin), so no keepers. Tried: a
  clocked n keeper on x driven by y (both flip-flops): 0.7 GHz then worked, 0.5 GHz still failed, and the
  fast limit at ss fell below 15 GHz (the keeper fights x at each evaluation); not kept.
- **Operating point failed at ff -40 C (NaN in the model).** Runs: bench/div.sp at ff (first cut of div23),
  bench/cnt.sp at ff (first cut of tff), and an operating point of the divider with fin high in reset (scratch
  deck at ff). Cause: high-impedance nodes whose voltage only leakage sets (near 1e-11 S at -40 C): nodes
  between two p-devices in series that are both off (div23's Mb.pb leg with p = 0, its precharge p-device in
  series with the reset p-device, its clocked p-device in series with the logic's; the pull-up stack of a
  NOR(s, clr) in the tff's slave while clear), and x_m floating in reset; ideal 10 G bleeders on those nodes
  made it converge, which located them. Fix: no such stacks and no floating node in reset: div23's stage 1
  takes x = l (a static NAND) through one clocked p-device, the precharge is fed from rstb = NOT(rst), g =
  NAND(M, p) is a static gate and x_m is held low in reset; the tff's slave is q = NOT(s) with s forced high
  by a p-device in clear (cnt_gate's flip-flops alike). The divider's operating point now converges in reset
  with fin high or low and any p at tt, ss and ff; with rst = 0 it has no defined state, so decks start with
  rst = 1. Cost: the fast limit at ss fell from 14 to 12 GHz (bench/div_limits.sp).
- **'Timestep too small' at ff and ss with 5-10 ps steps.** Runs: bench/div.sp at ss (step 10 ps) and ff
  (steps 4-5 ps), a scratch ripple deck at tt (8-10 ps). Cause: trapezoidal ringing on sub-fF nodes (node
  voltages alternate by 5-10 mV step to step), then Newton fails near a static node; ngspice's default chgtol
  (1e-14 C) is 30 times the charge of such a node, so the step control does not see it. Fix: div deck steps at
  most 5 ps and 50 a cycle with `.option chgtol=1e-17`; cnt decks at most 4 ps (tested at tt, ss, ff).
- **A failed computation printed e = 2.718 as a figure (bench).** Run: bench/cnt.sp at ff while the operating
  point failed. Cause: ngspice's constants (e, c, i, h) answer for a vector whose `let` failed. Fix: no
  vector named as a constant; every error figure starts at 1000 and is set to 0 only when the run reached its
  stop time.

## Loop

Bench loop (bench/loop.py, bench/loop_behavioural.sp) and the top parent spice/saved_band.sp. Runs are named
`deck@corner` (tools/hand) or `loop@corner` with the run inside the bench (cal, fit, settle, tran).

- **The behavioural loop swung by -940 and +520 ps before settling.** Run: loop_behavioural@tt, first version.
  Cause: the deck did not hold the pfd at the start, so the fb edge at 0.1 ns, 3.9 ns before the first ref edge,
  set dn for 3.9 ns and pulled vctrl far down. Fix: rst holds the pfd until 2 ns, between edges, as the
  sequencer releases it; the 100 ps step then stays within +-20 ps from 20 ns on (spe_ps 0.22).
- **A full transistor settling run does not fit the CI budget.** Run: loop@tt, run tran (the whole saved_band,
  775 FinFETs, 1 ps steps): 994 s for 44.5 ns, 22 s a simulated ns on the shared machine (22 to 26 s a ns
  in the whole-saved_band runs of that day). From a 100 ps error the loop needs 80 to 100 periods to settle to
  its static error (320 to 400 ns): 2 to 2.5 hours a corner. Fix: the two runs of architecture.md (settling
  with the fitted oscillator and divider; ten periods on transistors alone). The whole saved_band has 775
  devices against the 400 that the plan assumed: cnt_gate (114) and cp (110) are the largest leaves.
- **ngspice stalled at the corners of pulse and pwl sources.** Runs: loop@tt runs fit and tran with behavioural
  stand-ins, settle with the transistor pfd and bias. "Timestep too small" at 35.995 ns (the start of a ref
  edge), 14.18 ns (the start of a ref falling edge), 3.98 ns (a vctrl step) and 2.02 ns (the pfd_rst release).
  Cause: the step is cut to land on each breakpoint, and Newton then fails on the kit's models. Fix: every
  time-varying source of the bench (ref, the fitted fb, resets, code bits, vctrl steps) is a B-source with tanh
  edges and no breakpoints.
- **ngspice stalled with steps above 5 ps in the settling run.** Run: loop@tt, run settle with the transistor
  pfd and bias: tmax 20 ps gave "timestep too small" at 0.22 ns with trap, a silent stop (exit 0) at 0.12 ns
  with gear, and a silent stop at 2.01 ns with chgtol = 1e-17; tmax 10 ps stopped at 2.01 ns. Fix: tmax 5 ps
  (400 ns in 360 to 440 s at tt); every run is checked against its stop time, which caught the silent stops.
- **The settling run's operating point failed at ff.** Run: bench/loop.py at ff through the corner's header
  (by hand): gmin and source stepping failed. Cause: the smooth reference sat at vdd/2 at t = 0 (a sine at
  zero), so the pfd's ref input was at its threshold in the op. Fix: ref and fb edges at T/4 + k T, both low at
  t = 0; the op then converged (by gmin stepping).
- **The settling run stalled at ff with trap.** Same run: "timestep too small" at 7.09 ns (trap), 3.52 ns (gear),
  51 ns (trap, chgtol = 1e-17) and 17 ns (trap, rshunt = 1e12), the trouble node each time inside bias (pdb,
  vn). Fix: gear with chgtol = 1e-17 (the charge tolerance the counting decks use), tmax 5 ps: the 324.5 ns
  run completes at ff. Gear took 480 s against trap's 276 s at ss, so the settling run tries trap first and
  runs again with gear when trap stalls; the log says which; the ring runs keep trap (gear damps an oscillator).
- **The ten transistor periods did not start in lock.** Run: loop@tt, run tran: the first fb edge came 78 ps
  earlier than in the separate run (align) that had measured it to place the reference. Cause: the ring starts
  from the op's metastable point, so its phase follows the step sequence, which the reference source changed.
  Fix: one run: it stops at the first fb edge (`stop when`), sets the reference from it (alter of a source that
  the reference reads), and resumes; the bench checks that the first fb edge is the one the reference follows.
- **The first fb period after a divider reset is 16 ring cycles, not N.** Run: loop@tt with the transistor
  divider (as spice/divider.sp says: fb rises after edge 16, then every N). A reference placed at the first fb
  edge plus 4 ns assumed N. Fix: the reference is placed from the first fb edge F0 and the periods are counted
  from F0 on, where every period is N cycles.
- **A ring-frequency measure found too few edges.** Runs: loop@tt, run cal (coarse), after the ring was
  slowed: ck0 alone had 2 rising edges in the 0.7 ns window at code 62 (3.1 GHz); loop@ss: no phase had two
  rising edges in it at code 62 (1.46 GHz). Fix: f from the rising edges of all eight phases, and the coarse
  run's levels 1.6 ns with a 1.3 ns window.
- **The settling run's static error read 0.7 to 1.3 ps off after 240 ns.** Runs: loop@tt, run settle, 60 and
  100 periods: the 10-period mean was -9.6 ps at 240 ns against -8.9 ps at 400 ns (an earlier cp), and -1.19
  against +0.13 ps (the cp of the final run), still drifting 2 ps a 10 periods at 240 ns. Cause: the slow
  tail of the R1-C1 zero (R1 C1 = 82 ns). Fix: 80 periods (320 ns), where the mean was within 0.4 ps of its
  400 ns value and drifted 0.4 ps a 10 periods; settled means the last two 10-period means within 1 ps.
- **The ten transistor periods failed their operating point at ff (cause found: the cold operating point,
  below).** Run: bench loop at ff in the CI run of 2026-12-20 (run tran): "Transient op failed, timestep too
  small ... trouble with node xdut.xbias.pdb"; reproduced by hand on 2026-12-20 (run (b) deck at ff, code 30).
  Fix: run (b) has no operating point any more (next note); by hand at ff its start runs (a 14 ns run of the
  start with the ring free, and the final deck's first 0.5 ns).
- **The cold operating point: Newton diverges, and below about -25 C nothing recovers it.** Runs (by hand,
  2026-12-20, SS or FF models at -40 C and 0.665 or 0.735 V): the divider alone in reset (4 div23, op),
  bench cp's DC sweeps, run (b) at ff. What was measured: (1) a lone inverter at SS needs gmin stepping at
  -30 and -40 C, not at -20 C; (2) with a copy of the kit's BSIM-CMG compiled with a report of every
  evaluation, the divider's op at SS -40 C goes from a sane first iterate (all nodes in 0..0.665 V) to node
  voltages of 2.9e6 V at the second Newton iteration and 3.5e17 V at the third; device outputs overflow and
  the fourth solution is NaN at every node. No device returns NaN at a real bias (one FinFET swept over
  -30..30 V on every terminal at -40 and 25 C: all finite). (3) At -20 C the same first Newton run diverges
  the same way, and dynamic gmin stepping then recovers it; at -40 C gmin stepping, true gmin stepping and
  source stepping all fail. (4) A one-fin off device conducts about 1e-11 S at -40 C (5e-12 A off, SS and
  FF); `.option rshunt=1e10` (0.1 nS on every node) lets the divider's op converge, 1e11 and 1e12 do not,
  and 1e10 does not rescue run (b) at ff. (5) Shunting nodes one at a time: no single node or node kind
  holds the failure (a greedy search kept 44 of the divider's 88 nodes). Cause: a simulator stall, not a
  circuit fault. The kit's BSIM-CMG is a Verilog-A model through OSDI with no limiting of Newton's steps
  (ngspice's own MOS models limit them), so from the zero first guess the solver jumps by kilovolts in any
  deck of a few dozen FinFETs; cold, the nodes that only off devices drive conduct near 1e-11 S, and gmin
  stepping's last step (the diagonal gmin taken away) fails there. Fix in bench loop: run (b) starts with
  no operating point (`uic`) from every node at 0 V, where every source is at t = 0: the supply rises at
  0.1 ns (20 ps), every held control level follows v(vdd), vctrl and the R1-C1 node are held at the locked
  value (scaled by the supply) by a 0.1 S bench conductance until 5.5 ns, and the divider is released at
  6 ns. The bias starts from the ramp through its own start-up leg (ff: bias core settled at 0.5 ns, vcal
  at 3 ns, i_cp at 4 ns, the ring at 3 ns); an op at 0 V supply still needed source stepping, and an .ic of
  vctrl there made it fail, hence uic. Proposed for the block decks that stop cold (div, cnt, cnt_long: h-count;
  cp, bias: h-pump): the same start, a transient from 0 V with the supply ramped and held inputs following
  it, stated in the deck; for cp's DC sweeps, measure in a transient from such a start, because a shunt
  large enough to converge (0.1 nS, about 0.07 nA a node) is not small against its 5 nA leakage row.
- **The ring runs' operating point failed at ff with the new bias.** Run: loop@ff (signoff sim, 2026-12-20, bias
  with the cascoded i_cp of branch h-pump): run fit, "Transient op failed ... trouble with node i_cp";
  `.nodeset v(vcal) = vdd/2` (bench model's retry) did not help this deck. Cause: the cold operating point
  (above). Fix: a ring run whose operating point fails runs again from 0 V with the supply ramped and no
  operating point, its schedule 4 ns later and its times given back shifted (bench/sb/blocks.py); fit at ff
  then gave locked vctrl 0.3674 V, Kv 1.4564 GHz/V and a divider delay of 8.5 ps, against 0.3673 V, 1.4554
  GHz/V and 8.5 ps from the op-started run with the previous bias (loop@ff, same day).
- **Run (b) from 0 V corrected the wrong way at ff: the pump's integrators had not settled.** Runs: loop@ff
  (signoff sim, 2026-12-20), run (b) started from the supply ramp. With the pump of issue 5 vctrl rose by
  25-29 mV at every reference edge while fb led (last error -219 ps); with the servoed pump (branch h-pump)
  it fell by 16 mV at every edge while fb lagged, though up rose 15 ps before dn and both fell together (pfd
  right; last error +95 ps). Counts were 20 in every period both times, and run (a) at ff, started from its
  operating point, locked (5.64 ps at seed 6). Cause: the pump's loops settle through 4 pF integrators (the
  up reference's vbpz, the servo's vbz) slewed by a few uA: hundreds of ns from 0 V, against the 13 ns
  before run (b)'s first reference edge (the sequencer gives them 16 periods and a calibration). Fix: run
  (b) also holds every node of bias and cp on a capacitor of 1 pF or more (vcal, vbpz, vbz) through the lead,
  at its value in an operating point of run (a)'s circuit without the oscillator at the locked vctrl (run
  pump_op: 1 s, and it converges at ff). Run (b) at ff then locked (the bench's code driven by hand through the
  corner's header, 2026-12-20): fb - ref 15.56 ps falling to -0.04 ps over ten periods, vctrl +1.06 mV over the
  first, 20 ring cycles in every period, 1.430 mW, 1167 s. loop@ss of the same day, still without the hold,
  failed the same way (vctrl -3.6 mV over the first period, last error +85 ps) while its run (a) locked.
- **div23 in reset with fin low: x_m is fought, not held low.** Found in the same ops (SS -40 C, rshunt
  1e10, divider in reset, fin = 0): x_m sits at 0.40 V and l_m at 0.60 V in cells 1 to 3 (0.27 V and 0.54 V
  in cell 4). Cause: with fin low the clocked p-device Nm_p3 (2 fins) passes l_m = NAND(F, mod_in), high
  in reset, onto x_m while Nm_n3 (1 fin, gate rst) pulls x_m down: a ratioed fight and a static current in
  every cell during reset whenever fin is low. Not the cause of the failed op (fin high fails the same
  way). For h-count (div23 is theirs): cut the pull-up in reset (for example l_m forced high only through
  a path that rst opens, or Nm_p3's source from a node that rst pulls down) or size the fight and state it.
