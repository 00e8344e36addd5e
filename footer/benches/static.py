"""The static bench: sleep and read margins, write trip, leakage ratio and retention voltage of a footed bank, from
one load of the bank in its testbench at one corner."""

import dataclasses
import hashlib
import json
import re
import sys
import time


from ..errors import FooterError
from ..spice import netlist, reduce
from ..spice import run as spice
from . import bank as banks
from . import cell as cell_bench
from . import cells, sleep_point, snm, write

FIGURES = ("hold_snm_mv", "read_snm_mv", "write_trip_mv", "leakage_ratio_pct", "drv_mv")
SAMPLE_FIGURES = ("hold_snm_mv",)
DRV_STEP = 0.01
# the reduced retention deck stands in for the bank only while its rail agrees with the bank's
RAIL_AGREEMENT = 0.05
# the least cell's transfer curves, kept to 0.1 mV for the datasheet's plots
BUTTERFLIES = "butterflies.json"
KEPT_DECIMALS = 4
SWITCH = re.compile(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$")
RAIL, SENSE, MIRROR = "nrail", "ncell", "vsense"


class StaticError(FooterError):
    pass


@dataclasses.dataclass
class Result:
    figures: dict
    notes: list
    seconds: dict
    loads: int = 1
    vd: float | None = None
    rail: str | None = None
    lost: int = 0
    sample: bool = False
    # supply current in sleep and with wake high, word lines low and bit lines at vdd, in amperes
    supply: dict = dataclasses.field(default_factory=dict)
    method: str = "operating point"
    resolution: float | None = None
    phases: list = dataclasses.field(default_factory=list)


def sampled(header):
    """Whether the header draws mismatch: its last MC_MM_SWITCH is not 0."""
    found = SWITCH.findall(header.read_text())
    if not found:
        return False
    value = netlist.number(found[-1])
    if value is None:
        raise StaticError(f"{header}: the mismatch switch MC_MM_SWITCH={found[-1]} is no number")
    return value != 0


def distinct(found):
    """One cell of each group whose devices and storage-net wiring agree, the one with the highest resistance from
    its pull-down sources to the rail's port. The butterflies are DC sweeps, so capacitors are left out. Cells of
    one group differ only in their wiring to the shared nets' ports, and the read current through the highest
    resistance lifts the source of the low side most. Nodes are compared by their place in the circuit, refined
    from the ports inwards, since extraction names and lists each cell's nets in an order of its own."""
    groups = {}
    for cell in found:
        groups.setdefault(shape(cell), []).append(cell)
    return [max(members, key=rail_contact) for members in groups.values()]


def shape(cell, rounds=3):
    """The cell's devices and storage-net wiring, with each node labelled by its surroundings."""
    roles = cell.driven()

    def shared(element):
        return element.kind == "r" and all(cell.nets.root(node) in cell.ports for node in element.nodes[:2])

    kept = [element for element in cell.elements if element.kind != "c" and not shared(element)]
    labels, incident = {}, {}
    for element in kept:
        for index, node in enumerate(element.nodes):
            local, root = cell.local(node), cell.nets.root(node)
            labels[local] = (",".join(sorted(roles.get(root, ()))) or "port") if root in cell.ports else "inner"
            incident.setdefault(local, []).append((element, index))

    def words(element, labelled):
        ends = [labelled[cell.local(node)] for node in element.nodes]
        # a two-terminal element and a channel conduct either way round
        if element.kind in "rc" and len(ends) == 2:
            ends = sorted(ends)
        elif element.polarity and len(ends) == 4:
            ends = [*sorted(ends[0:3:2]), ends[1], ends[3]]
        return repr((element.kind, (element.model or "").lower(), element.value, tuple(sorted(element.params.items())),
                     tuple(ends)))

    def terminal(element, index):
        if element.kind in "rc" and len(element.nodes) == 2:
            return "end"
        if element.polarity and index in (0, 2):
            return "channel"
        return str(index)

    for _ in range(rounds):
        labels = {node: hashlib.sha1("|".join([label, *sorted(f"{terminal(element, index)}{words(element, labels)}"
                                                             for element, index in incident[node])]).encode()).hexdigest()
                  for node, label in labels.items()}
    return tuple(sorted(words(element, labels) for element in kept))


def rail_contact(cell):
    """Highest resistance of the cell's own pull-down source contacts to the rail's port, 0 without wiring."""
    sources = {device.far_end(half.storage) for half in cell.halves for device in half.pull_down}
    ohms = [netlist.number(element.value) for element in cell.elements
            if element.kind == "r" and element.name.startswith("Rport_") and element.nodes[0] in
            {node for half in cell.halves for device in half.pull_down for node in device.element.nodes[0:3:2]}
            and cell.nets.root(element.nodes[0]) in sources]
    return max(ohms, default=0.0)


def least(margins, case):
    """The least margin over the cells in one case, in volts."""
    if not margins:
        raise StaticError("no cell was measured")
    return min(each[case].margin for each in margins)


def place(cell):
    """(row, column) of a cell, from the word line and bit line ports that it sits on."""
    return tuple(int(banks.LINE_PORT.fullmatch(cell.ports[net])[2])
                 for net in (cell.halves[0].wordline, cell.halves[0].bitline))


def corner_cells(bank, stored):
    """[(cell, high half, row)] of the cells on the first and last word line and the first and last column."""
    chosen = []
    for cell, high in stored:
        row, column = place(cell)
        if row in (bank.rows[0], bank.rows[-1]) and column in (bank.columns[0], bank.columns[-1]):
            chosen.append((cell, high, row))
    if not chosen:
        raise StaticError(f"no cell of {bank.name} sits on a corner of the array")
    return chosen


def footer_elements(bank):
    """The bank's elements outside its cells but its capacitors and the wiring between pieces of its ports, which
    must hold a transistor. The reduced decks are DC runs, where a capacitor is open, and an extracted bank's
    coupling capacitors would reach cells that the deck leaves out and float their nodes. The decks take each
    port's pieces as the port, so the port meshes' own wiring is left out too."""
    own = {id(element) for one in bank.cells for element in one.elements}
    nets = bank.cells[0].nets
    ports = set(bank.flat.ports)
    found = [element for element in bank.flat.elements if id(element) not in own and element.kind != "c"
             and not (cells.is_wire(element) and all(nets.root(node) in ports for node in element.nodes[:2]))]
    if not any(element.polarity for element in found):
        raise StaticError(f"{bank.name} holds no transistor outside its cells, so it has no footer")
    return found


def seeds(cell, high, named, vdd):
    """Nodesets on every piece of the cell's storage nets, the high half at vdd."""
    return {named(piece): vdd if index == high else 0.0
            for index, half in enumerate(cell.halves) for piece in cell.pieces(half)}


def footer_lines(bank):
    """The footer's own elements as deck lines, its ports on the bench's nodes and the rail on RAIL."""
    nets = bank.cells[0].nets
    outside = {"wake": "0", "vss": "0", "vdd": cell_bench.SUPPLY, "vgnd": RAIL}

    def node(name):
        if name.lower() in netlist.GROUND:
            return "0"
        root = nets.root(name)
        if root in outside:
            return outside[root]
        line = banks.LINE_PORT.fullmatch(root)
        if line:
            return "0" if line[1] == "wl" else cell_bench.SUPPLY
        return name if name in bank.shared else f"f_{cells.safe(name)}"

    return [element.text(f"{element.name[0]}f_{cells.safe(element.name)}", [node(one) for one in element.nodes])
            for element in footer_elements(bank)]


def sensed(cell, prefix, sense):
    """The cell's deck lines with its pull-down rail joined to RAIL through the sense source, and its naming."""
    # the rail joins the sense source with no tie: a femtoampere through the bench's 1 mOhm ties is below the
    # solver's resolution
    driven = cell_bench.levels(cell.driven(), rail=SENSE)
    rails = [net for net, driver in driven.items() if driver == SENSE]
    if len(rails) != 1:
        raise StaticError(f"cell {cell.name} has {len(rails)} pull-down rails, where the reduced decks take one")
    rendered, named = cells.render(cell, prefix, {net: driver for net, driver in driven.items() if driver != SENSE})
    return [*rendered, f"{sense} {named(cell.ports[rails[0]])} {RAIL} 0"], named


def reduced(bank, stored, rail_source, name, settings, analysis, saved):
    """A deck of the footer's own devices and one cell whose rail current flows to the footer through a sense
    source, in the sleeping bank's levels, run once. rail_source is the element that sets the rest of the rail."""
    cell, high = stored[0]
    lines = [f"vvdd {cell_bench.SUPPLY} 0 {{vdd}}", rail_source, "* footer", *footer_lines(bank)]
    rendered, named = sensed(cell, "c", f"{MIRROR}0")
    lines += [f"* cell {cell.name}", *rendered, analysis]
    outputs = [named(cell.output(half)) for half in cell.halves]
    seeded = seeds(cell, high, named, settings.vdd)
    lines.append(".save " + " ".join(dict.fromkeys([*(f"v({one})" for one in [cell_bench.SUPPLY, RAIL, *outputs, *seeded]),
                                                    *saved])))
    run = spice.simulate(settings.folder / name, name, f"footer bench static: {name} of {bank.name}, footer and "
                         "one cell (generated)", settings.header, lines, nodesets=seeded,
                         known=rendered_nodes(cell, named), seed=settings.seed, abstol=spice.LEAKAGE_ABSTOL)
    supply = run.voltage(cell_bench.SUPPLY)
    if abs(supply[0] - settings.vdd) > 1e-6:
        raise StaticError(f"the header sets vdd to {supply[0]:g} V, but the bench runs at {settings.vdd:g} V")
    return run, [run.voltage(one) for one in outputs], high


def kinds(stored):
    """[(cell, high half, count)]: one cell for each shape and stored side, with the count of the bank's cells that
    it stands for."""
    found = {}
    for cell, high in stored:
        found.setdefault((shape(cell), high), []).append(cell)
    return [(members[0], high, len(members)) for (_, high), members in found.items()]


def pinned(bank, stored, vdd):
    """The reduced deck of the rail-current search: the footer's own devices and one cell of each kind, whose rail
    current a mirror repeats for the bank's other cells of that kind, with the rail pinned by a source. Cells do
    not load each other while the rail, the supply and the lines are held, so at DC the deck carries the bank's
    rail current but for its wiring's drop."""
    lines = [f"vvdd {cell_bench.SUPPLY} 0 {{vdd}}", f"{sleep_point.PIN} {RAIL} 0 0", "* footer", *footer_lines(bank)]
    found, nodesets, known = [], {}, {RAIL, cell_bench.SUPPLY}
    for index, (cell, high, count) in enumerate(kinds(stored)):
        sense = f"{MIRROR}{index}"
        rendered, named = sensed(cell, f"c{index}", sense)
        lines += [f"* cell {cell.name} and {count - 1} more of its kind", *rendered]
        if count > 1:
            lines.append(f"f{index} 0 {RAIL} {sense} {count - 1}")
        nodesets.update(seeds(cell, high, named, vdd))
        known |= rendered_nodes(cell, named)
        found.append(sleep_point.Kind(cell.name, high, [named(cell.output(half)) for half in cell.halves], sense,
                                      count))
    footer_terminals = sum(1 for line in footer_lines(bank) if f" {RAIL} " in f" {line} ")
    return sleep_point.Pinned(lines, nodesets, known, found, RAIL, footer_terminals)


def retention(bank, stored, settings, vd):
    """(lowest held vdd or None, gain, rail at the top of the sweep) of the reduced deck.

    The mirror repeats the one cell's rail current for the rest of the bank. Its gain is set so that the footer
    carries at Vd what it carries in the bank, because a cell in the bank leaks more than the same cell alone at
    the cold corners. vdd then falls in DRV_STEP steps with the bit lines on vdd and wake low."""
    force = f"vforce {RAIL} 0 {vd:.6g}"
    run, _, _ = reduced(bank, stored, force, "calibration", settings, ".op", ["i(vforce)", f"i({MIRROR}0)"])
    cell_current = banks.last(run, f"i({MIRROR}0)")
    footer_current = cell_current - banks.last(run, "i(vforce)")
    gain = mirror_gain(footer_current, cell_current, len(bank.cells))
    if isinstance(gain, str):
        return None, None, None, gain

    sweep = f".dc vvdd {settings.vdd:.6g} {DRV_STEP:.6g} {-DRV_STEP:.6g}"
    run, levels, high = reduced(bank, stored, f"fmirror 0 {RAIL} {MIRROR}0 {gain:.6g}", "retention", settings, sweep, [])
    supply = run.voltage(cell_bench.SUPPLY)
    return lowest_held(supply, levels[high], levels[1 - high]), gain, float(run.voltage(RAIL)[0]), None


def mirror_gain(footer_current, cell_current, count):
    """Gain of the mirror that makes one cell's current and its copies equal to the footer's current, or the
    reason that no mirror stands in for the bank."""
    if not cell_current > 0 or not footer_current > 0:
        return (f"at the bank's Vd the cell sinks {cell_current:g} A and the footer {footer_current:g} A, so no "
                "mirror stands in for the bank and no drv is printed")
    gain = footer_current / cell_current - 1
    if not 0.5 * (count - 1) <= gain <= 4 * count:
        return (f"the footer carries {footer_current / cell_current:.4g} cells' current at the bank's Vd against "
                f"{count} cells in the bank, so one mirrored cell cannot stand in for them and no drv is printed")
    return gain


def lowest_held(supply, stored, other):
    """The lowest supply of a falling sweep before the cell first loses its bit, or None when it never holds."""
    held = None
    for volts, up, down in zip(supply, stored, other):
        if banks.lost(up, down, volts):
            break
        held = float(volts)
    return held


def session(bank, stored, settings, sample):
    """One ngspice run of the bank: sleep point, tied rail, gmin repeat, and, outside a sample, the footer on with
    no row read and with the first and the last row read."""
    control, outputs = banks.sleep_control(bank, settings.vdd, newton=True)
    reads = {}
    if not sample:
        bench = bank.bench
        first, last = (bench.wordlines[row] for row in (bank.rows[0], bank.rows[-1]))
        # one sweep of the first row's word line takes the active bank and its read without the setup of a second
        # analysis; each point starts again from the nodesets
        control += [f"alter {bench.wake} = {settings.vdd:.6g}",
                    *spice.measured("active and first read", f"dc {first} 0 {settings.vdd:.6g} {settings.vdd:.6g}"),
                    "write reads.raw"]
        outputs.append("reads.raw")
        if last != first:
            control += [f"alter {last} = {settings.vdd:.6g}", *spice.measured("last read", "op"), "write last.raw",
                        f"alter {last} = 0"]
            outputs.append("last.raw")
        control.append(f"alter {bench.wake} = 0")
    started = time.monotonic()
    runs = spice.simulate(settings.folder / "bank", "bank", f"footer bench static: {bank.name} (generated)",
                          settings.header, banks.deck(bank, 0) + banks.saves(banks.kept(bank)),
                          nodesets=banks.nodesets(bank, stored, settings.vdd), known=bank.known,
                          control=[*control, "quit"], outputs=outputs, seed=settings.seed,
                          abstol=spice.LEAKAGE_ABSTOL, may_fail=("free.raw", "tied.raw", "lower.raw"))
    elapsed = time.monotonic() - started
    if "free.raw" in runs and "tied.raw" not in runs:
        raise StaticError(f"{settings.folder / 'bank'}: the tied rail found no operating point")
    found = spice.phases(next(iter(runs.values())).log, f"{settings.folder / 'bank'}")
    if not sample:
        swept = runs.pop("reads.raw")
        reads = {"active": point(swept, 0), bank.rows[0]: point(swept, 1)}
        if "last.raw" in runs:
            reads[bank.rows[-1]] = runs.pop("last.raw")
    try:
        if "free.raw" not in runs:
            raise banks.GminError("Newton's iteration from the stored states finds no operating point for the sleep "
                                  "point, so the tied rail and the gmin repeat were not run")
        if "lower.raw" not in runs:
            raise banks.GminError("Newton's iteration from the stored states finds no operating point for its gmin "
                                  "repeat")
        return banks.sleep_result(bank, stored, runs, settings.vdd, elapsed), reads, None, elapsed, found
    except banks.GminError as error:
        tied = banks.current(runs["tied.raw"], bank) if "tied.raw" in runs else None
        sleep, search = sleep_point.sleep(pinned(bank, stored, settings.vdd), settings.header, settings.vdd,
                                          settings.folder / "sleep_point", tied, str(error), seed=settings.seed,
                                          name=bank.name)
        return sleep, reads, search, elapsed, found


def point(run, index):
    """One point of a sweep as a run of its own: 0 with the swept word line low and 1 with it high."""
    lengths = {len(values) for values in run.vectors.values()}
    if len(lengths) != 1 or index >= min(lengths):
        raise StaticError(f"{run.folder / run.name}.raw holds {sorted(lengths)} points, so it has no point {index}")
    return spice.Run(run.folder, f"{run.name}[{index}]", run.log,
                     {key: values[index:index + 1] for key, values in run.vectors.items()})


def sample_hold(bank, stored, settings, notes, seconds):
    """Hold SNM of one mismatch sample, on the reduced deck of the footer and one cell (second review SR1).

    The bank's netlist is read but not simulated. The footer and the first stored cell, each with the sample's
    mismatch, set the rail, and a mirror repeats the cell's rail current for every other cell of the bank, so the
    sample's cell stands for all of them. The cell's butterfly is then swept with its rail held at that Vd, in a
    deck of its own, where ngspice draws its mismatch again. A cell that loses its bit in the reduced deck holds
    nothing, and its SNM is 0."""
    mark = time.monotonic()
    others = len(bank.cells) - 1
    run, levels, high = reduced(bank, stored, f"fmirror 0 {RAIL} {MIRROR}0 {others}", "sample", settings, ".op", [])
    vd = float(run.voltage(RAIL)[-1])
    lost = banks.lost(float(levels[high][-1]), float(levels[1 - high][-1]), settings.vdd)
    seconds["reduced"] = time.monotonic() - mark
    cell = stored[0][0]
    mark = time.monotonic()
    if lost:
        notes.append(f"the sample's cell {cell.name} lost its bit in the reduced deck (Vd {vd:.4g} V)")
        hold = 0.0
    else:
        [margins] = cell_bench.butterflies([cell], settings, cases=(("hold", vd),), name="snm")
        hold = margins[0].margin
    seconds["snm"] = time.monotonic() - mark
    notes.append(f"sample: Vd {vd:.4g} V from the reduced deck of the footer and cell {cell.name}, mirrored for "
                 f"{others} more cells")
    phases = [spice.Phase("netlist read", seconds.get("load", 0.0)), spice.Phase("sample deck", seconds["reduced"]),
              spice.Phase("butterflies", seconds["snm"])]
    return Result({"hold_snm_mv": hold * 1e3}, notes, seconds, 0, vd, RAIL, int(lost), True, phases=phases)


def keep_butterflies(settings, found, cases, margins, gate, curves, figures):
    """Write the butterfly of the cell with the least margin in each case into the run folder. The margin is the
    bench's own figure, which is 0 where the bank lost a bit even though the curves still show two lobes."""
    kept = {"vdd_v": settings.vdd}
    for number, (mode, rail) in enumerate(cases):
        index = min(range(len(found)), key=lambda one: margins[one][number].margin)
        first, second = curves[index][number]
        kept[mode] = {"rail_v": float(rail), "cell": found[index].name, "margin_mv": figures[f"{mode}_snm_mv"],
                      "gate_v": rounded(gate), "first_v": rounded(first), "second_v": rounded(second)}
    settings.folder.mkdir(parents=True, exist_ok=True)
    (settings.folder / BUTTERFLIES).write_text(json.dumps(kept) + "\n")


def rounded(values):
    return [round(float(value), KEPT_DECIMALS) for value in values]


def row_rail(bank, run):
    return banks.highest({node: banks.last(run, f"v({node})") for node in bank.rails})[1]


def upset(bank, stored, run, row, vdd):
    """Cells of the reading row that lost their bit."""
    return banks.lost_bits(bank, [(cell, high) for cell, high in stored if place(cell)[0] == row], run, vdd)


def rendered_nodes(cell, named):
    return {named(node) for element in cell.elements for node in element.nodes}


def write_trip(cell, high, rail, settings, name):
    """Bit-line voltage at which the cell, alone with its rail held at the active rail, gives up the stored one on
    its high side, or 0 with a note when it never holds or never flips."""
    half = cell.halves[high]
    driven = cell_bench.levels(cell.driven(), swept=half.bitline, selected={one.wordline for one in cell.halves},
                               rail="nactive")
    lines, named = cells.render(cell, "w", driven)
    body = [f"vvdd {cell_bench.SUPPLY} 0 {{vdd}}", f"vsweep {cell_bench.SWEEP} 0 {{vdd}}", f"vactive nactive 0 {rail:.6g}",
            *lines, f".dc vsweep {settings.vdd:.6g} 0 {-cell_bench.STEP_VOLTS:g}"]
    outputs = [named(cell.output(one)) for one in (half, cell.halves[1 - high])]
    seeded = seeds(cell, high, named, settings.vdd)
    body.append(".save " + " ".join(dict.fromkeys(f"v({one})" for one in [cell_bench.SWEEP, cell_bench.SUPPLY, *outputs,
                                                                          *seeded])))
    run = spice.simulate(settings.folder / name, name, f"footer bench static: write trip of {cell.name} from "
                         f"{half.label} (generated)", settings.header, body,
                         nodesets=seeded,
                         known=rendered_nodes(cell, named), seed=settings.seed)
    try:
        return write.trip(run.voltage(cell_bench.SWEEP), run.voltage(outputs[0]), run.voltage(outputs[1]),
                          settings.vdd), None
    except write.WriteError as error:
        return 0.0, f"{cell.name}, write from {half.label}: {error}"


def measure(settings, bench_path):
    started = time.monotonic()
    sample = sampled(settings.header)
    bank = banks.load([settings.netlist], bench_path)
    stored = banks.checkerboard(bank)
    footer_elements(bank)
    loaded = time.monotonic()
    notes, seconds = [], {"load": loaded - started}
    if sample:
        return sample_hold(bank, stored, settings, notes, seconds)

    sleep, reads, search, seconds["bank"], phases = session(bank, stored, settings, sample)
    phases = [spice.Phase("netlist read", seconds["load"]), *phases]
    active = reads.pop("active")
    supply = {"sleep": sleep.supply, "active": banks.current(active, bank)}
    method, resolution = "operating point", None
    if search:
        seconds["sleep_point"] = sleep.elapsed
        phases.append(spice.Phase("rail current search", sleep.elapsed))
        method = "rail current"
        notes += describe(search)
        if search.step:
            resolution = search.step.resolution
    if sleep.lost:
        notes.append(f"{sleep.lost} of {len(stored)} cells lost their bit in sleep (Vd {sleep.vd:.4g} V on {sleep.rail})")

    mark = time.monotonic()
    found = distinct(bank.cells)
    cases = [("hold", sleep.vd)]
    if search and search.at_supply:
        # a rail at vdd leaves the half cells no supply at all, and their sweep only crawls through points without gain
        notes.append(f"no hold butterfly with the rail at vdd ({sleep.vd:.4g} V); the lost bits set hold_snm_mv to 0")
        cases = []
    if not sample:
        read_rail = max(row_rail(bank, run) for run in reads.values())
        cases.append(("read", read_rail))
    try:
        margins, gate, curves = cell_bench.butterflies(found, settings, cases=tuple(cases), name="snm", curves=True)
    except snm.MarginError as error:
        # a rail near vdd leaves the half cells without gain, and the lost bits set the hold figure anyway
        if not sleep.lost:
            raise
        notes.append(f"no hold butterfly at Vd {sleep.vd:.4g} V ({error}); the lost bits set hold_snm_mv to 0")
        cases = cases[1:]
        margins, gate, curves = cell_bench.butterflies(found, settings, cases=tuple(cases), name="snm", curves=True)
    number = {mode: index for index, (mode, _) in enumerate(cases)}
    for cell, each in zip(found, margins):
        for (mode, _), one in zip(cases, each):
            if getattr(one, "third", False):
                notes.append(f"cell {cell.name} has a third stable point in its {mode} butterfly; the margin is that "
                             "of the two lobes around the stored states")
    hold = 0.0 if sleep.lost else least(margins, number["hold"])
    if sleep.lost and "hold" in number:
        notes.append(f"the hold butterfly at Vd gives {least(margins, number['hold']) * 1e3:.4g} mV, but the lost bits "
                     "set hold_snm_mv to 0")
    figures = {"hold_snm_mv": hold * 1e3}
    seconds["snm"] = time.monotonic() - mark
    phases.append(spice.Phase("butterflies", seconds["snm"]))

    flipped = {row: upset(bank, stored, run, row, settings.vdd) for row, run in reads.items()}
    for row, count in flipped.items():
        if count:
            notes.append(f"{count} cells of row {row} lost their bit while it read")
    read = 0.0 if any(flipped.values()) else least(margins, number["read"])
    figures["read_snm_mv"] = read * 1e3
    keep_butterflies(settings, found, cases, margins, gate, curves, figures)

    mark = time.monotonic()
    trips = []
    for index, (cell, high, row) in enumerate(corner_cells(bank, stored)):
        rail = row_rail(bank, reads[row])
        for side in (0, 1):
            trip, note = write_trip(cell, side, rail, settings, f"write_{index}_{side}")
            trips.append(trip)
            if note:
                notes.append(note)
    figures["write_trip_mv"] = min(trips) * 1e3
    seconds["write"] = time.monotonic() - mark
    phases.append(spice.Phase("write trips", seconds["write"]))

    if sleep.unsettled:
        notes.append(f"{sleep.unsettled}; no leakage ratio is printed")
    else:
        figures["leakage_ratio_pct"] = sleep.ratio
    mark = time.monotonic()
    if sleep.lost:
        notes.append("the bank loses bits at the full supply, so no drv is printed")
    else:
        drv, gain, top, why = retention(bank, stored, settings, sleep.vd)
        if why:
            notes.append(why)
        elif abs(top - sleep.vd) > RAIL_AGREEMENT * sleep.vd:
            notes.append(f"the reduced retention deck's rail is {top:.4g} V against the bank's {sleep.vd:.4g} V at "
                         f"{settings.vdd:g} V")
        if why:
            pass
        elif drv is None:
            notes.append("the reduced retention deck loses its bit at the full supply, so no drv is printed")
        else:
            figures["drv_mv"] = drv * 1e3
            notes.append(f"retention: the mirror stands for {gain:.1f} cells beside the one simulated, against "
                         f"{len(bank.cells) - 1} in the bank")
    seconds["retention"] = time.monotonic() - mark
    phases.append(spice.Phase("retention", seconds["retention"]))
    return Result(figures, notes, seconds, 1, sleep.vd, sleep.rail, sleep.lost, supply=supply, method=method,
                  resolution=resolution, phases=phases)


def describe(found):
    """Notes on a sleep point taken from the rail's current."""
    lines = []
    if found.at_supply:
        lines.append(f"sleep point: rail current, positive beyond its resolution at every accepted step, so the rail "
                     f"rises to vdd ({found.volts:.4g} V)")
    else:
        step = found.step
        lines.append(f"sleep point: rail current, Vd {found.volts:.4f} V, extrapolated current {step.zero:.4g} A, "
                     f"resolution {step.resolution:.3g} A, check at a hundredth of gmin {found.check:.4g} A")
    if len(found.windows) > 1:
        lines.append("sleep point: 1 mV steps from " + ", then ".join(f"{start:.4g} to {stop:.4g} V" for start, stop
                                                                      in found.windows))
    for step in found.rejected:
        lines.append(f"sleep point: step at {step.volts:.4f} V rejected, since cells {', '.join(step.left)} left "
                     "their stored branch")
    return lines


def report(figures, names=FIGURES):
    missing = [name for name in names if name not in figures]
    lines = [f"{name} = {figures[name]:.4g}" for name in names if name in figures]
    return "\n".join(lines) + "\n", missing


def main(options):
    started = time.monotonic()
    settings = cell_bench.setup(options, default_folder="build/runs/static")
    if not options.testbench:
        raise StaticError("no testbench netlist: give --testbench")
    if getattr(options, "reduced", None):
        reduce.check(settings.netlist, options.reduced)
    result = measure(settings, options.testbench)
    names = SAMPLE_FIGURES if sampled(settings.header) else FIGURES
    text, missing = report(result.figures, names)
    sys.stdout.write(text)
    for note in result.notes:
        print(f"footer: note: {note}", file=sys.stderr)
    result.seconds["total"] = time.monotonic() - started
    settings.folder.mkdir(parents=True, exist_ok=True)
    (settings.folder / "static.json").write_text(json.dumps(dataclasses.asdict(result), indent=1) + "\n")
    timing = ", ".join(f"{key} {value:.1f} s" for key, value in result.seconds.items())
    print(f"footer: static bench: {result.loads} bank load, {timing}", file=sys.stderr)
    spice.report_phases(result.phases)
    if missing:
        print(f"footer: {', '.join(missing)} not printed", file=sys.stderr)
    return 0
