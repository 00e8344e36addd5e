"""The datasheet's plots from one sign-off run: the hold and read butterflies at their rows' worst corners, the rail
during the wake and the histogram of the mismatch samples' hold SNM."""

import argparse
import json
import math
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.patches import Rectangle
from matplotlib.ticker import MaxNLocator

from ..benches import bank as banks
from ..benches import montecarlo, runs, snm
from ..benches import static as static_bench
from ..benches import timing as timing_bench
from ..errors import FooterError
from ..spice import corners

CASES = {"hold": ("static.hold_snm_mv", "sleep hold"), "read": ("static.read_snm_mv", "read")}
# the corner that the wake_time row names
WAKE_CORNER = "ss_m40"
SAMPLE_FIGURE = "static.hold_snm_mv"
INCHES = (6.0, 4.0)
DPI = 100
CAPTION_CHARACTERS = 110
# a values file holds its record's figure exactly, so any larger difference means a file from another run
AGREEMENT = 1e-9


class PlotError(FooterError):
    pass


class Values:
    """A bench's values file, read with a check on every key and number taken from it."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            self.data = json.loads(self.path.read_text())
        except FileNotFoundError:
            raise PlotError(f"{self.path}: no such values file") from None
        except (UnicodeDecodeError, json.JSONDecodeError) as error:
            raise PlotError(f"{self.path}: not JSON ({error})") from None
        if not isinstance(self.data, dict):
            raise PlotError(f"{self.path}: not a values file")

    def get(self, *keys):
        value = self.data
        for key in keys:
            if not isinstance(value, dict) or key not in value:
                raise PlotError(f"{self.path}: no {'.'.join(keys)}")
            value = value[key]
        return value

    def number(self, *keys):
        value = self.get(*keys)
        if not finite(value):
            raise PlotError(f"{self.path}: {'.'.join(keys)} = {value!r} is not a number")
        return float(value)

    def text(self, *keys):
        value = self.get(*keys)
        if not isinstance(value, str):
            raise PlotError(f"{self.path}: {'.'.join(keys)} = {value!r} is not a name")
        return value

    def curves(self, *paths):
        arrays = []
        for keys in paths:
            value = self.get(*keys)
            if not isinstance(value, list) or not all(finite(one) for one in value):
                raise PlotError(f"{self.path}: {'.'.join(keys)} is not a list of numbers")
            arrays.append(np.array(value, dtype=float))
        lengths = [len(one) for one in arrays]
        if len(set(lengths)) != 1:
            names = ", ".join(".".join(keys) for keys in paths)
            raise PlotError(f"{self.path}: {names} have {', '.join(map(str, lengths))} points, where they must agree")
        if lengths[0] < 3:
            raise PlotError(f"{self.path}: {lengths[0]} points draw no curve")
        return arrays


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_limits(path):
    """({corner name: Corner}, spec rows) of a limits file."""
    path = Path(path)
    _, known = corners.load(path)
    specs = tomllib.loads(path.read_text()).get("spec", [])
    return {corner.name: corner for corner in known}, specs


def corner_rule(path, specs, known, figure):
    """(sense, corner names) of the one row over the corners that holds figure."""
    found = [row for row in specs if row.get("figure") == figure and "samples" not in row]
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} rows of {figure} over the corners, where the plots take one")
    row = found[0]
    senses = [sense for sense in ("min", "max") if sense in row]
    if len(senses) != 1:
        raise PlotError(f"{path}: row {row.get('name')} has no single min or max, so no corner is the worst")
    names = row.get("corners") or list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise PlotError(f"{path}: row {row.get('name')} names corner {unknown[0]}, which the file does not define")
    return senses[0], names


def sample_rule(path, specs):
    """(corner, count) of the sample rows of SAMPLE_FIGURE, which must agree."""
    found = {(tuple(row.get("corners") or ()), row["samples"]) for row in specs
             if row.get("figure") == SAMPLE_FIGURE and "samples" in row}
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} different sample plans for {SAMPLE_FIGURE}, where the plots take one")
    (names, count), = found
    if len(names) != 1 or not isinstance(count, int) or isinstance(count, bool):
        raise PlotError(f"{path}: the sample rows must name one corner and a whole count of samples")
    return names[0], count


def worst(records, figure, sense, names):
    """The corner of names whose record gives the worst figure, the first of them on a tie."""
    key = figure.split(".", 1)[1]
    values = {}
    for name in names:
        if name not in records:
            raise PlotError(f"no {figure.split('.')[0]} record at {name}")
        value = records[name]["figures"].get(key)
        if not finite(value):
            raise PlotError(f"the record at {name} gives {key} = {value!r}")
        values[name] = float(value)
    pick = min if sense == "min" else max
    return pick(values, key=values.get)


def records_of(folder, bench):
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return runs.collect(folder, bench)


def corner_words(corner):
    return f"{corner.process} {corner.temp:g} C, {corner.vdd:g} V"


def canvas(run_words, rows=1, ratios=None):
    figure = Figure(figsize=INCHES, dpi=DPI)
    FigureCanvasAgg(figure)
    grid = {"height_ratios": ratios} if ratios else None
    axes = figure.subplots(rows, 1, sharex=True, gridspec_kw=grid)
    caption = "\n".join(textwrap.wrap(f"from {run_words}", CAPTION_CHARACTERS))
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.35", va="bottom")
    return figure, axes


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    return path


def squares(gate, first, second):
    """[(q, qb, side)] of the largest square in each lobe, by its lower-left corner.

    The curves are turned by 45 degrees as snm.butterfly turns them, and each lobe's square spans the curves
    where their difference along v is the lobe's margin."""
    margins = snm.butterfly(gate, first, second)
    root2 = math.sqrt(2.0)
    order = np.argsort(gate)
    gate, first, second = gate[order], first[order], second[order]
    u_first, v_first = ((first - gate) / root2)[::-1], ((first + gate) / root2)[::-1]
    u_second, v_second = (gate - second) / root2, (gate + second) / root2
    low, high = max(u_first[0], u_second[0]), min(u_first[-1], u_second[-1])
    if low >= high:
        return margins, []
    u = np.union1d(u_first, u_second)
    u = u[(u >= low) & (u <= high)]
    along_first, along_second = np.interp(u, u_first, v_first), np.interp(u, u_second, v_second)
    difference = (along_first - along_second) / root2

    found = []
    for sign, side in ((-1, margins.upper_left), (1, margins.lower_right)):
        inside = np.flatnonzero(sign * difference > 0)
        if side <= 0 or not len(inside):
            continue
        index = inside[np.argmin(np.abs(sign * difference[inside] - side))]
        ends = [((u[index] + v) / root2, (v - u[index]) / root2) for v in (along_first[index], along_second[index])]
        found.append((min(q for q, _ in ends), min(qb for _, qb in ends), abs(difference[index])))
    return margins, found


def butterfly_plot(path, name, case, values, corner, run_words):
    gate, first, second = values.curves((case, "gate_v"), (case, "first_v"), (case, "second_v"))
    margin = values.number(case, "margin_mv")
    rail = values.number(case, "rail_v")
    cell = values.text(case, "cell")
    try:
        own, found = squares(gate, first, second)
    except snm.MarginError as error:
        raise PlotError(f"{values.path}: the {case} curves draw no butterfly ({error})") from None

    figure, axes = canvas(run_words)
    axes.plot(first, gate, color="tab:blue", label="inverter driving q")
    axes.plot(gate, second, color="tab:orange", label="inverter driving qb")
    for q, qb, side in found:
        least = math.isclose(side, own.margin)
        axes.add_patch(Rectangle((q, qb), side, side, fill=False, color="tab:red", linewidth=1.2 if least else 0.8,
                                 linestyle="-" if least else "--"))
    axes.set_aspect("equal")
    axes.set_xlim(0, values.number("vdd_v"))
    axes.set_ylim(0, values.number("vdd_v"))
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.grid(color="0.9")
    axes.set_title(f"{name}: {CASES[case][1]} butterfly at {corner_words(corner)}", fontsize=10)
    axes.plot([], [], color="tab:red", label="largest squares")
    axes.legend(loc="upper left", bbox_to_anchor=(1.05, 1.0), fontsize=8, frameon=False)
    words = f"SNM {margin:.1f} mV\n\ncell {cell}\nrail {rail * 1e3:.1f} mV\nvdd {values.number('vdd_v'):g} V"
    axes.text(1.07, 0.0, words, transform=axes.transAxes, fontsize=9, va="bottom")
    figure.subplots_adjust(left=0.1, right=0.6, top=0.9, bottom=0.16)
    return save(figure, path)


def wake_plot(path, name, values, corner, run_words):
    times, gate, last, first = values.curves(("time_ps",), ("wake_v",), ("last", "volts"), ("first", "volts"))
    wake = values.number("wake_ns") * 1e3
    vd = values.number("vd_v")
    pieces = values.text("last", "piece"), values.text("first", "piece")
    level = banks.AWAKE_VOLTS

    figure, (top, bottom) = canvas(run_words, rows=2, ratios=[1, 2])
    top.plot(times, gate, color="tab:green")
    top.set_ylabel("wake (V)")
    top.set_yticks([0, values.number("vdd_v")])
    top.set_ylim(-0.1 * values.number("vdd_v"), 1.15 * values.number("vdd_v"))
    top.annotate(f"wake {wake:.1f} ps", (wake, 0.4 * values.number("vdd_v")), xytext=(5, 0),
                 textcoords="offset points", fontsize=8, color="tab:red")
    top.set_title(f"{name}: vgnd during the wake at {corner_words(corner)}", fontsize=10)
    bottom.plot(times, last, color="tab:blue", label=f"last to fall ({short(pieces[0])})")
    if pieces[1] != pieces[0]:
        bottom.plot(times, first, color="tab:orange", label=f"first to fall ({short(pieces[1])})")
    bottom.axhline(level, color="0.4", linestyle=":", linewidth=1, label=f"{level * 1e3:g} mV")
    for axes in (top, bottom):
        axes.axvline(wake, color="tab:red", linestyle="--", linewidth=1)
        axes.grid(color="0.9")
    bottom.set_ylim(0, vd * 1.08)
    bottom.set_xlim(times[0], times[-1])
    bottom.set_xlabel("time from wake's 50% point (ps)")
    bottom.set_ylabel("rail (V)")
    bottom.legend(loc="upper right", fontsize=8, frameon=False, title=f"Vd {vd * 1e3:.1f} mV", title_fontsize=8,
                  alignment="right")
    figure.subplots_adjust(left=0.1, right=0.95, top=0.92, bottom=0.2, hspace=0.12)
    return save(figure, path)


def short(piece):
    return piece.rsplit(".", 1)[-1]


def samples_plot(path, name, found, corner, run_words):
    least_sample, least, mean, sigma, _ = montecarlo.statistics(found)
    bins = montecarlo.histogram(found)
    edges = [bins[0][0], *(high for _, high, _ in bins)]

    figure, axes = canvas(run_words)
    axes.hist(list(found.values()), bins=edges, color="tab:blue", edgecolor="white")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_ylim(0, 1.4 * max(count for _, _, count in bins))
    axes.set_xlabel("hold SNM in sleep (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{name}: hold SNM of {len(found)} mismatch samples at {corner_words(corner)}", fontsize=10)
    words = (f"{len(found)} samples\nleast {least:.1f} mV (sample {least_sample})\nmean {mean:.1f} mV\n"
             f"sigma {sigma:.2f} mV")
    axes.text(0.98, 0.95, words, transform=axes.transAxes, ha="right", va="top", fontsize=8)
    axes.grid(axis="y", color="0.9")
    figure.subplots_adjust(left=0.1, right=0.95, top=0.9, bottom=0.2)
    return save(figure, path)


def write(run, name, limits, output, run_words):
    """Draw the four plots of a sign-off run into output and return their paths. Every input is read and checked
    before the first file is written."""
    run, output = Path(run), Path(output)
    if not run.is_dir():
        raise PlotError(f"{run}: no such sign-off folder")
    known, specs = load_limits(limits)
    static = records_of(run / "spec" / "static", "static")
    timing = records_of(run / "spec" / "timing", "timing")
    corner_records = {key: record for key, record in static.items() if not runs.SAMPLE.fullmatch(key)}

    butterflies = {}
    for case, (figure, _) in CASES.items():
        sense, names = corner_rule(limits, specs, known, figure)
        corner = worst(corner_records, figure, sense, names)
        values = Values(run / "spec" / "static" / corner / static_bench.BUTTERFLIES)
        margin = values.number(case, "margin_mv")
        recorded = corner_records[corner]["figures"][figure.split(".")[1]]
        if abs(margin - recorded) > AGREEMENT:
            raise PlotError(f"{values.path}: the {case} margin {margin:.4g} mV is not the record's {recorded:.4g} mV, "
                            "so the file is from another run")
        values.curves((case, "gate_v"), (case, "first_v"), (case, "second_v"))
        butterflies[case] = (values, known[corner])

    if WAKE_CORNER not in timing:
        raise PlotError(f"no timing record at {WAKE_CORNER}")
    if WAKE_CORNER not in known:
        raise PlotError(f"{limits}: no corner {WAKE_CORNER}")
    wake = Values(run / "spec" / "timing" / WAKE_CORNER / timing_bench.WAKE_VALUES)
    wake_ns, recorded = wake.number("wake_ns"), timing[WAKE_CORNER]["figures"].get("wake_ns")
    if not finite(recorded) or abs(wake_ns - recorded) > AGREEMENT:
        raise PlotError(f"{wake.path}: wake {wake_ns:.4g} ns is not the record's {recorded!r}, so the file is from "
                        "another run")
    wake.curves(("time_ps",), ("wake_v",), ("last", "volts"), ("first", "volts"))

    sample_corner, count = sample_rule(limits, specs)
    if sample_corner not in known:
        raise PlotError(f"{limits}: no corner {sample_corner}")
    for key, record in static.items():
        match = runs.SAMPLE.fullmatch(key)
        value = record["figures"].get(montecarlo.FIGURE)
        if match and match[1] == sample_corner and not finite(value):
            raise PlotError(f"sample {match[2]} at {sample_corner} gives {montecarlo.FIGURE} = {value!r}")
    found = montecarlo.samples(static, sample_corner, count)

    output.mkdir(parents=True, exist_ok=True)
    written = [butterfly_plot(output / f"{name}_{case}_butterfly.png", name, case, values, corner, run_words)
               for case, (values, corner) in butterflies.items()]
    written.append(wake_plot(output / f"{name}_wake_rail.png", name, wake, known[WAKE_CORNER], run_words))
    written.append(samples_plot(output / f"{name}_samples.png", name, found, known[sample_corner], run_words))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="footer plots", description="the datasheet's plots of a sign-off run")
    parser.add_argument("folder", help="the run's sign-off folder, e.g. build/signoff/wake_buffer")
    parser.add_argument("--name", required=True, help="the bank, which names the files")
    parser.add_argument("--limits", help="limits file with the rows and corners (default signoff/NAME.limits.toml)")
    parser.add_argument("--output", required=True, help="folder for NAME_*.png")
    parser.add_argument("--run", required=True, help="the command and commit that made the run, for the captions")
    args = parser.parse_args(argv)
    try:
        written = write(args.folder, args.name, args.limits or f"signoff/{args.name}.limits.toml", args.output,
                        args.run)
    except FooterError as error:
        print(f"footer: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
