# ----------------------------------------------------------------------------
# make_model_params: synthetic parameter files for the model's tests
# ----------------------------------------------------------------------------
# Writes tests/cases/model_params_*.json: a made-up oscillator, pump and filter shaped like the
# architecture's budgets (not a measured corner), so that the model's tests run without ngspice;
# the same with the bank shifted past 5 GHz and below 4 GHz (no code reaches N = 20: cal_err); a bank of even 125 MHz steps
# with each N f_ref 8 MHz above a decision point (the wrong neighbour would miss by 16 MHz); three broken files.
# Run from the repository's root: python3 tests/cases/make_model_params.py
import json
import math

VDD, VCAL, FREF = 0.70, 0.35, 250e6
KVF = 0.34          # Kv/f at vcal, 1/V (architecture: 0.33-0.40 at tt)


def f_vcal(code):
    # bank: f falls with the code, about 3.7 : 1 over codes 1..63
    return 8.9e9 / math.sqrt(1 + 0.258 * code)


def f_window(code, v):
    # window: Kv/f falling a little towards both ends
    x = v - VCAL
    return f_vcal(code) * (1 + KVF * x - 0.25 * x * x)


grid = [round(0.20 + 0.025 * i, 3) for i in range(13)]          # 0.20 .. 0.50 V
targets = [n * FREF for n in range(16, 21)]
measured = set()
for t in targets:
    nearest = min(range(64), key=lambda c: abs(f_vcal(c) - t))
    measured.update(c for c in (nearest - 1, nearest, nearest + 1) if 0 <= c <= 63)

pump_grid = [round(0.05 * i, 3) for i in range(15)]            # 0 .. 0.70 V
i_up = [50e-6 * (1 - 0.06 * ((v - VCAL) / 0.35) ** 2 - 0.02 * (v - VCAL) / 0.35) for v in pump_grid]
i_dn = [50e-6 * (1 - 0.06 * ((v - VCAL) / 0.35) ** 2 + 0.02 * (v - VCAL) / 0.35) for v in pump_grid]

params = {
    "generated_by": "tests/cases/make_model_params.py (synthetic, not a measured corner)",
    "corner": "tt", "vdd": VDD, "temp": 25, "fref_hz": FREF, "n_default": 20, "k_default": 16,
    "osc": {
        "vcal_v": VCAL,
        "f_vcal_hz": [f_vcal(c) for c in range(64)],
        "window": {"vctrl_v": grid,
                   "f_hz": {str(c): [f_window(c, v) for v in grid] for c in sorted(measured)}},
    },
    "pump": {"isel": 1, "vctrl_v": pump_grid, "i_up_a": i_up, "i_dn_a": i_dn},
    "pfd": {"t_reset_s": 45e-12, "t_ld_s": 100e-12},
    "divider": {"delay_s": 40e-12},
    "lpf": {"r1_ohm": 15.8e3, "c1_f": 5.1e-12, "c2_f": 0.2e-12, "ron_vctrl_ohm": 700.0,
            "ron_c1_ohm": 180.0, "r_vcal_ohm": 600.0},
}

with open("tests/cases/model_params_synthetic.json", "w") as out:
    json.dump(params, out, indent=1)
    out.write("\n")

# the bank shifted up: every code at vcal above 5.0 GHz
shifted = json.loads(json.dumps(params))
shifted["generated_by"] = params["generated_by"] + ", bank shifted up by 2.5"
shifted["osc"]["f_vcal_hz"] = [2.5 * f for f in params["osc"]["f_vcal_hz"]]
shifted["osc"]["window"]["f_hz"] = {c: [2.5 * f for f in fs] for c, fs in params["osc"]["window"]["f_hz"].items()}
with open("tests/cases/model_params_shifted.json", "w") as out:
    json.dump(shifted, out, indent=1)
    out.write("\n")

# the bank shifted down: every code at vcal below 4.0 GHz
low = json.loads(json.dumps(params))
low["generated_by"] = params["generated_by"] + ", bank shifted down by 0.4"
low["osc"]["f_vcal_hz"] = [0.4 * f for f in params["osc"]["f_vcal_hz"]]
low["osc"]["window"]["f_hz"] = {c: [0.4 * f for f in fs] for c, fs in params["osc"]["window"]["f_hz"].items()}
with open("tests/cases/model_params_shifted_low.json", "w") as out:
    json.dump(low, out, indent=1)
    out.write("\n")

# broken files: cut short, a key missing, a table too short
text = json.dumps(params, indent=1)
with open("tests/cases/model_params_garbled.json", "w") as out:
    out.write(text[: len(text) // 2])
missing = json.loads(text)
del missing["lpf"]["c1_f"]
with open("tests/cases/model_params_missing_key.json", "w") as out:
    json.dump(missing, out, indent=1)
short = json.loads(text)
short["osc"]["f_vcal_hz"] = short["osc"]["f_vcal_hz"][:63]
with open("tests/cases/model_params_short_table.json", "w") as out:
    json.dump(short, out, indent=1)

# even steps: f(c) = 4062.5 MHz + 125 MHz (40 - c) - 8 MHz, so N f_ref lies 8 MHz above the mean of codes
# 2 (20 - N) + 32 and 2 (20 - N) + 33, nearer the faster (lower) code by 16 MHz
mid = json.loads(text)
mid["generated_by"] = params["generated_by"] + ", even 125 MHz steps, targets 8 MHz off the decision points"
f_even = [4062.5e6 + 125e6 * (40 - c) - 8e6 for c in range(64)]
mid["osc"]["f_vcal_hz"] = f_even
mid["osc"]["window"]["f_hz"] = {str(c): [f_even[c] * (1 + KVF * (v - VCAL) - 0.25 * (v - VCAL) ** 2) for v in grid]
                                for c in range(1, 63)}
with open("tests/cases/model_params_midpoint.json", "w") as out:
    json.dump(mid, out, indent=1)
    out.write("\n")

# the other side: f(c) = 4062.5 MHz + 125 MHz (40 - c) + 8 MHz, N f_ref 8 MHz below the mean of the same two
# codes, nearer the slower (higher) code by 16 MHz
mid_low = json.loads(text)
mid_low["generated_by"] = params["generated_by"] + ", even 125 MHz steps, targets 8 MHz off the decision points, " \
    "nearer the slower code"
f_even_low = [4062.5e6 + 125e6 * (40 - c) + 8e6 for c in range(64)]
mid_low["osc"]["f_vcal_hz"] = f_even_low
mid_low["osc"]["window"]["f_hz"] = {str(c): [f_even_low[c] * (1 + KVF * (v - VCAL) - 0.25 * (v - VCAL) ** 2)
                                             for v in grid] for c in range(1, 63)}
with open("tests/cases/model_params_midpoint_low.json", "w") as out:
    json.dump(mid_low, out, indent=1)
    out.write("\n")

