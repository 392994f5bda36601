# ==============================================================================
# test_channel.py            channel loss and pulse measurements
# ==============================================================================

import pathlib

import numpy as np
import pytest

from ormatch import channel, ngspice

CASES = pathlib.Path(__file__).resolve().parent / "cases"

FC = 625e6
TAU = 1 / (2 * np.pi * FC)
HEIGHT = 0.8
WIDTH = 800e-12
EDGE = 80e-12
START = 1e-9


def rc_divided(freq):
    """Output over EMF of a matched source into an RC low pass."""
    return 0.5 / (1 + 1j * freq / FC)


def rc_pulse(time):
    """Closed-form trapezoid response of the RC low pass with S21 = 1 / (1 + j f / FC)."""
    def ramp(t):
        t = np.maximum(t, 0)
        return t - TAU * (1 - np.exp(-t / TAU))
    t = time - START
    return HEIGHT / EDGE * (ramp(t) - ramp(t - EDGE) - ramp(t - WIDTH) + ramp(t - WIDTH - EDGE))


def uniform_s21(step=10e6, stop=25e9):
    freq = np.arange(0, int(round(stop / step)) + 1) * step
    return freq, channel.s21(rc_divided(freq), 1.0)


# ------------------------------------------------------------------------------
# Insertion loss
# ------------------------------------------------------------------------------

def test_loss_of_rc_matches_closed_form():
    freq = np.array([0, 312.5e6, 625e6, 1250e6])
    vout = rc_divided(freq)
    assert channel.insertion_loss_db(freq, vout, 1.0, 625e6) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert channel.insertion_loss_db(freq, vout, 1.0, 1250e6) == pytest.approx(10 * np.log10(5), abs=1e-9)
    assert channel.insertion_loss_db(freq, vout, 1.0, 0) == pytest.approx(0, abs=1e-9)


def test_loss_scales_with_source():
    freq = np.array([0, 625e6])
    doubled = channel.insertion_loss_db(freq, 2 * rc_divided(freq), 2.0, 625e6)
    halved = channel.insertion_loss_db(freq, rc_divided(freq), 2.0, 625e6)
    assert doubled == pytest.approx(3.0103, abs=1e-4)
    assert halved == pytest.approx(9.0309, abs=1e-4)


def test_loss_from_wrdata_case():
    freq, responses = channel.read_ac(CASES / "channel_rc_ac.txt", ["rc"])
    assert channel.insertion_loss_db(freq, responses["rc"], 1.0, 625e6) == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("freq, vout, at", [
    (np.array([0, 600e6, 650e6]), np.array([0.5, 0.4, 0.3]), 625e6),
    (np.array([]), np.array([]), 625e6),
    (np.array([0, 625e6]), np.array([0.5, np.nan]), 625e6),
    (np.array([625e6, 0]), np.array([0.3, 0.5]), 625e6),
    (np.array([0, 625e6, 1250e6]), np.array([0.5, 0.3]), 625e6),
])
def test_loss_refuses_bad_input(freq, vout, at):
    with pytest.raises(ValueError):
        channel.insertion_loss_db(freq, vout, 1.0, at)


def test_loss_refuses_zero_source():
    with pytest.raises(ValueError):
        channel.insertion_loss_db(np.array([0, 625e6]), np.array([0.5, 0.3]), 0.0, 625e6)


def test_garbled_or_missing_ac_data_fails(tmp_path):
    with pytest.raises(ValueError):
        channel.read_ac(CASES / "channel_garbled_ac.txt", ["rc"])
    with pytest.raises(ngspice.SimulationError):
        channel.read_ac(CASES / "channel_rc_ac.txt", ["15"])
    with pytest.raises(ngspice.SimulationError):
        channel.read_ac(tmp_path / "absent.txt", ["rc"])


# ------------------------------------------------------------------------------
# Pulse from S21
# ------------------------------------------------------------------------------

def test_pulse_of_rc_matches_closed_form():
    time, wave = channel.pulse_from_s21(*uniform_s21(), HEIGHT, WIDTH, EDGE, START)
    keep = time < 20e-9
    expected = rc_pulse(time[keep])
    assert np.max(np.abs(wave[keep] - expected)) < 2e-3 * expected.max()
    assert time[np.argmax(wave)] == pytest.approx(START + WIDTH + EDGE / 2, abs=50e-12)


def test_pulse_of_flat_s21_is_the_trapezoid():
    freq = np.arange(0, 2501) * 10e6
    time, wave = channel.pulse_from_s21(freq, np.ones(freq.size, dtype=complex), HEIGHT, WIDTH, EDGE, START)
    assert wave[np.argmin(np.abs(time - (START + WIDTH / 2)))] == pytest.approx(HEIGHT, rel=0.01)
    assert wave[np.argmin(np.abs(time - (START + EDGE / 2)))] == pytest.approx(HEIGHT / 2, rel=0.03)
    assert abs(wave[np.argmin(np.abs(time - START / 2))]) < 0.01 * HEIGHT


def test_rc_pulse_against_itself_and_wrong_ones():
    time, wave = channel.pulse_from_s21(*uniform_s21(), HEIGHT, WIDTH, EDGE, START)
    exact = rc_pulse(time)
    assert channel.pulse_error_pct(time, exact, time, wave, 10e-9) < 0.2
    assert channel.pulse_error_pct(time, 2 * exact, time, wave, 10e-9) == pytest.approx(100, abs=0.5)
    assert channel.pulse_error_pct(time, -exact, time, wave, 10e-9) == pytest.approx(200, abs=0.5)
    late = rc_pulse(time - 100e-12)
    assert channel.pulse_error_pct(time, late, time, wave, 10e-9) > 10


@pytest.mark.parametrize("mangle", [
    lambda f, g: (f[1:], g[1:]),
    lambda f, g: (np.append(f[:-1], f[-1] * 1.01), g),
    lambda f, g: (f, np.where(np.arange(g.size) == 7, np.nan, g)),
    lambda f, g: (f, g + np.where(np.arange(g.size) == 0, 0.1j, 0)),
    lambda f, g: (f[:8], g[:8]),
    lambda f, g: (f, g[:-1]),
])
def test_pulse_refuses_bad_s21(mangle):
    freq, gain = mangle(*uniform_s21())
    with pytest.raises(ValueError):
        channel.pulse_from_s21(freq, gain, HEIGHT, WIDTH, EDGE, START)


# ------------------------------------------------------------------------------
# Pulse error
# ------------------------------------------------------------------------------

def test_pulse_error_picks_the_worst_in_either_order():
    time = np.linspace(0, 10e-9, 1001)
    reference = np.where((time > 2e-9) & (time < 3e-9), 1.0, 0.0)
    early = reference + 0.05 * (np.abs(time - 1e-9) < 1e-12) + 0.02 * (np.abs(time - 6e-9) < 1e-12)
    late = reference + 0.02 * (np.abs(time - 1e-9) < 1e-12) + 0.05 * (np.abs(time - 6e-9) < 1e-12)
    assert channel.pulse_error_pct(time, early, time, reference, 10e-9) == pytest.approx(5.0)
    assert channel.pulse_error_pct(time, late, time, reference, 10e-9) == pytest.approx(5.0)
    assert channel.pulse_error_pct(time, late, time, reference, 5e-9) == pytest.approx(2.0)


def test_pulse_error_interpolates_a_coarse_wave():
    reference_time = np.linspace(0, 10e-9, 2001)
    reference = np.sin(2 * np.pi * reference_time / 10e-9)
    time = np.linspace(0, 10e-9, 401)
    error = channel.pulse_error_pct(time, np.sin(2 * np.pi * time / 10e-9), reference_time, reference, 10e-9)
    assert error < 0.05


@pytest.mark.parametrize("time, wave, stop", [
    (np.linspace(0, 5e-9, 11), np.zeros(11), 10e-9),
    (np.array([]), np.array([]), 10e-9),
    (np.linspace(0, 10e-9, 11), np.full(11, np.nan), 10e-9),
    (np.linspace(10e-9, 0, 11), np.zeros(11), 10e-9),
    (np.linspace(0, 10e-9, 11), np.zeros(10), 10e-9),
])
def test_pulse_error_refuses_bad_wave(time, wave, stop):
    reference_time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, wave, reference_time, np.ones(101), stop)


def test_pulse_error_refuses_zero_reference():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, np.ones(101), time, np.zeros(101), 10e-9)


# ------------------------------------------------------------------------------
# Generated channels
# ------------------------------------------------------------------------------

def same_netlist(committed, generated):
    """Equal line by line, numbers to 1e-4 so that another scipy build still agrees."""
    left, right = committed.splitlines(), generated.splitlines()
    if len(left) != len(right):
        return False
    for one, other in zip(left, right):
        words, others = one.split(), other.split()
        if len(words) != len(others):
            return False
        for word, another in zip(words, others):
            try:
                if not np.isclose(float(word), float(another), rtol=1e-4, atol=0):
                    return False
            except ValueError:
                if word != another:
                    return False
    return True


def test_committed_channels_are_current():
    for line in channel.channels():
        path = channel.FOLDER / ("%s.spice" % line.name)
        assert same_netlist(path.read_text(), channel.subcircuit(line)), "%s is stale, run make channel" % path


def test_stale_channel_is_caught():
    text = channel.subcircuit(channel.channels()[0])
    assert same_netlist(text, text)
    assert not same_netlist(text.replace("l5 n5 a5 ", "l5 n5 a6 "), text)
    assert not same_netlist(text.replace("\nr5 a5 s5_0 0.048\n", "\nr5 a5 s5_0 0.049\n"), text)


def test_channel_sizing():
    host15, host18 = channel.channels()
    assert channel.model_loss_db(host15) == pytest.approx(15.25, abs=1e-3)
    assert channel.model_loss_db(host18) == pytest.approx(18.0, abs=1e-3)
    for line in (host15, host18):
        impedance = channel.characteristic_impedance(line, np.array([channel.NYQUIST]))[0]
        assert abs(impedance) == pytest.approx(50, abs=0.01)
        assert 1e-9 < channel.group_delay(line) < 2e-9
        assert channel.ladder_deviation_db(line, 3e9) < 0.5
