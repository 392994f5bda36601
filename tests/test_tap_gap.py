# ==============================================================================
# test_tap_gap.py           decision gap and tap latency readings
# ==============================================================================
import importlib.util
import pathlib
import re

import numpy as np
import pytest

from ormatch import chain, flop, tap_gap
from ormatch import chain_decks as decks

from test_chain import DeckBench

VDD = 1.2
UI = decks.UNIT
STEP = 1e-12

# ------------------------------------------------------------------------------
# Synthetic sampler record
# ------------------------------------------------------------------------------

CELL = 200e-12
CHAIN_SKEW = 6e-12
LATENCY_RISE = 140e-12
LATENCY_FALL = 152e-12
LATENCY_CLOCK = 150e-12


def trapezoid(time, edges, start_high, edge=40e-12):
    """Rail-to-rail wave that toggles at each edge's mid-rail time."""
    value = np.full(time.shape, VDD if start_high else 0.0)
    level = value[0]
    for moment in sorted(edges):
        target = VDD - level
        fraction = np.clip((time - (moment - edge / 2)) / edge, 0, 1)
        value = np.where(time >= moment - edge / 2, level + (target - level) * fraction, value)
        level = target
    return value


def record(path, bits=None, latency_rise=LATENCY_RISE, latency_fall=LATENCY_FALL, clock_latency=None,
           drop=None):
    """A wrdata file of din, every chain output and every flop pin, as the short deck writes it.

    Stage k of the data chain delays a rising edge by k cells and a falling
    one by k cells and CHAIN_SKEW more; clock_latency gives each stage's
    clock tap latency, and drop leaves one column out.
    """
    bits = tap_gap.gap_pattern() if bits is None else bits
    stop = tap_gap.gap_stop(bits)
    time = np.arange(0, stop, STEP)
    clock_latency = [LATENCY_CLOCK] * 16 if clock_latency is None else clock_latency
    rises = [decks.DATA_START + k * UI for k in range(1, len(bits)) if bits[k] > bits[k - 1]]
    falls = [decks.DATA_START + k * UI for k in range(1, len(bits)) if bits[k] < bits[k - 1]]
    clock_edges = decks.CLOCK_START + decks.PERIOD * np.arange(6)
    columns = {"din_p": trapezoid(time, rises + falls, bits[0] == 1),
               "din_n": trapezoid(time, rises + falls, bits[0] == 0)}
    for stage in range(16):
        chain_rises = [edge + (stage + 1) * CELL for edge in rises]
        chain_falls = [edge + (stage + 1) * (CELL + CHAIN_SKEW) for edge in falls]
        columns[tap_gap.CHAIN_OUTPUTS[stage]] = trapezoid(time, chain_rises + chain_falls, bits[0] == 1)
        columns[tap_gap.DATA_FLOP_TAPS[stage]] = trapezoid(
            time, [edge + latency_rise for edge in chain_rises] + [edge + latency_fall for edge in chain_falls],
            bits[0] == 1)
        # clock outputs rise every period and fall half a period later
        clock = clock_edges + (stage + 1) * 2 * CELL
        both = list(clock) + list(clock + decks.PERIOD / 2)
        columns[tap_gap.CLOCK_OUTPUTS[stage]] = trapezoid(time, both, False)
        columns[tap_gap.CLOCK_FLOP_TAPS[stage]] = trapezoid(time, [edge + clock_latency[stage] for edge in both],
                                                            False)
    columns["cin_p"] = trapezoid(time, list(clock_edges) + list(clock_edges + decks.PERIOD / 2), False)
    names = [name for name in columns if name != drop]
    header = "time " + " ".join("v(%s)" % name for name in names)
    data = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, data[::4], header=header, comments="", fmt="%.6e")
    return path


# ------------------------------------------------------------------------------
# Short deck readings
# ------------------------------------------------------------------------------

def test_pin_gap_and_latency_of_every_stage(tmp_path):
    found = tap_gap.read_taps(record(tmp_path / "taps.dat"), VDD, needed=4)
    for stage, gap in enumerate(found["gaps"], start=1):
        assert gap == pytest.approx(stage * CHAIN_SKEW + LATENCY_FALL - LATENCY_RISE, abs=0.3e-12)
    for latency in found["latencies"]:
        assert latency == pytest.approx(0.5 * (LATENCY_RISE + LATENCY_FALL) - LATENCY_CLOCK, abs=0.3e-12)


def test_swapped_tap_latencies_turn_the_pin_gap_over(tmp_path):
    found = tap_gap.read_taps(record(tmp_path / "taps.dat", latency_rise=LATENCY_FALL,
                                     latency_fall=LATENCY_RISE), VDD, needed=4)
    assert found["gaps"][0] == pytest.approx(CHAIN_SKEW - 12e-12, abs=0.3e-12)


def test_latency_follows_each_clock_tap(tmp_path):
    clock = [LATENCY_CLOCK] * 16
    clock[4], clock[11] = 2 * LATENCY_CLOCK, LATENCY_CLOCK / 2
    found = tap_gap.read_taps(record(tmp_path / "taps.dat", clock_latency=clock), VDD, needed=4)
    middle = 0.5 * (LATENCY_RISE + LATENCY_FALL)
    assert found["latencies"][4] == pytest.approx(middle - 2 * LATENCY_CLOCK, abs=0.3e-12)
    assert found["latencies"][11] == pytest.approx(middle - LATENCY_CLOCK / 2, abs=0.3e-12)
    assert found["latencies"][0] == pytest.approx(middle - LATENCY_CLOCK, abs=0.3e-12)


def test_closed_run_reading_takes_what_tap_16_has(tmp_path):
    path = record(tmp_path / "closed.dat")
    found = tap_gap.read_taps(path, VDD, needed=None, after=3e-9)
    assert found["transitions"] == 4
    assert found["gaps"][15] == pytest.approx(16 * CHAIN_SKEW + LATENCY_FALL - LATENCY_RISE, abs=0.3e-12)
    assert found["latencies"][15] == pytest.approx(0.5 * (LATENCY_RISE + LATENCY_FALL) - LATENCY_CLOCK,
                                                   abs=0.3e-12)
    # no clock edge at stage 16 is left after 10 ns
    with pytest.raises(chain.ExtractionError, match="tap latency"):
        tap_gap.read_taps(path, VDD, needed=None, after=10e-9)


def test_missing_column_or_too_few_transitions_fail(tmp_path):
    with pytest.raises(tap_gap.ngspice.SimulationError, match="no column"):
        tap_gap.read_taps(record(tmp_path / "taps.dat", drop=tap_gap.CLOCK_FLOP_TAPS[7]), VDD)
    with pytest.raises(chain.ExtractionError, match="needed"):
        tap_gap.read_taps(record(tmp_path / "short.dat"), VDD, needed=5)
    with pytest.raises(tap_gap.ngspice.SimulationError, match="missing"):
        tap_gap.read_taps(tmp_path / "none.dat", VDD)


def test_pattern_starts_low_and_its_run_reaches_tap_16():
    bits = tap_gap.gap_pattern()
    assert bits == [0, 1, 1, 0, 1, 0, 0, 1, 0, 1]
    assert tap_gap.gap_stop(bits) == pytest.approx(decks.DATA_START + 9 * UI + tap_gap.SLOWEST_TAP
                                                   + tap_gap.GAP_SLACK)
    with pytest.raises(chain.ExtractionError, match="transitions"):
        tap_gap.gap_stop([0, 1, 1, 0, 0, 0])


def test_short_deck_holds_the_pattern_and_the_fine_step(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(decks.ngspice, "run", lambda path: runs.append(path) or "")
    bench = DeckBench(tmp_path)
    with pytest.raises(tap_gap.ngspice.SimulationError, match="missing"):
        tap_gap.tap_readings(bench, 0.6, name="taps")
    text = runs[0].read_text()
    assert ".tran 5p %.4g" % tap_gap.gap_stop(tap_gap.gap_pattern()) in text
    assert "vdt_p dt_p 0 pwl(0 0 1.3000e-09 0 1.3600e-09 {vdd}" in text
    for name in tap_gap.CLOCK_FLOP_TAPS + tap_gap.DATA_FLOP_TAPS + tap_gap.CHAIN_OUTPUTS:
        assert "v(%s)" % name in text.split("wrdata")[1]


def test_a_garbled_pattern_fails():
    with pytest.raises(tap_gap.ngspice.SimulationError, match="bits"):
        decks.drivers([0, 2, 1])
    with pytest.raises(tap_gap.ngspice.SimulationError, match="bits"):
        decks.drivers([1])


# ------------------------------------------------------------------------------
# Decision gap
# ------------------------------------------------------------------------------

def test_decision_gap_adds_the_setup_difference_with_its_sign():
    pins = np.full(16, -5e-12)
    assert tap_gap.decision_gaps(pins, 80e-12, 90e-12) == pytest.approx(np.full(16, 5e-12), abs=1e-16)
    assert tap_gap.decision_gaps(pins, 90e-12, 80e-12) == pytest.approx(np.full(16, -15e-12), abs=1e-16)


def test_decision_gap_refuses_missing_or_garbled_inputs():
    with pytest.raises(chain.ExtractionError, match="pin gaps"):
        tap_gap.decision_gaps(np.zeros(15), 80e-12, 90e-12)
    with pytest.raises(chain.ExtractionError, match="falling"):
        tap_gap.decision_gaps(np.zeros(16), 80e-12, float("nan"))
    with pytest.raises(chain.ExtractionError, match="rising"):
        tap_gap.decision_gaps(np.zeros(16), None, 90e-12)


def test_worst_tap_and_spread_in_both_orders():
    values = np.full(16, 3e-12)
    values[2], values[13] = 18e-12, -21e-12
    found = tap_gap.tap_figures(values, "decision_gap")
    assert found == {"decision_gap_ps": pytest.approx(-21.0), "decision_gap_spread_ps": pytest.approx(39.0),
                     "decision_gap_tap": 14}
    found = tap_gap.tap_figures(values[::-1], "decision_gap")
    assert found["decision_gap_ps"] == pytest.approx(-21.0) and found["decision_gap_tap"] == 3
    with pytest.raises(chain.ExtractionError, match="decision_gap"):
        tap_gap.tap_figures(values[:15], "decision_gap")


def test_data_clock_latency_refuses_a_missing_edge():
    assert tap_gap.data_clock_latency(140e-12, 160e-12, 100e-12) == pytest.approx(50e-12)
    with pytest.raises(chain.ExtractionError, match="positive"):
        tap_gap.data_clock_latency(140e-12, None, 100e-12)
    with pytest.raises(chain.ExtractionError, match="tap latency"):
        tap_gap.tap_latency([1e-9, 2e-9], [], 400e-12, 0.0)


# ------------------------------------------------------------------------------
# Setup of both D polarities
# ------------------------------------------------------------------------------

def flop_at(boundaries, delay=100e-12):
    """measure() of a flop that takes the new value when D leads its polarity's boundary."""
    def measure(bench, offset, rising, vctl, name, step, record):
        assert step == flop.GAP_STEP and record == flop.GAP_RECORD
        new = offset < boundaries[rising]
        return {"offset": offset, "new": new, "delay": delay if new else None, "glitch": None if new else 0.0,
                "cell": 201e-12}
    return measure


def test_setup_gap_known_answer_and_sign(monkeypatch):
    monkeypatch.setattr(flop, "measure", flop_at({True: -84e-12, False: -94e-12}))
    found = flop.setup_gap(None, 0.6)
    assert found["setup_rise"] == pytest.approx(84e-12, abs=0.5e-12)
    assert found["setup_fall"] == pytest.approx(94e-12, abs=0.5e-12)
    assert found["setup_fall_less_rise"] == pytest.approx(10e-12, abs=0.5e-12)
    assert found["cell"] == pytest.approx(201e-12)
    monkeypatch.setattr(flop, "measure", flop_at({True: -94e-12, False: -84e-12}))
    assert flop.setup_gap(None, 0.6)["setup_fall_less_rise"] == pytest.approx(-10e-12, abs=0.5e-12)


def test_setup_gap_outside_its_bracket_fails(monkeypatch):
    monkeypatch.setattr(flop, "measure", flop_at({True: -84e-12, False: -270e-12}))
    with pytest.raises(flop.FlopError, match="does not change"):
        flop.setup_gap(None, 0.6)
    monkeypatch.setattr(flop, "measure", flop_at({True: -800e-12, False: -84e-12}))
    with pytest.raises(flop.FlopError, match="rise data"):
        flop.setup_gap(None, 0.6)


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def load_bench(name):
    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / ("%s.py" % name)
    spec = importlib.util.spec_from_file_location("%s_bench" % name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_readings(monkeypatch, module):
    pins = np.full(16, -4e-12)
    pins[6] = -9e-12
    latencies = np.full(16, 2e-12)
    latencies[9] = -7e-12
    readings = {"gaps": list(pins), "latencies": list(latencies), "transitions": 30}
    monkeypatch.setattr(module.tap_gap, "tap_readings", lambda bench, vctl, state: readings)
    monkeypatch.setattr(module.tap_gap, "read_taps", lambda path, vdd, needed, after: readings)
    monkeypatch.setattr(module.flop, "setup_gap",
                        lambda bench, vctl: {"setup_rise": 80e-12, "setup_fall": 90e-12,
                                             "setup_fall_less_rise": 10e-12, "cell": 199e-12, "runs": 26})
    return readings


def test_dll_bench_prints_the_pin_and_decision_gaps(monkeypatch):
    dll = load_bench("dll")
    fake_readings(monkeypatch, dll)
    found = dict(dll.tap_decision(None, 0.6, None))
    assert found["fall_rise_gap_ps"] == pytest.approx(-9.0) and found["fall_rise_gap_tap"] == 7
    assert found["decision_gap_s7_ps"] == pytest.approx(1.0)
    assert found["decision_gap_ps"] == pytest.approx(6.0) and found["decision_gap_spread_ps"] == pytest.approx(5.0)
    assert found["data_clock_latency_ps"] == pytest.approx(-7.0) and found["data_clock_latency_tap"] == 10
    assert found["setup_fall_less_rise_ps"] == pytest.approx(10.0)
    assert "gap_deck_cpu_s" in found and "setup_deck_cpu_s" in found


def test_steps_bench_prints_every_tap_of_the_sample(monkeypatch, capsys, tmp_path):
    steps_bench = load_bench("steps")
    readings = fake_readings(monkeypatch, steps_bench)
    monkeypatch.setattr(steps_bench.rx, "tap_readings", lambda path, nodes, vdd: readings)
    steps_bench.taps(DeckBench(tmp_path), {"nearest": {"name": "held1"}, "nodes": None, "vctl": 0.6})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len([name for name in printed if re.fullmatch(r"decision_gap_s\d+_ps", name)]) == 16
    assert len([name for name in printed if re.fullmatch(r"data_clock_latency_s\d+_ps", name)]) == 16
    assert float(printed["decision_gap_s7_ps"]) == pytest.approx(1.0)
    assert float(printed["data_clock_latency_s10_ps"]) == pytest.approx(-7.0)
    assert float(printed["decision_gap_spread_ps"]) == pytest.approx(5.0)
    assert "taps_cpu_s" in printed
