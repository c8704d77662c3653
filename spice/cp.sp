* ----------------------------------------------------------------------------
* cp: current-steering charge pump, dn sources servoed on idle balance
* ----------------------------------------------------------------------------
.subckt cp up upb dn dnb en isel0 isel1 i_cp i_amp vctrl vdd vss
* ---- references: the up sources' gate, i_amp and the NMOS tail diode ----
Npref prd vbp vdd vdd pmos_lvt nfin=32 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ up reference: carries i_cp (10 uA, sunk by bias) at the sources' density, 0.31 uA a fin, held at vctrl behind a switch like theirs: Icp flat over the window (R3-10)
Ngrn prd vdd prm vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ always-on switch: 2 fins in series with 8 act as 1.6, so 10 uA drops what 25 uA does in a unit's 4 fins; Pref's drain sits where the sources' do (Icp 3-4% low at the window's top at ss with 2 fins alone)
Ngrp prd vss prm vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ p side, 4 and 16 fins: twice the n side, as the units' switches
Ngsn prm vdd i_cp vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ the series 8 fins
Ngsp prm vss i_cp vdd pmos_lvt nfin=16 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ p side
Cicp i_cp vss {50f*cscale} $ pole of the reference loop at its drain (330 k): below the loop's crossing, margin 76 deg (hand calculation)
Npba i_amp i_amp vdd vdd pmos_lvt nfin=4 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ i_amp diode (5 uA), 1.25 uA a fin
Npbn vna i_amp vdd vdd pmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ 1.25 uA into the NMOS tail diode
Nnbn vna vna vss vss nmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ NMOS tail diode, 1.25 uA
* ---- control: en and isel inverters ----
Nenip enb en vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ static
Nenin enb en vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ static
Nisel0ip isel0b isel0 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ static
Nisel0in isel0b isel0 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ static
Nisel1ip isel1b isel1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ static
Nisel1in isel1b isel1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ static
* ---- up drivers: upib = NAND(up, en) buffered, upi = NOR(upb, enb) buffered ----
Ngu1pa upg up vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ 2-fin input: the pfd's load
Ngu1pb upg en vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NAND
Ngu1na upg up gu1m vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ up next to the output
Ngu1nb gu1m en vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ en, static
Ngu1k gu1m en vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ holds the stack's middle at vdd while en = 0: with up low too it floated, and slow-cold the op failed (doc/failures.md)
Nbu11p upgm upg vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ 1 fin, a third of the NOR path's 3: slower by the pfd's up-to-upb inverter, so each switch's n and p sides move together (2 fins against 4-8 on the NOR side moved the zero-charge point 3.7-6.2 ps, doc/failures.md, Pump)
Nbu11n upgm upg vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as above
Nbu12p upib upgm vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ drives the units' switch gates
Nbu12n upib upgm vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ as above
Ngu2pa gu2m enb vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ enb, static
Ngu2pb upo upb gu2m vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ 2-fin input, upb next to the output
Ngu2na upo upb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NOR
Ngu2nb upo enb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NOR
Ngu2k gu2m enb vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ holds the stack's middle at vss while en = 0, as above
Nbu21p upom upo vdd vdd pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ 3x the NAND path's first stage: both switch sides move together
Nbu21n upom upo vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ as above
Nbu22p upi upom vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ drives the units' switch gates
Nbu22n upi upom vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ as above
* ---- dn drivers: the same circuit ----
Ngd1pa dng dn vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the up side
Ngd1pb dng en vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the up side
Ngd1na dng dn gd1m vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the up side
Ngd1nb gd1m en vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the up side
Ngd1k gd1m en vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up side
Nbd11p dngm dng vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up side
Nbd11n dngm dng vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up side
Nbd12p dnib dngm vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ as the up side
Nbd12n dnib dngm vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ as the up side
Ngd2pa gd2m enb vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the up side
Ngd2pb dno dnb gd2m vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the up side
Ngd2na dno dnb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the up side
Ngd2nb dno enb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the up side
Ngd2k gd2m enb vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up side
Nbd21p dnom dno vdd vdd pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ as the up side
Nbd21n dnom dno vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ as the up side
Nbd22p dni dnom vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ as the up side
Nbd22n dni dnom vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ as the up side
* ---- unit A: 25 uA, always on ----
Nsap usa vbp vdd vdd pmos_lvt nfin=80 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(80), 1)} $ up source: 2.5x the reference, 0.31 uA a fin: low vdsat for the window's top; the reference loop takes out its drain's slope
Nsan dsa vbn vss vss nmos_lvt nfin=32 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ dn source at the servo's vbn, 0.78 uA a fin: vbn near the servo amplifier's rest point (offset under 7 mV at ss; 15 mV at 0.39 uA a fin)
Ntaun usa upi vctrl vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ to vctrl: 4 fins a side, 30 mV at 25 uA
Ntaup usa upib vctrl vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ to vctrl, p side, 8 fins: at the window's top only the p side conducts, and at slow-hot with low R (31 uA a unit) 4 fins dropped 0.1 V and Icp fell 4% (doc/failures.md)
Ntavn usa upib dummy vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ to dummy while up is low
Ntavp usa upi dummy vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ to dummy, p side
Ntadn dsa dni vctrl vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ from vctrl
Ntadp dsa dnib vctrl vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ from vctrl, p side
Ntawn dsa dnib dummy vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ from dummy while dn is low
Ntawp dsa dni dummy vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ from dummy, p side
* ---- unit B: 25 uA with isel0 ----
Nebpn gpb isel0 vbp vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ passes vbp while isel0 = 1; no current
Nebpp gpb isel0b vbp vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ p side
Nebpu gpb isel0 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ holds the up source off while isel0 = 0
Nebnn gnb isel0 vbn vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ passes vbn while isel0 = 1
Nebnp gnb isel0b vbn vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ p side
Nebnd gnb isel0b vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ holds the dn source off while isel0 = 0
Nsbp usb gpb vdd vdd pmos_lvt nfin=80 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(80), 1)} $ as unit A
Nsbn dsb gnb vss vss nmos_lvt nfin=32 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ as unit A
Ntbun usb upi vctrl vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ as unit A
Ntbup usb upib vctrl vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ as unit A
Ntbvn usb upib dummy vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ as unit A
Ntbvp usb upi dummy vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ as unit A
Ntbdn dsb dni vctrl vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ as unit A
Ntbdp dsb dnib vctrl vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ as unit A
Ntbwn dsb dnib dummy vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ as unit A
Ntbwp dsb dni dummy vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ as unit A
* ---- unit C: 50 uA with isel1 ----
Necpn gpc isel1 vbp vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as unit B's
Necpp gpc isel1b vbp vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as unit B's
Necpu gpc isel1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as unit B's
Necnn gnc isel1 vbn vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as unit B's
Necnp gnc isel1b vbn vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as unit B's
Necnd gnc isel1b vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as unit B's
Nscp usc gpc vdd vdd pmos_lvt nfin=160 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(160), 1)} $ twice unit A
Nscn dsc gnc vss vss nmos_lvt nfin=64 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(64), 1)} $ twice unit A
Ntcun usc upi vctrl vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ twice unit A
Ntcup usc upib vctrl vdd pmos_lvt nfin=16 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ twice unit A
Ntcvn usc upib dummy vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ twice unit A
Ntcvp usc upi dummy vdd pmos_lvt nfin=16 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ twice unit A
Ntcdn dsc dni vctrl vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ twice unit A
Ntcdp dsc dnib vctrl vdd pmos_lvt nfin=16 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ twice unit A
Ntcwn dsc dnib dummy vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ twice unit A
Ntcwp dsc dni dummy vdd pmos_lvt nfin=16 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ twice unit A
* ---- reference loop: vbp such that Pref's drain, carrying i_cp, sits at vctrl ----
Nrtn rtn vna vss vss nmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ NMOS pair's tail, 1.25 uA
Nrn1 rd i_cp rtn vss nmos_lvt nfin=4 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ + input (i_cp above vctrl: less up current), 0.15 uA a fin; l = 252n for little DIBL; alive above about 0.3 V
Nrn2 vbp vctrl rtn vss nmos_lvt nfin=4 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ - input
Nrtp rtp i_amp vdd vdd pmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ PMOS pair's tail, 1.25 uA
Nrp1 rb1 i_cp rtp vdd pmos_lvt nfin=4 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ + input: alive below about 0.4 V
Nrp2 rb2 vctrl rtp vdd pmos_lvt nfin=4 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ - input
Nrb1 rb1 rb1 vss vss nmos_lvt nfin=2 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ folds the PMOS pair's current: diode
Nrc1 vbp rb1 vss vss nmos_lvt nfin=2 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ its copy, out of the output
Nrb2 rb2 rb2 vss vss nmos_lvt nfin=2 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ folds the other side: diode
Nrc2 rd rb2 vss vss nmos_lvt nfin=2 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ its copy, out of the output mirror's diode
Nrm1 rd rd vdd vdd pmos_lvt nfin=4 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ output mirror at the up sources' density and length (0.31 uA a fin): its rest point is vbp at every corner and end of the window
Nrm2 vbp rd vdd vdd pmos_lvt nfin=4 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ output mirror, into vbp
Rrb1 rb1 vdd {20Meg*rscale} $ bleed, 20 nA: no gate on a node that only leakage sets when the PMOS pair is off (slow-cold op, doc/failures.md)
Rrb2 rb2 vdd {20Meg*rscale} $ bleed, as above
Rrd rd vss {20Meg*rscale} $ bleed, as above, with both halves' currents away from the diode
Rzp vbp vbpz {2k*rscale} $ zero of the reference loop, as the servo's: crossing near 50 MHz
Cvbp vbpz vdd {4p*cscale} $ integrator of the reference loop, to vdd (the sources' gate moves with it)
* ---- servo: vbn such that the idle up and dn currents balance in the dummy node at vctrl ----
Cdum dummy vss {15p*cscale} $ dummy node: an unpaired 1.2 ns up pulse at isel 11 takes 160 fC from it at ff (133 uA), 13 mV on ff's 12 pF; held within 20 mV of vctrl (R5-4; 100 fF moved 47 mV a 100 ps pulse). Ideal; area at the kit's MOS-capacitor density in doc/pump.md
Nstn stn vna vss vss nmos_lvt nfin=4 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ NMOS pair's tail, 5 uA (4 fins on the 1.25 uA diode): the servo's devices have four times their fins and four times the current, so every density, rest point and inner pole stays where it was
Nsn1 sa1 dummy stn vss nmos_lvt nfin=64 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(64), 1)} $ + input (dummy up: more dn current), 64 fins in weak inversion: the servo's random offset is dummy - vctrl at rest (R5-3: 7.4 mV sigma over 16 seeds at tt with 16-fin pairs and plain 8-fin mirrors); l = 252n for little DIBL; alive above about 0.3 V
Nsn2 sa2 vctrl stn vss nmos_lvt nfin=64 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(64), 1)} $ - input
Nsa1 sa1 sa1 sra1 vdd pmos_lvt nfin=32 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ folds the NMOS pair's current: diode, 32 fins, 16 k in its source (gm R about 1): its share of the offset halves (0.21 against 0.42 mV a mV of its VT, hand sensitivity runs at tt)
Nsc1 vbn sa1 src1 vdd pmos_lvt nfin=32 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ its copy, into the output; 16 k as the diode's
Nsa2 sa2 sa2 sra2 vdd pmos_lvt nfin=32 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ folds the other side: diode, as Nsa1
Nsc2 sd sa2 src2 vdd pmos_lvt nfin=32 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ its copy, into the output mirror's diode
Nstp stp i_amp vdd vdd pmos_lvt nfin=4 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ PMOS pair's tail, 5 uA (4 fins on i_amp's 4-fin diode), as Nstn
Nsp1 sd dummy stp vdd pmos_lvt nfin=64 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(64), 1)} $ + input: alive below about 0.4 V; 64 fins, as Nsn1
Nsp2 vbn vctrl stp vdd pmos_lvt nfin=64 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(64), 1)} $ - input
Nsq1 sd sd sq1s vss nmos_lvt nfin=32 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ output mirror at the dn sources' length: its rest point is vbn at every corner and end of the window (a plain mirror: 17 mV of offset fast-hot); 32 fins and 8 k in its source for the offset, of which it was the largest share (3.7 of 6.6 mV sigma with 8 fins and none)
Nsq2 vbn sd sq2s vss nmos_lvt nfin=32 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ output mirror, out of vbn; 8 k as the diode's
Rsa1s vdd sra1 {16k*rscale} $ degeneration of the fold mirrors: 2.5 uA drops 40 mV, about 1/gm
Rsc1s vdd src1 {16k*rscale} $ as above
Rsa2s vdd sra2 {16k*rscale} $ as above
Rsc2s vdd src2 {16k*rscale} $ as above
Rsq1s sq1s vss {8k*rscale} $ degeneration of the output mirror: 5 uA drops 40 mV, about 1/gm
Rsq2s sq2s vss {8k*rscale} $ as above
Rsa1 sa1 vss {20Meg*rscale} $ bleed, 20 nA: no gate on a node that only leakage sets when the NMOS pair is off (slow-cold op, doc/failures.md)
Rsa2 sa2 vss {20Meg*rscale} $ bleed, as above
Rsd sd vdd {20Meg*rscale} $ bleed, as above, with both halves' currents away from the diode
Rz vbn vbz {7.5k*rscale} $ zero of the servo: with the 15 pF dummy node the loop has two integrators; the zero at 2.1 MHz sits below the crossing, 3.7 to 51 MHz over isel 00 and 11 and the corners, margin 70 deg or more (bench cp_pulse; 66 deg at the crossing of slow devices with R and C -20%)
Cvbn vbz vss {10p*cscale} $ integrator of the servo; with Rz the zero sits at 2.1 MHz. Ideal; area in doc/pump.md
* ---- wire loads ----
Cw_enb enb vss {0.15f*wirex*cscale}
Cw_isel0b isel0b vss {0.15f*wirex*cscale}
Cw_isel1b isel1b vss {0.15f*wirex*cscale}
Cw_upg upg vss {0.15f*wirex*cscale}
Cw_gu1m gu1m vss {0.15f*wirex*cscale}
Cw_upgm upgm vss {0.15f*wirex*cscale}
Cw_upib upib vss {0.15f*wirex*cscale}
Cw_upo upo vss {0.15f*wirex*cscale}
Cw_gu2m gu2m vss {0.15f*wirex*cscale}
Cw_upom upom vss {0.15f*wirex*cscale}
Cw_upi upi vss {0.15f*wirex*cscale}
Cw_dng dng vss {0.15f*wirex*cscale}
Cw_gd1m gd1m vss {0.15f*wirex*cscale}
Cw_dngm dngm vss {0.15f*wirex*cscale}
Cw_dnib dnib vss {0.15f*wirex*cscale}
Cw_dno dno vss {0.15f*wirex*cscale}
Cw_gd2m gd2m vss {0.15f*wirex*cscale}
Cw_dnom dnom vss {0.15f*wirex*cscale}
Cw_dni dni vss {0.15f*wirex*cscale}
Cw_vna vna vss {0.15f*wirex*cscale}
Cw_i_cp i_cp vss {0.15f*wirex*cscale}
Cw_prd prd vss {0.15f*wirex*cscale}
Cw_prm prm vss {0.15f*wirex*cscale}
Cw_vbp vbp vss {0.15f*wirex*cscale}
Cw_vbpz vbpz vss {0.15f*wirex*cscale}
Cw_rtn rtn vss {0.15f*wirex*cscale}
Cw_rtp rtp vss {0.15f*wirex*cscale}
Cw_i_amp i_amp vss {0.15f*wirex*cscale}
Cw_usa usa vss {0.15f*wirex*cscale}
Cw_dsa dsa vss {0.15f*wirex*cscale}
Cw_gpb gpb vss {0.15f*wirex*cscale}
Cw_gnb gnb vss {0.15f*wirex*cscale}
Cw_usb usb vss {0.15f*wirex*cscale}
Cw_dsb dsb vss {0.15f*wirex*cscale}
Cw_gpc gpc vss {0.15f*wirex*cscale}
Cw_gnc gnc vss {0.15f*wirex*cscale}
Cw_usc usc vss {0.15f*wirex*cscale}
Cw_dsc dsc vss {0.15f*wirex*cscale}
Cw_stn stn vss {0.15f*wirex*cscale}
Cw_stp stp vss {0.15f*wirex*cscale}
Cw_vbz vbz vss {0.15f*wirex*cscale}
Cw_rd rd vss {0.15f*wirex*cscale}
Cw_rb1 rb1 vss {0.15f*wirex*cscale}
Cw_rb2 rb2 vss {0.15f*wirex*cscale}
Cw_sa1 sa1 vss {0.15f*wirex*cscale}
Cw_sa2 sa2 vss {0.15f*wirex*cscale}
Cw_sd sd vss {0.15f*wirex*cscale}
Cw_dummy dummy vss {0.15f*wirex*cscale}
Cw_vbn vbn vss {0.15f*wirex*cscale}
Cw_vctrl vctrl vss {0.15f*wirex*cscale}
.ends cp
