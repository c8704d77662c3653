# ----------------------------------------------------------------------------
# conftest: shared set-up of the project's pytest tests
# ----------------------------------------------------------------------------
import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    """signoff's environment for a command bench, pointing at empty header and netlist files."""
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    run = tmp_path / "run"
    for name, value in dict(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=run, SIGNOFF_CORNER="tt",
                            SIGNOFF_VDD="0.7", SIGNOFF_TEMP="25", SIGNOFF_RSCALE="1.0", SIGNOFF_CSCALE="1.0",
                            SIGNOFF_WIREX="1").items():
        monkeypatch.setenv(name, str(value))
    return run


@pytest.fixture
def program(tmp_path):
    """A small executable script in tmp_path: program(name, text) -> its path."""
    def make(name, text):
        path = tmp_path / name
        path.write_text(text)
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
        return path
    return make


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch, program):
    """An `ngspice` first on PATH that copies a prepared log to stdout and exits with a given code."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")

    def make(log, code=0):
        (bindir / "log.txt").write_text(log)
        program("bin/ngspice", f"#!/bin/sh\ncat '{bindir / 'log.txt'}'\nexit {code}\n")
    return make
