# ----------------------------------------------------------------------------
# make_tran_case: a synthetic run (b) data file with known edges and vctrl
# ----------------------------------------------------------------------------
# Writes tests/cases/tran_known.dat, in the layout of run (b)'s wrdata (bench/sb/runs.py, tran): a header of
# vector names, then columns. Made up, not simulated: every edge is a straight 20 ps ramp through vdd/2 at a
# known time, so the crossings that bench loop interpolates are exact.
#   fb      F0 at 10.0 ns (the edge the reference is set from), then F0 + k T + ERR[k-1], k = 1..3
#   ref     at F0 + k T (k = 1..3), and one edge before F0 that the measurement must skip
#   tap0    every T / 20 from 6.1 ns, with one extra edge in the second fb period: counts 20, 21, 20
#   vctrl   0.35 V + 0.5 mV/ns (t - F0), a straight line: read 0.2 ns before each ref edge and at the end
#   i(vdd)  -1.5 mA: 1.05 mW at 0.7 V
# Run from the repository's root: python3 tests/cases/make_tran_case.py
from pathlib import Path

VDD, T, N = 0.7, 4e-9, 20
F0 = 10.0e-9
ERR = (15.0e-12, 9.5e-12, -4.25e-12)       # fb - ref by period
EXTRA_TAP = F0 + T + 1.03e-9               # a glitch inside fb period 2
STOP = F0 + 3 * T + 0.3e-9
RAMP = 20e-12
WIDTH = 60e-12                             # tap0 high time; ref and fb high for 1 ns


def pulse(rise, width):
    """Corner points of one pulse: 0 until rise - RAMP/2, vdd from rise + RAMP/2 until the fall."""
    h = RAMP / 2
    return [(rise - h, 0.0), (rise + h, VDD), (rise + width - h, VDD), (rise + width + h, 0.0)]


def wave(rises, width):
    pts = [(0.0, 0.0)]
    for r in rises:
        pts += pulse(r, width)
    return pts


def value(pts, t):
    """The piecewise-linear wave through pts at t."""
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return pts[-1][1]


fb_rises = [F0] + [F0 + k * T + ERR[k - 1] for k in (1, 2, 3)]
ref_rises = [F0 - 0.5 * T] + [F0 + k * T for k in (1, 2, 3)]
tap_rises = sorted([6.1e-9 + 0.05e-9 + k * T / N for k in range(int((STOP - 6.2e-9) / (T / N)))] + [EXTRA_TAP])
waves = {"v(ref)": wave(ref_rises, 1e-9), "v(fb)": wave(fb_rises, 1e-9), "v(xdut.tap0)": wave(tap_rises, WIDTH)}
times = sorted({0.0, STOP, *(t for w in waves.values() for t, _ in w if 0 <= t <= STOP)})


def vctrl(t):
    return 0.35 + 0.5e-3 * (t - F0) * 1e9


lines = ["time v(ref) v(fb) v(xdut.tap0) v(vctrl) i(vdd)"]
for t in times:
    lines.append(f"{t:.15e} " + " ".join(f"{value(w, t):.12e}" for w in waves.values())
                 + f" {vctrl(t):.12e} {-1.5e-3:.12e}")
out = Path(__file__).resolve().parent / "tran_known.dat"
out.write_text("\n".join(lines) + "\n")
print(f"make_tran_case.py: {out} ({len(times)} points, stop {STOP * 1e9:.2f} ns)")
