#!/usr/bin/env python3
"""Post-processing of bench/osc.sp: band table, range, overlap, monotonicity and Kv/f.

Reads osc_wave.txt (written by the deck in its run folder: $SIGNOFF_DIR under signoff, or the folder given as
the first argument), finds each level of the schedule from the saved code bits and vctrl, measures f there from
the edges of the eight phases, and prints the figures as `name = number`. It also writes osc_table.csv (code,
vctrl, f) beside the waveforms, for bench/plot_tuning.py and the model.

    f(code, v)        mean period of the eight phases' rising and falling edges, each edge against the same
                      edge of the same phase one period later, after the level's first 50 ps
    f_lo_ghz          f(63, vcal)                      f_hi_ghz       f(1, vcal)
    lo_guard_mhz      3969 - f(63, vcal) in MHz (DR8)  hi_guard_mhz   f(1, vcal) - 5031 in MHz (DR8)
    overlap_min_mhz   least f(k+1, vdd - 0.20) - f(k, 0.20) over the adjacent bands k, k+1 of 1..62
    mono_min_mhz      least f(k, vcal) - f(k+1, vcal) over k = 0..62 (f falls with the code when > 0)
    kvf_min, kvf_max  least and greatest Kv/f = (f(vcal + 50 mV) - f(vcal - 50 mV)) / (0.1 V x f(vcal)), in /V,
                      over the codes that carry those levels (1 11 21 31 41 51 62)
    kvf_c5g, kvf_c4g  Kv/f of the measured codes nearest to 5.0 and 4.0 GHz at vcal
    idd_5g_ua         supply current of vco_vi, ring and phase buffers at vcal in the band nearest 5.0 GHz
Exits non-zero when the run did not reach its stop time or a level has too few edges to measure.
"""
import os
import sys

import numpy as np

SETTLE = 50e-12     # after each step of code or vctrl (vtp and vtn settle in about 7 ps)
TAIL = 5e-12        # before the next step's edge


def load(folder):
    path = os.path.join(folder, 'osc_wave.txt')
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1)
    col = {n.lower(): k for k, n in enumerate(names)}
    return data, col


def crossings(t, v, level, rising):
    if rising:
        k = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        k = np.where((v[:-1] >= level) & (v[1:] < level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get('SIGNOFF_DIR', '.')
    data, col = load(folder)
    t = data[:, col['time']]
    ck = [data[:, col[f'v(ck{k})']] for k in range(8)]
    vc = data[:, col['v(vctrl)']]
    bits = [data[:, col[f'v(b{i})']] for i in range(6)]
    idd = -data[:, col['i(vdd)']]
    vdd = max(b.max() for b in bits)
    code = sum(((b > vdd / 2).astype(int) << i) for i, b in enumerate(bits))
    vcal = vdd / 2
    names = {'lo': 0.2, 'vm': vcal - 0.05, 'vcal': vcal, 'vp': vcal + 0.05, 'hi': vdd - 0.2}

    # levels: runs of constant code and vctrl (steps are 10 ps edges; 1 mV resolves the 50 mV levels)
    key = code * 10000 + np.round(vc * 1000).astype(int)
    change = np.where(np.diff(key) != 0)[0]
    starts = np.concatenate(([0], change + 1))
    ends = np.concatenate((change, [len(t) - 1]))
    edges = [crossings(t, v, vdd / 2, r) for v in ck for r in (True, False)]
    table = {}
    bad = []
    for s, e in zip(starts, ends):
        t0, t1 = t[s], t[e]
        if t1 - t0 < 0.2e-9:
            continue                      # a step's own edge
        v = float(np.median(vc[s:e + 1]))
        lev = min(names, key=lambda n: abs(names[n] - v))
        if abs(names[lev] - v) > 0.005:
            continue
        c = int(np.bincount(code[s:e + 1]).argmax())
        span, n = 0.0, 0
        for x in edges:
            x = x[(x > t0 + SETTLE) & (x < t1 - TAIL)]
            if len(x) > 1:
                span += x[-1] - x[0]
                n += len(x) - 1
        if n == 0:
            bad.append((c, lev))
            continue
        m = (t > t0 + SETTLE) & (t < t1 - TAIL)
        table[(c, lev)] = (n / span, float(np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0])), v)

    with open(os.path.join(folder, 'osc_table.csv'), 'w') as fh:
        fh.write('code,level,vctrl_v,f_ghz,idd_ua\n')
        for (c, lev), (f, i, v) in sorted(table.items()):
            fh.write(f'{c},{lev},{v:.4f},{f / 1e9:.5f},{i * 1e6:.1f}\n')

    ok = True
    t_end = t[-1]
    print(f'osc_levels = {len(table)}')
    if bad:
        print(f'osc_post: too few edges at {bad[:8]}', file=sys.stderr)
        ok = False

    def f(c, lev):
        return table[(c, lev)][0] if (c, lev) in table else None

    need = [(c, 'vcal') for c in range(64)] + [(c, l) for c in range(1, 63) for l in ('lo', 'hi')]
    missing = [k for k in need if k not in table]
    if missing:
        print(f'osc_post: missing levels {missing[:8]}', file=sys.stderr)
        ok = False
    if f(63, 'vcal'):
        print(f'f_lo_ghz = {f(63, "vcal") / 1e9:.4f}')
        print(f'lo_guard_mhz = {(3.969e9 - f(63, "vcal")) / 1e6:.1f}')
    if f(1, 'vcal'):
        print(f'f_hi_ghz = {f(1, "vcal") / 1e9:.4f}')
        print(f'hi_guard_mhz = {(f(1, "vcal") - 5.031e9) / 1e6:.1f}')
    ov = [(f(k + 1, 'hi') - f(k, 'lo'), k) for k in range(1, 62) if f(k + 1, 'hi') and f(k, 'lo')]
    if len(ov) == 61:
        o, k = min(ov)
        print(f'overlap_min_mhz = {o / 1e6:.1f}')
        print(f'overlap_min_code = {k}')
    mono = [(f(k, 'vcal') - f(k + 1, 'vcal'), k) for k in range(63) if f(k, 'vcal') and f(k + 1, 'vcal')]
    if len(mono) == 63:
        d, k = min(mono)
        print(f'mono_min_mhz = {d / 1e6:.2f}')
        print(f'mono_min_code = {k}')
    kvf = {}
    for c in range(64):
        if f(c, 'vm') and f(c, 'vp') and f(c, 'vcal'):
            kvf[c] = (f(c, 'vp') - f(c, 'vm')) / (0.1 * f(c, 'vcal'))
    if kvf:
        print(f'kvf_min = {min(kvf.values()):.4f}')
        print(f'kvf_max = {max(kvf.values()):.4f}')
        for tgt, name in ((5.0e9, 'kvf_c5g'), (4.0e9, 'kvf_c4g')):
            c = min(kvf, key=lambda c: abs(f(c, 'vcal') - tgt))
            print(f'{name} = {kvf[c]:.4f}')
    c5 = min((c for c in range(64) if f(c, 'vcal')), key=lambda c: abs(f(c, 'vcal') - 5.0e9), default=None)
    if c5 is not None:
        print(f'idd_5g_ua = {table[(c5, "vcal")][1] * 1e6:.1f}')
        print(f'code_5g = {c5}')
    if not ok:
        sys.exit(1)


if __name__ == '__main__':
    main()
