* cap_bank: six binary-weighted capacitors on one ring node, each switched to ground by an NMOS.
* bi = 1 connects the capacitor of weight 2^i: the node's load rises and f falls with the code.
* Each switch scales with its capacitor (2^i fins), so the on resistance times capacitance and the
* off-state series division are the same for every bit and the weights stay binary (f monotonic in code).
.subckt cap_bank node b0 b1 b2 b3 b4 b5 vss
C0 node p0 {0.308f*cscale}
C1 node p1 {0.526f*cscale}
C2 node p2 {0.941f*cscale}
C3 node p3 {1.752f*cscale}
C4 node p4 {3.362f*cscale}
C5 node p5 {6.572f*cscale}
Nsw0 p0 b0 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ unit switch: ~6 k on, 6k x CU << 25 ps stage delay
Nsw1 p1 b1 vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ 2 x unit, scales with C1
Nsw2 p2 b2 vss vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ 4 x unit, scales with C2
Nsw3 p3 b3 vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ 8 x unit, scales with C3
Nsw4 p4 b4 vss vss nmos_lvt nfin=16 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ 16 x unit, scales with C4
Nsw5 p5 b5 vss vss nmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ 32 x unit, scales with C5
Cw_p0 p0 vss {0.15f*wirex*cscale}
Cw_p1 p1 vss {0.15f*wirex*cscale}
Cw_p2 p2 vss {0.15f*wirex*cscale}
Cw_p3 p3 vss {0.15f*wirex*cscale}
Cw_p4 p4 vss {0.15f*wirex*cscale}
Cw_p5 p5 vss {0.15f*wirex*cscale}
.ends cap_bank
