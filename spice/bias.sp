* ----------------------------------------------------------------------------
* bias: reference currents, i_cp = vdd / R_b, vcal, and vref for vreg
* ----------------------------------------------------------------------------
.subckt bias pd i_cp i_amp i_vco vcal vref vdd vss
* ---- pd inverter ----
Npdp pdb pd vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd inverter, static
Npdn pdb pd vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd inverter
* ---- beta multiplier core ----
Nc1 vn vn vss vss nmos_lvt nfin=16 l=336n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ core diode: 2.5 uA; 16 fins at l = 336n run the density of 2 fins at 42n with an eighth of the offset's variance (2 fins: vref 20.7 mV and i_vco 24% sigma, op over seeds 1..16 at ss)
Nc2 vp vn cs vss nmos_lvt nfin=128 l=336n delvtrand={mm*agauss(0, 0.010/sqrt(128), 1)} $ core: 8x the diode's fins; its source sits n VT ln 8 (about 70 mV) up on Rs; 2.7 mV sigma against the diode
Rs cs vss {30k*rscale} $ sets the core current, n VT ln 8 / Rs: 2.7 uA at tt (a sweep of 28k and 30k by bench/bias.sp)
Nc3 vp vp vdd vdd pmos_lvt nfin=16 l=336n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ PMOS diode of the core: every copy from vp (vref, the cascode bias) follows its offset, 2.5 mV sigma
Nc4 vn vp vdd vdd pmos_lvt nfin=16 l=336n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ PMOS mirror into the NMOS diode, 1:1, as Nc3
* ---- start-up ----
Rst pdb s {1Meg*rscale} $ 0.7 uA at most, below the sense NMOS's 1.25 uA, so s sits near 0 V while the core runs
Nst1 s vn vss vss nmos_lvt nfin=8 l=336n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ sense: half the diode, 1.25 uA when the core runs, above Rst's 0.7 uA, so s sits near 0
Nst2 vp s vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ kick: with s high it pulls vp low and the PMOS mirror feeds the NMOS diode
Npd1 vp pdb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd = 1 holds vp at vdd
Npd2 vn pd vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd = 1 holds vn at vss
* ---- vmid = vdd/2: divider cut from vdd by pd, so that vmid falls to 0 and turns both amplifiers' inputs off ----
Ndvp dt pd vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ top switch of the divider, 4 fins: about 0.5 kohm, 0.2 mV of vmid at 0.7 uA
Rd1 dt vmid {500k*rscale} $ divider of 1 Mohm: 0.7 uA; only gates hang on vmid
Rd2 vmid vss {500k*rscale} $ lower half of the divider
* ---- vref: the core's current into a resistor and a weak-inversion diode (no filter here: vreg filters it) ----
Ngp vref vp vdd vdd pmos_lvt nfin=16 l=672n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ copy of the core current: half Nc3's density at twice its length, about 1.4 uA; 16 fins for 2.5 mV sigma against Nc3's (2 fins at 84n: its copy error was most of vref's spread)
Rg vref gd {53k*rscale} $ I R: the core's PTAT / R current times R, rscale cancels; 53k puts vref at 0.297 V at tt (0.294 at 50k, 0.300 at 55k), 0.295 at ss, 0.299 at ff; drift over -40..125 C at tt about 14 mV (op by hand, 2026-12-22)
Ngd gd gd vss vss nmos_lvt nfin=32 l=336n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ diode at 0.04 uA a fin at l = 336n (0.3 uA a fin at 42n): weak inversion, its falling vgs about cancels I R's rise in temperature; vref about 0.30 V; 32 fins for 1.8 mV sigma
* ---- outputs from the core: i_amp, i_vco ----
Noa i_amp vn vss vss nmos_lvt nfin=32 l=336n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ i_amp = 2x the core diode: 5 uA; the core's length, so the ratio holds at every corner
Nov i_vco vn vss vss nmos_lvt nfin=64 l=336n delvtrand={mm*agauss(0, 0.010/sqrt(64), 1)} $ i_vco = 4x the core diode: 10 uA; 64 fins: 1.3 mV sigma (8 fins at 42n: i_vco 24% sigma with the core)
* ---- i_cp: Ab holds x = vmid, so R_b carries vdd / (2 R_b) ----
Nabt abt vn vss vss nmos_lvt nfin=16 l=336n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ tail: 2.5 uA from the core, at the core's length
Nab1 aba x abt vss nmos_lvt nfin=8 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ + input, 8 fins: 5 mV sigma, 1.4% of i_cp (was 2 fins, 2.9%; R3-3, the gain's spread)
Nab2 gb vmid abt vss nmos_lvt nfin=8 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ - input
Nab3 aba aba vdd vdd pmos_lvt nfin=4 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ PMOS mirror diode, strong inversion at l = 84n: little offset from its sigma
Nab4 gb aba vdd vdd pmos_lvt nfin=4 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ PMOS mirror output
Rb vdd x {70k*rscale} $ R_b: 0.35 V / 70 kohm = 5 uA at tt, doubled at the output; of R1's kind, so i_cp x R1 = (R1 / R_b) vdd
Nk1 x vk y1 vss nmos_lvt nfin=16 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(16), 1)} $ cascode under R_b: holds y1 where y2 sits
Nb1 y1 gb vss vss nmos_lvt nfin=64 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(64), 1)} $ carries R_b's current (5 uA), weak inversion (gm/ID near 25): 64 fins against the output's 128 give 3.8% sigma of i_cp (4 and 8 fins at l = 42n: 12%, the pump's gain spread, R3-3)
Nb2 y2 gb vss vss nmos_lvt nfin=128 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(128), 1)} $ i_cp output: twice Nb1, the same gate and drain voltage: 10 uA
Nk2 i_cp vk y2 vss nmos_lvt nfin=32 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ cascode of the output: i_cp now sits at vctrl (0.2 V up) in the pump, and y2 stays with y1 (R3-10)
Nkp vk vp vdd vdd pmos_lvt nfin=8 l=336n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ 1.25 uA from the core into the cascode's diode, at the core's length
Nkd vk vk vss vss nmos_lvt nfin=1 l=168n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ cascode bias: 1 fin at l = 168n runs 16x the cascodes' density, so y1 and y2 sit about 0.1 V up
Nkz vk pd vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd = 1 holds vk at vss: no gate on a node that only leakage sets (slow-cold op)
Ccb gb vss {50f*cscale} $ dominant pole of the i_cp loop: Ab (about 60 uS) into 50 fF; slews 0.3 V in 6 ns at start-up
Nb3 gb pd vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ pd = 1 holds the i_cp gate at vss
* ---- vcal: Ac drives the class-AB inverter whose output is vcal ----
Nact act vn vss vss nmos_lvt nfin=32 l=336n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ tail: 5.0 uA from the core, at the core's length
Nac1 aca vcal act vss nmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ + input: weak inversion for gm/ID near 25
Nac2 go vmid act vss nmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ - input
Nac3 aca aca vdd vdd pmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ PMOS mirror diode
Nac4 go aca vdd vdd pmos_lvt nfin=2 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ PMOS mirror output
Rl go vtr {220k*rscale} $ first-stage load to the trip point: sets Ac's gain near 10, with its output pole far above the loop's crossing
Ni1 vcal go pv vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ vcal inverter, pull-up: 4 fins give 50 uA or more at ss when slewing to charge the filter
Ni2 vcal go nv vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ vcal inverter, pull-down
Nr1 vtr vtr pv vdd pmos_lvt nfin=1 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ replica inverter, input tied to output: the trip point for Rl; l = 84n keeps its current near 2 uA
Nr2 vtr vtr nv vss nmos_lvt nfin=1 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ replica inverter, n side
Npv pv pd vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ pd switch of the inverters' supply: 8 fins keep its drop small at the slewing current
Nnv nv pdb vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ pd switch of the inverters' ground
Cv vcal vss {1p*cscale} $ vcal's own load: keeps the vcal loop stable with the filter disconnected (cal = 0)
* ---- wire loads ----
Cw_abt abt vss {0.15f*wirex*cscale}
Cw_aba aba vss {0.15f*wirex*cscale}
Cw_act act vss {0.15f*wirex*cscale}
Cw_aca aca vss {0.15f*wirex*cscale}
Cw_pdb pdb vss {0.15f*wirex*cscale}
Cw_vn vn vss {0.15f*wirex*cscale}
Cw_vp vp vss {0.15f*wirex*cscale}
Cw_cs cs vss {0.15f*wirex*cscale}
Cw_s s vss {0.15f*wirex*cscale}
Cw_dt dt vss {0.15f*wirex*cscale}
Cw_vmid vmid vss {0.15f*wirex*cscale}
Cw_x x vss {0.15f*wirex*cscale}
Cw_gb gb vss {0.15f*wirex*cscale}
Cw_go go vss {0.15f*wirex*cscale}
Cw_vtr vtr vss {0.15f*wirex*cscale}
Cw_pv pv vss {0.15f*wirex*cscale}
Cw_nv nv vss {0.15f*wirex*cscale}
Cw_vcal vcal vss {0.15f*wirex*cscale}
Cw_i_cp i_cp vss {0.15f*wirex*cscale}
Cw_vk vk vss {0.15f*wirex*cscale}
Cw_y1 y1 vss {0.15f*wirex*cscale}
Cw_y2 y2 vss {0.15f*wirex*cscale}
Cw_i_amp i_amp vss {0.15f*wirex*cscale}
Cw_i_vco i_vco vss {0.15f*wirex*cscale}
Cw_gd gd vss {0.15f*wirex*cscale}
Cw_vref vref vss {0.15f*wirex*cscale}
.ends bias
