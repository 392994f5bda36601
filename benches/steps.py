#!/usr/bin/env python3
# ==============================================================================
# steps.py                  sampling steps of four windows, schematic DLL
# ==============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ormatch import ngspice, waves  # noqa: E402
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
    print("sweep_cpu_s = %.1f" % ngspice.cpu_seconds())

    found = decks.locked_steps(bench, vctl, points, delays)
    print("closed_vctl = %.4f" % found["vctl_start"])
    print("held_error_ps = %.2f" % found["held_error_ps"])
    for direction, result in found["results"].items():
        for k, step in enumerate(result["steps"], start=1):
            print("step_%s_%02d_ps = %.2f" % (direction, k, step * 1e12))
        print("gap_%s_ps = %.2f" % (direction, result["gap"] * 1e12))
        print("span_%s_ns = %.4f" % (direction, result["span"] * 1e9))
    print("period_ns = %.4f" % (found["period"] * 1e9))
    print("fill_drift_mv = %.3f" % found["fill_drift_mv"])
    print("settled_after_ns = %.3f" % (found["settled_after"] * 1e9))
    print("c16_error_ps = %.2f" % found["c16_error_ps"])
    print("c16_wander_ps = %.2f" % found["c16_wander_ps"])
    print("vctl_final = %.4f" % found["vctl_final"])
    print("vctl_drift_mv = %.2f" % ((found["vctl_final"] - vctl) * 1e3))
    print("vbn_ripple_mv = %.2f" % found["vbn_ripple_mv"])
    print("vbp_ripple_mv = %.2f" % found["vbp_ripple_mv"])
    print("lock_high_fraction = %.3f" % found["lock_high_fraction"])
    print("retimer_setup_ps = %.1f" % found["setup_ps"])
    print("retimer_hold_ps = %.1f" % found["hold_ps"])
    print("step_min_ps = %.2f" % found["step_min_ps"])
    print("step_max_ps = %.2f" % found["step_max_ps"])
    print("span_ns = %.4f" % found["span_worst_ns"])
    print("closed_runs = %d" % found["closed_runs"])
    print("closed_op_s = %.1f" % found["closed_op_s"])
    print("closed_cpu_s = %.1f" % found["cpu_s"])
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waves.WaveformError) as error:
        print("steps bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
