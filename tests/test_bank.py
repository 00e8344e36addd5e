import numpy as np
import pytest

from footer.benches import bank, cells, testbench
from footer.spice import corners, netlist
from footer.spice import run as spice

from conftest import CASES, ROOT, write_testbench

LIMITS = ROOT / "signoff/wake_buffer.limits.toml"
VDD = 1.8
SMALL = [CASES / "bank_4x2.spice"]
PORTS = {
    "bank_4x2": "wl[0] wl[1] wl[2] wl[3] bl[0] bl[1] blb[0] blb[1] wake vgnd vdd vss",
    "bank_4x2_no_diode": "wl[0] wl[1] wl[2] wl[3] bl[0] bl[1] blb[0] blb[1] wake vgnd vdd vss",
    "bank_2x2_pieces": "wl[0] wl[1] bl[0] bl[1] blb[0] blb[1] wake vgnd vdd vss",
    "bank_2x2_no_vgnd": "wl[0] wl[1] bl[0] bl[1] blb[0] blb[1] wake vdd vss",
    "bank_2x2_no_wake": "wl[0] wl[1] bl[0] bl[1] blb[0] blb[1] vgnd vdd vss",
    "bank_no_cells": "wl[0] bl[0] blb[0] wake vgnd vdd vss",
}


def bench(folder, name):
    return write_testbench(folder, name, PORTS[name].split())


def corner_header(name, folder):
    _, [corner] = corners.load(LIMITS, [name])
    return corners.header(corner, folder), corner.vdd


@pytest.fixture(scope="module")
def small_sleep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    header, vdd = corner_header("tt_27", folder)
    return header, bank.sleep(SMALL, bench(folder, "bank_4x2"), header, vdd, folder / "sleep")


# lost bits

@pytest.mark.parametrize("split, lost", [(VDD / 2 + 0.001, False), (VDD / 2 - 0.001, True), (-VDD, True)],
                         ids=["above", "below", "flipped"])
def test_lost_bit_at_half_the_supply(split, lost):
    low = 0.3
    assert bank.lost(low + split, low, VDD) is lost


# rail pieces and wake time

@pytest.mark.parametrize("voltages", [{"vgnd": 0.31, "xbank.vgnd__1": 0.33}, {"xbank.vgnd__1": 0.33, "vgnd": 0.31}])
def test_highest_piece_in_either_order(voltages):
    assert bank.highest(voltages) == ("xbank.vgnd__1", 0.33)


@pytest.mark.parametrize("falls", [{"vgnd": 31e-12, "xbank.vgnd__2": 45e-12}, {"xbank.vgnd__2": 45e-12, "vgnd": 31e-12}])
def test_latest_fall_in_either_order(falls):
    assert bank.latest(falls, 1.2e-9) == (45e-12, "xbank.vgnd__2", True)


def test_a_piece_that_never_falls_gives_the_window():
    assert bank.latest({"vgnd": 31e-12, "xbank.vgnd__1": None}, 1.2e-9) == (1.2e-9, "xbank.vgnd__1", False)


def test_first_fall_after_the_edge():
    times = np.array([0, 100, 125, 130, 140, 200]) * 1e-12
    volts = np.array([0.30, 0.30, 0.20, 0.10, 0.00, 0.00])
    assert bank.fall(times, volts, 125e-12, 0.05) == pytest.approx(10e-12)
    assert bank.fall(times, volts + 0.1, 125e-12, 0.05) is None
    assert bank.rise(times, np.array([0, 0, 0.9, 1.8, 1.8, 1.8]), 0.9) == pytest.approx(125e-12)


# gmin check

def test_gmin_check_just_inside_one_percent():
    bank.settled("Vd", 0.3, 0.3 * 1.0099, "V")


def test_gmin_check_of_a_rail_near_0_v():
    bank.settled("Vd", 2e-18, -2e-18, "V", floor=bank.SETTLE_VOLTS)
    bank.settled("Vd", 0.5e-6, 1.49e-6, "V", floor=bank.SETTLE_VOLTS)
    with pytest.raises(bank.GminError):
        bank.settled("Vd", 0.5e-6, 1.51e-6, "V", floor=bank.SETTLE_VOLTS)


def test_gmin_check_just_past_one_percent():
    with pytest.raises(bank.GminError, match=r"0\.3 V to 0\.30303 V"):
        bank.settled("Vd", 0.3, 0.3 * 1.0101, "V")


# netlists that cannot be measured

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no such netlist"):
        bank.sleep([tmp_path / "absent.spice"], bench(tmp_path, "bank_4x2"), tmp_path / "header.spice", VDD, tmp_path)


@pytest.mark.parametrize("name, missing", [("bank_2x2_no_vgnd", "vgnd"), ("bank_2x2_no_wake", "wake")])
def test_bank_without_a_port_fails(name, missing, plain_header, tmp_path):
    with pytest.raises((bank.BankError, testbench.TestbenchError), match=f"has no port {missing}"):
        bank.sleep([CASES / f"{name}.spice"], bench(tmp_path, name), plain_header, VDD, tmp_path)


def test_bank_without_cells_fails(plain_header, tmp_path):
    with pytest.raises(cells.CellError, match="no cross-coupled pair"):
        bank.sleep([CASES / "bank_no_cells.spice"], bench(tmp_path, "bank_no_cells"), plain_header, VDD, tmp_path)


def test_ngspice_error_fails(plain_header, tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice"):
        bank.sleep(SMALL, bench(tmp_path, "bank_4x2"), plain_header, VDD, tmp_path)


def test_sleep_solution_of_another_bank_fails(plain_header, tmp_path):
    with pytest.raises(bank.BankError, match="sleep solution holds no"):
        bank.wake(SMALL, bench(tmp_path, "bank_4x2"), plain_header, VDD, tmp_path, {"vgnd": 0.3})


def fake_ngspice(monkeypatch, write):
    def run(deck):
        for output in ("free.raw", "tied.raw", "lower.raw"):
            write(deck.parent / output)
        return 0
    monkeypatch.setattr(spice, "_run", run)


def test_garbled_raw_file_fails(plain_header, tmp_path, monkeypatch):
    cut = ("Title: cut short\nDate: none\nCommand: ngspice-45\nPlotname: DC transfer characteristic\nFlags: real\n"
           "No. Variables: 2\nNo. Points: 11\nVariables:\n\t0\tv(v-sweep)\tvoltage\n\t1\tv(vgnd)\tvoltage\nBinary:\n")
    fake_ngspice(monkeypatch, lambda path: path.write_bytes(cut.encode() + b"\x01\x02\x03"))
    with pytest.raises(spice.SpiceError, match="cannot read the raw file"):
        bank.sleep(SMALL, bench(tmp_path, "bank_4x2"), plain_header, VDD, tmp_path)


def test_raw_file_without_the_supply_current_fails(plain_header, tmp_path, monkeypatch):
    names = ["v(v-sweep)", *(f"v({node})" for node in sorted(bank.load(SMALL, bench(tmp_path, "bank_4x2")).known))]
    lines = ["Title: voltages only", "Date: none", "Command: ngspice-45", "Plotname: DC transfer characteristic",
             "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", " 0\t" + "\n\t".join(str(VDD) if name == "v(vdd)" else "0" for name in names)]
    fake_ngspice(monkeypatch, lambda path: path.write_text("\n".join(lines) + "\n"))
    with pytest.raises(bank.BankError, match=r"holds no i\(vvdd\)"):
        bank.sleep(SMALL, bench(tmp_path, "bank_4x2"), plain_header, VDD, tmp_path)


# small banks in ngspice

def test_small_bank_holds_the_checkerboard(small_sleep):
    _, sleep = small_sleep
    assert sleep.lost == 0
    assert 0.1 < sleep.vd < 0.5 and sleep.rail == "vgnd"
    assert 0 < sleep.supply < sleep.tied and 0 < sleep.ratio < 50
    solution = sleep.solution
    assert solution["xbank.xr0c0.q"] < solution["xbank.xr0c0.qb"] - VDD / 2
    assert solution["xbank.xr0c1.q"] > solution["xbank.xr0c1.qb"] + VDD / 2
    assert solution["xbank.xr1c0.q"] > solution["xbank.xr1c0.qb"] + VDD / 2
    assert abs(sleep.lower_vd - sleep.vd) < 0.01 * sleep.vd


def test_small_bank_wakes(small_sleep, tmp_path):
    header, sleep = small_sleep
    woken = bank.wake(SMALL, bench(tmp_path, "bank_4x2"), header, VDD, tmp_path, sleep.solution)
    assert woken.fell and woken.piece == "vgnd"
    assert 5e-12 < woken.time < 200e-12
    deck = (tmp_path / "wake.sp").read_text()
    assert ".tran 1e-12 1.325e-09 0 2e-12" in deck and "pwl(0 0 1e-10 0 1.5e-10 1.8)" in deck


def test_the_far_piece_of_the_rail_sets_the_wake_time(tmp_path):
    header, vdd = corner_header("tt_27", tmp_path)
    paths = [CASES / "bank_2x2_pieces.spice"]
    sleep = bank.sleep(paths, bench(tmp_path, "bank_2x2_pieces"), header, vdd, tmp_path / "sleep")
    assert sleep.lost == 0
    assert sleep.vd == max(sleep.solution[node] for node in ("vgnd", "xbank.vgnd__1", "xbank.vgnd__2"))
    woken = bank.wake(paths, bench(tmp_path, "bank_2x2_pieces"), header, vdd, tmp_path / "wake", sleep.solution)
    assert set(woken.falls) == {"vgnd", "xbank.vgnd__1", "xbank.vgnd__2"}
    assert woken.piece == "xbank.vgnd__2" and woken.time > 2 * woken.falls["vgnd"]


def test_a_bank_that_loses_its_data_is_a_result(tmp_path):
    header, vdd = corner_header("ff_125", tmp_path)
    sleep = bank.sleep([CASES / "bank_4x2_no_diode.spice"], bench(tmp_path, "bank_4x2_no_diode"), header, vdd, tmp_path / "sleep")
    assert sleep.vd > vdd / 2
    assert sleep.lost == 8


# the 16x16 schematic bank

def test_schematic_bank_at_tt_27(tmp_path):
    paths = [ROOT / "build/netlist/sim/wake_buffer.spice", ROOT / "build/netlist/sim/wake_buffer_tb.spice"]
    for path in paths:
        if not path.exists():
            pytest.fail(f"{path} is missing: run make netlists")
    header, vdd = corner_header("tt_27", tmp_path)
    sleep = bank.sleep(paths[:1], paths[1], header, vdd, tmp_path / "sleep")
    print(f"tt_27: Vd {sleep.vd:.4f} V, leakage ratio {sleep.ratio:.2f}%, ngspice {sleep.elapsed:.1f} s")
    assert sleep.lost == 0
    assert 0.28 < sleep.vd < 0.36
    assert 9 < sleep.ratio < 15
    assert sum(node.startswith("xbank.") for node in sleep.solution) >= 512



def small_runs(folder):
    header, vdd = corner_header("tt_27", folder)
    loaded = bank.load(SMALL, bench(folder, "bank_4x2"))
    stored = bank.checkerboard(loaded)
    control, outputs = bank.sleep_control(loaded, vdd)
    runs = spice.simulate(folder / "sleep", "sleep", "small bank sleep (generated)", header,
                          bank.deck(loaded, 0) + bank.saves(bank.kept(loaded)),
                          nodesets=bank.nodesets(loaded, stored, vdd), known=loaded.known,
                          control=[*control, "quit"], outputs=outputs, abstol=spice.LEAKAGE_ABSTOL)
    return loaded, stored, runs, vdd


@pytest.mark.parametrize("scale, unsettled", [(1.0099, False), (1.0101, True), (0.9899, True)],
                         ids=["inside", "just past", "below"])
def test_an_unsettled_supply_current_is_kept_apart_from_vd(tmp_path, scale, unsettled):
    # the repeat at a tenth of gmin moves only the sources' currents: Vd stays settled, and only the current,
    # which the leakage ratio takes, is marked unsettled
    loaded, stored, runs, vdd = small_runs(tmp_path)
    lower = runs["lower.raw"]
    for source in loaded.bench.sources():
        lower.vectors[f"i({source})"] = runs["free.raw"].vectors[f"i({source})"][-1:] * scale
    found = bank.sleep_result(loaded, stored, runs, vdd, 0.0)
    assert (found.unsettled is not None) is unsettled
    if unsettled:
        assert "the sleep supply current moves" in found.unsettled
