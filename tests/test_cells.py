import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from mesa_bulk import slice as slices
from mesa_bulk.cells import CELLS, common
from mesa_bulk.cells.common import CellError
from mesa_bulk.schematic import SchematicError, flatten, read_schematics

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cells"


@pytest.fixture
def schematics(tmp_path, monkeypatch):
    """A copy of schematics/ that the generators read instead, and ways to change it."""
    folder = tmp_path / "schematics"
    shutil.copytree(ROOT / "schematics", folder)
    monkeypatch.setattr(common, "SCHEMATICS", folder)

    class Copy:
        path = folder

        @staticmethod
        def size(cell, device, **values):
            path = folder / f"{cell}.spice"
            lines = []
            for line in path.read_text().splitlines():
                if line.split()[:1] == [device]:
                    for key, value in values.items():
                        line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
                        if f"{key}=" not in line:
                            line += f" {key}={value}"
                lines.append(line)
            path.write_text("\n".join(lines) + "\n")

        @staticmethod
        def use(cell, case):
            shutil.copy(CASES / case, folder / f"{cell}.spice")

    return Copy


def build(cell):
    return CELLS[cell][0]()


def refusal(cell):
    with pytest.raises(CellError) as caught:
        build(cell)
    message = str(caught.value)
    assert "\n" not in message
    return message


def gate_area(canvas, model):
    layer = canvas.layer
    gates = db.Region(canvas.cell.begin_shapes_rec(layer("GatPoly")))
    gates &= db.Region(canvas.cell.begin_shapes_rec(layer("Activ")))
    implant = db.Region(canvas.cell.begin_shapes_rec(layer("pSD")))
    gates = gates & implant if model.endswith("pmos") else gates - implant
    return gates.area()


def drawn_as_schematic(canvas, cell, folder):
    """The drawn gate area of each model equals the schematic's sum of w times l."""
    devices = flatten(read_schematics(sorted(folder.glob("*.spice"))), cell)
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        wanted = sum(round(device.w * 1000) * round(device.l * 1000) * device.m
                     for device in devices if device.model == model)
        assert gate_area(canvas, model) == wanted, model


# limits: (cell, {device: values}, what the message holds past the limit, or None where it draws)

LIMITS = [
    # INV_MB
    ("INV_MB", {"XMN": {"w": "0.63u"}}, "XMN at w = 0.63 um is under 0.64 um"),
    ("INV_MB", {"XMN": {"w": "0.64u"}}, None),
    ("INV_MB", {"XMN": {"w": "0.78u"}}, None),
    ("INV_MB", {"XMN": {"w": "0.79u"}}, "XMN at w = 0.79 um is over 0.78 um"),
    ("INV_MB", {"XMN": {"w": "0.745u"}}, "XMN at w = 0.745 um is off the 10 nm grid"),
    ("INV_MB", {"XMP": {"w": "0.565u"}}, "XMP at w = 0.565 um is under 0.57 um"),
    ("INV_MB", {"XMP": {"w": "0.57u"}}, None),
    ("INV_MB", {"XMP": {"w": "1.425u"}}, None),
    ("INV_MB", {"XMP": {"w": "1.43u"}}, "XMP at w = 1.43 um is over 1.425 um"),
    ("INV_MB", {"XMN": {"l": "0.18u"}, "XMP": {"l": "0.18u"}}, None),
    ("INV_MB", {"XMN": {"l": "0.185u"}, "XMP": {"l": "0.185u"}}, "l = 0.185 um are over 0.18 um"),
    ("INV_MB", {"XMN": {"l": "0.14u"}}, "l must be equal, not 0.14 and 0.13 um"),
    ("INV_MB", {"XMP": {"l": "0.14u"}}, "l must be equal, not 0.13 and 0.14 um"),
    ("INV_MB", {"XMN": {"l": "0.12u"}, "XMP": {"l": "0.12u"}}, "l = 0.12 um is under Gat.a"),
    ("INV_MB", {"XMN": {"w": "0.742u"}}, "off the 5 nm grid"),
    ("INV_MB", {"XMN": {"w": "0.78u", "l": "0.18u"}, "XMP": {"w": "0.57u", "l": "0.18u"}}, None),
    ("INV_MB", {"XMN": {"w": "0.64u", "l": "0.18u"}, "XMP": {"w": "1.425u", "l": "0.18u"}}, None),
    ("INV_MB", {"XMN": {"w": "1.48u", "ng": "2"}}, "XMN has ng=2"),
    ("INV_MB", {"XMP": {"m": "2"}}, "XMP has m=2"),

    # BBICS_P
    ("BBICS_P", {"XM1": {"w": "0.29u"}, "XM2": {"w": "0.29u"}}, "XM1 and XM2 at w = 0.29 um are under 0.3 um"),
    ("BBICS_P", {"XM1": {"w": "0.3u"}, "XM2": {"w": "0.3u"}}, None),
    ("BBICS_P", {"XM1": {"w": "1.84u"}, "XM2": {"w": "1.84u"}}, None),
    ("BBICS_P", {"XM1": {"w": "1.85u"}, "XM2": {"w": "1.85u"}}, "XM1 and XM2 at w = 1.85 um are over 1.84 um"),
    ("BBICS_P", {"XM1": {"w": "1.205u"}, "XM2": {"w": "1.205u"}}, "are off the 10 nm grid"),
    ("BBICS_P", {"XM1": {"w": "1u"}}, "not w = 1 and 1.2 um"),
    ("BBICS_P", {"XM2": {"w": "1u"}}, "not w = 1.2 and 1 um"),
    ("BBICS_P", {"XM3": {"w": "0.29u"}}, None),
    ("BBICS_P", {"XM3": {"w": "0.3u"}}, "XM3 at w = 0.3 um is over 0.29 um"),
    ("BBICS_P", {"XM3": {"w": "0.155u"}}, "XM3 at w = 0.155 um is off the 10 nm grid"),
    ("BBICS_P", {"XM3": {"w": "0.14u"}}, "XM3 at w = 0.14 um is under 0.15 um"),
    ("BBICS_P", {"XM1": {"l": "0.145u"}, "XM2": {"l": "0.145u"}}, None),
    ("BBICS_P", {"XM1": {"l": "0.15u"}, "XM2": {"l": "0.15u"}},
     "give 0.43 um for twice the mirror's l plus XM3's, over 0.425 um"),
    ("BBICS_P", {"XM3": {"l": "0.165u"}}, None),
    ("BBICS_P", {"XM3": {"l": "0.17u"}}, "give 0.43 um for twice the mirror's l plus XM3's, over 0.425 um"),
    ("BBICS_P", {"XM1": {"w": "0.3u", "l": "0.145u"}, "XM2": {"w": "0.3u", "l": "0.145u"}, "XM3": {"w": "0.29u"}},
     None),
    ("BBICS_P", {"XM1": {"w": "1.84u"}, "XM2": {"w": "1.84u"}, "XM3": {"w": "0.29u", "l": "0.165u"}}, None),
    ("BBICS_P", {"XM3": {"w": "0.3u", "ng": "2"}}, "XM3 has ng=2"),
    ("BBICS_P", {"XM1": {"m": "2"}}, "XM1 has m=2"),

    # PSTR, wide PMOS of the second stage
    ("PSTR", {"XM6": {"w": "6.85u"}}, "XM6 at w = 6.85 um in 5 fingers has 1.37 um fingers, over 1.36 um"),
    ("PSTR", {"XM6": {"w": "6.8u"}}, None),
    ("PSTR", {"XM6": {"w": "2.5u"}}, "has 0.5 um fingers, under 0.51 um"),
    ("PSTR", {"XM6": {"w": "2.55u"}}, None),
    ("PSTR", {"XM6": {"w": "1.45u"}, "XM7": {"w": "0.3u"}}, "has 0.29 um fingers, under 0.3 um"),
    ("PSTR", {"XM6": {"w": "1.5u"}, "XM7": {"w": "0.3u"}}, None),
    ("PSTR", {"XM6": {"w": "4.025u"}}, "has 0.805 um fingers, off the 10 nm grid"),
    ("PSTR", {"XM6": {"w": "4.08u", "ng": "3"}}, None),
    ("PSTR", {"XM6": {"w": "4.11u", "ng": "3"}}, "has 1.37 um fingers, over 1.36 um"),
    ("PSTR", {"XM6": {"w": "12u", "ng": "15"}}, None),

    # PSTR, wide NMOS of the first stage
    ("PSTR", {"XM5": {"w": "4.15u"}}, "XM5 at w = 4.15 um in 5 fingers has 0.83 um fingers, over 0.82 um"),
    ("PSTR", {"XM5": {"w": "4.1u"}}, None),
    ("PSTR", {"XM5": {"w": "3.15u"}}, "has 0.63 um fingers, under 0.64 um"),
    ("PSTR", {"XM5": {"w": "4.025u"}}, None),
    ("PSTR", {"XM5": {"w": "5.74u", "ng": "7"}}, None),

    # PSTR, narrow devices
    ("PSTR", {"XM4": {"w": "0.28u"}}, None),
    ("PSTR", {"XM4": {"w": "0.29u"}}, "XM4 at w = 0.29 um is over 0.28 um"),
    ("PSTR", {"XM4": {"w": "0.155u"}}, "XM4 at w = 0.155 um is off the 10 nm grid"),
    ("PSTR", {"XM7": {"w": "0.82u"}}, None),
    ("PSTR", {"XM7": {"w": "0.83u"}}, "XM7 at w = 0.83 um is over 0.82 um"),
    ("PSTR", {"XM7": {"w": "0.155u"}}, "XM7 at w = 0.155 um is off the 10 nm grid"),
    ("PSTR", {"XM7": {"w": "0.505u"}}, None),

    # PSTR, gate lengths: the stages' implants merge or keep pSD.b, but not in between
    ("PSTR", {"XM4": {"l": "0.165u"}, "XM5": {"l": "0.165u"}}, None),
    ("PSTR", {"XM4": {"l": "0.17u"}, "XM5": {"l": "0.17u"}}, "come 0.01 um apart, under pSD.b"),
    ("PSTR", {"XM4": {"l": "0.24u"}, "XM5": {"l": "0.24u"}}, "come 0.29 um apart, under pSD.b"),
    ("PSTR", {"XM4": {"l": "0.245u"}, "XM5": {"l": "0.245u"}}, None),
    ("PSTR", {"XM6": {"l": "0.5u"}, "XM7": {"l": "0.5u"}}, None),
    ("PSTR", {"XM4": {"l": "0.15u"}}, "XM4 sits on a gate line of XM5, so their l must be equal, not 0.15 and 0.13"),
    ("PSTR", {"XM5": {"l": "0.15u"}}, "XM4 sits on a gate line of XM5, so their l must be equal, not 0.13 and 0.15"),

    # PSTR, stage forms
    ("PSTR", {"XM6": {"w": "3.2u", "ng": "4"}}, "XM6 has ng=4"),
    ("PSTR", {"XM5": {"w": "0.8u", "ng": "1"}}, "one of them must be one finger"),
    ("PSTR", {"XM6": {"w": "0.15u", "ng": "1"}, "XM7": {"w": "4u", "ng": "5"}}, "XM7 has 5 fingers"),
    ("PSTR", {"XM4": {"w": "4u", "ng": "5"}, "XM5": {"w": "0.8u", "ng": "1"}}, None),
    ("PSTR", {"XM4": {"w": "6.8u", "ng": "5"}, "XM5": {"w": "0.8u", "ng": "1"}}, None),
    ("PSTR", {"XM4": {"w": "6.85u", "ng": "5"}, "XM5": {"w": "0.8u", "ng": "1"}}, "XM4 at w = 6.85 um"),
    ("PSTR", {"XM6": {"w": "4.01u"}}, "puts a finger off the 5 nm grid"),
    ("PSTR", {"XM6": {"m": "2"}}, "XM6 has m=2"),

    # ALARM_LATCH, rows and gate-line contacts
    ("ALARM_LATCH", {"XMNQ": {"w": "0.94u"}}, None),
    ("ALARM_LATCH", {"XMNQ": {"w": "0.95u"}}, "XMNQ at w = 0.95 um is over 0.94 um, the widest that its row holds"),
    ("ALARM_LATCH", {"XMPQ": {"w": "1.22u"}}, None),
    ("ALARM_LATCH", {"XMPQ": {"w": "1.23u"}}, "XMPQ at w = 1.23 um is over 1.22 um"),
    ("ALARM_LATCH", {"XMNC": {"w": "0.3u"}}, None),
    ("ALARM_LATCH", {"XMNC": {"w": "0.29u"}}, "XMNC at w = 0.29 um is under 0.3 um"),
    ("ALARM_LATCH", {"XMT1N": {"w": "0.485u"}}, None),
    ("ALARM_LATCH", {"XMT1N": {"w": "0.49u"}}, "XMT1N at w = 0.49 um is over 0.485 um, the widest that keeps Cnt.e"),
    ("ALARM_LATCH", {"XMPM1": {"w": "1.17u"}}, None),
    ("ALARM_LATCH", {"XMPM1": {"w": "1.175u"}}, "XMPM1 at w = 1.175 um is over 1.17 um"),
    ("ALARM_LATCH", {"XMPD1": {"l": "0.15u"}}, "XMND2 shares a gate line with XMPD1, so their l must be equal, not 0.13 and 0.15 um"),
    ("ALARM_LATCH", {"XMNS1": {"ng": "2"}}, "XMNS1 has ng=2"),
    ("ALARM_LATCH", {"XMPQ": {"l": "0.4u"}, "XMNQ": {"l": "0.4u"}}, None),
    ("ALARM_LATCH", {"XMPQ": {"l": "0.405u"}, "XMNQ": {"l": "0.405u"}}, "XMPQ at l = 0.405 um is over 0.4 um"),
]


@pytest.mark.parametrize("cell, changes, message", LIMITS)
def test_limit(schematics, cell, changes, message):
    for device, values in changes.items():
        schematics.size(cell, device, **values)
    if message is None:
        drawn_as_schematic(build(cell), cell, schematics.path)
    else:
        text = refusal(cell)
        assert text.startswith(f"{cell}: ")
        assert message in text


def test_audit_case_refused(schematics):
    schematics.use("PSTR", "pstr_m6_12u.spice")
    assert refusal("PSTR") == ("PSTR: XM6 at w = 12 um in 5 fingers has 2.4 um fingers, over 1.36 um, the "
                               "widest that keeps its implant pSD.d1 from the VDD tie")


def test_audit_case_refused_in_command(schematics, tmp_path):
    schematics.use("PSTR", "pstr_m6_12u.spice")
    out = tmp_path / "out"
    program = ("import sys; from mesa_bulk.cells import common; "
               f"common.SCHEMATICS = common.Path({str(schematics.path)!r}); "
               "from mesa_bulk.__main__ import main; sys.exit(main(sys.argv[1:]))")
    result = subprocess.run([sys.executable, "-c", program, "build", "PSTR", "--out", str(out / "gds"),
                             "--lef", str(out / "lef")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "PSTR: XM6 at w = 12 um in 5 fingers" in result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


# a cell built from others refuses what its parts refuse

def test_sensor_refuses_its_stretcher(schematics):
    schematics.use("PSTR", "pstr_m6_12u.spice")
    assert refusal("PSBBICS_P").startswith("PSTR: XM6 at w = 12 um")


def test_sensor_refuses_its_bulk_sensor(schematics):
    schematics.size("BBICS_P", "XM3", w="0.3u")
    assert refusal("PSBBICS_P").startswith("BBICS_P: XM3 at w = 0.3 um is over 0.29 um")


def test_sensor_draws_at_limits(schematics):
    schematics.size("PSTR", "XM6", w="6.8u")
    schematics.size("BBICS_P", "XM3", w="0.29u")
    drawn_as_schematic(build("PSBBICS_P"), "PSBBICS_P", schematics.path)


def test_slice_refuses_its_inverter(schematics):
    schematics.size("INV_MB", "XMP", w="1.43u")
    with pytest.raises(CellError, match="INV_MB: XMP at w = 1.43 um is over 1.425 um"):
        slices.build(2)


# schematics that hold other than the layout draws

@pytest.mark.parametrize("cell, case, message", [
    ("PSTR", "pstr_no_m7.spice", "PSTR: the schematic has no XM7"),
    ("PSTR", "pstr_extra_m8.spice", "PSTR: the layout draws no XM8"),
    ("INV_MB", "inv_mb_nmos_as_pmos.spice", "INV_MB: XMN must be a sg13_lv_nmos, not sg13_lv_pmos"),
    ("INV_MB", "inv_mb_other_name.spice", "has no subcircuit INV_MB"),
    ("PSBBICS_P", "psbbics_p_extra_device.spice", "PSBBICS_P: the layout draws no XM9"),
    ("PSBBICS_P", "psbbics_p_two_stretchers.spice", "instantiates BBICS_P, PSTR, PSTR, but the layout draws"),
    ("SLICE_END", "slice_end_with_device.spice", "SLICE_END: the layout draws no XM1"),
    ("ALARM_LATCH", "alarm_latch_series_swapped.spice",
     "ALARM_LATCH: XMPD1 joins D and ND, but its gate line lies between the columns ND and VDD"),
    ("ALARM_LATCH", "alarm_latch_bulk_on_vss.spice", "ALARM_LATCH: XMPQ has its bulk on VSS, not VDD"),
])
def test_refuses_schematic(schematics, cell, case, message):
    schematics.use(cell, case)
    assert message in refusal(cell)


def test_refuses_garbled_schematic(schematics):
    schematics.use("INV_MB", "inv_mb_garbled.spice")
    with pytest.raises(SchematicError, match="XMN: w"):
        build("INV_MB")


def test_refuses_missing_schematic(schematics):
    (schematics.path / "BBICS_P.spice").unlink()
    with pytest.raises(SchematicError, match="file not found"):
        build("BBICS_P")


@pytest.mark.parametrize("cell", list(CELLS))
def test_committed_schematics_draw(schematics, cell):
    drawn_as_schematic(build(cell), cell, schematics.path)


def well_bottom(canvas):
    region = db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(31, 0)))
    return min(polygon.bbox().bottom for polygon in region.each()) * canvas.layout.dbu


@pytest.mark.parametrize("changes, bottom", [
    pytest.param({"XM5": {"w": "3.8u"}}, 1.61, id="0.76um_fingers"),
    pytest.param({"XM4": {"w": "4u", "ng": "5"}, "XM5": {"w": "0.15u", "ng": "1"}}, 1.61, id="m4_m5_exchanged"),
    pytest.param({}, 1.61, id="shipped"),
    pytest.param({"XM5": {"w": "4.1u"}}, 1.63, id="0.82um_fingers"),
])
def test_narrow_nmos_keeps_the_well_floor(schematics, changes, bottom):
    # With 0.76 um fingers the well used to drop to 1.57 um, within NW.d of the NMOS of
    # sg13g2_o21ai_1 abutting the right edge in the kit-neighbour fixture
    for device, values in changes.items():
        schematics.size("PSTR", device, **values)
    assert well_bottom(build("PSTR")) == pytest.approx(bottom, abs=1e-6)
