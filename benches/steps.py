#!/usr/bin/env python3
# ==============================================================================
# steps.py                  sampling steps of four windows, schematic DLL
# ==============================================================================

import argparse
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ormatch import flop, ngspice, tap_gap, waves  # noqa: E402
from ormatch import chain_decks as decks  # noqa: E402

CONFIG = ROOT / "signoff" / "ormatch.toml"

# ------------------------------------------------------------------------------
# Steps at the swept lock point
# ------------------------------------------------------------------------------


def search(bench):
    vctl, points, delays = decks.lock_vctl(bench)
    for index, (point, delay) in enumerate(zip(points, delays)):
        print("sweep_vctl_%d = %.4f" % (index, point))
        print("sweep_periods_%d = %.4f" % (index, delay / decks.PERIOD))
    print("lock_vctl = %.4f" % vctl)
    print("sweep_cpu_s = %.1f" % ngspice.cpu_seconds(), flush=True)
    return vctl, points, delays


def comparisons(errors):
    for index, (time, error) in enumerate(errors):
        print("c16_c0_%02d_ps = %.2f" % (index, error * 1e12))
        print("c16_c0_%02d_at_ns = %.3f" % (index, time * 1e9))


def main():
    bench = ngspice.Bench()
    vctl, points, delays = search(bench)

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
    comparisons(found["errors"])
    print("c16_wander_ps = %.2f" % found["c16_wander_ps"])
    print("c16_wander_count = %d" % found["c16_wander_count"])
    print("vctl_final = %.4f" % found["vctl_final"])
    print("vctl_drift_mv = %.2f" % ((found["vctl_final"] - vctl) * 1e3))
    print("vbn_ripple_mv = %.2f" % found["vbn_ripple_mv"])
    print("vbp_ripple_mv = %.2f" % found["vbp_ripple_mv"])
    print("lock_high_fraction = %.3f" % found["lock_high_fraction"])
    print("retimer_flops = %d" % found["retimer_flops"])
    print("retimer_setup_ps = %.1f" % found["setup_ps"])
    print("retimer_hold_ps = %.1f" % found["hold_ps"])
    print("retimer least setup at %s, least hold at %s" % (found["setup_flop"], found["hold_flop"]))
    print("step_min_ps = %.2f" % found["step_min_ps"])
    print("step_max_ps = %.2f" % found["step_max_ps"])
    print("span_ns = %.4f" % found["span_worst_ns"])
    print("closed_runs = %d" % found["closed_runs"])
    print("closed_op_s = %.1f" % found["closed_op_s"])
    print("closed_cpu_s = %.1f" % found["cpu_s"], flush=True)
    taps(bench, vctl, found["settled_at"])
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


# ------------------------------------------------------------------------------
# Decision gap and tap latency of this sample
# ------------------------------------------------------------------------------

def taps(bench, vctl, settled_at):
    """Pin gaps and tap latencies of the closed run, and the setup of one flop of this sample.

    The closed run keeps its 20 ps maximum step, because a 5 ps deck of the
    whole sampler costs about 170 CPU s a sample. The flop decks hold their
    own devices, so they give one flop of the seed and not the sixteen of
    the sampler.
    """
    before = ngspice.cpu_seconds()
    readings = tap_gap.read_taps(bench.folder / "closed.dat", bench.vdd, needed=None, after=settled_at)
    setup = flop.setup_gap(bench, vctl)
    decision = tap_gap.decision_gaps(readings["gaps"], setup["setup_rise"], setup["setup_fall"])
    for index, (decided, latency) in enumerate(zip(decision, readings["latencies"]), start=1):
        print("decision_gap_s%d_ps = %.2f" % (index, decided * 1e12))
        print("data_clock_latency_s%d_ps = %.2f" % (index, latency * 1e12))
    for name, values in (("fall_rise_gap", readings["gaps"]), ("decision_gap", decision),
                         ("data_clock_latency", readings["latencies"])):
        for key, value in tap_gap.tap_figures(values, name).items():
            print("%s = %.6g" % (key, value))
    print("gap_transitions = %d" % readings["transitions"])
    print("setup_fall_less_rise_ps = %.2f" % (setup["setup_fall_less_rise"] * 1e12))
    print("taps_cpu_s = %.1f" % (ngspice.cpu_seconds() - before), flush=True)


# ------------------------------------------------------------------------------
# Wander at a held vctl over a whole PRBS7
# ------------------------------------------------------------------------------

def bench_cells():
    """Leaf cells of the steps bench in the signoff configuration, so a new leaf is netlisted here too."""
    config = tomllib.loads(CONFIG.read_text())
    for entry in config.get("bench", []):
        if entry.get("name") == "steps" and entry.get("cell"):
            return entry["cell"]
    raise ngspice.SimulationError("%s gives no cells for the steps bench" % CONFIG)


def held(corner):
    bench = ngspice.local_bench(corner, ROOT / "build" / "chain" / ("wander_%s" % corner), bench_cells())
    vctl, _, _ = search(bench)
    errors = decks.held_wander(bench, vctl)
    comparisons(errors)
    peak, read = decks.wander(errors, count=decks.WANDER_COMPARISONS)
    print("wander_from_ns = %.3f" % (decks.WANDER_FROM * 1e9))
    print("wander_count = %d" % len(read))
    print("wander_mean_ps = %.2f" % (sum(read) / len(read) * 1e12))
    print("wander_pp_ps = %.2f" % (peak * 1e12))
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--wander", action="store_true",
                        help="c16 - c0 at the lock vctl, held, over a whole PRBS7, outside signoff")
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS), default="tt")
    options = parser.parse_args()
    try:
        if options.wander:
            held(options.corner)
        else:
            main()
    except (ngspice.SimulationError, waves.WaveformError) as error:
        print("steps bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
