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

def test_slip_moves_one_ui_each_way_in_word_updates():
    shifts = slip.phase_shifts(60)
    assert shifts[slip.SLIP_START - 1] == 0.0
    assert shifts.min() == pytest.approx(-800e-12)
    assert shifts[slip.SLIP_START + 14] == pytest.approx(-800e-12)
    assert shifts[-1] == pytest.approx(0.0, abs=1e-18)
    moves = np.flatnonzero(np.abs(np.diff(shifts)) > 1e-15) + 1
    assert moves.tolist() == list(range(slip.SLIP_START, slip.SLIP_START + 32, 2))
    assert np.diff(shifts)[moves - 1] == pytest.approx(np.repeat([-100e-12, 100e-12], 8))
    assert slip.SLIP_END == moves[-1] + 1


def test_clock_pwl_edges_and_polarity():
    shifts = slip.phase_shifts(60)
    spacing = np.diff(rising_times(slip.clock_pwl(shifts)))
    assert spacing.min() == pytest.approx(PERIOD - 100e-12, abs=1e-15)
    assert spacing.max() == pytest.approx(PERIOD + 100e-12, abs=1e-15)
    assert np.sum(spacing < PERIOD - 50e-12) == 8
    assert np.sum(spacing > PERIOD + 50e-12) == 8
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


def test_captures_cover_every_word_bit_once():
    outputs = [output for _, _, output in slip.CAPTURES if output.startswith("w")]
    assert sorted(outputs) == sorted(slip.WORDS)
    assert len(slip.CAPTURES) == 24
    assert {clock for _, clock, _ in slip.CAPTURES} == {"xs.clk_rt_a", "xs.clk_rt_b"}


CLOCK = 1.0e-9 + PERIOD * np.arange(12)


def margin_edges(clock, moves):
    def edges_of(name, direction):
        if name.startswith("xs.clk_rt"):
            return clock if direction == "rising" else clock + PERIOD / 2
        found = moves[name]
        return found[::2] if direction == "rising" else found[1::2]
    return edges_of


def test_window_margins_take_the_least_of_each_flop(monkeypatch):
    clock = CLOCK
    monkeypatch.setattr(slip, "CAPTURES", [("xs.s1", "xs.clk_rt_a", "xs.a1"), ("xs.s9", "xs.clk_rt_b", "w8")])
    edges_of = margin_edges(clock, {"xs.s1": clock - PERIOD / 2, "xs.s9": clock + 70e-12})
    margins = slip.window_margins(edges_of, (clock[2], clock[8]))
    assert margins["xs.a1"][0] == pytest.approx(PERIOD / 2) and margins["xs.a1"][1] == pytest.approx(PERIOD / 2)
    assert margins["w8"][1] == pytest.approx(70e-12) and margins["w8"][0] == pytest.approx(PERIOD - 70e-12)
    with pytest.raises(steps.StepError):
        slip.window_margins(edges_of, (1.0, 2.0))


def test_flop_margins_refuse_a_quiet_flop(monkeypatch):
    clock = CLOCK
    monkeypatch.setattr(slip, "CAPTURES", [("xs.s1", "xs.clk_rt_a", "xs.a1"), ("xs.s9", "xs.clk_rt_b", "w8")])
    edges_of = margin_edges(clock, {"xs.s1": clock - 120e-12, "xs.s9": clock + 90e-12})
    margins = slip.flop_margins(edges_of)
    assert slip.least(margins, 0) == ("xs.a1", pytest.approx(120e-12))
    assert slip.least(margins, 1) == ("w8", pytest.approx(90e-12))
    edges_of = margin_edges(clock, {"xs.s1": clock - 120e-12, "xs.s9": np.array([])})
    with pytest.raises(steps.StepError, match="xs.s9"):
        slip.flop_margins(edges_of)


# ------------------------------------------------------------------------------
# Words against the PRBS7
# ------------------------------------------------------------------------------

LAUNCHES = 12
END = 40e-9
SKEW = 80e-12


def clock_edges(name, direction):
    """Rising clock tap edges of a locked chain: 400 ps a clock cell."""
    stage = decks.clock_taps().index(name)
    return decks.CLOCK_START + PERIOD * np.arange(LAUNCHES) + 400e-12 * stage


def data_edges(bits, name, direction):
    """Data tap edges, 200 ps a data cell; every falling tap edge after din_p comes SKEW late."""
    stage = decks.data_taps().index(name)
    value = 1 if direction == "rising" else 0
    starts = [decks.DATA_START + index * decks.UNIT for index in range(1, len(bits))
              if bits[index] == value and bits[index - 1] != value]
    late = SKEW if value == 0 and stage else 0.0
    return np.array(starts) + 30e-12 + 200e-12 * stage + late


def synthetic():
    bits = decks.prbs7(60)
    launches = slip.follow([clock_edges(name, "rising") for name in decks.clock_taps()],
                           clock_edges("cin_p", "rising"), PERIOD / 4, END)
    transitions, values = slip.data_transitions(bits, lambda n, d: data_edges(bits, n, d), END)
    expected, clear = slip.expected_samples(transitions, values, bits[0], launches, END, guard=50e-12)
    return bits, launches, transitions, values, expected, clear


def test_follow_carries_each_launch_down_the_chain():
    taps = [clock_edges(name, "rising") for name in decks.clock_taps()]
    times = slip.follow(taps, taps[0], PERIOD / 4, END)
    assert times[3, 16] == pytest.approx(decks.CLOCK_START + 3 * PERIOD + 6.4e-9)
    assert np.all(np.isnan(times[-1, 11:])) and not np.any(np.isnan(times[:-1]))
    taps[9] = np.delete(taps[9], 4)
    with pytest.raises(steps.StepError, match="lost before tap 9"):
        slip.follow(taps, taps[0], PERIOD / 4, END)


def test_expected_samples_known_answer():
    bits, launches, transitions, values, expected, clear = synthetic()
    assert transitions.shape == (np.count_nonzero(np.diff(bits)), 17)
    for launch in range(1, LAUNCHES):
        for stage in range(1, 11 if launch == LAUNCHES - 1 else 17):
            # sample k of launch m reads din at 3200 m + 200 k - 330 ps after the first bit
            position = (PERIOD * launch + 200e-12 * stage - 330e-12) / decks.UNIT
            bit = bits[int(np.floor(position))]
            falling = stage % 4 == 2 and bits[int(np.floor(position)) - 1] == 1 and bit == 0
            assert clear[launch, stage - 1] == (not falling)
            if clear[launch, stage - 1]:
                assert expected[launch, stage - 1] == bit
    # taps that the last launch reaches near the end of the run are not compared
    assert not np.any(clear[-1, 10:])


def word_times(launches, offset, count):
    """clk_rt edges that read each word two periods after its launch left c0."""
    return launches[offset:offset + count, 0] + 2 * PERIOD


def test_default_guard_leaves_out_the_sample_nearest_each_edge():
    bits, launches, transitions, values, _, _ = synthetic()
    _, clear = slip.expected_samples(transitions, values, bits[0], launches, END)
    # sample 2 of every four lies 70 ps after a bit boundary (10 ps before a falling edge)
    for launch in range(1, 10):
        for stage in range(1, 17):
            changed = bits[4 * launch + (stage - 2) // 4] != bits[4 * launch + (stage - 2) // 4 - 1]
            assert clear[launch, stage - 1] == (stage % 4 != 2 or not changed)


def test_word_check_finds_repeated_lost_and_wrong_words():
    _, launches, _, _, expected, clear = synthetic()
    words = expected[2:10].copy()
    times = word_times(launches, 2, 8)
    offset, rows = slip.word_check(words, expected, clear, times, launches[:, 0])
    assert offset == 2 and all(row["kind"] == "ok" for row in rows)
    words[5] = expected[6]
    words[6] = expected[9]
    flipped = int(np.flatnonzero(clear[9])[3])
    words[7, flipped] ^= 1
    _, rows = slip.word_check(words, expected, clear, times, launches[:, 0])
    kinds = {row["word"]: (row["kind"], row["errors"]) for row in rows}
    assert kinds[5][0] == "repeated" and kinds[6][0] == "lost"
    assert kinds[7] == ("wrong", 1)
    assert [row["word"] for row in rows if row["kind"] == "ok"] == [0, 1, 2, 3, 4]


def test_fit_offset_refuses_a_tie_and_too_few_words():
    launch_times = decks.CLOCK_START + PERIOD * np.arange(10)
    expected = np.zeros((10, 16), dtype=int)
    clear = np.ones((10, 16), dtype=bool)
    times = launch_times[:6] + 2.5 * PERIOD
    with pytest.raises(steps.StepError, match="equally"):
        slip.fit_offset(expected[:6], expected, clear, times, launch_times)
    with pytest.raises(steps.StepError, match="too few"):
        slip.fit_offset(expected[:2], expected, clear, times, launch_times)


def test_fit_offset_keeps_to_launches_just_before_the_word():
    # launches 3 and 35 hold the same bits, as after a one-UI slip over a PRBS7 period
    launch_times = decks.CLOCK_START + PERIOD * np.arange(40)
    rng = np.random.default_rng(7)
    expected = rng.integers(0, 2, (40, 16))
    expected[35:39] = expected[3:7]
    clear = np.ones((40, 16), dtype=bool)
    words = expected[3:7].copy()
    assert slip.fit_offset(words, expected, clear, launch_times[3:7] + 2.2 * PERIOD, launch_times) == 3
    assert slip.fit_offset(words, expected, clear, launch_times[35:39] + 2.2 * PERIOD, launch_times) == 35


def test_read_words_known_answer():
    time = np.arange(0, 20e-9, 10e-12)
    clock = np.array([2e-9, 8e-9])
    wave = {"time": time}
    for index, name in enumerate(slip.WORDS):
        wave["v(%s)" % name] = np.where(time > 5e-9, 1.2 * (index % 2), 1.2 * (index % 3 == 0))
    words = slip.read_words(wave, clock, 0.6, 1e-9)
    assert words[0].tolist() == [1 if index % 3 == 0 else 0 for index in range(16)]
    assert words[1].tolist() == [index % 2 for index in range(16)]
    del wave["v(w7)"]
    with pytest.raises(KeyError):
        slip.read_words(wave, clock, 0.6, 1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_in_both_orders(order):
    pairs = [("xs.a1", (250e-12, 90e-12)), ("w8", (180e-12, 140e-12))]
    margins = dict(pairs[index] for index in order)
    assert slip.least(margins, 0) == ("w8", 180e-12)
    assert slip.least(margins, 1) == ("xs.a1", 90e-12)
