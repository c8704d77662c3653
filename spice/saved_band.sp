* ----------------------------------------------------------------------------
* saved_band: the whole clock multiplier, top parent
* ----------------------------------------------------------------------------
* saved_band: the whole clock multiplier, the top parent. It only instantiates: the leaves bias, vreg, pfd, cp, lpf and
* vco_vi, and the parents ring, divider and ripple (which instantiate their own leaves). Ports as in
* doc/interfaces.md. Nets between the blocks carry their wire load inside the block that drives them.
.subckt saved_band ref pd cal cp_en pfd_rst div_rst cnt_en cnt_clr isel0 isel1 b0 b1 b2 b3 b4 b5 p0 p1 p2 p3
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb up dn upl dnl qa qb qf q0 q1 q2 q3 cnt_clk vctrl vdd vss
* reference currents for the pump, its dummy-node amplifier and the oscillator's starving bias; vcal = vdd/2
xbias pd i_cp i_amp i_vco vcal vref vdd vss bias
* the ring's own supply: vco_vi, the ring, its tap buffers and the phase buffers' first stages run from vreg
xvreg pd vref vdd vreg vss vreg
* phase-frequency detector on ref and the divider's fb; pfd_rst holds it, upl/dnl feed the lock logic
xpfd ref fb pfd_rst up upb dn dnb upl dnl vdd vss pfd
* charge pump into vctrl; cp_en low steers both sources to the dummy node
xcp up upb dn dnb cp_en isel0 isel1 i_cp i_amp vctrl vdd vss cp
* second-order filter; cal ties vctrl and the R1-C1 node to vcal during calibration
xlpf vctrl vcal cal vss lpf
* starving bias of the ring from vctrl
xvi pd vctrl i_vco vtp vtn pdb vreg vdd vss vco_vi
* four-stage ring with its banks, phase buffers into the lanes and the two taps
xring vtp vtn pdb b0 b1 b2 b3 b4 b5 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap2 tap4 tap6 vreg vdd vss ring
* divide by N = 16 + p from tap0 to fb
xdiv tap0 p0 p1 p2 p3 div_rst fb vdd vss divider
* calibration counter in quarter cycles of tap0, tap2, tap4, tap6
xrip tap0 tap2 tap4 tap6 cnt_en cnt_clr qa qb qf q0 q1 q2 q3 cnt_clk vdd vss ripple
.ends saved_band
