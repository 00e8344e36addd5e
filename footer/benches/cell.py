"""The cell bench: hold and read SNM and write trip of every 6T cell of one subcircuit."""

import dataclasses
import os
import re
from pathlib import Path

from ..errors import FooterError
from ..spice import netlist
from ..spice import run as spice
from . import cells, snm, write

FIGURES = ("hold_snm_mv", "read_snm_mv", "write_trip_mv")
STEP_VOLTS = 0.001
MOST_POINTS = 4000

SUPPLY, GROUND, SWEEP = "nvdd", "0", "nsweep"
LEVELS = {"supply": SUPPLY, "pbody": SUPPLY, "bitline0": SUPPLY, "bitline1": SUPPLY,
          "ground": GROUND, "nbody": GROUND, "wordline": GROUND}
ROLE_WORDS = {"bitline0": "bit line", "bitline1": "bit line", "wordline": "word line", "ground": "pull-down rail",
              "supply": "pull-up rail", "nbody": "nfet body", "pbody": "pfet body"}


class BenchError(FooterError):
    pass


@dataclasses.dataclass
class Setup:
    netlist: Path
    header: Path
    folder: Path
    vdd: float
    seed: str | None = None
    cell: str | None = None


def setup(options, environment=None, default_folder="build/runs/cell"):
    environment = os.environ if environment is None else environment

    def given(option, variable):
        value = getattr(options, option, None) or environment.get(variable)
        if not value:
            raise BenchError(f"{variable} is not set (outside signoff, give --{option})")
        return Path(value)

    netlist_path, header = given("netlist", "SIGNOFF_NETLIST"), given("header", "SIGNOFF_HEADER")
    for path, what in ((netlist_path, "netlist"), (header, "header")):
        if not path.is_file():
            raise BenchError(f"{path}: no such {what}")

    folder = getattr(options, "dir", None) or environment.get("SIGNOFF_DIR") or default_folder
    vdd = getattr(options, "vdd", None) or environment.get("SIGNOFF_VDD") or _header_vdd(header)
    try:
        vdd = float(vdd)
    except ValueError:
        raise BenchError(f"vdd {vdd!r} is not a number") from None
    if not 0 < vdd < 5:
        raise BenchError(f"vdd {vdd:g} V is outside any supply of this kit")
    return Setup(netlist_path, header, Path(folder), vdd, environment.get("SIGNOFF_SEED") or None, getattr(options, "cell", None))


def _header_vdd(header):
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([-+.\deE]+)\s*$", header.read_text())
    if not found:
        raise BenchError(f"SIGNOFF_VDD is not set and {header} holds no .param vdd")
    return found[-1]


def measure(settings):
    """{figure: least value over the cells in mV}, and the values of each cell."""
    source = netlist.read(settings.netlist)
    if not source.subcircuits:
        raise BenchError(f"{settings.netlist}: no .subckt")
    name = settings.cell or next(iter(source.subcircuits.values())).name
    top = source.subcircuit(name)
    flat = netlist.flatten(source, top.name)
    found = cells.find(flat)

    steps = round(settings.vdd / STEP_VOLTS)
    if steps + 1 > MOST_POINTS:
        raise BenchError(f"a sweep to {settings.vdd:g} V in {STEP_VOLTS * 1e3:g} mV steps exceeds {MOST_POINTS} points")

    margins = butterflies(found, settings)

    # a cell that a read upsets has no state to write from, so its read SNM of 0 stands as the miss and the
    # write trip is left unprinted, which fails that row too
    upset = [cell for cell, (hold, read) in zip(found, margins) if read.margin <= 0]
    trips = write_trips(found, top, flat, settings) if not upset else [None] * len(found)
    each = [{"hold_snm_mv": hold.margin * 1e3, "read_snm_mv": read.margin * 1e3,
             "write_trip_mv": None if trip is None else trip * 1e3}
            for (hold, read), trip in zip(margins, trips)]
    figures = {figure: least([values[figure] for values in each]) for figure in FIGURES if figure != "write_trip_mv"}
    if not upset:
        figures["write_trip_mv"] = least([values["write_trip_mv"] for values in each])
    return figures, list(zip(found, each)), [cell.name for cell in upset]


def least(values):
    if not values:
        raise BenchError("no cell was measured")
    return min(values)


def levels(roles, swept=None, selected=(), rail=GROUND):
    """{net: node} that drives each net, from the roles that the cells give it.

    The swept bit line goes to the sweep, the selected word lines to vdd and the pull-down rail to the rail's
    node. Every other bit line, word line and rail takes its resting level. A net whose roles ask for two
    levels raises."""
    driven = {}
    for net, names in roles.items():
        wanted = set()
        for role in names:
            if role.startswith("bitline") and net == swept:
                wanted.add(SWEEP)
            elif role == "wordline" and net in selected:
                wanted.add(SUPPLY)
            elif role == "ground":
                wanted.add(rail)
            else:
                wanted.add(LEVELS[role])
        if len(wanted) > 1:
            words = " and ".join(sorted({ROLE_WORDS[role] for role in names}))
            raise BenchError(f"net {net} is the {words} at once, so no level holds it")
        driven[net] = wanted.pop()
    return driven


def butterflies(found, settings, cases=(("hold", 0.0), ("read", 0.0)), name="snm", curves=False):
    """Butterflies of each cell for each (mode, rail volts) case, from one sweep of every loop-cut copy.

    Each cell gives a tuple in the order of the cases. A read case has the cell's word line at vdd. With curves,
    the gate sweep and each cell's (first, second) outputs for each case follow the butterflies."""
    body = [f"vvdd {SUPPLY} 0 {{vdd}}", f"vsweep {SWEEP} 0 0"]
    rails = {}
    for mode, rail in cases:
        if mode not in ("hold", "read"):
            raise BenchError(f"no butterfly mode {mode}")
        if rail and rail not in rails:
            rails[rail] = f"nrail{len(rails)}"
            body.append(f"vrail{len(rails) - 1} {rails[rail]} 0 {rail:.6g}")

    outputs = []
    for index, cell in enumerate(found):
        roles = cell.driven()
        wordlines = {half.wordline for half in cell.halves}
        each = []
        for number, (mode, rail) in enumerate(cases):
            driven = levels(roles, selected=wordlines if mode == "read" else (), rail=rails.get(rail, GROUND))
            lines, node = cells.render(cell, f"{mode[0]}{index}_{number}", driven, cut={0: SWEEP, 1: SWEEP})
            body += [f"* {mode}, rail {rail:.4g} V, cell {cell.name}", *lines]
            each.append([node(cell.loop_output(half)) for half in cell.halves])
        outputs.append(each)
    body.append(f".dc vsweep 0 {settings.vdd:.6g} {STEP_VOLTS:g}")
    # spicelib reads a raw file of thousands of vectors slowly and in gigabytes, so only the outputs are kept
    kept = [SWEEP, SUPPLY, *(node for each in outputs for pair in each for node in pair)]
    body.append(".save " + " ".join(f"v({node})" for node in dict.fromkeys(kept)))

    run = spice.simulate(settings.folder / name, name, "footer bench cell: loop-cut half cells (generated)",
                         settings.header, body, seed=settings.seed)
    _check_supply(run, settings)
    gate = run.voltage(SWEEP)
    margins = [tuple(snm.butterfly(gate, run.voltage(first), run.voltage(second)) for first, second in each)
               for each in outputs]
    if not curves:
        return margins
    return margins, gate, [[(run.voltage(first), run.voltage(second)) for first, second in each] for each in outputs]


def write_trips(found, top, flat, settings):
    """Write trip of each cell, the lower of its two sides.

    Each side of each cell has a deck of its own. Where ngspice fails to converge at one cell's flip it
    solves the whole circuit afresh, and any other cell in the deck can then land on either state."""
    roles = {}
    for cell in found:
        for net, names in cell.driven().items():
            roles.setdefault(net, set()).update(names)
    nets = found[0].nets
    known = {node for element in flat.elements for node in element.nodes} | set(flat.ports)

    trips = []
    for index, cell in enumerate(found):
        values = []
        for side, half in enumerate(cell.halves):
            driven = levels(roles, swept=half.bitline, selected={one.wordline for one in cell.halves})
            ports = []
            for port in top.ports:
                net = nets.root(port)
                if net not in driven:
                    raise BenchError(f"port {port} of {top.name} reaches no cell, so the bench cannot drive it")
                ports.append(driven[net])
            body = [f".include \"{settings.netlist.resolve()}\"", f"vvdd {SUPPLY} 0 {{vdd}}", f"vsweep {SWEEP} 0 {{vdd}}",
                    f"xcell {' '.join(ports)} {top.name}", f".dc vsweep {settings.vdd:.6g} 0 {-STEP_VOLTS:g}"]

            nodesets = {}
            for neighbour in found:
                for number, storage in enumerate(neighbour.halves):
                    high = number == side if neighbour is cell else number == 0
                    for piece in neighbour.pieces(storage):
                        nodesets[f"xcell.{piece}"] = settings.vdd if high else 0.0
            name = f"write_{index}_{side}"
            run = spice.simulate(settings.folder / name, name, f"footer bench cell: write trip of cell {cell.name} "
                                 f"from {half.label} (generated)", settings.header, body, nodesets=nodesets,
                                 known={f"xcell.{node}" for node in known}, seed=settings.seed)
            _check_supply(run, settings)
            stored, other = (run.voltage(f"xcell.{cell.output(one)}") for one in (half, cell.halves[1 - side]))
            try:
                values.append(write.trip(run.voltage(SWEEP), stored, other, settings.vdd))
            except write.WriteError as error:
                raise BenchError(f"cell {cell.name}, write from {half.label}: {error}") from None
        trips.append(min(values))
    return trips


def _check_supply(run, settings):
    supply = run.voltage(SUPPLY)
    if abs(supply[0] - settings.vdd) > 1e-6:
        raise BenchError(f"the header sets vdd to {supply[0]:g} V, but the bench sweeps to {settings.vdd:g} V")


def report(figures):
    return "".join(f"{figure} = {figures[figure]:.1f}\n" for figure in FIGURES if figure in figures)


def details(each):
    lines = ["cell\t" + "\t".join(FIGURES)]
    lines += [f"{cell.name}\t" + "\t".join("-" if values[figure] is None else f"{values[figure]:.1f}" for figure in FIGURES)
              for cell, values in each]
    return "\n".join(lines) + "\n"
