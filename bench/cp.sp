* ----------------------------------------------------------------------------
* cp bench: currents, matching, flatness, leakage, servo offset, power
* ----------------------------------------------------------------------------
* method
*   pump from the real bias, as in the loop; vctrl forced, vctrl = 0.2 + x (vdd - 0.4), x = 0, 1/6 .. 1
*   one short transient per isel setting and vctrl point, each from its operating point (the servo and the reference
*   loop settled, as in lock; a 12 pF dummy node follows a vctrl step of 50 mV in tens of ns, so the points are not
*   stepped in one run: doc/failures.md, Pump):
*     1-3 ns      up and dn on        net = mean current into vctrl, 2-3 ns = Iup - Idn at the servo's vbn
*     3.5-5 ns    up alone            Iup = mean current into vctrl, 4.3-5 ns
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
xbias pd i_cp i_amp i_vco vcal vref vdd 0 bias
* vco_vi's diode on i_vco, as in the loop
Nvco i_vco i_vco vdd vdd pmos_lvt nfin=2 l=42n
* switch patterns of one point's transient
vp1 p1 0 dc 0 pulse(0 {vdd} 1n 20p 20p 2n 10n)
vp2 p2 0 dc 0 pulse(0 {vdd} 3.5n 20p 20p 1.5n 10n)
bup up 0 v = v(p1) + v(p2)
bupb upb 0 v = v(vdd) - v(p1) - v(p2)
bdn dn 0 v = v(p1)
bdnb dnb 0 v = v(vdd) - v(p1)
ven en 0 {vdd}
vs0 isel0 0 {vdd}
vs1 isel1 0 0
* x: 0, 1/6 .. 1, set point by point
vx x 0 dc 0.5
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
  * one point a transient, each from its operating point; the figures kept in variables (each tran is a new plot)
  set mmax = 0
  set icpmax = 0
  set icpmin = 1
  foreach k 0 1 2 3 4 5 6
    let xk = $k/6
    set xs = $&xk
    alter vx dc = $xs
    * steps of 20 ps at most (the currents are read as 0.7-1 ns means)
    tran 1p 5n 0 20p
    let tend = time[length(time)-1]
    let ok1 = $okrun*(tend gt 4.99e-9)
    set okrun = $&ok1
    meas tran qn avg i(vm) from=2n to=3n
    meas tran qu avg i(vm) from=4.3n to=5n
    let icpk = qu - qn/2
    let mmk = abs(qn)/icpk*100
    let m1 = max($mmax, mmk)
    set mmax = $&m1
    let m2 = max($icpmax, icpk)
    set icpmax = $&m2
    let m3 = min($icpmin, icpk)
    set icpmin = $&m3
    let icpk_ua = icpk*1e6
    let netk_ua = qn*1e6
    echo "point isel $sel x $xs icp_ua $&icpk_ua net_ua $&netk_ua"
    if $k = 0
      set icplo = $&icpk_ua
    end
    if $k = 3
      set icpmid = $&icpk_ua
    end
    if $k = 6
      set icphi = $&icpk_ua
    end
  end
  let wm = max($worstmm, $mmax)
  set worstmm = $&wm
  echo "icp{$sel}_ua = $icpmid"
  echo "mismatch{$sel}_pct = $mmax"
  if $sel = 01
    let flat = ($icpmax - $icpmin)/($icpmax + $icpmin)*100
    echo "icp_flat_pct = $&flat"
    echo "icp_low_ua = $icplo"
    echo "icp_high_ua = $icphi"
    echo "icp_ua = $icpmid"
    let icp_r1_v = $icpmid*1e-6*13.8e3*$rsv
    echo "icp_r1_v = $&icp_r1_v"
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
alter vx dc = 0.5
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
