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


def test_inner_width_of_trapezoid_nrz():
    bits = lm.prbs7(200)
    time = np.arange(0.0, START + CHANNEL + 200 * UI + 2e-9, 5e-12)
    eye = lm.measure_eye(time, trapezoid_nrz(time, bits, rise=80e-12), bits, START, 5e-9)
    # each side of the opening loses rise x opening / (2 swing) to the edges
    assert lm.inner_width_ui(eye, 0.0) == pytest.approx(eye.width_ui)
    assert lm.inner_width_ui(eye, 0.080) == pytest.approx(1.0 - 80e-12 * 0.080 / 0.4 / UI, abs=0.01)
    assert lm.inner_width_ui(eye, 0.5) == 0.0
    with pytest.raises(MeasurementError):
        lm.inner_width_ui(eye, float("nan"))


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


def test_boundary_candidates_hold_both_sides_of_a_single_sample():
    assert lm.boundary_candidates([64, 0, 0, 0]) == [0, 3]
    assert lm.boundary_candidates([62, 0, 0, 2]) == [3]
    assert lm.boundary_candidates([0, 30, 34, 0]) == [1]
    assert lm.boundary_candidates([0, 0, 10, 0]) == [1, 2]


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


@pytest.mark.parametrize("least, boundary", [
    ({2: 301.7, 3: 163.9}, 2),     # the tt lane on four extracted windows
    ({2: 163.9, 3: 301.7}, 3),
    ({0: 250.0, 3: 250.0}, 0),     # equal distances: the lower index
])
def test_settled_boundary_keeps_the_larger_least_distance(least, boundary):
    assert lm.settled_boundary(sorted(least), least) == boundary


def test_settled_boundary_of_missing_or_garbled_distances_fails():
    with pytest.raises(MeasurementError, match="no boundary"):
        lm.settled_boundary([], {})
    with pytest.raises(MeasurementError, match="boundary 3"):
        lm.settled_boundary([2, 3], {2: 300.0})
    with pytest.raises(MeasurementError, match="not finite"):
        lm.settled_boundary([2, 3], {2: 300.0, 3: float("nan")})
    with pytest.raises(MeasurementError, match="not a number"):
        lm.settled_boundary([2, 3], {2: 300.0, 3: "wide"})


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
# Picks, clock edges and dll_lock
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("boundary, first_stage", [(0, 3), (1, 4), (2, 1), (3, 2)])
def test_lane_picks_every_fourth_sample(boundary, first_stage):
    picks = lm.lane_picks(boundary, 10, 32)
    assert len(picks) == 128
    assert picks[0] == (10, 0, first_stage)
    assert picks[-1] == (137, 31, first_stage + 12)
    assert sorted(set(stage for _, _, stage in picks)) == [first_stage + 4 * k for k in range(4)]
    for bad in (4, -1, None):
        with pytest.raises(MeasurementError, match="boundary"):
            lm.lane_picks(bad, 10, 32)


@pytest.mark.parametrize("boundary, back", [(1, 0), (3, 1)])
def test_first_pick_bit_of_a_recovery(boundary, back):
    sent = lm.prbs7(400)
    result = lm.recover_bits(words_from_bits(sent[37:], boundary), sent, 127)
    assert result.offset == 37
    assert lm.first_pick_bit(result) == 37 - back


def test_recovery_at_a_given_boundary():
    sent = lm.prbs7(400)
    words = words_from_bits(sent[37:], 2)
    assert lm.recover_bits(words, sent, 127, boundary=2).errors == 0
    forced = lm.recover_bits(words, sent, 127, boundary=1)
    assert (forced.boundary, forced.stages[0]) == (1, 4)
    assert forced.histogram.argmax() == 2
    with pytest.raises(MeasurementError, match="boundary"):
        lm.recover_bits(words, sent, 127, boundary=4)


def tap_waves(first, words, count=8, step=lm.PERIOD / 8 + 15e-12):
    """Clock edges of every stage each period and data taps holding the words from edge first on."""
    time = np.arange(0.0, (count + 1) * lm.PERIOD, 5e-12)
    clocks, taps = [], []
    for stage in range(16):
        edges = 1e-9 + lm.PERIOD * np.arange(count) + stage * step
        levels = np.zeros(time.size)
        for k, edge in enumerate(edges[first:first + len(words)]):
            near = np.abs(time - edge) < 300e-12
            levels[near] = 1.2 * words[k][stage]
        clocks.append(edges)
        taps.append(levels)
    return time, clocks, taps


def test_word_edges_find_the_edges_of_the_words():
    rng = np.random.default_rng(4)
    words = rng.integers(0, 2, (4, 16)).astype(np.uint8)
    time, clocks, taps = tap_waves(2, words)
    timed = lm.word_edges(clocks, taps, time, words, 1.2)
    assert timed.shape == (4, 16)
    assert timed[0, 0] == pytest.approx(clocks[0][2])
    assert timed[3, 15] == pytest.approx(clocks[15][5])
    with pytest.raises(MeasurementError, match="reproduce"):
        lm.word_edges(clocks, taps, time, 1 - words, 1.2)

    # a tenth of the samples missed still finds the edges
    missed = words.copy()
    missed.reshape(-1)[::10] ^= 1
    assert lm.word_edges(clocks, taps, time, missed, 1.2)[0, 0] == pytest.approx(clocks[0][2])
    with pytest.raises(MeasurementError, match="next"):
        lm.word_edges(clocks, taps, time, words, 1.2, min_lead=0.9)
    with pytest.raises(MeasurementError, match="taps"):
        lm.word_edges(clocks[:15], taps, time, words, 1.2)


def test_check_high_finds_a_dip_inside_the_window():
    time = np.linspace(0.0, 100e-9, 1001)
    lock = np.full(time.size, 1.2)
    lock[(time > 40e-9) & (time < 41e-9)] = 0.1
    assert lm.check_high(time, lock, 1.2, 50e-9, 90e-9, "dll_lock") == pytest.approx(1.2)
    with pytest.raises(MeasurementError, match="dll_lock is 0.100 V at 40.1"):
        lm.check_high(time, lock, 1.2, 30e-9, 90e-9, "dll_lock")
    with pytest.raises(MeasurementError, match="outside"):
        lm.check_high(time, lock, 1.2, 50e-9, 120e-9, "dll_lock")
    with pytest.raises(MeasurementError, match="NaN"):
        lm.check_high(time, np.full(time.size, np.nan), 1.2, 50e-9, 90e-9, "dll_lock")


# ------------------------------------------------------------------------------
# Signed distances
# ------------------------------------------------------------------------------

ORIGIN = 5e-9


def ideal_crossings(sent, late=None):
    """Rising and falling crossings at the bit boundaries, crossing late (s) shifted by late[1]."""
    rising, falling = [], []
    for k in range(1, sent.size):
        if sent[k] == sent[k - 1]:
            continue
        time = ORIGIN + k * UI + (late[1] if late and late[0] == k else 0.0)
        (rising if sent[k] else falling).append(time)
    return {stage: np.array(rising) for stage in (3, 7)}, {stage: np.array(falling) for stage in (3, 7)}


def centred_picks(bits, skew=0.0, stage_of=lambda bit: 3 if bit % 2 else 7):
    return [(bit, stage_of(bit), ORIGIN + (bit + 0.5) * UI + skew) for bit in bits]


def test_signed_distances_of_centred_picks():
    sent = lm.prbs7(80)
    rising, falling = ideal_crossings(sent)
    distances = lm.signed_distances(centred_picks(range(5, 70), 60e-12), rising, falling, sent)
    assert distances.early_ps == pytest.approx(460.0)
    assert distances.late_ps == pytest.approx(340.0)
    assert distances.least_ps == pytest.approx(340.0)
    assert distances.stages == [3, 7]


@pytest.mark.parametrize("where", [0, -1])
def test_signed_distances_worst_bit_first_and_last(where):
    sent = lm.prbs7(80)
    bits = list(range(5, 70))
    leading = [bit for bit in bits if sent[bit] != sent[bit - 1]]
    worst = leading[where]
    rising, falling = ideal_crossings(sent, late=(worst, 150e-12))
    distances = lm.signed_distances(centred_picks(bits), rising, falling, sent)
    assert distances.early_ps == pytest.approx(250.0)
    assert distances.early_bit == worst
    assert distances.early_stage == (3 if worst % 2 else 7)
    # the same crossing is the trailing one of the bit before
    assert distances.late_ps == pytest.approx(400.0)


@pytest.mark.parametrize("worst, other", [(3, 7), (7, 3)])
def test_signed_distances_worst_stage_in_either_order(worst, other):
    sent = lm.prbs7(80)
    rising, falling = ideal_crossings(sent)
    for edges in (rising, falling):
        edges[worst] = edges[worst] + 170e-12
        edges[other] = edges[other] + 60e-12
    distances = lm.signed_distances(centred_picks(range(5, 70)), rising, falling, sent)
    assert distances.early_ps == pytest.approx(230.0)
    assert distances.late_ps == pytest.approx(460.0)
    assert distances.early_stage == worst and distances.late_stage == other


def test_signed_distances_negative_outside_the_bit():
    sent = lm.prbs7(80)
    rising, falling = ideal_crossings(sent)
    bits = [bit for bit in range(5, 70) if sent[bit] != sent[bit - 1]][:3]
    early_clock = [(bit, 3, ORIGIN + bit * UI - 100e-12) for bit in bits]
    distances = lm.signed_distances(early_clock, rising, falling, sent)
    assert distances.early_ps == pytest.approx(-100.0)


def test_signed_distances_rejects_garbage():
    sent = lm.prbs7(80)
    rising, falling = ideal_crossings(sent)
    picks = centred_picks(range(5, 70))
    with pytest.raises(MeasurementError, match="no pick"):
        lm.signed_distances([], rising, falling, sent)
    with pytest.raises(MeasurementError, match="both sides"):
        lm.signed_distances(centred_picks([0]), rising, falling, sent)
    with pytest.raises(MeasurementError, match="leading|trailing"):
        lm.signed_distances(picks, {3: rising[3] + 2 * UI, 7: rising[7]}, falling, sent)
    with pytest.raises(MeasurementError, match="NaN"):
        lm.signed_distances(picks, {3: rising[3] * np.nan, 7: rising[7]}, falling, sent)
    with pytest.raises(MeasurementError, match="not a number|not finite"):
        lm.signed_distances([(5, 3, float("nan"))], rising, falling, sent)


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
