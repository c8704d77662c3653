* ----------------------------------------------------------------------------
* bias_lpf bench: vctrl against vcal at each trial window (DR3)
* ----------------------------------------------------------------------------
* method
*   bias and filter from a 0 V supply ramp with cal = 1 from reset; |vctrl - vcal| at each trial
* window's start, and the R1-C1 node's error there too.
* Schedule (ns), reference period 4 ns, k = 16:
*   0-20      vdd ramps from 0 V; cal follows the supply (the logic holds cal = 1 in reset)
*   20        reset release at the ramp's end
*   20-84     16 periods for bias, ring and vcal to settle (the sequencer waits 100 since vreg's filter, R4-10:
*             this schedule, the first cut's, is the stricter)
*   84-88     start
*   then per bit from b5 down: 1 period apply, 16 periods counting (the trial window), 1 period decide (72 ns):
*   b5 88-92 apply, 92-156 count, 156-160 decide; b4 window 164-228; b3 236-300; b2 308-372; b1 380-444;
*   b0 452-516; 520-528 load and finish (111 periods from 84 ns)
* Window starts: 92, 164, 236, 308, 380, 452 ns. Two runs: (a) pd = 0 from the start, the bias powered with the
* supply; (b) pd = 1 (following the supply) until the reset release at 20 ns (falling in 100 ps), the latest the sequencer
* lets the bias start. dv_bK_mv is the larger |vctrl - vcal| of the two runs at bit K's window start, dn1_bK_mv the R1-C1
* node's |v(n1) - vcal| (C1 sets what vctrl does once cal falls); dr3_max_mv the largest of all (budget 2 mV).
* t_settle_ns: from the reset release to the last moment either error exceeds 2 mV, the later of the two runs (the
* first window opens 72 ns after the release).
* Gear integration (no trapezoidal ringing); abstol = 1 nA and a 100 ps pd edge: with 1 pA, or with a 20 ps edge,
* the step collapses on pd's edge on this kit (doc/failures.md, Pump); this deck reads voltages only.
.param mm=0
.include spice/bias.sp
.include spice/lpf.sp
vdd vdd 0 pwl(0 0 20n {vdd})
vpd pd 0 pwl(0 0 20n 0)
xb pd i_cp i_amp i_vco vcal vref vdd 0 bias
xl vctrl vcal vdd 0 lpf
* the users on the bias outputs: cp holds i_cp at vctrl (vdd/2 here), diodes on i_amp and i_vco
buc i_cp 0 v = v(vdd)/2
Nua i_amp i_amp vdd vdd pmos_lvt nfin=4 l=42n
Nuv i_vco i_vco vdd vdd pmos_lvt nfin=2 l=42n
.options method=gear abstol=1e-9 chgtol=1e-16
.control
set num_threads=1
tran 1p 460n 0 50p
let t_end = time[length(time)-1]
let done_a = t_end gt 459.9e-9
let err = abs(v(vctrl) - v(vcal))*1e3
let errn = abs(v(xl.n1) - v(vcal))*1e3
meas tran a5 find err at=92n
meas tran a4 find err at=164n
meas tran a3 find err at=236n
meas tran a2 find err at=308n
meas tran a1 find err at=380n
meas tran a0 find err at=452n
meas tran an5 find errn at=92n
meas tran an0 find errn at=452n
let tba = ((errn gt 2) + (err gt 2))*time
meas tran tsa max tba from=0 to=460n
let vd = v(vdd)[length(time)-1]
set vhs = $&vd
alter @vpd[pwl] = [ 0 0 20n $vhs 20.01n $vhs 20.11n 0 ]
tran 1p 460n 0 50p
let t_end = time[length(time)-1]
let done_b = t_end gt 459.9e-9
let err = abs(v(vctrl) - v(vcal))*1e3
let errn = abs(v(xl.n1) - v(vcal))*1e3
meas tran b5 find err at=92n
meas tran b4 find err at=164n
meas tran b3 find err at=236n
meas tran b2 find err at=308n
meas tran b1 find err at=380n
meas tran b0 find err at=452n
meas tran bn5 find errn at=92n
meas tran bn0 find errn at=452n
let tbb = ((errn gt 2) + (err gt 2))*time
meas tran tsb max tbb from=0 to=460n
let t_settle_ns = (max(tran1.tsa, tsb) - 20n)*1e9
echo "t_settle_ns = $&t_settle_ns"
let run_complete = tran1.done_a*done_b
echo "run_complete = $&run_complete"
let dv_b5_mv = max(tran1.a5, b5)
let dv_b4_mv = max(tran1.a4, b4)
let dv_b3_mv = max(tran1.a3, b3)
let dv_b2_mv = max(tran1.a2, b2)
let dv_b1_mv = max(tran1.a1, b1)
let dv_b0_mv = max(tran1.a0, b0)
let dn1_b5_mv = max(tran1.an5, bn5)
let dn1_b0_mv = max(tran1.an0, bn0)
echo "dv_b5_mv = $&dv_b5_mv"
echo "dv_b4_mv = $&dv_b4_mv"
echo "dv_b3_mv = $&dv_b3_mv"
echo "dv_b2_mv = $&dv_b2_mv"
echo "dv_b1_mv = $&dv_b1_mv"
echo "dv_b0_mv = $&dv_b0_mv"
echo "dn1_b5_mv = $&dn1_b5_mv"
echo "dn1_b0_mv = $&dn1_b0_mv"
let dr3_max_mv = max(max(max(dv_b5_mv, dv_b4_mv), max(dv_b3_mv, dv_b2_mv)), max(max(dv_b1_mv, dv_b0_mv), max(dn1_b5_mv, dn1_b0_mv)))
echo "dr3_max_mv = $&dr3_max_mv"
.endc
.end
