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

SIZING = ROOT / "sizing"
BANKS = ("wake_buffer", "log_buffer")
FOOTERS = {"wake_buffer": "footer", "log_buffer": "log_buffer_footer"}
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

# bitcell.check_implant on one cell; argv: GDS CELL, or a JSON of boxes in nm by layer name
IMPLANT = """
import json
import sys

sys.path.insert(0, "layout")
import klayout.db as db
import bitcell

layout = db.Layout()
layout.dbu = 0.001
if sys.argv[1].endswith(".gds"):
    layout.read(sys.argv[1])
    top = layout.cell(sys.argv[2])
else:
    top = layout.create_cell("case")
    layers = {"diff": bitcell.DIFF, "tap": bitcell.TAP, "psdm": bitcell.PSDM}
    for name, boxes in json.loads(sys.argv[1]).items():
        for box in boxes:
            top.shapes(layout.layer(*layers[name])).insert(db.Box(*box))
bitcell.check_implant(top)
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


def implant(*arguments):
    return run([klayout_python(), "-c", IMPLANT, *arguments])


def write_lef(gds, netlist, lef, cell):
    return run([*magic(), "layout/lef.tcl"], CELL=cell, GDS=str(gds), NETLIST=str(netlist), LEF=str(lef))


def sizing(bank, role=None, **values):
    """A bank's sizing file, with one device's entries changed."""
    changed = copy.deepcopy(json.loads((SIZING / f"{bank}.json").read_text()))
    if role:
        group = "footer" if role in sizes.FOOTER_DEVICES else "cell"
        changed[group][role].update(values)
    return changed


def ports(sized):
    rows, columns = sized["rows"], sized["columns"]
    return ([f"wl[{row}]" for row in range(rows)] + [f"bl[{column}]" for column in range(columns)]
            + [f"blb[{column}]" for column in range(columns)] + ["wake", "vgnd", "vdd", "vss"])


def write_netlist(folder, names, sized):
    """A schematic netlist that holds only the bank's port line, in the form xschem writes."""
    cell, last_row, last_column = sized["name"], sized["rows"] - 1, sized["columns"] - 1
    path = folder / f"{cell}.spice"
    path.write_text(f"** sch_path: {cell}.sch\n.subckt {cell} {' '.join(names)}\n"
                    f"*.PININFO wl[0:{last_row}]:I bl[0:{last_column}]:B blb[0:{last_column}]:B wake:I vgnd:B vdd:B "
                    "vss:B\n.ends\n")
    return path


def fails(result, message):
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert message in result.stderr, output
    assert "Traceback" not in result.stderr


@pytest.fixture(scope="session", params=BANKS)
def bank(request):
    return request.param


@pytest.fixture(scope="session")
def devices(bank, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"{bank}_devices")
    result = draw_devices(sizing(bank), folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="session")
def drawn(bank, devices, tmp_path_factory):
    folder = tmp_path_factory.mktemp(f"{bank}_gds")
    result = layout_script("bank.py", SIZING / f"{bank}.json", devices, folder)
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


def test_every_pin_of_the_bank_lands(bank, drawn):
    result = pins(drawn / f"{bank}.gds", bank)
    assert result.returncode == 0, result.stderr
    assert json.loads(result.stdout) == sorted(ports(sizing(bank)))


def test_every_pin_of_the_footer_lands(bank, drawn):
    footer = FOOTERS[bank]
    result = pins(drawn / f"{footer}.gds", footer)
    assert result.returncode == 0, result.stderr
    assert json.loads(result.stdout) == ["vgnd", "vss", "wake"]


# missing devices

@pytest.mark.parametrize("script, role", [("bank.py", "gated_ground"), ("bank.py", "diode"), ("bitcell.py", "pull_up")])
def test_a_missing_device_stops_the_layout(bank, devices, tmp_path, script, role):
    folder = without(devices, tmp_path / "devices", role)
    out = tmp_path / "gds"
    arguments = (SIZING / f"{bank}.json", folder, out) if script == "bank.py" else (folder, out)
    fails(layout_script(script, *arguments), f"missing {folder / role}.gds; run devices.tcl first")
    assert not list(out.glob("*.gds"))


# sizes that the generator would change

# the footer's cases follow each bank's own width and finger count (35 um in 35 fingers, 18 um in 18)
@pytest.mark.parametrize("bank, role, values, message", [
    pytest.param("wake_buffer", "gated_ground", {"w": 35.0, "fingers": 3},
                 "gated_ground: 35 um in 3 fingers gives 11.6667 um a finger, off the 1 nm grid",
                 id="wake_buffer-finger_off_grid"),
    pytest.param("wake_buffer", "gated_ground", {"w": 35.175},
                 "gated_ground: a finger's w of 1.005 um is no multiple of 10 nm", id="wake_buffer-finger_rounded"),
    pytest.param("wake_buffer", "pull_down", {"w": 0.841}, "pull_down: w of 0.841 um is no multiple of 10 nm",
                 id="wake_buffer-width_rounded"),
    pytest.param("wake_buffer", "pull_up", {"l": 0.355}, "pull_up: l of 0.355 um is no multiple of 10 nm",
                 id="wake_buffer-length_rounded"),
    pytest.param("wake_buffer", "access", {"w": 0.3}, "access w 0.3 became 0.42", id="wake_buffer-width_raised"),
    pytest.param("wake_buffer", "pull_down", {"l": 0.1}, "pull_down l 0.1 became 0.15", id="wake_buffer-length_raised"),
    pytest.param("log_buffer", "gated_ground", {"w": 18.0, "fingers": 7},
                 "gated_ground: 18 um in 7 fingers gives 2.57143 um a finger, off the 1 nm grid",
                 id="log_buffer-finger_off_grid"),
    pytest.param("log_buffer", "gated_ground", {"w": 18.09},
                 "gated_ground: a finger's w of 1.005 um is no multiple of 10 nm", id="log_buffer-finger_rounded"),
    pytest.param("log_buffer", "pull_down", {"w": 0.841}, "pull_down: w of 0.841 um is no multiple of 10 nm",
                 id="log_buffer-width_rounded"),
    pytest.param("log_buffer", "pull_up", {"l": 0.355}, "pull_up: l of 0.355 um is no multiple of 10 nm",
                 id="log_buffer-length_rounded"),
    pytest.param("log_buffer", "access", {"w": 0.3}, "access w 0.3 became 0.42", id="log_buffer-width_raised"),
    pytest.param("log_buffer", "pull_down", {"l": 0.1}, "pull_down l 0.1 became 0.15", id="log_buffer-length_raised"),
], indirect=["bank"])
def test_a_rounded_size_stops_the_generator(bank, tmp_path, role, values, message):
    fails(draw_devices(sizing(bank, role, **values), tmp_path), f"devices.tcl: {message}")
    assert not (tmp_path / f"{role}.gds").exists()


@pytest.mark.parametrize("bank, values, message", [
    pytest.param("wake_buffer", {"w": 70.0},
                 "footer_gated_ground: a finger is 1000 nm wide, not the sizing file's 2000 nm",
                 id="wake_buffer-width"),
    pytest.param("wake_buffer", {"l": 0.18},
                 "footer_gated_ground: a gate is 150 nm long, not the sizing file's 180 nm", id="wake_buffer-length"),
    pytest.param("wake_buffer", {"w": 5.0, "fingers": 5},
                 "footer_gated_ground: expected 5 fingers with 6 contact columns, found 35 gates",
                 id="wake_buffer-fingers"),
    pytest.param("log_buffer", {"w": 36.0},
                 "footer_gated_ground: a finger is 1000 nm wide, not the sizing file's 2000 nm",
                 id="log_buffer-width"),
    pytest.param("log_buffer", {"l": 0.18},
                 "footer_gated_ground: a gate is 150 nm long, not the sizing file's 180 nm", id="log_buffer-length"),
    pytest.param("log_buffer", {"w": 5.0, "fingers": 5},
                 "footer_gated_ground: expected 5 fingers with 6 contact columns, found 18 gates",
                 id="log_buffer-fingers"),
], indirect=["bank"])
def test_a_footer_drawn_to_other_sizes_stops_the_bank(bank, devices, tmp_path, values, message):
    path = tmp_path / f"{bank}.json"
    path.write_text(json.dumps(sizing(bank, "gated_ground", **values)))
    out = tmp_path / "gds"
    fails(layout_script("bank.py", path, devices, out), message)
    assert not list(out.glob("*.gds"))


# pins off their metal

@pytest.mark.parametrize("name, move, message", [
    ("vdd", (1000, 0, None), r"pin vdd at \([\d.]+, [\d.]+\) um lands on no 69/20 shape"),
    ("vdd", (0, 0, "met1"), r"pin vdd at \([\d.]+, [\d.]+\) um lands on no 68/20 shape"),
    ("wl[0]", (0, 250, None), r"pin wl\[0\] at \([\d.]+, [\d.]+\) um lands on no 68/20 shape"),
], ids=["off_the_strap", "on_the_wrong_metal", "between_lines"])
def test_a_pin_off_its_metal_stops_the_bank(bank, drawn, name, move, message):
    result = pins(drawn / f"{bank}.gds", bank, {name: move})
    assert result.returncode != 0, result.stdout
    assert re.search(rf"{bank}: {message}", result.stderr), result.stderr
    assert "Traceback" not in result.stderr


# the tap implant

def test_every_drawn_cell_keeps_its_diffusion_inside_psdm(bank, devices, drawn, tmp_path):
    result = layout_script("bitcell.py", devices, tmp_path)
    assert result.returncode == 0, result.stderr
    cells = [(tmp_path, "bitcell"), (tmp_path, "bitcell_2x2"), (drawn, FOOTERS[bank]), (drawn, bank)]
    for folder, cell in cells:
        result = implant(str(folder / f"{cell}.gds"), cell)
        assert result.returncode == 0, f"{cell}: {result.stderr}"


TAP = [0, 0, 500, 500]


@pytest.mark.parametrize("boxes, message", [
    ({"tap": [TAP], "psdm": [[-125, -125, 625, 625]]}, None),
    ({"tap": [TAP], "psdm": [[-124, -125, 625, 625]]},
     "case: 1 edges of diffusion or tap lie closer than 0.125 um to the edge of psdm (psd.5a), at (0, 0.25) um"),
    ({"diff": [TAP], "psdm": [[-125, -125, 625, 624]]},
     "case: 1 edges of diffusion or tap lie closer than 0.125 um to the edge of psdm (psd.5a), at (0.25, 0.5) um"),
    ({"tap": [TAP], "psdm": [[0, -125, 625, 625]]},
     "case: 1 edges of diffusion or tap lie closer than 0.125 um to the edge of psdm (psd.5a), at (0, 0.25) um"),
    ({"tap": [TAP], "psdm": [[200, -125, 625, 625]]},
     "case: 1 diffusion or tap shapes cross the edge of psdm (psd.5a), within (0, 0) to (0.5, 0.5) um"),
    ({"tap": [TAP, [2000, 0, 2500, 500]], "psdm": [[-125, -125, 625, 625], [1876, -125, 2625, 625]]},
     "case: 1 edges of diffusion or tap lie closer than 0.125 um to the edge of psdm (psd.5a), at (2, 0.25) um"),
    ({"tap": [TAP, [2000, 0, 2500, 500]], "psdm": [[-124, -125, 625, 625], [1875, -125, 2625, 625]]},
     "case: 1 edges of diffusion or tap lie closer than 0.125 um to the edge of psdm (psd.5a), at (0, 0.25) um"),
    ({"tap": [TAP]}, "case: no diffusion or tap under psdm"),
], ids=["enclosed", "124_nm_beside", "124_nm_above", "flush", "crossing", "second_of_two", "first_of_two", "no_psdm"])
def test_the_tap_implant_check(boxes, message):
    result = implant(json.dumps(boxes))
    if message is None:
        assert result.returncode == 0, result.stderr
    else:
        fails(result, message)


# the LEF abstract

def test_the_lef_holds_every_port_as_a_pin(bank, drawn, tmp_path):
    sized = sizing(bank)
    names = ports(sized)
    lef = tmp_path / f"{bank}.lef"
    result = write_lef(drawn / f"{bank}.gds", write_netlist(tmp_path, names, sized), lef, bank)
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
    (["spare"], "has no label spare in its top cell"),
    ([], "has a label vss that is no port of the schematic"),
], ids=["port_without_label", "label_without_port"])
def test_the_lef_stops_on_a_port_and_label_mismatch(bank, drawn, tmp_path, extra, message):
    sized = sizing(bank)
    names = ports(sized)
    names = names + extra if extra else names[:-1]
    lef = tmp_path / f"{bank}.lef"
    fails(write_lef(drawn / f"{bank}.gds", write_netlist(tmp_path, names, sized), lef, bank),
          f"lef.tcl: {bank} {message}")
    assert not lef.exists()
