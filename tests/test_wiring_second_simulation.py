import json

import numpy as np
import pytest
from scipy.integrate import trapezoid

from footer.benches import bank
from footer.sizing import agreement, equations, sizing, tables, wiring
from footer.spice import corners
from footer.spice import run as spice
from footer.sizing.sizing import FINGER, cell_request

from conftest import ROOT

LIMITS = ROOT / "signoff/wake_buffer.limits.toml"
SIZING = ROOT / "sizing/wake_buffer.json"
WIRING = ROOT / "sizing/wiring.json"
REDUCED = ROOT / "build/reduced/wake_buffer.spice"
BENCH = ROOT / "build/netlist/sim/wake_buffer_tb.spice"
RC_WAKE = ROOT / "tests/fixtures/wake_buffer_timing_ss_m40.json"
LOW, HIGH = 0.3, 0.4


def corner_tables(name, folder, request):
    kit, [corner] = corners.load(LIMITS, [name])
    header = corners.header(corner, folder, kit)
    return corner, header, tables.build(request, header, corner.vdd, folder / "tables", folder / "cache")


def test_wake_through_wiring_and_a_strap_line_matches_ngspice(tmp_path):
    # eight fingers, each with its own rail-side and ground-side resistor, a lumped capacitor at the footer and a
    # ladder of 16 sections standing for the straps; the far end must fall below 50 mV when the equation says
    corner, header, found = corner_tables("ss_m40", tmp_path, cell_request(0.30, 0.84))
    fingers, start, edge, sections = 8, 0.4, 50e-12, 16
    lumped, spread = 0.5e-12, 1.0e-12
    rule = wiring.Wiring(drain_ohms=200.0, source_ohms=300.0, strap_ohms=50.0)
    strap = equations.Bank(1, 1)

    def capacitance(volts):
        return lumped + spread + equations.rail_capacitance(found, equations.Bank(0, 0), fingers, volts)

    predicted = equations.discharge(found, fingers, start, capacitance, edge=edge, wiring=rule,
                                    line=(rule.line(strap), lambda volts: spread + 0 * volts))

    body = [f"vgate gate 0 pwl(0 0 100p 0 {100e-12 + edge:g} {corner.vdd:g})", f"c0 n0 0 {lumped:g}"]
    for index in range(fingers):
        body += [FINGER.line(f"finger{index}", f"d{index}", "gate", f"s{index}", "0"),
                 f"rd{index} n0 d{index} {rule.drain_ohms:g}", f"rs{index} s{index} 0 {rule.source_ohms:g}"]
    for index in range(1, sections + 1):
        body += [f"rl{index} n{index - 1} n{index} {rule.strap_ohms / sections:g}",
                 f"cl{index} n{index} 0 {spread / sections:g}"]
    body += [*(f".ic v(n{index})={start:g}" for index in range(sections + 1)), ".tran 0.5p 3n 0 0.5p"]
    run = spice.simulate(tmp_path, "line", "gated-ground fingers through wiring and a strap ladder", header, body)
    times = run.vectors["time"]
    edge_time = times[np.argmax(run.voltage("gate") >= corner.vdd / 2)]
    below = np.flatnonzero(run.voltage(f"n{sections}") < 0.05)
    assert len(below), "the far end never fell below 50 mV"
    simulated = times[below[0]] - edge_time
    print(f"ss_m40: predicted {predicted * 1e12:.1f} ps, ngspice {simulated * 1e12:.1f} ps")
    assert predicted == pytest.approx(simulated, rel=0.10)


def test_wake_with_the_wiring_meets_the_rc_bank_at_ss_m40(tmp_path):
    record = json.loads(RC_WAKE.read_text())
    bank_, footer, request = agreement.design(SIZING)
    _, _, found = corner_tables("ss_m40", tmp_path, request)
    rail = equations.sleep_rail(found, bank_, footer)
    predicted = equations.wake_time(found, bank_, footer, rail, wiring=wiring.load(WIRING)) * 1e9
    bare = equations.wake_time(found, bank_, footer, rail) * 1e9
    print(f"ss_m40: tool {predicted:.4f} ns with the wiring, {bare:.4f} ns without, rc bank {record['wake_ns']:.4f} ns "
          f"({record['run']})")
    assert predicted == pytest.approx(record["wake_ns"], rel=0.10)
    assert bare < 0.6 * record["wake_ns"]


def test_rail_capacitance_matches_the_extracted_bank(tmp_path):
    # the rc bank's rail driven from 0.3 to 0.4 V in 1 ns with the footer off: the charge that the source gives
    # against the tool's devices and wiring over the same swing
    for path in (REDUCED, BENCH):
        if not path.exists():
            pytest.fail(f"{path} is missing: run make layouts netlists")
    bank_, footer, request = agreement.design(SIZING)
    corner, header, found = corner_tables("tt_27", tmp_path, request)
    loaded = bank.load([REDUCED], BENCH)
    levels = bank.nodesets(loaded, bank.checkerboard(loaded), corner.vdd)
    lines = bank.deck(loaded, 0) + [f"vdrive vgnd 0 pwl(0 {LOW:g} 0.5n {LOW:g} 1.5n {HIGH:g} 2n {HIGH:g})",
                                     ".save i(vdrive)", *(f".ic v({node})={volts:g}" for node, volts in levels.items()),
                                     ".tran 25p 2n 0 25p"]
    run = spice.simulate(tmp_path / "rail", "rail", "the rc bank's rail driven over 100 mV (generated)", header, lines)
    times = run.vectors["time"]
    current = -np.asarray(run.vectors["i(vdrive)"], dtype=float)
    window = times >= 0.5e-9
    extracted = trapezoid(current[window], times[window]) / (HIGH - LOW)

    rule = wiring.load(WIRING)
    devices = (bank_.cells * (found.charge("cell", HIGH) - found.charge("cell", LOW))
               + footer.fingers * (found.charge("finger", HIGH) - found.charge("finger", LOW))) / (HIGH - LOW)
    tool = devices + rule.capacitance(bank_, footer.fingers)
    print(f"tt_27: rail {extracted * 1e15:.0f} fF in the rc bank, tool {tool * 1e15:.0f} fF "
          f"({devices * 1e15:.0f} fF of devices)")
    assert tool == pytest.approx(extracted, rel=0.15)
