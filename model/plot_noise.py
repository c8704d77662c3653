# ----------------------------------------------------------------------------
# plot_noise: phase noise by source, from the jitter budget
# ----------------------------------------------------------------------------
# python3 model/plot_noise.py BUDGET.csv OUT.png [TITLE]
# BUDGET.csv: `sbmodel PARAMS.json jitter --csv BUDGET.csv` (f_hz, one column a source in rad^2/Hz, total,
# ring_free, supply); plotted as L(f) = S_phi / 2 in dBc/Hz. The supply line (1 mV rms of white vdd noise through
# vreg) is drawn dashed: it is not in the total.
import csv
import math
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {"ring": "ring devices (ISF)", "vcovi": "vco_vi", "bias": "bias", "cp": "charge pump", "r1": "R1",
          "vreg": "vreg's own noise", "total": "total", "ring_free": "ring free-running",
          "supply": "supply line: vdd 1 mV rms (not in total)"}
STYLES = {"total": dict(lw=2.0, color="k"), "ring_free": dict(lw=1.0, ls=":", color="0.5"),
          "supply": dict(lw=1.5, ls="--", color="0.3")}


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: plot_noise.py BUDGET.csv OUT.png [TITLE]")
    rows = list(csv.DictReader(open(sys.argv[1])))
    if not rows or "f_hz" not in rows[0] or "total" not in rows[0]:
        sys.exit(f"{sys.argv[1]}: no rows with f_hz and total")
    f = [float(r["f_hz"]) for r in rows]
    fig, ax = plt.subplots(figsize=(8.0, 4.2))
    for key in rows[0]:
        if key == "f_hz":
            continue
        s = [float(r[key]) for r in rows]
        if any(not math.isfinite(x) or x < 0 for x in s):
            sys.exit(f"{sys.argv[1]}: column {key} holds a value that is not a density")
        db = [10 * math.log10(x / 2) if x > 0 else float("nan") for x in s]
        ax.semilogx(f, db, label=LABELS.get(key, key), **STYLES.get(key, dict(lw=1.0)))
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(-170, -60)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    if len(sys.argv) > 3:
        ax.set_title("\n".join(textwrap.wrap(sys.argv[3], 90)), fontsize=7)
    fig.tight_layout()
    fig.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
