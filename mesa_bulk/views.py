"""Views of the library and of one cell: Liberty, Verilog with specify, CDL and LEF."""

import shutil
from pathlib import Path

from . import cdl, characterise, verilog
from . import slice as slices
from .cells import CELLS as DRAWN
from .cells import build as build_cells

ROOT = Path(__file__).resolve().parent.parent
NO_LIBERTY = {
    "BBICS_P": "a current sensor with an analog input (BP) and bias (VG), so it has no logic function",
    "PSBBICS_P": "a current sensor with an analog input (BP) and bias (VG), so it has no logic function",
    "SLICE_END": "taps, well separation and wiring only, so it has no logic function",
}


class ViewError(RuntimeError):
    pass


def known_cells():
    return list(DRAWN) + [slices.name_of(size, "psbbics_p") for size in slices.SHIPPED] + [slices.SET_NAME]


def find(name):
    for known in known_cells():
        if known.lower() == str(name).lower():
            return known
    raise ViewError(f"unknown cell {name!r}; the cells are {', '.join(known_cells())}")


def tt_library(lib_dir):
    corner = characterise.corners()["tt"]
    return Path(lib_dir) / f"{corner.library}.lib"


def library(lib_dir="build/lib", verilog_dir="build/verilog", cdl_dir="build/cdl", lef_dir="build/lef",
            work="build/characterise", jobs=None):
    """Every cell's Liberty at each corner, the logic cells' Verilog with specify, and every CDL."""
    names = list(characterise.CELLS)
    written = characterise.write(names, lib_dir, lef_dir, work, jobs)
    written += verilog.write(names, tt_library(lib_dir), verilog_dir)
    # pin directions from the models just written, and the committed ones for cells with no Liberty
    written += cdl.write(list(cdl.CELLS), ROOT / "schematics", [verilog_dir, ROOT / "verilog"], cdl_dir)
    return written


def layout(name, gds_dir="build/gds", lef_dir="build/lef", schematic_dir="build/schematics",
           verilog_dir="build/verilog"):
    """The cell's GDS and LEF where signoff extract reads them; a slice brings every shipped slice."""
    if name in DRAWN:
        return build_cells([name], gds_dir, lef_dir)
    return slices.write_library(gds_dir, lef_dir, schematic_dir, verilog_dir)


def one(name, out="build/views", work="build/characterise", jobs=None):
    """CDL, LEF, Verilog and, for a logic cell, Liberty at each corner, in out/NAME/."""
    name = find(name)
    folder = Path(out) / name
    folder.mkdir(parents=True, exist_ok=True)
    layout(name)
    written = []
    lef = ROOT / "build" / "lef" / f"{name}.lef"
    shutil.copyfile(lef, folder / lef.name)
    written.append(folder / lef.name)
    if name in NO_LIBERTY:
        shutil.copyfile(ROOT / "verilog" / f"{name}.v", folder / f"{name}.v")
        written.append(folder / f"{name}.v")
        print(f"{name} has no Liberty view: {NO_LIBERTY[name]}")
    else:
        written += characterise.write([name], folder, ROOT / "build" / "lef", work, jobs)
        written += verilog.write([name], tt_library(folder), folder)
    written += cdl.write([name], ROOT / "schematics", [folder, ROOT / "verilog"], folder)
    return written
