# ==============================================================================
# test_stability.py         loop bound, detector gain and hunting
# ==============================================================================

import math

import numpy as np
import pytest

from model import stability


@pytest.mark.parametrize("latency, expected", [(1, 1.0), (5, 0.285)])
def test_bound_known_answers(latency, expected):
    assert stability.bound(latency) == pytest.approx(expected, abs=5e-4)


@pytest.mark.parametrize("latency", [1, 2, 3, 5, 6, 9])
def test_bound_against_polynomial_roots(latency):
    limit = stability.bound(latency)
    assert stability.numeric_bound(latency) == pytest.approx(limit, rel=1e-6)
    assert stability.largest_root(latency, 0.98 * limit) < 1.0
    assert stability.largest_root(latency, 1.02 * limit) > 1.0


def test_root_on_the_circle_at_the_expected_frequency():
    latency = 6
    roots = np.roots(stability.polynomial(latency, stability.bound(latency)))
    edge = roots[np.argmin(np.abs(np.abs(roots) - 1.0))]
    assert abs(np.angle(edge)) == pytest.approx(math.pi / (2 * latency + 1), rel=1e-6)


def test_bad_latency_fails():
    for latency in (0, 2.5, -1):
        with pytest.raises(stability.StabilityError, match="latency"):
            stability.bound(latency)


def test_detector_gain_is_four_at_twenty_ps():
    assert stability.detector_gain(20.0) == pytest.approx(3.989, abs=1e-3)
    assert stability.detector_gain(40.0) == pytest.approx(3.989 / 2, abs=1e-3)
    with pytest.raises(stability.StabilityError, match="spread"):
        stability.detector_gain(0.0)


def test_hunting_of_a_hard_relay_is_the_describing_function_answer():
    # ideal relay of slew s with bound g: A = 4 s / (pi g), 66 ps at d = 6 and K = 1/8
    hunting = stability.hunting_ps(6, 0.125, 1e-3)
    assert hunting == pytest.approx(4 * 12.5 / (math.pi * stability.bound(6)), rel=1e-3)
    assert hunting == pytest.approx(66.0, abs=0.5)


def test_hunting_falls_with_spread_and_stops_when_linear():
    wide = stability.hunting_ps(6, 0.125, 40.0)
    narrow = stability.hunting_ps(6, 0.125, 10.0)
    assert narrow > wide > 0
    # K G below the bound: no limit cycle
    assert stability.hunting_ps(6, 0.125, 500.0) == 0.0


def test_summary_evaluates_both_codes_in_either_order():
    steps = {"steepest": -39.2, "flattest": 15.5}
    first = stability.summary(6, 0.125, 20.0, steps)
    second = stability.summary(6, 0.125, 20.0, dict(reversed(list(steps.items()))))
    assert first == second
    assert first["effective_gain_steepest"] > first["effective_gain_flattest"] > first["effective_gain"]
    assert first["slew_ps_per_word"] == pytest.approx(12.5)
    assert first["jitter_slope_ps_per_word"] == pytest.approx(8.04, abs=0.01)


def test_low_table_slew_against_the_jitter_slope():
    # a table 20 % short leaves K = 3/32 below the slope of 0.5 UIpp at 1 MHz, and K = 7/64 above it
    slope = stability.jitter_slope_ps_per_word()
    assert stability.low_table_slew_ps_per_word(3 / 32) == pytest.approx(7.5)
    assert stability.low_table_slew_ps_per_word(7 / 64) == pytest.approx(8.75)
    assert stability.low_table_slew_ps_per_word(3 / 32) < slope < stability.low_table_slew_ps_per_word(7 / 64)
    summary = stability.summary(5, 7 / 64, 20.0)
    assert summary["low_table_slew_ps_per_word"] == pytest.approx(0.8 * summary["slew_ps_per_word"])


def test_command_line_prints_the_bound(capsys):
    assert stability.main(["--latency", "5", "--gain", "0.09375", "--spread-ps", "20"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["bound"]) == pytest.approx(0.2846, abs=1e-4)
    assert float(lines["effective_gain"]) == pytest.approx(0.09375 * 3.989, rel=1e-3)


def test_command_line_without_latency_fails():
    with pytest.raises(SystemExit):
        stability.main(["--gain", "0.1"])
