# ==============================================================================
# test_model_blocks.py      block measurements behind the model parameters
# ==============================================================================

import numpy as np
import pytest

from model import blocks

VDD = 1.2


# ------------------------------------------------------------------------------
# Limiter delay
# ------------------------------------------------------------------------------

def alternating(delay, invert=False):
    time = np.arange(0.0, 40e-9, 2e-12)
    ctle = np.sin(2 * np.pi * time / 1.6e-9)
    data = np.tanh(20 * np.sin(2 * np.pi * (time - delay) / 1.6e-9))
    return time, ctle, -data if invert else data


def test_limiter_delay_known_answer():
    assert blocks.limiter_delay(*alternating(150e-12)) == pytest.approx(150e-12, abs=1e-12)


def test_limiter_delay_above_half_a_ui():
    # the ss limiter takes about 430 ps, past the half UI of the first pairing
    assert blocks.limiter_delay(*alternating(520e-12)) == pytest.approx(520e-12, abs=1e-12)
    assert blocks.limiter_delay(*alternating(60e-12)) == pytest.approx(60e-12, abs=1e-12)


def test_limiter_delay_sign_polarity_and_missing_output():
    # an early output pairs 1450 ps late, an inverted one 950 ps late
    with pytest.raises(blocks.BlockError, match="one UI"):
        blocks.limiter_delay(*alternating(-150e-12))
    with pytest.raises(blocks.BlockError, match="one UI"):
        blocks.limiter_delay(*alternating(150e-12, invert=True))
    time, ctle, _ = alternating(0.0)
    with pytest.raises(blocks.BlockError, match="too few"):
        blocks.limiter_delay(time, ctle, np.ones_like(time))


def test_limiter_delay_garbled_output():
    time, ctle, data = alternating(150e-12)
    glitch = (time > 20.3e-9) & (time < 20.32e-9)
    garbled = np.where(glitch, -data, data)
    with pytest.raises(blocks.BlockError, match="crosses"):
        blocks.limiter_delay(time, ctle, garbled)
    dropped = np.where((time > 20e-9) & (time < 21.6e-9), 1.0, data)
    with pytest.raises(blocks.BlockError, match="within one UI"):
        blocks.limiter_delay(time, ctle, dropped)


# ------------------------------------------------------------------------------
# Flop aperture
# ------------------------------------------------------------------------------

def outcomes(decision, width, settled=150e-12):
    """Synthetic flop: clean until width/2 from its decision, slow inside."""
    result = []
    for offset in np.arange(-100e-12, 101e-12, 5e-12):
        taken = offset < decision
        slow = abs(offset - decision) < width / 2
        delay = settled * (2.0 if slow else 1.0) if taken else None
        result.append((offset, taken, delay))
    return result


def test_aperture_known_answer():
    setup, hold = blocks.aperture(outcomes(12e-12, 22e-12))
    # new value clean up to 0 ps (last 5 ps grid point below 12 - 11), old value from 15 ps on
    assert setup == pytest.approx(0.0, abs=1e-15)
    assert hold == pytest.approx(15e-12, abs=1e-15)
    setup, hold = blocks.aperture(outcomes(-42e-12, 22e-12))
    assert setup == pytest.approx(55e-12, abs=1e-15)
    assert hold == pytest.approx(-40e-12, abs=1e-15)


def test_aperture_in_either_order():
    forward = outcomes(12e-12, 22e-12)
    assert blocks.aperture(forward) == blocks.aperture(forward[::-1])


def test_aperture_with_a_given_settled_clock_to_q():
    # against a slower settled reference every slow edge reads clean
    setup, hold = blocks.aperture(outcomes(12e-12, 22e-12), settled=260e-12)
    assert setup == pytest.approx(-10e-12, abs=1e-15)
    assert hold == pytest.approx(15e-12, abs=1e-15)
    # against a faster one no taken edge is clean, which must fail
    with pytest.raises(blocks.BlockError, match="settled"):
        blocks.aperture(outcomes(12e-12, 22e-12), settled=100e-12)
    with pytest.raises(blocks.BlockError, match="positive"):
        blocks.aperture(outcomes(12e-12, 22e-12), settled=0.0)


def test_aperture_needs_a_bracket():
    with pytest.raises(blocks.BlockError, match="bracket"):
        blocks.aperture([(o, True, 1e-10) for o in (-1e-11, 0.0, 1e-11)])
    with pytest.raises(blocks.BlockError, match="three"):
        blocks.aperture([(0.0, True, 1e-10)])


def test_flop_outcomes_from_waveforms():
    time = np.arange(0.0, blocks.FLOP_STOP, 1e-12)
    edge = blocks.FLOP_TEST + 40e-12
    clock = VDD * ((time > blocks.FLOP_CLOCK) & (time < blocks.FLOP_CLOCK + 1.6e-9) | (time > edge))
    data = VDD * (time > edge - 30e-12)
    taken = VDD * (time > edge + 180e-12)
    missed = np.zeros_like(time)
    result = blocks.flop_outcomes(time, clock, [(taken, data, True), (missed, data, True)], VDD)
    assert result[0][0] == pytest.approx(-30e-12, abs=2e-12)
    assert result[0][1] and result[0][2] == pytest.approx(180e-12, abs=2e-12)
    assert result[1][1] is False
    with pytest.raises(blocks.BlockError, match="already held"):
        blocks.flop_outcomes(time, clock, [(VDD * np.ones_like(time), data, True)], VDD)


# ------------------------------------------------------------------------------
# Flop deck through tap cells
# ------------------------------------------------------------------------------

def test_flop_deck_drives_every_pin_through_a_tap():
    body, names = blocks.flop_body([-50e-12, 0.0], [25e-12], "* bias")
    assert [name for _, _, name in names] == ["q0", "q1", "q2"]
    assert body.count(" vdd 0 flop_data_tap") == 3 and body.count(" vdd 0 flop_clock_tap") == 1
    assert body.count(" vdd 0 flop_pin_tap") == 3
    assert "xc2 ci2_p ci2_n ck2 vbn vbp vdd 0 flop_pin_tap" in body
    assert "xf2 d2 ck2 q2 vdd 0 tspc_flop" in body
    # no ideal element between a tap and its flop
    assert not [line for line in body.splitlines() if line[:1].lower() in ("e", "g", "b")]
    # a falling flop's p source rises, since the driver inverts
    line = [text for text in body.splitlines() if text.startswith("vd2_p ")][0]
    assert line.split("pwl(")[1].startswith("0 0 ")


def pin_waves(delay, rising, start=1e-9):
    time = np.arange(0.0, 3e-9, 1e-12)
    step = time > start if rising else time <= start
    tap_p = VDD * step.astype(float)
    tap_n = VDD - tap_p
    pin = np.interp(time - delay, time, tap_p)
    return time, tap_p, tap_n, pin


def test_pin_delay_known_answer_both_directions():
    assert blocks.pin_delay(*pin_waves(300e-12, True), VDD, True) == pytest.approx(300e-12, abs=2e-12)
    assert blocks.pin_delay(*pin_waves(310e-12, False), VDD, False) == pytest.approx(310e-12, abs=2e-12)


def test_pin_delay_of_the_wrong_direction_fails():
    with pytest.raises(blocks.BlockError):
        blocks.pin_delay(*pin_waves(300e-12, True), VDD, False)


def test_pin_skew_known_answer_and_sign():
    rise, fall = [300e-12, 302e-12], [310e-12, 312e-12]
    assert blocks.pin_skew(rise, fall) == pytest.approx(10e-12, abs=1e-15)
    assert blocks.pin_skew(fall, rise) == pytest.approx(-10e-12, abs=1e-15)


def test_pin_skew_garbled_input():
    with pytest.raises(blocks.BlockError, match="both"):
        blocks.pin_skew([], [3e-10])
    with pytest.raises(blocks.BlockError, match="positive"):
        blocks.pin_skew([3e-10, np.nan], [3e-10])


# ------------------------------------------------------------------------------
# Charge pump
# ------------------------------------------------------------------------------

def test_pump_fragment_known_capacitance():
    impedance = 1 / (2j * np.pi * blocks.PUMP_AC * 10e-12)
    fragment = blocks.pump_fragment([0.3, 0.6], [20e-6, 19e-6], [19e-6, 20e-6], [6e-6, 6e-6], impedance)
    assert fragment["filter_pf"] == pytest.approx(10.0, rel=1e-6)
    assert fragment["pump_up_ua"] == [20.0, 19.0]
    assert fragment["reset_ua"] == pytest.approx(6.0)


def test_pump_signs_are_checked():
    impedance = 1 / (2j * np.pi * blocks.PUMP_AC * 10e-12)
    with pytest.raises(blocks.BlockError, match="up current"):
        blocks.pump_fragment([0.3, 0.6], [-20e-6, 19e-6], [19e-6, 20e-6], [6e-6, 6e-6], impedance)
    with pytest.raises(blocks.BlockError, match="capacitive"):
        blocks.pump_fragment([0.3, 0.6], [20e-6, 19e-6], [19e-6, 20e-6], [6e-6, 6e-6], -impedance)
    with pytest.raises(blocks.BlockError, match="lengths"):
        blocks.pump_fragment([0.3, 0.6], [20e-6], [19e-6, 20e-6], [6e-6, 6e-6], impedance)


# ------------------------------------------------------------------------------
# CTLE table
# ------------------------------------------------------------------------------

def write_ac(folder, code, freq, response, limiter=30.0):
    rows = np.column_stack([freq, response.real, response.imag,
                            np.full_like(freq, limiter), np.zeros_like(freq)])
    with open(folder / ("ctle_ac_%d" % code), "w") as handle:
        handle.write(" frequency hcre hcim hlre hlim\n")
        np.savetxt(handle, rows)


def test_ctle_table_from_ac_files(tmp_path):
    freq = np.geomspace(1e6, 20e9, 40)
    for code in range(8):
        zero = 1e9 / (code + 1)
        write_ac(tmp_path, code, freq, 2.0 * (1 + 1j * freq / zero) / (1 + 1j * freq / (3 * zero)))
    fragment, limiter = blocks.read_ctle_ac(tmp_path)
    assert limiter == pytest.approx(30.0)
    assert fragment["gain_db"][0][0] == pytest.approx(20 * np.log10(2.0), abs=1e-3)
    assert fragment["gain_db"][7][-1] == pytest.approx(20 * np.log10(6.0), abs=0.05)
    assert fragment["phase_deg"][3][0] == pytest.approx(0.0, abs=0.5)


def test_ctle_table_missing_or_mixed_grid_fails(tmp_path):
    freq = np.geomspace(1e6, 20e9, 40)
    for code in range(7):
        write_ac(tmp_path, code, freq, np.ones_like(freq, dtype=complex))
    with pytest.raises(Exception, match="missing"):
        blocks.read_ctle_ac(tmp_path)
    write_ac(tmp_path, 7, freq[:-1], np.ones(freq.size - 1, dtype=complex))
    with pytest.raises(blocks.BlockError, match="grid"):
        blocks.read_ctle_ac(tmp_path)


# ------------------------------------------------------------------------------
# Clock entry
# ------------------------------------------------------------------------------

def test_clock_entry_delay_known_answer():
    time = np.arange(0.0, blocks.CLOCK_PERIODS * blocks.PERIOD, 1e-12)
    phase = np.mod(time - blocks.CLOCK_RISE / 2 - 90e-12, blocks.PERIOD)
    clock = VDD * (phase < blocks.PERIOD / 2)
    assert blocks.clock_entry_delay(time, clock, VDD) == pytest.approx(90e-12, abs=2e-12)
    with pytest.raises(blocks.BlockError, match="no settled"):
        blocks.clock_entry_delay(time, np.zeros_like(time), VDD)


def test_limiter_gain_from_crossing_slopes():
    time = np.arange(0.0, 40e-9, 1e-12)
    ctle = 0.1 * np.sin(2 * np.pi * time / 1.6e-9)
    for delay in (100e-12, 430e-12):
        data = np.clip(30 * np.sin(2 * np.pi * (time - delay) / 1.6e-9), -0.6, 0.6)
        assert blocks.limiter_gain(time, ctle, data) == pytest.approx(300.0, rel=0.01)
        assert blocks.limiter_gain(time, ctle, data / 2) == pytest.approx(150.0, rel=0.01)
    with pytest.raises(blocks.BlockError, match="too few"):
        blocks.limiter_gain(time, ctle, np.ones_like(time))
    with pytest.raises(blocks.BlockError, match="one UI"):
        blocks.limiter_gain(time, ctle, -data)
