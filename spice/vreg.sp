* ----------------------------------------------------------------------------
* vreg: low-dropout regulator for the ring's supply
* ----------------------------------------------------------------------------
* vref (bias, about 0.30 V) -> unity buffer -> Rf, Cf (vf; Rf shorted by a one-shot for about 0.69 Ros Cos
* after pd falls) -> error amplifier (PMOS pair, cascoded NMOS mirror) -> NMOS sink into a PMOS diode whose
* mirror output is the pass device: the pass gate sits one vsg below vdd at every frequency, so vdd reaches vreg
* through the pass device's drain conductance. Cdec and Cdz on vreg set the loop's dominant pole. The divider is
* compensated (Cff over Rd1, Cb over Rd2, equal time constants): its resistors' noise is shunted above about
* 0.2 MHz while the tap still follows vreg x Rd2 / (Rd1 + Rd2) at every frequency, so start-up keeps no slow tail.
* pd = 1: every branch off, the pass gate at vdd, vreg and Cf pulled to vss (the divider then carries nothing).
.subckt vreg pd vref vdd vreg vss
* ---- pd inverter ----
Npdp pdb pd vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd inverter, static
Npdn pdb pd vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd inverter
* ---- bias: (vdd - vsg) / Rb through a PMOS diode; the tails mirror it ----
Npb vbp vbp vdd vdd pmos_lvt nfin=4 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ bias diode, 1 uA a fin
Rb vbp nb {100k*rscale} $ 4 uA at tt: (0.7 - 0.3) V / 100 kohm
Nbz nb pdb vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd = 1 opens the bias branch
Nbu vbp pdb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd = 1 holds vbp at vdd: both tails off
* ---- vref buffer: unity follower, PMOS pair at 0.32 V in, NMOS mirror ----
Nbt bt vbp vdd vdd pmos_lvt nfin=16 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ tail: 4x the bias diode, 16 uA: charges Cf within the one-shot at ss (8 fins left vreg 0.53 mV off at 60 ns, bench vreg at ss); 32 fins' current went to the error amplifier
Nb1 bm vref bt vdd pmos_lvt nfin=32 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ + input (vref), 0.5 uA a fin: weak inversion, its source about 0.25 V above vref, so the tail keeps 0.1 V at vdd = 0.665
Nb2 bo bo bt vdd pmos_lvt nfin=32 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ - input, tied to the output bo
Nb3 bm bm vss vss nmos_lvt nfin=8 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ NMOS mirror diode, 2 uA a fin
Nb4 bo bm vss vss nmos_lvt nfin=8 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ NMOS mirror output
* ---- filter: Rf, Cf; the one-shot's switch shorts Rf while os is high ----
Rf bo vf {300Meg*rscale} $ filter: Rf Cf = 0.21 ms; Rf's own noise at vf is sqrt(4kT / Rf) / (2 pi f Cf): 19.5 nV/rtHz at 100 kHz, 2.0 at 1 MHz (125 C); the pair's gate leakage through Rf shifts vf
Cf vf vss {0.7p*cscale} $ filter capacitor: 15 um2 at 47 fF/um2; 2 pF took 45 ns to charge, 1 pF left vreg 0.4 mV short at 60 ns at ss
Nfs bo os vf vss nmos_lvt nfin=16 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ fast charge: with os at vdd its vgs is about 0.4 V; 16 fins put Ron Cf near 5 ns (2 fins left vf 9 mV short); no dummy: a dummy with source and drain on vf left ngspice's operating point unsolved at ff (singular at its internal drain node, bench vreg and bench ring, 2026-12-22), and without it the start is 0.010 / 0.064 / 0.018 mV off at tt / ss / ff (bench vreg)
* ---- one-shot: os = NOT(od), high through power-down and until od (pdb through Ros, Cos) crosses the trip ----
Ros pdb od {500k*rscale} $ one-shot width about 0.69 Ros Cos: about 35 ns at tt, 50 at ss, 22 at ff: the bias started and Cf charged
Cos od vss {100f*cscale} $ one-shot delay capacitor
Nosz od pd vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd = 1 empties Cos at once, so a short power-down still restarts the one-shot
Nosp os od vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ one-shot inverter
Nosn os od vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ one-shot inverter
Nboz bo pd vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ pd = 1 pulls bo, and through the closed switch Cf, to 0 V: every enable charges Cf from 0 V; no switch hangs from vf to a rail, whose leakage through Rf would move vf
* ---- error amplifier: vf on the diode side, the divider's tap fb on the output side ----
Nat at vbp vdd vdd pmos_lvt nfin=96 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(96), 1)} $ tail: 24x the bias diode, about 96 uA: the pair's shot noise over its gm sets vreg's own noise, which reaches the ring at about 2 /V (32 fins: 50 nV/rtHz at vreg and 7.7 ps of jitter at ss, doc/failures.md, Regulator)
Na1 am vf at vdd pmos_lvt nfin=96 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(96), 1)} $ input (vf), 0.5 uA a fin: weak inversion, the most gm for the current; its gate leakage through Rf lifts vf 1 to 4 mV above bo (doc/vreg.md)
Na2 ao fb at vdd pmos_lvt nfin=96 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(96), 1)} $ input (fb)
Na3 x3 am vss vss nmos_lvt nfin=24 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ NMOS mirror, input side, l = 84n at 2 uA a fin: lower gm/ID than the pair, so it adds less noise
Na3c am vcn x3 vss nmos_lvt nfin=24 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ its cascode; the mirror's gates hang on its drain (low-voltage cascode mirror)
Na4 x4 am vss vss nmos_lvt nfin=24 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ NMOS mirror, output side
Na4c ao vcn x4 vss nmos_lvt nfin=24 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ its cascode: the output's conductance is then the pair's alone
Ncnp vcn vbp vdd vdd pmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ 2 uA from the bias into the cascodes' diode; its noise on vcn reached vreg (a third of it at 10 MHz, ss, .noise by device with 1 uA), so twice the current into half the resistor
Rcn vcn cnd {75k*rscale} $ cascode bias: 2 uA x 75 kohm lifts vcn 0.15 V above the diode, so x3 and x4 sit about 0.1 V up
Ncn cnd cnd vss vss nmos_lvt nfin=4 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ cascode bias diode, 0.5 uA a fin
Naz ao pd vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd = 1 holds the sink's gate at vss
* ---- driver and pass device: the pass is a 48:1 mirror output of Ndd ----
Nsk gp ao vss vss nmos_lvt nfin=24 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ sink into Ndd, 24 fins in weak inversion: its gm over Ndd's (1.4 at ss) is the driver's gain
Ndd gp gp vdd vdd pmos_lvt nfin=32 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ diode, 1/48 of the pass device at the same length: the pass gate sits one vsg below vdd
Ngu gp pdb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd = 1 pulls the pass gate to vdd
Npass vreg gp vdd vdd pmos_lvt nfin=1536 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1536), 1)} $ pass: 1 uA a fin at 1.6 mA, weak inversion; 768 fins at l = 21n gave 16 dB of rejection at ss (drain conductance at 67 mV of dropout)
* ---- divider, decoupling and pull-down ----
Rd1 vreg fb {71.4k*rscale} $ divider: vreg = vf x 151.4 / 80 plus the amplifier's offset: 0.572, 0.588, 0.567 V at tt, ss, ff (0.60 left too little dropout at ss for 20 dB of rejection, doc/failures.md); 151 kohm in all: 3.8 uA
Rd2 fb vss {80k*rscale} $ lower half; no pd switch in series: its on-resistance would spoil the compensation, and with vreg pulled to vss the divider carries nothing
Cff vreg fb {10.5p*cscale} $ compensation over Rd1: Rd1 Cff = Rd2 Cb, so the tap follows vreg at every frequency; the resistors' noise falls above 1 / (2 pi (Rd1 || Rd2) (Cff + Cb)), about 0.2 MHz: 41 of vreg's 49 nV/rtHz at 1 MHz before (ss); 223 um2 at 47 fF/um2
Cb fb vss {9.375p*cscale} $ compensation over Rd2 (Cff alone left vreg 61 mV low 60 ns after pd fell, the tap recovering through the divider, bench vreg at ss); 199 um2
Cdec vreg vss {350p*cscale} $ decoupling on vreg itself, for the ring's fast current; with the load's 2-6 mS it sets the loop's dominant pole: 7447 um2 at 47 fF/um2
Cdz vreg cz {150p*cscale} $ decoupling through Rz: 3191 um2 at 47 fF/um2; 1 nF in all took vreg past 60 ns at ss, where the pass device's 10 mA charges it
Rz cz vss {4.5*rscale} $ the zero 1 / (2 pi Rz Cdz) near 240 MHz damps the loop at ff: load-step ringing 38% (46% with 500 pF and no Rz, hand runs)
Npull vreg pd vss vss nmos_lvt nfin=64 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(64), 1)} $ pd = 1 pulls vreg to vss: about 2 mA at first, Cdec near 0 V within 300 ns (8 fins left 0.37 V after 100 ns)
* ---- wire loads ----
Cw_pdb pdb vss {0.15f*wirex*cscale}
Cw_vbp vbp vss {0.15f*wirex*cscale}
Cw_nb nb vss {0.15f*wirex*cscale}
Cw_bt bt vss {0.15f*wirex*cscale}
Cw_bm bm vss {0.15f*wirex*cscale}
Cw_bo bo vss {0.15f*wirex*cscale}
Cw_vf vf vss {0.15f*wirex*cscale}
Cw_od od vss {0.15f*wirex*cscale}
Cw_os os vss {0.15f*wirex*cscale}
Cw_at at vss {0.15f*wirex*cscale}
Cw_am am vss {0.15f*wirex*cscale}
Cw_x3 x3 vss {0.15f*wirex*cscale}
Cw_x4 x4 vss {0.15f*wirex*cscale}
Cw_vcn vcn vss {0.15f*wirex*cscale}
Cw_cnd cnd vss {0.15f*wirex*cscale}
Cw_ao ao vss {0.15f*wirex*cscale}
Cw_gp gp vss {0.15f*wirex*cscale}
Cw_fb fb vss {0.15f*wirex*cscale}
Cw_vreg vreg vss {0.15f*wirex*cscale}
Cw_cz cz vss {0.15f*wirex*cscale}
.ends vreg
