"""Bulk terminal of the monitored gate's PMOS, read from an extracted netlist."""

import argparse
import sys
from pathlib import Path


class BulkError(RuntimeError):
    pass


def pmos_bulks(text, cell):
    """(device, bulk net) of every sg13_lv_pmos in one subcircuit of a netlist."""
    inside, found, seen = False, [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1] == cell
            seen = seen or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and "sg13_lv_pmos" in words:
            index = words.index("sg13_lv_pmos")
            if index != 5:
                raise BulkError(f"cannot read the terminals of: {line.strip()}")
            found.append((words[0], words[4]))
    if not seen:
        raise BulkError(f"the netlist has no subcircuit {cell}")
    if not found:
        raise BulkError(f"{cell} has no sg13_lv_pmos")
    return found


def check(path, cell="INV_MB", port="BP"):
    path = Path(path)
    if not path.is_file():
        raise BulkError(f"no netlist at {path}")
    return [f"{device} has its bulk on {bulk}, not {port}" for device, bulk in pmos_bulks(path.read_text(), cell)
            if bulk != port]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mesa_bulk.bulk")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="INV_MB")
    parser.add_argument("--port", default="BP")
    args = parser.parse_args(argv)
    try:
        failures = check(args.netlist, args.cell, args.port)
    except BulkError as error:
        print(f"bulk check: {error}", file=sys.stderr)
        return 2
    if failures:
        print(f"FAIL {args.cell}: " + "; ".join(failures))
        return 1
    print(f"PASS {args.cell}: every PMOS has its bulk on {args.port}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
