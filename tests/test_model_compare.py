# ==============================================================================
# test_model_compare.py     model sampling margin at fixed codes
# ==============================================================================

import pytest

from model import compare
from model.params import Params

from test_model_link import NOMINAL


def test_margin_moves_with_the_clock_and_stays_inside_half_a_ui():
    params = Params.load(NOMINAL)
    origin = compare.lane_frame(160.0, 6000.0)
    margins = [compare.sampling_margin(params, 6, 32, origin + shift, 18, 127)
               for shift in (0.0, 100.0)]
    for margin in margins:
        assert margin.errors == 0 and margin.bits == 127
        assert 0.0 < margin.least_ps < 400.0
        assert len(margin.stages) == 4
    # a clock 100 ps later moves the margin or the picked stages
    assert margins[0].least_ps != pytest.approx(margins[1].least_ps, abs=1.0) \
        or margins[0].stages != margins[1].stages


def test_lane_frame_sign():
    assert compare.lane_frame(100.0, 6000.0) == pytest.approx(100.0 + 2000.0 - 6000.0)


def test_chain_scale_moves_the_margin_and_is_checked():
    params = Params.load(NOMINAL)
    origin = compare.lane_frame(160.0, 6000.0)
    plain = compare.sampling_margin(params, 6, 32, origin, 18, 127)
    same = compare.sampling_margin(params, 6, 32, origin, 18, 127, chain_scale=1.0)
    assert same.least_ps == pytest.approx(plain.least_ps)
    scaled = compare.scaled_chain(params, 1.02)
    assert scaled.steps_ps[3] == pytest.approx(1.02 * params.steps_ps[3])
    assert sum(scaled.steps_ps) == pytest.approx(3200.0)
    assert scaled.first_increment_ps == pytest.approx(1.02 * params.first_increment_ps)
    # a chain 2 % short moves the later stages' samples by tens of ps
    short = compare.sampling_margin(params, 6, 32, origin, 18, 127, chain_scale=0.98)
    assert short.least_ps != pytest.approx(plain.least_ps, abs=5.0) or short.stages != plain.stages
    for bad in (0.0, 1.5, float("nan")):
        with pytest.raises(ValueError, match="chain scale"):
            compare.scaled_chain(params, bad)
