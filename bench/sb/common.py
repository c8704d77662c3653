# ----------------------------------------------------------------------------
# common: what bench model's block runs and its noise runs share
# ----------------------------------------------------------------------------
# echoed          a number that a run's log echoes as `name = value`
# run_op_retry    one deck, once more from vcal = vdd/2 when its operating point fails
# run_pool        jobs at most two at a time
# SBMODEL         the loop model's program; parse_figures reads what it prints
import math
import re
from concurrent.futures import ThreadPoolExecutor

from .bench import ROOT, BenchError

SBMODEL = ROOT / "model" / "build" / "sbmodel"
OP_FAILED = re.compile(r"operating point could not|Transient op failed|DC solution failed", re.I)


def echoed(log, name, run):
    """The last `name = value` line of a run's log: a finite number."""
    m = re.findall(rf"^{name} = (\S+)", log, re.M)
    if not m:
        raise BenchError(f"run {run} printed no {name}")
    try:
        value = float(m[-1])
    except ValueError:
        raise BenchError(f"run {run}: {name} = {m[-1]} is not a number")
    if not math.isfinite(value):
        raise BenchError(f"run {run}: {name} = {m[-1]}")
    return value


def run_op_retry(b, name, title, body, ctl, stop):
    """One deck; when its operating point fails, once more with vcal's node set to vdd/2 for the op's first
    solution: at ff (-40 C) the op of the ring and bias turned NaN for one deck and converged for a near-identical
    one (doc/failures.md, Model bench). Any other failure stands."""
    try:
        return b.run(name, b.deck(title, body, ctl), stop)
    except BenchError as error:
        if not OP_FAILED.search(str(error)):
            raise
        b.note(f"run {name}: {error}; run again with .nodeset v(vcal) = vdd/2")
        return b.run(name, b.deck(title + ", op from vcal = vdd/2", body + f"\n.nodeset v(vcal)={b.vdd / 2:.6g}", ctl),
                     stop)


def run_pool(jobs, workers=2):
    """Jobs (name, function) at most `workers` at a time, in order of submission; the first failure stands."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(name, pool.submit(fn)) for name, fn in jobs]
        return {name: fut.result() for name, fut in futures}


def parse_figures(text, names):
    """`name = number` lines of sbmodel; every name asked for must be there, once, and a finite number."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            raise BenchError(f"sbmodel: {m.group(1)} = {m.group(2)} is not a number")
        if m.group(1) in found:
            raise BenchError(f"sbmodel printed {m.group(1)} twice")
        found[m.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"sbmodel printed no {', '.join(missing)}")
    bad = [n for n in names if not math.isfinite(found[n])]
    if bad:
        raise BenchError(f"sbmodel printed {', '.join(f'{n} = {found[n]}' for n in bad)}")
    return found
