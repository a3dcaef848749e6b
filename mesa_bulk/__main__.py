"""Command line: python -m mesa_bulk COMMAND."""

import argparse
import sys

from . import relations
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

    checking = commands.add_parser("relations", help="stretcher width relations of schematics")
    checking.add_argument("paths", nargs="+")

    args = parser.parse_args(argv)
    if args.command == "relations":
        return relations.main(args.paths)

    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"mesa_bulk: unknown cell {', '.join(unknown)}; cells are {', '.join(CELLS)}", file=sys.stderr)
        return 2
    try:
        for path in build(names, args.out, args.lef):
            print(f"wrote {path}")
    except (CellError, LefError, ParameterError, SchematicError, DeckError) as error:
        print(f"mesa_bulk: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
