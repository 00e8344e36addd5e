import json

import pytest

from footer.sizing import agreement
from footer.__main__ import main

from conftest import ROOT

SIZING = ROOT / "sizing/wake_buffer.json"
LIMITS = ROOT / "signoff/wake_buffer.limits.toml"
CORNERS = ("tt_27", "ss_m40")


def write_run(folder, wake=(0.2, 0.2), vd=(0.3, 0.3), ratio=(10.0, 10.0)):
    for index, corner in enumerate(CORNERS):
        for bench, figures, extra in (("static", {"leakage_ratio_pct": ratio[index]}, {"vd": vd[index]}),
                                      ("timing", {"wake_ns": wake[index]}, {})):
            path = folder / bench / corner / f"{bench}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({"figures": figures, "seconds": {"total": 1.0}, "loads": 1, **extra}))
    return folder


def predictions(wake=(0.2, 0.2), vd=(0.3, 0.3), ratio=(10.0, 10.0)):
    return {corner: {"vd_v": vd[index], "leakage_ratio_pct": ratio[index], "wake_ns": wake[index],
                     "split_ratio": 1.01, "read_rail_mv": 60.0} for index, corner in enumerate(CORNERS)}


def test_a_miss_just_past_the_bound_is_listed(tmp_path):
    records = agreement.measured(write_run(tmp_path))
    _, misses = agreement.compare(predictions(wake=(0.2 * 1.301, 0.2)), predictions(), records, CORNERS)
    assert [(corner, heading) for corner, heading, *_ in misses] == [("tt_27", "wake (ps)")]
    _, misses = agreement.compare(predictions(wake=(0.2 * 1.299, 0.2 * 0.701)), predictions(), records, CORNERS)
    assert misses == []


@pytest.mark.parametrize("wake", [(0.25, 0.21), (0.21, 0.25)])
def test_the_worst_is_the_largest_miss_either_way(tmp_path, wake):
    records = agreement.measured(write_run(tmp_path))
    rows, _ = agreement.compare(predictions(wake=wake), predictions(), records, CORNERS)
    corner, text = agreement.worst(rows)["wake (ps)"]
    assert corner == CORNERS[wake.index(0.25)] and text == "+25.0%"


def test_a_figure_below_a_larger_miss_of_the_other_sign_is_not_the_worst(tmp_path):
    records = agreement.measured(write_run(tmp_path))
    rows, _ = agreement.compare(predictions(vd=(0.33, 0.21)), predictions(), records, CORNERS)
    assert agreement.worst(rows)["Vd (mV)"] == ("ss_m40", "-30.0%")


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(agreement.FooterError, match="no such run folder"):
        agreement.measured(tmp_path / "none")
    run = write_run(tmp_path / "run")
    (run / "timing/ss_m40/timing.json").write_text(json.dumps({"figures": {}, "seconds": {"total": 1}, "loads": 1}))
    with pytest.raises(agreement.AgreementError, match="holds no wake_ns"):
        agreement.compare(predictions(), predictions(), agreement.measured(run), CORNERS)
    with pytest.raises(agreement.AgreementError, match="no static run at ff_125"):
        agreement.compare(predictions(), predictions(), agreement.measured(run), ("ff_125",))
    path = tmp_path / "predictions.json"
    path.write_text(json.dumps({"predictions": {"tt_27": {"vd_v": "high"}}}))
    with pytest.raises(agreement.AgreementError, match="garble vd_v"):
        agreement.read(path)
    path.write_text("{")
    with pytest.raises(agreement.AgreementError, match="not a predictions file"):
        agreement.read(path)
    with pytest.raises(agreement.AgreementError, match="no such predictions file"):
        agreement.read(tmp_path / "none.json")


def test_the_check_fails_on_a_miss(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    limits = tmp_path / "limits.toml"
    limits.write_text("kit = \"sky130\"\n" + "".join(
        f"[[corner]]\nname = \"{name}\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n" for name in CORNERS))
    sized = tmp_path / "sizing.json"
    design = json.loads(SIZING.read_text())
    design["predictions"] = predictions()
    sized.write_text(json.dumps(design))
    arguments = [str(run), "--sizing", str(sized), "--limits", str(limits), "--check", "--predictions"]
    for wake, code in (((0.2, 0.2 * 0.69), 1), ((0.2, 0.2 * 0.71), 0)):
        path = tmp_path / "predictions.json"
        agreement.write(predictions(wake=wake), path, "the test")
        assert main(["agreement", *arguments, str(path)]) == code
    assert "wake (ps): worst agreement -29.0% at ss_m40" in capsys.readouterr().out


def test_the_design_is_read_from_the_sizing_file(tmp_path):
    bank, footer, request = agreement.design(SIZING)
    assert (bank.rows, bank.columns, footer.fingers, footer.diode) == (16, 16, 35, (0.5, 0.15))
    assert request.pull_up.l == 0.35
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"rows": 16}))
    with pytest.raises(agreement.AgreementError, match="garbles"):
        agreement.design(path)
    with pytest.raises(agreement.AgreementError, match="no such sizing file"):
        agreement.design(tmp_path / "none.json")
