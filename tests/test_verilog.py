import json
import re
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

import pytest

from footer.views import verilog
from footer.__main__ import main

from conftest import ROOT

TESTBENCH = ROOT / "tests/verilog/bank_tb.v"
TIED_TESTBENCH = ROOT / "tests/verilog/tied_wake_tb.v"
FIGURES = (0.3845, 0.5, 0.3)
OTHER_FIGURES = (1.2, 0.7, 0.45)
SIZES = {"wake_buffer": (16, 16), "log_buffer": (8, 16)}
# each bank's guaranteed wake time, as the Makefile gives it
WAKE_NS = {"wake_buffer": 0.3845, "log_buffer": 0.3611}
WRITE_WINDOW = "inside the write window"

# cases of the testbench that break a rule: the words lost (None for every word) and the message's words
VIOLATIONS = {
    "word_line_in_sleep": (lambda rows: [rows // 2], "its word line rose while wake was low"),
    "write_in_sleep": (lambda rows: [rows - 3], "its word line rose while wake was low"),
    "word_line_before_wake_time": (lambda rows: [1], "inside the wake time"),
    "word_line_high_at_sleep": (lambda rows: [rows - 2], "its word line was high when wake fell"),
    "two_word_lines_first_last": (lambda rows: [0, rows - 1], "two word lines were high at once"),
    "two_word_lines_last_first": (lambda rows: [0, rows - 1], "two word lines were high at once"),
    "short_write": (lambda rows: [2], WRITE_WINDOW),
    "short_write_of_the_stored_word": (lambda rows: [2], WRITE_WINDOW),
    "short_late_write": (lambda rows: [3], WRITE_WINDOW),
    "vdd_low": (None, "vdd fell, every word lost"),
    "vdd_low_in_sleep": (None, "vdd fell, every word lost"),
}
LEGAL = ["checkerboard", "inverse", "word_line_after_wake_time", "word_line_low_at_sleep", "word_lines_apart",
         "write_inside_window", "late_write", "read_window", "short_read"]

Run = namedtuple("Run", "name rows compiled simulated tied results sections stray")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the Verilog view cannot be checked")
    return path


def sections(output):
    results, messages, stray = {}, {}, []
    current = None
    for line in output.splitlines():
        if line.startswith("begin "):
            current = line.split()[1]
            messages[current] = []
        elif line.startswith("case "):
            _, name, result = line.split()
            results[name] = result
            current = None
        elif line.startswith("angle-footer:"):
            (messages[current] if current else stray).append(line)
    return results, messages, stray


def compile_and_run(folder, name, view, testbench):
    rows, columns = SIZES[name]
    top = testbench.stem
    program = folder / f"{top}.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-Wall", f"-DBANK={name}", f"-P{top}.ROWS={rows}",
                               f"-P{top}.COLUMNS={columns}", "-o", str(program), str(view), str(testbench)],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    simulated = subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True, timeout=120)
    return compiled, simulated


def simulate(folder, name, figures):
    view = verilog.write(ROOT / f"sizing/{name}.json", *figures, folder / f"{name}.v")
    compiled, simulated = compile_and_run(folder, name, view, TESTBENCH)
    tied_compiled, tied = compile_and_run(folder, name, view, TIED_TESTBENCH)
    return Run(name, SIZES[name][0], (compiled, tied_compiled), simulated, tied, *sections(simulated.stdout))


@pytest.fixture(scope="module", params=[("wake_buffer", FIGURES), ("log_buffer", FIGURES),
                                        ("wake_buffer", OTHER_FIGURES)],
                ids=["wake_buffer", "log_buffer", "wake_buffer_other_figures"])
def run(request, tmp_path_factory):
    name, figures = request.param
    return simulate(tmp_path_factory.mktemp(name), name, figures)


def test_view_and_testbenches_compile_without_warnings(run):
    assert [(compiled.stdout, compiled.stderr) for compiled in run.compiled] == [("", ""), ("", "")]


def test_testbench_runs_every_case(run):
    assert run.simulated.returncode == 0, run.simulated.stderr
    assert "done" in run.simulated.stdout.splitlines()
    assert sorted(run.results) == sorted(LEGAL + list(VIOLATIONS))
    assert run.stray == []


def test_wake_high_from_time_zero_counts_as_risen_then(run):
    assert run.tied.returncode == 0, run.tied.stderr
    assert "case tied_wake pass" in run.tied.stdout.splitlines()
    assert "angle-footer:" not in run.tied.stdout


@pytest.mark.parametrize("case", LEGAL)
def test_legal_sequence_keeps_every_word(run, case):
    assert run.results[case] == "pass", run.simulated.stdout
    assert run.sections[case] == []


@pytest.mark.parametrize("case", sorted(VIOLATIONS))
def test_violation_loses_the_words_involved(run, case):
    rows, words = VIOLATIONS[case]
    assert run.results[case] == "pass", run.simulated.stdout
    messages = run.sections[case]
    if rows is None:
        assert len(messages) == 1 and messages[0].endswith(words)
    else:
        lost = [int(re.search(r": word (\d+) lost, ", message)[1]) for message in messages]
        assert lost == rows(run.rows)
        assert all(words in message for message in messages)


@pytest.mark.parametrize("name", sorted(SIZES))
def test_ports_follow_the_layout(name, tmp_path):
    rows, columns = SIZES[name]
    text = verilog.write(ROOT / f"sizing/{name}.json", *FIGURES, tmp_path / "view.v").read_text()
    ports = re.search(rf"^module {name} #\(.*?\) \((.*?)\);", text, re.S | re.M)[1]
    assert [line.strip().rstrip(",") for line in ports.strip().splitlines()] == [
        f"input [{rows - 1}:0] wl", f"inout [{columns - 1}:0] bl", f"inout [{columns - 1}:0] blb", "input wake",
        "inout vgnd", "inout vdd", "inout vss"]
    assert ("parameter real WAKE_NS = 0.3845" in text and "parameter real READ_NS = 0.5" in text
            and "parameter real WRITE_NS = 0.3" in text)


@pytest.mark.parametrize("name", sorted(SIZES))
def test_committed_view_is_the_generator_output(name, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    figures = (WAKE_NS[name], *FIGURES[1:])
    fresh = verilog.write(f"sizing/{name}.json", *figures, tmp_path / f"{name}.v").read_text().splitlines()
    committed = (ROOT / f"views/{name}.v").read_text().splitlines()
    assert committed[0] == (f"// generated by `footer verilog --sizing sizing/{name}.json --wake-ns {WAKE_NS[name]} "
                            f"--read-ns 0.5 --write-ns 0.3 --output build/views/{name}.v` from sizing/{name}.json and "
                            "footer/views/verilog.py; edit those, not this file")
    assert committed[1:] == fresh[1:]


@pytest.mark.parametrize("name", sorted(SIZES))
def test_yosys_reads_the_view(name, tmp_path):
    view = verilog.write(ROOT / f"sizing/{name}.json", *FIGURES, tmp_path / f"{name}.v")
    read = subprocess.run([tool("yosys"), "-p", f"read_verilog -sv {view}; hierarchy -top {name}"],
                          capture_output=True, text=True, timeout=120)
    assert read.returncode == 0, read.stdout + read.stderr
    assert "warning" not in (read.stdout + read.stderr).lower()


def test_command_writes_the_view(tmp_path, capsys):
    output = tmp_path / "views/log_buffer.v"
    code = main(["verilog", "--sizing", str(ROOT / "sizing/log_buffer.json"), "--wake-ns", "0.3845", "--read-ns",
                 "0.50", "--write-ns", "0.3", "--output", str(output)])
    assert code == 0
    assert f"wrote {output}" in capsys.readouterr().out
    first = output.read_text().splitlines()[0]
    assert first.startswith(f"// generated by `footer verilog --sizing {ROOT}/sizing/log_buffer.json --wake-ns 0.3845 "
                            "--read-ns 0.5 --write-ns 0.3 --output ")
    assert "module log_buffer #(" in output.read_text()


@pytest.mark.parametrize("option", ["--wake-ns", "--read-ns", "--write-ns"])
@pytest.mark.parametrize("value", ["0", "-0.3", "fast", "nan"])
def test_command_refuses_a_bad_figure(option, value, tmp_path, capsys):
    figures = {"--wake-ns": "0.3845", "--read-ns": "0.5", "--write-ns": "0.3", option: value}
    output = tmp_path / "view.v"
    code = main(["verilog", "--sizing", str(ROOT / "sizing/wake_buffer.json"),
                 *[word for pair in figures.items() for word in pair], "--output", str(output)])
    assert code == 1 and not output.exists()
    assert f"footer: {option} " in capsys.readouterr().err


@pytest.mark.parametrize("value, words", [
    (0, "above 0"), (-0.3, "above 0"), ("0", "above 0"), ("-1e-3", "above 0"), (float("inf"), "above 0"),
    (float("nan"), "above 0"), ("inf", "above 0"), ("fast", "not a number"), ("", "not a number"),
    (None, "not a number"), (True, "not a number"), ([0.3], "not a number"), (4e-7, "resolution of 1 fs"),
])
@pytest.mark.parametrize("place", [0, 1, 2])
def test_generator_refuses_a_bad_figure(value, words, place, tmp_path):
    figures = list(FIGURES)
    figures[place] = value
    output = tmp_path / "view.v"
    with pytest.raises(verilog.VerilogError, match=words):
        verilog.write(ROOT / "sizing/wake_buffer.json", *figures, output)
    assert not output.exists()


def test_smallest_figure_is_one_femtosecond(tmp_path):
    text = verilog.write(ROOT / "sizing/wake_buffer.json", 0.3845, 0.5, 6e-7, tmp_path / "view.v").read_text()
    assert "parameter real WRITE_NS = 6e-07" in text


def sizing_file(folder, content):
    path = folder / "bank.json"
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


@pytest.mark.parametrize("content, words", [
    ('{"name": "wake_buffer", "rows": 16, "columns": ', "not valid JSON"),
    ("", "not valid JSON"),
    (b"\xff\xfe\x00garbage", "not valid JSON"),
    ([16, 16], "holds an object"),
    ({"rows": 16, "columns": 16}, "name must be a Verilog identifier"),
    ({"name": "wake buffer", "rows": 16, "columns": 16}, "name must be a Verilog identifier"),
    ({"name": "1bank", "rows": 16, "columns": 16}, "name must be a Verilog identifier"),
    ({"name": "bank", "columns": 16}, "rows must be a whole number above 0"),
    ({"name": "bank", "rows": 0, "columns": 16}, "rows must be a whole number above 0"),
    ({"name": "bank", "rows": -8, "columns": 16}, "rows must be a whole number above 0"),
    ({"name": "bank", "rows": 16.5, "columns": 16}, "rows must be a whole number above 0"),
    ({"name": "bank", "rows": "16", "columns": 16}, "rows must be a whole number above 0"),
    ({"name": "bank", "rows": True, "columns": 16}, "rows must be a whole number above 0"),
    ({"name": "bank", "rows": 16}, "columns must be a whole number above 0"),
    ({"name": "bank", "rows": 16, "columns": 0}, "columns must be a whole number above 0"),
    ({"name": "bank", "rows": 16, "columns": 16.0}, "columns must be a whole number above 0"),
])
def test_generator_refuses_a_garbled_sizing_file(content, words, tmp_path):
    output = tmp_path / "view.v"
    with pytest.raises(verilog.VerilogError, match=words):
        verilog.write(sizing_file(tmp_path, content), *FIGURES, output)
    assert not output.exists()


def test_generator_refuses_a_missing_sizing_file(tmp_path):
    output = tmp_path / "view.v"
    with pytest.raises(verilog.VerilogError, match="no such sizing file"):
        verilog.write(tmp_path / "absent.json", *FIGURES, output)
    assert not output.exists()


def test_command_refuses_a_missing_sizing_file(tmp_path, capsys):
    output = tmp_path / "view.v"
    code = main(["verilog", "--sizing", str(tmp_path / "absent.json"), "--wake-ns", "0.3845", "--read-ns", "0.5",
                 "--write-ns", "0.3", "--output", str(output)])
    assert code == 1 and not output.exists()
    assert "no such sizing file" in capsys.readouterr().err


def test_default_output_is_named_after_the_bank(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = sizing_file(tmp_path, {"name": "scratch_bank", "rows": 2, "columns": 3})
    assert verilog.write(path, *FIGURES) == Path("views/scratch_bank.v")
    text = (tmp_path / "views/scratch_bank.v").read_text()
    assert "input [1:0] wl," in text and "inout [2:0] blb," in text
