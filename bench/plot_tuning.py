#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tuning: tuning curves from the osc bench's band table
# ----------------------------------------------------------------------------
"""Tuning curves of the oscillator at one corner, from the osc bench's band table.

    python3 bench/plot_tuning.py [RUN_FOLDER] [OUT_PNG]
RUN_FOLDER holds osc_table.csv, written by bench/osc_post.py (default build/hand/osc-tt, the folder of
`tools/hand tt bench/osc.sp`); OUT_PNG defaults to doc/plots/tuning_tt.png. Plots f against vctrl over the
control window for the check codes (1, 9, .., 57: five levels) and every fourth code between them (three
levels), and marks 4.0 and 5.0 GHz.
Needs matplotlib (pip install matplotlib).
"""
import csv
import os
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else 'build/hand/osc-tt'
    out = sys.argv[2] if len(sys.argv) > 2 else 'doc/plots/tuning_tt.png'
    rows = list(csv.DictReader(open(os.path.join(folder, 'osc_table.csv'))))
    by_code = {}
    for r in rows:
        by_code.setdefault(int(r['code']), []).append((float(r['vctrl_v']), float(r['f_ghz'])))
    codes = sorted(c for c, pts in by_code.items() if len(pts) >= 3 and c % 4 == 1)
    fig, ax = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    for c in codes:
        pts = sorted(by_code[c])
        ax.plot([p[0] for p in pts], [p[1] for p in pts], marker='.', lw=1.0, label=f'code {c}')
    for f in (4.0, 5.0):
        ax.axhline(f, color='0.5', lw=0.6, ls='--')
    ax.set_xlabel('vctrl (V)')
    ax.set_ylabel('f (GHz)')
    ax.set_title('saved-band oscillator tuning, bench osc at tt', fontsize=9)
    ax.legend(fontsize=6, loc='center left', bbox_to_anchor=(1.01, 0.5))
    ax.grid(lw=0.3)
    fig.tight_layout()
    os.makedirs(os.path.dirname(out) or '.', exist_ok=True)
    fig.savefig(out)
    print(f'plot_tuning: {out} ({os.path.getsize(out)} bytes)')


if __name__ == '__main__':
    main()
