* ----------------------------------------------------------------------------
* cnt: quarter-cycle counter, windows over every phase, hold
* ----------------------------------------------------------------------------
* clocks: ck0 rises at k T, ck2, ck4, ck6 a quarter cycle apart; smooth edges (tanh of a sine, no breakpoints)
* quarter edge j at j T/4 (j = 0 mod 4: ck0; 1: ck2; 2: ck4; 3: ck6)
* windows: en from (jon + fon) T/4 to (jon + len + fon) T/4; clr high 2 cycles before each
*   w1 jon 16  len 29  first ck2, last ck2   d = +1
*   w2 jon 71  len 30  first ck0, last ck2   d =  0
*   w3 jon 125 len 31  first ck4, last ck0   d = -1   (q 7 -> 8: q3 rises, cnt_clk must not)
*   w4 jon 178 len 64  first ck6, last ck4   d =  0   (wrap: c = 1)
*   w5 en edges 0.03 of a quarter before ck0 and after ck2 (inside the samplers' aperture): 46 +- 1
*   w6 jon 336 len 67  first ck2, last ck6   d = +1   (c = 1); read again 8 ns (2 reference periods) later
* count formed the logic's way (spice/ripple.sp): c = cnt_clk rising edges from clr's fall to the read
* printed:
*   cnt_n_w1 .. cnt_n_w6       formed counts, quarter cycles
*   cnt_err                    largest |formed - quarter edges in the window| (w5: edges 268..313)
*   cnt_bits_wK                100 qa + 10 qb + qf of each window
*   cnt_bits_err               windows whose qa, qb, qf or h_a differ from the quarter edges that the samplers
*                              took: first and last high a- and b-samples read from the edges of sa and sb
*                              (each moves within two quarters of its sampling edge), so the check holds
*                              wherever the samplers' aperture lies in the quarter
*   cnt_hold_err               |w6's count 8 ns after en fell - its count at the read| (hold = 1 only)
*   cnt_hold_margin_mv         least distance of a bit from vdd/2 at that late read (hold = 1 only)
*   cnt_power_uw               supply power over w6's window
*   run_complete               1 when the run reached its stop time
.param mm=0
.param fck=5e9
* hold = 1: the run goes on 8.1 ns past w6's en fall for the hold's read (row cnt_hold); hold = 0 (the rows at
* 11.5 GHz, which read no hold figure): it stops 0.1 ns after w6's read
.param hold=1
.param tc={1/fck} tq={1/(4*fck)} tr=15p tfz={417.5*tq}
* edge steepness: 10-90 % in tr at 5 GHz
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
* the clocks stop at 417.5 quarters (ck0, ck2 high, ck4, ck6 low), after the last window's read: the hold's
* 8 ns then take few steps; the gate holds ga, gb low with en low whether the clocks run or not
bc0 ck0 0 v={vdd/2*(1+tanh(sk*sin(2*pi*fck*min(time,tfz))))}
bc2 ck2 0 v={vdd/2*(1+tanh(sk*sin(2*pi*fck*(min(time,tfz)-tq))))}
bc4 ck4 0 v={vdd/2*(1-tanh(sk*sin(2*pi*fck*min(time,tfz))))}
bc6 ck6 0 v={vdd/2*(1-tanh(sk*sin(2*pi*fck*(min(time,tfz)-tq))))}
* schedule, in quarters
vclr clr 0 pwl(0 0 50p {vdd} {12.25*tq} {vdd} {12.25*tq+10p} 0
+ {58.25*tq} 0 {58.25*tq+10p} {vdd} {66.25*tq} {vdd} {66.25*tq+10p} 0
+ {114.25*tq} 0 {114.25*tq+10p} {vdd} {122.25*tq} {vdd} {122.25*tq+10p} 0
+ {169.25*tq} 0 {169.25*tq+10p} {vdd} {177.25*tq} {vdd} {177.25*tq+10p} 0
+ {255.25*tq} 0 {255.25*tq+10p} {vdd} {263.25*tq} {vdd} {263.25*tq+10p} 0
+ {326.25*tq} 0 {326.25*tq+10p} {vdd} {334.25*tq} {vdd} {334.25*tq+10p} 0)
ven en 0 pwl(0 0 {16.5*tq-5p} 0 {16.5*tq+5p} {vdd} {45.5*tq-5p} {vdd} {45.5*tq+5p} 0
+ {71.5*tq-5p} 0 {71.5*tq+5p} {vdd} {101.5*tq-5p} {vdd} {101.5*tq+5p} 0
+ {125.5*tq-5p} 0 {125.5*tq+5p} {vdd} {156.5*tq-5p} {vdd} {156.5*tq+5p} 0
+ {178.5*tq-5p} 0 {178.5*tq+5p} {vdd} {242.5*tq-5p} {vdd} {242.5*tq+5p} 0
+ {267.97*tq-5p} 0 {267.97*tq+5p} {vdd} {313.03*tq-5p} {vdd} {313.03*tq+5p} 0
+ {336.5*tq-5p} 0 {336.5*tq+5p} {vdd} {403.5*tq-5p} {vdd} {403.5*tq+5p} 0)
* the hold switch, read by .control
vhold hsw 0 {hold}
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
* fck and the supply from the sources (the deck's parameters)
let pv = @vclr[pwl]
let vs = pv[3]
let vh = vs/2
set vh = "$&vh"
let tq = pv[4] / 12.25
let hd = @vhold[dc] gt 0.5
let tstop = 403.5 * tq + 8.1e-9
if ((415.5 * tq) > tstop) | (hd = 0)
  let tstop = 415.5 * tq + 0.1e-9
end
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
* window table (quarters): clr fall, en off, read, first edge, last edge, true count
compose clrf values 12.25 66.25 122.25 177.25 263.25 334.25
compose offs values 45.5 101.5 156.5 242.5 313.03 403.5
compose jfst values 17 72 126 179 268 337
compose jlst values 45 101 156 242 313 403
* a run that stopped short (ngspice can stop with exit code 0) makes every figure 1000
let tend = time[n-1]
let done = tend ge (0.999 * tstop)
let errmax = 1000
let bitserr = 1000
if done
  let errmax = 0
  let bitserr = 0
end
let wi = 0
let nwin = 6 + hd
while wi < nwin
  * wi = 0..5: w1..w6 read 3 cycles after en fell; wi = 6: w6 read 8 ns after en fell
  if wi < 6
    let wj = wi
    let trd = (offs[wj] + 12) * tq
  else
    let wj = 5
    let trd = offs[wj] * tq + 8e-9
  end
  let tcl = clrf[wj] * tq + 20e-12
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
  meas tran vcc find v(cnt_clk) at=$trd
  let ba = vqa gt $vh
  let bb = vqb gt $vh
  let bf = vqf gt $vh
  let qv = 8 * (vq3 gt $vh) + 4 * (vq2 gt $vh) + 2 * (vq1 gt $vh) + (vq0 gt $vh)
  let ha = 2 * (16 * nc + qv) + ba
  let dd = (ba ne bb) * (2 * bf - 1)
  let nq = 2 * ha + dd
  let ntrue = jlst[wj] - jfst[wj] + 1
  let er = abs(nq - ntrue)
  * samples taken: the first high and first low a-sample (even quarter index) from sa's edges, b-sample (odd)
  * from sb's; the latest sampling edge of its kind before each edge of sa, sb
  set tcs = "$&tcl"
  meas tran tsa1 when v(xdut.xg.sa)=$vh rise=1 from=$tcs
  meas tran tsa0 when v(xdut.xg.sa)=$vh fall=1 from=$tcs
  meas tran tsb1 when v(xdut.xg.sb)=$vh rise=1 from=$tcs
  meas tran tsb0 when v(xdut.xg.sb)=$vh fall=1 from=$tcs
  let ja1 = 2 * floor(tsa1 / tq / 2)
  let ja0 = 2 * floor(tsa0 / tq / 2)
  let jb1 = 2 * floor((tsb1 / tq - 1) / 2) + 1
  let jb0 = 2 * floor((tsb0 / tq - 1) / 2) + 1
  let jf = ja1
  if jb1 < ja1
    let jf = jb1
  end
  let jl = ja0 - 2
  if (jb0 - 2) > jl
    let jl = jb0 - 2
  end
  * a-samples (even) from jf to jl
  let hax = floor(jl / 2) - floor((jf + 1) / 2) + 1
  let hbx = jl - jf + 1 - hax
  let xa = hax % 2
  let xb = hbx % 2
  let xf = jb1 lt ja1
  let bits = 100 * ba + 10 * bb + bf
  set ns = "$&nq"
  set bts = "$&bits"
  if wi < 6
    let wk = wi + 1
    set ks = "$&wk"
    echo "cnt_n_w$ks = $ns"
    echo "cnt_bits_w$ks = $bts"
    if er > errmax
      let errmax = er
    end
    if (ba ne xa) | (bb ne xb) | (bf ne xf) | (ha ne hax)
      let bitserr = bitserr + 1
    end
    let nread = nq
  else
    let her = abs(nq - nread)
    if done = 0
      let her = 1000
    end
    set es = "$&her"
    echo "cnt_hold_err = $es"
    let mv = vector(9)
    let mv[0] = abs(vqa - $vh)
    let mv[1] = abs(vqb - $vh)
    let mv[2] = abs(vqf - $vh)
    let mv[3] = abs(vq0 - $vh)
    let mv[4] = abs(vq1 - $vh)
    let mv[5] = abs(vq2 - $vh)
    let mv[6] = abs(vq3 - $vh)
    let mv[7] = abs(vcc - $vh)
    let mv[8] = abs(vcc - $vh)
    let mg = vecmin(mv) * 1000
    set ms = "$&mg"
    echo "cnt_hold_margin_mv = $ms"
  end
  let wi = wi + 1
end
set es = "$&errmax"
set bs = "$&bitserr"
echo "cnt_err = $es"
echo "cnt_bits_err = $bs"
let ta = 336.5 * tq
let tb = 403.5 * tq
set ta = "$&ta"
set tb = "$&tb"
meas tran ipw avg i(vdd) from=$ta to=$tb
let pw = -ipw * vs * 1e6
set ps = "$&pw"
echo "cnt_power_uw = $ps"
set dn = "$&done"
echo "run_complete = $dn"
.endc
.end
