* vco_stage: one pseudo-differential stage of the four-stage current-starved ring.
* Two starved inverters (inp -> outp, inn -> outn) and a cross-coupled inverter pair (outp <-> outn) that keeps
* the two outputs complementary. The latch shares each side's starved rails (xa/ya, xb/yb) with its main
* inverter, so main and latch are starved alike and their strength ratio (4 : 2 fins) holds at every vctrl
* and corner: the main pair always wins a transition (upper bound on the latch), and the latch is strong enough
* to break the ring's static common-mode state (lower bound; bench/ring_start.sp).
* Inverting: outp falls as inp rises.
.subckt vco_stage inp inn outp outn vtp vtn vdd vss
* starving devices: 8 fins against the 4-fin diodes of vco_vi (ratio 2), so the ring is lightly starved
* (d ln f / d ln I about 0.4 at 5 GHz, prototype sweep of I in build/scratch, tt)
Nps1 xa vtp vdd vdd pmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ starved pull-up of outp; 8 fins, 3.5 mV sigma
Nns1 ya vtn vss vss nmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ starved pull-down of outp
Nps2 xb vtp vdd vdd pmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ starved pull-up of outn
Nns2 yb vtn vss vss nmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ starved pull-down of outn
* main inverters: 4 fins, twice the latch, so a transition of the inputs overturns the latch
Npa outp inp xa vdd pmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ main pull-up; 4 fins for 5 mV sigma
Nna outp inp ya vss nmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ main pull-down
Npb outn inn xb vdd pmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ main pull-up
Nnb outn inn yb vss nmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ main pull-down
* latch: 2 fins, half the main pair (upper bound: the ring must not freeze; lower bound: the common-mode
* state must not hold, bench/ring_start.sp)
Npl1 outp outn xa vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ latch pull-up of outp
Nnl1 outp outn ya vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ latch pull-down of outp
Npl2 outn outp xb vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ latch pull-up of outn
Nnl2 outn outp yb vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ latch pull-down of outn
Cw_outp outp vss {0.15f*wirex*cscale}
Cw_outn outn vss {0.15f*wirex*cscale}
Cw_xa xa vss {0.15f*wirex*cscale}
Cw_ya ya vss {0.15f*wirex*cscale}
Cw_xb xb vss {0.15f*wirex*cscale}
Cw_yb yb vss {0.15f*wirex*cscale}
.ends vco_stage
