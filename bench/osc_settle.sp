saved-band osc_settle: the oscillator's frequency after a bank code step, as the search steps it
* ----------------------------------------------------------------------------
* osc_settle: f in reference-period windows after code steps
* ----------------------------------------------------------------------------
* bias + vreg + vco_vi + ring at vctrl = vcal (held: the filter's part is the pump's); code 32 from the operating
* point, stepped to 16 at 40 ns and to 24 at 60 ns, as the search steps b4 and b3 (R3-8). The first 40 ns let vreg
* settle from the operating point under the running ring: with steps at 4 and 24 ns, f rose 0.7% over the windows
* at ss while vreg climbed 11 mV from its op (settle_err 26.5 MHz, signoff sim osc_settle, 2026-12-21 19:43; the
* search's first window opens 400 ns after enable, R4-10). bench/osc_post.py
* (settle) measures f over 4 ns windows (one reference period each) from 4 ns after each step, the
* calibration's apply period, to 20 ns, and prints the greatest departure of a window from the last
* one, which stands for the settled frequency; settle_tail_mhz, the change over the last two windows, says
* how far from settled that last window still is.
.param mm=0
.include spice/vco_stage.sp
.include spice/cap_bank.sp
.include spice/phase_buf.sp
.include spice/tap_buf.sp
.include spice/vco_vi.sp
.include spice/ring.sp
.include spice/bias.sp
.include spice/vreg.sp

Vdd vdd 0 {vdd}
Vpd pd 0 0
Xb pd i_cp i_amp i_vco vcal vref vdd 0 bias
Xvreg pd vref vdd vreg 0 vreg
Vicp i_cp 0 {vdd/2}
Viamp i_amp 0 {vdd/2}
Ccal vcal 0 {1p*cscale}
Vc vctrl 0 {vdd/2}
Xvi pd vctrl i_vco vtp vtn pdb vreg vdd 0 vco_vi
Cw_vctrl vctrl 0 {0.15f*wirex*cscale}
Xr vtp vtn pdb b0 b1 b2 b3 b4 b5 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap2 tap4 tap6 vreg vdd 0 ring
Cl0 ck0 0 {4*2f*cscale}
Cl1 ck1 0 {4*2f*cscale}
Cl2 ck2 0 {4*2f*cscale}
Cl3 ck3 0 {4*2f*cscale}
Cl4 ck4 0 {4*2f*cscale}
Cl5 ck5 0 {4*2f*cscale}
Cl6 ck6 0 {4*2f*cscale}
Cl7 ck7 0 {4*2f*cscale}
Ct0 tap0 0 {1f*cscale}
Ct2 tap2 0 {1f*cscale}
Ct4 tap4 0 {1f*cscale}
Ct6 tap6 0 {1f*cscale}

* code: 32 (b5), then 16 (b4) at 40 ns, then 24 (b4 b3) at 60 ns
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Bb3 b3 0 V = pwl(time, 0, 0, 60e-9, 0, 60.01e-9, {vdd}, 1e-6, {vdd})
Bb4 b4 0 V = pwl(time, 0, 0, 40e-9, 0, 40.01e-9, {vdd}, 1e-6, {vdd})
Bb5 b5 0 V = pwl(time, 0, {vdd}, 40e-9, {vdd}, 40.01e-9, 0, 1e-6, 0)

.control
set num_threads=1
* steps of 3 ps at most, 2 ps above 0.72 V of supply (ff), as bench osc (doc/failures.md, CI budget)
let vsup = @vdd[dc]
let tmax = 3e-12
if vsup > 0.72
  let tmax = 2e-12
end
set tm = "$&tmax"
tran 1p 80n 0 $tm
set wr_singlescale
set wr_vecnames
wrdata osc_settle_wave.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(vreg)
let t_end = time[length(time)-1]*1e9
echo "settle_t_end_ns = $&t_end"
.endc
.end
