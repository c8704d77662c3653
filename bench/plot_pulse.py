#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_pulse: the pump under a pulse train at tt
# ----------------------------------------------------------------------------
"""Plot of bench cp_pulse's run at one corner: dummy - vctrl over the train at isel 00 and 11, and each fitted
period's charge against its width, read from the pulse_iselNN.dat and pulse_charge.csv that bench/cp_pulse.py
writes in its run folder.

    python3 bench/plot_pulse.py [RUN_FOLDER] [OUT.png]

RUN_FOLDER defaults to build/signoff/saved_band.sim.cp_pulse/spec/cp_pulse/tt (as `signoff sim
signoff/saved_band.toml cp_pulse --corner tt` leaves it); OUT.png defaults to doc/plots/pulse_tt.png.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
ISELS = ("00", "11")


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/saved_band.sim.cp_pulse/spec/cp_pulse/tt"
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "doc/plots/pulse_tt.png"
    table = list(csv.DictReader(open(run / "pulse_charge.csv")))
    if not table:
        sys.exit(f"plot_pulse.py: {run / 'pulse_charge.csv'} is empty")
    corner = table[0]["corner"]
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4))
    for isel, colour in zip(ISELS, ("tab:blue", "tab:red")):
        data = np.loadtxt(run / f"pulse_isel{isel}.dat", skiprows=1)
        t, dv = data[:, 0], data[:, 2]
        ax1.plot(t * 1e9, dv * 1e3, color=colour, lw=0.7, label=f"isel {isel}")
        rows = [r for r in table if r["isel"] == isel]
        ax2.plot([float(r["w_k_ps"]) for r in rows], [float(r["q_fc"]) for r in rows], "o", ms=3, color=colour,
                 label=f"isel {isel}")
    ax1.axhline(20, color="grey", ls=":", lw=0.8)
    ax1.axhline(-20, color="grey", ls=":", lw=0.8)
    ax1.set_xlabel("time, ns")
    ax1.set_ylabel("dummy - vctrl, mV")
    ax1.set_title(f"dummy node over the train ({corner}; row 20 mV)", fontsize=9)
    ax1.legend(fontsize=8)
    ax2.set_xlabel("w_k (up pulse less the 50 ps overlap), ps")
    ax2.set_ylabel("charge into vctrl, fC")
    ax2.set_title(f"charge a period, fitted periods ({corner})", fontsize=9)
    ax2.legend(fontsize=8)
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=90)
    print(f"plot_pulse.py: {out}")


if __name__ == "__main__":
    main(sys.argv)
