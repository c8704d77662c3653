saved-band osc: 64 bands over the control window, bias + vco_vi + ring in one transient
* ----------------------------------------------------------------------------
* osc: band table of the oscillator, written by bench/osc_gen.py
* ----------------------------------------------------------------------------
* generated: python3 bench/osc_gen.py > bench/osc.sp (edit the generator, not this file)
* levels: codes 0 and 63 at vcal; codes 1..62 at 0.20, vcal, vdd - 0.20; codes 1, 9, .., 57 also at
* 0.20 + w/4 and vdd - 0.20 - w/4 (w = vdd - 0.40, the control window); each level lasts its settling
* (50 ps after a code step, 250 ps after a vctrl step) plus 1.1 osc_sp periods of its slowest case (ss, doubled
* wires, vctrl = 0.20)
* bias: spice/bias.sp drives i_vco (R3-7); its i_cp and i_amp sink into vdd/2
* loads: four lanes' 2 fF inputs on each ckK; 1 fF divider or counter input on each tap
* output: osc_wave.txt in the run folder; bench/osc_post.py prints the figures
.param mm=0
* windows: 1.1 osc_sp periods of the slowest case at ss with doubled wires (osc_sp by the corner's supply)
.param osc_sp={vdd > 0.72 ? 0.55 : (vdd > 0.68 ? 0.7 : 1.0)}
.include spice/vco_stage.sp
.include spice/cap_bank.sp
.include spice/phase_buf.sp
.include spice/tap_buf.sp
.include spice/vco_vi.sp
.include spice/ring.sp
.include spice/bias.sp

Vdd vdd 0 {vdd}
Vsp sp 0 {osc_sp}
Vpd pd 0 0
Xb pd i_cp i_amp i_vco vcal vdd 0 bias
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

* band code and control voltage
Bb0 b0 0 V = pwl(time, 0.0000e-9, 0, {(3.0500+0.2750*osc_sp)*1e-9}, 0, {(3.0600+0.2750*osc_sp)*1e-9}, {vdd},
+ {(4.3000+1.6980*osc_sp)*1e-9}, {vdd}, {(4.3100+1.6980*osc_sp)*1e-9}, 0, {(4.8500+2.5806*osc_sp)*1e-9}, 0,
+ {(4.8600+2.5806*osc_sp)*1e-9}, {vdd}, {(5.4000+3.4921*osc_sp)*1e-9}, {vdd}, {(5.4100+3.4921*osc_sp)*1e-9}, 0,
+ {(5.9500+4.4323*osc_sp)*1e-9}, 0, {(5.9600+4.4323*osc_sp)*1e-9}, {vdd}, {(6.5000+5.4013*osc_sp)*1e-9}, {vdd},
+ {(6.5100+5.4013*osc_sp)*1e-9}, 0, {(7.0500+6.3992*osc_sp)*1e-9}, 0, {(7.0600+6.3992*osc_sp)*1e-9}, {vdd},
+ {(7.6000+7.4259*osc_sp)*1e-9}, {vdd}, {(7.6100+7.4259*osc_sp)*1e-9}, 0, {(8.1500+8.4813*osc_sp)*1e-9}, 0,
+ {(8.1600+8.4813*osc_sp)*1e-9}, {vdd}, {(9.2000+10.2885*osc_sp)*1e-9}, {vdd},
+ {(9.2100+10.2885*osc_sp)*1e-9}, 0, {(9.7500+11.4016*osc_sp)*1e-9}, 0, {(9.7600+11.4016*osc_sp)*1e-9}, {vdd},
+ {(10.3000+12.5435*osc_sp)*1e-9}, {vdd}, {(10.3100+12.5435*osc_sp)*1e-9}, 0,
+ {(10.8500+13.7142*osc_sp)*1e-9}, 0, {(10.8600+13.7142*osc_sp)*1e-9}, {vdd},
+ {(11.4000+14.9137*osc_sp)*1e-9}, {vdd}, {(11.4100+14.9137*osc_sp)*1e-9}, 0,
+ {(11.9500+16.1421*osc_sp)*1e-9}, 0, {(11.9600+16.1421*osc_sp)*1e-9}, {vdd},
+ {(12.5000+17.3992*osc_sp)*1e-9}, {vdd}, {(12.5100+17.3992*osc_sp)*1e-9}, 0,
+ {(13.0500+18.6852*osc_sp)*1e-9}, 0, {(13.0600+18.6852*osc_sp)*1e-9}, {vdd},
+ {(14.1000+20.8764*osc_sp)*1e-9}, {vdd}, {(14.1100+20.8764*osc_sp)*1e-9}, 0,
+ {(14.6500+22.2200*osc_sp)*1e-9}, 0, {(14.6600+22.2200*osc_sp)*1e-9}, {vdd},
+ {(15.2000+23.5924*osc_sp)*1e-9}, {vdd}, {(15.2100+23.5924*osc_sp)*1e-9}, 0,
+ {(15.7500+24.9936*osc_sp)*1e-9}, 0, {(15.7600+24.9936*osc_sp)*1e-9}, {vdd},
+ {(16.3000+26.4236*osc_sp)*1e-9}, {vdd}, {(16.3100+26.4236*osc_sp)*1e-9}, 0,
+ {(16.8500+27.8824*osc_sp)*1e-9}, 0, {(16.8600+27.8824*osc_sp)*1e-9}, {vdd},
+ {(17.4000+29.3700*osc_sp)*1e-9}, {vdd}, {(17.4100+29.3700*osc_sp)*1e-9}, 0,
+ {(17.9500+30.8864*osc_sp)*1e-9}, 0, {(17.9600+30.8864*osc_sp)*1e-9}, {vdd},
+ {(19.0000+33.4618*osc_sp)*1e-9}, {vdd}, {(19.0100+33.4618*osc_sp)*1e-9}, 0,
+ {(19.5500+35.0359*osc_sp)*1e-9}, 0, {(19.5600+35.0359*osc_sp)*1e-9}, {vdd},
+ {(20.1000+36.6387*osc_sp)*1e-9}, {vdd}, {(20.1100+36.6387*osc_sp)*1e-9}, 0,
+ {(20.6500+38.2704*osc_sp)*1e-9}, 0, {(20.6600+38.2704*osc_sp)*1e-9}, {vdd},
+ {(21.2000+39.9309*osc_sp)*1e-9}, {vdd}, {(21.2100+39.9309*osc_sp)*1e-9}, 0,
+ {(21.7500+41.6202*osc_sp)*1e-9}, 0, {(21.7600+41.6202*osc_sp)*1e-9}, {vdd},
+ {(22.3000+43.3383*osc_sp)*1e-9}, {vdd}, {(22.3100+43.3383*osc_sp)*1e-9}, 0,
+ {(22.8500+45.0852*osc_sp)*1e-9}, 0, {(22.8600+45.0852*osc_sp)*1e-9}, {vdd},
+ {(23.9000+48.0447*osc_sp)*1e-9}, {vdd}, {(23.9100+48.0447*osc_sp)*1e-9}, 0,
+ {(24.4500+49.8492*osc_sp)*1e-9}, 0, {(24.4600+49.8492*osc_sp)*1e-9}, {vdd},
+ {(25.0000+51.6825*osc_sp)*1e-9}, {vdd}, {(25.0100+51.6825*osc_sp)*1e-9}, 0,
+ {(25.5500+53.5447*osc_sp)*1e-9}, 0, {(25.5600+53.5447*osc_sp)*1e-9}, {vdd},
+ {(26.1000+55.4356*osc_sp)*1e-9}, {vdd}, {(26.1100+55.4356*osc_sp)*1e-9}, 0,
+ {(26.6500+57.3554*osc_sp)*1e-9}, 0, {(26.6600+57.3554*osc_sp)*1e-9}, {vdd},
+ {(27.2000+59.3040*osc_sp)*1e-9}, {vdd}, {(27.2100+59.3040*osc_sp)*1e-9}, 0,
+ {(27.7500+61.2813*osc_sp)*1e-9}, 0, {(27.7600+61.2813*osc_sp)*1e-9}, {vdd},
+ {(28.8000+64.6250*osc_sp)*1e-9}, {vdd}, {(28.8100+64.6250*osc_sp)*1e-9}, 0,
+ {(29.3500+66.6600*osc_sp)*1e-9}, 0, {(29.3600+66.6600*osc_sp)*1e-9}, {vdd},
+ {(29.9000+68.7238*osc_sp)*1e-9}, {vdd}, {(29.9100+68.7238*osc_sp)*1e-9}, 0,
+ {(30.4500+70.8164*osc_sp)*1e-9}, 0, {(30.4600+70.8164*osc_sp)*1e-9}, {vdd},
+ {(31.0000+72.9379*osc_sp)*1e-9}, {vdd}, {(31.0100+72.9379*osc_sp)*1e-9}, 0,
+ {(31.5500+75.0881*osc_sp)*1e-9}, 0, {(31.5600+75.0881*osc_sp)*1e-9}, {vdd},
+ {(32.1000+77.2671*osc_sp)*1e-9}, {vdd}, {(32.1100+77.2671*osc_sp)*1e-9}, 0,
+ {(32.6500+79.4750*osc_sp)*1e-9}, 0, {(32.6600+79.4750*osc_sp)*1e-9}, {vdd},
+ {(33.7000+83.2028*osc_sp)*1e-9}, {vdd}, {(33.7100+83.2028*osc_sp)*1e-9}, 0,
+ {(34.2500+85.4683*osc_sp)*1e-9}, 0, {(34.2600+85.4683*osc_sp)*1e-9}, {vdd},
+ {(34.8000+87.7625*osc_sp)*1e-9}, {vdd}, {(34.8100+87.7625*osc_sp)*1e-9}, 0,
+ {(35.3500+90.0856*osc_sp)*1e-9}, 0, {(35.3600+90.0856*osc_sp)*1e-9}, {vdd},
+ {(35.9000+92.4375*osc_sp)*1e-9}, {vdd}, {(35.9100+92.4375*osc_sp)*1e-9}, 0,
+ {(36.4500+94.8183*osc_sp)*1e-9}, 0, {(36.4600+94.8183*osc_sp)*1e-9}, {vdd},
+ {(37.0000+97.2278*osc_sp)*1e-9}, {vdd}, {(37.0100+97.2278*osc_sp)*1e-9}, 0,
+ {(37.5500+99.6661*osc_sp)*1e-9}, 0, {(37.5600+99.6661*osc_sp)*1e-9}, {vdd},
+ {(38.6000+103.7780*osc_sp)*1e-9}, {vdd}, {(38.6100+103.7780*osc_sp)*1e-9}, 0,
+ {(39.1500+106.2740*osc_sp)*1e-9}, 0, {(39.1600+106.2740*osc_sp)*1e-9}, {vdd},
+ {(39.7000+108.7987*osc_sp)*1e-9}, {vdd}, {(39.7100+108.7987*osc_sp)*1e-9}, 0,
+ {(40.2500+111.3523*osc_sp)*1e-9}, 0, {(40.2600+111.3523*osc_sp)*1e-9}, {vdd},
+ {(40.8000+113.9347*osc_sp)*1e-9}, {vdd}, {(40.8100+113.9347*osc_sp)*1e-9}, 0,
+ {(41.3500+116.5459*osc_sp)*1e-9}, 0, {(41.3600+116.5459*osc_sp)*1e-9}, {vdd}, 1000.000e-9, {vdd})
Bb1 b1 0 V = pwl(time, 0.0000e-9, 0, {(4.3000+1.6980*osc_sp)*1e-9}, 0, {(4.3100+1.6980*osc_sp)*1e-9}, {vdd},
+ {(5.4000+3.4921*osc_sp)*1e-9}, {vdd}, {(5.4100+3.4921*osc_sp)*1e-9}, 0, {(6.5000+5.4013*osc_sp)*1e-9}, 0,
+ {(6.5100+5.4013*osc_sp)*1e-9}, {vdd}, {(7.6000+7.4259*osc_sp)*1e-9}, {vdd}, {(7.6100+7.4259*osc_sp)*1e-9}, 0,
+ {(9.2000+10.2885*osc_sp)*1e-9}, 0, {(9.2100+10.2885*osc_sp)*1e-9}, {vdd},
+ {(10.3000+12.5435*osc_sp)*1e-9}, {vdd}, {(10.3100+12.5435*osc_sp)*1e-9}, 0,
+ {(11.4000+14.9137*osc_sp)*1e-9}, 0, {(11.4100+14.9137*osc_sp)*1e-9}, {vdd},
+ {(12.5000+17.3992*osc_sp)*1e-9}, {vdd}, {(12.5100+17.3992*osc_sp)*1e-9}, 0,
+ {(14.1000+20.8764*osc_sp)*1e-9}, 0, {(14.1100+20.8764*osc_sp)*1e-9}, {vdd},
+ {(15.2000+23.5924*osc_sp)*1e-9}, {vdd}, {(15.2100+23.5924*osc_sp)*1e-9}, 0,
+ {(16.3000+26.4236*osc_sp)*1e-9}, 0, {(16.3100+26.4236*osc_sp)*1e-9}, {vdd},
+ {(17.4000+29.3700*osc_sp)*1e-9}, {vdd}, {(17.4100+29.3700*osc_sp)*1e-9}, 0,
+ {(19.0000+33.4618*osc_sp)*1e-9}, 0, {(19.0100+33.4618*osc_sp)*1e-9}, {vdd},
+ {(20.1000+36.6387*osc_sp)*1e-9}, {vdd}, {(20.1100+36.6387*osc_sp)*1e-9}, 0,
+ {(21.2000+39.9309*osc_sp)*1e-9}, 0, {(21.2100+39.9309*osc_sp)*1e-9}, {vdd},
+ {(22.3000+43.3383*osc_sp)*1e-9}, {vdd}, {(22.3100+43.3383*osc_sp)*1e-9}, 0,
+ {(23.9000+48.0447*osc_sp)*1e-9}, 0, {(23.9100+48.0447*osc_sp)*1e-9}, {vdd},
+ {(25.0000+51.6825*osc_sp)*1e-9}, {vdd}, {(25.0100+51.6825*osc_sp)*1e-9}, 0,
+ {(26.1000+55.4356*osc_sp)*1e-9}, 0, {(26.1100+55.4356*osc_sp)*1e-9}, {vdd},
+ {(27.2000+59.3040*osc_sp)*1e-9}, {vdd}, {(27.2100+59.3040*osc_sp)*1e-9}, 0,
+ {(28.8000+64.6250*osc_sp)*1e-9}, 0, {(28.8100+64.6250*osc_sp)*1e-9}, {vdd},
+ {(29.9000+68.7238*osc_sp)*1e-9}, {vdd}, {(29.9100+68.7238*osc_sp)*1e-9}, 0,
+ {(31.0000+72.9379*osc_sp)*1e-9}, 0, {(31.0100+72.9379*osc_sp)*1e-9}, {vdd},
+ {(32.1000+77.2671*osc_sp)*1e-9}, {vdd}, {(32.1100+77.2671*osc_sp)*1e-9}, 0,
+ {(33.7000+83.2028*osc_sp)*1e-9}, 0, {(33.7100+83.2028*osc_sp)*1e-9}, {vdd},
+ {(34.8000+87.7625*osc_sp)*1e-9}, {vdd}, {(34.8100+87.7625*osc_sp)*1e-9}, 0,
+ {(35.9000+92.4375*osc_sp)*1e-9}, 0, {(35.9100+92.4375*osc_sp)*1e-9}, {vdd},
+ {(37.0000+97.2278*osc_sp)*1e-9}, {vdd}, {(37.0100+97.2278*osc_sp)*1e-9}, 0,
+ {(38.6000+103.7780*osc_sp)*1e-9}, 0, {(38.6100+103.7780*osc_sp)*1e-9}, {vdd},
+ {(39.7000+108.7987*osc_sp)*1e-9}, {vdd}, {(39.7100+108.7987*osc_sp)*1e-9}, 0,
+ {(40.8000+113.9347*osc_sp)*1e-9}, 0, {(40.8100+113.9347*osc_sp)*1e-9}, {vdd}, 1000.000e-9, {vdd})
Bb2 b2 0 V = pwl(time, 0.0000e-9, 0, {(5.4000+3.4921*osc_sp)*1e-9}, 0, {(5.4100+3.4921*osc_sp)*1e-9}, {vdd},
+ {(7.6000+7.4259*osc_sp)*1e-9}, {vdd}, {(7.6100+7.4259*osc_sp)*1e-9}, 0, {(10.3000+12.5435*osc_sp)*1e-9}, 0,
+ {(10.3100+12.5435*osc_sp)*1e-9}, {vdd}, {(12.5000+17.3992*osc_sp)*1e-9}, {vdd},
+ {(12.5100+17.3992*osc_sp)*1e-9}, 0, {(15.2000+23.5924*osc_sp)*1e-9}, 0,
+ {(15.2100+23.5924*osc_sp)*1e-9}, {vdd}, {(17.4000+29.3700*osc_sp)*1e-9}, {vdd},
+ {(17.4100+29.3700*osc_sp)*1e-9}, 0, {(20.1000+36.6387*osc_sp)*1e-9}, 0,
+ {(20.1100+36.6387*osc_sp)*1e-9}, {vdd}, {(22.3000+43.3383*osc_sp)*1e-9}, {vdd},
+ {(22.3100+43.3383*osc_sp)*1e-9}, 0, {(25.0000+51.6825*osc_sp)*1e-9}, 0,
+ {(25.0100+51.6825*osc_sp)*1e-9}, {vdd}, {(27.2000+59.3040*osc_sp)*1e-9}, {vdd},
+ {(27.2100+59.3040*osc_sp)*1e-9}, 0, {(29.9000+68.7238*osc_sp)*1e-9}, 0,
+ {(29.9100+68.7238*osc_sp)*1e-9}, {vdd}, {(32.1000+77.2671*osc_sp)*1e-9}, {vdd},
+ {(32.1100+77.2671*osc_sp)*1e-9}, 0, {(34.8000+87.7625*osc_sp)*1e-9}, 0,
+ {(34.8100+87.7625*osc_sp)*1e-9}, {vdd}, {(37.0000+97.2278*osc_sp)*1e-9}, {vdd},
+ {(37.0100+97.2278*osc_sp)*1e-9}, 0, {(39.7000+108.7987*osc_sp)*1e-9}, 0,
+ {(39.7100+108.7987*osc_sp)*1e-9}, {vdd}, 1000.000e-9, {vdd})
Bb3 b3 0 V = pwl(time, 0.0000e-9, 0, {(7.6000+7.4259*osc_sp)*1e-9}, 0, {(7.6100+7.4259*osc_sp)*1e-9}, {vdd},
+ {(12.5000+17.3992*osc_sp)*1e-9}, {vdd}, {(12.5100+17.3992*osc_sp)*1e-9}, 0,
+ {(17.4000+29.3700*osc_sp)*1e-9}, 0, {(17.4100+29.3700*osc_sp)*1e-9}, {vdd},
+ {(22.3000+43.3383*osc_sp)*1e-9}, {vdd}, {(22.3100+43.3383*osc_sp)*1e-9}, 0,
+ {(27.2000+59.3040*osc_sp)*1e-9}, 0, {(27.2100+59.3040*osc_sp)*1e-9}, {vdd},
+ {(32.1000+77.2671*osc_sp)*1e-9}, {vdd}, {(32.1100+77.2671*osc_sp)*1e-9}, 0,
+ {(37.0000+97.2278*osc_sp)*1e-9}, 0, {(37.0100+97.2278*osc_sp)*1e-9}, {vdd}, 1000.000e-9, {vdd})
Bb4 b4 0 V = pwl(time, 0.0000e-9, 0, {(12.5000+17.3992*osc_sp)*1e-9}, 0, {(12.5100+17.3992*osc_sp)*1e-9}, {vdd},
+ {(22.3000+43.3383*osc_sp)*1e-9}, {vdd}, {(22.3100+43.3383*osc_sp)*1e-9}, 0,
+ {(32.1000+77.2671*osc_sp)*1e-9}, 0, {(32.1100+77.2671*osc_sp)*1e-9}, {vdd}, 1000.000e-9, {vdd})
Bb5 b5 0 V = pwl(time, 0.0000e-9, 0, {(22.3000+43.3383*osc_sp)*1e-9}, 0, {(22.3100+43.3383*osc_sp)*1e-9}, {vdd}, 1000.000e-9, {vdd})
Bc vctrl 0 V = pwl(time, 0.0000e-9, {vdd/2}, {(3.0500+0.2750*osc_sp)*1e-9}, {vdd/2}, {(3.0600+0.2750*osc_sp)*1e-9}, {0.2},
+ {(3.3000+0.5596*osc_sp)*1e-9}, {0.2}, {(3.3100+0.5596*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4},
+ {(3.5500+0.8442*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4}, {(3.5600+0.8442*osc_sp)*1e-9}, {vdd/2},
+ {(3.8000+1.1288*osc_sp)*1e-9}, {vdd/2}, {(3.8100+1.1288*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4},
+ {(4.0500+1.4134*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4}, {(4.0600+1.4134*osc_sp)*1e-9}, {vdd-0.2},
+ {(4.3500+1.9922*osc_sp)*1e-9}, {vdd-0.2}, {(4.3600+1.9922*osc_sp)*1e-9}, {vdd/2},
+ {(4.6000+2.2864*osc_sp)*1e-9}, {vdd/2}, {(4.6100+2.2864*osc_sp)*1e-9}, {0.2},
+ {(4.9000+2.8844*osc_sp)*1e-9}, {0.2}, {(4.9100+2.8844*osc_sp)*1e-9}, {vdd/2},
+ {(5.1500+3.1883*osc_sp)*1e-9}, {vdd/2}, {(5.1600+3.1883*osc_sp)*1e-9}, {vdd-0.2},
+ {(5.4500+3.8055*osc_sp)*1e-9}, {vdd-0.2}, {(5.4600+3.8055*osc_sp)*1e-9}, {vdd/2},
+ {(5.7000+4.1189*osc_sp)*1e-9}, {vdd/2}, {(5.7100+4.1189*osc_sp)*1e-9}, {0.2},
+ {(6.0000+4.7553*osc_sp)*1e-9}, {0.2}, {(6.0100+4.7553*osc_sp)*1e-9}, {vdd/2},
+ {(6.2500+5.0783*osc_sp)*1e-9}, {vdd/2}, {(6.2600+5.0783*osc_sp)*1e-9}, {vdd-0.2},
+ {(6.5500+5.7340*osc_sp)*1e-9}, {vdd-0.2}, {(6.5600+5.7340*osc_sp)*1e-9}, {vdd/2},
+ {(6.8000+6.0666*osc_sp)*1e-9}, {vdd/2}, {(6.8100+6.0666*osc_sp)*1e-9}, {0.2},
+ {(7.1000+6.7414*osc_sp)*1e-9}, {0.2}, {(7.1100+6.7414*osc_sp)*1e-9}, {vdd/2},
+ {(7.3500+7.0837*osc_sp)*1e-9}, {vdd/2}, {(7.3600+7.0837*osc_sp)*1e-9}, {vdd-0.2},
+ {(7.6500+7.7777*osc_sp)*1e-9}, {vdd-0.2}, {(7.6600+7.7777*osc_sp)*1e-9}, {vdd/2},
+ {(7.9000+8.1295*osc_sp)*1e-9}, {vdd/2}, {(7.9100+8.1295*osc_sp)*1e-9}, {0.2},
+ {(8.2000+8.8428*osc_sp)*1e-9}, {0.2}, {(8.2100+8.8428*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4},
+ {(8.4500+9.2042*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4}, {(8.4600+9.2042*osc_sp)*1e-9}, {vdd/2},
+ {(8.7000+9.5656*osc_sp)*1e-9}, {vdd/2}, {(8.7100+9.5656*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4},
+ {(8.9500+9.9271*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4}, {(8.9600+9.9271*osc_sp)*1e-9}, {vdd-0.2},
+ {(9.2500+10.6595*osc_sp)*1e-9}, {vdd-0.2}, {(9.2600+10.6595*osc_sp)*1e-9}, {vdd/2},
+ {(9.5000+11.0306*osc_sp)*1e-9}, {vdd/2}, {(9.5100+11.0306*osc_sp)*1e-9}, {0.2},
+ {(9.8000+11.7822*osc_sp)*1e-9}, {0.2}, {(9.8100+11.7822*osc_sp)*1e-9}, {vdd/2},
+ {(10.0500+12.1629*osc_sp)*1e-9}, {vdd/2}, {(10.0600+12.1629*osc_sp)*1e-9}, {vdd-0.2},
+ {(10.3500+12.9337*osc_sp)*1e-9}, {vdd-0.2}, {(10.3600+12.9337*osc_sp)*1e-9}, {vdd/2},
+ {(10.6000+13.3240*osc_sp)*1e-9}, {vdd/2}, {(10.6100+13.3240*osc_sp)*1e-9}, {0.2},
+ {(10.9000+14.1140*osc_sp)*1e-9}, {0.2}, {(10.9100+14.1140*osc_sp)*1e-9}, {vdd/2},
+ {(11.1500+14.5139*osc_sp)*1e-9}, {vdd/2}, {(11.1600+14.5139*osc_sp)*1e-9}, {vdd-0.2},
+ {(11.4500+15.3232*osc_sp)*1e-9}, {vdd-0.2}, {(11.4600+15.3232*osc_sp)*1e-9}, {vdd/2},
+ {(11.7000+15.7326*osc_sp)*1e-9}, {vdd/2}, {(11.7100+15.7326*osc_sp)*1e-9}, {0.2},
+ {(12.0000+16.5611*osc_sp)*1e-9}, {0.2}, {(12.0100+16.5611*osc_sp)*1e-9}, {vdd/2},
+ {(12.2500+16.9802*osc_sp)*1e-9}, {vdd/2}, {(12.2600+16.9802*osc_sp)*1e-9}, {vdd-0.2},
+ {(12.5500+17.8279*osc_sp)*1e-9}, {vdd-0.2}, {(12.5600+17.8279*osc_sp)*1e-9}, {vdd/2},
+ {(12.8000+18.2565*osc_sp)*1e-9}, {vdd/2}, {(12.8100+18.2565*osc_sp)*1e-9}, {0.2},
+ {(13.1000+19.1234*osc_sp)*1e-9}, {0.2}, {(13.1100+19.1234*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4},
+ {(13.3500+19.5617*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4}, {(13.3600+19.5617*osc_sp)*1e-9}, {vdd/2},
+ {(13.6000+19.9999*osc_sp)*1e-9}, {vdd/2}, {(13.6100+19.9999*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4},
+ {(13.8500+20.4382*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4}, {(13.8600+20.4382*osc_sp)*1e-9}, {vdd-0.2},
+ {(14.1500+21.3243*osc_sp)*1e-9}, {vdd-0.2}, {(14.1600+21.3243*osc_sp)*1e-9}, {vdd/2},
+ {(14.4000+21.7721*osc_sp)*1e-9}, {vdd/2}, {(14.4100+21.7721*osc_sp)*1e-9}, {0.2},
+ {(14.7000+22.6775*osc_sp)*1e-9}, {0.2}, {(14.7100+22.6775*osc_sp)*1e-9}, {vdd/2},
+ {(14.9500+23.1349*osc_sp)*1e-9}, {vdd/2}, {(14.9600+23.1349*osc_sp)*1e-9}, {vdd-0.2},
+ {(15.2500+24.0594*osc_sp)*1e-9}, {vdd-0.2}, {(15.2600+24.0594*osc_sp)*1e-9}, {vdd/2},
+ {(15.5000+24.5265*osc_sp)*1e-9}, {vdd/2}, {(15.5100+24.5265*osc_sp)*1e-9}, {0.2},
+ {(15.8000+25.4702*osc_sp)*1e-9}, {0.2}, {(15.8100+25.4702*osc_sp)*1e-9}, {vdd/2},
+ {(16.0500+25.9469*osc_sp)*1e-9}, {vdd/2}, {(16.0600+25.9469*osc_sp)*1e-9}, {vdd-0.2},
+ {(16.3500+26.9098*osc_sp)*1e-9}, {vdd-0.2}, {(16.3600+26.9098*osc_sp)*1e-9}, {vdd/2},
+ {(16.6000+27.3961*osc_sp)*1e-9}, {vdd/2}, {(16.6100+27.3961*osc_sp)*1e-9}, {0.2},
+ {(16.9000+28.3783*osc_sp)*1e-9}, {0.2}, {(16.9100+28.3783*osc_sp)*1e-9}, {vdd/2},
+ {(17.1500+28.8741*osc_sp)*1e-9}, {vdd/2}, {(17.1600+28.8741*osc_sp)*1e-9}, {vdd-0.2},
+ {(17.4500+29.8755*osc_sp)*1e-9}, {vdd-0.2}, {(17.4600+29.8755*osc_sp)*1e-9}, {vdd/2},
+ {(17.7000+30.3810*osc_sp)*1e-9}, {vdd/2}, {(17.7100+30.3810*osc_sp)*1e-9}, {0.2},
+ {(18.0000+31.4015*osc_sp)*1e-9}, {0.2}, {(18.0100+31.4015*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4},
+ {(18.2500+31.9166*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4}, {(18.2600+31.9166*osc_sp)*1e-9}, {vdd/2},
+ {(18.5000+32.4317*osc_sp)*1e-9}, {vdd/2}, {(18.5100+32.4317*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4},
+ {(18.7500+32.9467*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4}, {(18.7600+32.9467*osc_sp)*1e-9}, {vdd-0.2},
+ {(19.0500+33.9865*osc_sp)*1e-9}, {vdd-0.2}, {(19.0600+33.9865*osc_sp)*1e-9}, {vdd/2},
+ {(19.3000+34.5112*osc_sp)*1e-9}, {vdd/2}, {(19.3100+34.5112*osc_sp)*1e-9}, {0.2},
+ {(19.6000+35.5702*osc_sp)*1e-9}, {0.2}, {(19.6100+35.5702*osc_sp)*1e-9}, {vdd/2},
+ {(19.8500+36.1044*osc_sp)*1e-9}, {vdd/2}, {(19.8600+36.1044*osc_sp)*1e-9}, {vdd-0.2},
+ {(20.1500+37.1826*osc_sp)*1e-9}, {vdd-0.2}, {(20.1600+37.1826*osc_sp)*1e-9}, {vdd/2},
+ {(20.4000+37.7265*osc_sp)*1e-9}, {vdd/2}, {(20.4100+37.7265*osc_sp)*1e-9}, {0.2},
+ {(20.7000+38.8239*osc_sp)*1e-9}, {0.2}, {(20.7100+38.8239*osc_sp)*1e-9}, {vdd/2},
+ {(20.9500+39.3774*osc_sp)*1e-9}, {vdd/2}, {(20.9600+39.3774*osc_sp)*1e-9}, {vdd-0.2},
+ {(21.2500+40.4940*osc_sp)*1e-9}, {vdd-0.2}, {(21.2600+40.4940*osc_sp)*1e-9}, {vdd/2},
+ {(21.5000+41.0571*osc_sp)*1e-9}, {vdd/2}, {(21.5100+41.0571*osc_sp)*1e-9}, {0.2},
+ {(21.8000+42.1929*osc_sp)*1e-9}, {0.2}, {(21.8100+42.1929*osc_sp)*1e-9}, {vdd/2},
+ {(22.0500+42.7656*osc_sp)*1e-9}, {vdd/2}, {(22.0600+42.7656*osc_sp)*1e-9}, {vdd-0.2},
+ {(22.3500+43.9206*osc_sp)*1e-9}, {vdd-0.2}, {(22.3600+43.9206*osc_sp)*1e-9}, {vdd/2},
+ {(22.6000+44.5029*osc_sp)*1e-9}, {vdd/2}, {(22.6100+44.5029*osc_sp)*1e-9}, {0.2},
+ {(22.9000+45.6771*osc_sp)*1e-9}, {0.2}, {(22.9100+45.6771*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4},
+ {(23.1500+46.2690*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4}, {(23.1600+46.2690*osc_sp)*1e-9}, {vdd/2},
+ {(23.4000+46.8609*osc_sp)*1e-9}, {vdd/2}, {(23.4100+46.8609*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4},
+ {(23.6500+47.4528*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4}, {(23.6600+47.4528*osc_sp)*1e-9}, {vdd-0.2},
+ {(23.9500+48.6462*osc_sp)*1e-9}, {vdd-0.2}, {(23.9600+48.6462*osc_sp)*1e-9}, {vdd/2},
+ {(24.2000+49.2477*osc_sp)*1e-9}, {vdd/2}, {(24.2100+49.2477*osc_sp)*1e-9}, {0.2},
+ {(24.5000+50.4603*osc_sp)*1e-9}, {0.2}, {(24.5100+50.4603*osc_sp)*1e-9}, {vdd/2},
+ {(24.7500+51.0714*osc_sp)*1e-9}, {vdd/2}, {(24.7600+51.0714*osc_sp)*1e-9}, {vdd-0.2},
+ {(25.0500+52.3033*osc_sp)*1e-9}, {vdd-0.2}, {(25.0600+52.3033*osc_sp)*1e-9}, {vdd/2},
+ {(25.3000+52.9240*osc_sp)*1e-9}, {vdd/2}, {(25.3100+52.9240*osc_sp)*1e-9}, {0.2},
+ {(25.6000+54.1750*osc_sp)*1e-9}, {0.2}, {(25.6100+54.1750*osc_sp)*1e-9}, {vdd/2},
+ {(25.8500+54.8053*osc_sp)*1e-9}, {vdd/2}, {(25.8600+54.8053*osc_sp)*1e-9}, {vdd-0.2},
+ {(26.1500+56.0756*osc_sp)*1e-9}, {vdd-0.2}, {(26.1600+56.0756*osc_sp)*1e-9}, {vdd/2},
+ {(26.4000+56.7155*osc_sp)*1e-9}, {vdd/2}, {(26.4100+56.7155*osc_sp)*1e-9}, {0.2},
+ {(26.7000+58.0049*osc_sp)*1e-9}, {0.2}, {(26.7100+58.0049*osc_sp)*1e-9}, {vdd/2},
+ {(26.9500+58.6544*osc_sp)*1e-9}, {vdd/2}, {(26.9600+58.6544*osc_sp)*1e-9}, {vdd-0.2},
+ {(27.2500+59.9631*osc_sp)*1e-9}, {vdd-0.2}, {(27.2600+59.9631*osc_sp)*1e-9}, {vdd/2},
+ {(27.5000+60.6222*osc_sp)*1e-9}, {vdd/2}, {(27.5100+60.6222*osc_sp)*1e-9}, {0.2},
+ {(27.8000+61.9501*osc_sp)*1e-9}, {0.2}, {(27.8100+61.9501*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4},
+ {(28.0500+62.6188*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4}, {(28.0600+62.6188*osc_sp)*1e-9}, {vdd/2},
+ {(28.3000+63.2875*osc_sp)*1e-9}, {vdd/2}, {(28.3100+63.2875*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4},
+ {(28.5500+63.9563*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4}, {(28.5600+63.9563*osc_sp)*1e-9}, {vdd-0.2},
+ {(28.8500+65.3033*osc_sp)*1e-9}, {vdd-0.2}, {(28.8600+65.3033*osc_sp)*1e-9}, {vdd/2},
+ {(29.1000+65.9817*osc_sp)*1e-9}, {vdd/2}, {(29.1100+65.9817*osc_sp)*1e-9}, {0.2},
+ {(29.4000+67.3479*osc_sp)*1e-9}, {0.2}, {(29.4100+67.3479*osc_sp)*1e-9}, {vdd/2},
+ {(29.6500+68.0359*osc_sp)*1e-9}, {vdd/2}, {(29.6600+68.0359*osc_sp)*1e-9}, {vdd-0.2},
+ {(29.9500+69.4213*osc_sp)*1e-9}, {vdd-0.2}, {(29.9600+69.4213*osc_sp)*1e-9}, {vdd/2},
+ {(30.2000+70.1189*osc_sp)*1e-9}, {vdd/2}, {(30.2100+70.1189*osc_sp)*1e-9}, {0.2},
+ {(30.5000+71.5236*osc_sp)*1e-9}, {0.2}, {(30.5100+71.5236*osc_sp)*1e-9}, {vdd/2},
+ {(30.7500+72.2307*osc_sp)*1e-9}, {vdd/2}, {(30.7600+72.2307*osc_sp)*1e-9}, {vdd-0.2},
+ {(31.0500+73.6546*osc_sp)*1e-9}, {vdd-0.2}, {(31.0600+73.6546*osc_sp)*1e-9}, {vdd/2},
+ {(31.3000+74.3713*osc_sp)*1e-9}, {vdd/2}, {(31.3100+74.3713*osc_sp)*1e-9}, {0.2},
+ {(31.6000+75.8144*osc_sp)*1e-9}, {0.2}, {(31.6100+75.8144*osc_sp)*1e-9}, {vdd/2},
+ {(31.8500+76.5408*osc_sp)*1e-9}, {vdd/2}, {(31.8600+76.5408*osc_sp)*1e-9}, {vdd-0.2},
+ {(32.1500+78.0031*osc_sp)*1e-9}, {vdd-0.2}, {(32.1600+78.0031*osc_sp)*1e-9}, {vdd/2},
+ {(32.4000+78.7390*osc_sp)*1e-9}, {vdd/2}, {(32.4100+78.7390*osc_sp)*1e-9}, {0.2},
+ {(32.7000+80.2206*osc_sp)*1e-9}, {0.2}, {(32.7100+80.2206*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4},
+ {(32.9500+80.9661*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4}, {(32.9600+80.9661*osc_sp)*1e-9}, {vdd/2},
+ {(33.2000+81.7117*osc_sp)*1e-9}, {vdd/2}, {(33.2100+81.7117*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4},
+ {(33.4500+82.4572*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4}, {(33.4600+82.4572*osc_sp)*1e-9}, {vdd-0.2},
+ {(33.7500+83.9579*osc_sp)*1e-9}, {vdd-0.2}, {(33.7600+83.9579*osc_sp)*1e-9}, {vdd/2},
+ {(34.0000+84.7131*osc_sp)*1e-9}, {vdd/2}, {(34.0100+84.7131*osc_sp)*1e-9}, {0.2},
+ {(34.3000+86.2330*osc_sp)*1e-9}, {0.2}, {(34.3100+86.2330*osc_sp)*1e-9}, {vdd/2},
+ {(34.5500+86.9978*osc_sp)*1e-9}, {vdd/2}, {(34.5600+86.9978*osc_sp)*1e-9}, {vdd-0.2},
+ {(34.8500+88.5369*osc_sp)*1e-9}, {vdd-0.2}, {(34.8600+88.5369*osc_sp)*1e-9}, {vdd/2},
+ {(35.1000+89.3113*osc_sp)*1e-9}, {vdd/2}, {(35.1100+89.3113*osc_sp)*1e-9}, {0.2},
+ {(35.4000+90.8696*osc_sp)*1e-9}, {0.2}, {(35.4100+90.8696*osc_sp)*1e-9}, {vdd/2},
+ {(35.6500+91.6536*osc_sp)*1e-9}, {vdd/2}, {(35.6600+91.6536*osc_sp)*1e-9}, {vdd-0.2},
+ {(35.9500+93.2311*osc_sp)*1e-9}, {vdd-0.2}, {(35.9600+93.2311*osc_sp)*1e-9}, {vdd/2},
+ {(36.2000+94.0247*osc_sp)*1e-9}, {vdd/2}, {(36.2100+94.0247*osc_sp)*1e-9}, {0.2},
+ {(36.5000+95.6214*osc_sp)*1e-9}, {0.2}, {(36.5100+95.6214*osc_sp)*1e-9}, {vdd/2},
+ {(36.7500+96.4246*osc_sp)*1e-9}, {vdd/2}, {(36.7600+96.4246*osc_sp)*1e-9}, {vdd-0.2},
+ {(37.0500+98.0406*osc_sp)*1e-9}, {vdd-0.2}, {(37.0600+98.0406*osc_sp)*1e-9}, {vdd/2},
+ {(37.3000+98.8533*osc_sp)*1e-9}, {vdd/2}, {(37.3100+98.8533*osc_sp)*1e-9}, {0.2},
+ {(37.6000+100.4885*osc_sp)*1e-9}, {0.2}, {(37.6100+100.4885*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4},
+ {(37.8500+101.3109*osc_sp)*1e-9}, {0.2+(vdd-0.4)/4}, {(37.8600+101.3109*osc_sp)*1e-9}, {vdd/2},
+ {(38.1000+102.1333*osc_sp)*1e-9}, {vdd/2}, {(38.1100+102.1333*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4},
+ {(38.3500+102.9556*osc_sp)*1e-9}, {vdd-0.2-(vdd-0.4)/4}, {(38.3600+102.9556*osc_sp)*1e-9}, {vdd-0.2},
+ {(38.6500+104.6100*osc_sp)*1e-9}, {vdd-0.2}, {(38.6600+104.6100*osc_sp)*1e-9}, {vdd/2},
+ {(38.9000+105.4420*osc_sp)*1e-9}, {vdd/2}, {(38.9100+105.4420*osc_sp)*1e-9}, {0.2},
+ {(39.2000+107.1156*osc_sp)*1e-9}, {0.2}, {(39.2100+107.1156*osc_sp)*1e-9}, {vdd/2},
+ {(39.4500+107.9571*osc_sp)*1e-9}, {vdd/2}, {(39.4600+107.9571*osc_sp)*1e-9}, {vdd-0.2},
+ {(39.7500+109.6499*osc_sp)*1e-9}, {vdd-0.2}, {(39.7600+109.6499*osc_sp)*1e-9}, {vdd/2},
+ {(40.0000+110.5011*osc_sp)*1e-9}, {vdd/2}, {(40.0100+110.5011*osc_sp)*1e-9}, {0.2},
+ {(40.3000+112.2131*osc_sp)*1e-9}, {0.2}, {(40.3100+112.2131*osc_sp)*1e-9}, {vdd/2},
+ {(40.5500+113.0739*osc_sp)*1e-9}, {vdd/2}, {(40.5600+113.0739*osc_sp)*1e-9}, {vdd-0.2},
+ {(40.8500+114.8051*osc_sp)*1e-9}, {vdd-0.2}, {(40.8600+114.8051*osc_sp)*1e-9}, {vdd/2},
+ {(41.1000+115.6755*osc_sp)*1e-9}, {vdd/2}, {(41.1100+115.6755*osc_sp)*1e-9}, {0.2},
+ {(41.3500+116.5459*osc_sp)*1e-9}, {0.2}, {(41.3600+116.5459*osc_sp)*1e-9}, {vdd/2}, 1000.000e-9, {vdd/2})

.control
set num_threads=1
let osc_sp = @vsp[dc]
let t_stop = (41.6000 + 117.4259*osc_sp)*1e-9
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
