import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mesa_bulk import characterise, ngspice, sequential
from mesa_bulk.sequential import SequentialError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sequential"


# bisection

def threshold_judge(thresholds, calls=None):
    def passes(values):
        if calls is not None:
            calls.append(list(values))
        return [value >= thresholds[index % len(thresholds)] for index, value in enumerate(values)]
    return passes


def test_bisection_finds_each_point_to_its_resolution():
    thresholds = [0.1234, -0.4321]
    calls = []
    found = sequential.bisect(threshold_judge(thresholds, calls), [-1.5, -1.5], [1.5, 1.5], steps=9)
    assert len(calls) == 10
    for value, threshold in zip(found, thresholds):
        assert threshold <= value <= threshold + 3.0 / 2 ** 9


def test_bisection_never_reports_its_own_limit():
    # a judge that never fails would otherwise walk down to the low end
    with pytest.raises(SequentialError, match="point 0 passes at the low end"):
        sequential.bisect(lambda values: [True] * len(values), [-1.5], [1.5])
    with pytest.raises(SequentialError, match="point 1 fails at the high end"):
        sequential.bisect(threshold_judge([0.0, 1.6]), [-1.5, -1.5], [1.5, 1.5])


@pytest.mark.parametrize("threshold", [1.4999, -1.4999])
def test_bisection_just_inside_either_end(threshold):
    found = sequential.bisect(threshold_judge([threshold]), [-1.5], [1.5], steps=12)
    assert threshold <= found[0] <= threshold + 3.0 / 2 ** 12


@pytest.mark.parametrize("threshold, message", [(1.5001, "fails at the high end"), (-1.5001, "passes at the low end")])
def test_bisection_just_past_either_end(threshold, message):
    with pytest.raises(SequentialError, match=message):
        sequential.bisect(threshold_judge([threshold]), [-1.5], [1.5])


# verdicts on made-up waveforms

def columns_for(q_levels, clock_at=sequential.EDGE_NS * 1e-9):
    times = np.linspace(0, 12e-9, 12001)
    q = np.interp(times, *zip(*q_levels))
    clk = np.where(times < clock_at, 0.0, 1.2)
    return times, {"time": times, "q_0": q, "clk_0": clk}


KIND = {kind.name: kind for kind in sequential.KINDS}
EDGE = sequential.EDGE_NS * 1e-9


@pytest.mark.parametrize("late, met", [(0.099e-9, True), (0.101e-9, False)])
def test_push_out_just_inside_and_past(late, met):
    # reference clock-to-Q 1 ns, so up to 1.1 ns passes
    fall = EDGE + 1.0e-9 + late
    times, columns = columns_for([(0, 1.2), (fall - 1e-12, 1.2), (fall + 1e-12, 0.0), (12e-9, 0.0)])
    assert sequential.verdict(KIND["setup_rise"], times, columns, 0, 1.2, reference_s=1.0e-9)[0] is met


@pytest.mark.parametrize("dip, met", [(1.2 * 0.901, True), (1.2 * 0.899, False)])
def test_hold_window_just_inside_and_past(dip, met):
    times, columns = columns_for([(0, 1.2), (EDGE + 0.2e-9, 1.2), (EDGE + 0.3e-9, dip), (EDGE + 0.4e-9, 1.2),
                                  (12e-9, 1.2)])
    assert sequential.verdict(KIND["hold_rise"], times, columns, 0, 1.2)[0] is met


def test_q_low_before_the_test_fails():
    times, columns = columns_for([(0, 0.0), (12e-9, 0.0)])
    with pytest.raises(SequentialError, match="not high"):
        sequential.verdict(KIND["setup_fall"], times, columns, 0, 1.2)


def test_q_that_falls_but_comes_back_is_no_clear():
    times, columns = columns_for([(0, 1.2), (EDGE + 0.2e-9, 1.2), (EDGE + 0.3e-9, 0.0), (EDGE + 1e-9, 0.0),
                                  (EDGE + 1.2e-9, 1.2), (12e-9, 1.2)])
    assert sequential.verdict(KIND["hold_fall"], times, columns, 0, 1.2) == (False, None)


# stimuli

def test_pulse_below_its_ramp_is_a_triangle():
    stimulus = sequential.Stimulus()
    stimulus.pulse("SET", 5e-9, 0.5e-9, 1e-9)
    points = stimulus.points["SET"][1:]
    times = np.array([time for time, _ in points])
    levels = np.array([level for _, level in points])
    assert levels.max() == pytest.approx(0.75)
    fine = np.linspace(times[0], times[-1], 100001)
    wave = np.interp(fine, times, levels)
    up = characterise.crossings(fine, wave, 0.5, True)[0]
    down = characterise.crossings(fine, wave, 0.5, False)[0]
    assert down - up == pytest.approx(0.5e-9, rel=1e-3)


@pytest.mark.parametrize("kind", sequential.KINDS, ids=lambda kind: kind.name)
def test_constrained_edge_lies_on_the_named_side(kind):
    stimulus = sequential.constraint_stimulus(kind, 0.3, 0.0186, 0.0186)
    times, levels = zip(*stimulus.points[kind.pin])
    middle = (times[-2] + times[-1]) / 2
    expected = EDGE - 0.3e-9 if kind.before else EDGE + 0.3e-9
    assert middle == pytest.approx(expected, abs=1e-15)
    assert levels[-1] == (1.0 if kind.rising else 0.0)


def test_an_edge_before_the_last_one_is_refused():
    stimulus = sequential.prologue(q_high=True, clr_high=True)
    with pytest.raises(SequentialError, match="comes before"):
        stimulus.edge("SET", 1.1e-9, 1e-10, 1.0)


# every kind on a made-up latch

def last_middle(points):
    """Middle of the last ramp of a pin's (time, share) corners."""
    (start, _), (stop, _) = points[-2:]
    return (start + stop) / 2


def wave(times, points, vdd=1.2):
    corners, levels = zip(*points)
    return np.interp(times, corners, levels) * vdd


def q_falling_at(times, fall, vdd=1.2):
    if fall is None:
        return np.full_like(times, vdd)
    return np.interp(times, [fall - 10e-12, fall + 10e-12], [vdd, 0.0])


class MadeUpLatch:
    """Stands in for ngspice in a constraint search.

    Q falls 0.3 ns after the clock edge where the kind's edge lies at or past its point's
    threshold, or, for a kind whose Q must stay, falls only where the edge lies short of it.
    Within 0.1 ns past a threshold a clearing Q comes up to 10 percent late.
    """

    def __init__(self, kind, thresholds_ns):
        self.kind, self.thresholds = kind, thresholds_ns

    def offset_ns(self, stimulus):
        clock = last_middle(stimulus.points["CLK"])
        edge = last_middle(stimulus.points[self.kind.pin])
        return (clock - edge if self.kind.before else edge - clock) * 1e9

    def __call__(self, netlist, corner, stimuli, loads, folder, title, grid=None, observe_ns=None, step_ns=None):
        times = np.linspace(0, stimuli[0].last + 2.5e-9, 24001)
        columns = {"time": times}
        for index, stimulus in enumerate(stimuli):
            threshold = self.thresholds[index % len(self.thresholds)]
            offset = self.offset_ns(stimulus)
            clock = last_middle(stimulus.points["CLK"])
            if self.kind.changes:
                late = 0.1 * min(max((threshold + 0.1 - offset) / 0.1, 0.0), 1.0)
                fall = clock + 0.3e-9 * (1 + late) if offset >= threshold else None
            else:
                fall = None if offset >= threshold else clock + 0.3e-9
            columns[f"q_{index}"] = q_falling_at(times, fall)
            columns[f"clk_{index}"] = wave(times, stimulus.points["CLK"])
        return columns


CORNER = characterise.Corner("tt", "tt", 1.2, 27.0, {})
RESOLUTION_NS = 3.0 / 2 ** sequential.STEPS
THRESHOLDS_NS = [-0.61 + 0.0731 * index for index in range(16)]


@pytest.mark.parametrize("order", ["rising", "falling"])
@pytest.mark.parametrize("kind", sequential.KINDS, ids=lambda kind: kind.name)
def test_every_point_of_each_kind_finds_its_own_threshold(kind, order, monkeypatch):
    thresholds = THRESHOLDS_NS if order == "rising" else THRESHOLDS_NS[::-1]
    monkeypatch.setattr(sequential, "run", MadeUpLatch(kind, thresholds))
    table, runs = sequential.constraint(kind, "unused.spice", CORNER, "unused")
    found = [value for row in table for value in row]
    assert runs == 1 + sequential.STEPS
    for value, threshold in zip(found, thresholds):
        assert threshold <= value <= threshold + RESOLUTION_NS


@pytest.mark.parametrize("kind", sequential.KINDS, ids=lambda kind: kind.name)
def test_a_kind_that_never_fails_is_refused(kind, monkeypatch):
    # every offset in the search passes, so the low end would otherwise come out as the constraint
    monkeypatch.setattr(sequential, "run", MadeUpLatch(kind, [sequential.OFFSETS_NS[0] - 0.5] * 16))
    with pytest.raises(SequentialError, match="passes at the low end"):
        sequential.constraint(kind, "unused.spice", CORNER, "unused")


@pytest.mark.parametrize("kind", sequential.KINDS, ids=lambda kind: kind.name)
def test_a_kind_that_never_passes_is_refused(kind, monkeypatch):
    monkeypatch.setattr(sequential, "run", MadeUpLatch(kind, [sequential.OFFSETS_NS[1] + 0.5] * 16))
    message = "Q does not fall at the relaxed offset" if kind.changes else "fails at the high end"
    with pytest.raises(SequentialError, match=message):
        sequential.constraint(kind, "unused.spice", CORNER, "unused")


@pytest.mark.parametrize("kind", [kind for kind in sequential.KINDS if kind.changes], ids=lambda kind: kind.name)
@pytest.mark.parametrize("late, met", [(0.099e-9, True), (0.101e-9, False)])
def test_push_out_of_each_changing_kind_just_inside_and_past(kind, late, met):
    fall = EDGE + 1.0e-9 + late
    times, columns = columns_for([(0, 1.2), (fall - 1e-12, 1.2), (fall + 1e-12, 0.0), (12e-9, 0.0)])
    assert sequential.verdict(kind, times, columns, 0, 1.2, reference_s=1.0e-9)[0] is met


@pytest.mark.parametrize("kind", [kind for kind in sequential.KINDS if not kind.changes], ids=lambda kind: kind.name)
@pytest.mark.parametrize("dip, met", [(1.2 * 0.901, True), (1.2 * 0.899, False)])
def test_held_window_of_each_kind_just_inside_and_past(kind, dip, met):
    times, columns = columns_for([(0, 1.2), (EDGE + 0.2e-9, 1.2), (EDGE + 0.3e-9, dip), (EDGE + 0.4e-9, 1.2),
                                  (12e-9, 1.2)])
    assert sequential.verdict(kind, times, columns, 0, 1.2)[0] is met


@pytest.mark.parametrize("deeper_first", [True, False])
def test_the_deeper_of_two_dips_decides(deeper_first):
    shallow, deep = 1.2 * 0.95, 1.2 * 0.85
    first, second = (deep, shallow) if deeper_first else (shallow, deep)
    times, columns = columns_for([(0, 1.2), (EDGE + 0.2e-9, 1.2), (EDGE + 0.3e-9, first), (EDGE + 0.4e-9, 1.2),
                                  (EDGE + 1.2e-9, 1.2), (EDGE + 1.3e-9, second), (EDGE + 1.4e-9, 1.2), (12e-9, 1.2)])
    assert sequential.verdict(KIND["removal"], times, columns, 0, 1.2)[0] is False


@pytest.mark.parametrize("level, met", [(0.119, True), (0.121, False)])
def test_a_cleared_q_must_end_within_ten_percent_of_ground(level, met):
    times, columns = columns_for([(0, 1.2), (EDGE + 0.3e-9, 1.2), (EDGE + 0.4e-9, level), (12e-9, level)])
    assert sequential.verdict(KIND["recovery"], times, columns, 0, 1.2, reference_s=1e-9)[0] is met


# pulse widths on a made-up latch

def pulse_width_of(times, points, high):
    """Width of the pulse under test at 50 percent, 0 where it does not get there."""
    after = times > sequential.READY_NS * 1e-9 + 1e-9
    level = wave(times[after], points, 1.0)
    up = characterise.crossings(times[after], level, 0.5, True)
    down = characterise.crossings(times[after], level, 0.5, False)
    if len(up) == 0 or len(down) == 0:
        return 0.0
    width = down[-1] - up[-1] if high else up[-1] - down[-1]
    return max(width, 0.0)


class MadeUpPulses:
    """Q ends at the level that a pulse sets once the pulse is at least its point's threshold wide."""

    def __init__(self, pin, table, thresholds_ns):
        self.pin, self.high, self.thresholds = pin, table == "rise_constraint", thresholds_ns

    def __call__(self, netlist, corner, stimuli, loads, folder, title, grid=None, observe_ns=None, step_ns=None):
        times = np.linspace(0, max(stimulus.last for stimulus in stimuli) + 2.5e-9, 40001)
        columns = {"time": times}
        for index, stimulus in enumerate(stimuli):
            width = pulse_width_of(times, stimulus.points[self.pin], self.high) * 1e9
            wide = width >= self.thresholds[index % len(self.thresholds)]
            ends_high = wide if self.pin == "SET" else not wide
            columns[f"q_{index}"] = np.full_like(times, 1.2 if ends_high else 0.0)
        return columns


@pytest.mark.parametrize("pin, table", sequential.PULSES)
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_pulse_widths_take_the_widest_side_state(pin, table, order, monkeypatch):
    sides = len(sequential.SET_SIDES) if pin == "SET" else 1
    thresholds = [0.05 + 0.021 * index for index in range(4 * sides)]
    thresholds = thresholds if order == "rising" else thresholds[::-1]
    monkeypatch.setattr(sequential, "run", MadeUpPulses(pin, table, thresholds))
    found, _ = sequential.pulse_width(pin, table, "unused.spice", CORNER, "unused")
    for slew, value in enumerate(found):
        widest = max(thresholds[slew * sides:(slew + 1) * sides])
        step = (sequential.ramp_s(sequential.CONSTRAINT_SLEWS_NS[slew]) * 1e9 + sequential.WIDTH_MARGIN_NS) / 2 ** sequential.STEPS
        assert widest <= value <= widest + step


def test_a_pulse_that_always_sets_q_is_refused(monkeypatch):
    monkeypatch.setattr(sequential, "run", MadeUpPulses("SET", "rise_constraint", [-1.0] * 16))
    with pytest.raises(SequentialError, match="passes at the low end"):
        sequential.pulse_width("SET", "rise_constraint", "unused.spice", CORNER, "unused")


@pytest.mark.parametrize("values, widest", [([1, 3, 2, 0, 5, 4], [3, 5]), ([3, 1, 2, 5, 0, 4], [3, 5])])
def test_widest_of_each_group(values, widest):
    assert sequential.widest(values, 3) == widest


# SET to Q from every side state on a made-up latch

class MadeUpArcs:
    """Q rises a fixed delay after SET's 50 percent point; the delay and energy depend on the side state."""

    def __init__(self, delays_ns, energies_pj):
        self.delays, self.energies = delays_ns, energies_pj

    def __call__(self, netlist, corner, stimuli, loads, folder, title, grid=None, observe_ns=None, step_ns=None):
        times = np.linspace(0, max(stimulus.last for stimulus in stimuli) + observe_ns * 1e-9, 60001)
        columns = {"time": times}
        for index, (stimulus, load) in enumerate(zip(stimuli, loads)):
            side = index // len(characterise.LOADS_PF)
            middle = last_middle(stimulus.points["SET"]) + self.delays[side] * 1e-9
            columns[f"set_{index}"] = wave(times, stimulus.points["SET"])
            columns[f"q_{index}"] = np.interp(times, [middle - 50e-12, middle + 50e-12], [0.0, 1.2])
            # the supply delivers the load's CV2 and the side state's own energy over 0.2 ns
            charge = (load * 1e-12 * 1.2 + self.energies[side] * 1e-12 / 1.2) / 0.2e-9
            columns[f"i(vsup_{index})"] = -np.where((times > middle - 0.1e-9) & (times < middle + 0.1e-9), charge, 0.0)
        return columns


@pytest.mark.parametrize("order", [1, -1])
def test_set_to_q_takes_the_slowest_side_state(order, monkeypatch):
    delays, energies = [0.10, 0.25, 0.15, 0.20][::order], [0.02, 0.01, 0.04, 0.03][::order]
    monkeypatch.setattr(sequential, "run", MadeUpArcs(delays, energies))
    found = sequential.arc_row("SET", "unused.spice", CORNER, "unused", 2)
    assert found["delay"] == pytest.approx([0.25] * 7, abs=1e-4)
    assert found["energy"] == pytest.approx([0.04] * 7, abs=1e-3)


# leakage

def settled_columns(middle_pw, end_pw, q=0.0):
    times = np.array([0.0, 0.5e-3, 1e-3])
    current = -np.array([end_pw, middle_pw, end_pw]) * 1e-12 / 1.2
    return {"time": times, "q_0": np.full(3, q), "i(vsup_0)": current,
            **{f"i(v{pin.lower()}_0)": np.zeros(3) for pin in sequential.INPUTS}}


@pytest.mark.parametrize("middle, settled", [(100.99, True), (101.01, False), (99.01, True), (98.99, False)])
def test_leakage_must_have_settled_within_one_percent(middle, settled):
    state = sequential.STATES[0]
    columns = settled_columns(middle, 100.0)
    if settled:
        assert sequential.settled_leakage(columns, 0, state, 1.2) == pytest.approx(100.0)
    else:
        with pytest.raises(SequentialError, match="not settled"):
            sequential.settled_leakage(columns, 0, state, 1.2)


def test_leakage_in_the_wrong_state_fails():
    with pytest.raises(SequentialError, match="Q ends at 1.200 V"):
        sequential.settled_leakage(settled_columns(100.0, 100.0, q=1.2), 0, sequential.STATES[0], 1.2)


# netlists

class NoPool:
    def submit(self, *args, **kwargs):
        raise AssertionError("a run was started")


@pytest.mark.parametrize("case, message", [("missing.spice", "netlist missing"), ("ports_swapped.spice", "ports are")])
def test_bad_netlists_fail_before_any_run(case, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        sequential.submit(NoPool(), CASES / case, CORNER, "unused")


def test_push_out_searches_take_the_fine_step(monkeypatch):
    steps = {}

    def record(kind):
        latch = MadeUpLatch(kind, THRESHOLDS_NS)

        def run(*args, step_ns=None, **options):
            steps.setdefault(kind.name, set()).add(step_ns)
            return latch(*args, **options)
        return run

    for kind in sequential.KINDS:
        monkeypatch.setattr(sequential, "run", record(kind))
        sequential.constraint(kind, "unused.spice", CORNER, "unused")
    assert steps == {kind.name: {sequential.PUSH_OUT_STEP_NS if kind.changes else sequential.COARSE_STEP_NS}
                     for kind in sequential.KINDS}


# one clock-to-Q and one setup point against a second simulation written apart from the characteriser

@pytest.fixture(scope="module")
def latch_netlist():
    path = ROOT / "build" / "extracted" / "ALARM_LATCH.spice"
    if not path.is_file():
        result = subprocess.run(["signoff", "extract", "signoff/mesa_bulk.toml", "ALARM_LATCH"], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return path


def second_simulation(name, netlist, folder):
    corner = characterise.corners()["tt"]
    deck = (CASES / f"{name}.sp").read_text()
    deck = deck.replace("MODELS", ngspice.model_lines(corner.process, corner.temp)).replace("NETLIST", str(netlist))
    log = ngspice.run(deck, folder, name)
    return {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}


def test_clock_to_q_against_ngspice_meas(latch_netlist, tmp_path):
    corner = characterise.corners()["tt"]
    second = second_simulation("clock_to_q", latch_netlist, tmp_path / "second")
    ours = sequential.arc_row("CLK", latch_netlist, corner, tmp_path / "ours", 1, loads=(0.0234,))
    assert second["q_before"] == pytest.approx(1.2, abs=0.01)
    assert ours["delay"][0] == pytest.approx(second["clock_to_q"] * 1e9, rel=0.01)
    assert ours["transition"][0] == pytest.approx(second["q_fall_slew"] * 1e9, rel=0.02)
    # The latch's internal energy is not simulated again by signoff. Q falls, so no load is charged,
    # and the rest power over the window is below 0.1 percent of it. SET to Q takes 1.8 times as much.
    assert ours["energy"][0] == pytest.approx(-second["supply_charge"] * 1.2 * 1e12, rel=0.03)


def test_setup_of_clr_rising_against_a_search_in_ngspice(latch_netlist, tmp_path):
    # The deck halves its offsets to 1.5 ps and ours to 5.9 ps, reporting the least offset that
    # passes, so ours lies at most one of its steps above the deck's, with 3 ps for the two
    # simulations. CLR falling needs about 90 ps more at this point, and a factor of 2 is far outside.
    corner = characterise.corners()["tt"]
    second = second_simulation("setup_clr", latch_netlist, tmp_path / "second")
    low, high = second["setup_low"] * 1e9, second["setup_high"] * 1e9
    assert -0.5 < low < high < 1.0
    found, _ = sequential.search(KIND["setup_rise"], latch_netlist, corner, tmp_path / "ours", [(0.51636, 0.51636)])
    assert low - 0.003 <= found[0] <= high + RESOLUTION_NS + 0.003


# Liberty and Verilog

def made_up_result(setup_rise, setup_fall, hold_rise, hold_fall):
    """A result whose every table point differs, with the given values at the checks' point (1, 1)."""
    def table(at_point, base):
        values = [[round(base + 0.01 * row + 0.001 * column, 6) for column in range(4)] for row in range(4)]
        values[1][1] = at_point
        return values

    arcs = {"delay": [[0.1 + 0.01 * row + 0.001 * column for column in range(7)] for row in range(7)],
            "transition": [[0.05] * 7 for _ in range(7)], "energy": [[0.01] * 7 for _ in range(7)]}
    constraints = {"setup_rise": table(setup_rise, 0.2), "setup_fall": table(setup_fall, 0.3),
                   "hold_rise": table(hold_rise, -0.1), "hold_fall": table(hold_fall, -0.05),
                   "recovery": table(0.123, 0.4), "removal": table(0.045, 0.05)}
    pulses = {("CLK", "rise_constraint"): [0.1, 0.2, 0.3, 0.4], ("CLK", "fall_constraint"): [0.11, 0.21, 0.31, 0.41],
              ("SET", "rise_constraint"): [0.12, 0.22, 0.32, 0.42]}
    capacitance = {pin: {"rise": 2e-15, "fall": 2.2e-15} for pin in sequential.INPUTS}
    return sequential.Result(CORNER, arcs, arcs, constraints, pulses, [300.0] * len(sequential.STATES),
                             capacitance, 1)


def liberty_of(result, folder):
    (folder / "ALARM_LATCH.lef").write_text("MACRO ALARM_LATCH\n  SIZE 10.56 BY 3.78 ;\nEND ALARM_LATCH\n")
    path = folder / "mesa_bulk_tt_1p20V_27C.lib"
    path.write_text(characterise.liberty_text([result], folder))
    return path


@pytest.mark.parametrize("rise_first", [True, False])
def test_specify_takes_the_larger_of_rise_and_fall(rise_first, tmp_path):
    larger, smaller = 0.456, 0.321
    setup = (larger, smaller) if rise_first else (smaller, larger)
    hold = (-0.012, -0.034) if rise_first else (-0.034, -0.012)
    path = liberty_of(made_up_result(*setup, *hold), tmp_path)
    values = sequential.liberty_values(path)
    assert values["setup"] == pytest.approx(larger) and values["hold"] == pytest.approx(-0.012)
    assert (values["recovery"], values["removal"]) == (pytest.approx(0.123), pytest.approx(0.045))
    assert (values["clock_high"], values["clock_low"], values["set_high"]) == (0.2, 0.21, 0.22)
    model = sequential.verilog_text(path)
    assert "$setuphold(posedge CLK, CLR, 0.456, -0.012);" in model
    assert "$recrem(negedge SET, posedge CLK, 0.123, 0.045);" in model


def test_liberty_of_the_latch_reads_back(tmp_path):
    from mesa_bulk import liberty

    path = liberty_of(made_up_result(0.4, 0.3, -0.1, -0.05), tmp_path)
    cell = liberty.read(path).cells["ALARM_LATCH"]
    assert cell.attributes["area"] == "39.9168"
    groups = {(pin, timing.related_pin, timing.attributes["timing_type"]): sorted(timing.tables)
              for pin, found in cell.pins.items() for timing in found.timing}
    assert groups == {
        ("Q", "CLK", "rising_edge"): ["cell_fall", "fall_transition"],
        ("Q", "SET", "preset"): ["cell_rise", "rise_transition"],
        ("CLR", "CLK", "setup_rising"): ["fall_constraint", "rise_constraint"],
        ("CLR", "CLK", "hold_rising"): ["fall_constraint", "rise_constraint"],
        ("SET", "CLK", "recovery_rising"): ["fall_constraint"],
        ("SET", "CLK", "removal_rising"): ["fall_constraint"],
        ("CLK", "CLK", "min_pulse_width"): ["fall_constraint", "rise_constraint"],
        ("SET", "SET", "min_pulse_width"): ["rise_constraint"]}
    assert cell.pins["CLK"].attributes["clock"] == "true"


def test_verilog_of_a_liberty_file_without_the_latch_fails():
    with pytest.raises(SequentialError, match="no cell ALARM_LATCH"):
        sequential.verilog_text(ROOT / "tests" / "cases" / "liberty" / "cells.lib")
