# ==============================================================================
# test_model_cases.py       code search on crafted eyes, logic around the model
# ==============================================================================

import numpy as np
import pytest

from model import cases
from model.link import UI_PS, Link, LinkError
from model.params import Params

from ormatch import training
from test_model_link import NOMINAL


def spread_of(function, code):
    return function(code, np.random.default_rng(1), 20000)


@pytest.fixture(scope="module")
def channel_offsets():
    """The channel's own crossing offsets (ps, mean removed) at codes 4 to 6, no random jitter."""
    params = Params.load(NOMINAL)
    offsets = {}
    for code in (4, 5, 6):
        link = Link(params, rj_ps=0.0, dll_locked=True)
        link.set_codes(code, 32)
        for _ in range(400):
            link.next_word()
        cursors = link._cursors(code)
        times = np.array(link.cross_det)
        nominal = np.array(link.cross_boundary) * UI_PS + cursors.reference_ps + params.limiter_delay_ps
        values = (times - nominal)[len(times) // 4:]
        offsets[code] = values - np.mean(values)
    return offsets


def total_of(function, code, channel):
    """Crafted offsets with the channel's own added, as the link adds them."""
    rng = np.random.default_rng(2)
    crafted = function(code, rng, 20000)
    return crafted + rng.choice(channel[code], crafted.size)


def extent(values):
    return np.percentile(values, 99.9) - np.percentile(values, 0.1)


def test_channel_extents_are_the_ones_the_cases_assume(channel_offsets):
    for code, value in cases.CHANNEL_EXTENT_PS.items():
        assert np.ptp(channel_offsets[code]) == pytest.approx(value, abs=5.0)


# Listed miss: on the host channel sized by length DAC_CAL at code 4 fails
# above about 230 ps of total spread, so the calibration code cannot be made
# wide enough for the bimodal code to lead it by a 50 ps bin (46 ps).
@pytest.mark.xfail(strict=True, reason="listed miss: the bimodal code leads the calibration code "
                   "by less than a 50 ps bin on the channel sized by length")
def test_crafted_spreads_with_the_channel_are_what_they_claim(channel_offsets):
    tight = total_of(cases.tighter_by_50, 5, channel_offsets)
    wide = total_of(cases.tighter_by_50, 4, channel_offsets)
    assert np.ptp(tight) == pytest.approx(175.0, abs=8.0)
    assert np.ptp(wide) - np.ptp(tight) == pytest.approx(50.0, abs=8.0)

    bimodal = total_of(cases.bimodal_against_broad, 6, channel_offsets)
    broad = total_of(cases.bimodal_against_broad, 5, channel_offsets)
    calibration = total_of(cases.bimodal_against_broad, 4, channel_offsets)
    # the broad code has the least rms, the bimodal one the least extent by over a 50 ps bin
    assert np.std(bimodal) > np.std(calibration) > np.std(broad)
    assert extent(calibration) - extent(bimodal) > 50.0
    assert extent(broad) > 400.0
    assert np.ptp(calibration) == pytest.approx(231.0, abs=8.0)


def test_spread_by_name_and_a_bad_name():
    params = Params.load(NOMINAL)
    link = Link(params, spread="model.cases:tighter_by_50", dll_locked=True)
    assert link.spread is cases.tighter_by_50
    with pytest.raises(LinkError, match="module:function"):
        Link(params, spread="model.cases:nothing")


def test_search_takes_the_tighter_of_two_codes(tmp_path):
    result = training.train(str(NOMINAL), str(tmp_path), link_options={"spread": "model.cases:tighter_by_50"})
    assert result["state"] == "LOCKED"
    assert result["ctle_code"] == 5


def test_search_takes_the_bimodal_code_over_the_broad_one(tmp_path):
    result = training.train(str(NOMINAL), str(tmp_path),
                            link_options={"spread": "model.cases:bimodal_against_broad"})
    assert result["state"] == "LOCKED"
    assert result["ctle_code"] == 6
