import re
import types

import numpy as np
import pytest

from footer.benches import bank as banks
from footer.benches import sleep_point
from footer.benches import static as static_bench
from footer.spice import run as spice
from footer.benches.sleep_point import SleepPointError, Step

from conftest import CASES, write_testbench
from test_static_bench import PORTS, corner_header, run


def step(volts, zero, resolution=1e-15, left=()):
    """A step whose extrapolated current is zero and whose resolution is about resolution."""
    # no gmin term, so the resolution is the supply's share alone
    return Step(volts, zero, zero, resolution / sleep_point.RELTOL, 0.0, list(left))


# extrapolation

def test_extrapolation_of_a_current_linear_in_gmin():
    zero, slope, gmin = 2.5e-15, -4e3, 1e-18
    assert sleep_point.extrapolate(zero + slope * gmin, zero + slope * gmin / 10) == pytest.approx(zero)


def test_resolution_holds_the_gmin_term_and_the_supply_share():
    one = Step(0.5, 1.9e-15, 1.0e-15, 2e-12, 3e-18)
    assert one.zero == pytest.approx(0.9e-15)
    assert one.resolution == pytest.approx(0.1e-15 + 2e-15 + 3e-18)


# the search

@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_positive_then_negative_closes_on_the_positive_step(order):
    steps = [step(0.5, 3e-15), step(0.6, -3e-15)][::order]
    low, high, rejected = sleep_point.bracket(steps)
    assert (low.volts, high.volts, rejected) == (0.5, 0.6, [])


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_negative_then_positive_rises_to_the_supply(order):
    steps = [step(0.5, -3e-15), step(0.6, 3e-15)][::order]
    low, high, _ = sleep_point.bracket(steps)
    assert low.volts == 0.6 and high is None
    found = sleep_point.settle(steps, 1.8)
    assert found.at_supply and found.volts == 1.8


def test_the_highest_positive_step_wins():
    steps = [step(0.3, 5e-15), step(0.4, -2e-15), step(0.5, 2e-15), step(0.6, -1e-15)]
    low, high, _ = sleep_point.bracket(steps)
    assert (low.volts, high.volts) == (0.5, 0.6)


@pytest.mark.parametrize("scale, kept", [(1.001, 0.6), (0.999, 0.5)], ids=["just above", "just below"])
def test_a_current_against_its_resolution(scale, kept):
    steps = [step(0.5, 4e-15), step(0.6, scale * 1e-15), step(0.7, -4e-15)]
    low, _, _ = sleep_point.bracket(steps)
    assert low.volts == kept


def test_a_step_off_its_branch_is_rejected_and_named():
    steps = [step(0.5, 4e-15), step(0.6, 9e-15, left=["xr1c1"]), step(0.7, -4e-15)]
    low, high, rejected = sleep_point.bracket(steps)
    assert (low.volts, high.volts) == (0.5, 0.7)
    assert [one.volts for one in rejected] == [0.6] and rejected[0].left == ["xr1c1"]
    notes = static_bench.describe(sleep_point.Found(0.5, low, steps, rejected, check=4e-15))
    assert any("0.6000 V rejected" in note and "xr1c1" in note for note in notes)


@pytest.mark.parametrize("value", [float("nan"), None, "1e-15"], ids=["nan", "missing", "text"])
def test_a_missing_or_garbled_current_fails(value):
    steps = [step(0.5, 4e-15), Step(0.6, value, 1e-15, 1e-12)]
    with pytest.raises(SleepPointError, match="no usable first"):
        sleep_point.bracket(steps)


def test_no_positive_step_fails():
    with pytest.raises(SleepPointError, match="not positive beyond its resolution at any accepted step"):
        sleep_point.bracket([step(0.0, -1e-15), step(0.1, -2e-15)])


def test_no_step_fails():
    with pytest.raises(SleepPointError, match="no pinned step"):
        sleep_point.bracket([])


@pytest.mark.parametrize("high, closed", [(0.501, True), (0.5011, False)], ids=["at 1 mV", "past 1 mV"])
def test_the_search_closes_to_a_millivolt(high, closed):
    steps = [step(0.5, 4e-15), step(high, -4e-15)]
    if closed:
        assert sleep_point.settle(steps, 1.8).volts == 0.5
    else:
        with pytest.raises(SleepPointError, match="wider apart than 1 mV"):
            sleep_point.settle(steps, 1.8)


def test_a_rejected_step_above_still_closes_the_search():
    steps = [step(0.5, 4e-15), step(0.501, 4e-15, left=["xr0c0"]), step(0.502, -4e-15)]
    found = sleep_point.settle(steps, 1.8)
    assert found.volts == 0.5 and [one.volts for one in found.rejected] == [0.501]


def window(start, stop, positive_below=None, left=(), spacing=1e-3):
    """Steps of a solved window: positive below positive_below, negative from it, each off its branch if left."""
    count = round((stop - start) / spacing)
    volts = [start + index * spacing for index in range(count)]
    return [step(one, 4e-15 if positive_below is not None and one < positive_below - 1e-9 else -4e-15, left=left)
            for one in volts]


def coarse_off_branch():
    """The cut-diode bank at tt_m40 in CI at commit 38a675a: 0.95 V and 1.1 V positive, the steps between them off
    their branch, and the 1 mV steps above 1.1 V off their branch too."""
    return [step(0.9, 4e-15), step(0.95, 4e-15), step(1.0, 9e-15, left=["xr0c9"]),
            step(1.05, 9e-15, left=["xr0c9"]), step(1.1, 4e-15), step(1.15, -4e-15)]


def solve_off_branch(start, stop, index):
    if (round(start, 6), round(stop, 6)) == (1.1, 1.15):
        return window(start, stop, left=["xr0c9"])
    return window(start, stop, positive_below=0.9705)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_a_window_off_its_branch_opens_the_bracket_below(order):
    steps, windows = sleep_point.refine(coarse_off_branch()[::order], solve_off_branch)
    assert [(round(start, 6), round(stop, 6)) for start, stop in windows] == [(1.1, 1.15), (0.95, 1.0)]
    assert sleep_point.settle(steps, 1.8).volts == pytest.approx(0.97)


def test_one_window_alone_leaves_the_bracket_below_open():
    steps, _ = sleep_point.refine(coarse_off_branch(), solve_off_branch, rounds=1)
    with pytest.raises(SleepPointError, match="steps above 0.95 V start at 1 V, wider apart than 1 mV"):
        sleep_point.settle(steps, 1.8)


def test_windows_that_never_close_stop_after_their_rounds():
    calls = []

    def coarse_solve(start, stop, index):
        calls.append(index)
        return window(start, stop, left=["xr0c9"], spacing=0.01)

    steps = [step(0.1 * index, 4e-15) for index in range(10)] + [step(1.0, -4e-15)]
    steps, windows = sleep_point.refine(steps, coarse_solve, rounds=3)
    assert calls == [0, 1, 2] and len(windows) == 3
    with pytest.raises(SleepPointError, match="wider apart than 1 mV"):
        sleep_point.settle(steps, 1.8)


def test_the_rail_at_the_supply_needs_no_window():
    steps = [step(0.5, -3e-15), step(0.6, 3e-15)]
    assert sleep_point.refine(steps, solve_off_branch) == (steps, [])


@pytest.mark.parametrize("start, stop", [(0.95, 1.0), (0.0, 3.3 / 36), (0.95, 1.4)])
def test_the_fine_spacing_divides_its_window(start, stop):
    width = sleep_point.spacing(start, stop)
    assert width <= 1e-3 + 1e-12 and (stop - start) / width == pytest.approx(round((stop - start) / width))
    assert 1e-3 - width < 1e-3 / ((stop - start) / 1e-3)


@pytest.mark.parametrize("rail, left", [(1.3, []), (0.8, ["a"])], ids=["held", "left"])
def test_a_kind_leaves_its_branch_at_half_what_the_rail_leaves_it(rail, left):
    # 0.3 V apart holds with 0.5 V across the cell and not with 1.0 V; both count as lost by half the supply
    kind = sleep_point.Kind("a", 0, ["q", "qb"], "vsense0", 3)
    levels = {"q": rail + 0.3, "qb": rail}
    assert sleep_point.states([kind], levels, rail, 1.8) == (left, 3)


# the small banks in ngspice

def search(tmp_path, corner, case, model):
    header, vdd = corner_header(corner, tmp_path)
    bank = banks.load([case], write_testbench(tmp_path, model, PORTS))
    deck = static_bench.pinned(bank, banks.checkerboard(bank), vdd)
    return bank, sleep_point.search(deck, header, vdd, tmp_path / "search"), deck, header, vdd


def test_one_cell_of_each_kind_stands_for_the_bank(tmp_path):
    bank = banks.load([CASES / "bank_4x2.spice"], write_testbench(tmp_path, "bank_4x2", PORTS))
    deck = static_bench.pinned(bank, banks.checkerboard(bank), 1.8)
    assert sorted((kind.high, kind.count) for kind in deck.kinds) == [(0, 4), (1, 4)]
    assert sum(line.startswith("f") and line.split()[-1] == "3" for line in deck.lines) == 2


def test_operating_point_and_rail_current_agree_on_the_good_bank(tmp_path):
    bank, found, _, header, vdd = search(tmp_path, "tt_27", CASES / "bank_4x2.spice", "bank_4x2")
    sleep = banks.sleep([CASES / "bank_4x2.spice"], bank.bench.path, header, vdd, tmp_path / "op")
    # only a rail within a few steps of vdd leaves the cells too little to hold their order
    assert found.step.lost == 0 and all(step.volts > 1.5 for step in found.rejected)
    assert found.volts == pytest.approx(sleep.vd, abs=1e-3)


def test_the_extrapolation_against_a_hundredth_of_gmin(tmp_path):
    # the search solves its kept rail a third time, at a hundredth of gmin, and fails beyond the resolution
    _, found, _, _, _ = search(tmp_path, "tt_m40", CASES / "bank_4x2_no_diode.spice", "bank_4x2_no_diode")
    assert abs(found.check - found.step.zero) <= found.step.resolution
    assert found.step.positive and abs(found.step.zero) < 1e-13


def pinned_sweep(tmp_path, header, vdd):
    """Rail voltage where the pinned rail's current changes sign, from a plain DC sweep of a deck of its own."""
    nodesets = [f".nodeset v(xbank.xr{row}c{column}.{side})={vdd if (row + column + (side == 'qb')) % 2 else 0}"
                for row in range(4) for column in range(2) for side in ("q", "qb")]
    lines = [f'.include "{CASES / "bank_4x2_no_diode.spice"}"', ".option gmin=1e-20 abstol=1e-18",
             "xbank wl0 wl1 wl2 wl3 bl0 bl1 blb0 blb1 wake vgnd vdd 0 bank_4x2_no_diode",
             *(f"vwl{row} wl{row} 0 0" for row in range(4)),
             *(f"v{line}{column} {line}{column} 0 {{vdd}}" for line in ("bl", "blb") for column in range(2)),
             "vwake wake 0 0", "vvdd vdd 0 {vdd}", "vpin vgnd 0 0", *nodesets,
             f".dc vpin 0 {vdd} 0.005"]
    run = spice.simulate(tmp_path / "sweep", "sweep", "pinned rail sweep", header, lines)
    volts, current = run.vectors["v(v-sweep)"], run.vectors["i(vpin)"]
    index = np.flatnonzero(current <= 0)[0]
    return float(np.interp(0.0, [current[index], current[index - 1]], [volts[index], volts[index - 1]]))


def test_the_sleep_point_against_a_plain_sweep_at_tt_27(tmp_path):
    _, found, _, header, vdd = search(tmp_path, "tt_27", CASES / "bank_4x2_no_diode.spice", "bank_4x2_no_diode")
    crossing = pinned_sweep(tmp_path, header, vdd)
    assert found.volts == pytest.approx(crossing, rel=0.1)


def fail_vd_check(monkeypatch, message):
    """Make the gmin check on Vd fail with message, and every other check run as it does."""
    checked = banks.settled

    def unsettled(quantity, *args, **kwargs):
        if quantity == "Vd":
            raise banks.GminError(message)
        return checked(quantity, *args, **kwargs)
    monkeypatch.setattr(banks, "settled", unsettled)


def test_a_cold_bank_whose_operating_point_fails_its_gmin_check(tmp_path, capsys, monkeypatch):
    # the small bank settles, so the gmin check on its Vd is made to fail as it does on the cut-diode 16x16 bank
    fail_vd_check(monkeypatch, "Vd moves from 0.48 V to 0.52 V as gmin falls")
    header, vdd = corner_header("tt_m40", tmp_path)
    assert run(tmp_path, header, vdd, CASES / "bank_4x2_no_diode.spice", "bank_4x2_no_diode") == 0
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["hold_snm_mv"]) > 150 and "leakage_ratio_pct" not in figures
    assert re.search(r"sleep point: rail current, Vd 0\.4\d+ V", err) and "no leakage ratio is printed" in err
    assert "1 bank load" in err and "sleep_point" in err


def pinned_runs(volts, currents, missing=()):
    kind = sleep_point.Kind("a", 0, ["q", "qb"], "vsense0", 4)
    deck = sleep_point.Pinned([], {}, set(), [kind], "nrail", 1)
    runs = []
    for name, current in zip(("first", "second"), currents):
        vectors = {"v(nrail)": np.array(volts), "i(vpin)": np.array(current), "i(vsense0)": np.full(len(volts), 1e-12),
                   "v(q)": np.array(volts) + 1.0, "v(qb)": np.array(volts)}
        for key in missing:
            vectors.pop(key, None)
        runs.append(spice.Run("/nowhere", name, "", vectors))
    return deck, runs


def test_steps_from_two_sweeps_point_by_point():
    deck, runs = pinned_runs([0.5, 0.6], [[2e-14, -2e-14], [1.9e-14, -2.1e-14]])
    steps = sleep_point.steps_of(deck, runs, 1.8)
    assert [one.volts for one in steps] == [0.5, 0.6] and steps[0].positive and not steps[1].positive
    assert steps[0].through == pytest.approx(4e-12) and steps[0].lost == 0 and not steps[0].left


@pytest.mark.parametrize("missing", ["i(vpin)", "i(vsense0)", "v(qb)"])
def test_a_sweep_without_a_vector_fails(missing):
    deck, runs = pinned_runs([0.5, 0.6], [[2e-14, -2e-14], [1.9e-14, -2.1e-14]], missing=[missing])
    with pytest.raises(SleepPointError, match=re.escape(f"holds no {missing}")):
        sleep_point.steps_of(deck, runs, 1.8)


def test_a_garbled_current_in_a_sweep_fails():
    deck, runs = pinned_runs([0.5, 0.6], [[2e-14, float("nan")], [1.9e-14, -2.1e-14]])
    with pytest.raises(SleepPointError, match="no usable first current"):
        sleep_point.steps_of(deck, runs, 1.8)


@pytest.mark.parametrize("dropped, named", [("free.raw", "the sleep point"), ("lower.raw", "its gmin repeat")])
def test_a_bank_whose_newton_iteration_finds_no_sleep_point(tmp_path, capsys, monkeypatch, dropped, named):
    # ngspice's own failure is held in test_spice; here the bench is given the runs of a failed op
    simulate = spice.simulate

    def without(*args, **kwargs):
        runs = simulate(*args, **kwargs)
        if isinstance(runs, dict) and dropped in runs and dropped in kwargs.get("may_fail", ()):
            runs.pop(dropped)
        return runs
    monkeypatch.setattr(spice, "simulate", without)
    header, vdd = corner_header("tt_m40", tmp_path)
    assert run(tmp_path, header, vdd, CASES / "bank_4x2_no_diode.spice", "bank_4x2_no_diode") == 0
    out, err = capsys.readouterr()
    assert f"Newton's iteration from the stored states finds no operating point for {named}" in err
    assert re.search(r"sleep point: rail current, Vd 0\.4\d+ V", err) and "leakage_ratio_pct" not in out


@pytest.mark.parametrize("source, written", [("b1 0 n i=1+v(n)*v(n)", []),
                                             ("v1 n 0 1", ["free.raw", "tied.raw", "lower.raw"])],
                         ids=["no solution", "solved"])
def test_a_failed_sleep_point_leaves_the_tied_rail_and_the_repeat_unrun(tmp_path, plain_header, source, written):
    # i = 1 + v^2 into a resistor has no real solution, so Newton's iteration fails in ngspice itself
    bank = types.SimpleNamespace(bench=types.SimpleNamespace(tie="rtie", tie_ohms=1e15))
    control, outputs = banks.sleep_control(bank, 1.8, newton=True)
    runs = spice.simulate(tmp_path, "failed", "failed sleep point", plain_header,
                          [source, "r1 n 0 1e3", "rtie n 0 1e15"], control=[*control, "quit"], outputs=outputs,
                          may_fail=tuple(outputs))
    assert sorted(runs) == sorted(written)
    log = (tmp_path / "failed.log").read_text()
    assert ("footer-phase tied rail" in log) == bool(written) and ("footer-phase gmin repeat" in log) == bool(written)


def test_a_tied_rail_missing_beside_a_sleep_point_fails(tmp_path, monkeypatch):
    simulate = spice.simulate

    def without(*args, **kwargs):
        runs = simulate(*args, **kwargs)
        if isinstance(runs, dict) and "tied.raw" in kwargs.get("may_fail", ()):
            runs.pop("tied.raw")
        return runs
    monkeypatch.setattr(spice, "simulate", without)
    header, vdd = corner_header("tt_27", tmp_path)
    with pytest.raises(static_bench.StaticError, match="the tied rail found no operating point"):
        run(tmp_path, header, vdd, CASES / "bank_4x2.spice", "bank_4x2")


def test_a_rail_at_vdd_draws_no_hold_butterfly(tmp_path, capsys, monkeypatch):
    fail_vd_check(monkeypatch, "Vd moves from 1.2 V to 1.6 V as gmin falls")
    monkeypatch.setattr(sleep_point, "search", lambda deck, header, vdd, *args: sleep_point.Found(
        vdd, None, [], [], at_supply=True))
    drawn = []
    butterflies = static_bench.cell_bench.butterflies

    def counted(found, settings, cases, **kwargs):
        drawn.append([mode for mode, _ in cases])
        return butterflies(found, settings, cases=cases, **kwargs)
    monkeypatch.setattr(static_bench.cell_bench, "butterflies", counted)
    header, vdd = corner_header("tt_m40", tmp_path)
    assert run(tmp_path, header, vdd, CASES / "bank_4x2_no_diode.spice", "bank_4x2_no_diode") == 0
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["hold_snm_mv"]) == 0 and float(figures["read_snm_mv"]) > 100
    assert drawn == [["read"]] and "no hold butterfly with the rail at vdd" in err
