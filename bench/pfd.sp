* ----------------------------------------------------------------------------
* pfd: reset pulse, path match, t_ld, reset hold
* ----------------------------------------------------------------------------
* ref rises every 4 ns from 2 ns; fb with it. Period 0: rst = 1, and up and dn must stay low through both edges.
* Period 1 (rst falls at 5 ns; edges at 6 ns): d = 0: the reset pulse (width of up and of dn at vdd/2, ref and fb
* together), the path match (ref -> up against fb -> dn, at the 50% points) and t_ld (ref -> refd, fb -> fbd).
* The run stops at 7 ns, about 0.8 ns after the last of these edges (t_ld up to 155 ps). bench/pfd_dr1.sp has the
* DR1 sweep (the same circuit and sources, periods 2..16).
* run_complete is 1 when the run reached its stop time.
* One run, trapezoidal, 4 ps largest step: the timing figures are within 0.5 ps of a 1 ps run (ss: reset pulse
* 50.18 against 49.71 ps, path match 0.04 ps in both). abstol = 1 nA and chgtol = 1e-16: with the defaults the
* step collapses at the sources' breakpoints on this kit (doc/failures.md, Pump); no current is measured here.
* The deck's ideal loads and wires spread with cscale and rscale, as every ideal C and R; the pfd's own R and C
* take the same global parameters.
* The pump's inputs are stood in for by one 2-fin inverter on each of up, upb, dn and dnb, the load each sees in cp.
.param mm=0
.include spice/pfd.sp
vdd vdd 0 {vdd}
vrst rst 0 pwl(0 {vdd} 5n {vdd} 5.02n 0)
vrefs refs 0 pwl(0 0 2000p 0 2020p {vdd} 4000p {vdd} 4020p 0 6000p 0 6020p {vdd} 8000p {vdd} 8020p 0)
vfbs fbs 0 pwl(0 0 2000p 0 2020p {vdd} 4000p {vdd} 4020p 0 6000p 0 6020p {vdd} 8000p {vdd} 8020p 0)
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
tran 1p 7n 0 4p
let vh = mean(v(vdd))/2
* rst = 1 holds both low through period 0's edges
meas tran up_rst_max max v(up) from=1n to=4.9n
meas tran dn_rst_max max v(dn) from=1n to=4.9n
let rst_hold_v = max(up_rst_max, dn_rst_max)
echo "rst_hold_v = $&rst_hold_v"
* period 1: d = 0
meas tran t_ref when v(ref)=vh rise=2
meas tran t_fb when v(fb)=vh rise=2
meas tran t_upr when v(up)=vh rise=1
meas tran t_upf when v(up)=vh fall=1
meas tran t_dnr when v(dn)=vh rise=1
meas tran t_dnf when v(dn)=vh fall=1
meas tran t_refd when v(xdut.refd)=vh rise=2
meas tran t_fbd when v(xdut.fbd)=vh rise=2
let reset_up_ps = (t_upf - t_upr)*1e12
let reset_dn_ps = (t_dnf - t_dnr)*1e12
let path_match_ps = abs((t_upr - t_ref) - (t_dnr - t_fb))*1e12
let t_ref_up_ps = (t_upr - t_ref)*1e12
let t_ld_ps = (t_refd - t_ref)*1e12
let t_ld_fb_ps = (t_fbd - t_fb)*1e12
echo "reset_up_ps = $&reset_up_ps"
echo "reset_dn_ps = $&reset_dn_ps"
echo "path_match_ps = $&path_match_ps"
echo "t_ref_up_ps = $&t_ref_up_ps"
echo "t_ld_ps = $&t_ld_ps"
echo "t_ld_fb_ps = $&t_ld_fb_ps"
let t_end = time[length(time)-1]
let run_complete = t_end ge 6.999e-9
echo "run_complete = $&run_complete"
.endc
.end
