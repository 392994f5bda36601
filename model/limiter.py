# ==============================================================================
# limiter.py                limiting buffer between CTLE and chain
# ==============================================================================
# The limiter passes the sign of the CTLE output, delayed. A pulse whose peak
# stays below the input that drives the output rail to rail is a runt, and
# the model drops both of its crossings.


def delay_ps(params):
    return params.limiter_delay_ps


def full_swing_input_v(params):
    """Differential input (V) that gives the full output swing at the small-signal gain."""
    return params.limiter_swing_v / params.limiter_gain
