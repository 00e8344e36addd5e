import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "netlist"))
import bank  # noqa: E402


def sizing():
    return json.loads((ROOT / "sizing/wake_buffer.json").read_text())


def test_committed_netlist_is_the_generator_output():
    made = subprocess.run([sys.executable, "netlist/bank.py", "sizing/wake_buffer.json"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout
    assert (ROOT / "netlist/wake_buffer.spice").read_text() == made


def test_every_cell_and_finger_written_out():
    text = bank.bank(sizing(), "test")
    lines = text.splitlines()
    cells = [line for line in lines if line.startswith("xr")]
    assert len(cells) == 16 * 16
    assert len({line.split()[0] for line in cells}) == 256
    footer = sizing()["footer"]
    for prefix, device in (("XMG", footer["gated_ground"]), ("XMD", footer["diode"])):
        fingers = [line for line in lines if line.startswith(prefix)]
        width = f"W={device['w'] / device['fingers']:g} "
        assert len(fingers) == device["fingers"] and all(width in line and f"L={device['l']:g} " in line for line in fingers)
    assert not any(" m=" in line.lower() for line in cells)


def test_pull_down_sources_never_reach_vss():
    for line in bank.bank(sizing(), "test").splitlines():
        if line.startswith("xr"):
            assert line.split()[4:7] == ["vdd", "vgnd", "vss"]


def test_zero_fingers_fail():
    broken = sizing()
    broken["footer"]["diode"]["fingers"] = 0
    with pytest.raises(ValueError):
        bank.bank(broken, "test")
