* ----------------------------------------------------------------------------
* tap_buf: ring node to the divider's and counter's inputs
* ----------------------------------------------------------------------------
* two inverters, non-inverting; taps on r0, r2, r4, r6, the same cell as a dummy on r1, r3, r5, r7
* both stages on vreg, the ring's supply: the taps swing 0 .. vreg into the divider and the counter
.subckt tap_buf in out vreg vss
Npi mid in vreg vreg pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ first stage: 2 fins, small load on the ring node (0.17 fF)
Nni mid in vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ first stage pull-down
Npo out mid vreg vreg pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ output: 4 fins for a divider/counter input of about 1 fF plus wire
Nno out mid vss vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ output pull-down
Cw_mid mid vss {0.15f*wirex*cscale}
Cw_out out vss {0.15f*wirex*cscale}
.ends tap_buf
