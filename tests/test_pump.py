# ==============================================================================
# test_pump.py              charge-pump residue and static offset
# ==============================================================================
import numpy as np
import pytest

from ormatch import pump

PERIOD = 3.2e-9


def pulse_train(up, down, width, skew=0.0, stop=8 * PERIOD, step=1e-12):
    """Current into vctl: up from each period start, dn skew later, both width long."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time, PERIOD)
    current = up * (phase < width) - down * ((phase >= skew) & (phase < skew + width))
    return time, current


# ------------------------------------------------------------------------------
# Charge per period
# ------------------------------------------------------------------------------

def test_equal_pulses_of_unequal_currents_give_the_current_difference():
    # 21 uA up and 19 uA dn for 400 ps leave 0.8 fC a period
    time, current = pulse_train(21e-6, 19e-6, 400e-12)
    charge = pump.charge_per_period(time, current, PERIOD, PERIOD - 0.1e-9, 4)
    assert charge * 1e15 == pytest.approx(0.8, rel=0.02)


def test_skewed_pulses_cancel_and_a_longer_dn_pulse_takes_charge():
    # a dn pulse 100 ps later but as long as up leaves nothing
    time, current = pulse_train(20e-6, 20e-6, 400e-12, skew=100e-12)
    assert pump.charge_per_period(time, current, PERIOD, PERIOD - 0.1e-9, 4) * 1e15 == pytest.approx(0.0, abs=0.02)
    # 100 ps more of dn at 20 uA takes 2 fC out of vctl
    longer = current + pulse_train(0.0, 20e-6, 100e-12, skew=500e-12)[1]
    assert pump.charge_per_period(time, longer, PERIOD, PERIOD - 0.1e-9, 4) * 1e15 == pytest.approx(-2.0, rel=0.02)


def test_trace_shorter_than_the_periods_fails():
    time, current = pulse_train(20e-6, 20e-6, 400e-12, stop=3 * PERIOD)
    with pytest.raises(pump.PumpError):
        pump.charge_per_period(time, current, PERIOD, PERIOD, 4)


def test_garbled_trace_fails():
    time, current = pulse_train(20e-6, 20e-6, 400e-12)
    current[100] = np.nan
    with pytest.raises(pump.PumpError):
        pump.charge_per_period(time, current, PERIOD, PERIOD, 2)
    with pytest.raises(pump.PumpError):
        pump.charge_per_period(time[:10], current, PERIOD, 0.0, 1)


def test_no_periods_fails():
    time, current = pulse_train(20e-6, 20e-6, 400e-12)
    with pytest.raises(pump.PumpError):
        pump.charge_per_period(time, current, PERIOD, PERIOD, 0)


# ------------------------------------------------------------------------------
# Static offset and the largest entry
# ------------------------------------------------------------------------------

def test_excess_up_charge_settles_c16_late():
    # 1 fC over a 20 uA pump is 50 ps, and the sign follows the charge
    assert pump.static_offset(1e-15, 21e-6, 19e-6) * 1e12 == pytest.approx(50.0, rel=1e-6)
    assert pump.static_offset(-1e-15, 21e-6, 19e-6) * 1e12 == pytest.approx(-50.0, rel=1e-6)


def test_dead_pump_side_fails():
    with pytest.raises(pump.PumpError):
        pump.static_offset(1e-15, 20e-6, 0.0)
    with pytest.raises(pump.PumpError):
        pump.static_offset(1e-15, -20e-6, 20e-6)


def test_largest_picks_by_magnitude_in_either_order():
    assert pump.largest({0: 3e-12, 1: -7e-12}) == (1, -7e-12)
    assert pump.largest({0: -7e-12, 1: 3e-12}) == (0, -7e-12)
    with pytest.raises(pump.PumpError):
        pump.largest({})
