* vco_vi: starving bias of the ring. The ring's current I flows in the diodes at vtp and vtn, whose 24 fins the
* ring's 32-fin starving devices copy (4 : 3). I (270 uA at tt and vcal, op run) has three parts, all sunk
* from the vtp diode:
*   I0    a fixed copy of i_vco (10 uA sunk by bias, held here by a diode PMOS): 60 uA;
*   It    a device-tracking part, an NMOS with its gate at vdd: 209 uA. It gives a slow corner less current
*         and a fast one more, which holds Kv/f within -7%..+8% of tt where a corner-fixed I gave -43%..+64%
*         (doc/failures.md, Oscillator);
*   Igm   two source-degenerated transconductors, the NMOS adding and the PMOS subtracting current as vctrl
*         rises (12 uA each at vcal), so the gain holds over the whole window 0.2..vdd-0.2 (an NMOS alone was
*         off below 0.3 V).
* Kv/f = S gm_eff / I, gm_eff about 2 / (8.7k + 1/gm) at vcal: 0.27 /V at tt (bench osc). f rises with vctrl.
.subckt vco_vi pd vctrl i_vco vtp vtn vdd vss
Nmpr i_vco i_vco vdd vdd pmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ diode that holds i_vco at 5 uA a fin; l=42n for less flicker
Nmpc nr i_vco vdd vdd pmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ 1:1 copy of i_vco into the NMOS reference
Nmnr nr nr vss vss nmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NMOS reference diode, 10 uA
Nmnf vtp nr vss vss nmos_lvt nfin=13 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(13), 1)} $ I0 = 6.5 x 10 uA, a fifth of I at tt
Nmnt vtp vdd vss vss nmos_lvt nfin=8 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ It: about 26 uA a fin at vgs = vdd (gm/ID table, n42: 30 at vds = vdd/2), three quarters of I at tt
Nmng vtp vctrl sg vss nmos_lvt nfin=32 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ NMOS transconductor: 32 fins sit near 0.25 V at 12 uA, gm/ID about 30 /V (gm/ID table, n42): 1/gm = 2.8k against 8.7k
Rdeg sg vss {8.7k*rscale} $ degeneration sets the gain: Kv/f 0.27 /V at tt with both transconductors
Nmpg vtp vctrl sp vdd pmos_lvt nfin=32 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ PMOS transconductor, the NMOS's mirror image: on in the lower half of the window
Rdep vdd sp {8.7k*rscale} $ as Rdeg
Nmpd vtp vtp vdd vdd pmos_lvt nfin=24 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ vtp diode: 24 fins for the ring's 32-fin starving PMOS, so the ring is starved
Nmpm vtn vtp vdd vdd pmos_lvt nfin=24 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ copies I into the vtn diode
Nmnd vtn vtn vss vss nmos_lvt nfin=24 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ vtn diode: 24 fins for the ring's 32-fin starving NMOS
Cfr i_vco vdd {50f*cscale} $ filters the bias's noise on the reference
Cdp vtp vdd {20f*cscale} $ holds vtp against the ring's switching; 20 fF against about 3 mS: 7 ps
Cdn vtn vss {20f*cscale} $ as Cdp, for vtn
Cw_nr nr vss {0.15f*wirex*cscale}
Cw_sg sg vss {0.15f*wirex*cscale}
Cw_sp sp vss {0.15f*wirex*cscale}
Cw_vtp vtp vss {0.15f*wirex*cscale}
Cw_vtn vtn vss {0.15f*wirex*cscale}
.ends vco_vi
