"""The reduced rc netlist of an extracted bank, on which the bank is signed off."""

import collections
import dataclasses
import hashlib
import re
from pathlib import Path

from ..errors import FooterError
from . import netlist

GROUND_NET = "vss"
SUPPLY_NETS = ("vdd", "vgnd", "vss")
BODY_NETS = {"n": "vss", "p": "vdd"}
# a pair of signal nets keeps its couplings only from this share of the smaller net's capacitance up
SHARE = 0.10
RECORD = re.compile(r"^\* layout (\S+) sha256 ([0-9a-f]{64})$", re.M)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?", re.I)


class ReduceError(FooterError):
    pass


@dataclasses.dataclass
class Summary:
    bodies: int = 0
    grounded: int = 0
    kept: int = 0
    pairs: int = 0
    merged: int = 0
    eliminated: int = 0
    removed: int = 0
    added: int = 0


def net_of(node):
    """Net of a node: Magic names the pieces of a net NET__PIECE."""
    return node.split("__", 1)[0]


def checksum(path):
    path = Path(path)
    if not path.is_file():
        raise ReduceError(f"{path}: no such layout")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def _lines(text, path):
    """(line number, words) of each logical line, comments left out."""
    logical = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not logical:
                raise ReduceError(f"{path}:{number}: a continuation line opens the netlist")
            logical[-1][1].extend(stripped[1:].split())
            continue
        logical.append((number, stripped.split()))
    return logical


def _value(words, where):
    if len(words) != 4 or not NUMBER.fullmatch(words[3]) or float(words[3]) < 0:
        raise ReduceError(f"{where}: expected NAME NODE NODE VALUE, a value of farads or ohms not below 0, found "
                          f"{' '.join(words)}")
    return float(words[3])


def _device(words, where):
    """(nodes, model, parameters) of a subcircuit call."""
    named = [index for index, word in enumerate(words) if "=" in word]
    end = named[0] if named else len(words)
    if end < 3 or any("=" not in word for word in words[end:]):
        raise ReduceError(f"{where}: cannot read the device line {' '.join(words)}")
    return words[1:end - 1], words[end - 1], words[end:]


def totals(capacitors):
    """{net: capacitance of every capacitor with a node on it}, each counted once for the net."""
    found = collections.Counter()
    for first, second, farads in capacitors:
        for net in {net_of(first), net_of(second)}:
            found[net] += farads
    return found


def reduce(text, path="<netlist>"):
    """The reduced netlist's lines and a summary. Every body terminal on a piece of vss moves to the vss port.
    Where the couplings between two signal nets add up to less than SHARE of the smaller net's capacitance, each
    of them becomes one capacitor of its value from each end to vss; couplings to vdd and vgnd stay."""
    logical = _lines(text, path)
    headers = [(number, words) for number, words in logical if words[0].lower() == ".subckt"]
    if len(headers) != 1:
        raise ReduceError(f"{path}: expected one .subckt, found {len(headers)}")
    ports = headers[0][1][2:]
    if GROUND_NET not in ports:
        raise ReduceError(f"{path}: the subcircuit has no {GROUND_NET} port to take the bodies and couplings")

    summary = Summary()
    output, capacitors = [], []
    for number, words in logical:
        where = f"{path}:{number}"
        kind = words[0][0].lower()
        if words[0].lower() in (".subckt", ".ends"):
            output.append(words)
        elif kind == "x":
            nodes, model, parameters = _device(words, where)
            polarity = re.search(r"([np])fet", model, re.I)
            if polarity:
                if len(nodes) != 4:
                    raise ReduceError(f"{where}: transistor {words[0]} has {len(nodes)} nodes, not 4")
                body = net_of(nodes[3])
                wanted = BODY_NETS[polarity[1].lower()]
                if body != wanted:
                    raise ReduceError(f"{where}: the body of {words[0]} is on {nodes[3]}, not on a piece of {wanted}")
                if body == GROUND_NET and nodes[3] != GROUND_NET:
                    nodes = [*nodes[:3], GROUND_NET]
                    summary.bodies += 1
            output.append([words[0], *nodes, model, *parameters])
        elif kind == "r":
            _value(words, where)
            output.append(words)
        elif kind == "c":
            capacitors.append((words[1], words[2], _value(words, where)))
            output.append(("capacitor", words))
        else:
            raise ReduceError(f"{where}: no rule for the line {' '.join(words)}")

    net_totals = totals(capacitors)
    coupled = collections.Counter()
    for first, second, farads in capacitors:
        pair = _pair(first, second)
        if pair:
            coupled[pair] += farads
    weak = {pair for pair, farads in coupled.items()
            if farads < SHARE * min(net_totals[pair[0]], net_totals[pair[1]])}
    summary.pairs = len(weak)

    names = {(entry[1] if isinstance(entry, tuple) else entry)[0].lower() for entry in output}
    lines = []
    for entry in output:
        if not isinstance(entry, tuple):
            lines.append(" ".join(entry))
            continue
        words = entry[1]
        if _pair(words[1], words[2]) not in weak:
            summary.kept += 1
            lines.append(" ".join(words))
            continue
        for end, node in (("a", words[1]), ("b", words[2])):
            name = f"{words[0]}{end}"
            if name.lower() in names:
                raise ReduceError(f"{path}: {name} is taken, so {words[0]} cannot be split")
            names.add(name.lower())
            lines.append(f"{name} {node} {GROUND_NET} {words[3]}")
        summary.grounded += 1
    lines = merge_parallel(lines, summary)

    # vss takes both ends of every grounded coupling, and every other net keeps its own total
    after = totals(_capacitors_of(lines))
    for net, farads in net_totals.items():
        if net != GROUND_NET and abs(after[net] - farads) > 1e-6 * farads:
            raise ReduceError(f"{path}: {net} holds {after[net]:g} F after the reduction against {farads:g} F")
    return eliminate_wiring(lines, ports, summary, path), summary


def merge_parallel(lines, summary):
    """The lines with the capacitors between each pair of nodes summed into the first of them."""
    first, total = {}, collections.Counter()
    for index, line in enumerate(lines):
        words = line.split()
        if words[0][0].lower() == "c":
            pair = frozenset(words[1:3])
            first.setdefault(pair, index)
            total[pair] += float(words[3])
    merged = []
    for index, line in enumerate(lines):
        words = line.split()
        if words[0][0].lower() != "c":
            merged.append(line)
            continue
        pair = frozenset(words[1:3])
        if first[pair] != index:
            summary.merged += 1
            continue
        merged.append(" ".join([*words[:3], f"{total[pair]:.9g}"]) if total[pair] != float(words[3]) else line)
    return merged


def _terminals(words):
    if words[0][0].lower() == "x":
        return _device(words, "")[0]
    return words[1:3]


def eliminate_wiring(lines, ports, summary, path="<netlist>"):
    """The lines with each group of wiring-only nodes (no port, capacitor or device terminal on them, joined by
    resistors) replaced by the resistors that eliminating it leaves between the nodes around it, wherever those
    are no more than the resistors that they replace. A node that holds no charge and feeds no device is a linear
    function of its neighbours at every instant, so the elimination is exact."""
    held = {node for node in ports} | set(netlist.GROUND)
    resistors = []
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() in (".subckt", ".ends"):
            continue
        if words[0][0].lower() == "r":
            resistors.append((index, words[1], words[2], float(words[3])))
        else:
            held.update(_terminals(words))

    touching = collections.defaultdict(list)
    for resistor in resistors:
        for node in resistor[1:3]:
            touching[node].append(resistor)
    free = sorted(node for node in touching if node not in held)
    grouped, removed, added = set(), set(), []
    for start in free:
        if start in grouped:
            continue
        group, stack = [], [start]
        grouped.add(start)
        while stack:
            node = stack.pop()
            group.append(node)
            for _, first, second, _ in touching[node]:
                for other in (first, second):
                    if other not in held and other not in grouped:
                        grouped.add(other)
                        stack.append(other)
        members = set(group)
        own = sorted({resistor for node in group for resistor in touching[node]})
        around = sorted({node for resistor in own for node in resistor[1:3] if node not in members})
        # a zero-ohm resistor has no conductance to eliminate with
        if any(ohms == 0 for *_, ohms in own) or len(around) * (len(around) - 1) // 2 > len(own):
            continue
        removed.update(index for index, *_ in own)
        for first, second, siemens in _star_mesh(own, members):
            added.append((first, second, 1 / siemens))
        summary.eliminated += len(group)

    if not removed:
        return lines
    names = {line.split()[0].lower() for line in lines}
    kept = [line for index, line in enumerate(lines) if index not in removed]
    ends = max(index for index, line in enumerate(kept) if line.split()[0].lower() == ".ends")
    rendered = []
    for number, (first, second, ohms) in enumerate(added):
        name = f"Rj{number}"
        if name.lower() in names:
            raise ReduceError(f"{path}: {name} is taken, so the wiring cannot be eliminated")
        rendered.append(f"{name} {first} {second} {ohms:.12g}")
    summary.removed, summary.added = len(removed), len(added)
    return kept[:ends] + rendered + kept[ends:]


def _star_mesh(resistors, members):
    """[(node, node, siemens)] between the nodes around members once every member is eliminated, the least
    connected first. Every term is positive, so no difference of large conductances is ever taken."""
    conductance = collections.defaultdict(dict)
    for _, first, second, ohms in resistors:
        if first == second:
            continue
        siemens = 1 / ohms
        conductance[first][second] = conductance[first].get(second, 0.0) + siemens
        conductance[second][first] = conductance[second].get(first, 0.0) + siemens
    left = set(members)
    while left:
        node = min(left, key=lambda one: (len(conductance[one]), one))
        left.discard(node)
        neighbours = sorted(conductance.pop(node, {}).items())
        total = sum(siemens for _, siemens in neighbours)
        for other, _ in neighbours:
            del conductance[other][node]
        for index, (first, one) in enumerate(neighbours):
            for second, two in neighbours[index + 1:]:
                siemens = one * two / total
                conductance[first][second] = conductance[first].get(second, 0.0) + siemens
                conductance[second][first] = conductance[second].get(first, 0.0) + siemens
    return [(first, second, siemens) for first in sorted(conductance)
            for second, siemens in sorted(conductance[first].items()) if first < second]


def _pair(first, second):
    """The two signal nets that a capacitor couples, in order, or None."""
    nets = sorted({net_of(first), net_of(second)})
    if len(nets) != 2 or any(net in SUPPLY_NETS or net in ("0", "gnd") for net in nets):
        return None
    return tuple(nets)


def _capacitors_of(lines):
    found = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "c":
            found.append((words[1], words[2], float(words[3])))
    return found


def write(source, layout, target):
    source, layout, target = Path(source), Path(layout), Path(target)
    text = netlist.read_text(source, ReduceError)
    # with the configuration's extracted key set, signoff extract hands back the reduced netlist itself
    if "extracted by Magic" not in text.split("\n", 1)[0]:
        raise ReduceError(f"{source} does not open as Magic's extraction, so it may be a reduced netlist already")
    lines, summary = reduce(text, str(source))
    head = [f"* {source.stem}, reduced from {source} by footer reduce (generated)",
            f"* layout {layout} sha256 {checksum(layout)}"]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(head + lines) + "\n")
    return summary


def recorded(path):
    """(layout, checksum) that a reduced netlist records."""
    path = Path(path)
    if not path.is_file():
        raise ReduceError(f"{path}: no such reduced netlist")
    with path.open(errors="replace") as stream:
        head = "".join(stream.readline() for _ in range(3))
    found = RECORD.search(head)
    if not found:
        raise ReduceError(f"{path} records no layout, so it is no netlist of footer reduce")
    return Path(found[1]), found[2]


def _body(path):
    path = Path(path)
    if not path.is_file():
        raise ReduceError(f"{path}: no such netlist")
    text = path.read_text(errors="replace")
    return [" ".join(line.split()).lower() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def check(netlist, reduced):
    """The layout of a reduced netlist, after checking that the netlist under test is that reduced netlist and that
    the layout has not changed since the reduction. signoff hands the benches a copy without comments, so the
    record is read from the reduced file itself."""
    layout, expected = recorded(reduced)
    if _body(netlist) != _body(reduced):
        raise ReduceError(f"{netlist} is not the reduced netlist {reduced}")
    if not layout.is_file():
        raise ReduceError(f"{reduced} was reduced from {layout}, which is gone")
    if checksum(layout) != expected:
        raise ReduceError(f"{reduced} was reduced from another {layout} than the one there now; remake it with "
                          "make layouts")
    return layout
