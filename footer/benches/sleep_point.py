"""The sleep point of a bank whose operating point fails its gmin check, found from the rail's net current with the
rail pinned by a source."""

import dataclasses
import math
import time

from ..errors import FooterError
from ..spice import run as spice
from . import bank as banks

PIN = "vpin"
SUPPLY = "nvdd"
# coarse steps from 0 V to a step short of vdd, then 1 mV steps across the highest bracket
STEPS = 36
CLOSE_VOLTS = 1e-3
# ngspice's default reltol: each current into the rail is settled to this fraction of itself, so the net current
# cannot be resolved below it times the current through the cells
RELTOL = 1e-3
# the deciding currents at -40 C are femtoamperes, so every pinned solve settles each device current to an
# attoampere, thirty times below the least resolution seen
ABSTOL = spice.LEAKAGE_ABSTOL
SAME_VOLTS = 1e-6


class SleepPointError(FooterError):
    pass


@dataclasses.dataclass
class Kind:
    """One simulated cell standing for count cells of the bank that share its shape and stored side."""
    name: str
    high: int
    outputs: list
    sense: str
    count: int


@dataclasses.dataclass
class Pinned:
    lines: list
    nodesets: dict
    known: set
    kinds: list
    rail: str
    footer_terminals: int

    @property
    def floor(self):
        """Current that abstol leaves unsettled at the rail: two pull-down sources a cell and the footer's own."""
        return ABSTOL * (2 * sum(kind.count for kind in self.kinds) + self.footer_terminals)


@dataclasses.dataclass
class Step:
    volts: float
    first: float
    second: float
    # current from the cells into the rail, which the net current is a small difference of
    through: float
    floor: float = 0.0
    # kinds whose storage nodes have left their stored order at this step, and bits that count as lost
    left: list = dataclasses.field(default_factory=list)
    lost: int = 0
    # the check's solve at a hundredth of gmin, where there is one
    third: float | None = None

    @property
    def zero(self):
        return extrapolate(self.first, self.second)

    @property
    def resolution(self):
        return abs(self.second - self.zero) + RELTOL * abs(self.through) + self.floor

    @property
    def positive(self):
        return self.zero > self.resolution


@dataclasses.dataclass
class Found:
    volts: float
    step: Step | None
    steps: list
    rejected: list
    # the rail's current stays positive above every accepted step, so the rail rises to vdd
    at_supply: bool = False
    check: float | None = None
    # (start, stop) of each window solved in 1 mV steps, in the order solved
    windows: list = dataclasses.field(default_factory=list)


def extrapolate(first, second):
    """Pin current at gmin = 0 from solves at gmin and at a tenth of it: the current that gmin adds is linear in it."""
    return second - (first - second) / 9


def checked(step):
    for name in ("volts", "first", "second", "through"):
        value = getattr(step, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SleepPointError(f"the step at {step.volts} V has no usable {name} current ({value!r})")
    return step


def bracket(steps):
    """(highest accepted step whose current is positive beyond its resolution, the next accepted step above it or
    None, rejected steps). A step at which a cell left its stored branch is rejected."""
    if not steps:
        raise SleepPointError("no pinned step to search")
    ordered = sorted((checked(step) for step in steps), key=lambda step: step.volts)
    rejected = [step for step in ordered if step.left]
    accepted = [step for step in ordered if not step.left]
    rising = [index for index, step in enumerate(accepted) if step.positive]
    if not rising:
        lowest = accepted[0] if accepted else ordered[0]
        raise SleepPointError(f"the rail's current is not positive beyond its resolution at any accepted step from "
                              f"{lowest.volts:.4g} V up, so no sleep point lies in the steps")
    index = rising[-1]
    above = accepted[index + 1] if index + 1 < len(accepted) else None
    return accepted[index], above, rejected


def opening(steps, close=CLOSE_VOLTS):
    """(highest accepted step whose current is positive beyond its resolution, the next evaluated step above it)
    where the two lie wider apart than close volts; None where they do not, or where the rail rises to vdd."""
    low, high, _ = bracket(steps)
    if high is None:
        return None
    above = min(step.volts for step in steps if step.volts > low.volts)
    return (low, above) if above - low.volts > close + SAME_VOLTS else None


def settle(steps, vdd, close=CLOSE_VOLTS):
    """The sleep point from every evaluated step: the highest accepted rail at which the current is positive beyond
    its resolution, with an evaluated step within close volts above it."""
    low, high, rejected = bracket(steps)
    if high is None:
        return Found(vdd, None, steps, rejected, at_supply=True)
    gap = opening(steps, close)
    if gap:
        raise SleepPointError(f"the steps above {low.volts:.6g} V start at {gap[1]:.6g} V, wider apart than "
                              f"{close * 1e3:g} mV")
    return Found(low.volts, low, steps, rejected)


def spacing(start, stop, close=CLOSE_VOLTS):
    """The widest step of at most close volts that divides the window from start to stop evenly."""
    return (stop - start) / math.ceil((stop - start) / close - 1e-9)


def refine(steps, solve, close=CLOSE_VOLTS, rounds=STEPS):
    """Every evaluated step once each open bracket is solved in close steps: first from the highest positive step
    to the next accepted one, then, while the highest positive step left has no step within close volts above it,
    from it to the next evaluated step. solve(start, stop, round) gives a window's steps, and they replace the
    window's own. Each round closes one coarse bracket, so rounds bounds the search."""
    low, high, _ = bracket(steps)
    if high is None:
        return steps, []
    windows = [(low.volts, high.volts)]
    for index in range(rounds):
        start, stop = windows[-1]
        steps = [*(one for one in steps if not start - SAME_VOLTS < one.volts < stop - SAME_VOLTS),
                 *solve(start, stop, index)]
        gap = opening(steps, close)
        if gap is None or index + 1 == rounds:
            break
        windows.append((gap[0].volts, gap[1]))
    return steps, windows


def states(kinds, levels, rail, vdd):
    """(kinds whose stored high node is not above the low one by half of what the rail leaves them, bits lost by
    the bench's rule of half the supply)."""
    left, lost = [], 0
    for kind in kinds:
        high, low = levels[kind.outputs[kind.high]], levels[kind.outputs[1 - kind.high]]
        if high - low < (vdd - rail) / 2:
            left.append(kind.name)
        if banks.lost(high, low, vdd):
            lost += kind.count
    return left, lost


def saves(deck):
    return banks.saves(dict.fromkeys([f"i({PIN})", *(f"i({kind.sense})" for kind in deck.kinds),
                                      *(f"v({node})" for node in [SUPPLY, deck.rail, *deck.nodesets])]))


def steps_of(deck, runs, vdd):
    """Steps from runs at gmin, a tenth of it and, where given, a hundredth, point by point. A step is rejected
    when any of its solves has left the stored branch, since its extrapolation would join two solutions."""
    first, second, *third = runs
    pinned = first.voltage(deck.rail)
    found = []
    for index, volts in enumerate(pinned):

        def at(run, key):
            values = run.vectors.get(key)
            if values is None or len(values) <= index:
                raise SleepPointError(f"{run.folder / run.name}.raw holds no {key} at step {index}")
            return float(values[index])

        left, lost = [], {}
        for run in runs:
            if abs(at(run, f"v({deck.rail})") - volts) > SAME_VOLTS:
                raise SleepPointError(f"{run.folder / run.name}.raw: step {index} is pinned at another voltage")
            names, lost[run.name] = states(deck.kinds, {node: at(run, f"v({node})") for kind in deck.kinds
                                                        for node in kind.outputs}, float(volts), vdd)
            left += names
        through = sum(kind.count * at(second, f"i({kind.sense})") for kind in deck.kinds)
        step = Step(float(volts), at(first, f"i({PIN})"), at(second, f"i({PIN})"), through, deck.floor,
                    list(dict.fromkeys(left)), lost[second.name], at(third[0], f"i({PIN})") if third else None)
        found.append(checked(step))
    return found


def sweeps(gmins, start, stop, step, name):
    """Control lines of one sweep of the pin at each gmin, and the raw files that they write."""
    control, outputs = [], []
    for index, gmin in enumerate(gmins):
        outputs.append(f"{name}{index}.raw")
        control += [f"option gmin={gmin:g}", f"dc {PIN} {start:.9g} {stop:.9g} {step:.9g}", f"write {outputs[-1]}"]
    return control + ["quit"], outputs


def search(deck, header, vdd, folder, gmin=banks.GMIN, seed=None, name="bank"):
    """The sleep point from the rail's net current: coarse steps from 0 V at gmin and a tenth of it, then 1 mV
    steps across each open bracket (refine) at gmin, a tenth and a hundredth of it. Each sweep starts from the
    stored states' nodesets, and every point is judged on its own, so a point that left the stored branch is set
    aside."""
    step = vdd / STEPS
    control, outputs = sweeps((gmin, gmin / 10), 0.0, vdd - step / 2, step, "coarse")
    runs = spice.simulate(folder / "coarse", "coarse", f"footer sleep point: {name}, rail pinned in steps "
                          "(generated)", header, deck.lines + saves(deck), nodesets=deck.nodesets, known=deck.known,
                          control=control, outputs=outputs, seed=seed, abstol=ABSTOL)
    supply = banks.last(runs[outputs[0]], f"v({SUPPLY})")
    if abs(supply - vdd) > 1e-6:
        raise SleepPointError(f"the header sets vdd to {supply:g} V, but the search runs at {vdd:g} V")
    steps = steps_of(deck, [runs[output] for output in outputs], vdd)

    def solve(start, stop, index):
        tag = "fine" if index == 0 else f"fine{index + 1}"
        width = spacing(start, stop)
        control, outputs = sweeps((gmin, gmin / 10, gmin / 100), start, stop - width / 2, width, tag)
        runs = spice.simulate(folder / tag, tag, f"footer sleep point: {name}, 1 mV steps from {start:.4g} V "
                              f"to {stop:.4g} V (generated)", header, deck.lines + saves(deck),
                              nodesets=deck.nodesets, known=deck.known, control=control, outputs=outputs, seed=seed,
                              abstol=ABSTOL)
        return steps_of(deck, [runs[output] for output in outputs], vdd)

    steps, windows = refine(steps, solve)
    found = settle(steps, vdd)
    found.windows = windows
    if found.at_supply:
        return found
    if found.step.third is None:
        raise SleepPointError(f"the sleep point {found.volts:.6g} V is none of the 1 mV steps, so it has no check "
                              "at a hundredth of gmin")
    found.check = found.step.third
    if abs(found.check - found.step.zero) > found.step.resolution:
        raise SleepPointError(f"at {found.volts:.6g} V the pin current at a hundredth of gmin is {found.check:.4g} A, "
                              f"against {found.step.zero:.4g} A extrapolated, beyond its resolution of "
                              f"{found.step.resolution:.3g} A")
    return found


def sleep(deck, header, vdd, folder, tied, reason, gmin=banks.GMIN, seed=None, name="bank"):
    """A banks.Sleep at the sleep point that the rail's current gives, with no supply current, and the search
    behind it."""
    started = time.monotonic()
    found = search(deck, header, vdd, folder, gmin, seed, name)
    lost = sum(kind.count for kind in deck.kinds) if found.at_supply else found.step.lost
    note = f"{reason}; the sleep point is taken from the rail's net current instead"
    result = banks.Sleep(found.volts, deck.rail, None, tied, lost, {}, found.volts, None, time.monotonic() - started,
                         note)
    return result, found
