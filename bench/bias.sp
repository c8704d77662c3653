* ----------------------------------------------------------------------------
* bias bench: start-up, currents, power, vcal, vref
* ----------------------------------------------------------------------------
* method
*   start-up from a 0 V supply ramp and from pd falling (twice), currents, power, vcal and its time constant
* One transient, bias with the filter (lpf) on vcal; the users on i_cp (a source at vdd/2: cp holds it at vctrl),
* i_amp and i_vco (diode PMOS, as in cp and vco_vi), each through a 0 V probe. Times:
*   0-10 ns     vdd ramps from 0 V, pd = 0, cal = 0          start-up from the ramp, counted from its start
*   100 ns      cal rises: C1 and C2, at 0 V, join vcal      vcal's settling and time constant with C1 + C2
*   200 ns      pd rises; the off currents read at 240 ns
*   250 ns      pd falls on the settled supply               start-up 1 from the zero-current state
*   330 ns      pd rises; 380 ns pd falls                    start-up 2 (a second power-down and restart)
*   460 ns      end; currents, vcal and power are read at 320 ns
* A start-up is over when i_cp, i_amp and i_vco are all within 1% of their settled values and vcal and vref within 1%
* of their own (3.5 mV, 3 mV). tau_vcal_ns is the time constant of the last part of vcal's settling after cal rises: the time the
* R1-C1 node's error takes to fall from 10 mV to 10/e mV, so it holds (R_vcal + Ron) x (C1 + C2) and the 1 pF on
* vcal inside bias (budget 5 ns, DR3). power_uw counts the bias supply and the three output currents at vdd.
* pd and cal switch in 100 ps (with 20 ps edges the step can collapse on this kit, doc/failures.md, Pump).
* After the transient, at the corner's vdd: vref over vdd = 0.665..0.735 V (.dc; its move for 10 mV of vdd about
* the corner's own, the 10 mV above 0.665 at ss), over -40..125 C (.dc temp; the drift, max - min), and its noise
* (.noise, V/rtHz) at 0.1, 1 and 10 MHz. vref is bias's raw output: vreg filters it.
* Gear integration: trapezoidal integration leaves an undamped, alternating current in the FinFETs' capacitances
* after each edge, which read 30% off in a current probe at constant node voltages (doc/failures.md, Pump).
.param mm=0
.include spice/bias.sp
.include spice/lpf.sp
vdd vdd 0 pwl(0 0 10n {vdd}) ac 1
vdl vdl 0 pwl(0 0 10n {vdd})
vpd pd 0 pwl(0 0 200n 0 200.1n {vdd} 250n {vdd} 250.1n 0 330n 0 330.1n {vdd} 380n {vdd} 380.1n 0)
vcl cal 0 pwl(0 0 100n 0 100.1n {vdd})
xb pd i_cp i_amp i_vco vcal vref vdd 0 bias
xl vctrl vcal cal 0 lpf
* the users: cp holds i_cp at vctrl (its reference loop; vdd/2 here) and i_amp with a 4-fin diode, vco_vi holds i_vco
* with a 2-fin diode (l = 42n)
vmc i_cpd i_cp 0
vma i_ampd i_amp 0
vmv i_vcod i_vco 0
buc i_cpd 0 v = v(vdl)/2
Nua i_ampd i_ampd vdl vdl pmos_lvt nfin=4 l=42n
Nuv i_vcod i_vcod vdl vdl pmos_lvt nfin=2 l=42n
.options method=gear chgtol=1e-16
.control
set num_threads=1
tran 1p 460n 0 20p
let t_end = time[length(time)-1]
let reached = t_end gt 459.9e-9
echo "run_complete = $&reached"
* settled values (320 ns)
meas tran icp find i(vmc) at=320n
meas tran iamp find i(vma) at=320n
meas tran ivco find i(vmv) at=320n
meas tran vcalf find v(vcal) at=320n
meas tran ibias find i(vdd) at=320n
meas tran iload find i(vdl) at=320n
meas tran vddf find v(vdd) at=320n
meas tran vreff find v(vref) at=320n
let i_cp_ua = icp*1e6
let i_amp_ua = iamp*1e6
let i_vco_ua = ivco*1e6
let vcal_v = vcalf
let vcal_err_mv = abs(vcalf - vddf/2)*1e3
let power_uw = (-ibias + icp + iamp + ivco)*vddf*1e6
let bias_own_uw = -ibias*vddf*1e6
echo "i_cp_ua = $&i_cp_ua"
echo "i_amp_ua = $&i_amp_ua"
echo "i_vco_ua = $&i_vco_ua"
echo "vcal_v = $&vcal_v"
echo "vcal_err_mv = $&vcal_err_mv"
echo "power_uw = $&power_uw"
echo "bias_own_uw = $&bias_own_uw"
let vref_v = vreff
echo "vref_v = $&vref_v"
* off with pd = 1 (240 ns): all current from both supplies
meas tran ioffb find i(vdd) at=240n
meas tran ioffl find i(vdl) at=240n
meas tran ioffc find i(vmc) at=240n
let i_off_na = (abs(ioffb) + abs(ioffl) + abs(ioffc))*1e9
echo "i_off_na = $&i_off_na"
* start-up windows: the last moment a current is off by more than 1% or vcal by more than 1%
let bad = (abs(i(vmc)/icp - 1) gt 0.01) + (abs(i(vma)/iamp - 1) gt 0.01) + (abs(i(vmv)/ivco - 1) gt 0.01) + (abs(v(vcal)/vcalf - 1) gt 0.01) + (abs(v(vref)/vreff - 1) gt 0.01)
let tbad = (bad gt 0)*time
meas tran tr1 max tbad from=0n to=99n
meas tran tp1 max tbad from=250n to=329n
meas tran tp2 max tbad from=380n to=459n
let t_start_ramp_ns = tr1*1e9
let t_start_pd1_ns = (tp1 - 250n)*1e9
let t_start_pd2_ns = (tp2 - 380n)*1e9
echo "t_start_ramp_ns = $&t_start_ramp_ns"
echo "t_start_pd1_ns = $&t_start_pd1_ns"
echo "t_start_pd2_ns = $&t_start_pd2_ns"
* vcal with C1 + C2 joined at 100 ns
meas tran vcal190 find v(vcal) at=190n
let errc = abs(v(xl.n1) - vcal190)
meas tran te10 when errc=10m fall=last from=100n to=190n
meas tran te37 when errc=3.679m fall=last from=100n to=190n
meas tran te1 when errc=1m fall=last from=100n to=190n
let tau_vcal_ns = (te37 - te10)*1e9
let vcal_settle_ns = (te1 - 100n)*1e9
echo "tau_vcal_ns = $&tau_vcal_ns"
echo "vcal_settle_ns = $&vcal_settle_ns"
* ---- vref at dc: the line, the drift over temperature, the noise ----
set vdds = "$&vddf"
alter vdl dc = $vdds
dc vdd 0.665 0.735 0.005
let vr = v(vref)*1e3
let vref_665_mv = vr[0]
let vref_735_mv = vr[14]
let lr = vr[8] - vr[6]
if ($vdds < 0.67)
  let lr = vr[2] - vr[0]
end
if ($vdds > 0.73)
  let lr = vr[14] - vr[12]
end
let vref_line_mv = abs(lr)
echo "vref_665_mv = $&vref_665_mv"
echo "vref_735_mv = $&vref_735_mv"
echo "vref_line_mv = $&vref_line_mv"
alter vdd dc = $vdds
dc temp -40 125 5
let vt = v(vref)*1e3
let vref_m40_mv = vt[0]
let vref_125_mv = vt[33]
let vref_drift_mv = vecmax(vt) - vecmin(vt)
echo "vref_m40_mv = $&vref_m40_mv"
echo "vref_125_mv = $&vref_125_mv"
echo "vref_drift_mv = $&vref_drift_mv"
noise v(vref) vdd dec 10 1e5 1e8
setplot previous
let vn = onoise_spectrum*1e9
let vref_noise_100k_nv = vn[0]
let vref_noise_1m_nv = vn[10]
let vref_noise_10m_nv = vn[20]
echo "vref_noise_100k_nv = $&vref_noise_100k_nv"
echo "vref_noise_1m_nv = $&vref_noise_1m_nv"
echo "vref_noise_10m_nv = $&vref_noise_10m_nv"
.endc
.end
