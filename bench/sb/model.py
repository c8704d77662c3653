# ----------------------------------------------------------------------------
# model: bench model, block parameters and the loop model's rows
# ----------------------------------------------------------------------------
# Runs at the corner, at most two ngspice processes at a time:
#   vcal_a, vcal_b   bias, vco_vi and ring with the lanes' loads, vctrl = the bias's vcal: every code 0..63
#   window_a, _b     the same ring, vctrl stepped over 0, the window grid [0.20, vdd - 0.20] and vdd, for the
#                    codes that N = 16..20 choose at vcal, every code between and one more each side
#   div              the ring at the N = 20 code and the divider: tap0 rise -> fb rise, at fb's second edge
#   pump             pump currents over vctrl, sourced and sunk: short transients as bench cp's
#   lpf              lpf R1 C1 C2 and the bias's R_vcal (AC), the lpf switches (op)
#   pfd              pfd reset pulse and t_ld (transient); pump, lpf and pfd run one after another
#   noise runs       the jitter budget's ISF, .noise and q_max runs at the N = 20 lock point (bench/sb/noise.py), at
#                    the corners of the rows that read it (ss) or where `--at jitter=1` asks for them
# The vcal and div runs take a 3 ps largest step below 0.72 V of supply (tt, ss) and 2 ps above (ff); the window
# runs 2 ps.
# Then params.json in $SIGNOFF_DIR, and `model/build/sbmodel params.json figures` for the rows.
import json
import math
import os
import re
import subprocess
import time

import numpy as np

from . import circuit, measure, noise
from .bench import ROOT, BenchError
from .blocks import divider_delay, nearest_code
from .common import SBMODEL, echoed, parse_figures, run_op_retry, run_pool
from .params import FREF, ISEL, JITTER_CORNERS, T_DIV_RELEASE, T_RAMP

N_RANGE = range(16, 21)  # the register's N (DR4)
N_DEFAULT = 20
K_DEFAULT = 16
CODES = range(64)
WINDOW_POINTS = 7        # grid over [0.20, vdd - 0.20]: vdd/2 is its middle point
TMAX_OSC = 2e-12         # largest step with the ring running: bench osc's (4 ps aborts on this kit); bench cal's band table
TMAX_VCAL = 3e-12        # vcal runs below VCAL_VDD of supply (tt, ss), as bench loop's cal runs; the window runs keep
                         # TMAX_OSC: at 3 ps the loop's gain at N = 20 moved 2.7% at ss (doc/failures.md, CI budget)
VCAL_VDD = 0.72          # at or above it (ff) TMAX_OSC: 3 ps stopped the ring there (doc/failures.md, CI budget)
T_FIRST = 0.5e-9         # added to a run's first level: the ring starts from the op within 0.3 ns
SETTLE_CODE = 60e-12     # after a code step (vtp and vtn settle in about 7 ps; bench osc waits 50 ps)
SETTLE_VCTRL = 100e-12   # after a vctrl step (vco_vi's mirrors)
MEAS_PERIODS = 1.6       # measuring window in periods of the level's slowest estimate: 16 edge trains give >= 8
DIV_PERIODS = 1.05       # div run: room for 2 N + 3 ring periods of f(code, vcal) before the divider is held again;
                         # fb's second edge comes 39.8 to 40.0 periods after the release (CI run of 2026-12-20 20:16)
TMAX_DIV = 3e-12         # div run's largest step below DIV_VDD of supply (tt, ss): the delay within 0.07 ps of 2 ps's
TMAX_DIV_FAST = 2e-12    # at or above DIV_VDD (ff): 3 ps stopped the ring there (doc/failures.md, CI budget)
DIV_VDD = 0.72
DIV_EDGE = 1             # div run: the delay at fb's second edge, a whole period after the release's first
PUMP_T = 5e-9            # pump run: one transient a vctrl point, each from its operating point, as bench cp's: the
                         # servo and the reference loop settled as in lock (the pump's 12 pF dummy node follows a
                         # vctrl step in tens of ns, so points stepped in one run read unsettled: doc/failures.md, Pump)
PUMP_DV = 0.01           # lpf switches: vctrl forced 10 mV above vcal
MODEL_ROWS = ["lock_ns", "relock_ns", "code_excess_mhz", "cal_ns", "bw_min_mhz", "bw_max_mhz", "pm_min_deg",
              "span_bw_min_mhz", "span_bw_max_mhz", "span_pm_min_deg", "gain_span_min", "gain_span_max"]


def f_floor(code):
    """A floor on f(code, vcal) at every corner: bench osc's estimate for ss with doubled wires at vctrl = 0.20
    (5.0 GHz / (1 + 3 code / 63)); measured f(63, vcal) is 1.86 times it at tt and 1.15 times at ss."""
    return 5.0e9 / (1 + 3 * code / 63)


def window_grid(vdd, points=WINDOW_POINTS):
    return [round(float(v), 6) for v in np.linspace(0.20, vdd - 0.20, points)]


def split(items, weights, parts):
    """Cut a list in order into `parts` runs of near-equal weight."""
    total, acc, out, cur = sum(weights), 0.0, [], []
    for item, w in zip(items, weights):
        cur.append(item)
        acc += w
        if acc >= total * (len(out) + 1) / parts and len(out) < parts - 1:
            out.append(cur)
            cur = []
    if cur:
        out.append(cur)
    return out


def window_codes(f_vcal, n_range=N_RANGE):
    """The codes that N = 16..20 choose at vcal (the nearest, as the search picks it), every code between them
    and one more on each side: every band of the span of lock points (R3-2) gets a measured window."""
    chosen = {n: nearest_code(f_vcal, n * FREF) for n in n_range}
    codes = list(range(max(min(chosen.values()) - 1, 0), min(max(chosen.values()) + 1, 63) + 1))
    return chosen, codes


def osc_run(b, name, title, codes, vctrls, durations, windows, divider=None, tmax=TMAX_OSC):
    """One ring run through levels (code, vctrl); vctrl None: the bias's vcal. Returns f and vctrl at each, and
    the data. divider: (p, hold) releases the divider at T_DIV_RELEASE and holds it again at `hold`."""
    starts, spans, stop = circuit.levels(durations, windows)
    code_lines = "\n".join(circuit.steps(f"b{i}", [circuit.level(b.vdd, (c >> i) & 1) for c in codes], starts)
                           for i in range(6))
    if all(v is None for v in vctrls):
        vctrl = "evc vctrl 0 vol='v(vcal)'"
    else:
        vctrl = circuit.steps("vctrl", vctrls, starts)
    body = circuit.ring_circuit(b.vdd, vctrl, code_lines)
    extra = []
    if divider:
        p, hold = divider
        body += (f"\n{circuit.steps('div_rst', [b.vdd, 0, b.vdd], [0, T_DIV_RELEASE, hold])}\n"
                 f"{chr(10).join(circuit.p_sources(b.vdd, p))}\n"
                 f"xdiv tap0 p0 p1 p2 p3 div_rst fb vdd 0 divider")
        extra = ["v(tap0)", "v(fb)"]
    phases = [f"v(ck{k})" for k in range(8)]
    ctl = b.control(stop, tmax, phases + ["v(vctrl)", "v(vcal)"] + extra, f"{name}.dat")
    seconds = run_op_retry(b, name, title, body, ctl, stop)
    d = b.data(f"{name}.dat")
    out = []
    for (lo, hi), c in zip(spans, codes):
        f = measure.frequency_short(d["time"], [d[p] for p in phases], b.vdd / 2, lo, hi, name, f"the ring at code {c}")
        sel = (d["time"] > lo) & (d["time"] < hi)
        out.append((f, float(np.mean(d["v(vctrl)"][sel])), float(np.mean(d["v(vcal)"][sel]))))
    b.note(f"run {name}: {len(codes)} levels, {stop * 1e9:.2f} ns, {seconds:.1f} s")
    return out, d, seconds


def tmax_vcal(vdd):
    """The vcal runs' largest step, by the supply."""
    return TMAX_VCAL if vdd < VCAL_VDD else TMAX_OSC


def div_plan(vdd, f_code, n=N_DEFAULT):
    """The div run: the divider held again 2 N + 3 periods of f_code (x DIV_PERIODS) after its release, the run
    0.1 ns beyond, and its largest step by the supply. Returns (hold, stop, tmax)."""
    hold = T_DIV_RELEASE + DIV_PERIODS * (2 * n + 3) / f_code + 0.1e-9
    return hold, hold + 0.1e-9, (TMAX_DIV if vdd < DIV_VDD else TMAX_DIV_FAST)


def vcal_plan(codes):
    durations, windows = [], []
    for k, c in enumerate(codes):
        w = MEAS_PERIODS / f_floor(c)
        durations.append(SETTLE_CODE + w + T_RAMP + (T_FIRST if k == 0 else 0))
        windows.append(w)
    return durations, windows


def window_plan(vdd, codes, f_vcal):
    """Per code the levels 0, the grid, vdd, in a snake order (each code's first level is next to the last
    one's). The slowest estimate of a level: 0.8 f(code, vcal) in the window, 0.4 f at vctrl = 0."""
    grid = [0.0] + window_grid(vdd) + [round(vdd, 6)]
    levels = []
    for k, c in enumerate(codes):
        for v in (grid if k % 2 == 0 else grid[::-1]):
            levels.append((c, v))
    durations, windows = [], []
    for k, (c, v) in enumerate(levels):
        w = MEAS_PERIODS / ((0.4 if v < 0.2 else 0.8) * f_vcal[c])
        code_step = k == 0 or levels[k - 1][0] != c
        durations.append((SETTLE_CODE if code_step else SETTLE_VCTRL) + w + T_RAMP + (T_FIRST if k == 0 else 0))
        windows.append(w)
    return levels, durations, windows


def pump_points(vdd):
    """vctrl for the pump run, in the order run: the window grid upward (steps the servo settles within the idle,
    as bench cp's), vdd - 0.1 and vdd, then 0.1 and 0 (outside the window, where the servo's pairs die: the
    model holds the ends)."""
    return window_grid(vdd) + [round(vdd - 0.1, 6), round(vdd, 6), 0.1, 0.0]


def pump_deck(b):
    """Pump currents over vctrl at the default isel as bench cp reads them: bias and vco_vi on i_vco as in the
    loop, vctrl held by a source; one transient of PUMP_T a point, each from its operating point (the servo settled
    as in lock): up and dn on together 1-3 ns (net = Iup - Idn at the servo's vbn, mean 2-3 ns), then up alone
    3.5-5 ns (Iup, mean 4.3-5 ns). dn alone would rail the dummy node and move vbn (DC sweeps read 19..436 uA sunk
    at ss: doc/failures.md, Model bench). The end time echoed is the shortest of the points' runs."""
    pts = pump_points(b.vdd)
    body = f"""vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias pd i_cp i_amp i_vco vcal vref vdd 0 bias
xvreg pd vref vdd vreg 0 vreg
xvi pd vcal i_vco vtp vtn pdb vreg vdd 0 vco_vi
* up and dn together 1-3 ns, up alone 3.5-5 ns of each point's transient
vp1 p1 0 dc 0 pulse(0 {b.vdd} 1n 20p 20p 2n 10n)
vp2 p2 0 dc 0 pulse(0 {b.vdd} 3.5n 20p 20p 1.5n 10n)
bup up 0 v = v(p1) + v(p2)
bupb upb 0 v = {b.vdd} - v(p1) - v(p2)
bdn dn 0 v = v(p1)
bdnb dnb 0 v = {b.vdd} - v(p1)
ven en 0 {b.vdd}
visel0 isel0 0 {circuit.level(b.vdd, ISEL[0])}
visel1 isel1 0 {circuit.level(b.vdd, ISEL[1])}
* vctrl held at each point in turn
vcs vcs 0 dc {pts[0]:.6g}
vm vcp vcs 0
xcp up upb dn dnb en isel0 isel1 i_cp i_amp vcp vdd 0 cp
.options method=gear chgtol=1e-16"""
    lines = ["set tmin = 1"]
    for k, v in enumerate(pts):
        lines += [f"alter vcs dc = {v:.6g}",
                  f"tran 1p {PUMP_T:.6g} 0 20p",
                  "let tend = time[length(time)-1]",
                  "let tm = min($tmin, tend)",
                  "set tmin = $&tm",
                  "meas tran qn avg i(vm) from=2n to=3n",
                  f"meas tran qu avg i(vm) from=4.3n to={PUMP_T:.6g}",
                  f"meas tran qv avg v(vcp) from=2n to={PUMP_T:.6g}",
                  f"echo pump_point = {k} $&qv $&qu $&qn"]
    lines.append("echo tend_s = $tmin")
    return body, "\n".join(lines), PUMP_T


def lpf_deck(b):
    """The filter's admittance (cal low, AC), its switches (cal high, op) and the bias's vcal resistance (AC)."""
    half = b.vdd / 2
    body = f"""vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias pd i_cp i_amp i_vco vcal vref vdd 0 bias
xvreg pd vref vdd vreg 0 vreg
xvi pd vcal i_vco vtp vtn pdb vreg vdd 0 vco_vi
* the pump's and its amplifier's mirror inputs, held as a diode-connected PMOS would hold them (bench loads)
rlcp vdd i_cp 30k
rlamp vdd i_amp 60k
* bias's vcal: output resistance (AC current in)
ivcal 0 vcal dc 0 ac 1
* cal low: admittance at vctrl (AC current in; 1 Gohm gives the op a DC path)
vla lcal_a 0 {half:.6g}
xlpfa lva lcal_a 0 0 lpf
rla lva lcal_a 1g
ila 0 lva dc 0 ac 1
* cal high: vctrl forced {PUMP_DV * 1e3:g} mV above vcal
vlb lcal_b 0 {half:.6g}
vlf lvb 0 {half + PUMP_DV:.6g}
xlpfb lvb lcal_b vdd 0 lpf"""
    ctl = """op
let ib = abs(i(vlf))
let vn1 = v(xlpfb.n1) - v(lcal_b)
echo lpfb_i = $&ib
echo lpfb_vn1 = $&vn1
ac lin 1 1e3 1e3
let zv = mag(v(vcal))
let ylo = 1/v(lva)
let ylo_im = imag(ylo)
echo r_vcal_ohm = $&zv
echo ylo_im = $&ylo_im
ac lin 1 100e9 100e9
let yhi = 1/v(lva)
let yhi_re = real(yhi)
let yhi_im = imag(yhi)
echo yhi_re = $&yhi_re
echo yhi_im = $&yhi_im
echo analyses_done = 1"""
    return body, ctl


def pfd_deck(b):
    """The pfd's reset pulse (ref and fb rising together) and t_ld, the pump with its own bias as its load."""
    half = b.vdd / 2
    t_rst, t_edge, stop = 0.4e-9, 1.0e-9, 2.0e-9
    body = f"""vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias pd i_cp i_amp i_vco vcal vref vdd 0 bias
xvreg pd vref vdd vreg 0 vreg
xvi pd vcal i_vco vtp vtn pdb vreg vdd 0 vco_vi
ven en 0 {b.vdd}
visel0 isel0 0 {circuit.level(b.vdd, ISEL[0])}
visel1 isel1 0 {circuit.level(b.vdd, ISEL[1])}
vcp vcp 0 {half:.6g}
xcp up upb dn dnb en isel0 isel1 i_cp i_amp vcp vdd 0 cp
* pfd released at {t_rst * 1e9:g} ns; ref and fb rise together at {t_edge * 1e9:g} ns
{circuit.steps("rst", [b.vdd, 0], [0, t_rst])}
{circuit.steps("ref", [0, b.vdd], [0, t_edge])}
{circuit.steps("fb", [0, b.vdd], [0, t_edge])}
xpfd ref fb rst up upb dn dnb upl dnl vdd 0 pfd"""
    ctl = f"""tran 1e-12 {stop:.6g} 0 {TMAX_OSC:.4g}
meas tran t_ref when v(ref)={half:.6g} rise=1
meas tran t_upr when v(up)={half:.6g} rise=1
meas tran t_upf when v(up)={half:.6g} fall=1
meas tran t_dnr when v(dn)={half:.6g} rise=1
meas tran t_dnf when v(dn)={half:.6g} fall=1
meas tran t_refd when v(xpfd.refd)={half:.6g} rise=1
let reset_up = t_upf - t_upr
let reset_dn = t_dnf - t_dnr
let t_ld = t_refd - t_ref
let t_ref_up = t_upr - t_ref
echo reset_up_s = $&reset_up
echo reset_dn_s = $&reset_dn
echo t_ld_s = $&t_ld
echo t_ref_up_s = $&t_ref_up
let tend = time[length(time)-1]
echo tend_s = $&tend"""
    return body, ctl, stop


POINT = re.compile(r"^pump_point = (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


def pump_table(log, points, vdd, run="pump"):
    """Pump currents by vctrl from the run's `pump_point = k vctrl qu qn` lines: Iup = qu (up alone), Idn = qu - qn
    (net of up and dn together), A > 0, sorted by vctrl; every point once, at its planned vctrl."""
    rows = {}
    for m in POINT.finditer(log):
        try:
            k, v, qu, qn = (float(x) for x in m.groups())
        except ValueError:
            raise BenchError(f"run {run}: garbled line pump_point = {' '.join(m.groups())}")
        if not all(math.isfinite(x) for x in (k, v, qu, qn)) or k != int(k) or int(k) in rows:
            raise BenchError(f"run {run}: bad line pump_point = {' '.join(m.groups())}")
        rows[int(k)] = (v, qu, qu - qn)
    if sorted(rows) != list(range(len(points))):
        raise BenchError(f"run {run}: {len(rows)} pump points printed of {len(points)}")
    for k, p in enumerate(points):
        if abs(rows[k][0] - p) > 1e-3:
            raise BenchError(f"run {run}: vctrl {rows[k][0]:.4f} V at the point set to {p:.4f} V")
    order = sorted(range(len(points)), key=lambda k: points[k])
    v = np.array([points[k] for k in order])
    iu = np.array([rows[k][1] for k in order])
    idn = np.array([rows[k][2] for k in order])
    if v[0] > 1e-6 or abs(v[-1] - vdd) > 1e-6:
        raise BenchError(f"run {run}: vctrl from {v[0]:.4f} to {v[-1]:.4f} V, not 0 to vdd")
    inside = (v >= 0.2 - 1e-6) & (v <= vdd - 0.2 + 1e-6)
    if np.any(iu[inside] <= 0) or np.any(idn[inside] <= 0):
        raise BenchError(f"run {run}: a current in the window has the wrong sign")
    return v, iu, idn


def pump_flatness(v, iu, idn, vdd):
    """(max - min) / (max + min) of Icp = (Iup + Idn) / 2 over the window, in %: Icp within +- this (R3-10)."""
    inside = (v >= 0.2 - 1e-6) & (v <= vdd - 0.2 + 1e-6)
    icp = 0.5 * (iu[inside] + idn[inside])
    return float((icp.max() - icp.min()) / (icp.max() + icp.min()) * 100)


def lpf_values(ylo_im, yhi_re, yhi_im, i_b, vn1, r1_guess=None):
    """R1, C1, C2 from the filter's admittance at vctrl (cal low) at 1 kHz and 100 GHz, and the two switches'
    on-resistances from vctrl forced PUMP_DV above vcal (cal high): v(n1) - vcal = dv Ron_c1 / (R1 + Ron_c1),
    i = dv / Ron_vctrl + dv / (R1 + Ron_c1)."""
    w_lo, w_hi = 2 * math.pi * 1e3, 2 * math.pi * 100e9
    r1 = 1 / yhi_re                       # C1 a short at 100 GHz, C2 in parallel
    c2 = yhi_im / w_hi
    c1 = ylo_im / w_lo - c2               # both capacitors at 1 kHz (omega R1 C1 ~ 5e-4)
    if min(r1, c1, c2) <= 0:
        raise BenchError(f"lpf: R1 {r1:.4g} ohm, C1 {c1:.4g} F, C2 {c2:.4g} F from the AC run")
    r = vn1 / PUMP_DV
    if not 0 < r < 1:
        raise BenchError(f"lpf: the R1-C1 node is {vn1 * 1e3:.3f} mV above vcal for {PUMP_DV * 1e3:g} mV at vctrl")
    ron_c1 = r1 * r / (1 - r)
    g = i_b / PUMP_DV - 1 / (r1 + ron_c1)
    if g <= 0:
        raise BenchError(f"lpf: {i_b * 1e6:.3f} uA into vctrl is no more than through R1 alone")
    return dict(r1_ohm=r1, c1_f=c1, c2_f=c2, ron_vctrl_ohm=1 / g, ron_c1_ohm=ron_c1)


def gain_at_vcal(params, code):
    """Icp R1 Kv/f at vcal for one code (V x 1/V): Icp the mean of up and down, Kv/f the slope of the window
    table across vdd/2 (the grid's middle point and its neighbours) over f there."""
    w = params["osc"]["window"]
    v = np.array(w["vctrl_v"])
    f = np.array(w["f_hz"][str(code)])
    vdd = params["vdd"]
    k = int(np.argmin(np.abs(v - vdd / 2)))
    if not 0 < k < len(v) - 1:
        raise BenchError("the window grid has no point on each side of vdd/2")
    kvf = (f[k + 1] - f[k - 1]) / (v[k + 1] - v[k - 1]) / f[k]
    pump = params["pump"]
    icp = 0.5 * (np.interp(v[k], pump["vctrl_v"], pump["i_up_a"]) + np.interp(v[k], pump["vctrl_v"], pump["i_dn_a"]))
    return float(icp * params["lpf"]["r1_ohm"] * kvf), float(kvf), float(icp)


def sbmodel(b, params_path, program=SBMODEL):
    if not program.is_file():
        b.note(f"{program} is missing: make model")
        done = subprocess.run(["make", "model"], cwd=ROOT, stdout=open(b.dir / "make_model.log", "w"),
                              stderr=subprocess.STDOUT)
        if done.returncode != 0 or not program.is_file():
            raise BenchError(f"make model failed (exit {done.returncode}); see {b.dir / 'make_model.log'}")
    start = time.time()
    done = subprocess.run([str(program), str(params_path), "figures", "--log", str(b.dir / "sbmodel.log")],
                          cwd=b.dir, capture_output=True, text=True, timeout=30 * 60)
    (b.dir / "sbmodel.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"sbmodel failed (exit {done.returncode}); see {b.dir / 'sbmodel.out'}")
    b.note(f"sbmodel figures: {time.time() - start:.1f} s")
    return parse_figures(done.stdout, MODEL_ROWS)


def block_logs(b, cost):
    """pump, lpf and pfd runs one after another; their logs by name."""
    logs = {}
    body, ctl, stop = pump_deck(b)
    cost["pump"] = run_op_retry(b, "pump", "pump currents over vctrl (transient)", body, ctl, stop)
    logs["pump"] = (b.dir / "pump.log").read_text(errors="replace")
    body, ctl = lpf_deck(b)
    cost["lpf"] = run_op_retry(b, "lpf", "lpf and vcal", body, ctl, 0)
    logs["lpf"] = (b.dir / "lpf.log").read_text(errors="replace")
    body, ctl, stop = pfd_deck(b)
    cost["pfd"] = run_op_retry(b, "pfd", "pfd reset pulse and t_ld", body, ctl, stop)
    logs["pfd"] = (b.dir / "pfd.log").read_text(errors="replace")
    return logs


def block_values(b, logs):
    """The pump table, the filter's values and the pfd's delays from the block runs' logs."""
    pv, iu, idn = pump_table(logs["pump"], pump_points(b.vdd), b.vdd)
    lg = logs["lpf"]
    lpf = lpf_values(echoed(lg, "ylo_im", "lpf"), echoed(lg, "yhi_re", "lpf"), echoed(lg, "yhi_im", "lpf"),
                     echoed(lg, "lpfb_i", "lpf"), echoed(lg, "lpfb_vn1", "lpf"))
    lpf["r_vcal_ohm"] = echoed(lg, "r_vcal_ohm", "lpf")
    lg = logs["pfd"]
    reset_up, reset_dn = echoed(lg, "reset_up_s", "pfd"), echoed(lg, "reset_dn_s", "pfd")
    t_ld, t_ref_up = echoed(lg, "t_ld_s", "pfd"), echoed(lg, "t_ref_up_s", "pfd")
    if not (0 < reset_up < 0.5e-9 and 0 < reset_dn < 0.5e-9 and 0 < t_ld < 1e-9):
        raise BenchError(f"pfd: reset pulses {reset_up * 1e12:.1f} / {reset_dn * 1e12:.1f} ps, t_ld {t_ld * 1e12:.1f} ps")
    b.note(f"pump: vctrl {' '.join(f'{v:.4f}' for v in pv)} V; up {' '.join(f'{i * 1e6:.3f}' for i in iu)} uA; "
           f"down {' '.join(f'{i * 1e6:.3f}' for i in idn)} uA")
    b.note("lpf: " + ", ".join(f"{k} {v:.5g}" for k, v in lpf.items()))
    b.note(f"pfd: reset pulse up {reset_up * 1e12:.2f} ps, down {reset_dn * 1e12:.2f} ps; t_ld {t_ld * 1e12:.2f} ps; "
           f"ref -> up {t_ref_up * 1e12:.2f} ps")
    return pv, iu, idn, lpf, reset_up, reset_dn, t_ld


def f_vcal_from_cal(fcal):
    """f at vcal for all 64 codes from the loop's cal runs: 1/f interpolated in the code between the codes
    measured (1/f grows nearly linearly with the bank's capacitance); only the chosen code's table is used by
    the step, the rest keep the file's form."""
    codes = sorted(fcal)
    inv = np.interp(np.arange(64), codes, [1 / fcal[c] for c in codes])
    return [float(1 / x) for x in inv]


def loop_params(b, code, fit, fcal, fit_dv):
    """Bench loop's parameter file for the step comparison: the chosen code's f(vctrl) at the fit run's levels
    (its cubic), the divider's delay from the fit run, and the pump, filter and pfd from the block runs of
    bench model; params_loop.json in $SIGNOFF_DIR."""
    cost = {}
    pv, iu, idn, lpf, reset_up, reset_dn, t_ld = block_values(b, block_logs(b, cost))
    grid = [round(fit["vcal"] + dv, 6) for dv in fit_dv]
    f_code = [float(np.polyval(fit["coef"], v - fit["vcal"])) for v in grid]
    f_vcal = f_vcal_from_cal(fcal)
    f_vcal[code] = float(np.polyval(fit["coef"], 0.0))
    params = {
        "generated": f"bench loop (bench/loop.py loop) at {b.corner}, {time.strftime('%Y-%m-%d %H:%M')}: "
                     f"for the step comparison only (code {code})",
        "corner": b.corner, "vdd": b.vdd, "temp": float(b.temp) if b.temp else None,
        "fref_hz": FREF, "n_default": N_DEFAULT, "k_default": K_DEFAULT,
        "osc": {"vcal_v": fit["vcal"], "f_vcal_hz": f_vcal,
                "window": {"vctrl_v": grid, "f_hz": {str(code): f_code}}},
        "pump": {"isel": ISEL[0] + 2 * ISEL[1], "vctrl_v": [float(v) for v in pv],
                 "i_up_a": [float(i) for i in iu], "i_dn_a": [float(i) for i in idn]},
        "pfd": {"t_reset_s": 0.5 * (reset_up + reset_dn), "t_ld_s": t_ld},
        "divider": {"delay_s": fit["tdiv"]},
        "lpf": lpf,
    }
    path = b.dir / "params_loop.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    b.note(f"params for the step comparison: {path}; block runs {', '.join(f'{k} {v:.1f} s' for k, v in cost.items())}")
    return path


def jitter_here(corner, environ=os.environ):
    """The jitter budget's noise runs: at JITTER_CORNERS, or where the run sets the parameter jitter = 1
    (SIGNOFF_JITTER, from `signoff sim ... --at jitter=1`); any other value of it is an error."""
    asked = environ.get("SIGNOFF_JITTER")
    if asked is None:
        return corner in JITTER_CORNERS
    try:
        value = float(asked)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_JITTER = {asked}: the parameter jitter is 1 (the noise runs) or 0")
    return value == 1.0 or corner in JITTER_CORNERS


def model(b, jobs=2):
    t_all = time.time()
    b.note(f"bench model at {b.corner}: vdd = {b.vdd} V, temp = {b.temp} C, rscale = {b.rscale}, "
           f"cscale = {b.cscale}, wirex = {b.wirex}; vcal runs at most {tmax_vcal(b.vdd) * 1e12:g} ps a step; "
           f"jitter budget {'run' if jitter_here(b.corner) else 'not run'} here")
    cost = {}

    # every code at vcal, in two runs, beside the blocks deck
    codes = list(CODES)
    dur, _ = vcal_plan(codes)
    parts = split(codes, dur, 2)

    def vcal_job(k, part):
        def job():
            d, w = vcal_plan(part)
            out, _, s = osc_run(b, f"vcal_{'ab'[k]}", f"ring at codes {part[0]}..{part[-1]}, vctrl = vcal",
                                part, [None] * len(part), d, w, tmax=tmax_vcal(b.vdd))
            cost[f"vcal_{'ab'[k]}"] = s
            return out
        return job

    def blocks_job():
        return block_logs(b, cost)

    first = run_pool([("vcal_a", vcal_job(0, parts[0])), ("vcal_b", vcal_job(1, parts[1])), ("blocks", blocks_job)], jobs)
    res = first["vcal_a"] + first["vcal_b"]
    f_vcal = {c: r[0] for c, r in zip(codes, res)}
    vcal = float(np.mean([r[2] for r in res]))
    if any(f_vcal[c + 1] >= f_vcal[c] for c in range(63)):
        raise BenchError("vcal runs: f does not fall with the code: "
                         + " ".join(f"{f_vcal[c] / 1e9:.4f}" for c in codes))
    for c in codes:
        b.note(f"  f(code {c}, vcal {res[c][2]:.4f} V) = {f_vcal[c] / 1e9:.5f} GHz")

    # the window of the codes N = 16..20 choose, and the divider, two at a time
    chosen, wcodes = window_codes(f_vcal)
    b.note(f"chosen at vcal: {', '.join(f'N = {n}: code {c}' for n, c in chosen.items())}; window codes {wcodes}")
    levels, wdur, _ = window_plan(b.vdd, wcodes, f_vcal)
    code_weight = [sum(d for (c, _), d in zip(levels, wdur) if c == code) for code in wcodes]
    wparts = split(wcodes, code_weight, 2)

    def window_job(k, part):
        def job():
            lv, d, w = window_plan(b.vdd, part, f_vcal)
            out, _, s = osc_run(b, f"window_{'ab'[k]}", f"ring at codes {part}, vctrl over 0 .. vdd",
                                [c for c, _ in lv], [v for _, v in lv], d, w)
            cost[f"window_{'ab'[k]}"] = s
            return list(zip(lv, out))
        return job

    c20 = chosen[N_DEFAULT]
    t_hold, t_stop, tmax_div = div_plan(b.vdd, f_vcal[c20])

    def div_job():
        w = MEAS_PERIODS / f_floor(c20)
        out, d, s = osc_run(b, "div", f"ring at code {c20}, vctrl = vcal, divider at N = {N_DEFAULT}", [c20], [None],
                            [t_stop], [w], divider=(N_DEFAULT - 16, t_hold), tmax=tmax_div)
        cost["div"] = s
        tdiv, fbs = divider_delay(d["time"], d["v(tap0)"], d["v(fb)"], b.vdd / 2, T_DIV_RELEASE, "div", DIV_EDGE)
        taps = measure.rises(d["time"], d["v(tap0)"], b.vdd / 2, fbs[0], fbs[DIV_EDGE])
        if len(taps) != N_DEFAULT:
            raise BenchError(f"run div: {len(taps)} tap0 edges in fb's period {DIV_EDGE}, not N = {N_DEFAULT}")
        return tdiv, fbs, out

    work = [(f"window_{'ab'[k]}", window_job(k, part)) for k, part in enumerate(wparts)] + [("div", div_job)]
    second = run_pool(work, jobs)
    grid = [0.0] + window_grid(b.vdd) + [round(b.vdd, 6)]
    table = {c: {} for c in wcodes}
    for k in range(len(wparts)):
        for (c, v), (f, vm, _) in second[f"window_{'ab'[k]}"]:
            if abs(vm - v) > 1e-3:
                raise BenchError(f"window run: vctrl {vm:.4f} V at a level set to {v:.4f} V")
            table[c][v] = f
    for c in wcodes:
        fs = [table[c][v] for v in grid]
        if any(f2 <= f1 for f1, f2 in zip(fs, fs[1:])):
            raise BenchError(f"window run: f does not rise with vctrl at code {c}: "
                             + " ".join(f"{f / 1e9:.4f}" for f in fs))
        b.note(f"  code {c}: f over vctrl {grid} = {' '.join(f'{f / 1e9:.5f}' for f in fs)} GHz")
    tdiv, fbs, _ = second["div"]
    b.note(f"div: delay tap0 -> fb {tdiv * 1e12:.2f} ps at fb's edge {DIV_EDGE} ({fbs[DIV_EDGE] * 1e9:.4f} ns; "
           f"fb edges at {' '.join(f'{x * 1e9:.4f}' for x in fbs)} ns)")

    # the blocks deck's figures
    pv, iu, idn, lpf, reset_up, reset_dn, t_ld = block_values(b, first["blocks"])
    flat = pump_flatness(pv, iu, idn, b.vdd)

    params = {
        "generated": f"bench model (bench/loop.py model) at {b.corner}, {time.strftime('%Y-%m-%d %H:%M')}",
        "corner": b.corner, "vdd": b.vdd, "temp": float(b.temp) if b.temp else None,
        "rscale": float(b.rscale) if b.rscale else None, "cscale": float(b.cscale) if b.cscale else None,
        "wirex": float(b.wirex) if b.wirex else None,
        "fref_hz": FREF, "n_default": N_DEFAULT, "k_default": K_DEFAULT,
        "osc": {"vcal_v": vcal, "f_vcal_hz": [f_vcal[c] for c in codes],
                "window": {"vctrl_v": grid, "f_hz": {str(c): [table[c][v] for v in grid] for c in wcodes}},
                "chosen_at_vcal": {str(n): c for n, c in chosen.items()}},
        "pump": {"isel": ISEL[0] + 2 * ISEL[1], "vctrl_v": [float(v) for v in pv],
                 "i_up_a": [float(i) for i in iu], "i_dn_a": [float(i) for i in idn]},
        "pfd": {"t_reset_s": 0.5 * (reset_up + reset_dn), "t_ld_s": t_ld},
        "divider": {"delay_s": tdiv},
        "lpf": lpf,
    }
    path = b.dir / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    b.note(f"params: {path}")

    gain, kvf, icp = gain_at_vcal(params, c20)
    b.figure("f_lo_ghz", f_vcal[63] / 1e9, "vcal", "{:.4f}")
    b.figure("f_hi_ghz", f_vcal[1] / 1e9, "vcal", "{:.4f}")
    b.figure("code_n20", c20, "vcal", "{:d}")
    b.figure("kvf_n20", kvf, "window", "{:.4f}")
    b.figure("icp_ua", icp * 1e6, "pump", "{:.3f}")
    b.figure("icp_flat_pct", flat, "pump", "{:.3f}")
    b.figure("r1_kohm", lpf["r1_ohm"] / 1e3, "lpf", "{:.4f}")
    b.figure("gain_vcal", gain, "vcal, window, pump, lpf", "{:.5f}")
    b.figure("t_reset_ps", params["pfd"]["t_reset_s"] * 1e12, "pfd", "{:.2f}")
    b.figure("t_ld_ps", t_ld * 1e12, "pfd", "{:.2f}")
    b.figure("div_delay_ps", tdiv * 1e12, "div", "{:.2f}")
    for name, s in sorted(cost.items()):
        b.note(f"cost: run {name} {s:.1f} s")
    b.note(f"measurements: {time.time() - t_all:.0f} s")

    figs = sbmodel(b, path)
    for name in MODEL_ROWS:
        b.figure(name, figs[name], "sbmodel figures")

    # the jitter budget: noise runs at the N = 20 lock point, params.json's noise section, the jitter rows
    if jitter_here(b.corner):
        noise.budget(b, params, path, c20, jobs, cost)
    else:
        b.note(f"jitter budget: not run at {b.corner}; the rows jitter and jitter_stretch judge "
               f"{', '.join(JITTER_CORNERS)} (--at jitter=1 runs it here: make jitter-budget CORNER={b.corner})")
    b.note(f"bench model: {time.time() - t_all:.0f} s in all")
