"""The rail's wiring, as a rule per cell and per gated-ground finger taken from the rc extractions of the footer and
the 2x2 cells, which the sizing tool adds to its devices."""

import dataclasses
import json
import warnings
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

from .. import kits
from ..errors import FooterError
from ..spice import netlist

RAIL, GROUND, GATE = "vgnd", "vss", "wake"
KIT = kits.kit()
FINGER_MODEL = KIT.model(KIT.devices["gated_ground"])
PULL_DOWN_MODEL = KIT.model(KIT.devices["pull_down"])
CELLS_IN_TILE = 4
MET2_OHMS_PER_SQUARE = KIT.met2_ohms_per_square
MET2 = KIT.met2
KEYS = ("cell_farads", "finger_farads", "drain_ohms", "source_ohms", "strap_ohms")


class WiringError(FooterError):
    pass


@dataclasses.dataclass(frozen=True)
class Wiring:
    """cell_farads and finger_farads are the rail's wiring capacitance for one cell and one finger; drain_ohms and
    source_ohms the rail and ground wiring of one finger, which the fingers share in parallel; strap_ohms the rail
    strap along one cell, which the columns share."""

    cell_farads: float = 0.0
    finger_farads: float = 0.0
    drain_ohms: float = 0.0
    source_ohms: float = 0.0
    strap_ohms: float = 0.0

    def capacitance(self, bank, fingers):
        return bank.cells * self.cell_farads + fingers * self.finger_farads

    def series(self, fingers):
        """(rail side, ground side) ohms of the whole gated-ground device."""
        if fingers <= 0:
            return 0.0, 0.0
        return self.drain_ohms / fingers, self.source_ohms / fingers

    def line(self, bank):
        """Resistance of the straps from the footer to the far row, every column in parallel."""
        return self.strap_ohms * bank.rows / bank.columns


NONE = Wiring()


def load(path):
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except FileNotFoundError:
        raise WiringError(f"{path}: no such wiring file") from None
    except json.JSONDecodeError as error:
        raise WiringError(f"{path}: not valid JSON ({error})") from None
    values = found.get("wiring") if isinstance(found, dict) else None
    if not isinstance(values, dict):
        raise WiringError(f"{path}: no wiring table")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise WiringError(f"{path}: the wiring lacks {', '.join(missing)}")
    wrong = [key for key in KEYS if isinstance(values[key], bool) or not isinstance(values[key], (int, float))
             or not np.isfinite(values[key]) or values[key] < 0]
    if wrong:
        raise WiringError(f"{path}: {', '.join(wrong)} is not a number of 0 or more")
    return Wiring(**{key: float(values[key]) for key in KEYS})


def write(wiring, path, command, sources):
    text = {"generated": f"by `{command}` from {', '.join(str(source) for source in sources)}; edit the tool, "
                         "not this file",
            "wiring": {key: float(f"{getattr(wiring, key):.4g}") for key in KEYS}}
    Path(path).write_text(json.dumps(text, indent=2) + "\n")


def _net(node):
    return node.split("__", 1)[0]


def _subcircuit(path, name):
    found = netlist.read(path)
    return found.subcircuit(name)


def _capacitance(cell, net):
    total = 0.0
    for element in cell.elements:
        if element.kind != "c" or not any(_net(node) == net for node in element.nodes):
            continue
        if all(_net(node) == net for node in element.nodes):
            continue
        value = netlist.number(element.value or "")
        if value is None:
            raise WiringError(f"{element.where}: capacitor {element.name} has no value")
        total += value
    return total


def spread_resistance(cell, net, terminals, port):
    """Resistance that the wiring of net adds for a current shared equally by the terminal nodes and gathered at the
    port: the mean voltage of the terminals for 1 A in all."""
    if not terminals:
        raise WiringError(f"{cell.name}: no terminal on {net}")
    resistors = []
    for element in cell.elements:
        if element.kind != "r" or not all(_net(node) == net for node in element.nodes):
            continue
        value = netlist.number(element.value or "")
        if value is None or value <= 0:
            raise WiringError(f"{element.where}: resistor {element.name} has no value above 0")
        resistors.append((*element.nodes, value))
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)} | set(terminals) | {port})
    index = {node: number for number, node in enumerate(nodes)}
    rows, columns, values = [], [], []
    for first, second, ohms in resistors:
        one, other = index[first], index[second]
        rows += [one, other, one, other]
        columns += [one, other, other, one]
        values += [1 / ohms, 1 / ohms, -1 / ohms, -1 / ohms]
    conductance = sparse.csr_matrix((values, (rows, columns)), shape=(len(nodes), len(nodes)))
    kept = [number for number in range(len(nodes)) if number != index[port]]
    reduced = conductance[kept][:, kept].tocsc()
    injected = np.zeros(len(kept))
    where = {node: position for position, node in enumerate(kept)}
    for terminal in terminals:
        if terminal == port:
            continue
        injected[where[index[terminal]]] += 1 / len(terminals)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", sparse_linalg.MatrixRankWarning)
        volts = sparse_linalg.spsolve(reduced, injected)
    if not np.all(np.isfinite(volts)):
        raise WiringError(f"{cell.name}: a {net} terminal has no path to the port {port}")
    return float(np.mean([0.0 if terminal == port else volts[where[index[terminal]]] for terminal in terminals]))


def fingers_of(cell):
    """[(rail node, ground node)] of each gated-ground finger: a kit nfet gated by wake between the rail and ground."""
    found = []
    for element in cell.elements:
        if element.kind != "x" or (element.model or "").lower() != FINGER_MODEL:
            continue
        drain, gate, source = element.nodes[:3]
        if _net(gate) != GATE:
            continue
        ends = {_net(drain): drain, _net(source): source}
        if set(ends) != {RAIL, GROUND}:
            raise WiringError(f"{element.where}: finger {element.name} does not run from {RAIL} to {GROUND}")
        found.append((ends[RAIL], ends[GROUND]))
    if not found:
        raise WiringError(f"{cell.name}: no gated-ground finger (a {FINGER_MODEL} gated by {GATE})")
    return found


def pull_downs(cell):
    count = sum(1 for element in cell.elements if element.kind == "x" and (element.model or "").lower() == PULL_DOWN_MODEL
                and any(_net(node) == RAIL for node in element.nodes[:3]))
    if count != 2 * CELLS_IN_TILE:
        raise WiringError(f"{cell.name}: {count} pull-downs on {RAIL}, not the {2 * CELLS_IN_TILE} of a 2x2 tile")
    return count


def strap_ohms(gds, cell="bitcell"):
    """met2 sheet resistance times the squares of the cell's rail strap: the full-height met2 line through the cell's
    middle."""
    import klayout.db as db

    path = Path(gds)
    if not path.is_file():
        raise WiringError(f"{path}: no such layout")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise WiringError(f"{path}: no cell {cell}")
    box = top.bbox()
    layer = layout.find_layer(*MET2)
    shapes = [] if layer is None else [shape.bbox() for shape in top.shapes(layer).each()]
    middle = box.center().x
    straps = [shape for shape in shapes if shape.bottom <= box.bottom and shape.top >= box.top
              and shape.left < middle < shape.right]
    if len(straps) != 1:
        raise WiringError(f"{path}: {len(straps)} full-height met2 lines through the middle of {cell}, not one")
    return MET2_OHMS_PER_SQUARE * box.height() / straps[0].width()


def measure(footer_path, tile_path, gds, footer_name="footer", tile_name="bitcell_2x2"):
    footer = _subcircuit(footer_path, footer_name)
    tile = _subcircuit(tile_path, tile_name)
    for cell in (footer, tile):
        missing = [port for port in (RAIL, GROUND) if port not in cell.ports]
        if missing:
            raise WiringError(f"{cell.name}: no port {', '.join(missing)}")
    pull_downs(tile)
    fingers = fingers_of(footer)
    count = len(fingers)
    drain = spread_resistance(footer, RAIL, [rail for rail, _ in fingers], RAIL)
    source = spread_resistance(footer, GROUND, [ground for _, ground in fingers], GROUND)
    return Wiring(cell_farads=_capacitance(tile, RAIL) / CELLS_IN_TILE,
                  finger_farads=_capacitance(footer, RAIL) / count,
                  drain_ohms=drain * count, source_ohms=source * count, strap_ohms=strap_ohms(gds))
