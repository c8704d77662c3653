* ----------------------------------------------------------------------------
* vco_vi: starving bias of the ring from vctrl
* ----------------------------------------------------------------------------
* ring current I, summed at the vtp diode (vtn copies it): I = It + mg vctrl / Rg
*   It   device-tracking part (NMOS at vgs = vreg): follows the ring's own speed over the corners, which
*        holds the gain there (design failures, Oscillator)
*   vctrl / Rg: two amplifiers hold x at vctrl, linear over the whole window; mg = 2.8 by fins (2.5 in the op)
* supply: on vreg, the ring's regulated supply (R4-1), but for the tuning part's output (Ngx, Ngc, the NMOS pair's
* mirror and d's pd pull-up), on vdd: the window's top, vdd - 0.20 V, comes within 0.03-0.07 V of vreg at ff, where
* Ngx on vreg left saturation (Kv/f 0.069 /V at the top at ff, bench osc). vctrl / Rg does not follow vdd, as x is
* held at vctrl; the amplifier's finite gain lets 10 mV of vdd move f as about 0.5 mV of vctrl would (osc_probe on
* an ideal vreg, by hand). Its gate (pdb) sits at vreg.
* pdb: pd inverted at vreg's level, an output: it turns off the ring's power-down keepers and the phase
* buffers' latch footers while the ring runs (at vreg, so their gates sit at their sources or on)
* Kv/f 0.379 /V at tt and vcal, 0.341-0.414 over the span of lock points (bench osc at tt, by hand)
.subckt vco_vi pd vctrl i_vco vtp vtn pdb vreg vdd vss
* pd inverter
Npdp pdb pd vreg vreg pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ static inverter; 1 fin: pdb rises with vreg, which restarts from 0 V at every enable
Npdn pdb pd vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ static inverter; 1 fin at vgs = vdd empties the keepers' and footers' gates: pdb 0.57 -> 0.01 V within 0.15 ns of pd's 0.1 ns edge (tt, by hand)
Nphp pdh pd vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd inverter on vdd for Npd: pdb at vreg would leave it 0.1-0.17 V on
Nphn pdh pd vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as Nphp
* reference currents from i_vco (10 uA sunk by bias)
Nmpr i_vco i_vco vreg vreg pmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ diode: 5 uA a fin; l=42n for less flicker
Nmpc nr i_vco vreg vreg pmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ 1:1 copy into the NMOS reference
Nmnr nr nr vss vss nmos_lvt nfin=10 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(10), 1)} $ reference diode: 1 uA a fin
Npiv i_vco pdb vreg vreg pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd: i_vco to vreg, every copy off
* device-tracking part
Ndt2 vtp pdb vss vss nmos_lvt nfin=8 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ It: 134 uA at tt, 94 at ss, 144 at ff (op on vreg, by hand, 2026-12-21; 195, 126, 297 on vdd); gate at pdb (vreg), so pd turns it off
* tuning part: two amplifiers, an NMOS pair and a PMOS pair into one output d, hold x at vctrl
* (at least one pair alive anywhere in 0 .. vreg), so Rg carries vctrl / Rg
Nta ta nr vss vss nmos_lvt nfin=10 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(10), 1)} $ NMOS pair's tail: 10 uA; with Cd, x settles in about 0.2 ns (quick runs)
Nn1 an x ta vss nmos_lvt nfin=4 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ NMOS pair, + input: alive for vctrl above about 0.3 V; l=84n for gain (x within 3-8 mV of vctrl at 0.2 V, quick runs)
Nn2 d vctrl ta vss nmos_lvt nfin=4 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ NMOS pair, - input
Nn3 an an vdd vdd pmos_lvt nfin=2 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ PMOS mirror diode
Nn4 d an vdd vdd pmos_lvt nfin=2 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ PMOS mirror output into d
Ntb tb i_vco vreg vreg pmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ PMOS pair's tail: 10 uA
Np1 bp x s1 vreg pmos_lvt nfin=4 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ PMOS pair, + input: alive for vctrl below about vreg - 0.3 V
Np2 d vctrl s2 vreg pmos_lvt nfin=4 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ PMOS pair, - input
Nsp1 s1 pd tb vreg pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ pd: cuts the path vdd, d, Np2, Np1, bp that pd's pull-up of d would open
Nsp2 s2 pd tb vreg pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as Nsp1, the other side, so both sides drop alike
Np3 bp bp vss vss nmos_lvt nfin=2 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NMOS mirror diode
Np4 d bp vss vss nmos_lvt nfin=2 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NMOS mirror output from d
Cd d vdd {10f*cscale} $ dominant pole of the loop; 30 fF settled in 0.3 ns, 10 fF in 0.2 ns with 11% overshoot at ff
Ngx x d vdd vdd pmos_lvt nfin=24 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ feeds Rg: 58 uA at tt and vcal (op); 24 fins keep it saturated at vsd = 0.2 V, the window's top
Rg x vss {6k*rscale} $ tuning resistor: dI/dvctrl = mg / Rg; 6k keeps x's pole far above the loop's crossing; 5.4k lowered Kv/f (0.3347 -> 0.3185 /V at tt and vcal, bench osc, 20:26 and 20:33): more current, less current-limited
Ngc ng d vdd vdd pmos_lvt nfin=32 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ copy 32 : 24 of Ngx
Nng ng ng vss vss nmos_lvt nfin=8 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ NMOS diode of the tuning current
Ngo vtp ng vss vss nmos_lvt nfin=17 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(17), 1)} $ copy 17 : 8 into the vtp diode: mg = 32/24 x 17/8 = 2.8, 130 uA at tt and vcal (op on vreg)
Npd d pdh vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd: d to vdd (gate from the vdd-level pd inverter)
* ring bias diodes
Nmpd vtp vtp vreg vreg pmos_lvt nfin=24 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ vtp diode: 24 fins for the ring's 32-fin starving PMOS, so the ring is starved
Nmpm vtn vtp vreg vreg pmos_lvt nfin=24 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ copies I into the vtn diode
Nmnd vtn vtn vss vss nmos_lvt nfin=24 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ vtn diode: 24 fins for the ring's 32-fin starving NMOS
Ntp vtp pdb vreg vreg pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ pd: vtp to vreg, ring stopped
Ntn vtn pd vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ pd: vtn to vss
Cfr i_vco vreg {50f*cscale} $ filters the bias's noise on the reference
Cdp vtp vreg {20f*cscale} $ holds vtp against the ring's switching; 20 fF against about 3 mS: 7 ps
Cdn vtn vss {20f*cscale} $ as Cdp, for vtn
* wire loads
Cw_pdb pdb vss {0.15f*wirex*cscale}
Cw_pdh pdh vss {0.15f*wirex*cscale}
Cw_nr nr vss {0.15f*wirex*cscale}
Cw_d d vss {0.15f*wirex*cscale}
Cw_ta ta vss {0.15f*wirex*cscale}
Cw_an an vss {0.15f*wirex*cscale}
Cw_tb tb vss {0.15f*wirex*cscale}
Cw_s1 s1 vss {0.15f*wirex*cscale}
Cw_s2 s2 vss {0.15f*wirex*cscale}
Cw_bp bp vss {0.15f*wirex*cscale}
Cw_x x vss {0.15f*wirex*cscale}
Cw_ng ng vss {0.15f*wirex*cscale}
Cw_vtp vtp vss {0.15f*wirex*cscale}
Cw_vtn vtn vss {0.15f*wirex*cscale}
.ends vco_vi
