"""KLayout PCell declarations of the MesaBulk library."""

import klayout.db as db

from . import geometry
from .geometry import ParameterError, Rules

LIBRARY_NAME = "MesaBulk"


def _mos_params(values):
    return (values["type"], values["w"], values["l"], values["nf"], values["bulk"])


def _ring_params(values):
    return tuple(values[key] for key in ("type", "left", "bottom", "right", "top", "net"))


def validate(name, values, rules=None):
    """Check one PCell's parameters before any cell is made; raises ParameterError."""
    rules = rules or Rules()
    if name not in PCELLS:
        raise ParameterError(f"unknown cell {name!r}; expected one of {', '.join(PCELLS)}")
    declared = PCELLS[name].DEFAULTS
    unknown = sorted(set(values) - set(declared))
    if unknown:
        raise ParameterError(f"{name} has no parameter {', '.join(unknown)}")
    merged = dict(declared, **values)
    if name == "mos_strip":
        geometry.check_mos(*_mos_params(merged), rules)
        if merged["gate"] not in ("top", "bottom"):
            raise ParameterError(f"gate must be top or bottom, not {merged['gate']!r}")
        if merged["grow"] not in ("away", "both", "gate"):
            raise ParameterError(f"grow must be away, both or gate, not {merged['grow']!r}")
        if not isinstance(merged["extend"], (int, float)) or merged["extend"] < 0:
            raise ParameterError(f"extend must be a length of at least 0, not {merged['extend']!r}")
    elif name == "tap_strip":
        geometry.check_tap(merged["type"], merged["length"], merged["net"], rules)
        geometry.check_pitch(merged["pitch"], rules)
    elif name == "nwell_island":
        geometry.check_island(merged["width"], merged["height"], merged["net"], rules)
    elif name == "guard_ring":
        geometry.check_ring(*_ring_params(merged), rules)
        if not isinstance(merged["recognition"], bool):
            raise ParameterError(f"recognition must be true or false, not {merged['recognition']!r}")
    return merged


class _Base(db.PCellDeclarationHelper):
    DEFAULTS = {}

    def __init__(self):
        super().__init__()
        for key, value in self.DEFAULTS.items():
            kind = {bool: self.TypeBoolean, int: self.TypeInt, float: self.TypeDouble,
                    str: self.TypeString}[type(value)]
            self.param(key, kind, key, default=value)

    def values(self):
        return {key: getattr(self, key) for key in self.DEFAULTS}


class MosStrip(_Base):
    DEFAULTS = {"type": "sg13_lv_nmos", "w": 0.74, "l": 0.13, "nf": 1, "bulk": "VSS",
                "gate": "top", "extend": 0.0, "contact": False, "grow": "away"}

    def display_text_impl(self):
        return f"mos_strip({self.type} w={self.w} l={self.l} nf={self.nf} bulk={self.bulk})"

    def produce_impl(self):
        values = validate("mos_strip", self.values())
        geometry.draw_mos(self.cell, Rules(), *_mos_params(values), gate=values["gate"],
                          extend=values["extend"], contact=values["contact"], grow=values["grow"])


class TapStrip(_Base):
    DEFAULTS = {"type": "ptap1", "length": 1.0, "net": "VSS", "height": 0.0, "recognition": True,
                "well": True, "pitch": 0.0}

    def display_text_impl(self):
        return f"tap_strip({self.type} length={self.length} net={self.net})"

    def produce_impl(self):
        values = validate("tap_strip", self.values())
        geometry.draw_tap(self.cell, Rules(), values["type"], values["length"], values["net"],
                          height=values["height"] or None, recognition=values["recognition"],
                          well=values["well"], pitch=values["pitch"])


class NwellIsland(_Base):
    DEFAULTS = {"width": 1.0, "height": 1.0, "net": "BP"}

    def display_text_impl(self):
        return f"nwell_island({self.width} x {self.height} net={self.net})"

    def produce_impl(self):
        values = validate("nwell_island", self.values())
        geometry.draw_island(self.cell, Rules(), values["width"], values["height"], values["net"])


class GuardRing(_Base):
    DEFAULTS = {"type": "ptap1", "left": 0.0, "bottom": 0.0, "right": 3.0, "top": 2.0, "net": "VSS",
                "recognition": True}

    def display_text_impl(self):
        return (f"guard_ring({self.type} {self.left},{self.bottom} to {self.right},{self.top} "
                f"net={self.net})")

    def produce_impl(self):
        values = validate("guard_ring", self.values())
        geometry.draw_ring(self.cell, Rules(), *_ring_params(values),
                           recognition=values["recognition"])


PCELLS = {"mos_strip": MosStrip, "tap_strip": TapStrip, "nwell_island": NwellIsland,
          "guard_ring": GuardRing}


class MesaBulkLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "mesa-bulk primitive cells with bulk terminals"
        for name, declaration in PCELLS.items():
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY_NAME)


_LIBRARY = None


def library():
    global _LIBRARY
    if _LIBRARY is None:
        _LIBRARY = db.Library.library_by_name(LIBRARY_NAME) or MesaBulkLibrary()
    return _LIBRARY


def _coerce(declared, values):
    coerced = {}
    for key, value in values.items():
        want = type(declared[key]) if key in declared else None
        if want in (int, float) and isinstance(value, str):
            try:
                value = want(value)
            except ValueError:
                raise ParameterError(f"{key} must be a number, not {value!r}") from None
        elif want is bool and isinstance(value, str):
            if value.lower() not in ("0", "1", "true", "false"):
                raise ParameterError(f"{key} must be true or false, not {value!r}")
            value = value.lower() in ("1", "true")
        elif want is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        coerced[key] = value
    return coerced


def make_pcell(layout, name, values, rules=None):
    """Validated PCell variant in layout; raises ParameterError and never returns an error cell."""
    declared = PCELLS[name].DEFAULTS if name in PCELLS else {}
    merged = validate(name, _coerce(declared, values), rules)
    library()
    cell = layout.create_cell(name, LIBRARY_NAME, merged)
    if cell is None:
        raise ParameterError(f"KLayout made no {name} variant")
    check_made(cell)
    return cell


def check_made(cell):
    """KLayout turns an exception in produce into a cell that holds only the error text."""
    layout = cell.layout()
    errors = [shape.text_string for shape in cell.each_shape(layout.error_layer()) if shape.is_text()]
    if errors:
        raise ParameterError(f"{cell.name or 'the PCell'} holds an error: {errors[0].splitlines()[0]}")
    if not any(cell.shapes(index).size() for index in layout.layer_indexes()):
        raise ParameterError(f"{cell.name or 'the PCell'} holds no shapes")
