* ----------------------------------------------------------------------------
* cnt_long: one window of 1279 quarter cycles (k = 16, N = 20)
* ----------------------------------------------------------------------------
* clocks as bench/cnt.sp: ck0 rises at k T, ck2, ck4, ck6 a quarter cycle apart, smooth edges
* window: en from 16.5 T/4 to 1295.5 T/4: quarter edges 17..1295, first ck2, last ck6
*   b-edges 640, a-edges 639: c = 19, q = 15, qa = 1, qb = 0, qf = 1, d = +1 (the case where counting
*   q3's rising edge read 312..319 cycles as 328..335, DR6)
* count formed the logic's way (spice/ripple.sp), read 3 cycles after en falls
* printed:
*   cnt_long_n       formed count, quarter cycles
*   cnt_long_err     |formed - 1279|
*   cnt_long_wraps   cnt_clk rising edges counted (19)
*   run_complete     1 when the run reached its stop time
.param mm=0
.param fck=5e9
.param tq={1/(4*fck)} tr=15p
.param sk={2.2/(2*3.14159265*5e9*tr)}
.include spice/cnt_gate.sp
.include spice/tff.sp
.include spice/ripple.sp
* start: the supply ramps from 0 in 50 ps with clr rising with it, and the run starts from 0 V (uic):
* no operating point. With slow devices at -40 C (and the quarter-cycle gate at ff, -40 C) the operating point
* of these decks failed (NaN at every node, 'timestep too small' at the first time point); two div23 cells in
* reset that fail so converge when flattened, with KLU or with pivrel = 0.1: the simulator's Newton and
* pivoting on leakage-only nodes, not a circuit without a DC state (doc/failures.md, Counting)
vdd vdd 0 pwl(0 0 50p {vdd})
bc0 ck0 0 v={vdd/2*(1+tanh(sk*sin(2*pi*fck*time)))}
bc2 ck2 0 v={vdd/2*(1+tanh(sk*sin(2*pi*fck*(time-tq))))}
bc4 ck4 0 v={vdd/2*(1-tanh(sk*sin(2*pi*fck*time)))}
bc6 ck6 0 v={vdd/2*(1-tanh(sk*sin(2*pi*fck*(time-tq))))}
vclr clr 0 pwl(0 0 50p {vdd} {12.25*tq} {vdd} {12.25*tq+10p} 0)
ven en 0 pwl(0 0 {16.5*tq-5p} 0 {16.5*tq+5p} {vdd} {1295.5*tq-5p} {vdd} {1295.5*tq+5p} 0)
Xdut ck0 ck2 ck4 ck6 en clr qa qb qf q0 q1 q2 q3 cnt_clk vdd 0 ripple
* outputs' loads: the logic's inputs and wires, about 0.5 fF each
Cqa qa 0 0.5f
Cqb qb 0 0.5f
Cqf qf 0 0.5f
Cq0 q0 0 0.5f
Cq1 q1 0 0.5f
Cq2 q2 0 0.5f
Cq3 q3 0 0.5f
Ccc cnt_clk 0 0.5f
* charges of these sub-fF nodes lie far below ngspice's default chgtol (1e-14 C); with it the run at ff stopped
* with 'timestep too small' (doc/failures.md, Counting)
.option chgtol=1e-17
.control
set num_threads=1
let pv = @vclr[pwl]
let vs = pv[3]
let vh = vs/2
set vh = "$&vh"
let tq = pv[4] / 12.25
let tstop = 1308 * tq
set ts = "$&tstop"
* at most 50 steps a cycle and 4 ps: larger steps ring (trapezoidal) on these sub-fF nodes
let tmx = tq * 4 / 50
if tmx > 4e-12
  let tmx = 4e-12
end
set tm = "$&tmx"
tran 0.2p $ts 0 $tm uic
let n = length(time)
let cch = v(cnt_clk) gt $vh
let rise = (cch[1,n-1] - cch[0,n-2]) gt 0.5
let tt = time[1,n-1]
let tcl = 12.25 * tq + 20e-12
let trd = 1307.5 * tq
let ww = (tt gt tcl) * (tt le trd)
let nc = floor(mean(rise * ww) * length(ww) + 0.5)
set trd = "$&trd"
meas tran vqa find v(qa) at=$trd
meas tran vqb find v(qb) at=$trd
meas tran vqf find v(qf) at=$trd
meas tran vq0 find v(q0) at=$trd
meas tran vq1 find v(q1) at=$trd
meas tran vq2 find v(q2) at=$trd
meas tran vq3 find v(q3) at=$trd
let ba = vqa gt $vh
let bb = vqb gt $vh
let bf = vqf gt $vh
let qv = 8 * (vq3 gt $vh) + 4 * (vq2 gt $vh) + 2 * (vq1 gt $vh) + (vq0 gt $vh)
let ha = 2 * (16 * nc + qv) + ba
let dd = (ba ne bb) * (2 * bf - 1)
let nq = 2 * ha + dd
let er = abs(nq - 1279)
* a run that stopped short (ngspice can stop with exit code 0) makes the error 1000
let tend = time[n-1]
let done = tend ge (0.999 * tstop)
if done = 0
  let er = 1000
end
set ns = "$&nq"
set es = "$&er"
set cs = "$&nc"
set dn = "$&done"
echo "cnt_long_n = $ns"
echo "cnt_long_err = $es"
echo "cnt_long_wraps = $cs"
echo "run_complete = $dn"
.endc
.end
