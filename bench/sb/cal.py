# ----------------------------------------------------------------------------
# cal: bench cal, the band calibration on transistors
# ----------------------------------------------------------------------------
# Runs at the corner, at most two ngspice processes at a time (--jobs 1: one):
#   logic    bench/cal/sb_cal_tb.sv (sb_cal, sb_wraps, sb_refwd; N = 20, k = 2) Verilated into a d_cosim
#            library by ngspice's vlnggen, in the run folder
#   search   bias, vco_vi, ring with the lanes' loads, divider (held, as during a calibration), ripple and lpf
#            (cal = 1: vctrl held at the bias's vcal through the filter's own switches) on transistors, the
#            logic cosimulated; ideal 250 MHz reference; from every node at 0 V (no operating point) until
#            the logic's done
#   vcal_a, vcal_b   the corner's band table: bench model's ring runs at vctrl = vcal, every code 0..63
# Then the model's choice on that table: `model/build/sbmodel TABLE.json calsearch --n 20 --k 2`.
# Figures: cal_code, cal_count_1..6, model_code, cal_match and the checks below.
import json
import math
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import circuit, measure, model
from .bench import ROOT, BenchError
from .params import FREF, T_RAMP, TREF

N = 20                   # the search's N and k (architecture: k in 1..31; the issue asks k = 2)
K = 2
P = N - 16
CODE_START = 32          # sb_cal's first trial (b5)
TRIALS = 6               # one trial a bit
RTL = ["rtl/sb_sync2.sv", "rtl/sb_rstsync.sv", "rtl/sb_wraps.sv", "rtl/sb_refwd.sv", "rtl/sb_cal.sv"]
WRAPPER = "bench/cal/sb_cal_tb.sv"
LIBRARY = "sb_cal_tb.so"
VLNGGEN = Path("/usr/local/share/ngspice/scripts/vlnggen")

# timing of the search run (ref rises at T_REF0 + j T)
T_SUPPLY_COLD = 2e-9     # circuit.supply: the supply rises through vdd/2 at 1/20 of this (0.1 ns, 20 ps 10-90%)
T_HOLD = 5.5e-9          # vctrl and the R1-C1 node held at vdd/2 by a bench conductance until here (as run (b))
G_HOLD = 0.1             # the hold (S): 74 ps with C1 + C2 at ss, so the held nodes follow the supply's ramp
T_RST = 6.0e-9           # rst_n rises: bias, vcal and the ring settled (run (b)'s release time)
T_REF0 = 1.0e-9          # first reference rising edge
DELAY_LOGIC = 20e-12     # d_cosim: clock to output of the logic's flops
DELAY_ADC = 10e-12       # adc_bridge: an input buffer
SEARCHES_MAX = 3         # sb_cal searches again at most twice (coarse) and after a void window
TMAX_CAL = 2e-12         # largest step: bench model's ring runs' step (TMAX_OSC), so f is as in the band table
MINUTES = 150            # the search run's time-out
T_END_OFF = 0.37e-12     # the end off the 2 ps grid: a run ending on a multiple of its step aborted there with a
                         # 2.5e-24 s step, "timestep too small" (doc/failures.md, Calibration on transistors)

# the logic's ports (bench/cal/sb_cal_tb.sv): the first node of each list is the vector's top bit
IN_NODES = ["rst", "ref", "cnt_clk", "q3", "q2", "q1", "q0", "qa", "qb", "qf"]
OUT_BITS = ([f"band{i}" for i in range(5, -1, -1)] + ["en", "clr", "busy", "done", "err", "void"]
            + [f"reads{i}" for i in range(3, -1, -1)] + [f"n{i}" for i in range(12, -1, -1)])
TO_ANALOG = [f"band{i}" for i in range(5, -1, -1)] + ["en", "clr", "done"]
DRIVES = dict({f"band{i}": f"b{i}" for i in range(6)}, en="cnt_en", clr="cnt_clr")   # done stays 0..1 (done_u)


def t_search_start(k=K):
    """The first edge of sb_cal's S_START: rst_n's release reaches ref_clk's domain at the second edge after
    it (sb_rstsync), start is set at the next edge and seen at the one after."""
    j = math.ceil((T_RST - T_REF0) / TREF)          # first ref edge after rst_n rises
    return T_REF0 + (j + 3) * TREF


def t_stop_max(k=K, searches=SEARCHES_MAX):
    """The run's end if done never comes: every search (start + 6 trials of k + 2 periods) and load and finish,
    and T_END_OFF more."""
    return t_search_start(k) + (searches * (1 + TRIALS * (k + 2)) + 3) * TREF + T_END_OFF


def logic_deck_lines(vdd):
    """The d_cosim instance and its bridges: analog in through adc_bridge, the logic's outputs that drive
    transistors through dac_bridge (0..1) and a B-source that scales them by v(vdd) (every held level follows
    the supply, as in run (b)); the count and flags stay digital (eprvcd)."""
    ind = [f"{n}_d" for n in IN_NODES]
    outd = [f"{n}_d" for n in OUT_BITS]
    ana = [f"{n}_d" for n in TO_ANALOG]
    u = [f"{n}_u" for n in TO_ANALOG]
    lines = [
        f".model cal_a2d adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} "
        f"rise_delay={DELAY_ADC * 1e12:g}p fall_delay={DELAY_ADC * 1e12:g}p",
        f"acal_in [{' '.join(IN_NODES)}] [{' '.join(ind)}] cal_a2d",
        f'.model cal_logic d_cosim simulation="./{LIBRARY}" delay={DELAY_LOGIC * 1e12:g}p',
        f"acal [{' '.join(ind)}] [{' '.join(outd)}] cal_logic",
        f".model cal_d2a dac_bridge out_low=0 out_high=1 out_undef=0.5 "
        f"t_rise={T_RAMP * 1e12:g}p t_fall={T_RAMP * 1e12:g}p",
        f"acal_out [{' '.join(ana)}] [{' '.join(u)}] cal_d2a",
    ]
    lines += [f"b{DRIVES[n]} {DRIVES[n]} 0 v = v({n}_u)*v(vdd)" for n in TO_ANALOG if n in DRIVES]
    return lines


def search_deck(b, tmax=TMAX_CAL):
    """bias, vco_vi, ring (lanes' loads), divider held, ripple, lpf with cal = 1, the logic cosimulated."""
    tau = T_RAMP / 2.2
    holds = "\n".join(
        f"bhold{k} 0 {node} i = {G_HOLD:g}*0.5*(1-tanh((time-{T_HOLD:.6g})/{tau:.4g}))*(0.5*v(vdd)-v({node}))"
        for k, node in enumerate(["vctrl", "xlpf.n1"]))
    vctrl = f"""* the filter with its cal switches closed (cal = 1, following the supply): vctrl held at vcal
bcal cal 0 v = v(vdd)
xlpf vctrl vcal cal 0 lpf
* the start: vctrl and the R1-C1 node pulled to vdd/2 (vcal's design value, following the supply) until {T_HOLD * 1e9:g} ns,
* near the state that the sequencer's settling wait reaches (bench bias_lpf tests that settling, DR3), so that the bias
* does not slew C1 from 0 V; the filter's switches take them to vcal from then on
{holds}"""
    body = circuit.ring_circuit(b.vdd, vctrl, "* bank code from the logic (below)", cold=T_SUPPLY_COLD)
    ps = "\n".join(f"bp{i} p{i} 0 v = v(vdd)*{(P >> i) & 1}" for i in range(4))
    body += f"""
* divider held in reset (fb high), N = {N}: as during a calibration
bdiv_rst div_rst 0 v = v(vdd)
{ps}
xdiv tap0 p0 p1 p2 p3 div_rst fb vdd 0 divider
* calibration counter
xrip tap0 tap2 tap4 tap6 cnt_en cnt_clr qa qb qf q0 q1 q2 q3 cnt_clk vdd 0 ripple
* ideal reference, rising at {T_REF0 * 1e9:g} + j x {TREF * 1e9:g} ns; the logic's reset released at {T_RST * 1e9:g} ns
{circuit.ref_source(b.vdd, T_REF0)}
brst rst 0 v = v(vdd)*0.5*(1+tanh((time-{T_RST:.6g})/{tau:.4g}))
* the logic: {WRAPPER} (sb_cal, N = {N}, k = {K}) through d_cosim
{chr(10).join(logic_deck_lines(b.vdd))}"""
    stop = t_stop_max()
    vectors = ["v(tap0)", "v(tap2)", "v(tap4)", "v(tap6)", "v(cnt_en)", "v(cnt_clr)", "v(cnt_clk)", "v(vctrl)",
               "v(vcal)", "v(done_u)"]
    ctl = control(stop, tmax, vectors, "search")
    return b.deck(f"band calibration on transistors, N = {N}, k = {K}", body, ctl), stop


def control(stop, tmax, vectors, name):
    """From every node at 0 V (uic) until the logic's done, or `stop`; tneed_s is the end that the run must
    reach (done's time, else stop); NAME.dat holds the vectors, NAME.vcd the logic's outputs."""
    digital = [f"{n}_d" for n in OUT_BITS]
    return (f"stop when v(done_u) > 0.5\n"
            f"tran {tmax / 2:.4g} {stop:.6g} 0 {tmax:.4g} uic\n"
            f"let tend = time[length(time)-1]\n"
            f"echo tend_s = $&tend\n"
            f"let dn = v(done_u)[length(time)-1]\n"
            f"if dn > 0.5\n  let tneed = tend\nelse\n  let tneed = {stop:.6g}\nend\n"
            f"echo tneed_s = $&tneed\n"
            f"set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"wrdata {name}.dat {' '.join(vectors)}\n"
            f"eprvcd {' '.join(digital)} > {name}.vcd")


# ---- the logic's library ----
def build_logic(b):
    """The wrapper and sb_cal's sources Verilated by vlnggen into the run folder (never committed). vlnggen names
    its library after the first source ending in .v, so the wrapper is linked in as sb_cal_tb.v (read as
    SystemVerilog, -sv)."""
    if not VLNGGEN.is_file():
        raise BenchError(f"{VLNGGEN} is missing (ngspice's vlnggen script)")
    link = b.dir / "sb_cal_tb.v"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT / WRAPPER)
    lib = b.dir / LIBRARY
    if lib.exists():
        lib.unlink()
    start = time.time()
    cmd = ["ngspice", "-b", str(VLNGGEN), "--", "-sv", "--top-module", "sb_cal_tb", "sb_cal_tb.v"] + \
          [str(ROOT / f) for f in RTL]
    with open(b.dir / "vlnggen.log", "w") as log:
        done = subprocess.run(cmd, cwd=b.dir, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    text = (b.dir / "vlnggen.log").read_text(errors="replace")
    if done.returncode != 0 or not lib.is_file() or re.search(r"^%Error", text, re.M):
        raise BenchError(f"vlnggen did not build {LIBRARY} (exit {done.returncode}); see {b.dir / 'vlnggen.log'}")
    b.note(f"logic: {LIBRARY} built by vlnggen in {time.time() - start:.1f} s")


# ---- the logic's record (eprvcd) ----
def read_vcd(text):
    """A VCD of one-bit wires: {name: [(t_s, bit), ...]} in time order, $dumpvars at t = 0; x and z are refused
    (the two-state logic gives none), as are an unknown id, a value before the first time stamp or $dumpvars and
    a missing $timescale."""
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    m = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not m:
        raise BenchError("vcd: no $timescale")
    scale = int(m.group(1)) * units[m.group(2)]
    names = dict(re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    if not names:
        raise BenchError("vcd: no one-bit wires declared")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise BenchError("vcd: no $enddefinitions")
    waves = {n: [] for n in names.values()}
    t = None
    for line in body[1].split("\n")[1:]:
        line = line.strip()
        if line.startswith("$dumpvars") and t is None:
            t = 0.0                              # the initial values
        if not line or line.startswith("$"):
            continue
        if line[0] == "#" and line[1:].isdigit():
            t = int(line[1:]) * scale
            continue
        if line[0] not in "01" or line[1:] not in names:
            raise BenchError(f"vcd: garbled line {line!r}")
        if t is None:
            raise BenchError(f"vcd: a value before the first time stamp: {line!r}")
        waves[names[line[1:]]].append((t, int(line[0])))
    return waves


def logic_waves(text):
    """The logic's outputs from the search's VCD (nodes NAME_d), by their names in OUT_BITS; every one needed."""
    waves = read_vcd(text)
    missing = [n for n in OUT_BITS if f"{n}_d" not in waves]
    if missing:
        raise BenchError(f"vcd: no {', '.join(missing[:4])}{' ..' if len(missing) > 4 else ''}")
    return {n: waves[f"{n}_d"] for n in OUT_BITS}


def states(waves):
    """The logic's outputs after each time stamp: [(t, {name: bit})], every name known from the first stamp on."""
    times = sorted({t for w in waves.values() for t, _ in w})
    if not times:
        raise BenchError("vcd: no value changes")
    cur, out, idx = {}, [], {n: 0 for n in waves}
    for t in times:
        for n, w in waves.items():
            while idx[n] < len(w) and w[idx[n]][0] == t:
                cur[n] = w[idx[n]][1]
                idx[n] += 1
        out.append((t, dict(cur)))
    missing = [n for n in waves if n not in out[0][1]]
    if missing:
        raise BenchError(f"vcd: no initial value of {', '.join(missing)}")
    return out


def word(state, prefix, width):
    return sum(state[f"{prefix}{i}"] << i for i in range(width))


def trials(snaps):
    """The reads of the search: at each change of `reads`, the count the logic read (n), the trial's code (the
    band just before that edge), the read's time and whether it was void. Returns the reads in order and the
    end: (t_done, final code, err) at done's first rise, or None."""
    out, end = [], None
    prev = snaps[0][1]
    for t, s in snaps[1:]:
        r0, r1 = word(prev, "reads", 4), word(s, "reads", 4)
        if r1 != r0:
            if r1 != (r0 + 1) % 16:
                raise BenchError(f"logic: reads went from {r0} to {r1} at {t * 1e9:.3f} ns (a read lost)")
            out.append(dict(t=t, code=word(prev, "band", 6), n=word(s, "n", 13), void=s["void"]))
        if s["done"] and not prev["done"] and end is None:
            end = (t, word(s, "band", 6), s["err"])
        prev = s
    return out, end


def last_search(reads):
    """The trials of the last search: from the last read of code 32 (every search's first trial; no later trial
    of a search is 32: trial i sets bit 6 - i). A search that ends holds six, none void."""
    starts = [i for i, r in enumerate(reads) if r["code"] == CODE_START]
    if not starts:
        raise BenchError("logic: no trial at code 32")
    last = reads[starts[-1]:]
    if len(last) != TRIALS or any(r["void"] for r in last):
        raise BenchError(f"logic: the last search holds {len(last)} trials"
                         f"{' with a void window' if any(r['void'] for r in last) else ''}, not {TRIALS}")
    return last


# ---- the count against the ring ----
def windows(t, en, vdd):
    """The counting windows: (rise, fall) of en through vdd/2, in order; a window still open at the end is refused."""
    up = measure.rises(t, en, vdd / 2)
    down = measure.falls(t, en, vdd / 2)
    if len(up) != len(down) or np.any(down <= up) or np.any(up[1:] <= down[:-1]):
        raise BenchError(f"en: {len(up)} rises and {len(down)} falls do not pair into windows")
    return list(zip(up, down))


def true_count(t, taps, vdd, lo, hi):
    """Quarter edges of the ring in (lo, hi]: rising edges of tap0, tap2, tap4 and tap6."""
    return int(sum(len(measure.rises(t, v, vdd / 2, lo, hi)) for v in taps))


def count_deviation(counts, edges):
    """The largest |count read - quarter edges| over the trials; one of each a trial."""
    if len(counts) != len(edges) or not counts:
        raise BenchError(f"{len(counts)} counts and {len(edges)} quarter-edge counts")
    return max(abs(int(a) - int(b)) for a, b in zip(counts, edges))


def expected_count(f, k=K, fref=FREF):
    """Quarter cycles of f in k reference periods."""
    return 4 * f * k / fref


# ---- the model's choice ----
def band_table_json(corner, vdd, vcal, f_vcal):
    if len(f_vcal) != 64 or not all(math.isfinite(f) and f > 0 for f in f_vcal):
        raise BenchError("band table: 64 positive frequencies needed")
    return json.dumps({"generated": f"bench cal at {corner}, {time.strftime('%Y-%m-%d %H:%M')}: f at vcal by code",
                       "corner": corner, "vdd": vdd, "fref_hz": FREF, "vcal_v": vcal,
                       "f_vcal_hz": [float(f) for f in f_vcal]}, indent=1) + "\n"


def parse_calsearch(text):
    """`sbmodel T.json calsearch` output: code, closed and cal_err, each once, integers."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"^\s*(code|closed|cal_err)\s*=\s*(\S+)\s*$", line)
        if not m:
            continue
        if m.group(1) in found:
            raise BenchError(f"sbmodel calsearch printed {m.group(1)} twice")
        if not re.fullmatch(r"-?\d+", m.group(2)):
            raise BenchError(f"sbmodel calsearch: {m.group(1)} = {m.group(2)} is not an integer")
        found[m.group(1)] = int(m.group(2))
    missing = [k for k in ("code", "closed", "cal_err") if k not in found]
    if missing:
        raise BenchError(f"sbmodel calsearch printed no {', '.join(missing)}")
    if not 0 <= found["code"] <= 63:
        raise BenchError(f"sbmodel calsearch: code {found['code']}")
    return found


def model_choice(b, table, program=model.SBMODEL, phases=8):
    """The model's code on the band table, N and k as the transistors', at oscillator start phases 0, 1/8, ..:
    the code at phase 0 and every phase's code."""
    if not Path(program).is_file():
        done = subprocess.run(["make", "model"], cwd=ROOT, stdout=open(b.dir / "make_model.log", "w"),
                              stderr=subprocess.STDOUT)
        if done.returncode != 0 or not Path(program).is_file():
            raise BenchError(f"make model failed (exit {done.returncode}); see {b.dir / 'make_model.log'}")
    codes = []
    for ph in range(phases):
        cmd = [str(program), str(table), "calsearch", "--n", str(N), "--k", str(K), "--phase", f"{ph / phases:g}"]
        try:
            done = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"sbmodel calsearch: {error}")
        (b.dir / f"calsearch_{ph}.log").write_text(done.stdout + done.stderr)
        if done.returncode not in (0, 1):
            raise BenchError(f"sbmodel calsearch: exit {done.returncode}; see {b.dir / f'calsearch_{ph}.log'}")
        r = parse_calsearch(done.stdout)
        if (done.returncode == 0) != bool(r["closed"]):
            raise BenchError(f"sbmodel calsearch: exit {done.returncode} with closed = {r['closed']}")
        codes.append(r)
    b.note("model: codes by start phase " + " ".join(
        f"{ph}/{phases}:{r['code']}{' cal_err' if r['cal_err'] else ''}{'' if r['closed'] else ' not closed'}"
        for ph, r in enumerate(codes)))
    return codes[0], codes


def match(f_vcal, code_cal, code_model, err_cal, err_model, k=K, fref=FREF):
    """1 when the transistors' code equals the model's, or lies within one resolution step f_ref / k of it by the
    band table's frequencies, and both end alike (error flag)."""
    if err_cal != err_model:
        return 0
    step = fref / k
    return int(code_cal == code_model or abs(f_vcal[code_cal] - f_vcal[code_model]) <= step * (1 + 1e-9))


# ---- the bench ----
def band_table(b):
    """f at vcal for codes 0..63: bench model's two ring runs (model.vcal_plan, model.osc_run)."""
    codes = list(range(64))
    dur, _ = model.vcal_plan(codes)
    parts = model.split(codes, dur, 2)
    cost = {}

    def job(k, part):
        d, w = model.vcal_plan(part)
        name = f"vcal_{'ab'[k]}"
        out, _, s = model.osc_run(b, name, f"ring at codes {part[0]}..{part[-1]}, vctrl = vcal", part,
                                  [None] * len(part), d, w)
        cost[name] = s
        return out
    return parts, job, cost


def cal(b, jobs=2, tmax=TMAX_CAL):
    t_all = time.time()
    b.note(f"bench cal at {b.corner}: vdd = {b.vdd} V, temp = {b.temp} C, rscale = {b.rscale}, cscale = {b.cscale}, "
           f"wirex = {b.wirex}; N = {N}, k = {K}, from code {CODE_START}; step at most {tmax * 1e12:g} ps")
    build_logic(b)
    text, stop = search_deck(b, tmax)
    parts, vcal_job, cost = band_table(b)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        search = pool.submit(b.run, "search", text, None, MINUTES)
        vcal = [pool.submit(vcal_job, k, part) for k, part in enumerate(parts)]
        res = vcal[0].result() + vcal[1].result()
        seconds = search.result()
    cost["search"] = seconds
    for name, s in sorted(cost.items()):
        b.note(f"cost: run {name} {s:.1f} s")

    # the band table
    f_vcal = [r[0] for r in res]
    vcal = float(np.mean([r[2] for r in res]))
    for c in range(64):
        b.note(f"  f(code {c}, vcal {res[c][2]:.4f} V) = {f_vcal[c] / 1e9:.5f} GHz")
    if any(f_vcal[c + 1] >= f_vcal[c] for c in range(63)):
        raise BenchError("vcal runs: f does not fall with the code")

    # the transistors' search
    snaps = states(logic_waves((b.dir / "search.vcd").read_text(errors="replace")))
    reads, end = trials(snaps)
    for r in reads:
        b.note(f"search: read at {r['t'] * 1e9:.3f} ns, trial code {r['code']}, count {r['n']} "
               f"(table {expected_count(f_vcal[r['code']]):.1f}){', VOID' if r['void'] else ''}")
    if end is None:
        raise BenchError(f"run search: the logic's done never rose by {stop * 1e9:.1f} ns ({len(reads)} reads)")
    t_done, code, err = end
    last = last_search(reads)
    d = b.data("search.dat")
    t = d["time"]
    win = windows(t, d["v(cnt_en)"], b.vdd)
    if len(win) != len(reads):
        raise BenchError(f"run search: {len(win)} counting windows on cnt_en for {len(reads)} reads")
    taps = [d[f"v(tap{j})"] for j in (0, 2, 4, 6)]
    for r, (lo, hi) in zip(reads, win):
        nt = true_count(t, taps, b.vdd, lo, hi)
        r["true"] = nt
        vc = d["v(vctrl)"][(t > lo) & (t < hi)] - d["v(vcal)"][(t > lo) & (t < hi)]
        b.note(f"search: window {lo * 1e9:.3f}..{hi * 1e9:.3f} ns ({(hi - lo) * 1e9:.3f} ns): quarter edges {nt}, "
               f"logic read {r['n']}; vctrl - vcal {vc.min() * 1e6:+.1f}..{vc.max() * 1e6:+.1f} uV")
    with open(b.dir / "trials.csv", "w") as f:
        f.write(f"# bench cal at {b.corner}, {time.strftime('%Y-%m-%d %H:%M', time.gmtime())} UTC: each read of the "
                f"search (N = {N}, k = {K}, target {4 * N * K}); "
                f"table: 4 f(code, vcal) k / f_ref from runs vcal_a, vcal_b\n")
        f.write("read,t_ns,code,count,quarter_edges,table_count,void\n")
        for i, r in enumerate(reads, 1):
            f.write(f"{i},{r['t'] * 1e9:.4f},{r['code']},{r['n']},{r['true']},"
                    f"{expected_count(f_vcal[r['code']]):.3f},{r['void']}\n")
    b.note(f"search: done at {t_done * 1e9:.3f} ns: code {code}{', cal_err' if err else ''}; "
           f"{len(reads)} reads in {len(reads) // TRIALS + (len(reads) % TRIALS > 0)} search(es); "
           f"{seconds:.0f} s for {t_done * 1e9:.1f} ns ({seconds / (t_done * 1e9):.2f} s a ns)")

    # the model's choice on the same table
    table = b.dir / "band_table.json"
    table.write_text(band_table_json(b.corner, b.vdd, vcal, f_vcal))
    mc, _ = model_choice(b, table)
    ok = match(f_vcal, code, mc["code"], err, mc["cal_err"])
    b.note(f"match: transistors code {code} ({f_vcal[code] / 1e9:.5f} GHz), model code {mc['code']} "
           f"({f_vcal[mc['code']] / 1e9:.5f} GHz), step f_ref/k = {FREF / K / 1e6:g} MHz: {ok}")

    b.figure("cal_code", code, "search", "{:d}")
    for i, r in enumerate(last, 1):
        b.figure(f"cal_count_{i}", r["n"], "search", "{:d}")
    b.figure("cal_err", err, "search", "{:d}")
    b.figure("cal_reads", len(reads), "search", "{:d}")
    b.figure("cal_count_dev_max", count_deviation([r["n"] for r in reads], [r["true"] for r in reads]), "search",
             "{:d}")
    b.figure("model_code", mc["code"], "vcal and sbmodel calsearch", "{:d}")
    b.figure("f_cal_ghz", f_vcal[code] / 1e9, "vcal", "{:.5f}")
    b.figure("f_model_ghz", f_vcal[mc["code"]] / 1e9, "vcal", "{:.5f}")
    b.figure("cal_match", ok, "search, vcal and sbmodel calsearch", "{:d}")
    b.figure("search_s", seconds, "search", "{:.0f}")
    b.note(f"bench cal: {time.time() - t_all:.0f} s in all")
