import dataclasses
import json
import os
import shutil
import subprocess

import numpy as np
import pytest

from footer.benches import bank as banks
from footer.spice import run as spice
from footer.views import liberty
from footer.errors import FooterError

from conftest import CASES, ROOT, kit_header, write_testbench

SMALL = CASES / "bank_4x2.spice"
PORTS = "wl[0] wl[1] wl[2] wl[3] bl[0] bl[1] blb[0] blb[1] wake vgnd vdd vss".split()
FIGURES = liberty.Figures("tt_27", 1.8, 27.0, 2e-9, 3e-8, 0.17e-9, 0.34, {"wake": 9e-13, "wl": 4e-15, "bl": 1e-14,
                                                                         "blb": 1e-14})


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    """The 4x2 bank measured once at tt 27 C."""
    folder = tmp_path_factory.mktemp("small")
    header = kit_header(folder)
    bench = write_testbench(folder, "bank_4x2", PORTS)
    bank = banks.load([SMALL], bench)
    found = liberty.measure(bank, banks.checkerboard(bank), header, 1.8, folder / "run")
    return folder, header, bench, found


def written(figures=FIGURES, square_um=100.0):
    return liberty.text("bank_4x2", 4, 2, figures, square_um, "a test")


# the small bank in ngspice

def test_small_bank_figures(small):
    _, _, _, (sleep, active, wake, vd, capacitance) = small
    assert 0 < sleep < active < 1e-6
    assert 0 < wake < 0.5e-9 and 0.1 < vd < 0.5
    assert set(capacitance) == {"wake", "wl", "bl", "blb"}
    assert all(0 < farads < 1e-13 for farads in capacitance.values())
    assert capacitance["bl"] == pytest.approx(capacitance["blb"], rel=0.05)


def test_wl_capacitance_against_a_capacitive_divider(small, tmp_path):
    """Second simulation: wl[0] charged through 50 fF from a step, with no source on the pin."""
    folder, header, _, (_, _, _, _, capacitance) = small
    coupling = 50e-15
    lines = [f'.include "{SMALL}"', "xbank wl0 wl1 wl2 wl3 bl0 bl1 blb0 blb1 wake vgnd vdd 0 bank_4x2",
             "vvdd vdd 0 1.8", "vwake wake 0 1.8", "vwl1 wl1 0 0", "vwl2 wl2 0 0", "vwl3 wl3 0 0",
             *(f"v{line} {line} 0 1.8" for line in ("bl0", "bl1", "blb0", "blb1")),
             "vstep step 0 pwl(0 0 0.1n 0 0.11n 1.8)", f"cdivide step wl0 {coupling:g}", "rhold wl0 0 1e15",
             ".save v(wl0) v(step)", ".tran 1p 0.6n 0 10p"]
    run = spice.simulate(tmp_path, "divider", "wl[0] through a capacitor (test)", header, lines)
    held = float(run.voltage("wl0")[-1])
    divided = coupling * (1.8 - held) / held
    # a swing of about 0.9 V against the full swing of the bench, so the two agree to a band, not exactly
    assert divided == pytest.approx(capacitance["wl"], rel=0.25)


def test_active_leakage_against_a_deck_of_its_own(small, tmp_path):
    """Second simulation: the awake bank's supply current from a plain operating point."""
    folder, header, _, (sleep, active, _, _, _) = small
    lines = [f'.include "{SMALL}"', "xbank wl0 wl1 wl2 wl3 bl0 bl1 blb0 blb1 wake vgnd vdd 0 bank_4x2",
             "vvdd vdd 0 1.8", "vwake wake 0 1.8", *(f"vwl{row} wl{row} 0 0" for row in range(4)),
             *(f"v{line} {line} 0 1.8" for line in ("bl0", "bl1", "blb0", "blb1")),
             ".nodeset v(xbank.xr0c0.q)=0 v(xbank.xr0c0.qb)=1.8 v(xbank.xr0c1.q)=1.8 v(xbank.xr0c1.qb)=0",
             ".nodeset v(xbank.xr1c0.q)=1.8 v(xbank.xr1c0.qb)=0 v(xbank.xr1c1.q)=0 v(xbank.xr1c1.qb)=1.8",
             ".nodeset v(xbank.xr2c0.q)=0 v(xbank.xr2c0.qb)=1.8 v(xbank.xr2c1.q)=1.8 v(xbank.xr2c1.qb)=0",
             ".nodeset v(xbank.xr3c0.q)=1.8 v(xbank.xr3c0.qb)=0 v(xbank.xr3c1.q)=0 v(xbank.xr3c1.qb)=1.8",
             ".save i(vvdd) i(vbl0) i(vbl1) i(vblb0) i(vblb1)", ".op"]
    run = spice.simulate(tmp_path, "active", "the awake bank (test)", header, lines)
    drawn = -sum(float(run.vectors[f"i({name})"][-1]) for name in ("vvdd", "vbl0", "vbl1", "vblb0", "vblb1"))
    assert active == pytest.approx(drawn, rel=0.05)
    assert sleep < active / 2


def test_liberty_is_read_without_a_warning(small, tmp_path):
    _, _, _, (sleep, active, wake, vd, capacitance) = small
    figures = liberty.Figures("tt_27", 1.8, 27.0, sleep, active, wake, vd, capacitance)
    path = tmp_path / "bank_4x2_tt_27.lib"
    path.write_text(written(figures))
    for tool in ("sta", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    (tmp_path / "read.tcl").write_text(f"read_liberty {path}\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "read.tcl")],
                         capture_output=True, text=True, timeout=120)
    assert sta.returncode == 0 and "warning" not in (sta.stdout + sta.stderr).lower()
    yosys = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120)
    assert yosys.returncode == 0 and "warning" not in (yosys.stdout + yosys.stderr).lower()


def test_committed_views_are_read_with_the_lef():
    """Every committed Liberty file by OpenSTA and Yosys, and one by OpenROAD with the bank's LEF."""
    views = sorted((ROOT / "views").glob("wake_buffer_*.lib"))
    lef = ROOT / "build/lef/wake_buffer.lef"
    if len(views) != 11 or not lef.exists():
        pytest.fail(f"{len(views)} Liberty views in views/ and LEF {lef.exists()}: run make")
    for tool in ("sta", "yosys", "openroad"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    script = ROOT / "build/views/read_all.tcl"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text("".join(f"read_liberty {path}\n" for path in views))
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                         timeout=300)
    assert sta.returncode == 0 and "warning" not in (sta.stdout + sta.stderr).lower()
    yosys = subprocess.run(["yosys", "-p", "; ".join(f"read_liberty -lib {path}" for path in views)],
                           capture_output=True, text=True, timeout=300)
    assert yosys.returncode == 0 and "warning" not in (yosys.stdout + yosys.stderr).lower()
    technology = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    opened = ROOT / "build/views/openroad.tcl"
    opened.write_text(f"read_lef {technology}\nread_lef {lef}\nread_liberty {views[0]}\nexit\n")
    road = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(opened)], capture_output=True,
                          text=True, timeout=300)
    said = road.stdout + road.stderr
    assert road.returncode == 0 and "created 1 library cells" in said
    # Magic's LEF writer puts an obsolete NOWIREEXTENSIONATPIN line in the LEF; nothing else may warn
    others = [line for line in said.splitlines() if ("WARNING" in line or "ERROR" in line)
              and "NOWIREEXTENSIONATPIN" not in line]
    assert not others, others


# the writer

def test_written_figures_read_back():
    text = written()
    assert liberty.leakage(text, "bank_4x2") == {"wake": pytest.approx(54.0), "!wake": pytest.approx(3.6)}
    hold, setup = liberty.wake_constraint(text, "bank_4x2")
    assert hold == pytest.approx(0.17 + liberty.MARGIN * 1e9) and setup == pytest.approx(liberty.FALL_SETUP * 1e9)
    assert "cell_leakage_power : 3.6 ;" in text and "capacitance : 0.004000 ;" in text


@pytest.mark.parametrize("change", [{"sleep_a": -1e-9}, {"active_a": 0.0}, {"capacitance": {"wake": 9e-13, "wl": 0.0,
                                                                                               "bl": 1e-14, "blb": 1e-14}},
                                    {"capacitance": {"wake": 9e-13, "bl": 1e-14, "blb": 1e-14}},
                                    {"wake_s": float("nan")}],
                         ids=["negative sleep leakage", "zero active leakage", "zero wl capacitance",
                              "missing wl capacitance", "no wake time"])
def test_the_writer_stops_on_a_bad_figure(change):
    with pytest.raises(liberty.LibertyError):
        written(dataclasses.replace(FIGURES, **change))


def test_the_writer_stops_on_no_area():
    with pytest.raises(liberty.LibertyError, match="area"):
        written(square_um=0.0)


@pytest.mark.parametrize("swing, charge", [(0.0, 1e-15), (1.8, 0.0), (1.8, -1e-15)],
                         ids=["no swing", "no charge", "charge against the swing"])
def test_charge_over_swing_refuses_no_capacitance(swing, charge):
    times = np.linspace(0, 1e-9, 101)
    voltage = np.linspace(0, swing, 101)
    current = np.full(101, -charge / 1e-9)
    with pytest.raises(liberty.LibertyError):
        liberty.charge_over_swing(times, current, voltage, 0, 1e-9, "wl")


def test_charge_over_swing_against_a_hand_calculation():
    times = np.linspace(0, 1e-9, 1001)
    current = np.full(1001, -1.8e-15 / 1e-9)
    assert liberty.charge_over_swing(times, current, np.linspace(0, 1.8, 1001), 0, 1e-9, "wl") == pytest.approx(1e-15)


@pytest.mark.parametrize("text", ["library (x) { cell (bank_4x2) { area : 1 ; }", "library (x) { } }",
                                  "library (x) { cell (bank_4x2) { area 1 } }"],
                         ids=["unclosed", "extra brace", "garbled attribute"])
def test_a_garbled_liberty_fails(text):
    with pytest.raises(liberty.LibertyError):
        liberty.wake_constraint(text, "bank_4x2")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FooterError, match="none.spice"):
        liberty.characterise(tmp_path / "none.spice", write_testbench(tmp_path, "bank_4x2", PORTS),
                             ROOT / "signoff/wake_buffer.limits.toml", tmp_path, "tt_27")


@pytest.mark.parametrize("content", [None, b"", b"Title: cut\nNo. Variables: 3\nBinary:\n\x01\x02"],
                         ids=["missing", "empty", "garbled"])
def test_a_bad_raw_file_fails(tmp_path, monkeypatch, content):
    header = kit_header(tmp_path)
    bank = banks.load([SMALL], write_testbench(tmp_path, "bank_4x2", PORTS))

    def fake(deck):
        for name in ("free.raw", "lower.raw", "wake.raw", "active.raw", "pins.raw"):
            if content is not None:
                (deck.parent / name).write_bytes(content)
        return 0
    monkeypatch.setattr(spice, "_run", fake)
    with pytest.raises(spice.SpiceError, match="wrote no|cannot read"):
        liberty.measure(bank, banks.checkerboard(bank), header, 1.8, tmp_path / "run")


# the own check against the benches (design review TR3)

def benches(folder, sleep=2e-9, active=3e-8, wake_ns=0.17):
    for bench, record in (("static", {"figures": {}, "supply": {"sleep": sleep, "active": active}}),
                          ("timing", {"figures": {"wake_ns": wake_ns}})):
        run = folder / bench / "tt_27"
        run.mkdir(parents=True, exist_ok=True)
        (run / f"{bench}.json").write_text(json.dumps({**record, "notes": [], "seconds": {"total": 1.0}, "loads": 1}))
    return folder / "static", folder / "timing"


def check(folder, text, **records):
    views = folder / "views"
    views.mkdir(exist_ok=True)
    (views / "bank_4x2_tt_27.lib").write_text(text)
    static, timing = benches(folder, **records)
    return liberty.check(views, "bank_4x2", static, timing, "tt_27")


def test_the_check_passes_a_true_liberty(tmp_path):
    lines = check(tmp_path, written())
    assert len(lines) == 3 and "0.00%)" in lines[-1]


@pytest.mark.parametrize("miss, fails", [(0.09, False), (0.11, True), (-0.09, False), (-0.11, True)],
                         ids=["9% over", "11% over", "9% under", "11% under"])
def test_leakage_just_either_side_of_10_percent(tmp_path, miss, fails):
    # the Liberty's figure this far from the bench's
    bench = 3e-8 / (1 + miss)
    if fails:
        with pytest.raises(liberty.LibertyError, match="more than 10% apart"):
            check(tmp_path, written(), active=bench)
    else:
        check(tmp_path, written(), active=bench)


def test_swapped_leakage_states_fail(tmp_path):
    text = written().replace('when : "wake"', 'when : "TEMP"').replace('when : "!wake"', 'when : "wake"')
    with pytest.raises(liberty.LibertyError, match="more than 10% apart"):
        check(tmp_path, text.replace('when : "TEMP"', 'when : "!wake"'))


def test_a_wake_constraint_off_by_a_factor_of_2_fails(tmp_path):
    hold = f"{(0.17 + liberty.MARGIN * 1e9):.6f}"
    doubled = f"{2 * (0.17 + liberty.MARGIN * 1e9):.6f}"
    assert hold in written()
    with pytest.raises(liberty.LibertyError, match="more than 5% apart"):
        check(tmp_path, written().replace(f'values ("{hold}")', f'values ("{doubled}")'))


def test_the_falling_edge_in_place_of_the_rising_one_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no non_seq_hold_rising"):
        check(tmp_path, written().replace("non_seq_hold_rising", "non_seq_hold_falling"))


def test_swapped_pins_fail(tmp_path):
    text = written().replace('related_pin : "wake"', 'related_pin : "wl"')
    with pytest.raises(liberty.LibertyError, match="related pin"):
        check(tmp_path, text)


def test_a_constraint_moved_onto_wake_fails(tmp_path):
    text = written()
    start = text.index("      timing () {")
    end = text.index("    }\n", start)
    block = text[start:end]
    moved = text[:start] + text[end:]
    moved = moved.replace("    pin (wake) {\n", "    pin (wake) {\n" + block.replace('"wake"', '"wl"'))
    with pytest.raises(liberty.LibertyError):
        check(tmp_path, moved)


def test_a_missing_corner_fails(tmp_path):
    static, timing = benches(tmp_path)
    (tmp_path / "views").mkdir()
    with pytest.raises(liberty.LibertyError, match="Liberty corners"):
        liberty.check(tmp_path / "views", "bank_4x2", static, timing, "tt_27")


def test_the_table_shows_each_corner(tmp_path):
    (tmp_path / "bank_4x2_tt_27.lib").write_text(written())
    text = liberty.table(tmp_path, "bank_4x2", "a test run")
    assert text.startswith(".. generated by footer liberty-table from a test run")
    assert "tt_27" in text and "3.6" in text and "54" in text and "180.0" in text


def test_the_table_of_no_views_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="holds no"):
        liberty.table(tmp_path, "bank_4x2", "a test run")
