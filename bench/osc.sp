saved-band osc: 64 bands over the control window, ring + vco_vi + banks in one transient
* One transient steps the band code (b5..b0) and vctrl by PWL sources: every code 0..63 at vcal = vdd/2, codes
* 1..62 also at the window's ends (0.20 and vdd - 0.20), and codes 1 9 17 25 33 41 49 57 62 also at vcal -+ 50 mV
* (Kv/f, DR5). Each level lasts 60 ps of settling plus 1.2 periods of its slowest case (ss, doubled wires,
* vctrl = 0.20): 0.31 ns at code 0 up to 0.74 ns at code 63; per code the order is 0.20, (vcal - 50 mV), vcal,
* (vcal + 50 mV), vdd - 0.20. The ring starts from its DC operating point, with no kick.
* The deck writes the waveforms to osc_wave.txt in its run folder; bench/osc_post.py finds each level from the
* saved code and vctrl, measures f from the eight phases' edges and prints the figures.
* Bias: an ideal 10 uA sink on i_vco, standing in for bias. Loads: four lanes' 2 fF inputs on each ckK; an
* estimated 1 fF divider or counter input on tap0 and tap4.
.param mm=0
.include spice/vco_stage.sp
.include spice/cap_bank.sp
.include spice/phase_buf.sp
.include spice/tap_buf.sp
.include spice/vco_vi.sp
.include spice/ring.sp

Vdd vdd 0 {vdd}
Ivco i_vco 0 10u
Cw_ivco i_vco 0 {0.15f*wirex*cscale}
Xvi vctrl i_vco vtp vtn vdd 0 vco_vi
Xr vtp vtn b0 b1 b2 b3 b4 b5 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap4 vdd 0 ring
Cl0 ck0 0 {4*2f*cscale}
Cl1 ck1 0 {4*2f*cscale}
Cl2 ck2 0 {4*2f*cscale}
Cl3 ck3 0 {4*2f*cscale}
Cl4 ck4 0 {4*2f*cscale}
Cl5 ck5 0 {4*2f*cscale}
Cl6 ck6 0 {4*2f*cscale}
Cl7 ck7 0 {4*2f*cscale}
Ct0 tap0 0 {1f*cscale}
Ct4 tap4 0 {1f*cscale}

* band code and control voltage
Vb0 b0 0 PWL(0.000n 0 0.310n 0 0.320n {vdd} 1.895n {vdd} 1.905n 0 2.867n 0 2.877n {vdd} 3.860n {vdd} 3.870n 0 4.874n 0
+ 4.884n {vdd} 5.909n {vdd} 5.919n 0 6.965n 0 6.975n {vdd} 8.042n {vdd} 8.052n 0 9.140n 0 9.150n {vdd}
+ 11.000n {vdd} 11.010n 0 12.137n 0 12.147n {vdd} 13.295n {vdd} 13.305n 0 14.474n 0 14.484n {vdd} 15.674n {vdd}
+ 15.684n 0 16.895n 0 16.905n {vdd} 18.137n {vdd} 18.147n 0 19.400n 0 19.410n {vdd} 21.540n {vdd} 21.550n 0
+ 22.845n 0 22.855n {vdd} 24.171n {vdd} 24.181n 0 25.518n 0 25.528n {vdd} 26.886n {vdd} 26.896n 0 28.275n 0
+ 28.285n {vdd} 29.685n {vdd} 29.695n 0 31.116n 0 31.126n {vdd} 33.536n {vdd} 33.546n 0 35.009n 0 35.019n {vdd}
+ 36.503n {vdd} 36.513n 0 38.015n 0 38.025n {vdd} 39.548n {vdd} 39.558n 0 41.102n 0 41.112n {vdd} 42.677n {vdd}
+ 42.687n 0 44.273n 0 44.283n {vdd} 46.968n {vdd} 46.978n 0 48.606n 0 48.616n {vdd} 50.265n {vdd} 50.275n 0
+ 51.945n 0 51.955n {vdd} 53.646n {vdd} 53.656n 0 55.368n 0 55.378n {vdd} 57.111n {vdd} 57.121n 0 58.875n 0
+ 58.885n {vdd} 61.850n {vdd} 61.860n 0 63.656n 0 63.666n {vdd} 65.483n {vdd} 65.493n 0 67.331n 0 67.341n {vdd}
+ 69.197n {vdd} 69.207n 0 71.084n 0 71.094n {vdd} 72.992n {vdd} 73.002n 0 74.921n 0 74.931n {vdd} 78.171n {vdd}
+ 78.181n 0 80.142n 0 80.152n {vdd} 82.134n {vdd} 82.144n 0 84.147n 0 84.157n {vdd} 86.181n {vdd} 86.191n 0
+ 88.236n 0 88.246n {vdd} 90.312n {vdd} 90.322n 0 92.409n 0 92.419n {vdd} 95.939n {vdd} 95.949n 0 98.078n 0
+ 98.088n {vdd} 100.238n {vdd} 100.248n 0 102.419n 0 102.429n {vdd} 104.621n {vdd} 104.631n 0 108.326n 0
+ 108.336n {vdd})
Vb1 b1 0 PWL(0.000n 0 1.895n 0 1.905n {vdd} 3.860n {vdd} 3.870n 0 5.909n 0 5.919n {vdd} 8.042n {vdd} 8.052n 0 11.000n 0
+ 11.010n {vdd} 13.295n {vdd} 13.305n 0 15.674n 0 15.684n {vdd} 18.137n {vdd} 18.147n 0 21.540n 0 21.550n {vdd}
+ 24.171n {vdd} 24.181n 0 26.886n 0 26.896n {vdd} 29.685n {vdd} 29.695n 0 33.536n 0 33.546n {vdd} 36.503n {vdd}
+ 36.513n 0 39.548n 0 39.558n {vdd} 42.677n {vdd} 42.687n 0 46.968n 0 46.978n {vdd} 50.265n {vdd} 50.275n 0
+ 53.646n 0 53.656n {vdd} 57.111n {vdd} 57.121n 0 61.850n 0 61.860n {vdd} 65.483n {vdd} 65.493n 0 69.197n 0
+ 69.207n {vdd} 72.992n {vdd} 73.002n 0 78.171n 0 78.181n {vdd} 82.134n {vdd} 82.144n 0 86.181n 0 86.191n {vdd}
+ 90.312n {vdd} 90.322n 0 95.939n 0 95.949n {vdd} 100.238n {vdd} 100.248n 0 104.621n 0 104.631n {vdd})
Vb2 b2 0 PWL(0.000n 0 3.860n 0 3.870n {vdd} 8.042n {vdd} 8.052n 0 13.295n 0 13.305n {vdd} 18.137n {vdd} 18.147n 0
+ 24.171n 0 24.181n {vdd} 29.685n {vdd} 29.695n 0 36.503n 0 36.513n {vdd} 42.677n {vdd} 42.687n 0 50.265n 0
+ 50.275n {vdd} 57.111n {vdd} 57.121n 0 65.483n 0 65.493n {vdd} 72.992n {vdd} 73.002n 0 82.134n 0 82.144n {vdd}
+ 90.312n {vdd} 90.322n 0 100.238n 0 100.248n {vdd})
Vb3 b3 0 PWL(0.000n 0 8.042n 0 8.052n {vdd} 18.137n {vdd} 18.147n 0 29.685n 0 29.695n {vdd} 42.677n {vdd} 42.687n 0
+ 57.111n 0 57.121n {vdd} 72.992n {vdd} 73.002n 0 90.312n 0 90.322n {vdd})
Vb4 b4 0 PWL(0.000n 0 18.137n 0 18.147n {vdd} 42.677n {vdd} 42.687n 0 72.992n 0 73.002n {vdd})
Vb5 b5 0 PWL(0.000n 0 42.677n 0 42.687n {vdd})
Vc vctrl 0 PWL(0.000n {vdd/2} 0.310n {vdd/2} 0.320n {0.2} 0.627n {0.2} 0.637n {vdd/2-0.05} 0.944n {vdd/2-0.05}
+ 0.954n {vdd/2} 1.261n {vdd/2} 1.271n {vdd/2+0.05} 1.578n {vdd/2+0.05} 1.588n {vdd-0.2} 1.895n {vdd-0.2}
+ 1.905n {0.2} 2.219n {0.2} 2.229n {vdd/2} 2.543n {vdd/2} 2.553n {vdd-0.2} 2.867n {vdd-0.2} 2.877n {0.2}
+ 3.198n {0.2} 3.208n {vdd/2} 3.529n {vdd/2} 3.539n {vdd-0.2} 3.860n {vdd-0.2} 3.870n {0.2} 4.198n {0.2}
+ 4.208n {vdd/2} 4.536n {vdd/2} 4.546n {vdd-0.2} 4.874n {vdd-0.2} 4.884n {0.2} 5.219n {0.2} 5.229n {vdd/2}
+ 5.564n {vdd/2} 5.574n {vdd-0.2} 5.909n {vdd-0.2} 5.919n {0.2} 6.261n {0.2} 6.271n {vdd/2} 6.613n {vdd/2}
+ 6.623n {vdd-0.2} 6.965n {vdd-0.2} 6.975n {0.2} 7.324n {0.2} 7.334n {vdd/2} 7.683n {vdd/2} 7.693n {vdd-0.2}
+ 8.042n {vdd-0.2} 8.052n {0.2} 8.408n {0.2} 8.418n {vdd/2} 8.774n {vdd/2} 8.784n {vdd-0.2} 9.140n {vdd-0.2}
+ 9.150n {0.2} 9.512n {0.2} 9.522n {vdd/2-0.05} 9.884n {vdd/2-0.05} 9.894n {vdd/2} 10.256n {vdd/2}
+ 10.266n {vdd/2+0.05} 10.628n {vdd/2+0.05} 10.638n {vdd-0.2} 11.000n {vdd-0.2} 11.010n {0.2} 11.379n {0.2}
+ 11.389n {vdd/2} 11.758n {vdd/2} 11.768n {vdd-0.2} 12.137n {vdd-0.2} 12.147n {0.2} 12.523n {0.2}
+ 12.533n {vdd/2} 12.909n {vdd/2} 12.919n {vdd-0.2} 13.295n {vdd-0.2} 13.305n {0.2} 13.688n {0.2}
+ 13.698n {vdd/2} 14.081n {vdd/2} 14.091n {vdd-0.2} 14.474n {vdd-0.2} 14.484n {0.2} 14.874n {0.2}
+ 14.884n {vdd/2} 15.274n {vdd/2} 15.284n {vdd-0.2} 15.674n {vdd-0.2} 15.684n {0.2} 16.081n {0.2}
+ 16.091n {vdd/2} 16.488n {vdd/2} 16.498n {vdd-0.2} 16.895n {vdd-0.2} 16.905n {0.2} 17.309n {0.2}
+ 17.319n {vdd/2} 17.723n {vdd/2} 17.733n {vdd-0.2} 18.137n {vdd-0.2} 18.147n {0.2} 18.558n {0.2}
+ 18.568n {vdd/2} 18.979n {vdd/2} 18.989n {vdd-0.2} 19.400n {vdd-0.2} 19.410n {0.2} 19.828n {0.2}
+ 19.838n {vdd/2-0.05} 20.256n {vdd/2-0.05} 20.266n {vdd/2} 20.684n {vdd/2} 20.694n {vdd/2+0.05}
+ 21.112n {vdd/2+0.05} 21.122n {vdd-0.2} 21.540n {vdd-0.2} 21.550n {0.2} 21.975n {0.2} 21.985n {vdd/2}
+ 22.410n {vdd/2} 22.420n {vdd-0.2} 22.845n {vdd-0.2} 22.855n {0.2} 23.287n {0.2} 23.297n {vdd/2}
+ 23.729n {vdd/2} 23.739n {vdd-0.2} 24.171n {vdd-0.2} 24.181n {0.2} 24.620n {0.2} 24.630n {vdd/2}
+ 25.069n {vdd/2} 25.079n {vdd-0.2} 25.518n {vdd-0.2} 25.528n {0.2} 25.974n {0.2} 25.984n {vdd/2}
+ 26.430n {vdd/2} 26.440n {vdd-0.2} 26.886n {vdd-0.2} 26.896n {0.2} 27.349n {0.2} 27.359n {vdd/2}
+ 27.812n {vdd/2} 27.822n {vdd-0.2} 28.275n {vdd-0.2} 28.285n {0.2} 28.745n {0.2} 28.755n {vdd/2}
+ 29.215n {vdd/2} 29.225n {vdd-0.2} 29.685n {vdd-0.2} 29.695n {0.2} 30.162n {0.2} 30.172n {vdd/2}
+ 30.639n {vdd/2} 30.649n {vdd-0.2} 31.116n {vdd-0.2} 31.126n {0.2} 31.600n {0.2} 31.610n {vdd/2-0.05}
+ 32.084n {vdd/2-0.05} 32.094n {vdd/2} 32.568n {vdd/2} 32.578n {vdd/2+0.05} 33.052n {vdd/2+0.05}
+ 33.062n {vdd-0.2} 33.536n {vdd-0.2} 33.546n {0.2} 34.027n {0.2} 34.037n {vdd/2} 34.518n {vdd/2}
+ 34.528n {vdd-0.2} 35.009n {vdd-0.2} 35.019n {0.2} 35.507n {0.2} 35.517n {vdd/2} 36.005n {vdd/2}
+ 36.015n {vdd-0.2} 36.503n {vdd-0.2} 36.513n {0.2} 37.007n {0.2} 37.017n {vdd/2} 37.511n {vdd/2}
+ 37.521n {vdd-0.2} 38.015n {vdd-0.2} 38.025n {0.2} 38.526n {0.2} 38.536n {vdd/2} 39.037n {vdd/2}
+ 39.047n {vdd-0.2} 39.548n {vdd-0.2} 39.558n {0.2} 40.066n {0.2} 40.076n {vdd/2} 40.584n {vdd/2}
+ 40.594n {vdd-0.2} 41.102n {vdd-0.2} 41.112n {0.2} 41.627n {0.2} 41.637n {vdd/2} 42.152n {vdd/2}
+ 42.162n {vdd-0.2} 42.677n {vdd-0.2} 42.687n {0.2} 43.209n {0.2} 43.219n {vdd/2} 43.741n {vdd/2}
+ 43.751n {vdd-0.2} 44.273n {vdd-0.2} 44.283n {0.2} 44.812n {0.2} 44.822n {vdd/2-0.05} 45.351n {vdd/2-0.05}
+ 45.361n {vdd/2} 45.890n {vdd/2} 45.900n {vdd/2+0.05} 46.429n {vdd/2+0.05} 46.439n {vdd-0.2} 46.968n {vdd-0.2}
+ 46.978n {0.2} 47.514n {0.2} 47.524n {vdd/2} 48.060n {vdd/2} 48.070n {vdd-0.2} 48.606n {vdd-0.2} 48.616n {0.2}
+ 49.159n {0.2} 49.169n {vdd/2} 49.712n {vdd/2} 49.722n {vdd-0.2} 50.265n {vdd-0.2} 50.275n {0.2} 50.825n {0.2}
+ 50.835n {vdd/2} 51.385n {vdd/2} 51.395n {vdd-0.2} 51.945n {vdd-0.2} 51.955n {0.2} 52.512n {0.2}
+ 52.522n {vdd/2} 53.079n {vdd/2} 53.089n {vdd-0.2} 53.646n {vdd-0.2} 53.656n {0.2} 54.220n {0.2}
+ 54.230n {vdd/2} 54.794n {vdd/2} 54.804n {vdd-0.2} 55.368n {vdd-0.2} 55.378n {0.2} 55.949n {0.2}
+ 55.959n {vdd/2} 56.530n {vdd/2} 56.540n {vdd-0.2} 57.111n {vdd-0.2} 57.121n {0.2} 57.699n {0.2}
+ 57.709n {vdd/2} 58.287n {vdd/2} 58.297n {vdd-0.2} 58.875n {vdd-0.2} 58.885n {0.2} 59.470n {0.2}
+ 59.480n {vdd/2-0.05} 60.065n {vdd/2-0.05} 60.075n {vdd/2} 60.660n {vdd/2} 60.670n {vdd/2+0.05}
+ 61.255n {vdd/2+0.05} 61.265n {vdd-0.2} 61.850n {vdd-0.2} 61.860n {0.2} 62.452n {0.2} 62.462n {vdd/2}
+ 63.054n {vdd/2} 63.064n {vdd-0.2} 63.656n {vdd-0.2} 63.666n {0.2} 64.265n {0.2} 64.275n {vdd/2}
+ 64.874n {vdd/2} 64.884n {vdd-0.2} 65.483n {vdd-0.2} 65.493n {0.2} 66.099n {0.2} 66.109n {vdd/2}
+ 66.715n {vdd/2} 66.725n {vdd-0.2} 67.331n {vdd-0.2} 67.341n {0.2} 67.953n {0.2} 67.963n {vdd/2}
+ 68.575n {vdd/2} 68.585n {vdd-0.2} 69.197n {vdd-0.2} 69.207n {0.2} 69.826n {0.2} 69.836n {vdd/2}
+ 70.455n {vdd/2} 70.465n {vdd-0.2} 71.084n {vdd-0.2} 71.094n {0.2} 71.720n {0.2} 71.730n {vdd/2}
+ 72.356n {vdd/2} 72.366n {vdd-0.2} 72.992n {vdd-0.2} 73.002n {0.2} 73.635n {0.2} 73.645n {vdd/2}
+ 74.278n {vdd/2} 74.288n {vdd-0.2} 74.921n {vdd-0.2} 74.931n {0.2} 75.571n {0.2} 75.581n {vdd/2-0.05}
+ 76.221n {vdd/2-0.05} 76.231n {vdd/2} 76.871n {vdd/2} 76.881n {vdd/2+0.05} 77.521n {vdd/2+0.05}
+ 77.531n {vdd-0.2} 78.171n {vdd-0.2} 78.181n {0.2} 78.828n {0.2} 78.838n {vdd/2} 79.485n {vdd/2}
+ 79.495n {vdd-0.2} 80.142n {vdd-0.2} 80.152n {0.2} 80.806n {0.2} 80.816n {vdd/2} 81.470n {vdd/2}
+ 81.480n {vdd-0.2} 82.134n {vdd-0.2} 82.144n {0.2} 82.805n {0.2} 82.815n {vdd/2} 83.476n {vdd/2}
+ 83.486n {vdd-0.2} 84.147n {vdd-0.2} 84.157n {0.2} 84.825n {0.2} 84.835n {vdd/2} 85.503n {vdd/2}
+ 85.513n {vdd-0.2} 86.181n {vdd-0.2} 86.191n {0.2} 86.866n {0.2} 86.876n {vdd/2} 87.551n {vdd/2}
+ 87.561n {vdd-0.2} 88.236n {vdd-0.2} 88.246n {0.2} 88.928n {0.2} 88.938n {vdd/2} 89.620n {vdd/2}
+ 89.630n {vdd-0.2} 90.312n {vdd-0.2} 90.322n {0.2} 91.011n {0.2} 91.021n {vdd/2} 91.710n {vdd/2}
+ 91.720n {vdd-0.2} 92.409n {vdd-0.2} 92.419n {0.2} 93.115n {0.2} 93.125n {vdd/2-0.05} 93.821n {vdd/2-0.05}
+ 93.831n {vdd/2} 94.527n {vdd/2} 94.537n {vdd/2+0.05} 95.233n {vdd/2+0.05} 95.243n {vdd-0.2} 95.939n {vdd-0.2}
+ 95.949n {0.2} 96.652n {0.2} 96.662n {vdd/2} 97.365n {vdd/2} 97.375n {vdd-0.2} 98.078n {vdd-0.2} 98.088n {0.2}
+ 98.798n {0.2} 98.808n {vdd/2} 99.518n {vdd/2} 99.528n {vdd-0.2} 100.238n {vdd-0.2} 100.248n {0.2}
+ 100.965n {0.2} 100.975n {vdd/2} 101.692n {vdd/2} 101.702n {vdd-0.2} 102.419n {vdd-0.2} 102.429n {0.2}
+ 103.153n {0.2} 103.163n {vdd/2} 103.887n {vdd/2} 103.897n {vdd-0.2} 104.621n {vdd-0.2} 104.631n {0.2}
+ 105.362n {0.2} 105.372n {vdd/2-0.05} 106.103n {vdd/2-0.05} 106.113n {vdd/2} 106.844n {vdd/2}
+ 106.854n {vdd/2+0.05} 107.585n {vdd/2+0.05} 107.595n {vdd-0.2} 108.326n {vdd-0.2} 108.336n {vdd/2})

.control
set num_threads=1
* 2 ps steps at most: about 50 a period at 7.5 GHz, 100 at 4 GHz (this kit aborts on i_vco at 4 ps)
tran 1p 109.074n 0 2p
set wr_singlescale
set wr_vecnames
wrdata osc_wave.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(vctrl) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) i(Vdd)
let t_end = time[length(time)-1]*1e9
echo "osc_t_end_ns = $&t_end"
.endc
.end
