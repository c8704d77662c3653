* ----------------------------------------------------------------------------
* loop_behavioural: behavioural loop around the real filter, N = 20
* ----------------------------------------------------------------------------
* The loop of architecture.md ("Loop budget") with every block behavioural except the filter's values:
* a three-state pfd of XSPICE flip-flops with a 40 ps reset delay, an ideal 50 uA pump, an oscillator of
* Kv = 0.25 x f per volt about the locked value, and a divide-by-20 taken from the oscillator's phase.
* It starts with vctrl at its locked value and fb 100 ps behind ref, and prints spe_ps (magnitude of the
* mean of fb - ref over the last 10 periods, at the input pins of the pfd) and locked (1 when the phase
* error stays within +-20 ps over the last 32 periods, as the lock detector counts); settle_ns is the last
* reference edge with an error of 20 ps or more. Run by hand: tools/hand tt bench/loop_behavioural.sp
.param mm=0
.param nmul=20 fref=250e6 icp=50u
.param fvco={nmul*fref}          $ 5.0 GHz, the top of the range (N = 20)
.param kv={0.25*fvco}            $ Kv = 0.25 x f per volt (architecture.md, loop budget)
.param vlock={vdd/2}             $ the calibrated band locks near vcal = vdd/2
.param tph0=100p                 $ starting phase error fb - ref: fb 100 ps behind ref
.param tdiv=60p                  $ divider delay (oscillator edge to fb edge), a starting figure

* supplies and reference: ref crosses vdd/2 at k x 4 ns
vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} {1/fref-5p} 10p 10p {0.5/fref-10p} {1/fref})

* ---- pfd: two resettable flip-flops with D = 1, reset through a 40 ps delay (all delays set in ps) ----
aref [ref fb] [dref dfb] adc1
.model adc1 adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1p fall_delay=0.1p)
ahi hi pull1
.model pull1 d_pullup(load=0)
alo lo pull0
.model pull0 d_pulldown(load=0)
aup hi dref lo drst dup dupb dff1
adn hi dfb lo drst ddn ddnb dff1
.model dff1 d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
aand [dup ddn] dboth and1
.model and1 d_and(rise_delay=1p fall_delay=1p input_load=0)
adel dboth dnand buf40
.model buf40 d_buffer(rise_delay=40p fall_delay=1p input_load=0)
* rst (pfd_rst) holds both flip-flops until the falling edge of ref at 2 ns, as the sequencer releases it
vrst rst 0 pwl(0 {vdd} 1.99n {vdd} 2.01n 0)
arst [rst] [drstin] adc1
aor [dnand drstin] drst or1
.model or1 d_or(rise_delay=1p fall_delay=1p input_load=0)
abr [dup ddn] [up dn] dac1
.model dac1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p)

* ---- pump: ideal 50 uA sources, up into vctrl and dn out of it ----
bcp 0 vctrl i = {icp}*(v(up)-v(dn))/{vdd}

* ---- filter: the lpf's values, R1 + C1 from vctrl to ground, C2 shunt ----
r1 vctrl nz {21k*rscale}
c1 nz 0 {3.9p*cscale}
c2 vctrl 0 {0.16p*cscale}

* ---- oscillator and divider: excess phase th (in fb cycles) integrates (f - N fref)/N; fb rises where
* fref (t - tdiv) + th crosses an integer, with edges of about 6 ps ----
bth 0 th i = 1e-12*{kv}*(v(vctrl)-{vlock})/{nmul}
cth th 0 1p
bfb fb 0 v = {vdd/2}*(1+tanh(40*sin(2*pi*({fref}*(time-{tdiv})+v(th)))))

* fb - ref = tdiv - th/fref, so th starts at (tdiv - tph0) fref
.ic v(vctrl)={vlock} v(nz)={vlock} v(th)={(tdiv-tph0)*fref}
.option reltol=1e-4 method=trap
.control
set num_threads=1
tran 0.5p 300n 0 2p uic
let tstop = 300n
let tend = time[length(time)-1]
if tend < tstop*0.999
  echo "loop_behavioural: the run stopped short at $&tend s"
  quit 1
end
* phase error fb - ref at every reference edge from 4 ns on (the reference edge of period k is at k x 4 ns)
let nper = floor(tstop*250e6) - 1
let sum10 = 0
let worst32 = 0
let tsettle = 0
let k = 1
while k le nper
  let tlo = k/250e6 - 1.5n
  let thi = k/250e6 + 1.5n
  meas tran tfb when v(fb)={vdd/2} rise=1 from=$&tlo to=$&thi
  let err = tfb - k/250e6
  if k gt nper - 10
    let sum10 = sum10 + err
  end
  if k gt nper - 32
    if abs(err) gt worst32
      let worst32 = abs(err)
    end
  end
  if abs(err) ge 20p
    let tsettle = k/250e6
  end
  let k = k + 1
end
let spe_ps = abs(sum10/10)*1e12
let worst_ps = worst32*1e12
let settle_ns = tsettle*1e9
let locked = worst_ps lt 20
echo spe_ps = $&spe_ps
echo worst_err_last32_ps = $&worst_ps
echo settle_ns = $&settle_ns
echo locked = $&locked
.endc
.end
