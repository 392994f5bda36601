#!/usr/bin/env python3
# ==============================================================================
# window_cell_delay.py      one clock cell of the window, drawn and schematic
# ==============================================================================

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ormatch import deck_parts, ngspice, waves  # noqa: E402

CELLS = ("tap_cell", "tspc_flop", "delay_cell", "dll_bias", "bias_gen")
PERIOD = 3.2e-9
EDGE = 60e-12
STOP = 4 * PERIOD
STEP = 5e-12
SETTLE = PERIOD

VIEWS = {
    "schematic": [ROOT / "spice" / "clock_cell.spice", ROOT / "spice" / "window.spice"],
    "extracted": [ROOT / "spice" / "clock_cell.spice", ROOT / "build" / "extracted" / "window.spice"],
}

BODY = """
%(stim_inv)s
%(bias)s
vck_p ck_p 0 pulse(0 {vdd} %(delay)g %(edge)g %(edge)g %(width)g %(period)g)
vck_n ck_n 0 pulse({vdd} 0 %(delay)g %(edge)g %(edge)g %(width)g %(period)g)
xick_p ck_n cin_p vdd 0 stim_inv
xick_n ck_p cin_n vdd 0 stim_inv
xidt_p 0 din_p vdd 0 stim_inv
xidt_n vdd din_n vdd 0 stim_inv
xw din_p din_n dout_p dout_n cin_p cin_n cout_p cout_n cmid q0 q1 q2 q3 vbn vbp vdd 0 window
xdnext dout_p dout_n dnext_p dnext_n tdn_p tdn_n vbn vbp vdd 0 tap_cell
xcnext cout_p cout_n cnext_p cnext_n tcn_p tcn_n vbn vbp vdd 0 tap_cell
%(run)s
"""


class DelayError(waves.WaveformError):
    pass


def cell_delay(time, start, end, level, after):
    """Mean delay from each rising crossing of start past after to the next rising crossing of end."""
    first = waves.crossings(time, start, level, "rising")
    second = waves.crossings(time, end, level, "rising")
    first = first[first > after]
    delays = []
    for moment in first:
        later = second[second > moment]
        if later.size:
            delays.append(later[0] - moment)
    if not delays:
        raise DelayError("no edge passed from the cell input to its output")
    return float(np.mean(delays))


def run(view, vctl, corner="tt"):
    folder = ROOT / "build" / "cell_delay" / ("%s_%.3f" % (view, vctl))
    bench = ngspice.local_bench(corner, folder, CELLS)
    for path in VIEWS[view]:
        if not path.is_file():
            raise DelayError("%s is missing" % path)
    probes = ["v(cin_p)", "v(xw.c0p)"]
    body = BODY % dict(stim_inv=deck_parts.stim_inv(), bias=deck_parts.chain_bias("%.4f" % vctl),
                       delay=PERIOD / 4, edge=EDGE, width=PERIOD / 2 - EDGE, period=PERIOD,
                       run=deck_parts.transient("%g" % STEP, "%g" % STOP, "cell", probes))
    includes = "\n".join(".include %s" % path for path in VIEWS[view])
    deck = bench.deck("cell.sp", "* one clock cell, %s window" % view, includes + "\n" + body)
    ngspice.run(deck)
    data = ngspice.read_wrdata(folder / "cell.dat", probes)
    return cell_delay(data["time"], data["v(cin_p)"], data["v(xw.c0p)"], bench.vdd / 2.0, SETTLE)


def main(argv):
    if len(argv) != 3 or argv[1] not in VIEWS:
        raise SystemExit("usage: window_cell_delay.py schematic|extracted VCTL")
    delay = run(argv[1], float(argv[2]))
    print("clock_cell_delay_ps = %.1f" % (delay * 1e12))


if __name__ == "__main__":
    main(sys.argv)
