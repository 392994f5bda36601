# ==============================================================================
# chain_decks.py            sampler decks: lock search and closed DLL
# ==============================================================================

import pathlib

import numpy as np
from scipy.interpolate import PchipInterpolator

from ormatch import deck_parts, ngspice, steps, waves

PERIOD = 3.2e-9
UNIT = PERIOD / 4
CLOCK_START = 0.2e-9
DATA_START = 0.5e-9
EDGE = 60e-12
SWEEP_FIRST = 2.0 * PERIOD
SWEEP_MARGIN = 0.6e-9
SWEEP_RETRIES = 3
SEARCH_POINTS_MAX = 4
SEARCH_CLOSE = 50e-12
SLOPE_GUESS = 9e-9       # s/V near lock, first step of the search only
SEARCH_STEP_MIN = 0.002
SEARCH_STEP_MAX = 0.15
EDGE_BOUND = CLOCK_START + 4 * PERIOD + SWEEP_MARGIN   # longest first-edge run of the search
FILL = 1.9 * PERIOD                      # between c0's second edge and c16's first
FIRST_COMPARE = CLOCK_START + 2 * PERIOD  # c0's third edge against c16's first
SETTLE = 0.0
SETTLE_MAX = 8 * PERIOD
MEASURE = 6
LOCKED_PS = 5.0
WANDER_FROM = 5 * PERIOD                 # first c16 edge read left c0 three periods after the start
WANDER_COMPARISONS = 32                  # the trips of these c16 edges see every PRBS7 bit
COMPLIANCE = 0.3
IREF = 20e-6
PRBS_BITS = 127
TIME_STEP = "20p"

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def prbs7(count, seed=0x5A):
    """PRBS7 (x^7 + x^6 + 1) bits, earliest first."""
    state, bits = seed & 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def data_pwl(bits, high):
    """PWL pairs of an NRZ pattern with EDGE transitions, one UI a bit."""
    points, level = ["0 %s" % ("0" if not bits[0] else high)], bits[0]
    for index, bit in enumerate(bits[1:], start=1):
        if bit != level:
            start = DATA_START + index * UNIT
            points.append("%.4e %s" % (start, high if level else "0"))
            points.append("%.4e %s" % (start + EDGE, high if bit else "0"))
            level = bit
    return " ".join(points)


def drivers(data=True, iref=IREF, bits=PRBS_BITS):
    """Kit inverters behind pulse sources, bias_gen fed from iref with a 1 Mohm shunt.

    data is True for PRBS7 of the given number of bits, "toggle" for a 1010
    pattern that lasts any run, a list of bits, or False for a held input.
    """
    if isinstance(data, (list, tuple)):
        if len(data) < 2 or any(bit not in (0, 1) for bit in data):
            raise ngspice.SimulationError("a data pattern needs two or more bits of 0 and 1")
        data_p = "pwl(%s)" % data_pwl(list(data), "{vdd}")
        data_n = "pwl(%s)" % data_pwl([1 - bit for bit in data], "{vdd}")
    elif data == "toggle":
        data_p = "pulse(0 {vdd} %g 60p 60p %g %g)" % (DATA_START, UNIT - EDGE, 2 * UNIT)
        data_n = "pulse({vdd} 0 %g 60p 60p %g %g)" % (DATA_START, UNIT - EDGE, 2 * UNIT)
    elif data:
        pattern = prbs7(bits)
        data_p = "pwl(%s)" % data_pwl(pattern, "{vdd}")
        data_n = "pwl(%s)" % data_pwl([1 - bit for bit in pattern], "{vdd}")
    else:
        data_p, data_n = "0", "{vdd}"
    return """
* stimulus drivers: kit inverters behind sources with 60 ps edges
%(stim_inv)s

vdd vdd 0 {vdd}
vck_p ck_p 0 pulse(0 {vdd} %(clock_delay)g 60p 60p %(clock_width)g %(period)g)
vck_n ck_n 0 pulse({vdd} 0 %(clock_delay)g 60p 60p %(clock_width)g %(period)g)
vdt_p dt_p 0 %(data_p)s
vdt_n dt_n 0 %(data_n)s
xdck_p ck_n cin_p vdd 0 stim_inv
xdck_n ck_p cin_n vdd 0 stim_inv
xddt_p dt_n din_p vdd 0 stim_inv
xddt_n dt_p din_n vdd 0 stim_inv

* bias: iref with a 1 Mohm shunt into bias_gen; idac into a diode as in phase_dac
iref 0 iref %(iref)g
rshunt iref 0 1meg
xbias_gen iref vbn_tail idac idll icp vdd 0 bias_gen
xdac_diode idac idac 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
""" % {"clock_delay": CLOCK_START, "clock_width": PERIOD / 2 - 60e-12, "period": PERIOD,
       "data_p": data_p, "data_n": data_n, "iref": iref, "stim_inv": deck_parts.stim_inv()}


def sampler_text():
    """The sampler subcircuit of spice/sampler.spice, for benches that derive a variant."""
    text = (ngspice.LEVELS / "sampler.spice").read_text()
    start = text.find(".subckt sampler ")
    end = text.find(".ends sampler", start)
    if start < 0 or end < 0:
        raise ngspice.SimulationError("spice/sampler.spice holds no sampler subcircuit")
    body = text[start:end + len(".ends sampler")]
    if len([line for line in body.splitlines() if line.split()[:1] == ["xcp"]]) != 1:
        raise ngspice.SimulationError("the sampler must hold exactly one charge pump line xcp")
    return body


WORDS = " ".join("w%d" % index for index in range(16))
VCTL = "vctl"
CLOSED = ("xs din_p din_n cin_p cin_n idll icp dll_rst %s %s clk_rt clk_word dll_lock vdd 0 sampler"
          % (VCTL, WORDS))

# vctl follows vset while hold is high; the switch is ideal, so it injects no charge
FORCE = """
vset vset 0 %(value).6f
vhold hold 0 %(hold)s
sforce vset vctl hold 0 force_switch
.model force_switch sw vt={vdd/2} vh=0.1 ron=1 roff=1e12
vrst dll_rst 0 %(hold)s
"""

# Newton fails on this deck from the chain nodesets, so the operating point
# goes straight to source stepping (461 iterations at tt under KLU). No DC
# operating point goes ahead of the transient, because the transient's own
# source stepping took 1640 iterations after one.
OP_OPTIONS = ".options noopiter gminsteps=0"
# from the nodesets of an earlier run Newton converges, and source stepping backs it up
STATE_OPTIONS = ".options gminsteps=0"
STATE = "state.nodeset"
# Nodes the deck's own sources drive. A nodeset holds nothing there, and hold,
# which only the force switch's control reads, has no matrix entry under KLU to
# take one, so a run given it stops with "out of memory".
DRIVEN = ("vdd", "ck_p", "ck_n", "dt_p", "dt_n", "vset", "hold", "dll_rst")
OP_FAILED = "operating point could not be simulated"


# Sampler instance and chain inputs of the sampler decks. A deck that holds the
# sampler deeper (the receiver steps deck) passes its own.
SAMPLER = "xs"
INPUTS = {"cin_p": "cin_p", "cin_n": "cin_n", "din_p": "din_p", "din_n": "din_n"}


def window_path(index, sampler=SAMPLER):
    """Path of sampler window index (1 to 4) in the sampler decks."""
    return "%s.xwin%d" % (sampler, index)


def clock_taps(sampler=SAMPLER, entry="cin_p"):
    names = [entry]
    for index in range(1, 5):
        names += [ngspice.window_node(window_path(index, sampler), "c%dp" % stage) for stage in range(3)]
        names.append("%s.c%dp" % (sampler, 4 * index))
    return names


def data_taps(sampler=SAMPLER, entry="din_p"):
    names = [entry]
    for index in range(1, 5):
        names += [ngspice.window_node(window_path(index, sampler), "d%dp" % stage) for stage in range(3)]
        names.append("%s.d%dp" % (sampler, 4 * index))
    return names


def nodesets(flat, sampler=SAMPLER, inputs=None):
    """Chain state for a low clock and low data, so the operating point finds no latch.

    flat is true where the windows are extracted, whose clock cells' inner
    mid nets carry flat names. inputs maps the sampler's chain inputs to the
    deck's nets.
    """
    inputs = INPUTS if inputs is None else inputs
    low, high = [inputs["cin_p"], inputs["din_p"]], [inputs["cin_n"], inputs["din_n"]]
    for chain in ("c", "d"):
        for index in range(1, 5):
            for stage in range(3):
                low.append(ngspice.window_node(window_path(index, sampler), "%s%dp" % (chain, stage)))
                high.append(ngspice.window_node(window_path(index, sampler), "%s%dn" % (chain, stage)))
            low.append("%s.%s%dp" % (sampler, chain, 4 * index))
            high.append("%s.%s%dn" % (sampler, chain, 4 * index))
    for index in range(1, 5):
        low.append("%s.cmid%d" % (sampler, index))
        high.append(ngspice.window_node(window_path(index, sampler), "m0n"))
        for stage in range(1, 4):
            low.append(ngspice.window_node(window_path(index, sampler), "m%d" % stage))
            high.append(ngspice.window_node(window_path(index, sampler), "xc%d.midn" % stage, flat))
    return ".nodeset %s\n.nodeset %s" % (" ".join("v(%s)=0" % name for name in low),
                                         " ".join("v(%s)={vdd}" % name for name in high))


def half_cell_taps(window, flat, sampler=SAMPLER, entry="cin_p"):
    """Window input and the outputs of its eight clock half cells, in chain order.

    flat is true where the windows are extracted: the mid net of a clock tap
    cell lies inside that leaf, so its name depends on the view.
    """
    path = window_path(window, sampler)
    entry = entry if window == 1 else "%s.c%dp_next" % (sampler, 4 * (window - 1))
    names = [entry, ngspice.window_node(path, "m0p"), ngspice.window_node(path, "c0p")]
    for index in range(1, 4):
        names.append(ngspice.window_node(path, "xc%d.midp" % index, flat))
        names.append(ngspice.window_node(path, "c%dp" % index) if index < 3 else "%s.c%dp" % (sampler, 4 * window))
    return names


def save_line(names):
    return " ".join("v(%s)" % name for name in names)


# ------------------------------------------------------------------------------
# Sampler deck: vctl forced, then released into the closed loop
# ------------------------------------------------------------------------------

def sampler_deck(bench, name, value, stop, release=None, data=True, iref=IREF, extra="", saves=(),
                 currents=(), options=OP_OPTIONS, state=None, keep_state=False, first_edge=False,
                 bits=PRBS_BITS, then=(), step=TIME_STEP):
    """Closed sampler with vctl forced to value and dll_rst high until release (for ever if None).

    Every sweep point and the closed loop share this netlist, so a mismatch
    seed draws the same devices in all of them. keep_state writes every node
    at the operating point to NAME_state.raw (see keep_state_of), and state
    takes the nodesets made from it for a later run. With first_edge the run
    ends at the first point past three quarters of vdd on c16, so stop is
    only a bound. then holds (name, value) pairs of further first-edge runs
    in the same deck, each written to NAME.dat.
    """
    if then and (not first_edge or keep_state or release is not None):
        raise ngspice.SimulationError("later runs in one deck need held first-edge runs")
    if release is None:
        hold = "{vdd}"
    else:
        hold = "pwl(0 {vdd} %.4g {vdd} %.4g 0)" % (release, release + 50e-12)
    vectors = save_line(list(dict.fromkeys(list(clock_taps()) + list(saves))))
    kept = " ".join([vectors] + ["i(%s)" % name for name in currents])
    start = nodesets(ngspice.extracted_window(bench.cells))
    if state is not None:
        start, options = read_state(state), STATE_OPTIONS if options else options
    run = ["run"]
    if first_edge:
        run = [c16_stop(bench.vdd)] + edge_stop(name)
    control = ["save %s" % kept] + run
    if keep_state:
        # every vector is kept in this run, and the first point of each is the operating point
        control = run + ["set filetype=ascii", "write %s_state.raw" % name]
    body = "\n".join([
        drivers(data, iref, bits), CLOSED, FORCE % {"value": value, "hold": hold}, start,
        extra,
        options,
        ".tran %s %.4g" % (step, stop),
        ".control",
    ] + control + [
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata %s.dat %s" % (name, vectors),
    ] + later_runs(bench, then, stop, vectors) + [
        # ngspice -b runs the analysis again after the control block when the deck holds .meas
        "quit",
        ".endc",
    ])
    title = ("sampler with vctl held at %.4f V" % value if release is None else
             "sampler from vctl %.4f V, released at %.3g s" % (value, release))
    return bench.deck("%s.sp" % name, title, body, levels=["clock_cell", "window", "sampler"])


def later_runs(bench, then, stop, vectors):
    """Control lines of further first-edge runs at other values of vset, in the order given."""
    lines = []
    for name, value in then:
        # A stop condition is read on the current plot, which is still the last run's with c16
        # high, so the plots go before the next run or it stops at its first point.
        lines += ["delete all", "destroy all", "alter vset %.6f" % value,
                  c16_stop(bench.vdd),
                  "tran 20p %.4g >& %s.tran" % (stop, name), stop_report_copy("%s.tran" % name),
                  "wrdata %s.dat %s" % (name, vectors)]
    return lines + ["rusage all"] if lines else []


def c16_stop(vdd):
    """Stop condition of a first-edge run: c16 past three quarters of vdd."""
    return "stop when v(xs.c16p) > %.4f" % (0.75 * vdd)


def edge_stop(name):
    """Control lines of a run that a stop condition may end.

    ngspice reports the stop on a doAnalyses line, with whatever error
    message it last kept, and ngspice.run takes that line for a failure. The
    run's own output therefore goes to NAME.tran and is copied into the log
    with the line after the stop report renamed, so ngspice.run still finds
    every real failure.
    """
    return ["run >& %s.tran" % name, stop_report_copy("%s.tran" % name)]


def stop_report_copy(path):
    """Control line that copies a stopped run's output into the log, stop reports renamed."""
    return 'shell sed -e "/condition met/,+1 s/^doAnalyses:/stop reported:/" %s' % path


def state_nodesets(path):
    """Nodesets of every node voltage but the driven ones at the first point of an ASCII raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ngspice.SimulationError("%s is missing" % path)
    names, values, count = [], [], None
    with open(path) as handle:
        for line in handle:
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                if count is None:
                    raise ngspice.SimulationError("%s gives no variable count" % path)
                for _ in range(count):
                    words = handle.readline().split()
                    if len(words) < 3:
                        raise ngspice.SimulationError("%s has a short variable list" % path)
                    names.append((words[1], words[2]))
            elif line.startswith("Values:"):
                while len(values) < len(names):
                    words = handle.readline().split()
                    if not words:
                        raise ngspice.SimulationError("%s ends inside its first point" % path)
                    values.append(float(words[-1]))
                break
    if not names or len(values) != len(names):
        raise ngspice.SimulationError("%s holds no first point" % path)
    entries = []
    for (name, kind), value in zip(names, values):
        if kind != "voltage" or "#" in name:
            continue
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        if node.lower() in DRIVEN:
            continue
        entries.append("+ v(%s)=%.6g" % (node, value))
    if len(entries) < 2 * len(clock_taps()):
        raise ngspice.SimulationError("%s holds only %d node voltages" % (path, len(entries)))
    return ".nodeset\n" + "\n".join(entries)


def read_state(path):
    """Nodesets written by keep_state_of."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ngspice.SimulationError("%s is missing" % path)
    text = path.read_text()
    if not text.startswith(".nodeset\n"):
        raise ngspice.SimulationError("%s holds no nodesets" % path)
    return text


def keep_state_of(bench, name):
    """Turn the raw file of run name into the nodesets of later runs, and drop the raw file."""
    raw = bench.folder / ("%s_state.raw" % name)
    (bench.folder / STATE).write_text(state_nodesets(raw))
    raw.unlink()
    return bench.folder / STATE


def run_sampler(bench, name, *args, **settings):
    """Run a sampler deck; where the short start finds no operating point, run the full sequence."""
    try:
        return ngspice.run(sampler_deck(bench, name, *args, **settings))
    except ngspice.SimulationError:
        outputs = [bench.folder / ("%s.%s" % (name, kind)) for kind in ("log", "tran")]
        if not any(OP_FAILED in path.read_text() for path in outputs if path.is_file()):
            raise
    return ngspice.run(sampler_deck(bench, name, *args, options="", **settings))


def rising_ends(bench, name):
    """Rising edges (s) of c0 and c16 in a run; a run with none at c0 fails."""
    wave = ngspice.read_wrdata(bench.folder / ("%s.dat" % name), ["v(%s)" % n for n in clock_taps()])
    c0, c16 = (waves.crossings(wave["time"], wave["v(%s)" % tap], bench.vdd / 2, "rising")
               for tap in (clock_taps()[0], clock_taps()[-1]))
    if c0.size == 0:
        raise steps.StepError("%s: no clock edge at c0" % name)
    return c0, c16


def first_edge_delay(bench, name):
    """c0 to c16 delay (s) of the first edge, or None when it has not left the chain."""
    c0, c16 = rising_ends(bench, name)
    if c16.size == 0:
        return None
    return float(c16[0] - c0[0])


SETTLED_FIRST = 3
SETTLED_LAST = 5


def settled_delay(c0, c16, first=SETTLED_FIRST, last=SETTLED_LAST):
    """Mean c0 to c16 delay (s) of the rising edges first to last, counted from 1.

    The first edges leave the operating point and run tens of ps off the
    later ones, so they are skipped. The settled edges must agree within half
    a UI, which a dropped or extra edge breaks.
    """
    c0, c16 = np.asarray(c0, dtype=float), np.asarray(c16, dtype=float)
    if c0.size < last or c16.size < last:
        raise steps.StepError("edges %d to %d are needed, c0 has %d and c16 %d"
                              % (first, last, c0.size, c16.size))
    delays = chain_delays(c0, c16)[first - 1:last]
    if np.ptp(delays) >= UNIT / 2:
        raise steps.StepError("the settled edges disagree: %s ps"
                              % ", ".join("%.1f" % (delay * 1e12) for delay in delays))
    return float(np.mean(delays))


def settled_edge_delay(bench, name, first=SETTLED_FIRST, last=SETTLED_LAST):
    """First-edge and settled c0 to c16 delays (s) of a run, or None when too few edges left c16."""
    c0, c16 = rising_ends(bench, name)
    if c16.size < last:
        return None
    return float(c16[0] - c0[0]), settled_delay(c0, c16, first, last)


def guess_stop(delays):
    if not delays:
        guess = SWEEP_FIRST
    elif len(delays) == 1:
        guess = 1.2 * delays[0]
    else:
        guess = delays[-1] + 1.5 * (delays[-1] - delays[-2])
    return CLOCK_START + guess + SWEEP_MARGIN


def run_point(bench, name, value, stop, **options):
    """One point with vctl held, repeated a period longer until its first edge has left c16."""
    for _ in range(SWEEP_RETRIES):
        log = run_sampler(bench, name, value, stop, **options)
        delay = first_edge_delay(bench, name)
        if delay is not None:
            return delay, log, stop
        stop += PERIOD
    raise ngspice.SimulationError("%s: no edge reached c16" % name)


def held_points(bench, names, values, stop, state):
    """First-edge delays (s) of several held vctl values, run one after another in one deck from state.

    Each run finds its own operating point from the same nodesets, as a deck
    of its own would, and the netlist is parsed once. A value whose edge has
    not left c16 by stop runs again alone, a period longer.
    """
    run_sampler(bench, names[0], values[0], stop, first_edge=True, state=state,
                then=list(zip(names[1:], values[1:])))
    delays = []
    for name, value in zip(names, values):
        delay = first_edge_delay(bench, name)
        if delay is None:
            delay, _, _ = run_point(bench, name, value, stop + PERIOD, first_edge=True, state=state)
        delays.append(delay)
    return delays


def lock_point(points, delays):
    """vctl (V) where the chain delay is two periods, monotonic interpolation."""
    points = np.asarray(points, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if points.size < 2 or points.shape != delays.shape or not np.all(np.isfinite(delays)):
        raise ngspice.SimulationError("lock point needs two or more matching finite points")
    if np.any(np.diff(points) <= 0):
        raise ngspice.SimulationError("sweep points must increase: %s" % points)
    if np.any(np.diff(delays) <= 0):
        raise ngspice.SimulationError("chain delay is not increasing with vctl: %s" % delays)
    if not delays[0] < 2 * PERIOD < delays[-1]:
        raise ngspice.SimulationError("two periods lie outside the swept delays %.3g to %.3g s"
                                      % (delays[0], delays[-1]))
    curve = PchipInterpolator(delays, points)
    return float(curve(2 * PERIOD))


def next_point(points, delays, low, high):
    """Next vctl (V) of the search: a step on the expected slope, then secant steps.

    The secant runs through the last two points and may reach past them,
    within the band from low to high.
    """
    if not points or len(points) != len(delays) or not np.all(np.isfinite(delays)):
        raise ngspice.SimulationError("the lock search needs matching finite points")
    target = 2 * PERIOD
    if len(points) == 1:
        step = (target - delays[0]) / SLOPE_GUESS
        step = np.sign(step) * min(max(abs(step), SEARCH_STEP_MIN), SEARCH_STEP_MAX)
        value = points[0] + step
    else:
        (first, second), (early, late) = points[-2:], delays[-2:]
        if first == second:
            raise ngspice.SimulationError("the lock search ran one point twice: %.4f V" % first)
        slope = (late - early) / (second - first)
        if not slope > 0:
            raise ngspice.SimulationError("chain delay is not increasing with vctl: %.4g s at %.4f V, "
                                          "%.4g s at %.4f V" % (early, first, late, second))
        value = second + (target - late) / slope
    if not low <= value <= high:
        raise ngspice.SimulationError("the lock point lies outside %.2f to %.2f V (next point %.4f V)"
                                      % (low, high, value))
    return float(value)


def lock_vctl(bench, ends=False):
    """vctl (V) of a two-period chain, and the points (V) and delays (s) run to find it.

    The search runs vdd / 2, one step on the expected slope and then secant
    steps until a point comes within SEARCH_CLOSE of two periods, and the lock
    point is the secant through the last two. A point that close kept the
    error of the secant from the curvature within 3 ps at tt and ff. With ends, the
    points at both edges of the pump's compliance are run too, for a curve of
    the whole range.
    """
    low, high = COMPLIANCE, bench.vdd - COMPLIANCE
    points, delays = [bench.vdd / 2], []
    state = bench.folder / STATE
    for index in range(SEARCH_POINTS_MAX):
        if index:
            points.append(next_point(points, delays, low, high))
        start = {"state": state} if index else {"keep_state": True}
        delay, _, _ = run_point(bench, "sweep%d" % index, points[-1], EDGE_BOUND, first_edge=True, **start)
        delays.append(delay)
        if not index:
            keep_state_of(bench, "sweep0")
        if index and abs(delay - 2 * PERIOD) <= SEARCH_CLOSE:
            break
    vctl = next_point(points, delays, low, high)
    if ends:
        names = ["sweep%d" % index for index in range(len(points), len(points) + 2)]
        delays += held_points(bench, names, (low, high), EDGE_BOUND, state)
        points += [low, high]
    order = np.argsort(points)
    return vctl, np.asarray(points)[order], np.asarray(delays)[order]


# ------------------------------------------------------------------------------
# Closed loop from the lock point
# ------------------------------------------------------------------------------

# retimer flops as (data, clock, output): bank A, its second stage A2 behind
# the hold delays, and bank B
def retimer_flops(sampler=SAMPLER, word="w%d"):
    return ([("%s.s%d" % (sampler, k), "%s.clk_rt_a" % sampler, "%s.a%d" % (sampler, k)) for k in range(1, 9)]
            + [("%s.a%d_late" % (sampler, k), "%s.clk_rt_a" % sampler, word % (k - 1)) for k in range(1, 9)]
            + [("%s.s%d" % (sampler, k), "%s.clk_rt_b" % sampler, word % (k - 1)) for k in range(9, 17)])


RETIMER = retimer_flops()


def closed_saves(flat):
    """Nodes that the closed run keeps: taps, retimer pins, bias, lock and the half-cell outputs."""
    halves = [name for window in range(1, 5) for name in half_cell_taps(window, flat) + ["xs.cmid%d" % window]]
    return (data_taps() + sorted({name for flop in RETIMER for name in flop[:2]})
            + [VCTL, "xs.vbn", "xs.vbp", "dll_lock"]
            + [name for name in halves if name not in clock_taps()])


# flop pins of every stage, for the polarity gap and tap latency of a seed
FLOP_PINS = ["din_n"] + [ngspice.window_node(window_path(window), "t%s%dp" % (pin, stage))
                         for pin in "dc" for window in range(1, 5) for stage in range(4)]


def run_closed(bench, vctl, settle=SETTLE, measure=MEASURE):
    """Sampler forced to vctl for FILL and then closed, run for settle and measure periods.

    The detector is released before the first edge reaches c16, so the first
    comparison is of that edge with the third edge at c0.
    """
    stop = FIRST_COMPARE + settle + (measure + 0.5) * PERIOD + 4 * EDGE
    state = bench.folder / STATE
    flat = ngspice.extracted_window(bench.cells)
    return run_sampler(bench, "closed", vctl, stop, release=FILL, saves=closed_saves(flat) + FLOP_PINS,
                       state=state if state.is_file() else None)


def phase_errors(c0, c16, period):
    """(time, c16 - c0) for every c0 edge with a c16 edge within half a period of it."""
    c0, c16 = np.asarray(c0, dtype=float), np.asarray(c16, dtype=float)
    result = []
    for edge in c0:
        near = c16[np.abs(c16 - edge) < period / 2]
        if near.size:
            result.append((edge, float(near[0] - edge)))
    return result


def wander(errors, start=WANDER_FROM, count=None):
    """Peak-to-peak (s) of c16 - c0 and the values read, from the c0 edge at start (s) on.

    With count exactly that many comparisons are read, and fewer fail.
    """
    read = [error for time, error in errors if time >= start]
    if count is not None:
        if len(read) < count:
            raise steps.StepError("%d comparisons from %.3g s, %d needed" % (len(read), start, count))
        read = read[:count]
    if len(read) < 2:
        raise steps.StepError("fewer than two comparisons from %.3g s for the wander" % start)
    return float(max(read) - min(read)), read


def settled_from(errors, limit):
    """Time and index of the first c0 edge at which |c16 - c0| is within limit (s)."""
    for index, (time, error) in enumerate(errors):
        if abs(error) <= limit:
            return time, index
    return None, None


def edge_margins(data, clock, period):
    """Least setup and hold time (s) of data edges around rising clock edges.

    Setup is the clock edge less the last data edge before it, hold the next
    data edge less the clock edge; edges more than a period away are ignored.
    """
    data, clock = np.sort(np.asarray(data, dtype=float)), np.asarray(clock, dtype=float)
    setups, holds = [], []
    for edge in clock:
        before = data[(data < edge) & (data > edge - period)]
        after = data[(data >= edge) & (data < edge + period)]
        if before.size:
            setups.append(edge - before[-1])
        if after.size:
            holds.append(after[0] - edge)
    return (min(setups) if setups else None), (min(holds) if holds else None)


def retimer_margins(edges, start, stop, period, flops=RETIMER):
    """Least setup and hold (s) of every retimer flop, by its output, over the clock edges from start to stop.

    edges(name, direction, after, before) gives a node's crossings, and flops
    holds (data, clock, output) names. A flop whose data has no edge near one
    of its clock edges fails the measurement, because the least over the
    flops would otherwise leave it out.
    """
    margins = {}
    for data, clock, output in flops:
        moves = np.concatenate([edges(data, "rising", start - period, stop + period),
                                edges(data, "falling", start - period, stop + period)])
        setup, hold = edge_margins(moves, edges(clock, "rising", start, stop), period)
        if setup is None or hold is None:
            raise steps.StepError("retimer flop %s sees no edge of %s near a %s edge from %.4g to %.4g s"
                                  % (output, data, clock, start, stop))
        margins[output] = (setup, hold)
    return margins


class NotSettled(steps.StepError):
    def __init__(self, message, held_delay):
        super().__init__(message)
        self.held_delay = held_delay


def measure_closed(bench, vctl, measure=MEASURE):
    flat = ngspice.extracted_window(bench.cells)
    names = ["v(%s)" % n for n in dict.fromkeys(clock_taps() + closed_saves(flat))]
    wave = ngspice.read_wrdata(bench.folder / "closed.dat", names)
    time = wave["time"]
    level = bench.vdd / 2

    def edges(name, direction, after=0.0, before=np.inf):
        found = waves.crossings(time, wave["v(%s)" % name], level, direction)
        return found[(found >= after) & (found <= before)]

    held = [edges(name, "rising") for name in ("cin_p", "xs.c16p")]
    if held[0].size == 0 or held[1].size == 0:
        raise steps.StepError("no edge reached c16")
    if held[1][0] < FILL + 2 * EDGE:
        raise steps.StepError("the first edge reached c16 at %.3g s, before the detector was released"
                              % held[1][0])
    held_delay = float(held[1][0] - held[0][0])

    period = steps.period(edges("cin_p", "rising", FILL))
    errors = phase_errors(edges("cin_p", "rising", FILL), edges("xs.c16p", "rising", FILL), period)
    if len(errors) < measure + 1:
        raise steps.StepError("fewer than %d c16 edges to compare with c0" % (measure + 1))
    start, index = settled_from(errors, LOCKED_PS * 1e-12)
    if start is None or len(errors) - index < measure + 1:
        raise NotSettled("|c16 - c0| did not reach %.0f ps %d periods before the end: %s"
                         % (LOCKED_PS, measure, ", ".join("%.1f" % (e * 1e12) for _, e in errors)),
                         held_delay)
    stop = start + measure * period + period / 2

    clock = [edges(name, "rising", start, stop) for name in clock_taps()]
    results = {}
    for direction, crossing in (("rise", "rising"), ("fall", "falling")):
        data = [edges(name, crossing, start - UNIT, stop) for name in data_taps()]
        results[direction] = steps.summary(data, clock, period, UNIT / 2, PERIOD / 2)

    halves = half_cells(edges, start, stop, period, flat)
    per_edge = {}
    for direction, crossing in (("rise", "rising"), ("fall", "falling")):
        data = [edges(name, crossing) for name in data_taps()]
        traced = steps.edge_steps(data, [edges(name, "rising") for name in clock_taps()], period,
                                  UNIT / 2, PERIOD / 2, start - UNIT, min(stop, time[-1] - 1.5 * period))
        per_edge[direction] = {"step16_spread": steps.spread(traced["step16"]),
                               "span_spread": steps.spread(traced["spans"]),
                               "edges": len(traced["spans"])}

    margins = retimer_margins(edges, start, stop, period)
    setup_flop = min(margins, key=lambda output: margins[output][0])
    hold_flop = min(margins, key=lambda output: margins[output][1])

    window = (time >= start) & (time <= stop)
    ripple = {node: float(np.ptp(wave["v(xs.%s)" % node][window])) for node in ("vbn", "vbp")}
    peak, read = wander(errors)
    return {
        "results": results, "period": period, "errors": errors, "settled_at": start,
        "settled_after": start - errors[0][0],
        "held_error_ps": (held_delay - 2 * PERIOD) * 1e12,
        "fill_drift_mv": (float(np.interp(FILL, time, wave["v(%s)" % VCTL])) - vctl) * 1e3,
        "c16_error_ps": abs(errors[index][1]) * 1e12,
        "c16_wander_ps": peak * 1e12, "c16_wander_count": len(read),
        "vctl_final": float(wave["v(%s)" % VCTL][-1]), "vctl_start": vctl,
        "lock_high_fraction": float(np.mean(wave["v(dll_lock)"][window] > level)),
        "setup_ps": margins[setup_flop][0] * 1e12, "hold_ps": margins[hold_flop][1] * 1e12,
        "setup_flop": setup_flop, "hold_flop": hold_flop, "retimer_flops": len(margins),
        "vbn_ripple_mv": ripple["vbn"] * 1e3, "vbp_ripple_mv": ripple["vbp"] * 1e3,
        "half_cells": halves, "per_edge": per_edge,
    }


def half_cells(edges, start, stop, period, flat, sampler=SAMPLER, entry="cin_p"):
    """Mean rising delay (s) of every clock half cell and of the cmid tap, by window, from start to stop.

    edges(name, direction, after, before) gives a node's crossings, and flat
    tells the window view (half_cell_taps). The result maps each window to its
    eight half-cell delays and its cmid tap latency from the window input.
    """
    found = {}
    for window in range(1, 5):
        taps = [edges(name, "rising", start - period, stop + period)
                for name in half_cell_taps(window, flat, sampler, entry)]
        delays = [steps.cell_delay(taps[k], taps[k + 1], period / 2) for k in range(len(taps) - 1)]
        tap = steps.cell_delay(taps[0], edges("%s.cmid%d" % (sampler, window), "rising", start - period,
                                              stop + period), period / 2)
        found[window] = {"halves": delays, "cmid": tap}
    return found


def locked_steps(bench, vctl, points=(), delays=(), measure=MEASURE):
    """Closed DLL started at vctl, measured over measure periods once |c16 - c0| is within 5 ps.

    The first run is sized for a loop whose first comparison is within 5 ps.
    Where it is not, and the search points are given, the first edge of that
    run is one more point, the secant through the two points nearest lock
    gives a new start and a run one period longer follows. Without them the
    loop is run again from vctl for SETTLE_MAX.
    """
    before = ngspice.cpu_seconds()
    log = run_closed(bench, vctl, measure=measure)
    runs = 1
    try:
        found = measure_closed(bench, vctl, measure)
    except NotSettled as error:
        runs = 2
        if len(points):
            known = sorted(zip(list(points) + [vctl], list(delays) + [error.held_delay]),
                           key=lambda pair: -abs(pair[1] - 2 * PERIOD))
            vctl = next_point([p for p, _ in known[-2:]], [d for _, d in known[-2:]],
                              COMPLIANCE, bench.vdd - COMPLIANCE)
            log = run_closed(bench, vctl, PERIOD, measure)
        else:
            log = run_closed(bench, vctl, SETTLE_MAX, measure)
        found = measure_closed(bench, vctl, measure)
    rise = found["results"]["rise"]
    combined = steps.worst(list(found["results"].values()), found["period"])
    found.update({
        "steps_ps": [float(step * 1e12) for step in rise["steps"]],
        "steps_fall_ps": [float(step * 1e12) for step in found["results"]["fall"]["steps"]],
        "span_ns": float(rise["span"] * 1e9),
        "step_min_ps": combined["step_min"] * 1e12, "step_max_ps": combined["step_max"] * 1e12,
        "span_worst_ns": combined["span"] * 1e9,
        "closed_runs": runs,
        "closed_op_s": ngspice.operating_point_seconds(log),
        "cpu_s": ngspice.cpu_seconds() - before,
    })
    return found


# ------------------------------------------------------------------------------
# Start-up: reset, detector enable and the first comparisons
# ------------------------------------------------------------------------------

STARTUP_RELEASE = 3 * PERIOD
LOCK_RELEASE = 2e-6


def startup_deck(bench, vctl, release, stop):
    """Closed sampler from vctl with dll_rst held until release, data toggling."""
    body = "\n".join([
        drivers("toggle"), CLOSED, nodesets(ngspice.extracted_window(bench.cells)),
        "vrst dll_rst 0 pwl(0 {vdd} %.4g {vdd} %.4g 0)" % (release, release + 50e-12),
        ".ic v(%s)=%.6f" % (VCTL, vctl),
        ".tran 20p %.4g" % stop,
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata startup.dat %s %s v(vctl) v(xs.up) v(xs.dn) v(dll_lock)"
        % (save_line(clock_taps()), save_line(data_taps())),
        ".endc",
    ])
    return bench.deck("startup.sp", "closed DLL through dll_rst and the detector enable", body,
                      levels=["clock_cell", "window", "sampler"])


def pulse_widths(rises, falls):
    """Width (s) of every high pulse, from each rising edge to the next falling one."""
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    widths = []
    for edge in rises:
        later = falls[falls > edge]
        if later.size:
            widths.append(float(later[0] - edge))
    return widths


def chain_delays(c0, c16):
    """Delay (s) of every edge from c0 to c16, the k-th c16 edge launched by the k-th c0 edge.

    This holds for a chain started from rest, whose first output edge is the
    first input edge.
    """
    c0, c16 = np.asarray(c0, dtype=float), np.asarray(c16, dtype=float)
    count = min(c0.size, c16.size)
    if count < 2:
        raise steps.StepError("fewer than two edges through the chain")
    delays = c16[:count] - c0[:count]
    if np.any(delays <= 0):
        raise steps.StepError("a c16 edge comes before the c0 edge that launched it")
    return delays


def measure_startup(bench, release):
    names = (["v(%s)" % n for n in clock_taps() + data_taps()]
             + ["v(vctl)", "v(xs.up)", "v(xs.dn)", "v(dll_lock)"])
    wave = ngspice.read_wrdata(bench.folder / "startup.dat", names)
    time, level = wave["time"], bench.vdd / 2

    def edges(name, direction):
        return waves.crossings(time, wave["v(%s)" % name], level, direction)

    c0, c16 = edges("cin_p", "rising"), edges("xs.c16p", "rising")
    delays = chain_delays(c0, c16)
    rates = np.diff(delays)
    vctl = [float(np.interp(edge, time, wave["v(vctl)"])) for edge in c16[:delays.size]]
    pulses = list(zip(pulse_widths(edges("xs.up", "rising"), edges("xs.up", "falling")),
                      pulse_widths(edges("xs.dn", "rising"), edges("xs.dn", "falling"))))
    lock = wave["v(dll_lock)"] > level
    lock_time = None
    if lock[-1]:
        low = np.where(~lock)[0]
        lock_time = float(time[low[-1] + 1] if low.size else time[0]) * 1e6
    span = None
    if time[-1] > release + 4 * PERIOD:
        start = time[-1] - 3 * PERIOD
        clock = [found[found > start] for found in (edges(n, "rising") for n in clock_taps())]
        data = [found[found > start - UNIT] for found in (edges(n, "rising") for n in data_taps())]
        try:
            span = steps.summary(data, clock, PERIOD, UNIT / 2, PERIOD / 2)["span"] * 1e9
        except steps.StepError:
            span = None
    return {"delays_ps": list(delays * 1e12), "rates_ps": list(rates * 1e12), "vctl": vctl,
            "pulses_ps": [(up * 1e12, down * 1e12) for up, down in pulses],
            "largest_change_ps": float(np.max(np.abs(rates))) * 1e12 if rates.size else 0.0,
            "final_error_ps": float(delays[-1] - 2 * PERIOD) * 1e12,
            "lock_at_end": int(lock[-1]), "lock_time_us": lock_time, "span_ns": span}


# ------------------------------------------------------------------------------
# Wander of c16 - c0 at a held vctl
# ------------------------------------------------------------------------------

WANDER_NODES = ("xs.vbn", "xs.vbn_win4", "xs.vss_ring")


def held_wander(bench, vctl, start=WANDER_FROM, count=WANDER_COMPARISONS, data=True, name="wander"):
    """Every comparison (time, c16 - c0 in s) of a run held at vctl, long enough for count from start.

    The run also keeps the data taps, vbn and vss_ring for wander_details.
    """
    first = CLOCK_START + np.ceil((start - CLOCK_START) / PERIOD - 1e-9) * PERIOD
    stop = first + (count - 1) * PERIOD + PERIOD / 4
    bits = int(np.ceil((stop - DATA_START) / UNIT)) + 2
    state = bench.folder / STATE
    run_sampler(bench, name, vctl, stop, bits=bits, data=data, saves=data_taps() + list(WANDER_NODES),
                state=state if state.is_file() else None)
    names = ["v(%s)" % node for node in (clock_taps()[0], clock_taps()[-1])]
    wave = ngspice.read_wrdata(bench.folder / ("%s.dat" % name), names)
    c0, c16 = (waves.crossings(wave["time"], wave[name], bench.vdd / 2, "rising") for name in names)
    return phase_errors(c0, c16, PERIOD)


def wander_details(bench, name="wander", start=WANDER_FROM):
    """Per-edge spreads (s) of step 16 and of the span, and pattern amplitudes (V), of a held run from start on.

    Every data edge that enters from start on and is traced to tap 16 counts,
    each direction apart. vbn is read at the bias and at window 4, and the
    gate drive of window 4 is vbn there less vss_ring.
    """
    names = ["v(%s)" % node for node in dict.fromkeys(clock_taps() + data_taps() + list(WANDER_NODES))]
    wave = ngspice.read_wrdata(bench.folder / ("%s.dat" % name), names)
    time = wave["time"]
    level = bench.vdd / 2
    clock = [waves.crossings(time, wave["v(%s)" % node], level, "rising") for node in clock_taps()]
    found = {}
    for direction, crossing in (("rise", "rising"), ("fall", "falling")):
        data = [waves.crossings(time, wave["v(%s)" % node], level, crossing) for node in data_taps()]
        traced = steps.edge_steps(data, clock, PERIOD, UNIT / 2, PERIOD / 2, start, time[-1] - 1.5 * PERIOD)
        found[direction] = {"step16_spread": steps.spread(traced["step16"]),
                            "span_spread": steps.spread(traced["spans"]), "edges": len(traced["spans"])}
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise steps.StepError("%s ends before %.4g s" % (name, start))
    drive = wave["v(xs.vbn_win4)"] - wave["v(xs.vss_ring)"]
    found["amplitudes"] = {"vbn": float(np.ptp(wave["v(xs.vbn)"][window])),
                           "vbn_win4": float(np.ptp(wave["v(xs.vbn_win4)"][window])),
                           "vss_ring": float(np.ptp(wave["v(xs.vss_ring)"][window])),
                           "drive_win4": float(np.ptp(drive[window]))}
    return found
