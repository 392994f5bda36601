# ==============================================================================
# test_phase.py              phase delay measurement
# ==============================================================================

import numpy as np
import pytest

from ormatch import phase

PERIOD = 3.2e-9


def square(time, delay, period=PERIOD, edge=50e-12):
    """Rail-to-rail clock with linear edges, first rising edge at delay."""
    phase_time = np.mod(time - delay, period)
    rise = np.clip(phase_time / edge, 0, 1)
    fall = np.clip((phase_time - period / 2) / edge, 0, 1)
    wave = np.where(phase_time < period / 2, rise, 1 - fall)
    return np.where(time < delay, 0.0, wave)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_falling_table():
    delays = 5000.0 - 20.0 * np.arange(64)
    result = phase.figures(delays)
    assert result["range_ui"] == pytest.approx(63 * 20 / 800)
    assert result["direction"] == -1
    assert result["step_max_ps"] == pytest.approx(20)
    assert result["step_min_ps"] == pytest.approx(20)


def test_figures_rising_table_catches_factor_two():
    delays = 4000.0 + 40.0 * np.arange(64)
    result = phase.figures(delays)
    assert result["direction"] == 1
    assert result["range_ui"] == pytest.approx(3.15)
    assert result["step_max_ps"] == pytest.approx(40)


@pytest.mark.parametrize("steps", [[10.0, 30.0, 20.0], [30.0, 10.0, 20.0], [20.0, 30.0, 10.0]])
def test_figures_unequal_steps_any_order(steps):
    delays = np.concatenate([[1000.0], 1000.0 - np.cumsum(steps)])
    result = phase.figures(delays)
    assert result["step_max_ps"] == pytest.approx(30)
    assert result["step_min_ps"] == pytest.approx(10)
    assert result["range_ui"] == pytest.approx(60 / 800)


def test_figures_non_monotonic_is_negative():
    delays = np.array([1000.0, 980.0, 985.0, 950.0])
    result = phase.figures(delays)
    assert result["direction"] == -1
    assert result["step_min_ps"] == pytest.approx(-5)
    assert result["step_max_ps"] == pytest.approx(35)


@pytest.mark.parametrize("delays", [[], [1000.0], [1000.0, np.nan, 980.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_figures_garbled(delays):
    with pytest.raises(phase.MeasurementError):
        phase.figures(np.array(delays, dtype=float))


# ------------------------------------------------------------------------------
# Duty cycle
# ------------------------------------------------------------------------------

def pulses(count, high, delay_rise, delay_fall):
    launch_rise = 1e-9 + PERIOD * np.arange(count)
    launch_fall = launch_rise + PERIOD / 2
    rising = (launch_rise, np.full(count, delay_rise))
    falling = (launch_fall, np.full(count, delay_fall - (PERIOD / 2 - high)))
    return rising, falling


def test_high_time_known_pulse():
    rising, falling = pulses(6, 1.4e-9, 5.0e-9, 5.0e-9)
    assert phase.high_time(rising, falling, 0.0, 20e-9, 0.5e-9) == pytest.approx(1.4e-9)
    rising, falling = pulses(6, 0.8e-9, 5.0e-9, 5.0e-9)
    assert phase.high_time(rising, falling, 0.0, 20e-9, 0.5e-9) == pytest.approx(0.8e-9)


def test_high_time_takes_last_settled_pulse():
    launch_rise = 1e-9 + PERIOD * np.arange(4)
    rising = (launch_rise, np.full(4, 2e-9))
    falling = (launch_rise + PERIOD / 2, np.array([2.1e-9, 2.1e-9, 2.3e-9, 2.3e-9]))
    # falling edges leave at 4.7, 7.9, 11.3 and 14.5 ns, the third is the last inside 12 ns
    assert phase.high_time(rising, falling, 0.0, 12e-9, 0.5e-9) == pytest.approx(1.9e-9)
    assert phase.high_time(rising, falling, 0.0, 9e-9, 0.5e-9) == pytest.approx(1.7e-9)


def test_high_time_swapped_edges_differ():
    rising, falling = pulses(6, 1.4e-9, 5.0e-9, 5.0e-9)
    assert phase.high_time(falling, rising, 0.0, 20e-9, 0.5e-9) == pytest.approx(PERIOD - 1.4e-9)


def test_high_time_without_settled_pulse_fails():
    rising, falling = pulses(6, 1.4e-9, 5.0e-9, 5.0e-9)
    with pytest.raises(phase.MeasurementError, match="no settled"):
        phase.high_time(rising, falling, 0.0, 6.0e-9, 0.5e-9)
    with pytest.raises(phase.MeasurementError):
        phase.high_time((np.array([]), np.array([])), falling, 0.0, 20e-9, 0.5e-9)


def test_high_time_when_no_whole_pulse_fits():
    launch = 1e-9 + PERIOD * np.arange(4)
    rising = (launch, np.full(4, 6.0e-9))
    falling = (launch + PERIOD / 2, np.full(4, 6.1e-9))
    # the rising edge launched at 4.2 ns leaves after the window, so the 1 ns pulse counts
    assert phase.high_time(rising, falling, 0.0, 9.6e-9, 0.5e-9) == pytest.approx(1.7e-9)
    falling = (launch + PERIOD / 2, np.full(4, 5.9e-9))
    assert phase.high_time(rising, falling, 0.0, 9.6e-9, 0.5e-9) == pytest.approx(1.5e-9)
