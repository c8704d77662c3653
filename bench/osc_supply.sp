saved-band osc_supply: supply and control sensitivity over the span of lock points, and power-down
* ----------------------------------------------------------------------------
* osc_supply: df/f for 10 mV of vdd and of vctrl; pd
* ----------------------------------------------------------------------------
* generated: python3 bench/osc_gen.py supply > bench/osc_supply.sp (edit the generator, not this file)
* bands 9, 23, 41 (where the targets fall at ff, tt and ss), each at vctrl = vcal - 70 mV, vcal, vcal + 70 mV
* (the span of lock points about vcal); at each point three levels: vdd; vdd + 10 mV; vdd + 10 mV with
* vctrl + 10 mV (R3-5). vdd reaches the ring through vreg (R4-1): vdd and vdd + 10 mV are read with vreg
* settled, 15 ns after each move to a point and after the vdd step. Then pd = 1 for 3 ns: the ring stops
* (vco_stage's keepers hold every node at vreg) and vreg is pulled to vss; bench/osc_post.py counts the lanes'
* edges over the last 2 ns and reads the supply current of bias, vreg, vco_vi and ring over the last 1 ns,
* and over the ns before it to show it has settled.
Vdd vsup 0 {vdd}
Bdd vdd vsup V = pwl(time, 0.000e-9, 0, 21.200e-9, 0, 21.300e-9, 0.01, 39.100e-9, 0.01, 39.200e-9, 0, 55.400e-9, 0, 55.500e-9, 0.01,
+ 73.300e-9, 0.01, 73.400e-9, 0, 89.600e-9, 0, 89.700e-9, 0.01, 107.500e-9, 0.01, 107.600e-9, 0, 123.800e-9, 0,
+ 123.900e-9, 0.01, 141.700e-9, 0.01, 141.800e-9, 0, 158.000e-9, 0, 158.100e-9, 0.01, 175.900e-9, 0.01,
+ 176.000e-9, 0, 192.200e-9, 0, 192.300e-9, 0.01, 210.100e-9, 0.01, 210.200e-9, 0, 226.400e-9, 0,
+ 226.500e-9, 0.01, 244.300e-9, 0.01, 244.400e-9, 0, 260.600e-9, 0, 260.700e-9, 0.01, 278.500e-9, 0.01,
+ 278.600e-9, 0, 294.800e-9, 0, 294.900e-9, 0.01, 312.700e-9, 0.01, 312.800e-9, 0, 1000.000e-9, 0)
Bpd pd 0 V = pwl(time, 0.000e-9, 0, 313.100e-9, 0, 313.200e-9, {vdd}, 1000.000e-9, {vdd})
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
Bb0 b0 0 V = {vdd}
Bb1 b1 0 V = pwl(time, 0.000e-9, 0, 107.500e-9, 0, 107.510e-9, {vdd}, 210.100e-9, {vdd}, 210.110e-9, 0, 1000.000e-9, 0)
Bb2 b2 0 V = pwl(time, 0.000e-9, 0, 107.500e-9, 0, 107.510e-9, {vdd}, 210.100e-9, {vdd}, 210.110e-9, 0, 1000.000e-9, 0)
Bb3 b3 0 V = pwl(time, 0.000e-9, {vdd}, 107.500e-9, {vdd}, 107.510e-9, 0, 210.100e-9, 0, 210.110e-9, {vdd}, 1000.000e-9, {vdd})
Bb4 b4 0 V = pwl(time, 0.000e-9, 0, 107.500e-9, 0, 107.510e-9, {vdd}, 210.100e-9, {vdd}, 210.110e-9, 0, 1000.000e-9, 0)
Bb5 b5 0 V = pwl(time, 0.000e-9, 0, 210.100e-9, 0, 210.110e-9, {vdd}, 1000.000e-9, {vdd})
Bc vctrl 0 V = pwl(time, 0.000e-9, {vdd/2-0.07}, 37.500e-9, {vdd/2-0.07}, 37.600e-9, {vdd/2-0.07+0.01}, 39.100e-9, {vdd/2-0.07+0.01},
+ 39.200e-9, {vdd/2}, 71.700e-9, {vdd/2}, 71.800e-9, {vdd/2+0.01}, 73.300e-9, {vdd/2+0.01},
+ 73.400e-9, {vdd/2+0.07}, 105.900e-9, {vdd/2+0.07}, 106.000e-9, {vdd/2+0.07+0.01},
+ 107.500e-9, {vdd/2+0.07+0.01}, 107.600e-9, {vdd/2-0.07}, 140.100e-9, {vdd/2-0.07},
+ 140.200e-9, {vdd/2-0.07+0.01}, 141.700e-9, {vdd/2-0.07+0.01}, 141.800e-9, {vdd/2}, 174.300e-9, {vdd/2},
+ 174.400e-9, {vdd/2+0.01}, 175.900e-9, {vdd/2+0.01}, 176.000e-9, {vdd/2+0.07}, 208.500e-9, {vdd/2+0.07},
+ 208.600e-9, {vdd/2+0.07+0.01}, 210.100e-9, {vdd/2+0.07+0.01}, 210.200e-9, {vdd/2-0.07},
+ 242.700e-9, {vdd/2-0.07}, 242.800e-9, {vdd/2-0.07+0.01}, 244.300e-9, {vdd/2-0.07+0.01}, 244.400e-9, {vdd/2},
+ 276.900e-9, {vdd/2}, 277.000e-9, {vdd/2+0.01}, 278.500e-9, {vdd/2+0.01}, 278.600e-9, {vdd/2+0.07},
+ 311.100e-9, {vdd/2+0.07}, 311.200e-9, {vdd/2+0.07+0.01}, 1000.000e-9, {vdd/2+0.07+0.01})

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
tran 1p 316.100n 0 $tm
set wr_singlescale
set wr_vecnames
wrdata osc_supply_wave.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(vdd) v(pd) v(vreg) i(Vdd)
let t_end = time[length(time)-1]*1e9
echo "supply_t_end_ns = $&t_end"
.endc
.end
