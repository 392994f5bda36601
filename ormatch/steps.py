# ==============================================================================
# steps.py                  sampling steps from chain tap crossings
# ==============================================================================
"""Crossing times, stage increments and the sixteen sampling steps."""

import numpy as np

from ormatch.waves import WaveformError

STAGES = 16


class StepError(WaveformError):
    pass


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------



def period(edges, minimum=2):
    """Mean spacing (s) of one tap's edges of one direction."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < minimum + 1:
        raise StepError("%d edges are too few for a period" % edges.size)
    spacing = np.diff(edges)
    if np.ptp(spacing) > 0.05 * np.mean(spacing):
        raise StepError("edge spacing varies from %.4g to %.4g s" % (spacing.min(), spacing.max()))
    return float(np.mean(spacing))


# ------------------------------------------------------------------------------
# Cell delays
# ------------------------------------------------------------------------------

def cell_delay(upstream, downstream, limit, minimum=2):
    """Mean delay (s) from each upstream edge to the first downstream edge after it.

    Only pairs closer than limit (s) count, which must be below the edge
    spacing so that an edge is never paired with the one after its own.
    """
    upstream = np.asarray(upstream, dtype=float)
    downstream = np.asarray(downstream, dtype=float)
    if upstream.size == 0 or downstream.size == 0:
        raise StepError("a tap has no edges")
    after = np.searchsorted(downstream, upstream, side="right")
    valid = after < downstream.size
    delays = downstream[after[valid]] - upstream[valid]
    delays = delays[delays < limit]
    if delays.size < minimum:
        raise StepError("only %d edge pairs within %.3g s" % (delays.size, limit))
    return float(np.mean(delays))


def stage_increments(data_taps, clock_taps, data_limit, clock_limit):
    """Sixteen stage increments (s): clock cell delay less data cell delay.

    data_taps and clock_taps are seventeen edge arrays each, chain input
    first (din_p, c0) and then the p output of every stage.
    """
    for name, taps in (("data", data_taps), ("clock", clock_taps)):
        if len(taps) != STAGES + 1:
            raise StepError("%d %s taps given, %d needed" % (len(taps), name, STAGES + 1))
    data = [cell_delay(data_taps[k], data_taps[k + 1], data_limit) for k in range(STAGES)]
    clock = [cell_delay(clock_taps[k], clock_taps[k + 1], clock_limit) for k in range(STAGES)]
    return np.array(clock) - np.array(data), np.array(data), np.array(clock)


# ------------------------------------------------------------------------------
# Sampling steps
# ------------------------------------------------------------------------------

def sampling_steps(increments, clock_period):
    """Steps (s) between successive samples in data time, word boundary last.

    Step k (k = 1 to 15) runs from stage k to stage k + 1 and equals the
    increment of stage k + 1. Step 16 runs from stage 16 to stage 1 of the
    next word, one clock period later, so it is the period less the others.
    """
    increments = np.asarray(increments, dtype=float)
    if increments.shape != (STAGES,) or not np.all(np.isfinite(increments)):
        raise StepError("sixteen finite increments needed")
    if not np.isfinite(clock_period) or clock_period <= 0:
        raise StepError("clock period must be positive")
    inner = increments[1:]
    return np.append(inner, clock_period - inner.sum())


def summary(data_taps, clock_taps, clock_period, data_limit, clock_limit):
    """Steps, step_min, step_max and span (s) for one data edge direction."""
    increments, data, clock = stage_increments(data_taps, clock_taps, data_limit, clock_limit)
    steps = sampling_steps(increments, clock_period)
    return {"increments": increments, "data_delays": data, "clock_delays": clock,
            "steps": steps, "gap": steps[-1], "step_min": float(steps.min()),
            "step_max": float(steps.max()), "span": float(increments.sum())}


def worst(results, clock_period):
    """Worst of several directions: least step, greatest step, span farthest from the period."""
    if not results:
        raise StepError("no results to combine")
    spans = [result["span"] for result in results]
    far = max(range(len(spans)), key=lambda index: abs(spans[index] - clock_period))
    return {"step_min": min(result["step_min"] for result in results),
            "step_max": max(result["step_max"] for result in results),
            "span": spans[far]}


# ------------------------------------------------------------------------------
# Per-edge steps
# ------------------------------------------------------------------------------

def traced_edges(taps, limit, partial=False):
    """Times (s) of every edge of taps[0] at each tap, one row an edge, following each hop within limit.

    An edge whose next tap has no later edge at all ran past the end of the
    record. It is left out, or with partial kept with NaN at the taps it did
    not reach. One whose next tap has later edges, none within limit, fails,
    because a lost edge would otherwise shrink the spread.
    """
    taps = [np.sort(np.asarray(tap, dtype=float)) for tap in taps]
    if len(taps) < 2 or any(tap.size == 0 for tap in taps):
        raise StepError("every tap needs edges, and two taps at least")
    rows = []
    for first in taps[0]:
        row = [first]
        for index, tap in enumerate(taps[1:], start=1):
            later = tap[tap > row[-1]]
            if later.size == 0:
                row = row + [np.nan] * (len(taps) - len(row)) if partial else None
                break
            if later[0] - row[-1] >= limit:
                raise StepError("tap %d has no edge within %.3g s of %.4g s" % (index, limit, row[-1]))
            row.append(later[0])
        if row is not None:
            rows.append(row)
    if not rows:
        raise StepError("no edge reached the last tap")
    return np.array(rows)


def edge_steps(data_taps, clock_taps, clock_period, data_limit, clock_limit, start=-np.inf, stop=np.inf,
               reach=None):
    """Span and word-boundary step (s) of every data edge entering from start to stop.

    Each stage increment pairs the edge's own data cell delay with the delay
    of the clock edge that reaches that stage nearest to it, so the wander of
    the clock chain and of the data chain both show. That clock edge must lie
    within reach (s), half a period unless given. A data edge that passes a
    stage midway between two clock edges needs a little more.
    """
    reach = clock_period / 2 if reach is None else reach
    for name, taps in (("data", data_taps), ("clock", clock_taps)):
        if len(taps) != STAGES + 1:
            raise StepError("%d %s taps given, %d needed" % (len(taps), name, STAGES + 1))
    if not np.isfinite(clock_period) or clock_period <= 0:
        raise StepError("clock period must be positive")
    data = traced_edges(data_taps, data_limit)
    data = data[(data[:, 0] >= start) & (data[:, 0] <= stop)]
    if data.shape[0] < 2:
        raise StepError("%d data edges from %.4g to %.4g s, two needed" % (data.shape[0], start, stop))
    clock = traced_edges(clock_taps, clock_limit, partial=True)

    spans, boundaries = [], []
    for row in data:
        increments = []
        for k in range(1, STAGES + 1):
            distance = np.abs(clock[:, k] - row[k])
            if np.all(np.isnan(distance)):
                raise StepError("no clock edge reached tap %d" % k)
            nearest = int(np.nanargmin(distance))
            if distance[nearest] > reach:
                raise StepError("no clock edge within %.3g s of a data edge at tap %d" % (reach, k))
            increments.append((clock[nearest, k] - clock[nearest, k - 1]) - (row[k] - row[k - 1]))
        spans.append(sum(increments))
        boundaries.append(clock_period - sum(increments[1:]))
    return {"entries": data[:, 0], "spans": np.array(spans), "step16": np.array(boundaries)}


def spread(values):
    """Peak to peak of at least two values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise StepError("two finite values needed for a spread")
    return float(np.ptp(values))


# ------------------------------------------------------------------------------
# Skews of a held run
# ------------------------------------------------------------------------------

def launched(taps, limit, start, stop, least=1):
    """Times (s) at every tap of each edge of taps[0] that enters from start to stop, one row an edge.

    An edge that enters in that span and has not reached the last tap fails,
    because the mean would otherwise be taken over fewer edges.
    """
    rows = traced_edges(taps, limit, partial=True)
    rows = rows[(rows[:, 0] >= start) & (rows[:, 0] <= stop)]
    if rows.shape[0] < least:
        raise StepError("%d edges enter from %.4g to %.4g s, %d needed" % (rows.shape[0], start, stop, least))
    if not np.all(np.isfinite(rows)):
        raise StepError("an edge that entered from %.4g to %.4g s did not reach the last tap" % (start, stop))
    return rows


def pin_rows(rows, pins, limit):
    """rows with each stage's time replaced by the nearest edge of that stage's pin, within limit (s).

    pins holds one edge array for every stage (sixteen), and column 0 of rows
    (the chain input) is kept.
    """
    rows = np.asarray(rows, dtype=float)
    if len(pins) != rows.shape[1] - 1:
        raise StepError("%d pins given for %d stages" % (len(pins), rows.shape[1] - 1))
    found = rows.copy()
    for stage, pin in enumerate(pins, start=1):
        pin = np.asarray(pin, dtype=float)
        if pin.size == 0:
            raise StepError("pin %d has no edges" % stage)
        for index, time in enumerate(rows[:, stage]):
            nearest = pin[np.argmin(np.abs(pin - time))]
            if abs(nearest - time) >= limit:
                raise StepError("pin %d has no edge within %.3g s of %.4g s" % (stage, limit, time))
            found[index, stage] = nearest
    return found


def stage_skews(clock_rows, data_rows):
    """S_k (s) for k = 1 to 16: mean clock delay to stage k less mean data delay to stage k.

    Each row holds one edge's times from the chain input (column 0) to
    stage 16, so the chains' inputs need not be aligned.
    """
    clock_rows, data_rows = np.asarray(clock_rows, dtype=float), np.asarray(data_rows, dtype=float)
    for name, rows in (("clock", clock_rows), ("data", data_rows)):
        if rows.ndim != 2 or rows.shape[1] != STAGES + 1 or rows.shape[0] == 0:
            raise StepError("%s rows must hold %d taps" % (name, STAGES + 1))
    clock = np.mean(clock_rows[:, 1:] - clock_rows[:, :1], axis=0)
    data = np.mean(data_rows[:, 1:] - data_rows[:, :1], axis=0)
    return clock - data


def skew_steps(skews, clock_period):
    """Sixteen steps, word boundary last, with the span and the least and greatest inner step (s)."""
    skews = np.asarray(skews, dtype=float)
    if skews.shape != (STAGES,):
        raise StepError("sixteen skews needed")
    increments = np.diff(np.concatenate([[0.0], skews]))
    found = sampling_steps(increments, clock_period)
    return {"steps": found, "boundary": float(found[-1]), "span": float(skews[-1]),
            "inner_min": float(found[:-1].min()), "inner_max": float(found[:-1].max())}
