* ----------------------------------------------------------------------------
* div23: TSPC 2/3 cell of the divider's modulus chain
* ----------------------------------------------------------------------------
* Vaucher's 2/3 cell, as two TSPC flip-flops clocked on fin
* Ports: fin (clock, rising edges) mod_in p rst fout mod_out vdd vss
*
* Function, at each rising edge of fin (F = fout, M = mod_out):
*   F+ = NOR(F, M.p)      prescaler: divides by 2, or by 3 once when M and p are both high (swallow)
*   M+ = F.mod_in         end of cycle: mod_in (from the next cell, high for one fout period) is passed on
*                         for exactly one fin period, in the period after F falls
* A chain of four (mod_in of the last tied high, each fin from the previous fout) divides by
* N = 16 + 8 p3 + 4 p2 + 2 p1 + p0; fb = mod_out of the first cell, one fin period wide.
* rst = 1 (asynchronous) forces F = 0 and M = 1 at once (y_f low; y_m high and z_m low), and the chain is
* held whatever fin does; the first fin rising edge after rst falls starts counting from that state. F = 0,
* M = 1 in every cell is the chain's state as fb rises: the first fb period after the release is N, as every
* later one (with M = 0 in reset it is 16: no cell swallows in it).
*
* Each flip-flop is a positive-edge TSPC register: stage 1 (x) takes the logic's inverse while fin is low,
* through a p-device from a static gate (l = NAND of the inputs), and its n stack can pull it low at any
* time; stage 2 (y) precharges while fin is low and evaluates on the rising edge; stage 3 (z) holds while
* fin is low. z is the inverted output (Fb, Mb); a static inverter gives F and M. F's precharge and l_m's
* pull-up are fed from rstb = NOT(rst), so reset needs no p-device in series: no node sits between two
* p-devices in series (with both off, such nodes stopped the operating point at ff -40 C; doc/failures.md).
* In reset x_m is low (M+ = 1), so rst may fall with fin high or low: the first rising edge after the
* release, if it comes a recovery time after it, is the first edge counted. In reset every node is driven
* but x_f in the first cell while fin is high with p = 1 (held by off devices; no edge reads it in reset).
* Start a deck with rst = 1: with rst = 0 at the operating point the dynamic nodes have no defined state.
* Dynamic nodes: x floats while fin is high, y while fin is high, z while fin is low; in the last cell a
* phase lasts up to 11 input cycles at N = 31 (8 at N = 20; 5.5 ns at 2 GHz). The leakage of a one-fin off device
* at ss 125 C is 2 nA (n) and
* 5.7 nA (p) (own op sweep): a low x drifts up through its off pass device, turns the stage-2 n-device
* partly on and ends the hold; bench/div_limits.sp measures the slowest working input (DR8).
* Sizes: delay table (tables/delay.sp, build/tables/delay-ss.txt): a 2-fin inverter into 2 fF is 19 ps at ss,
* 10 ps at ff; the first cell at 10 GHz (ff) has 100 ps a cycle for stage 1 + 2 + 3 + inverter of F, then
* the next cell's M path, so 2 fins in the clocked stages, 1 fin where only a level is held or steered.
.subckt div23 fin mod_in p rst fout mod_out vdd vss
* --- rstb = NOT(rst): the supply of F's precharge and of l_m's pull-up (so no node sits between two p-devices in series)
Nrb_p rstb rst vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ header of F's precharge and of l_m's legs (2 fins each; they switch in different halves of the cycle)
Nrb_n rstb rst vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ reset is a level: smallest
* --- g = NAND(M, p), a static gate
Ng_p1 g mod_out vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ g has a whole fin cycle to settle: smallest
Ng_p2 g p vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ p is static: smallest
Ng_n1 g mod_out hg vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ two in series: 2 fins so g falls as fast as a 1-fin inverter
Ng_n2 hg p vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ second of the stack
* --- flip-flop F, stage 1: l_f = NAND(Fb, g) = F + M.p, a static gate; x_f = l_f through a p-device while fin
* is low (cut while fin is high); x_f's own n stack pulls it low at any time
Nf_l1 lf zf vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ Fb leg: l_f must rise within half a 100 ps cycle at ff
Nf_l2 lf g vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ g leg, as the Fb leg
Nf_l3 lf zf hf vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ l_f low only steers the pass device: 1 fin
Nf_l4 hf g vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ second of the stack
Nf_p4 xf fin lf vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ clocked pull-up of x_f from l_f: as the legs, so x_f rises in a quarter cycle
Nf_n1 xf zf bf vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ Fb in series with g: 2 fins for the 10 GHz cycle
Nf_n2 bf g vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ g leg of the stack
* --- flip-flop F, stage 2: y_f precharged from rstb while fin is low, y_f = NOT(x_f) on the rising edge; rst forces y_f low
Nf_p6 yf fin rstb vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ precharge within the half cycle of fin low (50 ps at 10 GHz)
Nf_n4 yf xf cf vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ evaluation must beat stage 3's clocked pull-down (output glitch), so as strong as it
Nf_n5 cf fin vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ evaluation, clocked foot
Nf_n6 yf rst vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ reset pull-down of y_f, a level: smallest
* --- flip-flop F, stage 3: z_f = Fb = NOT(y_f) while fin is high, holds while fin is low
Nf_p7 zf yf vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ raises Fb within a quarter cycle at 10 GHz
Nf_n7 zf fin df vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ clocked, next to z_f; one fin so z_f dips little while y_f is still falling
Nf_n8 df yf vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ y_f-driven foot
* --- F out: the next cell's clock (about 8 gates of 1-2 fins and a wire)
Nf_po fout zf vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ drives the next cell's clock and this cell's M stage 1: 2 fins, about 20 ps into 2 fF at ss
Nf_no fout zf vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the pull-up
* --- flip-flop M, stage 1: l_m = NAND(F, mod_in) static, its legs fed from rstb, and low in reset (M+ = 1, so
* a release while fin is high is no edge); x_m = l_m through a p-device while fin is low
Nm_l1 lm fout rstb vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ F leg of the NAND
Nm_l2 lm mod_in rstb vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ mod_in leg of the NAND
Nm_l5 lm rst vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ l_m low in reset (its legs' supply is low then): a level, smallest
Nm_l3 lm fout hm vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ l_m low only steers the pass device: 1 fin
Nm_l4 hm mod_in vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ second of the stack
Nm_p3 xm fin lm vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ clocked pull-up of x_m from l_m
Nm_n1 xm fout bm vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NAND stack: 2 fins each, F arrives late in the cycle at 10 GHz
Nm_n2 bm mod_in vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NAND stack, second device
Nm_n3 xm rst vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ holds x_m low in reset (the pass device gives l_m's low only to a threshold): a level, smallest
* --- flip-flop M, stage 2: y_m precharged from vdd while fin is low; rst forces y_m high (x_m is low: no fight)
Nm_p6 ym fin vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ precharge within half a cycle
Nm_n4 ym xm cm vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ evaluation, as strong as stage 3's pull-down
Nm_n5 cm fin vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ evaluation, clocked foot
Nm_p8 ym rstb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ reset pull-up of y_m, a level: smallest
* --- flip-flop M, stage 3: z_m = Mb
Nm_p7 zm ym vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ raises Mb within a quarter cycle
Nm_n7 zm fin dm vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ clocked, one fin: M holds low at most edges, z_m must not dip
Nm_n8 dm ym vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ y_m-driven foot
Nm_n9 zm rst vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ reset pull-down of z_m (M = 1) while fin is low, a level: smallest
* --- M out: mod_out, to the previous cell's M stage 1 (two gates), or fb to the pfd
Nm_po mod_out zm vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ 2 fins: drives the pfd's input as fb in the first cell
Nm_no mod_out zm vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the pull-up
* --- wire loads, every internal node and output
Cw_rstb rstb vss {0.15f*wirex*cscale}
Cw_lf lf vss {0.15f*wirex*cscale}
Cw_hf hf vss {0.15f*wirex*cscale}
Cw_lm lm vss {0.15f*wirex*cscale}
Cw_hm hm vss {0.15f*wirex*cscale}
Cw_g g vss {0.15f*wirex*cscale}
Cw_hg hg vss {0.15f*wirex*cscale}
Cw_xf xf vss {0.15f*wirex*cscale}
Cw_bf bf vss {0.15f*wirex*cscale}
Cw_yf yf vss {0.15f*wirex*cscale}
Cw_cf cf vss {0.15f*wirex*cscale}
Cw_zf zf vss {0.15f*wirex*cscale}
Cw_df df vss {0.15f*wirex*cscale}
Cw_fout fout vss {0.15f*wirex*cscale}
Cw_xm xm vss {0.15f*wirex*cscale}
Cw_bm bm vss {0.15f*wirex*cscale}
Cw_ym ym vss {0.15f*wirex*cscale}
Cw_cm cm vss {0.15f*wirex*cscale}
Cw_zm zm vss {0.15f*wirex*cscale}
Cw_dm dm vss {0.15f*wirex*cscale}
Cw_mod_out mod_out vss {0.15f*wirex*cscale}
.ends div23
