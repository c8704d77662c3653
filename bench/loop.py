#!/usr/bin/env python3
"""saved-band command bench `loop`: the closed loop at N = 20 on the blocks' transistors, at one corner.

Run by signoff (`signoff sim signoff/saved_band.toml loop --corner tt`), which sets $SIGNOFF_HEADER (models,
temperature, vdd and the corner's .params), $SIGNOFF_NETLIST (the twelve leaves), $SIGNOFF_DIR (this run's
folder) and SIGNOFF_CORNER, _VDD, _TEMP, _RSCALE, _CSCALE, _WIREX. Every deck it writes includes the header and
the netlist by path, and the parents (ring, divider, ripple, saved_band) from spice/ by path. A later issue
extends this script into bench `model`.

A full closed-loop settling run on transistors (775 devices at 1 ps steps) takes far longer than 30 minutes a
corner (timed: see doc/failures.md, Loop), so the loop is judged by the two runs of architecture.md:

  cal     short ring runs (bias, vco_vi, ring and the lanes' loads; vctrl = vcal), the code stepped within a
          run: codes across the bank, then the predicted code for 5.0 GHz and its neighbours; the code of least
          |f - 5.0 GHz| is chosen, as the calibration's search would choose it.
  fit     the same ring at the chosen code with vctrl stepped over vcal +-100 mV, and the divider running:
          f(vctrl) (a cubic through five levels), Kv at the locked point, the divider's delay.
  settle  run (a): transistor bias, pfd, cp and lpf (with vco_vi loading vctrl) around the FITTED behavioural
          oscillator and divider, from vctrl at its locked value and fb 100 ps behind ref, for 80 periods:
          locked_settle, spe_ps, spur_dbc.
  tran    run (b): the whole saved_band on transistors (ring, divider, ripple idle, bias, pfd, cp, lpf) for ten
          reference periods, started in lock, fb 15 ps from the settled phase error: ring cycles per period,
          the sign of the pump's correction, and the supply power at 5 GHz: locked_tran, n_per_period, power_mw.

`locked` is 1 only when both runs say so. Each figure's run is named in loop.log in $SIGNOFF_DIR; the settling
run's phase error and vctrl are written to lock.csv there for bench/plot_lock.py.

    python3 bench/loop.py            the bench (signoff runs it so)
    python3 bench/loop.py --full     also the whole closed loop on transistors from a 100 ps error, as long
                                     as the settling run (the run that the two stand in for; hours: not CI)
"""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(os.path.abspath(os.path.dirname(__file__))).parent
PARENTS = ["ring", "divider", "ripple", "saved_band"]  # parents only instantiate; the leaves come from the netlist

# ---- the loop (architecture.md, "Loop budget") ----
N = 20                   # N = 16 + p: the top of the range, 5.0 GHz
P = N - 16               # p[3:0] = 4
FREF = 250e6
TREF = 1 / FREF
FTARGET = N * FREF       # 5.0 GHz
ISEL = (1, 0)            # (isel0, isel1): Icp = 25 uA x (1 + 2 isel1 + isel0) = 50 uA
LANE_C = 8e-15           # four lanes' 2 fF clock inputs on each phase (the bench's load)
EDGE_K = 100             # ref (and the fitted fb) = vdd/2 (1 + tanh(EDGE_K sin(2 pi f_ref t))): 14 ps 10-90% edges

# ---- the runs ----
# The ring runs (cal, fit) hold bias, vco_vi and ring with the lanes' loads. The divider (held during a
# calibration) and the idle ripple sit behind tap_buf: leaving the held divider out moved f(4, vcal) by
# 0.02 MHz in a 4 ns run at tt and halved the run's time, so cal leaves them out; fit runs the divider for
# its delay; tran has the whole saved_band.
CAL_COARSE = [1, 12, 32, 62]  # cal: first run, codes across the bank; 1/f(code) is fitted to predict 5.0 GHz
T_START = 1.5e-9         # ring runs: time at the first level (the ring starts from the op within 0.3 ns)
T_LEVEL = 1.0e-9         # ring runs: time at each further level (code or vctrl)
T_MEAS = 0.7e-9          # ring runs: f is taken from the rising edges of ck0..ck7 over the last T_MEAS of a level
T_COARSE = (1.6e-9, 1.3e-9)  # cal's first run: level and window, long enough for code 62 at ss (about 1.4 GHz)
T_RAMP = 20e-12          # a code, vctrl or reset step takes 20 ps (10-90%), a tanh
FIT_DV = [-0.12, -0.06, 0.0, 0.06, 0.12]   # fit: vctrl levels about vcal (V), inside the window [0.2, vdd - 0.2]
FIT_DEG = 3              # fit: f(vctrl) is a cubic (a quadratic left 2.3 MHz at ss); used only inside the span
SETTLE_PHASE = 100e-12   # settle: fb starts 100 ps behind ref
SETTLE_PERIODS = 80      # settle: reference periods compared (320 ns: the tail of the R1-C1 zero, 82 ns, decays)
LOCK_WINDOW = 20e-12     # lock: the phase error stays within +-20 ps (architecture.md, Conventions)
LOCK_PERIODS = 32        # over the last 32 periods, as the lock detector counts
SPE_PERIODS = 10         # static phase error: mean over the last 10 locked periods
SETTLED_DRIFT = 1e-12    # settled: the last two 10-period means differ by less than 1 ps
T_DIV_RELEASE = 0.6e-9   # fit/tran: the divider is released once the ring runs (it starts within 0.3 ns)
TRAN_OFFSET = 15e-12     # tran: the first compared fb edge is 15 ps from the settled phase error
TRAN_PERIODS = 10        # tran: ten reference periods
TMAX_RING = 1e-12        # largest step with the transistor ring running (2 ps moved f by 0.05 % at tt)
TMAX_SETTLE = 5e-12      # largest step in the settling run: 10 and 20 ps stalled ngspice (doc/failures.md, Loop)


class BenchError(Exception):
    pass


def fail(message):
    print(f"loop.py: {message}", file=sys.stderr)
    sys.exit(1)


class Bench:
    def __init__(self):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
        missing = [name for name in need if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: run me through `signoff sim signoff/saved_band.toml loop`")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.dir.mkdir(parents=True, exist_ok=True)
        self.log = open(self.dir / "loop.log", "w")
        self.note(f"bench loop at {self.corner}: vdd = {self.vdd} V, temp = {os.environ.get('SIGNOFF_TEMP')} C, "
                  f"rscale = {os.environ.get('SIGNOFF_RSCALE')}, cscale = {os.environ.get('SIGNOFF_CSCALE')}, "
                  f"wirex = {os.environ.get('SIGNOFF_WIREX')}; N = {N}, f_ref = {FREF / 1e6:g} MHz")
        for parent in PARENTS:
            if not (ROOT / "spice" / f"{parent}.sp").is_file():
                raise BenchError(f"spice/{parent}.sp is missing")

    def note(self, text):
        self.log.write(text + "\n")
        self.log.flush()

    def figure(self, name, value, run, fmt="{:.4g}"):
        self.note(f"figure {name} = {fmt.format(value)}   (run {run})")
        print(f"{name} = {fmt.format(value)}", flush=True)

    # ---- decks ----
    def deck(self, title, body, control):
        """A deck: the header and the netlist by path, the parents from spice/ by path, a body and a .control."""
        parents = "\n".join(f'.include "{ROOT / "spice" / (p + ".sp")}"' for p in PARENTS)
        return (f"* saved-band bench loop, {title}, at {self.corner}\n"
                f'.include "{self.header}"\n'
                f".param mm=0\n"
                f'.include "{self.netlist}"\n'
                f"{parents}\n"
                f"{body}\n"
                f".control\nset num_threads=1\n{control}\n.endc\n.end\n")

    def run(self, name, text, stop, minutes=40):
        """Run one deck in $SIGNOFF_DIR; check that ngspice finished without error and reached its stop time."""
        deck = self.dir / f"{name}.sp"
        logf = self.dir / f"{name}.log"
        deck.write_text(text)
        start = time.time()
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir, stdout=open(logf, "w"),
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"run {name} took more than {minutes} minutes; see {logf}")
        seconds = time.time() - start
        log = logf.read_text(errors="replace")
        bad = [line.strip() for line in log.splitlines()
               if re.search(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                            r"no such vector|undefined parameter|unable to open|too (few|many) parameters", line, re.I)]
        if done.returncode != 0 or bad:
            raise BenchError(f"run {name} failed (exit {done.returncode}): {'; '.join(bad[:3]) or 'see the log'}; see {logf}")
        m = re.findall(r"^tend_s = (\S+)", log, re.M)
        if not m:
            raise BenchError(f"run {name} printed no end time; see {logf}")
        tend = float(m[-1])
        if stop is None:
            need = re.findall(r"^tneed_s = (\S+)", log, re.M)
            if not need:
                raise BenchError(f"run {name} printed no stop time; see {logf}")
            stop = float(need[-1])
        if tend < stop * 0.999:
            raise BenchError(f"run {name} stopped at {tend * 1e9:.3f} ns, short of its {stop * 1e9:.3f} ns; see {logf}")
        self.note(f"run {name}: {deck.name}, {stop * 1e9:.2f} ns simulated in {seconds:.1f} s; log {logf.name}")
        return seconds

    def control(self, stop, tmax, vectors, datafile, tstep=None):
        tstep = tstep or tmax / 2
        return (f"tran {tstep:.4g} {stop:.6g} 0 {tmax:.4g}\n"
                f"let tend = time[length(time)-1]\n"
                f"echo tend_s = $&tend\n"
                f"set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
                f"wrdata {datafile} {' '.join(vectors)}")

    def data(self, name):
        path = self.dir / name
        with open(path) as f:
            names = f.readline().split()
        values = np.loadtxt(path, skiprows=1, ndmin=2)
        return {n: values[:, i] for i, n in enumerate(names)}

    # ---- measures ----
    @staticmethod
    def rises(t, v, level, after=0.0, before=math.inf):
        """Times where v crosses level going up, by linear interpolation."""
        i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        return tc[(tc > after) & (tc < before)]

    def frequency(self, t, waves, after, before, run, what):
        """The mean frequency of one or more waveforms of one oscillator (the ring's phases) from their rising edges
        in a window: every interval between two rising edges of one waveform counts once."""
        spans, count, periods = 0.0, 0, []
        for v in waves:
            edges = self.rises(t, v, self.vdd / 2, after, before)
            if len(edges) >= 2:
                spans += edges[-1] - edges[0]
                count += len(edges) - 1
                periods += list(np.diff(edges))
        if count < 4:
            raise BenchError(f"run {run}: {what} has {count} whole periods between {after * 1e9:.2f} and "
                             f"{before * 1e9:.2f} ns; the ring does not oscillate")
        if max(periods) > 1.2 * min(periods):
            raise BenchError(f"run {run}: {what}'s periods range from {min(periods) * 1e12:.1f} to "
                             f"{max(periods) * 1e12:.1f} ps between {after * 1e9:.2f} and {before * 1e9:.2f} ns: not settled")
        return count / spans

    # ---- common circuit pieces ----
    @staticmethod
    def poly(coef, x):
        """A polynomial (numpy's order, highest power first) as an expression in x, powers as products (ngspice's
        x^3 is |x|^3)."""
        n = len(coef) - 1
        return "+".join("*".join([f"{c:.10g}"] + [x] * (n - k)) for k, c in enumerate(coef)).replace("+-", "-")

    def level(self, bit):
        return self.vdd if bit else 0

    def code_sources(self, code):
        lines = [f"vb{i} b{i} 0 {self.level((code >> i) & 1)}" for i in range(6)]
        return "\n".join(lines + self.p_sources())

    def p_sources(self):
        return [f"vp{i} p{i} 0 {self.level((P >> i) & 1)}" for i in range(4)]

    def ref_source(self, t0):
        """The reference: rising through vdd/2 at t0 + k T. A smooth source: the corners of a pulse or pwl
        source are breakpoints, and at those the kit's models stalled ngspice (timestep too small) in runs of
        this bench (doc/failures.md, Loop)."""
        return (f"bref ref 0 v = {self.vdd / 2:.6g}*(1+tanh({EDGE_K}*sin(2*pi*{FREF:g}*(time-{t0:.9g}))))")

    def lane_loads(self):
        return "\n".join(f"clane{k} ck{k} 0 {LANE_C:g}" for k in range(8))

    @staticmethod
    def schedule(values, t_level=T_LEVEL, t_meas=T_MEAS):
        """Levels held one after another: T_START for the first, T_LEVEL for each next. Returns each level's start
        (the middle of its step), the window in which f is measured at each, and the stop time."""
        t, windows, starts = 0.0, [], []
        for k in range(len(values)):
            starts.append(t)
            t += max(T_START, t_level) if k == 0 else t_level
            windows.append((t - t_meas, t - T_RAMP))
        return starts, windows, t

    @staticmethod
    def steps(node, values, starts):
        """A source that steps through values at the given starts, each step a tanh of T_RAMP (10-90%): no
        breakpoints, which stalled ngspice on this kit (see ref_source)."""
        terms = [f"{values[0]:.6g}"]
        for t, prev, v in zip(starts[1:], values[:-1], values[1:]):
            if v != prev:
                terms.append(f"{(v - prev) / 2:.6g}*(1+tanh((time-{t:.9g})/{T_RAMP / 2.2:.4g}))")
        return f"b{node} {node} 0 v = " + "+".join(terms)

    def ring_circuit(self, vctrl_line, code_lines, divider=False):
        """bias, vco_vi and ring with the lanes' loads; the divider (released at T_DIV_RELEASE) when asked. The
        ripple is left out, and the divider unless asked: see the note at CAL_COARSE."""
        return f"""vdd vdd 0 {{vdd}}
vpd pd 0 0
* the pump's and its amplifier's mirror inputs, held as a diode-connected PMOS would hold them (bench loads)
rlcp vdd i_cp 30k
rlamp vdd i_amp 60k
xbias pd i_cp i_amp i_vco vcal vdd 0 bias
{vctrl_line}
xvi pd vctrl i_vco vtp vtn vdd 0 vco_vi
xring vtp vtn b0 b1 b2 b3 b4 b5 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap2 tap4 tap6 vdd 0 ring
{self.lane_loads()}
{code_lines}""" + (f"""
{self.steps("div_rst", [self.vdd, 0], [0, T_DIV_RELEASE])}
{chr(10).join(self.p_sources())}
xdiv tap0 p0 p1 p2 p3 div_rst fb vdd 0 divider""" if divider else "")

    def ring_run(self, name, title, codes, dvs, divider=False, timing=(T_LEVEL, T_MEAS)):
        """One ring run through levels of (code, vctrl - vcal); vctrl follows the bias's vcal. Returns f at each."""
        starts, windows, stop = self.schedule(codes, *timing)
        code_lines = "\n".join(self.steps(f"b{i}", [self.level((c >> i) & 1) for c in codes], starts) for i in range(6))
        vctrl = f"{self.steps('dv', dvs, starts)}\nevc vctrl 0 vol='v(vcal)+v(dv)'"
        body = self.ring_circuit(vctrl, code_lines, divider)
        phases = [f"v(ck{k})" for k in range(8)]
        extra = ["v(tap0)", "v(fb)"] if divider else []
        ctl = self.control(stop, TMAX_RING, phases + ["v(vctrl)"] + extra, f"{name}.dat")
        self.run(name, self.deck(title, body, ctl), stop)
        d = self.data(f"{name}.dat")
        out = []
        for (a, b), c, dv in zip(windows, codes, dvs):
            f = self.frequency(d["time"], [d[p] for p in phases], a, b, name, f"the ring at code {c}")
            v = float(np.mean(d["v(vctrl)"][(d["time"] > a) & (d["time"] < b)]))
            self.note(f"  f(code {c}, vctrl = {v:.4f} V) = {f / 1e9:.5f} GHz")
            out.append((f, v))
        return out, d

    # ---- cal: the code that the calibration would pick for 5.0 GHz ----
    def calibrate(self):
        """The nearest f(code, vcal) to 5.0 GHz, as the calibration's search picks it (least difference, a tie to
        the higher code). A first run steps the code across the bank; 1/f, nearly linear in the code (the load
        capacitance is), predicts the code for 5.0 GHz; a second run measures it and both neighbours, and a
        further run goes on along the bank until the nearest code has a measured neighbour on each side."""
        f = {}
        coarse, _ = self.ring_run("cal_coarse", "ring across the bank, vctrl = vcal", CAL_COARSE, [0.0] * len(CAL_COARSE),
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
            fine, _ = self.ring_run(name, f"ring at codes {todo}, vctrl = vcal", todo, [0.0] * len(todo))
            for c, (fc, _) in zip(todo, fine):
                f[c] = fc
            best = min(f, key=lambda c: (abs(f[c] - FTARGET), -c))
            todo = [c for c in (best - 1, best + 1) if 0 <= c <= 63 and c not in f]
            if runs >= 4:
                raise BenchError(f"cal: no nearest code after {runs} runs: {sorted(f)}")
        if best in (0, 63):
            raise BenchError(f"cal: the nearest code is {best}: 5.0 GHz is outside the bank at {self.corner} "
                             f"(f = {f[best] / 1e9:.4f} GHz)")
        self.note(f"cal: predicted code {guess}; codes measured {sorted(f)}; chosen code {best}, "
                  f"f = {f[best] / 1e9:.5f} GHz at vcal (neighbours {f.get(best - 1, 0) / 1e9:.5f}, "
                  f"{f.get(best + 1, 0) / 1e9:.5f} GHz)")
        return best, f

    # ---- fit: f(vctrl) of the chosen code ----
    def fit(self, code):
        name = "fit"
        res, d = self.ring_run(name, f"ring at code {code}, vctrl stepped about vcal, divider running", [code] * len(FIT_DV),
                               FIT_DV, divider=True)
        # the divider's delay: its first fb edge after the release, from the tap0 edge that makes it
        half = self.vdd / 2
        fb = self.rises(d["time"], d["v(fb)"], half, T_DIV_RELEASE, math.inf)
        taps = self.rises(d["time"], d["v(tap0)"], half, 0, fb[0] if len(fb) else 0)
        if len(fb) < 1 or len(taps) < 1:
            raise BenchError(f"run {name}: the divider gave no fb edge after its release at {T_DIV_RELEASE * 1e9:g} ns")
        tdiv = float(fb[0] - taps[-1])
        fs = np.array([r[0] for r in res])
        vs = np.array([r[1] for r in res])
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
        self.note(f"fit: f(v) = {self.poly(coef, 'x')} Hz, x = vctrl - {vcal:.4f} V "
                  f"(largest residual {resid / 1e6:.3f} MHz); locked vctrl {vlock:.4f} V, Kv {kv / 1e9:.4f} GHz/V "
                  f"(Kv/f {kv / FTARGET:.3f} /V); divider delay {tdiv * 1e12:.1f} ps (fb at {fb[0] * 1e9:.4f} ns)")
        return dict(coef=coef, vcal=vcal, vlock=vlock, kv=kv, resid=resid, code=code, tdiv=tdiv)

    # ---- settle: run (a) ----
    def settle(self, fit):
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
vcpen cp_en 0 {self.vdd}
visel0 isel0 0 {self.vdd if ISEL[0] else 0}
visel1 isel1 0 {self.vdd if ISEL[1] else 0}
* reference: rising through vdd/2 at {t0 * 1e9:g} + k x {TREF * 1e9:g} ns, low at t = 0 (at vdd/2 there, the pfd's
* input made the op fail at ff)
{self.ref_source(t0)}
* the pfd is released at {t_rel * 1e9:g} ns, while ref is low
{self.steps("pfd_rst", [self.vdd, 0], [0, t_rel])}
xbias pd i_cp i_amp i_vco vcal vdd 0 bias
xpfd ref fb pfd_rst up upb dn dnb upl dnl vdd 0 pfd
xcp up upb dn dnb cp_en isel0 isel1 i_cp i_amp vctrl vdd 0 cp
xlpf vctrl vcal cal 0 lpf
* the oscillator's starving-bias input: vco_vi loads vctrl as it does in saved_band
xvi pd vctrl i_vco vtp vtn vdd 0 vco_vi
* behavioural oscillator and divider FITTED at this corner: f(vctrl) of code {fit['code']} (run fit),
* excess phase th in fb cycles integrates (f - N f_ref)/N; fb rises {tdiv * 1e12:.1f} ps (the divider's delay, run fit)
* after the oscillator phase crosses a multiple of N
bth 0 th i = 1e-12*({self.poly(fit["coef"] - np.array([0] * FIT_DEG + [FTARGET]), f"(v(vctrl)-{vcal:.6g})")})/{N}
cth th 0 1p
bfb fb 0 v = {self.vdd / 2:.6g}*(1+tanh({EDGE_K}*sin(2*pi*({FREF:g}*(time-{tdiv + t0:.6g})+v(th)))))
* start: vctrl at its locked value (the op puts the R1-C1 node there too), fb {SETTLE_PHASE * 1e12:g} ps behind ref
.ic v(vctrl)={fit['vlock']:.6f} v(th)={th0:.8g}"""
        ctl = self.control(stop, TMAX_SETTLE, ["v(ref)", "v(fb)", "v(vctrl)", "v(up)", "v(dn)"], f"{name}.dat",
                           tstep=1e-12)
        title = "run (a): transistor bias, pfd, cp, lpf; fitted oscillator and divider"
        try:
            seconds = self.run(name, self.deck(title, body, ctl), stop)
        except BenchError as error:
            # trap stalled at ff inside bias (doc/failures.md, Loop); gear with a charge tolerance of 1e-17 C
            # runs there, at nearly twice the time, so it is the second try (no oscillator is in this run for
            # gear to damp). Any other failure stands.
            if not re.search(r"timestep too small|stopped at", str(error), re.I):
                raise
            self.note(f"run {name} with trap: {error}; run again with gear and chgtol = 1e-17")
            seconds = self.run(name, self.deck(title + ", gear", body + "\n.option method=gear chgtol=1e-17", ctl), stop)
        d = self.data(f"{name}.dat")
        t = d["time"]
        lo, hi = float(d["v(vctrl)"].min()), float(d["v(vctrl)"].max())
        if lo < vcal + FIT_DV[0] or hi > vcal + FIT_DV[-1]:
            raise BenchError(f"run {name}: vctrl went from {lo:.4f} to {hi:.4f} V, outside the fitted span "
                             f"{vcal + FIT_DV[0]:.4f} .. {vcal + FIT_DV[-1]:.4f} V")
        refs = self.rises(t, d["v(ref)"], self.vdd / 2, 0.5 * TREF, stop)
        fbs = self.rises(t, d["v(fb)"], self.vdd / 2, 0.5 * TREF, stop)
        err = []
        for r in refs[:periods]:
            near = fbs[np.abs(fbs - r) < TREF / 2]
            if len(near) != 1:
                raise BenchError(f"run {name}: {len(near)} fb edges within half a period of the ref edge at {r * 1e9:.3f} ns")
            err.append(near[0] - r)
        err = np.array(err)
        if len(err) < LOCK_PERIODS + SPE_PERIODS:
            raise BenchError(f"run {name}: only {len(err)} periods compared")
        last = err[-LOCK_PERIODS:]
        spe = float(np.mean(err[-SPE_PERIODS:]))
        drift = abs(spe - float(np.mean(err[-2 * SPE_PERIODS:-SPE_PERIODS])))
        outside = np.nonzero(np.abs(err) >= LOCK_WINDOW)[0]
        settle_ns = (refs[outside[-1]] if len(outside) else 0.0) * 1e9
        locked = int(np.all(np.abs(last) < LOCK_WINDOW) and drift < SETTLED_DRIFT)
        # the spur: vctrl's ripple at f_ref over the last 10 periods, through the fitted Kv. Narrowband FM:
        # a tone of amplitude A at f_ref moves the phase by beta = Kv A / f_ref, and each sideband is beta/2 of
        # the carrier: spur = 20 log10(Kv A / (2 f_ref)). vctrl is detrended first (the settling tail).
        t1 = refs[periods - SPE_PERIODS] - TREF / 2
        grid = t1 + np.arange(int(round(SPE_PERIODS * TREF / 0.5e-12))) * 0.5e-12
        vc = np.interp(grid, t, d["v(vctrl)"])
        vc = vc - np.polyval(np.polyfit(grid - t1, vc, 1), grid - t1)
        amp = 2 * abs(np.sum(vc * np.exp(-2j * np.pi * FREF * (grid - t1)))) / len(grid)
        spur = 20 * math.log10(max(fit["kv"] * amp / (2 * FREF), 1e-12))
        self.note(f"settle: phase error fb - ref (ps) by period: {' '.join(f'{e * 1e12:.2f}' for e in err)}")
        self.note(f"settle: last {LOCK_PERIODS} periods within {np.max(np.abs(last)) * 1e12:.2f} ps; mean of the last "
                  f"{SPE_PERIODS} {spe * 1e12:+.3f} ps, drift from the {SPE_PERIODS} before {drift * 1e12:.3f} ps; "
                  f"vctrl from {lo:.4f} to {hi:.4f} V; vctrl ripple at f_ref {amp * 1e6:.2f} uV; {seconds:.1f} s")
        with open(self.dir / "lock.csv", "w") as f:
            f.write(f"# run settle at {self.corner}: fb - ref at each reference edge, and vctrl there\n")
            f.write("t_ns,err_ps,vctrl_v\n")
            for r, e in zip(refs[:periods], err):
                f.write(f"{r * 1e9:.4f},{e * 1e12:.4f},{np.interp(r, t, d['v(vctrl)']):.6f}\n")
        with open(self.dir / "vctrl.csv", "w") as f:
            f.write(f"# run settle at {self.corner}: vctrl every 0.1 ns\nt_ns,vctrl_v\n")
            for tg in np.arange(0, stop, 0.1e-9):
                f.write(f"{tg * 1e9:.2f},{np.interp(tg, t, d['v(vctrl)']):.6f}\n")
        return dict(err=err, spe=spe, locked=locked, spur=spur, settle_ns=settle_ns, drift=drift, amp=amp)

    # ---- tran: run (b), the whole saved_band on transistors ----
    def tran(self, code, vlock, offset, periods, name):
        """The whole saved_band on transistors, from vctrl at its locked value, started in lock. The ring starts
        from the op and the divider is released at T_DIV_RELEASE while the pfd is held and ref is quiet. The run
        stops at the first fb edge F0 (`stop when`), sets the reference from it (ref edge k at F0 + k T - offset,
        k >= 1, through the source vt0), releases the pfd 0.8 T before the first ref edge, and resumes until
        F0 + periods T: fb edges F1..F_periods against ref edges 1..periods, and N ring cycles in each of the
        periods F0..F_periods. One run, so that the ring's phase at F0 is the same one the reference follows."""
        half = self.vdd / 2
        f0_max = T_DIV_RELEASE + 1.15 * (N + 3) / FTARGET + 0.2e-9    # the first fb edge comes within N + 3 cycles
        stop_max = f0_max + periods * TREF + 0.3e-9
        body = f"""vdd vdd 0 {{vdd}}
vpd pd 0 0
vcal_sw cal 0 0
vcpen cp_en 0 {self.vdd}
visel0 isel0 0 {self.level(ISEL[0])}
visel1 isel1 0 {self.level(ISEL[1])}
vcnten cnt_en 0 0
vcntclr cnt_clr 0 0
{self.code_sources(code)}
{self.steps("div_rst", [self.vdd, 0], [0, T_DIV_RELEASE])}
* the reference's first rising edge t0 is set during the run (vt0, alter); until then t0 = 1 s: ref is 0 and the
* pfd held. ref is gated on 0.3 T before t0 (ref low there), and the pfd released 0.2 T before t0
vt0 t0 0 1
bref ref 0 v = 0.5*(1+tanh((time-v(t0)+{0.3 * TREF:.6g})/{T_RAMP / 2.2:.4g}))*{half:.6g}*(1+tanh({EDGE_K}*sin(2*pi*{FREF:g}*(time-v(t0)))))
bpfdrst pfd_rst 0 v = {self.vdd:.6g}*0.5*(1-tanh((time-v(t0)+{0.2 * TREF:.6g})/{T_RAMP / 2.2:.4g}))
xdut ref pd cal cp_en pfd_rst div_rst cnt_en cnt_clr isel0 isel1 b0 b1 b2 b3 b4 b5 p0 p1 p2 p3
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb up dn upl dnl qa qb qf q0 q1 q2 q3 cnt_clk vctrl vdd 0 saved_band
{self.lane_loads()}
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
        seconds = self.run(name, self.deck(f"whole saved_band on transistors, {periods} reference periods", body, ctl),
                           None)
        log = (self.dir / f"{name}.log").read_text(errors="replace")
        f0 = float(re.findall(r"^f0_s = (\S+)", log, re.M)[-1])
        d = self.data(f"{name}.dat")
        t = d["time"]
        stop = t[-1]
        refs = self.rises(t, d["v(ref)"], half, f0, stop)
        fbs = self.rises(t, d["v(fb)"], half, T_DIV_RELEASE, stop)
        taps = self.rises(t, d["v(xdut.tap0)"], half, 0, stop)
        if len(fbs) < periods + 1 or len(refs) < periods:
            raise BenchError(f"run {name}: {len(fbs)} fb and {len(refs)} ref edges, for {periods} periods")
        if abs(fbs[0] - f0) > 0.1e-12:
            raise BenchError(f"run {name}: the first fb edge is at {fbs[0] * 1e9:.4f} ns, the reference was set from "
                             f"{f0 * 1e9:.4f} ns")
        fbs, refs = fbs[:periods + 1], refs[:periods]
        if np.max(np.abs(fbs[1:] - refs)) > TREF / 4:
            raise BenchError(f"run {name}: fb and ref edges are not paired (fb - ref up to "
                             f"{np.max(np.abs(fbs[1:] - refs)) * 1e9:.3f} ns)")
        counts = [int(np.sum((taps > a) & (taps <= b))) for a, b in zip(fbs[:-1], fbs[1:])]
        err = fbs[1:] - refs
        vc = [float(np.interp(r - 0.2e-9, t, d["v(vctrl)"])) for r in refs] + [float(np.interp(stop, t, d["v(vctrl)"]))]
        a, b = fbs[0], fbs[periods]
        sel = (t >= a) & (t <= b)
        power = abs(np.trapezoid(d["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0])) * self.vdd
        self.note(f"{name}: first fb edge at {f0 * 1e9:.4f} ns; fb - ref (ps): {' '.join(f'{e * 1e12:.2f}' for e in err)}")
        self.note(f"{name}: ring cycles per fb period: {counts}")
        self.note(f"{name}: vctrl before each ref edge and at the end (V): {' '.join(f'{v:.5f}' for v in vc)}")
        self.note(f"{name}: supply power {power * 1e3:.3f} mW over {(b - a) * 1e9:.2f} ns (F0 to F{periods}); "
                  f"{seconds:.1f} s for {stop * 1e9:.2f} ns ({seconds / (stop * 1e9):.1f} s a ns)")
        return dict(err=err, counts=counts, vc=vc, power=power, seconds=seconds, s_per_ns=seconds / (stop * 1e9))


def main():
    full = "--full" in sys.argv[1:]
    try:
        b = Bench()
        t0 = time.time()
        code, fcal = b.calibrate()
        b.figure("code", code, "cal", "{:d}")
        b.figure("f_code_ghz", fcal[code] / 1e9, "cal", "{:.5f}")
        fit = b.fit(code)
        b.figure("kv_ghz_per_v", fit["kv"] / 1e9, "fit")
        b.figure("vctrl_lock_v", fit["vlock"], "fit")
        b.figure("div_delay_ps", fit["tdiv"] * 1e12, "fit", "{:.1f}")
        a = b.settle(fit)
        b.figure("locked_settle", a["locked"], "settle", "{:d}")
        b.figure("spe_ps", abs(a["spe"]) * 1e12, "settle", "{:.3f}")
        b.figure("settle_ns", a["settle_ns"], "settle", "{:.1f}")
        b.figure("spur_dbc", a["spur"], "settle", "{:.2f}")
        # start in lock: fb TRAN_OFFSET from the settled error, on the side of zero
        e_eq = a["spe"]
        offset = e_eq + (TRAN_OFFSET if e_eq <= 0 else -TRAN_OFFSET)
        r = b.tran(code, fit["vlock"], offset, TRAN_PERIODS, "tran")
        counts_ok = all(c == N for c in r["counts"])
        e1, e_last = r["err"][0] - e_eq, r["err"][-1] - e_eq
        dv1 = r["vc"][1] - r["vc"][0]
        sign_ok = (dv1 > 0) == (e1 > 0) and abs(e_last) < abs(e1)
        in_window = bool(np.all(np.abs(r["err"]) < LOCK_WINDOW))
        b.note(f"tran: first error {r['err'][0] * 1e12:+.2f} ps ({e1 * 1e12:+.2f} from the settled {e_eq * 1e12:+.2f}), "
               f"last {r['err'][-1] * 1e12:+.2f} ps; vctrl moved {dv1 * 1e3:+.3f} mV over the first period "
               f"({'right' if sign_ok else 'WRONG'} sign); counts {'all' if counts_ok else 'NOT all'} {N}; "
               f"{'within' if in_window else 'NOT within'} +-20 ps")
        locked_tran = int(counts_ok and sign_ok and in_window)
        b.figure("locked_tran", locked_tran, "tran", "{:d}")
        b.figure("n_per_period", float(np.mean(r["counts"])), "tran", "{:.3f}")
        b.figure("n_per_period_min", min(r["counts"]), "tran", "{:d}")
        b.figure("n_per_period_max", max(r["counts"]), "tran", "{:d}")
        b.figure("tran_dv1_mv", dv1 * 1e3, "tran", "{:.4f}")
        b.figure("tran_err_first_ps", r["err"][0] * 1e12, "tran", "{:.2f}")
        b.figure("tran_err_last_ps", r["err"][-1] * 1e12, "tran", "{:.2f}")
        b.figure("power_mw", r["power"] * 1e3, "tran", "{:.3f}")
        b.figure("tran_s_per_ns", r["s_per_ns"], "tran", "{:.2f}")
        b.figure("locked", int(a["locked"] and locked_tran), "settle and tran", "{:d}")
        if full:
            g = b.tran(code, fit["vlock"], SETTLE_PHASE, SETTLE_PERIODS, "full")
            b.figure("full_spe_ps", abs(np.mean(g["err"][-SPE_PERIODS:])) * 1e12, "full", "{:.3f}")
        b.note(f"bench loop: {time.time() - t0:.0f} s in all")
    except BenchError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
