"""The timing bench: wake time, the first read after wake and the bit-line split of a footed bank, from one load of
the bank in its testbench at one corner."""

import dataclasses
import json
import sys
import time

import numpy as np

from ..errors import FooterError
from ..spice import reduce
from ..spice import run as spice
from . import bank as banks
from . import cell as cell_bench
from . import static as static_bench

FIGURES = ("wake_ns", "wake_read_errors", "split_ratio")
# the decoder's word-line edge, short against the split so that the split time is the bit lines' own
LINE_EDGE = 10e-12
# the word line of the read starts to rise this long after wake's 50% point
READ_DELAY = 1e-9
READ_WINDOW = 0.5e-9
# the split runs start from the active bank's own operating point, so their word line needs no wake before it,
# and their window is four times the slowest split seen, 50 ps for the quarter-width footer
SPLIT_START = 0.1e-9
SPLIT_WINDOW = 0.2e-9
SPLIT_VOLTS = 0.1
STEP = 1e-12
# the rail's fall and the split set the steps near their edges, and the largest step only the quiet stretch before the
# read; against 10 ps it moved the wake by at most 0.7% and the split ratio by 0.1% at tt_27, ss_m40 and fs_125, in
# 161 time points a corner rather than 282
TMAX = 25e-12
# the precharge holds a bit line through 1 kOhm: a sleeping bit line's femtoamperes through 1 mOhm would drop less
# than the solver resolves, and the sleep point's currents would be noise
SHUT_OHMS, OPEN_OHMS = 1e3, 1e12
RUNS = ("wake_read.raw", "split_free.raw", "split_tied.raw")
# values of the wake for the datasheet's plot
WAKE_VALUES = "wake.json"
BEFORE_WAKE, AFTER_FALL = 50e-12, 100e-12
MOST_POINTS = 400


class TimingError(FooterError):
    pass


@dataclasses.dataclass
class Result:
    figures: dict
    notes: list
    seconds: dict
    points: dict
    details: dict
    loads: int = 1
    vd: float | None = None
    phases: list = dataclasses.field(default_factory=list)


def far_row(bank, layout=None):
    """The row whose word-line pin lies farthest from the wake pin, on the footer, in the layout; without a layout
    the last row, which layout/bank.py stacks farthest from the footer."""
    if layout is None:
        return bank.rows[-1]
    from . import area as area_bench

    places = area_bench.label_places(layout, bank.name)
    if "wake" not in places:
        raise TimingError(f"{layout} labels no wake pin in {bank.name}, so the footer cannot be found")
    missing = [row for row in bank.rows if f"wl[{row}]" not in places]
    if missing:
        raise TimingError(f"{layout} labels no word line {missing[0]} in {bank.name}")
    footer = places["wake"]
    return max(bank.rows, key=lambda row: abs(places[f"wl[{row}]"][1] - footer[1]))


def schedule(vdd):
    """{name: seconds} of the edges, with the pwl sources of wake and the read's word line."""
    wake_half = banks.WAKE_START + banks.WAKE_RISE / 2
    line_start = wake_half + READ_DELAY
    times = {"wake_half": wake_half, "line_start": line_start, "line_half": line_start + LINE_EDGE / 2,
             "stop": line_start + LINE_EDGE / 2 + READ_WINDOW}
    times["split_stop"] = SPLIT_START + LINE_EDGE / 2 + SPLIT_WINDOW
    times["wake"] = f"pwl(0 0 {banks.WAKE_START:g} 0 {banks.WAKE_START + banks.WAKE_RISE:g} {vdd:.6g})"
    times["line"] = f"pwl(0 0 {line_start:g} 0 {line_start + LINE_EDGE:g} {vdd:.6g})"
    times["split_line"] = f"[ 0 0 {SPLIT_START:g} 0 {SPLIT_START + LINE_EDGE:g} {vdd:.6g} ]"
    return times


def session(bank, stored, settings, row):
    """One ngspice run: the sleep point as the static bench finds it, less its tied bank, the wake and the first
    read, then the active bank's read with the rail free and with it tied."""
    vdd = settings.vdd
    plan = schedule(vdd)
    bench = bank.bench
    line = bench.wordlines[row]
    # the sleep point anchors the transients' start, and the static bench holds it to its gmin repeat
    control, outputs = banks.rail_control(bank, vdd, repeat=False)
    if set(outputs) & set(RUNS):
        raise TimingError(f"the sleep point and the transients would both write {', '.join(set(outputs) & set(RUNS))}")
    tran = f"tran {STEP:g} {plan['stop']:g} 0 {TMAX:g}"
    split = f"tran {STEP:g} {plan['split_stop']:g} 0 {TMAX:g}"
    # the precharge lets go of the bit lines when the transients start, and .ic holds them at vdd in the
    # transients' own operating points
    release = [f"alter rpre_{source} {OPEN_OHMS:g}" for source in sorted(bench.bitlines.values())]
    control += [
        # the leakage abstol stalls a transient's steps; the transient's own operating point starts from the sleep
        # point just solved, which the bench checks on the rail
        "option abstol=1e-12", *release, *spice.measured("wake and read", tran), "write wake_read.raw",
        f"alter @{bench.wake}[pwl] = [ 0 {vdd:.6g} {plan['stop']:g} {vdd:.6g} ]",
        f"alter @{line}[pwl] = {plan['split_line']}", *spice.measured("split free", split), "write split_free.raw",
        f"alter {bench.tie} {banks.TIED_OHMS}", *spice.measured("split tied", split), "write split_tied.raw",
        f"alter {bench.tie} {bench.tie_ohms:g}", "quit"]
    outputs += list(RUNS)

    watched = [*bank.rails, "wake", "vdd", bank.top[f"wl[{row}]"]]
    watched += [bank.top[f"{side}[{column}]"] for column in bank.columns for side in ("bl", "blb")]
    watched += [bank.node(cell.output(half)) for cell, _ in stored for half in cell.halves]
    lines = banks.deck(bank, plan["wake"], {line: plan["line"]}, precharge=f"{SHUT_OHMS:g}")
    lines += [f".ic v({bank.top[f'{side}[{column}]']})={vdd:.6g}" for column in bank.columns for side in ("bl", "blb")]
    kept = dict.fromkeys([*(f"v({node})" for node in watched), *(f"i({source})" for source in bench.sources())])
    started = time.monotonic()
    runs = spice.simulate(settings.folder / "bank", "bank", f"footer bench timing: {bank.name} (generated)",
                          settings.header, lines + banks.saves(kept), nodesets=banks.nodesets(bank, stored, vdd),
                          known=bank.known, control=control, outputs=outputs, seed=settings.seed,
                          abstol=spice.LEAKAGE_ABSTOL)
    sleep = banks.sleep_result(bank, stored, runs, vdd, time.monotonic() - started)
    return sleep, runs, time.monotonic() - started, spice.phases(runs["free.raw"].log, f"{settings.folder / 'bank'}")


def transient(run):
    times = run.vectors.get("time")
    if times is None or len(times) < 2:
        raise TimingError(f"{run.folder / run.name}.raw holds no transient")
    return np.asarray(times, dtype=float)


def edge(times, values, level, what, run):
    found = banks.rise(times, values, level)
    if found is None:
        raise TimingError(f"{run.folder / run.name}.raw: {what} never reaches {level:g} V")
    return found


def wake_time(times, rails, start, stop):
    """(seconds, piece, fell): the latest first fall of a rail piece below 50 mV in [start, stop], or the whole
    window for a piece that does not fall in it."""
    window = stop - start
    falls = {}
    for piece, values in rails.items():
        seconds = banks.fall(times, values, start, banks.AWAKE_VOLTS)
        falls[piece] = seconds if seconds is not None and seconds <= window else None
    return banks.latest(falls, window)


def keep_wake(settings, times, gate, rails, woken, wake, piece, fell, vd):
    """Write wake.json into the run folder: the wake gate, the piece that fell last (the bench's wake piece) and
    the piece that fell first, against ps from wake's 50% point. The transient's own points are kept where they
    number MOST_POINTS or fewer, so the last piece crosses 50 mV where the bench found it."""
    falls = {name: banks.fall(times, values, woken, banks.AWAKE_VOLTS) for name, values in rails.items()}
    first = min(rails, key=lambda name: np.inf if falls[name] is None else falls[name])
    start = max(woken - BEFORE_WAKE, times[0])
    stop = min(woken + wake + AFTER_FALL, times[-1])
    inside = times[(times > start) & (times < stop)]
    if len(inside) + 2 > MOST_POINTS:
        kept = np.linspace(start, stop, MOST_POINTS)
    else:
        kept = np.concatenate([[start], inside, [stop]])

    def volts(values):
        return [round(float(value), 4) for value in np.interp(kept, times, np.asarray(values, dtype=float))]

    values = {"wake_ns": wake * 1e9, "vd_v": vd, "vdd_v": settings.vdd, "fell": fell,
              "time_ps": [round(float(value), 2) for value in (kept - woken) * 1e12], "wake_v": volts(gate),
              "last": {"piece": piece, "volts": volts(rails[piece])},
              "first": {"piece": first, "volts": volts(rails[first])}}
    settings.folder.mkdir(parents=True, exist_ok=True)
    (settings.folder / WAKE_VALUES).write_text(json.dumps(values) + "\n")


def split_times(times, pairs, start, stop):
    """{column: (seconds from start to 100 mV of split, sign of the split)}; a column that never splits by
    100 mV before stop takes the whole window and the sign at stop."""
    found = {}
    inside = (times >= start) & (times <= stop)
    if not np.any(inside):
        raise TimingError("the transient holds no point between the word line's edge and the end of its window")
    for column, (bitline, complement) in pairs.items():
        split = np.asarray(bitline, dtype=float) - np.asarray(complement, dtype=float)
        over = np.flatnonzero(inside & (np.abs(split) >= SPLIT_VOLTS))
        if not len(over):
            last = np.flatnonzero(inside)[-1]
            found[column] = (stop - start, int(np.sign(split[last])), False)
            continue
        index = over[0]
        sign = int(np.sign(split[index]))
        if index == 0 or times[index - 1] < start:
            seconds = times[index] - start
        else:
            seconds = banks.crossing(times, sign * split, index, SPLIT_VOLTS) - start
        found[column] = (max(float(seconds), 0.0), sign, True)
    return found


def slowest(found):
    """(column, seconds) of the column slowest to split."""
    if not found:
        raise TimingError("no column to time")
    column = max(found, key=lambda key: found[key][0])
    return column, found[column][0]


def expected_signs(bank, stored, row):
    """{column: +1 where the cell on the row holds its high node on the bl side, -1 where on blb}."""
    signs = {}
    for cell, high in stored:
        cell_row, column = static_bench.place(cell)
        if cell_row == row:
            side = banks.LINE_PORT.fullmatch(cell.ports[cell.halves[high].bitline])[1]
            signs[column] = 1 if side == "bl" else -1
    return signs


def pairs(bank, run):
    return {column: (run.voltage(bank.top[f"bl[{column}]"]), run.voltage(bank.top[f"blb[{column}]"]))
            for column in bank.columns}


def measure(settings, bench_path, layout=None):
    started = time.monotonic()
    bank = banks.load([settings.netlist], bench_path)
    stored = banks.checkerboard(bank)
    static_bench.footer_elements(bank)
    row = far_row(bank, layout)
    notes, seconds = [], {"load": time.monotonic() - started}
    sleep, runs, elapsed, phases = session(bank, stored, settings, row)
    phases = [spice.Phase("netlist read", seconds["load"]), *phases]
    seconds["bank"] = elapsed
    if sleep.lost:
        notes.append(f"{sleep.lost} of {len(stored)} cells lost their bit in sleep (Vd {sleep.vd:.4g} V)")
    line = bank.top[f"wl[{row}]"]
    half = settings.vdd / 2

    run = runs["wake_read.raw"]
    times = transient(run)
    for piece in bank.rails:
        start = run.voltage(piece)[0]
        if abs(start - sleep.solution[piece]) > banks.START_VOLTS:
            raise TimingError(f"{run.folder / run.name}.raw: {piece} starts at {start:.4g} V, not at the sleep "
                              f"point's {sleep.solution[piece]:.4g} V")
    woken = edge(times, run.voltage("wake"), half, "wake", run)
    selected = edge(times, run.voltage(line), half, f"word line {row}", run)
    rails = {piece: run.voltage(piece) for piece in bank.rails}
    wake, piece, fell = wake_time(times, rails, woken, selected)
    if not fell:
        notes.append(f"{piece} never fell below {banks.AWAKE_VOLTS * 1e3:g} mV before the word line rose")
    stop = times[-1]
    read = split_times(times, pairs(bank, run), selected, stop)
    wanted = expected_signs(bank, stored, row)
    wrong = sorted(column for column, (_, sign, _) in read.items() if sign != wanted[column])
    disturbed = banks.lost_bits(bank, stored, run, settings.vdd)
    if wrong:
        notes.append(f"columns {', '.join(map(str, wrong))} read the wrong bit of row {row}")
    if disturbed:
        notes.append(f"{disturbed} cells no longer hold their bit at the end of the read")

    ratio = {}
    for name in ("split_free.raw", "split_tied.raw"):
        one = runs[name]
        one_times = transient(one)
        at = edge(one_times, one.voltage(line), half, f"word line {row}", one)
        column, split = slowest(split_times(one_times, pairs(bank, one), at, one_times[-1]))
        ratio[name] = (column, split)
    if ratio["split_tied.raw"][1] <= 0:
        raise TimingError("the tied bank splits at once, so no ratio can be formed")

    figures = {"wake_ns": wake * 1e9, "wake_read_errors": len(wrong) + disturbed,
               "split_ratio": ratio["split_free.raw"][1] / ratio["split_tied.raw"][1]}
    keep_wake(settings, times, run.voltage("wake"), rails, woken, wake, piece, fell, sleep.vd)
    points = {name: len(transient(runs[name])) for name in RUNS}
    notes.append(f"wake {wake * 1e12:.1f} ps on {piece}; row {row} read; split "
                 f"{ratio['split_free.raw'][1] * 1e12:.1f} ps (column {ratio['split_free.raw'][0]}) against "
                 f"{ratio['split_tied.raw'][1] * 1e12:.1f} ps tied (column {ratio['split_tied.raw'][0]}); Vd {sleep.vd:.4g} V")
    details = {"row": row, "wake_piece": piece, "split_free_s": ratio["split_free.raw"][1],
               "split_tied_s": ratio["split_tied.raw"][1], "wrong_columns": wrong, "disturbed": disturbed}
    return Result(figures, notes, seconds, points, details, vd=sleep.vd, phases=phases)


def main(options):
    started = time.monotonic()
    settings = cell_bench.setup(options, default_folder="build/runs/timing")
    reduced = getattr(options, "reduced", None)
    layout = reduce.check(settings.netlist, reduced) if reduced else None
    result = measure(settings, options.testbench, layout)
    sys.stdout.write("".join(f"{name} = {result.figures[name]:.4g}\n" for name in FIGURES))
    for note in result.notes:
        print(f"footer: note: {note}", file=sys.stderr)
    result.seconds["total"] = time.monotonic() - started
    settings.folder.mkdir(parents=True, exist_ok=True)
    (settings.folder / "timing.json").write_text(json.dumps(dataclasses.asdict(result), indent=1) + "\n")
    timing = ", ".join(f"{key} {value:.1f} s" for key, value in result.seconds.items())
    points = ", ".join(f"{name} {count}" for name, count in result.points.items())
    print(f"footer: timing bench: {result.loads} bank load, {timing}; time points {points}", file=sys.stderr)
    spice.report_phases(result.phases)
    return 0
