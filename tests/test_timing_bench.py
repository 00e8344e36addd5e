import json
import types

import numpy as np
import pytest

from footer.benches import timing as timing_bench
from footer.spice import corners
from footer.spice import run as spice

from conftest import CASES, ROOT, write_testbench

LIMITS = ROOT / "signoff/wake_buffer.limits.toml"
SMALL = CASES / "bank_4x2.spice"
PORTS = "wl[0] wl[1] wl[2] wl[3] bl[0] bl[1] blb[0] blb[1] wake vgnd vdd vss".split()
TIMES = np.linspace(0, 1e-9, 1001)


def corner_header(name, folder):
    _, [corner] = corners.load(LIMITS, [name])
    return corners.header(corner, folder), corner.vdd


def run(folder, header, vdd):
    options = types.SimpleNamespace(netlist=str(SMALL), header=str(header), dir=str(folder / "runs"), vdd=str(vdd),
                                    testbench=str(write_testbench(folder, "bank_4x2", PORTS)))
    return timing_bench.main(options)


def ramp_down(start, stop, end=0.0):
    return np.interp(TIMES, [0, start, stop, 1e-9], [0.3, 0.3, end, end])


# rail pieces

@pytest.mark.parametrize("end, fell", [(0.049, True), (0.051, False)], ids=["below", "above"])
def test_a_piece_just_either_side_of_50_mv_at_the_end_of_the_window(end, fell):
    rails = {"vgnd": ramp_down(0.1e-9, 0.2e-9), "xbank.vgnd__1": ramp_down(0.1e-9, 0.9e-9, end)}
    seconds, piece, found = timing_bench.wake_time(TIMES, rails, 0.1e-9, 0.9e-9)
    assert found is fell and piece == "xbank.vgnd__1"
    assert seconds == pytest.approx(0.8e-9, abs=0.02e-9)


@pytest.mark.parametrize("first, second, latest", [(0.3e-9, 0.5e-9, "b"), (0.5e-9, 0.3e-9, "a")])
def test_latest_piece_in_either_order(first, second, latest):
    rails = {"a": ramp_down(0.1e-9, first), "b": ramp_down(0.1e-9, second)}
    _, piece, fell = timing_bench.wake_time(TIMES, rails, 0.1e-9, 0.9e-9)
    assert piece == latest and fell


def test_a_piece_that_never_falls_takes_the_window():
    rails = {"a": ramp_down(0.1e-9, 0.2e-9), "b": np.full_like(TIMES, 0.3)}
    assert timing_bench.wake_time(TIMES, rails, 0.1e-9, 0.9e-9) == (pytest.approx(0.8e-9), "b", False)


def test_a_piece_that_never_falls_fails_the_1_ns_row():
    # the word line starts to rise 1 ns after wake's 50% point, so the window, and a piece that never falls in it,
    # is longer than the row's limit
    plan = timing_bench.schedule(1.8)
    assert plan["line_half"] - plan["wake_half"] > 1e-9


def test_a_fall_after_the_word_line_does_not_count():
    rails = {"a": ramp_down(0.5e-9, 1e-9)}
    assert timing_bench.wake_time(TIMES, rails, 0.1e-9, 0.9e-9)[2] is False


# columns

def split(start, stop, sign=1):
    bitline = np.full_like(TIMES, 1.8)
    falling = np.interp(TIMES, [0, start, stop, 1e-9], [1.8, 1.8, 1.6, 1.6])
    return (bitline, falling) if sign > 0 else (falling, bitline)


@pytest.mark.parametrize("first, second, column", [(0.3e-9, 0.5e-9, 1), (0.5e-9, 0.3e-9, 0)])
def test_slowest_column_in_either_order(first, second, column):
    found = timing_bench.split_times(TIMES, {0: split(0.2e-9, first), 1: split(0.2e-9, second, -1)}, 0.2e-9, 1e-9)
    assert timing_bench.slowest(found)[0] == column
    assert found[1][1] == -1 and found[0][1] == 1


def test_split_time_to_100_mv():
    found = timing_bench.split_times(TIMES, {0: split(0.2e-9, 0.4e-9)}, 0.2e-9, 1e-9)
    assert found[0][0] == pytest.approx(0.1e-9, abs=1e-12) and found[0][2]


def test_a_split_that_never_reaches_100_mv_takes_the_window():
    flat = (np.full_like(TIMES, 1.8), np.full_like(TIMES, 1.75))
    found = timing_bench.split_times(TIMES, {0: flat}, 0.2e-9, 1e-9)
    assert found[0] == (pytest.approx(0.8e-9), 1, False)


def test_no_column_fails():
    with pytest.raises(timing_bench.TimingError, match="no column"):
        timing_bench.slowest({})


# raw files

@pytest.mark.parametrize("content", [None, b"", b"Title: cut\nNo. Variables: 3\nBinary:\n\x01\x02"],
                         ids=["missing", "empty", "garbled"])
def test_a_bad_raw_file_fails(tmp_path, monkeypatch, content):
    header, vdd = corner_header("tt_27", tmp_path)

    def fake(deck):
        for name in ("free.raw", "tied.raw", "lower.raw", *timing_bench.RUNS):
            if content is not None:
                (deck.parent / name).write_bytes(content)
        return 0
    monkeypatch.setattr(spice, "_run", fake)
    with pytest.raises(spice.SpiceError, match="wrote no|cannot read"):
        run(tmp_path, header, vdd)


# the small bank in ngspice

def test_small_bank_at_tt_27(tmp_path, capsys):
    header, vdd = corner_header("tt_27", tmp_path)
    assert run(tmp_path, header, vdd) == 0
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert list(figures) == list(timing_bench.FIGURES)
    assert 0 < float(figures["wake_ns"]) < 0.5
    assert figures["wake_read_errors"] == "0"
    assert 1.0 <= float(figures["split_ratio"]) < 1.5
    # explicit largest step: a few hundred points for each transient, not one a picosecond
    summary = next(line for line in err.splitlines() if "timing bench:" in line)
    points = [int(word) for word in summary.split("time points ")[1].replace(",", " ").split() if word.isdigit()]
    assert len(points) == 3 and max(points) < 1000
    # the phase report: the deck's load, the sleep point that anchors the transients, then the three transients
    named = [line.split(":")[1].strip() for line in err.splitlines() if line.startswith("footer: phase ")]
    assert named == ["phase netlist read", "phase load", "phase sleep point", "phase wake and read",
                     "phase split free", "phase split tied"]
    assert f"footer: phases: {len(named)}" in err

    # the last piece in wake.json crosses 50 mV at the bench's wake time, to within one of its steps
    record = json.loads((tmp_path / "runs/timing.json").read_text())
    kept = json.loads((tmp_path / "runs/wake.json").read_text())
    assert kept["wake_ns"] == record["figures"]["wake_ns"] and kept["vd_v"] == record["vd"]
    assert kept["last"]["piece"] == record["details"]["wake_piece"]
    times, last = np.array(kept["time_ps"]), np.array(kept["last"]["volts"])
    assert len(times) == len(last) == len(kept["wake_v"]) == len(kept["first"]["volts"]) <= timing_bench.MOST_POINTS
    assert times[0] == pytest.approx(-50) and np.all(np.diff(times) > 0)
    index = np.flatnonzero((times >= 0) & (last < 0.05))[0]
    assert 0 <= times[index] - kept["wake_ns"] * 1e3 <= times[index] - times[index - 1]


def test_a_read_moved_to_0_2_ns_still_times_the_wake(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(timing_bench, "READ_DELAY", 0.2e-9)
    header, vdd = corner_header("ss_m40", tmp_path)
    assert run(tmp_path, header, vdd) == 0
    out, err = capsys.readouterr()
    wake = float(dict(line.split(" = ") for line in out.splitlines())["wake_ns"])
    assert 0 < wake <= 0.2 + timing_bench.LINE_EDGE * 1e9 / 2
    assert "wake_ns" in out
