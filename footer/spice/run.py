"""ngspice runs in folders of their own, started and read back through spicelib."""

import dataclasses
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .. import kits
from ..errors import FooterError

BEHAVIOUR = "hsa"
INIT = ("set num_threads=1", f"set ngbehavior={BEHAVIOUR}", "set ng_nomodcheck")
# no bench is told its kit, so every deck takes the default kit's gmin, and every leakage run its abstol
GMIN = kits.kit().gmin
LEAKAGE_ABSTOL = kits.kit().abstol

# a hang guard only: every bench limits its work by sweep points
HANG_SECONDS = 900

# each analysis of a control block is followed by its name and ngspice's running totals, and the block opens with
# the seconds spent loading the deck
PHASE = "footer-phase"
LOADED = "footer-loaded"
TOTALS = {"iterations": r"Total iterations = (\d+)", "points": r"Transient timepoints = (\d+)",
          "seconds": r"Total analysis time \(seconds\) = ([-+.\deE]+)"}
ELAPSED = re.compile(r"Total elapsed time \(seconds\) = ([-+.\deE]+)")

ERRORS = re.compile(
    r"^[ \t]*(error|fatal)\b(?![ \t]*=)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|iteration limit reached|no such command|is not a valid .* line|^[ \t]*undefined parameter|unable to open"
    r"|too (few|many) parameters|could not find|unknown subckt|nodeset on non-existent node",
    re.I)


# the lines of ngspice's own when an operating point finds no solution, and of the write after it, which finds no
# vector to write
NO_SOLUTION = re.compile(r"^Error: The operating point could not be simulated successfully\.$|^op simulation\(s\) "
                         r"aborted$|^Error during 'write': no writable vector found\.$")


class SpiceError(FooterError):
    pass


@dataclasses.dataclass
class Phase:
    name: str
    seconds: float
    iterations: int | None = None
    points: int | None = None

    def line(self):
        text = f"footer: phase {self.name}: {self.seconds:.2f} s"
        if self.iterations is not None:
            text += f", {self.iterations} iterations, {self.points} points"
        return text


def report_phases(found, stream=None):
    """Print one line a phase and the count of lines, so that a reader can tell a missing line."""
    stream = stream or sys.stderr
    for phase in found:
        print(phase.line(), file=stream)
    print(f"footer: phases: {len(found)}", file=stream)


def measured(name, *commands):
    """Control lines of one analysis followed by its phase mark and ngspice's running totals."""
    return [*commands, f"echo {PHASE} {name}", "rusage totiter tranpoints time"]


def phases(text, where="the log"):
    """[Phase] of a control block's run: the deck's load, then each measured analysis with its own seconds,
    Newton iterations and time points, from the running totals after it."""
    lines = text.splitlines()
    found, last = [], {"iterations": 0, "points": 0, "seconds": 0.0}
    for index, line in enumerate(lines):
        words = line.strip()
        if words == LOADED:
            elapsed = next((ELAPSED.search(one) for one in lines[index + 1:index + 4] if ELAPSED.search(one)), None)
            if elapsed is None:
                raise SpiceError(f"{where}: no elapsed time follows the load mark")
            found.append(Phase("load", float(elapsed[1])))
        elif words.startswith(PHASE + " "):
            block = "\n".join(lines[index + 1:index + 8])
            totals = {}
            for key, pattern in TOTALS.items():
                match = re.search(pattern, block)
                if match is None:
                    raise SpiceError(f"{where}: the phase {words[len(PHASE) + 1:]} has no {key} total")
                totals[key] = float(match[1])
            found.append(Phase(words[len(PHASE) + 1:], totals["seconds"] - last["seconds"],
                               int(totals["iterations"] - last["iterations"]), int(totals["points"] - last["points"])))
            last = totals
    return found


class Run:
    def __init__(self, folder, name, log, vectors):
        self.folder = Path(folder)
        self.name = name
        self.log = log
        self.vectors = vectors

    def voltage(self, node):
        key = f"v({node.lower()})"
        if key not in self.vectors:
            raise SpiceError(f"{self.folder / self.name}.raw holds no vector {key}")
        return self.vectors[key]


def simulate(folder, name, title, header, body, nodesets=None, known=None, seed=None, control=None, outputs=None,
             abstol=None, may_fail=()):
    """Run one deck and return its vectors.

    nodesets maps nodes to volts. Each node must be in known, the nodes of the deck as written, because
    ngspice drops a nodeset on a node that it does not find with no more than a warning.

    control, when given, is the body of a .control block, and outputs names the raw files that its write
    commands leave in the folder. The run then returns {output: Run}, each read back and checked. An output in
    may_fail is left out where its operating point found no solution and ngspice said so in exactly its own
    words; any other error still fails the run."""
    folder = Path(folder)
    nodesets = dict(nodesets or {})
    if nodesets:
        if known is None:
            raise SpiceError(f"{name}: nodesets given without the deck's nodes to check them against")
        present = {node.lower() for node in known}
        missing = [node for node in nodesets if node.lower() not in present]
        if missing:
            raise SpiceError(f"{name}: nodeset on {', '.join(missing[:3])}, which is no node of the deck")
    if not Path(header).is_file():
        raise SpiceError(f"{header}: no such header")
    if (control is None) != (outputs is None):
        raise SpiceError(f"{name}: a control block needs the names of the raw files that it writes, and only it")

    lines = [f"* {title}", f'.include "{Path(header).resolve()}"']
    if seed not in (None, ""):
        lines.append(f".option seed={int(seed)}")
    lines.append(f".option gmin={GMIN:g}" + (f" abstol={abstol:g}" if abstol else ""))
    lines += body
    if nodesets:
        lines += [f".nodeset v({node})={volts:.6g}" for node, volts in nodesets.items()]
    if control is not None:
        lines += [".control", f"echo {LOADED}", "rusage all", *control, ".endc"]
    lines.append(".end")

    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    deck = (folder / f"{name}.sp").resolve()
    raw, log, console = (deck.with_suffix(suffix) for suffix in (".raw", ".log", ".exe.log"))
    written = [folder.resolve() / output for output in outputs or ()]
    for old in (raw, log, console, *written):
        old.unlink(missing_ok=True)
    deck.write_text("\n".join(lines) + "\n")

    code = _run(deck)
    text = "".join(path.read_text(errors="replace") for path in (log, console) if path.exists())

    errors = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    missing = [output for output, path in zip(outputs or (), written) if not path.exists()]
    failed = [line for line in errors if NO_SOLUTION.search(line)]
    if failed and len(failed) == len(errors) and missing and set(missing) <= set(may_fail):
        errors = []
    else:
        missing = []
    if errors:
        raise SpiceError(f"{deck}: ngspice: {errors[0][:160]}")
    if code != 0:
        raise SpiceError(f"{deck}: ngspice exited with {code}")

    if control is None:
        runs = {name: _read(deck, raw, name, text)}
    else:
        runs = {output: _read(deck, path, Path(output).stem, text) for output, path in zip(outputs, written)
                if output not in missing}
    for run in runs.values():
        for node in nodesets:
            if f"v({node.lower()})" not in run.vectors:
                raise SpiceError(f"{deck}: the nodeset node {node} is not among the results")
    return runs[name] if control is None else runs


def _run(deck):
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    NGspiceSimulator.set_compatibility_mode(BEHAVIOUR)
    try:
        return NGspiceSimulator.run(deck, timeout=HANG_SECONDS, cwd=deck.parent, exe_log=True)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice still ran after {HANG_SECONDS} s") from None
    except Exception as error:  # spicelib's own, for a simulator that it cannot start
        raise SpiceError(f"{deck}: ngspice did not start ({error})") from None


def _read(deck, raw, name, text):
    if not raw.exists() or raw.stat().st_size == 0:
        raise SpiceError(f"{deck}: ngspice wrote no {raw.name}")
    return Run(deck.parent, name, text, read_raw(raw))


def read_raw(path):
    from spicelib import RawRead

    try:
        # every trace in one pass: read one at a time, a raw file of 8,000 vectors took minutes and 24 GB
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
        names = raw.get_trace_names()
        vectors = {name.lower(): np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in names}
    except Exception as error:  # spicelib raises several kinds on a cut or odd file
        raise SpiceError(f"{path}: cannot read the raw file ({error})") from None
    if not vectors:
        raise SpiceError(f"{path}: the raw file holds no vectors")
    return vectors
