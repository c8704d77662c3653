# ----------------------------------------------------------------------------
# test_pfd: the crossings runner's reading of ngspice logs
# ----------------------------------------------------------------------------
import importlib.util
import os

HERE = os.path.dirname(os.path.abspath(__file__))
spec = importlib.util.spec_from_file_location("crossings", os.path.join(HERE, "..", "tools", "crossings.py"))
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

# a log as the pfd deck leaves it: measures, echoes, and ngspice's own lines
GOOD = """t_ref               =  6.026075e-09
reset_up_ps = 42.34
path_match_ps = 0.066
wrong_readings = 0
Note: Simulation executed from .control section
"""
# a log of a run that stopped at its first time point (the cold-corner failure)
ABORTED = """doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "xdut.x1.rstb"
tran simulation(s) aborted
wrong_readings = 100
"""


def test_figures_read():
    figs, why = crossings.parse(GOOD)
    assert figs["reset_up_ps"] == 42.34
    assert figs["t_ref"] == 6.026075e-09
    assert figs["wrong_readings"] == 0
    assert why == []


def test_abort_fails_whatever_it_printed():
    figs, why = crossings.parse(ABORTED)
    assert figs["wrong_readings"] == 100
    assert any("too small" in w.lower() for w in why)


def test_exit_codes_fail():
    _, why = crossings.parse(GOOD, rc=1)
    assert why == ["ngspice exit 1"]
    _, why = crossings.parse(GOOD, post_rc=2)
    assert why == ["post exit 2"]


def test_crossings_are_the_review_four():
    x = crossings.CROSSINGS
    assert (x["sc"][1:], x["fh"][1:]) == (("SS", 0.665, -40, 1.2, 1.2), ("FF", 0.665, 125, 0.8, 0.8))
    assert (x["slr"][1:], x["fhr"][1:]) == (("SS", 0.665, 125, 0.8, 0.8), ("FF", 0.735, -40, 1.2, 1.2))


def test_rows_at_corner_parameters_are_not_rerun():
    rows = [{"figure": "osc.f_lo_ghz", "at": {"wirex": 2}},
            {"figure": "pfd.t_ld_ps", "at": {"temp": -40, "rscale": 1.2, "cscale": 1.2}},
            {"figure": "cnt.cnt_err", "at": {"fck": 11.5e9}}]
    assert crossings.runs_of("osc", rows) == [{}]
    assert crossings.runs_of("pfd", rows) == [{}]
    assert crossings.runs_of("cnt", rows) == [{}, {"fck": 11.5e9}]
