# ==============================================================================
# test_receiver_steps.py    steps of the held receiver at lock
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

from ormatch import ngspice, steps
from ormatch import chain_decks as decks
from ormatch import receiver_steps as rx

PERIOD = 3.2e-9
UNIT = 0.8e-9
VDD = 1.2
EDGE = 40e-12
STOP = 24.6e-9


# ------------------------------------------------------------------------------
# Held receiver derived from ormatch_rx
# ------------------------------------------------------------------------------

def receiver_text():
    return (ngspice.LEVELS / "ormatch_rx.spice").read_text()


def test_variant_keeps_every_card_and_brings_out_vctl():
    text = receiver_text()
    variant = rx.receiver_variant(text)
    cards = rx.logical_lines(variant["text"])
    assert cards[0].split()[:2] == [".subckt", rx.VARIANT]
    assert cards[0].split()[2:] == rx.PORTS + ["vctl"]
    assert cards[-1] == ".ends %s" % rx.VARIANT
    original = rx.logical_lines(ngspice.subckt_text(text, "ormatch_rx"))
    assert cards[1:-1] == original[1:-1]
    assert variant["sampler"] == "xsmp"
    assert variant["inputs"] == {"din_p": "data_p", "din_n": "data_n", "cin_p": "c0_p", "cin_n": "c0_n"}


def test_variant_follows_a_renamed_net():
    text = receiver_text().replace("c0_p", "phase_p")
    variant = rx.receiver_variant(text)
    assert variant["inputs"]["cin_p"] == "phase_p"
    assert rx.Nodes(variant, False).clock[0] == "xrx.phase_p"


def test_variant_of_a_file_without_ormatch_rx_fails():
    with pytest.raises(ngspice.SimulationError, match="no ormatch_rx"):
        rx.receiver_variant(receiver_text().replace("ormatch_rx", "receiver"))


@pytest.mark.parametrize("port", ["dll_rst", "word7", "vss"])
def test_variant_with_a_port_missing_fails(port):
    text = receiver_text()
    header, rest = text.split("* Front end", 1)
    header = header.replace(" %s " % port, " ").replace(" %s\n" % port, "\n")
    with pytest.raises(ngspice.SimulationError, match="missing \\['%s'\\]" % port):
        rx.receiver_variant(header + "* Front end" + rest)


def test_variant_with_ports_reordered_fails():
    text = receiver_text().replace(".subckt ormatch_rx padp padn", ".subckt ormatch_rx padn padp")
    with pytest.raises(ngspice.SimulationError, match="order changed"):
        rx.receiver_variant(text)


@pytest.mark.parametrize("card", ["xlim ", "xvdl ", "xbias ", "xpadn ", "xsmp "])
def test_variant_with_a_block_line_missing_fails(card):
    lines = receiver_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(card))
    end = start + 1
    while lines[end].startswith("+"):
        end += 1
    with pytest.raises(ngspice.SimulationError, match="instances"):
        rx.receiver_variant("\n".join(lines[:start] + lines[end:]))


def test_variant_with_the_sampler_fed_from_elsewhere_fails():
    text = receiver_text().replace("xsmp data_p data_n", "xsmp ctle_p ctle_n")
    with pytest.raises(ngspice.SimulationError, match="limiter"):
        rx.receiver_variant(text)


def test_variant_with_a_short_sampler_line_fails():
    text = receiver_text().replace("idll icp dll_rst vctl", "idll icp dll_rst")
    with pytest.raises(ngspice.SimulationError, match="nets for"):
        rx.receiver_variant(text)


def test_deck_instantiates_the_variant_with_every_port(tmp_path):
    bench = DeckBench(tmp_path)
    variant = rx.receiver_variant()
    nodes = rx.Nodes(variant, False)
    deck = rx.receiver_deck(bench, "held0", 0.6123, rx.HELD_STOP, variant, nodes).read_text()
    line = next(card for card in rx.logical_lines(deck) if card.startswith("xrx "))
    words = line.split()
    assert words[-1] == rx.VARIANT
    assert words[1:-1] == [port if port != "vss" else "0" for port in rx.PORTS] + ["vctl"]
    assert "vset vset 0 0.612300" in deck
    assert "sforce vset vctl hold 0 force_switch" in deck
    assert "wrdata held0.dat" in deck
    assert ".nodeset" not in deck


class DeckBench:
    def __init__(self, folder, vdd=VDD):
        self.folder = folder
        self.vdd = vdd
        self.cells = ""

    def deck(self, name, title, body, levels=()):
        path = self.folder / name
        path.write_text(title + "\n" + body + "\n.end\n")
        return path


# ------------------------------------------------------------------------------
# Skews of launched edges
# ------------------------------------------------------------------------------

def test_skews_known_answer():
    # clock cells 400 ps with c_1 10 ps slow, data cells 200 ps, chain inputs 1 ns apart
    clock = 1.0e-9 + np.concatenate([[0.0], 10e-12 + 400e-12 * np.arange(1, 17)])
    data = 2.0e-9 + np.concatenate([[0.0], 200e-12 * np.arange(1, 17)])
    skews = steps.stage_skews(clock[None, :], np.vstack([data, data + 0.8e-9]))
    assert skews * 1e12 == pytest.approx(10.0 + 200.0 * np.arange(1, 17), abs=1e-6)
    found = steps.skew_steps(skews, PERIOD)
    assert found["steps"][:15] * 1e12 == pytest.approx(np.full(15, 200.0), abs=1e-6)
    assert found["boundary"] * 1e12 == pytest.approx(200.0, abs=1e-6)
    assert found["span"] * 1e9 == pytest.approx(3.21, abs=1e-9)


def test_skew_steps_move_the_boundary_against_the_inner_steps():
    skews = 200e-12 * np.arange(1, 17)
    skews[10:] += 30e-12
    found = steps.skew_steps(skews, PERIOD)
    assert found["steps"][9] * 1e12 == pytest.approx(230.0)
    assert found["boundary"] * 1e12 == pytest.approx(170.0)
    assert found["inner_max"] * 1e12 == pytest.approx(230.0)
    assert found["inner_min"] * 1e12 == pytest.approx(200.0)


def test_skews_of_garbled_rows_fail():
    with pytest.raises(steps.StepError):
        steps.stage_skews(np.zeros((1, 16)), np.zeros((1, 17)))
    with pytest.raises(steps.StepError):
        steps.stage_skews(np.zeros((0, 17)), np.zeros((1, 17)))
    with pytest.raises(steps.StepError):
        steps.skew_steps(np.zeros(15), PERIOD)


def test_launched_edges_keep_only_the_window():
    taps = [np.array([1e-9, 4e-9, 7e-9]) + k * 100e-12 for k in range(17)]
    rows = steps.launched(taps, 0.4e-9, 3e-9, 8e-9)
    assert rows[:, 0] == pytest.approx([4e-9, 7e-9])
    assert rows[:, 16] - rows[:, 0] == pytest.approx([1.6e-9, 1.6e-9])


def test_launched_edge_that_never_reaches_the_last_tap_fails():
    taps = [np.array([1e-9, 4e-9, 7e-9]) + k * 100e-12 for k in range(17)]
    taps[16] = taps[16][:2]
    with pytest.raises(steps.StepError, match="did not reach"):
        steps.launched(taps, 0.4e-9, 3e-9, 8e-9)
    assert steps.launched(taps, 0.4e-9, 3e-9, 5e-9).shape == (1, 17)
    with pytest.raises(steps.StepError, match="needed"):
        steps.launched(taps, 0.4e-9, 3e-9, 5e-9, least=2)


def test_pin_rows_take_the_nearest_pin_edge():
    rows = np.array([1e-9 + 100e-12 * np.arange(17)])
    pins = [np.array([time + 25e-12, time + 2e-9]) for time in rows[0, 1:]]
    found = steps.pin_rows(rows, pins, 0.4e-9)
    assert found[0, 0] == rows[0, 0]
    assert (found[0, 1:] - rows[0, 1:]) * 1e12 == pytest.approx(np.full(16, 25.0))
    pins[5] = np.array([rows[0, 6] + 0.5e-9])
    with pytest.raises(steps.StepError, match="pin 6"):
        steps.pin_rows(rows, pins, 0.4e-9)
    with pytest.raises(steps.StepError, match="15 pins"):
        steps.pin_rows(rows, pins[:15], 0.4e-9)


# ------------------------------------------------------------------------------
# Lock between two held points
# ------------------------------------------------------------------------------

def test_lock_weight_known_answer_in_both_orders():
    assert rx.lock_weight((-3e-12, 1e-12)) == pytest.approx(0.75)
    assert rx.lock_weight((1e-12, -3e-12)) == pytest.approx(0.25)
    assert rx.lock_weight((0.0, 4e-12)) == 0.0


@pytest.mark.parametrize("errors", [(1e-12, 2e-12), (-1e-12, -4e-12), (2e-12, 2e-12), (0.0, 0.0),
                                    (np.nan, 1e-12), (-1e-12, np.inf)])
def test_lock_weight_without_a_bracket_fails(errors):
    with pytest.raises(steps.StepError):
        rx.lock_weight(errors)


def test_figures_at_lock_in_both_orders():
    low = {"boundary": 250e-12, "span": 3.10e-9}
    high = {"boundary": 246e-12, "span": 3.11e-9}
    forward = rx.at_lock(low, high, (-6e-12, 2e-12))
    backward = rx.at_lock(high, low, (2e-12, -6e-12))
    for found in (forward, backward):
        assert found["boundary"] * 1e12 == pytest.approx(247.0)
        assert found["span"] * 1e9 == pytest.approx(3.1075)


def test_figures_at_lock_need_the_same_names():
    with pytest.raises(steps.StepError):
        rx.at_lock({"a": 1.0}, {"b": 2.0}, (-1e-12, 1e-12))
    with pytest.raises(steps.StepError):
        rx.at_lock({"a": 1.0}, {"a": 2.0}, (1e-12, 2e-12))


def test_bracket_takes_the_pair_about_zero_in_any_order():
    assert rx.bracket([0.60, 0.61, 0.62], [-9e-12, -1e-12, 8e-12]) == (1, 2)
    assert rx.bracket([0.62, 0.60, 0.61], [8e-12, -9e-12, -1e-12]) == (2, 0)
    assert rx.bracket([0.60, 0.61], [1e-12, 8e-12]) is None
    assert rx.bracket([0.60, 0.61], [-8e-12, -1e-12]) is None


def test_bracket_of_a_falling_or_repeated_point_fails():
    with pytest.raises(steps.StepError, match="does not rise"):
        rx.bracket([0.60, 0.61, 0.62], [-9e-12, 3e-12, 1e-12])
    with pytest.raises(steps.StepError, match="distinct"):
        rx.bracket([0.60, 0.60], [-9e-12, 3e-12])


def test_further_point_goes_past_the_secant_lock():
    # 9 ps a mV, lock at 0.6150 V
    points, errors = [0.617, 0.621], [18e-12, 54e-12]
    assert rx.further_point(points, errors) == pytest.approx(0.615 - rx.BRACKET_PAST)
    points, errors = [0.617, 0.621], [-54e-12, -18e-12]
    assert rx.further_point(points, errors) == pytest.approx(0.623 + rx.BRACKET_PAST)


# ------------------------------------------------------------------------------
# Reading of a held run on synthetic waves
# ------------------------------------------------------------------------------

def edge_wave(time, rises, falls, start_high=False):
    """Rail-to-rail wave with EDGE ramps centred on the given times."""
    points = [(0.0, VDD if start_high else 0.0)]
    for at, low, high in sorted([(t, 0.0, VDD) for t in rises] + [(t, VDD, 0.0) for t in falls]):
        points += [(at - EDGE / 2, low), (at + EDGE / 2, high)]
    points.append((time[-1], points[-1][1]))
    times, volts = zip(*points)
    return np.interp(time, times, volts)


def data_edges():
    bits = decks.prbs7(40)
    rises = [0.5e-9 + index * UNIT for index in range(1, 40) if bits[index] and not bits[index - 1]]
    falls = [0.5e-9 + index * UNIT for index in range(1, 40) if not bits[index] and bits[index - 1]]
    return np.array(rises), np.array(falls), bits[0] == 1


def write_held(path, nodes, clock_extra=None, data_fall_extra=None, pin_extra=None, error=0.0):
    """A held run: 400 ps clock cells, 200 ps data cells, tap pins 25 ps (data) and 30 ps (clock) late.

    clock_extra and data_fall_extra map a stage (1 to 16) to extra cell
    delay (s), the latter for falling data only; pin_extra maps a stage to
    extra latency (s) of its rising data pin. error adds to every clock cell
    delay from stage 1, spread evenly.
    """
    clock_extra, data_fall_extra, pin_extra = clock_extra or {}, data_fall_extra or {}, pin_extra or {}
    time = np.arange(0, STOP, 4e-12)
    columns = {}
    clock_rises = 1.0e-9 + PERIOD * np.arange(8)
    clock_delay, rise_delay, fall_delay = 0.0, 0.0, 0.0
    rises, falls, high = data_edges()
    for k in range(17):
        if k:
            clock_delay += 400e-12 + clock_extra.get(k, 0.0) + error / 16
            rise_delay += 200e-12
            fall_delay += 200e-12 + data_fall_extra.get(k, 0.0)
        clock_at = clock_rises + clock_delay
        columns[nodes.clock[k]] = edge_wave(time, clock_at, clock_at + PERIOD / 2)
        columns[nodes.data[k]] = edge_wave(time, rises + rise_delay, falls + fall_delay, high)
        if k:
            columns[nodes.clock_pins[k - 1]] = edge_wave(time, clock_at + 30e-12, clock_at + PERIOD / 2 + 30e-12)
            columns[nodes.data_pins[k - 1]] = edge_wave(time, rises + rise_delay + 25e-12 + pin_extra.get(k, 0.0),
                                                        falls + fall_delay + 25e-12, high)
    columns[nodes.inputs["din_n"]] = VDD - columns[nodes.data[0]]
    details_of(columns, time, nodes, clock_rises, clock_extra)
    for name in nodes.saves():
        columns.setdefault(name, np.full(time.size, 0.6))
    names = nodes.saves()
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + ["v(%s)" % name for name in names]) + "\n")
        np.savetxt(handle, np.column_stack([time] + [columns[name] for name in names]), fmt="%.6e")


def details_of(columns, time, nodes, clock_rises, clock_extra):
    """Half-cell mids halfway along each clock cell, cmid 230 ps after each window's input,
    retimer data that moves 300 ps ahead of every clk_rt edge, and a bias with 2 mV of ripple."""
    clock_delay = [0.0]
    for k in range(1, 17):
        clock_delay.append(clock_delay[-1] + 400e-12 + clock_extra.get(k, 0.0))
    for window in range(1, 5):
        names = nodes.halves[window]
        first = 4 * (window - 1)
        for index, name in enumerate(names):
            stage, half = first + index // 2, index % 2
            at = clock_rises + clock_delay[stage] + (half and 0.5 * (clock_delay[stage + 1] - clock_delay[stage]))
            columns.setdefault(name, edge_wave(time, at, at + PERIOD / 2))
        at = clock_rises + clock_delay[first] + 230e-12
        columns[nodes.cmid[window - 1]] = edge_wave(time, at, at + PERIOD / 2)
    retimer_clock = 2.0e-9 + PERIOD * np.arange(8)
    moves = retimer_clock - 300e-12
    for data, clock, _ in nodes.retimer:
        columns[clock] = edge_wave(time, retimer_clock, retimer_clock + PERIOD / 2)
        columns[data] = edge_wave(time, moves[0::2], moves[1::2])
    columns[nodes.bias[0]] = 0.5 + 1e-3 * np.sin(2 * np.pi * time / PERIOD)
    columns["dll_lock"] = np.full(time.size, VDD)


@pytest.fixture(scope="module")
def nodes():
    return rx.Nodes(rx.receiver_variant(), False)


def test_held_reading_known_answer(tmp_path, nodes):
    # c_1 10 ps slow, clock cell 16 4 ps slow, falling data 6 ps slow in cell 9,
    # and the rising data pin of stage 16 20 ps late
    write_held(tmp_path / "held.dat", nodes, clock_extra={1: 10e-12, 16: 4e-12}, data_fall_extra={9: 6e-12},
               pin_extra={16: 20e-12})
    found = rx.read_held(tmp_path / "held.dat", nodes, VDD)
    assert found["error"] * 1e12 == pytest.approx(14.0, abs=0.05)
    assert found["clock_edges"] == 3
    rise, fall = found["rise"], found["fall"]
    assert rise["edges"] >= 2 and fall["edges"] >= 2
    assert rise["outputs"]["steps"][:14] * 1e12 == pytest.approx(np.full(14, 200.0), abs=0.05)
    assert rise["outputs"]["steps"][14] * 1e12 == pytest.approx(204.0, abs=0.05)
    assert rise["outputs"]["boundary"] * 1e12 == pytest.approx(196.0, abs=0.05)
    assert fall["outputs"]["steps"][7] * 1e12 == pytest.approx(194.0, abs=0.05)
    assert fall["outputs"]["boundary"] * 1e12 == pytest.approx(202.0, abs=0.05)
    assert rise["outputs"]["span"] * 1e9 == pytest.approx(3.214, abs=1e-4)
    assert fall["outputs"]["span"] * 1e9 == pytest.approx(3.208, abs=1e-4)
    assert rise["pins"]["steps"][14] * 1e12 == pytest.approx(184.0, abs=0.05)
    assert rise["pins"]["boundary"] * 1e12 == pytest.approx(216.0, abs=0.05)
    assert fall["pins"]["boundary"] * 1e12 == pytest.approx(202.0, abs=0.05)
    assert rise["data_inner"] * 1e12 == pytest.approx(3000.0, abs=0.05)
    assert fall["data_inner"] * 1e12 == pytest.approx(3006.0, abs=0.05)
    assert rise["clock_inner"] * 1e12 == pytest.approx(6004.0, abs=0.05)
    assert rise["clock_first"] * 1e12 == pytest.approx(410.0, abs=0.05)


def test_tap_readings_known_answer(tmp_path, nodes):
    # falling data 6 ps slow in cell 9, the rising data pin of stage 16 20 ps late
    write_held(tmp_path / "held.dat", nodes, data_fall_extra={9: 6e-12}, pin_extra={16: 20e-12})
    found = rx.tap_readings(tmp_path / "held.dat", nodes, VDD)
    expected = np.array([0.0] * 8 + [6.0] * 7 + [-14.0])
    assert np.array(found["gaps"]) * 1e12 == pytest.approx(expected, abs=0.05)
    assert np.array(found["latencies"]) * 1e12 == pytest.approx([-5.0] * 15 + [5.0], abs=0.05)
    assert found["transitions"] >= 4


def test_tap_readings_without_a_clock_pin_edge_fail(tmp_path, nodes):
    write_held(tmp_path / "held.dat", nodes)
    lines = (tmp_path / "held.dat").read_text().splitlines()
    column = lines[0].split().index("v(%s)" % nodes.clock_pins[6])
    kept = [lines[0]] + [" ".join(word if index != column else "0.0" for index, word in enumerate(line.split()))
                         for line in lines[1:]]
    (tmp_path / "held.dat").write_text("\n".join(kept) + "\n")
    with pytest.raises(steps.StepError, match="pin 7"):
        rx.tap_readings(tmp_path / "held.dat", nodes, VDD)


def test_held_details_known_answer(tmp_path, nodes):
    write_held(tmp_path / "held.dat", nodes, clock_extra={6: 12e-12})
    found = rx.held_details(tmp_path / "held.dat", nodes, VDD)
    assert len(found["margins"]) == 24
    assert min(setup for setup, _ in found["margins"].values()) * 1e12 == pytest.approx(300.0, abs=0.5)
    assert min(hold for _, hold in found["margins"].values()) * 1e12 == pytest.approx(2900.0, abs=0.5)
    # clock cell 6 is the second cell of window 2, whose halves 2 and 3 read 206 ps
    halves = found["half_cells"][2]["halves"]
    assert np.array(halves) * 1e12 == pytest.approx([200, 200, 206, 206, 200, 200, 200, 200], abs=0.05)
    assert found["half_cells"][3]["cmid"] * 1e12 == pytest.approx(230.0, abs=0.05)
    assert found["ripple"]["vbn"] * 1e3 == pytest.approx(2.0, abs=0.01)
    assert found["lock_high_fraction"] == 1.0
    assert found["wander"] == pytest.approx(0.0, abs=0.05e-12) and found["wander_count"] == 3
    for result in found["per_edge"].values():
        assert result["edges"] >= 2
        assert result["span_spread"] == pytest.approx(0.0, abs=0.05e-12)


def test_held_details_of_a_retimer_flop_that_never_moves(tmp_path, nodes, capsys):
    write_held(tmp_path / "held.dat", nodes)
    lines = (tmp_path / "held.dat").read_text().splitlines()
    column = lines[0].split().index("v(%s)" % nodes.retimer[20][0])
    kept = [lines[0]] + [" ".join(word if index != column else "0.0" for index, word in enumerate(line.split()))
                         for line in lines[1:]]
    (tmp_path / "held.dat").write_text("\n".join(kept) + "\n")
    found = rx.held_details(tmp_path / "held.dat", nodes, VDD)
    assert "word12" in found["margins"] and "sees no edge" in found["margins"]


def test_held_reading_of_a_short_run_fails(tmp_path, nodes):
    # the clock edge launched at 17.0 ns reaches c16 at 23.4 ns, after the run ends
    write_held(tmp_path / "held.dat", nodes)
    lines = (tmp_path / "held.dat").read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < 22e-9]
    (tmp_path / "held.dat").write_text("\n".join(kept) + "\n")
    with pytest.raises(steps.StepError, match="did not reach"):
        rx.read_held(tmp_path / "held.dat", nodes, VDD)


def test_held_reading_without_a_pin_fails(tmp_path, nodes):
    write_held(tmp_path / "held.dat", nodes)
    text = (tmp_path / "held.dat").read_text().replace("v(%s)" % nodes.data_pins[3], "v(lost)", 1)
    (tmp_path / "held.dat").write_text(text)
    with pytest.raises(ngspice.SimulationError, match="no column"):
        rx.read_held(tmp_path / "held.dat", nodes, VDD)


def test_lock_figures_at_lock_of_two_synthetic_runs(tmp_path, nodes):
    # the chain runs 8 ps short at one point and 24 ps long at the other, the boundary
    # taking the clock chain's extra delay in cells 2 to 16
    write_held(tmp_path / "low.dat", nodes, error=-8e-12)
    write_held(tmp_path / "high.dat", nodes, error=24e-12)
    low, high = (rx.read_held(tmp_path / name, nodes, VDD) for name in ("low.dat", "high.dat"))
    found = rx.at_lock(rx.lock_figures(low), rx.lock_figures(high), (low["error"], high["error"]))
    assert found["error"] == pytest.approx(0.0, abs=1e-15)
    assert found["outputs_rise_boundary"] * 1e12 == pytest.approx(200.0, abs=0.05)
    assert found["outputs_fall_step15"] * 1e12 == pytest.approx(200.0, abs=0.05)
    assert high["rise"]["outputs"]["boundary"] * 1e12 == pytest.approx(200.0 - 24.0 * 15 / 16, abs=0.05)


# ------------------------------------------------------------------------------
# Held points about the first guess
# ------------------------------------------------------------------------------

LOG = "Total analysis time (seconds) = 12.0\nTransient analysis time = 10.0\n"


def patch_runs(monkeypatch, nodes, guess, lock, slope=7e-9, error=None):
    """Held runs whose chain runs long by slope (s/V) times vctl less lock, or by error(vctl)."""
    values = []
    error = error or (lambda value: slope * (value - lock))

    def run(bench, name, value, stop, variant, nodes_given, **settings):
        values.append(value)
        write_held(bench.folder / ("%s.dat" % name), nodes, error=error(value))
        return LOG, 0

    monkeypatch.setattr(rx, "search",
                        lambda bench, variant, nodes_given, step: (guess, [0.6, guess], [6.3e-9, 6.4e-9], [0, 0]))
    monkeypatch.setattr(rx, "run_receiver", run)
    monkeypatch.setattr(rx, "held_details", lambda path, nodes_given, vdd: {"path": path})
    return values


def test_lock_from_a_bracket_about_the_guess(monkeypatch, tmp_path, nodes):
    values = patch_runs(monkeypatch, nodes, 0.6200, 0.6190)
    found = rx.locked(DeckBench(tmp_path))
    assert values == pytest.approx([0.6200 + offset for offset in rx.BRACKET])
    assert found["vctl"] == pytest.approx(0.6190, abs=2e-6)
    assert found["figures"]["error"] == pytest.approx(0.0, abs=1e-15)
    assert found["figures"]["outputs_rise_boundary"] * 1e12 == pytest.approx(200.0, abs=0.05)
    assert found["nearest"]["name"] == "held0"


@pytest.mark.parametrize("lock", [0.6245, 0.6150])
def test_lock_outside_the_bracket_takes_a_further_point(monkeypatch, tmp_path, nodes, lock):
    values = patch_runs(monkeypatch, nodes, 0.6200, lock)
    found = rx.locked(DeckBench(tmp_path))
    assert len(values) == 3
    assert values[2] == pytest.approx(lock + np.sign(lock - 0.62) * rx.BRACKET_PAST, abs=2e-5)
    assert found["vctl"] == pytest.approx(lock, abs=2e-6)
    assert "held2" in [run["name"] for run in found["pair"]]


def test_lock_that_no_further_point_brackets_fails(monkeypatch, tmp_path, nodes):
    # a chain that runs long at every vctl, less and less so below the guess
    values = patch_runs(monkeypatch, nodes, 0.6200, None,
                        error=lambda value: 10e-12 * np.exp((value - 0.62) / 1e-3))
    with pytest.raises(steps.StepError, match="4 held points do not bracket"):
        rx.locked(DeckBench(tmp_path))
    assert len(values) == 2 + rx.FURTHER_POINTS


def test_receiver_runs_take_the_next_start_only_for_a_failed_operating_point(monkeypatch, tmp_path):
    bench = DeckBench(tmp_path)
    variant = rx.receiver_variant()
    nodes = rx.Nodes(variant, False)
    seen = []

    def run(deck, timeout=3600):
        text = deck.read_text()
        seen.append(text)
        if len(seen) < 3:
            (tmp_path / "held0.log").write_text(decks.OP_FAILED)
            raise ngspice.SimulationError("held0.sp failed")
        return "log"

    monkeypatch.setattr(ngspice, "run", run)
    log, start = rx.run_receiver(bench, "held0", 0.61, rx.HELD_STOP, variant, nodes)
    assert (log, start) == ("log", 2)
    assert ".ic" not in seen[0]
    assert ".ic v(clk_word)=0\n" in seen[1]
    assert ".ic v(xrx.c0_p)=0 v(xrx.c0_n)={vdd}\n" in seen[2]
    assert all("rshunt=1e9" in text for text in seen)
    assert rx.held_nets(nodes, ("data", "divider")) == ".ic v(xrx.data_p)=0 v(xrx.data_n)={vdd} v(clk_word)=0"

    def broken(deck, timeout=3600):
        raise ngspice.SimulationError("held0.sp failed: no such vector")

    monkeypatch.setattr(ngspice, "run", broken)
    with pytest.raises(ngspice.SimulationError, match="no such vector"):
        rx.run_receiver(bench, "held0", 0.61, rx.HELD_STOP, variant, nodes)


# ------------------------------------------------------------------------------
# Figures the bench prints
# ------------------------------------------------------------------------------

def load_bench():
    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "steps.py"
    spec = importlib.util.spec_from_file_location("steps_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_prints_the_boundary_of_each_polarity_under_one_name(tmp_path, nodes, capsys):
    # falling data 30 ps slow in cell 9 makes the falling boundary the largest step and
    # step 8 of falling data the least
    write_held(tmp_path / "held.dat", nodes, data_fall_extra={9: 30e-12}, clock_extra={16: 4e-12})
    figures = rx.lock_figures(rx.read_held(tmp_path / "held.dat", nodes, VDD))
    load_bench().lock_figures({"figures": figures, "period": PERIOD})
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    boundaries = [float(value) for name, value in printed if name == "boundary_step_ps"]
    assert boundaries == pytest.approx([196.0, 226.0], abs=0.05)
    values = dict(printed)
    assert float(values["step_max_ps"]) == pytest.approx(226.0, abs=0.05)
    assert float(values["step_min_ps"]) == pytest.approx(170.0, abs=0.05)
    assert float(values["span_ns"]) == pytest.approx(3.174, abs=1e-4)
    assert len([1 for name, _ in printed if name == "pin_boundary_step_ps"]) == 2
    assert float(values["clock_cell_1_ps"]) == pytest.approx(400.0, abs=0.05)
