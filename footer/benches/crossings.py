import csv
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..errors import FooterError
from . import runs

HEADINGS = ["row", "where", "value", "unit", "netlist"]
COMPLAINT = re.compile(r"^footer: (?!note: |\w+ bench: \d+ bank load).+$", re.M)
THIN = 20.0


class CrossingsError(FooterError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False
    corners: tuple = ()

    @property
    def limit(self):
        words = [f"{side} {bound:g}" for side, bound in (("at least", self.low), ("at most", self.high))
                 if bound is not None]
        if not words:
            return "none"
        return f"{' and '.join(words)} {self.unit}".strip() + (f" at {', '.join(self.corners)}" if self.corners else "")

    def margin(self, value):
        """Percent of the limit, positive where the row is met; None for a row without a limit or with a limit of 0."""
        found = [(value - self.low) / abs(self.low) if self.low else None,
                 (self.high - value) / abs(self.high) if self.high else None]
        found = [100 * share for share in found if share is not None]
        return min(found) if found else None

    def met(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def worse(self, one, other):
        """The value of the two that leaves the row the less room."""
        if self.low is None and self.high is None:
            if one != other:
                raise CrossingsError(f"{self.name} has no limit to choose between {one:g} and {other:g}")
            return one
        room = lambda value: min(value - self.low if self.low is not None else math.inf,
                                 self.high - value if self.high is not None else math.inf)
        return one if room(one) <= room(other) else other


@dataclass(frozen=True)
class Stop:
    bench: str
    where: str
    message: str


def _toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CrossingsError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: not valid TOML ({error})") from None


def specification(config, cell, root="."):
    """The rows of a configuration and of the files that it includes that hold cell at each corner, an included
    file's rows first. Sample rows are left out, since the crossings run no samples."""
    entries = _entries(Path(config), Path(root), [])
    rows = []
    for entry in entries:
        if entry.get("cell") != cell or entry.get("samples"):
            continue
        try:
            bench, _ = entry["figure"].split(".", 1)
            bounds = [None if entry.get(key) is None else float(entry[key]) for key in ("min", "max")]
            rows.append(Row(entry["name"], bench, entry.get("unit", ""), *bounds, bool(entry.get("stretch")),
                            tuple(entry.get("corners", ()))))
        except (KeyError, ValueError, TypeError, AttributeError) as error:
            raise CrossingsError(f"{config}: a row of {cell} lacks a name or a figure BENCH.NAME ({error})") from None
    if not rows:
        raise CrossingsError(f"{config}: no row holds the cell {cell}")
    return rows


def _entries(path, root, seen):
    if path.resolve() in seen:
        raise CrossingsError(f"{path}: included twice")
    seen.append(path.resolve())
    settings = _toml(path)
    included = settings.get("include", [])
    entries = []
    for name in [included] if isinstance(included, str) else included:
        entries += _entries(root / name, root, seen)
    return entries + settings.get("spec", [])


def values(folder):
    """{(row, where): [value]} and {row: unit} from signoff's values file of one run folder."""
    path = Path(folder, "spec", "values.csv")
    if not Path(folder).is_dir():
        raise CrossingsError(f"{folder}: no such run folder")
    if not path.is_file():
        raise CrossingsError(f"{path}: no values file, so the run did not finish")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADINGS:
        raise CrossingsError(f"{path}: the first line is not {','.join(HEADINGS)}")
    found, units = {}, {}
    for number, line in enumerate(lines[1:], 2):
        try:
            name, where, text, unit, netlist = line
            value = float(text)
        except ValueError:
            raise CrossingsError(f"{path}, line {number}: not a row, place, number, unit and netlist") from None
        if not math.isfinite(value) or not name or not where:
            raise CrossingsError(f"{path}, line {number}: {name or 'no row'} at {where or 'no place'} is {text}")
        if netlist != "layout":
            raise CrossingsError(f"{path}, line {number}: {name} comes from the {netlist}, not the extracted bank")
        if units.setdefault(name, unit) != unit:
            raise CrossingsError(f"{path}, line {number}: {name} in {unit}, where another line gives {units[name]}")
        found.setdefault((name, where), []).append(value)
    return found, units


def points(folder):
    """[(bench, where, stop)] of every bench run in a run folder. where is the point that signoff names on the first
    line of the run's header, and stop the bench's last complaint, or None. Notes and the bench's count of loads and
    seconds are no complaint."""
    spec = Path(folder, "spec")
    found = []
    for run in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        header = run / "header.spice"
        try:
            first = header.read_text().split("\n", 1)[0]
        except FileNotFoundError:
            raise CrossingsError(f"{run}: no header.spice, so the run's corner is unknown") from None
        if not first.startswith("* ") or not first[2:].strip():
            raise CrossingsError(f"{header}: the first line names no corner")
        log = run / "command.log"
        complaints = COMPLAINT.findall(log.read_text(errors="replace")) if log.is_file() else []
        where = first[2:].strip()
        found.append((run.parent.name, where, Stop(run.parent.name, where, complaints[-1]) if complaints else None))
    if not found:
        raise CrossingsError(f"{spec}: no bench run")
    return found


def collect(folders, rows):
    """(crossings in the order first met, {(row, where): value or Stop}). Values of one row at one crossing from
    several runs give the worst of them, and a stopped bench outranks any value."""
    order, entries = [], {}
    for folder in folders:
        found, units = values(folder)
        used = set()
        for bench, where, stop in points(folder):
            chosen = [row for row in rows if row.bench == bench]
            if chosen and where not in order:
                order.append(where)
            for row in chosen:
                if units.get(row.name, row.unit) != row.unit:
                    raise CrossingsError(f"{folder}: {row.name} in {units[row.name]}, where the row is in {row.unit}")
                numbers = found.get((row.name, where))
                used.add((row.name, where))
                if not numbers and stop is None:
                    raise CrossingsError(f"{folder}: no figure of {row.name} at {where}, and the {bench} bench left no "
                                         "complaint")
                kept = entries.get((row.name, where))
                if not numbers or isinstance(kept, Stop):
                    entries[(row.name, where)] = kept if isinstance(kept, Stop) else stop
                    continue
                for number in numbers if kept is None else [kept, *numbers]:
                    kept = number if kept is None else row.worse(kept, number)
                entries[(row.name, where)] = kept
        if not used:
            raise CrossingsError(f"{folder}: no run of a bench that these rows take")
        if strays := sorted(f"{name} at {where}" for name, where in found.keys() - used
                            if any(row.name == name for row in rows)):
            raise CrossingsError(f"{folder}: figures of no bench run there ({', '.join(strays)})")
    return order, entries


def percent(margin):
    return f"{margin:+.2f}%" if abs(margin) < 0.1 else f"{margin:+.1f}%"


def heading(where):
    return re.sub(r"\bvdd=(\S+)", r"\1 V", where)


def cell(row, entry, stops):
    if entry is None:
        return "not run"
    if isinstance(entry, Stop):
        if entry not in stops:
            stops.append(entry)
        return f"no figure ({stops.index(entry) + 1})"
    margin = row.margin(entry)
    if margin is None:
        return f"{entry:.4g}" + ("" if row.low is None and row.high is None else " met" if row.met(entry) else " missed")
    return f"{entry:.4g} ({percent(margin)})"


def least(row, order, entries):
    """The row's smallest margin over the crossings, as words."""
    figures = [(where, entries[(row.name, where)]) for where in order
               if isinstance(entries.get((row.name, where)), float)]
    stopped = [heading(where) for where in order if isinstance(entries.get((row.name, where)), Stop)]
    words = [f"no figure at {', '.join(stopped)}"] if stopped else []
    if not figures:
        pass
    elif row.low is None and row.high is None:
        words.insert(0, "no limit")
    elif row.margin(figures[0][1]) is None:
        missed = [heading(where) for where, value in figures if not row.met(value)]
        words.insert(0, f"missed at {', '.join(missed)}" if missed else "met")
    else:
        where, value = min(figures, key=lambda item: row.margin(item[1]))
        words.insert(0, f"{percent(row.margin(value))} at {heading(where)}")
    return "; ".join(words) or "none"


def thin(rows, order, entries, below=THIN):
    """[(row, where, value, margin)] of every figure with less than below percent of margin, or missed."""
    found = []
    for row in rows:
        for where in order:
            value = entries.get((row.name, where))
            if not isinstance(value, float):
                continue
            margin = row.margin(value)
            if (margin is not None and margin < below) or not row.met(value):
                found.append((row, where, value, margin))
    return found


def table(rows, order, entries, run_words, below=THIN):
    stops = []
    body = [[row.name + " (stretch)" * row.stretch, row.limit, *(cell(row, entries.get((row.name, where)), stops)
                                                                   for where in order), least(row, order, entries)]
            for row in rows if any((row.name, where) in entries for where in order)]
    if not body:
        raise CrossingsError("no row has a figure in these runs")
    lines = [f".. generated by footer crossings from {run_words}; edit the tool, not this file", "",
             runs.rst_table(["row", "limit", *map(heading, order), "least margin"], body), ""]
    lines += [f"({number}) {heading(stop.where)}, {stop.bench} bench: ``{stop.message}``"
              for number, stop in enumerate(stops, 1)]
    if stops:
        lines.append("")
    found = {}
    for row, where, value, margin in thin(rows, order, entries, below):
        found.setdefault(row, []).append(f"{value:.4g} at {heading(where)} "
                                         + (f"({percent(margin)})" if margin is not None else "(missed)"))
    if found:
        lines += [f"Figures with less than {below:g}% of margin:", ""]
        lines += [f"- {row.name}, {row.limit}: {', '.join(items)}" for row, items in found.items()]
    else:
        lines.append(f"Every figure with a limit has {below:g}% of margin or more at every crossing of these runs.")
    return "\n".join(lines) + "\n"


def write(config, cell_name, folders, run_words, below=THIN, root="."):
    rows = specification(config, cell_name, root)
    order, entries = collect(folders, rows)
    return table(rows, order, entries, run_words, below)
