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
    for old, new in (("\nt2 n2 vss n3 vss ", "\nt2 n2 vss n4 vss "),
                     ("\nr3 n3 s3_0 0.006\n", "\nr3 n3 s3_0 0.007\n")):
        assert old in text
        assert not same_netlist(text.replace(old, new), text)


def test_channel_sizing():
    host15, host18 = channel.channels()
    assert channel.model_loss_db(host15) == pytest.approx(15.25, abs=1e-3)
    assert channel.model_loss_db(host18) == pytest.approx(18.0, abs=1e-3)
    for line in (host15, host18):
        for part in line.parts:
            if part.lossless:
                assert part.impedance == channel.Z0
                continue
            impedance = channel.characteristic_impedance(part, np.array([channel.NYQUIST]))[0]
            assert abs(impedance) == pytest.approx(50, abs=0.01)
        assert 12e-9 < channel.group_delay(line) < 16e-9
        assert channel.ladder_deviation_db(line, 3e9) < 0.5
    assert channel.group_delay(host18) > channel.group_delay(host15) + 1e-9
    assert host15.parts[:-1] == host18.parts[:-1]


# ------------------------------------------------------------------------------
# Impedance
# ------------------------------------------------------------------------------

def test_every_cell_stays_within_ten_percent_of_50_ohm():
    freq = np.geomspace(*channel.IMPEDANCE_BAND, 120)
    for line in channel.channels():
        for part in line.parts:
            if not part.lossless:
                deviation, _ = channel.impedance_deviation_pct(freq, channel.cell_impedance(part, freq))
                assert abs(deviation) < 10, "%s %s" % (line.name, part.name)


def test_sparse_loss_sites_show_a_stopband():
    """Sites three times as far apart put a stopband near 1.7 GHz that the check must see."""
    trace = channel.channels()[0].parts[-1]
    sparse = channel.Part(trace.name, trace.delay, trace.impedance, trace.rdc, trace.rs,
                          trace.tan_delta, trace.sites // 3)
    freq = np.geomspace(*channel.IMPEDANCE_BAND, 400)
    deviation, where = channel.impedance_deviation_pct(freq, channel.cell_impedance(sparse, freq))
    assert abs(deviation) > 10
    assert where > 1e9


def test_cell_without_loss_is_its_line():
    part = channel.Part("line", 1e-9, 47.0, 0.0, 0.0, 0.0, 10)
    freq = np.array([50e6, 625e6, 3e9])
    assert np.allclose(channel.cell_impedance(part, freq), 47.0, rtol=1e-9)


def test_image_impedance_of_a_resistive_tee():
    # 10 ohm arms and a 100 ohm leg: open 110, shorted 10 + 100 || 10
    opened = np.array([110.0 + 0j])
    shorted = np.array([10.0 + 1000.0 / 110.0 + 0j])
    expected = np.sqrt(110.0 * (10.0 + 1000.0 / 110.0))
    assert channel.image_impedance(opened, shorted)[0] == pytest.approx(expected)
    assert channel.image_impedance(shorted, opened)[0] == pytest.approx(expected)
    with pytest.raises(ValueError):
        channel.image_impedance(opened, np.array([0j]))
    with pytest.raises(ValueError):
        channel.image_impedance(np.array([np.nan + 0j]), shorted)
    with pytest.raises(ValueError):
        channel.image_impedance(np.array([1.0, 2.0]), shorted)


def test_deviation_picks_the_worst_of_either_sign_in_either_order():
    freq = np.geomspace(50e6, 3e9, 7)
    high_first = np.array([56.0, 50, 50, 50, 50, 47.0, 50])
    low_first = np.array([47.0, 50, 50, 50, 50, 56.0, 50])
    assert channel.impedance_deviation_pct(freq, high_first) == pytest.approx((12.0, 50e6))
    assert channel.impedance_deviation_pct(freq, low_first)[0] == pytest.approx(12.0)
    low = np.array([50.0, 50, 44.0, 50, 50, 53.0, 50])
    assert channel.impedance_deviation_pct(freq, low)[0] == pytest.approx(-12.0)
    assert channel.impedance_deviation_pct(freq, 2 * low)[0] == pytest.approx(112.0)


def test_deviation_ignores_the_outside_and_needs_the_whole_band():
    freq = np.geomspace(10e6, 6e9, 40)
    impedance = np.full(freq.size, 50.0 + 0j)
    impedance[0] = impedance[-1] = 80.0
    assert channel.impedance_deviation_pct(freq, impedance)[0] == pytest.approx(0.0)
    inside = np.geomspace(50e6, 3e9, 10)
    for freq_bad, value in ((inside[1:], np.full(9, 50.0)), (inside[:-1], np.full(9, 50.0)),
                            (inside[::-1], np.full(10, 50.0)), (inside, np.full(9, 50.0)),
                            (inside, np.where(np.arange(10) == 3, np.nan, 50.0))):
        with pytest.raises(ValueError):
            channel.impedance_deviation_pct(freq_bad, value)


def test_impedance_at_interpolates_in_log_f():
    freq = np.array([50e6, 500e6, 5e9])
    impedance = np.array([60.0, 50.0, 40.0])
    assert channel.impedance_at(freq, impedance, 500e6) == pytest.approx(50.0)
    assert channel.impedance_at(freq, impedance, np.sqrt(50e6 * 500e6)) == pytest.approx(55.0)
    assert channel.impedance_at(freq, impedance, 5e9) == pytest.approx(40.0)
    for at in (40e6, 6e9):
        with pytest.raises(ValueError):
            channel.impedance_at(freq, impedance, at)
    with pytest.raises(ValueError):
        channel.impedance_at(freq[::-1], impedance, 500e6)


# ------------------------------------------------------------------------------
# Chain matrix
# ------------------------------------------------------------------------------

def test_chain_holds_at_100_ghz():
    """A long lossy leg loses hundreds of dB at 100 GHz, so an unscaled chain overflows."""
    host18 = channel.channels()[1]
    freq = np.array([1e6, 625e6, 20e9, 100e9])
    transfer = channel.ladder_transfer(host18, freq)
    assert np.all(np.isfinite(transfer))
    resistance = sum(part.rdc for part in host18.parts)
    assert abs(transfer[0]) == pytest.approx(channel.Z0 / (2 * channel.Z0 + resistance), rel=0.03)
    assert abs(transfer[-1]) < 1e-10


def test_lead_is_a_pure_delay():
    host15 = channel.channels()[0]
    body = channel.Channel("body", host15.parts[1:])
    freq = np.array([10e6, 625e6, 3e9])
    ratio = channel.ladder_transfer(host15, freq) / channel.ladder_transfer(body, freq)
    expected = np.exp(-2j * np.pi * freq * host15.lead)
    assert np.allclose(ratio, expected, rtol=0.01)
    assert host15.lead == pytest.approx(channel.LEAD)


def test_chain_of_a_single_lossless_line():
    line = channel.Channel("flat", [channel.Part("line", 2e-9, 47.0)])
    freq = np.array([100e6, 1e9, 100e9])
    angle = 2 * np.pi * freq * 2e-9
    matrix, scale = channel.leg_chain(line, freq)
    matrix = matrix * np.exp(scale)[:, None, None]
    assert np.allclose(matrix[:, 0, 0], np.cos(angle)) and np.allclose(matrix[:, 1, 1], np.cos(angle))
    assert np.allclose(matrix[:, 0, 1], 47j * np.sin(angle))
    assert np.allclose(matrix[:, 1, 0], 1j * np.sin(angle) / 47)
