* cnt: the ripple counter at 5 GHz: windows ending at counts 7, 8, 15 and 16, the half bit, the static hold
* The ripple (cnt_gate and four tff) counts an ideal clock: ck0 rises at every whole cycle k T (k >= 1),
* ck4 is its complement. Four windows, each: cnt_clr high for 2 cycles, en high for L cycles starting at
* phase p after a ck0 edge (p = 0.25: ck0's edge comes first; p = 0.75: ck4's edge comes first), bits read
* 3 cycles after en falls:
*   w1 L = 7.0 (p 0.25) -> 14 half cycles: q = 7,  qh = 0
*   w2 L = 8.5 (p 0.75) -> 17 half cycles: q = 8,  qh = 1   (q3 rises; cnt_clk must not)
*   w3 L = 16  (p 0.75) -> 32 half cycles: c = 1, q = 0, qh = 0   (the wrap 15 -> 0 raises cnt_clk)
*   w5 L = 7.3 (p 0.10) -> 14.6 half cycles: 14 or 15 (a window whose edges fall anywhere in the cycle)
*   w4 L = 15.5 (p 0.25) -> 31 half cycles: q = 15, qh = 1; then read again 8 ns (2 reference periods)
*      after en fell, with the clock still running (the static hold)
* The count is formed the logic's way (spice/ripple.sp): c = rising edges of cnt_clk counted in the deck
* from cnt_clr's fall to the read, q and qh read from the bits, half_count = 2 (16 c + q) + qh.
* The window's true length in half cycles is 2 L (for w1..w4 its edges lie a quarter cycle from the
* clock's edges, so the formed count must equal it).
* Printed:
*   cnt_h_w1 .. cnt_h_w5: the formed counts in half cycles
*   cnt_err: largest |formed - 2 L| over the windows, in half cycles (must be <= 1: within half a cycle)
*   cnt_half_err: windows w1..w4 whose half bit qh differs from (2 L mod 2) (the half bit working, DR7)
*   cnt_hold_err: |formed count 8 ns after en fell - 2 L| for w4, in half cycles
*   cnt_hold_margin_mv: least distance of a bit (qh, q0..q3, cnt_clk) from vdd/2 at that late read
*   cnt_power_uw: supply power while counting (w4's window, gate open)
.param mm=0
.param fck=5e9
.param tc={1/fck} tr=15p
* window schedule in cycles: cnt_clr rises at s, en rises at on and falls at off, read at off + 3
.param s2=15 s3=31 s5=55 s4=69
.param on1=4.25 off1=11.25 on2=18.75 off2=27.25 on3=34.75 off3=50.75 on5=58.1 off5=65.4 on4=72.25 off4=87.75
.include spice/cnt_gate.sp
.include spice/tff.sp
.include spice/ripple.sp
vdd vdd 0 {vdd}
vc0 ck0 0 pulse(0 {vdd} {tc-tr/2} {tr} {tr} {tc/2-tr} {tc})
vc4 ck4 0 pulse({vdd} 0 {tc-tr/2} {tr} {tr} {tc/2-tr} {tc})
vclr clr 0 pwl(0 {vdd} {3*tc} {vdd} {3*tc+10p} 0
+ {s2*tc} 0 {s2*tc+10p} {vdd} {(s2+2)*tc} {vdd} {(s2+2)*tc+10p} 0
+ {s3*tc} 0 {s3*tc+10p} {vdd} {(s3+2)*tc} {vdd} {(s3+2)*tc+10p} 0
+ {s5*tc} 0 {s5*tc+10p} {vdd} {(s5+2)*tc} {vdd} {(s5+2)*tc+10p} 0
+ {s4*tc} 0 {s4*tc+10p} {vdd} {(s4+2)*tc} {vdd} {(s4+2)*tc+10p} 0)
ven en 0 pwl(0 0 {on1*tc} 0 {on1*tc+10p} {vdd} {off1*tc} {vdd} {off1*tc+10p} 0
+ {on2*tc} 0 {on2*tc+10p} {vdd} {off2*tc} {vdd} {off2*tc+10p} 0
+ {on3*tc} 0 {on3*tc+10p} {vdd} {off3*tc} {vdd} {off3*tc+10p} 0
+ {on5*tc} 0 {on5*tc+10p} {vdd} {off5*tc} {vdd} {off5*tc+10p} 0
+ {on4*tc} 0 {on4*tc+10p} {vdd} {off4*tc} {vdd} {off4*tc+10p} 0)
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
let tstop = (87.75 * tp) + 8.2e-9
set ts = "$&tstop"
* at most 4 ps a step (50 a cycle at 5 GHz): larger steps ring (trapezoidal) on these sub-fF nodes
tran 0.2p $ts 0 4p
let n = length(time)
let cch = v(cnt_clk) gt $vh
let rise = (cch[1,n-1] - cch[0,n-2]) gt 0.5
let tt = time[1,n-1]
* window table: clr fall (cycles), en off (cycles), L (cycles)
let clrf = vector(5)
let offs = vector(5)
let lens = vector(5)
let clrf[0] = 3
let clrf[1] = 17
let clrf[2] = 33
let clrf[3] = 71
let clrf[4] = 57
let offs[0] = 11.25
let offs[1] = 27.25
let offs[2] = 50.75
let offs[3] = 87.75
let offs[4] = 65.4
let lens[0] = 7.0
let lens[1] = 8.5
let lens[2] = 16.0
let lens[3] = 15.5
let lens[4] = 7.3
* a run that stopped short (ngspice can stop with exit code 0) makes every error figure 1000
let errmax = 1000
let halferr = 1000
let tend = time[n-1]
if tend ge (0.999 * tstop)
  let errmax = 0
  let halferr = 0
end
let wi = 0
while wi < 6
  * wi = 0..3: w1..w4; wi = 4: w5; wi = 5: w4 read again 8 ns after en fell
  if wi < 5
    let wj = wi
    let trd = (offs[wj] + 3) * tp
  else
    let wj = 3
    let trd = offs[wj] * tp + 8e-9
  end
  let tcl = clrf[wj] * tp + 20e-12
  let ww = (tt gt tcl) * (tt le trd)
  let nc = floor(mean(rise * ww) * length(ww) + 0.5)
  set trd = "$&trd"
  meas tran vqh find v(qh) at=$trd
  meas tran vq0 find v(q0) at=$trd
  meas tran vq1 find v(q1) at=$trd
  meas tran vq2 find v(q2) at=$trd
  meas tran vq3 find v(q3) at=$trd
  meas tran vcc find v(cnt_clk) at=$trd
  let qv = 8 * (vq3 gt $vh) + 4 * (vq2 gt $vh) + 2 * (vq1 gt $vh) + (vq0 gt $vh)
  let hc = 2 * (16 * nc + qv) + (vqh gt $vh)
  let er = abs(hc - 2 * lens[wj])
  set hs = "$&hc"
  if wi < 5
    let wk = wi + 1
    set ks = "$&wk"
    echo "cnt_h_w$ks = $hs"
    if er > errmax
      let errmax = er
    end
    if wi < 4
      if (vqh gt $vh) ne ((2 * lens[wj]) % 2)
        let halferr = halferr + 1
      end
    end
  else
    if tend lt (0.999 * tstop)
      let er = 1000
    end
    set es = "$&er"
    echo "cnt_hold_err = $es"
    let mv = vector(6)
    let mv[0] = abs(vqh - $vh)
    let mv[1] = abs(vq0 - $vh)
    let mv[2] = abs(vq1 - $vh)
    let mv[3] = abs(vq2 - $vh)
    let mv[4] = abs(vq3 - $vh)
    let mv[5] = abs(vcc - $vh)
    let mg = vecmin(mv) * 1000
    set ms = "$&mg"
    echo "cnt_hold_margin_mv = $ms"
  end
  let wi = wi + 1
end
set es = "$&errmax"
set hs = "$&halferr"
echo "cnt_err = $es"
echo "cnt_half_err = $hs"
let ta = 72.25 * tp
let tb = 87.75 * tp
set ta = "$&ta"
set tb = "$&tb"
meas tran ipw avg i(vdd) from=$ta to=$tb
let pw = -ipw * vsup * 1e6
set ps = "$&pw"
echo "cnt_power_uw = $ps"
.endc
.end
