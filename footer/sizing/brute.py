"""The footer choice made again by brute force: ngspice runs of the whole schematic bank in place of the hand
equations, over the same diode sizes and by the same bisection of gated-ground fingers."""

import copy
import json
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..benches import bank
from ..errors import FooterError
from ..spice import corners, xschem
from . import sizing


class BruteError(FooterError):
    pass


def candidate(design, fingers, diode, folder):
    """Simulation netlist of the bank with its footer changed, from views that xschem/generate.py writes into folder."""
    design = copy.deepcopy(design)
    design["footer"]["gated_ground"].update(w=fingers * sizing.FINGER.w, fingers=fingers)
    design["footer"]["diode"].update(w=diode[0], l=diode[1], fingers=1)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{design['name']}.json"
    path.write_text(json.dumps(design, indent=2) + "\n")
    xschem.views([path], folder)
    return xschem.netlist(folder / f"{design['name']}.sch", path, folder)


def sleep_ratio(corner, path, testbench, folder, kit):
    """Leakage ratio in percent of the bank at one corner. Runs in a worker."""
    folder = Path(folder)
    header = corners.header(corner, folder, kit)
    return bank.sleep([str(path)], testbench, header, corner.vdd, folder / "sleep").ratio


def run(sizing_path, testbench, limits, folder, workers, kit=None, goals=sizing.Goals()):
    design = json.loads(Path(sizing_path).read_text())
    testbench = Path(testbench).resolve()
    if not testbench.is_file():
        raise BruteError(f"{testbench}: no such testbench netlist")
    limits_kit, found = corners.load(limits)
    kit = kit or limits_kit
    by_name = {corner.name: corner for corner in found}
    folder = Path(folder)
    started = time.monotonic()
    log = []

    fingers = design["footer"]["gated_ground"]["fingers"]
    places = {size: folder / f"diode_{size[0]:g}x{size[1]:g}" for size in sizing.DIODE_SIZES}
    with ProcessPoolExecutor(workers) as pool:
        built = {size: pool.submit(candidate, design, fingers, size, place) for size, place in places.items()}
        netlists = {size: future.result() for size, future in built.items()}
        futures = {(size, name): pool.submit(sleep_ratio, by_name[name], netlists[size], testbench,
                                             places[size] / name, kit)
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
        paths = [str(candidate(design, count, diode, place))]
        point = bank.sleep(paths, testbench, header, corner.vdd, place / "sleep")
        result = bank.wake(paths, testbench, header, corner.vdd, place, point.solution)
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
