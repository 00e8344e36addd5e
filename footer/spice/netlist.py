"""A SPICE netlist reader for the cells that the benches measure."""

import dataclasses
import re
from pathlib import Path

from .. import kits
from ..errors import FooterError

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*")
TOKEN = re.compile(r"""(?:[^\s{'"]+|\{[^}]*\}|'[^']*'|"[^"]*")+""")
# the devices of every kit in the table
KIT_PREFIXES = tuple(kit.prefix for kit in kits.KITS.values())
KIT_TRANSISTOR = re.compile("|".join(f"(?:{kit.transistor})" for kit in kits.KITS.values()), re.I)
KIT_LIBRARIES = " or ".join(kit.primitives for kit in kits.KITS.values())
GROUND = ("0", "gnd")

DOT_CARDS = {
    ".subckt", ".ends", ".include", ".inc", ".lib", ".endl", ".param", ".option", ".options", ".global", ".temp",
    ".nodeset", ".ic", ".end", ".dc", ".op", ".tran", ".ac", ".save", ".print", ".meas", ".measure", ".model",
    ".func", ".csparam", ".control", ".endc", ".title",
}

# node count of each element letter; None where it depends on the line
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "e": None, "g": None, "m": 4, "x": None}


class NetlistError(FooterError):
    pass


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str | None = None
    value: str | None = None
    params: dict = dataclasses.field(default_factory=dict)
    where: str = ""

    @property
    def kind(self):
        return self.name[0].lower()

    @property
    def polarity(self):
        """'n' or 'p' for a transistor, None for anything else."""
        if self.kind not in "mx" or not self.model:
            return None
        model = self.model.lower()
        if self.kind == "x" and not KIT_TRANSISTOR.fullmatch(model):
            return None
        if "nfet" in model or "nmos" in model:
            return "n"
        if "pfet" in model or "pmos" in model:
            return "p"
        return None

    def text(self, name=None, nodes=None):
        words = [name or self.name, *(self.nodes if nodes is None else nodes)]
        words += [word for word in (self.model, self.value) if word]
        words += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)


@dataclasses.dataclass
class Card:
    keyword: str
    words: list
    where: str


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    params: dict = dataclasses.field(default_factory=dict)
    elements: list = dataclasses.field(default_factory=list)
    where: str = ""


@dataclasses.dataclass
class Netlist:
    path: str
    subcircuits: dict
    elements: list
    cards: list

    def subcircuit(self, name):
        try:
            return self.subcircuits[name.lower()]
        except KeyError:
            known = ", ".join(part.name for part in self.subcircuits.values()) or "none"
            raise NetlistError(f"{self.path}: no .subckt {name} (found: {known})") from None


def number(word):
    """A SPICE number's value, or None for an expression or a name."""
    match = NUMBER.fullmatch(word.strip().lower())
    return float(match[1]) * SCALES[match[2]] if match else None


def read(path, title=False):
    return parse(read_text(path), str(path), title)


def read_text(path, error=NetlistError):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such netlist") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not a text file") from None


def parse(text, path="<netlist>", title=False):
    subcircuits, elements, cards = {}, [], []
    current = None
    seen = False
    for number_, line in _logical_lines(text, path, title):
        where = f"{path}:{number_}"
        words = TOKEN.findall(re.sub(r"\s*=\s*", "=", line))
        if not words:
            continue
        head = words[0].lower()
        seen = True
        if head.startswith("."):
            if head not in DOT_CARDS:
                raise NetlistError(f"{where}: unknown card {words[0]}")
            if head == ".end":
                break
            if head == ".subckt":
                if current:
                    raise NetlistError(f"{where}: .subckt inside .subckt {current.name} ({current.where})")
                current = _subcircuit(words, where)
                if current.name.lower() in subcircuits:
                    raise NetlistError(f"{where}: .subckt {current.name} is defined twice")
            elif head == ".ends":
                if not current:
                    raise NetlistError(f"{where}: .ends without .subckt")
                if len(words) > 1 and words[1].lower() != current.name.lower():
                    raise NetlistError(f"{where}: .ends {words[1]} closes .subckt {current.name}")
                subcircuits[current.name.lower()] = current
                current = None
            else:
                cards.append(Card(head, words[1:], where))
            continue
        (current.elements if current else elements).append(_element(words, where))
    if current:
        raise NetlistError(f"{current.where}: .subckt {current.name} has no .ends")
    if not seen:
        raise NetlistError(f"{path}:1: the netlist is empty")
    netlist = Netlist(path, subcircuits, elements, cards)
    _check_instances(netlist)
    return netlist


def _logical_lines(text, path, title):
    """(first line number, text) of each statement, with continuations joined and comments removed."""
    pending, start, in_control = None, 0, False
    lines = text.splitlines()
    for index, raw in enumerate(lines, 1):
        if title and index == 1:
            continue
        line = _uncommented(raw)
        stripped = line.strip()
        if in_control:
            in_control = not stripped.lower().startswith(".endc")
            continue
        if not stripped:
            continue
        if stripped.startswith("+"):
            if pending is None:
                raise NetlistError(f"{path}:{index}: continuation line with nothing to continue")
            pending += " " + stripped[1:]
            continue
        if pending is not None:
            yield start, pending
        if stripped.lower().startswith(".control"):
            pending, in_control = None, True
            continue
        pending, start = stripped, index
    if in_control:
        raise NetlistError(f"{path}:{len(lines)}: .control has no .endc")
    if pending is not None:
        yield start, pending


def _uncommented(line):
    if line.lstrip().startswith("*"):
        return ""
    line = line.split(";", 1)[0]
    return re.split(r"\s\$", line, maxsplit=1)[0]


def _subcircuit(words, where):
    if len(words) < 2:
        raise NetlistError(f"{where}: .subckt without a name")
    ports, params = [], {}
    for word in words[2:]:
        if word.lower() == "params:":
            continue
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"{where}: port {word} after the parameters of .subckt {words[1]}")
        else:
            ports.append(word.lower())
    return Subcircuit(words[1], ports, params, [], where)


def _element(words, where):
    name, rest = words[0], words[1:]
    kind = name[0].lower()
    if kind not in NODE_COUNTS or not re.fullmatch(r"[\w\[\]<>.:/#!$-]+", name):
        raise NetlistError(f"{where}: unknown element {name}")
    positional = [word for word in rest if "=" not in word or word.startswith(("{", "'"))]
    params = {}
    for word in rest:
        if "=" in word and not word.startswith(("{", "'")):
            key, _, value = word.partition("=")
            if not key:
                raise NetlistError(f"{where}: {name} has a parameter without a name")
            params[key.lower()] = value
    if kind in "xm":
        return _device(name, positional, params, where)
    count = NODE_COUNTS[kind]
    if count is None:
        behavioural = {"vol", "cur", "value"} & set(params) or positional[2:3] and positional[2].lower().startswith(("value", "table", "poly"))
        count = 2 if behavioural else 4
    if len(positional) < count:
        raise NetlistError(f"{where}: {name} has {len(positional)} nodes where it takes {count}")
    if kind in "rcld" and len(positional) == count:
        raise NetlistError(f"{where}: {name} has no {'model' if kind == 'd' else 'value'}")
    nodes, tail = [node.lower() for node in positional[:count]], positional[count:]
    if kind in "rcl":
        first = tail[0]
        if number(first) is not None or first.startswith(("{", "'")):
            if len(tail) > 1:
                raise NetlistError(f"{where}: {name} has {' '.join(tail[1:])} after its value {first}")
            return Element(name, nodes, None, first, params, where)
        if not re.fullmatch(r"[a-z_][\w.]*", first, re.I) or len(tail) > 2:
            raise NetlistError(f"{where}: {name} has neither a value nor a model in {' '.join(tail)}")
        return Element(name, nodes, first, " ".join(tail[1:]) or None, params, where)
    if kind == "d":
        return Element(name, nodes, tail[0], " ".join(tail[1:]) or None, params, where)
    return Element(name, nodes, None, " ".join(tail) or None, params, where)


def _device(name, positional, params, where):
    if not positional:
        raise NetlistError(f"{where}: {name} has no nodes and no model")
    model, nodes = positional[-1], positional[:-1]
    if name[0].lower() == "m" and len(nodes) != 4:
        raise NetlistError(f"{where}: {name} has {len(nodes)} nodes where a MOSFET takes 4")
    if KIT_TRANSISTOR.fullmatch(model) and len(nodes) != 4:
        raise NetlistError(f"{where}: {name} has {len(nodes)} nodes where {model} takes 4")
    if not nodes:
        raise NetlistError(f"{where}: {name} has no nodes")
    return Element(name, [node.lower() for node in nodes], model, None, params, where)


def _check_instances(netlist):
    parts = [*netlist.subcircuits.values(), Subcircuit("", [], {}, netlist.elements)]
    for part in parts:
        for element in part.elements:
            if element.kind != "x":
                continue
            called = netlist.subcircuits.get(element.model.lower())
            if called and len(called.ports) != len(element.nodes):
                raise NetlistError(f"{element.where}: {element.name} has {len(element.nodes)} nodes where "
                                   f"{called.name} takes {len(called.ports)}")


def globals_of(netlist):
    return {*GROUND, *(word.lower() for card in netlist.cards if card.keyword == ".global" for word in card.words)}


def flatten(netlist, name):
    """The subcircuit with every instance of another subcircuit of the netlist written out, as a new Subcircuit.

    Inner nodes take ngspice's hierarchical names (x00.q for node q of instance x00)."""
    top = netlist.subcircuit(name)
    flat = Subcircuit(top.name, list(top.ports), dict(top.params), [], top.where)
    _expand(netlist, top, {port: port for port in top.ports}, "", flat.elements, [top.name.lower()], globals_of(netlist))
    return flat


def _expand(netlist, part, nodes, prefix, out, stack, shared):
    def node(name):
        if name in nodes:
            return nodes[name]
        return name if name.lower() in shared else prefix + name

    for element in part.elements:
        called = netlist.subcircuits.get(element.model.lower()) if element.kind == "x" else None
        if called is None:
            if element.kind == "x" and not element.model.lower().startswith(KIT_PREFIXES):
                raise NetlistError(f"{element.where}: {element.name} calls {element.model}, which is neither in "
                                   f"{netlist.path} nor a {' or '.join(KIT_PREFIXES)} device")
            renamed = element.name[0] + prefix + element.name if prefix else element.name
            out.append(dataclasses.replace(element, name=renamed, nodes=[node(one) for one in element.nodes]))
            continue
        if called.name.lower() in stack:
            raise NetlistError(f"{element.where}: {called.name} contains itself")
        inner = dict(zip(called.ports, (node(one) for one in element.nodes)))
        _expand(netlist, called, inner, f"{prefix}{element.name.lower()}.", out, [*stack, called.name.lower()], shared)
