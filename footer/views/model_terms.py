"""Leakage terms that the kit's BSIM4 cards carry for the devices of a bank, read from the model library."""

import argparse
import ast
import dataclasses
import functools
import keyword
import math
import os
import re
import shlex
from pathlib import Path

from .. import kits, sizes
from ..errors import FooterError
from ..spice import corners

TERMS = ("subthreshold", "junction", "gate tunnelling", "GIDL")
JUNCTION = ("jss", "jsws", "jswgs", "jsd", "jswd", "jswgd")

# BSIM4 4.5 defaults of the parameters read here (ngspice b4v5set.c); a drain density defaults to its source one
DEFAULTS = {"binunit": 1, "diomod": 1, "igcmod": 0, "igbmod": 0, "voff": -0.08, "nfactor": 1.0, "agidl": 0.0,
            "bgidl": 2.3e9, "cgidl": 0.5, "egidl": 0.8, "jss": 1e-4, "jsws": 0.0, "jswgs": 0.0,
            "lint": 0.0, "ll": 0.0, "lw": 0.0, "lwl": 0.0, "lln": 1.0, "lwn": 1.0,
            "wint": 0.0, "wl": 0.0, "ww": 0.0, "wwl": 0.0, "wln": 1.0, "wwn": 1.0, "xl": 0.0, "xw": 0.0}
DRAIN = {"jsd": "jss", "jswd": "jsws", "jswgd": "jswgs"}
BSIM4_LEVELS = (14, 54)

# ngspice's binning rule (inpgmod.c): both ends of a bin are in it, to within 1 nm
BIN_TOLERANCE = 1e-9

SUFFIXES = {"meg": 1e6, "mil": 25.4e-6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]\w*)?")
NAME = re.compile(r"(?<![\w.])[a-z_]\w*")
ASSIGNMENT = re.compile(r"(?<![\w.])([a-z_][\w.]*)\s*=(?!=)")
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "log10": math.log10, "abs": abs,
             "min": min, "max": max, "pow": math.pow}
RANDOM_FUNCTIONS = ("agauss", "gauss", "aunif", "unif", "limit")
ANSWERS = {True: "yes", False: "no", None: "unknown"}


class TermsError(FooterError):
    pass


class Unresolved(Exception):
    pass


class Random:
    """A value that a Monte Carlo function draws, known only where it is multiplied by zero."""


RANDOM = Random()


@dataclasses.dataclass(frozen=True)
class Device:
    roles: tuple
    model: str
    w: float
    l: float


@dataclasses.dataclass
class Card:
    name: str
    values: dict
    path: Path
    line: int
    stray: str = ""


@dataclasses.dataclass
class Subckt:
    name: str
    path: Path
    line: int
    defaults: dict
    params: dict = dataclasses.field(default_factory=dict)
    transistors: list = dataclasses.field(default_factory=list)
    cards: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Row:
    device: Device
    card: Card
    bounds: tuple
    edge: list
    terms: dict
    switches: dict


# expressions

@functools.lru_cache(maxsize=None)
def parse(text):
    """The syntax tree of a SPICE value; SyntaxError when it cannot be one."""
    def number(match):
        value = float(match[1])
        suffix = match[2] or ""
        for name in ("meg", "mil", suffix[:1]):
            if name in SUFFIXES and suffix.startswith(name):
                value *= SUFFIXES[name]
                break
        return repr(value)

    text = text.strip()
    if len(text) > 1 and text[0] == text[-1] == "'":
        text = text[1:-1]
    text = NUMBER.sub(number, text.replace("{", "(").replace("}", ")")).replace("^", "**")
    text = NAME.sub(lambda match: match[0] + "_" if keyword.iskeyword(match[0]) else match[0], text)
    if not text.strip():
        raise SyntaxError("empty value")
    return ast.parse(text, mode="eval").body


class Scope:
    """Named values that expressions see, falling back on an outer scope."""

    def __init__(self, texts, outer=None):
        self.texts, self.outer = texts, outer
        self.known, self.busy = {}, set()

    def get(self, name):
        if name in self.known:
            return self.known[name]
        if name not in self.texts:
            if self.outer is None:
                raise Unresolved(f"{name} is not defined")
            return self.outer.get(name)
        if name in self.busy:
            raise Unresolved(f"{name} is defined through itself")
        self.busy.add(name)
        try:
            value = self.evaluate(self.texts[name])
        finally:
            self.busy.discard(name)
        self.known[name] = value
        return value

    def evaluate(self, text):
        if isinstance(text, float):
            return text
        try:
            return self.walk(parse(text))
        except SyntaxError:
            raise Unresolved(f"{text} is not an expression") from None
        except (ArithmeticError, ValueError, TypeError):
            raise Unresolved(f"{text} cannot be computed") from None

    def walk(self, node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            name = node.id[:-1] if node.id.endswith("_") and keyword.iskeyword(node.id[:-1]) else node.id
            return self.get(name)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self.walk(node.operand)
            if value is RANDOM:
                return RANDOM
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
            left, right = self.walk(node.left), self.walk(node.right)
            if left is RANDOM or right is RANDOM:
                # the kit scales every Monte Carlo draw by a switch that is 0 outside its mc sections
                if isinstance(node.op, ast.Mult) and (left == 0.0 or right == 0.0):
                    return 0.0
                return RANDOM
            operations = {ast.Add: float.__add__, ast.Sub: float.__sub__, ast.Mult: float.__mul__,
                          ast.Div: float.__truediv__, ast.Pow: float.__pow__}
            return operations[type(node.op)](left, right)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            arguments = [self.walk(argument) for argument in node.args]
            if node.func.id in RANDOM_FUNCTIONS or RANDOM in arguments:
                return RANDOM
            if node.func.id in FUNCTIONS:
                return float(FUNCTIONS[node.func.id](*arguments))
            raise Unresolved(f"function {node.func.id} is not known here")
        raise Unresolved(f"{ast.unparse(node)} is not a plain expression")

    def number(self, text):
        value = self.evaluate(text)
        if value is RANDOM:
            raise Unresolved(f"{text} draws a random number")
        return value


def assignments(text):
    """(text before the first name=value, {name: value text}) of a SPICE line."""
    depth, quoted, levels = 0, False, []
    for character in text:
        levels.append(depth or quoted)
        if character == "'":
            quoted = not quoted
        elif character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
    found = [match for match in ASSIGNMENT.finditer(text) if not levels[match.start()]]
    if not found:
        return text.strip(), {}
    values = {}
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(text)
        values[match[1]] = text[match.end():end].strip()
    return text[:found[0].start()].strip(), values


# the library

@functools.lru_cache(maxsize=None)
def lines(path):
    """Logical lines of a SPICE file as (line number, text): continuations joined, comments dropped."""
    try:
        raw = Path(path).read_text(errors="replace").split("\n")
    except FileNotFoundError:
        raise TermsError(f"{shown(path)}: no such model file") from None
    joined = []
    for number, text in enumerate(raw, 1):
        text = re.sub(r"(;|\s\$).*$", "", text).rstrip()
        stripped = text.lstrip()
        if not stripped or stripped[0] in "*#":
            continue
        if stripped[0] == "+" and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return tuple(joined)


def section(path, name):
    inside, found = False, []
    for number, text in lines(path):
        words = text.lower().split()
        if words[:1] == [".lib"] and len(words) == 2 and words[1] == name:
            inside = True
        elif inside and words[0] == ".endl":
            return found
        elif inside:
            found.append((number, text))
    raise TermsError(f"{shown(path)}: no section {name}")


class Library:
    """One section of a model library with every file that it includes."""

    def __init__(self, path, process):
        self.path, self.process = Path(path), process
        self.params, self.subckts, self.cards, self.stack = {}, {}, [], []
        self.scale = "1"
        self.walk(self.path, section(self.path, process), 0)
        self.scope = Scope(self.params)

    def walk(self, path, found, depth):
        if depth > 20:
            raise TermsError(f"{shown(path)}: includes nest more than 20 deep")
        skipping = False
        for number, text in found:
            low = text.lower()
            words = low.split()
            # a section that an included file defines is read only where a .lib line calls it
            if skipping or (words[0] == ".lib" and len(words) == 2):
                skipping = words[0] != ".endl"
            elif words[0] in (".include", ".inc", ".lib") and len(words) > 1:
                target = path.parent / text.split()[1].strip("\"'")
                if not target.is_file():
                    raise TermsError(f"{shown(path)}:{number}: includes {text.split()[1]}, which is missing")
                self.walk(target, section(target, words[2]) if words[0] == ".lib" else lines(target), depth + 1)
            elif words[0] == ".param":
                _, values = assignments(low[len(".param"):])
                (self.stack[-1].params if self.stack else self.params).update(values)
            elif words[0] == ".subckt" and len(words) > 1:
                _, defaults = assignments(low.replace(" params:", " "))
                subckt = Subckt(words[1], path, number, defaults)
                self.subckts.setdefault(words[1], []).append(subckt)
                self.stack.append(subckt)
            elif words[0] == ".ends":
                if self.stack:
                    self.stack.pop()
            elif words[0] == ".model":
                found_card = re.match(r"\.model\s+(\S+)\s+([a-z]\w*)\s*(.*)$", low)
                if not found_card:
                    raise TermsError(f"{shown(path)}:{number}: a .model line without a name and type")
                body = found_card[3].strip()
                if body.startswith("(") and body.endswith(")"):
                    body = body[1:-1]
                stray, values = assignments(body)
                card = Card(found_card[1], values, path, number, stray)
                (self.stack[-1].cards if self.stack else self.cards).append(card)
            elif words[0] in (".option", ".options") and "parser" not in words:
                _, values = assignments(low)
                self.scale = values.get("scale", self.scale)
            elif words[0][0] == "m" and self.stack:
                self.stack[-1].transistors.append((low, path, number))

    def subckt(self, name):
        found = self.subckts.get(name, [])
        if not found:
            raise TermsError(f"the kit has no device {name} ({shown(self.path)}, section {self.process})")
        places = {(subckt.path, subckt.line) for subckt in found}
        if len(places) > 1:
            raise TermsError(f"{name} is defined more than once: " +
                             ", ".join(f"{shown(path)}:{line}" for path, line in sorted(places)))
        return found[0]


# cards

class Selection:
    """The card that ngspice binds to a device, with the scope that its values are read in."""

    def __init__(self, library, device, kit):
        name = kit.model(device.model)
        subckt = library.subckt(name)
        if len(subckt.transistors) != 1:
            raise TermsError(f"{shown(subckt.path)}:{subckt.line}: {name} holds {len(subckt.transistors)} "
                             "transistors, not one")
        text, path, number = subckt.transistors[0]
        head, instance = assignments(text)
        words = head.split()
        if len(words) < 6:
            raise TermsError(f"{shown(path)}:{number}: the transistor of {name} names no model")
        base = words[5]

        given = {"w": float(device.w), "l": float(device.l), "nf": 1.0}
        self.scope = Scope({**subckt.defaults, **subckt.params, **given}, library.scope)
        try:
            scale = library.scope.number(library.scale)
            # under ngbehavior=hsa (spice.BEHAVIOUR) ngspice bins on the width of one finger
            self.length = self.scope.number(instance.get("l", "l")) * scale
            self.width = self.scope.number(instance.get("w", "w")) * scale / self.scope.number(instance.get("nf", "1"))
        except Unresolved as error:
            raise TermsError(f"{shown(path)}:{number}: the size of {name} cannot be read ({error})") from None

        cards = subckt.cards if any(card.name.startswith(base + ".") or card.name == base
                                    for card in subckt.cards) else library.cards
        matched = [card for card in cards if card.name.startswith(base + ".") and self.fits(card)]
        if not matched:
            exact = [card for card in cards if card.name == base]
            if not exact:
                raise TermsError(f"{', '.join(device.roles)} ({device.w:g} x {device.l:g} um) lies outside every "
                                 f"bin of {base} ({name}, {shown(subckt.path)})")
            matched = exact[-1:]
        # a size on a bin edge fits two cards, and ngspice takes the one defined later (ngspice 45, showmod on
        # the 1 um footer finger, which sits on the edge of nshort_model.32 and nshort_model.40)
        self.card, self.edge = matched[-1], matched[:-1]
        self.bounds = self.limits(self.card) if self.card.name != base else None
        self.check()

    def limits(self, card):
        bounds = []
        for name in ("lmin", "lmax", "wmin", "wmax"):
            try:
                bounds.append(self.scope.number(card.values[name]))
            except Unresolved as error:
                raise TermsError(f"{shown(card.path)}:{card.line}: {card.name} has a {name} that is not a "
                                 f"number ({error})") from None
        return tuple(bounds)

    def fits(self, card):
        if any(name not in card.values for name in ("lmin", "lmax", "wmin", "wmax")):
            return False
        bounds = self.limits(card)

        def inside(value, low, high):
            return abs(value - low) < BIN_TOLERANCE or abs(value - high) < BIN_TOLERANCE or low < value < high

        return inside(self.length, *bounds[:2]) and inside(self.width, *bounds[2:])

    def check(self):
        card = self.card
        where = f"{shown(card.path)}:{card.line}: card {card.name}"
        if card.stray:
            raise TermsError(f"{where} has text that is no parameter ({card.stray})")
        for name, text in card.values.items():
            try:
                parse(text)
            except SyntaxError:
                raise TermsError(f"{where} has a parameter that cannot be read ({name} = {text})") from None
        try:
            level = self.scope.number(card.values.get("level", "1"))
        except Unresolved as error:
            raise TermsError(f"{where} has a level that is not a number ({error})") from None
        if level not in BSIM4_LEVELS:
            raise TermsError(f"{where} is level {level:g}, not BSIM4 (level 14 or 54)")

    def raw(self, name):
        """The card's own value of a parameter, its default when the card lacks it."""
        if name in self.card.values:
            return self.scope.number(self.card.values[name])
        if name in DRAIN:
            return self.raw(DRAIN[name])
        return float(DEFAULTS[name])

    @functools.cached_property
    def inverse(self):
        """BSIM4's 1/Leff, 1/Weff and 1/(Leff Weff) for the size-dependent terms (b4v5temp.c)."""
        value = self.raw
        length = self.length + value("xl")
        width = self.width + value("xw")
        lengths, widths = length ** value("lln"), width ** value("lwn")
        delta_length = value("lint") + value("ll") / lengths + value("lw") / widths + value("lwl") / (lengths * widths)
        lengths, widths = length ** value("wln"), width ** value("wwn")
        delta_width = value("wint") + value("wl") / lengths + value("ww") / widths + value("wwl") / (lengths * widths)
        effective_length = length - 2 * delta_length
        effective_width = width - 2 * delta_width
        if effective_length <= 0 or effective_width <= 0:
            raise Unresolved("the effective length or width is not positive")
        unit = 1e-6 if value("binunit") == 1 else 1.0
        return unit / effective_length, unit / effective_width, unit * unit / (effective_length * effective_width)

    def sized(self, name):
        """A binnable parameter at the device's size: the card's value plus its l, w and p terms."""
        value = self.raw(name)
        for prefix, inverse in zip("lwp", self.inverse):
            if prefix + name in self.card.values:
                value += self.scope.number(self.card.values[prefix + name]) * inverse
        return value

    def words(self, name, sized=False):
        """(value or None, words for the table) of one parameter."""
        try:
            value = self.sized(name) if sized else self.raw(name)
        except Unresolved as error:
            text = self.card.values.get(name, "")
            return None, f"{name} = {text} ({error})"
        if name not in self.card.values and not any(prefix + name in self.card.values for prefix in "lwp"):
            return value, f"{name} {value:.4g} (absent)"
        card = self.raw(name)
        if sized and card != value:
            return value, f"{name} {value:.4g} (card {card:.4g})"
        return value, f"{name} {value:.4g}"


def judge(selection):
    """Whether the card carries each term (None when a value cannot be read), with its parameters."""
    terms = {}
    subthreshold = [selection.words(name, sized=True) for name in ("voff", "nfactor")]
    terms["subthreshold"] = (True, listed(subthreshold))

    junction = [selection.words(name) for name in JUNCTION
                if name in ("jss", "jsws", "jswgs") or name in selection.card.values]
    terms["junction"] = (state(junction, lambda value: value > 0), listed([selection.words("diomod")] + junction))

    gate = [selection.words(name) for name in ("igcmod", "igbmod")]
    terms["gate tunnelling"] = (state(gate, lambda value: value != 0), listed(gate))

    # BSIM4 drops the GIDL current unless agidl, bgidl and cgidl are all positive at the device's size
    gidl = [selection.words(name, sized=True) for name in ("agidl", "bgidl", "cgidl", "egidl")]
    values = [value for value, _ in gidl[:3]]
    carried = None if None in values else all(value > 0 for value in values)
    terms["GIDL"] = (carried, listed(gidl if carried is not False else gidl[:1]))

    switches = {name: f"{name} {selection.card.values.get(name, 'absent')}" for name in ("level", "version")}
    switches.update((name, selection.words(name)[1]) for name in ("igcmod", "igbmod", "diomod"))
    return terms, switches


def state(found, test):
    values = [value for value, _ in found]
    if any(value is not None and test(value) for value in values):
        return True
    return None if None in values else False


def listed(found):
    return ", ".join(words for _, words in found)


# the bank

def devices(path):
    """The distinct devices of a bank's sizing file, a footer device by its finger."""
    try:
        sizing = sizes.load(path)
    except sizes.SizingError as error:
        raise TermsError(str(error)) from None
    found = {}
    for group, names in (("cell", sizes.CELL_DEVICES), ("footer", sizes.FOOTER_DEVICES)):
        for name in names:
            entry = sizing[group][name]
            fingers = entry.get("fingers", 1)
            if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
                raise TermsError(f"{path}: {group}.{name}.fingers must be a whole number of at least 1")
            found.setdefault((entry["model"], round(entry["w"] / fingers, 9), entry["l"]), []).append(name)
    return [Device(tuple(roles), model, w, l) for (model, w, l), roles in found.items()]


def rows(bank, library=None, process=None, kit=None):
    """One row a device: the card that ngspice takes at the process (the kit's typical one where none is given)
    and the terms it carries."""
    kit = kit or kits.kit()
    models = Library(library or corners.library(kit.name), process or kit.typical)
    found = []
    for device in bank:
        selection = Selection(models, device, kit)
        terms, switches = judge(selection)
        found.append(Row(device, selection.card, selection.bounds, selection.edge, terms, switches))
    return found


def other_processes(kit):
    return tuple(process for process in kit.processes if process != kit.typical)


def corner_changes(bank, library, typical, kit):
    """Differences of the other processes' cards from the typical ones, as sentences."""
    changes = []
    for process in other_processes(kit):
        for row, other in zip(typical, rows(bank, library, process, kit)):
            who = ", ".join(row.device.roles)
            found = [(f"card {other.card.name}", f"card {row.card.name}")]
            found += [(other.switches[name], row.switches[name]) for name in row.switches]
            found += [(f"{term} {ANSWERS[other.terms[term][0]]}", f"{term} {ANSWERS[row.terms[term][0]]}")
                      for term in TERMS]
            changes += [f"{process}: {who}, {new} (at {kit.typical}: {old})" for new, old in found if new != old]
    return changes


def shown(path):
    """A kit file from $PDK_ROOT, any other file as it is."""
    path, root = os.path.normpath(path), os.environ.get("PDK_ROOT")
    if root and path.startswith(os.path.normpath(root) + os.sep):
        return "$PDK_ROOT" + path[len(os.path.normpath(root)):]
    return path


def table(bank, command, library=None, kit=None):
    """reStructuredText of the terms that the cards carry at the kit's typical process, and of what the other
    processes change."""
    kit = kit or kits.kit()
    library = Path(library or corners.library(kit.name))
    found = rows(bank, library, kit=kit)
    changes = corner_changes(bank, library, found, kit)
    files = sorted({shown(row.card.path) for row in found})
    headings = ["Device", "Model", "W x L (um)", "Card", "Bin (um)"] + [heading(term) for term in TERMS]

    written = [f".. generated by {command} from {shown(library)} (section {kit.typical}) and the cards in "
             f"{', '.join(files)}; do not edit", "",
             f"Each device of the bank is bound by ngspice to one binned BSIM4 card of the kit at the {kit.typical} "
             "corner. The table gives that card and the parameters that switch or size each leakage term at the "
             "device's size, followed by the card's own value where its length and width terms change it. Values "
             "are in SI units, and a footer device is given by one finger.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    written += [f"   {'*' if index == 0 else ' '} - {words}" for index, words in enumerate(headings)]
    for row in found:
        bin_words = "none" if row.bounds is None else \
            "L {:g} to {:g}, W {:g} to {:g}".format(*(round(bound * 1e6, 6) for bound in row.bounds))
        cells = [", ".join(row.device.roles), row.device.model, f"{row.device.w:g} x {row.device.l:g}",
                 f"{row.card.name} ({row.switches['level']}, {row.switches['version']})", bin_words]
        cells += [f"{ANSWERS[row.terms[term][0]]} ({row.terms[term][1]})" for term in TERMS]
        written += [f"   {'*' if index == 0 else ' '} - {words}" for index, words in enumerate(cells)]

    written += ["", "The bank's leakage figures are ngspice runs of these cards, so they contain the following "
              "leakage currents:", ""]
    everyone = [name for row in found for name in row.device.roles]
    for term in TERMS:
        carrying = [name for row in found if row.terms[term][0] for name in row.device.roles]
        unknown = [name for row in found if row.terms[term][0] is None for name in row.device.roles]
        if carrying == everyone:
            words = "in every device"
        elif carrying:
            words = f"in {', '.join(carrying)} only"
        else:
            words = "in no device, so the figures hold none of it"
        if unknown:
            words += f" (not known for {', '.join(unknown)}, whose parameters are not plain numbers)"
        if term == "junction" and carrying:
            words += ", through the drain and source diffusions that the netlist gives each device"
        written.append(f"- {heading(term)} current {words}.")

    for row in found:
        if row.edge:
            written += ["", f"The size of {', '.join(row.device.roles)} also fits "
                      f"{', '.join(card.name for card in row.edge)} on its edge, and ngspice takes {row.card.name}, "
                      "the card defined later."]
    processes = other_processes(kit)
    others = ", ".join(processes[:-1]) + f" and {processes[-1]}"
    if changes:
        written += ["", f"The {others} sections differ from {kit.typical} as follows:", ""]
        written += [f"- {change}." for change in changes]
    else:
        written += ["", f"The {others} sections select the same cards, with the same switches and the same terms."]
    return "\n".join(written) + "\n"


def heading(term):
    return term if term == "GIDL" else term.capitalize()


def main(argv):
    parser = argparse.ArgumentParser(prog="footer leakage-terms",
                                     description="leakage terms that the kit's model cards carry for a bank")
    parser.add_argument("--sizing", required=True, help="the bank's sizing file, e.g. sizing/wake_buffer.json")
    parser.add_argument("--output", help="reStructuredText file to write (default standard output)")
    args = parser.parse_args(argv)

    bank = devices(args.sizing)
    text = table(bank, "footer leakage-terms " + shlex.join(argv), kit=sizes.kit(sizes.read(args.sizing)))
    if args.output:
        Path(args.output).write_text(text)
        print(f"wrote {args.output}")
    else:
        print(text, end="")
    return 0
