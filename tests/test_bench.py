# ----------------------------------------------------------------------------
# test_bench: measurement code of benches loop and model
# ----------------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from sb import bench, blocks, circuit, common, figures, measure, model
from sb.bench import BenchError

VDD = 0.7
HALF = VDD / 2


def ring(f, t, phases=8, k=50.0, phase0=0.0):
    """The eight phases of a ring at f: smooth square waves, phase k of 8 shifted by k/8 of a period."""
    return [HALF * (1 + np.tanh(k * np.sin(2 * np.pi * (f * t - j / phases + phase0)))) for j in range(phases)]


def pulses(edges, t, width=100e-12, rise=5e-12):
    """A wave rising through vdd/2 at each of `edges`, `width` wide."""
    v = np.zeros_like(t)
    for e in edges:
        v += HALF * (np.tanh((t - e) / rise) - np.tanh((t - e - width) / rise))
    return v


# ---- edges ----
def test_rises_linear_ramp_exact():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.2, 0.6, 0.2, 0.7])
    assert np.allclose(measure.rises(t, v, 0.35), [1.375, 3.3])
    assert np.allclose(measure.falls(t, v, 0.35), [2.625])


def test_rises_window_and_no_falling_edges():
    t = np.linspace(0, 1e-9, 10001)
    v = pulses([0.2e-9, 0.6e-9], t)
    r = measure.rises(t, v, HALF)
    assert np.allclose(r, [0.2e-9, 0.6e-9], atol=0.05e-12)
    assert np.allclose(measure.falls(t, v, HALF), [0.3e-9, 0.7e-9], atol=0.05e-12)
    assert np.allclose(measure.rises(t, v, HALF, after=0.3e-9), [0.6e-9], atol=0.05e-12)
    assert len(measure.rises(t, v, HALF, before=0.1e-9)) == 0


# ---- edges to frequency ----
@pytest.mark.parametrize("f", [2.35e9, 5.0e9, 8.6e9])
def test_frequency_known(f):
    t = np.arange(0, 3e-9, 0.5e-12)
    waves = ring(f, t)
    assert measure.frequency(t, waves, HALF, 1e-9, 3e-9, "r", "w") == pytest.approx(f, rel=2e-5)
    assert measure.frequency_short(t, waves, HALF, 1e-9, 1e-9 + 1.6 / f, "r", "w") == pytest.approx(f, rel=1e-4)


def test_frequency_not_halved_by_falling_edges():
    f = 5e9
    t = np.arange(0, 2e-9, 0.5e-12)
    waves = ring(f, t)
    # the short measure uses rising and falling trains: still f, not 2 f or f / 2
    assert measure.frequency_short(t, waves, HALF, 0.5e-9, 0.5e-9 + 2 / f, "r", "w") == pytest.approx(f, rel=1e-4)


def test_frequency_too_few_periods_fails():
    f = 5e9
    t = np.arange(0, 2e-9, 0.5e-12)
    with pytest.raises(BenchError, match="whole periods"):
        measure.frequency(t, ring(f, t), HALF, 1e-9, 1e-9 + 0.9 / f, "r", "w")
    with pytest.raises(BenchError, match="whole periods"):
        measure.frequency_short(t, ring(f, t), HALF, 1e-9, 1e-9 + 1.1 / f, "r", "w")
    flat = [np.full_like(t, 0.1)] * 8
    with pytest.raises(BenchError):
        measure.frequency(t, flat, HALF, 0, 2e-9, "r", "w")


@pytest.mark.parametrize("f1, f2", [(4e9, 5e9), (5e9, 4e9)])
def test_frequency_unsettled_fails(f1, f2):
    t = np.arange(0, 4e-9, 0.5e-12)
    # f1, then f2 from 2 ns: phase continuous
    ph = np.where(t < 2e-9, f1 * t, f1 * 2e-9 + f2 * (t - 2e-9))
    waves = [HALF * (1 + np.tanh(50 * np.sin(2 * np.pi * (ph - j / 8)))) for j in range(8)]
    with pytest.raises(BenchError, match="not settled"):
        measure.frequency(t, waves, HALF, 1e-9, 3e-9, "r", "w")
    with pytest.raises(BenchError, match="not settled"):
        measure.frequency_short(t, waves, HALF, 1.6e-9, 2.4e-9, "r", "w")


# ---- phase error, static phase error, lock ----
def test_phase_errors_sign_and_pairing():
    tref = 4e-9
    refs = np.arange(1, 6) * tref
    fbs = refs + np.array([10e-12, -5e-12, 0.0, 100e-12, -1.9e-9])
    err = measure.phase_errors(refs, fbs, tref, "r")
    assert np.allclose(err, [10e-12, -5e-12, 0.0, 100e-12, -1.9e-9])     # fb - ref: positive when fb lags


def test_phase_errors_missing_or_extra_edge_fails():
    tref = 4e-9
    refs = np.arange(1, 4) * tref
    with pytest.raises(BenchError, match="0 fb edges"):
        measure.phase_errors(refs, refs[:-1] + 1e-12, tref, "r")
    with pytest.raises(BenchError, match="2 fb edges"):
        measure.phase_errors(refs, np.sort(np.concatenate([refs, [refs[1] + 1e-9]])), tref, "r")


def settle_args(err):
    refs = np.arange(1, len(err) + 1) * 4e-9
    return dict(err=np.array(err), refs=refs, window=20e-12, lock_periods=32, spe_periods=10, settled_drift=1e-12)


def test_settling_known():
    # 100 ps decaying to a steady -3 ps: settle at the last period with |err| >= 20 ps
    k = np.arange(80)
    err = -3e-12 + 103e-12 * np.exp(-k / 5.0)
    s = measure.settling(**settle_args(err))
    last_out = int(np.nonzero(np.abs(err) >= 20e-12)[0][-1])
    assert s["locked"] == 1
    assert s["spe"] == pytest.approx(np.mean(err[-10:]), abs=1e-18)
    assert s["spe"] < 0                                           # the sign is kept; the row takes abs
    assert s["settle_ns"] == pytest.approx((last_out + 1) * 4.0)
    assert s["drift"] < 1e-12


def test_settling_not_locked_by_window_or_drift():
    k = np.arange(80)
    err = 25e-12 * np.ones(80)
    assert measure.settling(**settle_args(err))["locked"] == 0
    err = 19e-12 * np.ones(80)
    err[-33] = -21e-12                                           # outside the window inside the last 32? no: 33rd
    assert measure.settling(**settle_args(err))["locked"] == 1
    err[-32] = -21e-12
    assert measure.settling(**settle_args(err))["locked"] == 0
    drifting = 0.2e-12 * k - 10e-12                              # 2 ps between the last two 10-period means
    s = measure.settling(**settle_args(drifting))
    assert s["drift"] == pytest.approx(2e-12, rel=1e-6)
    assert s["locked"] == 0


# ---- spur ----
def test_tone_and_spur_known():
    fref = 250e6
    t = np.arange(0, 60e-9, 1e-12)
    amp = 37e-6
    v = 0.35 + 2e3 * (t - 20e-9) * 1e-3 + amp * np.sin(2 * np.pi * fref * t + 0.3)  # a ramp plus the tone
    a = measure.tone(t, v, fref, 10e-9, 10)
    assert a == pytest.approx(amp, rel=0.01)
    kv = 1.33e9
    assert measure.spur_dbc(kv, a, fref) == pytest.approx(20 * math.log10(kv * amp / (2 * fref)), abs=0.1)
    # a tone twice as large is 6 dB up
    assert measure.spur_dbc(kv, 2 * a, fref) - measure.spur_dbc(kv, a, fref) == pytest.approx(6.02, abs=0.01)


def test_tone_ignores_other_frequency():
    fref = 250e6
    t = np.arange(0, 60e-9, 1e-12)
    v = 1e-3 * np.sin(2 * np.pi * 2 * fref * t)
    assert measure.tone(t, v, fref, 10e-9, 10) < 1e-5      # 1% of the 1 mV tone at 2 f_ref


# ---- power ----
def test_mean_power_known_and_sign():
    t = np.linspace(0, 10e-9, 1001)
    i = -2e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * t)           # ngspice's i(vdd) is negative when vdd sources
    assert measure.mean_power(t, i, 0.7, 1e-9, 9e-9) == pytest.approx(1.4e-3, rel=1e-4)
    assert measure.mean_power(t, -i, 0.7, 1e-9, 9e-9) == pytest.approx(1.4e-3, rel=1e-4)
    with pytest.raises(BenchError):
        measure.mean_power(t, i, 0.7, 11e-9, 12e-9)


# ---- counts ----
def test_counts_per_period():
    fbs = np.array([0.0, 4.0, 8.0, 12.0])
    taps = np.concatenate([np.linspace(0.2, 4.0, 20), np.linspace(4.19, 8.0, 21), np.linspace(8.5, 11.5, 19)])
    assert measure.counts(taps, fbs) == [20, 21, 19]
    # an edge on an fb edge belongs to the period it ends
    assert measure.counts(np.array([4.0]), fbs) == [1, 0, 0]


def tran_ok(err, vc, counts, e_eq=0.0):
    return figures.tran_verdict(np.array(err), vc, counts, e_eq)


def test_tran_verdict():
    good = tran_ok([15e-12, 12e-12, 8e-12], [0.360, 0.3602, 0.3603, 0.3604], [20, 20, 20])
    assert good["locked"] == 1 and good["sign_ok"]
    # fb lags (error > 0): the pump must raise vctrl; a fall is the wrong sign
    assert tran_ok([15e-12, 12e-12, 8e-12], [0.360, 0.3598, 0.3597, 0.3596], [20, 20, 20])["locked"] == 0
    # fb leads: vctrl must fall
    assert tran_ok([-15e-12, -12e-12, -8e-12], [0.360, 0.3598, 0.3597, 0.3596], [20, 20, 20])["locked"] == 1
    assert tran_ok([15e-12, 12e-12, 8e-12], [0.360, 0.3602, 0.3603, 0.3604], [20, 19, 20])["locked"] == 0
    assert tran_ok([15e-12, 22e-12, 8e-12], [0.360, 0.3602, 0.3603, 0.3604], [20, 20, 20])["locked"] == 0
    # the error must shrink
    assert tran_ok([15e-12, 15e-12, 16e-12], [0.360, 0.3602, 0.3603, 0.3604], [20, 20, 20])["locked"] == 0


# ---- block measures ----
def test_nearest_code_tie_to_higher_and_both_orders():
    assert blocks.nearest_code({3: 5.01e9, 4: 4.98e9}, 5.0e9) == 3
    assert blocks.nearest_code({4: 4.98e9, 3: 5.01e9}, 5.0e9) == 3
    assert blocks.nearest_code({3: 5.02e9, 4: 4.99e9}, 5.0e9) == 4
    assert blocks.nearest_code({4: 4.97e9, 3: 5.01e9}, 5.0e9) == 3
    assert blocks.nearest_code({3: 5.01e9, 4: 4.99e9}, 5.0e9) == 4      # a tie goes to the higher code
    assert blocks.nearest_code({4: 4.99e9, 3: 5.01e9}, 5.0e9) == 4


def test_divider_delay_known():
    t = np.arange(0, 12e-9, 0.5e-12)
    taps = [0.2e-9 + k * 0.2e-9 for k in range(55)]
    tap0 = pulses(taps, t)
    fb = pulses([taps[15] + 30e-12, taps[35] + 11.5e-12], t, width=1e-9)
    tdiv, fbs = blocks.divider_delay(t, tap0, fb, HALF, 0.6e-9, "r")
    assert tdiv == pytest.approx(30e-12, abs=0.05e-12)
    tdiv, fbs = blocks.divider_delay(t, tap0, fb, HALF, 0.6e-9, "r", edge=1)     # a later period's edge
    assert tdiv == pytest.approx(11.5e-12, abs=0.05e-12)
    assert len(fbs) == 2
    with pytest.raises(BenchError, match="fewer than 3"):
        blocks.divider_delay(t, tap0, fb, HALF, 0.6e-9, "r", edge=2)
    with pytest.raises(BenchError, match="fewer than 1"):
        blocks.divider_delay(t, tap0, np.zeros_like(t), HALF, 0.6e-9, "r")


def test_poly_expression_matches_numpy():
    coef = np.array([-5.5e9, -6.6e8, 1.35e9, 4.98e9])
    expr = circuit.poly(coef, "x")
    for x in (-0.12, 0.0, 0.07):
        assert eval(expr, {"x": x}) == pytest.approx(np.polyval(coef, x), rel=1e-9)


def test_steps_source_values():
    line = circuit.steps("dv", [0.0, -0.06, 0.12], [0.0, 1e-9, 2e-9])
    expr = line.split("v = ", 1)[1]
    def at(t):
        return eval(expr.replace("time", repr(t)), {"tanh": math.tanh})
    assert at(0.5e-9) == pytest.approx(0.0, abs=1e-9)
    assert at(1.5e-9) == pytest.approx(-0.06, abs=1e-9)
    assert at(2.5e-9) == pytest.approx(0.12, abs=1e-9)


# ---- runs and logs ----
def test_read_data_and_garbled(tmp_path):
    p = tmp_path / "a.dat"
    p.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    d = bench.read_data(p)
    assert list(d) == ["time", "v(a)", "v(b)"] and d["v(b)"][1] == 4
    p.write_text("time v(a) v(b)\n0 1\n1e-9 3\n")
    with pytest.raises(BenchError):
        bench.read_data(p)
    p.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(ValueError):
        bench.read_data(p)
    with pytest.raises(FileNotFoundError):
        bench.read_data(tmp_path / "missing.dat")


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                                  "simulation(s) aborted", "Error on line 4", "fatal: out of memory"])
def test_check_log_errors(line):
    with pytest.raises(BenchError):
        bench.check_log("r", f"ok\n{line}\n", 0)


def test_check_log_exit_code_and_clean():
    with pytest.raises(BenchError, match="exit 1"):
        bench.check_log("r", "all fine\n", 1)
    bench.check_log("r", "errors = 0\nWarning: harmless\n", 0)


def test_bench_needs_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="not set"):
        bench.Bench("model")


def test_run_short_of_stop_fails(signoff_env, fake_ngspice):
    b = bench.Bench("model")
    fake_ngspice("tend_s = 2.0e-09\n")
    assert b.run("x", "* deck\n", 2.0e-9) >= 0
    fake_ngspice("tend_s = 1.5e-09\n")                  # ngspice exits 0 having stopped short
    with pytest.raises(BenchError, match="short of"):
        b.run("x", "* deck\n", 2.0e-9)
    fake_ngspice("no end time here\n")
    with pytest.raises(BenchError, match="no end time"):
        b.run("x", "* deck\n", 2.0e-9)
    fake_ngspice("tend_s = 2.0e-09\nError: unknown subckt\n")
    with pytest.raises(BenchError, match="failed"):
        b.run("x", "* deck\n", 2.0e-9)
    fake_ngspice("tend_s = 2.0e-09\n", code=1)
    with pytest.raises(BenchError, match="exit 1"):
        b.run("x", "* deck\n", 2.0e-9)
    fake_ngspice("tend_s = 2.0e-09\n")
    with pytest.raises(BenchError, match="no stop time"):
        b.run("x", "* deck\n", None)


# ---- bench model: parameter extraction ----
def test_pump_points_window_grid_and_rails():
    for vdd in (0.665, 0.7, 0.735):
        pts = model.pump_points(vdd)
        assert len(set(pts)) == len(pts)
        assert min(pts) == 0 and max(pts) == pytest.approx(vdd)
        for w in np.linspace(0.2, vdd - 0.2, model.WINDOW_POINTS):
            assert np.min(np.abs(np.array(pts) - w)) < 1e-6
        inside = [p for p in pts if 0.2 - 1e-6 <= p <= vdd - 0.2 + 1e-6]
        assert pts[:len(inside)] == sorted(inside)                 # the window first, upward: small steps


def pump_log(points, up, dn, order=None):
    """pump_point lines as the pump run prints them: k, vctrl, up alone (qu), up and dn together (qn)."""
    ks = order if order is not None else range(len(points))
    return "".join(f"pump_point = {k} {points[k]:.6e} {up[k]:.6e} {up[k] - dn[k]:.6e}\n" for k in ks)


def test_pump_table_known_and_failures():
    pts = [0.2, 0.35, 0.5, 0.6, 0.7, 0.1, 0.0]
    v = np.array(pts)
    up = 50e-6 * (1 - 0.1 * v)
    dn = 50e-6 * (0.9 + 0.1 * v)
    pv, iu, idn = model.pump_table("ngspice\n" + pump_log(pts, up, dn, order=[3, 0, 1, 2, 4, 5, 6]), pts, 0.7)
    assert list(pv) == [0, 0.1, 0.2, 0.35, 0.5, 0.6, 0.7]
    assert iu[3] == pytest.approx(50e-6 * (1 - 0.035)) and idn[3] == pytest.approx(50e-6 * 0.935)
    assert model.pump_flatness(pv, iu, idn, 0.7) == pytest.approx(0.0, abs=1e-9)   # Icp = 47.5 uA everywhere
    with pytest.raises(BenchError, match="wrong sign"):
        model.pump_table(pump_log(pts, up, -dn), pts, 0.7)
    with pytest.raises(BenchError, match="set to"):
        model.pump_table(pump_log([p + 0.01 for p in pts], up, dn), pts, 0.7)
    with pytest.raises(BenchError, match="6 pump points printed of 7"):
        model.pump_table(pump_log(pts, up, dn)[:-1].rsplit("\n", 1)[0], pts, 0.7)
    with pytest.raises(BenchError, match="garbled"):
        model.pump_table(pump_log(pts, up, dn).replace("5.0", "nan5.0", 1), pts, 0.7)
    with pytest.raises(BenchError, match="not 0 to vdd"):
        model.pump_table(pump_log(pts[:5], up, dn), pts[:5], 0.7)


def test_pump_flatness_known():
    v = np.array([0.0, 0.2, 0.45, 0.7 - 0.2, 0.7])
    iu = np.array([1e-6, 49e-6, 50e-6, 51e-6, 90e-6])          # the ends lie outside the window
    assert model.pump_flatness(v, iu, iu, 0.7) == pytest.approx(2.0)     # (51 - 49) / (51 + 49)


def lpf_figures(r1, c1, c2, ron1, ron2, dv=model.PUMP_DV):
    def y(f):
        w = 2 * math.pi * f
        return 1j * w * c2 + 1 / (r1 + 1 / (1j * w * c1))
    ylo, yhi = y(1e3), y(100e9)
    vn1 = dv * ron2 / (r1 + ron2)
    i = dv / ron1 + dv / (r1 + ron2)
    return ylo.imag, yhi.real, yhi.imag, i, vn1


def test_lpf_values_known():
    got = model.lpf_values(*lpf_figures(21e3, 3.9e-12, 0.16e-12, 810.0, 200.0))
    assert got["r1_ohm"] == pytest.approx(21e3, rel=1e-4)
    assert got["c1_f"] == pytest.approx(3.9e-12, rel=1e-4)
    assert got["c2_f"] == pytest.approx(0.16e-12, rel=1e-4)
    assert got["ron_vctrl_ohm"] == pytest.approx(810.0, rel=1e-3)
    assert got["ron_c1_ohm"] == pytest.approx(200.0, rel=1e-3)
    # swapped switches are told apart
    got = model.lpf_values(*lpf_figures(21e3, 3.9e-12, 0.16e-12, 200.0, 810.0))
    assert got["ron_vctrl_ohm"] == pytest.approx(200.0, rel=1e-3) and got["ron_c1_ohm"] == pytest.approx(810.0, rel=1e-3)


def test_lpf_values_garbled_fail():
    a = list(lpf_figures(21e3, 3.9e-12, 0.16e-12, 810.0, 200.0))
    with pytest.raises(BenchError):
        model.lpf_values(a[0], -a[1], a[2], a[3], a[4])
    with pytest.raises(BenchError):
        model.lpf_values(a[0], a[1], a[2], a[3], 2 * model.PUMP_DV)
    with pytest.raises(BenchError):
        model.lpf_values(a[0], a[1], a[2], 0.0, a[4])


def params_for_gain(kvf=0.3, icp=50e-6, r1=21e3, vdd=0.7):
    grid = [0.0] + list(np.linspace(0.2, vdd - 0.2, 7)) + [vdd]
    f0 = 5e9
    return {"vdd": vdd,
            "osc": {"window": {"vctrl_v": grid, "f_hz": {"18": [f0 * (1 + kvf * (v - vdd / 2)) for v in grid]}}},
            "pump": {"vctrl_v": [0, vdd / 2, vdd], "i_up_a": [1.1 * icp, icp, 0.9 * icp],
                     "i_dn_a": [0.9 * icp, icp, 1.1 * icp]},
            "lpf": {"r1_ohm": r1}}


def test_gain_at_vcal_known():
    gain, kvf, icp = model.gain_at_vcal(params_for_gain(), 18)
    assert kvf == pytest.approx(0.3, rel=1e-9)
    assert icp == pytest.approx(50e-6, rel=1e-9)
    assert gain == pytest.approx(50e-6 * 21e3 * 0.3, rel=1e-9)
    assert model.gain_at_vcal(params_for_gain(kvf=0.6), 18)[0] == pytest.approx(2 * gain, rel=1e-9)


def band(codes=64, f0=9e9, f63=2.3e9):
    """A band table falling as 1/f grows linearly with the code."""
    return {c: 1 / (1 / f0 + (1 / f63 - 1 / f0) * c / 63) for c in range(codes)}


def test_window_codes_and_neighbours():
    f = band()
    chosen, codes = model.window_codes(f)
    for n, c in chosen.items():
        target = n * 250e6
        assert all(abs(f[c] - target) <= abs(f[k] - target) for k in f)
        assert {c - 1, c, c + 1} <= set(codes)
    assert codes == list(range(codes[0], codes[-1] + 1))    # no gap between the chosen codes
    assert chosen[20] < chosen[16]                         # a higher target is a faster band: a lower code


def test_split_balanced_in_order():
    items = list(range(10))
    parts = model.split(items, [1] * 10, 2)
    assert parts == [items[:5], items[5:]]
    parts = model.split(items, [9] + [1] * 9, 2)
    assert parts[0] == [0] and sum(parts, []) == items


def test_window_plan_snake_and_levels():
    f = band()
    levels, durations, windows = model.window_plan(0.7, [17, 18], f)
    grid = [0.0] + model.window_grid(0.7) + [0.7]
    assert [v for c, v in levels if c == 17] == grid
    assert [v for c, v in levels if c == 18] == grid[::-1]
    assert len(durations) == len(levels) == 18
    assert model.window_grid(0.7)[3] == pytest.approx(0.35)
    for (c, v), d, w in zip(levels, durations, windows):
        assert w >= model.MEAS_PERIODS / f[c] and d > w


FIGURES = {"lock_ns": 950.0, "relock_ns": 420.0, "code_excess_mhz": 0.0, "cal_ns": 444.0, "bw_min_mhz": 8.1,
           "bw_max_mhz": 11.9, "pm_min_deg": 58.0, "span_bw_min_mhz": 7.6, "span_bw_max_mhz": 12.4,
           "span_pm_min_deg": 55.0, "gain_span_min": 0.25, "gain_span_max": 0.31}


def figure_text(figs):
    return "".join(f"{k} = {v}\n" for k, v in figs.items())


def test_parse_figures_known_and_garbled():
    got = common.parse_figures("case 1 ...\n" + figure_text(FIGURES), model.MODEL_ROWS)
    assert got == FIGURES
    for name in ("lock_ns", "gain_span_max"):
        short = dict(FIGURES)
        del short[name]
        with pytest.raises(BenchError, match=name):
            common.parse_figures(figure_text(short), model.MODEL_ROWS)
    with pytest.raises(BenchError, match="not a number"):
        common.parse_figures(figure_text(FIGURES).replace("= 950.0", "= 9x50"), model.MODEL_ROWS)
    with pytest.raises(BenchError):
        common.parse_figures(figure_text(FIGURES).replace("= 950.0", "= nan"), model.MODEL_ROWS)
    with pytest.raises(BenchError, match="twice"):
        common.parse_figures(figure_text(FIGURES) + "lock_ns = 1.0\n", model.MODEL_ROWS)


def test_sbmodel_stub(signoff_env, program, tmp_path):
    """The bench's call of the model program, against a stub that prints fixed figures (tests only)."""
    b = bench.Bench("model")
    params = b.dir / "params.json"
    params.write_text(json.dumps({"corner": "tt"}))
    stub = program("sbmodel", "#!/bin/sh\n# test stub: fixed figures\n"
                   f"[ \"$2\" = figures ] || exit 2\nprintf '{figure_text(FIGURES)}'\n")
    assert model.sbmodel(b, params, stub) == FIGURES
    failing = program("sbmodel_fail", "#!/bin/sh\necho crashed >&2\nexit 3\n")
    with pytest.raises(BenchError, match="exit 3"):
        model.sbmodel(b, params, failing)
    short = program("sbmodel_short", "#!/bin/sh\necho lock_ns = 900\n")
    with pytest.raises(BenchError, match="printed no"):
        model.sbmodel(b, params, short)


def test_echoed():
    log = "x\nr_vcal_ohm = 1.2e3\nt_ld_s = nan\n"
    assert common.echoed(log, "r_vcal_ohm", "r") == 1200.0
    with pytest.raises(BenchError):
        common.echoed(log, "t_ld_s", "r")
    with pytest.raises(BenchError):
        common.echoed(log, "missing", "r")


# ---- make cases ----
def test_cases_shift_bank_out_of_span(tmp_path):
    import subprocess
    import sys
    from conftest import ROOT
    f = [1 / (1 / 9e9 + (1 / 2.3e9 - 1 / 9e9) * c / 63) for c in range(64)]
    params = {"generated": "bench model at tt, a test", "corner": "tt", "vdd": 0.7,
              "osc": {"vcal_v": 0.348, "f_vcal_hz": f,
                      "window": {"vctrl_v": [0.2, 0.35, 0.5], "f_hz": {"18": [4.8e9, 5.0e9, 5.1e9]}}}}
    src = tmp_path / "params.json"
    src.write_text(json.dumps(params))
    out = tmp_path / "cases"
    subprocess.run([sys.executable, str(ROOT / "tools" / "cases.py"), str(src), str(out)], check=True)
    tt = json.loads((out / "model_tt.json").read_text())
    assert list(tt)[0] == "generated" and "tools/cases.py" in tt["generated"]
    assert tt["osc"]["f_vcal_hz"] == f
    slow = json.loads((out / "model_tt_slow.json").read_text())
    fast = json.loads((out / "model_tt_fast.json").read_text())
    assert max(slow["osc"]["f_vcal_hz"]) < 4.0e9 and slow["osc"]["f_vcal_hz"][0] == pytest.approx(3.8e9)
    assert min(fast["osc"]["f_vcal_hz"]) > 5.0e9 and fast["osc"]["f_vcal_hz"][63] == pytest.approx(5.25e9)
    k = slow["osc"]["f_vcal_hz"][0] / f[0]
    assert slow["osc"]["window"]["f_hz"]["18"] == pytest.approx([k * x for x in (4.8e9, 5.0e9, 5.1e9)])
    params["osc"]["f_vcal_hz"] = f[:63]
    src.write_text(json.dumps(params))
    assert subprocess.run([sys.executable, str(ROOT / "tools" / "cases.py"), str(src), str(out)]).returncode != 0


def test_op_retry_only_for_a_failed_op(signoff_env, fake_ngspice, program, tmp_path):
    b = bench.Bench("model")
    program("bin/ngspice", "#!/bin/sh\nif grep -q '^.nodeset' \"$2\"; then echo 'tend_s = 2e-09'; "
            "else echo 'Error: The operating point could not be simulated successfully.'; fi\n")
    assert common.run_op_retry(b, "x", "t", "* body", "* ctl", 2e-9) >= 0
    assert ".nodeset v(vcal)=0.35" in (b.dir / "x.sp").read_text()
    program("bin/ngspice", "#!/bin/sh\necho 'doAnalyses: TRAN:  Timestep too small'\necho 'tend_s = 2e-09'\n")
    with pytest.raises(BenchError, match="Timestep"):
        common.run_op_retry(b, "y", "t", "* body", "* ctl", 2e-9)
    assert ".nodeset" not in (b.dir / "y.sp").read_text()
    program("bin/ngspice", "#!/bin/sh\necho 'Error: The operating point could not be simulated successfully.'\n")
    with pytest.raises(BenchError, match="operating point"):
        common.run_op_retry(b, "z", "t", "* body", "* ctl", 2e-9)


def test_div_plan_room_and_step_by_supply():
    # 5 GHz: 43 periods of 0.2 ns x 1.05 after the release at 0.6 ns, + 0.1 ns; the run 0.1 ns beyond
    hold, stop, tmax = model.div_plan(0.665, 5e9)
    assert hold == pytest.approx(0.6e-9 + 1.05 * 43 * 0.2e-9 + 0.1e-9)
    assert stop == pytest.approx(hold + 0.1e-9)
    assert tmax == pytest.approx(3e-12)
    # fb's second edge 40 periods after the release (CI run) comes before the hold at the slower band too
    assert model.div_plan(0.665, 4e9)[0] > 0.6e-9 + 40 / 4e9 + 0.5e-9
    assert model.div_plan(0.665, 4e9)[0] > model.div_plan(0.665, 5e9)[0]
    assert model.div_plan(0.735, 5e9)[2] == pytest.approx(2e-12)
    assert model.div_plan(0.7, 5e9)[2] == pytest.approx(3e-12)


# ---- bench model: its ring runs' step and where its jitter budget runs ----
def test_vcal_runs_step_by_supply():
    assert model.tmax_vcal(0.665) == pytest.approx(3e-12) and model.tmax_vcal(0.7) == pytest.approx(3e-12)
    assert model.tmax_vcal(0.735) == pytest.approx(2e-12)
    assert model.TMAX_OSC == pytest.approx(2e-12)      # osc_run's default: the window runs and bench cal's band table


def test_jitter_budget_at_the_rows_corners():
    """The noise runs at the corners of the locked rows that read model.jitter_ps, and where jitter = 1."""
    import tomllib
    from conftest import ROOT
    from sb.params import JITTER_CORNERS
    limits = tomllib.loads((ROOT / "signoff" / "saved_band.limits.toml").read_text())
    rows = [r for r in limits["spec"] if r["figure"].startswith("model.jitter")]
    assert rows and all(tuple(r.get("corners", ())) == JITTER_CORNERS for r in rows)
    assert [model.jitter_here(c, {}) for c in ("tt", "ss", "ff")] == [False, True, False]
    assert [model.jitter_here(c, {"SIGNOFF_JITTER": "1"}) for c in ("tt", "ss", "ff")] == [True, True, True]
    assert model.jitter_here("ss", {"SIGNOFF_JITTER": "0"}) and not model.jitter_here("tt", {"SIGNOFF_JITTER": "0.0"})
    for bad in ("2", "yes", ""):
        with pytest.raises(BenchError, match="SIGNOFF_JITTER"):
            model.jitter_here("tt", {"SIGNOFF_JITTER": bad})


def test_pump_deck_one_transient_a_point_from_its_operating_point():
    # each vctrl point its own short transient (the servo settled at its op, as in lock), read inside it
    class B:
        vdd = 0.7
    body, ctl, stop = model.pump_deck(B())
    pts = model.pump_points(0.7)
    lines = ctl.splitlines()
    alters = [l for l in lines if l.startswith("alter vcs dc = ")]
    assert [float(l.split("= ")[1]) for l in alters] == pytest.approx(pts)
    assert sum(1 for l in lines if l.startswith("tran ")) == len(pts)
    assert stop == model.PUMP_T and lines[-1] == "echo tend_s = $tmin"
    for l in lines:
        if l.startswith("meas tran"):
            a, b = (float(x.rstrip("n")) * 1e-9 if x.endswith("n") else float(x) for x in
                    (l.split("from=")[1].split()[0], l.split("to=")[1]))
            assert 0 < a < b <= model.PUMP_T + 1e-15
    assert "vcs vcs 0 dc" in body and "pwl" not in body.split("vcs vcs 0")[1].splitlines()[0]
