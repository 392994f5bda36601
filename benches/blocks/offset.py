#!/usr/bin/env python3
# ==============================================================================
# offset.py                 CTLE and limiter offset over mismatch seeds
# ==============================================================================

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np

from ormatch import deck_parts, ngspice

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
%(bias)s

vdiff  diff 0 dc 0 ac 1
bsrcp  srcp 0 v=v(vcm)+v(diff)/2
bsrcn  srcn 0 v=v(vcm)-v(diff)/2
rsrcp  srcp padp 50
rsrcn  srcn padn 50

%(codes)s
%(front_end)s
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


def run_seed(folder, corner, seed, cells):
    vdd = ngspice.CORNERS[corner][3]
    body = DECK % {"bias": deck_parts.bias_gen_loads(), "codes": deck_parts.ctle_code(vdd, CTLE_CODE),
                   "front_end": deck_parts.front_end("ctlep", "ctlen")}
    deck = deck_parts.write_deck(folder / ("offset_%d.sp" % seed), "CTLE and limiter offset, seed %d" % seed,
                                 ngspice.local_header(corner, seed=seed),
                                 deck_parts.includes(CELLS, ["ctle"], netlists=cells), body)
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
