"""Device and cell tables from ngspice, one session a corner, kept in build/ under a key of their inputs."""

import dataclasses
import hashlib
import json
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from .. import kits
from ..errors import FooterError
from ..spice import run as spice

# the sizing tool draws its candidates from the default kit's devices
KIT = kits.kit()

# diffusion beside a gate, as the kit's xschem symbols estimate it for a drawn device
DIFFUSION_UM = 0.29

DRAIN_STEPS = 90
SOURCE_STEPS = 45
GATE_STEPS = 36
RAIL_STEPS = 60
RAMP_SECONDS = 1e-9
RAMP_STEP = 2e-12
# the ramps start this far outside the tabulated range, because ngspice takes the first picoseconds of a ramp
# with a displacement current that has not built up yet and would put half the capacitance near 0 V
RAMP_LEAD_VOLTS = 0.1
CHARGE_ABSTOL = 1e-12

# leakage is interpolated as asinh(I / SCALE_AMPS): logarithmic over decades, and a junction current that
# turns a small channel current negative keeps its sign
SCALE_AMPS = 1e-18

VERSION = 5


class TableError(FooterError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float

    def line(self, name, drain, gate, source, body):
        area = self.w * DIFFUSION_UM
        perimeter = 2 * (self.w + DIFFUSION_UM)
        squares = DIFFUSION_UM / self.w
        return (f"X{name} {drain} {gate} {source} {body} {KIT.model(self.model)} W={self.w:g} L={self.l:g} nf=1 "
                f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g} nrd={squares:.6g} nrs={squares:.6g}")


@dataclasses.dataclass(frozen=True)
class Request:
    """What one corner's tables are made of: the cell's devices, the footer's unit finger and the diodes, each a
    (width, length) in um."""

    pull_down: Device
    access: Device
    pull_up: Device
    finger: Device
    diodes: tuple

    def key(self, header_text, vdd):
        text = json.dumps([VERSION, spice.GMIN, spice.LEAKAGE_ABSTOL, dataclasses.asdict(self), header_text, vdd], sort_keys=True)
        return hashlib.sha256(text.encode()).hexdigest()[:20]


class Tables:
    """One corner's tables, read through interpolation.

    Currents are in amperes for the device as drawn (not per um), positive in the sense named. Charges are in
    coulombs."""

    def __init__(self, request, vdd, arrays):
        self.request, self.vdd = request, vdd
        self.arrays = arrays
        drain, source, gate = arrays["drain_volts"], arrays["source_volts"], arrays["gate_volts"]
        self._off = {}
        for name in ("pull_down", "access", "finger"):
            for end in ("drain", "source"):
                self._off[name, end] = RegularGridInterpolator((source, drain), squash(arrays[f"off_{name}_{end}"]))
        self._on = {name: RegularGridInterpolator((gate, drain), arrays[f"on_{name}"])
                    for name in ("pull_down", "access", "finger", "pull_up")}

    def _check(self, volts, low, high, what):
        volts = np.asarray(volts, dtype=float)
        if np.any(volts < low - 1e-6) or np.any(volts > high + 1e-6):
            raise TableError(f"{what} {np.min(volts):.3g} to {np.max(volts):.3g} V lies outside the table's "
                             f"{low:.3g} to {high:.3g} V")
        return np.clip(volts, low, high)

    def off(self, name, end, source, drain):
        """Current into the drain ('drain') or out of the source ('source') of an off nfet.

        pull_down has its gate on its source, access and finger have theirs at ground; the body is at ground."""
        source = self._check(source, 0, self.arrays["source_volts"][-1], "source")
        drain = self._check(drain, 0, self.arrays["drain_volts"][-1], "drain")
        source, drain = np.broadcast_arrays(source, drain)
        values = stretch(self._off[name, end](np.stack([source.ravel(), drain.ravel()], axis=-1)))
        return values.reshape(source.shape) if source.shape else float(values[0])

    def pull_up_off(self, drain):
        """Current out of the drain of an off pull-up, source, gate and n-well at vdd."""
        drain = self._check(drain, 0, self.arrays["drain_volts"][-1], "drain")
        return stretch(np.interp(drain, self.arrays["drain_volts"], squash(self.arrays["off_pull_up"])))

    def diode(self, size, volts):
        """Current into a diode-connected nfet of one of the requested (width, length) sizes."""
        index = self._diode_index(size)
        volts = self._check(volts, 0, self.arrays["drain_volts"][-1], "diode voltage")
        return stretch(np.interp(volts, self.arrays["drain_volts"], squash(self.arrays["diode"][index])))

    def _diode_index(self, size):
        for index, known in enumerate(self.request.diodes):
            if np.allclose(known, size, rtol=0, atol=1e-9):
                return index
        raise TableError(f"no table for a diode of {size_words(size)} (tabulated: "
                         f"{', '.join(size_words(known) for known in self.request.diodes)})")

    def on(self, name, gate, drain):
        """Drain current of a device with its source and body on the rail it switches to.

        For the pull-up, gate and drain are the source-gate and source-drain voltages."""
        gate = self._check(gate, 0, self.arrays["gate_volts"][-1], "gate")
        drain = self._check(drain, 0, self.arrays["drain_volts"][-1], "drain")
        gate, drain = np.broadcast_arrays(gate, drain)
        values = self._on[name](np.stack([gate.ravel(), drain.ravel()], axis=-1))
        return values.reshape(gate.shape) if gate.shape else float(values[0])

    def junction(self, volts):
        """Current that the on pull-down of a sleeping cell, drain and source both at the rail's voltage, passes
        into the substrate."""
        volts = self._check(volts, 0, self.arrays["source_volts"][-1], "junction voltage")
        return stretch(np.interp(volts, self.arrays["source_volts"], squash(self.arrays["junction"])))

    def access_high(self):
        """(drain, source) leakage of the access device on the stored one: bit line and node both at vdd."""
        return float(self.arrays["access_high"][0]), float(self.arrays["access_high"][1])

    def read(self, rail):
        """Bit-line current of a cell that reads a zero, against the voltage of its rail."""
        rail = self._check(rail, 0, self.arrays["rail_volts"][-1], "rail")
        return np.interp(rail, self.arrays["rail_volts"], self.arrays["read"])

    def charge(self, what, volts):
        """Charge taken by the sleeping cell's rail and stored zero ('cell'), the drain of one finger of the
        gated-ground device ('finger') or the bit line of one cell ('bitline'), from 0 V (bit line: from vdd)."""
        axis = self.arrays["ramp_volts"]
        volts = self._check(volts, 0, axis[-1], f"{what} voltage")
        return np.interp(volts, axis, self.arrays[f"charge_{what}"])


def size_words(size):
    return f"{size[0]:g} x {size[1]:g} um"


def squash(amps):
    return np.arcsinh(np.asarray(amps) / SCALE_AMPS)


def stretch(values):
    return SCALE_AMPS * np.sinh(values)


def deck(request, vdd):
    """Body and control lines of the tables session."""
    down, access, up, finger = request.pull_down, request.access, request.pull_up, request.finger
    drain_step = vdd / DRAIN_STEPS
    top_source = drain_step * SOURCE_STEPS
    body = [f"vvdd nvdd 0 {vdd:g}", "vdrain ndrain 0 0", "vsource nsource 0 0", "vgate ngate 0 0", "vdrain2 ndrain2 0 0",
            "vrail nrail 0 0", f"vramp nramp 0 pwl(0 {-RAMP_LEAD_VOLTS:g} {RAMP_SECONDS:g} {top_source:g})",
            f"vblramp nblramp 0 pwl(0 {vdd + RAMP_LEAD_VOLTS:g} {RAMP_SECONDS:g} {vdd - top_source:g})"]

    # off devices against source and drain
    body += ["vod_pull_down ndrain od_pull_down 0", "vos_pull_down os_pull_down nsource 0",
             down.line("off_pull_down", "od_pull_down", "os_pull_down", "os_pull_down", "0")]
    for name, device in (("access", access), ("finger", finger)):
        body += [f"vod_{name} ndrain od_{name} 0", f"vos_{name} os_{name} nsource 0",
                 device.line(f"off_{name}", f"od_{name}", "0", f"os_{name}", "0")]
    body += ["vop op_up ndrain 0", up.line("off_pull_up", "op_up", "nvdd", "nvdd", "nvdd")]
    for index, (width, length) in enumerate(request.diodes):
        body += [f"vdio{index} ndrain dio{index} 0",
                 Device(finger.model, width, length).line(f"diode{index}", f"dio{index}", f"dio{index}", "0", "0")]
    body += ["vah_drain nvdd ah_drain 0", "vah_source ah_source nvdd 0",
             access.line("access_high", "ah_drain", "0", "ah_source", "0")]
    body += ["vjunction nsource junction 0", down.line("junction", "junction", "nvdd", "junction", "0")]

    # on devices against gate and drain
    for name, device in (("pull_down", down), ("access", access), ("finger", finger)):
        body += [f"von_{name} ndrain2 on_{name} 0", device.line(f"on_{name}", f"on_{name}", "ngate", "0", "0")]
    body += ["eup_gate up_gate 0 nvdd ngate 1", "eup_drain up_drain 0 nvdd ndrain2 1", "von_pull_up on_pull_up up_drain 0",
             up.line("on_pull_up", "on_pull_up", "up_gate", "nvdd", "nvdd")]

    # a cell reading its zero against its rail
    body += ["vread_bl nvdd rbl 0", "vread_blb nvdd rblb 0"]
    body += cell_lines("read", "rbl", "rblb", "nvdd", "rq", "rqb", "nrail", request)

    # charges: a sleeping cell's rail and zero, a finger's drain, a bit line
    body += ["vq_cell nramp qrail 0"]
    body += cell_lines("charge", "nvdd", "nvdd", "0", "qq", "qqb", "qrail", request)
    body += ["vq_finger nramp qfinger 0", finger.line("charge_finger", "qfinger", "0", "0", "0")]
    body += ["vq_bitline0 nblramp qbl0 0", access.line("charge_bl0", "qbl0", "0", "0", "0"),
             "vq_bitline1 nblramp qbl1 0", access.line("charge_bl1", "qbl1", "0", "nvdd", "0")]

    nodesets = {"rq": 0.0, "rqb": vdd, "qq": 0.0, "qqb": vdd}
    gate_step = vdd / GATE_STEPS
    rail_step = top_source / RAIL_STEPS
    sources = [line.split()[0] for line in body if line[0] in "ve"]
    kept = [f"v({node})" for node in ("ndrain", "nsource", "ngate", "ndrain2", "nrail", "nramp", "nblramp", "rq", "rqb", "qq", "qqb")]
    kept += [f"i({source})" for source in sources if source[0] == "v"]
    control = [
        "save " + " ".join(kept),
        f"dc vdrain 0 {vdd:.6g} {drain_step:.6g} vsource 0 {top_source:.6g} {drain_step:.6g}",
        "write off.raw",
        f"dc vdrain2 0 {vdd:.6g} {drain_step:.6g} vgate 0 {vdd:.6g} {gate_step:.6g}",
        "write on.raw",
        f"dc vrail 0 {top_source:.6g} {rail_step:.6g}",
        "write read.raw",
        # the leakage abstol stalls a transient's steps
        f"option abstol={CHARGE_ABSTOL:g}",
        f"tran {RAMP_STEP:g} {RAMP_SECONDS:g} 0 {RAMP_STEP:g}",
        "write charge.raw",
    ]
    return body, control, nodesets


def cell_lines(prefix, bitline, bitline_bar, wordline, q, qb, rail, request):
    down, access, up = request.pull_down, request.access, request.pull_up
    return [
        up.line(f"{prefix}_pul", q, qb, "nvdd", "nvdd"), up.line(f"{prefix}_pur", qb, q, "nvdd", "nvdd"),
        down.line(f"{prefix}_pdl", q, qb, rail, "0"), down.line(f"{prefix}_pdr", qb, q, rail, "0"),
        access.line(f"{prefix}_al", bitline, wordline, q, "0"), access.line(f"{prefix}_ar", bitline_bar, wordline, qb, "0"),
    ]


def build(request, corner_header, vdd, folder, cache):
    """The corner's tables, from the cache when a table of the same inputs is there."""
    header_text = Path(corner_header).read_text()
    key = request.key(header_text, vdd)
    cached = Path(cache) / f"{key}.npz"
    if cached.exists():
        return Tables(request, vdd, load(cached))

    body, control, nodesets = deck(request, vdd)
    known = {word for line in body for word in line.split()[1:5]}
    runs = spice.simulate(folder, "tables", "footer tables (generated)", corner_header, body, nodesets=nodesets,
                          known=known, control=control, outputs=["off.raw", "on.raw", "read.raw", "charge.raw"],
                          abstol=spice.LEAKAGE_ABSTOL)
    arrays = collect(runs, request, vdd)
    Path(cache).mkdir(parents=True, exist_ok=True)
    partial = cached.with_suffix(".part.npz")
    np.savez(partial, **arrays)
    partial.replace(cached)
    return Tables(request, vdd, arrays)


def collect(runs, request, vdd):
    def current(run, source):
        key = f"i({source})"
        if key not in run.vectors:
            raise TableError(f"{run.folder / run.name}.raw holds no {key}")
        return run.vectors[key]

    drain_count, source_count, gate_count = DRAIN_STEPS + 1, SOURCE_STEPS + 1, GATE_STEPS + 1
    arrays = {}
    off, on, read, charge = (runs[name] for name in ("off.raw", "on.raw", "read.raw", "charge.raw"))

    def grid(values, rows, columns, what):
        if values.size != rows * columns:
            raise TableError(f"{what}: {values.size} points where the sweep gives {rows} x {columns}")
        return values.reshape(rows, columns)

    arrays["drain_volts"] = grid(off.voltage("ndrain"), source_count, drain_count, "off sweep")[0]
    arrays["source_volts"] = grid(off.voltage("nsource"), source_count, drain_count, "off sweep")[:, 0]
    for name in ("pull_down", "access", "finger"):
        arrays[f"off_{name}_drain"] = grid(current(off, f"vod_{name}"), source_count, drain_count, name)
        arrays[f"off_{name}_source"] = grid(current(off, f"vos_{name}"), source_count, drain_count, name)
    arrays["off_pull_up"] = grid(current(off, "vop"), source_count, drain_count, "pull_up")[0]
    arrays["diode"] = np.array([grid(current(off, f"vdio{index}"), source_count, drain_count, "diode")[0]
                                for index in range(len(request.diodes))])
    arrays["access_high"] = np.array([current(off, "vah_drain")[0], current(off, "vah_source")[0]])
    arrays["junction"] = grid(current(off, "vjunction"), source_count, drain_count, "junction")[:, 0]

    arrays["gate_volts"] = grid(on.voltage("ngate"), gate_count, drain_count, "on sweep")[:, 0]
    if not np.allclose(grid(on.voltage("ndrain2"), gate_count, drain_count, "on sweep")[0], arrays["drain_volts"]):
        raise TableError("the on sweep's drain voltages differ from the off sweep's")
    for name in ("pull_down", "access", "finger", "pull_up"):
        arrays[f"on_{name}"] = grid(current(on, f"von_{name}"), gate_count, drain_count, name)

    if np.any(read.voltage("rq") >= read.voltage("rqb")):
        raise TableError("the cell that reads its zero lost it during the read sweep")
    if np.any(charge.voltage("qq") >= charge.voltage("qqb")):
        raise TableError("the sleeping cell lost its zero during the charge ramp")
    arrays["rail_volts"] = read.voltage("nrail")
    arrays["read"] = current(read, "vread_bl")

    time = charge.vectors.get("time")
    if time is None or len(time) < 10:
        raise TableError(f"{charge.folder / charge.name}.raw holds no usable time axis")
    ramp = charge.voltage("nramp")
    if np.any(np.diff(ramp) <= 0) or ramp[0] > -RAMP_LEAD_VOLTS / 2:
        raise TableError("the charge ramp does not rise from below 0 V at every step")
    axis = np.concatenate([[0.0], ramp[ramp > 0]])
    bitline = vdd - charge.voltage("nblramp")
    for name, sources, volts in (("cell", ["vq_cell"], ramp), ("finger", ["vq_finger"], ramp),
                                 ("bitline", ["vq_bitline0", "vq_bitline1"], bitline)):
        flow = sum(current(charge, source) for source in sources) / len(sources)
        if name == "bitline":
            flow = -flow
        taken = np.concatenate([[0.0], np.cumsum(np.diff(time) * (flow[1:] + flow[:-1]) / 2)])
        arrays[f"charge_{name}"] = np.interp(axis, volts, taken) - np.interp(0.0, volts, taken)
    arrays["ramp_volts"] = axis

    for name, values in arrays.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"the table {name} holds a value that is not a number")
    return arrays


def load(path):
    if not Path(path).is_file():
        raise TableError(f"{path}: missing device table")
    try:
        with np.load(path) as data:
            arrays = {name: data[name] for name in data.files}
    except Exception as error:  # numpy raises several kinds on a cut or foreign file
        raise TableError(f"{path}: garbled device table ({error})") from None
    needed = {"drain_volts", "source_volts", "gate_volts", "rail_volts", "ramp_volts", "read", "diode", "access_high", "junction",
              "off_pull_up", "charge_cell", "charge_finger", "charge_bitline",
              *(f"off_{name}_{end}" for name in ("pull_down", "access", "finger") for end in ("drain", "source")),
              *(f"on_{name}" for name in ("pull_down", "access", "finger", "pull_up"))}
    missing = needed - set(arrays)
    if missing:
        raise TableError(f"{path}: garbled device table, without {', '.join(sorted(missing))}")
    return arrays
