# ==============================================================================
# test_model_pulse.py       pulse cursors and crossings of known ISI
# ==============================================================================

import numpy as np
import pytest

from model import ctle, pulse
from model.link import Link
from model.params import Params

from test_model_link import NOMINAL

UI = 800.0


def trapezoid(time, edge=200.0):
    """One bit of height 1 with linear edges centred on its boundaries."""
    rise = np.clip((time + edge / 2) / edge, 0, 1)
    fall = np.clip((time - UI + edge / 2) / edge, 0, 1)
    return rise - fall


def isi_pulse(post):
    time = np.arange(-4000.0, 8000.0, 1.0)
    return time, trapezoid(time) + post * trapezoid(time - UI)


def deviations(post, bits=None):
    params = Params.load(NOMINAL)
    link = Link(params, bits=bits, rj_ps=0.0, dll_locked=True)
    synthetic = pulse.Cursors.from_pulse(*isi_pulse(post))
    link.cursors = {code: synthetic for code in range(8)}
    for _ in range(100):
        link.next_word()
    return synthetic, np.asarray(link.crossing_deviations_ps())


def test_reference_is_the_edge_after_a_long_run():
    # a lone edge after a long run crosses where 2r - 1 - h = 0, at h x 100 ps
    synthetic = pulse.Cursors.from_pulse(*isi_pulse(0.2))
    assert synthetic.reference_ps == pytest.approx(20.0, abs=0.2)
    assert pulse.Cursors.from_pulse(*isi_pulse(0.0)).reference_ps == pytest.approx(0.0, abs=0.2)


@pytest.mark.parametrize("post, shift", [(0.2, -20.0), (0.4, -40.0), (-0.2, 20.0)])
def test_crossings_of_a_known_post_cursor(post, shift):
    # an edge after a single bit crosses h x 100 ps away from one after a run
    _, det = deviations(post)
    values = np.unique(np.round(det, 1))
    assert values.size == 2
    assert sorted(values) == pytest.approx(sorted([0.0, shift]), abs=0.5)


def test_pulse_without_isi_crosses_on_the_boundary():
    _, det = deviations(0.0)
    assert np.max(np.abs(det)) < 0.5


def test_short_or_garbled_pulse_fails():
    with pytest.raises(ValueError, match="pulse"):
        pulse.Cursors.from_pulse([0.0, 1.0], [0.0, 1.0])
    time = np.arange(0.0, 100.0)
    with pytest.raises(ValueError, match="pulse"):
        pulse.Cursors.from_pulse(time, time[:-1])


def test_channel_pulse_is_delayed_and_lossy():
    params = Params.load(NOMINAL)
    time, volts = pulse.pulse("host15", params, 0)
    peak = time[np.argmax(volts)]
    # 12.7 ns of group delay behind the 2 ns start and a loss far below the 0.8 V swing
    assert 15200.0 < peak < 16800.0
    assert np.max(volts) < 0.4
    with pytest.raises(ValueError, match="no channel"):
        pulse.pulse("nochannel", params, 0)


def test_ctle_boost_rises_with_code():
    params = Params.load(NOMINAL)
    boosts = [ctle.boost_db(params, code) for code in range(8)]
    assert all(b > a for a, b in zip(boosts, boosts[1:]))
    with pytest.raises(ValueError, match="out of range"):
        ctle.response(params, 8, [1e9])
