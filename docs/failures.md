# saved-band: design failures

Each failure met while designing, with its cause and its fix, grouped by block. The run that showed it is named.

## Oscillator: ring, vco_vi, vco_stage, cap_bank, phase_buf, tap_buf

- **Unstarved latch froze the ring** (prototype ring of 1-fin-scale stages, tt, ideal starving current 20 uA: no
  oscillation in 6 ns). Cause: the cross-coupled pair ran from the rails while the main inverters were starved, so
  at low current the latch out-drove them. Fix: the latch shares each output's starved rails (xa/ya, xb/yb), so the
  main : latch ratio (now 32 : 8 fins) holds at any current; the same prototype then ran at 2.3 GHz at 20 uA.
- **Plain 2^i bank steps 7% at the major carry** (first full ring, tt, codes 31 and 32 at vcal: 3.617 and
  3.372 GHz, against a window span of 5.4%). Cause: every bottom plate carries the same 0.15 fF wire, so the small
  bits' capacitors are divided down far more than the large ones' when off: bit 5 added over 70 x bit 0. Fix:
  capacitor values that solve C^2 / (C + Cp) = 2^i x LSB (cap_bank.sp), taken with the wire at 1.3 x so that
  doubled wires leave at most 3.1 LSB at a carry and single wires no less than 0.4 LSB (bench osc: least step
  27 MHz at tt, 15.7 MHz at ss with doubled wires).
- **Gain and speed spread over the corners** (quick corner runs with a fixed 190 uA from i_vco: Kv/f at code 32
  0.27 /V at tt, 0.155 at ss, 0.45 at ff; f(1) at ff below tt). Cause: with a corner-fixed current, the ring is
  current-limited at ff (d ln f / d ln I above 1) and device-limited at ss, and the 1/R transconductor adds the
  same tilt. Fix: about half of the ring's current from an NMOS at vgs = vdd, which tracks the devices (less
  current at ss, more at ff), and the ring starved harder (24-fin diodes for 32-fin starving devices). Bench osc:
  Kv/f 0.21 (ss, doubled wires), 0.25 (tt), 0.28 (ff), within the 20% of DR5.
- **No overlap at ss with doubled wires** (first run of bench osc, ss, wirex = 2: overlap_min_mhz = 0.6 at codes 15
  and 16; the window spanned 172 MHz there). Cause: a single NMOS transconductor is off below about 0.3 V, so the
  lower part of the window tuned almost nothing, and the carries grew with the wires (above). Fix: a PMOS
  transconductor, the NMOS's mirror image, that tunes the lower half of the window; the bank's weights taken at
  1.3 x the wire. Bench osc, ss, wirex = 2: overlap_min_mhz = 37.0.
- **Band 0 at vcal not measured at start-up** (first run of bench osc at ss with doubled wires: "too few edges at
  code 0"). Cause: the ring needs about 1 ns to start from its DC operating point, longer than the first level.
  Fix: the first level has 1.5 ns more; the ring still starts with no kick.
- **Floating bottom plates drift after a switch opens** (ring at tt, code 1 from the DC point: f fell 0.3% over the
  first ns). Cause: an off switch's plate swings below ground, the switch conducts backwards and pumps the plate
  up until leakage balances it. A resistor from each plate to its node (400 k / 2^i) stopped the drift but
  shunted the bank (f(63, vcal) rose from 3.75 to 4.45 GHz) and was taken out. Left as it is: the drift after a
  code step is under 0.05% a period after the first; the calibration's windows of k = 16 reference periods are
  far longer. Open: a plate bias that does not load the node.
- **Transients abort at 4 ps steps** (bench osc drafts at tt and ff: "timestep too small ... trouble with node
  i_vco", the same with a resistive sink, gear integration, KLU or looser tolerances). Not a circuit fault found:
  the decks run with 2 ps steps at most (about 60 a period at 8 GHz), which sets bench osc at 5 to 6 minutes a
  corner.

## Pump: bias, pfd, cp, lpf

## Counting: div23, divider, cnt_gate, tff, ripple

## Loop
