saved-band osc: 64 bands over the control window, bias + vco_vi + ring in one transient
* ----------------------------------------------------------------------------
* osc: band table of the oscillator, written by bench/osc_gen.py
* ----------------------------------------------------------------------------
* generated: python3 bench/osc_gen.py > bench/osc.sp (edit the generator, not this file)
* levels: codes 0 and 63 at vcal; codes 1..62 at 0.20, vcal, vdd - 0.20; codes 1, 9, .., 57 also at
* 0.20 + w/4 and vdd - 0.20 - w/4 (w = vdd - 0.40, the control window); each level lasts its settling
* (50 ps after a code step, 250 ps after a vctrl step) plus 1.1 periods of its slowest case (ss, doubled
* wires, vctrl = 0.20)
* bias: spice/bias.sp drives i_vco (R3-7); its i_cp and i_amp sink into vdd/2
* loads: four lanes' 2 fF inputs on each ckK; 1 fF divider or counter input on each tap
* output: osc_wave.txt in the run folder; bench/osc_post.py prints the figures
.param mm=0
.include spice/vco_stage.sp
.include spice/cap_bank.sp
.include spice/phase_buf.sp
.include spice/tap_buf.sp
.include spice/vco_vi.sp
.include spice/ring.sp
.include spice/bias.sp

Vdd vdd 0 {vdd}
Vpd pd 0 0
Xb pd i_cp i_amp i_vco vcal vdd 0 bias
Vicp i_cp 0 {vdd/2}
Viamp i_amp 0 {vdd/2}
Ccal vcal 0 {1p*cscale}
Xvi pd vctrl i_vco vtp vtn vdd 0 vco_vi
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
Bb0 b0 0 V = pwl(time, 0.000e-9, 0, 3.325e-9, 0, 3.335e-9, {vdd}, 5.798e-9, {vdd}, 5.808e-9, 0, 7.231e-9, 0, 7.241e-9, {vdd},
+ 8.692e-9, {vdd}, 8.702e-9, 0, 10.182e-9, 0, 10.192e-9, {vdd}, 11.701e-9, {vdd}, 11.711e-9, 0, 13.249e-9, 0,
+ 13.259e-9, {vdd}, 14.826e-9, {vdd}, 14.836e-9, 0, 16.431e-9, 0, 16.441e-9, {vdd}, 19.288e-9, {vdd},
+ 19.298e-9, 0, 20.952e-9, 0, 20.962e-9, {vdd}, 22.643e-9, {vdd}, 22.653e-9, 0, 24.364e-9, 0, 24.374e-9, {vdd},
+ 26.114e-9, {vdd}, 26.124e-9, 0, 27.892e-9, 0, 27.902e-9, {vdd}, 29.699e-9, {vdd}, 29.709e-9, 0, 31.535e-9, 0,
+ 31.545e-9, {vdd}, 34.776e-9, {vdd}, 34.786e-9, 0, 36.670e-9, 0, 36.680e-9, {vdd}, 38.592e-9, {vdd},
+ 38.602e-9, 0, 40.544e-9, 0, 40.554e-9, {vdd}, 42.524e-9, {vdd}, 42.534e-9, 0, 44.532e-9, 0, 44.542e-9, {vdd},
+ 46.570e-9, {vdd}, 46.580e-9, 0, 48.636e-9, 0, 48.646e-9, {vdd}, 52.262e-9, {vdd}, 52.272e-9, 0, 54.386e-9, 0,
+ 54.396e-9, {vdd}, 56.539e-9, {vdd}, 56.549e-9, 0, 58.720e-9, 0, 58.730e-9, {vdd}, 60.931e-9, {vdd},
+ 60.941e-9, 0, 63.170e-9, 0, 63.180e-9, {vdd}, 65.438e-9, {vdd}, 65.448e-9, 0, 67.735e-9, 0, 67.745e-9, {vdd},
+ 71.745e-9, {vdd}, 71.755e-9, 0, 74.099e-9, 0, 74.109e-9, {vdd}, 76.483e-9, {vdd}, 76.493e-9, 0, 78.895e-9, 0,
+ 78.905e-9, {vdd}, 81.336e-9, {vdd}, 81.346e-9, 0, 83.805e-9, 0, 83.815e-9, {vdd}, 86.304e-9, {vdd},
+ 86.314e-9, 0, 88.831e-9, 0, 88.841e-9, {vdd}, 93.225e-9, {vdd}, 93.235e-9, 0, 95.810e-9, 0, 95.820e-9, {vdd},
+ 98.424e-9, {vdd}, 98.434e-9, 0, 101.066e-9, 0, 101.076e-9, {vdd}, 103.738e-9, {vdd}, 103.748e-9, 0,
+ 106.438e-9, 0, 106.448e-9, {vdd}, 109.167e-9, {vdd}, 109.177e-9, 0, 111.925e-9, 0, 111.935e-9, {vdd},
+ 116.703e-9, {vdd}, 116.713e-9, 0, 119.518e-9, 0, 119.528e-9, {vdd}, 122.363e-9, {vdd}, 122.373e-9, 0,
+ 125.236e-9, 0, 125.246e-9, {vdd}, 128.138e-9, {vdd}, 128.148e-9, 0, 131.068e-9, 0, 131.078e-9, {vdd},
+ 134.028e-9, {vdd}, 134.038e-9, 0, 137.016e-9, 0, 137.026e-9, {vdd}, 142.178e-9, {vdd}, 142.188e-9, 0,
+ 145.224e-9, 0, 145.234e-9, {vdd}, 148.299e-9, {vdd}, 148.309e-9, 0, 151.402e-9, 0, 151.412e-9, {vdd},
+ 154.535e-9, {vdd}, 154.545e-9, 0, 157.696e-9, 0, 157.706e-9, {vdd}, 1000.000e-9, {vdd})
Bb1 b1 0 V = pwl(time, 0.000e-9, 0, 5.798e-9, 0, 5.808e-9, {vdd}, 8.692e-9, {vdd}, 8.702e-9, 0, 11.701e-9, 0, 11.711e-9, {vdd},
+ 14.826e-9, {vdd}, 14.836e-9, 0, 19.288e-9, 0, 19.298e-9, {vdd}, 22.643e-9, {vdd}, 22.653e-9, 0, 26.114e-9, 0,
+ 26.124e-9, {vdd}, 29.699e-9, {vdd}, 29.709e-9, 0, 34.776e-9, 0, 34.786e-9, {vdd}, 38.592e-9, {vdd},
+ 38.602e-9, 0, 42.524e-9, 0, 42.534e-9, {vdd}, 46.570e-9, {vdd}, 46.580e-9, 0, 52.262e-9, 0, 52.272e-9, {vdd},
+ 56.539e-9, {vdd}, 56.549e-9, 0, 60.931e-9, 0, 60.941e-9, {vdd}, 65.438e-9, {vdd}, 65.448e-9, 0, 71.745e-9, 0,
+ 71.755e-9, {vdd}, 76.483e-9, {vdd}, 76.493e-9, 0, 81.336e-9, 0, 81.346e-9, {vdd}, 86.304e-9, {vdd},
+ 86.314e-9, 0, 93.225e-9, 0, 93.235e-9, {vdd}, 98.424e-9, {vdd}, 98.434e-9, 0, 103.738e-9, 0,
+ 103.748e-9, {vdd}, 109.167e-9, {vdd}, 109.177e-9, 0, 116.703e-9, 0, 116.713e-9, {vdd}, 122.363e-9, {vdd},
+ 122.373e-9, 0, 128.138e-9, 0, 128.148e-9, {vdd}, 134.028e-9, {vdd}, 134.038e-9, 0, 142.178e-9, 0,
+ 142.188e-9, {vdd}, 148.299e-9, {vdd}, 148.309e-9, 0, 154.535e-9, 0, 154.545e-9, {vdd}, 1000.000e-9, {vdd})
Bb2 b2 0 V = pwl(time, 0.000e-9, 0, 8.692e-9, 0, 8.702e-9, {vdd}, 14.826e-9, {vdd}, 14.836e-9, 0, 22.643e-9, 0, 22.653e-9, {vdd},
+ 29.699e-9, {vdd}, 29.709e-9, 0, 38.592e-9, 0, 38.602e-9, {vdd}, 46.570e-9, {vdd}, 46.580e-9, 0, 56.539e-9, 0,
+ 56.549e-9, {vdd}, 65.438e-9, {vdd}, 65.448e-9, 0, 76.483e-9, 0, 76.493e-9, {vdd}, 86.304e-9, {vdd},
+ 86.314e-9, 0, 98.424e-9, 0, 98.434e-9, {vdd}, 109.167e-9, {vdd}, 109.177e-9, 0, 122.363e-9, 0,
+ 122.373e-9, {vdd}, 134.028e-9, {vdd}, 134.038e-9, 0, 148.299e-9, 0, 148.309e-9, {vdd}, 1000.000e-9, {vdd})
Bb3 b3 0 V = pwl(time, 0.000e-9, 0, 14.826e-9, 0, 14.836e-9, {vdd}, 29.699e-9, {vdd}, 29.709e-9, 0, 46.570e-9, 0, 46.580e-9, {vdd},
+ 65.438e-9, {vdd}, 65.448e-9, 0, 86.304e-9, 0, 86.314e-9, {vdd}, 109.167e-9, {vdd}, 109.177e-9, 0,
+ 134.028e-9, 0, 134.038e-9, {vdd}, 1000.000e-9, {vdd})
Bb4 b4 0 V = pwl(time, 0.000e-9, 0, 29.699e-9, 0, 29.709e-9, {vdd}, 65.438e-9, {vdd}, 65.448e-9, 0, 109.167e-9, 0,
+ 109.177e-9, {vdd}, 1000.000e-9, {vdd})
Bb5 b5 0 V = pwl(time, 0.000e-9, 0, 65.438e-9, 0, 65.448e-9, {vdd}, 1000.000e-9, {vdd})
Bc vctrl 0 V = pwl(time, 0.000e-9, {vdd/2}, 3.325e-9, {vdd/2}, 3.335e-9, {0.2}, 3.660e-9, {0.2}, 3.670e-9, {0.2+(vdd-0.4)/4},
+ 4.194e-9, {0.2+(vdd-0.4)/4}, 4.204e-9, {vdd/2}, 4.729e-9, {vdd/2}, 4.739e-9, {vdd-0.2-(vdd-0.4)/4},
+ 5.263e-9, {vdd-0.2-(vdd-0.4)/4}, 5.273e-9, {vdd-0.2}, 6.142e-9, {vdd-0.2}, 6.152e-9, {vdd/2},
+ 6.686e-9, {vdd/2}, 6.696e-9, {0.2}, 7.584e-9, {0.2}, 7.594e-9, {vdd/2}, 8.138e-9, {vdd/2},
+ 8.148e-9, {vdd-0.2}, 9.055e-9, {vdd-0.2}, 9.065e-9, {vdd/2}, 9.619e-9, {vdd/2}, 9.629e-9, {0.2},
+ 10.555e-9, {0.2}, 10.565e-9, {vdd/2}, 11.128e-9, {vdd/2}, 11.138e-9, {vdd-0.2}, 12.084e-9, {vdd-0.2},
+ 12.094e-9, {vdd/2}, 12.667e-9, {vdd/2}, 12.677e-9, {0.2}, 13.641e-9, {0.2}, 13.651e-9, {vdd/2},
+ 14.234e-9, {vdd/2}, 14.244e-9, {vdd-0.2}, 15.228e-9, {vdd-0.2}, 15.238e-9, {vdd/2}, 15.830e-9, {vdd/2},
+ 15.840e-9, {0.2}, 16.843e-9, {0.2}, 16.853e-9, {0.2+(vdd-0.4)/4}, 17.454e-9, {0.2+(vdd-0.4)/4},
+ 17.464e-9, {vdd/2}, 18.066e-9, {vdd/2}, 18.076e-9, {vdd-0.2-(vdd-0.4)/4}, 18.677e-9, {vdd-0.2-(vdd-0.4)/4},
+ 18.687e-9, {vdd-0.2}, 19.710e-9, {vdd-0.2}, 19.720e-9, {vdd/2}, 20.331e-9, {vdd/2}, 20.341e-9, {0.2},
+ 21.382e-9, {0.2}, 21.392e-9, {vdd/2}, 22.013e-9, {vdd/2}, 22.023e-9, {vdd-0.2}, 23.084e-9, {vdd-0.2},
+ 23.094e-9, {vdd/2}, 23.724e-9, {vdd/2}, 23.734e-9, {0.2}, 24.814e-9, {0.2}, 24.824e-9, {vdd/2},
+ 25.464e-9, {vdd/2}, 25.474e-9, {vdd-0.2}, 26.573e-9, {vdd-0.2}, 26.583e-9, {vdd/2}, 27.233e-9, {vdd/2},
+ 27.243e-9, {0.2}, 28.361e-9, {0.2}, 28.371e-9, {vdd/2}, 29.030e-9, {vdd/2}, 29.040e-9, {vdd-0.2},
+ 30.178e-9, {vdd-0.2}, 30.188e-9, {vdd/2}, 30.857e-9, {vdd/2}, 30.867e-9, {0.2}, 32.023e-9, {0.2},
+ 32.033e-9, {0.2+(vdd-0.4)/4}, 32.712e-9, {0.2+(vdd-0.4)/4}, 32.722e-9, {vdd/2}, 33.400e-9, {vdd/2},
+ 33.410e-9, {vdd-0.2-(vdd-0.4)/4}, 34.088e-9, {vdd-0.2-(vdd-0.4)/4}, 34.098e-9, {vdd-0.2},
+ 35.274e-9, {vdd-0.2}, 35.284e-9, {vdd/2}, 35.972e-9, {vdd/2}, 35.982e-9, {0.2}, 37.177e-9, {0.2},
+ 37.187e-9, {vdd/2}, 37.885e-9, {vdd/2}, 37.895e-9, {vdd-0.2}, 39.109e-9, {vdd-0.2}, 39.119e-9, {vdd/2},
+ 39.827e-9, {vdd/2}, 39.837e-9, {0.2}, 41.070e-9, {0.2}, 41.080e-9, {vdd/2}, 41.797e-9, {vdd/2},
+ 41.807e-9, {vdd-0.2}, 43.060e-9, {vdd-0.2}, 43.070e-9, {vdd/2}, 43.796e-9, {vdd/2}, 43.806e-9, {0.2},
+ 45.078e-9, {0.2}, 45.088e-9, {vdd/2}, 45.824e-9, {vdd/2}, 45.834e-9, {vdd-0.2}, 47.125e-9, {vdd-0.2},
+ 47.135e-9, {vdd/2}, 47.881e-9, {vdd/2}, 47.891e-9, {0.2}, 49.202e-9, {0.2}, 49.212e-9, {0.2+(vdd-0.4)/4},
+ 49.967e-9, {0.2+(vdd-0.4)/4}, 49.977e-9, {vdd/2}, 50.732e-9, {vdd/2}, 50.742e-9, {vdd-0.2-(vdd-0.4)/4},
+ 51.497e-9, {vdd-0.2-(vdd-0.4)/4}, 51.507e-9, {vdd-0.2}, 52.837e-9, {vdd-0.2}, 52.847e-9, {vdd/2},
+ 53.611e-9, {vdd/2}, 53.621e-9, {0.2}, 54.970e-9, {0.2}, 54.980e-9, {vdd/2}, 55.754e-9, {vdd/2},
+ 55.764e-9, {vdd-0.2}, 57.133e-9, {vdd-0.2}, 57.143e-9, {vdd/2}, 57.927e-9, {vdd/2}, 57.937e-9, {0.2},
+ 59.324e-9, {0.2}, 59.334e-9, {vdd/2}, 60.127e-9, {vdd/2}, 60.137e-9, {vdd-0.2}, 61.544e-9, {vdd-0.2},
+ 61.554e-9, {vdd/2}, 62.357e-9, {vdd/2}, 62.367e-9, {0.2}, 63.793e-9, {0.2}, 63.803e-9, {vdd/2},
+ 64.616e-9, {vdd/2}, 64.626e-9, {vdd-0.2}, 66.071e-9, {vdd-0.2}, 66.081e-9, {vdd/2}, 66.903e-9, {vdd/2},
+ 66.913e-9, {0.2}, 68.377e-9, {0.2}, 68.387e-9, {0.2+(vdd-0.4)/4}, 69.219e-9, {0.2+(vdd-0.4)/4},
+ 69.229e-9, {vdd/2}, 70.061e-9, {vdd/2}, 70.071e-9, {vdd-0.2-(vdd-0.4)/4}, 70.903e-9, {vdd-0.2-(vdd-0.4)/4},
+ 70.913e-9, {vdd-0.2}, 72.396e-9, {vdd-0.2}, 72.406e-9, {vdd/2}, 73.248e-9, {vdd/2}, 73.258e-9, {0.2},
+ 74.760e-9, {0.2}, 74.770e-9, {vdd/2}, 75.621e-9, {vdd/2}, 75.631e-9, {vdd-0.2}, 77.153e-9, {vdd-0.2},
+ 77.163e-9, {vdd/2}, 78.024e-9, {vdd/2}, 78.034e-9, {0.2}, 79.575e-9, {0.2}, 79.585e-9, {vdd/2},
+ 80.455e-9, {vdd/2}, 80.465e-9, {vdd-0.2}, 82.026e-9, {vdd-0.2}, 82.036e-9, {vdd/2}, 82.915e-9, {vdd/2},
+ 82.925e-9, {0.2}, 84.505e-9, {0.2}, 84.515e-9, {vdd/2}, 85.404e-9, {vdd/2}, 85.414e-9, {vdd-0.2},
+ 87.013e-9, {vdd-0.2}, 87.023e-9, {vdd/2}, 87.922e-9, {vdd/2}, 87.932e-9, {0.2}, 89.550e-9, {0.2},
+ 89.560e-9, {0.2+(vdd-0.4)/4}, 90.469e-9, {0.2+(vdd-0.4)/4}, 90.479e-9, {vdd/2}, 91.388e-9, {vdd/2},
+ 91.398e-9, {vdd-0.2-(vdd-0.4)/4}, 92.306e-9, {vdd-0.2-(vdd-0.4)/4}, 92.316e-9, {vdd-0.2},
+ 93.953e-9, {vdd-0.2}, 93.963e-9, {vdd/2}, 94.882e-9, {vdd/2}, 94.892e-9, {0.2}, 96.548e-9, {0.2},
+ 96.558e-9, {vdd/2}, 97.486e-9, {vdd/2}, 97.496e-9, {vdd-0.2}, 99.171e-9, {vdd-0.2}, 99.181e-9, {vdd/2},
+ 100.119e-9, {vdd/2}, 100.129e-9, {0.2}, 101.824e-9, {0.2}, 101.834e-9, {vdd/2}, 102.781e-9, {vdd/2},
+ 102.791e-9, {vdd-0.2}, 104.505e-9, {vdd-0.2}, 104.515e-9, {vdd/2}, 105.471e-9, {vdd/2}, 105.481e-9, {0.2},
+ 107.214e-9, {0.2}, 107.224e-9, {vdd/2}, 108.191e-9, {vdd/2}, 108.201e-9, {vdd-0.2}, 109.953e-9, {vdd-0.2},
+ 109.963e-9, {vdd/2}, 110.939e-9, {vdd/2}, 110.949e-9, {0.2}, 112.721e-9, {0.2},
+ 112.731e-9, {0.2+(vdd-0.4)/4}, 113.716e-9, {0.2+(vdd-0.4)/4}, 113.726e-9, {vdd/2}, 114.712e-9, {vdd/2},
+ 114.722e-9, {vdd-0.2-(vdd-0.4)/4}, 115.707e-9, {vdd-0.2-(vdd-0.4)/4}, 115.717e-9, {vdd-0.2},
+ 117.508e-9, {vdd-0.2}, 117.518e-9, {vdd/2}, 118.513e-9, {vdd/2}, 118.523e-9, {0.2}, 120.333e-9, {0.2},
+ 120.343e-9, {vdd/2}, 121.348e-9, {vdd/2}, 121.358e-9, {vdd-0.2}, 123.187e-9, {vdd-0.2}, 123.197e-9, {vdd/2},
+ 124.211e-9, {vdd/2}, 124.221e-9, {0.2}, 126.070e-9, {0.2}, 126.080e-9, {vdd/2}, 127.104e-9, {vdd/2},
+ 127.114e-9, {vdd-0.2}, 128.981e-9, {vdd-0.2}, 128.991e-9, {vdd/2}, 130.025e-9, {vdd/2}, 130.035e-9, {0.2},
+ 131.921e-9, {0.2}, 131.931e-9, {vdd/2}, 132.975e-9, {vdd/2}, 132.985e-9, {vdd-0.2}, 134.891e-9, {vdd-0.2},
+ 134.901e-9, {vdd/2}, 135.953e-9, {vdd/2}, 135.963e-9, {0.2}, 137.888e-9, {0.2},
+ 137.898e-9, {0.2+(vdd-0.4)/4}, 138.961e-9, {0.2+(vdd-0.4)/4}, 138.971e-9, {vdd/2}, 140.033e-9, {vdd/2},
+ 140.043e-9, {vdd-0.2-(vdd-0.4)/4}, 141.106e-9, {vdd-0.2-(vdd-0.4)/4}, 141.116e-9, {vdd-0.2},
+ 143.060e-9, {vdd-0.2}, 143.070e-9, {vdd/2}, 144.142e-9, {vdd/2}, 144.152e-9, {0.2}, 146.116e-9, {0.2},
+ 146.126e-9, {vdd/2}, 147.207e-9, {vdd/2}, 147.217e-9, {vdd-0.2}, 149.200e-9, {vdd-0.2}, 149.210e-9, {vdd/2},
+ 150.301e-9, {vdd/2}, 150.311e-9, {0.2}, 152.313e-9, {0.2}, 152.323e-9, {vdd/2}, 153.424e-9, {vdd/2},
+ 153.434e-9, {vdd-0.2}, 155.455e-9, {vdd-0.2}, 155.465e-9, {vdd/2}, 156.575e-9, {vdd/2}, 156.585e-9, {0.2},
+ 157.696e-9, {0.2}, 157.706e-9, {vdd/2}, 1000.000e-9, {vdd/2})

.control
set num_threads=1
* steps of 2 ps at most: 44 a period at the fastest band (ff); 4 ps aborts on this kit (doc/failures.md)
tran 1p 158.826n 0 2p
set wr_singlescale
set wr_vecnames
wrdata osc_wave.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(vctrl) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) i(Vdd)
let t_end = time[length(time)-1]*1e9
echo "osc_t_end_ns = $&t_end"
echo "osc_t_stop_ns = 158.826"
.endc
.end
