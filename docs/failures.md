# saved-band: design failures

Each failure met while designing, with its cause and its fix, grouped by block. The run that showed it is named.

## Oscillator: ring, vco_vi, vco_stage, cap_bank, phase_buf, tap_buf

## Pump: bias, pfd, cp, lpf

## Counting: div23, divider, cnt_gate, tff, ripple

## Loop
