#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# osc_post: band table, range, headroom and Kv/f of bench osc
# ----------------------------------------------------------------------------
"""Post-processing of bench/osc.sp.

    python3 bench/osc_post.py [RUN_FOLDER]             bench osc (default folder $SIGNOFF_DIR, else .)
    python3 bench/osc_post.py supply [RUN_FOLDER]      bench osc_supply
    python3 bench/osc_post.py settle [RUN_FOLDER]      bench osc_settle
    python3 bench/osc_post.py probe RUN_FOLDER         design deck bench/osc_probe.sp
    python3 bench/osc_post.py carry RUN_FOLDER         design deck of osc_gen.py carry
    python3 bench/osc_post.py vstep RUN_FOLDER         design deck of osc_gen.py vstep

Reads osc_wave.txt, finds each level of the schedule from the saved code bits and vctrl, measures f there from
the eight phases' edges, writes osc_table.csv (code, level, vctrl, f, supply current) and prints:

    f_lo_ghz, f_hi_ghz           f(63, vcal), f(1, vcal)
    lo_guard_mhz, hi_guard_mhz   3969 MHz - f(63, vcal); f(1, vcal) - 5031 MHz (DR8)
    overlap_min_mhz              least f(k+1, vdd - 0.20) - f(k, 0.20), k = 1..61
    mono_min_mhz                 least f(k, vcal) - f(k+1, vcal), k = 0..62
    headroom_min_mhz             pairs k, k+1 of bands 1..62 whose midpoint m at vcal lies in 3.95..5.05 GHz:
                                 least of (m - 15.6 MHz) - f(k, 0.20) and f(k+1, vdd - 0.20) - (m + 15.6 MHz)
                                 (R3-1, R3-9)
    kvf_span_min, kvf_span_max   Kv/f = f'(v) / f(v) over the span of lock points: each band of those pairs from
                                 its lower to its upper decision point (midpoints, held to 3.95..5.05 GHz)
                                 -+ 7.8 MHz (R3-2)
    kvf_win_min, kvf_win_max     Kv/f over the whole window 0.20 .. vdd - 0.20, same bands
    kvf_vcal_mid                 Kv/f at vcal of the band nearest 4.5 GHz at vcal
    kvf_fit_err_pct              greatest error of the quadratic at the quarter points of the check codes
    idd_5g_ua                    supply current of bias, vco_vi and ring at vcal, band nearest 5.0 GHz
f(v) of a band is the quadratic through its three levels (0.20, vcal, vdd - 0.20); f'(v) is its slope.

osc_supply (R3-5), at each of its points (bands 6, 22, 44; vcal - 70 mV, vcal, vcal + 70 mV):
    s_vdd = (f(vdd + 10 mV) - f) / f,  s_vctrl = (f(vdd + 10 mV, vctrl + 10 mV) - f(vdd + 10 mV)) / f
    supply_ratio_max    greatest |s_vdd| / s_vctrl (at most 1: the supply moves f no more than vctrl)
    supply_svdd_max_pct, supply_svctrl_min_pct   greatest |s_vdd| and least s_vctrl, in % per 10 mV
    supply_vreg_drift_uv  greatest move of vreg over a level read with it settled (base, vdd): ends' means
    supply_vreg_move_mv   greatest move of vreg's mean from base to vdd + 10 mV (its rejection in the bench)
    pd_idd_ua           supply current of bias, vco_vi and ring over the last 1 ns of the 3 ns of power-down
    pd_idd_before_ua    the same over the ns before it (settled when the two agree)
    pd_edges            edges of the eight lanes' clocks over the last 2 ns of power-down
osc_settle (R3-8): f over 4 ns windows from 4 to 20 ns after each code step (32 -> 16 at 40 ns, 16 -> 24 at 60 ns)
    settle_err_mhz      greatest |f(window) - f(last window)|
    settle_tail_mhz     greatest |f(last window) - f(window before it)|
osc_carry (design deck, no rows): for each code step, f over 1.1 periods read from 50 ps .. 1.5 ns after it, in %
    from f over 2 to 3 ns after it
osc_probe (design deck, no rows): f at its five vctrl levels; probe_kvf_segN, Kv/f of each quarter of the
    window (chord slope over f at vcal); probe_svdd, probe_svctrl, df/f per V for 10 mV of vdd and of vctrl
Exits non-zero when the run stopped short, a level has too few edges, or a figure can't be formed.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import osc_gen  # noqa: E402  the schedule, for the stop time

TAIL = 5e-12            # before the next step's edge
CHOICE = 15.6e6         # the code-choice row's error, Hz (R3-9)
HALF = 7.8e6            # the span's margin past a decision point, Hz (R3-2)
SPARE_LO, SPARE_HI = 3.95e9, 5.05e9


def fail(msg):
    print(f'osc_post: {msg}', file=sys.stderr)
    sys.exit(1)


def load(folder):
    path = os.path.join(folder, 'osc_wave.txt')
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f'{path}: {data.shape[1]} columns against {len(names)} names')
    return data, {n.lower(): k for k, n in enumerate(names)}


def crossings(t, v, level, rising):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    if rising:
        k = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        k = np.where((v[:-1] >= level) & (v[1:] < level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def freq(edge_sets, t0, t1):
    """Mean frequency over (t0, t1): each edge set (one phase, one direction) counts its periods over its span."""
    span, n = 0.0, 0
    for x in edge_sets:
        x = x[(x > t0) & (x < t1)]
        if len(x) > 1:
            span += x[-1] - x[0]
            n += len(x) - 1
    return n / span if n else None


def vpoints(vdd):
    return [0.2 + i * (vdd - 0.4) / 4 for i in range(5)]


def quad(table, c, vdd):
    """Coefficients (highest first) of the quadratic f(v) of band c through its levels 0, 2, 4; None if missing."""
    if not all((c, i) in table for i in (0, 2, 4)):
        return None
    v = vpoints(vdd)
    return np.polyfit([v[0], v[2], v[4]], [table[(c, i)] for i in (0, 2, 4)], 2)


def headroom(table, vdd):
    """(least spare in Hz, k) over the pairs k, k+1 of bands 1..62 whose midpoint at vcal is in 3.95..5.05 GHz."""
    best = None
    for k in range(1, 62):
        need = [(k, 2), (k + 1, 2), (k, 0), (k + 1, 4)]
        if not all(x in table for x in need):
            continue
        m = (table[(k, 2)] + table[(k + 1, 2)]) / 2
        if not SPARE_LO <= m <= SPARE_HI:
            continue
        fast, slow = (k, k + 1) if table[(k, 2)] >= table[(k + 1, 2)] else (k + 1, k)
        spare = min((m - CHOICE) - table[(fast, 0)], table[(slow, 4)] - (m + CHOICE))
        if best is None or spare < best[0]:
            best = (spare, k)
    return best


def solve(p, f, lo, hi):
    """vctrl in [lo, hi] where the quadratic p reaches f, held to the ends when f lies outside."""
    vs = np.linspace(lo, hi, 401)
    fs = np.polyval(p, vs)
    if f <= fs.min():
        return vs[fs.argmin()]
    if f >= fs.max():
        return vs[fs.argmax()]
    k = int(np.argmin(abs(fs - f)))
    return vs[k]


def kvf_range(p, va, vb):
    vs = np.linspace(min(va, vb), max(va, vb), 101)
    k = np.polyval(np.polyder(p), vs) / np.polyval(p, vs)
    return float(k.min()), float(k.max())


def span_bands(table, vdd):
    """{band: (lower, upper decision point)} for the bands 1..62 with a decision point in 3.95..5.05 GHz."""
    mid = {}
    for k in range(1, 62):
        if (k, 2) in table and (k + 1, 2) in table:
            mid[k] = (table[(k, 2)] + table[(k + 1, 2)]) / 2
    bands = {}
    for c in range(1, 63):
        lo = mid.get(c)          # decision point with the slower band c + 1
        hi = mid.get(c - 1)      # decision point with the faster band c - 1
        inside = [m for m in (lo, hi) if m is not None and SPARE_LO <= m <= SPARE_HI]
        if not inside:
            continue
        lo = SPARE_LO if lo is None else max(min(lo, SPARE_HI), SPARE_LO)
        hi = SPARE_HI if hi is None else min(max(hi, SPARE_LO), SPARE_HI)
        bands[c] = (lo, hi)
    return bands


def kvf_span(table, vdd):
    """(span min, span max, window min, window max) of Kv/f over the bands of span_bands; None if no band."""
    v = vpoints(vdd)
    out = None
    for c, (flo, fhi) in span_bands(table, vdd).items():
        p = quad(table, c, vdd)
        if p is None:
            return None
        va = solve(p, flo - HALF, v[0], v[4])
        vb = solve(p, fhi + HALF, v[0], v[4])
        s = kvf_range(p, va, vb)
        w = kvf_range(p, v[0], v[4])
        r = (s[0], s[1], w[0], w[1])
        out = r if out is None else (min(out[0], r[0]), max(out[1], r[1]), min(out[2], r[2]), max(out[3], r[3]))
    return out


def levels(data, col):
    """Yields (code, level index, t0, t1, vctrl) of each level, t0 after its settling."""
    t = data[:, col['time']]
    vc = data[:, col['v(vctrl)']]
    bits = [data[:, col[f'v(b{i})']] for i in range(6)]
    vdd = max(b.max() for b in bits)
    code = sum(((b > vdd / 2).astype(int) << i) for i, b in enumerate(bits))
    key = code * 10000 + np.round(vc * 1000).astype(int)
    change = np.where(np.diff(key) != 0)[0]
    starts = np.concatenate(([0], change + 1))
    ends = np.concatenate((change, [len(t) - 1]))
    pts = vpoints(vdd)
    prev = None
    for s, e in zip(starts, ends):
        if t[e] - t[s] < 0.1e-9:
            continue                      # a step's own edge
        v = float(np.median(vc[s:e + 1]))
        i = int(np.argmin([abs(p - v) for p in pts]))
        c = int(np.bincount(code[s:e + 1]).argmax())
        if abs(pts[i] - v) > 0.005:
            raise ValueError(f'level at {t[s] * 1e9:.3f} ns: vctrl {v:.4f} V is none of the five points')
        settle = osc_gen.START * 1e-9 if prev is None else osc_gen.settle(prev, (c, i)) * 1e-9
        prev = (c, i)
        yield c, i, t[s] + settle, t[e] - TAIL, v


def main_osc(folder):
    try:
        data, col = load(folder)
        t = data[:, col['time']]
        ck = [data[:, col[f'v(ck{k})']] for k in range(8)]
        idd = -data[:, col['i(vdd)']]
        bits = [data[:, col[f'v(b{i})']] for i in range(6)]
    except (OSError, ValueError, KeyError, IndexError) as exc:
        fail(f'no usable waveforms: {exc}')
    vdd = max(b.max() for b in bits)
    stop = sum(d for _, _, d in osc_gen.schedule(osc_gen.speed(vdd))) * 1e-9
    if t[-1] < stop - 1e-12:
        fail(f'run stopped at {t[-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns')

    edges = [crossings(t, v, vdd / 2, r) for v in ck for r in (True, False)]
    table, cur, vct, bad = {}, {}, {}, []
    try:
        for c, i, t0, t1, v in levels(data, col):
            f = freq(edges, t0, t1)
            if f is None:
                bad.append((c, i))
                continue
            m = (t > t0) & (t < t1)
            table[(c, i)] = f
            cur[(c, i)] = float(np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0]))
            vct[(c, i)] = v
    except ValueError as exc:
        fail(str(exc))
    with open(os.path.join(folder, 'osc_table.csv'), 'w') as fh:
        fh.write('code,level,vctrl_v,f_ghz,idd_ua\n')
        for (c, i), f in sorted(table.items()):
            fh.write(f'{c},{i},{vct[(c, i)]:.4f},{f / 1e9:.5f},{cur[(c, i)] * 1e6:.1f}\n')

    if bad:
        fail(f'too few edges at (code, level) {bad[:8]}')
    need = [(0, 2), (63, 2)] + [(c, i) for c in range(1, 63) for i in (0, 2, 4)]
    missing = [k for k in need if k not in table]
    if missing:
        fail(f'missing levels {missing[:8]}')

    print(f'osc_levels = {len(table)}')
    print(f'f_lo_ghz = {table[(63, 2)] / 1e9:.4f}')
    print(f'lo_guard_mhz = {(3.969e9 - table[(63, 2)]) / 1e6:.1f}')
    print(f'f_hi_ghz = {table[(1, 2)] / 1e9:.4f}')
    print(f'hi_guard_mhz = {(table[(1, 2)] - 5.031e9) / 1e6:.1f}')
    o, k = min((table[(k + 1, 4)] - table[(k, 0)], k) for k in range(1, 62))
    print(f'overlap_min_mhz = {o / 1e6:.1f}')
    print(f'overlap_min_code = {k}')
    d, k = min((table[(k, 2)] - table[(k + 1, 2)], k) for k in range(63))
    print(f'mono_min_mhz = {d / 1e6:.2f}')
    print(f'mono_min_code = {k}')
    h = headroom(table, vdd)
    if h is None:
        fail('no pair of bands has its midpoint at vcal in 3.95..5.05 GHz')
    print(f'headroom_min_mhz = {h[0] / 1e6:.1f}')
    print(f'headroom_min_code = {h[1]}')
    ks = kvf_span(table, vdd)
    if ks is None:
        fail('no span of lock points')
    print(f'kvf_span_min = {ks[0]:.4f}')
    print(f'kvf_span_max = {ks[1]:.4f}')
    print(f'kvf_win_min = {ks[2]:.4f}')
    print(f'kvf_win_max = {ks[3]:.4f}')
    cm = min(range(1, 63), key=lambda c: abs(table[(c, 2)] - 4.5e9))
    p = quad(table, cm, vdd)
    print(f'kvf_vcal_mid = {np.polyval(np.polyder(p), vdd / 2) / np.polyval(p, vdd / 2):.4f}')
    print(f'kvf_vcal_code = {cm}')
    errs = []
    for c in range(1, 63):
        p = quad(table, c, vdd)
        for i in (1, 3):
            if (c, i) in table:
                errs.append(abs(np.polyval(p, vpoints(vdd)[i]) / table[(c, i)] - 1))
    if not errs:
        fail('no check code measured at the quarter points')
    print(f'kvf_fit_err_pct = {100 * max(errs):.3f}')
    c5 = min(range(64), key=lambda c: abs(table[(c, 2)] - 5.0e9) if (c, 2) in table else 1e30)
    print(f'idd_5g_ua = {cur[(c5, 2)] * 1e6:.1f}')
    print(f'code_5g = {c5}')



def load_named(folder, name, cols):
    """Time and the named columns of a wrdata file; ValueError when a column is missing or the file garbled."""
    path = os.path.join(folder, name)
    with open(path) as fh:
        names = [n.lower() for n in fh.readline().split()]
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or len(data) < 3:
        raise ValueError(f'{path}: garbled ({data.shape[1]} columns, {len(names)} names, {len(data)} rows)')
    miss = [c for c in ['time'] + cols if c not in names]
    if miss:
        raise ValueError(f'{path}: no column {miss}')
    return [data[:, names.index(c)] for c in ['time'] + cols]


def sensitivity(base, up_vdd, up_vctrl):
    """(s_vdd, s_vctrl, |s_vdd| / s_vctrl) from f at vdd, vdd + 10 mV, and vdd + 10 mV with vctrl + 10 mV."""
    s_vdd = (up_vdd - base) / base
    s_vctrl = (up_vctrl - up_vdd) / base
    if s_vctrl <= 0:
        raise ValueError(f'f does not rise with vctrl (s_vctrl = {s_vctrl:.3e})')
    return s_vdd, s_vctrl, abs(s_vdd) / s_vctrl


def main_supply(folder):
    try:
        cols = [f'v(ck{k})' for k in range(8)] + ['v(vdd)', 'v(vreg)', 'i(vdd)']
        t, *ck, vdd, vreg, idd = load_named(folder, 'osc_supply_wave.txt', cols)
    except (OSError, ValueError) as exc:
        fail(f'no usable waveforms: {exc}')
    lv, _, _, _, pd, stop = osc_gen.supply_schedule()
    if t[-1] < stop * 1e-9 - 1e-12:
        fail(f'run stopped at {t[-1] * 1e9:.3f} ns, short of {stop:.3f} ns')
    level = vdd.min() / 2 + 0.005
    edges = [crossings(t, v, level, r) for v in ck for r in (True, False)]
    f = {}
    for c, j, kind, t0, t1 in lv:
        x = freq(edges, t0 * 1e-9, t1 * 1e-9)
        if x is None:
            fail(f'too few edges at band {c}, point {j}, {kind}')
        f[(c, j, kind)] = x
    worst, svdd, svc = 0.0, 0.0, None
    try:
        for c, j, _, _, _ in lv:
            a, b, r = sensitivity(f[(c, j, 'base')], f[(c, j, 'vdd')], f[(c, j, 'vctrl')])
            worst, svdd = max(worst, r), max(svdd, abs(a))
            svc = b if svc is None else min(svc, b)
    except ValueError as exc:
        fail(str(exc))
    print(f'supply_ratio_max = {worst:.3f}')
    print(f'supply_svdd_max_pct = {100 * svdd:.4f}')
    print(f'supply_svctrl_min_pct = {100 * svc:.4f}')
    # vreg over the levels read with it settled (base, vdd): its drift over a level, and its move for 10 mV of vdd
    drift, move = 0.0, 0.0
    for c, j, kind, t0, t1 in lv:
        if kind == 'vctrl':
            continue
        m = (t >= t0 * 1e-9) & (t <= t1 * 1e-9)
        w = max(1, int(m.sum()) // 10)
        a, b = float(np.mean(vreg[m][:w])), float(np.mean(vreg[m][-w:]))
        drift = max(drift, abs(b - a))
    for c, j, _, _, _ in [x for x in lv if x[2] == 'base']:
        means = {}
        for c2, j2, kind, t0, t1 in lv:
            if (c2, j2) == (c, j) and kind in ('base', 'vdd'):
                m = (t >= t0 * 1e-9) & (t <= t1 * 1e-9)
                means[kind] = float(np.trapezoid(vreg[m], t[m]) / (t[m][-1] - t[m][0]))
        move = max(move, abs(means['vdd'] - means['base']))
    print(f'supply_vreg_drift_uv = {drift * 1e6:.2f}')
    print(f'supply_vreg_move_mv = {move * 1e3:.4f}')
    t_end = stop * 1e-9
    for name, a, b in (('pd_idd_ua', t_end - 1e-9, t_end), ('pd_idd_before_ua', t_end - 2e-9, t_end - 1e-9)):
        m = (t >= a) & (t <= b)
        print(f'{name} = {abs(np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0])) * 1e6:.3f}')
    n = sum(int(((x > t_end - 2e-9) & (x <= t_end)).sum()) for x in edges)
    print(f'pd_edges = {n}')


def windows(edge_sets, steps, first=4e-9, width=4e-9, count=4):
    """f over count windows of width from first after each step: {step: [f, ...]}; ValueError if one is empty."""
    out = {}
    for s in steps:
        fs = []
        for w in range(count):
            x = freq(edge_sets, s + first + w * width, s + first + (w + 1) * width)
            if x is None:
                raise ValueError(f'no edges in window {w} after the step at {s * 1e9:.1f} ns')
            fs.append(x)
        out[s] = fs
    return out


SETTLE_STEPS, SETTLE_STOP = (40e-9, 60e-9), 80e-9   # bench/osc_settle.sp's code steps and stop time


def main_settle(folder):
    try:
        t, *ck = load_named(folder, 'osc_settle_wave.txt', [f'v(ck{k})' for k in range(8)])
    except (OSError, ValueError) as exc:
        fail(f'no usable waveforms: {exc}')
    steps, stop = SETTLE_STEPS, SETTLE_STOP
    if t[-1] < stop - 1e-12:
        fail(f'run stopped at {t[-1] * 1e9:.3f} ns, short of {stop * 1e9:.1f} ns')
    level = max(v.max() for v in ck) / 2
    edges = [crossings(t, v, level, r) for v in ck for r in (True, False)]
    try:
        ws = windows(edges, steps)
    except ValueError as exc:
        fail(str(exc))
    err = max(abs(x - fs[-1]) for fs in ws.values() for x in fs)
    tail = max(abs(fs[-1] - fs[-2]) for fs in ws.values())
    for s, fs in ws.items():
        print(f'settle: step at {s * 1e9:.0f} ns: ' + ', '.join(f'{x / 1e9:.5f}' for x in fs) + ' GHz',
              file=sys.stderr)
    print(f'settle_err_mhz = {err / 1e6:.3f}')
    print(f'settle_tail_mhz = {tail / 1e6:.3f}')


PROBE = ((0.5, 1.5), (1.8, 2.5), (2.8, 3.5), (3.8, 4.5), (4.8, 5.5), (6.0, 7.0), (7.4, 8.5), (8.8, 10.0))


def probe_figures(f, vdd):
    """Kv/f of the window's quarters and the two sensitivities from the eight levels of osc_probe."""
    w = (vdd - 0.4) / 4
    out = {f'probe_kvf_seg{i}': (f[i + 1] - f[i]) / w / f[2] for i in range(4)}
    out['probe_svdd'] = (f[6] - f[5]) / 0.01 / f[5]
    out['probe_svctrl'] = (f[7] - f[6]) / 0.01 / f[6]
    return out


def main_probe(folder):
    try:
        t, *ck, vdd = load_named(folder, 'osc_probe_wave.txt', [f'v(ck{k})' for k in range(8)] + ['v(vdd)'])
    except (OSError, ValueError) as exc:
        fail(f'no usable waveforms: {exc}')
    if t[-1] < 10e-9 - 1e-12:
        fail(f'run stopped at {t[-1] * 1e9:.3f} ns, short of 10 ns')
    v0 = float(vdd[0])
    edges = [crossings(t, v, v0 / 2, r) for v in ck for r in (True, False)]
    f = []
    for a, b in PROBE:
        x = freq(edges, a * 1e-9, b * 1e-9)
        if x is None:
            fail(f'no edges in {a}..{b} ns')
        f.append(x)
        print(f'probe_f_{a:.1f}ns_ghz = {x / 1e9:.5f}')
    for k, x in probe_figures(f, v0).items():
        print(f'{k} = {x:.4f}')


CARRY_READ = (0.05, 0.1, 0.2, 0.3, 0.5, 0.75, 1.0, 1.5)   # ns after a step


def main_carry(folder, vstep=False):
    try:
        t, *ck = load_named(folder, 'osc_carry_wave.txt', [f'v(ck{k})' for k in range(8)])
    except (OSError, ValueError) as exc:
        fail(f'no usable waveforms: {exc}')
    hold = osc_gen.CARRY_HOLD * 1e-9
    if t[-1] < hold * len(osc_gen.VSTEP_LEVELS if vstep else osc_gen.CARRY_CODES) - 1e-12:
        fail(f'run stopped at {t[-1] * 1e9:.3f} ns')
    level = max(v.max() for v in ck) / 2
    edges = [crossings(t, v, level, r) for v in ck for r in (True, False)]
    codes = osc_gen.VSTEP_LEVELS if vstep else osc_gen.CARRY_CODES
    print('step     f settled (GHz)  f over 1.1 periods read from ' + ', '.join(f'{x:g}' for x in CARRY_READ)
          + ' ns after the step, % off')
    for n, (a, c) in enumerate(zip(codes, codes[1:])):
        ts = hold * (n + 1)
        fset = freq(edges, ts + 2e-9, ts + 3e-9 - TAIL)
        if fset is None:
            fail(f'no edges after the step {a} -> {c}')
        row = []
        for r in CARRY_READ:
            x = freq(edges, ts + r * 1e-9, ts + r * 1e-9 + 1.1 / fset)
            row.append(f'{100 * (x / fset - 1):+.3f}' if x else '   -  ')
        print(f'{a:2d} -> {c:2d}  {fset / 1e9:.4f}  ' + ' '.join(row))


def main():
    args = sys.argv[1:]
    mode = args.pop(0) if args and args[0] in ('supply', 'settle', 'probe', 'carry', 'vstep') else 'osc'
    folder = args[0] if args else os.environ.get('SIGNOFF_DIR', '.')
    {'osc': main_osc, 'supply': main_supply, 'settle': main_settle, 'probe': main_probe,
     'carry': main_carry, 'vstep': lambda f: main_carry(f, vstep=True)}[mode](folder)


if __name__ == '__main__':
    main()
