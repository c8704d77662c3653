# ----------------------------------------------------------------------------
# blocks: ring runs at the corner, cal, fit, divider delay
# ----------------------------------------------------------------------------
# The ring runs (cal, fit) hold bias, vco_vi and ring with the lanes' loads. The divider (held during a
# calibration) and the idle ripple sit behind tap_buf: leaving the held divider out moved f(4, vcal) by
# 0.02 MHz in a 4 ns run at tt and halved the run's time, so cal leaves them out; fit runs the divider for
# its delay; tran has the whole saved_band.
#   cal   short ring runs (vctrl = vcal), the code stepped within a run: codes across the bank, then the
#         predicted code for 5.0 GHz and its neighbours; the code of least |f - 5.0 GHz| is chosen, as the
#         calibration's search would choose it.
#   fit   the same ring at the chosen code with vctrl stepped over vcal +-120 mV, and the divider running:
#         f(vctrl) (a cubic through five levels), Kv at the locked point, the divider's delay.
import math
import re

import numpy as np

from . import circuit
from .bench import BenchError
from .measure import frequency, rises
from .params import FTARGET, T_DIV_RELEASE, T_LEVEL, T_MEAS, tmax_loop

CAL_COARSE = [1, 12, 32, 62]  # cal: first run, codes across the bank; 1/f(code) is fitted to predict 5.0 GHz
T_COARSE = (1.6e-9, 1.3e-9)  # cal's first run: level and window, long enough for code 62 at ss (about 1.4 GHz)
FIT_DV = [-0.12, -0.06, 0.0, 0.06, 0.12]   # fit: vctrl levels about vcal (V), inside the window [0.2, vdd - 0.2]
FIT_DEG = 3              # fit: f(vctrl) is a cubic (a quadratic left 2.3 MHz at ss); used only inside the span


OP_FAILED = re.compile(r"operating point could not|Transient op failed|DC solution failed", re.I)
T_COLD = 4e-9            # a cold start's lead: from a supply ramp at ff -40 C, vcal within 0.2 mV and the ring's f
                         # steady by 4 ns (whole saved_band, by hand; doc/failures.md, Loop: the cold operating point)


# vreg's nodes that run (b) holds at their values at the end of run fit (runs.slow_nodes names them alike): the
# one-shot's node too, so that run (b)'s start from 0 V does not fire the one-shot and pull vf to the buffer's
# output (vreg then 4.6 mV under its value in run fit, and the ring 1.4 % slow at tt: run (b) at tt and ss,
# signoff sim loop, 2026-12-22 01:10-01:45)
VREG_NODES = ("vreg", "xvreg.vf", "xvreg.fb", "xvreg.cz", "xvreg.od", "xvreg.vcn")


def ring_run(b, name, title, codes, dvs, divider=False, timing=(T_LEVEL, T_MEAS), keep=()):
    """One ring run through levels of (code, vctrl - vcal); vctrl follows the bias's vcal. Returns f at each.
    When its operating point fails (cold: Newton diverges on the kit's FinFETs, doc/failures.md, Loop), the
    run is made again from every node at 0 V with no operating point: the supply ramps up first and every
    level follows it, and the schedule starts T_COLD later; its times are given back shifted, as from 0."""
    try:
        return ring_run_from(b, name, title, codes, dvs, divider, timing, 0.0, keep)
    except BenchError as error:
        if not OP_FAILED.search(str(error)):
            raise
        b.note(f"run {name}: {error}; run again from 0 V, supply ramped, no operating point")
        return ring_run_from(b, name + "_cold", title + ", from 0 V", codes, dvs, divider, timing, T_COLD, keep)


def ring_run_from(b, name, title, codes, dvs, divider, timing, cold, keep=()):
    starts, windows, stop = circuit.schedule(codes, *timing)
    starts, stop = [t + cold for t in starts], stop + cold
    lines = [circuit.steps(f"b{i}", [circuit.level(b.vdd, (c >> i) & 1) for c in codes], starts) for i in range(6)]
    dv = circuit.steps('dv', dvs, starts)
    if cold:
        lines, dv = [circuit.follow(line, b.vdd) for line in lines], circuit.follow(dv, b.vdd)
    vctrl = f"{dv}\nevc vctrl 0 vol='v(vcal)+v(dv)'"
    body = circuit.ring_circuit(b.vdd, vctrl, "\n".join(lines), divider, cold=cold)
    phases = [f"v(ck{k})" for k in range(8)]
    extra = ["v(tap0)", "v(fb)"] if divider else []
    ctl = b.control(stop, tmax_loop(b.vdd), phases + ["v(vctrl)"] + extra + [f"v({n})" for n in keep], f"{name}.dat")
    if cold:
        first, rest = ctl.split("\n", 1)
        ctl = f"{first} uic\n{rest}"
    b.run(name, b.deck(title, body, ctl), stop)
    d = b.data(f"{name}.dat")
    d["time"] = d["time"] - cold
    out = []
    for (lo, hi), c, dv in zip(windows, codes, dvs):
        f = frequency(d["time"], [d[p] for p in phases], b.vdd / 2, lo, hi, name, f"the ring at code {c}")
        v = float(np.mean(d["v(vctrl)"][(d["time"] > lo) & (d["time"] < hi)]))
        b.note(f"  f(code {c}, vctrl = {v:.4f} V) = {f / 1e9:.5f} GHz")
        out.append((f, v))
    return out, d


def nearest_code(f, ftarget):
    """The code of least |f - ftarget|, a tie to the higher code, as the calibration's search picks it."""
    return min(f, key=lambda c: (abs(f[c] - ftarget), -c))


def calibrate(b):
    """The nearest f(code, vcal) to 5.0 GHz, as the calibration's search picks it (least difference, a tie to
    the higher code). A first run steps the code across the bank; 1/f, nearly linear in the code (the load
    capacitance is), predicts the code for 5.0 GHz; a second run measures it and both neighbours, and a
    further run goes on along the bank until the nearest code has a measured neighbour on each side."""
    f = {}
    coarse, _ = ring_run(b, "cal_coarse", "ring across the bank, vctrl = vcal", CAL_COARSE, [0.0] * len(CAL_COARSE),
                         timing=T_COARSE)
    for c, (fc, _) in zip(CAL_COARSE, coarse):
        f[c] = fc
    cs = np.array(CAL_COARSE, float)
    inv = np.array([1 / f[c] for c in CAL_COARSE])
    if np.any(np.diff(inv) <= 0):
        raise BenchError(f"run cal_coarse: f does not fall with the code: {[round(f[c] / 1e9, 4) for c in CAL_COARSE]} GHz")
    coef = np.polyfit(cs, inv, 2)
    grid = np.arange(64)
    guess = int(grid[np.argmin(np.abs(np.polyval(coef, grid) - 1 / FTARGET))])
    todo = [c for c in (guess - 1, guess, guess + 1) if 0 <= c <= 63]
    runs = 0
    while todo:
        runs += 1
        name = f"cal_fine{runs}"
        fine, _ = ring_run(b, name, f"ring at codes {todo}, vctrl = vcal", todo, [0.0] * len(todo))
        for c, (fc, _) in zip(todo, fine):
            f[c] = fc
        best = nearest_code(f, FTARGET)
        todo = [c for c in (best - 1, best + 1) if 0 <= c <= 63 and c not in f]
        if runs >= 4:
            raise BenchError(f"cal: no nearest code after {runs} runs: {sorted(f)}")
    if best in (0, 63):
        raise BenchError(f"cal: the nearest code is {best}: 5.0 GHz is outside the bank at {b.corner} "
                         f"(f = {f[best] / 1e9:.4f} GHz)")
    b.note(f"cal: predicted code {guess}; codes measured {sorted(f)}; chosen code {best}, "
           f"f = {f[best] / 1e9:.5f} GHz at vcal (neighbours {f.get(best - 1, 0) / 1e9:.5f}, "
           f"{f.get(best + 1, 0) / 1e9:.5f} GHz)")
    return best, f


def divider_delay(t, tap0, fb, level, release, run, edge=0):
    """The divider's delay: its fb edge number `edge` after the release (0: the first), from the tap0 edge that
    makes it."""
    fbs = rises(t, fb, level, release, math.inf)
    if len(fbs) < edge + 1:
        raise BenchError(f"run {run}: the divider gave {len(fbs)} fb edges after its release at {release * 1e9:g} ns, "
                         f"fewer than {edge + 1}")
    taps = rises(t, tap0, level, 0, fbs[edge])
    if len(taps) < 1:
        raise BenchError(f"run {run}: no tap0 edge before fb's edge at {fbs[edge] * 1e9:.4f} ns")
    return float(fbs[edge] - taps[-1]), fbs


def fit_lock(vs, fs, name, code):
    """f(vctrl) through the levels fs at the measured vs (the middle level is vcal): a cubic in x = vctrl - vcal,
    the locked vctrl where it gives 5.0 GHz (the root inside the span, the nearest to vcal) and Kv = df/dvctrl
    there."""
    fs = np.asarray(fs, float)
    vs = np.asarray(vs, float)
    vcal = float(vs[FIT_DV.index(0.0)])
    if np.any(np.diff(fs) <= 0):
        raise BenchError(f"run {name}: f does not rise with vctrl at code {code}: {fs / 1e9} GHz")
    coef = np.polyfit(vs - vcal, fs, FIT_DEG)      # f = sum of c_k x^k, x = vctrl - vcal
    resid = float(np.max(np.abs(np.polyval(coef, vs - vcal) - fs)))
    # the locked vctrl: f(vctrl) = 5.0 GHz, the root inside the fitted span
    roots = [r.real + vcal for r in np.roots(coef - np.array([0] * FIT_DEG + [FTARGET]))
             if abs(r.imag) < 1e-9 and FIT_DV[0] - 0.05 <= r.real <= FIT_DV[-1] + 0.05]
    if not roots:
        raise BenchError(f"run {name}: 5.0 GHz is not reached within vcal {FIT_DV[0]:+} .. {FIT_DV[-1]:+} V at code "
                         f"{code} (f from {fs[0] / 1e9:.4f} to {fs[-1] / 1e9:.4f} GHz)")
    vlock = float(min(roots, key=lambda r: abs(r - vcal)))
    kv = float(np.polyval(np.polyder(coef), vlock - vcal))
    return dict(coef=coef, vcal=vcal, vlock=vlock, kv=kv, resid=resid)


def fit(b, code):
    """f(vctrl) of the chosen code: a cubic through five levels about vcal; the locked vctrl and Kv there."""
    name = "fit"
    res, d = ring_run(b, name, f"ring at code {code}, vctrl stepped about vcal, divider running", [code] * len(FIT_DV),
                      FIT_DV, divider=True, keep=VREG_NODES)
    tdiv, fb = divider_delay(d["time"], d["v(tap0)"], d["v(fb)"], b.vdd / 2, T_DIV_RELEASE, name)
    lock = fit_lock([r[1] for r in res], [r[0] for r in res], name, code)
    coef, vcal, vlock, kv, resid = (lock[k] for k in ("coef", "vcal", "vlock", "kv", "resid"))
    b.note(f"fit: f(v) = {circuit.poly(coef, 'x')} Hz, x = vctrl - {vcal:.4f} V "
           f"(largest residual {resid / 1e6:.3f} MHz); locked vctrl {vlock:.4f} V, Kv {kv / 1e9:.4f} GHz/V "
           f"(Kv/f {kv / FTARGET:.3f} /V); divider delay {tdiv * 1e12:.1f} ps (fb at {fb[0] * 1e9:.4f} ns)")
    # vreg's state under the running ring at the end of the run, the state f(vctrl) was read in: run (b) holds
    # vreg's nodes there through its lead
    vreg_state = {n: float(d[f"v({n})"][-1]) for n in VREG_NODES}
    b.note(f"fit: vreg's nodes at the end: {', '.join(f'{n} {v:.4f} V' for n, v in vreg_state.items())}")
    return dict(coef=coef, vcal=vcal, vlock=vlock, kv=kv, resid=resid, code=code, tdiv=tdiv, vreg_state=vreg_state)
