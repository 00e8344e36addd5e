import json
import types

import pytest

from footer.benches import bank
from footer.benches import timing as timing_bench
from footer.sizing import equations, sizing, tables
from footer.spice import corners
from footer.spice import run as spice

from conftest import ROOT

LIMITS = ROOT / "signoff/wake_buffer.limits.toml"
NETLIST = ROOT / "build/netlist/sim/wake_buffer.spice"
BENCH = ROOT / "build/netlist/sim/wake_buffer_tb.spice"
DESIGN = json.loads((ROOT / "sizing/wake_buffer.json").read_text())


@pytest.fixture
def schematic_bank():
    for path in (NETLIST, BENCH):
        if not path.exists():
            pytest.fail(f"{path} is missing: run make netlists")


def corner_header(name, folder):
    _, [corner] = corners.load(LIMITS, [name])
    return corners.header(corner, folder), corner.vdd


def timing(name, folder):
    header, vdd = corner_header(name, folder)
    settings = types.SimpleNamespace(netlist=NETLIST, header=header, folder=folder / "timing", vdd=vdd, seed=None)
    return timing_bench.measure(settings, BENCH), header, vdd


def cell_tables(header, vdd, folder):
    request = sizing.cell_request(*sizing.given_cell(DESIGN["cell"]))
    return tables.build(request, header, vdd, folder / "tables", folder / "cache")




def test_wake_time_matches_the_wake_integral(schematic_bank, tmp_path):
    # the sizing tool's integral of C dV / I over the same fingers and diode from the Vd that the bench found
    result, header, vdd = timing("ss_m40", tmp_path)
    vd = result.vd
    found = cell_tables(header, vdd, tmp_path)
    footer = DESIGN["footer"]
    integral = equations.wake_time(found, equations.Bank(DESIGN["rows"], DESIGN["columns"]),
                                   equations.Footer(footer["gated_ground"]["fingers"],
                                                    (footer["diode"]["w"], footer["diode"]["l"])), vd)
    print(f"ss_m40: wake {result.figures['wake_ns'] * 1e3:.1f} ps in ngspice, {integral * 1e12:.1f} ps by the integral")
    assert integral * 1e9 == pytest.approx(result.figures["wake_ns"], rel=0.2)


def test_grounded_split_matches_the_bit_line_charge_over_the_read_current(schematic_bank, tmp_path):
    # (15 fF and the bit line's own capacitance) times 100 mV over the read current of the grounded bank at its DC
    # operating point, against the bench's slowest column with the rail tied
    result, header, vdd = timing("tt_27", tmp_path)
    tied = result.details["split_tied_s"]

    loaded = bank.load([NETLIST], BENCH)
    row = timing_bench.far_row(loaded)
    stored = bank.checkerboard(loaded)
    control = [f"alter {loaded.bench.tie} {bank.TIED_OHMS}", "op", "write read.raw", "quit"]
    kept = [f"i({source})" for source in loaded.bench.sources()] + [f"v({node})" for node in sorted(loaded.known)]
    runs = spice.simulate(tmp_path / "read", "read", "grounded bank reading its far row (generated)", header,
                          bank.deck(loaded, vdd, {loaded.bench.wordlines[row]: vdd}) + bank.saves(kept),
                          nodesets=bank.nodesets(loaded, stored, vdd), known=loaded.known, control=control,
                          outputs=["read.raw"])
    wanted = timing_bench.expected_signs(loaded, stored, row)
    currents = []
    for column, sign in wanted.items():
        low_side = "blb" if sign > 0 else "bl"
        currents.append(bank.last(runs["read.raw"], f"i({loaded.bench.bitlines[low_side, column]})"))
    read = min(abs(current) for current in currents)
    capacitance = equations.bitline_capacitance(cell_tables(header, vdd, tmp_path),
                                                equations.Bank(DESIGN["rows"], DESIGN["columns"]))
    hand = capacitance * timing_bench.SPLIT_VOLTS / read
    print(f"tt_27: grounded split {tied * 1e12:.1f} ps in ngspice, {hand * 1e12:.1f} ps by hand "
          f"({capacitance * 1e15:.1f} fF, {read * 1e6:.1f} uA)")
    assert hand == pytest.approx(tied, rel=0.2)
