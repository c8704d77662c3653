saved-band osc_supply: supply and control sensitivity over the span of lock points, and power-down
* ----------------------------------------------------------------------------
* osc_supply: df/f for 10 mV of vdd and of vctrl; pd
* ----------------------------------------------------------------------------
* generated: python3 bench/osc_gen.py supply > bench/osc_supply.sp (edit the generator, not this file)
* bands 6, 22, 44 (where the targets fall at ff, tt and ss), each at vctrl = vcal - 70 mV, vcal, vcal + 70 mV
* (the span of lock points about vcal); at each point three levels: vdd; vdd + 10 mV; vdd + 10 mV with
* vctrl + 10 mV (R3-5). Then pd = 1 for 3 ns: the ring stops (vco_stage's keepers hold every node low);
* bench/osc_post.py counts the lanes' edges over the last 2 ns and reads the supply current of bias,
* vco_vi and ring over the last 1 ns, and over the ns before it to show it has settled.
Vdd vsup 0 {vdd}
Bdd vdd vsup V = pwl(time, 0.000e-9, 0, 4.200e-9, 0, 4.300e-9, 0.01, 7.700e-9, 0.01, 7.800e-9, 0, 9.600e-9, 0, 9.700e-9, 0.01,
+ 13.100e-9, 0.01, 13.200e-9, 0, 15.000e-9, 0, 15.100e-9, 0.01, 18.500e-9, 0.01, 18.600e-9, 0, 20.400e-9, 0,
+ 20.500e-9, 0.01, 23.900e-9, 0.01, 24.000e-9, 0, 25.800e-9, 0, 25.900e-9, 0.01, 29.300e-9, 0.01, 29.400e-9, 0,
+ 31.200e-9, 0, 31.300e-9, 0.01, 34.700e-9, 0.01, 34.800e-9, 0, 36.600e-9, 0, 36.700e-9, 0.01, 40.100e-9, 0.01,
+ 40.200e-9, 0, 42.000e-9, 0, 42.100e-9, 0.01, 45.500e-9, 0.01, 45.600e-9, 0, 47.400e-9, 0, 47.500e-9, 0.01,
+ 50.900e-9, 0.01, 51.000e-9, 0, 1000.000e-9, 0)
Bpd pd 0 V = pwl(time, 0.000e-9, 0, 51.600e-9, 0, 51.700e-9, {vdd}, 1000.000e-9, {vdd})
.param mm=0
.include spice/vco_stage.sp
.include spice/cap_bank.sp
.include spice/phase_buf.sp
.include spice/tap_buf.sp
.include spice/vco_vi.sp
.include spice/ring.sp
.include spice/bias.sp

Xb pd i_cp i_amp i_vco vcal vref vdd 0 bias
Vicp i_cp 0 {vdd/2}
Viamp i_amp 0 {vdd/2}
Ccal vcal 0 {1p*cscale}
Xvi pd vctrl i_vco vtp vtn vdd 0 vco_vi
Cw_vctrl vctrl 0 {0.15f*wirex*cscale}
Xr vtp vtn b0 b1 b2 b3 b4 b5 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap2 tap4 tap6 vdd 0 ring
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
Bb0 b0 0 V = 0
Bb1 b1 0 V = pwl(time, 0.000e-9, {vdd}, 34.700e-9, {vdd}, 34.710e-9, 0, 1000.000e-9, 0)
Bb2 b2 0 V = {vdd}
Bb3 b3 0 V = pwl(time, 0.000e-9, 0, 34.700e-9, 0, 34.710e-9, {vdd}, 1000.000e-9, {vdd})
Bb4 b4 0 V = pwl(time, 0.000e-9, 0, 18.500e-9, 0, 18.510e-9, {vdd}, 34.700e-9, {vdd}, 34.710e-9, 0, 1000.000e-9, 0)
Bb5 b5 0 V = pwl(time, 0.000e-9, 0, 34.700e-9, 0, 34.710e-9, {vdd}, 1000.000e-9, {vdd})
Bc vctrl 0 V = pwl(time, 0.000e-9, {vdd/2-0.07}, 6.100e-9, {vdd/2-0.07}, 6.200e-9, {vdd/2-0.07+0.01}, 7.700e-9, {vdd/2-0.07+0.01},
+ 7.800e-9, {vdd/2}, 11.500e-9, {vdd/2}, 11.600e-9, {vdd/2+0.01}, 13.100e-9, {vdd/2+0.01},
+ 13.200e-9, {vdd/2+0.07}, 16.900e-9, {vdd/2+0.07}, 17.000e-9, {vdd/2+0.07+0.01}, 18.500e-9, {vdd/2+0.07+0.01},
+ 18.600e-9, {vdd/2-0.07}, 22.300e-9, {vdd/2-0.07}, 22.400e-9, {vdd/2-0.07+0.01}, 23.900e-9, {vdd/2-0.07+0.01},
+ 24.000e-9, {vdd/2}, 27.700e-9, {vdd/2}, 27.800e-9, {vdd/2+0.01}, 29.300e-9, {vdd/2+0.01},
+ 29.400e-9, {vdd/2+0.07}, 33.100e-9, {vdd/2+0.07}, 33.200e-9, {vdd/2+0.07+0.01}, 34.700e-9, {vdd/2+0.07+0.01},
+ 34.800e-9, {vdd/2-0.07}, 38.500e-9, {vdd/2-0.07}, 38.600e-9, {vdd/2-0.07+0.01}, 40.100e-9, {vdd/2-0.07+0.01},
+ 40.200e-9, {vdd/2}, 43.900e-9, {vdd/2}, 44.000e-9, {vdd/2+0.01}, 45.500e-9, {vdd/2+0.01},
+ 45.600e-9, {vdd/2+0.07}, 49.300e-9, {vdd/2+0.07}, 49.400e-9, {vdd/2+0.07+0.01},
+ 1000.000e-9, {vdd/2+0.07+0.01})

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
tran 1p 54.600n 0 $tm
set wr_singlescale
set wr_vecnames
wrdata osc_supply_wave.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(vdd) v(pd) i(Vdd)
let t_end = time[length(time)-1]*1e9
echo "supply_t_end_ns = $&t_end"
.endc
.end
