#!/usr/bin/env python3
# ==============================================================================
# phase_settling.py         variable delay after a DAC code step
# ==============================================================================

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np

from ormatch import ngspice, phase, phase_decks, waves
from benches.blocks.phase_check import CELLS

PERIOD = phase_decks.PERIOD
STEP_AT = 19.5e-9
STOP = 90e-9
STEPS = ((63, 0), (0, 63), (31, 32))
TOLERANCE_PS = 1.0

# A running clock, with the code lines stepped once between two rising edges.
CLOCK = "vclk  clksrc 0 pulse(0 {vdd} %g %g %g %g %g)"


def deck_body(vdd, start, end):
    circuit = phase_decks.circuit()
    lines = []
    for line in circuit.splitlines():
        if line.startswith("vclk "):
            line = CLOCK % (phase_decks.LAUNCH, phase_decks.EDGE, phase_decks.EDGE,
                            PERIOD / 2 - phase_decks.EDGE, PERIOD)
        elif line.startswith("vd") and " dc 0" in line:
            bit = int(line.split()[0][2:])
            old, new = vdd * ((start >> bit) & 1), vdd * ((end >> bit) & 1)
            line = "vd%d sd%d 0 pwl(0 %g %g %g %g %g)" % (bit, bit, old, STEP_AT, old,
                                                         STEP_AT + phase_decks.EDGE, new)
        lines.append(line)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "tran 10p %g 0 %g" % (STOP, phase_decks.MAX_STEP),
              "wrdata settling.txt v(inp) v(c0p)", ".endc"]
    return "\n".join(lines)


def settle(bench, start, end):
    """Delay of every rising edge, and the time from the code step to the last edge off by the tolerance."""
    deck = bench.deck("settling_%d_%d.sp" % (start, end), "variable delay after a code step",
                      deck_body(bench.vdd, start, end), levels=["clock_cell"])
    ngspice.run(deck)
    traces = ngspice.read_wrdata(bench.folder / "settling.txt", ["v(inp)", "v(c0p)"])
    level = bench.vdd / 2
    launch = waves.crossings(traces["time"], traces["v(inp)"], level, "rising")
    arrive = waves.crossings(traces["time"], traces["v(c0p)"], level, "rising")
    count = min(len(launch), len(arrive))
    if count < 12:
        raise ngspice.SimulationError("only %d edges through the line" % count)
    delays = (np.asarray(arrive[:count]) - np.asarray(launch[:count])) * 1e12
    if np.any(np.abs(np.diff(delays)) > PERIOD / 2 * 1e12):
        raise ngspice.SimulationError("edge pairing broken after the code step")
    try:
        before, final, settled = phase.settling(launch[:count], delays, STEP_AT, TOLERANCE_PS)
    except phase.MeasurementError as error:
        raise ngspice.SimulationError("step %d to %d: %s" % (start, end, error))
    return before, final, settled, delays


def main():
    parser = argparse.ArgumentParser(description="variable delay after a DAC code step")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--folder", default=str(ROOT / "build" / "frontend" / "phase_settling"))
    args = parser.parse_args()
    bench = ngspice.local_bench(args.corner, args.folder, CELLS)
    print("corner = %s" % args.corner)
    for start, end in STEPS:
        before, final, settled, delays = settle(bench, start, end)
        print("step %d to %d: delay %.1f -> %.1f ps, every edge launched %.2f ns or more after the step "
              "within %.0f ps of the last" % (start, end, before, final, settled, TOLERANCE_PS))
        print("settle_ns_%d_%d = %.2f" % (start, end, settled))
        print("  delay less the last, edge by edge from the step (ps): %s"
              % " ".join("%.1f" % value for value in delays[-int((STOP - STEP_AT) / PERIOD) + 2:] - final))
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waves.WaveformError) as error:
        print("phase_settling: %s" % error, file=sys.stderr)
        sys.exit(1)
