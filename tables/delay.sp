* ----------------------------------------------------------------------------
* delay: delay table of ASAP7 LVT inverters
* ----------------------------------------------------------------------------
* rows: ASAP7 LVT inverters (equal n and p fins) into a load, input edge from a like inverter
* Generates build/tables/delay-CORNER.txt (by `make tables`); the table is built, never committed.
* Printed: tpd_nK_cL (mean of rise and fall, s) and tr_nK_cL (20-80% output transition, s) for K fins and L fF.
.param mm=0
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 20p 10p 10p 600p 1200p)
* a shaping inverter gives each row a realistic input edge
Nsp a in vdd vdd pmos_lvt nfin=4 l=21n $ shaping stage, stronger than any row so the edge is alike for all
Nsn a in 0 0 nmos_lvt nfin=4 l=21n $ shaping stage
Nsp2 b a vdd vdd pmos_lvt nfin=8 l=21n $ second shaping stage drives the rows' inputs
Nsn2 b a 0 0 nmos_lvt nfin=8 l=21n $ second shaping stage
Np_n1c1 y_n1c1 b vdd vdd pmos_lvt nfin=1 l=21n $ row of the table: 1 fins
Nn_n1c1 y_n1c1 b 0 0 nmos_lvt nfin=1 l=21n $ row of the table: 1 fins
Cl_n1c1 y_n1c1 0 1f
Np_n1c2 y_n1c2 b vdd vdd pmos_lvt nfin=1 l=21n $ row of the table: 1 fins
Nn_n1c2 y_n1c2 b 0 0 nmos_lvt nfin=1 l=21n $ row of the table: 1 fins
Cl_n1c2 y_n1c2 0 2f
Np_n1c4 y_n1c4 b vdd vdd pmos_lvt nfin=1 l=21n $ row of the table: 1 fins
Nn_n1c4 y_n1c4 b 0 0 nmos_lvt nfin=1 l=21n $ row of the table: 1 fins
Cl_n1c4 y_n1c4 0 4f
Np_n1c8 y_n1c8 b vdd vdd pmos_lvt nfin=1 l=21n $ row of the table: 1 fins
Nn_n1c8 y_n1c8 b 0 0 nmos_lvt nfin=1 l=21n $ row of the table: 1 fins
Cl_n1c8 y_n1c8 0 8f
Np_n1c16 y_n1c16 b vdd vdd pmos_lvt nfin=1 l=21n $ row of the table: 1 fins
Nn_n1c16 y_n1c16 b 0 0 nmos_lvt nfin=1 l=21n $ row of the table: 1 fins
Cl_n1c16 y_n1c16 0 16f
Np_n2c1 y_n2c1 b vdd vdd pmos_lvt nfin=2 l=21n $ row of the table: 2 fins
Nn_n2c1 y_n2c1 b 0 0 nmos_lvt nfin=2 l=21n $ row of the table: 2 fins
Cl_n2c1 y_n2c1 0 1f
Np_n2c2 y_n2c2 b vdd vdd pmos_lvt nfin=2 l=21n $ row of the table: 2 fins
Nn_n2c2 y_n2c2 b 0 0 nmos_lvt nfin=2 l=21n $ row of the table: 2 fins
Cl_n2c2 y_n2c2 0 2f
Np_n2c4 y_n2c4 b vdd vdd pmos_lvt nfin=2 l=21n $ row of the table: 2 fins
Nn_n2c4 y_n2c4 b 0 0 nmos_lvt nfin=2 l=21n $ row of the table: 2 fins
Cl_n2c4 y_n2c4 0 4f
Np_n2c8 y_n2c8 b vdd vdd pmos_lvt nfin=2 l=21n $ row of the table: 2 fins
Nn_n2c8 y_n2c8 b 0 0 nmos_lvt nfin=2 l=21n $ row of the table: 2 fins
Cl_n2c8 y_n2c8 0 8f
Np_n2c16 y_n2c16 b vdd vdd pmos_lvt nfin=2 l=21n $ row of the table: 2 fins
Nn_n2c16 y_n2c16 b 0 0 nmos_lvt nfin=2 l=21n $ row of the table: 2 fins
Cl_n2c16 y_n2c16 0 16f
Np_n4c1 y_n4c1 b vdd vdd pmos_lvt nfin=4 l=21n $ row of the table: 4 fins
Nn_n4c1 y_n4c1 b 0 0 nmos_lvt nfin=4 l=21n $ row of the table: 4 fins
Cl_n4c1 y_n4c1 0 1f
Np_n4c2 y_n4c2 b vdd vdd pmos_lvt nfin=4 l=21n $ row of the table: 4 fins
Nn_n4c2 y_n4c2 b 0 0 nmos_lvt nfin=4 l=21n $ row of the table: 4 fins
Cl_n4c2 y_n4c2 0 2f
Np_n4c4 y_n4c4 b vdd vdd pmos_lvt nfin=4 l=21n $ row of the table: 4 fins
Nn_n4c4 y_n4c4 b 0 0 nmos_lvt nfin=4 l=21n $ row of the table: 4 fins
Cl_n4c4 y_n4c4 0 4f
Np_n4c8 y_n4c8 b vdd vdd pmos_lvt nfin=4 l=21n $ row of the table: 4 fins
Nn_n4c8 y_n4c8 b 0 0 nmos_lvt nfin=4 l=21n $ row of the table: 4 fins
Cl_n4c8 y_n4c8 0 8f
Np_n4c16 y_n4c16 b vdd vdd pmos_lvt nfin=4 l=21n $ row of the table: 4 fins
Nn_n4c16 y_n4c16 b 0 0 nmos_lvt nfin=4 l=21n $ row of the table: 4 fins
Cl_n4c16 y_n4c16 0 16f
.tran 0.2p 1250p
.meas tran tf_n1c1 trig v(b) val={vdd/2} rise=1 targ v(y_n1c1) val={vdd/2} fall=1
.meas tran trr_n1c1 trig v(b) val={vdd/2} fall=1 targ v(y_n1c1) val={vdd/2} rise=1
.meas tran tpd_n1c1 param='(tf_n1c1+trr_n1c1)/2'
.meas tran tr_n1c1 trig v(y_n1c1) val={0.2*vdd} rise=1 targ v(y_n1c1) val={0.8*vdd} rise=1
.meas tran tf_n1c2 trig v(b) val={vdd/2} rise=1 targ v(y_n1c2) val={vdd/2} fall=1
.meas tran trr_n1c2 trig v(b) val={vdd/2} fall=1 targ v(y_n1c2) val={vdd/2} rise=1
.meas tran tpd_n1c2 param='(tf_n1c2+trr_n1c2)/2'
.meas tran tr_n1c2 trig v(y_n1c2) val={0.2*vdd} rise=1 targ v(y_n1c2) val={0.8*vdd} rise=1
.meas tran tf_n1c4 trig v(b) val={vdd/2} rise=1 targ v(y_n1c4) val={vdd/2} fall=1
.meas tran trr_n1c4 trig v(b) val={vdd/2} fall=1 targ v(y_n1c4) val={vdd/2} rise=1
.meas tran tpd_n1c4 param='(tf_n1c4+trr_n1c4)/2'
.meas tran tr_n1c4 trig v(y_n1c4) val={0.2*vdd} rise=1 targ v(y_n1c4) val={0.8*vdd} rise=1
.meas tran tf_n1c8 trig v(b) val={vdd/2} rise=1 targ v(y_n1c8) val={vdd/2} fall=1
.meas tran trr_n1c8 trig v(b) val={vdd/2} fall=1 targ v(y_n1c8) val={vdd/2} rise=1
.meas tran tpd_n1c8 param='(tf_n1c8+trr_n1c8)/2'
.meas tran tr_n1c8 trig v(y_n1c8) val={0.2*vdd} rise=1 targ v(y_n1c8) val={0.8*vdd} rise=1
.meas tran tf_n1c16 trig v(b) val={vdd/2} rise=1 targ v(y_n1c16) val={vdd/2} fall=1
.meas tran trr_n1c16 trig v(b) val={vdd/2} fall=1 targ v(y_n1c16) val={vdd/2} rise=1
.meas tran tpd_n1c16 param='(tf_n1c16+trr_n1c16)/2'
.meas tran tr_n1c16 trig v(y_n1c16) val={0.2*vdd} rise=1 targ v(y_n1c16) val={0.8*vdd} rise=1
.meas tran tf_n2c1 trig v(b) val={vdd/2} rise=1 targ v(y_n2c1) val={vdd/2} fall=1
.meas tran trr_n2c1 trig v(b) val={vdd/2} fall=1 targ v(y_n2c1) val={vdd/2} rise=1
.meas tran tpd_n2c1 param='(tf_n2c1+trr_n2c1)/2'
.meas tran tr_n2c1 trig v(y_n2c1) val={0.2*vdd} rise=1 targ v(y_n2c1) val={0.8*vdd} rise=1
.meas tran tf_n2c2 trig v(b) val={vdd/2} rise=1 targ v(y_n2c2) val={vdd/2} fall=1
.meas tran trr_n2c2 trig v(b) val={vdd/2} fall=1 targ v(y_n2c2) val={vdd/2} rise=1
.meas tran tpd_n2c2 param='(tf_n2c2+trr_n2c2)/2'
.meas tran tr_n2c2 trig v(y_n2c2) val={0.2*vdd} rise=1 targ v(y_n2c2) val={0.8*vdd} rise=1
.meas tran tf_n2c4 trig v(b) val={vdd/2} rise=1 targ v(y_n2c4) val={vdd/2} fall=1
.meas tran trr_n2c4 trig v(b) val={vdd/2} fall=1 targ v(y_n2c4) val={vdd/2} rise=1
.meas tran tpd_n2c4 param='(tf_n2c4+trr_n2c4)/2'
.meas tran tr_n2c4 trig v(y_n2c4) val={0.2*vdd} rise=1 targ v(y_n2c4) val={0.8*vdd} rise=1
.meas tran tf_n2c8 trig v(b) val={vdd/2} rise=1 targ v(y_n2c8) val={vdd/2} fall=1
.meas tran trr_n2c8 trig v(b) val={vdd/2} fall=1 targ v(y_n2c8) val={vdd/2} rise=1
.meas tran tpd_n2c8 param='(tf_n2c8+trr_n2c8)/2'
.meas tran tr_n2c8 trig v(y_n2c8) val={0.2*vdd} rise=1 targ v(y_n2c8) val={0.8*vdd} rise=1
.meas tran tf_n2c16 trig v(b) val={vdd/2} rise=1 targ v(y_n2c16) val={vdd/2} fall=1
.meas tran trr_n2c16 trig v(b) val={vdd/2} fall=1 targ v(y_n2c16) val={vdd/2} rise=1
.meas tran tpd_n2c16 param='(tf_n2c16+trr_n2c16)/2'
.meas tran tr_n2c16 trig v(y_n2c16) val={0.2*vdd} rise=1 targ v(y_n2c16) val={0.8*vdd} rise=1
.meas tran tf_n4c1 trig v(b) val={vdd/2} rise=1 targ v(y_n4c1) val={vdd/2} fall=1
.meas tran trr_n4c1 trig v(b) val={vdd/2} fall=1 targ v(y_n4c1) val={vdd/2} rise=1
.meas tran tpd_n4c1 param='(tf_n4c1+trr_n4c1)/2'
.meas tran tr_n4c1 trig v(y_n4c1) val={0.2*vdd} rise=1 targ v(y_n4c1) val={0.8*vdd} rise=1
.meas tran tf_n4c2 trig v(b) val={vdd/2} rise=1 targ v(y_n4c2) val={vdd/2} fall=1
.meas tran trr_n4c2 trig v(b) val={vdd/2} fall=1 targ v(y_n4c2) val={vdd/2} rise=1
.meas tran tpd_n4c2 param='(tf_n4c2+trr_n4c2)/2'
.meas tran tr_n4c2 trig v(y_n4c2) val={0.2*vdd} rise=1 targ v(y_n4c2) val={0.8*vdd} rise=1
.meas tran tf_n4c4 trig v(b) val={vdd/2} rise=1 targ v(y_n4c4) val={vdd/2} fall=1
.meas tran trr_n4c4 trig v(b) val={vdd/2} fall=1 targ v(y_n4c4) val={vdd/2} rise=1
.meas tran tpd_n4c4 param='(tf_n4c4+trr_n4c4)/2'
.meas tran tr_n4c4 trig v(y_n4c4) val={0.2*vdd} rise=1 targ v(y_n4c4) val={0.8*vdd} rise=1
.meas tran tf_n4c8 trig v(b) val={vdd/2} rise=1 targ v(y_n4c8) val={vdd/2} fall=1
.meas tran trr_n4c8 trig v(b) val={vdd/2} fall=1 targ v(y_n4c8) val={vdd/2} rise=1
.meas tran tpd_n4c8 param='(tf_n4c8+trr_n4c8)/2'
.meas tran tr_n4c8 trig v(y_n4c8) val={0.2*vdd} rise=1 targ v(y_n4c8) val={0.8*vdd} rise=1
.meas tran tf_n4c16 trig v(b) val={vdd/2} rise=1 targ v(y_n4c16) val={vdd/2} fall=1
.meas tran trr_n4c16 trig v(b) val={vdd/2} fall=1 targ v(y_n4c16) val={vdd/2} rise=1
.meas tran tpd_n4c16 param='(tf_n4c16+trr_n4c16)/2'
.meas tran tr_n4c16 trig v(y_n4c16) val={0.2*vdd} rise=1 targ v(y_n4c16) val={0.8*vdd} rise=1
.end
