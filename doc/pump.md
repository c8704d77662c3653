# saved-band pump group: bias, cp, lpf

Datasheet of the three blocks between the pfd and the oscillator. ASAP7 LVT FinFETs, 0.7 V, ideal R and C.
Ports and levels: doc/interfaces.md. Failures met on the way: doc/failures.md, section Pump.

## cp: charge pump

Current-steering pump. Each unit's up source (PMOS) and dn source (NMOS) run all the time; transmission gates
steer each either to vctrl or to a dummy node. Units: A 25 uA always, B 25 uA with isel0, C 50 uA with isel1.

- Up sources: gate vbp from the reference loop. A reference PMOS of the sources' density (0.31 uA a fin,
  l = 84n) carries i_cp (10 uA, sunk by bias); an amplifier holds its drain, behind a switch of the units' drop,
  at vctrl. The sources therefore deliver 2.5 x i_cp a unit at their own drain voltage, at any vctrl.
- Dn sources: gate vbn from the servo. While idle, every source flows into the dummy node; the servo holds
  the dummy node at vctrl by setting vbn, so the idle up and dn currents balance. At lock both pulses go to
  vctrl together and the same balance holds there. No replica: the main sources balance themselves.
- Both amplifiers: rail-to-rail input (NMOS and PMOS pairs, 1.25 uA tails from i_amp), both halves folded into
  one output mirror of the driven sources' density and length, so that the rest point is the needed gate voltage
  at every corner and at both ends of the window; output zero 2 kohm and integrator 4 pF.
- en = 0 steers every source to the dummy node. Every mirror and fold diode carries a 20 Mohm bleed: no gate
  node rests on leakage when an input pair is off (slow-cold).

| figure (bench cp unless named) | tt | ss | ff | unit | budget |
|---|---|---|---|---|---|
| Icp at isel 01, vctrl = vdd/2 | ICP_TT | ICP_SS | ICP_FF | uA | 50 at tt |
| Icp x R1 (R1 14.5 kohm x rscale) | IR1_TT | IR1_SS | IR1_FF | V | tt +- 20% |
| Icp spread over vctrl 0.2 .. vdd - 0.2, +- | FLAT_TT | FLAT_SS | FLAT_FF | % | 2 |
| up/dn mismatch over the window, worst isel | MM_TT | MM_SS | MM_FF | % | 5 |
| servo offset (mm = 0) | SO_TT | SO_SS | SO_FF | mV | 10 |
| reference loop offset (mm = 0) | RO_TT | RO_SS | RO_FF | mV | 10 |
| leakage into vctrl, en low | LK_TT | LK_SS | LK_FF | nA | 5 |
| power at isel 01, locked at 250 MHz | PW_TT | PW_SS | PW_FF | uW | 150 |

Mismatch (bench pfd_cp_mm: pfd, cp and bias with mm = 1, seeds 1..16, isel 01):

| figure | tt | ss | ff | unit | budget |
|---|---|---|---|---|---|
| sigma((Iup - Idn) / Icp) | DIS_TT | DIS_SS | DIS_FF | % | 4.2 |
| zero-charge offset, mean | OFM_TT | OFM_SS | OFM_FF | ps | |
| zero-charge offset, sigma | OFS_TT | OFS_SS | OFS_FF | ps | |
| zero-charge offset, abs(mean) + 3 sigma | OF3_TT | OF3_SS | OF3_FF | ps | 10 |
| worst seed (its offset) | WS_TT | WS_SS | WS_FF | | for the loop's settling run |
| Icp over the seeds, min .. max | GS_TT | GS_SS | GS_FF | uA | |

Other isel settings at tt (bench pfd_cp_mm --isel NN by hand): ISEL_OTHERS

Crossings of the corners (bench cp by hand with SS or FF models at the other temperature, R and C as named):

| crossing | Icp | Icp x R1 | spread | mismatch | servo / reference offset | run |
|---|---|---|---|---|---|---|
CROSSINGS

## bias: references and vcal

Beta multiplier (ideal R) with a start-up leg; i_amp (5 uA) and i_vco (10 uA) from its core; i_cp = vdd / R_b
(R_b of R1's kind, so Icp x R1 follows neither R nor temperature): amplifier Ab holds the foot of R_b at vdd/2,
and the current is mirrored 1:2 by 64- and 128-fin devices under cascodes, so that i_cp does not follow the
pump's node (vctrl) over the window. vcal = vdd/2 from a class-AB inverter driven by amplifier Ac. pd = 1
turns every current off.

| figure (bench bias unless named) | tt | ss | ff | unit | budget |
|---|---|---|---|---|---|
BIAS_ROWS

## lpf: loop filter

R1 14.5 kohm in series with C1 5.6 pF, C2 0.224 pF (b = 25), all with the corner's rscale and cscale; two NMOS
switches (24 and 160 fins) tie vctrl and the R1-C1 node to vcal while cal is high. Values for 10 MHz at tt with
Kv/f = 0.36 /V and Icp = 50 uA (bench/lpf_values.py): margin 61.7 / 60.8 / 59.2 deg at 0.75 / 1.0 / 1.2 x gain,
the reference-sampling delay included. For another measured Kv/f, `python3 bench/lpf_values.py --kvf K`.

| figure (bench lpf, bias_lpf) | tt | ss | ff | unit | budget |
|---|---|---|---|---|---|
LPF_ROWS
