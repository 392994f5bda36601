# ==============================================================================
# test_flop.py              flop aperture measurements
# ==============================================================================
import numpy as np
import pytest

from ormatch import flop

VDD = 1.2
STEP = 1e-12
TIME = np.arange(0, 6e-9, STEP)


def ramp(edges, start, time=TIME, rise=60e-12, vdd=VDD):
    """Trapezoid that starts at start (0 or vdd) and toggles at each edge's mid-rail time."""
    value = np.full(time.shape, float(start))
    level = float(start)
    for edge in edges:
        target = vdd - level
        fraction = np.clip((time - (edge - rise / 2)) / rise, 0, 1)
        value = np.where(time >= edge - rise / 2, level + (target - level) * fraction, value)
        level = target
    return value


def bump(center, height, width=40e-12):
    return height * np.clip(1 - np.abs(TIME - center) / (width / 2), 0, None)


CLOCK = ramp([1.0e-9, 2.6e-9, 4.2e-9], 0)
AFTER = 3.4e-9


# ------------------------------------------------------------------------------
# One capture
# ------------------------------------------------------------------------------

def test_capture_reads_offset_and_clock_to_q():
    data = ramp([4.15e-9], 0)
    q = ramp([4.32e-9], 0)
    result = flop.capture(TIME, data, CLOCK, q, VDD, True, AFTER)
    assert result["offset"] == pytest.approx(-50e-12, abs=0.5e-12)
    assert result["new"]
    assert result["delay"] == pytest.approx(120e-12, abs=0.5e-12)


def test_capture_of_falling_data_after_the_clock_keeps_old_value():
    data = ramp([4.23e-9], VDD)
    q = VDD - bump(4.3e-9, 0.3)
    result = flop.capture(TIME, data, CLOCK, q, VDD, False, AFTER)
    assert result["offset"] == pytest.approx(30e-12, abs=0.5e-12)
    assert not result["new"]
    assert result["glitch"] == pytest.approx(0.25, abs=0.01)
    assert result["delay"] is None


def test_capture_takes_the_data_edge_of_the_tested_polarity():
    # a rising data edge is the nearest, but the falling test reads the falling one
    data = ramp([4.1e-9, 4.25e-9], VDD)
    q = ramp([4.4e-9], VDD)
    result = flop.capture(TIME, data, CLOCK, q, VDD, False, AFTER)
    assert result["offset"] == pytest.approx(-100e-12, abs=0.5e-12)


def test_capture_measures_from_the_rising_clock_edge_after_the_prep_edge():
    data = ramp([4.15e-9], 0)
    q = ramp([4.32e-9], 0)
    result = flop.capture(TIME, data, CLOCK, q, VDD, True, 0.0)
    # from the prep edge at 1.0 ns the same data edge is 3.15 ns late
    assert result["offset"] == pytest.approx(3.15e-9, abs=1e-12)


def test_capture_refuses_q_without_the_old_value():
    data = ramp([4.15e-9], 0)
    with pytest.raises(flop.FlopError, match="old value"):
        flop.capture(TIME, data, CLOCK, np.full(TIME.shape, VDD), VDD, True, AFTER)


def test_capture_refuses_missing_or_garbled_input():
    data = ramp([4.15e-9], 0)
    q = ramp([4.32e-9], 0)
    with pytest.raises(flop.FlopError, match="clock"):
        flop.capture(TIME, data, np.zeros(TIME.shape), q, VDD, True, AFTER)
    with pytest.raises(flop.FlopError, match="data"):
        flop.capture(TIME, np.zeros(TIME.shape), CLOCK, q, VDD, True, AFTER)
    garbled = q.copy()
    garbled[100] = np.nan
    with pytest.raises(flop.waves.WaveformError):
        flop.capture(TIME, data, CLOCK, garbled, VDD, True, AFTER)
    with pytest.raises(flop.FlopError, match="vdd"):
        flop.capture(TIME, data, CLOCK, q, "high", True, AFTER)


# ------------------------------------------------------------------------------
# Pass tests
# ------------------------------------------------------------------------------

def test_setup_passes_within_the_push_out_only():
    assert flop.takes_new({"new": True, "delay": 109e-12}, 100e-12)
    assert not flop.takes_new({"new": True, "delay": 111e-12}, 100e-12)
    assert not flop.takes_new({"new": False, "delay": None, "glitch": 0.0}, 100e-12)


def test_hold_passes_within_the_glitch_bound_only():
    assert flop.keeps_old({"new": False, "glitch": 0.09})
    assert not flop.keeps_old({"new": False, "glitch": 0.11})
    assert not flop.keeps_old({"new": True, "delay": 1e-10, "glitch": None})


# ------------------------------------------------------------------------------
# Searches and the combined aperture
# ------------------------------------------------------------------------------

def step_probe(boundary):
    """A flop that takes the new value exactly when data leads the boundary."""
    def probe(offset):
        new = offset < boundary
        return {"offset": offset, "new": new, "delay": 100e-12 if new else None,
                "glitch": None if new else 0.0}
    return probe


def test_bisect_finds_a_setup_boundary():
    passing, failing = flop.bisect(step_probe(-37e-12), lambda r: r["new"], -300e-12, 200e-12, 9, True)
    assert passing["offset"] < -37e-12 <= failing["offset"]
    assert failing["offset"] - passing["offset"] < 1e-12


def test_bisect_finds_a_hold_boundary_passing_at_the_high_end():
    passing, failing = flop.bisect(step_probe(25e-12), flop.keeps_old, -300e-12, 200e-12, 9, False)
    assert failing["offset"] < 25e-12 <= passing["offset"]
    assert passing["offset"] - failing["offset"] < 1e-12


def test_bisect_refuses_a_test_that_never_changes():
    with pytest.raises(flop.FlopError, match="does not change"):
        flop.bisect(step_probe(500e-12), lambda r: r["new"], -300e-12, 200e-12, 9, True)


def test_combine_takes_the_worst_side_of_each_polarity_in_either_order():
    first = {"setup_rise": 30e-12, "setup_fall": 20e-12, "hold_rise": -5e-12, "hold_fall": 12e-12}
    second = {"setup_rise": 20e-12, "setup_fall": 30e-12, "hold_rise": 12e-12, "hold_fall": -5e-12}
    for figures in (first, second):
        result = flop.combine(figures)
        assert result["setup"] == pytest.approx(30e-12)
        assert result["hold"] == pytest.approx(12e-12)
        assert result["aperture"] == pytest.approx(42e-12)


def test_combine_refuses_missing_or_garbled_figures():
    figures = {"setup_rise": 30e-12, "setup_fall": 20e-12, "hold_rise": -5e-12}
    with pytest.raises(flop.FlopError, match="hold_fall"):
        flop.combine(figures)
    figures["hold_fall"] = float("nan")
    with pytest.raises(flop.FlopError, match="finite"):
        flop.combine(figures)


def test_bias_point_meets_the_target_cell():
    law = lambda vctl: 150e-12 + 200e-12 * vctl ** 2
    vctl = flop.bias_point(law, 0.0, 0.6)
    assert law(vctl) == pytest.approx(flop.CELL_TARGET, abs=3e-12)


def test_bias_point_clamps_and_refuses_a_falling_law():
    assert flop.bias_point(lambda vctl: 210e-12 + 100e-12 * vctl, 0.0, 0.6) == 0.0
    assert flop.bias_point(lambda vctl: 100e-12 + 100e-12 * vctl, 0.0, 0.6) == 0.6
    with pytest.raises(flop.FlopError, match="grow"):
        flop.bias_point(lambda vctl: 300e-12 - 100e-12 * vctl, 0.0, 0.6)


# ------------------------------------------------------------------------------
# Retimer slack and the word clock
# ------------------------------------------------------------------------------

TAP = np.array([-2.2e-9, 1.0e-9, 4.2e-9, 7.4e-9])
RETIMING = TAP + 0.3e-9
FIGURES = {"setup_rise": 100e-12, "setup_fall": 120e-12, "hold_rise": -50e-12, "hold_fall": -70e-12}


def test_capture_edge_follows_the_wavefront_of_the_launching_clock():
    assert flop.capture_edge("after_tap", 0.8e-9, TAP, RETIMING) == pytest.approx(1.3e-9)
    assert flop.capture_edge("next_after_tap", 1.2e-9, TAP, RETIMING) == pytest.approx(4.5e-9)
    assert flop.capture_edge("next", 1.3e-9, TAP, RETIMING) == pytest.approx(4.5e-9)
    with pytest.raises(flop.FlopError, match="rule"):
        flop.capture_edge("nearest", 1.2e-9, TAP, RETIMING)


def test_slack_of_a_stage_before_the_tap_in_either_order():
    launches = [(0.95e-9, "rise"), (4.1e-9, "fall")]
    clock = np.array([0.8e-9, 4.0e-9])
    for order in (launches, launches[::-1]):
        setup, hold = flop.slack(order, clock, TAP, RETIMING, "after_tap", FIGURES)
        # 1.3 - 0.95 - 0.10 against 4.5 - 4.1 - 0.12
        assert setup == pytest.approx(250e-12, abs=1e-13)
        # 0.95 + 1.9 + 0.05 against 4.1 - 1.3 + 0.07
        assert hold == pytest.approx(2.87e-9, abs=1e-13)


def test_slack_of_a_stage_after_the_tap_reads_its_hold():
    # stage 9 clocked 0.2 ns after the tap launches 0.15 ns later, 0.05 ns after clk_rt
    setup, hold = flop.slack([(1.35e-9, "fall")], np.array([1.2e-9]), TAP, RETIMING,
                             "next_after_tap", FIGURES)
    assert hold == pytest.approx(120e-12, abs=1e-13)
    assert setup == pytest.approx(3.03e-9, abs=1e-13)


def test_slack_refuses_missing_edges():
    with pytest.raises(flop.FlopError, match="no data edge"):
        flop.slack([], np.array([0.8e-9]), TAP, RETIMING, "after_tap", FIGURES)
    with pytest.raises(flop.FlopError, match="before"):
        flop.slack([(0.95e-9, "rise")], np.array([2.0e-9]), TAP, RETIMING, "after_tap", FIGURES)


TIME_LONG = np.arange(0, 26e-9, 2e-12)


def divided(stuck=False, double=False):
    clock_edges = 0.5e-9 + 3.2e-9 * np.arange(8)
    clock = ramp(np.sort(np.concatenate([clock_edges, clock_edges + 1.6e-9])), 0, TIME_LONG)
    word_edges = clock_edges + 0.2e-9
    if stuck:
        word_edges = np.delete(word_edges, 4)
    if double:
        word_edges = np.sort(np.append(word_edges, word_edges[3] + 1.0e-9))
    return clock, ramp(word_edges, 0, TIME_LONG)


def test_divider_reads_a_clean_half_rate_clock():
    clock, word = divided()
    result = flop.divider(TIME_LONG, clock, word, VDD, 1.0e-9)
    assert result["word_period_min"] == pytest.approx(6.4e-9, abs=2e-12)
    assert result["word_period_max"] == pytest.approx(6.4e-9, abs=2e-12)
    assert result["word_high_min"] == pytest.approx(3.2e-9, abs=2e-12)
    assert result["word_delay_max"] == pytest.approx(0.2e-9, abs=2e-12)


@pytest.mark.parametrize("fault", ["stuck", "double"])
def test_divider_refuses_a_missing_or_extra_toggle(fault):
    clock, word = divided(**{fault: True})
    with pytest.raises(flop.FlopError, match="toggle"):
        flop.divider(TIME_LONG, clock, word, VDD, 1.0e-9)


# ------------------------------------------------------------------------------
# Decision centre and the seed spread
# ------------------------------------------------------------------------------

def test_decision_centre_sign():
    assert flop.decision_centre({"setup": 30e-12, "hold": -10e-12}) == pytest.approx(-20e-12)
    assert flop.decision_centre({"setup": -10e-12, "hold": 30e-12}) == pytest.approx(20e-12)
    with pytest.raises(flop.FlopError):
        flop.decision_centre({"setup": 30e-12})


def load_flop_bench():
    import importlib.util
    import pathlib
    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "flop.py"
    spec = importlib.util.spec_from_file_location("flop_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_seed_spread_known_answer_and_refusals():
    bench = load_flop_bench()
    mean, sigma, high = bench.spread([28e-12, 30e-12, 32e-12])
    assert mean == pytest.approx(30e-12) and sigma == pytest.approx(2e-12)
    assert high == pytest.approx(36e-12)
    with pytest.raises(flop.FlopError):
        bench.spread([30e-12])
    with pytest.raises(flop.FlopError):
        bench.spread([30e-12, np.nan])
