import json

import pytest

from footer.sizing import confirm
from footer.__main__ import main

from conftest import CASES, ROOT, write_testbench

LIMITS = str(ROOT / "signoff/wake_buffer.limits.toml")
SMALL_PORTS = "wl[0] wl[1] wl[2] wl[3] bl[0] bl[1] blb[0] blb[1] wake vgnd vdd vss".split()


def small_bench(folder):
    return write_testbench(folder, "bank_4x2", SMALL_PORTS)


def row(vd=0.3, ratio=10.0, wake=0.05):
    return {"vd_v": vd, "leakage_ratio_pct": ratio, "wake_ns": wake}


def simulated(vd=0.3, ratio=10.0, wake=0.05e-9):
    return {"vd": vd, "ratio": ratio, "wake": wake, "lost": 0, "woke": True, "seconds": 1.0}


@pytest.mark.parametrize("predicted, listed", [(1.299, False), (1.301, True), (0.701, False), (0.699, True)])
def test_a_miss_just_past_thirty_percent_is_listed(predicted, listed):
    rows = [("tt_27", row(vd=predicted * 0.3), simulated())]
    found = confirm.misses(rows)
    assert bool(found) == listed
    if listed:
        assert found[0][1] == "Vd (V)"


def test_the_difference_is_signed_against_the_simulation():
    assert confirm.difference(1.3, 1.0) == pytest.approx(0.3)
    assert confirm.difference(1.0, 1.3) == pytest.approx(-0.3 / 1.3)


def test_the_wake_time_is_compared_in_nanoseconds():
    assert not confirm.misses([("ss_m40", row(wake=0.05), simulated(wake=0.05e-9))])
    assert confirm.misses([("ss_m40", row(wake=0.05), simulated(wake=0.1e-9))])[0][1] == "wake time (ns)"


def test_a_zero_simulated_figure_fails():
    with pytest.raises(confirm.ConfirmError, match="simulated figure of 0"):
        confirm.difference(0.1, 0.0)


def test_a_sizing_file_without_predictions_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"name": "wake_buffer"}))
    with pytest.raises(confirm.ConfirmError, match="no predictions"):
        confirm.predictions(path)
    path.write_text(json.dumps({"name": "wake_buffer", "predictions": {"tt_27": {"vd_v": 0.3}}}))
    with pytest.raises(confirm.ConfirmError, match="lack leakage_ratio_pct, wake_ns"):
        confirm.predictions(path)
    path.write_text("{garbled")
    with pytest.raises(confirm.ConfirmError, match="not valid JSON"):
        confirm.predictions(path)


def test_a_corner_without_a_prediction_fails(tmp_path):
    with pytest.raises(confirm.ConfirmError, match="predicts nothing at ss_m40"):
        confirm.run(CASES / "sizing_4x2.json", [CASES / "bank_4x2.spice"], small_bench(tmp_path), LIMITS, tmp_path, 1,
                    ["ss_m40"])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(confirm.ConfirmError, match="no such netlist"):
        confirm.run(CASES / "sizing_4x2.json", [tmp_path / "absent.spice"], small_bench(tmp_path), LIMITS, tmp_path, 1,
                    ["tt_27"])


def test_the_command_runs_a_small_bank(tmp_path, capsys):
    code = main(["confirm", "--name", "wake_buffer", "--sizing", str(CASES / "sizing_4x2.json"), "--netlist",
                 str(CASES / "bank_4x2.spice"), "--testbench", str(small_bench(tmp_path)), "--limits", LIMITS, "--corner", "tt_27", "--dir", str(tmp_path)])
    text = capsys.readouterr().out
    assert code == 0
    assert text.startswith("corner\tVd (V) tool")
    assert "\ntt_27\t0.3\t" in text
    assert "misses beyond 30%" in text
    assert (tmp_path / "wake_buffer/confirm.txt").read_text() == text
