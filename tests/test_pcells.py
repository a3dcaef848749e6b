import klayout.db as db
import pytest

from mesa_bulk.pcells import LIBRARY_NAME, ParameterError, library, make_pcell, validate
from mesa_bulk.pcells.library import check_made
from mesa_bulk.tech import tech

NMOS = {"type": "sg13_lv_nmos", "w": 0.74, "l": 0.13, "nf": 1, "bulk": "VSS"}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech().layer(name))))


def shape_count(cell):
    layout = cell.layout()
    return sum(cell.shapes(index).size() for index in layout.layer_indexes())


def contact_run():
    return round(tech().rule("Cnt.a") + 2 * tech().rule("Cnt.c"), 3)


# limits

BAD = [
    dict(NMOS, w=0.145),
    dict(NMOS, l=0.125),
    dict(NMOS, nf=0),
    dict(NMOS, bulk=""),
    dict(NMOS, bulk="B P"),
    dict(NMOS, type="nokit"),
    dict(NMOS, w="abc"),
    dict(NMOS, w=0.152),
    dict(NMOS, gate="left"),
]


def refused(name, values):
    layout = new_layout()
    with pytest.raises(ParameterError):
        make_pcell(layout, name, values)
    assert layout.cells() == 0
    with pytest.raises(ParameterError):
        validate(name, values)


def made(name, values):
    layout = new_layout()
    cell = make_pcell(layout, name, values)
    check_made(cell)
    assert shape_count(cell) > 0


@pytest.mark.parametrize("values", BAD)
def test_mos_refused(values):
    refused("mos_strip", values)


@pytest.mark.parametrize("values", [
    dict(NMOS, w=0.15),
    dict(NMOS, l=0.13),
    dict(NMOS, nf=1),
    dict(NMOS, type="sg13_lv_pmos", w="0.15", nf="3", gate="bottom"),
])
def test_mos_made(values):
    made("mos_strip", values)


def test_unknown_cell():
    refused("nokit", {})


def test_tap_limits():
    least = contact_run()
    refused("tap_strip", {"type": "nokit", "length": 1.0})
    refused("tap_strip", {"type": "ptap1", "length": round(least - 0.005, 3)})
    made("tap_strip", {"type": "ntap1", "length": least})


def test_island_limits():
    least = tech().rule("NW.a")
    narrow = round(least - 0.005, 3)
    refused("nwell_island", {"width": narrow, "height": 1.0})
    refused("nwell_island", {"width": 1.0, "height": narrow})
    made("nwell_island", {"width": least, "height": least})


def test_coerced_strings():
    layout = new_layout()
    cell = make_pcell(layout, "mos_strip", {"w": "1.2", "l": "0.13", "nf": "2", "bulk": "BP"})
    assert (region(cell, "Activ") & region(cell, "GatPoly")).area() == 2 * 1200 * 130


# values past each parameter's type

TAP = {"type": "ptap1", "length": 1.0}


@pytest.mark.parametrize("name, values, message", [
    ("mos_strip", dict(NMOS, nf="2.5"), "nf must be a whole number"),
    ("mos_strip", dict(NMOS, nf="two"), "nf must be a whole number"),
    ("mos_strip", dict(NMOS, nf=2.0), "nf must be a whole number"),
    ("mos_strip", dict(NMOS, w="nan"), "w must be a number in um"),
    ("mos_strip", dict(NMOS, w="1e400"), "w must be a number in um"),
    ("mos_strip", dict(NMOS, w="1_0"), "w must be a number in um"),
    ("mos_strip", dict(NMOS, grow="abc"), "grow must be away, both or gate"),
    ("mos_strip", dict(NMOS, gate="left"), "gate must be top or bottom"),
    ("mos_strip", dict(NMOS, contact="maybe"), "contact must be true or false"),
    ("mos_strip", dict(NMOS, contact=1), "contact must be true or false"),
    ("mos_strip", dict(NMOS, extend="-0.005"), "extend must be a length of at least 0"),
    ("mos_strip", dict(NMOS, extend="0.0025"), "extend must lie on the 5 nm grid"),
    ("mos_strip", dict(NMOS, bulk=3), "bulk must be a name"),
    ("mos_strip", dict(NMOS, wdith="5"), "mos_strip has no parameter wdith; its parameters are type, w,"),
    ("tap_strip", dict(TAP, well="garbage"), "well must be true or false"),
    ("tap_strip", dict(TAP, recognition="yes"), "recognition must be true or false"),
    ("tap_strip", dict(TAP, pitch="garbage"), "pitch must be a number in um"),
    ("tap_strip", dict(TAP, height="-0.01"), "height must be a length of at least 0"),
    ("tap_strip", dict(TAP, height="0.505"), "height must lie on the 10 nm grid"),
    ("nwell_island", {"width": "wide"}, "width must be a number in um"),
    ("guard_ring", {"recognition": "garbage"}, "recognition must be true or false"),
])
def test_kind_refused(name, values, message):
    layout = new_layout()
    with pytest.raises(ParameterError, match=message):
        make_pcell(layout, name, values)
    assert layout.cells() == 0


@pytest.mark.parametrize("name, values", [
    ("mos_strip", dict(NMOS, nf="2")),
    ("mos_strip", dict(NMOS, nf=" 2 ")),
    ("mos_strip", dict(NMOS, w="1.2e0")),
    ("mos_strip", dict(NMOS, w="1")),
    ("mos_strip", dict(NMOS, grow="both")),
    ("mos_strip", dict(NMOS, grow="gate")),
    ("mos_strip", dict(NMOS, contact="true")),
    ("mos_strip", dict(NMOS, contact=True)),
    ("mos_strip", dict(NMOS, extend="0")),
    ("mos_strip", dict(NMOS, extend="0.005")),
    ("tap_strip", dict(TAP, well="false")),
    ("tap_strip", dict(TAP, recognition="0")),
    ("tap_strip", dict(TAP, pitch="0.48")),
    ("tap_strip", dict(TAP, height="0")),
    ("tap_strip", dict(TAP, height="0.51")),
    ("nwell_island", {"width": "2"}),
    ("guard_ring", {"recognition": "False"}),
])
def test_kind_made(name, values):
    made(name, values)


# gate geometry

@pytest.mark.parametrize("type_name", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("w, nf", [(0.15, 1), (0.15, 3), (1.2, 2)])
def test_gate_area(type_name, w, nf):
    layout = new_layout()
    cell = make_pcell(layout, "mos_strip", dict(NMOS, type=type_name, w=w, nf=nf))
    gates = (region(cell, "Activ") & region(cell, "GatPoly")).merged()
    width = round(w * 1000)
    assert gates.area() == nf * width * 130
    assert gates.count() == nf

    # the dog-bone must leave every channel exactly w tall
    for gate in gates.each():
        assert gate.is_box()
        assert (gate.bbox().width(), gate.bbox().height()) == (130, width)


# error cells

def test_error_cell_refused():
    library()
    layout = new_layout()
    cell = layout.create_cell("mos_strip", LIBRARY_NAME, dict(NMOS, type="nokit"))
    assert cell is not None
    with pytest.raises(ParameterError, match="holds an error"):
        check_made(cell)


def test_empty_cell_refused():
    layout = new_layout()
    with pytest.raises(ParameterError, match="no shapes"):
        check_made(layout.create_cell("EMPTY"))
