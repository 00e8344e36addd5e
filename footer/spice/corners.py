"""Process corners from a limits file, and model headers for them in the form that signoff writes."""

import dataclasses
import os
import re
import tomllib
from pathlib import Path

from .. import kits
from ..errors import FooterError


class CornerError(FooterError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None


def load(path, names=None):
    """(kit, [Corner]) from a limits file, in its order, or only the corners named."""
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not valid TOML ({error})") from None

    kit = limits.get("kit")
    if not isinstance(kit, str):
        raise CornerError(f"{path}: no kit")
    found = kits.kit(kit)
    corners = []
    for entry in limits.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res"), entry.get("cap"))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: a [[corner]] lacks or garbles {error}") from None
        if corner.process not in found.processes:
            raise CornerError(f"{path}: corner {corner.name} has process {corner.process}, not one of "
                              f"{', '.join(found.processes)}")
        if corner.res not in found.rc_names or corner.cap not in found.rc_names or (corner.res is None) != (corner.cap is None):
            raise CornerError(f"{path}: corner {corner.name} needs res and cap both low or both high, or neither")
        corners.append(corner)
    if not corners:
        raise CornerError(f"{path}: no [[corner]]")

    if names:
        known = {corner.name: corner for corner in corners}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise CornerError(f"unknown corner {', '.join(unknown)} (known: {', '.join(known)})")
        corners = [known[name] for name in names]
    return kit, corners


def library(kit):
    """The kit's combined model library, which must be on this machine."""
    found = kits.kit(kit)
    if "PDK_ROOT" not in os.environ:
        raise CornerError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(os.environ["PDK_ROOT"], found.folder, found.library)
    if not path.is_file():
        raise CornerError(f"kit {kit} is not on this machine ({path} is missing)")
    return path


def header(corner, folder, kit=kits.DEFAULT, seed=1):
    """A header for one corner: the kit's section with whole paths, the res and cap files of the corner,
    then seed, temperature and vdd."""
    path = library(kit)
    entry = kits.kit(kit)
    res, res_long = entry.rc_names[corner.res]
    cap, cap_long = entry.rc_names[corner.cap]
    found = re.search(rf"^\.lib {corner.process}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise CornerError(f"{path}: no section {corner.process}")

    lines = [f"* {corner.name}"]
    for line in found[1].split("\n"):
        if line.startswith(".include "):
            name = line.split()[1].strip('"')
            for typical, cornered in entry.rc_files:
                name = name.replace(typical, cornered.format(res=res, cap=cap, res_long=res_long, cap_long=cap_long))
            if not (path.parent / name).is_file():
                raise CornerError(f"{path.parent / name}: missing from the kit")
            lines.append(f".include {path.parent / name}")
        elif line.startswith("."):
            lines.append(line)
    lines += [f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "header.spice"
    target.write_text("\n".join(lines) + "\n")
    return target
