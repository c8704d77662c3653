# ----------------------------------------------------------------------------
# run: bench flow, sb_ctrl through the stock OpenROAD flow
# ----------------------------------------------------------------------------
"""Command bench `flow` (signoff/saved_band.flow.toml), also `make flow`. Runs the kit's stock
OpenROAD-flow-scripts on sb_ctrl with bench/flow/config.mk, times the routed block at the slow and the fast
corner one at a time (bench/flow/sta_corner.tcl), and prints, each read from the flow's own reports:
    flow_complete (1: the flow ran to its final report), flow_minutes (the flow's wall time), cells, area_um2
    drc, antennas, slew, cap, fanout, violations (their sum)
    setup_slack_slow_ns, setup_slack_fast_ns, setup_slack_flow_ns (the flow's final report), setup_slack_ns
    (the worst), and the same for hold
A flow that a tool of the flow stopped with its own error line ('[ERROR GPL-0302] ...': the design failed a
step, as at a placement density below the core's utilisation) prints flow_complete = 0, the step and the
error, and no other figure; row flow_complete fails on it, and the rows of the other figures fail for want of
them. Run folder: $SIGNOFF_DIR, else build/flow/. Exits non-zero, with a message, when the flow fails with no
such error line (a missing tool, a crash), or a report is missing or has a line that can't be read."""
import json
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
DESIGN = "sb_ctrl"
PLATFORM = "asap7"
# the bench's corners: the platform's own Liberty lists, not the design's CORNERS set-up that it judges
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
# threads of every OpenROAD step: the CPUs this process may use (nproc), at most 2 (a CI machine of two cores;
# the recorded runs used 2)
MAX_CORES = 2
# a tool's own error line in a step's log, as OpenROAD and the flow's scripts print it
TOOL_ERROR = re.compile(r"^\[ERROR ([A-Z]+-\d+)\].*$", re.M)


class ReportError(Exception):
    """A report that is missing, or a figure in it that can't be read."""


def _ints(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ReportError(f"{what}: no line matches {pattern!r}")
    return [int(x) for x in found]


def _number(text):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"not a number: {text!r}") from None


def drc_count(route_log, drc_rpt):
    """Routing DRC violations: the last 'Number of violations = N' of detailed routing, and as many
    'violation type:' entries in its DRC report (the report may be empty only when that count is 0)."""
    if drc_rpt is None:
        raise ReportError("detailed route DRC report missing")
    n = _ints(r"Number of violations = (\d+)", route_log, "detailed route log")[-1]
    listed = len(re.findall(r"^\s*violation type:", drc_rpt, re.M))
    if listed != n:
        raise ReportError(f"detailed route: log says {n} violations, DRC report lists {listed}")
    return n


def antenna_count(route_log, antenna_rpt):
    """Antenna violations: the last check_antennas of detailed routing (its report file must exist; it
    lists the nets), nets and pins found in violation, the larger."""
    if antenna_rpt is None:
        raise ReportError("check_antennas report missing")
    nets = _ints(r"Found (\d+) net violations", route_log, "detailed route log (check_antennas)")[-1]
    pins = _ints(r"Found (\d+) pin violations", route_log, "detailed route log (check_antennas)")[-1]
    return max(nets, pins)


FINISH_KEYS = {"setup_slack_ns": "finish__timing__setup__ws", "hold_slack_ns": "finish__timing__hold__ws",
               "slew": "finish__timing__drv__max_slew", "cap": "finish__timing__drv__max_cap",
               "fanout": "finish__timing__drv__max_fanout", "cells": "finish__design__instance__count__stdcell",
               "area_um2": "finish__design__instance__area__stdcell"}


def finish_figures(text):
    """The flow's final metrics (6_report.json, both corners loaded): worst setup and hold slack (ps there,
    ns here), max slew, capacitance and fanout violations, standard cells and their area."""
    if text is None:
        raise ReportError("6_report.json missing")
    try:
        metrics = json.loads(text)
    except ValueError as e:
        raise ReportError(f"6_report.json unreadable: {e}") from None
    fig = {}
    for key, name in FINISH_KEYS.items():
        value = metrics.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"6_report.json: {name} missing or not a number ({value!r})")
        fig[key] = value / 1000.0 if key.endswith("_ns") else value
    for key in ("slew", "cap", "fanout", "cells"):
        if fig[key] != int(fig[key]) or fig[key] < 0:
            raise ReportError(f"6_report.json: {FINISH_KEYS[key]} is not a count ({fig[key]})")
        fig[key] = int(fig[key])
    return fig


def sta_figures(text, what):
    """Figures of one corner's timing report (sta_corner.tcl's): worst setup and hold slack
    in ns, and the counts of max slew, capacitance and fanout violations. Times must be in ps."""
    if text is None:
        raise ReportError(f"{what}: report missing")
    unit = re.search(r"^time unit (\S+) s$", text, re.M)
    if not unit:
        raise ReportError(f"{what}: no 'time unit' line")
    if abs(_number(unit.group(1)) / 1e-12 - 1.0) > 1e-3:
        raise ReportError(f"{what}: time unit {unit.group(1)} s, expected 1 ps")
    fig = {}
    for key, kind in (("setup_slack_ns", "max"), ("hold_slack_ns", "min")):
        m = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if not m:
            raise ReportError(f"{what}: no 'worst slack {kind}' line")
        fig[key] = _number(m[-1]) / 1000.0
    for key, name in (("slew", "slew"), ("cap", "cap"), ("fanout", "fanout")):
        fig[key] = _ints(rf"^max {name} violation count (\d+)\s*$", text, what)[-1]
    return fig


def combine(drc, antennas, finish, corners):
    """The bench's figures: each count the largest seen (the flow's final report or either corner alone),
    summed into violations; each slack the worst of the two corners alone and the flow's final report."""
    out = {"drc": drc, "antennas": antennas}
    for key in ("slew", "cap", "fanout"):
        out[key] = max([finish[key]] + [c[key] for c in corners.values()])
    out["violations"] = drc + antennas + out["slew"] + out["cap"] + out["fanout"]
    for key in ("setup_slack_ns", "hold_slack_ns"):
        kind = key.split("_")[0]
        for name, c in corners.items():
            out[f"{kind}_slack_{name}_ns"] = c[key]
        out[f"{kind}_slack_flow_ns"] = finish[key]
        out[key] = min([finish[key]] + [c[key] for c in corners.values()])
    return out


def num_cores():
    """threads for the flow: the CPUs this process may use, at most MAX_CORES"""
    try:
        n = len(os.sched_getaffinity(0))
    except AttributeError:
        n = os.cpu_count() or 1
    return max(1, min(MAX_CORES, n))


def stopped_step(logs):
    """(step, error line) of a flow that a tool stopped: the step logs (N_M_name.log) in the order the flow
    writes them, the first that holds a tool's error line; None when no log holds one."""
    if not os.path.isdir(logs):
        return None

    def order(name):
        return [int(x) if x.isdigit() else x for x in re.split(r"(\d+)", name)]

    for name in sorted((n for n in os.listdir(logs) if n.endswith(".log")), key=order):
        m = TOOL_ERROR.search(read(os.path.join(logs, name)) or "")
        if m:
            return name[:-4], m.group(0).strip()
    return None


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError:
        return None


def run(cmd, log, env=None):
    with open(log, "w") as f:
        return subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env).returncode


def main():
    os.chdir(ROOT)
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        sys.exit("flow: FLOW_HOME does not hold the stock flow's Makefile")
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/flow"))
    os.makedirs(work, exist_ok=True)
    for sub in ("objects", "logs", "reports", "results"):
        shutil.rmtree(os.path.join(work, sub, PLATFORM, DESIGN), ignore_errors=True)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(HERE, 'config.mk')}",
            f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", f"NUM_CORES={num_cores()}"]
    res = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    rep = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")

    t0 = time.time()
    if run(make, os.path.join(work, "flow.log")) != 0:
        stop = stopped_step(logs)
        if stop is None:
            sys.exit(f"flow: the stock flow failed with no tool error line in its logs, see {work}/flow.log")
        print(f"flow: the design failed step {stop[0]}: {stop[1]}", file=sys.stderr)
        print(f"flow_minutes = {(time.time() - t0) / 60:.2f}")
        print("flow_complete = 0")
        return 0
    print(f"flow_minutes = {(time.time() - t0) / 60:.2f}")
    print("flow_complete = 1")
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not os.path.isfile(os.path.join(res, name)):
            sys.exit(f"flow: {name} missing in {res}")

    libs = {}
    vars_out = subprocess.run(make + ["-s"] + [f"print-{v}" for v in CORNERS.values()],
                              capture_output=True, text=True).stdout
    for c, var in CORNERS.items():
        m = re.search(rf"^{var}: (.+)$", vars_out, re.M)
        if not m or not m.group(1).split():
            sys.exit(f"flow: no Liberty files for corner {c}")
        libs[c] = m.group(1).strip()

    try:
        corners = {}
        for c in CORNERS:
            report = os.path.join(work, f"sta_{c}.rpt")
            env = dict(os.environ, STA_CORNER=c, STA_LIBS=libs[c], STA_RESULTS=res,
                       STA_SDC=os.path.join(HERE, "sb_ctrl.sdc"), STA_REPORT=report)
            if os.path.exists(report):
                os.remove(report)
            code = run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(HERE, "sta_corner.tcl")],
                       os.path.join(work, f"sta_{c}.log"), env)
            if code != 0:
                raise ReportError(f"sta_corner.tcl at {c} exited {code}, see {work}/sta_{c}.log")
            text = read(report)
            if text is not None and "end of report" not in text:
                raise ReportError(f"{report} stops before its end")
            corners[c] = sta_figures(text, f"sta_{c}.rpt")
        route_log = read(os.path.join(logs, "5_2_route.log"))
        if route_log is None:
            raise ReportError("5_2_route.log missing")
        drc = drc_count(route_log, read(os.path.join(rep, "5_route_drc.rpt")))
        antennas = antenna_count(route_log, read(os.path.join(rep, "drt_antennas.log")))
        finish = finish_figures(read(os.path.join(logs, "6_report.json")))
        fig = combine(drc, antennas, finish, corners)
    except ReportError as e:
        sys.exit(f"flow: {e}")

    print(f"cells = {finish['cells']}")
    print(f"area_um2 = {finish['area_um2']:.2f}")
    for key in ("drc", "antennas", "slew", "cap", "fanout", "violations",
                "setup_slack_slow_ns", "setup_slack_fast_ns", "setup_slack_flow_ns", "setup_slack_ns",
                "hold_slack_slow_ns", "hold_slack_fast_ns", "hold_slack_flow_ns", "hold_slack_ns"):
        value = fig[key]
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
