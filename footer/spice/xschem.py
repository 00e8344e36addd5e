"""Netlists of the project's xschem views, in the LVS or simulation form that the Makefile writes."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .. import kits, sizes
from ..errors import FooterError

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "xschem"


class XschemError(FooterError):
    pass


def views(paths, folder):
    """Write the footer, bank and testbench views of the sizing files into folder with xschem/generate.py."""
    # the script finds the footer package through its path, which holds xschem/ and not the checkout
    search = [str(ROOT), *filter(None, [os.environ.get("PYTHONPATH")])]
    environment = {**os.environ, "PYTHONPATH": os.pathsep.join(search)}
    result = subprocess.run([sys.executable, str(LIBRARY / "generate.py"), *map(str, paths), "-o", str(folder)],
                            env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise XschemError(result.stderr.strip() or f"xschem/generate.py exited {result.returncode}")
    return Path(folder)


def netlist(schematic, sizing, folder, lvs=False):
    """Path of FOLDER/NAME.spice, the netlist of schematic NAME.sch with the sizes of sizing (a sizes Tcl file, or
    a sizing file that is turned into one). A schematic whose name ends in _tb is netlisted as a top-level deck, any
    other as a subcircuit. Symbols are looked up in the schematic's own folder first and in xschem/ after it."""
    schematic = Path(schematic).resolve()
    folder = Path(folder).resolve()
    if not schematic.is_file():
        raise XschemError(f"{schematic}: no such schematic")
    if shutil.which("xschem") is None:
        raise XschemError("xschem is not on PATH")
    if "PDK_ROOT" not in os.environ:
        raise XschemError("PDK_ROOT is not set, so the kit's xschemrc cannot be found")

    folder.mkdir(parents=True, exist_ok=True)
    sizing = Path(sizing)
    if sizing.suffix == ".tcl":
        if not sizing.is_file():
            raise XschemError(f"{sizing}: no such sizes file")
        tcl = sizing.resolve()
        named = re.search(r"^set ::kit\(name\) (\S+)$", tcl.read_text(), re.M)
        kit = kits.kit(named[1] if named else kits.DEFAULT)
    else:
        tcl = folder / f"{schematic.stem}.tcl"
        sized = sizes.load(sizing)
        tcl.write_text(sizes.tcl(sized))
        kit = sizes.kit(sized)
    rcfile = Path(os.environ["PDK_ROOT"], kit.folder, kit.xschemrc)
    if not rcfile.is_file():
        raise XschemError(f"{rcfile}: no such xschemrc")

    deck = schematic.stem.endswith("_tb")
    settings = ["set undo_type memory", f"source {{{tcl}}}"]
    if not deck:
        settings.append("set top_subckt 1")
    if lvs:
        settings.append("set lvs_netlist 1")
    library = ":".join(dict.fromkeys([str(schematic.parent), str(LIBRARY)]))
    path = folder / f"{schematic.stem}.spice"
    path.unlink(missing_ok=True)

    # xschem exits 1 with no netlist when HOME has no .xschem, and a home of its own keeps the user's settings out
    with tempfile.TemporaryDirectory() as home:
        (Path(home) / ".xschem").mkdir()
        environment = {**os.environ, "HOME": home, "XSCHEM_USER_LIBRARY_PATH": library}
        result = subprocess.run(["xschem", "--rcfile", str(rcfile), "-n", "-s", "-q", "-x",
                                 "--tcl", "; ".join(settings), "-o", str(folder), "-N", path.name, str(schematic)],
                                env=environment, capture_output=True, text=True)
    if result.returncode != 0 or not path.is_file() or path.stat().st_size == 0:
        told = (result.stderr or result.stdout).strip().splitlines()[-5:]
        raise XschemError(f"xschem wrote no netlist of {schematic} (exit {result.returncode})"
                          + "".join(f"\n  {line}" for line in told))

    if not deck and not lvs:
        path.write_text(uncommented_top(path.read_text()))
    return path


def uncommented_top(text):
    """The simulation netlist with its top-level .subckt and .ends made live again. xschem comments them out
    outside LVS form, and a bank's header lists its buses with commas over *+ lines."""
    def header(match):
        lines = match[0].replace(",", " ")
        return re.sub(r"^\*\+", "+", lines[2:], flags=re.M)

    text = re.sub(r"^\*\*\.subckt .*(?:\n\*\+.*)*", header, text, count=1, flags=re.M)
    return re.sub(r"^\*\*\.ends", ".ends", text, flags=re.M)
