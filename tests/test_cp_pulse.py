# ----------------------------------------------------------------------------
# test_cp_pulse: measurement code of the pump's pulse-train bench
# ----------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cp_pulse", ROOT / "bench" / "cp_pulse.py")
cp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cp)


# ---- the sequence and the deck ----
def test_widths_seeded_in_range_with_a_run_of_the_largest():
    w = cp.widths()
    assert w == cp.widths()                               # the same sequence every run (and at both isel)
    assert len(w) == cp.PERIODS
    assert all(cp.W_MIN - 1e-15 <= x <= cp.W_MAX + 1e-15 for x in w)
    assert w[cp.RUN_OF_LARGEST - 1] == w[cp.RUN_OF_LARGEST] == cp.W_MAX
    assert all(abs(x * 1e12 - round(x * 1e12)) < 1e-6 for x in w)   # whole ps
    assert cp.widths(seed=cp.SEED + 1) != w


def test_up_and_dn_spans_follow_the_pfd():
    w = [100e-12, 1200e-12]
    ups, dns = cp.up_spans(w), cp.dn_spans(w)
    for (ua, ub), (da, db), t, x in zip(ups, dns, cp.starts(2), w):
        assert ua == pytest.approx(t)                      # up rises at the period's start
        assert ub - ua == pytest.approx(x + cp.T_RST)      # high for w + t_rst
        assert db == pytest.approx(ub)                     # dn high for up's last t_rst
        assert db - da == pytest.approx(cp.T_RST)


def test_deck_names_its_seed_and_both_isel_drive_alike():
    w = cp.widths()
    a, b = cp.deck("00", "/h/h.sp", "/h/n.sp", w), cp.deck("11", "/h/h.sp", "/h/n.sp", w)
    assert f"random.Random({cp.SEED})" in a.splitlines()[0]
    pick = lambda text: [l for l in text.splitlines() if l.split()[:1] in (["vup"], ["vdn"], ["vupb"], ["vdnb"])]
    assert pick(a) == pick(b) and len(pick(a)) == 4
    assert "vs0 isel0 0 {0}" in a and "vs0 isel0 0 {vdd}" in b
    assert ".options method=gear" in a
    assert f"tran 1p {cp.STOP * 1e9:.3f}n 0 {cp.STEP:g}" in a


# ---- reading a run: synthetic currents ----
def synthetic_run(w, iup=100e-6, idn=100e-6, extra=None, n_per=400):
    """time, i(vm), dummy - vctrl: up current over each up span, less dn over each dn span, on a fine grid."""
    t = np.linspace(0, cp.STOP, int(cp.STOP / cp.PERIOD) * n_per + 1)
    i = np.zeros_like(t)
    for (a, b), (c, d) in zip(cp.up_spans(w), cp.dn_spans(w)):
        i += iup * ((t >= a) & (t < b))
        i -= idn * ((t >= c) & (t < d))
    if extra is not None:
        i += extra(t)
    return t, i, 1e-3 * np.sin(t / 1e-9)


def test_period_charges_known_answer():
    w = cp.widths()
    t, i, dv = synthetic_run(w, iup=100e-6, idn=90e-6)
    per = cp.periods(t, i, dv)
    for (q, d), x in zip(per, w):
        # 100 uA over w + 50 ps, less 90 uA over 50 ps; the grid's 10 ps resolution
        assert q == pytest.approx((100e-6 * (x + cp.T_RST) - 90e-6 * cp.T_RST) * 1e15, abs=2.1)
        assert d == pytest.approx(1.0, abs=0.01)


def test_fit_recovers_a_planted_memory():
    w = cp.widths()
    wp = np.array(w) * 1e12
    q = 0.3 + 0.1 * wp + 0.002 * np.concatenate(([0.0], wp[:-1]))
    f = cp.fit(w, list(q))
    assert f["q0_fc"] == pytest.approx(0.3, abs=1e-9)
    assert f["g"] == pytest.approx(0.1, abs=1e-12)
    assert f["h"] == pytest.approx(0.002, abs=1e-12)
    assert f["res_rms_fc"] < 1e-9


def test_fit_reads_only_after_the_warm_up():
    w = cp.widths()
    wp = np.array(w) * 1e12
    q = list(0.1 * wp)
    q[0] += 50.0                                           # a start-up transient in the warm-up is not fitted
    f = cp.fit(w, q)
    assert f["h"] == pytest.approx(0.0, abs=1e-12) and f["res_max_fc"] < 1e-9


def test_isel_figures_memory_against_the_largest_charge():
    w = cp.widths()
    wp = np.array(w) * 1e12
    q = 0.1 * wp + 0.001 * np.concatenate(([0.0], wp[:-1]))
    per = [(x, 3.0) for x in q]
    tail = {"tail_start_mv": 0.0, "tail_max_mv": 0.0, "tail_end_mv": 0.0, "tail_settle_ns": 0.0}
    f = cp.isel_figures(w, per, tail)
    q_big = 0.1 * 1200 + 0.001 * 1200
    assert f["q_max_fc"] == pytest.approx(q_big)
    assert f["h_pct"] == pytest.approx(0.001 * 1160 / q_big * 100)
    assert f["g_ua"] == pytest.approx(100.0) and f["h_ua"] == pytest.approx(1.0)
    assert f["dummy_max_mv"] == 3.0


def test_no_current_fails():
    w = cp.widths()
    per = [(0.0, 0.0) for _ in w]
    with pytest.raises(cp.BenchError):
        cp.isel_figures(w, per, {})


def test_read_data_rejects_a_short_run(tmp_path):
    t = np.linspace(0, cp.STOP * 0.5, 500)
    np.savetxt(tmp_path / "d.dat", np.column_stack([t, t * 0, t * 0]), header="time i dv", comments="")
    with pytest.raises(cp.BenchError):
        cp.read_data(tmp_path / "d.dat")


def test_read_data_accepts_a_whole_run(tmp_path):
    t = np.linspace(0, cp.STOP, 500)
    np.savetxt(tmp_path / "d.dat", np.column_stack([t, t * 0, t * 0]), header="time i dv", comments="")
    tt, i, dv = cp.read_data(tmp_path / "d.dat")
    assert len(tt) == 500


def test_table_rows_columns():
    w = cp.widths()
    per = [(float(k), 0.0) for k in range(len(w))]
    rows = cp.table_rows("tt", "11", w, per)
    assert rows[0] == ("tt", "11", cp.WARM, round(w[cp.WARM] * 1e12), round(w[cp.WARM - 1] * 1e12), float(cp.WARM))
    assert len(rows) == len(w) - cp.WARM


def test_tail_settling():
    t = np.linspace(0, cp.STOP, 20001)
    a = cp.T0 + cp.PERIODS * cp.PERIOD - cp.WINDOW_LEAD
    dv = np.where(t < a + 10e-9, 5e-3, 1e-3)               # 5 mV until 10 ns into the tail, then 1 mV
    f = cp.tail_figures(t, dv)
    assert f["tail_start_mv"] == pytest.approx(5.0) and f["tail_max_mv"] == pytest.approx(5.0)
    assert f["tail_settle_ns"] == pytest.approx(10.0, abs=0.02) and f["tail_end_mv"] == pytest.approx(1.0)


# ---- the servo's loop gain ----
NETLIST = """* cells
.subckt cp up upb dn dnb en isel0 isel1 i_cp i_amp vctrl vdd vss
Nsan dsa vbn vss vss nmos_lvt nfin=32 l=84n
Nebnn gnb isel0 vbn vss nmos_lvt nfin=1 l=21n
Nebnp gnb isel0b vbn vdd pmos_lvt nfin=1 l=21n
Necnn gnc isel1 vbn vss nmos_lvt nfin=1 l=21n
Necnp gnc isel1b vbn vdd pmos_lvt nfin=1 l=21n
Nsq2 vbn sd sq2s vss nmos_lvt nfin=32 l=84n
.ends cp
"""


def test_loop_netlist_breaks_only_the_dn_gates():
    out = cp.loop_netlist(NETLIST)
    loop = out.split(".subckt cp_loop")[1]
    assert loop.split("\n")[0].split()[-1] == "inj"
    assert "Nsan dsa vbnx vss vss" in loop and "Nebnn gnb isel0 vbnx vss" in loop
    assert "Nsq2 vbn sd sq2s vss" in loop                  # the amplifier still drives vbn
    assert "Lbrk vbn vbnx 1e9" in loop and "Cinj vbnx inj 1" in loop
    assert out.startswith(NETLIST.rstrip("\n"))            # the cp itself untouched


def test_loop_netlist_fails_when_cp_changed():
    with pytest.raises(cp.BenchError):
        cp.loop_netlist(NETLIST.replace("Necnp gnc isel1b vbn", "Necnp gnc isel1b vbq"))
    with pytest.raises(cp.BenchError):
        cp.loop_netlist("* no cp\n")


def test_loop_figures():
    f = cp.loop_figures("x\nlg_low_db = 70\nfc_hz = 6.5e6\nphase_deg = -107\n")
    assert f["servo_fc_mhz"] == pytest.approx(6.5) and f["servo_pm_deg"] == pytest.approx(73)
    with pytest.raises(cp.BenchError):
        cp.loop_figures("lg_low_db = 70\nfc_hz = 6.5e6\n")
    with pytest.raises(cp.BenchError):
        cp.loop_figures("lg_low_db = -3\nfc_hz = 6.5e6\nphase_deg = -107\n")
