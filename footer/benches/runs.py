"""What the bank benches left in signoff's run folders: the datasheet tables and the count of bank loads and
seconds that CI prints."""

import json
import re
from pathlib import Path

from ..errors import FooterError

SAMPLE = re.compile(r"(.+)_sample_(\d+)")
PHASE = re.compile(r"footer: phase (?P<name>[a-z][a-z ]*[a-z]): (?P<seconds>\d+\.\d+) s"
                   r"(?:, (?P<iterations>\d+) iterations, (?P<points>\d+) points)?")
PHASE_COUNT = re.compile(r"footer: phases: (\d+)")
LOG = "command.log"
# the bank benches, which print their phases
PHASED = ("static", "timing", "pattern")
# (prediction key, result key, heading, scale)
PREDICTED = (("vd_v", "vd", "Vd (mV)", 1e3), ("leakage_ratio_pct", "leakage_ratio_pct", "leakage ratio (%)", 1.0))
MARGINS = (("hold_snm_mv", "hold SNM (mV)"), ("read_snm_mv", "read SNM (mV)"), ("write_trip_mv", "write trip (mV)"),
           ("drv_mv", "drv (mV)"))
TIMING_PREDICTED = (("wake_ns", "wake_ns", "wake (ps)", 1e3), ("split_ratio", "split_ratio", "split ratio", 1.0))
TIMING_SHOWN = (("wake_read_errors", "read errors"),)
AGREEMENT = 0.30


class RunsError(FooterError):
    pass


class Stopped(RunsError):
    pass


def collect(folder, bench="static"):
    """{run name: the bench's record} of every run under folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunsError(f"{folder}: no such run folder")
    found = {}
    for path in sorted(folder.glob(f"*/{bench}.json")):
        try:
            record = json.loads(path.read_text())
            float(record["seconds"]["total"]), int(record["loads"]), dict(record["figures"])
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise RunsError(f"{path}: not a {bench} bench record ({error})") from None
        found[path.parent.name] = record
    if not found:
        raise RunsError(f"{folder}: no {bench} bench record")
    return found


def summary(records, bench="static"):
    """One line each for the corner runs and the samples: runs, bank loads and seconds."""
    lines = []
    for kind, chosen in (("corners", {name: record for name, record in records.items() if not SAMPLE.fullmatch(name)}),
                         ("samples", {name: record for name, record in records.items() if SAMPLE.fullmatch(name)})):
        if not chosen:
            continue
        loads = sum(record["loads"] for record in chosen.values())
        seconds = sum(record["seconds"]["total"] for record in chosen.values())
        slowest = max(chosen, key=lambda name: chosen[name]["seconds"]["total"])
        lines.append(f"{bench} bench, {kind}: {len(chosen)} runs, {loads} bank loads, {seconds:.0f} s in all, "
                     f"slowest {slowest} {chosen[slowest]['seconds']['total']:.0f} s")
    return lines


def difference(predicted, measured):
    if measured == 0:
        raise RunsError("a measured figure of 0 leaves no relative difference")
    return (predicted - measured) / measured


def table(records, predictions, order, predicted_columns=PREDICTED, shown=MARGINS):
    """The datasheet's table in reStructuredText, a row for each corner in order, and the misses beyond
    AGREEMENT as (corner, heading, predicted, measured, difference)."""
    heading = ["corner"]
    for _, _, words, _ in predicted_columns:
        heading += [words, "tool", "diff"]
    heading += [words for _, words in shown]
    rows, misses = [], []
    for corner in order:
        if corner not in records:
            raise RunsError(f"no static bench record at {corner}")
        if corner not in predictions:
            raise RunsError(f"the sizing file predicts nothing at {corner}")
        record, predicted = records[corner], predictions[corner]
        measured_values = {**record["figures"], "vd": record.get("vd")}
        row = [corner]
        for key, name, words, scale in predicted_columns:
            if measured_values.get(name) is None:
                raise RunsError(f"the record at {corner} holds no {name}")
            measured = measured_values[name] * scale
            tool = predicted[key] * scale
            miss = difference(tool, measured)
            row += [f"{measured:.4g}", f"{tool:.4g}", f"{100 * miss:+.1f}%"]
            if abs(miss) > AGREEMENT:
                misses.append((corner, words, tool, measured, miss))
        row += [f"{record['figures'][key]:.4g}" if key in record["figures"] else "none" for key, _ in shown]
        rows.append(row)
    widths = [max(len(line[column]) for line in [heading, *rows]) for column in range(len(heading))]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(cell.ljust(width) for cell, width in zip(heading, widths)).rstrip(), rule]
    text += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    text.append(rule)
    return "\n".join(text) + "\n", misses


# figures of the extracted and schematic comparison: (bench, key, heading)
COMPARED = (("static", "vd", "Vd (mV)", 1e3), ("static", "hold_snm_mv", "hold SNM (mV)", 1.0),
            ("static", "read_snm_mv", "read SNM (mV)", 1.0), ("static", "write_trip_mv", "write trip (mV)", 1.0),
            ("static", "leakage_ratio_pct", "leakage ratio (%)", 1.0), ("static", "drv_mv", "drv (mV)", 1.0),
            ("timing", "wake_ns", "wake (ps)", 1e3), ("timing", "wake_read_errors", "read errors", 1.0),
            ("timing", "split_ratio", "split ratio", 1.0))
COMPARE_NOTED = 0.05


def figure(record, key):
    """A record's figure, or its Vd, which the static bench keeps beside its figures; None where it is absent."""
    if key in record["figures"]:
        return float(record["figures"][key])
    if key == "vd" and record.get("vd") is not None:
        return float(record["vd"])
    return None


def compare(extracted, schematic, order):
    """(rst table, [(corner, heading, extracted, schematic, difference)]) of every compared figure at each corner,
    with the differences above COMPARE_NOTED. extracted and schematic are {bench: {run name: record}}."""
    rows, noted = [], []
    for corner in order:
        cells = [corner]
        for bench, key, heading, scale in COMPARED:
            found = [records.get(bench, {}).get(corner) for records in (extracted, schematic)]
            if any(record is None for record in found):
                raise RunsError(f"no {bench} run at {corner} in both the extracted and the schematic runs")
            values = [figure(record, key) for record in found]
            if any(value is None for value in values):
                cells += ["-" if value is None else f"{value * scale:.4g}" for value in values] + ["-"]
                continue
            one, other = (value * scale for value in values)
            if other == 0:
                cells += [f"{one:.4g}", f"{other:.4g}", "-" if one == 0 else "n/a"]
                if one != 0:
                    noted.append((corner, heading, one, other, None))
                continue
            change = (one - other) / abs(other)
            cells += [f"{one:.4g}", f"{other:.4g}", f"{100 * change:+.1f}%"]
            if abs(change) > COMPARE_NOTED:
                noted.append((corner, heading, one, other, change))
        rows.append(cells)
    headings = ["corner"]
    for _, _, heading, _ in COMPARED:
        headings += [f"{heading} ext", "sch", "diff"]
    return rst_table(headings, rows), noted


def rst_table(headings, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headings, *rows)]
    rule = " ".join("=" * width for width in widths)
    line = lambda cells: " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(headings), rule, *(line(row) for row in rows), rule])


def phase_report(path):
    """[(name, seconds, iterations, points)] of the phase lines that a bench printed into one run's log. A line that
    opens as a phase line but reads as none, a missing count line, or a count that differs from the lines fails."""
    path = Path(path)
    if not path.is_file():
        raise RunsError(f"{path}: no such log")
    found, counts = [], []
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    for line in lines:
        if line.startswith("footer: phases:"):
            count = PHASE_COUNT.fullmatch(line.strip())
            if count is None:
                raise RunsError(f"{path}: garbled phase count line: {line.strip()}")
            counts.append(int(count[1]))
        elif line.startswith("footer: phase"):
            phase = PHASE.fullmatch(line.strip())
            if phase is None:
                raise RunsError(f"{path}: garbled phase line: {line.strip()}")
            iterations = phase["iterations"]
            found.append((phase["name"], float(phase["seconds"]), None if iterations is None else int(iterations),
                          None if iterations is None else int(phase["points"])))
    if not found and not counts and stopped(lines):
        raise Stopped(f"{path}: the bench stopped before its phases: {lines[-1].strip()}")
    if len(counts) != 1:
        raise RunsError(f"{path}: {len(counts)} phase count lines, not one")
    if counts[0] != len(found) or not found:
        raise RunsError(f"{path}: {len(found)} phase lines against the count of {counts[0]}")
    return found


def stopped(lines):
    """Whether a log ends on the error with which a bench stopped: a line of its own that is no note, phase or
    summary."""
    if not lines:
        return False
    last = lines[-1].strip()
    return last.startswith("footer: ") and not re.match(r"footer: (note:|phase|[a-z]+ bench:)", last)


def phase_totals(folder, samples=None):
    """(runs, {phase: [seconds, iterations, points]}, runs that stopped before their phases) summed over the run
    folders under a bench's folder, in the order in which the phases first appear: the corner runs with samples
    False, the mismatch samples with True, and both with None."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunsError(f"{folder}: no such run folder")
    runs = sorted(path for path in folder.iterdir() if path.is_dir()
                  and (samples is None or bool(SAMPLE.fullmatch(path.name)) == samples))
    if not runs:
        raise RunsError(f"{folder}: no run folder")
    totals, halted = {}, 0
    for run in runs:
        try:
            found = phase_report(run / LOG)
        except Stopped:
            halted += 1
            continue
        for name, seconds, iterations, points in found:
            entry = totals.setdefault(name, [0.0, 0, 0])
            entry[0] += seconds
            entry[1] += iterations or 0
            entry[2] += points or 0
    return len(runs), totals, halted


def bench_lines(folder, bench):
    """The phase lines of a bench's corner runs and, where it has any, its samples."""
    lines = [phase_line(f"{bench} bench phases, corners", *phase_totals(folder, samples=False))]
    if any(SAMPLE.fullmatch(path.name) for path in Path(folder).iterdir() if path.is_dir()):
        lines.append(phase_line(f"{bench} bench phases, samples", *phase_totals(folder, samples=True)))
    return lines


def phase_line(label, count, totals, halted=0):
    parts = []
    for name, (seconds, iterations, points) in totals.items():
        part = f"{name} {seconds:.0f} s"
        if iterations:
            part += f" ({iterations} iterations" + (f", {points} points)" if points else ")")
        parts.append(part)
    if halted:
        parts.append(f"{halted} runs stopped before their phases")
    total = sum(seconds for seconds, _, _ in totals.values())
    return f"{label}: {count} runs, {total:.0f} s: " + ", ".join(parts)


def fault_lines(folder):
    """One line for each fault entry under a configuration's faults folder: its bench runs' phases added up, or
    that it ran no bench."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunsError(f"{folder}: no such faults folder")
    entries = sorted(path for path in folder.iterdir() if path.is_dir())
    if not entries:
        raise RunsError(f"{folder}: no fault entry")
    lines = []
    for entry in entries:
        spec = entry / "run" / "spec"
        benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
        measured = [bench for bench in benches if bench.name in PHASED]
        if not measured:
            lines.append(f"fault {entry.name}: no bench run")
            continue
        for bench in measured:
            lines.append(phase_line(f"fault {entry.name}, {bench.name} bench", *phase_totals(bench)))
    return lines
