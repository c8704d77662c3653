* ripple: the calibration counter at the oscillator rate: cnt_gate and four tff counting up (DR6, DR7)
* Ports: ck0 ck4 en clr qh q0 q1 q2 q3 cnt_clk vdd vss
*   ck0, ck4: the ring's ph0 and ph4 taps; en: count enable (cnt_en); clr: cnt_clr, applied in each trial's
*   apply period, clears every bit (qh = q0..q3 = 0, cnt_clk = 1).
* Chain: cnt_gate counts half cycles: qh (its cko) toggles at every counted rising edge of ph0 or ph4 and
* falls once every two; tff0 toggles when qh falls (clocked on cko_b), and each next tff when the previous
* q falls (clocked on the previous qb): q3..q0 count full cycles up, mod 16. cnt_clk = qb3 rises when q3
* falls, at the wrap 15 -> 0 (DR6), once every 16 full cycles.
*
* The count rule (the logic and the model form the count this way):
*   c          = rising edges of cnt_clk counted by the logic after cnt_clr has fallen (edges while cnt_clr
*                is high are not counted: clearing q3 from 1 raises cnt_clk); the logic clears c with cnt_clr
*   q          = 8 q3 + 4 q2 + 2 q1 + q0, read after the gate has stopped (en low and 3 cycles more)
*   half_count = 2 (16 c + q) + qh        (in half cycles of the oscillator)
*   cycles     = half_count / 2
* With the window of en of length L (s) at an oscillator period T, half_count is within 1 of 2 L / T
* (within half a cycle: DR7). The calibration's target is 2 N k half cycles.
* Only instantiates (the leaves are spice/cnt_gate.sp and spice/tff.sp).
.subckt ripple ck0 ck4 en clr qh q0 q1 q2 q3 cnt_clk vdd vss
Xg ck0 ck4 en clr qh qhb vdd vss cnt_gate
X0 qhb clr q0 qb0 vdd vss tff
X1 qb0 clr q1 qb1 vdd vss tff
X2 qb1 clr q2 qb2 vdd vss tff
X3 qb2 clr q3 cnt_clk vdd vss tff
.ends ripple
