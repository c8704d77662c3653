#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lpf_values: R1, C1, C2 for 10 MHz from Icp and Kv/f
# ----------------------------------------------------------------------------
"""Loop filter values for a crossing of fc at a given pump current and oscillator gain.

Open loop (architecture, "Conventions"): L(s) = Icp / (2 pi) * Z(s) * 2 pi Kv / (N s) * exp(-s T / 2), Kv in Hz/V,
Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2))), Kv = (Kv/f) N f_ref, so N cancels.
For b = C1 / C2 the zero and pole are placed about the crossing, with the sampling delay taken into account.
Prints R1, C1, C2, the crossing, the phase margin at 1.0x, and the margins at 0.75x and 1.2x of the gain.
Usage: python3 bench/lpf_values.py [--kvf 0.36] [--icp 50e-6] [--fc 10e6] [--b 25]
"""
# ---- imports ----
import argparse
import cmath
import math

FREF = 250e6


def open_loop(f, icp, kvf, r1, c1, c2):
    s = 2j * math.pi * f
    z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    # pfd and pump Icp / (2 pi) A/rad, oscillator 2 pi (Kv/f) f_ref rad/s/V after the divider
    return icp * z * kvf * FREF / s * cmath.exp(-s / (2 * FREF))


def crossing(icp, kvf, r1, c1, c2, lo=1e5, hi=1e9):
    """Unity-gain frequency by bisection on |L| (falling with f) and the phase margin there."""
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(open_loop(mid, icp, kvf, r1, c1, c2)) > 1:
            lo = mid
        else:
            hi = mid
    f = math.sqrt(lo * hi)
    return f, 180 + math.degrees(cmath.phase(open_loop(f, icp, kvf, r1, c1, c2)))


def design(icp, kvf, fc, b, k=None):
    """R1 and C1 so that the crossing is fc with the zero at fc / k and the pole at fc x k' (b sets both);
    k is chosen for the largest margin at fc."""
    best = None
    for i in range(1, 400):
        kk = 1.5 + i * 0.02
        # zero at fc / kk: R1 C1 = kk / (2 pi fc); scale C1 + C2 so that |L(fc)| = 1
        r1c1 = kk / (2 * math.pi * fc)
        c1 = 1e-12
        r1 = r1c1 / c1
        c2 = c1 / b
        gain = abs(open_loop(fc, icp, kvf, r1, c1, c2))
        # |L| scales as 1 / C at fixed R1 C1 and b when R1 scales as 1 / C: scale C up by gain
        c1 *= gain
        c2 = c1 / b
        r1 = r1c1 / c1
        f, pm = crossing(icp, kvf, r1, c1, c2)
        if best is None or pm > best[0]:
            best = (pm, r1, c1, c2, f)
    return best


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kvf", type=float, default=0.36, help="Kv/f at vcal, 1/V")
    ap.add_argument("--icp", type=float, default=50e-6)
    ap.add_argument("--fc", type=float, default=10e6)
    ap.add_argument("--b", type=float, default=25)
    a = ap.parse_args()
    pm, r1, c1, c2, f = design(a.icp, a.kvf, a.fc, a.b)
    print(f"r1_kohm = {r1 / 1e3:.2f}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print(f"fc_mhz = {f / 1e6:.3f}")
    print(f"pm_deg = {pm:.2f}")
    for g in (0.75, 1.2):
        fg, pmg = crossing(a.icp * g, a.kvf, r1, c1, c2)
        print(f"fc_{g:g}x_mhz = {fg / 1e6:.3f}")
        print(f"pm_{g:g}x_deg = {pmg:.2f}")


if __name__ == "__main__":
    main()
