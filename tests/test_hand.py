import math
from pathlib import Path

import pytest

from mesa_bulk import hand
from mesa_bulk.schematic import Device, SchematicError

CASES = Path(__file__).resolve().parent / "cases" / "hand"


def test_current_against_worked_example():
    # worked example: (0.8 - 0.515) / (1.2 - 0.445) = 0.37748, to the power 1.3 is 0.28209
    value = hand.nmos_current_ua(0.15, 0.8, 0.6, 1.2)
    assert value == pytest.approx(480 * 0.15 * 0.28209, rel=1e-3)


def test_trip_scales_with_width_and_bias():
    assert hand.bbics_trip_ua(0.30, 0.8, 1.2) == pytest.approx(2 * hand.bbics_trip_ua(0.15, 0.8, 1.2))
    assert hand.bbics_trip_ua(0.15, 0.9, 1.2) > hand.bbics_trip_ua(0.15, 0.8, 1.2)


def test_gate_below_threshold_is_refused():
    with pytest.raises(hand.HandError):
        hand.nmos_current_ua(0.15, 0.4, 0.6, 1.2)


@pytest.mark.parametrize("measured, expected", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_ratio_limit_both_ways(measured, expected):
    ok, ratio = hand.agree(measured, 1.0)
    assert ok is expected
    assert ratio == pytest.approx(measured)


def test_factor_of_two_fails_either_way():
    assert not hand.agree(2.0, 1.0)[0]
    assert not hand.agree(1.0, 2.0)[0]


def test_non_positive_values_fail():
    with pytest.raises(hand.HandError):
        hand.agree(0.0, 1.0)
    with pytest.raises(hand.HandError):
        hand.agree(1.0, -1.0)


def test_read_value_picks_the_corner():
    assert hand.read_value(CASES / "values.csv", "bbics_trip_current", "tt") == 22.0
    assert hand.read_value(CASES / "values.csv", "bbics_trip_current", "ss") == 13.4


@pytest.mark.parametrize("name, row", [("missing.csv", "bbics_trip_current"), ("garbled.csv", "bbics_trip_current"),
                                       ("no_columns.csv", "bbics_trip_current"), ("values.csv", "nokit_row"),
                                       ("no_netlist_column.csv", "bbics_trip_current"),
                                       ("schematic_only.csv", "bbics_trip_current"),
                                       ("two_layout_rows.csv", "bbics_trip_current")])
def test_bad_values_fail(name, row):
    with pytest.raises(hand.HandError):
        hand.read_value(CASES / name, row, "tt")


def test_command_passes_and_fails(tmp_path):
    assert hand.main(["--values", str(CASES / "values.csv")]) == 0
    far = tmp_path / "far.csv"
    far.write_text("row,where,value,unit,netlist\nbbics_trip_current,tt,44.0,uA,layout\n")
    assert hand.main(["--values", str(far)]) == 1
    assert hand.main(["--values", str(tmp_path / "none.csv")]) == 1
    assert not math.isnan(hand.bbics_trip_ua(0.15, 0.8, 1.2))


# layout rows only

@pytest.mark.parametrize("name", ["schematic_first.csv", "layout_first.csv"])
def test_read_value_takes_the_layout_row(name):
    assert hand.read_value(CASES / name, "bbics_trip_current", "tt") == 60.0


def test_two_layout_rows_fail_only_at_their_corner():
    assert hand.read_value(CASES / "two_layout_rows.csv", "bbics_trip_current", "ss") == 13.4


@pytest.mark.parametrize("name", ["schematic_first.csv", "layout_first.csv", "schematic_only.csv",
                                  "no_netlist_column.csv", "two_layout_rows.csv"])
def test_command_fails_without_one_good_layout_row(name):
    assert hand.main(["--values", str(CASES / name)]) == 1


# multipliers and fingers

def test_trip_current_at_the_shipped_sizes():
    devices = hand.sensor_devices(CASES / "bbics_p_single.spice")
    assert hand.m3_trip_ua(devices["XM3"], 0.8, 1.2) == pytest.approx(20.3, abs=0.05)
    assert hand.m3_trip_ua(devices["XM3"], 0.8, 1.2) == pytest.approx(hand.bbics_trip_ua(0.15, 0.8, 1.2), rel=1e-12)


@pytest.mark.parametrize("name", ["bbics_p_m3_m8.spice", "bbics_p_m3_ng8.spice", "bbics_p_m3_ng4_m2.spice"])
def test_trip_current_counts_narrow_fingers(name):
    single = hand.bbics_trip_ua(0.15, 0.8, 1.2)
    trip = hand.m3_trip_ua(hand.sensor_devices(CASES / name)["XM3"], 0.8, 1.2)
    assert trip == pytest.approx(8 * single, rel=1e-12)
    assert trip == pytest.approx(162.3, abs=0.05)


@pytest.mark.parametrize("name", ["bbics_p_m1_m2.spice", "bbics_p_m1_ng2.spice"])
def test_m1_width_counts_multipliers(name):
    trip = hand.bbics_trip_ua(0.15, 0.8, 1.2)
    width = hand.m1_width_um(hand.sensor_devices(CASES / name)["XM1"])
    assert width == pytest.approx(1.2, rel=1e-12)
    assert hand.pmos_vsg_at(trip, width, 1.2) == pytest.approx(hand.pmos_vsg_at(trip, 1.2, 1.2), rel=1e-12)
    assert hand.pmos_vsg_at(trip, width, 1.2) == pytest.approx(0.558, abs=5e-4)


@pytest.mark.parametrize("width, narrow", [(2.0, False), (1.98, True)])
def test_narrow_threshold_goes_by_finger_width(width, narrow):
    m3 = Device("XM3", ("OUT", "VG", "VSS", "VSS"), "sg13_lv_nmos", w=width, l=0.13, ng=2, m=3)
    finger = hand.nmos_current_ua(width / 2, 0.8, 0.6, 1.2, narrow=narrow)
    assert hand.m3_trip_ua(m3, 0.8, 1.2) == pytest.approx(6 * finger, rel=1e-12)


@pytest.mark.parametrize("name", ["bbics_p_no_m3.spice", "bbics_p_ratioed.spice", "bbics_p_ratioed_m2.spice",
                                  "missing.spice"])
def test_bad_schematic_fails(name):
    with pytest.raises((hand.HandError, SchematicError)):
        hand.sensor_devices(CASES / name)
    assert hand.main(["--values", str(CASES / "values.csv"), "--schematic", str(CASES / name)]) == 1


def test_command_uses_every_finger():
    assert hand.main(["--values", str(CASES / "values.csv"), "--schematic", str(CASES / "bbics_p_single.spice")]) == 0
    assert hand.main(["--values", str(CASES / "values.csv"), "--schematic", str(CASES / "bbics_p_m3_m8.spice")]) == 1
