# ----------------------------------------------------------------------------
# test_noise_supply: known answers for the supply line's and vreg's readings
# ----------------------------------------------------------------------------
# bench/sb/noise.py: the supply run's K_s and load (supply_step on a made-up ring whose frequency and current
# step with its supply), H = vreg / vdd from the .ac data, vreg's output noise by group, and the decks' instance
# lines by port name. Tolerances are far inside the slips named at each case (a factor of 2, a swapped sign).
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from sb import noise  # noqa: E402
from sb.bench import BenchError  # noqa: E402
from test_noise import noise_data  # noqa: E402  (a .noise run's wrdata, built as test_noise builds it)

V0 = 0.600
F0 = 5.0e9
KS = 1.30e10                     # Hz/V: 2.6 /V of 5 GHz
I0 = 420e-6                      # A
G = 1.9e-3                       # A/V


def ring_run(ks=KS, g=G, drift=0.0, dt=0.25e-12):
    """A made-up supply run: eight ring nodes 45 degrees apart swinging 0 .. v(t) at f = F0 + ks (v - V0) (1 +
    drift t / 1 ns), a supply current I0 + g (v - V0) with a ripple at 2 f that averages to 0 over whole periods."""
    (volts, starts), windows, stop = noise.supply_plan(V0)
    t = np.arange(0, stop, dt)
    v = np.full_like(t, volts[0])
    for s, a, b in zip(starts[1:], volts[:-1], volts[1:]):
        v += (b - a) / 2 * (1 + np.tanh((t - s) / (noise.T_RAMP / 2.2)))
    f = (F0 + ks * (v - V0)) * (1 + drift * t / 1e-9)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    waves = [v / 2 * (1 + np.sin(phase - k * np.pi / 4)) for k in range(8)]
    cur = I0 + g * (v - V0) + 150e-6 * np.sin(2 * phase)
    return t, waves, cur, volts, windows


def test_supply_plan():
    (volts, starts), windows, stop = noise.supply_plan(V0)
    assert volts == pytest.approx([V0 - 5e-3, V0 + 5e-3, V0 - 5e-3])
    assert starts[0] == 0 and starts[1] == pytest.approx(noise.T_LEAD + noise.T_SUPPLY_MEAS)
    for (lo, hi), s in zip(windows, starts[1:] + [stop]):
        assert hi <= s and hi - lo >= noise.T_SUPPLY_MEAS - noise.T_RAMP - 1e-18
    assert windows[1][0] - starts[1] == pytest.approx(noise.T_SUPPLY_SETTLE)


def test_supply_step_known_ks_and_load():
    """Catches: K_s from one step of 5 mV in place of 10 (2 x), g or K_s of the wrong sign, the current averaged
    over a part of a period (the ripple's 150 uA would move it by up to 20%)."""
    t, waves, cur, volts, windows = ring_run()
    r = noise.supply_step(t, waves, cur, volts, windows)
    assert r["ks"] == pytest.approx(KS, rel=2e-3)
    assert r["g"] == pytest.approx(G, rel=1e-2)
    assert r["i_mid"] == pytest.approx(I0, rel=1e-3)
    assert r["f_mid"] == pytest.approx(F0, rel=1e-4)
    assert r["v_mid"] == pytest.approx(V0)
    # twice the sensitivity reads twice
    r2 = noise.supply_step(*ring_run(ks=2 * KS))
    assert r2["ks"] / r["ks"] == pytest.approx(2, rel=2e-3)


def test_supply_step_cancels_a_drift():
    """The ring slows 0.1% over the run (the isf run's drift over its 17.6 ns, here over 4.5 ns): lo, hi, lo takes
    it out of K_s to 0.1%; a read of hi against the first lo alone is off by about 1%."""
    t, waves, cur, volts, windows = ring_run(drift=-0.1e-2 / 4.5)
    r = noise.supply_step(t, waves, cur, volts, windows)
    assert r["ks"] == pytest.approx(KS, rel=1e-3)
    one_sided = (r["f"][1] - r["f"][0]) / (volts[1] - volts[0])
    assert abs(one_sided / KS - 1) > 2 * abs(r["ks"] / KS - 1)


def test_supply_step_fails():
    t, waves, cur, volts, windows = ring_run()
    with pytest.raises(BenchError, match="lo, hi, lo"):
        noise.supply_step(t, waves, cur, [volts[1], volts[0], volts[1]], windows)
    with pytest.raises(BenchError, match="does not speed up"):
        noise.supply_step(*ring_run(ks=-KS))
    with pytest.raises(BenchError, match="not a load"):
        noise.supply_step(t, waves, -cur, volts, windows)
    flat = [np.full_like(w, V0 / 4) for w in waves]
    with pytest.raises(BenchError):
        noise.supply_step(t, flat, cur, volts, windows)


def test_window_mean_of_a_ramp():
    t = np.linspace(0, 1e-9, 101)
    assert noise.window_mean(t, 3 + 2e9 * t, 0.25e-9, 0.75e-9) == pytest.approx(4.0)


# ---- vreg's .ac and .noise data ----
F = noise.grid()
H = 0.05 * (1 + 1j * F / 15e6) / (1 + 1j * F / 60e6)


def ac_data(h=H, f=F):
    return {"frequency": np.asarray(f, float), "hre": np.real(h), "him": np.imag(h)}


def test_vreg_transfer_known():
    """Catches: |H| read as re alone (a factor up to 1.9 where the phase is 60 degrees), the grid shifted."""
    h = noise.vreg_transfer(ac_data(), F)
    assert np.allclose(h, H, rtol=1e-12)
    with pytest.raises(BenchError, match="frequencies"):
        noise.vreg_transfer(ac_data(f=F * 1.01), F)
    with pytest.raises(BenchError, match="hre and him"):
        noise.vreg_transfer({"frequency": F, "hre": np.real(H)}, F)
    with pytest.raises(BenchError):
        noise.vreg_transfer(ac_data(h=0 * H), F)


def test_vreg_noise_groups():
    """Catches: a group used unsquared, the bias's devices counted as vreg's (or twice), the rest counted in."""
    d = noise_data(F, {"n.xvreg.npass": (1.6e-17, 1e-15), "r.xvreg.rdiv1": (4e-18, 0.0),
                       "n.xbias.nr1": (9e-18, 2e-16), "n.xvi.nm1": (1e-20, 0.0), "r.rlcp": (1e-21, 0.0)})
    own, ref, rest, tot = noise.vreg_noise(d, F)
    assert np.allclose(own, 2.0e-17 + 1e-15 * 1e4 / F, rtol=1e-9)
    assert np.allclose(ref, 9e-18 + 2e-16 * 1e4 / F, rtol=1e-9)
    assert np.allclose(rest, 1.1e-20, rtol=1e-6)
    with pytest.raises(BenchError, match="xvreg"):
        noise.vreg_noise(noise_data(F, {"n.xbias.nr1": (9e-18, 0.0)}), F)


# ---- decks: instance lines by port name ----
NETLIST = """* cells
.subckt bias pd i_cp i_amp i_vco vcal vref vdd vss
R1 vref vss 1k
.ends bias
.subckt vreg pd vref vdd
+ vreg vss
R1 vreg vss 1k
.ends vreg
.subckt vco_vi pd vctrl i_vco vtp vtn vreg vss
R1 vtp vss 1k
.ends vco_vi
.subckt vco_stage inp inn outp outn vtp vtn vdd vss
R1 outp vss 1k
.ends vco_stage
"""


def test_instance_lines_by_port_name():
    assert noise.bias_line(NETLIST) == "xbias pd i_cp i_amp i_vco vcal vref vdd 0 bias"
    assert noise.vco_vi_line(NETLIST, "vctrl", "i_vco", "vreg") == "xvi pd vctrl i_vco vtp vtn vreg 0 vco_vi"
    # vco_vi with both: the tuning part's outputs on vdd, the rest on the ring's supply
    both = NETLIST.replace("vtn vreg vss\n", "vtn vreg vdd vss\n")
    assert noise.vco_vi_line(both, "vctrl", "i_vcox", "vreg_copy") == "xvi pd vctrl i_vcox vtp vtn vreg_copy vdd 0 vco_vi"
    # vco_vi before the ring moved to vreg: its supply port named vdd takes the same net
    old = NETLIST.replace("vtn vreg vss\n", "vtn vdd vss\n")
    assert noise.vco_vi_line(old, "vcal", "i_vco", "vdd") == "xvi pd vcal i_vco vtp vtn vdd 0 vco_vi"
    # a continuation line in the netlist
    line = noise.instance(NETLIST, "vreg", "xv", {"pd": "a", "vref": "b", "vdd": "c", "vreg": "d", "vss": "0"})
    assert line == "xv a b c d 0 vreg"
    with pytest.raises(BenchError, match="no net for port vreg"):
        noise.instance(NETLIST, "vreg", "xv", {"pd": "a", "vref": "b", "vdd": "c", "vss": "0"})


def test_ring_supply_net():
    assert noise.ring_supply_net(".subckt ring vtp vtn ck0 vreg vdd vss\n.ends ring\n") == "vreg"
    assert noise.ring_supply_net(".subckt ring vtp vtn ck0 vdd vss\n.ends ring\n") == "vdd"


def test_vreg_deck_load_and_analyses():
    body, ctl = noise.vreg_deck(NETLIST, 0.36, (420e-6, 1.9e-3, 0.6))
    assert "xvreg pd vref vdd vreg 0 vreg" in body and "xbias pd i_cp i_amp i_vco vcal vref vdd 0 bias" in body
    assert "bload vreg 0 i = 0.00042+0.0019*(v(vreg)-0.6)" in body
    # vco_vi sinks i_vco on a copy of vreg, so that its current is not drawn twice
    assert "evx vreg_copy 0 vreg 0 1" in body and "xvi pd vctrl i_vcox vtp vtn vreg_copy 0 vco_vi" in body
    assert "vdd vdd 0 dc {vdd} ac 1" in body
    assert "ac dec 10 10000 1e+08" in ctl and "noise v(vreg) vdd dec 10 10000 1e+08 1" in ctl
    _, op_only = noise.vreg_deck(NETLIST, 0.36, None, ac=False)
    assert "ac " not in op_only and "noise" not in op_only and "echo vreg_v" in op_only


def test_ring_deck_on_an_ideal_vreg(monkeypatch, tmp_path):
    """The ring runs hold vreg on an ideal source at vreg's level (a probe measures its current), the stepped
    supply run on a B source."""
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "ring.sp").write_text(".subckt ring vtp vtn b0 ck0 vreg vdd vss\n"
                                   "Xs0 r0 r1 r2 r3 vtp vtn vreg vss vco_stage\n"
                                   "Xp0 r0 ck0 vreg vdd vss phase_buf\n.ends ring\n")
    monkeypatch.setattr(noise, "ROOT", tmp_path)
    b = SimpleNamespace(vdd=0.665)
    op = {"i_vco_a": 1e-5, "vref_v": 0.5, "vreg_v": 0.6012}
    body, lines, ports = noise.ring_deck(b, 5, 0.4, op, NETLIST)
    assert "vsup vreg_s 0 0.6012" in body and "vmsup vreg_s vreg 0" in body and "vdd vdd 0 {vdd}" in body
    assert "Xs0 r0 r1 r2 r3 vtp vtn vreg 0 vco_stage" in lines
    assert "xvi pd vctrl i_vco vtp vtn vreg 0 vco_vi" in body and "vvref vref 0 0.5" in body
    (volts, starts), _, _ = noise.supply_plan(0.6)
    body, _, _ = noise.ring_deck(b, 5, 0.4, op, NETLIST, levels=(volts, starts))
    assert "bvreg_s vreg_s 0 v = 0.595+" in body and "vsup" not in body


def test_stage_deck_holds_the_stage_on_vreg():
    """The stage copies of the ring's noise run: their supply port (vreg since the ring moved to it) on the source
    at vreg's level, not on the corner's vdd; the other ports held at the bias points."""
    ports = ["inp", "inn", "outp", "outn", "vtp", "vtn", "vreg", "vss"]
    conns = dict(zip(ports, ["r7", "r3", "r4", "r0", "vtp", "vtn", "vreg", "0"]))
    points = [{n: 0.05 * (k + m) for k, n in enumerate(["r7", "r3", "r4", "r0", "vtp", "vtn"])} for m in range(3)]
    body, _ = noise.stage_deck(SimpleNamespace(vdd=0.665), ports, conns, "outn", points, {}, 0.6012)
    lines = body.splitlines()
    assert lines[0] == "vdd vdd 0 dc 0.6012 ac 1"
    assert "xs2 inp_2 inn_2 outp_2 outn_2 vtp_2 vtn_2 vdd 0 vco_stage" in lines
    assert "vhvtn_1 vtn_1 0 0.3" in lines and "vsense0 outns_0 outn_0 0" in lines
    body, _ = noise.stage_deck(SimpleNamespace(vdd=0.665), ports, conns, "outn", points, {})
    assert body.splitlines()[0] == "vdd vdd 0 dc {vdd} ac 1"


def test_direct_plan_and_kd():
    """vdd stepped +10 mV with vreg held at its lo level: K_d from levels 2..4, of either sign; the crossings at
    half the ring's swing (vreg's), not half of vdd."""
    (vreg, starts), (vdds, starts2), windows, stop = noise.direct_plan(V0, 0.665)
    assert starts == starts2 and len(windows) == 5 and vreg[2:] == [V0 - 5e-3] * 3
    assert vdds == pytest.approx([0.665, 0.665, 0.665, 0.675, 0.665])
    kd = -2.0e8
    t = np.arange(0, stop, 0.25e-12)
    v = np.full_like(t, vreg[0])
    u = np.full_like(t, vdds[0])
    for s_, a, b in zip(starts[1:], vreg[:-1], vreg[1:]):
        v += (b - a) / 2 * (1 + np.tanh((t - s_) / (noise.T_RAMP / 2.2)))
    for s_, a, b in zip(starts[1:], vdds[:-1], vdds[1:]):
        u += (b - a) / 2 * (1 + np.tanh((t - s_) / (noise.T_RAMP / 2.2)))
    f = F0 + KS * (v - V0) + kd * (u - 0.665)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    waves = [v / 2 * (1 + np.sin(phase - k * np.pi / 4)) for k in range(8)]
    cur = I0 + G * (v - V0)
    r = noise.supply_step(t, waves, cur, vreg[:3], windows[:3])
    d = noise.supply_step(t, waves, cur, vdds[2:], windows[2:], swing=vreg[2], direct=True)
    assert r["ks"] == pytest.approx(KS, rel=2e-3)
    assert d["ks"] == pytest.approx(kd, rel=2e-2)
    with pytest.raises(BenchError, match="does not speed up"):
        noise.supply_step(t, waves, cur, vdds[2:], windows[2:], swing=vreg[2])
