#!/usr/bin/env python3
# ==============================================================================
# lane.py                    PRBS7 through channel and transistor lane
# ==============================================================================

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))


from ormatch import chain_decks, lane, lane_run, ngspice, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent


def report(values):
    for name, value in values.items():
        if isinstance(value, float):
            print("%s = %.6g" % (name, value))
        else:
            print("%s = %d" % (name, value))


def behavioural(folder):
    """Development lane on behavioural leaves at typical, without the tap probes."""
    bench = lane_run.LocalBench(folder, "tt")
    leaves = ROOT / "benches" / "behavioural" / "leaves.spice"
    bits, waves = lane_run.transient(bench, 4, 32, None, leaves=leaves, options="method=gear")
    report(lane_run.figures(bits, waves, bench.vdd, bench.folder / "eye.png"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", metavar="FOLDER",
                        help="run the behavioural development lane in FOLDER")
    arguments = parser.parse_args()
    if arguments.behavioural:
        behavioural(arguments.behavioural)
        return

    bench = ngspice.Bench()

    # Block measurements of this corner, printed before the lane runs so that
    # a lane that fails still shows them
    ctle_code, flatness = lane_run.ctle_rule(bench)
    phase_code = lane.PHASE_CODE
    report({"ctle_code": ctle_code, "ctle_flatness_db": float(flatness[ctle_code]),
            "phase_code": phase_code})
    vctl = chain_decks.lock_vctl(bench)[0]
    report({"lock_vctl": vctl})

    # Transistor lane
    plots = os.environ.get("ORMATCH_PLOTS")
    eye_png = pathlib.Path(plots) / ("eye_%s.png" % bench.corner) if plots else bench.folder / "eye.png"
    values = lane_run.run(bench, ctle_code, phase_code, vctl, eye_png)
    values["lane_cpu_s"] = values.pop("cpu_s")
    report(values)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waves.WaveformError, ValueError) as error:
        print("lane: %s" % error, file=sys.stderr)
        sys.exit(1)
    finally:
        print("cpu_s = %.6g" % ngspice.cpu_seconds())
