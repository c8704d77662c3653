* ----------------------------------------------------------------------------
* vreg: low-dropout regulator for the ring's supply
* ----------------------------------------------------------------------------
* vref (bias, about 0.30 V) -> unity buffer -> Rf, Cf (vf; Rf shorted by a transmission gate for a one-shot of
* about 0.69 Ros Cos after pd falls) -> error amplifier (PMOS pair, cascoded NMOS mirror) -> NMOS sink into a PMOS diode whose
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
Nbt bt vbp vdd vdd pmos_lvt nfin=16 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ tail: 4x the bias diode, 16 uA: its 1 / gm sets how fast Cf charges (the one-shot's width); 32 fins' current went to the error amplifier
Nb1 bm vref bt vdd pmos_lvt nfin=32 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ + input (vref), 0.5 uA a fin: weak inversion, its source about 0.25 V above vref, so the tail keeps 0.1 V at vdd = 0.665
Nb2 bo bo bt vdd pmos_lvt nfin=32 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ - input, tied to the output bo
Nb3 bm bm vss vss nmos_lvt nfin=8 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ NMOS mirror diode, 2 uA a fin
Nb4 bo bm vss vss nmos_lvt nfin=8 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ NMOS mirror output
* ---- filter: Rf, Cf; the one-shot's transmission gate shorts Rf while os is high ----
Rf bo vf {3.5Meg*rscale} $ filter: Rf Cf = 8.75 us (18 kHz); Na1's gate leakage (about 30 pA at ss) through it puts vf 0.02 / 0.12 / -0.02 mV off bo at dc at tt / ss / ff, the band search's error against the settled ring (300 Mohm: 3.9 / 10.8 / 0.9 mV, doc/failures.md, Regulator); Rf's own noise at vf, sqrt(4kT / Rf) / (2 pi f Cf), 3.8 nV/rtHz at 1 MHz at ss
Cf vf vss {2.5p*cscale} $ filter capacitor: Rf's noise falls as sqrt(1 / Rf) / Cf, so the small Rf needs the larger Cf; the buffer charges it from 0 V within the one-shot (about 300 ns at ss); 53 um2 at 47 fF/um2
Nfs bo os vf vss nmos_lvt nfin=48 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(48), 1)} $ fast charge, NMOS half: with os at vdd its vgs is about 0.4 V; 48 fins keep Ron Cf under the buffer's own Cf / gm
Nfsp bo osb vf vdd pmos_lvt nfin=48 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(48), 1)} $ fast charge, PMOS half: its charge on release offsets the NMOS half's (the NMOS half alone left vf 0.15 / 0.06 / 0.25 mV low at tt / ss / ff)
* ---- one-shot: os = NOT(od), high through power-down and until od (pdb through Ros, Cos) crosses the trip ----
Ros pdb od {3.6Meg*rscale} $ one-shot width about 0.69 Ros Cos: 250 ns at tt, 360 at ss, 160 at ff, scaling with R and C as the buffer's Cf / gm does: Cf within 0.1 mV when it opens, before the sequencer's 400 ns settling wait (sb_seq's T_SETTLE) ends
Cos od vss {100f*cscale} $ one-shot delay capacitor
Nosz od pd vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd = 1 empties Cos at once, so a short power-down still restarts the one-shot
Nosp os od vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ one-shot inverter
Nosn os od vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ one-shot inverter
Nobp osb os vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ osb = NOT(os), for the gate's PMOS half
Nobn osb os vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ osb inverter
Nboz bo pd vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ pd = 1 pulls bo, and through the closed gate Cf, to 0 V: every enable charges Cf from 0 V; no switch hangs from vf to a rail, whose leakage through Rf would move vf
* ---- error amplifier: vf on the diode side, the divider's tap fb on the output side ----
Nat at vbp vdd vdd pmos_lvt nfin=96 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(96), 1)} $ tail: 24x the bias diode, about 96 uA: the pair's shot noise over its gm sets vreg's own noise, which reaches the ring at about 2 /V (32 fins: 50 nV/rtHz at vreg and 7.7 ps of jitter at ss, doc/failures.md, Regulator)
Na1 am vf at vdd pmos_lvt nfin=96 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(96), 1)} $ input (vf), 0.5 uA a fin: weak inversion, the most gm for the current; its gate leakage (about 30 pA at ss) flows through Rf
Na2 ao fb at vdd pmos_lvt nfin=96 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(96), 1)} $ input (fb)
Na3 x3 am vss vss nmos_lvt nfin=24 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ NMOS mirror, input side, l = 84n at 2 uA a fin: lower gm/ID than the pair, so it adds less noise
Na3c am vcn x3 vss nmos_lvt nfin=24 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ its cascode; the mirror's gates hang on its drain (low-voltage cascode mirror)
Na4 x4 am vss vss nmos_lvt nfin=24 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ NMOS mirror, output side
Na4c ao vcn x4 vss nmos_lvt nfin=24 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ its cascode: the output's conductance is then the pair's alone
Ncnp vcn vbp vdd vdd pmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ 2 uA from the bias into the cascodes' diode; its noise on vcn reaches vreg through the cascodes (a third of it at 10 MHz, ss, .noise by device with 1 uA), so twice the current into half the resistor, and Ccn
Rcn vcn cnd {75k*rscale} $ cascode bias: 2 uA x 75 kohm lifts vcn 0.15 V above the diode, so x3 and x4 sit about 0.1 V up
Ncn cnd cnd vss vss nmos_lvt nfin=4 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ cascode bias diode, 0.5 uA a fin
Ccn vcn vdd {0.5p*cscale} $ bypass on the cascode bias, to vdd: Ncnp's and Rcn's noise on vcn falls above about 3 MHz (without it vreg read 18.4 nV/rtHz at 10 MHz at ss, with it 16.1), and vcn follows vdd there as the tail does (to vss it cut the rejection at ss to 18.4 dB); 2 uA charges it in about 100 ns after pd falls, inside the one-shot; 11 um2
Naz ao pd vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd = 1 holds the sink's gate at vss
* ---- driver and pass device: the pass is a 55:1 mirror output of Ndd ----
Nsk gp ao vss vss nmos_lvt nfin=24 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ sink into Ndd, 24 fins in weak inversion: its gm over Ndd's (1.4 at ss) is the driver's gain
Ndd gp gp vdd vdd pmos_lvt nfin=28 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(28), 1)} $ diode, 1/55 of the pass device at the same length: the pass gate sits one vsg below vdd; its current, the load's over 55, is about a fifth of vreg's own power (32 fins with the 156 kohm divider: 100.6 uW at tt, bench vreg)
Ngu gp pdb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd = 1 pulls the pass gate to vdd
Npass vreg gp vdd vdd pmos_lvt nfin=1536 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1536), 1)} $ pass: 1 uA a fin at 1.6 mA, weak inversion; 768 fins at l = 21n gave 16 dB of rejection at ss (drain conductance at 67 mV of dropout)
* ---- divider, decoupling and pull-down ----
Rd1 vreg fb {114.3k*rscale} $ divider: vreg = vf x 234.3 / 120 plus the amplifier's offset: 0.583 V at ss, as the ring's bank was sized (0.60 left too little dropout at ss for 20 dB of rejection, doc/failures.md); 234 kohm in all: 2.5 uA
Rd2 fb vss {120k*rscale} $ lower half; no pd switch in series: its on-resistance would spoil the compensation, and with vreg pulled to vss the divider carries nothing
Cff vreg fb {6.562p*cscale} $ compensation over Rd1: Rd1 Cff = Rd2 Cb, so the tap follows vreg at every frequency; the resistors' noise falls above 1 / (2 pi (Rd1 || Rd2) (Cff + Cb)), about 0.2 MHz (uncompensated: 41 of vreg's 49 nV/rtHz at 1 MHz at ss); 140 um2 at 47 fF/um2
Cb fb vss {6.25p*cscale} $ compensation over Rd2 (Cff alone left vreg 61 mV low 60 ns after pd fell, the tap recovering through the divider, bench vreg at ss); 133 um2
Cdec vreg vss {350p*cscale} $ decoupling on vreg itself, for the ring's fast current; with the load's 2-6 mS it sets the loop's dominant pole: 7447 um2 at 47 fF/um2
Cdz vreg cz {150p*cscale} $ decoupling through Rz: 3191 um2 at 47 fF/um2; 1 nF in all took vreg 60 ns past pd's fall at ss, where the pass device's 10 mA charges it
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
Cw_osb osb vss {0.15f*wirex*cscale}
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
