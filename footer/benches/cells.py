"""6T cells found by their cross-coupled pairs, and the circuits cut from them."""

import dataclasses
import re
from collections import defaultdict

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

from ..errors import FooterError
from ..spice.netlist import GROUND, KIT_LIBRARIES, Element, number

# Magic's extraction ties floating metal to ground through 1e15 ohm so that ngspice finds a DC path. Such a
# resistor is not wiring, so only resistors below this join the nets on their two ends.
WIRE_OHMS = 1e6
# a branch of a reduced mesh below this is left open
LEAST_SIEMENS = 1e-12

ROLES = ("pull-down", "pull-up", "access")


class CellError(FooterError):
    pass


class Nets:
    """Nets joined by wiring resistors, each named by its first port or else its first node."""

    def __init__(self, subcircuit):
        self.parent = {}
        self.order = {}
        for port in subcircuit.ports:
            self.add(port)
        for element in subcircuit.elements:
            for node in element.nodes:
                self.add(node)
        for element in subcircuit.elements:
            if is_wire(element):
                self.join(*element.nodes[:2])

    def add(self, node):
        if node not in self.parent:
            self.parent[node] = node
            self.order[node] = len(self.order)

    def root(self, node):
        parent = self.parent
        top = node
        while parent[top] != top:
            top = parent[top]
        while parent[node] != top:
            parent[node], node = top, parent[node]
        return top

    def join(self, a, b):
        a, b = self.root(a), self.root(b)
        if a != b:
            first, second = sorted((a, b), key=self.order.get)
            self.parent[second] = first

    def pieces(self):
        found = defaultdict(list)
        for node in self.parent:
            found[self.root(node)].append(node)
        return found


class Meshes:
    """The resistor mesh of each port's net, reduced on request to a few of its pieces and the port."""

    def __init__(self, subcircuit, nets, ports):
        self.ports = ports
        self.edges = defaultdict(list)
        for element in subcircuit.elements:
            if element.kind != "r" or element.model or len(element.nodes) < 2:
                continue
            first, second = element.nodes[:2]
            root = nets.root(first)
            if root in ports and nets.root(second) == root and first != second:
                ohms = number(element.value.split()[0]) if element.value else None
                if not ohms or ohms <= 0:
                    raise CellError(f"{element.where}: cannot read the value of {element.name}")
                self.edges[root].append((first, second, 1 / ohms))
        self.factors = {}
        self.columns = {}

    def _factor(self, root):
        if root not in self.factors:
            port = self.ports[root]
            index = {}
            for first, second, _ in self.edges[root]:
                for node in (first, second):
                    if node != port:
                        index.setdefault(node, len(index))
            rows, columns, values = [], [], []
            for first, second, conductance in self.edges[root]:
                ends = [index.get(node) for node in (first, second)]
                for one, other in (ends, ends[::-1]):
                    if one is not None:
                        rows.append(one)
                        columns.append(one)
                        values.append(conductance)
                        if other is not None:
                            rows.append(one)
                            columns.append(other)
                            values.append(-conductance)
            size = len(index)
            matrix = coo_matrix((np.array(values), (rows, columns)), shape=(size, size)).tocsc()
            try:
                self.factors[root] = (index, splu(matrix))
            except RuntimeError:
                raise CellError(f"the wiring of {port} does not reach its port everywhere") from None
        return self.factors[root]

    def reduced(self, root, terminals):
        """[(node, node, ohms)]: the net's wiring as seen from the terminals with the port held, exact at DC while
        no other device draws current from the net."""
        port = self.ports[root]
        index, factor = self._factor(root)
        missing = [node for node in terminals if node not in index]
        if missing:
            raise CellError(f"{missing[0]} is on {port} but on none of its wiring")
        for node in terminals:
            if node not in self.columns:
                unit = np.zeros(len(index))
                unit[index[node]] = 1.0
                self.columns[node] = factor.solve(unit)
        resistance = np.array([[self.columns[node][index[other]] for other in terminals] for node in terminals])
        conductance = np.linalg.inv(resistance)
        found = []
        for one, node in enumerate(terminals):
            to_port = conductance[one].sum()
            if to_port > LEAST_SIEMENS:
                found.append((node, port, 1 / to_port))
            for other in range(one + 1, len(terminals)):
                if -conductance[one, other] > LEAST_SIEMENS:
                    found.append((node, terminals[other], -1 / conductance[one, other]))
        return found


def is_wire(element):
    if element.kind != "r" or element.model:
        return False
    ohms = number(element.value.split()[0]) if element.value else None
    if ohms is None:
        raise CellError(f"{element.where}: cannot read the value of {element.name}")
    return ohms < WIRE_OHMS


@dataclasses.dataclass
class Transistor:
    element: object
    polarity: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def channel(self):
        return {self.drain, self.source}

    def far_end(self, net):
        return self.source if self.drain == net else self.drain


@dataclasses.dataclass
class Half:
    storage: str
    pull_down: list
    pull_up: list
    access: list
    bitline: str | None = None
    wordline: str | None = None
    ground: str | None = None
    supply: str | None = None
    label: str = ""

    def devices(self):
        return [*self.pull_down, *self.pull_up, *self.access]


@dataclasses.dataclass
class Cell:
    halves: tuple
    elements: list
    nets: Nets
    ports: dict
    ground: str | None
    terminals: set = dataclasses.field(default_factory=set)

    @property
    def name(self):
        wordline = self.halves[0].wordline
        return f"{self.ports.get(wordline, f'net {wordline}')} {'/'.join(half.label for half in self.halves)}"

    def local(self, node):
        """The node as the cell's own circuits take it: a piece of a shared net that no device of the cell touches
        is that net's port."""
        root = self.nets.root(node)
        if root in self.ports and node not in self.terminals:
            return self.ports[root]
        return node

    def pieces(self, half):
        """Every node of the half's storage net, each piece of it that wiring resistors join."""
        return list(self.nets.pieces()[half.storage])

    def output(self, half):
        """The storage piece on the drain of the half's pull-down: the inverter's own output."""
        device = half.pull_down[0]
        return next(node for node in device.element.nodes[0:3:2] if self.nets.root(node) == half.storage)

    def loop_output(self, half):
        """The storage piece on the gate of the other half's pull-down: the half's output as the loop sees it.

        Read current through the storage net's wiring drops a few millivolts between the two."""
        other = next(one for one in self.halves if one is not half)
        return other.pull_down[0].element.nodes[1]

    def driven(self):
        """{net: roles} for the nets that a bench must drive, each net named by its root."""
        roles = {}
        for index, half in enumerate(self.halves):
            roles.setdefault(half.bitline, set()).add(f"bitline{index}")
            roles.setdefault(half.wordline, set()).add("wordline")
            roles.setdefault(half.ground, set()).add("ground")
            roles.setdefault(half.supply, set()).add("supply")
            for device in [*half.pull_down, *half.access]:
                roles.setdefault(device.body, set()).add("nbody")
            for device in half.pull_up:
                roles.setdefault(device.body, set()).add("pbody")
        return roles


def transistors(subcircuit, nets):
    found = []
    for element in subcircuit.elements:
        if element.polarity:
            drain, gate, source, body = (nets.root(node) for node in element.nodes)
            found.append(Transistor(element, element.polarity, drain, gate, source, body))
    return found


def find(subcircuit):
    """Every 6T cell of a subcircuit, found by structure alone."""
    nets = Nets(subcircuit)
    devices = transistors(subcircuit, nets)
    if not devices:
        raise CellError(f"{subcircuit.where}: .subckt {subcircuit.name} holds no {KIT_LIBRARIES} transistor")

    by_gate_and_channel = set()
    by_channel = defaultdict(list)
    for device in devices:
        for end in device.channel:
            by_gate_and_channel.add((device.gate, end))
            by_channel[end].append(device)

    pairs = []
    seen = set()
    for device in devices:
        for end in sorted(device.channel, key=nets.order.get):
            pair = frozenset((device.gate, end))
            if end != device.gate and (end, device.gate) in by_gate_and_channel and pair not in seen:
                seen.add(pair)
                pairs.append((end, device.gate))
    if not pairs:
        raise CellError(f"{subcircuit.where}: .subckt {subcircuit.name} holds no cross-coupled pair of nets")

    ports = {}
    for port in subcircuit.ports:
        ports.setdefault(nets.root(port), port)
    ground = next((nets.root(node) for node in nets.parent if node.lower() in GROUND), None)
    parasitics = _parasitics(subcircuit, nets)
    meshes = Meshes(subcircuit, nets, ports)
    return [_cell(first, second, by_channel, nets, ports, ground, parasitics, meshes, subcircuit)
            for first, second in pairs]


@dataclasses.dataclass
class _Parasitics:
    by_net: dict
    by_node: dict
    place: dict


def _parasitics(subcircuit, nets):
    """The wiring elements by the net and by the node they touch, and every element's place in the netlist."""
    by_net, by_node = defaultdict(list), defaultdict(list)
    for element in subcircuit.elements:
        if element.kind in "rc" and not element.model:
            for root in {nets.root(node) for node in element.nodes[:2]}:
                by_net[root].append(element)
            for node in set(element.nodes[:2]):
                by_node[node].append(element)
    return _Parasitics(by_net, by_node, {id(element): index for index, element in enumerate(subcircuit.elements)})


def _cell(first, second, by_channel, nets, ports, ground, wiring, meshes, subcircuit):
    halves = [_half(first, second, by_channel, nets, ports), _half(second, first, by_channel, nets, ports)]
    order = {port: index for index, port in enumerate(subcircuit.ports)}
    halves.sort(key=lambda half: (half.bitline not in ports, order.get(ports.get(half.bitline), 0), nets.order[half.storage]))
    storage = " and ".join(f"net {half.storage}" for half in halves)
    for half in halves:
        for role, devices in zip(ROLES, (half.pull_down, half.pull_up, half.access)):
            if not devices:
                raise CellError(f"{subcircuit.where}: the cell on {storage} has no {role} in the half on {half.label}")

    devices = [device for half in halves for device in half.devices()]
    own = {half.storage for half in halves} | {node for device in devices for node in (device.drain, device.source, device.gate, device.body)}
    if ground:
        own.add(ground)
    for half in halves:
        _rails(half, nets, storage, subcircuit)
    # each shared net's wiring is reduced to resistors among the cell's own terminals on it and its port, exact at
    # DC while no other cell draws current from it. With the whole word line, bit lines and rails, every cell of an
    # rc bank would carry the bank's meshes into each cut deck
    terminals = {node for device in devices for node in device.element.nodes} - set(ports.values())
    shared = {root for root in own if root in ports}
    parasitics, chosen = [], set()
    candidates = [element for root in sorted(own - shared, key=nets.order.get) for element in wiring.by_net.get(root, [])]
    candidates += [element for terminal in sorted(terminals, key=nets.order.get) for element in wiring.by_node.get(terminal, [])]
    for element in candidates:
        ends = element.nodes[:2]
        if id(element) in chosen or not all(nets.root(node) in own for node in ends):
            continue
        chosen.add(id(element))
        roots = {nets.root(node) for node in ends}
        if not roots <= shared:
            parasitics.append(element)
        elif not (element.kind == "r" and len(roots) == 1) and any(node in terminals for node in ends):
            parasitics.append(element)
    for root in sorted(shared, key=nets.order.get):
        touching = sorted((node for node in terminals if nets.root(node) == root), key=nets.order.get)
        if not touching:
            continue
        for first, second, ohms in meshes.reduced(root, touching):
            kind = "Rport" if second == ports[root] else "Rmesh"
            parasitics.append(Element(f"{kind}_{safe(first)}" + ("" if kind == "Rport" else f"_{safe(second)}"),
                                      [first, second], value=f"{ohms:.6g}", where=subcircuit.where))
    parasitics.sort(key=lambda element: wiring.place.get(id(element), len(wiring.place)))
    cell = Cell(tuple(halves), [device.element for device in devices] + parasitics, nets, ports, ground, terminals)
    for net, roles in cell.driven().items():
        if net not in ports and net != ground:
            raise CellError(f"{subcircuit.where}: the cell on {storage} has its {_words(roles)} on net {net}, "
                            f"which reaches no port of {subcircuit.name}")
    return cell


def _half(storage, other, by_channel, nets, ports):
    pull_down, pull_up, access, odd = [], [], [], []
    for device in by_channel[storage]:
        if device.gate == other:
            (pull_down if device.polarity == "n" else pull_up).append(device)
        elif device.gate != storage and device.polarity == "n":
            access.append(device)
        else:
            odd.append(device)
    if odd:
        raise CellError(f"{odd[0].element.where}: {odd[0].element.name} on storage net {storage} is no device of a 6T cell")
    bitlines = {device.far_end(storage) for device in access}
    half = Half(storage, pull_down, pull_up, access)
    if len(bitlines) > 1:
        raise CellError(f"{access[0].element.where}: storage net {storage} has access devices to "
                        f"{len(bitlines)} nets ({', '.join(sorted(bitlines))})")
    if access:
        half.bitline = bitlines.pop()
        half.label = ports.get(half.bitline, f"net {half.bitline}")
        wordlines = {device.gate for device in access}
        if len(wordlines) > 1:
            raise CellError(f"{access[0].element.where}: the access devices of the half on {half.label} have their gates on different nets")
        half.wordline = wordlines.pop()
    else:
        half.label = f"net {storage}"
    return half


def _rails(half, nets, storage, subcircuit):
    for role, devices, attribute in (("pull-down", half.pull_down, "ground"), ("pull-up", half.pull_up, "supply")):
        rails = {device.far_end(half.storage) for device in devices}
        if len(rails) > 1:
            raise CellError(f"{subcircuit.where}: the {role}s of the half on {half.label} of the cell on {storage} "
                            f"reach {len(rails)} rails ({', '.join(sorted(rails))})")
        setattr(half, attribute, rails.pop())


def _words(roles):
    names = {"bitline0": "bit line", "bitline1": "bit line", "wordline": "word line", "ground": "pull-down rail",
             "supply": "pull-up rail", "nbody": "nfet body", "pbody": "pfet body"}
    return " and ".join(sorted({names[role] for role in roles}))


def safe(node):
    return re.sub(r"[^\w]", "_", node)


def render(cell, prefix, voltages, cut=None):
    """The cell's elements as deck lines, with every net given a prefix and the port pieces named for the bench.

    voltages maps each driven net (root) to the node that drives it. cut, when given, maps each half's index to
    the node that takes the gates of its inverter, which opens the loop there."""
    nodes = {}
    taken = set()

    def node(name):
        name = cell.local(name)
        if name.lower() in GROUND:
            return "0"
        if name not in nodes:
            word = f"{prefix}_{safe(name)}"
            while word.lower() in taken:
                word += "_"
            taken.add(word.lower())
            nodes[name] = word
        return nodes[name]

    gates = {}
    if cut:
        for index, half in enumerate(cell.halves):
            for device in [*half.pull_down, *half.pull_up]:
                gates[id(device.element)] = cut[index]

    lines = []
    for element in cell.elements:
        mapped = [node(one) for one in element.nodes]
        if id(element) in gates:
            mapped[1] = gates[id(element)]
        lines.append(element.text(f"{element.name[0]}{prefix}_{safe(element.name)}", mapped))

    for net, driver in voltages.items():
        if net == cell.ground:
            continue
        lines.append(f"R{prefix}_tie_{safe(cell.ports[net])} {node(cell.ports[net])} {driver} 1m")
    return lines, node
