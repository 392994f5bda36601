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


def test_model_agrees_with_itself():
    params = Params.load(NOMINAL)
    origin = compare.lane_frame(160.0, 6000.0)
    boundary, picks = model_picks(params, origin)
    own, distances = compare.model_distances(params, CTLE_CODE, PHASE_CODE, origin, boundary, picks)
    assert own == boundary
    assert 0.0 < distances.least_ps < 400.0
    assert len(distances.stages) == 4
    figures = compare.agreement(distances, distances)
    assert figures["margin_error_pct"] == 0.0
    assert figures["early_error_ps"] == 0.0 and figures["late_error_ps"] == 0.0


@pytest.mark.parametrize("shift", [200.0, -200.0, 800.0])
def test_model_off_by_a_sample_or_a_bit_fails(shift):
    params = Params.load(NOMINAL)
    origin = compare.lane_frame(160.0, 6000.0)
    boundary, picks = model_picks(params, origin)
    with pytest.raises(compare.ComparisonError, match="boundary|does not pick"):
        compare.model_distances(params, CTLE_CODE, PHASE_CODE, origin + shift, boundary, picks)


def test_model_fails_on_a_wrong_boundary_or_no_picks():
    params = Params.load(NOMINAL)
    origin = compare.lane_frame(160.0, 6000.0)
    boundary, picks = model_picks(params, origin)
    with pytest.raises(compare.ComparisonError, match="boundary"):
        compare.model_distances(params, CTLE_CODE, PHASE_CODE, origin, (boundary + 1) % 4, picks)
    with pytest.raises(compare.ComparisonError, match="no pick"):
        compare.model_distances(params, CTLE_CODE, PHASE_CODE, origin, boundary, [])


def distances(early, late, stages=(3, 7, 11, 15)):
    return lane_measure.Distances(early_ps=early, early_stage=3, early_bit=10, late_ps=late,
                                  late_stage=7, late_bit=12, stages=list(stages))


def test_agreement_known_answer_in_both_orders():
    lane = distances(300.0, 250.0)
    figures = compare.agreement(distances(280.0, 275.0), lane)
    assert figures["margin_error_pct"] == pytest.approx(10.0)
    assert figures["early_error_ps"] == pytest.approx(-20.0)
    assert figures["late_error_ps"] == pytest.approx(25.0)
    figures = compare.agreement(lane, distances(280.0, 275.0))
    assert figures["margin_error_pct"] == pytest.approx(25.0 / 275.0 * 100.0)


def test_agreement_fails_on_other_stages_or_a_closed_lane():
    with pytest.raises(compare.ComparisonError, match="stages"):
        compare.agreement(distances(300.0, 250.0, (4, 8, 12, 16)), distances(300.0, 250.0))
    with pytest.raises(compare.ComparisonError, match="outside its bit"):
        compare.agreement(distances(300.0, 250.0), distances(-10.0, 250.0))


def test_transitions_on_one_sample_take_either_boundary_beside_it(monkeypatch):
    params = Params.load(NOMINAL)
    origin = compare.lane_frame(160.0, 6000.0)
    boundary, picks = model_picks(params, origin)
    single = np.zeros(4, dtype=int)
    single[(boundary + 1) % 4] = 64
    monkeypatch.setattr(lane_measure, "transition_histogram", lambda stream: single)
    own, _ = compare.model_distances(params, CTLE_CODE, PHASE_CODE, origin, boundary, picks)
    assert own == boundary
    with pytest.raises(compare.ComparisonError, match="boundary is .* or .*, the lane's"):
        compare.model_distances(params, CTLE_CODE, PHASE_CODE, origin, (boundary + 2) % 4, picks)
