#!/usr/bin/env python3
# ==============================================================================
# steps.py                  sampling steps of the receiver at lock
# ==============================================================================

import argparse
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ormatch import flop, ngspice, tap_gap, waves  # noqa: E402
from ormatch import chain_decks as decks  # noqa: E402
from ormatch import receiver_steps as rx  # noqa: E402

CONFIG = ROOT / "signoff" / "ormatch.toml"

# ------------------------------------------------------------------------------
# Steps of the receiver at lock
# ------------------------------------------------------------------------------

def search_figures(found):
    for index, (point, delay) in enumerate(zip(found["points"], found["delays"])):
        print("search_vctl_%d = %.4f" % (index, point))
        print("search_periods_%d = %.4f" % (index, delay / decks.PERIOD))
        print("search_op_start_%d = %d" % (index, found["starts"][index]))
    print("lock_guess_vctl = %.5f" % found["guess"])
    print("search_cpu_s = %.1f" % found["search_cpu_s"])
    for index, run in enumerate(found["held"]):
        print("held_vctl_%d = %.5f" % (index, run["vctl"]))
        print("held_error_%d_ps = %.2f" % (index, run["error"] * 1e12))
        print("held_clock_edges_%d = %d" % (index, run["clock_edges"]))
        print("held_cpu_%d_s = %.1f" % (index, run["cpu_s"]))
        print("held_op_%d_s = %.1f" % (index, run["op_s"]))
        print("held_op_start_%d = %d" % (index, run["start"]))
    low, high = found["pair"]
    print("lock between %s (%.5f V, %+.2f ps) and %s (%.5f V, %+.2f ps)"
          % (low["name"], low["vctl"], low["error"] * 1e12, high["name"], high["vctl"], high["error"] * 1e12))
    print("lock_vctl = %.5f" % found["vctl"])
    print("lock_bracket_mv = %.2f" % ((high["vctl"] - low["vctl"]) * 1e3))


def lock_figures(found):
    """Steps at lock, at the stage outputs and at the flop pins, each polarity apart."""
    figures = found["figures"]
    for direction in ("rise", "fall"):
        for place, prefix in (("outputs", ""), ("pins", "pin_")):
            key = "%s_%s_" % (place, direction)
            for k in range(1, 17):
                print("%sstep_%s_%02d_ps = %.2f" % (prefix, direction, k, figures[key + "step%02d" % k] * 1e12))
            print("%sspan_%s_ns = %.4f" % (prefix, direction, figures[key + "span"] * 1e9))
            print("%sboundary_step_%s_ps = %.2f" % (prefix, direction, figures[key + "boundary"] * 1e12))
            print("%sinner_step_min_%s_ps = %.2f" % (prefix, direction, figures[key + "inner_min"] * 1e12))
            print("%sinner_step_max_%s_ps = %.2f" % (prefix, direction, figures[key + "inner_max"] * 1e12))
        print("data_cells_2_16_%s_ns = %.4f" % (direction, figures["data_inner_%s" % direction] * 1e9))
    print("clock_cells_2_16_ns = %.4f" % (figures["clock_inner_rise"] * 1e9))
    print("clock_cell_1_ps = %.2f" % (figures["clock_first_rise"] * 1e12))

    # one name for both polarities, so that the word-boundary row judges each
    for place, prefix in (("outputs", ""), ("pins", "pin_")):
        for direction in ("rise", "fall"):
            print("%sboundary_step_ps = %.2f" % (prefix, figures["%s_%s_boundary" % (place, direction)] * 1e12))

    outputs = [figures["outputs_%s_step%02d" % (direction, k)]
               for direction in ("rise", "fall") for k in range(1, 17)]
    spans = [figures["outputs_%s_span" % direction] for direction in ("rise", "fall")]
    print("step_min_ps = %.2f" % (min(outputs) * 1e12))
    print("step_max_ps = %.2f" % (max(outputs) * 1e12))
    print("span_ns = %.4f" % (max(spans, key=lambda span: abs(span - found["period"])) * 1e9))


def nearest_figures(found):
    """Figures that are not taken to lock, read at the held point nearest it."""
    nearest, details = found["nearest"], found["details"]
    print("figures below from %s, the held point nearest lock (%.5f V, %+.2f ps)"
          % (nearest["name"], nearest["vctl"], nearest["error"] * 1e12))
    print("nearest_vctl = %.5f" % nearest["vctl"])
    print("nearest_error_ps = %.2f" % (nearest["error"] * 1e12))
    for direction, result in details["per_edge"].items():
        print("step16_spread_%s_ps = %.2f" % (direction, result["step16_spread"] * 1e12))
        print("span_spread_%s_ps = %.2f" % (direction, result["span_spread"] * 1e12))
        print("spread_edges_%s = %d" % (direction, result["edges"]))
    print("step16_spread_ps = %.2f" % (max(r["step16_spread"] for r in details["per_edge"].values()) * 1e12))
    print("span_spread_ps = %.2f" % (max(r["span_spread"] for r in details["per_edge"].values()) * 1e12))
    half_cells(details["half_cells"])
    print("c0_spacing_ns = %.4f" % (nearest["spacing"] * 1e9))
    for index, error in enumerate(nearest["errors"]):
        print("c16_c0_%02d_ps = %.2f" % (index, error * 1e12))
        print("c16_c0_%02d_at_ns = %.3f" % (index, nearest["comparisons"][index] * 1e9))
    print("c16_wander_ps = %.2f" % (details["wander"] * 1e12))
    print("c16_wander_count = %d" % details["wander_count"])
    print("vbn_ripple_mv = %.2f" % (details["ripple"]["vbn"] * 1e3))
    print("vbp_ripple_mv = %.2f" % (details["ripple"]["vbp"] * 1e3))
    print("lock_high_fraction = %.3f" % details["lock_high_fraction"])
    margins = details["margins"]
    if isinstance(margins, str):
        print("retimer margins not read: %s" % margins)
        return
    setup_flop = min(margins, key=lambda output: margins[output][0])
    hold_flop = min(margins, key=lambda output: margins[output][1])
    print("retimer_flops = %d" % len(margins))
    print("retimer_setup_ps = %.1f" % (margins[setup_flop][0] * 1e12))
    print("retimer_hold_ps = %.1f" % (margins[hold_flop][1] * 1e12))
    print("retimer least setup at %s, least hold at %s" % (setup_flop, hold_flop))


def half_cells(found):
    for window, result in found.items():
        for k, delay in enumerate(result["halves"]):
            print("half_cell_w%d_%d_ps = %.2f" % (window, k, delay * 1e12))
        print("cmid_tap_w%d_ps = %.2f" % (window, result["cmid"] * 1e12))


def check_lock(bench, found, step):
    """A held run at the interpolated lock vctl, against the interpolated figures."""
    run = rx.held_point(bench, "at_lock", found["vctl"], rx.receiver_variant(), found["nodes"], step)
    print("check_vctl = %.5f" % run["vctl"])
    print("check_error_ps = %.2f" % (run["error"] * 1e12))
    print("check_cpu_s = %.1f" % run["cpu_s"])
    figures, held = found["figures"], rx.lock_figures(run)
    names = [name for name in figures if name.startswith(("outputs_", "pins_"))]
    differences = {name: held[name] - figures[name] for name in names}
    for name in names:
        print("check_%s_ps = %+.2f" % (name, differences[name] * 1e12))
    worst = max(names, key=lambda name: abs(differences[name]))
    print("check_worst_ps = %+.2f" % (differences[worst] * 1e12))
    print("check worst difference at %s" % worst)


def local(corner, seed, step):
    """A bench folder outside signoff, with the kit's mismatch libraries where a seed is given."""
    name = "steps_%s%s%s" % (corner, "" if seed is None else "_seed%d" % seed,
                             "" if step == rx.TIME_STEP else "_step%s" % step)
    header = None if seed is None else ngspice.local_header(corner, seed=seed)
    return ngspice.local_bench(corner, ROOT / "build" / "chain" / name, bench_cells(), header=header)


def like(source, step):
    """A bench folder outside signoff with the header and cells of an earlier signoff run, so the same draws."""
    source = pathlib.Path(source).resolve()
    texts = {}
    for name in ("header.spice", "cells.spice"):
        if not (source / name).is_file():
            raise ngspice.SimulationError("%s holds no %s of a signoff run" % (source, name))
        texts[name] = (source / name).read_text()
    settings = {}
    for line in texts["header.spice"].splitlines():
        words = line.replace("=", " ").split()
        if words[:1] == [".temp"]:
            settings["temp"] = words[1]
        elif words[:2] == [".param", "vdd"]:
            settings["vdd"] = words[2]
    if set(settings) != {"temp", "vdd"}:
        raise ngspice.SimulationError("%s/header.spice gives no .temp or vdd" % source)
    suffix = "" if step == rx.TIME_STEP else "_step%s" % step
    folder = ROOT / "build" / "chain" / ("steps_like_%s%s" % (source.name, suffix))
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / name).write_text(text)
    return ngspice.Bench(dict(SIGNOFF_HEADER=str(folder / "header.spice"),
                              SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                              SIGNOFF_CORNER=source.name, SIGNOFF_VDD=settings["vdd"],
                              SIGNOFF_TEMP=settings["temp"]))


def main(bench, step=rx.TIME_STEP, verify=False):
    found = rx.locked(bench, step)
    search_figures(found)
    lock_figures(found)
    nearest_figures(found)
    print("steps_cpu_s = %.1f" % ngspice.cpu_seconds(), flush=True)
    taps(bench, found)
    if verify:
        check_lock(bench, found, step)
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


# ------------------------------------------------------------------------------
# Decision gap and tap latency of this sample
# ------------------------------------------------------------------------------

def taps(bench, found):
    """Pin gaps and tap latencies of the held point nearest lock, and the setup of one flop of this sample.

    The held runs keep their 20 ps maximum step, because a 5 ps deck of the
    whole receiver costs about four times as much. The flop decks hold their
    own devices, biased at the lock vctl, so they give one flop of the seed
    and not the sixteen of the sampler.
    """
    before = ngspice.cpu_seconds()
    path = bench.folder / ("%s.dat" % found["nearest"]["name"])
    readings = rx.tap_readings(path, found["nodes"], bench.vdd)
    setup = flop.setup_gap(bench, found["vctl"])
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
    parser.add_argument("--local", action="store_true",
                        help="the steps at lock outside signoff, in build/chain")
    parser.add_argument("--seed", type=int, help="mismatch seed of a --local run")
    parser.add_argument("--like", help="with --local, the header and cells of this signoff run folder")
    parser.add_argument("--step", default=rx.TIME_STEP, help="maximum time step of a --local run")
    parser.add_argument("--verify", action="store_true",
                        help="with --local, a further held run at the interpolated lock vctl")
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS), default="tt")
    options = parser.parse_args()
    if options.settle < 0 or (options.settle and not options.wander):
        parser.error("--settle takes periods of the wander run, zero or more")
    if not options.local and (options.seed is not None or options.like or options.verify
                              or options.step != rx.TIME_STEP):
        parser.error("--seed, --like, --step and --verify take --local")
    if options.like and options.seed is not None:
        parser.error("--like brings its own seed")
    try:
        if options.wander:
            held(options.corner, options.settle)
        elif options.local:
            bench = (like(options.like, options.step) if options.like else
                     local(options.corner, options.seed, options.step))
            main(bench, options.step, options.verify)
        else:
            main(ngspice.Bench())
    except (ngspice.SimulationError, waves.WaveformError) as error:
        print("steps bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
