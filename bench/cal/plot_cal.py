#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_cal: the calibration's trials from a bench cal run
# ----------------------------------------------------------------------------
"""Each trial of the transistors' search against the target, from bench cal's trials.csv.

    python3 bench/cal/plot_cal.py RUN_FOLDER OUT_PNG
RUN_FOLDER is a bench cal run folder (build/signoff/saved_band.sim.cal/spec/cal/CORNER after
`make cal-CORNER`); it holds trials.csv and cal.log. Plots the count that the logic read at each trial
(quarter cycles), the count that the band table gives for the trial's code, and the target 4 N k, with
each trial's code; the title names the run's corner, the chosen code and the run's date.
Needs matplotlib (pip install matplotlib).
"""
import csv
import os
import re
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folder, out = sys.argv[1], sys.argv[2]
    with open(os.path.join(folder, 'trials.csv')) as f:
        head = f.readline()
        rows = list(csv.DictReader(f))
    m = re.search(r'at (\w+), (\d{4}-\d\d-\d\d \d\d:\d\d) UTC: .*N = (\d+), k = (\d+), target (\d+)', head)
    if not m or not rows:
        sys.exit(f'plot_cal: {folder}/trials.csv has no header line (corner, date, N, k, target) or no reads')
    corner, when, target = m.group(1), m.group(2), int(m.group(5))
    log = open(os.path.join(folder, 'cal.log')).read()
    code = re.search(r'^figure cal_code = (\d+)', log, re.M)
    x = [int(r['read']) for r in rows]
    fig, ax = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    ax.plot(x, [int(r['count']) for r in rows], 'o-', lw=1.0, label='count read by the logic')
    ax.plot(x, [float(r['table_count']) for r in rows], 'x', color='C3', label='band table: 4 f(code) k / f_ref')
    ax.axhline(target, color='0.5', lw=0.7, ls='--', label=f'target 4 N k = {target}')
    for r in rows:
        ax.annotate(f"code {r['code']}", (int(r['read']), int(r['count'])), textcoords='offset points',
                    xytext=(4, 5), fontsize=7)
    ax.set_xlabel('trial')
    ax.set_ylabel('count (quarter cycles)')
    ax.set_xticks(x)
    ax.margins(x=0.08, y=0.15)
    chosen = code.group(1) if code else '?'
    ax.set_title(f'bench cal at {corner}, N = 20, k = 2: code {chosen} (run of {when} UTC)', fontsize=8)
    ax.legend(fontsize=7, loc='lower right')
    fig.tight_layout()
    fig.savefig(out)
    print(f'plot_cal: {out}')


if __name__ == '__main__':
    main()
