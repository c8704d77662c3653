cp deck: Icp at isel 00..11, up/dn mismatch over the window, leakage with en low, amplifier offsets, power, DR5
* The pump runs from the real bias (i_cp = vdd / R_b, i_amp from the beta multiplier), as in the loop, so that
* icp_r1_v = Icp x R1 (R1 = 21 kohm x rscale) shows what DR5 asks: that it stays within 20% of its tt value.
* vctrl is forced: vctrl = 0.2 + x (vdd - 0.4), x swept 0..1 in 20 steps, the control window [0.20, vdd - 0.20].
* Static states, DC sweeps: Icp_up is the current into vctrl with up = 1, dn = 0; Icp_dn the current out of it with
* dn = 1, up = 0 (en = 1). The mismatch is |Icp_up - Icp_dn| / (the mean of the two), largest over the window and
* over the four isel settings. icpNN_ua is Icp_up at vctrl = vdd/2 for isel1 isel0 = NN. Leakage: en = 0, up and
* dn both 1 and both 0, largest |current into vctrl| over the window. Offsets: idle (en = 1, up = dn = 0), largest
* |dummy - vctrl| (A1) and |rep - vctrl| (A2) over the window (mm = 0: systematic offsets). power_uw: the pump's
* own supply at isel = 01, averaged over three locked periods at 250 MHz (up and dn both high for 45 ps each
* period, vctrl = vdd/2), which counts the switching with the DC currents (i_cp and i_amp flow from the pump's
* supply through its diodes); dummy_ripple_mv is the dummy node's swing over those periods.
* Gear integration: trapezoidal integration leaves an undamped alternating current in the FinFETs' capacitances
* that a current reading picks up (doc/failures.md, Pump).
.param mm=0
.include spice/bias.sp
.include spice/cp.sp
vdd vdd 0 {vdd}
* the corner's rscale as a voltage, for Icp x R1
vrsc rsc 0 {rscale}
vdc vddc 0 {vdd}
vpd pd 0 0
xbias pd i_cp i_amp i_vco vcal vdd 0 bias
* vco_vi's diode stands on i_vco as in the loop
Nvco i_vco i_vco vdd vdd pmos_lvt nfin=2 l=42n
* DC levels for the sweeps; in the transient, locked periods: up and dn high together for 45 ps every 4 ns
vup up 0 dc 0 pulse(0 {vdd} 1n 10p 10p 35p 4n)
vupb upb 0 dc {vdd} pulse({vdd} 0 1n 10p 10p 35p 4n)
vdn dn 0 dc 0 pulse(0 {vdd} 1n 10p 10p 35p 4n)
vdnb dnb 0 dc {vdd} pulse({vdd} 0 1n 10p 10p 35p 4n)
ven en 0 {vdd}
vs0 isel0 0 {vdd}
vs1 isel1 0 0
vx x 0 0.5
bvc vcs 0 v = 0.2 + v(x)*(v(vdd) - 0.4)
vm vctrl vcs 0
xcp up upb dn dnb en isel0 isel1 i_cp i_amp vctrl vddc 0 cp
.options method=gear
.control
set num_threads=1
op
let vd = v(vdd)
set vhs = $&vd
* plots: op1, then dc1 (up) and dc2 (dn) for isel 00, dc3-dc4 for 10, dc5-dc6 for 11, dc7-dc8 for 01,
* dc9-dc10 the leakage, dc11 the offsets, tran1 the power
* isel1 isel0 = 00
alter vs1 dc = 0
alter vs0 dc = 0
alter vup dc = $vhs
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vhs
dc vx 0 1 0.05
let iup = i(vm)
alter vup dc = 0
alter vupb dc = $vhs
alter vdn dc = $vhs
alter vdnb dc = 0
dc vx 0 1 0.05
let iup = dc1.iup
let idn = -i(vm)
let mm = abs(iup - idn)/((iup + idn)/2)
let mismatch00_pct = vecmax(mm)*100
let icp00_ua = iup[10]*1e6
echo "icp00_ua = $&icp00_ua"
echo "mismatch00_pct = $&mismatch00_pct"
set mm00 = $&mismatch00_pct
* isel1 isel0 = 10
alter vs1 dc = $vhs
alter vs0 dc = 0
alter vup dc = $vhs
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vhs
dc vx 0 1 0.05
let iup = i(vm)
alter vup dc = 0
alter vupb dc = $vhs
alter vdn dc = $vhs
alter vdnb dc = 0
dc vx 0 1 0.05
let iup = dc3.iup
let idn = -i(vm)
let mm = abs(iup - idn)/((iup + idn)/2)
let mismatch10_pct = vecmax(mm)*100
let icp10_ua = iup[10]*1e6
echo "icp10_ua = $&icp10_ua"
echo "mismatch10_pct = $&mismatch10_pct"
set mm10 = $&mismatch10_pct
* isel1 isel0 = 11
alter vs1 dc = $vhs
alter vs0 dc = $vhs
alter vup dc = $vhs
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vhs
dc vx 0 1 0.05
let iup = i(vm)
alter vup dc = 0
alter vupb dc = $vhs
alter vdn dc = $vhs
alter vdnb dc = 0
dc vx 0 1 0.05
let iup = dc5.iup
let idn = -i(vm)
let mm = abs(iup - idn)/((iup + idn)/2)
let mismatch11_pct = vecmax(mm)*100
let icp11_ua = iup[10]*1e6
echo "icp11_ua = $&icp11_ua"
echo "mismatch11_pct = $&mismatch11_pct"
set mm11 = $&mismatch11_pct
* isel1 isel0 = 01
alter vs1 dc = 0
alter vs0 dc = $vhs
alter vup dc = $vhs
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vhs
dc vx 0 1 0.05
let iup = i(vm)
alter vup dc = 0
alter vupb dc = $vhs
alter vdn dc = $vhs
alter vdnb dc = 0
dc vx 0 1 0.05
let iup = dc7.iup
let idn = -i(vm)
let mm = abs(iup - idn)/((iup + idn)/2)
let mismatch01_pct = vecmax(mm)*100
let icp01_ua = iup[10]*1e6
echo "icp01_ua = $&icp01_ua"
echo "mismatch01_pct = $&mismatch01_pct"
set mm01 = $&mismatch01_pct
let mismatch_pct = max(max($mm00, $mm01), max($mm10, $mm11))
echo "mismatch_pct = $&mismatch_pct"
* default isel = 01 (the last sweep): the window's ends and DR5
let icp_up_low_ua = iup[0]*1e6
let icp_up_high_ua = iup[20]*1e6
let icp_dn_low_ua = idn[0]*1e6
let icp_dn_high_ua = idn[20]*1e6
echo "icp_up_low_ua = $&icp_up_low_ua"
echo "icp_up_high_ua = $&icp_up_high_ua"
echo "icp_dn_low_ua = $&icp_dn_low_ua"
echo "icp_dn_high_ua = $&icp_dn_high_ua"
let icp_ua = icp01_ua
echo "icp_ua = $&icp_ua"
* DR5: Icp x R1 with R1 = 21 kohm x rscale
let rs = v(rsc)[0]
let icp_r1_v = icp01_ua*1e-6*21e3*rs
echo "icp_r1_v = $&icp_r1_v"
* ---- leakage with en low (isel = 01) ----
alter ven dc = 0
alter vup dc = $vhs
alter vupb dc = 0
alter vdn dc = $vhs
alter vdnb dc = 0
dc vx 0 1 0.05
let lk1 = vecmax(abs(i(vm)))
alter vup dc = 0
alter vupb dc = $vhs
alter vdn dc = 0
alter vdnb dc = $vhs
dc vx 0 1 0.05
let lk2 = vecmax(abs(i(vm)))
let leak_na = max(dc9.lk1, lk2)*1e9
echo "leak_na = $&leak_na"
* ---- amplifier offsets, idle (en = 1, up = dn = 0) ----
alter ven dc = $vhs
dc vx 0 1 0.05
let a1_offset_mv = vecmax(abs(v(xcp.dummy) - v(vctrl)))*1e3
let a2_offset_mv = vecmax(abs(v(xcp.rep) - v(vctrl)))*1e3
echo "a1_offset_mv = $&a1_offset_mv"
echo "a2_offset_mv = $&a2_offset_mv"
let o1 = v(xcp.dummy) - v(vctrl)
let o2 = v(xcp.rep) - v(vctrl)
print v(vctrl) o1 o2
* ---- power: four locked periods, isel = 01, vctrl = vdd/2 ----
alter vx dc = 0.5
tran 1p 17n 0 5p
meas tran ic avg i(vdc) from=5n to=17n
let power_uw = -ic*$vhs*1e6
echo "power_uw = $&power_uw"
meas tran dmy_max max v(xcp.dummy) from=5n to=17n
meas tran dmy_min min v(xcp.dummy) from=5n to=17n
let dummy_ripple_mv = (dmy_max - dmy_min)*1e3
echo "dummy_ripple_mv = $&dummy_ripple_mv"
let t_end = time[length(time)-1]
let run_complete = t_end gt 16.99e-9
echo "run_complete = $&run_complete"
.endc
* ---- power: locked periods at 250 MHz, isel = 01, vctrl = vdd/2 ----
.end
