import os
import re
from pathlib import Path

import pytest

from mesa_bulk.liberty import LibertyError, parse, read

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
KIT_LIB = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
               "sg13g2_stdcell_typ_1p20V_25C.lib")


def refused(name, line, words):
    path = CASES / name
    with pytest.raises(LibertyError) as error:
        read(path)
    message = str(error.value)
    assert message.startswith(f"{path}:{line}: "), message
    assert re.search(words, message), message


# the kit's own file

def test_kit_inverter():
    library = read(KIT_LIB)
    assert library.name == "sg13g2_stdcell_typ_1p20V_25C"
    assert library.attributes["time_unit"] == "1ns"
    inverter = library.cells["sg13g2_inv_1"]
    assert inverter.pins["A"].capacitance == 0.00286745
    assert inverter.pins["Y"].function == "!(A)"
    timing, = inverter.pins["Y"].timing
    assert timing.related_pin == "A"
    rise = timing.tables["cell_rise"]
    assert rise.template == "TIMING_DELAY_7x7ds1"
    assert rise.at(0, 0) == 0.0205647
    assert rise.at(1, 1) == 0.127379
    assert rise.index_1 == (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    assert rise.index_2 == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    assert timing.tables["cell_fall"].at(1, 1) == 0.11785


def test_kit_file_whole():
    library = read(KIT_LIB)
    assert len(library.cells) == 84
    assert library.group.complex["capacitive_load_unit"] == [("1", "pf")]
    flop = library.cells["sg13g2_dfrbp_1"]
    scalar = [table for pin in flop.pins.values() for power in pin.internal_power
              for table in power.tables.values() if table.template == "scalar"]
    assert scalar and all(table.values == ((0.0,),) for table in scalar)


# reading

def test_features():
    library = read(CASES / "features.lib")
    assert library.name == "features"
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["comment"] == "braces { } and : ; inside a string"
    assert library.group.complex["capacitive_load_unit"] == [("1", "pf")]
    assert library.group.complex["voltage_map"] == [("VDD", "1.2"), ("VSS", "0")]
    cell = library.cells["wide"]
    assert cell.attributes["area"] == "2.5"
    assert cell.pins["A"].capacitance == 0.004
    assert cell.pins["B"].capacitance == 0.004
    assert cell.pins["Y"].function == "!(A & B)"


def test_rows_follow_index_1():
    tables = read(CASES / "features.lib").cells["wide"].pins["Y"].timing[0].tables
    rise = tables["cell_rise"]
    assert rise.index_1 == (1.0, 2.0) and rise.index_2 == (10.0, 20.0, 30.0)
    assert rise.values == ((0.11, 0.12, 0.13), (0.21, 0.22, 0.23))
    assert rise.at(1, 0) == 0.21
    assert rise.at(0, 1) == 0.12
    assert rise.at(1, 2) == 0.23


def test_indexes_from_template():
    fall = read(CASES / "features.lib").cells["wide"].pins["Y"].timing[0].tables["cell_fall"]
    assert fall.index_1 == (1.0, 2.0) and fall.index_2 == (10.0, 20.0, 30.0)
    assert fall.at(1, 0) == 1.21


def test_one_dimensional_and_scalar():
    tables = read(CASES / "features.lib").cells["wide"].pins["Y"].timing[0].tables
    assert tables["rise_transition"].values == ((0.5,),)
    assert tables["rise_transition"].index_1 == ()
    assert tables["fall_transition"].values == ((0.1, 0.2, 0.3, 0.4),)
    assert tables["fall_transition"].at(0, 3) == 0.4


def without_lines(group):
    return (group.kind, group.names, group.attributes, group.complex, [without_lines(child) for child in group.groups])


def test_spacing_does_not_matter():
    tight = parse('library(x){cell(c){area:2;pin(Y){timing(){cell_rise(t){index_1("1,2");values("3","4");}}}}}')
    loose = parse('library ( x )\n{\n cell ( c ) {\n  area : 2 ;\n  pin ( Y ) {\n   timing ( ) {\n'
                  '    cell_rise ( t ) {\n     index_1 ( "1,2" ) ;\n     values ( \\\n "3" , \\\n "4" ) ;\n'
                  '    }\n   }\n  }\n }\n}\n')
    assert without_lines(tight) == without_lines(loose)
    rise = loose.groups[0].groups[0].groups[0].groups[0]
    assert rise.kind == "cell_rise" and rise.line == 7
    assert rise.complex == {"index_1": [("1,2",)], "values": [("3", "4")]}


# refused files

def test_missing_file():
    path = CASES / "absent.lib"
    with pytest.raises(LibertyError, match=re.escape(f"{path}: Liberty file not found")):
        read(path)


def test_liberty_error_is_value_error():
    assert issubclass(LibertyError, ValueError)


@pytest.mark.parametrize("name, line, words", [
    ("unclosed_group.lib", 4, r"group cell \(open\) opened here is never closed"),
    ("extra_brace.lib", 7, r"'\}' closes no group"),
    ("unterminated_string.lib", 3, "string opened here is not closed"),
    ("unterminated_comment.lib", 4, "comment opened here is never closed"),
])
def test_unbalanced(name, line, words):
    refused(name, line, words)


@pytest.mark.parametrize("name, rows", [
    ("short_row.lib", "3, 2"),
    ("long_row.lib", "3, 4"),
    ("extra_row.lib", "3, 3, 3"),
    ("missing_row.lib", "3"),
])
def test_values_against_indexes(name, rows):
    refused(name, 9, rf"table cell_rise form rows of \({rows}\), but its indexes need 2 x 3")


def test_one_dimensional_too_long():
    refused("one_row_long.lib", 8, r"table rise_power form rows of \(5\), but its indexes need 1 x 4")


@pytest.mark.parametrize("name, line, words", [
    ("bad_number.lib", 7, "cannot read the numbers '0.2x'"),
    ("missing_colon.lib", 4, "expected ':' or '\\(' after area, found '2.5'"),
    ("no_value.lib", 4, "attribute area has no value"),
    ("stray_backslash.lib", 4, "unexpected character"),
    ("two_libraries.lib", 5, "exactly one library group"),
    ("empty.lib", 1, "no library group"),
    ("open_bracket.lib", 3, "bracket opened here is never closed"),
    ("no_comma.lib", 3, "cannot read '1.2' in a list of values"),
    ("trailing_comma.lib", 3, "cannot read '\\)' in a list of values"),
    ("quoted_name.lib", 3, "expected an attribute or group name, found 'area'"),
    ("brace_for_semicolon.lib", 4, "cannot read '}' in attribute area"),
    ("no_semicolon.lib", 3, "attribute time_unit has no closing ';'"),
    ("two_index_lists.lib", 7, "index_1 must be one quoted list"),
    ("two_values.lib", 6, "table cell_rise needs exactly one values attribute"),
    ("index_2_only.lib", 6, "table cell_rise has index_2 but no index_1"),
])
def test_garbled(name, line, words):
    refused(name, line, words)


def test_capacitance_garbled_or_missing():
    path = CASES / "capacitance.lib"
    pins = read(path).cells["one"].pins
    with pytest.raises(LibertyError, match=re.escape(f"{path}:4: pin A: capacitance '3fF' is not a number")):
        pins["A"].capacitance
    with pytest.raises(LibertyError, match=re.escape(f"{path}:8: pin B has no capacitance")):
        pins["B"].capacitance
