# ----------------------------------------------------------------------------
# test_fault_pump_model: the own test of fault cp_mirror_x2
# ----------------------------------------------------------------------------
import importlib.util
import json
import os
import stat
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("fault_pump_model", ROOT / "tools" / "fault_pump_model.py")
fpm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fpm)


def cp_log(icp="50.9", flat="0.45", complete="1", rscale="1", cscale="1", extra=""):
    return (f"ngspice chatter\ncscale_run = {cscale}\nrscale_run = {rscale}\nicp01_ua = {icp}\n"
            f"icp_flat_pct = {flat}\nicp_ua = {icp}\nicp00_ua = 25.4\n{extra}run_complete = {complete}\n")


def params(up, dn, grid=(0.0, 0.2, 0.35, 0.5, 0.7), isel=1):
    return {"corner": "tt", "vdd": 0.7, "pump": {"isel": isel, "vctrl_v": list(grid), "i_up_a": list(up),
                                                 "i_dn_a": list(dn)}}


# ---- bench cp's figures ----
def test_cp_figures_read():
    fig = fpm.cp_figures(cp_log(icp="100.83", flat="0.52"))
    assert fig["icp_ua"] == pytest.approx(100.83)
    assert fig["icp_flat_pct"] == pytest.approx(0.52)


def test_cp_missing_icp_fails():
    text = cp_log().replace("icp_ua = 50.9\n", "")
    with pytest.raises(fpm.FaultTestError, match="no icp_ua"):
        fpm.cp_figures(text)


def test_cp_garbled_icp_fails():
    with pytest.raises(fpm.FaultTestError, match="not a number"):
        fpm.cp_figures(cp_log(icp="5o.9"))


def test_cp_nan_icp_fails():
    with pytest.raises(fpm.FaultTestError):
        fpm.cp_figures(cp_log(icp="nan"))


def test_cp_twice_fails():
    with pytest.raises(fpm.FaultTestError, match="twice"):
        fpm.cp_figures(cp_log(extra="icp_ua = 51.0\n"))


def test_cp_stopped_short_fails():
    with pytest.raises(fpm.FaultTestError, match="stopped short"):
        fpm.cp_figures(cp_log(complete="0"))


def test_cp_scaled_rc_run_refused():
    with pytest.raises(fpm.FaultTestError, match="plain tt"):
        fpm.cp_figures(cp_log(rscale="0.8", cscale="0.8"))


# ---- the file's Icp and the scaled tables ----
def test_file_icp_mean_of_up_and_dn():
    # up 44 uA and dn 46 uA at vdd/2: Icp 45 uA (not their sum, not one side)
    p = params(up=[40e-6, 43e-6, 44e-6, 43e-6, 0.0], dn=[0.0, 45e-6, 46e-6, 45e-6, 40e-6])
    icp, flat = fpm.file_icp(p)
    assert icp == pytest.approx(45e-6)
    # window 0.20..0.50: Icp 44, 45, 44 uA: (45 - 44) / (45 + 44) = 1.1236 %
    assert flat == pytest.approx(100 / 89)


def test_file_icp_interpolates_between_points():
    # vdd/2 = 0.35 halfway between 0.3 and 0.4: up 40 -> 50 uA gives 45, dn 60 -> 50 gives 55: Icp 50 uA
    p = params(up=[30e-6, 40e-6, 50e-6, 0.0], dn=[0.0, 60e-6, 50e-6, 40e-6], grid=(0.0, 0.3, 0.4, 0.7))
    icp, _ = fpm.file_icp(p)
    assert icp == pytest.approx(50e-6)


def test_scaled_table_known_by_hand():
    p = params(up=[40e-6, 48e-6, 50e-6, 48e-6, 0.0], dn=[0.0, 48e-6, 50e-6, 48e-6, 40e-6])
    icp, _ = fpm.file_icp(p)
    assert icp == pytest.approx(50e-6)
    # measured 100 uA against the file's 50 uA: x 2, every point, up and dn
    out = fpm.scaled_params(p, 100e-6 / icp, "note")
    assert out["pump"]["i_up_a"] == pytest.approx([80e-6, 96e-6, 100e-6, 96e-6, 0.0])
    assert out["pump"]["i_dn_a"] == pytest.approx([0.0, 96e-6, 100e-6, 96e-6, 80e-6])
    assert out["generated"] == "note"
    assert p["pump"]["i_up_a"][2] == 50e-6          # the input is left as it was
    # and 25 uA: x 0.5
    half = fpm.scaled_params(p, 25e-6 / icp, "note")
    assert half["pump"]["i_dn_a"][2] == pytest.approx(25e-6)


def test_file_other_isel_refused():
    with pytest.raises(fpm.FaultTestError, match="isel"):
        fpm.file_icp(params(up=[1e-5] * 5, dn=[1e-5] * 5, isel=2))


def test_file_missing_table_refused():
    p = params(up=[1e-5] * 5, dn=[1e-5] * 5)
    del p["pump"]["i_dn_a"]
    with pytest.raises(fpm.FaultTestError, match="unreadable"):
        fpm.file_icp(p)


def test_file_short_table_refused():
    p = params(up=[1e-5] * 4, dn=[1e-5] * 5)
    with pytest.raises(fpm.FaultTestError, match="points"):
        fpm.file_icp(p)


def test_bad_factor_refused():
    p = params(up=[1e-5] * 5, dn=[1e-5] * 5)
    for f in (0.0, -1.0, float("nan")):
        with pytest.raises(fpm.FaultTestError):
            fpm.scaled_params(p, f, "note")


# ---- the locked limit ----
LIMITS = """
[[spec]]
name = "bandwidth_low"
figure = "model.bw_min_mhz"
min = 7
[[spec]]
name = "bandwidth_high"
figure = "model.bw_max_mhz"
max = 13
[[spec]]
name = "phase_margin"
figure = "model.pm_min_deg"
min = 50
[[spec]]
name = "lock_time"
figure = "model.lock_ns"
max = 1500
"""


def test_limit_read(tmp_path):
    f = tmp_path / "limits.toml"
    f.write_text(LIMITS.replace("max = 13", "max = 12.5"))
    lim = fpm.model_limits(f)
    assert lim["bw_max_mhz"] == ("bandwidth_high", None, 12.5)
    assert lim["pm_min_deg"] == ("phase_margin", 50, None)


def test_limit_missing_fails(tmp_path):
    f = tmp_path / "limits.toml"
    f.write_text(LIMITS.replace('name = "bandwidth_high"', 'name = "other"'))
    with pytest.raises(fpm.FaultTestError, match="no row bandwidth_high"):
        fpm.model_limits(f)
    f.write_text(LIMITS.replace("max = 13\n", ""))
    with pytest.raises(fpm.FaultTestError, match="no max"):
        fpm.model_limits(f)


def test_project_limit_is_the_locked_row():
    lim = fpm.model_limits(ROOT / "signoff" / "saved_band.limits.toml")
    assert lim["bw_max_mhz"][0] == "bandwidth_high"
    assert isinstance(lim["bw_max_mhz"][2], (int, float))


# ---- verdict, both sides of the limit ----
def test_verdict_both_sides():
    lim = {"bw_max_mhz": ("bandwidth_high", None, 13)}
    code, line = fpm.verdict({"bw_max_mhz": 13.5}, lim)
    assert code == 1 and line.startswith("model row bandwidth_high missed:") and "above 13" in line
    code, line = fpm.verdict({"bw_max_mhz": 12.5}, lim)
    assert code == 0 and "missed" not in line and "above" not in line


# ---- the whole test, with a stand-in sbmodel ----
def fake_sbmodel(tmp_path, bw_max, missing=None, rc=0):
    rows = {"lock_ns": 774, "relock_ns": 332, "bw_min_mhz": 9.46, "bw_max_mhz": bw_max, "pm_min_deg": 60.25}
    text = "".join(f"{k} = {v}\n" for k, v in rows.items() if k != missing)
    prog = tmp_path / "sbmodel"
    prog.write_text(f"#!/bin/sh\nprintf '{text}'\nexit {rc}\n")
    prog.chmod(prog.stat().st_mode | stat.S_IXUSR)
    return prog


def setup_run(tmp_path, log_text, up=(40e-6, 48e-6, 50e-6, 48e-6, 0.0), dn=(0.0, 48e-6, 50e-6, 48e-6, 40e-6)):
    run = tmp_path / "run"
    (run / "spec" / "cp" / "tt").mkdir(parents=True)
    (run / "spec" / "cp" / "tt" / "run.log").write_text(log_text)
    pf = tmp_path / "params.json"
    pf.write_text(json.dumps(params(up, dn)))
    lf = tmp_path / "limits.toml"
    lf.write_text(LIMITS)
    return run, pf, lf


def test_main_catch_and_pass(tmp_path, capsys):
    run, pf, lf = setup_run(tmp_path, cp_log(icp="100", flat="0.5"))
    # the file's window spread: Icp 48, 50, 48 uA: 2 / 98 = 2.04 %; the log's 0.5 % is 1.5 points away: refused
    assert fpm.main([str(run), str(pf), "--limits", str(lf), "--sbmodel", str(fake_sbmodel(tmp_path, 19.5))]) == 2
    assert "would not hold its shape" in capsys.readouterr().out
    run, pf, lf = setup_run(tmp_path / "b", cp_log(icp="100", flat="2.0"))
    assert fpm.main([str(run), str(pf), "--limits", str(lf), "--sbmodel", str(fake_sbmodel(tmp_path, 19.5))]) == 1
    out = capsys.readouterr().out
    assert "model row bandwidth_high missed: bw_max_mhz = 19.5000 MHz above 13 MHz" in out
    scaled = json.loads((run / "model_tt_scaled.json").read_text())
    assert scaled["pump"]["i_up_a"][2] == pytest.approx(100e-6)
    assert fpm.main([str(run), str(pf), "--limits", str(lf), "--sbmodel", str(fake_sbmodel(tmp_path, 10.46))]) == 0
    out = capsys.readouterr().out
    assert "model row bandwidth_high met:" in out and "missed" not in out


def test_main_missing_model_row_fails(tmp_path, capsys):
    run, pf, lf = setup_run(tmp_path, cp_log(icp="100", flat="2.0"))
    prog = fake_sbmodel(tmp_path, 19.5, missing="bw_max_mhz")
    assert fpm.main([str(run), str(pf), "--limits", str(lf), "--sbmodel", str(prog)]) == 2
    out = capsys.readouterr().out
    assert "no bw_max_mhz" in out and "model row bandwidth_high" not in out


def test_main_failed_sbmodel_fails(tmp_path, capsys):
    run, pf, lf = setup_run(tmp_path, cp_log(icp="100", flat="2.0"))
    assert fpm.main([str(run), str(pf), "--limits", str(lf), "--sbmodel", str(fake_sbmodel(tmp_path, 19.5, rc=2))]) == 2
    assert "model row bandwidth_high" not in capsys.readouterr().out


def test_main_garbled_cp_output_fails(tmp_path, capsys):
    run, pf, lf = setup_run(tmp_path, "ngspice chatter\nicp_ua = \x00\x01 garbled\nrun_complete = 1\n")
    assert fpm.main([str(run), str(pf), "--limits", str(lf), "--sbmodel", str(fake_sbmodel(tmp_path, 19.5))]) == 2
    assert "model row bandwidth_high" not in capsys.readouterr().out


def test_main_missing_run_fails(tmp_path, capsys):
    _, pf, lf = setup_run(tmp_path, cp_log())
    assert fpm.main([str(tmp_path / "none"), str(pf), "--limits", str(lf),
                     "--sbmodel", str(fake_sbmodel(tmp_path, 19.5))]) == 2
    assert "did not run" in capsys.readouterr().out
