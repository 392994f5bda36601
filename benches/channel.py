# ==============================================================================
# channel.py                 host channel loss, impedance and pulse check
# ==============================================================================
"""AC loss of both host channels, the image impedance of every repeated cell,
and the host15 pulse against its S21."""

import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from ormatch import channel, ngspice  # noqa: E402

STOP = 25e9
POINTS = 2001
SPAN = 30e-9
STEP = 10e-12
TAGS = {"15": "host15", "18": "host18"}
CELL_POINTS = 40          # a decade, 50 MHz to 3 GHz


def include(name):
    path = channel.FOLDER / ("%s.spice" % name)
    if not path.is_file():
        raise ngspice.SimulationError("%s is missing" % path)
    return path


def cell_names():
    """Subcircuit name of every repeated cell, with a short tag."""
    names = {}
    for line in channel.channels():
        for part in line.parts:
            if not part.lossless:
                names["%s%s" % (line.name[-2:], part.name[:2])] = "%s_%s_cell" % (line.name, part.name)
    return names


def main():
    started = time.process_time()
    bench = ngspice.Bench()

    # ac of both channels
    body = []
    for tag, name in TAGS.items():
        body.append(".include %s" % include(name))
        body += channel.termination(name, tag)
    body += [".control", "set wr_singlescale", "set wr_vecnames"]
    body += channel.ac_control(TAGS, POINTS, STOP, "ac.txt")
    body += [".endc"]
    ngspice.run(bench.deck("channel_ac.sp", "host channel ac", "\n".join(body)))

    # every cell open and shorted at its far end
    cells = cell_names()
    body = [".include %s" % include(name) for name in TAGS.values()]
    for tag, cell in cells.items():
        for end in ("open", "short"):
            node = "%s%s" % (tag, end)
            body += ["i%s 0 a%s dc 0 ac 1" % (node, node),
                     "rdc%s a%s 0 1e9" % (node, node),
                     "x%s a%s b%s 0 %s" % (node, node, node, cell)]
            body.append("rend%s b%s 0 %s" % (node, node, "1e9" if end == "open" else "1e-6"))
    body += [".control", "set wr_singlescale", "set wr_vecnames",
             "ac dec %d %s %s" % (CELL_POINTS, channel.spice_number(channel.IMPEDANCE_BAND[0]),
                                  channel.spice_number(channel.IMPEDANCE_BAND[1]))]
    names = []
    for tag in cells:
        for end in ("open", "short"):
            node = "%s%s" % (tag, end)
            body += ["let z%sre = real(v(a%s))" % (node, node), "let z%sim = imag(v(a%s))" % (node, node)]
            names += ["z%sre" % node, "z%sim" % node]
    body += ["wrdata cells.txt " + " ".join(names), ".endc"]
    ngspice.run(bench.deck("channel_cells.sp", "host channel cells", "\n".join(body)))

    # pulse through host15
    body = [".include %s" % include("host15")]
    body += channel.termination("host15", "15", pulse=True)
    body += [".control", "set wr_singlescale", "set wr_vecnames",
             "tran 10p %s 0 %s" % (channel.spice_number(SPAN), channel.spice_number(STEP)),
             "let w15 = v(o15p) - v(o15n)",
             "wrdata tran.txt w15",
             ".endc"]
    ngspice.run(bench.deck("channel_tran.sp", "host channel pulse", "\n".join(body)))

    # loss at the nyquist frequency
    freq, responses = channel.read_ac(bench.folder / "ac.txt", TAGS)
    loss15 = channel.insertion_loss_db(freq, responses["15"], 1.0, channel.NYQUIST)
    loss18 = channel.insertion_loss_db(freq, responses["18"], 1.0, channel.NYQUIST)

    # image impedance of every cell
    data = ngspice.read_wrdata(bench.folder / "cells.txt", names)
    worst, trace = 0.0, None
    for tag in cells:
        opened, shorted = (data["z%s%sre" % (tag, end)] + 1j * data["z%s%sim" % (tag, end)]
                           for end in ("open", "short"))
        impedance = channel.image_impedance(opened, shorted)
        deviation, _ = channel.impedance_deviation_pct(data["time"], impedance)
        if abs(deviation) > abs(worst):
            worst = deviation
        if tag == "15tr":
            trace = impedance
    if trace is None:
        raise ngspice.SimulationError("no card trace cell in host15")
    at = {frequency: channel.impedance_at(data["time"], trace, frequency) for frequency in (50e6, 625e6, 3e9)}

    # pulse against the fft of s21
    gain = channel.s21(responses["15"], 1.0)
    ref_time, ref_wave = channel.pulse_from_s21(freq, gain, channel.SWING, channel.UI,
                                                channel.EDGE, channel.PULSE_START)
    wave = ngspice.read_wrdata(bench.folder / "tran.txt", ["w15"])
    error = channel.pulse_error_pct(wave["time"], wave["w15"], ref_time, ref_wave, SPAN)

    peak = int(np.argmax(ref_wave))
    print("loss_db = %.4f" % loss15)
    print("loss18_db = %.4f" % loss18)
    print("z_50mhz_ohm = %.2f" % at[50e6])
    print("z_625mhz_ohm = %.2f" % at[625e6])
    print("z_3ghz_ohm = %.2f" % at[3e9])
    print("z_deviation_pct = %.2f" % worst)
    print("pulse_error_pct = %.4f" % error)
    print("pulse_peak_mv = %.2f" % (1e3 * ref_wave[peak]))
    print("pulse_delay_ns = %.3f" % ((ref_time[peak] - channel.PULSE_START) * 1e9))
    print("cpu_s = %.2f" % (ngspice.cpu_seconds() + time.process_time() - started))
    return 0


if __name__ == "__main__":
    sys.exit(main())
