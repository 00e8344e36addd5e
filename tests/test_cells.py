import pytest

from footer.benches import cells
from footer.spice import netlist
from footer.errors import FooterError

from conftest import CASES, ROOT


def found(name, top="bitcell"):
    source = netlist.read(CASES / name)
    return cells.find(netlist.flatten(source, top))


def roles(cell):
    """Device names by role and half, with the rails, bit line and word line as the ports name them."""
    return [
        {"pull-down": sorted(device.element.name for device in half.pull_down),
         "pull-up": sorted(device.element.name for device in half.pull_up),
         "access": sorted(device.element.name for device in half.access),
         **{role: cell.ports[getattr(half, role)] for role in ("bitline", "wordline", "ground", "supply")}}
        for half in cell.halves]


def test_named_cell_is_found():
    [cell] = found("bitcell_named.spice")
    assert roles(cell) == [
        {"pull-down": ["X0"], "pull-up": ["X4"], "access": ["X2"], "bitline": "bl", "wordline": "wl", "ground": "vgnd", "supply": "vdd"},
        {"pull-down": ["X3"], "pull-up": ["X1"], "access": ["X5"], "bitline": "blb", "wordline": "wl", "ground": "vgnd", "supply": "vdd"},
    ]
    assert sorted(cell.pieces(cell.halves[0])) == ["q__1", "q__2", "q__3"]


def test_coordinate_names_give_the_same_cell():
    [named] = found("bitcell_named.spice")
    [coordinates] = found("bitcell_coordinates.spice")
    assert roles(coordinates) == roles(named)
    assert [element.name for element in coordinates.elements] == [element.name for element in named.elements]
    assert sorted(coordinates.pieces(coordinates.halves[1])) == ["a_212_330#__1", "a_212_330#__2", "a_212_330#__3"]


def test_floating_metal_tie_is_no_wire():
    [cell] = found("bitcell_named.spice")
    names = {element.name for element in cell.elements}
    assert "Rfloat0" not in names and "Cw7" not in names


def test_every_cell_of_a_hierarchy_is_found():
    path = ROOT / "build/netlist/bitcell_2x2.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make netlists")
    source = netlist.read(path)
    found_cells = cells.find(netlist.flatten(source, "bitcell_2x2"))
    assert sorted(cell.name for cell in found_cells) == ["wl0 bl0/blb0", "wl0 bl1/blb1", "wl1 bl0/blb0", "wl1 bl1/blb1"]
    assert sorted(cell.halves[0].storage for cell in found_cells) == ["x00.q", "x01.q", "x10.q", "x11.q"]


def test_cut_gates_take_the_given_node():
    [cell] = found("bitcell_named.spice")
    lines, node = cells.render(cell, "h0", {}, cut={0: "nsweep", 1: "nsweep"})
    inverters = [line for line in lines if line.split()[0] in ("Xh0_X0", "Xh0_X1", "Xh0_X3", "Xh0_X4")]
    assert len(inverters) == 4 and all(line.split()[2] == "nsweep" for line in inverters)
    access = next(line for line in lines if line.startswith("Xh0_X2 "))
    assert access.split()[2] == node("wl__1")


@pytest.mark.parametrize("name, words", [
    ("bitcell_missing_pullup.spice", "no pull-up in the half on blb"),
    ("bitcell_short_line.spice", "X3 has 2 nodes where sky130_fd_pr__nfet_01v8_lvt takes 4"),
    ("bitcell_garbled.spice", "Rw2 has %% after its value"),
    ("empty.spice", "the netlist is empty"),
])
def test_broken_netlists_fail(name, words):
    with pytest.raises(FooterError, match=words):
        found(name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FooterError, match="no such netlist"):
        netlist.read(tmp_path / "absent.spice")


def test_subcircuit_without_a_cell_fails():
    source = netlist.parse(".subckt inverter a y vdd vss\n"
                           "X0 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                           "X1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(FooterError, match="no cross-coupled pair"):
        cells.find(netlist.flatten(source, "inverter"))
