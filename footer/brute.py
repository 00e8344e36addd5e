"""The footer choice made again by brute force: ngspice runs of the whole schematic bank in place of the hand
equations, over the same diode sizes and by the same bisection of gated-ground fingers."""

import copy
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import bank, corners, sizing
from .errors import FooterError

ROOT = Path(__file__).resolve().parent.parent


class BruteError(FooterError):
    pass


def generator():
    sys.path.insert(0, str(ROOT / "netlist"))
    try:
        import bank as netlist_bank
    finally:
        sys.path.pop(0)
    return netlist_bank


def bank_netlist(design, fingers, diode, path):
    design = copy.deepcopy(design)
    finger = sizing.FINGER
    design["footer"]["gated_ground"].update(w=fingers * finger.w, fingers=fingers)
    design["footer"]["diode"].update(w=diode[0], l=diode[1], fingers=1)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(generator().bank(design, "footer brute"))
    return path


def sleep_ratio(corner, design, fingers, diode, cell, folder, kit):
    """Leakage ratio in percent of the bank at one corner. Runs in a worker."""
    folder = Path(folder)
    header = corners.header(corner, folder, kit)
    path = bank_netlist(design, fingers, diode, folder / "bank.spice")
    found = bank.sleep([str(cell), str(path)], design["name"], header, corner.vdd, folder / "sleep")
    return found.ratio


def run(sizing_path, cell, limits, folder, workers, kit=None, goals=sizing.Goals()):
    design = json.loads(Path(sizing_path).read_text())
    limits_kit, found = corners.load(limits)
    kit = kit or limits_kit
    by_name = {corner.name: corner for corner in found}
    folder = Path(folder)
    started = time.monotonic()
    log = []

    fingers = design["footer"]["gated_ground"]["fingers"]
    with ProcessPoolExecutor(workers) as pool:
        futures = {(size, name): pool.submit(sleep_ratio, by_name[name], design, fingers, size, cell,
                                             folder / f"diode_{size[0]:g}x{size[1]:g}" / name, kit)
                   for size in sizing.DIODE_SIZES for name, _ in goals.leakage}
        ratios = {key: future.result() for key, future in futures.items()}
    diode = None
    for size in sizing.DIODE_SIZES:
        failed = [f"{ratios[size, name]:.1f}% at {name}" for name, bound in goals.leakage if ratios[size, name] > 100 * bound]
        log.append(f"diode {size[0]:g} x {size[1]:g} um: " + (", ".join(failed) if failed else "meets the leakage goals"))
        if not failed and diode is None:
            diode = size
    if diode is None:
        raise BruteError("no diode meets the leakage goals:\n" + "\n".join(log))

    corner = by_name[goals.wake_corner]
    header = corners.header(corner, folder / "wake", kit)

    def wakes(count):
        place = folder / f"wake/{count}"
        path = [str(cell), str(bank_netlist(design, count, diode, place / "bank.spice"))]
        point = bank.sleep(path, design["name"], header, corner.vdd, place / "sleep")
        result = bank.wake(path, design["name"], header, corner.vdd, place, point.solution)
        log.append(f"{count} fingers: wake {result.time * 1e12:.1f} ps at {corner.name}")
        return result.fell and result.time <= goals.wake_seconds

    low, high = 0, sizing.MOST_FINGERS
    while high - low > 1:
        middle = (low + high) // 2
        if wakes(middle):
            high = middle
        else:
            low = middle
    return diode, high, time.monotonic() - started, log
