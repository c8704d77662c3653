* ----------------------------------------------------------------------------
* pfd: tri-state phase detector with t_ld samplers
* ----------------------------------------------------------------------------
* reset pulse and t_ld: part gate delay, part ideal R into gate loads
* (doc/failures.md, Pump: the starved stages at vdd/3 failed at the crossings)
.subckt pfd ref fb rst up upb dn dnb upl dnl vdd vss
* ---- reset: r = NAND(g1 through the reset delay, not rst), g1 = NAND(up, dn) ----
Nrbp rstb rst vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ rst inverter: static control, one fin
Nrbn rstb rst vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ rst inverter
Ng1pa g1 up vdd vdd pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ NAND(up, dn): 3 fins, the same gate load on up and dn; 3 not 2 cuts the reset path's device part (g1 fall 6.5 ps at tt)
Ng1pb g1 dn vdd vdd pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ NAND(up, dn)
Ng1na g1 up g1m vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ NAND stack, up side
Ng1nb g1m dn vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ NAND stack, dn side
Rrd g1 g1d {22k*rscale} $ reset delay: 22k into the 8 fin-gates of r's NAND, 10 ps of the 42 ps reset pulse at tt; an ideal R spreads 0.8-1.2 against the gates' 0.7-1.45, so the pulse stays in 30-60 ps at the crossings too
Nrpa r g1d vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ NAND(g1d, rstb) = r: 4 fins drive both flip-flops' reset gates (r rise 7.7 ps at tt)
Nrpb r rstb vdd vdd pmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ NAND(g1d, rstb)
Nrna r g1d rm vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ NAND stack, g1d next to the output
Nrnb rm rstb vss vss nmos_lvt nfin=4 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)} $ NAND stack, rstb (static)
* ---- up flip-flop on ref ----
Nuap ua r vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ precharge of n1, off while r = 1
Nubp un1 ref ua vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ precharge of n1 while ref is low
Nurn un1 r vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ reset discharges n1
Nucp un2 un1 vdd vdd pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ n1 low pulls n2 high (clears up): 3 fins beat the keeper fast
Nucn un2 ref uc vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ ref rising evaluates n2 low (sets up): 3-fin stack
Nudn uc un1 vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ evaluate stack, on while n1 is high
Nuop up un2 vdd vdd pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ output inverter: 3 fins drive up's loads (NAND, keeper, sampler, upb, pump)
Nuon up un2 vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ output inverter
Nukp un2 up vdd vdd pmos_lvt nfin=1 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ weak keeper: holds n2 high while ref is low (125 C leakage); l=84n keeps it weak against the 3-fin stack
Nukn un2 up vss vss nmos_lvt nfin=1 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ weak keeper: holds n2 low until the reset
Nubpp upb up vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ upb = complement of up for the pump
Nubpn upb up vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ upb inverter
* ---- dn flip-flop on fb: the same circuit ----
Ndap da r vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the up side
Ndbp dn1 fb da vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the up side
Ndrn dn1 r vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the up side
Ndcp dn2 dn1 vdd vdd pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ as the up side
Ndcn dn2 fb dc vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ as the up side
Nddn dc dn1 vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ as the up side
Ndop dn dn2 vdd vdd pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ as the up side
Ndon dn dn2 vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ as the up side
Ndkp dn2 dn vdd vdd pmos_lvt nfin=1 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up side
Ndkn dn2 dn vss vss nmos_lvt nfin=1 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up side
Ndbpp dnb dn vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the up side
Ndbpn dnb dn vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the up side
* ---- t_ld delay of ref and fb: four inverters, two RC segments with gate loads ----
Nlu1p lu1 ref vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ t_ld stage 1: one fin into segment 1
Nlu1n lu1 ref vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ t_ld stage 1
Rlu1 lu1 lu1r {21k*rscale} $ t_ld segment 1: 21k into 16 fin-gates and stage 2; the two segments give about 40 ps of t_ld at tt beyond the reset path, which holds the 30 ps readings at RC -20%
Nclu1n vss lu1r vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ gate load of segment 1: 8 fins each side, a load that follows the devices, not cscale
Nclu1p vdd lu1r vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ gate load of segment 1, p side: holds the load when lu1r is high
Nlu2p lu2 lu1r vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ t_ld stage 2: one fin into segment 2
Nlu2n lu2 lu1r vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ t_ld stage 2
Rlu2 lu2 lu2r {21k*rscale} $ t_ld segment 2, as segment 1
Nclu2n vss lu2r vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ gate load of segment 2, as segment 1
Nclu2p vdd lu2r vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ gate load of segment 2, p side
Nlu3p lu3 lu2r vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ t_ld stage 3: one fin into a gate load
Nlu3n lu3 lu2r vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ t_ld stage 3
Nclu3n vss lu3 vss vss nmos_lvt nfin=10 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(10), 1)} $ load of stage 3: device delay that tracks the flip-flop and reset gates (t_ld less reset pulse less ref->up >= 35 ps at every corner and crossing)
Nclu3p vdd lu3 vdd vdd pmos_lvt nfin=10 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(10), 1)} $ load of stage 3, p side
Nlu4p refd lu3 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ t_ld stage 4: refd rises with ref, a sharp edge for the sampler's clock
Nlu4n refd lu3 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ t_ld stage 4
Nld1p ld1 fb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the ref chain
Nld1n ld1 fb vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the ref chain
Rld1 ld1 ld1r {21k*rscale} $ as the ref chain
Ncld1n vss ld1r vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ as the ref chain
Ncld1p vdd ld1r vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ as the ref chain
Nld2p ld2 ld1r vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the ref chain
Nld2n ld2 ld1r vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the ref chain
Rld2 ld2 ld2r {21k*rscale} $ as the ref chain
Ncld2n vss ld2r vss vss nmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ as the ref chain
Ncld2p vdd ld2r vdd vdd pmos_lvt nfin=8 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(8), 1)} $ as the ref chain
Nld3p ld3 ld2r vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the ref chain
Nld3n ld3 ld2r vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the ref chain
Ncld3n vss ld3 vss vss nmos_lvt nfin=10 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(10), 1)} $ as the ref chain
Ncld3p vdd ld3 vdd vdd pmos_lvt nfin=10 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(10), 1)} $ as the ref chain
Nld4p fbd ld3 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the ref chain
Nld4n fbd ld3 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the ref chain
* ---- sampler of up on refd: static master-slave flip-flop, rising edge ----
Nsuc1p suk refd vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ local clock inverter: suk = not refd
Nsuc1n suk refd vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ local clock inverter
Nsuc2p sukk suk vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ second clock phase: sukk = refd
Nsuc2n sukk suk vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ second clock phase
Nsut1n up suk sum vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ master gate, open while refd is low: one-fin load on up, the same as dnl's on dn
Nsut1p up sukk sum vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ master gate, p side
Nsum1p sumb sum vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ master inverter
Nsum1n sumb sum vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ master inverter
Nsum2p sumf sumb vdd vdd pmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ master feedback inverter, weak
Nsum2n sumf sumb vss vss nmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ master feedback inverter, weak
Nsuf1n sumf sukk sum vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ master feedback gate, closed while refd is high
Nsuf1p sumf suk sum vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ master feedback gate, p side
Nsut2n sumb sukk sus vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave gate, open while refd is high
Nsut2p sumb suk sus vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave gate, p side
Nsus1p upl sus vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ slave inverter drives upl to the logic
Nsus1n upl sus vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ slave inverter
Nsus2p susf upl vdd vdd pmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave feedback inverter, weak
Nsus2n susf upl vss vss nmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave feedback inverter, weak
Nsuf2n susf suk sus vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave feedback gate, closed while refd is low
Nsuf2p susf sukk sus vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ slave feedback gate, p side
* ---- sampler of dn on fbd: the same circuit ----
Nsdc1p sdk fbd vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsdc1n sdk fbd vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsdc2p sdkk sdk vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsdc2n sdkk sdk vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsdt1n dn sdk sdm vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsdt1p dn sdkk sdm vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsdm1p sdmb sdm vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsdm1n sdmb sdm vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsdm2p sdmf sdmb vdd vdd pmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsdm2n sdmf sdmb vss vss nmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsdf1n sdmf sdkk sdm vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsdf1p sdmf sdk sdm vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsdt2n sdmb sdkk sds vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsdt2p sdmb sdk sds vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsds1p dnl sds vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the up sampler
Nsds1n dnl sds vss vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ as the up sampler
Nsds2p sdsf dnl vdd vdd pmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsds2n sdsf dnl vss vss nmos_lvt nfin=1 l=42n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsdf2n sdsf sdk sds vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
Nsdf2p sdsf sdkk sds vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the up sampler
* ---- wire loads ----
Cw_g1 g1 vss {0.15f*wirex*cscale}
Cw_g1m g1m vss {0.15f*wirex*cscale}
Cw_g1d g1d vss {0.15f*wirex*cscale}
Cw_rstb rstb vss {0.15f*wirex*cscale}
Cw_r r vss {0.15f*wirex*cscale}
Cw_rm rm vss {0.15f*wirex*cscale}
Cw_ua ua vss {0.15f*wirex*cscale}
Cw_un1 un1 vss {0.15f*wirex*cscale}
Cw_un2 un2 vss {0.15f*wirex*cscale}
Cw_uc uc vss {0.15f*wirex*cscale}
Cw_up up vss {0.15f*wirex*cscale}
Cw_upb upb vss {0.15f*wirex*cscale}
Cw_da da vss {0.15f*wirex*cscale}
Cw_dn1 dn1 vss {0.15f*wirex*cscale}
Cw_dn2 dn2 vss {0.15f*wirex*cscale}
Cw_dc dc vss {0.15f*wirex*cscale}
Cw_dn dn vss {0.15f*wirex*cscale}
Cw_dnb dnb vss {0.15f*wirex*cscale}
Cw_lu1 lu1 vss {0.15f*wirex*cscale}
Cw_lu1r lu1r vss {0.15f*wirex*cscale}
Cw_lu2 lu2 vss {0.15f*wirex*cscale}
Cw_lu2r lu2r vss {0.15f*wirex*cscale}
Cw_lu3 lu3 vss {0.15f*wirex*cscale}
Cw_refd refd vss {0.15f*wirex*cscale}
Cw_ld1 ld1 vss {0.15f*wirex*cscale}
Cw_ld1r ld1r vss {0.15f*wirex*cscale}
Cw_ld2 ld2 vss {0.15f*wirex*cscale}
Cw_ld2r ld2r vss {0.15f*wirex*cscale}
Cw_ld3 ld3 vss {0.15f*wirex*cscale}
Cw_fbd fbd vss {0.15f*wirex*cscale}
Cw_suk suk vss {0.15f*wirex*cscale}
Cw_sukk sukk vss {0.15f*wirex*cscale}
Cw_sum sum vss {0.15f*wirex*cscale}
Cw_sumb sumb vss {0.15f*wirex*cscale}
Cw_sumf sumf vss {0.15f*wirex*cscale}
Cw_sus sus vss {0.15f*wirex*cscale}
Cw_susf susf vss {0.15f*wirex*cscale}
Cw_upl upl vss {0.15f*wirex*cscale}
Cw_sdk sdk vss {0.15f*wirex*cscale}
Cw_sdkk sdkk vss {0.15f*wirex*cscale}
Cw_sdm sdm vss {0.15f*wirex*cscale}
Cw_sdmb sdmb vss {0.15f*wirex*cscale}
Cw_sdmf sdmf vss {0.15f*wirex*cscale}
Cw_sds sds vss {0.15f*wirex*cscale}
Cw_sdsf sdsf vss {0.15f*wirex*cscale}
Cw_dnl dnl vss {0.15f*wirex*cscale}
.ends pfd
