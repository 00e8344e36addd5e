import random
import re
import types

import klayout.db as db
import pytest

from footer.benches import bank, cells
from footer.benches import static as static_bench
from footer.benches import timing as timing_bench
from footer.spice import netlist

from conftest import CASES, write_testbench

ROWS = [0, 1, 2, 3]


def one_cell(text=None):
    source = netlist.parse(text) if text else netlist.read(CASES / "rc_cell.spice")
    [cell] = cells.find(netlist.flatten(source, "bitcell"))
    return cell


def loaded(name, folder):
    path = CASES / f"{name}.spice"
    ports = netlist.read(path).subcircuit(name).ports
    return bank.load([path], write_testbench(folder, name, ports))


def row_cells(text):
    return cells.find(netlist.flatten(netlist.parse(text), "rc_row_contacts"))


def layout_with(folder, labels, name="rc_bank"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    layer = layout.layer(68, 5)
    for text, (x, y) in labels.items():
        top.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


# port resistors

def test_the_rail_mesh_reduces_to_its_resistance_to_the_port():
    cell = one_cell()
    port = next(element for element in cell.elements if element.name == "Rport_vgnd__1")
    assert port.nodes == ["vgnd__1", "vgnd"]
    # 200 ohm beside 300 + 50 ohm, then 10 ohm to the port
    assert netlist.number(port.value) == pytest.approx(10 + 1 / (1 / 200 + 1 / 350), rel=1e-5)
    assert [element for element in cell.elements if element.kind == "r" and "vgnd__1" in element.nodes] == [port]
    other = next(element for element in cell.elements if element.name == "Rport_vgnd__2")
    assert netlist.number(other.value) == pytest.approx(4.0, rel=1e-5)


def test_terminals_that_share_wiring_are_joined_by_the_reduced_mesh(tmp_path):
    cell = next(cell for cell in loaded("rc_row_contacts", tmp_path).cells if cell.name == "wl[0] bl[0]/blb[0]")
    values = {element.name: netlist.number(element.value) for element in cell.elements if element.kind == "r"}
    # 100 and 4 ohm meet at a piece 2 ohm from the port: Z = [[102, 2], [2, 6]]
    assert values["Rport_vgnd__1"] == pytest.approx(152, rel=1e-5)
    assert values["Rport_vgnd__2"] == pytest.approx(608 / 100, rel=1e-5)
    assert values["Rmesh_vgnd__1_vgnd__2"] == pytest.approx(304, rel=1e-5)


def test_wiring_between_rail_pieces_that_no_device_touches_is_left_out():
    cell = one_cell()
    names = {element.name for element in cell.elements}
    assert not names & {"Rv0", "Rv1", "Rv2", "Rv3", "Cv"}
    assert not {"vgnd__3", "vgnd__4"} & {node for element in cell.elements for node in element.nodes}
    assert [cell.local(node) for node in ("vgnd__1", "vgnd__3", "vgnd__4")] == ["vgnd__1", "vgnd", "vgnd"]


def test_render_takes_the_far_rail_pieces_as_the_port():
    lines, named = cells.render(one_cell(), "c", {})
    assert not [line for line in lines if "vgnd__3" in line or "vgnd__4" in line]
    assert named("vgnd__3") == named("vgnd__4") == named("vgnd") == "c_vgnd"
    assert "Rc_Rport_vgnd__1 c_vgnd__1 c_vgnd 137.273" in lines


# garbled values

@pytest.mark.parametrize("value", ["{rwire}", "'2*rwire'", "0", "-300"])
def test_garbled_resistor_on_a_merged_rail_segment_fails(value):
    text = (CASES / "rc_cell.spice").read_text().replace("Rv1 vgnd__1 vgnd__4 300", f"Rv1 vgnd__1 vgnd__4 {value}")
    with pytest.raises(cells.CellError, match="cannot read the value of Rv1"):
        one_cell(text)


# groups

@pytest.mark.parametrize("name", ["rc_row_contacts", "rc_row_contacts_swapped"])
def test_cells_differing_in_rail_contact_form_one_group_measured_on_the_150_ohm_cell(name, tmp_path):
    found = loaded(name, tmp_path)
    # the 150 ohm contact and its 4 ohm neighbour meet 4 ohm from the port: Z = [[154, 4], [4, 8]]
    assert sorted(static_bench.rail_contact(cell) for cell in found.cells) == pytest.approx([152, 304], rel=1e-5)
    [chosen] = static_bench.distinct(found.cells)
    assert chosen.name == "wl[0] bl[1]/blb[1]"
    assert static_bench.rail_contact(chosen) == pytest.approx(304, rel=1e-5)


def test_cells_differing_in_a_storage_resistor_form_two_groups(tmp_path):
    found = loaded("rc_row_storage", tmp_path)
    assert sorted(cell.name for cell in static_bench.distinct(found.cells)) == ["wl[0] bl[0]/blb[0]", "wl[0] bl[1]/blb[1]"]


@pytest.mark.parametrize("seed", range(5))
def test_shape_ignores_net_names_and_element_order(seed):
    text = (CASES / "rc_cell.spice").read_text()
    head, *body, tail = text.splitlines()[1:]
    random.Random(seed).shuffle(body)
    renamed = "\n".join([head, *body, tail])
    renamed = re.sub(r"\bqb__", "a_30_40#__", re.sub(r"\bq__", "a_10_20#__", renamed))
    renamed = re.sub(r"\bvgnd__(\d)", lambda match: f"vgnd__{int(match[1]) + 10}", renamed)
    assert static_bench.shape(one_cell(renamed)) == static_bench.shape(one_cell())


def test_footer_elements_leave_out_the_wiring_between_port_pieces(tmp_path):
    found = loaded("rc_row_contacts", tmp_path)
    assert [element.name for element in static_bench.footer_elements(found)] == ["XMG0", "XMD0"]


def test_storage_resistor_ends_in_either_order_give_one_group():
    text = (CASES / "rc_row_contacts.spice").read_text()
    text = text.replace("R10 a_212_330#__2 a_212_330#__1", "R10 a_212_330#__1 a_212_330#__2")
    assert len(static_bench.distinct(row_cells(text))) == 1


def test_pull_down_drain_and_source_in_either_order_give_one_group():
    text = (CASES / "rc_row_contacts.spice").read_text()
    text = text.replace("X14 a_120_40#__3 a_212_330#__1 vgnd__6", "X14 vgnd__6 a_212_330#__1 a_120_40#__3")
    assert len(static_bench.distinct(row_cells(text))) == 1


# far row

@pytest.mark.parametrize("wake, lines, far", [
    (0.0, [40.0, 30.0, 20.0, 10.0], 0),
    (0.0, [10.0, 20.0, 30.0, 40.0], 3),
    (50.0, [40.0, 30.0, 20.0, 10.0], 3),
], ids=["first row far", "last row far", "wake above the array"])
def test_far_row_is_the_word_line_label_farthest_from_wake(tmp_path, wake, lines, far):
    labels = {"wake": (2.0, wake), **{f"wl[{row}]": (0.0, y) for row, y in zip(ROWS, lines)}}
    array = types.SimpleNamespace(name="rc_bank", rows=ROWS)
    assert timing_bench.far_row(array, layout_with(tmp_path, labels)) == far


@pytest.mark.parametrize("left_out, words", [("wake", "no wake pin"), ("wl[2]", "no word line 2")])
def test_layout_without_a_label_fails(tmp_path, left_out, words):
    labels = {"wake": (2.0, 0.0), **{f"wl[{row}]": (0.0, 10.0 * (row + 1)) for row in ROWS}}
    del labels[left_out]
    array = types.SimpleNamespace(name="rc_bank", rows=ROWS)
    with pytest.raises(timing_bench.TimingError, match=words):
        timing_bench.far_row(array, layout_with(tmp_path, labels))


def test_far_row_without_a_layout_is_the_last_row():
    assert timing_bench.far_row(types.SimpleNamespace(name="rc_bank", rows=ROWS)) == 3
