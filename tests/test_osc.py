# ----------------------------------------------------------------------------
# test_osc: measurement code of benches osc, osc_supply, osc_settle
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'bench'))
import osc_gen  # noqa: E402
import osc_post  # noqa: E402

VDD = 0.70


def phases(t, f_of_t, vdd=VDD):
    """Eight phases, K x 45 degrees apart, of a ring whose frequency follows f_of_t (sampled on t)."""
    f = f_of_t(t)
    ph = np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))))
    return [vdd / 2 * (1 + np.sin(2 * np.pi * ph - k * np.pi / 4)) for k in range(8)]


def edge_sets(t, ck, vdd=VDD):
    return [osc_post.crossings(t, v, vdd / 2, r) for v in ck for r in (True, False)]


# edges to frequency
def test_freq_of_known_ring():
    t = np.arange(0, 2e-9, 2e-12)
    ck = phases(t, lambda t: np.full_like(t, 4.8e9))
    f = osc_post.freq(edge_sets(t, ck), 0.1e-9, 1.9e-9)
    assert f == pytest.approx(4.8e9, rel=1e-4)


def test_freq_window_empty_is_none():
    t = np.arange(0, 2e-9, 2e-12)
    ck = phases(t, lambda t: np.full_like(t, 4.8e9))
    assert osc_post.freq(edge_sets(t, ck), 0.5e-9, 0.55e-9) is None


def test_crossings_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(osc_post.crossings(t, v, 0.5, True)) == pytest.approx([0.5, 2.5])
    assert list(osc_post.crossings(t, v, 0.5, False)) == pytest.approx([1.5, 3.5])


# headroom
def table_from(fv):
    """{(code, i): f} for codes 1..62 from fv(code, v) at the five points of the window."""
    return {(c, i): fv(c, v) for c in range(0, 64) for i, v in enumerate(osc_gen_points())}


def osc_gen_points(vdd=VDD):
    return osc_post.vpoints(vdd)


def linear_bank(f0=6.0e9, step=0.02, kvf=0.36):
    return lambda c, v: f0 / (1 + step * c) * (1 + kvf * (v - VDD / 2))


def test_headroom_known_value():
    tab = table_from(linear_bank())
    spare, k = osc_post.headroom(tab, VDD)
    # by hand for every pair in range: least of (m - 15.6 MHz) - f_k(0.2) and f_k+1(0.5) - (m + 15.6 MHz)
    best = None
    for c in range(1, 62):
        m = (tab[(c, 2)] + tab[(c + 1, 2)]) / 2
        if 3.95e9 <= m <= 5.05e9:
            s = min(m - 15.6e6 - tab[(c, 0)], tab[(c + 1, 4)] - m - 15.6e6)
            best = s if best is None else min(best, s)
    assert spare == pytest.approx(best)
    assert 0 < spare < 200e6


def test_headroom_picks_the_worst_pair_either_order():
    for bad in (12, 24):
        tab = table_from(linear_bank())
        tab[(bad, 0)] += 60e6           # band bad reaches 60 MHz less far down
        spare, k = osc_post.headroom(tab, VDD)
        assert k == bad
        good = osc_post.headroom(table_from(linear_bank()), VDD)[0]
        assert spare < good


def test_headroom_sign_of_a_short_window():
    tab = table_from(linear_bank(kvf=0.05))  # a window far narrower than the steps: no headroom
    assert osc_post.headroom(tab, VDD)[0] < 0


# Kv/f over the span and the window
def test_kvf_span_of_linear_bands():
    k = 0.36
    tab = table_from(linear_bank(kvf=k))
    smin, smax, wmin, wmax = osc_post.kvf_span(tab, VDD)
    # f = f_c (1 + k (v - vcal)): Kv/f = k / (1 + k (v - vcal)), highest at the window's bottom
    assert wmax == pytest.approx(k / (1 + k * (0.2 - VDD / 2)), rel=1e-3)
    assert wmin == pytest.approx(k / (1 + k * (VDD - 0.2 - VDD / 2)), rel=1e-3)
    assert wmin <= smin <= smax <= wmax
    assert smin == pytest.approx(k, rel=0.03) and smax == pytest.approx(k, rel=0.03)


def test_kvf_span_catches_a_flat_band_in_the_span():
    tab = table_from(linear_bank())
    bands = osc_post.span_bands(tab, VDD)
    c = sorted(bands)[len(bands) // 2]
    for i in range(5):
        tab[(c, i)] = tab[(c, 2)] * (1 + 0.18 * (osc_gen_points()[i] - VDD / 2))
    smin = osc_post.kvf_span(tab, VDD)[0]
    assert smin == pytest.approx(0.18, rel=0.05)


def test_kvf_span_missing_band_gives_none():
    tab = table_from(linear_bank())
    c = sorted(osc_post.span_bands(tab, VDD))[0]
    del tab[(c, 0)]
    assert osc_post.kvf_span(tab, VDD) is None


# supply and settling
def test_sensitivity_known_numbers():
    s_vdd, s_vc, r = osc_post.sensitivity(5.000e9, 5.010e9, 5.028e9)
    assert s_vdd == pytest.approx(0.002)
    assert s_vc == pytest.approx(0.0036)
    assert r == pytest.approx(0.002 / 0.0036)
    assert osc_post.sensitivity(5.000e9, 4.990e9, 5.008e9)[2] == pytest.approx(0.002 / 0.0036)


def test_sensitivity_wrong_sign_fails():
    with pytest.raises(ValueError):
        osc_post.sensitivity(5.0e9, 5.01e9, 5.005e9)


def test_settle_windows_see_a_drift():
    t = np.arange(0, 30e-9, 2e-12)
    # 5 GHz settling to 5.000 GHz from 5.010 GHz with a 2 ns time constant after a step at 2 ns
    ck = phases(t, lambda t: 5.0e9 + 10e6 * np.exp(-np.clip(t - 2e-9, 0, None) / 2e-9))
    ws = osc_post.windows(edge_sets(t, ck), [2e-9])[2e-9]
    assert len(ws) == 4
    assert ws[0] > ws[1] > ws[2] > ws[3] > 5.0e9
    err = max(abs(x - ws[-1]) for x in ws)
    # mean excess over 4..8 ns minus over 16..20 ns, by hand
    expect = 10e6 * 2e-9 / 4e-9 * ((np.exp(-2) - np.exp(-4)) - (np.exp(-8) - np.exp(-10)))
    assert err == pytest.approx(expect, rel=0.03)


def test_probe_figures_known_numbers():
    f = [4.70e9, 4.80e9, 4.90e9, 5.00e9, 5.05e9, 4.90e9, 4.95e9, 4.97e9]
    r = osc_post.probe_figures(f, 0.70)
    assert r['probe_kvf_seg0'] == pytest.approx(0.1e9 / 0.075 / 4.9e9)
    assert r['probe_kvf_seg3'] == pytest.approx(0.05e9 / 0.075 / 4.9e9)
    assert r['probe_svdd'] == pytest.approx(0.05e9 / 0.01 / 4.90e9)
    assert r['probe_svctrl'] == pytest.approx(0.02e9 / 0.01 / 4.95e9)


# whole runs: a synthetic osc_wave.txt over the bench's own schedule
def write_osc_wave(folder, fv, stop_short=False, drop=None):
    levels = osc_gen.schedule(osc_gen.speed(VDD))
    pts = osc_post.vpoints(VDD)
    t_edges, codes, vs = [0.0], [], []
    for c, i, d in levels:
        codes.append(c)
        vs.append(pts[i])
        t_edges.append(t_edges[-1] + d * 1e-9)
    t_edges = np.array(t_edges)
    stop = t_edges[-1] * (0.9 if stop_short else 1.0)
    t = np.append(np.arange(0, stop, 2e-12), stop)
    k = np.clip(np.searchsorted(t_edges, t, side='right') - 1, 0, len(codes) - 1)
    code = np.array(codes)[k]
    vc = np.array(vs)[k]
    f = np.array([fv(c, v) for c, v in zip(codes, vs)])[k]
    ck = phases(t, lambda tt: f)
    cols = {'time': t}
    for n in range(8):
        cols[f'v(ck{n})'] = ck[n]
    cols['v(vctrl)'] = vc
    for b in range(6):
        cols[f'v(b{b})'] = VDD * ((code >> b) & 1)
    cols['i(Vdd)'] = np.full_like(t, -1e-3)
    if drop:
        del cols[drop]
    names = list(cols)
    np.savetxt(os.path.join(folder, 'osc_wave.txt'), np.column_stack([cols[n] for n in names]),
               header=' '.join(names), comments='', fmt='%.6e')


def run_main(capsys, *args):
    sys.argv = ['osc_post.py', *args]
    osc_post.main()
    out = capsys.readouterr().out
    return {ln.split('=')[0].strip(): float(ln.split('=')[1]) for ln in out.splitlines() if '=' in ln}


@pytest.fixture(scope='module')
def good_run(tmp_path_factory):
    d = tmp_path_factory.mktemp('osc')
    write_osc_wave(str(d), linear_bank(f0=8.0e9, step=0.02))
    return str(d)


def test_osc_run_figures(good_run, capsys):
    r = run_main(capsys, good_run)
    fb = linear_bank(f0=8.0e9, step=0.02)
    assert r['f_lo_ghz'] == pytest.approx(fb(63, VDD / 2) / 1e9, rel=2e-4)
    assert r['f_hi_ghz'] == pytest.approx(fb(1, VDD / 2) / 1e9, rel=2e-4)
    assert r['mono_min_mhz'] > 0
    assert r['kvf_vcal_mid'] == pytest.approx(0.36, rel=0.01)
    assert r['kvf_span_min'] == pytest.approx(0.36, rel=0.04)
    assert r['kvf_fit_err_pct'] < 0.05
    assert r['idd_5g_ua'] == pytest.approx(1000, rel=1e-3)


def test_osc_run_stopped_short_fails(tmp_path, capsys):
    write_osc_wave(str(tmp_path), linear_bank(f0=8.0e9), stop_short=True)
    with pytest.raises(SystemExit) as e:
        run_main(capsys, str(tmp_path))
    assert e.value.code != 0


def test_osc_missing_column_fails(tmp_path, capsys):
    write_osc_wave(str(tmp_path), linear_bank(f0=8.0e9), drop='v(b3)')
    with pytest.raises(SystemExit) as e:
        run_main(capsys, str(tmp_path))
    assert e.value.code != 0


@pytest.mark.parametrize('mode', ['', 'supply', 'settle', 'probe', 'carry'])
def test_missing_file_fails(tmp_path, capsys, mode):
    with pytest.raises(SystemExit) as e:
        run_main(capsys, *([mode] if mode else []), str(tmp_path))
    assert e.value.code != 0


@pytest.mark.parametrize('mode,name', [('', 'osc_wave.txt'), ('supply', 'osc_supply_wave.txt'),
                                       ('settle', 'osc_settle_wave.txt')])
def test_garbled_file_fails(tmp_path, capsys, mode, name):
    (tmp_path / name).write_text('time v(ck0) v(ck1)\n1e-12 0.1\n2e-12 0.2 0.3 0.4\n')
    with pytest.raises(SystemExit) as e:
        run_main(capsys, *([mode] if mode else []), str(tmp_path))
    assert e.value.code != 0


# schedule and sources of bench osc (bench/osc_gen.py)
def test_schedule_has_every_level_once():
    levels = osc_gen.schedule()
    keys = [(c, i) for c, i, _ in levels]
    need = {(0, 2), (63, 2)} | {(c, i) for c in range(1, 63) for i in (0, 2, 4)} \
        | {(c, i) for c in range(1, 58, 8) for i in (1, 3)}
    assert len(keys) == len(set(keys)) == 204
    assert set(keys) == need


def test_schedule_settles_each_level():
    levels = osc_gen.schedule()
    c, i, d = levels[0]
    assert d == pytest.approx(osc_gen.START + osc_gen.CODE_SETTLE + 1.1 * osc_gen.period(c))
    for (pc, pi, _), (c, i, d) in zip(levels, levels[1:]):
        top = max(b for b in range(6) if (pc ^ c) >> b & 1) if c != pc else None
        want = max(osc_gen.CARRY_SETTLE[top] if top is not None else 0.0, osc_gen.V_SETTLE if i != pi else 0.0)
        assert d == pytest.approx(want + 1.1 * osc_gen.period(c))


def test_settle_by_the_highest_bit_switched():
    s = osc_gen.settle
    assert s((30, 2), (31, 2)) == osc_gen.CODE_SETTLE                      # bit 0 alone
    assert s((31, 2), (32, 2)) == osc_gen.CARRY_SETTLE[5] == 0.5           # 31 -> 32: bits 0..5
    assert s((48, 4), (47, 4)) == osc_gen.CARRY_SETTLE[4]                   # down across bit 4
    assert s((9, 3), (17, 3)) == osc_gen.CARRY_SETTLE[4]                    # check codes: bits 3, 4
    assert s((62, 2), (63, 2)) == osc_gen.CODE_SETTLE
    assert s((1, 4), (1, 3)) == osc_gen.V_SETTLE                            # vctrl alone
    assert s((63, 2), (62, 4)) == osc_gen.V_SETTLE                          # both: the longer
    assert list(osc_gen.CARRY_SETTLE) == sorted(osc_gen.CARRY_SETTLE)


def test_order_steps_vctrl_four_times():
    seq = osc_gen.order()
    assert sum(1 for a, b in zip(seq, seq[1:]) if a[1] != b[1]) == 4
    assert seq[0] == (0, 2) and seq[63] == (63, 2)


def pwl_at(points, t):
    """Value text of a PWL point list at time t (ns), between its edges."""
    return [v for tp, v in points if tp <= t][-1]


def test_sources_give_each_level_its_code_and_vctrl():
    levels = osc_gen.schedule()
    bits, vc, stop = osc_gen.sources(levels)
    assert stop == pytest.approx(sum(d for _, _, d in levels))
    t = 0.0
    for c, i, d in levels:
        mid = t + d / 2
        code = sum(1 << b for b in range(6) if pwl_at(bits[b], mid) == '{vdd}')
        assert (code, pwl_at(vc, mid)) == (c, osc_gen.vexpr(i))
        t += d


def test_sources_start_at_the_first_code():
    levels = [(5, 0, 1.0), (4, 0, 1.0), (4, 2, 1.0)]
    bits, vc, stop = osc_gen.sources(levels)
    assert [b[0][1] for b in bits] == ['{vdd}', '0', '{vdd}', '0', '0', '0']
    assert stop == pytest.approx(3.0)
    assert pwl_at(vc, 2.5) == osc_gen.vexpr(2) and pwl_at(vc, 1.5) == osc_gen.vexpr(0)


@pytest.mark.parametrize('args,deck', [([], 'osc.sp'), (['supply'], 'osc_supply.sp')])
def test_committed_decks_are_the_generators(capsys, args, deck):
    sys.argv = ['osc_gen.py', *args]
    (osc_gen.supply_main if args else osc_gen.main)()
    out = capsys.readouterr().out
    with open(os.path.join(os.path.dirname(__file__), '..', 'bench', deck)) as fh:
        assert fh.read() == out


def test_speed_by_supply_and_its_deck_expression():
    assert [osc_gen.speed(v) for v in (0.735, 0.70, 0.665)] == [0.55, 0.72, 1.0]
    assert osc_gen.speed_param() == '.param osc_sp={vdd > 0.72 ? 0.55 : (vdd > 0.68 ? 0.72 : 1.0)}'


def test_schedule_windows_scale_and_settling_does_not():
    a, b = osc_gen.schedule(1.0), osc_gen.schedule(0.5)
    for (c, i, da), (_, _, db) in zip(a, b):
        assert da - db == pytest.approx(0.5 * 1.1 * osc_gen.period(c))


def test_scaled_times_are_the_schedule_at_each_speed():
    b0, v0, s0 = osc_gen.sources(osc_gen.schedule(0.0))
    b1, v1, s1 = osc_gen.sources(osc_gen.schedule(1.0))
    bs, _, _ = osc_gen.sources(osc_gen.schedule(0.7))
    for k in range(6):
        pts = osc_gen.scaled(b0[k], b1[k])
        assert [a + 0.7 * b for (a, b), _ in pts] == pytest.approx([t for t, _ in bs[k]])
        assert [v for _, v in pts] == [v for _, v in bs[k]]


def test_carry_deck_steps_through_its_codes(capsys):
    sys.argv = ['osc_gen.py', 'carry']
    osc_gen.carry_main('{vdd/2}')
    out = capsys.readouterr().out
    assert 'Vc vctrl 0 {vdd/2}' in out and 'osc_sp' not in out
    assert f'tran 1p {osc_gen.CARRY_HOLD * len(osc_gen.CARRY_CODES):.1f}n' in out
    # b5 (32) is on over the 2nd hold (code 32) and off over the 3rd (code 47)
    line = [ln for ln in out.split('\nBb5')[1].split('\nBb')[0].split('\nVc')[0].splitlines()]
    assert '3.000e-9, 0, 3.010e-9, {vdd}' in ' '.join(line)


# bench osc_supply: a synthetic run of its schedule, vdd reaching the ring through vreg
def write_supply_wave(folder, s_vdd=0.0005, s_vctrl=0.0033, vreg_move=0.3e-3, f0=5.0e9):
    """The schedule of osc_supply with f = f0 (1 + s_vdd at vdd + 10 mV, + s_vctrl at vctrl + 10 mV), vreg 0.6 V
    moving vreg_move at vdd + 10 mV, the ring stopped in power-down; 4 ps samples."""
    lv, _, _, _, pd, stop = osc_gen.supply_schedule()
    t = np.arange(0, stop * 1e-9, 4e-12)
    t = np.append(t, stop * 1e-9)
    f = np.full_like(t, f0)
    vreg = np.full_like(t, 0.6)
    for c, j, kind, t0, t1 in lv:
        m = (t >= (t0 - 0.2) * 1e-9) & (t <= (t1 + 0.05) * 1e-9)
        f[m] = f0 * (1 + (s_vdd if kind != 'base' else 0) + (s_vctrl if kind == 'vctrl' else 0))
        vreg[m] = 0.6 + (vreg_move if kind != 'base' else 0)
    ck = phases(t, lambda tt: f)
    off = t >= pd * 1e-9
    cols = {'time': t}
    for n in range(8):
        ck[n][off] = 0.0
        cols[f'v(ck{n})'] = ck[n]
    cols['v(vdd)'] = np.full_like(t, VDD)
    cols['v(pd)'] = np.where(off, VDD, 0.0)
    cols['v(vreg)'] = np.where(off, 0.0, vreg)
    cols['i(Vdd)'] = np.where(off, -2e-6, -1e-3)
    names = list(cols)
    np.savetxt(os.path.join(folder, 'osc_supply_wave.txt'), np.column_stack([cols[n] for n in names]),
               header=' '.join(names), comments='', fmt='%.9e')


def test_supply_run_figures(tmp_path, capsys):
    write_supply_wave(str(tmp_path))
    r = run_main(capsys, 'supply', str(tmp_path))
    assert r['supply_ratio_max'] == pytest.approx(0.0005 / 0.0033, rel=0.02)
    assert r['supply_vreg_move_mv'] == pytest.approx(0.3, rel=1e-3)
    assert r['supply_vreg_drift_uv'] < 0.01
    assert r['pd_idd_ua'] == pytest.approx(2.0, rel=1e-3)
    assert r['pd_edges'] == 0


def test_supply_schedule_settles_vreg_before_base_and_vdd():
    lv, _, _, _, _, _ = osc_gen.supply_schedule()
    starts = [t0 for _, _, _, t0, _ in lv]
    ends = [0.0] + [t1 for _, _, _, _, t1 in lv]
    for (c, j, kind, t0, _), before in zip(lv, ends):
        if kind != 'vctrl':
            assert t0 - before >= osc_gen.SUP_SET_REG - 1e-9
    assert len(starts) == 3 * 3 * len(osc_gen.SUP_CODES)
