import argparse
import sys

from . import sizes
from .errors import FooterError


def main(argv=None):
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

    args = parser.parse_args(argv)
    try:
        if args.command == "sizes":
            sys.stdout.write(sizes.tcl(sizes.load(args.sizing)))
        elif args.command == "bench":
            from . import cell_bench

            settings = cell_bench.setup(args)
            figures, each, upset = cell_bench.measure(settings)
            settings.folder.mkdir(parents=True, exist_ok=True)
            (settings.folder / "cells.tsv").write_text(cell_bench.details(each))
            sys.stdout.write(cell_bench.report(figures))
            if upset:
                print(f"footer: {len(upset)} cell(s) lost their data under read ({', '.join(upset)}), "
                      "so write_trip_mv is not printed", file=sys.stderr)
    except (sizes.SizingError, FooterError) as error:
        print(f"footer: {error}", file=sys.stderr)
        return 2 if args.command == "sizes" else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
