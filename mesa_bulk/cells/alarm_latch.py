"""ALARM_LATCH layout: a row cell on CoreSite, routed on Metal1 strips and Metal2 tracks.

Every transistor sits on a gate line of one uniform pitch. Source and drain columns lie
halfway between gate lines, so a Metal1 strip on any column or gate line keeps M1.b from
its neighbours even where it widens for a Via1. Nets between columns run on horizontal
Metal2 tracks.
"""

from ..pcells.geometry import contact_row, snap_up, um
from ..tech import SITE_WIDTH
from .common import Canvas, CellError, drawn_devices, length

NAME = "ALARM_LATCH"

# placement, in um
GATE_PITCH = 0.78          # gate line to gate line across one source/drain column
BREAK_PITCH = 0.51         # column to column across a diffusion break
EDGE = 0.27                # cell edge to the first and last column
NMOS_BOTTOM = 0.50
PMOS_TOP = 3.28
WELL_BOTTOM = 1.75
IMPLANT = (1.76, 3.60)     # pSD over the PMOS row, as the kit's row cells draw it
STRIP_LIMITS = (0.42, 3.36)
TRACKS = (0.58, 1.00, 1.42, 1.84, 2.26, 2.68, 3.10)
GATE_CONTACT = 1.75        # poly contact of a gate line shared by both rows
LOW_CONTACT = 1.205        # NMOS half of a split gate line
HIGH_CONTACT = 1.995       # PMOS half of a split gate line above the clock bar
SPLIT_HIGH = 1.70          # PMOS half of a split gate line with nothing between
CLOCK_BAR = 1.60           # poly bar that joins the CLK gates of the transmission gates
SET_BAR = 1.89

# Each group is a run of diffusion in both rows: its column nets (PMOS, NMOS) and the
# devices (PMOS, NMOS) on the gate lines between them. Groups are a diffusion break apart.
GROUPS = (
    ((("Q", "Q"), ("VDD", "VSS"), ("C", "C")),
     (("MPQ", "MNQ"), ("MPC", "MNC"))),
    ((("VDD", "D"), ("ND", "VSS"), ("D", "D"), ("M", "M"), ("T", "T"), ("NG1", "NG2"), ("VDD", "VSS"),
      ("NF1", "NF2"), ("M", "M")),
     (("MPD1", "MND2"), ("MPD2", "MND1"), ("MT1P", "MT1N"), ("MT2P", "MT2N"), ("MPG2", "MNG2"),
      ("MPG1", "MNG1"), ("MPF1", "MNF1"), ("MPF2", "MNF2"))),
    ((("MB", "VSS"), ("NM", "MB"), ("VDD", "VSS"), ("NS", "TB"), ("TB", "VSS")),
     (("MPM2", "MNM1"), ("MPM1", "MNM2"), ("MPS1", "MNS2"), ("MPS2", "MNS1"))),
)
INTERNAL = {"ND", "NG1", "NG2", "NF1", "NF2", "NM", "NS"}
RAILS = {"VDD": "top", "VSS": "bottom"}

# Metal2 track of each net that joins columns
ROUTES = {"CLK": 1, "D": 2, "M": 2, "C": 3, "TB": 4, "T": 5, "MB": 6}

# The CLK gates of the two transmission gates and of the slave feedback are joined by a
# poly bar between the rows, under the M and T columns, so that CLK needs one contact
# there (on MT2N's gate) and one Metal2 track below C's.
CLOCK_BAR_DEVICES = ("MT1P", "MT2N", "MPG2")
CLOCK_CONTACT = "MT2N"
SET_BAR_DEVICES = ("MPM1", "MPS1")
PINS = {"Q": "column", "CLK": ("MPC",), "CLR": ("MPD1",), "SET": ("MPM1",)}

MODELS = {name: "sg13_lv_pmos" if name.startswith("MP") or name.endswith("P") else "sg13_lv_nmos"
          for group in GROUPS for pair in group[1] for name in pair}


def layout_columns():
    """x of every column, gate lines between columns, and the cell width, in nm."""
    columns, gates = [], []
    x = um(EDGE)
    for index, (nets, devices) in enumerate(GROUPS):
        if index:
            x += um(BREAK_PITCH)
        for number, pair in enumerate(nets):
            columns.append((x, pair))
            if number < len(devices):
                gates.append((x + um(GATE_PITCH) // 2, devices[number], len(columns) - 1))
                x += um(GATE_PITCH)
    width = x + um(EDGE)
    site = um(SITE_WIDTH)
    return columns, gates, -(-width // site) * site


def check_nets(devices):
    """Each device must join the two columns beside its gate line, with the gate net of the plan."""
    columns, gates, _ = layout_columns()
    for x, pair, left in gates:
        for row, name in enumerate(pair):
            device = devices[name]
            drain, gate, source = device.nets[:3]
            sides = {columns[left][1][row], columns[left + 1][1][row]}
            if {drain, source} != sides:
                raise CellError(f"{NAME}: {device.name} joins {drain} and {source}, but its gate line lies "
                                f"between the columns {' and '.join(sorted(sides))}")
            bulk = "VDD" if device.model.endswith("pmos") else "VSS"
            if device.nets[3] != bulk:
                raise CellError(f"{NAME}: {device.name} has its bulk on {device.nets[3]}, not {bulk}")
            first = devices[pair[0]]
            if device.l != first.l:
                raise CellError(f"{NAME}: {device.name} shares a gate line with {first.name}, so their l must "
                                f"be equal, not {device.l:g} and {first.l:g} um")
            if device.ng != 1:
                raise CellError(f"{NAME}: {device.name} has ng={device.ng}, but the layout draws one finger")


def check_sizes(devices, rules):
    """Refuse widths that the rows cannot hold."""
    n_most = um(WELL_BOTTOM) - rules.NW_d - um(NMOS_BOTTOM)
    p_most = um(PMOS_TOP) - um(IMPLANT[0]) - rules.pSD_i
    for name, device in devices.items():
        width = um(device.w)
        most = p_most if device.model.endswith("pmos") else n_most
        if width > most:
            raise CellError(f"{NAME}: {device.name} at w = {device.w:g} um is over {length(most)} um, the "
                            f"widest that its row holds")
        longest = 2 * (um(GATE_PITCH) // 2 - rules.Cnt_a // 2 - rules.Cnt_f)
        if um(device.l) > longest:
            raise CellError(f"{NAME}: {device.name} at l = {device.l:g} um is over {length(longest)} um, the "
                            f"longest that keeps Cnt.f from the columns beside its gate line")
        if width < rules.Cnt_a + 2 * rules.Cnt_c:
            raise CellError(f"{NAME}: {device.name} at w = {device.w:g} um is under "
                            f"{length(rules.Cnt_a + 2 * rules.Cnt_c)} um, the narrowest that holds a contact")


def check_room(devices, room):
    """Each device must keep its rule from the contacts and bars on its own gate line."""
    n_bottom, p_top = um(NMOS_BOTTOM), um(PMOS_TOP)
    for (p_name, n_name), keeps in room.items():
        for low, high, rule in keeps:
            for name, most in ((n_name, low - n_bottom), (p_name, p_top - high)):
                device = devices[name]
                if um(device.w) > most:
                    what = "contact" if rule == "Cnt.e" else "poly bar"
                    raise CellError(f"{NAME}: {device.name} at w = {device.w:g} um is over {length(most)} um, the "
                                    f"widest that keeps {rule} from the {what} on its gate line")


def sites():
    return layout_columns()[2] // um(SITE_WIDTH)


def build():
    canvas = Canvas(NAME, sites())
    draw(canvas)
    return canvas


class Strips:
    """Metal1 strips on each x, kept apart in y where two nets share one x."""

    def __init__(self, rules):
        self.rules = rules
        self.found = {}

    def add(self, x, net, low, high, width):
        self.found.setdefault(x, []).append([net, low, high, width])

    def grow(self, x, net, y, half):
        for strip in self.found.get(x, []):
            if strip[0] == net:
                strip[1] = min(strip[1], y - half)
                strip[2] = max(strip[2], y + half)
                return strip
        raise CellError(f"{NAME}: no Metal1 of {net} at x = {length(x)} um")

    def draw(self, canvas):
        rules = self.rules
        for x, strips in sorted(self.found.items()):
            strips.sort(key=lambda strip: strip[1])
            for strip in strips:
                net, low, high, width = strip
                least = snap_up(rules.M1_area / width, 10)
                if high - low < least:
                    if (low + high) // 2 < canvas.height // 2:
                        strip[2] = low + least
                    else:
                        strip[1] = high - least
            for below, above in zip(strips, strips[1:]):
                if above[1] - below[2] < rules.M1_b:
                    raise CellError(f"{NAME}: Metal1 of {below[0]} and {above[0]} at x = {length(x)} um come "
                                    f"{length(above[1] - below[2])} um apart, under M1.b")
            for net, low, high, width in strips:
                canvas.rect("Metal1", x - width // 2, low, x + width // 2, high)
        return self.found


def draw(canvas):
    """Draw the cell into a canvas."""
    rules = canvas.rules
    devices = drawn_devices(NAME, MODELS, rules)
    check_nets(devices)
    check_sizes(devices, rules)
    columns, gates, width = layout_columns()
    if width != canvas.width:
        raise CellError(f"{NAME}: the canvas is {length(canvas.width)} um wide, the plan {length(width)} um")
    height = canvas.height
    canvas.rails()
    canvas.edge_tap("ptap1", "VSS", "bottom")
    canvas.edge_tap("ntap1", "VDD", "top")
    canvas.rect("NWell", -rules.NW_e, um(WELL_BOTTOM), width + rules.NW_e, height)
    canvas.rect("pSD", -rules.pSD_c1 - um(0.04), um(IMPLANT[0]), width + rules.pSD_c1 + um(0.04), um(IMPLANT[1]))

    half_cont = rules.Cnt_a // 2
    via_wide = rules.V1_a + 2 * rules.V1_c
    via_half = rules.V1_a // 2 + rules.V1_c1
    land_half = half_cont + rules.M1_c1
    strip = Strips(rules)
    n_bottom, p_top = um(NMOS_BOTTOM), um(PMOS_TOP)

    # diffusion and gates
    spans = {}
    for x, pair, left in gates:
        for row, name in enumerate(pair):
            device = devices[name]
            w = um(device.w)
            low, high = (p_top - w, p_top) if row == 0 else (n_bottom, n_bottom + w)
            x_left, x_right = columns[left][0], columns[left + 1][0]
            canvas.rect("Activ", x_left - half_cont - rules.Cnt_c, low, x_right + half_cont + rules.Cnt_c, high)
            for column in (left, left + 1):
                span = spans.setdefault((column, row), [low, high])
                span[0], span[1] = min(span[0], low), max(span[1], high)

    # source and drain contacts, and the Metal1 over them
    for index, (x, pair) in enumerate(columns):
        for row, net in enumerate(pair):
            if net in INTERNAL or (index, row) not in spans:
                continue
            low, high = spans[(index, row)]
            ys = [low + y for y in contact_row(high - low, rules)]
            for y in ys:
                canvas.contact(x, y)
            bottom, top = ys[0] - land_half, ys[-1] + land_half
            if net in RAILS:
                bottom, top = (bottom, height) if RAILS[net] == "top" else (0, top)
                strip.add(x, net, bottom, top, rules.Cnt_a)
            elif pair[0] == pair[1] and row == 1:
                strip.grow(x, net, (bottom + top) // 2, (top - bottom) // 2)
            else:
                strip.add(x, net, bottom, top, via_wide)

    # gate lines, their contacts and the poly bars
    bars = {"CLK": (CLOCK_BAR_DEVICES, CLOCK_BAR), "SET": (SET_BAR_DEVICES, SET_BAR)}
    on_bar = {name: net for net, (names, _) in bars.items() for name in names}
    pad = half_cont + rules.Cnt_d
    cap = rules.Gat_c
    n_end, p_end = n_bottom - cap, p_top + cap
    gate_x = {}
    room = {}
    for x, pair, left in gates:
        p, n = (devices[name] for name in pair)
        for name in pair:
            gate_x[name] = x
        half = um(p.l) // 2
        p_gate, n_gate = p.nets[1], n.nets[1]
        if p_gate == n_gate:
            contact_at = um(SET_BAR) if p_gate == "SET" else um(GATE_CONTACT)
            canvas.rect("GatPoly", x - half, n_end, x + half, p_end)
            if pair[0] in on_bar and pair[0] != SET_BAR_DEVICES[0]:
                continue
            canvas.rect("GatPoly", x - pad, contact_at - pad, x + pad, contact_at + pad)
            canvas.contact(x, contact_at)
            room[pair] = [(contact_at - half_cont - rules.Cnt_e, contact_at + half_cont + rules.Cnt_e, "Cnt.e")]
            strip.add(x, p_gate, contact_at - land_half, contact_at + land_half, via_wide)
            continue

        # split gate line: the NMOS half below, the PMOS half above
        bar = on_bar.get(pair[0]) or on_bar.get(pair[1])
        if bar:
            bar_y = um(bars[bar][1])
            bar_low, bar_high = bar_y - rules.Gat_a // 2, bar_y - rules.Gat_a // 2 + rules.Gat_a
            room[pair] = [(bar_low - rules.Gat_d, bar_high + rules.Gat_d, "Gat.d")]
            for row, name in enumerate(pair):
                device = devices[name]
                if name in on_bar:
                    if row == 0:
                        canvas.rect("GatPoly", x - half, bar_low, x + half, p_end)
                    else:
                        canvas.rect("GatPoly", x - half, n_end, x + half, bar_high)
                    if name == CLOCK_CONTACT:
                        y = um(LOW_CONTACT)
                        canvas.rect("GatPoly", x - pad, y - pad, x + pad, y + pad)
                        canvas.contact(x, y)
                        room[pair].append((y - half_cont - rules.Cnt_e, y + half_cont + rules.Cnt_e, "Cnt.e"))
                        strip.add(x, bar, y - land_half, y + land_half, via_wide)
                    continue
                y = um(HIGH_CONTACT) if row == 0 else um(LOW_CONTACT)
                if row == 0:
                    canvas.rect("GatPoly", x - half, y, x + half, p_end)
                else:
                    canvas.rect("GatPoly", x - half, n_end, x + half, y)
                canvas.rect("GatPoly", x - pad, y - pad, x + pad, y + pad)
                canvas.contact(x, y)
                room[pair].append((y - half_cont - rules.Cnt_e, y + half_cont + rules.Cnt_e, "Cnt.e"))
                strip.add(x, device.nets[1], y - land_half, y + land_half, via_wide)
            continue
        for row, device in ((0, p), (1, n)):
            y = um(SPLIT_HIGH) if row == 0 else um(LOW_CONTACT)
            if row == 0:
                canvas.rect("GatPoly", x - half, y, x + half, p_end)
            else:
                canvas.rect("GatPoly", x - half, n_end, x + half, y)
            canvas.rect("GatPoly", x - pad, y - pad, x + pad, y + pad)
            canvas.contact(x, y)
            room.setdefault(pair, []).append((y - half_cont - rules.Cnt_e, y + half_cont + rules.Cnt_e, "Cnt.e"))
            strip.add(x, device.nets[1], y - land_half, y + land_half, via_wide)

    check_room(devices, room)

    for net, (names, y) in bars.items():
        xs = [gate_x[name] for name in names]
        y = um(y)
        canvas.rect("GatPoly", min(xs) - um(0.065), y - rules.Gat_a // 2, max(xs) + um(0.065),
                    y - rules.Gat_a // 2 + rules.Gat_a)

    # Metal2 tracks, with a Via1 on every strip of the net
    points = {}
    for x, strips in strip.found.items():
        for net, low, high, _ in strips:
            if net in ROUTES:
                points.setdefault(net, []).append(x)
    for net, track in ROUTES.items():
        xs = sorted(set(points.get(net, [])))
        if len(xs) < 2:
            raise CellError(f"{NAME}: {net} has {len(xs)} Metal1 strip(s) to join on its track")
        y = um(TRACKS[track])
        for x in xs:
            strip.grow(x, net, y, via_half)
            canvas.via1(x, y)
        m2_half = rules.Mn_a // 2
        canvas.rect("Metal2", xs[0] - rules.V1_a // 2 - rules.Vn_c1, y - m2_half, xs[-1] + rules.V1_a // 2 +
                    rules.Vn_c1, y + m2_half)

    # pins: the Metal1 strips of CLK, CLR and SET run the height of the cell
    found = {}
    low, high = um(STRIP_LIMITS[0]), um(STRIP_LIMITS[1])
    for net, where in PINS.items():
        if where == "column":
            x = next(x for x, pair in columns if pair == (net, net))
        else:
            x = gate_x[where[0]]
        if where != "column":
            strip.grow(x, net, (low + high) // 2, (high - low) // 2)
        found[net] = x
    drawn = strip.draw(canvas)
    pins = {}
    for net, x in found.items():
        for strip_net, bottom, top, wide in drawn[x]:
            if strip_net == net:
                pins[net] = canvas.rect("Metal1", x - wide // 2, bottom, x + wide // 2, top)
                canvas.pin("Metal1", net, pins[net])
    return pins
