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

- **A ring current that follows R left the gain to the ring's own speed** (bench/osc_probe.sp, code 20, by hand
  at tt, ss, ff and at the four crossings of R3-12, 2026-12-20; I = 13 vdd / (2 x 20k) + 2.1 vctrl / 6k, ideal R).
  Kv/f over vcal -+ 75 mV: 0.30 / 0.20 / 0.39 /V at tt / ss / ff, 0.078 with slow devices and R, C -20%, 0.64
  with fast devices and R, C +20%; df/f for 1 V of vdd 1.16 / 1.44 / 0.78 /V against 0.31 / 0.23 / 0.39 for
  vctrl. Cause: the starved ring is only partly current-limited (d ln f / d ln I about 0.26 at ss to 0.51 at ff,
  and lower still where R falls with C: more current into less capacitance), so a current that does not follow
  the devices moves that share and the gain with it. Fix: the fixed part from a device-tracking NMOS (It, gate
  at vdd through pdb), the tuning part vctrl / Rg; same deck and runs: 0.367 / 0.337 / 0.373 /V, and 0.258,
  0.358, 0.385, 0.352 at the crossings (slow devices with R, C -20%; fast with +20%; slow cold; fast hot).
  Open: the first crossing, 30% under tt (below).
- **A flipped voltage follower lost the top of the window** (bench/osc_probe.sp at tt, code 20, first cut of the
  tuning part): x = vctrl + vsg (0.15-0.2 V) left Rg's feeding PMOS 0.04 V of vsd at vctrl = 0.5 V; its copy
  stayed saturated, so the chord gain rose from 0.23 to 0.78 /V across the window; with 1 uA of follower bias x
  also slewed for 0.3-0.5 ns. Fix: two amplifiers, an NMOS and a PMOS pair into one output, hold x at vctrl
  anywhere in 0..vdd (one pair alive at each end), and Rg carries vctrl / Rg.
- **The two-pair amplifier left x 12-16 mV above vctrl at the window's bottom when hot** (same deck at ss and
  with fast devices hot): only the PMOS pair is alive there, and l = 42n devices gave too little gain. Fix: pairs
  and mirrors at l = 84n, tails 10 uA, Cd 10 fF: 3 / 7.5 / 2.4 mV at tt / ss / ff, settled within 2 mV 0.2 ns
  after a 57-75 mV step (11% overshoot at ff).
- **pd left 0.4 mA, then 5.6 uA** (operating point of bias + vco_vi with pd = 1, tt). Causes: It's gate at vdd
  kept the ring biased; then d pulled to vdd opened a path vdd, d, the PMOS pair's vctrl device run backwards,
  its other device, the NMOS mirror (5.4 uA). Fix: It's gate on pdb; a PMOS switch in each source of the PMOS
  pair, open in pd: 17 nA / 0.57 uA / under 10 nA at tt / ss / ff (bias and vco_vi, same op).
- **Transients stalled at vctrl's steps, then ran away** (bench osc at tt and at ss with doubled wires: "timestep
  too small ... vc#branch" at 27.892 ns, both; bench osc_supply at ss: the same at bc#branch). The 10 ps PWL
  corners of a V-source stalled Newton once the tuning amplifier's fast loop hung on vctrl (tool notes). B-sources
  with pwl(time, ...) set no breakpoints, but pwl extrapolates its last segment: bits and vdd ran off past their
  last step and the runs crawled (osc at 77 ns, tt). Fix: every stepped source of the oscillator decks is a
  B-source whose pwl is held flat to 1 us. 4 ps steps (bench/osc_probe.sp, tt and ss) still aborted, so 2 ps
  stays.

- **Band 63 at 4.33 GHz at ff** (bench osc at ff by tools/hand, first run with the new vco_vi: f_lo_ghz 4.332
  against at most 3.969 for the guard). Cause: the device-tracking current spreads the corners more than the old
  bias (f(63, vcal) 1.54 GHz at ss with doubled wires against 4.33 at ff, 2.8 : 1). Fix: LSB 0.276 -> 0.323 fF
  (1.17 x), chosen on that run's table and the ss doubled-wire one, each band's 1/f moved by its share of the
  added capacitance: 3.9 GHz at ff, and band headroom at ss with doubled wires from 41 to about 30 MHz, the
  larger steps' cost. Re-run with the final bank (bench osc by hand, 2026-12-20): f(63, vcal) 3.858 GHz at ff,
  3.839 with doubled wires.
- **Power-down current read 12 uA at ss 3 ns after pd** (bench osc_supply at ss, first run). Cause: the stopped
  ring's nodes float and settle by leakage over microseconds; meanwhile some sit mid-rail and the phase buffers
  conduct (at the operating point with pd = 1 the nodes rest at 0.62 V and the whole current is 2.1 uA, ss). An
  operating point after the transient, tried as the row's reading, did not converge at tt and ff (trouble at the
  bias's pdb and vn). Fix: two 1-fin keepers in each vco_stage, gates on vtp (at vdd only in pd), pull both
  outputs low, so the stopped ring rests in one state within the transient; running, each leaks about 0.1 uA.
- **Supply sensitivity: row vco_supply missed (three attempts)**. Runs: bench/osc_probe.sp, code 20, by hand at
  tt / ss / ff, 2026-12-20 (df/f for 1 V of vdd against that of vctrl): (1) ring current in proportion to
  vdd / R: 1.16 / 1.44 / 0.78 against 0.31 / 0.23 / 0.39 /V; (2) three quarters of it from a device at vgs = vdd,
  a quarter vdd / R: 1.59 / 1.76 / 1.25 against 0.25 / 0.22 / 0.26; (3) the final vco_vi (device-tracking It and
  the vctrl / Rg part): 1.59 / 1.78 / 1.26 against 0.36 / 0.33 / 0.37. Bench osc_supply at ss: worst ratio 6.4
  over bands 6, 22, 44 at vcal and vcal -+ 70 mV. Analysis: the starved ring is only partly current-limited
  (share eta about 0.3 at ss to 0.5 at ff); the rest of its delay shrinks with vdd (about alpha / (vdd - Vth) -
  1 / vdd = +1.7 /V). With I in proportion to vdd, S = (1 - eta) x 1.7 /V, 0.8 to 1.2 /V; to cancel it the
  current would have to fall with vdd by an amount that differs by corner (it needs d ln I / d vdd of about -3 /V
  at ss and about -0.2 /V at ff), and a device-tracking current, which the gain's spread over the corners needs
  (note above), rises about 3 %/10 mV from its gate at vdd. What would meet it: a ring current from a device whose
  gate sits at a supply-independent voltage (so that it tracks the devices but not vdd), or the ring on a
  regulated supply; neither has a reference to stand on in this design (i_vco is PTAT / R, vcal is vdd / 2). For
  the bias block or a regulator: a reference of about 0.5 V independent of vdd.
- **Gain 30% low with slow devices and R, C -20%** (bench/osc_probe.sp, code 20, final design, by hand with each
  crossing's models, temperature, vdd, rscale and cscale, 2026-12-20; mean chord Kv/f over vcal -+ w/4): 0.257 /V
  at that crossing against 0.368 at tt (ss 0.335, ff 0.375; fast devices with R, C +20% 0.358; slow cold 0.379;
  fast hot 0.358). Cause: C -20% speeds the ring, which at slow devices is
  then further from current-limited; the tuning current's 1 / Rg (+25%) makes up only part of it. Open: not met at
  that crossing; a tuning current that grows as C falls (a switched-capacitor or a C-tracking reference) would.

- **Band headroom 25 MHz at ss with doubled wires, at the carry 7 -> 8** (bench osc at ss, wirex = 2, by hand, with
  the 0.323 fF LSB and weights solved with the wire at 1.5 x: headroom_min_mhz 25.1 at bands 7/8, every other
  pair 56 MHz or more). Cause: with doubled wires the carries step more than an LSB (1.02 / 1.29 / 1.57 / 1.80 /
  1.98 LSB at 1 -> 2 .. 31 -> 32, in 1/f), and the ss targets fall on bands 4..11. Fix: weights solved with the
  wire at 1.8 x: 40.2 MHz at ss with doubled wires and 54.2 with single ones; the single wires' smallest carry,
  31 -> 32, keeps the bank monotonic (8.6 MHz at ss, 12.0 at tt, 14.1 at ff).
- **Gain over the span of lock points 0.278 /V at ss, under the row's 0.288** (bench osc at ss by hand, final
  design; tt 0.341-0.414, ff 0.366-0.407 /V). Attempts: tuning ratio mg 2.0 (Kv/f 0.29 at tt, all too low); mg
  2.8 (0.264 at ss with doubled wires, 0.278 single); the bank's smaller carries (above) narrowed the ss span,
  0.263 -> 0.281 with doubled wires. Cause: Kv/f falls across the window, 0.46 at its bottom to 0.31 /V at its
  top at tt (f rises 11% over it and the ring's current-limited share falls as its current grows), and at ss the
  steps of about 4% make each band's span reach furthest up that slope. The corners' span figures fit the row's
  0.288-0.432 only if scaled by 1.036 to 1.043, too fine to set by fins. What would meet it: a flatter gain, for
  example a second, smaller transconductor that adds current only in the window's upper half.

Ring on vreg (issue 13; R4-1), 2026-12-21:

- **The bank sized on vdd was too large on vreg** (bench/osc_probe.sp with vco_vi and the ring on an ideal 0.60 V,
  by hand: f(1, vcal) 5.199 GHz at ss with doubled wires, f(63, vcal) 2.933 GHz at ff, against 5.031 and 3.969).
  Cause: at about 0.60 V the ring is slower and its corners spread less, so the 0.323 fF LSB put the low end far
  below 4 GHz. Fix: LSB 0.221 fF (5.353 and 3.798 GHz in the same probe). Bench osc on the vreg block: f(1, vcal)
  5.343 GHz at ss with doubled wires, f(63, vcal) 3.445 GHz at ff on its first cut (signoff sim, 19:45 and 19:57);
  5.218 and 3.541 GHz on its redesign, 0.582 / 0.571 V at ss / ff (20:47, 20:59).
- **Carry 31 -> 32 stepped up with single wires** (bench osc at tt, signoff sim 19:32: mono_min_mhz -9.54 at code
  31). Cause: with the smaller LSB, bit 0's capacitor is near its bottom plate's wire and switch (0.38 against 0.28
  fF), so the wire factor in the weights counts for more; 1.8 x (sized for 0.323 fF) over-weights the small bits at
  wirex = 1. Fix: weights solved with the wire at 1.4 x (carries 0.31 LSB and up at wirex 1, at most 2.15 LSB at
  wirex 2, arithmetic): 22.98 / 21.34 MHz at tt, 17.97 / 14.99 at ss, 29.08 / 30.69 at ff (wirex 1 / 2; bench osc on
  vreg's redesign, 20:26-20:59). Left over: the headroom at ss with doubled wires, 29.5 MHz at the carry 7 -> 8
  (row 30; pending, not yet attempted).
- **Duty off 50 % with the first stage on vreg** (bench duty at tt, signoff sim 19:26: 52.36 % with the output stage
  at 10 : 8 fins). Cause: mid swings 0 .. vreg into an output inverter on vdd, whose threshold sits near vdd/2, so
  mid's rise reaches it later than its fall; vdd - vreg is 0.065 V at ss and 0.171 V at ff (vreg's first cut, 0.564
  V at ff). Attempts (by hand, bench duty's circuit, P : N of the output stage, first stage 3 : 3 unless named;
  ss / ff): 8 : 8 50.02 / 51.59; 10 : 10 50.51 / 51.60 (ideal 0.60 V); 10 : 11 49.86 / 51.97; 12 : 13 50.41 /
  52.13; 12 : 12 50.99 / 52.39; 10 : 12 49.20 / 51.69; first stage 5 : 5 with 10 : 11 49.28 / 51.44 (3.3 % off
  the ring's speed); 6 : 6 with 12 : 13 49.56 / 51.34. Kept: 10 : 12 (bench duty at ss 49.22 %, signoff sim
  19:48). On vreg's redesign (0.572 / 0.582 / 0.571 V): 51.233 / 49.77 / 51.57 % at tt / ss / ff (bench duty,
  signoff sim, 21:11), tt and ff over 51. Fixed by a pair cell with an output latch, 6 : 3 and 17 : 11 fins:
  50.12 / 50.70 / 50.65 % at ss / tt / ff (Regulator, The ring on vreg missed the locked duty rows).
- **Bench osc at ff read too few edges** (signoff sim osc at ff, 19:51: levels at codes 1..9 had no whole period).
  Cause: with vreg 0.564 V at ff the ring ran at up to 0.474 of the schedule's period, and the windows were
  0.40 of it. Fix: osc_sp 0.55 above 0.72 V: 1.17 periods or more read at ff with doubled wires (19:57).
- **The window's top lost its gain at ff** (bench osc at ff, signoff sim 19:57: kvf_win_min 0.069 /V,
  kvf_span_min 0.262 /V). Cause: the window's top, vdd - 0.20 V = 0.535 V, sits 0.03 V under vreg (0.564 V) at ff,
  and Ngx, which feeds Rg from the supply, left saturation. Fix: Ngx, Ngc, the NMOS pair's mirror and d's pull-up on
  vdd (vco_vi gains port vdd); x is still held at vctrl, so vctrl / Rg does not follow vdd. Probe on an ideal vreg
  at ff, code 41: Kv/f of the window's top quarter 0.197 -> 0.249 /V (0.564 V). Bench osc at ff (signoff sim
  20:14, vreg's first cut): kvf_span_min 0.303 /V (met), kvf_win_min 0.149 /V (row 0.18: still missed, at the
  window's top, where the ring on about 0.57 V is least current-limited). Cost: 10 mV of vdd now moves f as 0.5 mV
  of vctrl would (the amplifier's finite gain): 0.0186 against 0.0005 /V at tt, code 23 (same probe); 84 nm for
  Ngx and Ngc left 0.0161 /V, and the NMOS pair's mirror on vreg 0.0308 /V, so neither was kept.
- **The gain fell with vreg's redesign** (bench osc at tt, signoff sim: Kv/f at vcal 0.3449 /V, span 0.3019-0.3845,
  window floor 0.1927 on vreg's first cut at 0.607 V, 20:08; 0.3347, 0.2827-0.3825 and 0.174 on the redesign at
  0.572 V, 20:26). Cause: on a lower supply the ring is less current-limited, so the same tuning current moves f
  less. Attempt: Rg 6k -> 5.4k for more tuning current: 0.3185, 0.2615-0.3679 and 0.150 (20:33), worse, as the added
  current made the ring still less current-limited; Rg back at 6k. Open: rows vco_gain_span_low and
  vco_gain_window_floor at tt on vreg at 0.572 V; vreg nearer 0.60 V (the plan's value) gave them.
- **osc_settle read vreg's settling, not the bank's** (signoff sim osc_settle at ss, 19:43: 26.5 MHz, f rising
  0.7 % over 16 ns after each step). Cause: the bench stepped the code 4 ns after the operating point, and vreg
  climbed 11 mV from its op value under the running ring (hand run, same deck: 0.5958 V at 0 ns, 0.6061 V at
  42 ns). Fix: steps at 40 and 60 ns: 1.613 MHz at ss (19:47).
- **osc_supply's vdd steps were read before vreg settled** (bench design): 0.6 ns after a 10 mV step of vdd is
  enough for vdd alone, not for vreg (93 % in 10 ns at tt, by hand with a 1 mA load). Fix: each move to a point
  and each vdd step settles 15 ns; the bench prints vreg's move and its drift over each level read.

## Ring mismatch: bench ring (mm = 1)

- **The seeded ring was slow to start from its DC point** (first run of bench ring at tt, signoff sim,
  2026-12-20 17:37: seed 1's ck0 had 17 rising edges after 0.5 ns of a 5.06 ns run, not the 21 of 20 cycles; its
  first rise at 1.81 ns). Cause: with mismatch drawn the DC point is still an equilibrium near balance, and the
  oscillation grew from it over about 1.8 ns. Fix: a kick: stage 3's outputs r0 and r4 held at 0 and vdd by .ic in
  the operating point and released at t = 0. The same deck, by hand, 2 ns: first rise at 38 ps, periods within
  0.2 ps of the settled 200.5 ps from the second cycle on; the bench drops 0.3 ns.
- **Coarse code 48 at ss too slow for its window** (bench ring at ss, signoff sim, 2026-12-20 17:49: "the ring at
  code 48 has 0 whole periods between 2.300 and 2.880 ns"; f(24, vcal) 2.76 GHz). Fix: coarse codes 0, 16, 32 with
  0.75 ns windows (f(32, vcal) 2.30 GHz at ss); ff's band of 5.0 GHz (43) came one code from its prediction (44).
- **vctrl solved 37 mV outside its levels at ss** (bench ring at ss, signoff sim, 2026-12-20 17:50: levels at
  vcal -+ 40 mV in band 7, 4.892 GHz at vcal; the quadratic gave 0.4058 V, the check read 5.0141 GHz, a secant
  step to 0.3935 V gave 4.9963 GHz). Cause: half a band at ss is about 125 MHz and Kv 1.15 GHz/V, 110 mV of vctrl.
  Fix: levels at vcal -+ 80 mV.
- **Cost above the aim of 6 core-minutes a corner and wire load** (bench ring at ss, signoff sim with
  /usr/bin/time, two ngspice runs at a time, 2026-12-20 18:47 and 18:54, on this 8-core machine at a load of 9
  to 11: 11.9 core-minutes in 7.2 minutes with single wires, 10.6 in 6.7 with doubled ones). Cause: 16 seeds x
  20 cycles x 200 steps of 1 ps is 64,000 steps of a 236-FinFET deck (bias, vco_vi, ring); a seed's run (ss,
  seed 1, by hand with rusage, same day) took 3.0 Newton iterations a step and 92% of its time in device
  evaluation (7.8 us each), about 6 ms a step: over 6 core-minutes before the start-up, the spare cycles and cal
  (a tenth of the run). reltol 3e-3 left the iterations and the seed's figures unchanged. Fix: a 2 ps largest
  step (100 a cycle, as benches osc and model): at ss every seed's eight spacing errors and duties within
  0.007 ps and 0.006 % of the 1 ps run, rows 1.806 / 49.003 / 50.939 against 1.808 / 48.998 / 50.937, in 7.0
  core-minutes (the bench's code driven by hand through ring@ss's header, 2026-12-20 19:20, load 10).
- **Same draws at every corner**: the draws follow the seed alone, so seed K carries the same device offsets at tt,
  ss and ff and with either wire load (seed 5's ck3 -> ck4 spacing, the largest error at tt, -1.22 ps, is -1.44 ps
  at ss). The 3-sigma figures of the corners are therefore not independent samples.
- **The seeds were read at the nominal code and vctrl, not at 5.0 GHz (issue 26).** The row asks the duty at 5.0
  GHz; every seed ran at the nominal code and vctrl of 5.0 GHz, where mismatch (vref's and vreg's offsets above
  all) put it anywhere from 4.53 to 5.66 GHz (tt, the release of issue 25). The seeds with the highest duty are
  those whose vreg sits lowest (phase_buf's output stage on vdd, driven 0..vreg: its duty follows vdd - vreg), and
  they run slowest, where the same skew is a smaller share of the period; so the bench read them low. 16 seeds
  also left about 0.35 points of sampling error on mean + 3 sigma. Fix: each seed read at the code and vctrl that
  give it 5.0 GHz (a short run at the nominal ones, the band table scaled by its ratio, a secant step on vctrl),
  over seeds 1..48. Runs (signoff sim ring): the design before issue 25 (commit 4e6bd91, vreg 0.573 V at tt) reads
  52.851 % at tt (2026-12-23 00:04; the old bench's 16 seeds at the nominal code 52.39 %, the issue's own 48
  samples 53.18 %); the design of issue 25 (vreg 0.583 V at tt, vdd - vreg 117 mV against 127) reads 52.394 /
  52.352 / 52.022 % at tt / ss / ff (2026-12-22 23:22-00:19), and the CI run of 2026-12-23 08:38 (clean clone of
  667ba84) 52.395 / 52.352 / 52.022 %. The row holds at every corner with that regulator; no other circuit change
  was made.
- **A seed's operating point at ff failed twice.** Seed 6 at ff with doubled wires, at its own 5.0 GHz code (40),
  failed with the bench's first start and with vreg and pdb guessed at 0.57 V ('timestep too small' at xb.pdb,
  signoff sim ring, 2026-12-22 23:43); by hand it failed again at 0.585 V and ran at 0.59 and 0.60 V. Cause: the
  kit's operating point at -40 C (tool notes), with vreg now at 0.586 V at ff. Fix: a third start at 0.60 V; the
  run of 2026-12-23 00:03 took it at seed 6.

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
- **pfd delays broke at the crossings of the corners (R3-12).** bench/pfd.sp outside CI (tools/crossings.py, base
  commit 075ca7a, 2026-12-20): slow devices cold (SS, -40 C, 0.665 V) reset pulse 105 ps, t_ld 475 ps, 4 wrong
  readings; fast devices hot (FF, 125 C, 0.665 V) t_ld 49 ps, 5 wrong readings. Cause: the stages starved at
  vgs = vdd/3 run in weak inversion, whose current moves 14x from slow-cold to fast-hot (1-fin NMOS at
  vgs = 0.24 V, hand dc run: 0.17 against 2.33 uA); it offset the plain gates only along ss-hot and ff-cold. Fix: no starved stage. The reset delay is an ideal 22 k
  into the gates of r's NAND, t_ld two 21 k segments into 16 fin-gates each plus a gate-loaded inverter; an
  ideal R spreads 0.8-1.2 where gates spread 0.7-1.5, and nothing hangs on weak inversion. t_ld holds the
  reset path's gate delay plus about 40 ps of R: t_ld less the reset pulse less ref -> up is 35 ps or more
  everywhere, so at fb - ref = +-30 ps the sampler's edge comes 5.7 ps or more after up or dn has fallen (ff and
  SS at 125 C with R and C -20% are the closest; hand runs of the deck with those edges measured). signoff sim pfd, all corners and both crossing rows (2026-12-20): reset pulse 33.2-55.6 ps, t_ld
  79.6-123.9 ps, 0 wrong readings at tt, ss, ff and the four crossings.
- **pfd deck stopped at 10.07 ns at ff ("Timestep too small", node ref1).** First run of the new pfd, by hand,
  abstol = 1 nA alone. Cause: the kit's step collapse (above). Fix: chgtol = 1e-16 beside abstol = 1 nA; the
  run reaches its end at every corner and crossing.

- **Pump offset -48 to +43 ps, sigma 25 ps over seeds (R3-3, R3-11).** Run: pfd_cp_mm@tt (signoff sim,
  2026-12-20, the cp of issue 5, mm = 1, seeds 1..16): sigma(dI/I) 17.2%, zero-charge offset sigma 25.4 ps,
  |mean| + 3 sigma 76.5 ps, Icp 35.3 to 60.0 uA. The offset followed dI/I (-1.4 ps per %) seed by seed. Cause: the
  dn sources' gate came from a quarter-size replica (5 and 4 fins) balanced by A2, so four small devices set
  dI/I; charge shared at the swap was not the main part. Fix: no replica; a servo sets vbn from the main
  sources' own idle balance in the dummy node (the dummy node sits where that balance puts it, A1 removed), so
  dI/I rests on the servo's offset through the sources' output conductance: sigma(dI/I) 0.49%, offset sigma 2.6
  ps, 7.8 ps at 3 sigma (pfd_cp_mm@tt by hand, 2026-12-20, plain servo amplifier).
- **Pump offset 10.0 ps at 3 sigma after the servo amplifier was folded (budget 10).** Runs: pfd_cp_mm@tt and
  @ss (signoff sim): sigma 3.27 / 3.35 ps, 10.05 / 10.63 ps at 3 sigma. Cause: the servo's random offset is the
  voltage between the dummy node and vctrl at each swap, and the folded amplifier has two more mirrors in its
  path (4-fin pairs, 2-fin mirrors: about 10 mV sigma). Fix: servo pairs 16 fins, fold mirrors 8, output mirror
  8: sigma 1.75 / 1.86 ps, 5.9 / 6.8 ps at 3 sigma, sigma(dI/I) 0.36 / 0.49% (pfd_cp_mm@tt, @ss, signoff sim);
  after the switches' p sides were widened (below): 6.3 / 8.0 / 5.8 ps at tt / ss / ff.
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
- **Icp spread 2.8% at the crossing of slow devices with R and C -20% (budget 2%).** Runs: bench cp by hand and
  `signoff sim ... cp --corner ss` (row icp_flat_slow_low_rc) at SS models, 125 C, 0.665 V, rscale = cscale = 0.8
  (i_cp 12.5 uA, Icp 61.5 uA): 2.8-3.0%, Icp 4% low at vctrl = vdd - 0.2 V. Attempts: the reference behind a
  2-fin switch (4.0% at ss), then 2 fins in series with 8 (the units' drop; 1.3% at ss, 2.8% here); sources and
  reference at 0.21 uA a fin (2.0%, the same shape); a lower cascode gate in bias (2.9%). Cause, found by probing
  the nodes: at the window's top only the switches' p sides conduct; the reference's switch dropped 0.11 V
  (its drain 0.574 V against i_cp at 0.462 V), and the units' 4-fin switches at 31 uA are sized to drop as much,
  so the sources sat deep in triode, where the two drops no longer track. Fix: p sides of 8 fins
  a unit (16 in unit C) and of 4 and 16 in the reference's switch: 1.0% here (hand run), pump offset 6.3 ps at 3
  sigma at tt (pfd_cp_mm@tt, signoff sim).
- **Icp read up to 3% off in bench cp after large vctrl steps.** Run: cp@ss (signoff sim) with the window's points
  taken as x = 0, 1, 1/2, ... to shorten the deck: Icp 41.1 to 42.8 uA, not monotonic in vctrl. Cause: the servo
  and the reference loop settle a step of 0.13 V with a slow tail (the doublet of their output zero) longer than
  the 20 ns idle. Fix: the points in order, steps of 1/6 of the window, at every isel setting.
- **lpf off leakage 1.07 nA at ss (budget 1 nA).** Run: bench lpf@ss by hand after the cal switches were
  widened to 32 and 192 fins for the larger C1. Fix: 24 and 160 fins: 0.88 nA, and tau_vcal 4.55 ns at ss
  (bench bias by hand).

- **Three dn sources drew 0.71 times their own mismatch (R4-5).** spice/cp.sp: Nsan and Nsbn (32 fins) drew
  0.010/sqrt(64) and Nscn (64 fins) 0.010/sqrt(128), left from an earlier sizing. Cause: the sigma was written by
  hand beside a changed nfin. Fix: every line draws 0.010/sqrt(its own nfin), and tests/test_netlist.py reads every
  FinFET line of spice/ (it named these three lines before the fix). pfd_cp_mm (signoff sim, 2026-12-21):
  pump_offset_3sigma 8.921 -> 8.943 ps at ss (base tree 07:10, after 07:02), 7.120 (CI run of 01:16) -> 7.130 ps at
  tt (07:05); each seed's offset moved by at most 0.1 ps at ss: the servo sets vbn from these sources' own idle
  balance, so their mismatch mostly cancels.
- **A comment claimed 2 fins where 1 is built.** spice/cp.sp Nbu11p/n said "2 fins (was 1 ...)". The design's own
  record (above: widened driver stages moved the zero-charge point 3.7-6.2 ps) keeps 1 fin; the comment now says so.

- **The dummy node swung 47 mV for a 100 ps pulse; fractional pulses would move it far more (R5-4).** Runs: R5-3's
  (a 100 ps up pulse at 50 uA, Cdum 100 fF). Cause: Cdum was sized for 25 uA over 40 ps (10 mV); during an unpaired
  up pulse the dn sources keep drawing from the dummy node, 160 fC for 1.2 ns at isel 11 at ff. Attempts: (1)
  Cdum 12 pF, Rz 6 k, Cvbn 12 pF (a hand .ac of the servo's loop at tt: 6.7 / 25 MHz, margin 73 / 85 deg at isel
  00 / 11): cp_pulse@tt (signoff sim, 2026-12-21 14:16, 48 periods, 4 ps step) swung 13.29 mV at isel 11; by
  charge over capacitance, ff's 133 uA on its 9.6 pF would swing about 22 mV (row 20; not run at ff). (2) Kept:
  Cdum 15 pF, Rz 7.5 k, Cvbn 10 pF: 10.60 / 10.02 / 13.49 mV at tt / ss / ff, the charge's memory of the pulse
  before 0.25% at most, margin 70 deg or more (cp_pulse, signoff sim, 2026-12-21 14:38-14:52). A buffer onto the
  dummy node and a third switch position were compared and not built (doc/pump.md, the choice).
- **Servo offset 23.5 mV at 3 sigma over the sixteen seeds (R5-3; row 10 mV).** Run: pfd_cp_mm@tt (signoff sim,
  2026-12-21 14:04, the servo with 16-fin pairs and plain 8-fin mirrors, 1.25 uA tails): sigma 7.40 mV, mean
  +1.27 mV, largest 15.09 mV. Cause, found by hand sensitivity runs (each servo device's VT moved 1 mV in turn,
  operating point at tt, vdd/2): the output mirror Nsq1/Nsq2 3.7 mV of sigma each, the four fold mirrors 1.5 mV
  each, the four input devices 1.1-1.4 mV each; 6.6 mV in all. Tried: (A) every servo device at eight times its
  fins, the same current: the systematic offset (mm = 0) rose to 14.0 mV at ss at the window's bottom (row
  cp_offset_dummy 10 mV), as the lower densities moved the output mirror's rest point off the dn sources' gate
  voltage; (C) A with the output mirror at l = 252n: 12.3 mV there; (B) A with four times the tail current:
  systematic 6.0 mV at most, but eight times the fins at four times the current halves the amplifier's inner
  poles and quadruples the transconductance, so the 15 pF node's zero would need about four times Cvbn (hand
  estimate; not built). Fix (D): four times the fins and four times the current (every density as before), and
  16 k / 8 k in the fold and output mirrors' sources (about 1/gm: their share halves): systematic 0.4-2.4 mV over
  the window at tt, ss, ff, sensitivity sigma 1.87 mV at tt; pfd_cp_mm: sigma 1.87 / 1.83 / 1.84 mV, 5.70 /
  5.59 / 5.59 mV at 3 sigma at tt / ss / ff (signoff sim, 2026-12-21 14:40-14:44), and the zero-charge offset
  3.48 / 5.17 / 2.25 ps at 3 sigma (7.13 ps at tt before).
- **Bench cp read Icp 14.6 uA and 181% mismatch with a 12 pF dummy node.** Run: cp@tt (signoff sim, 2026-12-21
  about 14:20, vctrl stepped 1/6 of the window every 30 ns, 20 ns idle before each reading). Cause: the dummy node
  follows a 50 mV step of vctrl only through the sources' own current (25 uA into 12 pF, 2.1 mV/ns, at isel 00)
  and then the servo's slow zero (Rz Cvbn, 72 ns); each point was read before vbn had settled, and only the first
  point, from the operating point, read right (net 0.04 uA). Fix: one short transient a point, each from its own
  operating point (the idle state of lock), in bench cp and in the model's pump run (bench/sb/model.py): cp@tt
  mismatch 0.087%, Icp 50.79 uA. The old pump under the new reading gives 0.92% where the stepped bench gave 1.33%:
  its small steps were not quite settled either.

## Counting: div23, divider, cnt_gate, tff, ripple

- **Plain TSPC divider fails below 0.85 GHz at ss (a limit, kept).** Run: bench/div_limits.sp by hand at ss
  (`tools/hand ss bench/div_limits.sp`): N = 31 divides right down to 0.85 GHz, wrong at 0.7 GHz (first cut and
  final cell alike). Cause: in the last cell a clock phase lasts up to 11 input cycles (15.7 ns at 0.7 GHz);
  stage 1's node x floats low while the clock is
  high, leaks up through the clocked p-device (0.1 V in a few ns at 125 C), turns the stage-2 n-device partly on
  and lets y droop, so z flips. Decision: the design point is 2.0 GHz (2.35 x margin), so no keepers. Tried: a
  clocked n keeper on x driven by y (both flip-flops): 0.7 GHz then worked, 0.5 GHz still failed, and the
  fast limit at ss fell below 15 GHz (the keeper fights x at each evaluation); not kept.
  Since the M = 1 reset (div_limits by hand, 2026-12-20, first period checked as 31): N = 31 divides from 0.70 to
  12 GHz at ss (0.60 GHz fails) and from 0.40 (the list's end) to 23 GHz at ff.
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
  Since: div's cap 10 ps (50 a cycle still rules the fast runs): figures equal to the 5 ps cap at ss (by hand,
  2026-12-20) and ff (div@ff), 6 % faster; cnt decks' cap 4 ps and 50 a cycle with chgtol 1e-17 (an 8 ps cap
  stopped cnt_long at tt with 'timestep too small' at xg.clrb, by hand, 2026-12-20).
- **A failed computation printed e = 2.718 as a figure (bench).** Run: bench/cnt.sp at ff while the operating
  point failed. Cause: ngspice's constants (e, c, i, h) answer for a vector whose `let` failed. Fix: no
  vector named as a constant; every error figure starts at 1000 and is set to 0 only when the run reached its
  stop time.

- **Quarter count: tff0 missed clocks at 11.5 GHz at ss.** Run: cnt@ss with fck = 11.5e9 (signoff sim, 2026-12-20),
  first cut of the quarter-cycle cnt_gate: counts about half the true ones (w1 13 of 29). Cause: qab was an
  inverter on qa; qa's AOI22 waits for the lagging complement (tab, tbb: 1 fin into two AOI22) on one edge in two,
  and its 2-fin series pull-up is slow, so qa and qab carried 21-24 ps pulses, too short for tff0 at ss. Fix:
  qab from its own AOI22 (XNOR) on ta, tb; tab, tbb inverters 3 fins; AOI22 pull-ups 4 fins: pulses 30 ps or
  more, counts within 1 quarter at ss (cnt_err 1).
- **Quarter bits judged against ideal sampling instants.** Run: cnt@ss, fck = 11.5e9 (2026-12-20): cnt_bits_err 5
  with every count within 1. Cause: the samplers' aperture lies 11-15 ps after the clock edge at ss, half a
  quarter at 11.5 GHz, so en edges placed mid-quarter are taken one quarter later than the ideal grid; the
  bits were right for the samples taken. Fix: the deck reads the first and last high a- and b-samples from the
  edges of sa and sb and checks qa, qb, qf and h_a against them (cnt_bits_err 0); the count is still judged
  against the true quarter edges.
- **qb wrong after a late b-sample at 11.5 GHz at ss.** Run: cnt@ss, fck = 11.5e9 (signoff sim, 2026-12-20):
  cnt_bits_err 2 (w3, w4), counts still within 1. Cause: en's fall landed in a b-latch's aperture (about
  12 ps before its edge at ss); the latch resolved 16 ps late, so sb fell only 13 ps before sa, inside the
  setup of ql's 1-fin master gate, and ql kept the stale 1. Fix: the master gates of qf and ql 2 fins (faster
  capture): cnt_bits_err 0 on the same run's deck (by hand, 2026-12-20), w3 and w4 30 and 63 (within 1). Left
  as it is: a sampler that resolves later still than the quarter minus the setup (at ss, 11.5 GHz) can make the
  bits disagree again; at the ss ring's fastest band (6.3 GHz) the quarter is 40 ps.
- **Operating point at slow devices, -40 C (R3-12).** Runs: div@ss at temp = -40 (signoff sim --at temp=-40,
  2026-12-20): NaN at every node, 'timestep too small' at the initial time point, trouble at x1.rstb; cnt@ff
  with the quarter-cycle gate (2026-12-20): the same. Bisected: two div23 cells in reset with fin high fail
  alone; one cell passes; the same two cells converge when flattened to one level, with KLU, with pivrel = 0.1
  or with gmin = 1e-9, and a lone FinFET at every bias of those nodes evaluates finite. Whole decks still fail
  with KLU (Newton reaches 1e17 V before NaN). Cause: the simulator's Newton and pivoting on nodes that only
  leakage ties (about 1e-15 A a fin at -40 C; the OSDI models limit no step), not a circuit without a DC
  state. Fix: div, cnt and cnt_long start from a 50 ps supply ramp with rst or clr rising with it and uic (no
  operating point), which reaches the reset state by real edges; rows at ss, -40 C keep the case.
- **Lanes' duty 48.8 % with equal fins (R3-4).** Run: duty@tt (signoff sim, 2026-12-20): 48.83 % at 4.98 GHz.
  Cause: N is 17-37 % stronger a fin than P, so the output's rise is slower than its fall. Fix: phase_buf's
  output pull-up 10 fins against 8: duty 50.10 / 49.91 / 50.15 % at tt / ss / ff (duty@tt, ss, ff,
  2026-12-20); 12 fins gave 51.0 % at tt.

- **The divider's first period after its release was 16, not N** (review of the logic, finding 3: at N = 20, tt,
  the first fb edge came 865 ps ahead of the reference edge and vctrl dove from 0.35 to 0.07 V). Cause: reset
  left every cell at F = 0, M = 0, a state off the chain's cycle from which no cell swallows before the first fb
  edge. A logic model of the chain over all 256 reset states: only F = 0, M = 1 in every cell (the state as fb
  rises) gives N for every p; no state with fb low does for p = 15. Fix: reset forces M = 1 (y_m high, z_m low),
  so fb is high while the divider is held and falls at the first edge. div@tt, ss, ff (signoff sim,
  2026-12-20): first periods 16, 31 and 20 at release, every row met, cold rows too.
- **A release with fin high was a clock edge (first attempt at M = 1).** Run: div@ff by signoff sim and by hand
  (2026-12-20): at 14.5 GHz, N = 31, the first period was 30 and the next 17; the slow run stopped at the
  release with 'timestep too small' at x1.rstb. Cause: M's evaluation foot went to rstl = NOT(rstb), high in
  reset, while x_m sat high (l_m = NAND(F = 0, mod_in) = 1); when rstl fell with the first cell's fin still
  high, y_m evaluated at once and M fell before the first counted edge (no swallow in cell 1). Fix: l_m's legs
  fed from rstb and pulled low in reset, x_m held low, so M+ = 1 in reset; the foot back to vss. Release with
  fin high or low, every div row met at tt, ss, ff.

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
  vctrl there made it fail, hence uic. Proposed for the block decks that stopped cold (div, cnt, cnt_long, cp, bias): the same start, a transient from 0 V with the supply ramped and held inputs following
  it, stated in the deck; for cp's DC sweeps, measure in a transient from such a start, because a shunt
  large enough to converge (0.1 nS, about 0.07 nA a node) is not small against its 5 nA leakage row.
- **The ring runs' operating point failed at ff with the new bias.** Run: loop@ff (signoff sim, 2026-12-20, bias
  with the cascoded i_cp of the mended pump group): run fit, "Transient op failed ... trouble with node i_cp";
  `.nodeset v(vcal) = vdd/2` (bench model's retry) did not help this deck. Cause: the cold operating point
  (above). Fix: a ring run whose operating point fails runs again from 0 V with the supply ramped and no
  operating point, its schedule 4 ns later and its times given back shifted (bench/sb/blocks.py); fit at ff
  then gave locked vctrl 0.3674 V, Kv 1.4564 GHz/V and a divider delay of 8.5 ps, against 0.3673 V, 1.4554
  GHz/V and 8.5 ps from the op-started run with the previous bias (loop@ff, same day).
- **Run (b) from 0 V corrected the wrong way at ff: the pump's integrators had not settled.** Runs: loop@ff
  (signoff sim, 2026-12-20), run (b) started from the supply ramp. With the pump of issue 5 vctrl rose by
  25-29 mV at every reference edge while fb led (last error -219 ps); with the servoed pump (the mended pump)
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
- **Run (b) ran without its hold: run pump_op was read as failed.** Run: CI run of 2026-12-20 (clean clone,
  17:30-18:31): loop@ss run (b) drifted from +18.8 to +118.9 ps over ten periods and vctrl fell 4.6 mV over the
  first (locked_tran 0), the failure above. Cause: the bench's check for a run with no transient looks for the
  line `analyses_done = 1`, which the pump_op deck never echoed, so every corner logged "pump_op did not reach
  its last analysis; run (b) holds only vctrl and the R1-C1 node" and the 1 pF nodes of bias and cp started
  from the ramp. Fix: the deck echoes the line after its holds (bench/sb/runs.py, pump_op). Run (b) then locked
  (the bench's fit and run (b) driven by hand through the CI run's header and netlist of each corner,
  2026-12-20): at tt fb - ref 16.15 falling to 0.41 ps, vctrl +1.11 mV over the first period, 1.236 mW; at ss
  18.56 falling to 11.17 ps, +1.88 mV, 0.924 mW; 20 ring cycles in every period. The same runs at a 2 ps largest
  step (benches osc's and model's) gave errors within 0.1 ps of these (tt 16.12 to 0.46 ps, ss 18.56 to 11.27 ps)
  in 1216 s against 2292 s at tt (1192 s against 2205 s at ss) on the same loaded machine, so the loop
  bench's ring runs (cal, fit, run (b)) now take 2 ps.
- **Run (b) passed its own 40-minute time-out at tt on a loaded machine.** Run: CI run of 2026-12-20 17:30 (load
  average 12-13 on 8 cores): loop@tt stopped with "run tran took more than 40 minutes", and rows lock, power and
  model_agreement had no value at tt; run (b) at ss took 2396 s for 50.2 ns at a 1 ps largest step. Cause: 50 ns of
  about 560 FinFETs at 1 ps, slowed by the load. Fix: the ring runs at 2 ps (above), and run (b)'s own time-out 50
  minutes within the bench's 60; in the CI run of 20:16 run (b) took 1705-1776 s at a load of 12-15.
- **div23 in reset with fin low: x_m is fought, not held low.** Found in the same ops (SS -40 C, rshunt
  1e10, divider in reset, fin = 0): x_m sits at 0.40 V and l_m at 0.60 V in cells 1 to 3 (0.27 V and 0.54 V
  in cell 4). Cause: with fin low the clocked p-device Nm_p3 (2 fins) passes l_m = NAND(F, mod_in), high
  in reset, onto x_m while Nm_n3 (1 fin, gate rst) pulls x_m down: a ratioed fight and a static current in
  every cell during reset whenever fin is low. Not the cause of the failed op (fin high fails the same
  way). Fixed since: div23 now holds l_m and x_m low in reset (Counting, the divider's first period).
- **step_err_pct read mostly the static phase error (R4-3).** Run: loop@tt (signoff sim, 2026-12-21 06:45, base
  tree): run (a) starts 99.86 ps from zero and settles at -5.15 ps, so its deviation was 105.0 ps against the model's
  100: step_err_pct 5.86%, its largest difference at the first period. Fix: the model starts from run (a)'s own
  initial deviation from its settled value, and each response is read as a fraction of its own deviation; the
  same run then reads 2.93% (largest at period 3), and rows model_agreement_t50 and _t10 (times to 50% and 10%)
  read 11.55 / 10.91 ns (5.6%) and 24.79 / 23.78 ns (4.1%).
- **The mm deck's worst seed is not run (a)'s worst (R4-5).** Runs: loop@tt (base tree, 06:45) and run (a)'s deck
  at seed 1 by hand through that run's header and cells (07:04): the mm deck's offsets -3.54 (seed 9) and +3.09 ps
  (seed 1) against run (a)'s settled -5.15 and +1.11 ps: a shift of -1.61 and -1.98 ps, 0.37 ps apart, against
  0.06-0.08 ps between the top three seeds (9, 3, 16). Tried and not kept: the mm deck on run (a)'s conditions
  (vctrl held at the locked 0.3656 V in place of vdd/2, ref and fb straight into the pfd with run (a)'s edges, by
  hand): seed 9 -3.48, seed 1 +3.26 ps, 6.74 ps apart against 6.63 before and 6.26 in run (a); 4 ns windows, 12
  periods of run (a)'s drive at the locked vctrl before the step: -3.55 to -3.64 ps for seed 9. The shift is run
  (a)'s own: its settling tail is slower than the model's (tau about 38 periods by a fit over periods 50-79
  against the model's 15; asymptote about -4.3 ps for seed 9), so its mean over periods 70-79 still carries about
  0.9 ps of tail. Fix: run (a) runs at the three worst seeds of the mm deck and the bench reports the worst of its
  own (about 8 core-minutes a seed). With the mended cp (loop@tt and loop@ss, signoff sim, 2026-12-21 07:18 and
  07:42): at tt the deck ranked 3, 9, 16 (-3.55, -3.54, -3.46 ps) and run (a) settled at -4.81, -5.15, -5.03 ps (seed
  9 the worst); at ss the deck ranked 3, 16, 9 (-5.07, -4.92, -4.52 ps) and run (a) settled at -5.83, -6.00, -6.05 ps:
  the third seed, 0.55 ps behind the first in the deck, was the worst, the shift spreading 0.77 ps (a margin of
  0.5 ps about the deck's worst, in place of three seeds, would have left it out). At ff (loop@ff 08:04, and seeds
  3 and 16 by hand on its deck with gear, 08:31) the deck's +3.34, +3.32, -2.64, -2.49, -2.35 ps (seeds 10, 1, 9,
  3, 16) settled at +2.60, +2.44, -3.03, -2.72, -2.64 ps: the shift is negative at every seed measured (-0.23 to
  -1.98 ps), so the three seeds are now ranked by |offset - 1 ps| (bench/sb/runs.py, RUN_A_SHIFT): 3, 9, 16 at tt,
  3, 16, 9 at ss, 9, 3, 16 at ff, each holding its corner's worst of the seeds run. Open: the slow tail's cause, not measured (the model's pump is bench model's
  static up and dn currents by vctrl; the pump's servo and reference loops, with their 4 pF integrators, are a
  suspect). Measured since: the tail was run (a)'s time step (next note).
- **Run (a)'s slow tail was its time step, not the loop (R5-3).** Runs: R5-3's reruns of loop@tt's and loop@ss's
  settle_seed09.sp (outside CI, 2026-12-21): trap at 5 ps, the CI's method, gave a 41-period tail at tt and a
  last-10 mean 0.75 ps (tt) and 0.48 ps (ss) off trap at 2 ps; gear at 5 ps was within 0.25 ps of trap at 2 ps.
  Cause: trap at a 5 ps largest step had not converged on run (a). Fix: gear with chgtol = 1e-17 at 5 ps for every
  run (a) at every corner (bench/sb/runs.py, TMAX_SETTLE, SETTLE_METHOD), held by the convergence pair against
  2.5 ps on the step run: settled error 0.007 ps (tt) and 0.024 ps (ss) apart, t50 and t10 within 0.05% and 0.12%
  (make loop-convergence, 2026-12-21 14:08-14:31; doc/convergence.md). The step run's tail at tt is now 15.2 periods
  against the model's 15.1 (periods 52..119 fitted, loop@tt, signoff sim 2026-12-21 14:31-14:45), and 23.8 at ss
  against the model's 23.1 (loop@ss, 15:05-15:20): the tail is the loop's own mode, in both. The trap try and gear
  retry at ff are gone; pending item loop-settle-tail closed.
- **spe_ps was read from runs that had not settled, ranked by a shift that was their tail (R5-2).** Run: loop@tt of
  the CI run of 2026-12-21 09:09 (R5-2): seed 9 still moving 0.02-0.03 ps a period at period 79; the settled test
  (1 ps between the last two 10-period means) let the tail through, and RUN_A_SHIFT (-1 ps) was mostly that tail.
  Fix: the settled test at 0.2 ps, every run's drift in loop.log; the static error from three seed runs that start
  at their seed's settled error (vctrl and the R1-C1 node at the locked value, fb at the mm deck's offset), 30
  periods each; the step comparison from a step run with no mismatch; the seeds ranked by the deck's |offset|, no
  shift. loop@tt (signoff sim, 2026-12-21 14:31-14:45): the deck's seeds 3, 9, 16 (-3.547, -3.543, -3.456 ps)
  settled at -3.570, -3.829, -3.540 ps with drifts of 0.004-0.007 ps, so spe_ps 3.829 ps (seed 9) against 5.152 ps
  from the unsettled run. The runs rank 9, 3, 16: run less deck -0.022, -0.286 and -0.085 ps, so seeds 3 and 9,
  0.004 ps apart in the deck, are 0.259 ps apart in the runs; the deck's fourth seed (6, -2.33 ps) is 1.13 ps
  below its third, beyond that spread.
- **The mm deck at vdd/2 ranked the seeds wrongly at ss.** Run: loop@ss (signoff sim, 2026-12-21 15:05-15:20, the
  deck with vctrl held at vdd/2 = 0.3325 V; the lock point 0.4033 V): the deck's seeds 3, 16, 9 (-5.066, -4.916,
  -4.521 ps) settled at -3.865, -4.017, -4.058 ps in their seed runs, run less deck +1.201, +0.899, +0.463 ps: the
  reverse order (at tt, lock 15 mV from vdd/2, -0.022 to -0.286 ps). The same 16 decks with vctrl held at 0.4033 V
  (by hand through that run's header and cells, 15:22-15:27, 206 s CPU): seeds 3, 9, 16 -3.757, -3.976, -4.069 ps,
  within 0.11 ps of their seed runs (-0.108, -0.082, +0.052), and every seed moved by +0.38 to +1.91 ps, so that the
  three of the largest |offset| become 10 (+4.10), 16 (-4.07) and 14 (+3.98): seeds 10 and 14, +2.50 and +2.68 ps
  at vdd/2, were not run, and seed 10 reads beyond the reported 4.058 ps. Cause: the pump's mismatch and its
  charge at the reset depend on vctrl, and the deck read them 70 mV from the lock point. Fix: the deck holds vctrl
  at the fit's locked value, so the mm runs follow fit (bench/sb/runs.py, mm_deck).
- **At the lock point the deck still reads positive seeds about 1 ps beyond their seed runs.** Runs: loop@ss
  (signoff sim, 2026-12-21 15:41-15:57, the deck at the lock point): seeds 10, 16, 14 (+4.101, -4.067, +3.982 ps)
  settled at +3.117, -4.086, +3.163 ps, run less deck -0.984, -0.019, -0.820 ps, ranked 16, 14, 10; the deck's
  fourth, seed 9 (-3.976 ps, 0.006 ps below seed 14), had settled at -4.058 ps in the run before (15:05-15:20),
  0.028 ps short of the reported 4.086. loop@ff (15:20-15:37, the deck at vdd/2 = 0.3675 V, 0.3 mV from the lock
  point): seeds 10, 1, 9 (+3.336, +3.320, -2.640 ps) settled at +2.555, +2.366, -3.068 ps (-0.781, -0.954, -0.428),
  and the deck's fourth and fifth, seeds 3 and 16 (-2.49, -2.35 ps), at -2.756 and -2.648 ps (seed runs by hand on
  that run's deck, 15:42-15:51), so 3.068 ps is the worst of five there. Seed 16 at ss settled at -4.017 ps from a
  start 0.85 ps away and at -4.086 ps from 0.02 ps away: both under the 0.2 ps drift test, 0.069 ps apart. Cause:
  not measured (negative seeds within 0.02-0.11 ps at ss, 0.43 ps at ff; positive seeds 0.78-0.98 ps nearer zero).
  Not fixed: R5-2 asks the ranking by the deck's |offset| with no shift; signoff/pending, loop-seed-ranking.
- **The time rows were lenient with a slower transistor loop (R5-1).** Cause: |t_model - t_tran| / t_tran reads a
  loop 1.25 times slower as 20.0% (passing the 20% rows) and one 1.25 times faster as 25%. Fix: the difference in %
  of the shorter time (runs.time_err_pct; tests of both directions at 25%), and row loop_crossing, the transistor
  loop's own crossing (the model's at the step run's lock point times t50_model / t50_tran, 7-13 MHz): at tt
  t50 11.62 against 10.86 ns reads 6.97% (6.54% by the old formula), t10 4.92%, the crossing 9.494 x 10.86 / 11.62
  = 8.875 MHz (loop@tt above).
## Model: model/ (C++17 loop model)

- **The logic's asynchronous resets never acted** (first cold start, synthetic parameters, stand-in logic: cal = 0
  and the pump on from t = 0, vctrl ramped past vdd). Cause: the Verilated flops reset on `negedge rst_n`, and a
  model that starts with rst_n already 0 gives no edge. Fix: the model drives rst_n 1, 0, then 1 at t = 0.
- **Past the pump's grid the current held its end value** (same run: vctrl 8.8 V). Cause: the tables were held
  flat beyond their last point, so a pump pushing into a rail never ran out of headroom. Fix: past the grid the
  up current falls straight to 0 at vdd and the down current to 0 at 0 V (logged as an assumption).
- **Every relock after a reference held low read as not settled** (figures, synthetic parameters: 8 of 16 cases).
  Cause: the run's last fb edge came after the last reference edge the run reached, and was paired with the
  one before it (4 ns off). Fix: fb edges after the last reached reference edge are not judged.
- **Every cold start with the logic locked at N = 20** (figures after the merge: code 8 chosen for N = 16..20,
  code excess up to 1051 MHz). Cause: the first APB write (N) came before the logic's reset synchroniser had
  released its ref_clk domain, and was lost. Fix: the model's APB writes start after the reference's second
  rising edge.
- **The logic's outputs were 0 until the reference's first edge** (model with sb_ctrl, after the logic bench's note
  on the same Verilator behaviour: pd, cal, div_rst and pfd_rst 0 after the release at t = 0, so the oscillator
  and divider ran for the first 2 ns). Cause: the ref_clk domain's reset comes through a synchroniser that starts
  low, so the falling rst_n gives its flops no edge, and they take their reset only at a clock edge. Fix: the
  model gives two edges of each clock with rst_n low before t = 0; pd, cal, div_rst, pfd_rst and cnt_clr then
  read 1 from the start. The figures at tt and ss did not move.
- **The control window was the grid's ends** (review, finding 7: window_lo/hi 0 V and vdd). Fix: [0.20, vdd -
  0.20] V from the architecture; lock points of chosen codes outside it are marked and counted in the log.
- **relock_ns covered N = 16 and 20 only** (review, finding 8). Fix: N = 16..20.
- **code_excess_mhz saw no target near a midpoint** (review, finding 2: every tt target 20 MHz or more from one).
  Fix: the row also takes 32 start phases a N (runs until the close) on the measured table; the model's code-choice
  test runs both sides of the midpoint banks.

- **The divider's first period after its release was 16** (as the circuit was, review finding 3). Fix: with
  the circuit, div_rst sets fb high and the first rise is the N-th tap0 edge; test_model checks releases at
  N = 16..20 and 31 from four phases. Figures at tt (tests/cases/model_tt.json, 2026-12-20): lock_ns 814 -> 778,
  relock_ns 356 -> 316.

## Logic: sb_ctrl and bench logic

- **A reference loss during the wait for lock went undetected** (review, finding 4: a 1 us loss 20 to 160 ns
  into the wait left dn on, vctrl at 0 V). Cause: the detector was armed only while locked, and its rule (dnl
  at two fb edges in a row) reads a pull-in lead as a loss. Fix (once the divider's first period was N): in
  WAIT, ref_lost when the reference's Gray count, synchronised to fb_clk, is still at three fb edges in a row.
  Bench logic (2026-12-20): 12 cases (N = 18, 20; held high and low; a tenth, two fifths and three quarters
  into the wait) find it 22 to 26 ns after the missing edge, vctrl 0.245-0.273 V at the return, relock 330 to
  360 ns after it, no new search; all 12 fail on a copy without the rule (vctrl 0 V); a copy with the dnl rule
  armed in WAIT fails 13 lock cases (every lock now checks that ref_lost never rose).
- **auto_recal set during a long wait never fired** (bench logic, case "auto_recal off, then on", by hand on
  2026-12-20: no calibration after CTRL.auto_recal was set 4 us into an unlocked wait). Cause: the wait's timer
  saturates at 511 and the timeout compared it for equality with 499, which a saturated timer never meets
  again. Fix: the timeout compares with >= (sb_seq); the case passes.
- **The bench's lock check missed DR1's slip** (bench logic with late = upl only planted by hand: only the case
  of N changed while locked failed). Cause: the check looked at fb - ref only after lock rose, by which time the
  loop had pulled in. Fix: the check also requires |fb - ref| under t_ld - t_reset over the periods the detector
  counted before the rise; the same slip fails 8 cases, and it is the logic's [[fault]].
- **A Verilated model destroyed beside another hung** (bench logic, the reference-stop group: the run stopped in
  ~Vsb_ctrl, a mutex wait in VerilatedContextImp::scopeErase, Verilator 5.046). Cause not found; seen only with
  two models with public scopes alive at once. Fix: the bench keeps one model alive at a time.
- **Icarus refused an enum from a conditional** (first `iverilog -g2012` of sb_seq: "This assignment requires an
  explicit cast"). Cause: Icarus types `cal_bad ? S_ERR : S_CLOSE` as a plain vector. Fix: an if/else.
- **The reset test read every bit as unknown** (first parse of the Icarus dump). Cause: a `$dumpoff` section
  lists every variable as x. Fix: values are read from the `$dumpall` sections only; a planted missing reset
  (sb_cal's best_q) then reads 342 unknown bits, the clean design 0.
- **Outputs read 0 before the first clock edge in the Verilated model** (bench logic, the new check of the
  outputs at reset: pd, cal, pfd_rst, div_rst, cnt_clr 0 at t = 0). Cause: Verilator starts every flop from a
  value (random here) and applies an asynchronous reset on an edge; a reset synchroniser that started at 0
  gives its domain no edge, so the flops keep their start values until the first clock edge. In silicon the
  reset is a level and holds them. Fix: the bench's wrapper gives two edges of each clock with rst_n low before
  the model starts; the Icarus reset test, which starts from X, is unaffected.
- **Fourteen cases failed after the model's reset with clock edges was merged** (bench logic at tt and ss,
  2026-12-20: every case that writes N or K chose the N = 20 code, p = 4). Cause: the model now gives reference
  edges with rst_n low before t = 0, and the bench's APB master counted them, so its first writes fell inside
  the logic's reset. Fix: a transfer starts only after two reference edges with rst_n high (the registers'
  reset synchroniser); 49 of 49 cases pass again.
- **A short reference stop in a trial window left a wrong band that locked** (review at main ca3f388, finding 1;
  bench logic with the review's sweep on a copy, 2026-12-20: 12 of 30 stops of 10..250 ns at N = 20 ended on code
  16 or 19, locked, no flag). Cause: the only stop detector was the wraps counter saturating (about 340 ns at
  N = 20); the 2 us timeout catches only a band that does not lock. Fix: `sb_refwd`, the reference toggle through
  a synchroniser on cnt_clk, voids a window after 5 cnt_clk edges with no change (stops of 30 ns and more at
  tt), and sb_cal searches again, at most twice, when the result is coarse. Bench logic as it stands on the RTL of main
  ca3f388 (a copy, 2026-12-20): 39 of 110 cases fail, 30 of them on a wrong code or no lock; with the fix, none.
- **The least-difference bound alone missed a 10 ns stop in b3** (bench logic, the sweep, 2026-12-20: code 24,
  4.4 GHz, chosen, no lock; the timeout recalibrated). Cause: the spoilt window of trial 24 read 1302 against a
  target of 1280, within the bound of 22. Fix: a step n(R) - n(R + 1) above twice the bound is coarse too (the
  spoilt trial is R).
- **The step check missed the same stop when the spoilt count fell just below the target** (bench logic, a copy
  with qf inverted, 2026-12-20: trial 24 dropped with a difference of 1, won the least difference, R = 17). Cause:
  a spoilt trial that reads at or under the target is dropped, not kept, and is then not R. Fix: a least
  difference below both R's and R + 1's is coarse too (first tried as "the code is neither R nor R + 1", which
  a tie of equal counts at k = 1 would trip); the sweep now places stops of 3..250 ns 2, 8 and 14 periods into
  each window, held high and low (324 runs), all ending on the right code, and a directed case spoils one
  trial so.
- **A 3 ns stop passed the fixed step check on a bank of finer steps** (bench logic on the review's parameter
  file, 2026-12-20: a stop in b2's window, code 20 kept as R, 193 MHz from the target, locked at vctrl 0.48 V).
  Cause: the step limit, twice the bound (6.6% of the target), is set for the coarsest bank (ss); the review's
  bank steps 1.7%. Fix: R's step is also held against the mean step from the kept trial before it (K, R less its
  lowest set bit, 2^j codes below R): above twice that mean, R read high. The directed case "spoilt R in a fine
  bank" fails without it.
- **The watchdog voided every window of a trial near 2 GHz** (make model-test, the bank shifted below 4 GHz,
  2026-12-20: no cal_err, the search started again for ever). Cause: sb_refwd watched a toggle of period 8 ns;
  a cnt_clk of 8 ns (16 cycles at 2 GHz) samples it at the same phase each time and sees no change. Fix: a 3-bit
  Gray count of reference periods, which returns to a value only after 32 ns (cnt_clk at 0.5 GHz); bench logic's
  case "bank with code 32 at 2.0 GHz" fails on the toggle and passes on the count.
- **The least-difference bound of target/64 would search three times at ss** (the ss parameter file of bench
  model: steps of 3.3 to 4.5% near the targets, half a step up to 2.2% against a bound of 1.6%: a calibration of
  329 periods for a target near a midpoint). Cause: the bound was set from the tt bank only. Fix: target/32 + 2
  counts (3.1%); bench logic on the ss file: every lock case calibrates in 6(k + 2) + 3 periods.
- **The bench's stops fell outside the windows they were meant for** (bench logic, the sweep's stops 14 periods in:
  no effect on the count). Cause: the stop runs wrote N and CTRL, the undisturbed run N, K and CTRL, so their
  calibration began two periods earlier than the window times taken from it. Fix: the stop runs write the same
  three registers.
- **upl and dnl were sampled on the edge that changes them** (review, finding 5: both change t_ld after the pfd's
  own edge, 99 ps at tt, 55 ps fast-hot, with no hold constraint). Fix: upl is taken on ref_clk's falling edge,
  dnl in sb_refloss on fb_clk's falling edge (one oscillator period after its rise); the rules read the same
  periods as before, and the case "loss of lock" measures lock falling 4.98 periods after the first late sample.
- **Rules the bench did not test** (review, finding 6: N_LOSS 2 and 16, ref_lost on one dnl, return after one
  toggle change, REALIGN removed, pfd released on the rising edge, ties to the lower code, keep on >=, qb/qf
  correction dropped, qf inverted, whole-cycle count: each passed the 47 cases). Fix: checks of lock's fall 4
  (+2) periods after the first late sample, one reference edge 1 ns late (no ref_lost), ref_lost's clear 9 to 13
  periods after the return, one realign period, the pfd's release 2 ns after the divider's, and a directed test
  of the count, keep and tie rules; each of these patched copies now fails bench logic.

## Model bench

Bench model (bench/loop.py model, bench/sb/model.py): the blocks measured at the corner for the loop model. Runs
are named `model@corner` with the run inside the bench (vcal_a, vcal_b, window_a, window_b, div, pump, lpf, pfd).

- **One deck of pump, filter, vcal and pfd found no operating point.** Run: model@tt, first version (one deck
  with the pump's DC sweeps, the filter's and vcal's AC runs, the switches' op and the pfd's transient, two
  bias instances): gmin and source stepping failed at the second sweep's start and ngspice fell back to a
  transient op that had not ended after 2 minutes. Fix: three decks run one after another, pump (DC sweeps
  over vctrl), lpf (op and AC) and pfd (transient), each with its own bias: 1.0, 0.2 and 4.5 s at tt.
- **The divider run's operating point turned NaN at ff.** Run: model@ff, run div (ring at code 41, vctrl = vcal,
  divider; -40 C): gmin, source stepping and the transient op all failed, every bias node NaN. The run vcal_b,
  the same ring at the same code without the divider, had converged by gmin stepping, and so did the div deck
  by hand with the divider taken out but two held sources left, with vctrl from a B-source in place of an
  E-source, with `.option noopiter`, or with `.nodeset v(vcal)=vdd/2`: a convergence path, not a circuit state
  (the tool notes' cold-corner NaN). Fix: a run whose operating point fails runs once more with vcal's node set
  to vdd/2 for the op (the log says so); the div run then completes at ff (32 s by hand). Any other failure
  stands.
- **The pump's DC sweeps read the new pump's currents wrong.** Run: model@ss on main (signoff sim, 2026-12-20
  16:03): icp_ua 132.33, the sunk current 19..436 uA over vctrl, so bandwidth 23.6-24.5 MHz, phase margin 34 deg
  and lock_ns 4000. Cause: the pump of this round servoes its dn sources on the idle balance in the dummy node;
  a held dn-only (or up-only) DC state leaves one source alone in the dummy node, the servo rails and moves vbn,
  a state the pump never sits in within the loop. Fix: the pump run reads the currents as bench cp does, from one
  short transient with vctrl held by a source at each point: 20 ns idle (the servo and the reference loop
  settle as in lock), 2 ns of up and dn together (net = Iup - Idn), 1.5 ns of up alone (Iup); 11 points, the
  window's grid first, upward in 0.05 V steps. Icp at vdd/2: 50.906 / 42.063 / 66.623 uA, flat within +-0.449 /
  0.906 / 0.587 % over the window (the pump run by hand at tt / ss / ff, 2026-12-20), against bench cp's 50.91 /
  42.06 / 66.62 uA and +-0.45 / 0.91 / 0.59 %; 24-28 s a run.
- **Span gain low at ss with the measured pump.** Run: model@ss (signoff sim, 2026-12-20 16:23, pump from
  transients): gain_span_min 0.1901 against the row's 0.2067 (0.8 x the tt value 0.25837, model@tt 16:18);
  gain_span_max 0.2928 (at most 0.3100) met; tt 0.2312-0.2878. The least gain sits at code 6, f 5.2756 GHz,
  vctrl 0.420 V: the top of the band reaching up to its decision point with code 5, where Kv/f has fallen
  (0.273 /V against 0.368 at vdd/2 for N = 20 at tt). Icp R1 is 0.697 V at ss against 0.703 at tt, so the miss is
  the oscillator's gain slope across the window (Oscillator, "Gain over the span of lock points"), not the pump's
  or the filter's. No fix in this bench: the row stays pending.

## Doubled wires

Bench runs with every wire load doubled (wirex = 2) against the corners' own (doc/wires.md).

- **pfd reset pulse and t_ld past their rows at ss with doubled wires.** Run: model@ss, wirex 2 (signoff sim,
  2026-12-20 19:22), its pfd run: reset pulse 71.22 ps (rows pfd_reset_up, pfd_reset_dn: 30 to 60 ps) and t_ld
  156.34 ps (row pfd_t_ld: 70 to 130 ps), against 55.08 and 124.96 ps with single wires (CI run, 2026-12-20);
  tt 51.38 / 118.59 ps and ff 38.52 / 92.87 ps with doubled wires stay inside. Bench pfd's own deck at ss
  (the CI run's, wirex set to 2, by ngspice, 2026-12-20 19:49; signoff sim refuses wirex on this deck, which
  names no {wirex}) gives the same: reset pulse 71.80 / 71.70 ps (up / dn), t_ld 155.09 ps, path match 0.086 ps,
  no wrong readings, against 55.60 / 55.50, 123.88 and 0.087 ps with single wires (CI run). Cause: the reset path
  (NAND starved at vdd/3, inverters, NOR, 2 to 4 fins) and t_ld's 1-fin inverters into 8- and 10-fin MOS
  capacitors drive nets of a few tenths of a fF; doubled wires add 0.18 fF to each at ss (0.36 against 0.18 fF),
  a large share of each net's load: the reset pulse grows 29% and t_ld 25%. The pfd's rows are judged at
  wirex = 1 only. Fix: none in doc/wires.md's files (spice/pfd.sp is the pump's); pending, with these figures
  (signoff/pending, wire2x-pfd-reset and wire2x-pfd-t-ld).
- **Bench osc over its 15-minute time-out at ff.** Runs: the CI run of 2026-12-20 (osc at ff with single and
  doubled wires, and at tt with doubled wires, no figures), and `signoff sim ... osc --corner ff --at wirex=1`
  (2026-12-20 19:16-19:31, 15:02 wall, 10.6 core-minutes, no figures) on this 8-core machine shared by four
  workers. Cause: ff's bands reach 12.7 GHz, so its 159 ns transient takes the most steps of the three corners, and
  the machine's load gives each ngspice about 70% of a core. Fix: none in these files (the bench's minutes and
  step are bench osc's); the ff figures in doc/wires.md come from signoff's own deck of that run, with wirex 1 and
  2, run by ngspice with no time-out (2026-12-20 19:35-19:45 and 19:43-19:53: 10.2 and 10.6 minutes wall, 10.2
  and 10.6 core-minutes, to the stop time of 159.026 ns), then bench/osc_post.py on its folder.
- **signoff sim refuses doubled wires on benches duty and pfd** (`signoff sim ... duty --corner tt --at wirex=2`,
  2026-12-20 19:42, and pfd at ss, 19:45: "the deck of bench duty never uses {wirex}, which this row or its
  corners set"). Cause: bench/duty.sp and bench/pfd.sp name no {wirex}; their cells do. Fix: none in these files
  (bench/ is the benches'); the CI run's decks of both, with `.param wirex=2`, run by ngspice (doc/wires.md).

## CI budget

- **Bench osc with the codes swept at each vctrl read levels just after a carry up to 1.76% off.** Runs: osc@ss and
  osc@ss with doubled wires (signoff sim, 2026-12-20 18:43, 3 ps steps), the levels reordered so that vctrl stepped
  four times in all (131 ns against 159 ns, CPU 6.0 against 9.7 minutes a run). Against the committed order (CI run
  of 2026-12-20): the levels read 50 ps after a multi-bit code step came out low, by the weight of the bit that
  switched (ascending at vcal, doubled wires: codes 16, 32, 48 -0.59, -1.46, -0.86%; other multiples of 8 -0.11 to
  -0.37%; of 4 -0.04 to -0.12%), the check codes' quarter points, 50 ps after an 8-LSB step, -0.14 to -1.68%
  (kvf_fit_err_pct 1.86% against 0.08%), and mono_min_mhz fell 16.18 -> 7.48 MHz. Cause: after a carry the ring
  takes longer than CODE_SETTLE (50 ps) and the level's window to settle. Fix: the committed order kept (code steps
  of one LSB at the window's ends, vctrl steps settled 250 ps).
- **The committed order reads the even codes' top level 50 ps after a carry.** Same runs: (c, vdd - 0.20) of an
  even code c follows the carry c - 1 -> c; read after a one-LSB step in the swept order it was higher by 0.47%
  (16), 0.25% (32), 0.75% (48), 0.21-0.29% (24, 40, 56) at ss with doubled wires; such levels feed overlap_min_mhz
  (f(k + 1, vdd - 0.20)), the headroom's slower band and the quadratic of Kv/f. The error lowers the overlap and
  the headroom (conservative) and tilts the even bands' Kv/f fit. Open: a settling after a code step that grows
  with the bits it switches (not measured yet).
- **Bench osc at ff stopped at 0.185 ns with 3 ps steps.** Run: osc@ff (signoff sim, 2026-12-20 19:10, 3 ps largest
  step): "timestep too small ... trouble with node xb.pdb", the kit's step collapse of the Oscillator and Pump
  notes (4 ps had stopped osc at tt and ff). Fix: the oscillator decks (osc, osc_supply, osc_settle, ring_start)
  take 3 ps at most below 0.72 V of supply (tt, ss) and 2 ps above it (ff), by the supply of their source Vdd.
- **pfd_cp_mm at ff stopped at seed 5 with 8 ps steps.** Run: pfd_cp_mm@ff (signoff sim, 2026-12-20 19:37, 8 ps
  largest step): "timestep too small" at 0.565 ns, node xbias.pdb, as rst falls. Fix: pfd_cp_mm takes 8 ps at most
  below 0.72 V of supply (tt, ss) and 4 ps, as before, above it (ff).
- **Bench loop's mismatch seeds at 8 ps moved the worst seed's offset by 0.40 ps and changed the worst seed.** Runs:
  the 16 seed decks of loop@ss from the CI run of 2026-12-20 20:16, through that run's header and cells (by hand,
  2026-12-20 22:34-22:40, two at a time): at 4 ps they gave that run's offsets (worst seed 3, -5.07 ps; seed 16
  -5.02 ps); at 8 ps every offset moved by -0.23 to +0.47 ps (mean +0.14 ps), seed 3 to -4.60 ps and seed 16 to
  -4.66 ps, so run (a) would draw seed 16. CPU 10.4 against 16.1 s a seed. Also tried at 4 ps: the charges taken
  over 1.5 ns in place of 2.5 ns (edges 1.0, 2.5, 4.0 ns, pulses 0.5 ns wide, 5.1 ns against 8.1 ns): offsets
  -0.26 to +0.29 ps off, worst seed 16 at -4.88 ps. Cause: the worst two seeds lie 0.05 ps apart at ss (0.06 ps
  at tt, 0.01 ps at ff), and the seed choice needs its offset within 0.1 ps; the charge over the window holds
  the pump's settling after the edge and its idle current, so the window's length moves it too. Fix: none; the
  seeds keep 4 ps and 8.1 ns (bench pfd_cp_mm, whose rows take sigma over seeds, keeps its 8 ps).
- **Run (a) at a largest step of 7, 10 and 20 ps.** Runs: the settling deck of loop@ss from the CI run of
  2026-12-20 20:16 by hand through that run's header and cells (2026-12-20 22:38-22:54), figures formed as
  bench/sb/runs.py forms them (against 5.840 ps, -72.97 dBc and 6.06% at 5 ps): trap at 20 ps stopped at 1.16
  ns ("timestep too small", xbias.pdb), at 10 ps at 25.1 ns; trap with chgtol = 1e-16 at 20 ps stopped at 7.10
  ns; gear with chgtol = 1e-17 at 20 ps at 109 ns (133 s for 109 ns, 10.8 ps a step). Trap with chgtol = 1e-17
  ran to the end: at 10 ps spe_ps 6.001 (+2.8%), spur_dbc -71.70, step_err_pct 6.36 (+5.0%), 344 s CPU; at 7 ps
  spe_ps 5.604 (-4.0%), spur_dbc -72.37, step_err_pct 5.99, 359 s CPU (50 281 points for 324.5 ns). Every stop
  came at a reference edge or the pfd's reset after it (1.16, 7.10, 25.1, 109 ns). Cause: the settled error
  moves by 0.2 ps with the step pattern at the edges (and not in one direction), against 0.12 ps that 2% allows;
  larger steps into an edge collapse the step. A larger step between edges alone needs a largest step that
  varies within the run, which a transient of ngspice does not take (breakpoints cut the step to a tenth of the
  gap to the next). Fix: none; run (a) keeps 5 ps.
- **Run (b) at 3 ps with the cubic fitted at 2 ps did not lock.** Run: the run (b) deck of loop@ss from the CI
  run of 2026-12-20 20:16 at a 3 ps largest step (by hand, 2026-12-20 22:46, 684 s CPU against that run's 1705 s
  of wall): fb - ref grew from 21.3 to 25.0 ps over the ten periods (locked_tran 0; 18.6 falling to 11.3 ps at 2
  ps). Cause: 3 ps lowers the ring's f by about 0.05% (bench osc, CI budget), 2 ps a reference period at N = 20,
  while vctrl starts at the value fitted at 2 ps. Fix: cal, fit and run (b) take the same step, 3 ps at tt and ss
  (bench/sb/params.py, tmax_loop); run (b) then locked as at 2 ps (doc/ci-budget.md, Cuts of 2026-12-20 night).
- **cnt_long at 6 ps saved too little to keep, and stopped at ff.** Runs: the cnt_long decks of the CI run of
  2026-12-20 20:16, by hand through that run's cells, at most 33 steps a cycle and 6 ps in place of 50 and 4 ps
  (2026-12-21 00:00-00:13): 1279 counted exactly at tt, ss and ss at -40 C with 24 362, 18 486 and 22 765 points
  against 25 422, 21 422 and 22 579 (-4%, -14%, +1%), ss 178 s against 237 s at 4 ps; at ff "timestep too small"
  at 14.2 ns, node xg.clrb, as 8 ps had stopped it at tt (Counting). cnt_long@ss with 6 ps below 0.72 V of supply
  (signoff sim -j 2, ss and ss at -40 C, 00:13 and 00:19 before it): 9.11 core-minutes against 8.45 before, within
  the day's spread of 15%. Cause: at 5 GHz the step is set by 50 a cycle (4 ps) only in part; near the edges the
  accuracy control sets it. Fix: none; cnt_long keeps 50 a cycle and 4 ps.

- **Bench osc and osc_supply at ff stopped with 3 ps steps and chgtol = 1e-16.** Runs: the osc (single wires) and
  osc_supply decks of the CI run of 2026-12-20 20:16 at ff, by hand through that run's cells, at 3 ps with `.option
  chgtol=1e-16` (the charge tolerance that cured the step collapse in bench bias, Pump), 2026-12-21 00:26: "timestep
  too small" at xb.pdb, 21.50 ns (osc) and 18.77 ns (osc_supply), later than the 0.185 ns at 3 ps without it. Fix:
  none; the oscillator decks keep 2 ps at ff.
- **Bench model's window runs at 3 ps moved the loop's gain at N = 20 by 2.7%.** Runs: model@ss (signoff sim,
  2026-12-21 07:04, vcal and window runs at a 3 ps largest step) against model@ss on the committed tree (06:46, 2
  ps). Every level of the window table came out 0.06 to 0.08% lower, all codes alike (code 7 at 0.4208 V: 5.03541 ->
  5.03212 GHz), so the N = 20 lock point moved from 0.4003 to 0.4026 V, where code 7's table bends (its slope 1.60
  GHz/V below 0.42 V, 2.86 above): Kv there 1.502 -> 1.543 GHz/V, bw_min_mhz 7.927 -> 8.127 MHz (+2.5%), bw_max_mhz
  10.19 -> 10.09, pm_min_deg 59.01 -> 59.14; span_bw_min_mhz 7.248 -> 7.239 and gain_span_min 0.1901 -> 0.1898
  moved by 0.2% at most, jitter_ps 2.513 -> 2.512. The bench's own spread on these figures: model@ss with the window
  runs at 2 ps and the vcal runs at 3 ps (07:12), whose window levels moved only because their windows were sized
  from the new vcal table (0.03% shorter on average), read the same levels within 0.11% and moved bw_min_mhz by
  +0.8%, span_bw_max_mhz by +1.4% and gain_span_max by +1.5%. Against that accuracy (1.5% on the loop's figures),
  bw_min_mhz moved too far. Cause: a figure read at an interpolated lock point carries the table's curvature, so a
  0.07% shift of f moves it by 2.5%. Fix: the window runs keep 2 ps; the vcal runs (the band table that the search
  reads, no slope taken) take 3 ps at tt and ss.

- **Run (a)'s trap stall at ff: abstol = 1 nA and trap damping do not cure it.** Runs: loop@ff (signoff sim,
  2026-12-21 08:04): trap stopped seeds 10 and 9 at 9.125 ns (xbias.pdb, xbias.vn) and seed 1 at 25.07 ns (i_cp);
  gear then took 709, 730 and 604 s against 450-500 s a run with trap at tt and ss. By hand on the gear deck of
  seed 9 through that run's header and cells, trap again (2026-12-21 08:31-08:39): with `.options abstol=1e-9`
  (which cured the pfd deck's collapse, Pump) "timestep too small" at 9.125 ns, xbias.pdb, as before; with
  `.options xmu=0.45` at 3.515 ns, xbias.pdb, 15 ps after the pfd's release. abstol = 1e-9 at tt (the base tree's
  run (a), seed 9, by hand) moved nothing (spe -5.148 ps, spur -76.51 dBc, 448 s). Cause: not found; the stalls
  come 15-25 ps after a pfd edge (its release, the reset after ref edge 2), on bias's quiet pd inverter output.
  Fix: none; the gear retry stands.
- **Bench ring with 8 cycles a seed read from 0.3 ns moved duty_low by 0.036 points.** Run: the 20-cycle seed files
  of ring@ss with doubled wires (signoff sim, 2026-12-21 06:45, 2 ps) read again with 8 cycles: rows 1.888 ps,
  48.979-51.048 % against 1.888, 49.014-51.033; every seed's duties moved by up to 0.034 % and its spacing errors
  by up to 0.028 ps, against the bench's 0.01 % and 0.02 ps. Cause: the kicked ring has not settled at 0.3 ns: over
  the 20 cycles its period rises by 0.18% and its duties move by up to 0.13 points (seeds 1 and 5), likely the
  bank's floating plates of the off bits (Oscillator; code 4 leaves five bits off), not isolated; the first
  cycles weigh more in 8 than in 20. Fix: 8 cycles read from 1.0 ns, whose mean sits where the 20 cycles' did:
  every seed within 0.008 ps and 0.004 % (same files), then at 3 ps within 0.013 ps and 0.007 % (ring@ss with
  doubled wires, 06:51; bench/sb/ring.py). Read from 2.8 ns, where the ring has settled, the rows would be
  1.884 ps and 49.039-51.028 %: the bench keeps the committed reading, not the settled one.
- **Bench osc's codes swept at each vctrl with a settling sized to the bits switched: the carry levels mended, Kv/f
  moved.** Runs: a carry probe (`bench/osc_gen.py carry`, codes held 3 ns each, by hand at ss with doubled wires,
  vctrl at vcal and at 0.20, 2026-12-21 06:53-07:00): f over 1.1 periods read 50 ps after a step is up to 3.2% off
  for a carry of bit 5 and 1.0% for bit 4, within 0.05% from 0.3 ns (bit 3) and 0.5 ns (bits 4, 5); a slow tail
  of +0.02 to +0.04% remains for about 1 ns after any carry. A vctrl probe (`bench/osc_gen.py vstep`, code 2, same
  corner, 07:39): read 250 ps after vcal -> 0.20, f is 0.29% high, after vcal -> vdd - 0.20 0.14% low, within 0.02%
  from 0.75 ns. Fix: CARRY_SETTLE 50 / 100 / 200 / 300 / 500 / 500 ps by the highest bit switched, four vctrl steps
  in all with 750 ps each (bench/osc_gen.py). Against the committed order (osc@ss with single and doubled wires,
  signoff sim, 2026-12-21 06:54-07:53): levels read after the same kind of step in both orders (the odd codes at
  0.20, 50 ps after a bit-0 step) agree within 0.04% but for (1, 0) (-0.18%, now 750 ps after a vctrl step); the
  even codes' top levels, read 50 ps after a carry before, rose by up to 0.83% (32, doubled wires) and 1.35% (32,
  single); the levels the committed order read 250 ps after a vctrl step moved by -0.14 to +0.12% (the even codes
  at 0.20 by -0.08% on average with doubled wires, -0.13% with single). The same at tt and ff with the windows
  below (osc@tt, osc@ff, 07:14-07:28, 250 ps after a vctrl step): every level within 0.07% but the carry levels
  (+0.68% at tt, +0.15% at ff): at 25 C and -40 C vco_vi settles within 250 ps. Rows moved with those levels, at
  ss single / doubled wires: bank_headroom 53.8 -> 59.8 / 35.6 -> 37.5 MHz, band_overlap 104.9 -> 105.4 / 103.5 ->
  106.7 MHz, mono_min_mhz 8.59 -> 8.79 / 16.13 -> 15.65, kvf_span_min 0.2772 -> 0.2877 / 0.2696 -> 0.2721,
  kvf_win_min 0.2415 -> 0.2442 / 0.2381 -> 0.2447; at tt kvf_win_min 0.2453 -> 0.2560 (its 2 ps figure was
  0.2558), mono_min_mhz 12.07 -> 11.45. vco_gain_span_low stays missed at ss (0.2877 and 0.2721 against 0.288).
  Levels of the same schedule shifted in time by the longer vctrl settling moved by up to 0.06%: the bench's
  repeatability.
- **Bench osc's windows x 0.365 at ff left a level too few edges.** Run: osc@ff (signoff sim, 2026-12-21 08:04, the
  sweep with 750 ps after each vctrl step): "too few edges at (code, level) [(1, 0)]". Cause: osc_sp was scaled on
  the windows' nominal length in periods (1.15 at the least, band 62 at 0.20), but what osc_post reads is the window
  less about 13 ps that the steps' edges take, which at the fastest bands is a seventh of it: 91 ps at (1, 0),
  where f is 11.8 GHz, 1.02 periods (the run with 250 ps after a vctrl step had passed with the same windows).
  Fix: x 0.40 at ff, 1.22 periods read at (1, 0) (osc@ff, 08:12); 1.12 at the least at ss with doubled wires and tt.
- **Bench osc at ff with 3 ps steps: itl4 = 50 and gear did not cure the stop at xb.pdb.** Runs: bench/osc.sp with
  3 ps at ff, stop 0.6 ns, by hand (tools/hand ff, 2026-12-21 07:39-07:41): as committed, "timestep too small" at
  0.185 ns, the step cut to 3.75e-24 s, node xb.pdb; `.option itl4=50` and `.option abstol=1e-10` stopped at the
  same 0.185 ns, `.option method=gear` at 0.074 ns, `.option vntol=1e-5` at 0.083 ns (08:37). Over 0.12-0.19 ns at 2 ps and at 3 ps, xb.pdb and the bias's other nodes stay at their
  operating point to six digits (pdb 4.3 mV below vdd) while ck0 swings: the node named does not move, so more
  Newton iterations do not reach a solution at any step. Cause not found; the oscillator decks keep 2 ps at ff.

- **Bench flow with M2 kept for pin access in global routing saved nothing; not kept.** Runs: `signoff sim
  signoff/saved_band.toml flow --corner tt`, 2026-12-21, with a FASTROUTE_TCL giving global routing a fifth of M2
  (adjustment 0.8) and half of M3-M7 (0.5, the stock value on every layer), against the stock set-up, in pairs at
  like load: at load 6-8, 23.3 (07:05) and 22.0 (08:11) core-minutes against 25.8 (stock, 07:54); at load 2-3,
  21.6 (08:44) against 19.8 (stock, 08:29). Detailed routing left 382 / 24 / 7 / 2 / 0 violations after passes 0-4
  (502 / 29 / 20 / 0 stock) and took 831 s of CPU against 810 s at the low load; global routing took longer. Every
  flow row met (violations 0, setup 0.4097 ns, hold 0.0182 ns against 0.0189). Cause: fewer violations after the
  first pass, but a pass more and a slower global route; the first pair's gap was the machine's load (the same
  stock flow took 25.8 and 19.8 core-minutes that morning). Fix: none; the stock adjustment kept.

- **Bench pfd_dr1 at ff stopped with 8 ps steps.** Run: pfd_dr1@ff at 8 ps (signoff sim, 2026-12-21 07:42):
  "timestep too small" at 2.12 ns, node ref1 (its hot crossing at 0.665 V and its cold one ran through). Fix:
  pfd_dr1 takes 8 ps below 0.72 V of supply and 4 ps above it, as the oscillator decks and pfd_cp_mm choose theirs.
- **Bench pfd at 8 ps moved its edges by up to 1 ps; not kept.** Run: pfd@ss at 8 ps (signoff sim, 2026-12-21
  07:35, its three runs): reset_up_ps 55.60 -> 56.23, 50.10 -> 50.38, 46.34 -> 47.30 ps (ss, cold, hot), t_ld_ps
  +0.26 to +0.39 ps, against 0.5 ps for 4 ps from a 1 ps run and a margin of 4.4 ps to the row's 60 at ss. Bench pfd
  (7 ns since the DR1 sweep left it) keeps 4 ps; the sweep's levels took 8 ps (bench pfd_dr1).
- **cnt's cold run without its hold saved nothing measurable; not kept.** Runs: cnt@ss at -40 C (signoff sim,
  2026-12-21 07:21 and 07:27): 129 s of wall with the 8 ns hold, 134 s stopped 0.1 ns after w6's read, figures
  equal (cnt_power_uw 27.168 against 27.165). At 5 GHz the held clocks cost little; at 11.5 GHz the hold was
  over a third of the run at ss (100 -> 62 s) and a tenth at ff (119 -> 108 s, signoff sim, 2026-12-21 08:59-09:06;
  counts and bits equal, cnt_power_uw 80.625 -> 80.648, no row), and the fast rows keep hold = 0.

## Jitter

The jitter budget's runs (bench/sb/noise.py, inside bench model) and the model's budget (model/noise.hpp). Runs by
hand are the noise runs alone on bench model's decks at ss (code 6, vctrl 0.3291 V, 5.14 GHz, one ngspice at a
time, 2026-12-20); `model@ss` is `signoff sim signoff/saved_band.toml model --corner ss`.

- **Kicks of Q and 2 Q one period apart read 21% apart.** Run: by hand, ss, 17:40; 24 phases, +0.25 fC then
  one period later +0.5 fC, edges counted 0.5 periods after a kick, one cubic drift over the run: Gamma at
  theta 0.10 read 0.47 with Q and 0.27 with 2 Q, and 2 Q read about 0.05 above Q wherever Gamma is small. Cause:
  a kick's transient had not died out in half a period (the residual of the edges fell from 0.03 ps rms at 0.5
  periods to 0.012 at 0.7), and the ring's period drifts (the bias settling) in a way a cubic does not follow.
  Fix: edges count from 0.8 periods after a kick, each kick's step is fitted from its own two windows (at most
  2.5 periods a side, their own slope, the run's cubic taken out), and a kick is followed by two periods.
- **The kicks' phases missed the rising edge.** Run: by hand, ss, 17:43: the 20 phases ran 0.026 .. 0.856 with a
  gap of 0.17 cycles across r0's rising edge, where Gamma peaks. Cause: the kicks were timed from the window
  table's f (0.2% off the ring's), and every kick's own step (up to 0.02 cycles, all of one sign at a phase)
  added up. Fix: a lead run (the same deck, no kicks, to 1 ns past the lead) gives the period and r0's phase
  that the kicks are timed by, and each phase gets a positive and a negative kick, whose steps cancel.
- **Every kick read a step whatever its sign.** Run: by hand, ss, 17:58; +-0.25 and +-0.5 fC at six phases:
  h(+Q) and h(-Q) differed by 0.02 to 0.08 in Gamma, and by half that at 2 Q: a step of -0.003 to -0.087 ps that
  does not change sign with the charge (the time step's refinement at each pulse; it does not scale with the
  charge, so it is not the ring's nonlinearity). Fix: every phase is kicked with +q and -q two periods apart, and
  Gamma is the mean of the two readings; the linearity check compares +-Q with +-2 Q at every 4th phase (4.7% of
  the peak, by hand at ss, 18:01, against 21% before).
- **The pump's on-state .noise read 15 nA/rtHz at 10 kHz.** Run: by hand, ss, pump with bias, up and dn held on,
  vctrl 0.33 V. Cause: with both sources switched to vctrl the dummy node has no current of its own; its leakage
  holds it within mV of vctrl, and the servo, running open-loop, amplifies that node's noise onto vbn. In lock
  the servo's loop is closed around the idle balance and its own noise moves the dummy node, not the current.
  Fix: the budget keeps the sources', switches', isel pass gates', reference loop's and bias's noise and leaves
  out the servo's amplifier and the dummy node's switches (named in bench/sb/noise.py; the run fails if one is
  missing); the up and dn sources are added as if independent, an upper bound below the servo's crossing, where
  the servo makes dn follow up. Not fixed: the same open-loop servo sets vbn in that operating point, so the dn
  sources carry more than the up sources (net 18 to 24 uA at ss at 0.33 V by hand, 98.8 uA at 0.399 V in the
  bench model run at ss, 18:12), and the noise of the dn side (the isel pass gates on vbn lead it) is read at
  that larger current: jitter_cp_ps is an overestimate. With the pump left out altogether the ss total would be
  2.44 against 2.52 ps (model@ss, 19:50: jitter_cp_ps 0.61), so the row does not hang on it.
- **The noise runs took 2.9 core-minutes at ss.** Run: model@ss (signoff sim, 2026-12-20 18:35), 20 phases
  (50 kicks, 22.8 ns) after a 1.5 ns lead: noise_isf 150.2 s, noise_lead 15.3 s, pump, vco and stage 9.6 s, 175 s
  of the 3 core-minutes a corner that the noise may add, on a machine loaded by other runs. First fix: 16 phases
  with +-2 Q at three of them (38 kicks) and a 1.0 ns lead: 166 s (model@ss 18:58), the load having grown, and
  the residual of the edges rose from 0.021 to 0.034 ps with Gamma's dc value moving from -0.024 to -0.046. Fix:
  the lead back at 1.5 ns, and the two ring runs without the bias block (37 devices of about 240): vco_vi's
  reference i_vco a current source at the bias's value from the vco run's operating point (10.887 uA at ss; the
  ring's period 199.925 ps against 199.959 with the bias block). By hand at ss (19:07, two at a time): 124 s,
  residual 0.021 ps, linearity 4.3% of the peak.
- **The ring slowed during the kicks and the phases closed up before the rising edge.** Run: model@ss (signoff
  sim, 2026-12-20 19:09), 16 phases planned 1/16 apart from the lead run's period: they read 0.032 .. 0.894,
  0.058 apart, a gap of 0.138 cycles across r0's rising edge, because the period grew by 0.135 ps over the run
  (the lead run's 0.5 ns had read it 0.18 ps short of the run's mean); Gamma rms 0.360, jitter_ring_ps 1.765.
  Fix: the 16 phases are spread over 1.12 cycles from -0.06, so a drift of up to 0.06 cycles either way leaves no
  gap (tests/test_noise.py, drifts of +-0.12% over the run); with a common cycle count for all edge trains in the
  drift fit. model@ss (19:20): the 16 phases read at most 0.067 apart around the cycle, Gamma's rising peak
  +0.94 at theta 0.95 now sampled: Gamma rms 0.451, jitter_ring_ps 2.002, jitter_ps 2.517 (against 2.332).
- **q_max read from the kicks' voltage steps was 1.7 to 1.9 times too large and unsteady.** Run: model@tt, ss
  (19:20) and ff (19:39): C(r0) from the steps of the kicks that land with r0 at a rail read 18.0, 12.3 and
  27.9 fF (bank codes 19, 7 and 43), and two runs at ss read 11.2 and 12.3 fF. Cause: the node's pull-up or
  pull-down restores it during the 4 ps pulse, so the step reads a part of dq / C, and only a few kicks land at
  a rail. Only Gamma's scale hangs on it (the jitter uses dphi / dq). Fix: C(r0) from the admittance into r0 at
  1 GHz with the ring stopped (pd = 1, every output low), a run of 2 to 3 s: 10.04, 6.83 and 15.0 fF (model@tt,
  ss 19:50, ff 20:01).
- **Bench model's noise runs found no vreg (issue 13).** Run: model@ss (signoff sim, 2026-12-21 19:23, the tree
  with h-vreg's ports): "no .subckt vreg in the netlist" at the noise runs' first deck. Cause: signoff hands a
  command bench only the cells of its `cell` list, and bench model's list lacked the new leaf. Fix: vreg added to
  bench model's cells (signoff/saved_band.model.toml).
- **vreg with no load sat at vdd, and the supply run was made twice.** Run: model@ss (signoff sim, 2026-12-21
  19:29, the ring on vreg): run vreg_dc, bias and vreg with no ring load, put vreg at 0.665 V, 57.6 mV over its
  level with the ring's measured 815.8 uA (0.6071 V), so the supply run was repeated there (7.3 s of CPU more).
  Cause: with only the divider's current, the 384-fin pass device's leakage at 125 C holds vreg at vdd. Fix: run
  vreg_dc with a 0.8 mA load, about the ring's; the repeat stays for a level still 5 mV or more off.
- **vreg's divider put 45 nV/rtHz on the ring's supply at tt (vreg's first cut).** Run: `make jitter-budget
  CORNER=tt` (signoff sim --at jitter=1, 2026-12-21 19:56, commit 1882c6d): jitter_vreg_ps 8.70 of jitter_ps 8.94;
  vreg's output noise 44.6 nV/rtHz at 1 MHz and 33.8 at 100 MHz, led by the divider (Rd1, 100 kohm: 38 nV/rtHz;
  Rd2, 500 kohm: 16.8) ahead of the input pair (8.7 each). Cause: the regulator holds its divider's tap at vref, so
  the divider's thermal noise reaches vreg with the loop's gain over the whole band (vreg / vdd is -25 dB flat to
  100 MHz at tt: the loop is fast); 4 k T x 100 kohm alone is 40 nV/rtHz, where about 8 nV/rtHz would match
  vco_vi's term (its 64 nV/rtHz at vctrl, K_s 8 times Kv there). At ss (model@ss 19:29) the same cut sits near dropout (vreg / vdd -2 to -6 dB from 1 to 10 MHz): its
  noise is 16.8 nV/rtHz at 1 MHz, and the supply line misses instead (8.9 ps per mV rms). Not fixed here: vreg is
  h-vreg's block; a divider far lower in resistance, or a capacitor across Rd1 that shorts its noise above the
  loop's band, and headroom at ss, are what the two figures ask for.
- **vreg's redesign meets the supply line and fails the jitter row on its own noise.** Run: model@ss (signoff sim,
  2026-12-21 20:18, commit 5e7310c: h-vreg's b91983e, h-ring's e210468): vreg / vdd -23.7 to -30.1 dB from 1 to
  100 MHz, jitter_supply_ps 1.163 (row 1.5: met), but vreg's output noise 51.3 nV/rtHz at 1 MHz (48.6 at 10 MHz,
  278 at 10 kHz): jitter_vreg_ps 7.72 of jitter_ps 8.20 against the locked 4 ps (model@ss 20:42 on commit d119515,
  with both branches' later commits: 7.85 of 8.31, the supply line 1.173). By device at 1 MHz: the divider
  Rd1 37.5 kohm 30.1 and Rd2 40 kohm 28.1 nV/rtHz, the input pair Na1, Na2 14.4 and 14.1, Na4 12.3, the cascode
  Ncnp 11.6; below 100 kHz the filter's Rf adds (25 nV/rtHz at 100 kHz). Cause: the loop copies vf to vreg with
  a gain of 77.5 / 40 = 1.94 over the whole band, so its input-referred noise and the divider's reach the ring's
  supply amplified, and K_s is 6.4 times Kv (10.93 against 1.70 GHz/V). Not fixed here (vreg is h-vreg's). What
  the row asks, from the 20:42 run: the other sources give sqrt(8.309^2 - 7.846^2) = 2.74 ps, so vreg's term may
  be 2.92 ps for 4 ps, 0.37 of today's: about 19 nV/rtHz at 1 MHz with the same shape (about 8 for the 3 ps
  stretch).
- **The pump's noise run stopped at its operating point at ff with vreg in it.** Run: `make jitter-budget
  CORNER=ff` (2026-12-21 20:03, commit 1882c6d): run noise_pump, pump, bias, vreg and vco_vi on vreg, "timestep
  too small; trouble with node xbias.pdb" at its op, and again from vcal = vdd/2 (the retry); bench model stopped
  after 7:28 wall and 13.2 core-minutes. Cause not bisected: the deck at ff before issue 13 (vco_vi on vdd, no
  vreg) solved, and xbias.pdb is where the cold ff op failed before (doc/failures.md, Model bench). Fix: vreg left
  out of that run; vco_vi, which only sinks the bias's i_vco there, on an ideal source at vreg_dc's level.

## Calibration on transistors

Bench cal (bench/cal.py, bench/sb/cal.py, bench/cal/sb_cal_tb.sv): bias, vco_vi, ring, divider (held), ripple and
lpf (cal = 1) on transistors with sb_cal cosimulated through d_cosim. Runs are named `cal@corner` with the run
inside the bench (search, vcal_a, vcal_b), or by hand through the bench's code with a tools/hand header.

- **vlnggen built a library named `.so`.** Run: the wrapper and rtl/ sources (all `.sv`) through
  `ngspice vlnggen` by hand, 2026-12-20. Cause: vlnggen names its library and object folder after the first
  source whose name ends in `.v`, and finds none. Fix: the bench links the wrapper into the run folder as
  `sb_cal_tb.v` and passes `-sv` to Verilator, so the library is `sb_cal_tb.so`.
- **A run that ended on a multiple of its step aborted there.** Run: the search deck by hand at tt, stopped at
  32 ns with a 2 ps largest step, 2026-12-20: "timestep too small; time = 3.2e-08, timestep = 2.5e-24" at
  bcnt_clr#branch, with every waveform as expected up to the end (ring at code 32, 3.73 GHz; vctrl 0.348 V).
  Cause: the last step lands on the stop time to within rounding, and the remainder is below the least step;
  the search runs at the largest step throughout (the ring). Fix: the run's end (used only when the logic's done
  never comes) lies 0.37 ps off the step grid; a search that ends with done stops there (`stop when`).
- **The first whole run at tt failed in its reading of the logic's record.** Run: bench cal by hand at tt
  (`python3 bench/cal.py --jobs 1`, tools/hand header, 2026-12-20 17:45): the search reached done at 125.04 ns,
  then "vcd: a value before the first time stamp". Cause: ngspice's eprvcd writes the initial values in a
  `$dumpvars` block before the first time stamp. Fix: `$dumpvars` values are read at t = 0 (test_cal covers it);
  the same run's files then gave code 19, equal to the model's.

## Flow: sb_ctrl through the stock OpenROAD flow (bench flow)

- **The flow took 17.5 minutes against its 8** (the stock flow by hand on bench/flow/config.mk, build/flow/,
  2026-12-20 22:34, CORE_UTILIZATION 40, PLACE_DENSITY 0.60, NUM_CORES 2: 17:27 wall, 28.9 core-minutes; clean,
  hold 18.8 ps). Cause: detailed routing, 714 s of it: 541 violations after the first pass (most of them
  eolKeepOut and Recheck on M2) and six passes, the first two about 3 minutes each on two threads; pin access
  1 minute twice (global and detailed routing). Attempts: (1) utilisation 30%, density 0.45 (build/tryA,
  2026-12-20 22:52): 512 violations after the first pass, four passes, routing 460 s, the bench 13:36 wall,
  21.8 core-minutes, kept; (2) ABC_AREA = 1: 2197 cells and 269.8 um2 from synthesis against 2202 and 279.4,
  too small a cut to shorten routing, not kept (run stopped at the floorplan). Open: the bench stays over 8
  minutes (doc/flow.md, section Cost).
- **The first layout fault broke only paths that need no hold check** (HOLD_SLACK_MARGIN = -100 ps planted
  in a copy, bench/flow/run.py, 2026-12-20 23:08: hold_slack_ns = -0.0132, slow corner). The three paths
  left negative were rst_n into sb_rstsync's two flops (removal, -13.15 ps) and dnl into sb_lockdet's sb_sync2
  (-7.56 ps): the SDC timed both against ref_clk, though rst_n's release is asynchronous to the synchroniser
  and dnl is a level of fb's domain (sb_lockdet's port note). Fix: dnl on fb_clk, set_false_path -hold from
  rst_n, upl early by t_ld (70 ps). Timed again with that SDC (sta_corner's set-up, same layout): no hold slack
  under 5.6 ps at either corner with no hold repair at all, so a hold-margin slip has nothing to break. The
  layout fault is now detailed routing capped at two passes (doc/flow.md, Layout fault).
- **The layout fault reran the whole flow (21 core-minutes in CI), and a density slip did not stop it.** Cause:
  flow_route_passes (routing capped at pass 2) is caught only after routing, and a flow that a tool stopped
  made bench flow exit non-zero, which is no catch. Tried: PLACE_DENSITY = 0.25 below the 30% utilisation (a copy,
  2026-12-21 06:49): this OpenROAD warns (GPL-0302), raises the density to 0.35 itself and places on. Fix: bench
  flow prints flow_complete = 0 when a step's log holds a tool's own `[ERROR ...]` line (row flow_complete), and
  the fault is the pin spacing in um where tracks were meant (PLACE_PINS_ARGS = -min_distance 4): the pin placer
  stops the flow at step 3_2 (PPL-0024, 36 positions for 59 pins), 1.96 core-minutes (doc/flow.md, Layout fault).

## Regulator: vreg and bias's vref (issue 13)

Hand runs with tools/hand on 2026-12-21 unless a bench is named; the figures are those of the failing design.

- **vref from the core's current followed vdd** (first cut: a 2-fin copy into 80 kohm and a 1-fin diode, 0.51 V
  at tt: 2.0 / 4.4 / 1.2 mV for 10 mV of vdd at tt / ss / ff, against 1 mV). Cause: the beta multiplier's current
  rises 30-50% a volt with vdd (more at 125 C), and I R was 0.2 V of vref. Cascoding the core's mirrors did not
  cure it at ss (the core's current still moved 47% a volt) and would have moved i_vco, which the ring's sizing rests on. Fix: I R
  small against the diode: a 2-fin copy into 40 kohm and a 4-fin diode in weak inversion, vref 0.30 V; 0.40 / 0.68 / 0.31 mV for
  10 mV (bench bias); its drift over -40..125 C at tt is 12 mV (a 0.44 V variant with more I R drifted 73 mV).
- **vref's filter could not charge from the generator in 60 ns.** Cause: its 40-100 kohm against any Cf that
  filters to a few nV/rtHz gives microseconds. Fix: a unity follower inside vreg drives Rf Cf, and the one-shot
  shorts Rf (bias's power row had no room for the follower).
- **Cf 9 mV short after the one-shot** (2 pF, a 2-fin switch). Cause: the switch's on-resistance against 2 pF.
  Fix: 16-fin switch with a dummy, Cf 0.7 pF; 1 pF still left vreg 0.4 mV short at 60 ns at ss.
- **A pd switch from vf to vss moved vf 33 mV** (vreg 0.52 V at tt, dc). Cause: its subthreshold leakage through
  400 Mohm. Fix: no switch from vf to a rail; in power-down the one-shot's switch stays closed and the
  follower's output is pulled to 0 V.
- **Rejection 15-19 dB at ss** (vreg near 0.60 V, vdd 0.665, largest load). Cause: at 67 mV of dropout the pass
  device in weak inversion at 125 C has a drain conductance above its gm (18.6 against 11.8 mS), and the
  amplifier's gain was 11-19. Fix: cascoded NMOS mirror in the amplifier, 1536-fin pass at l = 42n, vreg set to
  about 0.58 V at ss (0.57 at tt, ff): 23.3 dB (bench vreg).
- **Loop rang at 65 MHz** (tt: 13 mV overshoot at start-up, then ringing with a 15 ns period). Cause: the divider's
  775 kohm with the pair's gate put a pole near 200 MHz, at the crossing. Fix: divider of 77.5 kohm (7.5 uA).
- **Start-up past 60 ns at ss** (1 nF, then 700 pF of decoupling: 21 mV, then 1.3 mV off at 60 ns). Cause: the
  pass device gives about 10 mA at ss, so 1 nF takes 50 ns to charge. Fix: 500 pF in all (0.07 mV at ss).
- **Ringing 46-61% at ff after a load step** (500 pF on vreg: 46%; 150 pF on vreg and 350 pF through 7 ohm: 61%). Cause: crossing near
  400-500 MHz at ff, near the driver's poles. Partly fixed: 350 pF on vreg and 150 pF through 4.5 ohm: 38% at ff,
  13% at tt, none at ss; over the 30% target at ff (doc/vreg.md).
- **vreg's own noise 30-60 nV/rtHz** against a target near 5 (bench vreg, .noise). Cause: the amplifier's pair
  at 16 uA a side (20 nV/rtHz at its input at tt) times the divider's 1.94. Not fixed: it needs about 30 times the
  pair's current, or a divider of 1 with the pair at 0.58 V, neither inside 100 uW as built (doc/vreg.md).
- **vreg's own noise broke the jitter row once the ring ran from it.** With the ring on vreg (branch i13; bench
  model at ss, signoff sim 2026-12-21 20:18-20:42) jitter_ps read 8.2-8.3 ps against the locked 4, jitter_vreg_ps
  7.7-7.8 of it: vreg's output 50 nV/rtHz at 1 MHz at ss, reaching the ring at K_s = 2.2 /V (6.4 times Kv). By
  device at 1 MHz: the divider's two resistors 30.1 and 28.1 nV/rtHz (amplified 1.94 times), the pair 14 each.
  Freezing It's gate (Ndt2) in a hand copy of vco_vi cut K_s only from 2.29 to 1.99 /V at ss (tools/hand, 21:05):
  the rest of the ring, not It, sets most of K_s, so the noise had to fall at vreg. Attempts (bench vreg, signoff
  sim, 2026-12-21 20:40-21:17; the jitter by model@ss on i13): (1) a capacitor over the upper resistor alone: 17.4
  nV/rtHz at 1 MHz and 29.7 dB of rejection at ss, but vreg 61 mV low 60 ns after pd fell, the tap recovering
  through the divider's 388 ns; (2) the divider compensated (10 pF over 75k, 9.375 pF over 80k, the pd switch
  out of its leg, where its 2 kohm had spoilt the match and left 73 mV at 60 ns) with the amplifier at twice its
  current: 21.4 nV/rtHz at 10 MHz, start within 0.1 mV, 98.5 uW at ff, jitter_ps 4.29; (3) three times the current
  and the cascode bias at 2 uA: 16.5 nV/rtHz, 124.6 uW at ff, jitter_ps 3.92 (model@ss on i13, 21:15-21:20).
  Kept (3): the jitter row is the specification's, vreg's 100 uW is the plan's (pending vreg_power). Not kept: a
  self-biased cascode in place of the cascode bias (rejection at ss 11.9 dB, the pair squeezed); the vref buffer
  at 8 uA (vreg 0.53 mV off at 60 ns at ss: Cf not charged within the one-shot). At ff the 4x cascode bias once
  stopped bench vreg's transient at pd's edge ('trouble with node xb.pdb'); at 2 uA it ran at every corner.
- **The ring on vreg missed the locked duty rows.** Run: bench ring at ss and ff on branch i13 (signoff sim,
  2026-12-21 21:27-21:29): duty 44.80-52.88 % at ss and 48.12-54.33 % at ff at 3 sigma of 16 seeds (row 47-53;
  49.11-50.76 % with the ring on vdd, CI run of 21:39). Cause, in three steps. (1) Mismatch off one block at a time
  in copies (bench ring at ss): off in vco_vi, phase_buf or vco_stage the spread stayed; off in vreg alone it
  stayed too (44.71-53.19 %, 2026-12-21 23:45); off in bias alone it fell to 47.26-51.25 %. (2) An operating point
  of bias and vreg over seeds 1..16 at ss (1.5 mA load, by hand): vref's sigma 20.7 mV, vreg's 28.0 mV, i_vco's 24 %:
  the core's 2-fin devices and vref's 2-fin copy and 4-fin diode. (3) The bench holds vctrl at the nominal solution,
  so each seed runs where its vreg and i_vco put it: 4.65-5.66 GHz at ss (sigma 5.9 %; 2.4 % with bias's mismatch
  off), and within the seeds the duty falls about 3.5 points a GHz (seed 1 4.65 GHz 50.6 %, seed 6 5.43 GHz
  47.9 %). The earlier reading, that the phase buffer's duty follows vdd - vreg, holds for the corners (49.6 /
  51.2 / 51.6 % at ss / tt / ff with no mismatch) but is not the spread. Fix: (a) bias's core, its copies and vref's
  devices at eight times the fins and eight times the length, so the densities and the ratios stay and the
  offsets' variance falls eightfold (Ngp 16 fins at 672n, Ngd 32 at 336n, Rg 53k for the same vref): vref's sigma
  8.3 mV, vreg's 14.1 mV, i_vco's 9.5 %; the seeds at 4.79-5.42 GHz (sigma 3.3 %), duty 46.65-51.61 % at ss with the
  old phase buffer (2026-12-21 23:55). (b) The phase buffer as a cell a pair of opposite ring nodes with a latch
  between its two outputs, a first stage of 6 : 3 fins and an output stage of 17 : 11 (a sweep of 30 sets of sizes
  by hand at tt, ss and ff with no mismatch; the pull-up's share of the output stage flattens the corners, the
  first stage's ratio sets the level): duty without mismatch 50.12 / 50.70 / 50.65 % at ss / tt / ff (bench duty,
  signoff sim 2026-12-22 00:33-00:40), and in bench ring 47.92-51.87 / 49.03-52.11 / 49.35-51.74 % at ss / tt / ff
  (doubled wires 47.80-51.88 / 48.97-52.13 / 49.33-51.76 %), spacing 1.80 / 1.75 / 1.64 ps (signoff sim
  00:35-00:42). Not kept: a first stage of 5 : 2 with 16 : 9 (spacing 2.75 ps at ss, row 2.5); 16 : 10 (tt at
  51.00 % against the nominal row's 51); the single-ended buffer at 6 : 3 and 16 : 10 (47.37-51.92 % at ss).
  vreg's own offsets (buffer mirror, cascode bias, pairs) leave about 6-10 mV of vreg's sigma; not resized.
- **Operating points NaN at ff after bias's resizing.** Runs: bench ring at ff (seeds 2 and 14, and its nominal
  cal_coarse run, 2026-12-22 00:05-00:30) and bench vreg at ff (reg_ratio 185.1: an op of the regulation sweep came
  out NaN at every node). Cause: the kit's trouble at -40 C (tool notes); the singular node named first was the
  internal drain of vreg's charge dummy, whose source and drain both sat on vf, the 300 Mohm filter node. Bisect:
  with the dummy replaced by a capacitor both decks solved; with the old bias or the old phase buffer the ring's
  solved. Fix: no dummy in vreg (the start is then 0.010 / 0.064 / 0.018 mV off at 60 ns, bench vreg, 2026-12-22
  00:28), and bench ring's kick sets nodesets for the other ring nodes at the levels the held r0 and r4 drive
  them to (seed 14 at ff solved with them, by hand); those nodesets were later replaced (below, seed 5).
- **The phase buffer's latch drew 0.6-1.5 mA just after power-down.** Runs: bench osc_supply at ss and tt (signoff
  sim, 2026-12-22 01:15-01:19): vco_pd_current 629.4 / 958.0 uA (row 10); the CI run of 01:52 (clean clone of
  e981e9c) with a footer on vreg under the latch's pull-downs: 629.36 uA at ss and up to 1462.1 at ff. Cause, read
  by hand (a transient at ss from pd = 1 with vreg at 0.58 V, the current over 2-3 ns, 03:05): after pd the keepers
  pulled both outputs of every ring stage low while vreg discharges (about 300 ns), so both first stages of a pair
  sat high, both outputs were pulled low, and the latch's pull-ups fought the output pull-downs: 628 uA with the
  latch, 13.4 uA with its pull-ups removed (the 17-fin output pull-up with its gate at vreg, vsg 0.09 V at ss,
  leaking into its pull-down). The footer on vreg mended only the state with vreg already at vss. Fix: the stopped
  ring rests high instead of low, so that every driver's input is low, its pull-up wholly on and its pull-down off:
  vco_stage's keepers became PMOS from vreg to each output (2 fins, l = 42n), gated by pdb, vco_vi's pd inverter at
  vreg's level, now a port of vco_vi, ring, vco_stage and phase_buf; the latch's footer is gated by pdb, so it opens
  0.15 ns after pd's edge rather than when vreg has fallen. A PMOS keeper gated by vtn (at vss in pd) was the first
  idea; running, vtn sits about 0.2 V below vreg (0.377 against 0.573 V at tt, by hand), which would leave it partly
  on. Supply current 3 ns into pd, band 23 at vcal with no mismatch, by hand (2026-12-22 03:40): 0.42 / 4.10 / 0.41
  uA at tt / ss / ff, every ring node at vreg and the drivers' inputs at vss; bench osc_supply in the CI run of
  2026-12-22 05:36: vco_pd_current 0.432 / 4.223 / 0.421 uA, no edge on the lanes. Running, the keepers' gates sit
  at their sources: duty without mismatch 50.85 % at tt as before (bench duty, 03:50), bench ring 47.64-52.07 % at
  ss, doubled wires included (03:56-04:00), ring_start 12 of 12 at ss and ff (03:50-04:01).
- **Bench ring at tt with doubled wires: seed 5 stopped at 0.13 ns.** Run: the CI run of 2026-12-22 01:52
  ('timestep too small' at a bank node, xr.xk6.p2). Cause: the nodesets on the ring nodes r1-r3, r5-r7 that the
  kick gained for seed 14 at ff: seed 5's deck from that run ran to its end without them and stopped with them
  (and with a 2 ps largest step), by hand at 03:04. Fix: nodesets on bias's core (vn and vp at 0.40 and 0.58 vdd,
  their levels in the operating points at tt, ss and ff) in place of the ring nodes' (with them seed 14 at ff
  solved by hand): bench ring at tt and ff with doubled wires ran every seed (phase_spacing_wire2x 1.725 / 1.621 ps,
  duty 48.73-52.40 / 49.21-52.12 %, signoff sim 2026-12-22 03:50-03:56), and at ss with single and doubled wires
  (03:56-04:00).
- **vco_supply with the ring on vreg: missed at ss after four attempts (row 0.3).** Bench osc_supply reads
  df/f 15 ns after a 10 mV step of vdd against df/f for 10 mV of vctrl; with the ring on vreg it reads 0.199 /
  0.667 / 0.107 at tt / ss / ff (CI run of 2026-12-22 04:01). Attempts at ss: (1) vreg's redesign, 0.729 (signoff
  sim, 2026-12-21 20:25); (2) bias's core at eight times the fins and length, 0.669 (2026-12-22 01:15); (3) a
  branch (h-vref, 533e662, not landed): PMOS cascodes over Nc3, Nc4 and vref's copy Ngp with their gates on vp, and
  NMOS cascodes over Nc1 and Nc2 on a node I Rx above vn, after ideal cascodes one at a time put vref's line at ss
  on Ngp's drain 0.249 mV, Nc4's 0.153, Nc2's 0.145 and the start-up's leak 0.005 of 0.553 mV for 10 mV (hand deck,
  04:11): vref's line 0.554 -> 0.080 mV at ss (0.429 -> 0.031 at tt, 0.378 -> 0.026 at ff) and bench vreg's line
  0.661 -> 0.343 mV at ss, every bias and vreg row met (bench bias and vreg, 04:35-04:42), but osc_supply at ss
  0.667: vreg's filter on vref (Rf Cf, about 0.3 ms) holds vf still over the bench's 15 ns, and a hand transient
  at ss (04:56) moved vreg 0.4188 mV with vref from bias and 0.4184 mV with vref held; vref's line bears on slow
  drift, not on this row; (4) a branch (h-vreg, 584c4a3, on (3), not landed): with vf held, vreg's own line at ss
  was 0.551 mV (hand deck at vf's operating point, 05:02-05:20): about 0.28 mV through the error amplifier's tail,
  whose vsd follows vdd, and the rest through the driver, as the pass device's vsd rises with vdd and its gate must
  follow while the diode Ndd's vsd falls; Ndd reaching gp through a PMOS cascode (gate on vcn, 32 fins) so that
  its drain sits near vreg as the pass device's does, Ndd 64 fins (a 24 : 1 mirror) and 1 pF from gp to its drain
  for the loop's stability at ff: the line with vf held 0.551 -> 0.143 mV at ss, rejection 24.19 -> 25.33 dB, power
  at ff 124.6 -> 118.1 uW (bench vreg, 05:40-05:47), osc_supply at ss 0.438 (05:40-06:02; vreg's move 0.531 ->
  0.317 mV, the 1 pF having lowered the rejection at 30 MHz from 35.1 to 27.9 dB), but the load-step ringing at ss
  0.0 -> 22.5 % (tt 5.7 -> 20.0 %), vreg's noise at 10 MHz +1.7 % at ss, and its 0.143 mV a cancellation of the
  tail's +0.31 mV by the driver's side, not run over mismatch seeds. Neither branch is in a CI run. Leads: a tail
  current that does not follow vdd (vreg would need a current from bias, a new port), and the rejection at 10-30
  MHz back without the ringing (a resistor in series with the 1 pF, not tried).
- **Bench ring at ff: seed 15's operating point failed with the start on bias's core.** Run: the CI run of
  2026-12-22 04:01 (clean clone of 69c81c5): 'timestep too small; initial timepoint: trouble with node xb.pdb'
  after gmin and source stepping failed. Cause: the kit's operating point at -40 C (tool notes), which turns on
  small changes of the first guess: the same deck by hand (05:25) solved with nodesets on vreg and vco_vi's pdb,
  on the ring nodes, on vreg, the pass gate, vtp and vtn, on bias's vref and i_vco, or with the core's nodesets
  taken out. Fix: bench ring runs a deck whose operating point fails once more, with nodesets on vreg and pdb
  at 0.57 V (their levels are 0.54-0.59 V), as NAME_b beside it; any other failure, or a second one, stands.
  Bench ring at ff (signoff sim, 05:29-05:35): seed 15 ran on the second start, every row met (spacing 1.593 ps,
  duty 49.23-52.11 %; doubled wires 1.621 ps, 49.21-52.12 %).
- **Bench loop at ff ran past its 40 minutes in the same CI run.** Run step at ff was stopped at 40 minutes wall;
  at tt the same run took 2327 s wall for 1083.5 s of CPU (ss 2180 s for 981.8), against about 1000 s of CPU and
  30-34 minutes for the whole bench a corner in the CI run of 2026-12-21 21:39. Cause: the machine was loaded
  past its 8 cores (load average 14-17): two helpers' simulations of bias and vreg (about 4 cores) and benches
  osc_supply, ring and ring_start run by hand beside the CI. Not a change of the loop: its runs (a) use the fitted
  oscillator, which the ring's supply does not enter. Fix: less beside the CI: the next CI run (05:36) had one
  helper's simulations of vreg (at most 2 cores, until about 06:10) beside it, and for its first 9 minutes the
  fault stage of the run of 04:01; its run step at ff took 1774.5 s wall (1001.8 s CPU).
- **Run (b) read 10 fb edges for 10 periods at ff with the ring on vreg.** Run: bench loop at ff (signoff sim,
  2026-12-22 00:44-01:12). Cause: run (b) starts the whole saved_band from 0 V and releases the divider at 6 ns,
  but vreg takes about 60 ns from 0 V (bench vreg's start row), so the ring ran slow over the first periods. Fix:
  vreg's slow nodes (vreg, its filter node, the divider's tap and the decoupling's node) held through the lead as
  bias's and cp's are, at 10 S (61 ps with its 500 pF at ss). First at their values in run pump_op with 1.3 mA
  drawn from vreg: run (b) then drifted at tt (fb - ref 62 to 297 ps over the 10 periods, vctrl +48 mV) and read 10
  fb edges at ss (signoff sim loop, 01:14-01:46). Cause: from 0 V the one-shot fired and pulled vf to the buffer's
  output, under the value that Na1's gate leakage through Rf sets in the operating point of run fit: vreg 4.6 mV
  under run fit's by 11-14 ns (0.5688 against 0.5733 V at tt, by hand), the ring 1.4 % slow. Fix: vreg's nodes,
  the one-shot's among them, held at their values at the end of run fit, the state f(vctrl) was read in.
- **Benches osc_settle and osc_supply timed out at ff.** Runs: signoff sim osc_settle at ff (2026-12-22 00:52 and
  01:14: not finished after 9 minutes) and osc_supply at ff (00:53: not finished after 40), beside the loop's
  runs. Cause: with the waits for vreg the decks are 80 and 316 ns long, at 2 ps steps at ff; the first 15 ns of
  osc_settle took 96 s of CPU (and 92 s with the earlier phase buffer, 103 s with the earlier bias: not a slower
  circuit). Fix: their time-outs 20 and 90 minutes; the CI's cost grows with them (ci-budget).
- **make vreg-plot stopped at a missed row.** `signoff sim` exits 1 when a row misses (vreg_power at ff), and the
  target's shell stops on it, so the plot was not redrawn (2026-12-21 21:37). Fix: the target says the missed row
  and goes on; a run that left no data still stops it at the copy of its files.
- **The band search measured the ring a band off the one the loop runs on (issue 25).** Run: bench vreg with
  its new row vreg_cal, vreg over the search against its dc operating point (signoff sim vreg, 2026-12-22
  20:52-20:54, the release of 05:36): 8.17 / 20.05 / 2.39 mV at tt / ss / ff, with vf 3.90 / 10.80 / 0.87 mV over
  the follower's output at dc. Cause: the error amplifier's input pair (Na1, 96 fins) leaks 13 / 30 / 3 pA from
  its gate; through Rf = 300 Mohm that sets vf's dc value, which vf reaches only over Rf Cf = 0.21 ms after the
  one-shot, while the search runs within 850 ns of the enable. Row vreg_start read vreg against its value 400 ns
  later and missed it; the model's band tables are settled operating points. Attempts (bench vreg by signoff sim
  at tt / ss / ff, row vreg_cal):
  1. Rf's twin on the tap's side (Rf2 and C2 from fb to Na2's gate, a twin switch), so that Na2's leakage offsets
     Na1's: 1.61 / 5.08 / 0.68 mV. Na2's drain sits 90 mV under Na1's (ao against am), its leakage was 80-88 % of
     Na1's, and the twin switch's charge landed on C2 a third as much as the first's on Cf.
  2. The follower's feedback from vf, so that it servos the filter node: 0.77 / 1.71 / 0.67 mV; with os released
     through an 11 ns RC, 0.53 / 1.22 / 0.49. The follower's gain of about 20 leaves I Rf / 20, and the residue
     times the servo's bandwidth is fixed by the leakage and Cf: more gain passes the bias's noise further up.
  3. Rf = 3.5 Mohm and Cf = 2.5 pF (the corner 18 kHz, Rf's noise at 1 MHz twice the old), the switch 48 fins,
     the one-shot about 250 / 360 / 160 ns: vf within 0.02 / 0.11 / 0.02 mV of its dc value, but the NMOS
     switch's charge on release left it 0.15 / 0.06 / 0.25 mV low. With a transmission gate (its PMOS half
     takes the charge back): 0.013 / 0.101 / 0.037 mV, kept. The sequencer's settling wait (T_SETTLE) went from 16
     to 100 periods, as R4-10 allows, so Cf is charged before the search's first window: lock time at ss 1194 ns
     (model@ss by signoff sim, 21:32).
  Side effects mended with it: without the leakage's lift vreg sat 18 mV lower at ss, so the divider went to
  114.3 k over 120 k (vreg 0.583 V at ss, as the bank was sized); the higher vreg at tt drew more driver current,
  vreg's own power at tt 100.6 uW against 100, so the driver diode went from 32 to 28 fins (55:1) and the divider
  to 2.5 uA: 96.7 uW. Cf at 2.5 pF raised the cascode bias's share of vreg's noise (18.4 nV/rtHz at 10 MHz at ss
  against 16.9): 0.5 pF on vcn, to vss first (16.1 nV/rtHz, but the rejection at ss fell to 18.4 dB), then to
  vdd (16.1 nV/rtHz and 24.6 dB; vreg / vdd at 10-100 MHz at ss rose 10-12 dB). Bench logic's cases with a
  second and third calibration read over windows 1.0 and 0.8 us longer (two settling waits more).
  CI run of 2026-12-22 21:50 (clean clone of a143bc8): exit 0, SIGNOFF OPEN, spec 149 of 153, faults 4 of 4;
  vreg_cal 0.0129 / 0.1011 / 0.0367 mV, lock 1114 / 1194 / 1074 ns, code_choice 0 / 9.214 / 0 MHz, jitter 3.865
  ps at ss. With the same changes row vco_supply, missed at ss after four attempts, reads 0.058 / 0.111 / 0.053
  (vreg's move over the bench's 15 ns at ss 0.223 mV for 10 mV of vdd, was 0.53); which of the changes moved it
  (Rf, the bypass on vcn, the divider, the driver) was not separated by runs.
- **A CI run started with a met row on the pending list.** The first CI run of the issue (2026-12-22 21:48) had
  vco_supply still on signoff/pending though bench osc_supply at ss read it met (21:32); signoff fails a run in
  which nothing fails under a pending row, so it was stopped after two minutes. Fix: the row removed before the
  run of 21:50.
- **Bench ring timed out at ff in CI.** The CI run of 2026-12-23 00:24 (clean clone of 7fe73c5) stopped bench ring
  at ff with single wires at its 30 minutes, 47 of 48 seeds read (29.9 minutes wall, 30.0 core-minutes of ngspice;
  tt 18.6, ss 14.7), beside the loop's and the other benches' runs; spec ended ERROR on its three rows. Cause: 48
  seeds, each in two or three runs, where 16 had one. Fix: the bench's time-out 60 minutes, as bench loop's. The
  CI run of 2026-12-23 08:38 ran it at ff in 33.4 minutes (20.9 at tt, 16.5 at ss) and 113.0 core-minutes over
  the six runs, still over the 25 minutes a bench may take (pending ci-budget).
