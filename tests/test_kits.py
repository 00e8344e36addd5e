import json
import os
import re
from pathlib import Path

import pytest

from footer import kits, sizes
from footer.sizing import equations, sizing
from footer.spice import corners

from conftest import ROOT

SIZING = ROOT / "sizing/wake_buffer.json"


def written(folder, **changes):
    content = {**json.loads(SIZING.read_text()), **changes}
    path = folder / "bank.json"
    path.write_text(json.dumps(content))
    return path


def test_a_kit_that_the_table_does_not_hold_fails():
    with pytest.raises(kits.KitError, match="kit nokit is not on this machine"):
        kits.kit("nokit")


def test_a_limits_file_of_another_kit_fails(tmp_path):
    path = tmp_path / "nokit.limits.toml"
    path.write_text('kit = "nokit"\n\n[[corner]]\nname = "tt_27"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(kits.KitError, match="kit nokit is not on this machine"):
        corners.load(path)


def test_a_sizing_file_without_kit_and_supply_is_sky130_at_1v8():
    found = sizes.load(SIZING)
    assert "kit" not in found and "supply_v" not in found
    assert sizes.kit(found).name == "sky130"
    assert sizes.supply(found) == 1.8


def test_a_sizing_file_names_its_kit_and_supply(tmp_path):
    found = sizes.load(written(tmp_path, kit="sky130", supply_v=1.62))
    assert sizes.kit(found) is kits.kit("sky130")
    assert sizes.supply(found) == 1.62


def test_a_sizing_file_of_another_kit_fails(tmp_path):
    with pytest.raises(sizes.SizingError, match="kit nokit is not on this machine"):
        sizes.load(written(tmp_path, kit="nokit"))


@pytest.mark.parametrize("volts", [0, -1.8, "1.8", True, None])
def test_a_garbled_supply_fails(volts, tmp_path):
    with pytest.raises(sizes.SizingError, match="supply_v must be a positive number"):
        sizes.load(written(tmp_path, supply_v=volts))


def test_the_sizes_name_the_generator_and_its_devices():
    text = sizes.tcl(sizes.load(SIZING))
    assert "set ::kit(name) sky130\nset ::kit(generator) sky130\n" in text
    assert "set ::size(pull_down,drawn) sky130_fd_pr__nfet_01v8_lvt\n" in text
    assert "set ::size(pull_up,drawn) sky130_fd_pr__pfet_01v8\n" in text
    assert "set ::size(gated_ground,drawn) sky130_fd_pr__nfet_01v8\n" in text


def test_a_device_without_a_generator_fails():
    found = sizes.load(SIZING)
    found["cell"]["pull_up"]["model"] = "pfet_nokit"
    with pytest.raises(sizes.SizingError, match="kit sky130 has no generator for pfet_nokit"):
        sizes.tcl(found)


def test_a_new_sizing_file_names_its_kit_and_supply():
    request = sizing.cell_request(0.35, 0.84)
    predictions = {"tt_27": {"vd_v": 0.34}}
    found = sizing.sizing_file("bank", 2, 2, request, equations.Footer(4, (0.5, 0.15)), predictions, "footer size")
    assert (found["kit"], found["supply_v"]) == ("sky130", 1.8)
    assert found["cell"]["pull_down"]["model"] == "nfet_01v8_lvt"
    assert found["footer"]["diode"]["model"] == "nfet_01v8"


@pytest.mark.parametrize("name", ["wake_buffer", "log_buffer"])
def test_the_corner_supplies_are_the_limits_files(name):
    kit, found = corners.load(ROOT / f"signoff/{name}.limits.toml")
    table = kits.kit(kit)
    assert {corner.process for corner in found} == set(table.supplies)
    assert [corner.name for corner in found if corner.vdd != table.supplies[corner.process]] == []
    assert table.supplies[table.typical] == table.supply


def test_the_table_names_files_and_generators_of_the_kit():
    table = kits.kit()
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set, so the kit's files cannot be found")
    folder = Path(os.environ["PDK_ROOT"], table.folder)
    assert corners.library(table.name) == folder / table.library
    assert (folder / table.xschemrc).is_file()
    library = corners.library(table.name).read_text()
    assert [process for process in table.processes if not re.search(rf"^\.lib {process}\s*$", library, re.M)] == []
    generators = "".join(path.read_text() for path in (folder / "libs.tech/magic").glob("*.tcl"))
    for role, device in table.devices.items():
        assert f"proc {table.generator}::{table.drawn[device]}_draw " in generators, role
        assert (folder / "libs.tech/xschem" / table.primitives / f"{device}.sym").is_file(), role
        assert re.fullmatch(table.transistor, table.model(device)), role
