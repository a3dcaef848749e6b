"""KLayout PCell declarations of the MesaBulk library."""

import math
import re

import klayout.db as db

from . import geometry
from .geometry import ParameterError, Rules

LIBRARY_NAME = "MesaBulk"
GROW = ("away", "both", "gate")


def _mos_params(values):
    return (values["type"], values["w"], values["l"], values["nf"], values["bulk"])


def _ring_params(values):
    return tuple(values[key] for key in ("type", "left", "bottom", "right", "top", "net"))


KINDS = {bool: "true or false", int: "a whole number", float: "a number in um", str: "a name"}


def _kind_of(value):
    if isinstance(value, bool):
        return bool
    if isinstance(value, int):
        return int
    if isinstance(value, float):
        return float if math.isfinite(value) else None
    return str if isinstance(value, str) else None


def check_kinds(declared, values):
    """Each value must have its parameter's declared type; an int is taken for a length."""
    for key, value in values.items():
        want = type(declared[key])
        have = _kind_of(value)
        if have is not want and not (want is float and have is int):
            raise ParameterError(f"{key} must be {KINDS[want]}, not {value!r}")


def check_length(name, value, grid):
    if value < 0:
        raise ParameterError(f"{name} must be a length of at least 0, not {value!r}")
    if geometry.um(value) % grid:
        raise ParameterError(f"{name} must lie on the {grid} nm grid, not {value}")


def validate(name, values, rules=None):
    """Check one PCell's parameters before any cell is made; raises ParameterError."""
    rules = rules or Rules()
    if name not in PCELLS:
        raise ParameterError(f"unknown cell {name!r}; expected one of {', '.join(PCELLS)}")
    declared = PCELLS[name].DEFAULTS
    unknown = sorted(set(values) - set(declared))
    if unknown:
        raise ParameterError(f"{name} has no parameter {', '.join(unknown)}; "
                             f"its parameters are {', '.join(declared)}")
    check_kinds(declared, values)
    merged = dict(declared, **values)
    if name == "mos_strip":
        geometry.check_mos(*_mos_params(merged), rules)
        if merged["gate"] not in ("top", "bottom"):
            raise ParameterError(f"gate must be top or bottom, not {merged['gate']!r}")
        if merged["grow"] not in GROW:
            raise ParameterError(f"grow must be away, both or gate, not {merged['grow']!r}")
        check_length("extend", merged["extend"], 5)
    elif name == "tap_strip":
        geometry.check_tap(merged["type"], merged["length"], merged["net"], rules)
        geometry.check_pitch(merged["pitch"], rules)
        # half the height goes either side of the centre line, so it keeps to a 10 nm grid
        check_length("height", merged["height"], 10)
    elif name == "nwell_island":
        geometry.check_island(merged["width"], merged["height"], merged["net"], rules)
    elif name == "guard_ring":
        geometry.check_ring(*_ring_params(merged), rules)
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


WHOLE = re.compile(r"[+-]?[0-9]+")
DECIMAL = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")


def _coerce(declared, values):
    """Command-line strings turned into each parameter's declared type."""
    coerced = {}
    for key, value in values.items():
        want = type(declared[key]) if key in declared else None
        if isinstance(value, str) and want in (int, float, bool):
            text = value.strip()
            if want is int and WHOLE.fullmatch(text):
                value = int(text)
            elif want is float and DECIMAL.fullmatch(text):
                value = float(text)
            elif want is bool and text.lower() in ("0", "1", "true", "false"):
                value = text.lower() in ("1", "true")
            else:
                raise ParameterError(f"{key} must be {KINDS[want]}, not {value!r}")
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
