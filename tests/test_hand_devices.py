from pathlib import Path

import pytest

from mesa_bulk import hand, strike

TESTS = Path(__file__).resolve().parent
HAND = TESTS / "cases" / "hand"
NETLIST = (TESTS / "cases" / "strike" / "bp_netlist.spice").read_text()

WELL = {"cj": 60e-18, "mj": 0.25, "vj": 0.08, "cjsw": 90e-18, "mjsw": 0.5, "php": 0.15,
        "corner_cjsw": 400e-18, "corner_mjsw": 1.0, "corner_php": 0.4, "corner_length": 14.4}


@pytest.fixture
def threshold(monkeypatch):
    monkeypatch.setattr(strike, "island_figures", lambda size: (100.0, 40.0))
    monkeypatch.setattr(hand, "kit_well_model", lambda: WELL)

    def run(name):
        return strike.hand_threshold(NETLIST, 10, 1.2, 0.8, schematic=HAND / name)
    return run


def test_m1_multiplier_gives_the_single_device_swing(threshold):
    single_let, single = threshold("bbics_p_single.spice")
    let, parts = threshold("bbics_p_m1_m2.spice")
    assert parts["swing_v"] == pytest.approx(single["swing_v"], rel=1e-12)
    assert parts["swing_v"] == pytest.approx(0.558, abs=5e-4)
    assert let == pytest.approx(single_let, rel=1e-12)


@pytest.mark.parametrize("name", ["bbics_p_m3_m8.spice", "bbics_p_m3_ng8.spice", "bbics_p_m3_ng4_m2.spice"])
def test_m3_fingers_give_eight_single_trip_currents(threshold, name):
    _, single = threshold("bbics_p_single.spice")
    let, parts = threshold(name)
    assert parts["trip_ua"] == pytest.approx(8 * single["trip_ua"], rel=1e-12)
    assert parts["trip_ua"] == pytest.approx(162.3, abs=0.05)
    swing = hand.pmos_vsg_at(8 * single["trip_ua"], 1.2, 1.2)
    assert parts["swing_v"] == pytest.approx(swing, rel=1e-12)
    assert let == pytest.approx(parts["bp_cap_ff"] * swing / (strike.CHARGE_PER_LET * 1e15), rel=1e-12)


@pytest.mark.parametrize("name", ["bbics_p_no_m3.spice", "bbics_p_ratioed.spice", "bbics_p_ratioed_m2.spice"])
def test_bad_sensor_schematic_fails(threshold, name):
    with pytest.raises(hand.HandError):
        threshold(name)
