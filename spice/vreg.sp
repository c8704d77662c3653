* ----------------------------------------------------------------------------
* vreg: low-dropout regulator for the ring, vreg = vref x (R1 + R2) / R2
* ----------------------------------------------------------------------------
* PMOS pass device from vdd; a one-stage error amplifier (NMOS pair, PMOS mirror) drives its gate; vref on the
* pair's output-side input, the divider's tap on the diode side. The decoupling capacitor on vreg sets the
* dominant pole. pd = 1: tail and divider off, pass gate at vdd, vreg pulled to vss.
.subckt vreg pd vref vdd vreg vss
* ---- pd inverter ----
Npdp pdb pd vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd inverter, static
Npdn pdb pd vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd inverter
* ---- tail bias: (vdd - vgs) / Rt into a diode ----
Ntsw tb pd vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ pd = 1 cuts the bias branch
Rt tb td {80k*rscale} $ about 5 uA at tt: (0.7 - 0.3) V / 80 kohm
Ntd td td vss vss nmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ bias diode, 2.5 uA a fin
Ntz td pd vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd = 1 holds the tail's gate at vss
* ---- error amplifier ----
Nta tail td vss vss nmos_lvt nfin=8 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ tail: 4x the diode, 20 uA
Nin1 am fb tail vss nmos_lvt nfin=8 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ + input (divider tap): 10 uA, weak inversion for gm/ID near 20
Nin2 gp vref tail vss nmos_lvt nfin=8 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ - input (vref)
Nld1 am am vdd vdd pmos_lvt nfin=4 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ PMOS mirror diode, 2.5 uA a fin
Nld2 gp am vdd vdd pmos_lvt nfin=4 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ PMOS mirror output: drives the pass gate
Ngu gp pdb vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ pd = 1 pulls the pass gate to vdd
* ---- pass device ----
Npass vreg gp vdd vdd pmos_lvt nfin=384 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(384), 1)} $ pass: 1.6 mA at 65 mV of dropout with the gate at 0.35 V or above (ff)
* ---- divider and decoupling ----
Rd1 vreg fb {100k*rscale} $ divider: vreg = vref (R1 + R2) / R2
Rd2 fb dz {500k*rscale} $ lower half
Ndz dz pdb vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd = 1 opens the divider
Cdec vreg vss {300p*cscale} $ decoupling: the loop's dominant pole with the load
Npull vreg pd vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ pd = 1 pulls vreg to vss
* ---- wire loads ----
Cw_pdb pdb vss {0.15f*wirex*cscale}
Cw_tb tb vss {0.15f*wirex*cscale}
Cw_td td vss {0.15f*wirex*cscale}
Cw_tail tail vss {0.15f*wirex*cscale}
Cw_am am vss {0.15f*wirex*cscale}
Cw_gp gp vss {0.15f*wirex*cscale}
Cw_fb fb vss {0.15f*wirex*cscale}
Cw_dz dz vss {0.15f*wirex*cscale}
Cw_vreg vreg vss {0.15f*wirex*cscale}
.ends vreg
