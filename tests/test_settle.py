# ----------------------------------------------------------------------------
# test_settle: the sequencer's settling wait, as the model and bench vreg read it
# ----------------------------------------------------------------------------
# sb_seq's T_SETTLE sets how long after pd's fall the band search starts (R4-10). The model counts the calibration
# time from the end of that wait (kSettlePeriods), and bench vreg reads vreg when the search's first window opens;
# all three must name the same number of reference periods (4 ns each).
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
T_REF_NS = 4.0
T_PD_NS = 500.0      # bench vreg: pd falls


def rtl_settle():
    m = re.search(r"parameter\s+int\s+T_SETTLE\s*=\s*([0-9]+)", (ROOT / "rtl/sb_seq.sv").read_text())
    assert m, "rtl/sb_seq.sv: no T_SETTLE"
    return int(m.group(1))


def test_model_counts_the_sequencers_wait():
    m = re.search(r"constexpr\s+int\s+kSettlePeriods\s*=\s*([0-9]+)", (ROOT / "model/loop.hpp").read_text())
    assert m, "model/loop.hpp: no kSettlePeriods"
    assert int(m.group(1)) == rtl_settle()


def test_bench_vreg_reads_at_the_first_window():
    deck = (ROOT / "bench/vreg.sp").read_text()
    t_open = T_PD_NS + rtl_settle() * T_REF_NS
    t_close = t_open + (6 * (16 + 2) + 3) * T_REF_NS
    assert re.search(rf"meas tran va_w find v\(vra\) at={t_open:g}n", deck)
    assert re.search(rf"meas tran cal_a max da from={t_open:g}n to={t_close:g}n", deck)
    assert re.search(rf"vpd pd 0 pwl\(0 0 200n 0 200.1n {{vdd}} {T_PD_NS:g}n {{vdd}} {T_PD_NS:g}.1n 0\)", deck)
