* vco_stage: one pseudo-differential stage of the four-stage current-starved ring.
* Two starved inverters (inp -> outp, inn -> outn) and a cross-coupled inverter pair (outp <-> outn) that keeps
* the two outputs complementary. The latch shares each side's starved rails (xa/ya, xb/yb) with its main
* inverter, so main and latch are starved alike and their strength ratio (32 : 16 fins) holds at every vctrl and
* corner. Upper bound on the latch: the main pair must overturn it (an unstarved latch froze the ring at low
* current, docs/failures.md). Lower bound: it must break the loop's static common-mode state, in which both
* outputs of a stage are equal (bench ring_start: both common-mode states and the DC point, vctrl 0 and vdd,
* codes 0 and 63, at every corner).
* Inverting: outp falls as inp rises.
.subckt vco_stage inp inn outp outn vtp vtn vdd vss
* starving devices: 32 fins against the 24-fin diodes of vco_vi (4 : 3), starved enough that f follows the bias
* current (bench osc: Kv/f 0.21..0.28 /V over the corners)
Nps1 xa vtp vdd vdd pmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ starved pull-up of outp; 32 fins: 1.8 mV sigma on the current that sets the delay
Nns1 ya vtn vss vss nmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ starved pull-down of outp
Nps2 xb vtp vdd vdd pmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ starved pull-up of outn
Nns2 yb vtn vss vss nmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ starved pull-down of outn
* main inverters: as wide as the starving devices, so the rails, not the switches, set the current
Npa outp inp xa vdd pmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ main pull-up; twice the latch
Nna outp inp ya vss nmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ main pull-down
Npb outn inn xb vdd pmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ main pull-up
Nnb outn inn yb vss nmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ main pull-down
* latch: half the main pair; a quarter (8 fins) let the common-mode state hold (docs/failures.md)
Npl1 outp outn xa vdd pmos_lvt nfin=16 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ latch pull-up of outp; 16 fins, half the main
Nnl1 outp outn ya vss nmos_lvt nfin=16 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ latch pull-down of outp
Npl2 outn outp xb vdd pmos_lvt nfin=16 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ latch pull-up of outn
Nnl2 outn outp yb vss nmos_lvt nfin=16 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ latch pull-down of outn
Cw_outp outp vss {0.15f*wirex*cscale}
Cw_outn outn vss {0.15f*wirex*cscale}
Cw_xa xa vss {0.15f*wirex*cscale}
Cw_ya ya vss {0.15f*wirex*cscale}
Cw_xb xb vss {0.15f*wirex*cscale}
Cw_yb yb vss {0.15f*wirex*cscale}
.ends vco_stage
