* ----------------------------------------------------------------------------
* cnt_gate: quarter-cycle count gate of the calibration counter
* ----------------------------------------------------------------------------
* ck0 ck2 ck4 ck6: the ring's four taps, rising a quarter cycle apart (a-edges ck0, ck4; b-edges ck2, ck6)
* en sampled at every quarter edge; an edge E is counted when the sample at E - T/2 saw en high
*   a-edges: gated clocks ga = ck0.en0, gb = ck4.en4, toggles ta, tb; qa = ta XOR tb; qab clocks the ripple
*   b-edges: not gated; qf = sb at sa rising, ql = sb at sa falling, qb = qa XOR NOT(qf XOR ql)
*   sa, sb: en at the latest a-edge, b-edge (the masters of the a-samplers; two latches on ck2 and ck6)
* count rule: spice/ripple.sp
* static flip-flops: transmission gates, every node driven in both clock phases
* clear: toggles only (en is low while clr is high and the ring runs, so the samplers empty in a cycle)
* sizes: delay table tables/delay.sp (1-fin inverter into 1 fF: 19 ps at ss)
.subckt cnt_gate ck0 ck2 ck4 ck6 en clr qa qab qb qf vdd vss
* --- clear complement (toggles ta and tb only)
Nclr_p clrb clr vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ clear is a slow level: smallest
Nclr_n clrb clr vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the pull-up
* --- en0: en sampled at ck4 rising, gates ck0 (ck4 is ck0's complement)
Ns0_ti_n s0_m ck0 en vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ input gate, open while ck4 is low: passes one gate load
Ns0_ti_p s0_m ck4 en vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Ns0_fw_p s0_m1 s0_m vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward inverter: 2 fins, drives the next gates
Ns0_fw_n s0_m1 s0_m vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the pull-up
Ns0_fb_p s0_mf s0_m1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds m only
Ns0_fb_n s0_mf s0_m1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the pull-up
Ns0_tf_n s0_m ck4 s0_mf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the latch holds
Ns0_tf_p s0_m ck0 s0_mf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Ns0_ts_n s0_s ck4 s0_m1 vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave gate, open while ck4 is high
Ns0_ts_p s0_s ck0 s0_m1 vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Ns0_q_p en0 s0_s vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ into the gating NAND: 2 fins
Ns0_q_n en0 s0_s vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the pull-up
Ns0_sf_p s0_sf en0 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds s only
Ns0_sf_n s0_sf en0 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the pull-up
Ns0_tsf_n s0_s ck0 s0_sf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while ck4 is low
Ns0_tsf_p s0_s ck4 s0_sf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
* --- en4: en sampled at ck0 rising, gates ck4
Ns4_ti_n s4_m ck4 en vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ input gate, open while ck0 is low: passes one gate load
Ns4_ti_p s4_m ck0 en vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Ns4_fw_p s4_m1 s4_m vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward inverter: 2 fins, drives the next gates
Ns4_fw_n s4_m1 s4_m vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the pull-up
Ns4_fb_p s4_mf s4_m1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds m only
Ns4_fb_n s4_mf s4_m1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the pull-up
Ns4_tf_n s4_m ck0 s4_mf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the latch holds
Ns4_tf_p s4_m ck4 s4_mf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Ns4_ts_n s4_s ck0 s4_m1 vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave gate, open while ck0 is high
Ns4_ts_p s4_s ck4 s4_m1 vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Ns4_q_p en4 s4_s vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ into the gating NAND: 2 fins
Ns4_q_n en4 s4_s vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the pull-up
Ns4_sf_p s4_sf en4 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds s only
Ns4_sf_n s4_sf en4 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the pull-up
Ns4_tsf_n s4_s ck4 s4_sf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while ck0 is low
Ns4_tsf_p s4_s ck0 s4_sf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
* --- sa: en at the latest a-edge: ck0 high selects s4's master (holds ck0's sample), ck0 low s0's
Nsa_t4_n san ck0 s4_m1 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ mux gate: 2 fins into the inverter and 8 gate loads
Nsa_t4_p san ck4 s4_m1 vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the n side
Nsa_t0_n san ck4 s0_m1 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ mux gate, as the other
Nsa_t0_p san ck0 s0_m1 vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the n side
Nsa_p sa san vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ clock of qf and ql: eight 1-fin gates
Nsa_n sa san vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the pull-up
* --- b2: latch, captures en at ck2 rising (b-edge sample, no slave: only sb reads it)
Nb2_ti_n b2_m ck6 en vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ input gate, open while ck2 is low: passes one gate load
Nb2_ti_p b2_m ck2 en vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Nb2_fw_p b2_m1 b2_m vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward inverter: 2 fins, drives the next gates
Nb2_fw_n b2_m1 b2_m vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the pull-up
Nb2_fb_p b2_mf b2_m1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds m only
Nb2_fb_n b2_mf b2_m1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the pull-up
Nb2_tf_n b2_m ck2 b2_mf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the latch holds
Nb2_tf_p b2_m ck6 b2_mf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
* --- b6: latch, captures en at ck6 rising (b-edge sample, no slave: only sb reads it)
Nb6_ti_n b6_m ck2 en vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ input gate, open while ck6 is low: passes one gate load
Nb6_ti_p b6_m ck6 en vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Nb6_fw_p b6_m1 b6_m vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward inverter: 2 fins, drives the next gates
Nb6_fw_n b6_m1 b6_m vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the pull-up
Nb6_fb_p b6_mf b6_m1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds m only
Nb6_fb_n b6_mf b6_m1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the pull-up
Nb6_tf_n b6_m ck6 b6_mf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the latch holds
Nb6_tf_p b6_m ck2 b6_mf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
* --- sb: en at the latest b-edge: ck2 high selects b2, ck2 low b6 (the same mux as sa, so sa and sb
* move with the same delay after their edges)
Nsb_t2_n sbn ck2 b2_m1 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ mux gate: 2 fins, as sa's
Nsb_t2_p sbn ck6 b2_m1 vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the n side
Nsb_t6_n sbn ck6 b6_m1 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ mux gate, as the other
Nsb_t6_p sbn ck2 b6_m1 vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the n side
Nsb_p sb sbn vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ data of qf and ql: as sa's inverter, for equal delays
Nsb_n sb sbn vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the pull-up
* --- gated clocks: gan = NAND(ck0, en0), ga = NOT(gan); gbn = NAND(ck4, en4), gb = NOT(gbn)
Nga_p1 gan ck0 vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ clock edge: 2 fins
Nga_p2 gan en0 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ enable leg: changes only while ck0 is low
Nga_n1 gan ck0 xga vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ clock edge, two in series: 2 fins
Nga_n2 xga en0 vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ second of the stack
Nga_p ga gan vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ gated clock of ta: four gate gates and a wire
Nga_n ga gan vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ gated clock of ta: four gate gates and a wire
Ngb_p1 gbn ck4 vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ clock edge: 2 fins
Ngb_p2 gbn en4 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ enable leg: changes only while ck4 is low
Ngb_n1 gbn ck4 xgb vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ clock edge, two in series: 2 fins
Ngb_n2 xgb en4 vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ second of the stack
Ngb_p gb gbn vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ gated clock of tb: four gate gates and a wire
Ngb_n gb gbn vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ gated clock of tb: four gate gates and a wire
* --- ta: toggles on each rising edge of ga (counted ph0 edges)
Nta_tm_n ta_m gan tab vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ input gate, open while the clock is low: passes one gate's load
Nta_tm_p ta_m ga tab vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ input gate, open while the clock is low: passes one gate's load
Nta_m1_p1 ta_m1 ta_m vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path: 2 fins
Nta_m1_p2 ta_m1 clrb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ clear leg: holds m1 high in clear
Nta_m1_n1 ta_m1 ta_m ta_xm1 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path, two in series: 2 fins
Nta_m1_n2 ta_xm1 clrb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ second of the stack
Nta_mf_p ta_mf ta_m1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds m only
Nta_mf_n ta_mf ta_m1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds m only
Nta_tmf_n ta_m ga ta_mf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the clock is high
Nta_tmf_p ta_m gan ta_mf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the clock is high
Nta_ts_n ta_s ga ta_m1 vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave gate, open while the clock is high
Nta_ts_p ta_s gan ta_m1 vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave gate, open while the clock is high
Nta_sc_p ta_s clrb vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ clear: s = 1; 2 fins beat the 1-fin gate and 1-fin feedback in series while q flips
Nta_q_p ta ta_s vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path: 2 fins
Nta_q_n ta ta_s vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path: 2 fins
Nta_sf_p ta_sf ta vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds s only
Nta_sf_n ta_sf ta vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds s only
Nta_tsf_n ta_s gan ta_sf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the clock is low
Nta_tsf_p ta_s ga ta_sf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the clock is low
Nta_qb_p tab ta vdd vdd pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ complement for the toggle input and both AOI22: 3 fins, so it lags the true bit little (qa pulse width at 11.5 GHz, ss)
Nta_qb_n tab ta vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ as the pull-up
* --- tb: toggles on each rising edge of gb (counted ph4 edges)
Ntb_tm_n tb_m gbn tbb vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ input gate, open while the clock is low: passes one gate's load
Ntb_tm_p tb_m gb tbb vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ input gate, open while the clock is low: passes one gate's load
Ntb_m1_p1 tb_m1 tb_m vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path: 2 fins
Ntb_m1_p2 tb_m1 clrb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ clear leg: holds m1 high in clear
Ntb_m1_n1 tb_m1 tb_m tb_xm1 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path, two in series: 2 fins
Ntb_m1_n2 tb_xm1 clrb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ second of the stack
Ntb_mf_p tb_mf tb_m1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds m only
Ntb_mf_n tb_mf tb_m1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds m only
Ntb_tmf_n tb_m gb tb_mf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the clock is high
Ntb_tmf_p tb_m gbn tb_mf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the clock is high
Ntb_ts_n tb_s gb tb_m1 vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave gate, open while the clock is high
Ntb_ts_p tb_s gbn tb_m1 vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave gate, open while the clock is high
Ntb_sc_p tb_s clrb vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ clear: s = 1; 2 fins beat the 1-fin gate and 1-fin feedback in series while q flips
Ntb_q_p tb tb_s vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path: 2 fins
Ntb_q_n tb tb_s vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path: 2 fins
Ntb_sf_p tb_sf tb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds s only
Ntb_sf_n tb_sf tb vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds s only
Ntb_tsf_n tb_s gbn tb_sf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the clock is low
Ntb_tsf_p tb_s gb tb_sf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the clock is low
Ntb_qb_p tbb tb vdd vdd pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ complement for the toggle input and both AOI22: 3 fins, so it lags the true bit little (qa pulse width at 11.5 GHz, ss)
Ntb_qb_n tbb tb vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ as the pull-up
* --- qa = XOR(ta, tb) = NOT(ta.tb + tab.tbb); qab = XNOR = NOT(ta.tbb + tab.tb): AOI22 each, one input
* pair changes at a time, so no glitch; qab straight from ta, tb: through an inverter on qa, tff0 missed
* clocks at 11.5 GHz at ss (doc/failures.md)
Nqa_n1 qa ta qa_x1 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ AND pair, two in series: 2 fins for the first tff's clock edge
Nqa_n2 qa_x1 tb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ AND pair, second
Nqa_n3 qa tab qa_x2 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ other AND pair
Nqa_n4 qa_x2 tbb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ other AND pair, second
Nqa_p1 qa_y ta vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ OR pair in series with the other: 4 fins, rise as fast as the fall (2 fins, n)
Nqa_p2 qa_y tb vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ OR pair in series with the other: 4 fins, rise as fast as the fall (2 fins, n)
Nqa_p3 qa tab qa_y vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ other OR pair: 4 fins
Nqa_p4 qa tbb qa_y vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ other OR pair: 4 fins
Nqab_n1 qab ta qab_x1 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ AND pair, two in series: 2 fins for the first tff's clock edge
Nqab_n2 qab_x1 tbb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ AND pair, second
Nqab_n3 qab tab qab_x2 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ other AND pair
Nqab_n4 qab_x2 tb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ other AND pair, second
Nqab_p1 qab_y ta vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ OR pair in series with the other: 4 fins, rise as fast as the fall (2 fins, n)
Nqab_p2 qab_y tbb vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ OR pair in series with the other: 4 fins, rise as fast as the fall (2 fins, n)
Nqab_p3 qab tab qab_y vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ other OR pair: 4 fins
Nqab_p4 qab tb qab_y vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ other OR pair: 4 fins
* --- qf = sb at the rising edge of sa (the first a-sample that saw en high)
Nf_ti_n f_m san sb vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ master gate, open while sa is low: 2 fins, short setup (sb leads sa by a quarter, 22 ps at 11.5 GHz; with 1 fin a late-resolving b-sample was missed at ss)
Nf_ti_p f_m sa sb vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the n side
Nf_fw_p f_m1 f_m vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward inverter: 2 fins, drives the next gates
Nf_fw_n f_m1 f_m vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the pull-up
Nf_fb_p f_mf f_m1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds m only
Nf_fb_n f_mf f_m1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the pull-up
Nf_tf_n f_m sa f_mf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the latch holds
Nf_tf_p f_m san f_mf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Nf_ts_n f_s sa f_m1 vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave gate
Nf_ts_p f_s san f_m1 vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Nf_q_p qf f_s vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ static bit: output wire and two gate loads
Nf_q_n qf f_s vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the pull-up
Nf_sf_p f_sf qf vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds s only
Nf_sf_n f_sf qf vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the pull-up
Nf_tsf_n f_s san f_sf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the slave holds
Nf_tsf_p f_s sa f_sf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
* --- ql = sb at the falling edge of sa (the first a-sample that saw en low)
Nl_ti_n l_m sa sb vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ master gate, open while sa is high: 2 fins, as qf's
Nl_ti_p l_m san sb vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the n side
Nl_fw_p l_m1 l_m vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward inverter: 2 fins, drives the next gates
Nl_fw_n l_m1 l_m vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the pull-up
Nl_fb_p l_mf l_m1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds m only
Nl_fb_n l_mf l_m1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the pull-up
Nl_tf_n l_m san l_mf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the latch holds
Nl_tf_p l_m sa l_mf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Nl_ts_n l_s san l_m1 vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave gate
Nl_ts_p l_s sa l_m1 vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Nl_q_p ql l_s vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ static bit: output wire and two gate loads
Nl_q_n ql l_s vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the pull-up
Nl_sf_p l_sf ql vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds s only
Nl_sf_n l_sf ql vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the pull-up
Nl_tsf_n l_s sa l_sf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the slave holds
Nl_tsf_p l_s san l_sf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
* --- qb = parity of the b-edges: x = qf XOR ql, qb = x ? qa : NOT(qa) (static bits, read after the stop)
Nx_tl_n x f_s ql vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ x = ql while qf = 0 (f_s = NOT qf): a static level, smallest
Nx_tl_p x qf ql vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Nx_tn_n x qf l_s vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ x = NOT ql while qf = 1 (l_s = NOT ql)
Nx_tn_p x f_s l_s vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Nxn_p xn x vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ complement for the second mux: smallest
Nxn_n xn x vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the pull-up
Ny_ta_n yb xn qa vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ yb = qa while x = 0
Ny_ta_p yb x qa vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Ny_tb_n yb x qab vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ yb = NOT qa while x = 1
Ny_tb_p yb xn qab vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Nqb_p qb yb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ static bit: output wire only
Nqb_n qb yb vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the pull-up
* --- wire loads, every internal node and output
Cw_clrb clrb vss {0.15f*wirex*cscale}
Cw_s0_m s0_m vss {0.15f*wirex*cscale}
Cw_s0_m1 s0_m1 vss {0.15f*wirex*cscale}
Cw_s0_mf s0_mf vss {0.15f*wirex*cscale}
Cw_s0_s s0_s vss {0.15f*wirex*cscale}
Cw_s0_sf s0_sf vss {0.15f*wirex*cscale}
Cw_en0 en0 vss {0.15f*wirex*cscale}
Cw_s4_m s4_m vss {0.15f*wirex*cscale}
Cw_s4_m1 s4_m1 vss {0.15f*wirex*cscale}
Cw_s4_mf s4_mf vss {0.15f*wirex*cscale}
Cw_s4_s s4_s vss {0.15f*wirex*cscale}
Cw_s4_sf s4_sf vss {0.15f*wirex*cscale}
Cw_en4 en4 vss {0.15f*wirex*cscale}
Cw_san san vss {0.15f*wirex*cscale}
Cw_sa sa vss {0.15f*wirex*cscale}
Cw_b2_m b2_m vss {0.15f*wirex*cscale}
Cw_b2_m1 b2_m1 vss {0.15f*wirex*cscale}
Cw_b2_mf b2_mf vss {0.15f*wirex*cscale}
Cw_b6_m b6_m vss {0.15f*wirex*cscale}
Cw_b6_m1 b6_m1 vss {0.15f*wirex*cscale}
Cw_b6_mf b6_mf vss {0.15f*wirex*cscale}
Cw_sbn sbn vss {0.15f*wirex*cscale}
Cw_sb sb vss {0.15f*wirex*cscale}
Cw_gan gan vss {0.15f*wirex*cscale}
Cw_xga xga vss {0.15f*wirex*cscale}
Cw_ga ga vss {0.15f*wirex*cscale}
Cw_gbn gbn vss {0.15f*wirex*cscale}
Cw_xgb xgb vss {0.15f*wirex*cscale}
Cw_gb gb vss {0.15f*wirex*cscale}
Cw_ta_m ta_m vss {0.15f*wirex*cscale}
Cw_ta_m1 ta_m1 vss {0.15f*wirex*cscale}
Cw_ta_xm1 ta_xm1 vss {0.15f*wirex*cscale}
Cw_ta_mf ta_mf vss {0.15f*wirex*cscale}
Cw_ta_s ta_s vss {0.15f*wirex*cscale}
Cw_ta_sf ta_sf vss {0.15f*wirex*cscale}
Cw_ta ta vss {0.15f*wirex*cscale}
Cw_tab tab vss {0.15f*wirex*cscale}
Cw_tb_m tb_m vss {0.15f*wirex*cscale}
Cw_tb_m1 tb_m1 vss {0.15f*wirex*cscale}
Cw_tb_xm1 tb_xm1 vss {0.15f*wirex*cscale}
Cw_tb_mf tb_mf vss {0.15f*wirex*cscale}
Cw_tb_s tb_s vss {0.15f*wirex*cscale}
Cw_tb_sf tb_sf vss {0.15f*wirex*cscale}
Cw_tb tb vss {0.15f*wirex*cscale}
Cw_tbb tbb vss {0.15f*wirex*cscale}
Cw_qa_x1 qa_x1 vss {0.15f*wirex*cscale}
Cw_qa_x2 qa_x2 vss {0.15f*wirex*cscale}
Cw_qa_y qa_y vss {0.15f*wirex*cscale}
Cw_qa qa vss {0.15f*wirex*cscale}
Cw_qab_x1 qab_x1 vss {0.15f*wirex*cscale}
Cw_qab_x2 qab_x2 vss {0.15f*wirex*cscale}
Cw_qab_y qab_y vss {0.15f*wirex*cscale}
Cw_qab qab vss {0.15f*wirex*cscale}
Cw_f_m f_m vss {0.15f*wirex*cscale}
Cw_f_m1 f_m1 vss {0.15f*wirex*cscale}
Cw_f_mf f_mf vss {0.15f*wirex*cscale}
Cw_f_s f_s vss {0.15f*wirex*cscale}
Cw_f_sf f_sf vss {0.15f*wirex*cscale}
Cw_qf qf vss {0.15f*wirex*cscale}
Cw_l_m l_m vss {0.15f*wirex*cscale}
Cw_l_m1 l_m1 vss {0.15f*wirex*cscale}
Cw_l_mf l_mf vss {0.15f*wirex*cscale}
Cw_l_s l_s vss {0.15f*wirex*cscale}
Cw_l_sf l_sf vss {0.15f*wirex*cscale}
Cw_ql ql vss {0.15f*wirex*cscale}
Cw_x x vss {0.15f*wirex*cscale}
Cw_xn xn vss {0.15f*wirex*cscale}
Cw_yb yb vss {0.15f*wirex*cscale}
Cw_qb qb vss {0.15f*wirex*cscale}
.ends cnt_gate
