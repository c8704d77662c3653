* ----------------------------------------------------------------------------
* div: divider at the slow and fast ends, release, power
* ----------------------------------------------------------------------------
* The divider chain at N = 16, 20 and 31 at the slow and fast ends, first period after release, power at 5 GHz
* One divider, run three times by .control (alterparam, reset):
*   slow: fin = f_slow = 1.3 GHz, below the slowest oscillator rate at any corner: f(63, vctrl = 0) at ss with
*         doubled wires, about 1.33 GHz (osc-style run at ss, wirex = 2); the dynamic nodes hold longest there (DR8)
*   fast: fin = f_fast, 1.2 x the fastest oscillator rate f(1, vctrl = vdd) at the corner, chosen by vdd:
*         ff 14.5 GHz (f(1, vdd) about 11.8 GHz, ring run at ff), tt 12 GHz, ss 9 GHz (f(1, vcal) is 8.63 and
*         6.29 GHz there, bench osc; about 8% more at vctrl = vdd)
*   5g:   fin = 5 GHz, N = 20, for the power
* These are the ends of the first loop's ring (bench osc with the first vco_vi); the revised vco_vi (R3-10)
* has no measured f(63, vctrl = 0) at ss with doubled wires nor f(1, vctrl = vdd) at ff yet: kept until it has.
* Both ends are run at every corner. rst is high for nrel input cycles and falls at a falling edge of fin,
* so the first rising edge after release comes half a cycle later. The divider is released at N = n0: 16 in
* the slow run, 31 in the fast run, 20 in the 5 GHz run. In the slow and fast runs p is then changed about
* half a cycle after the first, second and third fb rising edges (before the next fin edge, so the next fb
* period is the new N): N = 16, then 20, then 31. Printed:
*   div_err_slow, div_err_fast: sum over N = 16, 20, 31 of |fin cycles counted in that fb period - N|
*     (counted: the fb period over the input period, rounded); 0 when the divider divides right
*   div_err_5g: the same for the N = 20 period of the 5 GHz run
*   div_rel_err: sum over the three runs of |fin rising edges from rst falling to the first fb rise - n0|
*     (the first period after the release is N, as every later one)
*   div_rel_edges_min, div_rel_edges_max: that number of edges, counting the first rising edge after
*     release as edge 1 (16, 31 and 20 in the three runs)
*   div_power_uw: supply power of the divider at 5 GHz, N = 20, over one fb period
*   div_cin_ff: charge drawn from the fin source on one rising edge over vdd (the tap buffer's load)
*   div_fb_delay_ps: fb's rising edge after the 50% point of the fin edge that makes it (5 GHz run)
*   div_f_slow_ghz, div_f_fast_ghz: the input frequencies used
*   run_complete: 1 when each of the three runs reached its stop time
* A failed measure leaves its sentinel (0), which makes the error figures large, never zero.
.param mm=0
.param f_slow=1.3e9 f_pwr=5.0e9
.param f_fast={vdd > 0.72 ? 14.5e9 : (vdd > 0.68 ? 12.0e9 : 9.0e9)}
.param fin=f_slow pw=0
* release after nrel input cycles at N = n0 (p = b3 b2 b1 b0; pw = 1: N = 20 throughout); p changes at
* nrel + n0 + 0.1, + 16 and + 20 more cycles (after fb edges 1, 2, 3)
.param nrel=2
.param tr=15p
.param b0=0 b1=0 b2=0 b3=0
.param n0={pw > 0.5 ? 20 : 16 + b0 + 2*b1 + 4*b2 + 8*b3}
.param t1={(nrel+n0+0.1)/fin} t2={(nrel+n0+16.1)/fin} t3={(nrel+n0+36.1)/fin}
.include spice/div23.sp
.include spice/divider.sp
* start: the supply ramps from 0 in 50 ps with rst rising with it, and the run starts from 0 V (uic):
* no operating point. With slow devices at -40 C (and the quarter-cycle gate at ff, -40 C) the operating point
* of these decks failed (NaN at every node, 'timestep too small' at the first time point); two div23 cells in
* reset that fail so converge when flattened, with KLU or with pivrel = 0.1: the simulator's Newton and
* pivoting on leakage-only nodes, not a circuit without a DC state (doc/failures.md, Counting)
vdd vdd 0 pwl(0 0 50p {vdd})
* input: ideal full-swing clock with 15 ps edges, rising edges at (k + 0.5)/fin (k = 0, 1, ...)
vin fin 0 pulse(0 {vdd} {0.5/fin} {tr} {tr} {0.5/fin-tr} {1/fin})
vrst rst 0 pwl(0 0 50p {vdd} {nrel/fin-tr} {vdd} {nrel/fin} 0)
* N = 16 + p: n0 from the start, 16 (p = 0000) from t1, 20 (p = 0100) from t2, 31 (p = 1111) from t3; the
* 5 GHz run (pw = 1) has N = 20 throughout
vp0 p0 0 pwl(0 {(1-pw)*b0*vdd} {t1} {(1-pw)*b0*vdd} {t1+5p} 0 {t3} 0 {t3+5p} {(1-pw)*vdd})
vp1 p1 0 pwl(0 {(1-pw)*b1*vdd} {t1} {(1-pw)*b1*vdd} {t1+5p} 0 {t3} 0 {t3+5p} {(1-pw)*vdd})
vp2 p2 0 pwl(0 {(pw+(1-pw)*b2)*vdd} {t1} {(pw+(1-pw)*b2)*vdd} {t1+5p} {pw*vdd} {t2} {pw*vdd} {t2+5p} {vdd})
vp3 p3 0 pwl(0 {(1-pw)*b3*vdd} {t1} {(1-pw)*b3*vdd} {t1+5p} 0 {t3} 0 {t3+5p} {(1-pw)*vdd})
Xdut fin p0 p1 p2 p3 rst fb vdd 0 divider
* fb load: a pfd input and its wire, about 0.5 fF
Cl fb 0 0.5f
* charges of these sub-fF nodes lie far below ngspice's default chgtol (1e-14 C); with the default, runs at ff
* stopped with 'timestep too small' (doc/failures.md, Counting)
.option chgtol=1e-17
.control
set num_threads=1
set relsum = 0
set runok = 1
set relmin = 100
set relmax = 0
foreach k 1 2 3
  * release at n0 = 16 (slow), 31 (fast), 20 (5 GHz)
  if $k = 1
    alterparam fin=f_slow
    alterparam pw=0
    alterparam b0=0
    alterparam b1=0
    alterparam b2=0
    alterparam b3=0
    set n0 = 16
  end
  if $k = 2
    alterparam fin=f_fast
    alterparam pw=0
    alterparam b0=1
    alterparam b1=1
    alterparam b2=1
    alterparam b3=1
    set n0 = 31
  end
  if $k = 3
    alterparam fin=f_pwr
    alterparam pw=1
    alterparam b0=0
    alterparam b1=0
    alterparam b2=0
    alterparam b3=0
    set n0 = 20
  end
  reset
  let pv = @vin[pulse]
  let tp = pv[6]
  let vsup = pv[1]
  let vh = pv[1]/2
  set vh = "$&vh"
  if $k = 3
    let tstop = (2 + $n0 + 20 + 1) * tp
  else
    let tstop = (2 + $n0 + 16 + 20 + 31 + 1) * tp
  end
  * at most 50 steps a cycle and 10 ps (the slow run at 1.3 GHz: 10 ps steps where nothing switches; with chgtol
  * 1e-17 the figures equal those of a 5 ps cap at ss, div@ss by hand, 2026-12-20)
  let tmx = tp/50
  if tmx > 10e-12
    let tmx = 10e-12
  end
  set ts = "$&tstop"
  set tm = "$&tmx"
  tran 0.2p $ts 0 $tm uic
  let tend = time[length(time)-1]
  if tend lt (0.999 * tstop)
    set runok = 0
  end
  let trel = 2 * tp
  let a1 = 0
  let a2 = 0
  let a3 = 0
  let a4 = 0
  * fb is high in reset (it rises with the supply): edges counted from the release
  set trs = "$&trel"
  meas tran a1 when v(fb)=$vh rise=1 td=$trs
  meas tran a2 when v(fb)=$vh rise=2 td=$trs
  * fin rising edges in (release, first fb rise]: the k-th is at trel + (k - 0.5) tp
  let rel = floor((a1 - trel) / tp + 0.5)
  let x = $relsum + abs(rel - $n0)
  set relsum = "$&x"
  if rel < $relmin
    set relmin = "$&rel"
  end
  if rel > $relmax
    set relmax = "$&rel"
  end
  if $k = 3
    let err = abs(floor((a2 - a1) / tp + 0.5) - 20)
    set e = "$&err"
    echo "div_err_5g = $e"
    let ia = 0
    let qin = 0
    set a1 = "$&a1"
    set a2 = "$&a2"
    meas tran ia avg i(vdd) from=$a1 to=$a2
    let pwr = -ia * vsup * 1e6
    set pwr = "$&pwr"
    echo "div_power_uw = $pwr"
    * charge drawn by fin on its 10th rising edge after release, over half a cycle
    let te0 = trel + 9.5 * tp
    let te1 = te0 + 0.5 * tp
    set te0 = "$&te0"
    set te1 = "$&te1"
    meas tran qin integ i(vin) from=$te0 to=$te1
    let cin = -qin / vsup * 1e15
    set cin = "$&cin"
    echo "div_cin_ff = $cin"
    let dly = (a1 - trel - ($n0 - 0.5) * tp - pv[3]/2) * 1e12
    set dly = "$&dly"
    echo "div_fb_delay_ps = $dly"
  else
    meas tran a3 when v(fb)=$vh rise=3 td=$trs
    meas tran a4 when v(fb)=$vh rise=4 td=$trs
    let err = abs(floor((a2 - a1) / tp + 0.5) - 16) + abs(floor((a3 - a2) / tp + 0.5) - 20) + abs(floor((a4 - a3) / tp + 0.5) - 31)
    let fg = 1e-9 / tp
    set e = "$&err"
    set fg = "$&fg"
    if $k = 1
      echo "div_err_slow = $e"
      echo "div_f_slow_ghz = $fg"
    else
      echo "div_err_fast = $e"
      echo "div_f_fast_ghz = $fg"
    end
  end
end
echo "div_rel_err = $relsum"
echo "run_complete = $runok"
echo "div_rel_edges_min = $relmin"
echo "div_rel_edges_max = $relmax"
.endc
.end
