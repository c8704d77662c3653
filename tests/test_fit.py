# ----------------------------------------------------------------------------
# test_fit: known answers for the locked vctrl and Kv
# ----------------------------------------------------------------------------
# Synthetic levels of a known cubic f(vctrl) = 5.0 GHz + k1 y + k2 y^2 + k3 y^3, y = vctrl - V_LOCK, at the five
# levels bench loop's fit run steps (vcal + FIT_DV), each level's measured vctrl a little off its nominal value as a
# run's are. A cubic through five points is fitted exactly, so the answers are V_LOCK and Kv = k1:
# tolerance 1 uV on the locked vctrl and 1e-6 relative on Kv.
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from sb import blocks  # noqa: E402
from sb.bench import BenchError  # noqa: E402

VCAL = 0.3500                                   # V: the nominal middle level
V_LOCK = 0.3950                                 # V: f = 5.0 GHz here, 45 mV above vcal
K1, K2, K3 = 1.895e9, -2.5e9, 4.0e9             # Hz/V, Hz/V^2, Hz/V^3: Kv/f 0.379 /V at the lock point
OFF = np.array([0.4e-3, -0.2e-3, 0.1e-3, 0.3e-3, -0.5e-3])   # V: each level's measured vctrl less its nominal


def f_of(v, v_lock=V_LOCK, k=(K1, K2, K3)):
    y = np.asarray(v, float) - v_lock
    return 5.0e9 + k[0] * y + k[1] * y ** 2 + k[2] * y ** 3


def levels(v_lock=V_LOCK, k=(K1, K2, K3)):
    vs = VCAL + np.array(blocks.FIT_DV) + OFF
    return vs, f_of(vs, v_lock, k)


def test_fit_lock_known_cubic():
    """Catches: Kv off by 2 (or by 2 pi, rad/s against Hz); Kv taken at vcal in place of the locked vctrl (2.144
    against 1.895 GHz/V, +13%); the root of f in place of f - 5.0 GHz; the root's sign (vcal - x: 0.3051 V against
    0.3950 V); the nominal levels in place of the measured ones (the locked vctrl 0.22 mV off, Kv 0.4% off); a
    quadratic in place of the cubic (the locked vctrl 0.95 mV off, Kv 1.6% off, a residual of 2.05 MHz)."""
    vs, fs = levels()
    r = blocks.fit_lock(vs, fs, "fit", 30)
    assert r["vcal"] == pytest.approx(VCAL + OFF[2], abs=1e-12)     # vcal is the middle level as measured
    assert r["vlock"] == pytest.approx(V_LOCK, abs=1e-6)
    assert r["kv"] == pytest.approx(K1, rel=1e-6)
    assert r["resid"] < 1.0                                          # Hz: the cubic goes through every level
    # the fitted curve is the known one about vcal: f(vcal) and df/dvctrl at vcal
    assert np.polyval(r["coef"], 0.0) == pytest.approx(f_of(r["vcal"]), rel=1e-12)
    kv_vcal = K1 + 2 * K2 * (r["vcal"] - V_LOCK) + 3 * K3 * (r["vcal"] - V_LOCK) ** 2
    assert np.polyval(np.polyder(r["coef"]), 0.0) == pytest.approx(kv_vcal, rel=1e-6)
    assert abs(kv_vcal / K1 - 1) > 0.1


@pytest.mark.parametrize("v_lock", [VCAL - 0.1, VCAL + 0.012, VCAL + 0.15], ids=["100mV-below", "12mV-above", "150mV-above"])
def test_fit_lock_across_the_span(v_lock):
    """The lock point anywhere in the levels' span and up to 50 mV past its ends (here 30 mV past): Kv is the
    slope there, not at vcal."""
    vs, fs = levels(v_lock)
    r = blocks.fit_lock(vs, fs, "fit", 30)
    assert r["vlock"] == pytest.approx(v_lock, abs=1e-6)
    assert r["kv"] == pytest.approx(K1, rel=1e-6)


def test_fit_lock_fails_outside_the_span_or_on_a_falling_curve():
    vs, fs = levels(VCAL + 0.2)                      # 5.0 GHz 80 mV past the top level: not reached
    with pytest.raises(BenchError, match="not reached"):
        blocks.fit_lock(vs, fs, "fit", 30)
    vs, fs = levels()
    fs = fs.copy()
    fs[3], fs[4] = fs[4], fs[3]
    with pytest.raises(BenchError, match="does not rise"):
        blocks.fit_lock(vs, fs, "fit", 30)


def test_fit_uses_fit_lock():
    """bench loop's fit() takes its locked vctrl and Kv from fit_lock, the function tested here."""
    import inspect
    src = inspect.getsource(blocks.fit)
    assert "fit_lock(" in src and "np.polyfit" not in src
