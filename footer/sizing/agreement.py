"""The sizing tool's Vd, wake time and leakage ratio for a drawn bank, with the rail's wiring, held against the
extracted bank's static and timing runs at every corner."""

import json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import sizes
from ..benches import runs
from ..errors import FooterError
from ..spice import corners
from . import equations, sizing, tables

AGREEMENT = 0.30
# (prediction key, bench, record figure, heading, scale of the record's figure to the prediction's)
FIGURES = (("vd_v", "static", "vd", "Vd (mV)", 1e3),
           ("wake_ns", "timing", "wake_ns", "wake (ps)", 1e3),
           ("leakage_ratio_pct", "static", "leakage_ratio_pct", "leakage ratio (%)", 1.0))
KEYS = ("vd_v", "leakage_ratio_pct", "wake_ns", "split_ratio", "read_rail_mv")


class AgreementError(FooterError):
    pass


def design(sizing_path):
    """(bank, footer, cell request) of a sizing file."""
    try:
        found = sizes.read(sizing_path)
    except sizes.SizingError as error:
        raise AgreementError(f"{error}") from None
    try:
        bank = equations.Bank(int(found["rows"]), int(found["columns"]))
        gated, diode = found["footer"]["gated_ground"], found["footer"]["diode"]
        footer = equations.Footer(int(gated["fingers"]), (float(diode["w"]), float(diode["l"])))
        length, width = sizing.given_cell(found["cell"])
    except (KeyError, TypeError, ValueError) as error:
        raise AgreementError(f"{sizing_path}: the sizing lacks or garbles {error}") from None
    if footer.diode not in sizing.DIODE_SIZES:
        raise AgreementError(f"{sizing_path}: the diode {tables.size_words(footer.diode)} is none that the tool tabulates")
    return bank, footer, sizing.cell_request(length, width)


def predict_corner(corner, request, bank, footer, wiring, folder, cache, kit):
    """The tool's figures at one corner. Runs in a worker."""
    folder = Path(folder)
    header = corners.header(corner, folder, kit)
    found = tables.build(request, header, corner.vdd, folder / "tables", cache)
    rail = equations.sleep_rail(found, bank, footer)
    return {
        "vd_v": rail,
        "leakage_ratio_pct": 100 * equations.leakage_ratio(found, rail),
        "wake_ns": 1e9 * equations.wake_time(found, bank, footer, rail, wiring=wiring),
        "split_ratio": equations.split_ratio(found, bank, footer.fingers, wiring),
        "read_rail_mv": 1e3 * equations.read_rail(found, bank, footer.fingers, wiring),
    }


def predict(sizing_path, wiring, limits, folder, cache=None, workers=None, names=None):
    """{corner: {key: value}} of the tool for the sized bank, in the limits file's order."""
    bank, footer, request = design(sizing_path)
    kit, chosen = corners.load(limits, names)
    corners.library(kit)
    folder = Path(folder)
    cache = Path(cache) if cache else folder / "cache"
    with ProcessPoolExecutor(workers or sizing.jobs()) as pool:
        futures = {corner.name: pool.submit(predict_corner, corner, request, bank, footer, wiring, folder / corner.name,
                                            cache, kit) for corner in chosen}
        try:
            return {name: future.result() for name, future in futures.items()}
        except FooterError as error:
            raise AgreementError(f"{error}") from None


def write(predictions, path, command):
    text = {"generated": f"by `{command}`", "predictions": {corner: {key: sizing.rounded(value) for key, value in values.items()}
                                                           for corner, values in predictions.items()}}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(text, indent=1) + "\n")


def read(path, generated=False):
    """The predictions of a predictions file, and with generated the command that wrote it."""
    path = Path(path)
    try:
        text = json.loads(path.read_text())
        found, made = text["predictions"], str(text.get("generated", "an unnamed command"))
    except FileNotFoundError:
        raise AgreementError(f"{path}: no such predictions file") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise AgreementError(f"{path}: not a predictions file ({error})") from None
    if not isinstance(found, dict) or not found:
        raise AgreementError(f"{path}: no corner")
    for corner, values in found.items():
        bad = [key for key in KEYS if not isinstance(values, dict) or isinstance(values.get(key), bool)
               or not isinstance(values.get(key), (int, float))]
        if bad:
            raise AgreementError(f"{path}: the predictions at {corner} lack or garble {', '.join(bad)}")
    return (found, made) if generated else found


def measured(run):
    """{bench: {corner: record}} of the static and timing corner runs under a sign-off spec folder."""
    found = {}
    for bench in ("static", "timing"):
        records = runs.collect(Path(run) / bench, bench)
        found[bench] = {name: record for name, record in records.items() if not runs.SAMPLE.fullmatch(name)}
    return found


def compare(predicted, unwired, records, order):
    """(rows, misses): for each corner the extracted bank's figure, the tool's with its wiring and without, and the
    difference of the first; misses are (corner, heading, tool, extracted, difference) beyond AGREEMENT."""
    rows, misses = [], []
    for corner in order:
        row = [corner]
        for key, bench, figure, heading, scale in FIGURES:
            record = records.get(bench, {}).get(corner)
            if record is None:
                raise AgreementError(f"no {bench} run at {corner}")
            value = runs.figure(record, figure)
            if value is None:
                raise AgreementError(f"the {bench} run at {corner} holds no {figure}")
            for source, words in ((predicted, "tool"), (unwired, "sizing file")):
                if corner not in source or key not in source[corner]:
                    raise AgreementError(f"the {words} predicts no {key} at {corner}")
            extracted = value * scale
            tool, bare = predicted[corner][key] * scale, unwired[corner][key] * scale
            miss = runs.difference(tool, extracted)
            row += [f"{extracted:.4g}", f"{tool:.4g}", f"{100 * miss:+.1f}%", f"{bare:.4g}"]
            if abs(miss) > AGREEMENT:
                misses.append((corner, heading, tool, extracted, miss))
        rows.append(row)
    return rows, misses


def table(rows, misses, run_words, made):
    headings = ["corner"]
    for _, _, _, heading, _ in FIGURES:
        headings += [f"{heading} ext", "tool", "diff", "no wiring"]
    lines = [f".. generated by footer agreement from {run_words}; edit the tool, not this file", "",
             runs.rst_table(headings, rows), "",
             f"The tool's figures were made {made}, with the rail's wiring. The column 'no wiring' is the sizing "
             "file's prediction, which was made without it."]
    if misses:
        lines += ["", f"Misses beyond {AGREEMENT * 100:.0f}%:", ""]
        lines += [f"- {corner}, {heading}: tool {tool:.4g}, extracted {value:.4g} ({100 * miss:+.1f}%)"
                  for corner, heading, tool, value, miss in misses]
    else:
        lines += ["", f"Every figure agrees within {AGREEMENT * 100:.0f}%."]
    return "\n".join(lines) + "\n"


def worst(rows):
    """{heading: (corner, difference)} of the largest miss of each figure."""
    found = {}
    for position, (_, _, _, heading, _) in enumerate(FIGURES):
        column = 1 + 4 * position + 2
        corner, text = max(((row[0], row[column]) for row in rows), key=lambda item: abs(float(item[1].rstrip("%"))))
        found[heading] = (corner, text)
    return found
