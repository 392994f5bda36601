# ==============================================================================
# flop.py                   flop aperture decks and measurements
# ==============================================================================

import numpy as np

from ormatch import deck_parts, ngspice, waves

PERIOD = 3.2e-9
SOURCE_EDGE = 60e-12
PREP_EDGE = 1.0e-9
TEST_EDGE = PREP_EDGE + PERIOD
RECORD_AFTER = 1.5e-9
TIME_STEP = 10e-12

# setup passes while clock to q stays within this push-out of its settled
# value, hold while q keeps within this fraction of vdd of its old level
PUSHOUT = 0.10
GLITCH = 0.10

SEARCH_LOW = -500e-12
SEARCH_HIGH = 300e-12
SEARCH_STEPS = 9
REFERENCE_OFFSET = -700e-12

CELL_TARGET = 200e-12
BIAS_ITERATIONS = 3


class FlopError(waves.WaveformError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pwl(points):
    return "pwl(%s)" % " ".join("%.5g %.5g" % point for point in points)


def sources(vdd, offset, rising):
    """Clock pulses at the prep and test edges, one data edge at offset from the test edge."""
    clock = [(0, 0)]
    for edge in (PREP_EDGE, TEST_EDGE):
        clock += [(edge, 0), (edge + SOURCE_EDGE, vdd)]
        if edge == PREP_EDGE:
            clock += [(edge + PERIOD / 2, vdd), (edge + PERIOD / 2 + SOURCE_EDGE, 0)]
    old, new = (0.0, vdd) if rising else (vdd, 0.0)
    edge = TEST_EDGE + offset
    data = [(0, old), (edge, old), (edge + SOURCE_EDGE, new)]
    invert = lambda points: [(time, vdd - value) for time, value in points]
    return clock, invert(clock), data, invert(data)


BODY = """
%(stim_inv)s

* supplies and bias: 20 uA into iref with a 1 Mohm shunt
%(bias)s

* sources with 60 ps edges behind kit inverters
vck_p ck_p 0 %(clock_n)s
vck_n ck_n 0 %(clock_p)s
vdt_p dt_p 0 %(data_n)s
vdt_n dt_n 0 %(data_p)s
xick_p ck_p cki_p vdd 0 stim_inv
xick_n ck_n cki_n vdd 0 stim_inv
xidt_p dt_p dti_p vdd 0 stim_inv
xidt_n dt_n dti_n vdd 0 stim_inv

* clock and data tap cells, each tap loaded as in the window
xclock cki_p cki_n clkc clkcn clk clkt vbn vbp vdd 0 tap_cell
xdata  dti_p dti_n dc   dcn   d   dt   vbn vbp vdd 0 tap_cell
xclock_next clkc clkcn clk2c clk2cn clk2 clk2t vbn vbp vdd 0 tap_cell
xdata_next  dc   dcn   d2c   d2cn   d2   d2t   vbn vbp vdd 0 tap_cell
xload_clk clk vdd 0 flop_d_dummy
xload_d   d   vdd 0 flop_clk_dummy

* flop under test, loaded by the retimer flop it feeds
xdut  d clk q vdd 0 tspc_flop
xnext q clk2 next vdd 0 tspc_flop

* wire estimates as in the window, and the q route to the retimer
cw_clkc  clkc  0 2f
cw_clkcn clkcn 0 2f
cw_dc    dc    0 2f
cw_dcn   dcn   0 2f
cw_clk   clk   0 2f
cw_clkt  clkt  0 2f
cw_d     d     0 2f
cw_dt    dt    0 2f
cw_q     q     0 %(q_wire)s

* the flops' dynamic nodes float at the operating point
%(run)s
"""

# the window's own q wire estimate; the retimer flop sits beside its stage
Q_WIRE = 5e-15
PROBES = ["v(d)", "v(clk)", "v(clkc)", "v(q)", "v(cki_p)", "v(dti_p)"]


def aperture_deck(bench, name, offset, rising, vctl, step=TIME_STEP, record=RECORD_AFTER):
    clock_p, clock_n, data_p, data_n = sources(bench.vdd, offset, rising)
    body = BODY % dict(stim_inv=deck_parts.stim_inv(), bias=deck_parts.chain_bias("%.4f" % vctl),
                       clock_p=pwl(clock_p), clock_n=pwl(clock_n),
                       data_p=pwl(data_p), data_n=pwl(data_n), q_wire="%gf" % (Q_WIRE * 1e15),
                       run=deck_parts.transient("%g" % step, "%g" % (TEST_EDGE + record), name, PROBES))
    title = "flop bench: %s data edge %+.1f ps from the clock" % ("rising" if rising else "falling",
                                                                 offset * 1e12)
    return bench.deck(name + ".sp", title, body, levels=["clock_cell"])


# ------------------------------------------------------------------------------
# One capture
# ------------------------------------------------------------------------------

def capture(time, data, clock, q, vdd, rising, after):
    """Offset of the data edge from the first rising clock edge after a time, and what q did.

    q must hold the old value before that clock edge. It then either takes
    the new value (delay from the clock edge to q at vdd/2) or keeps the old
    one (glitch, the largest excursion from the old level over vdd).
    """
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise FlopError("vdd is not a number")
    if not vdd > 0:
        raise FlopError("vdd must be positive")
    level = vdd / 2
    time_q, q = waves.checked(time, q)
    edges = waves.crossings(time, clock, level, "rising")
    edges = edges[edges > after]
    if edges.size == 0:
        raise FlopError("no rising clock edge after %.4g s" % after)
    edge = edges[0]
    data_edges = waves.crossings(time, data, level, "rising" if rising else "falling")
    if data_edges.size == 0:
        raise FlopError("no %s data edge" % ("rising" if rising else "falling"))
    offset = data_edges[np.argmin(np.abs(data_edges - edge))] - edge

    old = 0.0 if rising else vdd
    before = q[time_q <= edge]
    if before.size == 0 or abs(before[-1] - old) > level:
        raise FlopError("q does not hold the old value before the test edge")
    later = time_q > edge
    if np.count_nonzero(later) < 2:
        raise FlopError("the record ends at the test edge")
    settled = abs(q[-1] - old) > level
    result = {"offset": float(offset), "new": bool(settled), "delay": None, "glitch": None}
    if settled:
        passes = waves.crossings(time_q[later], q[later], level, "rising" if rising else "falling")
        result["delay"] = float(passes[0] - edge)
    else:
        result["glitch"] = float(np.max(np.abs(q[later] - old)) / vdd)
    return result


def takes_new(result, reference):
    """Setup test: q took the new value within the push-out of the settled delay."""
    return result["new"] and result["delay"] <= (1 + PUSHOUT) * reference


def keeps_old(result):
    """Hold test: q kept the old value within the glitch bound."""
    return (not result["new"]) and result["glitch"] <= GLITCH


# ------------------------------------------------------------------------------
# Searches and the combined aperture
# ------------------------------------------------------------------------------

def bisect(probe, test, low, high, steps, passes_low):
    """Source offset at which test(probe(offset)) changes, by bisection.

    passes_low says on which side of the boundary the test passes. Both ends
    are checked first, so a test that never changes fails. The result is the
    passing probe nearest the boundary and the failing one beside it.
    """
    results = {}

    def outcome(offset):
        result = probe(offset)
        results[offset] = result
        return bool(test(result))

    if outcome(low) != passes_low or outcome(high) == passes_low:
        raise FlopError("the test does not change between %.4g s and %.4g s" % (low, high))
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if outcome(middle) == passes_low:
            low = middle
        else:
            high = middle
    passing, failing = (low, high) if passes_low else (high, low)
    return results[passing], results[failing]


def combine(figures):
    """Setup and hold of the flop: the worst of each over both data polarities."""
    names = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlopError("missing %s" % ", ".join(missing))
    values = {name: figures[name] for name in names}
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values.values()):
        raise FlopError("setup and hold must be finite numbers")
    setup = max(values["setup_rise"], values["setup_fall"])
    hold = max(values["hold_rise"], values["hold_fall"])
    return {"setup": setup, "hold": hold, "aperture": setup + hold}


def decision_centre(figures):
    """Middle (s) of the combined aperture, from the clock edge; negative ahead of it."""
    for name in ("setup", "hold"):
        if not np.isfinite(figures.get(name, np.nan)):
            raise FlopError("no finite %s" % name)
    return (figures["hold"] - figures["setup"]) / 2


# ------------------------------------------------------------------------------
# The bench
# ------------------------------------------------------------------------------

def measure(bench, offset, rising, vctl, name, step=TIME_STEP, record=RECORD_AFTER):
    ngspice.run(aperture_deck(bench, name, offset, rising, vctl, step, record))
    wave = ngspice.read_wrdata(bench.folder / (name + ".dat"), PROBES)
    result = capture(wave["time"], wave["v(d)"], wave["v(clk)"], wave["v(q)"], bench.vdd, rising,
                     TEST_EDGE - PERIOD / 4)
    result.update(cell_delay(wave, bench.vdd))
    return result


def cell_delay(wave, vdd):
    """Clock cell delay to its chain output and the 20 to 80 % rise at the flop clock pin."""
    time = wave["time"]
    after = TEST_EDGE - PERIOD / 4
    launched = waves.crossings(time, wave["v(cki_p)"], vdd / 2, "rising")
    launched = launched[launched > after]
    if launched.size == 0:
        raise FlopError("no clock edge into the clock cell")
    arrived = waves.crossings(time, wave["v(clkc)"], vdd / 2, "rising")
    arrived = arrived[arrived > launched[0]]
    low = waves.crossings(time, wave["v(clk)"], 0.2 * vdd, "rising")
    high = waves.crossings(time, wave["v(clk)"], 0.8 * vdd, "rising")
    low, high = low[low > launched[0]], high[high > launched[0]]
    if not (arrived.size and low.size and high.size):
        raise FlopError("the clock cell output does not rise")
    return {"cell": float(arrived[0] - launched[0]), "clock_edge": float(high[0] - low[0])}


def bias_point(cell_at, low, high, iterations=BIAS_ITERATIONS):
    """vctl within low to high for a clock cell of CELL_TARGET, by regula falsi.

    The ends are clamped: a corner whose cell is slower than the target even
    at low runs at low.
    """
    bracket = [(low, cell_at(low)), (high, cell_at(high))]
    if bracket[1][1] <= bracket[0][1]:
        raise FlopError("the cell delay does not grow with vctl")
    if bracket[0][1] >= CELL_TARGET:
        return low
    if bracket[1][1] <= CELL_TARGET:
        return high
    for _ in range(iterations):
        (vctl_low, delay_low), (vctl_high, delay_high) = bracket
        vctl = vctl_low + (CELL_TARGET - delay_low) * (vctl_high - vctl_low) / (delay_high - delay_low)
        delay = cell_at(vctl)
        bracket[0 if delay < CELL_TARGET else 1] = (vctl, delay)
    (vctl_low, delay_low), (vctl_high, delay_high) = bracket
    return float(vctl_low + (CELL_TARGET - delay_low) * (vctl_high - vctl_low) / (delay_high - delay_low))


def aperture(bench):
    """Setup, hold and clock to q of both data polarities, and the bias they were taken at."""
    count = [0]
    done = {}

    # the searches share their end points, so each probe runs once
    def probe(rising, vctl):
        def run(offset):
            key = (rising, vctl, offset)
            if key not in done:
                count[0] += 1
                done[key] = measure(bench, offset, rising, vctl, "run%02d" % count[0])
            return done[key]
        return run

    vctl = bias_point(lambda value: probe(True, value)(REFERENCE_OFFSET)["cell"], 0.0, bench.vdd / 2)

    figures = {"vctl": vctl}
    for rising, label in ((True, "rise"), (False, "fall")):
        run = probe(rising, vctl)
        reference = run(REFERENCE_OFFSET)
        if not reference["new"]:
            raise FlopError("q did not take %s data set up %.0f ps early"
                            % (label, -REFERENCE_OFFSET * 1e12))
        delay = reference["delay"]
        setup, _ = bisect(run, lambda result: takes_new(result, delay),
                          SEARCH_LOW, SEARCH_HIGH, SEARCH_STEPS, True)
        hold, _ = bisect(run, keeps_old, SEARCH_LOW, SEARCH_HIGH, SEARCH_STEPS, False)
        figures["clock_q_" + label] = delay
        figures["setup_" + label] = -setup["offset"]
        figures["hold_" + label] = hold["offset"]
        figures["cell"] = reference["cell"]
        figures["clock_edge"] = reference["clock_edge"]
    figures.update(combine(figures))
    figures["runs"] = count[0]
    return figures


# ------------------------------------------------------------------------------
# Setup of a falling D against a rising D
# ------------------------------------------------------------------------------

GAP_STEP = 5e-12
GAP_LOW = -250e-12
GAP_HIGH = -20e-12
GAP_STEPS = 9
# A q that has not reached the new value 0.6 ns after the clock fails the
# setup test anyway, so the setup runs end there.
GAP_RECORD = 0.6e-9


def setup_gap(bench, vctl, step=GAP_STEP, low=GAP_LOW, high=GAP_HIGH, steps=GAP_STEPS, prefix="setup"):
    """Setup (s) of both D polarities at a held vctl, bisected at a fine time step.

    The bracket is narrower than the aperture search, so nine steps resolve
    0.45 ps, and the difference of the two polarities keeps that resolution.
    """
    figures = {}
    count = [0]
    for rising, label in ((True, "rise"), (False, "fall")):
        def run(offset, rising=rising):
            count[0] += 1
            return measure(bench, offset, rising, vctl, "%s%02d" % (prefix, count[0]), step, GAP_RECORD)

        reference = run(REFERENCE_OFFSET)
        if not reference["new"]:
            raise FlopError("q did not take %s data set up %.0f ps early" % (label, -REFERENCE_OFFSET * 1e12))
        setup, _ = bisect(run, lambda result: takes_new(result, reference["delay"]), low, high, steps, True)
        figures["setup_" + label] = -setup["offset"]
        if rising:
            figures["cell"] = reference["cell"]
    figures["setup_fall_less_rise"] = figures["setup_fall"] - figures["setup_rise"]
    figures["runs"] = count[0]
    return figures


# ------------------------------------------------------------------------------
# Retimer deck: window 3 and stage 8 feeding the retimer, as in the sampler
# ------------------------------------------------------------------------------

# Clock cell 8 is the driver of window 3, so its output is c8 and the window
# gives c9 to c12 and cmid3. Stage 8 launches latest into bank A and stage 9
# earliest into bank B, and stages 16 and 1 do so at the same phases.
RETIMER_START = 0.4e-9
RETIMER_PERIODS = 7
RETIMER_SKIP = 3
DATA_LAG = 2.1e-9
WORD_WIRE = 20e-15
LOGIC_CLOCK_WIRE = 50e-15

RETIMER_BODY = """
%(stim_inv)s

* supplies and bias: 20 uA into iref with a 1 Mohm shunt
%(bias)s

* clock every period, data toggling every period, behind kit inverters
vck_p ck_p 0 pulse({vdd} 0 %(clock_delay)g 60p 60p %(clock_width)g %(period)g)
vck_n ck_n 0 pulse(0 {vdd} %(clock_delay)g 60p 60p %(clock_width)g %(period)g)
vdt_p dt_p 0 pulse({vdd} 0 %(data_delay)g 60p 60p %(data_width)g %(data_period)g)
vdt_n dt_n 0 pulse(0 {vdd} %(data_delay)g 60p 60p %(data_width)g %(data_period)g)
xick_p ck_p cki_p vdd 0 stim_inv
xick_n ck_n cki_n vdd 0 stim_inv
xidt_p dt_p dti_p vdd 0 stim_inv
xidt_n dt_n dti_n vdd 0 stim_inv

* clock cell 8 and data cell 8 with the tap loads of the last stage of window 2
xc8 cki_p cki_n m8 c8p c8n tc8p tc8n vbn vbp vdd 0 clock_tap_cell
xd8 dti_p dti_n d8p d8n td8p td8n vbn vbp vdd 0 tap_cell
xs8 td8p tc8p s8 vdd 0 tspc_flop
xload_c8 tc8p vdd 0 flop_d_dummy
xload_d8 td8p vdd 0 flop_clk_dummy
cw_c8p  c8p  0 2f
cw_c8n  c8n  0 2f
cw_d8p  d8p  0 2f
cw_d8n  d8n  0 2f
cw_tc8p tc8p 0 2f
cw_tc8n tc8n 0 2f
cw_td8p td8p 0 2f
cw_td8n td8n 0 2f
cw_s8   s8   0 5f

* window 3 and the next cells
xwin3 d8p d8n d12p d12n c8p c8n c12p c12n cmid3 s9 s10 s11 s12 vbn vbp vdd 0 window
xd13 d12p d12n d13p d13n td13p td13n vbn vbp vdd 0 tap_cell
xc13 c12p c12n c13p c13n tc13p tc13n vbn vbp vdd 0 tap_cell

* retiming clock and word clock; the logic clock root is an inverter and a route
xrtb cmid3 clk_rt vdd 0 rt_buf
xdiv clk_rt clk_word vdd 0 clk_div
xlogic_p logic_clock clk_word vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xlogic_n logic_clock clk_word 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cw_word_clock clk_word 0 %(logic_wire)s

* bank A, A2 and B; the stages not in this deck hold static data
xa8 s8 clk_rt a8 vdd 0 tspc_flop
xr8 a8 clk_rt r8 vdd 0 tspc_flop
xb9  s9  clk_rt b9  vdd 0 tspc_flop
xb10 s10 clk_rt b10 vdd 0 tspc_flop
xb11 s11 clk_rt b11 vdd 0 tspc_flop
xb12 s12 clk_rt b12 vdd 0 tspc_flop
%(static)s
%(word_wires)s

%(run)s
"""

WINDOW3 = [ngspice.window_node("xwin3", "tc%dp" % stage) for stage in range(4)]
HALF_CELL = ngspice.window_node("xwin3", "m0p")
RETIMER_PAIRS = [
    ("s8",  "a8",  "tc8p",      "after_tap"),
    ("a8",  "r8",  "clk_rt",    "next"),
    ("s9",  "b9",  WINDOW3[0],  "next_after_tap"),
    ("s10", "b10", WINDOW3[1],  "next_after_tap"),
    ("s11", "b11", WINDOW3[2],  "next_after_tap"),
    ("s12", "b12", WINDOW3[3],  "next_after_tap"),
]
RETIMER_PROBES = (["cmid3", "clk_rt", "clk_word", "c8p", HALF_CELL, "tc8p"] + WINDOW3
                  + ["s8", "s9", "s10", "s11", "s12", "a8", "r8", "b9", "b10", "b11", "b12"])


def retimer_deck(bench, vctl, name="retimer"):
    static = []
    for index in range(1, 8):
        level = "vdd" if index % 2 else "vss"
        static.append("xa%d %s clk_rt a%d vdd 0 tspc_flop" % (index, level, index))
        static.append("xr%d a%d clk_rt r%d vdd 0 tspc_flop" % (index, index, index))
    for index in range(13, 17):
        level = "vdd" if index % 2 else "vss"
        static.append("xb%d %s clk_rt b%d vdd 0 tspc_flop" % (index, level, index))
    words = ["r%d" % index for index in range(1, 9)] + ["b%d" % index for index in range(9, 17)]
    wires = ["cw_%s %s 0 %gf" % (word, word, WORD_WIRE * 1e15) for word in words]
    wires += ["cw_a%d a%d 0 5f" % (index, index) for index in range(1, 9)]
    stop = RETIMER_START + RETIMER_PERIODS * PERIOD
    body = RETIMER_BODY % dict(
        stim_inv=deck_parts.stim_inv(), bias=deck_parts.chain_bias("%.4f" % vctl), clock_delay=RETIMER_START, clock_width=PERIOD / 2 - 60e-12, period=PERIOD,
        data_delay=RETIMER_START + DATA_LAG, data_width=PERIOD - 60e-12, data_period=2 * PERIOD,
        logic_wire="%gf" % (LOGIC_CLOCK_WIRE * 1e15), static="\n".join(static),
        word_wires="\n".join(wires),
        run=deck_parts.transient("10p", "%g" % stop, name, ["v(%s)" % probe for probe in RETIMER_PROBES]))
    return bench.deck(name + ".sp", "flop bench: stage flops of window 3 and stage 8 into the retimer",
                      body, levels=["clock_cell", "window"])


def last_before(edges, time):
    earlier = edges[edges < time]
    if earlier.size == 0:
        raise FlopError("no edge before %.4g s" % time)
    return earlier[-1]


def first_after(edges, time):
    later = edges[edges > time]
    if later.size == 0:
        raise FlopError("no edge after %.4g s" % time)
    return later[0]


def capture_edge(rule, launch_clock, tap, retiming):
    """The clk_rt edge meant to take the sample launched by a clock edge.

    after_tap: the stage clock comes before the tap edge of its wavefront
    (stages 1 to 8), so the next tap edge makes the capturing edge.
    next_after_tap: the stage clock comes after the tap edge of its
    wavefront (stages 9 to 16); that tap edge makes the edge the sample must
    miss, and the one after it captures. next: the flop is on clk_rt itself
    (bank A2).
    """
    if rule == "after_tap":
        return first_after(retiming, first_after(tap, launch_clock))
    if rule == "next_after_tap":
        return first_after(retiming, first_after(retiming, last_before(tap, launch_clock)))
    if rule == "next":
        return first_after(retiming, launch_clock)
    raise FlopError("no capture rule %r" % (rule,))


def slack(launches, launch_clock, tap, retiming, rule, figures):
    """Least setup and hold slack of a retimer flop over the launches given.

    launches holds (time, polarity) of each data edge at the flop. Setup is
    taken to the capturing clk_rt edge and hold to the clk_rt edge before it,
    each less the setup or hold of that data polarity.
    """
    if not launches:
        raise FlopError("no data edge to check")
    setups, holds = [], []
    for time, polarity in launches:
        clock = last_before(launch_clock, time)
        capture = capture_edge(rule, clock, tap, retiming)
        previous = last_before(retiming, capture)
        setups.append(capture - time - figures["setup_" + polarity])
        holds.append(time - previous - figures["hold_" + polarity])
    return min(setups), min(holds)


def retimer(bench, figures):
    """Slacks of the retimer flops fed by stages 8 to 12, the rt_buf delay and clk_word."""
    name = "retimer"
    ngspice.run(retimer_deck(bench, figures["vctl"], name))
    wave = ngspice.read_wrdata(bench.folder / (name + ".dat"), ["v(%s)" % probe for probe in RETIMER_PROBES])
    time = wave["time"]
    level = bench.vdd / 2
    after = RETIMER_START + RETIMER_SKIP * PERIOD
    until = time[-1] - PERIOD

    def edges(node, edge="rising"):
        return waves.crossings(time, wave["v(%s)" % node], level, edge)

    tap, retiming = edges("cmid3"), edges("clk_rt")
    results = {}
    for source, flop_name, clock_node, rule in RETIMER_PAIRS:
        launches = [(edge, "rise") for edge in edges(source)] + \
                   [(edge, "fall") for edge in edges(source, "falling")]
        launches = sorted(item for item in launches if after < item[0] < until)
        setup, hold = slack(launches, edges(clock_node), tap, retiming, rule, figures)
        results["setup_slack_" + flop_name] = setup
        results["hold_slack_" + flop_name] = hold

    mark = first_after(tap, after)
    results["rt_buf"] = float(first_after(retiming, mark) - mark)
    # cmid3 is a tap, so the half cell is read on the chain node behind it
    launch = last_before(edges("c8p"), mark)
    results["half_cell"] = float(first_after(edges(HALF_CELL), launch) - launch)
    low = waves.crossings(time, wave["v(clk_rt)"], 0.2 * bench.vdd, "rising")
    high = waves.crossings(time, wave["v(clk_rt)"], 0.8 * bench.vdd, "rising")
    results["clk_rt_edge"] = float(first_after(high, mark) - first_after(low, mark))
    results.update(divider(time, wave["v(clk_rt)"], wave["v(clk_word)"], bench.vdd, after))
    return results


def divider(time, clock, word, vdd, after):
    """clk_word against clk_rt: exactly one word edge of each kind every two clock edges."""
    level = vdd / 2
    clock_edges = waves.crossings(time, clock, level, "rising")
    clock_edges = clock_edges[clock_edges > after]
    rising = waves.crossings(time, word, level, "rising")
    falling = waves.crossings(time, word, level, "falling")
    if clock_edges.size < 3:
        raise FlopError("fewer than three clk_rt edges to check clk_word against")
    counts = []
    for first, second in zip(clock_edges[:-1], clock_edges[1:]):
        inside = lambda edges: int(np.count_nonzero((edges > first) & (edges <= second)))
        counts.append((inside(rising), inside(falling)))
    if any(rise + fall != 1 for rise, fall in counts):
        raise FlopError("clk_word does not toggle once a clk_rt period: %s" % counts)
    rising = rising[rising > clock_edges[0]]
    falling = falling[falling > clock_edges[0]]
    periods = np.diff(rising)
    if periods.size == 0:
        raise FlopError("clk_word has no full period after %.4g s" % after)
    high = [fall - rise for rise in rising for fall in falling[falling > rise][:1]]
    delays = [word_edge - clock_edges[clock_edges < word_edge][-1]
              for word_edge in np.concatenate([rising, falling])]
    return {"word_period_min": float(periods.min()), "word_period_max": float(periods.max()),
            "word_high_min": float(min(high)), "word_delay_max": float(max(delays)),
            "word_delay_min": float(min(delays))}
