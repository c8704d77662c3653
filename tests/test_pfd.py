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


# ---- the split of bench pfd: pfd (periods 0 and 1, 7 ns) and pfd_dr1 (the DR1 sweep) ----
import re  # noqa: E402
import tomllib  # noqa: E402

ROOT = os.path.join(HERE, "..")


def _read(path):
    with open(os.path.join(ROOT, path)) as f:
        return f.read()


def _pwl(text, name):
    """the points of a PWL source, continuation lines joined, as (time, value) strings"""
    m = re.search(r"^%s \S+ 0 pwl\((.*?)\)\s*$" % name, text, re.S | re.M)
    pts = m.group(1).replace("\n+", " ").split()
    return list(zip(pts[0::2], pts[1::2]))


def _stop(text):
    return re.search(r"^tran \S+ (\S+)n ", text, re.M).group(1)


def test_pfd_is_the_first_part_of_pfd_dr1():
    short, dr1 = _read("bench/pfd.sp"), _read("bench/pfd_dr1.sp")
    for src in ("vrst", "vrefs", "vfbs"):
        a, b = _pwl(short, src), _pwl(dr1, src)
        assert a == b[:len(a)], src
        # the short deck's sources are the long deck's, or reach past its stop (7 ns)
        last = a[-1][0]
        assert a == b or float(last[:-1]) * {"p": 1e-3, "n": 1.0}[last[-1]] > 7, src
    # the same circuit and options after the sources
    body = lambda t: t[t.index("* ref and fb reach the pfd"):t.index(".control")]  # noqa: E731
    assert body(short) == body(dr1)
    assert (_stop(short), _stop(dr1)) == ("7", "69.5")
    # bench pfd's timing figures at 4 ps; the sweep's levels at 8 ps below 0.72 V of supply, 4 ps above
    assert re.search(r"^tran 1p 7n 0 4p$", short, re.M)
    assert re.search(r"^let tmx = 8e-12\nif @vdd\[dc\] > 0.72\n  let tmx = 4e-12\nend\n", dr1, re.M)
    assert re.search(r"^tran 1p 69.5n 0 \$tm$", dr1, re.M)


def test_pfd_figures_in_their_benches():
    rows = []
    for name in ("signoff/saved_band.pfd.toml",):
        with open(os.path.join(ROOT, name), "rb") as f:
            rows += tomllib.load(f)["spec"]
    figs = {r["name"]: r["figure"] for r in rows}
    for name, fig in figs.items():
        if name.startswith("pfd_dr1_readings"):
            assert fig == "pfd_dr1.wrong_readings"
        else:
            assert fig.startswith("pfd.")
    short, dr1 = _read("bench/pfd.sp"), _read("bench/pfd_dr1.sp")
    for fig in set(figs.values()):
        bench, name = fig.split(".")
        assert f'echo "{name} = ' in (short if bench == "pfd" else dr1)
    # every crossing with a pfd row has its run_complete row
    ats = {tuple(sorted(r.get("at", {}).items())) for r in rows}
    done = {tuple(sorted(r.get("at", {}).items())) for r in rows if r["figure"] == "pfd.run_complete"}
    assert ats == done
