* ----------------------------------------------------------------------------
* vreg bench: regulation, rejection, restart, power-down, load step
* ----------------------------------------------------------------------------
* method
*   bias drives vref into two vreg, one with the ring's largest load and one with its smallest; all three on vdd.
*   The load stands for vco_vi and the ring on an ideal 0.60 V source (hand deck from bench/osc_probe.sp, tools/hand,
*   wirex = 1, 2026-12-21; doc/vreg.md): its mean current I and dI/dV at 0.60 V, as I = max(v - V0, 0) / R:
*     largest  code 1, vctrl = vdd - 0.2, ff: 1.579 mA, 6.469 mS -> R = 154.6 ohm, V0 = 0.3559 V
*     smallest code 63, vctrl = 0.2, ss:     0.671 mA, 2.406 mS -> R = 415.6 ohm, V0 = 0.3210 V
*   Both loads at every corner. Each load has a 0 V probe, so vreg's own current is the supply's less its load's.
*   .dc   vdd from 0.665 to 0.735 V in 5 mV: vreg with each load at 0.665, 0.700, 0.735; the regulation ratio; the line
*         (vreg's move for 10 mV of vdd about the corner's own); .op: vreg's own power at the corner's vdd
*   .ac   vdd's small signal (bias's vref moves with it): vreg / vdd at 1, 10, 30 and 100 MHz with each load
*   .noise vreg's own, largest load, at 0.1, 1, 10 and 31.6 MHz
*   .tran 0-10 ns vdd ramps from 0 V with pd = 0: start-up; 200 ns pd rises (power-down current read at 490 ns);
*         500 ns pd falls: restart. The sequencer's settling wait (T_SETTLE, 100 periods, 400 ns) ends and the band
*         search's first window opens at 900 ns: vreg read there against its final value (mean of 1390-1400 ns,
*         R4-10); and over the search, 400 to 844 ns after pd falls (6 (k + 2) + 3 periods at k = 16), against its
*         dc operating point at the corner's vdd: the ring the search measures against the ring the loop runs on
*         1500 ns each load steps up by 30% of its current in 100 ps: vreg's fall and its ringing
* Writes vreg_ac.txt and vreg_tran.txt in its run folder for bench/plot_vreg.py.
.param mm=0
.param rbig=154.6 vbig=0.3559 rsmall=415.6 vsmall=0.3210
.include spice/bias.sp
.include spice/vreg.sp
vdd vdd 0 dc 0 ac 1 pwl(0 0 10n {vdd})
vnom nom 0 {vdd}
vpd pd 0 pwl(0 0 200n 0 200.1n {vdd} 500n {vdd} 500.1n 0)
xb pd i_cp i_amp i_vco vcal vref vdd 0 bias
* bias's users: i_cp held by a source at vdd/2 (cp holds it at vctrl), i_amp and i_vco by PMOS diodes (cp, vco_vi)
bcp i_cp 0 v = v(vdd)/2
Nua i_amp i_amp vdd vdd pmos_lvt nfin=4 l=42n
Nuv i_vco i_vco vdd vdd pmos_lvt nfin=2 l=42n
* vreg with the largest load (a) and with the smallest (b), each supply through its own probe
vsa vdd sa 0
vsb vdd sb 0
xva pd vref sa vra 0 vreg
xvb pd vref sb vrb 0 vreg
vla vra la 0
vlb vrb lb 0
bla la 0 i = max(v(la) - {vbig}, 0)/{rbig} + 0.3*{(0.60 - vbig)/rbig}*min(max((time - 1500n)/100p, 0), 1)
blb lb 0 i = max(v(lb) - {vsmall}, 0)/{rsmall} + 0.3*{(0.60 - vsmall)/rsmall}*min(max((time - 1500n)/100p, 0), 1)
.options method=gear chgtol=1e-16
.control
set num_threads=1
* ---- dc: regulation over the supply span, the line, vreg's own power ----
op
let vdn = v(nom)
set vdns = "$&vdn"
* ngspice's default reltol (1e-3) would blur these tenths of a mV; the sweep runs at 1e-4
option reltol=1e-4
dc vdd 0.665 0.735 0.005
option reltol=1e-3
let va = v(vra)
let vb = v(vrb)
let vreg_a_665 = va[0]
let vreg_a_700 = va[7]
let vreg_a_735 = va[14]
let vreg_b_665 = vb[0]
let vreg_b_700 = vb[7]
let vreg_b_735 = vb[14]
echo "vreg_a_665 = $&vreg_a_665"
echo "vreg_a_700 = $&vreg_a_700"
echo "vreg_a_735 = $&vreg_a_735"
echo "vreg_b_665 = $&vreg_b_665"
echo "vreg_b_700 = $&vreg_b_700"
echo "vreg_b_735 = $&vreg_b_735"
* regulation held at 0.665 V: vreg's move from 0.700 to 0.665 V with the largest load, against the same move from
* 0.735 to 0.700 V, where the pass device has dropout to spare
let reg_drop_mv = (va[7] - va[0])*1e3
let reg_top_mv = (va[14] - va[7])*1e3
echo "reg_drop_mv = $&reg_drop_mv"
echo "reg_top_mv = $&reg_top_mv"
let reg_ratio = reg_drop_mv/reg_top_mv
echo "reg_ratio = $&reg_ratio"
* the line: vreg's move for 10 mV of vdd about the corner's own vdd (0.665 at ss: the 10 mV above it)
let la = (va[8] - va[6])*1e3
let lb = (vb[8] - vb[6])*1e3
if ($vdns < 0.67)
  let la = (va[2] - va[0])*1e3
  let lb = (vb[2] - vb[0])*1e3
end
if ($vdns > 0.73)
  let la = (va[14] - va[12])*1e3
  let lb = (vb[14] - vb[12])*1e3
end
let line_a_mv = abs(la)
let line_b_mv = abs(lb)
let vreg_line_mv = line_a_mv
if (line_b_mv > line_a_mv)
  let vreg_line_mv = line_b_mv
end
echo "line_a_mv = $&line_a_mv"
echo "line_b_mv = $&line_b_mv"
echo "vreg_line_mv = $&vreg_line_mv"
alter vdd dc = $vdns
op
let vreg_v = v(vra)
let vreg_b_v = v(vrb)
echo "vreg_v = $&vreg_v"
echo "vreg_b_v = $&vreg_b_v"
* the filter node against the follower's output at dc (the error amplifier's input leakage through Rf)
let vf_bo_mv = (v(xva.vf) - v(xva.bo))*1e3
echo "vf_bo_mv = $&vf_bo_mv"
* the dc levels, kept for the search window's comparison after the transient
set opa = "$&vreg_v"
set opb = "$&vreg_b_v"
let pa = (i(vsa) - i(vla))*v(vdd)*1e6
let pb = (i(vsb) - i(vlb))*v(vdd)*1e6
let vreg_power_uw = pa
if (pb > pa)
  let vreg_power_uw = pb
end
let i_load_a_ma = i(vla)*1e3
let i_load_b_ma = i(vlb)*1e3
echo "i_load_a_ma = $&i_load_a_ma"
echo "i_load_b_ma = $&i_load_b_ma"
echo "power_a_uw = $&pa"
echo "power_b_uw = $&pb"
echo "vreg_power_uw = $&vreg_power_uw"
* ---- ac: rejection vreg / vdd ----
ac dec 20 1e5 1e9
let ra = -db(v(vra))
let rb = -db(v(vrb))
meas ac rej_a_1 find ra at=1e6
meas ac rej_a_10 find ra at=1e7
meas ac rej_a_30 find ra at=3e7
meas ac rej_a_100 find ra at=1e8
meas ac rej_b_1 find rb at=1e6
meas ac rej_b_10 find rb at=1e7
meas ac rej_b_30 find rb at=3e7
meas ac rej_b_100 find rb at=1e8
let rej = vector(8)
let rej[0] = rej_a_1
let rej[1] = rej_a_10
let rej[2] = rej_a_30
let rej[3] = rej_a_100
let rej[4] = rej_b_1
let rej[5] = rej_b_10
let rej[6] = rej_b_30
let rej[7] = rej_b_100
let rej_min_db = vecmin(rej)
set wr_singlescale
set wr_vecnames
wrdata vreg_ac.txt ra rb
echo "rej_min_db = $&rej_min_db"
* ---- noise: vreg's own (vref's, the buffer's, Rf's and the amplifier's), with the largest load; onoise_spectrum is in V/rtHz ----
noise v(vra) vdd dec 10 1e5 1e8
* the spectrum is this deck's second noise plot (op2 then noise2), 10 points a decade from 100 kHz
setplot noise2
let vn = onoise_spectrum*1e9
let noise_100k_nv = vn[0]
let noise_1m_nv = vn[10]
let noise_10m_nv = vn[20]
let noise_32m_nv = vn[25]
echo "noise_100k_nv = $&noise_100k_nv"
echo "noise_1m_nv = $&noise_1m_nv"
echo "noise_10m_nv = $&noise_10m_nv"
echo "noise_32m_nv = $&noise_32m_nv"
* ---- tran: start-up, power-down, restart, load step ----
alter vdd dc = 0
tran 20p 1600n 0 50p
let t_end = time[length(time)-1]
let reached = t_end gt 1599.9e-9
echo "run_complete = $&reached"
wrdata vreg_tran.txt v(vra) v(vrb)
meas tran fa avg v(vra) from=1390n to=1400n
meas tran fb avg v(vrb) from=1390n to=1400n
* the band search's span, 900 to 1344 ns: vreg's greatest distance from its dc operating point, and its mean offset
let opa = $opa
let opb = $opb
let da = abs(v(vra) - opa)
let db = abs(v(vrb) - opb)
meas tran cal_a max da from=900n to=1344n
meas tran cal_b max db from=900n to=1344n
meas tran cal_ma avg v(vra) from=900n to=1344n
meas tran cal_mb avg v(vrb) from=900n to=1344n
let cal_a_mv = cal_a*1e3
let cal_b_mv = cal_b*1e3
let vreg_cal_mv = cal_a_mv
if (cal_b_mv > cal_a_mv)
  let vreg_cal_mv = cal_b_mv
end
let cal_shift_a_mv = (cal_ma - opa)*1e3
let cal_shift_b_mv = (cal_mb - opb)*1e3
echo "cal_a_mv = $&cal_a_mv"
echo "cal_b_mv = $&cal_b_mv"
echo "cal_shift_a_mv = $&cal_shift_a_mv"
echo "cal_shift_b_mv = $&cal_shift_b_mv"
echo "vreg_cal_mv = $&vreg_cal_mv"
meas tran va_w find v(vra) at=900n
meas tran vb_w find v(vrb) at=900n
let start_a_mv = abs(va_w - fa)*1e3
let start_b_mv = abs(vb_w - fb)*1e3
let vreg_start_mv = start_a_mv
if (start_b_mv > start_a_mv)
  let vreg_start_mv = start_b_mv
end
echo "start_a_mv = $&start_a_mv"
echo "start_b_mv = $&start_b_mv"
echo "vreg_start_mv = $&vreg_start_mv"
* the last moment vreg is 0.3 mV or more off its final value, counted from pd's fall, and from the ramp's start
let erra = abs(v(vra) - fa)
let bada = (erra ge 0.3e-3)*time
meas tran tsa max bada from=500n to=1390n
meas tran tra max bada from=0n to=199n
let t_settle_pd_ns = (tsa - 500n)*1e9
let t_settle_ramp_ns = tra*1e9
echo "t_settle_pd_ns = $&t_settle_pd_ns"
echo "t_settle_ramp_ns = $&t_settle_ramp_ns"
meas tran rampa find v(vra) at=199n
let ramp_err_mv = abs(rampa - fa)*1e3
echo "ramp_err_mv = $&ramp_err_mv"
* power-down: vreg's own current from vdd with pd = 1 (both loads draw nothing at vreg = 0)
meas tran ipda find i(vsa) at=490n
meas tran ipdb find i(vsb) at=490n
meas tran vpda find v(vra) at=490n
let vreg_pd_ua = abs(ipda)*1e6
if (abs(ipdb) > abs(ipda))
  let vreg_pd_ua = abs(ipdb)*1e6
end
let vreg_pd_mv = abs(vpda)*1e3
echo "vreg_pd_ua = $&vreg_pd_ua"
echo "vreg_pd_mv = $&vreg_pd_mv"
meas tran vfa find v(xva.vf) at=1390n
meas tran boa find v(xva.bo) at=1390n
meas tran vra0 find v(vref) at=1390n
* load step: vreg falls from its level a0 to a dip, then settles at a1; the ringing is the rise above a1 after the
* dip, as a fraction of the whole fall a0 - dip (0 for a response with no overshoot)
meas tran a0 avg v(vra) from=1490n to=1500n
meas tran a1 avg v(vra) from=1590n to=1600n
meas tran amin min v(vra) from=1500n to=1600n
meas tran tamin min_at v(vra) from=1500n to=1600n
meas tran amax max v(vra) from=$&tamin to=1600n
meas tran b0 avg v(vrb) from=1490n to=1500n
meas tran b1 avg v(vrb) from=1590n to=1600n
meas tran bmin min v(vrb) from=1500n to=1600n
meas tran tbmin min_at v(vrb) from=1500n to=1600n
meas tran bmax max v(vrb) from=$&tbmin to=1600n
let fall_a_mv = (a0 - amin)*1e3
let fall_b_mv = (b0 - bmin)*1e3
let ring_a_pct = (amax - a1)/(a0 - amin)*100
let ring_b_pct = (bmax - b1)/(b0 - bmin)*100
let vreg_ring_pct = ring_a_pct
if (ring_b_pct > ring_a_pct)
  let vreg_ring_pct = ring_b_pct
end
echo "fall_a_mv = $&fall_a_mv"
echo "fall_b_mv = $&fall_b_mv"
echo "ring_a_pct = $&ring_a_pct"
echo "ring_b_pct = $&ring_b_pct"
echo "vreg_ring_pct = $&vreg_ring_pct"
.endc
.end
