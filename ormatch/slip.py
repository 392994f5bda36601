# ==============================================================================
# slip.py                   sampler deck through a slip and dll_rst
# ==============================================================================

import numpy as np

from ormatch import chain_decks as decks
from ormatch import ngspice, steps, waves

PERIOD = decks.PERIOD
UNIT = decks.UNIT
WORD_PERIODS = 2
UPDATE = 100e-12
UPDATES = (-UPDATE,) * 8 + (UPDATE,) * 8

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
SLIP_END = SLIP_START + WORD_PERIODS * (len(UPDATES) - 1) + 1
SLIP_WINDOW = (SLIP_START * PERIOD, SLIP_END * PERIOD)
RESET_START = SLIP_END + AFTER
AFTER_WINDOW = (SLIP_END * PERIOD, RESET_START * PERIOD)
RESET_END = RESET_START + RESET_PERIODS
RECOVER_WINDOW = (RESET_END * PERIOD, (RESET_END + RECOVER) * PERIOD)
STOP = (RESET_END + RECOVER + 0.5) * PERIOD


def phase_shifts(count, updates=UPDATES):
    """Shift (s) of the rising edge of each clock period: one update a word from SLIP_START."""
    shifts, total = [], 0.0
    for index in range(count):
        update = index - SLIP_START
        if 0 <= update < WORD_PERIODS * len(updates) and update % WORD_PERIODS == 0:
            total += updates[update // WORD_PERIODS]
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


def sent_bits():
    """The PRBS7 bits that the data driver sends over the whole run."""
    return decks.prbs7(int((STOP - decks.DATA_START) / UNIT) + 2)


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

CAPTURES = decks.RETIMER


def saved_nodes():
    nodes = decks.clock_taps() + decks.data_taps()
    nodes += sorted({name for flop in CAPTURES for name in flop})
    return nodes + ["clk_rt", "clk_word", decks.VCTL, "dll_lock", "dll_rst", "xs.up", "xs.dn"]


def slip_deck(bench, vctl, option=""):
    count = int(STOP / PERIOD) + 2
    shifts = phase_shifts(count)
    bits = sent_bits()
    driver = override_sources(decks.drivers(True), {
        "vck_p": "pwl(%s)" % clock_pwl(shifts),
        "vck_n": "pwl(%s)" % clock_pwl(shifts, invert=True),
        "vdt_p": "pwl(%s)" % decks.data_pwl(bits, "{vdd}"),
        "vdt_n": "pwl(%s)" % decks.data_pwl([1 - bit for bit in bits], "{vdd}"),
    })
    body = "\n".join([
        driver, decks.CLOSED, decks.nodesets(ngspice.extracted_window(bench.cells)),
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
    return bench.deck("slip.sp", "closed sampler through one-UI slips of the clock both ways and a dll_rst pulse",
                      body, levels=["clock_cell", "window", "sampler"])


# ------------------------------------------------------------------------------
# Words against the PRBS7
# ------------------------------------------------------------------------------

# A sample whose data edge reaches its tap within GUARD of the sampling clock
# edge may read either bit, so it is not compared. GUARD is half a sample step
# because the stage flop decides some 70 ps from its clock crossing, and at
# 50 ps the ss run counted its aperture as word errors.
GUARD = 100e-12
FIT_WORDS = 4
LATENCY = 4


def follow(taps, starts, limit, end):
    """Time (s) of each start at every tap, one row a start and one column a tap.

    Each start is carried to the first edge of the next tap within limit. A
    start that is lost inside the run fails; one whose search would pass end
    reads nan from there on.
    """
    times = np.full((len(starts), len(taps)), np.nan)
    for row, start in enumerate(starts):
        previous = start
        for column, edges in enumerate(taps):
            if previous + limit > end:
                break
            index = np.searchsorted(edges, previous)
            if index == len(edges) or edges[index] - previous > limit:
                raise steps.StepError("the edge from %.4g s is lost before tap %d" % (start, column))
            previous = times[row, column] = edges[index]
    return times


def data_transitions(bits, edges_of, end):
    """Tap times (s) of every sent data transition and the bit that follows it, earliest first."""
    found = []
    for direction, value in (("rising", 1), ("falling", 0)):
        starts = [decks.DATA_START + index * UNIT for index in range(1, len(bits))
                  if bits[index] == value and bits[index - 1] != value]
        taps = [edges_of(name, direction) for name in decks.data_taps()]
        rows = follow(taps, starts, UNIT / 2, end)
        found += [(start, value, row) for start, row in zip(starts, rows)]
    found.sort(key=lambda entry: entry[0])
    if not found:
        raise steps.StepError("the sent data holds no transition")
    return np.array([row for _, _, row in found]), np.array([value for _, value, _ in found])


def expected_samples(transitions, values, first, launches, end, guard=GUARD):
    """Sent bit at every sample of every launch, and whether the sample lies clear of its data edges.

    launches holds the clock tap times of each launch; sample k (1 to 16) is
    data tap k at clock tap k. first is the bit before the first transition.
    A transition that follow left untracked reaches its tap after end less
    UNIT / 2, so samples from there on are not compared.
    """
    count = launches.shape[0]
    expected = np.zeros((count, steps.STAGES), dtype=int)
    clear = np.zeros((count, steps.STAGES), dtype=bool)
    for stage in range(1, steps.STAGES + 1):
        arrived = transitions[:, stage]
        known = np.isfinite(arrived)
        reached, after = arrived[known], values[known]
        if np.any(np.diff(reached) <= 0):
            raise steps.StepError("data edges overtake each other at tap %d" % stage)
        for launch in range(count):
            edge = launches[launch, stage]
            if not np.isfinite(edge) or edge > end - UNIT / 2 - guard:
                continue
            index = np.searchsorted(reached, edge, side="right")
            expected[launch, stage - 1] = after[index - 1] if index else first
            nearest = np.min(np.abs(reached - edge)) if reached.size else np.inf
            clear[launch, stage - 1] = nearest >= guard
    return expected, clear


def read_words(wave, clock, level, delay):
    """Bits w0 to w15 of every word, read delay after each clk_rt edge."""
    time = wave["time"]
    columns = [np.interp(clock + delay, time, wave["v(%s)" % name]) > level for name in WORDS]
    return np.array(columns, dtype=int).T.reshape(len(clock), len(WORDS))


def mismatches(word, expected, clear):
    return int(np.count_nonzero(clear & (word != expected)))


def fit_offset(words, expected, clear, word_times, launch_times, count=FIT_WORDS):
    """Launch offset that matches the first count words best; a tie fails.

    A launch counts only if it left c0 less than LATENCY periods before its
    word is read, because the PRBS7 repeats after 32 words less one bit and a
    one-UI slip makes up that bit.
    """
    if len(words) < count:
        raise steps.StepError("%d words are too few to align with the PRBS7" % len(words))
    scores = {}
    for offset in range(-count, len(expected)):
        pairs = [(index, index + offset) for index in range(count) if 0 <= index + offset < len(expected)]
        if len(pairs) != count or not all(0 < word_times[index] - launch_times[launch] < LATENCY * PERIOD
                                          for index, launch in pairs):
            continue
        checked = sum(int(np.count_nonzero(clear[launch])) for _, launch in pairs)
        if checked >= 2 * count:
            scores[offset] = sum(mismatches(words[index], expected[launch], clear[launch])
                                 for index, launch in pairs)
    if not scores:
        raise steps.StepError("no launch offset covers the first %d words" % count)
    best = min(scores.values())
    offsets = [offset for offset, score in scores.items() if score == best]
    if len(offsets) != 1:
        raise steps.StepError("launch offsets %s match the first words equally" % offsets)
    return offsets[0]


def word_check(words, expected, clear, word_times, launch_times):
    """Every word against the launch that it must hold, and against its neighbours where it does not."""
    offset = fit_offset(words, expected, clear, word_times, launch_times)
    rows = []
    for index, word in enumerate(words):
        launch = index + offset
        if not 0 <= launch < len(expected) or not np.any(clear[launch]):
            continue
        errors = mismatches(word, expected[launch], clear[launch])
        kind = "ok"
        if errors:
            kind = "wrong"
            for shift, name in ((-1, "repeated"), (1, "lost")):
                other = launch + shift
                if (0 <= other < len(expected) and np.any(clear[other])
                        and mismatches(word, expected[other], clear[other]) == 0):
                    kind = name
        rows.append({"word": index, "launch": launch, "errors": errors, "kind": kind,
                     "checked": int(np.count_nonzero(clear[launch]))})
    if not rows:
        raise steps.StepError("no word could be checked against the PRBS7")
    return offset, rows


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


def window_steps(edges_of, window):
    """Sixteen steps (s) from the rising data edges within a window, or the reason there are none."""
    start, stop = window
    clock = [found[(found >= start) & (found <= stop)] for found in (edges_of(n, "rising") for n in decks.clock_taps())]
    data = [found[(found >= start - UNIT) & (found <= stop)]
            for found in (edges_of(n, "rising") for n in decks.data_taps())]
    return steps.summary(data, clock, PERIOD, UNIT / 2, PERIOD / 2)


def flop_margins(edges_of, after=0.0):
    """Least setup and hold (s) of every retimer flop over its clock edges from after; a quiet flop fails."""
    margins = {}
    for data, clock, output in CAPTURES:
        edges = edges_of(clock, "rising")
        moves = np.sort(np.concatenate([edges_of(data, "rising"), edges_of(data, "falling")]))
        setup, hold = decks.edge_margins(moves[moves > after - PERIOD], edges[edges > after], PERIOD)
        if setup is None or hold is None:
            raise steps.StepError("no edge of %s near a clk_rt edge" % data)
        margins[output] = (setup, hold)
    return margins


def window_margins(edges_of, window):
    """Least setup and hold (s) of every retimer flop over its clock edges within a window."""
    start, stop = window
    margins = {}
    for data, clock, output in CAPTURES:
        edges = edges_of(clock, "rising")
        edges = edges[(edges >= start) & (edges < stop)]
        moves = np.sort(np.concatenate([edges_of(data, "rising"), edges_of(data, "falling")]))
        setup, hold = decks.edge_margins(moves, edges, PERIOD)
        if setup is not None and hold is not None:
            margins[output] = (setup, hold)
    if not margins:
        raise steps.StepError("no retimer data edge near a clk_rt edge in %.4g to %.4g s" % window)
    return margins


def least(margins, side):
    """Flop and value (s) of the least setup (side 0) or hold (side 1)."""
    name = min(margins, key=lambda output: margins[output][side])
    return name, margins[name][side]


def measure(bench):
    names = ["v(%s)" % node for node in saved_nodes()]
    wave = ngspice.read_wrdata(bench.folder / "slip.dat", names)
    time, level = wave["time"], bench.vdd / 2
    end = float(time[-1])

    def edges_of(name, direction):
        return waves.crossings(time, wave["v(%s)" % name], level, direction)

    c0, c16 = edges_of("cin_p", "rising"), edges_of("xs.c16p", "rising")
    errors = decks.phase_errors(c0[c0 > FILL_END], c16, PERIOD)
    if len(errors) < SLIP_END:
        raise steps.StepError("only %d c16 edges within half a period of c0" % len(errors))
    vctl = [float(np.interp(edge, time, wave["v(%s)" % decks.VCTL])) for edge, _ in errors]

    # words against the sent PRBS7
    bits = sent_bits()
    launches = follow([edges_of(name, "rising") for name in decks.clock_taps()], c0, PERIOD / 4, end)
    transitions, values = data_transitions(bits, edges_of, end)
    expected, clear = expected_samples(transitions, values, bits[0], launches, end)
    clk_rt = edges_of("clk_rt", "rising")
    read = clk_rt[(clk_rt > BEFORE_WINDOW[0]) & (clk_rt + PERIOD / 2 <= end)]
    words = read_words(wave, read, level, PERIOD / 2)
    offset, rows = word_check(words, expected, clear, read, launches[:, 0])

    margins = flop_margins(edges_of, BEFORE_WINDOW[0])
    lock = wave["v(dll_lock)"] > level
    windows = {"before": BEFORE_WINDOW, "slip": SLIP_WINDOW, "after": AFTER_WINDOW,
               "recover": RECOVER_WINDOW}
    return {
        "errors": errors, "vctl": vctl,
        "clk_word_min_ns": shortest_period(edges_of("clk_word", "rising"), BEFORE_WINDOW[0]) * 1e9,
        "clk_rt_min_ns": shortest_period(clk_rt, BEFORE_WINDOW[0]) * 1e9,
        "c0_min_ns": shortest_period(c0, BEFORE_WINDOW[0]) * 1e9,
        "word_times": read, "word_rows": rows, "launch_offset": offset,
        "margins": margins,
        "lock_low_after_fill": bool(np.any(~lock[time > BEFORE_WINDOW[0]])),
        "windows": windows, "edges_of": edges_of,
    }
