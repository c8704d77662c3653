saved-band osc: 64 bands over the control window, ring + vco_vi + banks in one transient
* One transient steps the band code (b5..b0) and vctrl by PWL sources: every code 0..63 at vcal = vdd/2, codes
* 1..62 also at the window's ends (0.20 and vdd - 0.20), and codes 1 9 17 25 33 41 49 57 62 also at vcal -+ 50 mV
* (Kv/f, DR5). Each level lasts 60 ps of settling plus 1.2 periods of its slowest case (ss, doubled wires,
* vctrl = 0.20): 0.31 ns at code 0 up to 0.74 ns at code 63; per code the order is 0.20, (vcal - 50 mV), vcal,
* (vcal + 50 mV), vdd - 0.20. The ring starts from its DC operating point, with no kick: the first level
* (code 0 at vcal) has 1.5 ns more for the start-up.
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
Vb0 b0 0 PWL(0.000n 0 1.810n 0 1.820n {vdd} 3.395n {vdd} 3.405n 0 4.367n 0 4.377n {vdd} 5.360n {vdd} 5.370n 0 6.374n 0
+ 6.384n {vdd} 7.409n {vdd} 7.419n 0 8.465n 0 8.475n {vdd} 9.542n {vdd} 9.552n 0 10.640n 0 10.650n {vdd}
+ 12.500n {vdd} 12.510n 0 13.637n 0 13.647n {vdd} 14.795n {vdd} 14.805n 0 15.974n 0 15.984n {vdd} 17.174n {vdd}
+ 17.184n 0 18.395n 0 18.405n {vdd} 19.637n {vdd} 19.647n 0 20.900n 0 20.910n {vdd} 23.040n {vdd} 23.050n 0
+ 24.345n 0 24.355n {vdd} 25.671n {vdd} 25.681n 0 27.018n 0 27.028n {vdd} 28.386n {vdd} 28.396n 0 29.775n 0
+ 29.785n {vdd} 31.185n {vdd} 31.195n 0 32.616n 0 32.626n {vdd} 35.036n {vdd} 35.046n 0 36.509n 0 36.519n {vdd}
+ 38.003n {vdd} 38.013n 0 39.515n 0 39.525n {vdd} 41.048n {vdd} 41.058n 0 42.602n 0 42.612n {vdd} 44.177n {vdd}
+ 44.187n 0 45.773n 0 45.783n {vdd} 48.468n {vdd} 48.478n 0 50.106n 0 50.116n {vdd} 51.765n {vdd} 51.775n 0
+ 53.445n 0 53.455n {vdd} 55.146n {vdd} 55.156n 0 56.868n 0 56.878n {vdd} 58.611n {vdd} 58.621n 0 60.375n 0
+ 60.385n {vdd} 63.350n {vdd} 63.360n 0 65.156n 0 65.166n {vdd} 66.983n {vdd} 66.993n 0 68.831n 0 68.841n {vdd}
+ 70.697n {vdd} 70.707n 0 72.584n 0 72.594n {vdd} 74.492n {vdd} 74.502n 0 76.421n 0 76.431n {vdd} 79.671n {vdd}
+ 79.681n 0 81.642n 0 81.652n {vdd} 83.634n {vdd} 83.644n 0 85.647n 0 85.657n {vdd} 87.681n {vdd} 87.691n 0
+ 89.736n 0 89.746n {vdd} 91.812n {vdd} 91.822n 0 93.909n 0 93.919n {vdd} 97.439n {vdd} 97.449n 0 99.578n 0
+ 99.588n {vdd} 101.738n {vdd} 101.748n 0 103.919n 0 103.929n {vdd} 106.121n {vdd} 106.131n 0 109.826n 0
+ 109.836n {vdd})
Vb1 b1 0 PWL(0.000n 0 3.395n 0 3.405n {vdd} 5.360n {vdd} 5.370n 0 7.409n 0 7.419n {vdd} 9.542n {vdd} 9.552n 0 12.500n 0
+ 12.510n {vdd} 14.795n {vdd} 14.805n 0 17.174n 0 17.184n {vdd} 19.637n {vdd} 19.647n 0 23.040n 0 23.050n {vdd}
+ 25.671n {vdd} 25.681n 0 28.386n 0 28.396n {vdd} 31.185n {vdd} 31.195n 0 35.036n 0 35.046n {vdd} 38.003n {vdd}
+ 38.013n 0 41.048n 0 41.058n {vdd} 44.177n {vdd} 44.187n 0 48.468n 0 48.478n {vdd} 51.765n {vdd} 51.775n 0
+ 55.146n 0 55.156n {vdd} 58.611n {vdd} 58.621n 0 63.350n 0 63.360n {vdd} 66.983n {vdd} 66.993n 0 70.697n 0
+ 70.707n {vdd} 74.492n {vdd} 74.502n 0 79.671n 0 79.681n {vdd} 83.634n {vdd} 83.644n 0 87.681n 0 87.691n {vdd}
+ 91.812n {vdd} 91.822n 0 97.439n 0 97.449n {vdd} 101.738n {vdd} 101.748n 0 106.121n 0 106.131n {vdd})
Vb2 b2 0 PWL(0.000n 0 5.360n 0 5.370n {vdd} 9.542n {vdd} 9.552n 0 14.795n 0 14.805n {vdd} 19.637n {vdd} 19.647n 0
+ 25.671n 0 25.681n {vdd} 31.185n {vdd} 31.195n 0 38.003n 0 38.013n {vdd} 44.177n {vdd} 44.187n 0 51.765n 0
+ 51.775n {vdd} 58.611n {vdd} 58.621n 0 66.983n 0 66.993n {vdd} 74.492n {vdd} 74.502n 0 83.634n 0 83.644n {vdd}
+ 91.812n {vdd} 91.822n 0 101.738n 0 101.748n {vdd})
Vb3 b3 0 PWL(0.000n 0 9.542n 0 9.552n {vdd} 19.637n {vdd} 19.647n 0 31.185n 0 31.195n {vdd} 44.177n {vdd} 44.187n 0
+ 58.611n 0 58.621n {vdd} 74.492n {vdd} 74.502n 0 91.812n 0 91.822n {vdd})
Vb4 b4 0 PWL(0.000n 0 19.637n 0 19.647n {vdd} 44.177n {vdd} 44.187n 0 74.492n 0 74.502n {vdd})
Vb5 b5 0 PWL(0.000n 0 44.177n 0 44.187n {vdd})
Vc vctrl 0 PWL(0.000n {vdd/2} 1.810n {vdd/2} 1.820n {0.2} 2.127n {0.2} 2.137n {vdd/2-0.05} 2.444n {vdd/2-0.05}
+ 2.454n {vdd/2} 2.761n {vdd/2} 2.771n {vdd/2+0.05} 3.078n {vdd/2+0.05} 3.088n {vdd-0.2} 3.395n {vdd-0.2}
+ 3.405n {0.2} 3.719n {0.2} 3.729n {vdd/2} 4.043n {vdd/2} 4.053n {vdd-0.2} 4.367n {vdd-0.2} 4.377n {0.2}
+ 4.698n {0.2} 4.708n {vdd/2} 5.029n {vdd/2} 5.039n {vdd-0.2} 5.360n {vdd-0.2} 5.370n {0.2} 5.698n {0.2}
+ 5.708n {vdd/2} 6.036n {vdd/2} 6.046n {vdd-0.2} 6.374n {vdd-0.2} 6.384n {0.2} 6.719n {0.2} 6.729n {vdd/2}
+ 7.064n {vdd/2} 7.074n {vdd-0.2} 7.409n {vdd-0.2} 7.419n {0.2} 7.761n {0.2} 7.771n {vdd/2} 8.113n {vdd/2}
+ 8.123n {vdd-0.2} 8.465n {vdd-0.2} 8.475n {0.2} 8.824n {0.2} 8.834n {vdd/2} 9.183n {vdd/2} 9.193n {vdd-0.2}
+ 9.542n {vdd-0.2} 9.552n {0.2} 9.908n {0.2} 9.918n {vdd/2} 10.274n {vdd/2} 10.284n {vdd-0.2} 10.640n {vdd-0.2}
+ 10.650n {0.2} 11.012n {0.2} 11.022n {vdd/2-0.05} 11.384n {vdd/2-0.05} 11.394n {vdd/2} 11.756n {vdd/2}
+ 11.766n {vdd/2+0.05} 12.128n {vdd/2+0.05} 12.138n {vdd-0.2} 12.500n {vdd-0.2} 12.510n {0.2} 12.879n {0.2}
+ 12.889n {vdd/2} 13.258n {vdd/2} 13.268n {vdd-0.2} 13.637n {vdd-0.2} 13.647n {0.2} 14.023n {0.2}
+ 14.033n {vdd/2} 14.409n {vdd/2} 14.419n {vdd-0.2} 14.795n {vdd-0.2} 14.805n {0.2} 15.188n {0.2}
+ 15.198n {vdd/2} 15.581n {vdd/2} 15.591n {vdd-0.2} 15.974n {vdd-0.2} 15.984n {0.2} 16.374n {0.2}
+ 16.384n {vdd/2} 16.774n {vdd/2} 16.784n {vdd-0.2} 17.174n {vdd-0.2} 17.184n {0.2} 17.581n {0.2}
+ 17.591n {vdd/2} 17.988n {vdd/2} 17.998n {vdd-0.2} 18.395n {vdd-0.2} 18.405n {0.2} 18.809n {0.2}
+ 18.819n {vdd/2} 19.223n {vdd/2} 19.233n {vdd-0.2} 19.637n {vdd-0.2} 19.647n {0.2} 20.058n {0.2}
+ 20.068n {vdd/2} 20.479n {vdd/2} 20.489n {vdd-0.2} 20.900n {vdd-0.2} 20.910n {0.2} 21.328n {0.2}
+ 21.338n {vdd/2-0.05} 21.756n {vdd/2-0.05} 21.766n {vdd/2} 22.184n {vdd/2} 22.194n {vdd/2+0.05}
+ 22.612n {vdd/2+0.05} 22.622n {vdd-0.2} 23.040n {vdd-0.2} 23.050n {0.2} 23.475n {0.2} 23.485n {vdd/2}
+ 23.910n {vdd/2} 23.920n {vdd-0.2} 24.345n {vdd-0.2} 24.355n {0.2} 24.787n {0.2} 24.797n {vdd/2}
+ 25.229n {vdd/2} 25.239n {vdd-0.2} 25.671n {vdd-0.2} 25.681n {0.2} 26.120n {0.2} 26.130n {vdd/2}
+ 26.569n {vdd/2} 26.579n {vdd-0.2} 27.018n {vdd-0.2} 27.028n {0.2} 27.474n {0.2} 27.484n {vdd/2}
+ 27.930n {vdd/2} 27.940n {vdd-0.2} 28.386n {vdd-0.2} 28.396n {0.2} 28.849n {0.2} 28.859n {vdd/2}
+ 29.312n {vdd/2} 29.322n {vdd-0.2} 29.775n {vdd-0.2} 29.785n {0.2} 30.245n {0.2} 30.255n {vdd/2}
+ 30.715n {vdd/2} 30.725n {vdd-0.2} 31.185n {vdd-0.2} 31.195n {0.2} 31.662n {0.2} 31.672n {vdd/2}
+ 32.139n {vdd/2} 32.149n {vdd-0.2} 32.616n {vdd-0.2} 32.626n {0.2} 33.100n {0.2} 33.110n {vdd/2-0.05}
+ 33.584n {vdd/2-0.05} 33.594n {vdd/2} 34.068n {vdd/2} 34.078n {vdd/2+0.05} 34.552n {vdd/2+0.05}
+ 34.562n {vdd-0.2} 35.036n {vdd-0.2} 35.046n {0.2} 35.527n {0.2} 35.537n {vdd/2} 36.018n {vdd/2}
+ 36.028n {vdd-0.2} 36.509n {vdd-0.2} 36.519n {0.2} 37.007n {0.2} 37.017n {vdd/2} 37.505n {vdd/2}
+ 37.515n {vdd-0.2} 38.003n {vdd-0.2} 38.013n {0.2} 38.507n {0.2} 38.517n {vdd/2} 39.011n {vdd/2}
+ 39.021n {vdd-0.2} 39.515n {vdd-0.2} 39.525n {0.2} 40.026n {0.2} 40.036n {vdd/2} 40.537n {vdd/2}
+ 40.547n {vdd-0.2} 41.048n {vdd-0.2} 41.058n {0.2} 41.566n {0.2} 41.576n {vdd/2} 42.084n {vdd/2}
+ 42.094n {vdd-0.2} 42.602n {vdd-0.2} 42.612n {0.2} 43.127n {0.2} 43.137n {vdd/2} 43.652n {vdd/2}
+ 43.662n {vdd-0.2} 44.177n {vdd-0.2} 44.187n {0.2} 44.709n {0.2} 44.719n {vdd/2} 45.241n {vdd/2}
+ 45.251n {vdd-0.2} 45.773n {vdd-0.2} 45.783n {0.2} 46.312n {0.2} 46.322n {vdd/2-0.05} 46.851n {vdd/2-0.05}
+ 46.861n {vdd/2} 47.390n {vdd/2} 47.400n {vdd/2+0.05} 47.929n {vdd/2+0.05} 47.939n {vdd-0.2} 48.468n {vdd-0.2}
+ 48.478n {0.2} 49.014n {0.2} 49.024n {vdd/2} 49.560n {vdd/2} 49.570n {vdd-0.2} 50.106n {vdd-0.2} 50.116n {0.2}
+ 50.659n {0.2} 50.669n {vdd/2} 51.212n {vdd/2} 51.222n {vdd-0.2} 51.765n {vdd-0.2} 51.775n {0.2} 52.325n {0.2}
+ 52.335n {vdd/2} 52.885n {vdd/2} 52.895n {vdd-0.2} 53.445n {vdd-0.2} 53.455n {0.2} 54.012n {0.2}
+ 54.022n {vdd/2} 54.579n {vdd/2} 54.589n {vdd-0.2} 55.146n {vdd-0.2} 55.156n {0.2} 55.720n {0.2}
+ 55.730n {vdd/2} 56.294n {vdd/2} 56.304n {vdd-0.2} 56.868n {vdd-0.2} 56.878n {0.2} 57.449n {0.2}
+ 57.459n {vdd/2} 58.030n {vdd/2} 58.040n {vdd-0.2} 58.611n {vdd-0.2} 58.621n {0.2} 59.199n {0.2}
+ 59.209n {vdd/2} 59.787n {vdd/2} 59.797n {vdd-0.2} 60.375n {vdd-0.2} 60.385n {0.2} 60.970n {0.2}
+ 60.980n {vdd/2-0.05} 61.565n {vdd/2-0.05} 61.575n {vdd/2} 62.160n {vdd/2} 62.170n {vdd/2+0.05}
+ 62.755n {vdd/2+0.05} 62.765n {vdd-0.2} 63.350n {vdd-0.2} 63.360n {0.2} 63.952n {0.2} 63.962n {vdd/2}
+ 64.554n {vdd/2} 64.564n {vdd-0.2} 65.156n {vdd-0.2} 65.166n {0.2} 65.765n {0.2} 65.775n {vdd/2}
+ 66.374n {vdd/2} 66.384n {vdd-0.2} 66.983n {vdd-0.2} 66.993n {0.2} 67.599n {0.2} 67.609n {vdd/2}
+ 68.215n {vdd/2} 68.225n {vdd-0.2} 68.831n {vdd-0.2} 68.841n {0.2} 69.453n {0.2} 69.463n {vdd/2}
+ 70.075n {vdd/2} 70.085n {vdd-0.2} 70.697n {vdd-0.2} 70.707n {0.2} 71.326n {0.2} 71.336n {vdd/2}
+ 71.955n {vdd/2} 71.965n {vdd-0.2} 72.584n {vdd-0.2} 72.594n {0.2} 73.220n {0.2} 73.230n {vdd/2}
+ 73.856n {vdd/2} 73.866n {vdd-0.2} 74.492n {vdd-0.2} 74.502n {0.2} 75.135n {0.2} 75.145n {vdd/2}
+ 75.778n {vdd/2} 75.788n {vdd-0.2} 76.421n {vdd-0.2} 76.431n {0.2} 77.071n {0.2} 77.081n {vdd/2-0.05}
+ 77.721n {vdd/2-0.05} 77.731n {vdd/2} 78.371n {vdd/2} 78.381n {vdd/2+0.05} 79.021n {vdd/2+0.05}
+ 79.031n {vdd-0.2} 79.671n {vdd-0.2} 79.681n {0.2} 80.328n {0.2} 80.338n {vdd/2} 80.985n {vdd/2}
+ 80.995n {vdd-0.2} 81.642n {vdd-0.2} 81.652n {0.2} 82.306n {0.2} 82.316n {vdd/2} 82.970n {vdd/2}
+ 82.980n {vdd-0.2} 83.634n {vdd-0.2} 83.644n {0.2} 84.305n {0.2} 84.315n {vdd/2} 84.976n {vdd/2}
+ 84.986n {vdd-0.2} 85.647n {vdd-0.2} 85.657n {0.2} 86.325n {0.2} 86.335n {vdd/2} 87.003n {vdd/2}
+ 87.013n {vdd-0.2} 87.681n {vdd-0.2} 87.691n {0.2} 88.366n {0.2} 88.376n {vdd/2} 89.051n {vdd/2}
+ 89.061n {vdd-0.2} 89.736n {vdd-0.2} 89.746n {0.2} 90.428n {0.2} 90.438n {vdd/2} 91.120n {vdd/2}
+ 91.130n {vdd-0.2} 91.812n {vdd-0.2} 91.822n {0.2} 92.511n {0.2} 92.521n {vdd/2} 93.210n {vdd/2}
+ 93.220n {vdd-0.2} 93.909n {vdd-0.2} 93.919n {0.2} 94.615n {0.2} 94.625n {vdd/2-0.05} 95.321n {vdd/2-0.05}
+ 95.331n {vdd/2} 96.027n {vdd/2} 96.037n {vdd/2+0.05} 96.733n {vdd/2+0.05} 96.743n {vdd-0.2} 97.439n {vdd-0.2}
+ 97.449n {0.2} 98.152n {0.2} 98.162n {vdd/2} 98.865n {vdd/2} 98.875n {vdd-0.2} 99.578n {vdd-0.2} 99.588n {0.2}
+ 100.298n {0.2} 100.308n {vdd/2} 101.018n {vdd/2} 101.028n {vdd-0.2} 101.738n {vdd-0.2} 101.748n {0.2}
+ 102.465n {0.2} 102.475n {vdd/2} 103.192n {vdd/2} 103.202n {vdd-0.2} 103.919n {vdd-0.2} 103.929n {0.2}
+ 104.653n {0.2} 104.663n {vdd/2} 105.387n {vdd/2} 105.397n {vdd-0.2} 106.121n {vdd-0.2} 106.131n {0.2}
+ 106.862n {0.2} 106.872n {vdd/2-0.05} 107.603n {vdd/2-0.05} 107.613n {vdd/2} 108.344n {vdd/2}
+ 108.354n {vdd/2+0.05} 109.085n {vdd/2+0.05} 109.095n {vdd-0.2} 109.826n {vdd-0.2} 109.836n {vdd/2})

.control
set num_threads=1
* 2 ps steps at most: about 50 a period at 7.5 GHz, 100 at 4 GHz (this kit aborts on i_vco at 4 ps)
tran 1p 110.574n 0 2p
set wr_singlescale
set wr_vecnames
wrdata osc_wave.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(vctrl) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) i(Vdd)
let t_end = time[length(time)-1]*1e9
echo "osc_t_end_ns = $&t_end"
.endc
.end
