# ----------------------------------------------------------------------------
# test_pump: measurement code of the pump's command benches
# ----------------------------------------------------------------------------
import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mm = load("pfd_cp_mm")
lv = load("lpf_values")


def log(q0=0.5, iup=51.0, idn=49.0, servo=1.5, tend=None):
    tend = mm.STOP if tend is None else tend
    return (f"some ngspice chatter\nq0_fc = {q0}\niup_ua = {iup}\nidn_ua = {idn}\nservo_mv = {servo}\n"
            f"tend_s = {tend}\nmore chatter\n")


# ---- one seed ----
def test_seed_figures_known_answer():
    fig = mm.seed_figures(mm.parse_figures(log(q0=0.5, iup=51.0, idn=49.0)))
    assert fig["icp_ua"] == pytest.approx(50.0)
    assert fig["di_pct"] == pytest.approx(4.0)
    # 0.5 fC net into vctrl at zero phase: the loop settles with fb 10 ps ahead, offset -10 ps
    assert fig["offset_ps"] == pytest.approx(-10.0)


def test_seed_figures_sign_follows_charge():
    up = mm.seed_figures(mm.parse_figures(log(q0=-0.25, iup=49.0, idn=51.0)))
    assert up["offset_ps"] == pytest.approx(5.0)
    assert up["di_pct"] == pytest.approx(-4.0)


@pytest.mark.parametrize("text", [
    "q0_fc = 0.5\niup_ua = 50\nservo_mv = 1\ntend_s = 1e-8\n",                        # idn missing
    "q0_fc = 0.5\niup_ua = 50\nidn_ua = fifty\nservo_mv = 1\ntend_s = 1e-8\n",         # garbled
    "q0_fc = 0.5\niup_ua = 50\nidn_ua = nan\nservo_mv = 1\ntend_s = 1e-8\n",           # not finite
    "q0_fc = 0.5\nq0_fc = 0.6\niup_ua = 50\nidn_ua = 50\nservo_mv = 1\ntend_s = 1e-8\n",  # printed twice
    "q0_fc = 0.5\niup_ua = 50\nidn_ua = 50\ntend_s = 1e-8\n",                          # servo missing
    "",                                                                   # empty log
])
def test_parse_rejects_missing_or_garbled(text):
    with pytest.raises(mm.BenchError):
        mm.parse_figures(text)


def test_parse_rejects_short_run():
    with pytest.raises(mm.BenchError):
        mm.parse_figures(log(tend=mm.STOP * 0.5))


def test_parse_rejects_ngspice_error():
    with pytest.raises(mm.BenchError):
        mm.parse_figures(log() + "Error: Transient op failed, timestep too small\n")


def test_no_current_fails():
    with pytest.raises(mm.BenchError):
        mm.seed_figures({"q0_fc": 0.0, "iup_ua": 0.0, "idn_ua": 0.0, "servo_mv": 0.0, "tend_s": mm.STOP})


# ---- over the seeds ----
def seeds_from(offsets, di=None, servo=None):
    di = di or [0.0] * len(offsets)
    servo = servo or [0.0] * len(offsets)
    return {k + 1: {"icp_ua": 50.0, "di_pct": d, "offset_ps": o, "servo_mv": v}
            for k, (o, d, v) in enumerate(zip(offsets, di, servo))}


def test_statistics_known_answer():
    # offsets 1, 3, 5, 7: mean 4, sample sigma sqrt(20/3)
    st = mm.statistics(seeds_from([1.0, 3.0, 5.0, 7.0], di=[-2.0, 2.0, -2.0, 2.0]))
    assert st["mm_offset_mean_ps"] == pytest.approx(4.0)
    assert st["mm_offset_sigma_ps"] == pytest.approx(math.sqrt(20 / 3))
    assert st["mm_offset_3s_ps"] == pytest.approx(4.0 + 3 * math.sqrt(20 / 3))
    assert st["mm_di_mean_pct"] == pytest.approx(0.0)
    assert st["mm_di_sigma_pct"] == pytest.approx(math.sqrt(16 / 3))
    assert st["mm_seeds"] == 4


def test_servo_offset_statistics_known_answer():
    # servo offsets -2, -4, -6, -8 mV: mean -5, sample sigma sqrt(20/3); |mean| + 3 sigma; the largest magnitude
    st = mm.statistics(seeds_from([0.0] * 4, servo=[-2.0, -4.0, -6.0, -8.0]))
    assert st["mm_servo_mean_mv"] == pytest.approx(-5.0)
    assert st["mm_servo_sigma_mv"] == pytest.approx(math.sqrt(20 / 3))
    assert st["mm_servo_3s_mv"] == pytest.approx(5.0 + 3 * math.sqrt(20 / 3))
    assert st["mm_servo_max_mv"] == pytest.approx(8.0)


def test_seed_keeps_servo_offset():
    fig = mm.seed_figures(mm.parse_figures(log(servo=-15.8)))
    assert fig["servo_mv"] == pytest.approx(-15.8)


def test_deck_reads_servo_offset_at_operating_point():
    lines = mm.deck(9, "01", "/h/header.sp", "/h/netlist.sp").splitlines()
    assert "let sv = v(xcp.dummy) - v(vctrl)" in lines
    assert "let servo_mv = sv[0]*1e3" in lines


def test_three_sigma_uses_magnitude_of_mean():
    st = mm.statistics(seeds_from([-1.0, -3.0, -5.0, -7.0]))
    assert st["mm_offset_mean_ps"] == pytest.approx(-4.0)
    assert st["mm_offset_3s_ps"] == pytest.approx(4.0 + 3 * math.sqrt(20 / 3))


@pytest.mark.parametrize("offsets,worst,value", [
    ([2.0, -9.0, 4.0], 2, -9.0),     # a negative worst
    ([-9.0, 2.0, 4.0], 1, -9.0),     # the same values, another order
    ([2.0, 4.0, 9.0], 3, 9.0),       # a positive worst, last
    ([9.0, 4.0, 2.0], 1, 9.0),       # first
])
def test_worst_seed_either_order(offsets, worst, value):
    st = mm.statistics(seeds_from(offsets))
    assert st["mm_worst_seed"] == worst
    assert st["mm_worst_offset_ps"] == value


def test_one_seed_is_not_a_statistic():
    with pytest.raises(mm.BenchError):
        mm.statistics(seeds_from([1.0]))


def test_deck_sets_its_seed_above_the_header():
    text = mm.deck(7, "01", "/h/header.sp", "/h/netlist.sp")
    lines = text.splitlines()
    seed_line = lines.index(".option seed=7")
    header_line = lines.index('.include "/h/header.sp"')
    assert seed_line < header_line
    assert ".param mm=1" in lines
    assert sum(1 for l in lines if l.startswith(".option seed")) == 1


def test_deck_runs_to_stop_with_its_largest_step():
    lines = mm.deck(3, "01", "/h/header.sp", "/h/netlist.sp").splitlines()
    tran = [l.split() for l in lines if l.startswith("tran ")]
    assert tran == [["tran", "1p", "9.600n", "0", "$tm"]]
    assert mm.STOP == pytest.approx(9.6e-9)
    k = lines.index("let tmax = 8e-12")
    assert lines[k + 1:k + 5] == ["if vsup > 0.72", "  let tmax = 4e-12", "end", 'set tm = "$&tmax"']


# ---- the deck's windows against its own edges and set patterns: a synthetic pfd and pump on them ----
def pwl(text, name):
    """The (time, value) points of the deck's pwl source `name`, values as numbers (vdd = 1)."""
    line = [l for l in text.splitlines() if l.split()[:1] == [name]][0]
    body = re.search(r"pwl\((.*)\)", line).group(1).replace("{vdd}", "1").split()
    unit = {"p": 1e-12, "n": 1e-9}
    nums = [float(x[:-1]) * unit[x[-1]] if x[-1] in unit else float(x) for x in body]
    return list(zip(nums[0::2], nums[1::2]))


def rises(points):
    return [t1 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 < 0.5 <= v1]


def on_spans(points):
    """(start, end) of each span where the wave is high (at its 50% crossings)."""
    out, start = [], None
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < 0.5 <= v1:
            start = t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0)
        elif v0 >= 0.5 > v1 and start is not None:
            out.append((start, t0 + (v0 - 0.5) / (v0 - v1) * (t1 - t0)))
            start = None
    return out


def synthetic_measures(text, iup=51e-6, idn=49e-6, reset=50e-12, q_reset=-0.5e-15):
    """q0 (fC), inet and iup (uA) as the deck measures them, from rectangular currents: before sel falls the pfd
    (up from each ref edge, dn from each fb edge, both until the later one plus a reset, and a fixed charge at each
    reset), after it the set patterns pu (up) and pb (dn)."""
    windows = {m.group(1): (m.group(2), float(m.group(3)) * 1e-9, float(m.group(4)) * 1e-9) for m in re.finditer(
        r"^meas tran (\w+) (integ|avg) i\(vm\) from=([0-9.]+)n to=([0-9.]+)n$", text, re.M)}
    sel = pwl(text, "vsel")
    sel_off = [t0 + (v0 - 0.5) / (v0 - v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(sel, sel[1:]) if v0 >= 0.5 > v1][0]
    spans = []                                   # (start, end, current); start == end: a charge
    for r, f in zip(rises(pwl(text, "vrefs")), rises(pwl(text, "vfbs"))):
        assert max(r, f) + reset < sel_off
        end = max(r, f) + reset
        spans += [(r, end, iup), (f, end, -idn), (end, end, q_reset)]
    spans += [(max(a, sel_off), b, iup) for a, b in on_spans(pwl(text, "vpu"))]
    spans += [(max(a, sel_off), b, -idn) for a, b in on_spans(pwl(text, "vpb"))]

    def charge(a, b):
        return sum((x if a <= s < b else 0.0) if s == e else x * max(0.0, min(b, e) - max(a, s)) for s, e, x in spans)
    out = {}
    for name, (kind, a, b) in windows.items():
        q = charge(a, b)
        out[name] = q * 1e15 if kind == "integ" else q / (b - a) * 1e6
    return out


def test_deck_windows_known_answer():
    text = mm.deck(1, "01", "/h/header.sp", "/h/netlist.sp")
    m = synthetic_measures(text)
    assert set(m) == {"q0", "inet", "iup"}
    # q0 holds the ref and fb pair at 3.5 ns alone: the reset's charge and 2 uA of mismatch over the 50 ps reset
    # (-0.5 + 0.1 fC); inet both sources on, iup up alone
    assert m["q0"] == pytest.approx(-0.4, abs=1e-9)
    assert m["inet"] == pytest.approx(2.0, abs=1e-9) and m["iup"] == pytest.approx(51.0, abs=1e-9)
    fig = mm.seed_figures({"q0_fc": m["q0"], "iup_ua": m["iup"], "idn_ua": m["iup"] - m["inet"], "servo_mv": 0.0,
                           "tend_s": mm.STOP})
    assert fig["icp_ua"] == pytest.approx(50.0) and fig["di_pct"] == pytest.approx(4.0)
    assert fig["offset_ps"] == pytest.approx(8.0)       # -0.4 fC at 50 uA: fb 8 ps late delivers nothing


@pytest.mark.parametrize("old, new", [
    ("from=3.0n to=6.0n", "from=0.5n to=6.0n"),          # q0 over the warm-up pair too: twice the charge
    ("from=7.3n to=8.0n", "from=7.3n to=9.5n"),          # inet into up alone
    ("from=9.0n to=9.5n", "from=7.3n to=8.0n"),          # iup where both are on
    ("vpu pu 0 pwl(", "vpb pb 0 pwl("),                  # the set patterns swapped (dn alone for up alone)
])
def test_deck_windows_catch_a_moved_window_or_swapped_pattern(old, new):
    text = mm.deck(1, "01", "/h/header.sp", "/h/netlist.sp")
    if old.startswith("vpu"):
        a = [l for l in text.splitlines() if l.startswith("vpu ")][0]
        b = [l for l in text.splitlines() if l.startswith("vpb ")][0]
        text = text.replace(a, "vpu pu 0 " + b.split(" 0 ", 1)[1]).replace(b, "vpb pb 0 " + a.split(" 0 ", 1)[1])
    else:
        assert old in text
        text = text.replace(old, new)
    m = synthetic_measures(text)
    good = (-0.4, 2.0, 51.0)
    assert any(abs(x - g) > 0.1 for x, g in zip((m["q0"], m["inet"], m["iup"]), good))


# ---- loop filter values ----
def test_lpf_values_review_case():
    # the review's values for Kv/f = 0.33 /V at 50 uA: R1 about 15.8 k, C1 5.1 pF, C2 0.2 pF, b = 25
    pm, r1, c1, c2, f = lv.design(50e-6, 0.33, 10e6, 25)
    assert r1 == pytest.approx(15.8e3, rel=0.03)
    assert c1 == pytest.approx(5.1e-12, rel=0.03)
    assert c1 / c2 == pytest.approx(25)
    assert f == pytest.approx(10e6, rel=0.01)
    assert 59 < pm < 62


def test_lpf_crossing_scales_with_gain():
    # fc ~ Icp R1 Kv/f f_ref / (2 pi): doubling Icp moves the crossing up, not by a factor of 4
    f1, _ = lv.crossing(50e-6, 0.36, 14.5e3, 5.6e-12, 0.224e-12)
    f2, _ = lv.crossing(100e-6, 0.36, 14.5e3, 5.6e-12, 0.224e-12)
    assert 1.5 < f2 / f1 < 2.5
    assert f1 == pytest.approx(50e-6 * 14.5e3 * 0.36 * 250e6 / (2 * math.pi), rel=0.15)
