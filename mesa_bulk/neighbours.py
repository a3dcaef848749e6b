"""Kit-neighbour DRC fixture: SLICE10 among kit cells, built from the kit's GDS at run time."""

import os
from pathlib import Path

import klayout.db as db

from . import slice as slices
from .cells.common import Canvas, CellError
from .pcells.geometry import Rules, um
from .tech import KIT, SITE_HEIGHT, SITE_WIDTH

NAME = "NEIGHBOURS_SLICE10"
MONITORED = 10
KIT_CELLS = ("sg13g2_dlhq_1", "sg13g2_slgcp_1", "sg13g2_o21ai_1", "sg13g2_nor2b_1")
KIT_PORTS = {
    "sg13g2_dlhq_1": ("Q", "D", "GATE"),
    "sg13g2_slgcp_1": ("GCLK", "CLK", "GATE", "SCE"),
    "sg13g2_o21ai_1": ("Y", "A1", "A2", "B1"),
    "sg13g2_nor2b_1": ("Y", "A", "B_N"),
}
KIT_OUTPUTS = ("Q", "GCLK", "Y")


def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CellError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    if not path.is_file():
        raise CellError(f"kit cell library not found: {path}")
    return path


def placements():
    """Every kit cell in both flips against both sides, one slice copy per kit cell."""
    found = []
    for copy, kit_cell in enumerate(KIT_CELLS):
        for side in ("left", "right"):
            for level, flip in ((0, False), (1, True)):
                found.append((copy, kit_cell, side, level, flip))
    return found


def build():
    sites = slices.sites(MONITORED, "psbbics_p")
    width = sites * um(SITE_WIDTH)
    row = um(SITE_HEIGHT)
    library = db.Layout()
    library.read(str(kit_gds()))
    kit_width, kit_labels = {}, {}
    for name in KIT_CELLS:
        cell = library.cell(name)
        if cell is None:
            raise CellError(f"{name} is not in the kit's GDS")
        kit_width[name] = cell.bbox_per_layer(library.layer(189, 4)).width() or cell.bbox().width()
        text_layer = library.layer(*Rules().tech.layer("Metal1:text"))
        kit_labels[name] = {shape.text_string: shape.text.trans.disp for shape in cell.each_shape(text_layer)
                            if shape.is_text() and shape.text_string in KIT_PORTS[name]}
        if set(kit_labels[name]) != set(KIT_PORTS[name]):
            raise CellError(f"{name} in the kit's GDS does not label {', '.join(KIT_PORTS[name])}")

    # copies of the slice on every fourth row pair, kit rows between them
    margin = max(kit_width.values()) * 2
    total_sites = sites + 2 * (margin // um(SITE_WIDTH))
    rows = 4 * len(KIT_CELLS) - 2
    canvas = Canvas(NAME, total_sites, rows=rows)
    kit_index = {}
    for name in KIT_CELLS:
        target = canvas.layout.create_cell(name)
        target.copy_tree(library.cell(name))
        kit_index[name] = target.cell_index()

    ports, schematic = [], []
    for copy in range(len(KIT_CELLS)):
        y = 4 * copy * row
        view = canvas.view(sites, rows=2, x=margin, y=y)
        found = slices.draw(view, MONITORED, "psbbics_p")
        for net, entry in found["pins"].items():
            if net == "stripes":
                for supply, shape in entry:
                    canvas.pin("Metal4", supply, view.outward(shape))
            else:
                canvas.pin(entry[0], f"C{copy}_{net}", view.outward(entry[1]))
        nets = [f"C{copy}_{port}" for port in slices.ports(MONITORED)[:-2]] + ["VDD", "VSS"]
        ports += nets[:-2]
        schematic.append(f"XSLICE{copy} {' '.join(nets)} {slices.name_of(MONITORED, 'psbbics_p')}")

    # kit cells: sides of every copy, then whole rows above and below
    count = 0
    for copy, kit_cell, side, level, flip in placements():
        kit_copy = KIT_CELLS.index(kit_cell)
        y = 4 * kit_copy * row + level * row
        x = margin - kit_width[kit_cell] if side == "left" else margin + width
        count = place_kit(canvas, kit_index[kit_cell], kit_cell, x, y, level % 2 == 1, flip, kit_width,
                          kit_labels, schematic, ports, count)
    for gap in range(len(KIT_CELLS) - 1):
        for level in (2, 3):
            y = (4 * gap + level) * row
            x = margin
            for kit_cell in KIT_CELLS:
                for flip in (False, True):
                    if x + kit_width[kit_cell] > margin + width:
                        break
                    count = place_kit(canvas, kit_index[kit_cell], kit_cell, x, y, level % 2 == 1, flip,
                                      kit_width, kit_labels, schematic, ports, count)
                    x += kit_width[kit_cell]
    canvas.rails(rows=rows)

    # the kit rows share no supply wiring with each other, so Metal2 straps join their rails
    rules = canvas.rules
    strap = um(0.60)
    for net, x0, first in (("VDD", um(1.0), 1), ("VSS", um(2.2), 0)):
        reach = rules.V1_a // 2 + rules.V1_c1
        canvas.rect("Metal2", x0, -reach, x0 + strap, rows * row + reach)
        for level in range(first, rows + 1, 2):
            canvas.via1(x0 + strap // 2, level * row)
    return canvas, ports + ["VDD", "VSS"], schematic


def place_kit(canvas, index, kit_cell, x, y, mirrored_row, flip, kit_width, kit_labels, schematic, ports,
              count):
    """One kit cell in a kit row: odd rows are mirrored about their centre line."""
    row = um(SITE_HEIGHT)
    width = kit_width[kit_cell]
    if mirrored_row and flip:
        trans = db.Trans(2, False, x + width, y + row)
    elif mirrored_row:
        trans = db.Trans(0, True, x, y + row)
    elif flip:
        trans = db.Trans(2, True, x + width, y)
    else:
        trans = db.Trans(0, False, x, y)
    canvas.cell.insert(db.CellInstArray(index, trans))
    nets = [f"K{count}_{port}" for port in KIT_PORTS[kit_cell]]
    text = canvas.layer("Metal1:text")
    for port, net in zip(KIT_PORTS[kit_cell], nets):
        canvas.cell.shapes(text).insert(db.Text(net, db.Trans(trans * db.Point(kit_labels[kit_cell][port]))))
    ports += nets
    schematic.append(f"XK{count} {' '.join(nets)} VDD VSS {kit_cell}")
    return count + 1


def schematic_text(ports, lines):
    body = ["* Generated by mesa_bulk/neighbours.py; the kit-neighbour test cell, do not edit.",
            f".subckt {NAME} {' '.join(ports)}"]
    body += lines
    body.append(f".ends {NAME}")
    return "\n".join(body) + "\n"


def bench_text(ports):
    """Quiescent bench: every input low, outputs open; the supply draws only leakage."""
    nets = []
    for port in ports:
        pin = port.split("_", 1)[1] if "_" in port else port
        if port == "VDD":
            nets.append("vpwr")
        elif port == "VSS":
            nets.append("vss")
        elif pin.startswith("A") and port.startswith("C") or port.startswith("K") and pin not in KIT_OUTPUTS:
            nets.append("vss")
        elif pin == "VG":
            nets.append("vg")
        else:
            nets.append(port.lower())
    lines = [f"{NAME} quiescent supply current with every input low",
             "* Generated by mesa_bulk/neighbours.py; do not edit.",
             "* The supply node is not called vdd: on an instance line this long, ngspice's parameter",
             "* substitution replaces a node named like the vdd parameter with its value.",
             "Vdd vpwr 0 {vdd}", "Vss vss 0 0", "Vg vg 0 {vg}",
             f"Xdut {' '.join(nets)} {NAME}",
             ".control", "op", "let supply = abs(i(Vdd)) * 1e9", 'echo "supply_na = $&supply"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write(gds_dir, schematic_dir, bench_dir):
    canvas, ports, lines = build()
    gds = canvas.write(gds_dir)
    schematic_dir = Path(schematic_dir)
    schematic_dir.mkdir(parents=True, exist_ok=True)
    schematic = schematic_dir / f"{NAME}.spice"
    schematic.write_text(schematic_text(ports, lines))
    bench_dir = Path(bench_dir)
    bench_dir.mkdir(parents=True, exist_ok=True)
    bench = bench_dir / "neighbours.sp"
    bench.write_text(bench_text(ports))
    return [gds, schematic, bench], ports
