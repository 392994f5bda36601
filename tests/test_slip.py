# ==============================================================================
# test_slip.py              slip deck schedule and retimer checks
# ==============================================================================
import numpy as np
import pytest

from ormatch import chain_decks as decks
from ormatch import ngspice, slip, steps

PERIOD = decks.PERIOD


def rising_times(pwl):
    values = pwl.split()
    pairs = [(float(values[index]), values[index + 1]) for index in range(0, len(values), 2)]
    return np.array([pairs[index][0] for index in range(1, len(pairs))
                     if pairs[index - 1][1] == "0" and pairs[index][1] == "{vdd}"])


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def test_slip_moves_one_ui_earlier_in_eight_word_updates():
    shifts = slip.phase_shifts(50)
    assert shifts[slip.SLIP_START - 1] == 0.0
    assert shifts[-1] == pytest.approx(-800e-12)
    moves = np.flatnonzero(np.diff(shifts)) + 1
    assert moves.tolist() == list(range(slip.SLIP_START, slip.SLIP_START + 16, 2))
    assert np.diff(shifts)[moves - 1] == pytest.approx(np.full(8, -100e-12))
    assert slip.SLIP_END == moves[-1] + 1


def test_clock_pwl_edges_and_polarity():
    shifts = slip.phase_shifts(40)
    spacing = np.diff(rising_times(slip.clock_pwl(shifts)))
    assert spacing.min() == pytest.approx(PERIOD - 100e-12, abs=1e-15)
    assert spacing.max() == pytest.approx(PERIOD, abs=1e-15)
    assert np.sum(spacing < PERIOD - 50e-12) == 8
    inverted = slip.clock_pwl(shifts, invert=True).split()
    assert inverted[1] == "{vdd}"
    times = [float(value) for value in slip.clock_pwl(shifts).split()[::2]]
    assert np.all(np.diff(times) > 0)


def test_reset_pulses_after_the_slip():
    values = slip.reset_pwl()[4:-1].split()
    times = [float(value) for value in values[::2]]
    assert np.all(np.diff(times) > 0)
    assert values[1::2] == ["{vdd}", "{vdd}", "0", "0", "{vdd}", "{vdd}", "0"]
    assert times[3] == pytest.approx(slip.RESET_START * PERIOD)
    assert slip.RESET_START > slip.SLIP_END and slip.STOP > slip.RECOVER_WINDOW[1]


def test_override_replaces_each_source_once():
    text = "vck_p ck_p 0 pulse(0 1 0 1p 1p 1n 2n)\nvdt_p dt_p 0 pwl(0 0 1n 1)\nxa a b inv"
    found = slip.override_sources(text, {"vck_p": "pwl(0 0)", "vdt_p": "0"})
    assert found.splitlines() == ["vck_p ck_p 0 pwl(0 0)", "vdt_p dt_p 0 0", "xa a b inv"]
    with pytest.raises(ngspice.SimulationError):
        slip.override_sources(text, {"vck_n": "0"})
    with pytest.raises(ngspice.SimulationError):
        slip.override_sources(text + "\nvck_p x 0 0", {"vck_p": "0"})


def test_drivers_hold_the_sources_the_deck_replaces():
    text = decks.drivers(True)
    slip.override_sources(text, {name: "0" for name in ("vck_p", "vck_n", "vdt_p", "vdt_n")})


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def test_shortest_period_in_both_orders():
    edges = np.array([0.0, 3.2e-9, 6.3e-9, 9.5e-9, 12.8e-9])
    assert slip.shortest_period(edges) == pytest.approx(3.1e-9)
    assert slip.shortest_period(edges, after=6.0e-9) == pytest.approx(3.2e-9)
    assert slip.shortest_period([1e-9, 4.0e-9, 7.2e-9]) == pytest.approx(3.0e-9)
    assert slip.shortest_period([1e-9, 4.2e-9, 7.2e-9]) == pytest.approx(3.0e-9)
    with pytest.raises(steps.StepError):
        slip.shortest_period([1e-9])


def flop_waves(late=False):
    """Data that toggles every other period and a flop output that follows it by 150 ps."""
    time = np.arange(0, 40e-9, 5e-12)
    clock = 1.0e-9 + PERIOD * np.arange(12)
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0])
    data = np.zeros_like(time)
    output = np.zeros_like(time)
    for index, edge in enumerate(clock):
        data[time >= edge - PERIOD / 2] = bits[index]
        taken = bits[index - 1] if late and index else bits[index]
        output[time >= edge + 150e-12] = taken
    return time, data, output, clock


def test_capture_errors_known_answer():
    time, data, output, clock = flop_waves()
    assert slip.capture_errors(time, data, output, clock, 0.5, PERIOD / 2).size == 0
    time, data, late, clock = flop_waves(late=True)
    missed = slip.capture_errors(time, data, late, clock, 0.5, PERIOD / 2)
    # the late output misses at the six edges where the bit changes
    assert missed.size == 6
    # swapped data and output read as errors too
    assert slip.capture_errors(time, output, data, clock, 0.5, PERIOD / 2).size > 0
    with pytest.raises(steps.StepError):
        slip.capture_errors(time, data, output, [time[-1]], 0.5, PERIOD / 2)


def test_word_errors_name_the_flops_that_missed(monkeypatch):
    time, data, output, clock = flop_waves()
    late = flop_waves(late=True)[2]
    monkeypatch.setattr(slip, "CAPTURES", [("xs.s1", "xs.a1"), ("xs.s9", "w8")])
    wave = {"time": time, "v(xs.s1)": data, "v(xs.a1)": output, "v(xs.s9)": data, "v(w8)": output}
    assert slip.word_errors(wave, clock, 0.5, PERIOD / 2) == {}
    wave["v(w8)"] = late
    missed = slip.word_errors(wave, clock, 0.5, PERIOD / 2)
    assert len(missed) == 6 and all(flops == ["w8"] for flops in missed.values())
    del wave["v(w8)"]
    with pytest.raises(KeyError):
        slip.word_errors(wave, clock, 0.5, PERIOD / 2)


def test_captures_cover_every_word_bit_once():
    outputs = [output for _, output in slip.CAPTURES if output.startswith("w")]
    assert sorted(outputs) == sorted(slip.WORDS)
    assert len(slip.CAPTURES) == 24


def test_window_margins_take_the_least_of_each_flop(monkeypatch):
    time, data, output, clock = flop_waves()
    monkeypatch.setattr(slip, "CAPTURES", [("xs.s1", "xs.a1"), ("xs.s9", "w8")])
    moves = {"xs.s1": clock - PERIOD / 2, "xs.s9": clock + 70e-12}

    def edges_of(name, direction):
        found = moves[name]
        return found[::2] if direction == "rising" else found[1::2]

    margins = slip.window_margins(edges_of, clock, (clock[2], clock[8]))
    assert margins["xs.a1"][0] == pytest.approx(PERIOD / 2) and margins["xs.a1"][1] == pytest.approx(PERIOD / 2)
    assert margins["w8"][1] == pytest.approx(70e-12) and margins["w8"][0] == pytest.approx(PERIOD - 70e-12)
    with pytest.raises(steps.StepError):
        slip.window_margins(edges_of, clock, (1.0, 2.0))
