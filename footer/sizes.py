"""The sizing file: device sizes shared by the schematics, the layouts and the benches."""

import json
from pathlib import Path

from . import kits

CELL_DEVICES = ("pull_down", "access", "pull_up")
FOOTER_DEVICES = ("gated_ground", "diode")


class SizingError(Exception):
    pass


def read(path):
    """The sizing file's JSON object, unchecked."""
    path = Path(path)
    try:
        sizing = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(sizing, dict):
        raise SizingError(f"{path}: not a sizing file, which holds an object")
    return sizing


def kit(sizing):
    """The kit that a sizing file names, sky130 where it names none."""
    return kits.kit(sizing.get("kit", kits.DEFAULT))


def supply(sizing):
    """The bank's supply in volts, the kit's nominal supply where the file gives none."""
    return sizing.get("supply_v", kit(sizing).supply)


def load(path):
    sizing = read(path)
    try:
        kit(sizing)
    except kits.KitError as error:
        raise SizingError(f"{path}: {error}") from None
    volts = supply(sizing)
    if not isinstance(volts, (int, float)) or isinstance(volts, bool) or volts <= 0:
        raise SizingError(f"{path}: supply_v must be a positive number of volts")
    for group, names in (("cell", CELL_DEVICES), ("footer", FOOTER_DEVICES)):
        for name in names:
            device = sizing.get(group, {}).get(name)
            if not isinstance(device, dict):
                raise SizingError(f"{path}: {group}.{name} is missing")
            for key in ("w", "l"):
                value = device.get(key)
                if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                    raise SizingError(f"{path}: {group}.{name}.{key} must be a positive number of um")
            if not isinstance(device.get("model"), str):
                raise SizingError(f"{path}: {group}.{name}.model is missing")
    return sizing


def tcl(sizing):
    """Tcl variables of the sizes, and of the kit's names for Magic's device generators."""
    found = kit(sizing)
    lines = [f"set ::kit(name) {found.name}", f"set ::kit(generator) {found.generator}"]
    for group in ("cell", "footer"):
        for name, device in sizing[group].items():
            for key, value in device.items():
                lines.append(f"set ::size({name},{key}) {value}")
            if device.get("model") not in found.drawn:
                raise SizingError(f"{group}.{name}: kit {found.name} has no generator for {device.get('model')}")
            lines.append(f"set ::size({name},drawn) {found.drawn[device['model']]}")
    return "\n".join(lines) + "\n"
