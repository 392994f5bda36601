#!/usr/bin/env python3
# ==============================================================================
# window.py                 stage steps of one window at lock
# ==============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ormatch import deck_parts, extraction, ngspice, waves  # noqa: E402
from ormatch import chain_decks as decks  # noqa: E402
from ormatch import window as measure  # noqa: E402

PERIOD = decks.PERIOD
UNIT = decks.UNIT
CELLS = ("tap_cell", "tspc_flop", "rt_buf", "dll_bias", "bias_gen")
LEVELS = ["clock_cell", "window"]

READ_FROM = 2 * PERIOD
READ_PERIODS = 6
SWEEP_STOP = 4 * PERIOD
SWEEP_FROM = READ_FROM
TARGET_CELL = 2 * PERIOD / 16
SWEEP_CLOSE = 1e-12
SWEEP_POINTS = 4

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# the cells ahead copy stage 3 of a window with its drawn wiring, crossed as
# it is, the cells behind are the next window's first cells, straight, and
# every q goes on to a retimer flop clocked by rt_buf from cmid as in window 3
# of the sampler
WINDOW_BENCH = """
%(stim_inv)s
%(bias)s
vck_p ck_p 0 pulse(0 {vdd} %(clock_delay)g 60p 60p %(clock_width)g %(period)g)
vck_n ck_n 0 pulse({vdd} 0 %(clock_delay)g 60p 60p %(clock_width)g %(period)g)
vdt_p dt_p 0 %(data_p)s
vdt_n dt_n 0 %(data_n)s
xdck_p ck_n ck_in_p vdd 0 stim_inv
xdck_n ck_p ck_in_n vdd 0 stim_inv
xddt_p dt_n dt_in_p vdd 0 stim_inv
xddt_n dt_p dt_in_n vdd 0 stim_inv

* cells ahead
xdahead  dt_in_n dt_in_p din_n din_p tda_n tda_p vbn vbp vdd 0 tap_cell
xcahead1 ck_in_p ck_in_n cma_p cma_n mid_ahead tma_n vbn vbp vdd 0 tap_cell
xcahead2 cma_n cma_p cin_n cin_p tca_n tca_p vbn vbp vdd 0 tap_cell
xfahead  tda_p tca_p q_ahead vdd 0 tspc_flop
xkahead  tda_p vdd 0 flop_clk_dummy
xeahead  tca_p vdd 0 flop_d_dummy
%(ahead_wires)s

* window
xw din_p din_n dout_p dout_n cin_p cin_n cout_p cout_n cmid q0 q1 q2 q3 vbn vbp vdd 0 window

* cells behind
xdnext dout_p dout_n dnext_p dnext_n tdn_p tdn_n vbn vbp vdd 0 tap_cell
xcnext cout_p cout_n cnext_p cnext_n tcn_p tcn_n vbn vbp vdd 0 tap_cell
%(behind_wires)s

* retimer
xrtb cmid clk_rt vdd 0 rt_buf
xrahead q_ahead clk_rt r_ahead vdd 0 tspc_flop
xr0 q0 clk_rt r0 vdd 0 tspc_flop
xr1 q1 clk_rt r1 vdd 0 tspc_flop
xr2 q2 clk_rt r2 vdd 0 tspc_flop
xr3 q3 clk_rt r3 vdd 0 tspc_flop

%(nodesets)s
%(run)s
"""


def inside(net):
    return ngspice.window_node("xw", net)


DATA_PINS = ["tda_p"] + [inside("td%dp" % stage) for stage in range(4)]
CLOCK_PINS = ["tca_p"] + [inside("tc%dp" % stage) for stage in range(4)]
PROBES = ["dt_in_p", "dt_in_n"] + DATA_PINS + CLOCK_PINS


def nodesets():
    """Chain state for a low clock and the first data bit, so the operating point finds no latch."""
    first = decks.prbs7(1)[0]
    low = (["ck_in_p", "cma_p", "cin_p", "tca_p", "mid_ahead", "cmid"] + [inside("c%dp" % k) for k in range(3)]
           + ["cout_p"])
    high = ["ck_in_n", "cma_n", "cin_n", "cout_n"] + [inside("c%dn" % k) for k in range(3)]
    data_p = ["dt_in_p", "din_p", "tda_p"] + [inside("d%dp" % k) for k in range(3)] + ["dout_p"]
    data_n = ["dt_in_n", "din_n"] + [inside("d%dn" % k) for k in range(3)] + ["dout_n"]
    if first:
        low, high = low + data_n, high + data_p
    else:
        low, high = low + data_p, high + data_n
    return ".nodeset %s\n.nodeset %s" % (" ".join("v(%s)=0" % name for name in low),
                                         " ".join("v(%s)={vdd}" % name for name in high))


# Nets of the cells ahead and the stage-3 nets of the window whose wiring they
# copy. A hop between windows is split at the window edge, so a hop into the
# window also takes the part of the stage-3 hop that leads to the output
# ports, and a hop out of it the part that follows the input ports.
AHEAD_WIRES = [
    ("tda_p",     "td3p"),
    ("tda_n",     "td3n"),
    ("tca_p",     "tc3p"),
    ("tca_n",     "tc3n"),
    ("cma_p",     "xc3_midp"),
    ("cma_n",     "xc3_midn"),
    ("mid_ahead", "m3"),
    ("tma_n",     "xc3_midt"),
    ("din_p",     "dout_p"),
    ("din_n",     "dout_n"),
    ("cin_p",     "cout_p"),
    ("cin_n",     "cout_n"),
]

BEHIND_WIRES = [
    ("dout_p", "din_p"),
    ("dout_n", "din_n"),
    ("cout_p", "cin_p"),
    ("cout_n", "cin_n"),
]


def wires(bench, pairs, prefix):
    """Wire capacitors on nets outside the window, copied from the window's extraction.

    Coupling is lumped to ground, so the copied hops are a little lighter than
    the drawn ones where a p and n track couple. The schematic has no wire
    loads, so it gets none.
    """
    if not ngspice.extracted_window(bench.cells):
        return "* schematic window: no wire loads"
    totals = extraction.net_capacitance(ngspice.subckt_text(bench.cells, "window"))
    lines = []
    for index, (net, source) in enumerate(pairs):
        lines.append("%s%d %-9s 0 %.4gf" % (prefix, index, net, extraction.total(totals, source) * 1e15))
    return "\n".join(lines)


def ahead_wires(bench):
    return wires(bench, AHEAD_WIRES, "cwa")


def behind_wires(bench):
    return wires(bench, BEHIND_WIRES, "cwb")


def leaf_includes(bench):
    """Leaves that the cell netlist does not define, from the project's schematics."""
    defined = ngspice.defined_subckts(bench.cells)
    return "\n".join(deck_parts.includes([cell for cell in CELLS if cell not in defined]))


def window_deck(bench, name, vctl, stop):
    bits = int(np.ceil((stop - decks.DATA_START) / UNIT)) + 2
    pattern = decks.prbs7(bits)
    body = WINDOW_BENCH % dict(
        stim_inv=deck_parts.stim_inv(), bias=deck_parts.chain_bias("%.6f" % vctl),
        clock_delay=decks.CLOCK_START, clock_width=PERIOD / 2 - 60e-12, period=PERIOD,
        data_p="pwl(%s)" % decks.data_pwl(pattern, "{vdd}"),
        data_n="pwl(%s)" % decks.data_pwl([1 - bit for bit in pattern], "{vdd}"),
        nodesets=nodesets(), ahead_wires=ahead_wires(bench), behind_wires=behind_wires(bench),
        run=deck_parts.transient("20p", "%.4g" % stop, name, ["v(%s)" % probe for probe in PROBES]))
    body = leaf_includes(bench) + "\n" + body
    return bench.deck(name + ".sp", "one window, vctl held at %.4f V, PRBS7 data" % vctl, body, levels=LEVELS)


def run_window(bench, name, vctl, stop):
    ngspice.run(window_deck(bench, name, vctl, stop))
    wave = ngspice.read_wrdata(bench.folder / (name + ".dat"), ["v(%s)" % probe for probe in PROBES])
    level = bench.vdd / 2

    def edges(probe, direction, after=0.0):
        found = waves.crossings(wave["time"], wave["v(%s)" % probe], level, direction)
        return found[found >= after]

    return wave, edges


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------

def cell_delay(edges, after):
    return measure.clock_cell_delay(edges(CLOCK_PINS[0], "rising"), edges(CLOCK_PINS[-1], "rising"), 4,
                                    after, UNIT / 2)


class NoLock(ngspice.SimulationError):
    def __init__(self, message, end):
        super().__init__(message)
        self.end = end


def next_vctl(points, chain, low, high):
    value = decks.next_point(points, chain, -np.inf, np.inf)
    if not low <= value <= high:
        raise NoLock("the lock point lies outside %.2f to %.2f V (next point %.4f V)" % (low, high, value),
                     min(max(value, low), high))
    return value


def lock_search(bench):
    """vctl (V) at which a clock cell is 400 ps: vdd / 2, a step on the expected slope, then secants.

    The chain-equivalent delay (sixteen cells) goes into the sampler's own
    search step, so its slope guess and bounds hold here too. The search
    stops at a point within SWEEP_CLOSE, and the lock point is the secant
    through the last two points.
    """
    low, high = decks.COMPLIANCE, bench.vdd - decks.COMPLIANCE
    points, chain = [bench.vdd / 2], []
    for index in range(SWEEP_POINTS):
        if index:
            points.append(next_vctl(points, chain, low, high))
        _, edges = run_window(bench, "sweep%d" % index, points[-1], SWEEP_STOP)
        print("sweep_vctl_%d = %.4f" % (index, points[-1]))
        try:
            cell = cell_delay(edges, SWEEP_FROM)
        except measure.WindowError:
            # A chain too slow for the settled read is placed by its first edge,
            # which is enough to steer the next point and never ends the search.
            cell = measure.clock_cell_delay(edges(CLOCK_PINS[0], "rising"), edges(CLOCK_PINS[-1], "rising"),
                                            4, 0.0, UNIT / 2, needed=1)
            chain.append(16 * cell)
            print("sweep_first_edge_cell_ps_%d = %.2f" % (index, cell * 1e12), flush=True)
            continue
        chain.append(16 * cell)
        print("sweep_cell_ps_%d = %.2f" % (index, cell * 1e12), flush=True)
        if abs(cell - TARGET_CELL) <= SWEEP_CLOSE:
            break
    if len(points) < 2:
        return points[-1], len(points)
    return next_vctl(points, chain, low, high), len(points)


# ------------------------------------------------------------------------------
# Steps and gaps at lock
# ------------------------------------------------------------------------------

def main():
    bench = ngspice.Bench()
    try:
        vctl, count = lock_search(bench)
    except NoLock as error:
        # Steps at the nearest end of the pump's range still show how well the
        # drawn hops match, under names that no row reads, and the run fails.
        print("sweep_cpu_s = %.1f" % ngspice.cpu_seconds(), flush=True)
        print("unlocked_vctl = %.4f" % error.end)
        measure_at(bench, "unlocked", error.end, "unlocked_")
        raise
    print("lock_vctl = %.4f" % vctl)
    print("sweep_points = %d" % count)
    print("sweep_cpu_s = %.1f" % ngspice.cpu_seconds(), flush=True)
    measure_at(bench, "locked", vctl)
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


def measure_at(bench, name, vctl, prefix=""):
    stop = READ_FROM + READ_PERIODS * PERIOD + PERIOD / 2
    wave, edges = run_window(bench, name, vctl, stop)
    print("%s = %.2f" % (prefix + "cell_ps" if prefix else "lock_cell_ps", cell_delay(edges, READ_FROM) * 1e12))

    # stage steps for each data direction, read after the first periods
    clock = [edges(pin, "rising", READ_FROM) for pin in CLOCK_PINS]
    found = {}
    for direction in ("rising", "falling"):
        data = [edges(pin, direction, READ_FROM - UNIT) for pin in DATA_PINS]
        found[direction], _, _ = measure.stage_steps(data, clock, UNIT, PERIOD / 2)
    for stage in range(measure.STAGES):
        print("%sstep_%d_ps = %.2f" % (prefix, stage + 1, found["rising"][stage] * 1e12))
    for stage in range(measure.STAGES):
        print("%sstep_fall_%d_ps = %.2f" % (prefix, stage + 1, found["falling"][stage] * 1e12))
    print("%sstep_error_ps = %.2f" % (prefix, measure.step_error(np.concatenate(list(found.values()))) * 1e12))

    # gap at each d pin against the driver's differential crossing
    crossing = wave["v(dt_in_p)"] - wave["v(dt_in_n)"]
    rise_reference = waves.crossings(wave["time"], crossing, 0.0, "rising")
    fall_reference = waves.crossings(wave["time"], crossing, 0.0, "falling")
    gaps = []
    for stage, pin in enumerate(DATA_PINS[1:]):
        gap = measure.polarity_gap(rise_reference, fall_reference, edges(pin, "rising"), edges(pin, "falling"),
                                   READ_FROM - UNIT, stop - PERIOD, UNIT / 2)
        gaps.append(gap)
        print("%sgap_q%d_ps = %.2f" % (prefix, stage, gap * 1e12))
    print("%sgap_worst_ps = %.2f" % (prefix, gaps[int(np.argmax(np.abs(gaps)))] * 1e12))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waves.WaveformError) as error:
        print("cpu_s = %.1f" % ngspice.cpu_seconds())
        print("window bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
