"""Liberty views of a footed bank, one file a corner, from ngspice runs of its extracted netlist: leakage in sleep and
with wake high, pin capacitance as charge over swing, and the word lines' constraints against wake."""

import dataclasses
import math
import re
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from ..benches import bank as banks
from ..benches import timing as timing_bench
from ..errors import FooterError
from ..spice import corners
from ..spice import run as spice

# a word line may rise once the rail is down; the constraint adds one word-line edge to the wake time
MARGIN = timing_bench.LINE_EDGE
# the word line must be low, its whole edge done, before wake falls
FALL_SETUP = timing_bench.LINE_EDGE
EDGE = timing_bench.LINE_EDGE
# pin edges of the capacitance run and the window each is integrated over
PIN_EDGES = {"wl": 0.1e-9, "bl": 0.6e-9, "blb": 1.1e-9}
PIN_WINDOW = 0.35e-9
PIN_STOP = 1.5e-9
# the testbench's 15 fF on a measured bit line stands aside while its pin is measured
NO_LOAD = "1e-21"


class LibertyError(FooterError):
    pass


@dataclasses.dataclass
class Figures:
    corner: str
    vdd: float
    temp: float
    sleep_a: float
    active_a: float
    wake_s: float
    vd: float
    capacitance: dict
    seconds: float = 0.0


def integral(times, values, start, stop):
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise LibertyError(f"the run holds fewer than two points between {start:g} s and {stop:g} s")
    return float(np.trapezoid(values[inside], times[inside]))


def charge_over_swing(times, current, voltage, start, stop, pin):
    """Capacitance of a pin from the charge its source delivers over [start, stop] and the pin's swing there."""
    charge = -integral(times, current, start, stop)
    swing = float(np.interp(stop, times, voltage) - np.interp(start, times, voltage))
    if abs(swing) < 1e-3:
        raise LibertyError(f"pin {pin} swings by {swing * 1e3:.3g} mV, too little to measure its capacitance")
    farads = charge / swing
    if not math.isfinite(farads) or farads <= 0:
        raise LibertyError(f"pin {pin} gives a capacitance of {farads:g} F, which is not positive")
    return farads


def pwl(points):
    return "pwl(" + " ".join(f"{at:.12g} {level:.6g}" for at, level in points) + ")"


def vector(points):
    return "[ " + " ".join(f"{at:.12g} {level:.6g}" for at, level in points) + " ]"


def session(bank, stored, header, vdd, folder, row=0, column=0):
    """One ngspice run: the sleep point, the wake from it, the active bank, then one edge on a word line and on
    each bit line of a column."""
    bench = bank.bench
    line, left, right = bench.wordlines[row], bench.bitlines["bl", column], bench.bitlines["blb", column]
    loads = [f"c{name[1:]}" for name in (left, right)]
    wake_stop = banks.WAKE_START + banks.WAKE_RISE / 2 + banks.WAKE_WINDOW
    waves = {bench.wake: [(0, 0), (banks.WAKE_START, 0), (banks.WAKE_START + banks.WAKE_RISE, vdd)],
             line: [(0, 0), (PIN_STOP, 0)], left: [(0, vdd), (PIN_STOP, vdd)], right: [(0, vdd), (PIN_STOP, vdd)]}
    edges = {line: [(0, 0), (PIN_EDGES["wl"], 0), (PIN_EDGES["wl"] + EDGE, vdd),
                    (PIN_EDGES["wl"] + PIN_WINDOW, vdd), (PIN_EDGES["wl"] + PIN_WINDOW + EDGE, 0)],
             left: [(0, vdd), (PIN_EDGES["bl"], vdd), (PIN_EDGES["bl"] + EDGE, 0)],
             right: [(0, vdd), (PIN_EDGES["blb"], vdd), (PIN_EDGES["blb"] + EDGE, 0)]}

    control, outputs = banks.rail_control(bank, vdd)
    control += ["option abstol=1e-12", f"tran {banks.WAKE_STEP:g} {wake_stop:g} 0 {timing_bench.TMAX:g}",
                "write wake.raw", f"alter @{bench.wake}[pwl] = {vector([(0, vdd), (PIN_STOP, vdd)])}",
                f"option abstol={spice.LEAKAGE_ABSTOL:g}", "op", "write active.raw", "option abstol=1e-12",
                *(f"alter @{name}[pwl] = {vector(points)}" for name, points in edges.items()),
                *(f"alter {load} {NO_LOAD}" for load in loads),
                f"tran {banks.WAKE_STEP:g} {PIN_STOP:g} 0 {timing_bench.TMAX:g}", "write pins.raw", "quit"]
    outputs += ["wake.raw", "active.raw", "pins.raw"]

    seeds = banks.nodesets(bank, stored, vdd)
    kept = [*(f"v({node})" for node in [*bank.rails, "wake", "vdd", bank.top[f"wl[{row}]"],
                                         bank.top[f"bl[{column}]"], bank.top[f"blb[{column}]"], *seeds]),
            *(f"i({source})" for source in [*bench.sources(), bench.wake, line])]
    lines = banks.deck(bank, pwl(waves[bench.wake]), {name: pwl(points) for name, points in waves.items()
                                                      if name != bench.wake})
    return spice.simulate(folder, "liberty", f"footer liberty: {bank.name} (generated)", header,
                          lines + banks.saves(dict.fromkeys(kept)), nodesets=seeds, known=bank.known,
                          control=control, outputs=outputs, abstol=spice.LEAKAGE_ABSTOL)


def measure(bank, stored, header, vdd, folder, row=0, column=0):
    """(sleep current, active current, wake time, Vd, {pin: farads}) of the bank at one corner."""
    runs = session(bank, stored, header, vdd, folder, row, column)
    sleep = banks.sleep_result(bank, stored, runs, vdd, 0.0)
    if sleep.unsettled:
        raise LibertyError(f"{sleep.unsettled}, so the sleep leakage is not settled")
    if sleep.lost:
        raise LibertyError(f"{sleep.lost} cells lost their bit in sleep, so the bank has no leakage state to give")
    active = banks.current(runs["active.raw"], bank)
    for state, amperes in (("sleep", sleep.supply), ("active", active)):
        if not math.isfinite(amperes) or amperes <= 0:
            raise LibertyError(f"the bank draws {amperes:g} A in its {state} state, which is no leakage")

    wake = runs["wake.raw"]
    times = timing_bench.transient(wake)
    woken = timing_bench.edge(times, wake.voltage("wake"), vdd / 2, "wake", wake)
    seconds, piece, fell = timing_bench.wake_time(times, {node: wake.voltage(node) for node in bank.rails}, woken,
                                                  times[-1])
    if not fell:
        raise LibertyError(f"{piece} never falls below {banks.AWAKE_VOLTS * 1e3:g} mV after wake rises")
    capacitance = {"wake": charge_over_swing(times, wake.vectors[f"i({bank.bench.wake})"], wake.voltage("wake"),
                                             0.0, times[-1], "wake")}

    pins = runs["pins.raw"]
    times = timing_bench.transient(pins)
    sources = {"wl": bank.bench.wordlines[row], "bl": bank.bench.bitlines["bl", column],
               "blb": bank.bench.bitlines["blb", column]}
    nodes = {"wl": bank.top[f"wl[{row}]"], "bl": bank.top[f"bl[{column}]"], "blb": bank.top[f"blb[{column}]"]}
    for pin, start in PIN_EDGES.items():
        key = f"i({sources[pin]})"
        if key not in pins.vectors:
            raise LibertyError(f"{pins.folder / pins.name}.raw holds no {key}")
        capacitance[pin] = charge_over_swing(times, pins.vectors[key], pins.voltage(nodes[pin]), start - EDGE,
                                             start + PIN_WINDOW, pin)
    return sleep.supply, active, seconds, sleep.vd, capacitance


def characterise(netlist, testbench, limits, folder, corner):
    started = time.monotonic()
    _, [chosen] = corners.load(limits, [corner])
    run = Path(folder) / chosen.name
    header = corners.header(chosen, run)
    bank = banks.load([netlist], testbench)
    stored = banks.checkerboard(bank)
    sleep, active, wake, vd, capacitance = measure(bank, stored, header, chosen.vdd, run)
    return Figures(chosen.name, chosen.vdd, chosen.temp, sleep, active, wake, vd, capacitance,
                   time.monotonic() - started)


def area(gds, cell):
    """The bank's area in um2, from its bounding box in the layout."""
    from ..benches import area as area_bench

    layout = area_bench.read(gds)
    box = area_bench.cell(layout, cell, gds).bbox()
    return box.width() * box.height() * layout.dbu ** 2


def text(name, rows, columns, figures, square_um, command):
    """The Liberty file of one corner."""
    if not square_um > 0:
        raise LibertyError(f"the area {square_um:g} um2 is not positive")
    for state, amperes in (("sleep", figures.sleep_a), ("active", figures.active_a)):
        if not (math.isfinite(amperes) and amperes > 0):
            raise LibertyError(f"the {state} leakage at {figures.corner} is {amperes:g} A, which is no leakage")
    for pin in ("wake", "wl", "bl", "blb"):
        farads = figures.capacitance.get(pin)
        if farads is None or not (math.isfinite(farads) and farads > 0):
            raise LibertyError(f"pin {pin} at {figures.corner} has a capacitance of {farads}, which is not positive")
    if not (math.isfinite(figures.wake_s) and figures.wake_s > 0):
        raise LibertyError(f"the wake time at {figures.corner} is {figures.wake_s:g} s")
    corner = figures.corner
    sleep_nw, active_nw = (amperes * figures.vdd * 1e9 for amperes in (figures.sleep_a, figures.active_a))
    pf = {pin: farads * 1e12 for pin, farads in figures.capacitance.items()}
    hold_ns = (figures.wake_s + MARGIN) * 1e9
    setup_ns = FALL_SETUP * 1e9

    def bus(pin, width, direction, extra=""):
        return (f"    bus ({pin}) {{\n      bus_type : {pin}_bus ;\n      direction : {direction} ;\n"
                f"      capacitance : {pf[pin]:.6f} ;\n      related_power_pin : vdd ;\n"
                f"      related_ground_pin : vss ;\n{extra}    }}\n")

    def kind(pin, width):
        return (f"  type ({pin}_bus) {{\n    base_type : array ;\n    data_type : bit ;\n    bit_width : {width} ;\n"
                f"    bit_from : {width - 1} ;\n    bit_to : 0 ;\n    downto : true ;\n  }}\n")

    constraints = (f"      timing () {{\n        related_pin : \"wake\" ;\n        timing_type : non_seq_hold_rising ;\n"
                   f"        rise_constraint (scalar) {{\n          values (\"{hold_ns:.6f}\") ;\n        }}\n      }}\n"
                   f"      timing () {{\n        related_pin : \"wake\" ;\n        timing_type : non_seq_setup_falling ;\n"
                   f"        fall_constraint (scalar) {{\n          values (\"{setup_ns:.6f}\") ;\n        }}\n      }}\n")
    return (
        f"/* generated by {command} (python3 -m footer liberty) from ngspice runs of the reduced rc netlist at "
        f"{corner}; do not edit */\n"
        f"library ({name}_{corner}) {{\n"
        "  delay_model : table_lookup ;\n  time_unit : \"1ns\" ;\n  voltage_unit : \"1V\" ;\n  current_unit : \"1mA\" ;\n"
        "  pulling_resistance_unit : \"1kohm\" ;\n  leakage_power_unit : \"1nW\" ;\n  capacitive_load_unit (1, pf) ;\n"
        f"  nom_process : 1 ;\n  nom_voltage : {figures.vdd:g} ;\n  nom_temperature : {figures.temp:g} ;\n"
        f"  operating_conditions ({corner}) {{\n    process : 1 ;\n    voltage : {figures.vdd:g} ;\n"
        f"    temperature : {figures.temp:g} ;\n  }}\n  default_operating_conditions : {corner} ;\n"
        "  input_threshold_pct_rise : 50 ;\n  input_threshold_pct_fall : 50 ;\n"
        "  output_threshold_pct_rise : 50 ;\n  output_threshold_pct_fall : 50 ;\n"
        "  slew_lower_threshold_pct_rise : 20 ;\n  slew_lower_threshold_pct_fall : 20 ;\n"
        "  slew_upper_threshold_pct_rise : 80 ;\n  slew_upper_threshold_pct_fall : 80 ;\n"
        f"  voltage_map (vdd, {figures.vdd:g}) ;\n  voltage_map (vss, 0) ;\n"
        + kind("wl", rows) + kind("bl", columns) + kind("blb", columns) +
        f"  cell ({name}) {{\n    area : {square_um:.4f} ;\n    is_macro_cell : true ;\n    dont_touch : true ;\n"
        "    dont_use : true ;\n    interface_timing : true ;\n"
        f"    cell_leakage_power : {sleep_nw:.6g} ;\n"
        f"    leakage_power () {{\n      when : \"wake\" ;\n      value : {active_nw:.6g} ;\n    }}\n"
        f"    leakage_power () {{\n      when : \"!wake\" ;\n      value : {sleep_nw:.6g} ;\n    }}\n"
        "    pg_pin (vdd) {\n      voltage_name : vdd ;\n      pg_type : primary_power ;\n    }\n"
        "    pg_pin (vss) {\n      voltage_name : vss ;\n      pg_type : primary_ground ;\n    }\n"
        "    pin (wake) {\n      direction : input ;\n"
        f"      capacitance : {pf['wake']:.6f} ;\n      related_power_pin : vdd ;\n      related_ground_pin : vss ;\n    }}\n"
        "    pin (vgnd) {\n      direction : inout ;\n      related_power_pin : vdd ;\n      related_ground_pin : vss ;\n    }\n"
        + bus("wl", rows, "input", constraints) + bus("bl", columns, "inout") + bus("blb", columns, "inout") +
        "  }\n}\n")


def build(netlist, testbench, limits, gds, name, rows, columns, folder, output, jobs, command, chosen=None):
    """Characterise every corner of the limits file, jobs at a time, and write OUTPUT/NAME_CORNER.lib."""
    _, every = corners.load(limits, chosen)
    square_um = area(gds, name)
    output = Path(output)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(characterise, *zip(*[(netlist, testbench, limits, folder, corner.name)
                                                    for corner in every])))
    output.mkdir(parents=True, exist_ok=True)
    for figures in found:
        (output / f"{name}_{figures.corner}.lib").write_text(text(name, rows, columns, figures, square_um, command))
    return found


# reading a written file back

GROUP = re.compile(r"(\w+)\s*\(([^)]*)\)\s*\{")
ATTRIBUTE = re.compile(r"(\w+)\s*:\s*\"?([^;\"]*)\"?\s*;")


def parse(source):
    """The Liberty text as nested (kind, name, {attribute: value}, [groups]); a brace that does not close fails."""
    position, stack = 0, [("top", "", {}, [])]
    body = re.sub(r"/\*.*?\*/", "", source, flags=re.S)
    while position < len(body):
        rest = body[position:]
        stripped = rest.lstrip()
        if not stripped:
            break
        position += len(rest) - len(stripped)
        if stripped.startswith("}"):
            if len(stack) == 1:
                raise LibertyError("a closing brace with no group open")
            group = stack.pop()
            stack[-1][3].append(group)
            position += 1
            continue
        opened = GROUP.match(stripped)
        if opened:
            stack.append((opened[1], opened[2].strip().strip('"'), {}, []))
            position += opened.end()
            continue
        attribute = ATTRIBUTE.match(stripped)
        if attribute:
            stack[-1][2].setdefault(attribute[1], attribute[2].strip())
            position += attribute.end()
            continue
        values = re.match(r"(\w+)\s*\(([^)]*)\)\s*;", stripped)
        if values:
            stack[-1][2].setdefault(values[1], values[2].strip().strip('"'))
            position += values.end()
            continue
        raise LibertyError(f"cannot read the Liberty text at: {stripped[:40]!r}")
    if len(stack) != 1:
        raise LibertyError(f"{len(stack) - 1} groups are not closed")
    return stack[0]


def groups(node, kind):
    return [group for group in node[3] if group[0] == kind]


def one(node, kind, name=None):
    found = [group for group in groups(node, kind) if name is None or group[1] == name]
    if len(found) != 1:
        raise LibertyError(f"{len(found)} {kind} groups{f' named {name}' if name else ''} where one must be")
    return found[0]


def wake_constraint(source, cell):
    """(hold after wake rises, setup before wake falls) of the word lines, in ns, read from a Liberty text."""
    library = one(parse(source), "library")
    found = one(library, "cell", cell)
    lines = one(found, "bus", "wl")
    timings = {group[2].get("timing_type"): group for group in groups(lines, "timing")}
    wrong = [group[2].get("related_pin") for group in timings.values() if group[2].get("related_pin") != "wake"]
    if wrong:
        raise LibertyError(f"a word-line constraint names {wrong[0]} as its related pin, not wake")
    for pin in groups(found, "pin") + groups(found, "bus"):
        if pin[1] != "wl" and groups(pin, "timing"):
            raise LibertyError(f"pin {pin[1]} carries a constraint, where only the word lines may")
    values = []
    for kind, table in (("non_seq_hold_rising", "rise_constraint"), ("non_seq_setup_falling", "fall_constraint")):
        if kind not in timings:
            raise LibertyError(f"the word lines have no {kind} constraint against wake")
        value = one(timings[kind], table)[2].get("values")
        try:
            values.append(float(value))
        except (TypeError, ValueError):
            raise LibertyError(f"the {kind} constraint's value {value!r} is not a number") from None
    return tuple(values)


def leakage(source, cell):
    """{"wake": nW, "!wake": nW} of a Liberty text."""
    found = one(one(parse(source), "library"), "cell", cell)
    states = {group[2].get("when"): group[2].get("value") for group in groups(found, "leakage_power")}
    if set(states) != {"wake", "!wake"}:
        raise LibertyError(f"the leakage states are {sorted(map(str, states))}, not wake and !wake")
    try:
        return {state: float(value) for state, value in states.items()}
    except (TypeError, ValueError):
        raise LibertyError("a leakage value is not a number") from None


# the views against the benches

LEAKAGE_AGREEMENT = 0.10
WAKE_AGREEMENT = 0.05


def check(views, name, static, timing, wake_corner):
    """Lines of the comparison of each corner's Liberty with the static bench's supply currents, and of the wake
    constraint at wake_corner with the timing bench's wake_ns plus the margin; any miss stops it."""
    from ..benches import runs

    static_records = {key: record for key, record in runs.collect(static, "static").items()
                      if not runs.SAMPLE.fullmatch(key)}
    files = {path.stem[len(name) + 1:]: path for path in sorted(Path(views).glob(f"{name}_*.lib"))}
    if set(files) != set(static_records):
        raise LibertyError(f"Liberty corners {sorted(files)} against static bench corners {sorted(static_records)}")
    lines = []
    for corner, path in files.items():
        source = path.read_text()
        library = one(parse(source), "library")
        vdd = float(library[2].get("nom_voltage", "nan"))
        supply = static_records[corner].get("supply") or {}
        if set(supply) != {"sleep", "active"}:
            raise LibertyError(f"the static bench's record at {corner} holds no sleep and active supply currents")
        stated = leakage(source, name)
        for state, key in (("!wake", "sleep"), ("wake", "active")):
            bench_nw = supply[key] * vdd * 1e9
            if not bench_nw > 0:
                raise LibertyError(f"the static bench's {key} supply at {corner} is {supply[key]:g} A")
            miss = stated[state] / bench_nw - 1
            lines.append(f"{corner} {state}: Liberty {stated[state]:.4g} nW, static bench {bench_nw:.4g} nW "
                         f"({100 * miss:+.2f}%)")
            if abs(miss) > LEAKAGE_AGREEMENT:
                raise LibertyError(lines[-1] + f", more than {LEAKAGE_AGREEMENT:.0%} apart")

    if wake_corner not in files:
        raise LibertyError(f"no Liberty at {wake_corner}")
    record = runs.collect(timing, "timing").get(wake_corner)
    if record is None or "wake_ns" not in record["figures"]:
        raise LibertyError(f"the timing bench has no wake_ns at {wake_corner}")
    hold, setup = wake_constraint(files[wake_corner].read_text(), name)
    wanted = record["figures"]["wake_ns"] + MARGIN * 1e9
    miss = hold / wanted - 1
    lines.append(f"{wake_corner} wake constraint: Liberty {hold:.4g} ns, timing bench wake_ns plus "
                 f"{MARGIN * 1e12:g} ps {wanted:.4g} ns ({100 * miss:+.2f}%)")
    if abs(miss) > WAKE_AGREEMENT:
        raise LibertyError(lines[-1] + f", more than {WAKE_AGREEMENT:.0%} apart")
    if abs(setup - FALL_SETUP * 1e9) > 1e-9:
        raise LibertyError(f"the setup before wake falls is {setup:g} ns, not {FALL_SETUP * 1e9:g} ns")
    return lines


def table(views, name, run):
    """reStructuredText of every corner's Liberty figures."""
    from ..benches import runs

    rows = []
    for path in sorted(Path(views).glob(f"{name}_*.lib")):
        found = one(one(parse(path.read_text()), "library"), "cell", name)
        states = leakage(path.read_text(), name)
        hold, setup = wake_constraint(path.read_text(), name)
        pins = {pin[1]: float(pin[2]["capacitance"]) * 1e3 for pin in groups(found, "pin") + groups(found, "bus")
                if "capacitance" in pin[2]}
        rows.append([path.stem[len(name) + 1:], f"{states['!wake']:.4g}", f"{states['wake']:.4g}",
                     *(f"{pins[pin]:.4g}" for pin in ("wake", "wl", "bl", "blb")), f"{hold * 1e3:.1f}",
                     f"{setup * 1e3:.0f}"])
    if not rows:
        raise LibertyError(f"{views} holds no {name}_CORNER.lib")
    headings = ["corner", "sleep (nW)", "wake high (nW)", "wake (fF)", "wl (fF)", "bl (fF)", "blb (fF)",
                "wl hold after wake rises (ps)", "wl setup before wake falls (ps)"]
    return f".. generated by footer liberty-table from {run}; do not edit\n\n" + runs.rst_table(headings, rows) + "\n"
