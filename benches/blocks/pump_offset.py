#!/usr/bin/env python3
# ==============================================================================
# pump_offset.py            charge-pump static offset over vctl
# ==============================================================================

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np

from ormatch import ngspice, pump

CELLS = ["bias_gen", "dll_cp"]
PERIOD = 3.2e-9
START = 1.0e-9
EDGE = 60e-12
PERIODS = 8
MEASURED = 4
POINTS = 7
COMPLIANCE = 0.3
WIDTHS = (200e-12, 400e-12)

# Each pump input is driven by a copy of the detector's output inverter
# (0.8u / 0.4u), so the switch edges have the slope they see in the loop.
CIRCUIT = """
vdd vdd 0 {vdd}
iref 0 iref 20u
rshunt iref 0 1meg
xbias_gen iref vbn_tail idac idll icp vdd 0 bias_gen
xdac_diode idac idac 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
xdll_diode idll idll 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=4

vup_in up_in 0 %(up)s
vdn_in dn_in 0 %(dn)s
xup_p up up_in vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xup_n up up_in 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xdn_p dn dn_in vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xdn_n dn dn_in 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1

vrst rst 0 0
xcp up dn vctl rst icp vdd 0 dll_cp
vhold vctl 0 %(hold)s
"""


def pulses(width):
    """Low-going source pulse that the inverter turns into a high pulse of width (50 % to 50 %)."""
    return "pulse({vdd} 0 %g %g %g %g %g)" % (START, EDGE, EDGE, width - EDGE, PERIOD)


def dc_currents(bench, points):
    """Up and dn currents (A) into and out of the held vctl, each switch held on alone."""
    found = {}
    for side, up, dn in (("up", "0", "{vdd}"), ("dn", "{vdd}", "0")):
        name = "pump_%s" % side
        body = CIRCUIT % {"up": up, "dn": dn, "hold": "%.6f" % points[0]}
        step = (points[-1] - points[0]) / (10 * (len(points) - 1))
        body += "\n".join([
            ".dc vhold %.6f %.6f %.6f" % (points[0], points[-1] + step / 2, step),
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            "wrdata %s.dat i(vhold)" % name, ".endc"])
        ngspice.run(bench.deck("%s.sp" % name, "dll_cp %s current over vctl" % side, body))
        trace = ngspice.read_wrdata(bench.folder / ("%s.dat" % name), ["i(vhold)"])
        sweep = next(key for key in trace if key != "i(vhold)")
        found[side] = np.interp(points, trace[sweep], trace["i(vhold)"])
    return found["up"], -found["dn"]


def comparison_charge(bench, index, value, width):
    """Net charge (C) into the held vctl for one pair of equal up and dn pulses."""
    name = "pump_%d_%d" % (index, round(width * 1e12))
    body = CIRCUIT % {"up": pulses(width), "dn": pulses(width), "hold": "%.6f" % value}
    body += "\n".join([
        ".tran 5p %.4g" % (START + PERIODS * PERIOD),
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata %s.dat i(vhold)" % name, ".endc"])
    ngspice.run(bench.deck("%s.sp" % name, "dll_cp charge per comparison", body))
    trace = ngspice.read_wrdata(bench.folder / ("%s.dat" % name), ["i(vhold)"])
    first = START - PERIOD / 4 + (PERIODS - MEASURED) * PERIOD
    return pump.charge_per_period(trace["time"], trace["i(vhold)"], PERIOD, first, MEASURED)


def main():
    parser = argparse.ArgumentParser(description="net pump charge a comparison against a held vctl")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--folder")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder or ROOT / "build" / "chain" / ("pump_offset_%s" % args.corner))
    bench = ngspice.local_bench(args.corner, folder, CELLS)

    points = np.linspace(COMPLIANCE, bench.vdd - COMPLIANCE, POINTS)
    up, down = dc_currents(bench, points)
    print("corner = %s" % args.corner)
    ratios = {}
    for index, value in enumerate(points):
        ratios[index] = up[index] / down[index]
        print("vctl_%d = %.4f" % (index, value))
        print("up_ua_%d = %.3f" % (index, up[index] * 1e6))
        print("dn_ua_%d = %.3f" % (index, down[index] * 1e6))
        print("up_dn_ratio_%d = %.4f" % (index, ratios[index]))

    for width in WIDTHS:
        label = round(width * 1e12)
        charges, offsets = {}, {}
        for index, value in enumerate(points):
            charges[index] = comparison_charge(bench, index, value, width)
            offsets[index] = pump.static_offset(charges[index], up[index], down[index])
            print("charge_fc_%d_%d = %.4f" % (label, index, charges[index] * 1e15))
            print("offset_ps_%d_%d = %.2f" % (label, index, offsets[index] * 1e12))
        worst, value = pump.largest(offsets)
        print("offset_worst_ps_%d = %.2f" % (label, value * 1e12))
        print("offset_worst_vctl_%d = %.4f" % (label, points[worst]))
    print("up_dn_ratio_min = %.4f" % min(ratios.values()))
    print("up_dn_ratio_max = %.4f" % max(ratios.values()))
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, pump.PumpError) as error:
        print("pump_offset: %s" % error, file=sys.stderr)
        sys.exit(1)
