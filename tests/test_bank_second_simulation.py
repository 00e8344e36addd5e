import json

import pytest

from footer.benches import bank
from footer.benches import cell as cell_bench
from footer.benches import static as static_bench
from footer.sizing import equations, sizing, tables
from footer.spice import corners
from footer.spice import run as spice

from conftest import ROOT

SETTLE_SECONDS = 5e-6


def schematic(bank):
    netlist, bench = ROOT / f"build/netlist/sim/{bank}.spice", ROOT / f"build/netlist/sim/{bank}_tb.spice"
    for path in (netlist, bench):
        if not path.exists():
            pytest.fail(f"{path} is missing: run make netlists")
    return [netlist], bench


@pytest.fixture
def schematic_bank():
    return schematic("wake_buffer")


def corner_header(name, folder, bank="wake_buffer"):
    _, [corner] = corners.load(ROOT / f"signoff/{bank}.limits.toml", [name])
    return corners.header(corner, folder), corner.vdd


def test_rail_settles_from_ground_to_the_sleep_point(schematic_bank, tmp_path):
    # at ff 125 C the rail charges from 0 V to Vd within a microsecond, so a transient from a grounded rail must
    # end where the operating point of the static bench puts it
    paths, bench = schematic_bank
    header, vdd = corner_header("ff_125", tmp_path)
    sleep = bank.sleep(paths, bench, header, vdd, tmp_path / "sleep")
    assert sleep.lost == 0

    loaded = bank.load(paths, bench)
    levels = bank.nodesets(loaded, bank.checkerboard(loaded), vdd)
    start = {**levels, **{node: 0.0 for node in loaded.rails}}
    lines = bank.deck(loaded, 0) + bank.saves(f"v({node})" for node in loaded.rails)
    lines += [f".ic v({node})={volts:g}" for node, volts in start.items()]
    lines.append(f".tran {SETTLE_SECONDS / 500:g} {SETTLE_SECONDS:g} 0 {SETTLE_SECONDS / 100:g}")
    run = spice.simulate(tmp_path / "settle", "settle", "rail settling from ground (generated)", header, lines,
                         abstol=spice.LEAKAGE_ABSTOL)
    rail = run.voltage(sleep.rail)
    print(f"ff_125: Vd {sleep.vd:.4f} V, rail at {SETTLE_SECONDS * 1e6:g} us {rail[-1]:.4f} V")
    assert rail[0] < 0.01
    assert rail[-1] == pytest.approx(sleep.vd, rel=0.05)


# the log buffer's 8 rows check that the method does not lean on the wake buffer's 16
@pytest.mark.parametrize("name", ["wake_buffer", "log_buffer"])
def test_leakage_ratio_matches_the_hand_calculation(name, tmp_path):
    # the sizing tool's equations at the Vd that ngspice finds: the ratio of the cells' supply leakage at Vd and
    # at 0 V, each from one cell's device tables
    paths, bench = schematic(name)
    header, vdd = corner_header("tt_27", tmp_path, name)
    sleep = bank.sleep(paths, bench, header, vdd, tmp_path / "sleep")
    design = json.loads((ROOT / f"sizing/{name}.json").read_text())
    request = sizing.cell_request(*sizing.given_cell(design["cell"]))
    found = tables.build(request, header, vdd, tmp_path / "tables", tmp_path / "cache")
    hand = 100 * equations.leakage_ratio(found, sleep.vd)
    print(f"{name} tt_27: Vd {sleep.vd:.4f} V, ngspice ratio {sleep.ratio:.3f}%, hand {hand:.3f}%")
    assert hand == pytest.approx(sleep.ratio, rel=0.15)


def test_retention_deck_matches_the_whole_bank(schematic_bank, tmp_path):
    # the whole sleeping bank, solved at the reduced deck's drv and one step below, must hold there and lose
    # bits below
    paths, bench = schematic_bank
    header, vdd = corner_header("tt_27", tmp_path)
    sleep = bank.sleep(paths, bench, header, vdd, tmp_path / "sleep")
    loaded = bank.load(paths, bench)
    stored = bank.checkerboard(loaded)
    settings = cell_bench.Setup(paths[0], header, tmp_path / "retention", vdd)
    drv, _, _, why = static_bench.retention(loaded, stored, settings, sleep.vd)
    assert why is None and drv is not None

    supplies = {"hold.raw": drv, "below.raw": round(drv - static_bench.DRV_STEP, 6)}
    control = []
    for name, volts in supplies.items():
        control += [*(f"alter {source} = {volts:g}" for source in loaded.bench.sources()), "op", f"write {name}"]
    runs = spice.simulate(tmp_path / "bank", "bank", "whole bank at the retention deck's drv (generated)", header,
                          bank.deck(loaded, 0) + bank.saves(bank.kept(loaded)),
                          nodesets=bank.nodesets(loaded, stored, vdd), known=loaded.known, control=[*control, "quit"],
                          outputs=list(supplies), abstol=spice.LEAKAGE_ABSTOL)
    lost = {name: bank.lost_bits(loaded, stored, runs[name], volts) for name, volts in supplies.items()}
    print(f"tt_27: drv {drv * 1e3:.0f} mV, bits lost by the whole bank there {lost['hold.raw']}, "
          f"one step below {lost['below.raw']}")
    assert lost["hold.raw"] == 0
    assert lost["below.raw"] > 0


def test_sample_deck_matches_the_whole_bank(schematic_bank, tmp_path):
    # a mismatch sample takes its Vd from the reduced deck of the footer and one mirrored cell; with no mismatch
    # that Vd and the cell's hold SNM there must be the whole bank's at the samples' corner
    paths, bench = schematic_bank
    header, vdd = corner_header("tt_27", tmp_path)
    loaded = bank.load(paths, bench)
    stored = bank.checkerboard(loaded)
    settings = cell_bench.Setup(paths[0], header, tmp_path / "bench", vdd)
    whole = static_bench.measure(settings, bench)
    sample = static_bench.sample_hold(loaded, stored, cell_bench.Setup(paths[0], header, tmp_path / "sample", vdd),
                                      [], {})
    print(f"tt_27: Vd {whole.vd:.5f} V in the bank, {sample.vd:.5f} V in the reduced deck; hold SNM "
          f"{whole.figures['hold_snm_mv']:.1f} mV and {sample.figures['hold_snm_mv']:.1f} mV")
    assert sample.lost == 0
    assert sample.vd == pytest.approx(whole.vd, rel=0.01)
    assert sample.figures["hold_snm_mv"] == pytest.approx(whole.figures["hold_snm_mv"], abs=2)
