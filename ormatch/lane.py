# ==============================================================================
# lane.py                    pad-to-word lane deck
# ==============================================================================
"""The lane testbench around ormatch_rx: driver, channel, clock, bias, controls."""

import numpy as np

from ormatch import channel as channel_model
from ormatch import ngspice

UI = 800e-12
PERIOD = 4 * UI

# The host channel's first 1.385 ns is a lossless line behind the matched
# driver, which is a pure delay. The deck leaves it out, so its bits leave the
# driver LEAD earlier in the channel's own frame than in deck time. A driver
# cannot start before zero, because the operating point holds no bits on the
# line.
LEAD = channel_model.LEAD

# ------------------------------------------------------------------------------
# Bench driver and sources
# ------------------------------------------------------------------------------

DRIVER_SWING = 0.8          # V peak to peak differential, into 100 ohm
DRIVER_EDGE = 80e-12        # s, 0 to 100 %
CLOCK_EDGE = 100e-12
CLOCK_IMPEDANCE = 50.0
CONTROL_IMPEDANCE = 1e3
IREF = 20e-6
IREF_SHUNT = 1e6
COUPLING = 100e-9
RESET_PERIODS = 1           # dll_rst held so the PFD sees one falling edge

WORD_PORTS = ["word%d" % index for index in range(16)]

# The logic parks the phase code at mid-range before lock, and the bit picker
# does not depend on the phase, so the first lane runs there.
PHASE_CODE = 32


def tap_nodes():
    """Data and clock tap nets of the sixteen stages, as (data, clock) pairs."""
    nodes = []
    for stage in range(16):
        window, index = divmod(stage, 4)
        if index < 3:
            path = "xrx.xsmp.xwin%d" % (window + 1)
            nodes.append((ngspice.window_node(path, "d%dp" % index), ngspice.window_node(path, "c%dp" % index)))
        else:
            nodes.append(("xrx.xsmp.d%dp" % (4 * window + 4), "xrx.xsmp.c%dp" % (4 * window + 4)))
    return nodes


def tap_probes():
    return ["v(%s)" % node for pair in tap_nodes() for node in pair]


# Limiter output, clock buffer output and c0, for the stage comparison with the model
PATH_NODES = ["xrx.data_p", "xrx.data_n", "xrx.clk_p", "xrx.c0_p"]


def path_probes():
    return ["v(%s)" % node for node in PATH_NODES]


def driver_pwl(bits, start, edge=DRIVER_EDGE, ui=UI):
    """Time and open-circuit differential voltage of the NRZ driver."""
    # The driver idles at zero until start, so that the operating point leaves
    # no charge on the board's coupling capacitors.
    levels = np.where(np.asarray(bits) > 0, 1.0, -1.0) * DRIVER_SWING
    times = [0.0]
    values = [0.0]
    previous = 0.0
    for index, level in enumerate(levels):
        edge_time = start + index * ui
        if level != previous:
            times += [edge_time, edge_time + edge]
            values += [previous, level]
        previous = level
    times.append(start + len(levels) * ui)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def pwl_source(name, node, times, values, per_line=6):
    """A PWL voltage source from node to ground, with continuation lines."""
    pairs = ["%.6e %.6e" % point for point in zip(times, values)]
    lines = ["%s %s 0 pwl(" % (name, node)]
    for first in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[first:first + per_line]))
    lines.append("+ )")
    return "\n".join(lines)


def controls(ctle_code, phase_code):
    """Static logic levels of the CTLE and phase codes, by port name."""
    if not 0 <= ctle_code < 8 or not 0 <= phase_code < 64:
        raise ValueError("codes out of range: ctle %r phase %r" % (ctle_code, phase_code))
    levels = {}
    for bit in range(3):
        levels["ctle_code%d" % bit] = (ctle_code >> bit) & 1
    for bit in range(6):
        levels["phase_code%d" % bit] = (phase_code >> bit) & 1
    return levels


# ------------------------------------------------------------------------------
# Deck body
# ------------------------------------------------------------------------------

# Operating point starts, in the order the lane tries them. Plain Newton and
# both kinds of gmin stepping fail on this deck before source stepping finds
# the state. On four extracted windows at tt ngspice's dynamic source stepping
# failed too, and 100 fixed source steps found the point in 602 iterations.
OP_STARTS = {
    "source": " noopiter gminsteps=0",
    "source_steps": " noopiter gminsteps=0 srcsteps=100",
    "full": "",
}


def deck_body(driver, stop, channel="host15", ctle_code=4, phase_code=32, vctl=None,
              probes=(), op_start="source"):
    """Sources, channel and receiver, with the transient and the saved vectors.

    driver is the (times, values) pair of driver_pwl. The channel is its body,
    without the lossless lead at the driver end, so a driver edge at t in the
    deck is an edge at t - LEAD in the channel's own frame.
    """
    times, values = driver
    lines = []
    add = lines.append

    add("* supply of the IP, apart from the bench sources")
    add("vdd_ip vdd 0 {vdd}")
    add("vdd_bench vbench 0 {vdd}")

    # Plain PWL sources rather than an XSPICE filesource: ngspice cuts trtol
    # from 7 to 1 in any deck that holds an XSPICE device, which costs a third
    # of the lane's time points. Their breakpoints are kept. Behavioural
    # sources of the same corners set none and saved 6 % of the time points,
    # but one sample flipped and the early distance moved by 1.7 ps at ss.
    add("* driver: 800 mVppd NRZ from 100 ohm differential, board coupling")
    add(pwl_source("vdrive_p", "drive_p", times, np.asarray(values) / 2))
    add(pwl_source("vdrive_n", "drive_n", times, -np.asarray(values) / 2))
    add("rdrive_p drive_p tx_p 50")
    add("rdrive_n drive_n tx_n 50")
    add("ccouple_p tx_p ch_p %g" % COUPLING)
    add("ccouple_n tx_n ch_n %g" % COUPLING)
    add("rbias_p tx_p 0 1meg")
    add("rbias_n tx_n 0 1meg")
    add("xchannel ch_p ch_n padp padn 0 %s_body" % channel)

    add("* reference clock from the card's PLL, through a real source impedance")
    add("vclk clk_src 0 pulse(0 {vdd} 0 %g %g %g %g)"
        % (CLOCK_EDGE / 0.8, CLOCK_EDGE / 0.8, PERIOD / 2 - CLOCK_EDGE / 0.8, PERIOD))
    add("rclk clk_src clk_ref %g" % CLOCK_IMPEDANCE)

    add("* reference current from the chip's bias block")
    add("iiref vbench iref %g" % IREF)
    add("riref iref 0 %g" % IREF_SHUNT)

    add("* logic controls")
    for port, level in controls(ctle_code, phase_code).items():
        add("v%s %s_src 0 %s" % (port, port, "{vdd}" if level else "0"))
        add("r%s %s_src %s %g" % (port, port, port, CONTROL_IMPEDANCE))
    reset_end = RESET_PERIODS * PERIOD
    add("vdll_rst dll_rst_src 0 pwl(0 {vdd} %g {vdd} %g 0)" % (reset_end, reset_end + 100e-12))
    add("rdll_rst dll_rst_src dll_rst %g" % CONTROL_IMPEDANCE)

    add("* receiver")
    add("xrx padp padn clk_ref iref ctle_code0 ctle_code1 ctle_code2")
    add("+ phase_code0 phase_code1 phase_code2 phase_code3 phase_code4 phase_code5")
    add("+ dll_rst " + " ".join(WORD_PORTS))
    add("+ clk_rt clk_word dll_lock vdd 0 ormatch_rx")
    add("* logic inputs")
    for port in WORD_PORTS + ["clk_rt", "clk_word"]:
        add("cload_%s %s 0 10f" % (port, port))

    if vctl is not None:
        add(".ic v(xrx.vctl)=%.4f" % vctl)

    vectors = ["v(padp)", "v(padn)", "v(xrx.ctle_p)", "v(xrx.ctle_n)", "v(clk_rt)",
               "v(clk_word)", "v(dll_lock)", "i(vdd_ip)"]
    vectors += ["v(%s)" % port for port in WORD_PORTS]
    vectors += list(probes)
    # TSPC nodes float at the operating point, so a tiny shunt is added
    if op_start not in OP_STARTS:
        raise ValueError("no operating point start %r" % op_start)
    add(".options savecurrents=0 rshunt=1e12" + OP_STARTS[op_start])
    add(".tran %g %g" % (20e-12, stop))
    add(".control")
    add("set wr_singlescale")
    add("set wr_vecnames")
    # Only the written vectors are kept, in place of some 10,000 node vectors
    add("save " + " ".join(vectors))
    add("run")
    add("rusage all")
    add("wrdata lane.dat " + " ".join(vectors))
    add(".endc")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# CTLE code rule
# ------------------------------------------------------------------------------
# Until the logic trains the lane, the CTLE code is the one that makes channel
# and front end flattest: the least difference between the response at the
# Nyquist frequency and at a tenth of the bit rate, from an AC run of this
# corner's pads, termination and CTLE behind the host channel.

RULE_LOW = 125e6
RULE_HIGH = 625e6


def ctle_rule_body(channel="host15"):
    """AC deck of driver, channel, pads, termination, CTLE and limiter for all codes."""
    lines = [
        ".param bit0=0 bit1=0 bit2=0",
        "vdd_ip vdd 0 {vdd}",
        "iiref vdd iref %g" % IREF,
        "riref iref 0 %g" % IREF_SHUNT,
        "vsrc src_p 0 dc 0 ac 0.5",
        "esrc src_n 0 src_p 0 -1",
        "rsrc_p src_p tx_p 50",
        "rsrc_n src_n tx_n 50",
        "ccouple_p tx_p ch_p %g" % COUPLING,
        "ccouple_n tx_n ch_n %g" % COUPLING,
        "xchannel ch_p ch_n padp padn 0 %s" % channel,
        "xpadp padp inp vdd 0 rx_pad",
        "xpadn padn inn vdd 0 rx_pad",
        "xterm inp inn vcm vdd 0 rx_term",
        "xbias iref vbn idac idll icp vdd 0 bias_gen",
        "xdac_load idac idac 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1",
        "xdll_load idll idll 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1",
        "xcp_load icp icp 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1",
    ]
    for bit in range(3):
        lines.append("vcode%d code%d 0 {vdd*bit%d}" % (bit, bit, bit))
        lines.append("rcode%d code%d c%d %g" % (bit, bit, bit, CONTROL_IMPEDANCE))
    lines += [
        "xctle inp inn ctle_p ctle_n c0 c1 c2 vbn vdd 0 ctle",
        "xlim ctle_p ctle_n data_p data_n vbn vdd 0 limiter",
        ".control",
        "foreach code 0 1 2 3 4 5 6 7",
        "  let b0 = $code - 2*floor($code/2)",
        "  let b1 = floor($code/2) - 2*floor($code/4)",
        "  let b2 = floor($code/4)",
        "  alterparam bit0 = $&b0",
        "  alterparam bit1 = $&b1",
        "  alterparam bit2 = $&b2",
        "  reset",
        "  ac dec 40 10meg 2g",
        "  let gain_db = vdb(ctle_p, ctle_n)",
        "  meas ac rule_low find gain_db at=%g" % RULE_LOW,
        "  meas ac rule_high find gain_db at=%g" % RULE_HIGH,
        "  echo \"rule_low_$code = $&rule_low\"",
        "  echo \"rule_high_$code = $&rule_high\"",
        "  destroy all",
        "end",
        ".endc",
    ]
    return "\n".join(lines)


def ctle_rule(log):
    """Code, and the flatness in dB of every code, from the rule deck's log."""
    names = ["rule_low_%d" % code for code in range(8)] + ["rule_high_%d" % code for code in range(8)]
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        name = parts[0].strip()
        if name not in names:
            continue
        try:
            value = float(parts[1]) if len(parts) == 2 else float("nan")
        except ValueError:
            value = float("nan")
        if not np.isfinite(value):
            raise ValueError("CTLE rule deck printed an unreadable line: %r" % line.strip())
        if name in values:
            raise ValueError("CTLE rule deck printed %s twice" % name)
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError("CTLE rule deck printed no %s" % ", ".join(missing))
    flatness = [values["rule_high_%d" % code] - values["rule_low_%d" % code] for code in range(8)]
    code = int(np.argmin(np.abs(flatness)))
    return code, flatness
