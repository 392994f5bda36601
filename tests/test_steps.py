# ==============================================================================
# test_steps.py             sampling step extraction
# ==============================================================================

import json
import pathlib

import numpy as np
import pytest

from ormatch import steps, waves

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 3.2e-9
UNIT = 0.8e-9
EDGE = 60e-12
VDD = 1.2


# ------------------------------------------------------------------------------
# Synthetic taps
# ------------------------------------------------------------------------------

def waveform(rises, falls, stop, step=2e-12):
    """Trapezoid wave with 60 ps edges centred on the given rising and falling times."""
    points = [(0.0, 0.0)]
    for time, low, high in sorted([(t, 0.0, VDD) for t in rises] + [(t, VDD, 0.0) for t in falls]):
        points += [(time - EDGE / 2, low), (time + EDGE / 2, high)]
    points.append((stop, points[-1][1]))
    grid = np.arange(0.0, stop, step)
    times, volts = zip(*points)
    return grid, np.interp(grid, times, volts)


def chain_taps(cell_rise, cell_fall, toggle, first, count, stop):
    """Rising and falling crossings of every tap, from cell delays of each direction."""
    rises = first + 2 * toggle * np.arange(count)
    falls = rises + toggle
    taps = []
    for k in range(len(cell_rise) + 1):
        grid, volts = waveform(rises, falls, stop)
        taps.append((waves.crossings(grid, volts, VDD / 2, "rising"),
                     waves.crossings(grid, volts, VDD / 2, "falling")))
        if k < len(cell_rise):
            rises = rises + cell_rise[k]
            falls = falls + cell_fall[k]
    return taps


def measure(clock_rise, clock_fall, data_rise, data_fall):
    stop = 40e-9
    clock = chain_taps(clock_rise, clock_fall, PERIOD / 2, 0.3e-9, 5, stop)
    data = chain_taps(data_rise, data_fall, UNIT, 0.5e-9, 18, stop)
    clock_edges = [rise for rise, _ in clock]
    results = {}
    for index, direction in enumerate(("rise", "fall")):
        data_edges = [tap[index] for tap in data]
        results[direction] = steps.summary(data_edges, clock_edges, PERIOD, UNIT / 2, PERIOD / 2)
    return results


def span_case(span):
    """Clock cells with a first increment of 200 ps and the rest of the span spread evenly."""
    data = np.full(16, 200e-12)
    clock = np.concatenate([[400e-12], np.full(15, 200e-12 + (span - 200e-12) / 15)])
    return clock, data


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_boundary_gap_of_a_short_span():
    clock, data = span_case(3.0e-9)
    result = measure(clock, clock, data, data)["rise"]
    assert result["span"] == pytest.approx(3.0e-9, abs=1e-12)
    assert result["gap"] == pytest.approx(400e-12, abs=1e-12)
    assert result["steps"][:15] == pytest.approx(np.full(15, 2.8e-9 / 15), abs=1e-12)
    assert result["step_max"] == pytest.approx(400e-12, abs=1e-12)
    assert result["step_min"] == pytest.approx(2.8e-9 / 15, abs=1e-12)


def test_locked_chain_gives_even_steps():
    clock, data = np.full(16, 400e-12), np.full(16, 200e-12)
    result = measure(clock, clock, data, data)["fall"]
    assert result["steps"] == pytest.approx(np.full(16, 200e-12), abs=1e-12)
    assert result["span"] == pytest.approx(3.2e-9, abs=1e-12)


def test_factor_of_two_in_data_delay_shows():
    clock = np.full(16, 400e-12)
    result = measure(clock, clock, np.full(16, 100e-12), np.full(16, 100e-12))["rise"]
    assert result["span"] == pytest.approx(4.8e-9, abs=1e-12)
    assert result["steps"][0] == pytest.approx(300e-12, abs=1e-12)
    assert result["gap"] == pytest.approx(3.2e-9 - 15 * 300e-12, abs=1e-12)


def test_clock_uses_rising_edges_only():
    data = np.full(16, 200e-12)
    result = measure(np.full(16, 400e-12), np.full(16, 450e-12), data, data)["rise"]
    assert result["span"] == pytest.approx(3.2e-9, abs=1e-12)


def test_data_directions_are_kept_apart():
    clock = np.full(16, 400e-12)
    results = measure(clock, clock, np.full(16, 190e-12), np.full(16, 210e-12))
    assert results["rise"]["span"] == pytest.approx(16 * 210e-12, abs=1e-12)
    assert results["fall"]["span"] == pytest.approx(16 * 190e-12, abs=1e-12)


def test_recorded_case(tmp_path):
    case = json.loads((CASES / "steps_uneven.json").read_text())
    increments = np.array(case["increments_ps"]) * 1e-12
    found = steps.sampling_steps(increments, case["period_ps"] * 1e-12)
    assert found * 1e12 == pytest.approx(case["steps_ps"], abs=1e-6)


# ------------------------------------------------------------------------------
# Worst of several
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("position", [1, 14])
def test_least_and_greatest_step_found_anywhere(position):
    increments = np.full(16, 200e-12)
    increments[position] = 150e-12
    increments[15 - position] = 240e-12
    found = steps.sampling_steps(increments, PERIOD)
    assert found.min() == pytest.approx(150e-12)
    assert found[position - 1] == pytest.approx(150e-12)
    assert found.max() == pytest.approx(240e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_direction_in_both_orders(order):
    low = {"step_min": 140e-12, "step_max": 230e-12, "span": 3.05e-9}
    high = {"step_min": 160e-12, "step_max": 260e-12, "span": 3.25e-9}
    pair = [low, high]
    combined = steps.worst([pair[order[0]], pair[order[1]]], PERIOD)
    assert combined["step_min"] == pytest.approx(140e-12)
    assert combined["step_max"] == pytest.approx(260e-12)
    assert combined["span"] == pytest.approx(3.05e-9)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_tap_fails():
    clock, data = np.full(16, 400e-12), np.full(16, 200e-12)
    stop = 40e-9
    clock_edges = [rise for rise, _ in chain_taps(clock, clock, PERIOD / 2, 0.3e-9, 5, stop)]
    data_edges = [rise for rise, _ in chain_taps(data, data, UNIT, 0.5e-9, 18, stop)]
    with pytest.raises(steps.StepError):
        steps.summary(data_edges[:-1], clock_edges, PERIOD, UNIT / 2, PERIOD / 2)
    with pytest.raises(steps.StepError):
        steps.summary(data_edges, clock_edges[1:], PERIOD, UNIT / 2, PERIOD / 2)


def test_silent_tap_fails():
    clock, data = np.full(16, 400e-12), np.full(16, 200e-12)
    stop = 40e-9
    clock_edges = [rise for rise, _ in chain_taps(clock, clock, PERIOD / 2, 0.3e-9, 5, stop)]
    data_edges = [rise for rise, _ in chain_taps(data, data, UNIT, 0.5e-9, 18, stop)]
    data_edges[7] = np.array([])
    with pytest.raises(steps.StepError):
        steps.summary(data_edges, clock_edges, PERIOD, UNIT / 2, PERIOD / 2)


def test_edge_too_late_to_pair_fails():
    upstream = np.array([1e-9, 4.2e-9, 7.4e-9])
    with pytest.raises(steps.StepError):
        steps.cell_delay(upstream, upstream + 1.7e-9, 1.6e-9)


def test_bad_increments_fail():
    with pytest.raises(steps.StepError):
        steps.sampling_steps(np.full(15, 200e-12), PERIOD)
    with pytest.raises(steps.StepError):
        steps.sampling_steps(np.append(np.full(15, 200e-12), np.nan), PERIOD)
    with pytest.raises(steps.StepError):
        steps.worst([], PERIOD)


def test_period_rejects_uneven_edges():
    assert steps.period(np.arange(5) * PERIOD) == pytest.approx(PERIOD)
    with pytest.raises(steps.StepError):
        steps.period(np.array([0.0, 3.2e-9, 4.0e-9, 7.2e-9]))
    with pytest.raises(steps.StepError):
        steps.period(np.array([0.0, 3.2e-9]))


# ------------------------------------------------------------------------------
# Per-edge steps
# ------------------------------------------------------------------------------

def edge_tables(late_edge=None, late_taps=(), late_trip=None, late_clock_taps=()):
    """Tap edges of 400 ps clock cells and 200 ps data cells; one data edge and one clock trip may run 10 ps late."""
    clock_first = 0.2e-9 + PERIOD * np.arange(10)
    data_first = 0.5e-9 + UNIT * np.array([4, 5, 7, 10, 11, 14, 16, 17, 20, 23, 25])
    clock, data = [], []
    for k in range(steps.STAGES + 1):
        trips = clock_first + 400e-12 * k
        if late_trip is not None and k in late_clock_taps:
            trips = trips.copy()
            trips[late_trip] += 10e-12
        clock.append(trips)
        edges = data_first + 200e-12 * k
        if late_edge is not None and k in late_taps:
            edges = edges.copy()
            edges[late_edge] += 10e-12
        data.append(edges)
    return data, clock


def test_edge_steps_known_answer():
    data, clock = edge_tables()
    found = steps.edge_steps(data, clock, PERIOD, UNIT / 2, PERIOD / 2)
    assert found["spans"] * 1e12 == pytest.approx(np.full(11, 3200.0), abs=1e-3)
    assert found["step16"] * 1e12 == pytest.approx(np.full(11, 200.0), abs=1e-3)
    assert steps.spread(found["spans"]) == pytest.approx(0.0, abs=1e-16)


def test_edge_steps_tell_the_first_cell_from_the_last():
    # a data edge 10 ps slow in its last cell shortens its span and lengthens the boundary step
    data, clock = edge_tables(late_edge=3, late_taps=(16,))
    found = steps.edge_steps(data, clock, PERIOD, UNIT / 2, PERIOD / 2)
    assert found["spans"][3] * 1e12 == pytest.approx(3190.0, abs=1e-3)
    assert found["step16"][3] * 1e12 == pytest.approx(210.0, abs=1e-3)
    assert steps.spread(found["spans"]) * 1e12 == pytest.approx(10.0, abs=1e-3)
    # slow in its first cell: the span shrinks the same, step 16 does not move
    data, clock = edge_tables(late_edge=3, late_taps=range(1, 17))
    found = steps.edge_steps(data, clock, PERIOD, UNIT / 2, PERIOD / 2)
    assert found["spans"][3] * 1e12 == pytest.approx(3190.0, abs=1e-3)
    assert steps.spread(found["step16"]) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("late_trip", [1, 5])
def test_edge_steps_pair_each_stage_with_its_own_clock_edge(late_trip):
    # a clock edge 10 ps late at c16 lengthens the span of exactly the data edges it meets there
    data, clock = edge_tables(late_trip=late_trip, late_clock_taps=(16,))
    found = steps.edge_steps(data, clock, PERIOD, UNIT / 2, PERIOD / 2)
    met = np.abs(clock[16][late_trip] - np.array([row for row in data[16]])) < PERIOD / 2
    assert met.any() and not met.all()
    assert found["spans"][met] * 1e12 == pytest.approx(np.full(met.sum(), 3210.0), abs=1e-3)
    assert found["spans"][~met] * 1e12 == pytest.approx(np.full((~met).sum(), 3200.0), abs=1e-3)
    assert steps.spread(found["step16"]) * 1e12 == pytest.approx(10.0, abs=1e-3)


def test_edge_steps_window_and_record_end():
    data, clock = edge_tables()
    found = steps.edge_steps(data, clock, PERIOD, UNIT / 2, PERIOD / 2, start=4e-9, stop=12e-9)
    assert found["entries"].min() >= 4e-9 and found["entries"].max() <= 12e-9
    # edges that ran past the end of the record are left out, not failed
    data[16] = data[16][:-2]
    assert steps.edge_steps(data, clock, PERIOD, UNIT / 2, PERIOD / 2)["spans"].size == 9


def test_edge_steps_with_a_lost_edge_or_bad_input_fail():
    data, clock = edge_tables()
    data[8] = np.delete(data[8], 4)
    with pytest.raises(steps.StepError, match="tap 8"):
        steps.edge_steps(data, clock, PERIOD, UNIT / 2, PERIOD / 2)
    data, clock = edge_tables()
    with pytest.raises(steps.StepError, match="taps given"):
        steps.edge_steps(data[:-1], clock, PERIOD, UNIT / 2, PERIOD / 2)
    with pytest.raises(steps.StepError):
        steps.edge_steps(data, clock, PERIOD, UNIT / 2, PERIOD / 2, start=40e-9)
    clock[5] = np.array([])
    with pytest.raises(steps.StepError):
        steps.edge_steps(data, clock, PERIOD, UNIT / 2, PERIOD / 2)
    with pytest.raises(steps.StepError):
        steps.spread([1e-12])
    with pytest.raises(steps.StepError):
        steps.spread([1e-12, np.nan])
