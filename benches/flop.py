#!/usr/bin/env python3
# ==============================================================================
# flop.py                   tspc_flop setup, hold and clock to q
# ==============================================================================

import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ormatch import flop, ngspice, waves  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ("tspc_flop", "delay_cell", "tap_cell", "dll_bias", "bias_gen")


def main():
    bench = ngspice.Bench()
    figures = flop.aperture(bench)
    for label in ("rise", "fall"):
        print("setup_%s_ps = %.1f" % (label, figures["setup_" + label] * 1e12))
        print("hold_%s_ps = %.1f" % (label, figures["hold_" + label] * 1e12))
        print("clock_q_%s_ps = %.1f" % (label, figures["clock_q_" + label] * 1e12))
    print("setup_ps = %.1f" % (figures["setup"] * 1e12))
    print("hold_ps = %.1f" % (figures["hold"] * 1e12))
    print("aperture_ps = %.1f" % (figures["aperture"] * 1e12))
    print("decision_centre_ps = %.1f" % (flop.decision_centre(figures) * 1e12))
    print("clock_q_ps = %.1f" % (max(figures["clock_q_rise"], figures["clock_q_fall"]) * 1e12))
    print("cell_ps = %.1f" % (figures["cell"] * 1e12))
    print("clock_edge_ps = %.1f" % (figures["clock_edge"] * 1e12))
    print("vctl = %.4f" % figures["vctl"])
    print("runs = %d" % figures["runs"])

    timing = flop.retimer(bench, figures)
    for source, name, _, _ in flop.RETIMER_PAIRS:
        print("setup_slack_%s_ps = %.1f" % (name, timing["setup_slack_" + name] * 1e12))
        print("hold_slack_%s_ps = %.1f" % (name, timing["hold_slack_" + name] * 1e12))
    names = [pair[1] for pair in flop.RETIMER_PAIRS]
    print("setup_slack_min_ps = %.1f" % (min(timing["setup_slack_" + name] for name in names) * 1e12))
    print("hold_slack_min_ps = %.1f" % (min(timing["hold_slack_" + name] for name in names) * 1e12))
    print("rt_buf_ps = %.1f" % (timing["rt_buf"] * 1e12))
    print("half_cell_ps = %.1f" % (timing["half_cell"] * 1e12))
    print("clk_rt_edge_ps = %.1f" % (timing["clk_rt_edge"] * 1e12))
    print("word_period_min_ns = %.4f" % (timing["word_period_min"] * 1e9))
    print("word_period_max_ns = %.4f" % (timing["word_period_max"] * 1e9))
    print("word_high_min_ns = %.4f" % (timing["word_high_min"] * 1e9))
    print("word_delay_ps = %.1f" % (timing["word_delay_max"] * 1e12))
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


# ------------------------------------------------------------------------------
# Aperture over mismatch seeds, outside signoff
# ------------------------------------------------------------------------------

def seed_aperture(corner, seed):
    """Setup plus hold and decision centre (s) of one mismatch seed."""
    folder = ROOT / "build" / "flop" / ("mismatch_%s_%02d" % (corner, seed))
    bench = ngspice.local_bench(corner, folder, CELLS, ngspice.local_header(corner, seed=seed))
    figures = flop.aperture(bench)
    return figures["aperture"], flop.decision_centre(figures)


def spread(values):
    """Mean, sigma and mean plus three sigma of two or more finite values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise flop.FlopError("the spread needs two or more finite values, got %s" % values.tolist())
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, mean + 3 * sigma


def mismatch(corner, seeds, jobs):
    apertures, centres = [], []
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(seed_aperture, corner, seed) for seed in range(1, seeds + 1)]
        for seed, run in enumerate(runs, start=1):
            aperture, centre = run.result()
            apertures.append(aperture)
            centres.append(centre)
            print("seed %d aperture_ps = %.2f centre_ps = %.2f" % (seed, aperture * 1e12, centre * 1e12),
                  flush=True)
    for name, values in (("aperture", apertures), ("centre", centres)):
        mean, sigma, high = spread(values)
        print("%s_%s_mean_ps = %.2f" % (corner, name, mean * 1e12))
        print("%s_%s_sigma_ps = %.2f" % (corner, name, sigma * 1e12))
        print("%s_%s_mean_3sigma_ps = %.2f" % (corner, name, high * 1e12))

    # the workers have ended here, so their ngspice runs count among the children
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--mismatch", type=int, metavar="SEEDS",
                        help="aperture only, this many fixed mismatch seeds, outside signoff")
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS), default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    try:
        if options.mismatch:
            mismatch(options.corner, options.mismatch, options.jobs)
        else:
            main()
    except (ngspice.SimulationError, waves.WaveformError) as error:
        print("flop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
