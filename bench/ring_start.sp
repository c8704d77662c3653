saved-band ring_start: the ring starts from its common-mode states and from its DC operating point
* ----------------------------------------------------------------------------
* ring_start: start of the ring from static states
* ----------------------------------------------------------------------------
* A ring of four inverting stages with one crossing is one loop of eight inverters, which has a static
* common-mode state: both outputs of a stage equal, alternating from stage to stage. Only the latch of each
* vco_stage opposes it (lower bound on the latch; the upper bound is that the main pair overturns it).
* Three independent copies of bias + vco_vi + ring run side by side in each transient (bias drives i_vco, R3-7):
*   a: started by .ic in common-mode state A (stages 0 and 2 high, 1 and 3 low)
*   b: started by .ic in common-mode state B (stages 0 and 2 low, 1 and 3 high)
*   d: started from the DC operating point, no .ic and no kick
* at vctrl = 0 and vdd, and band codes 0 and 63: 12 cases. Stage 0's two outputs start 10 mV apart, the seed
* that noise or mismatch gives a real ring: a perfectly symmetric simulation can rest on an unstable state, so
* without it the check would pass or fail by rounding. A case oscillates when its ck0 swings over more
* than 80% of vdd within the last 0.6 ns of a 2.5 ns run (one whole period at 1.7 GHz or faster).
* Prints start_cases, start_ok (cases that oscillate) and start_swing_min (least swing of ck0 / vdd).
.param mm=0
.param vcv=0 cb=0   $ vctrl = vcv x vdd, every bit = cb x vdd (set by the loop below)
.include spice/vco_stage.sp
.include spice/cap_bank.sp
.include spice/phase_buf.sp
.include spice/tap_buf.sp
.include spice/vco_vi.sp
.include spice/ring.sp
.include spice/bias.sp
.include spice/vreg.sp

Vdd vdd 0 {vdd}
Vc vctrl 0 {vcv*vdd}
Cw_vctrl vctrl 0 {0.15f*wirex*cscale}
Vb b 0 {cb*vdd}
Vpd pd 0 0
Vicp icp 0 {vdd/2}
Xba pd icp icp iva vcala vrefa vdd 0 bias
Xvra pd vrefa vdd vrega 0 vreg
Xbb pd icp icp ivb vcalb vrefb vdd 0 bias
Xvrb pd vrefb vdd vregb 0 vreg
Xbd pd icp icp ivd vcald vrefd vdd 0 bias
Xvrd pd vrefd vdd vregd 0 vreg
Cca vcala 0 {1p*cscale}
Ccb vcalb 0 {1p*cscale}
Ccd vcald 0 {1p*cscale}
Xvia 0 vctrl iva vtpa vtna pdba vrega vdd 0 vco_vi
Xvib 0 vctrl ivb vtpb vtnb pdbb vregb vdd 0 vco_vi
Xvid 0 vctrl ivd vtpd vtnd pdbd vregd vdd 0 vco_vi
Xra vtpa vtna pdba b b b b b b ack0 ack1 ack2 ack3 ack4 ack5 ack6 ack7 atap0 atap2 atap4 atap6 vrega vdd 0 ring
Xrb vtpb vtnb pdbb b b b b b b bck0 bck1 bck2 bck3 bck4 bck5 bck6 bck7 btap0 btap2 btap4 btap6 vregb vdd 0 ring
Xrd vtpd vtnd pdbd b b b b b b dck0 dck1 dck2 dck3 dck4 dck5 dck6 dck7 dtap0 dtap2 dtap4 dtap6 vregd vdd 0 ring
Cla0 ack0 0 {4*2f*cscale}
Cla1 ack1 0 {4*2f*cscale}
Cla2 ack2 0 {4*2f*cscale}
Cla3 ack3 0 {4*2f*cscale}
Cla4 ack4 0 {4*2f*cscale}
Cla5 ack5 0 {4*2f*cscale}
Cla6 ack6 0 {4*2f*cscale}
Cla7 ack7 0 {4*2f*cscale}
Clb0 bck0 0 {4*2f*cscale}
Clb1 bck1 0 {4*2f*cscale}
Clb2 bck2 0 {4*2f*cscale}
Clb3 bck3 0 {4*2f*cscale}
Clb4 bck4 0 {4*2f*cscale}
Clb5 bck5 0 {4*2f*cscale}
Clb6 bck6 0 {4*2f*cscale}
Clb7 bck7 0 {4*2f*cscale}
Cld0 dck0 0 {4*2f*cscale}
Cld1 dck1 0 {4*2f*cscale}
Cld2 dck2 0 {4*2f*cscale}
Cld3 dck3 0 {4*2f*cscale}
Cld4 dck4 0 {4*2f*cscale}
Cld5 dck5 0 {4*2f*cscale}
Cld6 dck6 0 {4*2f*cscale}
Cld7 dck7 0 {4*2f*cscale}
Cta0 atap0 0 {1f*cscale}
Cta2 atap2 0 {1f*cscale}
Cta4 atap4 0 {1f*cscale}
Cta6 atap6 0 {1f*cscale}
Ctb0 btap0 0 {1f*cscale}
Ctb2 btap2 0 {1f*cscale}
Ctb4 btap4 0 {1f*cscale}
Ctb6 btap6 0 {1f*cscale}
Ctd0 dtap0 0 {1f*cscale}
Ctd2 dtap2 0 {1f*cscale}
Ctd4 dtap4 0 {1f*cscale}
Ctd6 dtap6 0 {1f*cscale}

* common-mode state A on copy a (stage k's outputs: stage 0 r5 r1, stage 1 r2 r6, stage 2 r7 r3, stage 3 r4 r0)
.ic v(xra.r5)={vdd} v(xra.r1)={vdd-0.01} v(xra.r2)=0 v(xra.r6)=0 v(xra.r7)={vdd} v(xra.r3)={vdd} v(xra.r4)=0 v(xra.r0)=0
* common-mode state B on copy b
.ic v(xrb.r5)=0 v(xrb.r1)=0.01 v(xrb.r2)={vdd} v(xrb.r6)={vdd} v(xrb.r7)=0 v(xrb.r3)=0 v(xrb.r4)={vdd} v(xrb.r0)={vdd}

.control
set num_threads=1
* steps of 3 ps at most, 2 ps above 0.72 V of supply (ff), as bench osc (doc/failures.md, CI budget)
let vsup = @vdd[dc]
let tmax = 3e-12
if vsup > 0.72
  let tmax = 2e-12
end
set tm = "$&tmax"
let ncase = 0
let nok = 0
let swmin = 10
foreach v 0 1
  foreach c 0 1
    alterparam vcv = $v
    alterparam cb = $c
    reset
    tran 1p 2.5n 0 $tm
    let vd = v(vdd)[0]
    let vcx = v(vctrl)[0]
    meas tran amax max v(ack0) from=1.9n to=2.5n
    meas tran amin min v(ack0) from=1.9n to=2.5n
    meas tran bmax max v(bck0) from=1.9n to=2.5n
    meas tran bmin min v(bck0) from=1.9n to=2.5n
    meas tran dmax max v(dck0) from=1.9n to=2.5n
    meas tran dmin min v(dck0) from=1.9n to=2.5n
    let sa = (amax - amin) / vd
    let sb = (bmax - bmin) / vd
    let sd = (dmax - dmin) / vd
    let code = $c * 63
    echo "case vctrl = $&vcx V, code $&code: swing / vdd of ck0: a $&sa, b $&sb, d $&sd"
    let ncase = ncase + 3
    let nok = nok + (sa gt 0.8) + (sb gt 0.8) + (sd gt 0.8)
    let swmin = swmin - (swmin gt sa) * (swmin - sa)
    let swmin = swmin - (swmin gt sb) * (swmin - sb)
    let swmin = swmin - (swmin gt sd) * (swmin - sd)
  end
end
echo "start_cases = $&ncase"
echo "start_ok = $&nok"
echo "start_swing_min = $&swmin"
.endc
.end
