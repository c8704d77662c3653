* ----------------------------------------------------------------------------
* tff: toggle flip-flop, one ripple stage
* ----------------------------------------------------------------------------
* tff: static toggle flip-flop with asynchronous clear, one ripple stage of the calibration counter
* Ports: clk clr q qb vdd vss
* q toggles on each rising edge of clk; clr = 1 forces q = 0 (qb = 1) at once and holds it, whatever clk
* does, and releasing clr in either clock phase leaves q = 0 until the next rising edge.
* Master-slave with transmission gates, fully static (every node is driven in both clock phases), so a
* stopped count holds as long as the supply stays (the count must hold 2 reference periods, 8 ns, at ss).
*   master (transparent while clk is low): m = qb;   m1 = NAND(m, clrb)   (clr forces m1 = 1)
*   slave  (transparent while clk is high): s = m1;  q = NOT(s)  (clr forces s = 1 by a p-device, so q = 0;
*   in clear m1 = 1 and NOT(q) = 1 agree with it, so it fights only while q flips)
*   feedback: m = NOT(m1) while clk is high, s = NOT(q) while clk is low; qb = NOT(q) is the next stage's
*   clock and this stage's toggle input.
* Sizes: delay table (tables/delay.sp, build/tables/delay-ss.txt): a 1-fin inverter into 1 fF is 19 ps and a
* 2-fin one into 2 fF 19 ps at ss. The toggle loop (gate, inverter, inverter, gate, NAND) must close well inside
* half a clock period at the first stage's rate, 5 GHz (100 ps): the forward path has 2 fins, the
* feedback devices and the transmission gates 1 fin (they only hold or pass one gate's load).
* No node sits between two p-devices in series: with both off (as a NOR's stack is in clear) the operating
* point at ff -40 C failed (doc/failures.md, Counting).
.subckt tff clk clr q qb vdd vss
* --- local clock complement and clear complement
Nck_p ckb clk vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ drives four transmission-gate gates: 2 fins keep the clk/ckb skew near one 2-fin FO2 delay (about 12 ps at ss)
Nck_n ckb clk vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the pull-up
Ncl_p clrb clr vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ clear is a slow level: smallest
Ncl_n clrb clr vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ clear is a slow level: smallest
* --- master: input gate (open while clk is low), m1 = NAND(m, clrb), feedback inverter and gate (clk high)
Ntm_n m ckb qb vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ passes qb into one NAND input and the feedback drain: 1 fin
Ntm_p m clk qb vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Nm1_p1 m1 m vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path: 2 fins
Nm1_p2 m1 clrb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ clear leg: only holds m1 high in clear
Nm1_n1 m1 m xm1 vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path, two in series: 2 fins
Nm1_n2 xm1 clrb vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ second of the stack
Nmf_p mf m1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds m only
Nmf_n mf m1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds m only
Ntmf_n m clk mf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while clk is high
Ntmf_p m ckb mf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
* --- slave: input gate (open while clk is high), q = NOT(s), s forced high in clear, feedback (clk low)
Nts_n s clk m1 vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ passes m1 into the inverter and the feedback drain: 1 fin
Nts_p s ckb m1 vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
Nsc_p s clrb vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ clear: s = 1; 2 fins beat the 1-fin gate and 1-fin feedback in series while q flips
Nq_p q s vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path: 2 fins, q drives the qb inverter, the feedback and the port
Nq_n q s vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ forward path: 2 fins
Nsf_p sf q vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds s only
Nsf_n sf q vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback inverter: holds s only
Ntsf_n s ckb sf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ feedback gate, closed while clk is low
Ntsf_p s clk sf vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the n side
* --- qb: toggle input of the master and the next stage's clock (its inverter and four gate gates)
Nqb_p qb q vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ next stage's clock: 2 fins, about 20 ps into 2 fF at ss
Nqb_n qb q vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the pull-up
* --- wire loads, every internal node and output
Cw_ckb ckb vss {0.15f*wirex*cscale}
Cw_clrb clrb vss {0.15f*wirex*cscale}
Cw_m m vss {0.15f*wirex*cscale}
Cw_m1 m1 vss {0.15f*wirex*cscale}
Cw_xm1 xm1 vss {0.15f*wirex*cscale}
Cw_mf mf vss {0.15f*wirex*cscale}
Cw_s s vss {0.15f*wirex*cscale}
Cw_sf sf vss {0.15f*wirex*cscale}
Cw_q q vss {0.15f*wirex*cscale}
Cw_qb qb vss {0.15f*wirex*cscale}
.ends tff
