import types

import numpy as np
import pytest

from footer.benches import bank as banks
from footer.benches import pattern as pattern_bench
from footer.benches import testbench
from footer.benches import timing as timing_bench
from footer.spice import corners, netlist
from footer.spice import run as spice

from conftest import CASES, ROOT, write_pattern_testbench

LIMITS = ROOT / "signoff/wake_buffer.limits.toml"
SMALL = CASES / "bank_4x2.spice"
WEAK = CASES / "bank_4x2_weak_one.spice"
PORTS = "wl[0] wl[1] wl[2] wl[3] bl[0] bl[1] blb[0] blb[1] wake vgnd vdd vss".split()
VDD = 1.8


def corner_header(name, folder):
    _, [corner] = corners.load(LIMITS, [name])
    return corners.header(corner, folder), corner.vdd


def options(folder, header, vdd, bank=SMALL, bench=None):
    bench = bench or write_pattern_testbench(folder, "bank_4x2", PORTS)
    return types.SimpleNamespace(netlist=str(bank), header=str(header), dir=str(folder / "runs"), vdd=str(vdd),
                                 testbench=str(bench))


def small_bench(folder):
    return testbench.read(write_pattern_testbench(folder, "bank_4x2", PORTS), lambda model: PORTS, periphery=True)


class FakeRun:
    def __init__(self, times, vectors):
        self.folder, self.name = "fake", "pattern"
        self.vectors = {"time": np.asarray(times), **{f"v({key})": np.asarray(value) for key, value in vectors.items()}}

    def voltage(self, node):
        return self.vectors[f"v({node})"]


def fake_bank(rails=("vgnd",)):
    return types.SimpleNamespace(rails=list(rails), columns=[0, 1], top={"bl[0]": "bl0", "blb[0]": "blb0",
                                                                         "bl[1]": "bl1", "blb[1]": "blb1"})


# reading a split

@pytest.mark.parametrize("split, wrong", [(0.101, False), (0.099, True), (-0.5, True)],
                         ids=["just over 100 mV", "just under 100 mV", "wrong sign"])
def test_split_against_100_mv(split, wrong):
    read = pattern_bench.Read("checkerboard", 1, 0.0, 1e-9)
    # row 1, column 0 holds a one on its bl side in the checkerboard, and column 1 a zero
    found = pattern_bench.wrong_bits(read, {0: split, 1: -0.5}, [0, 1])
    assert found == ([(0, split)] if wrong else [])


def test_the_inverse_expects_the_other_sign():
    read = pattern_bench.Read("inverse", 1, 0.0, 1e-9)
    assert pattern_bench.wrong_bits(read, {0: 0.5, 1: -0.5}, [0, 1]) == [(0, 0.5), (1, -0.5)]


def test_split_read_at_the_sample_time():
    run = FakeRun([0, 1e-9, 2e-9], {"bl0": [1.8, 1.8, 1.8], "blb0": [1.8, 1.6, 1.4],
                                     "bl1": [1.8, 1.7, 1.6], "blb1": [1.8, 1.8, 1.8]})
    splits = pattern_bench.split_at(run, fake_bank(), run.vectors["time"], 1.5e-9)
    assert splits[0] == pytest.approx(0.3) and splits[1] == pytest.approx(-0.15)


def test_a_sample_after_the_transient_fails():
    run = FakeRun([0, 1e-9], {"bl0": [1.8, 1.8], "blb0": [1.8, 1.8], "bl1": [1.8, 1.8], "blb1": [1.8, 1.8]})
    with pytest.raises(pattern_bench.PatternError, match="before"):
        pattern_bench.split_at(run, fake_bank(), run.vectors["time"], 2e-9)


# the rail at the end of each sleep

@pytest.mark.parametrize("end, fails", [(0.329, False), (0.331, True), (0.271, False), (0.269, True)],
                         ids=["9.7% over", "10.3% over", "9.7% under", "10.3% under"])
def test_a_sleep_more_than_10_percent_from_vd_fails_the_run(end, fails):
    run = FakeRun([0, 1, 2], {"vgnd": [0.3, end, 0.0]})
    sleeps = [("checkerboard", 1.0)]
    if fails:
        with pytest.raises(pattern_bench.PatternError, match="did not reach its sleep point"):
            pattern_bench.sleep_ends(run, fake_bank(), run.vectors["time"], sleeps, 0.3)
    else:
        assert pattern_bench.sleep_ends(run, fake_bank(), run.vectors["time"], sleeps, 0.3)[0][3] == pytest.approx(end)


@pytest.mark.parametrize("first, second", [(0.31, 0.30), (0.30, 0.31)], ids=["far first", "far second"])
def test_the_highest_piece_ends_each_sleep_in_either_order(first, second):
    run = FakeRun([0, 1], {"vgnd": [first, first], "xbank.vgnd__1": [second, second]})
    [(_, _, piece, volts)] = pattern_bench.sleep_ends(run, fake_bank(("vgnd", "xbank.vgnd__1")),
                                                      run.vectors["time"], [("inverse", 1.0)], 0.30)
    assert volts == max(first, second)
    assert piece == ("vgnd" if first > second else "xbank.vgnd__1")


@pytest.mark.parametrize("first, second", [(0.33, 0.36), (0.36, 0.33)], ids=["worse second", "worse first"])
def test_the_worst_sleep_is_named_in_either_order(first, second):
    run = FakeRun([0, 1, 2], {"vgnd": [0.3, first, second]})
    with pytest.raises(pattern_bench.PatternError, match=r"sleep (\d) .* at 0.36 V") as error:
        pattern_bench.sleep_ends(run, fake_bank(), run.vectors["time"],
                                 [("checkerboard", 1.0), ("checkerboard", 2.0)], 0.3)
    assert f"sleep {1 if first > second else 2} " in str(error.value)


# the schedule

def edges(wave):
    words = wave[4:-1].split()
    return np.array([float(word) for word in words[0::2]]), np.array([float(word) for word in words[1::2]])


def level(wave, moment):
    times, values = edges(wave)
    return float(np.interp(moment, times, values))


def test_every_sleep_has_the_lines_low_the_bit_lines_precharged_and_wake_low(tmp_path):
    bench = small_bench(tmp_path)
    plan = pattern_bench.schedule(bench, [0, 1, 2, 3], [0, 1], VDD)
    assert len(plan.sleeps) == 2 * pattern_bench.CYCLES
    for _, end in plan.sleeps:
        for moment in (end - pattern_bench.SLEEP / 2, end - 1e-12):
            assert level(plan.sources[bench.wake], moment) == 0
            assert level(plan.sources[bench.precharge], moment) == 0
            assert all(level(plan.sources[line], moment) == 0 for line in bench.wordlines.values())
            assert all(level(plan.sources[driver], moment) == 0 for driver in bench.drivers.values())


def test_wake_stays_high_for_the_read_delay_between_sleeps(tmp_path):
    bench = small_bench(tmp_path)
    plan = pattern_bench.schedule(bench, [0, 1, 2, 3], [0, 1], VDD)
    times, values = edges(plan.sources[bench.wake])
    rises = [times[index] for index in range(1, len(times)) if values[index] > values[index - 1]]
    falls = [times[index - 1] for index in range(1, len(times)) if values[index] < values[index - 1]]
    assert len(rises) == len(falls) == 2 * pattern_bench.CYCLES
    for rise, fall in zip(rises[:-1], falls[1:]):
        if fall > rise:
            # a femtosecond for the rounding of times near 0.1 s
            assert fall - (rise - banks.WAKE_RISE / 2) >= timing_bench.READ_DELAY - 1e-15


def test_the_first_read_follows_the_last_wake_by_the_read_delay(tmp_path):
    bench = small_bench(tmp_path)
    plan = pattern_bench.schedule(bench, [0, 1, 2, 3], [0, 1], VDD)
    for pattern in pattern_bench.PATTERNS:
        last_sleep = max(end for name, end in plan.sleeps if name == pattern)
        first = next(read for read in plan.reads if read.pattern == pattern)
        woken = last_sleep + banks.WAKE_RISE / 2
        assert first.start - pattern_bench.EDGE / 2 - woken == pytest.approx(timing_bench.READ_DELAY)
        assert first.sample - first.start == pytest.approx(timing_bench.READ_WINDOW)


def test_no_two_word_lines_are_high_at_once_and_no_line_is_high_while_precharging(tmp_path):
    bench = small_bench(tmp_path)
    plan = pattern_bench.schedule(bench, [0, 1, 2, 3], [0, 1], VDD)
    moments = sorted({moment for wave in plan.sources.values() for moment in edges(wave)[0]})
    probes = [(a + b) / 2 for a, b in zip(moments, moments[1:])]
    for moment in probes:
        high = [line for line in bench.wordlines.values() if level(plan.sources[line], moment) > 0]
        assert len(high) <= 1
        if high:
            assert level(plan.sources[bench.precharge], moment) == VDD


def test_each_write_drives_exactly_one_side_of_every_column(tmp_path):
    bench = small_bench(tmp_path)
    plan = pattern_bench.schedule(bench, [0, 1, 2, 3], [0, 1], VDD)
    for row, line in bench.wordlines.items():
        times, values = edges(plan.sources[line])
        first_pulse = (times[1] + times[2]) / 2
        for column in (0, 1):
            bl, blb = (level(plan.sources[bench.drivers[side, column]], first_pulse) for side in ("bl", "blb"))
            one = (row + column) % 2 == 1
            assert (bl, blb) == ((0, VDD) if one else (VDD, 0))


def test_an_edge_out_of_order_fails():
    wave = pattern_bench.Wave(0.0)
    wave.step(1e-9, 1.8)
    with pytest.raises(pattern_bench.PatternError, match="before the last"):
        wave.step(0.5e-9, 0.0)


# the testbench

def test_drawn_pattern_testbench_roles():
    path = ROOT / "build/netlist/sim/wake_buffer_pattern_tb.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make netlists")
    ports = [*(f"wl[{row}]" for row in range(16)), *(f"bl[{column}]" for column in range(16)),
             *(f"blb[{column}]" for column in range(16)), "wake", "vgnd", "vdd", "vss"]
    bench = testbench.read(path, lambda model: ports, periphery=True)
    assert (bench.supply, bench.wake, bench.precharge, bench.tie) == ("vvdd", "vwake", "vpre", None)
    assert bench.drivers["blb", 3] == "vwblb3" and len(bench.drivers) == 32 and not bench.bitlines
    devices = [element for element in bench.elements if element.polarity]
    assert sorted({(element.model, element.params["w"], element.params["l"]) for element in devices}) == [
        ("sky130_fd_pr__nfet_01v8", "2", "0.15"), ("sky130_fd_pr__pfet_01v8", "2", "0.15")]


@pytest.mark.parametrize("skip, words", [(("XMPbl1",), "0 precharge pfets"), (("XMNblb0",), "0 write drivers"),
                                         (("vwbl0",), "0 sources from ground drive the write driver"),
                                         (("vpre",), "0 sources from ground drive the precharge gate")],
                         ids=["no precharge", "no driver", "no driver source", "no precharge source"])
def test_a_missing_periphery_element_fails(tmp_path, skip, words):
    with pytest.raises(testbench.TestbenchError, match=words):
        testbench.read(write_pattern_testbench(tmp_path, "bank_4x2", PORTS, skip=skip), lambda model: PORTS,
                       periphery=True)


def test_a_precharge_pfet_off_the_supply_fails(tmp_path):
    path = write_pattern_testbench(tmp_path, "bank_4x2", PORTS)
    path.write_text(path.read_text().replace("XMPbl1 vdd pre_b", "XMPbl1 wake pre_b"))
    with pytest.raises(testbench.TestbenchError, match="0 precharge pfets to the supply"):
        testbench.read(path, lambda model: PORTS, periphery=True)


def test_the_timing_testbench_is_no_pattern_testbench(tmp_path, header):
    from conftest import write_testbench

    with pytest.raises(testbench.TestbenchError, match="precharge pfets"):
        testbench.read(write_testbench(tmp_path, "bank_4x2", PORTS), lambda model: PORTS, periphery=True)


# missing or garbled inputs

@pytest.mark.parametrize("content", [None, b"", b"Title: cut\nNo. Variables: 3\nBinary:\n\x01\x02"],
                         ids=["missing", "empty", "garbled"])
def test_a_bad_raw_file_fails(tmp_path, monkeypatch, content):
    header, vdd = corner_header("tt_27", tmp_path)

    def fake(deck):
        for name in ("free.raw", "lower.raw", "pattern.raw"):
            if content is not None:
                (deck.parent / name).write_bytes(content)
        return 0
    monkeypatch.setattr(spice, "_run", fake)
    with pytest.raises(spice.SpiceError, match="wrote no|cannot read"):
        pattern_bench.main(options(tmp_path, header, vdd))


@pytest.mark.parametrize("text", [None, "", "* cut\n.subckt bank_4x2 wl[0] wl[1]\nXM1 a b\n"],
                         ids=["missing", "empty", "garbled"])
def test_a_bad_netlist_fails(tmp_path, text):
    header, vdd = corner_header("tt_27", tmp_path)
    bank = tmp_path / "bank.spice"
    if text is not None:
        bank.write_text(text)
    with pytest.raises((netlist.NetlistError, banks.BankError, pattern_bench.FooterError)):
        pattern_bench.main(options(tmp_path, header, vdd, bank=bank))


# the small bank in ngspice

def figures_of(out):
    return dict(line.split(" = ") for line in out.splitlines())


@pytest.mark.parametrize("corner", ["tt_27", "ff_125"])
def test_small_bank_at_the_pattern_corners(tmp_path, capsys, corner):
    import json

    header, vdd = corner_header(corner, tmp_path)
    assert pattern_bench.main(options(tmp_path, header, vdd)) == 0
    out, err = capsys.readouterr()
    assert figures_of(out) == {"errors": "0"}
    assert err.count("sleeps end with the rail at") == 2 and "read wrong" not in err
    # every one of the 40 sleeps ends within 10% of Vd
    record = json.loads((tmp_path / "runs/pattern.json").read_text())
    ends = [volts for _, _, volts in record["details"]["sleep_ends"]]
    assert len(ends) == 2 * pattern_bench.CYCLES
    assert all(abs(volts - record["vd"]) <= pattern_bench.SLEEP_TOLERANCE * record["vd"] for volts in ends)


def test_a_cell_that_cannot_hold_a_one_in_sleep_is_counted_alone(tmp_path, capsys):
    header, vdd = corner_header("tt_27", tmp_path)
    assert pattern_bench.main(options(tmp_path, header, vdd, bank=WEAK)) == 0
    out, err = capsys.readouterr()
    assert figures_of(out) == {"errors": "1"}
    # row 1, column 1 holds a zero on its bl side in the checkerboard, so only the inverse asks it for a one
    assert "inverse row 1 read wrong: column 1 split" in err
    assert err.count("read wrong") == 1


def test_first_read_splits_as_fast_as_the_timing_bench_reads(tmp_path, capsys):
    """Second simulation: the pattern run's first read against the timing bench's read of the active bank."""
    import json

    from conftest import write_testbench

    header, vdd = corner_header("tt_27", tmp_path)
    (tmp_path / "pattern").mkdir()
    assert pattern_bench.main(options(tmp_path / "pattern", header, vdd)) == 0
    timing = types.SimpleNamespace(netlist=str(SMALL), header=str(header), dir=str(tmp_path / "timing"), vdd=str(vdd),
                                   testbench=str(write_testbench(tmp_path, "bank_4x2", PORTS)))
    assert timing_bench.main(timing) == 0
    pattern = json.loads((tmp_path / "pattern/runs/pattern.json").read_text())["details"]["first_split_s"]
    read = json.loads((tmp_path / "timing/timing.json").read_text())["details"]["split_free_s"]
    print(f"first split {pattern * 1e12:.2f} ps, timing bench {read * 1e12:.2f} ps")
    assert pattern == pytest.approx(read, rel=0.10)
