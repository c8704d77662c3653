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
Bb0 b0 0 V = pwl(time, 0.000e-9, 0, 3.325e-9, 0, 3.335e-9, {vdd}, 5.998e-9, {vdd}, 6.008e-9, 0, 7.431e-9, 0, 7.441e-9, {vdd},
+ 8.892e-9, {vdd}, 8.902e-9, 0, 10.382e-9, 0, 10.392e-9, {vdd}, 11.901e-9, {vdd}, 11.911e-9, 0, 13.449e-9, 0,
+ 13.459e-9, {vdd}, 15.026e-9, {vdd}, 15.036e-9, 0, 16.631e-9, 0, 16.641e-9, {vdd}, 19.488e-9, {vdd},
+ 19.498e-9, 0, 21.152e-9, 0, 21.162e-9, {vdd}, 22.843e-9, {vdd}, 22.853e-9, 0, 24.564e-9, 0, 24.574e-9, {vdd},
+ 26.314e-9, {vdd}, 26.324e-9, 0, 28.092e-9, 0, 28.102e-9, {vdd}, 29.899e-9, {vdd}, 29.909e-9, 0, 31.735e-9, 0,
+ 31.745e-9, {vdd}, 34.976e-9, {vdd}, 34.986e-9, 0, 36.870e-9, 0, 36.880e-9, {vdd}, 38.792e-9, {vdd},
+ 38.802e-9, 0, 40.744e-9, 0, 40.754e-9, {vdd}, 42.724e-9, {vdd}, 42.734e-9, 0, 44.732e-9, 0, 44.742e-9, {vdd},
+ 46.770e-9, {vdd}, 46.780e-9, 0, 48.836e-9, 0, 48.846e-9, {vdd}, 52.462e-9, {vdd}, 52.472e-9, 0, 54.586e-9, 0,
+ 54.596e-9, {vdd}, 56.739e-9, {vdd}, 56.749e-9, 0, 58.920e-9, 0, 58.930e-9, {vdd}, 61.131e-9, {vdd},
+ 61.141e-9, 0, 63.370e-9, 0, 63.380e-9, {vdd}, 65.638e-9, {vdd}, 65.648e-9, 0, 67.935e-9, 0, 67.945e-9, {vdd},
+ 71.945e-9, {vdd}, 71.955e-9, 0, 74.299e-9, 0, 74.309e-9, {vdd}, 76.683e-9, {vdd}, 76.693e-9, 0, 79.095e-9, 0,
+ 79.105e-9, {vdd}, 81.536e-9, {vdd}, 81.546e-9, 0, 84.005e-9, 0, 84.015e-9, {vdd}, 86.504e-9, {vdd},
+ 86.514e-9, 0, 89.031e-9, 0, 89.041e-9, {vdd}, 93.425e-9, {vdd}, 93.435e-9, 0, 96.010e-9, 0, 96.020e-9, {vdd},
+ 98.624e-9, {vdd}, 98.634e-9, 0, 101.266e-9, 0, 101.276e-9, {vdd}, 103.938e-9, {vdd}, 103.948e-9, 0,
+ 106.638e-9, 0, 106.648e-9, {vdd}, 109.367e-9, {vdd}, 109.377e-9, 0, 112.125e-9, 0, 112.135e-9, {vdd},
+ 116.903e-9, {vdd}, 116.913e-9, 0, 119.718e-9, 0, 119.728e-9, {vdd}, 122.563e-9, {vdd}, 122.573e-9, 0,
+ 125.436e-9, 0, 125.446e-9, {vdd}, 128.338e-9, {vdd}, 128.348e-9, 0, 131.268e-9, 0, 131.278e-9, {vdd},
+ 134.228e-9, {vdd}, 134.238e-9, 0, 137.216e-9, 0, 137.226e-9, {vdd}, 142.378e-9, {vdd}, 142.388e-9, 0,
+ 145.424e-9, 0, 145.434e-9, {vdd}, 148.499e-9, {vdd}, 148.509e-9, 0, 151.602e-9, 0, 151.612e-9, {vdd},
+ 154.735e-9, {vdd}, 154.745e-9, 0, 157.896e-9, 0, 157.906e-9, {vdd}, 1000.000e-9, {vdd})
Bb1 b1 0 V = pwl(time, 0.000e-9, 0, 5.998e-9, 0, 6.008e-9, {vdd}, 8.892e-9, {vdd}, 8.902e-9, 0, 11.901e-9, 0, 11.911e-9, {vdd},
+ 15.026e-9, {vdd}, 15.036e-9, 0, 19.488e-9, 0, 19.498e-9, {vdd}, 22.843e-9, {vdd}, 22.853e-9, 0, 26.314e-9, 0,
+ 26.324e-9, {vdd}, 29.899e-9, {vdd}, 29.909e-9, 0, 34.976e-9, 0, 34.986e-9, {vdd}, 38.792e-9, {vdd},
+ 38.802e-9, 0, 42.724e-9, 0, 42.734e-9, {vdd}, 46.770e-9, {vdd}, 46.780e-9, 0, 52.462e-9, 0, 52.472e-9, {vdd},
+ 56.739e-9, {vdd}, 56.749e-9, 0, 61.131e-9, 0, 61.141e-9, {vdd}, 65.638e-9, {vdd}, 65.648e-9, 0, 71.945e-9, 0,
+ 71.955e-9, {vdd}, 76.683e-9, {vdd}, 76.693e-9, 0, 81.536e-9, 0, 81.546e-9, {vdd}, 86.504e-9, {vdd},
+ 86.514e-9, 0, 93.425e-9, 0, 93.435e-9, {vdd}, 98.624e-9, {vdd}, 98.634e-9, 0, 103.938e-9, 0,
+ 103.948e-9, {vdd}, 109.367e-9, {vdd}, 109.377e-9, 0, 116.903e-9, 0, 116.913e-9, {vdd}, 122.563e-9, {vdd},
+ 122.573e-9, 0, 128.338e-9, 0, 128.348e-9, {vdd}, 134.228e-9, {vdd}, 134.238e-9, 0, 142.378e-9, 0,
+ 142.388e-9, {vdd}, 148.499e-9, {vdd}, 148.509e-9, 0, 154.735e-9, 0, 154.745e-9, {vdd}, 1000.000e-9, {vdd})
Bb2 b2 0 V = pwl(time, 0.000e-9, 0, 8.892e-9, 0, 8.902e-9, {vdd}, 15.026e-9, {vdd}, 15.036e-9, 0, 22.843e-9, 0, 22.853e-9, {vdd},
+ 29.899e-9, {vdd}, 29.909e-9, 0, 38.792e-9, 0, 38.802e-9, {vdd}, 46.770e-9, {vdd}, 46.780e-9, 0, 56.739e-9, 0,
+ 56.749e-9, {vdd}, 65.638e-9, {vdd}, 65.648e-9, 0, 76.683e-9, 0, 76.693e-9, {vdd}, 86.504e-9, {vdd},
+ 86.514e-9, 0, 98.624e-9, 0, 98.634e-9, {vdd}, 109.367e-9, {vdd}, 109.377e-9, 0, 122.563e-9, 0,
+ 122.573e-9, {vdd}, 134.228e-9, {vdd}, 134.238e-9, 0, 148.499e-9, 0, 148.509e-9, {vdd}, 1000.000e-9, {vdd})
Bb3 b3 0 V = pwl(time, 0.000e-9, 0, 15.026e-9, 0, 15.036e-9, {vdd}, 29.899e-9, {vdd}, 29.909e-9, 0, 46.770e-9, 0, 46.780e-9, {vdd},
+ 65.638e-9, {vdd}, 65.648e-9, 0, 86.504e-9, 0, 86.514e-9, {vdd}, 109.367e-9, {vdd}, 109.377e-9, 0,
+ 134.228e-9, 0, 134.238e-9, {vdd}, 1000.000e-9, {vdd})
Bb4 b4 0 V = pwl(time, 0.000e-9, 0, 29.899e-9, 0, 29.909e-9, {vdd}, 65.638e-9, {vdd}, 65.648e-9, 0, 109.367e-9, 0,
+ 109.377e-9, {vdd}, 1000.000e-9, {vdd})
Bb5 b5 0 V = pwl(time, 0.000e-9, 0, 65.638e-9, 0, 65.648e-9, {vdd}, 1000.000e-9, {vdd})
Bc vctrl 0 V = pwl(time, 0.000e-9, {vdd/2}, 3.325e-9, {vdd/2}, 3.335e-9, {0.2}, 3.860e-9, {0.2}, 3.870e-9, {0.2+(vdd-0.4)/4},
+ 4.394e-9, {0.2+(vdd-0.4)/4}, 4.404e-9, {vdd/2}, 4.929e-9, {vdd/2}, 4.939e-9, {vdd-0.2-(vdd-0.4)/4},
+ 5.463e-9, {vdd-0.2-(vdd-0.4)/4}, 5.473e-9, {vdd-0.2}, 6.342e-9, {vdd-0.2}, 6.352e-9, {vdd/2},
+ 6.886e-9, {vdd/2}, 6.896e-9, {0.2}, 7.784e-9, {0.2}, 7.794e-9, {vdd/2}, 8.338e-9, {vdd/2},
+ 8.348e-9, {vdd-0.2}, 9.255e-9, {vdd-0.2}, 9.265e-9, {vdd/2}, 9.819e-9, {vdd/2}, 9.829e-9, {0.2},
+ 10.755e-9, {0.2}, 10.765e-9, {vdd/2}, 11.328e-9, {vdd/2}, 11.338e-9, {vdd-0.2}, 12.284e-9, {vdd-0.2},
+ 12.294e-9, {vdd/2}, 12.867e-9, {vdd/2}, 12.877e-9, {0.2}, 13.841e-9, {0.2}, 13.851e-9, {vdd/2},
+ 14.434e-9, {vdd/2}, 14.444e-9, {vdd-0.2}, 15.428e-9, {vdd-0.2}, 15.438e-9, {vdd/2}, 16.030e-9, {vdd/2},
+ 16.040e-9, {0.2}, 17.043e-9, {0.2}, 17.053e-9, {0.2+(vdd-0.4)/4}, 17.654e-9, {0.2+(vdd-0.4)/4},
+ 17.664e-9, {vdd/2}, 18.266e-9, {vdd/2}, 18.276e-9, {vdd-0.2-(vdd-0.4)/4}, 18.877e-9, {vdd-0.2-(vdd-0.4)/4},
+ 18.887e-9, {vdd-0.2}, 19.910e-9, {vdd-0.2}, 19.920e-9, {vdd/2}, 20.531e-9, {vdd/2}, 20.541e-9, {0.2},
+ 21.582e-9, {0.2}, 21.592e-9, {vdd/2}, 22.213e-9, {vdd/2}, 22.223e-9, {vdd-0.2}, 23.284e-9, {vdd-0.2},
+ 23.294e-9, {vdd/2}, 23.924e-9, {vdd/2}, 23.934e-9, {0.2}, 25.014e-9, {0.2}, 25.024e-9, {vdd/2},
+ 25.664e-9, {vdd/2}, 25.674e-9, {vdd-0.2}, 26.773e-9, {vdd-0.2}, 26.783e-9, {vdd/2}, 27.433e-9, {vdd/2},
+ 27.443e-9, {0.2}, 28.561e-9, {0.2}, 28.571e-9, {vdd/2}, 29.230e-9, {vdd/2}, 29.240e-9, {vdd-0.2},
+ 30.378e-9, {vdd-0.2}, 30.388e-9, {vdd/2}, 31.057e-9, {vdd/2}, 31.067e-9, {0.2}, 32.223e-9, {0.2},
+ 32.233e-9, {0.2+(vdd-0.4)/4}, 32.912e-9, {0.2+(vdd-0.4)/4}, 32.922e-9, {vdd/2}, 33.600e-9, {vdd/2},
+ 33.610e-9, {vdd-0.2-(vdd-0.4)/4}, 34.288e-9, {vdd-0.2-(vdd-0.4)/4}, 34.298e-9, {vdd-0.2},
+ 35.474e-9, {vdd-0.2}, 35.484e-9, {vdd/2}, 36.172e-9, {vdd/2}, 36.182e-9, {0.2}, 37.377e-9, {0.2},
+ 37.387e-9, {vdd/2}, 38.085e-9, {vdd/2}, 38.095e-9, {vdd-0.2}, 39.309e-9, {vdd-0.2}, 39.319e-9, {vdd/2},
+ 40.027e-9, {vdd/2}, 40.037e-9, {0.2}, 41.270e-9, {0.2}, 41.280e-9, {vdd/2}, 41.997e-9, {vdd/2},
+ 42.007e-9, {vdd-0.2}, 43.260e-9, {vdd-0.2}, 43.270e-9, {vdd/2}, 43.996e-9, {vdd/2}, 44.006e-9, {0.2},
+ 45.278e-9, {0.2}, 45.288e-9, {vdd/2}, 46.024e-9, {vdd/2}, 46.034e-9, {vdd-0.2}, 47.325e-9, {vdd-0.2},
+ 47.335e-9, {vdd/2}, 48.081e-9, {vdd/2}, 48.091e-9, {0.2}, 49.402e-9, {0.2}, 49.412e-9, {0.2+(vdd-0.4)/4},
+ 50.167e-9, {0.2+(vdd-0.4)/4}, 50.177e-9, {vdd/2}, 50.932e-9, {vdd/2}, 50.942e-9, {vdd-0.2-(vdd-0.4)/4},
+ 51.697e-9, {vdd-0.2-(vdd-0.4)/4}, 51.707e-9, {vdd-0.2}, 53.037e-9, {vdd-0.2}, 53.047e-9, {vdd/2},
+ 53.811e-9, {vdd/2}, 53.821e-9, {0.2}, 55.170e-9, {0.2}, 55.180e-9, {vdd/2}, 55.954e-9, {vdd/2},
+ 55.964e-9, {vdd-0.2}, 57.333e-9, {vdd-0.2}, 57.343e-9, {vdd/2}, 58.127e-9, {vdd/2}, 58.137e-9, {0.2},
+ 59.524e-9, {0.2}, 59.534e-9, {vdd/2}, 60.327e-9, {vdd/2}, 60.337e-9, {vdd-0.2}, 61.744e-9, {vdd-0.2},
+ 61.754e-9, {vdd/2}, 62.557e-9, {vdd/2}, 62.567e-9, {0.2}, 63.993e-9, {0.2}, 64.003e-9, {vdd/2},
+ 64.816e-9, {vdd/2}, 64.826e-9, {vdd-0.2}, 66.271e-9, {vdd-0.2}, 66.281e-9, {vdd/2}, 67.103e-9, {vdd/2},
+ 67.113e-9, {0.2}, 68.577e-9, {0.2}, 68.587e-9, {0.2+(vdd-0.4)/4}, 69.419e-9, {0.2+(vdd-0.4)/4},
+ 69.429e-9, {vdd/2}, 70.261e-9, {vdd/2}, 70.271e-9, {vdd-0.2-(vdd-0.4)/4}, 71.103e-9, {vdd-0.2-(vdd-0.4)/4},
+ 71.113e-9, {vdd-0.2}, 72.596e-9, {vdd-0.2}, 72.606e-9, {vdd/2}, 73.448e-9, {vdd/2}, 73.458e-9, {0.2},
+ 74.960e-9, {0.2}, 74.970e-9, {vdd/2}, 75.821e-9, {vdd/2}, 75.831e-9, {vdd-0.2}, 77.353e-9, {vdd-0.2},
+ 77.363e-9, {vdd/2}, 78.224e-9, {vdd/2}, 78.234e-9, {0.2}, 79.775e-9, {0.2}, 79.785e-9, {vdd/2},
+ 80.655e-9, {vdd/2}, 80.665e-9, {vdd-0.2}, 82.226e-9, {vdd-0.2}, 82.236e-9, {vdd/2}, 83.115e-9, {vdd/2},
+ 83.125e-9, {0.2}, 84.705e-9, {0.2}, 84.715e-9, {vdd/2}, 85.604e-9, {vdd/2}, 85.614e-9, {vdd-0.2},
+ 87.213e-9, {vdd-0.2}, 87.223e-9, {vdd/2}, 88.122e-9, {vdd/2}, 88.132e-9, {0.2}, 89.750e-9, {0.2},
+ 89.760e-9, {0.2+(vdd-0.4)/4}, 90.669e-9, {0.2+(vdd-0.4)/4}, 90.679e-9, {vdd/2}, 91.588e-9, {vdd/2},
+ 91.598e-9, {vdd-0.2-(vdd-0.4)/4}, 92.506e-9, {vdd-0.2-(vdd-0.4)/4}, 92.516e-9, {vdd-0.2},
+ 94.153e-9, {vdd-0.2}, 94.163e-9, {vdd/2}, 95.082e-9, {vdd/2}, 95.092e-9, {0.2}, 96.748e-9, {0.2},
+ 96.758e-9, {vdd/2}, 97.686e-9, {vdd/2}, 97.696e-9, {vdd-0.2}, 99.371e-9, {vdd-0.2}, 99.381e-9, {vdd/2},
+ 100.319e-9, {vdd/2}, 100.329e-9, {0.2}, 102.024e-9, {0.2}, 102.034e-9, {vdd/2}, 102.981e-9, {vdd/2},
+ 102.991e-9, {vdd-0.2}, 104.705e-9, {vdd-0.2}, 104.715e-9, {vdd/2}, 105.671e-9, {vdd/2}, 105.681e-9, {0.2},
+ 107.414e-9, {0.2}, 107.424e-9, {vdd/2}, 108.391e-9, {vdd/2}, 108.401e-9, {vdd-0.2}, 110.153e-9, {vdd-0.2},
+ 110.163e-9, {vdd/2}, 111.139e-9, {vdd/2}, 111.149e-9, {0.2}, 112.921e-9, {0.2},
+ 112.931e-9, {0.2+(vdd-0.4)/4}, 113.916e-9, {0.2+(vdd-0.4)/4}, 113.926e-9, {vdd/2}, 114.912e-9, {vdd/2},
+ 114.922e-9, {vdd-0.2-(vdd-0.4)/4}, 115.907e-9, {vdd-0.2-(vdd-0.4)/4}, 115.917e-9, {vdd-0.2},
+ 117.708e-9, {vdd-0.2}, 117.718e-9, {vdd/2}, 118.713e-9, {vdd/2}, 118.723e-9, {0.2}, 120.533e-9, {0.2},
+ 120.543e-9, {vdd/2}, 121.548e-9, {vdd/2}, 121.558e-9, {vdd-0.2}, 123.387e-9, {vdd-0.2}, 123.397e-9, {vdd/2},
+ 124.411e-9, {vdd/2}, 124.421e-9, {0.2}, 126.270e-9, {0.2}, 126.280e-9, {vdd/2}, 127.304e-9, {vdd/2},
+ 127.314e-9, {vdd-0.2}, 129.181e-9, {vdd-0.2}, 129.191e-9, {vdd/2}, 130.225e-9, {vdd/2}, 130.235e-9, {0.2},
+ 132.121e-9, {0.2}, 132.131e-9, {vdd/2}, 133.175e-9, {vdd/2}, 133.185e-9, {vdd-0.2}, 135.091e-9, {vdd-0.2},
+ 135.101e-9, {vdd/2}, 136.153e-9, {vdd/2}, 136.163e-9, {0.2}, 138.088e-9, {0.2},
+ 138.098e-9, {0.2+(vdd-0.4)/4}, 139.161e-9, {0.2+(vdd-0.4)/4}, 139.171e-9, {vdd/2}, 140.233e-9, {vdd/2},
+ 140.243e-9, {vdd-0.2-(vdd-0.4)/4}, 141.306e-9, {vdd-0.2-(vdd-0.4)/4}, 141.316e-9, {vdd-0.2},
+ 143.260e-9, {vdd-0.2}, 143.270e-9, {vdd/2}, 144.342e-9, {vdd/2}, 144.352e-9, {0.2}, 146.316e-9, {0.2},
+ 146.326e-9, {vdd/2}, 147.407e-9, {vdd/2}, 147.417e-9, {vdd-0.2}, 149.400e-9, {vdd-0.2}, 149.410e-9, {vdd/2},
+ 150.501e-9, {vdd/2}, 150.511e-9, {0.2}, 152.513e-9, {0.2}, 152.523e-9, {vdd/2}, 153.624e-9, {vdd/2},
+ 153.634e-9, {vdd-0.2}, 155.655e-9, {vdd-0.2}, 155.665e-9, {vdd/2}, 156.775e-9, {vdd/2}, 156.785e-9, {0.2},
+ 157.896e-9, {0.2}, 157.906e-9, {vdd/2}, 1000.000e-9, {vdd/2})

.control
set num_threads=1
* steps of 2 ps at most: 39 a period at the fastest band (12.8 GHz, ff); 4 ps aborts on this kit (design
* failures, Oscillator)
tran 1p 159.026n 0 2p
set wr_singlescale
set wr_vecnames
wrdata osc_wave.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(vctrl) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) i(Vdd)
let t_end = time[length(time)-1]*1e9
echo "osc_t_end_ns = $&t_end"
echo "osc_t_stop_ns = 159.026"
.endc
.end
