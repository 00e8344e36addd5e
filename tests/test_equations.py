import json
import math

import numpy as np
import pytest

from footer.sizing import equations, sizing, tables
from footer.spice import corners
from footer.spice import run as spice
from footer.sizing.sizing import FINGER, cell_request

from conftest import ROOT

LIMITS = ROOT / "signoff/wake_buffer.limits.toml"


class LawTables:
    """Tables that follow written laws: the cell's leakage falls as exp(-V / FALL) and the diode's current
    rises as exp(V / RISE), so the balance can be solved on paper."""

    FALL, RISE = 0.2, 0.05
    LEAK = 4e-12
    SATURATION = 256 * LEAK * math.exp(-5)

    def __init__(self):
        self.vdd = 1.8
        self.arrays = {"source_volts": np.linspace(0, 0.9, 46)}

    def off(self, name, end, source, drain):
        source = np.asarray(source, dtype=float)
        return self.LEAK * np.exp(-source / self.FALL) if name == "pull_down" else 0 * source

    def pull_up_off(self, drain):
        return 0 * np.asarray(drain, dtype=float)

    def access_high(self):
        return 0.0, 0.0

    def junction(self, volts):
        return 0 * np.asarray(volts, dtype=float)

    def diode(self, size, volts):
        width, length = size
        return width / length * 0.15 * self.SATURATION * np.exp(np.asarray(volts, dtype=float) / self.RISE)


def test_sleep_rail_meets_the_paper_solution():
    # 256 LEAK exp(-V / 0.2) = SATURATION exp(V / 0.05) gives V (1 / 0.2 + 1 / 0.05) = 5, so V = 0.2 V
    rail = equations.sleep_rail(LawTables(), equations.Bank(16, 16), equations.Footer(0, (1.0, 0.15)))
    assert rail == pytest.approx(0.2, abs=1e-5)


def test_leakage_ratio_meets_the_paper_solution():
    assert equations.leakage_ratio(LawTables(), 0.2) == pytest.approx(math.exp(-1), rel=1e-6)


def test_a_wider_diode_lowers_the_rail():
    bank = equations.Bank(16, 16)
    assert (equations.sleep_rail(LawTables(), bank, equations.Footer(0, (2.0, 0.15)))
            < equations.sleep_rail(LawTables(), bank, equations.Footer(0, (1.0, 0.15))))


def test_a_footer_that_outruns_the_leakage_fails():
    with pytest.raises(equations.EquationError, match="more than the bank's leakage"):
        equations.sleep_rail(LawTables(), equations.Bank(1, 1), equations.Footer(0, (1e6, 0.15)))


@pytest.fixture(scope="module")
def slow_cold(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ss_m40")
    kit, [corner] = corners.load(LIMITS, ["ss_m40"])
    header = corners.header(corner, folder, kit)
    return corner, header, tables.build(cell_request(0.30, 0.84), header, corner.vdd, folder / "tables", folder / "cache")


def test_discharge_matches_one_device_with_a_lumped_capacitor(slow_cold, tmp_path):
    corner, header, found = slow_cold
    fingers, start, farads, edge = 16, 0.4, 1.2e-12, 50e-12

    def capacitance(volts):
        return farads + equations.rail_capacitance(found, equations.Bank(0, 0), fingers, volts)

    predicted = equations.discharge(found, fingers, start, capacitance, edge=edge)

    body = [f"vgate gate 0 pwl(0 0 100p 0 {100e-12 + edge:g} {corner.vdd:g})", f"c1 rail 0 {farads:g}",
            *(FINGER.line(f"finger{index}", "rail", "gate", "0", "0") for index in range(fingers)),
            f".ic v(rail)={start:g}", ".tran 0.5p 1n 0 0.5p",
            f".meas tran edge when v(gate)={corner.vdd / 2:g} rise=1",
            ".meas tran low when v(rail)=0.05 fall=1"]
    run = spice.simulate(tmp_path, "discharge", "one gated-ground device and a lumped capacitor", header, body)
    edge_time = run.vectors["time"][np.argmax(run.voltage("gate") >= corner.vdd / 2)]
    below = np.flatnonzero(run.voltage("rail") < 0.05)
    assert len(below), "the rail never fell below 50 mV"
    simulated = run.vectors["time"][below[0]] - edge_time
    assert predicted == pytest.approx(simulated, rel=0.10), f"predicted {predicted * 1e12:.1f} ps, simulated {simulated * 1e12:.1f} ps"


def test_split_ratio_falls_as_the_footer_widens(slow_cold):
    _, _, found = slow_cold
    bank = equations.Bank(16, 16)
    narrow, wide = (equations.split_ratio(found, bank, fingers) for fingers in (4, 64))
    assert wide < narrow
    assert 1.0 < wide


def test_a_split_that_never_comes_fails(slow_cold):
    _, _, found = slow_cold
    with pytest.raises(equations.EquationError, match="does not reach|rises past"):
        equations.split_times(found, equations.Bank(1, 4096, bitline_outside=1e-12), 1)


def test_wake_is_slower_with_fewer_fingers(slow_cold):
    _, _, found = slow_cold
    bank = equations.Bank(16, 16)
    times = [equations.wake_time(found, bank, equations.Footer(fingers, (1.0, 0.15)), 0.4) for fingers in (8, 32)]
    assert times[0] > 3 * times[1]


def test_a_rail_already_low_has_no_wake_time(slow_cold):
    _, _, found = slow_cold
    with pytest.raises(equations.EquationError, match="not above"):
        equations.wake_time(found, equations.Bank(16, 16), equations.Footer(16, (1.0, 0.15)), 0.04)


def test_hand_checks_order(slow_cold):
    _, _, found = slow_cold
    trip = equations.trip_point(found)
    assert 0 < equations.read_rise(found) < trip < found.vdd
    assert 0 < equations.write_fall(found) < trip


def test_ratios():
    cell = {"pull_down": {"w": 0.84, "l": 0.15}, "access": {"w": 0.42, "l": 0.15}, "pull_up": {"w": 0.42, "l": 0.30}}
    assert equations.ratios(cell) == pytest.approx((2.0, 0.5))


@pytest.mark.parametrize("name, rail", [("tt_27", 0.35), ("ss_125", 0.3), ("ss_m40", 0.3966)])
def test_cell_currents_match_one_cell_in_ngspice(name, rail, tmp_path):
    # at ss 125 C the on pull-down's junctions outweigh the channels, so the rail current changes sign there
    path = ROOT / "build/netlist/sim/bitcell.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make netlists")
    design = json.loads((ROOT / "sizing/wake_buffer.json").read_text())
    kit, [corner] = corners.load(LIMITS, [name])
    header = corners.header(corner, tmp_path, kit)
    found = tables.build(cell_request(*sizing.given_cell(design["cell"])), header, corner.vdd, tmp_path / "tables",
                         tmp_path / "cache")

    body = [f'.include "{path}"', f"vvdd vdd 0 {corner.vdd:g}", f"vbl bl 0 {corner.vdd:g}",
            f"vblb blb 0 {corner.vdd:g}", "vwl wl 0 0", f"vrail rail 0 {rail:g}", "x1 bl blb wl vdd rail 0 bitcell", ".op"]
    run = spice.simulate(tmp_path / "cell", "cell", "one sleeping cell", header, body,
                         nodesets={"x1.q": 0.0, "x1.qb": corner.vdd}, known={"x1.q", "x1.qb"}, abstol=spice.LEAKAGE_ABSTOL)
    supply = -sum(run.vectors[f"i({source})"][0] for source in ("vvdd", "vbl", "vblb"))
    into_rail = run.vectors["i(vrail)"][0]
    assert equations.cell_supply_current(found, rail) == pytest.approx(supply, rel=0.05)
    assert equations.cell_rail_current(found, rail) == pytest.approx(into_rail, rel=0.10)
