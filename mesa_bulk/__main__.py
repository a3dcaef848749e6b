"""Command line: python -m mesa_bulk COMMAND."""

import argparse
import sys


def parser_of(slices, cells):
    parser = argparse.ArgumentParser(
        prog="python -m mesa_bulk", description="Generate the mesa-bulk cells for IHP SG13G2 and their views.")
    commands = parser.add_subparsers(dest="command", required=True)

    making = commands.add_parser("build", help="write every cell's GDS and LEF, and the shipped slices' views")
    making.add_argument("cells", nargs="*",
                        help=f"cells to build, from {', '.join(cells)} and slices (default: all of them)")
    making.add_argument("--out", default="build/gds", metavar="FOLDER",
                        help="folder for the GDS files and the slices' island figures (default: %(default)s)")
    making.add_argument("--lef", default="build/lef", metavar="FOLDER",
                        help="folder for the LEF files (default: %(default)s)")
    making.add_argument("--schematics", default="build/schematics", metavar="FOLDER",
                        help="folder for the slices' SPICE subcircuits (default: %(default)s)")
    making.add_argument("--verilog", default="build/verilog", metavar="FOLDER",
                        help="folder for the slices' Verilog models (default: %(default)s)")
    making.add_argument("--benches", default="build/benches", metavar="FOLDER",
                        help="folder for the quiet-switching and neighbour benches (default: %(default)s)")

    slicing = commands.add_parser(
        "slice", help="write one slice: layout, island figures, schematic, Verilog, LEF",
        description="Write one slice. Every view is named after --out, with its own suffix and in the same "
                    "folder. With --out build/slice10.gds they are build/slice10.gds (layout), "
                    "build/slice10.island.json (island area and perimeter), build/slice10.spice (schematic), "
                    "build/slice10.v (Verilog model) and build/slice10.lef. The cell inside every file keeps "
                    "its own name, such as SLICE10_PSBBICS_P.")
    slicing.add_argument("--monitored", type=int, required=True, metavar="N",
                         help=f"number of monitored inverters, even, {slices.LEAST} to {slices.MOST}")
    slicing.add_argument("--sensor", default="psbbics_p",
                         help=f"sensor cell, one of {', '.join(slices.SENSORS)} (default: %(default)s)")
    slicing.add_argument("--out", required=True, metavar="FILE",
                         help="the layout, a .gds file; the other views go beside it under the same name")

    checking = commands.add_parser("relations", help="check the pulse stretcher width relations of schematics")
    checking.add_argument("paths", nargs="+", help="SPICE files that hold PSTR")
    return parser


def main(argv=None):
    # Every command loads the generators, so a missing klayout module is reported here
    # rather than as a traceback from the first import.
    try:
        from . import neighbours, relations
        from . import slice as slices
        from .cells import CELLS, build
        from .cells.common import CellError
        from .lef import LefError
        from .pcells import ParameterError
    except ImportError as error:
        if not (error.name or "").startswith("klayout"):
            raise
        print("mesa_bulk: the klayout Python module is needed (pip install klayout, or make)", file=sys.stderr)
        return 1
    from .schematic import SchematicError
    from .tech import DeckError

    args = parser_of(slices, CELLS).parse_args(argv)
    if args.command == "relations":
        return relations.main(args.paths)

    failures = (CellError, LefError, ParameterError, SchematicError, DeckError, slices.SliceError, OSError)
    if args.command == "slice":
        try:
            for path in slices.write(args.monitored, args.sensor, args.out):
                print(f"wrote {path}")
        except failures as error:
            print(f"mesa_bulk slice: {error}", file=sys.stderr)
            return 1
        return 0

    names = args.cells or list(CELLS) + ["slices"]
    unknown = [name for name in names if name not in CELLS and name != "slices"]
    if unknown:
        print(f"mesa_bulk: unknown cell {', '.join(unknown)}; cells are {', '.join(CELLS)} and slices",
              file=sys.stderr)
        return 2
    try:
        written = build([name for name in names if name in CELLS], args.out, args.lef)
        if "slices" in names:
            written += slices.write_library(args.out, args.lef, args.schematics, args.verilog)
            written += slices.write_benches(args.benches)
            written += neighbours.write(args.out, args.schematics, args.benches)[0]
        for path in written:
            print(f"wrote {path}")
    except failures as error:
        print(f"mesa_bulk: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
