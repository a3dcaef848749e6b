import re
import tomllib
from functools import lru_cache
from itertools import product
from pathlib import Path

import klayout.db as db
import pytest

from mesa_bulk import neighbours
from mesa_bulk import slice as slices
from mesa_bulk.cells.common import CellError
from mesa_bulk.pcells.geometry import um
from mesa_bulk.tech import SITE_HEIGHT, SITE_WIDTH

ROOT = Path(__file__).resolve().parent.parent
DLHQ = "sg13g2_dlhq_1"
KIT_WIDTHS = {"sg13g2_dlhq_1": 8160, "sg13g2_slgcp_1": 8160, "sg13g2_o21ai_1": 2400, "sg13g2_nor2b_1": 2400}


@lru_cache(maxsize=None)
def built():
    return neighbours.build()


@lru_cache(maxsize=None)
def lone_slice():
    return slices.build(neighbours.MONITORED, "psbbics_p")


def configured_ports():
    config = tomllib.loads((ROOT / "signoff" / "mesa_bulk.toml").read_text())
    entries = [entry for entry in config["cell"] if entry["name"] == neighbours.NAME]
    assert len(entries) == 1
    return entries[0]["ports"].split()


def top_labels(canvas):
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        for shape in canvas.cell.shapes(canvas.layer(f"{metal}:text")).each(db.Shapes.STexts):
            found.setdefault(shape.text_string, []).append((metal, shape.text_pos))
    return found


def kit_library(tmp_path, layout):
    path = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds"
    path.mkdir(parents=True)
    layout.write(str(path / "sg13g2_stdcell.gds"))
    return tmp_path


# arrangements

def test_kit_sides_cover_every_flip_in_both_rows():
    expected = set()
    for kit_cell, end in product(neighbours.KIT_CELLS, ("island", "sensor")):
        for row, flips in (("lower", ("R0", "MY")), ("upper", ("MX", "R180"))):
            expected |= {(kit_cell, end, row, flip) for flip in flips}
    assert neighbours.kit_sides() == expected


def test_first_fixture_bands_kept():
    kept = tuple((("R0",), kit_cell, ("R0", "R180")) for kit_cell in neighbours.KIT_CELLS)
    assert neighbours.BANDS[:4] == kept


@pytest.mark.parametrize("orientation, lower, upper", [
    ("R0", "R0", "R180"),
    ("MY", "MY", "MX"),
    ("MX", "MY", "MX"),
    ("R180", "R0", "R180"),
])
def test_kit_sides_seen_from_r0(orientation, lower, upper):
    found = neighbours.kit_sides((((orientation,), DLHQ, ("R0", "R180")),))
    assert found == {(DLHQ, end, row, flip) for end in ("island", "sensor")
                     for row, flip in (("lower", lower), ("upper", upper))}


def test_kit_sides_take_the_outer_ends_of_a_chain():
    found = neighbours.kit_sides(((("MY", "R0"), DLHQ, ("R0", "R180")),))
    assert found == {(DLHQ, "sensor", "lower", "MY"), (DLHQ, "sensor", "upper", "MX"),
                     (DLHQ, "sensor", "lower", "R0"), (DLHQ, "sensor", "upper", "R180")}


def test_slice_pairs_cover_every_pair_of_ends():
    expected = {(ends, same) for ends in (("island", "island"), ("island", "sensor"), ("sensor", "sensor"))
                for same in (True, False)}
    assert neighbours.slice_pairs() == expected


@pytest.mark.parametrize("left, right, ends, same", [
    ("R0", "MY", ("sensor", "sensor"), True),
    ("MY", "R0", ("island", "island"), True),
    ("R0", "R0", ("island", "sensor"), True),
    ("MY", "MY", ("island", "sensor"), True),
    ("R0", "R180", ("sensor", "sensor"), False),
    ("R180", "R0", ("island", "island"), False),
    ("R0", "MX", ("island", "sensor"), False),
    ("MX", "R0", ("island", "sensor"), False),
])
def test_slice_pair(left, right, ends, same):
    assert neighbours.slice_pairs((((left, right), None, None),)) == {(ends, same)}


@pytest.mark.parametrize("band, message", [
    (((), None, None), "slices are placed"),
    ((("R90",), None, None), "slices are placed"),
    ((("R0",), "nokit", ("R0", "R180")), "is not one of"),
    ((("R0",), DLHQ, ("MX", "R0")), "the lower row takes"),
    ((("R0",), DLHQ, ("R0", "R0")), "the lower row takes"),
    ((("R0",), DLHQ, ("R0",)), "the lower row takes"),
])
def test_build_refuses_band(band, message):
    with pytest.raises(CellError, match=message):
        neighbours.build((band,))


# kit rows

def test_row_fill_of_one_slice():
    found = neighbours.row_fill(23520, KIT_WIDTHS, ("R0", "MY"))
    assert [(kit_cell, flip) for _, kit_cell, flip in found] == [
        ("sg13g2_dlhq_1", "R0"), ("sg13g2_dlhq_1", "MY"), ("sg13g2_o21ai_1", "R0"), ("sg13g2_o21ai_1", "MY"),
        ("sg13g2_nor2b_1", "R0")]
    assert [x for x, _, _ in found] == [0, 8160, 16320, 18720, 21120]


def test_row_fill_just_short():
    found = neighbours.row_fill(23519, KIT_WIDTHS, ("R0", "MY"))
    assert [kit_cell for _, kit_cell, _ in found][-1] == "sg13g2_o21ai_1"
    assert len(found) == 4


def test_row_fill_narrow_cells_first():
    widths = {"sg13g2_dlhq_1": 2400, "sg13g2_slgcp_1": 2400, "sg13g2_o21ai_1": 8160, "sg13g2_nor2b_1": 8160}
    found = neighbours.row_fill(23520, widths, ("MX", "R180"))
    assert [(kit_cell, flip) for _, kit_cell, flip in found] == [
        ("sg13g2_dlhq_1", "MX"), ("sg13g2_dlhq_1", "R180"), ("sg13g2_slgcp_1", "MX"), ("sg13g2_slgcp_1", "R180"),
        ("sg13g2_o21ai_1", "MX"), ("sg13g2_dlhq_1", "MX"), ("sg13g2_dlhq_1", "R180")]


def test_row_fill_repeats_over_a_wide_span():
    found = neighbours.row_fill(4 * 23520, KIT_WIDTHS, ("R0", "MY"))
    assert len(found) == 17
    assert found[-1] == (84480, "sg13g2_dlhq_1", "R0")


def test_row_fill_of_a_span_narrower_than_every_cell():
    assert neighbours.row_fill(2399, KIT_WIDTHS, ("R0", "MY")) == []


# layout

def test_outline():
    canvas, _, _ = built()
    slice_width = um(slices.sites(neighbours.MONITORED, "psbbics_p") * SITE_WIDTH)
    assert canvas.width == 4 * slice_width + 4 * KIT_WIDTHS[DLHQ]
    assert canvas.height == (4 * len(neighbours.BANDS) - 2) * um(SITE_HEIGHT)


def test_slices_placed_in_their_orientations():
    canvas, _, _ = built()
    _, found = lone_slice()
    labels = top_labels(canvas)
    width = um(slices.sites(neighbours.MONITORED, "psbbics_p") * SITE_WIDTH)
    margin = 2 * KIT_WIDTHS[DLHQ]
    copy = 0
    for band, (orientations, _, _) in enumerate(neighbours.BANDS):
        for position, orientation in enumerate(orientations):
            trans = neighbours.kit_transform(orientation, margin + position * width, 4 * band * um(SITE_HEIGHT),
                                             width, 2 * um(SITE_HEIGHT))
            for pin in ("A0", "Y9", "VG", "OUT"):
                metal, shape = found["pins"][pin]
                assert labels[f"C{copy}_{pin}"] == [(metal, trans * shape.center())], (copy, pin)
            copy += 1
    assert copy == 16


def test_kit_cells_beside_every_band():
    canvas, _, _ = built()
    width = um(slices.sites(neighbours.MONITORED, "psbbics_p") * SITE_WIDTH)
    margin = 2 * KIT_WIDTHS[DLHQ]
    placed = {(instance.cell.name, str(instance.trans)) for instance in canvas.cell.each_inst()}
    row = um(SITE_HEIGHT)
    count = 0
    for band, (orientations, kit_cell, flips) in enumerate(neighbours.BANDS):
        if kit_cell is None:
            continue
        kit_width = KIT_WIDTHS[kit_cell]
        for x in (margin - kit_width, margin + len(orientations) * width):
            for level, flip in enumerate(flips):
                trans = neighbours.kit_transform(flip, x, (4 * band + level) * row, kit_width, row)
                assert (kit_cell, str(trans)) in placed, (band, x, flip)
                count += 1
    assert count == 32


def test_labels_once_each():
    canvas, ports, _ = built()
    labels = top_labels(canvas)
    for port in ports:
        if port in ("VDD", "VSS"):
            assert labels[port]
        else:
            assert len(labels[port]) == 1, port


# views

def test_ports_line_matches_the_generator(tmp_path):
    _, ports = neighbours.write(tmp_path / "gds", tmp_path / "schematics", tmp_path / "benches")
    text = (tmp_path / "schematics" / f"{neighbours.NAME}.spice").read_text()
    subckt = [line.split()[2:] for line in text.splitlines() if line.startswith(".subckt ")]
    assert subckt == [ports]
    assert ports == configured_ports()


def test_schematic_instances():
    _, ports, lines = built()
    assert len([line for line in lines if line.startswith("XSLICE")]) == 16
    kit = [line for line in lines if line.startswith("XK")]
    assert len(kit) == 32 + 7 * 2 * 5 + 2 * 2 * 17
    assert len(ports) == len(set(ports))


def test_bench_nodes_are_not_parameter_names():
    _, ports, _ = built()
    text = neighbours.bench_text(ports)
    parameters = set(re.findall(r"\{(\w+)\}", text))
    assert parameters == {"vdd", "vg"}
    instance = [line for line in text.splitlines() if line.startswith("Xdut ")]
    assert len(instance) == 1
    nodes = instance[0].split()[1:-1]
    assert not parameters & {node.lower() for node in nodes}


def test_bench_wiring():
    _, ports, _ = built()
    text = neighbours.bench_text(ports)
    nodes = [line for line in text.splitlines() if line.startswith("Xdut ")][0].split()[1:-1]
    wired = dict(zip(ports, nodes))
    assert len(nodes) == len(ports)
    source = [line.split()[1] for line in text.splitlines() if line.startswith("Vg ")]
    assert source == ["vgate"]
    assert {wired[port] for port in ports if port.endswith("_VG")} == {"vgate"}
    assert {wired[port] for port in ports if re.fullmatch(r"C\d+_A\d+", port)} == {"vss"}
    assert wired["K0_D"] == "vss" and wired["K0_Q"] == "k0_q"
    assert wired["VDD"] == "vpwr" and wired["VSS"] == "vss"


# kit input

def test_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CellError, match="PDK_ROOT is not set"):
        neighbours.build()


def test_refuses_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CellError, match="kit cell library not found"):
        neighbours.build()


def test_refuses_garbled_kit_library(monkeypatch, tmp_path):
    path = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds"
    path.mkdir(parents=True)
    (path / "sg13g2_stdcell.gds").write_bytes(b"not a GDS file\n" * 20)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CellError, match="cannot read the kit cell library"):
        neighbours.build()


def test_refuses_kit_library_without_a_cell(monkeypatch, tmp_path):
    layout = db.Layout()
    layout.create_cell("nokit")
    monkeypatch.setenv("PDK_ROOT", str(kit_library(tmp_path, layout)))
    with pytest.raises(CellError, match=f"{DLHQ} is not in the kit's GDS"):
        neighbours.build()


def test_refuses_kit_cell_without_a_label(monkeypatch, tmp_path):
    kit = db.Layout()
    kit.read(str(neighbours.kit_gds()))
    layout = db.Layout()
    layout.dbu = kit.dbu
    for name in neighbours.KIT_CELLS:
        layout.create_cell(name).copy_tree(kit.cell(name))
    cell = layout.cell(DLHQ)
    for index in layout.layer_indexes():
        for shape in list(cell.shapes(index).each(db.Shapes.STexts)):
            if shape.text_string == "GATE":
                cell.shapes(index).erase(shape)
    monkeypatch.setenv("PDK_ROOT", str(kit_library(tmp_path, layout)))
    with pytest.raises(CellError, match=f"{DLHQ} in the kit's GDS does not label"):
        neighbours.build()
