# ==============================================================================
# test_chain.py             delay chain extraction
# ==============================================================================
import importlib.util
import pathlib
import subprocess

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


def test_sampler_text_keeps_the_pump(tmp_path, monkeypatch):
    text = decks.sampler_text()
    assert text.startswith(".subckt sampler din_p din_n cin_p cin_n ibias icp dll_rst vctl")
    assert text.rstrip().endswith(".ends sampler")
    assert sum(line.split()[:1] == ["xcp"] for line in text.splitlines()) == 1
    (tmp_path / "sampler.spice").write_text(".subckt sampler a b\nxwin1 a b window\n.ends sampler\n")
    monkeypatch.setattr(ngspice, "LEVELS", tmp_path)
    with pytest.raises(ngspice.SimulationError, match="charge pump"):
        decks.sampler_text()
    (tmp_path / "sampler.spice").write_text("* nothing here\n")
    with pytest.raises(ngspice.SimulationError, match="no sampler"):
        decks.sampler_text()


class DeckBench:
    """Writes decks into a folder, as a signoff bench would."""

    def __init__(self, folder, cells=""):
        self.folder = folder
        self.vdd = 1.2
        self.cells = cells

    def deck(self, name, title, body, levels=()):
        path = self.folder / name
        path.write_text(title + "\n" + body + "\n.end\n")
        self.levels = list(levels)
        return path


def netlist_lines(path):
    """Device and subcircuit lines of a deck, without its sources, analysis and control."""
    text = path.read_text()
    kept = []
    for line in text[:text.index(".control")].splitlines()[1:]:
        words = line.split()
        if words and words[0][0].lower() in "xmrcdqs.+" and words[0].lower() != ".tran":
            kept.append(line)
    return kept


def test_sweep_and_closed_decks_share_one_netlist(tmp_path):
    bench = DeckBench(tmp_path)
    held = decks.sampler_deck(bench, "held", 0.61, 7e-9)
    closed = decks.sampler_deck(bench, "closed", 0.64, 30e-9, release=decks.FILL, saves=decks.closed_saves(False))
    assert netlist_lines(held) == netlist_lines(closed)
    assert decks.CLOSED in held.read_text()
    text = closed.read_text()
    assert "vset vset 0 0.640000" in text
    assert "vhold hold 0 pwl(0 {vdd} %.4g {vdd}" % decks.FILL in text
    assert "vrst dll_rst 0 pwl(0 {vdd} %.4g {vdd}" % decks.FILL in text
    assert "vhold hold 0 {vdd}" in held.read_text() and "vrst dll_rst 0 {vdd}" in held.read_text()
    assert "v(vctl)" in text and decks.OP_OPTIONS in text
    assert text.index("quit") < text.index(".endc")


def test_first_edge_run_stops_on_c16_and_keeps_its_failures(tmp_path):
    bench = DeckBench(tmp_path)
    text = decks.sampler_deck(bench, "point", 0.61, decks.EDGE_BOUND, first_edge=True).read_text()
    control = text[text.index(".control"):].splitlines()
    assert "stop when v(xs.c16p) > 0.9000" in control
    assert control.index("stop when v(xs.c16p) > 0.9000") < control.index("run >& point.tran")
    # the copy renames the stop report alone, so an error of the run still reaches the log
    copy = [line for line in control if line.startswith("shell sed")]
    assert copy == ['shell sed -e "/condition met/,+1 s/^doAnalyses:/stop reported:/" point.tran']
    assert control.index("run >& point.tran") < control.index(copy[0]) < control.index("quit")
    first = decks.sampler_deck(bench, "first", 0.6, decks.EDGE_BOUND, keep_state=True, first_edge=True)
    control = first.read_text().splitlines()
    assert control.index("run >& first.tran") < control.index("write first_state.raw")
    # a run without a stop condition is a plain run
    plain = decks.sampler_deck(bench, "held", 0.61, 7e-9).read_text()
    assert "stop when" not in plain and "\nrun\n" in plain and ".tran" in plain


def test_later_runs_share_the_deck_and_clear_the_last_plot(tmp_path):
    bench = DeckBench(tmp_path)
    text = decks.sampler_deck(bench, "low", 0.3, decks.EDGE_BOUND, first_edge=True,
                              then=[("high", 0.9)]).read_text()
    control = text[text.index(".control"):].splitlines()
    assert "vset vset 0 0.300000" in text and text.count("\n.tran ") == 1
    later = control[control.index("wrdata low.dat %s" % decks.save_line(decks.clock_taps())) + 1:]
    assert later[:4] == ["delete all", "destroy all", "alter vset 0.900000", "stop when v(xs.c16p) > 0.9000"]
    assert later[4] == "tran 20p %.4g >& high.tran" % decks.EDGE_BOUND
    assert later[5] == decks.stop_report_copy("high.tran")
    assert later[6] == "wrdata high.dat %s" % decks.save_line(decks.clock_taps())
    assert later.index("rusage all") < later.index("quit")
    # a plain deck has no later runs
    assert "destroy all" not in decks.sampler_deck(bench, "one", 0.3, decks.EDGE_BOUND, first_edge=True).read_text()
    for settings in ({}, {"keep_state": True, "first_edge": True}, {"release": decks.FILL, "first_edge": True}):
        with pytest.raises(ngspice.SimulationError, match="later runs"):
            decks.sampler_deck(bench, "bad", 0.3, decks.EDGE_BOUND, then=[("high", 0.9)], **settings)


def test_held_points_read_each_run_and_rerun_a_missing_edge(tmp_path, monkeypatch):
    bench = DeckBench(tmp_path)
    decks_run, alone = [], []
    found = {"low": 5.0e-9, "high": None}

    def fake_sampler(bench, name, value, stop, **settings):
        decks_run.append((name, value, settings["then"], settings["state"]))
        return "log"

    def fake_point(bench, name, value, stop, **settings):
        alone.append((name, value, stop, settings))
        return 9.5e-9, "log", stop

    monkeypatch.setattr(decks, "run_sampler", fake_sampler)
    monkeypatch.setattr(decks, "first_edge_delay", lambda bench, name: found[name])
    monkeypatch.setattr(decks, "run_point", fake_point)
    state = tmp_path / decks.STATE
    delays = decks.held_points(bench, ["low", "high"], (0.3, 0.9), decks.EDGE_BOUND, state)
    assert delays == [5.0e-9, 9.5e-9]
    assert decks_run == [("low", 0.3, [("high", 0.9)], state)]
    assert alone == [("high", 0.9, decks.EDGE_BOUND + PERIOD, {"first_edge": True, "state": state})]
    # in the other order the low end is the one run again
    found.update(low=None, high=9.4e-9)
    alone.clear()
    assert decks.held_points(bench, ["low", "high"], (0.3, 0.9), decks.EDGE_BOUND, state) == [9.5e-9, 9.4e-9]
    assert [entry[0] for entry in alone] == ["low"]


def test_stop_report_copy_keeps_real_failures(tmp_path):
    # the copy line runs through sh, so its sed script is checked on the two kinds of output
    stopped = ("Note: Source stepping completed\n1 : condition met: stop  when v(xs.c16p) > 0.9\n"
               "doAnalyses: Too many iterations without convergence\n\nrun simulation interrupted\n")
    failed = ("Error: Transient op failed, timestep too small\n"
              "doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.\n\n"
              "run simulation(s) aborted\n")
    command = decks.edge_stop("point")[1][len("shell "):]
    copies = {}
    for name, text in (("stopped", stopped), ("failed", failed)):
        (tmp_path / "point.tran").write_text(text)
        copies[name] = subprocess.run(command, shell=True, cwd=tmp_path, capture_output=True, text=True,
                                      check=True).stdout
    assert "doAnalyses" not in copies["stopped"] and "condition met" in copies["stopped"]
    assert copies["failed"] == failed


def test_sampler_retry_only_for_a_failed_operating_point(tmp_path, monkeypatch):
    bench = DeckBench(tmp_path)
    calls = []

    def fake_run(deck):
        calls.append(deck.read_text())
        if len(calls) == 1:
            deck.with_suffix(".log").write_text(message)
            raise ngspice.SimulationError("failed")
        return "log"

    monkeypatch.setattr(ngspice, "run", fake_run)
    message = "Error: The operating point could not be simulated successfully."
    assert decks.run_sampler(bench, "held", 0.6, 7e-9) == "log"
    assert decks.OP_OPTIONS in calls[0] and decks.OP_OPTIONS not in calls[1]
    calls.clear()
    message = "Error: unknown subckt"
    with pytest.raises(ngspice.SimulationError):
        decks.run_sampler(bench, "held", 0.6, 7e-9)
    assert len(calls) == 1
    # a run with a stop condition reports its operating point in its own output file
    calls.clear()
    message = "copied output"
    (tmp_path / "point.tran").write_text("Error: The operating point could not be simulated successfully.\n")
    assert decks.run_sampler(bench, "point", 0.6, 7e-9, first_edge=True) == "log"
    assert len(calls) == 2 and decks.OP_OPTIONS not in calls[1]


# ------------------------------------------------------------------------------
# Lock search
# ------------------------------------------------------------------------------

def test_first_search_step_on_the_expected_slope():
    # 90 ps short at 9 ns/V is 10 mV up; 900 ps long is 100 mV down
    assert decks.next_point([0.6], [2 * PERIOD - 90e-12], 0.3, 0.9) == pytest.approx(0.61)
    assert decks.next_point([0.6], [2 * PERIOD + 900e-12], 0.3, 0.9) == pytest.approx(0.5)
    # steps are kept between the least and the greatest step
    assert decks.next_point([0.6], [2 * PERIOD - 1e-12], 0.3, 0.9) == pytest.approx(0.602)
    assert decks.next_point([0.6], [2 * PERIOD - 5e-9], 0.3, 0.9) == pytest.approx(0.75)


def test_secant_step_known_answer_in_both_orders():
    # 18 ns/V through 2T at 0.62 V, twice the expected slope
    def delay(value):
        return 2 * PERIOD + 18e-9 * (value - 0.62)
    points = [0.6, 0.66]
    assert decks.next_point(points, [delay(v) for v in points], 0.3, 0.9) == pytest.approx(0.62)
    assert decks.next_point(points[::-1], [delay(v) for v in points[::-1]], 0.3, 0.9) == pytest.approx(0.62)
    # the secant may reach past both points
    points = [0.64, 0.7]
    assert decks.next_point(points, [delay(v) for v in points], 0.3, 0.9) == pytest.approx(0.62)


def test_search_refuses_a_falling_or_garbled_curve():
    with pytest.raises(ngspice.SimulationError, match="not increasing"):
        decks.next_point([0.6, 0.62], [2 * PERIOD, 2 * PERIOD - 50e-12], 0.3, 0.9)
    with pytest.raises(ngspice.SimulationError, match="outside"):
        decks.next_point([0.6, 0.62], [1.0 * PERIOD, 1.0 * PERIOD + 50e-12], 0.3, 0.9)
    with pytest.raises(ngspice.SimulationError):
        decks.next_point([0.6], [float("nan")], 0.3, 0.9)
    with pytest.raises(ngspice.SimulationError):
        decks.next_point([], [], 0.3, 0.9)
    with pytest.raises(ngspice.SimulationError, match="twice"):
        decks.next_point([0.6, 0.6], [2 * PERIOD, 2 * PERIOD], 0.3, 0.9)


def write_raw(bench, name):
    nodes = decks.clock_taps() + decks.data_taps()
    (bench.folder / ("%s_state.raw" % name)).write_text(raw_text(nodes, [0.5] * len(nodes)))


def test_lock_search_on_a_curved_chain(monkeypatch, tmp_path):
    # the curve bends, so the secant lands within a fraction of a ps, not exactly
    def delay(value):
        return 2 * PERIOD + 9e-9 * (value - 0.626) + 8e-9 * (value - 0.626) ** 2

    runs, starts = [], []

    def fake_point(bench, name, value, stop, **options):
        runs.append(value)
        starts.append(options)
        write_raw(bench, name)
        return delay(value), "", stop

    def fake_held(bench, names, values, stop, state):
        assert names == ["sweep2", "sweep3"] and state == tmp_path / decks.STATE
        runs.extend(values)
        return [delay(value) for value in values]

    monkeypatch.setattr(decks, "run_point", fake_point)
    monkeypatch.setattr(decks, "held_points", fake_held)
    bench = DeckBench(tmp_path)
    vctl, points, delays = decks.lock_vctl(bench)
    assert len(runs) == 2 and runs[0] == pytest.approx(0.6)
    # the first run keeps its operating point for the others
    assert starts[0] == {"keep_state": True, "first_edge": True}
    assert starts[1] == {"state": tmp_path / decks.STATE, "first_edge": True}
    assert abs(delay(vctl) - 2 * PERIOD) < 0.5e-12
    assert list(points) == sorted(runs)
    vctl_ends, points, delays = decks.lock_vctl(bench, ends=True)
    assert vctl_ends == pytest.approx(vctl)
    assert points[0] == pytest.approx(0.3) and points[-1] == pytest.approx(0.9) and len(points) == 4
    assert np.all(np.diff(delays) > 0)


def test_lock_search_goes_on_until_a_point_is_close(monkeypatch, tmp_path):
    # lock far from vdd / 2: the first step is clipped, and secant steps follow
    def delay(value):
        return 2 * PERIOD + 9e-9 * (value - 0.4) + 8e-9 * (value - 0.4) ** 2

    runs = []

    def fake_point(bench, name, value, stop, **options):
        runs.append(value)
        write_raw(bench, name)
        return delay(value), "", stop

    monkeypatch.setattr(decks, "run_point", fake_point)
    vctl, points, _ = decks.lock_vctl(DeckBench(tmp_path))
    assert 3 <= len(runs) <= decks.SEARCH_POINTS_MAX
    assert runs[1] == pytest.approx(0.6 - decks.SEARCH_STEP_MAX)
    assert abs(delay(runs[-1]) - 2 * PERIOD) <= decks.SEARCH_CLOSE
    assert abs(delay(vctl) - 2 * PERIOD) < 0.5e-12


def fake_found():
    return {"results": {"rise": {"steps": np.full(16, 200e-12), "span": 3.2e-9, "step_min": 190e-12,
                                 "step_max": 210e-12},
                        "fall": {"steps": np.full(16, 200e-12), "span": 3.1e-9, "step_min": 180e-12,
                                 "step_max": 205e-12}},
            "period": PERIOD}


def patch_closed(monkeypatch, outcomes, starts, lengths, windows=None):
    windows = [] if windows is None else windows

    def fake_closed(bench, vctl, settle=decks.SETTLE, measure=decks.MEASURE):
        starts.append(vctl)
        lengths.append(settle)
        windows.append(measure)
        return "Total analysis time (seconds) = 30\nTransient analysis time = 20\n"

    def fake_measure(bench, vctl, measure=decks.MEASURE):
        windows.append(measure)
        outcome = outcomes.pop(0)
        if outcome is not None:
            raise outcome
        return fake_found()

    monkeypatch.setattr(decks, "run_closed", fake_closed)
    monkeypatch.setattr(decks, "measure_closed", fake_measure)


def test_closed_loop_runs_again_when_it_settles_late(monkeypatch):
    starts, lengths = [], []
    patch_closed(monkeypatch, [decks.NotSettled("late", 2 * PERIOD + 9e-12), None], starts, lengths)
    found = decks.locked_steps(DeckBench(None), 0.6)
    assert lengths == [decks.SETTLE, decks.SETTLE_MAX] and starts == [0.6, 0.6]
    assert found["closed_runs"] == 2 and found["closed_op_s"] == pytest.approx(10.0)
    assert found["step_min_ps"] == pytest.approx(180.0) and found["step_max_ps"] == pytest.approx(210.0)
    patch_closed(monkeypatch, [decks.NotSettled("late", 0.0), decks.NotSettled("still late", 0.0)], [], [])
    with pytest.raises(steps.StepError):
        decks.locked_steps(DeckBench(None), 0.6)


def test_closed_loop_window_reaches_every_run(monkeypatch):
    windows = []
    patch_closed(monkeypatch, [decks.NotSettled("late", 2 * PERIOD), None], [], [], windows)
    decks.locked_steps(DeckBench(None), 0.6, measure=4)
    assert windows == [4, 4, 4, 4]


def test_closed_loop_start_is_refined_from_its_own_first_edge(monkeypatch):
    # 10 ns/V through 2T at 0.62 V; the first closed run at 0.621 V is 10 ps long
    def delay(value):
        return 2 * PERIOD + 10e-9 * (value - 0.62)

    starts, lengths = [], []
    patch_closed(monkeypatch, [decks.NotSettled("late", delay(0.621)), None], starts, lengths)
    points = [0.6, 0.63]
    found = decks.locked_steps(DeckBench(None), 0.621, points, [delay(v) for v in points])
    assert starts[0] == 0.621 and starts[1] == pytest.approx(0.62, abs=1e-9)
    assert lengths == [decks.SETTLE, PERIOD] and found["closed_runs"] == 2


RAW = """Title: sampler
Plotname: Transient Analysis
Flags: real
No. Variables: %d
No. Points: 2
Variables:
%s
Values:
%s
"""


def raw_text(nodes, first, points=2):
    names = [("time", "time")] + [(name, "voltage") for name in nodes] + [("vdd#branch", "current")]
    variables = "\n".join("\t%d\t%s\t%s" % (index, name, kind) for index, (name, kind) in enumerate(names))
    values = []
    for point in range(points):
        row = [point * 1e-12] + [value + point for value in first] + [-1e-3]
        values.append(" %d\t%.6e" % (point, row[0]))
        values += ["\t%.6e" % value for value in row[1:]]
    return RAW % (len(names), variables, "\n".join(values))


def test_state_nodesets_take_the_first_point(tmp_path):
    nodes = decks.clock_taps() + decks.data_taps() + ["xs.vbn", "xs.xm1#gp"]
    first = [0.1 * (index % 12) for index in range(len(nodes))]
    path = tmp_path / "state.raw"
    path.write_text(raw_text(nodes, first))
    text = decks.state_nodesets(path)
    assert text.startswith(".nodeset\n")
    assert "+ v(xs.c16p)=%.6g" % first[nodes.index("xs.c16p")] in text
    assert "+ v(xs.vbn)=%.6g" % first[nodes.index("xs.vbn")] in text
    # internal device nodes and branch currents stay out
    assert "#" not in text and text.count("+ v(") == len(nodes) - 1


def test_state_nodesets_leave_out_the_driven_nodes(tmp_path):
    nodes = decks.clock_taps() + decks.data_taps() + ["hold", "vset", "vdd", "xs.vbn"]
    path = tmp_path / "state.raw"
    path.write_text(raw_text(nodes, [0.5] * len(nodes)))
    text = decks.state_nodesets(path)
    assert "v(hold)" not in text and "v(vset)" not in text and "v(vdd)" not in text
    assert "+ v(xs.vbn)=0.5" in text and text.count("+ v(") == len(nodes) - 3


def test_state_nodesets_of_a_missing_or_garbled_file_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        decks.state_nodesets(tmp_path / "none.raw")
    nodes = decks.clock_taps() + decks.data_taps()
    text = raw_text(nodes, [0.5] * len(nodes))
    path = tmp_path / "state.raw"
    path.write_text(text[:text.index("Values:") + 40])
    with pytest.raises(ngspice.SimulationError, match="inside its first point"):
        decks.state_nodesets(path)
    path.write_text(raw_text(nodes[:5], [0.5] * 5))
    with pytest.raises(ngspice.SimulationError, match="only 5"):
        decks.state_nodesets(path)


def test_deck_from_a_state_starts_with_newton(tmp_path):
    nodes = decks.clock_taps() + decks.data_taps()
    (tmp_path / "first_state.raw").write_text(raw_text(nodes, [0.5] * len(nodes)))
    bench = DeckBench(tmp_path)
    state = decks.keep_state_of(bench, "first")
    assert state == tmp_path / decks.STATE and not (tmp_path / "first_state.raw").exists()
    text = decks.sampler_deck(bench, "later", 0.62, 7e-9, state=state).read_text()
    assert decks.STATE_OPTIONS in text and decks.OP_OPTIONS not in text
    assert "+ v(xs.c16p)=0.5" in text
    first = decks.sampler_deck(bench, "first", 0.6, 7e-9, keep_state=True).read_text()
    assert "write first_state.raw" in first and "\nsave " not in first
    # the transient finds its own operating point, with no DC operating point ahead of it
    assert "\nop\n" not in first and "\nop\n" not in text
    assert decks.OP_OPTIONS in first and first.index(decks.OP_OPTIONS) < first.index(".tran")
    state.write_text("v(a)=1\n")
    with pytest.raises(ngspice.SimulationError, match="no nodesets"):
        decks.sampler_deck(bench, "later", 0.62, 7e-9, state=state)


def test_operating_point_seconds_from_the_log():
    log = "Total analysis time (seconds) = 71.5\nTransient analysis time = 53.25\n"
    assert ngspice.operating_point_seconds(log) == pytest.approx(18.25)
    with pytest.raises(ngspice.SimulationError):
        ngspice.operating_point_seconds("Transient analysis time = 53.25\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.operating_point_seconds("Total analysis time (seconds) = abc\nTransient analysis time = 1\n")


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


def test_dll_bench_moves_the_chain_onto_its_own_supply():
    dll = load_dll_bench()
    text = dll.chain_supply(decks.sampler_text())
    lines = text.splitlines()
    assert lines[0].startswith(".subckt sampler_supply vchain vbn din_p ")
    assert lines[-1] == ".ends sampler_supply"
    feeds = [line for line in lines if line.split()[:1] == ["rvdd_ring"]]
    assert len(feeds) == 1 and feeds[0].split()[1:3] == ["vchain", "vdd_ring"]
    windows = [line for line in lines if line.split()[:1] and line.split()[0] in ("xwin1", "xcend")]
    assert len(windows) == 2 and all(" vdd_ring vss_ring " in line for line in windows)
    assert all(" vdd vss " in line for line in lines if line.split()[:1] == ["xpfd"])
    assert dll.SUPPLY_INSTANCE.startswith("xs vchain vbn din_p ")
    assert dll.SUPPLY_INSTANCE.endswith(" sampler_supply")
    with pytest.raises(ngspice.SimulationError):
        dll.chain_supply(".subckt sampler a\nxwin1 a b vdd vss window\n.ends sampler")
    with pytest.raises(ngspice.SimulationError):
        dll.chain_supply("rvdd_ring vdd vdd_ring 2\n")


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


# ------------------------------------------------------------------------------
# Closed-loop measurement on synthetic waves
# ------------------------------------------------------------------------------

def arriving_clock(time, delay):
    """Clock of the bench delayed by delay, low until its first edge arrives."""
    return np.where(time < decks.CLOCK_START + delay - 1e-12, 0.0, square(time, decks.CLOCK_START + delay))


def data_wave(time, delay, vdd=1.2):
    pairs = [float(word) for word in decks.data_pwl(decks.prbs7(decks.PRBS_BITS), str(vdd)).split()]
    return np.interp(time - delay, pairs[0::2], pairs[1::2])


def wandering_clock(time, delay, offsets):
    """arriving_clock whose k-th edge comes offsets[k] late; each offset is taken up while the clock is low."""
    base = decks.CLOCK_START + delay
    index = np.clip(np.floor((time - base + PERIOD / 4) / PERIOD).astype(int), 0, len(offsets) - 1)
    return np.where(time < base - 1e-12, 0.0, square(time, base + np.asarray(offsets)[index]))


def write_closed(folder, vctl, c16_offset=2e-12, stop=31e-9, drop=None, c16_wander=None, retimer=None,
                 slow_half=None, flat=False):
    """closed.dat of a locked sampler: 400 ps clock cells, 200 ps data cells.

    retimer maps a retimer data node to an extra delay (s) of its data, or to
    None for data that never moves. slow_half is (window, half cell, delay in
    s) of a clock half cell whose output alone comes late. flat names the
    half-cell nets as the extracted windows do.
    """
    time = np.arange(0, stop, 5e-12)
    columns = {}
    for k, name in enumerate(decks.clock_taps()):
        columns[name] = arriving_clock(time, 400e-12 * k + (c16_offset if k == 16 else 0.0))
    if c16_wander is not None:
        columns["xs.c16p"] = wandering_clock(time, 6.4e-9 + c16_offset, c16_wander)
    for k, name in enumerate(decks.data_taps()):
        columns[name] = data_wave(time, 200e-12 * k)
    for window in range(1, 5):
        for index, name in enumerate(decks.half_cell_taps(window, flat)):
            extra = slow_half[2] if slow_half and slow_half[:2] == (window, index - 1) else 0.0
            if name not in columns or extra:
                columns[name] = arriving_clock(time, 1.6e-9 * (window - 1) + 200e-12 * index + extra)
        columns["xs.cmid%d" % window] = arriving_clock(time, 1.6e-9 * (window - 1) + 230e-12)
    retimer = retimer or {}
    for data, clock, _ in decks.RETIMER:
        extra = retimer.get(data, 0.0)
        columns[data] = np.zeros(time.size) if extra is None else data_wave(time, 1.0e-9 + extra)
        columns[clock] = arriving_clock(time, 1.6e-9)
    columns[decks.VCTL] = np.full(time.size, vctl)
    columns["xs.vbn"] = 0.5 + 2e-3 * np.sin(2 * np.pi * time / PERIOD)
    columns["xs.vbp"] = np.full(time.size, 0.6)
    columns["dll_lock"] = np.full(time.size, 1.2)
    names = [name for name in columns if name != drop]
    with open(folder / "closed.dat", "w") as handle:
        handle.write(" ".join(["time"] + ["v(%s)" % name for name in names]) + "\n")
        np.savetxt(handle, np.column_stack([time] + [columns[name] for name in names]), fmt="%.6e")


def test_closed_measurement_known_answer(tmp_path):
    write_closed(tmp_path, 0.62)
    found = decks.measure_closed(DeckBench(tmp_path), 0.62)
    rise = found["results"]["rise"]
    # the last clock cell is 2 ps slow, which moves step 15 and the gap only
    assert rise["steps"][:14] * 1e12 == pytest.approx(np.full(14, 200.0), abs=0.05)
    assert rise["steps"][14] * 1e12 == pytest.approx(202.0, abs=0.05)
    assert rise["gap"] * 1e12 == pytest.approx(198.0, abs=0.05)
    assert found["results"]["fall"]["steps"][14] * 1e12 == pytest.approx(202.0, abs=0.05)
    assert found["held_error_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["c16_error_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["c16_wander_ps"] == pytest.approx(0.0, abs=0.05)
    assert found["settled_after"] == pytest.approx(0.0, abs=1e-15)
    assert found["fill_drift_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["vbn_ripple_mv"] == pytest.approx(4.0, abs=0.05)
    # retimer data moves 300 ps before and 500 ps after each clk_rt edge
    assert found["setup_ps"] == pytest.approx(300.0, abs=0.5)
    assert found["hold_ps"] == pytest.approx(500.0, abs=0.5)
    assert found["retimer_flops"] == 24
    for window, result in found["half_cells"].items():
        expected = np.append(np.full(7, 200.0), 202.0 if window == 4 else 200.0)
        assert np.array(result["halves"]) * 1e12 == pytest.approx(expected, abs=0.05)
        assert result["cmid"] * 1e12 == pytest.approx(230.0, abs=0.05)
    for result in found["per_edge"].values():
        assert result["edges"] >= 6
        assert result["span_spread"] == pytest.approx(0.0, abs=0.05e-12)
        assert result["step16_spread"] == pytest.approx(0.0, abs=0.05e-12)


@pytest.mark.parametrize("window, half", [(1, 0), (3, 5)])
def test_closed_half_cells_show_a_slow_half_by_window(tmp_path, window, half):
    # the mid tap of one half comes 12 ps late, so that half reads 212 ps and the next one 188 ps
    write_closed(tmp_path, 0.62, c16_offset=0.0, slow_half=(window, half, 12e-12))
    found = decks.measure_closed(DeckBench(tmp_path), 0.62)["half_cells"]
    assert found[window]["halves"][half] * 1e12 == pytest.approx(212.0, abs=0.05)
    assert found[window]["halves"][half + 1] * 1e12 == pytest.approx(188.0, abs=0.05)
    others = [delay for w in found for k, delay in enumerate(found[w]["halves"])
              if (w, k) not in ((window, half), (window, half + 1))]
    assert np.array(others) * 1e12 == pytest.approx(np.full(30, 200.0), abs=0.05)


# a window defined flat, as its extraction is
FLAT_CELLS = """.subckt window din_p din_n dout_p dout_n cin_p cin_n cout_p cout_n cmid q0 q1 q2 q3 vbn vbp vdd vss
X0 vdd xc1_midp vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_half_cell_taps_take_the_flat_names_of_the_extraction():
    schematic, flat = decks.half_cell_taps(2, False), decks.half_cell_taps(2, True)
    assert schematic[3] == "xs.xwin2.xc1.midp" and flat[3] == "xs.xwin2.xc1_midp"
    assert schematic[:3] == flat[:3] == ["xs.c4p_next", "xs.xwin2.m0p", "xs.xwin2.c0p"]
    assert schematic[-1] == flat[-1] == "xs.c8p"
    assert [name for name in schematic if name not in flat] == ["xs.xwin2.xc%d.midp" % k for k in (1, 2, 3)]
    assert "xs.xwin4.xc3_midp" in decks.closed_saves(True)
    assert "xs.xwin4.xc3.midp" in decks.closed_saves(False)


def test_closed_half_cells_read_the_extracted_names(tmp_path):
    # half 2 of window 2 ends on the mid net of its first clock tap cell
    write_closed(tmp_path, 0.62, c16_offset=0.0, slow_half=(2, 2, 12e-12), flat=True)
    found = decks.measure_closed(DeckBench(tmp_path, FLAT_CELLS), 0.62)["half_cells"]
    assert found[2]["halves"][2] * 1e12 == pytest.approx(212.0, abs=0.05)
    assert found[2]["halves"][3] * 1e12 == pytest.approx(188.0, abs=0.05)
    # the same file read as a schematic window has no xc1.midp
    with pytest.raises(ngspice.SimulationError, match="xc1.midp"):
        decks.measure_closed(DeckBench(tmp_path), 0.62)


def test_closed_measurement_without_a_half_cell_node_fails(tmp_path):
    write_closed(tmp_path, 0.62, drop="xs.xwin2.xc2.midp")
    with pytest.raises(ngspice.SimulationError, match="xc2.midp"):
        decks.measure_closed(DeckBench(tmp_path), 0.62)


@pytest.mark.parametrize("late, early", [("xs.s8", "xs.a3_late"), ("xs.a3_late", "xs.s8")])
def test_closed_retimer_takes_the_least_of_every_flop(tmp_path, late, early):
    # data 60 ps late leaves 240 ps of setup, data 40 ps early 460 ps of hold
    write_closed(tmp_path, 0.62, retimer={late: 60e-12, early: -40e-12})
    found = decks.measure_closed(DeckBench(tmp_path), 0.62)
    assert found["setup_ps"] == pytest.approx(240.0, abs=0.5)
    assert found["hold_ps"] == pytest.approx(460.0, abs=0.5)
    outputs = {data: output for data, _, output in decks.RETIMER}
    assert found["setup_flop"] == outputs[late] and found["hold_flop"] == outputs[early]


def test_closed_retimer_with_a_quiet_flop_fails(tmp_path):
    write_closed(tmp_path, 0.62, retimer={"xs.s13": None})
    with pytest.raises(steps.StepError, match="retimer flop w12"):
        decks.measure_closed(DeckBench(tmp_path), 0.62)


def test_closed_wander_from_three_periods_on(tmp_path):
    # c16 - c0 reads 4.5, 1, -3, 2, 0, -2, 1 and 2 ps; the first comparison settles the loop,
    # and the first three stay out of the wander
    extra = np.array([2.5, -1, -5, 0, -2, -4, -1, 0]) * 1e-12
    write_closed(tmp_path, 0.62, c16_wander=extra)
    found = decks.measure_closed(DeckBench(tmp_path), 0.62)
    assert found["errors"][0][0] == pytest.approx(6.63e-9, abs=1e-12)
    assert found["c16_error_ps"] == pytest.approx(4.5, abs=0.05)
    assert found["c16_wander_count"] == 5
    assert found["c16_wander_ps"] == pytest.approx(4.0, abs=0.05)

    write_closed(tmp_path, 0.62, c16_offset=-8e-12)
    with pytest.raises(decks.NotSettled):
        decks.measure_closed(DeckBench(tmp_path), 0.62)


def test_closed_window_of_five_periods_fits_its_own_run(tmp_path):
    stop = decks.FIRST_COMPARE + 5.5 * PERIOD + 4 * decks.EDGE
    write_closed(tmp_path, 0.62, stop=stop)
    found = decks.measure_closed(DeckBench(tmp_path), 0.62, measure=5)
    assert found["results"]["rise"]["steps"][:14] * 1e12 == pytest.approx(np.full(14, 200.0), abs=0.05)
    with pytest.raises(steps.StepError, match="fewer than 7"):
        decks.measure_closed(DeckBench(tmp_path), 0.62)


def test_closed_measurement_with_a_missing_tap_or_an_early_edge_fails(tmp_path):
    write_closed(tmp_path, 0.62, drop="xs.c8p")
    with pytest.raises(ngspice.SimulationError, match="no column"):
        decks.measure_closed(DeckBench(tmp_path), 0.62)
    # a chain 1.5 periods long reaches c16 before the detector is released
    write_closed(tmp_path, 0.62, c16_offset=-1.6e-9)
    with pytest.raises(steps.StepError, match="before the detector"):
        decks.measure_closed(DeckBench(tmp_path), 0.62)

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


# ------------------------------------------------------------------------------
# Wander of c16 - c0
# ------------------------------------------------------------------------------

def test_wander_reads_from_three_periods_on():
    c0 = decks.CLOCK_START + PERIOD * np.arange(2, 10)
    # the c16 edges of the first three comparisons left c0 less than three periods after the start
    offsets = np.array([40, -25, 9, 3, -6, 5, 1, -2]) * 1e-12
    errors = decks.phase_errors(c0, c0 + offsets, PERIOD)
    peak, read = decks.wander(errors)
    assert peak * 1e12 == pytest.approx(11.0, abs=1e-6)
    assert read == pytest.approx(list(offsets[3:]), abs=1e-15)


def test_wander_is_a_peak_to_peak_in_either_order():
    times = decks.CLOCK_START + PERIOD * np.arange(5, 11)
    values = [4e-12, -7e-12, 2e-12, 9e-12, -1e-12, 0.0]
    forward = decks.wander(list(zip(times, values)))[0]
    backward = decks.wander(list(zip(times, values[::-1])))[0]
    assert forward == pytest.approx(16e-12) and backward == pytest.approx(16e-12)
    # a sign error would read the larger magnitude twice
    assert decks.wander(list(zip(times, [-3e-12, -5e-12])))[0] == pytest.approx(2e-12)


def test_wander_needs_its_comparisons():
    times = decks.CLOCK_START + PERIOD * np.arange(5, 11)
    errors = list(zip(times, [1e-12] * 6))
    assert decks.wander(errors, count=4)[1] == [1e-12] * 4
    with pytest.raises(steps.StepError, match="needed"):
        decks.wander(errors, count=32)
    with pytest.raises(steps.StepError, match="fewer than two"):
        decks.wander(errors[:1])
    with pytest.raises(steps.StepError):
        decks.wander([])


def test_held_wander_runs_a_whole_prbs7_of_comparisons(tmp_path, monkeypatch):
    runs = []
    offsets = 1e-12 * np.array([30.0, -20.0, 15.0] + [float((k * 7) % 11) - 5 for k in range(40)])

    def fake_run(bench, name, value, stop, **options):
        runs.append((name, value, stop, options))
        time = np.arange(0, stop, 5e-12)
        c0 = arriving_clock(time, 0.0)
        c16 = wandering_clock(time, 6.4e-9, offsets)
        with open(bench.folder / "wander.dat", "w") as handle:
            handle.write("time v(cin_p) v(xs.c16p)\n")
            np.savetxt(handle, np.column_stack([time, c0, c16]), fmt="%.6e")
        return "log"

    monkeypatch.setattr(decks, "run_sampler", fake_run)
    errors = decks.held_wander(DeckBench(tmp_path), 0.62)
    (name, value, stop, options), = runs
    assert name == "wander" and value == 0.62 and "release" not in options
    # the 32nd comparison from the sixth c0 edge at 16.2 ns is at 115.4 ns
    assert stop == pytest.approx(115.4e-9 + PERIOD / 4, abs=1e-12)
    assert options["bits"] * decks.UNIT + decks.DATA_START >= stop
    peak, read = decks.wander(errors, count=decks.WANDER_COMPARISONS)
    assert read[0] == pytest.approx(offsets[3], abs=0.1e-12)
    assert peak == pytest.approx(10e-12, abs=0.1e-12)
    # the start transient of the first three comparisons stays out
    assert max(abs(value) for value in read) < 6e-12 and min(abs(e) for _, e in errors[:3]) > 14e-12


def write_wander(folder, stop=60e-9, drop=None, c16_wander=None):
    """wander.dat of a held sampler with 400 ps clock cells, 200 ps data cells and a rippling bias."""
    time = np.arange(0, stop, 5e-12)
    columns = {}
    for k, name in enumerate(decks.clock_taps()):
        columns[name] = arriving_clock(time, 400e-12 * k)
    if c16_wander is not None:
        columns["xs.c16p"] = wandering_clock(time, 6.4e-9, c16_wander)
    for k, name in enumerate(decks.data_taps()):
        columns[name] = data_wave(time, 200e-12 * k)
    columns["xs.vbn"] = 0.5 + 2e-3 * np.sin(2 * np.pi * time / PERIOD)
    columns["xs.vbn_win4"] = 0.5 + 3e-3 * np.sin(2 * np.pi * time / PERIOD)
    columns["xs.vss_ring"] = 0.5e-3 * np.sin(2 * np.pi * time / PERIOD)
    names = [name for name in columns if name != drop]
    with open(folder / "wander.dat", "w") as handle:
        handle.write(" ".join(["time"] + ["v(%s)" % name for name in names]) + "\n")
        np.savetxt(handle, np.column_stack([time] + [columns[name] for name in names]), fmt="%.6e")


def test_wander_details_known_answer(tmp_path):
    write_wander(tmp_path)
    found = decks.wander_details(DeckBench(tmp_path))
    for direction in ("rise", "fall"):
        assert found[direction]["edges"] >= 8
        assert found[direction]["span_spread"] == pytest.approx(0.0, abs=0.05e-12)
        assert found[direction]["step16_spread"] == pytest.approx(0.0, abs=0.05e-12)
    amplitudes = found["amplitudes"]
    assert amplitudes["vbn"] * 1e3 == pytest.approx(4.0, abs=0.01)
    assert amplitudes["vbn_win4"] * 1e3 == pytest.approx(6.0, abs=0.01)
    assert amplitudes["vss_ring"] * 1e3 == pytest.approx(1.0, abs=0.01)
    # vss_ring moves with vbn, so the gate drive swings by the difference only
    assert amplitudes["drive_win4"] * 1e3 == pytest.approx(5.0, abs=0.01)


def test_wander_details_follow_the_clock_at_c16(tmp_path):
    # c16 edges wander over 12 ps, and step 16 and the span of the edges they meet follow
    offsets = 1e-12 * np.array([0.0, 0.0, 0.0, 4.0, -8.0, 2.0, 0.0, 4.0, -3.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0,
                                0.0, 0.0, 0.0])
    write_wander(tmp_path, c16_wander=offsets)
    found = decks.wander_details(DeckBench(tmp_path))
    assert found["rise"]["span_spread"] * 1e12 == pytest.approx(12.0, abs=0.1)
    assert found["fall"]["step16_spread"] * 1e12 == pytest.approx(12.0, abs=0.1)


def test_wander_details_with_a_missing_node_or_a_short_run_fail(tmp_path):
    write_wander(tmp_path, drop="xs.vss_ring")
    with pytest.raises(ngspice.SimulationError, match="vss_ring"):
        decks.wander_details(DeckBench(tmp_path))
    write_wander(tmp_path, stop=12e-9)
    with pytest.raises(steps.StepError):
        decks.wander_details(DeckBench(tmp_path))
