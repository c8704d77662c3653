* ----------------------------------------------------------------------------
* phase_buf: ring node to four lanes' clock inputs
* ----------------------------------------------------------------------------
* two inverters, non-inverting (ckK keeps its ring node's phase); load 4 x 2 fF (the bench's) and wire
* duty: N is 17-37 % stronger a fin than P; the output pull-up carries more fins than its pull-down so that
* the duty is 50 +- 1 % with no mismatch at tt, ss, ff (R3-4, bench duty)
.subckt phase_buf in out vdd vss
Npi mid in vdd vdd pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ first stage: 3 fins load the ring node lightly (0.26 fF), low delay mismatch
Nni mid in vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ first stage pull-down, as the pull-up
Npo out mid vdd vdd pmos_lvt nfin=10 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(10), 1)} $ output pull-up: 10 fins against the 8 of the pull-down: duty 48.8 % with 8 (bench duty, tt)
Nno out mid vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ output pull-down: 8 fins into 8 fF, about 14 ps (delay table tt); fan-out under 3 from the first stage
Cw_mid mid vss {0.15f*wirex*cscale}
Cw_out out vss {0.15f*wirex*cscale}
.ends phase_buf
