* ----------------------------------------------------------------------------
* ripple: calibration counter in quarter cycles of the ring
* ----------------------------------------------------------------------------
* chain: cnt_gate, then four tff; tff0 on qab (qa falling), each next tff on the previous qb
* cnt_clk = qb3: rises at the wrap 15 -> 0, once every 16 full cycles (DR6)
* clr (cnt_clr): qa = q0..q3 = 0, cnt_clk = 1; qb, qf keep the last window's values until the next
* count rule, in quarter cycles (R3-9), bits read after the gate has stopped (en low and 3 cycles more):
*   c   = rising edges of cnt_clk counted by the logic after cnt_clr fell
*   q   = 8 q3 + 4 q2 + 2 q1 + q0
*   h_a = 2 (16 c + q) + qa          a-edges (ck0, ck4) counted
*   d   = 0 if qa = qb; +1 if qa != qb and qf = 1; -1 if qa != qb and qf = 0
*   n   = 2 h_a + d                  quarter edges counted; within 1 of 4 L / T for a window of length L
* target 4 N k quarter cycles
.subckt ripple ck0 ck2 ck4 ck6 en clr qa qb qf q0 q1 q2 q3 cnt_clk vdd vss
Xg ck0 ck2 ck4 ck6 en clr qa qab qb qf vdd vss cnt_gate
X0 qab clr q0 qb0 vdd vss tff
X1 qb0 clr q1 qb1 vdd vss tff
X2 qb1 clr q2 qb2 vdd vss tff
X3 qb2 clr q3 cnt_clk vdd vss tff
.ends ripple
