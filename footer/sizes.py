"""The sizing file: device sizes shared by the schematics, the layouts and the benches."""

import json
from pathlib import Path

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


def load(path):
    sizing = read(path)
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
    lines = []
    for group in ("cell", "footer"):
        for name, device in sizing[group].items():
            for key, value in device.items():
                lines.append(f"set ::size({name},{key}) {value}")
    return "\n".join(lines) + "\n"
