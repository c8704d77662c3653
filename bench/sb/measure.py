# ----------------------------------------------------------------------------
# measure: edges, frequency, phase error, spur, power, counts
# ----------------------------------------------------------------------------
import math

import numpy as np

from .bench import BenchError


def rises(t, v, level, after=0.0, before=math.inf):
    """Times where v crosses level going up, by linear interpolation."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return tc[(tc > after) & (tc < before)]


def frequency(t, waves, level, after, before, run, what):
    """The mean frequency of one or more waveforms of one oscillator (the ring's phases) from their rising edges
    in a window: every interval between two rising edges of one waveform counts once."""
    spans, count, periods = 0.0, 0, []
    for v in waves:
        edges = rises(t, v, level, after, before)
        if len(edges) >= 2:
            spans += edges[-1] - edges[0]
            count += len(edges) - 1
            periods += list(np.diff(edges))
    if count < 4:
        raise BenchError(f"run {run}: {what} has {count} whole periods between {after * 1e9:.2f} and "
                         f"{before * 1e9:.2f} ns; the ring does not oscillate")
    if max(periods) > 1.2 * min(periods):
        raise BenchError(f"run {run}: {what}'s periods range from {min(periods) * 1e12:.1f} to "
                         f"{max(periods) * 1e12:.1f} ps between {after * 1e9:.2f} and {before * 1e9:.2f} ns: not settled")
    return count / spans


def falls(t, v, level, after=0.0, before=math.inf):
    """Times where v crosses level going down, by linear interpolation."""
    return rises(t, -v, -level, after, before)


def frequency_short(t, waves, level, after, before, run, what, least=6):
    """The mean frequency of one oscillator's phases in a window of 1.5 periods or more: every interval between
    two rising, or two falling, edges of one waveform counts once (the ring's eight phases give 16 edge trains)."""
    spans, count, periods = 0.0, 0, []
    for v in waves:
        for edges in (rises(t, v, level, after, before), falls(t, v, level, after, before)):
            if len(edges) >= 2:
                spans += edges[-1] - edges[0]
                count += len(edges) - 1
                periods += list(np.diff(edges))
    if count < least:
        raise BenchError(f"run {run}: {what} has {count} whole periods between {after * 1e9:.3f} and "
                         f"{before * 1e9:.3f} ns (fewer than {least})")
    if max(periods) > 1.2 * min(periods):
        raise BenchError(f"run {run}: {what}'s periods range from {min(periods) * 1e12:.1f} to "
                         f"{max(periods) * 1e12:.1f} ps between {after * 1e9:.3f} and {before * 1e9:.3f} ns: not settled")
    return count / spans


def phase_errors(refs, fbs, tref, run):
    """fb - ref at each ref edge: the one fb edge within half a period of it."""
    err = []
    for r in refs:
        near = fbs[np.abs(fbs - r) < tref / 2]
        if len(near) != 1:
            raise BenchError(f"run {run}: {len(near)} fb edges within half a period of the ref edge at {r * 1e9:.3f} ns")
        err.append(near[0] - r)
    return np.array(err)


def settling(err, refs, window, lock_periods, spe_periods, settled_drift):
    """Lock and static phase error from fb - ref by period: locked when the last lock_periods stay within
    +-window and the last two spe_periods means differ by less than settled_drift; settle_ns is the last
    ref edge with |error| >= window (0 if none)."""
    last = err[-lock_periods:]
    spe = float(np.mean(err[-spe_periods:]))
    drift = abs(spe - float(np.mean(err[-2 * spe_periods:-spe_periods])))
    outside = np.nonzero(np.abs(err) >= window)[0]
    settle_ns = (refs[outside[-1]] if len(outside) else 0.0) * 1e9
    locked = int(np.all(np.abs(last) < window) and drift < settled_drift)
    return dict(spe=spe, drift=drift, locked=locked, settle_ns=settle_ns, last=last)


def tone(t, v, f, t1, periods, dt=0.5e-12):
    """The amplitude of v's tone at f over `periods` periods from t1, after a straight line is taken out."""
    grid = t1 + np.arange(int(round(periods / f / dt))) * dt
    vc = np.interp(grid, t, v)
    vc = vc - np.polyval(np.polyfit(grid - t1, vc, 1), grid - t1)
    return 2 * abs(np.sum(vc * np.exp(-2j * np.pi * f * (grid - t1)))) / len(grid)


def spur_dbc(kv, amp, fref):
    """Narrowband FM: a tone of amplitude A at f_ref moves the phase by beta = Kv A / f_ref, and each sideband
    is beta/2 of the carrier: spur = 20 log10(Kv A / (2 f_ref))."""
    return 20 * math.log10(max(kv * amp / (2 * fref), 1e-12))


def mean_power(t, i, vdd, a, b):
    """Supply power: |mean of i| over [a, b] times vdd."""
    sel = (t >= a) & (t <= b)
    if np.count_nonzero(sel) < 2:
        raise BenchError(f"no supply current samples between {a * 1e9:.3f} and {b * 1e9:.3f} ns")
    return abs(np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0])) * vdd


def counts(taps, fbs):
    """Ring cycles (tap edges) in each fb period (fbs[k], fbs[k+1]]."""
    return [int(np.sum((taps > a) & (taps <= b))) for a, b in zip(fbs[:-1], fbs[1:])]
