"""BBICS_P layout: current-mirror bulk sensor M1 to M3."""

import klayout.db as db

from ..pcells.geometry import snap_up, um
from ..tech import SITE_HEIGHT
from .common import Canvas, CellError, drawn_devices, fit_grid, fit_width, length

SITES = 5

# placement, in um from the cell's lower left
PMOS_LEFT = 0.34
NMOS_BOTTOM = 0.50
PMOS_BOTTOM = 1.46
BP_TRACK = 0.30            # Metal2 width, centred on M1's gate contact
VG_Y = 2.20                # Metal3 track and the VG contact

MODELS = {"M1": "sg13_lv_pmos", "M2": "sg13_lv_pmos", "M3": "sg13_lv_nmos"}


def build():
    canvas = Canvas("BBICS_P", SITES)
    draw(canvas)
    return canvas


def check(devices, rules):
    """Refuse the sizes that this fixed placement cannot draw; the gate lengths are checked in draw."""
    m1, m2, m3 = devices["M1"], devices["M2"], devices["M3"]
    for device in (m1, m2, m3):
        if device.ng != 1:
            raise CellError(f"BBICS_P: {device.name} has ng={device.ng}, but the layout draws every device "
                            f"as one finger")
    if (m1.w, m1.l) != (m2.w, m2.l):
        raise CellError(f"BBICS_P: {m1.name} and {m2.name} are drawn as one two-finger strip, so their sizes "
                        f"must be equal, not w = {m1.w:g} and {m2.w:g} um, l = {m1.l:g} and {m2.l:g} um")
    bone = rules.Cnt_a + 2 * rules.Cnt_c

    # mirror, under the VDD tie
    pair = f"{m1.name} and {m2.name}"
    width = um(m1.w)
    fit_grid("BBICS_P", m1, width, "the BP, VDD and OUT columns end halfway up the mirror", pair)
    fit_width("BBICS_P", m1, width, least=bone, subject=pair,
              why="needs no dog-bone diffusion, whose wider columns the mirror's wiring does not follow")
    tie_bottom = um(SITE_HEIGHT) - bone // 2
    most = tie_bottom - um(rules.tech.rule("pSD.d1")) - rules.pSD_i - um(PMOS_BOTTOM)
    fit_width("BBICS_P", m1, width, most=most, why="keeps the mirror's implant pSD.d1 from the VDD tie",
              subject=pair)

    # M3 only fits as a dog-bone, whose wider gap keeps its gate Gat.d from M2's diffusion
    width = um(m3.w)
    fit_grid("BBICS_P", m3, width, "its dog-bone channel is centred on the contact pads")
    fit_width("BBICS_P", m3, width, most=bone - 10,
              why=f"has a dog-bone diffusion, whose wider gate spacing keeps its gate Gat.d from {m2.name}")


def draw(canvas):
    """Draw the cell into a canvas or a view of one."""
    rules = canvas.rules
    devices = drawn_devices("BBICS_P", MODELS, rules)
    m1, m2, m3 = devices["M1"], devices["M2"], devices["M3"]
    check(devices, rules)
    width, height = canvas.width, canvas.height
    half = rules.Cnt_a // 2
    canvas.rails()
    canvas.edge_tap("ptap1", "VSS", "bottom")
    canvas.edge_tap("ntap1", "VDD", "top")

    # mirror pair as one strip: M1 drain (BP), shared source (VDD), M2 drain (OUT)
    p_x, p_y, n_y = um(PMOS_LEFT), um(PMOS_BOTTOM), um(NMOS_BOTTOM)
    bone = rules.Cnt_a + 2 * rules.Cnt_c
    narrow = um(m3.w) < bone
    n_top = n_y + max(um(m3.w), bone)
    well_bottom = n_top + rules.NW_d
    canvas.rect("NWell", 0, well_bottom, width, height)
    canvas.place("mos_strip", {"type": "sg13_lv_pmos", "w": m1.w, "l": m1.l, "nf": 2, "bulk": "VDD",
                               "gate": "bottom"}, p_x, p_y)
    pitch = rules.Cnt_a + 2 * rules.Cnt_f + um(m1.l)
    c0 = p_x + rules.Cnt_c + half
    c1, c2 = c0 + pitch, c0 + 2 * pitch
    p_top = p_y + um(m1.w)
    bar_top = p_y - max(rules.Gat_c, rules.Gat_d + rules.Gat_a) + rules.Gat_a

    # M1's gate tied to its drain: contact on the gate bar under the BP column
    bp_y = p_y - rules.Cnt_e - half
    canvas.rect("GatPoly", c0 - half - rules.Cnt_d, bp_y - half - rules.Cnt_d,
                c0 + half + rules.Cnt_f + rules.Cnt_d, bar_top)
    canvas.contact(c0, bp_y)
    canvas.rect("Metal1", c0 - half, bp_y, c0 + half, p_y + um(m1.w) // 2)
    canvas.via1_on_column(c0, bp_y)
    bp_track = canvas.rect("Metal2", 0, bp_y - um(BP_TRACK) // 2, width, bp_y + um(BP_TRACK) // 2)
    canvas.pin("Metal2", "BP", bp_track)

    # shared source to VDD
    canvas.rect("Metal1", c1 - half, p_top - um(m1.w) // 2, c1 + half, height)

    # M3 below the mirror, its drain column under M2's drain
    gap3 = max(rules.Cnt_f, rules.Gat_d + rules.Cnt_c) if narrow else rules.Cnt_f
    d3 = c2 + (gap3 - rules.Cnt_f)
    m3_left = d3 - half - rules.Cnt_c
    channel = n_y + (max(um(m3.w), bone) - um(m3.w)) // 2
    gate_left = d3 + half + gap3
    gate_right = gate_left + um(m3.l)
    s3 = gate_right + gap3 + half
    vg_y = um(VG_Y)
    pad_height = rules.V1_a + 2 * rules.V1_c1
    pad_width = snap_up(rules.M1_area / pad_height, 10)
    out_right = d3 + half
    pad_left = out_right + rules.M1_b
    contact_x = pad_left + pad_width // 2
    poly_top = vg_y + half + rules.Cnt_d
    extend = (vg_y - half - rules.Cnt_d) - (channel + um(m3.w) + rules.Gat_c)
    canvas.place("mos_strip", {"type": "sg13_lv_nmos", "w": m3.w, "l": m3.l, "nf": 1, "bulk": "VSS",
                               "gate": "top", "extend": extend * 1e-3, "grow": "gate"}, m3_left, channel)
    # M3's source moves right by twice M1's gate length and once its own
    over = s3 + half + rules.Cnt_c + rules.Act_b // 2 - width
    if over > 0:
        lengths = 2 * um(m1.l) + um(m3.l)
        raise CellError(f"BBICS_P: {m1.name} and {m2.name} at l = {m1.l:g} um with {m3.name} at l = {m3.l:g} um "
                        f"give {length(lengths)} um for twice the mirror's l plus {m3.name}'s, over "
                        f"{length(lengths - over)} um, the most that keeps {m3.name}'s diffusion half of Act.b "
                        f"inside the right edge")

    # VG: poly contact over M3's gate, stacked up to the Metal3 track
    canvas.rect("GatPoly", min(gate_left, contact_x - half - rules.Cnt_d), vg_y - half - rules.Cnt_d,
                max(gate_right, contact_x + half + rules.Cnt_d), poly_top)
    canvas.contact(contact_x, vg_y)
    canvas.rect("Metal1", pad_left, vg_y - pad_height // 2, pad_left + pad_width, vg_y + pad_height // 2)
    canvas.via1(contact_x, vg_y)
    m2_side = max(rules.V1_a + 2 * rules.V1_c1, snap_up((rules.Mn_area) ** 0.5, 10))
    canvas.rect("Metal2", contact_x - m2_side // 2, vg_y - m2_side // 2, contact_x + m2_side // 2, vg_y + m2_side // 2)
    canvas.via2(contact_x, vg_y)
    vg_half = max(rules.Mn_a, rules.Vn_a + 2 * rules.Vn_c1) // 2
    vg_track = canvas.rect("Metal3", 0, vg_y - vg_half, width, vg_y + vg_half)
    canvas.pin("Metal3", "VG", vg_track)

    # OUT: M2's drain down to M3's drain, and M3's source to VSS
    canvas.rect("Metal1", s3 - half, 0, s3 + half, channel + um(m3.w) // 2)
    out = canvas.rect("Metal1", c2 - half, channel + um(m3.w) // 2, out_right, p_y + um(m1.w) // 2)
    canvas.pin("Metal1", "OUT", db.Box(out.left, n_top, out.right, p_y))
    return {"BP": bp_track, "VG": vg_track, "OUT": out}

