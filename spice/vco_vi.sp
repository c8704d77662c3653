* vco_vi: starving bias of the ring. The ring's current I = I0 + Igm: I0 is a fixed copy of i_vco (10 uA sunk by
* bias, held here by a diode PMOS), Igm a vctrl-driven, source-degenerated NMOS transconductor that adds a small
* part, so Kv/f = gm_eff / I is about 0.25 /V at vcal. I flows in the diodes at vtp and vtn, which the ring's
* starving devices copy. f rises with vctrl.
.subckt vco_vi vctrl i_vco vtp vtn vdd vss
Nmpr i_vco i_vco vdd vdd pmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ diode that holds i_vco; l=42n for less flicker
Nmpc nr i_vco vdd vdd pmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ 1:1 copy of i_vco into the NMOS reference
Nmnr nr nr vss vss nmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NMOS reference diode, 10 uA
Nmnf vtp nr vss vss nmos_lvt nfin=24 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ I0 = 12 x 10 uA
Nmnt vtp vdd vss vss nmos_lvt nfin=4 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ device-tracking part
Nmng vtp vctrl sg vss nmos_lvt nfin=32 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ transconductor, 32 fins: near threshold at vcal
Rdeg sg vss {24k*rscale}
Nmpg vtp vctrl sp vdd pmos_lvt nfin=32 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ complementary transconductor
Rdep vdd sp {24k*rscale}
Nmpd vtp vtp vdd vdd pmos_lvt nfin=24 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ vtp diode, half the ring's 32-fin starving PMOS
Nmpm vtn vtp vdd vdd pmos_lvt nfin=24 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ copies I into the vtn diode
Nmnd vtn vtn vss vss nmos_lvt nfin=24 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ vtn diode, half the ring's 32-fin starving NMOS
Cfr i_vco vdd {50f*cscale}
Cdp vtp vdd {20f*cscale}
Cdn vtn vss {20f*cscale}
Cw_nr nr vss {0.15f*wirex*cscale}
Cw_sg sg vss {0.15f*wirex*cscale}
Cw_sp sp vss {0.15f*wirex*cscale}
Cw_vtp vtp vss {0.15f*wirex*cscale}
Cw_vtn vtn vss {0.15f*wirex*cscale}
.ends vco_vi
