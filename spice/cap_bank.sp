* ----------------------------------------------------------------------------
* cap_bank: six binary-weighted capacitors on one ring node
* ----------------------------------------------------------------------------
* bi = 1 connects the capacitor of bit i to ground through its NMOS: the node's load rises, f falls with the code
* weights: bit i adds C_i^2 / (C_i + Cp_i) when its switch closes, Cp_i its bottom plate's wire (0.15 fF x wirex)
* and its switch's drain (0.011 fF a fin, AC run of an off 10-fin NMOS at tt); plain 2^i capacitors gave bit 5
* over 70 x bit 0 and a 7% step at 31 -> 32 (design failures, Oscillator), so C_i solves C_i^2 / (C_i + Cp_i) = 2^i x LSB
* with the wire taken at 1.8 x 0.15 fF: at 1.5 x the carry 7 -> 8 stepped 1.57 LSB with doubled wires (bench
* osc, ss) and left 25 MHz of band headroom; single wires' carries 0.48 LSB and up (31 -> 32, tt) keep room
* LSB 0.323 fF, from the corners (DR8): 0.276 fF left f(63, vcal) at 4.33 GHz at ff (bench osc, ff), and the
* transform of that run's table put 1.17 x at 3.9 GHz with the band headroom at ss and doubled wires near 30 MHz
.subckt cap_bank node b0 b1 b2 b3 b4 b5 vss
C0 node p0 {0.503f*cscale} $ see the weights above
C1 node p1 {0.864f*cscale} $ see the weights above
C2 node p2 {1.553f*cscale} $ see the weights above
C3 node p3 {2.903f*cscale} $ see the weights above
C4 node p4 {5.581f*cscale} $ see the weights above
C5 node p5 {10.924f*cscale} $ see the weights above
Nsw0 p0 b0 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ unit switch: 1 fin, 5.3 k on (op run, tt): 2.5 ps with C0, against 25 ps a stage at 5 GHz
Nsw1 p1 b1 vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ 2 fins: switches scale with their bit, so Ron x C is alike
Nsw2 p2 b2 vss vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ 4 fins
Nsw3 p3 b3 vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ 8 fins
Nsw4 p4 b4 vss vss nmos_lvt nfin=16 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ 16 fins
Nsw5 p5 b5 vss vss nmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ 32 fins: 170 ohm x 10.9 fF = 1.9 ps
Cw_p0 p0 vss {0.15f*wirex*cscale}
Cw_p1 p1 vss {0.15f*wirex*cscale}
Cw_p2 p2 vss {0.15f*wirex*cscale}
Cw_p3 p3 vss {0.15f*wirex*cscale}
Cw_p4 p4 vss {0.15f*wirex*cscale}
Cw_p5 p5 vss {0.15f*wirex*cscale}
.ends cap_bank
