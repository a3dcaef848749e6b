import math
import os
import re
from pathlib import Path

import pytest

from mesa_bulk import characterise, kit_compare
from mesa_bulk.kit_compare import KitCompareError

CASES = Path(__file__).resolve().parent / "cases" / "kit_compare"
ROOT = Path(__file__).resolve().parent.parent
KIT_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
               / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
BOUND = 0.15


def figures(scale=1.0, **changed):
    found = {key: (index + 1) * scale for index, (key, _, _, _) in enumerate(kit_compare.ROWS)}
    found.update(changed)
    return found


def corner(name):
    return characterise.Corner(name, "tt", 1.2, 27.0, {})


def list_table(text):
    """Rows of an rst list-table as lists of cell texts."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - "):
            rows[-1].append(line[len("     - "):])
    return rows


# ratios and tables

def test_ratio_is_ours_over_the_kit_cell():
    assert kit_compare.ratio(3.0, 2.0) == 1.5
    assert kit_compare.ratio(2.0, 3.0) == pytest.approx(2 / 3)


@pytest.mark.parametrize("ours, kit", [(0.0, 1.0), (1.0, 0.0), (-1.0, 2.0), (math.nan, 1.0), (1.0, math.inf),
                                       (None, 1.0), ("1.0", 1.0)])
def test_ratio_refuses_garbled_figures(ours, kit):
    with pytest.raises(KitCompareError, match="finite and positive"):
        kit_compare.ratio(ours, kit)


def test_rows_put_ours_first_in_both_orders():
    ours = figures(area=7.2576, cell_fall_0=0.020)
    kit = figures(area=5.4432, cell_fall_0=0.025)
    rows = {row[0]: row for row in kit_compare.table_rows(ours, kit)}
    assert rows["area"][3:] == pytest.approx((7.2576, 5.4432, 4 / 3))
    # a delay row is written in ps
    assert rows["cell_fall_0"][3:] == pytest.approx((20.0, 25.0, 0.8))
    assert [row[0] for row in kit_compare.table_rows(ours, kit)] == [row[0] for row in kit_compare.ROWS]


def test_table_text_columns_in_both_orders():
    ours = figures(leakage_low=40.0, leakage_high=80.0)
    kit = figures(leakage_low=50.0, leakage_high=20.0)
    text = kit_compare.table_text(corner("tt"), "sg13g2_inv_1", kit_compare.table_rows(ours, kit))
    rows = list_table(text)
    assert rows[0] == ["Figure", "Unit", "INV_MB", "sg13g2_inv_1", "INV_MB / sg13g2_inv_1"]
    table = {row[0]: row[1:] for row in rows[1:]}
    assert table["Leakage, A low"] == ["pW", "40", "50", "0.800"]
    assert table["Leakage, A high"] == ["pW", "80", "20", "4.000"]
    assert len(rows) == len(kit_compare.ROWS) + 1
    assert text.startswith(".. list-table:: tt, 1.2 V, 27 C\n")


def test_rows_name_the_cell_whose_figure_is_missing():
    ours = figures()
    del ours["energy"]
    with pytest.raises(KitCompareError, match="no energy figure for INV_MB"):
        kit_compare.table_rows(ours, figures())
    kit = figures()
    del kit["leakage_high"]
    with pytest.raises(KitCompareError, match="no leakage_high figure for the kit cell"):
        kit_compare.table_rows(figures(), kit)


def test_ratio_range_least_and_greatest_in_both_orders():
    low = kit_compare.table_rows(figures(cell_rise_0=0.9), figures())
    high = kit_compare.table_rows(figures(fall_transition_1=11.0), figures())
    group = ("cell_", "rise_transition", "fall_transition")
    for tables in ([(corner("tt"), low), (corner("ss"), high)], [(corner("tt"), high), (corner("ss"), low)]):
        assert kit_compare.ratio_range(tables, group) == pytest.approx((0.9 / 3, 11.0 / 10))
    with pytest.raises(KitCompareError, match="no rows"):
        kit_compare.ratio_range([(corner("tt"), low)], ("nothing",))


def test_span_text():
    assert kit_compare.span_text(0.9994, 1.0004) == "0.999 to 1.000"
    assert kit_compare.span_text(1.0001, 0.9998) == "1.000"


def test_summary_reads_each_group():
    ours = figures(area=8.0, leakage_low=2.0 * 11, leakage_high=3.0 * 12)
    text = kit_compare.summary([(corner("tt"), kit_compare.table_rows(ours, figures()))], "sg13g2_inv_1")
    assert "its leakage at 2.000 to 3.000" in text
    assert "Its area is 8.000 times that of sg13g2_inv_1." in text
    assert "delays and transitions of INV_MB lie at 1.000 of the kit cell's" in text


# figures from the characteriser's runs

def timing(values=2):
    found = {name: [0.01 * (index + 1) for index in range(values)]
             for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    found.update(rise_power=[0.004, 0.005], fall_power=[-0.0005, -0.0002])
    return found


@pytest.mark.parametrize("states, leakage", [([{"A": 0}, {"A": 1}], [40.0, 84.0]),
                                             ([{"A": 1}, {"A": 0}], [84.0, 40.0])])
def test_figures_take_leakage_by_state(states, leakage):
    found = kit_compare.figures_of(timing(), {"rise": 3e-15, "fall": 2e-15}, states, leakage)
    assert (found["leakage_low"], found["leakage_high"]) == (40.0, 84.0)
    assert found["energy"] == pytest.approx(0.0035)
    assert found["capacitance"] == pytest.approx(2.5e-15)
    assert (found["cell_rise_0"], found["cell_rise_1"]) == (0.01, 0.02)


def test_figures_refuse_missing_or_garbled_runs():
    charges = {"rise": 3e-15, "fall": 3e-15}
    with pytest.raises(KitCompareError, match="0 leakage figures with A at 0"):
        kit_compare.figures_of(timing(), charges, [{"A": 1}], [84.0])
    with pytest.raises(KitCompareError, match="2 leakage figures with A at 1"):
        kit_compare.figures_of(timing(), charges, [{"A": 0}, {"A": 1}, {"A": 1}], [40.0, 84.0, 83.0])
    with pytest.raises(KitCompareError, match="expected one per load"):
        kit_compare.figures_of(timing(values=1), charges, [{"A": 0}, {"A": 1}], [40.0, 84.0])
    broken = timing()
    del broken["fall_power"]
    with pytest.raises(KitCompareError, match="no 'fall_power'"):
        kit_compare.figures_of(broken, charges, [{"A": 0}, {"A": 1}], [40.0, 84.0])


# areas from LEF

def test_area_of_each_macro_in_a_library():
    assert kit_compare.area_um2(CASES / "good.lef", "sg13g2_inv_1") == pytest.approx(1.44 * 3.78)
    assert kit_compare.area_um2(CASES / "good.lef", "sg13g2_inv_2") == pytest.approx(1.92 * 3.78)
    assert kit_compare.area_um2(CASES / "good.lef", "sg13g2_inv_4") == pytest.approx(2.4 * 3.78)


def test_area_of_the_shipped_views():
    assert kit_compare.area_um2(kit_compare.OUR_LEF, "INV_MB") == pytest.approx(1.92 * 3.78)
    assert kit_compare.area_um2(kit_compare.kit_lef(), "sg13g2_inv_1") == pytest.approx(5.4432)


@pytest.mark.parametrize("case, message", [
    ("missing.lef", "LEF missing"),
    ("no_size.lef", "0 SIZE lines"),
    ("garbled_size.lef", "garbled SIZE line"),
    ("two_sizes.lef", "2 SIZE lines"),
    ("unended.lef", "no MACRO sg13g2_inv_1 ... END sg13g2_inv_1"),
    ("inv_2_only.lef", "no MACRO sg13g2_inv_1"),
])
def test_area_refuses_a_missing_or_garbled_lef(case, message):
    with pytest.raises(KitCompareError, match=re.escape(message)):
        kit_compare.area_um2(CASES / case, "sg13g2_inv_1")


# kit cells

def test_a_cell_the_kit_lacks_is_refused():
    with pytest.raises(KitCompareError, match="nokit is not a cell of the kit"):
        kit_compare.check_kit_cell("nokit")
    with pytest.raises(KitCompareError, match="sg13g2_inv_1 is not a cell of the kit"):
        kit_compare.check_kit_cell("sg13g2_inv_1", CASES / "inv_2_only.lef")
    kit_compare.check_kit_cell("sg13g2_inv_1")


def test_command_refuses_nokit_before_any_run(tmp_path, capsys):
    out = tmp_path / "note.rst"
    assert kit_compare.main(["--kit-cell", "nokit", "--work", str(tmp_path / "work"), "--out", str(out)]) == 1
    assert "nokit is not a cell of the kit" in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "work").exists()


def test_kit_cell_ports_from_the_netlist():
    cell = kit_compare.kit_cell("sg13g2_inv_1", CASES / "inverter_ports.spice")
    assert cell.ports == ("Y", "A", "VDD", "VSS")
    with pytest.raises(KitCompareError, match="not those of a one-input inverter"):
        kit_compare.kit_cell("sg13g2_inv_1", CASES / "nand_ports.spice")
    with pytest.raises(KitCompareError, match="netlist missing"):
        kit_compare.kit_cell("sg13g2_inv_1", CASES / "missing.spice")
    with pytest.raises(KitCompareError, match="no .subckt sg13g2_inv_2"):
        kit_compare.kit_cell("sg13g2_inv_2", CASES / "inverter_ports.spice")


# the committed note

def test_note_is_the_generator_output():
    text = (ROOT / "doc" / "kit_comparison.rst").read_text()
    assert text.splitlines()[0] == kit_compare.FIRST_LINE
    tables = text.split(".. list-table:: ")[1:]
    assert [table.split(",")[0] for table in tables] == list(characterise.corners())
    for table in tables:
        labels = [row[0] for row in list_table(table)[1:]]
        assert labels == [label for _, label, _, _ in kit_compare.ROWS]


# the kit cell against its own Liberty

def liberty_first_row(table):
    """First row (the 0.0186 ns slew) of one sg13g2_inv_1 table in the kit's typical Liberty."""
    text = KIT_LIBERTY.read_text()
    block = re.search(r"cell \(sg13g2_inv_1\) \{(.*?)\n  cell \(", text, re.S)
    assert block, "no sg13g2_inv_1 in the kit's typical Liberty"
    match = re.search(rf"\b{table} \(TIMING_DELAY_7x7ds1\) \{{.*?values \( \\\s*\"([^\"]+)\"", block[1], re.S)
    assert match, f"no {table} table for sg13g2_inv_1"
    return [float(value) for value in match[1].split(",")]


@pytest.fixture(scope="module")
def liberty():
    found = {table: liberty_first_row(table)[:2] for table in ("cell_rise", "cell_fall")}
    # the two values that the comparison is read against
    assert found["cell_fall"][0] == 0.0198838
    assert found["cell_rise"][0] == 0.0205647
    return found


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """cell_rise and cell_fall of the extracted kit cell at tt, 0.0186 ns input, 1 fF and 23.4 fF, in ns."""
    work = tmp_path_factory.mktemp("kit_compare")
    netlist = kit_compare.extract([kit_compare.KIT_CELL], work)[kit_compare.KIT_CELL]
    cell = kit_compare.kit_cell(kit_compare.KIT_CELL, netlist)
    found = kit_compare.measure(cell, characterise.corners()["tt"], netlist, work / "tt")
    return {edge: [found[f"{edge}_0"], found[f"{edge}_1"]] for edge in ("cell_rise", "cell_fall")}


def within(measured, reference):
    return abs(measured / reference - 1) <= BOUND


@pytest.mark.parametrize("point", [0, 1])
def test_kit_cell_delays_match_its_liberty(extracted, liberty, point):
    # 27 C here, 25 C in the Liberty
    for edge in ("cell_fall", "cell_rise"):
        assert within(extracted[edge][point], liberty[edge][point]), (edge, extracted[edge][point])


@pytest.mark.parametrize("point", [0, 1])
def test_a_factor_of_two_fails_the_bound(extracted, liberty, point):
    for edge in ("cell_fall", "cell_rise"):
        assert not within(2 * extracted[edge][point], liberty[edge][point])
        assert not within(extracted[edge][point] / 2, liberty[edge][point])


def swapped_within(extracted, liberty, point):
    return (within(extracted["cell_rise"][point], liberty["cell_fall"][point])
            and within(extracted["cell_fall"][point], liberty["cell_rise"][point]))


def test_swapped_edges_fail_the_bound_at_23fF(extracted, liberty):
    assert not swapped_within(extracted, liberty, 1)


@pytest.mark.xfail(strict=True, reason="at 0.0186 ns and 1 fF the kit's Liberty puts cell_rise and cell_fall of "
                                       "sg13g2_inv_1 only 3.4 percent apart, so the swapped pair also lies within "
                                       "15 percent; the 23.4 fF point catches a swap")
def test_swapped_edges_fail_the_bound_at_1fF(extracted, liberty):
    assert not swapped_within(extracted, liberty, 0)
