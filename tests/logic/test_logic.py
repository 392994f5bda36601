# ==============================================================================
# test_logic.py             closed-loop cases of ormatch_logic
# ==============================================================================
"""Closed-loop cases of ormatch_logic, each printing one line of figures."""

import json
import os
import pathlib
import sys
import time

import cocotb
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from model import nominal  # noqa: E402
from model.link import Link  # noqa: E402
from model.params import Params  # noqa: E402
from model.pulse import Cursors  # noqa: E402
from ormatch import training  # noqa: E402
from ormatch.training import CTLE, CTRL, PHASE, PRBS_BITS, PRBS_ERRORS, STARTUP, STATUS, TIMEOUTS  # noqa: E402
from word_source import WordSource, prbs7  # noqa: E402

PARAMS = pathlib.Path(os.environ.get("ORMATCH_PARAMS", ROOT / "tests" / "cases" / "model_nominal.json"))
WORD_PS = 6400.0
UI_PS = 800.0
MAX_STEP_PS = 100.0
SLIP_ERROR_PS = 5.0
SLIP_DRIFT_PS = 0.5
LOCK_BUDGET_WORDS = int(100e-6 / 6.4e-9)
COMMON_MODE_RESET = 84
COMMON_MODE_WORDS = COMMON_MODE_RESET * 64
PATTERN = [int(bit) for bit in prbs7(127)]

CTRL_ENABLE = 0x01
CTRL_RESTART = 0x02
CTRL_OVERRIDE = 0x04
CTRL_HOLD = 0x40
CTRL_FALLING = 0x100


class CaseError(AssertionError):
    pass


def report(name, **figures):
    text = " ".join("%s = %s" % (key, value) for key, value in figures.items())
    print("case %s: %s" % (name, text))


def require(condition, message):
    if not condition:
        raise CaseError(message)


def link(**options):
    return training.make_link(PARAMS, options)


def override(code):
    return CTRL_ENABLE | CTRL_OVERRIDE | (code << 3)


# ------------------------------------------------------------------------------
# Shared checks
# ------------------------------------------------------------------------------

def delays_of(source):
    if hasattr(source, "dac"):
        return list(source.dac)
    return [source.delay_ps(code) for code in range(64)]


def largest_update_ps(driver):
    """Largest delay change (ps) of one phase_code update after the reset value."""
    delays = delays_of(driver.link)
    codes = driver.codes[1:]
    changes = [abs(delays[b] - delays[a]) for a, b in zip(codes, codes[1:])]
    return max(changes) if changes else 0.0


def check_updates(driver):
    largest = largest_update_ps(driver)
    require(largest <= MAX_STEP_PS, "a phase_code update moved the delay %.1f ps" % largest)
    return largest


def compare_bits(driver, skip=0, probe=64):
    """Wrong bits of the received stream against the bits sent, at the best alignment.

    PRBS7 repeats every 127 bits, so every offset whose first bits match is
    tried and the one with the fewest differences is kept.
    """
    source = driver.link
    sent = np.array(source.sent if isinstance(source, WordSource) else source.sent_bits(None), dtype=np.int8)
    received = np.array(driver.rx_bits[skip:], dtype=np.int8)
    require(received.size >= probe, "only %d bits received" % received.size)
    # every received bit was sampled, so its sent bit exists but for a few in flight
    best = None
    for offset in range(0, sent.size - received.size + probe):
        if not np.array_equal(sent[offset:offset + probe], received[:probe]):
            continue
        length = min(received.size, sent.size - offset)
        wrong = int(np.count_nonzero(sent[offset:offset + length] != received[:length]))
        if best is None or wrong < best[0]:
            best = (wrong, length)
    require(best is not None, "received bits never match the bits sent")
    return best


class WideMap:
    """Link word of each sample of the finder's 40 samples, found from the filtered samples."""

    def __init__(self):
        self.lag = None

    def locate(self, driver):
        filtered = driver.inner("widen.filtered")
        words = driver.link.words
        for lag in range(1, 10):
            if len(words) < lag + 1:
                break
            j = len(words) - lag - 1
            pair = words[j] | (words[j + 1] << 16)
            raw = [(pair >> i) & 1 for i in range(32)]
            expected = [int(raw[i - 1] + raw[i] + raw[i + 1] >= 2) for i in range(1, 31)]
            if expected == [(filtered >> (8 + i)) & 1 for i in range(1, 31)]:
                self.lag = lag
                return True
        return False

    def sample(self, driver, index):
        """(link word, sample) of finder sample index 0 to 39 this word."""
        first = len(driver.link.words) - self.lag - 1
        if index >= 8:
            return first + (index - 8) // 16, (index - 8) % 16
        return first - 1, 8 + index


def pick_error_ps(driver, wide_map):
    """Mean position (ps) of this word's picks from their bits' centres, the data's own offset and jitter taken out."""
    source = driver.link
    cursors = source._cursors(source._code_at(0))
    start = cursors.reference_ps + source.params.limiter_delay_ps
    boundary = driver.inner("loop.boundary")
    errors = []
    for m in range(1, 9):
        word, sample = wide_map.sample(driver, 4 * m + boundary + 2)
        time = source.sample_times[word][sample]
        errors.append((time - source._shift(time) - start) % UI_PS - UI_PS / 2)
    return float(np.mean(errors))


def centring(driver):
    """Distance (steps) of the phase from the range centre when LOCKED was entered."""
    return driver.locked_phase_error


def watch_centre(driver):
    def hook(driver):
        if driver.state == "LOCKED" and getattr(driver, "locked_phase_error", None) is None:
            middle = (driver.inner("loop.phase_min") + driver.inner("loop.phase_max")) / 2048.0
            driver.locked_phase_error = abs(driver.inner("loop.phase") / 1024.0 - middle)
    driver.locked_phase_error = None
    driver.hooks.append(hook)


async def reset_and_train(driver, ctrl=None, max_words=16000, common_mode_wait=0):
    """Reset and train; the common-mode wait is written first unless it is None (reset value)."""
    await driver.start()
    if common_mode_wait is not None:
        await driver.write(STARTUP, common_mode_wait)
    if ctrl is not None:
        await driver.write(CTRL, ctrl)
    return await driver.train(max_words)


# ------------------------------------------------------------------------------
# Training and PRBS7
# ------------------------------------------------------------------------------


def record_table(driver):
    """Table entries that DAC_CAL records, step to code, filled as the driver runs."""
    table = {}

    def record(driver):
        if driver.state == "DAC_CAL" and driver.inner("sequencer.table_record"):
            table[driver.inner("sequencer.record_step")] = driver.inner("sequencer.record_code")

    driver.hooks.append(record)
    return table

@cocotb.test()
async def training_to_locked(dut):
    driver = training.Driver(dut, link())
    watch_centre(driver)
    search = {"extents": [], "ramp_words": 0}

    def record(driver):
        if driver.state == "CTLE_SEARCH":
            if driver.inner("histogram_done"):
                search["extents"].append(driver.inner("histogram_extent"))
            search["ramp_words"] += driver.inner("loop.ramp_active")

    driver.hooks.append(record)
    state = await reset_and_train(driver, common_mode_wait=None)
    training.print_trace(driver.trace)
    print("  search extents (50 ps): %s, ramp words %d" % (
        "/".join(str(value) for value in search["extents"]), search["ramp_words"]))
    require(state == "LOCKED", "training ended in %s" % state)
    await driver.wait_words(1500)
    errors = await driver.read(PRBS_ERRORS)
    bits = await driver.read(PRBS_BITS)
    status = await driver.read(STATUS)
    ctle = await driver.read(CTLE)
    phase = await driver.read(PHASE)
    wrong, compared = compare_bits(driver)
    largest = check_updates(driver)
    report("training_to_locked", words_to_locked=driver.words_to_locked,
           lock_us="%.1f" % (driver.words_to_locked * WORD_PS * 1e-6), ctle_code=ctle & 7,
           falling_only=(phase >> 11) & 1,
           spreads="%06x" % (ctle >> 8), prbs_errors=errors, prbs_bits=bits, wrong_bits=wrong,
           compared_bits=compared, largest_update_ps="%.1f" % largest,
           shortest_word_ns="%.2f" % ((WORD_PS - largest) / 1000),
           centre_error_ui="%.3f" % (centring(driver) / 4))
    require(driver.words_to_locked <= LOCK_BUDGET_WORDS, "LOCKED after %d words" % driver.words_to_locked)
    require(centring(driver) <= 1.0, "LOCKED %.2f steps from the range centre" % centring(driver))
    require(status & 0x20, "STATUS does not show locked")
    require(bits >= 8000 and errors == 0, "PRBS7 %d errors in %d bits" % (errors, bits))
    require(wrong == 0, "%d received bits differ from those sent" % wrong)
    require(not (phase >> 11) & 1, "the loop tracks one polarity with no skew between them")


# ------------------------------------------------------------------------------
# Common-mode wait after rst_n
# ------------------------------------------------------------------------------

def calibration_start(driver):
    """Word of the first DAC_CAL after rst_n, from the trace."""
    words = [word for word, state, _, _ in driver.trace if state == "DAC_CAL"]
    require(words, "DAC_CAL never entered")
    return words[0]


@cocotb.test()
async def common_mode_wait(dut):
    # The reset wait holds a locked DLL in DLL_WAIT without its time-out,
    # a restart does not wait again, and a short wait written after rst_n
    # lets the calibration start when the DLL is steady.
    short = 8
    runs = {}
    for label in ("reset", "written"):
        driver = training.Driver(dut, link())
        await driver.start()
        if label == "written":
            await driver.write(STARTUP, short)
        wait = await driver.read(STARTUP)
        await driver.wait_state({"DAC_CAL"} | training.FAILURES, 2000 + COMMON_MODE_WORDS)
        entered = calibration_start(driver)
        tries = driver.inner("sequencer.tries")
        runs[label] = {"wait": wait, "entered": entered, "tries": tries}
        if label == "reset":
            await driver.write(CTRL, CTRL_ENABLE | CTRL_RESTART)
            await driver.wait_state({"DLL_WAIT"}, 100)
            restarted = driver.words
            await driver.wait_state({"DAC_CAL"} | training.FAILURES, 2000 + COMMON_MODE_WORDS)
            runs[label]["restart_words"] = driver.words - restarted
    reset, written = runs["reset"], runs["written"]
    report("common_mode_wait", reset_wait=reset["wait"], cal_word=reset["entered"],
           cal_us="%.1f" % (reset["entered"] * WORD_PS * 1e-6), dll_tries=reset["tries"],
           restart_to_cal_words=reset["restart_words"], written_wait=written["wait"],
           written_cal_word=written["entered"])
    require(reset["wait"] == COMMON_MODE_RESET, "STARTUP reads %d after reset" % reset["wait"])
    require(COMMON_MODE_WORDS <= reset["entered"] <= COMMON_MODE_WORDS + 8,
            "calibration began at word %d against a wait of %d" % (reset["entered"], COMMON_MODE_WORDS))
    require(reset["tries"] == 0, "the DLL timed out %d times in the wait" % reset["tries"])
    require(reset["restart_words"] < COMMON_MODE_WORDS // 2, "a restart waited %d words" % reset["restart_words"])
    require(written["wait"] == short, "STARTUP reads %d after a write of %d" % (written["wait"], short))
    require(short * 64 <= written["entered"] < COMMON_MODE_WORDS // 2,
            "with a wait of %d words calibration began at word %d" % (short * 64, written["entered"]))


LOSS_WAIT = 20
DLL_STEADY_WORDS = 256
DROP_BEFORE_END = 76
DROP_WORDS = 10


@cocotb.test()
async def wait_after_losses(dut):
    # A loss of dll_lock in the wait restarts the steady count and the DLL
    # time-out, so a drop 76 words before the wait ends delays calibration to
    # 256 steady words after it. A loss of transitions while LOCKED starts
    # the wait again.
    driver = training.Driver(dut, link())
    await driver.start()
    drop_at = COMMON_MODE_WORDS - DROP_BEFORE_END
    driver.lock_force = lambda words: 0 if drop_at <= words < drop_at + DROP_WORDS else None
    await driver.wait_state({"DAC_CAL"} | training.FAILURES, 2000 + COMMON_MODE_WORDS)
    entered = calibration_start(driver)
    tries = driver.inner("sequencer.tries")
    driver.lock_force = None

    bits = Removable()
    driver = training.Driver(dut, link(bits=bits))
    state = await reset_and_train(driver, ctrl=override(5), common_mode_wait=LOSS_WAIT)
    require(state == "LOCKED", "training ended in %s" % state)
    await driver.wait_words(100)
    bits.from_index = len(driver.link.sent_bits(None)) + 100
    left = await driver.wait_state({"DLL_WAIT"}, 200)
    lost_at = driver.words
    after = await driver.wait_state({"DAC_CAL"} | training.FAILURES, 4000)
    waited = driver.words - lost_at
    report("wait_after_losses", drop_word=drop_at, cal_word=entered, dll_tries=tries,
           left=left, loss_to_cal_words=waited, state_after=after)
    require(entered >= drop_at + DROP_WORDS + DLL_STEADY_WORDS,
            "calibration began at word %d, %d words after the drop ended" % (entered, entered - drop_at - DROP_WORDS))
    require(tries == 0, "the drop in the wait cost %d DLL tries" % tries)
    require(left == "DLL_WAIT" and after == "DAC_CAL", "after the loss of data: %s, then %s" % (left, after))
    require(waited >= LOSS_WAIT * 64, "the restart after a loss of transitions waited %d words" % waited)


# ------------------------------------------------------------------------------
# Failures: dead input, idle line, closed eye
# ------------------------------------------------------------------------------

@cocotb.test()
async def dead_input_cal_fail(dut):
    driver = training.Driver(dut, link(bits=lambda index: 1))
    state = await reset_and_train(driver, max_words=6000)
    status = await driver.read(STATUS)
    report("dead_input_cal_fail", state=state, status="%03x" % status)
    require(state == "CAL_FAIL", "a dead input ended in %s" % state)
    require(status & 0x100, "STATUS does not show CAL_FAIL")
    check_updates(driver)


def sparse(period):
    def bits(index):
        return (index // period) % 2
    return bits


@cocotb.test()
async def idle_line_never_locks(dut):
    # an idle line that toggles once every 40 bits: too few transitions
    driver = training.Driver(dut, link(bits=sparse(40)))
    state = await reset_and_train(driver, max_words=12000)
    report("idle_line_never_locks", state=state)
    require(state in ("CAL_FAIL", "EYE_FAIL"), "an idle line ended in %s" % state)
    check_updates(driver)


class ClosedFromSearch:
    """Every code's crossings spread uniformly over 460 ps from the CTLE search on.

    The calibration at code 4 needs crossings spread over less than about
    400 ps, or the tails of one bit reach the next bit's window and it ends in
    CAL_FAIL; this case tests the extent rule of the search, so the eye closes
    once the table is made.
    """

    def __init__(self):
        self.closed = False

    def __call__(self, code, rng, count):
        if not self.closed:
            return np.zeros(count)
        return rng.uniform(-230.0, 230.0, count)


@cocotb.test()
async def closed_eye_eye_fail(dut):
    spread = ClosedFromSearch()
    driver = training.Driver(dut, link(spread=spread))

    def search(driver):
        spread.closed = spread.closed or driver.state == "CTLE_SEARCH"

    driver.hooks.append(search)
    state = await reset_and_train(driver, max_words=12000)
    ctle = await driver.read(CTLE)
    status = await driver.read(STATUS)
    report("closed_eye_eye_fail", state=state, spreads="%06x" % (ctle >> 8),
           transitions_last_code=driver.inner("histogram_total"))
    require(state == "EYE_FAIL", "a closed eye ended in %s" % state)
    require(status & 0x80, "STATUS does not show EYE_FAIL")
    require(driver.inner("histogram_total") >= 1000, "too few transitions to test the extent rule")


# ------------------------------------------------------------------------------
# DAC direction reversed
# ------------------------------------------------------------------------------

@cocotb.test()
async def dac_reversed_locks(dut):
    driver = training.Driver(dut, link(dac_reversed=True))
    watch_centre(driver)
    state = await reset_and_train(driver)
    require(state == "LOCKED", "reversed DAC ended in %s" % state)
    await driver.wait_words(600)
    phase = await driver.read(PHASE)
    errors = await driver.read(PRBS_ERRORS)
    bits = await driver.read(PRBS_BITS)
    report("dac_reversed_locks", words_to_locked=driver.words_to_locked,
           direction_up=(phase >> 10) & 1, prbs_errors=errors, prbs_bits=bits,
           centre_error_ui="%.3f" % (centring(driver) / 4))
    require(centring(driver) <= 1.0, "LOCKED %.2f steps from the range centre" % centring(driver))
    require(errors == 0 and bits >= 4000, "PRBS7 %d errors in %d bits" % (errors, bits))
    require((phase >> 10) & 1 == 0, "the calibration did not see the reversed direction")
    check_updates(driver)


def calibration_check(delays, steps, direction_up, table, sample_ps):
    """Problems of a calibration table against the DAC law it was made on.

    Every table step must move the clock by one sample the way the law runs,
    and the steps must cover the law's range to within one sample; the
    direction bit says whether the crossing moves up with the code, which it
    does when the clock delay falls.
    """
    problems = []
    falling = delays[-1] < delays[0]
    if direction_up != int(falling):
        problems.append("direction %d on a %s law" % (direction_up, "falling" if falling else "rising"))
    span = abs(delays[-1] - delays[0])
    if not span / sample_ps - 1.5 <= steps <= span / sample_ps + 0.5:
        problems.append("%d steps over a %.0f ps range" % (steps, span))
    codes = [table[k] for k in range(1, steps + 1) if k in table]
    if len(codes) != steps:
        problems.append("%d steps recorded of %d" % (len(codes), steps))
    for first, second in zip(codes, codes[1:]):
        move = delays[second] - delays[first]
        if (move < 0) != falling or not 0.7 * sample_ps <= abs(move) <= 1.3 * sample_ps:
            problems.append("codes %d to %d move the clock %.0f ps" % (first, second, move))
    return problems


@cocotb.test()
async def dac_cal_both_directions(dut):
    found = {}
    for label, reversed_law in (("plain", False), ("reversed", True)):
        source = link(dac_reversed=reversed_law)
        driver = training.Driver(dut, source)
        table = record_table(driver)
        await driver.start()
        await driver.write(STARTUP, 0)
        await driver.wait_state({"DAC_CAL"}, 2000)
        state = await driver.wait_state({"CTLE_SEARCH", "PHASE_LOCK"} | training.FAILURES, 3000)
        phase = await driver.read(PHASE)
        steps, direction_up = (phase >> 12) & 0xF, (phase >> 10) & 1
        delays = delays_of(source)
        sample_ps = float(np.mean(source.params.steps_ps[:15]))
        problems = calibration_check(delays, steps, direction_up, table, sample_ps)
        found[label] = (state, steps, direction_up, [table.get(k) for k in range(1, steps + 1)], problems)
    for label, (state, steps, direction_up, codes, problems) in found.items():
        report("dac_cal_both_directions", law=label, state=state, steps=steps, direction_up=direction_up,
               table="/".join(str(code) for code in codes))
        for problem in problems:
            print("  %s: %s" % (label, problem))
    for label, (state, _, _, _, problems) in found.items():
        require(state == "CTLE_SEARCH", "%s law: calibration ended in %s" % (label, state))
        require(not problems, "%s law: %s" % (label, "; ".join(problems)))


def table_ends(table, steps):
    """Phase limits (Q10) and the codes there from the recorded steps, each step extended at its own gain.

    A fragment shorter than a step ends one lookup fraction (64) beyond it,
    where the lookup clamps to the end code; a longer one stops a step out.
    """
    low_gain, high_gain = table[2] - table[1], table[steps] - table[steps - 1]
    if table[1] < low_gain:
        low, low_code = max(0, 960 - (1024 * table[1]) // low_gain), 0
    else:
        low, low_code = 0, table[1] - low_gain
    if 63 - table[steps] < high_gain:
        high, high_code = steps * 1024 + min(1023, (1024 * (63 - table[steps])) // high_gain + 64), 63
    else:
        high, high_code = steps * 1024 + 1023, table[steps] + (high_gain * 15 + 8) // 16
    return low, high, low_code, high_code


async def drift_to_end(driver, source, drift, words):
    """Codes in LOCKED from a drift (ps a word) until its first slip starts."""
    source.drift = drift / (2 * 3200.0)
    source.offset_ps -= source.drift * source._edge_time(source.edge + 1)
    codes = []
    for _ in range(words):
        await driver.wait_words(1)
        if driver.inner("loop.ramp_active"):
            if codes:
                return codes
        elif driver.state == "LOCKED":
            codes.append(driver.codes[-1])
    raise CaseError("no slip in %d words at %.1f ps a word" % (words, drift))


@cocotb.test()
async def table_end_codes(dut):
    # The table extends its first and last whole steps at their own gain to
    # codes 0 and 63, and the loop slips a quarter step inside those ends,
    # so a drift to each end turns within a quarter step of codes 0 and 63.
    source = link()
    driver = training.Driver(dut, source)
    table = record_table(driver)
    state = await reset_and_train(driver, ctrl=override(5))
    require(state == "LOCKED", "training ended in %s" % state)
    steps = driver.inner("sequencer.steps")
    require(all(k in table for k in range(1, steps + 1)), "the table holds %s of %d steps" % (sorted(table), steps))
    low, high, low_code, high_code = table_ends(table, steps)
    phase_min, phase_max = driver.inner("loop.phase_min"), driver.inner("loop.phase_max")
    await driver.wait_words(100)
    reached = {}
    for drift in (4.0, -4.0):
        codes = await drift_to_end(driver, source, drift, 1500)
        require(codes, "no word in LOCKED before the slip at %.1f ps a word" % drift)
        reached[drift] = (min(codes), max(codes))
        await driver.wait_words(64)
    direction_up = driver.inner("sequencer.direction_up")
    low_end = min(codes[0] for codes in reached.values())
    high_end = max(codes[1] for codes in reached.values())
    quarter_low, quarter_high = (table[2] - table[1] + 3) // 4 + 1, (table[steps] - table[steps - 1] + 3) // 4 + 1
    report("table_end_codes", steps=steps, direction_up=direction_up,
           table="/".join(str(table[k]) for k in range(1, steps + 1)), phase_min=phase_min, phase_max=phase_max,
           expected_min=low, expected_max=high, end_codes="%d-%d" % (low_code, high_code),
           reached_codes="%d-%d" % (low_end, high_end), state=driver.state)
    require((phase_min, phase_max) == (low, high),
            "the loop's range %d to %d against %d to %d from the table" % (phase_min, phase_max, low, high))
    require((low_code, high_code) == (0, 63), "the table's ends stop at codes %d and %d" % (low_code, high_code))
    require(low_end <= quarter_low and high_end >= 63 - quarter_high,
            "the loop turned at codes %d and %d, more than a quarter step from the ends" % (low_end, high_end))
    require(driver.state == "LOCKED", "left LOCKED at the ends")


WIDE_SPREAD_PS = 100.0


def uniform_spread(code, rng, count):
    return rng.uniform(-WIDE_SPREAD_PS, WIDE_SPREAD_PS, count)


@cocotb.test()
async def dac_cal_wide_spread(dut):
    source = link(spread=uniform_spread)
    driver = training.Driver(dut, source)
    table = record_table(driver)
    state = await reset_and_train(driver)
    phase = await driver.read(PHASE)
    steps, direction_up = (phase >> 12) & 0xF, (phase >> 10) & 1
    sample_ps = float(np.mean(source.params.steps_ps[:15]))
    problems = calibration_check(delays_of(source), steps, direction_up, table, sample_ps)
    errors = bits = 0
    if state == "LOCKED":
        await driver.write(CTRL, CTRL_ENABLE | 0x80)
        await driver.wait_words(600)
        errors = await driver.read(PRBS_ERRORS)
        bits = await driver.read(PRBS_BITS)
    ctle = await driver.read(CTLE)
    report("dac_cal_wide_spread", spread_ps="+-%.0f" % WIDE_SPREAD_PS, state=state, steps=steps,
           direction_up=direction_up, table="/".join(str(table.get(k)) for k in range(1, steps + 1)),
           ctle_code=ctle & 7, prbs_errors=errors, prbs_bits=bits)
    for problem in problems:
        print("  %s" % problem)
    require(not problems, "; ".join(problems))
    require(state == "LOCKED", "training ended in %s" % state)
    require(errors == 0 and bits >= 4000, "PRBS7 %d errors in %d bits" % (errors, bits))


# ------------------------------------------------------------------------------
# Calibration over the DAC's range, swept over the line phase
# ------------------------------------------------------------------------------

LEAST_RANGE_UI     = 1.951      # phase bench at ff, the least of the three corners
SHORT_RANGE_UI     = 1.6
SWEEP_STEP_PS      = 25.0
SWEEP_OFFSETS      = 32
SWEEP_CTLE_CODE    = 5
SWEEP_LOCKED_WORDS = 48
SWEEP_MAX_WORDS    = 6000
SWEEP_MIN_BITS     = 2 * 127
STATE_CODES        = {name: code for code, name in training.STATES.items()}


class SweepLink(Link):
    """A Link that shares its pulse cursors with every other link of one sweep.

    The cursors of a CTLE code cost about 0.3 CPU s to make and depend only
    on the channel and the parameters, which a sweep keeps.
    """

    def __init__(self, shared, params, **options):
        self.shared = shared
        super().__init__(params, **options)

    def _cursors(self, code):
        if code not in self.shared:
            self.shared[code] = Cursors(self.channel, self.params, code, self.grid_ps)
        return self.shared[code]


def ranged_params(range_ui):
    """Nominal parameters with the model's DAC law scaled to range_ui."""
    tree = json.loads(PARAMS.read_text())
    tree["dac"]["delay_ps"] = nominal.dac_law(range_ui * UI_PS)
    return Params.from_dict(tree)


async def range_sweep(dut, range_ui):
    """Training from rst_n at every line offset on a DAC law of range_ui; one result each and the CPU seconds."""
    started = time.process_time()
    params = ranged_params(range_ui)
    span = abs(params.dac_ps[0] - params.dac_ps[-1])
    require(abs(span - range_ui * UI_PS) < 1.0, "the law spans %.1f ps" % span)
    shared = {}
    runs = []
    for index in range(SWEEP_OFFSETS):
        offset = index * SWEEP_STEP_PS
        driver = training.Driver(dut, SweepLink(shared, params, offset_ps=offset))
        state = await reset_and_train(driver, ctrl=override(SWEEP_CTLE_CODE), max_words=SWEEP_MAX_WORDS)
        errors = bits = 0
        if state == "LOCKED":
            await driver.wait_words(SWEEP_LOCKED_WORDS)
            errors = await driver.read(PRBS_ERRORS)
            bits = await driver.read(PRBS_BITS)
        status = await driver.read(STATUS)
        phase = await driver.read(PHASE)
        run = {"offset_ps": offset, "state": state, "state_code": status & 0xF, "words": driver.words,
               "words_to_locked": driver.words_to_locked, "steps": (phase >> 12) & 0xF,
               "prbs_errors": errors, "prbs_bits": bits}
        runs.append(run)
        print("  range %.3f ui offset %3.0f ps: state = %s state_code = %d words_to_locked = %s steps = %d "
              "prbs_errors = %d prbs_bits = %d" % (range_ui, offset, state, run["state_code"],
                                                   run["words_to_locked"], run["steps"], errors, bits))
    return runs, time.process_time() - started


def sweep_figures(runs, cpu_s):
    """Summary of a sweep: offsets run and locked, those that failed, the slowest lock and the PRBS7 figures."""
    if not runs:
        raise CaseError("the sweep ran no offset")
    for run in runs:
        if run.get("state") not in STATE_CODES or not isinstance(run.get("offset_ps"), float):
            raise CaseError("garbled sweep result %r" % (run,))
    locked = [run for run in runs if run["state"] == "LOCKED"]
    failed = [run for run in runs if run["state"] != "LOCKED"]
    return {"offsets": len(runs), "locked": len(locked),
            "failed_offsets_ps": "/".join("%.0f" % run["offset_ps"] for run in failed) or "none",
            "most_words_to_locked": max((run["words_to_locked"] for run in locked), default="none"),
            "prbs_errors": sum(run["prbs_errors"] for run in locked),
            "least_prbs_bits": min((run["prbs_bits"] for run in locked), default=0),
            "cpu_s": "%.1f" % cpu_s}


@cocotb.test()
async def least_range_sweep(dut):
    # The least DAC range that the phase bench measures over the corners must
    # calibrate and lock at every line phase, with the six steps kept.
    runs, cpu_s = await range_sweep(dut, LEAST_RANGE_UI)
    report("least_range_sweep", range_ui="%.3f" % LEAST_RANGE_UI, **sweep_figures(runs, cpu_s))
    require(len(runs) == SWEEP_OFFSETS, "%d offsets run" % len(runs))
    for run in runs:
        require(run["state"] == "LOCKED", "offset %.0f ps ended in %s" % (run["offset_ps"], run["state"]))
        require(run["prbs_bits"] >= SWEEP_MIN_BITS and run["prbs_errors"] == 0,
                "offset %.0f ps: PRBS7 %d errors in %d bits" % (run["offset_ps"], run["prbs_errors"], run["prbs_bits"]))


@cocotb.test()
async def short_range_sweep(dut):
    # A 1.6 UI law is short of the six steps at some line phases. The case
    # reports what each offset reaches and fails only if it cannot run.
    runs, cpu_s = await range_sweep(dut, SHORT_RANGE_UI)
    report("short_range_sweep", range_ui="%.3f" % SHORT_RANGE_UI, **sweep_figures(runs, cpu_s))
    require(len(runs) == SWEEP_OFFSETS, "%d offsets run" % len(runs))
    for run in runs:
        require(run["state"] in {"LOCKED"} | training.FAILURES,
                "offset %.0f ps still in %s after %d words" % (run["offset_ps"], run["state"], run["words"]))
        if run["state"] != "LOCKED":
            require(run["state_code"] == STATE_CODES[run["state"]],
                    "offset %.0f ps: STATUS reads state %d in %s" % (run["offset_ps"], run["state_code"], run["state"]))


# ------------------------------------------------------------------------------
# Single crossings moved by -300 to +300 ps
# ------------------------------------------------------------------------------

class MovedCrossings:
    """Moves every 37th crossing by -300, -150, +150, +300 ps in turn."""

    MOVES = (-300.0, -150.0, 150.0, 300.0)

    def __init__(self):
        self.active = False
        self.count = 0
        self.moved = 0

    def __call__(self, code, rng, count):
        extra = np.zeros(count)
        if self.active:
            for i in range(count):
                self.count += 1
                if self.count % 37 == 0:
                    extra[i] = self.MOVES[(self.count // 37) % 4]
                    self.moved += 1
        return extra


@cocotb.test()
async def crossings_moved(dut):
    moves = MovedCrossings()
    driver = training.Driver(dut, link(spread=moves))
    state = await reset_and_train(driver, ctrl=override(5))
    require(state == "LOCKED", "training ended in %s" % state)
    await driver.wait_words(100)
    slips = (await driver.read(PHASE)) >> 16
    await driver.write(CTRL, override(5) | 0x80)
    moves.active = True
    await driver.wait_words(2400)
    errors = await driver.read(PRBS_ERRORS)
    bits = await driver.read(PRBS_BITS)
    slips_after = (await driver.read(PHASE)) >> 16
    wrong, compared = compare_bits(driver)
    report("crossings_moved", moved=moves.moved, prbs_errors=errors, prbs_bits=bits,
           wrong_bits=wrong, slips=slips_after - slips, state=driver.state)
    require(moves.moved >= 200, "only %d crossings were moved" % moves.moved)
    require(driver.state == "LOCKED", "left LOCKED")
    require(errors == 0 and wrong == 0, "%d PRBS errors, %d wrong bits" % (errors, wrong))
    require(slips_after == slips, "the moved crossings caused a slip")


# ------------------------------------------------------------------------------
# Data removed while locked
# ------------------------------------------------------------------------------

class Removable:
    def __init__(self):
        self.from_index = None

    def __call__(self, index):
        if self.from_index is not None and index >= self.from_index:
            return 0
        return PATTERN[index % 127]


@cocotb.test()
async def data_removed_restarts(dut):
    bits = Removable()
    driver = training.Driver(dut, link(bits=bits))
    state = await reset_and_train(driver, ctrl=override(5))
    require(state == "LOCKED", "training ended in %s" % state)
    await driver.wait_words(200)
    bits.from_index = len(driver.link.sent_bits(None)) + 200
    removed_word = driver.words
    left = await driver.wait_state({"DLL_WAIT"}, 200)
    left_after = driver.words - removed_word
    status = await driver.read(STATUS)
    final = await driver.train(6000)
    report("data_removed_restarts", left_after_words=left_after, loss_of_signal=(status >> 10) & 1,
           final=final)
    require(left == "DLL_WAIT", "LOCKED kept with no data")
    check_updates(driver)
    require((status >> 10) & 1, "STATUS does not show loss of signal")
    require(final == "CAL_FAIL", "the restart with no data ended in %s" % final)


# ------------------------------------------------------------------------------
# Frequency offset while LOCKED
# ------------------------------------------------------------------------------

OFFSET_PPM       = 200.0
OFFSET_MAX_WORDS = 20000
OVERFLOW_HELD    = 0x1000
OVERFLOW_EVENTS  = 2
RELOCK_WORDS     = 32


def restarts(records):
    """Each elastic overflow in (word, state, overflow) records: its word, the states after it and the word of LOCKED again."""
    events = []
    for word, state, overflow in records:
        if state not in STATE_CODES or overflow not in (0, 1):
            raise CaseError("garbled record %r" % ((word, state, overflow),))
        if events and events[-1]["relocked_word"] is None and word > events[-1]["overflow_word"]:
            event = events[-1]
            if state != event["states_after"][-1]:
                event["states_after"].append(state)
                if state == "LOCKED":
                    event["relocked_word"] = word
        if overflow:
            events.append({"overflow_word": word, "states_after": [state], "relocked_word": None})
    return events


@cocotb.test()
async def overflow_restarts_phase_lock(dut):
    # With the line 200 ppm fast every slip gains a bit, and the ninth gain
    # from an empty elastic buffer overflows it. The overflow must hold
    # STATUS bit 12 until a one is written there, leave LOCKED and lock the
    # phase again with the trained CTLE code. Bits lost are counted from the
    # link, because a loss of whole PRBS7 periods shows no checker error.
    source = link()
    driver = training.Driver(dut, source)
    state = await reset_and_train(driver)
    require(state == "LOCKED", "training ended in %s" % state)
    trained = (await driver.read(CTLE)) & 7
    locked_word = driver.words
    await driver.wait_words(100)
    before = await driver.read(STATUS)

    records = []
    codes = set()

    def follow(driver):
        records.append((driver.words, driver.state, driver.inner("elastic.overflow")))
        if driver.words > offset_word:
            codes.add(int(driver.dut.ctle_code.value))

    def in_flight():
        return len(source.sent_bits(None)) - len(driver.rx_bits)

    await driver.write(CTRL, CTRL_ENABLE | 0x80)
    flight = in_flight()
    source.drift = -OFFSET_PPM * 1e-6
    source.offset_ps -= source.drift * source._edge_time(source.edge + 1)
    offset_word = driver.words
    slips = (await driver.read(PHASE)) >> 16
    driver.hooks.append(follow)

    seen = []
    for count in range(1, OVERFLOW_EVENTS + 1):
        for _ in range(OFFSET_MAX_WORDS // 50):
            if len([event for event in restarts(records) if event["relocked_word"] is not None]) >= count:
                break
            await driver.wait_words(50)
        await driver.wait_words(RELOCK_WORDS)
        status = await driver.read(STATUS)
        errors = await driver.read(PRBS_ERRORS)
        bits = await driver.read(PRBS_BITS)
        await driver.write(STATUS, ~OVERFLOW_HELD & 0xFFFFFFFF)
        kept = await driver.read(STATUS)
        await driver.write(STATUS, OVERFLOW_HELD)
        cleared = await driver.read(STATUS)
        seen.append({"status": status, "kept": kept, "cleared": cleared, "errors": errors, "bits": bits,
                     "lost": in_flight() - flight,
                     "slips": ((await driver.read(PHASE)) >> 16) - slips})
    events = restarts(records)
    lost = [0] + [figures["lost"] for figures in seen]
    for index, figures in enumerate(seen):
        figures["lost_here"] = lost[index + 1] - lost[index]
    for index, event in enumerate(events):
        print("  overflow %d: word = %d states_after = %s relocked_word = %s" % (
            index + 1, event["overflow_word"], "/".join(event["states_after"]), event["relocked_word"]))
    for index, figures in enumerate(seen):
        print("  after restart %d: status = %04x held = %d after_zero = %d after_one = %d prbs_errors = %d "
              "prbs_bits = %d lost_bits = %d slips = %d" % (
                  index + 1, figures["status"], bool(figures["status"] & OVERFLOW_HELD),
                  bool(figures["kept"] & OVERFLOW_HELD), bool(figures["cleared"] & OVERFLOW_HELD),
                  figures["errors"], figures["bits"], figures["lost_here"], figures["slips"]))
    report("overflow_restarts_phase_lock", line_fast_ppm="%.0f" % OFFSET_PPM, locked_word=locked_word,
           offset_word=offset_word, overflows=len(events),
           first_overflow_word=events[0]["overflow_word"] if events else "none",
           relock_words="/".join(str(event["relocked_word"] - event["overflow_word"])
                                 for event in events if event["relocked_word"] is not None),
           lost_bits="/".join(str(figures["lost_here"]) for figures in seen),
           held_before=int(bool(before & OVERFLOW_HELD)),
           held=int(all(figures["status"] & OVERFLOW_HELD for figures in seen)),
           cleared=int(not any(figures["cleared"] & OVERFLOW_HELD for figures in seen)),
           ctle_codes="/".join(str(code) for code in sorted(codes)), trained_code=trained, state=driver.state)
    require(not before & OVERFLOW_HELD, "STATUS bit 12 was set before the offset")
    require(len(events) >= OVERFLOW_EVENTS, "%d overflows in %d words" % (len(events), driver.words - offset_word))
    for index, event in enumerate(events[:OVERFLOW_EVENTS]):
        require(event["states_after"][:3] == ["LOCKED", "PHASE_LOCK", "LOCKED"],
                "overflow %d was followed by %s" % (index + 1, "/".join(event["states_after"])))
    for index, figures in enumerate(seen):
        require(figures["status"] & OVERFLOW_HELD, "STATUS bit 12 clear after overflow %d" % (index + 1))
        require(figures["kept"] & OVERFLOW_HELD, "a zero written to STATUS bit 12 cleared it")
        require(not figures["cleared"] & OVERFLOW_HELD, "a one written to STATUS bit 12 did not clear it")
        require(figures["lost_here"] > 16, "overflow %d lost %d bits, no more than the buffer holds"
                % (index + 1, figures["lost_here"]))
    bits_checked = [0] + [figures["bits"] for figures in seen]
    require(all(second > first for first, second in zip(bits_checked, bits_checked[1:])),
            "the checker stopped counting: %s bits" % "/".join(str(bits) for bits in bits_checked[1:]))
    require(codes == {trained}, "CTLE codes %s after the offset, trained %d" % (sorted(codes), trained))


# ------------------------------------------------------------------------------
# Slips at both ends of the range, in long runs
# ------------------------------------------------------------------------------

class RunInserter:
    """PRBS7 with a run forced over the bits where the next slip wraps the boundary.

    The link makes its crossings some bits ahead of the samples, so a run
    never starts before the last bit that the link has asked for.
    """

    def __init__(self, length, alternate):
        self.length = length
        self.alternate = alternate
        self.start = None
        self.asked = -1

    def place(self, start):
        self.start = max(start, self.asked + 1)

    def __call__(self, index):
        self.asked = max(self.asked, index)
        if self.start is not None and self.start <= index < self.start + self.length:
            if self.alternate:
                return ((index - self.start) // 7) % 2
            return 1
        return PATTERN[index % 127]


def wrap_step(boundary, moving_up):
    """Which boundary move of a four-step slip wraps 3 to 0 or 0 to 3."""
    return 4 - boundary if moving_up else boundary + 1


def slip_figures(words):
    """Mean pick error (ps) before and in the first slip, and the bits it gained.

    words holds (ramp active, mean pick error, bit count) of every word. The
    error is taken over the 64 words before the ramp and over the ramp and
    one loop latency after it; the bits over the ramp and 16 words after.
    """
    active = [i for i, item in enumerate(words) if item[0]]
    require(active and active[0] >= 64, "no slip with 64 words before it")
    first = active[0]
    last = first
    while last + 1 < len(words) and words[last + 1][0]:
        last += 1
    before = float(np.mean([item[1] for item in words[first - 64:first]]))
    during = float(np.mean([item[1] for item in words[first:last + 1 + training.loop_latency_words()]]))
    gained = sum(item[2] - 8 for item in words[first:last + 17])
    odd_words = sum(item[2] != 8 for item in words[first:last + 17])
    return before, during, gained, odd_words


async def slip_case(dut, name, end, drift, run_length, alternate, early=False):
    bits = RunInserter(run_length, alternate)
    source = link(bits=bits)
    driver = training.Driver(dut, source)
    state = await reset_and_train(driver, ctrl=override(5))
    require(state == "LOCKED", "training ended in %s" % state)
    await driver.wait_words(100)
    skip = len(driver.rx_bits)
    source.drift = drift / (2 * 3200.0)
    source.offset_ps -= source.drift * source._edge_time(source.edge + 1)

    armed = {"word": None, "wrap_word": None, "covered": None, "run_bits": None, "end": None}
    wide_map = WideMap()

    def place(driver, words_to_start, up_phase):
        boundary = driver.inner("loop.boundary")
        moving_up = up_phase == bool(driver.inner("sequencer.direction_up"))
        step = wrap_step(boundary, moving_up)
        # The boundary follows the ramp's half steps one forward path later;
        # the last term is the bits between the newest sample and the picks
        # of the word in the finder, found by a first run.
        words_to_wrap = words_to_start + (step - 0.5) * 16 + training.FORWARD_WORDS + 2
        sampled = len(source.sent_bits(None))
        centre = sampled + int(8 * words_to_wrap) - 5
        bits.place(centre - run_length // 2)
        armed["word"] = driver.words
        armed["run_bits"] = (bits.start, bits.start + run_length)

    def arm(driver):
        if wide_map.lag is None:
            wide_map.locate(driver)
        busy = driver.inner("loop.ramp_active")
        if armed["word"] is None and early and not busy:
            # ahead of the slip, from the drift towards its threshold, so that
            # the run starts beyond the bits the link has already made
            phase = driver.inner("loop.phase_reg")
            phase = phase - (1 << 18) if phase & (1 << 17) else phase
            rate = abs(drift) / 200.0 * 1024
            if end == "low":
                distance = phase - (driver.inner("loop.phase_min") + 256)
            else:
                distance = driver.inner("loop.phase_max") - 256 - phase
            if 0 < distance < 12 * rate:
                place(driver, distance / rate, end == "low")
        if armed["word"] is None and busy:
            goal = driver.inner("loop.ramp_goal")
            goal = goal - (1 << 16) if goal & 0x8000 else goal
            place(driver, 0, goal > 0)
        if busy and armed["end"] is None:
            goal = driver.inner("loop.ramp_goal")
            goal = goal - (1 << 16) if goal & 0x8000 else goal
            armed["end"] = "low" if goal > 0 else "high"
        if armed["word"] is not None and armed["wrap_word"] is None and \
                (driver.inner("finder.skip_first") or driver.inner("finder.extra_first")):
            armed["wrap_word"] = driver.words
            boundary = driver.inner("loop.boundary")
            picks = [4 * m + boundary + 2 for m in range(1, 9)]
            indices = [source.bit_at(*wide_map.sample(driver, pick)) for pick in picks]
            start, stop = armed["run_bits"]
            armed["covered"] = all(start <= index < stop for index in indices)
            armed["picks"] = (min(indices), max(indices))

    # pick error and bits of every word, ramp flag as seen by the finder
    words = []

    def follow(driver):
        if wide_map.lag is not None:
            words.append((driver.inner("loop.ramp_active"), pick_error_ps(driver, wide_map),
                          driver.inner("finder.bit_count")))

    driver.hooks += [arm, follow]
    slips = (await driver.read(PHASE)) >> 16
    for _ in range(40):
        await driver.wait_words(100)
        if armed["wrap_word"] is not None and driver.words > armed["wrap_word"] + 400:
            break
    slips_after = (await driver.read(PHASE)) >> 16
    wrong, compared = compare_bits(driver, skip)
    largest = check_updates(driver)

    before, during, gained, odd_words = slip_figures(words)
    report(name, end=armed["end"], run_bits="%s-%s" % armed["run_bits"],
           wrap_picks="%s-%s" % armed.get("picks", (None, None)),
           slips=slips_after - slips, wrap_in_run=armed["covered"], wrong_bits=wrong,
           compared_bits=compared, state=driver.state, largest_update_ps="%.1f" % largest,
           overflow=(driver.inner("elastic.overflow")), error_before_ps="%.1f" % before,
           error_in_slip_ps="%.1f" % during, error_shift_ps="%.1f" % (during - before),
           bits_gained=gained, odd_words=odd_words)
    require(slips_after - slips >= 1, "no slip happened")
    require(abs(gained) == 1 and odd_words == 1,
            "the slip changed the bit count by %d in %d words" % (gained, odd_words))
    require(armed["end"] == end, "the first slip was at the %s end" % armed["end"])
    require(driver.state == "LOCKED", "left LOCKED in the slip")
    require(armed["covered"], "the boundary wrapped outside the forced run")
    require(wrong == 0, "%d bits lost, repeated or wrong" % wrong)
    return driver


@cocotb.test()
async def slip_low_end_7_bit_runs(dut):
    # The runs are placed a dozen words ahead of the slip, and the loop can
    # hunt for up to about eight words on the steep first codes just before
    # it, so the forced runs span 28 words.
    await slip_case(dut, "slip_low_end_7_bit_runs", "low", drift=4.0, run_length=224, alternate=True,
                     early=True)


@cocotb.test()
async def slip_high_end_48_equal_bits(dut):
    await slip_case(dut, "slip_high_end_48_equal_bits", "high", drift=-4.0, run_length=48, alternate=False)


async def exact_table_slip(dut, drift):
    """Figures of the first slip on the word source at a drift (ps a word)."""
    source = WordSource(rj_ps=10.0, latency_words=2, code_periods=3)
    driver = training.Driver(dut, source)
    state = await reset_and_train(driver, ctrl=override(5))
    require(state == "LOCKED", "training ended in %s" % state)
    await driver.wait_words(100)
    wide_map = WideMap()
    words = []

    def follow(driver):
        if wide_map.lag is None and not wide_map.locate(driver):
            return
        boundary = driver.inner("loop.boundary")
        errors = []
        for m in range(1, 9):
            early, late, _ = source.margins(*wide_map.sample(driver, 4 * m + boundary + 2))
            errors.append((early - late) / 2)
        words.append((driver.inner("loop.ramp_active"), float(np.mean(errors)), driver.inner("finder.bit_count")))

    driver.hooks.append(follow)
    skip = len(driver.rx_bits)
    slips = (await driver.read(PHASE)) >> 16
    source.drift_ps_per_word = drift
    for _ in range(80):
        await driver.wait_words(50)
        ends = [i for i in range(1, len(words)) if words[i - 1][0] and not words[i][0]]
        if ends and len(words) > ends[0] + 64:
            break
    slips_after = (await driver.read(PHASE)) >> 16
    before, during, gained, odd_words = slip_figures(words)
    wrong, compared = compare_bits(driver, skip)
    return {"drift_ps": drift, "slips": slips_after - slips, "error_before_ps": before,
            "error_in_slip_ps": during, "error_shift_ps": during - before, "bits_gained": gained,
            "odd_words": odd_words, "wrong_bits": wrong, "compared_bits": compared, "state": driver.state}


@cocotb.test()
async def slip_exact_table(dut):
    # On the direct word source every step is 8 codes of 25 ps and the code
    # reaches the samples three clock periods after its edge, as in the link,
    # so the table holds no gain error and only the slip's own handling can
    # move the mean pick error. The drift that brings the slip on is slow,
    # because the loop's lag behind a drift grows in the slip, where the
    # sweep of the pick over the bit makes the detector linear. Both
    # directions are run, one losing a bit and one gaining one.
    runs = [await exact_table_slip(dut, drift) for drift in (SLIP_DRIFT_PS, -SLIP_DRIFT_PS)]
    for figures in runs:
        report("slip_exact_table", **{key: ("%.1f" % value if isinstance(value, float) else value)
                                      for key, value in figures.items()})
    for figures in runs:
        drift = figures["drift_ps"]
        require(figures["slips"] >= 1, "no slip happened at %.1f ps a word" % drift)
        require(figures["state"] == "LOCKED", "left LOCKED in the slip at %.1f ps a word" % drift)
        require(abs(figures["bits_gained"]) == 1 and figures["odd_words"] == 1,
                "the slip changed the bit count by %d in %d words" % (figures["bits_gained"], figures["odd_words"]))
        require(figures["wrong_bits"] == 0, "%d bits lost, repeated or wrong" % figures["wrong_bits"])
    for figures in runs:
        require(abs(figures["error_shift_ps"]) <= SLIP_ERROR_PS, "the mean pick error moved %.1f ps in the slip at "
                "%.1f ps a word" % (figures["error_shift_ps"], figures["drift_ps"]))


# ------------------------------------------------------------------------------
# Bimodal code against a broad code
# ------------------------------------------------------------------------------

BIMODAL_CODE = 5
BROAD_CODE = 6


def bimodal_and_broad(code, rng, count):
    """Two tight groups 240 ps apart (rms 120 ps) for one code, 100 ps rms for another, 460 ps wide for the rest."""
    if code == BIMODAL_CODE:
        return np.where(rng.random(count) < 0.5, -120.0, 120.0)
    if code == BROAD_CODE:
        return rng.normal(0.0, 100.0, count)
    if code == 4:
        return np.zeros(count)
    return rng.uniform(-230.0, 230.0, count)


@cocotb.test()
async def bimodal_beats_broad(dut):
    # The host channel's own ISI at the best code is about 175 ps wide, which
    # would close a 240 ps bimodal eye, so this case runs on the direct word
    # source (random jitter only). Code 4, which the calibration uses, is
    # clean there and so is made 460 ps wide only in the search.
    source = WordSource(rj_ps=10.0, latency_words=2, spread=bimodal_and_broad)
    driver = training.Driver(dut, source)

    def search(driver):
        if driver.state == "CTLE_SEARCH":
            source.spread = searching

    def searching(code, rng, count):
        if code == 4:
            return rng.uniform(-230.0, 230.0, count)
        return bimodal_and_broad(code, rng, count)

    driver.hooks.append(search)
    state = await reset_and_train(driver)
    ctle = await driver.read(CTLE)
    spreads = [(ctle >> (8 + 3 * code)) & 7 for code in range(8)]
    report("bimodal_beats_broad", state=state, trained_code=ctle & 7,
           spreads_100ps="/".join(str(value) for value in spreads))
    require(state == "LOCKED", "training ended in %s" % state)
    require(ctle & 7 == BIMODAL_CODE, "picked code %d, not the bimodal code" % (ctle & 7))


TIGHT_CODE = 3
LOOSE_CODE = 6


def tight_and_loose(code, rng, count):
    """Two codes whose crossings spread under one step, 20 and 45 ps rms; the rest 460 ps wide."""
    if code == TIGHT_CODE:
        return rng.normal(0.0, 20.0, count)
    if code == LOOSE_CODE:
        return rng.normal(0.0, 45.0, count)
    return rng.uniform(-230.0, 230.0, count)


@cocotb.test()
async def tighter_of_two_codes(dut):
    source = WordSource(rj_ps=10.0, latency_words=2, spread=lambda code, rng, count: np.zeros(count))
    driver = training.Driver(dut, source)

    def search(driver):
        if driver.state == "CTLE_SEARCH":
            source.spread = tight_and_loose

    driver.hooks.append(search)
    state = await reset_and_train(driver)
    ctle = await driver.read(CTLE)
    spreads = [(ctle >> (8 + 3 * code)) & 7 for code in range(8)]
    report("tighter_of_two_codes", state=state, trained_code=ctle & 7,
           spreads_100ps="/".join(str(value) for value in spreads))
    require(state == "LOCKED", "training ended in %s" % state)
    require(ctle & 7 == TIGHT_CODE, "picked code %d, not the tighter code" % (ctle & 7))


OUTLIER_CODE = 2
UNIFORM_CODE = 5
BULK_PS = 300.0
UNIFORM_PS = 320.0
OUTLIER_PS = 120.0


def bulk_and_uniform(code, rng, count):
    """A 300 ps bulk for one code, a 320 ps uniform spread for another; the rest 460 ps wide."""
    if code == OUTLIER_CODE:
        return rng.uniform(-BULK_PS / 2, BULK_PS / 2, count)
    if code == UNIFORM_CODE:
        return rng.uniform(-UNIFORM_PS / 2, UNIFORM_PS / 2, count)
    return rng.uniform(-230.0, 230.0, count)


@cocotb.test()
async def one_pattern_outlier(dut):
    # PRBS7 holds each pattern once a period, so the crossing after the seven
    # ones (bit 0 of every period) recurs about 8 times in a quarter's 516
    # transitions. On the outlier code it lies 120 ps beyond the bulk, which
    # the extent must still see.
    source = WordSource(rj_ps=10.0, latency_words=2, spread=lambda code, rng, count: np.zeros(count))
    displaced = {"count": 0}

    def outlier(index):
        if source.ctle_code == OUTLIER_CODE and index > 0 and index % 127 == 0:
            displaced["count"] += 1
            return BULK_PS / 2 + OUTLIER_PS
        return None

    driver = training.Driver(dut, source)

    def search(driver):
        if driver.state == "CTLE_SEARCH" and source.crossing_offset is None:
            source.spread = bulk_and_uniform
            source.crossing_offset = outlier

    extents = []

    def record(driver):
        if driver.state == "CTLE_SEARCH" and driver.inner("histogram_done"):
            extents.append(driver.inner("histogram_extent"))

    driver.hooks += [search, record]
    state = await reset_and_train(driver)
    ctle = await driver.read(CTLE)
    spreads = [(ctle >> (8 + 3 * code)) & 7 for code in range(8)]
    report("one_pattern_outlier", state=state, trained_code=ctle & 7, displaced=displaced["count"],
           spreads_100ps="/".join(str(value) for value in spreads),
           extents_50ps="/".join(str(value) for value in extents))
    require(displaced["count"] >= 24, "only %d crossings were displaced" % displaced["count"])
    require(state == "LOCKED", "training ended in %s" % state)
    require(ctle & 7 == UNIFORM_CODE, "picked code %d, not the uniform code" % (ctle & 7))


SKEW_PS  = 85.2
BIN_PS   = 50.0


def skewed_link(skew_ps):
    """Link on the nominal parameters with the falling edges skew_ps late."""
    tree = json.loads(PARAMS.read_text())
    tree["fall_skew_ps"] = skew_ps
    path = pathlib.Path("model_skew_%.0f.json" % skew_ps).resolve()
    path.write_text(json.dumps(tree))
    return training.make_link(path)


@cocotb.test()
async def skewed_falling_edges(dut):
    # Falling data edges reach the flops one NAND delay after rising ones
    # (85.2 ps at tt). Both peaks in one histogram would read at least the
    # skew plus a bin, so the trained code must read less.
    driver = training.Driver(dut, skewed_link(SKEW_PS))
    extents = []

    def record(driver):
        if driver.state == "CTLE_SEARCH" and driver.inner("histogram_done"):
            extents.append(driver.inner("histogram_extent"))

    driver.hooks.append(record)
    state = await reset_and_train(driver)
    require(state == "LOCKED", "training ended in %s" % state)
    await driver.wait_words(1500)
    errors = await driver.read(PRBS_ERRORS)
    bits = await driver.read(PRBS_BITS)
    ctle = await driver.read(CTLE)
    require(len(extents) == 8, "%d histograms in the search" % len(extents))
    report("skewed_falling_edges", state=state, trained_code=ctle & 7, prbs_errors=errors,
           prbs_bits=bits, extents_50ps="/".join(str(value) for value in extents))
    require(extents[ctle & 7] * BIN_PS < SKEW_PS + BIN_PS,
            "trained code reads %d bins, as wide as both polarities together" % extents[ctle & 7])
    require(bits >= 8000 and errors == 0, "PRBS7 %d errors in %d bits" % (errors, bits))


# ------------------------------------------------------------------------------
# A polarity gap wider than the loop can straddle
# ------------------------------------------------------------------------------

WIDE_SKEW_PS = 112.4
# Both polarities across this gap peak at 188 and 219 ps; one polarity peaks
# near the 100 ps loop term, which jitter_tracking judges.
MODE_ERROR_PS = 150.0


def require_one_polarity_tracking(figures):
    require(figures["state"] == "LOCKED", "left LOCKED under jitter")
    require(figures["slips"] == 0 and figures["prbs_errors"] == 0,
            "%d slips and %d PRBS7 errors under jitter" % (figures["slips"], figures["prbs_errors"]))
    require(float(figures["loop_error_peak_ps"]) <= MODE_ERROR_PS,
            "loop error %s ps, as wide as both polarities give" % figures["loop_error_peak_ps"])


@cocotb.test()
async def wide_polarity_gap(dut):
    # With the falling edges 112.4 ps late (the cells at ss) and the flop's own
    # polarity skew, the two polarities lie most of a sample apart. A loop on
    # both has no gain across that gap and wanders over it under 0.5 UIpp at
    # 1 MHz, so the search must leave the loop on the falling ones.
    source = skewed_link(WIDE_SKEW_PS)
    driver = training.Driver(dut, source)
    state = await reset_and_train(driver)
    require(state == "LOCKED", "training ended in %s" % state)
    phase = await driver.read(PHASE)
    ctle = await driver.read(CTLE)
    figures = await tracking_error(driver, source, override(ctle & 7) | ((phase >> 3) & CTRL_FALLING))
    report("wide_polarity_gap", falling_only=(phase >> 11) & 1, trained_code=ctle & 7, **figures)
    require((phase >> 11) & 1, "the loop tracks both polarities across a %.1f ps skew" % WIDE_SKEW_PS)
    require_one_polarity_tracking(figures)


@cocotb.test()
async def override_sets_polarity(dut):
    # The override skips the search, so CTRL bit 8 gives the polarity. Bit 8
    # set holds the wide-gap link as the search would; cleared, the loop
    # returns to both polarities while LOCKED.
    source = skewed_link(WIDE_SKEW_PS)
    driver = training.Driver(dut, source)
    state = await reset_and_train(driver, ctrl=override(4) | CTRL_FALLING)
    require(state == "LOCKED", "training ended in %s" % state)
    phase = await driver.read(PHASE)
    ctrl = await driver.read(CTRL)
    figures = await tracking_error(driver, source, override(4) | CTRL_FALLING)
    await driver.write(CTRL, override(4))
    await driver.wait_words(20)
    cleared = await driver.read(PHASE)
    report("override_sets_polarity", falling_only=(phase >> 11) & 1, ctrl="%03x" % ctrl,
           after_clear=(cleared >> 11) & 1, **figures)
    require((phase >> 11) & 1 and ctrl & CTRL_FALLING, "CTRL bit 8 did not set the polarity")
    require(not (cleared >> 11) & 1, "clearing CTRL bit 8 left the loop on one polarity")
    require_one_polarity_tracking(figures)


# ------------------------------------------------------------------------------
# dll_lock dropping in a slip, and outside one
# ------------------------------------------------------------------------------

@cocotb.test()
async def dll_lock_drop_in_slip(dut):
    source = link()
    driver = training.Driver(dut, source)
    state = await reset_and_train(driver, ctrl=override(5))
    require(state == "LOCKED", "training ended in %s" % state)
    await driver.wait_words(50)
    source.drift = 3.0 / (2 * 3200.0)
    source.offset_ps -= source.drift * source._edge_time(source.edge + 1)

    events = {"ramp_end": None, "dropped": 0}

    def drop(words):
        # low through the slip and for 15 words after it, as the DLL settles
        busy = driver.inner("loop.ramp_active")
        if busy:
            events["ramp_end"] = None
            events["dropped"] += 1
            return 0
        if events["dropped"] and events["ramp_end"] is None:
            events["ramp_end"] = words
        if events["ramp_end"] is not None and words - events["ramp_end"] < 15:
            events["dropped"] += 1
            return 0
        return None

    driver.lock_force = drop
    slips = (await driver.read(PHASE)) >> 16
    for _ in range(30):
        await driver.wait_words(50)
        if events["ramp_end"] is not None and driver.words > events["ramp_end"] + 60:
            break
    slips_after = (await driver.read(PHASE)) >> 16
    kept = driver.state
    largest = largest_update_ps(driver)

    # 20 words of loss outside a slip must restart
    source.drift = 0.0
    source.offset_ps += 3.0 / (2 * 3200.0) * source._edge_time(source.edge + 1)
    driver.lock_force = None
    for _ in range(400):
        if not driver.inner("loop.ramp_active") and driver.inner("sequencer.slip_settle") == 0:
            break
        await driver.wait_words(1)
    start = driver.words
    driver.lock_force = lambda words: 0 if words - start < 20 else None
    left = await driver.wait_state({"DLL_WAIT"}, 60)
    report("dll_lock_drop_in_slip", slips=slips_after - slips, dropped_words=events["dropped"],
           state_after_slip=kept, largest_update_ps="%.1f" % largest,
           restart_on_loss=int(left == "DLL_WAIT"))
    require(slips_after - slips >= 1, "no slip happened")
    require(kept == "LOCKED", "a dll_lock drop in a slip left LOCKED")
    require(largest <= MAX_STEP_PS, "a phase_code update moved %.1f ps" % largest)
    require(left == "DLL_WAIT", "20 words of dll_lock loss outside a slip kept LOCKED")


# ------------------------------------------------------------------------------
# Loop error under sinusoidal jitter
# ------------------------------------------------------------------------------

JITTER_UI_PP = 0.5
JITTER_HZ = 1e6
JITTER_PERIODS = 6
TABLE_GAINS = (1.0, 0.8, 1.2)
JITTER_CODES = (4, 3)
LOOP_ERROR_PS = 100.0
LOOP_MARGIN_PS = 10.0


async def jitter_run(dut, code, gain):
    """Peak and rms loop error (ps) under 0.5 UIpp at 1 MHz at a CTLE code, the DAC law scaled by gain once LOCKED.

    The error is the pick's distance from its bit's centre moving with the
    data, against its mean with random jitter only. Scaling the law about
    the code in use makes every table step move the clock gain samples.
    """
    source = link()
    driver = training.Driver(dut, source)
    state = await reset_and_train(driver, ctrl=override(code))
    require(state == "LOCKED", "training ended in %s" % state)
    centre = source.dac[int(dut.phase_code.value)]
    source.dac = [centre + gain * (delay - centre) for delay in source.dac]
    figures = await tracking_error(driver, source, override(code))
    figures.update(ctle_code=code, table_gain=gain)
    return figures


async def tracking_error(driver, source, ctrl):
    """Settled pick error and the loop error about it under 0.5 UIpp at 1 MHz, from LOCKED.

    ctrl is written back with the PRBS clear when the jitter starts.
    """
    wide_map = WideMap()
    errors = []

    def follow(driver):
        if wide_map.lag is not None or wide_map.locate(driver):
            errors.append(pick_error_ps(driver, wide_map))

    await driver.wait_words(200)
    driver.hooks.append(follow)
    await driver.wait_words(300)
    settled = float(np.mean(errors))

    slips = (await driver.read(PHASE)) >> 16
    await driver.write(CTRL, ctrl | 0x80)
    source.set_jitter(JITTER_UI_PP, JITTER_HZ)
    period_words = 1.0 / JITTER_HZ / (WORD_PS * 1e-12)
    await driver.wait_words(period_words)
    del errors[:]
    await driver.wait_words(JITTER_PERIODS * period_words)
    moving = np.array(errors) - settled
    prbs_errors = await driver.read(PRBS_ERRORS)
    bits = await driver.read(PRBS_BITS)
    slips_after = (await driver.read(PHASE)) >> 16
    require(len(moving) >= 2 * period_words, "only %d words measured" % len(moving))
    return {"settled_error_ps": "%.1f" % settled,
            "loop_error_peak_ps": "%.1f" % float(np.max(np.abs(moving))),
            "loop_error_rms_ps": "%.1f" % float(np.sqrt(np.mean(moving ** 2))), "words": len(moving),
            "prbs_errors": prbs_errors, "prbs_bits": bits, "slips": slips_after - slips,
            "state": driver.state}


@cocotb.test()
async def jitter_tracking(dut):
    # the trained code first, then the code the front end was designed flat at
    runs = [await jitter_run(dut, code, gain) for code in JITTER_CODES for gain in TABLE_GAINS]
    for figures in runs:
        print("  jitter ctle %d table_gain %.1f: %s" % (figures["ctle_code"], figures["table_gain"], " ".join(
            "%s = %s" % (key, value) for key, value in figures.items() if key not in ("ctle_code", "table_gain"))))
    worst = max(runs, key=lambda figures: float(figures["loop_error_peak_ps"]))
    report("jitter_tracking", loop_error_peak_ps=runs[0]["loop_error_peak_ps"],
           loop_error_peak_worst_ps=worst["loop_error_peak_ps"], worst_ctle_code=worst["ctle_code"],
           worst_table_gain="%.1f" % worst["table_gain"],
           prbs_errors=sum(figures["prbs_errors"] for figures in runs),
           slips=sum(figures["slips"] for figures in runs))
    for figures in runs:
        require(figures["state"] == "LOCKED", "left LOCKED under jitter at ctle %d, table gain %.1f"
                % (figures["ctle_code"], figures["table_gain"]))
    require(float(worst["loop_error_peak_ps"]) <= LOOP_ERROR_PS - LOOP_MARGIN_PS,
            "loop error %s ps at ctle %d, table gain %.1f, against %.0f ps less a %.0f ps margin"
            % (worst["loop_error_peak_ps"], worst["ctle_code"], worst["table_gain"], LOOP_ERROR_PS,
               LOOP_MARGIN_PS))


# ------------------------------------------------------------------------------
# APB on an unrelated pclk
# ------------------------------------------------------------------------------

@cocotb.test()
async def apb_unrelated_pclk(dut):
    driver = training.Driver(dut, link(), pclk_ns=7.3)
    await driver.start()
    problems = []

    def expect(name, got, wanted):
        if got != wanted:
            problems.append("%s read %08x, expected %08x" % (name, got, wanted))

    expect("CTRL reset", await driver.read(CTRL), 0x21)
    expect("TIMEOUTS reset", await driver.read(TIMEOUTS), 0x20601828)
    expect("STARTUP reset", await driver.read(STARTUP), COMMON_MODE_RESET)
    await driver.write(STARTUP, 0xFFFFFF33)
    expect("STARTUP written", await driver.read(STARTUP), 0x33)
    await driver.write(STARTUP, COMMON_MODE_RESET)
    await driver.write(TIMEOUTS, 0x30704050)
    expect("TIMEOUTS written", await driver.read(TIMEOUTS), 0x30704050)
    await driver.write(TIMEOUTS, 0x20601828)
    before = await driver.read(PHASE)
    await driver.write(PHASE, 0xFFFFFFFF)
    after = await driver.read(PHASE)
    expect("PHASE after a write (read-only)", after & 0xFFFF0F00, before & 0xFFFF0F00)
    await driver.write(PRBS_ERRORS, 0x12345678)
    expect("PRBS_ERRORS after a write (read-only)", await driver.read(PRBS_ERRORS), 0)
    await driver.write(0x20, 0xDEADBEEF)
    expect("unmapped 0x20", await driver.read(0x20), 0)
    expect("unmapped 0x3C", await driver.read(0x3C), 0)
    await driver.write(CTRL, 0xFFFFFE00 | CTRL_ENABLE | CTRL_HOLD | (3 << 3))
    expect("CTRL reserved bits and pulses", await driver.read(CTRL), CTRL_ENABLE | CTRL_HOLD | (3 << 3))
    await driver.write(CTRL, CTRL_FALLING | CTRL_ENABLE | (4 << 3))
    expect("CTRL falling-only bit", await driver.read(CTRL), CTRL_FALLING | CTRL_ENABLE | (4 << 3))
    await driver.write(CTRL, CTRL_ENABLE | (4 << 3))

    # STATUS follows the sequencer while it trains
    mismatches = 0
    reads = 0
    for _ in range(40):
        status = await driver.read(STATUS)
        inner = driver.inner("sequencer.state")
        reads += 1
        if status & 0xF != inner and not (1 <= inner - (status & 0xF) <= 1):
            mismatches += 1
        await driver.wait_words(40)
    report("apb_unrelated_pclk", pclk_ns=7.3, problems=len(problems), status_reads=reads,
           status_mismatches=mismatches)
    for problem in problems:
        print("  " + problem)
    require(not problems, "; ".join(problems))
    require(mismatches == 0, "STATUS disagreed with the sequencer %d times" % mismatches)


# ------------------------------------------------------------------------------
# Settled pick against the eye centre
# ------------------------------------------------------------------------------

async def settled_picks(driver, phases_ps, settle=300, measure=300):
    """Mean pick offset from the eye centre (ps) at each fixed data phase."""
    wide_map = WideMap()
    results = []
    source = driver.link
    for phase in phases_ps:
        shift = phase - getattr(source, "_pick_phase", 0.0)
        source.offset_ps += shift
        source._pick_phase = phase
        await driver.wait_words(settle)
        offsets = []

        def measure_hook(driver):
            if wide_map.lag is None and not wide_map.locate(driver):
                return
            boundary = driver.inner("loop.boundary")
            for m in (2, 5, 8):
                word, sample = wide_map.sample(driver, 4 * m + boundary + 2)
                early, late, _ = source.margins(word, sample)
                if np.isfinite(early) and np.isfinite(late) and early + late < 1200:
                    offsets.append((early - late) / 2)

        driver.hooks.append(measure_hook)
        await driver.wait_words(measure)
        driver.hooks.remove(measure_hook)
        results.append(float(np.mean(offsets)) if offsets else float("nan"))
    return results


@cocotb.test()
async def settled_pick_sweep(dut):
    phases = [20.0 * k for k in range(10)]
    worst = {}
    for label, source in (("isi", link()),
                          ("jitter_only", WordSource(rj_ps=10.0, latency_words=2))):
        driver = training.Driver(dut, source)
        state = await reset_and_train(driver, ctrl=override(5))
        require(state == "LOCKED", "%s training ended in %s" % (label, state))
        offsets = await settled_picks(driver, phases)
        worst[label] = max(abs(value) for value in offsets)
        print("  %s pick offsets (ps): %s" % (label, " ".join("%.1f" % value for value in offsets)))
    report("settled_pick_sweep", worst_isi_ps="%.1f" % worst["isi"],
           worst_jitter_only_ps="%.1f" % worst["jitter_only"])
    require(all(value <= 25.0 for value in worst.values()), "a settled pick lies over 25 ps from the centre")
