# ==============================================================================
# test_lane.py               lane deck helpers and the CTLE code rule
# ==============================================================================

import numpy as np
import pytest

from ormatch import lane

# ------------------------------------------------------------------------------
# CTLE code rule
# ------------------------------------------------------------------------------

def rule_log(low, high):
    """Log of the rule deck in ngspice's layout: measure lines, then the echoed values."""
    lines = ["Circuit: Ormatch lane, CTLE code rule", ""]
    for code, (gain_low, gain_high) in enumerate(zip(low, high)):
        lines.append("rule_low            =  %.6e" % gain_low)
        lines.append("rule_high           =  %.6e" % gain_high)
        lines.append("rule_low_%d = %g" % (code, gain_low))
        lines.append("rule_high_%d = %g" % (code, gain_high))
    return "\n".join(lines) + "\n"


LOW  = [-8.6, -8.3, -7.9, -7.3, -6.6, -5.9, -5.1, -4.3]
HIGH = [-18.3, -14.4, -11.0, -8.6, -7.0, -5.7, -4.4, -4.5]


def test_rule_picks_the_flattest_code():
    code, flatness = lane.ctle_rule(rule_log(LOW, HIGH))
    assert code == 5
    assert flatness == pytest.approx(np.subtract(HIGH, LOW))
    assert flatness[0] == pytest.approx(-9.7)
    assert flatness[6] == pytest.approx(0.7)


@pytest.mark.parametrize("best", [1, 6])
def test_rule_least_magnitude_of_either_sign(best):
    high = [low - 3.0 for low in LOW]
    high[best] = LOW[best] + 0.2
    high[best - 1] = LOW[best - 1] - 0.3
    high[best + 1] = LOW[best + 1] + 0.4
    assert lane.ctle_rule(rule_log(LOW, high))[0] == best


@pytest.mark.parametrize("damage, message", [
    (lambda log: log.replace("rule_high_3 = -8.6", "rule_high_3 = abc"), "unreadable"),
    (lambda log: log.replace("rule_low_2 = -7.9", "rule_low_2 = nan"), "unreadable"),
    (lambda log: log.replace("rule_low_4 = -6.6", "rule_low_4 = "), "unreadable"),
    (lambda log: log.replace("rule_low_7 = -4.3\n", ""), "rule_low_7"),
    (lambda log: log + "rule_high_0 = -18.3\n", "twice"),
    (lambda log: "", "rule_low_0"),
])
def test_rule_garbled_log_fails_with_a_message(damage, message):
    with pytest.raises(ValueError, match=message):
        lane.ctle_rule(damage(rule_log(LOW, HIGH)))


# ------------------------------------------------------------------------------
# Controls and driver
# ------------------------------------------------------------------------------

def test_controls_bits_of_the_codes():
    levels = lane.controls(6, 37)
    assert [levels["ctle_code%d" % bit] for bit in range(3)] == [0, 1, 1]
    assert [levels["phase_code%d" % bit] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    for codes in ((8, 0), (0, 64), (-1, 0)):
        with pytest.raises(ValueError):
            lane.controls(*codes)


def test_driver_edges_at_bit_boundaries():
    times, values = lane.driver_pwl([1, 1, 0, 1], 6e-9)
    swing = lane.DRIVER_SWING
    assert values[0] == 0.0 and values[-1] == swing
    edge_times = times[1:-1:2]
    assert edge_times == pytest.approx([6e-9, 7.6e-9, 8.4e-9])
    assert values[2:-1:2].tolist() == [swing, -swing, swing]


def test_pwl_source_keeps_every_point():
    times, values = lane.driver_pwl([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0], 6e-9)
    text = lane.pwl_source("vdrive_p", "drive_p", times, values / 2, per_line=4)
    lines = text.splitlines()
    assert lines[0] == "vdrive_p drive_p 0 pwl("
    assert lines[-1] == "+ )"
    numbers = np.array(" ".join(line[2:] for line in lines[1:-1]).split(), dtype=float)
    assert numbers[0::2] == pytest.approx(times, abs=1e-17)
    assert numbers[1::2] == pytest.approx(values / 2, abs=1e-9)
    assert np.all(np.diff(numbers[0::2]) > 0)


# ------------------------------------------------------------------------------
# Lane deck
# ------------------------------------------------------------------------------

class DeckBench:
    vdd = 1.2

    def __init__(self, folder):
        self.folder = folder

    def deck(self, name, title, body, levels=()):
        path = self.folder / name
        path.write_text(title + "\n" + body + "\n.end\n")
        return path


def test_lane_deck_holds_the_run_plan(tmp_path, monkeypatch):
    from ormatch import lane_run, ngspice

    decks = []

    def stop_after_writing(deck, timeout=3600):
        decks.append(deck.read_text())
        raise ngspice.SimulationError("not simulated in the unit test")

    monkeypatch.setattr(ngspice, "run", stop_after_writing)
    with pytest.raises(ngspice.SimulationError):
        lane_run.transient(DeckBench(tmp_path), 6, 32, 0.47, probes=lane.tap_probes())
    text = decks[0]
    assert lane_run.STOP == pytest.approx(lane_run.READ_START + 32 * lane.PERIOD + 0.3e-9)
    assert ".tran 2e-11 %g" % lane_run.STOP in text
    assert "noopiter gminsteps=0" in text
    assert "filesource" not in text and "\nadriver" not in text
    assert text.count("pwl(") == 3
    assert "\nrun\nrusage all\nwrdata lane.dat " in text
    assert ".ic v(xrx.vctl)=0.4700" in text
    assert "v(xrx.xsmp.c16p)" in text


OP_FAILED_LOG = "Error: The operating point could not be simulated successfully.\n"


@pytest.mark.parametrize("logs, runs", [
    ([OP_FAILED_LOG], 2),
    ([OP_FAILED_LOG, OP_FAILED_LOG], 3),
    ([OP_FAILED_LOG, OP_FAILED_LOG, OP_FAILED_LOG], 3),
    (["Error: unknown subckt: ormatch_rx\n"], 1),
    ([OP_FAILED_LOG, "Error: unknown subckt: ormatch_rx\n"], 2),
])
def test_lane_deck_falls_back_through_the_operating_point_starts(tmp_path, monkeypatch, logs, runs):
    from ormatch import lane_run, ngspice

    decks = []

    def run(deck, timeout=3600):
        decks.append(deck.read_text())
        if len(decks) <= len(logs):
            deck.with_suffix(".log").write_text(logs[len(decks) - 1])
            raise ngspice.SimulationError("lane.sp failed")
        return ""

    monkeypatch.setattr(ngspice, "run", run)
    # the last deck "succeeds" without a lane.dat, so reading it fails too
    with pytest.raises(ngspice.SimulationError):
        lane_run.transient(DeckBench(tmp_path), 6, 32, 0.47)
    assert len(decks) == runs
    options = [line for deck in decks for line in deck.splitlines() if line.startswith(".options savecurrents")]
    assert options == [".options savecurrents=0 rshunt=1e12 noopiter gminsteps=0",
                       ".options savecurrents=0 rshunt=1e12 noopiter gminsteps=0 srcsteps=100",
                       ".options savecurrents=0 rshunt=1e12"][:runs]


def test_lane_deck_refuses_an_unknown_operating_point_start():
    driver = lane.driver_pwl([0, 1, 1, 0], 0.1e-9)
    with pytest.raises(ValueError, match="gmin"):
        lane.deck_body(driver, 1e-9, op_start="gmin")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_bench_fails_a_garbled_rule_log_with_a_message(tmp_path):
    import os
    import pathlib
    import subprocess
    import sys

    root = pathlib.Path(__file__).resolve().parent.parent
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\n# stand-in that prints a garbled rule log\n"
                    "printf 'rule_low_0 = -8.6\\nrule_high_0 = ??\\n' > \"$3\"\n")
    fake.chmod(0o755)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environ = dict(os.environ, PATH="%s:%s" % (tools, os.environ["PATH"]),
                   SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                   SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path),
                   SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(root / "benches" / "lane.py")], env=environ,
                            cwd=root, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "lane: CTLE rule deck printed an unreadable line: 'rule_high_0 = ??'" in result.stderr
    assert "Traceback" not in result.stderr
    assert "cpu_s = " in result.stdout


# ------------------------------------------------------------------------------
# dll_lock over the compared words
# ------------------------------------------------------------------------------

def lock_case(low_from, low_to, level):
    """dll_lock at 1.2 V with one dip, and the clock edges of 32 words from 30 ns."""
    time = np.linspace(0.0, 140e-9, 14001)
    lock = np.full(time.size, 1.2)
    lock[(time > low_from) & (time < low_to)] = level
    timed = 30e-9 + lane.PERIOD * np.arange(32)[:, None] + 0.2e-9 * np.arange(16)[None, :]
    edges = 33e-9 + lane.PERIOD * np.arange(33)
    return time, lock, timed, edges


def test_lock_is_read_over_every_compared_word():
    from ormatch import lane_measure, lane_run
    time, lock, timed, edges = lock_case(10e-9, 12e-9, 0.0)
    assert lane_run.check_lock(time, lock, 1.2, timed, edges) == pytest.approx(1.2)
    for dip in (31e-9, 80e-9, 135e-9):
        time, lock, timed, edges = lock_case(dip, dip + 0.5e-9, 0.0)
        with pytest.raises(lane_measure.MeasurementError, match="dll_lock is 0.000 V"):
            lane_run.check_lock(time, lock, 1.2, timed, edges)


def test_lock_below_half_vdd_fails():
    from ormatch import lane_measure, lane_run
    time, lock, timed, edges = lock_case(50e-9, 51e-9, 0.45)
    with pytest.raises(lane_measure.MeasurementError, match="dll_lock is 0.450 V at 50.0"):
        lane_run.check_lock(time, lock, 1.2, timed, edges)
    time, lock, timed, edges = lock_case(50e-9, 51e-9, 0.65)
    assert lane_run.check_lock(time, lock, 1.2, timed, edges) == pytest.approx(0.65)
