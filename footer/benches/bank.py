import dataclasses
import time
from pathlib import Path

import numpy as np

from ..errors import FooterError
from ..spice import netlist
from ..spice import run as spice
from . import cells, testbench

LINE_PORT = testbench.LINE_PORT
RAIL = "vgnd"

TIED_OHMS = "1m"
SETTLE_FRACTION = 0.01
# ngspice's default vntol: a rail that moves by less is settled whatever its fraction, as near 0 V
SETTLE_VOLTS = 1e-6

GMIN = spice.GMIN
# ngspice's optran: Newton's iteration on, gmin stepping and source stepping off, and no transient op
NEWTON_ONLY = "optran 1 0 0 0 10u 0"

WAKE_START = 100e-12
WAKE_RISE = 50e-12
WAKE_WINDOW = 1.2e-9
WAKE_STEP = 1e-12
WAKE_TMAX = 2e-12
AWAKE_VOLTS = 0.05
START_VOLTS = 0.005
SAVES_PER_LINE = 20


class BankError(FooterError):
    pass


class GminError(BankError):
    pass


@dataclasses.dataclass
class Bank:
    name: str
    paths: list
    ports: list
    top: dict
    rows: list
    columns: list
    cells: list
    shared: set
    bench: testbench.Testbench
    flat: netlist.Subcircuit
    known: set = dataclasses.field(default_factory=set)
    rails: list = dataclasses.field(default_factory=list)

    def node(self, inner):
        """The deck's name for a node of the flattened bank."""
        if inner in self.top:
            return self.top[inner]
        return inner if inner in self.shared else f"{self.bench.instance}.{inner}"


@dataclasses.dataclass
class Sleep:
    vd: float
    rail: str
    supply: float
    tied: float | None
    lost: int
    solution: dict
    lower_vd: float | None
    lower_supply: float | None
    elapsed: float
    # why the supply current is not settled, or None: the leakage ratio is then not given, while Vd and the
    # stored states, which the other figures use, are held to their own check
    unsettled: str | None = None

    @property
    def ratio(self):
        return 100 * self.supply / self.tied


@dataclasses.dataclass
class Wake:
    time: float
    piece: str
    fell: bool
    falls: dict
    elapsed: float


def load(paths, bench, periphery=False):
    """The bank that the testbench netlist instantiates, from one or more netlists, flattened, with its cells and the
    nodes of its deck. periphery reads a testbench with precharge and write devices on its bit lines."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise BankError("no netlist given")
    subcircuits, cards = {}, []
    for path in paths:
        source = netlist.read(path)
        if source.elements:
            stray = source.elements[0]
            raise BankError(f"{stray.where}: {stray.name} stands outside any .subckt and would join the bench")
        for key, part in source.subcircuits.items():
            if key in subcircuits:
                raise BankError(f"{part.where}: .subckt {part.name} is defined again (first at {subcircuits[key].where})")
            subcircuits[key] = part
        cards += source.cards
    merged = netlist.Netlist(", ".join(str(path) for path in paths), subcircuits, [], cards)
    netlist._check_instances(merged)
    bench = testbench.read(bench, lambda model: merged.subcircuit(model).ports, periphery)
    top = merged.subcircuit(bench.model)

    rows, columns = set(), set()
    for port in top.ports:
        line = LINE_PORT.fullmatch(port)
        if line:
            (rows if line[1] == "wl" else columns).add(int(line[2]))
        elif port not in testbench.SINGLE_PORTS:
            raise BankError(f"{top.where}: port {port} of {top.name} is none of wl[r], bl[c], blb[c], "
                            f"{', '.join(testbench.SINGLE_PORTS)}")
    if not rows:
        raise BankError(f"{top.where}: {top.name} has no word line port")
    if not columns:
        raise BankError(f"{top.where}: {top.name} has no bit line port")
    for column in columns:
        for side in ("bl", "blb"):
            if f"{side}[{column}]" not in top.ports:
                raise BankError(f"{top.where}: {top.name} has no port {side}[{column}]")

    flat = netlist.flatten(merged, top.name)
    bank = Bank(top.name, paths, list(top.ports), dict(zip(top.ports, bench.nodes)), sorted(rows), sorted(columns),
                cells.find(flat), netlist.globals_of(merged), bench, flat)
    inner = {node for element in flat.elements for node in element.nodes} | set(flat.ports)
    bank.known = {bank.node(node) for node in inner} - {"0", *netlist.GROUND}
    bank.rails = [bank.node(node) for node in sorted(inner) if node == RAIL or node.startswith(f"{RAIL}__")]
    return bank


def checkerboard(bank):
    """[(cell, index of its high half)], with 1 on the bl side where row plus column is odd."""
    stored = []
    for cell in bank.cells:
        wordline = LINE_PORT.fullmatch(cell.ports.get(cell.halves[0].wordline, ""))
        sides = [LINE_PORT.fullmatch(cell.ports.get(half.bitline, "")) for half in cell.halves]
        if not (wordline and wordline[1] == "wl" and all(sides) and {side[1] for side in sides} == {"bl", "blb"}
                and sides[0][2] == sides[1][2]):
            raise BankError(f"cell {cell.name} is not on one word line and the bl and blb of one column, "
                            "so it has no place in the checkerboard")
        bitline = next(index for index, side in enumerate(sides) if side[1] == "bl")
        one = (int(wordline[2]) + int(sides[bitline][2])) % 2 == 1
        stored.append((cell, bitline if one else 1 - bitline))
    return stored


def nodesets(bank, stored, vdd):
    """{deck node: volts} on the output piece of both storage nets of every cell, each cell given its high half.
    One piece a net is enough, since wiring resistors join the rest to it, and ngspice looks up every nodeset
    node on each DC iteration: on an extracted bank with resistance, nodesets on all 3,968 pieces took four
    fifths of an op's time. A nodeset on the high half alone left the schematic bank at tt 27 C with every cell
    between its states (Vd 0.74 V), so both halves keep one."""
    levels = {}
    for cell, high in stored:
        for index, half in enumerate(cell.halves):
            levels[bank.node(cell.output(half))] = vdd if index == high else 0.0
    return levels


def deck(bank, wake, values=None, precharge=None):
    lines = [f'.include "{path.resolve()}"' for path in bank.paths]
    # every DC iteration with nodesets looks up each nodeset node's row across the whole matrix, and KLU's
    # lookup halves the sleep run against the default solver
    lines.append(".option klu")
    return lines + bank.bench.lines({bank.bench.wake: wake, **(values or {})}, precharge)


def saves(vectors):
    vectors = list(vectors)
    return [".save " + " ".join(vectors[start:start + SAVES_PER_LINE]) for start in range(0, len(vectors), SAVES_PER_LINE)]


def kept(bank):
    """Every node of the bank and the currents of the sources that feed it. The devices' inner body nodes are left
    out: they are thousands, and spicelib reads each vector in a pass of its own."""
    return [*(f"v({node})" for node in sorted(bank.known)), *(f"i({source})" for source in bank.bench.sources())]


def rail_control(bank, vdd, gmin=GMIN, repeat=True):
    """Control lines of the sleep point and, with repeat, its repeat at a tenth of gmin, and the raw files that
    they write."""
    # the sleep point is an op with wake low: each analysis starts from scratch and the nodesets pick the stored
    # branch, so a sweep of wake down to 0 only repeated the op at every step
    control = [f"option gmin={gmin:g}", *spice.measured("sleep point", "op"), "write free.raw"]
    if not repeat:
        return control, ["free.raw"]
    control += [f"option gmin={gmin / 10:g}", *spice.measured("gmin repeat", "op"), "write lower.raw",
                f"option gmin={gmin:g}"]
    return control, ["free.raw", "lower.raw"]


def sleep_control(bank, vdd, gmin=GMIN, newton=False):
    """Control lines of the sleep point, the tied rail and the repeat at a tenth of gmin, and the raw files that
    they write. With newton, every operating point is Newton's iteration from the nodesets alone, and the sleep
    point and its repeat may find none: each of them then writes no raw file, and a sleep point that finds none
    leaves the tied rail and the repeat unrun."""
    tie = bank.bench.tie
    # gmin stepping, source stepping and the transient op start from zero supplies and leave the nodesets behind, so
    # where Newton fails they land on states with cells flipped against their nodesets; a step of 0 turns the
    # transient op off
    control = [NEWTON_ONLY] if newton else []
    # a failed op leaves the last plot current, and its write would save that plot under the new name
    clear = ["destroy all"] if newton else []
    control += [f"option gmin={gmin:g}", *clear, *spice.measured("sleep point", "op"), "write free.raw"]
    rest = [f"alter {tie} {TIED_OHMS}", *spice.measured("tied rail", "op"), "write tied.raw",
            f"alter {tie} {bank.bench.tie_ohms:g}", f"option gmin={gmin / 10:g}", *clear,
            *spice.measured("gmin repeat", "op"), "write lower.raw", f"option gmin={gmin:g}"]
    if newton:
        # where Newton finds no sleep point the rail's current gives it, which needs neither the tied rail nor the
        # repeat; ngspice sets sim_status to 1 after an analysis that failed
        rest = ["if $sim_status = 0", *rest, "end"]
    return control + rest, ["free.raw", "tied.raw", "lower.raw"]


def rail_point(bank, free, lower, vdd, gmin=GMIN):
    """(piece, Vd, Vd of the repeat) of the highest rail piece at the sleep point, held to its repeat at a tenth of
    gmin; without a repeat (lower None), (piece, Vd, None)."""
    for run in (free, lower) if lower is not None else (free,):
        if abs(last(run, "v(wake)")) > 1e-6:
            raise BankError(f"{run.folder / run.name}.raw: the sleep point has wake at {last(run, 'v(wake)'):g} V, not 0")
        if abs(last(run, "v(vdd)") - vdd) > 1e-6:
            raise BankError(f"the header sets vdd to {last(run, 'v(vdd)'):g} V, but the bench runs at {vdd:g} V")
    rail, vd = highest({node: last(free, f"v({node})") for node in bank.rails})
    if lower is None:
        return rail, vd, None
    _, lower_vd = highest({node: last(lower, f"v({node})") for node in bank.rails})
    settled("Vd", vd, lower_vd, "V", gmin, SETTLE_VOLTS)
    return rail, vd, lower_vd


def sleep_result(bank, stored, runs, vdd, elapsed, gmin=GMIN):
    """The sleep point from the runs of sleep_control, or of rail_control, which leave the tied bank out. Without
    the repeat at a tenth of gmin, the supply current is not held to it and is marked unsettled."""
    free, lower = runs["free.raw"], runs.get("lower.raw")
    rail, vd, lower_vd = rail_point(bank, free, lower, vdd, gmin)
    supply = current(free, bank)
    lower_supply = None if lower is None else current(lower, bank)
    tied = runs.get("tied.raw")
    tied_supply = None if tied is None else current(tied, bank)
    if tied is not None and tied_supply <= 0:
        raise BankError(f"{tied.folder / tied.name}.raw: the tied bank draws {tied_supply:g} A, so no ratio can be formed")
    try:
        if lower is None:
            raise GminError("the sleep point has no repeat at a tenth of gmin")
        settled("the sleep supply current", supply, lower_supply, "A", gmin)
        unsettled = None
    except GminError as error:
        unsettled = str(error)

    count = lost_bits(bank, stored, free, vdd)
    solution = {key[2:-1]: float(values[-1]) for key, values in free.vectors.items()
                if key.startswith("v(") and key != "v(v-sweep)"}
    return Sleep(vd, rail, supply, tied_supply, count, solution, lower_vd, lower_supply, elapsed, unsettled)


def lost_bits(bank, stored, run, vdd):
    """Count of the cells that lost their bit by the end of the run."""
    count = 0
    for cell, high in stored:
        levels = [last(run, f"v({bank.node(cell.output(half))})") for half in cell.halves]
        count += lost(levels[high], levels[1 - high], vdd)
    return count


def sleep(paths, bench, header, vdd, folder, gmin=GMIN):
    """Sleep operating point of the bank storing a checkerboard, its leakage against the tied rail, and its
    repeat at a tenth of gmin."""
    bank = load(paths, bench)
    stored = checkerboard(bank)
    control, outputs = sleep_control(bank, vdd, gmin)
    started = time.monotonic()
    runs = spice.simulate(folder, "sleep", f"footer bank {bank.name}: sleep point, tied rail and gmin / 10 (generated)",
                          header, deck(bank, 0) + saves(kept(bank)), nodesets=nodesets(bank, stored, vdd),
                          known=bank.known, control=[*control, "quit"], outputs=outputs, abstol=spice.LEAKAGE_ABSTOL)
    found = sleep_result(bank, stored, runs, vdd, time.monotonic() - started, gmin)
    # confirm and brute force take the leakage ratio from here, so its current must be settled
    if found.unsettled:
        raise GminError(found.unsettled)
    return found


def wake(paths, bench, header, vdd, folder, solution):
    """Wake time from the sleep point: the latest first fall of a vgnd piece below 50 mV after wake's 50% point."""
    bank = load(paths, bench)
    missing = sorted(node for node in bank.known if node not in solution)
    if missing:
        raise BankError(f"the sleep solution holds no {', '.join(missing[:3])}, so it is not of this bank")
    seeds = {node: solution[node] for node in sorted(bank.known)}

    stop = WAKE_START + WAKE_RISE / 2 + WAKE_WINDOW
    # ngspice puts a breakpoint at every corner of a pwl source, so the edge needs none of its own
    source = f"pwl(0 0 {WAKE_START:g} 0 {WAKE_START + WAKE_RISE:g} {vdd:.6g})"
    # spice.simulate looks for every seeded node among the results, so the seeds are saved beside the rail
    saved = dict.fromkeys([*bank.rails, "wake", *seeds])
    lines = deck(bank, source) + saves(f"v({node})" for node in saved)
    lines.append(f".tran {WAKE_STEP:g} {stop:g} 0 {WAKE_TMAX:g}")

    started = time.monotonic()
    run = spice.simulate(folder, "wake", f"footer bank {bank.name}: wake from the sleep point (generated)", header,
                         lines, nodesets=seeds, known=bank.known)
    elapsed = time.monotonic() - started

    times = run.vectors.get("time")
    if times is None or len(times) < 2:
        raise BankError(f"{run.folder / run.name}.raw holds no transient")
    for node in bank.rails:
        start = run.voltage(node)[0]
        if abs(start - seeds[node]) > START_VOLTS:
            raise BankError(f"{run.folder / run.name}.raw: {node} starts at {start:.4g} V, not at the sleep point's "
                            f"{seeds[node]:.4g} V")
    edge = rise(times, run.voltage("wake"), vdd / 2)
    if edge is None:
        raise BankError(f"{run.folder / run.name}.raw: wake never reaches {vdd / 2:g} V")
    falls = {node: fall(times, run.voltage(node), edge, AWAKE_VOLTS) for node in bank.rails}
    seconds, piece, fell = latest(falls, WAKE_WINDOW)
    return Wake(seconds, piece, fell, falls, elapsed)


def last(run, key):
    values = run.vectors.get(key)
    if values is None or not len(values):
        raise BankError(f"{run.folder / run.name}.raw holds no {key}")
    value = float(values[-1])
    if not np.isfinite(value):
        raise BankError(f"{run.folder / run.name}.raw: {key} is {value}")
    return value


def current(run, bank):
    """Current that the supply and bit-line sources deliver into the bank, in amperes."""
    return -sum(last(run, f"i({source})") for source in bank.bench.sources())


def highest(voltages):
    """(piece, volts) of the highest piece."""
    if not voltages:
        raise BankError("no piece of vgnd to read")
    piece = max(voltages, key=voltages.get)
    return piece, voltages[piece]


def lost(stored, other, vdd):
    """Whether a cell lost its bit: less than vdd / 2 from its high node to its low node, or the wrong way round."""
    return stored - other < vdd / 2


def settled(quantity, first, second, unit, gmin=GMIN, floor=0.0):
    """Fail when a figure moves by SETTLE_FRACTION or more, and by more than floor, as gmin falls tenfold."""
    moved = abs(second - first) / abs(first) if first else float("inf")
    if moved >= SETTLE_FRACTION and abs(second - first) > floor:
        raise GminError(f"{quantity} moves from {first:.6g} {unit} to {second:.6g} {unit} ({100 * moved:.2f}%) "
                        f"as gmin falls from {gmin:g} to {gmin / 10:g} S, so gmin still hides leakage")


def rise(times, values, level):
    """Time of the first rise through level, interpolated, or None."""
    above = np.flatnonzero(np.asarray(values) >= level)
    if not len(above):
        return None
    index = above[0]
    if index == 0:
        return float(times[0])
    return float(crossing(times, values, index, level))


def fall(times, values, start, level):
    """Seconds from start to the first fall below level after it, interpolated, or None."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    below = np.flatnonzero((times >= start) & (values < level))
    if not len(below):
        return None
    index = below[0]
    if index == 0 or values[index - 1] < level:
        return 0.0
    return float(max(crossing(times, values, index, level), start) - start)


def crossing(times, values, index, level):
    """Time where values pass level between points index - 1 and index."""
    before, after = values[index - 1], values[index]
    return times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])


def latest(falls, window):
    """(seconds, piece, fell): the latest fall of the pieces, or the whole window for a piece that never falls."""
    if not falls:
        raise BankError("no piece of vgnd to time")
    never = [piece for piece, seconds in falls.items() if seconds is None]
    if never:
        return window, never[0], False
    piece = max(falls, key=falls.get)
    return falls[piece], piece, True
