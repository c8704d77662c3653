# ----------------------------------------------------------------------------
# plot_coldstart: the model's cold start, calibration to lock
# ----------------------------------------------------------------------------
# python3 model/plot_coldstart.py TRACE.csv OUT.png [TITLE]
# TRACE.csv: `sbmodel PARAMS.json coldstart ... --csv TRACE.csv` (one row a reference rising edge).
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_coldstart.py TRACE.csv OUT.png [TITLE]")
    rows = list(csv.DictReader(open(sys.argv[1])))
    if not rows:
        sys.exit(f"{sys.argv[1]}: no rows")
    t = [float(r["t_ns"]) for r in rows]
    vctrl = [float(r["vctrl_v"]) for r in rows]
    f = [float(r["f_ghz"]) for r in rows]
    band = [int(r["band"]) for r in rows]
    cal = [int(r["cal"]) for r in rows]
    lock = [int(r["lock"]) for r in rows]
    err = [float(r["fb_minus_ref_ps"]) for r in rows]

    fig, (a1, a2, a3) = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    # oscillator: frequency and band code
    a1.plot(t, f, lw=0.9, label="f")
    a1.set_ylabel("f (GHz)")
    b1 = a1.twinx()
    b1.step(t, band, where="post", lw=0.9, color="tab:red", label="band code")
    b1.set_ylabel("band code", color="tab:red")
    b1.set_ylim(0, 64)
    # vctrl, cal and lock
    a2.plot(t, vctrl, lw=0.9, label="vctrl")
    a2.plot(t, [0.05 * c for c in cal], lw=0.9, label="cal (x 0.05 V)")
    a2.plot(t, [0.1 * k for k in lock], lw=0.9, label="lock (x 0.1 V)")
    a2.set_ylabel("V")
    a2.legend(fontsize=7, loc="lower right")
    # phase error
    te = [x for x, e in zip(t, err) if not math.isnan(e)]
    ee = [e for e in err if not math.isnan(e)]
    a3.plot(te, ee, ".", ms=2)
    a3.axhline(20, color="0.6", lw=0.6)
    a3.axhline(-20, color="0.6", lw=0.6)
    a3.set_ylim(-400, 400)
    a3.set_ylabel("fb - ref (ps)")
    a3.set_xlabel("time from reset release (ns)")
    a3.set_xlim(0, min(t[-1], 1600))
    for ax in (a1, a2, a3):
        ax.axvline(1500, color="0.6", lw=0.6, ls="--")  # lock_time row
    if len(sys.argv) > 3:
        a1.set_title(sys.argv[3].replace(": ", "\n", 1), fontsize=8)
    fig.tight_layout()
    fig.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
