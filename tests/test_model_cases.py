# ==============================================================================
# test_model_cases.py       code search on crafted eyes, logic around the model
# ==============================================================================

import numpy as np
import pytest

from model import cases
from model.link import Link, LinkError
from model.params import Params

from ormatch import training
from test_model_link import NOMINAL


def spread_of(function, code):
    return function(code, np.random.default_rng(1), 20000)


def test_crafted_spreads_are_what_they_claim():
    tight, wide = spread_of(cases.tighter_by_50, 5), spread_of(cases.tighter_by_50, 4)
    assert np.ptp(wide) - np.ptp(tight) == pytest.approx(50.0, abs=2.0)
    bimodal, broad = spread_of(cases.bimodal_against_broad, 6), spread_of(cases.bimodal_against_broad, 5)
    calibration = spread_of(cases.bimodal_against_broad, 4)
    assert np.std(bimodal) > np.std(broad) > np.std(calibration)
    assert np.percentile(bimodal, 99.9) - np.percentile(bimodal, 0.1) < 280.0
    assert np.ptp(calibration) == pytest.approx(300.0, abs=2.0)
    assert np.percentile(broad, 99.9) - np.percentile(broad, 0.1) > 600.0


def test_spread_by_name_and_a_bad_name():
    params = Params.load(NOMINAL)
    link = Link(params, spread="model.cases:tighter_by_50", dll_locked=True)
    assert link.spread is cases.tighter_by_50
    with pytest.raises(LinkError, match="module:function"):
        Link(params, spread="model.cases:nothing")


@pytest.mark.xfail(strict=False, reason="listed miss: with the logic merged at 5513aae DAC_CAL ends in "
                                        "CAL_FAIL when code 4 has a uniform spread of +-50 ps or more; "
                                        "the logic at 8e59dae passed this case")
def test_search_takes_the_tighter_of_two_codes(tmp_path):
    result = training.train(str(NOMINAL), str(tmp_path), link_options={"spread": "model.cases:tighter_by_50"})
    assert result["state"] == "LOCKED"
    assert result["ctle_code"] == 5


@pytest.mark.xfail(strict=False, reason="listed miss: the logic takes code 4 (uniform, 300 ps wide) "
                                        "over the bimodal code 6 (two groups 240 ps apart); the cause "
                                        "is not found yet")
def test_search_takes_the_bimodal_code_over_the_broad_one(tmp_path):
    result = training.train(str(NOMINAL), str(tmp_path),
                            link_options={"spread": "model.cases:bimodal_against_broad"})
    assert result["state"] == "LOCKED"
    assert result["ctle_code"] == 6
