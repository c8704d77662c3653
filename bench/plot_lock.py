#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock: lock transient at tt, transistors and loop model
# ----------------------------------------------------------------------------
"""Plot of the lock transient at tt: phase error fb - ref at each reference edge, and vctrl, against time, from
the step run (run step, run (a) of bench loop with no mismatch: transistor bias, pfd, cp and lpf with the fitted
behavioural oscillator and divider), read from the lock.csv and vctrl.csv that bench/loop.py writes in its run
folder; with it the loop model's response from the run's own initial deviation, drawn about its settled value
(model_step.csv, when bench loop formed step_err_pct).

    python3 bench/plot_lock.py [RUN_FOLDER] [OUT.png]

RUN_FOLDER defaults to the newest folder under build/ holding a lock.csv made at tt (as `signoff sim
signoff/saved_band.toml loop --corner tt` leaves it); OUT.png defaults to doc/plots/lock_tt.png.
"""
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def read(path):
    lines = path.read_text().splitlines()
    title = lines[0].lstrip("# ").strip()
    names = lines[1].split(",")
    data = np.loadtxt(lines[2:], delimiter=",", ndmin=2)
    return title, {n: data[:, i] for i, n in enumerate(names)}


def find_run():
    found = [p for p in ROOT.glob("build/**/lock.csv") if " at tt:" in p.read_text().split("\n", 1)[0]]
    if not found:
        sys.exit("plot_lock.py: no lock.csv from a tt run under build/: run `signoff sim signoff/saved_band.toml loop --corner tt`")
    return max(found, key=lambda p: p.stat().st_mtime).parent


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else find_run()
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/plots/lock_tt.png"
    title, lock = read(folder / "lock.csv")
    _, trace = read(folder / "vctrl.csv")
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)
    ax1.plot(lock["t_ns"], lock["err_ps"], "o-", ms=2.5, lw=1, color="C0", label="transistors, run (a)")
    model = folder / "model_step.csv"
    if model.is_file():
        _, m = read(model)
        k = m["period"].astype(int)
        k = k[k < len(lock["t_ns"])]
        # the model starts from run (a)'s initial deviation about run (a)'s settled value; drawn about that value
        shift = np.mean(lock["err_ps"][-10:]) - np.mean(m["err_ps"][:len(k)][-10:])
        ax1.plot(lock["t_ns"][k], m["err_ps"][:len(k)] + shift, "-", lw=1.2, color="C3",
                 label=f"loop model, same deviation ({shift:+.2f} ps)")
    ax1.legend(fontsize=7, loc="center right")
    for y in (-20, 20):
        ax1.axhline(y, color="0.5", lw=0.8, ls="--")
    ax1.axhline(0, color="0.7", lw=0.6)
    ax1.set_ylabel("fb - ref (ps)")
    ax1.text(0.99, 0.93, "lock window +-20 ps", transform=ax1.transAxes, ha="right", va="top", fontsize=8, color="0.4")
    ax2.plot(trace["t_ns"], trace["vctrl_v"] * 1e3, lw=0.8, color="C1")
    ax2.set_ylabel("vctrl (mV)")
    ax2.set_xlabel("time (ns)")
    mm = title.split("there, ")[-1] if "there, " in title else ""
    made = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime((folder / "lock.csv").stat().st_mtime))
    how = "signoff sim" if ".sim." in str(folder.resolve()) else "signoff run"
    fig.text(0.99, 0.005, f"loop@{title.split(':')[0].split(' at ')[-1]}, {how}, {made}", ha="right", va="bottom",
             fontsize=6, color="0.4")
    fig.suptitle(f"Lock from a 100 ps phase error, N = 20 (5.0 GHz): bench loop, {title.split(':')[0]}\n"
                 f"transistor bias, pfd, cp and lpf ({mm}); ring and divider fitted", fontsize=9)
    for ax in (ax1, ax2):
        ax.grid(True, lw=0.4, color="0.85")
        ax.tick_params(labelsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=100)
    size = out.stat().st_size
    print(f"plot_lock.py: {out} ({size / 1024:.0f} kB) from {folder}")
    if size > 100 * 1024:
        sys.exit(f"plot_lock.py: {out} is {size / 1024:.0f} kB, over 100 kB")


if __name__ == "__main__":
    main()
