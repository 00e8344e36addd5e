import shutil
from pathlib import Path

import pytest

from footer.benches import runs
from footer.spice import run as spice

FIXTURES = Path(__file__).parent / "fixtures" / "phases"
# the command.log of each bench's tt_27 run folder in a signoff run, kept under a name that git does not ignore
LOGGED = "command.txt"


def run_folder(bench, target):
    """A copy of a bench's fixture as a signoff run folder."""
    target.mkdir(parents=True)
    shutil.copyfile(FIXTURES / bench / "tt_27" / LOGGED, target / runs.LOG)
    return target


@pytest.mark.parametrize("bench, first, last", [("static", "netlist read", "retention"),
                                                ("timing", "netlist read", "split tied"),
                                                ("pattern", "netlist read", "transient patterns")])
def test_each_bench_run_folder_reads(bench, first, last):
    found = runs.phase_report(FIXTURES / bench / "tt_27" / LOGGED)
    assert found[0][0] == first and found[-1][0] == last
    assert any(name.endswith("load") for name, *_ in found)
    assert all(seconds >= 0 for _, seconds, _, _ in found)


def test_the_totals_add_up_over_the_runs(tmp_path):
    for corner in ("tt_27", "ss_m40"):
        run_folder("static", tmp_path / corner)
    one = runs.phase_report(FIXTURES / "static" / "tt_27" / LOGGED)
    count, totals, halted = runs.phase_totals(tmp_path)
    assert count == 2 and halted == 0
    for name, seconds, iterations, points in one:
        assert totals[name][0] == pytest.approx(2 * seconds)
        assert totals[name][1] == 2 * (iterations or 0)


def broken(tmp_path, change):
    text = (FIXTURES / "timing" / "tt_27" / LOGGED).read_text()
    path = tmp_path / runs.LOG
    path.write_text(change(text))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("footer: phase sleep point:", "footer: phase sleep point;"), "garbled phase line"),
    (lambda text: text.replace(" iterations, 34 points", " iterations, points", 1), "garbled phase line"),
    (lambda text: text.replace("footer: phases: 6", "footer: phases: six"), "garbled phase count"),
    (lambda text: "\n".join(line for line in text.splitlines() if "phase split free" not in line), "5 phase lines"),
    (lambda text: "\n".join(line for line in text.splitlines() if "footer: phases:" not in line), "0 phase count"),
    (lambda text: text + "footer: phases: 6\n", "2 phase count"),
])
def test_a_missing_or_garbled_line_fails(tmp_path, change, message):
    with pytest.raises(runs.RunsError, match=message):
        runs.phase_report(broken(tmp_path, change))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(runs.RunsError, match="no such log"):
        runs.phase_report(tmp_path / runs.LOG)
    with pytest.raises(runs.RunsError, match="no run folder"):
        runs.phase_totals(tmp_path)


def test_fault_entries_add_up_their_own_runs(tmp_path):
    run_folder("timing", tmp_path / "quarter/run/spec/timing/tt_27")
    (tmp_path / "lvs_only").mkdir()
    lines = runs.fault_lines(tmp_path)
    assert lines[0] == "fault lvs_only: no bench run"
    assert lines[1].startswith("fault quarter, timing bench: 1 runs, ")


LOG = """footer-loaded
Total elapsed time (seconds) = 8.5
footer-phase sleep point
Total iterations = 14
Transient timepoints = 0
Total analysis time (seconds) = 3.0
footer-phase wake
Total iterations = 114
Transient timepoints = 93
Total analysis time (seconds) = 10.5
"""


def test_ngspice_totals_become_each_phase_own():
    found = spice.phases(LOG)
    assert [(one.name, one.iterations, one.points) for one in found] == [
        ("load", None, None), ("sleep point", 14, 0), ("wake", 100, 93)]
    assert [one.seconds for one in found] == pytest.approx([8.5, 3.0, 7.5])


@pytest.mark.parametrize("cut", ["Total iterations = 114\n", "Total analysis time (seconds) = 10.5\n",
                                 "Total elapsed time (seconds) = 8.5\n"])
def test_ngspice_log_without_a_total_fails(cut):
    with pytest.raises(spice.SpiceError):
        spice.phases(LOG.replace(cut, ""))


def test_a_bench_that_stopped_is_counted_not_summed(tmp_path):
    run_folder("static", tmp_path / "tt_27")
    (tmp_path / "ss_m40").mkdir()
    (tmp_path / "ss_m40" / runs.LOG).write_text("footer: build/reduced/wake_buffer.spice was reduced from another "
                                               "build/gds/wake_buffer.gds than the one there now\n")
    count, totals, halted = runs.phase_totals(tmp_path)
    assert count == 2 and halted == 1 and totals["load"][0] > 0
    assert "1 runs stopped before their phases" in runs.phase_line("static", count, totals, halted)


@pytest.mark.parametrize("text", ["hold_snm_mv = 500\n", "hold_snm_mv = 500\nfooter: note: a note\n", ""])
def test_a_log_without_phases_or_an_error_fails(tmp_path, text):
    (tmp_path / runs.LOG).write_text(text)
    with pytest.raises(runs.RunsError, match="0 phase count lines") as raised:
        runs.phase_report(tmp_path / runs.LOG)
    assert not isinstance(raised.value, runs.Stopped)
