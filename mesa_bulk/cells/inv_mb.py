"""INV_MB layout: an inverter whose NWell island is the pin BP."""

from ..pcells.geometry import snap_up, um
from .common import Canvas, devices_of

SITES = 4

# placement, in um from the cell's lower left
ACTIV_LEFT = 0.31
NMOS_BOTTOM = 0.50
PMOS_BOTTOM = 1.90
TAP_LEFT = 1.38
BP_TRACK = (2.31, 2.61)


def build():
    canvas = Canvas("INV_MB", SITES)
    draw(canvas)
    return canvas


def draw(canvas):
    """Draw the cell into a canvas or a view of one."""
    devices = devices_of("INV_MB")
    nmos, pmos = devices["MN"], devices["MP"]
    rules = canvas.rules
    width, height = canvas.width, canvas.height
    canvas.rails()

    # substrate tie under VSS
    canvas.edge_tap("ptap1", "VSS", "bottom")

    # transistors on one gate line
    x0, n_y, p_y = um(ACTIV_LEFT), um(NMOS_BOTTOM), um(PMOS_BOTTOM)
    n_top = n_y + um(nmos.w)
    poly_gap = p_y - rules.Gat_c - (n_top + rules.Gat_c)
    canvas.place("mos_strip", {"type": "sg13_lv_nmos", "w": nmos.w, "l": nmos.l, "nf": nmos.ng,
                               "bulk": "VSS", "gate": "top", "extend": poly_gap * 1e-3}, x0, n_y)
    canvas.place("mos_strip", {"type": "sg13_lv_pmos", "w": pmos.w, "l": pmos.l, "nf": pmos.ng,
                               "bulk": "BP", "gate": "bottom"}, x0, p_y)
    p_top = p_y + um(pmos.w)

    # gate contact between the devices, left of the gate
    source_x = x0 + rules.Cnt_c + rules.Cnt_a // 2
    gate_left = source_x + rules.Cnt_a // 2 + rules.Cnt_f
    drain_x = gate_left + um(nmos.l) + rules.Cnt_f + rules.Cnt_a // 2
    contact_y = (n_top + p_y) // 2
    half = rules.Cnt_a // 2
    contact_x = gate_left - um(0.05) - half
    canvas.rect("GatPoly", contact_x - half - rules.Cnt_d, contact_y - half - rules.Cnt_d,
                gate_left + um(nmos.l), contact_y + half + rules.Cnt_d)
    canvas.contact(contact_x, contact_y)
    m1_height = rules.Cnt_a + 2 * rules.M1_c1
    m1_width = snap_up(rules.M1_area / m1_height)
    a_pin = canvas.rect("Metal1", contact_x + half - m1_width, contact_y - m1_height // 2,
                        contact_x + half + rules.M1_c1, contact_y + m1_height - m1_height // 2)
    canvas.pin("Metal1", "A", a_pin)

    # source straps to the rails and the output strap
    column = rules.Cnt_a // 2
    canvas.rect("Metal1", source_x - column, 0, source_x + column, n_y + um(nmos.w) // 2)
    canvas.rect("Metal1", source_x - column, p_y + um(pmos.w) // 2, source_x + column, height)
    y_pin = canvas.rect("Metal1", drain_x - column, n_y + rules.Cnt_c, drain_x + column, p_top - rules.Cnt_c)
    canvas.pin("Metal1", "Y", y_pin)

    # NWell island, which is BP, up to the top edge so that mirrored rows share it
    island_bottom = p_y - rules.NW_c
    canvas.place("nwell_island", {"width": width * 1e-3, "height": (height - island_bottom) * 1e-3,
                                  "net": "BP"}, 0, island_bottom)

    # BP tie inside the island, strapped to the BP Metal2 track
    tap_height = rules.Cnt_a + 2 * rules.Cnt_c
    tap_x = um(TAP_LEFT) + tap_height // 2
    canvas.place("tap_strip", {"type": "ntap1", "length": pmos.w - 0.12, "net": "BP"},
                 tap_x, p_y + um(0.06), rotation=1)
    track_low, track_high = um(BP_TRACK[0]), um(BP_TRACK[1])
    via_y = (track_low + track_high) // 2
    landing = rules.V1_a // 2 + rules.V1_c1
    canvas.rect("Metal1", tap_x - landing, via_y - landing, tap_x + landing, via_y + landing)
    canvas.via1(tap_x, via_y)
    track = canvas.rect("Metal2", 0, track_low, width, track_high)
    canvas.pin("Metal2", "BP", track)
    return {"A": a_pin, "Y": y_pin, "BP": track}
