"""ngspice runs in folders of their own, with their results read back through spicelib."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .errors import FooterError

INIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")
GMIN = 1e-15

# a hang guard only: every bench limits its work by sweep points
HANG_SECONDS = 900

ERRORS = re.compile(
    r"^[ \t]*(error|fatal)\b(?![ \t]*=)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|iteration limit reached|no such command|is not a valid .* line|^[ \t]*undefined parameter|unable to open"
    r"|too (few|many) parameters|could not find|unknown subckt|nodeset on non-existent node",
    re.I)


class SpiceError(FooterError):
    pass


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


def simulate(folder, name, title, header, body, nodesets=None, known=None, seed=None):
    """Run one deck and return its vectors.

    nodesets maps nodes to volts. Each node must be in known, the nodes of the deck as written, because
    ngspice drops a nodeset on a node that it does not find with no more than a warning."""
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

    lines = [f"* {title}", f'.include "{Path(header).resolve()}"']
    if seed not in (None, ""):
        lines.append(f".option seed={int(seed)}")
    lines.append(f".option gmin={GMIN:g}")
    lines += body
    if nodesets:
        lines += [f".nodeset v({node})={volts:.6g}" for node, volts in nodesets.items()]
    lines.append(".end")

    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    deck, raw, log = (folder / f"{name}{suffix}" for suffix in (".sp", ".raw", ".log"))
    for old in (raw, log):
        old.unlink(missing_ok=True)
    deck.write_text("\n".join(lines) + "\n")

    try:
        done = subprocess.run(["ngspice", "-b", "-r", raw.name, "-o", log.name, deck.name], cwd=folder,
                              capture_output=True, text=True, timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice still ran after {HANG_SECONDS} s") from None
    text = (log.read_text(errors="replace") if log.exists() else "") + done.stdout + done.stderr

    errors = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if errors:
        raise SpiceError(f"{deck}: ngspice: {errors[0][:160]}")
    if done.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {done.returncode}")
    if not raw.exists() or raw.stat().st_size == 0:
        raise SpiceError(f"{deck}: ngspice wrote no {raw.name}")

    vectors = read_raw(raw)
    for node in nodesets:
        if f"v({node.lower()})" not in vectors:
            raise SpiceError(f"{deck}: the nodeset node {node} is not among the results")
    return Run(folder, name, text, vectors)


def read_raw(path):
    from spicelib import RawRead

    try:
        raw = RawRead(str(path), verbose=False)
        names = raw.get_trace_names()
        vectors = {name.lower(): np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in names}
    except Exception as error:  # spicelib raises several kinds on a cut or odd file
        raise SpiceError(f"{path}: cannot read the raw file ({error})") from None
    if not vectors:
        raise SpiceError(f"{path}: the raw file holds no vectors")
    return vectors
