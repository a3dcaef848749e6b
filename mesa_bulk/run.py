"""Batch entry: klayout -zz -r mesa_bulk/run.py -rd cell=mos_strip -rd type=sg13_lv_pmos ..."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from mesa_bulk.pcells import ParameterError, make_pcell  # noqa: E402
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
        top = layout.create_cell(name.upper() if not out else Path(out).stem)
        top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        layout.cleanup()
    except (ParameterError, DeckError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    target = Path(out) if out else Path(out_dir or ROOT / "build" / "pcells") / f"{name}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(f"wrote {target}")
    return 0


def _klayout_values():
    # -rd name=value arrives as a global variable of this script
    names = ("cell", "type", "w", "l", "nf", "bulk", "gate", "extend", "contact", "length", "net",
             "height", "recognition", "width", "left", "bottom", "right", "top", "out")
    found = {}
    for name in names:
        if name in globals() and isinstance(globals()[name], str):
            found[name] = globals()[name]
    return found


if __name__ == "__main__" and "klayout" in sys.modules and not sys.argv[1:]:
    sys.exit(main(_klayout_values()))
elif __name__ == "__main__":
    sys.exit(main(dict(arg.split("=", 1) for arg in sys.argv[1:])))
