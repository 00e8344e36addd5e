import numpy as np
import pytest

from footer.benches import cell as cell_bench
from footer.benches import cells
from footer.spice import netlist
from footer.spice import run as spice

from conftest import ROOT

VDD = 1.8
NOISE = "nnoise"


@pytest.fixture
def schematic_cell():
    path = ROOT / "build/netlist/bitcell.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make netlists")
    [cell] = cells.find(netlist.flatten(netlist.read(path), "bitcell"))
    return cell


def noise_margins(cell, header, folder, read):
    """Largest series noise voltage that each stored state survives, found with the loop closed.

    Both inverter inputs get the same swept voltage in the sense that pushes the cell out of its state,
    which is the classic definition of the SNM. The bench's butterfly is not used here."""
    roles = cell.driven()
    wordlines = {half.wordline for half in cell.halves}
    driven = cell_bench.levels(roles, selected=wordlines if read else ())
    lines, node = cells.render(cell, "n", driven, cut={0: "ngate0", 1: "ngate1"})
    outputs = [node(cell.output(half)) for half in cell.halves]

    margins = []
    for high in (0, 1):
        low = 1 - high
        gate_high, gate_low = (f"ngate{index}" for index in (high, low))
        body = [f"vvdd {cell_bench.SUPPLY} 0 {{vdd}}", f"vnoise {NOISE} 0 0", *lines,
                f"enoise_up {gate_high} {outputs[low]} {NOISE} 0 1",
                f"enoise_down {outputs[high]} {gate_low} {NOISE} 0 1",
                ".dc vnoise 0 0.9 0.001"]
        nodesets = {outputs[high]: VDD, outputs[low]: 0.0}
        known = {word for line in lines for word in line.split()[1:5]}
        run = spice.simulate(folder / f"noise{high}", f"noise{high}", "noise-source SNM check", header, body,
                             nodesets=nodesets, known=known)
        sweep = run.voltage(NOISE)
        held = run.voltage(outputs[high]) - run.voltage(outputs[low])
        assert held[0] > VDD / 2, "the cell does not hold its state with no noise"
        lost = np.flatnonzero(held < 0)
        assert len(lost), "the cell kept its state through the whole sweep"
        margins.append(float(sweep[lost[0] - 1]))
    return sorted(margins)


@pytest.mark.parametrize("read", [False, True], ids=["hold", "read"])
def test_butterfly_square_matches_noise_source_margin(read, schematic_cell, header, tmp_path):
    settings = cell_bench.Setup(ROOT / "build/netlist/bitcell.spice", header, tmp_path, VDD)
    [(hold, read_butterfly)] = cell_bench.butterflies([schematic_cell], settings)
    butterfly = read_butterfly if read else hold
    lobes = sorted([butterfly.upper_left, butterfly.lower_right])
    margins = noise_margins(schematic_cell, header, tmp_path, read)
    assert margins == pytest.approx(lobes, abs=0.004)
    assert butterfly.margin == pytest.approx(margins[0], abs=0.004)


def test_cell_holds_above_its_write_trip_and_flips_below(schematic_cell, header, tmp_path):
    settings = cell_bench.Setup(ROOT / "build/netlist/bitcell.spice", header, tmp_path, VDD)
    source = netlist.read(settings.netlist)
    [trip] = cell_bench.write_trips([schematic_cell], source.subcircuit("bitcell"),
                                    netlist.flatten(source, "bitcell"), settings)

    cell = schematic_cell
    wordlines = {half.wordline for half in cell.halves}
    states = {}
    for side, half in enumerate(cell.halves):
        for offset in (-0.02, 0.02):
            driven = cell_bench.levels(cell.driven(), swept=half.bitline, selected=wordlines)
            lines, node = cells.render(cell, "w", driven)
            stored, other = node(cell.output(half)), node(cell.output(cell.halves[1 - side]))
            body = [f"vvdd {cell_bench.SUPPLY} 0 {{vdd}}", f"vbitline {cell_bench.SWEEP} 0 {trip + offset:.4f}",
                    *lines, ".op"]
            known = {word for line in lines for word in line.split()[1:5]}
            name = f"write{side}_{'above' if offset > 0 else 'below'}"
            run = spice.simulate(tmp_path / name, name, "write trip check", header, body,
                                 nodesets={stored: VDD, other: 0.0}, known=known)
            states[side, offset] = float(run.voltage(stored)[0] - run.voltage(other)[0])

    assert all(states[side, -0.02] < 0 for side in (0, 1)), states
    assert any(states[side, 0.02] > VDD / 2 for side in (0, 1)), states
