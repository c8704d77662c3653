# ----------------------------------------------------------------------------
# test_flow: report parsing of bench flow (bench/flow/run.py)
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "bench/flow"))
import run  # noqa: E402
from run import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_sta_slow_figures():
    fig = run.sta_figures(case("flow_sta_slow.txt"), "slow")
    assert fig["setup_slack_ns"] == pytest.approx(0.49434)
    assert fig["hold_slack_ns"] == pytest.approx(0.02656)
    assert (fig["slew"], fig["cap"], fig["fanout"]) == (0, 1, 0)


def test_sta_fast_negative_hold():
    fig = run.sta_figures(case("flow_sta_fast.txt"), "fast")
    assert fig["setup_slack_ns"] == pytest.approx(0.58964)
    assert fig["hold_slack_ns"] == pytest.approx(-0.00725)
    assert (fig["slew"], fig["cap"], fig["fanout"]) == (2, 0, 0)


@pytest.mark.parametrize("name", ["flow_sta_garbled.txt", "flow_sta_no_hold.txt", "flow_sta_ns.txt"])
def test_sta_bad_report_fails(name):
    with pytest.raises(ReportError):
        run.sta_figures(case(name), name)


def test_sta_missing_report_fails():
    with pytest.raises(ReportError):
        run.sta_figures(None, "fast")


def test_sta_no_unit_line_fails():
    text = "\n".join(line for line in case("flow_sta_slow.txt").splitlines() if not line.startswith("time unit"))
    with pytest.raises(ReportError):
        run.sta_figures(text, "slow")


def test_drc_count_last_iteration():
    assert run.drc_count(case("flow_route.txt"), case("flow_route_drc.txt")) == 2


def test_drc_clean_report_empty():
    log = case("flow_route.txt").replace("Number of violations = 2.", "Number of violations = 0.")
    assert run.drc_count(log, "") == 0


def test_drc_log_and_report_disagree_fails():
    with pytest.raises(ReportError):
        run.drc_count(case("flow_route.txt"), "")


def test_drc_missing_report_fails():
    with pytest.raises(ReportError):
        run.drc_count(case("flow_route.txt"), None)


def test_drc_cut_log_fails():
    with pytest.raises(ReportError):
        run.drc_count(case("flow_route_cut.txt"), "")


def test_antennas_last_check_larger_of_nets_and_pins():
    assert run.antenna_count(case("flow_route.txt"), "") == 3


def test_antennas_nets_larger():
    log = case("flow_route.txt").replace("Found 1 net violations", "Found 5 net violations")
    assert run.antenna_count(log, "") == 5


def test_antennas_missing_fails():
    with pytest.raises(ReportError):
        run.antenna_count(case("flow_route_cut.txt"), "")
    with pytest.raises(ReportError):
        run.antenna_count(case("flow_route.txt"), None)


def test_finish_figures():
    fig = run.finish_figures(case("flow_report.json"))
    assert fig["setup_slack_ns"] == pytest.approx(0.494336)
    assert fig["hold_slack_ns"] == pytest.approx(0.018776)
    assert (fig["slew"], fig["cap"], fig["fanout"], fig["cells"]) == (0, 4, 1, 2723)
    assert fig["area_um2"] == pytest.approx(307.565)


@pytest.mark.parametrize("name", ["flow_report_garbled.json", "flow_report_cut.json"])
def test_finish_bad_fails(name):
    with pytest.raises(ReportError):
        run.finish_figures(case(name))


def test_finish_missing_fails():
    with pytest.raises(ReportError):
        run.finish_figures(None)


def corners():
    return {"slow": run.sta_figures(case("flow_sta_slow.txt"), "slow"),
            "fast": run.sta_figures(case("flow_sta_fast.txt"), "fast")}


def test_combine_sum_and_worst():
    finish = run.finish_figures(case("flow_report.json"))
    out = run.combine(2, 3, finish, corners())
    # drc 2, antennas 3, slew 2 (fast), cap 4 (flow), fanout 1 (flow)
    assert (out["slew"], out["cap"], out["fanout"]) == (2, 4, 1)
    assert out["violations"] == 12
    assert out["setup_slack_ns"] == pytest.approx(0.494336)
    assert out["hold_slack_ns"] == pytest.approx(-0.00725)
    assert out["hold_slack_slow_ns"] == pytest.approx(0.02656)
    assert out["hold_slack_fast_ns"] == pytest.approx(-0.00725)


def test_combine_worst_in_either_order():
    finish = run.finish_figures(case("flow_report.json"))
    finish["setup_slack_ns"] = finish["hold_slack_ns"] = 1.0
    c = corners()
    swapped = {"slow": c["fast"], "fast": c["slow"]}
    for cs in (c, swapped):
        out = run.combine(0, 0, finish, cs)
        assert out["setup_slack_ns"] == pytest.approx(0.49434)
        assert out["hold_slack_ns"] == pytest.approx(-0.00725)
    assert run.combine(0, 0, finish, swapped)["hold_slack_slow_ns"] == pytest.approx(-0.00725)


def test_combine_counts_from_either_corner():
    finish = run.finish_figures(case("flow_report.json"))
    c = corners()
    for cs in (c, {"slow": c["fast"], "fast": c["slow"]}):
        out = run.combine(0, 0, finish, cs)
        assert (out["slew"], out["cap"]) == (2, 4)


def test_combine_flow_report_worse_wins():
    finish = run.finish_figures(case("flow_report.json"))
    finish["hold_slack_ns"] = -0.05
    assert run.combine(0, 0, finish, corners())["hold_slack_ns"] == pytest.approx(-0.05)


def test_main_without_flow_fails(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "FLOW_HOME": str(tmp_path), "SIGNOFF_DIR": str(tmp_path / "run")}
    r = subprocess.run([sys.executable, str(ROOT / "bench/flow/run.py")], env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert "FLOW_HOME" in r.stderr


def write_logs(folder, logs):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in logs.items():
        (folder / name).write_text(text)
    return str(folder)


def test_stopped_step_first_error_in_flow_order(tmp_path):
    logs = write_logs(tmp_path / "logs", {
        "1_2_yosys.log": "Warnings: 3 unique messages\nEnd of script.\n",
        "2_1_floorplan.log": "[INFO IFP-0107] Defining die area\n[WARNING IFP-0028] Core area snapped\n",
        "3_2_place_iop.log": "place_pins -hor_layers M4\n[ERROR PPL-0024] Number of IO pins (59) exceeds maximum "
                             "number of available positions (32).\nError: io_placement.tcl, 12 PPL-0024\n",
        "10_1_later.log": "[ERROR XYZ-0001] a later step\n"})
    step, line = run.stopped_step(logs)
    assert step == "3_2_place_iop"
    assert line.startswith("[ERROR PPL-0024] Number of IO pins (59)")


def test_stopped_step_none_without_error_line(tmp_path):
    logs = write_logs(tmp_path / "logs", {
        "1_2_yosys.log": "ERROR: Module `sb_foo' referenced in module `sb_ctrl' is not part of the design.\n",
        "2_1_floorplan.log": "[WARNING GPL-0302] Target density 0.2500 is too low for the available free area.\n"})
    assert run.stopped_step(logs) is None
    assert run.stopped_step(str(tmp_path / "absent")) is None


def test_num_cores_at_most_two():
    assert 1 <= run.num_cores() <= run.MAX_CORES == 2


def fake_flow(tmp_path, log_line):
    """a FLOW_HOME whose Makefile writes one step log holding log_line and fails, as a flow that a tool stopped"""
    home = tmp_path / "flow"
    home.mkdir()
    (home / "Makefile").write_text(
        "all:\n"
        "\tmkdir -p $(WORK_HOME)/logs/asap7/sb_ctrl/base\n"
        f"\tprintf '%s\\n' '{log_line}' > $(WORK_HOME)/logs/asap7/sb_ctrl/base/3_2_place_iop.log\n"
        "\texit 2\n")
    return {"PATH": "/usr/bin:/bin", "FLOW_HOME": str(home), "SIGNOFF_DIR": str(tmp_path / "run")}


def test_main_design_error_prints_flow_incomplete(tmp_path):
    env = fake_flow(tmp_path, "[ERROR PPL-0024] Number of IO pins (59) exceeds maximum number of available positions (32).")
    r = subprocess.run([sys.executable, str(ROOT / "bench/flow/run.py")], env=env, capture_output=True, text=True)
    assert r.returncode == 0
    assert "flow_complete = 0" in r.stdout.splitlines()
    assert not any(line.startswith(("violations", "setup_slack", "hold_slack")) for line in r.stdout.splitlines())
    assert "3_2_place_iop" in r.stderr and "PPL-0024" in r.stderr


def test_main_failure_without_error_line_exits_non_zero(tmp_path):
    env = fake_flow(tmp_path, "Segmentation fault")
    r = subprocess.run([sys.executable, str(ROOT / "bench/flow/run.py")], env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert "flow_complete" not in r.stdout
