# ==============================================================================
# tap_gap.py                polarity gap and latency at the flop pins
# ==============================================================================

import numpy as np

from ormatch import chain, ngspice, steps, waves
from ormatch import chain_decks as decks

STAGES = 16


def flop_taps(kind, sampler=decks.SAMPLER):
    """Flop pin nets (kind "d" or "c") of the sixteen stages, in chain order."""
    return ["%s.xwin%d.t%s%dp" % (sampler, window, kind, stage) for window in range(1, 5) for stage in range(4)]


DATA_FLOP_TAPS = flop_taps("d")
CLOCK_FLOP_TAPS = flop_taps("c")

# ------------------------------------------------------------------------------
# Gap of one tap
# ------------------------------------------------------------------------------

GAP_SKIPPED = 1
GAP_TRANSITIONS = 4


def paired_delays(reference, tap):
    """Delay (s) of each tap edge from the reference transition that launched it.

    The chain starts from rest, so the k-th tap edge of a polarity is the k-th
    reference transition of that polarity. Every delay must be positive, and
    they may drift by less than half a UI over the run.
    """
    reference, tap = np.sort(np.asarray(reference, dtype=float)), np.sort(np.asarray(tap, dtype=float))
    count = min(reference.size, tap.size)
    if count == 0:
        raise chain.ExtractionError("a tap has no edge to pair with the chain input")
    delays = tap[:count] - reference[:count]
    if np.any(delays <= 0) or np.ptp(delays) >= decks.UNIT / 2:
        raise chain.ExtractionError("tap edges do not pair with the chain input: %s"
                                    % ", ".join("%.1f" % (delay * 1e12) for delay in delays))
    return reference[:count], delays


def polarity_gap(rise_reference, fall_reference, rise_tap, fall_tap, skipped=GAP_SKIPPED,
                 needed=GAP_TRANSITIONS):
    """Mean fall less rise delay (s) of one tap over alternating transitions.

    Every transition after the skipped ones is compared with the mean of the
    two transitions of the other polarity beside it, so a chain delay that
    drifts under data drops out. needed transitions must have both neighbours.
    """
    gaps = transition_gaps(rise_reference, fall_reference, rise_tap, fall_tap, skipped)
    if len(gaps) < needed:
        raise chain.ExtractionError("%d transitions with both neighbours, %d needed" % (len(gaps), needed))
    return float(np.mean(gaps[:needed]))


def transition_gaps(rise_reference, fall_reference, rise_tap, fall_tap, skipped=GAP_SKIPPED):
    """Fall less rise delay (s) of every transition after the skipped ones that has both neighbours."""
    rise_times, rise = paired_delays(rise_reference, rise_tap)
    fall_times, fall = paired_delays(fall_reference, fall_tap)
    order = np.argsort(np.concatenate([rise_times, fall_times]))
    delays = np.concatenate([rise, fall])[order]
    falling = np.concatenate([np.zeros(rise.size, bool), np.ones(fall.size, bool)])[order]
    if np.any(falling[1:] == falling[:-1]):
        raise chain.ExtractionError("the transitions do not alternate")
    gaps = []
    for index in range(skipped + 1, delays.size - 1):
        other = 0.5 * (delays[index - 1] + delays[index + 1])
        gaps.append(delays[index] - other if falling[index] else other - delays[index])
    return gaps


# ------------------------------------------------------------------------------
# Figures over the sixteen taps
# ------------------------------------------------------------------------------

def tap_figures(values, name):
    """Worst value (sign kept), spread and worst tap (1 to 16) of sixteen per-tap values (s)."""
    values = np.asarray(values, dtype=float)
    if values.shape != (STAGES,) or not np.all(np.isfinite(values)):
        raise chain.ExtractionError("%s: %d tap values, %d finite ones needed"
                                    % (name, values.size, STAGES))
    worst = int(np.argmax(np.abs(values)))
    return {"%s_ps" % name: float(values[worst]) * 1e12, "%s_spread_ps" % name: float(np.ptp(values)) * 1e12,
            "%s_tap" % name: worst + 1}


def decision_gaps(pin_gaps, setup_rise, setup_fall):
    """Fall less rise delay (s) of every tap where the flop decides.

    A falling D that needs more setup is decided as if it came that much
    later, so the flop's setup for a falling D less that for a rising D adds
    to the gap at the pin.
    """
    pin_gaps = np.asarray(pin_gaps, dtype=float)
    if pin_gaps.shape != (STAGES,) or not np.all(np.isfinite(pin_gaps)):
        raise chain.ExtractionError("%d pin gaps, %d finite ones needed" % (pin_gaps.size, STAGES))
    for label, value in (("rising", setup_rise), ("falling", setup_fall)):
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise chain.ExtractionError("no finite setup for a %s D" % label)
    return pin_gaps + (setup_fall - setup_rise)


# ------------------------------------------------------------------------------
# Latency of the data tap against its clock tap
# ------------------------------------------------------------------------------

def tap_latency(outputs, pins, limit, after, minimum=2):
    """Mean delay (s) from a chain output edge to the tap edge it drives, for edges after a time."""
    outputs = np.asarray(outputs, dtype=float)
    pins = np.asarray(pins, dtype=float)
    try:
        return steps.cell_delay(outputs[outputs > after], pins[pins > after], limit, minimum)
    except steps.StepError as error:
        raise chain.ExtractionError("tap latency: %s" % error)


def data_clock_latency(data_rise, data_fall, clock_rise):
    """Data tap latency, the mean of both D polarities, less the clock tap latency (s)."""
    values = (data_rise, data_fall, clock_rise)
    if not all(isinstance(value, (int, float)) and np.isfinite(value) and value > 0 for value in values):
        raise chain.ExtractionError("tap latencies must be positive: %s" % (values,))
    return 0.5 * (data_rise + data_fall) - clock_rise


# ------------------------------------------------------------------------------
# Short PRBS7 deck of the sampler at a held vctl
# ------------------------------------------------------------------------------

# PRBS7 from bit 12 of the x^7 + x^6 + 1 sequence starts low, as the
# nodesets do, and has its seven transitions in nine UI. Every point of the
# short deck sits at the 5 ps maximum step, so its length sets its cost.
GAP_FIRST_BIT = 12
GAP_BITS = 10
GAP_STEP = "5p"
GAP_SLACK = 0.1e-9
SLOWEST_TAP = STAGES * decks.UNIT / 4 + decks.UNIT / 2
CHAIN_OUTPUTS = decks.data_taps()[1:]
CLOCK_OUTPUTS = decks.clock_taps()[1:]
GAP_SAVES = ["din_p", "din_n"] + DATA_FLOP_TAPS + CLOCK_FLOP_TAPS + CHAIN_OUTPUTS


def gap_pattern(first=GAP_FIRST_BIT, count=GAP_BITS):
    return decks.prbs7(first + count)[first:]


def gap_stop(bits):
    """End (s) of a run long enough for the last transition of the pattern to reach tap 16."""
    changes = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if len(changes) < GAP_SKIPPED + GAP_TRANSITIONS + 2:
        raise chain.ExtractionError("%d transitions in the pattern, %d needed"
                                    % (len(changes), GAP_SKIPPED + GAP_TRANSITIONS + 2))
    return decks.DATA_START + changes[-1] * decks.UNIT + SLOWEST_TAP + GAP_SLACK


def tap_readings(bench, vctl, state=None, name="taps", step=GAP_STEP, bits=None, needed=None):
    """Pin gap and data less clock tap latency (s) of every stage, vctl held, PRBS7 data."""
    bits = gap_pattern() if bits is None else list(bits)
    changes = sum(1 for index in range(1, len(bits)) if bits[index] != bits[index - 1])
    needed = changes - GAP_SKIPPED - 2 if needed is None else needed
    decks.run_sampler(bench, name, vctl, gap_stop(bits), data=bits, saves=GAP_SAVES, state=state, step=step)
    return read_taps(bench.folder / ("%s.dat" % name), bench.vdd, needed)


WAVE_NAMES = list(dict.fromkeys(["din_p", "din_n"] + DATA_FLOP_TAPS + CLOCK_FLOP_TAPS + CHAIN_OUTPUTS
                                + CLOCK_OUTPUTS))


def read_taps(path, vdd, needed=GAP_TRANSITIONS, after=None, until=None):
    """Pin gap and data less clock tap latency (s) of every stage from a written run.

    The gap takes needed transitions after the skipped ones, or with needed
    None as many as tap 16 has. The latencies take the edges after the
    skipped transitions, or from after to until where they are given.
    """
    wave = ngspice.read_wrdata(path, ["v(%s)" % node for node in WAVE_NAMES])
    time, level = wave["time"], vdd / 2

    def edges(node, direction):
        found = waves.crossings(time, wave["v(%s)" % node], level, direction)
        return found if until is None else found[found <= until]

    crossing = wave["v(din_p)"] - wave["v(din_n)"]
    rise_reference = waves.crossings(time, crossing, 0.0, "rising")
    fall_reference = waves.crossings(time, crossing, 0.0, "falling")
    transitions = np.sort(np.concatenate([rise_reference, fall_reference]))
    if transitions.size < GAP_SKIPPED + 1:
        raise chain.ExtractionError("the chain input has %d transitions" % transitions.size)
    if after is None:
        after = transitions[GAP_SKIPPED]
    if needed is None:
        needed = len(transition_gaps(rise_reference, fall_reference, edges(DATA_FLOP_TAPS[-1], "rising"),
                                     edges(DATA_FLOP_TAPS[-1], "falling")))

    gaps, latencies = [], []
    for data_pin, clock_pin, data_output, clock_output in zip(DATA_FLOP_TAPS, CLOCK_FLOP_TAPS, CHAIN_OUTPUTS,
                                                              CLOCK_OUTPUTS):
        gaps.append(polarity_gap(rise_reference, fall_reference, edges(data_pin, "rising"),
                                 edges(data_pin, "falling"), needed=needed))
        rise = tap_latency(edges(data_output, "rising"), edges(data_pin, "rising"), decks.UNIT / 2, after)
        fall = tap_latency(edges(data_output, "falling"), edges(data_pin, "falling"), decks.UNIT / 2, after)
        clock = tap_latency(edges(clock_output, "rising"), edges(clock_pin, "rising"), decks.PERIOD / 2,
                            after)
        latencies.append(data_clock_latency(rise, fall, clock))
    return {"gaps": gaps, "latencies": latencies, "transitions": needed}
