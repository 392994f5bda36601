#!/usr/bin/env python3
# ==============================================================================
# lock.py                   dll_lock windows, harmonics and a slip
# ==============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ormatch import lock, ngspice, waves  # noqa: E402


def main():
    bench = ngspice.Bench()
    counter = [0]
    for sign, label in ((-1, "early"), (1, "late")):
        print("acquire_%s_ps = %.1f" % (label, lock.acquire_window(bench, sign, counter) * 1e12))
    for sign, label in ((-1, "early"), (1, "late")):
        print("hold_%s_ps = %.1f" % (label, lock.hold_window(bench, sign, counter) * 1e12))
    for count, readings in lock.harmonics(bench, counter).items():
        print("harmonic_%d_locked_periods = %d" % (count, readings))
    first, drops = lock.slip_figures(lock.slip(bench, counter))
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
