"""Kit-neighbour DRC fixture: SLICE10 among kit cells and beside its own copies, built from the kit's GDS."""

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

# orientation: mirrored about the x axis, mirrored about the y axis
MIRRORS = {"R0": (False, False), "MX": (True, False), "MY": (False, True), "R180": (True, True)}

# Row pairs from the bottom up: the slices from the left, then the kit cell beside both
# ends with its orientation in the lower and in the upper row. A slice has VSS on both
# outer edges in every orientation. Beside a kit cell a mirrored slice is only the mirror
# image of an R0 one, so the kit bands hold R0 slices. The last two bands abut every pair
# of slice ends, with the two sensors in the same row and in opposite rows.
BANDS = (
    *((("R0",), kit_cell, ("R0", "R180")) for kit_cell in KIT_CELLS),
    *((("R0",), kit_cell, ("MY", "MX")) for kit_cell in KIT_CELLS),
    (("R0", "MY", "R0", "R0"), None, None),
    (("R0", "R180", "R0", "MX"), None, None),
)


def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CellError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
    if not path.is_file():
        raise CellError(f"kit cell library not found: {path}")
    return path


def ends(orientation):
    """The slice ends that face left and right, and whether the sensor is in the upper row."""
    about_x, about_y = MIRRORS[orientation]
    return ("sensor", "island") if about_y else ("island", "sensor"), about_x


def combined(first, second):
    """The orientation of first followed by second."""
    bits = tuple(a != b for a, b in zip(MIRRORS[first], MIRRORS[second]))
    return next(name for name, value in MIRRORS.items() if value == bits)


def kit_sides(bands=BANDS):
    """Every (kit cell, slice end, row, kit orientation) beside a slice, seen with the slice at R0."""
    found = set()
    for orientations, kit_cell, flips in bands:
        if kit_cell is None:
            continue
        for slice_orientation, side in ((orientations[0], 0), (orientations[-1], 1)):
            end = ends(slice_orientation)[0][side]
            for level, orientation in enumerate(flips):
                seen = combined(orientation, slice_orientation)
                found.add((kit_cell, end, ("lower", "upper")[level ^ MIRRORS[slice_orientation][0]], seen))
    return found


def slice_pairs(bands=BANDS):
    """Every pair of facing slice ends, and whether both sensors are in the same row."""
    found = set()
    for orientations, _, _ in bands:
        for left, right in zip(orientations, orientations[1:]):
            (_, left_end), left_upper = ends(left)
            (right_end, _), right_upper = ends(right)
            found.add((tuple(sorted((left_end, right_end))), left_upper == right_upper))
    return found


def kit_transform(orientation, x, y, width, height):
    about_x, about_y = MIRRORS[orientation]
    return db.Trans(2 if about_y else 0, about_x != about_y, x + width * about_y, y + height * about_x)


def check_bands(bands):
    for orientations, kit_cell, flips in bands:
        if not orientations or any(name not in MIRRORS for name in orientations):
            raise CellError(f"band {orientations}: slices are placed R0, MY, MX or R180")
        if kit_cell is None:
            continue
        if kit_cell not in KIT_CELLS:
            raise CellError(f"band {orientations}: {kit_cell} is not one of {', '.join(KIT_CELLS)}")
        if len(flips) != 2 or flips[0] not in ("R0", "MY") or flips[1] not in ("MX", "R180"):
            raise CellError(f"band {orientations}: the lower row takes R0 or MY and the upper row MX or R180, "
                            f"not {flips}")


def build(bands=BANDS):
    check_bands(bands)
    sites = slices.sites(MONITORED, "psbbics_p")
    width = sites * um(SITE_WIDTH)
    row = um(SITE_HEIGHT)
    library = db.Layout()
    path = kit_gds()
    try:
        library.read(str(path))
    except RuntimeError as error:
        raise CellError(f"cannot read the kit cell library {path}: {error}") from None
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

    # one row pair per band, two kit rows between neighbouring bands
    margin = max(kit_width.values()) * 2
    widest = max(len(orientations) for orientations, _, _ in bands)
    total_sites = widest * sites + 2 * (margin // um(SITE_WIDTH))
    rows = 4 * len(bands) - 2
    canvas = Canvas(NAME, total_sites, rows=rows)
    kit_index = {}
    for name in KIT_CELLS:
        target = canvas.layout.create_cell(name)
        target.copy_tree(library.cell(name))
        kit_index[name] = target.cell_index()
    kit = {"index": kit_index, "width": kit_width, "labels": kit_labels, "count": 0}

    # slices
    ports, schematic = [], []
    copy = 0
    for band, (orientations, _, _) in enumerate(bands):
        for position, orientation in enumerate(orientations):
            view = canvas.view(sites, rows=2, x=margin + position * width, y=4 * band * row,
                               mirror=MIRRORS[orientation][0], flip=MIRRORS[orientation][1])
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
            copy += 1

    # kit cells beside both ends of a band
    for band, (orientations, kit_cell, flips) in enumerate(bands):
        if kit_cell is None:
            continue
        right = margin + len(orientations) * width
        for x in (margin - kit_width[kit_cell], right):
            for level, orientation in enumerate(flips):
                place_kit(canvas, kit, kit_cell, x, (4 * band + level) * row, orientation, schematic, ports)

    # kit rows between bands, across the wider of the two
    for gap in range(len(bands) - 1):
        span = max(len(bands[gap][0]), len(bands[gap + 1][0])) * width
        for level, flips in ((2, ("R0", "MY")), (3, ("MX", "R180"))):
            for x, kit_cell, orientation in row_fill(span, kit_width, flips):
                place_kit(canvas, kit, kit_cell, margin + x, (4 * gap + level) * row, orientation, schematic,
                          ports)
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


def row_fill(span, kit_width, flips):
    """Kit cells for one kit row, from the left: passes over KIT_CELLS, each cell in both flips.

    A cell that no longer fits is skipped and the pass goes on with the next, so a narrow
    cell can still close the row.
    """
    found = []
    x = 0
    placed = True
    while placed:
        placed = False
        for kit_cell in KIT_CELLS:
            for orientation in flips:
                if x + kit_width[kit_cell] > span:
                    break
                found.append((x, kit_cell, orientation))
                x += kit_width[kit_cell]
                placed = True
    return found


def place_kit(canvas, kit, kit_cell, x, y, orientation, schematic, ports):
    trans = kit_transform(orientation, x, y, kit["width"][kit_cell], um(SITE_HEIGHT))
    canvas.cell.insert(db.CellInstArray(kit["index"][kit_cell], trans))
    nets = [f"K{kit['count']}_{port}" for port in KIT_PORTS[kit_cell]]
    text = canvas.layer("Metal1:text")
    for port, net in zip(KIT_PORTS[kit_cell], nets):
        canvas.cell.shapes(text).insert(db.Text(net, db.Trans(trans * db.Point(kit["labels"][kit_cell][port]))))
    ports += nets
    schematic.append(f"XK{kit['count']} {' '.join(nets)} VDD VSS {kit_cell}")
    kit["count"] += 1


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
            nets.append("vgate")
        else:
            nets.append(port.lower())
    lines = [f"{NAME} quiescent supply current with every input low",
             "* Generated by mesa_bulk/neighbours.py; do not edit.",
             "* The supply and VG nodes are not called vdd and vg: on an instance line this long,",
             "* ngspice's parameter substitution replaces a node named like a parameter with its value.",
             "Vdd vpwr 0 {vdd}", "Vss vss 0 0", "Vg vgate 0 {vg}",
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
