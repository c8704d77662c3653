* cp: current-steering, replica-biased charge pump. Each unit cell has a PMOS source (up) and an NMOS source (dn)
* that always run; four transmission gates steer each source either to vctrl or to the dummy node. Amplifier A1, a
* rail-to-rail transconductance buffer (NMOS and PMOS input pairs, outputs tied), holds the dummy node at vctrl, so
* that a source switches between two nodes at the same voltage. Amplifier A2 sets the NMOS sources' gate vbn so
* that a quarter-size replica cell (both sources into one node through on-gates) balances with its node at vctrl:
* the dn current then equals the up current at every vctrl in the window. Units: A always on (25 uA), B on with
* isel0 (25 uA), C on with isel1 (50 uA, a double unit): Icp = 25 uA x (1 + isel0 + 2 isel1), 50 uA at isel = 01.
* The PMOS sources copy i_cp (10 uA, sunk by bias) from the 8-fin diode at 2.5x a unit. en = 0 steers every
* source to the dummy node. up, upb, dn and dnb each see one 2-fin gate input. A1 and A2 run from i_amp (5 uA).
* Sizes: gm/ID table (build/tables/gmid-*.txt): sources at 1.25-1.6 uA a fin at l = 42n (gm/ID 18-21, vdsat about
* 0.1 V, so they stay saturated at the window's edges, 0.2 V from a rail, less the gate's 30 mV); input pairs at
* 0.15 uA a fin (weak inversion, gm/ID 28-38). The amplifiers' pairs and mirrors are l = 252n: at l = 42n their
* drain-induced barrier lowering gave 8-11 mV of systematic offset at the window's top (bench/cp.sp sweep).
.subckt cp up upb dn dnb en isel0 isel1 i_cp i_amp vctrl vdd vss
* ---- bias: i_cp and i_amp diodes, the NMOS tail reference ----
Npbp i_cp i_cp vdd vdd pmos_lvt nfin=8 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ diode holding i_cp (10 uA, 1.25 uA a fin): vbp for the up sources, 20 fins = 25 uA
Npba i_amp i_amp vdd vdd pmos_lvt nfin=4 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ diode holding i_amp (5 uA): vpa for the PMOS tails, 1 fin = 1.25 uA
Npbn vna i_amp vdd vdd pmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ 1.25 uA into the NMOS tail diode
Nnbn vna vna vss vss nmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ NMOS tail diode: vna, 1 fin = 1.25 uA
* ---- control: en and isel inverters; the steering signals, each one gate from up, upb, dn or dnb ----
Nenip enb en vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ en inverter, static
Nenin enb en vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ en inverter
Nisel0ip isel0b isel0 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ isel0 inverter, static
Nisel0in isel0b isel0 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ isel0 inverter
Nisel1ip isel1b isel1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ isel1 inverter, static
Nisel1in isel1b isel1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ isel1 inverter
Ngu1pa upg up vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NAND(up, en): 2-fin input, the load each pfd output sees
Ngu1pb upg en vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NAND(up, en)
Ngu1na upg up gu1m vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NAND stack, up next to the output
Ngu1nb gu1m en vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NAND stack, en (static)
Nbu11p upgm upg vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ buffer stage 1 after the NAND, one fin: slower than the NOR path's 3 fins by the pfd's up-to-upb inverter, so the gate's n and p sides switch together (skew 4.2 ps with 3 fins, 0.35 fC a period at d = 0, pfd + cp hand run)
Nbu11n upgm upg vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ buffer stage 1 after the NAND, one fin: slower than the NOR path's 3 fins by the pfd's up-to-upb inverter, so the gate's n and p sides switch together (skew 4.2 ps with 3 fins, 0.35 fC a period at d = 0, pfd + cp hand run)
Nbu12p upib upgm vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ buffer stage 2: drives 32 fins of gates in the cells (16 n, 16 p)
Nbu12n upib upgm vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ buffer stage 2
Ngu2pa gu2m enb vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NOR stack, enb (static)
Ngu2pb upo upb gu2m vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NOR(upb, enb): 2-fin input, upb next to the output
Ngu2na upo upb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NOR(upb, enb)
Ngu2nb upo enb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NOR(upb, enb)
Nbu21p upom upo vdd vdd pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ buffer stage 1
Nbu21n upom upo vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ buffer stage 1
Nbu22p upi upom vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ buffer stage 2: drives 32 fins of gates in the cells (16 n, 16 p)
Nbu22n upi upom vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ buffer stage 2
Ngd1pa dng dn vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NAND(dn, en): 2-fin input, the load each pfd output sees
Ngd1pb dng en vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NAND(dn, en)
Ngd1na dng dn gd1m vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NAND stack, dn next to the output
Ngd1nb gd1m en vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NAND stack, en (static)
Nbd11p dngm dng vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ buffer stage 1 after the NAND, one fin: slower than the NOR path's 3 fins by the pfd's up-to-upb inverter, so the gate's n and p sides switch together (skew 4.2 ps with 3 fins, 0.35 fC a period at d = 0, pfd + cp hand run)
Nbd11n dngm dng vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ buffer stage 1 after the NAND, one fin: slower than the NOR path's 3 fins by the pfd's up-to-upb inverter, so the gate's n and p sides switch together (skew 4.2 ps with 3 fins, 0.35 fC a period at d = 0, pfd + cp hand run)
Nbd12p dnib dngm vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ buffer stage 2: drives 32 fins of gates in the cells (16 n, 16 p)
Nbd12n dnib dngm vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ buffer stage 2
Ngd2pa gd2m enb vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NOR stack, enb (static)
Ngd2pb dno dnb gd2m vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NOR(dnb, enb): 2-fin input, dnb next to the output
Ngd2na dno dnb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NOR(dnb, enb)
Ngd2nb dno enb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NOR(dnb, enb)
Nbd21p dnom dno vdd vdd pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ buffer stage 1
Nbd21n dnom dno vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ buffer stage 1
Nbd22p dni dnom vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ buffer stage 2: drives 32 fins of gates in the cells (16 n, 16 p)
Nbd22n dni dnom vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ buffer stage 2
* ---- unit cells: A (1x, always), B (1x, isel0), C (2x, isel1) ----
Nsap usa i_cp vdd vdd pmos_lvt nfin=20 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(20), 1)} $ up source, 25 uA: 2.5x the i_cp diode a unit, 1.25 uA a fin
Nsan dsa vbn vss vss nmos_lvt nfin=16 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ dn source, 25 uA at the vbn that A2 sets, 1.6 uA a fin
Ntaun usa upi vctrl vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ up gate to vctrl: 4 fins a unit each side, under 1.2 kohm (30 mV at 25 uA) over the window
Ntaup usa upib vctrl vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ up gate to vctrl: 4 fins a unit each side, under 1.2 kohm (30 mV at 25 uA) over the window, p side
Ntavn usa upib dummy vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ up source to the dummy node while up is low
Ntavp usa upi dummy vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ up source to the dummy node while up is low, p side
Ntadn dsa dni vctrl vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ dn gate from vctrl
Ntadp dsa dnib vctrl vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ dn gate from vctrl, p side
Ntawn dsa dnib dummy vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ dn source to the dummy node while dn is low
Ntawp dsa dni dummy vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ dn source to the dummy node while dn is low, p side
Nebpn gpb isel0 i_cp vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ passes vbp to the unit's source gate while isel0 = 1
Nebpp gpb isel0b i_cp vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ p side
Nebpu gpb isel0 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ holds the up source off while isel0 = 0
Nebnn gnb isel0 vbn vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ passes vbn to the unit's source gate while isel0 = 1
Nebnp gnb isel0b vbn vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ p side
Nebnd gnb isel0b vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ holds the dn source off while isel0 = 0
Nsbp usb gpb vdd vdd pmos_lvt nfin=20 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(20), 1)} $ up source, 25 uA: 2.5x the i_cp diode a unit, 1.25 uA a fin
Nsbn dsb gnb vss vss nmos_lvt nfin=16 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ dn source, 25 uA at the vbn that A2 sets, 1.6 uA a fin
Ntbun usb upi vctrl vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ up gate to vctrl: 4 fins a unit each side, under 1.2 kohm (30 mV at 25 uA) over the window
Ntbup usb upib vctrl vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ up gate to vctrl: 4 fins a unit each side, under 1.2 kohm (30 mV at 25 uA) over the window, p side
Ntbvn usb upib dummy vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ up source to the dummy node while up is low
Ntbvp usb upi dummy vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ up source to the dummy node while up is low, p side
Ntbdn dsb dni vctrl vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ dn gate from vctrl
Ntbdp dsb dnib vctrl vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ dn gate from vctrl, p side
Ntbwn dsb dnib dummy vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ dn source to the dummy node while dn is low
Ntbwp dsb dni dummy vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ dn source to the dummy node while dn is low, p side
Necpn gpc isel1 i_cp vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ passes vbp to the unit's source gate while isel1 = 1
Necpp gpc isel1b i_cp vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ p side
Necpu gpc isel1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ holds the up source off while isel1 = 0
Necnn gnc isel1 vbn vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ passes vbn to the unit's source gate while isel1 = 1
Necnp gnc isel1b vbn vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ p side
Necnd gnc isel1b vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ holds the dn source off while isel1 = 0
Nscp usc gpc vdd vdd pmos_lvt nfin=40 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(40), 1)} $ up source, 50 uA: 2.5x the i_cp diode a unit, 1.25 uA a fin
Nscn dsc gnc vss vss nmos_lvt nfin=32 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ dn source, 50 uA at the vbn that A2 sets, 1.6 uA a fin
Ntcun usc upi vctrl vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ up gate to vctrl: 4 fins a unit each side, under 1.2 kohm (30 mV at 25 uA) over the window
Ntcup usc upib vctrl vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ up gate to vctrl: 4 fins a unit each side, under 1.2 kohm (30 mV at 25 uA) over the window, p side
Ntcvn usc upib dummy vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ up source to the dummy node while up is low
Ntcvp usc upi dummy vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ up source to the dummy node while up is low, p side
Ntcdn dsc dni vctrl vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ dn gate from vctrl
Ntcdp dsc dnib vctrl vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ dn gate from vctrl, p side
Ntcwn dsc dnib dummy vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ dn source to the dummy node while dn is low
Ntcwp dsc dni dummy vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ dn source to the dummy node while dn is low, p side
* ---- replica: a quarter unit, both sources into rep through gates held on ----
Nrpp rps i_cp vdd vdd pmos_lvt nfin=5 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(5), 1)} $ replica up source: a quarter of a unit (6.25 uA)
Nrpn rns vbn vss vss nmos_lvt nfin=4 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ replica dn source: a quarter of a unit
Nrgun rps vdd rep vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ on-gate: a quarter of a unit's gate, the same drop
Nrgup rps vss rep vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ on-gate: a quarter of a unit's gate, the same drop, p side
Nrgdn rns vdd rep vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ on-gate: a quarter of a unit's gate
Nrgdp rns vss rep vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ on-gate: a quarter of a unit's gate, p side
* ---- A1: holds the dummy node at vctrl (unity-gain buffer, output = - input) ----
Na1tn a1tn vna vss vss nmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ NMOS pair's tail: 1.25 uA
Na1n1 a1xa vctrl a1tn vss nmos_lvt nfin=4 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ NMOS pair, + input: 0.15 uA a fin, weak inversion; l = 252n for little DIBL; works for inputs above about 0.3 V
Na1n2 dummy dummy a1tn vss nmos_lvt nfin=4 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ NMOS pair, - input
Na1m1 a1xa a1xa vdd vdd pmos_lvt nfin=2 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ PMOS mirror diode; l = 252n: little DIBL, so a small systematic offset at the window's ends
Na1m2 dummy a1xa vdd vdd pmos_lvt nfin=2 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ PMOS mirror output
Na1tp a1tp i_amp vdd vdd pmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ PMOS pair's tail: 1.25 uA from the i_amp diode
Na1p1 a1ya vctrl a1tp vdd pmos_lvt nfin=4 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ PMOS pair, + input: works for inputs below about 0.4 V
Na1p2 dummy dummy a1tp vdd pmos_lvt nfin=4 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ PMOS pair, - input
Na1q1 a1ya a1ya vss vss nmos_lvt nfin=2 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NMOS mirror diode
Na1q2 dummy a1ya vss vss nmos_lvt nfin=2 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NMOS mirror output
Cdum dummy vss {100f*cscale} $ holds the dummy node through a source's excursion: 25 uA for 40 ps is 10 mV
* ---- A2: sets vbn so that the replica's node sits at vctrl ----
Na2tn a2tn vna vss vss nmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ NMOS pair's tail: 1.25 uA
Na2n1 a2xa rep a2tn vss nmos_lvt nfin=4 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ NMOS pair, + input: 0.15 uA a fin, weak inversion; l = 252n for little DIBL; works for inputs above about 0.3 V
Na2n2 vbn vctrl a2tn vss nmos_lvt nfin=4 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ NMOS pair, - input
Na2m1 a2xa a2xa vdd vdd pmos_lvt nfin=2 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ PMOS mirror diode; l = 252n: little DIBL, so a small systematic offset at the window's ends
Na2m2 vbn a2xa vdd vdd pmos_lvt nfin=2 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ PMOS mirror output
Na2tp a2tp i_amp vdd vdd pmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ PMOS pair's tail: 1.25 uA from the i_amp diode
Na2p1 a2ya rep a2tp vdd pmos_lvt nfin=4 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ PMOS pair, + input: works for inputs below about 0.4 V
Na2p2 vbn vctrl a2tp vdd pmos_lvt nfin=4 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ PMOS pair, - input
Na2q1 a2ya a2ya vss vss nmos_lvt nfin=2 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NMOS mirror diode
Na2q2 vbn a2ya vss vss nmos_lvt nfin=2 l=252n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NMOS mirror output
Cvbn vbn vss {1p*cscale} $ dominant pole of the replica loop, far below the pole at rep (a quarter cell, a few fF): a 100 mV vctrl step settles in 4 ns (ff) to 28 ns (ss), no overshoot (hand run)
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
Cw_rps rps vss {0.15f*wirex*cscale}
Cw_rns rns vss {0.15f*wirex*cscale}
Cw_rep rep vss {0.15f*wirex*cscale}
Cw_a1tn a1tn vss {0.15f*wirex*cscale}
Cw_a1xa a1xa vss {0.15f*wirex*cscale}
Cw_a1tp a1tp vss {0.15f*wirex*cscale}
Cw_a1ya a1ya vss {0.15f*wirex*cscale}
Cw_a2tn a2tn vss {0.15f*wirex*cscale}
Cw_a2xa a2xa vss {0.15f*wirex*cscale}
Cw_a2tp a2tp vss {0.15f*wirex*cscale}
Cw_a2ya a2ya vss {0.15f*wirex*cscale}
Cw_dummy dummy vss {0.15f*wirex*cscale}
Cw_vbn vbn vss {0.15f*wirex*cscale}
Cw_vctrl vctrl vss {0.15f*wirex*cscale}
.ends cp
