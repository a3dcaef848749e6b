"""Command line: python -m mesa_bulk COMMAND."""

import argparse
import sys

from . import neighbours, relations
from . import slice as slices
from .cells import CELLS, build
from .cells.common import CellError
from .lef import LefError
from .pcells import ParameterError
from .schematic import SchematicError
from .tech import DeckError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mesa_bulk")
    commands = parser.add_subparsers(dest="command", required=True)

    making = commands.add_parser("build", help="write every cell's GDS and LEF")
    making.add_argument("cells", nargs="*", help="cell names (default: all)")
    making.add_argument("--out", default="build/gds")
    making.add_argument("--lef", default="build/lef")
    making.add_argument("--schematics", default="build/schematics")
    making.add_argument("--verilog", default="build/verilog")
    making.add_argument("--benches", default="build/benches")

    slicing = commands.add_parser("slice", help="write one slice: layout, island figures, schematic, Verilog, LEF")
    slicing.add_argument("--monitored", type=int, required=True, help=f"even, {slices.LEAST} to {slices.MOST}")
    slicing.add_argument("--sensor", default="psbbics_p", help=", ".join(slices.SENSORS))
    slicing.add_argument("--out", required=True, help="the layout, a .gds file; the other views go beside it")

    checking = commands.add_parser("relations", help="stretcher width relations of schematics")
    checking.add_argument("paths", nargs="+")

    args = parser.parse_args(argv)
    if args.command == "relations":
        return relations.main(args.paths)

    failures = (CellError, LefError, ParameterError, SchematicError, DeckError, slices.SliceError)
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
