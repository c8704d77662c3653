# ----------------------------------------------------------------------------
# ring: bench ring, phase spacing and duty under mismatch
# ----------------------------------------------------------------------------
# The ring with vco_vi and the real bias block, users' diodes on i_cp and i_amp and four lanes' 2 fF on each
# phase (as bench/duty.sp), at 5.0 GHz:
#   cal      nominal (mm = 0) runs with vctrl = vcal: codes across the bank (1/f fitted in the code), then the
#            predicted code and its neighbours, each with vctrl stepped about vcal at the predicted code; the
#            code of least |f(code, vcal) - 5.0 GHz| is chosen, vctrl solved in its band (a quadratic through
#            three levels), then checked in a run with vctrl held, and a secant step when it misses by more
#            than F_TOL
#   band     nominal codes about the chosen one at vcal: the bank's nominal table near 5.0 GHz
#   seeds    .option seed=K above the header and mm = 1, K = 1..48 (1..16 with doubled wires). A seed is read at
#            5.0 GHz, where the locked loop runs it: a short run at the nominal code and vctrl gives its f there;
#            scaled by that f's ratio to the nominal's, the band table gives the code nearest 5.0 GHz at vcal
#            (as the calibration picks it) and the gain the vctrl of 5.0 GHz in it; the run there drops the
#            start-up and reads CYCLES whole cycles of ck0..ck7 at vdd/2, and a secant step on vctrl follows while
#            the seed misses 5.0 GHz by more than F_TOL
#   step     every run at a largest step of TMAX_SLOW below RING_VDD of supply (tt, ss), TMAX_FAST above (ff)
#   figures  per seed: the largest |spacing - T/8| of the eight adjacent rising-edge spacings, the lowest and
#            the highest duty; over the seeds: mean + 3 sigma, mean - 3 sigma, mean + 3 sigma
import re
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import circuit
from .bench import ROOT, BenchError, read_data
from .blocks import OP_FAILED
from .measure import falls, frequency_short, rises
from .params import FTARGET, RING_VDD, T_RAMP

SEEDS = list(range(1, 49))  # the mismatch run's fixed seeds: 48 leave about 0.2 points of sampling error on mean + 3
                            # sigma of the highest duty (16 about 0.35)
SEEDS_WIRE2X = list(range(1, 17))  # with doubled wires, where the rows hold with more margin
BAND_SPAN = 10              # band: codes each side of the chosen one, 1.5-3 % a code: seeds ran 0.87 to 1.13 times
                            # the nominal's f at ff (6 codes each side missed them; signoff sim ring, 2026-12-22)
T_NOM = (0.4e-9, 3)         # a seed's run at the nominal code and vctrl: its f over 3 cycles after 0.4 ns, for the
                            # ratio only (the secant on vctrl takes up its error)
SEED_STEPS = 3              # runs at the seed's code before a seed that misses 5.0 GHz fails
CYCLES = 8                  # whole cycles read per seed
T_DROP = 1.0e-9             # start-up dropped. Kicked, a seed's ring runs from its first cycle, but its period and
                            # duties drift for about 3 ns (ss, doubled wires: +0.18 % and -0.13 points over 20
                            # cycles); 8 cycles from 1.0 ns give every seed's spacing errors and duties within 0.008 ps
                            # and 0.004 % of the 20 cycles from 0.3 ns that the bench read before (2 ps steps,
                            # ring@ss wirex 2, 2026-12-21), and take 3.2 ns of run, not 4.9
TMAX_SLOW = 3e-12           # largest step below RING_VDD (tt, ss): 67 a cycle at 5 GHz, as benches osc and loop;
                            # against 2 ps every seed's spacing errors and duties within 0.012 ps and 0.008 % at ss
                            # with doubled wires, 0.040 ps and 0.012 % at tt, the rows within 0.003 ps and 0.006
                            # points (ring@ss wirex 2, ring@tt, 2026-12-21 06:45-08:03); each seed at 5.0 GHz, half
                            # of it (1.5 ps) moves the rows at tt 0.004 ps and 0.031 points, 0.002 ps and 0.028 with
                            # doubled wires (ring@tt on a copy with 1.5 ps, 2026-12-23 12:21)
TMAX_FAST = 2e-12           # at or above RING_VDD (ff), where 3 ps stopped the oscillator decks and bench loop's ring
                            # (doc/failures.md, CI budget); 2 ps against 1 ps at ss: every seed within 0.007 ps and
                            # 0.006 % (2026-12-20)
SPARE = 2.8                 # cycles run past the CYCLES: the first rise after the drop, ck7's last fall, and a
                            # seed's f up to 6% below the nominal (the seeds: -1.7 .. +2.0% at tt, ss, ff)
SETTLED = 0.004             # a seed's cycle periods must agree within 0.4%: the ring started and settled (0.05% a
                            # cycle over the 8, as 1% was over 20; the seeds drift 0.05% over them at ss)
CAL_COARSE = [0, 16, 32]    # cal: codes across the bank, up to the ff band of 5.0 GHz (near 40); f(24) 2.8 GHz at ss
T_COARSE = (1.0e-9, 0.75e-9)  # cal: level and window of the coarse codes: 1.5 periods at 2 GHz
T_FINE = (0.7e-9, 0.4e-9)   # cal: level and window near 5.0 GHz (the ring settles within 0.3 ns of a step)
T_FIRST = 0.2e-9            # cal: the first level's extra time, for the kicked start
CAL_DV = [-0.08, 0.08]      # cal: vctrl levels about vcal at the predicted code (V), vcal itself the code's level:
                            # half a band (125 MHz at ss) over Kv (1.15 GHz/V at ss) is 110 mV
F_TOL = 2e-3 * FTARGET      # check and seeds: the held vctrl gives 5.0 GHz within 10 MHz, else a secant step
WINDOW_MARGIN = 0.20        # a seed's vctrl inside the control window [0.20, vdd - 0.20] V, where the loop holds it
CHECK = (1.1e-9, 0.6e-9)    # check run: length and window
LANE = "{4*2f*cscale}"      # four lanes' 2 fF clock inputs on each phase, with the corner's C spread

PHASES = [f"v(ck{k})" for k in range(8)]
PARENTS = ["ring"]          # the one parent these decks instantiate; the leaves come from the netlist


# ---- decks ----
def circuit_text(vdd, vctrl_lines, code_lines):
    """bias (with the users' diodes), vco_vi at vctrl, the ring at the code lines, the lanes' loads."""
    lanes = "\n".join(f"Cl{k} ck{k} 0 {LANE}" for k in range(8))
    return f"""vdd vdd 0 {vdd:.6g}
{kick(vdd)}
xb 0 i_cp i_amp i_vco vcal vref vdd 0 bias
xvreg 0 vref vdd vreg 0 vreg
* the users' diodes: cp holds i_cp with 8 fins and i_amp with 4 (l = 42n), as bench duty
Nuc i_cp i_cp vdd vdd pmos_lvt nfin=8 l=42n
Nua i_amp i_amp vdd vdd pmos_lvt nfin=4 l=42n
{vctrl_lines}
xvi 0 vctrl i_vco vtp vtn pdb vreg vdd 0 vco_vi
xr vtp vtn pdb b0 b1 b2 b3 b4 b5 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap2 tap4 tap6 vreg vdd 0 ring
{lanes}
{code_lines}"""


def kick(vdd):
    """The start: stage 3's outputs r0 and r4 held at 0 and 0.75 vdd in the operating point, released at t = 0.
    From its DC point alone the ring with mismatch took 1.8 ns to start (seed 1 at tt); kicked, it runs at once.
    The ring runs from vreg (0.56-0.61 V): r4 held at vdd, above its own supply, left the operating point at ff
    with doubled wires unsolved ('trouble with node xb.pdb'); 0.75 vdd (0.50-0.55 V) lies inside vreg everywhere."""
    hi = f"{0.75 * vdd:.6g}"
    return (f".ic v(xr.r0)=0 v(xr.r4)={hi}\n"
            f"* bias's pd inverter's output at its value (pd = 0): seed 16 at ff with doubled wires left the operating\n"
            f"* point unsolved at xb.pdb (gmin and source stepping failed; by hand, 2026-12-21 21:35); this guess solves it\n"
            f"* bias's core (vn, vp: 0.40 and 0.58 vdd in the operating points at tt, ss and ff), vreg's buffer output and\n"
            f"* filter node near vref (0.30 V): with bias's core at l = 336n, seeds 2 and 14 at ff came out NaN at every\n"
            f"* node (the kit's trouble at -40 C, tool notes; by hand, 2026-12-22); these guesses solve them. Nodesets on\n"
            f"* the other ring nodes solved them too, but stopped seed 5 at tt with doubled wires at 0.13 ns ('timestep\n"
            f"* too small', CI run of 2026-12-22 01:52)\n"
            f".nodeset v(xb.pdb)={vdd:.6g} v(xvreg.bo)=0.3 v(xvreg.vf)=0.3\n"
            f".nodeset v(xb.vn)={0.40 * vdd:.6g} v(xb.vp)={0.58 * vdd:.6g}")


# the later starts when a deck's operating point fails: vreg and vco_vi's pdb (which follows it) near their levels
# (0.57-0.59 V at tt, ss and ff). Seed 15 at ff failed with the first start ('timestep too small' at xb.pdb, CI run
# of 2026-12-22 04:01) and ran with the first of these or with any of four other near guesses, by hand (05:25); seed
# 6 at ff with doubled wires at its 5.0 GHz code failed with the first and with 0.585 V and ran with 0.59 and 0.60 V,
# by hand (2026-12-22 23:59): the kit's operating point at -40 C turns on small changes of the first guess (tool
# notes)
RETRY_NODESETS = (".nodeset v(vreg)=0.57 v(pdb)=0.57", ".nodeset v(vreg)=0.60 v(pdb)=0.60")


def run_retry(b, name, text, stop, minutes=40):
    """One deck; when its operating point fails, again with each of RETRY_NODESETS added in turn, as NAME_b,
    NAME_c (each deck and log apart; they write the same data file, which a run stopped at its operating point
    left unwritten or short). Any other failure stands, and so does the last start's."""
    starts = [(name, text)] + [(f"{name}_{chr(ord('b') + k)}", text.replace("\n.control\n", f"\n{nodeset}\n.control\n", 1))
                               for k, nodeset in enumerate(RETRY_NODESETS)]
    for k, (run_name, deck_text) in enumerate(starts):
        try:
            return b.run(run_name, deck_text, stop, minutes=minutes)
        except BenchError as error:
            if not OP_FAILED.search(str(error)) or k == len(starts) - 1:
                raise
            b.note(f"run {run_name}: {error}; run again as {starts[k + 1][0]} with {RETRY_NODESETS[k]}")


def held_code(vdd, code):
    return "\n".join(f"vb{i} b{i} 0 {circuit.level(vdd, (code >> i) & 1)}" for i in range(6))


def deck(b, title, body, control, seed=None, mm=0):
    """A deck: its own seed above the header (the first `.option seed` in a deck wins, and the header carries
    seed 1), mm after the header, then the netlist, the parents and the body."""
    parents = "\n".join(f'.include "{ROOT / "spice" / (p + ".sp")}"' for p in PARENTS)
    seed_line = f".option seed={seed}\n" if seed is not None else ""
    return (f"* saved-band bench {b.name}, {title}, at {b.corner}\n"
            f"{seed_line}"
            f'.include "{b.header}"\n'
            f".param mm={mm}\n"
            f'.include "{b.netlist}"\n'
            f"{parents}\n"
            f"{body}\n"
            f".control\nset num_threads=1\n{control}\n.endc\n.end\n")


def tmax(vdd):
    """The largest step by the supply: TMAX_SLOW below RING_VDD, TMAX_FAST at or above it."""
    return TMAX_SLOW if vdd < RING_VDD else TMAX_FAST


def control(stop, datafile, vectors, step):
    return (f"save {' '.join(vectors)}\n"
            f"tran 0.1p {stop:.6g} 0 {step:.4g}\n"
            f"let tend = time[length(time)-1]\n"
            f"echo tend_s = $&tend\n"
            f"set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"wrdata {datafile} {' '.join(vectors)}")


def read_phases(path, extra=()):
    """A run's wrdata file: time and ck0..ck7 (and `extra`); a missing, short or garbled file fails."""
    try:
        d = read_data(path)
    except (OSError, ValueError, IndexError) as error:
        raise BenchError(f"{path}: cannot be read ({error})")
    need = ["time"] + PHASES + list(extra)
    missing = [n for n in need if n not in d]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    t = d["time"]
    if len(t) < 3 or np.any(np.diff(t) <= 0) or not all(np.all(np.isfinite(d[n])) for n in need):
        raise BenchError(f"{path}: time does not rise, or a value is not a number")
    return d


# ---- edges to spacing and duty ----
def spacing_duty(r, f, cycles=CYCLES):
    """Spacing and duty of eight phases from their rising (r[k]) and falling (f[k]) edges after the start-up.
    Cycle i runs from ck0's rise r0[i] to r0[i+1]; in it, ckK's rise is its first after r0[i] (ck0's is r0[i]).
    The eight spacings ck0->ck1->...->ck7->ck0 (next cycle) are each averaged over the cycles; T is ck0's mean
    period, err[j] = spacing[j] - T/8 (the eight add up to zero). duty[k]: ckK's high time (its rise to its next
    fall) averaged over the cycles, over T. Returns T, err (8), duty (8), and the periods of ck0."""
    if len(r) != 8 or len(f) != 8:
        raise BenchError(f"{len(r)} rising and {len(f)} falling edge sets, not 8 and 8")
    r = [np.asarray(x, float) for x in r]
    f = [np.asarray(x, float) for x in f]
    r0 = r[0][:cycles + 1]
    if len(r0) < cycles + 1:
        raise BenchError(f"ck0 has {len(r[0])} rising edges after the start-up, fewer than the {cycles + 1} of "
                         f"{cycles} whole cycles")
    periods = np.diff(r0)
    T = (r0[-1] - r0[0]) / cycles
    rk = [r0[:-1]]
    for k in range(1, 8):
        idx = np.searchsorted(r[k], r0[:-1], side="right")
        if np.any(idx >= len(r[k])):
            raise BenchError(f"ck{k} has no rising edge after ck0's rise at {r0[:-1][idx >= len(r[k])][0] * 1e9:.4f} ns")
        rise = r[k][idx]
        if np.any(rise >= r0[1:]):
            raise BenchError(f"ck{k} does not rise within ck0's cycle at {r0[:-1][rise >= r0[1:]][0] * 1e9:.4f} ns")
        rk.append(rise)
    spacing = [np.mean(rk[j + 1] - rk[j]) for j in range(7)] + [np.mean(r0[1:] - rk[7])]
    err = np.array(spacing) - T / 8
    duty = []
    for k in range(8):
        idx = np.searchsorted(f[k], rk[k], side="right")
        if np.any(idx >= len(f[k])):
            raise BenchError(f"ck{k} has no falling edge after its rise at {rk[k][idx >= len(f[k])][0] * 1e9:.4f} ns")
        duty.append(100 * float(np.mean(f[k][idx] - rk[k])) / T)
    return T, err, np.array(duty), periods


def seed_figures(t, waves, level, after, cycles=CYCLES, settled=SETTLED, run="seed"):
    """A seed's run: edges of ck0..ck7 at `level` after `after`; the ring must have settled (its cycle
    periods within `settled` of each other). Returns T, the largest |err| and the lowest and highest duty."""
    r = [rises(t, v, level, after) for v in waves]
    f = [falls(t, v, level, after) for v in waves]
    try:
        T, err, duty, periods = spacing_duty(r, f, cycles)
    except BenchError as error:
        raise BenchError(f"run {run}: {error}")
    if periods.max() > (1 + settled) * periods.min():
        raise BenchError(f"run {run}: ck0's periods range from {periods.min() * 1e12:.2f} to "
                         f"{periods.max() * 1e12:.2f} ps: the ring has not settled")
    return dict(T=T, err=err, duty=duty, spacing_err=float(np.max(np.abs(err))),
                duty_min=float(np.min(duty)), duty_max=float(np.max(duty)))


def three_sigma(values, side):
    """mean + 3 sigma (side +1) or mean - 3 sigma (side -1) of per-seed values; sigma with n - 1."""
    v = np.asarray(values, float)
    if len(v) < 2 or not np.all(np.isfinite(v)):
        raise BenchError(f"{len(v)} per-seed values (finite ones needed, two at least): {list(v)}")
    return float(np.mean(v) + side * 3 * np.std(v, ddof=1))


def summary(per_seed):
    """The rows' figures over the seeds: spacing_err_ps (mean + 3 sigma of each seed's largest |err|),
    duty_min_pct (mean - 3 sigma of each seed's lowest duty), duty_max_pct (mean + 3 sigma of its highest)."""
    return dict(spacing_err_ps=three_sigma([s["spacing_err"] * 1e12 for s in per_seed], +1),
                duty_min_pct=three_sigma([s["duty_min"] for s in per_seed], -1),
                duty_max_pct=three_sigma([s["duty_max"] for s in per_seed], +1))


# ---- cal: the code and vctrl of 5.0 GHz, no mismatch ----
def nearest_code(f, ftarget=FTARGET):
    """The code of least |f - ftarget|, a tie to the higher code, as the calibration's search picks it."""
    return min(f, key=lambda c: (abs(f[c] - ftarget), -c))


def predict_code(f, ftarget=FTARGET):
    """The code whose 1/f, a quadratic through the measured codes (1/f is near linear in the code: the load
    capacitance is), is nearest 1/ftarget, within 1..62."""
    cs = sorted(f)
    inv = np.array([1 / f[c] for c in cs])
    if np.any(np.diff(inv) <= 0):
        raise BenchError(f"cal: f does not fall with the code: {[round(f[c] / 1e9, 4) for c in cs]} GHz")
    coef = np.polyfit(np.array(cs, float), inv, min(2, len(cs) - 1))
    grid = np.arange(1, 63)
    return int(grid[np.argmin(np.abs(np.polyval(coef, grid) - 1 / ftarget))])


def solve_vctrl(points, ftarget=FTARGET):
    """vctrl of ftarget from (vctrl, f) points: a quadratic through three (a line through two), the root
    nearest the middle point's vctrl and within 50 mV of the points. Returns vctrl and the slope there."""
    v = np.array([p[0] for p in points])
    fv = np.array([p[1] for p in points])
    if np.any(np.diff(fv[np.argsort(v)]) <= 0):
        raise BenchError(f"cal: f does not rise with vctrl: {[(round(a, 4), round(b / 1e9, 5)) for a, b in points]}")
    coef = np.polyfit(v, fv, min(2, len(v) - 1))
    roots = [x.real for x in np.roots(coef - np.r_[np.zeros(len(coef) - 1), ftarget])
             if abs(x.imag) < 1e-9 and v.min() - 0.05 <= x.real <= v.max() + 0.05]
    if not roots:
        raise BenchError(f"cal: {ftarget / 1e9:g} GHz is not reached within 50 mV of vctrl "
                         f"{v.min():.3f} .. {v.max():.3f} V (f {fv.min() / 1e9:.4f} .. {fv.max() / 1e9:.4f} GHz)")
    mid = float(np.median(v))
    root = float(min(roots, key=lambda x: abs(x - mid)))
    return root, float(np.polyval(np.polyder(coef), root))


def seed_target(ratio, f_band, v_band, gain, ftarget=FTARGET):
    """The code and vctrl of ftarget for a seed whose ring runs `ratio` times the nominal one: the code whose
    ratio x f_band[c] (the nominal f at vcal, vctrl v_band[c]) is nearest ftarget, as the calibration picks it,
    and vctrl = v_band[c] + (ftarget / (ratio f_band[c]) - 1) / gain, gain the nominal Kv/f (/V). A code at the
    table's end fails, the nearest may lie beyond it, unless that end is the bank's own (1 or 62: the search keeps
    its result inside 1..62)."""
    if not ratio > 0 or not gain > 0:
        raise BenchError(f"seed target: ratio {ratio} and gain {gain} must be positive")
    scaled = {c: ratio * f for c, f in f_band.items()}
    code = nearest_code(scaled, ftarget)
    if code in (min(f_band), max(f_band)) and code not in (1, 62):
        raise BenchError(f"seed target: code {code}, at the end of the band table {min(f_band)} .. {max(f_band)} "
                         f"(ratio {ratio:.4f})")
    return code, v_band[code] + (ftarget / scaled[code] - 1) / gain


MM_PARAM = re.compile(r"^\s*\.param\b[^\n]*\bmm\s*=", re.I | re.M)


def mm_defined(*paths):
    """The files among `paths` that set mm by .param: the deck's own mm would not be the only one."""
    return [str(p) for p in paths if MM_PARAM.search(p.read_text(errors="replace"))]


class Ring:
    """Bench ring at one corner: b is a Bench (signoff's environment, run folder, log)."""

    def __init__(self, b, jobs=2):
        self.b = b
        self.jobs = jobs
        self.lock = threading.Lock()
        other = mm_defined(b.header, b.netlist)
        if other:
            raise BenchError(f"{', '.join(other)} set mm by .param: the decks' mm = 1 would not be the only value")

    def note(self, text):
        with self.lock:
            self.b.note(text)

    # a nominal run through levels of (code, vctrl - vcal)
    def levels(self, name, codes, dvs, timing):
        b = self.b
        level, window = timing
        durations = [level + (T_FIRST if k == 0 else 0.0) for k in range(len(codes))]
        starts, windows, stop = circuit.levels(durations, [window] * len(codes))
        code_lines = "\n".join(circuit.steps(f"b{i}", [circuit.level(b.vdd, (c >> i) & 1) for c in codes], starts)
                               for i in range(6))
        vctrl = f"{circuit.steps('dv', dvs, starts)}\nevc vctrl 0 vol='v(vcal)+v(dv)'"
        body = circuit_text(b.vdd, vctrl, code_lines)
        vectors = PHASES + ["v(vctrl)"]
        text = deck(b, f"ring through codes {codes}", body, control(stop, f"{name}.dat", vectors, tmax(b.vdd)))
        run_retry(b, name, text, stop)
        d = read_phases(b.dir / f"{name}.dat", ["v(vctrl)"])
        out = []
        for (lo, hi), c in zip(windows, codes):
            fc = frequency_short(d["time"], [d[p] for p in PHASES], b.vdd / 2, lo, hi, name, f"the ring at code {c}")
            vc = float(np.mean(d["v(vctrl)"][(d["time"] > lo) & (d["time"] < hi)]))
            self.note(f"  {name}: f(code {c}, vctrl {vc:.4f} V) = {fc / 1e9:.5f} GHz")
            out.append((c, vc, fc))
        return out

    def check(self, name, code, vctrl):
        """The ring at the code with vctrl held, no mismatch: f over the last part of a short run."""
        b = self.b
        stop, window = CHECK
        body = circuit_text(b.vdd, f"vvc vctrl 0 {vctrl:.6f}", held_code(b.vdd, code))
        text = deck(b, f"ring at code {code}, vctrl {vctrl:.4f} V", body,
                    control(stop, f"{name}.dat", PHASES, tmax(b.vdd)))
        run_retry(b, name, text, stop)
        d = read_phases(b.dir / f"{name}.dat")
        fc = frequency_short(d["time"], [d[p] for p in PHASES], b.vdd / 2, stop - window, stop - T_RAMP, name,
                             f"the ring at code {code}")
        self.note(f"  {name}: f(code {code}, vctrl {vctrl:.4f} V held) = {fc / 1e9:.5f} GHz")
        return fc

    def band(self, code):
        """f at vcal of the codes about `code`, no mismatch: {code: f}, {code: vctrl}."""
        codes = list(range(max(1, code - BAND_SPAN), min(62, code + BAND_SPAN) + 1))
        res = self.levels("cal_band", codes, [0.0] * len(codes), T_FINE)
        return {c: fc for c, v, fc in res}, {c: v for c, v, fc in res}

    def calibrate(self):
        f, vpts = {}, {}
        for c, v, fc in self.levels("cal_coarse", CAL_COARSE, [0.0] * len(CAL_COARSE), T_COARSE):
            f[c] = fc
        guess = predict_code(f)
        runs = 0
        while True:
            runs += 1
            todo = [c for c in (guess - 1, guess + 1) if 0 <= c <= 63 and c not in f] + [guess]
            codes = todo + [guess] * len(CAL_DV)
            res = self.levels(f"cal_fine{runs}", codes, [0.0] * len(todo) + CAL_DV, T_FINE)
            for c, v, fc in res[:len(todo)]:
                f[c] = fc
            vpts[guess] = [(v, fc) for c, v, fc in res[len(todo) - 1:]]
            best = nearest_code(f)
            if best == guess:
                break
            if runs >= 3:
                raise BenchError(f"cal: no nearest code after {runs} runs: f at {sorted(f)}")
            guess = best
        if best in (0, 63):
            raise BenchError(f"cal: the nearest code is {best}: 5.0 GHz is outside the bank at {self.b.corner}")
        vctrl, kv = solve_vctrl(vpts[best])
        self.note(f"cal: coarse codes {CAL_COARSE}, codes measured {sorted(f)}; chosen code {best} "
                  f"(f {f[best] / 1e9:.5f} GHz at vcal); vctrl {vctrl:.4f} V solved, Kv {kv / 1e9:.3f} GHz/V")
        for k in range(1, 4):
            fn = self.check(f"check{k}", best, vctrl)
            if abs(fn - FTARGET) <= F_TOL:
                return best, vctrl, fn, kv
            vctrl -= (fn - FTARGET) / kv
            self.note(f"check{k}: {(fn - FTARGET) / 1e6:+.2f} MHz from 5.0 GHz; secant step to {vctrl:.4f} V")
        raise BenchError(f"cal: vctrl does not give 5.0 GHz within {F_TOL / 1e6:g} MHz after three checks "
                         f"(last {fn / 1e9:.5f} GHz)")

    # one seed's run with mismatch
    def seed_nominal(self, seed, code, vctrl, f_nom, mm=1):
        """The seed at the nominal code and vctrl: its f, from a short run."""
        b = self.b
        after, cycles = T_NOM
        stop = after + (cycles + SPARE) / (0.8 * f_nom)
        name = f"seed{seed}_nom"
        d = self.seed_phases(seed, code, vctrl, name, stop, mm)
        return frequency_short(d["time"], [d[p] for p in PHASES], b.vdd / 2, after, stop - T_RAMP, name,
                               f"seed {seed}'s ring at code {code}")

    def seed_at_target(self, seed, nominal, table, gain, mm=1):
        """The seed at 5.0 GHz: its code and vctrl from its f at the nominal ones, then the reading run, a secant
        step on vctrl while it misses by more than F_TOL. Returns the seed's figures with code, vctrl and f_nom."""
        code0, vctrl0, f_nom = nominal
        f0 = self.seed_nominal(seed, code0, vctrl0, f_nom, mm)
        code, vctrl = seed_target(f0 / f_nom, *table, gain)
        lo, hi = WINDOW_MARGIN, self.b.vdd - WINDOW_MARGIN
        for k in range(1, SEED_STEPS + 1):
            if not lo <= vctrl <= hi:
                raise BenchError(f"seed {seed}: vctrl {vctrl:.4f} V of 5.0 GHz at code {code} lies outside the "
                                 f"window {lo:.2f} .. {hi:.2f} V")
            name = f"seed{seed}" if k == 1 else f"seed{seed}_{k}"
            s = self.seed_run(seed, code, vctrl, FTARGET, name, mm)
            f = 1 / s["T"]
            if abs(f - FTARGET) <= F_TOL:
                s.update(code=code, vctrl=vctrl, f_nom=f0)
                return s
            vctrl += (FTARGET - f) / (gain * f)
        raise BenchError(f"seed {seed}: {f / 1e9:.5f} GHz at code {code} after {SEED_STEPS} runs, more than "
                         f"{F_TOL / 1e6:g} MHz from 5.0 GHz")

    def seed_phases(self, seed, code, vctrl, name, stop, mm=1):
        """One deck of the seed with code and vctrl held, run to `stop`: its phases' data."""
        b = self.b
        body = circuit_text(b.vdd, f"vvc vctrl 0 {vctrl:.6f}", held_code(b.vdd, code))
        text = deck(b, f"ring at code {code}, vctrl {vctrl:.4f} V, mismatch seed {seed}", body,
                    control(stop, f"{name}.dat", PHASES, tmax(b.vdd)), seed=seed, mm=mm)
        run_retry(b, name, text, stop, minutes=15)
        return read_phases(b.dir / f"{name}.dat")

    def seed_run(self, seed, code, vctrl, f_expect, name=None, mm=1):
        b = self.b
        name = name or f"seed{seed}"
        d = self.seed_phases(seed, code, vctrl, name, T_DROP + (CYCLES + SPARE) / f_expect, mm)
        s = seed_figures(d["time"], [d[p] for p in PHASES], b.vdd / 2, T_DROP, run=name)
        self.note(f"  {name}: f {1 / s['T'] / 1e9:.5f} GHz, spacing err (ps) "
                  f"{' '.join(f'{e * 1e12:+.3f}' for e in s['err'])}, duty (%) "
                  f"{' '.join(f'{x:.3f}' for x in s['duty'])}")
        return s

    def run(self):
        b = self.b
        try:
            doubled = float(b.wirex) > 1
        except (TypeError, ValueError):
            raise BenchError(f"SIGNOFF_WIREX is {b.wirex!r}, not a number: the seeds depend on the wires")
        seeds = SEEDS_WIRE2X if doubled else SEEDS
        b.note(f"bench ring at {b.corner}: vdd = {b.vdd} V, temp = {b.temp} C, rscale = {b.rscale}, "
               f"cscale = {b.cscale}, wirex = {b.wirex}; seeds {seeds[0]}..{seeds[-1]} each at 5.0 GHz, {CYCLES} "
               f"cycles a seed from {T_DROP * 1e9:g} ns, largest step {tmax(b.vdd) * 1e12:g} ps, {self.jobs} ngspice "
               f"runs at a time")
        code, vctrl, f_nom, kv = self.calibrate()
        b.figure("code", code, "cal", "{:d}")
        b.figure("vctrl_v", vctrl, "cal and check", "{:.4f}")
        b.figure("f_nom_ghz", f_nom / 1e9, "check (no mismatch)", "{:.5f}")
        table = self.band(code)
        gain = kv / f_nom
        b.note(f"band: f at vcal " + ", ".join(f"{c}: {f / 1e9:.4f}" for c, f in table[0].items())
               + f" GHz; gain Kv/f {gain:.4f} /V at the nominal 5.0 GHz")
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            per_seed = list(pool.map(lambda s: self.seed_at_target(s, (code, vctrl, f_nom), table, gain), seeds))
        distinct = {round(s["spacing_err"] * 1e15) for s in per_seed}
        if len(distinct) < len(per_seed) // 2:
            raise BenchError(f"the seeds gave {len(distinct)} distinct spacing errors in {len(per_seed)}: "
                             f"the mismatch was not drawn anew for each seed")
        fs = [1 / s["T"] for s in per_seed]
        f0s = [s["f_nom"] for s in per_seed]
        codes = [s["code"] for s in per_seed]
        vcs = [s["vctrl"] for s in per_seed]
        b.note(f"seeds at the nominal code and vctrl: f {min(f0s) / 1e9:.4f} .. {max(f0s) / 1e9:.4f} GHz; at 5.0 GHz: "
               f"codes {min(codes)} .. {max(codes)}, vctrl {min(vcs):.4f} .. {max(vcs):.4f} V")
        b.note(f"seeds: f {min(fs) / 1e9:.4f} .. {max(fs) / 1e9:.4f} GHz; largest |err| "
               f"{min(s['spacing_err'] for s in per_seed) * 1e12:.3f} .. "
               f"{max(s['spacing_err'] for s in per_seed) * 1e12:.3f} ps; duty "
               f"{min(s['duty_min'] for s in per_seed):.3f} .. {max(s['duty_max'] for s in per_seed):.3f} %")
        rows = summary(per_seed)
        b.figure("seeds", len(per_seed), "seeds", "{:d}")
        b.figure("f_nom_seed_min_ghz", min(f0s) / 1e9, "seeds at the nominal code and vctrl", "{:.4f}")
        b.figure("f_nom_seed_max_ghz", max(f0s) / 1e9, "seeds at the nominal code and vctrl", "{:.4f}")
        b.figure("code_seed_min", min(codes), "seeds at 5.0 GHz", "{:d}")
        b.figure("code_seed_max", max(codes), "seeds at 5.0 GHz", "{:d}")
        b.figure("vctrl_seed_min_v", min(vcs), "seeds at 5.0 GHz", "{:.4f}")
        b.figure("vctrl_seed_max_v", max(vcs), "seeds at 5.0 GHz", "{:.4f}")
        b.figure("f_seed_min_ghz", min(fs) / 1e9, "seeds at 5.0 GHz", "{:.4f}")
        b.figure("f_seed_max_ghz", max(fs) / 1e9, "seeds at 5.0 GHz", "{:.4f}")
        b.figure("spacing_err_ps", rows["spacing_err_ps"], "seeds, mean + 3 sigma", "{:.3f}")
        b.figure("duty_min_pct", rows["duty_min_pct"], "seeds, mean - 3 sigma", "{:.3f}")
        b.figure("duty_max_pct", rows["duty_max_pct"], "seeds, mean + 3 sigma", "{:.3f}")
        return rows
