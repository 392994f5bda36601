# ==============================================================================
# window.py                 stage steps and polarity gaps of one window
# ==============================================================================

import numpy as np

from ormatch import steps
from ormatch.waves import WaveformError

STAGES = 4
STEP_TARGET = 200e-12


class WindowError(WaveformError):
    pass


def edge_array(edges, name):
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise WindowError("%s edges are not numeric" % name)
    if edges.ndim != 1 or edges.size == 0:
        raise WindowError("%s has no edges" % name)
    if not np.all(np.isfinite(edges)):
        raise WindowError("%s edges hold NaN or inf" % name)
    if np.any(np.diff(edges) <= 0):
        raise WindowError("%s edges are not in time order" % name)
    return edges


# ------------------------------------------------------------------------------
# Stage steps
# ------------------------------------------------------------------------------

def stage_steps(data_pins, clock_pins, data_limit, clock_limit):
    """Clock-tap less data-tap delay change (s) from each flop pin pair to the next.

    data_pins and clock_pins hold STAGES + 1 edge arrays each: the taps of the
    cells ahead of the window first, then stages 0 to 3. A data edge is paired
    with the first edge of the next tap within data_limit, a clock edge within
    clock_limit, so a pin given out of order finds no pair and fails.
    """
    for name, pins in (("data", data_pins), ("clock", clock_pins)):
        if len(pins) != STAGES + 1:
            raise WindowError("%d %s pins given, %d needed" % (len(pins), name, STAGES + 1))
    data = [edge_array(pins, "data pin %d" % index) for index, pins in enumerate(data_pins)]
    clock = [edge_array(pins, "clock pin %d" % index) for index, pins in enumerate(clock_pins)]
    try:
        data_delays = [steps.cell_delay(data[k], data[k + 1], data_limit) for k in range(STAGES)]
        clock_delays = [steps.cell_delay(clock[k], clock[k + 1], clock_limit) for k in range(STAGES)]
    except steps.StepError as error:
        raise WindowError("pins do not pair: %s" % error)
    return np.array(clock_delays) - np.array(data_delays), np.array(data_delays), np.array(clock_delays)


def step_error(stage_steps_s, target=STEP_TARGET):
    """Largest distance (s) of any step from the target."""
    try:
        values = np.asarray(stage_steps_s, dtype=float).ravel()
    except (TypeError, ValueError):
        raise WindowError("steps are not numeric")
    if values.size == 0 or values.size % STAGES or not np.all(np.isfinite(values)):
        raise WindowError("%d steps given, a multiple of %d finite ones needed" % (values.size, STAGES))
    return float(np.max(np.abs(values - target)))


def clock_cell_delay(first, last, cells, after, spread_limit, needed=2):
    """Mean delay (s) of one clock cell from the rising edges of two clock pins cells apart.

    The edges pair in order from the start, since the chain starts from rest,
    so a chain slower than a period is read as such and not against the
    next edge. Only edges launched from after on count.
    """
    if cells < 1:
        raise WindowError("a clock cell delay needs one or more cells")
    times, delays = ordered_delays(first, last, spread_limit, "clock pin")
    read = delays[times >= after]
    if read.size < needed:
        raise WindowError("%d clock edges launched from %.4g s, %d needed" % (read.size, after, needed))
    return float(np.mean(read)) / cells


# ------------------------------------------------------------------------------
# Polarity gap at the flop d pins
# ------------------------------------------------------------------------------

def ordered_delays(reference, pin, spread_limit, name="d pin"):
    """Reference times and delays (s) of a pin's edges, the k-th paired with the k-th reference edge.

    The chain starts from rest and passes every transition, so edges of one
    polarity pair in order. A negative delay or a spread of spread_limit or
    more means an edge was lost or added.
    """
    reference, pin = edge_array(reference, "reference"), edge_array(pin, name)
    count = min(reference.size, pin.size)
    delays = pin[:count] - reference[:count]
    if np.any(delays <= 0) or np.ptp(delays) >= spread_limit:
        raise WindowError("%s edges do not pair with their reference: %s ps"
                          % (name, ", ".join("%.1f" % (delay * 1e12) for delay in delays)))
    return reference[:count], delays


def polarity_gap(rise_reference, fall_reference, rise_pin, fall_pin, start, stop, spread_limit, needed=2):
    """Mean falling less mean rising delay (s) to a d pin, over transitions launched from start to stop.

    The flop's clock edge is the same for both polarities, so the gap at the
    pin relative to its clock is the difference of the data delays alone.
    """
    means = []
    for reference, pin, name in ((rise_reference, rise_pin, "rising"), (fall_reference, fall_pin, "falling")):
        times, delays = ordered_delays(reference, pin, spread_limit)
        read = delays[(times >= start) & (times <= stop)]
        if read.size < needed:
            raise WindowError("%d %s transitions from %.4g to %.4g s, %d needed"
                              % (read.size, name, start, stop, needed))
        means.append(float(np.mean(read)))
    return means[1] - means[0]
