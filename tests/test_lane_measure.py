# ==============================================================================
# test_lane_measure.py       known answers for the lane figures
# ==============================================================================

import math

import numpy as np
import pytest

from ormatch import lane_measure as lm
from ormatch.lane_measure import MeasurementError, UI

# ------------------------------------------------------------------------------
# Synthetic signals
# ------------------------------------------------------------------------------

AMPLITUDE = 0.2
START     = 1e-9
CHANNEL   = 2.3e-9


def rc_nrz(time, bits, tau, start=START, delay=CHANNEL, amplitude=AMPLITUDE):
    """First-order response (V) to an NRZ of +-amplitude, exact at every time point."""
    level = amplitude * (2.0 * bits - 1.0)
    edge = np.empty(bits.size + 1)
    edge[0] = -amplitude
    for k in range(bits.size):
        edge[k + 1] = level[k] + (edge[k] - level[k]) * math.exp(-UI / tau)
    local = time - start - delay
    index = np.clip(np.floor(local / UI).astype(int), 0, bits.size - 1)
    since = local - index * UI
    value = level[index] + (edge[index] - level[index]) * np.exp(-since / tau)
    return np.where(local < 0, -amplitude, value)


def trapezoid_nrz(time, bits, rise, start=START, delay=CHANNEL, amplitude=AMPLITUDE):
    """NRZ of +-amplitude with linear edges of rise (s), centred on the bit boundaries."""
    edges = start + delay + UI * np.arange(bits.size + 1)
    points_t = [time[0]]
    points_v = [-amplitude]
    previous = -amplitude
    for k, bit in enumerate(bits):
        target = amplitude if bit else -amplitude
        if target != previous:
            points_t += [edges[k] - rise / 2, edges[k] + rise / 2]
            points_v += [previous, target]
        previous = target
    points_t.append(time[-1])
    points_v.append(previous)
    return np.interp(time, points_t, points_v)


def uneven_time(stop, step=3e-12, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def words_from_bits(bits, boundary, late=(), flips=()):
    """Retimed words of a bit stream at four samples a bit, transitions first seen at boundary."""
    samples = np.repeat(bits, lm.SAMPLES_PER_BIT)
    samples = np.concatenate((np.full(boundary, bits[0]), samples))
    for k in late:
        position = boundary + lm.SAMPLES_PER_BIT * k
        samples[position] = samples[position - 1]
    for position in flips:
        samples[position] ^= 1
    words = samples.size // lm.WORD_SAMPLES
    return samples[:words * lm.WORD_SAMPLES].reshape(words, lm.WORD_SAMPLES)


# ------------------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------------------

def test_prbs7_sequence():
    bits = lm.prbs7(300)
    assert "".join(map(str, bits[:14])) == "00000010000011"
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    assert np.array_equal(bits[:127], bits[127:254])
    assert int(bits[:127].sum()) == 64
    windows = {tuple(bits[n:n + 7]) for n in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_prbs7_checker_counts_each_error_three_times():
    bits = lm.prbs7(300)[37:]
    assert lm.check_prbs7(bits) == (0, bits.size - 7)
    damaged = bits.copy()
    damaged[100] ^= 1
    assert lm.check_prbs7(damaged) == (3, bits.size - 7)
    assert lm.check_prbs7(1 - bits, inverted=True) == (0, bits.size - 7)
    assert lm.check_prbs7(1 - bits)[0] == bits.size - 7


def test_prbs7_checker_fails_a_dead_line():
    assert lm.check_prbs7(np.zeros(200, int))[0] == 193
    assert lm.check_prbs7(np.ones(200, int))[0] == 193
    assert lm.check_prbs7(np.ones(200, int), inverted=True)[0] == 193


@pytest.mark.parametrize("bits", [[], [0, 1, 1], [0, 1, 2, 1, 0, 1, 1, 0, 1], [np.nan] * 10])
def test_prbs7_checker_rejects_garbage(bits):
    with pytest.raises(MeasurementError):
        lm.check_prbs7(bits)


def test_prbs7_rejects_zero_seed():
    with pytest.raises(MeasurementError):
        lm.prbs7(10, seed=0)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Reading words
# ------------------------------------------------------------------------------

def test_read_words_before_each_edge():
    time = np.linspace(0.0, 10e-9, 10001)
    clock = np.interp(time % lm.PERIOD, [0.0, 20e-12, 1.6e-9, 1.62e-9, lm.PERIOD],
                      [0.0, 1.2, 1.2, 0.0, 0.0])
    launched = np.floor((time - 0.2e-9) / lm.PERIOD)
    taps = [np.where((launched + bit) % 2 == 1, 1.2, 0.0) for bit in range(16)]
    words, edges = lm.read_words(time, clock, taps, 1.2, start=1e-9)
    assert edges == pytest.approx([3.21e-9, 6.41e-9, 9.61e-9], abs=1e-12)
    assert words[0].tolist() == [0, 1] * 8
    assert words[1].tolist() == [1, 0] * 8


def test_read_words_takes_the_word_before_the_edge():
    # Every tap changes 20 ps after each edge, as a retimer output does, so a
    # read after the edge would return the next word.
    time = np.linspace(0.0, 10e-9, 20001)
    clock = np.interp(time % lm.PERIOD, [0.0, 20e-12, 1.6e-9, 1.62e-9, lm.PERIOD],
                      [0.0, 1.2, 1.2, 0.0, 0.0])
    launched = np.floor((time - 30e-12) / lm.PERIOD)
    taps = [np.where((launched + bit) % 2 == 1, 1.2, 0.0) for bit in range(16)]
    words, edges = lm.read_words(time, clock, taps, 1.2, start=1e-9)
    assert edges == pytest.approx([3.21e-9, 6.41e-9, 9.61e-9], abs=1e-12)
    assert words[0].tolist() == [0, 1] * 8
    assert words[1].tolist() == [1, 0] * 8
    assert words[2].tolist() == [0, 1] * 8


def test_read_words_rejects_a_level_between_rails():
    time = np.linspace(0.0, 5e-9, 501)
    clock = np.where(time > 3.2e-9, 1.2, 0.0)
    taps = [np.zeros_like(time) for _ in range(16)]
    taps[5] = np.full_like(time, 0.6)
    with pytest.raises(MeasurementError):
        lm.read_words(time, clock, taps, 1.2)
    with pytest.raises(MeasurementError):
        lm.read_words(time, clock, taps[:15], 1.2)


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

def rc_eye(tau):
    ratio = math.exp(-UI / tau)
    return 2e3 * AMPLITUDE * (1 - 2 * ratio), 1 + tau / UI * math.log(1 - ratio)


@pytest.mark.parametrize("tau", [0.5 * UI, 1.0 * UI])
def test_eye_of_first_order_response(tau):
    bits = lm.prbs7(254)
    time = uneven_time(START + CHANNEL + 254 * UI + 2e-9)
    voltage = rc_nrz(time, bits, tau)
    height, width = rc_eye(tau)
    eye = lm.measure_eye(time, voltage, bits, START, 10e-9)
    assert eye.height_mv == pytest.approx(height, rel=0.01)
    assert eye.width_ui == pytest.approx(width, abs=0.01)
    assert eye.delay == pytest.approx(CHANNEL, abs=0.75 * UI)
    assert lm.eye_width_ui(time, voltage, bits, START, 10e-9) == pytest.approx(width, abs=0.01)


def test_eye_of_trapezoid_nrz():
    bits = lm.prbs7(200)
    time = np.arange(0.0, START + CHANNEL + 200 * UI + 2e-9, 5e-12)
    voltage = trapezoid_nrz(time, bits, rise=80e-12)
    eye = lm.measure_eye(time, voltage, bits, START, 5e-9)
    assert eye.height_mv == pytest.approx(400.0, rel=0.005)
    assert eye.width_ui == pytest.approx(1.0, abs=0.01)
    assert eye.delay == pytest.approx(CHANNEL, abs=UI / 4)
    assert eye.delay + eye.centre_ui * UI == pytest.approx(CHANNEL + UI / 2, abs=0.02 * UI)


def test_eye_with_a_worst_bit_first_and_last():
    bits = lm.prbs7(200)
    time = np.arange(0.0, START + CHANNEL + 200 * UI + 2e-9, 5e-12)
    clean = trapezoid_nrz(time, bits, rise=80e-12)
    folded = lm.measure_eye(time, clean, bits, START, 5e-9).indices
    ones = folded[bits[folded] == 1]
    for bit in (ones[0], ones[-1]):
        centre = START + CHANNEL + (bit + 0.5) * UI
        voltage = clean - 0.15 * (np.abs(time - centre) < UI / 2)
        eye = lm.measure_eye(time, voltage, bits, START, 5e-9)
        assert eye.height_mv == pytest.approx(250.0, rel=0.01)


def test_eye_with_repeated_time_stamps():
    bits = lm.prbs7(254)
    time = uneven_time(START + CHANNEL + 254 * UI + 2e-9, step=0.7e-12)
    voltage = rc_nrz(time, bits, 0.5 * UI)
    stamped = np.round(time, 12)
    assert np.count_nonzero(np.diff(stamped) == 0) > 1000
    exact = lm.measure_eye(time, voltage, bits, START, 10e-9)
    eye = lm.measure_eye(stamped, voltage, bits, START, 10e-9)
    assert eye.height_mv == pytest.approx(exact.height_mv, rel=0.005)
    assert eye.width_ui == pytest.approx(exact.width_ui, abs=0.005)


def test_eye_inverted_or_closed_fails():
    bits = lm.prbs7(254)
    time = uneven_time(START + CHANNEL + 254 * UI + 2e-9)
    voltage = rc_nrz(time, bits, 0.5 * UI)
    inverted = lm.measure_eye(time, -voltage, bits, START, 10e-9)
    assert inverted.height_mv < 0 and inverted.width_ui == 0 and not inverted.open

    closed = rc_nrz(time, bits, 3.0 * UI)
    assert lm.eye_height_mv(time, closed, bits, START, 10e-9) < 0
    with pytest.raises(lm.EyeClosed):
        lm.eye_width_ui(time, closed, bits, START, 10e-9)


def test_eye_rejects_garbage():
    bits = lm.prbs7(200)
    time = np.arange(0.0, 170e-9, 5e-12)
    voltage = trapezoid_nrz(time, bits, rise=80e-12)
    broken = voltage.copy()
    broken[1000] = np.nan
    cases = [
        (np.array([]), np.array([]), bits),
        (time, voltage[:-1], bits),
        (time, broken, bits),
        (time, np.zeros_like(time), bits),
        (time, voltage, np.array([])),
        (time, voltage, np.where(bits, 1, 2)),
    ]
    for case_time, case_voltage, case_bits in cases:
        with pytest.raises(MeasurementError):
            lm.measure_eye(case_time, case_voltage, case_bits, START, 5e-9)
    with pytest.raises(MeasurementError):
        lm.measure_eye(time, voltage, bits, START, 200e-9)


@pytest.mark.parametrize("inside, width, centre", [
    ([1, 2, 5, 6, 7, 8], 4.0, 6.5),
    ([1, 2, 3, 4, 8, 9], 4.0, 2.5),
])
def test_widest_run_of_two_openings(inside, width, centre):
    phases = np.arange(12.0)
    opening = -np.ones(12)
    opening[inside] = 1.0
    assert lm._widest_run(phases, opening) == pytest.approx((width, centre))


def test_widest_run_past_the_folded_range_fails():
    phases = np.arange(8.0)
    for opening in ([1, 1, -1, -1, -1, -1, -1, -1], [-1, -1, -1, -1, -1, -1, 1, 1]):
        with pytest.raises(MeasurementError, match="folded range"):
            lm._widest_run(phases, np.array(opening, dtype=float))
    assert lm._widest_run(phases, -np.ones(8)) == (0.0, None)


def test_eye_png(tmp_path):
    bits = lm.prbs7(200)
    time = np.arange(0.0, 170e-9, 5e-12)
    eye = lm.measure_eye(time, trapezoid_nrz(time, bits, rise=80e-12), bits, START, 5e-9)
    path = lm.write_eye_png(eye, tmp_path / "eye.png")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) > 2000


# ------------------------------------------------------------------------------
# Bit recovery
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("boundary", [0, 1, 3])
def test_recovery_finds_boundary_and_offset(boundary):
    sent = lm.prbs7(400)
    words = words_from_bits(sent[37:], boundary)
    result = lm.recover_bits(words, sent, 127, skip_words=2)
    assert (result.errors, result.bits, result.boundary) == (0, 127, boundary)
    assert result.offset == 37 + 8
    assert result.stages[0] == boundary + 2 + 1
    assert result.words[0] == 2
    assert result.picked_stages == sorted((boundary + 2 + 4 * k) % 16 + 1 for k in range(4))


@pytest.mark.parametrize("share", [0.4, 0.6])
def test_recovery_boundary_with_balanced_loop(share):
    sent = lm.prbs7(400)
    changes = np.flatnonzero(sent[1:] != sent[:-1]) + 1 - 11
    changes = changes[changes > 0]
    late = changes[: int(share * changes.size)]
    words = words_from_bits(sent[11:], 2, late=late)
    result = lm.recover_bits(words, sent, 127, skip_words=1)
    assert result.boundary == 2
    assert result.histogram[3] > 0 and result.histogram[2] > 0
    assert result.errors == 0


def test_boundary_tie_breaks():
    assert lm.boundary_sample([10, 0, 0, 0]) == 0
    assert lm.boundary_sample([0, 0, 0, 10]) == 3
    assert lm.boundary_sample([5, 5, 0, 0]) == 0
    assert lm.boundary_sample([0, 4, 6, 0]) == 1
    assert lm.boundary_sample([6, 0, 0, 4]) == 3
    assert lm.boundary_sample([4, 0, 0, 6]) == 3


@pytest.mark.parametrize("histogram, boundary", [
    ([2, 4, 2, 0], 1),      # pairs 0 and 1 tie at 6: the sample with more transitions
    ([4, 2, 4, 0], 0),
    ([0, 2, 4, 2], 2),
    ([0, 4, 2, 4], 1),
    ([3, 3, 3, 0], 0),      # pairs and samples tie: the lower index
    ([0, 3, 3, 3], 1),
    ([3, 0, 3, 3], 2),      # pair 3 wraps round to sample 0
])
def test_boundary_tie_between_pairs(histogram, boundary):
    assert lm.boundary_sample(histogram) == boundary


def test_recovery_drops_isolated_samples_and_counts_bit_errors():
    sent = lm.prbs7(400)
    boundary = 1
    bits = sent[5:]
    steady = [k for k in range(20, 200) if bits[k] == bits[k + 1]][::3]
    flips = [boundary + 4 * k + 2 for k in steady]
    words = words_from_bits(bits, boundary, flips=flips)
    result = lm.recover_bits(words, sent, 127, skip_words=2)
    assert (result.errors, result.boundary) == (0, boundary)

    bits = bits.copy()
    bits[60] ^= 1
    bits[90] ^= 1
    words = words_from_bits(bits, boundary)
    assert lm.recover_bits(words, sent, 127, skip_words=2).errors == 2


def test_recovery_polarity():
    sent = lm.prbs7(400)
    words = 1 - words_from_bits(sent[20:], 0)
    assert lm.recover_bits(words, sent, 127, skip_words=2).errors > 40
    result = lm.recover_bits(words, sent, 127, skip_words=2, allow_inverted=True)
    assert (result.errors, result.inverted, result.offset) == (0, True, 28)
    result = lm.recover_bits(1 - words, sent, 127, skip_words=2, allow_inverted=True)
    assert (result.errors, result.inverted, result.offset) == (0, False, 28)


def test_recovery_from_integer_words():
    sent = lm.prbs7(400)
    words = words_from_bits(sent[3:], 1)
    packed = (words.astype(np.int64) << np.arange(16)).sum(axis=1)
    assert np.array_equal(lm.word_samples(packed), words)
    assert lm.recover_bits(packed, sent, 127, skip_words=2).errors == 0


def test_recovery_rejects_garbage():
    sent = lm.prbs7(400)
    words = words_from_bits(sent, 0)
    cases = [
        np.zeros((0, 16), int),
        words[:, :15],
        np.where(words == 1, 2, 0),
        np.where(words == 1, np.nan, 0.0),
        np.zeros((60, 16), int),
        words[:20],
        np.array([1.0, 2.0]),
        np.array([70000]),
    ]
    for case in cases:
        with pytest.raises(MeasurementError):
            lm.recover_bits(case, sent, 127, skip_words=2)
    with pytest.raises(MeasurementError):
        lm.recover_bits(words, sent[:100], 127)


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def test_energy_of_constant_and_ramp_currents():
    time = uneven_time(200e-9, step=50e-12)
    constant = np.full_like(time, 17.5e-3)
    assert lm.energy_per_bit(time, constant, 1.2, 20e-9, 180e-9) == pytest.approx(16.8, rel=1e-9)

    ramp = 1e-3 + 1e5 * time
    supplies = {"core": constant, "clock": ramp}
    energy = lm.supply_energy(time, supplies, 1.2, 20e-9, 180e-9)
    assert energy["clock"] == pytest.approx(1.2 * (1e-3 + 1e5 * 100e-9) * UI * 1e12, rel=1e-9)
    total = lm.energy_per_bit(time, supplies, 1.2, 20e-9, 180e-9)
    assert total == pytest.approx(16.8 + energy["clock"], rel=1e-9)
    assert lm.energy_per_bit(time, constant, 1.2, 20e-9, 180e-9, ui=2 * UI) == pytest.approx(33.6)


def test_energy_rejects_garbage():
    time = np.linspace(0.0, 200e-9, 2001)
    current = np.full_like(time, 10e-3)
    with pytest.raises(MeasurementError):
        lm.energy_per_bit(time, -current, 1.2, 20e-9, 180e-9)
    with pytest.raises(MeasurementError):
        lm.energy_per_bit(time, current[:-1], 1.2, 20e-9, 180e-9)
    with pytest.raises(MeasurementError):
        lm.energy_per_bit(time, np.where(time > 1e-7, np.nan, current), 1.2, 20e-9, 180e-9)
    with pytest.raises(MeasurementError):
        lm.energy_per_bit(time, current, 1.2, 20e-9, 250e-9)
    with pytest.raises(MeasurementError):
        lm.energy_per_bit(time, current, 1.2, 90e-9, 80e-9)
    with pytest.raises(MeasurementError):
        lm.energy_per_bit(time, {}, 1.2, 20e-9, 180e-9)
    with pytest.raises(MeasurementError):
        lm.energy_per_bit([], [], 1.2, 20e-9, 180e-9)


# ------------------------------------------------------------------------------
# Sampling margin
# ------------------------------------------------------------------------------

def margin_taps(offsets, after=None):
    """Clock edges every period, data crossing `offsets` (s) before and `after` (s) after each edge."""
    clock = [np.array([]) for _ in range(16)]
    data = [np.array([]) for _ in range(16)]
    after = np.full(len(offsets), 1.6e-9) if after is None else np.asarray(after)
    for stage in (3, 7):
        edges = 1e-9 + lm.PERIOD * np.arange(len(offsets))
        clock[stage - 1] = edges
        crossings = [edges - offsets, edges + after]
        data[stage - 1] = np.sort(np.concatenate(crossings))
    return clock, data


@pytest.mark.parametrize("where", [0, -1])
def test_margin_least_first_and_last(where):
    offsets = np.full(10, 300e-12)
    offsets[where] = 120e-12
    clock, data = margin_taps(offsets)
    data[6] = data[6] + 40e-12
    margin = lm.sampling_margin(clock, data, [3, 7], 0.0, 1.0)
    assert margin.least_ps == pytest.approx(80.0)
    assert margin.stage == 7
    assert margin.time == pytest.approx(clock[6][where])
    assert margin.per_stage[3] == pytest.approx(120.0)
    assert margin.edges == 20


@pytest.mark.parametrize("where", [0, -1])
def test_margin_nearest_crossing_after_the_clock(where):
    offsets = np.full(10, 300e-12)
    after = np.full(10, 400e-12)
    after[where] = 90e-12
    clock, data = margin_taps(offsets, after)
    margin = lm.sampling_margin(clock, data, [3], 0.0, 1.0)
    assert margin.least_ps == pytest.approx(90.0)
    assert margin.time == pytest.approx(clock[2][where])


@pytest.mark.parametrize("worst, other", [(3, 7), (7, 3)])
def test_margin_worst_stage_in_either_order(worst, other):
    clock, data = margin_taps(np.full(10, 300e-12))
    data[worst - 1] = data[worst - 1] + 170e-12
    data[other - 1] = data[other - 1] + 60e-12
    margin = lm.sampling_margin(clock, data, [3, 7], 0.0, 1.0)
    assert margin.stage == worst
    assert margin.least_ps == pytest.approx(130.0)
    assert margin.per_stage[other] == pytest.approx(240.0)


def test_margin_hold_side_worst_on_the_first_stage():
    # Stage 3 is worst on the hold side and stage 7 on the setup side, closer
    # than stage 3's setup side, so either one-sided distance picks stage 7.
    offsets = np.full(10, 300e-12)
    clock, data = margin_taps(offsets, np.full(10, 70e-12))
    data[6] = margin_taps(np.full(10, 100e-12))[1][6]
    margin = lm.sampling_margin(clock, data, [3, 7], 0.0, 1.0)
    assert margin.stage == 3
    assert margin.least_ps == pytest.approx(70.0)
    assert margin.per_stage[7] == pytest.approx(100.0)


def test_margin_ignores_edges_outside_the_data():
    offsets = np.full(10, 300e-12)
    clock, data = margin_taps(offsets)
    clock[2] = np.concatenate(([0.0], clock[2], [1.0]))
    margin = lm.sampling_margin(clock, data, [3], 0.0, 1.0)
    assert margin.least_ps == pytest.approx(300.0) and margin.edges == 10
    margin = lm.sampling_margin(clock, data, [3], 5e-9, 12e-9)
    assert margin.edges == 2


def test_margin_rejects_garbage():
    clock, data = margin_taps(np.full(10, 300e-12))
    with pytest.raises(MeasurementError):
        lm.sampling_margin(clock, data, [4], 0.0, 1.0)
    with pytest.raises(MeasurementError):
        lm.sampling_margin(clock, data[:15], [3], 0.0, 1.0)
    with pytest.raises(MeasurementError):
        lm.sampling_margin(clock, data, [], 0.0, 1.0)
    with pytest.raises(MeasurementError):
        lm.sampling_margin(clock, data, [17], 0.0, 1.0)
    with pytest.raises(MeasurementError):
        lm.sampling_margin(clock, data, [3], 1.0, 0.0)
    broken = list(data)
    broken[2] = np.where(data[2] > 5e-9, np.nan, data[2])
    with pytest.raises(MeasurementError):
        lm.sampling_margin(clock, broken, [3], 0.0, 1.0)


def test_margin_error_pct():
    assert lm.margin_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lm.margin_error_pct(100.0, 90.0) == pytest.approx(100.0 / 9.0)
    for model, transistor in ((90.0, 0.0), (90.0, -5.0), (np.nan, 100.0), (-1.0, 100.0)):
        with pytest.raises(MeasurementError):
            lm.margin_error_pct(model, transistor)


# ------------------------------------------------------------------------------
# Clock chain span
# ------------------------------------------------------------------------------

def test_chain_span_known_answer():
    first = np.arange(0.0, 40e-9, 3.2e-9)
    last = first + 5.95e-9
    span = lm.chain_span(first, last, 5e-9, 30e-9, 6.0e-9)
    assert span == pytest.approx(5.95e-9, abs=1e-15)
    # a later tap one period off the nominal pairs with no edge
    with pytest.raises(lm.MeasurementError, match="quarter period"):
        lm.chain_span(first, first + 5.95e-9 - 3.2e-9 / 2, 5e-9, 30e-9, 6.0e-9)


def test_chain_span_swapped_taps_and_garbage():
    first = np.arange(0.0, 40e-9, 3.2e-9)
    last = first + 5.95e-9
    with pytest.raises(lm.MeasurementError, match="quarter period"):
        lm.chain_span(last, first, 5e-9, 30e-9, 6.0e-9)
    with pytest.raises(lm.MeasurementError, match="runs backwards"):
        lm.chain_span(first[::-1], last, 5e-9, 30e-9, 6.0e-9)
    with pytest.raises(lm.MeasurementError, match="NaN"):
        lm.chain_span(first, np.full_like(last, np.nan), 5e-9, 30e-9, 6.0e-9)
