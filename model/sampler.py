# ==============================================================================
# sampler.py                sixteen sampling steps of the chain
# ==============================================================================

import numpy as np

PERIOD_PS = 3200.0


def offsets(steps_ps, chain_scale=1.0):
    """Data-time offset (ps) of each of the sixteen samples from sample 0.

    Data and clock cells share one bias, so a chain off lock by a factor
    scales the fifteen inner steps alike, and the word boundary gap takes
    what is left of the period.
    """
    inner = np.asarray(steps_ps[:15], dtype=float) * chain_scale
    return np.concatenate(([0.0], np.cumsum(inner)))


def boundary_gap(steps_ps, chain_scale=1.0):
    return PERIOD_PS - float(np.sum(steps_ps[:15])) * chain_scale
