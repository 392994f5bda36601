# ==============================================================================
# phase_decks.py            clock variable delay decks over DAC codes
# ==============================================================================
"""Settled delay of the clock variable delay, fed through bias_gen as in ormatch_rx."""

import numpy as np
from scipy.interpolate import PchipInterpolator

from ormatch import chain_decks, ngspice

PERIOD = 3.2e-9
EDGE = 100e-12
LAUNCH = 0.3e-9
LATE = 5
PROBE_STOP = 23e-9
MAX_STEP = 20e-12
IREF = 20e-6
IREF_SHUNT = 1e6
CONTROL_IMPEDANCE = 1e3
BITS = 6

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Each code starts from its own operating point, so ictl and vbn start at the
# DC solution of that code and no edge of an earlier code is in the line. The
# clock then runs, and the edges of the fifth period, after the kicks of the
# running clock on the bias have settled to within about 1 ps (four
# periods), give the delay; those of the first period are kept as the early
# figures.
CIRCUIT = """
* supplies, reference and clock
vdd   vdd  0 {vdd}
vdut  vdut 0 {vdd}
vdacs vdacs 0 {vdd}
iiref vdd  iref dc %(iref)g
riref iref 0 %(shunt)g
xbias iref vbn_tail idac idll icp vdd 0 bias_gen
xcp_load icp icp 0 0 sg13_lv_nmos w=4u l=6u ng=1 m=2

vclk  clksrc 0 pulse(0 {vdd} %(launch)g %(edge)g %(edge)g %(width)g %(period)g)
rclk  clksrc clkin 50
xbuf  clkin inp inn vdd 0 clkbuf

* code lines from the logic, through its output impedance
%(codes)s

* device under test
xdac d0 d1 d2 d3 d4 d5 idac ictl vdacs 0 phase_dac
xvdl inp inn c0p c0n ictl vdut 0 phase_delay

* first clock cell under the DLL bias, as in the sampler
vctl  vset 0 {vdd/2}
rctl  vset vctl 10k
xdll_bias vctl idll vbn vbp vdd 0 0 dll_bias
xcell c0p c0n cmid c1p c1n vbn vbp vdd 0 clock_cell

* next clock cell and flop clock input on each output
xgp1 vdd c1p vdd vdd sg13_lv_pmos w=2.9u l=0.13u ng=1 m=1
xgn1 0   c1p 0   0   sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
xgp2 vdd c1n vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=1 m=1
xgn2 0   c1n 0   0   sg13_lv_nmos w=2.1u l=0.13u ng=1 m=1

* PFD reference input stage and its next gate
xpr1 pfdb c0p  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xnr1 pfdb c0p  0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpr2 vdd  pfdb vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
xnr2 0    pfdb 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* lock detector c0 input stages and their next gates
xpl1 lockb c0p   vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
xnl1 lockb c0p   0   0   sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
xpl2 vdd   lockb vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1 m=1
xnl2 0     lockb 0   0   sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
"""


# A swept deck drives the six bit lines from the binary digits of one source
# (vcode, in volts equal to the code), so a DC sweep steps through the codes
# from the solution of the code before. The half volt keeps floor() clear of
# the rounding of the sweep values.
CODE_BIT = "bd%d sd%d 0 v = {vdd}*(floor((v(code)+0.5)/%d) - 2*floor((v(code)+0.5)/%d))"


def code_lines(swept=False):
    lines = ["vcode code 0 dc 0"] if swept else []
    for bit in range(BITS):
        lines.append(CODE_BIT % (bit, bit, 2 ** bit, 2 ** (bit + 1)) if swept else "vd%d sd%d 0 dc 0" % (bit, bit))
        lines.append("rd%d sd%d d%d %g" % (bit, bit, bit, CONTROL_IMPEDANCE))
    return "\n".join(lines)


def circuit(swept=False):
    return CIRCUIT % {"iref": IREF, "shunt": IREF_SHUNT, "launch": LAUNCH, "edge": EDGE,
                      "width": PERIOD / 2 - EDGE, "period": PERIOD, "codes": code_lines(swept)}


# ------------------------------------------------------------------------------
# Control block
# ------------------------------------------------------------------------------

# name: trigger, target, direction of both; the n input falls when the p
# input rises, so every edge pairs its own direction. high_p and low_n are
# the output pulse itself.
MEASURES = {
    "rise_p": ("v(inp)", "v(c0p)", "rise", "rise"),
    "fall_p": ("v(inp)", "v(c0p)", "fall", "fall"),
    "rise_n": ("v(inn)", "v(c0n)", "rise", "rise"),
    "fall_n": ("v(inn)", "v(c0n)", "fall", "fall"),
    "high_p": ("v(c0p)", "v(c0p)", "rise", "fall"),
    "low_n":  ("v(c0n)", "v(c0n)", "fall", "rise"),
}


def run_name(case, code, edge):
    return "%s_%d_%d" % (edge, case, code)


def late_edge_run(vdd, name, stop, late=LATE):
    """Control lines of a transient that ends just after the late rising edge of c0p.

    Stop conditions on c0p alternate between a quarter and three quarters of
    vdd, and the run is resumed after each one, so the time steps are those
    of a run to stop. The first condition holds at once when c0p starts low.
    """
    low, high = "v(c0p) < %.4f" % (0.25 * vdd), "v(c0p) > %.4f" % (0.75 * vdd)
    conditions = [low] + [high, low] * (late - 1) + [high]
    lines = ["stop when %s" % conditions[0], "tran 10p %g 0 %g >& %s.tran" % (stop, MAX_STEP, name)]
    for condition in conditions[1:]:
        lines += ["delete all", "stop when %s" % condition, "resume >>& %s.tran" % name]
    return lines + ["delete all", chain_decks.stop_report_copy("%s.tran" % name)]


RISE_NAMES = ("rise_p", "rise_p_early")
FULL_NAMES = tuple(MEASURES) + tuple(edge + "_early" for edge in MEASURES) + ("supply",)


def point_settings(scale, code):
    return ["alter @iiref[dc] = %g" % (IREF * scale), "alter @vcode[dc] = %d" % code]


def control(vdd, points, stop, full=(), late=LATE, first=0):
    """One transient a point (iref scale, code), numbered from first.

    The points in full run to stop and give every edge delay and the supply.
    The others end after the late rising edge of c0p and give rise_p alone.
    """
    half = vdd / 2
    lines = []
    for case, (scale, code) in enumerate(points, start=first):
        lines += point_settings(scale, code)
        whole = (scale, code) in full
        if whole:
            lines.append("tran 10p %g 0 %g" % (stop, MAX_STEP))
        else:
            lines += late_edge_run(vdd, "point_%d_%d" % (case, code), stop, late)
        for edge in MEASURES if whole else ("rise_p",):
            source, target, trig, targ = MEASURES[edge]
            for name, count in ((run_name(case, code, edge + "_early"), 1), (run_name(case, code, edge), late)):
                lines.append("meas tran %s trig %s val=%g %s=%d targ %s val=%g %s=%d"
                             % (name, source, half, trig, count, target, half, targ, count))
                lines.append("echo \"%s = $&%s\"" % (name, name))
        if whole:
            lines.append("let supply = i(vdut) + i(vdacs)")
            name = run_name(case, code, "supply")
            lines.append("meas tran %s avg supply from=%g to=%g" % (name, stop - PERIOD, stop))
            lines.append("echo \"%s = $&%s\"" % (name, name))
        lines.append("destroy all")
    return lines


def static_sweeps(name, codes, scales):
    """One DC sweep of vcode over the codes at each iref scale, written to its own file."""
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for index, scale in enumerate(scales):
        lines += ["alter @iiref[dc] = %g" % (IREF * scale),
                  "dc vcode %d %d 1" % (min(codes), max(codes)),
                  "let static = -i(vdut)",
                  "wrdata %s_static_%d.dat static" % (name, index),
                  "destroy all"]
    return lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def parse(log, points, names, first=0):
    """Printed values by point and name; a missing or non-finite value raises."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        try:
            values[parts[0].strip().lower()] = float(parts[1])
        except ValueError:
            continue
    result = {}
    for case, point in enumerate(points, start=first):
        entry = {}
        for edge in names:
            name = run_name(case, point[1], edge)
            if name not in values:
                raise ngspice.SimulationError("phase deck printed no %s" % name)
            value = values[name]
            if not np.isfinite(value) or (edge.replace("_early", "") in MEASURES and value <= 0):
                raise ngspice.SimulationError("phase deck gave %s = %g" % (name, value))
            entry[edge] = value
        result[point] = entry
    return result


def read_static(folder, name, codes, scales):
    """Static supply current (A) of the variable delay at every point, from the DC sweep files."""
    result = {}
    span = np.arange(min(codes), max(codes) + 1)
    for index, scale in enumerate(scales):
        path = folder / ("%s_static_%d.dat" % (name, index))
        table = ngspice.read_wrdata(path, ["static"])
        sweep, static = table.get("v-sweep"), table["static"]
        if sweep is None or sweep.shape != span.shape or np.any(np.abs(sweep - span) > 1e-6):
            raise ngspice.SimulationError("%s does not hold codes %d to %d" % (path.name, span[0], span[-1]))
        if not np.all(np.isfinite(static)) or np.any(static <= 0):
            raise ngspice.SimulationError("%s holds a static current that is not positive" % path.name)
        for code in codes:
            result[scale, code] = float(static[code - span[0]])
    return result


def nodeset(bench, name):
    """Node voltages of the operating point at code 0, as a .nodeset line."""
    body = circuit(True) + "\n.control\nop\nprint all > %s.op\n.endc" % name
    deck = bench.deck(name + "_op.sp", "clock variable delay operating point", body, levels=["clock_cell"])
    ngspice.run(deck)
    values = []
    for line in (bench.folder / (name + ".op")).read_text().splitlines():
        node, _, value = line.partition("=")
        node = node.strip()
        if not node or "#" in node or "(" in node or "[" in node:
            continue

        # vcode alone drives code, and under KLU a nodeset needs a matrix
        # entry that this node lacks
        if node == "code":
            continue
        values.append("v(%s)=%s" % (node, value.strip()))
    if not values:
        raise ngspice.SimulationError("operating point of %s printed no node" % deck.name)
    return ".nodeset " + " ".join(values)


def run(bench, name, codes, scales, full, rising):
    """Static currents of every point, then the transients of the full and the rising points."""
    # Every point starts from the code 0 solution, which takes its operating
    # point from about 460 Newton iterations of gmin stepping down to about 40.
    start = nodeset(bench, name)
    lines = [".control"] + static_sweeps(name, codes, scales)
    lines += control(bench.vdd, full + rising, PROBE_STOP, full=full)
    lines.append(".endc")
    body = "\n".join([circuit(True), start, ".option noinit", "\n".join(lines)])
    deck = bench.deck(name + ".sp", "clock variable delay over the DAC codes", body, levels=["clock_cell"])
    log = ngspice.run(deck)
    static = read_static(bench.folder, name, codes, scales)
    measured = parse(log, full, FULL_NAMES)
    measured.update(parse(log, rising, RISE_NAMES, first=len(full)))
    return static, measured


def anchors(codes, scales, every=False):
    """Transient points at each scale: every sixteenth code, the ends and the first two steps."""
    chosen = set(codes) if every else set(codes[:3]) | {codes[-1]} | {code for code in codes if code % 16 == 0}
    return [(scale, code) for scale in scales for code in sorted(chosen)]


def sweep(bench, codes=range(64), scales=(1.0,), name="phase_codes", every=False, full=()):
    """Settled edge delays (s) and static supply current (A) of every iref scale and code.

    The delay of the line depends on the DAC only through the current into
    ictl, and the static supply current of the line (the DAC has its own
    supply) is twice that current. Every point is solved in a DC sweep over
    the codes, a transient is run at the anchor points (every code with
    every), and the rising delays of the other codes are interpolated
    between the anchors of the same scale against the inverse static
    current, in which the delay of a current-starved line is close to
    linear. An anchor in full gives every edge and the supply, the others
    rise_p alone.
    """
    codes = sorted(set(codes))
    scales = sorted(set(scales))
    if not codes or not scales:
        raise ngspice.SimulationError("no code or iref scale to run")
    chosen = anchors(codes, scales, every)
    full = sorted(set(full))
    if not set(full) <= set(chosen):
        raise ngspice.SimulationError("a full run must be at an anchor point")
    rising = [point for point in chosen if point not in full]
    static, measured = run(bench, name, codes, scales, full, rising)

    result = {}
    for scale in scales:
        own = [point for point in chosen if point[0] == scale]
        inverse = np.array([1.0 / static[point] for point in own])
        order = np.argsort(inverse)
        if np.any(np.diff(inverse[order]) <= 0):
            raise ngspice.SimulationError("static current is not distinct at every anchor of scale %g" % scale)
        curves = {edge: PchipInterpolator(inverse[order], np.array([measured[point][edge] for point in own])[order])
                  for edge in RISE_NAMES}
        for code in codes:
            point = (scale, code)
            x = 1.0 / static[point]
            if not inverse.min() <= x <= inverse.max():
                raise ngspice.SimulationError("code %d at scale %g lies outside its anchor currents" % (code, scale))
            if point in measured:
                values = dict(measured[point])
                if "supply" in values:
                    values["supply"] = -values["supply"]
                values["measured"] = True
            else:
                values = {edge: float(curve(x)) for edge, curve in curves.items()}
                values["measured"] = False
            values["static"] = static[point]
            result[point] = values
    return result


def code_delays(bench, codes=range(64), iref_scale=1.0):
    """Settled rising-edge delay (ps) of the p output at each DAC code, clock running."""
    result = sweep(bench, codes, (iref_scale,))
    return np.array([result[iref_scale, code]["rise_p"] * 1e12 for code in sorted(set(codes))])
