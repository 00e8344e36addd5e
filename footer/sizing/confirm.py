"""The sizing tool's predictions held against ngspice runs of the whole bank at every corner."""

import json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..benches import bank
from ..errors import FooterError
from ..spice import corners

AGREEMENT = 0.30

# (prediction key, bank figure, words, scale from the bank's unit to the prediction's)
FIGURES = (
    ("vd_v", "vd", "Vd (V)", 1.0),
    ("leakage_ratio_pct", "ratio", "leakage ratio (%)", 1.0),
    ("wake_ns", "wake", "wake time (ns)", 1e9),
)


class ConfirmError(FooterError):
    pass


def predictions(path):
    path = Path(path)
    try:
        sizing = json.loads(path.read_text())
    except FileNotFoundError:
        raise ConfirmError(f"{path}: no such sizing file") from None
    except json.JSONDecodeError as error:
        raise ConfirmError(f"{path}: not valid JSON ({error})") from None
    found = sizing.get("predictions")
    if not isinstance(found, dict) or not found:
        raise ConfirmError(f"{path}: no predictions; write it with footer size")
    for corner, values in found.items():
        missing = [key for key, _, _, _ in FIGURES if not isinstance(values.get(key), (int, float))]
        if missing:
            raise ConfirmError(f"{path}: the predictions at {corner} lack {', '.join(missing)}")
    return sizing["name"], found


def simulate(corner, paths, bench, folder, kit):
    """Vd, leakage ratio, lost bits and wake time of the bank at one corner. Runs in a worker."""
    folder = Path(folder)
    header = corners.header(corner, folder, kit)
    try:
        sleep = bank.sleep(paths, bench, header, corner.vdd, folder / "sleep")
        wake = bank.wake(paths, bench, header, corner.vdd, folder / "wake", sleep.solution)
    except FooterError as error:
        raise ConfirmError(f"{corner.name}: {error}") from None
    return {"vd": sleep.vd, "ratio": sleep.ratio, "lost": sleep.lost, "wake": wake.time, "woke": wake.fell,
            "seconds": sleep.elapsed + wake.elapsed}


def difference(predicted, simulated):
    """Relative miss of a prediction, as a fraction of the simulated figure."""
    if simulated == 0:
        raise ConfirmError("a simulated figure of 0 leaves no relative difference")
    return (predicted - simulated) / simulated


def misses(rows, bound=AGREEMENT):
    """[(corner, words, predicted, simulated, difference)] for every figure more than bound away."""
    found = []
    for corner, predicted, simulated in rows:
        for key, figure, words, scale in FIGURES:
            miss = difference(predicted[key], simulated[figure] * scale)
            if abs(miss) > bound:
                found.append((corner, words, predicted[key], simulated[figure] * scale, miss))
    return found


def run(sizing_path, paths, bench, limits, folder, workers, names=None, kit=None):
    _, predicted = predictions(sizing_path)
    limits_kit, chosen = corners.load(limits, names)
    kit = kit or limits_kit
    corners.library(kit)
    absent = [corner.name for corner in chosen if corner.name not in predicted]
    if absent:
        raise ConfirmError(f"{sizing_path} predicts nothing at {', '.join(absent)}")
    for path in [*paths, bench]:
        if not Path(path).is_file():
            raise ConfirmError(f"{path}: no such netlist")

    folder = Path(folder)
    with ProcessPoolExecutor(workers) as pool:
        futures = [pool.submit(simulate, corner, [str(path) for path in paths], str(bench), folder / corner.name, kit)
                   for corner in chosen]
        simulated = {corner.name: future.result() for corner, future in zip(chosen, futures)}
    return [(corner.name, predicted[corner.name], simulated[corner.name]) for corner in chosen]


def report(rows, bound=AGREEMENT):
    heading = ["corner"]
    for _, _, words, _ in FIGURES:
        heading += [f"{words} tool", "ngspice", "diff"]
    heading += ["lost bits", "ngspice s"]
    lines = ["\t".join(heading)]
    for corner, predicted, simulated in rows:
        cells = [corner]
        for key, figure, _, scale in FIGURES:
            value = simulated[figure] * scale
            cells += [f"{predicted[key]:.4g}", f"{value:.4g}", f"{100 * difference(predicted[key], value):+.1f}%"]
        cells += [str(simulated["lost"]), f"{simulated['seconds']:.0f}"]
        lines.append("\t".join(cells))
    found = misses(rows, bound)
    lines.append("")
    if found:
        lines.append(f"misses beyond {bound * 100:g}%:")
        lines += [f"  {corner}: {words} {tool:.4g} by the tool, {value:.4g} by ngspice ({100 * miss:+.1f}%)"
                  for corner, words, tool, value, miss in found]
    else:
        lines.append(f"every prediction is within {bound * 100:g}% of ngspice")
    unwoken = [corner for corner, _, simulated in rows if not simulated["woke"]]
    if unwoken:
        lines.append(f"the rail never fell below 50 mV at {', '.join(unwoken)}, so the wake time is the whole window")
    return "\n".join(lines) + "\n"
