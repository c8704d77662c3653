* ----------------------------------------------------------------------------
* cp bench: currents, matching, flatness, leakage, servo offset, power
* ----------------------------------------------------------------------------
* method
*   pump from the real bias, as in the loop; vctrl forced, vctrl = 0.2 + x (vdd - 0.4), x = 0, 1/6 .. 1
*   one transient per isel setting, vctrl stepped every 30 ns; in each step, after 20 ns idle (the servo settles):
*     20-22 ns  up and dn on        net = mean current into vctrl, 21-22 ns = Iup - Idn at the servo's vbn
*     24-25.5   up alone            Iup = mean current into vctrl, 24.8-25.5 ns
*   Idn = Iup - net, Icp = (Iup + Idn) / 2; dn alone would rail the dummy node and move vbn, so it is not read
* figures
*   icpNN_ua        Icp at vdd/2, isel1 isel0 = NN; icp_ua = icp01_ua
*   mismatch_pct    largest |Iup - Idn| / Icp over the window and the four settings
*   icp_flat_pct    (max - min) / (max + min) of Icp over the window at isel 01: Icp within +- this (R3-10)
*   icp_r1_v        Icp x R1 at isel 01, vdd/2 (R1 = 13.8 kohm x rscale)
*   leak_na         largest |current into vctrl| with en low over the window, up and dn both high and both low
*   servo_offset_mv largest |dummy - vctrl| idle over the window (mm = 0: systematic)
*   ref_offset_mv   largest |i_cp - vctrl| over the window: the reference loop's amplifier
*   power_uw        pump supply at isel 01 over locked periods at 250 MHz (45 ps of up and dn a period)
* Gear integration: trapezoidal ringing reads in current probes (doc/failures.md, Pump).
.param mm=0
.include spice/bias.sp
.include spice/cp.sp
vdd vdd 0 {vdd}
vrsc rsc 0 {rscale}
* the corner's cscale, printed with the figures
vcsc csc 0 {cscale}
vdc vddc 0 {vdd}
vpd pd 0 0
xbias pd i_cp i_amp i_vco vcal vdd 0 bias
* vco_vi's diode on i_vco, as in the loop
Nvco i_vco i_vco vdd vdd pmos_lvt nfin=2 l=42n
* switch patterns, a 30 ns step
vp1 p1 0 dc 0 pulse(0 {vdd} 20n 20p 20p 2n 30n)
vp2 p2 0 dc 0 pulse(0 {vdd} 24n 20p 20p 1.5n 30n)
bup up 0 v = v(p1) + v(p2)
bupb upb 0 v = v(vdd) - v(p1) - v(p2)
bdn dn 0 v = v(p1)
bdnb dnb 0 v = v(vdd) - v(p1)
ven en 0 {vdd}
vs0 isel0 0 {vdd}
vs1 isel1 0 0
* x: 0, 1/6 .. 1 in seven steps of 1 ns ramps: small steps, which the servo and the reference loop settle within
* the 20 ns idle (steps of 0.13 V left Icp up to 3% off: doc/failures.md)
vx x 0 dc 0.5 pwl(0 0 30n 0 31n 0.16667 60n 0.16667 61n 0.33333 90n 0.33333 91n 0.5 120n 0.5 121n 0.66667
+ 150n 0.66667 151n 0.83333 180n 0.83333 181n 1)
bvc vcs 0 v = 0.2 + v(x)*(v(vdd) - 0.4)
vm vctrl vcs 0
xcp up upb dn dnb en isel0 isel1 i_cp i_amp vctrl vddc 0 cp
.options method=gear chgtol=1e-16
.control
set num_threads=1
op
let vd = v(vdd)
set vhs = $&vd
let rs = v(rsc)
set rsv = $&rs
let cs = v(csc)
echo "cscale_run = $&cs"
echo "rscale_run = $&rs"
set okrun = 1
set worstmm = 0
* ---- currents: isel 01, 00, 10, 11 ----
foreach sel 01 00 10 11
  if $sel = 01
    alter vs1 dc = 0
    alter vs0 dc = $vhs
  end
  if $sel = 00
    alter vs1 dc = 0
    alter vs0 dc = 0
  end
  if $sel = 10
    alter vs1 dc = $vhs
    alter vs0 dc = 0
  end
  if $sel = 11
    alter vs1 dc = $vhs
    alter vs0 dc = $vhs
  end
  set np = 7
  let tstop = $np*30e-9
  set ts = $&tstop
  * steps of 100 ps at most through the idle (the currents are read as 0.7-1 ns means; 50 ps against 100 ps:
  * doc/ci-budget.md)
  tran 1p $ts 0 100p
  let tend = time[length(time)-1]
  let ok1 = $okrun*(tend gt ($ts - 0.1e-9))
  set okrun = $&ok1
  let icpv = vector($np)
  let netv = vector($np)
  let k = 0
  while k < $np
    let t1 = k*30e-9 + 21e-9
    let t2 = k*30e-9 + 22e-9
    let t3 = k*30e-9 + 24.8e-9
    let t4 = k*30e-9 + 25.5e-9
    meas tran qn avg i(vm) from=$&t1 to=$&t2
    meas tran qu avg i(vm) from=$&t3 to=$&t4
    let netv[k] = qn
    let icpv[k] = qu - qn/2
    let k = k + 1
  end
  let mmv = abs(netv)/icpv*100
  let mmax = vecmax(mmv)
  let wm = max($worstmm, mmax)
  set worstmm = $&wm
  let icpmid = icpv[3]*1e6
  echo "icp{$sel}_ua = $&icpmid"
  echo "mismatch{$sel}_pct = $&mmax"
  if $sel = 01
    let flat = (vecmax(icpv) - vecmin(icpv))/(vecmax(icpv) + vecmin(icpv))*100
    echo "icp_flat_pct = $&flat"
    let icp_lo = icpv[0]*1e6
    let icp_hi = icpv[6]*1e6
    echo "icp_low_ua = $&icp_lo"
    echo "icp_high_ua = $&icp_hi"
    let icp_ua = icpmid
    echo "icp_ua = $&icp_ua"
    let icp_r1_v = icpmid*1e-6*13.8e3*$rsv
    echo "icp_r1_v = $&icp_r1_v"
    print icpv netv
  end
end
echo "mismatch_pct = $worstmm"
* ---- leakage with en low (isel 01), DC ----
alter vs1 dc = 0
alter vs0 dc = $vhs
alter ven dc = 0
alter vp1 dc = $vhs
alter vp2 dc = 0
dc vx 0 1 0.05
let lk1 = vecmax(abs(i(vm)))
set lk1s = $&lk1
alter vp1 dc = 0
dc vx 0 1 0.05
let lk2 = vecmax(abs(i(vm)))
let leak_na = max($lk1s, lk2)*1e9
echo "leak_na = $&leak_na"
* ---- servo offset, idle (en = 1, up = dn = 0), DC ----
alter ven dc = $vhs
dc vx 0 1 0.05
let servo_offset_mv = vecmax(abs(v(xcp.dummy) - v(vctrl)))*1e3
let ref_offset_mv = vecmax(abs(v(i_cp) - v(vctrl)))*1e3
echo "ref_offset_mv = $&ref_offset_mv"
let so = (v(xcp.dummy) - v(vctrl))*1e3
let sr = (v(i_cp) - v(vctrl))*1e3
print v(vctrl) so sr v(xcp.vbn) v(xcp.vbp)
echo "servo_offset_mv = $&servo_offset_mv"
* ---- power: locked periods at 250 MHz, isel 01, vctrl = vdd/2 ----
alter @vx[pwl] = [ 0 0.5 1n 0.5 ]
alter @vp1[pulse] = [ 0 $vhs 1n 10p 10p 35p 4n ]
alter @vp2[pulse] = [ 0 0 1n 10p 10p 35p 4n ]
tran 1p 17n 0 5p
meas tran ic avg i(vdc) from=5n to=17n
let power_uw = -ic*$vhs*1e6
echo "power_uw = $&power_uw"
meas tran dmy_max max v(xcp.dummy) from=5n to=17n
meas tran dmy_min min v(xcp.dummy) from=5n to=17n
let dummy_ripple_mv = (dmy_max - dmy_min)*1e3
echo "dummy_ripple_mv = $&dummy_ripple_mv"
let tend = time[length(time)-1]
let ok2 = $okrun*(tend gt 16.99e-9)
echo "run_complete = $&ok2"
.endc
.end
