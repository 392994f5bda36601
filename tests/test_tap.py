# ==============================================================================
# test_tap.py               tap polarity gap and clock tap figures
# ==============================================================================
import importlib.util
import pathlib

import numpy as np
import pytest

from ormatch import chain

from test_chain import DeckBench

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 800e-12


def load_dll_bench():
    spec = importlib.util.spec_from_file_location("dll_bench", ROOT / "benches" / "dll.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dll = load_dll_bench()


def alternating(count, rise_delay, fall_delay, drift=0.0, first_extra=0.0, start=0.5e-9):
    """Reference transitions of a 1010 pattern and the tap edges they launch.

    The tap delay grows by drift (s) every transition, and the first one is
    first_extra (s) late.
    """
    times = start + UI * np.arange(count)
    delays = np.where(np.arange(count) % 2 == 0, rise_delay, fall_delay) + drift * np.arange(count)
    delays[0] += first_extra
    taps = times + delays
    return times[0::2], times[1::2], taps[0::2], taps[1::2]


# ------------------------------------------------------------------------------
# Gap of one tap
# ------------------------------------------------------------------------------

def test_gap_known_answer_and_sign():
    assert dll.polarity_gap(*alternating(9, 300e-12, 310e-12)) == pytest.approx(10e-12, abs=1e-16)
    assert dll.polarity_gap(*alternating(9, 310e-12, 300e-12)) == pytest.approx(-10e-12, abs=1e-16)


def test_gap_drops_a_drifting_chain_and_the_first_transition():
    found = dll.polarity_gap(*alternating(9, 300e-12, 310e-12, drift=1.5e-12, first_extra=40e-12))
    assert found == pytest.approx(10e-12, abs=1e-16)


def test_gap_needs_its_transitions():
    with pytest.raises(chain.ExtractionError, match="needed"):
        dll.polarity_gap(*alternating(6, 300e-12, 310e-12))


def test_gap_of_unpaired_edges_fails():
    rise_reference, fall_reference, rise_tap, fall_tap = alternating(9, 300e-12, 310e-12)
    with pytest.raises(chain.ExtractionError, match="pair"):
        dll.polarity_gap(rise_reference, fall_reference, rise_tap - 400e-12, fall_tap)
    with pytest.raises(chain.ExtractionError, match="no edge"):
        dll.polarity_gap(rise_reference, fall_reference, [], fall_tap)
    # a missing fall leaves two rises side by side
    with pytest.raises(chain.ExtractionError, match="alternate"):
        dll.polarity_gap(rise_reference, np.delete(fall_reference, 1), rise_tap, np.delete(fall_tap, 1))


# ------------------------------------------------------------------------------
# Figures over the sixteen taps
# ------------------------------------------------------------------------------

def test_worst_tap_keeps_its_sign_in_both_orders():
    gaps = np.full(16, 5e-12)
    gaps[5], gaps[11] = -14e-12, 9e-12
    found = dll.gap_figures(gaps)
    assert found["fall_rise_gap_ps"] == pytest.approx(-14.0)
    assert found["fall_rise_gap_tap"] == 6
    assert found["fall_rise_gap_spread_ps"] == pytest.approx(23.0)
    found = dll.gap_figures(-gaps)
    assert found["fall_rise_gap_ps"] == pytest.approx(14.0) and found["fall_rise_gap_tap"] == 6


def test_figures_need_sixteen_finite_gaps():
    with pytest.raises(chain.ExtractionError):
        dll.gap_figures(np.zeros(15))
    gaps = np.zeros(16)
    gaps[3] = np.nan
    with pytest.raises(chain.ExtractionError):
        dll.gap_figures(gaps)


# ------------------------------------------------------------------------------
# Clock tap against the flop's data
# ------------------------------------------------------------------------------

def test_last_delay_takes_the_last_clock_edge():
    inputs = [0.2e-9, 3.4e-9, 6.6e-9]
    outputs = [1.8e-9, 5.0e-9, 8.25e-9]
    assert dll.last_delay(inputs, outputs) == pytest.approx(1.65e-9)
    with pytest.raises(chain.ExtractionError, match="needed"):
        dll.last_delay(inputs[:2], outputs)
    with pytest.raises(chain.ExtractionError, match="no output"):
        dll.last_delay(inputs, outputs[:2])


def test_edge_times_of_a_slow_fall_and_a_fast_rise():
    time = np.arange(0, 2e-9, 1e-12)
    wave = np.interp(time, [0, 0.5e-9, 0.6e-9, 1.2e-9, 1.4e-9], [0, 0, 1.2, 1.2, 0])
    assert dll.edge_time(time, wave, 1.2, "rising", 0.0) == pytest.approx(60e-12, abs=2e-12)
    assert dll.edge_time(time, wave, 1.2, "falling", 0.0) == pytest.approx(120e-12, abs=2e-12)
    with pytest.raises(chain.ExtractionError):
        dll.edge_time(time, wave, 1.2, "falling", 1.5e-9)


def test_window_deck_holds_the_flops_data(tmp_path):
    bench = DeckBench(tmp_path)
    high = dll.window_deck(bench, "high", 0.61, True).read_text()
    low = dll.window_deck(bench, "low", 0.61, False).read_text()
    assert bench.levels == ["clock_cell", "window"]
    assert "vdin_p din_p 0 {vdd}" in high and "vdin_n din_n 0 0" in high
    assert "vdin_p din_p 0 0" in low and "vdin_n din_n 0 {vdd}" in low
    assert "vctl  vctl 0 0.6100" in high
    assert " cmid q0 q1 q2 q3 vbn vbp vdd 0 window" in high
    assert "v(%s)" % dll.CLOCK_PIN in high


# ------------------------------------------------------------------------------
# Open-loop points
# ------------------------------------------------------------------------------

def test_held_point_ends_at_the_first_edge_and_averages_up_to_it(monkeypatch):
    calls = []

    def run_point(bench, name, value, stop, **options):
        calls.append(options)
        return 6.5e-9, "i_cell = -1.01e-04 from= 1e-10 to= 6.7e-09\ni_chain = -3.2e-03\n", stop

    monkeypatch.setattr(dll.decks, "run_point", run_point)
    delay, found, _ = dll.point(None, "point2", 0.9, dll.POINT_BOUND, state="state.nodeset")
    assert delay == 6.5e-9 and found == {"i_cell": pytest.approx(-1.01e-4)}
    assert calls[0]["first_edge"] and calls[0]["state"] == "state.nodeset"
    meas = [line for line in calls[0]["extra"].splitlines() if line.startswith(".meas")]
    assert meas == [".meas tran i_cell avg i(vprobe) from=1e-10"]

    dll.point(None, "start", 0.0, 10.4e-9, data=True, window=(7.2e-9, 10.4e-9))
    assert not calls[1]["first_edge"]
    meas = [line for line in calls[1]["extra"].splitlines() if line.startswith(".meas")]
    assert meas == [".meas tran i_cell avg i(vprobe) from=1e-10 to=1.04e-08",
                    ".meas tran i_chain avg i(vchain) from=7.2e-09 to=1.04e-08"]


def test_plain_state_renames_vbn_and_drops_the_probe(tmp_path):
    state = tmp_path / "state.nodeset"
    state.write_text(".nodeset\n+ v(cin_p)=1e-07\n+ v(probe)=0.6\n+ v(probe_s)=0.35\n+ v(vbn)=0.658\n"
                     "+ v(vchain)=1.2\n+ v(xs.vbn_win1)=0.657\n")
    path = dll.plain_state(DeckBench(tmp_path), state)
    assert path.read_text() == ".nodeset\n+ v(cin_p)=1e-07\n+ v(xs.vbn)=0.658\n+ v(xs.vbn_win1)=0.657\n"


def test_plain_state_of_a_missing_or_garbled_state_fails(tmp_path):
    with pytest.raises(dll.ngspice.SimulationError, match="missing"):
        dll.plain_state(DeckBench(tmp_path), tmp_path / "state.nodeset")
    (tmp_path / "state.nodeset").write_text("v(vbn)=0.658\n")
    with pytest.raises(dll.ngspice.SimulationError, match="no nodesets"):
        dll.plain_state(DeckBench(tmp_path), tmp_path / "state.nodeset")
