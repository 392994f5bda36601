#!/usr/bin/env python3
# ==============================================================================
# slip.py                   closed sampler through slips and dll_rst
# ==============================================================================
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ormatch import ngspice, slip, steps, waves  # noqa: E402
from ormatch import chain_decks as decks  # noqa: E402

PERIOD = decks.PERIOD
CELLS = ("bias_gen", "dll_bias", "delay_cell", "tap_cell", "tspc_flop", "dll_pfd", "dll_lock",
         "rt_buf", "rt_hold", "clk_div", "dll_cp", "window")


def swept_lock(bench):
    """Lock vctl from the sampler's own lock search."""
    vctl, points, delays = decks.lock_vctl(bench)
    for value, delay in zip(points, delays):
        print("sweep vctl = %.4f chain_periods = %.4f" % (value, delay / PERIOD), flush=True)
    return vctl


def chain_by_period(found):
    """Chain delay (s) of every c0 edge, from the c16 edge nearest two periods after it."""
    edges_of = found["edges_of"]
    c0, c16 = edges_of("cin_p", "rising"), edges_of("xs.c16p", "rising")
    rows = []
    for edge in c0[c0 > slip.FILL_END]:
        near = c16[np.abs(c16 - edge - 2 * PERIOD) < PERIOD / 2]
        if near.size:
            rows.append((edge, float(near[0] - edge)))
    return rows


def report(found):
    rows = chain_by_period(found)
    compared = {time: (error, vctl) for (time, error), vctl in zip(found["errors"], found["vctl"])}
    for index, (edge, delay) in enumerate(rows):
        change = delay - rows[index - 1][1] if index else 0.0
        error, vctl = compared.get(edge, (None, float("nan")))
        print("period %3d c0_ns = %7.3f chain_delay_ps = %.1f change_ps = %+.1f c16_c0_ps = %s vctl = %.4f"
              % (index, edge * 1e9, delay * 1e12, change * 1e12,
                 "none" if error is None else "%+.1f" % (error * 1e12), vctl))
    if len(rows) < 2:
        raise steps.StepError("fewer than two c0 edges with a c16 edge two periods later")
    changes = [abs(rows[index][1] - rows[index - 1][1]) for index in range(1, len(rows))]
    print("largest_chain_change_ps = %.2f" % (max(changes) * 1e12))
    for name in ("clk_word_min_ns", "clk_rt_min_ns", "c0_min_ns"):
        print("%s = %.4f" % (name, found[name]))
    print("dll_lock_low_after_settle = %d" % found["lock_low_after_fill"])


def report_words(found):
    """Every word against the PRBS7; returns the number of words that differ."""
    rows, times = found["word_rows"], found["word_times"]
    for row in rows:
        if row["kind"] != "ok":
            print("word %d at clk_rt %.3f ns (launch %d): %d of %d bits differ, %s"
                  % (row["word"], times[row["word"]] * 1e9, row["launch"], row["errors"],
                     row["checked"], row["kind"]))
    print("launch_offset = %d" % found["launch_offset"])
    print("words_checked = %d" % len(rows))
    print("bits_checked = %d" % sum(row["checked"] for row in rows))
    print("bit_errors = %d" % sum(row["errors"] for row in rows))
    for kind in ("wrong", "repeated", "lost"):
        print("words_%s = %d" % (kind, sum(row["kind"] == kind for row in rows)))
    return sum(row["kind"] != "ok" for row in rows)


def report_margins(found):
    setup, hold = slip.least(found["margins"], 0), slip.least(found["margins"], 1)
    print("setup_min_ps = %.1f (%s)" % (setup[1] * 1e12, setup[0]))
    print("hold_min_ps = %.1f (%s)" % (hold[1] * 1e12, hold[0]))
    for name, window in found["windows"].items():
        margins = slip.window_margins(found["edges_of"], window)
        setup, hold = slip.least(margins, 0), slip.least(margins, 1)
        print("%s setup_min_ps = %.1f (%s) hold_min_ps = %.1f (%s)"
              % (name, setup[1] * 1e12, setup[0], hold[1] * 1e12, hold[0]))


def report_steps(found):
    failed = []
    for name, window in found["windows"].items():
        try:
            result = slip.window_steps(found["edges_of"], window)
        except waves.WaveformError as error:
            failed.append("%s window: %s" % (name, error))
            continue
        print("%s steps_ps = %s" % (name, " ".join("%.1f" % (step * 1e12) for step in result["steps"])))
        print("%s step_min_ps = %.2f step_max_ps = %.2f span_ns = %.4f"
              % (name, result["step_min"] * 1e12, result["step_max"] * 1e12, result["span"] * 1e9))
    return failed


def main():
    parser = argparse.ArgumentParser(description="closed sampler through one-UI slips both ways and a dll_rst pulse")
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS), default="ss")
    parser.add_argument("--vctl", type=float, help="start at this lock vctl instead of sweeping")
    parser.add_argument("--measure-only", action="store_true", help="measure the slip.dat of the last run again")
    options = parser.parse_args()
    bench = ngspice.local_bench(options.corner, ROOT / "build" / "chain" / ("slip_%s" % options.corner), CELLS)
    try:
        if not options.measure_only:
            vctl = options.vctl if options.vctl is not None else swept_lock(bench)
            print("lock_vctl = %.5f" % vctl, flush=True)
            ngspice.run(slip.slip_deck(bench, vctl, ngspice.SOURCE_STEPPING))
        found = slip.measure(bench)
        report(found)
        wrong = report_words(found)
        report_margins(found)
        failed = report_steps(found)
    except (ngspice.SimulationError, waves.WaveformError) as error:
        print("slip bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
    print("cpu_s = %.1f" % ngspice.cpu_seconds())
    if wrong:
        failed.append("%d words differ from the PRBS7" % wrong)
    if failed:
        print("slip bench failed: %s" % "; ".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
