#!/usr/bin/env python3
# ==============================================================================
# flop.py                   tspc_flop setup, hold and clock to q
# ==============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ormatch import flop, ngspice, waves  # noqa: E402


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


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waves.WaveformError) as error:
        print("flop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
