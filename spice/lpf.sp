* ----------------------------------------------------------------------------
* lpf: second-order passive loop filter with two cal switches
* ----------------------------------------------------------------------------
.subckt lpf vctrl vcal cal vss
* ---- filter: 10 MHz at tt for Kv/f = 0.3345 /V (the ring on vreg, bench osc at tt, signoff sim, 2026-12-21 20:20) and Icp = 50 uA ----
* bench/lpf_values.py: margin 61.6 / 60.6 / 59.0 deg at 0.75 / 1.0 / 1.2 x gain; 8.6-11.3 MHz over Kv/f 0.283-0.382 /V
* (the span at tt); on vdd the ring's 0.379 /V took 13.8k, 5.88 pF, 0.235 pF
R1 vctrl n1 {15.6k*rscale} $ zero with C1: 1.96 MHz, fc / 5.1 at the 10 MHz crossing at tt; Icp x R1 x Kv/f sets the crossing (R3-10)
C1 n1 vss {5.19p*cscale} $ b = C1 / C2 = 25 (DR5)
C2 vctrl vss {0.2077p*cscale} $ ripple pole with R1 and C1 in series: 51.0 MHz, 5.1 fc
* ---- cal switches: NMOS with cal as gate; on, vgs = vdd/2; off, vgs <= -0.2 V over the window ----
Nsw1 vctrl cal vcal vss nmos_lvt nfin=24 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(24), 1)} $ vctrl switch: 0.81 kohm at ss (budget 1 kohm); it carries only C2's share
Nsw2 n1 cal vcal vss nmos_lvt nfin=160 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(160), 1)} $ C1 switch: 160 fins, 0.12 kohm at ss, so (R_vcal + Ron)(C1 + C2) <= 5 ns holds with C1 + C2 = 6.1 pF (5.40 pF since the filter's re-centring on vreg); 192 fins leaked 1.07 nA at ss (budget 1)
* ---- wire loads ----
Cw_n1 n1 vss {0.15f*wirex*cscale}
.ends lpf
