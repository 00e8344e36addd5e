"""The pattern bench: the checkerboard and its inverse, each written word by word, kept through 20 sleep and wake
cycles and read back, on a footed bank with a precharge pfet and a write driver on every bit line."""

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
from . import timing as timing_bench

FIGURES = ("errors",)
PATTERNS = ("checkerboard", "inverse")
CYCLES = 20
EDGE = timing_bench.LINE_EDGE
# drivers on and precharge off this long before the word line rises, and off and on again as long after it falls
WRITE_LEAD = 50e-12
WRITE_PULSE = 300e-12
READ_LEAD = 20e-12
PRECHARGE = 300e-12
# at tt 27 C the rail of the rc bank is within 1.3% of Vd 3 ms after wake falls, and 2 ms leaves it 8.6% short
SLEEP = 4e-3
SLEEP_TOLERANCE = 0.10
# the largest step serves the sleeps, and every edge of the active phases is a breakpoint of its source; at tt
# 27 C a step of 50 us took 7820 time points and 779 s, and 500 us 5100 points and 586 s, with the same sleep ends
TMAX = 500e-6
STEP = 1e-12


class PatternError(FooterError):
    pass


@dataclasses.dataclass
class Read:
    pattern: str
    row: int
    start: float
    sample: float


@dataclasses.dataclass
class Plan:
    sources: dict
    sleeps: list
    reads: list
    stop: float


@dataclasses.dataclass
class Result:
    figures: dict
    notes: list
    seconds: dict
    points: int
    details: dict
    loads: int = 1
    vd: float | None = None
    phases: list = dataclasses.field(default_factory=list)


class Wave:
    """A pwl source built up edge by edge from its level at time 0."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def step(self, at, level, edge=EDGE):
        last_time, last_level = self.points[-1]
        if at < last_time:
            raise PatternError(f"an edge at {at:g} s comes before the last at {last_time:g} s")
        if level != last_level:
            self.points += [(at, last_level), (at + edge, level)]

    def pulse(self, start, stop, level, rest=0.0):
        self.step(start, level)
        self.step(stop, rest)

    def pwl(self):
        return "pwl(" + " ".join(f"{at:.15g} {level:.6g}" for at, level in self.points) + ")"


def ones(pattern, row, columns):
    """{column: True where the bit line side holds the high node}: the checkerboard puts a one where row plus
    column is odd, as bank.checkerboard does."""
    inverse = PATTERNS.index(pattern)
    return {column: ((row + column) % 2 == 1) != bool(inverse) for column in columns}


def schedule(bench, rows, columns, vdd, cycles=CYCLES, sleep=SLEEP):
    """The sources' pwl waves and the times of every sleep's end and every read."""
    wake = Wave(vdd)
    precharge = Wave(0.0)
    lines = {row: Wave(0.0) for row in rows}
    drivers = {key: Wave(0.0) for key in bench.drivers}
    sleeps, reads = [], []
    now = banks.WAKE_START

    for pattern in PATTERNS:
        for row in rows:
            data = ones(pattern, row, columns)
            line_up = now + WRITE_LEAD
            line_down = line_up + EDGE + WRITE_PULSE
            release = line_down + EDGE + WRITE_LEAD
            precharge.pulse(now, release, vdd)
            for column, one in data.items():
                # a one on the bl side is written by pulling blb low
                drivers["blb" if one else "bl", column].pulse(now, release, vdd)
            lines[row].pulse(line_up, line_down, vdd)
            now = release + EDGE + PRECHARGE

        for _ in range(cycles):
            wake.step(now, 0.0, banks.WAKE_RISE)
            asleep = now + banks.WAKE_RISE + sleep
            wake.step(asleep, vdd, banks.WAKE_RISE)
            sleeps.append((pattern, asleep))
            now = asleep + banks.WAKE_RISE / 2 + timing_bench.READ_DELAY

        for row in rows:
            sample = now + EDGE / 2 + timing_bench.READ_WINDOW
            precharge.pulse(now - READ_LEAD, sample + EDGE, vdd)
            lines[row].pulse(now, sample, vdd)
            reads.append(Read(pattern, row, now + EDGE / 2, sample))
            now = sample + 2 * EDGE + PRECHARGE + READ_LEAD

    sources = {bench.wake: wake, bench.precharge: precharge}
    sources.update({bench.wordlines[row]: wave for row, wave in lines.items()})
    sources.update({bench.drivers[key]: wave for key, wave in drivers.items()})
    return Plan({name: wave.pwl() for name, wave in sources.items()}, sleeps, reads, now)


def inverse_of(stored):
    return [(cell, 1 - high) for cell, high in stored]


def at(times, values, moment):
    if moment < times[0] or moment > times[-1]:
        raise PatternError(f"the transient ends at {times[-1]:g} s, before {moment:g} s")
    return float(np.interp(moment, times, values))


def split_at(run, bank, times, moment):
    """{column: v(bl) - v(blb)} at moment."""
    return {column: at(times, run.voltage(bank.top[f"bl[{column}]"]), moment)
            - at(times, run.voltage(bank.top[f"blb[{column}]"]), moment) for column in bank.columns}


def wrong_bits(read, splits, columns):
    """[(column, split)] of the bits read wrong or split by less than SPLIT_VOLTS at the end of the window."""
    expected = ones(read.pattern, read.row, columns)
    wrong = []
    for column in columns:
        split = splits[column]
        signed = split if expected[column] else -split
        if signed < timing_bench.SPLIT_VOLTS:
            wrong.append((column, split))
    return wrong


def sleep_ends(run, bank, times, sleeps, vd):
    """[(pattern, cycle, piece, volts)] of the highest rail piece at the end of every sleep; a sleep that ends
    more than SLEEP_TOLERANCE from Vd fails the run."""
    ends, cycle = [], {}
    for pattern, moment in sleeps:
        cycle[pattern] = cycle.get(pattern, 0) + 1
        piece, volts = banks.highest({node: at(times, run.voltage(node), moment) for node in bank.rails})
        ends.append((pattern, cycle[pattern], piece, volts))
    far = [end for end in ends if abs(end[3] - vd) > SLEEP_TOLERANCE * abs(vd)]
    if far:
        pattern, number, piece, volts = max(far, key=lambda end: abs(end[3] - vd))
        raise PatternError(f"sleep {number} of the {pattern} ends with {piece} at {volts:.4g} V, more than "
                           f"{SLEEP_TOLERANCE:.0%} from Vd {vd:.4g} V, so the sleep did not reach its sleep point "
                           f"({len(far)} of {len(ends)} sleeps)")
    return ends


def first_split(run, bank, times, read):
    """Seconds from the first read's word-line edge to 100 mV of split on its slowest column."""
    lines = {column: (run.voltage(bank.top[f"bl[{column}]"]), run.voltage(bank.top[f"blb[{column}]"]))
             for column in bank.columns}
    found = timing_bench.split_times(times, lines, read.start, read.sample)
    return timing_bench.slowest(found)[1]


def rail_vd(bank, settings, stored):
    """Vd as the static bench finds it, on the pattern testbench with the checkerboard stored."""
    control, outputs = banks.rail_control(bank, settings.vdd, repeat=False)
    seeds = banks.nodesets(bank, stored, settings.vdd)
    runs = spice.simulate(settings.folder / "sleep", "sleep", f"footer bench pattern: sleep point of {bank.name} "
                          "(generated)", settings.header, banks.deck(bank, 0) + banks.saves(
                              dict.fromkeys(f"v({node})" for node in [*bank.rails, "wake", "vdd", *seeds])),
                          nodesets=seeds, known=bank.known,
                          control=[*control, "quit"], outputs=outputs, abstol=spice.LEAKAGE_ABSTOL)
    _, vd, _ = banks.rail_point(bank, runs["free.raw"], None, settings.vdd)
    return vd, [spice.Phase(f"sleep {phase.name}", phase.seconds, phase.iterations, phase.points)
                for phase in spice.phases(runs["free.raw"].log, f"{settings.folder / 'sleep'}")]


def pattern_run(bank, settings, stored, plan):
    """The transient of both patterns, from the inverse of the checkerboard so that every first write flips."""
    watched = [*bank.rails, "wake", "vdd", *(bank.top[f"wl[{row}]"] for row in bank.rows)]
    watched += [bank.top[f"{side}[{column}]"] for column in bank.columns for side in ("bl", "blb")]
    seeds = banks.nodesets(bank, inverse_of(stored), settings.vdd)
    watched += list(seeds)
    lines = banks.deck(bank, plan.sources[bank.bench.wake],
                       {name: value for name, value in plan.sources.items() if name != bank.bench.wake})
    lines += banks.saves(dict.fromkeys(f"v({node})" for node in watched))
    control = ["option abstol=1e-12", *spice.measured("patterns", f"tran {STEP:g} {plan.stop:.15g} 0 {TMAX:g}"),
               "write pattern.raw", "quit"]
    runs = spice.simulate(settings.folder / "pattern", "pattern", f"footer bench pattern: {bank.name} (generated)",
                          settings.header, lines, nodesets=seeds, known=bank.known, control=control,
                          outputs=["pattern.raw"], seed=settings.seed)
    run = runs["pattern.raw"]
    return run, [spice.Phase(f"transient {phase.name}", phase.seconds, phase.iterations, phase.points)
                 for phase in spice.phases(run.log, f"{settings.folder / 'pattern'}")]


def measure(settings, bench_path):
    started = time.monotonic()
    bank = banks.load([settings.netlist], bench_path, periphery=True)
    stored = banks.checkerboard(bank)
    seconds = {"load": time.monotonic() - started}

    begun = time.monotonic()
    vd, phases = rail_vd(bank, settings, stored)
    seconds["sleep"] = time.monotonic() - begun
    phases = [spice.Phase("netlist read", seconds["load"]), *phases]

    plan = schedule(bank.bench, bank.rows, bank.columns, settings.vdd)
    begun = time.monotonic()
    run, transient_phases = pattern_run(bank, settings, stored, plan)
    phases += transient_phases
    seconds["pattern"] = time.monotonic() - begun
    times = timing_bench.transient(run)

    ends = sleep_ends(run, bank, times, plan.sleeps, vd)
    wrong = {}
    for read in plan.reads:
        missed = wrong_bits(read, split_at(run, bank, times, read.sample), bank.columns)
        if missed:
            wrong[read.pattern, read.row] = missed
    errors = {pattern: sum(len(missed) for (name, _), missed in wrong.items() if name == pattern)
              for pattern in PATTERNS}
    worst = max(ends, key=lambda end: abs(end[3] - vd))
    split = first_split(run, bank, times, plan.reads[0])

    notes = []
    for pattern in PATTERNS:
        levels = ", ".join(f"{end[3]:.4g}" for end in ends if end[0] == pattern)
        notes.append(f"the {pattern}'s sleeps end with the rail at {levels} V against Vd {vd:.4g} V")
    for (pattern, row), missed in sorted(wrong.items()):
        bits = ", ".join(f"column {column} split {split_volts * 1e3:.1f} mV" for column, split_volts in missed)
        notes.append(f"{pattern} row {row} read wrong: {bits}")
    notes.append(f"{errors['checkerboard']} errors in the checkerboard and {errors['inverse']} in its inverse; "
                 f"first read splits by 100 mV in {split * 1e12:.1f} ps; the worst sleep ends "
                 f"{100 * (worst[3] - vd) / vd:+.2f}% from Vd {vd:.4g} V ({worst[0]} sleep {worst[1]})")
    details = {"errors": errors, "wrong": [[pattern, row, column, value] for (pattern, row), missed in
                                           sorted(wrong.items()) for column, value in missed],
               "sleep_ends": [[pattern, number, volts] for pattern, number, _, volts in ends],
               "worst_sleep": [worst[0], worst[1], worst[3]], "first_split_s": split, "stop_s": plan.stop}
    figures = {"errors": sum(errors.values())}
    return Result(figures, notes, seconds, len(times), details, vd=vd, phases=phases)


def main(options):
    started = time.monotonic()
    settings = cell_bench.setup(options, default_folder="build/runs/pattern")
    reduced = getattr(options, "reduced", None)
    if reduced:
        reduce.check(settings.netlist, reduced)
    result = measure(settings, options.testbench)
    sys.stdout.write("".join(f"{name} = {result.figures[name]:.4g}\n" for name in FIGURES))
    for note in result.notes:
        print(f"footer: note: {note}", file=sys.stderr)
    result.seconds["total"] = time.monotonic() - started
    settings.folder.mkdir(parents=True, exist_ok=True)
    (settings.folder / "pattern.json").write_text(json.dumps(dataclasses.asdict(result), indent=1) + "\n")
    timing = ", ".join(f"{key} {value:.1f} s" for key, value in result.seconds.items())
    print(f"footer: pattern bench: {result.loads} bank load, {timing}; {result.points} time points", file=sys.stderr)
    spice.report_phases(result.phases)
    return 0
