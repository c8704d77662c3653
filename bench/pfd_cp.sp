* ----------------------------------------------------------------------------
* pfd_cp bench: charge a period against phase error, mm = 0
* ----------------------------------------------------------------------------
* method
*   pfd into cp, net charge into vctrl a period against small phase errors (dead zone, pump offset)
* bias, pfd and cp as in the loop; vctrl held at vdd/2 by a source, isel = 01, en = 1. ref every 4 ns from 2 ns,
* fb = ref + d: periods 2..6 have d = -20, -5, 0, +5, +20 ps (d > 0: fb lags, up wider). rst = 1 until 1.5 ns
* (the sequencer holds pfd_rst at start; with rst = 0 the reset loop has a mid-rail DC solution, and the operating
* point of bias, pfd and cp together fails to converge at ff). q_dK_fC is the charge into vctrl over the period,
* from 1 ns before its ref edge to 3 ns after. Figures: pump_gain_ua, the slope (q(+20) - q(-20)) / 40 ps, which is Icp as
* the loop sees it; pump_offset_ps = |q(0)| / slope, the phase error at which pfd and cp deliver no net charge
* (this pair's part of the static phase error, budget 5 ps for the whole); pump_lin_pct, the largest departure of
* q(d) from the line through q(0) with that slope, in % of the slope x 20 ps (a dead zone shows here).
* 4 ps largest step: within 2% (gain) and 0.03 ps (offset) of a 2 ps run at tt. Gear integration; abstol = 1 nA
* (the step collapses at 1 pA on this kit, doc/failures.md, Pump): 1 nA x 4 ns is 0.004 fC against 0.2-1.3 fC.
.param mm=0
.include spice/bias.sp
.include spice/pfd.sp
.include spice/cp.sp
vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd i_cp i_amp i_vco vcal vref vdd 0 bias
* vco_vi's diode on i_vco, as in the loop
Nvco i_vco i_vco vdd vdd pmos_lvt nfin=2 l=42n
vrst rst 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
vrefs refs 0 pwl(
+ 0 0 2000p 0 2020p {vdd} 4000p {vdd} 4020p 0 6000p 0 6020p {vdd} 8000p {vdd} 8020p 0 10000p 0 10020p {vdd}
+ 12000p {vdd} 12020p 0 14000p 0 14020p {vdd} 16000p {vdd} 16020p 0 18000p 0 18020p {vdd} 20000p {vdd} 20020p 0
+ 22000p 0 22020p {vdd} 24000p {vdd} 24020p 0 26000p 0 26020p {vdd} 28000p {vdd} 28020p 0)
vfbs fbs 0 pwl(
+ 0 0 2000p 0 2020p {vdd} 4000p {vdd} 4020p 0 6000p 0 6020p {vdd} 8000p {vdd} 8020p 0 9980p 0 10000p {vdd}
+ 11980p {vdd} 12000p 0 13995p 0 14015p {vdd} 15995p {vdd} 16015p 0 18000p 0 18020p {vdd} 20000p {vdd} 20020p 0
+ 22005p 0 22025p {vdd} 24005p {vdd} 24025p 0 26020p 0 26040p {vdd} 28020p {vdd} 28040p 0)
* ref and fb reach the pfd through two inverters each, as from the logic and the divider
Nr1p ref1 refs vdd vdd pmos_lvt nfin=2 l=21n
Nr1n ref1 refs 0 0 nmos_lvt nfin=2 l=21n
Nr2p ref ref1 vdd vdd pmos_lvt nfin=4 l=21n
Nr2n ref ref1 0 0 nmos_lvt nfin=4 l=21n
Nf1p fb1 fbs vdd vdd pmos_lvt nfin=2 l=21n
Nf1n fb1 fbs 0 0 nmos_lvt nfin=2 l=21n
Nf2p fb fb1 vdd vdd pmos_lvt nfin=4 l=21n
Nf2n fb fb1 0 0 nmos_lvt nfin=4 l=21n
Cr1 ref1 0 0.5f
Cf1 fb1 0 0.5f
xpfd ref fb rst up upb dn dnb upl dnl vdd 0 pfd
ven en 0 {vdd}
vs0 isel0 0 {vdd}
vs1 isel1 0 0
vvc vcs 0 {vdd/2}
vm vctrl vcs 0
xcp up upb dn dnb en isel0 isel1 i_cp i_amp vctrl vdd 0 cp
.options method=gear chgtol=1e-16 abstol=1e-9
.control
set num_threads=1
tran 1p 29.0n 0 4p
let t_end = time[length(time)-1]
let run_complete = t_end gt 28.9710e-9
echo "run_complete = $&run_complete"
meas tran q_m20 integ i(vm) from=9.0000e-09 to=1.3000e-08
meas tran q_m5 integ i(vm) from=1.3000e-08 to=1.7000e-08
meas tran q_p0 integ i(vm) from=1.7000e-08 to=2.1000e-08
meas tran q_p5 integ i(vm) from=2.1000e-08 to=2.5000e-08
meas tran q_p20 integ i(vm) from=2.5000e-08 to=2.9000e-08
let q_dm20_fC = q_m20*1e15
echo "q_dm20_fC = $&q_dm20_fC"
let q_dm5_fC = q_m5*1e15
echo "q_dm5_fC = $&q_dm5_fC"
let q_dp0_fC = q_p0*1e15
echo "q_dp0_fC = $&q_dp0_fC"
let q_dp5_fC = q_p5*1e15
echo "q_dp5_fC = $&q_dp5_fC"
let q_dp20_fC = q_p20*1e15
echo "q_dp20_fC = $&q_dp20_fC"
let slope = (q_p20 - q_m20)/40e-12
let pump_gain_ua = slope*1e6
echo "pump_gain_ua = $&pump_gain_ua"
let pump_offset_ps = abs(q_p0/slope)*1e12
echo "pump_offset_ps = $&pump_offset_ps"
let e1 = abs(q_m20 - (q_p0 - slope*20e-12))
let e2 = abs(q_m5 - (q_p0 - slope*5e-12))
let e3 = abs(q_p5 - (q_p0 + slope*5e-12))
let e4 = abs(q_p20 - (q_p0 + slope*20e-12))
let pump_lin_pct = max(max(e1, e2), max(e3, e4))/(slope*20e-12)*100
echo "pump_lin_pct = $&pump_lin_pct"
.endc
.end
