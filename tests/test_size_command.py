import json

import numpy as np
import pytest

from footer.sizing import sizing, tables
from footer.spice import corners
from footer.__main__ import main

from conftest import ROOT

LIMITS = str(ROOT / "signoff/wake_buffer.limits.toml")
GOAL_CORNERS = ["--corner", "tt_27", "--corner", "ss_m40", "--corner", "ff_125"]


def size(tmp_path, *words):
    output = tmp_path / "out.json"
    code = main(["size", "--name", "wake_buffer", "--limits", LIMITS, "--output", str(output),
                 "--dir", str(tmp_path / "runs"), *words])
    return code, output


@pytest.mark.parametrize("rows", ["0", "-3"])
def test_rows_not_above_zero_fail(rows, tmp_path, capsys):
    code, output = size(tmp_path, "--rows", rows, "--cols", "16")
    assert code == 1 and not output.exists()
    assert "whole number above 0" in capsys.readouterr().err


@pytest.mark.parametrize("columns", ["1.5", "sixteen"])
def test_columns_not_whole_fail(columns, tmp_path):
    with pytest.raises(SystemExit) as stop:
        size(tmp_path, "--rows", "16", "--cols", columns)
    assert stop.value.code == 2
    assert not (tmp_path / "out.json").exists()


def test_unknown_corner_fails(tmp_path, capsys):
    code, output = size(tmp_path, "--rows", "16", "--cols", "16", "--corner", "tt_99")
    assert code == 1 and not output.exists()
    assert "unknown corner tt_99" in capsys.readouterr().err


def test_a_kit_not_on_this_machine_fails(tmp_path, capsys):
    code, output = size(tmp_path, "--rows", "16", "--cols", "16", "--kit", "nokit")
    assert code == 1 and not output.exists()
    assert "kit nokit is not on this machine" in capsys.readouterr().err


def test_corners_without_the_goal_corners_fail(tmp_path, capsys):
    code, output = size(tmp_path, "--rows", "16", "--cols", "16", "--corner", "tt_27")
    assert code == 1 and not output.exists()
    assert "ss_m40" in capsys.readouterr().err


def test_a_garbled_cached_table_fails(tmp_path, capsys):
    kit, found = corners.load(LIMITS, ["tt_27", "ss_m40", "ff_125"])
    request = sizing.cell_request(sizing.PULL_UP_LENGTHS[0], sizing.PULL_DOWN_WIDTHS[0])
    cache = tmp_path / "runs/cache"
    cache.mkdir(parents=True)
    for corner in found:
        header = corners.header(corner, tmp_path / corner.name, kit)
        (cache / f"{request.key(header.read_text(), corner.vdd)}.npz").write_bytes(b"not a table")
    code, output = size(tmp_path, "--rows", "16", "--cols", "16", *GOAL_CORNERS)
    assert code == 1 and not output.exists()
    assert "garbled device table" in capsys.readouterr().err


def test_a_table_without_its_arrays_fails(tmp_path):
    path = tmp_path / "short.npz"
    np.savez(path, drain_volts=np.zeros(3))
    with pytest.raises(tables.TableError, match="garbled device table, without"):
        tables.load(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing device table"):
        tables.load(tmp_path / "absent.npz")


@pytest.mark.parametrize("values", [{"tt_27": 0.31, "ff_125": 0.42}, {"ff_125": 0.42, "tt_27": 0.31}])
def test_worst_picks_the_highest_in_either_order(values):
    assert sizing.worst(values, "max") == ("ff_125", 0.42)
    assert sizing.worst(values, "min") == ("tt_27", 0.31)


def test_worst_of_nothing_fails():
    with pytest.raises(sizing.SizingError, match="no corner"):
        sizing.worst({}, "max")


def test_worst_needs_a_sense():
    with pytest.raises(sizing.SizingError, match="no sense"):
        sizing.worst({"tt_27": 1.0}, "largest")


def test_a_cell_that_the_tool_does_not_draw_fails(tmp_path, capsys):
    design = json.loads((ROOT / "sizing/wake_buffer.json").read_text())
    design["cell"]["access"]["w"] = 0.5
    path = tmp_path / "other.json"
    path.write_text(json.dumps(design))
    code, output = size(tmp_path, "--rows", "8", "--cols", "16", "--cell-from", str(path))
    assert code == 1 and not output.exists()
    assert "only the pull-up length and the pull-down width" in capsys.readouterr().err


def test_the_wake_buffer_cell_is_one_the_tool_draws():
    design = json.loads((ROOT / "sizing/wake_buffer.json").read_text())
    assert sizing.given_cell(design["cell"]) == (design["cell"]["pull_up"]["l"], design["cell"]["pull_down"]["w"])
