#!/usr/bin/env python3
# ==============================================================================
# phase.py                   variable delay over the 64 DAC codes
# ==============================================================================

import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np

from ormatch import ngspice
from ormatch import phase
from ormatch import phase_decks

CODES = range(64)
DUTY_CODES = (0, 32, 63)

# iref tolerance of the chip's bias block
SCALES = {"low": 0.95, "nom": 1.0, "high": 1.05}


def main():
    bench = ngspice.Bench()
    # duty, skew and supply come from full runs at the nominal iref alone
    full = [(SCALES["nom"], code) for code in DUTY_CODES]
    result = phase_decks.sweep(bench, CODES, SCALES.values(), full=full)

    figures = {}
    for label, scale in SCALES.items():
        delays = np.array([result[scale, code]["rise_p"] for code in CODES]) * 1e12
        figures[label] = phase.figures(delays)
        for code, delay in enumerate(delays):
            print("code_delay_%s_ps_%d = %.2f" % (label, code, delay))
        for code, step in enumerate(np.diff(delays) * figures[label]["direction"], start=1):
            print("code_step_%s_ps_%d = %.2f" % (label, code, step))

    # spec figures at the nominal iref, then each end of its tolerance
    nominal = figures["nom"]
    for name in ("range_ui", "step_max_ps", "step_min_ps"):
        print("%s = %.4f" % (name, nominal[name]))
    print("direction = %d" % nominal["direction"])
    for label in ("low", "high"):
        for name in ("range_ui", "step_max_ps", "step_min_ps"):
            print("%s_iref_%s = %.4f" % (name, label, figures[label][name]))
    margins, least = phase.design_margins(figures)
    print("range_design_ui = %.4f" % phase.RANGE_DESIGN_UI)
    print("range_design_margin_ui = %.4f" % margins["nom"])
    for label in ("low", "high"):
        print("range_design_margin_ui_iref_%s = %.4f" % (label, margins[label]))
    print("range_design_least_ui = %.4f" % margins[least])
    if len({figures[label]["direction"] for label in SCALES}) != 1:
        raise phase.MeasurementError("the DAC direction changes with iref")

    # duty cycle and skew from the measured pulses at nominal iref
    duty_error = 0.0
    for code in DUTY_CODES:
        values = result[1.0, code]
        duty_p = values["high_p"] / phase_decks.PERIOD * 100
        duty_n = (1 - values["low_n"] / phase_decks.PERIOD) * 100
        print("duty_pct_p_%d = %.2f" % (code, duty_p))
        print("duty_pct_n_%d = %.2f" % (code, duty_n))
        print("skew_ps_%d = %.2f" % (code, (values["rise_p"] - values["fall_n"]) * 1e12))
        duty_error = max(duty_error, abs(duty_p - 50), abs(duty_n - 50))
    print("duty_error_ps = %.2f" % (duty_error * phase_decks.PERIOD / 100 * 1e12))
    print("supply_ma = %.4f" % (result[1.0, 32]["supply"] * 1e3))

    # first period against the fifth, where the figures are read
    shifts = []
    for (scale, code), values in sorted(result.items()):
        if values["measured"]:
            shift = (values["rise_p"] - values["rise_p_early"]) * 1e12
            shifts.append(abs(shift))
            if scale == 1.0:
                print("code_early_ps_%d = %.2f" % (code, values["rise_p_early"] * 1e12))
    print("early_late_max_ps = %.2f" % max(shifts))
    print("measured_codes = %d" % sum(values["measured"] for values in result.values()))
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, phase.MeasurementError) as error:
        print("phase: %s" % error, file=sys.stderr)
        sys.exit(1)
