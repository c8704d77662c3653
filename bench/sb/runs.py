# ----------------------------------------------------------------------------
# runs: the loop's settle run (a) and transistor run (b)
# ----------------------------------------------------------------------------
#   settle  run (a): transistor bias, pfd, cp and lpf (with vco_vi loading vctrl) around the FITTED behavioural
#           oscillator and divider, gear at a 5 ps largest step at every corner (TMAX_SETTLE, SETTLE_METHOD: against
#           2.5 ps, doc/convergence.md). The step run: no mismatch, from vctrl at its locked value and fb 100 ps
#           behind ref, 120 periods: the step comparison, settle_ns. The seed runs: pfd and cp mismatched at one
#           seed, from vctrl and the R1-C1 node at the locked value and fb at the seed's mm offset, 30 periods:
#           spe_ps. Each run is judged settled (its last two 10-period means within 0.2 ps) and locked.
#   tran    run (b): the whole saved_band on transistors (ring, divider, ripple idle, bias, pfd, cp, lpf) for ten
#           reference periods, started in lock, fb 15 ps from the settled phase error: ring cycles per period,
#           the sign of the pump's correction, and the supply power at 5 GHz: locked_tran, n_per_period, power_mw.
#   mm      sixteen short pfd and cp runs with mismatch drawn (mm = 1 on pfd and cp), one seed each, vctrl held
#           at the locked value: each seed's zero-charge phase error; the three seeds of the largest |offset| get a seed run each, and the bench
#           reports the largest |settled error| of those (untrimmed, R3-3, R4-5, R5-2).
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import circuit, measure
from .bench import BenchError
from .blocks import FIT_DEG, FIT_DV
from .params import EDGE_K, FREF, FTARGET, ISEL, N, P, T_RAMP, TREF, tmax_loop

SETTLE_PHASE = 100e-12   # step run: fb starts 100 ps behind ref
STEP_PERIODS = 120       # step run: reference periods (480 ns): the step's tail settles within SETTLED_DRIFT at tt
                         # and ss (doc/convergence.md)
SEED_PERIODS = 30        # seed runs: reference periods; they start at their settled error, so they need only the
                         # two compared 10-period means and ten before (a period count, never seconds)
LOCK_WINDOW = 20e-12     # lock: the phase error stays within +-20 ps (architecture.md, Conventions)
LOCK_PERIODS = 32        # over the last 32 periods, as the lock detector counts (all of a shorter run)
SPE_PERIODS = 10         # static phase error: mean over the last 10 locked periods
SETTLED_DRIFT = 0.2e-12  # settled: the last two 10-period means differ by less than 0.2 ps (R5-2)
TRAN_MINUTES = 50         # run (b)'s time-out: 19 min at ss on a loaded machine at 2 ps (bench loop's own is 60)
TRAN_OFFSET = 15e-12     # tran: the first compared fb edge is 15 ps from the settled phase error
TRAN_PERIODS = 10        # tran: ten reference periods
TMAX_SETTLE = 5e-12      # run (a)'s largest step, every run at every corner: against 2.5 ps within 0.2 ps of settled
                         # error and 2% of t50 and t10 at tt and ss (doc/convergence.md); 10 and 20 ps stalled
                         # ngspice (doc/failures.md, Loop)
SETTLE_METHOD = ".options method=gear chgtol=1e-17"
SETTLE_METHOD_WHY = ("gear with a charge tolerance of 1e-17 C at every corner: trap at 5 ps had not converged "
                     "(R5-3) and stalled at ff inside bias; no oscillator is in this run for gear to damp")

# mismatch: pfd and cp only (R3-3)
MM_SEEDS = tuple(range(1, 17))   # sixteen fixed seeds
MM_JOBS = 2              # seed runs side by side (beside the step run and run (b): three ngspice processes at most)
MM_STEP = 20e-12         # the second compared pair: fb 20 ps after ref, for the pair's gain
MM_STOP = 8.1e-9         # ref and fb rise at 1.0 (warm-up), 3.5 (together: q0) and 6.0 ns (fb MM_STEP late: q1)
TMAX_MM = 4e-12          # as bench pfd_cp (4 ps: within 0.03 ps of the offset of a 2 ps run at tt)
RUN_A_SEEDS = 3          # run (a) draws the three seeds of the largest |offset| in the mm deck, one seed run each,
                         # and reports the largest |settled error| of its own (R4-5)

# tran: start from a supply ramp (doc/failures.md, Loop: the cold operating point)
T_SUPPLY = 0.1e-9        # the supply rises through vdd/2 here, 20 ps 10-90%; every held level follows it
T_HOLD = 5.5e-9          # vctrl and the R1-C1 node are held at the locked value (scaled by the supply) until here
G_HOLD = 0.1             # the hold's conductance (S): 67 ps with C1 at ss, so the held nodes follow the ramp
HOLD_C = 1e-12           # run (b): inside bias and cp, the nodes on a capacitor of this or more (the integrators of the
                         # pump's loops, 4 pF, slewed by a few uA: hundreds of ns from 0 V) are also held, at their
                         # values in an operating point of run (a)'s circuit without the oscillator (run pump_op)
HOLD_C_VREG = 0.09e-12   # inside vreg: its filter node vf (2.5 pF behind 3.5 Mohm), the one-shot's node (0.1 pF), the
                         # cascode bias (0.5 pF), the divider's tap and vreg's own 500 pF of decoupling; from 0 V vreg
                         # takes its one-shot, about 250 ns (bench vreg), and with the ring on vreg run (b) at ff
                         # read 10 fb edges for 10 periods (signoff sim loop at ff, 2026-12-22 01:10), the ring slow
                         # while vreg rose. Their values come from the end of run fit, the state f(vctrl) was read in
                         # (blocks.VREG_NODES)
G_HOLD_VREG = 10.0       # the hold on vreg's nodes (S): 61 ps with its 500 pF at ss, as G_HOLD with C1
I_HOLD_VREG = 1.3e-3     # run pump_op's load on vreg: about the ring's and vco_vi's current at 5 GHz (bench osc at
                         # vcal, 1.2-1.6 mA at tt, ss, ff); vreg's own regulation makes the held value's error a few mV
HOLD_CELLS = (("xbias", "bias", HOLD_C), ("xcp", "cp", HOLD_C), ("xvreg", "vreg", HOLD_C_VREG))
T_TRAN_RELEASE = 6.0e-9  # the divider's release: bias, ring and i_cp settled by 5 ns at ff -40 C from the ramp (by hand)


def mm_wrappers():
    """pfd and cp with mm = 1 inside, the rest of the deck at mm = 0: the leaves read mm from the instance
    that holds them. Draws are taken for every device whatever mm is, in deck order, so two decks whose
    mismatched instances follow the same instances draw the same values for the same seed (checked with
    `listing expand`: the seed deck and run (a) at seed 5 gave equal delvtrand on all 237 devices of bias,
    pfd and cp, those of bias 0)."""
    return """.subckt pfd_mm ref fb rst up upb dn dnb upl dnl vdd vss params: mm=1
xin ref fb rst up upb dn dnb upl dnl vdd vss pfd
.ends pfd_mm
.subckt cp_mm up upb dn dnb en isel0 isel1 i_cp i_amp vctrl vdd vss params: mm=1
xin up upb dn dnb en isel0 isel1 i_cp i_amp vctrl vdd vss cp
.ends cp_mm"""


def seeded(text, seed):
    """A deck with `.option seed` above the header's include: the first seed option in a deck wins."""
    title, rest = text.split("\n", 1)
    return f"{title}\n.option seed={seed}\n{rest}"


def edge(node, vdd, rises, width=1.0e-9):
    """A clock of tanh edges (20 ps 10-90%) rising at each time in rises, high for width: no breakpoints."""
    tau = T_RAMP / 2.2
    terms = "+".join(f"(tanh((time-{t:.6g})/{tau:.4g})-tanh((time-{t + width:.6g})/{tau:.4g}))" for t in rises)
    return f"b{node} {node} 0 v = {vdd / 2:.6g}*({terms})"


def mm_deck(b, seed, vctrl):
    """One seed: bias, pfd and cp (bias, then pfd and cp with mismatch, the order of run (a)); ref and fb through
    two inverters each, as from the logic and the divider; vctrl held at `vctrl` (the locked value, run fit)
    through a probe: at vdd/2 the offsets at ss stood 0.46-1.20 ps off the seed runs' and ranked them in reverse
    (doc/failures.md, Loop)."""
    body = f"""{mm_wrappers()}
vdd vdd 0 {{vdd}}
vpd pd 0 0
xbias pd i_cp i_amp i_vco vcal vref vdd 0 bias
xpfd ref fb rst up upb dn dnb upl dnl vdd 0 pfd_mm
xcp up upb dn dnb en isel0 isel1 i_cp i_amp vctrl vdd 0 cp_mm
* vco_vi's diode on i_vco
Nvco i_vco i_vco vdd vdd pmos_lvt nfin=2 l=42n
{circuit.steps("rst", [b.vdd, 0], [0, 0.5e-9])}
{edge("refs", b.vdd, [1.0e-9, 3.5e-9, 6.0e-9])}
{edge("fbs", b.vdd, [1.0e-9, 3.5e-9, 6.0e-9 + MM_STEP])}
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
ven en 0 {{vdd}}
visel0 isel0 0 {circuit.level(b.vdd, ISEL[0])}
visel1 isel1 0 {circuit.level(b.vdd, ISEL[1])}
* vctrl at the lock point
vvc vcs 0 {vctrl:.6f}
vm vctrl vcs 0
* a current is read: gear (trapezoidal integration rings in a current probe, doc/failures.md, Pump)
.options method=gear chgtol=1e-16 abstol=1e-9"""
    ctl = (f"tran 1p {MM_STOP:.6g} 0 {TMAX_MM:.4g}\n"
           f"let tend = time[length(time)-1]\n"
           f"echo tend_s = $&tend\n"
           f"meas tran q0 integ i(vm) from=3.0n to=5.5n\n"
           f"meas tran q1 integ i(vm) from=5.5n to=8.0n\n"
           f"let q0_fc = q0*1e15\nlet q1_fc = q1*1e15\n"
           f"echo q0_fc = $&q0_fc\necho q1_fc = $&q1_fc")
    return seeded(b.deck(f"pfd and cp with mismatch, seed {seed}", body, ctl), seed)


def mm_offset(q0_fc, q1_fc, step=MM_STEP):
    """The phase error (fb after ref positive) at which pfd and cp deliver no net charge, from the charge a
    period with ref and fb together (q0) and with fb `step` late (q1): the pair's gain is (q1 - q0) / step."""
    gain = (q1_fc - q0_fc) / step
    if not gain > 0:
        raise BenchError(f"pfd and cp: the charge does not grow with the phase error (q0 {q0_fc} fC, q1 {q1_fc} fC)")
    return -q0_fc / gain


def read_charge(log, name):
    out = []
    for key in ("q0_fc", "q1_fc"):
        found = re.findall(rf"^{key} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"run {name}: {key} {'missing' if not found else 'printed more than once'}")
        try:
            out.append(float(found[0]))
        except ValueError:
            raise BenchError(f"run {name}: {key} is not a number ({found[0]!r})")
    return out


def worst_seed(offsets):
    """The seed of the largest |offset| (the lower seed on a tie)."""
    if len(offsets) < 2:
        raise BenchError(f"mismatch: {len(offsets)} seeds")
    return max(sorted(offsets), key=lambda k: abs(offsets[k]))


def mm_seeds(b, vctrl, seeds=MM_SEEDS, jobs=MM_JOBS):
    """Sixteen seeds of pfd and cp with mismatch; returns the worst seed and every seed's offset (s)."""
    def one(seed):
        name = f"mm_seed{seed:02d}"
        b.run(name, mm_deck(b, seed, vctrl), MM_STOP)
        q0, q1 = read_charge((b.dir / f"{name}.log").read_text(errors="replace"), name)
        return seed, mm_offset(q0, q1)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        offsets = dict(pool.map(one, seeds))
    worst = worst_seed(offsets)
    b.note(f"mm: zero-charge phase error of pfd and cp by seed (ps): "
           f"{' '.join(f'{k}:{offsets[k] * 1e12:+.2f}' for k in sorted(offsets))}; worst seed {worst}")
    return worst, offsets


# settle: run (a)
def settle(b, fit, seed=None, name="step", phase=SETTLE_PHASE, periods=STEP_PERIODS, tmax=TMAX_SETTLE):
    """One run (a): transistor bias, pfd, cp and lpf around the fitted oscillator and divider, from vctrl and the
    R1-C1 node at the locked value and fb `phase` behind ref (fb late positive), for `periods` reference periods
    at a largest step of `tmax` by SETTLE_METHOD. The step run: no seed, phase SETTLE_PHASE. A seed run: pfd and
    cp mismatched at the seed, phase the mm deck's zero-charge offset of that seed, so that it starts at its
    settled error. Settled: the last two 10-period means within SETTLED_DRIFT; locked: settled and the last
    LOCK_PERIODS (or all, when fewer) within +-LOCK_WINDOW."""
    vcal, tdiv = fit["vcal"], fit["tdiv"]
    stop = (periods + 1) * TREF + 0.5e-9
    th0 = (tdiv - phase) * FREF
    t0 = TREF / 4                  # ref and fb edges at t0 + k T: both low at t = 0
    t_rel = t0 + 0.625 * TREF      # the pfd's release, in the low half of ref's first period
    # mismatch: pfd and cp drawn at the seed (after bias, as in the seed runs); none when seed is None
    pfd, cp = ("pfd_mm", "cp_mm") if seed else ("pfd", "cp")
    wrappers = mm_wrappers() if seed else ""
    body = f"""{wrappers}
vdd vdd 0 {{vdd}}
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
xbias pd i_cp i_amp i_vco vcal vref vdd 0 bias
xvreg pd vref vdd vreg 0 vreg
xpfd ref fb pfd_rst up upb dn dnb upl dnl vdd 0 {pfd}
xcp up upb dn dnb cp_en isel0 isel1 i_cp i_amp vctrl vdd 0 {cp}
xlpf vctrl vcal cal 0 lpf
* the oscillator's starving-bias input: vco_vi loads vctrl as it does in saved_band
xvi pd vctrl i_vco vtp vtn pdb vreg vdd 0 vco_vi
* behavioural oscillator and divider FITTED at this corner: f(vctrl) of code {fit['code']} (run fit),
* excess phase th in fb cycles integrates (f - N f_ref)/N; fb rises {tdiv * 1e12:.1f} ps (the divider's delay, run fit)
* after the oscillator phase crosses a multiple of N
bth 0 th i = 1e-12*({circuit.poly(fit["coef"] - np.array([0] * FIT_DEG + [FTARGET]), f"(v(vctrl)-{vcal:.6g})")})/{N}
cth th 0 1p
bfb fb 0 v = {b.vdd / 2:.6g}*(1+tanh({EDGE_K}*sin(2*pi*({FREF:g}*(time-{tdiv + t0:.6g})+v(th)))))
* start: vctrl and the R1-C1 node at the locked value, fb {phase * 1e12:.3f} ps behind ref
.ic v(vctrl)={fit['vlock']:.6f} v(xlpf.n1)={fit['vlock']:.6f} v(th)={th0:.8g}
* integration: {SETTLE_METHOD_WHY}
{SETTLE_METHOD}"""
    ctl = b.control(stop, tmax, ["v(ref)", "v(fb)", "v(vctrl)", "v(up)", "v(dn)"], f"{name}.dat", tstep=1e-12)
    title = (f"run (a): transistor bias, pfd, cp, lpf; fitted oscillator and divider; {periods} periods at "
             f"{tmax * 1e12:g} ps, gear")
    if seed:
        title += f"; pfd and cp mismatch at seed {seed}"
    text = b.deck(title, body, ctl)
    seconds = b.run(name, seeded(text, seed) if seed else text, stop)
    d = b.data(f"{name}.dat")
    t = d["time"]
    lo, hi = float(d["v(vctrl)"].min()), float(d["v(vctrl)"].max())
    if lo < vcal + FIT_DV[0] or hi > vcal + FIT_DV[-1]:
        raise BenchError(f"run {name}: vctrl went from {lo:.4f} to {hi:.4f} V, outside the fitted span "
                         f"{vcal + FIT_DV[0]:.4f} .. {vcal + FIT_DV[-1]:.4f} V")
    refs = measure.rises(t, d["v(ref)"], b.vdd / 2, 0.5 * TREF, stop)
    fbs = measure.rises(t, d["v(fb)"], b.vdd / 2, 0.5 * TREF, stop)
    err = measure.phase_errors(refs[:periods], fbs, TREF, name)
    if len(err) < periods or len(err) < 2 * SPE_PERIODS:
        raise BenchError(f"run {name}: only {len(err)} periods compared of {periods}")
    s = measure.settling(err, refs, LOCK_WINDOW, min(LOCK_PERIODS, len(err)), SPE_PERIODS, SETTLED_DRIFT)
    spe, drift, locked, settle_ns, last = s["spe"], s["drift"], s["locked"], s["settle_ns"], s["last"]
    # the spur: vctrl's ripple at f_ref over the last 10 periods, through the fitted Kv; vctrl is detrended
    # first (the settling tail)
    t1 = refs[periods - SPE_PERIODS] - TREF / 2
    amp = measure.tone(t, d["v(vctrl)"], FREF, t1, SPE_PERIODS)
    spur = measure.spur_dbc(fit["kv"], amp, FREF)
    cpu = b.cpu.get(name, float("nan"))
    b.note(f"{name}: phase error fb - ref (ps) by period: {' '.join(f'{e * 1e12:.2f}' for e in err)}")
    b.note(f"{name}: last {len(last)} periods within {np.max(np.abs(last)) * 1e12:.2f} ps; mean of the last "
           f"{SPE_PERIODS} {spe * 1e12:+.3f} ps, drift from the {SPE_PERIODS} before {drift * 1e12:.3f} ps "
           f"({'settled' if drift < SETTLED_DRIFT else 'NOT settled'}: under {SETTLED_DRIFT * 1e12:g} ps); least "
           f"{np.min(err) * 1e12:+.2f} ps; vctrl from {lo:.4f} to {hi:.4f} V; vctrl ripple at f_ref {amp * 1e6:.2f} uV; "
           f"{seconds:.1f} s wall, {cpu:.1f} s CPU")
    mm = f", pfd and cp mismatch at seed {seed}" if seed else ", no mismatch"
    lock_csv = (f"# run {name} at {b.corner}: fb - ref at each reference edge, and vctrl there{mm}\n"
                "t_ns,err_ps,vctrl_v\n"
                + "".join(f"{r * 1e9:.4f},{e * 1e12:.4f},{np.interp(r, t, d['v(vctrl)']):.6f}\n"
                          for r, e in zip(refs[:periods], err)))
    vctrl_csv = (f"# run {name} at {b.corner}: vctrl every 0.1 ns\nt_ns,vctrl_v\n"
                 + "".join(f"{tg * 1e9:.2f},{np.interp(tg, t, d['v(vctrl)']):.6f}\n" for tg in np.arange(0, stop, 0.1e-9)))
    return dict(err=err, spe=spe, locked=locked, spur=spur, settle_ns=settle_ns, drift=drift, amp=amp,
                undershoot=float(np.min(err)), seconds=seconds, cpu=cpu, seed=seed, periods=periods, tmax=tmax,
                lock_csv=lock_csv, vctrl_csv=vctrl_csv)


def write_lock(b, a):
    """lock.csv and vctrl.csv in $SIGNOFF_DIR from the settling run whose figures the bench reports (for
    bench/plot_lock.py)."""
    (b.dir / "lock.csv").write_text(a["lock_csv"])
    (b.dir / "vctrl.csv").write_text(a["vctrl_csv"])


def top_seeds(offsets, count=RUN_A_SEEDS):
    """The `count` seeds of the largest |offset| in the mm runs, largest first (the lower seed on a tie)."""
    if len(offsets) < count:
        raise BenchError(f"mismatch: {len(offsets)} seeds, fewer than {count}")
    return sorted(sorted(offsets), key=lambda k: -abs(offsets[k]))[:count]


def worst_settle(spe):
    """The seed whose settling run has the largest |static phase error| (the lower seed on a tie)."""
    if not spe:
        raise BenchError("settle: no run")
    return max(sorted(spe), key=lambda k: abs(spe[k]))


# tran: run (b), the whole saved_band on transistors
def slow_nodes(root, cells=HOLD_CELLS):
    """The nets inside the cells on a capacitor {VALUE*cscale} of at least the cell's cmin, as named from the
    circuit that holds the cells (a port by its own name, as the instance lines name their nets; an inner node by
    instance.node), each once."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    out = []
    for inst, cell, cmin in cells:
        text = (root / "spice" / f"{cell}.sp").read_text()
        ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M).group(1).split()
        for line in text.splitlines():
            m = re.match(r"^C\S+\s+(\S+)\s+(\S+)\s+\{([0-9.]+)([fpn])\*cscale\}", line)
            if m and float(m.group(3)) * scale[m.group(4)] >= cmin:
                out += [n if n in ports else f"{inst}.{n}" for n in m.group(1, 2) if n not in ("vss", "vdd", "0")]
    return list(dict.fromkeys(out))


def hold_g(node):
    """The hold's conductance on a held node: vreg's (its port vreg and its inner nodes) G_HOLD_VREG, others G_HOLD."""
    return G_HOLD_VREG if node == "vreg" or node.startswith("xvreg.") else G_HOLD


def pump_op(b, vlock):
    """The operating point of run (a)'s circuit without the oscillator (bias, pfd held, cp, lpf, vco_vi; no
    mismatch), vctrl forced to the locked value: the slow nodes' values for run (b)'s hold. {} if it fails."""
    from .bench import ROOT
    nodes = slow_nodes(ROOT)
    body = f"""vdd vdd 0 {{vdd}}
vpd pd 0 0
vcal_sw cal 0 0
vcpen cp_en 0 {b.vdd}
visel0 isel0 0 {circuit.level(b.vdd, ISEL[0])}
visel1 isel1 0 {circuit.level(b.vdd, ISEL[1])}
vrst pfd_rst 0 {b.vdd}
vref ref 0 0
vfb fb 0 0
xbias pd i_cp i_amp i_vco vcal vref vdd 0 bias
xvreg pd vref vdd vreg 0 vreg
xpfd ref fb pfd_rst up upb dn dnb upl dnl vdd 0 pfd
xcp up upb dn dnb cp_en isel0 isel1 i_cp i_amp vctrl vdd 0 cp
xlpf vctrl vcal cal 0 lpf
xvi pd vctrl i_vco vtp vtn pdb vreg vdd 0 vco_vi
* the ring's load on vreg
iring vreg 0 {I_HOLD_VREG:g}
vvc vctrl 0 {vlock:.6f}"""
    ctl = "op\nlet tend = 0\necho tend_s = 0\n" + "\n".join(
        f"let h{k} = v({n})\necho hold {n} = $&h{k}" for k, n in enumerate(nodes)) + "\necho analyses_done = 1"
    try:
        b.run("pump_op", b.deck("operating point of bias, pfd, cp, lpf, vco_vi at the locked vctrl", body, ctl), 0.0)
    except BenchError as error:
        b.note(f"pump_op: {error}; run (b) holds only vctrl and the R1-C1 node")
        return {}
    log = (b.dir / "pump_op.log").read_text(errors="replace")
    holds = {n: float(v) for n, v in re.findall(r"^hold (\S+) = (\S+)\s*$", log, re.M)}
    if len(holds) != len(nodes):
        raise BenchError(f"run pump_op: {len(holds)} of {len(nodes)} held nodes printed")
    b.note(f"pump_op: held in run (b): {', '.join(f'{k} {v:.4f} V' for k, v in holds.items())}")
    return holds


def tran_held(b, code, vlock, offset, periods, name, vreg_state=None):
    """Run (b) with the slow nodes of bias, cp and vreg held through its lead (pump_op, then tran); vreg's at
    vreg_state (run fit's end) where given."""
    holds = pump_op(b, vlock)
    if vreg_state:
        holds.update(vreg_state)
        b.note(f"tran: vreg's nodes held at run fit's end: {', '.join(f'{k} {v:.4f} V' for k, v in vreg_state.items())}")
    return tran(b, code, vlock, offset, periods, name, holds=holds)


def held(node, vdd, bit):
    """A held control level that follows the supply (0 or v(vdd)), so that every level is 0 V at t = 0."""
    return f"b{node} {node} 0 v = v(vdd)*{1 if bit else 0}"


def tran(b, code, vlock, offset, periods, name, holds=None):
    """The whole saved_band on transistors, from vctrl at its locked value, started in lock.
    Start: no operating point. With the models cold (FF at -40 C; SS below about -25 C) Newton diverges from
    ngspice's zero first guess (node voltages of 1e6 V at the second iteration, then inf, then NaN at every
    node) and gmin and source stepping do not recover it (doc/failures.md, Loop: the cold operating point);
    at 0 V supply the operating point still needs source stepping. So the run starts from every node at 0 V
    (uic), where every source is at t = 0: the supply rises at T_SUPPLY (20 ps) with every held level
    following it, and vctrl and the R1-C1 node are held at the locked value scaled by the supply until
    T_HOLD. The bias starts from the ramp through its start-up leg, the ring from the rising supply, and the
    divider is released at T_TRAN_RELEASE while the pfd is held and ref is quiet. The run stops at the first
    fb edge F0 (`stop when`), sets the reference from it (ref edge k at F0 + k T - offset, k >= 1, through the
    source vt0), releases the pfd 0.8 T before the first ref edge, and resumes until F0 + periods T: fb edges
    F1..F_periods against ref edges 1..periods, and N ring cycles in each of the periods F0..F_periods. One
    run, so that the ring's phase at F0 is the same one the reference follows."""
    half = b.vdd / 2
    f0_max = T_TRAN_RELEASE + 1.15 * (N + 3) / FTARGET + 0.2e-9    # the first fb edge comes within N + 3 cycles
    stop_max = f0_max + periods * TREF + 0.3e-9
    tau = T_RAMP / 2.2
    bits = [(f"b{i}", (code >> i) & 1) for i in range(6)] + [(f"p{i}", (P >> i) & 1) for i in range(4)]
    body = f"""* supply: 0 V at t = 0, through vdd/2 at {T_SUPPLY * 1e9:g} ns; vdd is the probe of its current
bvdds vdds 0 v = {b.vdd:.6g}*0.5*(1+tanh((time-{T_SUPPLY:.6g})/{tau:.4g}))*min(time*1e12,1)
vdd vdd vdds 0
vpd pd 0 0
vcal_sw cal 0 0
{held("cp_en", b.vdd, 1)}
{held("isel0", b.vdd, ISEL[0])}
{held("isel1", b.vdd, ISEL[1])}
vcnten cnt_en 0 0
vcntclr cnt_clr 0 0
{chr(10).join(held(node, b.vdd, bit) for node, bit in bits)}
bdiv_rst div_rst 0 v = v(vdd)*0.5*(1-tanh((time-{T_TRAN_RELEASE:.6g})/{tau:.4g}))
* the reference's first rising edge t0 is set during the run (vt0, alter); until then t0 = 1 s: ref is 0 and the
* pfd held. ref is gated on 0.3 T before t0 (ref low there), and the pfd released 0.2 T before t0
vt0 t0 0 1
.ic v(t0)=1
bref ref 0 v = 0.5*(1+tanh((time-v(t0)+{0.3 * TREF:.6g})/{tau:.4g}))*{half:.6g}*(1+tanh({EDGE_K}*sin(2*pi*{FREF:g}*(time-v(t0)))))
bpfdrst pfd_rst 0 v = v(vdd)*0.5*(1-tanh((time-v(t0)+{0.2 * TREF:.6g})/{tau:.4g}))
xdut ref pd cal cp_en pfd_rst div_rst cnt_en cnt_clr isel0 isel1 b0 b1 b2 b3 b4 b5 p0 p1 p2 p3
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb up dn upl dnl qa qb qf q0 q1 q2 q3 cnt_clk vctrl vdd 0 saved_band
{circuit.lane_loads()}
* fb seen from 0.5 ns after the release on: the divider holds fb high in reset and drops it at the first tap0
* edge after the release, so the first rising edge of fbw is the divider's first (N cycles after the release)
bfbw fbw 0 v = v(fb)*0.5*(1+tanh((time-{T_TRAN_RELEASE + 0.5e-9:.6g})/{tau:.4g}))
* start: vctrl and the R1-C1 node held at the locked value (run fit) times v(vdd)/vdd until {T_HOLD * 1e9:g} ns, so that
* they are 0 V at t = 0 with the rest (the run starts from all nodes at 0 V, uic, with no operating point)
bhold1 0 vctrl i = {G_HOLD:g}*0.5*(1-tanh((time-{T_HOLD:.6g})/{tau:.4g}))*(v(vdd)*{vlock / b.vdd:.6f}-v(vctrl))
bhold2 0 xdut.xlpf.n1 i = {G_HOLD:g}*0.5*(1-tanh((time-{T_HOLD:.6g})/{tau:.4g}))*(v(vdd)*{vlock / b.vdd:.6f}-v(xdut.xlpf.n1))
* the slow nodes of bias, cp and vreg (run pump_op), held alike
{chr(10).join(f"bhold{k + 3} 0 xdut.{n} i = {hold_g(n):g}*0.5*(1-tanh((time-{T_HOLD:.6g})/{tau:.4g}))*(v(vdd)*{v / b.vdd:.6f}-v(xdut.{n}))"
              for k, (n, v) in enumerate(sorted((holds or {}).items())))}"""
    vectors = ["v(ref)", "v(fb)", "v(xdut.tap0)", "v(vctrl)", "i(vdd)", "v(up)", "v(dn)", "v(xdut.xlpf.n1)"]
    ctl = (f"stop when v(fbw) > {half:.6g}\n"
           f"tran {tmax_loop(b.vdd) / 2:.4g} {stop_max:.6g} 0 {tmax_loop(b.vdd):.4g} uic\n"
           f"meas tran f0 when v(fbw)={half:.6g} rise=1\n"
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
    seconds = b.run(name, b.deck(f"whole saved_band on transistors, {periods} reference periods", body, ctl), None,
                    minutes=TRAN_MINUTES)
    log = (b.dir / f"{name}.log").read_text(errors="replace")
    f0 = float(re.findall(r"^f0_s = (\S+)", log, re.M)[-1])
    d = b.data(f"{name}.dat")
    stop = d["time"][-1]
    m = tran_edges(d, b.vdd, f0, periods, name)
    err, counts, vc, power, a, z = m["err"], m["counts"], m["vc"], m["power"], m["fbs"][0], m["fbs"][periods]
    b.note(f"{name}: first fb edge at {f0 * 1e9:.4f} ns; fb - ref (ps): {' '.join(f'{e * 1e12:.2f}' for e in err)}")
    b.note(f"{name}: ring cycles per fb period: {counts}")
    b.note(f"{name}: vctrl before each ref edge and at the end (V): {' '.join(f'{v:.5f}' for v in vc)}")
    b.note(f"{name}: supply power {power * 1e3:.3f} mW over {(z - a) * 1e9:.2f} ns (F0 to F{periods}); "
           f"{seconds:.1f} s for {stop * 1e9:.2f} ns ({seconds / (stop * 1e9):.1f} s a ns)")
    return dict(err=err, counts=counts, vc=vc, power=power, seconds=seconds, s_per_ns=seconds / (stop * 1e9))


def tran_edges(d, vdd, f0, periods, name="tran"):
    """Run (b)'s figures from its data (wrdata columns time, v(ref), v(fb), v(xdut.tap0), v(vctrl), i(vdd)):
    fb edges F0..F_periods from T_TRAN_RELEASE on (F0 must be the edge at f0, the one the reference was set
    from), ref edges 1..periods after f0, paired fb edge k with ref edge k within T/4; fb - ref by period, ring
    cycles (tap0 rises) in each fb period, vctrl 0.2 ns before each ref edge and at the end, and the supply
    power from F0 to F_periods."""
    half = vdd / 2
    t = d["time"]
    stop = t[-1]
    refs = measure.rises(t, d["v(ref)"], half, f0, stop)
    fbs = measure.rises(t, d["v(fb)"], half, T_TRAN_RELEASE, stop)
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
    power = measure.mean_power(t, d["i(vdd)"], vdd, fbs[0], fbs[periods])
    return dict(refs=refs, fbs=fbs, err=err, counts=counts, vc=vc, power=power)


# step_err_pct, t50 and t10: run (a) against the loop model from the same initial deviation
def read_model_step(text, periods=None):
    """`sbmodel P.json step ...` output: `period t_ref_ns fb_minus_ref_ps` a line, header lines start with #.
    Returns fb - ref (s) by period, in order, from period 0; a garbled, missing or out-of-order line, a first
    period other than 0, or (periods given) another number of periods raises BenchError."""
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise BenchError(f"sbmodel step: not three numbers: {line!r}")
        try:
            k, _, e = int(parts[0]), float(parts[1]), float(parts[2])
        except ValueError:
            raise BenchError(f"sbmodel step: not numbers: {line!r}")
        if not np.isfinite(e) or k != len(rows):
            raise BenchError(f"sbmodel step: period {k} out of order or error not finite: {line!r}")
        rows.append(e * 1e-12)
    if len(rows) < SPE_PERIODS + 2 or (periods is not None and len(rows) != periods):
        raise BenchError(f"sbmodel step: {len(rows)} periods{f', not {periods}' if periods else ''}")
    return np.array(rows)


def step_response(err, settled=SPE_PERIODS, least=0.5 * SETTLE_PHASE):
    """A response to a phase step as a fraction of its own initial deviation: (e - e_s) / (e_0 - e_s), e_s its
    settled value (the mean of its last `settled` periods: run (a) carries the untrimmed mismatch offset, the
    model none; the static error has its own row). Returns (fraction by period, e_s, e_0 - e_s)."""
    e = np.asarray(err, dtype=float)
    if len(e) < settled + 2:
        raise BenchError(f"step comparison: {len(e)} periods")
    settled_value = float(np.mean(e[-settled:]))
    dev = float(e[0] - settled_value)
    if not abs(dev) >= least:
        raise BenchError(f"step comparison: initial deviation {dev * 1e12:.2f} ps from the settled "
                         f"{settled_value * 1e12:.2f} ps, under {least * 1e12:g} ps")
    return (e - settled_value) / dev, settled_value, dev


def same_step(err_tran, err_model, settled=SPE_PERIODS, within=0.1):
    """Both responses as fractions of their own initial deviations, over the periods they share; their initial
    deviations must agree in sign and within 10% (the model starts from run (a)'s), or they answer other steps."""
    n = min(len(err_tran), len(err_model))
    if n < settled + 2:
        raise BenchError(f"step comparison: {n} periods in common")
    a, _, dev_a = step_response(err_tran[:n], settled)
    m, _, dev_m = step_response(err_model[:n], settled)
    if not abs(dev_m - dev_a) <= within * abs(dev_a):
        raise BenchError(f"step comparison: initial deviations {dev_a * 1e12:.2f} ps (transistors) and "
                         f"{dev_m * 1e12:.2f} ps (model) are not the same step")
    return a, m


def step_err_pct(err_tran, err_model, settled=SPE_PERIODS):
    """The largest difference between two responses to a phase step, each as a fraction of its own initial
    deviation about its own settled value, period by period over the shorter run, in %: a pure offset reads 0."""
    a, m = same_step(err_tran, err_model, settled)
    return float(np.max(np.abs(a - m)) * 100)


def fall_time(fraction, level, period=TREF):
    """The time (s from the first compared edge) at which a step's response, as a fraction of its initial
    deviation, first falls to `level`, by linear interpolation between reference edges."""
    y = np.asarray(fraction, dtype=float)
    below = np.nonzero(y <= level)[0]
    if not len(below) or below[0] == 0:
        raise BenchError(f"step comparison: the response never falls to {level:g} of its initial deviation"
                         if not len(below) else f"step comparison: the response starts at or below {level:g}")
    k = int(below[0])
    return period * (k - 1 + (y[k - 1] - level) / (y[k - 1] - y[k]))


def fall_times(err_tran, err_model, levels=(0.5, 0.1), settled=SPE_PERIODS):
    """t50 and t10 of both responses (s) and their difference in % of the shorter (time_err_pct):
    {level: (t_tran, t_model, err_pct)}."""
    a, m = same_step(err_tran, err_model, settled)
    out = {}
    for level in levels:
        ta, tm = fall_time(a, level), fall_time(m, level)
        out[level] = (ta, tm, time_err_pct(ta, tm))
    return out


def time_err_pct(t_tran, t_model):
    """Two times' difference in % of the shorter of the two, so that a loop s times slower reads as one s times
    faster: (s - 1) x 100 either way (R5-1)."""
    return abs(t_model - t_tran) / min(t_model, t_tran) * 100


def model_step(b, params, code, vctrl, program, phase=SETTLE_PHASE, periods=STEP_PERIODS):
    """The loop model's response to the step run's step: `sbmodel PARAMS step` at N, the chosen code and vctrl at
    its locked value, fb `phase` behind ref (the step run's own initial deviation from its settled value). Returns
    fb - ref (s) by period, also written to model_step.csv, and the model's open-loop crossing (Hz) at that lock
    point, as bench model's bw rows compute it (sbmodel: lock_point_at, open_loop)."""
    cmd = [str(program), str(params), "step", "--n", str(N), "--code", str(code), "--vctrl", f"{vctrl:.6f}",
           "--phase-ps", f"{phase * 1e12:.4f}", "--periods", str(periods)]
    try:
        done = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"sbmodel step: {error}")
    (b.dir / "model_step.log").write_text(done.stderr)
    if done.returncode != 0:
        raise BenchError(f"sbmodel step: exit {done.returncode}; see {b.dir / 'model_step.log'}")
    err = read_model_step(done.stdout, periods)
    fc = read_model_crossing(done.stdout)
    with open(b.dir / "model_step.csv", "w") as f:
        f.write(f"# loop model at {b.corner}: fb - ref at each reference edge after a {phase * 1e12:.2f} ps step\n")
        f.write("period,err_ps\n")
        for k, e in enumerate(err):
            f.write(f"{k},{e * 1e12:.4f}\n")
    b.note(f"model step: {' '.join(cmd)}; open-loop crossing {fc / 1e6:.4f} MHz at this lock point; "
           f"fb - ref (ps): {' '.join(f'{e * 1e12:.2f}' for e in err)}")
    return err, fc


def read_model_crossing(text):
    """The open-loop crossing (Hz) that `sbmodel ... step` prints on its `# crossing: fc_mhz = X ...` line."""
    found = re.findall(r"^# crossing: fc_mhz = (\S+) ", text, re.M)
    if len(found) != 1:
        raise BenchError(f"sbmodel step: crossing line {'missing' if not found else 'printed more than once'}")
    try:
        fc = float(found[0]) * 1e6
    except ValueError:
        raise BenchError(f"sbmodel step: crossing not a number ({found[0]!r})")
    if not (np.isfinite(fc) and fc > 0):
        raise BenchError(f"sbmodel step: crossing {found[0]!r} MHz")
    return fc
