# ==============================================================================
# limiter.py                limiting buffer between CTLE and chain
# ==============================================================================
# The limiter passes the sign of the CTLE output, delayed. Its small-signal
# gain is a few hundred, so a few millivolts at its input drive the output
# rail to rail, and the model takes every zero crossing of the CTLE output as
# an edge. The gain is kept with the parameters so that this stays checked.


def delay_ps(params):
    return params.limiter_delay_ps


def full_swing_input_v(params):
    """Differential input (V) that gives the full output swing at the small-signal gain."""
    return params.limiter_swing_v / params.limiter_gain
