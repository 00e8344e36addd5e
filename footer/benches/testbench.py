"""The bank's testbench, read from its xschem netlist: the sources that stand in for the decoder, precharge and
write drivers, the bit-line loads and the rail tie, around one instance of the bank."""

import dataclasses
import re
from pathlib import Path

from ..errors import FooterError
from ..spice import netlist

LINE_PORT = re.compile(r"(wl|bl|blb)\[(\d+)\]")
SINGLE_PORTS = ("wake", "vgnd", "vdd", "vss")
# the tie is open in sleep, so it must pass no more than a femtoampere at vdd
OPEN_OHMS = 1e12


class TestbenchError(FooterError):
    pass


@dataclasses.dataclass
class Testbench:
    path: Path
    instance: str
    model: str
    nodes: list
    elements: list
    supply: str
    wake: str
    tie: str
    tie_ohms: float
    wordlines: dict
    bitlines: dict
    # the pattern testbench's periphery: the source on the precharge pfets' gates, and the source on the gate of
    # each bit line's write driver
    precharge: str | None = None
    drivers: dict = dataclasses.field(default_factory=dict)

    def lines(self, values=None, precharge=None):
        """The testbench's elements as deck lines, with the sources in values given new values.

        precharge, when given, is the value of a resistor rpre_SOURCE that the bench puts between each bit-line
        source and its bit line, so that it can let the bit lines float."""
        values = values or {}
        unknown = set(values) - {element.name.lower() for element in self.elements}
        if unknown:
            raise TestbenchError(f"{self.path}: no element {', '.join(sorted(unknown))} to set")
        bitlines = set(self.bitlines.values()) if precharge else set()
        out = []
        for element in self.elements:
            name = element.name.lower()
            value = values.get(name)
            if value is not None:
                element = dataclasses.replace(element, value=str(value))
            if name in bitlines:
                line = element.nodes[0]
                out += [element.text(nodes=[f"{line}_pre", *element.nodes[1:]]),
                        f"rpre_{name} {line}_pre {line} {precharge}"]
            else:
                out.append(element.text())
        return out

    def sources(self):
        """The supply and every bit-line source, whose currents make up the bank's draw."""
        return [self.supply, *(self.bitlines[key] for key in sorted(self.bitlines))]


def plain(node):
    """The deck's name for a testbench net: ground as 0, and a bus bit without brackets."""
    if node.lower() in netlist.GROUND:
        return "0"
    line = LINE_PORT.fullmatch(node.lower())
    return f"{line[1]}{line[2]}" if line else node.lower()


def read(path, ports_of, periphery=False):
    """The testbench around its one bank, whose ports in order ports_of gives from the bank's subcircuit name.

    With periphery, each bit line has a precharge pfet and a write driver of kit devices in place of a source,
    and the rail needs no tie."""
    path = Path(path)
    source = netlist.read(path)
    banks = [element for element in source.elements
             if element.kind == "x" and not (periphery and element.polarity)]
    if len(banks) != 1:
        raise TestbenchError(f"{path}: the testbench holds {len(banks)} subcircuit instances, where it must hold "
                             "exactly the bank")
    bank = banks[0]
    ports = ports_of(bank.model)
    if len(bank.nodes) != len(ports):
        raise TestbenchError(f"{bank.where}: {bank.name} has {len(bank.nodes)} nodes where the bank {bank.model} "
                             f"has {len(ports)} ports")

    renamed = {}
    for node in {node for element in source.elements for node in element.nodes}:
        renamed.setdefault(plain(node), set()).add(node)
    clashes = [names for names in renamed.values() if len(names) > 1]
    if clashes:
        raise TestbenchError(f"{path}: nets {' and '.join(sorted(clashes[0]))} take the same name in the deck")
    elements = [dataclasses.replace(element, nodes=[plain(node) for node in element.nodes])
                for element in source.elements]
    at = dict(zip(ports, (plain(node) for node in bank.nodes)))

    for port in SINGLE_PORTS:
        if port not in at:
            raise TestbenchError(f"the bank {bank.model} has no port {port}")
    if at["vss"] != "0":
        raise TestbenchError(f"{bank.where}: the bank's vss goes to {at['vss']}, not to ground")

    def driver(node, what):
        found = [element for element in elements if element.kind == "v" and element.nodes == [node, "0"]]
        if len(found) != 1:
            raise TestbenchError(f"{path}: {len(found)} sources from ground drive {what} ({node}), where one must")
        return found[0].name.lower()

    wordlines, bitlines, gates = {}, {}, {}
    for port, node in at.items():
        line = LINE_PORT.fullmatch(port)
        if not line:
            continue
        if line[1] == "wl":
            wordlines[int(line[2])] = driver(node, f"word line {port}")
        elif periphery:
            gates[line[1], int(line[2])] = _periphery(elements, node, port, at["vdd"], path)
        else:
            bitlines[line[1], int(line[2])] = driver(node, f"bit line {port}")

    precharge, drivers = None, {}
    if periphery:
        pulls = {driver(pfet.nodes[1], f"the precharge gate of {port}") for port, (pfet, _) in gates.items()}
        if len(pulls) != 1:
            raise TestbenchError(f"{path}: the precharge pfets have their gates on {len(pulls)} sources, where one "
                                 "must drive them all")
        precharge = pulls.pop()
        drivers = {port: driver(nfet.nodes[1], f"the write driver of {port[0]}[{port[1]}]")
                   for port, (_, nfet) in gates.items()}

    ties = [element for element in elements
            if element.kind == "r" and sorted(element.nodes) == sorted([at["vgnd"], "0"])]
    tie, ohms = None, float("inf")
    if ties or not periphery:
        if len(ties) != 1:
            raise TestbenchError(f"{path}: {len(ties)} resistors tie the rail {at['vgnd']} to ground, where the bench "
                                 "needs one to close")
        tie, ohms = ties[0].name.lower(), netlist.number(ties[0].value or "")
        if ohms is None or ohms < OPEN_OHMS:
            raise TestbenchError(f"{ties[0].where}: the rail tie {ties[0].name} is {ties[0].value} Ohm, which is not "
                                 f"open (at least {OPEN_OHMS:g} Ohm)")

    return Testbench(path, bank.name.lower(), bank.model.lower(), [plain(node) for node in bank.nodes], elements,
                     driver(at["vdd"], "the supply"), driver(at["wake"], "wake"), tie, ohms, wordlines, bitlines,
                     precharge, drivers)


def _periphery(elements, node, port, supply, path):
    """(precharge pfet, write driver nfet) of the bit line on node: a pfet from it to the supply, and an nfet from
    it to ground."""
    touching = [element for element in elements if element.polarity and node in element.nodes[0:3:2]]
    pfets = [element for element in touching if element.polarity == "p" and supply in element.nodes[0:3:2]]
    nfets = [element for element in touching if element.polarity == "n" and "0" in element.nodes[0:3:2]]
    if len(pfets) != 1 or len(nfets) != 1 or len(touching) != 2:
        raise TestbenchError(f"{path}: bit line {port} ({node}) has {len(pfets)} precharge pfets to the supply and "
                             f"{len(nfets)} write drivers to ground among {len(touching)} transistors, where it must have one of each")
    return pfets[0], nfets[0]
