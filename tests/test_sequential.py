import re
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
