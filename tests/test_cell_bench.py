import argparse
import os
import subprocess
import sys

import pytest

from footer.benches import cell as cell_bench
from footer.__main__ import main

from conftest import CASES, ROOT

FIGURES = ("hold_snm_mv", "read_snm_mv", "write_trip_mv")


def options(**given):
    return argparse.Namespace(**{key: None for key in ("netlist", "header", "dir", "vdd", "cell")} | given)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.strip().split("\n"))}


@pytest.mark.parametrize("values", [[335.0, 205.6], [205.6, 335.0]])
def test_least_of_two(values):
    assert cell_bench.least(values) == 205.6


def test_least_of_none_fails():
    with pytest.raises(cell_bench.BenchError, match="no cell"):
        cell_bench.least([])


@pytest.mark.parametrize("missing", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER"])
def test_unset_variable_fails(missing, plain_header):
    environment = {"SIGNOFF_NETLIST": str(CASES / "bitcell_named.spice"), "SIGNOFF_HEADER": str(plain_header)}
    del environment[missing]
    with pytest.raises(cell_bench.BenchError, match=f"{missing} is not set"):
        cell_bench.setup(options(), environment)


def test_missing_files_fail(tmp_path, plain_header):
    environment = {"SIGNOFF_NETLIST": str(tmp_path / "absent.spice"), "SIGNOFF_HEADER": str(plain_header)}
    with pytest.raises(cell_bench.BenchError, match="no such netlist"):
        cell_bench.setup(options(), environment)
    environment = {"SIGNOFF_NETLIST": str(CASES / "bitcell_named.spice"), "SIGNOFF_HEADER": str(tmp_path / "absent.spice")}
    with pytest.raises(cell_bench.BenchError, match="no such header"):
        cell_bench.setup(options(), environment)


def test_supply_comes_from_signoff_or_the_header(plain_header):
    environment = {"SIGNOFF_NETLIST": str(CASES / "bitcell_named.spice"), "SIGNOFF_HEADER": str(plain_header)}
    assert cell_bench.setup(options(), environment).vdd == 1.8
    assert cell_bench.setup(options(), environment | {"SIGNOFF_VDD": "1.62"}).vdd == 1.62
    with pytest.raises(cell_bench.BenchError, match="not a number"):
        cell_bench.setup(options(vdd="high"), environment)


def test_conflicting_roles_fail():
    with pytest.raises(cell_bench.BenchError, match="pull-down rail and word line"):
        cell_bench.levels({"wl": {"wordline", "ground"}}, selected={"wl"})
    assert cell_bench.levels({"wl": {"wordline", "ground"}}) == {"wl": "0"}
    assert cell_bench.levels({"bl": {"bitline0"}, "wl": {"wordline"}}, swept="bl", selected={"wl"}) == {"bl": "nsweep", "wl": "nvdd"}


def test_broken_cell_fails_with_one_line(tmp_path, plain_header, capsys):
    code = main(["bench", "cell", "--netlist", str(CASES / "bitcell_missing_pullup.spice"), "--header", str(plain_header),
                 "--dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert err.startswith("footer: ") and "no pull-up" in err and err.count("\n") == 1


def test_unset_netlist_fails_from_the_command_line(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main(["bench", "cell", "--header", str(tmp_path / "header.spice")]) == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["pair_weak_first.spice", "pair_weak_second.spice"])
def test_the_least_cell_counts_in_either_order(name, header, tmp_path):
    settings = cell_bench.Setup(CASES / name, header, tmp_path, 1.8)
    least, each, upset = cell_bench.measure(settings)
    assert upset == []
    assert len(each) == 2
    for figure in FIGURES:
        assert least[figure] == min(values[figure] for _, values in each)
    weak = next(values for cell, values in each if cell.halves[0].pull_down[0].element.params["w"] == "0.42")
    strong = next(values for cell, values in each if cell.halves[0].pull_down[0].element.params["w"] == "0.84")
    assert weak["read_snm_mv"] < strong["read_snm_mv"] - 50
    assert least["read_snm_mv"] == weak["read_snm_mv"]


def test_coordinate_names_measure_the_same(header, tmp_path):
    named, _, _ = cell_bench.measure(cell_bench.Setup(CASES / "bitcell_named.spice", header, tmp_path / "named", 1.8))
    coordinates, _, _ = cell_bench.measure(cell_bench.Setup(CASES / "bitcell_coordinates.spice", header, tmp_path / "coordinates", 1.8))
    assert coordinates == named


def test_bench_on_the_schematic_cell(header, tmp_path):
    netlist = ROOT / "build/netlist/bitcell.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing: run make netlists")
    environment = os.environ | {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path),
                                "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt_27", "SIGNOFF_SEED": ""}
    done = subprocess.run([sys.executable, "-m", "footer", "bench", "cell"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == set(FIGURES)
    assert 150 < found["read_snm_mv"] < found["hold_snm_mv"] < 900
    assert 400 < found["write_trip_mv"] < 1400


def test_a_cell_that_never_flips_fails_the_bench(header, tmp_path, capsys):
    code = main(["bench", "cell", "--netlist", str(CASES / "bitcell_unwritable.spice"), "--header", str(header), "--dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert "never flips" in err


def test_a_cell_upset_by_a_read_reads_zero_and_prints_no_write_trip(header, tmp_path):
    settings = cell_bench.Setup(CASES / "bitcell_read_upset.spice", header, tmp_path, 1.8)
    figures, each, upset = cell_bench.measure(settings)
    assert figures["read_snm_mv"] == 0 and figures["hold_snm_mv"] > 100
    assert "write_trip_mv" not in figures and len(upset) == 1
    assert "write_trip_mv" not in cell_bench.report(figures)
