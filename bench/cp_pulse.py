#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cp_pulse: the pump's charge per pulse under dither trains
# ----------------------------------------------------------------------------
"""Command bench cp_pulse (signoff/saved_band.pump.toml; R5-4).

The pump from the real bias, as in bench cp, with vctrl held at vdd/2 by a source whose current is integrated
period by period. One deck an isel setting (00 and 11), both side by side, the same width sequence in both:
  period k (4 ns, from T0 + k T)   up high for w_k + t_rst from the period's start, dn high for its last t_rst
                                   (t_rst = 50 ps, the pfd's reset overlap): the pfd's drive when fb lags ref by w_k
  w_k                              SEED's sequence over 40 ps .. 1.2 ns (random.Random(SEED), whole ps), with
                                   1.2 ns twice in a row at k = RUN_OF_LARGEST: the largest pulse, after one like it
  after the last period            TAIL of idle: the servo's recovery from the train (a measured step of its loop)
and one more deck an isel setting: the servo's loop gain (.ac), broken at the dn sources' gate (the netlist's cp
copied as cp_loop, those gates on vbnx, joined to vbn by 1 GH and driven by 1 F from the AC source): its crossing
and phase margin.
Per period: Q_k = the charge into vctrl from 0.3 ns before its start to 0.3 ns before the next (fC), and the
largest |dummy - vctrl|. Over the periods after WARM: the fit Q_k = q0 + g w_k + h w_{k-1} (least squares),
its residual, and |h| x (w_max - w_min) against the charge of the largest pulse (the row's limit, 1%: a memory of
the pulse before that is linear in its width only filters the modulator's shaped error by 1 + (h/g) z^-1, so it
adds no spur; at 1% it moves that error by 0.09 dB; the residual is the nonlinear part). The table
pulse_charge.csv (corner, isel, k, w_k_ps, w_prev_ps, q_fc) holds every period after WARM, for the fractional
mode's model. Gear integration (trap rings in current probes), largest step STEP. Usage:
python3 bench/cp_pulse.py [--step 4e-12] [--jobs 2]
"""
# ---- imports ----
import argparse
import csv
import math
import os
import random
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sb.bench import signoff_paths

SEED = 20261221          # the width sequence's seed, written into each deck's comment
PERIODS = 36             # periods driven: WARM, then 24 for the fit (h to about 0.03% of the largest charge at tt)
WARM = 12                # periods before the fit and the table: the servo's adaptation to the train's mean
RUN_OF_LARGEST = 20      # w_{k-1} = w_k = 1.2 ns here
T0 = 2e-9                # first period's start: 2 ns of idle after the operating point
PERIOD = 4e-9
T_RST = 50e-12
EDGE = 20e-12
W_MIN, W_MAX = 40e-12, 1200e-12
WINDOW_LEAD = 0.3e-9     # each period's charge window starts this long before the period
TAIL = 40e-9             # idle after the last period
STEP = 8e-12             # largest step: against 4 ps at tt, doc/pump.md (the convergence pair)
ISELS = ("00", "11")
STOP = T0 + PERIODS * PERIOD + TAIL


class BenchError(Exception):
    pass


# ---- the sequence and the deck ----
def widths(seed=SEED, n=PERIODS):
    """w_k in seconds (whole ps), k = 0 .. n - 1: uniform over W_MIN .. W_MAX, the largest twice at RUN_OF_LARGEST."""
    rng = random.Random(seed)
    lo, hi = round(W_MIN * 1e12), round(W_MAX * 1e12)
    w = [rng.randint(lo, hi) * 1e-12 for _ in range(n)]
    if n > RUN_OF_LARGEST:
        w[RUN_OF_LARGEST - 1] = w[RUN_OF_LARGEST] = W_MAX
    return w


def starts(n=PERIODS):
    return [T0 + k * PERIOD for k in range(n)]


def pwl(spans, high, low):
    """PWL points of a wave at `low` that is `high` over each (start, end) span, with EDGE edges."""
    pts = [f"0 {low}"]
    for a, b in spans:
        pts += [f"{a * 1e12:.1f}p {low}", f"{(a + EDGE) * 1e12:.1f}p {high}",
                f"{b * 1e12:.1f}p {high}", f"{(b + EDGE) * 1e12:.1f}p {low}"]
    return " ".join(pts)


def up_spans(w):
    return [(t, t + wk + T_RST) for t, wk in zip(starts(len(w)), w)]


def dn_spans(w):
    return [(t + wk, t + wk + T_RST) for t, wk in zip(starts(len(w)), w)]


def preamble(header, netlist):
    """Both decks' first lines: the corner's header, the cells, the supply and the real bias with vco_vi's diode."""
    return f""".include "{header}"
.param mm=0
.include "{netlist}"
vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias pd i_cp i_amp i_vco vcal vref vdd 0 bias
* vco_vi's diode on i_vco, as in the loop
Nvco i_vco i_vco vdd vdd pmos_lvt nfin=2 l=42n"""


def deck(isel, header, netlist, w, step=STEP):
    ups, dns = up_spans(w), dn_spans(w)
    i1, i0 = isel[0], isel[1]
    wlist = " ".join(f"{x * 1e12:.0f}" for x in w)
    return f"""* cp_pulse: isel = {isel}, widths from random.Random({SEED}) over 40..1200 ps (bench/cp_pulse.py)
* w_k, ps: {wlist}
{preamble(header, netlist)}
vup up 0 pwl({pwl(ups, '{vdd}', '0')})
vupb upb 0 pwl({pwl(ups, '0', '{vdd}')})
vdn dn 0 pwl({pwl(dns, '{vdd}', '0')})
vdnb dnb 0 pwl({pwl(dns, '0', '{vdd}')})
ven en 0 {{vdd}}
vs0 isel0 0 {{{'vdd' if i0 == '1' else '0'}}}
vs1 isel1 0 {{{'vdd' if i1 == '1' else '0'}}}
vvc vcs 0 {{vdd/2}}
vm vctrl vcs 0
xcp up upb dn dnb en isel0 isel1 i_cp i_amp vctrl vdd 0 cp
.options method=gear chgtol=1e-16 abstol=1e-9
.control
set num_threads=1
tran 1p {STOP * 1e9:.3f}n 0 {step:g}
let tend = time[length(time)-1]
echo "tend_s = $&tend"
let dv = v(xcp.dummy) - v(vctrl)
set wr_singlescale
set wr_vecnames
wrdata pulse_isel{isel}.dat i(vm) dv
.endc
.end
"""


def loop_netlist(netlist_text):
    """The netlist with a copy of subckt cp, cp_loop, whose dn sources' gate node (vbn at Nsan and at unit B's and
    C's pass gates) is vbnx: 1 GH to vbn (the operating point closed) and 1 F to a port inj (the AC drive)."""
    lines = netlist_text.splitlines()
    try:
        a = next(i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", "cp"])
        b = next(i for i in range(a, len(lines)) if lines[i].split()[:1] == [".ends"])
    except StopIteration:
        raise BenchError("no subckt cp in the netlist")
    body, moved = [], 0
    for line in lines[a + 1:b]:
        f = line.split()
        if f and f[0].lower() in GATE_NODES and "vbn" in f[1:5]:
            f[1:5] = ["vbnx" if x == "vbn" else x for x in f[1:5]]
            line, moved = " ".join(f), moved + 1
        body.append(line)
    if moved != len(GATE_NODES):
        raise BenchError(f"cp_loop: {moved} of the {len(GATE_NODES)} devices on vbn found: spice/cp.sp changed")
    head = lines[a].split()
    return "\n".join([netlist_text, " ".join([".subckt", "cp_loop"] + head[2:] + ["inj"]), *body,
                      "Lbrk vbn vbnx 1e9", "Cinj vbnx inj 1", ".ends cp_loop"]) + "\n"


GATE_NODES = ("nsan", "nebnn", "nebnp", "necnn", "necnp")


def loop_deck(isel, header, netlist):
    i1, i0 = isel[0], isel[1]
    return f"""* cp_pulse: the servo's loop gain at isel = {isel}, idle, vctrl = vdd/2 (bench/cp_pulse.py)
{preamble(header, netlist)}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
ven en 0 {{vdd}}
vs0 isel0 0 {{{'vdd' if i0 == '1' else '0'}}}
vs1 isel1 0 {{{'vdd' if i1 == '1' else '0'}}}
vvc vcs 0 {{vdd/2}}
vm vctrl vcs 0
vinj inj 0 dc 0 ac 1
xcp up upb dn dnb en isel0 isel1 i_cp i_amp vctrl vdd 0 inj cp_loop
.control
set num_threads=1
ac dec 40 10k 1g
let lg = -v(xcp.vbn)/v(xcp.vbnx)
let mag = db(lg)
let ph = 180/pi*cph(lg)
let lg_low = mag[0]
echo "lg_low_db = $&lg_low"
meas ac fc when mag=0
meas ac phc find ph when mag=0
echo "fc_hz = $&fc"
echo "phase_deg = $&phc"
.endc
.end
"""


def loop_figures(text):
    """Crossing (MHz) and phase margin (deg) from a loop deck's log; a missing or repeated figure raises."""
    out = {}
    for name in ("lg_low_db", "fc_hz", "phase_deg"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"loop gain: {name} {'missing' if not found else 'printed more than once'}")
        out[name] = float(found[0])
    if not out["lg_low_db"] > 0:
        raise BenchError(f"loop gain {out['lg_low_db']:.1f} dB at 10 kHz: no crossing to read")
    # the phase is continuous from 0 at low frequency less the integrators' 180: margin = 180 + phase
    return {"servo_fc_mhz": out["fc_hz"] / 1e6, "servo_pm_deg": 180 + out["phase_deg"]}


# ---- reading a run ----
def read_data(path):
    """time, i(vm) and dummy - vctrl of one run's wrdata file, as arrays; a short or garbled file raises."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as e:
        raise BenchError(f"{path}: {e}")
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 100:
        raise BenchError(f"{path}: not three columns of a run")
    t, i, dv = data.T
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: not finite")
    if np.any(np.diff(t) <= 0):
        raise BenchError(f"{path}: time does not rise")
    if t[-1] < STOP * 0.999:
        raise BenchError(f"{path}: stopped at {t[-1] * 1e9:.3f} ns, short of {STOP * 1e9:.3f} ns")
    return t, i, dv


def integral(t, y, a, b):
    """Trapezoidal integral of y(t) from a to b, the ends interpolated."""
    inside = (t > a) & (t < b)
    ts = np.concatenate(([a], t[inside], [b]))
    ys = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum((ts[1:] - ts[:-1]) * (ys[1:] + ys[:-1]) / 2))


def periods(t, i, dv, n=PERIODS):
    """Per period k: (charge into vctrl in fC, largest |dummy - vctrl| in mV). i(vm) flows from vctrl into the
    source, i.e. it is the current that the pump delivers into vctrl."""
    out = []
    for s in starts(n):
        a, b = s - WINDOW_LEAD, s + PERIOD - WINDOW_LEAD
        inside = (t >= a) & (t < b)
        out.append((integral(t, i, a, b) * 1e15, float(np.max(np.abs(dv[inside]))) * 1e3))
    return out


def tail_figures(t, dv, n=PERIODS):
    """The servo's recovery after the train: deviation at the tail's start, its largest |.| over the tail, the
    deviation at its end, and the time after the tail's start from which |dummy - vctrl| stays within 2 mV (the
    tail's length if it never does)."""
    a = T0 + n * PERIOD - WINDOW_LEAD
    inside = t >= a
    tt, d = t[inside], dv[inside] * 1e3
    out = np.abs(d) > 2.0
    settle = (tt[np.nonzero(out)[0][-1]] - a) * 1e9 if out.any() else 0.0
    return {"tail_start_mv": float(d[0]), "tail_max_mv": float(np.max(np.abs(d))), "tail_end_mv": float(d[-1]),
            "tail_settle_ns": float(settle)}


def fit(w, q, warm=WARM):
    """Least squares Q_k = q0 + g w_k + h w_{k-1} over k >= warm (w in ps, q in fC): q0 (fC), g and h (fC/ps =
    mA), rms and largest residual (fC)."""
    k = np.arange(max(warm, 1), len(q))
    if len(k) < 6:
        raise BenchError("fewer than six periods to fit")
    wp = np.asarray(w) * 1e12
    a = np.column_stack([np.ones(len(k)), wp[k], wp[k - 1]])
    coef, *_ = np.linalg.lstsq(a, np.asarray(q)[k], rcond=None)
    res = np.asarray(q)[k] - a @ coef
    return {"q0_fc": coef[0], "g": coef[1], "h": coef[2],
            "res_rms_fc": float(np.sqrt(np.mean(res ** 2))), "res_max_fc": float(np.max(np.abs(res)))}


def isel_figures(w, per, tail, warm=WARM):
    """The figures of one isel's run: the fit, the memory against the largest pulse's charge, the swing."""
    q = [p[0] for p in per]
    f = fit(w, q, warm)
    q_big = f["q0_fc"] + f["g"] * W_MAX * 1e12 + f["h"] * W_MAX * 1e12
    if not q_big > 0:
        raise BenchError(f"the largest pulse delivers {q_big:.3g} fC: no current")
    span = (W_MAX - W_MIN) * 1e12
    return {"g_ua": f["g"] * 1e3, "h_ua": f["h"] * 1e3, "q0_fc": f["q0_fc"], "q_max_fc": q_big,
            "h_pct": abs(f["h"]) * span / q_big * 100,
            "res_rms_fc": f["res_rms_fc"], "res_max_fc": f["res_max_fc"],
            "res_rms_pct": f["res_rms_fc"] / q_big * 100, "res_max_pct": f["res_max_fc"] / q_big * 100,
            "dummy_max_mv": max(p[1] for p in per),
            "dummy_max_fit_mv": max(p[1] for p in per[warm:]),
            **tail}


def table_rows(corner, isel, w, per, warm=WARM):
    return [(corner, isel, k, round(w[k] * 1e12), round(w[k - 1] * 1e12), round(per[k][0], 4))
            for k in range(max(warm, 1), len(per))]


# ---- running ----
def run_isel(isel, header, netlist, folder, w, step):
    name = f"pulse_isel{isel}"
    (folder / f"{name}.sp").write_text(deck(isel, header, netlist, w, step))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=1800)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"isel {isel}: ngspice exit {done.returncode}; see {folder / name}.log")
    bad = [line.strip() for line in text.splitlines()
           if re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", line, re.I)]
    if bad:
        raise BenchError(f"isel {isel}: ngspice reported: {bad[0]}; see {folder / name}.log")
    t, i, dv = read_data(folder / f"{name}.dat")
    per = periods(t, i, dv)
    return per, tail_figures(t, dv)


def run_loop(isel, header, netlist, folder):
    name = f"loop_isel{isel}"
    (folder / f"{name}.sp").write_text(loop_deck(isel, header, netlist))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=600)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*(error|fatal)\b", text, re.I | re.M):
        raise BenchError(f"isel {isel}: the loop-gain run failed; see {folder / name}.log")
    return loop_figures(text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--step", type=float, default=STEP)
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    paths = signoff_paths("cp_pulse")
    if paths is None:
        return 2
    header, netlist, folder = paths
    corner = os.environ.get("SIGNOFF_CORNER", "")
    start = time.time()
    w = widths()
    loop_net = folder / "cells_loop.spice"
    try:
        loop_net.write_text(loop_netlist(netlist.read_text()))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            loops = [pool.submit(run_loop, s, header, loop_net, folder) for s in ISELS]
            trains = [pool.submit(run_isel, s, header, netlist, folder, w, args.step) for s in ISELS]
            runs = {s: f.result() for s, f in zip(ISELS, trains)}
            gains = {s: f.result() for s, f in zip(ISELS, loops)}
        figs = {s: {**isel_figures(w, *runs[s]), **gains[s]} for s in ISELS}
    except (BenchError, subprocess.TimeoutExpired) as e:
        print(f"cp_pulse: {e}", file=sys.stderr)
        return 1
    with open(folder / "pulse_charge.csv", "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["corner", "isel", "k", "w_k_ps", "w_prev_ps", "q_fc"])
        for s in ISELS:
            out.writerows(table_rows(corner, s, w, runs[s][0]))
    with open(folder / "cp_pulse.log", "w") as log:
        log.write(f"corner {corner}, largest step {args.step:g} s, seed {SEED}, {time.time() - start:.0f} s\n")
        log.write("isel  k  w_k_ps  q_fc  dummy_max_mv\n")
        for s in ISELS:
            for k, (q, d) in enumerate(runs[s][0]):
                log.write(f"{s}  {k:2d}  {w[k] * 1e12:6.0f}  {q:9.4f}  {d:7.3f}\n")
    for s in ISELS:
        for name, value in figs[s].items():
            print(f"{name}_i{s} = {value:.6g}")
    print(f"h_pct_max = {max(figs[s]['h_pct'] for s in ISELS):.6g}")
    print(f"servo_pm_min_deg = {min(figs[s]['servo_pm_deg'] for s in ISELS):.6g}")
    print(f"pulse_seconds = {time.time() - start:.1f}")
    print("run_complete = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
