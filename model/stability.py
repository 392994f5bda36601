# ==============================================================================
# stability.py              phase loop stability and hunting
# ==============================================================================
# The loop integrates the phase error with d words of latency, so its
# characteristic polynomial is z^d (z - 1) + g. It is stable for
# 0 < g < 2 sin(pi / (4d + 2)), where the root reaches the unit circle at
# w = pi / (2d + 1). The detector is bang-bang: with a Gaussian spread of
# transition times its mean output is erf-shaped, so the small-signal gain is
# 1 / (sigma sqrt(2 pi)) per sample, and the loop hunts where the describing
# function of that curve times K meets the bound.

import argparse
import math
import sys

import numpy as np
from scipy import optimize, special

STEP_PS     = 200.0
UI_PS       = 800.0
WORD_S      = 6.4e-9
TABLE_ERROR = 0.2


class StabilityError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------------

def bound(latency):
    """Largest stable loop gain for d words of latency."""
    if int(latency) != latency or latency < 1:
        raise StabilityError("latency must be a whole number of words, at least 1: %r" % (latency,))
    return 2 * math.sin(math.pi / (4 * latency + 2))


def polynomial(latency, gain):
    """Coefficients of z^d (z - 1) + g, highest power first."""
    coefficients = np.zeros(int(latency) + 2)
    coefficients[0], coefficients[1], coefficients[-1] = 1.0, -1.0, gain
    return coefficients


def largest_root(latency, gain):
    return float(np.max(np.abs(np.roots(polynomial(latency, gain)))))


def numeric_bound(latency):
    """Gain at which the largest root of the polynomial reaches the unit circle."""
    return optimize.brentq(lambda g: largest_root(latency, g) - 1.0, 1e-6, 1.0, xtol=1e-12)


# ------------------------------------------------------------------------------
# Bang-bang detector
# ------------------------------------------------------------------------------

def detector_gain(spread_ps, step_ps=STEP_PS):
    """Small-signal gain of the bang-bang detector, per sample, at a transition spread (ps rms)."""
    if not spread_ps > 0:
        raise StabilityError("transition spread must be positive, not %r" % (spread_ps,))
    return step_ps / (spread_ps * math.sqrt(2 * math.pi))


def mean_error(offset, spread):
    """Mean detector output (samples) for a phase offset and spread, both in samples."""
    return 0.5 * special.erf(offset / (spread * math.sqrt(2)))


def describing_gain(amplitude, spread):
    """First-harmonic gain of the detector for a sine of the given amplitude (samples)."""
    # the integrand is periodic, so a plain sum over the period converges fast
    theta = np.linspace(0.0, 2 * math.pi, 4096, endpoint=False)
    return float(2 * np.mean(mean_error(amplitude * np.sin(theta), spread) * np.sin(theta)) / amplitude)


def hunting_ps(latency, gain, spread_ps, step_ps=STEP_PS):
    """Amplitude (ps) of the limit cycle, zero when the small-signal loop is stable."""
    spread = spread_ps / step_ps
    limit = bound(latency)
    if gain * detector_gain(spread_ps, step_ps) <= limit:
        return 0.0
    low, high = 1e-6 * spread, 1e3 * spread + 10.0
    amplitude = optimize.brentq(lambda a: gain * describing_gain(a, spread) - limit, low, high,
                                xtol=1e-9)
    return amplitude * step_ps


def slew_ps_per_word(gain, step_ps=STEP_PS):
    return gain * 0.5 * step_ps


def low_table_slew_ps_per_word(gain, step_ps=STEP_PS):
    """Slew with the calibration table's steps the most they may be too short."""
    return slew_ps_per_word(gain * (1 - TABLE_ERROR), step_ps)


def jitter_slope_ps_per_word(ui_pp=0.5, hertz=1e6):
    return math.pi * ui_pp * UI_PS * hertz * WORD_S


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def summary(latency, gain, spread_ps, code_steps_ps=None, step_ps=STEP_PS):
    """Figures of the loop; code_steps_ps names DAC steps (ps a code) to evaluate the loop at."""
    limit = bound(latency)
    detector = detector_gain(spread_ps, step_ps)
    slew = slew_ps_per_word(gain, step_ps)
    slope = jitter_slope_ps_per_word()
    result = {
        "latency_words": latency,
        "loop_gain": gain,
        "bound": limit,
        "gain_over_bound": gain / limit,
        "spread_ps": spread_ps,
        "detector_gain": detector,
        "effective_gain": gain * detector,
        "effective_over_bound": gain * detector / limit,
        "hunting_ps": hunting_ps(latency, gain, spread_ps, step_ps),
        "slew_ps_per_word": slew,
        "low_table_slew_ps_per_word": low_table_slew_ps_per_word(gain, step_ps),
        "jitter_slope_ps_per_word": slope,
        "tracking_ps": (slew + slope) * latency,
    }
    # The calibration table holds whole codes, so a table step can be off by
    # up to one DAC step, which scales K, and the code dithers by one step.
    for name, code_step in (code_steps_ps or {}).items():
        local = gain * (1 + abs(code_step) / step_ps)
        result["effective_gain_%s" % name] = local * detector
        result["effective_over_bound_%s" % name] = local * detector / limit
        result["hunting_ps_%s" % name] = hunting_ps(latency, local, spread_ps, step_ps) + abs(code_step) / 2
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.stability")
    parser.add_argument("--latency", type=int, help="loop latency d in words")
    parser.add_argument("--rtl", metavar="FOLDER", help="take d from the RTL, built in FOLDER")
    parser.add_argument("--gain", type=float, default=0.125, help="loop gain K in sample steps, unless --rtl")
    parser.add_argument("--spread-ps", type=float, default=20.0, help="transition spread, ps rms")
    parser.add_argument("--params", help="model parameters, for the steepest and flattest DAC codes")
    arguments = parser.parse_args(argv)

    latency = arguments.latency
    if arguments.rtl:
        from ormatch import training
        if not arguments.params:
            parser.error("--rtl needs --params")
        result = training.train(arguments.params, arguments.rtl)
        latency = result["latency_words"]
        settings = training.parameters()
        arguments.gain = settings["GAIN_NUMERATOR"] / 2 ** settings["GAIN_SHIFT"]
        print("loop source: rtl")
    if latency is None:
        parser.error("give --latency or --rtl")

    steps = None
    if arguments.params:
        from model import dac
        from model.params import Params
        delays = dac.law(Params.load(arguments.params))
        moves = dac.steps(delays)
        steep, flat = dac.steepest_code(delays), dac.flattest_code(delays)
        steps = {"steepest": moves[steep], "flattest": moves[flat]}
        print("steepest_code = %d" % steep)
        print("flattest_code = %d" % flat)
    for name, value in summary(latency, arguments.gain, arguments.spread_ps, steps).items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
