* ----------------------------------------------------------------------------
* divider: modulus chain of four div23 cells, N = 16 + p
* ----------------------------------------------------------------------------
* N = 16 + p[3:0] (16..31; the register allows 16..20). Ports: fin p0 p1 p2 p3 rst fb vdd vss
* fin: the ring's tap (full swing, rising edges). fb: mod_out of the first cell, one fin period high per
* N fin cycles (rises one clock-to-output delay after a fin rising edge).
* rst = 1 holds every cell with F = 0 and M = 1 whatever fin does: fb is high while held (it rises as rst
* rises). Release: counting the first fin rising edge after rst falls as edge 1, fb falls just after edge 1
* and rises just after edge N, then after every N more (2N, 3N, ...): the first period is N, as every later
* one. The first edge is the first one that comes at least a reset-recovery time after rst falls; rst may
* fall with fin high or low. p is read at the release and must be still while rst is high.
* Only instantiates (the leaf is spice/div23.sp).
.subckt divider fin p0 p1 p2 p3 rst fb vdd vss
X1 fin m2  p0 rst f1 fb vdd vss div23
X2 f1  m3  p1 rst f2 m2 vdd vss div23
X3 f2  m4  p2 rst f3 m3 vdd vss div23
X4 f3  vdd p3 rst f4 m4 vdd vss div23
.ends divider
