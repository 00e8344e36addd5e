"""Hand equations of the diode-footed bank, written over the device tables of one corner."""

import dataclasses
import math

import numpy as np
from scipy.integrate import solve_ivp, trapezoid
from scipy.optimize import brentq

from ..errors import FooterError
from .wiring import NONE

WAKE_END_VOLTS = 0.05
WAKE_EDGE_SECONDS = 50e-12
SPLIT_VOLTS = 0.1
BITLINE_OUTSIDE_FARADS = 15e-15
POINTS = 400
BISECTIONS = 48


class EquationError(FooterError):
    pass


@dataclasses.dataclass(frozen=True)
class Bank:
    rows: int
    columns: int
    bitline_outside: float = BITLINE_OUTSIDE_FARADS

    @property
    def cells(self):
        return self.rows * self.columns


@dataclasses.dataclass(frozen=True)
class Footer:
    fingers: int
    diode: tuple


def cell_rail_current(tables, rail):
    """Current that one sleeping cell storing a zero pushes into a rail at the given voltage.

    It is the off pull-down's source current, plus what the off pull-up and the off access device bring into
    the stored zero, which the on pull-down passes to the rail, less what the on pull-down's junctions, both
    at the rail's voltage, pass into the substrate. At 125 C on slow nfets those junctions outweigh the
    channels."""
    vdd = tables.vdd
    return (tables.off("pull_down", "source", rail, vdd) + tables.pull_up_off(rail)
            + tables.off("access", "source", rail, vdd) - tables.junction(rail))


def cell_supply_current(tables, rail):
    """Current that one sleeping cell draws from vdd and its bit lines."""
    vdd = tables.vdd
    drain, source = tables.access_high()
    return (tables.off("pull_down", "drain", rail, vdd) + tables.pull_up_off(rail)
            + tables.off("access", "drain", rail, vdd) + drain - source)


def footer_current(tables, footer, rail):
    """Current that the sleeping footer takes from the rail: the diode and the off gated-ground fingers."""
    return tables.diode(footer.diode, rail) + footer.fingers * tables.off("finger", "drain", 0.0, rail)


def sleep_rail(tables, bank, footer):
    """Vd, where the bank's leakage into the rail equals the footer's current."""
    def balance(rail):
        return bank.cells * cell_rail_current(tables, rail) - footer_current(tables, footer, rail)

    low, high = 1e-4, tables.arrays["source_volts"][-1]
    if balance(low) <= 0:
        raise EquationError(f"the footer takes more than the bank's leakage even at {low * 1e3:g} mV")
    if balance(high) >= 0:
        raise EquationError(f"the bank's leakage outruns the footer up to {high:.3g} V, the top of the table")
    return brentq(balance, low, high, xtol=1e-6)


def leakage_ratio(tables, rail):
    """Sleep leakage of the bank at the rail over the same bank with its rail at ground."""
    return float(cell_supply_current(tables, rail) / cell_supply_current(tables, 0.0))


def rail_capacitance(tables, bank, fingers, rail, wiring=NONE):
    """dQ/dV of the rail with every stored zero on it, the gated-ground drains and the wiring, at the given voltages."""
    rail = np.asarray(rail, dtype=float)
    step = 1e-3
    top = tables.arrays["ramp_volts"][-1]
    low, high = np.clip(rail - step, 0.0, top - 2 * step), np.clip(rail + step, 2 * step, top)
    per_cell = (tables.charge("cell", high) - tables.charge("cell", low)) / (high - low)
    per_finger = (tables.charge("finger", high) - tables.charge("finger", low)) / (high - low)
    return bank.cells * per_cell + fingers * per_finger + wiring.capacitance(bank, fingers)


def gated_current(tables, fingers, rail, wiring=NONE):
    """Current of the on gated-ground device with the rail at the given voltages, through the wiring's resistance on
    its rail side and its ground side. The ground side's drop also lowers the gate drive; the body effect of the
    raised source is left out."""
    rail = np.asarray(rail, dtype=float)
    full = fingers * tables.on("finger", tables.vdd, rail)
    drain, source = wiring.series(fingers)
    if drain + source == 0:
        return full
    low, high = np.zeros_like(rail), np.minimum(full, rail / (drain + source))
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        through = fingers * tables.on("finger", tables.vdd - middle * source, np.maximum(rail - middle * (drain + source), 0.0))
        above = through > middle
        low, high = np.where(above, middle, low), np.where(above, high, middle)
    return (low + high) / 2


def gate_delay(tables, drain, edge=WAKE_EDGE_SECONDS):
    """Delay of the gated-ground device's current after its gate's 50% point, for a linear gate edge.

    The partly-on device passes less charge during the edge than a step at the 50% point would; the charge it
    falls behind, over its full current, is the delay."""
    gates = np.linspace(0.0, tables.vdd, POINTS)
    full = tables.on("finger", tables.vdd, drain)
    if full <= 0:
        raise EquationError(f"the gated-ground device passes no current at {drain:.3g} V")
    share = tables.on("finger", gates, np.full_like(gates, drain)) / full
    return edge * (0.5 - trapezoid(share, gates) / tables.vdd)


def discharge(tables, fingers, start, capacitance, other=None, end=WAKE_END_VOLTS, edge=WAKE_EDGE_SECONDS, wiring=NONE,
              line=None):
    """Time from the gate edge's 50% point until the rail falls from start to end.

    t = integral of C(V) dV / I(V) from end to start, plus the gate's own delay. With I(V) = V / R(V) the
    integral is the mean of R C over ln V times ln(start / end): the log term. capacitance(V) is in farads, and
    other(V) is any current besides the gated-ground device's that leaves the rail (negative where it enters).
    line is (ohms, farads(V)): a uniform strap of that resistance from the footer to the far end, with that
    capacitance spread along it, in series with the device. The far end's Elmore delay adds half the strap's
    resistance times its capacitance to the time constant."""
    if not start > end:
        raise EquationError(f"the rail starts at {start * 1e3:.1f} mV, not above the {end * 1e3:g} mV it must fall to")
    volts = np.geomspace(end, start, POINTS)
    current = gated_current(tables, fingers, volts, wiring)
    if other is not None:
        current = current + other(volts)
    if np.any(current <= 0):
        raise EquationError("the gated-ground device does not pull the rail down over the whole range")
    time_constant = capacitance(volts) * volts / current
    if line is not None:
        ohms, farads = line
        time_constant = time_constant + ohms * farads(volts) / 2
    log_term = math.log(start / end)
    mean_time_constant = trapezoid(time_constant, np.log(volts)) / log_term
    return mean_time_constant * log_term + gate_delay(tables, start, edge)


def wake_time(tables, bank, footer, rail, edge=WAKE_EDGE_SECONDS, wiring=NONE):
    """Wake time of the bank from the sleep rail: the gated-ground fingers and the diode discharge the rail and
    every stored zero against the bank's leakage, through the footer's wiring and the straps up to the far row."""
    def capacitance(volts):
        return rail_capacitance(tables, bank, footer.fingers, volts, wiring)

    def cells(volts):
        return rail_capacitance(tables, bank, 0, volts) + bank.cells * wiring.cell_farads

    def other(volts):
        return tables.diode(footer.diode, volts) - bank.cells * cell_rail_current(tables, volts)

    return discharge(tables, footer.fingers, rail, capacitance, other, edge=edge, wiring=wiring,
                     line=(wiring.line(bank), cells))


def bitline_capacitance(tables, bank):
    per_cell = tables.charge("bitline", SPLIT_VOLTS) / SPLIT_VOLTS
    return bank.bitline_outside + bank.rows * per_cell


def split_times(tables, bank, fingers, wiring=NONE):
    """(time to 100 mV of split with the footer, time with the rail held at ground) for one full row reading.

    Each column's read current comes from its bit line and flows into the rail. The rail's own capacitance
    takes it first, and the gated-ground device drains it, so the rail rises and every read current falls."""
    bitline = bitline_capacitance(tables, bank)
    grounded = bitline * SPLIT_VOLTS / tables.read(0.0)
    top = tables.arrays["rail_volts"][-1]

    def slope(_, state):
        rail, split = min(max(state[0], 0.0), top), state[1]
        read = tables.read(rail)
        drain = gated_current(tables, fingers, rail, wiring)
        return [(bank.columns * read - drain) / rail_capacitance(tables, bank, fingers, rail, wiring), read / bitline]

    def reached(_, state):
        return state[1] - SPLIT_VOLTS
    reached.terminal, reached.direction = True, 1

    solution = solve_ivp(slope, (0.0, 20 * grounded), [0.0, 0.0], events=reached, max_step=grounded / 50,
                         rtol=1e-6, atol=[1e-7, 1e-7])
    if not solution.t_events[0].size:
        raise EquationError(f"the split does not reach {SPLIT_VOLTS * 1e3:g} mV within {20 * grounded * 1e12:.0f} ps")
    if np.max(solution.y[0]) >= top:
        raise EquationError(f"the rail rises past {top:.3g} V, the top of the read table")
    return float(solution.t_events[0][0]), float(grounded)


def split_ratio(tables, bank, fingers, wiring=NONE):
    footed, grounded = split_times(tables, bank, fingers, wiring)
    return footed / grounded


def read_rail(tables, bank, fingers, wiring=NONE):
    """Static rail voltage while one full row reads through the gated-ground device."""
    def balance(rail):
        return bank.columns * tables.read(rail) - gated_current(tables, fingers, rail, wiring)
    return brentq(balance, 0.0, tables.arrays["rail_volts"][-1], xtol=1e-6)


def trip_point(tables):
    """Switching threshold of the cell's inverter, where pull-up and pull-down currents meet."""
    vdd = tables.vdd

    def balance(node):
        return tables.on("pull_up", vdd - node, vdd - node) - tables.on("pull_down", node, node)
    return brentq(balance, 1e-3, vdd - 1e-3, xtol=1e-6)


def read_rise(tables, rail=0.0):
    """Voltage of the stored zero while it is read, from the access device against the pull-down.

    The access device's body effect is left out, which is the hand check's usual simplification."""
    vdd = tables.vdd

    def balance(node):
        return (tables.on("access", vdd - node, vdd - node)
                - tables.on("pull_down", vdd - rail, node - rail))
    return brentq(balance, rail + 1e-6, vdd / 2, xtol=1e-6)


def write_fall(tables):
    """Voltage of the stored one with its bit line at ground, from the pull-up against the access device."""
    vdd = tables.vdd

    def balance(node):
        return tables.on("access", vdd, node) - tables.on("pull_up", vdd, vdd - node)
    return brentq(balance, 1e-6, vdd - 1e-6, xtol=1e-6)


def ratios(sizing_cell):
    """(cell ratio, pull-up ratio) from the cell's W/L."""
    def strength(name):
        device = sizing_cell[name]
        return device["w"] / device["l"]
    access = strength("access")
    return strength("pull_down") / access, strength("pull_up") / access
