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


def half_cells(found):
    for window, result in found.items():
        for k, delay in enumerate(result["halves"]):
            print("half_cell_w%d_%d_ps = %.2f" % (window, k, delay * 1e12))
        print("cmid_tap_w%d_ps = %.2f" % (window, result["cmid"] * 1e12))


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
    for direction, result in found["per_edge"].items():
        print("step16_spread_%s_ps = %.2f" % (direction, result["step16_spread"] * 1e12))
        print("span_spread_%s_ps = %.2f" % (direction, result["span_spread"] * 1e12))
        print("spread_edges_%s = %d" % (direction, result["edges"]))
    print("step16_spread_ps = %.2f" % (max(r["step16_spread"] for r in found["per_edge"].values()) * 1e12))
    print("span_spread_ps = %.2f" % (max(r["span_spread"] for r in found["per_edge"].values()) * 1e12))
    half_cells(found["half_cells"])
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
    """Cells of the steps bench in the signoff configuration, so a new leaf is netlisted here too.

    The drawn window comes as its extraction (ngspice.local_bench).
    """
    config = tomllib.loads(CONFIG.read_text())
    for entry in config.get("bench", []):
        if entry.get("name") == "steps" and entry.get("cell"):
            return entry["cell"]
    raise ngspice.SimulationError("%s gives no cells for the steps bench" % CONFIG)


def held(corner, settle=0):
    name = "wander_%s" % corner if not settle else "wander_%s_settle%d" % (corner, settle)
    bench = ngspice.local_bench(corner, ROOT / "build" / "chain" / name, bench_cells())
    vctl, _, _ = search(bench)
    start = decks.WANDER_FROM + settle * decks.PERIOD
    errors = decks.held_wander(bench, vctl, start=start)
    comparisons(errors)
    peak, read = decks.wander(errors, start=start, count=decks.WANDER_COMPARISONS)
    print("wander_from_ns = %.3f" % (start * 1e9))
    print("wander_count = %d" % len(read))
    print("wander_mean_ps = %.2f" % (sum(read) / len(read) * 1e12))
    print("wander_pp_ps = %.2f" % (peak * 1e12))

    details = decks.wander_details(bench, start=start)
    for direction in ("rise", "fall"):
        result = details[direction]
        print("step16_spread_%s_ps = %.2f" % (direction, result["step16_spread"] * 1e12))
        print("span_spread_%s_ps = %.2f" % (direction, result["span_spread"] * 1e12))
        print("spread_edges_%s = %d" % (direction, result["edges"]))
    print("step16_spread_ps = %.2f" % (max(details[d]["step16_spread"] for d in ("rise", "fall")) * 1e12))
    print("span_spread_ps = %.2f" % (max(details[d]["span_spread"] for d in ("rise", "fall")) * 1e12))
    for node, amplitude in details["amplitudes"].items():
        print("%s_pattern_mv = %.3f" % (node, amplitude * 1e3))
    print("wander_cpu_s = %.1f" % ngspice.cpu_seconds(), flush=True)

    # Data held over the same comparisons, so the mean shift is the data-density term of the lock
    # point. A shorter quiet read would sit inside the slow start of the bias.
    quiet = decks.held_wander(bench, vctl, start=start, data=False, name="quiet")
    _, still = decks.wander(quiet, start=start, count=decks.WANDER_COMPARISONS)
    running = sum(read) / len(read)
    held_mean = sum(still) / len(still)
    print("held_mean_running_ps = %.2f" % (running * 1e12))
    print("held_mean_quiet_ps = %.2f" % (held_mean * 1e12))
    print("held_mean_shift_ps = %.2f" % ((running - held_mean) * 1e12))
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--wander", action="store_true",
                        help="c16 - c0 at the lock vctl, held, over a whole PRBS7, outside signoff")
    parser.add_argument("--settle", type=int, default=0,
                        help="periods of held run ahead of the read, for a bias that starts slowly")
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS), default="tt")
    options = parser.parse_args()
    if options.settle < 0 or (options.settle and not options.wander):
        parser.error("--settle takes periods of the wander run, zero or more")
    try:
        if options.wander:
            held(options.corner, options.settle)
        else:
            main()
    except (ngspice.SimulationError, waves.WaveformError) as error:
        print("steps bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
