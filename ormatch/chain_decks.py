# ==============================================================================
# chain_decks.py            sampler decks: chain sweep and closed DLL
# ==============================================================================

import numpy as np
from scipy.interpolate import PchipInterpolator

from ormatch import ngspice, steps, waves

PERIOD = 3.2e-9
UNIT = PERIOD / 4
CLOCK_START = 0.2e-9
SWEEP_POINTS = 5
SWEEP_FIRST = 2.0 * PERIOD
SWEEP_MARGIN = 0.6e-9
SWEEP_RETRIES = 3
FILL = 2.2 * PERIOD
MEASURE = 3 * PERIOD
COMPLIANCE = 0.3

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

DRIVERS = """
* stimulus drivers: kit inverters behind pulse sources with 60 ps edges
.subckt stim_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends stim_inv

vdd vdd 0 {vdd}
vck_p ck_p 0 pulse(0 {vdd} %(clock_delay)g 60p 60p %(clock_width)g %(period)g)
vck_n ck_n 0 pulse({vdd} 0 %(clock_delay)g 60p 60p %(clock_width)g %(period)g)
vdt_p dt_p 0 pulse(0 {vdd} %(data_delay)g 60p 60p %(data_width)g %(data_period)g)
vdt_n dt_n 0 pulse({vdd} 0 %(data_delay)g 60p 60p %(data_width)g %(data_period)g)
xdck_p ck_n cin_p vdd 0 stim_inv
xdck_n ck_p cin_n vdd 0 stim_inv
xddt_p dt_n din_p vdd 0 stim_inv
xddt_n dt_p din_n vdd 0 stim_inv

* bias: 20 uA into iref with a 1 Mohm shunt; idac into a diode as in phase_dac
iref 0 iref 20u
rshunt iref 0 1meg
xbias_gen iref vbn_tail idac idll icp vdd 0 bias_gen
xdac_diode idac idac 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
""" % {"clock_delay": CLOCK_START, "clock_width": PERIOD / 2 - 60e-12, "period": PERIOD,
       "data_delay": 0.5e-9, "data_width": UNIT - 60e-12, "data_period": 2 * UNIT}

SAMPLER = """
* windows and chain ends, as in the sampler
xwin1 din_p din_n d4p  d4n  cin_p cin_n c4p  c4n  cmid1 s1  s2  s3  s4  vbn vbp vdd 0 window
xwin2 d4p   d4n   d8p  d8n  c4p   c4n   c8p  c8n  cmid2 s5  s6  s7  s8  vbn vbp vdd 0 window
xwin3 d8p   d8n   d12p d12n c8p   c8n   c12p c12n cmid3 s9  s10 s11 s12 vbn vbp vdd 0 window
xwin4 d12p  d12n  d16p d16n c12p  c12n  c16p c16n cmid4 s13 s14 s15 s16 vbn vbp vdd 0 window
xdend d16p d16n dendp dendn vbn vbp vdd 0 delay_cell
xcend c16p c16n cendp cendn vbn vbp vdd 0 delay_cell

* DLL, lock detector and retiming clock
xpfd  cin_p c16p pfd_rst up dn vdd 0 dll_pfd
xdll_bias vctl idll vbn vbp vdd 0 dll_bias
xlock cin_p c4p c16p dll_lock vdd 0 dll_lock
xrtb  cmid3 clk_rt vdd 0 rt_buf
xdiv  clk_rt clk_word vdd 0 clk_div
"""


def clock_taps():
    names = ["cin_p"]
    for window in range(1, 5):
        names += ["xwin%d.c%dp" % (window, index) for index in range(3)]
        names.append("c%dp" % (4 * window))
    return names


def data_taps():
    names = ["din_p"]
    for window in range(1, 5):
        names += ["xwin%d.d%dp" % (window, index) for index in range(3)]
        names.append("d%dp" % (4 * window))
    return names


def nodesets():
    """Chain state for a low clock and low data, so the operating point finds no latch."""
    low, high = [], []
    for chain in ("c", "d"):
        low.append(chain + "in_p")
        high.append(chain + "in_n")
        for window in range(1, 5):
            for index in range(3):
                low.append("xwin%d.%s%dp" % (window, chain, index))
                high.append("xwin%d.%s%dn" % (window, chain, index))
            low.append("%s%dp" % (chain, 4 * window))
            high.append("%s%dn" % (chain, 4 * window))
    for window in range(1, 5):
        low.append("cmid%d" % window)
        high.append("xwin%d.xc0.midn" % window)
        for index in range(1, 4):
            low.append("xwin%d.m%d" % (window, index))
            high.append("xwin%d.xc%d.midn" % (window, index))
    return ".nodeset %s\n.nodeset %s" % (" ".join("v(%s)=0" % name for name in low),
                                         " ".join("v(%s)={vdd}" % name for name in high))


def save_line(names):
    return " ".join("v(%s)" % name for name in names)


# ------------------------------------------------------------------------------
# Open-loop sweep of the clock chain
# ------------------------------------------------------------------------------

def sweep_deck(bench, index, value, stop):
    body = "\n".join([
        DRIVERS, SAMPLER, nodesets(),
        "vsweep vctl 0 %.6f" % value,
        "vrst pfd_rst 0 {vdd}",
        ".tran 20p %.4g" % stop,
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep%d.dat %s" % (index, save_line(clock_taps())),
        ".endc",
    ])
    return bench.deck("sweep%d.sp" % index, "steps bench: open-loop chain delay at vctl %.3f V" % value,
                      body, levels=["clock_cell", "window"])


def chain_delay(bench, index):
    """c0 to c16 delay (s) of the first edge, or None when it has not left the chain."""
    wave = ngspice.read_wrdata(bench.folder / ("sweep%d.dat" % index), ["v(%s)" % n for n in clock_taps()])
    first = [waves.crossings(wave["time"], wave["v(%s)" % name], bench.vdd / 2, "rising")
             for name in (clock_taps()[0], clock_taps()[-1])]
    if first[0].size == 0:
        raise steps.StepError("sweep point %d: no clock edge at c0" % index)
    if first[1].size == 0:
        return None
    return float(first[1][0] - first[0][0])


def sweep(bench, points):
    """Chain delay at each vctl point, each from its own operating point.

    The first edge through a resting chain is within a few ps of the edges
    that follow it, so every run stops once that edge has left c16. Each run
    is sized from the delays already found and is repeated one period longer
    when the edge has not arrived.
    """
    delays = []
    for index, value in enumerate(points):
        if index == 0:
            guess = SWEEP_FIRST
        elif index == 1:
            guess = 1.2 * delays[0]
        else:
            guess = delays[-1] + 1.5 * (delays[-1] - delays[-2])
        stop = CLOCK_START + guess + SWEEP_MARGIN
        for _ in range(SWEEP_RETRIES):
            ngspice.run(sweep_deck(bench, index, value, stop))
            delay = chain_delay(bench, index)
            if delay is not None:
                break
            stop += PERIOD
        else:
            raise ngspice.SimulationError("sweep point %d: no edge reached c16" % index)
        delays.append(delay)
    return delays


def lock_point(points, delays):
    """vctl (V) where the chain delay is two periods, monotonic interpolation."""
    delays = np.asarray(delays)
    if np.any(np.diff(delays) <= 0):
        raise ngspice.SimulationError("chain delay is not increasing with vctl: %s" % delays)
    if not delays[0] < 2 * PERIOD < delays[-1]:
        raise ngspice.SimulationError("two periods lie outside the swept delays %.3g to %.3g s"
                                      % (delays[0], delays[-1]))
    curve = PchipInterpolator(delays, points)
    return float(curve(2 * PERIOD))


# ------------------------------------------------------------------------------
# Closed loop from the swept lock point
# ------------------------------------------------------------------------------

def closed_deck(bench, vctl):
    stop = FILL + MEASURE
    body = "\n".join([
        DRIVERS, SAMPLER, nodesets(),
        "xcp up dn vctl 0 icp vdd 0 dll_cp",
        "* the detector waits while the chain fills, so it starts at lock",
        "vrst pfd_rst 0 pwl(0 {vdd} %.4g {vdd} %.4g 0)" % (FILL, FILL + 50e-12),
        ".ic v(vctl)=%.6f" % vctl,
        ".tran 20p %.4g" % stop,
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata closed.dat %s %s v(vctl) v(dll_lock)" % (save_line(clock_taps()), save_line(data_taps())),
        ".endc",
    ])
    return bench.deck("closed.sp", "steps bench: closed DLL from the swept lock point", body,
                      levels=["clock_cell", "window"])


def measure_closed(bench):
    names = ["v(%s)" % n for n in clock_taps() + data_taps()] + ["v(vctl)", "v(dll_lock)"]
    wave = ngspice.read_wrdata(bench.folder / "closed.dat", names)
    time = wave["time"]
    start = FILL
    keep = time >= start
    time = time[keep]

    EDGE = {"rise": "rising", "fall": "falling"}

    def edges(name, direction):
        return waves.crossings(time, wave["v(%s)" % name][keep], bench.vdd / 2, direction)

    period = steps.period(waves.crossings(wave["time"], wave["v(cin_p)"], bench.vdd / 2, "rising"))
    clock = [edges(name, "rising") for name in clock_taps()]
    results = {}
    for direction in ("rise", "fall"):
        data = [edges(name, EDGE[direction]) for name in data_taps()]
        results[direction] = steps.summary(data, clock, period, UNIT / 2, PERIOD / 2)
    errors = []
    for edge in clock[0]:
        later = clock[-1][clock[-1] > edge - period / 2]
        if later.size:
            errors.append(later[0] - edge)
    if len(errors) < 2:
        raise steps.StepError("fewer than two c16 edges to compare with c0")
    final = wave["v(vctl)"][-1]
    lock = wave["v(dll_lock)"][keep]
    return results, period, final, lock, errors


def lock_vctl(bench):
    """Swept DLL lock point of this corner and the sweep behind it."""
    points = np.linspace(COMPLIANCE, bench.vdd - COMPLIANCE, SWEEP_POINTS)
    delays = sweep(bench, points)
    return lock_point(points, delays), points, delays
