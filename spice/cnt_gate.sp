* cnt_gate: retimes the count enable to the oscillator, gates ph0 and ph4 without runt pulses, and counts
* half cycles (both edges: ph0's rising edges and ph4's) into the half bit cko (DR7)
* Ports: clk clkb en clr cko cko_b vdd vss
*   clk: ph0's tap; clkb: ph4's tap (the complement, half a cycle later); en: count enable (asynchronous, from
*   the logic); clr: clears everything (cko = 0); cko: the half bit qh, and the clock of the ripple;
*   cko_b: its complement, clocks the first tff.
* How it works:
*   ena = en sampled on the rising edge of clkb (it changes while clk is low); ga = clk AND ena
*   enb = en sampled on the rising edge of clk  (it changes while clkb is low); gb = clkb AND enb
*   so ga and gb are whole pulses of clk and clkb, never runts. ta toggles on ga, tb toggles on gb.
*   cko = ta XOR tb: it changes at every counted edge of either phase, so it is the low bit of the count
*   of half cycles, and it falls once every two half cycles (cko_b rises), which clocks the first tff.
*   The edges counted are those of either phase that come after a sampling edge (of the other phase) that
*   saw en high: every rising edge of ph0 or ph4 in a window of the enable's length, shifted by half a
*   cycle, so the count of half cycles is within one of twice the window's length in cycles.
*   The two samplers sample en at different edges; each one's set of counted edges is contiguous because
*   en rises and falls once, so the counted half-cycle edges are contiguous too.
* All flip-flops are static master-slave with transmission gates (slave q = NOT(s), s forced high in clear;
* no node between two p-devices in series), cleared by clr to 0 (the count holds
* while the gate is stopped: >= 8 ns at ss). Each has the structure of spice/tff.sp, written out here.
* Sizes: as spice/tff.sp (delay table tables/delay.sp: 1-fin inverter into 1 fF 19 ps at ss); the gating
* NANDs and the XOR gates have 2 fins (they carry the oscillator-rate clocks, 100 ps half cycles at 5 GHz).
.subckt cnt_gate clk clkb en clr cko cko_b vdd vss
Nclr_p clrb clr vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ clear is a slow level: smallest
Nclr_n clrb clr vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ clear is a slow level: smallest
Nckn_p ckn clk vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ complement of clk for the sampler of en on clk: 2 fins, four gate gates
Nckn_n ckn clk vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ complement of clk for the sampler of en on clk: 2 fins, four gate gates
Nckbn_p ckbn clkb vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ complement of clkb for the sampler of en on clkb
Nckbn_n ckbn clkb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ complement of clkb for the sampler of en on clkb
* --- ena: en sampled on the rising edge of clkb
Na_tm_n a_m ckbn en vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ input gate, open while the clock is low: passes one gate's load
Na_tm_p a_m clkb en vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ input gate, open while the clock is low: passes one gate's load
Na_m1_p1 a_m1 a_m vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path: 2 fins
Na_m1_p2 a_m1 clrb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ clear leg: holds m1 high in clear
Na_m1_n1 a_m1 a_m a_xm1 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path, two in series: 2 fins
Na_m1_n2 a_xm1 clrb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ second of the stack
Na_mf_p a_mf a_m1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds m only
Na_mf_n a_mf a_m1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds m only
Na_tmf_n a_m clkb a_mf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the clock is high
Na_tmf_p a_m ckbn a_mf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the clock is high
Na_ts_n a_s clkb a_m1 vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave gate, open while the clock is high
Na_ts_p a_s ckbn a_m1 vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave gate, open while the clock is high
Na_sc_p a_s clrb vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ clear: s = 1; 2 fins beat the 1-fin gate and 1-fin feedback in series while q flips
Na_q_p ena a_s vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path: 2 fins
Na_q_n ena a_s vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path: 2 fins
Na_sf_p a_sf ena vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds s only
Na_sf_n a_sf ena vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds s only
Na_tsf_n a_s ckbn a_sf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the clock is low
Na_tsf_p a_s clkb a_sf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the clock is low
* --- enb: en sampled on the rising edge of clk
Nb_tm_n b_m ckn en vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ input gate, open while the clock is low: passes one gate's load
Nb_tm_p b_m clk en vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ input gate, open while the clock is low: passes one gate's load
Nb_m1_p1 b_m1 b_m vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path: 2 fins
Nb_m1_p2 b_m1 clrb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ clear leg: holds m1 high in clear
Nb_m1_n1 b_m1 b_m b_xm1 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path, two in series: 2 fins
Nb_m1_n2 b_xm1 clrb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ second of the stack
Nb_mf_p b_mf b_m1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds m only
Nb_mf_n b_mf b_m1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds m only
Nb_tmf_n b_m clk b_mf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the clock is high
Nb_tmf_p b_m ckn b_mf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the clock is high
Nb_ts_n b_s clk b_m1 vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave gate, open while the clock is high
Nb_ts_p b_s ckn b_m1 vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave gate, open while the clock is high
Nb_sc_p b_s clrb vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ clear: s = 1; 2 fins beat the 1-fin gate and 1-fin feedback in series while q flips
Nb_q_p enb b_s vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path: 2 fins
Nb_q_n enb b_s vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path: 2 fins
Nb_sf_p b_sf enb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds s only
Nb_sf_n b_sf enb vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds s only
Nb_tsf_n b_s ckn b_sf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the clock is low
Nb_tsf_p b_s clk b_sf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while the clock is low
* --- gated clocks: gan = NAND(clk, ena), ga = NOT(gan); gbn = NAND(clkb, enb), gb = NOT(gbn)
Nga_p1 gan clk vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ clock edge: 2 fins
Nga_p2 gan ena vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ enable leg: changes only while clk is low
Nga_n1 gan clk xga vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ clock edge, two in series: 2 fins
Nga_n2 xga ena vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ second of the stack
Nga_p ga gan vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ gated clock of ta: four gate gates and a wire
Nga_n ga gan vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ gated clock of ta: four gate gates and a wire
Ngb_p1 gbn clkb vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ clock edge: 2 fins
Ngb_p2 gbn enb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ enable leg: changes only while clkb is low
Ngb_n1 gbn clkb xgb vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ clock edge, two in series: 2 fins
Ngb_n2 xgb enb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ second of the stack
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
Nta_qb_p tab ta vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ complement for the toggle input and the XOR: two gate loads
Nta_qb_n tab ta vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ complement for the toggle input and the XOR: two gate loads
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
Ntb_qb_p tbb tb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ complement for the toggle input and the XOR: two gate loads
Ntb_qb_n tbb tb vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ complement for the toggle input and the XOR: two gate loads
* --- cko = XOR(ta, tb) = NOT(ta.tb + tab.tbb); cko_b = XNOR = NOT(ta.tbb + tab.tb) (AOI22 each; with one
* input pair changing at a time, through its skew, each output moves once: no glitch)
Ncko_n1 cko ta cko_x1 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ AND pair, two in series: 2 fins for the first tff's clock edge
Ncko_n2 cko_x1 tb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ AND pair, second
Ncko_n3 cko tab cko_x2 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ other AND pair
Ncko_n4 cko_x2 tbb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ other AND pair, second
Ncko_p1 cko_y ta vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ OR pair in series with the other: 2 fins
Ncko_p2 cko_y tb vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ OR pair
Ncko_p3 cko tab cko_y vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ other OR pair
Ncko_p4 cko tbb cko_y vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ other OR pair
Ncko_b_n1 cko_b ta cko_b_x1 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ AND pair, two in series: 2 fins for the first tff's clock edge
Ncko_b_n2 cko_b_x1 tbb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ AND pair, second
Ncko_b_n3 cko_b tab cko_b_x2 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ other AND pair
Ncko_b_n4 cko_b_x2 tb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ other AND pair, second
Ncko_b_p1 cko_b_y ta vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ OR pair in series with the other: 2 fins
Ncko_b_p2 cko_b_y tbb vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ OR pair
Ncko_b_p3 cko_b tab cko_b_y vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ other OR pair
Ncko_b_p4 cko_b tb cko_b_y vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ other OR pair
* --- wire loads, every internal node and output
Cw_clrb clrb vss {0.15f*wirex*cscale}
Cw_ckn ckn vss {0.15f*wirex*cscale}
Cw_ckbn ckbn vss {0.15f*wirex*cscale}
Cw_a_m a_m vss {0.15f*wirex*cscale}
Cw_a_m1 a_m1 vss {0.15f*wirex*cscale}
Cw_a_xm1 a_xm1 vss {0.15f*wirex*cscale}
Cw_a_mf a_mf vss {0.15f*wirex*cscale}
Cw_a_s a_s vss {0.15f*wirex*cscale}
Cw_a_sf a_sf vss {0.15f*wirex*cscale}
Cw_ena ena vss {0.15f*wirex*cscale}
Cw_b_m b_m vss {0.15f*wirex*cscale}
Cw_b_m1 b_m1 vss {0.15f*wirex*cscale}
Cw_b_xm1 b_xm1 vss {0.15f*wirex*cscale}
Cw_b_mf b_mf vss {0.15f*wirex*cscale}
Cw_b_s b_s vss {0.15f*wirex*cscale}
Cw_b_sf b_sf vss {0.15f*wirex*cscale}
Cw_enb enb vss {0.15f*wirex*cscale}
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
Cw_cko cko vss {0.15f*wirex*cscale}
Cw_cko_x1 cko_x1 vss {0.15f*wirex*cscale}
Cw_cko_x2 cko_x2 vss {0.15f*wirex*cscale}
Cw_cko_y cko_y vss {0.15f*wirex*cscale}
Cw_cko_b cko_b vss {0.15f*wirex*cscale}
Cw_cko_b_x1 cko_b_x1 vss {0.15f*wirex*cscale}
Cw_cko_b_x2 cko_b_x2 vss {0.15f*wirex*cscale}
Cw_cko_b_y cko_b_y vss {0.15f*wirex*cscale}
.ends cnt_gate
