saved-band osc_probe: one band of bias + vco_vi + ring over five vctrl levels, then 10 mV of vdd and of vctrl
* ----------------------------------------------------------------------------
* osc_probe: quick gain and supply probe of one band
* ----------------------------------------------------------------------------
* design deck, run by hand: tools/hand CORNER bench/osc_probe.sp code=C (the band; the quick runs used 20); then
* python3 bench/osc_post.py probe build/hand/osc_probe-CORNER
* vctrl: 0.20, vcal - w/4, vcal, vcal + w/4, vdd - 0.20 (w = vdd - 0.40) for 1 ns each from 0.5 ns, vcal from
* 5.5 ns, vdd + 10 mV from 7 ns, vctrl + 10 mV from 8.5 ns; stop 10 ns
.param mm=0

.include spice/vco_stage.sp
.include spice/cap_bank.sp
.include spice/phase_buf.sp
.include spice/tap_buf.sp
.include spice/vco_vi.sp
.include spice/ring.sp
.include spice/bias.sp
.include spice/vreg.sp
Vdd vsup 0 {vdd}
Bdd vdd vsup V = pwl(time, 0, 0, 7e-9, 0, 7.1e-9, 0.01, 1e-6, 0.01)
Vpd pd 0 0
Xb pd i_cp i_amp i_vco vcal vref vdd 0 bias
Xvreg pd vref vdd vreg 0 vreg
Vicp i_cp 0 {vdd/2}
Viamp i_amp 0 {vdd/2}
Cv vcal 0 {1p*cscale}
Xvi pd vctrl i_vco vtp vtn pdb vreg vdd 0 vco_vi
Cw_vctrl vctrl 0 {0.15f*wirex*cscale}
Xr vtp vtn pdb b0 b1 b2 b3 b4 b5 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap2 tap4 tap6 vreg vdd 0 ring
Cl0 ck0 0 {8f*cscale}
Cl1 ck1 0 {8f*cscale}
Cl2 ck2 0 {8f*cscale}
Cl3 ck3 0 {8f*cscale}
Cl4 ck4 0 {8f*cscale}
Cl5 ck5 0 {8f*cscale}
Cl6 ck6 0 {8f*cscale}
Cl7 ck7 0 {8f*cscale}
Ct0 tap0 0 {1f*cscale}
Ct2 tap2 0 {1f*cscale}
Ct4 tap4 0 {1f*cscale}
Ct6 tap6 0 {1f*cscale}
Vb0 b0 0 {vdd*(code%2)}
Vb1 b1 0 {vdd*(floor(code/2)%2)}
Vb2 b2 0 {vdd*(floor(code/4)%2)}
Vb3 b3 0 {vdd*(floor(code/8)%2)}
Vb4 b4 0 {vdd*(floor(code/16)%2)}
Vb5 b5 0 {vdd*(floor(code/32)%2)}
Bc vctrl 0 V = pwl(time, 0, 0.2, 1.5e-9, 0.2, 1.51e-9, {0.2+(vdd-0.4)/4}, 2.5e-9, {0.2+(vdd-0.4)/4}, 2.51e-9, {vdd/2},
+ 3.5e-9, {vdd/2}, 3.51e-9, {vdd-0.2-(vdd-0.4)/4}, 4.5e-9, {vdd-0.2-(vdd-0.4)/4}, 4.51e-9, {vdd-0.2}, 5.5e-9, {vdd-0.2},
+ 5.51e-9, {vdd/2}, 8.5e-9, {vdd/2}, 8.51e-9, {vdd/2+0.01}, 1e-6, {vdd/2+0.01})
.control
set num_threads=1
tran 1p 10n 0 2p
set wr_singlescale
set wr_vecnames
wrdata osc_probe_wave.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(vdd)
wrdata osc_probe_bias.txt v(xvi.x) v(xvi.d) v(vtp) v(vtn) v(vctrl) v(vreg) v(vref)
.endc
.end
