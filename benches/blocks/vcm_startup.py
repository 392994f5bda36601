#!/usr/bin/env python3
# ==============================================================================
# vcm_startup.py            input common mode from power-up
# ==============================================================================

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ormatch import deck_parts, ngspice

CELLS = ["rx_pad", "rx_term", "ctle_stage", "limiter", "bias_gen"]
RAMP = 100e-9
CHECK = 5e-6
STOP = 12e-6
TOLERANCE = 20e-3

# The board coupling starts at 0 V, so the transient runs from initial
# conditions with every node at 0 V and the supply and iref ramping up.
DECK = """
* ------------------------------------------------------------------------------
* Power-up: supply and iref ramp together
* ------------------------------------------------------------------------------
vsupply vdd 0 dc {vdd} pwl(0 0 %(ramp)g {vdd})
iiref   vdd iref dc 20u pwl(0 0 %(ramp)g 20u)
%(bias)s

* ------------------------------------------------------------------------------
* Host driver at its mid level, board coupling, channel
* ------------------------------------------------------------------------------
vsrcp  srcp 0 0
vsrcn  srcn 0 0
rsrcp  srcp txp 50
rsrcn  srcn txn 50
ccplp  txp chp 100n ic=0
ccpln  txn chn 100n ic=0
xchannel chp chn padp padn 0 host15

* ------------------------------------------------------------------------------
* Front end, CTLE code 0 as the logic leaves it in reset
* ------------------------------------------------------------------------------
rcode0 c0 0 1k
rcode1 c1 0 1k
rcode2 c2 0 1k
%(front_end)s
cdatap datap 0 10f
cdatan datan 0 10f

.control
op
let vcm_dc = v(vcm)
let pad_cm_dc = (v(inp)+v(inn))/2
set vcm_final = "$&vcm_dc"
set pad_cm_final = "$&pad_cm_dc"
destroy all
tran 2n %(stop)g uic
let error = abs(v(vcm) - $vcm_final)
let pad_cm = (v(inp)+v(inn))/2
let pad_error = abs(pad_cm - $pad_cm_final)
meas tran vcm_check find v(vcm) at=%(check)g
meas tran pad_cm_check find pad_cm at=%(check)g
meas tran vcm_peak max v(vcm)
meas tran supply_peak_ma min i(vsupply)
meas tran settle_at when error=%(tolerance)g cross=last
meas tran pad_error_end find pad_error at=%(stop)g
echo "vcm_final_v = $vcm_final"
echo "pad_cm_final_v = $pad_cm_final"
echo "pad_error_end_v = $&pad_error_end"
echo "vcm_check_v = $&vcm_check"
echo "pad_cm_check_v = $&pad_cm_check"
echo "vcm_peak_v = $&vcm_peak"
echo "supply_peak_a = $&supply_peak_ma"
echo "settle_s = $&settle_at"
.endc
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--folder", default=str(ROOT / "build" / "frontend" / "startup"))
    args = parser.parse_args()

    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = ngspice.CORNERS[args.corner][3]
    body = DECK % {"bias": deck_parts.bias_gen_loads(), "front_end": deck_parts.front_end("outp", "outn"),
                   "ramp": RAMP, "stop": STOP, "check": CHECK, "tolerance": TOLERANCE}
    lines = deck_parts.includes(CELLS, ["ctle"], [ROOT / "channel" / "host15.spice"])
    deck = deck_parts.write_deck(folder / "vcm_startup.sp", "vcm start-up from power-up, board coupling at 0 V",
                                 ngspice.local_header(args.corner), lines, body)

    log = ngspice.run(deck)
    names = ["vcm_final_v", "pad_cm_final_v", "vcm_check_v", "pad_cm_check_v", "vcm_peak_v",
             "supply_peak_a", "settle_s", "pad_error_end_v"]
    values = ngspice.measures(log, names)
    error = values["vcm_check_v"] - values["vcm_final_v"]
    print("corner = %s" % args.corner)
    print("vdd = %.2f" % vdd)
    print("vcm_final_v = %.4f" % values["vcm_final_v"])
    print("vcm_5us_v = %.4f" % values["vcm_check_v"])
    print("vcm_error_5us_mv = %.2f" % (error * 1e3))
    print("vcm_settle_us = %.3f" % (values["settle_s"] * 1e6))
    print("vcm_peak_v = %.4f" % values["vcm_peak_v"])
    print("pad_cm_final_v = %.4f" % values["pad_cm_final_v"])
    print("pad_cm_5us_v = %.4f" % values["pad_cm_check_v"])
    print("pad_cm_error_12us_mv = %.1f" % (values["pad_error_end_v"] * 1e3))
    print("supply_peak_ma = %.2f" % (-values["supply_peak_a"] * 1e3))
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print("vcm_startup: %s" % error, file=sys.stderr)
        sys.exit(1)
