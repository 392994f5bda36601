# ==============================================================================
# test_chain.py             delay chain extraction
# ==============================================================================
import importlib.util
import pathlib

import numpy as np
import pytest

from ormatch import chain, ngspice, steps, waves
from ormatch import chain_decks as decks

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 3.2e-9


def square(time, delay, period=PERIOD, edge=60e-12, vdd=1.2):
    """Trapezoid clock that rises at delay plus every period."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def taps_for(delays, stop=20e-9, step=7e-12):
    time = np.arange(0, stop, step)
    return time, [waves.crossings(time, square(time, delay), 0.6, "rising") for delay in delays]


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Chain delay
# ------------------------------------------------------------------------------

def test_chain_of_segments_gives_known_delay_in_periods():
    # eight segments of 0.8 ns add up to 6.4 ns, two periods
    time, taps = taps_for([0.1e-9 + 0.8e-9 * k for k in range(9)], stop=30e-9)
    delay = chain.chain_delay(taps, 4e-9, PERIOD)
    assert chain.in_periods(delay, PERIOD) == pytest.approx(2.0, abs=1e-3)


def test_segment_takes_the_edge_it_launched():
    # the output edge of the previous input edge arrives after the launch
    time, (first, second) = taps_for([0.1e-9, 0.1e-9 + 0.5e-9])
    assert chain.segment_delay(first, second, 3.0e-9, PERIOD) == pytest.approx(0.5e-9, abs=1e-12)
    # taps given in the wrong order read as the rest of the period
    assert chain.segment_delay(second, first, 3.0e-9, PERIOD) == pytest.approx(2.7e-9, abs=1e-12)


def test_segment_without_an_output_edge_within_a_period_fails():
    time, (first,) = taps_for([0.1e-9])
    late = np.array([first[0] + 1.1 * PERIOD])
    with pytest.raises(chain.ExtractionError):
        chain.segment_delay(first, late, 0.0, PERIOD)


def test_missing_tap_or_edge_fails():
    time, taps = taps_for([0.1e-9, 0.6e-9])
    with pytest.raises(chain.ExtractionError):
        chain.chain_delay(taps[:1], 0.0, PERIOD)
    with pytest.raises(chain.ExtractionError):
        chain.segment_delay(taps[0], np.array([]), 0.0, PERIOD)
    with pytest.raises(chain.ExtractionError):
        chain.segment_delay(taps[0], taps[1], 1.0, PERIOD)


def test_recorded_taps_case():
    # taps.txt holds c0 and c16 of a chain 1.5 periods long, 2 ps steps
    data = np.loadtxt(CASES / "chain_taps.txt", skiprows=1)
    first = waves.crossings(data[:, 0], data[:, 1], 0.6, "rising")
    last = waves.crossings(data[:, 0], data[:, 2], 0.6, "rising")
    # a 1.5 period chain is split in three segments of half a period each
    middle = first + 0.75 * PERIOD
    delay = chain.chain_delay([first, middle, last], 1e-9, PERIOD)
    assert chain.in_periods(delay, PERIOD) == pytest.approx(1.5, abs=2e-3)


# ------------------------------------------------------------------------------
# Lock point, worst value, match and clock to q
# ------------------------------------------------------------------------------

def test_lock_point_interpolation():
    points = [0.0, 0.3, 0.6, 0.9, 1.2]
    periods = [1.5, 1.7, 2.1, 2.3, 2.4]
    assert chain.interpolate(points, periods, 2.0) == pytest.approx(0.525)
    with pytest.raises(chain.ExtractionError):
        chain.interpolate(points, periods, 2.6)
    with pytest.raises(chain.ExtractionError):
        chain.interpolate(points[::-1], periods, 2.0)


def test_largest_magnitude_in_both_orders():
    assert chain.largest_magnitude([0.4, -1.2, 0.9]) == -1.2
    assert chain.largest_magnitude([0.9, -1.2, 0.4]) == -1.2
    assert chain.largest_magnitude([1.3, -0.2]) == 1.3
    assert chain.largest_magnitude([-0.2, 1.3]) == 1.3
    with pytest.raises(chain.ExtractionError):
        chain.largest_magnitude([])


def test_match_sign_and_scale():
    assert chain.match_pct(202e-12, 200e-12) == pytest.approx(1.0)
    assert chain.match_pct(200e-12, 202e-12) == pytest.approx(-0.990, abs=1e-3)
    with pytest.raises(chain.ExtractionError):
        chain.match_pct(1e-12, 0.0)


def test_clock_to_q_takes_the_worst_edge():
    clock = np.array([1e-9, 4.2e-9, 7.4e-9])
    assert chain.clock_to_q(clock, [1.09e-9, 4.33e-9, 7.5e-9], PERIOD) == pytest.approx(130e-12)
    assert chain.clock_to_q(clock, [1.13e-9, 4.29e-9, 7.5e-9], PERIOD) == pytest.approx(130e-12)
    with pytest.raises(chain.ExtractionError):
        chain.clock_to_q(clock, [], PERIOD)
    with pytest.raises(chain.ExtractionError):
        chain.clock_to_q(clock, [3.0e-9], PERIOD)


# ------------------------------------------------------------------------------
# Sampler decks: lock point, settling, margins, start-point split
# ------------------------------------------------------------------------------

def test_lock_point_known_answer():
    points = [0.3, 0.45, 0.6, 0.75, 0.9]
    delays = [1.6 * PERIOD, 1.8 * PERIOD, 2.0 * PERIOD, 2.2 * PERIOD, 2.4 * PERIOD]
    assert decks.lock_point(points, delays) == pytest.approx(0.6, abs=1e-9)
    # a curve twice as steep crosses two periods earlier
    steep = [1.2 * PERIOD, 1.6 * PERIOD, 2.0 * PERIOD, 2.4 * PERIOD, 2.8 * PERIOD]
    shifted = [1.4 * PERIOD, 1.8 * PERIOD, 2.2 * PERIOD, 2.6 * PERIOD, 3.0 * PERIOD]
    assert decks.lock_point(points, steep) == pytest.approx(0.6, abs=1e-9)
    assert decks.lock_point(points, shifted) == pytest.approx(0.525, abs=1e-3)


def test_lock_point_rejects_a_non_monotonic_sweep():
    points = [0.3, 0.45, 0.6, 0.75, 0.9]
    with pytest.raises(ngspice.SimulationError, match="not increasing"):
        decks.lock_point(points, [1.6 * PERIOD, 1.9 * PERIOD, 1.8 * PERIOD, 2.2 * PERIOD, 2.4 * PERIOD])
    with pytest.raises(ngspice.SimulationError, match="must increase"):
        decks.lock_point(points[::-1], [1.6 * PERIOD, 1.8 * PERIOD, 2.0 * PERIOD, 2.2 * PERIOD, 2.4 * PERIOD])


def test_lock_point_outside_the_sweep_fails():
    points = [0.3, 0.45, 0.6, 0.75, 0.9]
    with pytest.raises(ngspice.SimulationError, match="outside"):
        decks.lock_point(points, [1.2 * PERIOD, 1.3 * PERIOD, 1.4 * PERIOD, 1.5 * PERIOD, 1.9 * PERIOD])
    with pytest.raises(ngspice.SimulationError, match="outside"):
        decks.lock_point(points, [2.1 * PERIOD, 2.3 * PERIOD, 2.4 * PERIOD, 2.5 * PERIOD, 2.9 * PERIOD])
    with pytest.raises(ngspice.SimulationError):
        decks.lock_point(points[:2], [float("nan"), 2.1 * PERIOD])


def test_phase_error_sign_and_settling():
    c0 = 0.2e-9 + PERIOD * np.arange(8)
    error = np.array([30, 12, 4, -3, 2, 1, -4, 2]) * 1e-12
    errors = decks.phase_errors(c0, c0 + error, PERIOD)
    assert [e for _, e in errors] == pytest.approx(list(error), abs=1e-15)
    assert decks.phase_errors(c0, c0 - error, PERIOD)[0][1] == pytest.approx(-30e-12, abs=1e-15)
    time, index = decks.settled_from(errors, 5e-12)
    assert index == 2 and time == pytest.approx(c0[2])
    # the first edge within the limit counts, from either side
    assert decks.settled_from([(c0[0], -9e-12), (c0[1], -4e-12), (c0[2], 9e-12)], 5e-12)[1] == 1
    assert decks.settled_from([(c0[0], 8e-12), (c0[1], -6e-12)], 5e-12) == (None, None)


def test_edge_margins_in_both_orders():
    clock = np.array([1e-9, 4.2e-9])
    data = np.array([0.88e-9, 1.08e-9, 4.0e-9, 4.5e-9])
    setup, hold = decks.edge_margins(data, clock, PERIOD)
    assert setup == pytest.approx(120e-12) and hold == pytest.approx(80e-12)
    setup, hold = decks.edge_margins(data[::-1], clock[::-1], PERIOD)
    assert setup == pytest.approx(120e-12) and hold == pytest.approx(80e-12)
    assert decks.edge_margins([], clock, PERIOD) == (None, None)


def test_prbs7_is_maximal_length():
    bits = decks.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    runs = "".join(str(bit) for bit in bits)
    assert "1" * 7 in runs and "1" * 8 not in runs and "0" * 7 not in runs


def test_open_sampler_drops_the_pump(tmp_path, monkeypatch):
    text = decks.open_sampler()
    assert text.startswith(".subckt sampler_open vctl vbn vbp ")
    assert "dll_cp" not in text and text.rstrip().endswith(".ends sampler_open")
    (tmp_path / "sampler.spice").write_text(".subckt sampler a b\nxwin1 a b window\n.ends sampler\n")
    monkeypatch.setattr(ngspice, "LEVELS", tmp_path)
    with pytest.raises(ngspice.SimulationError, match="charge pump"):
        decks.open_sampler()
    (tmp_path / "sampler.spice").write_text("* nothing here\n")
    with pytest.raises(ngspice.SimulationError, match="no sampler"):
        decks.open_sampler()


def load_dll_bench():
    spec = importlib.util.spec_from_file_location("dll_bench", ROOT / "benches" / "dll.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_start_point_split_known_answer():
    dll = load_dll_bench()
    # 40 ps fixed and 100 ps at 100 uA; at 50 uA the current-set part doubles
    fixed, current = dll.split_delay((140e-12, 100e-6), (240e-12, 50e-6))
    assert fixed == pytest.approx(40e-12) and current == pytest.approx(100e-12)
    fixed, current = dll.split_delay((240e-12, 50e-6), (140e-12, 100e-6))
    assert fixed == pytest.approx(40e-12) and current == pytest.approx(200e-12)
    with pytest.raises(chain.ExtractionError):
        dll.split_delay((140e-12, 100e-6), (141e-12, 99e-6))


def test_dll_bench_refuses_a_netlist_without_bias_gen():
    dll = load_dll_bench()
    cells = "".join(".subckt %s a b\n.ends\n" % cell for cell in dll.NEEDED_CELLS if cell != "bias_gen")
    with pytest.raises(ngspice.SimulationError, match="bias_gen"):
        dll.check_cells(cells)
    dll.check_cells(cells + ".subckt bias_gen a b\n.ends\n")


def test_startup_chain_delays_and_rate():
    c0 = 0.2e-9 + PERIOD * np.arange(6)
    delays = 1.5 * PERIOD + 30e-12 * np.arange(6)
    found = decks.chain_delays(c0, c0 + delays)
    assert found == pytest.approx(delays, abs=1e-15)
    assert np.diff(found) == pytest.approx(np.full(5, 30e-12), abs=1e-15)
    # a missing c0 edge shows as an output before its launch
    with pytest.raises(steps.StepError):
        decks.chain_delays(c0[1:], c0[:-1] + 0.1e-9)
    with pytest.raises(steps.StepError):
        decks.chain_delays(c0[:1], c0[:1] + 1e-9)


def test_pulse_widths_pair_each_rise_with_the_next_fall():
    assert decks.pulse_widths([1e-9, 4e-9], [1.3e-9, 4.05e-9]) == pytest.approx([0.3e-9, 0.05e-9])
    assert decks.pulse_widths([1e-9, 4e-9], [0.9e-9, 1.3e-9]) == pytest.approx([0.3e-9])
    assert decks.pulse_widths([], [1e-9]) == []


def test_mismatch_spread_known_answer_and_refusals():
    dll = load_dll_bench()
    found = dll.spread("ss", [1.70, 1.74, 1.72])
    assert found["ss_start_min"] == pytest.approx(1.70) and found["ss_start_max"] == pytest.approx(1.74)
    assert found["ss_start_mean"] == pytest.approx(1.72)
    assert found["ss_start_sigma"] == pytest.approx(0.02)
    assert found["ss_start_sigma_pct"] == pytest.approx(100 * 0.02 / 1.72)
    assert dll.spread("ss", [1.74, 1.72, 1.70]) == found
    for values in ([1.7], [1.7, float("nan")], [1.7, 0.0], []):
        with pytest.raises(chain.ExtractionError):
            dll.spread("ss", values)


def test_reset_changes_follow_the_slope_and_slew():
    dll = load_dll_bench()
    # 10 ns a volt and 1 mV a period gives 10 ps a period, shortening
    points = np.linspace(0.2, 1.3, 6)
    delays = 2e-9 + 10e-9 * points
    times = np.linspace(0, 100 * PERIOD, 500)
    vctl = 1.2 - 1e-3 * times / PERIOD
    ticks, levels, delay, changes = dll.reset_changes(times, vctl, points, delays, PERIOD)
    assert ticks.size == 101 and levels[0] == pytest.approx(1.2) and levels[-1] == pytest.approx(1.1)
    assert changes == pytest.approx(np.full(100, -10e-12), abs=1e-15)
    # the steep end of the curve gives the largest change, wherever it lies
    # a slope of 10 + 20 vctl ns a volt is steepest at the rail: 34 ps, and 16 ps at 0.3 V
    fine = np.linspace(0.2, 1.3, 12)
    steep = 2e-9 + 10e-9 * fine + 10e-9 * fine ** 2
    long_times = np.linspace(0, 900 * PERIOD, 5000)
    changes = dll.reset_changes(long_times, 1.2 - 1e-3 * long_times / PERIOD, fine, steep, PERIOD)[3]
    assert np.argmax(np.abs(changes)) < 5 and np.abs(changes).max() == pytest.approx(34e-12, rel=0.02)
    assert changes[-1] == pytest.approx(-16e-12, rel=0.03)
    with pytest.raises(chain.ExtractionError):
        dll.reset_changes(times, vctl, points, delays[::-1], PERIOD)
    with pytest.raises(chain.ExtractionError):
        dll.reset_changes(times, vctl + 0.5, points, delays, PERIOD)


def test_option_goes_ahead_of_the_one_tran_line(tmp_path):
    dll = load_dll_bench()
    deck = tmp_path / "a.sp"
    deck.write_text("title\nr1 a 0 1\n.tran 1p 1n\n.end\n")
    dll.with_option(deck, ".option gminsteps=0")
    assert deck.read_text().splitlines() == ["title", "r1 a 0 1", ".option gminsteps=0", ".tran 1p 1n", ".end"]
    deck.write_text("title\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        dll.with_option(deck, ".option gminsteps=0")
