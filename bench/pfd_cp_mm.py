#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pfd_cp_mm: pfd and pump mismatch over sixteen fixed seeds
# ----------------------------------------------------------------------------
"""Command bench pfd_cp_mm (signoff/saved_band.pump.toml).

One deck a seed: bias, pfd and cp with mm = 1, its own `.option seed=K` above the line that includes
$SIGNOFF_HEADER (the first seed option in a deck wins, and the draws happen when the deck is read).
Two decks run side by side. The deck (ref and fb through two inverters each, as in bench pfd_cp):
  1.0 ns    ref and fb together                  warm-up after rst falls at 0.5 ns
  3.5 ns    ref and fb together                  q0: charge into vctrl from 3.0 to 6.0 ns
  6.0 ns    the cp's inputs pass from the pfd (each pfd output loaded by the cp's 2-fin input gates) to set
            levels: up and dn on 6.5-8.0 ns (net = Iup - Idn, mean 7.3-8.0 ns), up alone 8.5-9.5 ns (Iup, mean
            9.0-9.5 ns); dn alone would rail the dummy node and move the servo's vbn, so Idn = Iup - net
Per seed: Icp = (Iup + Idn) / 2, di = (Iup - Idn) / Icp, offset = -q0 / Icp (the phase error, fb after ref
positive, at which pfd and pump deliver no net charge), and the servo's offset, dummy - vctrl at the operating
point (rst high, up = dn = 0: the idle state, R5-3). Over the seeds: mean and sample sigma (n - 1) of di, of the
offset and of the servo's offset, |mean| + 3 sigma of both offsets, and the seed of the largest |offset| (the
loop's settling run draws that seed). Usage: python3 bench/pfd_cp_mm.py [--isel 01] [--seeds 16] [--jobs 2]
"""
# ---- imports ----
import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sb.bench import signoff_paths

ROOT = Path(__file__).resolve().parent.parent
STOP = 9.6e-9
MAX_STEP = 8e-12        # Gear; every step of the 4 ps runs was the largest one ...
FAST_STEP = (0.72, 4e-12)   # ... and 4 ps above 0.72 V of supply (ff), where 8 ps stopped a seed (doc/failures.md)
FIELDS = ("q0_fc", "iup_ua", "idn_ua", "servo_mv", "tend_s")


class BenchError(Exception):
    pass


# ---- the deck ----
def edges(rises, vdd, width=1.0e-9, edge=20e-12):
    """PWL points of a clock that rises at each time in rises and falls width later."""
    pts = ["0 0"]
    for t in rises:
        pts += [f"{t * 1e12:.1f}p 0", f"{(t + edge) * 1e12:.1f}p {{{vdd}}}",
                f"{(t + width) * 1e12:.1f}p {{{vdd}}}", f"{(t + width + edge) * 1e12:.1f}p 0"]
    return " ".join(pts)


def deck(seed, isel, header, netlist):
    ref = edges([1.0e-9, 3.5e-9], "vdd")
    fb = edges([1.0e-9, 3.5e-9], "vdd")
    i1, i0 = isel[0], isel[1]
    return f"""* pfd_cp_mm seed {seed}, isel = {isel}
.option seed={seed}
.include "{header}"
.param mm=1
.include "{netlist}"
vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias pd i_cp i_amp i_vco vcal vref vdd 0 bias
* vco_vi's diode on i_vco, as in the loop
Nvco i_vco i_vco vdd vdd pmos_lvt nfin=2 l=42n
vrst rst 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.6n 0)
vrefs refs 0 pwl({ref})
vfbs fbs 0 pwl({fb})
* ref and fb reach the pfd through two inverters each
Nr1p ref1 refs vdd vdd pmos_lvt nfin=2 l=21n
Nr1n ref1 refs 0 0 nmos_lvt nfin=2 l=21n
Nr2p ref ref1 vdd vdd pmos_lvt nfin=4 l=21n
Nr2n ref ref1 0 0 nmos_lvt nfin=4 l=21n
Nf1p fb1 fbs vdd vdd pmos_lvt nfin=2 l=21n
Nf1n fb1 fbs 0 0 nmos_lvt nfin=2 l=21n
Nf2p fb fb1 vdd vdd pmos_lvt nfin=4 l=21n
Nf2n fb fb1 0 0 nmos_lvt nfin=4 l=21n
Cr1 ref1 0 0.5f
Cf1 fb1 0 0.5f
xpfd ref fb rst up upb dn dnb upl dnl vdd 0 pfd
* each pfd output carries the cp's input gates (2 fins n and p), copied to the cp by a mux
Nlup lup up vdd vdd pmos_lvt nfin=2 l=21n
Nlun lup up 0 0 nmos_lvt nfin=2 l=21n
Nlubp lub upb vdd vdd pmos_lvt nfin=2 l=21n
Nlubn lub upb 0 0 nmos_lvt nfin=2 l=21n
Nldp ldn dn vdd vdd pmos_lvt nfin=2 l=21n
Nldn ldn dn 0 0 nmos_lvt nfin=2 l=21n
Nldbp ldb dnb vdd vdd pmos_lvt nfin=2 l=21n
Nldbn ldb dnb 0 0 nmos_lvt nfin=2 l=21n
Cl1 lup 0 0.5f
Cl2 lub 0 0.5f
Cl3 ldn 0 0.5f
Cl4 ldb 0 0.5f
* mux: the pfd until 6 ns, then set patterns: up and dn on 6.5-8.0 ns, up alone 8.5-9.5 ns
vsel sel 0 pwl(0 1 6.0n 1 6.02n 0)
vpb pb 0 pwl(0 0 6.5n 0 6.52n 1 8.0n 1 8.02n 0)
vpu pu 0 pwl(0 0 6.5n 0 6.52n 1 8.0n 1 8.02n 0 8.5n 0 8.52n 1 9.5n 1 9.52n 0)
bupc upc 0 v = v(sel)*v(up) + (1 - v(sel))*v(pu)*v(vdd)
bupbc upbc 0 v = v(sel)*v(upb) + (1 - v(sel))*(1 - v(pu))*v(vdd)
bdnc dnc 0 v = v(sel)*v(dn) + (1 - v(sel))*v(pb)*v(vdd)
bdnbc dnbc 0 v = v(sel)*v(dnb) + (1 - v(sel))*(1 - v(pb))*v(vdd)
ven en 0 {{vdd}}
vs0 isel0 0 {{{'vdd' if i0 == '1' else '0'}}}
vs1 isel1 0 {{{'vdd' if i1 == '1' else '0'}}}
vvc vcs 0 {{vdd/2}}
vm vctrl vcs 0
xcp upc upbc dnc dnbc en isel0 isel1 i_cp i_amp vctrl vdd 0 cp
.options method=gear chgtol=1e-16 abstol=1e-9
.control
set num_threads=1
let vsup = @vdd[dc]
let tmax = {MAX_STEP:g}
if vsup > {FAST_STEP[0]}
  let tmax = {FAST_STEP[1]:g}
end
set tm = "$&tmax"
tran 1p {STOP * 1e9:.3f}n 0 $tm
let tend = time[length(time)-1]
echo "tend_s = $&tend"
let sv = v(xcp.dummy) - v(vctrl)
let servo_mv = sv[0]*1e3
echo "servo_mv = $&servo_mv"
meas tran q0 integ i(vm) from=3.0n to=6.0n
meas tran inet avg i(vm) from=7.3n to=8.0n
meas tran iup avg i(vm) from=9.0n to=9.5n
let q0_fc = q0*1e15
let iup_ua = iup*1e6
let idn_ua = (iup - inet)*1e6
echo "q0_fc = $&q0_fc"
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
.endc
.end
"""


# ---- reading a run ----
def parse_figures(text):
    """The figures of one seed's log, as floats; a missing, repeated or garbled figure raises BenchError."""
    out = {}
    for name in FIELDS:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{name}: {'missing' if not found else 'printed more than once'}")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{name}: not a number ({found[0]!r})")
        if not math.isfinite(value):
            raise BenchError(f"{name}: not finite ({found[0]})")
        out[name] = value
    bad = [line.strip() for line in text.splitlines()
           if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", line, re.I)]
    if bad:
        raise BenchError(f"ngspice reported: {bad[0]}")
    if out["tend_s"] < STOP * 0.999:
        raise BenchError(f"stopped at {out['tend_s'] * 1e9:.3f} ns, short of {STOP * 1e9:.3f} ns")
    return out


def seed_figures(fig):
    """Icp, di and the zero-charge offset of one seed from q0, Iup and Idn."""
    icp = (fig["iup_ua"] + fig["idn_ua"]) / 2
    if not icp > 0:
        raise BenchError(f"Icp = {icp} uA: the pump delivers no current")
    return {"icp_ua": icp,
            "di_pct": (fig["iup_ua"] - fig["idn_ua"]) / icp * 100,
            # q [fC] / I [uA] = 1e-9 s; offset in ps
            "offset_ps": -fig["q0_fc"] / icp * 1e3,
            # dummy - vctrl at the operating point (rst high, up = dn = 0: idle): the servo's offset
            "servo_mv": fig["servo_mv"]}


def mean_sigma(values):
    """Mean and sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise BenchError("fewer than two seeds")
    m = sum(values) / len(values)
    s = math.sqrt(sum((v - m) ** 2 for v in values) / (len(values) - 1))
    return m, s


def statistics(per_seed):
    """per_seed: {seed: seed_figures(...)}. The bench's figures over the seeds."""
    seeds = sorted(per_seed)
    di = [per_seed[k]["di_pct"] for k in seeds]
    off = [per_seed[k]["offset_ps"] for k in seeds]
    icp = [per_seed[k]["icp_ua"] for k in seeds]
    srv = [per_seed[k]["servo_mv"] for k in seeds]
    dm, ds = mean_sigma(di)
    om, osg = mean_sigma(off)
    sm, ssg = mean_sigma(srv)
    worst = max(seeds, key=lambda k: (abs(per_seed[k]["offset_ps"]), -k))
    return {"mm_seeds": len(seeds),
            "mm_di_mean_pct": dm, "mm_di_sigma_pct": ds,
            "mm_offset_mean_ps": om, "mm_offset_sigma_ps": osg,
            "mm_offset_3s_ps": abs(om) + 3 * osg,
            "mm_worst_seed": worst, "mm_worst_offset_ps": per_seed[worst]["offset_ps"],
            "mm_icp_min_ua": min(icp), "mm_icp_max_ua": max(icp),
            "mm_servo_mean_mv": sm, "mm_servo_sigma_mv": ssg, "mm_servo_3s_mv": abs(sm) + 3 * ssg,
            "mm_servo_max_mv": max(abs(v) for v in srv)}


# ---- running ----
def run_seed(seed, isel, header, netlist, folder):
    name = f"mm_isel{isel}_seed{seed:02d}"
    (folder / f"{name}.sp").write_text(deck(seed, isel, header, netlist))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=600)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"seed {seed}: ngspice exit {done.returncode}; see {folder / name}.log")
    try:
        return seed_figures(parse_figures(text))
    except BenchError as e:
        raise BenchError(f"seed {seed}: {e}; see {folder / name}.log")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--isel", default="01", choices=["00", "01", "10", "11"])
    ap.add_argument("--seeds", type=int, default=16)
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    paths = signoff_paths("pfd_cp_mm")
    if paths is None:
        return 2
    header, netlist, folder = paths
    start = time.time()
    seeds = range(1, args.seeds + 1)
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = dict(zip(seeds, pool.map(
                lambda k: run_seed(k, args.isel, header, netlist, folder), seeds)))
        stats = statistics(results)
    except (BenchError, subprocess.TimeoutExpired) as e:
        print(f"pfd_cp_mm: {e}", file=sys.stderr)
        return 1
    with open(folder / "pfd_cp_mm.log", "w") as log:
        log.write(f"isel = {args.isel}, corner {os.environ.get('SIGNOFF_CORNER')}, {time.time() - start:.0f} s\n")
        log.write("seed  icp_ua  di_pct  offset_ps  servo_mv\n")
        for k, r in results.items():
            log.write(f"{k:4d}  {r['icp_ua']:.3f}  {r['di_pct']:+.3f}  {r['offset_ps']:+.3f}  {r['servo_mv']:+.3f}\n")
    for k, r in results.items():
        print(f"seed{k:02d}_offset_ps_info {r['offset_ps']:+.3f} di_pct {r['di_pct']:+.3f} icp_ua {r['icp_ua']:.3f}"
              f" servo_mv {r['servo_mv']:+.3f}")
    for name, value in stats.items():
        print(f"{name} = {value:.6g}")
    print(f"mm_seconds = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
