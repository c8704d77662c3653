* ----------------------------------------------------------------------------
* gmid: gm/ID table of ASAP7 LVT FinFETs
* ----------------------------------------------------------------------------
* swept: ASAP7 LVT FinFETs, one fin, l = 21n and 42n, swept in |vgs| at |vds| = vdd/2
* Generates build/tables/gmid-CORNER.txt (by `make tables`); the table is built, never committed.
* Columns of the file: |vgs| V, then for each of n21 n42 p21 p42: id (A a fin), gm/id (1/V), gm/gds, cgg (F a fin).
.param mm=0
vdn21 dn21 0 {vdd/2}
vdn42 dn42 0 {vdd/2}
vdp21 dp21 0 {vdd/2}
vdp42 dp42 0 {vdd/2}
vg g 0 0
egp gp 0 vol='vdd/2 - v(g)'
Nn21 dn21 g 0 0 nmos_lvt nfin=1 l=21n $ one fin, minimum length: the per-fin figures every size is scaled from
Nn42 dn42 g 0 0 nmos_lvt nfin=1 l=42n $ one fin, twice the length: the low-flicker choice for current sources
Np21 0 gp dp21 dp21 pmos_lvt nfin=1 l=21n $ PMOS, source at vdd/2, drain at 0: |vds| = vdd/2 as for the NMOS
Np42 0 gp dp42 dp42 pmos_lvt nfin=1 l=42n $ PMOS, twice the length
.dc vg 0 {vdd} 0.01
.control
set num_threads=1
save all @nn21[gm] @nn21[gds] @nn21[cgg] @nn42[gm] @nn42[gds] @nn42[cgg]
save @np21[gm] @np21[gds] @np21[cgg] @np42[gm] @np42[gds] @np42[cgg]
run
let idn21 = abs(i(vdn21))
let idn42 = abs(i(vdn42))
let idp21 = abs(i(vdp21))
let idp42 = abs(i(vdp42))
let gmidn21 = @nn21[gm] / idn21
let gmidn42 = @nn42[gm] / idn42
let gmidp21 = @np21[gm] / idp21
let gmidp42 = @np42[gm] / idp42
let avn21 = @nn21[gm] / @nn21[gds]
let avn42 = @nn42[gm] / @nn42[gds]
let avp21 = @np21[gm] / @np21[gds]
let avp42 = @np42[gm] / @np42[gds]
set wr_singlescale
set wr_vecnames
wrdata gmid.txt idn21 gmidn21 avn21 @nn21[cgg] idn42 gmidn42 avn42 @nn42[cgg] idp21 gmidp21 avp21 @np21[cgg] idp42 gmidp42 avp42 @np42[cgg]
meas dc id_n21_at_0v6 find idn21 at=0.6
meas dc id_p21_at_0v6 find idp21 at=0.6
meas dc gmid_n21_at_0v35 find gmidn21 at=0.35
meas dc gmid_p21_at_0v35 find gmidp21 at=0.35
.endc
.end
