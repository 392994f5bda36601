# ==============================================================================
# cases.py                  crafted eyes for the code search cases
# ==============================================================================
# Extra crossing offsets (ps) of each CTLE code, for Link(spread=...). Every
# code that a case does not name gets a closed eye, so the search must choose
# between the named codes alone. DAC_CAL runs at code 4, which therefore
# always holds an eye that the calibration can follow.

import numpy as np

CLOSED_PS = 400.0


def _closed(rng, count):
    return rng.uniform(-CLOSED_PS, CLOSED_PS, count)


def tighter_by_50(code, rng, count):
    """Code 5 spreads 200 ps, code 4 spreads 250 ps; the search must take code 5."""
    if code == 5:
        return rng.uniform(-100.0, 100.0, count)
    if code == 4:
        return rng.uniform(-125.0, 125.0, count)
    return _closed(rng, count)


def bimodal_against_broad(code, rng, count):
    """Code 6: two tight groups 240 ps apart (120 ps rms, open eye); code 5: one broad
    group of 100 ps rms, about 620 ps over a thousand transitions; code 4, for the
    calibration, 300 ps wide and 87 ps rms.

    Ranked by rms the broad code would win; by extent the bimodal one must.
    """
    if code == 6:
        return np.where(rng.random(count) < 0.5, -120.0, 120.0) + rng.normal(0.0, 5.0, count)
    if code == 5:
        return rng.normal(0.0, 100.0, count)
    if code == 4:
        return rng.uniform(-150.0, 150.0, count)
    return _closed(rng, count)
