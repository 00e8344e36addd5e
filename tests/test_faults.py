import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

# each planted bug of the project's own code, and the test that must fail on a copy that carries it
FAULTS = [
    ("wake_without_log_term.patch", "tests/test_equations.py::test_discharge_matches_one_device_with_a_lumped_capacitor"),
]

# bugs of the layout, schematics and sizing files, caught by signoff's checks, so here they need only apply to a
# clean copy
DRAWN_FAULTS = ["opened_diode_rail_lvs.patch", "opened_diode_rail_hold.patch",
                "log_buffer_quarter_width_footer.patch", "log_buffer_pulldown_at_access_width.patch"]


@pytest.mark.parametrize("patch, target", FAULTS, ids=[patch for patch, _ in FAULTS])
def test_planted_bug_fails_its_test(patch, target, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy"
    for part in ("footer", "tests", "signoff", "sizing"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    path = ROOT / "tests/faults" / patch
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(path)], cwd=copy, check=True)

    clean = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", target], cwd=copy,
                           capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(copy)})
    assert clean.returncode == 1, f"the copy with {patch} still passes {target}:\n{clean.stdout[-2000:]}"
    assert "1 failed" in clean.stdout


@pytest.mark.parametrize("patch", DRAWN_FAULTS)
def test_drawn_bug_applies(patch, tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy"
    for part in ("layout", "xschem", "sizing"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    path = ROOT / "tests/faults" / patch
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()

    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(path)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"{patch} does not apply to a clean copy:\n{applied.stdout}{applied.stderr}"
    assert not list(copy.rglob("*.rej"))
