#!/usr/bin/env python3
# ==============================================================================
# offset.py                 CTLE and limiter offset over mismatch seeds
# ==============================================================================

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np

from ormatch import ngspice

CELLS = ["rx_pad", "rx_term", "ctle_stage", "limiter", "bias_gen"]
CTLE_CODE = 3
LIMIT_MV = 8.0

# The host driver's common mode follows the centre tap, as the board coupling
# makes it at DC. The offset loop of the limiter settles in the operating
# point with no input, and what it leaves at s3 is referred to the limiter
# input through the gain at 100 MHz, above the loop and below the data.
DECK = """
vsupply vdd 0 {vdd}
iiref   vdd iref 20u
rshunt  iref 0 1meg
xbias   iref vbn idac idll icp vdd 0 bias_gen
xdac    idac idac 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
xdll    idll idll 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
xcp     icp  icp  0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1

vdiff  diff 0 dc 0 ac 1
bsrcp  srcp 0 v=v(vcm)+v(diff)/2
bsrcn  srcn 0 v=v(vcm)-v(diff)/2
rsrcp  srcp padp 50
rsrcn  srcn padn 50

%(codes)s
xpadp  padp inp vdd 0 rx_pad
xpadn  padn inn vdd 0 rx_pad
xterm  inp inn vcm vdd 0 rx_term
xctle  inp inn ctlep ctlen c0 c1 c2 vbn vdd 0 ctle
xlim   ctlep ctlen datap datan vbn vdd 0 limiter
cdatap datap 0 10f
cdatan datan 0 10f

.control
op
let ctle_dc = v(ctlep) - v(ctlen)
let s3_dc = v(xlim.s3p) - v(xlim.s3n)
echo "ctle_output_v = $&ctle_dc"
echo "s3_residual_v = $&s3_dc"
ac lin 1 100meg 100meg
let gain = mag((v(xlim.s3p) - v(xlim.s3n)) / (v(ctlep) - v(ctlen)))
echo "limiter_gain = $&gain"
.endc
"""


def header(corner, seed):
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    mos, rc, diode, vdd, temp = ngspice.CORNERS[corner]
    return "\n".join([
        "* %s with mismatch, seed %d" % (corner, seed),
        ".lib %s/cornerMOSlv.lib mos_%s_mismatch" % (models, mos),
        ".lib %s/cornerMOShv.lib mos_%s_mismatch" % (models, mos),
        ".lib %s/cornerRES.lib res_%s_mismatch" % (models, rc),
        ".lib %s/cornerCAP.lib cap_%s" % (models, rc),
        ".lib %s/cornerHBT.lib hbt_%s" % (models, rc),
        ".lib %s/cornerDIO.lib dio_%s" % (models, diode),
        ".include %s/sg13g2_bondpad.lib" % models,
        ".option seed=%d" % seed,
        ".temp %g" % temp,
        ".param vdd=%g" % vdd,
    ])


def code_lines(vdd):
    lines = []
    for bit in range(3):
        lines.append("vcode%d code%d 0 %g" % (bit, bit, vdd * ((CTLE_CODE >> bit) & 1)))
        lines.append("rcode%d code%d c%d 1k" % (bit, bit, bit))
    return "\n".join(lines)


def run_seed(folder, corner, seed, cells):
    vdd = ngspice.CORNERS[corner][3]
    lines = ["CTLE and limiter offset, seed %d" % seed, header(corner, seed)]
    for cell in CELLS:
        path = cells / ("%s.spice" % cell)
        if not path.is_file():
            raise ngspice.SimulationError("%s is missing; run make netlists" % path)
        lines.append(".include %s" % path)
    lines.append(".include %s" % (ngspice.LEVELS / "ctle.spice"))
    lines.append(DECK % {"codes": code_lines(vdd)})
    lines.append(".end")
    deck = folder / ("offset_%d.sp" % seed)
    deck.write_text("\n".join(lines) + "\n")
    return ngspice.measures(ngspice.run(deck), ["ctle_output_v", "s3_residual_v", "limiter_gain"])


def main():
    parser = argparse.ArgumentParser(description="CTLE and limiter offset over fixed mismatch seeds")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--folder", default=str(ROOT / "build" / "frontend" / "offset"))
    parser.add_argument("--cells", default=str(ROOT / "build" / "xschem"), help="folder of the leaf netlists")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    # offset at the limiter input: eye centre (CTLE output with no input) less the limiter threshold
    residual = []
    ctle = []
    for seed in range(1, args.seeds + 1):
        values = run_seed(folder, args.corner, seed, pathlib.Path(args.cells))
        if values["limiter_gain"] <= 1:
            raise ngspice.SimulationError("seed %d: limiter gain %.3f at 100 MHz" % (seed, values["limiter_gain"]))
        residual.append(values["s3_residual_v"] / values["limiter_gain"] * 1e3)
        ctle.append(values["ctle_output_v"] * 1e3)
        print("seed %d limiter_input_offset_mv = %.3f ctle_output_mv = %.3f limiter_gain = %.2f"
              % (seed, residual[-1], ctle[-1], values["limiter_gain"]), flush=True)

    residual = np.array(residual)
    print("corner = %s" % args.corner)
    print("seeds = %d" % args.seeds)
    print("ctle_output_offset_sigma_mv = %.3f" % np.std(ctle, ddof=1))
    print("limiter_input_offset_mean_mv = %.3f" % residual.mean())
    print("limiter_input_offset_sigma_mv = %.3f" % residual.std(ddof=1))
    print("limiter_input_offset_3sigma_mv = %.3f" % (3 * residual.std(ddof=1)))
    print("limiter_input_offset_worst_mv = %.3f" % np.abs(residual).max())
    print("limit_3sigma_mv = %.1f" % LIMIT_MV)
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print("offset: %s" % error, file=sys.stderr)
        sys.exit(1)
