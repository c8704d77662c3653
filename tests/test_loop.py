# ----------------------------------------------------------------------------
# test_loop: measurement code of bench loop's runs (a), (b) and mm
# ----------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from sb import measure, runs  # noqa: E402
from sb.bench import BenchError  # noqa: E402

T = 4e-9


# phase error: fb - ref, sign and pairing
def test_phase_errors_fb_late_is_positive():
    refs = np.arange(1, 6) * T
    fbs = refs + 30e-12
    assert np.allclose(measure.phase_errors(refs, fbs, T, "t"), 30e-12)
    # swapped edges give the opposite sign
    assert np.allclose(measure.phase_errors(fbs, refs, T, "t"), -30e-12)


def test_phase_errors_missing_fb_edge_fails():
    refs = np.arange(1, 6) * T
    with pytest.raises(BenchError):
        measure.phase_errors(refs, refs[:-1] + 5e-12, T, "t")


# static phase error and lock from a known decay
def test_settling_static_error_known():
    k = np.arange(80)
    err = 100e-12 * np.exp(-k / 5.0) + 3e-12
    s = measure.settling(err, k * T, 20e-12, 32, 10, 1e-12)
    assert s["locked"] == 1
    assert s["spe"] == pytest.approx(3e-12, abs=1e-15)
    # last period with |err| >= 20 ps: 100 exp(-k/5) + 3 >= 20 up to k = 8
    assert s["settle_ns"] == pytest.approx(8 * T * 1e9)


# spur: a known tone through a known Kv
def test_spur_from_known_tone():
    t = np.arange(0, 12 * T, 0.25e-12)
    amp = 50e-6
    v = 0.35 + 1e-3 * t / t[-1] + amp * np.sin(2 * np.pi * 250e6 * t + 0.3)
    a = measure.tone(t, v, 250e6, T, 10)
    assert a == pytest.approx(amp, rel=1e-2)   # the line taken out removes 0.6% of this tone
    kv = 1.5e9
    assert measure.spur_dbc(kv, a, 250e6) == pytest.approx(20 * math.log10(kv * amp / 500e6), abs=0.1)


# power and counts
def test_power_and_counts_known():
    t = np.linspace(0, 10e-9, 1001)
    i = np.full_like(t, -1.5e-3)
    assert measure.mean_power(t, i, 0.7, 1e-9, 9e-9) == pytest.approx(1.05e-3)
    taps = np.arange(1, 61) * 0.2e-9
    fbs = np.array([0.05e-9, 4.05e-9, 8.05e-9])
    assert measure.counts(taps, fbs) == [20, 20]


# mm: the zero-charge phase error of pfd and cp
def test_mm_offset_known():
    # 50 uA: 1 fC per 20 ps; q0 = -0.2 fC delivers nothing at +4 ps (fb late)
    assert runs.mm_offset(-0.2, 0.8) == pytest.approx(4e-12)
    assert runs.mm_offset(0.3, 1.3) == pytest.approx(-6e-12)


def test_mm_offset_no_gain_fails():
    with pytest.raises(BenchError):
        runs.mm_offset(0.5, 0.5)
    with pytest.raises(BenchError):
        runs.mm_offset(0.5, -0.5)


def test_worst_seed_by_magnitude_lower_on_tie():
    assert runs.worst_seed({1: 3e-12, 2: -9e-12, 3: 8e-12}) == 2
    assert runs.worst_seed({4: -5e-12, 2: 5e-12}) == 2
    with pytest.raises(BenchError):
        runs.worst_seed({1: 1e-12})


def test_read_charge_known_and_garbled():
    assert runs.read_charge("x\nq0_fc = -0.25\nq1_fc = 0.75\n", "s") == [-0.25, 0.75]
    for bad in ("q0_fc = -0.25\n", "q0_fc = 1\nq0_fc = 2\nq1_fc = 3\n", "q0_fc = nan?\nq1_fc = 1\n",
                "q0_fc = \nq1_fc = 1\n"):
        with pytest.raises(BenchError):
            runs.read_charge(bad, "s")


def test_seed_option_above_the_header():
    text = "* title\n.include \"header\"\n.param mm=0\n"
    out = runs.seeded(text, 7).splitlines()
    assert out[0] == "* title" and out[1] == ".option seed=7" and out[2].startswith(".include")


def test_mismatch_only_inside_pfd_and_cp():
    w = runs.mm_wrappers()
    assert w.count("params: mm=1") == 2
    assert "xin ref fb rst up upb dn dnb upl dnl vdd vss pfd" in w
    assert "vctrl vdd vss cp" in w


# step_err_pct: run (a) against the model
def model_text(err_ps, first=0):
    return "# period t_ref_ns fb_minus_ref_ps\n" + "".join(
        f"{first + k} {4 * (k + 1):.1f} {e:.4f}\n" for k, e in enumerate(err_ps))


def test_read_model_step_known_and_garbled():
    e = list(100 * np.exp(-np.arange(30) / 6))
    assert np.allclose(runs.read_model_step(model_text(e)), np.array(e) * 1e-12, atol=1e-16)
    good = model_text(e)
    for bad in (good.replace("\n5 ", "\n7 "), good + "31 128.0\n", good + "x y z\n", model_text(e[:5]),
                good.replace(f"{e[3]:.4f}", "nan")):
        with pytest.raises(BenchError):
            runs.read_model_step(bad)


def test_read_model_crossing_known_and_garbled():
    line = "# crossing: fc_mhz = 9.4782 pm_deg = 60.96 (open loop at code 19, vctrl 0.3656 V)\n"
    text = line + model_text([100, 80, 60])
    assert runs.read_model_crossing(text) == pytest.approx(9.4782e6)
    # read_model_step skips it as a header line
    assert len(runs.read_model_step(model_text(list(100 * np.exp(-np.arange(30) / 6))) + line)) == 30
    for bad in (model_text([1, 2]), line + line, line.replace("9.4782", "nan"), line.replace("9.4782", "-1"),
                line.replace("9.4782", "9,47")):
        with pytest.raises(BenchError):
            runs.read_model_crossing(bad)


def test_step_err_pct_offset_reads_zero():
    k = np.arange(80)
    model = 100e-12 * np.exp(-k / 8)
    # the same response about a settled value of -5 ps, from the same initial deviation (105 ps from 100 - 5)
    tran = 105e-12 * np.exp(-k / 8) - 5e-12
    assert runs.step_err_pct(tran, model) == pytest.approx(0, abs=1e-9)
    # the committed form (each less its own settled value, in % of the 100 ps step) read the offset as 5%
    assert runs.step_err_pct(tran, model) < 0.01
    for level in (0.5, 0.1):
        ta, tm, pct = runs.fall_times(tran, model)[level]
        assert pct == pytest.approx(0, abs=1e-9) and ta == pytest.approx(tm)
    # two responses to different steps (the sign, or the size by more than 10%) are not compared
    for other in (-model, 0.85 * model):
        with pytest.raises(BenchError):
            runs.step_err_pct(other, model)
        with pytest.raises(BenchError):
            runs.fall_times(other, model)


def slower(factor, k=np.arange(80), tau=6.0):
    """Two responses from 100 ps, the second `factor` times slower (tau in periods)."""
    return 100e-12 * np.exp(-k / tau), 100e-12 * np.exp(-k / (tau * factor))


def expected_step_pct(factor, k=np.arange(80), tau=6.0):
    fast, slow = (np.exp(-k / tau), np.exp(-k / (tau * factor)))
    fast, slow = [(y - y[-10:].mean()) / (y[0] - y[-10:].mean()) for y in (fast, slow)]
    return np.max(np.abs(fast - slow)) * 100


@pytest.mark.parametrize("factor, step_pct", [(1.25, 8.2), (1.7, 19.3)])
def test_slower_response_known_figures(factor, step_pct):
    fast, slow = slower(factor)
    # the largest difference of two exponentials: exp(-x) - exp(-x / s) at x = ln s / (1 - 1 / s)
    for tran, model in ((slow, fast), (fast, slow)):
        assert runs.step_err_pct(tran, model) == pytest.approx(expected_step_pct(factor), rel=1e-9)
        assert runs.step_err_pct(tran, model) == pytest.approx(step_pct, abs=0.15)
    # t50 and t10 of exp(-t / tau): tau ln 2 and tau ln 10 periods (sampled each period: within 1%)
    times = runs.fall_times(slow, fast)
    for level, ln in ((0.5, math.log(2)), (0.1, math.log(10))):
        ta, tm, pct = times[level]
        assert ta == pytest.approx(6 * factor * ln * T, rel=0.01) and tm == pytest.approx(6 * ln * T, rel=0.01)


@pytest.mark.parametrize("factor, pct", [(1.25, 25.0), (1.7, 70.0)])
def test_time_rows_known_figures_both_orders(factor, pct):
    # in % of the shorter time (R5-1): s - 1 in either order (before, in % of t_tran: 1 - 1/s with the transistors
    # slower, 20.0% and 41.2%, against s - 1 with the model slower)
    fast, slow = slower(factor)
    for level in (0.5, 0.1):
        assert runs.fall_times(slow, fast)[level][2] == pytest.approx(pct, abs=0.6)
        assert runs.fall_times(fast, slow)[level][2] == pytest.approx(pct, abs=0.6)


def test_time_rows_fail_a_loop_1_25_times_slower_as_one_1_25_times_faster():
    # R5-1's failing case: transistors 1.25 times slower than the model read exactly 20.0% and passed the 20% rows
    fast, slow = slower(1.25)
    for tran, model in ((slow, fast), (fast, slow)):
        for level in (0.5, 0.1):
            pct = runs.fall_times(tran, model)[level][2]
            assert pct == pytest.approx(25.0, abs=0.6) and pct > 20
    assert runs.time_err_pct(1.25, 1.0) == pytest.approx(25.0) and runs.time_err_pct(1.0, 1.25) == pytest.approx(25.0)
    assert runs.time_err_pct(1.0, 1.0) == 0


def test_time_rows_catch_a_loop_1_7_times_slower():
    # step_err_pct alone passes its 20% (19.3%); the time rows (max 20%) do not, in either order
    fast, slow = slower(1.7)
    for tran, model in ((slow, fast), (fast, slow)):
        assert runs.step_err_pct(tran, model) < 20
        assert all(runs.fall_times(tran, model)[level][2] > 20 for level in (0.5, 0.1))


def test_fall_time_interpolates_and_fails_without_a_fall():
    assert runs.fall_time([1.0, 0.8, 0.4, 0.2], 0.5) == pytest.approx(1.75 * T)
    for y in ([1.0, 0.9, 0.8, 0.7], [0.4, 0.3, 0.2, 0.1]):
        with pytest.raises(BenchError):
            runs.fall_time(y, 0.5)


def test_step_response_needs_a_deviation():
    with pytest.raises(BenchError):
        runs.step_response(np.full(40, 3e-12))


def test_garbled_model_step_file_fails(tmp_path):
    e = list(100 * np.exp(-np.arange(80) / 8))
    good = model_text(e)
    assert len(runs.read_model_step(good, 80)) == 80
    for bad in (good.replace("\n0 ", "\n#0 "),                    # period 0 missing
                "".join(good.splitlines(True)[:41]),             # cut short at 40 periods
                good.replace(f"{e[20]:.4f}", "-inf"),            # not finite
                good.replace(f"{e[30]:.4f}", "12,5")):           # not a number
        with pytest.raises(BenchError):
            runs.read_model_step(bad, 80)


def test_step_err_pct_too_short_fails():
    with pytest.raises(BenchError):
        runs.step_err_pct(np.zeros(5), np.zeros(5))


# run (b): no operating point; every source at 0 V at t = 0
@pytest.fixture
def bench_env(tmp_path, monkeypatch):
    for name, value in dict(SIGNOFF_HEADER=tmp_path / "h.spice", SIGNOFF_NETLIST=tmp_path / "c.spice",
                            SIGNOFF_DIR=tmp_path / "run", SIGNOFF_CORNER="ff", SIGNOFF_VDD="0.735").items():
        monkeypatch.setenv(name, str(value))
    from sb.bench import Bench
    b = Bench("loop")
    decks = {}

    def capture(name, text, stop, minutes=40):
        decks[name] = text
        raise RuntimeError("captured")
    b.run = capture
    return b, decks


def test_tran_starts_from_zero_without_op(bench_env):
    b, decks = bench_env
    with pytest.raises(RuntimeError):
        runs.tran(b, 30, 0.3675, 15e-12, 10, "tran")
    text = decks["tran"]
    tran_line = [l for l in text.splitlines() if l.startswith("tran ")]
    assert len(tran_line) == 1 and tran_line[0].split()[-1] == "uic"
    # no V source holds a level but the 0 V ones, the probe in the supply and t0 (1 s until set)
    for line in text.splitlines():
        if line[:1] == "v" and len(line.split()) == 4:
            name, _, _, value = line.split()
            assert value == "0" or name in ("vt0",), line
    assert ".ic v(t0)=1" in text and ".ic v(vctrl)" not in text
    # the supply is exactly 0 V at t = 0, and every held level is a multiple of it
    supply = [l for l in text.splitlines() if l.startswith("bvdds ")][0]
    assert "min(time*1e12,1)" in supply
    for node in ("cp_en", "isel0", "div_rst", "b0", "p2"):
        line = [l for l in text.splitlines() if l.startswith(f"b{node} {node} 0 v = ")][0]
        assert "v(vdd)" in line


def test_settle_draws_mismatch_at_the_seed_only(bench_env):
    b, decks = bench_env
    fit = dict(vcal=0.3675, tdiv=10e-12, coef=np.array([0, 0, 1.4e9, 5e9]), code=30, vlock=0.37, kv=1.4e9)
    with pytest.raises(RuntimeError):
        runs.settle(b, fit, 6, "seed06", -3.5e-12, runs.SEED_PERIODS)
    text = decks["seed06"].splitlines()
    assert text[1] == ".option seed=6" and text[2].startswith(".include")
    assert any(l.endswith(" pfd_mm") for l in text) and any(l.endswith(" cp_mm") for l in text)
    with pytest.raises(RuntimeError):
        runs.settle(b, fit, None)
    assert ".option seed" not in decks["step"] and "pfd_mm" not in decks["step"]


def ic_of(text):
    line = [l for l in text.splitlines() if l.startswith(".ic ")]
    assert len(line) == 1
    return {k: float(v) for k, v in re.findall(r"v\((\S+?)\)=(\S+)", line[0])}


def test_seed_run_starts_at_its_settled_error(bench_env):
    # vctrl and the R1-C1 node at the locked value, fb at the mm deck's offset (fb early: negative), 30 periods
    b, decks = bench_env
    fit = dict(vcal=0.3675, tdiv=10e-12, coef=np.array([0, 0, 1.4e9, 5e9]), code=30, vlock=0.3656, kv=1.4e9)
    for name, seed, phase, periods in (("seed09", 9, -3.54e-12, runs.SEED_PERIODS), ("step", None, 100e-12, 120)):
        with pytest.raises(RuntimeError):
            runs.settle(b, fit, seed, name, phase, periods)
        ic = ic_of(decks[name])
        assert ic["vctrl"] == pytest.approx(0.3656) and ic["xlpf.n1"] == pytest.approx(0.3656)
        # fb rises where f_ref (time - tdiv - t0) + th is whole: th0 = (tdiv - phase) f_ref puts it `phase` late
        assert ic["th"] == pytest.approx((10e-12 - phase) * 250e6, rel=1e-6)
        stop = [l for l in decks[name].splitlines() if l.startswith("tran ")][0].split()[2]
        assert float(stop) == pytest.approx((periods + 1) * T + 0.5e-9)


def test_every_run_a_one_method_and_step_at_every_corner(bench_env):
    # R5-3: one integration method and largest step for every run (a) at every corner; no trap retry
    b, decks = bench_env
    fit = dict(vcal=0.35, tdiv=10e-12, coef=np.array([0, 0, 1.4e9, 5e9]), code=30, vlock=0.36, kv=1.4e9)
    for vdd in (0.665, 0.7, 0.735):
        b.vdd = vdd
        for seed, name in ((None, "step"), (3, "seed03")):
            with pytest.raises(RuntimeError):
                runs.settle(b, fit, seed, name, 1e-12, runs.SEED_PERIODS)
            text = decks[name]
            assert ".options method=gear chgtol=1e-17" in text and "trap" not in text.split(".control")[1]
            line = [l for l in text.splitlines() if l.startswith("tran ")][0]
            assert float(line.split()[4]) == pytest.approx(runs.TMAX_SETTLE)
    assert runs.TMAX_SETTLE == pytest.approx(5e-12)


def test_settled_test_holds_the_drift_to_0_2_ps():
    # a tail of 2 ps exp(-k / 24) after a settled -4 ps: the last two 10-period means over 30 periods differ by
    # 2 (e^(-10/24) - e^(-20/24)) x mean of e^(-j/24) over ten periods, about 0.23 ps: not settled; over 60
    # periods about 0.07 ps: settled
    for periods, locked in ((30, 0), (60, 1)):
        k = np.arange(periods)
        err = -4e-12 + 2e-12 * np.exp(-k / 24)
        s = measure.settling(err, k * T, 20e-12, min(32, periods), 10, runs.SETTLED_DRIFT)
        assert s["locked"] == locked, (periods, s["drift"])
    assert runs.SETTLED_DRIFT == pytest.approx(0.2e-12)


def test_slow_nodes_named_from_the_parent(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "bias.sp").write_text(".subckt bias pd vcal vdd vss\nCv vcal vss {1p*cscale} $ x\n"
                                               "Cw vcal vss {0.15f*wirex*cscale}\n.ends\n")
    (tmp_path / "spice" / "cp.sp").write_text(".subckt cp vctrl vdd vss\nCa vbpz vdd {4p*cscale}\nCb vbz vss {4p*cscale}\n"
                                             "Cc dummy vss {100f*cscale}\n.ends\n")
    (tmp_path / "spice" / "vreg.sp").write_text(".subckt vreg pd vref vdd vreg vss\nCf vf vss {0.7p*cscale}\n"
                                               "Cdec vreg vss {350p*cscale}\nCff vreg fb {10.5p*cscale}\n"
                                               "Cos od vss {100f*cscale}\n.ends\n")
    assert runs.slow_nodes(tmp_path) == ["vcal", "xcp.vbpz", "xcp.vbz", "xvreg.vf", "vreg", "xvreg.fb", "xvreg.od"]
    from sb import blocks
    assert set(runs.slow_nodes(Path(__file__).resolve().parent.parent, cells=runs.HOLD_CELLS[2:])) == set(blocks.VREG_NODES)
    assert runs.hold_g("vreg") == runs.hold_g("xvreg.vf") == runs.G_HOLD_VREG and runs.hold_g("vcal") == runs.G_HOLD


def test_ring_step_by_supply_same_in_fit_and_tran(bench_env):
    from sb import blocks, params
    assert params.tmax_loop(0.665) == pytest.approx(3e-12) and params.tmax_loop(0.7) == pytest.approx(3e-12)
    assert params.tmax_loop(0.735) == pytest.approx(2e-12)
    b, decks = bench_env
    for vdd, tmax in ((0.735, "2e-12"), (0.7, "3e-12")):
        b.vdd = vdd
        with pytest.raises(RuntimeError):
            runs.tran(b, 30, 0.3675, 15e-12, 10, "tran")
        with pytest.raises(RuntimeError):
            blocks.fit(b, 30)
        for name in ("tran", "fit"):
            line = [l for l in decks[name].splitlines() if l.startswith("tran ")][0]
            assert line.split()[4] == tmax, (vdd, name, line)


# run (b): edge pairing, counts, vctrl sampling and power on a synthetic data file (tests/cases/make_tran_case.py)
CASES = Path(__file__).resolve().parent / "cases"
TRAN_F0 = 10.0e-9
TRAN_ERR = [15.0e-12, 9.5e-12, -4.25e-12]


def tran_case():
    from sb.bench import read_data
    return read_data(CASES / "tran_known.dat")


def test_tran_edges_known_answer():
    e = runs.tran_edges(tran_case(), 0.7, TRAN_F0, 3)
    assert np.allclose(e["refs"], TRAN_F0 + np.arange(1, 4) * T, rtol=0, atol=1e-16)   # the ref edge before F0 skipped
    assert np.allclose(e["fbs"][0], TRAN_F0, rtol=0, atol=1e-16)
    assert np.allclose(e["err"], TRAN_ERR, rtol=0, atol=1e-16)
    assert e["counts"] == [20, 21, 20]
    # vctrl = 0.35 V + 0.5 mV/ns (t - F0): 0.2 ns before each ref edge (3.8, 7.8, 11.8 ns after F0) and at the end
    assert np.allclose(e["vc"], [0.3519, 0.3539, 0.3559, 0.35615], rtol=0, atol=1e-9)
    assert e["power"] == pytest.approx(1.05e-3, rel=1e-9)


def test_tran_edges_swapped_or_missing_edges_fail():
    d = tran_case()
    swapped = dict(d)
    swapped["v(ref)"], swapped["v(fb)"] = d["v(fb)"], d["v(ref)"]
    with pytest.raises(BenchError):           # fb's first edge is no longer the one the reference was set from
        runs.tran_edges(swapped, 0.7, TRAN_F0, 3)
    with pytest.raises(BenchError):           # a fourth period that the data does not hold
        runs.tran_edges(d, 0.7, TRAN_F0, 4)
    with pytest.raises(BenchError):           # the reference set from another edge
        runs.tran_edges(d, 0.7, TRAN_F0 + 0.2e-9, 3)


def ramp_pulses(t, rises, vdd=0.7, width=1e-9, ramp=20e-12):
    """Pulses of straight 20 ps edges rising through vdd/2 at each time in rises."""
    v = np.zeros_like(t)
    for r in rises:
        v += vdd * (np.clip((t - r + ramp / 2) / ramp, 0, 1) - np.clip((t - r - width + ramp / 2) / ramp, 0, 1))
    return v


def test_tran_edges_fb_twice_as_late_reads_twice_the_error():
    d = tran_case()
    rises = np.concatenate([[TRAN_F0], TRAN_F0 + np.arange(1, 4) * T + 2 * np.array(TRAN_ERR)])
    t = np.union1d(d["time"], np.concatenate([[r - 10e-12, r + 10e-12, r + 1e-9 - 10e-12, r + 1e-9 + 10e-12]
                                              for r in rises]))
    doubled = {k: np.interp(t, d["time"], v) for k, v in d.items()}
    doubled["time"], doubled["v(fb)"] = t, ramp_pulses(t, rises)
    assert np.allclose(runs.tran_edges(doubled, 0.7, TRAN_F0, 3)["err"], 2 * np.array(TRAN_ERR), rtol=0, atol=1e-16)


# mm: the seed deck's charge windows against its edge times. A synthetic pfd and pump on the deck's own edges
# (up from each ref edge, dn from each fb edge, both until the later one plus a 50 ps reset, 50 uA, and a fixed
# -0.2 fC at each reset) integrated over the deck's own windows: zero charge at fb 4 ps late.
EDGE_PAIR = re.compile(r"\(tanh\(\(time-([0-9.eE+-]+)\)/[0-9.eE+-]+\)-tanh\(\(time-([0-9.eE+-]+)\)/")
WINDOW = re.compile(r"^meas tran (q[01]) integ i\(vm\) from=([0-9.]+)n to=([0-9.]+)n$", re.M)


def deck_schedule(text):
    """The rising edges of the deck's ref and fb sources and its charge windows (s), read from the deck text."""
    rises = {}
    for node in ("refs", "fbs"):
        line = [l for l in text.splitlines() if l.startswith(f"b{node} {node} 0 v = ")]
        assert len(line) == 1, node
        rises[node] = sorted(float(r) for r, _ in EDGE_PAIR.findall(line[0]))
    windows = {k: (float(a) * 1e-9, float(b) * 1e-9) for k, a, b in WINDOW.findall(text)}
    return rises["refs"], rises["fbs"], windows


def synthetic_charges(refs, fbs, windows, icp=50e-6, reset=50e-12, q_reset=-0.2e-15):
    """Charge (fC) into vctrl in each window from rectangular up and dn pulses and a charge at each reset."""
    pulses = []                          # (start, end, current) and (time, charge)
    for r, f in zip(refs, fbs):
        end = max(r, f) + reset
        pulses += [(r, end, icp), (f, end, -icp), (end, end, q_reset)]
    out = {}
    for k, (a, b) in windows.items():
        q = 0.0
        for s, e, x in pulses:
            if s == e:
                q += x if a <= s < b else 0.0
            else:
                q += x * max(0.0, min(b, e) - max(a, s))
        out[k] = q * 1e15
    return out


def mm_text(bench_env, seed=1):
    b, _ = bench_env
    b.vdd = 0.7
    return runs.mm_deck(b, seed, 0.3656)


def test_mm_deck_holds_vctrl_at_the_lock_point(bench_env):
    text = mm_text(bench_env)
    assert [l for l in text.splitlines() if l.startswith("vvc ")] == ["vvc vcs 0 0.365600"]
    assert "vm vctrl vcs 0" in text


def test_mm_deck_windows_known_answer(bench_env):
    refs, fbs, windows = deck_schedule(mm_text(bench_env))
    assert len(refs) == len(fbs) == 3 and set(windows) == {"q0", "q1"}
    q = synthetic_charges(refs, fbs, windows)
    # one pair in each window: q0 the pair together (the reset's charge alone), q1 fb MM_STEP late
    assert q["q0"] == pytest.approx(-0.2, abs=1e-9)
    assert q["q1"] == pytest.approx(-0.2 + 50e-6 * runs.MM_STEP * 1e15, abs=1e-9)
    assert runs.mm_offset(q["q0"], q["q1"]) == pytest.approx(4e-12, abs=1e-18)


def test_mm_deck_windows_catch_a_doubled_window_and_a_swapped_edge(bench_env):
    text = mm_text(bench_env)
    refs, fbs, windows = deck_schedule(text)
    # a q0 window twice as long takes in the q1 pair too: the offset reads wrong
    a, b = windows["q0"]
    wide = dict(windows, q0=(a, a + 2 * (b - a)))
    q = synthetic_charges(refs, fbs, wide)
    assert abs(runs.mm_offset(q["q0"], q["q1"]) - 4e-12) > 1e-12
    # the late edge on ref in place of fb: the charge falls with the step, which mm_offset refuses
    q = synthetic_charges(fbs, refs, windows)
    with pytest.raises(BenchError):
        runs.mm_offset(q["q0"], q["q1"])
    # a deck whose windows no longer hold one pair each reads wrong too
    moved = text.replace("from=5.5n to=8.0n", "from=3.0n to=8.0n")
    q = synthetic_charges(*deck_schedule(moved))
    assert abs(q["q1"] - q["q0"] - 50e-6 * runs.MM_STEP * 1e15) > 0.1


# run (a) at the mm deck's three seeds of the largest |offset| (no shift, R5-2); the worst settled error is reported
def test_top_seeds_by_magnitude_lower_on_tie():
    offsets = {1: 3.09e-12, 3: -3.48e-12, 9: -3.54e-12, 10: 3.07e-12, 16: -3.46e-12, 2: -1.0e-12}
    assert runs.top_seeds(offsets) == [9, 3, 16]
    assert runs.top_seeds({4: -5e-12, 2: 5e-12, 7: 1e-12}, 2) == [2, 4]
    # the mm deck's offsets of loop@ff (2026-12-21): ranked by magnitude alone, 10, 1, 9
    ff = {1: 3.32, 2: -0.21, 3: -2.49, 4: 0.19, 5: 0.0, 6: -1.49, 7: 1.61, 8: 0.95, 9: -2.64, 10: 3.34, 11: 2.06,
          12: 0.93, 13: 0.54, 14: 2.22, 15: 0.43, 16: -2.35}
    assert runs.top_seeds({k: v * 1e-12 for k, v in ff.items()}) == [10, 1, 9]
    assert not hasattr(runs, "RUN_A_SHIFT")
    with pytest.raises(BenchError):
        runs.top_seeds({1: 1e-12, 2: 2e-12})


def test_worst_settle_by_magnitude():
    assert runs.worst_settle({9: -5.15e-12, 3: -5.30e-12, 16: 4.0e-12}) == 3
    assert runs.worst_settle({9: -5e-12, 3: 5e-12}) == 3
    with pytest.raises(BenchError):
        runs.worst_settle({})


def test_loop_reports_the_worst_of_three_seed_runs(bench_env, monkeypatch, capsys):
    from sb import blocks, figures
    b, _ = bench_env
    offsets = {s: 0.1e-12 * s for s in range(1, 17)}
    offsets.update({9: -3.54e-12, 3: -3.48e-12, 16: -3.46e-12})
    spe = {None: 0.11e-12, 9: -3.75e-12, 3: -3.81e-12, 16: -3.55e-12}
    ran = []
    monkeypatch.setattr(blocks, "calibrate", lambda b: (19, {19: 4.97e9}))
    monkeypatch.setattr(blocks, "fit", lambda b, code: dict(kv=1.76e9, vlock=0.3656, tdiv=11.8e-12))
    asked = []
    monkeypatch.setattr(runs, "mm_seeds", lambda b, vctrl: (asked.append(vctrl), (9, offsets))[1])

    def settle(b, fit, seed=None, name="step", phase=runs.SETTLE_PHASE, periods=runs.STEP_PERIODS):
        ran.append((seed, name, phase, periods))
        return dict(err=np.full(periods, spe[seed]), spe=spe[seed], locked=int(seed != 16 or locked16),
                    spur=-70.0 - (seed or 0), settle_ns=50.0 + (seed or 0), drift=0.01e-12 * (seed or 1),
                    undershoot=-19.3e-12 if seed is None else spe[seed], seconds=1.0, cpu=1.0, seed=seed,
                    periods=periods, tmax=runs.TMAX_SETTLE, lock_csv=f"lock {seed}\n", vctrl_csv="v\n")
    monkeypatch.setattr(runs, "settle", settle)
    tran = dict(err=np.array([16e-12, 10e-12, 1e-12]), vc=[0.365, 0.366, 0.366, 0.366], counts=[20, 20, 20],
                power=1.2e-3, seconds=1.0, s_per_ns=1.0)
    monkeypatch.setattr(runs, "tran_held", lambda *a: tran)
    compared = []
    monkeypatch.setattr(figures, "step_comparison", lambda b, code, fit, fcal, a: compared.append(a["seed"]))
    for locked16, want in ((1, 1), (0, 0)):
        ran.clear()
        figures.loop(b)
        out = dict(l.split(" = ") for l in capsys.readouterr().out.splitlines())
        # one step run with no mismatch from the 100 ps step; the seed runs from their own mm offsets, short
        assert sorted(ran, key=str) == sorted([(None, "step", runs.SETTLE_PHASE, runs.STEP_PERIODS),
                                               (3, "seed03", -3.48e-12, runs.SEED_PERIODS),
                                               (9, "seed09", -3.54e-12, runs.SEED_PERIODS),
                                               (16, "seed16", -3.46e-12, runs.SEED_PERIODS)], key=str)
        assert out["mm_seed_ranked"] == "9" and out["mm_seed"] == "3" and out["spe_ps"] == "3.810"
        # settle_ns from the step run; the spur the worst of all four runs; the step comparison on the step run
        assert out["settle_ns"] == "50.0" and out["spur_dbc"] == "-70.00"
        assert out["step_spe_ps"] == "0.110" and out["seed_drift_max_ps"] == "0.160"
        assert out["locked_settle"] == str(want) and out["locked"] == str(want)
        assert compared[-1] is None and (b.dir / "lock.csv").read_text() == "lock None\n"
        assert asked[-1] == 0.3656               # the mm deck at the fit's locked vctrl
    log = (b.dir / "loop.log").read_text()
    for name in ("step", "seed03", "seed09", "seed16"):
        assert re.search(rf"^{name}: .*drift \d+\.\d+ ps", log, re.M), name


def test_a_run_not_settled_is_not_locked(bench_env, monkeypatch, capsys):
    from sb import blocks, figures
    b, _ = bench_env
    offsets = {s: 0.1e-12 * s for s in range(1, 17)}
    monkeypatch.setattr(blocks, "calibrate", lambda b: (19, {19: 4.97e9}))
    monkeypatch.setattr(blocks, "fit", lambda b, code: dict(kv=1.76e9, vlock=0.3656, tdiv=11.8e-12))
    monkeypatch.setattr(runs, "mm_seeds", lambda b, vctrl: (16, offsets))
    k = np.arange(runs.SEED_PERIODS)

    def settle(b, fit, seed=None, name="step", phase=runs.SETTLE_PHASE, periods=runs.STEP_PERIODS):
        # seed 15's run still drifts 0.23 ps between its last two 10-period means
        err = -4e-12 + (2e-12 * np.exp(-k / 24) if seed == 15 else 0 * k)
        s = measure.settling(err, k * T, 20e-12, min(32, len(err)), 10, runs.SETTLED_DRIFT)
        return dict(err=err, spe=s["spe"], locked=s["locked"], spur=-70.0, settle_ns=0.0, drift=s["drift"],
                    undershoot=float(err.min()), seconds=1.0, cpu=1.0, seed=seed, periods=len(err),
                    tmax=runs.TMAX_SETTLE, lock_csv="", vctrl_csv="")
    monkeypatch.setattr(runs, "settle", settle)
    tran = dict(err=np.array([16e-12, 10e-12, 1e-12]), vc=[0.365, 0.366, 0.366, 0.366], counts=[20, 20, 20],
                power=1.2e-3, seconds=1.0, s_per_ns=1.0)
    monkeypatch.setattr(runs, "tran_held", lambda *a: tran)
    monkeypatch.setattr(figures, "step_comparison", lambda *a: None)
    figures.loop(b)
    out = dict(l.split(" = ") for l in capsys.readouterr().out.splitlines())
    assert out["locked_settle"] == "0" and out["locked"] == "0"
    assert "NOT settled" in (b.dir / "loop.log").read_text()


def test_convergence_parameter():
    from sb import figures
    assert figures.convergence_here({}) is False
    assert figures.convergence_here({"SIGNOFF_CONVERGENCE": "1"}) is True
    assert figures.convergence_here({"SIGNOFF_CONVERGENCE": "0"}) is False
    with pytest.raises(BenchError):
        figures.convergence_here({"SIGNOFF_CONVERGENCE": "2"})


def test_slots_hold_runs_to_their_number():
    import threading
    import time
    from sb.bench import Slots
    slots, lock, now, most = Slots(3), threading.Lock(), [0], [0]

    def job():
        with slots:
            with lock:
                now[0] += 1
                most[0] = max(most[0], now[0])
            time.sleep(0.02)
            with lock:
                now[0] -= 1
    threads = [threading.Thread(target=job) for _ in range(9)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert most[0] == 3


def test_read_cpu_from_time_file(tmp_path):
    from sb.bench import read_cpu
    f = tmp_path / "r.time"
    f.write_text("12.50 0.75 13.40\n")
    assert read_cpu(f) == pytest.approx(13.25)
    f.write_text("Command exited with non-zero status 1\n1.0 0.5 2.0\n")
    assert read_cpu(f) == pytest.approx(1.5)
    assert math.isnan(read_cpu(tmp_path / "none.time"))


def test_transistor_crossing_is_the_models_times_t50_model_over_t50_tran(bench_env, monkeypatch, capsys):
    # the step run 1.25 times slower than the model: its crossing reads the model's 10 MHz / 1.25 = 8 MHz
    from sb import figures, model
    b, _ = bench_env
    fast, slow = slower(1.25, np.arange(runs.STEP_PERIODS))
    monkeypatch.setattr(model, "loop_params", lambda *a: "params.json")
    monkeypatch.setattr(runs, "model_step", lambda b, params, code, vctrl, program, phase: (fast, 10e6))
    figures.step_comparison(b, 19, dict(vlock=0.3656), {}, dict(err=slow))
    out = dict(l.split(" = ") for l in capsys.readouterr().out.splitlines())
    assert float(out["fc_model_mhz"]) == pytest.approx(10.0)
    assert float(out["fc_tran_mhz"]) == pytest.approx(8.0, rel=0.01)
    assert float(out["t50_err_pct"]) == pytest.approx(25.0, abs=0.6) and float(out["t10_err_pct"]) > 20
