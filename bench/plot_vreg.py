#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_vreg: vreg's rejection and restart at tt, ss and ff
# ----------------------------------------------------------------------------
"""Plot of bench vreg at tt, ss and ff: rejection vdd to vreg against frequency with the largest load, and vreg's
distance from its final value after pd falls, read from the vreg_ac.txt and vreg_tran.txt that bench/vreg.sp
writes in its run folder.

    python3 bench/plot_vreg.py [FOLDER] [OUT.png]

FOLDER holds one run folder a corner, FOLDER/tt, FOLDER/ss, FOLDER/ff (`make vreg-plot` fills build/vreg-plot);
OUT.png defaults to doc/plots/vreg.png.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
T_PD = 500e-9          # pd falls (bench/vreg.sp)
T_FINAL = (1390e-9, 1400e-9)
T_WINDOW = 400e-9      # the band search's first window after pd falls (the sequencer's settling wait)


def columns(path):
    """A wrdata file with one scale and named columns, as a dict of arrays."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(w) for w in ln.split()] for ln in lines[1:] if ln.strip()]
    data = np.array(rows)
    return {n: data[:, k] for k, n in enumerate(names)}


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build/vreg-plot"
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "doc/plots/vreg.png"
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.2), dpi=100)
    for c in CORNERS:
        ac = columns(folder / c / "vreg_ac.txt")
        f = ac["frequency"]
        ax1.semilogx(f, ac["ra"], label=c)
        tr = columns(folder / c / "vreg_tran.txt")
        t, v = tr["time"], tr["v(vra)"]
        final = v[(t >= T_FINAL[0]) & (t <= T_FINAL[1])].mean()
        keep = (t >= T_PD) & (t <= T_PD + 850e-9)
        ax2.plot((t[keep] - T_PD) * 1e9, (v[keep] - final) * 1e3, label=c)
    ax1.axhline(20, color="k", lw=0.8, ls="--")
    ax1.set_xlabel("frequency (Hz)")
    ax1.set_ylabel("rejection vdd to vreg (dB)")
    ax1.set_title("largest load", fontsize=9)
    ax1.set_xlim(1e5, 1e9)
    ax1.legend(fontsize=8)
    ax1.grid(True, which="both", lw=0.3)
    ax2.axvline(T_WINDOW * 1e9, color="k", lw=0.8, ls="--")
    ax2.axhline(0.3, color="k", lw=0.6, ls=":")
    ax2.axhline(-0.3, color="k", lw=0.6, ls=":")
    ax2.set_ylim(-2, 2)
    ax2.set_xlabel("time after pd falls (ns)")
    ax2.set_ylabel("vreg - final (mV)")
    ax2.set_title("restart, largest load", fontsize=9)
    ax2.legend(fontsize=8)
    ax2.grid(True, lw=0.3)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"plot_vreg: {out}")


if __name__ == "__main__":
    main(sys.argv)
