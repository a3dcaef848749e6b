"""Batch entry: klayout -zz -r mesa_bulk/run.py -rd cell=mos_strip -rd type=sg13_lv_pmos ..."""

# KLayout makes each -rd name=value a global of this script before its first line runs.
# We take them here, because the imports and functions below would hide a name such as
# sys or main from a later look at the globals.
_GIVEN = {name: value for name, value in globals().items()
          if isinstance(value, str) and not (name.startswith("__") and name.endswith("__"))}

import sys  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from mesa_bulk.pcells import ParameterError, make_pcell  # noqa: E402
from mesa_bulk.slice import SliceError, check_writable, gds_path, write_files  # noqa: E402
from mesa_bulk.tech import DBU, DeckError  # noqa: E402


def main(values, out_dir=None):
    values = dict(values)
    name = values.pop("cell", None)
    out = values.pop("out", None)
    if not name:
        print("run.py: give the PCell as -rd cell=NAME", file=sys.stderr)
        return 2
    try:
        layout = db.Layout()
        layout.dbu = DBU
        variant = make_pcell(layout, name, values)
        if out is None:
            target = Path(out_dir or ROOT / "build" / "pcells") / f"{name}.gds"
        else:
            target = gds_path(out, "out")
        check_writable([target])
        top = layout.create_cell(name.upper() if out is None else target.stem)
        top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        layout.cleanup()
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        write_files([(target, lambda path: layout.write(str(path), options))])
    except (ParameterError, DeckError, SliceError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {target}")
    return 0


def _klayout_values():
    found = {name: value for name, value in globals().items() if name not in _OWN and isinstance(value, str)}
    found.update(_GIVEN)
    return found


def _argument_values(arguments):
    found = {}
    for argument in arguments:
        name, equals, value = argument.partition("=")
        if not equals:
            raise ParameterError(f"arguments are NAME=VALUE, not {argument!r}")
        found[name] = value
    return found


_OWN = frozenset(globals()) - frozenset(_GIVEN)

if __name__ == "__main__" and not sys.argv[1:]:
    sys.exit(main(_klayout_values()))
elif __name__ == "__main__":
    try:
        given = _argument_values(sys.argv[1:])
    except ParameterError as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(given))
