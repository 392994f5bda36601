# ==============================================================================
# channel.py                 host channel ladder and its measurements
# ==============================================================================
"""Generator of the host channel ladders and the figures taken from them.

Each leg is a line to vss. Over its whole length it has

    R(f) = Rdc + Rs sqrt(f)         series, with an equal internal reactance
    L    = Zl td                    external inductance
    C    = td / Zl                  capacitance at high frequency
    G(f) = 2 pi f C tan_delta       shunt, with the capacitance that causality adds

where td is the lossless delay and Zl the lossless impedance, chosen so that
the characteristic impedance is 50 ohm in magnitude at 625 MHz. Every section
holds 1/N of each value. The skin term is a chain of R||L branches and the
dielectric term a set of series R-C branches to vss, with poles evenly spread
in log f and weights from a non-negative least-squares fit.

host15 is 1.2 ns long and its Rs sets 15.25 dB at 625 MHz. host18 has the same
values per unit of delay and is as long as 18.0 dB needs.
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
SECTION_DELAY = 12e-12    # s, longest section of the ladder
TAN_DELTA = 0.04
RDC_PER_NS = 4.0          # ohm per ns of delay, each leg
SKIN_POLES = (3e6, 30e9, 5)
SKIN_BAND = (10e6, 10e9)
DIELECTRIC_POLES = (30e6, 30e9, 4)
DIELECTRIC_BAND = (30e6, 10e9)


@dataclasses.dataclass
class Line:
    """One leg of a channel: totals over its whole length."""
    name: str
    delay: float          # s, lossless delay sqrt(L C)
    impedance: float      # ohm, lossless sqrt(L / C)
    rs: float             # ohm / sqrt(Hz)
    rdc: float            # ohm
    sections: int

    @property
    def inductance(self):
        return self.impedance * self.delay

    @property
    def capacitance(self):
        return self.delay / self.impedance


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
    target = omega
    basis = (omega[:, None] ** 2 * tau[None, :]) / (1 + (omega[:, None] * tau[None, :]) ** 2)
    capacitance, _ = optimize.nnls(basis / target[:, None], np.ones_like(freq))
    keep = capacitance > 0
    return tau[keep] / capacitance[keep], capacitance[keep]


SKIN = skin_branches()
DIELECTRIC = dielectric_branches()


def series_impedance(line, freq):
    """Whole-leg series impedance from the fitted branches."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    resistance, inductance = SKIN
    skin = np.zeros_like(omega, dtype=complex)
    for r, l in zip(resistance, inductance):
        skin += 1j * omega * l * r / (r + 1j * omega * l)
    return line.rdc + line.rs * skin + 1j * omega * line.inductance


def shunt_admittance(line, freq):
    """Whole-leg shunt admittance from the fitted branches."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    resistance, capacitance = DIELECTRIC
    scale = line.capacitance * TAN_DELTA
    loss = np.zeros_like(omega, dtype=complex)
    for r, c in zip(resistance, capacitance):
        loss += 1j * omega * c * scale / (1 + 1j * omega * r * c)
    return 1j * omega * line.capacitance + loss


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

def _chain(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = np.einsum("fij,fjk->fik", result, matrix)
    return result


def _series(z):
    m = np.zeros(z.shape + (2, 2), dtype=complex)
    m[:, 0, 0] = m[:, 1, 1] = 1
    m[:, 0, 1] = z
    return m


def _shunt(y):
    m = np.zeros(y.shape + (2, 2), dtype=complex)
    m[:, 0, 0] = m[:, 1, 1] = 1
    m[:, 1, 0] = y
    return m


def _through(abcd):
    """Vout / Vsource between Z0 terminations."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return 1 / (a + b / Z0 + c * Z0 + d)


def ladder_transfer(line, freq):
    """Vout / Vsource of one leg as the ladder is written, with both end caps."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    omega = 2 * np.pi * freq
    n = line.sections
    z = series_impedance(line, freq) / n
    y = shunt_admittance(line, freq) / n
    cap = _shunt(1j * omega * END_CAP)
    half = _shunt(y / 2)
    cell = _chain(_series(z), _shunt(y))
    body = np.broadcast_to(np.eye(2, dtype=complex), cell.shape).copy()
    power, exponent = cell, n - 1
    while exponent:
        if exponent & 1:
            body = _chain(body, power)
        power = _chain(power, power)
        exponent >>= 1
    return _through(_chain(cap, half, body, _series(z), half, cap))


def line_transfer(line, freq):
    """Vout / Vsource of the distributed line with the same R, L, G, C."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    omega = 2 * np.pi * freq
    z = series_impedance(line, freq)
    y = shunt_admittance(line, freq)
    gamma = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    m = np.zeros(freq.shape + (2, 2), dtype=complex)
    m[:, 0, 0] = m[:, 1, 1] = np.cosh(gamma)
    m[:, 0, 1] = zc * np.sinh(gamma)
    m[:, 1, 0] = np.sinh(gamma) / zc
    cap = _shunt(1j * omega * END_CAP)
    return _through(_chain(cap, m, cap))


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def characteristic_impedance(line, freq):
    return np.sqrt(series_impedance(line, freq) / shunt_admittance(line, freq))


def make_line(name, delay, rs):
    """Leg of a given delay and skin term, 50 ohm in magnitude at the Nyquist frequency."""
    sections = int(np.ceil(delay / SECTION_DELAY))
    rdc = RDC_PER_NS * delay / 1e-9

    def error(impedance):
        line = Line(name, delay, impedance, rs, rdc, sections)
        return abs(characteristic_impedance(line, np.array([NYQUIST]))[0]) - Z0
    impedance = optimize.brentq(error, 0.1 * Z0, 2 * Z0, xtol=1e-9)
    return Line(name, delay, impedance, rs, rdc, sections)


def model_loss_db(line, freq=NYQUIST):
    return insertion_loss_db(np.array([freq]), ladder_transfer(line, freq), 1.0, freq)


def size_by_skin(name, delay, loss):
    """Leg of a given delay whose skin term sets the loss at the Nyquist frequency."""
    def error(rs):
        return model_loss_db(make_line(name, delay, rs)) - loss
    return make_line(name, delay, optimize.brentq(error, 1e-4, 2e-2, xtol=1e-12))


def size_by_length(name, rs_per_ns, loss):
    """Leg with the skin term of another per unit of delay, as long as a loss needs."""
    def line(delay):
        return make_line(name, delay, rs_per_ns * delay / 1e-9)
    delay = optimize.brentq(lambda d: model_loss_db(line(d)) - loss, 0.5e-9, 5e-9, xtol=1e-16)
    return line(delay)


def channels():
    host15 = size_by_skin("host15", 1.2e-9, 15.25)
    host18 = size_by_length("host18", host15.rs / (host15.delay / 1e-9), 18.0)
    return [host15, host18]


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


# ------------------------------------------------------------------------------
# Subcircuit writer
# ------------------------------------------------------------------------------

def spice_number(number):
    return "%.6g" % number


def group_delay(line, freq=NYQUIST, step=1e6):
    phase = np.unwrap(np.angle(ladder_transfer(line, np.array([freq - step, freq + step]))))
    return float(-(phase[1] - phase[0]) / (4 * np.pi * step))


def ladder_deviation_db(line, stop):
    """Largest gap between the ladder and the distributed line up to a frequency."""
    freq = np.linspace(10e6, stop, 600)
    ratio = ladder_transfer(line, freq) / line_transfer(line, freq)
    return float(np.max(np.abs(20 * np.log10(np.abs(ratio)))))


def subcircuit(line):
    """SPICE text of one channel: two legs and the driver-end capacitors."""
    n = line.sections
    skin_r, skin_l = SKIN
    diel_r, diel_c = DIELECTRIC
    skin_scale = line.rs / n
    diel_scale = line.capacitance * TAN_DELTA / n
    rule = "* " + "=" * 78

    def row(label, value, unit=""):
        return ("*   %-12s %-12s %s" % (label, value, unit)).rstrip()

    out = [
        "* generated by `%s` (ormatch/channel.py), do not edit" % COMMAND,
        rule,
        "* %-22s host channel, 100 ohm differential RLGC ladder" % ("%s.spice" % line.name),
        rule,
        "",
        "* Each leg, whole length",
        row("delay", spice_number(line.delay * 1e9), "ns lossless"),
        row("Z", spice_number(line.impedance), "ohm lossless, 50 ohm in magnitude at 625 MHz"),
        row("L", spice_number(line.inductance * 1e9), "nH"),
        row("C", spice_number(line.capacitance * 1e12), "pF"),
        row("Rdc", spice_number(line.rdc), "ohm"),
        row("Rs", spice_number(line.rs), "ohm/sqrt(Hz), skin term Rs sqrt(f)"),
        row("tan_delta", spice_number(TAN_DELTA), "G(f) = 2 pi f C tan_delta"),
        row("sections", str(n)),
        "",
        "* Between 100 ohm terminations with 200 fF on each end of each leg",
        row("loss", "%.3f" % model_loss_db(line), "dB at 625 MHz"),
        row("delay", "%.3f" % (group_delay(line) * 1e9), "ns group delay at 625 MHz"),
        row("loss", "%.3f" % model_loss_db(line, 3e9), "dB at 3 GHz"),
        row("ladder", "%.3f" % ladder_deviation_db(line, 3e9), "dB off the distributed line to 3 GHz"),
        row("ladder", "%.3f" % ladder_deviation_db(line, 6e9), "dB off the distributed line to 6 GHz"),
        "",
        "* The 200 fF of the driver end are placed here. The receiver end has none,",
        "* because rx_pad is that load, so a testbench without rx_pad must place",
        "* 200 fF from each of outp and outn to vss.",
        "",
        ".subckt %s inp inn outp outn vss" % line.name,
        "xp     inp outp vss %s_leg" % line.name,
        "xn     inn outn vss %s_leg" % line.name,
        "cpadp  inp vss %s" % spice_number(END_CAP),
        "cpadn  inn vss %s" % spice_number(END_CAP),
        ".ends %s" % line.name,
        "",
        ".subckt %s_leg in out vss" % line.name,
    ]

    nodes = ["in"] + ["n%d" % i for i in range(1, n)] + ["out"]
    for i in range(n + 1):
        fraction = 0.5 if i in (0, n) else 1.0
        out.append("c%d %s vss %s" % (i, nodes[i], spice_number(line.capacitance / n * fraction)))
        for k, (r, c) in enumerate(zip(diel_r, diel_c)):
            inner = "d%d_%d" % (i, k)
            resistance = r / (diel_scale * fraction)
            out.append("rd%d_%d %s %s %s" % (i, k, nodes[i], inner, spice_number(resistance)))
            out.append("cd%d_%d %s vss %s" % (i, k, inner, spice_number(c * diel_scale * fraction)))
        if i == n:
            break
        chain = [nodes[i], "a%d" % i] + ["s%d_%d" % (i, k) for k in range(len(skin_r))] + [nodes[i + 1]]
        out.append("l%d %s %s %s" % (i, chain[0], chain[1], spice_number(line.inductance / n)))
        out.append("r%d %s %s %s" % (i, chain[1], chain[2], spice_number(line.rdc / n)))
        for k, (r, l) in enumerate(zip(skin_r, skin_l)):
            ends = "%s %s" % (chain[k + 2], chain[k + 3])
            out.append("rs%d_%d %s %s" % (i, k, ends, spice_number(r * skin_scale)))
            out.append("ls%d_%d %s %s" % (i, k, ends, spice_number(l * skin_scale)))
    out.append(".ends %s_leg" % line.name)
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
        print("%s: %d sections, %.3f dB at 625 MHz" % (line.name, line.sections, model_loss_db(line)))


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
