"""PSTR layout: the two-inverter pulse stretcher M4 to M7."""

import klayout.db as db

from ..pcells.geometry import snap_up, um
from .common import Canvas, CellError, devices_of

SITES = 10

# placement, in um from the cell's lower left
FIRST_LEFT = 0.40          # M5's diffusion, first stage
STAGE_GAP = 1.05           # M6's diffusion starts this far right of M5's
NMOS_BOTTOM = 0.50
PMOS_BOTTOM = 1.94
N1_TRACK = (1.52, 1.72)    # Metal2, between the rows of devices
Y_TRACK = (2.24, 2.44)     # Metal2, over the PMOS
A_CONTACT_X = 0.20         # from M5's diffusion edge
N1_CONTACT_X = 3.60


def columns(left, w, l, nf, rules):
    """Source and drain column centres of a mos_strip placed at x = left."""
    gap = rules.Cnt_f
    if um(w) < rules.Cnt_a + 2 * rules.Cnt_c:
        gap = max(rules.Cnt_f, rules.Gat_d + rules.Cnt_c)
    pitch = rules.Cnt_a + 2 * gap + um(l)
    return gap, [left + rules.Cnt_c + rules.Cnt_a // 2 + i * pitch for i in range(nf + 1)]


def build():
    canvas = Canvas("PSTR", SITES)
    draw(canvas)
    return canvas


def draw(canvas):
    """Draw the cell into a canvas or a view of one."""
    devices = devices_of("PSTR")
    m4, m5, m6, m7 = (devices[name] for name in ("M4", "M5", "M6", "M7"))
    for device, kind in ((m4, "pmos"), (m5, "nmos"), (m6, "pmos"), (m7, "nmos")):
        if not device.model.endswith(kind):
            raise CellError(f"PSTR: {device.name} must be a {kind}")
    if m5.ng % 2 == 0 or m6.ng % 2 == 0 or m4.ng != 1 or m7.ng != 1:
        raise CellError("PSTR: the layout wants M4 and M7 as one finger and M5 and M6 as an odd count")

    rules = canvas.rules
    width, height = canvas.width, canvas.height
    half = rules.Cnt_a // 2
    canvas.rails()
    canvas.edge_tap("ptap1", "VSS", "bottom")
    canvas.edge_tap("ntap1", "VDD", "top")

    n_y, p_y = um(NMOS_BOTTOM), um(PMOS_BOTTOM)
    n_top, p_top = n_y + um(m5.w / m5.ng), p_y + um(m6.w / m6.ng)
    a1 = um(FIRST_LEFT)
    b1 = a1 + um(STAGE_GAP)
    gap5, c5 = columns(a1, m5.w / m5.ng, m5.l, m5.ng, rules)
    gap6, c6 = columns(b1, m6.w / m6.ng, m6.l, m6.ng, rules)
    gap4, _ = columns(0, m4.w, m4.l, 1, rules)
    offset = gap4 - gap5

    # well for every PMOS, tied to VDD by the top tap
    well_bottom = n_top + rules.NW_d
    if p_y - rules.NW_c < well_bottom:
        raise CellError("PSTR: PMOS row too close to the NMOS row")
    canvas.rect("NWell", 0, well_bottom, width, height)

    # first stage: M5 below, M4 on M5's first gate line
    canvas.place("mos_strip", {"type": "sg13_lv_nmos", "w": m5.w / m5.ng, "l": m5.l, "nf": m5.ng,
                               "bulk": "VSS", "gate": "top"}, a1, n_y)
    bar5_top = n_top + max(rules.Gat_c, rules.Gat_d + rules.Gat_a)
    bone = rules.Cnt_a + 2 * rules.Cnt_c
    m4_channel = p_y + (bone - um(m4.w)) // 2
    a_contact_y = (um(N1_TRACK[0]) + um(N1_TRACK[1])) // 2
    a_poly_top = a_contact_y + half + rules.Cnt_d
    extend4 = m4_channel - rules.Gat_c - a_poly_top
    m4_left = c5[0] - offset - rules.Cnt_c - half
    canvas.place("mos_strip", {"type": "sg13_lv_pmos", "w": m4.w, "l": m4.l, "nf": 1, "bulk": "VDD",
                               "gate": "bottom", "extend": extend4 * 1e-3}, m4_left, m4_channel)

    # input contact on the first stage's poly, between the rows
    a_x = a1 + um(A_CONTACT_X)
    canvas.rect("GatPoly", a_x - half - rules.Cnt_d, bar5_top - rules.Gat_a,
                c5[0] + half + gap5 + um(m5.l), a_poly_top)
    canvas.contact(a_x, a_contact_y)
    pad_height = rules.Cnt_a + 2 * rules.M1_c1
    pad_width = snap_up(rules.M1_area / pad_height)
    a_pad = canvas.rect("Metal1", a_x + half - pad_width, a_contact_y - pad_height // 2,
                        a_x + half, a_contact_y + pad_height // 2)
    canvas.pin("Metal1", "A", a_pad)

    # second stage: M6 above, M7 on M6's last gate line
    canvas.place("mos_strip", {"type": "sg13_lv_pmos", "w": m6.w / m6.ng, "l": m6.l, "nf": m6.ng,
                               "bulk": "VDD", "gate": "bottom"}, b1, p_y)
    bar6_bottom = p_y - max(rules.Gat_c, rules.Gat_d + rules.Gat_a)
    m7_channel = n_y + (bone - um(m7.w)) // 2
    extend7 = bar6_bottom + rules.Gat_a - (m7_channel + um(m7.w) + rules.Gat_c)
    m7_left = c6[-2] - offset - rules.Cnt_c - half
    canvas.place("mos_strip", {"type": "sg13_lv_nmos", "w": m7.w, "l": m7.l, "nf": 1, "bulk": "VSS",
                               "gate": "top", "extend": extend7 * 1e-3, "grow": "gate"}, m7_left, m7_channel)

    # N1 contact on the second stage's poly
    n1_x = um(N1_CONTACT_X)
    m7_gate_right = c6[-2] + half + gap6 + um(m7.l)
    canvas.rect("GatPoly", n1_x - half - rules.Cnt_d, a_contact_y - half - rules.Cnt_d,
                max(n1_x + half + rules.Cnt_d, m7_gate_right), bar6_bottom + rules.Gat_a)
    canvas.contact(n1_x, a_contact_y)
    landing_wide = max(rules.V1_a + 2 * rules.V1_c1, snap_up(rules.M1_area / (rules.V1_a + 2 * rules.V1_c1), 10))
    landing_tall = rules.V1_a + 2 * rules.V1_c1
    canvas.rect("Metal1", n1_x - landing_wide // 2, a_contact_y - landing_tall // 2,
                n1_x + landing_wide // 2, a_contact_y + landing_tall // 2)
    canvas.via1(n1_x, a_contact_y)

    # sources to the rails
    column = half
    n_mid, p_mid = (n_y + n_top) // 2, (p_y + p_top) // 2
    for x in c5[0::2]:
        canvas.rect("Metal1", x - column, 0, x + column, n_mid)
    for x in c6[0::2]:
        canvas.rect("Metal1", x - column, p_mid, x + column, height)
    m4_source = c5[0] - offset
    canvas.rect("Metal1", m4_source - column, m4_channel + um(m4.w) // 2, m4_source + column, height)
    m7_source = c6[-2] - offset
    canvas.rect("Metal1", m7_source - column, 0, m7_source + column, m7_channel + um(m7.w) // 2)

    # N1: M5 drains and M4's drain on the Metal2 track
    via_low, via_high = a_contact_y - landing_tall // 2, a_contact_y + landing_tall // 2
    for x in c5[1::2]:
        canvas.rect("Metal1", x - column, n_mid, x + column, via_high)
        canvas.rect("Metal1", x - rules.V1_a // 2 - rules.V1_c, via_low, x + rules.V1_a // 2 + rules.V1_c, via_high)
        canvas.via1(x, a_contact_y)
    m4_drain = c5[1] + offset
    canvas.rect("Metal1", c5[1] - column, via_low, m4_drain + column, m4_channel + um(m4.w) // 2)
    canvas.rect("Metal2", c5[1] - rules.V1_a // 2 - rules.V1_c1, um(N1_TRACK[0]),
                n1_x + rules.V1_a // 2 + rules.V1_c1, um(N1_TRACK[1]))

    # Y: M6 drains on the Metal2 track, M7's drain straight up into M6's last drain
    y_mid = (um(Y_TRACK[0]) + um(Y_TRACK[1])) // 2
    for x in c6[1::2]:
        canvas.rect("Metal1", x - (rules.V1_a // 2 + rules.V1_c), y_mid - landing_tall // 2,
                    x + (rules.V1_a // 2 + rules.V1_c), y_mid + landing_tall // 2)
        canvas.via1(x, y_mid)
    m7_drain = c6[-1] + offset
    canvas.rect("Metal1", c6[-1] - column, m7_channel + um(m7.w) // 2, m7_drain + column, p_mid)
    y_track = canvas.rect("Metal2", c6[1] - rules.V1_a // 2 - rules.V1_c1, um(Y_TRACK[0]),
                          c6[-1] + rules.V1_a // 2 + rules.V1_c1, um(Y_TRACK[1]))
    canvas.pin("Metal2", "Y", y_track)

    if c6[-1] + offset + half + rules.Cnt_c + rules.NW_c > width:
        raise CellError("PSTR: devices do not fit the cell width")

    # M6's implant runs on to the right edge, where a kit neighbour's PMOS implant may
    # reach past its own edge; stopping short would leave a pSD.b gap between the two
    m6_right = c6[-1] + half + rules.Cnt_c
    canvas.rect("pSD", m6_right, p_y - rules.pSD_i, width, p_top + rules.pSD_i)
    return {"A": a_pad, "Y": y_track}
