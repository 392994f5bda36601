# ==============================================================================
# test_chain.py             delay chain extraction
# ==============================================================================
import pathlib

import numpy as np
import pytest

from ormatch import chain, waves

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 3.2e-9


def square(time, delay, period=PERIOD, edge=60e-12, vdd=1.2):
    """Trapezoid clock that rises at delay plus every period."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def taps_for(delays, stop=20e-9, step=7e-12):
    time = np.arange(0, stop, step)
    return time, [waves.crossings(time, square(time, delay), 0.6, "rising") for delay in delays]


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Chain delay
# ------------------------------------------------------------------------------

def test_chain_of_segments_gives_known_delay_in_periods():
    # eight segments of 0.8 ns add up to 6.4 ns, two periods
    time, taps = taps_for([0.1e-9 + 0.8e-9 * k for k in range(9)], stop=30e-9)
    delay = chain.chain_delay(taps, 4e-9, PERIOD)
    assert chain.in_periods(delay, PERIOD) == pytest.approx(2.0, abs=1e-3)


def test_segment_takes_the_edge_it_launched():
    # the output edge of the previous input edge arrives after the launch
    time, (first, second) = taps_for([0.1e-9, 0.1e-9 + 0.5e-9])
    assert chain.segment_delay(first, second, 3.0e-9, PERIOD) == pytest.approx(0.5e-9, abs=1e-12)
    # taps given in the wrong order read as the rest of the period
    assert chain.segment_delay(second, first, 3.0e-9, PERIOD) == pytest.approx(2.7e-9, abs=1e-12)


def test_segment_without_an_output_edge_within_a_period_fails():
    time, (first,) = taps_for([0.1e-9])
    late = np.array([first[0] + 1.1 * PERIOD])
    with pytest.raises(chain.ExtractionError):
        chain.segment_delay(first, late, 0.0, PERIOD)


def test_missing_tap_or_edge_fails():
    time, taps = taps_for([0.1e-9, 0.6e-9])
    with pytest.raises(chain.ExtractionError):
        chain.chain_delay(taps[:1], 0.0, PERIOD)
    with pytest.raises(chain.ExtractionError):
        chain.segment_delay(taps[0], np.array([]), 0.0, PERIOD)
    with pytest.raises(chain.ExtractionError):
        chain.segment_delay(taps[0], taps[1], 1.0, PERIOD)


def test_recorded_taps_case():
    # taps.txt holds c0 and c16 of a chain 1.5 periods long, 2 ps steps
    data = np.loadtxt(CASES / "chain_taps.txt", skiprows=1)
    first = waves.crossings(data[:, 0], data[:, 1], 0.6, "rising")
    last = waves.crossings(data[:, 0], data[:, 2], 0.6, "rising")
    # a 1.5 period chain is split in three segments of half a period each
    middle = first + 0.75 * PERIOD
    delay = chain.chain_delay([first, middle, last], 1e-9, PERIOD)
    assert chain.in_periods(delay, PERIOD) == pytest.approx(1.5, abs=2e-3)


# ------------------------------------------------------------------------------
# Lock point, worst value, match and clock to q
# ------------------------------------------------------------------------------

def test_lock_point_interpolation():
    points = [0.0, 0.3, 0.6, 0.9, 1.2]
    periods = [1.5, 1.7, 2.1, 2.3, 2.4]
    assert chain.interpolate(points, periods, 2.0) == pytest.approx(0.525)
    with pytest.raises(chain.ExtractionError):
        chain.interpolate(points, periods, 2.6)
    with pytest.raises(chain.ExtractionError):
        chain.interpolate(points[::-1], periods, 2.0)


def test_largest_magnitude_in_both_orders():
    assert chain.largest_magnitude([0.4, -1.2, 0.9]) == -1.2
    assert chain.largest_magnitude([0.9, -1.2, 0.4]) == -1.2
    assert chain.largest_magnitude([1.3, -0.2]) == 1.3
    assert chain.largest_magnitude([-0.2, 1.3]) == 1.3
    with pytest.raises(chain.ExtractionError):
        chain.largest_magnitude([])


def test_match_sign_and_scale():
    assert chain.match_pct(202e-12, 200e-12) == pytest.approx(1.0)
    assert chain.match_pct(200e-12, 202e-12) == pytest.approx(-0.990, abs=1e-3)
    with pytest.raises(chain.ExtractionError):
        chain.match_pct(1e-12, 0.0)


def test_clock_to_q_takes_the_worst_edge():
    clock = np.array([1e-9, 4.2e-9, 7.4e-9])
    assert chain.clock_to_q(clock, [1.09e-9, 4.33e-9, 7.5e-9], PERIOD) == pytest.approx(130e-12)
    assert chain.clock_to_q(clock, [1.13e-9, 4.29e-9, 7.5e-9], PERIOD) == pytest.approx(130e-12)
    with pytest.raises(chain.ExtractionError):
        chain.clock_to_q(clock, [], PERIOD)
    with pytest.raises(chain.ExtractionError):
        chain.clock_to_q(clock, [3.0e-9], PERIOD)
