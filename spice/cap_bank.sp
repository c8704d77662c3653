* ----------------------------------------------------------------------------
* cap_bank: six binary-weighted capacitors on one ring node
* ----------------------------------------------------------------------------
* bi = 1 connects the capacitor of bit i to ground through its NMOS: the node's load rises, f falls with the code
* weights: bit i adds C_i^2 / (C_i + Cp_i) when its switch closes, Cp_i its bottom plate's wire (0.15 fF x wirex)
* and its switch's drain (0.011 fF a fin, AC run of an off 10-fin NMOS at tt); plain 2^i capacitors gave bit 5
* over 70 x bit 0 and a 7% step at 31 -> 32 (design failures, Oscillator), so C_i solves C_i^2 / (C_i + Cp_i) = 2^i x LSB
* with the wire taken at 1.4 x 0.15 fF: with the LSB of 0.221 fF, 1.8 x (sized for the LSB of 0.323 fF on vdd)
* left the carry 31 -> 32 9.5 MHz up at tt with single wires (bench osc, tt); 1.4 x puts the carries at 0.31 LSB
* and up with single wires and at most 2.15 LSB with doubled wires (these weights, arithmetic)
* LSB 0.221 fF, from the corners on vreg (DR8): the ring on vreg (about 0.60 V) in place of vdd runs slower, and
* 0.323 fF (sized on vdd) put f(63, vcal) at 2.93 GHz at ff; f(1, vcal) at ss with doubled wires and f(63, vcal)
* at ff set the LSB: 0.221 fF gave 5.353 and 3.798 GHz with the ring on an ideal 0.60 V (osc_probe by hand,
* 2026-12-21 19:10), 6.4% and 4.3% inside 5.031 and 3.969 GHz
.subckt cap_bank node b0 b1 b2 b3 b4 b5 vss
C0 node p0 {0.358f*cscale} $ see the weights above
C1 node p1 {0.610f*cscale} $ see the weights above
C2 node p2 {1.090f*cscale} $ see the weights above
C3 node p3 {2.028f*cscale} $ see the weights above
C4 node p4 {3.887f*cscale} $ see the weights above
C5 node p5 {7.595f*cscale} $ see the weights above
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
