#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings: block benches at the four crossings of the corners
# ----------------------------------------------------------------------------
"""Runs the block decks at the four crossings of the corners, outside CI, and writes doc/crossings.md.

    tools/crossings.py run [--jobs 3] [--set NAME] [--src DIR --rev COMMIT] [BENCH ...]
                                                      run (again) the benches named, or all of BENCHES
    tools/crossings.py table --set NAME[=SRC[:TITLE]] ...   write doc/crossings.md from the sets of runs kept in
                                                      build/crossings/NAME/, each set a section

crossings (design review R3-12; the corner's other parameters as in signoff/saved_band.limits.toml):
    sc   slow-cold   SS devices, -40 C, 0.665 V, R and C +20% (corner ss at temp = -40)
    fh   fast-hot    FF devices, 125 C, 0.665 V, R and C -20% (corner ff at temp = 125, vdd = 0.665)
    slr  slow, low RC  SS devices, 125 C, 0.665 V, R and C -20% (corner ss at rscale = cscale = 0.8)
    fhr  fast, high RC FF devices, -40 C, 0.735 V, R and C +20% (corner ff at rscale = cscale = 1.2)
Each run is written as tools/hand writes one (models, .temp, .param, then the deck), in
build/crossings/BENCH-X/, with ngspice one-threaded; a bench's post script runs with SIGNOFF_DIR on that folder.
A run whose log shows an abort, a too-small time step or an error counts as failed, whatever it printed.
results.json in build/crossings/SET/ keeps each run's figures, its date and the commit of the files it read.
"""
import argparse
import concurrent.futures as cf
import datetime
import glob
import json
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
OUT = os.path.join(ROOT, "build", "crossings")
RESULTS = os.path.join(OUT, "results.json")
CORNER_PARAMS = {"temp", "vdd", "rscale", "cscale", "wirex"}   # rows at these are corners of their own, not re-run

# name: (label, models, vdd, temp, rscale, cscale)
CROSSINGS = {
    "sc": ("slow-cold: SS, -40 C, 0.665 V, RC +20%", "SS", 0.665, -40, 1.2, 1.2),
    "fh": ("fast-hot: FF, 125 C, 0.665 V, RC -20%", "FF", 0.665, 125, 0.8, 0.8),
    "slr": ("slow, low RC: SS, 125 C, 0.665 V, RC -20%", "SS", 0.665, 125, 0.8, 0.8),
    "fhr": ("fast, high RC: FF, -40 C, 0.735 V, RC +20%", "FF", 0.735, -40, 1.2, 1.2),
}
# each block's shortest bench (design review, issue 6 step 8)
BENCHES = ["bias", "bias_lpf", "pfd", "pfd_dr1", "cp", "lpf", "pfd_cp", "div", "cnt", "ring_start", "osc"]
FAIL_RE = re.compile(r"timestep too small|simulation\(s\) aborted|^\s*error|fatal", re.I | re.M)
FIG_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|-inf)\b",
                    re.I | re.M)


def config():
    """benches and rows of the project's sign-off files"""
    benches, rows = {}, []
    for path in sorted(glob.glob(os.path.join(SRC, "signoff", "saved_band*.toml"))):
        with open(path, "rb") as f:
            data = tomllib.load(f)
        for b in data.get("bench", []):
            benches[b["name"]] = b
        rows += data.get("spec", [])
    return benches, rows


def runs_of(bench, rows):
    """the parameter sets a bench is run at: its plain run and each row's `at` (wirex = 2 is not a crossing)"""
    sets = [{}]
    for r in rows:
        if r["figure"].split(".")[0] != bench:
            continue
        at = {k: v for k, v in r.get("at", {}).items()}
        if not at or CORNER_PARAMS & set(at) or at in sets:
            continue
        sets.append(at)
    return sets


def tag(at):
    return ",".join(f"{k}={v}" for k, v in sorted(at.items())) or "plain"


SRC = ROOT     # where decks and blocks are read from (--src: a snapshot of another commit)
REV = None     # the commit that SRC holds (--rev)


def commit():
    if REV:
        return REV
    return subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True).stdout.strip()


def parse(log, rc=0, post_rc=0):
    """figures printed as `name = number`, and why the run counts as failed (empty: it ran)"""
    figs = {}
    for m in FIG_RE.finditer(log):
        try:
            figs[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    why = []
    if rc != 0:
        why.append(f"ngspice exit {rc}")
    if post_rc != 0:
        why.append(f"post exit {post_rc}")
    for m in FAIL_RE.finditer(log):
        w = m.group(0).strip()
        if w not in why:
            why.append(w)
    return figs, why


def inputs_hash(deck, post):
    """hash of the deck, the files it includes from the project and its post script"""
    import hashlib
    h = hashlib.sha1()
    files = [deck] + ([post.split()[-1]] if post else [])
    with open(os.path.join(SRC, deck)) as f:
        files += re.findall(r"^\s*\.include\s+(spice/\S+)", f.read(), re.M | re.I)
    for name in files:
        path = os.path.join(SRC, name)
        h.update(name.encode())
        if os.path.exists(path):
            with open(path, "rb") as f:
                h.update(f.read())
    return h.hexdigest()[:12]


def run_one(bench, deck, post, x, at):
    label, proc, vdd, temp, rs, cs = CROSSINGS[x]
    name = f"{bench}-{x}" + ("" if not at else "-" + tag(at).replace("=", "_").replace(",", "_"))
    d = os.path.join(OUT, name)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(SRC, deck)) as f:
        lines = f.read().splitlines()[1:]
    lines = [ln for ln in lines if not re.match(r"^\s*\.end\s*$", ln, re.I)]
    head = [f"* {deck} at crossing {x} ({label}), run by tools/crossings.py",
            f".include {PDK}/asap7/models/ngspice/7nm_{proc}.pm",
            f".temp {temp}",
            f".param vdd={vdd} rscale={rs} cscale={cs} wirex=1"]
    head += [f".param {k}={v}" for k, v in at.items()]
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write("\n".join(head + lines + [".end", ""]))
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                f"osdi {PDK}/asap7/models/osdi/bsimcmg.osdi\n"
                f"setcs sourcepath = ( $sourcepath '{SRC}' )\n")
    t0 = datetime.datetime.now()
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
    log = p.stdout + p.stderr
    if post and p.returncode == 0:
        env = dict(os.environ, SIGNOFF_DIR=d, SIGNOFF_CORNER=x, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp),
                   SIGNOFF_RSCALE=str(rs), SIGNOFF_CSCALE=str(cs), SIGNOFF_WIREX="1")
        q = subprocess.run(post.split(), cwd=SRC, env=env, capture_output=True, text=True)
        log += "\n==== post ====\n" + q.stdout + q.stderr
        post_rc = q.returncode
    else:
        post_rc = 0
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write(log)
    figs, why = parse(log, p.returncode, post_rc)
    secs = (datetime.datetime.now() - t0).total_seconds()
    return {"bench": bench, "x": x, "at": at, "inputs": inputs_hash(deck, post), "figures": figs, "failed": "; ".join(why), "date": t0.isoformat(
        timespec="minutes"), "commit": commit(), "seconds": round(secs), "folder": os.path.relpath(d, ROOT)}


def use_set(name):
    global OUT, RESULTS
    OUT = os.path.join(ROOT, "build", "crossings", name)
    RESULTS = os.path.join(OUT, "results.json")


def load():
    if os.path.exists(RESULTS):
        with open(RESULTS) as f:
            return json.load(f)
    return {}


def cmd_run(args):
    global SRC, REV
    use_set(args.set)
    if args.src:
        SRC, REV = os.path.abspath(args.src), args.rev
    benches, rows = config()
    todo = []
    old = load()
    for b in args.benches or BENCHES:
        cfg = benches[b]
        for x in args.x or CROSSINGS:
            for at in runs_of(b, rows):
                prev = old.get(f"{b}|{x}|{tag(at)}")
                if args.changed and prev and not prev["failed"] and prev.get("inputs") == inputs_hash(
                        cfg["deck"], cfg.get("post")):
                    print(f"{b:10s} {x:4s} {tag(at):12s} unchanged since {prev['commit']}, kept", flush=True)
                    continue
                todo.append((b, cfg["deck"], cfg.get("post"), x, at))
    os.makedirs(OUT, exist_ok=True)
    with cf.ThreadPoolExecutor(args.jobs) as pool:
        futs = {pool.submit(run_one, *t): t for t in todo}
        for fu in cf.as_completed(futs):
            r = fu.result()
            res = load()
            res[f"{r['bench']}|{r['x']}|{tag(r['at'])}"] = r
            with open(RESULTS, "w") as f:
                json.dump(res, f, indent=1, sort_keys=True)
            print(f"{r['bench']:10s} {r['x']:4s} {tag(r['at']):12s} {r['seconds']:5d} s "
                  f"{'FAILED: ' + r['failed'] if r['failed'] else 'ran'}", flush=True)


def fmt(v):
    if v is None:
        return "-"
    if abs(v) >= 1000 or (abs(v) < 0.01 and v != 0):
        return f"{v:.3g}"
    return f"{v:.4g}"


def section(name, src, benches):
    """one set's table, its runs and its misses, as markdown lines"""
    global SRC
    SRC = src
    _, rows = config()
    use_set(name)
    res = load()
    out = ["| bench | row | figure | limit | sc | fh | slr | fhr |", "|---|---|---|---|---|---|---|---|"]
    missed = {}
    runs_used = {}
    for b in benches:
        for r in rows:
            bench, fig = r["figure"].split(".", 1)
            if bench != b or CORNER_PARAMS & set(r.get("at", {})) or r.get("stretch"):
                continue
            at = r.get("at", {})
            lim = []
            if "min" in r:
                lim.append(f">= {r['min']}")
            if "max" in r:
                lim.append(f"<= {r['max']}")
            limit = " and ".join(lim) + (f" {r['unit']}" if "unit" in r else "")
            if r.get("corners"):
                limit += f" ({', '.join(r['corners'])} only)"
            cells = []
            for x in CROSSINGS:
                run = res.get(f"{b}|{x}|{tag(at)}")
                if run is None:
                    cells.append("not run")
                    continue
                runs_used[(b, x, tag(at))] = run
                v = run["figures"].get(fig)
                if run["failed"] or v is None:
                    cells.append("**no run**")
                    missed.setdefault(b, {})[x] = "no run"
                    continue
                ok = ("min" not in r or v >= r["min"]) and ("max" not in r or v <= r["max"])
                if not ok and not r.get("corners"):
                    missed.setdefault(b, {}).setdefault(x, set()).add(r["name"]) if not isinstance(
                        missed.get(b, {}).get(x), str) else None
                cells.append(fmt(v) if ok else f"**{fmt(v)} fail**")
            name = r["name"] + (f" ({tag(at)})" if at else "")
            out.append(f"| {b} | {name} | {fig} | {limit} | " + " | ".join(cells) + " |")
    out += ["", "Runs:", "", "| bench | crossing | parameters | date | commit | wall time | result |",
            "|---|---|---|---|---|---|---|"]
    for (b, x, t), run in sorted(runs_used.items()):
        out.append(f"| {b} | {x} | {t} | {run['date'].replace('T', ' ')} | {run['commit']} | {run['seconds']} s | "
                   f"{'failed: ' + run['failed'] if run['failed'] else 'ran to its end'} |")
    out += ["", "Blocks that stop working or miss a row:", ""]
    if missed:
        for b, xs in missed.items():
            parts = []
            for x in CROSSINGS:
                if x in xs:
                    parts.append(f"{x} ({xs[x] if isinstance(xs[x], str) else ', '.join(sorted(xs[x]))})")
            out.append(f"- {b}: " + "; ".join(parts))
    else:
        out.append("- none")
    return out + [""]


def cmd_table(args):
    out = ["# saved-band: block benches at the crossings of the corners", "",
           "Each block's shortest bench, run once outside CI at the four crossings of the corners (design review,",
           "R3-12), by `tools/crossings.py run`; the tables are written from those runs by `tools/crossings.py table`.",
           "A figure in bold missed its row; `no run` marks a run that stopped (abort, too-small step, error) or",
           "printed no such figure. Rows with `at` on a corner parameter (wirex = 2, the pfd's own crossing rows)",
           "are left out; rows that the configuration holds at tt only are shown, marked, and not counted as misses.",
           "", "| crossing | devices | temp | vdd | R and C |", "|---|---|---|---|---|"]
    for x, (label, proc, vdd, temp, rs, cs) in CROSSINGS.items():
        out.append(f"| {x}: {label.split(':')[0]} | {proc} | {temp} C | {vdd} V | x{rs} |")
    out.append("")
    for spec in args.set:
        name, _, rest = spec.partition("=")
        src, _, title = rest.partition(":")
        out += [f"## {title or name}", ""]
        for note in args.note or []:
            if note.startswith(name + "="):
                out += [note[len(name) + 1:], ""]
        out += section(name, os.path.abspath(src) if src else ROOT, args.benches or BENCHES)
    with open(os.path.join(ROOT, args.out), "w") as f:
        f.write("\n".join(out))
    print("\n".join(out))


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("run")
    a.add_argument("benches", nargs="*")
    a.add_argument("--jobs", type=int, default=3)
    a.add_argument("-x", action="append", choices=list(CROSSINGS))
    a.add_argument("--src", help="read decks and blocks from this snapshot (git archive of --rev)")
    a.add_argument("--rev", help="the commit of the snapshot")
    a.add_argument("--changed", action="store_true",
                   help="run only where the deck, its included blocks or its post script changed since the kept run")
    a.add_argument("--set", default="current", help="name of the set of runs (build/crossings/SET/)")
    a.set_defaults(fn=cmd_run)
    t = sub.add_parser("table")
    t.add_argument("benches", nargs="*")
    t.add_argument("--set", action="append", required=True,
                   help="NAME[=SRC[:TITLE]]: a set of runs (build/crossings/NAME/), its rows read from SRC")
    t.add_argument("--out", default="doc/crossings.md")
    t.add_argument("--note", action="append", help="NAME=TEXT: a paragraph under the section of set NAME")
    t.set_defaults(fn=cmd_table)
    args = ap.parse_args()
    args.fn(args)


if __name__ == "__main__":
    sys.exit(main())
