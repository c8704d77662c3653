# ----------------------------------------------------------------------------
# test_wires: the doubled-wire report's generator (tools/wires.py)
# ----------------------------------------------------------------------------
import csv
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import wires  # noqa: E402
from wires import WiresError  # noqa: E402

# figures inside every limit at wirex 1; wirex 2 moves some of them
BASE = {
    "osc": dict(f_hi_ghz=6.7407, f_lo_ghz=1.3626, hi_guard_mhz=1709.7, lo_guard_mhz=2606.4, overlap_min_mhz=105.1,
                mono_min_mhz=8.64, headroom_min_mhz=54.3, kvf_vcal_mid=0.3784, kvf_span_min=0.30,
                kvf_span_max=0.40, kvf_win_min=0.24, code_5g=19, kvf_vcal_code=23,
                overlap_min_code=60, mono_min_code=31, headroom_min_code=28),
    "ring": dict(spacing_err_ps=1.480, duty_min_pct=49.298, duty_max_pct=50.998, code=19, vctrl_v=0.3618),
    "duty": dict(duty_min_pct=50.1267, duty_max_pct=50.1272, duty_f_ghz=5.12555),
    "osc_supply": dict(supply_ratio_max=0.8, pd_idd_ua=0.207),
    "model": dict(bw_min_mhz=9.461, bw_max_mhz=10.46, pm_min_deg=60.25, span_bw_min_mhz=8.92, span_bw_max_mhz=10.94,
                  span_pm_min_deg=59.85, gain_span_min=0.2312, gain_span_max=0.2878, lock_ns=774, relock_ns=332, t_reset_ps=41.52, t_ld_ps=99.04,
                  code_n20=19, kvf_n20=0.3678, div_delay_ps=11.76),
}
F_VCAL = {1: 6.0, 7: 4.8, 16: 3.5, 32: 2.3, 63: 1.36}


def make_runs(tmp_path, w2=None, drop=(), f_vcal2=None):
    """A manifest of every bench at tt, ss, ff and both wire loads; osc as folders, the rest as written figures."""
    w2 = w2 or {}
    rows = []
    for corner in wires.CORNERS:
        for w in (1, 2):
            for bench, figs in BASE.items():
                if (bench, corner, w) in drop:
                    continue
                figs = dict(figs)
                if w == 2:
                    figs.update(w2.get((bench, corner), {}))
                run = f"test {bench} {corner} w{w}"
                if bench == "osc":
                    folder = tmp_path / "runs" / f"osc_{corner}_{w}"
                    folder.mkdir(parents=True)
                    (folder / "post.log").write_text("".join(f"{k} = {v}\n" for k, v in figs.items()))
                    fv = F_VCAL if w == 1 else (f_vcal2 or F_VCAL)
                    with (folder / "osc_table.csv").open("w") as handle:
                        handle.write("code,level,vctrl_v,f_ghz,idd_ua\n")
                        for code, f in fv.items():
                            handle.write(f"{code},0,0.2000,{f * 0.95},1000\n{code},2,0.3500,{f},1100\n")
                    source = f"r:osc_{corner}_{w}/post.log"
                else:
                    source = "figures: " + " ".join(f"{k}={v}" for k, v in figs.items())
                rows.append([bench, corner, str(w), source, run])
    manifest = tmp_path / "manifest.csv"
    with manifest.open("w", newline="") as handle:
        handle.write("# ---\n# manifest: test runs\n# ---\n")
        out = csv.writer(handle)
        out.writerow(["bench", "corner", "wirex", "source", "run"])
        out.writerows(rows)
    return manifest, {"r": str(tmp_path / "runs")}


def row(rows, key, corner):
    (r,) = [x for x in rows if x["key"] == key and x["corner"] == corner]
    return r


# ---- logs ----
def test_last_value_of_a_name_wins_and_text_stays_text():
    f = wires.figures_of("bw_min_mhz = 7.927\nnoise\nbw_min_mhz = 7.9268\nstatus = done\n", "log")
    assert f["bw_min_mhz"] == pytest.approx(7.9268)
    assert f["status"] == "done"


def test_a_log_with_no_figures_fails():
    with pytest.raises(WiresError):
        wires.figures_of("ngspice aborted\n", "log")


@pytest.mark.parametrize("text", ["a=1 b", "a=x", "=3", ""])
def test_garbled_written_figures_fail(text):
    with pytest.raises(WiresError):
        wires.literal(text, "manifest")


# ---- known answers ----
def test_range_top_move_and_spare(tmp_path):
    manifest, roots = make_runs(tmp_path, w2={("osc", "ss"): dict(f_hi_ghz=5.8789)})
    rows = wires.judge(wires.read_manifest(manifest, roots))
    r = row(rows, "range_high", "ss")
    assert (r["w1"], r["w2"]) == (pytest.approx(6.7407), pytest.approx(5.8789))
    assert r["move"] == pytest.approx(-0.8618)
    assert r["rel_pct"] == pytest.approx(-12.785, abs=1e-3)
    assert r["spare_move"] == pytest.approx(-0.8618)      # a min limit: spare falls with the figure
    assert r["ok1"] and r["ok2"] and not r["only_w2"]
    assert row(rows, "range_high", "tt")["move"] == 0


def test_spare_of_a_max_limit_falls_as_the_figure_rises(tmp_path):
    manifest, roots = make_runs(tmp_path, w2={("ring", "ff"): dict(spacing_err_ps=1.522)})
    r = row(wires.judge(wires.read_manifest(manifest, roots)), "phase_spacing", "ff")
    assert r["move"] == pytest.approx(0.042)
    assert r["spare_move"] == pytest.approx(-0.042)


def test_ranged_limit_spare_is_to_the_nearer_end():
    assert wires.spare(0.35, 0.33, 0.40) == pytest.approx(0.02)
    assert wires.spare(0.39, 0.33, 0.40) == pytest.approx(0.01)
    assert wires.spare(0.30, 0.33, 0.40) == pytest.approx(-0.03)


@pytest.mark.parametrize("w1, w2, only, text", [
    (54.3, 25.1, True, "**missed with doubled wires only**"),
    (25.1, 54.3, False, "met with doubled wires only"),
    (25.1, 20.0, False, "missed at both"),
    (40.0, 35.8, False, "met"),
])
def test_doubled_wire_only_miss_in_both_orders(tmp_path, w1, w2, only, text):
    base = BASE["osc"]["headroom_min_mhz"]
    BASE["osc"]["headroom_min_mhz"] = w1
    try:
        manifest, roots = make_runs(tmp_path, w2={("osc", "ss"): dict(headroom_min_mhz=w2)})
        rows = wires.judge(wires.read_manifest(manifest, roots))
    finally:
        BASE["osc"]["headroom_min_mhz"] = base
    r = row(rows, "bank_headroom", "ss")
    assert r["only_w2"] is only
    assert wires.verdict(r["ok1"], r["ok2"]) == text
    assert [x["key"] for x in rows if x["only_w2"]] == (["bank_headroom"] if only else [])


def test_tt_only_margin_is_not_asked_at_ss(tmp_path):
    manifest, roots = make_runs(tmp_path)
    rows = wires.judge(wires.read_manifest(manifest, roots))
    assert [r["corner"] for r in rows if r["key"] == "vco_gain_vcal"] == ["tt"]


def test_band_shift_known_answer(tmp_path):
    manifest, roots = make_runs(tmp_path, f_vcal2={**F_VCAL, 1: 5.0})
    shift = dict((c, (f1, f2, rel, dc)) for c, f1, f2, rel, dc in wires.band_shift(wires.read_manifest(manifest, roots), "tt"))
    f1, f2, rel, dc = shift[1]
    assert (f1, f2) == (6.0, 5.0)
    assert rel == pytest.approx(-16.667, abs=1e-3)
    assert dc == pytest.approx(20.0)
    assert shift[63][2] == 0


def test_table_puts_single_wires_before_doubled(tmp_path):
    manifest, roots = make_runs(tmp_path, w2={("osc", "tt"): dict(f_hi_ghz=5.9)})
    text, only = wires.render(wires.read_manifest(manifest, roots))
    line = next(x for x in text.splitlines() if x.startswith("| f(1, vcal): range top"))
    assert "| 6.741 | 5.900 | -0.841 |" in line
    assert only == []
    assert "- osc, wirex 2: test osc tt w2" in text


# ---- missing or garbled inputs fail ----
def test_missing_run_fails(tmp_path):
    manifest, roots = make_runs(tmp_path, drop={("model", "ff", 2)})
    with pytest.raises(WiresError, match="no run of bench model at ff, wirex 2"):
        wires.judge(wires.read_manifest(manifest, roots))


def test_missing_figure_fails(tmp_path):
    manifest, roots = make_runs(tmp_path)
    log = tmp_path / "runs" / "osc_ss_2" / "post.log"
    log.write_text("".join(x for x in log.read_text().splitlines(True) if not x.startswith("headroom_min_mhz")))
    with pytest.raises(WiresError, match="printed no headroom_min_mhz"):
        wires.judge(wires.read_manifest(manifest, roots))


def test_figure_that_is_not_a_number_fails(tmp_path):
    manifest, roots = make_runs(tmp_path)
    log = tmp_path / "runs" / "osc_tt_1" / "post.log"
    log.write_text(log.read_text().replace("overlap_min_mhz = 105.1", "overlap_min_mhz = 105.1.2"))
    with pytest.raises(WiresError, match="not a number"):
        wires.judge(wires.read_manifest(manifest, roots))


def test_missing_log_and_unknown_root_fail(tmp_path):
    manifest, roots = make_runs(tmp_path)
    (tmp_path / "runs" / "osc_ff_2" / "post.log").unlink()
    with pytest.raises(WiresError, match="missing"):
        wires.read_manifest(manifest, roots)
    with pytest.raises(WiresError, match="names no root"):
        wires.read_manifest(manifest, {"other": "/"})


def test_garbled_band_table_fails(tmp_path):
    manifest, roots = make_runs(tmp_path)
    (tmp_path / "runs" / "osc_ss_2" / "osc_table.csv").write_text("code,level,vctrl_v,f_ghz,idd_ua\n1,2,0.35,x,1\n")
    with pytest.raises(WiresError, match="garbled"):
        wires.render(wires.read_manifest(manifest, roots))


def test_manifest_with_wrong_columns_or_twice_a_run_fails(tmp_path):
    bad = tmp_path / "bad.csv"
    bad.write_text("bench,corner,source,run\nosc,tt,r:x,run\n")
    with pytest.raises(WiresError, match="columns"):
        wires.read_manifest(bad, {})
    bad.write_text("bench,corner,wirex,source,run\nring,tt,1,figures: a=1,x\nring,tt,1,figures: a=2,y\n")
    with pytest.raises(WiresError, match="twice"):
        wires.read_manifest(bad, {})
    bad.write_text("bench,corner,wirex,source,run\nring,nokit,1,figures: a=1,x\n")
    with pytest.raises(WiresError, match="not known"):
        wires.read_manifest(bad, {})
    bad.write_text("bench,corner,wirex,source,run\nring,tt,1\n")
    with pytest.raises(WiresError, match="empty or missing"):
        wires.read_manifest(bad, {})


# ---- the command ----
def test_write_replaces_only_between_markers(tmp_path):
    manifest, roots = make_runs(tmp_path)
    doc = tmp_path / "doc.md"
    doc.write_text(f"head\n{wires.BEGIN}\nold\n{wires.END}\ntail\n")
    cmd = [sys.executable, str(ROOT / "tools" / "wires.py"), str(manifest), f"r={roots['r']}", "--write", str(doc)]
    subprocess.run(cmd, check=True)
    text = doc.read_text()
    assert text.startswith("head\n") and text.endswith(f"{wires.END}\ntail\n") and "old" not in text
    assert "### ss" in text


def test_command_fails_and_writes_nothing_without_markers_or_with_a_missing_run(tmp_path):
    manifest, roots = make_runs(tmp_path, drop={("duty", "tt", 1)})
    doc = tmp_path / "doc.md"
    doc.write_text(f"head\n{wires.BEGIN}\nold\n{wires.END}\n")
    cmd = [sys.executable, str(ROOT / "tools" / "wires.py"), str(manifest), f"r={roots['r']}", "--write", str(doc)]
    assert subprocess.run(cmd, capture_output=True).returncode != 0
    assert "old" in doc.read_text()
    manifest, roots = make_runs(tmp_path / "second")
    doc.write_text("no markers\n")
    cmd[2:4] = [str(manifest), f"r={roots['r']}"]
    assert subprocess.run(cmd, capture_output=True).returncode != 0
    assert doc.read_text() == "no markers\n"
