import json

import pytest

from footer.benches import runs


def record(folder, name, vd=0.3, ratio=10.0, total=40.0, drv=None):
    figures = {"hold_snm_mv": 500.0, "read_snm_mv": 300.0, "write_trip_mv": 900.0, "leakage_ratio_pct": ratio}
    if drv is not None:
        figures["drv_mv"] = drv
    place = folder / name
    place.mkdir(parents=True)
    (place / "static.json").write_text(json.dumps({"figures": figures, "notes": [], "seconds": {"total": total},
                                                   "loads": 1, "vd": vd}))


def test_summary_counts_corners_and_samples(tmp_path):
    record(tmp_path, "tt_27", total=40)
    record(tmp_path, "ff_125", total=60)
    for sample in (1, 2, 3):
        record(tmp_path, f"tt_27_sample_{sample}", total=10 * sample)
    lines = runs.summary(runs.collect(tmp_path))
    assert lines == ["static bench, corners: 2 runs, 2 bank loads, 100 s in all, slowest ff_125 60 s",
                     "static bench, samples: 3 runs, 3 bank loads, 60 s in all, slowest tt_27_sample_3 30 s"]


@pytest.mark.parametrize("first, second, slowest", [(40, 60, "tt_m40"), (60, 40, "tt_27")])
def test_slowest_run_in_either_order(tmp_path, first, second, slowest):
    record(tmp_path, "tt_27", total=first)
    record(tmp_path, "tt_m40", total=second)
    assert runs.summary(runs.collect(tmp_path))[0].endswith(f"slowest {slowest} 60 s")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(runs.RunsError, match="no such run folder"):
        runs.collect(tmp_path / "absent")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(runs.RunsError, match="no static bench record"):
        runs.collect(tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "tt_27").mkdir()
    (tmp_path / "tt_27/static.json").write_text('{"figures": {}, "seconds": {}')
    with pytest.raises(runs.RunsError, match="not a static bench record"):
        runs.collect(tmp_path)


def test_record_without_its_time_fails(tmp_path):
    (tmp_path / "tt_27").mkdir()
    (tmp_path / "tt_27/static.json").write_text('{"figures": {}, "seconds": {}, "loads": 1}')
    with pytest.raises(runs.RunsError, match="total"):
        runs.collect(tmp_path)


@pytest.mark.parametrize("predicted, listed", [(13.01, True), (12.99, False), (6.99, True), (7.01, False)])
def test_a_miss_just_past_thirty_percent_is_listed(tmp_path, predicted, listed):
    record(tmp_path, "tt_27", vd=0.3, ratio=10.0)
    text, misses = runs.table(runs.collect(tmp_path), {"tt_27": {"vd_v": 0.3, "leakage_ratio_pct": predicted}},
                              ["tt_27"])
    assert bool(misses) is listed
    assert "Vd (mV)" in text and " 300 " in text


def test_difference_is_signed_against_the_measurement():
    assert runs.difference(13.0, 10.0) == pytest.approx(0.3)
    assert runs.difference(7.0, 10.0) == pytest.approx(-0.3)


def test_a_corner_without_a_record_fails(tmp_path):
    record(tmp_path, "tt_27")
    with pytest.raises(runs.RunsError, match="no static bench record at ss_m40"):
        runs.table(runs.collect(tmp_path), {"tt_27": {"vd_v": 0.3, "leakage_ratio_pct": 10}}, ["tt_27", "ss_m40"])


def test_a_missing_drv_reads_none(tmp_path):
    record(tmp_path, "tt_27")
    record(tmp_path, "tt_125", drv=280.0)
    text, _ = runs.table(runs.collect(tmp_path), {name: {"vd_v": 0.3, "leakage_ratio_pct": 10}
                                                  for name in ("tt_27", "tt_125")}, ["tt_27", "tt_125"])
    lines = text.splitlines()
    assert lines[3].rstrip().endswith("none") and lines[4].rstrip().endswith("280")


def test_timing_records_are_read_by_their_own_name(tmp_path):
    place = tmp_path / "ss_m40"
    place.mkdir()
    (place / "timing.json").write_text(json.dumps({"figures": {"wake_ns": 0.1}, "seconds": {"total": 80.0},
                                                   "loads": 1}))
    assert runs.summary(runs.collect(tmp_path, "timing"), "timing") == [
        "timing bench, corners: 1 runs, 1 bank loads, 80 s in all, slowest ss_m40 80 s"]
    with pytest.raises(runs.RunsError, match="no static bench record"):
        runs.collect(tmp_path)


@pytest.mark.parametrize("tool, listed", [(0.1301, True), (0.1299, False)])
def test_timing_table_compares_the_wake_time_in_picoseconds(tmp_path, tool, listed):
    place = tmp_path / "ss_m40"
    place.mkdir()
    (place / "timing.json").write_text(json.dumps({"figures": {"wake_ns": 0.1, "wake_read_errors": 0,
                                                               "split_ratio": 1.01},
                                                   "seconds": {"total": 80.0}, "loads": 1, "vd": 0.4}))
    text, misses = runs.table(runs.collect(tmp_path, "timing"), {"ss_m40": {"wake_ns": tool, "split_ratio": 1.01}},
                              ["ss_m40"], runs.TIMING_PREDICTED, runs.TIMING_SHOWN)
    assert "wake (ps)" in text and " 100 " in text
    assert [words for _, words, _, _, _ in misses] == (["wake (ps)"] if listed else [])


# the extracted and schematic comparison

def compared_records(hold=500.0, wake=0.1, vd=0.3):
    static = {"figures": {"hold_snm_mv": hold, "read_snm_mv": 300.0, "write_trip_mv": 900.0, "leakage_ratio_pct": 10.0,
                          "drv_mv": 500.0}, "vd": vd}
    timing = {"figures": {"wake_ns": wake, "wake_read_errors": 0, "split_ratio": 1.02}}
    return {"static": {"tt_27": static}, "timing": {"tt_27": timing}}


@pytest.mark.parametrize("extracted, noted", [(525.0, False), (526.0, True), (474.0, True)],
                         ids=["at five percent", "just past", "below"])
def test_a_difference_past_five_percent_is_noted(extracted, noted):
    _, found = runs.compare(compared_records(hold=extracted), compared_records(hold=500.0), ["tt_27"])
    assert any(heading == "hold SNM (mV)" for _, heading, *_ in found) is noted


def test_compared_differences_are_taken_against_the_schematic():
    text, found = runs.compare(compared_records(wake=0.13), compared_records(wake=0.1), ["tt_27"])
    [(corner, heading, one, other, change)] = found
    assert (corner, heading, one, other) == ("tt_27", "wake (ps)", 130.0, 100.0)
    assert change == pytest.approx(0.3)
    assert "+30.0%" in text


def test_a_corner_missing_from_either_side_fails():
    schematic = compared_records()
    schematic["timing"] = {}
    with pytest.raises(runs.RunsError, match="no timing run at tt_27"):
        runs.compare(compared_records(), schematic, ["tt_27"])


def test_a_figure_missing_from_one_side_is_shown_as_missing():
    extracted = compared_records()
    del extracted["static"]["tt_27"]["figures"]["drv_mv"]
    text, found = runs.compare(extracted, compared_records(), ["tt_27"])
    assert not found and " - " in text
