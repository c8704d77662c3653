* pfd: tri-state phase-frequency detector, dead-zone free. Two resettable flip-flops with D = 1, one on the
* rising edge of ref (up) and one on fb (dn), each a true-single-phase cell (precharged node n1, evaluated node n2,
* output inverter) with a weak jam keeper on n2 so that no node floats while a clock is stopped. The NAND of up and
* dn, starved, and a NAND with not rst (rst = 1 holds both low) form the reset r. Two identical samplers: upl = up
* at ref + t_ld and dnl = dn at fb + t_ld (DR1, DR2), static master-slave flip-flops on ref and fb delayed by
* t_ld, so upl and dnl are levels valid for a whole period. Both halves are the same circuit with the same loads;
* upb and dnb are the complements for the pump's transmission-gate switches.
* Sizes: delay table (build/tables/delay-*.txt, 1 fin into 1 fF: 13.6 ps tt, 19.3 ps ss, 9.8 ps ff): plain gates
* alone gave a reset pulse of 32.7 / 43.8 / 62.3 ps (ff / tt / ss), so part of the reset and of t_ld comes from
* stages starved at vgs = vdd/3, which are faster hot (doc/failures.md, Pump). Fins of the starving devices and
* the 1 fF of the t_ld chains were set by a sweep of bench/pfd.sp at the three corners.
.subckt pfd ref fb rst up upb dn dnb upl dnl vdd vss
* ---- starving bias: vb = vdd/3 from an ideal divider ----
* A FinFET with its gate at vdd/3 conducts more hot than cold (ss 125 C: 0.66 uA a fin, tt 0.47, ff -40 C: 0.45,
* gm/ID table at vgs = vdd/3), so a stage starved by it is faster at ss than at ff: it offsets the plain gates,
* which are 1.4x slower at ss and 0.73x at ff (delay table). Used in the reset NAND and in the t_ld chains.
Rvb1 vdd vbm {300k*rscale} $ divider of 0.9 Mohm: 0.8 uA; only gates hang on vb
Rvb2 vbm vb {300k*rscale} $ upper two thirds
Rvb3 vb vss {300k*rscale} $ lower third: vb = vdd/3
Cvb vb vss {20f*cscale} $ holds vb against the starving devices' drain kicks (4 ns with 200 kohm)
* ---- reset: r = (up and dn, through a starved NAND) or rst ----
Nrbp rstb rst vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ rst inverter: static control, one fin
Nrbn rstb rst vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ rst inverter
Ng1pa g1 up vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NAND(up, dn): 2 fins, the same gate load on up and dn
Ng1pb g1 dn vdd vdd pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NAND(up, dn)
Ng1na g1 up g1m vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NAND stack, up side
Ng1nb g1m dn g1s vss nmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)} $ NAND stack, dn side
Ng1st g1s vb vss vss nmos_lvt nfin=20 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(20), 1)} $ starving device of the reset's asserting edge: sets about a third of the reset pulse, faster hot
Nrpa r g1 vdd vdd pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ NAND(g1, rstb) = r: 3 fins drive both flip-flops' reset gates
Nrpb r rstb vdd vdd pmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ NAND(g1, rstb)
Nrna r g1 rm vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ NAND stack, g1 next to the output
Nrnb rm rstb vss vss nmos_lvt nfin=3 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(3), 1)} $ NAND stack, rstb (static)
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
* ---- t_ld delay of ref and fb: four inverters, the first and third with a starved pull-down ----
* Only the rising edge of ref (fb) is delayed, by the two starved falls; the plain stages restore the edges.
Nlu1p lu1 ref vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ t_ld stage 1
Nlu1n lu1 ref lu1s vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ t_ld stage 1
Nlu1s lu1s vb vss vss nmos_lvt nfin=5 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(5), 1)} $ starving device: about half of t_ld, faster hot
Nlu2p lu2 lu1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ t_ld stage 2, plain
Nlu2n lu2 lu1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ t_ld stage 2
Clu2 lu2 vss {1f*cscale} $ plain delay of stage 2, so that t_ld tracks the reset pulse over the corners
Nlu3p lu3 lu2 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ t_ld stage 3
Nlu3n lu3 lu2 lu3s vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ t_ld stage 3
Nlu3s lu3s vb vss vss nmos_lvt nfin=5 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(5), 1)} $ starving device, as stage 1
Nlu4p refd lu3 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ t_ld stage 4: refd rises with ref
Nlu4n refd lu3 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ t_ld stage 4
Nld1p ld1 fb vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the ref chain
Nld1n ld1 fb ld1s vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the ref chain
Nld1s ld1s vb vss vss nmos_lvt nfin=5 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(5), 1)} $ as the ref chain
Nld2p ld2 ld1 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the ref chain
Nld2n ld2 ld1 vss vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the ref chain
Cld2 ld2 vss {1f*cscale} $ as the ref chain
Nld3p ld3 ld2 vdd vdd pmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the ref chain
Nld3n ld3 ld2 ld3s vss nmos_lvt nfin=1 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(1), 1)} $ as the ref chain
Nld3s ld3s vb vss vss nmos_lvt nfin=5 l=21n delvtrand={mm*agauss(0, 0.010/sqrt(5), 1)} $ as the ref chain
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
Cw_rstb rstb vss {0.15f*wirex*cscale}
Cw_g1s g1s vss {0.15f*wirex*cscale}
Cw_r r vss {0.15f*wirex*cscale}
Cw_rm rm vss {0.15f*wirex*cscale}
Cw_vbm vbm vss {0.15f*wirex*cscale}
Cw_vb vb vss {0.15f*wirex*cscale}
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
Cw_lu2 lu2 vss {0.15f*wirex*cscale}
Cw_lu3 lu3 vss {0.15f*wirex*cscale}
Cw_lu1s lu1s vss {0.15f*wirex*cscale}
Cw_lu3s lu3s vss {0.15f*wirex*cscale}
Cw_refd refd vss {0.15f*wirex*cscale}
Cw_ld1 ld1 vss {0.15f*wirex*cscale}
Cw_ld2 ld2 vss {0.15f*wirex*cscale}
Cw_ld3 ld3 vss {0.15f*wirex*cscale}
Cw_ld1s ld1s vss {0.15f*wirex*cscale}
Cw_ld3s ld3s vss {0.15f*wirex*cscale}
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
