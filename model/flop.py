# ==============================================================================
# flop.py                   sampling flop aperture
# ==============================================================================
# A data edge of polarity p between clock - setup_p and clock + hold_p is not
# resolved. An edge counts as ahead of the clock when it comes before the
# middle of that window.

RISE, FALL = 1, 0


def decision_ps(params, polarity):
    setup, hold = params.flop["rise" if polarity == RISE else "fall"]
    return (hold - setup) / 2


def early_margin_ps(params, clock, crossing, polarity):
    """Time from an edge ahead of the clock to the start of the aperture (ps)."""
    setup, _ = params.flop["rise" if polarity == RISE else "fall"]
    return (clock - setup) - crossing


def late_margin_ps(params, clock, crossing, polarity):
    """Time from the end of the aperture to an edge after the clock (ps)."""
    _, hold = params.flop["rise" if polarity == RISE else "fall"]
    return crossing - (clock + hold)
