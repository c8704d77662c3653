* ----------------------------------------------------------------------------
* phase_buf: a complementary pair of ring nodes to the lanes' clock inputs
* ----------------------------------------------------------------------------
* one cell a pair of opposite ring nodes (r0 and r4, r1 and r5, ...): a -> ca and b -> cb, each two inverters,
* non-inverting (ckK keeps its ring node's phase); load 4 x 2 fF (the bench's) and wire on each output
* supplies: the first stage on vreg with the ring, the output stage (the lanes' driver) on vdd
* power-down: the ring's keepers hold a and b at vreg, so ma and mb rest at vss, both outputs high with their
* pull-downs off, and pdb opens the latch's footer: no path from vdd while vreg discharges (about 300 ns)
* duty: the output stage is driven 0 .. vreg from vdd, so its pull-up is not wholly off with its gate at vreg
* and its switching point is not the middle of mid's swing; single-ended (one inverter pair a phase) the duty
* followed vdd - vreg from 49.6 % at ss to 51.6 % at ff (bench duty by hand, 2026-12-22). The output latch
* ties ca to the complement of cb, so each output edge is pulled toward the other's, and a pull-up stronger
* than the pull-down with a first stage whose pull-up leads its pull-down puts the duty at 50.29 / 50.85 / 50.79 %
* at ss / tt / ff (bench duty, signoff sim 2026-12-22 01:19; sizes from 30 sets run by hand at the three corners;
* doc/failures.md, Regulator: The ring on vreg missed the locked duty rows)
.subckt phase_buf a b ca cb pdb vreg vdd vss
Npia ma a vreg vreg pmos_lvt nfin=6 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(6), 1)} $ first stage pull-up: 6 fins against 3 set the duty's level; 9 fins load the ring node (3 : 3 ran it 2 % faster)
Nnia ma a vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ first stage pull-down: 3 fins into the output's 28; 2 fins (with 5 : 2) put the spacing error at 2.75 ps at ss (ring bench, row 2.5)
Npib mb b vreg vreg pmos_lvt nfin=6 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(6), 1)} $ as Npia, the other side
Nnib mb b vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ as Nnia
Npoa ca ma vdd vdd pmos_lvt nfin=17 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(17), 1)} $ output pull-up: 17 fins against 11, whose ratio flattens the duty over the corners (10 : 10 spread it 1.3 points from ss to ff, 17 : 11 0.6)
Nnoa ca ma vss vss nmos_lvt nfin=11 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(11), 1)} $ output pull-down into 8 fF and the latch; 16 : 10 ran tt at 51.0 % against the nominal row's 51
Npob cb mb vdd vdd pmos_lvt nfin=17 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(17), 1)} $ as Npoa, the other side
Nnob cb mb vss vss nmos_lvt nfin=11 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(11), 1)} $ as Nnoa
Nlpa ca cb vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ latch: a quarter of the pull-up, so the drivers overturn it within an edge; 6 : 6 moved the duty under 0.1 point
Nlna ca cb lf vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ latch pull-down, through the footer
Nlpb cb ca vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ latch, the other side
Nlnb cb ca lf vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ latch pull-down, the other side, through the footer
Nlf lf pdb vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ latch footer, gate on pdb (vreg running, vss at once in pd): in pd both outputs rest high and the latch's pull-downs would fight its pull-ups; 8 fins, twice a pull-down, at vgs = vreg while running
Cw_ma ma vss {0.15f*wirex*cscale}
Cw_mb mb vss {0.15f*wirex*cscale}
Cw_ca ca vss {0.15f*wirex*cscale}
Cw_cb cb vss {0.15f*wirex*cscale}
Cw_lf lf vss {0.15f*wirex*cscale}
.ends phase_buf
