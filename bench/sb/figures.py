# ----------------------------------------------------------------------------
# figures: bench loop's runs in order and its rows
# ----------------------------------------------------------------------------
# `locked` is 1 only when both runs say so (run (a) at each of its three seeds). Each figure's run is named in loop.log in $SIGNOFF_DIR; the
# settling run's phase error and vctrl are written to lock.csv there for bench/plot_lock.py.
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
    """Run (a) against the loop model on the same step at the corner's own parameters, from bench model's block
    runs (pump, lpf, pfd) and this bench's cal and fit runs. The model starts from run (a)'s own initial deviation
    from its settled value (run (a) settles at its mismatch offset, not at 0), and each response is read as a
    fraction of its own initial deviation: step_err_pct is their largest difference, t50 and t10 the times at
    which each first falls to 50% and 10% of it (R4-3)."""
    from .model import SBMODEL, loop_params
    _, settled, dev = runs.step_response(a["err"])
    b.note(f"step comparison: run (a) from {a['err'][0] * 1e12:.2f} ps, settled at {settled * 1e12:.3f} ps: "
           f"initial deviation {dev * 1e12:.2f} ps, the model's step")
    params = loop_params(b, code, fit, fcal, blocks.FIT_DV)
    err_model = runs.model_step(b, params, code, fit["vlock"], SBMODEL, phase=dev)
    b.figure("step_err_pct", runs.step_err_pct(a["err"], err_model), "settle and model step", "{:.2f}")
    times = runs.fall_times(a["err"], err_model)
    for level, tag in ((0.5, "t50"), (0.1, "t10")):
        ta, tm, pct = times[level]
        b.figure(f"{tag}_tran_ns", ta * 1e9, "settle", "{:.2f}")
        b.figure(f"{tag}_model_ns", tm * 1e9, "model step", "{:.2f}")
        b.figure(f"{tag}_err_pct", pct, "settle and model step", "{:.2f}")


def loop(b, full=False):
    b.note(f"bench loop at {b.corner}: vdd = {b.vdd} V, temp = {b.temp} C, rscale = {b.rscale}, "
           f"cscale = {b.cscale}, wirex = {b.wirex}; N = {N}, f_ref = {FREF / 1e6:g} MHz")
    t0 = time.time()
    pool = ThreadPoolExecutor(max_workers=3)
    try:
        seeds = pool.submit(runs.mm_seeds, b)
        code, fcal = blocks.calibrate(b)
        b.figure("code", code, "cal", "{:d}")
        b.figure("f_code_ghz", fcal[code] / 1e9, "cal", "{:.5f}")
        fit = blocks.fit(b, code)
        b.figure("kv_ghz_per_v", fit["kv"] / 1e9, "fit")
        b.figure("vctrl_lock_v", fit["vlock"], "fit")
        b.figure("div_delay_ps", fit["tdiv"] * 1e12, "fit", "{:.1f}")
        # runs (a) and (b) side by side (architecture, "Benches and rows"): (b) starts once fit is done, (a) at the
        # three worst seeds once the mismatch seeds (run beside cal and fit, two at a time) are done, two at a
        # time beside (b); three ngspice processes at most.
        # Run (b) has no mismatch drawn: its settled error is the mm = 0 one, near 0 (0.11 ps in run (a)
        # without mismatch at tt), so it starts TRAN_OFFSET from zero, fb late.
        e_eq = 0.0
        offset = e_eq + runs.TRAN_OFFSET
        tran_job = pool.submit(runs.tran_held, b, code, fit["vlock"], offset, runs.TRAN_PERIODS, "tran")
        ranked, offsets = seeds.result()
        top = runs.top_seeds(offsets)
        b.figure("mm_seed_ranked", ranked, "mm", "{:d}")
        b.figure("mm_offset_worst_ps", offsets[ranked] * 1e12, "mm", "{:.2f}")
        # run (a) at the top three seeds, two at a time beside run (b); the worst settled error is reported
        with ThreadPoolExecutor(max_workers=2) as settle_pool:
            jobs = {s: settle_pool.submit(runs.settle, b, fit, s, f"settle_seed{s:02d}") for s in top}
            done = {s: j.result() for s, j in jobs.items()}
        seed = runs.worst_settle({s: r["spe"] for s, r in done.items()})
        each = ", ".join(f"{s} (mm {offsets[s] * 1e12:+.2f} ps, settled {done[s]['spe'] * 1e12:+.3f} ps)" for s in top)
        b.note(f"settle: seeds {each}; the worst, seed {seed}, gives the figures")
        a = done[seed]
        runs.write_lock(b, a)
        locked_settle = int(all(r["locked"] for r in done.values()))
        b.figure("mm_seed", seed, "settle", "{:d}")
        b.figure("locked_settle", locked_settle, "settle, all three seeds", "{:d}")
        b.figure("spe_ps", abs(a["spe"]) * 1e12, "settle, the worst of the three seeds", "{:.3f}")
        b.figure("settle_ns", max(r["settle_ns"] for r in done.values()), "settle, the longest of the three", "{:.1f}")
        b.figure("spur_dbc", max(r["spur"] for r in done.values()), "settle, the largest of the three", "{:.2f}")
        b.figure("settle_s", sum(r["seconds"] for r in done.values()), "settle, the three runs", "{:.0f}")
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
    b.figure("locked", int(locked_settle and v["locked"]), "settle (all three seeds) and tran", "{:d}")
    if full:
        g = runs.tran(b, code, fit["vlock"], runs.SETTLE_PHASE, runs.SETTLE_PERIODS, "full")
        b.figure("full_spe_ps", abs(np.mean(g["err"][-runs.SPE_PERIODS:])) * 1e12, "full", "{:.3f}")
    b.note(f"bench loop: {time.time() - t0:.0f} s in all")
