# ----------------------------------------------------------------------------
# runs: the loop's settle run (a) and transistor run (b)
# ----------------------------------------------------------------------------
#   settle  run (a): transistor bias, pfd, cp and lpf (with vco_vi loading vctrl) around the FITTED behavioural
#           oscillator and divider, from vctrl at its locked value and fb 100 ps behind ref, for 80 periods:
#           locked_settle, spe_ps, spur_dbc.
#   tran    run (b): the whole saved_band on transistors (ring, divider, ripple idle, bias, pfd, cp, lpf) for ten
#           reference periods, started in lock, fb 15 ps from the settled phase error: ring cycles per period,
#           the sign of the pump's correction, and the supply power at 5 GHz: locked_tran, n_per_period, power_mw.
import re

import numpy as np

from . import circuit, measure
from .bench import BenchError
from .blocks import FIT_DEG, FIT_DV
from .params import EDGE_K, FREF, FTARGET, ISEL, N, T_DIV_RELEASE, T_RAMP, TMAX_RING, TREF

SETTLE_PHASE = 100e-12   # settle: fb starts 100 ps behind ref
SETTLE_PERIODS = 80      # settle: reference periods compared (320 ns: the tail of the R1-C1 zero, 82 ns, decays)
LOCK_WINDOW = 20e-12     # lock: the phase error stays within +-20 ps (architecture.md, Conventions)
LOCK_PERIODS = 32        # over the last 32 periods, as the lock detector counts
SPE_PERIODS = 10         # static phase error: mean over the last 10 locked periods
SETTLED_DRIFT = 1e-12    # settled: the last two 10-period means differ by less than 1 ps
TRAN_OFFSET = 15e-12     # tran: the first compared fb edge is 15 ps from the settled phase error
TRAN_PERIODS = 10        # tran: ten reference periods
TMAX_SETTLE = 5e-12      # largest step in the settling run: 10 and 20 ps stalled ngspice (doc/failures.md, Loop)


# settle: run (a)
def settle(b, fit):
    name = "settle"
    vcal, tdiv = fit["vcal"], fit["tdiv"]
    periods = SETTLE_PERIODS
    stop = (periods + 1) * TREF + 0.5e-9
    th0 = (tdiv - SETTLE_PHASE) * FREF
    t0 = TREF / 4                  # ref and fb edges at t0 + k T: both low at t = 0
    t_rel = t0 + 0.625 * TREF      # the pfd's release, in the low half of ref's first period
    body = f"""vdd vdd 0 {{vdd}}
vpd pd 0 0
vcal_sw cal 0 0
vcpen cp_en 0 {b.vdd}
visel0 isel0 0 {b.vdd if ISEL[0] else 0}
visel1 isel1 0 {b.vdd if ISEL[1] else 0}
* reference: rising through vdd/2 at {t0 * 1e9:g} + k x {TREF * 1e9:g} ns, low at t = 0 (at vdd/2 there, the pfd's
* input made the op fail at ff)
{circuit.ref_source(b.vdd, t0)}
* the pfd is released at {t_rel * 1e9:g} ns, while ref is low
{circuit.steps("pfd_rst", [b.vdd, 0], [0, t_rel])}
xbias pd i_cp i_amp i_vco vcal vdd 0 bias
xpfd ref fb pfd_rst up upb dn dnb upl dnl vdd 0 pfd
xcp up upb dn dnb cp_en isel0 isel1 i_cp i_amp vctrl vdd 0 cp
xlpf vctrl vcal cal 0 lpf
* the oscillator's starving-bias input: vco_vi loads vctrl as it does in saved_band
xvi pd vctrl i_vco vtp vtn vdd 0 vco_vi
* behavioural oscillator and divider FITTED at this corner: f(vctrl) of code {fit['code']} (run fit),
* excess phase th in fb cycles integrates (f - N f_ref)/N; fb rises {tdiv * 1e12:.1f} ps (the divider's delay, run fit)
* after the oscillator phase crosses a multiple of N
bth 0 th i = 1e-12*({circuit.poly(fit["coef"] - np.array([0] * FIT_DEG + [FTARGET]), f"(v(vctrl)-{vcal:.6g})")})/{N}
cth th 0 1p
bfb fb 0 v = {b.vdd / 2:.6g}*(1+tanh({EDGE_K}*sin(2*pi*({FREF:g}*(time-{tdiv + t0:.6g})+v(th)))))
* start: vctrl at its locked value (the op puts the R1-C1 node there too), fb {SETTLE_PHASE * 1e12:g} ps behind ref
.ic v(vctrl)={fit['vlock']:.6f} v(th)={th0:.8g}"""
    ctl = b.control(stop, TMAX_SETTLE, ["v(ref)", "v(fb)", "v(vctrl)", "v(up)", "v(dn)"], f"{name}.dat",
                    tstep=1e-12)
    title = "run (a): transistor bias, pfd, cp, lpf; fitted oscillator and divider"
    try:
        seconds = b.run(name, b.deck(title, body, ctl), stop)
    except BenchError as error:
        # trap stalled at ff inside bias (doc/failures.md, Loop); gear with a charge tolerance of 1e-17 C
        # runs there, at nearly twice the time, so it is the second try (no oscillator is in this run for
        # gear to damp). Any other failure stands.
        if not re.search(r"timestep too small|stopped at", str(error), re.I):
            raise
        b.note(f"run {name} with trap: {error}; run again with gear and chgtol = 1e-17")
        seconds = b.run(name, b.deck(title + ", gear", body + "\n.option method=gear chgtol=1e-17", ctl), stop)
    d = b.data(f"{name}.dat")
    t = d["time"]
    lo, hi = float(d["v(vctrl)"].min()), float(d["v(vctrl)"].max())
    if lo < vcal + FIT_DV[0] or hi > vcal + FIT_DV[-1]:
        raise BenchError(f"run {name}: vctrl went from {lo:.4f} to {hi:.4f} V, outside the fitted span "
                         f"{vcal + FIT_DV[0]:.4f} .. {vcal + FIT_DV[-1]:.4f} V")
    refs = measure.rises(t, d["v(ref)"], b.vdd / 2, 0.5 * TREF, stop)
    fbs = measure.rises(t, d["v(fb)"], b.vdd / 2, 0.5 * TREF, stop)
    err = measure.phase_errors(refs[:periods], fbs, TREF, name)
    if len(err) < LOCK_PERIODS + SPE_PERIODS:
        raise BenchError(f"run {name}: only {len(err)} periods compared")
    s = measure.settling(err, refs, LOCK_WINDOW, LOCK_PERIODS, SPE_PERIODS, SETTLED_DRIFT)
    spe, drift, locked, settle_ns, last = s["spe"], s["drift"], s["locked"], s["settle_ns"], s["last"]
    # the spur: vctrl's ripple at f_ref over the last 10 periods, through the fitted Kv; vctrl is detrended
    # first (the settling tail)
    t1 = refs[periods - SPE_PERIODS] - TREF / 2
    amp = measure.tone(t, d["v(vctrl)"], FREF, t1, SPE_PERIODS)
    spur = measure.spur_dbc(fit["kv"], amp, FREF)
    b.note(f"settle: phase error fb - ref (ps) by period: {' '.join(f'{e * 1e12:.2f}' for e in err)}")
    b.note(f"settle: last {LOCK_PERIODS} periods within {np.max(np.abs(last)) * 1e12:.2f} ps; mean of the last "
           f"{SPE_PERIODS} {spe * 1e12:+.3f} ps, drift from the {SPE_PERIODS} before {drift * 1e12:.3f} ps; "
           f"vctrl from {lo:.4f} to {hi:.4f} V; vctrl ripple at f_ref {amp * 1e6:.2f} uV; {seconds:.1f} s")
    with open(b.dir / "lock.csv", "w") as f:
        f.write(f"# run settle at {b.corner}: fb - ref at each reference edge, and vctrl there\n")
        f.write("t_ns,err_ps,vctrl_v\n")
        for r, e in zip(refs[:periods], err):
            f.write(f"{r * 1e9:.4f},{e * 1e12:.4f},{np.interp(r, t, d['v(vctrl)']):.6f}\n")
    with open(b.dir / "vctrl.csv", "w") as f:
        f.write(f"# run settle at {b.corner}: vctrl every 0.1 ns\nt_ns,vctrl_v\n")
        for tg in np.arange(0, stop, 0.1e-9):
            f.write(f"{tg * 1e9:.2f},{np.interp(tg, t, d['v(vctrl)']):.6f}\n")
    return dict(err=err, spe=spe, locked=locked, spur=spur, settle_ns=settle_ns, drift=drift, amp=amp)


# tran: run (b), the whole saved_band on transistors
def tran(b, code, vlock, offset, periods, name):
    """The whole saved_band on transistors, from vctrl at its locked value, started in lock. The ring starts
    from the op and the divider is released at T_DIV_RELEASE while the pfd is held and ref is quiet. The run
    stops at the first fb edge F0 (`stop when`), sets the reference from it (ref edge k at F0 + k T - offset,
    k >= 1, through the source vt0), releases the pfd 0.8 T before the first ref edge, and resumes until
    F0 + periods T: fb edges F1..F_periods against ref edges 1..periods, and N ring cycles in each of the
    periods F0..F_periods. One run, so that the ring's phase at F0 is the same one the reference follows."""
    half = b.vdd / 2
    f0_max = T_DIV_RELEASE + 1.15 * (N + 3) / FTARGET + 0.2e-9    # the first fb edge comes within N + 3 cycles
    stop_max = f0_max + periods * TREF + 0.3e-9
    body = f"""vdd vdd 0 {{vdd}}
vpd pd 0 0
vcal_sw cal 0 0
vcpen cp_en 0 {b.vdd}
visel0 isel0 0 {circuit.level(b.vdd, ISEL[0])}
visel1 isel1 0 {circuit.level(b.vdd, ISEL[1])}
vcnten cnt_en 0 0
vcntclr cnt_clr 0 0
{circuit.code_sources(b.vdd, code)}
{circuit.steps("div_rst", [b.vdd, 0], [0, T_DIV_RELEASE])}
* the reference's first rising edge t0 is set during the run (vt0, alter); until then t0 = 1 s: ref is 0 and the
* pfd held. ref is gated on 0.3 T before t0 (ref low there), and the pfd released 0.2 T before t0
vt0 t0 0 1
bref ref 0 v = 0.5*(1+tanh((time-v(t0)+{0.3 * TREF:.6g})/{T_RAMP / 2.2:.4g}))*{half:.6g}*(1+tanh({EDGE_K}*sin(2*pi*{FREF:g}*(time-v(t0)))))
bpfdrst pfd_rst 0 v = {b.vdd:.6g}*0.5*(1-tanh((time-v(t0)+{0.2 * TREF:.6g})/{T_RAMP / 2.2:.4g}))
xdut ref pd cal cp_en pfd_rst div_rst cnt_en cnt_clr isel0 isel1 b0 b1 b2 b3 b4 b5 p0 p1 p2 p3
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb up dn upl dnl qa qb qf q0 q1 q2 q3 cnt_clk vctrl vdd 0 saved_band
{circuit.lane_loads()}
* start: vctrl at its locked value (run fit); the op puts the R1-C1 node there too
.ic v(vctrl)={vlock:.6f}"""
    vectors = ["v(ref)", "v(fb)", "v(xdut.tap0)", "v(vctrl)", "i(vdd)"]
    ctl = (f"stop when v(fb) > {half:.6g}\n"
           f"tran {TMAX_RING / 2:.4g} {stop_max:.6g} 0 {TMAX_RING:.4g}\n"
           f"meas tran f0 when v(fb)={half:.6g} rise=1\n"
           f"let t0 = f0 + {TREF - offset:.9g}\n"
           f"let tneed = f0 + {periods * TREF + 0.3e-9:.9g}\n"
           f"echo f0_s = $&f0\necho tneed_s = $&tneed\n"
           f"alter vt0 dc = $&t0\n"
           f"delete all\n"
           f"stop when time > $&tneed\n"
           f"resume\n"
           f"let tend = time[length(time)-1]\n"
           f"echo tend_s = $&tend\n"
           f"set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
           f"wrdata {name}.dat {' '.join(vectors)}")
    seconds = b.run(name, b.deck(f"whole saved_band on transistors, {periods} reference periods", body, ctl), None)
    log = (b.dir / f"{name}.log").read_text(errors="replace")
    f0 = float(re.findall(r"^f0_s = (\S+)", log, re.M)[-1])
    d = b.data(f"{name}.dat")
    t = d["time"]
    stop = t[-1]
    refs = measure.rises(t, d["v(ref)"], half, f0, stop)
    fbs = measure.rises(t, d["v(fb)"], half, T_DIV_RELEASE, stop)
    taps = measure.rises(t, d["v(xdut.tap0)"], half, 0, stop)
    if len(fbs) < periods + 1 or len(refs) < periods:
        raise BenchError(f"run {name}: {len(fbs)} fb and {len(refs)} ref edges, for {periods} periods")
    if abs(fbs[0] - f0) > 0.1e-12:
        raise BenchError(f"run {name}: the first fb edge is at {fbs[0] * 1e9:.4f} ns, the reference was set from "
                         f"{f0 * 1e9:.4f} ns")
    fbs, refs = fbs[:periods + 1], refs[:periods]
    if np.max(np.abs(fbs[1:] - refs)) > TREF / 4:
        raise BenchError(f"run {name}: fb and ref edges are not paired (fb - ref up to "
                         f"{np.max(np.abs(fbs[1:] - refs)) * 1e9:.3f} ns)")
    counts = measure.counts(taps, fbs)
    err = fbs[1:] - refs
    vc = [float(np.interp(r - 0.2e-9, t, d["v(vctrl)"])) for r in refs] + [float(np.interp(stop, t, d["v(vctrl)"]))]
    a, z = fbs[0], fbs[periods]
    power = measure.mean_power(t, d["i(vdd)"], b.vdd, a, z)
    b.note(f"{name}: first fb edge at {f0 * 1e9:.4f} ns; fb - ref (ps): {' '.join(f'{e * 1e12:.2f}' for e in err)}")
    b.note(f"{name}: ring cycles per fb period: {counts}")
    b.note(f"{name}: vctrl before each ref edge and at the end (V): {' '.join(f'{v:.5f}' for v in vc)}")
    b.note(f"{name}: supply power {power * 1e3:.3f} mW over {(z - a) * 1e9:.2f} ns (F0 to F{periods}); "
           f"{seconds:.1f} s for {stop * 1e9:.2f} ns ({seconds / (stop * 1e9):.1f} s a ns)")
    return dict(err=err, counts=counts, vc=vc, power=power, seconds=seconds, s_per_ns=seconds / (stop * 1e9))
