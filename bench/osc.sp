saved-band osc: 64 bands over the control window, bias + vco_vi + ring in one transient
* ----------------------------------------------------------------------------
* osc: band table of the oscillator, written by bench/osc_gen.py
* ----------------------------------------------------------------------------
* generated: python3 bench/osc_gen.py > bench/osc.sp (edit the generator, not this file)
* levels: codes 0 and 63 at vcal; codes 1..62 at 0.20, vcal, vdd - 0.20; codes 1, 9, .., 57 also at
* 0.20 + w/4 and vdd - 0.20 - w/4 (w = vdd - 0.40, the control window), the codes swept at each vctrl (vcal,
* vdd - 0.20, vdd - 0.20 - w/4, 0.20 + w/4, 0.20); each level lasts its settling
* (50 to 500 ps after a code step by the highest bit it switches, 750 ps after a vctrl step) plus 1.1 osc_sp
* periods of its slowest case (ss, doubled wires, vctrl = 0.20)
* bias: spice/bias.sp drives i_vco (R3-7); its i_cp and i_amp sink into vdd/2
* loads: four lanes' 2 fF inputs on each ckK; 1 fF divider or counter input on each tap
* output: osc_wave.txt in the run folder; bench/osc_post.py prints the figures
.param mm=0
* windows: 1.1 osc_sp periods of the slowest case at ss with doubled wires (osc_sp by the corner's supply)
.param osc_sp={vdd > 0.72 ? 0.55 : (vdd > 0.68 ? 0.72 : 1.0)}
.include spice/vco_stage.sp
.include spice/cap_bank.sp
.include spice/phase_buf.sp
.include spice/tap_buf.sp
.include spice/vco_vi.sp
.include spice/ring.sp
.include spice/bias.sp
.include spice/vreg.sp

Vdd vdd 0 {vdd}
Vsp sp 0 {osc_sp}
Vpd pd 0 0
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

* band code and control voltage
Bb0 b0 0 V = pwl(time, 0.0000e-9, 0, {(3.0500+0.2750*osc_sp)*1e-9}, 0, {(3.0600+0.2750*osc_sp)*1e-9}, {vdd},
+ {(3.1000+0.5596*osc_sp)*1e-9}, {vdd}, {(3.1100+0.5596*osc_sp)*1e-9}, 0, {(3.2000+0.8538*osc_sp)*1e-9}, 0,
+ {(3.2100+0.8538*osc_sp)*1e-9}, {vdd}, {(3.2500+1.1576*osc_sp)*1e-9}, {vdd}, {(3.2600+1.1576*osc_sp)*1e-9}, 0,
+ {(3.4500+1.4710*osc_sp)*1e-9}, 0, {(3.4600+1.4710*osc_sp)*1e-9}, {vdd}, {(3.5000+1.7940*osc_sp)*1e-9}, {vdd},
+ {(3.5100+1.7940*osc_sp)*1e-9}, 0, {(3.6000+2.1267*osc_sp)*1e-9}, 0, {(3.6100+2.1267*osc_sp)*1e-9}, {vdd},
+ {(3.6500+2.4689*osc_sp)*1e-9}, {vdd}, {(3.6600+2.4689*osc_sp)*1e-9}, 0, {(3.9500+2.8207*osc_sp)*1e-9}, 0,
+ {(3.9600+2.8207*osc_sp)*1e-9}, {vdd}, {(4.0000+3.1821*osc_sp)*1e-9}, {vdd}, {(4.0100+3.1821*osc_sp)*1e-9}, 0,
+ {(4.1000+3.5532*osc_sp)*1e-9}, 0, {(4.1100+3.5532*osc_sp)*1e-9}, {vdd}, {(4.1500+3.9338*osc_sp)*1e-9}, {vdd},
+ {(4.1600+3.9338*osc_sp)*1e-9}, 0, {(4.3500+4.3240*osc_sp)*1e-9}, 0, {(4.3600+4.3240*osc_sp)*1e-9}, {vdd},
+ {(4.4000+4.7239*osc_sp)*1e-9}, {vdd}, {(4.4100+4.7239*osc_sp)*1e-9}, 0, {(4.5000+5.1333*osc_sp)*1e-9}, 0,
+ {(4.5100+5.1333*osc_sp)*1e-9}, {vdd}, {(4.5500+5.5524*osc_sp)*1e-9}, {vdd}, {(4.5600+5.5524*osc_sp)*1e-9}, 0,
+ {(5.0500+5.9810*osc_sp)*1e-9}, 0, {(5.0600+5.9810*osc_sp)*1e-9}, {vdd}, {(5.1000+6.4193*osc_sp)*1e-9}, {vdd},
+ {(5.1100+6.4193*osc_sp)*1e-9}, 0, {(5.2000+6.8671*osc_sp)*1e-9}, 0, {(5.2100+6.8671*osc_sp)*1e-9}, {vdd},
+ {(5.2500+7.3246*osc_sp)*1e-9}, {vdd}, {(5.2600+7.3246*osc_sp)*1e-9}, 0, {(5.4500+7.7917*osc_sp)*1e-9}, 0,
+ {(5.4600+7.7917*osc_sp)*1e-9}, {vdd}, {(5.5000+8.2683*osc_sp)*1e-9}, {vdd}, {(5.5100+8.2683*osc_sp)*1e-9}, 0,
+ {(5.6000+8.7546*osc_sp)*1e-9}, 0, {(5.6100+8.7546*osc_sp)*1e-9}, {vdd}, {(5.6500+9.2505*osc_sp)*1e-9}, {vdd},
+ {(5.6600+9.2505*osc_sp)*1e-9}, 0, {(5.9500+9.7560*osc_sp)*1e-9}, 0, {(5.9600+9.7560*osc_sp)*1e-9}, {vdd},
+ {(6.0000+10.2710*osc_sp)*1e-9}, {vdd}, {(6.0100+10.2710*osc_sp)*1e-9}, 0, {(6.1000+10.7957*osc_sp)*1e-9}, 0,
+ {(6.1100+10.7957*osc_sp)*1e-9}, {vdd}, {(6.1500+11.3300*osc_sp)*1e-9}, {vdd},
+ {(6.1600+11.3300*osc_sp)*1e-9}, 0, {(6.3500+11.8739*osc_sp)*1e-9}, 0, {(6.3600+11.8739*osc_sp)*1e-9}, {vdd},
+ {(6.4000+12.4274*osc_sp)*1e-9}, {vdd}, {(6.4100+12.4274*osc_sp)*1e-9}, 0, {(6.5000+12.9905*osc_sp)*1e-9}, 0,
+ {(6.5100+12.9905*osc_sp)*1e-9}, {vdd}, {(6.5500+13.5632*osc_sp)*1e-9}, {vdd},
+ {(6.5600+13.5632*osc_sp)*1e-9}, 0, {(7.0500+14.1455*osc_sp)*1e-9}, 0, {(7.0600+14.1455*osc_sp)*1e-9}, {vdd},
+ {(7.1000+14.7374*osc_sp)*1e-9}, {vdd}, {(7.1100+14.7374*osc_sp)*1e-9}, 0, {(7.2000+15.3389*osc_sp)*1e-9}, 0,
+ {(7.2100+15.3389*osc_sp)*1e-9}, {vdd}, {(7.2500+15.9500*osc_sp)*1e-9}, {vdd},
+ {(7.2600+15.9500*osc_sp)*1e-9}, 0, {(7.4500+16.5707*osc_sp)*1e-9}, 0, {(7.4600+16.5707*osc_sp)*1e-9}, {vdd},
+ {(7.5000+17.2010*osc_sp)*1e-9}, {vdd}, {(7.5100+17.2010*osc_sp)*1e-9}, 0, {(7.6000+17.8410*osc_sp)*1e-9}, 0,
+ {(7.6100+17.8410*osc_sp)*1e-9}, {vdd}, {(7.6500+18.4905*osc_sp)*1e-9}, {vdd},
+ {(7.6600+18.4905*osc_sp)*1e-9}, 0, {(7.9500+19.1496*osc_sp)*1e-9}, 0, {(7.9600+19.1496*osc_sp)*1e-9}, {vdd},
+ {(8.0000+19.8183*osc_sp)*1e-9}, {vdd}, {(8.0100+19.8183*osc_sp)*1e-9}, 0, {(8.1000+20.4967*osc_sp)*1e-9}, 0,
+ {(8.1100+20.4967*osc_sp)*1e-9}, {vdd}, {(8.1500+21.1846*osc_sp)*1e-9}, {vdd},
+ {(8.1600+21.1846*osc_sp)*1e-9}, 0, {(8.3500+21.8821*osc_sp)*1e-9}, 0, {(8.3600+21.8821*osc_sp)*1e-9}, {vdd},
+ {(8.4000+22.5893*osc_sp)*1e-9}, {vdd}, {(8.4100+22.5893*osc_sp)*1e-9}, 0, {(8.5000+23.3060*osc_sp)*1e-9}, 0,
+ {(8.5100+23.3060*osc_sp)*1e-9}, {vdd}, {(8.5500+24.0324*osc_sp)*1e-9}, {vdd},
+ {(8.5600+24.0324*osc_sp)*1e-9}, 0, {(9.0500+24.7683*osc_sp)*1e-9}, 0, {(9.0600+24.7683*osc_sp)*1e-9}, {vdd},
+ {(9.1000+25.5139*osc_sp)*1e-9}, {vdd}, {(9.1100+25.5139*osc_sp)*1e-9}, 0, {(9.2000+26.2690*osc_sp)*1e-9}, 0,
+ {(9.2100+26.2690*osc_sp)*1e-9}, {vdd}, {(9.2500+27.0338*osc_sp)*1e-9}, {vdd},
+ {(9.2600+27.0338*osc_sp)*1e-9}, 0, {(9.4500+27.8082*osc_sp)*1e-9}, 0, {(9.4600+27.8082*osc_sp)*1e-9}, {vdd},
+ {(9.5000+28.5921*osc_sp)*1e-9}, {vdd}, {(9.5100+28.5921*osc_sp)*1e-9}, 0, {(9.6000+29.3857*osc_sp)*1e-9}, 0,
+ {(9.6100+29.3857*osc_sp)*1e-9}, {vdd}, {(9.6500+30.1889*osc_sp)*1e-9}, {vdd},
+ {(9.6600+30.1889*osc_sp)*1e-9}, 0, {(9.9500+31.0017*osc_sp)*1e-9}, 0, {(9.9600+31.0017*osc_sp)*1e-9}, {vdd},
+ {(10.0000+31.8240*osc_sp)*1e-9}, {vdd}, {(10.0100+31.8240*osc_sp)*1e-9}, 0,
+ {(10.1000+32.6560*osc_sp)*1e-9}, 0, {(10.1100+32.6560*osc_sp)*1e-9}, {vdd},
+ {(10.1500+33.4976*osc_sp)*1e-9}, {vdd}, {(10.1600+33.4976*osc_sp)*1e-9}, 0,
+ {(10.3500+34.3488*osc_sp)*1e-9}, 0, {(10.3600+34.3488*osc_sp)*1e-9}, {vdd},
+ {(10.4000+35.2096*osc_sp)*1e-9}, {vdd}, {(10.4100+35.2096*osc_sp)*1e-9}, 0,
+ {(10.5000+36.0800*osc_sp)*1e-9}, 0, {(10.5100+36.0800*osc_sp)*1e-9}, {vdd},
+ {(10.5500+36.9600*osc_sp)*1e-9}, {vdd}, {(10.5600+36.9600*osc_sp)*1e-9}, 0,
+ {(11.3000+37.8304*osc_sp)*1e-9}, 0, {(11.3100+37.8304*osc_sp)*1e-9}, {vdd},
+ {(11.4000+38.6912*osc_sp)*1e-9}, {vdd}, {(11.4100+38.6912*osc_sp)*1e-9}, 0,
+ {(11.4500+39.5424*osc_sp)*1e-9}, 0, {(11.4600+39.5424*osc_sp)*1e-9}, {vdd},
+ {(11.6500+40.3840*osc_sp)*1e-9}, {vdd}, {(11.6600+40.3840*osc_sp)*1e-9}, 0,
+ {(11.7000+41.2160*osc_sp)*1e-9}, 0, {(11.7100+41.2160*osc_sp)*1e-9}, {vdd},
+ {(11.8000+42.0383*osc_sp)*1e-9}, {vdd}, {(11.8100+42.0383*osc_sp)*1e-9}, 0,
+ {(11.8500+42.8511*osc_sp)*1e-9}, 0, {(11.8600+42.8511*osc_sp)*1e-9}, {vdd},
+ {(12.1500+43.6543*osc_sp)*1e-9}, {vdd}, {(12.1600+43.6543*osc_sp)*1e-9}, 0,
+ {(12.2000+44.4479*osc_sp)*1e-9}, 0, {(12.2100+44.4479*osc_sp)*1e-9}, {vdd},
+ {(12.3000+45.2318*osc_sp)*1e-9}, {vdd}, {(12.3100+45.2318*osc_sp)*1e-9}, 0,
+ {(12.3500+46.0062*osc_sp)*1e-9}, 0, {(12.3600+46.0062*osc_sp)*1e-9}, {vdd},
+ {(12.5500+46.7710*osc_sp)*1e-9}, {vdd}, {(12.5600+46.7710*osc_sp)*1e-9}, 0,
+ {(12.6000+47.5261*osc_sp)*1e-9}, 0, {(12.6100+47.5261*osc_sp)*1e-9}, {vdd},
+ {(12.7000+48.2717*osc_sp)*1e-9}, {vdd}, {(12.7100+48.2717*osc_sp)*1e-9}, 0,
+ {(12.7500+49.0076*osc_sp)*1e-9}, 0, {(12.7600+49.0076*osc_sp)*1e-9}, {vdd},
+ {(13.2500+49.7340*osc_sp)*1e-9}, {vdd}, {(13.2600+49.7340*osc_sp)*1e-9}, 0,
+ {(13.3000+50.4507*osc_sp)*1e-9}, 0, {(13.3100+50.4507*osc_sp)*1e-9}, {vdd},
+ {(13.4000+51.1579*osc_sp)*1e-9}, {vdd}, {(13.4100+51.1579*osc_sp)*1e-9}, 0,
+ {(13.4500+51.8554*osc_sp)*1e-9}, 0, {(13.4600+51.8554*osc_sp)*1e-9}, {vdd},
+ {(13.6500+52.5433*osc_sp)*1e-9}, {vdd}, {(13.6600+52.5433*osc_sp)*1e-9}, 0,
+ {(13.7000+53.2217*osc_sp)*1e-9}, 0, {(13.7100+53.2217*osc_sp)*1e-9}, {vdd},
+ {(13.8000+53.8904*osc_sp)*1e-9}, {vdd}, {(13.8100+53.8904*osc_sp)*1e-9}, 0,
+ {(13.8500+54.5495*osc_sp)*1e-9}, 0, {(13.8600+54.5495*osc_sp)*1e-9}, {vdd},
+ {(14.1500+55.1990*osc_sp)*1e-9}, {vdd}, {(14.1600+55.1990*osc_sp)*1e-9}, 0,
+ {(14.2000+55.8390*osc_sp)*1e-9}, 0, {(14.2100+55.8390*osc_sp)*1e-9}, {vdd},
+ {(14.3000+56.4693*osc_sp)*1e-9}, {vdd}, {(14.3100+56.4693*osc_sp)*1e-9}, 0,
+ {(14.3500+57.0900*osc_sp)*1e-9}, 0, {(14.3600+57.0900*osc_sp)*1e-9}, {vdd},
+ {(14.5500+57.7011*osc_sp)*1e-9}, {vdd}, {(14.5600+57.7011*osc_sp)*1e-9}, 0,
+ {(14.6000+58.3026*osc_sp)*1e-9}, 0, {(14.6100+58.3026*osc_sp)*1e-9}, {vdd},
+ {(14.7000+58.8945*osc_sp)*1e-9}, {vdd}, {(14.7100+58.8945*osc_sp)*1e-9}, 0,
+ {(14.7500+59.4768*osc_sp)*1e-9}, 0, {(14.7600+59.4768*osc_sp)*1e-9}, {vdd},
+ {(15.2500+60.0495*osc_sp)*1e-9}, {vdd}, {(15.2600+60.0495*osc_sp)*1e-9}, 0,
+ {(15.3000+60.6126*osc_sp)*1e-9}, 0, {(15.3100+60.6126*osc_sp)*1e-9}, {vdd},
+ {(15.4000+61.1661*osc_sp)*1e-9}, {vdd}, {(15.4100+61.1661*osc_sp)*1e-9}, 0,
+ {(15.4500+61.7100*osc_sp)*1e-9}, 0, {(15.4600+61.7100*osc_sp)*1e-9}, {vdd},
+ {(15.6500+62.2443*osc_sp)*1e-9}, {vdd}, {(15.6600+62.2443*osc_sp)*1e-9}, 0,
+ {(15.7000+62.7690*osc_sp)*1e-9}, 0, {(15.7100+62.7690*osc_sp)*1e-9}, {vdd},
+ {(15.8000+63.2840*osc_sp)*1e-9}, {vdd}, {(15.8100+63.2840*osc_sp)*1e-9}, 0,
+ {(15.8500+63.7895*osc_sp)*1e-9}, 0, {(15.8600+63.7895*osc_sp)*1e-9}, {vdd},
+ {(16.1500+64.2854*osc_sp)*1e-9}, {vdd}, {(16.1600+64.2854*osc_sp)*1e-9}, 0,
+ {(16.2000+64.7717*osc_sp)*1e-9}, 0, {(16.2100+64.7717*osc_sp)*1e-9}, {vdd},
+ {(16.3000+65.2483*osc_sp)*1e-9}, {vdd}, {(16.3100+65.2483*osc_sp)*1e-9}, 0,
+ {(16.3500+65.7154*osc_sp)*1e-9}, 0, {(16.3600+65.7154*osc_sp)*1e-9}, {vdd},
+ {(16.5500+66.1729*osc_sp)*1e-9}, {vdd}, {(16.5600+66.1729*osc_sp)*1e-9}, 0,
+ {(16.6000+66.6207*osc_sp)*1e-9}, 0, {(16.6100+66.6207*osc_sp)*1e-9}, {vdd},
+ {(16.7000+67.0590*osc_sp)*1e-9}, {vdd}, {(16.7100+67.0590*osc_sp)*1e-9}, 0,
+ {(16.7500+67.4876*osc_sp)*1e-9}, 0, {(16.7600+67.4876*osc_sp)*1e-9}, {vdd},
+ {(17.2500+67.9067*osc_sp)*1e-9}, {vdd}, {(17.2600+67.9067*osc_sp)*1e-9}, 0,
+ {(17.3000+68.3161*osc_sp)*1e-9}, 0, {(17.3100+68.3161*osc_sp)*1e-9}, {vdd},
+ {(17.4000+68.7160*osc_sp)*1e-9}, {vdd}, {(17.4100+68.7160*osc_sp)*1e-9}, 0,
+ {(17.4500+69.1062*osc_sp)*1e-9}, 0, {(17.4600+69.1062*osc_sp)*1e-9}, {vdd},
+ {(17.6500+69.4868*osc_sp)*1e-9}, {vdd}, {(17.6600+69.4868*osc_sp)*1e-9}, 0,
+ {(17.7000+69.8579*osc_sp)*1e-9}, 0, {(17.7100+69.8579*osc_sp)*1e-9}, {vdd},
+ {(17.8000+70.2193*osc_sp)*1e-9}, {vdd}, {(17.8100+70.2193*osc_sp)*1e-9}, 0,
+ {(17.8500+70.5711*osc_sp)*1e-9}, 0, {(17.8600+70.5711*osc_sp)*1e-9}, {vdd},
+ {(18.1500+70.9133*osc_sp)*1e-9}, {vdd}, {(18.1600+70.9133*osc_sp)*1e-9}, 0,
+ {(18.2000+71.2460*osc_sp)*1e-9}, 0, {(18.2100+71.2460*osc_sp)*1e-9}, {vdd},
+ {(18.3000+71.5690*osc_sp)*1e-9}, {vdd}, {(18.3100+71.5690*osc_sp)*1e-9}, 0,
+ {(18.3500+71.8824*osc_sp)*1e-9}, 0, {(18.3600+71.8824*osc_sp)*1e-9}, {vdd},
+ {(18.5500+72.1862*osc_sp)*1e-9}, {vdd}, {(18.5600+72.1862*osc_sp)*1e-9}, 0,
+ {(18.6000+72.4804*osc_sp)*1e-9}, 0, {(18.6100+72.4804*osc_sp)*1e-9}, {vdd},
+ {(26.3500+81.9055*osc_sp)*1e-9}, {vdd}, {(26.3600+81.9055*osc_sp)*1e-9}, 0,
+ {(26.4500+82.1997*osc_sp)*1e-9}, 0, {(26.4600+82.1997*osc_sp)*1e-9}, {vdd},
+ {(26.5000+82.5035*osc_sp)*1e-9}, {vdd}, {(26.5100+82.5035*osc_sp)*1e-9}, 0,
+ {(26.7000+82.8169*osc_sp)*1e-9}, 0, {(26.7100+82.8169*osc_sp)*1e-9}, {vdd},
+ {(26.7500+83.1399*osc_sp)*1e-9}, {vdd}, {(26.7600+83.1399*osc_sp)*1e-9}, 0,
+ {(26.8500+83.4725*osc_sp)*1e-9}, 0, {(26.8600+83.4725*osc_sp)*1e-9}, {vdd},
+ {(26.9000+83.8148*osc_sp)*1e-9}, {vdd}, {(26.9100+83.8148*osc_sp)*1e-9}, 0,
+ {(27.2000+84.1666*osc_sp)*1e-9}, 0, {(27.2100+84.1666*osc_sp)*1e-9}, {vdd},
+ {(27.2500+84.5280*osc_sp)*1e-9}, {vdd}, {(27.2600+84.5280*osc_sp)*1e-9}, 0,
+ {(27.3500+84.8990*osc_sp)*1e-9}, 0, {(27.3600+84.8990*osc_sp)*1e-9}, {vdd},
+ {(27.4000+85.2797*osc_sp)*1e-9}, {vdd}, {(27.4100+85.2797*osc_sp)*1e-9}, 0,
+ {(27.6000+85.6699*osc_sp)*1e-9}, 0, {(27.6100+85.6699*osc_sp)*1e-9}, {vdd},
+ {(27.6500+86.0698*osc_sp)*1e-9}, {vdd}, {(27.6600+86.0698*osc_sp)*1e-9}, 0,
+ {(27.7500+86.4792*osc_sp)*1e-9}, 0, {(27.7600+86.4792*osc_sp)*1e-9}, {vdd},
+ {(27.8000+86.8983*osc_sp)*1e-9}, {vdd}, {(27.8100+86.8983*osc_sp)*1e-9}, 0,
+ {(28.3000+87.3269*osc_sp)*1e-9}, 0, {(28.3100+87.3269*osc_sp)*1e-9}, {vdd},
+ {(28.3500+87.7652*osc_sp)*1e-9}, {vdd}, {(28.3600+87.7652*osc_sp)*1e-9}, 0,
+ {(28.4500+88.2130*osc_sp)*1e-9}, 0, {(28.4600+88.2130*osc_sp)*1e-9}, {vdd},
+ {(28.5000+88.6705*osc_sp)*1e-9}, {vdd}, {(28.5100+88.6705*osc_sp)*1e-9}, 0,
+ {(28.7000+89.1375*osc_sp)*1e-9}, 0, {(28.7100+89.1375*osc_sp)*1e-9}, {vdd},
+ {(28.7500+89.6142*osc_sp)*1e-9}, {vdd}, {(28.7600+89.6142*osc_sp)*1e-9}, 0,
+ {(28.8500+90.1005*osc_sp)*1e-9}, 0, {(28.8600+90.1005*osc_sp)*1e-9}, {vdd},
+ {(28.9000+90.5963*osc_sp)*1e-9}, {vdd}, {(28.9100+90.5963*osc_sp)*1e-9}, 0,
+ {(29.2000+91.1018*osc_sp)*1e-9}, 0, {(29.2100+91.1018*osc_sp)*1e-9}, {vdd},
+ {(29.2500+91.6169*osc_sp)*1e-9}, {vdd}, {(29.2600+91.6169*osc_sp)*1e-9}, 0,
+ {(29.3500+92.1416*osc_sp)*1e-9}, 0, {(29.3600+92.1416*osc_sp)*1e-9}, {vdd},
+ {(29.4000+92.6759*osc_sp)*1e-9}, {vdd}, {(29.4100+92.6759*osc_sp)*1e-9}, 0,
+ {(29.6000+93.2198*osc_sp)*1e-9}, 0, {(29.6100+93.2198*osc_sp)*1e-9}, {vdd},
+ {(29.6500+93.7733*osc_sp)*1e-9}, {vdd}, {(29.6600+93.7733*osc_sp)*1e-9}, 0,
+ {(29.7500+94.3363*osc_sp)*1e-9}, 0, {(29.7600+94.3363*osc_sp)*1e-9}, {vdd},
+ {(29.8000+94.9090*osc_sp)*1e-9}, {vdd}, {(29.8100+94.9090*osc_sp)*1e-9}, 0,
+ {(30.3000+95.4913*osc_sp)*1e-9}, 0, {(30.3100+95.4913*osc_sp)*1e-9}, {vdd},
+ {(30.3500+96.0833*osc_sp)*1e-9}, {vdd}, {(30.3600+96.0833*osc_sp)*1e-9}, 0,
+ {(30.4500+96.6848*osc_sp)*1e-9}, 0, {(30.4600+96.6848*osc_sp)*1e-9}, {vdd},
+ {(30.5000+97.2959*osc_sp)*1e-9}, {vdd}, {(30.5100+97.2959*osc_sp)*1e-9}, 0,
+ {(30.7000+97.9166*osc_sp)*1e-9}, 0, {(30.7100+97.9166*osc_sp)*1e-9}, {vdd},
+ {(30.7500+98.5469*osc_sp)*1e-9}, {vdd}, {(30.7600+98.5469*osc_sp)*1e-9}, 0,
+ {(30.8500+99.1868*osc_sp)*1e-9}, 0, {(30.8600+99.1868*osc_sp)*1e-9}, {vdd},
+ {(30.9000+99.8363*osc_sp)*1e-9}, {vdd}, {(30.9100+99.8363*osc_sp)*1e-9}, 0,
+ {(31.2000+100.4955*osc_sp)*1e-9}, 0, {(31.2100+100.4955*osc_sp)*1e-9}, {vdd},
+ {(31.2500+101.1642*osc_sp)*1e-9}, {vdd}, {(31.2600+101.1642*osc_sp)*1e-9}, 0,
+ {(31.3500+101.8425*osc_sp)*1e-9}, 0, {(31.3600+101.8425*osc_sp)*1e-9}, {vdd},
+ {(31.4000+102.5305*osc_sp)*1e-9}, {vdd}, {(31.4100+102.5305*osc_sp)*1e-9}, 0,
+ {(31.6000+103.2280*osc_sp)*1e-9}, 0, {(31.6100+103.2280*osc_sp)*1e-9}, {vdd},
+ {(31.6500+103.9352*osc_sp)*1e-9}, {vdd}, {(31.6600+103.9352*osc_sp)*1e-9}, 0,
+ {(31.7500+104.6519*osc_sp)*1e-9}, 0, {(31.7600+104.6519*osc_sp)*1e-9}, {vdd},
+ {(31.8000+105.3783*osc_sp)*1e-9}, {vdd}, {(31.8100+105.3783*osc_sp)*1e-9}, 0,
+ {(32.3000+106.1142*osc_sp)*1e-9}, 0, {(32.3100+106.1142*osc_sp)*1e-9}, {vdd},
+ {(32.3500+106.8598*osc_sp)*1e-9}, {vdd}, {(32.3600+106.8598*osc_sp)*1e-9}, 0,
+ {(32.4500+107.6149*osc_sp)*1e-9}, 0, {(32.4600+107.6149*osc_sp)*1e-9}, {vdd},
+ {(32.5000+108.3797*osc_sp)*1e-9}, {vdd}, {(32.5100+108.3797*osc_sp)*1e-9}, 0,
+ {(32.7000+109.1540*osc_sp)*1e-9}, 0, {(32.7100+109.1540*osc_sp)*1e-9}, {vdd},
+ {(32.7500+109.9380*osc_sp)*1e-9}, {vdd}, {(32.7600+109.9380*osc_sp)*1e-9}, 0,
+ {(32.8500+110.7316*osc_sp)*1e-9}, 0, {(32.8600+110.7316*osc_sp)*1e-9}, {vdd},
+ {(32.9000+111.5348*osc_sp)*1e-9}, {vdd}, {(32.9100+111.5348*osc_sp)*1e-9}, 0,
+ {(33.2000+112.3475*osc_sp)*1e-9}, 0, {(33.2100+112.3475*osc_sp)*1e-9}, {vdd},
+ {(33.2500+113.1699*osc_sp)*1e-9}, {vdd}, {(33.2600+113.1699*osc_sp)*1e-9}, 0,
+ {(33.3500+114.0019*osc_sp)*1e-9}, 0, {(33.3600+114.0019*osc_sp)*1e-9}, {vdd},
+ {(33.4000+114.8435*osc_sp)*1e-9}, {vdd}, {(33.4100+114.8435*osc_sp)*1e-9}, 0,
+ {(33.6000+115.6947*osc_sp)*1e-9}, 0, {(33.6100+115.6947*osc_sp)*1e-9}, {vdd},
+ {(33.6500+116.5555*osc_sp)*1e-9}, {vdd}, {(33.6600+116.5555*osc_sp)*1e-9}, 0, 1000.000e-9, 0)
Bb1 b1 0 V = pwl(time, 0.0000e-9, 0, {(3.1000+0.5596*osc_sp)*1e-9}, 0, {(3.1100+0.5596*osc_sp)*1e-9}, {vdd},
+ {(3.2500+1.1576*osc_sp)*1e-9}, {vdd}, {(3.2600+1.1576*osc_sp)*1e-9}, 0, {(3.5000+1.7940*osc_sp)*1e-9}, 0,
+ {(3.5100+1.7940*osc_sp)*1e-9}, {vdd}, {(3.6500+2.4689*osc_sp)*1e-9}, {vdd}, {(3.6600+2.4689*osc_sp)*1e-9}, 0,
+ {(4.0000+3.1821*osc_sp)*1e-9}, 0, {(4.0100+3.1821*osc_sp)*1e-9}, {vdd}, {(4.1500+3.9338*osc_sp)*1e-9}, {vdd},
+ {(4.1600+3.9338*osc_sp)*1e-9}, 0, {(4.4000+4.7239*osc_sp)*1e-9}, 0, {(4.4100+4.7239*osc_sp)*1e-9}, {vdd},
+ {(4.5500+5.5524*osc_sp)*1e-9}, {vdd}, {(4.5600+5.5524*osc_sp)*1e-9}, 0, {(5.1000+6.4193*osc_sp)*1e-9}, 0,
+ {(5.1100+6.4193*osc_sp)*1e-9}, {vdd}, {(5.2500+7.3246*osc_sp)*1e-9}, {vdd}, {(5.2600+7.3246*osc_sp)*1e-9}, 0,
+ {(5.5000+8.2683*osc_sp)*1e-9}, 0, {(5.5100+8.2683*osc_sp)*1e-9}, {vdd}, {(5.6500+9.2505*osc_sp)*1e-9}, {vdd},
+ {(5.6600+9.2505*osc_sp)*1e-9}, 0, {(6.0000+10.2710*osc_sp)*1e-9}, 0, {(6.0100+10.2710*osc_sp)*1e-9}, {vdd},
+ {(6.1500+11.3300*osc_sp)*1e-9}, {vdd}, {(6.1600+11.3300*osc_sp)*1e-9}, 0, {(6.4000+12.4274*osc_sp)*1e-9}, 0,
+ {(6.4100+12.4274*osc_sp)*1e-9}, {vdd}, {(6.5500+13.5632*osc_sp)*1e-9}, {vdd},
+ {(6.5600+13.5632*osc_sp)*1e-9}, 0, {(7.1000+14.7374*osc_sp)*1e-9}, 0, {(7.1100+14.7374*osc_sp)*1e-9}, {vdd},
+ {(7.2500+15.9500*osc_sp)*1e-9}, {vdd}, {(7.2600+15.9500*osc_sp)*1e-9}, 0, {(7.5000+17.2010*osc_sp)*1e-9}, 0,
+ {(7.5100+17.2010*osc_sp)*1e-9}, {vdd}, {(7.6500+18.4905*osc_sp)*1e-9}, {vdd},
+ {(7.6600+18.4905*osc_sp)*1e-9}, 0, {(8.0000+19.8183*osc_sp)*1e-9}, 0, {(8.0100+19.8183*osc_sp)*1e-9}, {vdd},
+ {(8.1500+21.1846*osc_sp)*1e-9}, {vdd}, {(8.1600+21.1846*osc_sp)*1e-9}, 0, {(8.4000+22.5893*osc_sp)*1e-9}, 0,
+ {(8.4100+22.5893*osc_sp)*1e-9}, {vdd}, {(8.5500+24.0324*osc_sp)*1e-9}, {vdd},
+ {(8.5600+24.0324*osc_sp)*1e-9}, 0, {(9.1000+25.5139*osc_sp)*1e-9}, 0, {(9.1100+25.5139*osc_sp)*1e-9}, {vdd},
+ {(9.2500+27.0338*osc_sp)*1e-9}, {vdd}, {(9.2600+27.0338*osc_sp)*1e-9}, 0, {(9.5000+28.5921*osc_sp)*1e-9}, 0,
+ {(9.5100+28.5921*osc_sp)*1e-9}, {vdd}, {(9.6500+30.1889*osc_sp)*1e-9}, {vdd},
+ {(9.6600+30.1889*osc_sp)*1e-9}, 0, {(10.0000+31.8240*osc_sp)*1e-9}, 0,
+ {(10.0100+31.8240*osc_sp)*1e-9}, {vdd}, {(10.1500+33.4976*osc_sp)*1e-9}, {vdd},
+ {(10.1600+33.4976*osc_sp)*1e-9}, 0, {(10.4000+35.2096*osc_sp)*1e-9}, 0,
+ {(10.4100+35.2096*osc_sp)*1e-9}, {vdd}, {(11.3000+37.8304*osc_sp)*1e-9}, {vdd},
+ {(11.3100+37.8304*osc_sp)*1e-9}, 0, {(11.4500+39.5424*osc_sp)*1e-9}, 0,
+ {(11.4600+39.5424*osc_sp)*1e-9}, {vdd}, {(11.7000+41.2160*osc_sp)*1e-9}, {vdd},
+ {(11.7100+41.2160*osc_sp)*1e-9}, 0, {(11.8500+42.8511*osc_sp)*1e-9}, 0,
+ {(11.8600+42.8511*osc_sp)*1e-9}, {vdd}, {(12.2000+44.4479*osc_sp)*1e-9}, {vdd},
+ {(12.2100+44.4479*osc_sp)*1e-9}, 0, {(12.3500+46.0062*osc_sp)*1e-9}, 0,
+ {(12.3600+46.0062*osc_sp)*1e-9}, {vdd}, {(12.6000+47.5261*osc_sp)*1e-9}, {vdd},
+ {(12.6100+47.5261*osc_sp)*1e-9}, 0, {(12.7500+49.0076*osc_sp)*1e-9}, 0,
+ {(12.7600+49.0076*osc_sp)*1e-9}, {vdd}, {(13.3000+50.4507*osc_sp)*1e-9}, {vdd},
+ {(13.3100+50.4507*osc_sp)*1e-9}, 0, {(13.4500+51.8554*osc_sp)*1e-9}, 0,
+ {(13.4600+51.8554*osc_sp)*1e-9}, {vdd}, {(13.7000+53.2217*osc_sp)*1e-9}, {vdd},
+ {(13.7100+53.2217*osc_sp)*1e-9}, 0, {(13.8500+54.5495*osc_sp)*1e-9}, 0,
+ {(13.8600+54.5495*osc_sp)*1e-9}, {vdd}, {(14.2000+55.8390*osc_sp)*1e-9}, {vdd},
+ {(14.2100+55.8390*osc_sp)*1e-9}, 0, {(14.3500+57.0900*osc_sp)*1e-9}, 0,
+ {(14.3600+57.0900*osc_sp)*1e-9}, {vdd}, {(14.6000+58.3026*osc_sp)*1e-9}, {vdd},
+ {(14.6100+58.3026*osc_sp)*1e-9}, 0, {(14.7500+59.4768*osc_sp)*1e-9}, 0,
+ {(14.7600+59.4768*osc_sp)*1e-9}, {vdd}, {(15.3000+60.6126*osc_sp)*1e-9}, {vdd},
+ {(15.3100+60.6126*osc_sp)*1e-9}, 0, {(15.4500+61.7100*osc_sp)*1e-9}, 0,
+ {(15.4600+61.7100*osc_sp)*1e-9}, {vdd}, {(15.7000+62.7690*osc_sp)*1e-9}, {vdd},
+ {(15.7100+62.7690*osc_sp)*1e-9}, 0, {(15.8500+63.7895*osc_sp)*1e-9}, 0,
+ {(15.8600+63.7895*osc_sp)*1e-9}, {vdd}, {(16.2000+64.7717*osc_sp)*1e-9}, {vdd},
+ {(16.2100+64.7717*osc_sp)*1e-9}, 0, {(16.3500+65.7154*osc_sp)*1e-9}, 0,
+ {(16.3600+65.7154*osc_sp)*1e-9}, {vdd}, {(16.6000+66.6207*osc_sp)*1e-9}, {vdd},
+ {(16.6100+66.6207*osc_sp)*1e-9}, 0, {(16.7500+67.4876*osc_sp)*1e-9}, 0,
+ {(16.7600+67.4876*osc_sp)*1e-9}, {vdd}, {(17.3000+68.3161*osc_sp)*1e-9}, {vdd},
+ {(17.3100+68.3161*osc_sp)*1e-9}, 0, {(17.4500+69.1062*osc_sp)*1e-9}, 0,
+ {(17.4600+69.1062*osc_sp)*1e-9}, {vdd}, {(17.7000+69.8579*osc_sp)*1e-9}, {vdd},
+ {(17.7100+69.8579*osc_sp)*1e-9}, 0, {(17.8500+70.5711*osc_sp)*1e-9}, 0,
+ {(17.8600+70.5711*osc_sp)*1e-9}, {vdd}, {(18.2000+71.2460*osc_sp)*1e-9}, {vdd},
+ {(18.2100+71.2460*osc_sp)*1e-9}, 0, {(18.3500+71.8824*osc_sp)*1e-9}, 0,
+ {(18.3600+71.8824*osc_sp)*1e-9}, {vdd}, {(18.6000+72.4804*osc_sp)*1e-9}, {vdd},
+ {(18.6100+72.4804*osc_sp)*1e-9}, 0, {(26.3500+81.9055*osc_sp)*1e-9}, 0,
+ {(26.3600+81.9055*osc_sp)*1e-9}, {vdd}, {(26.5000+82.5035*osc_sp)*1e-9}, {vdd},
+ {(26.5100+82.5035*osc_sp)*1e-9}, 0, {(26.7500+83.1399*osc_sp)*1e-9}, 0,
+ {(26.7600+83.1399*osc_sp)*1e-9}, {vdd}, {(26.9000+83.8148*osc_sp)*1e-9}, {vdd},
+ {(26.9100+83.8148*osc_sp)*1e-9}, 0, {(27.2500+84.5280*osc_sp)*1e-9}, 0,
+ {(27.2600+84.5280*osc_sp)*1e-9}, {vdd}, {(27.4000+85.2797*osc_sp)*1e-9}, {vdd},
+ {(27.4100+85.2797*osc_sp)*1e-9}, 0, {(27.6500+86.0698*osc_sp)*1e-9}, 0,
+ {(27.6600+86.0698*osc_sp)*1e-9}, {vdd}, {(27.8000+86.8983*osc_sp)*1e-9}, {vdd},
+ {(27.8100+86.8983*osc_sp)*1e-9}, 0, {(28.3500+87.7652*osc_sp)*1e-9}, 0,
+ {(28.3600+87.7652*osc_sp)*1e-9}, {vdd}, {(28.5000+88.6705*osc_sp)*1e-9}, {vdd},
+ {(28.5100+88.6705*osc_sp)*1e-9}, 0, {(28.7500+89.6142*osc_sp)*1e-9}, 0,
+ {(28.7600+89.6142*osc_sp)*1e-9}, {vdd}, {(28.9000+90.5963*osc_sp)*1e-9}, {vdd},
+ {(28.9100+90.5963*osc_sp)*1e-9}, 0, {(29.2500+91.6169*osc_sp)*1e-9}, 0,
+ {(29.2600+91.6169*osc_sp)*1e-9}, {vdd}, {(29.4000+92.6759*osc_sp)*1e-9}, {vdd},
+ {(29.4100+92.6759*osc_sp)*1e-9}, 0, {(29.6500+93.7733*osc_sp)*1e-9}, 0,
+ {(29.6600+93.7733*osc_sp)*1e-9}, {vdd}, {(29.8000+94.9090*osc_sp)*1e-9}, {vdd},
+ {(29.8100+94.9090*osc_sp)*1e-9}, 0, {(30.3500+96.0833*osc_sp)*1e-9}, 0,
+ {(30.3600+96.0833*osc_sp)*1e-9}, {vdd}, {(30.5000+97.2959*osc_sp)*1e-9}, {vdd},
+ {(30.5100+97.2959*osc_sp)*1e-9}, 0, {(30.7500+98.5469*osc_sp)*1e-9}, 0,
+ {(30.7600+98.5469*osc_sp)*1e-9}, {vdd}, {(30.9000+99.8363*osc_sp)*1e-9}, {vdd},
+ {(30.9100+99.8363*osc_sp)*1e-9}, 0, {(31.2500+101.1642*osc_sp)*1e-9}, 0,
+ {(31.2600+101.1642*osc_sp)*1e-9}, {vdd}, {(31.4000+102.5305*osc_sp)*1e-9}, {vdd},
+ {(31.4100+102.5305*osc_sp)*1e-9}, 0, {(31.6500+103.9352*osc_sp)*1e-9}, 0,
+ {(31.6600+103.9352*osc_sp)*1e-9}, {vdd}, {(31.8000+105.3783*osc_sp)*1e-9}, {vdd},
+ {(31.8100+105.3783*osc_sp)*1e-9}, 0, {(32.3500+106.8598*osc_sp)*1e-9}, 0,
+ {(32.3600+106.8598*osc_sp)*1e-9}, {vdd}, {(32.5000+108.3797*osc_sp)*1e-9}, {vdd},
+ {(32.5100+108.3797*osc_sp)*1e-9}, 0, {(32.7500+109.9380*osc_sp)*1e-9}, 0,
+ {(32.7600+109.9380*osc_sp)*1e-9}, {vdd}, {(32.9000+111.5348*osc_sp)*1e-9}, {vdd},
+ {(32.9100+111.5348*osc_sp)*1e-9}, 0, {(33.2500+113.1699*osc_sp)*1e-9}, 0,
+ {(33.2600+113.1699*osc_sp)*1e-9}, {vdd}, {(33.4000+114.8435*osc_sp)*1e-9}, {vdd},
+ {(33.4100+114.8435*osc_sp)*1e-9}, 0, {(33.6500+116.5555*osc_sp)*1e-9}, 0,
+ {(33.6600+116.5555*osc_sp)*1e-9}, {vdd}, 1000.000e-9, {vdd})
Bb2 b2 0 V = pwl(time, 0.0000e-9, 0, {(3.2500+1.1576*osc_sp)*1e-9}, 0, {(3.2600+1.1576*osc_sp)*1e-9}, {vdd},
+ {(3.6500+2.4689*osc_sp)*1e-9}, {vdd}, {(3.6600+2.4689*osc_sp)*1e-9}, 0, {(4.1500+3.9338*osc_sp)*1e-9}, 0,
+ {(4.1600+3.9338*osc_sp)*1e-9}, {vdd}, {(4.5500+5.5524*osc_sp)*1e-9}, {vdd}, {(4.5600+5.5524*osc_sp)*1e-9}, 0,
+ {(5.2500+7.3246*osc_sp)*1e-9}, 0, {(5.2600+7.3246*osc_sp)*1e-9}, {vdd}, {(5.6500+9.2505*osc_sp)*1e-9}, {vdd},
+ {(5.6600+9.2505*osc_sp)*1e-9}, 0, {(6.1500+11.3300*osc_sp)*1e-9}, 0, {(6.1600+11.3300*osc_sp)*1e-9}, {vdd},
+ {(6.5500+13.5632*osc_sp)*1e-9}, {vdd}, {(6.5600+13.5632*osc_sp)*1e-9}, 0, {(7.2500+15.9500*osc_sp)*1e-9}, 0,
+ {(7.2600+15.9500*osc_sp)*1e-9}, {vdd}, {(7.6500+18.4905*osc_sp)*1e-9}, {vdd},
+ {(7.6600+18.4905*osc_sp)*1e-9}, 0, {(8.1500+21.1846*osc_sp)*1e-9}, 0, {(8.1600+21.1846*osc_sp)*1e-9}, {vdd},
+ {(8.5500+24.0324*osc_sp)*1e-9}, {vdd}, {(8.5600+24.0324*osc_sp)*1e-9}, 0, {(9.2500+27.0338*osc_sp)*1e-9}, 0,
+ {(9.2600+27.0338*osc_sp)*1e-9}, {vdd}, {(9.6500+30.1889*osc_sp)*1e-9}, {vdd},
+ {(9.6600+30.1889*osc_sp)*1e-9}, 0, {(10.1500+33.4976*osc_sp)*1e-9}, 0,
+ {(10.1600+33.4976*osc_sp)*1e-9}, {vdd}, {(11.4500+39.5424*osc_sp)*1e-9}, {vdd},
+ {(11.4600+39.5424*osc_sp)*1e-9}, 0, {(11.8500+42.8511*osc_sp)*1e-9}, 0,
+ {(11.8600+42.8511*osc_sp)*1e-9}, {vdd}, {(12.3500+46.0062*osc_sp)*1e-9}, {vdd},
+ {(12.3600+46.0062*osc_sp)*1e-9}, 0, {(12.7500+49.0076*osc_sp)*1e-9}, 0,
+ {(12.7600+49.0076*osc_sp)*1e-9}, {vdd}, {(13.4500+51.8554*osc_sp)*1e-9}, {vdd},
+ {(13.4600+51.8554*osc_sp)*1e-9}, 0, {(13.8500+54.5495*osc_sp)*1e-9}, 0,
+ {(13.8600+54.5495*osc_sp)*1e-9}, {vdd}, {(14.3500+57.0900*osc_sp)*1e-9}, {vdd},
+ {(14.3600+57.0900*osc_sp)*1e-9}, 0, {(14.7500+59.4768*osc_sp)*1e-9}, 0,
+ {(14.7600+59.4768*osc_sp)*1e-9}, {vdd}, {(15.4500+61.7100*osc_sp)*1e-9}, {vdd},
+ {(15.4600+61.7100*osc_sp)*1e-9}, 0, {(15.8500+63.7895*osc_sp)*1e-9}, 0,
+ {(15.8600+63.7895*osc_sp)*1e-9}, {vdd}, {(16.3500+65.7154*osc_sp)*1e-9}, {vdd},
+ {(16.3600+65.7154*osc_sp)*1e-9}, 0, {(16.7500+67.4876*osc_sp)*1e-9}, 0,
+ {(16.7600+67.4876*osc_sp)*1e-9}, {vdd}, {(17.4500+69.1062*osc_sp)*1e-9}, {vdd},
+ {(17.4600+69.1062*osc_sp)*1e-9}, 0, {(17.8500+70.5711*osc_sp)*1e-9}, 0,
+ {(17.8600+70.5711*osc_sp)*1e-9}, {vdd}, {(18.3500+71.8824*osc_sp)*1e-9}, {vdd},
+ {(18.3600+71.8824*osc_sp)*1e-9}, 0, {(26.5000+82.5035*osc_sp)*1e-9}, 0,
+ {(26.5100+82.5035*osc_sp)*1e-9}, {vdd}, {(26.9000+83.8148*osc_sp)*1e-9}, {vdd},
+ {(26.9100+83.8148*osc_sp)*1e-9}, 0, {(27.4000+85.2797*osc_sp)*1e-9}, 0,
+ {(27.4100+85.2797*osc_sp)*1e-9}, {vdd}, {(27.8000+86.8983*osc_sp)*1e-9}, {vdd},
+ {(27.8100+86.8983*osc_sp)*1e-9}, 0, {(28.5000+88.6705*osc_sp)*1e-9}, 0,
+ {(28.5100+88.6705*osc_sp)*1e-9}, {vdd}, {(28.9000+90.5963*osc_sp)*1e-9}, {vdd},
+ {(28.9100+90.5963*osc_sp)*1e-9}, 0, {(29.4000+92.6759*osc_sp)*1e-9}, 0,
+ {(29.4100+92.6759*osc_sp)*1e-9}, {vdd}, {(29.8000+94.9090*osc_sp)*1e-9}, {vdd},
+ {(29.8100+94.9090*osc_sp)*1e-9}, 0, {(30.5000+97.2959*osc_sp)*1e-9}, 0,
+ {(30.5100+97.2959*osc_sp)*1e-9}, {vdd}, {(30.9000+99.8363*osc_sp)*1e-9}, {vdd},
+ {(30.9100+99.8363*osc_sp)*1e-9}, 0, {(31.4000+102.5305*osc_sp)*1e-9}, 0,
+ {(31.4100+102.5305*osc_sp)*1e-9}, {vdd}, {(31.8000+105.3783*osc_sp)*1e-9}, {vdd},
+ {(31.8100+105.3783*osc_sp)*1e-9}, 0, {(32.5000+108.3797*osc_sp)*1e-9}, 0,
+ {(32.5100+108.3797*osc_sp)*1e-9}, {vdd}, {(32.9000+111.5348*osc_sp)*1e-9}, {vdd},
+ {(32.9100+111.5348*osc_sp)*1e-9}, 0, {(33.4000+114.8435*osc_sp)*1e-9}, 0,
+ {(33.4100+114.8435*osc_sp)*1e-9}, {vdd}, 1000.000e-9, {vdd})
Bb3 b3 0 V = pwl(time, 0.0000e-9, 0, {(3.6500+2.4689*osc_sp)*1e-9}, 0, {(3.6600+2.4689*osc_sp)*1e-9}, {vdd},
+ {(4.5500+5.5524*osc_sp)*1e-9}, {vdd}, {(4.5600+5.5524*osc_sp)*1e-9}, 0, {(5.6500+9.2505*osc_sp)*1e-9}, 0,
+ {(5.6600+9.2505*osc_sp)*1e-9}, {vdd}, {(6.5500+13.5632*osc_sp)*1e-9}, {vdd},
+ {(6.5600+13.5632*osc_sp)*1e-9}, 0, {(7.6500+18.4905*osc_sp)*1e-9}, 0, {(7.6600+18.4905*osc_sp)*1e-9}, {vdd},
+ {(8.5500+24.0324*osc_sp)*1e-9}, {vdd}, {(8.5600+24.0324*osc_sp)*1e-9}, 0, {(9.6500+30.1889*osc_sp)*1e-9}, 0,
+ {(9.6600+30.1889*osc_sp)*1e-9}, {vdd}, {(11.8500+42.8511*osc_sp)*1e-9}, {vdd},
+ {(11.8600+42.8511*osc_sp)*1e-9}, 0, {(12.7500+49.0076*osc_sp)*1e-9}, 0,
+ {(12.7600+49.0076*osc_sp)*1e-9}, {vdd}, {(13.8500+54.5495*osc_sp)*1e-9}, {vdd},
+ {(13.8600+54.5495*osc_sp)*1e-9}, 0, {(14.7500+59.4768*osc_sp)*1e-9}, 0,
+ {(14.7600+59.4768*osc_sp)*1e-9}, {vdd}, {(15.8500+63.7895*osc_sp)*1e-9}, {vdd},
+ {(15.8600+63.7895*osc_sp)*1e-9}, 0, {(16.7500+67.4876*osc_sp)*1e-9}, 0,
+ {(16.7600+67.4876*osc_sp)*1e-9}, {vdd}, {(17.8500+70.5711*osc_sp)*1e-9}, {vdd},
+ {(17.8600+70.5711*osc_sp)*1e-9}, 0, {(19.4500+73.0496*osc_sp)*1e-9}, 0,
+ {(19.4600+73.0496*osc_sp)*1e-9}, {vdd}, {(19.7500+73.4110*osc_sp)*1e-9}, {vdd},
+ {(19.7600+73.4110*osc_sp)*1e-9}, 0, {(20.2500+73.8493*osc_sp)*1e-9}, 0,
+ {(20.2600+73.8493*osc_sp)*1e-9}, {vdd}, {(20.5500+74.3644*osc_sp)*1e-9}, {vdd},
+ {(20.5600+74.3644*osc_sp)*1e-9}, 0, {(21.0500+74.9563*osc_sp)*1e-9}, 0,
+ {(21.0600+74.9563*osc_sp)*1e-9}, {vdd}, {(21.3500+75.6250*osc_sp)*1e-9}, {vdd},
+ {(21.3600+75.6250*osc_sp)*1e-9}, 0, {(21.8500+76.3706*osc_sp)*1e-9}, 0,
+ {(21.8600+76.3706*osc_sp)*1e-9}, {vdd}, {(22.9000+78.0153*osc_sp)*1e-9}, {vdd},
+ {(22.9100+78.0153*osc_sp)*1e-9}, 0, {(23.2000+78.7609*osc_sp)*1e-9}, 0,
+ {(23.2100+78.7609*osc_sp)*1e-9}, {vdd}, {(23.7000+79.4296*osc_sp)*1e-9}, {vdd},
+ {(23.7100+79.4296*osc_sp)*1e-9}, 0, {(24.0000+80.0215*osc_sp)*1e-9}, 0,
+ {(24.0100+80.0215*osc_sp)*1e-9}, {vdd}, {(24.5000+80.5366*osc_sp)*1e-9}, {vdd},
+ {(24.5100+80.5366*osc_sp)*1e-9}, 0, {(24.8000+80.9748*osc_sp)*1e-9}, 0,
+ {(24.8100+80.9748*osc_sp)*1e-9}, {vdd}, {(25.3000+81.3363*osc_sp)*1e-9}, {vdd},
+ {(25.3100+81.3363*osc_sp)*1e-9}, 0, {(26.9000+83.8148*osc_sp)*1e-9}, 0,
+ {(26.9100+83.8148*osc_sp)*1e-9}, {vdd}, {(27.8000+86.8983*osc_sp)*1e-9}, {vdd},
+ {(27.8100+86.8983*osc_sp)*1e-9}, 0, {(28.9000+90.5963*osc_sp)*1e-9}, 0,
+ {(28.9100+90.5963*osc_sp)*1e-9}, {vdd}, {(29.8000+94.9090*osc_sp)*1e-9}, {vdd},
+ {(29.8100+94.9090*osc_sp)*1e-9}, 0, {(30.9000+99.8363*osc_sp)*1e-9}, 0,
+ {(30.9100+99.8363*osc_sp)*1e-9}, {vdd}, {(31.8000+105.3783*osc_sp)*1e-9}, {vdd},
+ {(31.8100+105.3783*osc_sp)*1e-9}, 0, {(32.9000+111.5348*osc_sp)*1e-9}, 0,
+ {(32.9100+111.5348*osc_sp)*1e-9}, {vdd}, 1000.000e-9, {vdd})
Bb4 b4 0 V = pwl(time, 0.0000e-9, 0, {(4.5500+5.5524*osc_sp)*1e-9}, 0, {(4.5600+5.5524*osc_sp)*1e-9}, {vdd},
+ {(6.5500+13.5632*osc_sp)*1e-9}, {vdd}, {(6.5600+13.5632*osc_sp)*1e-9}, 0, {(8.5500+24.0324*osc_sp)*1e-9}, 0,
+ {(8.5600+24.0324*osc_sp)*1e-9}, {vdd}, {(12.7500+49.0076*osc_sp)*1e-9}, {vdd},
+ {(12.7600+49.0076*osc_sp)*1e-9}, 0, {(14.7500+59.4768*osc_sp)*1e-9}, 0,
+ {(14.7600+59.4768*osc_sp)*1e-9}, {vdd}, {(16.7500+67.4876*osc_sp)*1e-9}, {vdd},
+ {(16.7600+67.4876*osc_sp)*1e-9}, 0, {(19.7500+73.4110*osc_sp)*1e-9}, 0,
+ {(19.7600+73.4110*osc_sp)*1e-9}, {vdd}, {(20.5500+74.3644*osc_sp)*1e-9}, {vdd},
+ {(20.5600+74.3644*osc_sp)*1e-9}, 0, {(21.3500+75.6250*osc_sp)*1e-9}, 0,
+ {(21.3600+75.6250*osc_sp)*1e-9}, {vdd}, {(23.2000+78.7609*osc_sp)*1e-9}, {vdd},
+ {(23.2100+78.7609*osc_sp)*1e-9}, 0, {(24.0000+80.0215*osc_sp)*1e-9}, 0,
+ {(24.0100+80.0215*osc_sp)*1e-9}, {vdd}, {(24.8000+80.9748*osc_sp)*1e-9}, {vdd},
+ {(24.8100+80.9748*osc_sp)*1e-9}, 0, {(27.8000+86.8983*osc_sp)*1e-9}, 0,
+ {(27.8100+86.8983*osc_sp)*1e-9}, {vdd}, {(29.8000+94.9090*osc_sp)*1e-9}, {vdd},
+ {(29.8100+94.9090*osc_sp)*1e-9}, 0, {(31.8000+105.3783*osc_sp)*1e-9}, 0,
+ {(31.8100+105.3783*osc_sp)*1e-9}, {vdd}, 1000.000e-9, {vdd})
Bb5 b5 0 V = pwl(time, 0.0000e-9, 0, {(6.5500+13.5632*osc_sp)*1e-9}, 0, {(6.5600+13.5632*osc_sp)*1e-9}, {vdd},
+ {(14.7500+59.4768*osc_sp)*1e-9}, {vdd}, {(14.7600+59.4768*osc_sp)*1e-9}, 0,
+ {(20.5500+74.3644*osc_sp)*1e-9}, 0, {(20.5600+74.3644*osc_sp)*1e-9}, {vdd},
+ {(24.0000+80.0215*osc_sp)*1e-9}, {vdd}, {(24.0100+80.0215*osc_sp)*1e-9}, 0,
+ {(29.8000+94.9090*osc_sp)*1e-9}, 0, {(29.8100+94.9090*osc_sp)*1e-9}, {vdd}, 1000.000e-9, {vdd})
Bc vctrl 0 V = pwl(time, 0.0000e-9, {vdd/2}, {(10.5500+36.9600*osc_sp)*1e-9}, {vdd/2}, {(10.5600+36.9600*osc_sp)*1e-9}, {vdd-0.2},
+ {(18.7000+72.7650*osc_sp)*1e-9}, {vdd-0.2}, {(18.7100+72.7650*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4},
+ {(22.1500+77.1929*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4}, {(22.1600+77.1929*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4},
+ {(25.6000+81.6209*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4}, {(25.6100+81.6209*osc_sp)*1e-9}, {0.2},
+ 1000.000e-9, {0.2})

.control
set num_threads=1
let osc_sp = @vsp[dc]
let t_stop = (33.7500 + 117.4259*osc_sp)*1e-9
set ts = "$&t_stop"
* steps of 3 ps at most: 67 a period at 5 GHz; 2 ps above 0.72 V of supply (ff,
* where 3 ps stopped the run: doc/failures.md, CI budget). 4 ps aborts on this kit (Oscillator)
let vsup = @vdd[dc]
let tmax = 3e-12
if vsup > 0.72
  let tmax = 2e-12
end
set tm = "$&tmax"
tran 1p $ts 0 $tm
set wr_singlescale
set wr_vecnames
wrdata osc_wave.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(vctrl) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) i(Vdd)
let t_end = time[length(time)-1]*1e9
let t_stop_ns = t_stop*1e9
echo "osc_sp = $&osc_sp"
echo "osc_t_end_ns = $&t_end"
echo "osc_t_stop_ns = $&t_stop_ns"
.endc
.end
