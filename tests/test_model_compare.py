# ==============================================================================
# test_model_compare.py     model distances on the lane's own picks
# ==============================================================================

import numpy as np
import pytest

from model import compare
from model.params import Params
from ormatch import lane_measure

from test_model_link import NOMINAL

CTLE_CODE = 6
PHASE_CODE = 32
LEAD_WORDS = 10
LANE_WORDS = 32


def model_picks(params, origin):
    """Boundary and picks that a lane exactly like the model would give."""
    link = compare.fixed_link(params, CTLE_CODE, PHASE_CODE, origin)
    words = np.array([link.next_word() for _ in range(LEAD_WORDS + LANE_WORDS)][LEAD_WORDS:])
    sent = np.array([link.sent(index) for index in range(4 * (LEAD_WORDS + LANE_WORDS) + 16)])
    recovery = lane_measure.recover_bits(words, sent, 127)
    assert recovery.errors == 0
    first_bit = lane_measure.first_pick_bit(recovery)
    picks = lane_measure.lane_picks(recovery.boundary, first_bit, LANE_WORDS)
    return recovery.boundary, [(bit, stage) for bit, _, stage in picks]


def test_lane_frame_sign():
    assert compare.lane_frame(100.0, 6000.0) == pytest.approx(100.0 + 2000.0 - 6000.0)


def brute_distances(link, picks, fall_ps=0.0):
    """Least early and late distance (ps) of the picks, found sample by sample in the link.

    Falling crossings are moved by fall_ps.
    """
    early = late = None
    crossings = [(time + (0.0 if rising else fall_ps), rising)
                 for time, rising in zip(link.cross_det, link.cross_polarity)]
    for bit, stage in picks:
        words = [word for word in range(len(link.sample_times)) if link.bit_at(word, stage - 1) == bit]
        clock = link.sample_times[words[0]][stage - 1]
        if link.sent(bit - 1) != link.sent(bit):
            into = max(time for time, rising in crossings if time < clock and rising == link.sent(bit))
            early = clock - into if early is None else min(early, clock - into)
        if link.sent(bit + 1) != link.sent(bit):
            out = min(time for time, rising in crossings if time > clock and rising == link.sent(bit + 1))
            late = out - clock if late is None else min(late, out - clock)
    return early, late


@pytest.mark.parametrize("chain_fall", [None, 60.0])
def test_model_distances_at_its_own_sample_instants(chain_fall):
    params = Params.load(NOMINAL)
    if chain_fall is not None:
        tree = params.to_dict()
        tree["chain_fall_ps"] = [chain_fall] * 16
        params = Params.from_dict(tree)
    origin = compare.lane_frame(160.0, 6000.0)
    boundary, picks = model_picks(params, origin)
    side = compare.model_distances(params, CTLE_CODE, PHASE_CODE, origin, picks)
    assert side.boundary == boundary
    assert len(side.distances.stages) == 4
    shift = 0.0 if chain_fall is None else chain_fall - params.fall_skew_ps
    early, late = brute_distances(side.link, picks, shift)
    assert side.distances.early_ps == pytest.approx(early, abs=1e-6)
    assert side.distances.late_ps == pytest.approx(late, abs=1e-6)
    assert 100.0 < side.distances.least_ps < 400.0


@pytest.mark.parametrize("shift", [200.0, -200.0, 800.0])
def test_model_off_by_a_sample_or_a_bit_fails(shift):
    params = Params.load(NOMINAL)
    origin = compare.lane_frame(160.0, 6000.0)
    _, picks = model_picks(params, origin)
    with pytest.raises(compare.ComparisonError, match="does not pick"):
        compare.model_distances(params, CTLE_CODE, PHASE_CODE, origin + shift, picks)


@pytest.mark.parametrize("move", [1, 2, 3])
def test_lane_picks_on_other_stages_fail(move):
    params = Params.load(NOMINAL)
    origin = compare.lane_frame(160.0, 6000.0)
    boundary, picks = model_picks(params, origin)
    first_bit = picks[0][0]
    moved = lane_measure.lane_picks((boundary + move) % 4, first_bit, LANE_WORDS)
    with pytest.raises(compare.ComparisonError, match="does not pick"):
        compare.model_distances(params, CTLE_CODE, PHASE_CODE, origin,
                                [(bit, stage) for bit, _, stage in moved])
    with pytest.raises(compare.ComparisonError, match="no pick"):
        compare.model_distances(params, CTLE_CODE, PHASE_CODE, origin, [])


def test_model_boundary_comes_from_its_own_histogram(monkeypatch):
    params = Params.load(NOMINAL)
    origin = compare.lane_frame(160.0, 6000.0)
    boundary, picks = model_picks(params, origin)
    other = np.zeros(4, dtype=int)
    other[(boundary + 2) % 4] = 40
    other[(boundary + 3) % 4] = 24
    monkeypatch.setattr(lane_measure, "transition_histogram", lambda stream: other)
    with pytest.raises(compare.ComparisonError, match="boundary is %d " % ((boundary + 2) % 4)):
        compare.model_distances(params, CTLE_CODE, PHASE_CODE, origin, picks)


def distances(early, late, stages=(3, 7, 11, 15)):
    return lane_measure.Distances(early_ps=early, early_stage=3, early_bit=10, late_ps=late,
                                  late_stage=7, late_bit=12, stages=list(stages))


def test_agreement_judges_each_side_against_the_same_side():
    figures = compare.agreement(distances(280.0, 275.0), distances(300.0, 250.0))
    assert figures["margin_error_early_pct"] == pytest.approx(20.0 / 300.0 * 100.0)
    assert figures["margin_error_late_pct"] == pytest.approx(10.0)
    assert figures["margin_error_pct"] == pytest.approx(10.0)
    assert figures["early_error_ps"] == pytest.approx(-20.0)
    assert figures["late_error_ps"] == pytest.approx(25.0)
    figures = compare.agreement(distances(250.0, 290.0), distances(200.0, 300.0))
    assert figures["margin_error_pct"] == pytest.approx(25.0)
    assert figures["margin_error_late_pct"] == pytest.approx(10.0 / 3.0)


def test_agreement_sees_swapped_sides_that_the_least_distance_hides():
    # Least distances 330 and 329 ps agree within 1 %, the sides do not
    figures = compare.agreement(distances(400.0, 330.0), distances(329.0, 352.0))
    assert figures["least_error_pct"] < 1.0
    assert figures["margin_error_pct"] == pytest.approx(71.0 / 329.0 * 100.0)


def test_agreement_fails_on_other_stages_or_a_closed_lane():
    with pytest.raises(compare.ComparisonError, match="stages"):
        compare.agreement(distances(300.0, 250.0, (4, 8, 12, 16)), distances(300.0, 250.0))
    with pytest.raises(compare.ComparisonError, match="early distance is -10.0"):
        compare.agreement(distances(300.0, 250.0), distances(-10.0, 250.0))
    with pytest.raises(compare.ComparisonError, match="late distance is 0.0"):
        compare.agreement(distances(300.0, 250.0), distances(300.0, 0.0))


def test_transitions_on_one_sample_take_the_boundary_beside_it_that_picks_as_the_lane(monkeypatch):
    params = Params.load(NOMINAL)
    origin = compare.lane_frame(160.0, 6000.0)
    boundary, picks = model_picks(params, origin)
    first_bit = picks[0][0]
    single = np.zeros(4, dtype=int)
    single[(boundary + 1) % 4] = 64
    monkeypatch.setattr(lane_measure, "transition_histogram", lambda stream: single)
    side = compare.model_distances(params, CTLE_CODE, PHASE_CODE, origin, picks)
    assert side.boundary == boundary
    assert side.candidates == sorted([boundary, (boundary + 1) % 4])
    moved = lane_measure.lane_picks((boundary + 2) % 4, first_bit, LANE_WORDS)
    with pytest.raises(compare.ComparisonError, match="boundary is .* or .* and it does not pick"):
        compare.model_distances(params, CTLE_CODE, PHASE_CODE, origin,
                                [(bit, stage) for bit, _, stage in moved])
