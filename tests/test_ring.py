# ----------------------------------------------------------------------------
# test_ring: measurement code of bench ring
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sb import bench
from sb import ring as rb
from sb.bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 0.7
HALF = VDD / 2
T = 200e-12                      # 5.0 GHz


# ---- synthetic edges and waves ----
def edges(n=24, t0=10e-12, shift=None, high=None, period=T):
    """Rising and falling edges of eight phases: ckK rises at t0 + K T/8 + shift[K] each period and stays high
    high[K] (default T/2)."""
    shift = shift or {}
    high = high or {}
    r = [t0 + np.arange(n) * period + k * period / 8 + shift.get(k, 0.0) for k in range(8)]
    f = [x + high.get(k, period / 2) for k, x in enumerate(r)]
    return r, f


def waves(t, shift=None, high=None, period=T, edge=6e-12):
    """Eight phases as smooth pulse trains through vdd/2 at the edges of `edges` (t from 0)."""
    r, f = edges(int(t[-1] / period) + 2, 10e-12, shift, high, period)
    return pulse_trains(t, r, f, edge)


def pulse_trains(t, r, f, edge=6e-12):
    out = []
    for rk, fk in zip(r, f):
        v = np.zeros_like(t)
        for a, b in zip(rk, fk):
            v += HALF * (np.tanh((t - a) / edge) - np.tanh((t - b) / edge))
        out.append(v)
    return out


# ---- edges to spacing and duty: known answers ----
def test_ideal_phases_no_error_half_duty():
    r, f = edges()
    period, err, duty, periods = rb.spacing_duty(r, f, 20)
    assert period == pytest.approx(T, rel=1e-12)
    assert np.allclose(err, 0, atol=1e-18)
    assert np.allclose(duty, 50, atol=1e-9)
    assert len(periods) == 20


@pytest.mark.parametrize("k, d", [(3, 2e-12), (3, -2e-12), (6, 1.5e-12), (1, 0.7e-12)])
def test_one_late_phase_known_spacing_error(k, d):
    # ckK late by d: the spacing into it is d long, the one out of it d short; the rest are T/8
    r, f = edges(shift={k: d})
    period, err, duty, _ = rb.spacing_duty(r, f, 20)
    want = np.zeros(8)
    want[k - 1] += d
    want[k] -= d
    assert np.allclose(err, want, atol=1e-18)
    assert np.allclose(duty, 50, atol=1e-9)       # the whole pulse moved: duty unchanged
    assert abs(err.sum()) < 1e-18


def test_ck0_late_moves_the_wrap_spacing():
    # ck0 late by d at every cycle: ck7 -> ck0 (next cycle) is d long, ck0 -> ck1 d short
    d = 1.2e-12
    r, f = edges(shift={0: d})
    _, err, _, _ = rb.spacing_duty(r, f, 20)
    assert err[7] == pytest.approx(d, abs=1e-18)
    assert err[0] == pytest.approx(-d, abs=1e-18)


def test_known_duty_each_phase():
    high = {2: 0.52 * T, 5: 0.47 * T}
    r, f = edges(high=high)
    _, err, duty, _ = rb.spacing_duty(r, f, 20)
    want = np.full(8, 50.0)
    want[2], want[5] = 52.0, 47.0
    assert np.allclose(duty, want, atol=1e-9)
    assert np.allclose(err, 0, atol=1e-18)


def test_swapped_phases_show():
    # ck1 and ck2 swapped (a wrong order of phases): ck0 -> ck1 is 2T/8, ck1 -> ck2 is -T/8, ck2 -> ck3 is 2T/8
    r, f = edges()
    r[1], r[2] = r[2], r[1]
    f[1], f[2] = f[2], f[1]
    _, err, _, _ = rb.spacing_duty(r, f, 20)
    assert np.allclose(err, [T / 8, -T / 4, T / 8, 0, 0, 0, 0, 0], atol=1e-18)


def test_period_not_doubled_or_halved():
    for period in (180e-12, 250e-12):
        r, f = edges(period=period)
        got, err, duty, _ = rb.spacing_duty(r, f, 20)
        assert got == pytest.approx(period, rel=1e-12)
        assert np.allclose(duty, 50, atol=1e-9)


def test_too_few_cycles_fail():
    r, f = edges(n=20)
    with pytest.raises(BenchError, match="fewer than the 21"):
        rb.spacing_duty(r, f, 20)


def test_missing_phase_edges_fail():
    r, f = edges()
    r[4] = r[4][:5]                         # ck4 stops rising
    with pytest.raises(BenchError, match="ck4"):
        rb.spacing_duty(r, f, 20)
    r, f = edges()
    f[6] = f[6][:3]                         # ck6 stops falling
    with pytest.raises(BenchError, match="ck6"):
        rb.spacing_duty(r, f, 20)
    with pytest.raises(BenchError, match="not 8"):
        rb.spacing_duty(r[:7], f[:7], 20)


# ---- waves sampled at 1 ps, as the runs write them ----
def test_waves_at_1ps_known_error_and_duty():
    t = np.arange(0, 5e-9, 1e-12)
    ck = waves(t, shift={5: 1.8e-12}, high={2: 0.53 * T})
    s = rb.seed_figures(t, ck, HALF, 0.3e-9)
    assert s["T"] == pytest.approx(T, rel=1e-5)
    assert s["err"][4] == pytest.approx(1.8e-12, abs=0.02e-12)
    assert s["err"][5] == pytest.approx(-1.8e-12, abs=0.02e-12)
    assert s["spacing_err"] == pytest.approx(1.8e-12, abs=0.02e-12)
    assert s["duty"][2] == pytest.approx(53.0, abs=0.02)
    assert s["duty_max"] == pytest.approx(53.0, abs=0.02)
    assert s["duty_min"] == pytest.approx(50.0, abs=0.02)


@pytest.mark.parametrize("first, second", [(0.6e-12, -2.1e-12), (-2.1e-12, 0.6e-12)])
def test_largest_error_by_magnitude_either_order(first, second):
    # two phases late or early by unequal amounts, in both orders: the figure is the largest |err|
    t = np.arange(0, 5e-9, 1e-12)
    s = rb.seed_figures(t, waves(t, shift={2: first, 6: second}), HALF, 0.3e-9)
    assert s["spacing_err"] == pytest.approx(2.1e-12, abs=0.02e-12)


@pytest.mark.parametrize("lo, hi", [(1, 6), (6, 1)])
def test_lowest_and_highest_duty_either_order(lo, hi):
    t = np.arange(0, 5e-9, 1e-12)
    s = rb.seed_figures(t, waves(t, high={lo: 0.48 * T, hi: 0.515 * T}), HALF, 0.3e-9)
    assert s["duty_min"] == pytest.approx(48.0, abs=0.02)
    assert s["duty_max"] == pytest.approx(51.5, abs=0.02)
    assert int(np.argmin(s["duty"])) == lo and int(np.argmax(s["duty"])) == hi


@pytest.mark.parametrize("growth", [0.0015, -0.0015])
def test_unsettled_ring_fails(growth):
    # each period 0.15% longer (or shorter) than the one before: 1.05% over the 8 cycles read, not a settled ring
    t = np.arange(0, 6e-9, 1e-12)
    starts = 10e-12 + np.concatenate(([0.0], np.cumsum(T * (1 + growth) ** np.arange(26))))
    r = [starts + k * T / 8 for k in range(8)]
    f = [x + T / 2 for x in r]
    with pytest.raises(BenchError, match="not settled"):
        rb.seed_figures(t, pulse_trains(t, r, f), HALF, 0.3e-9)
    # and 0.01% a period passes
    starts = 10e-12 + np.concatenate(([0.0], np.cumsum(T * (1 + 1e-4) ** np.arange(26))))
    r = [starts + k * T / 8 for k in range(8)]
    rb.seed_figures(t, pulse_trains(t, r, [x + T / 2 for x in r]), HALF, 0.3e-9)


def test_stopped_ring_fails():
    t = np.arange(0, 5e-9, 1e-12)
    flat = [np.full_like(t, 0.1)] * 8
    with pytest.raises(BenchError, match="fewer than"):
        rb.seed_figures(t, flat, HALF, 0.3e-9, run="seedX")


# ---- over the seeds ----
def test_three_sigma_known():
    v = [1.0, 2.0, 3.0, 4.0]              # mean 2.5, sigma (n - 1) 1.2910
    assert rb.three_sigma(v, +1) == pytest.approx(2.5 + 3 * 1.2909944, rel=1e-6)
    assert rb.three_sigma(v, -1) == pytest.approx(2.5 - 3 * 1.2909944, rel=1e-6)
    assert rb.three_sigma(v[::-1], +1) == pytest.approx(rb.three_sigma(v, +1))


def test_three_sigma_needs_values():
    with pytest.raises(BenchError):
        rb.three_sigma([1.0], +1)
    with pytest.raises(BenchError):
        rb.three_sigma([1.0, float("nan"), 2.0], +1)


def test_summary_rows():
    seeds = [dict(spacing_err=e * 1e-12, duty_min=lo, duty_max=hi)
             for e, lo, hi in [(1.0, 49.0, 51.0), (2.0, 48.0, 52.0), (3.0, 49.5, 50.5)]]
    s = rb.summary(seeds)
    # spacing 1, 2, 3 ps: 2 + 3 x 1 = 5; lows 49, 48, 49.5: 48.8333 - 3 x 0.7638; highs: 51.1667 + 3 x 0.7638
    assert s["spacing_err_ps"] == pytest.approx(5.0, rel=1e-9)
    assert s["duty_min_pct"] == pytest.approx(48.833333 - 3 * 0.763763, rel=1e-6)
    assert s["duty_max_pct"] == pytest.approx(51.166667 + 3 * 0.763763, rel=1e-6)
    assert rb.summary(seeds[::-1]) == pytest.approx(s)


# ---- cal: the code and vctrl of 5.0 GHz ----
def bank(c, f0=10.0e9, step=0.04):
    return f0 / (1 + step * c)           # 1/f linear in the code


def test_predict_code_known():
    # 10 / (1 + 0.04 c) = 5 at c = 25
    assert rb.predict_code({c: bank(c) for c in (0, 24, 48)}) == 25
    assert rb.predict_code({c: bank(c, 9e9) for c in (0, 24, 48)}) == 20   # 9 / (1 + 0.04 c) = 5 at 20
    with pytest.raises(BenchError, match="does not fall"):
        rb.predict_code({0: 5e9, 24: 6e9, 48: 4e9})


@pytest.mark.parametrize("lo, hi", [(4.98e9, 5.03e9), (5.03e9, 4.98e9)])
def test_nearest_code_either_order(lo, hi):
    f = {17: lo, 18: hi}
    want = 17 if abs(lo - 5e9) < abs(hi - 5e9) else 18
    assert rb.nearest_code(f) == want
    assert rb.nearest_code({17: 5.02e9, 18: 4.98e9}) == 18          # a tie goes to the higher code


def test_solve_vctrl_known():
    # f = 5 GHz + 1.8 GHz/V (v - 0.37) + 2 GHz/V^2 (v - 0.37)^2: 5.0 GHz at 0.37 V, slope 1.8 GHz/V
    fv = lambda v: 5e9 + 1.8e9 * (v - 0.37) + 2e9 * (v - 0.37) ** 2
    pts = [(v, fv(v)) for v in (0.35, 0.31, 0.39)]
    v, kv = rb.solve_vctrl(pts)
    assert v == pytest.approx(0.37, abs=1e-6)
    assert kv == pytest.approx(1.8e9, rel=1e-4)
    with pytest.raises(BenchError, match="does not rise"):
        rb.solve_vctrl([(0.31, 5.1e9), (0.35, 5.0e9), (0.39, 4.9e9)])
    with pytest.raises(BenchError, match="not reached"):
        rb.solve_vctrl([(v, fv(v) + 0.5e9) for v in (0.31, 0.35, 0.39)])


def test_seed_target_known():
    # bank 10 / (1 + 0.04 c) GHz at vcal 0.35 V: the nominal's 5.0 GHz at code 25; a seed 3 % slow has 5.0 GHz
    # nearest at code 24 (9.7 / 1.96 = 4.949 GHz, against 5.052 at 23), its vctrl 0.35 + (5 / 4.949 - 1) / 0.3
    f = {c: bank(c) for c in range(19, 32)}
    v = {c: 0.35 for c in f}
    code, vctrl = rb.seed_target(0.97, f, v, 0.3)
    assert code == 24
    assert vctrl == pytest.approx(0.35 + (5e9 / (0.97 * bank(24)) - 1) / 0.3, rel=1e-12)
    assert rb.seed_target(1.0, f, v, 0.3) == (25, pytest.approx(0.35))
    code, vctrl = rb.seed_target(1.08, f, v, 0.3)                  # fast seed: a higher code, vctrl near vcal
    assert code > 25 and abs(vctrl - 0.35) < 0.08


def test_seed_target_at_the_tables_end_or_unphysical_fails():
    f = {c: bank(c) for c in range(19, 32)}
    v = {c: 0.35 for c in f}
    with pytest.raises(BenchError, match="end of the band table"):
        rb.seed_target(0.7, f, v, 0.3)
    with pytest.raises(BenchError, match="positive"):
        rb.seed_target(1.0, f, v, 0.0)
    f1 = {c: bank(c, 5.2e9) for c in range(1, 12)}                  # the bank's own end: code 1 is kept
    assert rb.seed_target(0.95, f1, {c: 0.35 for c in f1}, 0.3)[0] == 1


# ---- files: a run's wrdata ----
def write_dat(path, t, ck, names=None):
    names = names or ["time"] + rb.PHASES
    cols = [t] + list(ck)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, np.column_stack(cols))


def test_read_phases_good(tmp_path):
    t = np.arange(0, 1e-9, 1e-12)
    write_dat(tmp_path / "x.dat", t, waves(t))
    d = rb.read_phases(tmp_path / "x.dat")
    assert np.allclose(d["time"], t) and "v(ck7)" in d


def test_read_phases_missing_or_garbled(tmp_path):
    with pytest.raises(BenchError, match="cannot be read"):
        rb.read_phases(tmp_path / "none.dat")
    with pytest.raises(BenchError, match="cannot be read"):
        rb.read_phases(CASES / "ring_garbled.dat")
    with pytest.raises(BenchError, match="no column v\\(ck7\\)"):
        rb.read_phases(CASES / "ring_no_ck7.dat")
    with pytest.raises(BenchError, match="does not rise|not a number"):
        rb.read_phases(CASES / "ring_time_back.dat")
    with pytest.raises(BenchError, match="cannot be read"):
        rb.read_phases(CASES / "ring_short_row.dat")
    with pytest.raises(BenchError, match="names and"):
        rb.read_phases(CASES / "ring_columns.dat")


# ---- decks ----
def test_deck_seed_above_header_and_mm_after(signoff_env):
    b = bench.Bench("ring")
    text = rb.deck(b, "t", "* body", "* ctl", seed=7, mm=1)
    lines = text.splitlines()
    seed = lines.index(".option seed=7")
    head = next(i for i, x in enumerate(lines) if x.startswith(".include") and "header" in x)
    mm = lines.index(".param mm=1")
    net = next(i for i, x in enumerate(lines) if x.startswith(".include") and "cells" in x)
    assert seed < head < mm < net
    assert sum(x.startswith(".option seed") for x in lines) == 1
    assert sum(x.startswith(".param mm") for x in lines) == 1
    nominal = rb.deck(b, "t", "* body", "* ctl").splitlines()
    assert not any(x.startswith(".option seed") for x in nominal) and ".param mm=0" in nominal


def test_mm_set_elsewhere_fails(signoff_env, tmp_path):
    b = bench.Bench("ring")
    rb.Ring(b)                                            # header and netlist without mm: the deck's is the one
    b.netlist.write_text("* cells\n.PARAM  mm = 0\n")
    with pytest.raises(BenchError, match="set mm"):
        rb.Ring(b)
    b.netlist.write_text("* cells\n.param mmx=0 vdd=0.7\n")
    rb.Ring(b)
    b.header.write_text("* header\n.param wirex=1 mm=0\n")
    with pytest.raises(BenchError, match="set mm"):
        rb.Ring(b)


def test_circuit_text_kick_code_and_loads():
    text = rb.circuit_text(VDD, "vvc vctrl 0 0.36", rb.held_code(VDD, 19))
    assert ".ic v(xr.r0)=0 v(xr.r4)=0.525" in text       # 0.75 vdd: inside vreg at every corner
    for i, bit in enumerate([1, 1, 0, 0, 1, 0]):           # 19 = 010011
        assert f"vb{i} b{i} 0 {VDD if bit else 0}" in text
    assert sum(line.startswith("Cl") and line.endswith("{4*2f*cscale}") for line in text.splitlines()) == 8


# ---- a seed run through a stand-in ngspice ----
FAKE = r'''#!/usr/bin/env python3
# a stand-in ngspice: writes eight phases at 5 GHz, ck3 late by 0.1 ps x the deck's seed, and ends at STOP
import re, sys
import numpy as np
deck = open(sys.argv[-1]).read()
seed = int(re.search(r"^\.option seed=(\d+)", deck, re.M).group(1))
stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1)) * SHORT
out = re.search(r"^wrdata (\S+)", deck, re.M).group(1)
t = np.arange(0, stop, 1e-12)
T = 200e-12
cols = [t]
for k in range(8):
    d = 0.1e-12 * seed if k == 3 else 0.0
    cols.append(0.35 * (1 + np.tanh(8 * np.sin(2 * np.pi * (t - 10e-12 - k * T / 8 - d) / T))))
with open(out, "w") as f:
    f.write("time " + " ".join(f"v(ck{k})" for k in range(8)) + "\n")
    np.savetxt(f, np.column_stack(cols))
print(f"tend_s = {t[-1]:.6e}")
'''


def stand_in(program, tmp_path, monkeypatch, short=1.0):
    bindir = tmp_path / "bin"
    bindir.mkdir(exist_ok=True)
    program("bin/ngspice", FAKE.replace("SHORT", repr(short)).replace("#!/usr/bin/env python3", f"#!{sys.executable}"))
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")


def test_seed_run_reads_its_seed(signoff_env, program, tmp_path, monkeypatch):
    stand_in(program, tmp_path, monkeypatch)
    r = rb.Ring(bench.Bench("ring"), jobs=1)
    for seed in (2, 9):
        s = r.seed_run(seed, 19, 0.36, 5e9)
        assert s["spacing_err"] == pytest.approx(0.1e-12 * seed, abs=0.02e-12)
        assert s["T"] == pytest.approx(T, rel=1e-6)
        assert ".option seed=%d" % seed in (signoff_env / f"seed{seed}.sp").read_text()


def test_seed_at_target_reads_the_seed_at_5ghz(signoff_env, program, tmp_path, monkeypatch):
    # the stand-in runs every deck at 5 GHz: the seed's ratio is 1, its code and vctrl the nominal's, one run read
    stand_in(program, tmp_path, monkeypatch)
    r = rb.Ring(bench.Bench("ring"), jobs=1)
    f = {c: bank(c) for c in range(19, 32)}
    v = {c: 0.35 for c in f}
    s = r.seed_at_target(3, (25, 0.35, 5e9), (f, v), 0.3)
    assert (s["code"], s["vctrl"]) == (25, pytest.approx(0.35))
    assert s["f_nom"] == pytest.approx(5e9, rel=1e-6)
    assert s["spacing_err"] == pytest.approx(0.3e-12, abs=0.02e-12)
    assert (signoff_env / "seed3_nom.sp").exists() and (signoff_env / "seed3.sp").exists()
    assert not (signoff_env / "seed3_2.sp").exists()
    assert ".option seed=3" in (signoff_env / "seed3_nom.sp").read_text()


def test_seed_at_target_outside_the_window_fails(signoff_env, program, tmp_path, monkeypatch):
    stand_in(program, tmp_path, monkeypatch)
    r = rb.Ring(bench.Bench("ring"), jobs=1)
    f = {c: bank(c) for c in range(19, 32)}
    v = {c: 0.15 for c in f}                                        # vcal under the window's 0.20 V
    with pytest.raises(BenchError, match="outside the window"):
        r.seed_at_target(1, (25, 0.15, 5e9), (f, v), 0.3)


def test_seed_run_short_of_its_stop_fails(signoff_env, program, tmp_path, monkeypatch):
    stand_in(program, tmp_path, monkeypatch, short=0.9)
    r = rb.Ring(bench.Bench("ring"), jobs=1)
    with pytest.raises(BenchError, match="short of"):
        r.seed_run(1, 19, 0.36, 5e9)


def test_command_exits_nonzero_when_ngspice_fails(signoff_env, fake_ngspice):
    fake_ngspice("Error: unknown subckt\n", code=1)
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "ring.py")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "failed" in done.stderr


def test_command_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "ring.py")], capture_output=True, text=True)
    assert done.returncode != 0 and "signoff sim" in done.stderr
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "ring.py"), "--jobs", "3"], capture_output=True,
                          text=True)
    assert done.returncode != 0 and "usage" in done.stderr


# ---- a failed operating point: the later starts in turn ----
class Starts:
    """A stand-in Bench whose runs fail at the operating point `fails` times (or with another error)."""
    def __init__(self, fails, other=False):
        self.fails, self.other, self.decks, self.notes = fails, other, [], []

    def run(self, name, text, stop, minutes=40):
        self.decks.append((name, text))
        if len(self.decks) <= self.fails:
            raise BenchError("Error: Unknown subckt" if self.other else
                             "Error: The operating point could not be simulated successfully.")
        return 1.0

    def note(self, text):
        self.notes.append(text)


def test_run_retry_tries_each_start_in_turn():
    b = Starts(2)
    assert rb.run_retry(b, "seed6", "body\n.control\nrun", 1e-9) == 1.0
    assert [n for n, _ in b.decks] == ["seed6", "seed6_b", "seed6_c"]
    for (_, text), nodeset in zip(b.decks[1:], rb.RETRY_NODESETS):
        assert text.count(".nodeset v(vreg)") == 1 and f"{nodeset}\n.control\n" in text


def test_run_retry_last_failure_or_other_error_stands():
    with pytest.raises(BenchError, match="operating point"):
        rb.run_retry(Starts(3), "seed6", "body\n.control\nrun", 1e-9)
    b = Starts(1, other=True)
    with pytest.raises(BenchError, match="Unknown subckt"):
        rb.run_retry(b, "seed6", "body\n.control\nrun", 1e-9)
    assert len(b.decks) == 1
