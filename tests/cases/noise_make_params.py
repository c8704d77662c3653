# ----------------------------------------------------------------------------
# noise_make_params: noise-section parameter files for the jitter tests
# ----------------------------------------------------------------------------
# Writes tests/cases/noise_params*.json from tests/cases/model_params_synthetic.json (make_model_params.py): a
# made-up noise section of known levels (not a measured corner) on the budget's grid, 10 kHz .. 100 MHz, and
# five broken ones (a short table, a negative density, a missing key, no supply section, a short H).
# Run from the repository's root: python3 tests/cases/noise_make_params.py
import copy
import json
import math

SRC = "tests/cases/model_params_synthetic.json"
F = [10 ** (4 + i / 10) for i in range(41)]

base = json.load(open(SRC))
ring_white = [1.0e4 / f ** 2 for f in F]          # L(1 MHz) = -83 dBc/Hz
ring_flicker = [1.0e9 / f ** 3 for f in F]        # corner at 100 kHz
noise = {
    "note": "synthetic: made-up levels of the shapes bench model measures (tests/cases/noise_make_params.py)",
    "n": 20, "code": min(range(64), key=lambda c: abs(base["osc"]["f_vcal_hz"][c] - 5e9)),
    "vctrl_v": 0.35, "f0_hz": 5e9, "pump_on_fraction": 0.012,
    "f_hz": F,
    "ring": {"sphi_rad2_hz": [a + b for a, b in zip(ring_white, ring_flicker)], "white_rad2_hz": ring_white,
             "flicker_rad2_hz": ring_flicker},
    "vctrl_v2_hz": {"vcovi": [2.5e-15 * (1 + 1e6 / f) for f in F], "bias": [1e-18 * (1 + 1e5 / f) for f in F]},
    "pump_a2_hz": {"cp": [2e-25 * (1 + 1e5 / f) for f in F], "bias": [1e-26 for f in F]},
    # the ring's supply: K_s 2.6 /V of 5 GHz, a direct path K_d of 0.03 /V; H = vreg / vdd, -26 dB at dc rising to -20 dB near 30 MHz
    "supply": {"ks_hz_v": 1.3e10, "kd_hz_v": 1.5e8, "vdd_rms_v": 1e-3,
               "h_re": [(0.05 * (1 + 1j * f / 15e6) / (1 + 1j * f / 60e6)).real for f in F],
               "h_im": [(0.05 * (1 + 1j * f / 15e6) / (1 + 1j * f / 60e6)).imag for f in F]},
    # vreg's own output noise: 4 and 3 nV/rtHz white, flicker corners at 100 kHz and 1 MHz
    "vreg_v2_hz": {"vreg": [1.6e-17 * (1 + 1e5 / f) for f in F], "vref": [9e-18 * (1 + 1e6 / f) for f in F]},
}
good = copy.deepcopy(base)
good["generated_by"] = "tests/cases/noise_make_params.py from " + SRC + " (synthetic, not a measured corner)"
good["noise"] = noise
cases = {"noise_params.json": good}
short = copy.deepcopy(good)
short["noise"]["pump_a2_hz"]["cp"] = short["noise"]["pump_a2_hz"]["cp"][:-1]
cases["noise_params_short.json"] = short
neg = copy.deepcopy(good)
neg["noise"]["ring"]["sphi_rad2_hz"][7] = -1e-9
cases["noise_params_negative.json"] = neg
missing = copy.deepcopy(good)
del missing["noise"]["vctrl_v2_hz"]
cases["noise_params_missing.json"] = missing
no_supply = copy.deepcopy(good)
del no_supply["noise"]["supply"]
cases["noise_params_no_supply.json"] = no_supply
h_short = copy.deepcopy(good)
h_short["noise"]["supply"]["h_im"] = h_short["noise"]["supply"]["h_im"][:-1]
cases["noise_params_h_short.json"] = h_short
for name, doc in cases.items():
    with open(f"tests/cases/{name}", "w") as f:
        json.dump(doc, f, indent=1)
        f.write("\n")
    print(name)
