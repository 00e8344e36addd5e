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
