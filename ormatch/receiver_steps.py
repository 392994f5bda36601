# ==============================================================================
# receiver_steps.py         sampling steps of the receiver at lock
# ==============================================================================

import numpy as np

from ormatch import lane, ngspice, steps, tap_gap, waves
from ormatch import chain_decks as decks

PERIOD = decks.PERIOD
UNIT = decks.UNIT
STAGES = steps.STAGES

# ------------------------------------------------------------------------------
# Receiver with vctl brought out
# ------------------------------------------------------------------------------

PORTS = (["padp", "padn", "clk_ref", "iref"] + ["ctle_code%d" % bit for bit in range(3)]
         + ["phase_code%d" % bit for bit in range(6)] + ["dll_rst"] + lane.WORD_PORTS
         + ["clk_rt", "clk_word", "dll_lock", "vdd", "vss"])
BLOCKS = {"rx_pad": 2, "rx_term": 1, "ctle": 1, "limiter": 1, "bias_gen": 1, "clkbuf": 1,
          "phase_dac": 1, "phase_delay": 1, "sampler": 1}
VARIANT = "ormatch_rx_held"

# leaf ports of the blocks that drive the chain inputs, and the inputs they drive
FEEDS = {"limiter": (("inp", "inn", "outp", "outn", "vbn", "vdd", "vss"), ("din_p", "din_n")),
         "phase_delay": (("inp", "inn", "outp", "outn", "ictl", "vdd", "vss"), ("cin_p", "cin_n"))}


def logical_lines(text):
    """Card lines of a netlist with continuation lines joined and comment lines left out."""
    cards = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = stripped.split("$")[0].rstrip()
        if stripped.startswith("+"):
            if not cards:
                raise ngspice.SimulationError("a netlist begins with a continuation line")
            cards[-1] += " " + stripped[1:].strip()
        else:
            cards.append(stripped)
    return cards


def instances(cards):
    """(name, nets, subcircuit) of every subcircuit instance card."""
    found = []
    for card in cards:
        words = [word for word in card.split() if "=" not in word]
        if words[0][0] in "xX" and len(words) >= 3:
            found.append((words[0], words[1:-1], words[-1].lower()))
    return found


def sampler_ports():
    header = logical_lines(decks.sampler_text())[0].split()
    return [word.lower() for word in header[2:]]


def receiver_variant(text=None):
    """ormatch_rx as a subcircuit of its own name with its vctl net brought out as a last port.

    Every card of spice/ormatch_rx.spice (or text) is kept, so the deck drives
    the sampler through the receiver's own front end and clock path. The
    result names the sampler instance and the receiver nets of the chain
    inputs and of vctl. A changed port list, a missing or doubled block, or a
    sampler whose chain inputs are not the limiter's and phase_delay's
    outputs fails.
    """
    if text is None:
        path = ngspice.LEVELS / "ormatch_rx.spice"
        if not path.is_file():
            raise ngspice.SimulationError("%s is missing" % path)
        text = path.read_text()
    body = ngspice.subckt_text(text, "ormatch_rx")
    if body is None:
        raise ngspice.SimulationError("no ormatch_rx subcircuit to derive the held receiver from")
    cards = logical_lines(body)
    ports = [word.lower() for word in cards[0].split()[2:]]
    if ports != PORTS:
        missing = [port for port in PORTS if port not in ports]
        extra = [port for port in ports if port not in PORTS]
        raise ngspice.SimulationError("ormatch_rx ports differ from the deck's: missing %s, extra %s%s"
                                      % (missing or "none", extra or "none",
                                         "" if missing or extra else ", order changed"))

    found = instances(cards[1:])
    for block, count in BLOCKS.items():
        held = [name for name, _, kind in found if kind == block]
        if len(held) != count:
            raise ngspice.SimulationError("ormatch_rx holds %d %s instances, %d expected"
                                          % (len(held), block, count))
    sampler, nets, _ = next(item for item in found if item[2] == "sampler")
    names = sampler_ports()
    if len(nets) != len(names):
        raise ngspice.SimulationError("the sampler instance %s has %d nets for %d ports"
                                      % (sampler, len(nets), len(names)))
    net = dict(zip(names, (value.lower() for value in nets)))
    if net["vctl"] in PORTS:
        raise ngspice.SimulationError("vctl is already a port of ormatch_rx")
    for block, (ports_of, pair) in FEEDS.items():
        nets_of = next([value.lower() for value in item[1]] for item in found if item[2] == block)
        if len(nets_of) != len(ports_of):
            raise ngspice.SimulationError("the %s instance has %d nets for %d ports"
                                          % (block, len(nets_of), len(ports_of)))
        outputs = dict(zip(ports_of, nets_of))
        if (net[pair[0]], net[pair[1]]) != (outputs["outp"], outputs["outn"]):
            raise ngspice.SimulationError("the sampler's %s is not driven by the %s" % (" and ".join(pair), block))

    lines, header = [], True
    for line in body.splitlines():
        stripped = line.strip()
        if header and (stripped.lower().startswith(".subckt") or stripped.startswith("+")):
            continue
        header = False
        if stripped.lower().startswith(".ends"):
            break
        lines.append(line)
    ports_text = " ".join(PORTS + [net["vctl"]])
    variant = "\n".join([".subckt %s %s" % (VARIANT, ports_text)] + lines + [".ends %s" % VARIANT])
    return {"text": variant, "sampler": sampler.lower(), "vctl": net["vctl"],
            "inputs": {port: net[port] for port in ("cin_p", "cin_n", "din_p", "din_n")}}


# ------------------------------------------------------------------------------
# Node names of the deck
# ------------------------------------------------------------------------------

INSTANCE = "xrx"
VCTL = "vctl"


class Nodes:
    """Deck names of the nets that the steps of the held receiver are read on."""

    def __init__(self, variant, flat):
        self.sampler = "%s.%s" % (INSTANCE, variant["sampler"])
        self.inputs = {port: "%s.%s" % (INSTANCE, net) for port, net in variant["inputs"].items()}
        self.flat = flat
        self.clock = decks.clock_taps(self.sampler, self.inputs["cin_p"])
        self.data = decks.data_taps(self.sampler, self.inputs["din_p"])
        self.clock_pins = tap_gap.flop_taps("c", self.sampler)
        self.data_pins = tap_gap.flop_taps("d", self.sampler)
        self.retimer = decks.retimer_flops(self.sampler, "word%d")
        self.halves = {window: decks.half_cell_taps(window, flat, self.sampler, self.inputs["cin_p"])
                       for window in range(1, 5)}
        self.cmid = ["%s.cmid%d" % (self.sampler, window) for window in range(1, 5)]
        self.bias = ["%s.vbn" % self.sampler, "%s.vbp" % self.sampler]

    def c16(self):
        return self.clock[-1]

    def saves(self):
        names = ([self.inputs["din_n"], self.inputs["cin_n"]] + self.clock + self.data + self.clock_pins
                 + self.data_pins + [name for flop in self.retimer for name in flop]
                 + [name for window in self.halves.values() for name in window] + self.cmid + self.bias
                 + [VCTL, "dll_lock"])
        return list(dict.fromkeys(names))


# ------------------------------------------------------------------------------
# Deck: bench driver, reference clock and bias around the held receiver
# ------------------------------------------------------------------------------

DRIVER_START = 0.1e-9     # s, first bit leaves the driver's idle level
CLOCK_EDGE = 80e-12       # s, 0 to 100 %
CLOCK_LOAD = 20e-15
CTLE_CODE = 4
PHASE_CODE = 20
READ_FROM = 8e-9          # s, first edge at the chain inputs that counts
READ_UNTIL = 17.5e-9      # s, last one
HELD_STOP = READ_UNTIL + 2 * PERIOD + 0.6e-9
SEARCH_BOUND = 16e-9      # s, longest first-edge run of the search
TIME_STEP = "20p"

# Every run carries a 1 Gohm rshunt, because the nets between the CTLE's
# capacitor bank and its open switches float at DC. Their operating point
# depends on how it was found (0.23 V without a shunt, 0.05 V with this one,
# 0.10 V with 10 Gohm), and c16 - c0 at one held vctl differed by 3 ps
# between those points at tt, so the held points of one sample must share the
# shunt. It draws at most 1.3 nA a net.
#
# Operating point starts in the order tried. Source stepping misses the point
# of some mismatch samples, and which start finds it changes from sample to
# sample: over seeds 2 and 5 to 9 at tt, holding the limiter outputs low, c0
# low or clk_word low by .ic through the operating point, and 100 fixed
# source steps each found points that the others missed. A net held by .ic
# settles within the first nanosecond, and at one held vctl the limiter
# outputs held moved c16 - c0 by 0.2 ps and clk_word held high or low by less
# than 0.01 ps. The deck takes no nodesets, because those of the sampler
# decks' chain made source stepping fail more often at tt, and a whole earlier
# state as nodesets stopped the run under KLU ("out of memory") on the nets
# between the rppd segments of the CTLE and the termination.
SHUNT = "rshunt=1e9"
STEPPING = ".options noopiter gminsteps=0 %s" % SHUNT
OP_STARTS = (
    (STEPPING, ()),
    (STEPPING, ("divider",)),
    (STEPPING, ("clock",)),
    (STEPPING, ("data",)),
    (STEPPING, ("data", "clock", "divider")),
    (".options noopiter gminsteps=0 srcsteps=100 %s" % SHUNT, ("data", "clock", "divider")),
    (".options %s" % SHUNT, ("data", "clock", "divider")),
)


def bits_for(stop):
    return int(np.ceil((stop - DRIVER_START) / UNIT)) + 2


def bench_text(variant, nodes, stop, value):
    """Sources around the receiver, vctl forced to value (V) with dll_rst held."""
    times, volts = lane.driver_pwl(decks.prbs7(bits_for(stop)), DRIVER_START)
    lines = [
        "* supply of the IP, apart from the bench sources",
        "vdd_ip vdd 0 {vdd}",
        "vdd_bench vbench 0 {vdd}",
        "",
        "* driver: 800 mVppd PRBS7 from 50 ohm a leg, board coupling at the pads",
        lane.pwl_source("vdrive_p", "drive_p", times, np.asarray(volts) / 2),
        lane.pwl_source("vdrive_n", "drive_n", times, -np.asarray(volts) / 2),
        "rdrive_p drive_p tx_p 50",
        "rdrive_n drive_n tx_n 50",
        "rbias_p tx_p 0 1meg",
        "rbias_n tx_n 0 1meg",
        "ccouple_p tx_p padp %g" % lane.COUPLING,
        "ccouple_n tx_n padn %g" % lane.COUPLING,
        "",
        "* reference clock behind 50 ohm and 20 fF",
        "vclk clk_src 0 pulse(0 {vdd} 0 %g %g %g %g)" % (CLOCK_EDGE, CLOCK_EDGE, PERIOD / 2 - CLOCK_EDGE, PERIOD),
        "rclk clk_src clk_ref %g" % lane.CLOCK_IMPEDANCE,
        "cclk clk_ref 0 %g" % CLOCK_LOAD,
        "",
        "* reference current from the chip's bias block",
        "iiref vbench iref %g" % lane.IREF,
        "riref iref 0 %g" % lane.IREF_SHUNT,
        "",
        "* logic controls",
    ]
    for port, level in lane.controls(CTLE_CODE, PHASE_CODE).items():
        lines.append("v%s %s_src 0 %s" % (port, port, "{vdd}" if level else "0"))
        lines.append("r%s %s_src %s %g" % (port, port, port, lane.CONTROL_IMPEDANCE))
    lines += [
        "vdll_rst dll_rst_src 0 {vdd}",
        "rdll_rst dll_rst_src dll_rst %g" % lane.CONTROL_IMPEDANCE,
        "",
        "* vctl follows vset through an ideal switch, so it injects no charge. The switch",
        "* stays closed below vdd / 2 too, because under source stepping a switch that",
        "* opened left vctl to the pump and the operating point failed.",
        "vset vset 0 %.6f" % value,
        "vhold hold 0 {vdd}",
        "sforce vset %s hold 0 force_switch" % VCTL,
        ".model force_switch sw vt=-0.1 vh=0 ron=1 roff=1e12",
        "",
        "* receiver",
        variant["text"],
        "%s padp padn clk_ref iref %s vdd 0 %s %s" % (INSTANCE, " ".join(PORTS[4:-2]), VCTL, VARIANT),
        "* logic inputs",
    ]
    lines += ["cload_%s %s 0 10f" % (port, port) for port in lane.WORD_PORTS + ["clk_rt", "clk_word"]]
    return "\n".join(lines)


def receiver_deck(bench, name, value, stop, variant, nodes, first_edge=False, start=OP_STARTS[0],
                  step=TIME_STEP):
    """Deck of one run with vctl held at value (V), written to NAME.dat.

    Every run of a sample takes this netlist, so a mismatch seed draws the
    same devices in all of them. A second transient in the same deck, after
    alter, found no operating point from the end of the first. With
    first_edge the run ends once c16 has risen past three quarters of vdd, so
    stop is only a bound.
    """
    vectors = decks.save_line(nodes.saves())
    run = ["run"]
    if first_edge:
        run = ["stop when v(%s) > %.4f" % (nodes.c16(), 0.75 * bench.vdd)] + decks.edge_stop(name)
    body = "\n".join([
        bench_text(variant, nodes, stop, value),
        start[0],
        held_nets(nodes, start[1]),
        ".tran %s %.4g" % (step, stop),
        ".control",
        "save %s" % vectors,
    ] + run + [
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata %s.dat %s" % (name, vectors),
        "quit",
        ".endc",
    ])
    return bench.deck("%s.sp" % name, "receiver with vctl held at %.4f V" % value, body,
                      levels=["ctle", "clock_cell", "window", "sampler"])


def held_nets(nodes, groups):
    """.ic line that holds the chain inputs and clk_word low through the operating point, by group."""
    pairs = {"data": (nodes.inputs["din_p"], nodes.inputs["din_n"]),
             "clock": (nodes.inputs["cin_p"], nodes.inputs["cin_n"]), "divider": ("clk_word", None)}
    values = []
    for group in groups:
        low, high = pairs[group]
        values.append("v(%s)=0" % low)
        if high:
            values.append("v(%s)={vdd}" % high)
    return ".ic %s" % " ".join(values) if values else ""


def run_receiver(bench, name, value, stop, variant, nodes, **settings):
    """Run a receiver deck, trying the next operating point start where one finds no point.

    The log and the index of the start that found the point are returned.
    """
    for index, start in enumerate(OP_STARTS):
        for kind in ("log", "tran"):
            (bench.folder / ("%s.%s" % (name, kind))).unlink(missing_ok=True)
        try:
            log = ngspice.run(receiver_deck(bench, name, value, stop, variant, nodes, start=start, **settings))
            return log, index
        except ngspice.SimulationError:
            outputs = [bench.folder / ("%s.%s" % (name, kind)) for kind in ("log", "tran")]
            if index + 1 == len(OP_STARTS) or not any(decks.OP_FAILED in path.read_text()
                                                   for path in outputs if path.is_file()):
                raise


# ------------------------------------------------------------------------------
# First-edge search for a first guess of lock
# ------------------------------------------------------------------------------

def first_edge(bench, name, nodes):
    """c0 to c16 delay (s) of the first clock edge of a run, or None when it has not reached c16."""
    wave = ngspice.read_wrdata(bench.folder / ("%s.dat" % name), ["v(%s)" % nodes.clock[0], "v(%s)" % nodes.c16()])
    c0, c16 = (waves.crossings(wave["time"], wave["v(%s)" % node], bench.vdd / 2, "rising")
               for node in (nodes.clock[0], nodes.c16()))
    if c0.size == 0:
        raise steps.StepError("%s: no clock edge at c0" % name)
    return float(c16[0] - c0[0]) if c16.size else None


def search(bench, variant, nodes, step=TIME_STEP):
    """vctl (V) at which the first clock edge from rest takes two periods, the points (V) and delays (s).

    The search of the sampler decks (decks.lock_vctl) run on this deck: vdd / 2,
    one step on the expected slope, then secant steps until a point comes
    within decks.SEARCH_CLOSE of two periods. The operating point start of
    every run (OP_STARTS) is returned last.
    """
    low, high = decks.COMPLIANCE, bench.vdd - decks.COMPLIANCE
    points, delays, starts = [bench.vdd / 2], [], []
    for index in range(decks.SEARCH_POINTS_MAX):
        if index:
            points.append(decks.next_point(points, delays, low, high))
        name = "search%d" % index
        starts.append(run_receiver(bench, name, points[-1], SEARCH_BOUND, variant, nodes, first_edge=True,
                                   step=step)[1])
        delay = first_edge(bench, name, nodes)
        if delay is None:
            raise ngspice.SimulationError("%s: no edge reached c16 by %.3g s" % (name, SEARCH_BOUND))
        delays.append(delay)
        if index and abs(delay - 2 * PERIOD) <= decks.SEARCH_CLOSE:
            break
    return decks.next_point(points, delays, low, high), points, delays, starts


# ------------------------------------------------------------------------------
# Readings of one held run
# ------------------------------------------------------------------------------

def read_held(path, nodes, vdd, start=READ_FROM, stop=READ_UNTIL):
    """Lock error, sixteen steps at the stage outputs and at the flop pins, and the cell sums of a held run.

    Every edge that enters its chain from start to stop counts, the clock's
    rising edges and each data polarity apart. The lock error is the mean c16
    less c0 of those clock edges less two periods.
    """
    names = ["v(%s)" % node for node in nodes.saves()]
    wave = ngspice.read_wrdata(path, names)
    time, level = wave["time"], vdd / 2

    def edges(node, direction):
        return waves.crossings(time, wave["v(%s)" % node], level, direction)

    # c0 takes some periods to settle after the operating point (3.218 ns from 9.1 ns
    # at tt), so the steps take the source's period, and the spacing read is printed.
    period = PERIOD
    entering = edges(nodes.clock[0], "rising")
    spacing = steps.period(entering[entering >= start])
    clock = steps.launched([edges(node, "rising") for node in nodes.clock], PERIOD / 2, start, stop, least=2)
    clock_pins = steps.pin_rows(clock, [edges(node, "rising") for node in nodes.clock_pins], UNIT / 2)
    errors = clock[:, -1] - clock[:, 0] - 2 * period
    found = {"period": period, "spacing": spacing, "error": float(np.mean(errors)), "errors": errors,
             "comparisons": clock[:, -1], "clock_edges": clock.shape[0]}
    for direction, crossing in (("rise", "rising"), ("fall", "falling")):
        data = steps.launched([edges(node, crossing) for node in nodes.data], UNIT / 2, start, stop, least=2)
        data_pins = steps.pin_rows(data, [edges(node, crossing) for node in nodes.data_pins], UNIT / 2)
        outputs = steps.skew_steps(steps.stage_skews(clock, data), period)
        pins = steps.skew_steps(steps.stage_skews(clock_pins, data_pins), period)
        found[direction] = {
            "outputs": outputs, "pins": pins, "edges": data.shape[0],
            "data_inner": float(np.mean(data[:, -1] - data[:, 1])),
            "clock_inner": float(np.mean(clock[:, -1] - clock[:, 1])),
            "clock_first": float(np.mean(clock[:, 1] - clock[:, 0])),
        }
    return found


def lock_figures(reading):
    """The figures of a held reading that are taken to lock, by name (s)."""
    figures = {"error": reading["error"]}
    for direction in ("rise", "fall"):
        result = reading[direction]
        for place in ("outputs", "pins"):
            for key in ("boundary", "span", "inner_min", "inner_max"):
                figures["%s_%s_%s" % (place, direction, key)] = result[place][key]
            for k, value in enumerate(result[place]["steps"], start=1):
                figures["%s_%s_step%02d" % (place, direction, k)] = float(value)
        for key in ("data_inner", "clock_inner", "clock_first"):
            figures["%s_%s" % (key, direction)] = result[key]
    return figures


# ------------------------------------------------------------------------------
# Lock between two held points
# ------------------------------------------------------------------------------

def lock_weight(errors):
    """Weight of the second of two held points at lock, from their lock errors (s).

    The errors must have opposite signs (one may be zero), so that lock lies
    between the points and the linear interpolation is not an extrapolation.
    """
    first, second = (float(value) for value in errors)
    if not (np.isfinite(first) and np.isfinite(second)):
        raise steps.StepError("the held lock errors are not finite")
    if first == second or first * second > 0:
        raise steps.StepError("the held points do not bracket lock: %.2f and %.2f ps"
                              % (first * 1e12, second * 1e12))
    return first / (first - second)


def at_lock(first, second, errors):
    """Figures (dicts of numbers) of two held points interpolated linearly to zero lock error."""
    weight = lock_weight(errors)
    if set(first) != set(second):
        raise steps.StepError("the held points give different figures")
    return {name: first[name] + weight * (second[name] - first[name]) for name in first}


def bracket(points, errors):
    """Indices of the two points, in increasing vctl, whose errors change sign.

    The error must rise with vctl over every point given, because the chain
    delay does.
    """
    order = np.argsort(points)
    ordered = np.asarray(errors, dtype=float)[order]
    if len(points) < 2 or np.any(np.diff(np.asarray(points, dtype=float)[order]) <= 0):
        raise steps.StepError("two or more distinct held points are needed")
    if np.any(np.diff(ordered) <= 0):
        raise steps.StepError("the lock error does not rise with vctl: %s ps"
                              % ", ".join("%.2f" % (value * 1e12) for value in ordered))
    for index in range(len(order) - 1):
        if ordered[index] <= 0 <= ordered[index + 1]:
            return int(order[index]), int(order[index + 1])
    return None


BRACKET = (-0.002, 0.002)      # V about the first guess
BRACKET_PAST = 0.002           # V past the secant's lock for a further point
FURTHER_POINTS = 2


def further_point(points, errors):
    """vctl (V) of a further held point: the secant of the two points nearest lock, taken past lock."""
    order = np.argsort(np.abs(errors))[:2]
    (first, second), (early, late) = np.asarray(points)[order], np.asarray(errors)[order]
    slope = (late - early) / (second - first) if second != first else 0.0
    if not slope > 0:
        slope = decks.SLOPE_GUESS
    lock = first - early / slope
    return float(lock + np.sign(-early) * BRACKET_PAST)


# ------------------------------------------------------------------------------
# Figures of the held point nearest lock
# ------------------------------------------------------------------------------

def held_details(path, nodes, vdd, start=READ_FROM, stop=READ_UNTIL):
    """Per-edge spreads, half cells, retimer margins, bias ripple, dll_lock and c16 wander of a held run."""
    names = ["v(%s)" % node for node in nodes.saves()]
    wave = ngspice.read_wrdata(path, names)
    time, level = wave["time"], vdd / 2

    def edges(node, direction, after=0.0, before=np.inf):
        found = waves.crossings(time, wave["v(%s)" % node], level, direction)
        return found[(found >= after) & (found <= before)]

    period = PERIOD
    clock = [edges(node, "rising") for node in nodes.clock]
    per_edge = {}
    for direction, crossing in (("rise", "rising"), ("fall", "falling")):
        traced = steps.edge_steps([edges(node, crossing) for node in nodes.data], clock, period, UNIT / 2,
                                  PERIOD / 2, start, stop, reach=0.6 * period)
        per_edge[direction] = {"step16_spread": steps.spread(traced["step16"]),
                               "span_spread": steps.spread(traced["spans"]), "edges": len(traced["spans"])}

    # The retimer is read over every clk_rt edge of the run, because over the
    # periods of the edges read alone some flop saw no data edge at ss. A run
    # too short for every flop to see one gives its reason in place of margins.
    # The bias is read over the periods whose samples come from the edges read.
    late = min(stop + 2 * period, time[-1] - period / 2)
    try:
        margins = decks.retimer_margins(edges, 0.0, time[-1] - period / 2, period, nodes.retimer)
    except steps.StepError as error:
        margins = str(error)
    halves = decks.half_cells(edges, start, stop, period, nodes.flat, nodes.sampler, nodes.inputs["cin_p"])
    window = (time >= start) & (time <= late)
    rows = steps.launched(clock, PERIOD / 2, start, stop, least=2)
    return {
        "per_edge": per_edge, "margins": margins, "half_cells": halves,
        "ripple": {node: float(np.ptp(wave["v(%s)" % name][window]))
                   for node, name in zip(("vbn", "vbp"), nodes.bias)},
        "lock_high_fraction": float(np.mean(wave["v(dll_lock)"][window] > level)),
        "wander": float(np.ptp(rows[:, -1] - rows[:, 0])), "wander_count": rows.shape[0],
    }


def tap_readings(path, nodes, vdd, start=READ_FROM, stop=READ_UNTIL):
    """Pin gap and data less clock tap latency (s) of every stage, from the edges that enter from start to stop.

    The chain leaves an operating point with both data inputs high, so its
    first pin edges do not pair one to one with the transitions at the input
    (tap_gap.read_taps). Here every edge is traced along the stage outputs,
    each pin edge is the one nearest its stage's output edge, and the gap is
    taken against the differential crossing at the chain input.
    """
    names = ["v(%s)" % node for node in nodes.saves()]
    wave = ngspice.read_wrdata(path, names)
    time, level = wave["time"], vdd / 2

    def edges(node, direction):
        return waves.crossings(time, wave["v(%s)" % node], level, direction)

    crossing = wave["v(%s)" % nodes.inputs["din_p"]] - wave["v(%s)" % nodes.inputs["din_n"]]
    clock = steps.launched([edges(node, "rising") for node in nodes.clock], PERIOD / 2, start, stop, least=2)
    clock_pins = steps.pin_rows(clock, [edges(node, "rising") for node in nodes.clock_pins], UNIT / 2)
    references, outputs, pins = {}, {}, {}
    for direction, edge in (("rise", "rising"), ("fall", "falling")):
        outputs[direction] = steps.launched([edges(node, edge) for node in nodes.data], UNIT / 2, start, stop,
                                            least=2)
        pins[direction] = steps.pin_rows(outputs[direction], [edges(node, edge) for node in nodes.data_pins],
                                         UNIT / 2)
        differential = waves.crossings(time, crossing, 0.0, edge)
        references[direction] = steps.pin_rows(outputs[direction][:, :2], [differential], UNIT / 2)[:, 1]

    gaps, latencies = [], []
    for stage in range(1, STAGES + 1):
        found = tap_gap.transition_gaps(references["rise"], references["fall"], pins["rise"][:, stage],
                                        pins["fall"][:, stage], skipped=0)
        if not found:
            raise steps.StepError("no transition with both neighbours from %.4g to %.4g s" % (start, stop))
        gaps.append(float(np.mean(found)))
        latency = {direction: float(np.mean(pins[direction][:, stage] - outputs[direction][:, stage]))
                   for direction in pins}
        clock_latency = float(np.mean(clock_pins[:, stage] - clock[:, stage]))
        latencies.append(tap_gap.data_clock_latency(latency["rise"], latency["fall"], clock_latency))
    return {"gaps": gaps, "latencies": latencies, "transitions": len(found)}


# ------------------------------------------------------------------------------
# Steps at lock
# ------------------------------------------------------------------------------

def held_point(bench, name, value, variant, nodes, step):
    """Run one held point and return its reading with its vctl and CPU seconds."""
    before = ngspice.cpu_seconds()
    log, start = run_receiver(bench, name, value, HELD_STOP, variant, nodes, step=step)
    reading = read_held(bench.folder / ("%s.dat" % name), nodes, bench.vdd)
    reading.update({"name": name, "vctl": value, "cpu_s": ngspice.cpu_seconds() - before,
                    "op_s": ngspice.operating_point_seconds(log), "start": start})
    return reading


def locked(bench, step=TIME_STEP, offsets=BRACKET):
    """Steps of the receiver at lock, from two held points about the first-edge lock vctl.

    Where the two do not bracket lock, further points follow (further_point)
    until two do, at most FURTHER_POINTS of them. Every lock figure is then
    interpolated between the bracketing pair.
    """
    variant = receiver_variant()
    nodes = Nodes(variant, ngspice.extracted_window(bench.cells))
    before = ngspice.cpu_seconds()
    guess, points, delays, starts = search(bench, variant, nodes, step)
    search_cpu = ngspice.cpu_seconds() - before

    held = [held_point(bench, "held%d" % index, guess + offset, variant, nodes, step)
            for index, offset in enumerate(offsets)]
    pair = bracket([run["vctl"] for run in held], [run["error"] for run in held])
    while pair is None:
        if len(held) - len(offsets) == FURTHER_POINTS:
            raise steps.StepError("%d held points do not bracket lock: %s" % (len(held), ", ".join(
                "%.4f V %+.2f ps" % (run["vctl"], run["error"] * 1e12) for run in held)))
        value = further_point([run["vctl"] for run in held], [run["error"] for run in held])
        held.append(held_point(bench, "held%d" % len(held), value, variant, nodes, step))
        pair = bracket([run["vctl"] for run in held], [run["error"] for run in held])

    low, high = (held[index] for index in pair)
    errors = (low["error"], high["error"])
    figures = at_lock(lock_figures(low), lock_figures(high), errors)
    weight = lock_weight(errors)
    nearest = min((low, high), key=lambda run: abs(run["error"]))
    details = held_details(bench.folder / ("%s.dat" % nearest["name"]), nodes, bench.vdd)
    return {"guess": guess, "points": points, "delays": delays, "starts": starts, "search_cpu_s": search_cpu,
            "held": held, "pair": (low, high), "figures": figures,
            "vctl": low["vctl"] + weight * (high["vctl"] - low["vctl"]),
            "nearest": nearest, "details": details, "nodes": nodes, "period": nearest["period"]}
