# ==============================================================================
# test_lock.py              lock detector bench measurements
# ==============================================================================
import numpy as np
import pytest

from ormatch import lock

VDD = 1.2
T = lock.PERIOD


# ------------------------------------------------------------------------------
# Source edges
# ------------------------------------------------------------------------------

def test_locked_chain_puts_c16_on_c0_and_c4_half_a_period_later():
    c0, c4, c16, stop = lock.edges(5)
    assert c0 == pytest.approx(lock.START + T * np.arange(5))
    # the chain is full at the start, so c16 lands on every c0 edge
    assert np.intersect1d(np.round(c16 * 1e12), np.round(c0 * 1e12)).size == 5
    assert np.all(np.isin(np.round((c0[:4] + T / 2) * 1e12), np.round(c4 * 1e12)))
    assert stop == pytest.approx(c0[-1] + T)


def test_slip_ramp_puts_c16_two_hundred_ps_off_c0():
    c0, c4, c16, stop = lock.edges(40, phase=lock.ramp_phase)
    # during the rising ramp the c16 edge near c0 edge 12 comes from edge 10
    nearest = c16[np.argmin(np.abs(c16 - c0[12]))]
    assert nearest - c0[12] == pytest.approx(-200e-12, abs=1e-15)
    assert c0[12] - c0[11] == pytest.approx(T + 100e-12, abs=1e-15)


def test_ramp_phase_rises_and_returns():
    steps = [lock.ramp_phase(n) for n in range(60)]
    assert max(steps) == pytest.approx(16 * 100e-12)
    assert steps[0] == 0.0 and steps[-1] == 0.0
    assert np.all(np.abs(np.diff(steps)) <= 100e-12 + 1e-18)


def test_pulses_refuse_overlapping_edges():
    with pytest.raises(lock.LockError, match="overlap"):
        lock.pulses([1e-9, 1e-9 + T / 2], VDD)
    direct, inverse = lock.pulses([1e-9], VDD)
    assert direct.startswith("pwl(0 0 ") and inverse.startswith("pwl(0 1.2 ")


# ------------------------------------------------------------------------------
# Reading lock
# ------------------------------------------------------------------------------

TIME = np.arange(0, 8 * T, 5e-12)


def clock():
    return np.where(np.mod(TIME - 0.5e-9, T) < T / 2, VDD, 0.0) * (TIME >= 0.5e-9)


def levels(values):
    """lock holding values[k] over the period before c0 edge k + 1."""
    out = np.zeros(TIME.shape)
    for k, value in enumerate(values):
        start = 0.5e-9 + k * T + 0.3e-9
        out[TIME >= start] = value * VDD
    return out


def test_lock_is_read_once_a_period_before_each_c0_edge():
    readings = lock.lock_by_period(TIME, clock(), levels([0, 0, 1, 1, 0, 1, 1, 1]), VDD)
    assert list(readings) == [0, 0, 1, 1, 0, 1, 1]


def test_lock_between_levels_or_garbled_fails():
    with pytest.raises(lock.LockError, match="lock is at"):
        lock.lock_by_period(TIME, clock(), np.full(TIME.shape, 0.5 * VDD), VDD)
    with pytest.raises(lock.LockError, match="c0"):
        lock.lock_by_period(TIME, np.zeros(TIME.shape), levels([1] * 8), VDD)
    garbled = levels([1] * 8)
    garbled[10] = np.inf
    with pytest.raises(lock.waves.WaveformError):
        lock.lock_by_period(TIME, clock(), garbled, VDD)
    with pytest.raises(lock.LockError, match="vdd"):
        lock.lock_by_period(TIME, clock(), levels([1] * 8), None)


# ------------------------------------------------------------------------------
# Window search and the slip figures
# ------------------------------------------------------------------------------

def test_bisect_finds_the_window_edge_at_the_pins():
    # the pins see the source offset plus 10 ps of skew
    low, high = lock.bisect(lambda offset: (offset < 37e-12, offset + 10e-12), 0.0, 120e-12, 7)
    assert low < 47e-12 <= high
    assert high - low < 1e-12
    assert low > 45e-12


def test_bisect_refuses_a_window_that_never_opens_or_never_closes():
    with pytest.raises(lock.LockError, match="does not lock"):
        lock.bisect(lambda offset: (False, offset), 0.0, 120e-12, 5)
    with pytest.raises(lock.LockError, match="still locks"):
        lock.bisect(lambda offset: (True, offset), 0.0, 120e-12, 5)


def test_pin_offsets_pair_each_c0_rise_with_the_nearest_c16_rise():
    time = np.arange(0, 10e-9, 1e-12)
    c0 = np.where(np.mod(time - 1e-9, T) < T / 2, VDD, 0.0) * (time >= 1e-9)
    c16 = np.where(np.mod(time - 1.03e-9, T) < T / 2, VDD, 0.0) * (time >= 1.03e-9)
    offsets = lock.pin_offsets(time, c0, c16, VDD)
    assert offsets == pytest.approx(np.full(offsets.shape, 30e-12), abs=2e-12)
    with pytest.raises(lock.LockError, match="never rises"):
        lock.pin_offsets(time, c0, np.zeros(time.shape), VDD)


def test_slip_figures_count_drops_after_the_first_lock():
    assert lock.slip_figures([0, 0, 1, 1, 0, 1, 1]) == (2, 1)
    assert lock.slip_figures([0, 1, 1, 1]) == (1, 0)
    with pytest.raises(lock.LockError, match="never"):
        lock.slip_figures([0, 0, 0])


def test_scan_takes_the_outer_edge_of_a_split_window():
    # locks up to 25 ps, misses at 30 ps, locks again to 45 ps
    inside = lambda pin: pin <= 25e-12 or 35e-12 <= pin <= 45e-12
    edge, miss, gaps = lock.scan(lambda offset: (inside(offset), offset), np.arange(10e-12, 75e-12, 5e-12))
    assert edge == pytest.approx(45e-12)
    assert miss == pytest.approx(50e-12)
    assert gaps == 1


def test_scan_refuses_a_window_that_never_opens_or_never_closes():
    offsets = np.arange(10e-12, 75e-12, 5e-12)
    with pytest.raises(lock.LockError, match="never locks"):
        lock.scan(lambda offset: (False, offset), offsets)
    with pytest.raises(lock.LockError, match="end of the scan"):
        lock.scan(lambda offset: (True, offset), offsets)
