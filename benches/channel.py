# ==============================================================================
# channel.py                 host channel loss and pulse check
# ==============================================================================
"""AC loss of both host channels and the host15 pulse against its S21."""

import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from ormatch import channel, ngspice  # noqa: E402

STOP = 25e9
POINTS = 2001
SPAN = 12e-9
STEP = 10e-12
TAGS = {"15": "host15", "18": "host18"}


def include(name):
    path = channel.FOLDER / ("%s.spice" % name)
    if not path.is_file():
        raise ngspice.SimulationError("%s is missing" % path)
    return path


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

    # pulse against the fft of s21
    gain = channel.s21(responses["15"], 1.0)
    ref_time, ref_wave = channel.pulse_from_s21(freq, gain, channel.SWING, channel.UI,
                                                channel.EDGE, channel.PULSE_START)
    wave = ngspice.read_wrdata(bench.folder / "tran.txt", ["w15"])
    error = channel.pulse_error_pct(wave["time"], wave["w15"], ref_time, ref_wave, SPAN)

    peak = int(np.argmax(ref_wave))
    print("loss_db = %.4f" % loss15)
    print("loss18_db = %.4f" % loss18)
    print("pulse_error_pct = %.4f" % error)
    print("pulse_peak_mv = %.2f" % (1e3 * ref_wave[peak]))
    print("cpu_s = %.2f" % (ngspice.cpu_seconds() + time.process_time() - started))
    return 0


if __name__ == "__main__":
    sys.exit(main())
