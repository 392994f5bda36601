# ==============================================================================
# pump.py                   charge-pump residue against a held vctl
# ==============================================================================
"""Charge per comparison, static phase offset and up to dn current ratio."""

import numpy as np

from ormatch.waves import WaveformError, checked


class PumpError(WaveformError):
    pass


def charge_per_period(time, current, period, start, count):
    """Mean charge (C) a period into the held node over count whole periods from start."""
    try:
        time, current = checked(time, current)
    except WaveformError as error:
        raise PumpError(str(error))
    if count < 1 or not period > 0:
        raise PumpError("needs one or more periods of positive length")
    stop = start + count * period
    if start < time[0] or stop > time[-1]:
        raise PumpError("the trace ends before %d periods from %.4g s" % (count, start))
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)) / count


def static_offset(charge, up, down):
    """c16 - c0 (s) at which the net charge of a comparison is zero.

    Excess up charge is cancelled by a dn pulse that much longer, so c16
    settles late by the charge over the mean pump current.
    """
    if not (up > 0 and down > 0):
        raise PumpError("pump currents must both be positive: up %.3g A, dn %.3g A" % (up, down))
    return charge / ((up + down) / 2)


def largest(values):
    """Key and value of the entry with the largest magnitude."""
    if not values:
        raise PumpError("no values to pick the largest from")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]
