# ==============================================================================
# ber.py                    error-rate estimate from timing margins
# ==============================================================================
# Every recovered bit fails when the random jitter carries its nearest
# crossing on either side into the flop aperture, so its error probability is
# Q(early / sigma) + Q(late / sigma). A lost or repeated bit is an error on
# its own. The rate is an estimate for Gaussian random jitter of the stated
# sigma, with the deterministic jitter of the run, and never a count.

import dataclasses
import math

import numpy as np
from scipy.special import log_ndtr, logsumexp

LN10 = math.log(10.0)


class EstimateError(ValueError):
    pass


@dataclasses.dataclass
class Estimate:
    log10_rate:   float
    bits:         int
    slips:        int
    early_ps:     float
    late_ps:      float
    sigma_ps:     float


def _margins(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise EstimateError("%s margins are not numeric" % name)
    if array.ndim != 1 or array.size == 0:
        raise EstimateError("%s margins must be a non-empty list" % name)
    if np.any(np.isnan(array)):
        raise EstimateError("%s margins hold NaN" % name)
    return array


def log10_tail(margin_ps, sigma_ps):
    """log10 of Q(margin / sigma), elementwise."""
    return log_ndtr(-np.asarray(margin_ps, dtype=float) / sigma_ps) / LN10


def estimate(early_ps, late_ps, sigma_ps, slips=0):
    """Estimated error rate of the recovered bits with their early and late margins (ps)."""
    early = _margins("early", early_ps)
    late = _margins("late", late_ps)
    if early.shape != late.shape:
        raise EstimateError("%d early margins against %d late" % (early.size, late.size))
    if not sigma_ps > 0 or not math.isfinite(sigma_ps):
        raise EstimateError("random jitter sigma must be positive, not %r" % (sigma_ps,))
    if int(slips) != slips or slips < 0:
        raise EstimateError("slips must be a count")
    terms = np.concatenate([log10_tail(early, sigma_ps), log10_tail(late, sigma_ps)]) * LN10
    if slips:
        terms = np.append(terms, math.log(slips))
    rate = (logsumexp(terms) - math.log(early.size)) / LN10
    return Estimate(log10_rate=float(min(rate, 0.0)), bits=int(early.size), slips=int(slips),
                    early_ps=float(early.min()), late_ps=float(late.min()), sigma_ps=float(sigma_ps))


def worst(estimates):
    """The estimate with the highest rate; ties keep the first."""
    if not estimates:
        raise EstimateError("no estimate to compare")
    return max(estimates, key=lambda item: item.log10_rate)
