# ----------------------------------------------------------------------------
# test_noise_referral: known answers for the noise referral
# ----------------------------------------------------------------------------
# The .noise stubs in tests/cases (noise_make_referral.py: made-up densities of known gain, in the layout of
# ngspice's wrdata) are read by the bench's own reader (bench.read_data, as Bench.data reads a run's file) and
# passed to the functions bench model's measure() calls: vco_referred (gain2 = onoise^2 / inoise^2) and
# pump_averaged (d_on = t_reset f_ref, gated). The answers below are the stubs' densities in closed form.
# Tolerance: 1e-6 relative (the stubs hold 11 significant digits), against the slips of 2x and more listed at each case.
import inspect
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from sb import noise  # noqa: E402
from sb.bench import BenchError, read_data  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RTOL = 1e-6

F = noise.grid()                                   # 10 kHz .. 100 MHz, 41 points
G2 = 2.5 ** 2 / (1 + (F / 30e6) ** 2)              # the vco stub's squared gain vctrl -> v(vtn) - v(vtp)
S_VCOVI = 4e-16 + 5e-14 * 1e4 / F                  # V^2/Hz at vctrl: the xvi devices
S_BIAS_V = 5e-18 + 1e-16 * 1e4 / F                 # V^2/Hz at vctrl: the xbias devices
S_LOADS = 1.5e-19                                  # V^2/Hz at the output: rlcp and rlamp (left out)

T_RESET = 70e-12
D_ON = 0.0175                                      # t_reset f_ref = 70 ps x 250 MHz
FP = noise.grid(1e4, 1e10)                         # the pump's sweep, 61 points
# the median over the sweep's points from f_ref to 1 / (2 t_reset) = 7.14 GHz: 15 points, 10^8.4 .. 10^9.8 Hz, the
# middle one at 10^9.1 Hz
F_MED = 10 ** 9.1
S_CP_ON = 1e-24 * (1 + 1e6 / FP)                   # A^2/Hz, the counted pump devices
S_BIAS_ON = 4e-26 * (1 + 1e5 / FP)                 # A^2/Hz, the bias
S_CP = D_ON ** 2 * S_CP_ON[:41] + D_ON * (1 - D_ON) * 1e-24 * (1 + 1e6 / F_MED)
S_BIAS_I = D_ON ** 2 * S_BIAS_ON[:41] + D_ON * (1 - D_ON) * 4e-26 * (1 + 1e5 / F_MED)
S_LEFT = 50e-24                                    # A^2/Hz: servo and dummy switches (left out)


def vco_data():
    return read_data(CASES / "noise_vco_referral.dat")


def pump_data():
    return read_data(CASES / "noise_pump_referral.dat")


def renamed(d, old, new):
    """The data with a device renamed (its noise still in the total)."""
    return {k.replace(old, new): v for k, v in d.items()}


# ---- bias and vco_vi referred to vctrl ----
def test_vco_referral_known_gain():
    """Catches: the gain used unsquared (s / G: 2.5 x at 10 kHz, 0.72 x at 100 MHz); a factor of 2 in gain2 (or in
    the referred density); the gain applied the wrong way (s x G^2: 39 x); one gain for every frequency (gain2[0]:
    12 x at 100 MHz, where the stub's gain has fallen by 3.5); the bench loads counted into a group (6% of the bias's
    density at 100 MHz); the groups swapped (81 x or more)."""
    s_vco, s_bias, gain2, loads, vtot = noise.vco_referred(vco_data(), F)
    assert np.allclose(gain2, G2, rtol=RTOL, atol=0)
    assert np.allclose(s_vco, S_VCOVI, rtol=RTOL, atol=0)
    assert np.allclose(s_bias, S_BIAS_V, rtol=RTOL, atol=0)
    assert np.allclose(loads, S_LOADS, rtol=RTOL, atol=0)
    assert np.allclose(vtot, (S_VCOVI + S_BIAS_V) * G2 + S_LOADS, rtol=RTOL, atol=0)


def test_vco_referral_fails_on_missing_data():
    d = vco_data()
    with pytest.raises(BenchError, match="inoise_spectrum"):
        noise.vco_referred({k: v for k, v in d.items() if k != "inoise_spectrum"}, F)
    with pytest.raises(BenchError, match="no device of xbias"):
        noise.vco_referred(renamed(d, ".xbias.", ".xbiax."), F)
    with pytest.raises(BenchError, match="frequencies"):
        noise.vco_referred(d, F[:-1])


# ---- the pump, on together, averaged by its on fraction ----
def test_pump_on_fraction_and_gating_known():
    """Catches: d_on off by 2 (f_ref or t_reset doubled or halved: 3.3 x at 10 kHz, 2.0 x at 100 MHz); d_on used
    unsquared on the low-frequency part (d S(f): 37 x at 10 kHz); the white level's folding d (1 - d) S_hf left out
    (56 x low at 100 MHz); the on-state density passed on ungated (more than 50 x); the servo and dummy switches
    counted (50 pA^2/Hz on state: 19 x at 10 kHz); the white level's band to 1 / t_reset in place of
    1 / (2 t_reset) (its median at 10^9.2 Hz: 1.6e-4 low at 100 MHz); a slice off the budget's grid."""
    assert noise.FREF == 250e6
    s_cp, s_bias, d_on, s_cp_on, s_bias_on, left = noise.pump_averaged(pump_data(), F, T_RESET)
    assert d_on == pytest.approx(D_ON, rel=1e-12)
    assert len(s_cp) == len(F) and len(s_bias) == len(F)
    assert np.allclose(s_cp_on, S_CP_ON, rtol=RTOL, atol=0)
    assert np.allclose(s_bias_on, S_BIAS_ON, rtol=RTOL, atol=0)
    assert np.allclose(left, S_LEFT, rtol=RTOL, atol=0)
    assert np.allclose(s_cp, S_CP, rtol=RTOL, atol=0)
    assert np.allclose(s_bias, S_BIAS_I, rtol=RTOL, atol=0)
    # at 10 kHz both parts count: d^2 S(f) is 64% of the answer, d (1 - d) S_hf 36%
    assert D_ON ** 2 * S_CP_ON[0] / S_CP[0] == pytest.approx(0.643, abs=0.005)


def test_pump_averaged_fails_on_a_missing_servo_device_or_grid():
    d = pump_data()
    with pytest.raises(BenchError, match="CP_SERVO"):
        noise.pump_averaged(renamed(d, ".xcp.rz", ".xcp.rzz"), F, T_RESET)
    with pytest.raises(BenchError, match="budget's grid"):
        noise.pump_averaged(d, noise.grid(1e4, 1e8, 20), T_RESET)
    with pytest.raises(BenchError, match="budget's grid"):
        noise.pump_averaged(d, noise.grid(1e4, 1e11), T_RESET)
    with pytest.raises(BenchError, match="on fraction"):
        noise.pump_averaged(d, F, 4.1e-9)               # t_reset longer than the reference period


def test_measure_refers_through_these_functions():
    """bench model's measure() takes its referred densities and the on fraction from the two functions tested here."""
    src = inspect.getsource(noise.measure)
    assert "= vco_referred(dv, f)" in src
    assert "= pump_averaged(dp, f, t_reset)" in src
    assert "gain2 =" not in src and "d_on =" not in src


def test_stub_files_name_their_generator():
    for name in ("noise_vco_referral.dat", "noise_pump_referral.dat"):
        last = (CASES / name).read_text().rstrip().splitlines()[-1]
        assert last.startswith("# generated by tests/cases/noise_make_referral.py")
