# ----------------------------------------------------------------------------
# test_noise: the jitter budget's ISF and .noise reading (bench/sb/noise.py)
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from sb import noise  # noqa: E402
from sb.bench import BenchError  # noqa: E402

T = 200e-12
Q_MAX = 10e-15


def gamma_sin(theta, a0=-0.08, a1=0.9, b1=0.3):
    return a0 + a1 * np.cos(2 * np.pi * theta) + b1 * np.sin(2 * np.pi * theta)


def ring_edges(kicks, charges, gamma, period=T, t_end=None, drift=0.0, advance=True, common=0.0):
    """16 edge trains of a ring whose phase steps at each kick by Gamma(theta) dq / q_max (advance: the edges
    after it come earlier by dphi T / 2 pi); theta from r0's last rising edge before the kick, the trains as
    already moved by the earlier kicks; drift: the period grows by this fraction over the run; common: a delay
    after every kick whatever its sign (as the time step's refinement gives)."""
    t_end = t_end or kicks[-1] + 4 * period
    offsets = np.arange(16) * period / 16 + 3e-12 * np.sin(np.arange(16))   # unequal train offsets
    n = np.arange(int(t_end / period) + 2)
    trains = [n * period * (1 + drift * n / len(n)) + offsets[c] for c in range(16)]
    for tk, q in zip(kicks, charges):
        r0 = trains[0]
        last = r0[r0 < tk].max()
        nxt = r0[r0 > tk].min()
        th = (tk - last) / (nxt - last)
        dt = gamma(th) * q / Q_MAX * period / (2 * np.pi)
        dt = dt if advance else -dt
        trains = [np.where(t > tk, t - dt + common, t) for t in trains]
    return [t[t < t_end] for t in trains]


# ---- sinusoidal ISF: its rms and dc ----
@pytest.mark.parametrize("theta", [np.arange(24) / 24, np.sort(np.random.default_rng(3).uniform(0, 1, 400))])
def test_isf_stats_sinusoid(theta):
    g = gamma_sin(theta)
    rms, dc = noise.isf_stats(theta, g)
    assert dc == pytest.approx(-0.08, abs=2e-3)
    assert rms == pytest.approx(math.sqrt(0.08 ** 2 + (0.9 ** 2 + 0.3 ** 2) / 2), rel=5e-3)


def test_isf_stats_order_free_and_fails_on_few_phases():
    theta = np.arange(20) / 20
    g = gamma_sin(theta)
    perm = np.random.default_rng(1).permutation(20)
    assert noise.isf_stats(theta[perm], g[perm]) == pytest.approx(noise.isf_stats(theta, g))
    with pytest.raises(BenchError):
        noise.isf_stats([0.1, 0.1, 0.5], [1, 1, 1])


# ---- kicks: the phase step read from the edges ----
def kicks_of(period=T, span=1.0):
    return noise.kick_plan(0.0, period, m=20, q=0.25e-15, every=4, span=span)


def test_kick_plan_pairs_share_a_phase():
    times, charges = kicks_of()
    assert len(times) == 50
    assert np.allclose(charges[0::2], -charges[1::2]) and np.all(charges[0::2] > 0)
    assert np.allclose(charges[:4], [0.25e-15, -0.25e-15, 0.5e-15, -0.5e-15])
    assert np.allclose(times[1::2] - times[0::2], 2 * T)
    phases = (times[0::2] / T) % 1.0
    big = charges[0::2] > 0.3e-15
    assert big.sum() == 5
    assert np.allclose(phases[~big], (np.arange(20) + 0.5) / 20)
    assert np.allclose(phases[big], (np.arange(0, 20, 4) + 0.5) / 20)
    assert np.all(np.diff(times) >= 2 * T - 1e-18)
    # spread over 1.12 cycles: from -0.06, 0.056 apart
    wide, _ = kicks_of(span=1.12)
    phases = (wide[0::2][~big] / T) % 1.0
    assert np.allclose(np.diff(np.unwrap(phases * 2 * np.pi)) / (2 * np.pi), 1.12 / 20)
    assert phases[0] == pytest.approx(1 - 0.06 + 0.028)


def read(times, charges, deck=None, **kw):
    """The reading of a synthetic run whose kicks carried `deck` (default: the charges the reading assumes)."""
    edges = ring_edges(times, charges if deck is None else deck, kw.pop("gamma", gamma_sin), **kw)
    isf = noise.isf_from_kicks(edges, times, charges, 0.2e-9, T)
    return isf, noise.combine(isf["theta"], isf["h"], charges)


def test_isf_from_kicks_recovers_a_sinusoid():
    times, charges = kicks_of()
    times = times + 1.0e-9
    isf, (theta, h, lin, step) = read(times, charges, drift=2e-4, common=0.04e-12)
    assert isf["period"] == pytest.approx(T, rel=1e-3)
    # the pairs' mean: Gamma at each phase, the sign-free 0.04 ps step cancelled
    assert np.allclose(h * Q_MAX, gamma_sin(theta), atol=3e-3)
    assert lin < 0.02
    assert np.allclose(step * T / (2 * np.pi), -0.04e-12, rtol=0.05)
    # one kick alone carries the step: Gamma off by 0.04 ps / (q T / (2 pi q_max)), about 0.05 at 0.25 fC
    one = isf["h"][0::2][::1] * Q_MAX
    assert np.max(np.abs(one[:4] - gamma_sin(isf["theta"][0::2][:4]))) > 0.03
    # theta runs from r0's rising edge: near the plan's phases, no gap much over 1/M
    assert np.allclose(theta, (np.arange(20) + 0.5) / 20, atol=0.03)
    _, (theta, *_) = read(times, charges)
    gaps = np.diff(np.concatenate([np.sort(theta), [np.sort(theta)[0] + 1]]))
    assert gaps.max() < 1.2 / 20


def test_isf_charge_factor_of_two_and_sign_are_caught():
    times, charges = kicks_of()
    times = times + 1.0e-9
    _, (theta, h, _, _) = read(times, charges)
    assert np.allclose(h * Q_MAX, gamma_sin(theta), atol=2e-3)
    # the deck's kicks twice the charge the reading assumes: h reads twice Gamma
    _, (th2, h2, _, _) = read(times, charges, deck=2 * charges)
    assert np.allclose(h2 * Q_MAX, 2 * gamma_sin(th2), atol=4e-3)
    assert not np.allclose(h2 * Q_MAX, gamma_sin(th2), atol=0.1)
    # edges that come later after a positive kick read as the opposite sign
    _, (thl, hl, _, _) = read(times, charges, advance=False)
    assert np.allclose(hl * Q_MAX, -gamma_sin(thl), atol=2e-3)
    # an advance at the rising edge (Gamma > 0 there) reads positive
    assert h[0] > 0


def test_combine_linearity_known():
    theta = np.repeat([0.0, 0.0, 0.25, 0.5, 0.75], 2)
    charges = np.array([1, -1, 2, -2, 1, -1, 1, -1, 1, -1]) * 1e-16
    h = np.array([1.0, 1.0, 1.1, 1.1, -2.0, -2.0, 0.5, 0.5, 0.0, 0.0])
    th, hp, lin, step = noise.combine(theta, h, charges)
    assert lin == pytest.approx(0.1 / 2.0)
    assert np.allclose(th, [0, 0.25, 0.5, 0.75]) and np.allclose(hp, [1.0, -2.0, 0.5, 0.0])
    # a step common to both signs: h(+q) = G + e/q, h(-q) = G - e/q
    h2 = h + np.tile([0.3, -0.3], 5)
    assert np.allclose(noise.combine(theta, h2, charges)[1], hp)
    with pytest.raises(BenchError, match="pairs"):
        noise.combine(theta, h, np.abs(charges))
    with pytest.raises(BenchError, match="no pair of Q"):
        noise.combine(theta[2:], h[2:], charges[2:])
    with pytest.raises(BenchError):
        noise.combine(theta[:9], h[:9], charges[:9])


def test_isf_fails_on_missing_edges():
    times, charges = kicks_of()
    times = times + 1.0e-9
    edges = ring_edges(times, charges, gamma_sin)
    edges[5] = edges[5][edges[5] < 1.0e-9]            # a train stops
    with pytest.raises(BenchError):
        noise.isf_from_kicks(edges, times, charges, 1.1e-9, T)


def test_lead_timing_known():
    edges = ring_edges(np.array([2.9e-9]), np.array([0.0]), gamma_sin, t_end=3e-9)
    period, t_rise = noise.lead_timing(edges, 1e-9, 2.5e-9)
    assert period == pytest.approx(T, rel=1e-9)
    assert t_rise == pytest.approx(12 * T)
    with pytest.raises(BenchError):
        noise.lead_timing(edges[:15] + [np.array([])], 1e-9, 2.5e-9)


# ---- the ring's phase noise from the ISF and the devices' noise ----
def test_ring_white_noise_known():
    f = noise.grid()
    theta = np.arange(20) / 20
    h = np.full(20, 0.5 / Q_MAX)
    white = np.full((20, 1), 4e-23)
    flick = np.zeros((20, 1, len(f)))
    s_w, s_f, dev_w, _ = noise.ring_phase_noise(f, theta, h, white, flick, [1.0])
    assert np.allclose(s_w, 8 * (0.5 / Q_MAX) ** 2 * 4e-23 / (2 * np.pi * f) ** 2, rtol=1e-12)
    assert np.all(s_f == 0)
    # a noise present half the cycle, where h is 0 the other half: half the phase noise of one always there
    h2 = np.where(theta < 0.5, 0.5 / Q_MAX, 0.0)
    w2 = np.where(theta[:, None] < 0.5, 4e-23, 0.0)
    s_half, *_ = noise.ring_phase_noise(f, theta, h2, w2, flick, [1.0])
    assert np.allclose(s_half, s_w / 2, rtol=0.06)


def test_ring_flicker_through_the_dc_value():
    f = noise.grid()
    theta = np.arange(20) / 20
    h = gamma_sin(theta) / Q_MAX
    s_fl = 1e-18 * (1e4 / f)
    flick = np.broadcast_to(s_fl, (20, 2, len(f))).copy()
    white = np.zeros((20, 2))
    # one pull-up alone: nodes x (dc h)^2 S / (2 pi f)^2
    _, one, _, _ = noise.ring_phase_noise(f, theta, h, white[:, :1], flick[:, :1], [1.0])
    assert np.allclose(one, 8 * (-0.08 / Q_MAX) ** 2 * s_fl / (2 * np.pi * f) ** 2, rtol=1e-6)
    # two devices' flicker is independent: powers add, whatever each one's direction into the node
    _, both, _, _ = noise.ring_phase_noise(f, theta, h, white, flick, [1.0, -1.0])
    assert np.allclose(both, 2 * one, rtol=1e-9)
    # a device that carries its noise only where h > 0: the dc value of h sqrt(S) over that part
    on = (h > 0).astype(float)
    _, part, _, _ = noise.ring_phase_noise(f, theta, h, white[:, :1], flick[:, :1] * on[:, None, None], [1.0])
    dc = np.mean(h * on)
    assert dc > 0
    assert np.allclose(part, 8 * dc ** 2 * s_fl / (2 * np.pi * f) ** 2, rtol=1e-6)
    with pytest.raises(BenchError):
        noise.ring_phase_noise(f, theta, h, white, flick[:, :, :5], [1.0, -1.0])
    with pytest.raises(BenchError):
        noise.ring_phase_noise(f, theta, h, -white - 1, flick, [1.0, -1.0])


def test_gated_pump_noise_known():
    f = noise.grid(1e4, 1e10)
    s_on = 1e-22 + 1e-18 * (1e4 / f)
    d = 0.01
    s = noise.gated(s_on, f, d, 250e6, 11e9)
    s_hf = np.median(s_on[(f >= 250e6) & (f <= 11e9)])
    assert np.allclose(s, d * d * s_on + d * (1 - d) * s_hf)
    assert s[0] == pytest.approx(1e-4 * (1e-18 + 1e-22) + 0.0099 * s_hf)
    with pytest.raises(BenchError):
        noise.gated(s_on, f, 0.0, 250e6, 11e9)


# ---- .noise data ----
def noise_data(f, devices, total_scale=1.0):
    d = {"frequency": f}
    tot = np.zeros_like(f)
    for name, (white, fl) in devices.items():
        s = white + fl * 1e4 / f
        d[f"onoise_{name}"] = np.sqrt(s)
        d[f"onoise_{name}_1overf"] = np.sqrt(fl * 1e4 / f)
        d[f"onoise_{name}_id"] = np.sqrt(white)
        tot += s
    d["onoise_spectrum"] = np.sqrt(tot * total_scale)
    d["inoise_spectrum"] = np.sqrt(tot) / 0.25
    return d


def test_device_spectra_known_and_garbled():
    f = noise.grid()
    d = noise_data(f, {"n.xcp.nsap": (4e-24, 1e-20), "r.xvi.rg": (2e-24, 0.0), "rlcp": (1e-26, 0.0)})
    dev, tot = noise.device_spectra(d, f, "t")
    assert set(dev) == {"xcp.nsap", "xvi.rg", "rlcp"}
    assert np.allclose(dev["xcp.nsap"][0], 4e-24 + 1e-20 * 1e4 / f)
    assert np.allclose(dev["xcp.nsap"][1], 1e-20 * 1e4 / f)
    assert np.allclose(noise.group(dev, "xcp."), dev["xcp.nsap"][0])
    with pytest.raises(BenchError):
        noise.group(dev, "xbias.")
    # garbled or short data fail
    with pytest.raises(BenchError, match="sums"):
        noise.device_spectra(noise_data(f, {"n.a.b": (1e-24, 0.0)}, total_scale=2.0), f, "t")
    with pytest.raises(BenchError, match="frequencies"):
        noise.device_spectra(d, f[:-1], "t")
    bad = dict(d)
    bad["onoise_n.xcp.nsap"] = np.full_like(f, np.nan)
    with pytest.raises(BenchError, match="not finite"):
        noise.device_spectra(bad, f, "t")
    with pytest.raises(BenchError):
        noise.device_spectra({k: v for k, v in d.items() if k != "onoise_spectrum"}, f, "t")
    with pytest.raises(BenchError, match="no device"):
        noise.device_spectra({"frequency": f, "onoise_spectrum": np.ones_like(f)}, f, "t")


def test_stage_spectra_split_and_missing_device():
    f = noise.grid()
    d = noise_data(f, {f"n.xs{m}.{n}": (1e-24 * (m + 1), 1e-20) for m in range(3) for n in ("npa", "nna")})
    dev, _ = noise.device_spectra(d, f, "t")
    names, white, flick = noise.stage_spectra(dev, 3, {"npa": "p", "nna": "n"})
    assert names == ["nna", "npa"]
    assert np.allclose(white[:, 0], [1e-24, 2e-24, 3e-24])
    assert np.allclose(flick[1, 1], 1e-20 * 1e4 / f)
    with pytest.raises(BenchError, match="no noise of device"):
        noise.stage_spectra(dev, 3, {"npa": "p", "nna": "n", "npb": "p"})


# ---- decks ----
RING = """.subckt ring a b
Xs0 r0 a r1 stage
Xs1 r1 b r0 stage
.ends ring
"""


def test_inline_and_stage_of():
    lines = noise.inline(RING, "ring", ["vtp", "vtn"])
    assert lines.splitlines() == ["Xs0 r0 vtp r1 stage", "Xs1 r1 vtn r0 stage"]
    with pytest.raises(BenchError):
        noise.inline(RING, "ring", ["vtp"])
    with pytest.raises(BenchError):
        noise.inline(RING.replace("Xs1", "R1"), "ring", ["vtp", "vtn"])
    stage = "Xs3 r7 r3 r4 r0 vtp vtn vdd 0 vco_stage"
    conns, port = noise.stage_of(stage, ["inp", "inn", "outp", "outn", "vtp", "vtn", "vdd", "vss"], "r0")
    assert port == "outn" and conns["inp"] == "r7" and conns["outp"] == "r4"
    with pytest.raises(BenchError):
        noise.stage_of(stage, ["inp", "inn", "outp", "outn", "vtp", "vtn", "vdd", "vss"], "r5")


def test_stage_devices_kinds():
    text = (".subckt vco_stage a b vdd vss\nNp1 a b vdd vdd pmos_lvt nfin=2 l=21n $ x\n"
            "Nn1 a b vss vss nmos_lvt nfin=2 l=21n\nC1 a vss 1f\n.ends vco_stage\n")
    assert noise.stage_devices(text) == {"np1": "p", "nn1": "n"}
    with pytest.raises(BenchError):
        noise.stage_devices(text.replace("pmos_lvt", "res"))


def test_kick_source_charge():
    line = noise.kick_source("r0", [1e-9], [0.25e-15], sigma=1.5e-12)
    amp = float(line.split("= ")[1].split("*")[0])
    assert amp * 1.5e-12 * math.sqrt(2 * math.pi) == pytest.approx(0.25e-15, rel=1e-5)
    assert line.startswith("bkick 0 r0 i = ")


def test_lock_vctrl():
    assert noise.lock_vctrl([0.2, 0.3, 0.4], [4.8e9, 4.9e9, 5.1e9], 5.0e9) == pytest.approx(0.35)
    with pytest.raises(BenchError):
        noise.lock_vctrl([0.2, 0.3], [4.8e9, 4.9e9], 5.0e9)
    with pytest.raises(BenchError):
        noise.lock_vctrl([0.2, 0.3], [4.9e9, 4.8e9], 4.85e9)


# ---- the bench's hook: the model's jitter rows, read and checked ----
def test_budget_rows_from_a_stub_model(signoff_env, program, monkeypatch, capsys):
    from sb import bench
    b = bench.Bench("model")
    path = b.dir / "params.json"
    monkeypatch.setattr(noise, "measure", lambda *a: {"note": "stub"})
    rows = "".join(f"{n} = {1.5 + k / 10}\\n" for k, n in enumerate(noise.ROWS))
    stub = program("sbmodel", "#!/bin/sh\n# test stub: fixed jitter rows\n"
                   f"[ \"$2\" = jitter ] || exit 2\nprintf '{rows}'\n")
    monkeypatch.setattr(noise, "SBMODEL", stub)
    params = {"corner": "tt"}
    noise.budget(b, params, path, 19, 1, {})
    out = capsys.readouterr().out
    assert "jitter_ps = 1.5" in out and "jitter_r1_ps = 2" in out
    assert '"noise"' in path.read_text()
    assert "estimate" in (b.dir / "model.log").read_text()
    short = program("sbmodel_short", "#!/bin/sh\necho jitter_ps = 1.0\n")
    monkeypatch.setattr(noise, "SBMODEL", short)
    with pytest.raises(BenchError, match="printed no"):
        noise.budget(b, params, path, 19, 1, {})
    failing = program("sbmodel_fail", "#!/bin/sh\necho 'parameters: no noise section' >&2\nexit 2\n")
    monkeypatch.setattr(noise, "SBMODEL", failing)
    with pytest.raises(BenchError, match="exit 2"):
        noise.budget(b, params, path, 19, 1, {})


def test_spread_phases_leave_no_gap_when_the_period_drifts():
    for drift in (-6e-4, 0.0, 6e-4):
        times, charges = kicks_of(span=1.12)
        times = times + 1.0e-9
        isf, (theta, h, _, _) = read(times, charges, drift=drift)
        s = np.sort(theta)
        gaps = np.diff(np.concatenate([s, [s[0] + 1]]))
        assert gaps.max() < 0.07, (drift, gaps.max())
        # each kick read at its own phase
        assert np.allclose(isf["h"] * Q_MAX, gamma_sin(isf["theta"]), atol=3e-3)


def test_noise_and_model_share_one_home():
    """noise reads the bench's shared runs from sb.common, not from sb.model, which imports noise."""
    from sb import common
    text = Path(noise.__file__).read_text()
    assert "from .model" not in text and "import model" not in text
    assert noise.run_op_retry is common.run_op_retry and noise.echoed is common.echoed
    assert noise.SBMODEL == common.SBMODEL


def test_isf_runs_step_by_supply():
    assert noise.tmax_isf(0.665) == pytest.approx(3e-12) and noise.tmax_isf(0.7) == pytest.approx(3e-12)
    assert noise.tmax_isf(0.735) == pytest.approx(2e-12)
