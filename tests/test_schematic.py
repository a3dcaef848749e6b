from pathlib import Path

import pytest

from mesa_bulk.schematic import SchematicError, find, flatten, read_schematic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "schematic"
SCHEMATICS = ROOT / "schematics"


def write(tmp_path, text, name="case.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def body(*lines):
    return "* case\n.subckt C A Y VDD VSS\n" + "\n".join(lines) + "\n.ends C\n"


def one_device(tmp_path, line):
    return read_schematic(write(tmp_path, body(line)))["C"].devices[0]


def test_pstr_schematic():
    pstr = read_schematic(SCHEMATICS / "PSTR.spice")["PSTR"]
    assert pstr.ports == ("A", "Y", "VDD", "VSS")
    assert pstr.instances == []
    widths = {d.name: (d.model, d.w, d.l, d.ng, d.m) for d in pstr.devices}
    assert widths == {
        "XM4": ("sg13_lv_pmos", 0.15, 0.13, 1, 1),
        "XM5": ("sg13_lv_nmos", 4.0, 0.13, 5, 1),
        "XM6": ("sg13_lv_pmos", 4.0, 0.13, 5, 1),
        "XM7": ("sg13_lv_nmos", 0.15, 0.13, 1, 1),
    }
    assert pstr.devices[0].nets == ("N1", "A", "VDD", "VDD")


def test_inv_mb_schematic():
    inv = read_schematic(SCHEMATICS / "INV_MB.spice")["INV_MB"]
    xmp, xmn = inv.devices
    assert (xmp.nets, xmp.w) == (("Y", "A", "VDD", "BP"), 1.12)
    assert (xmn.nets, xmn.w) == (("Y", "A", "VSS", "VSS"), 0.74)


def test_units_case_file():
    units = read_schematic(CASES / "units.spice")["UNITS"]
    assert units.ports == ("A", "Y", "VDD", "VSS")  # ports continued on a '+' line
    for device in units.devices[:3] + units.devices[4:8]:
        assert (device.w, device.l) == pytest.approx((0.74, 0.13)), device.name
    upper = units.devices[3]
    assert (upper.model, upper.w, upper.ng) == ("sg13_lv_pmos", 4.0, 5)
    continued = units.devices[8]
    assert (continued.w, continued.l, continued.ng, continued.m) == (1.12, 0.13, 2, 2)


@pytest.mark.parametrize("text, um", [
    ("740n", 0.74), ("4u", 4.0), ("4U", 4.0), ("130N", 0.13), ("1.12u", 1.12), (".5u", 0.5),
    ("150000p", 0.15), ("150000000f", 0.15), ("0.002m", 2.0), ("2e-9k", 2.0), ("2e-12MEG", 2.0),
    ("1.12e-6", 1.12), ("0.001", 1000.0),
])
def test_suffixes(tmp_path, text, um):
    device = one_device(tmp_path, f"XM1 Y A VSS VSS sg13_lv_nmos w={text} l={text}")
    assert device.w == pytest.approx(um, abs=1e-12)
    assert device.l == pytest.approx(um, abs=1e-12)


def test_exact_values(tmp_path):
    device = one_device(tmp_path, "XM1 Y A VSS VSS sg13_lv_nmos w=740n l=130n ng=5 m=2")
    assert (device.w, device.l, device.ng, device.m) == (0.74, 0.13, 5, 2)


def test_defaults(tmp_path):
    device = one_device(tmp_path, "XM1 Y A VSS VSS sg13_lv_nmos w=1u l=1u")
    assert (device.ng, device.m) == (1, 1)


# (file, line, part of the message)
BAD_FILES = [
    ("bad_suffix.spice", 3, "unknown suffix 'x'"),
    ("bad_number.spice", 4, "'short' is not a number"),
    ("bad_three_nets.spice", 3, "four nets"),
    ("bad_outside.spice", 2, "outside a subcircuit"),
    ("bad_no_ends.spice", 2, "has no .ends"),
    ("bad_duplicate.spice", 6, "already defined at line 2"),
    ("bad_no_unit.spice", 3, "no unit"),
    ("bad_continued.spice", 3, "unknown suffix 'q'"),
]


@pytest.mark.parametrize("name, line, message", BAD_FILES)
def test_bad_files(name, line, message):
    path = CASES / name
    with pytest.raises(SchematicError) as caught:
        read_schematic(path)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert message in str(caught.value)
    assert (caught.value.path, caught.value.line) == (path, line)


BAD_TEXT = [
    ("XM1 Y A VSS VSS sg13_lv_nmos w=1.2 l=130n", "no unit"),
    ("XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.5", "no unit"),
    ("XM1 Y A VSS VSS sg13_lv_nmos w=1um l=130n", "unknown suffix 'um'"),
    ("XM1 Y A VSS VSS sg13_lv_nmos w=1..2u l=130n", "not a number"),
    ("XM1 Y A VSS VSS sg13_lv_nmos w={WN} l=130n", "not a number"),
    ("XM1 Y A VSS VSS sg13_lv_nmos w=-1u l=130n", "not a positive length"),
    ("XM1 Y A VSS VSS sg13_lv_nmos w=0u l=130n", "not a positive length"),
    ("XM1 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=0", "ng"),
    ("XM1 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=1.5", "whole number"),
    ("XM1 Y A VSS VSS sg13_lv_nmos w=1u l=130n m=two", "not a number"),
    ("XM1 Y A VSS VSS sg13_lv_nmos l=130n", "no w"),
    ("XM1 Y A VSS VSS sg13_lv_nmos w=1u", "no l"),
    ("XM1 Y A VSS VSS sg13_lv_nmos w=1u l=130n nf=2", "unknown parameter nf"),
    ("XM1 Y A VSS VSS sg13_lv_nmos w=1u l=130n w=2u", "given twice"),
    ("XM1 Y A VSS VSS sg13_lv_nmos w=1u VSS l=130n", "after the parameters"),
    ("XM1 Y A VSS sg13_lv_nmos w=1u l=130n", "four nets"),
    ("XM1 Y A VSS VSS VDD sg13_lv_nmos w=1u l=130n", "four nets"),
    ("XM1 Y A VSS sg13_lv_nmos", "four nets"),
    ("XM1 Y A VSS VSS sg13_hv_nmos w=1u l=130n", "not on sg13_hv_nmos"),
    ("XI1 A Y VDD VSS INV m=2", "not on INV"),
    ("X1", "names no model"),
    ("M1 Y A VSS VSS sg13_lv_nmos w=1u l=130n", "unsupported element M1"),
    (".param wn=1u", "unsupported directive"),
    (".subckt D A\n.ends D", ".subckt inside C"),
]


@pytest.mark.parametrize("line, message", BAD_TEXT)
def test_bad_lines(tmp_path, line, message):
    path = write(tmp_path, body(line))
    with pytest.raises(SchematicError) as caught:
        read_schematic(path)
    assert str(caught.value).startswith(f"{path}:3: ")
    assert message in str(caught.value)


@pytest.mark.parametrize("text, line, message", [
    ("+ w=1u\n", 1, "nothing to continue"),
    ("* header\n.ends C\n", 2, ".ends without .subckt"),
    (".subckt C A\n.ends D\n", 2, "does not close C"),
    (".subckt\n.ends\n", 1, "without a name"),
    (".subckt C A A\n.ends\n", 1, "listed twice"),
    (".subckt C A w=1u\n.ends\n", 1, "parameters"),
    ("XI1 A B INV\n", 1, "outside a subcircuit"),
    (".subckt inv A\n.ends\n.subckt INV A\n.ends\n", 3, "already defined"),
    (".subckt C A\n.end\n.ends C\n", 1, "has no .ends"),
    (".subckt C A\nXM1 A A A A sg13_lv_nmos w=1u l=1u\nxm1 A A A A sg13_lv_nmos w=1u l=1u\n.ends\n",
     3, "xm1 is already in C"),
])
def test_bad_structure(tmp_path, text, line, message):
    path = write(tmp_path, text)
    with pytest.raises(SchematicError) as caught:
        read_schematic(path)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert message in str(caught.value)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(SchematicError, match="absent.spice: file not found"):
        read_schematic(path)
    with pytest.raises(SchematicError, match="file not found"):
        find(path, "PSTR")
    with pytest.raises(SchematicError, match="file not found"):
        find(tmp_path / "no_dir", "PSTR")


def test_unreadable_path(tmp_path):
    with pytest.raises(SchematicError, match="cannot read"):
        read_schematic(tmp_path)


def test_empty_file(tmp_path):
    assert read_schematic(write(tmp_path, "* nothing\n\n")) == {}


def test_find():
    assert find(SCHEMATICS, "PSTR").file == SCHEMATICS / "PSTR.spice"
    assert find(SCHEMATICS, "inv_mb").name == "INV_MB"
    assert find(SCHEMATICS / "PSTR.spice", "PSTR").name == "PSTR"
    with pytest.raises(SchematicError, match="no subcircuit NOPE"):
        find(SCHEMATICS, "NOPE")
    with pytest.raises(SchematicError, match="no subcircuit INV_MB"):
        find(SCHEMATICS / "PSTR.spice", "INV_MB")


def test_find_empty_dir(tmp_path):
    with pytest.raises(SchematicError, match="no .spice files"):
        find(tmp_path, "PSTR")


def test_find_duplicate_across_files(tmp_path):
    text = ".subckt INV A\n.ends\n"
    write(tmp_path, text, "a.spice")
    write(tmp_path, "* again\n" + text, "b.spice")
    with pytest.raises(SchematicError) as caught:
        find(tmp_path, "INV")
    assert str(caught.value).startswith(f"{tmp_path / 'b.spice'}:2: ")
    assert f"already defined in {tmp_path / 'a.spice'}:1" in str(caught.value)


def test_flatten():
    subcircuits = read_schematic(CASES / "hier.spice")
    devices = {d.name: d for d in flatten(subcircuits, "TOP")}
    assert list(devices) == ["XM0", "XB1.XI1.XMP", "XB1.XI1.XMN", "XB1.XI2.XMP", "XB1.XI2.XMN"]
    assert devices["XM0"].nets == ("IN", "OUT", "0", "VSS")
    assert devices["XB1.XI1.XMP"].nets == ("XB1.MID", "IN", "VDD", "VDD")
    assert devices["XB1.XI2.XMN"].nets == ("OUT", "XB1.MID", "VSS", "VSS")
    assert devices["XB1.XI2.XMN"].w == 0.74
    assert [d.name for d in flatten(subcircuits, "inv")] == ["XMP", "XMN"]
    # flattening leaves the subcircuits as they were
    assert subcircuits["INV"].devices[0].name == "XMP"


def test_flatten_pstr():
    devices = flatten(read_schematic(SCHEMATICS / "PSTR.spice"), "PSTR")
    assert [d.name for d in devices] == ["XM4", "XM5", "XM6", "XM7"]


@pytest.mark.parametrize("text, line, message", [
    (".subckt T A\nXI1 A NOPE\n.ends\n", 2, "XI1: no subcircuit NOPE"),
    (".subckt S A B\n.ends\n.subckt T A\nXI1 A S\n.ends\n", 4, "1 nets for the 2 ports of S"),
    (".subckt T A\nXI1 A U\n.ends\n.subckt U A\nXI2 A T\n.ends\n", 5, "instantiates itself"),
])
def test_flatten_errors(tmp_path, text, line, message):
    path = write(tmp_path, text)
    with pytest.raises(SchematicError) as caught:
        flatten(read_schematic(path), "T")
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert message in str(caught.value)


def test_flatten_unknown_top():
    with pytest.raises(SchematicError, match="no subcircuit NOPE"):
        flatten(read_schematic(SCHEMATICS / "PSTR.spice"), "NOPE")
