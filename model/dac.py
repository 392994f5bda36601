# ==============================================================================
# dac.py                    phase DAC law of the clock variable delay
# ==============================================================================

import numpy as np


def law(params, reversed_=False):
    """Settled c0 delay (ps) of every code, reversed when the DAC is wired backwards."""
    delays = list(params.dac_ps)
    return delays[::-1] if reversed_ else delays


def steps(delays):
    """Delay change (ps) from each code to the next, signed."""
    return np.diff(np.asarray(delays, dtype=float))


def steepest_code(delays):
    """Lower code of the largest step in magnitude."""
    return int(np.argmax(np.abs(steps(delays))))


def flattest_code(delays):
    """Lower code of the smallest step in magnitude."""
    return int(np.argmin(np.abs(steps(delays))))


def code_for_delay(delays, target):
    """Code whose settled delay lies closest to target (ps)."""
    return int(np.argmin(np.abs(np.asarray(delays, dtype=float) - target)))
