* ----------------------------------------------------------------------------
* lpf bench: cal switches: on resistance, leakage, step
* ----------------------------------------------------------------------------
* method
*   the cal switches' on resistance, their off leakage over the control window, and the step on cal's fall
* vcal is an ideal source at vdd/2 here (the bias deck runs the real one).
* On (cal = vdd): 1 uA into vctrl. It leaves through the vctrl switch and through R1 and the C1 switch, so
*   ron_vctrl_ohm = (v(vctrl) - vcal) / (1 uA - i(R1)) and ron_c1_ohm = (v(n1) - vcal) / i(R1),
*   i(R1) = (v(vctrl) - v(n1)) / (14.5 kohm x rscale).
* Off (cal = 0): vctrl held at 0.20 V and at vdd - 0.20 V; leak_na is the larger current drawn from it (the two
*   switches' leakage; the R1-C1 node sits at vctrl at DC).
* cal_step_mv: with everything settled at vcal and vctrl free, cal falls in 20 ps; the change of vctrl 5 ns later
*   (the switches' channel charge shared onto C2 and C1).
.param mm=0
.include spice/lpf.sp
vdd vdd 0 {vdd}
* the corner's rscale as a voltage, for R1's current
vrsc rsc 0 {rscale}
vcal vcal 0 {vdd/2}
vcl cal 0 dc {vdd} pwl(0 {vdd} 2n {vdd} 2.02n 0)
iin 0 vctrl dc 1u
x1 vctrl vcal cal 0 lpf
.options method=gear
.control
set num_threads=1
op
let vd = v(vdd)
let rs = v(rsc)
let ir1 = (v(vctrl) - v(x1.n1))/(14.5e3*rs)
let ron_vctrl_ohm = (v(vctrl) - v(vcal))/(1e-6 - ir1)
let ron_c1_ohm = (v(x1.n1) - v(vcal))/ir1
echo "ron_vctrl_ohm = $&ron_vctrl_ohm"
echo "ron_c1_ohm = $&ron_c1_ohm"
set vhs = $&vd
.endc
* off leakage: the same filter with vctrl held
vfl vctrlh 0 dc 0.2
vclo calo 0 0
x2 vctrlh vcal calo 0 lpf
.control
alter iin dc = 0
op
let lk_low = abs(i(vfl))
alter vfl dc = $vhs - 0.2
op
let lk_high = abs(i(vfl))
let leak_na = max(op2.lk_low, lk_high)*1e9
echo "leak_na = $&leak_na"
* the step on cal's fall (x1, vctrl free)
tran 1p 8n 0 10p
meas tran vb find v(vctrl) at=1.9n
meas tran va find v(vctrl) at=7.02n
let cal_step_mv = (va - vb)*1e3
echo "cal_step_mv = $&cal_step_mv"
let t_end = time[length(time)-1]
let run_complete = t_end gt 7.99e-9
echo "run_complete = $&run_complete"
.endc
.end
