"""BBICS_P layout: current-mirror bulk sensor M1 to M3."""

import klayout.db as db

from ..pcells.geometry import snap_up, um
from .common import Canvas, CellError, devices_of

SITES = 5

# placement, in um from the cell's lower left
PMOS_LEFT = 0.34
NMOS_BOTTOM = 0.50
PMOS_BOTTOM = 1.46
BP_TRACK = 0.30            # Metal2 width, centred on M1's gate contact
VG_Y = 2.20                # Metal3 track and the VG contact


def build():
    canvas = Canvas("BBICS_P", SITES)
    draw(canvas)
    return canvas


def draw(canvas):
    """Draw the cell into a canvas or a view of one."""
    devices = devices_of("BBICS_P")
    m1, m2, m3 = devices["M1"], devices["M2"], devices["M3"]
    if m1.w != m2.w or m1.l != m2.l or m1.ng != 1 or m2.ng != 1 or m3.ng != 1:
        raise CellError("BBICS_P: the layout wants M1 and M2 alike and every device as one finger")
    rules = canvas.rules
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
    if p_y - rules.NW_c < well_bottom:
        raise CellError("BBICS_P: PMOS row too close to M3")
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
    if s3 + half + rules.Cnt_c + rules.Act_b // 2 > width:
        raise CellError("BBICS_P: M3 does not fit the cell width")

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

