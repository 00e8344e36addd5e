import dataclasses
import re
import time
from pathlib import Path

import numpy as np

from . import cells, netlist, spice
from .errors import FooterError

INSTANCE = "xbank"
LINE_PORT = re.compile(r"(wl|bl|blb)\[(\d+)\]")
SINGLE_PORTS = {"wake": "wake", "vgnd": "vgnd", "vdd": "vdd", "vss": "0"}
RAIL = "vgnd"

BITLINE_FARADS = 15e-15
FREE_OHMS, TIED_OHMS = "1e15", "1m"
SWEEP_STEPS = 10
SETTLE_FRACTION = 0.01

GMIN = spice.GMIN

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
    known: set = dataclasses.field(default_factory=set)
    rails: list = dataclasses.field(default_factory=list)

    def node(self, inner):
        """The deck's name for a node of the flattened bank."""
        if inner in self.top:
            return self.top[inner]
        return inner if inner in self.shared else f"{INSTANCE}.{inner}"


@dataclasses.dataclass
class Sleep:
    vd: float
    rail: str
    supply: float
    tied: float
    lost: int
    solution: dict
    lower_vd: float
    lower_supply: float
    elapsed: float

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


def load(paths, name):
    """The bank subcircuit from one or more netlists, flattened, with its cells and the nodes of its deck."""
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
    top = merged.subcircuit(name)

    mapping, rows, columns = {}, set(), set()
    for port in top.ports:
        line = LINE_PORT.fullmatch(port)
        if line:
            mapping[port] = f"{line[1]}{line[2]}"
            (rows if line[1] == "wl" else columns).add(int(line[2]))
        elif port in SINGLE_PORTS:
            mapping[port] = SINGLE_PORTS[port]
        else:
            raise BankError(f"{top.where}: port {port} of {top.name} is none of wl[r], bl[c], blb[c], "
                            f"{', '.join(SINGLE_PORTS)}")
    for port in SINGLE_PORTS:
        if port not in mapping:
            raise BankError(f"{top.where}: {top.name} has no port {port}")
    if not rows:
        raise BankError(f"{top.where}: {top.name} has no word line port")
    if not columns:
        raise BankError(f"{top.where}: {top.name} has no bit line port")
    for column in columns:
        for side in ("bl", "blb"):
            if f"{side}[{column}]" not in mapping:
                raise BankError(f"{top.where}: {top.name} has no port {side}[{column}]")

    flat = netlist.flatten(merged, top.name)
    bank = Bank(top.name, paths, list(top.ports), mapping, sorted(rows), sorted(columns), cells.find(flat),
                netlist.globals_of(merged))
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
    """{deck node: volts} on every piece of every storage net of the cells, each cell given its high half."""
    pieces = bank.cells[0].nets.pieces()
    levels = {}
    for cell, high in stored:
        for index, half in enumerate(cell.halves):
            for piece in pieces[half.storage]:
                levels[bank.node(piece)] = vdd if index == high else 0.0
    return levels


def deck(bank, wake):
    lines = [f'.include "{path.resolve()}"' for path in bank.paths]
    # every DC iteration with nodesets looks up each nodeset node's row across the whole matrix, and KLU's
    # lookup halves the sleep run against the default solver
    lines.append(".option klu")
    lines += ["vvdd vdd 0 {vdd}", f"vwake wake 0 {wake}"]
    lines += [f"vwl{row} wl{row} 0 0" for row in bank.rows]
    for column in bank.columns:
        for side in ("bl", "blb"):
            lines += [f"v{side}{column} {side}{column} 0 {{vdd}}", f"c{side}{column} {side}{column} 0 {BITLINE_FARADS:g}"]
    lines.append(f"rtie vgnd 0 {FREE_OHMS}")
    lines.append(f"{INSTANCE} {' '.join(bank.top[port] for port in bank.ports)} {bank.name}")
    return lines


def supplies(bank):
    return ["vvdd"] + [f"v{side}{column}" for column in bank.columns for side in ("bl", "blb")]


def saves(vectors):
    vectors = list(vectors)
    return [".save " + " ".join(vectors[start:start + SAVES_PER_LINE]) for start in range(0, len(vectors), SAVES_PER_LINE)]


def sleep(paths, name, header, vdd, folder, gmin=GMIN):
    """Sleep operating point of the bank storing a checkerboard, its leakage against the tied rail, and its
    repeat at a tenth of gmin."""
    bank = load(paths, name)
    stored = checkerboard(bank)
    step = -vdd / SWEEP_STEPS
    sweep = f"dc vwake {vdd:.6g} 0 {step:.6g}"
    control = [f"option gmin={gmin:g}", sweep, "write free.raw",
               f"alter rtie {TIED_OHMS}", "op", "write tied.raw",
               f"alter rtie {FREE_OHMS}", f"option gmin={gmin / 10:g}", sweep, "write lower.raw", "quit"]
    # the devices' inner body nodes are left unsaved: they are thousands, and spicelib reads each vector in a
    # pass of its own
    kept = [*(f"v({node})" for node in sorted(bank.known)), *(f"i({source})" for source in supplies(bank))]
    lines = deck(bank, 0) + saves(kept)

    started = time.monotonic()
    runs = spice.simulate(folder, "sleep", f"footer bank {bank.name}: sleep point, tied rail and gmin / 10 (generated)",
                          header, lines, nodesets=nodesets(bank, stored, vdd), known=bank.known,
                          control=control, outputs=["free.raw", "tied.raw", "lower.raw"], abstol=spice.LEAKAGE_ABSTOL)
    elapsed = time.monotonic() - started

    free, tied, lower = runs["free.raw"], runs["tied.raw"], runs["lower.raw"]
    for run in (free, lower):
        if abs(last(run, "v(wake)")) > 1e-6:
            raise BankError(f"{run.folder / run.name}.raw: the sweep ends with wake at {last(run, 'v(wake)'):g} V, not 0")
        if abs(last(run, "v(vdd)") - vdd) > 1e-6:
            raise BankError(f"the header sets vdd to {last(run, 'v(vdd)'):g} V, but the bench sweeps from {vdd:g} V")

    rail, vd = highest({node: last(free, f"v({node})") for node in bank.rails})
    _, lower_vd = highest({node: last(lower, f"v({node})") for node in bank.rails})
    supply, lower_supply, tied_supply = (current(run, bank) for run in (free, lower, tied))
    if tied_supply <= 0:
        raise BankError(f"{tied.folder / tied.name}.raw: the tied bank draws {tied_supply:g} A, so no ratio can be formed")
    settled("Vd", vd, lower_vd, "V", gmin)
    settled("the sleep supply current", supply, lower_supply, "A", gmin)

    count = 0
    for cell, high in stored:
        levels = [last(free, f"v({bank.node(cell.output(half))})") for half in cell.halves]
        count += lost(levels[high], levels[1 - high], vdd)
    solution = {key[2:-1]: float(values[-1]) for key, values in free.vectors.items()
                if key.startswith("v(") and key != "v(v-sweep)"}
    return Sleep(vd, rail, supply, tied_supply, count, solution, lower_vd, lower_supply, elapsed)


def wake(paths, name, header, vdd, folder, solution):
    """Wake time from the sleep point: the latest first fall of a vgnd piece below 50 mV after wake's 50% point."""
    bank = load(paths, name)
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
    return -sum(last(run, f"i({source})") for source in supplies(bank))


def highest(voltages):
    """(piece, volts) of the highest piece."""
    if not voltages:
        raise BankError("no piece of vgnd to read")
    piece = max(voltages, key=voltages.get)
    return piece, voltages[piece]


def lost(stored, other, vdd):
    """Whether a cell lost its bit: less than vdd / 2 from its high node to its low node, or the wrong way round."""
    return stored - other < vdd / 2


def settled(quantity, first, second, unit, gmin=GMIN):
    """Fail when a figure moves by SETTLE_FRACTION or more as gmin falls tenfold."""
    moved = abs(second - first) / abs(first) if first else float("inf")
    if moved >= SETTLE_FRACTION:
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
