"""Command line: python -m mesa_bulk COMMAND."""

import argparse
import sys


def parser_of(slices, cells, views_cells=()):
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

    viewing = commands.add_parser(
        "views", help="write the views of one cell (CDL, LEF, Verilog with specify, Liberty) or of the library",
        description="With --cell, write CDL, LEF, Verilog with specify and, for a logic cell, Liberty at each "
                    "corner into OUT/NAME/. Without it, write the library's Liberty files, Verilog models and "
                    "CDL into build/lib, build/verilog and build/cdl. Both characterise on the netlists that "
                    "signoff extract writes, so the cells' layouts are built first.")
    viewing.add_argument("--cell", metavar="NAME", help=f"one cell, in either case: {', '.join(views_cells)}")
    viewing.add_argument("--out", default="build/views", metavar="FOLDER",
                         help="folder for one cell's views (default: %(default)s)")
    viewing.add_argument("--jobs", type=int, default=None, metavar="N",
                         help="ngspice runs at once (default: one per core)")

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

    from . import views
    from .cdl import CdlError
    from .characterise import CharacteriseError
    from .liberty import LibertyError
    from .ngspice import SpiceError
    from .verilog import VerilogError

    args = parser_of(slices, CELLS, views.known_cells()).parse_args(argv)
    if args.command == "relations":
        return relations.main(args.paths)

    if args.command == "views":
        if args.jobs is not None and args.jobs < 1:
            print(f"mesa_bulk views: --jobs must be at least 1, not {args.jobs}", file=sys.stderr)
            return 2
        try:
            name = views.find(args.cell) if args.cell else None
        except views.ViewError as error:
            print(f"mesa_bulk views: {error}", file=sys.stderr)
            return 2
        try:
            written = views.one(name, args.out, jobs=args.jobs) if name else views.library(jobs=args.jobs)
        except (views.ViewError, CharacteriseError, SpiceError, VerilogError, CdlError, CellError, LefError,
                LibertyError, SchematicError, DeckError, slices.SliceError, OSError) as error:
            print(f"mesa_bulk views: {error}", file=sys.stderr)
            return 1
        for path in written:
            print(f"wrote {path}")
        return 0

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
