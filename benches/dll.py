#!/usr/bin/env python3
# ==============================================================================
# dll.py                    open-loop chain delay against vctl
# ==============================================================================
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from ormatch import chain, ngspice, waves

PERIOD = 3.2e-9
POINT_PERIODS = 3
SETTLE_PERIODS = 1
LOCK_PERIODS = 2.0
COMPLIANCE = 0.3

# clock taps every two clock cells, data taps every four data cells
CLOCK_TAPS = ["c0p", "xw1.c1p", "c4p", "xw2.c1p", "c8p", "xw3.c1p", "c12p", "xw4.c1p", "c16p"]
DATA_TAPS = ["d0p", "d4p", "d8p", "d12p", "d16p"]
FLOP_CLOCK, FLOP_Q = "xw1.c0p", "q0"


def sweep_points(vdd):
    return [0.0, vdd / 4, vdd / 2, vdd - COMPLIANCE, vdd]


def reference(cells):
    """20 uA into ibias, through bias_gen once its netlist is in the cells."""
    if ".subckt bias_gen " in cells.lower():
        return """
iref vddb iref 20u
rref iref 0 1meg
xbg  iref bg_vbn idac ibias icp vddb 0 bias_gen
* the other outputs each see the nmos diode of their own block
xdac idac idac 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
xicp icp  icp  0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
xbgn 0 bg_vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=10
"""
    return """
iref vddb ibias 20u
rref ibias 0 1meg
"""


def bias_nodes(cells):
    nodes = ["ibias", "vbn", "vbp", "xbias.pg"]
    if ".subckt bias_gen " in cells.lower():
        nodes += ["iref", "xbg.pg"]
    return nodes


def bias_nodeset(bench):
    """Operating point of the bias alone, to seed that of the whole chain.

    Without it the operating point of four windows fails, so the bias nodes
    get .nodeset values from this small run first.
    """
    nodes = bias_nodes(bench.cells)
    body = """
vbias vddb 0 {vdd}
%s
vctl vctl 0 0
xbias vctl ibias vbn vbp vddb 0 dll_bias
.control
op
print %s
.endc
""" % (reference(bench.cells), " ".join("v(%s)" % node for node in nodes))
    log = ngspice.run(bench.deck("bias_op.sp", "dll bench: operating point of the bias", body))
    values = ngspice.measures(log, ["v(%s)" % node for node in nodes])
    return ".nodeset " + " ".join("%s=%.5f" % (name, value) for name, value in values.items())


def deck_body(bench, points, nodeset=""):
    vdd = bench.vdd
    # the last point gets one more period for the slowest segments
    stop = (len(points) * POINT_PERIODS + 1) * PERIOD
    if len(points) == 1:
        stop = (SETTLE_PERIODS + 2) * PERIOD
    pwl = []
    for index, value in enumerate(points):
        start = index * POINT_PERIODS * PERIOD
        if index:
            pwl.append("%.4e %.4f" % (start, points[index - 1]))
        pwl.append("%.4e %.4f" % (start + 20e-12, value))
    half = PERIOD / 2 - 80e-12
    probes = " ".join("v(%s)" % name for name in CLOCK_TAPS + DATA_TAPS + [FLOP_CLOCK, FLOP_Q])
    mid = (2 if len(points) > 2 else 0) * POINT_PERIODS * PERIOD
    return """
vwin  vdd  0 {vdd}
vbias vddb 0 {vdd}
%s
vsweep sweep 0 pwl(%s)
rctl   sweep vctl 1k
xbias  vctl ibias vbn vbp vddb 0 dll_bias

* clock and data drivers: 80 ps edges through 1 kohm into a delay cell
vckp ckp 0 pulse(0 {vdd} 100p 80p 80p %.4e %.4e)
vckn ckn 0 pulse({vdd} 0 100p 80p 80p %.4e %.4e)
vdtp dtp 0 pulse(0 {vdd} 100p 80p 80p %.4e %.4e)
vdtn dtn 0 pulse({vdd} 0 100p 80p 80p %.4e %.4e)
rckp ckp ckpr 1k
rckn ckn cknr 1k
rdtp dtp dtpr 1k
rdtn dtn dtnr 1k
xclk ckpr cknr c0p c0n vbn vbp vdd 0 delay_cell
xdat dtpr dtnr d0p d0n vbn vbp vdd 0 delay_cell

* four windows, and the load of a next cell at both chain ends
xw1 d0p  d0n  d4p  d4n  c0p  c0n  c4p  c4n  cmid1 q0  q1  q2  q3  vbn vbp vdd 0 window
xw2 d4p  d4n  d8p  d8n  c4p  c4n  c8p  c8n  cmid2 q4  q5  q6  q7  vbn vbp vdd 0 window
xw3 d8p  d8n  d12p d12n c8p  c8n  c12p c12n cmid3 q8  q9  q10 q11 vbn vbp vdd 0 window
xw4 d12p d12n d16p d16n c12p c12n c16p c16n cmid4 q12 q13 q14 q15 vbn vbp vdd 0 window
xdend d16p d16n dendp dendn vbn vbp vdd 0 delay_cell
xcend c16p c16n cendp cendn vbn vbp vdd 0 delay_cell

* the flops hold dynamic nodes that float at the operating point, and
* without a tiny shunt on every node gmin stepping fails on the whole chain
.option rshunt=1e12
%s
.tran 20p %.4e
.meas tran i_chain avg i(vwin)  from=%.4e to=%.4e
.meas tran i_bias  avg i(vbias) from=%.4e to=%.4e
.control
set wr_singlescale
set wr_vecnames
run
wrdata taps.txt %s v(vctl)
.endc
""" % (reference(bench.cells), " ".join(pwl), half, PERIOD, half, PERIOD,
       PERIOD - 80e-12, 2 * PERIOD, PERIOD - 80e-12, 2 * PERIOD, nodeset, stop,
       mid + PERIOD, mid + 3 * PERIOD, mid + PERIOD, mid + 3 * PERIOD, probes)


# ------------------------------------------------------------------------------
# Mismatch of the start point, outside signoff
# ------------------------------------------------------------------------------

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = {
    "ss": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=1.14, temp=125),
    "ff": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", vdd=1.26, temp=-40),
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", vdd=1.20, temp=27),
}
MISMATCH_CELLS = ("delay_cell", "tspc_flop", "dll_bias", "bias_gen")


def mismatch_header(corner, seed):
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    setting = CORNERS[corner]
    return "\n".join([
        "* %s with mismatch, seed %d" % (corner, seed),
        ".lib %s/cornerMOSlv.lib %s_mismatch" % (models, setting["mos"]),
        ".lib %s/cornerMOShv.lib %s_mismatch" % (models, setting["mos"]),
        ".lib %s/cornerRES.lib %s" % (models, setting["res"]),
        ".lib %s/cornerCAP.lib %s" % (models, setting["cap"]),
        ".lib %s/cornerHBT.lib %s" % (models, setting["hbt"]),
        ".lib %s/cornerDIO.lib %s" % (models, setting["dio"]),
        ".include %s/sg13g2_bondpad.lib" % models,
        ".option seed=%d" % seed,
        ".temp %g" % setting["temp"],
        ".param vdd=%g" % setting["vdd"],
    ]) + "\n"


def start_point(bench):
    """Chain delay at vctl = vss only, in periods."""
    deck = bench.deck("start.sp", "dll bench: chain delay at the start point",
                      deck_body(bench, [0.0], bias_nodeset(bench)), levels=("clock_cell", "window"))
    log = ngspice.run(deck)
    traces = ngspice.read_wrdata(bench.folder / "taps.txt", ["v(%s)" % name for name in CLOCK_TAPS])
    taps = [waves.crossings(traces["time"], traces["v(%s)" % name], bench.vdd / 2, "rising")
            for name in CLOCK_TAPS]
    return chain.in_periods(chain.chain_delay(taps, SETTLE_PERIODS * PERIOD, PERIOD), PERIOD)


def mismatch(corner, seeds):
    folder = ROOT / "build" / "chain" / ("mismatch_%s" % corner)
    folder.mkdir(parents=True, exist_ok=True)
    cells = []
    for cell in MISMATCH_CELLS:
        path = ROOT / "build" / "xschem" / ("%s.spice" % cell)
        if not path.is_file():
            raise ngspice.SimulationError("%s is missing; run make netlists" % path)
        cells.append(path.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(cells))
    results = []
    for seed in range(1, seeds + 1):
        header = folder / "header.spice"
        header.write_text(mismatch_header(corner, seed))
        environ = dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(CORNERS[corner]["vdd"]),
                       SIGNOFF_TEMP=str(CORNERS[corner]["temp"]))
        value = start_point(ngspice.Bench(environ))
        results.append(value)
        print("seed %d start_periods = %.4f" % (seed, value), flush=True)
    results = np.array(results)
    print("%s_start_min = %.4f" % (corner, results.min()))
    print("%s_start_max = %.4f" % (corner, results.max()))
    print("%s_start_sigma_pct = %.3f" % (corner, 100 * results.std(ddof=1) / results.mean()))
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


# ------------------------------------------------------------------------------
# Signoff bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mismatch", type=int, metavar="SEEDS",
                        help="start point only, this many mismatch seeds, outside signoff")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="ss")
    options = parser.parse_args()
    if options.mismatch:
        mismatch(options.corner, options.mismatch)
        return

    bench = ngspice.Bench()
    points = sweep_points(bench.vdd)
    deck = bench.deck("dll.sp", "dll bench: open-loop chain delay against vctl",
                      deck_body(bench, points, bias_nodeset(bench)), levels=("clock_cell", "window"))
    log = ngspice.run(deck)
    currents = ngspice.measures(log, ["i_chain", "i_bias"])
    names = CLOCK_TAPS + DATA_TAPS + [FLOP_CLOCK, FLOP_Q, "vctl"]
    traces = ngspice.read_wrdata(bench.folder / "taps.txt", ["v(%s)" % name for name in names])
    time = traces["time"]
    level = bench.vdd / 2

    def edges(name, rising):
        return waves.crossings(time, traces["v(%s)" % name], level, "rising" if rising else "falling")

    clock_rise = [edges(name, True) for name in CLOCK_TAPS]
    clock_fall = [edges(name, False) for name in CLOCK_TAPS]
    data_rise = [edges(name, True) for name in DATA_TAPS]
    data_fall = [edges(name, False) for name in DATA_TAPS]

    periods, matches = [], []
    for index in range(len(points)):
        after = (index * POINT_PERIODS + SETTLE_PERIODS) * PERIOD
        clock = chain.chain_delay(clock_rise, after, PERIOD)
        periods.append(chain.in_periods(clock, PERIOD))

        # data and clock compared on edges of one direction
        first_rise = data_rise[0][data_rise[0] > after]
        first_fall = data_fall[0][data_fall[0] > after]
        rising = first_rise.size and (not first_fall.size or first_rise[0] < first_fall[0])
        data_taps, clock_taps = (data_rise, clock_rise) if rising else (data_fall, clock_fall)
        data_cell = chain.chain_delay(data_taps, after, PERIOD) / 16
        clock_half = chain.chain_delay(clock_taps, after, PERIOD) / 32
        matches.append(chain.match_pct(data_cell, clock_half))

    flop_q = np.sort(np.concatenate([edges(FLOP_Q, True), edges(FLOP_Q, False)]))
    flop_q = flop_q[flop_q > SETTLE_PERIODS * PERIOD]
    clock_q = chain.clock_to_q(edges(FLOP_CLOCK, True), flop_q, PERIOD)

    figures = {"chain_periods_%d" % index: value for index, value in enumerate(periods)}
    figures.update({
        "start_periods": periods[0],
        "high_periods": periods[3],
        "slow_periods": periods[4],
        "slow_ratio": periods[4] / periods[0],
        "cell_match_pct": chain.largest_magnitude(matches),
        "tspc_clk_q_ps": clock_q * 1e12,
        "chain_supply_ma": -currents["i_chain"] * 1e3,
        "bias_supply_ma": -currents["i_bias"] * 1e3,
    })
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    print("cpu_s = %.1f" % ngspice.cpu_seconds())

    # printed last, so that a sweep that misses 2 T still shows its figures
    lock = chain.interpolate(points, periods, LOCK_PERIODS)
    print("lock_vctl = %.6g" % lock)
    print("lock_margin_low = %.6g" % (lock - COMPLIANCE))
    print("lock_margin_high = %.6g" % (bench.vdd - COMPLIANCE - lock))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waves.WaveformError) as error:
        print("dll bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
