# ----------------------------------------------------------------------------
# test_faults: every planted fault patch applies to the tree as it is
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_fault_patches():
    # the four [[fault]] entries of signoff/*.toml name patches here
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_patch_applies_with_git(patch):
    # git apply refuses stale context where GNU patch would apply with fuzz (R5-5); no git is a failure, not a skip
    git = shutil.which("git")
    assert git, "git is not on PATH: the fault patches cannot be checked"
    done = subprocess.run([git, "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"{patch.name} does not apply: {done.stderr.strip()}"


def test_every_fault_entry_names_a_patch_here():
    named = []
    for toml in (ROOT / "signoff").glob("*.toml"):
        for line in toml.read_text().splitlines():
            if line.strip().startswith("patch") and "=" in line:
                named.append(line.split("=", 1)[1].strip().strip('"'))
    assert named, "no [[fault]] patch named in signoff/*.toml"
    for path in named:
        assert (ROOT / path) in PATCHES, f"{path} is named by a [[fault]] but is not in tests/faults"
