* ----------------------------------------------------------------------------
* duty: duty of ck0..ck7 into the lanes near 5 GHz
* ----------------------------------------------------------------------------
* ring with vco_vi, the real bias block and vreg, vctrl tied to vcal (as in calibration), no mismatch (mm = 0)
* band code near 5 GHz at vcal, chosen by the corner's supply: tt 15, ss 5, ff 35 (the ring on vreg, bench osc's
* tables, signoff sim, 2026-12-21 20:26, 20:47, 20:59: 4.98, 5.05, 4.99 GHz)
* loads: four lanes' 2 fF inputs on each ckK; the users' diodes on i_cp and i_amp (as bench/bias.sp)
* ring starts from its DC operating point; 2 ns to settle, then 10 whole cycles of each phase
* printed:
*   duty_f_ghz                  frequency of ck0 over the 10 cycles
*   duty_pct_ck0 .. duty_pct_ck7  high time over period, at vdd/2, 10 cycles
*   duty_min_pct, duty_max_pct  least and largest over the eight phases
*   run_complete                1 when the run reached its stop time
.param mm=0
.param code={vdd > 0.72 ? 35 : (vdd > 0.68 ? 15 : 5)}
.param c0={code - 2*floor(code/2)} c1={floor(code/2) - 2*floor(code/4)} c2={floor(code/4) - 2*floor(code/8)}
.param c3={floor(code/8) - 2*floor(code/16)} c4={floor(code/16) - 2*floor(code/32)} c5={floor(code/32)}
.include spice/bias.sp
.include spice/vreg.sp
.include spice/vco_vi.sp
.include spice/vco_stage.sp
.include spice/cap_bank.sp
.include spice/phase_buf.sp
.include spice/tap_buf.sp
.include spice/ring.sp
vdd vdd 0 {vdd}
vb0 b0 0 {c0*vdd}
vb1 b1 0 {c1*vdd}
vb2 b2 0 {c2*vdd}
vb3 b3 0 {c3*vdd}
vb4 b4 0 {c4*vdd}
vb5 b5 0 {c5*vdd}
xb 0 i_cp i_amp i_vco vcal vref vdd 0 bias
xvreg 0 vref vdd vreg 0 vreg
* the users' diodes: cp holds i_cp with 8 fins and i_amp with 4 (l = 42n)
Nuc i_cp i_cp vdd vdd pmos_lvt nfin=8 l=42n
Nua i_amp i_amp vdd vdd pmos_lvt nfin=4 l=42n
xvi 0 vcal i_vco vtp vtn pdb vreg vdd 0 vco_vi
xr vtp vtn pdb b0 b1 b2 b3 b4 b5 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap2 tap4 tap6 vreg vdd 0 ring
* four lanes' 2 fF clock inputs on each phase
Cl0 ck0 0 {4*2f*cscale}
Cl1 ck1 0 {4*2f*cscale}
Cl2 ck2 0 {4*2f*cscale}
Cl3 ck3 0 {4*2f*cscale}
Cl4 ck4 0 {4*2f*cscale}
Cl5 ck5 0 {4*2f*cscale}
Cl6 ck6 0 {4*2f*cscale}
Cl7 ck7 0 {4*2f*cscale}
.control
set num_threads=1
op
let vs = v(vdd)
let vh = vs / 2
set vh = "$&vh"
set t0 = 2e-9
set ts = 5e-9
* 1 ps a step at most: 200 a cycle at 5 GHz, for edges read to 0.1 % of a period
tran 0.1p $ts 0 1p
let tstop = 5e-9
let tend = time[length(time)-1]
let done = tend ge (0.999 * tstop)
let dmin = 1000
let dmax = 1000
if done
  let dmin = 100
  let dmax = 0
end
foreach ph 0 1 2 3 4 5 6 7
  meas tran ra when v(ck$ph)=$vh rise=1 from=$t0
  meas tran rb when v(ck$ph)=$vh rise=11 from=$t0
  let hi = 0
  let k = 1
  while k le 10
    set ks = "$&k"
    meas tran rk when v(ck$ph)=$vh rise=$ks from=$t0
    set rs = "$&rk"
    meas tran fk when v(ck$ph)=$vh fall=1 from=$rs
    let hi = hi + fk - rk
    let k = k + 1
  end
  let dty = 100 * hi / (rb - ra)
  set ds = "$&dty"
  echo "duty_pct_ck$ph = $ds"
  if done
    if dty < dmin
      let dmin = dty
    end
    if dty > dmax
      let dmax = dty
    end
  end
  if $ph = 0
    let fg = 10 / (rb - ra) / 1e9
    set fs = "$&fg"
    echo "duty_f_ghz = $fs"
  end
end
set s1 = "$&dmin"
set s2 = "$&dmax"
set dn = "$&done"
echo "duty_min_pct = $s1"
echo "duty_max_pct = $s2"
echo "run_complete = $dn"
.endc
.end
