import json
import math

import numpy as np
import pytest

from footer.sizing import equations, wiring
from footer.errors import FooterError

from conftest import CASES, ROOT

FOOTER = CASES / "wiring_footer.spice"
TILE = CASES / "wiring_tile.spice"
GDS = ROOT / "build/gds/bitcell.gds"


def test_the_rule_meets_the_hand_sums():
    found = wiring.measure(FOOTER, TILE, GDS)
    # half an ampere through 10 and 30 ohms on the rail side, through 20 ohms each on the ground side
    assert found.drain_ohms == pytest.approx(2 * 10.0)
    assert found.source_ohms == pytest.approx(2 * 10.0)
    # the footer's rail holds 2 fF over two fingers, the tile's 10 fF over four cells
    assert found.finger_farads == pytest.approx(1e-15)
    assert found.cell_farads == pytest.approx(2.5e-15)


def test_the_strap_is_the_middle_met2_line():
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(GDS))
    height = layout.cell("bitcell").bbox().height()
    # 180 nm from the middle to each via, half a 150 nm via and 55 nm of enclosure on both sides
    assert wiring.strap_ohms(GDS) == pytest.approx(0.125 * height / 620)


def test_rule_scales_with_the_bank():
    rule = wiring.Wiring(cell_farads=2e-15, finger_farads=1e-15, drain_ohms=200, source_ohms=300, strap_ohms=1.0)
    bank = equations.Bank(8, 16)
    assert rule.capacitance(bank, 10) == pytest.approx(128 * 2e-15 + 10e-15)
    assert rule.series(20) == (10.0, 15.0)
    assert rule.line(bank) == pytest.approx(0.5)


@pytest.mark.parametrize("change, words", [
    (("R1 vgnd__a vgnd 10", "R1 vgnd__a vgnd"), "no value"),
    (("sky130_fd_pr__nfet_01v8 w=1", "sky130_fd_pr__pfet_01v8 w=1"), "no gated-ground finger"),
    (("R2 vgnd__b vgnd 30", "R2 vgnd__b vgnd__x 30"), "no path"),
    (("X1 vss__b wake vgnd__b", "X1 vss__b wake wake__b"), "does not run from vgnd to vss"),
])
def test_a_garbled_footer_fails(tmp_path, change, words):
    path = tmp_path / "footer.spice"
    path.write_text(FOOTER.read_text().replace(*change))
    with pytest.raises(FooterError, match=words):
        wiring.measure(path, TILE, GDS)


def test_a_tile_short_of_pull_downs_fails(tmp_path):
    path = tmp_path / "tile.spice"
    path.write_text("".join(line + "\n" for line in TILE.read_text().splitlines() if not line.startswith("X7")))
    with pytest.raises(wiring.WiringError, match="7 pull-downs"):
        wiring.measure(FOOTER, path, GDS)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(Exception, match="no such"):
        wiring.measure(tmp_path / "none.spice", TILE, GDS)
    with pytest.raises(wiring.WiringError, match="no such layout"):
        wiring.measure(FOOTER, TILE, tmp_path / "none.gds")


def test_the_file_round_trips(tmp_path):
    rule = wiring.Wiring(2.249e-15, 5.671e-16, 208.7, 276.4, 0.9355)
    wiring.write(rule, tmp_path / "wiring.json", "footer wiring", ["the cases"])
    assert wiring.load(tmp_path / "wiring.json") == rule


@pytest.mark.parametrize("text, words", [
    ("{", "not valid JSON"),
    ('{"generated": "x"}', "no wiring table"),
    ('{"wiring": {"cell_farads": 1e-15}}', "lacks finger_farads"),
    ('{"wiring": {"cell_farads": -1e-15, "finger_farads": 0, "drain_ohms": 1, "source_ohms": 1, "strap_ohms": 1}}',
     "cell_farads is not"),
    ('{"wiring": {"cell_farads": "1f", "finger_farads": 0, "drain_ohms": 1, "source_ohms": 1, "strap_ohms": 1}}',
     "cell_farads is not"),
])
def test_a_garbled_file_fails(tmp_path, text, words):
    path = tmp_path / "wiring.json"
    path.write_text(text)
    with pytest.raises(wiring.WiringError, match=words):
        wiring.load(path)
    with pytest.raises(wiring.WiringError, match="no such"):
        wiring.load(tmp_path / "none.json")


class OhmicTables:
    """A gated-ground finger that is a plain resistor whatever its gate, on a rail of fixed capacitance."""

    OHMS = 1000.0

    def __init__(self):
        self.vdd = 1.8
        self.arrays = {"ramp_volts": np.linspace(0, 1, 11)}

    def on(self, name, gate, drain):
        return np.asarray(drain, dtype=float) / self.OHMS + 0 * np.asarray(gate, dtype=float)

    def charge(self, what, volts):
        return 0 * np.asarray(volts, dtype=float)


def test_series_wiring_adds_to_each_finger():
    rule = wiring.Wiring(drain_ohms=300, source_ohms=700)
    current = equations.gated_current(OhmicTables(), 4, np.array([0.1, 0.4]), rule)
    assert current == pytest.approx(np.array([0.1, 0.4]) * 4 / (1000 + 300 + 700), rel=1e-9)


def test_the_strap_line_adds_half_its_time_constant():
    rule = wiring.Wiring(cell_farads=1e-15, drain_ohms=1000, strap_ohms=4.0)
    bank = equations.Bank(16, 4)
    rail = 1e-12

    def capacitance(volts):
        return rail + 0 * volts

    def cells(volts):
        return bank.cells * rule.cell_farads + 0 * volts

    found = equations.discharge(OhmicTables(), 8, 0.4, capacitance, edge=0.0, wiring=rule,
                                line=(rule.line(bank), cells))
    # (1000 + 1000) / 8 ohms against the lumped picofarad, and 16 ohms of strap against 64 fF spread along it
    assert found == pytest.approx((250 * rail + 16 * 64e-15 / 2) * math.log(0.4 / 0.05), rel=1e-6)
