# ==============================================================================
# test_model_link.py        link model: words, DLL and parameters
# ==============================================================================

import json
import pathlib

import numpy as np
import pytest

from model import dll
from model.link import Link, LinkError
from model.params import Params, ParamsError
from ormatch import lane_measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NOMINAL = CASES / "model_nominal.json"


@pytest.fixture(scope="module")
def params():
    return Params.load(NOMINAL)


def samples(words):
    return ((np.asarray(words)[:, None] >> np.arange(16)) & 1).reshape(-1)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_nominal_round_trip(params):
    again = Params.from_dict(params.to_dict())
    assert again.steps_ps == params.steps_ps
    assert "nominal" in again.source


def test_missing_parameter_fails_with_its_name(params):
    tree = params.to_dict()
    del tree["dll"]["filter_pf"]
    with pytest.raises(ParamsError, match="dll.filter_pf"):
        Params.from_dict(tree)


def test_garbled_parameters_fail(params, tmp_path):
    tree = params.to_dict()
    tree["dac"]["delay_ps"][5] = "fast"
    with pytest.raises(ParamsError, match=r"dac.delay_ps\[5\]"):
        Params.from_dict(tree)
    tree = params.to_dict()
    tree["steps_ps"][15] += 100
    with pytest.raises(ParamsError, match="one period"):
        Params.from_dict(tree)
    path = tmp_path / "broken.json"
    path.write_text("{\"source\": ")
    with pytest.raises(ParamsError, match="not JSON"):
        Params.load(path)
    with pytest.raises(ParamsError, match="missing"):
        Params.load(tmp_path / "absent.json")


# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------

def recovered(link, words, skip):
    stream = lane_measure.drop_isolated(samples([link.next_word() for _ in range(words)])[skip * 16:])
    b = lane_measure.boundary_sample(lane_measure.transition_histogram(stream))
    return stream[b + 2::4], b


def test_prbs7_recovered_without_error(params):
    link = Link(params, dll_locked=True, rj_ps=0.0)
    link.set_codes(6, 32)
    bits, _ = recovered(link, 600, 100)
    assert lane_measure.check_prbs7(bits) == (0, bits.size - 7)


def test_offset_of_one_step_moves_transitions_one_sample(params):
    positions = []
    for offset in (0.0, 201.3):
        link = Link(params, dll_locked=True, rj_ps=0.0, offset_ps=offset)
        link.set_codes(6, 32)
        stream = samples([link.next_word() for _ in range(300)])[1600:]
        histogram = lane_measure.transition_histogram(lane_measure.drop_isolated(stream))
        positions.append(lane_measure.boundary_sample(histogram))
    assert (positions[1] - positions[0]) % 4 == 1


def test_idle_line_has_no_transition(params):
    link = Link(params, bits=lambda index: 0, dll_locked=True)
    assert all(link.next_word() == 0 for _ in range(200))


def test_list_of_bits_repeats(params):
    pattern = [1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1]
    link = Link(params, bits=pattern, dll_locked=True, rj_ps=0.0)
    link.set_codes(6, 32)
    for _ in range(200):
        link.next_word()
    assert link.sent_bits(32) == pattern + pattern


def test_garbled_bits_fail(params):
    link = Link(params, bits=[0, 1, 2], dll_locked=True)
    with pytest.raises(LinkError, match="not 0 or 1"):
        for _ in range(50):
            link.next_word()


def test_codes_out_of_range_fail(params):
    link = Link(params)
    with pytest.raises(LinkError, match="out of range"):
        link.set_codes(8, 0)
    with pytest.raises(LinkError, match="out of range"):
        link.set_codes(0, 64)


def test_reversed_dac_moves_the_other_way(params):
    link = Link(params, dll_locked=True)
    backward = Link(params, dll_locked=True, dac_reversed=True)
    assert link.dac[0] > link.dac[63]
    assert backward.dac[0] < backward.dac[63]


# ------------------------------------------------------------------------------
# DLL
# ------------------------------------------------------------------------------

def test_dll_locks_after_reset_and_drops_in_a_slip(params):
    link = Link(params)
    link.set_codes(4, 32, 1)
    for _ in range(100):
        link.next_word()
    assert link.dll_lock() == 0
    link.set_codes(4, 32, 0)
    periods = 0
    while not link.dll_lock() and periods < 20000:
        link.next_word()
        periods += 1
    assert 0 < periods < 20000
    assert periods == pytest.approx(dll.lock_periods(params), abs=2)
    for code in range(32, 10, -4):
        link.set_codes(4, code)
        link.next_word()
        link.next_word()
    assert link.dll_lock() == 0


# ------------------------------------------------------------------------------
# Falling-edge skew at the flop pins
# ------------------------------------------------------------------------------

def crossing_times(params, skew):
    tree = params.to_dict()
    tree["fall_skew_ps"] = skew
    link = Link(Params.from_dict(tree), rj_ps=0.0, dll_locked=True)
    for _ in range(40):
        link.next_word()
    order = np.argsort(link.cross_boundary, kind="stable")
    return (np.array(link.cross_det)[order], np.array(link.cross_polarity)[order])


def test_fall_skew_delays_only_falling_crossings(params):
    plain, polarity = crossing_times(params, 0.0)
    late, again = crossing_times(params, 60.0)
    assert np.array_equal(polarity, again) and polarity.any() and not polarity.all()
    shift = late - plain
    assert np.allclose(shift[polarity == 1], 0.0, atol=1e-9)
    assert np.allclose(shift[polarity == 0], 60.0, atol=1e-9)


def test_fall_skew_out_of_range_fails(params):
    tree = params.to_dict()
    tree["fall_skew_ps"] = "late"
    with pytest.raises(ParamsError, match="fall_skew_ps"):
        Params.from_dict(tree)


# ------------------------------------------------------------------------------
# Falling delay at the chain outputs
# ------------------------------------------------------------------------------

def chain_link(params, skew, chain_fall):
    tree = params.to_dict()
    tree["fall_skew_ps"] = skew
    if chain_fall is not None:
        tree["chain_fall_ps"] = chain_fall
    link = Link(Params.from_dict(tree), rj_ps=0.0, dll_locked=True)
    for _ in range(40):
        link.next_word()
    return link


def test_chain_outputs_fall_by_their_own_delay_and_the_pins_by_the_skew(params):
    chain_fall = [60.0 + stage for stage in range(16)]
    link = chain_link(params, -5.0, chain_fall)
    det = np.array(link.cross_det)
    polarity = np.array(link.cross_polarity)
    for stage in (1, 9, 16):
        rising, falling = link.tap_crossings(stage)
        assert np.allclose(rising, np.sort(det[polarity == 1]))
        assert np.allclose(falling, np.sort(det[polarity == 0]) + 5.0 + chain_fall[stage - 1])
    plain = chain_link(params, -5.0, None)
    assert np.array_equal(plain.cross_det, link.cross_det)
    assert np.allclose(plain.tap_crossings(4)[1], np.sort(det[polarity == 0]))


@pytest.mark.parametrize("chain_fall, message", [([60.0] * 15, "16 needed"),
                                                  ([60.0] * 15 + [300.0], "above"),
                                                  ("late", "list")])
def test_chain_fall_garbled_fails(params, chain_fall, message):
    tree = params.to_dict()
    tree["chain_fall_ps"] = chain_fall
    with pytest.raises(ParamsError, match="chain_fall_ps.*" + message):
        Params.from_dict(tree)
    with pytest.raises(Exception, match="stage"):
        chain_link(params, 0.0, None).tap_crossings(17)


# ------------------------------------------------------------------------------
# Steps deck chain scaled to lock
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("chain_delay", [6453.2, 6350.0])
def test_sample_offsets_follow_the_chain_at_lock(params, chain_delay):
    tree = params.to_dict()
    plain = Link(Params.from_dict(tree), rj_ps=0.0, dll_locked=True, clock_origin_ps=500.0)
    tree["chain_delay_ps"] = chain_delay
    scaled = Link(Params.from_dict(tree), rj_ps=0.0, dll_locked=True, clock_origin_ps=500.0)
    ratio = 6400.0 / chain_delay
    assert np.allclose(scaled.offsets, np.array(plain.offsets) * ratio)
    assert scaled.origin_ps - 500.0 == pytest.approx((plain.origin_ps - 500.0) * ratio)
    assert scaled.offsets[15] == pytest.approx(sum(params.steps_ps[:15]) * ratio)


def test_chain_delay_far_from_two_periods_fails(params):
    tree = params.to_dict()
    tree["chain_delay_ps"] = 3200.0
    with pytest.raises(ParamsError, match="chain_delay_ps"):
        Params.from_dict(tree)
