import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def kit_header(folder, process="tt", temp=27, vdd=1.8):
    """A header in the form that signoff writes: the kit's corner section with whole paths, then seed, temperature and vdd."""
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set, so the kit's models cannot be found")
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    section = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)[1]
    lines = [f"* {process}_{temp}"]
    for line in section.split("\n"):
        if line.startswith(".include "):
            lines.append(f".include {library.parent / line.split()[1].strip(chr(34))}")
        elif line.startswith("."):
            lines.append(line)
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def header(tmp_path):
    return kit_header(tmp_path)


@pytest.fixture
def plain_header(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text("* no models\n.param vdd=1.8\n")
    return path


def write_testbench(folder, model, ports, tie="1e15", skip=()):
    """A testbench in the form that xschem writes for a bank with these ports, less the sources in skip."""
    nodes = ["GND" if port == "vss" else port for port in ports]
    lines = [f"** testbench of {model}", f"xbank {' '.join(nodes)} {model}"]
    for port in ports:
        name = re.sub(r"\[(\d+)\]", r"\1", port)
        if port in ("vss", "vgnd") or f"v{name}" in skip:
            continue
        value = "0" if port.startswith("wl") else "{vdd}"
        lines.append(f"v{name} {port} GND {value}")
        if port.startswith("bl"):
            lines.append(f"c{name} {port} GND 15f m=1")
    if "vgnd" in ports and tie:
        lines.append(f"rtie vgnd GND {tie} m=1")
    lines += [".GLOBAL GND", ".end"]
    path = Path(folder) / f"{model}_tb.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_pattern_testbench(folder, model, ports, skip=()):
    """A pattern testbench in the form that xschem writes: a precharge pfet and a write driver on every bit line,
    less the elements in skip."""
    nodes = ["GND" if port == "vss" else port for port in ports]
    lines = [f"** pattern testbench of {model}", f"xbank {' '.join(nodes)} {model}",
             "vvdd vdd GND {vdd}", "vwake wake GND {vdd}", "vpre pre_b GND 0"]
    device = "L=0.15 W=2 nf=1 mult=1 m=1"
    for port in ports:
        name = re.sub(r"\[(\d+)\]", r"\1", port)
        if port.startswith("wl"):
            lines.append(f"v{name} {port} GND 0")
        elif port.startswith("bl"):
            lines += [f"XMP{name} vdd pre_b {port} vdd sky130_fd_pr__pfet_01v8 {device}",
                      f"XMN{name} {port} w{name} GND GND sky130_fd_pr__nfet_01v8 {device}",
                      f"vw{name} w{name} GND 0", f"c{name} {port} GND 15f m=1"]
    lines = [line for line in lines if line.split()[0] not in skip]
    lines += [".GLOBAL GND", ".end"]
    path = Path(folder) / f"{model}_pattern_tb.spice"
    path.write_text("\n".join(lines) + "\n")
    return path
