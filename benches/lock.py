#!/usr/bin/env python3
# ==============================================================================
# lock.py                   dll_lock windows, harmonics and a slip
# ==============================================================================

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ormatch import lock, ngspice, waves  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ("dll_lock", "delay_cell", "dll_bias", "bias_gen", "tspc_flop")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS),
                        help="run outside signoff at this corner, in build/lock/CORNER")
    options = parser.parse_args()
    if options.corner:
        bench = ngspice.local_bench(options.corner, ROOT / "build" / "lock" / options.corner, CELLS)
    else:
        bench = ngspice.Bench()
    counter = [0]
    for sign, label in ((-1, "early"), (1, "late")):
        edge, miss, gaps = lock.acquire_window(bench, sign, counter)
        print("acquire_%s_ps = %.1f" % (label, edge * 1e12))
        print("acquire_%s_miss_ps = %.1f" % (label, miss * 1e12))
        print("acquire_%s_gaps = %d" % (label, gaps))
    for sign, label in ((-1, "early"), (1, "late")):
        print("hold_%s_ps = %.1f" % (label, lock.hold_window(bench, sign, counter) * 1e12))
    for sign, label in ((-1, "early"), (1, "late")):
        print("c4_%s_ps = %.1f" % (label, lock.quarter_window(bench, sign, counter) * 1e12))
    for count, readings in lock.harmonics(bench, counter).items():
        print("harmonic_%d_locked_periods = %d" % (count, readings))
    readings, offsets = lock.slip(bench, counter)
    first, drops = lock.slip_figures(readings)
    print("slip_offset_max_ps = %.1f" % (max(abs(offsets[lock.RAMP_FROM:])) * 1e12))
    print("slip_first_lock_period = %d" % first)
    print("slip_unlocked_periods = %d" % drops)
    print("runs = %d" % counter[0])
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waves.WaveformError) as error:
        print("lock bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
