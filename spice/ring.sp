* ----------------------------------------------------------------------------
* ring: eight-phase oscillator core with banks, buffers, taps
* ----------------------------------------------------------------------------
* four vco_stage in a loop with one crossing (eight inverting delays a period); on each of the eight nodes a
* cap_bank, one side of a phase_buf (a cell a pair of opposite nodes: r0 and r4, r1 and r5, ...) and a tap_buf;
* instances only
* node rK: phase K x 45 degrees (K x T/8 after r0); ckK = rK through phase_buf
* taps: tap0, tap2, tap4, tap6 = r0, r2, r4, r6 through tap_buf (divider and counter); d1, d3, d5, d7: the same
* cell as a dummy, so all eight nodes carry one load
* supplies: the stages, tap buffers and the phase buffers' first stages on vreg, the ring's regulated supply;
* the phase buffers' output stages (the lanes' drivers) on vdd
*   stage 0: r0, r4 -> r5, r1 (the crossing: r0 is stage 3's outn)    stage 2: r2, r6 -> r7, r3
*   stage 1: r5, r1 -> r2, r6                                          stage 3: r7, r3 -> r4, r0
.subckt ring vtp vtn pdb b0 b1 b2 b3 b4 b5 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap2 tap4 tap6 vreg vdd vss
Xs0 r0 r4 r5 r1 vtp vtn pdb vreg vss vco_stage
Xs1 r5 r1 r2 r6 vtp vtn pdb vreg vss vco_stage
Xs2 r2 r6 r7 r3 vtp vtn pdb vreg vss vco_stage
Xs3 r7 r3 r4 r0 vtp vtn pdb vreg vss vco_stage
Xk0 r0 b0 b1 b2 b3 b4 b5 vss cap_bank
Xk1 r1 b0 b1 b2 b3 b4 b5 vss cap_bank
Xk2 r2 b0 b1 b2 b3 b4 b5 vss cap_bank
Xk3 r3 b0 b1 b2 b3 b4 b5 vss cap_bank
Xk4 r4 b0 b1 b2 b3 b4 b5 vss cap_bank
Xk5 r5 b0 b1 b2 b3 b4 b5 vss cap_bank
Xk6 r6 b0 b1 b2 b3 b4 b5 vss cap_bank
Xk7 r7 b0 b1 b2 b3 b4 b5 vss cap_bank
Xp0 r0 r4 ck0 ck4 pdb vreg vdd vss phase_buf
Xp1 r1 r5 ck1 ck5 pdb vreg vdd vss phase_buf
Xp2 r2 r6 ck2 ck6 pdb vreg vdd vss phase_buf
Xp3 r3 r7 ck3 ck7 pdb vreg vdd vss phase_buf
Xt0 r0 tap0 vreg vss tap_buf
Xt1 r1 d1 vreg vss tap_buf
Xt2 r2 tap2 vreg vss tap_buf
Xt3 r3 d3 vreg vss tap_buf
Xt4 r4 tap4 vreg vss tap_buf
Xt5 r5 d5 vreg vss tap_buf
Xt6 r6 tap6 vreg vss tap_buf
Xt7 r7 d7 vreg vss tap_buf
.ends ring
