* ----------------------------------------------------------------------------
* phase_buf: ring node to four lanes' clock inputs
* ----------------------------------------------------------------------------
* two inverters, non-inverting (ckK keeps its ring node's phase); load 4 x 2 fF (the bench's) and wire
* supplies: the first stage on vreg with the ring, the output stage (the lanes' driver) on vdd
* duty: the output stage switches at about vdd/2 while mid swings 0 .. vreg, so mid's rise reaches it later than
* its fall and the lanes' clocks run high longer; at ff vdd - vreg is largest. The output pull-down carries more
* fins than its pull-up to hold the duty near 50 % at tt, ss, ff (bench duty); on vdd alone (R3-4) the pull-up
* carried 10 fins against 8
.subckt phase_buf in out vreg vdd vss
Npi mid in vreg vreg pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ first stage: 3 fins load the ring node lightly (0.26 fF), low delay mismatch
Nni mid in vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ first stage pull-down, as the pull-up
Npo out mid vdd vdd pmos_lvt nfin=10 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(10), 1)} $ output pull-up: 10 fins against the 12 of the pull-down (duty by hand, 2026-12-21: 8 : 8, 10 : 10, 10 : 11, 12 : 13 left ff 0.6-1.4 % higher than ss)
Nno out mid vss vss nmos_lvt nfin=12 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(12), 1)} $ output pull-down: 12 fins into 8 fF; they lower the stage's threshold toward vreg/2
Cw_mid mid vss {0.15f*wirex*cscale}
Cw_out out vss {0.15f*wirex*cscale}
.ends phase_buf
