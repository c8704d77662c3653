# saved-band: block benches at the crossings of the corners

Each block's shortest bench, run once outside CI at the four crossings of the corners (design review,
R3-12), by `tools/crossings.py run`; the tables are written from those runs by `tools/crossings.py table`.
A figure in bold missed its row; `no run` marks a run that stopped (abort, too-small step, error) or
printed no such figure. Rows with `at` on a corner parameter (wirex = 2, the pfd's own crossing rows)
are left out; rows that the configuration holds at tt only are shown, marked, and not counted as misses.

| crossing | devices | temp | vdd | R and C |
|---|---|---|---|---|
| sc: slow-cold | SS | -40 C | 0.665 V | x1.2 |
| fh: fast-hot | FF | 125 C | 0.665 V | x0.8 |
| slr: slow, low RC | SS | 125 C | 0.665 V | x0.8 |
| fhr: fast, high RC | FF | -40 C | 0.735 V | x1.2 |

## Current: main at 4f709a8 with the mended pfd (7827f14)

Runs made 2026-12-20 16:02-16:17 on 7827f14 (main at 4f709a8 with this pfd). div, cnt, pfd and pfd_cp were kept from runs at 15:31-16:00 on a snapshot with that day's oscillator (c0225d8), counting (1687859) and pump (cced977) commits, whose deck and blocks are byte for byte those of 7827f14 (the runner compares them). Main at 02b37c5 (the oscillator merged at 16:10) differs from 7827f14 in one comment line of spice/vco_vi.sp, so the osc and ring_start figures stand for it too.

| bench | row | figure | limit | sc | fh | slr | fhr |
|---|---|---|---|---|---|---|---|
| bias | bias_start_ramp | t_start_ramp_ns | <= 50 ns | 15.85 | 10.75 | 13.17 | 13.41 |
| bias | bias_start_pd1 | t_start_pd1_ns | <= 50 ns | 7.902 | 1.073 | 1.373 | 4.831 |
| bias | bias_start_pd2 | t_start_pd2_ns | <= 50 ns | 7.902 | 1.073 | 1.373 | 4.831 |
| bias | bias_power | power_uw | <= 60 uW | 25.13 | **60.29 fail** | 52.69 | 41.3 |
| bias | bias_off | i_off_na | <= 1000 nA | 2.2 | 307 | 153.5 | 2.731 |
| bias | vcal_time_constant | tau_vcal_ns | <= 5 ns | 4.141 | 1.882 | 3.614 | 1.417 |
| bias | vcal_level | vcal_err_mv | <= 5 mV | 1.089 | 3.387 | 3.232 | 1.698 |
| bias | i_cp_range | i_cp_ua | >= 7 and <= 15 uA | 7.97 | 12.9 | 12.32 | 8.846 |
| bias | i_amp_range | i_amp_ua | >= 4 and <= 7 uA | **3.222 fail** | **8.736 fail** | **9.045 fail** | **3.243 fail** |
| bias | i_vco_range | i_vco_ua | >= 8 and <= 12.5 uA | **6.284 fail** | **16.68 fail** | **16.22 fail** | **6.374 fail** |
| bias | bias_run | run_complete | >= 1 | 1 | 1 | 1 | 1 |
| bias_lpf | dr3_vctrl_at_windows | dr3_max_mv | <= 2 mV | 0.00152 | 5.17e-07 | 6.57e-05 | 2.58e-07 |
| bias_lpf | dr3_run | run_complete | >= 1 | 1 | 1 | 1 | 1 |
| pfd | pfd_reset_up | reset_up_ps | >= 30 and <= 60 ps | 50.1 | 39.48 | 46.34 | 41.66 |
| pfd | pfd_reset_dn | reset_dn_ps | >= 30 and <= 60 ps | 50.06 | 39.4 | 46.26 | 41.61 |
| pfd | pfd_path_match | path_match_ps | <= 2 ps | 0.061 | 0.073 | 0.085 | 0.059 |
| pfd | pfd_t_ld | t_ld_ps | >= 70 and <= 130 ps | 113.7 | 90.71 | 99.46 | 104 |
| pfd | pfd_dr1_readings | wrong_readings | <= 0 | 0 | 0 | 0 | 0 |
| pfd | pfd_rst_hold | rst_hold_v | <= 0.05 V | 0.00274 | 0.00308 | 0.0029 | 0.00316 |
| cp | icp_default | icp_ua | >= 45 and <= 55 uA (tt only) | **39.92 fail** | **64.84 fail** | **61.8 fail** | **44.33 fail** |
| cp | icp_isel00 | icp00_ua | >= 22.5 and <= 27.5 uA (tt only) | **19.99 fail** | **32.71 fail** | **31.1 fail** | **22.19 fail** |
| cp | icp_isel10 | icp10_ua | >= 67.5 and <= 82.5 uA (tt only) | **59.9 fail** | **97 fail** | **92.49 fail** | **66.52 fail** |
| cp | icp_isel11 | icp11_ua | >= 90 and <= 110 uA (tt only) | **79.85 fail** | **129.2 fail** | **123.2 fail** | **88.7 fail** |
| cp | icp_r1 | icp_r1_v | >= 0.562 and <= 0.843 V | 0.6611 | 0.7158 | 0.6822 | 0.7341 |
| cp | icp_flat | icp_flat_pct | <= 2 % | 0.3556 | 0.9207 | 1.26 | 0.5146 |
| cp | cp_mismatch | mismatch_pct | <= 5 % | 1.198 | 1.324 | 0.9737 | 1.876 |
| cp | cp_leakage | leak_na | <= 5 nA | 0.03001 | 0.4347 | 0.779 | 0.1028 |
| cp | cp_offset_dummy | servo_offset_mv | <= 10 mV | 2.498 | 4.378 | 6.623 | 2.247 |
| cp | cp_offset_reference | ref_offset_mv | <= 10 mV | 2.099 | 2.188 | 3.197 | 1.86 |
| cp | cp_power | power_uw | <= 150 uW | 38.41 | 68.69 | 65.07 | 47.64 |
| cp | cp_run | run_complete | >= 1 | 1 | 1 | 1 | 1 |
| lpf | lpf_ron_vctrl | ron_vctrl_ohm | <= 1000 ohm | 850 | 495.9 | 807.6 | 358.9 |
| lpf | lpf_ron_c1 | ron_c1_ohm | <= 1000 ohm | 126.9 | 74.29 | 120.8 | 39.41 |
| lpf | lpf_leakage | leak_na | <= 1 nA | 0.1794 | **2.002 fail** | 0.8774 | 0.5932 |
| lpf | lpf_run | run_complete | >= 1 | 1 | 1 | 1 | 1 |
| pfd_cp | pump_offset | pump_offset_ps | <= 5 ps | 0.4013 | 0.464 | 0.9394 | 1.084 |
| pfd_cp | pump_linearity | pump_lin_pct | <= 10 % | 2.796 | 2.616 | 4.186 | 2.356 |
| pfd_cp | pfd_cp_run | run_complete | >= 1 | 1 | 1 | 1 | 1 |
| div | div_slow_end | div_err_slow | <= 0 | 0 | **8 fail** | 0 | 0 |
| div | div_fast_end | div_err_fast | <= 0 | 0 | 0 | 0 | 0 |
| div | div_5ghz | div_err_5g | <= 0 | 0 | 0 | 0 | 0 |
| div | div_complete | run_complete | >= 1 | 1 | 1 | 1 | 1 |
| div | div_release | div_rel_err | <= 0 | 0 | 0 | 0 | 0 |
| cnt | cnt_count | cnt_err | <= 1 quarter cycles | 1 | 1 | 1 | 1 |
| cnt | cnt_quarter_bits | cnt_bits_err | <= 0 | 0 | 0 | 0 | 0 |
| cnt | cnt_hold | cnt_hold_err | <= 0 quarter cycles | 0 | 0 | 0 | 0 |
| cnt | cnt_complete | run_complete | >= 1 | 1 | 1 | 1 | 1 |
| cnt | cnt_count_fast (fck=11500000000.0) | cnt_err | <= 1 quarter cycles | 1 | 1 | 1 | 1 |
| cnt | cnt_quarter_bits_fast (fck=11500000000.0) | cnt_bits_err | <= 0 | 0 | 0 | 0 | 0 |
| ring_start | ring_start_cm | start_ok | >= 12 | 12 | 12 | 12 | 12 |
| ring_start | ring_start_swing | start_swing_min | >= 0.8 | 1.003 | 1.012 | 1.01 | 1.014 |
| osc | range_low | f_lo_ghz | <= 4.0 GHz | 1.587 | 2.922 | 1.978 | 2.655 |
| osc | range_high | f_hi_ghz | >= 5.0 GHz | 8.067 | 9.676 | 7.574 | 11.32 |
| osc | band_overlap | overlap_min_mhz | >= 15.6 MHz | 155.2 | 242.6 | 120.4 | 295.2 |
| osc | bank_low_guard | lo_guard_mhz | >= 0 MHz | 2.38e+03 | 1.05e+03 | 1.99e+03 | 1.31e+03 |
| osc | bank_high_guard | hi_guard_mhz | >= 0 MHz | 3.04e+03 | 4.65e+03 | 2.54e+03 | 6.29e+03 |
| osc | bank_monotonic | mono_min_mhz | >= 0 MHz | 10.61 | 9.04 | 7.44 | 17.83 |
| osc | bank_headroom | headroom_min_mhz | >= 30 MHz | 93.3 | 117.7 | 31.8 | 165.8 |
| osc | vco_gain_vcal | kvf_vcal_mid | >= 0.33 and <= 0.4 1/V (tt only) | **0.4144 fail** | 0.3541 | **0.2674 fail** | 0.3643 |
| osc | vco_gain_span_low | kvf_span_min | >= 0.288 1/V | 0.3428 | 0.3307 | **0.1802 fail** | 0.3465 |
| osc | vco_gain_span_high | kvf_span_max | <= 0.432 1/V | **0.4763 fail** | 0.378 | 0.3457 | 0.3817 |
| osc | vco_gain_window_floor | kvf_win_min | >= 0.18 1/V | 0.2361 | 0.2585 | **0.1029 fail** | 0.2856 |

Runs:

| bench | crossing | parameters | date | commit | wall time | result |
|---|---|---|---|---|---|---|
| bias | fh | plain | 2026-12-20 16:15 | 7827f14 | 15 s | ran to its end |
| bias | fhr | plain | 2026-12-20 16:15 | 7827f14 | 15 s | ran to its end |
| bias | sc | plain | 2026-12-20 16:15 | 7827f14 | 12 s | ran to its end |
| bias | slr | plain | 2026-12-20 16:15 | 7827f14 | 12 s | ran to its end |
| bias_lpf | fh | plain | 2026-12-20 16:16 | 7827f14 | 12 s | ran to its end |
| bias_lpf | fhr | plain | 2026-12-20 16:16 | 7827f14 | 11 s | ran to its end |
| bias_lpf | sc | plain | 2026-12-20 16:16 | 7827f14 | 9 s | ran to its end |
| bias_lpf | slr | plain | 2026-12-20 16:16 | 7827f14 | 11 s | ran to its end |
| cnt | fh | fck=11500000000.0 | 2026-12-20 15:55 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 79 s | ran to its end |
| cnt | fh | plain | 2026-12-20 15:54 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 83 s | ran to its end |
| cnt | fhr | fck=11500000000.0 | 2026-12-20 15:56 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 104 s | ran to its end |
| cnt | fhr | plain | 2026-12-20 15:56 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 103 s | ran to its end |
| cnt | sc | fck=11500000000.0 | 2026-12-20 15:54 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 74 s | ran to its end |
| cnt | sc | plain | 2026-12-20 15:53 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 81 s | ran to its end |
| cnt | slr | fck=11500000000.0 | 2026-12-20 15:56 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 83 s | ran to its end |
| cnt | slr | plain | 2026-12-20 15:55 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 71 s | ran to its end |
| cp | fh | plain | 2026-12-20 16:13 | 7827f14 | 57 s | ran to its end |
| cp | fhr | plain | 2026-12-20 16:14 | 7827f14 | 69 s | ran to its end |
| cp | sc | plain | 2026-12-20 16:13 | 7827f14 | 60 s | ran to its end |
| cp | slr | plain | 2026-12-20 16:14 | 7827f14 | 64 s | ran to its end |
| div | fh | plain | 2026-12-20 15:52 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 98 s | ran to its end |
| div | fhr | plain | 2026-12-20 15:53 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 79 s | ran to its end |
| div | sc | plain | 2026-12-20 15:50 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 121 s | ran to its end |
| div | slr | plain | 2026-12-20 15:52 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 90 s | ran to its end |
| lpf | fh | plain | 2026-12-20 16:16 | 7827f14 | 0 s | ran to its end |
| lpf | fhr | plain | 2026-12-20 16:16 | 7827f14 | 0 s | ran to its end |
| lpf | sc | plain | 2026-12-20 16:16 | 7827f14 | 0 s | ran to its end |
| lpf | slr | plain | 2026-12-20 16:16 | 7827f14 | 0 s | ran to its end |
| osc | fh | plain | 2026-12-20 16:00 | 7827f14 | 560 s | ran to its end |
| osc | fhr | plain | 2026-12-20 16:09 | 7827f14 | 430 s | ran to its end |
| osc | sc | plain | 2026-12-20 16:00 | 7827f14 | 540 s | ran to its end |
| osc | slr | plain | 2026-12-20 16:00 | 7827f14 | 535 s | ran to its end |
| pfd | fh | plain | 2026-12-20 15:59 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 28 s | ran to its end |
| pfd | fhr | plain | 2026-12-20 15:59 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 26 s | ran to its end |
| pfd | sc | plain | 2026-12-20 15:59 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 29 s | ran to its end |
| pfd | slr | plain | 2026-12-20 15:59 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 26 s | ran to its end |
| pfd_cp | fh | plain | 2026-12-20 15:58 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 28 s | ran to its end |
| pfd_cp | fhr | plain | 2026-12-20 15:59 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 30 s | ran to its end |
| pfd_cp | sc | plain | 2026-12-20 15:58 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 33 s | ran to its end |
| pfd_cp | slr | plain | 2026-12-20 15:58 | pfd:b221005+osc:c0225d8+count:1687859+pump:cced977 | 30 s | ran to its end |
| ring_start | fh | plain | 2026-12-20 16:09 | 7827f14 | 131 s | ran to its end |
| ring_start | fhr | plain | 2026-12-20 16:12 | 7827f14 | 94 s | ran to its end |
| ring_start | sc | plain | 2026-12-20 16:09 | 7827f14 | 132 s | ran to its end |
| ring_start | slr | plain | 2026-12-20 16:11 | 7827f14 | 91 s | ran to its end |

Blocks that stop working or miss a row:

- bias: sc (i_amp_range, i_vco_range); fh (bias_power, i_amp_range, i_vco_range); slr (i_amp_range, i_vco_range); fhr (i_amp_range, i_vco_range)
- lpf: fh (lpf_leakage)
- div: fh (div_slow_end)
- osc: sc (vco_gain_span_high); slr (vco_gain_span_low, vco_gain_window_floor)

## Baseline: main at 075ca7a, before this round's blocks

Runs made 2026-12-20 13:59-14:28 on a snapshot of main at 075ca7a: the blocks as the first loop left them, the pfd with its stages starved at vdd/3.

| bench | row | figure | limit | sc | fh | slr | fhr |
|---|---|---|---|---|---|---|---|
| bias | bias_start_ramp | t_start_ramp_ns | <= 50 ns | 18.05 | 10.73 | 13.15 | 15.37 |
| bias | bias_start_pd1 | t_start_pd1_ns | <= 50 ns | 10.78 | 2.055 | 2.914 | 7.356 |
| bias | bias_start_pd2 | t_start_pd2_ns | <= 50 ns | 10.78 | 2.055 | 2.914 | 7.356 |
| bias | bias_power | power_uw | <= 60 uW | 24.49 | 58.12 | 50.62 | 40.78 |
| bias | bias_off | i_off_na | <= 1000 nA | 1.597 | 232.8 | 122.6 | 1.937 |
| bias | vcal_time_constant | tau_vcal_ns | <= 5 ns | 3.133 | 1.403 | 2.691 | 1.056 |
| bias | vcal_level | vcal_err_mv | <= 5 mV | 1.089 | 3.387 | 3.232 | 1.698 |
| bias | i_cp_range | i_cp_ua | >= 7 and <= 15 uA | 7.955 | 12.38 | 12.2 | 8.955 |
| bias | i_amp_range | i_amp_ua | >= 4 and <= 7 uA | **3.222 fail** | **8.736 fail** | **9.045 fail** | **3.243 fail** |
| bias | i_vco_range | i_vco_ua | >= 8 and <= 12.5 uA | **6.284 fail** | **16.68 fail** | **16.22 fail** | **6.374 fail** |
| bias | bias_run | run_complete | >= 1 | 1 | 1 | 1 | 1 |
| bias_lpf | dr3_vctrl_at_windows | dr3_max_mv | <= 2 mV | 3.82e-06 | 9.59e-07 | 8.47e-07 | 2.76e-07 |
| bias_lpf | dr3_run | run_complete | >= 1 | 1 | 1 | 1 | 1 |
| pfd | pfd_reset_up | reset_up_ps | >= 30 and <= 60 ps | **105.2 fail** | 34.06 | 45.67 | 41.11 |
| pfd | pfd_reset_dn | reset_dn_ps | >= 30 and <= 60 ps | **105.2 fail** | 34.05 | 45.65 | 41.09 |
| pfd | pfd_path_match | path_match_ps | <= 2 ps | 0.018 | 0.039 | 0.043 | 0.022 |
| pfd | pfd_t_ld | t_ld_ps | >= 70 and <= 130 ps | **474.9 fail** | **49.15 fail** | 80.36 | 110.8 |
| pfd | pfd_dr1_readings | wrong_readings | <= 0 | **4 fail** | **5 fail** | **2 fail** | 0 |
| pfd | pfd_rst_hold | rst_hold_v | <= 0.05 V | 0.0026 | 0.00363 | 0.00323 | 0.00305 |
| cp | icp_default | icp_ua | >= 45 and <= 55 uA (tt only) | **no run** | **62.03 fail** | **58.71 fail** | **44.99 fail** |
| cp | icp_isel00 | icp00_ua | >= 22.5 and <= 27.5 uA (tt only) | **no run** | **31.12 fail** | **29.43 fail** | **22.49 fail** |
| cp | icp_isel10 | icp10_ua | >= 67.5 and <= 82.5 uA (tt only) | **no run** | **92.96 fail** | **87.99 fail** | **67.48 fail** |
| cp | icp_isel11 | icp11_ua | >= 90 and <= 110 uA (tt only) | **no run** | **123.9 fail** | **117.3 fail** | **89.97 fail** |
| cp | icp_r1 | icp_r1_v | >= 0.854 and <= 1.281 V | **no run** | 1.042 | 0.9863 | 1.134 |
| cp | cp_mismatch | mismatch_pct | <= 5 % | **no run** | 2.192 | 0.5117 | 0.7214 |
| cp | cp_leakage | leak_na | <= 5 nA | **no run** | 0.2219 | 0.8795 | 0.1028 |
| cp | cp_offset_dummy | a1_offset_mv | <= 10 mV | **no run** | **10.57 fail** | 2.358 | 6.96 |
| cp | cp_offset_replica | a2_offset_mv | <= 10 mV | **no run** | **12.44 fail** | 1.701 | 9.223 |
| cp | cp_power | power_uw | <= 150 uW | **no run** | 68.48 | 64.71 | 50.92 |
| cp | cp_run | run_complete | >= 1 | **no run** | 1 | 1 | 1 |
| lpf | lpf_ron_vctrl | ron_vctrl_ohm | <= 1000 ohm | 850.1 | 495.6 | 807.7 | 358.9 |
| lpf | lpf_ron_c1 | ron_c1_ohm | <= 1000 ohm | 211.4 | 121.9 | 201.4 | 89.63 |
| lpf | lpf_leakage | leak_na | <= 1 nA | 0.1168 | **1.306 fail** | 0.5722 | 0.3867 |
| lpf | lpf_run | run_complete | >= 1 | 1 | 1 | 1 | 1 |
| pfd_cp | pump_offset | pump_offset_ps | <= 5 ps | 0.925 | 0.228 | 1.111 | 0.03678 |
| pfd_cp | pump_linearity | pump_lin_pct | <= 10 % | 0.5027 | 1.355 | 3.078 | 2.24 |
| pfd_cp | pfd_cp_run | run_complete | >= 1 | 1 | 1 | 1 | 1 |
| div | div_slow_end | div_err_slow | <= 0 | **no run** | **8 fail** | 0 | 0 |
| div | div_fast_end | div_err_fast | <= 0 | **no run** | 0 | 0 | 0 |
| div | div_5ghz | div_err_5g | <= 0 | **no run** | 0 | 0 | 0 |
| div | div_release | div_rel_err | <= 0 | **no run** | 0 | 0 | 0 |
| cnt | cnt_count | cnt_err | <= 1 half cycles | **no run** | 0.6 | 0.6 | 0.6 |
| cnt | cnt_half_bit | cnt_half_err | <= 0 | **no run** | 0 | 0 | 0 |
| cnt | cnt_hold | cnt_hold_err | <= 0 half cycles | **no run** | 0 | 0 | 0 |
| cnt | cnt_count_fast (fck=11500000000.0) | cnt_err | <= 1 half cycles | **no run** | 0.6 | 0.6 | 0.6 |
| cnt | cnt_half_bit_fast (fck=11500000000.0) | cnt_half_err | <= 0 | **no run** | 0 | 0 | 0 |
| ring_start | ring_start_cm | start_ok | >= 12 | 12 | 12 | 12 | 12 |
| ring_start | ring_start_swing | start_swing_min | >= 0.8 | 0.9998 | 1.012 | 1.01 | 1.014 |
| osc | range_low | f_lo_ghz | <= 4.0 GHz | 1.653 | 2.921 | 1.985 | 2.771 |
| osc | range_high | f_hi_ghz | >= 5.0 GHz | 7.494 | 8.727 | 6.819 | 10.58 |
| osc | band_overlap | overlap_min_mhz | >= 15.6 MHz | 48.6 | 176.3 | 152.5 | 133.9 |
| osc | bank_low_guard | lo_guard_mhz | >= 0 MHz | 2.32e+03 | 1.05e+03 | 1.98e+03 | 1.2e+03 |
| osc | bank_high_guard | hi_guard_mhz | >= 0 MHz | 2.46e+03 | 3.7e+03 | 1.79e+03 | 5.55e+03 |
| osc | bank_monotonic | mono_min_mhz | >= 0 MHz | 19.7 | 25.33 | 18.92 | 30.94 |
| osc | vco_gain_low | kvf_min | >= 0.2 1/V | 0.2615 | 0.2805 | 0.3525 | **0.1967 fail** |
| osc | vco_gain_high | kvf_max | <= 0.3 1/V | 0.2666 | 0.2828 | **0.355 fail** | 0.2014 |

Runs:

| bench | crossing | parameters | date | commit | wall time | result |
|---|---|---|---|---|---|---|
| bias | fh | plain | 2026-12-20 13:59 | 075ca7a | 13 s | ran to its end |
| bias | fhr | plain | 2026-12-20 13:59 | 075ca7a | 13 s | ran to its end |
| bias | sc | plain | 2026-12-20 13:59 | 075ca7a | 14 s | ran to its end |
| bias | slr | plain | 2026-12-20 13:59 | 075ca7a | 15 s | ran to its end |
| bias_lpf | fh | plain | 2026-12-20 14:00 | 075ca7a | 10 s | ran to its end |
| bias_lpf | fhr | plain | 2026-12-20 14:00 | 075ca7a | 12 s | ran to its end |
| bias_lpf | sc | plain | 2026-12-20 14:00 | 075ca7a | 11 s | ran to its end |
| bias_lpf | slr | plain | 2026-12-20 14:00 | 075ca7a | 11 s | ran to its end |
| cnt | fh | fck=11500000000.0 | 2026-12-20 14:07 | 075ca7a | 49 s | ran to its end |
| cnt | fh | plain | 2026-12-20 14:06 | 075ca7a | 34 s | ran to its end |
| cnt | fhr | fck=11500000000.0 | 2026-12-20 14:08 | 075ca7a | 40 s | ran to its end |
| cnt | fhr | plain | 2026-12-20 14:08 | 075ca7a | 39 s | ran to its end |
| cnt | sc | fck=11500000000.0 | 2026-12-20 14:06 | 075ca7a | 19 s | failed: ngspice exit 1; Error |
| cnt | sc | plain | 2026-12-20 14:06 | 075ca7a | 15 s | failed: ngspice exit 1; Error |
| cnt | slr | fck=11500000000.0 | 2026-12-20 14:08 | 075ca7a | 37 s | ran to its end |
| cnt | slr | plain | 2026-12-20 14:08 | 075ca7a | 40 s | ran to its end |
| cp | fh | plain | 2026-12-20 14:01 | 075ca7a | 13 s | ran to its end |
| cp | fhr | plain | 2026-12-20 14:02 | 075ca7a | 28 s | ran to its end |
| cp | sc | plain | 2026-12-20 14:01 | 075ca7a | 74 s | failed: Error |
| cp | slr | plain | 2026-12-20 14:01 | 075ca7a | 27 s | ran to its end |
| div | fh | plain | 2026-12-20 14:03 | 075ca7a | 140 s | ran to its end |
| div | fhr | plain | 2026-12-20 14:06 | 075ca7a | 121 s | ran to its end |
| div | sc | plain | 2026-12-20 14:03 | 075ca7a | 16 s | failed: ngspice exit 1; Error |
| div | slr | plain | 2026-12-20 14:03 | 075ca7a | 135 s | ran to its end |
| lpf | fh | plain | 2026-12-20 14:02 | 075ca7a | 0 s | ran to its end |
| lpf | fhr | plain | 2026-12-20 14:02 | 075ca7a | 0 s | ran to its end |
| lpf | sc | plain | 2026-12-20 14:02 | 075ca7a | 0 s | ran to its end |
| lpf | slr | plain | 2026-12-20 14:02 | 075ca7a | 0 s | ran to its end |
| osc | fh | plain | 2026-12-20 14:15 | 075ca7a | 679 s | ran to its end |
| osc | fhr | plain | 2026-12-20 14:27 | 075ca7a | 545 s | ran to its end |
| osc | sc | plain | 2026-12-20 14:15 | 075ca7a | 647 s | ran to its end |
| osc | slr | plain | 2026-12-20 14:26 | 075ca7a | 551 s | ran to its end |
| pfd | fh | plain | 2026-12-20 14:00 | 075ca7a | 34 s | ran to its end |
| pfd | fhr | plain | 2026-12-20 14:01 | 075ca7a | 28 s | ran to its end |
| pfd | sc | plain | 2026-12-20 14:00 | 075ca7a | 32 s | ran to its end |
| pfd | slr | plain | 2026-12-20 14:00 | 075ca7a | 26 s | ran to its end |
| pfd_cp | fh | plain | 2026-12-20 14:02 | 075ca7a | 30 s | ran to its end |
| pfd_cp | fhr | plain | 2026-12-20 14:03 | 075ca7a | 35 s | ran to its end |
| pfd_cp | sc | plain | 2026-12-20 14:02 | 075ca7a | 33 s | ran to its end |
| pfd_cp | slr | plain | 2026-12-20 14:03 | 075ca7a | 32 s | ran to its end |
| ring_start | fh | plain | 2026-12-20 14:09 | 075ca7a | 136 s | ran to its end |
| ring_start | fhr | plain | 2026-12-20 14:11 | 075ca7a | 252 s | ran to its end |
| ring_start | sc | plain | 2026-12-20 14:09 | 075ca7a | 124 s | ran to its end |
| ring_start | slr | plain | 2026-12-20 14:11 | 075ca7a | 231 s | ran to its end |

Blocks that stop working or miss a row:

- bias: sc (i_amp_range, i_vco_range); fh (i_amp_range, i_vco_range); slr (i_amp_range, i_vco_range); fhr (i_amp_range, i_vco_range)
- pfd: sc (pfd_dr1_readings, pfd_reset_dn, pfd_reset_up, pfd_t_ld); fh (pfd_dr1_readings, pfd_t_ld); slr (pfd_dr1_readings)
- cp: sc (no run); fh (cp_offset_dummy, cp_offset_replica)
- lpf: fh (lpf_leakage)
- div: sc (no run); fh (div_slow_end)
- cnt: sc (no run)
- osc: slr (vco_gain_high); fhr (vco_gain_low)
