#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wires: the doubled-wire report's tables from run folders
# ----------------------------------------------------------------------------
"""Tables of every ring, bank and loop-model margin at wirex = 1 and 2, corner by corner.

    tools/wires.py MANIFEST ROOT=DIR [ROOT=DIR ...]            prints the tables (Markdown)
    tools/wires.py MANIFEST ROOT=DIR ... --write DOC           replaces the part of DOC between the two markers

MANIFEST is a CSV file (lines starting with # are comments) with the columns bench, corner, wirex, source, run:
    source  ROOT:PATH       a bench's log under the folder given as ROOT=DIR; every line `name = number` is a figure
                            (a name printed twice keeps its last value: bench model prints rounded, then full figures)
            figures: a=1 b=2  figures written out, for a run whose folder is not kept (bench ring)
    run     the run that made the figures, as the document names it
Every margin below needs its bench at every corner listed and at both wire loads: a missing row, file or figure,
or a figure that is not a number, stops the generator (exit 1) and writes nothing.
The band-shift table reads osc_table.csv beside each osc log: f at vcal (level 2) of codes 1, 7, 16, 32 and 63.
"""
import csv
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
BEGIN = "<!-- tools/wires.py: begin -->"
END = "<!-- tools/wires.py: end -->"
SHIFT_CODES = (1, 7, 16, 32, 63)
VCAL_LEVEL = "2"

# margin: (key, bench.figure, text, unit, min, max, corners, digits)
MARGINS = [
    ("range_high", "osc.f_hi_ghz", "f(1, vcal): range top", "GHz", 5.0, None, CORNERS, 3),
    ("range_low", "osc.f_lo_ghz", "f(63, vcal): range bottom", "GHz", None, 4.0, CORNERS, 3),
    ("bank_high_guard", "osc.hi_guard_mhz", "f(1, vcal) - 5031 MHz", "MHz", 0.0, None, CORNERS, 1),
    ("bank_low_guard", "osc.lo_guard_mhz", "3969 MHz - f(63, vcal)", "MHz", 0.0, None, CORNERS, 1),
    ("band_overlap", "osc.overlap_min_mhz", "least overlap, bands 1..62", "MHz", 15.6, None, CORNERS, 1),
    ("bank_monotonic", "osc.mono_min_mhz", "least fall of f(vcal) a code", "MHz", 0.0, None, CORNERS, 2),
    ("bank_headroom", "osc.headroom_min_mhz", "least band headroom spare", "MHz", 30.0, None, CORNERS, 1),
    ("vco_gain_vcal", "osc.kvf_vcal_mid", "Kv/f at vcal, band nearest 4.5 GHz", "1/V", 0.33, 0.40, ("tt",), 4),
    ("vco_gain_span_low", "osc.kvf_span_min", "least Kv/f over the span", "1/V", 0.288, None, CORNERS, 4),
    ("vco_gain_span_high", "osc.kvf_span_max", "greatest Kv/f over the span", "1/V", None, 0.432, CORNERS, 4),
    ("vco_gain_window_floor", "osc.kvf_win_min", "least Kv/f over the window", "1/V", 0.18, None, CORNERS, 4),
    ("phase_spacing", "ring.spacing_err_ps", "spacing error, 3 sigma", "ps", None, 2.5, CORNERS, 3),
    ("duty_low", "ring.duty_min_pct", "lowest duty, 3 sigma", "%", 47.0, None, CORNERS, 3),
    ("duty_high", "ring.duty_max_pct", "highest duty, 3 sigma", "%", None, 53.0, CORNERS, 3),
    ("duty_buf_low", "duty.duty_min_pct", "lowest duty, no mismatch", "%", 49.0, None, CORNERS, 3),
    ("duty_buf_high", "duty.duty_max_pct", "highest duty, no mismatch", "%", None, 51.0, CORNERS, 3),
    ("vco_supply", "osc_supply.supply_ratio_max", "supply / vctrl sensitivity", "", None, 1.0, CORNERS, 3),
    ("vco_pd_current", "osc_supply.pd_idd_ua", "current in power-down", "uA", None, 10.0, CORNERS, 3),
    ("bandwidth_low", "model.bw_min_mhz", "least unity-gain frequency", "MHz", 7.0, None, CORNERS, 3),
    ("bandwidth_high", "model.bw_max_mhz", "greatest unity-gain frequency", "MHz", None, 13.0, CORNERS, 3),
    ("phase_margin", "model.pm_min_deg", "least phase margin", "deg", 50.0, None, CORNERS, 2),
    ("span_bandwidth_low", "model.span_bw_min_mhz", "least unity-gain f over the span", "MHz", 7.0, None, CORNERS, 3),
    ("span_bandwidth_high", "model.span_bw_max_mhz", "greatest unity-gain f over the span", "MHz", None, 13.0,
     CORNERS, 3),
    ("span_phase_margin", "model.span_pm_min_deg", "least phase margin over the span", "deg", 50.0, None, CORNERS, 2),
    ("span_gain_low", "model.gain_span_min", "least Icp R1 Kv/f over the span", "", 0.2067, None, CORNERS, 4),
    ("span_gain_high", "model.gain_span_max", "greatest Icp R1 Kv/f over the span", "", None, 0.31, CORNERS, 4),
    ("pfd_reset_up, pfd_reset_dn", "model.t_reset_ps", "pfd reset pulse (model's pfd run)", "ps", 30.0, 60.0,
     CORNERS, 2),
    ("pfd_t_ld", "model.t_ld_ps", "t_ld, ref to upl's sampling edge (model's pfd run)", "ps", 70.0, 130.0,
     CORNERS, 2),
    ("lock_time", "model.lock_ns", "lock from reset", "ns", None, 1500.0, CORNERS, 0),
    ("relock_time", "model.relock_ns", "relock after reference loss", "ns", None, 600.0, CORNERS, 0),
]

# where the margins sit: (bench.figure, text, unit, digits), no limit
PLACES = [
    ("osc.code_5g", "band nearest 5.0 GHz at vcal (osc)", "", 0),
    ("osc.kvf_vcal_code", "band nearest 4.5 GHz at vcal (osc)", "", 0),
    ("osc.overlap_min_code", "band k of the least overlap, k / k+1 (osc)", "", 0),
    ("osc.mono_min_code", "code of the least fall (osc)", "", 0),
    ("osc.headroom_min_code", "band k of the least headroom, k / k+1 (osc)", "", 0),
    ("duty.duty_f_ghz", "f of the no-mismatch duty run (duty)", "GHz", 3),
    ("ring.code", "code of the mismatch run (ring)", "", 0),
    ("ring.vctrl_v", "vctrl of 5.0 GHz in it (ring)", "V", 4),
    ("model.code_n20", "code of N = 20 at vcal (model)", "", 0),
    ("model.kvf_n20", "Kv/f there (model)", "1/V", 4),
    ("model.div_delay_ps", "divider delay (model)", "ps", 2),
]

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class WiresError(Exception):
    pass


def figures_of(text, origin):
    """Every `name = value` line of a log; the last of a name wins. Values that are not numbers stay as text."""
    found = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if m:
            try:
                value = float(m.group(2))
            except ValueError:
                value = m.group(2)
            found[m.group(1)] = value
    if not found:
        raise WiresError(f"{origin}: no line `name = number`")
    return found


def literal(text, origin):
    found = {}
    for part in text.split():
        name, sep, value = part.partition("=")
        if not sep or not name:
            raise WiresError(f"{origin}: `{part}` is not name=value")
        try:
            found[name] = float(value)
        except ValueError:
            raise WiresError(f"{origin}: {name} = `{value}` is not a number") from None
    if not found:
        raise WiresError(f"{origin}: no figures")
    return found


def read_manifest(path, roots):
    """{(bench, corner, wirex): {"figures", "run", "folder"}} from the manifest."""
    runs = {}
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
        reader = csv.DictReader(lines)
        if reader.fieldnames != ["bench", "corner", "wirex", "source", "run"]:
            raise WiresError(f"{path}: columns must be bench,corner,wirex,source,run (found {reader.fieldnames})")
        for number, row in enumerate(reader, start=1):
            origin = f"{path}, run {number}"
            if None in row.values() or not all(row[k].strip() for k in ("bench", "corner", "wirex", "source", "run")):
                raise WiresError(f"{origin}: a column is empty or missing")
            if row["corner"] not in CORNERS or row["wirex"] not in ("1", "2"):
                raise WiresError(f"{origin}: corner {row['corner']} or wirex {row['wirex']} is not known")
            key = (row["bench"], row["corner"], int(row["wirex"]))
            if key in runs:
                raise WiresError(f"{origin}: {key} is listed twice")
            source = row["source"].strip()
            folder = None
            if source.startswith("figures:"):
                found = literal(source[len("figures:"):], origin)
            else:
                root, sep, rest = source.partition(":")
                if not sep or root not in roots:
                    raise WiresError(f"{origin}: source {source} names no root given as ROOT=DIR")
                log = Path(roots[root]) / rest
                if not log.is_file():
                    raise WiresError(f"{origin}: {log} is missing")
                found = figures_of(log.read_text(errors="replace"), str(log))
                folder = log.parent
            runs[key] = {"figures": found, "run": row["run"].strip(), "folder": folder}
    return runs


def value(runs, figure, corner, wirex):
    bench, name = figure.split(".")
    run = runs.get((bench, corner, wirex))
    if run is None:
        raise WiresError(f"no run of bench {bench} at {corner}, wirex {wirex} in the manifest")
    if name not in run["figures"]:
        raise WiresError(f"{run['run']}: bench {bench} at {corner}, wirex {wirex} printed no {name}")
    v = run["figures"][name]
    if isinstance(v, str) or not math.isfinite(v):
        raise WiresError(f"{run['run']}: {name} = {v} is not a number")
    return v


def meets(v, lo, hi):
    return (lo is None or v >= lo) and (hi is None or v <= hi)


def limit_text(lo, hi):
    if lo is not None and hi is not None:
        return f"{lo:g} .. {hi:g}"
    return f">= {lo:g}" if lo is not None else f"<= {hi:g}"


def spare(v, lo, hi):
    """Distance to the nearer limit, positive inside."""
    return min(x for x in ((v - lo) if lo is not None else math.inf, (hi - v) if hi is not None else math.inf))


def judge(runs):
    """One entry a margin and corner: the two figures, the move and the verdicts."""
    rows = []
    for key, figure, text, unit, lo, hi, corners, digits in MARGINS:
        for corner in corners:
            w1, w2 = value(runs, figure, corner, 1), value(runs, figure, corner, 2)
            ok1, ok2 = meets(w1, lo, hi), meets(w2, lo, hi)
            rows.append({"key": key, "figure": figure, "text": text, "unit": unit, "lo": lo, "hi": hi,
                         "corner": corner, "digits": digits, "w1": w1, "w2": w2, "move": w2 - w1,
                         "rel_pct": 100.0 * (w2 - w1) / abs(w1) if w1 else math.nan,
                         "spare_move": spare(w2, lo, hi) - spare(w1, lo, hi),
                         "ok1": ok1, "ok2": ok2, "only_w2": ok1 and not ok2})
    return rows


def verdict(ok1, ok2):
    if ok1 and ok2:
        return "met"
    if ok1:
        return "**missed with doubled wires only**"
    if ok2:
        return "met with doubled wires only"
    return "missed at both"


def fmt(v, digits):
    return f"{v:.{digits}f}"


def band_shift(runs, corner):
    """f(code, vcal) at both wire loads from osc_table.csv beside each osc log."""
    out = []
    tables = []
    for w in (1, 2):
        run = runs.get(("osc", corner, w))
        if run is None or run["folder"] is None:
            raise WiresError(f"no osc folder at {corner}, wirex {w}: the band-shift table needs osc_table.csv")
        path = run["folder"] / "osc_table.csv"
        if not path.is_file():
            raise WiresError(f"{path} is missing")
        table = {}
        with path.open(newline="") as handle:
            for entry in csv.DictReader(handle):
                try:
                    if entry["level"] == VCAL_LEVEL:
                        table[int(entry["code"])] = float(entry["f_ghz"])
                except (KeyError, TypeError, ValueError):
                    raise WiresError(f"{path}: garbled line {entry}") from None
        tables.append(table)
    for code in SHIFT_CODES:
        if code not in tables[0] or code not in tables[1]:
            raise WiresError(f"osc_table.csv at {corner} has no f of code {code} at vcal")
        f1, f2 = tables[0][code], tables[1][code]
        out.append((code, f1, f2, 100.0 * (f2 - f1) / f1, 100.0 * (f1 / f2 - 1.0)))
    return out


def render(runs):
    rows = judge(runs)
    lines = []
    for corner in CORNERS:
        lines += [f"### {corner}", "",
                  "| margin (row) | limit | unit | wirex 1 | wirex 2 | move | move % | spare's move | verdict |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for r in (x for x in rows if x["corner"] == corner):
            d = r["digits"]
            rel = "-" if math.isnan(r["rel_pct"]) else f"{r['rel_pct']:+.1f}"
            lines.append(f"| {r['text']} ({r['key']}) | {limit_text(r['lo'], r['hi'])} | {r['unit']} | "
                         f"{fmt(r['w1'], d)} | {fmt(r['w2'], d)} | {r['move']:+.{d}f} | {rel} | "
                         f"{r['spare_move']:+.{d}f} | {verdict(r['ok1'], r['ok2'])} |")
        lines += ["", f"Where the margins sit at {corner}:", "", "| place | unit | wirex 1 | wirex 2 |", "|---|---|---|---|"]
        for figure, text, unit, d in PLACES:
            lines.append(f"| {text} | {unit} | {fmt(value(runs, figure, corner, 1), d)} | "
                         f"{fmt(value(runs, figure, corner, 2), d)} |")
        lines += ["", f"Runs at {corner}:", ""]
        for bench in ("osc", "osc_supply", "duty", "ring", "model"):
            for w in (1, 2):
                run = runs.get((bench, corner, w))
                if run is not None:
                    lines.append(f"- {bench}, wirex {w}: {run['run']}")
        lines.append("")
    lines += ["### f(code, vcal) with single and doubled wires (bench osc)", "",
              "| corner | code | wirex 1, GHz | wirex 2, GHz | move % | added load, % of the node's (f1/f2 - 1) |",
              "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for code, f1, f2, rel, dc in band_shift(runs, corner):
            lines.append(f"| {corner} | {code} | {f1:.4f} | {f2:.4f} | {rel:+.2f} | {dc:.2f} |")
    lines.append("")
    only = [r for r in rows if r["only_w2"]]
    return "\n".join(lines), only


def main(argv):
    args = list(argv)
    write = None
    if "--write" in args:
        i = args.index("--write")
        if i + 1 >= len(args):
            raise WiresError("--write needs a file")
        write = Path(args[i + 1])
        del args[i:i + 2]
    if not args:
        raise WiresError("usage: tools/wires.py MANIFEST ROOT=DIR ... [--write DOC]")
    manifest, roots = args[0], {}
    for a in args[1:]:
        name, sep, folder = a.partition("=")
        if not sep or not name or not folder:
            raise WiresError(f"`{a}` is not ROOT=DIR")
        roots[name] = folder
    text, only = render(read_manifest(manifest, roots))
    for r in only:
        print(f"tools/wires.py: {r['key']} at {r['corner']} missed with doubled wires only: "
              f"{r['w2']:.{r['digits']}f} {r['unit']} against {limit_text(r['lo'], r['hi'])}", file=sys.stderr)
    if write is None:
        print(text)
        return 0
    doc = write.read_text()
    if doc.count(BEGIN) != 1 or doc.count(END) != 1 or doc.index(BEGIN) > doc.index(END):
        raise WiresError(f"{write}: needs one `{BEGIN}` and, after it, one `{END}`")
    head, rest = doc.split(BEGIN)
    _, tail = rest.split(END)
    write.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except WiresError as e:
        sys.exit(f"tools/wires.py: {e}")
