# ==============================================================================
# test_model_ber.py         error-rate estimate from margins
# ==============================================================================

import math

import pytest

from model import ber


def test_known_gaussian_margin():
    # Q(7.034) is 1e-12, once on each side
    result = ber.estimate([70.34], [1000.0], 10.0)
    assert result.log10_rate == pytest.approx(-12.0, abs=0.01)
    both = ber.estimate([70.34], [70.34], 10.0)
    assert both.log10_rate == pytest.approx(-12.0 + math.log10(2), abs=0.01)


def test_factor_of_two_in_sigma_is_seen():
    narrow = ber.estimate([70.34], [1000.0], 10.0).log10_rate
    wide = ber.estimate([70.34], [1000.0], 20.0).log10_rate
    assert wide == pytest.approx(-3.661, abs=0.005)
    assert narrow < wide - 8


def test_negative_margin_is_a_likely_error():
    assert ber.estimate([-30.0], [200.0], 10.0).log10_rate == pytest.approx(math.log10(0.99865), abs=1e-3)


def test_worst_side_is_taken_in_either_order():
    early_first = ber.estimate([40.0, 300.0], [300.0, 300.0], 10.0)
    late_first = ber.estimate([300.0, 300.0], [300.0, 40.0], 10.0)
    assert early_first.log10_rate == pytest.approx(late_first.log10_rate)
    assert early_first.early_ps == 40.0 and late_first.late_ps == 40.0


def test_lost_bit_counts_as_an_error():
    clean = ber.estimate([300.0] * 1000, [300.0] * 1000, 10.0)
    slipped = ber.estimate([300.0] * 1000, [300.0] * 1000, 10.0, slips=1)
    assert clean.log10_rate < -100
    assert slipped.log10_rate == pytest.approx(-3.0, abs=1e-6)


def test_worst_of_runs_in_either_order():
    a = ber.estimate([60.0], [300.0], 10.0)
    b = ber.estimate([80.0], [300.0], 10.0)
    assert ber.worst([a, b]) is a
    assert ber.worst([b, a]) is a


def test_bad_inputs_fail():
    with pytest.raises(ber.EstimateError, match="non-empty"):
        ber.estimate([], [], 10.0)
    with pytest.raises(ber.EstimateError, match="against"):
        ber.estimate([1.0, 2.0], [1.0], 10.0)
    with pytest.raises(ber.EstimateError, match="sigma"):
        ber.estimate([1.0], [1.0], 0.0)
    with pytest.raises(ber.EstimateError, match="numeric"):
        ber.estimate(["wide"], [1.0], 10.0)
    with pytest.raises(ber.EstimateError, match="NaN"):
        ber.estimate([float("nan")], [1.0], 10.0)
    with pytest.raises(ber.EstimateError):
        ber.worst([])
