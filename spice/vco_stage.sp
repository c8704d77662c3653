* ----------------------------------------------------------------------------
* vco_stage: one pseudo-differential stage of the starved ring
* ----------------------------------------------------------------------------
* Two starved inverters (inp -> outp, inn -> outn) and a cross-coupled inverter pair (outp <-> outn) that keeps
* the two outputs complementary. The latch shares each side's starved rails (xa/ya, xb/yb) with its main
* inverter, so main and latch are starved alike and their strength ratio (16 : 8 fins) holds at every vctrl and
* corner. Upper bound on the latch: the main pair must overturn it (an unstarved latch froze the ring at low
* current). Lower bound: it must break the loop's static common-mode state, in which both outputs of a stage are
* equal; a latch of a quarter (8 : 32) or three eighths (12 : 32) of the main let that state hold at ss, half
* breaks it (doc/failures.md; bench ring_start at every corner).
* Inverting: outp falls as inp rises.
.subckt vco_stage inp inn outp outn vtp vtn pdb vreg vss
* starving devices: 32 fins against the 24-fin diodes of vco_vi (4 : 3); they, not the switches, set the current
Nps1 xa vtp vreg vreg pmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ starved pull-up of outp; 32 fins: 1.8 mV sigma on the current that sets the delay
Nns1 ya vtn vss vss nmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ starved pull-down of outp
Nps2 xb vtp vreg vreg pmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ starved pull-up of outn
Nns2 yb vtn vss vss nmos_lvt nfin=32 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ starved pull-down of outn
* main inverters: half the starving devices' width, which halves the ring's own load per node against 32 fins
* (f(1, vcal) 9.7 against 6.3 GHz at tt with the same bias, quick corner runs) while the starving devices
* still set the current
Npa outp inp xa vreg pmos_lvt nfin=16 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ main pull-up; twice the latch
Nna outp inp ya vss nmos_lvt nfin=16 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ main pull-down
Npb outn inn xb vreg pmos_lvt nfin=16 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ main pull-up
Nnb outn inn yb vss nmos_lvt nfin=16 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ main pull-down
* latch: half the main pair
Npl1 outp outn xa vreg pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ latch pull-up of outp; 8 fins, half the main
Nnl1 outp outn ya vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ latch pull-down of outp
Npl2 outn outp xb vreg pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ latch pull-up of outn
Nnl2 outn outp yb vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ latch pull-down of outn
* power-down keepers: pdb (vco_vi's pd inverted at vreg's level) falls to vss in pd, so these pull both outputs
* up to vreg and the stopped ring rests in one static state that follows vreg down to vss (no node left floating
* mid-rail under the phase buffers); high outputs put every phase buffer's driver input low, its pull-up on and
* its pull-down off, so no driver on vdd conducts while vreg discharges (pulled low, the outputs left the drivers'
* inputs at vreg and the drivers and their latch drew 629 to 1462 uA from vdd 2 ns into pd: CI run of 2026-12-22
* 01:52, bench osc_supply); running, the gate sits at the source (vreg) and each leaks as an off device
Nkp outp pdb vreg vreg pmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ 2 fins: every ring node at vreg 3 ns into pd (tt, ss, ff, by hand); off running (vgs = 0)
Nkn outn pdb vreg vreg pmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as Nkp, the other output, so both load alike
Cw_outp outp vss {0.15f*wirex*cscale}
Cw_outn outn vss {0.15f*wirex*cscale}
Cw_xa xa vss {0.15f*wirex*cscale}
Cw_ya ya vss {0.15f*wirex*cscale}
Cw_xb xb vss {0.15f*wirex*cscale}
Cw_yb yb vss {0.15f*wirex*cscale}
.ends vco_stage
