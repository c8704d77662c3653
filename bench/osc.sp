saved-band osc: 64 bands over the control window, ring + vco_vi + banks in one transient
* One transient steps the band code (b5..b0) and vctrl by PWL sources: every code 0..63 at vcal = vdd/2, codes
* 1..62 also at the window's ends (0.20 and vdd - 0.20), and codes 1 11 21 31 41 51 62 also at vcal -+ 50 mV
* (Kv/f, DR5). Each level lasts 50 ps of settling plus 1.1 periods of its slowest case (ss, doubled wires,
* vctrl = 0.20, taken as 5.0 GHz / (1 + 3 code / 63)): 0.27 ns at code 0 up to 0.93 ns at code 63; per code the
* order is 0.20, (vcal - 50 mV), vcal, (vcal + 50 mV), vdd - 0.20. The ring starts from its DC operating point,
* with no kick: the first level (code 0 at vcal) has 1.5 ns more for the start-up.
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
Xvi 0 vctrl i_vco vtp vtn vdd 0 vco_vi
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
Vb0 b0 0 PWL(0.000n 0 1.770n 0 1.780n {vdd} 3.170n {vdd} 3.180n 0 4.043n 0 4.053n {vdd} 4.946n {vdd} 4.956n 0 5.882n 0
+ 5.892n {vdd} 6.848n {vdd} 6.858n 0 7.847n 0 7.857n {vdd} 8.876n {vdd} 8.886n 0 9.938n 0 9.948n {vdd}
+ 11.030n {vdd} 11.040n 0 12.155n 0 12.165n {vdd} 14.080n {vdd} 14.090n 0 15.268n 0 15.278n {vdd} 16.486n {vdd}
+ 16.496n 0 17.737n 0 17.747n {vdd} 19.018n {vdd} 19.028n 0 20.332n 0 20.342n {vdd} 21.676n {vdd} 21.686n 0
+ 23.053n 0 23.063n {vdd} 24.460n {vdd} 24.470n 0 25.900n 0 25.910n {vdd} 28.350n {vdd} 28.360n 0 29.850n 0
+ 29.860n {vdd} 31.383n {vdd} 31.393n 0 32.946n 0 32.956n {vdd} 34.542n {vdd} 34.552n 0 36.168n 0 36.178n {vdd}
+ 37.827n {vdd} 37.837n 0 39.516n 0 39.526n {vdd} 41.238n {vdd} 41.248n 0 42.990n 0 43.000n {vdd} 45.965n {vdd}
+ 45.975n 0 47.780n 0 47.790n {vdd} 49.628n {vdd} 49.638n 0 51.506n 0 51.516n {vdd} 53.417n {vdd} 53.427n 0
+ 55.358n 0 55.368n {vdd} 57.332n {vdd} 57.342n 0 59.336n 0 59.346n {vdd} 61.373n {vdd} 61.383n 0 63.440n 0
+ 63.450n {vdd} 66.940n {vdd} 66.950n 0 69.070n 0 69.080n {vdd} 71.230n {vdd} 71.240n 0 73.423n 0 73.433n {vdd}
+ 75.646n {vdd} 75.656n 0 77.902n 0 77.912n {vdd} 80.188n {vdd} 80.198n 0 82.507n 0 82.517n {vdd} 84.856n {vdd}
+ 84.866n 0 87.238n 0 87.248n {vdd} 91.258n {vdd} 91.268n 0 93.703n 0 93.713n {vdd} 96.178n {vdd} 96.188n 0
+ 98.686n 0 98.696n {vdd} 101.224n {vdd} 101.234n 0 103.795n 0 103.805n {vdd} 106.396n {vdd} 106.406n 0
+ 109.030n 0 109.040n {vdd} 111.694n {vdd} 111.704n 0 114.391n 0 114.401n {vdd} 117.118n {vdd} 117.128n 0
+ 121.718n 0 121.728n {vdd})
Vb1 b1 0 PWL(0.000n 0 3.170n 0 3.180n {vdd} 4.946n {vdd} 4.956n 0 6.848n 0 6.858n {vdd} 8.876n {vdd} 8.886n 0 11.030n 0
+ 11.040n {vdd} 14.080n {vdd} 14.090n 0 16.486n 0 16.496n {vdd} 19.018n {vdd} 19.028n 0 21.676n 0 21.686n {vdd}
+ 24.460n {vdd} 24.470n 0 28.350n 0 28.360n {vdd} 31.383n {vdd} 31.393n 0 34.542n 0 34.552n {vdd} 37.827n {vdd}
+ 37.837n 0 41.238n 0 41.248n {vdd} 45.965n {vdd} 45.975n 0 49.628n 0 49.638n {vdd} 53.417n {vdd} 53.427n 0
+ 57.332n 0 57.342n {vdd} 61.373n {vdd} 61.383n 0 66.940n 0 66.950n {vdd} 71.230n {vdd} 71.240n 0 75.646n 0
+ 75.656n {vdd} 80.188n {vdd} 80.198n 0 84.856n 0 84.866n {vdd} 91.258n {vdd} 91.268n 0 96.178n 0 96.188n {vdd}
+ 101.224n {vdd} 101.234n 0 106.396n 0 106.406n {vdd} 111.694n {vdd} 111.704n 0 117.118n 0 117.128n {vdd})
Vb2 b2 0 PWL(0.000n 0 4.946n 0 4.956n {vdd} 8.876n {vdd} 8.886n 0 14.080n 0 14.090n {vdd} 19.018n {vdd} 19.028n 0
+ 24.460n 0 24.470n {vdd} 31.383n {vdd} 31.393n 0 37.827n 0 37.837n {vdd} 45.965n {vdd} 45.975n 0 53.417n 0
+ 53.427n {vdd} 61.373n {vdd} 61.383n 0 71.230n 0 71.240n {vdd} 80.188n {vdd} 80.198n 0 91.258n 0 91.268n {vdd}
+ 101.224n {vdd} 101.234n 0 111.694n 0 111.704n {vdd})
Vb3 b3 0 PWL(0.000n 0 8.876n 0 8.886n {vdd} 19.018n {vdd} 19.028n 0 31.383n 0 31.393n {vdd} 45.965n {vdd} 45.975n 0
+ 61.373n 0 61.383n {vdd} 80.188n {vdd} 80.198n 0 101.224n 0 101.234n {vdd})
Vb4 b4 0 PWL(0.000n 0 19.018n 0 19.028n {vdd} 45.965n {vdd} 45.975n 0 80.188n 0 80.198n {vdd})
Vb5 b5 0 PWL(0.000n 0 45.965n 0 45.975n {vdd})
Vc vctrl 0 PWL(0.000n {vdd/2} 1.770n {vdd/2} 1.780n {0.2} 2.050n {0.2} 2.060n {vdd/2-0.05} 2.330n {vdd/2-0.05}
+ 2.340n {vdd/2} 2.610n {vdd/2} 2.620n {vdd/2+0.05} 2.890n {vdd/2+0.05} 2.900n {vdd-0.2} 3.170n {vdd-0.2}
+ 3.180n {0.2} 3.461n {0.2} 3.471n {vdd/2} 3.752n {vdd/2} 3.762n {vdd-0.2} 4.043n {vdd-0.2} 4.053n {0.2}
+ 4.344n {0.2} 4.354n {vdd/2} 4.645n {vdd/2} 4.655n {vdd-0.2} 4.946n {vdd-0.2} 4.956n {0.2} 5.258n {0.2}
+ 5.268n {vdd/2} 5.570n {vdd/2} 5.580n {vdd-0.2} 5.882n {vdd-0.2} 5.892n {0.2} 6.204n {0.2} 6.214n {vdd/2}
+ 6.526n {vdd/2} 6.536n {vdd-0.2} 6.848n {vdd-0.2} 6.858n {0.2} 7.181n {0.2} 7.191n {vdd/2} 7.514n {vdd/2}
+ 7.524n {vdd-0.2} 7.847n {vdd-0.2} 7.857n {0.2} 8.190n {0.2} 8.200n {vdd/2} 8.533n {vdd/2} 8.543n {vdd-0.2}
+ 8.876n {vdd-0.2} 8.886n {0.2} 9.230n {0.2} 9.240n {vdd/2} 9.584n {vdd/2} 9.594n {vdd-0.2} 9.938n {vdd-0.2}
+ 9.948n {0.2} 10.302n {0.2} 10.312n {vdd/2} 10.666n {vdd/2} 10.676n {vdd-0.2} 11.030n {vdd-0.2} 11.040n {0.2}
+ 11.405n {0.2} 11.415n {vdd/2} 11.780n {vdd/2} 11.790n {vdd-0.2} 12.155n {vdd-0.2} 12.165n {0.2} 12.540n {0.2}
+ 12.550n {vdd/2-0.05} 12.925n {vdd/2-0.05} 12.935n {vdd/2} 13.310n {vdd/2} 13.320n {vdd/2+0.05}
+ 13.695n {vdd/2+0.05} 13.705n {vdd-0.2} 14.080n {vdd-0.2} 14.090n {0.2} 14.476n {0.2} 14.486n {vdd/2}
+ 14.872n {vdd/2} 14.882n {vdd-0.2} 15.268n {vdd-0.2} 15.278n {0.2} 15.674n {0.2} 15.684n {vdd/2}
+ 16.080n {vdd/2} 16.090n {vdd-0.2} 16.486n {vdd-0.2} 16.496n {0.2} 16.903n {0.2} 16.913n {vdd/2}
+ 17.320n {vdd/2} 17.330n {vdd-0.2} 17.737n {vdd-0.2} 17.747n {0.2} 18.164n {0.2} 18.174n {vdd/2}
+ 18.591n {vdd/2} 18.601n {vdd-0.2} 19.018n {vdd-0.2} 19.028n {0.2} 19.456n {0.2} 19.466n {vdd/2}
+ 19.894n {vdd/2} 19.904n {vdd-0.2} 20.332n {vdd-0.2} 20.342n {0.2} 20.780n {0.2} 20.790n {vdd/2}
+ 21.228n {vdd/2} 21.238n {vdd-0.2} 21.676n {vdd-0.2} 21.686n {0.2} 22.135n {0.2} 22.145n {vdd/2}
+ 22.594n {vdd/2} 22.604n {vdd-0.2} 23.053n {vdd-0.2} 23.063n {0.2} 23.522n {0.2} 23.532n {vdd/2}
+ 23.991n {vdd/2} 24.001n {vdd-0.2} 24.460n {vdd-0.2} 24.470n {0.2} 24.940n {0.2} 24.950n {vdd/2}
+ 25.420n {vdd/2} 25.430n {vdd-0.2} 25.900n {vdd-0.2} 25.910n {0.2} 26.390n {0.2} 26.400n {vdd/2-0.05}
+ 26.880n {vdd/2-0.05} 26.890n {vdd/2} 27.370n {vdd/2} 27.380n {vdd/2+0.05} 27.860n {vdd/2+0.05}
+ 27.870n {vdd-0.2} 28.350n {vdd-0.2} 28.360n {0.2} 28.850n {0.2} 28.860n {vdd/2} 29.350n {vdd/2}
+ 29.360n {vdd-0.2} 29.850n {vdd-0.2} 29.860n {0.2} 30.361n {0.2} 30.371n {vdd/2} 30.872n {vdd/2}
+ 30.882n {vdd-0.2} 31.383n {vdd-0.2} 31.393n {0.2} 31.904n {0.2} 31.914n {vdd/2} 32.425n {vdd/2}
+ 32.435n {vdd-0.2} 32.946n {vdd-0.2} 32.956n {0.2} 33.478n {0.2} 33.488n {vdd/2} 34.010n {vdd/2}
+ 34.020n {vdd-0.2} 34.542n {vdd-0.2} 34.552n {0.2} 35.084n {0.2} 35.094n {vdd/2} 35.626n {vdd/2}
+ 35.636n {vdd-0.2} 36.168n {vdd-0.2} 36.178n {0.2} 36.721n {0.2} 36.731n {vdd/2} 37.274n {vdd/2}
+ 37.284n {vdd-0.2} 37.827n {vdd-0.2} 37.837n {0.2} 38.390n {0.2} 38.400n {vdd/2} 38.953n {vdd/2}
+ 38.963n {vdd-0.2} 39.516n {vdd-0.2} 39.526n {0.2} 40.090n {0.2} 40.100n {vdd/2} 40.664n {vdd/2}
+ 40.674n {vdd-0.2} 41.238n {vdd-0.2} 41.248n {0.2} 41.822n {0.2} 41.832n {vdd/2} 42.406n {vdd/2}
+ 42.416n {vdd-0.2} 42.990n {vdd-0.2} 43.000n {0.2} 43.585n {0.2} 43.595n {vdd/2-0.05} 44.180n {vdd/2-0.05}
+ 44.190n {vdd/2} 44.775n {vdd/2} 44.785n {vdd/2+0.05} 45.370n {vdd/2+0.05} 45.380n {vdd-0.2} 45.965n {vdd-0.2}
+ 45.975n {0.2} 46.570n {0.2} 46.580n {vdd/2} 47.175n {vdd/2} 47.185n {vdd-0.2} 47.780n {vdd-0.2} 47.790n {0.2}
+ 48.396n {0.2} 48.406n {vdd/2} 49.012n {vdd/2} 49.022n {vdd-0.2} 49.628n {vdd-0.2} 49.638n {0.2} 50.254n {0.2}
+ 50.264n {vdd/2} 50.880n {vdd/2} 50.890n {vdd-0.2} 51.506n {vdd-0.2} 51.516n {0.2} 52.143n {0.2}
+ 52.153n {vdd/2} 52.780n {vdd/2} 52.790n {vdd-0.2} 53.417n {vdd-0.2} 53.427n {0.2} 54.064n {0.2}
+ 54.074n {vdd/2} 54.711n {vdd/2} 54.721n {vdd-0.2} 55.358n {vdd-0.2} 55.368n {0.2} 56.016n {0.2}
+ 56.026n {vdd/2} 56.674n {vdd/2} 56.684n {vdd-0.2} 57.332n {vdd-0.2} 57.342n {0.2} 58.000n {0.2}
+ 58.010n {vdd/2} 58.668n {vdd/2} 58.678n {vdd-0.2} 59.336n {vdd-0.2} 59.346n {0.2} 60.015n {0.2}
+ 60.025n {vdd/2} 60.694n {vdd/2} 60.704n {vdd-0.2} 61.373n {vdd-0.2} 61.383n {0.2} 62.062n {0.2}
+ 62.072n {vdd/2} 62.751n {vdd/2} 62.761n {vdd-0.2} 63.440n {vdd-0.2} 63.450n {0.2} 64.140n {0.2}
+ 64.150n {vdd/2-0.05} 64.840n {vdd/2-0.05} 64.850n {vdd/2} 65.540n {vdd/2} 65.550n {vdd/2+0.05}
+ 66.240n {vdd/2+0.05} 66.250n {vdd-0.2} 66.940n {vdd-0.2} 66.950n {0.2} 67.650n {0.2} 67.660n {vdd/2}
+ 68.360n {vdd/2} 68.370n {vdd-0.2} 69.070n {vdd-0.2} 69.080n {0.2} 69.790n {0.2} 69.800n {vdd/2}
+ 70.510n {vdd/2} 70.520n {vdd-0.2} 71.230n {vdd-0.2} 71.240n {0.2} 71.961n {0.2} 71.971n {vdd/2}
+ 72.692n {vdd/2} 72.702n {vdd-0.2} 73.423n {vdd-0.2} 73.433n {0.2} 74.164n {0.2} 74.174n {vdd/2}
+ 74.905n {vdd/2} 74.915n {vdd-0.2} 75.646n {vdd-0.2} 75.656n {0.2} 76.398n {0.2} 76.408n {vdd/2}
+ 77.150n {vdd/2} 77.160n {vdd-0.2} 77.902n {vdd-0.2} 77.912n {0.2} 78.664n {0.2} 78.674n {vdd/2}
+ 79.426n {vdd/2} 79.436n {vdd-0.2} 80.188n {vdd-0.2} 80.198n {0.2} 80.961n {0.2} 80.971n {vdd/2}
+ 81.734n {vdd/2} 81.744n {vdd-0.2} 82.507n {vdd-0.2} 82.517n {0.2} 83.290n {0.2} 83.300n {vdd/2}
+ 84.073n {vdd/2} 84.083n {vdd-0.2} 84.856n {vdd-0.2} 84.866n {0.2} 85.650n {0.2} 85.660n {vdd/2}
+ 86.444n {vdd/2} 86.454n {vdd-0.2} 87.238n {vdd-0.2} 87.248n {0.2} 88.042n {0.2} 88.052n {vdd/2-0.05}
+ 88.846n {vdd/2-0.05} 88.856n {vdd/2} 89.650n {vdd/2} 89.660n {vdd/2+0.05} 90.454n {vdd/2+0.05}
+ 90.464n {vdd-0.2} 91.258n {vdd-0.2} 91.268n {0.2} 92.073n {0.2} 92.083n {vdd/2} 92.888n {vdd/2}
+ 92.898n {vdd-0.2} 93.703n {vdd-0.2} 93.713n {0.2} 94.528n {0.2} 94.538n {vdd/2} 95.353n {vdd/2}
+ 95.363n {vdd-0.2} 96.178n {vdd-0.2} 96.188n {0.2} 97.014n {0.2} 97.024n {vdd/2} 97.850n {vdd/2}
+ 97.860n {vdd-0.2} 98.686n {vdd-0.2} 98.696n {0.2} 99.532n {0.2} 99.542n {vdd/2} 100.378n {vdd/2}
+ 100.388n {vdd-0.2} 101.224n {vdd-0.2} 101.234n {0.2} 102.081n {0.2} 102.091n {vdd/2} 102.938n {vdd/2}
+ 102.948n {vdd-0.2} 103.795n {vdd-0.2} 103.805n {0.2} 104.662n {0.2} 104.672n {vdd/2} 105.529n {vdd/2}
+ 105.539n {vdd-0.2} 106.396n {vdd-0.2} 106.406n {0.2} 107.274n {0.2} 107.284n {vdd/2} 108.152n {vdd/2}
+ 108.162n {vdd-0.2} 109.030n {vdd-0.2} 109.040n {0.2} 109.918n {0.2} 109.928n {vdd/2} 110.806n {vdd/2}
+ 110.816n {vdd-0.2} 111.694n {vdd-0.2} 111.704n {0.2} 112.593n {0.2} 112.603n {vdd/2} 113.492n {vdd/2}
+ 113.502n {vdd-0.2} 114.391n {vdd-0.2} 114.401n {0.2} 115.300n {0.2} 115.310n {vdd/2} 116.209n {vdd/2}
+ 116.219n {vdd-0.2} 117.118n {vdd-0.2} 117.128n {0.2} 118.038n {0.2} 118.048n {vdd/2-0.05}
+ 118.958n {vdd/2-0.05} 118.968n {vdd/2} 119.878n {vdd/2} 119.888n {vdd/2+0.05} 120.798n {vdd/2+0.05}
+ 120.808n {vdd-0.2} 121.718n {vdd-0.2} 121.728n {vdd/2})

.control
set num_threads=1
* 2 ps steps at most: 44 a period at the fastest band (11.3 GHz, ff), 100 or more below 5 GHz; at 4 ps
* this kit aborts with "timestep too small" (doc/failures.md)
tran 1p 122.648n 0 2p
set wr_singlescale
set wr_vecnames
wrdata osc_wave.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(vctrl) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) i(Vdd)
let t_end = time[length(time)-1]*1e9
echo "osc_t_end_ns = $&t_end"
.endc
.end
