"""LEF 5.8 abstract of one cell, read from its GDS."""

from pathlib import Path

import klayout.db as db

from .tech import SITE_HEIGHT, SITE_WIDTH, DeckError, tech

METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
SITE = "CoreSite"


class LefError(RuntimeError):
    pass


def pin_kinds(pins):
    """Direction and use of each pin, from the caller's table."""
    if not isinstance(pins, dict):
        raise LefError(f"pin table must be a dict, not {type(pins).__name__}")
    kinds = {}
    for name, entry in pins.items():
        if isinstance(entry, str):
            entry = (entry, "SIGNAL")
        if not (isinstance(entry, (tuple, list)) and len(entry) == 2):
            raise LefError(f"pin {name}: expected DIRECTION or (DIRECTION, USE), not {entry!r}")
        direction, use = entry
        if direction not in DIRECTIONS:
            raise LefError(f"pin {name}: direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LefError(f"pin {name}: use {use!r} is not one of {', '.join(USES)}")
        kinds[name] = (direction, use)
    return kinds


def read_cell(gds_path, cell_name):
    if not gds_path.is_file():
        raise LefError(f"GDS file not found: {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"cannot read {gds_path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"cell {cell_name} is not in {gds_path}")
    return layout, cell


def microns(value, dbu):
    """Database units to a LEF number, exact to the nanometre."""
    nanometres = value * dbu * 1000
    whole = round(nanometres)
    if abs(nanometres - whole) > 1e-6:
        raise LefError(f"coordinate {value * dbu:.6g} um is off the 1 nm grid")
    sign = "-" if whole < 0 else ""
    units, fraction = divmod(abs(whole), 1000)
    if fraction:
        return f"{sign}{units}." + f"{fraction:03d}".rstrip("0")
    return f"{sign}{units}"


def rectangles(polygons, where):
    boxes = []
    for polygon in polygons:
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"{where} has a non-Manhattan edge near {piece.bbox()}")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def outline(layout, cell, kit):
    # Only the top cell's own prBoundary counts, because PCells below it may carry theirs.
    region = db.Region(cell.shapes(layout.layer(*kit.layer("prBoundary"))))
    if region.is_empty():
        raise LefError(f"cell {cell.name} has no prBoundary")
    region.merge()
    if region.count() != 1 or not region.is_box():
        raise LefError(f"prBoundary of {cell.name} is not one rectangle")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(
            f"prBoundary of {cell.name} starts at ({microns(box.left, layout.dbu)}, "
            f"{microns(box.bottom, layout.dbu)}), not at the origin"
        )
    return box


def find_ports(layout, cell, kit):
    """Pin shapes per pin name and metal, found through the top cell's labels."""
    ports = {}
    owners = {}
    for metal in METALS:
        pin_layer = layout.layer(*kit.layer(f"{metal}:pin"))
        shapes = list(db.Region(cell.begin_shapes_rec(pin_layer)).merged().each())
        text_layer = layout.layer(*kit.layer(f"{metal}:text"))
        for label in cell.shapes(text_layer).each():
            if not label.is_text():
                continue
            name = label.text_string
            point = db.Point(label.text_pos)
            where = f"({microns(point.x, layout.dbu)}, {microns(point.y, layout.dbu)})"
            hits = [index for index, shape in enumerate(shapes) if shape.inside(point)]
            if not hits:
                raise LefError(f"label {name} on {metal} at {where} is outside every {metal}:pin shape")
            for index in hits:
                other = owners.setdefault((metal, index), name)
                if other != name:
                    raise LefError(f"{metal}:pin shape at {where} is labelled both {other} and {name}")
                ports.setdefault(name, {}).setdefault(metal, {})[index] = shapes[index]
    return {
        name: {metal: list(found.values()) for metal, found in by_metal.items()}
        for name, by_metal in ports.items()
    }


def obstructions(layout, cell, kit, ports):
    # Vias stay out of OBS, since the metal above and below already blocks the router.
    # Only labelled pin shapes are cut out, so metal under a stray pin shape still blocks.
    blocked = {}
    for metal in METALS:
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(metal))))
        pinned = db.Region()
        for by_metal in ports.values():
            for shape in by_metal.get(metal, []):
                pinned.insert(shape)
        free = (drawn - pinned).merged()
        if not free.is_empty():
            blocked[metal] = rectangles(free.each(), f"{metal} of {cell.name}")
    return blocked


def check_rows(box, dbu, cell_name):
    width = round(box.width() * dbu * 1000)
    height = round(box.height() * dbu * 1000)
    site_width = round(SITE_WIDTH * 1000)
    site_height = round(SITE_HEIGHT * 1000)
    if width % site_width or height % site_height:
        raise LefError(
            f"row cell {cell_name} is {microns(box.width(), dbu)} by {microns(box.height(), dbu)} um, "
            f"not a whole number of {SITE} sites ({SITE_WIDTH} by {SITE_HEIGHT} um)"
        )


def macro_text(gds_path, cell_name, box, kinds, ports, blocked, dbu, row):
    def rect(shape):
        corners = (shape.left, shape.bottom, shape.right, shape.top)
        return "RECT " + " ".join(microns(value, dbu) for value in corners) + " ;"

    lines = [
        f"# Generated by mesa_bulk/lef.py from {gds_path}; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        f"  CLASS {'CORE' if row else 'BLOCK'} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {microns(box.width(), dbu)} BY {microns(box.height(), dbu)} ;",
    ]
    if row:
        lines += ["  SYMMETRY X Y ;", f"  SITE {SITE} ;"]

    # pins
    for name, (direction, use) in kinds.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if row and use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in METALS:
            if metal in ports[name]:
                lines.append(f"      LAYER {metal} ;")
                for shape in rectangles(ports[name][metal], f"{metal}:pin of {name}"):
                    lines.append(f"        {rect(shape)}")
        lines += ["    END", f"  END {name}"]

    # obstructions
    if blocked:
        lines.append("  OBS")
        for metal in METALS:
            if metal in blocked:
                lines.append(f"    LAYER {metal} ;")
                lines += [f"      {rect(shape)}" for shape in blocked[metal]]
        lines.append("  END")

    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, cell_name, pins, out_path, row=False):
    kinds = pin_kinds(pins)
    try:
        kit = tech()
    except DeckError as error:
        raise LefError(str(error)) from None
    layout, cell = read_cell(Path(gds_path), cell_name)
    box = outline(layout, cell, kit)
    if row:
        check_rows(box, layout.dbu, cell_name)

    ports = find_ports(layout, cell, kit)
    unnamed = sorted(set(ports) - set(kinds))
    if unnamed:
        raise LefError(f"label(s) {', '.join(unnamed)} in {cell_name} have no direction entry")
    unlabelled = [name for name in kinds if name not in ports]
    if unlabelled:
        raise LefError(f"pin(s) {', '.join(unlabelled)} have no label in {cell_name}")

    blocked = obstructions(layout, cell, kit, ports)
    text = macro_text(gds_path, cell_name, box, kinds, ports, blocked, layout.dbu, row)
    try:
        out_path = Path(out_path)
        out_path.parent.mkdir(parents=True, exist_ok=True)
        out_path.write_text(text)
    except OSError as error:
        raise LefError(f"cannot write {out_path}: {error}") from None
    return out_path
