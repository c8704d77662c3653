* phase_buf: two-inverter chain from a ring node to four lanes' 2 fF clock inputs (8 fF, the bench's load).
* Non-inverting, so ckK keeps its ring node's phase.
.subckt phase_buf in out vdd vss
Npi mid in vdd vdd pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ first stage: 3 fins load the ring node lightly (0.26 fF) and keep the delay mismatch low
Nni mid in vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ first stage pull-down, as the pull-up (N and P alike in ASAP7 LVT)
Npo out mid vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ output: 8 fins into 8 fF, about 14 ps (delay table tt, 1 fin into 1 fF); fan-out under 3 from the first stage
Nno out mid vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ output pull-down
Cw_mid mid vss {0.15f*wirex*cscale}
Cw_out out vss {0.15f*wirex*cscale}
.ends phase_buf
