* cnt_long: the ripple counter at 5 GHz over one window ending at count 319 (DR6: 20 wraps of the ripple)
* The deck of bench/cnt.sp with one long window: cnt_clr high for 2 cycles, en high for L = 319.5 cycles
* starting a quarter cycle after a ck0 edge: 639 half cycles, formed as c = 19 rising edges of cnt_clk,
* q = 15, qh = 1 (the case where counting q3's rising edge read 312..319 as 328..335). The count is formed
* the logic's way (spice/ripple.sp): c counted in the deck from cnt_clr's fall to the read, 3 cycles after
* en falls, q and qh read from the bits, half_count = 2 (16 c + q) + qh. Printed:
*   cnt_long_h: the formed count in half cycles
*   cnt_long_err: |formed - 2 L| in half cycles (must be <= 1)
*   cnt_long_wraps: the rising edges of cnt_clk counted (19)
.param mm=0
.param fck=5e9
.param tc={1/fck} tr=15p
.param on1=4.25 off1=323.75
.include spice/cnt_gate.sp
.include spice/tff.sp
.include spice/ripple.sp
vdd vdd 0 {vdd}
vc0 ck0 0 pulse(0 {vdd} {tc-tr/2} {tr} {tr} {tc/2-tr} {tc})
vc4 ck4 0 pulse({vdd} 0 {tc-tr/2} {tr} {tr} {tc/2-tr} {tc})
vclr clr 0 pwl(0 {vdd} {3*tc} {vdd} {3*tc+10p} 0)
ven en 0 pwl(0 0 {on1*tc} 0 {on1*tc+10p} {vdd} {off1*tc} {vdd} {off1*tc+10p} 0)
Xdut ck0 ck4 en clr qh q0 q1 q2 q3 cnt_clk vdd 0 ripple
* outputs' loads: the logic's inputs and wires, about 0.5 fF each
Cqh qh 0 0.5f
Cq0 q0 0 0.5f
Cq1 q1 0 0.5f
Cq2 q2 0 0.5f
Cq3 q3 0 0.5f
Ccc cnt_clk 0 0.5f
.control
set num_threads=1
let pv = @vc0[pulse]
let vsup = pv[1]
let tp = pv[6]
let vh = vsup/2
set vh = "$&vh"
let tstop = (323.75 + 3.5) * tp
set ts = "$&tstop"
* at most 4 ps a step (50 a cycle at 5 GHz): larger steps ring (trapezoidal) on these sub-fF nodes
tran 0.2p $ts 0 4p
let n = length(time)
let cch = v(cnt_clk) gt $vh
let rise = (cch[1,n-1] - cch[0,n-2]) gt 0.5
let tt = time[1,n-1]
let tcl = 3 * tp + 20e-12
let trd = (323.75 + 3) * tp
let ww = (tt gt tcl) * (tt le trd)
let nc = floor(mean(rise * ww) * length(ww) + 0.5)
set trd = "$&trd"
meas tran vqh find v(qh) at=$trd
meas tran vq0 find v(q0) at=$trd
meas tran vq1 find v(q1) at=$trd
meas tran vq2 find v(q2) at=$trd
meas tran vq3 find v(q3) at=$trd
let qv = 8 * (vq3 gt $vh) + 4 * (vq2 gt $vh) + 2 * (vq1 gt $vh) + (vq0 gt $vh)
let hc = 2 * (16 * nc + qv) + (vqh gt $vh)
let er = abs(hc - 639)
* a run that stopped short (ngspice can stop with exit code 0) makes the error 1000
let tend = time[n-1]
if tend lt (0.999 * tstop)
  let er = 1000
end
set hs = "$&hc"
set es = "$&er"
set cs = "$&nc"
echo "cnt_long_h = $hs"
echo "cnt_long_err = $es"
echo "cnt_long_wraps = $cs"
.endc
.end
