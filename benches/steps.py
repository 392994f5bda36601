#!/usr/bin/env python3
# ==============================================================================
# steps.py                  sampling steps of four windows, schematic DLL
# ==============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ormatch import ngspice, steps, waves  # noqa: E402
from ormatch import chain_decks as decks  # noqa: E402

# ------------------------------------------------------------------------------
# Steps at the swept lock point
# ------------------------------------------------------------------------------

def main():
    bench = ngspice.Bench()
    vctl, points, delays = decks.lock_vctl(bench)
    for index, (point, delay) in enumerate(zip(points, delays)):
        print("sweep_vctl_%d = %.4f" % (index, point))
        print("sweep_periods_%d = %.4f" % (index, delay / decks.PERIOD))
    print("lock_vctl = %.4f" % vctl)

    ngspice.run(decks.closed_deck(bench, vctl))
    results, period, final, lock, errors = decks.measure_closed(bench)
    combined = steps.worst(list(results.values()), period)
    for direction, result in results.items():
        for k, step in enumerate(result["steps"], start=1):
            print("step_%s_%02d_ps = %.2f" % (direction, k, step * 1e12))
        print("gap_%s_ps = %.2f" % (direction, result["gap"] * 1e12))
        print("span_%s_ns = %.4f" % (direction, result["span"] * 1e9))
    print("period_ns = %.4f" % (period * 1e9))
    print("phase_error_first_ps = %.2f" % (errors[0] * 1e12))
    print("phase_error_last_ps = %.2f" % (errors[-1] * 1e12))
    print("vctl_final = %.4f" % final)
    print("vctl_drift_mv = %.2f" % ((final - vctl) * 1e3))
    print("lock_high_fraction = %.3f" % float(np.mean(lock > bench.vdd / 2)))
    print("step_min_ps = %.2f" % (combined["step_min"] * 1e12))
    print("step_max_ps = %.2f" % (combined["step_max"] * 1e12))
    print("span_ns = %.4f" % (combined["span"] * 1e9))
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waves.WaveformError) as error:
        print("steps bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
