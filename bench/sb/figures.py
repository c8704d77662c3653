# ----------------------------------------------------------------------------
# figures: bench loop's runs in order and its rows
# ----------------------------------------------------------------------------
# Run (a) is one step run (no mismatch: the step comparison, t50, t10, the crossing, settle_ns) and three seed runs
# (the mm deck's three seeds of the largest |offset|, each started at its settled error: spe_ps); run (b) the
# whole saved_band for ten periods. `locked` is 1 only when every run (a) is locked and settled and run (b) says
# so. Each figure's run is named in loop.log in $SIGNOFF_DIR, with every run's drift; the step run's phase error
# and vctrl are written to lock.csv there for bench/plot_lock.py. With the parameter convergence = 1
# (`--at convergence=1`, make loop-convergence) the bench runs only cal, fit and the step run at TMAX_SETTLE and
# at half of it, side by side, and prints their figures and differences (doc/convergence.md).
import os
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import blocks, runs
from .params import FREF, N


def tran_verdict(err, vc, counts, e_eq, n=N, window=runs.LOCK_WINDOW):
    """Run (b) in lock: every period counts N, the pump's first correction has the error's sign and the error
    shrinks, and every error stays within the lock window."""
    counts_ok = all(c == n for c in counts)
    e1, e_last = err[0] - e_eq, err[-1] - e_eq
    dv1 = vc[1] - vc[0]
    sign_ok = (dv1 > 0) == (e1 > 0) and abs(e_last) < abs(e1)
    in_window = bool(np.all(np.abs(err) < window))
    return dict(counts_ok=counts_ok, sign_ok=sign_ok, in_window=in_window, e1=e1, dv1=dv1,
                locked=int(counts_ok and sign_ok and in_window))


def step_comparison(b, code, fit, fcal, a):
    """The step run (no mismatch) against the loop model on the same step at the corner's own parameters, from
    bench model's block runs (pump, lpf, pfd) and this bench's cal and fit runs. The model starts from the step
    run's own initial deviation from its settled value, and each response is read as a fraction of its own initial
    deviation: step_err_pct is their largest difference, t50 and t10 the times at which each first falls to 50% and
    10% of it, their errors in % of the shorter time (R4-3, R5-1). The transistor loop's own crossing: the model's
    open-loop crossing at the run's lock point (code, locked vctrl) times t50_model / t50_tran (R5-1)."""
    from .model import SBMODEL, loop_params
    _, settled, dev = runs.step_response(a["err"])
    b.note(f"step comparison: step run from {a['err'][0] * 1e12:.2f} ps, settled at {settled * 1e12:.3f} ps: "
           f"initial deviation {dev * 1e12:.2f} ps, the model's step")
    params = loop_params(b, code, fit, fcal, blocks.FIT_DV)
    err_model, fc_model = runs.model_step(b, params, code, fit["vlock"], SBMODEL, phase=dev)
    b.figure("step_err_pct", runs.step_err_pct(a["err"], err_model), "step and model step", "{:.2f}")
    times = runs.fall_times(a["err"], err_model)
    for level, tag in ((0.5, "t50"), (0.1, "t10")):
        ta, tm, pct = times[level]
        b.figure(f"{tag}_tran_ns", ta * 1e9, "step", "{:.2f}")
        b.figure(f"{tag}_model_ns", tm * 1e9, "model step", "{:.2f}")
        b.figure(f"{tag}_err_pct", pct, "step and model step", "{:.2f}")
    ta, tm, _ = times[0.5]
    b.figure("fc_model_mhz", fc_model / 1e6, "model step: open loop at the step run's lock point", "{:.3f}")
    b.figure("fc_tran_mhz", fc_model * tm / ta / 1e6, "model step and step: fc_model x t50_model / t50_tran", "{:.3f}")


def describe(r):
    """One run (a)'s figures for loop.log."""
    return (f"settled {r['spe'] * 1e12:+.3f} ps, drift {r['drift'] * 1e12:.3f} ps "
            f"({'settled' if r['drift'] < runs.SETTLED_DRIFT else 'NOT settled'}), least {r['undershoot'] * 1e12:+.2f} ps, "
            f"{'locked' if r['locked'] else 'NOT locked'}, {r['periods']} periods at {r['tmax'] * 1e12:g} ps, "
            f"{r['seconds']:.0f} s wall, {r['cpu']:.0f} s CPU")


def convergence_here(environ=os.environ):
    """The convergence pair instead of the bench's rows: the parameter convergence = 1 (SIGNOFF_CONVERGENCE)."""
    asked = environ.get("SIGNOFF_CONVERGENCE")
    if asked is None:
        return False
    if asked.strip() not in ("0", "1", "0.0", "1.0"):
        raise runs.BenchError(f"SIGNOFF_CONVERGENCE = {asked}: the parameter convergence is 1 (the pair) or 0")
    return float(asked) == 1.0


def convergence(b):
    """The step run at TMAX_SETTLE against the same run at half of it (the same method), side by side: undershoot,
    settled error, drift, t50, t10, periods, wall and CPU of each, and their differences (settled error in ps, t50
    and t10 in % of the shorter). Converged: within CONVERGED_PS and CONVERGED_PCT."""
    code, fcal = blocks.calibrate(b)
    b.figure("code", code, "cal", "{:d}")
    fit = blocks.fit(b, code)
    b.figure("vctrl_lock_v", fit["vlock"], "fit")
    steps = (("a", runs.TMAX_SETTLE), ("b", runs.TMAX_SETTLE / 2))
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {tag: pool.submit(runs.settle, b, fit, None, f"step_{tag}", runs.SETTLE_PHASE, runs.STEP_PERIODS, tmax)
                for tag, tmax in steps}
        done = {tag: j.result() for tag, j in jobs.items()}
    times = {}
    for tag, tmax in steps:
        r = done[tag]
        frac, _, _ = runs.step_response(r["err"])
        times[tag] = {level: runs.fall_time(frac, level) for level in (0.5, 0.1)}
        run = f"step_{tag}, {tmax * 1e12:g} ps, gear"
        b.note(f"step_{tag}: {describe(r)}")
        b.figure(f"cv_{tag}_tmax_ps", tmax * 1e12, run, "{:g}")
        b.figure(f"cv_{tag}_undershoot_ps", r["undershoot"] * 1e12, run, "{:.3f}")
        b.figure(f"cv_{tag}_settled_ps", r["spe"] * 1e12, run, "{:.3f}")
        b.figure(f"cv_{tag}_drift_ps", r["drift"] * 1e12, run, "{:.3f}")
        b.figure(f"cv_{tag}_t50_ns", times[tag][0.5] * 1e9, run, "{:.3f}")
        b.figure(f"cv_{tag}_t10_ns", times[tag][0.1] * 1e9, run, "{:.3f}")
        b.figure(f"cv_{tag}_periods", r["periods"], run, "{:d}")
        b.figure(f"cv_{tag}_locked", r["locked"], run, "{:d}")
        b.figure(f"cv_{tag}_wall_s", r["seconds"], run, "{:.0f}")
        b.figure(f"cv_{tag}_cpu_s", r["cpu"], run, "{:.0f}")
    d_spe = abs(done["a"]["spe"] - done["b"]["spe"])
    d50 = runs.time_err_pct(times["a"][0.5], times["b"][0.5])
    d10 = runs.time_err_pct(times["a"][0.1], times["b"][0.1])
    b.figure("cv_settled_diff_ps", d_spe * 1e12, "step_a and step_b", "{:.3f}")
    b.figure("cv_t50_diff_pct", d50, "step_a and step_b", "{:.3f}")
    b.figure("cv_t10_diff_pct", d10, "step_a and step_b", "{:.3f}")
    b.figure("cv_converged", int(d_spe < CONVERGED_PS and d50 < CONVERGED_PCT and d10 < CONVERGED_PCT),
             "step_a and step_b", "{:d}")


CONVERGED_PS = 0.2e-12   # convergence: settled error within 0.2 ps of the run at half the step (R5-3)
CONVERGED_PCT = 2.0      # and t50, t10 within 2%


def loop(b, full=False):
    b.note(f"bench loop at {b.corner}: vdd = {b.vdd} V, temp = {b.temp} C, rscale = {b.rscale}, "
           f"cscale = {b.cscale}, wirex = {b.wirex}; N = {N}, f_ref = {FREF / 1e6:g} MHz")
    t0 = time.time()
    if convergence_here():
        convergence(b)
        b.note(f"bench loop, convergence pair: {time.time() - t0:.0f} s in all")
        return
    # every ngspice run takes one of the bench's three slots (Bench.run), in the order asked: cal and fit; then the
    # step run and run (b) (architecture, "Benches and rows": side by side) and the mm seeds at the locked vctrl in
    # the third slot; then the three seed runs once the mm seeds are done
    pool = ThreadPoolExecutor(max_workers=6)
    try:
        code, fcal = blocks.calibrate(b)
        b.figure("code", code, "cal", "{:d}")
        b.figure("f_code_ghz", fcal[code] / 1e9, "cal", "{:.5f}")
        fit = blocks.fit(b, code)
        b.figure("kv_ghz_per_v", fit["kv"] / 1e9, "fit")
        b.figure("vctrl_lock_v", fit["vlock"], "fit")
        b.figure("div_delay_ps", fit["tdiv"] * 1e12, "fit", "{:.1f}")
        step_job = pool.submit(runs.settle, b, fit, None, "step")
        # Run (b) has no mismatch drawn: its settled error is the mm = 0 one, near 0, so it starts TRAN_OFFSET from
        # zero, fb late.
        e_eq = 0.0
        offset = e_eq + runs.TRAN_OFFSET
        tran_job = pool.submit(runs.tran_held, b, code, fit["vlock"], offset, runs.TRAN_PERIODS, "tran",
                               fit.get("vreg_state"))
        ranked, offsets = pool.submit(runs.mm_seeds, b, fit["vlock"]).result()
        top = runs.top_seeds(offsets)
        b.figure("mm_seed_ranked", ranked, "mm", "{:d}")
        b.figure("mm_offset_worst_ps", offsets[ranked] * 1e12, "mm", "{:.2f}")
        # the seed runs: each from its seed's mm offset, pfd and cp mismatched at the seed
        jobs = {s: pool.submit(runs.settle, b, fit, s, f"seed{s:02d}", offsets[s], runs.SEED_PERIODS) for s in top}
        done = {s: j.result() for s, j in jobs.items()}
        a = step_job.result()
        seed = runs.worst_settle({s: r["spe"] for s, r in done.items()})
        b.note(f"step: {describe(a)}")
        for s in top:
            b.note(f"seed{s:02d}: mm deck {offsets[s] * 1e12:+.3f} ps; {describe(done[s])}; run less deck "
                   f"{(done[s]['spe'] - offsets[s]) * 1e12:+.3f} ps")
        order = sorted(sorted(top), key=lambda k: -abs(done[k]["spe"]))
        b.note(f"seed ranking: the mm deck's {', '.join(str(s) for s in top)}, the seed runs' "
               f"{', '.join(str(s) for s in order)}")
        runs.write_lock(b, a)
        everyone = [a] + list(done.values())
        locked_settle = int(all(r["locked"] for r in everyone))
        b.figure("mm_seed", seed, "seed runs", "{:d}")
        b.figure("locked_settle", locked_settle, "step and seed runs, each locked and settled", "{:d}")
        b.figure("spe_ps", abs(done[seed]["spe"]) * 1e12, "seed runs, the worst of the three", "{:.3f}")
        b.figure("seed_drift_max_ps", max(r["drift"] for r in done.values()) * 1e12, "seed runs, the largest", "{:.3f}")
        b.figure("step_spe_ps", a["spe"] * 1e12, "step (no mismatch)", "{:.3f}")
        b.figure("step_drift_ps", a["drift"] * 1e12, "step", "{:.3f}")
        b.figure("step_undershoot_ps", a["undershoot"] * 1e12, "step", "{:.2f}")
        b.figure("settle_ns", a["settle_ns"], "step", "{:.1f}")
        b.figure("spur_dbc", max(r["spur"] for r in everyone), "step and seed runs, the largest", "{:.2f}")
        b.figure("step_s", a["seconds"], "step", "{:.0f}")
        b.figure("seeds_s", sum(r["seconds"] for r in done.values()), "seed runs, the three", "{:.0f}")
        step_comparison(b, code, fit, fcal, a)
        r = tran_job.result()
    finally:
        pool.shutdown(wait=False, cancel_futures=True)
    v = tran_verdict(r["err"], r["vc"], r["counts"], e_eq)
    b.note(f"tran: first error {r['err'][0] * 1e12:+.2f} ps ({v['e1'] * 1e12:+.2f} from the settled {e_eq * 1e12:+.2f}), "
           f"last {r['err'][-1] * 1e12:+.2f} ps; vctrl moved {v['dv1'] * 1e3:+.3f} mV over the first period "
           f"({'right' if v['sign_ok'] else 'WRONG'} sign); counts {'all' if v['counts_ok'] else 'NOT all'} {N}; "
           f"{'within' if v['in_window'] else 'NOT within'} +-20 ps")
    b.figure("locked_tran", v["locked"], "tran", "{:d}")
    b.figure("n_per_period", float(np.mean(r["counts"])), "tran", "{:.3f}")
    b.figure("n_per_period_min", min(r["counts"]), "tran", "{:d}")
    b.figure("n_per_period_max", max(r["counts"]), "tran", "{:d}")
    b.figure("tran_dv1_mv", v["dv1"] * 1e3, "tran", "{:.4f}")
    b.figure("tran_err_first_ps", r["err"][0] * 1e12, "tran", "{:.2f}")
    b.figure("tran_err_last_ps", r["err"][-1] * 1e12, "tran", "{:.2f}")
    b.figure("power_mw", r["power"] * 1e3, "tran", "{:.3f}")
    b.figure("tran_s_per_ns", r["s_per_ns"], "tran", "{:.2f}")
    b.figure("tran_s", r["seconds"], "tran", "{:.0f}")
    b.figure("locked", int(locked_settle and v["locked"]), "step, seed runs and tran", "{:d}")
    if full:
        g = runs.tran(b, code, fit["vlock"], runs.SETTLE_PHASE, runs.STEP_PERIODS, "full")
        b.figure("full_spe_ps", abs(np.mean(g["err"][-runs.SPE_PERIODS:])) * 1e12, "full", "{:.3f}")
    cpu = {k: v for k, v in b.cpu.items()}
    groups = (("mm", lambda k: k.startswith("mm_")), ("seed runs", lambda k: k.startswith("seed")),
              ("step", lambda k: k == "step"), ("tran (b)", lambda k: k in ("tran", "pump_op")))
    b.note("CPU by run (s): " + ", ".join(f"{g} {sum(v for k, v in cpu.items() if f(k)):.0f}" for g, f in groups)
           + f", the rest (cal, fit, pump, lpf, pfd) {sum(v for k, v in cpu.items() if not any(f(k) for _, f in groups)):.0f}")
    b.note(f"bench loop: {time.time() - t0:.0f} s in all")
