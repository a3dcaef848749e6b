import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mesa_bulk import characterise, ngspice
from mesa_bulk.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
INV_MB = characterise.CELLS["INV_MB"]


def ramp(times, start, stop, low, high):
    return np.interp(times, [start, stop], [low, high])


# kit conventions

def test_index_values_are_the_kits(pdk_root):
    text = (pdk_root / KIT_LIB).read_text()
    template = re.search(r"lu_table_template \(TIMING_DELAY_7x7ds1\) \{(.*?)\}", text, re.S)[1]
    first = [float(value) for value in re.search(r'index_1 \("([^"]*)"\)', template)[1].split(",")]
    second = [float(value) for value in re.search(r'index_2 \("([^"]*)"\)', template)[1].split(",")]
    assert list(characterise.SLEWS_NS) == first
    assert list(characterise.LOADS_PF) == second
    assert 'slew_lower_threshold_pct_rise : 20' in text and 'slew_upper_threshold_pct_rise : 80' in text
    assert (characterise.SLEW_LOW, characterise.SLEW_HIGH, characterise.DELAY_POINT) == (0.2, 0.8, 0.5)


def test_ramp_covers_the_slew_between_20_and_80_percent():
    times = np.linspace(0, 1e-9, 100001)
    source = ramp(times, 0.1e-9, 0.1e-9 + characterise.ramp_s(0.174), 0.0, 1.2)
    low = characterise.only_crossing(times, source, 0.24, True, "ramp")
    high = characterise.only_crossing(times, source, 0.96, True, "ramp")
    assert high - low == pytest.approx(0.174e-9, rel=1e-4)


@pytest.fixture
def pdk_root():
    import os
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root)


# crossing picks

def test_crossings_in_both_senses():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(characterise.crossings(times, values, 0.5, True)) == [0.5, 2.5]
    assert list(characterise.crossings(times, values, 0.5, False)) == [1.5, 3.5]


def test_a_second_crossing_is_refused():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 1.0])
    with pytest.raises(CharacteriseError, match="2 times"):
        characterise.only_crossing(times, values, 0.5, True, "glitch")


def test_an_edge_that_never_crosses_fails():
    times = np.linspace(0, 1e-9, 11)
    flat = np.full_like(times, 0.55)
    with pytest.raises(CharacteriseError, match="0 times"):
        characterise.edge_figures(times, ramp(times, 0, 0.5e-9, 0, 1.2), flat, 1.2, True, False, "stuck")


@pytest.mark.parametrize("rising_out", [True, False])
def test_delay_and_transition_of_each_edge(rising_out):
    # input rises over 0 to 100 ps; output moves between 100 and 200 ps, so the 50 percent points
    # lie 100 ps apart and the output's 20 to 80 percent take 60 ps
    times = np.linspace(0, 400e-12, 40001)
    source = ramp(times, 0, 100e-12, 0.0, 1.2)
    low, high = (0.0, 1.2) if rising_out else (1.2, 0.0)
    output = ramp(times, 100e-12, 200e-12, low, high)
    delay, transition = characterise.edge_figures(times, source, output, 1.2, True, rising_out, "edge")
    assert delay == pytest.approx(100e-12, rel=1e-6)
    assert transition == pytest.approx(60e-12, rel=1e-6)
    with pytest.raises(CharacteriseError):
        characterise.edge_figures(times, source, output, 1.2, True, not rising_out, "wrong sense")


def test_a_delay_before_the_input_is_negative():
    times = np.linspace(0, 400e-12, 40001)
    source = ramp(times, 0, 300e-12, 0.0, 1.2)
    output = ramp(times, 100e-12, 120e-12, 1.2, 0.0)
    delay, _ = characterise.edge_figures(times, source, output, 1.2, True, False, "early")
    assert delay == pytest.approx(110e-12 - 150e-12, rel=1e-6)


# worst picks

def figures_at(value):
    return {("A", "Y"): {"cell_rise": [value] * 7, "cell_fall": [value] * 7}}, {"A": {"rise": 1, "fall": 1}}


@pytest.mark.parametrize("low_first", [True, False])
def test_the_slower_side_state_is_kept(low_first):
    slower, faster = figures_at(0.3), figures_at(0.2)
    rows = {}
    for slew in characterise.SLEWS_NS:
        pair = [((slew, False), slower if low_first else faster), ((slew, True), faster if low_first else slower)]
        rows.update(pair)
    merged = characterise.merge(rows, "A", "Y")
    assert all(value == 0.3 for row in merged.cell_rise for value in row)
    assert all(value == 0.3 for row in merged.cell_fall for value in row)


def tables_with(value):
    tables = characterise.Tables()
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        setattr(tables, name, [[value] * 7 for _ in range(7)])
    return tables


def test_spread_just_inside_and_just_past_the_limit():
    table = 0.2     # ns, so 3 percent is 6 ps, above the 2 ps floor
    tables = {("A0", "Y0"): tables_with(table), ("A1", "Y1"): tables_with(table)}
    inside = {("A0", "Y0"): {"cell_rise": [table * 1.0299]}, ("A1", "Y1"): {"cell_rise": [table]}}
    past = {("A0", "Y0"): {"cell_rise": [table]}, ("A1", "Y1"): {"cell_rise": [table * 1.0301]}}
    cell = characterise.CELLS["SLICE2_PSBBICS_P"]
    corner = characterise.corners()["tt"]
    assert characterise.spread_check(cell, corner, inside, tables) == pytest.approx(0.9967, abs=1e-3)
    with pytest.raises(CharacteriseError, match="A1->Y1 cell_rise"):
        characterise.spread_check(cell, corner, past, tables)


def test_spread_floor_of_two_ps():
    assert characterise.spread_share(0.0119, 0.01) < 1
    assert characterise.spread_share(0.0121, 0.01) > 1


# inputs

@pytest.mark.parametrize("case, message", [("garbled_netlist.spice", "no .subckt INV_MB"),
                                           ("ports_swapped.spice", "ports are"),
                                           ("no_devices.spice", "no transistor"),
                                           ("missing.spice", "netlist missing")])
def test_bad_netlists_fail(case, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_netlist(CASES / case, INV_MB)


def test_unknown_cell_lists_the_known_ones():
    with pytest.raises(CharacteriseError, match="nokit.*INV_MB, PSTR"):
        characterise.find_cell("nokit")
    assert characterise.find_cell("inv_mb") is INV_MB


def test_short_raw_file_fails(tmp_path):
    # a raw file cut off after four of its six numbers
    header = ("Title: cut short\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
              "Variables:\n\t0\ttime\ttime\n\t1\tv(y)\tvoltage\nBinary:\n")
    path = tmp_path / "short.raw"
    path.write_bytes(header.encode() + np.array([0, 0.1, 1e-9, 0.2], dtype="<f8").tobytes())
    with pytest.raises(ngspice.SpiceError, match="holds 4 numbers, expected 2 x 3"):
        ngspice.read_raw(path)
    path.write_bytes(header.replace("Binary:", "Values:").encode())
    with pytest.raises(ngspice.SpiceError, match="not a binary raw file"):
        ngspice.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="no raw file"):
        ngspice.read_raw(tmp_path / "timing.raw")


def test_leakage_log_with_a_state_missing_fails():
    log = "leakage 0 1.0E-11\nleakage 2 3.0E-11\n"
    with pytest.raises(CharacteriseError, match="2 states, expected 3"):
        characterise.read_leakage(log, [{}, {}, {}])


def test_states_in_gray_order_and_sampled_for_wide_cells():
    found = characterise.states(characterise.CELLS["SLICE2_PSBBICS_P"])
    assert found == [{"A0": 0, "A1": 0}, {"A0": 1, "A1": 0}, {"A0": 1, "A1": 1}, {"A0": 0, "A1": 1}]
    wide = characterise.states(characterise.CELLS["SLICE10_PSBBICS_P"])
    assert len(wide) == 12 and wide[1] == {f"A{i}": 1 for i in range(10)}


def test_a_cell_that_borrows_needs_its_lender_first():
    ordered = characterise.with_lenders([characterise.CELLS["SLICE10_PSBBICS_P"]])
    assert [cell.name for cell in ordered] == ["SLICE2_PSBBICS_P", "SLICE10_PSBBICS_P"]


# one point against a second simulation written apart from the characteriser

@pytest.fixture(scope="module")
def inv_mb_netlist():
    path = ROOT / "build" / "extracted" / "INV_MB.spice"
    if not path.is_file():
        result = subprocess.run(["signoff", "extract", "signoff/mesa_bulk.toml", "INV_MB"], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return path


def second_simulation(netlist, folder):
    corner = characterise.corners()["tt"]
    deck = (CASES / "second_inv_mb.sp").read_text()
    deck = deck.replace("MODELS", ngspice.model_lines(corner.process, corner.temp))
    deck = deck.replace("NETLIST", str(netlist))
    log = ngspice.run(deck, folder, "second")
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M))
    return {name: float(found[name]) for name in ("fall_delay", "rise_delay", "fall_slew", "rise_slew",
                                                     "rise_charge", "fall_charge")}


def test_table_point_and_pin_capacitance_against_ngspice_meas(inv_mb_netlist, tmp_path):
    corner = characterise.corners()["tt"]
    slew, load = 0.174, 0.0648
    figures, capacitance = characterise.timing_run(INV_MB, corner, inv_mb_netlist, slew, False, tmp_path / "ours",
                                                   loads=(load,))
    ours = {name: values[0] for name, values in figures[("A", "Y")].items()}
    second = second_simulation(inv_mb_netlist, tmp_path / "second")

    # rise with rise and fall with fall, within 1 percent; the two edges differ by about 20 percent
    assert ours["cell_fall"] == pytest.approx(second["fall_delay"] * 1e9, rel=0.01)
    assert ours["cell_rise"] == pytest.approx(second["rise_delay"] * 1e9, rel=0.01)
    assert ours["fall_transition"] == pytest.approx(second["fall_slew"] * 1e9, rel=0.01)
    assert ours["rise_transition"] == pytest.approx(second["rise_slew"] * 1e9, rel=0.01)
    assert abs(ours["cell_rise"] / ours["cell_fall"] - 1) > 0.05
    assert abs(ours["rise_transition"] / ours["fall_transition"] - 1) > 0.05

    # charge over the swing, both edges
    assert capacitance["A"]["rise"] == pytest.approx(second["rise_charge"] / 1.2, rel=0.01)
    assert capacitance["A"]["fall"] == pytest.approx(-second["fall_charge"] / 1.2, rel=0.01)
    assert 2e-15 < capacitance["A"]["rise"] < 4e-15


def test_energy_of_one_cycle_against_a_hand_sum(inv_mb_netlist, tmp_path):
    # The characteriser books the load's CV2 against the rising output. Adding it back to the sum
    # of both edges must give what the supplies deliver over the cycle, less rest power; a load
    # twice as large must add exactly one more CV2 of 1.2 V on 23.4 fF (33.7 fJ) to that sum.
    corner = characterise.corners()["tt"]
    figures, _ = characterise.timing_run(INV_MB, corner, inv_mb_netlist, 0.0186, False, tmp_path,
                                         loads=(0.0234, 0.0468))
    energy = figures[("A", "Y")]
    first = energy["rise_power"][0] + energy["fall_power"][0] + 0.0234 * 1.44
    second = energy["rise_power"][1] + energy["fall_power"][1] + 0.0468 * 1.44
    assert second - first == pytest.approx(0.0234 * 1.44, rel=0.05)
    assert 0.001 < energy["rise_power"][0] + energy["fall_power"][0] < 0.01


@pytest.mark.parametrize("name, slew, loads, fixed", [("INV_MB", 0.6408, characterise.LOADS_PF, 0.0005),
                                                      ("PSTR", 0.0186, (0.001,), 0.001)])
def test_step_control_against_a_fixed_fine_step(name, slew, loads, fixed, tmp_path, monkeypatch):
    # The breakpoint grid and 50 ps tails must give what a fixed fine step gives, well inside
    # signoff's 5 percent or 2 ps. INV_MB at 0.6408 ns had the largest error when the grid was
    # set up; PSTR's output falls about 0.3 ns after a fast ramp at 1 fF, which a grid ending
    # 0.2 ns after the ramp missed by 7.5 ps.
    cell = characterise.CELLS[name]
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        result = subprocess.run(["signoff", "extract", "signoff/mesa_bulk.toml", name], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    corner = characterise.corners()["tt"]
    ours, _ = characterise.timing_run(cell, corner, netlist, slew, False, tmp_path / "grid", loads=loads)
    monkeypatch.setattr(characterise, "grid_source", lambda plan, slew_ns: "* fixed step, no grid")
    monkeypatch.setattr(characterise, "COARSE_STEP_NS", fixed)
    fine, _ = characterise.timing_run(cell, corner, netlist, slew, False, tmp_path / "fixed", loads=loads)
    arc = (cell.arcs[0].pin, cell.arcs[0].output)
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        for got, reference in zip(ours[arc][kind], fine[arc][kind]):
            assert abs(got - reference) <= max(0.01 * reference, 0.001), kind


def test_extract_that_writes_no_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run", lambda *args, **options: subprocess.CompletedProcess(args, 0, "", ""))
    with pytest.raises(CharacteriseError, match="wrote no"):
        characterise.extract(["INV_MB"], to=tmp_path / "extracted")


def test_analog_pins_against_small_signal_admittance(tmp_path):
    # the slices' BP and VG capacitances are not simulated again by signoff, so a second simulation
    # (the imaginary part of each pin's admittance at its rest level) stands beside the 50 mV step
    cell = characterise.CELLS["SLICE2_PSBBICS_P"]
    corner = characterise.corners()["tt"]
    netlist = ROOT / "build" / "extracted" / f"{cell.name}.spice"
    if not netlist.is_file():
        result = subprocess.run(["signoff", "extract", "signoff/mesa_bulk.toml", cell.name], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    _, _, analog = characterise.static_runs(cell, corner, netlist, tmp_path / "ours")
    log = ngspice.run(characterise.leakage_deck(cell, corner, netlist, characterise.states(cell)[:1]),
                      tmp_path / "rest", "rest")
    rest = characterise.read_leakage(log, [{}])[1]["BP"]
    found = {}
    for pin, drive in (("BP", (1, 0)), ("VG", (0, 1))):
        deck = (CASES / "second_analog.sp").read_text().format(
            models=ngspice.model_lines(corner.process, corner.temp), netlist=netlist, rest=rest,
            bp_ac=drive[0], vg_ac=drive[1])
        text = ngspice.run(deck, tmp_path / pin, "ac")
        found[pin] = float(re.search(rf"^result {pin.lower()}_c (\S+)", text, re.M)[1])
    assert analog["BP"] == pytest.approx(found["BP"], rel=0.1)
    assert analog["VG"] == pytest.approx(found["VG"], rel=0.1)
    assert analog["BP"] > 3 * analog["VG"]
