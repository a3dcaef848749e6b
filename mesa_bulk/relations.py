"""Width relations of the pulse stretcher in every schematic that holds PSTR."""

import sys

from .schematic import SchematicError, flatten, read_schematic

NAME = "PSTR"
TOLERANCE = 0.001  # um: widths within 1 nm are equal
EPSILON = 1e-9
POLARITY = {"XM4": "sg13_lv_pmos", "XM5": "sg13_lv_nmos", "XM6": "sg13_lv_pmos", "XM7": "sg13_lv_nmos"}
RELATIONS = (("XM4", "=", "XM7"), ("XM5", "=", "XM6"), ("XM5", ">", "XM4"), ("XM6", ">", "XM7"))


def width(device):
    return device.w * device.m


def check_pstr(subcircuit):
    """Failures of the PSTR subcircuit's devices; empty when all four relations hold."""
    devices = {device.name.upper(): device for device in subcircuit.devices}
    failures = []
    for name, model in POLARITY.items():
        device = devices.get(name)
        if device is None:
            failures.append(f"{name} is missing from {subcircuit.name}")
        elif device.model != model:
            failures.append(f"{name} is {device.model}, expected {model}")
    for left, op, right in RELATIONS:
        if left not in devices or right not in devices:
            continue
        a, b = width(devices[left]), width(devices[right])
        holds = abs(a - b) <= TOLERANCE + EPSILON if op == "=" else a - b > TOLERANCE + EPSILON
        if not holds:
            failures.append(f"W_{left[1:]} {op} W_{right[1:]} broken (W_{left[1:]} = {a:g} um, "
                            f"W_{right[1:]} = {b:g} um)")
    return failures


def library_for(path, read):
    """Subcircuits seen from one file: its own, then those defined in exactly one other file."""
    elsewhere = {}
    for other, subcircuits in read.items():
        if other != path:
            for subcircuit in subcircuits.values():
                elsewhere.setdefault(subcircuit.name.upper(), []).append(subcircuit)
    library = {key: found[0] for key, found in elsewhere.items() if len(found) == 1}
    library.update({subcircuit.name.upper(): subcircuit for subcircuit in read[path].values()})
    pending, seen = list(read[path].values()), set()
    while pending:
        subcircuit = pending.pop()
        for instance in subcircuit.instances:
            key = instance.subckt.upper()
            if key not in library and len(elsewhere.get(key, ())) > 1:
                files = ", ".join(str(s.file) for s in elsewhere[key])
                raise SchematicError(instance.file, instance.line,
                                     f"{instance.name}: {instance.subckt} is defined in more than one file ({files})")
            if key in library and key not in seen:
                seen.add(key)
                pending.append(library[key])
    return library


def uses_pstr(library, key):
    return key == NAME or any(uses_pstr(library, i.subckt.upper()) for i in library[key].instances)


def check_files(paths):
    """path -> failures ([] for a pass), or None when the file neither defines nor uses PSTR.

    A subcircuit that a file instantiates but does not define is taken from the other files;
    failures of a PSTR found that way start with the file that defines it.
    """
    read = {path: read_schematic(path) for path in paths}
    results = {}
    for path, own in read.items():
        library = library_for(path, read)
        for name in own:
            flatten(library, name)  # unknown subcircuits, port counts and loops are errors
        if any(uses_pstr(library, name.upper()) for name in own):
            pstr = library[NAME]
            where = "" if any(pstr is s for s in own.values()) else f"{pstr.file}: "
            results[path] = [where + failure for failure in check_pstr(pstr)]
        else:
            results[path] = None
    return results


def main(argv=None):
    paths = sys.argv[1:] if argv is None else list(argv)
    if not paths:
        print("usage: python -m mesa_bulk.relations SCHEMATIC.spice ...", file=sys.stderr)
        return 2
    try:
        results = check_files(paths)
    except SchematicError as error:
        print(f"relations: {error}", file=sys.stderr)
        return 2
    for path, failures in results.items():
        if failures is None:
            print(f"N/A  {path}: no {NAME}")
        elif failures:
            print(f"FAIL {path}: {'; '.join(failures)}")
        else:
            print(f"PASS {path}")
    if all(failures is None for failures in results.values()):
        print(f"relations: no schematic contains {NAME}", file=sys.stderr)
        return 1
    return 1 if any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
