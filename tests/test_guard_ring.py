import klayout.db as db
import pytest

from mesa_bulk import run
from mesa_bulk.pcells import ParameterError, make_pcell, validate
from mesa_bulk.pcells.geometry import Rules, draw_ring, ring_least_inner
from mesa_bulk.tech import tech

RING = {"type": "ptap1", "left": 0.0, "bottom": 0.0, "right": 3.0, "top": 2.0, "net": "VSS"}
TYPES = ("ptap1", "ntap1")
MARK = {"ptap1": "sub!", "ntap1": "well"}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def nm(name):
    return round(tech().rule(name) * 1000)


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech().layer(name)))).merged()


def texts(cell, name):
    layout = cell.layout()
    layer = layout.layer(*tech().layer(name))
    return [shape.text for shape in cell.shapes(layer).each() if shape.is_text()]


@pytest.fixture
def layout():
    return new_layout()


def ring(layout, **values):
    return make_pcell(layout, "guard_ring", dict(RING, **values))


def refused(values):
    layout = new_layout()
    with pytest.raises(ParameterError):
        make_pcell(layout, "guard_ring", values)
    assert layout.cells() == 0


def least(type_name):
    return ring_least_inner(type_name, Rules()) / 1000


def hole_box(polygon):
    assert polygon.holes() == 1
    return db.Polygon(list(polygon.each_point_hole(0))).bbox()


def inner_box(values):
    return db.Box(*(round(values[key] * 1000) for key in ("left", "bottom", "right", "top")))


# limits

def test_least_inner_space():
    assert ring_least_inner("ptap1", Rules()) == nm("Act.b")
    well = max(nm("NW.e"), -(-(nm("NW.a") - nm("Cnt.a") - 2 * nm("Cnt.c")) // 2))
    assert ring_least_inner("ntap1", Rules()) == max(nm("Act.b"), nm("NW.b") + 2 * well)


def test_least_inner_takes_the_larger_rule():
    rules = Rules()
    rules.Act_b, rules.NW_b = 2000, 100
    assert ring_least_inner("ntap1", rules) == 2000
    rules.Act_b, rules.NW_b = 100, 2000
    assert ring_least_inner("ntap1", rules) == 2000 + 2 * rules.NW_e


@pytest.mark.parametrize("type_name", TYPES)
@pytest.mark.parametrize("side", ["width", "height"])
def test_inner_limit(layout, type_name, side):
    size = least(type_name)
    long = max(size, 1.0)
    edge = "right" if side == "width" else "top"
    other = "top" if side == "width" else "right"
    refused(dict(RING, type=type_name, **{edge: round(size - 0.005, 3), other: long}))
    ring(layout, type=type_name, **{edge: size, other: long})


@pytest.mark.parametrize("short, long", [(0.3, 0.5), (0.5, 0.3)])
def test_activ_hole_area_limit(layout, short, long):
    # 0.3 x 0.5 um encloses exactly Act.e
    assert round(0.3 * 0.5, 6) == tech().rule("Act.e")
    past = (round(short - 0.005, 3), long) if short < long else (short, round(long - 0.005, 3))
    refused(dict(RING, right=past[0], top=past[1]))
    ring(layout, right=short, top=long)


@pytest.mark.parametrize("values", [
    dict(RING, type="nokit"),
    dict(RING, net=""),
    dict(RING, net="V SS"),
    dict(RING, left="abc"),
    dict(RING, top="2..0"),
    dict(RING, right="nan"),
    dict(RING, bottom="inf"),
    dict(RING, left=0.002),
    dict(RING, top=2.0025),
    dict(RING, right=-3.0),
    dict(RING, recognition="maybe"),
])
def test_ring_refused(values):
    refused(values)


@pytest.mark.parametrize("values", [
    dict(RING, left=None),
    dict(RING, right=True),
    dict(RING, recognition="yes"),
    dict(RING, colour="red"),
])
def test_validate_refuses(values):
    with pytest.raises(ParameterError):
        validate("guard_ring", values)


def test_coerced_strings(layout):
    cell = ring(layout, type="ntap1", left="-1.005", bottom="2.5", right="0.5", top="4",
                recognition="0")
    assert hole_box(region(cell, "Activ")[0]) == db.Box(-1005, 2500, 500, 4000)
    assert not texts(cell, "TEXT")


# ring shape

SIZES = [(3.0, 2.0), (20.0, 10.0), (1.1, 1.1), (0.6, 0.38), (0.6, 0.375), (3.17, 0.715),
         (0.715, 3.17)]


@pytest.mark.parametrize("type_name", TYPES)
@pytest.mark.parametrize("right, top", SIZES)
def test_ring_closed(layout, type_name, right, top):
    values = dict(RING, type=type_name, left=-0.5, bottom=0.25, right=right - 0.5, top=top + 0.25)
    if min(right, top) < least(type_name):
        refused(values)
        return
    cell = ring(layout, **values)
    inner = inner_box(values)

    activ = region(cell, "Activ")
    assert activ.count() == 1
    assert hole_box(activ[0]) == inner
    band = 2 * ((nm("Cnt.a") + 2 * nm("Cnt.c")) // 2)
    assert activ.bbox() == inner.enlarged(band, band)

    metal = region(cell, "Metal1")
    assert metal.count() == 1
    assert metal[0].holes() == 1

    contacts = region(cell, "Cont")
    assert contacts.space_check(nm("Cnt.b")).is_empty()
    assert (contacts.sized(nm("Cnt.c")) - activ).is_empty()
    assert (contacts - metal).is_empty()


@pytest.mark.parametrize("type_name", TYPES)
def test_recognition(layout, type_name):
    values = dict(RING, type=type_name, right=20.0, top=10.0)
    cell = ring(layout, **values)
    inner = inner_box(values)
    band = 2 * ((nm("Cnt.a") + 2 * nm("Cnt.c")) // 2)
    pieces = [
        db.Box(inner.left - band, inner.bottom - band, inner.right + band, inner.bottom),
        db.Box(inner.left - band, inner.top, inner.right + band, inner.top + band),
        db.Box(inner.left - band, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, inner.right + band, inner.top),
    ]
    marks = texts(cell, "TEXT")
    assert sorted(text.string for text in marks) == [MARK[type_name]] * 4
    for piece in pieces:
        assert sum(piece.contains(text.position()) for text in marks) == 1
    assert [text.string for text in texts(cell, "Metal1:text")] == ["VSS", "VSS"]

    substrate = region(cell, "Substrate")
    if type_name == "ptap1":
        assert (substrate ^ region(cell, "Activ")).is_empty()
    else:
        assert substrate.is_empty()


@pytest.mark.parametrize("type_name", TYPES)
def test_no_recognition(layout, type_name):
    cell = ring(layout, type=type_name, recognition=False)
    assert not texts(cell, "TEXT")
    assert region(cell, "Substrate").is_empty()
    assert texts(cell, "Metal1:text")


@pytest.mark.parametrize("right, top", [(1.1, 1.1), (20.0, 10.0), (1.1, 7.3)])
def test_nwell_both_sides(layout, right, top):
    values = dict(RING, type="ntap1", right=right, top=top)
    cell = ring(layout, **values)
    activ = region(cell, "Activ")
    nwell = region(cell, "NWell")
    enclosure = nm("NW.e")
    assert nwell.count() == 1
    assert (activ.sized(enclosure) - nwell).is_empty()
    hole = hole_box(nwell[0])
    assert min(hole.width(), hole.height()) >= nm("NW.b")
    assert nwell.enclosing_check(activ, enclosure).is_empty()
    assert region(cell, "pSD").is_empty()


def test_psd_both_sides(layout):
    values = dict(RING, right=20.0, top=10.0)
    cell = ring(layout, **values)
    psd = region(cell, "pSD")
    enclosure = nm("pSD.c1")
    assert (region(cell, "Activ").sized(enclosure) - psd).is_empty()
    assert hole_box(psd[0]) == inner_box(values).enlarged(-enclosure, -enclosure)
    assert region(cell, "NWell").is_empty()


@pytest.mark.parametrize("right, top", [(0.21, 5.0), (5.0, 0.21), (0.37, 0.6), (0.6, 0.37)])
def test_narrow_psd_hole_filled(layout, right, top):
    psd = region(ring(layout, right=right, top=top), "pSD")
    assert psd.count() == 1
    assert psd[0].holes() == 0


def test_psd_hole_at_area_limit(layout):
    # a 0.56 um inner box leaves a 0.5 um pSD hole, exactly pSD.l
    assert round((0.56 - 2 * tech().rule("pSD.c1")) ** 2, 6) == tech().rule("pSD.l")
    assert region(ring(layout, right=0.56, top=0.56), "pSD")[0].holes() == 1
    assert region(ring(layout, right=0.555, top=0.56), "pSD")[0].holes() == 0


def test_draw_ring_in_place():
    layout = new_layout()
    cell = layout.create_cell("TOP")
    outer = draw_ring(cell, Rules(), "ptap1", 1.0, 1.0, 4.0, 3.0, "VSS")
    assert region(cell, "Activ").bbox() == outer


# run.py

def test_run_accepts_ring(tmp_path, monkeypatch):
    given = {"cell": "guard_ring", "type": "ptap1", "left": "0", "bottom": "0", "right": "3",
             "top": "2", "net": "VSS", "out": str(tmp_path / "ring.gds")}
    for name, value in given.items():
        monkeypatch.setattr(run, name, value, raising=False)
    assert run._klayout_values() == given
    assert run.main(given) == 0

    layout = db.Layout()
    layout.read(str(tmp_path / "ring.gds"))
    top = layout.top_cell()
    assert top.name == "ring"
    assert hole_box(region(top, "Activ")[0]) == db.Box(0, 0, 3000, 2000)


def test_run_refuses_ring(tmp_path, capsys):
    out = tmp_path / "ring.gds"
    given = {"cell": "guard_ring", "type": "ntap1", "right": "1.095", "out": str(out)}
    assert run.main(given) == 1
    assert "least inner space" in capsys.readouterr().err
    assert not out.exists()
