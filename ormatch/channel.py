# ==============================================================================
# channel.py                 host channel legs and their measurements
# ==============================================================================
"""Generator of the host channel legs and the figures taken from them.

A leg runs from the host's driver to the receiver pad through a PTFE coax
cable, a connector and an FR-4 stripline on the card, each sized by its
length. A lossy part has, over its whole length,

    R(f) = Rdc + Rs sqrt(f)         series, with an equal internal reactance
    L    = Zl td                    external inductance
    C    = td / Zl                  capacitance at high frequency
    G(f) = 2 pi f C tan_delta       shunt, with the capacitance that causality adds

where td is its lossless delay and Zl its lossless impedance, chosen so that
its characteristic impedance is 50 ohm in magnitude at 625 MHz. L and C are
lossless lines of at most 100 ps, and R and G are lumped in a loss site
between each pair of lines. The skin term is a chain of R||L branches and
the dielectric term a set of series R-C branches to vss, with poles evenly
spread in log f and weights from a non-negative least-squares fit.

The cable loses little, so all of its loss is placed in its last nanosecond
and the rest of it is one lossless 50 ohm line. host15 and host18 differ only
in the length of the card trace.
"""

import argparse
import dataclasses
import pathlib
import sys

import numpy as np
from scipy import optimize

from ormatch import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
FOLDER = ROOT / "channel"
COMMAND = "make channel"

# ------------------------------------------------------------------------------
# Channel definition
# ------------------------------------------------------------------------------

Z0 = 50.0                 # ohm, each leg to vss
END_CAP = 200e-15         # F, pad and ESD at each end of each leg
NYQUIST = 625e6           # Hz
SITE_SPACING = 100e-12    # s, longest line between two loss sites
SKIN_POLES = (3e6, 30e9, 6)
SKIN_BAND = (10e6, 10e9)
DIELECTRIC_POLES = (30e6, 6e9, 3)
DIELECTRIC_BAND = (30e6, 6e9)
IMPEDANCE_BAND = (50e6, 3e9)

# Copper (17.2 nohm m) has a surface resistance of 2.606e-7 sqrt(f) ohm a
# square. Each part below takes its figures per metre from that and its
# cross-section.

# Card trace: 100 um by 35 um stripline in FR-4 (er 4.2, 6.84 ns/m). The
# skin term is the strip's surface resistance over its width, times 1.3 for
# the edge currents and the two planes.
TRACE_NS_PER_M = 6.84
TRACE_RDC = 4.91          # ohm/m
TRACE_RS = 3.39e-3        # ohm/m/sqrt(Hz)
TRACE_TAN_DELTA = 0.02

# Cable: 0.5 m of PTFE coax (er 2.05, 4.77 ns/m), 0.50 mm inner and 1.65 mm
# outer diameter.
CABLE_LENGTH = 0.5        # m
CABLE_NS_PER_M = 4.77
CABLE_RDC = 0.12          # ohm/m, inner conductor and braid
CABLE_RS = 2.16e-4        # ohm/m/sqrt(Hz)
CABLE_TAN_DELTA = 3e-4
CABLE_LOSSY = 1.0e-9      # s, part of the cable that holds all its loss
LEAD = CABLE_LENGTH * CABLE_NS_PER_M * 1e-9 - CABLE_LOSSY

# Connector: two contacts and about 20 mm of path.
CONNECTOR_DELAY = 0.1e-9
CONNECTOR_RDC = 0.03      # ohm
CONNECTOR_RS = 1.1e-5     # ohm/sqrt(Hz)
CONNECTOR_TAN_DELTA = 5e-3


@dataclasses.dataclass
class Part:
    """One part of a leg: totals over its whole length. A part with no loss sites is a lossless line."""
    name: str
    delay: float          # s, lossless delay sqrt(L C)
    impedance: float      # ohm, lossless sqrt(L / C)
    rdc: float = 0.0      # ohm
    rs: float = 0.0       # ohm / sqrt(Hz)
    tan_delta: float = 0.0
    sites: int = 0

    @property
    def inductance(self):
        return self.impedance * self.delay

    @property
    def capacitance(self):
        return self.delay / self.impedance

    @property
    def lossless(self):
        return self.sites == 0


@dataclasses.dataclass
class Channel:
    """One host channel: the parts of each leg from the driver to the pad."""
    name: str
    parts: list

    @property
    def lead(self):
        """Delay of the lossless line at the driver end."""
        return self.parts[0].delay if self.parts[0].lossless else 0.0

    @property
    def sites(self):
        return sum(part.sites for part in self.parts)


# ------------------------------------------------------------------------------
# Branch fits
# ------------------------------------------------------------------------------

def skin_branches():
    """R||L branches in series whose sum is close to (1 + j) sqrt(f) ohm."""
    poles = np.geomspace(*SKIN_POLES)
    freq = np.geomspace(*SKIN_BAND, 200)
    target = (1 + 1j) * np.sqrt(freq)
    ratio = 1j * freq[:, None] / poles[None, :]
    basis = ratio / (1 + ratio) / np.abs(target)[:, None]
    matrix = np.vstack([basis.real, basis.imag])
    goal = np.concatenate([(target / np.abs(target)).real, (target / np.abs(target)).imag])
    resistance, _ = optimize.nnls(matrix, goal)
    keep = resistance > 0
    return resistance[keep], resistance[keep] / (2 * np.pi * poles[keep])


def dielectric_branches():
    """Series R-C branches whose conductance is close to 2 pi f, per farad of C."""
    poles = np.geomspace(*DIELECTRIC_POLES)
    tau = 1 / (2 * np.pi * poles)
    freq = np.geomspace(*DIELECTRIC_BAND, 200)
    omega = 2 * np.pi * freq
    basis = (omega[:, None] ** 2 * tau[None, :]) / (1 + (omega[:, None] * tau[None, :]) ** 2)
    capacitance, _ = optimize.nnls(basis / omega[:, None], np.ones_like(freq))
    keep = capacitance > 0
    return tau[keep] / capacitance[keep], capacitance[keep]


SKIN = skin_branches()
DIELECTRIC = dielectric_branches()


def skin_impedance(rs, omega):
    resistance, inductance = SKIN
    total = np.zeros_like(omega, dtype=complex)
    for r, l in zip(resistance, inductance):
        total += 1j * omega * l * r / (r + 1j * omega * l)
    return rs * total


def dielectric_admittance(scale, omega):
    resistance, capacitance = DIELECTRIC
    total = np.zeros_like(omega, dtype=complex)
    for r, c in zip(resistance, capacitance):
        total += 1j * omega * c / (1 + 1j * omega * r * c)
    return scale * total


def series_impedance(part, freq):
    """Whole-part series impedance from the fitted branches."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return part.rdc + skin_impedance(part.rs, omega) + 1j * omega * part.inductance


def shunt_admittance(part, freq):
    """Whole-part shunt admittance from the fitted branches."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 1j * omega * part.capacitance + dielectric_admittance(part.capacitance * part.tan_delta, omega)


def characteristic_impedance(part, freq):
    return np.sqrt(series_impedance(part, freq) / shunt_admittance(part, freq))


# ------------------------------------------------------------------------------
# Leg elements
# ------------------------------------------------------------------------------
# A leg is written and analysed from one list of elements, so that the
# netlist and the chain matrix cannot drift apart:
#   ("line", delay, impedance)          lossless line
#   ("loss", Rdc, Rs, Cdiel)            series resistor and skin branches, then
#                                       dielectric branches of C tan_delta to vss

def part_elements(part):
    """Lossless lines with a loss site between each pair, half lines at the ends."""
    if part.lossless:
        return [("line", part.delay, part.impedance)]
    n = part.sites
    step = part.delay / n
    dielectric = part.capacitance * part.tan_delta / n
    elements = [("line", step / 2, part.impedance)]
    for site in range(n):
        elements.append(("loss", part.rdc / n, part.rs / n, dielectric))
        elements.append(("line", step if site < n - 1 else step / 2, part.impedance))
    return elements


# ------------------------------------------------------------------------------
# Chain matrices
# ------------------------------------------------------------------------------
# At 100 GHz a long leg loses several hundred dB, so the chain matrix of the
# whole leg overflows. Every product is scaled back to a largest entry of 1
# and the logarithm of the scale is carried beside it.

def _element_matrix(element, omega):
    m = np.zeros(omega.shape + (2, 2), dtype=complex)
    if element[0] == "line":
        _, delay, impedance = element
        angle = omega * delay
        m[:, 0, 0] = m[:, 1, 1] = np.cos(angle)
        m[:, 0, 1] = 1j * impedance * np.sin(angle)
        m[:, 1, 0] = 1j * np.sin(angle) / impedance
    else:
        _, rdc, rs, dielectric = element
        z = rdc + skin_impedance(rs, omega)
        y = dielectric_admittance(dielectric, omega)
        m[:, 0, 0] = 1 + z * y
        m[:, 0, 1] = z
        m[:, 1, 0] = y
        m[:, 1, 1] = 1
    return m


def _product(left, right):
    matrix = np.einsum("fij,fjk->fik", left[0], right[0])
    largest = np.max(np.abs(matrix), axis=(1, 2))
    return matrix / largest[:, None, None], left[1] + right[1] + np.log(largest)


def _power(chain, exponent):
    result = _identity(chain[0].shape[0])
    while exponent:
        if exponent & 1:
            result = _product(result, chain)
        chain = _product(chain, chain)
        exponent >>= 1
    return result


def _identity(count):
    return np.broadcast_to(np.eye(2, dtype=complex), (count, 2, 2)).copy(), np.zeros(count)


def _plain(matrix):
    return matrix, np.zeros(matrix.shape[0])


def leg_chain(channel, freq):
    """Scaled chain matrix of one leg, as the netlist holds it, and the log of its scale."""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
    chain = _identity(omega.size)
    for part in channel.parts:
        elements = part_elements(part)
        if part.lossless:
            chain = _product(chain, _plain(_element_matrix(elements[0], omega)))
            continue
        # first half line, then n - 1 repeated sites and lines, the last site and half line
        chain = _product(chain, _plain(_element_matrix(elements[0], omega)))
        cell = _product(_plain(_element_matrix(elements[1], omega)), _plain(_element_matrix(elements[2], omega)))
        chain = _product(chain, _power(cell, part.sites - 1))
        for element in elements[-2:]:
            chain = _product(chain, _plain(_element_matrix(element, omega)))
    return chain


def _through(chain):
    """Vout / Vsource between Z0 terminations."""
    m, scale = chain
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    return np.exp(-scale) / (a + b / Z0 + c * Z0 + d)


def _with_end_caps(chain, omega):
    cap = np.zeros(omega.shape + (2, 2), dtype=complex)
    cap[:, 0, 0] = cap[:, 1, 1] = 1
    cap[:, 1, 0] = 1j * omega * END_CAP
    return _product(_product(_plain(cap), chain), _plain(cap.copy()))


def ladder_transfer(channel, freq):
    """Vout / Vsource of one leg as the netlist is written, with both end caps."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    return _through(_with_end_caps(leg_chain(channel, freq), 2 * np.pi * freq))


def line_transfer(channel, freq):
    """Vout / Vsource of distributed lines with the same R, L, G, C, and both end caps."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    omega = 2 * np.pi * freq
    chain = _identity(freq.size)
    for part in channel.parts:
        if part.lossless:
            chain = _product(chain, _plain(_element_matrix(("line", part.delay, part.impedance), omega)))
            continue
        z, y = series_impedance(part, freq), shunt_admittance(part, freq)
        gamma, zc = np.sqrt(z * y), np.sqrt(z / y)
        m = np.zeros(freq.shape + (2, 2), dtype=complex)
        m[:, 0, 0] = m[:, 1, 1] = np.cosh(gamma)
        m[:, 0, 1] = zc * np.sinh(gamma)
        m[:, 1, 0] = np.sinh(gamma) / zc
        chain = _product(chain, _plain(m))
    return _through(_with_end_caps(chain, omega))


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def make_part(name, delay, rdc, rs, tan_delta):
    """Lossy part of a given delay, 50 ohm in magnitude at the Nyquist frequency."""
    sites = int(np.ceil(delay / SITE_SPACING - 1e-9))

    def error(impedance):
        part = Part(name, delay, impedance, rdc, rs, tan_delta, sites)
        return abs(characteristic_impedance(part, np.array([NYQUIST]))[0]) - Z0
    impedance = optimize.brentq(error, 0.5 * Z0, 1.5 * Z0, xtol=1e-9)
    return Part(name, delay, impedance, rdc, rs, tan_delta, sites)


def make_channel(name, trace_delay):
    trace_length = trace_delay / (TRACE_NS_PER_M * 1e-9)
    return Channel(name, [
        Part("cable_line", LEAD, Z0),
        make_part("cable", CABLE_LOSSY, CABLE_RDC * CABLE_LENGTH, CABLE_RS * CABLE_LENGTH, CABLE_TAN_DELTA),
        make_part("connector", CONNECTOR_DELAY, CONNECTOR_RDC, CONNECTOR_RS, CONNECTOR_TAN_DELTA),
        make_part("trace", trace_delay, TRACE_RDC * trace_length, TRACE_RS * trace_length, TRACE_TAN_DELTA),
    ])


def model_loss_db(channel, freq=NYQUIST):
    return insertion_loss_db(np.array([freq]), ladder_transfer(channel, freq), 1.0, freq)


def size_by_length(name, loss):
    """Channel whose card trace is as long as the loss at the Nyquist frequency needs."""
    delay = optimize.brentq(lambda d: model_loss_db(make_channel(name, d)) - loss, 1e-9, 30e-9, xtol=1e-15)
    return make_channel(name, delay)


def channels():
    return [size_by_length("host15", 15.25), size_by_length("host18", 18.0)]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def _checked(*arrays):
    result = []
    for array in arrays:
        array = np.asarray(array)
        if array.size == 0:
            raise ValueError("empty input")
        if not np.all(np.isfinite(array)):
            raise ValueError("input holds NaN or inf")
        result.append(array)
    return result


def s21(vout, vsource):
    """S21 between matched terminations from the output over the source EMF."""
    vout, vsource = _checked(vout, vsource)
    if np.any(vsource == 0):
        raise ValueError("source of zero amplitude")
    return 2 * vout / vsource


def insertion_loss_db(freq, vout, vsource, at):
    """Insertion loss in dB at one frequency, from an AC run on a grid holding it."""
    freq, vout = _checked(freq, vout)
    if freq.shape != vout.shape:
        raise ValueError("frequency and response differ in length")
    if freq.size > 1 and np.any(np.diff(freq) <= 0):
        raise ValueError("frequency does not rise")
    index = np.flatnonzero(np.isclose(freq, at, rtol=1e-9, atol=0))
    if index.size != 1:
        raise ValueError("%g Hz is not on the grid" % at)
    gain = s21(vout[index[0]], vsource)
    return float(-20 * np.log10(np.abs(gain)))


def pulse_spectrum(freq, height, width, edge, start):
    """Spectrum of a trapezoid pulse with linear edges, width taken at half height."""
    return (height * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * (start + (width + edge) / 2)))


def pulse_from_s21(freq, gain, height, width, edge, start):
    """Output pulse from S21 on a uniform grid from DC, as time and voltage."""
    freq, gain = _checked(freq, gain)
    if freq.shape != gain.shape or freq.size < 16:
        raise ValueError("S21 needs a uniform grid of at least 16 points")
    step = freq[1] - freq[0]
    if freq[0] != 0 or step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise ValueError("S21 must start at DC on a uniform grid")
    if abs(gain[0].imag) > 1e-9 * max(abs(gain[0].real), 1e-30):
        raise ValueError("S21 at DC is not real")
    spectrum = gain * pulse_spectrum(freq, height, width, edge, start)
    points = 2 * (freq.size - 1)
    interval = 1 / (points * step)
    voltage = np.fft.irfft(spectrum, n=points) / interval
    return np.arange(points) * interval, voltage


def pulse_error_pct(time, wave, ref_time, ref_wave, stop):
    """Largest difference from a reference pulse up to a stop time, in percent of its peak."""
    time, wave, ref_time, ref_wave = _checked(time, wave, ref_time, ref_wave)
    if time.shape != wave.shape or ref_time.shape != ref_wave.shape:
        raise ValueError("time and wave differ in length")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(ref_time) <= 0):
        raise ValueError("time does not rise")
    if time[0] > ref_time[0] or time[-1] < stop or ref_time[-1] < stop:
        raise ValueError("a wave does not cover 0 to %g s" % stop)
    keep = ref_time <= stop
    reference = ref_wave[keep]
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("reference pulse is zero")
    difference = np.interp(ref_time[keep], time, wave) - reference
    return float(100 * np.max(np.abs(difference)) / peak)


def image_impedance(opened, shorted):
    """Image impedance from the input impedance with the far end open and with it shorted."""
    opened, shorted = _checked(opened, shorted)
    if opened.shape != shorted.shape:
        raise ValueError("open and short runs differ in length")
    if np.any(opened == 0) or np.any(shorted == 0):
        raise ValueError("an input impedance of zero")
    return np.sqrt(opened * shorted)


def impedance_at(freq, impedance, at):
    """|Z| at one frequency inside a rising grid, interpolated in log f."""
    freq, impedance = _checked(freq, impedance)
    if freq.shape != impedance.shape or freq.size < 2:
        raise ValueError("frequency and impedance differ in length")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency does not rise from above zero")
    if not freq[0] * (1 - 1e-9) <= at <= freq[-1] * (1 + 1e-9):
        raise ValueError("%g Hz is outside the grid" % at)
    return float(np.interp(np.log(at), np.log(freq), np.abs(impedance)))


def impedance_deviation_pct(freq, impedance, band=IMPEDANCE_BAND):
    """Largest distance of |Z| from Z0 over a band, in percent of Z0, and the frequency where it is."""
    freq, impedance = _checked(freq, impedance)
    if freq.shape != impedance.shape:
        raise ValueError("frequency and impedance differ in length")
    if freq.size > 1 and np.any(np.diff(freq) <= 0):
        raise ValueError("frequency does not rise")
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9) or inside.sum() < 2:
        raise ValueError("the impedance does not cover %g to %g Hz" % band)
    deviation = 100 * (np.abs(impedance[inside]) - Z0) / Z0
    worst = int(np.argmax(np.abs(deviation)))
    return float(deviation[worst]), float(freq[inside][worst])


# ------------------------------------------------------------------------------
# Subcircuit writer
# ------------------------------------------------------------------------------

def spice_number(number):
    return "%.6g" % number


def group_delay(channel, freq=NYQUIST, step=1e6):
    phase = np.unwrap(np.angle(ladder_transfer(channel, np.array([freq - step, freq + step]))))
    return float(-(phase[1] - phase[0]) / (4 * np.pi * step))


def ladder_deviation_db(channel, stop):
    """Largest gap between the netlist's leg and distributed lines up to a frequency."""
    freq = np.linspace(10e6, stop, 600)
    ratio = ladder_transfer(channel, freq) / line_transfer(channel, freq)
    return float(np.max(np.abs(20 * np.log10(np.abs(ratio)))))


def cell_elements(part):
    """One repeated cell of a lossy part: half line, loss site, half line."""
    elements = part_elements(part)
    half = ("line", elements[2][1] / 2, part.impedance)
    return [half, elements[1], half]


def cell_impedance(part, freq):
    """Image impedance of one cell, which a long run of such cells presents."""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
    chain = _identity(omega.size)
    for element in cell_elements(part):
        chain = _product(chain, _plain(_element_matrix(element, omega)))
    m = chain[0]
    return np.sqrt(m[:, 0, 1] * m[:, 0, 0] / (m[:, 1, 0] * m[:, 1, 1]))


def element_lines(elements, first, last, tag=""):
    """Netlist lines of a chain of elements from node first to node last."""
    lines = []
    node = first
    skin_r, skin_l = SKIN
    diel_r, diel_c = DIELECTRIC
    for k, element in enumerate(elements):
        after = last if k == len(elements) - 1 else "%sn%d" % (tag, k + 1)
        if element[0] == "line":
            _, delay, impedance = element
            lines.append("t%s%d %s vss %s vss z0=%s td=%s rel=10"
                         % (tag, k, node, after, spice_number(impedance), spice_number(delay)))
        else:
            _, rdc, rs, dielectric = element
            chain = [node] + ["%ss%d_%d" % (tag, k, j) for j in range(len(skin_r))] + [after]
            lines.append("r%s%d %s %s %s" % (tag, k, chain[0], chain[1], spice_number(rdc)))
            for j, (r, l) in enumerate(zip(skin_r, skin_l)):
                ends = "%s %s" % (chain[j + 1], chain[j + 2])
                lines.append("rs%s%d_%d %s %s" % (tag, k, j, ends, spice_number(r * rs)))
                lines.append("ls%s%d_%d %s %s" % (tag, k, j, ends, spice_number(l * rs)))
            for j, (r, c) in enumerate(zip(diel_r, diel_c)):
                inner = "%sd%d_%d" % (tag, k, j)
                lines.append("rd%s%d_%d %s %s %s" % (tag, k, j, after, inner, spice_number(r / dielectric)))
                lines.append("cd%s%d_%d %s vss %s" % (tag, k, j, inner, spice_number(c * dielectric)))
        node = after
    return lines


def subcircuit(channel):
    """SPICE text of one channel: the whole channel, its body without the lead, legs and cells."""
    name = channel.name
    lossy = [part for part in channel.parts if not part.lossless]
    elements = [element for part in lossy for element in part_elements(part)]
    rule = "* " + "=" * 78

    def row(label, value, unit=""):
        return ("*   %-12s %-12s %s" % (label, value, unit)).rstrip()

    out = [
        "* generated by `%s` (ormatch/channel.py), do not edit" % COMMAND,
        rule,
        "* %-22s host channel, 100 ohm differential" % ("%s.spice" % name),
        rule,
        "",
        "* Each leg, from the driver to the pad",
        "*   %-12s %-10s %-10s %-10s %-12s %-10s %s" % ("part", "delay ns", "Zl ohm", "Rdc ohm",
                                                      "Rs ohm/rtHz", "tan_delta", "sites"),
    ]
    for part in channel.parts:
        out.append(("*   %-12s %-10.4g %-10.5g %-10.4g %-12.4g %-10.4g %d"
                    % (part.name, part.delay * 1e9, part.impedance, part.rdc, part.rs, part.tan_delta,
                       part.sites)).rstrip())
    out += [
        "",
        "* Between 100 ohm terminations with 200 fF on each end of each leg",
        row("loss", "%.3f" % model_loss_db(channel), "dB at 625 MHz"),
        row("delay", "%.3f" % (group_delay(channel) * 1e9), "ns group delay at 625 MHz"),
        row("loss", "%.3f" % model_loss_db(channel, 3e9), "dB at 3 GHz"),
        row("ladder", "%.3f" % ladder_deviation_db(channel, 3e9), "dB off distributed lines to 3 GHz"),
        "",
        "* The 200 fF of the driver end are placed here. The receiver end has none,",
        "* because rx_pad is that load, so a testbench without rx_pad must place",
        "* 200 fF from each of outp and outn to vss.",
        "",
        "* %s_body leaves out the lossless line at the driver end (%s ns). Behind a" % (name, spice_number(channel.lead * 1e9)),
        "* matched source that line is a pure delay, so a deck that cannot start its",
        "* driver early enough can use the body and count the delay in its timing.",
        "",
        ".subckt %s inp inn outp outn vss" % name,
        "tleadp inp vss bodyp vss z0=%s td=%s rel=10" % (spice_number(Z0), spice_number(channel.lead)),
        "tleadn inn vss bodyn vss z0=%s td=%s rel=10" % (spice_number(Z0), spice_number(channel.lead)),
        "cpadp  inp vss %s" % spice_number(END_CAP),
        "cpadn  inn vss %s" % spice_number(END_CAP),
        "xp     bodyp outp vss %s_leg" % name,
        "xn     bodyn outn vss %s_leg" % name,
        ".ends %s" % name,
        "",
        ".subckt %s_body inp inn outp outn vss" % name,
        "cpadp  inp vss %s" % spice_number(END_CAP),
        "cpadn  inn vss %s" % spice_number(END_CAP),
        "xp     inp outp vss %s_leg" % name,
        "xn     inn outn vss %s_leg" % name,
        ".ends %s_body" % name,
        "",
        ".subckt %s_leg in out vss" % name,
    ]
    out += element_lines(elements, "in", "out")
    out.append(".ends %s_leg" % name)
    for part in lossy:
        out += ["", ".subckt %s_%s_cell a b vss" % (name, part.name)]
        out += element_lines(cell_elements(part), "a", "b")
        out.append(".ends %s_%s_cell" % (name, part.name))
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------

SWING = 0.8               # V, differential into a matched 100 ohm load
UI = 800e-12
EDGE = 80e-12
PULSE_START = 1e-9


def termination(name, tag, pulse=False):
    """Source, channel and far-end load of one channel, netlist lines."""
    wave = wave_n = ""
    if pulse:
        # each leg steps by the whole swing, so the differential EMF is twice
        # the swing that a matched load sees
        timing = (PULSE_START, EDGE, EDGE, UI - EDGE)
        shape = " ".join(spice_number(value) for value in timing) + " 1)"
        wave = " pulse(0 %s %s" % (spice_number(SWING), shape)
        wave_n = " pulse(0 %s %s" % (spice_number(-SWING), shape)
    return [
        "v%sp  s%sp 0 dc 0 ac 0.5%s" % (tag, tag, wave),
        "v%sn  s%sn 0 dc 0 ac -0.5%s" % (tag, tag, wave_n),
        "r%sp  s%sp i%sp %s" % (tag, tag, tag, spice_number(Z0)),
        "r%sn  s%sn i%sn %s" % (tag, tag, tag, spice_number(Z0)),
        "x%s   i%sp i%sn o%sp o%sn 0 %s" % (tag, tag, tag, tag, tag, name),
        "c%sp  o%sp 0 %s" % (tag, tag, spice_number(END_CAP)),
        "c%sn  o%sn 0 %s" % (tag, tag, spice_number(END_CAP)),
        "r%stp o%sp 0 %s" % (tag, tag, spice_number(Z0)),
        "r%stn o%sn 0 %s" % (tag, tag, spice_number(Z0)),
    ]


def ac_control(tags, points, stop, output):
    """Control lines of an AC run from DC that writes each differential response."""
    lines = ["ac lin %d 0 %s" % (points, spice_number(stop))]
    names = []
    for tag in tags:
        lines.append("let h%sre = real(v(o%sp) - v(o%sn))" % (tag, tag, tag))
        lines.append("let h%sim = imag(v(o%sp) - v(o%sn))" % (tag, tag, tag))
        names += ["h%sre" % tag, "h%sim" % tag]
    lines.append("wrdata %s %s" % (output, " ".join(names)))
    return lines


def read_ac(path, tags):
    """Frequency and complex differential responses of an AC run."""
    names = [name for tag in tags for name in ("h%sre" % tag, "h%sim" % tag)]
    data = ngspice.read_wrdata(path, names)
    return data["time"], {tag: data["h%sre" % tag] + 1j * data["h%sim" % tag] for tag in tags}


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def generate(folder=FOLDER):
    folder.mkdir(parents=True, exist_ok=True)
    for line in channels():
        (folder / ("%s.spice" % line.name)).write_text(subcircuit(line))
        print("%s: %d loss sites, %.3f dB at 625 MHz" % (line.name, line.sites, model_loss_db(line)))


def plot(output, work):
    """Insertion loss of both channels to 3 GHz, from an ngspice AC run."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    work.mkdir(parents=True, exist_ok=True)
    names = {"15": "host15", "18": "host18"}
    body = ["channel insertion loss for the plot"]
    for tag, name in names.items():
        body.append(".include %s" % (FOLDER / ("%s.spice" % name)))
        body += termination(name, tag)
    body += [".control", "set wr_singlescale", "set wr_vecnames"]
    body += ac_control(names, 301, 3e9, "loss.txt")
    body += [".endc", ".end"]
    deck = work / "loss.sp"
    deck.write_text("\n".join(body) + "\n")
    ngspice.run(deck)
    freq, responses = read_ac(work / "loss.txt", names)

    figure, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=100)
    for tag, name in names.items():
        loss = -20 * np.log10(np.abs(s21(responses[tag], 1.0)))
        axes.plot(freq / 1e9, loss, label=name)
    axes.axvline(NYQUIST / 1e9, color="0.6", linewidth=0.8, linestyle="--", label="625 MHz")
    axes.set_xlim(0, 3)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.invert_yaxis()
    axes.grid(True, linewidth=0.4)
    axes.legend()
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print("wrote %s" % output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ormatch.channel")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("generate", help="write channel/host15.spice and channel/host18.spice")
    drawing = commands.add_parser("plot", help="plot the insertion loss from ngspice")
    drawing.add_argument("--output", type=pathlib.Path, default=ROOT / "doc/plots/channel_loss.png")
    drawing.add_argument("--work", type=pathlib.Path, default=ROOT / "build/channel")
    arguments = parser.parse_args(argv)
    if arguments.command == "generate":
        generate()
    else:
        plot(arguments.output, arguments.work)
    return 0


if __name__ == "__main__":
    sys.exit(main())
