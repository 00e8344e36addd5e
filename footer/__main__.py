import argparse
import sys
from pathlib import Path

from . import sizes
from .errors import FooterError

OWN_OPTIONS = ("leakage-terms", "plots")


def main(argv=None):
    parser = command_line()
    words = sys.argv[1:] if argv is None else list(argv)
    if words and words[0] in OWN_OPTIONS:
        try:
            return own_options(words)
        except FooterError as error:
            print(f"footer: {error}", file=sys.stderr)
            return 1

    args = parser.parse_args(argv)
    try:
        return ROOMS[args.command](args, argv)
    except (sizes.SizingError, FooterError) as error:
        print(f"footer: {error}", file=sys.stderr)
        return 2 if args.command == "sizes" else 1


def command_line():
    parser = argparse.ArgumentParser(prog="footer")
    commands = parser.add_subparsers(dest="command", required=True)

    tcl = commands.add_parser("sizes", help="print the sizing file as Tcl variables for xschem and Magic")
    tcl.add_argument("sizing")

    bench = commands.add_parser("bench", help="run a bench and print its figures as 'name = number'")
    benches = bench.add_subparsers(dest="bench", required=True)
    cell = benches.add_parser("cell", help="hold and read SNM and write trip of every 6T cell of a subcircuit")
    cell.add_argument("--netlist", help="netlist in place of $SIGNOFF_NETLIST")
    cell.add_argument("--header", help="models, temperature and vdd in place of $SIGNOFF_HEADER")
    cell.add_argument("--dir", help="folder for the runs in place of $SIGNOFF_DIR (default build/runs/cell)")
    cell.add_argument("--vdd", help="supply in volts in place of $SIGNOFF_VDD")
    cell.add_argument("--cell", help="subcircuit to measure (default the netlist's first)")

    bank_bench(benches, "static", "margins, write trip, leakage ratio and drv of a footed bank")

    runs = commands.add_parser("runs", help="bank loads, seconds and phases of a bank bench's runs in a signoff "
                               "folder, or of every fault entry's runs")
    runs.add_argument("folder", help="signoff's folder of the bench, e.g. build/signoff/wake_buffer/spec/static, or "
                      "with --faults its faults folder, e.g. build/signoff/wake_buffer/faults")
    runs.add_argument("--bench", default="static", choices=("static", "timing", "pattern"))
    runs.add_argument("--faults", action="store_true", help="add up the phases of each fault entry's bench runs")

    sheet = commands.add_parser("datasheet", help="the static bench's table at every corner beside the sizing tool's")
    sheet.add_argument("folder", help="signoff's folder of the static bench")
    sheet.add_argument("--name", required=True)
    sheet.add_argument("--run", required=True, help="the command and commit that made the runs, for the table's note")
    sheet.add_argument("--bench", default="static", choices=("static", "timing"))
    sheet.add_argument("--predictions", help="predictions file of footer predict in place of the sizing file's")

    compared = commands.add_parser("compare", help="the static and timing figures of the extracted bank beside the "
                                   "schematic bank's, at every corner")
    compared.add_argument("extracted", help="folder holding static/ and timing/ run folders of the extracted bank")
    compared.add_argument("schematic", help="folder holding static/ and timing/ run folders of the schematic bank")
    compared.add_argument("--name", required=True)
    compared.add_argument("--run", required=True, help="the commands and commit that made the runs")

    bank_bench(benches, "timing", "wake time, the first read after wake and the bit-line split of a bank")
    bank_bench(benches, "pattern", "the checkerboard and its inverse through sleep and wake cycles, read back")
    area = benches.add_parser("area", help="the footer's area as a share of the bank without it, from the layout")
    area.add_argument("--gds", default="build/gds/wake_buffer.gds", help="the bank's layout")
    area.add_argument("--bank", default="wake_buffer", help="the bank's cell")
    area.add_argument("--footer", default="footer", help="the footer's cell")
    area.add_argument("--netlist", help="the bank's netlist in place of $SIGNOFF_NETLIST, which must define the bank")
    area.add_argument("--reduced", help="the reduced netlist that the netlist under test must be, from --gds")

    study = commands.add_parser("width-study", help="the timing bench at fractions of the gated-ground width")
    study.add_argument("--name", required=True)
    study.add_argument("--testbench", required=True, help="the bank's testbench netlist (xschem, simulation form)")
    study.add_argument("--corner", action="append", required=True, help="corner to run (repeatable)")
    study.add_argument("--run", required=True, help="the command and commit, for the table's note")
    study.add_argument("--output", required=True, help="reStructuredText file for the table")
    study.add_argument("--dir", default="build/study", help="folder for the runs")
    study.add_argument("--jobs", type=whole, help="ngspice runs at once (default the CPUs this process may use)")

    size = commands.add_parser("size", help="size a diode-footed bank and write its sizing file")
    size.add_argument("--rows", required=True, type=whole)
    size.add_argument("--cols", required=True, type=whole)
    size.add_argument("--name", required=True)
    size.add_argument("--limits", help="limits file with the corners (default signoff/NAME.limits.toml)")
    size.add_argument("--kit", help="process kit (default the limits file's)")
    size.add_argument("--corner", action="append", help="size over these corners only (repeatable)")
    size.add_argument("--output", help="sizing file to write (default sizing/NAME.json)")
    size.add_argument("--dir", default="build/sizing", help="folder for the runs and the table cache")
    size.add_argument("--jobs", type=whole, help="ngspice runs at once (default the CPUs this process may use)")
    size.add_argument("--cell-from", help="take the cell from this sizing file and size only the footer")
    size.add_argument("--wiring", help="the rail's wiring rule of footer wiring (default none)")

    confirm = commands.add_parser("confirm", help="hold a sizing file's predictions against ngspice runs of the bank")
    confirm.add_argument("--name", required=True)
    confirm.add_argument("--sizing", help="sizing file (default sizing/NAME.json)")
    confirm.add_argument("--netlist", action="append", required=True, help="netlist of the bank and its cells (repeatable)")
    confirm.add_argument("--testbench", required=True, help="the bank's testbench netlist (xschem, simulation form)")
    confirm.add_argument("--limits", help="limits file with the corners (default signoff/NAME.limits.toml)")
    confirm.add_argument("--kit", help="process kit (default the limits file's)")
    confirm.add_argument("--corner", action="append", help="these corners only (repeatable)")
    confirm.add_argument("--dir", default="build/confirm", help="folder for the runs")
    confirm.add_argument("--jobs", type=whole, help="ngspice runs at once (default the CPUs this process may use)")

    brute = commands.add_parser("brute", help="make the footer choice again from ngspice runs of the whole bank")
    brute.add_argument("--name", required=True)
    brute.add_argument("--testbench", required=True, help="the bank's testbench netlist (xschem, simulation form)")
    brute.add_argument("--dir", default="build/brute", help="folder for the runs")
    brute.add_argument("--jobs", type=whole, help="ngspice runs at once (default the CPUs this process may use)")

    carlo = commands.add_parser("montecarlo", help="statistics and histogram of the static bench's mismatch samples")
    carlo.add_argument("folder", help="signoff's folder of the static bench, holding CORNER_sample_N runs")
    carlo.add_argument("--corner", default="tt_27")
    carlo.add_argument("--samples", required=True, type=whole, help="the count of samples that the run must hold")
    carlo.add_argument("--run", required=True, help="the command and commit that made the samples")
    carlo.add_argument("--output", required=True, help="reStructuredText file for the tables")

    reduced = commands.add_parser("reduce", help="reduce a bank's rc extraction for sign-off")
    reduced.add_argument("netlist", help="the rc netlist of signoff extract")
    reduced.add_argument("--layout", required=True, help="the GDS that the netlist was extracted from")
    reduced.add_argument("--output", required=True, help="the reduced netlist to write")

    view = commands.add_parser("verilog", help="write a bank's behavioural Verilog view from its sizing file")
    view.add_argument("--sizing", required=True, help="the bank's sizing file, e.g. sizing/wake_buffer.json")
    view.add_argument("--wake-ns", required=True, help="the guaranteed wake time in ns")
    view.add_argument("--read-ns", required=True, help="the read window in ns")
    view.add_argument("--write-ns", required=True, help="the least word-line pulse of a write in ns")
    view.add_argument("--output", help="the view to write (default views/NAME.v)")

    lib = commands.add_parser("liberty", help="characterise a bank at every corner and write its Liberty views")
    lib.add_argument("--netlist", required=True, help="the bank's reduced rc netlist")
    lib.add_argument("--testbench", required=True, help="the bank's testbench netlist (xschem, simulation form)")
    lib.add_argument("--limits", required=True, help="limits file with the corners")
    lib.add_argument("--gds", required=True, help="the bank's layout, for its area")
    lib.add_argument("--sizing", required=True, help="the bank's sizing file, for its rows and columns")
    lib.add_argument("--corner", action="append", help="these corners only (repeatable)")
    lib.add_argument("--output", default="build/views", help="folder for NAME_CORNER.lib")
    lib.add_argument("--dir", default="build/liberty", help="folder for the runs")
    lib.add_argument("--jobs", type=whole, help="ngspice runs at once (default the CPUs this process may use)")

    held = commands.add_parser("liberty-check", help="hold Liberty views to the static and timing benches' runs")
    held.add_argument("views", help="folder holding NAME_CORNER.lib")
    held.add_argument("--name", required=True)
    held.add_argument("--static", required=True, help="signoff's folder of the static bench")
    held.add_argument("--timing", required=True, help="signoff's folder of the timing bench")
    held.add_argument("--wake-corner", required=True, help="the corner whose wake constraint is held to wake_ns")

    shown = commands.add_parser("liberty-table", help="the Liberty views' figures as a reStructuredText table")
    shown.add_argument("views", help="folder holding NAME_CORNER.lib")
    shown.add_argument("--name", required=True)
    shown.add_argument("--run", required=True, help="the command and commit that made the views")

    wired = commands.add_parser("wiring", help="the rail's wiring rule from the rc extractions of the footer and 2x2 cells")
    wired.add_argument("--footer", required=True, help="the footer's rc netlist")
    wired.add_argument("--tile", required=True, help="the 2x2 cells' rc netlist")
    wired.add_argument("--gds", required=True, help="the bitcell's layout, for its rail strap")
    wired.add_argument("--output", required=True, help="the wiring file to write")

    told = commands.add_parser("predict", help="the sizing tool's figures for a sized bank with the rail's wiring")
    told.add_argument("--sizing", required=True, help="the bank's sizing file")
    told.add_argument("--wiring", required=True, help="the wiring file of footer wiring")
    told.add_argument("--limits", required=True, help="limits file with the corners")
    told.add_argument("--output", required=True, help="the predictions file to write")
    told.add_argument("--corner", action="append", help="these corners only (repeatable)")
    told.add_argument("--dir", default="build/predict", help="folder for the runs and the table cache")
    told.add_argument("--jobs", type=whole, help="ngspice runs at once (default the CPUs this process may use)")

    agreed = commands.add_parser("agreement", help="the tool's Vd, wake time and leakage ratio against a sign-off run")
    agreed.add_argument("spec", help="signoff's spec folder, holding static/ and timing/ run folders")
    agreed.add_argument("--predictions", required=True, help="the predictions file of footer predict")
    agreed.add_argument("--sizing", required=True, help="the sizing file, whose predictions were made without wiring")
    agreed.add_argument("--limits", required=True, help="limits file with the corners, in the table's order")
    agreed.add_argument("--run", help="the command and commit that made the runs, for the table's note")
    agreed.add_argument("--output", help="reStructuredText file for the table")
    agreed.add_argument("--check", action="store_true", help="print each figure's worst agreement and fail on a miss")

    summed = commands.add_parser("summary", help="every specification row's limit, worst corner and figure")
    summed.add_argument("report", help="the report.json of a sign-off run")
    summed.add_argument("--config", required=True, help="the configuration that the run took")
    summed.add_argument("--run", required=True, help="the command and commit of the run, for the table's note")

    crossed = commands.add_parser("crossings", help="every figure of a block at each crossing of the specification's "
                                  "ranges, with its limit and margin")
    crossed.add_argument("folders", nargs="+", help="run folders of signoff sim, each holding spec/values.csv")
    crossed.add_argument("--config", required=True, help="the configuration or limits file that holds the rows")
    crossed.add_argument("--cell", required=True, help="the block, as the rows name it in cell")
    crossed.add_argument("--run", required=True, help="the commands and commit that made the runs, for the table's note")
    crossed.add_argument("--below", type=float, default=20.0, help="list the figures with less margin than this, in "
                         "percent of the limit (default 20)")
    crossed.add_argument("--output", help="reStructuredText file to write (default the standard output)")

    # these two parse their own options
    commands.add_parser("leakage-terms", help="the leakage terms that the kit's models carry for a bank's devices",
                        add_help=False)
    commands.add_parser("plots", help="the datasheet's plots from a sign-off run", add_help=False)
    return parser


def bank_bench(benches, name, words):
    bench = benches.add_parser(name, help=words)
    bench.add_argument("--testbench", required=True, help="the bank's testbench netlist (xschem, simulation form)")
    bench.add_argument("--netlist", help="netlist of the bank in place of $SIGNOFF_NETLIST")
    bench.add_argument("--header", help="models, temperature and vdd in place of $SIGNOFF_HEADER")
    bench.add_argument("--dir", help=f"folder for the runs in place of $SIGNOFF_DIR (default build/runs/{name})")
    bench.add_argument("--vdd", help="supply in volts in place of $SIGNOFF_VDD")
    bench.add_argument("--reduced", help="the reduced netlist that the netlist under test must be, whose layout must "
                       "not have changed since")


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


# the sizing file

def sizes_command(args, argv):
    sys.stdout.write(sizes.tcl(sizes.load(args.sizing)))
    return 0


# spice

def spice_command(args, argv):
    from .spice import reduce

    summary = reduce.write(args.netlist, args.layout, args.output)
    print(f"footer: {args.output}: {summary.bodies} bodies moved to the vss port, {summary.grounded} couplings of "
          f"{summary.pairs} weak pairs grounded, {summary.kept} capacitors kept, {summary.merged} parallel capacitors "
          f"merged, {summary.eliminated} wiring-only nodes eliminated with their {summary.removed} resistors, "
          f"{summary.added} resistors in their place",
          file=sys.stderr)
    return 0


# benches

def bench_command(args, argv):
    if args.command == "bench":
        return _bench(args)
    if args.command == "runs":
        return _runs(args)
    if args.command == "compare":
        return _compare(args)
    if args.command == "montecarlo":
        from .benches import montecarlo

        Path(args.output).write_text(montecarlo.report(args.folder, args.corner, args.samples, args.run))
        return 0
    from .benches import crossings

    text = crossings.write(args.config, args.cell, args.folders, args.run, args.below)
    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


def _bench(args):
    if args.bench == "timing":
        from .benches import timing as timing_bench

        return timing_bench.main(args)
    if args.bench == "pattern":
        from .benches import pattern as pattern_bench

        return pattern_bench.main(args)
    if args.bench == "area":
        from .benches import area as area_bench

        return area_bench.main(args)
    if args.bench == "static":
        from .benches import static as static_bench

        return static_bench.main(args)
    from .benches import cell as cell_bench

    settings = cell_bench.setup(args)
    figures, each, upset = cell_bench.measure(settings)
    settings.folder.mkdir(parents=True, exist_ok=True)
    (settings.folder / "cells.tsv").write_text(cell_bench.details(each))
    sys.stdout.write(cell_bench.report(figures))
    if upset:
        print(f"footer: {len(upset)} cell(s) lost their data under read ({', '.join(upset)}), "
              "so write_trip_mv is not printed", file=sys.stderr)
    return 0


def _runs(args):
    from .benches import runs

    if args.faults:
        print("\n".join(runs.fault_lines(args.folder)))
        return 0
    print("\n".join([*runs.summary(runs.collect(args.folder, args.bench), args.bench),
                     *runs.bench_lines(args.folder, args.bench)]))
    return 0


def _compare(args):
    from .benches import runs
    from .spice import corners

    found = [{bench: runs.collect(Path(folder, bench), bench) for bench in ("static", "timing")}
             for folder in (args.extracted, args.schematic)]
    _, chosen = corners.load(f"signoff/{args.name}.limits.toml")
    text, noted = runs.compare(*found, [corner.name for corner in chosen])
    print(f".. generated by footer compare from {args.run}; do not edit\n")
    print(text)
    if noted:
        print()
    for corner, heading, one, other, change in noted:
        moved = "from 0" if change is None else f"{100 * change:+.1f}%"
        print(f"- {corner}: {heading} {one:.4g} extracted against {other:.4g} on the schematic ({moved})")
    return 0


# sizing

def sizing_command(args, argv):
    if args.command == "size":
        return _size(args, argv)
    if args.command == "confirm":
        return _confirm(args)
    if args.command == "brute":
        return _brute(args)
    if args.command == "width-study":
        return _study(args)
    return _agreement(args)


def _size(args, argv):
    import json
    import shlex

    from .sizing import sizing, wiring

    limits = args.limits or f"signoff/{args.name}.limits.toml"
    output = Path(args.output or f"sizing/{args.name}.json")
    sizer = sizing.Sizer(args.rows, args.cols, args.name, limits, Path(args.dir) / args.name, kit=args.kit,
                         workers=args.jobs, corner_names=args.corner, cache=Path(args.dir) / "cache",
                         cell=sizes.load(args.cell_from)["cell"] if args.cell_from else None,
                         wiring=wiring.load(args.wiring) if args.wiring else wiring.NONE)
    request, footer, predictions = sizer.size()
    command = "footer " + shlex.join(sys.argv[1:] if argv is None else argv)
    result = sizing.sizing_file(args.name, args.rows, args.cols, request, footer, predictions, command, sizer.unmet,
                                sizer.kit)
    sys.stdout.write("\n".join(sizer.log) + "\n\n" + sizing.table(result))
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(result, indent=2) + "\n")
    print(f"wrote {output}")
    return 0


def _confirm(args):
    from .sizing import confirm, sizing

    folder = Path(args.dir) / args.name
    rows = confirm.run(args.sizing or f"sizing/{args.name}.json", args.netlist, args.testbench,
                       args.limits or f"signoff/{args.name}.limits.toml", folder, args.jobs or sizing.jobs(),
                       args.corner, args.kit)
    text = confirm.report(rows)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "confirm.txt").write_text(text)
    sys.stdout.write(text)
    return 0


def _brute(args):
    from .sizing import brute, sizing

    diode, fingers, seconds, log = brute.run(f"sizing/{args.name}.json", Path(args.testbench).resolve(),
                                             f"signoff/{args.name}.limits.toml", Path(args.dir) / args.name,
                                             args.jobs or sizing.jobs())
    print("\n".join(log))
    print(f"brute force: diode {diode[0]:g} x {diode[1]:g} um, {fingers} gated-ground fingers, {seconds:.0f} s")
    return 0


def _study(args):
    from .sizing import sizing, study

    counts, names, results = study.run(f"sizing/{args.name}.json", Path(args.testbench).resolve(),
                                       f"signoff/{args.name}.limits.toml", args.corner, Path(args.dir) / args.name,
                                       args.jobs or sizing.jobs())
    text = study.table(counts, names, results, args.run)
    Path(args.output).write_text(text)
    sys.stdout.write(text)
    return 0


def _agreement(args):
    from .sizing import agreement, confirm, wiring
    from .spice import corners

    if args.command == "wiring":
        found = wiring.measure(args.footer, args.tile, args.gds)
        wiring.write(found, args.output, "footer wiring", ("the rc extractions of footer and bitcell_2x2",
                                                           "the bitcell layout"))
        print(f"wrote {args.output}")
        return 0
    if args.command == "predict":
        found = agreement.predict(args.sizing, wiring.load(args.wiring), args.limits, args.dir, workers=args.jobs,
                                  names=args.corner)
        agreement.write(found, args.output, f"footer predict --sizing {args.sizing} --wiring {args.wiring}")
        print(f"wrote {args.output}")
        return 0
    predicted, made = agreement.read(args.predictions, generated=True)
    _, unwired = confirm.predictions(args.sizing)
    _, order = corners.load(args.limits)
    rows, misses = agreement.compare(predicted, unwired, agreement.measured(args.spec), [corner.name for corner in order])
    if args.output:
        if not args.run:
            raise agreement.AgreementError("a table needs --run, the command and commit of the runs")
        Path(args.output).write_text(agreement.table(rows, misses, args.run, made))
    for heading, (corner, text) in agreement.worst(rows).items():
        print(f"{heading}: worst agreement {text} at {corner}")
    if args.check and misses:
        for corner, heading, tool, value, miss in misses:
            print(f"miss: {corner} {heading}: tool {tool:.4g}, extracted {value:.4g} ({100 * miss:+.1f}%)")
        return 1
    return 0


# views

def view_command(args, argv):
    if args.command == "datasheet":
        return _datasheet(args)
    if args.command == "liberty":
        return _liberty(args)
    if args.command == "verilog":
        from .views import verilog

        output = verilog.write(args.sizing, args.wake_ns, args.read_ns, args.write_ns, args.output)
        print(f"wrote {output}")
        return 0
    if args.command == "summary":
        from .views import summary

        sys.stdout.write(summary.write(args.report, args.config, args.run))
        return 0
    from .views import liberty

    if args.command == "liberty-table":
        sys.stdout.write(liberty.table(args.views, args.name, args.run))
        return 0
    for line in liberty.check(args.views, args.name, args.static, args.timing, args.wake_corner):
        print(line)
    return 0


def own_options(words):
    if words[0] == "plots":
        from .views import plots

        return plots.main(words[1:])
    from .views import model_terms

    return model_terms.main(words[1:])


def _datasheet(args):
    from .benches import runs
    from .sizing import confirm
    from .spice import corners

    records = runs.collect(args.folder, args.bench)
    if args.predictions:
        from .sizing import agreement

        predicted = agreement.read(args.predictions)
    else:
        _, predicted = confirm.predictions(f"sizing/{args.name}.json")
    _, chosen = corners.load(f"signoff/{args.name}.limits.toml")
    columns = {} if args.bench == "static" else {"predicted_columns": runs.TIMING_PREDICTED, "shown": runs.TIMING_SHOWN}
    text, misses = runs.table(records, predicted, [corner.name for corner in chosen], **columns)
    print(f".. generated by footer datasheet from the {args.bench} bench's runs of {args.run}; do not edit\n")
    print(text)
    for corner, words, tool, measured, miss in misses:
        print(f"- {corner}: {words} {tool:.4g} by the tool against {measured:.4g} ({100 * miss:+.1f}%)")
    return 0


def _liberty(args):
    import os

    from .views import liberty

    sizing = sizes.read(args.sizing)
    name = Path(args.sizing).stem
    jobs = args.jobs or len(os.sched_getaffinity(0))
    found = liberty.build(args.netlist, args.testbench, args.limits, args.gds, name, sizing["rows"], sizing["columns"],
                          args.dir, args.output, jobs, "make views", args.corner)
    for figures in found:
        print(f"{figures.corner}: sleep {figures.sleep_a * 1e9:.4g} nA, active {figures.active_a * 1e9:.4g} nA, "
              f"wake {figures.wake_s * 1e12:.1f} ps, " + ", ".join(f"{pin} {farads * 1e15:.2f} fF"
                                                                 for pin, farads in figures.capacitance.items())
              + f", {figures.seconds:.0f} s")
    return 0


ROOMS = {
    "sizes": sizes_command,
    "reduce": spice_command,
    **dict.fromkeys(("bench", "runs", "compare", "montecarlo", "crossings"), bench_command),
    **dict.fromkeys(("size", "confirm", "brute", "width-study", "wiring", "predict", "agreement"), sizing_command),
    **dict.fromkeys(("datasheet", "verilog", "liberty", "liberty-check", "liberty-table", "summary"), view_command),
}

if __name__ == "__main__":
    sys.exit(main())
