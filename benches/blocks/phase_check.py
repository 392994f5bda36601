#!/usr/bin/env python3
# ==============================================================================
# phase_check.py            interpolated phase codes against a full sweep
# ==============================================================================

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np
from scipy.interpolate import PchipInterpolator

from ormatch import ngspice, phase, phase_decks

CELLS = ["phase_dac", "phase_delay", "clkbuf", "bias_gen", "delay_cell", "tap_cell", "dll_bias"]


def main():
    parser = argparse.ArgumentParser(description="every code by transient against the interpolated anchors")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--folder", default=str(ROOT / "build" / "frontend" / "phase_check"))
    args = parser.parse_args()
    bench = ngspice.local_bench(args.corner, args.folder, CELLS)

    codes = list(range(64))
    result = phase_decks.sweep(bench, codes, (1.0,), every=True)
    full = np.array([result[1.0, code]["rise_p"] for code in codes]) * 1e12
    inverse = np.array([1.0 / result[1.0, code]["static"] for code in codes])

    # the interpolation of the phase bench, from its anchors alone
    chosen = [code for scale, code in phase_decks.anchors(codes, (1.0,))]
    order = np.argsort(inverse[chosen])
    curve = PchipInterpolator(inverse[chosen][order], full[chosen][order])
    interpolated = curve(inverse)

    error = interpolated - full
    steps_full = phase.figures(full)
    steps_interpolated = phase.figures(interpolated)
    print("corner = %s" % args.corner)
    print("delay_error_max_ps = %.3f" % np.abs(error).max())
    print("step_error_max_ps = %.3f" % np.abs(np.diff(error)).max())
    for name in ("range_ui", "step_max_ps", "step_min_ps"):
        print("%s_full = %.4f" % (name, steps_full[name]))
        print("%s_interpolated = %.4f" % (name, steps_interpolated[name]))
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, phase.MeasurementError) as error:
        print("phase_check: %s" % error, file=sys.stderr)
        sys.exit(1)
