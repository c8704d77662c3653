#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fault_pump_model: model rows, tt pump tables scaled to bench cp
# ----------------------------------------------------------------------------
"""The own test of fault cp_mirror_x2 (`make fault-pump-model`).

    tools/fault_pump_model.py RUN_DIR PARAMS.json [--limits FILE] [--sbmodel PROGRAM]

RUN_DIR is the folder of `signoff sim signoff/saved_band.toml cp --corner tt --out RUN_DIR`; its plain tt run
(RUN_DIR/spec/cp/tt/run.log) gives Icp at isel 01 and vctrl = vdd/2 (icp_ua) and the spread of Icp over the window
(icp_flat_pct). PARAMS.json is the model's tt parameter file (tests/cases/model_tt.json), whose pump tables were
measured at isel 01. Both tables are scaled by measured Icp / the file's Icp at vdd/2 and written to
RUN_DIR/model_tt_scaled.json; `sbmodel FILE figures` then gives bw_min_mhz, bw_max_mhz, pm_min_deg and lock_ns.

A mirror-ratio error scales the sources' current at one density, so the table keeps its shape; the scaling is
refused when the measured spread over the window departs from the file's by more than SHAPE_TOL_PCT points.

Exit 1 with the line "model row bandwidth_high missed: ..." when bw_max_mhz exceeds the max of row bandwidth_high in the
locked limits, 0 when it does not, 2 when the test cannot be made (missing or garbled input, failed run).
"""
import argparse
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CP_FIGURES = ["icp_ua", "icp_flat_pct", "run_complete", "cscale_run", "rscale_run"]
DEFAULT_ISEL = 1            # isel1 isel0 = 01: bench cp's icp_ua
WINDOW_MARGIN = 0.20        # control window [0.20, vdd - 0.20] V (architecture)
SHAPE_TOL_PCT = 1.0         # largest move of the window spread, in points of %, for one scale factor to hold
# model figure -> its locked row; bandwidth_high gates, the others are printed against their limits
MODEL_ROWS = {"bw_min_mhz": "bandwidth_low", "bw_max_mhz": "bandwidth_high", "pm_min_deg": "phase_margin",
              "lock_ns": "lock_time"}
UNITS = {"bw_min_mhz": "MHz", "bw_max_mhz": "MHz", "pm_min_deg": "deg", "lock_ns": "ns"}
GATE = "bw_max_mhz"


class FaultTestError(Exception):
    pass


def number_lines(text, names, source):
    """`name = number` lines of the names asked for: each exactly once, a finite number."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if not m or m.group(1) not in names:
            continue
        if m.group(1) in found:
            raise FaultTestError(f"{source}: {m.group(1)} printed twice")
        try:
            value = float(m.group(2))
        except ValueError:
            raise FaultTestError(f"{source}: {m.group(1)} = {m.group(2)} is not a number")
        if not math.isfinite(value):
            raise FaultTestError(f"{source}: {m.group(1)} = {m.group(2)}")
        found[m.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise FaultTestError(f"{source}: no {', '.join(missing)}")
    return found


def cp_figures(text, source="bench cp"):
    """The plain tt run of bench cp: icp_ua and icp_flat_pct, the run at its end, R and C unscaled."""
    fig = number_lines(text, CP_FIGURES, source)
    if fig["run_complete"] != 1:
        raise FaultTestError(f"{source}: run_complete = {fig['run_complete']:g}: the transient stopped short")
    if fig["rscale_run"] != 1 or fig["cscale_run"] != 1:
        raise FaultTestError(f"{source}: rscale {fig['rscale_run']:g}, cscale {fig['cscale_run']:g}: "
                             "not the plain tt run")
    if fig["icp_ua"] <= 0:
        raise FaultTestError(f"{source}: icp_ua = {fig['icp_ua']:g}")
    return fig


def pump_tables(params, source="parameters"):
    """vctrl, i_up, i_dn (V, A) of the file's pump, checked: isel 01, a rising grid over vdd/2, equal lengths."""
    try:
        pump, vdd = params["pump"], float(params["vdd"])
        isel = pump["isel"]
        v = np.array(pump["vctrl_v"], dtype=float)
        iu = np.array(pump["i_up_a"], dtype=float)
        idn = np.array(pump["i_dn_a"], dtype=float)
    except (KeyError, TypeError, ValueError) as e:
        raise FaultTestError(f"{source}: pump tables unreadable ({e!r})")
    if isel != DEFAULT_ISEL:
        raise FaultTestError(f"{source}: pump measured at isel {isel}, bench cp's icp_ua is at isel {DEFAULT_ISEL}")
    if not (len(v) == len(iu) == len(idn) >= 2):
        raise FaultTestError(f"{source}: pump tables of {len(v)}, {len(iu)}, {len(idn)} points")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(iu)) and np.all(np.isfinite(idn))):
        raise FaultTestError(f"{source}: a pump table holds a value that is not a number")
    if np.any(np.diff(v) <= 0):
        raise FaultTestError(f"{source}: pump vctrl grid not rising")
    if not (v[0] <= vdd / 2 <= v[-1]):
        raise FaultTestError(f"{source}: pump grid {v[0]:g}..{v[-1]:g} V misses vdd/2 = {vdd / 2:g} V")
    return vdd, v, iu, idn


def file_icp(params, source="parameters"):
    """Icp = (i_up + i_dn) / 2 at vdd/2, A, as bench cp's icp_ua; and its spread over the window's grid points,
    (max - min) / (max + min) in %, as bench cp's icp_flat_pct."""
    vdd, v, iu, idn = pump_tables(params, source)
    icp = 0.5 * (np.interp(vdd / 2, v, iu) + np.interp(vdd / 2, v, idn))
    if icp <= 0:
        raise FaultTestError(f"{source}: Icp at vdd/2 is {icp:g} A")
    inside = (v >= WINDOW_MARGIN - 1e-6) & (v <= vdd - WINDOW_MARGIN + 1e-6)
    if inside.sum() < 2:
        raise FaultTestError(f"{source}: fewer than two pump points in the control window")
    icw = 0.5 * (iu[inside] + idn[inside])
    flat = (icw.max() - icw.min()) / (icw.max() + icw.min()) * 100
    return float(icp), float(flat)


def scaled_params(params, factor, note):
    """A copy of the parameters with both pump tables times factor, and a note of where it came from."""
    if not (math.isfinite(factor) and factor > 0):
        raise FaultTestError(f"scale factor {factor!r}")
    out = json.loads(json.dumps(params))
    out["pump"]["i_up_a"] = [x * factor for x in params["pump"]["i_up_a"]]
    out["pump"]["i_dn_a"] = [x * factor for x in params["pump"]["i_dn_a"]]
    out["generated"] = note
    return out


def model_limits(path):
    """{figure: (row, min, max)} of the rows in MODEL_ROWS, from the locked limits file; each must be there, judging
    model.FIGURE, and bandwidth_high must have its max."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise FaultTestError(f"limits {path}: {e}")
    rows = {s.get("name"): s for s in data.get("spec", []) if isinstance(s, dict)}
    out = {}
    for fig, name in MODEL_ROWS.items():
        row = rows.get(name)
        if row is None:
            raise FaultTestError(f"limits {path}: no row {name}")
        if row.get("figure") != f"model.{fig}":
            raise FaultTestError(f"limits {path}: row {name} judges {row.get('figure')}, not model.{fig}")
        out[fig] = (name, row.get("min"), row.get("max"))
    if not isinstance(out[GATE][2], (int, float)):
        raise FaultTestError(f"limits {path}: row {MODEL_ROWS[GATE]} has no max")
    return out


def run_sbmodel(program, params_path, log_path):
    """`sbmodel FILE figures`; its exit 3 (a row it could not form) stands only if the four rows are there."""
    if not Path(program).is_file():
        raise FaultTestError(f"{program} is missing: make model")
    try:
        done = subprocess.run([str(program), str(params_path), "figures", "--log", str(log_path)],
                              capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise FaultTestError("sbmodel figures: no end within 600 s")
    if done.returncode not in (0, 3):
        raise FaultTestError(f"sbmodel figures failed (exit {done.returncode}): {done.stderr.strip()[-300:]}")
    rows = number_lines(done.stdout, list(MODEL_ROWS), "sbmodel figures")
    return rows, done.returncode


def verdict(rows, limits):
    """(exit status, line): 1 and the catch line when bw_max_mhz exceeds bandwidth_high's max, else 0."""
    name, _, top = limits[GATE]
    if rows[GATE] > top:
        return 1, f"model row {name} missed: {GATE} = {rows[GATE]:.4f} MHz above {top:g} MHz"
    return 0, f"model row {name} met: {GATE} = {rows[GATE]:.4f} MHz, within {top:g} MHz"


def shown(path):
    """A path relative to the project's root where it lies inside it."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def limit_text(lo, hi):
    parts = ([f"min {lo:g}"] if lo is not None else []) + ([f"max {hi:g}"] if hi is not None else [])
    return ", ".join(parts)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir")
    ap.add_argument("params")
    ap.add_argument("--limits", default=str(ROOT / "signoff" / "saved_band.limits.toml"))
    ap.add_argument("--sbmodel", default=str(ROOT / "model" / "build" / "sbmodel"))
    a = ap.parse_args(argv)
    try:
        run_dir = Path(a.run_dir)
        log = run_dir / "spec" / "cp" / "tt" / "run.log"
        if not log.is_file():
            raise FaultTestError(f"{log} is missing: bench cp at tt did not run")
        cp = cp_figures(log.read_text(errors="replace"), f"bench cp ({log})")
        try:
            params = json.loads(Path(a.params).read_text())
        except (OSError, json.JSONDecodeError) as e:
            raise FaultTestError(f"parameters {a.params}: {e}")
        if params.get("corner") != "tt":
            raise FaultTestError(f"parameters {a.params}: corner {params.get('corner')}, bench cp ran at tt")
        icp_file, flat_file = file_icp(params, f"parameters {a.params}")
        limits = model_limits(a.limits)
        stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(log.stat().st_mtime))
        print(f"bench cp at tt (signoff sim signoff/saved_band.toml cp --corner tt --out {run_dir}, {stamp}): "
              f"icp_ua = {cp['icp_ua']:.4f} uA, icp_flat_pct = {cp['icp_flat_pct']:.4f} %")
        print(f"{a.params}: Icp at vdd/2 = {icp_file * 1e6:.4f} uA (isel {DEFAULT_ISEL}), "
              f"spread over the window {flat_file:.4f} %")
        if abs(cp["icp_flat_pct"] - flat_file) > SHAPE_TOL_PCT:
            raise FaultTestError(f"the pump's spread over the window moved from {flat_file:.3f} % to "
                                 f"{cp['icp_flat_pct']:.3f} %: one scale factor would not hold its shape")
        factor = cp["icp_ua"] * 1e-6 / icp_file
        scaled = run_dir / "model_tt_scaled.json"
        note = (f"generated by tools/fault_pump_model.py from {a.params}: pump tables x {factor:.6f}, "
                f"bench cp's icp_ua {cp['icp_ua']:.4f} uA at tt ({stamp}) against {icp_file * 1e6:.4f} uA")
        scaled.write_text(json.dumps(scaled_params(params, factor, note), indent=1) + "\n")
        print(f"pump tables x {factor:.6f}: {scaled}")
        rows, status = run_sbmodel(a.sbmodel, scaled, run_dir / "sbmodel.log")
        now = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
        print(f"model ({shown(a.sbmodel)} {scaled} figures, {now}):")
        for fig, (name, lo, hi) in limits.items():
            print(f"  {fig} = {rows[fig]:.4f} {UNITS[fig]}   row {name}: {limit_text(lo, hi)}")
        if status == 3:
            print(f"  note: sbmodel left a row out (exit 3); see {run_dir / 'sbmodel.log'}")
        code, line = verdict(rows, limits)
        print(line)
        return code
    except FaultTestError as e:
        print(f"tools/fault_pump_model.py: error: {e}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
