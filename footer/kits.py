"""What the code takes from a process kit, one entry a kit."""

import dataclasses

from .errors import FooterError

DEFAULT = "sky130"


class KitError(FooterError):
    pass


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    folder: str
    prefix: str
    primitives: str
    transistor: str
    devices: dict
    library: str
    processes: tuple
    typical: str
    rc_names: dict
    rc_files: tuple
    supply: float
    supplies: dict
    gmin: float
    abstol: float
    generator: str
    drawn: dict
    xschemrc: str
    met2: tuple
    met2_ohms_per_square: float

    def model(self, device):
        """The model name that a netlist calls for one of the kit's devices."""
        return self.prefix + device


SKY130_PREFIX = "sky130_fd_pr__"
SKY130_DEVICES = {"pull_down": "nfet_01v8_lvt", "access": "nfet_01v8_lvt", "pull_up": "pfet_01v8",
                  "gated_ground": "nfet_01v8", "diode": "nfet_01v8", "precharge": "pfet_01v8",
                  "write_driver": "nfet_01v8"}

KITS = {
    "sky130": Kit(
        name="sky130",
        folder="sky130A",
        prefix=SKY130_PREFIX,
        primitives="sky130_fd_pr",
        transistor=SKY130_PREFIX + r"(?:special_)?[np]fet\w*",
        devices=SKY130_DEVICES,
        library="libs.tech/combined/sky130.lib.spice",
        processes=("tt", "ss", "ff", "sf", "fs"),
        typical="tt",
        # a corner's res and cap setting as the library's file names spell it, short and long
        rc_names={None: ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")},
        # the typical files that a process section includes, and their names at a corner's res and cap
        rc_files=(("parameters_res_nom", "parameters_res_{res}"), ("parameters_cap_nom", "parameters_cap_{cap}"),
                  ("res_typical__cap_typical", "res_{res_long}__cap_{cap_long}")),
        supply=1.8,
        supplies={"tt": 1.8, "ss": 1.62, "ff": 1.98, "sf": 1.62, "fs": 1.62},
        # at 1e-15 the sleep current of a -40 C bank still moves by up to 8% when gmin falls tenfold, and at 1e-17
        # by 3% once the devices carry their diffusion areas; at 1e-18 it moves by under 0.1%
        gmin=1e-18,
        # the default abstol of 1 pA lets every device current settle to within a picoampere, which is the whole
        # sleep current of a cold 256-cell bank, so leakage runs ask for 1e-18; there the gmin check of a bank at
        # ss -40 C moves by 0.01% rather than 2.5%. It stays off elsewhere, because a closed-loop sweep of a cell
        # at 1e-18 jumps branches and a transient stalls its steps
        abstol=1e-18,
        generator="sky130",
        # Magic's generators take the model's own name
        drawn={device: SKY130_PREFIX + device for device in sorted(set(SKY130_DEVICES.values()))},
        xschemrc="libs.tech/xschem/xschemrc",
        # the layer of the cells' rail straps, and its sheet resistance as Magic's sky130A tech file extracts it
        met2=(69, 20),
        met2_ohms_per_square=0.125,
    ),
}


def kit(name=DEFAULT):
    try:
        return KITS[name]
    except (KeyError, TypeError):
        raise KitError(f"kit {name} is not on this machine (footer/kits.py holds {', '.join(KITS)})") from None
