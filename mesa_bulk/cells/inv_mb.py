"""INV_MB layout: an inverter whose NWell island is the pin BP."""

from ..pcells.geometry import contact_row, snap_up, um
from ..tech import SITE_HEIGHT
from .common import Canvas, CellError, drawn_devices, fit_grid, fit_width, length

SITES = 4

# placement, in um from the cell's lower left
ACTIV_LEFT = 0.31
NMOS_BOTTOM = 0.50
PMOS_BOTTOM = 1.90
TAP_LEFT = 1.38
TIE_INSET = 0.06           # BP tie starts and ends this far inside the PMOS in y
BP_TRACK = (2.31, 2.61)

MODELS = {"MN": "sg13_lv_nmos", "MP": "sg13_lv_pmos"}


def build():
    canvas = Canvas("INV_MB", SITES)
    draw(canvas)
    return canvas


def check(devices, rules):
    """Refuse the sizes that this fixed placement cannot draw."""
    nmos, pmos = devices["MN"], devices["MP"]
    for device in (nmos, pmos):
        if device.ng != 1:
            raise CellError(f"INV_MB: {device.name} has ng={device.ng}, but the layout draws one finger")
    if nmos.l != pmos.l:
        raise CellError(f"INV_MB: {nmos.name} and {pmos.name} share one gate line, so their l must be equal, "
                        f"not {nmos.l:g} and {pmos.l:g} um")

    # gate length, against the BP tie right of the PMOS
    strip = 2 * (rules.Cnt_c + rules.Cnt_a + rules.Cnt_f)
    space = max(rules.Act_b, rules.pSD_c + um(rules.tech.rule("pSD.d1")))
    longest = um(TAP_LEFT) - space - um(ACTIV_LEFT) - strip
    if um(nmos.l) > longest:
        raise CellError(f"INV_MB: {nmos.name} and {pmos.name} at l = {nmos.l:g} um are over {length(longest)} um, "
                        f"the longest that keeps the PMOS diffusion and implant clear of the BP tie")

    # NMOS
    width = um(nmos.w)
    fit_grid("INV_MB", nmos, width, "the gate contact is centred between the NMOS and the PMOS")
    fit_width("INV_MB", nmos, width, least=2 * (rules.Cnt_a + rules.Cnt_c) + rules.Cnt_b,
              why="holds two contacts a column (a lone contact's Metal1, grown to M1.d, comes within M1.b "
                  "of the VSS rail)")
    fit_width("INV_MB", nmos, width, most=um(PMOS_BOTTOM) - rules.NW_c - rules.NW_d - um(NMOS_BOTTOM),
              why="keeps NW.d from the BP island")

    # PMOS: its BP tie must reach the Via1 landing under the BP track, and its implant must
    # keep pSD.b from the PMOS of the mirrored row above in a slice
    landing = (um(BP_TRACK[0]) + um(BP_TRACK[1])) // 2 - rules.V1_a // 2 - rules.V1_c1

    def tie_reaches(width):
        tie = width - 2 * um(TIE_INSET)
        if tie < rules.Cnt_a + 2 * rules.Cnt_c:
            return False
        top = um(PMOS_BOTTOM) + um(TIE_INSET) + contact_row(tie, rules)[-1] + rules.Cnt_a // 2 + rules.M1_c1
        return top >= landing

    width = um(pmos.w)
    if not tie_reaches(width):
        least = next((value for value in range(width, um(SITE_HEIGHT), 5) if tie_reaches(value)), um(SITE_HEIGHT))
        fit_width("INV_MB", pmos, width, least=least, why="has a BP tie long enough to reach the BP track's Via1")
    most = um(SITE_HEIGHT) - um(PMOS_BOTTOM) - rules.pSD_i - rules.pSD_b // 2
    fit_width("INV_MB", pmos, width, most=most,
              why="keeps pSD.b between its implant and the one of a mirrored row above")


def draw(canvas):
    """Draw the cell into a canvas or a view of one."""
    rules = canvas.rules
    devices = drawn_devices("INV_MB", MODELS, rules)
    nmos, pmos = devices["MN"], devices["MP"]
    check(devices, rules)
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
