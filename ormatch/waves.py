# ==============================================================================
# waves.py                  level crossings of simulated waveforms
# ==============================================================================

import numpy as np


class WaveformError(ValueError):
    pass


EDGES = ("rising", "falling", "both")


def checked(time, values):
    """Time and values as arrays, with repeated time stamps merged."""
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError("a waveform is not numeric")
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise WaveformError("a waveform needs matching time and value arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError("a waveform holds NaN or inf")
    if np.any(np.diff(time) < 0):
        raise WaveformError("a waveform's time runs backwards")

    # wrdata prints time to a fixed number of digits, so two close points of a
    # long run can carry one time stamp. The first of them is kept.
    keep = np.concatenate(([True], np.diff(time) > 0))
    if np.count_nonzero(keep) < 2:
        raise WaveformError("a waveform holds fewer than two distinct time points")
    return time[keep], values[keep]


def crossings(time, values, level, edge="both"):
    """Linearly interpolated times at which values pass level on the given edge."""
    if edge not in EDGES:
        raise WaveformError("edge must be rising, falling or both, not %r" % (edge,))
    try:
        level = float(level)
    except (TypeError, ValueError):
        raise WaveformError("level is not a number")
    time, values = checked(time, values)

    above = values >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rising":
        index = index[above[index + 1]]
    elif edge == "falling":
        index = index[~above[index + 1]]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
