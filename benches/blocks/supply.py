#!/usr/bin/env python3
# ==============================================================================
# supply.py                 clock phase against data over vdd
# ==============================================================================

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ormatch import deck_parts, ngspice, phase_decks

CELLS = ["rx_pad", "rx_term", "ctle_stage", "limiter", "bias_gen", "clkbuf", "phase_dac", "phase_delay",
         "delay_cell", "tap_cell", "dll_bias"]
CODE = 32
CTLE_CODE = 3
STEP = 10e-3
MARGIN_PS = 65.0

# The data pattern leaves the mid level for 2 ns low and then rises, so the
# offset loop of the limiter holds its operating point through the edge.
DATA = """
vdd    vdd 0 {vdd}
iiref  vdd iref 20u
%(bias)s

vsrcp  srcp 0 pwl(0 0 0.5n 0 0.58n -0.2 2.5n -0.2 2.58n 0.2)
esrcn  srcn 0 srcp 0 -1
rsrcp  srcp boardp 50
rsrcn  srcn boardn 50
ccplp  boardp padp 100n
ccpln  boardn padn 100n

%(codes)s
%(front_end)s
xlp    vdd datap vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xln    0   datap 0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xmp    vdd datan vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xmn    0   datan 0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

.control
tran 5p 6n
let source = v(srcp) - v(srcn)
let data = v(datap) - v(datan)
meas tran data_delay trig source val=0 rise=1 td=2n targ data val=0 rise=1 td=2n
echo "data_delay_s = $&data_delay"
.endc
"""


def write(path, title, corner, vdd, body):
    lines = deck_parts.includes(CELLS, ["ctle", "clock_cell"])
    return deck_parts.write_deck(path, title, ngspice.local_header(corner, vdd=vdd), lines, body)


def clock_delay(folder, corner, vdd):
    """clk_ref source to c0p at the phase code, clock running, in the period the phase bench reads."""
    codes = "\n".join("alter @vd%d[dc] = %g" % (bit, vdd * ((CODE >> bit) & 1)) for bit in range(6))
    late = phase_decks.LATE
    control = "\n".join([".control", codes, "tran 10p %g 0 %g" % (phase_decks.PROBE_STOP, phase_decks.MAX_STEP),
                         "meas tran clock_delay trig v(clksrc) val=%g rise=%d targ v(c0p) val=%g rise=%d"
                         % (vdd / 2, late, vdd / 2, late),
                         "echo \"clock_delay_s = $&clock_delay\"", ".endc"])
    deck = write(folder / ("clock_%.3f.sp" % vdd), "clock path delay at code %d" % CODE, corner, vdd,
                 phase_decks.circuit() + "\n" + control)
    return ngspice.measures(ngspice.run(deck), ["clock_delay_s"])["clock_delay_s"]


def data_delay(folder, corner, vdd):
    body = DATA % {"bias": deck_parts.bias_gen_loads(7), "codes": deck_parts.ctle_code(vdd, CTLE_CODE),
                   "front_end": deck_parts.front_end("ctlep", "ctlen")}
    deck = write(folder / ("data_%.3f.sp" % vdd), "data path delay", corner, vdd, body)
    return ngspice.measures(ngspice.run(deck), ["data_delay_s"])["data_delay_s"]


def main():
    parser = argparse.ArgumentParser(description="clock phase against data over vdd")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=str(ROOT / "build" / "frontend" / "supply"))
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    nominal = ngspice.CORNERS[args.corner][3]
    results = {}
    for sign in (-1, 1):
        vdd = nominal + sign * STEP
        results[sign] = (clock_delay(folder, args.corner, vdd) * 1e12, data_delay(folder, args.corner, vdd) * 1e12)
        print("vdd %.3f clock_delay_ps = %.2f data_delay_ps = %.2f" % ((vdd,) + results[sign]))
    clock = (results[1][0] - results[-1][0]) / (2 * STEP * 1e3)
    data = (results[1][1] - results[-1][1]) / (2 * STEP * 1e3)
    print("corner = %s" % args.corner)
    print("phase_code = %d" % CODE)
    print("clock_ps_per_mv = %.3f" % clock)
    print("data_ps_per_mv = %.3f" % data)
    print("clock_against_data_ps_per_mv = %.3f" % (clock - data))
    print("limit_ps_per_mv = %.2f" % (MARGIN_PS / 2 / 10))
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print("supply: %s" % error, file=sys.stderr)
        sys.exit(1)
