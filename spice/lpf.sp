* lpf: second-order passive loop filter. R1 in series with C1 from vctrl to vss, C2 from vctrl to vss (ideal;
* b = C1/C2 = 24, DR5). While cal is high, one switch ties vctrl and another ties the R1-C1 node to vcal (DR3), so
* that C1 charges from vcal directly and not through R1. The ports have no vdd: each switch is an NMOS whose gate
* is cal itself. On, its gate sits at vdd over a source and drain at vcal = vdd/2, so vgs = vdd/2. Off, its gate
* is at 0 and its source is the lower of vcal and the other node, at least 0.2 V in the control window: vgs is
* -0.2 V or less, which holds its leakage far below 1 nA at 125 C.
* Sizes: Ron per fin from bench/lpf.sp (ss, vgs = 0.33 V: 19.4 kohm a fin): 24 fins give the vctrl switch 0.81 kohm;
* the C1 switch, 96 fins (0.20 kohm at ss), sets (R_vcal + Ron) x (C1 + C2) with vcal's source (budget 5 ns, DR3).
.subckt lpf vctrl vcal cal vss
R1 vctrl n1 {21k*rscale} $ zero of the loop with C1; Icp x R1 sets the bandwidth (architecture, loop budget)
C1 n1 vss {3.9p*cscale} $ b = C1/C2 = 24 (DR5)
C2 vctrl vss {0.16p*cscale} $ the ripple pole
Nsw1 vctrl cal vcal vss nmos_lvt nfin=24 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ vctrl switch: 0.81 kohm at ss, where vgs is only 0.33 V (budget 1 kohm)
Nsw2 n1 cal vcal vss nmos_lvt nfin=96 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(96), 1)} $ C1 switch: 0.20 kohm at ss; it charges C1 and sets the time constant with vcal's source
Cw_n1 n1 vss {0.15f*wirex*cscale}
.ends lpf
