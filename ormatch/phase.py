# ==============================================================================
# phase.py                   phase delay figures from edge times
# ==============================================================================
"""Edge pairing and code-delay figures of the clock variable delay."""

import numpy as np

from ormatch.waves import WaveformError

UI_PS = 800.0

# Range that a slip at a jitter peak needs (one UI, 0.5 UIpp and the loop
# term each side), above the 1.6 UI of the phase_range row.
RANGE_DESIGN_UI = 1.85


class MeasurementError(WaveformError):
    pass


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------



def first_gap(edges, period):
    """Index of the first edge that follows a missing clock pulse."""
    gaps = np.nonzero(np.diff(edges) > 1.5 * period)[0]
    if gaps.size == 0:
        raise MeasurementError("no missing pulse to align the edges on")
    return gaps[0] + 1


def paired_delays(inputs, outputs, period):
    """Delay of every input edge, aligned on a missing pulse in the input clock.

    The delay is longer than a clock period and the first pulses after start-up
    can be swallowed, so edges are counted from the first pulse gap on both
    sides. A lost or extra edge later on shifts the pairing by a whole period,
    which the jump test refuses.
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 3 or outputs.size < 3:
        raise MeasurementError("too few edges: %d in, %d out" % (inputs.size, outputs.size))
    inputs = inputs[first_gap(inputs, period):]
    outputs = outputs[first_gap(outputs, period):]
    count = min(inputs.size, outputs.size)
    if count < 2:
        raise MeasurementError("too few edges after the pulse gap")
    delays = outputs[:count] - inputs[:count]
    if np.any(delays <= 0):
        raise MeasurementError("an output edge precedes its input edge")
    jumps = np.abs(np.diff(delays))
    if np.any(jumps > period / 2):
        raise MeasurementError("edge pairing broken: delay jumps by %.0f ps" % (jumps.max() * 1e12))
    return inputs[:count], delays


def window_delay(launch, delays, start, end, settle):
    """Delay of the last edge launched a settling time after start that arrives by end."""
    launch = np.asarray(launch, dtype=float)
    delays = np.asarray(delays, dtype=float)
    valid = (launch >= start + settle) & (launch + delays <= end)
    if not np.any(valid):
        raise MeasurementError("no settled edge between %.3f and %.3f ns" % (start * 1e9, end * 1e9))
    return delays[np.nonzero(valid)[0][-1]]


def code_delays(launch, delays, bounds, settle):
    """Delay of every window between successive bounds (code changes)."""
    return np.array([window_delay(launch, delays, start, end, settle)
                     for start, end in zip(bounds[:-1], bounds[1:])])


def high_time(rising, falling, start, end, settle):
    """Output high time at one code, from settled edges between start and end.

    At the longest delays no whole output pulse fits in a code window, so the
    settled rising and falling delays are taken apart and added to the width
    of the input pulse that ends with the falling edge.
    """
    rise_delay = window_delay(*rising, start, end, settle)
    fall_launch = np.asarray(falling[0], dtype=float)
    fall_delay = np.asarray(falling[1], dtype=float)
    valid = (fall_launch >= start + settle) & (fall_launch + fall_delay <= end)
    if not np.any(valid):
        raise MeasurementError("no settled falling edge between %.3f and %.3f ns" % (start * 1e9, end * 1e9))
    index = np.nonzero(valid)[0][-1]
    rise_launch = np.asarray(rising[0], dtype=float)
    earlier = rise_launch[rise_launch < fall_launch[index]]
    if earlier.size == 0:
        raise MeasurementError("no input pulse ends at %.3f ns" % (fall_launch[index] * 1e9))
    return fall_launch[index] - earlier.max() + fall_delay[index] - rise_delay


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(delays_ps):
    """Range, step extremes and direction of a code-delay table in ps."""
    delays_ps = np.asarray(delays_ps, dtype=float)
    if delays_ps.ndim != 1 or delays_ps.size < 2:
        raise MeasurementError("need a delay for at least two codes")
    if not np.all(np.isfinite(delays_ps)):
        raise MeasurementError("a code delay is not finite")
    direction = 1 if delays_ps[-1] >= delays_ps[0] else -1
    steps = np.diff(delays_ps) * direction
    return {
        "range_ui": (delays_ps.max() - delays_ps.min()) / UI_PS,
        "step_max_ps": steps.max(),
        "step_min_ps": steps.min(),
        "direction": direction,
    }


def design_margins(figures_by_label):
    """Range less the design range at every label, and the label of the least."""
    if not figures_by_label:
        raise MeasurementError("no range to hold against the design range")
    margins = {}
    for label, values in figures_by_label.items():
        value = values.get("range_ui") if isinstance(values, dict) else None
        if value is None or not np.isfinite(value):
            raise MeasurementError("no finite range at %s" % label)
        margins[label] = float(value) - RANGE_DESIGN_UI
    least = min(margins, key=margins.get)
    return margins, least


# ------------------------------------------------------------------------------
# Settling after a code step
# ------------------------------------------------------------------------------

def settling(launch, delays_ps, step_at, tolerance_ps):
    """Delay before a code step, its last value, and the launch time after the step (ns)
    from which every edge lies within tolerance of the last value."""
    launch = np.asarray(launch, dtype=float)
    delays_ps = np.asarray(delays_ps, dtype=float)
    if launch.ndim != 1 or launch.shape != delays_ps.shape or launch.size < 4:
        raise MeasurementError("need at least four edges with a delay each")
    if not np.all(np.isfinite(delays_ps)):
        raise MeasurementError("an edge delay is not finite")
    arrived = launch + delays_ps * 1e-12 < step_at
    if not np.any(arrived):
        raise MeasurementError("no edge arrives before the code step")
    if launch[-1] <= step_at:
        raise MeasurementError("no edge launched after the code step")
    final = delays_ps[-1]
    off = np.nonzero(np.abs(delays_ps - final) > tolerance_ps)[0]
    if off.size and off[-1] >= launch.size - 2:
        raise MeasurementError("the delay has not settled within the run")
    first = launch[off[-1] + 1] if off.size else launch[0]
    return delays_ps[arrived][-1], final, max(first - step_at, 0.0) * 1e9
