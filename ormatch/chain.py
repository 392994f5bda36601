# ==============================================================================
# chain.py                  delay chain extraction for the dll bench
# ==============================================================================
"""Crossing times, chain delay in clock periods and the lock point."""

import numpy as np

from ormatch.waves import WaveformError


class ExtractionError(WaveformError):
    pass


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------



# ------------------------------------------------------------------------------
# Chain delay
# ------------------------------------------------------------------------------

def segment_delay(inputs, outputs, after, period):
    """Delay from the first input edge after a time to the output edge it makes.

    The output edge is the first one after the input edge, which is only the
    right one while a segment is shorter than a period, so a longer one fails.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    launched = inputs[inputs > after]
    if launched.size == 0:
        raise ExtractionError("no input edge after %.4g s" % after)
    arrived = outputs[outputs > launched[0]]
    if arrived.size == 0:
        raise ExtractionError("no output edge after the input edge at %.4g s" % launched[0])
    delay = arrived[0] - launched[0]
    if delay >= period:
        raise ExtractionError("segment delay %.4g s is not shorter than a period" % delay)
    return delay


def chain_delay(taps, after, period):
    """Sum of the segment delays between successive taps, each taken after a time."""
    if len(taps) < 2:
        raise ExtractionError("a chain needs at least two taps")
    return sum(segment_delay(first, second, after, period)
               for first, second in zip(taps[:-1], taps[1:]))


def in_periods(delay, period):
    if period <= 0:
        raise ExtractionError("the period must be positive")
    return delay / period


# ------------------------------------------------------------------------------
# Lock point and worst values
# ------------------------------------------------------------------------------

def interpolate(points, values, target):
    """First point at which values, taken as piecewise linear, reach target."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.size < 2 or points.shape != values.shape:
        raise ExtractionError("interpolation needs two or more matching points")
    if not np.all(np.diff(points) > 0):
        raise ExtractionError("interpolation points must increase")
    for index in range(points.size - 1):
        low, high = values[index], values[index + 1]
        if low == target:
            return float(points[index])
        if (low - target) * (high - target) < 0:
            fraction = (target - low) / (high - low)
            return float(points[index] + fraction * (points[index + 1] - points[index]))
    if values[-1] == target:
        return float(points[-1])
    raise ExtractionError("the values never reach %g" % target)


def largest_magnitude(values):
    """The value farthest from zero, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ExtractionError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values))])


def match_pct(data_cell, clock_half):
    """Data cell delay against a clock half cell delay, in percent."""
    if clock_half <= 0:
        raise ExtractionError("the clock half cell delay must be positive")
    return 100.0 * (data_cell - clock_half) / clock_half


# ------------------------------------------------------------------------------
# Flop clock to q
# ------------------------------------------------------------------------------

def clock_to_q(clock_edges, q_edges, period):
    """Largest delay from a rising clock edge to the q edge that follows it."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    q_edges = np.asarray(q_edges, dtype=float)
    if q_edges.size == 0:
        raise ExtractionError("q never switches")
    delays = []
    for edge in q_edges:
        before = clock_edges[clock_edges < edge]
        if before.size == 0:
            continue
        delay = edge - before[-1]
        if delay >= period / 2:
            raise ExtractionError("q edge at %.4g s follows no clock edge closely" % edge)
        delays.append(delay)
    if not delays:
        raise ExtractionError("no q edge follows a clock edge")
    return max(delays)
