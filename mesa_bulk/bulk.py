"""Bulk terminal of the monitored gate's PMOS, read from an extracted netlist."""

import argparse
import sys
from pathlib import Path

# the kit's MOS subcircuits (SG13G2 ngspice models)
PMOS_MODELS = ("sg13_lv_pmos", "sg13_hv_pmos")
NMOS_MODELS = ("sg13_lv_nmos", "sg13_hv_nmos")

# capacitors and resistors, as SPICE elements and as the kit's subcircuits
PASSIVE_ELEMENTS = ("c", "r")
PASSIVE_MODELS = ("cap_cmim", "cap_rfcmim", "rsil", "rppd", "rhigh")


class BulkError(RuntimeError):
    pass


def logical_lines(text):
    """Lines of a netlist with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BulkError(f"continuation line with nothing to continue: {line}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_lines(text, cell):
    """Element lines of one subcircuit, found by name without regard to case."""
    inside, found, count = False, [], 0
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            if inside:
                raise BulkError(f"{cell} holds a nested .subckt: {line}")
            inside = words[1].lower() == cell.lower()
            count += inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            found.append(line)
    if inside:
        raise BulkError(f"{cell} has no .ends")
    if count == 0:
        raise BulkError(f"the netlist has no subcircuit {cell}")
    if count > 1:
        raise BulkError(f"the netlist defines {cell} {count} times")
    return found


def pmos_bulks(text, cell):
    """(device, bulk net) of every PMOS in one subcircuit of a netlist.

    Every element must be a known MOS device, a capacitor or a resistor. Anything else
    (another model, a subcircuit instance, a diode, a control line) fails, because a PMOS
    that the check cannot recognise would otherwise pass unseen.
    """
    found = []
    for line in subcircuit_lines(text, cell):
        words = line.split()
        name = words[0]
        letter = name[0].lower()
        if letter in PASSIVE_ELEMENTS:
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if letter not in "xm" or not positional:
            raise BulkError(f"{cell}: {name} is not a device that the check knows: {line}")
        model = positional[-1].lower()
        if model in NMOS_MODELS or model in PASSIVE_MODELS:
            continue
        if model not in PMOS_MODELS:
            raise BulkError(f"{cell}: {name} is a {positional[-1]}, which the check does not know")
        if len(positional) != 5 or words[5].lower() != model:
            raise BulkError(f"cannot read the terminals of: {line}")
        found.append((name, words[4]))
    if not found:
        raise BulkError(f"{cell} has no PMOS")
    return found


def check(path, cell="INV_MB", port="BP"):
    """One failure for each PMOS whose bulk is not the port.

    Net names are compared without regard to case, as ngspice reads them.
    """
    path = Path(path)
    if not path.is_file():
        raise BulkError(f"no netlist at {path}")
    return [f"{device} has its bulk on {bulk}, not {port}" for device, bulk in pmos_bulks(path.read_text(), cell)
            if bulk.lower() != port.lower()]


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
