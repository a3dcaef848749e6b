"""PSTR layout: the two-inverter pulse stretcher M4 to M7."""

import math

from ..pcells.geometry import Rules, snap_up, um
from ..tech import SITE_HEIGHT, SITE_WIDTH
from .common import Canvas, CellError, drawn_devices, fit_grid, fit_width, length

# placement, in um from the cell's lower left
FIRST_LEFT = 0.40          # diffusion of the first stage's wide device
NMOS_BOTTOM = 0.50
PMOS_BOTTOM = 1.94
WELL_FLOOR = 1.61
GAP_TRACK = (1.52, 1.72)   # Metal2, between the rows of devices
ROW_TRACK = (2.24, 2.44)   # Metal2, over the PMOS row
STAGE_SPACE = 0.21         # from the first stage's row track to the N1 jog

MODELS = {"M4": "sg13_lv_pmos", "M5": "sg13_lv_nmos", "M6": "sg13_lv_pmos", "M7": "sg13_lv_nmos"}


def columns(left, w, l, nf, rules):
    """Source and drain column centres of a mos_strip placed at x = left."""
    gap = rules.Cnt_f
    if um(w) < rules.Cnt_a + 2 * rules.Cnt_c:
        gap = max(rules.Cnt_f, rules.Gat_d + rules.Cnt_c)
    pitch = rules.Cnt_a + 2 * gap + um(l)
    return gap, [left + rules.Cnt_c + rules.Cnt_a // 2 + i * pitch for i in range(nf + 1)]


def extents(wide, narrow, rules):
    """Diffusion extents of a stage relative to its left edge: (NMOS row, PMOS row), each (left, right)."""
    half = rules.Cnt_a // 2
    gap_wide, c = columns(0, wide.w / wide.ng, wide.l, wide.ng, rules)
    gap_narrow, _ = columns(0, narrow.w, narrow.l, 1, rules)
    offset = gap_narrow - gap_wide
    wide_row = (0, c[-1] + half + rules.Cnt_c)
    if wide.model.endswith("nmos"):
        narrow_row = (c[0] - offset - half - rules.Cnt_c, c[1] + offset + half + rules.Cnt_c)
        return wide_row, narrow_row
    narrow_row = (c[-2] - offset - half - rules.Cnt_c, c[-1] + offset + half + rules.Cnt_c)
    return narrow_row, wide_row


def plan(devices, rules):
    """Left edge of each stage and the right edge of the last.

    The second stage moves left until a row of its diffusion would come within Act.b of the
    first stage's in the same row, so a wide NMOS and a wide PMOS can overlap in x.
    """
    lefts, right = [], 0
    previous = None
    for wide, narrow in stages(devices):
        rows = extents(wide, narrow, rules)
        if previous is None:
            left = um(FIRST_LEFT)
        else:
            left = max(prev_left + prev[row][1] + rules.Act_b - rows[row][0] for row in (0, 1)
                       for prev_left, prev in [previous])
            left = snap_up(left, 10)
        lefts.append(left)
        right = max(right, left + max(rows[0][1], rows[1][1]))
        previous = (left, rows)
    return lefts, right


def sites_for(devices, rules):
    lefts, right = plan(devices, rules)
    return math.ceil((right + rules.NW_c) / um(SITE_WIDTH))


def stages(devices):
    """(wide, narrow) device of each stage, first stage first."""
    found = []
    for pmos, nmos in (("M4", "M5"), ("M6", "M7")):
        p, n = devices[pmos], devices[nmos]
        if (p.ng == 1) == (n.ng == 1):
            raise CellError(f"PSTR: {p.name} and {n.name} form one stage, so one of them must be one finger and "
                            f"the other an odd count of fingers, not ng = {p.ng} and {n.ng}")
        wide, narrow = (n, p) if n.ng > 1 else (p, n)
        if wide.ng % 2 == 0:
            raise CellError(f"PSTR: {wide.name} has ng={wide.ng}, but the wide device of a stage needs an odd "
                            f"count of fingers")
        found.append((wide, narrow))
    return found


def check(devices, rules):
    """Refuse the sizes that the stage layouts cannot draw."""
    found = stages(devices)
    for wide, narrow in found:
        if wide.l != narrow.l:
            raise CellError(f"PSTR: {narrow.name} sits on a gate line of {wide.name}, so their l must be equal, "
                            f"not {narrow.l:g} and {wide.l:g} um")
    wide = found[1][0]
    if wide.model.endswith("nmos"):
        raise CellError(f"PSTR: {wide.name} has {wide.ng} fingers, but the second stage's wide device must be "
                        f"its PMOS, which takes N1 on Metal2 and leaves a track for Y")
    bone = rules.Cnt_a + 2 * rules.Cnt_c
    half = rules.Cnt_a // 2
    contact_y = (um(GAP_TRACK[0]) + um(GAP_TRACK[1])) // 2
    n_row = um(PMOS_BOTTOM) - rules.NW_c - rules.NW_d - um(NMOS_BOTTOM)
    tie_bottom = um(SITE_HEIGHT) - bone // 2
    p_row = tie_bottom - um(rules.tech.rule("pSD.d1")) - rules.pSD_i - um(PMOS_BOTTOM)

    for wide, narrow in found:
        finger = um(wide.w) // wide.ng
        if wide.model.endswith("nmos"):
            fit_width("PSTR", wide, finger, most=n_row, why="keeps NW.d from the PMOS well")
            fit_width("PSTR", wide, finger, least=2 * (rules.Cnt_a + rules.Cnt_c) + rules.Cnt_b,
                      why="holds two contacts a column (a lone contact's Metal1, grown to M1.d, comes within "
                          "M1.b of the VSS rail)")

            # narrow PMOS, a dog-bone above the input contact
            poly_top = contact_y + half + rules.Cnt_d
            most = bone - 2 * (poly_top + rules.Gat_c - um(PMOS_BOTTOM))
            fit_width("PSTR", narrow, um(narrow.w), most=most,
                      why="starts its channel Gat.c above the input contact's poly")
            fit_grid("PSTR", narrow, um(narrow.w), "its dog-bone channel is centred on the contact pads")
            continue

        fit_grid("PSTR", wide, finger, "the PMOS sources and the NMOS drain meet the fingers halfway up")
        fit_width("PSTR", wide, finger, most=p_row, why="keeps its implant pSD.d1 from the VDD tie")
        fit_width("PSTR", wide, finger, least=bone,
                  why="needs no dog-bone diffusion, which the stage's gate wiring does not follow")
        fit_width("PSTR", narrow, um(narrow.w), most=n_row, why="keeps NW.d from the PMOS well")
        if um(narrow.w) < bone:
            fit_grid("PSTR", narrow, um(narrow.w), "its dog-bone channel is centred on the contact pads")

            # A dog-bone NMOS's drain jog is wider than the PMOS drain column above it, and
            # must reach that column's Via1 landing, or the two leave a Metal1 notch.
            landing = (um(ROW_TRACK[0]) + um(ROW_TRACK[1])) // 2 - rules.V1_a // 2 - rules.V1_c1
            fit_width("PSTR", wide, finger, least=2 * (landing - um(PMOS_BOTTOM)),
                      why=f"brings the drain jog of the dog-bone {narrow.name} up to the Via1 landing of the last "
                          f"PMOS drain")

    # The second stage moves up to Act.b from the first in whichever row is tighter. When
    # the NMOS rows decide, the PMOS implants can end up too close to merge and too far
    # apart for pSD.b.
    lefts, _ = plan(devices, rules)
    first, second = (extents(wide, narrow, rules)[1] for wide, narrow in found)
    gap = lefts[1] + second[0] - (lefts[0] + first[1]) - 2 * rules.pSD_c
    if 0 < gap < rules.pSD_b:
        p1, p2 = devices["M4"], devices["M6"]
        raise CellError(f"PSTR: the implants of {p1.name} and {p2.name} come {length(gap)} um apart, under pSD.b "
                        f"({length(rules.pSD_b)} um), where the NMOS rows place the second stage for l = "
                        f"{p1.l:g} um in the first and {p2.l:g} um in the second")


def checked_devices(rules):
    devices = drawn_devices("PSTR", MODELS, rules)
    check(devices, rules)
    return devices


def sites():
    """Width of PSTR in sites, from its schematic's devices."""
    rules = Rules()
    return sites_for(checked_devices(rules), rules)


def build():
    canvas = Canvas("PSTR", sites())
    draw(canvas)
    return canvas


def draw(canvas):
    """Draw the cell into a canvas or a view of one."""
    rules = canvas.rules
    devices = checked_devices(rules)
    width, height = canvas.width, canvas.height
    canvas.rails()
    canvas.edge_tap("ptap1", "VSS", "bottom")
    canvas.edge_tap("ntap1", "VDD", "top")

    # well for every PMOS, tied to VDD by the top tap
    bone = rules.Cnt_a + 2 * rules.Cnt_c
    n_top = um(NMOS_BOTTOM) + max(max(um(devices[name].w / devices[name].ng), bone) for name in ("M5", "M7"))

    # A lower well would come within NW.d of the NMOS of a kit cell abutting the right edge
    # (sg13g2_o21ai_1), so narrow NMOS rows keep it at the floor.
    well_bottom = max(n_top + rules.NW_d, um(WELL_FLOOR))
    canvas.rect("NWell", 0, well_bottom, width, height)

    # the stages, each with its input on a poly contact between the rows
    lefts, _ = plan(devices, rules)
    found = []
    for index, ((wide, narrow), left) in enumerate(zip(stages(devices), lefts)):
        draw_stage = wide_nmos if wide.model.endswith("nmos") else wide_pmos
        found.append(draw_stage(canvas, left, wide, narrow, with_via=index > 0))
    if found[-1]["right"] + rules.NW_c > width:
        raise CellError("PSTR: devices do not fit the cell width")
    first, second = found
    canvas.pin("Metal1", "A", first["input"])

    # N1: the first stage's output track to the second stage's input via
    half_track = (um(GAP_TRACK[1]) - um(GAP_TRACK[0])) // 2
    via_x, via_y = second["via"]
    low, high = first["track"]
    start = first["track_left"]
    if (low + high) // 2 == via_y:
        canvas.rect("Metal2", start, low, via_x + rules.V1_a // 2 + rules.V1_c1, high)
    else:
        # a first stage with its wide device on top hands N1 over on its own row track
        joint = first["track_right"] + um(STAGE_SPACE)
        canvas.rect("Metal2", start, low, joint + half_track, high)
        canvas.rect("Metal2", joint - half_track, via_y - half_track, joint + half_track, high)
        canvas.rect("Metal2", joint - half_track, via_y - half_track,
                    via_x + rules.V1_a // 2 + rules.V1_c1, via_y + half_track)

    # Y on the second stage's output track
    low, high = second["track"]
    if (low + high) // 2 == via_y:
        raise CellError("PSTR: a second stage with its wide device below has no free track for Y")
    y_track = canvas.rect("Metal2", second["track_left"], low, second["track_right"], high)
    canvas.pin("Metal2", "Y", y_track)

    # the last PMOS implant runs on to the right edge, where a kit neighbour's PMOS implant may
    # reach past its own edge; stopping short would leave a pSD.b gap between the two
    if second["pmos_implant"]:
        low, high, right = second["pmos_implant"]
        canvas.rect("pSD", right, low, width, high)
    return {"A": first["input"], "Y": y_track}


def input_pad(canvas, x, y, right_edge=True):
    """Metal1 pad around a contact at (x, y); its right edge on the contact's when right_edge."""
    rules = canvas.rules
    half = rules.Cnt_a // 2
    height = rules.Cnt_a + 2 * rules.M1_c1
    width = snap_up(rules.M1_area / height)
    if right_edge:
        return canvas.rect("Metal1", x + half - width, y - height // 2, x + half, y + height // 2)
    return canvas.rect("Metal1", x - half, y - height // 2, x - half + width, y + height // 2)


def frame(canvas, left, wide, narrow):
    """What both kinds of stage start from: rules, rows, the wide device's columns and the
    narrow device's shift against them."""
    rules = canvas.rules
    finger = wide.w / wide.ng
    gap_wide, found = columns(left, finger, wide.l, wide.ng, rules)
    gap_narrow, _ = columns(0, narrow.w, narrow.l, 1, rules)
    return (rules, canvas.height, rules.Cnt_a // 2, um(NMOS_BOTTOM), um(PMOS_BOTTOM), finger, gap_wide, found,
            gap_narrow - gap_wide, rules.Cnt_a + 2 * rules.Cnt_c, (um(GAP_TRACK[0]) + um(GAP_TRACK[1])) // 2)


def wide_nmos(canvas, left, wide, narrow, with_via):
    """A stage whose wide NMOS sits below and narrow PMOS on its first gate line.

    The input contact sits left of the first gate between the rows, and the NMOS drains
    go up to a Metal2 track between the rows.
    """
    rules, height, half, n_y, p_y, finger, gap_n, c, offset, bone, contact_y = frame(canvas, left, wide, narrow)
    n_top = n_y + um(finger)
    poly_top = contact_y + half + rules.Cnt_d

    canvas.place("mos_strip", {"type": "sg13_lv_nmos", "w": finger, "l": wide.l, "nf": wide.ng, "bulk": "VSS",
                               "gate": "top"}, left, n_y)
    bar_top = n_top + max(rules.Gat_c, rules.Gat_d + rules.Gat_a)
    channel = p_y + max(0, bone - um(narrow.w)) // 2
    extend = channel - rules.Gat_c - poly_top
    canvas.place("mos_strip", {"type": "sg13_lv_pmos", "w": narrow.w, "l": narrow.l, "nf": 1, "bulk": "VDD",
                               "gate": "bottom", "extend": extend * 1e-3},
                 c[0] - offset - rules.Cnt_c - half, channel)

    # input contact left of the first gate line
    x = left + um(0.20)
    canvas.rect("GatPoly", x - half - rules.Cnt_d, bar_top - rules.Gat_a, c[0] + half + gap_n + um(wide.l), poly_top)
    canvas.contact(x, contact_y)
    pad = input_pad(canvas, x, contact_y)
    if with_via:
        raise CellError("PSTR: a wide-NMOS stage takes its input on Metal1 only")

    # sources to the rails, drains up to the track
    n_mid = (n_y + n_top) // 2
    for source in c[0::2]:
        canvas.rect("Metal1", source - half, 0, source + half, n_mid)
    p_source = c[0] - offset
    canvas.rect("Metal1", p_source - half, channel + um(narrow.w) // 2, p_source + half, height)
    landing_tall = rules.V1_a + 2 * rules.V1_c1
    via_low, via_high = contact_y - landing_tall // 2, contact_y + landing_tall // 2
    for drain in c[1::2]:
        canvas.rect("Metal1", drain - half, n_mid, drain + half, via_high)
        canvas.via1_on_column(drain, contact_y)
    p_drain = c[1] + offset
    canvas.rect("Metal1", c[1] - half, via_low, p_drain + half, channel + um(narrow.w) // 2)
    right = c[-1] + half + rules.Cnt_c
    return {"input": pad, "track": (um(GAP_TRACK[0]), um(GAP_TRACK[1])),
            "track_left": c[1] - rules.V1_a // 2 - rules.V1_c1,
            "track_right": c[-1] + rules.V1_a // 2 + rules.V1_c1, "right": right, "pmos_implant": None}


def wide_pmos(canvas, left, wide, narrow, with_via):
    """A stage whose wide PMOS sits above and narrow NMOS on its last gate line.

    The input contact sits between the rows under the wide device's gate bar, and the
    PMOS drains go to a Metal2 track over the PMOS row.
    """
    rules, height, half, n_y, p_y, finger, gap_p, c, offset, bone, contact_y = frame(canvas, left, wide, narrow)
    p_top = p_y + um(finger)

    canvas.place("mos_strip", {"type": "sg13_lv_pmos", "w": finger, "l": wide.l, "nf": wide.ng, "bulk": "VDD",
                               "gate": "bottom"}, left, p_y)
    bar_bottom = p_y - max(rules.Gat_c, rules.Gat_d + rules.Gat_a)
    channel = n_y + max(0, bone - um(narrow.w)) // 2
    extend = bar_bottom + rules.Gat_a - (channel + um(narrow.w) + rules.Gat_c)
    canvas.place("mos_strip", {"type": "sg13_lv_nmos", "w": narrow.w, "l": narrow.l, "nf": 1, "bulk": "VSS",
                               "gate": "top", "extend": extend * 1e-3, "grow": "gate"},
                 c[-2] - offset - rules.Cnt_c - half, channel)

    # input contact between the last two source-drain columns but one, under the gate bar
    x = (c[-3] + c[-2]) // 2 + um(0.20)
    x -= x % 10
    narrow_gate_right = c[-2] + half + gap_p + um(narrow.l)
    canvas.rect("GatPoly", x - half - rules.Cnt_d, contact_y - half - rules.Cnt_d,
                max(x + half + rules.Cnt_d, narrow_gate_right), bar_bottom + rules.Gat_a)
    canvas.contact(x, contact_y)
    landing_tall = rules.V1_a + 2 * rules.V1_c1
    if with_via:
        landing_wide = max(landing_tall, snap_up(rules.M1_area / landing_tall, 10))
        pad = canvas.rect("Metal1", x - landing_wide // 2, contact_y - landing_tall // 2, x + landing_wide // 2,
                          contact_y + landing_tall // 2)
        canvas.via1(x, contact_y)
    else:
        pad = input_pad(canvas, x, contact_y, right_edge=False)

    # sources to the rails, drains to the track, the narrow drain up into the last column
    p_mid = (p_y + p_top) // 2
    for source in c[0::2]:
        canvas.rect("Metal1", source - half, p_mid, source + half, height)
    n_source = c[-2] - offset
    canvas.rect("Metal1", n_source - half, 0, n_source + half, channel + um(narrow.w) // 2)
    track_mid = (um(ROW_TRACK[0]) + um(ROW_TRACK[1])) // 2
    for drain in c[1::2]:
        canvas.via1_on_column(drain, track_mid)
    n_drain = c[-1] + offset
    canvas.rect("Metal1", c[-1] - half, channel + um(narrow.w) // 2, n_drain + half, p_mid)
    right = max(c[-1], n_drain) + half + rules.Cnt_c
    implant = (p_y - rules.pSD_i, p_top + rules.pSD_i, c[-1] + half + rules.Cnt_c)
    return {"input": pad, "via": (x, contact_y), "track": (um(ROW_TRACK[0]), um(ROW_TRACK[1])),
            "track_left": c[1] - rules.V1_a // 2 - rules.V1_c1,
            "track_right": c[-1] + rules.V1_a // 2 + rules.V1_c1, "right": right, "pmos_implant": implant}
