* ----------------------------------------------------------------------------
* pfd_dr1: upl and dnl over fb - ref from -1 ns to +1 ns (DR1)
* ----------------------------------------------------------------------------
* ref rises every 4 ns from 2 ns; fb = ref + d, one d a period. Period 0: rst = 1; period 1: d = 0 (bench/pfd.sp
* reads this part: reset pulse, path match, t_ld). Periods 2..16:
* the DR1 sweep, d = -1000, -300, -150, -100, -50, -30, -15, 0, 15, 30, 50, 100, 150, 300, 1000 ps (d < 0: fb
* leads). upl is read 2 ns after each ref edge and dnl 2 ns after each fb
* edge: each is then the level sampled at that edge + t_ld and held (the next sample comes 3.1 ns or more after).
* Expected: |d| <= 30 ps both 0; d >= +150 ps (fb lags) upl = 1, dnl = 0; d <= -150 ps (fb leads) upl = 0,
* dnl = 1. 50..100 ps is the window's edge (t_ld less the reset pulse, about 50 ps): printed, not judged.
* wrong_readings counts the judged misses (0 required), and 100 more if the run stopped short of its end.
* One run, trapezoidal, 8 ps largest step below 0.72 V of supply (tt, ss, the hot crossings), 4 ps above it (ff
* and its cold crossing: 8 ps stopped there with 'timestep too small' at ref1, 2.1 ns). The readings are levels,
* read long after the edges: at 8 ps every one of the 30 equals that of the 4 ps run at tt, ss and both ss
* crossings and at ff's hot crossing, and bench pfd's edges (reset pulse, t_ld) move by at most 1 ps (pfd@ss at 8 ps
* against 4 ps, 2026-12-21). abstol = 1 nA and chgtol = 1e-16: with the defaults the step collapses at the
* sources' breakpoints on this kit (doc/failures.md, Pump); no current is measured here.
* The deck's ideal loads and wires spread with cscale and rscale, as every ideal C and R; the pfd's own R and C
* take the same global parameters.
* The pump's inputs are stood in for by one 2-fin inverter on each of up, upb, dn and dnb, the load each sees in cp.
.param mm=0
.include spice/pfd.sp
vdd vdd 0 {vdd}
vrst rst 0 pwl(0 {vdd} 5n {vdd} 5.02n 0)
vrefs refs 0 pwl(
+ 0 0 2000p 0 2020p {vdd} 4000p {vdd} 4020p 0 6000p 0 6020p {vdd} 8000p {vdd} 8020p 0 10000p 0 10020p {vdd}
+ 12000p {vdd} 12020p 0 14000p 0 14020p {vdd} 16000p {vdd} 16020p 0 18000p 0 18020p {vdd} 20000p {vdd} 20020p 0
+ 22000p 0 22020p {vdd} 24000p {vdd} 24020p 0 26000p 0 26020p {vdd} 28000p {vdd} 28020p 0 30000p 0 30020p {vdd}
+ 32000p {vdd} 32020p 0 34000p 0 34020p {vdd} 36000p {vdd} 36020p 0 38000p 0 38020p {vdd} 40000p {vdd} 40020p 0
+ 42000p 0 42020p {vdd} 44000p {vdd} 44020p 0 46000p 0 46020p {vdd} 48000p {vdd} 48020p 0 50000p 0 50020p {vdd}
+ 52000p {vdd} 52020p 0 54000p 0 54020p {vdd} 56000p {vdd} 56020p 0 58000p 0 58020p {vdd} 60000p {vdd} 60020p 0
+ 62000p 0 62020p {vdd} 64000p {vdd} 64020p 0 66000p 0 66020p {vdd} 68000p {vdd} 68020p 0)
vfbs fbs 0 pwl(
+ 0 0 2000p 0 2020p {vdd} 4000p {vdd} 4020p 0 6000p 0 6020p {vdd} 8000p {vdd} 8020p 0 9000p 0 9020p {vdd}
+ 11000p {vdd} 11020p 0 13700p 0 13720p {vdd} 15700p {vdd} 15720p 0 17850p 0 17870p {vdd} 19850p {vdd} 19870p 0
+ 21900p 0 21920p {vdd} 23900p {vdd} 23920p 0 25950p 0 25970p {vdd} 27950p {vdd} 27970p 0 29970p 0 29990p {vdd}
+ 31970p {vdd} 31990p 0 33985p 0 34005p {vdd} 35985p {vdd} 36005p 0 38000p 0 38020p {vdd} 40000p {vdd} 40020p 0
+ 42015p 0 42035p {vdd} 44015p {vdd} 44035p 0 46030p 0 46050p {vdd} 48030p {vdd} 48050p 0 50050p 0 50070p {vdd}
+ 52050p {vdd} 52070p 0 54100p 0 54120p {vdd} 56100p {vdd} 56120p 0 58150p 0 58170p {vdd} 60150p {vdd} 60170p 0
+ 62300p 0 62320p {vdd} 64300p {vdd} 64320p 0 67000p 0 67020p {vdd} 69000p {vdd} 69020p 0)
* ref and fb reach the pfd through two inverters each, as from the logic: real edges, not the sources' corners
Nr1p ref1 refs vdd vdd pmos_lvt nfin=2 l=21n
Nr1n ref1 refs 0 0 nmos_lvt nfin=2 l=21n
Nr2p refw ref1 vdd vdd pmos_lvt nfin=4 l=21n
Nr2n refw ref1 0 0 nmos_lvt nfin=4 l=21n
Nf1p fb1 fbs vdd vdd pmos_lvt nfin=2 l=21n
Nf1n fb1 fbs 0 0 nmos_lvt nfin=2 l=21n
Nf2p fbw fb1 vdd vdd pmos_lvt nfin=4 l=21n
Nf2n fbw fb1 0 0 nmos_lvt nfin=4 l=21n
* wires from the logic: 100 ohm each, ideal, with rscale as every ideal R
Rwr refw ref {100*rscale}
Rwf fbw fb {100*rscale}
Cr1 ref1 0 {0.5f*cscale}
Cf1 fb1 0 {0.5f*cscale}
Cr2 ref 0 {0.5f*cscale}
Cf2 fb 0 {0.5f*cscale}
xdut ref fb rst up upb dn dnb upl dnl vdd 0 pfd
* pump-input stand-ins, alike on all four outputs
Nlupp lup up vdd vdd pmos_lvt nfin=2 l=21n
Nlupn lup up 0 0 nmos_lvt nfin=2 l=21n
Nlubp lub upb vdd vdd pmos_lvt nfin=2 l=21n
Nlubn lub upb 0 0 nmos_lvt nfin=2 l=21n
Nldnp ldn dn vdd vdd pmos_lvt nfin=2 l=21n
Nldnn ldn dn 0 0 nmos_lvt nfin=2 l=21n
Nldbp ldb dnb vdd vdd pmos_lvt nfin=2 l=21n
Nldbn ldb dnb 0 0 nmos_lvt nfin=2 l=21n
Clup lup 0 {0.5f*cscale}
Club lub 0 {0.5f*cscale}
Cldn ldn 0 {0.5f*cscale}
Cldb ldb 0 {0.5f*cscale}
.options method=trap abstol=1e-9 chgtol=1e-16
.control
set num_threads=1
* largest step by the supply
let tmx = 8e-12
if @vdd[dc] > 0.72
  let tmx = 4e-12
end
set tm = "$&tmx"
tran 1p 69.5n 0 $tm
let vh = mean(v(vdd))/2
* the DR1 sweep
let wrong = 0
meas tran u_lead1000 find v(upl) at=1.2000e-08
meas tran d_lead1000 find v(dnl) at=1.1000e-08
let upl_lead1000 = u_lead1000 gt vh
let dnl_lead1000 = d_lead1000 gt vh
echo "upl_lead1000 = $&upl_lead1000"
echo "dnl_lead1000 = $&dnl_lead1000"
let wrong = wrong + upl_lead1000 + (1 - dnl_lead1000)
meas tran u_lead300 find v(upl) at=1.6000e-08
meas tran d_lead300 find v(dnl) at=1.5700e-08
let upl_lead300 = u_lead300 gt vh
let dnl_lead300 = d_lead300 gt vh
echo "upl_lead300 = $&upl_lead300"
echo "dnl_lead300 = $&dnl_lead300"
let wrong = wrong + upl_lead300 + (1 - dnl_lead300)
meas tran u_lead150 find v(upl) at=2.0000e-08
meas tran d_lead150 find v(dnl) at=1.9850e-08
let upl_lead150 = u_lead150 gt vh
let dnl_lead150 = d_lead150 gt vh
echo "upl_lead150 = $&upl_lead150"
echo "dnl_lead150 = $&dnl_lead150"
let wrong = wrong + upl_lead150 + (1 - dnl_lead150)
meas tran u_lead100 find v(upl) at=2.4000e-08
meas tran d_lead100 find v(dnl) at=2.3900e-08
let upl_lead100 = u_lead100 gt vh
let dnl_lead100 = d_lead100 gt vh
echo "upl_lead100 = $&upl_lead100"
echo "dnl_lead100 = $&dnl_lead100"
meas tran u_lead50 find v(upl) at=2.8000e-08
meas tran d_lead50 find v(dnl) at=2.7950e-08
let upl_lead50 = u_lead50 gt vh
let dnl_lead50 = d_lead50 gt vh
echo "upl_lead50 = $&upl_lead50"
echo "dnl_lead50 = $&dnl_lead50"
meas tran u_lead30 find v(upl) at=3.2000e-08
meas tran d_lead30 find v(dnl) at=3.1970e-08
let upl_lead30 = u_lead30 gt vh
let dnl_lead30 = d_lead30 gt vh
echo "upl_lead30 = $&upl_lead30"
echo "dnl_lead30 = $&dnl_lead30"
let wrong = wrong + upl_lead30 + dnl_lead30
meas tran u_lead15 find v(upl) at=3.6000e-08
meas tran d_lead15 find v(dnl) at=3.5985e-08
let upl_lead15 = u_lead15 gt vh
let dnl_lead15 = d_lead15 gt vh
echo "upl_lead15 = $&upl_lead15"
echo "dnl_lead15 = $&dnl_lead15"
let wrong = wrong + upl_lead15 + dnl_lead15
meas tran u_lag0 find v(upl) at=4.0000e-08
meas tran d_lag0 find v(dnl) at=4.0000e-08
let upl_lag0 = u_lag0 gt vh
let dnl_lag0 = d_lag0 gt vh
echo "upl_lag0 = $&upl_lag0"
echo "dnl_lag0 = $&dnl_lag0"
let wrong = wrong + upl_lag0 + dnl_lag0
meas tran u_lag15 find v(upl) at=4.4000e-08
meas tran d_lag15 find v(dnl) at=4.4015e-08
let upl_lag15 = u_lag15 gt vh
let dnl_lag15 = d_lag15 gt vh
echo "upl_lag15 = $&upl_lag15"
echo "dnl_lag15 = $&dnl_lag15"
let wrong = wrong + upl_lag15 + dnl_lag15
meas tran u_lag30 find v(upl) at=4.8000e-08
meas tran d_lag30 find v(dnl) at=4.8030e-08
let upl_lag30 = u_lag30 gt vh
let dnl_lag30 = d_lag30 gt vh
echo "upl_lag30 = $&upl_lag30"
echo "dnl_lag30 = $&dnl_lag30"
let wrong = wrong + upl_lag30 + dnl_lag30
meas tran u_lag50 find v(upl) at=5.2000e-08
meas tran d_lag50 find v(dnl) at=5.2050e-08
let upl_lag50 = u_lag50 gt vh
let dnl_lag50 = d_lag50 gt vh
echo "upl_lag50 = $&upl_lag50"
echo "dnl_lag50 = $&dnl_lag50"
meas tran u_lag100 find v(upl) at=5.6000e-08
meas tran d_lag100 find v(dnl) at=5.6100e-08
let upl_lag100 = u_lag100 gt vh
let dnl_lag100 = d_lag100 gt vh
echo "upl_lag100 = $&upl_lag100"
echo "dnl_lag100 = $&dnl_lag100"
meas tran u_lag150 find v(upl) at=6.0000e-08
meas tran d_lag150 find v(dnl) at=6.0150e-08
let upl_lag150 = u_lag150 gt vh
let dnl_lag150 = d_lag150 gt vh
echo "upl_lag150 = $&upl_lag150"
echo "dnl_lag150 = $&dnl_lag150"
let wrong = wrong + (1 - upl_lag150) + dnl_lag150
meas tran u_lag300 find v(upl) at=6.4000e-08
meas tran d_lag300 find v(dnl) at=6.4300e-08
let upl_lag300 = u_lag300 gt vh
let dnl_lag300 = d_lag300 gt vh
echo "upl_lag300 = $&upl_lag300"
echo "dnl_lag300 = $&dnl_lag300"
let wrong = wrong + (1 - upl_lag300) + dnl_lag300
meas tran u_lag1000 find v(upl) at=6.8000e-08
meas tran d_lag1000 find v(dnl) at=6.9000e-08
let upl_lag1000 = u_lag1000 gt vh
let dnl_lag1000 = d_lag1000 gt vh
echo "upl_lag1000 = $&upl_lag1000"
echo "dnl_lag1000 = $&dnl_lag1000"
let wrong = wrong + (1 - upl_lag1000) + dnl_lag1000
let t_end = time[length(time)-1]
if t_end < 69.4305e-9
  let wrong = wrong + 100
end
echo "wrong_readings = $&wrong"
.endc
.end
