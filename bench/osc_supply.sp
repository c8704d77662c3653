saved-band osc_supply: supply and control sensitivity over the span of lock points, and power-down
* ----------------------------------------------------------------------------
* osc_supply: df/f for 10 mV of vdd and of vctrl; pd
* ----------------------------------------------------------------------------
* generated: python3 bench/osc_gen.py supply > bench/osc_supply.sp (edit the generator, not this file)
* bands 9, 23, 41 (where the targets fall at ff, tt and ss), each at vctrl = vcal - 70 mV, vcal, vcal + 70 mV
* (the span of lock points about vcal); at each point three levels: vdd; vdd + 10 mV; vdd + 10 mV with
* vctrl + 10 mV (R3-5). vdd reaches the ring through vreg (R4-1): vdd and vdd + 10 mV are read with vreg
* settled, 20 ns after each move to a point and after the vdd step. Then pd = 1 for 3 ns: the ring stops
* (vco_stage's keepers hold every node low) and vreg is pulled to vss; bench/osc_post.py counts the lanes'
* edges over the last 2 ns and reads the supply current of bias, vreg, vco_vi and ring over the last 1 ns,
* and over the ns before it to show it has settled.
Vdd vsup 0 {vdd}
Bdd vdd vsup V = pwl(time, 0.000e-9, 0, 21.200e-9, 0, 21.300e-9, 0.01, 44.100e-9, 0.01, 44.200e-9, 0, 65.400e-9, 0, 65.500e-9, 0.01,
+ 88.300e-9, 0.01, 88.400e-9, 0, 109.600e-9, 0, 109.700e-9, 0.01, 132.500e-9, 0.01, 132.600e-9, 0,
+ 153.800e-9, 0, 153.900e-9, 0.01, 176.700e-9, 0.01, 176.800e-9, 0, 198.000e-9, 0, 198.100e-9, 0.01,
+ 220.900e-9, 0.01, 221.000e-9, 0, 242.200e-9, 0, 242.300e-9, 0.01, 265.100e-9, 0.01, 265.200e-9, 0,
+ 286.400e-9, 0, 286.500e-9, 0.01, 309.300e-9, 0.01, 309.400e-9, 0, 330.600e-9, 0, 330.700e-9, 0.01,
+ 353.500e-9, 0.01, 353.600e-9, 0, 374.800e-9, 0, 374.900e-9, 0.01, 397.700e-9, 0.01, 397.800e-9, 0,
+ 1000.000e-9, 0)
Bpd pd 0 V = pwl(time, 0.000e-9, 0, 398.100e-9, 0, 398.200e-9, {vdd}, 1000.000e-9, {vdd})
.param mm=0
.include spice/vco_stage.sp
.include spice/cap_bank.sp
.include spice/phase_buf.sp
.include spice/tap_buf.sp
.include spice/vco_vi.sp
.include spice/ring.sp
.include spice/bias.sp
.include spice/vreg.sp

Xb pd i_cp i_amp i_vco vcal vref vdd 0 bias
Xvreg pd vref vdd vreg 0 vreg
Vicp i_cp 0 {vdd/2}
Viamp i_amp 0 {vdd/2}
Ccal vcal 0 {1p*cscale}
Xvi pd vctrl i_vco vtp vtn vreg 0 vco_vi
Cw_vctrl vctrl 0 {0.15f*wirex*cscale}
Xr vtp vtn b0 b1 b2 b3 b4 b5 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap2 tap4 tap6 vreg vdd 0 ring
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
Bb0 b0 0 V = {vdd}
Bb1 b1 0 V = pwl(time, 0.000e-9, 0, 132.500e-9, 0, 132.510e-9, {vdd}, 265.100e-9, {vdd}, 265.110e-9, 0, 1000.000e-9, 0)
Bb2 b2 0 V = pwl(time, 0.000e-9, 0, 132.500e-9, 0, 132.510e-9, {vdd}, 265.100e-9, {vdd}, 265.110e-9, 0, 1000.000e-9, 0)
Bb3 b3 0 V = pwl(time, 0.000e-9, {vdd}, 132.500e-9, {vdd}, 132.510e-9, 0, 265.100e-9, 0, 265.110e-9, {vdd}, 1000.000e-9, {vdd})
Bb4 b4 0 V = pwl(time, 0.000e-9, 0, 132.500e-9, 0, 132.510e-9, {vdd}, 265.100e-9, {vdd}, 265.110e-9, 0, 1000.000e-9, 0)
Bb5 b5 0 V = pwl(time, 0.000e-9, 0, 265.100e-9, 0, 265.110e-9, {vdd}, 1000.000e-9, {vdd})
Bc vctrl 0 V = pwl(time, 0.000e-9, {vdd/2-0.07}, 42.500e-9, {vdd/2-0.07}, 42.600e-9, {vdd/2-0.07+0.01}, 44.100e-9, {vdd/2-0.07+0.01},
+ 44.200e-9, {vdd/2}, 86.700e-9, {vdd/2}, 86.800e-9, {vdd/2+0.01}, 88.300e-9, {vdd/2+0.01},
+ 88.400e-9, {vdd/2+0.07}, 130.900e-9, {vdd/2+0.07}, 131.000e-9, {vdd/2+0.07+0.01},
+ 132.500e-9, {vdd/2+0.07+0.01}, 132.600e-9, {vdd/2-0.07}, 175.100e-9, {vdd/2-0.07},
+ 175.200e-9, {vdd/2-0.07+0.01}, 176.700e-9, {vdd/2-0.07+0.01}, 176.800e-9, {vdd/2}, 219.300e-9, {vdd/2},
+ 219.400e-9, {vdd/2+0.01}, 220.900e-9, {vdd/2+0.01}, 221.000e-9, {vdd/2+0.07}, 263.500e-9, {vdd/2+0.07},
+ 263.600e-9, {vdd/2+0.07+0.01}, 265.100e-9, {vdd/2+0.07+0.01}, 265.200e-9, {vdd/2-0.07},
+ 307.700e-9, {vdd/2-0.07}, 307.800e-9, {vdd/2-0.07+0.01}, 309.300e-9, {vdd/2-0.07+0.01}, 309.400e-9, {vdd/2},
+ 351.900e-9, {vdd/2}, 352.000e-9, {vdd/2+0.01}, 353.500e-9, {vdd/2+0.01}, 353.600e-9, {vdd/2+0.07},
+ 396.100e-9, {vdd/2+0.07}, 396.200e-9, {vdd/2+0.07+0.01}, 1000.000e-9, {vdd/2+0.07+0.01})

.control
set num_threads=1
* steps of 3 ps at most: 67 a period at 5 GHz; 2 ps above 0.72 V of supply (ff,
* where 3 ps stopped the run: doc/failures.md, CI budget). 4 ps aborts on this kit (Oscillator)
let vsup = @vdd[dc]
let tmax = 3e-12
if vsup > 0.72
  let tmax = 2e-12
end
set tm = "$&tmax"
tran 1p 401.100n 0 $tm
set wr_singlescale
set wr_vecnames
wrdata osc_supply_wave.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(vdd) v(pd) v(vreg) i(Vdd)
let t_end = time[length(time)-1]*1e9
echo "supply_t_end_ns = $&t_end"
.endc
.end
