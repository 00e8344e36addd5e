import copy
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from footer import sizes

from conftest import ROOT

SIZING = ROOT / "sizing" / "wake_buffer.json"
DEVICES = ("pull_down", "access", "pull_up", "diode", "gated_ground")

# the labels of a cell's top level, each checked by bank.check_pins; argv: GDS CELL [MOVES]
PINS = """
import json
import sys

sys.path.insert(0, "layout")
import klayout.db as db
import bank

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell(sys.argv[2])
moves = json.loads(sys.argv[3]) if len(sys.argv) > 3 else {}
pins = {}
for label in (bank.MET1_LABEL, bank.MET2_LABEL):
    index = layout.find_layer(*label)
    for shape in [] if index is None else top.shapes(index).each():
        if shape.is_text():
            name = shape.text_string
            dx, dy, layer = moves.get(name, (0, 0, None))
            layer = {"met1": bank.MET1_LABEL, "met2": bank.MET2_LABEL}.get(layer, label)
            pins[name] = (layer, shape.text.x + dx, shape.text.y + dy)
bank.check_pins(top, pins)
print(json.dumps(sorted(pins)))
"""


def magic():
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH, so the device generators cannot run")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so Magic's sky130A startup file cannot be found")
    rcfile = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def klayout_python():
    path = os.environ.get("PYTHON_EXE")
    if not path or shutil.which(path) is None:
        pytest.fail(f"PYTHON_EXE ({path}) names no Python with klayout.db, which the layout scripts need")
    return path


def run(command, **environment):
    return subprocess.run(command, cwd=ROOT, env={**os.environ, **environment}, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)


def draw_devices(sized, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizes.tcl"
    path.write_text(sizes.tcl(sized))
    return run([*magic(), "layout/devices.tcl"], SIZES=str(path), DEVICES=str(folder))


def layout_script(script, *arguments):
    return run([klayout_python(), f"layout/{script}", *map(str, arguments)])


def pins(gds, cell, moves=None):
    return run([klayout_python(), "-c", PINS, str(gds), cell, *([json.dumps(moves)] if moves else [])])


def write_lef(gds, netlist, lef, cell="wake_buffer"):
    return run([*magic(), "layout/lef.tcl"], CELL=cell, GDS=str(gds), NETLIST=str(netlist), LEF=str(lef))


def sizing(role=None, **values):
    """The wake buffer's sizing file, with one device's entries changed."""
    changed = copy.deepcopy(json.loads(SIZING.read_text()))
    if role:
        group = "footer" if role in sizes.FOOTER_DEVICES else "cell"
        changed[group][role].update(values)
    return changed


def ports(sized):
    rows, columns = sized["rows"], sized["columns"]
    return ([f"wl[{row}]" for row in range(rows)] + [f"bl[{column}]" for column in range(columns)]
            + [f"blb[{column}]" for column in range(columns)] + ["wake", "vgnd", "vdd", "vss"])


def write_netlist(folder, names, cell="wake_buffer"):
    """A schematic netlist that holds only the bank's port line, in the form xschem writes."""
    path = folder / f"{cell}.spice"
    path.write_text(f"** sch_path: {cell}.sch\n.subckt {cell} {' '.join(names)}\n"
                    "*.PININFO wl[0:15]:I bl[0:15]:B blb[0:15]:B wake:I vgnd:B vdd:B vss:B\n.ends\n")
    return path


def fails(result, message):
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert message in result.stderr, output
    assert "Traceback" not in result.stderr


@pytest.fixture(scope="session")
def devices(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    result = draw_devices(sizing(), folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="session")
def drawn(devices, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    result = layout_script("bank.py", SIZING, devices, folder)
    assert result.returncode == 0, result.stderr
    return folder


def without(devices, folder, role):
    """A copy of the device folder that lacks one device."""
    shutil.copytree(devices, folder)
    (folder / f"{role}.gds").unlink()
    return folder


# the real sizing

def test_the_sizing_draws_every_device(devices):
    for role in DEVICES:
        assert (devices / f"{role}.gds").stat().st_size > 0, role


def test_every_pin_of_the_bank_lands(drawn):
    result = pins(drawn / "wake_buffer.gds", "wake_buffer")
    assert result.returncode == 0, result.stderr
    assert json.loads(result.stdout) == sorted(ports(sizing()))


def test_every_pin_of_the_footer_lands(drawn):
    result = pins(drawn / "footer.gds", "footer")
    assert result.returncode == 0, result.stderr
    assert json.loads(result.stdout) == ["vgnd", "vss", "wake"]


# missing devices

@pytest.mark.parametrize("script, role", [("bank.py", "gated_ground"), ("bank.py", "diode"), ("bitcell.py", "pull_up")])
def test_a_missing_device_stops_the_layout(devices, tmp_path, script, role):
    folder = without(devices, tmp_path / "devices", role)
    out = tmp_path / "gds"
    arguments = (SIZING, folder, out) if script == "bank.py" else (folder, out)
    fails(layout_script(script, *arguments), f"missing {folder / role}.gds; run devices.tcl first")
    assert not list(out.glob("*.gds"))


# sizes that the generator would change

@pytest.mark.parametrize("role, values, message", [
    ("gated_ground", {"w": 35.0, "fingers": 3}, "gated_ground: 35 um in 3 fingers gives 11.6667 um a finger, off the 1 nm grid"),
    ("gated_ground", {"w": 35.175}, "gated_ground: a finger's w of 1.005 um is no multiple of 10 nm"),
    ("pull_down", {"w": 0.841}, "pull_down: w of 0.841 um is no multiple of 10 nm"),
    ("pull_up", {"l": 0.355}, "pull_up: l of 0.355 um is no multiple of 10 nm"),
    ("access", {"w": 0.3}, "access w 0.3 became 0.42"),
    ("pull_down", {"l": 0.1}, "pull_down l 0.1 became 0.15"),
], ids=["finger_off_grid", "finger_rounded", "width_rounded", "length_rounded", "width_raised", "length_raised"])
def test_a_rounded_size_stops_the_generator(tmp_path, role, values, message):
    fails(draw_devices(sizing(role, **values), tmp_path), f"devices.tcl: {message}")
    assert not (tmp_path / f"{role}.gds").exists()


@pytest.mark.parametrize("values, message", [
    ({"w": 70.0}, "footer_gated_ground: a finger is 1000 nm wide, not the sizing file's 2000 nm"),
    ({"l": 0.18}, "footer_gated_ground: a gate is 150 nm long, not the sizing file's 180 nm"),
    ({"w": 5.0, "fingers": 5}, "footer_gated_ground: expected 5 fingers with 6 contact columns, found 35 gates"),
], ids=["width", "length", "fingers"])
def test_a_footer_drawn_to_other_sizes_stops_the_bank(devices, tmp_path, values, message):
    path = tmp_path / "wake_buffer.json"
    path.write_text(json.dumps(sizing("gated_ground", **values)))
    out = tmp_path / "gds"
    fails(layout_script("bank.py", path, devices, out), message)
    assert not list(out.glob("*.gds"))


# pins off their metal

@pytest.mark.parametrize("name, move, message", [
    ("vdd", (1000, 0, None), r"pin vdd at \([\d.]+, [\d.]+\) um lands on no 69/20 shape"),
    ("vdd", (0, 0, "met1"), r"pin vdd at \([\d.]+, [\d.]+\) um lands on no 68/20 shape"),
    ("wl[0]", (0, 250, None), r"pin wl\[0\] at \([\d.]+, [\d.]+\) um lands on no 68/20 shape"),
], ids=["off_the_strap", "on_the_wrong_metal", "between_lines"])
def test_a_pin_off_its_metal_stops_the_bank(drawn, name, move, message):
    result = pins(drawn / "wake_buffer.gds", "wake_buffer", {name: move})
    assert result.returncode != 0, result.stdout
    assert re.search(rf"wake_buffer: {message}", result.stderr), result.stderr
    assert "Traceback" not in result.stderr


# the LEF abstract

def test_the_lef_holds_every_port_as_a_pin(drawn, tmp_path):
    names = ports(sizing())
    lef = tmp_path / "wake_buffer.lef"
    result = write_lef(drawn / "wake_buffer.gds", write_netlist(tmp_path, names), lef)
    assert result.returncode == 0, result.stdout + result.stderr
    text = lef.read_text()
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == names
    blocks = dict(re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S))
    expected = {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "vgnd": ("INOUT", "SIGNAL"),
                "wake": ("INPUT", "SIGNAL"), "wl[0]": ("INPUT", "SIGNAL"), "bl[0]": ("INOUT", "SIGNAL")}
    for name, (direction, use) in expected.items():
        assert f"DIRECTION {direction} ;" in blocks[name], blocks[name]
        assert f"USE {use} ;" in blocks[name], blocks[name]
    layers = {name: set(re.findall(r"LAYER (met\d) ;", block)) for name, block in blocks.items()}
    assert layers["wl[0]"] == layers["wake"] == {"met1"}
    assert layers["bl[0]"] == layers["vdd"] == layers["vss"] == {"met2"}


@pytest.mark.parametrize("extra, message", [
    (["spare"], "wake_buffer has no label spare in its top cell"),
    ([], "wake_buffer has a label vss that is no port of the schematic"),
], ids=["port_without_label", "label_without_port"])
def test_the_lef_stops_on_a_port_and_label_mismatch(drawn, tmp_path, extra, message):
    names = ports(sizing())
    names = names + extra if extra else names[:-1]
    lef = tmp_path / "wake_buffer.lef"
    fails(write_lef(drawn / "wake_buffer.gds", write_netlist(tmp_path, names), lef), f"lef.tcl: {message}")
    assert not lef.exists()
