# ==============================================================================
# slip.py                   sampler deck through a slip and dll_rst
# ==============================================================================

import numpy as np

from ormatch import chain_decks as decks
from ormatch import ngspice, steps, waves

PERIOD = decks.PERIOD
WORD_PERIODS = 2
UPDATE = -100e-12
UPDATES = 8

# ------------------------------------------------------------------------------
# Schedule in clock periods from t = 0
# ------------------------------------------------------------------------------

SETTLE = 8
BEFORE = 6
SLIP_START = 17
AFTER = 6
RESET_PERIODS = 4
RECOVER = 8

FILL_END = decks.FILL
BEFORE_WINDOW = ((2 + SETTLE) * PERIOD, (2 + SETTLE + BEFORE) * PERIOD)
SLIP_END = SLIP_START + WORD_PERIODS * (UPDATES - 1) + 1
SLIP_WINDOW = (SLIP_START * PERIOD, SLIP_END * PERIOD)
RESET_START = SLIP_END + AFTER
AFTER_WINDOW = (SLIP_END * PERIOD, RESET_START * PERIOD)
RESET_END = RESET_START + RESET_PERIODS
RECOVER_WINDOW = (RESET_END * PERIOD, (RESET_END + RECOVER) * PERIOD)
STOP = (RESET_END + RECOVER + 0.5) * PERIOD


def phase_shifts(count):
    """Shift (s) of the rising edge of each clock period: one update a word from SLIP_START."""
    shifts, total = [], 0.0
    for index in range(count):
        update = index - SLIP_START
        if 0 <= update < WORD_PERIODS * UPDATES and update % WORD_PERIODS == 0:
            total += UPDATE
        shifts.append(total)
    return np.array(shifts)


def clock_pwl(shifts, start=decks.CLOCK_START, edge=60e-12, invert=False):
    """PWL pairs of a clock with one rising edge a period, each moved by its shift."""
    low, high = ("{vdd}", "0") if invert else ("0", "{vdd}")
    points = ["0 %s" % low]
    for index, shift in enumerate(shifts):
        rise = start + index * PERIOD + shift
        fall = rise + PERIOD / 2
        points += ["%.5e %s" % (rise, low), "%.5e %s" % (rise + edge, high),
                   "%.5e %s" % (fall, high), "%.5e %s" % (fall + edge, low)]
    return " ".join(points)


def reset_pwl():
    """dll_rst over the chain fill, and again for RESET_PERIODS after the slip."""
    pulse = RESET_START * PERIOD
    return "pwl(0 {vdd} %.5e {vdd} %.5e 0 %.5e 0 %.5e {vdd} %.5e {vdd} %.5e 0)" % (
        FILL_END, FILL_END + 50e-12, pulse, pulse + 50e-12,
        RESET_END * PERIOD, RESET_END * PERIOD + 50e-12)


def override_sources(text, values):
    """The driver text with the value of each named source replaced, each found exactly once."""
    lines = text.splitlines()
    for name, value in values.items():
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
        if len(found) != 1:
            raise ngspice.SimulationError("the drivers hold %d lines of source %s, not one"
                                          % (len(found), name))
        words = lines[found[0]].split()
        lines[found[0]] = " ".join(words[:3] + [value])
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

WORDS = ["w%d" % index for index in range(16)]

# retimer flops as (data, output): the first bank, its second stage and the
# second bank straight to the word
CAPTURES = ([("xs.s%d" % k, "xs.a%d" % k) for k in range(1, 9)]
            + [("xs.a%d" % k, "w%d" % (k - 1)) for k in range(1, 9)]
            + [("xs.s%d" % k, "w%d" % (k - 1)) for k in range(9, 17)])


def saved_nodes():
    nodes = decks.clock_taps() + decks.data_taps()
    nodes += sorted({name for pair in CAPTURES for name in pair})
    return nodes + ["clk_rt", "clk_word", decks.VCTL, "dll_lock", "dll_rst", "xs.up", "xs.dn"]


def slip_deck(bench, vctl, option=""):
    count = int(STOP / PERIOD) + 2
    shifts = phase_shifts(count)
    bits = decks.prbs7(int((STOP - decks.DATA_START) / decks.UNIT) + 2)
    driver = override_sources(decks.drivers(True), {
        "vck_p": "pwl(%s)" % clock_pwl(shifts),
        "vck_n": "pwl(%s)" % clock_pwl(shifts, invert=True),
        "vdt_p": "pwl(%s)" % decks.data_pwl(bits, "{vdd}"),
        "vdt_n": "pwl(%s)" % decks.data_pwl([1 - bit for bit in bits], "{vdd}"),
    })
    body = "\n".join([
        driver, decks.CLOSED, decks.nodesets(),
        "vrst dll_rst 0 %s" % reset_pwl(),
        ".ic v(%s)=%.6f" % (decks.VCTL, vctl),
        option,
        ".tran 20p %.5e" % STOP,
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata slip.dat %s" % decks.save_line(saved_nodes()),
        ".endc",
    ])
    return bench.deck("slip.sp", "closed sampler through a one-UI slip of the clock and a dll_rst pulse",
                      body, levels=["clock_cell", "window", "sampler"])


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def shortest_period(edges, after=0.0):
    """Least spacing (s) of the edges later than after."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > after]
    if edges.size < 2:
        raise steps.StepError("%d edges are too few for a period" % edges.size)
    return float(np.min(np.diff(edges)))


def capture_errors(time, data, output, clock, level, delay):
    """Clock edges at which a flop's output, delay after the edge, differs from its data at the edge."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    clock = clock[clock + delay <= time[-1]]
    if clock.size == 0:
        raise steps.StepError("no clock edge with its output in the run")
    sampled = np.interp(clock, time, data) > level
    captured = np.interp(clock + delay, time, output) > level
    return clock[sampled != captured]


def word_errors(wave, clock, level, delay):
    """Clock edges at which any retimer flop missed its data, with the flops that missed."""
    missed = {}
    for data, output in CAPTURES:
        for edge in capture_errors(wave["time"], wave["v(%s)" % data], wave["v(%s)" % output],
                                   clock, level, delay):
            missed.setdefault(float(edge), []).append(output)
    return missed


def window_steps(edges_of, window):
    """Sixteen steps (s) from the rising data edges within a window, or the reason there are none."""
    start, stop = window
    clock = [found[(found >= start) & (found <= stop)] for found in (edges_of(n, "rising") for n in decks.clock_taps())]
    data = [found[(found >= start - decks.UNIT) & (found <= stop)]
            for found in (edges_of(n, "rising") for n in decks.data_taps())]
    return steps.summary(data, clock, PERIOD, decks.UNIT / 2, PERIOD / 2)


def window_margins(edges_of, clock, window):
    """Least setup and hold (s) of every retimer flop over the clk_rt edges of a window."""
    start, stop = window
    edges = clock[(clock >= start) & (clock < stop)]
    margins = {}
    for data, output in CAPTURES:
        moves = np.sort(np.concatenate([edges_of(data, "rising"), edges_of(data, "falling")]))
        setup, hold = decks.edge_margins(moves, edges, PERIOD)
        if setup is not None and hold is not None:
            margins[output] = (setup, hold)
    if not margins:
        raise steps.StepError("no retimer data edge near a clk_rt edge in %.4g to %.4g s" % window)
    return margins


def measure(bench):
    names = ["v(%s)" % node for node in saved_nodes()]
    wave = ngspice.read_wrdata(bench.folder / "slip.dat", names)
    time, level = wave["time"], bench.vdd / 2

    def edges_of(name, direction):
        return waves.crossings(time, wave["v(%s)" % name], level, direction)

    c0, c16 = edges_of("cin_p", "rising"), edges_of("xs.c16p", "rising")
    errors = decks.phase_errors(c0[c0 > FILL_END], c16, PERIOD)
    if len(errors) < SLIP_END:
        raise steps.StepError("only %d c16 edges within half a period of c0" % len(errors))
    vctl = [float(np.interp(edge, time, wave["v(%s)" % decks.VCTL])) for edge, _ in errors]

    clk_rt = edges_of("clk_rt", "rising")
    missed = word_errors(wave, clk_rt[clk_rt > BEFORE_WINDOW[0]], level, PERIOD / 2)
    setups, holds = [], []
    for data, _ in CAPTURES:
        moves = np.sort(np.concatenate([edges_of(data, "rising"), edges_of(data, "falling")]))
        setup, hold = decks.edge_margins(moves[moves > BEFORE_WINDOW[0] - PERIOD],
                                         clk_rt[clk_rt > BEFORE_WINDOW[0]], PERIOD)
        if setup is None or hold is None:
            raise steps.StepError("no edge of %s near a clk_rt edge" % data)
        setups.append(setup)
        holds.append(hold)

    lock = wave["v(dll_lock)"] > level
    windows = {"before": BEFORE_WINDOW, "slip": SLIP_WINDOW, "after": AFTER_WINDOW,
               "recover": RECOVER_WINDOW}
    return {
        "errors": errors, "vctl": vctl,
        "clk_word_min_ns": shortest_period(edges_of("clk_word", "rising"), BEFORE_WINDOW[0]) * 1e9,
        "clk_rt_min_ns": shortest_period(clk_rt, BEFORE_WINDOW[0]) * 1e9,
        "c0_min_ns": shortest_period(c0, BEFORE_WINDOW[0]) * 1e9,
        "words": int(np.sum(clk_rt[clk_rt > BEFORE_WINDOW[0]] + PERIOD / 2 <= time[-1])),
        "words_missed": len(missed), "missed": missed,
        "setup_min_ps": min(setups) * 1e12, "hold_min_ps": min(holds) * 1e12,
        "lock_low_after_fill": bool(np.any(~lock[time > BEFORE_WINDOW[0]])),
        "windows": windows, "edges_of": edges_of,
    }
