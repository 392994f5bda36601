# ==============================================================================
# cases.py                  crafted eyes for the code search cases
# ==============================================================================
# Extra crossing offsets (ps) of each CTLE code, for Link(spread=...). Every
# code that a case does not name gets a closed eye, so the search must choose
# between the named codes alone. DAC_CAL runs at code 4, which therefore
# always holds an eye that the calibration can follow.
#
# The link adds these offsets to the channel's own crossing spread, so each
# case is sized for the total. CHANNEL_EXTENT_PS is the extent of the
# channel's own offsets (host15, nominal parameters, PRBS7, no random
# jitter); tests/test_model_cases.py measures it again and fails if it moves.

import numpy as np

CLOSED_PS = 400.0

CHANNEL_EXTENT_PS = {4: 71.0, 5: 80.0, 6: 92.0}


def _closed(rng, count):
    return rng.uniform(-CLOSED_PS, CLOSED_PS, count)


def _uniform_total(code, total_ps, rng, count):
    """Uniform offsets that give a total extent of total_ps with the channel's own."""
    half = (total_ps - CHANNEL_EXTENT_PS[code]) / 2
    return rng.uniform(-half, half, count)


def tighter_by_50(code, rng, count):
    """Code 5 spreads 175 ps, code 4 spreads 225 ps, each with the channel; the search must take code 5."""
    if code == 5:
        return _uniform_total(5, 175.0, rng, count)
    if code == 4:
        return _uniform_total(4, 225.0, rng, count)
    return _closed(rng, count)


def bimodal_against_broad(code, rng, count):
    """Code 6: two groups 80 ps apart, each as wide as the channel's own
    spread (about 170 ps in all and 51 ps rms, open eye); code 5: one broad
    group with long tails, about 43 ps rms and some 460 ps over a thousand
    transitions; code 4, for the calibration, 160 ps wide before the
    channel's 71 ps and 49 ps rms.

    Ranked by rms the broad code would win; by extent the bimodal one must.
    """
    if code == 6:
        return np.where(rng.random(count) < 0.5, -40.0, 40.0)
    if code == 5:
        return 22.0 * rng.standard_t(3.0, count)
    if code == 4:
        return rng.uniform(-80.0, 80.0, count)
    return _closed(rng, count)
