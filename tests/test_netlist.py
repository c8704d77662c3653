# ----------------------------------------------------------------------------
# test_netlist: every FinFET of spice/ draws its own mismatch
# ----------------------------------------------------------------------------
# The specification's mismatch: a threshold offset of sigma 10 mV / sqrt(nfin) on every device, drawn on its
# instance line as delvtrand={mm*agauss(0, 0.010/sqrt(NFIN), 1)} (ASAP7 has no mismatch models). A FinFET
# line is any instance line, continuation lines joined, whose model is one of the kit's nmos_* or pmos_*.
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = re.compile(r"^[np]mos_\w+$", re.I)
NFIN = re.compile(r"\bnfin\s*=\s*([0-9]+)\b", re.I)
DRAW = re.compile(r"\bdelvtrand\s*=\s*\{\s*mm\s*\*\s*agauss\(\s*0\s*,\s*0\.010\s*/\s*sqrt\(\s*([0-9]+)\s*\)\s*,\s*1\s*\)\s*\}",
                  re.I)


def lines(text):
    """Instance lines with their continuations joined, comments ($ and *) left out, with line numbers."""
    out = []
    for k, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + line.lstrip()[1:])
        else:
            out.append((k, line))
    return out


def finfets(text):
    """(line number, line) of every FinFET instance: a device line with an nmos_* or pmos_* model."""
    return [(k, line) for k, line in lines(text)
            if line.split()[0][:1] in "NnMmXx" and any(MODEL.match(w) for w in line.split()[1:])]


def faults(text):
    """The FinFET lines whose draw is missing, not 10 mV, or over the root of other than their own fins."""
    bad = []
    for k, line in finfets(text):
        n, d = NFIN.findall(line), DRAW.findall(line)
        if len(n) != 1:
            bad.append((k, f"{len(n)} nfin"))
        elif len(d) != 1:
            bad.append((k, "no delvtrand of 0.010/sqrt(nfin)" if not d else "more than one delvtrand"))
        elif int(d[0]) != int(n[0]):
            bad.append((k, f"nfin={n[0]} draws 0.010/sqrt({d[0]})"))
    return bad


GOOD = ("Na1 d g s b nmos_lvt nfin=32 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(32), 1)} $ a source\n"
        "Na2 d g s b pmos_lvt nfin=4 l=21n\n+ delvtrand={mm*agauss(0, 0.010/sqrt(4), 1)}\n"
        "* Na3 d g s b nmos_lvt nfin=3 l=21n (a comment, not a device)\n"
        "Ra d s {2k*rscale}\nCa d s {1p*cscale}\n")


def test_known_good_lines_pass():
    assert len(finfets(GOOD)) == 2
    assert faults(GOOD) == []


@pytest.mark.parametrize("line, why", [
    ("Nsan dsa vbn vss vss nmos_lvt nfin=32 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(64), 1)}", "sqrt(64)"),
    ("Nscn dsc gnc vss vss nmos_lvt nfin=64 l=84n delvtrand={mm*agauss(0, 0.010/sqrt(128), 1)}", "sqrt(128)"),
    ("Nx d g s b nmos_lvt nfin=2 l=21n", "no delvtrand"),
    ("Nx d g s b pmos_lvt nfin=2 l=21n delvtrand={mm*agauss(0, 0.020/sqrt(2), 1)}", "no delvtrand"),
    ("Nx d g s b pmos_lvt l=21n delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)}", "0 nfin"),
    ("Nx d g s b nmos_lvt nfin=2 l=21n $ delvtrand={mm*agauss(0, 0.010/sqrt(2), 1)}", "no delvtrand"),
])
def test_wrong_lines_fail(line, why):
    bad = faults(line + "\n")
    assert len(bad) == 1 and why in bad[0][1], bad


def test_every_finfet_of_spice_draws_its_own_fins():
    files = sorted((ROOT / "spice").glob("*.sp"))
    assert files, "no spice/*.sp"
    count, bad = 0, []
    for path in files:
        text = path.read_text()
        count += len(finfets(text))
        bad += [f"{path.name}:{k}: {why}" for k, why in faults(text)]
    assert count > 500, f"only {count} FinFET lines found in spice/"
    assert not bad, "\n".join(bad)


# the ring's supply (issue 13): the agreed ports, and each instance line of spice/ with as many nodes as its subckt
PORTS = {
    "vco_vi": "pd vctrl i_vco vtp vtn pdb vreg vdd vss",
    "ring": "vtp vtn pdb b0 b1 b2 b3 b4 b5 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap2 tap4 tap6 vreg vdd vss",
    "phase_buf": "a b ca cb pdb vreg vdd vss",
    "tap_buf": "in out vreg vss",
    "vco_stage": "inp inn outp outn vtp vtn pdb vreg vss",
}


def subckt_ports(name):
    for _, line in lines((ROOT / "spice" / f"{name}.sp").read_text()):
        w = line.split()
        if w[0].lower() == ".subckt" and w[1] == name:
            return w[2:]
    raise AssertionError(f"no .subckt {name}")


@pytest.mark.parametrize("name", sorted(PORTS))
def test_ring_blocks_have_the_agreed_ports(name):
    assert subckt_ports(name) == PORTS[name].split()


@pytest.mark.parametrize("parent", ["ring", "saved_band"])
def test_parent_instances_match_their_subckts(parent):
    for _, line in lines((ROOT / "spice" / f"{parent}.sp").read_text()):
        w = line.split()
        if w[0][:1] in "Xx" and w[-1] in PORTS:
            assert len(w) - 2 == len(PORTS[w[-1]].split()), line


def test_ring_stages_and_buffers_run_from_vreg():
    for _, line in lines((ROOT / "spice" / "ring.sp").read_text()):
        w = line.split()
        if w[0][:1] in "Xx" and w[-1] in ("vco_stage", "tap_buf"):
            assert w[-3] == "vreg", line
        if w[0][:1] in "Xx" and w[-1] == "phase_buf":
            assert w[-4:-1] == ["vreg", "vdd", "vss"], line
