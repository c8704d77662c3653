# ----------------------------------------------------------------------------
# test_count: the quarter-cycle count rule and the cnt decks' tables
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


# count rule (contract; spice/ripple.sp)
def rule(c, q, qa, qb, qf):
    h_a = 2 * (16 * c + q) + qa
    d = 0 if qa == qb else (1 if qf else -1)
    return 2 * h_a + d


# bits of a contiguous run of quarter edges first..last (odd index: b-edge), as the circuit forms them
def bits(first, last):
    idx = range(first, last + 1)
    h_a = sum(1 for j in idx if j % 2 == 0)
    h_b = sum(1 for j in idx if j % 2 == 1)
    qf = first % 2
    ql = last % 2
    qa = h_a % 2
    qb_circuit = qa ^ (1 - (qf ^ ql))          # cnt_gate: qb = qa XOR NOT(qf XOR ql)
    return h_a, h_b, qa, qb_circuit, qf


# deck formulas (bench/cnt.sp): a-edges among first..last, latest sampling edge of a kind at or before x
def deck_h_a(jf, jl):
    return jl // 2 - (jf + 1) // 2 + 1


def latest_a(x):
    return 2 * int(x // 2)


def latest_b(x):
    return 2 * int((x - 1) // 2) + 1


@pytest.mark.parametrize("first", range(0, 8))
@pytest.mark.parametrize("n", list(range(1, 70)) + [1279, 1280, 1281])
def test_rule_gives_the_quarter_count(first, n):
    last = first + n - 1
    h_a, h_b, qa, qb, qf = bits(first, last)
    assert h_b == n - h_a
    assert qb == h_b % 2                        # the circuit's qb is the parity of the b-edges
    c, q = divmod(h_a // 2, 16)
    assert rule(c, q, qa, qb, qf) == n


@pytest.mark.parametrize("jf", range(0, 9))
@pytest.mark.parametrize("n", range(1, 40))
def test_deck_h_a(jf, n):
    jl = jf + n - 1
    assert deck_h_a(jf, jl) == sum(1 for j in range(jf, jl + 1) if j % 2 == 0)


@pytest.mark.parametrize("j", range(0, 12))
@pytest.mark.parametrize("delay", [0.0, 0.3, 0.9, 1.5, 1.95])
def test_deck_latest_edge(j, delay):
    # an edge of sa (sb) comes within two quarters after its sampling edge
    x = j + delay
    if j % 2 == 0:
        assert latest_a(x) == j
    else:
        assert latest_b(x) == j


def _deck(name):
    return (ROOT / "bench" / name).read_text()


def _compose(text, name):
    m = re.search(r"^compose %s values (.+)$" % name, text, re.M)
    return [float(v) for v in m.group(1).split()]


def test_cnt_window_table_matches_the_sources():
    text = _deck("cnt.sp")
    ven = re.search(r"^ven en 0 pwl\((.*?)\)\n(?!\+)", text, re.S | re.M).group(1)
    edges = [float(v) for v in re.findall(r"\{([0-9.]+)\*tq[-+]5p\}", ven)]
    ons, offs = edges[0::4], edges[2::4]
    assert len(ons) == 6 and ons == edges[1::4] and offs == edges[3::4]
    jf, jl, off = _compose(text, "jfst"), _compose(text, "jlst"), _compose(text, "offs")
    assert off == offs
    for a, b, f, l in zip(ons, offs, jf, jl):
        inside = [j for j in range(int(a), int(b) + 2) if a < j < b]
        assert (inside[0], inside[-1]) == (f, l)


def test_cnt_long_window():
    text = _deck("cnt_long.sp")
    ven = re.search(r"^ven en 0 pwl\((.*)\)$", text, re.M).group(1)
    a, _, b, _ = [float(v) for v in re.findall(r"\{([0-9.]+)\*tq[-+]5p\}", ven)]
    inside = [j for j in range(int(a), int(b) + 2) if a < j < b]
    assert len(inside) == 1279
    h_a, h_b, qa, qb, qf = bits(inside[0], inside[-1])
    assert (divmod(h_a // 2, 16), qa, qb, qf) == ((19, 15), 1, 0, 1)
    assert "let er = abs(nq - 1279)" in text


def test_cnt_hold_only_where_its_row_reads_it():
    import tomllib
    with open(ROOT / "signoff/saved_band.count.toml", "rb") as f:
        rows = [r for r in tomllib.load(f)["spec"] if r["figure"].startswith("cnt.")]
    text = _deck("cnt.sp")
    assert re.search(r"^\.param hold=1$", text, re.M)
    for r in rows:
        hold = r.get("at", {}).get("hold", 1)
        if r["figure"] == "cnt.cnt_hold_err":
            assert hold == 1
        elif "fck" in r.get("at", {}):
            # the fast runs read no hold figure and stop after w6's read
            assert hold == 0, r["name"]
    # hold = 0 stops 0.1 ns after w6's read (3 cycles after its en fall at 403.5 quarters)
    assert "if ((415.5 * tq) > tstop) | (hd = 0)" in text
    assert "let tstop = 415.5 * tq + 0.1e-9" in text
