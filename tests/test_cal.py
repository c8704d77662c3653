# ----------------------------------------------------------------------------
# test_cal: measurement code of bench cal
# ----------------------------------------------------------------------------
import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sb import cal
from sb.bench import Bench, BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 0.7
HALF = VDD / 2
FREF = 250e6


# ---- the logic's record ----
def vcd(changes, names, scale="1 fs"):
    """A VCD as ngspice's eprvcd writes it: changes [(t_fs, name, bit)], ids from '!' on (so '#' is one)."""
    ids = {n: chr(33 + k) for k, n in enumerate(names)}
    head = ["$date today $end", "$version test $end", f"$timescale {scale} $end"]
    head += [f"$var wire 1 {ids[n]} {n} $end" for n in names]
    head += ["$enddefinitions $end", "$dumpvars"] + [f"0{ids[n]}" for n in names] + ["$end"]
    body, last = [], None
    for t, n, bit in sorted(changes, key=lambda c: c[0]):
        if t != last:
            body.append(f"#{t}")
            last = t
        body.append(f"{bit}{ids[n]}")
    return "\n".join(head + body) + "\n"


def test_read_vcd_hash_id_and_time_scale():
    names = ["a", "b", "c"]   # ids !, ", #
    text = vcd([(1000, "c", 1), (2500, "a", 1), (2500, "c", 0)], names, "1 ps")
    w = cal.read_vcd(text)
    assert w["c"] == [(0.0, 0), (1e-9, 1), (2.5e-9, 0)]
    assert w["a"] == [(0.0, 0), (2.5e-9, 1)]
    assert w["b"] == [(0.0, 0)]


@pytest.mark.parametrize("bad", ["x!", "1%", "2!"])
def test_read_vcd_garbled_line_fails(bad):
    text = vcd([(10, "a", 1)], ["a", "b"]) + bad + "\n"
    with pytest.raises(BenchError, match="garbled"):
        cal.read_vcd(text)


def test_read_vcd_missing_parts_fail():
    good = vcd([(10, "a", 1)], ["a"])
    with pytest.raises(BenchError, match="timescale"):
        cal.read_vcd(good.replace("$timescale 1 fs $end", ""))
    with pytest.raises(BenchError, match="enddefinitions"):
        cal.read_vcd(good.replace("$enddefinitions $end", ""))
    with pytest.raises(BenchError, match="no one-bit wires"):
        cal.read_vcd(re.sub(r"\$var.*\n", "", good))
    with pytest.raises(BenchError, match="before the first time stamp"):
        cal.read_vcd(good.replace("$dumpvars", "1!\n$dumpvars"))
    assert cal.read_vcd(good)["a"] == [(0.0, 0), (pytest.approx(10e-15), 1)]   # $dumpvars: the values at t = 0


def logic_changes(reads, t0=40_000_000, period=16_000_000, done_code=None, err=0):
    """Value changes of the logic's outputs: one read a period, (code, n, void) each; band shows the code during
    its trial and moves at the read's edge; done rises one period after the last read with done_code."""
    ch = []

    def put(t, name, width, value):
        for i in range(width):
            ch.append((t, f"{name}{i}", (value >> i) & 1))
    t = t0
    for j, (code, n, void) in enumerate(reads):
        put(t - period // 2, "band", 6, code)
        put(t, "reads", 4, (j + 1) % 16)
        put(t, "n", 13, n)
        ch.append((t, "void", void))
        t += period
    if done_code is not None:
        put(t, "band", 6, done_code)
        ch.append((t, "done", 1))
        ch.append((t, "err", err))
    return ch


def snaps_of(changes):
    """The logic's states from changes by output name, through a VCD of the deck's nodes (NAME_d)."""
    text = vcd([(t, f"{n}_d", v) for t, n, v in changes], [f"{n}_d" for n in cal.OUT_BITS])
    return cal.states(cal.logic_waves(text))


def test_logic_waves_needs_every_output():
    text = vcd([(10, "band0_d", 1)], [f"{n}_d" for n in cal.OUT_BITS if n != "done"])
    with pytest.raises(BenchError, match="no done"):
        cal.logic_waves(text)


def test_trials_counts_codes_and_end():
    reads = [(32, 151, 0), (16, 170, 0), (24, 158, 0), (20, 163, 0), (22, 160, 0), (21, 161, 0)]
    snaps = snaps_of(logic_changes(reads, done_code=22))
    got, end = cal.trials(snaps)
    assert [(r["code"], r["n"], r["void"]) for r in got] == reads
    assert end[1:] == (22, 0)
    assert end[0] == pytest.approx((40 + 6 * 16) * 1e-9)
    assert cal.last_search(got) == got


def test_trials_no_done_and_lost_read():
    reads = [(32, 151, 0), (16, 170, 0)]
    got, end = cal.trials(snaps_of(logic_changes(reads)))
    assert end is None and len(got) == 2
    ch = [c for c in logic_changes(reads) if not (c[1] == "reads0" and c[0] == 40_000_000)]
    ch.append((40_000_000, "reads1", 1))    # reads goes 0 -> 2 at once
    with pytest.raises(BenchError, match="read lost"):
        cal.trials(snaps_of(ch))


def test_last_search_after_a_restart_and_bad_searches():
    first = [(32, 151, 0), (16, 400, 1)]
    second = [(32, 150, 0), (16, 171, 0), (8, 190, 0), (12, 180, 0), (14, 175, 0), (15, 172, 0)]
    got, _ = cal.trials(snaps_of(logic_changes(first + second, done_code=15)))
    assert [r["n"] for r in cal.last_search(got)] == [150, 171, 190, 180, 175, 172]
    got, _ = cal.trials(snaps_of(logic_changes(second[:5])))
    with pytest.raises(BenchError, match="5 trials"):
        cal.last_search(got)
    got, _ = cal.trials(snaps_of(logic_changes(second[:5] + [(15, 172, 1)])))
    with pytest.raises(BenchError, match="void"):
        cal.last_search(got)
    got, _ = cal.trials(snaps_of(logic_changes([(16, 150, 0)])))
    with pytest.raises(BenchError, match="code 32"):
        cal.last_search(got)


# ---- the count against the ring ----
def pulse_wave(t, edges, width):
    v = np.zeros_like(t)
    for e in edges:
        v += HALF * (np.tanh((t - e) / 2e-12) - np.tanh((t - e - width) / 2e-12))
    return v


def test_windows_pair_and_open_window_fails():
    t = np.arange(0, 40e-9, 1e-12)
    en = pulse_wave(t, [5e-9, 21e-9], 8e-9)
    w = cal.windows(t, en, VDD)
    assert np.allclose(w, [(5e-9, 13e-9), (21e-9, 29e-9)], atol=0.1e-12)
    en_open = en + pulse_wave(t, [35e-9], 10e-9)
    with pytest.raises(BenchError, match="pair"):
        cal.windows(t, en_open, VDD)


@pytest.mark.parametrize("f", [5.0e9, 3.7e9])
def test_true_count_quarters_of_a_ring(f):
    t = np.arange(0, 12e-9, 0.5e-12)
    period = 1 / f
    phase0 = 0.3e-12
    taps = [pulse_wave(t, np.arange(phase0 + j * period / 4, 12e-9, period), period / 2) for j in range(4)]
    lo, hi = 1.0e-9, 9.0e-9
    n = cal.true_count(t, taps, VDD, lo, hi)
    assert abs(n - 4 * f * (hi - lo)) <= 1
    assert n == pytest.approx(cal.expected_count(f), abs=1)     # 8 ns = k = 2 reference periods


def test_count_deviation_worst_in_both_orders_and_bad():
    assert cal.count_deviation([160, 150], [159, 152]) == 2
    assert cal.count_deviation([150, 160], [152, 159]) == 2
    assert cal.count_deviation([119, 174], [119, 174]) == 0
    with pytest.raises(BenchError):
        cal.count_deviation([160, 150], [159])
    with pytest.raises(BenchError):
        cal.count_deviation([], [])


def test_expected_count_known():
    assert cal.expected_count(5e9) == pytest.approx(160)        # 4 N k at f = N f_ref, N = 20, k = 2
    assert cal.expected_count(2.5e9, k=16) == pytest.approx(640)


# ---- the comparison ----
def table(f0=5.6e9, f63=2.3e9):
    a, b = 1 / f0, (1 / f63 - 1 / f0) / 63
    return [1 / (a + b * c) for c in range(64)]


def test_match_rule_both_orders_and_boundary():
    f = [5.0e9 - 100e6 * c for c in range(64)]      # 100 MHz a code; f_ref / k = 125 MHz
    assert cal.match(f, 10, 10, 0, 0) == 1
    assert cal.match(f, 10, 11, 0, 0) == 1 and cal.match(f, 11, 10, 0, 0) == 1
    assert cal.match(f, 10, 12, 0, 0) == 0 and cal.match(f, 12, 10, 0, 0) == 0
    g = [5.0e9 - 125e6 * c for c in range(64)]      # exactly one step
    assert cal.match(g, 3, 4, 0, 0) == 1
    assert cal.match(g, 3, 4, 0, 0, k=4) == 0        # k = 4: 62.5 MHz
    assert cal.match(f, 10, 10, 1, 0) == 0 and cal.match(f, 10, 10, 0, 1) == 0


def test_band_table_json_round_trip_and_bad():
    f = table()
    d = json.loads(cal.band_table_json("tt", 0.7, 0.348, f))
    assert d["f_vcal_hz"] == pytest.approx(f) and d["fref_hz"] == FREF and d["vcal_v"] == 0.348
    with pytest.raises(BenchError):
        cal.band_table_json("tt", 0.7, 0.348, f[:63])
    with pytest.raises(BenchError):
        cal.band_table_json("tt", 0.7, 0.348, f[:63] + [float("nan")])


def test_parse_calsearch_known_and_garbled():
    assert cal.parse_calsearch("code = 19\nclosed = 1\ncal_err = 0\n") == dict(code=19, closed=1, cal_err=0)
    for bad, what in [("code = 19\nclosed = 1\n", "no cal_err"), ("code = 1.5\nclosed = 1\ncal_err = 0\n", "integer"),
                      ("code = 19\ncode = 19\nclosed = 1\ncal_err = 0\n", "twice"),
                      ("code = 64\nclosed = 1\ncal_err = 0\n", "code 64")]:
        with pytest.raises(BenchError, match=what):
            cal.parse_calsearch(bad)


def test_model_choice_stub(signoff_env, program, tmp_path):
    b = Bench("cal")
    stub = program("sbmodel", "#!/bin/sh\n# test stub: code by phase\n"
                   "case \"$6 $8\" in *' 0') c=19;; *) c=20;; esac\n"
                   "echo code = $c; echo closed = 1; echo cal_err = 0\n")
    first, every = cal.model_choice(b, tmp_path / "t.json", stub, phases=4)
    assert first["code"] == 19 and [r["code"] for r in every] == [19, 20, 20, 20]
    crash = program("sbmodel_crash", "#!/bin/sh\necho bad >&2\nexit 2\n")
    with pytest.raises(BenchError, match="exit 2"):
        cal.model_choice(b, tmp_path / "t.json", crash)
    liar = program("sbmodel_liar", "#!/bin/sh\necho code = 3; echo closed = 0; echo cal_err = 0\nexit 0\n")
    with pytest.raises(BenchError, match="closed = 0"):
        cal.model_choice(b, tmp_path / "t.json", liar)


# ---- the model's search on a band table (model/build/sbmodel) ----
@pytest.fixture(scope="module")
def sbmodel():
    done = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return ROOT / "model" / "build" / "sbmodel"


def calsearch(program, path, k, n=20, phase=0.0):
    done = subprocess.run([str(program), str(path), "calsearch", "--n", str(n), "--k", str(k), "--phase", str(phase)],
                          capture_output=True, text=True)
    return done.returncode, done.stdout


@pytest.mark.parametrize("f0, f63, nearest", [(5.6e9, 2.3e9, 5), (7.0e9, 2.3e9, 12)])
def test_calsearch_nearest_code(sbmodel, tmp_path, f0, f63, nearest):
    f = table(f0, f63)
    assert min(range(64), key=lambda c: abs(f[c] - 5e9)) == nearest
    path = tmp_path / "t.json"
    path.write_text(cal.band_table_json("test", 0.7, 0.35, f))
    for k in (2, 16):
        code, out = calsearch(sbmodel, path, k)
        r = cal.parse_calsearch(out)
        assert code == 0 and r == dict(code=nearest, closed=1, cal_err=0)


def test_calsearch_target_outside_and_garbled(sbmodel, tmp_path):
    path = tmp_path / "t.json"
    path.write_text(cal.band_table_json("test", 0.7, 0.35, table(4.6e9, 2.0e9)))   # 5.0 GHz above band 0
    code, out = calsearch(sbmodel, path, 2)
    r = cal.parse_calsearch(out)
    assert code == 1 and r["cal_err"] == 1 and r["closed"] == 0 and r["code"] == 1   # R = 0: the least difference at 1
    d = json.loads(path.read_text())
    d["f_vcal_hz"] = d["f_vcal_hz"][:63]
    path.write_text(json.dumps(d))
    code, _ = calsearch(sbmodel, path, 2)
    assert code == 2


# ---- the deck's ports against the wrapper ----
def test_port_lists_match_the_wrapper():
    src = (ROOT / cal.WRAPPER).read_text()
    assert re.search(rf"input\s+logic\s+\[{len(cal.IN_NODES) - 1}:0\]\s+in\b", src)
    assert re.search(rf"output\s+logic\s+\[{len(cal.OUT_BITS) - 1}:0\]\s+out\b", src)
    assert "assign {rst_n, ref_clk, cnt_clk, cnt_bits} = in;" in src
    assert "assign out = rst_n ? {band, cnt_en, cnt_clr, busy, done, err, void_q, reads, n_q}" in src
    assert cal.IN_NODES[3:] == ["q3", "q2", "q1", "q0", "qa", "qb", "qf"]
    assert cal.OUT_BITS[:6] == ["band5", "band4", "band3", "band2", "band1", "band0"]
    assert cal.OUT_BITS[-13:] == [f"n{i}" for i in range(12, -1, -1)]


def test_schedule_known():
    # rst_n at 6 ns, ref edges at 1 + 4j ns: edges 9 and 13 release the reset, start is set at 17, seen at 21
    assert cal.t_search_start() == pytest.approx(21e-9)
    assert cal.t_stop_max() == pytest.approx(21e-9 + (3 * 25 + 3) * 4e-9 + cal.T_END_OFF)


# ---- the logic through d_cosim with ideal inputs (vlnggen, ngspice) ----
def test_logic_cosim_constant_bits(signoff_env):
    """Bits q = 5, qa = 1, qb = 0, qf = 0 held and cnt_clk at 0.5 GHz: each window (cnt_clr low 29..41 ns after
    the first) sees 6 cnt_clk rises, so the logic reads 4 (16 x 6 + 5) + 2 - 1 = 405 every trial, above the target
    160: every bit is kept, the search ends at 63 with cal_err."""
    b = Bench("cal")
    cal.build_logic(b)
    q = dict(q3=0, q2=1, q1=0, q0=1, qa=1, qb=0, qf=0)
    body = "\n".join([
        "vdd vdd 0 0.7",
        f"bref ref 0 v = {HALF}*(1+tanh(100*sin(2*pi*{FREF:g}*(time-{cal.T_REF0:g}))))",
        f"brst rst 0 v = {HALF}*(1+tanh((time-{cal.T_RST:g})/9e-12))",
        f"bck cnt_clk 0 v = {HALF}*(1+tanh(100*sin(2*pi*0.5e9*time)))",
    ] + [f"v{n} {n} 0 {VDD * v}" for n, v in q.items()] + cal.logic_deck_lines(VDD) + [
        "rload b0 0 1meg", ".control", cal.control(cal.t_stop_max(), 2e-12, ["v(b5)", "v(cnt_en)"], "t"), ".endc",
        ".end"])
    (b.dir / "t.sp").write_text("* logic through d_cosim, ideal inputs\n" + body + "\n")
    done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=b.dir, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    reads, end = cal.trials(cal.states(cal.logic_waves((b.dir / "t.vcd").read_text())))
    assert [r["code"] for r in reads] == [32, 48, 56, 60, 62, 63]
    assert [r["n"] for r in reads] == [405] * 6
    assert end[1:] == (63, 1)
    assert end[0] == pytest.approx(125.03e-9, abs=0.1e-9)
