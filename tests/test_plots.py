import json
import shutil

import numpy as np
import pytest

from footer.views import plots
from footer.errors import FooterError

from conftest import CASES

LIMITS = CASES / "plots_limits.toml"
NAMES = ("hold_butterfly", "read_butterfly", "wake_rail", "samples")
HOLD = {"tt_27": 500.0, "ss_m40": 420.0, "ff_125": 460.0}
READ = {"tt_27": 300.0, "ss_m40": 280.0, "ff_125": 250.0}


def case(name):
    return json.loads((CASES / f"plots_{name}.json").read_text())


def build(folder, hold=HOLD, read=READ, worst=("ss_m40", "ff_125"), samples=(512.0, 498.5, 505.0)):
    """A sign-off folder with a record at every corner, values files at the worst corners alone, and the samples."""
    static = folder / "spec" / "static"
    for corner in HOLD:
        record = case("static")
        record["figures"] = {"hold_snm_mv": hold[corner], "read_snm_mv": read[corner]}
        (static / corner).mkdir(parents=True)
        (static / corner / "static.json").write_text(json.dumps(record))
        if corner in worst:
            values = case("butterflies")
            values["hold"]["margin_mv"], values["read"]["margin_mv"] = hold[corner], read[corner]
            (static / corner / "butterflies.json").write_text(json.dumps(values))
    for number, value in enumerate(samples, 1):
        record = case("static")
        record["figures"] = {"hold_snm_mv": value}
        (static / f"tt_27_sample_{number}").mkdir()
        (static / f"tt_27_sample_{number}" / "static.json").write_text(json.dumps(record))
    timing = folder / "spec" / "timing" / "ss_m40"
    timing.mkdir(parents=True)
    (timing / "timing.json").write_text(json.dumps(case("timing")))
    shutil.copy(CASES / "plots_wake.json", timing / "wake.json")
    return folder


def draw(folder, output):
    return plots.write(folder, "bank", LIMITS, output, "make signoff at commit 0000000")


def test_four_small_pngs(tmp_path):
    written = draw(build(tmp_path / "run"), tmp_path / "plots")
    assert [path.name for path in written] == [f"bank_{name}.png" for name in NAMES]
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and path.stat().st_size < 100_000


@pytest.mark.parametrize("hold, read, worst", [
    (HOLD, READ, ("ss_m40", "ff_125")),
    ({"tt_27": 420.0, "ss_m40": 500.0, "ff_125": 460.0}, {"tt_27": 250.0, "ss_m40": 280.0, "ff_125": 300.0},
     ("tt_27",))], ids=["one order", "other order"])
def test_worst_corner_in_either_order(tmp_path, hold, read, worst):
    # the values files sit at the worst corners alone, so any other choice finds none
    assert len(draw(build(tmp_path / "run", hold, read, worst), tmp_path / "plots")) == 4


def test_the_wrong_worst_corner_is_missed(tmp_path):
    with pytest.raises(plots.PlotError, match="ss_m40/butterflies.json: no such values file"):
        draw(build(tmp_path / "run", worst=("tt_27", "ff_125")), tmp_path / "plots")


def remove(relative):
    return lambda run: (run / relative).unlink()


def garble(relative, change):
    def apply(run):
        path = run / relative
        values = json.loads(path.read_text())
        change(values)
        path.write_text(json.dumps(values))
    return apply


def put(keys, value):
    def change(values):
        *outer, last = keys
        for key in outer:
            values = values[key]
        values[last] = value
    return change


def shorten(keys):
    def change(values):
        for key in keys:
            values = values[key]
        values.pop()
    return change


def no_samples(run):
    for folder in (run / "spec/static").glob("*_sample_*"):
        shutil.rmtree(folder)


BUTTERFLIES = "spec/static/ss_m40/butterflies.json"
WAKE = "spec/timing/ss_m40/wake.json"
BROKEN = {
    "no run folder": (shutil.rmtree, "no such sign-off folder"),
    "no corner record": (remove("spec/static/tt_27/static.json"), "no static record at tt_27"),
    "no timing record": (remove("spec/timing/ss_m40/timing.json"), "no timing bench record"),
    "no butterflies": (remove(BUTTERFLIES), "no such values file"),
    "no wake values": (remove(WAKE), "no such values file"),
    "butterflies not json": (lambda run: (run / BUTTERFLIES).write_text('{"hold": '), "not JSON"),
    "wake not json": (lambda run: (run / WAKE).write_bytes(b"\xff\xfe"), "not JSON"),
    "missing curve": (garble(BUTTERFLIES, lambda values: values["hold"].pop("first_v")), "no hold.first_v"),
    "missing piece": (garble(WAKE, lambda values: values.pop("first")), "no first.volts"),
    "curve too short": (garble(BUTTERFLIES, shorten(["hold", "second_v"])), "19, 19, 18 points"),
    "wake too short": (garble(WAKE, shorten(["wake_v"])), "12, 11, 12, 12 points"),
    "text in a curve": (garble(BUTTERFLIES, put(["hold", "gate_v", 3], "x")), "hold.gate_v is not a list of numbers"),
    "null in the rail": (garble(WAKE, put(["last", "volts", 3], None)), "last.volts is not a list of numbers"),
    "text for the margin": (garble(BUTTERFLIES, put(["hold", "margin_mv"], "420")), "is not a number"),
    "margin from another run": (garble(BUTTERFLIES, put(["hold", "margin_mv"], 421.0)), "from another run"),
    "wake from another run": (garble(WAKE, put(["wake_ns"], 0.2)), "from another run"),
    "no samples": (no_samples, "0 samples at tt_27"),
    "too few samples": (lambda run: shutil.rmtree(run / "spec/static/tt_27_sample_2"), "2 samples at tt_27"),
}


@pytest.mark.parametrize("name", BROKEN)
def test_a_broken_run_fails(tmp_path, name):
    run = build(tmp_path / "run")
    change, words = BROKEN[name]
    change(run)
    with pytest.raises(FooterError, match=words):
        draw(run, tmp_path / "plots")
    assert not (tmp_path / "plots").exists()


def test_command_line(tmp_path, capsys):
    run = build(tmp_path / "run")
    arguments = [str(run), "--name", "bank", "--limits", str(LIMITS), "--run", "make signoff"]
    assert plots.main([*arguments, "--output", str(tmp_path / "plots")]) == 0
    assert capsys.readouterr().out.count("wrote ") == 4
    (run / WAKE).unlink()
    assert plots.main([*arguments, "--output", str(tmp_path / "again")]) == 1
    assert "no such values file" in capsys.readouterr().err


def test_squares_are_the_lobes_margins():
    values = case("butterflies")["read"]
    margins, found = plots.squares(*(np.array(values[key]) for key in ("gate_v", "first_v", "second_v")))
    assert sorted(side for _, _, side in found) == pytest.approx(sorted([margins.upper_left, margins.lower_right]))
