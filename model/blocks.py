# ==============================================================================
# blocks.py                 block decks behind the model parameters
# ==============================================================================

import numpy as np

from ormatch import ngspice
from ormatch.waves import crossings

PERIOD = 3.2e-9
UI = 800e-12
IREF = 20e-6
IREF_SHUNT = 1e6
COUPLING = 100e-9
CONTROL_IMPEDANCE = 1e3


class BlockError(ValueError):
    pass


# ------------------------------------------------------------------------------
# CTLE and limiter: AC of every code, transient of the limiter
# ------------------------------------------------------------------------------

AC_POINTS_PER_DECADE = 20
AC_START = 1e6
AC_STOP = 20e9
LIMITER_BITS = 20
LIMITER_CODE = 4

# The host channel's body delays the bits by about 11.4 ns, so the limiter run
# is read from 6.5 ns after they reach the pads.
LIMITER_SETTLE = 19.9e-9


def front_end(source_lines):
    """Pads, termination, CTLE and limiter of the lane behind the given source lines."""
    return source_lines + [
        "vdd_ip vdd 0 {vdd}",
        "iiref vdd iref %g" % IREF,
        "riref iref 0 %g" % IREF_SHUNT,
        "xpadp padp inp vdd 0 rx_pad",
        "xpadn padn inn vdd 0 rx_pad",
        "xterm inp inn vcm vdd 0 rx_term",
        "xbias iref vbn idac idll icp vdd 0 bias_gen",
        "xdac_load idac idac 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1",
        "xdll_load idll idll 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1",
        "xcp_load icp icp 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1",
        "xctle inp inn ctle_p ctle_n c0 c1 c2 vbn vdd 0 ctle",
        "xlim ctle_p ctle_n data_p data_n vbn vdd 0 limiter",
        "* first data cell inputs of the sampler",
        "xld_pp vdd data_p vdd vdd sg13_lv_pmos w=2.9u l=0.13u ng=1 m=1",
        "xld_pn 0 data_p 0 0 sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1",
        "xld_np vdd data_n vdd vdd sg13_lv_pmos w=2.9u l=0.13u ng=1 m=1",
        "xld_nn 0 data_n 0 0 sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1",
    ]


def code_sources(param=True):
    lines = []
    for bit in range(3):
        level = "{vdd*bit%d}" % bit if param else "{vdd*%d}" % ((LIMITER_CODE >> bit) & 1)
        lines.append("vcode%d code%d 0 %s" % (bit, bit, level))
        lines.append("rcode%d code%d c%d %g" % (bit, bit, bit, CONTROL_IMPEDANCE))
    return lines


def ctle_ac_body():
    """AC of the front end at every CTLE code, pad to CTLE output and CTLE output to limiter output."""
    lines = [".param bit0=0 bit1=0 bit2=0"]
    lines += front_end([
        "vsrc src_p 0 dc 0 ac 0.5",
        "esrc src_n 0 src_p 0 -1",
        "rsrc_p src_p tx_p 50",
        "rsrc_n src_n tx_n 50",
        "ccouple_p tx_p padp %g" % COUPLING,
        "ccouple_n tx_n padn %g" % COUPLING,
    ])
    lines += code_sources()
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "foreach code 0 1 2 3 4 5 6 7",
        "  let b0 = $code - 2*floor($code/2)",
        "  let b1 = floor($code/2) - 2*floor($code/4)",
        "  let b2 = floor($code/4)",
        "  alterparam bit0 = $&b0",
        "  alterparam bit1 = $&b1",
        "  alterparam bit2 = $&b2",
        "  reset",
        "  ac dec %d %g %g" % (AC_POINTS_PER_DECADE, AC_START, AC_STOP),
        "  let hc = (v(ctle_p) - v(ctle_n)) / (v(padp) - v(padn))",
        "  let hl = (v(data_p) - v(data_n)) / (v(ctle_p) - v(ctle_n))",
        "  let hcre = real(hc)",
        "  let hcim = imag(hc)",
        "  let hlre = real(hl)",
        "  let hlim = imag(hl)",
        "  wrdata ctle_ac_$code hcre hcim hlre hlim",
        "  destroy all",
        "end",
        ".endc",
    ]
    return "\n".join(lines)


def read_ctle_ac(folder):
    """Frequencies, pad-to-CTLE responses of the eight codes and the limiter's low-frequency gain."""
    freq, gains, phases, limiter = None, [], [], []
    for code in range(8):
        data = ngspice.read_wrdata(folder / ("ctle_ac_%d" % code), ["hcre", "hcim", "hlre", "hlim"])
        if freq is None:
            freq = data["time"]
        elif data["time"].shape != freq.shape or not np.allclose(data["time"], freq):
            raise BlockError("CTLE code %d was run on another frequency grid" % code)
        response = data["hcre"] + 1j * data["hcim"]
        return_gain = data["hlre"] + 1j * data["hlim"]
        if not np.all(np.isfinite(response)) or np.any(response == 0):
            raise BlockError("CTLE code %d response holds zero or non-finite points" % code)
        gains.append(20 * np.log10(np.abs(response)))
        phases.append(np.degrees(np.unwrap(np.angle(response))))
        limiter.append(abs(return_gain[0]))
    return ctle_fragment(freq, gains, phases), float(np.median(limiter))


def ctle_fragment(freq, gains, phases):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 10 or np.any(np.diff(freq) <= 0):
        raise BlockError("CTLE frequency grid must rise over ten or more points")
    return {"freq_hz": [round(float(f), 3) for f in freq],
            "gain_db": [[round(float(g), 5) for g in row] for row in gains],
            "phase_deg": [[round(float(p), 4) for p in row] for row in phases]}


def limiter_tran_body(channel_file):
    """Alternating bits through the host channel into the front end at code LIMITER_CODE."""
    # Read for 6.8 ns: on the earlier, shorter channel that moved the mean
    # delay by 0.17 ps against 13.2 ns read, inside its 0.2 ps spread. The
    # pattern runs past the stop by the channel's delay.
    stop = LIMITER_SETTLE + 6.8e-9
    points = ["0 0", "2n 0"]
    level = 0.4
    for bit in range(LIMITER_BITS):
        time = 2e-9 + bit * UI
        level = -level
        points.append("%.4g %g %.4g %g" % (time, -level, time + 80e-12, level))
    pwl = " ".join(points)
    lines = [".include %s" % channel_file]
    lines += front_end([
        "vsrc_p src_p 0 pwl(%s)" % pwl,
        "esrc_n src_n 0 src_p 0 -1",
        "rsrc_p src_p tx_p 50",
        "rsrc_n src_n tx_n 50",
        "ccouple_p tx_p ch_p %g" % COUPLING,
        "ccouple_n tx_n ch_n %g" % COUPLING,
        "xchannel ch_p ch_n padp padn 0 host15_body",
    ])
    lines += code_sources(param=False)
    lines += [
        ".tran 10p %.4g" % stop,
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "let ctle = v(ctle_p) - v(ctle_n)",
        "let data = v(data_p) - v(data_n)",
        "wrdata limiter_tran.dat ctle data v(data_p)",
        ".endc",
    ]
    return "\n".join(lines)


def limiter_pairs(time, ctle, data, settle=10e-9):
    """CTLE output zero crossings (s) and the limiter output crossings (s) paired with them.

    Each input crossing pairs with the next output crossing of the same
    direction. The limiter run sends alternating bits, so crossings of one
    direction lie two UI apart, and a pair is valid only within one UI. An
    inverted or early output then finds no partner in time.
    """
    time = np.asarray(time, dtype=float)
    keep = time >= settle
    time, ctle, data = time[keep], np.asarray(ctle)[keep], np.asarray(data)[keep]
    if time.size < 2:
        raise BlockError("limiter run holds no points after %.1f ns" % (settle * 1e9))
    counts = [crossings(time, wave, 0.0, "both").size for wave in (ctle, data)]
    if min(counts) < 4:
        raise BlockError("limiter run shows %d input and %d output crossings, too few" % tuple(counts))

    # Same-direction pairs
    inputs, outputs = [], []
    for edge in ("rising", "falling"):
        starts = crossings(time, ctle, 0.0, edge)
        ends = crossings(time, data, 0.0, edge)
        after = np.searchsorted(ends, starts)
        for start, index in zip(starts, after):
            if index < ends.size and ends[index] - start < UI:
                inputs.append(start)
                outputs.append(ends[index])
            elif start < time[-1] - UI:
                raise BlockError("no limiter output crossing follows the input crossing at %.3f ns "
                                 "within one UI" % (start * 1e9))
    if len(inputs) < 4:
        raise BlockError("fewer than four limiter output crossings follow their input within one UI")
    order = np.argsort(inputs)
    inputs, outputs = np.asarray(inputs)[order], np.asarray(outputs)[order]

    # Every output crossing among the pairs must belong to one
    every = crossings(time, data, 0.0, "both")
    inside = every[(every >= outputs.min()) & (every <= outputs.max())]
    if inside.size != np.unique(outputs).size or outputs.size != np.unique(outputs).size:
        raise BlockError("the limiter output crosses %d times where its input crosses %d times"
                         % (inside.size, outputs.size))
    return inputs, outputs


def limiter_delay(time, ctle, data, settle=10e-9):
    """Mean delay (s) from each CTLE output zero crossing to its limiter output crossing."""
    inputs, outputs = limiter_pairs(time, ctle, data, settle)
    return float(np.mean(outputs - inputs))


def limiter_gain(time, ctle, data, settle=10e-9):
    """Median ratio of output to input slope at the paired crossings of the limiter run.

    The limiter runs open loop at a gain of hundreds, so at its operating
    point any offset drives it to a rail and its AC gain there reads near
    zero; the slopes at the crossings give the gain that the signal sees.
    """
    inputs, outputs = limiter_pairs(time, ctle, data, settle)
    keep = np.asarray(time) >= settle
    time, ctle, data = np.asarray(time)[keep], np.asarray(ctle)[keep], np.asarray(data)[keep]
    slope_in = np.interp(inputs, time, np.gradient(ctle, time))
    slope_out = np.interp(outputs, time, np.gradient(data, time))
    return float(np.median(np.abs(slope_out / slope_in)))


# ------------------------------------------------------------------------------
# Flop aperture
# ------------------------------------------------------------------------------

# The first clock edge, which presets q, follows the operating point after
# 50 ps, since nothing moves before it. The record runs on 1.2 ns after the
# test edge, because a flop near its decision was seen to resolve 0.67 ns
# after that edge at tt.
FLOP_EDGE = 60e-12
FLOP_CLOCK = 0.05e-9
FLOP_TEST = FLOP_CLOCK + PERIOD
FLOP_STOP = FLOP_TEST + 1.2e-9

# D and the clock reach every flop through tap cells of their own, loaded as
# in the window. One more clock tap cell, whose tap carries a dummy of the flop
# clock, gives the reference clock edge.
FLOP_TAP = """.subckt stim_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends stim_inv

* the gates of the next cell's ramp switch on a chain output
.subckt cell_input_dummy a vdd vss
xp y a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends cell_input_dummy

* a tap cell with its next cell, the flop's other input and the wires
.subckt flop_data_tap inp inn tap vbn vbp vdd vss
xcell  inp inn outp outn tap tapn vbn vbp vdd vss tap_cell
xnextp outp vdd vss cell_input_dummy
xnextn outn vdd vss cell_input_dummy
xother tap vdd vss flop_clk_dummy
cwp  outp vss 2f
cwn  outn vss 2f
cwt  tap  vss 2f
cwtn tapn vss 2f
.ends flop_data_tap

* the clock tap of one flop, its pin loaded by that flop's clock
.subckt flop_pin_tap inp inn tap vbn vbp vdd vss
xcell  inp inn outp outn tap tapn vbn vbp vdd vss tap_cell
xnextp outp vdd vss cell_input_dummy
xnextn outn vdd vss cell_input_dummy
xother tap vdd vss flop_d_dummy
cwp  outp vss 2f
cwn  outn vss 2f
cwt  tap  vss 2f
cwtn tapn vss 2f
.ends flop_pin_tap

* the reference clock tap, a dummy in place of the flop's clock
.subckt flop_clock_tap inp inn tap vbn vbp vdd vss
xpin  inp inn tap vbn vbp vdd vss flop_pin_tap
xflop tap vdd vss flop_clk_dummy
.ends flop_clock_tap"""


def flop_pwl(times, start, end):
    """Source that steps from start to end at each time, with FLOP_EDGE edges."""
    points = ["0 %s" % start]
    level, other = start, end
    for time in times:
        points.append("%.6g %s %.6g %s" % (time - FLOP_EDGE / 2, level, time + FLOP_EDGE / 2, other))
        level, other = other, level
    return "pwl(%s)" % " ".join(points)


def flop_body(offsets_rise, offsets_fall, bias):
    """Flops with a data edge at each offset (s) from the second rising clock edge.

    bias is the deck text of the supplies and the chain bias, with vbn and
    vbp.
    """
    clock_times = (FLOP_CLOCK, FLOP_CLOCK + PERIOD / 2, FLOP_TEST)
    lines = [
        bias,
        "* clock: one source pair behind kit inverters into the reference clock tap",
        "vck_p ck_p 0 %s" % flop_pwl(clock_times, "{vdd}", "0"),
        "vck_n ck_n 0 %s" % flop_pwl(clock_times, "0", "{vdd}"),
        "xick_p ck_p cki_p vdd 0 stim_inv",
        "xick_n ck_n cki_n vdd 0 stim_inv",
        "xclock cki_p cki_n clk vbn vbp vdd 0 flop_clock_tap",
    ]
    index = 0
    names = []
    for polarity, offsets in (("rise", offsets_rise), ("fall", offsets_fall)):
        for offset in offsets:
            # the drivers invert, so the p source moves the other way
            start, end = ("{vdd}", "0") if polarity == "rise" else ("0", "{vdd}")
            edge = FLOP_TEST + offset
            lines += [
                "vd%d_p ds%d_p 0 %s" % (index, index, flop_pwl([edge], start, end)),
                "vd%d_n ds%d_n 0 %s" % (index, index, flop_pwl([edge], end, start)),
                "xid%d_p ds%d_p di%d_p vdd 0 stim_inv" % (index, index, index),
                "xid%d_n ds%d_n di%d_n vdd 0 stim_inv" % (index, index, index),
                "xt%d di%d_p di%d_n d%d vbn vbp vdd 0 flop_data_tap" % (index, index, index, index),
                "xic%d_p ck_p ci%d_p vdd 0 stim_inv" % (index, index),
                "xic%d_n ck_n ci%d_n vdd 0 stim_inv" % (index, index),
                "xc%d ci%d_p ci%d_n ck%d vbn vbp vdd 0 flop_pin_tap" % (index, index, index, index),
                "xf%d d%d ck%d q%d vdd 0 tspc_flop" % (index, index, index, index),
                "xl%d q%d ql%d vdd 0 stim_inv" % (index, index, index),
            ]
            names.append((polarity, offset, "q%d" % index))
            index += 1
    probes = ["v(clk)"]
    for _, _, name in names:
        probes += ["v(%s)" % name, "v(d%s)" % name[1:], "v(di%s_p)" % name[1:], "v(di%s_n)" % name[1:]]
    lines += [
        ".option rshunt=1e12",
        ".tran 5p %.4g" % FLOP_STOP,
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata flop.dat " + " ".join(probes),
        ".endc",
    ]
    return FLOP_TAP + "\n" + "\n".join(lines), names


def pin_delay(time, tap_p, tap_n, pin, vdd, rising):
    """Delay (s) from the tap cell's differential input crossing to its D pin at vdd/2."""
    direction = "rising" if rising else "falling"
    launched = crossings(time, np.asarray(tap_p) - np.asarray(tap_n), 0.0, direction)
    if launched.size != 1:
        raise BlockError("a data tap input crosses %d times, not once" % launched.size)
    arrived = crossings(time, pin, vdd / 2, direction)
    arrived = arrived[arrived > launched[0]]
    if arrived.size != 1:
        raise BlockError("a D pin shows %d %s edges after its tap input, not one" % (arrived.size, direction))
    return float(arrived[0] - launched[0])


def pin_skew(rise_delays, fall_delays):
    """Mean delay (s) of a falling data edge at the D pin behind a rising one."""
    rise = np.asarray(rise_delays, dtype=float)
    fall = np.asarray(fall_delays, dtype=float)
    if rise.size == 0 or fall.size == 0:
        raise BlockError("the pin skew needs delays of both directions")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))) or np.any(rise <= 0) or np.any(fall <= 0):
        raise BlockError("a pin delay is not a positive finite number")
    return float(fall.mean() - rise.mean())


def flop_outcomes(time, clock, flops, vdd):
    """For each (q wave, d wave, rising) flop: its data edge offset from the test clock edge (s),
    whether it took the new value, and its clock-to-q (s) when it did."""
    time = np.asarray(time)
    edges = crossings(time, clock, vdd / 2, "rising")
    edges = edges[edges > FLOP_TEST - PERIOD / 4]
    if edges.size == 0:
        raise BlockError("flop run has no test clock edge")
    edge = edges[0]
    results = []
    for q, d, rising in flops:
        data = crossings(time, d, vdd / 2, "rising" if rising else "falling")
        data = data[data > edge - PERIOD / 4]
        if data.size != 1:
            raise BlockError("a flop's data shows %d edges near the test clock edge, not one" % data.size)
        before = np.interp(edge - PERIOD / 4, time, q)
        if (before > vdd / 2) == rising:
            raise BlockError("a flop already held its new value before the test edge")
        moves = crossings(time, q, vdd / 2, "rising" if rising else "falling")
        moves = moves[moves > edge - PERIOD / 4]
        final = q[-1] > vdd / 2
        if final == rising and moves.size:
            results.append((float(data[0] - edge), True, float(moves[0] - edge)))
        else:
            results.append((float(data[0] - edge), False, None))
    return results


def aperture(outcomes, slow=1.2, settled=None):
    """Setup and hold (s) from flop outcomes (offset, taken, clock-to-q) of one data polarity.

    An edge is resolved cleanly when the flop takes the new value within
    slow times its settled clock-to-q, or keeps the old value. The settled
    clock-to-q (s) is that of the earliest outcome unless it is given. Setup
    is the latest clean new-value edge ahead of the clock, hold the earliest
    clean old-value edge after it, both as times away from the clock.
    """
    if len(outcomes) < 3:
        raise BlockError("the aperture needs three or more flop outcomes")
    outcomes = sorted(outcomes)
    offsets = np.array([offset for offset, _, _ in outcomes])
    if np.any(np.diff(offsets) <= 0):
        raise BlockError("two flop data edges arrive at the same offset")
    taken = [new for _, new, _ in outcomes]
    if not taken[0] or taken[-1]:
        raise BlockError("the offsets do not bracket the flop's decision: the earliest edge must be "
                         "taken and the latest missed")
    if settled is None:
        settled = outcomes[0][2]
    elif not settled > 0:
        raise BlockError("the settled clock-to-q must be positive, not %r" % (settled,))
    prefix = 0
    while prefix < len(taken) and taken[prefix]:
        prefix += 1
    clean_new = [k for k in range(prefix) if outcomes[k][2] <= slow * settled]
    if not clean_new:
        raise BlockError("no new-value edge is taken within %g times the settled clock-to-q" % slow)
    suffix = len(taken)
    while suffix > 0 and not taken[suffix - 1]:
        suffix -= 1
    return -float(offsets[max(clean_new)]), float(offsets[suffix])


# ------------------------------------------------------------------------------
# Charge pump: currents against vctl and the filter capacitance
# ------------------------------------------------------------------------------

PUMP_POINTS = (0.3, 0.45, 0.6, 0.75, 0.9)
PUMP_AC = 1e6


def pump_body(vdd):
    points = [value for value in PUMP_POINTS if value < vdd - 0.2]
    lines = ["vdd vdd 0 {vdd}", "vset vset 0 %g" % points[0]]
    states = {"up": ("{vdd}", "0", "0"), "dn": ("0", "{vdd}", "0"), "rst": ("0", "0", "{vdd}"),
              "idle": ("0", "0", "0")}
    for name, (up, down, reset) in states.items():
        lines += [
            "iiref_%s vdd iref_%s %g" % (name, name, IREF),
            "riref_%s iref_%s 0 %g" % (name, name, IREF_SHUNT),
            "xbias_%s iref_%s vbn_%s idac_%s idll_%s icp_%s vdd 0 bias_gen" % ((name,) * 6),
            "xdl_%s idac_%s idac_%s 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1" % ((name,) * 3),
            "xll_%s idll_%s idll_%s 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1" % ((name,) * 3),
            "vup_%s up_%s 0 %s" % (name, name, up),
            "vdn_%s dn_%s 0 %s" % (name, name, down),
            "vrst_%s rst_%s 0 %s" % (name, name, reset),
            "xcp_%s up_%s dn_%s vctl_%s rst_%s icp_%s vdd 0 dll_cp" % ((name,) * 6),
        ]
        if name == "idle":
            lines += ["rhold vset vctl_idle 1g", "iac 0 vctl_idle dc 0 ac 1u"]
        else:
            lines.append("vm_%s vset vctl_%s 0" % (name, name))
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc vset %g %g %g" % (points[0], points[-1] + 1e-6, PUMP_POINTS[1] - PUMP_POINTS[0]),
        "let iup = -i(vm_up)",
        "let idn = i(vm_dn)",
        "let irst = i(vm_rst)",
        "wrdata pump_dc.dat iup idn irst",
        "alter vset dc = %g" % PUMP_POINTS[2],
        "ac lin 1 %g %g" % (PUMP_AC, PUMP_AC),
        "let zre = real(v(vctl_idle))",
        "let zim = imag(v(vctl_idle))",
        "wrdata pump_ac.dat zre zim",
        ".endc",
    ]
    return "\n".join(lines)


def pump_fragment(vctl, up, down, reset, impedance):
    """Pump currents (uA), reset sink (uA) and filter capacitance (pF) from the pump runs (V, A, ohm)."""
    vctl, up, down, reset = (np.atleast_1d(np.asarray(x, dtype=float)) for x in (vctl, up, down, reset))
    if not (vctl.shape == up.shape == down.shape == reset.shape) or vctl.size < 2:
        raise BlockError("pump runs give arrays of different lengths")
    for name, values in (("up", up), ("down", down), ("reset", reset)):
        if np.any(values <= 0):
            raise BlockError("the %s current does not flow the way it must (%.3g A)" % (name, values.min()))
    reactance = complex(impedance).imag
    if reactance >= 0:
        raise BlockError("vctl is not capacitive at %g Hz" % PUMP_AC)
    capacitance = -1 / (2 * np.pi * PUMP_AC * reactance)
    return {"pump_vctl_v": [round(float(v), 4) for v in vctl],
            "pump_up_ua": [round(float(i * 1e6), 4) for i in up],
            "pump_dn_ua": [round(float(i * 1e6), 4) for i in down],
            "reset_ua": round(float(np.median(reset) * 1e6), 4),
            "filter_pf": round(float(capacitance * 1e12), 4)}


# ------------------------------------------------------------------------------
# Clock entry: source to the variable delay's input, as the lane drives it
# ------------------------------------------------------------------------------

CLOCK_RISE = 125e-12        # the lane's clock source edge, 0 to 100 %
CLOCK_PERIODS = 4
CLOCK_CODE = 32


def clock_entry_body():
    """Clock source through 50 ohm into clkbuf, loaded by the variable delay at code 32."""
    width = PERIOD / 2 - CLOCK_RISE
    lines = [
        "vdd vdd 0 {vdd}",
        "vclk clk_src 0 pulse(0 {vdd} 0 %g %g %g %g)" % (CLOCK_RISE, CLOCK_RISE, width, PERIOD),
        "rclk clk_src clk_ref 50",
        "xclk clk_ref clk_p clk_n vdd 0 clkbuf",
        "iiref vdd iref %g" % IREF,
        "riref iref 0 %g" % IREF_SHUNT,
        "xbias iref vbn idac idll icp vdd 0 bias_gen",
        "xdll_load idll idll 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1",
        "xcp_load icp icp 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1",
    ]
    for bit in range(6):
        level = "{vdd}" if (CLOCK_CODE >> bit) & 1 else "0"
        lines.append("vcode%d code%d 0 %s" % (bit, bit, level))
        lines.append("rcode%d code%d d%d %g" % (bit, bit, bit, CONTROL_IMPEDANCE))
    lines += [
        "xdac d0 d1 d2 d3 d4 d5 idac ictl vdd 0 phase_dac",
        "xvdl clk_p clk_n c0_p c0_n ictl vdd 0 phase_delay",
        ".tran 10p %g" % (CLOCK_PERIODS * PERIOD),
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata clock_entry.dat v(clk_p)",
        ".endc",
    ]
    return "\n".join(lines)


def clock_entry_delay(time, clock, vdd, settle_periods=2):
    """Mean delay (s) from the source's half-swing point to the clkbuf output's rising crossing."""
    edges = crossings(time, clock, vdd / 2, "rising")
    edges = edges[edges > settle_periods * PERIOD - PERIOD / 4]
    if edges.size < 1:
        raise BlockError("the clock buffer output shows no settled rising edge")
    sources = np.round((edges - CLOCK_RISE / 2) / PERIOD) * PERIOD + CLOCK_RISE / 2
    delays = edges - sources
    if np.any(delays <= 0) or np.any(delays > PERIOD / 2):
        raise BlockError("clock buffer delay %s s lies outside half a period" % delays)
    return float(np.mean(delays))
