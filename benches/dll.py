#!/usr/bin/env python3
# ==============================================================================
# dll.py                    open-loop chain delay against vctl
# ==============================================================================
import argparse
import os
import pathlib
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ormatch import chain, deck_parts, flop, ngspice, tap_gap, waves  # noqa: E402
from ormatch import chain_decks as decks  # noqa: E402

PERIOD = decks.PERIOD
LOCK_PERIODS = 2.0
COMPLIANCE = 0.3
POINT_BOUND = decks.CLOCK_START + 6 * PERIOD   # held points end at their first c16 edge
NEEDED_CELLS = ("bias_gen", "dll_bias", "delay_cell", "tap_cell", "tspc_flop", "dll_pfd", "dll_cp", "dll_lock",
                "rt_buf", "rt_hold", "clk_div", "window")

# window 2, stages 1 to 3: cells that carry no mirror load
MATCH_CLOCK = [ngspice.window_node(decks.window_path(2), "c%dp" % stage) for stage in range(3)] + ["xs.c8p"]
MATCH_DATA = [ngspice.window_node(decks.window_path(2), "d%dp" % stage) for stage in range(3)] + ["xs.d8p"]
CLOCK_TAPS = ["cin_p"] + [name for index in range(1, 5)
                          for name in (ngspice.window_node(decks.window_path(index), "c1p"), "xs.c%dp" % (4 * index))]
DATA_TAPS = ["din_p", "xs.d4p", "xs.d8p", "xs.d12p", "xs.d16p"]
FLOP_CLOCK, FLOP_Q = ngspice.window_node(decks.window_path(1), "tc0p"), "xs.s1"

# a copy of one starving unit pair and its switch reads the cell current
PROBE = """
vprobe probe 0 {vdd/2}
xprobe_w probe vdd probe_s 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xprobe_s probe_s vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=2
vchain vchain 0 {vdd}
"""


RING_FEED = "rvdd_ring"


def check_cells(cells):
    """The bench runs the sampler's own loads and bias, so every one must be in the netlist."""
    text = cells.lower()
    missing = [cell for cell in NEEDED_CELLS if ".subckt %s " % cell not in text]
    if missing:
        raise ngspice.SimulationError("%s missing from the cell netlist; the dll bench takes its bias "
                                      "through bias_gen and its loads from the sampler"
                                      % ", ".join(missing))


def chain_supply(sampler):
    """The sampler with the feed of its chain supply ring on a source of its own and vbn as a port."""
    lines = sampler.splitlines()
    feeds = [index for index, line in enumerate(lines) if line.split()[:3] == [RING_FEED, "vdd", "vdd_ring"]]
    if len(feeds) != 1:
        raise ngspice.SimulationError("the sampler holds %d feeds %s from vdd to vdd_ring, not one"
                                      % (len(feeds), RING_FEED))
    if not lines[0].startswith(".subckt sampler ") or lines[-1] != ".ends sampler":
        raise ngspice.SimulationError("the sampler subcircuit has no header or end line")
    lines[feeds[0]] = lines[feeds[0]].replace(" vdd ", " vchain ", 1)
    lines[0] = lines[0].replace(".subckt sampler ", ".subckt sampler_supply vchain vbn ", 1)
    lines[-1] = ".ends sampler_supply"
    return "\n".join(lines)


SUPPLY_INSTANCE = decks.CLOSED.replace("xs ", "xs vchain vbn ", 1)[:-len("sampler")] + "sampler_supply"


class OpenBench:
    """A bench whose sampler decks carry the chain supply and the current probe."""

    def __init__(self, bench):
        self.bench = bench
        self.folder = bench.folder
        self.vdd = bench.vdd
        self.cells = bench.cells

    def deck(self, name, title, body, levels=()):
        if decks.CLOSED not in body:
            raise ngspice.SimulationError("%s holds no sampler instance" % name)
        body = body.replace(decks.CLOSED, chain_supply(decks.sampler_text()) + "\n" + SUPPLY_INSTANCE)
        return self.bench.deck(name, title, body, levels)


def point(bench, name, value, stop, data=False, window=None, **start):
    """Chain run at one vctl: delay, cell current and, over a window, the chain current.

    Without a window the run ends as the first edge leaves c16, and the cell
    current is averaged up to that point.
    """
    extra = [PROBE, ".meas tran i_cell avg i(vprobe) from=%.4g" % (0.5 * decks.CLOCK_START)]
    if window:
        extra[1] += " to=%.4g" % stop
        extra.append(".meas tran i_chain avg i(vchain) from=%.4g to=%.4g" % window)
    saves = DATA_TAPS + MATCH_CLOCK + MATCH_DATA + [FLOP_CLOCK, FLOP_Q] if data else ()
    currents = ["vprobe"] + (["vchain"] if window else [])
    delay, log, stop = decks.run_point(bench, name, value, stop, data=data, extra="\n".join(extra),
                                       saves=saves, currents=currents, first_edge=not window, **start)
    names = ["i_cell"] + (["i_chain"] if window else [])
    return delay, ngspice.measures(log, names), stop


# open-loop nodes that the plain sampler deck names otherwise or lacks
PLAIN_NAMES = {"vbn": "xs.vbn", "probe": None, "probe_s": None, "vchain": None}


def plain_state(bench, state):
    """Nodesets of an open-loop state for the plain sampler deck, written beside it."""
    lines = []
    for line in decks.read_state(state).splitlines():
        if line.startswith("+ v(") and ")=" in line:
            node, value = line[4:].split(")=", 1)
            if node in PLAIN_NAMES:
                if PLAIN_NAMES[node] is None:
                    continue
                line = "+ v(%s)=%s" % (PLAIN_NAMES[node], value)
        lines.append(line)
    path = bench.folder / ("plain_%s" % decks.STATE)
    path.write_text("\n".join(lines) + "\n")
    return path


def delays_at_start(bench, name):
    names = CLOCK_TAPS + DATA_TAPS + MATCH_CLOCK + MATCH_DATA + [FLOP_CLOCK, FLOP_Q]
    traces = ngspice.read_wrdata(bench.folder / ("%s.dat" % name), ["v(%s)" % n for n in names])
    level = bench.vdd / 2

    def edges(node, direction):
        return waves.crossings(traces["time"], traces["v(%s)" % node], level, direction)

    # both ends of each segment are cell outputs, so a falling tap's NAND delay cancels
    matches = []
    for direction in ("rising", "falling"):
        clock = chain.chain_delay([edges(n, direction) for n in MATCH_CLOCK], 0.0, PERIOD) / 6
        data = chain.chain_delay([edges(n, direction) for n in MATCH_DATA], decks.DATA_START, PERIOD) / 3
        matches.append(chain.match_pct(data, clock))
    flop_q = np.sort(np.concatenate([edges(FLOP_Q, "rising"), edges(FLOP_Q, "falling")]))
    clock_q = chain.clock_to_q(edges(FLOP_CLOCK, "rising"), flop_q, PERIOD)
    return chain.largest_magnitude(matches), clock_q


def split_delay(first, second):
    """Fixed and current-set parts (s) of the first delay, from d = a + b / I at two currents."""
    (d0, i0), (d1, i1) = first, second
    if not (i0 > 0 and i1 > 0) or abs(i0 - i1) < 0.05 * max(i0, i1):
        raise chain.ExtractionError("the two cell currents %.3g and %.3g A are too close to split the delay"
                                    % (i0, i1))
    b = (d1 - d0) / (1 / i1 - 1 / i0)
    return d0 - b / i0, b / i0


# ------------------------------------------------------------------------------
# Polarity gap of the data taps
# ------------------------------------------------------------------------------

DATA_FLOP_TAPS = tap_gap.DATA_FLOP_TAPS
paired_delays = tap_gap.paired_delays
polarity_gap = tap_gap.polarity_gap


def gap_figures(gaps):
    return tap_gap.tap_figures(gaps, "fall_rise_gap")


def tap_decision(bench, vctl, state):
    """Pin gap, flop setup difference and decision gap of every data tap, with the CPU of each deck."""
    before = ngspice.cpu_seconds()
    readings = tap_gap.tap_readings(bench, vctl, state)
    gap_cpu = ngspice.cpu_seconds() - before
    setup = flop.setup_gap(bench, vctl)
    setup_cpu = ngspice.cpu_seconds() - before - gap_cpu
    decision = tap_gap.decision_gaps(readings["gaps"], setup["setup_rise"], setup["setup_fall"])
    lines = []
    for index, (pin, decided, latency) in enumerate(zip(readings["gaps"], decision, readings["latencies"]),
                                                    start=1):
        lines.append(("fall_rise_gap_s%d_ps" % index, pin * 1e12))
        lines.append(("decision_gap_s%d_ps" % index, decided * 1e12))
        lines.append(("data_clock_latency_s%d_ps" % index, latency * 1e12))
    lines += list(gap_figures(readings["gaps"]).items())
    lines += list(tap_gap.tap_figures(decision, "decision_gap").items())
    lines += list(tap_gap.tap_figures(readings["latencies"], "data_clock_latency").items())
    lines += [("setup_rise_ps", setup["setup_rise"] * 1e12), ("setup_fall_ps", setup["setup_fall"] * 1e12),
              ("setup_fall_less_rise_ps", setup["setup_fall_less_rise"] * 1e12),
              ("setup_clock_cell_ps", setup["cell"] * 1e12),
              ("gap_deck_cpu_s", gap_cpu), ("setup_deck_cpu_s", setup_cpu)]
    return lines


# ------------------------------------------------------------------------------
# Clock tap against the flop's data
# ------------------------------------------------------------------------------

# one window with its next cells and the cmid load of the sampler; the flops'
# D is held, so only their clock charge differs between the two runs
WINDOW_DECK = """
%(stim_inv)s
%(bias)s
vck_p ck_p 0 pulse(0 {vdd} %(clock_delay)g 60p 60p %(clock_width)g %(period)g)
vck_n ck_n 0 pulse({vdd} 0 %(clock_delay)g 60p 60p %(clock_width)g %(period)g)
xick_p ck_n cin_p vdd 0 stim_inv
xick_n ck_p cin_n vdd 0 stim_inv
vdin_p din_p 0 %(data_p)s
vdin_n din_n 0 %(data_n)s
xw din_p din_n dout_p dout_n cin_p cin_n cout_p cout_n cmid q0 q1 q2 q3 vbn vbp vdd 0 window
xdnext dout_p dout_n dnp dnn dtp dtn vbn vbp vdd 0 tap_cell
xcnext cout_p cout_n cnp cnn ctp ctn vbn vbp vdd 0 tap_cell
xrd cmid vdd 0 rt_buf_dummy
%(run)s
"""
WINDOW_EDGES = 3
CLOCK_PIN = ngspice.window_node("xw", "tc1p")
WINDOW_PROBES = ["cin_p", "cout_p", CLOCK_PIN]


def window_deck(bench, name, vctl, high):
    level = "{vdd}" if high else "0"
    other = "0" if high else "{vdd}"
    stop = decks.CLOCK_START + WINDOW_EDGES * PERIOD - 0.2e-9
    body = WINDOW_DECK % dict(
        stim_inv=deck_parts.stim_inv(), bias=deck_parts.chain_bias("%.4f" % vctl),
        clock_delay=decks.CLOCK_START, clock_width=PERIOD / 2 - 60e-12, period=PERIOD,
        data_p=level, data_n=other,
        run=deck_parts.transient("20p", "%.4g" % stop, name, ["v(%s)" % probe for probe in WINDOW_PROBES]))
    return bench.deck(name + ".sp", "one window, flop D held %s" % ("high" if high else "low"), body,
                      levels=["clock_cell", "window"])


def last_delay(inputs, outputs):
    """Delay (s) from the last input edge to the output edge that follows it."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.size < WINDOW_EDGES:
        raise chain.ExtractionError("%d clock edges, %d needed" % (inputs.size, WINDOW_EDGES))
    later = outputs[outputs > inputs[-1]]
    if later.size == 0:
        raise chain.ExtractionError("no output edge after the last clock edge")
    return float(later[0] - inputs[-1])


def edge_time(time, values, vdd, direction, after):
    """20 to 80 % time (s) of the first edge of a direction after a time."""
    low = waves.crossings(time, values, 0.2 * vdd, direction)
    high = waves.crossings(time, values, 0.8 * vdd, direction)
    low, high = low[low > after], high[high > after]
    if not (low.size and high.size):
        raise chain.ExtractionError("no %s edge after %.4g s" % (direction, after))
    return float(abs(high[0] - low[0]))


def clock_tap(bench, vctl):
    """Clock cell and clock tap delay, D high less D low, and the edges at the flop clock pin."""
    found = {}
    for high in (True, False):
        name = "window_d_%s" % ("high" if high else "low")
        ngspice.run(window_deck(bench, name, vctl, high))
        wave = ngspice.read_wrdata(bench.folder / (name + ".dat"), ["v(%s)" % probe for probe in WINDOW_PROBES])
        time, level = wave["time"], bench.vdd / 2
        edges = {probe: waves.crossings(time, wave["v(%s)" % probe], level, "rising") for probe in WINDOW_PROBES}
        found[high] = {"cell": last_delay(edges["cin_p"], edges["cout_p"]) / 4,
                       "tap": last_delay(edges["cin_p"], edges[CLOCK_PIN])}
        if not high:
            after = edges["cin_p"][-2]
            pin = wave["v(%s)" % CLOCK_PIN]
            found["rise"] = edge_time(time, pin, bench.vdd, "rising", after)
            found["fall"] = edge_time(time, pin, bench.vdd, "falling", after)
    return {"clock_cell_d_load_ps": (found[True]["cell"] - found[False]["cell"]) * 1e12,
            "clock_tap_d_load_ps": (found[True]["tap"] - found[False]["tap"]) * 1e12,
            "clock_pin_rise_ps": found["rise"] * 1e12, "clock_pin_fall_ps": found["fall"] * 1e12}


# ------------------------------------------------------------------------------
# Signoff bench
# ------------------------------------------------------------------------------

def measure(bench):
    check_cells(bench.cells)
    open_bench = OpenBench(bench)
    vdd = bench.vdd
    points = [0.0, vdd / 2, vdd - COMPLIANCE, vdd]

    # first held point from the plain nodesets, and its state for every later deck
    delays, currents = [None] * len(points), [None] * len(points)
    delays[1], found, _ = point(open_bench, "point1", points[1], POINT_BOUND, keep_state=True)
    currents[1] = -found["i_cell"]
    state = decks.keep_state_of(bench, "point1")

    # start point, with data, one period longer for the chain current. Its data
    # starts high, so Newton fails from the held state and source stepping takes
    # over, in about half the iterations it needs from the plain nodesets.
    stop = decks.guess_stop([]) + PERIOD
    delays[0], found, stop = point(open_bench, "start", points[0], stop, data=True,
                                   window=(stop - PERIOD, stop), state=state)
    currents[0] = -found["i_cell"]
    chain_ma = -found["i_chain"] * 1e3
    match, clock_q = delays_at_start(bench, "start")

    for index in range(2, len(points)):
        delays[index], found, _ = point(open_bench, "point%d" % index, points[index], POINT_BOUND, state=state)
        currents[index] = -found["i_cell"]

    periods = [delay / PERIOD for delay in delays]
    half = [delay / 32 for delay in delays]
    fixed, current_set = split_delay((half[0], currents[0]), (half[2], currents[2]))
    figures = {"vctl_%d" % index: value for index, value in enumerate(points)}
    figures.update({"chain_periods_%d" % index: value for index, value in enumerate(periods)})
    figures.update({"cell_current_ua_%d" % index: value * 1e6 for index, value in enumerate(currents)})
    figures.update({
        "start_periods": periods[0],
        "slow_periods": periods[-1],
        "slow_ratio": periods[-1] / periods[0],
        "half_cell_start_ps": half[0] * 1e12,
        "fixed_ps": fixed * 1e12,
        "current_set_ps": current_set * 1e12,
        "fixed_fraction": fixed / half[0],
        "cell_match_pct": match,
        "tspc_clk_q_ps": clock_q * 1e12,
        "chain_supply_ma": chain_ma,
    })
    return points, periods, figures, state


def main():
    bench = ngspice.Bench()
    points, periods, figures, state = measure(bench)
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    try:
        lock = chain.interpolate(points, periods, LOCK_PERIODS)
    except chain.ExtractionError as error:
        print("dll bench: no lock point in the sweep: %s" % error, file=sys.stderr)
        print("cpu_s = %.1f" % ngspice.cpu_seconds())
        raise ngspice.SimulationError("the taps are measured at the lock point, and there is none")
    print("lock_vctl = %.6g" % lock)
    print("lock_margin_low = %.6g" % (lock - COMPLIANCE))
    print("lock_margin_high = %.6g" % (bench.vdd - COMPLIANCE - lock))

    # taps at the lock point
    for name, value in tap_decision(bench, lock, plain_state(bench, state)) + list(clock_tap(bench, lock).items()):
        print("%s = %.6g" % (name, value), flush=True)
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


# ------------------------------------------------------------------------------
# Mismatch of the start point, outside signoff
# ------------------------------------------------------------------------------

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = {
    "ss": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=1.14, temp=125),
    "ff": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", vdd=1.26, temp=-40),
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", vdd=1.20, temp=27),
}


def mismatch_header(corner, seed):
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    setting = CORNERS[corner]
    return "\n".join([
        "* %s with mismatch, seed %d" % (corner, seed),
        ".lib %s/cornerMOSlv.lib %s_mismatch" % (models, setting["mos"]),
        ".lib %s/cornerMOShv.lib %s_mismatch" % (models, setting["mos"]),
        ".lib %s/cornerRES.lib %s" % (models, setting["res"]),
        ".lib %s/cornerCAP.lib %s" % (models, setting["cap"]),
        ".lib %s/cornerHBT.lib %s" % (models, setting["hbt"]),
        ".lib %s/cornerDIO.lib %s" % (models, setting["dio"]),
        ".include %s/sg13g2_bondpad.lib" % models,
        ".option seed=%d" % seed,
        ".temp %g" % setting["temp"],
        ".param vdd=%g" % setting["vdd"],
    ]) + "\n"


def local_bench(corner, name, cells, seed=None):
    """A bench folder under build/chain with the corner's models and the given cells."""
    header = mismatch_header(corner, seed) if seed else None
    return ngspice.local_bench(corner, ROOT / "build" / "chain" / name, cells, header)


SOURCE_STEPPING = ngspice.SOURCE_STEPPING
STATE_STOP = 0.1e-9


def spread(corner, values):
    """Least, largest, mean and sigma (periods and % of the mean) of the start points."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise chain.ExtractionError("%s: the spread needs two or more finite start points, got %s"
                                    % (corner, values.tolist()))
    sigma = float(values.std(ddof=1))
    return {
        "%s_start_min" % corner: float(values.min()),
        "%s_start_max" % corner: float(values.max()),
        "%s_start_mean" % corner: float(values.mean()),
        "%s_start_sigma" % corner: sigma,
        "%s_start_sigma_pct" % corner: 100 * sigma / float(values.mean()),
    }


def settled_point(bench, name, value, state=None):
    """First-edge and settled delays (s) at one held vctl, a period longer each time the last edge is missing."""
    stop = decks.CLOCK_START + (decks.SETTLED_LAST - 1) * PERIOD + decks.SWEEP_FIRST + decks.SWEEP_MARGIN
    for _ in range(decks.SWEEP_RETRIES):
        decks.run_sampler(bench, name, value, stop, state=state)
        found = decks.settled_edge_delay(bench, name)
        if found is not None:
            return found
        stop += PERIOD
    raise ngspice.SimulationError("%s: edge %d never reached c16" % (name, decks.SETTLED_LAST))


MISMATCH_BLOCKS = {
    "replica": ("dll_bias",),
    "cells":   ("delay_cell", "tap_cell"),
    "bias":    ("bias_gen",),
}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def without_mismatch(text, kept):
    """Netlist text with mm_ok=0 on every MOS instance outside the subcircuits named in kept."""
    lines, inside = [], None
    for line in text.splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1:
            inside = words[1]
        elif words[:1] and words[0].startswith(".ends"):
            inside = None
        elif len(words) > 5 and words[0].startswith("x") and words[5] in MOS_MODELS and inside not in kept:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


class SelectedMismatch:
    """A bench whose decks draw mismatch in the named subcircuits alone."""

    def __init__(self, bench, kept):
        self.bench, self.kept = bench, tuple(kept)
        self.folder, self.vdd, self.cells = bench.folder, bench.vdd, bench.cells

    def deck(self, name, title, body, levels=()):
        path = self.bench.deck(name, title, body, levels)
        lines = []
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:1] == [".include"] and pathlib.Path(words[1]) != pathlib.Path(self.bench.header):
                source = pathlib.Path(words[1])
                copy = self.folder / ("selected_%s" % source.name)
                copy.write_text(without_mismatch(source.read_text(), self.kept))
                line = ".include %s" % copy
            lines.append(line)
        path.write_text(without_mismatch("\n".join(lines), self.kept))
        return path


def mismatch(corner, seeds, block=None):
    folder = "mismatch_%s" % corner if block is None else "mismatch_%s_%s" % (corner, block)

    # A seeded deck had not found its operating point from the plain nodesets
    # after ten CPU minutes, so every seed starts from the nodesets of the
    # corner's nominal state. Newton still solves each seed's own point.
    bench = local_bench(corner, folder, NEEDED_CELLS)
    check_cells(bench.cells)
    decks.run_sampler(bench, "state", 0.0, STATE_STOP, keep_state=True)
    state = decks.keep_state_of(bench, "state")
    print("state cpu_s = %.1f" % ngspice.cpu_seconds(), flush=True)

    results = []
    for seed in range(1, seeds + 1):
        bench = local_bench(corner, folder, NEEDED_CELLS, seed)
        if block is not None:
            bench = SelectedMismatch(bench, MISMATCH_BLOCKS[block])
        first, settled = settled_point(bench, "start", 0.0, state)
        results.append(settled / PERIOD)
        print("seed %2d start_periods = %.4f first_edge_periods = %.4f first_less_settled_ps = %+.1f"
              % (seed, results[-1], first / PERIOD, (first - settled) * 1e12), flush=True)
    found = spread(corner, results)
    for name, value in found.items():
        print("%s = %.4f" % (name, value))
    print("%s_start_mean_less_3_sigma = %.4f" % (corner, found["%s_start_mean" % corner]
                                                 - 3 * found["%s_start_sigma" % corner]))
    print("%s_start_mean_plus_3_sigma = %.4f" % (corner, found["%s_start_mean" % corner]
                                                 + 3 * found["%s_start_sigma" % corner]))
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


# ------------------------------------------------------------------------------
# Start-up and reset-to-lock runs, outside signoff
# ------------------------------------------------------------------------------

def closed_run(corner, name, periods, vctl, release):
    bench = local_bench(corner, name, NEEDED_CELLS)
    check_cells(bench.cells)
    ngspice.run(decks.startup_deck(bench, vctl, release, periods * PERIOD))
    return bench, decks.measure_startup(bench, release)


def report_run(found, limit_ps=None):
    rates = found["rates_ps"]
    for index, (delay, rate) in enumerate(zip(found["delays_ps"], [0.0] + rates)):
        print("period %3d chain_delay_ps = %.1f change_ps = %+.1f vctl = %.4f"
              % (index, delay, rate, found["vctl"][index]))
    for index, (up, down) in enumerate(found["pulses_ps"][:6]):
        print("comparison %d up_ps = %.1f dn_ps = %.1f" % (index, up, down))
    print("largest_change_ps = %.2f" % found["largest_change_ps"])
    print("final_error_ps = %.2f" % found["final_error_ps"])
    print("lock_high_at_end = %d" % found["lock_at_end"])
    if found["lock_time_us"] is not None:
        print("lock_time_us = %.3f" % found["lock_time_us"])
    if found["span_ns"] is not None:
        print("span_ns = %.4f" % found["span_ns"])
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


# ------------------------------------------------------------------------------
# Start-up from the slow rail, outside signoff
# ------------------------------------------------------------------------------

RAIL_PERIODS = 12
DESCENT_STEP = 1e-9
DESCENT_POINTS = 7


def with_option(path, option):
    """The written deck with an option line placed ahead of its .tran line."""
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".tran ")]
    if len(found) != 1:
        raise ngspice.SimulationError("%s: expected one .tran line, found %d" % (path.name, len(found)))
    lines.insert(found[0], option)
    path.write_text("\n".join(lines) + "\n")
    return path


def descent_deck(bench, vctl, stop):
    """Pump, bias_gen and dll_bias alone, dll_rst held and no clock, from vctl."""
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "iref 0 iref %g" % decks.IREF,
        "rshunt iref 0 1meg",
        "xbias_gen iref vbn_tail idac idll icp vdd 0 bias_gen",
        "xdac_diode idac idac 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1",
        "xbias vctl idll vbn vbp vdd 0 0 dll_bias",
        "vup up 0 0",
        "vdn dn 0 0",
        "vrst rst 0 {vdd}",
        "xcp up dn vctl rst icp vdd 0 dll_cp",
        ".ic v(vctl)=%.6f" % vctl,
        ".tran %g %.4g" % (DESCENT_STEP, stop),
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata descent.dat v(vctl)",
        ".endc",
    ])
    return bench.deck("descent.sp", "pump reset from the slow rail without a clock", body)


def vctl_at(wave, time):
    times = wave["time"]
    if not times[0] <= time <= times[-1]:
        raise chain.ExtractionError("%.4g s lies outside the descent run (%.4g to %.4g s)"
                                    % (time, times[0], times[-1]))
    return float(np.interp(time, times, wave["v(vctl)"]))


def reset_changes(times, vctl, points, delays, period):
    """Chain delay change (s) in each period of the reset, from vctl(t) and the open-loop delays.

    Returns the period start times, the vctl and delay at each, and the change
    over the period that ends there.
    """
    points, delays = np.asarray(points, dtype=float), np.asarray(delays, dtype=float)
    if points.size < 3 or np.any(np.diff(points) <= 0) or np.any(np.diff(delays) <= 0):
        raise chain.ExtractionError("the open-loop delays must rise with vctl over three or more points: %s"
                                    % delays.tolist())
    times, vctl = np.asarray(times, dtype=float), np.asarray(vctl, dtype=float)
    ticks = np.arange(times[0], times[-1] + period / 2, period)
    levels = np.interp(ticks, times, vctl)
    if levels.min() < points[0] - 1e-3 or levels.max() > points[-1] + 1e-3:
        raise chain.ExtractionError("vctl %.3f to %.3f V leaves the swept %.3f to %.3f V"
                                    % (levels.min(), levels.max(), points[0], points[-1]))
    chain_delay = PchipInterpolator(points, delays)(np.clip(levels, points[0], points[-1]))
    return ticks, levels, chain_delay, np.diff(chain_delay)


def startup_slow(corner, periods):
    vdd = CORNERS[corner]["vdd"]
    release = decks.LOCK_RELEASE

    # pump alone through the 2 us of dll_rst
    bench = local_bench(corner, "slow_%s_descent" % corner, ("bias_gen", "dll_bias", "dll_cp"))
    ngspice.run(descent_deck(bench, vdd, release + DESCENT_STEP))
    wave = ngspice.read_wrdata(bench.folder / "descent.dat", ["v(vctl)"])
    at_release = vctl_at(wave, release)
    print("descent vctl_release = %.4f" % at_release)
    print("descent slew_mv_per_period = %.4f"
          % (1e3 * (vdd - at_release) / (release / PERIOD)))

    # open-loop chain delay over the swept vctl range
    bench = local_bench(corner, "slow_%s_sweep" % corner, NEEDED_CELLS)
    check_cells(bench.cells)
    points = np.linspace(np.floor(100 * at_release) / 100, vdd, DESCENT_POINTS)
    delays = []
    for index, value in enumerate(points):
        delay, _, _ = decks.run_point(bench, "point%d" % index, value, decks.guess_stop(delays))
        delays.append(delay)
        print("sweep vctl = %.4f chain_periods = %.4f" % (value, delay / PERIOD), flush=True)
    ticks, levels, chain_delay, changes = reset_changes(wave["time"], wave["v(vctl)"], points, delays, PERIOD)
    worst = int(np.argmax(np.abs(changes)))
    print("reset largest_change_ps = %.2f at vctl = %.4f" % (1e12 * changes[worst], levels[worst + 1]))
    print("reset release_chain_periods = %.4f" % (float(np.interp(release, ticks, chain_delay)) / PERIOD))

    # closed sampler at the rail with dll_rst held, against the pump alone
    bench = local_bench(corner, "slow_%s_rail" % corner, NEEDED_CELLS + ("dll_cp",))
    stop = RAIL_PERIODS * PERIOD
    ngspice.run(with_option(decks.startup_deck(bench, vdd, 2 * stop, stop), SOURCE_STEPPING))
    found = decks.measure_startup(bench, 2 * stop)
    closed = ngspice.read_wrdata(bench.folder / "startup.dat", ["v(%s)" % decks.VCTL])
    print("rail vctl_end_closed = %.5f" % float(closed["v(%s)" % decks.VCTL][-1]))
    print("rail vctl_end_pump_alone = %.5f" % vctl_at(wave, float(closed["time"][-1])))
    report_run(found)

    # closed sampler from the vctl of the pump three periods before release
    bench = local_bench(corner, "slow_%s_release" % corner, NEEDED_CELLS + ("dll_cp",))
    start = vctl_at(wave, release - decks.STARTUP_RELEASE)
    ngspice.run(with_option(decks.startup_deck(bench, start, decks.STARTUP_RELEASE, periods * PERIOD),
                            SOURCE_STEPPING))
    print("release run from vctl = %.4f" % start)
    report_run(decks.measure_startup(bench, decks.STARTUP_RELEASE))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--mismatch", type=int, metavar="SEEDS",
                        help="start point only, this many mismatch seeds, outside signoff")
    parser.add_argument("--mismatch-only", choices=sorted(MISMATCH_BLOCKS),
                        help="with --mismatch, draw mismatch in this block alone")
    parser.add_argument("--startup", type=int, metavar="PERIODS",
                        help="closed loop from the start point through dll_rst and the first comparisons")
    parser.add_argument("--lock", type=int, metavar="PERIODS",
                        help="closed loop from the slow rail through reset to lock")
    parser.add_argument("--startup-slow", type=int, metavar="PERIODS",
                        help="from vctl at the slow rail: the reset descent, then the release and comparisons")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="ss")
    options = parser.parse_args()
    try:
        if options.mismatch:
            mismatch(options.corner, options.mismatch, options.mismatch_only)
        elif options.startup:
            bench, found = closed_run(options.corner, "startup_%s" % options.corner, options.startup,
                                      0.0, decks.STARTUP_RELEASE)
            report_run(found)
        elif options.startup_slow:
            startup_slow(options.corner, options.startup_slow)
        elif options.lock:
            bench, found = closed_run(options.corner, "lock_%s" % options.corner, options.lock,
                                      CORNERS[options.corner]["vdd"], decks.LOCK_RELEASE)
            report_run(found)
        else:
            main()
    except (ngspice.SimulationError, waves.WaveformError) as error:
        print("dll bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
