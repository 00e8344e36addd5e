import json
import re
import types

import numpy as np
import pytest

from footer.benches import cell as cell_bench
from footer.benches import snm
from footer.benches import static as static_bench
from footer.spice import corners
from footer.spice import run as spice
from footer.__main__ import main
from footer.benches.snm import Butterfly

from conftest import CASES, ROOT, write_testbench

LIMITS = ROOT / "signoff/wake_buffer.limits.toml"
SMALL = CASES / "bank_4x2.spice"
PORTS = "wl[0] wl[1] wl[2] wl[3] bl[0] bl[1] blb[0] blb[1] wake vgnd vdd vss".split()


def corner_header(name, folder, mismatch=False):
    _, [corner] = corners.load(LIMITS, [name])
    header = corners.header(corner, folder)
    if mismatch:
        header.write_text(header.read_text().replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"))
    return header, corner.vdd


def run(folder, header, vdd, netlist=SMALL, model="bank_4x2"):
    bench = write_testbench(folder, model, PORTS)
    options = types.SimpleNamespace(netlist=str(netlist), header=str(header), dir=str(folder / "runs"), vdd=str(vdd),
                                    testbench=str(bench))
    return static_bench.main(options)


# retention

@pytest.mark.parametrize("split, held", [(0.4 + 0.001, 0.8), (0.4 - 0.001, 0.9)], ids=["above", "below"])
def test_lowest_held_at_half_the_supply(split, held):
    # at 0.8 V the cell holds exactly when its nodes are more than 0.4 V apart
    supply = np.array([1.0, 0.9, 0.8, 0.7])
    other = np.array([0.1, 0.1, 0.1, 0.1])
    stored = np.array([0.9, 0.8, 0.1 + split, 0.1])
    assert static_bench.lowest_held(supply, stored, other) == pytest.approx(held)


def test_a_bit_lost_once_stays_lost():
    supply = np.array([1.0, 0.9, 0.8, 0.7])
    assert static_bench.lowest_held(supply, np.array([1.0, 0.1, 0.8, 0.7]), np.zeros(4)) == pytest.approx(1.0)


def test_a_cell_lost_at_the_top_holds_nowhere():
    assert static_bench.lowest_held(np.array([1.0, 0.9]), np.array([0.2, 0.9]), np.array([0.1, 0.0])) is None


def test_mirror_gain_from_the_footer_current():
    assert static_bench.mirror_gain(256e-15, 1e-15, 256) == pytest.approx(255)


@pytest.mark.parametrize("footer, cell, words", [(1e-12, -1e-15, "sinks"), (0.0, 1e-15, "sinks"),
                                                 (1e-12, 1e-16, "1e+04 cells"), (1e-13, 1e-15, "100 cells")],
                         ids=["cell reversed", "no footer current", "far above the bank", "far below the bank"])
def test_mirror_gain_out_of_reason_is_a_note(footer, cell, words):
    assert words in static_bench.mirror_gain(footer, cell, 256)


# least cell and header switch

@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_least_cell_in_either_order(first, second):
    margins = [(Butterfly(first, 0.5), Butterfly(0.4, 0.4)), (Butterfly(0.6, second), Butterfly(0.1, 0.3))]
    assert static_bench.least(margins, 0) == pytest.approx(min(first, second))
    assert static_bench.least(margins, 1) == pytest.approx(0.1)


def test_no_cell_fails():
    with pytest.raises(static_bench.StaticError, match="no cell"):
        static_bench.least([], 0)


@pytest.mark.parametrize("text, sampled", [(".param MC_MM_SWITCH=0\n", False), (".param MC_MM_SWITCH=1\n", True),
                                           (".param MC_MM_SWITCH=1\n.param mc_mm_switch = 0\n", False),
                                           ("* no switch\n", False)])
def test_mismatch_switch(tmp_path, text, sampled):
    header = tmp_path / "header.spice"
    header.write_text(text)
    assert static_bench.sampled(header) is sampled


def test_garbled_mismatch_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=on\n")
    with pytest.raises(static_bench.StaticError, match="no number"):
        static_bench.sampled(header)


def test_missing_header_fails(tmp_path, capsys):
    code = main(["bench", "static", "--testbench", str(write_testbench(tmp_path, "bank_4x2", PORTS)),
                 "--netlist", str(SMALL), "--header", str(tmp_path / "absent.spice"), "--dir", str(tmp_path)])
    assert code == 1 and "no such header" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    header, _ = corner_header("tt_27", tmp_path)
    code = main(["bench", "static", "--testbench", str(write_testbench(tmp_path, "bank_4x2", PORTS)),
                 "--netlist", str(tmp_path / "absent.spice"), "--header", str(header), "--dir", str(tmp_path)])
    assert code == 1 and "no such netlist" in capsys.readouterr().err


def test_garbled_raw_file_fails(tmp_path, monkeypatch):
    header, vdd = corner_header("tt_27", tmp_path)

    def garbage(deck):
        for name in ("free.raw", "tied.raw", "lower.raw", "read0.raw", "read3.raw"):
            (deck.parent / name).write_bytes(b"Title: cut\nNo. Variables: 3\nBinary:\n\x01\x02")
        return 0
    monkeypatch.setattr(spice, "_run", garbage)
    with pytest.raises(spice.SpiceError, match="cannot read the raw file"):
        run(tmp_path, header, vdd)


# the small bank in ngspice

def test_small_bank_at_tt_27(tmp_path, capsys):
    header, vdd = corner_header("tt_27", tmp_path)
    assert run(tmp_path, header, vdd) == 0
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert list(figures) == list(static_bench.FIGURES)
    assert 300 < float(figures["hold_snm_mv"]) < 700
    assert 100 < float(figures["read_snm_mv"]) < float(figures["hold_snm_mv"])
    assert 250 < float(figures["write_trip_mv"]) < 1500
    assert 0 < float(figures["leakage_ratio_pct"]) < 50
    assert 100 < float(figures["drv_mv"]) < 1000
    kept = json.loads((tmp_path / "runs/static.json").read_text())
    assert kept["lost"] == 0 and 0.1 < kept["vd"] < 0.5 and kept["figures"]["leakage_ratio_pct"] > 0
    assert 0 < kept["supply"]["sleep"] < kept["supply"]["active"]
    # the least cell's curves, whose own margin is the figure to within their rounding
    curves = json.loads((tmp_path / "runs/butterflies.json").read_text())
    assert curves["hold"]["rail_v"] == kept["vd"]
    for mode in ("hold", "read"):
        one = curves[mode]
        assert one["margin_mv"] == kept["figures"][f"{mode}_snm_mv"]
        assert len(one["gate_v"]) == len(one["first_v"]) == len(one["second_v"]) == round(vdd * 1e3) + 1
        assert snm.butterfly(one["gate_v"], one["first_v"], one["second_v"]).margin * 1e3 == pytest.approx(
            one["margin_mv"], abs=0.5)
    assert "1 bank load" in err
    # one bank session: the sleep point, the tied rail, the gmin repeat, a sweep of the first row's word line and
    # the read of the last row, each operating point by Newton's iteration alone
    deck = (tmp_path / "runs/bank/bank.sp").read_text()
    assert deck.count("\nop\n") == 4 and "alter rtie 1m" in deck and "\ndc vwl0 0 1.8 1.8\n" in deck
    assert "alter vwl3 = 1.8" in deck and "\noptran 1 0 0 0 10u 0\n" in deck
    named = [line.split(":")[1].strip() for line in err.splitlines() if line.startswith("footer: phase ")]
    assert named == ["phase netlist read", "phase load", "phase sleep point", "phase tied rail", "phase gmin repeat",
                     "phase active and first read", "phase last read", "phase butterflies", "phase write trips",
                     "phase retention"]
    assert f"footer: phases: {len(named)}" in err


def test_a_sample_prints_only_the_hold_margin(tmp_path, capsys):
    header, vdd = corner_header("tt_27", tmp_path, mismatch=True)
    assert run(tmp_path, header, vdd) == 0
    out, _ = capsys.readouterr()
    assert out.splitlines()[0].startswith("hold_snm_mv = ") and len(out.splitlines()) == 1
    assert not (tmp_path / "runs/write_0_0").exists()
    assert not (tmp_path / "runs/butterflies.json").exists()


def test_a_bank_that_loses_its_data_gives_zero(tmp_path, capsys):
    header, vdd = corner_header("ff_125", tmp_path)
    assert run(tmp_path, header, vdd, CASES / "bank_4x2_no_diode.spice", "bank_4x2_no_diode") == 0
    out, err = capsys.readouterr()
    assert "hold_snm_mv = 0\n" in out
    assert "8 of 8 cells lost their bit in sleep" in err
    assert re.search(r"the hold butterfly at Vd gives [\d.]+ mV, but the lost bits set hold_snm_mv to 0", err)


def test_a_bank_without_a_footer_fails(tmp_path):
    header, vdd = corner_header("tt_27", tmp_path)
    with pytest.raises(static_bench.StaticError, match="holds no transistor outside its cells, so it has no footer"):
        run(tmp_path, header, vdd, CASES / "bank_4x2_no_footer.spice", "bank_4x2_no_footer")
    assert not (tmp_path / "runs/bank").exists()


def refuse_hold(monkeypatch):
    drawn = cell_bench.butterflies

    def butterflies(found, settings, cases, **kwargs):
        if any(mode == "hold" for mode, _ in cases):
            raise snm.MarginError("the first output rises with its gate faster than the gate itself, so it is no inverter")
        return drawn(found, settings, cases=cases, **kwargs)
    monkeypatch.setattr(cell_bench, "butterflies", butterflies)


def test_a_lost_bank_whose_hold_butterfly_cannot_be_drawn_still_gives_zero(tmp_path, capsys, monkeypatch):
    refuse_hold(monkeypatch)
    header, vdd = corner_header("ff_125", tmp_path)
    assert run(tmp_path, header, vdd, CASES / "bank_4x2_no_diode.spice", "bank_4x2_no_diode") == 0
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert figures["hold_snm_mv"] == "0" and float(figures["read_snm_mv"]) > 100
    assert "no hold butterfly at Vd" in err and "no inverter" in err


def test_a_hold_butterfly_that_cannot_be_drawn_on_a_holding_bank_fails(tmp_path, monkeypatch):
    refuse_hold(monkeypatch)
    header, vdd = corner_header("tt_27", tmp_path)
    with pytest.raises(snm.MarginError, match="no inverter"):
        run(tmp_path, header, vdd)
