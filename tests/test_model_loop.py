# ==============================================================================
# test_model_loop.py        Python phase loop and jitter runs
# ==============================================================================

import copy
import dataclasses
import types

import numpy as np
import pytest

from model import jitter
from model.link import Link
from model.loop import Calibration, LoopError, PhaseLoop
from model.params import Params

from test_model_link import NOMINAL


@pytest.fixture(scope="module")
def params():
    return Params.load(NOMINAL)


def test_calibration_in_both_directions():
    falling = 2000.0 - 25.0 * np.arange(64)
    rising = falling[::-1]
    for delays, direction in ((falling, -1), (rising, 1)):
        table = Calibration(delays)
        assert table.direction == direction
        assert table.span_samples() == pytest.approx(7.875)
        codes = [table.code(phase) for phase in np.arange(0.0, 7.876, 0.5)]
        steps = np.diff(codes) * direction
        assert np.all(steps > 0)
        # one sample step is 200 ps, eight codes of 25 ps
        assert abs(table.code(1.0) - table.code(0.0)) == 8


@pytest.mark.parametrize("reversed_law", [False, True])
def test_calibration_reaches_both_end_codes(reversed_law):
    # an uneven law whose top 130 ps lie beyond the last whole step
    delays = 4000.0 + 1330.0 * (125.0 / (125.0 + np.arange(64)) - 125.0 / 188.0) / (1.0 - 125.0 / 188.0)
    delays = delays[::-1] if reversed_law else delays
    table = Calibration(delays)
    low_code, high_code = (0, 63) if reversed_law else (63, 0)
    assert table.span_samples() == pytest.approx(1330.0 / 200.0)
    assert table.code(0.0) == low_code
    assert table.code(table.span_samples()) == high_code
    assert table.code(table.span_samples() + 1.0) == high_code
    # six whole steps, and the seventh entry is the end code itself
    assert table.entry_code.size == 8
    inside = table.code(6.0)
    assert inside != high_code and abs(delays[inside] - (table.low + 1200.0)) < 30.0


def test_calibration_of_whole_steps_adds_no_entry():
    delays = np.linspace(2000.0, 400.0, 64)
    table = Calibration(delays)
    assert table.span_samples() == pytest.approx(8.0)
    assert table.entry_code.size == 9
    assert (table.code(0.0), table.code(8.0)) == (63, 0)


@pytest.mark.parametrize("delays", [np.full(64, 1000.0), np.linspace(1000.0, 850.0, 64), np.full(64, np.nan)])
def test_calibration_of_a_flat_or_garbled_law_fails(delays):
    with pytest.raises(LoopError, match="spans"):
        Calibration(delays)


def test_loop_needs_latency_beyond_the_link(params):
    link = Link(params, dll_locked=True)
    with pytest.raises(LoopError, match="shorter"):
        PhaseLoop(link, 2, 0.125, 4)
    with pytest.raises(LoopError, match="positive"):
        PhaseLoop(link, 6, 0.0, 4)


def test_loop_follows_a_drift_and_slips(params):
    # 4 ps a word for 1200 words is six UI of drift, far beyond the range
    link = Link(params, dll_locked=True, rj_ps=0.0, drift_ps_per_word=4.0)
    link.set_codes(6, 32)
    loop = PhaseLoop(link, 6, 0.125, 6)
    loop.run(1200)
    assert loop.slips >= 3
    picks = loop.recovered(200)
    indices = np.array([link.bit_at(word, sample) for word, sample, _ in picks[:-2]])
    values = [value for _, _, value in picks[:-2]]
    sent = [link.sent(index) for index in indices]
    # the bit boundary follows each slip's ramp, so no bit is lost or repeated
    assert np.all(np.diff(indices) == 1)
    assert np.mean(np.array(values) != np.array(sent)) < 0.01


def test_jitter_run_without_slips_is_far_below_the_row(params):
    run = jitter.run(params, 6, 6, 0.125, measure_updates=600)
    assert run.slips == 0 and run.lost_or_repeated == 0 and run.value_errors == 0
    assert run.estimate.log10_rate < -12
    assert 100.0 < run.estimate.early_ps < 400.0 and 100.0 < run.estimate.late_ps < 400.0


def test_loop_ends_reach_the_end_codes():
    # 1575 ps of range holds seven whole sample steps and a 175 ps fragment, which the loop also uses
    falling = 2000.0 - 25.0 * np.arange(64)
    for delays in (falling, falling[::-1]):
        low, high = jitter.loop_ends_ps(types.SimpleNamespace(dac_ps=list(delays)))
        assert (low, high) == (425.0, 2000.0)


def test_parked_codes_lie_inside_the_loop_range(params):
    steep, flat = jitter.parked_codes(params)
    steps = np.abs(np.diff(params.dac_ps))
    assert steps[steep] > steps[flat]
    low, high = jitter.loop_ends_ps(params)
    assert (low, high) == (pytest.approx(min(params.dac_ps)), pytest.approx(max(params.dac_ps)))
    for code in (steep, flat):
        for delay in params.dac_ps[code:code + 2]:
            assert low + 320.0 <= delay <= high - 320.0


def test_parked_run_holds_its_code(params):
    steep, _ = jitter.parked_codes(params)
    run = jitter.parked(params, 6, 6, 0.125, steep, measure_updates=600)
    assert abs(run.lock_code - steep) <= jitter.HOLD_CODES
    assert abs(run.lock_ps - params.dac_ps[steep]) < 15.0
    assert run.code_min < steep < run.code_max
    assert run.slips == 0 and run.lost_or_repeated == 0

    # 0.5 UIpp swings the phase 200 ps each way, with the loop's error on top
    assert 180.0 < run.phase_max_ps < 320.0 and -320.0 < run.phase_min_ps < -180.0
    assert 10.0 < run.peak_error_ps < 120.0


def test_parked_run_without_its_offset_fails(params):
    steep, _ = jitter.parked_codes(params)
    released = jitter.run(params, 6, 6, 0.125, start_code=steep, centre=False, measure_updates=300)
    assert abs(released.lock_code - steep) > jitter.HOLD_CODES
    with pytest.raises(jitter.JitterError, match="locked at code"):
        jitter.require_held(released)
    walked = dataclasses.replace(released, lock_code=steep, code_min=steep + 2)
    with pytest.raises(jitter.JitterError, match="held codes"):
        jitter.require_held(walked)


def test_eight_start_phases_cover_one_ui():
    phases = jitter.start_phases()
    offsets = [offset for offset, _ in phases]
    assert len(phases) == 8 and len(set(offsets)) == 8
    assert min(offsets) == 0.0 and max(offsets) == pytest.approx(700.0)
    assert sorted({round(phase, 6) for _, phase in phases}) == [0.0, round(np.pi, 6)]


def polarity_errors(loop, first_pick):
    """Mean error (samples) of the rising and of the falling transitions from first_pick on."""
    stream = loop.filtered
    errors = {0: [], 1: []}
    for pick in loop.picks[first_pick:]:
        q = pick - 2
        for p in range(q - 2, q + 3):
            if stream[p] != stream[p - 1]:
                errors[stream[pick]].append(p - q - 0.5)
                break
    return np.mean(errors[1]), np.mean(errors[0])


def test_falling_only_locks_the_falling_transitions(params):
    # falling edges 70 ps late, and the rest of half a sample from the nominal
    # flop's polarity skew and the channel: the falling ones balance at the
    # boundary and every rising one reads half a sample early
    skewed = copy.deepcopy(params)
    skewed.fall_skew_ps = 70.0
    link = Link(skewed, dll_locked=True, rj_ps=5.0)
    link.set_codes(6, 32)
    loop = PhaseLoop(link, 6, 0.125, 6, falling_only=True)
    loop.run(800)
    rising, falling = polarity_errors(loop, len(loop.picks) - 1500)
    assert abs(falling) < 0.2
    assert rising == pytest.approx(-0.5, abs=0.05)
    assert loop.slips == 0
