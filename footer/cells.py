"""6T cells found by their cross-coupled pairs, and the circuits cut from them."""

import dataclasses
import re
from collections import defaultdict

from .errors import FooterError
from .netlist import GROUND, Element, number

# Magic's extraction ties floating metal to ground through 1e15 ohm so that ngspice finds a DC path. Such a
# resistor is not wiring, so only resistors below this join the nets on their two ends.
WIRE_OHMS = 1e6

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
        raise CellError(f"{subcircuit.where}: .subckt {subcircuit.name} holds no sky130_fd_pr transistor")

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
    return [_cell(first, second, by_channel, nets, ports, ground, parasitics, subcircuit) for first, second in pairs]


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


def _cell(first, second, by_channel, nets, ports, ground, wiring, subcircuit):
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
    # a shared net keeps only the wiring between the cell's own device terminals, and the rest of it is its port.
    # Each terminal's segments to the rest are then in parallel and become one resistor to the port, its contact
    # and spreading resistance. With the whole word line, bit lines and rails, every cell of an rc bank would be
    # distinct and carry the bank's meshes into each cut deck
    terminals = {node for device in devices for node in device.element.nodes} - set(ports.values())
    shared = {root for root in own if root in ports or root == ground}
    parasitics, chosen = [], set()
    conductance = defaultdict(float)
    candidates = [element for root in sorted(own - shared, key=nets.order.get) for element in wiring.by_net.get(root, [])]
    candidates += [element for terminal in sorted(terminals, key=nets.order.get) for element in wiring.by_node.get(terminal, [])]
    for element in candidates:
        ends = element.nodes[:2]
        if id(element) in chosen or not all(nets.root(node) in own for node in ends):
            continue
        chosen.add(id(element))
        inside = [node in terminals for node in ends]
        if not all(nets.root(node) in shared for node in ends) or all(inside):
            parasitics.append(element)
        elif any(inside) and element.kind == "r" and not element.model and nets.root(ends[0]) == nets.root(ends[1]):
            ohms = number(element.value.split()[0]) if element.value else None
            if not ohms or ohms <= 0:
                raise CellError(f"{element.where}: cannot read the value of {element.name}")
            conductance[ends[inside.index(True)]] += 1 / ohms
        elif any(inside):
            parasitics.append(element)
    for terminal in sorted(conductance, key=nets.order.get):
        port = ports[nets.root(terminal)]
        parasitics.append(Element(f"Rport_{safe(terminal)}", [terminal, port], value=f"{1 / conductance[terminal]:.4g}",
                                  where=subcircuit.where))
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
