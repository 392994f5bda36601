#!/usr/bin/env python3
# ==============================================================================
# phase.py                   variable delay over the 64 DAC codes
# ==============================================================================

import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np

from ormatch import ngspice
from ormatch import phase
from ormatch import waves

PERIOD = 3.2e-9
FIRST_EDGE = 1.0e-9
EDGE = 100e-12
GAP = 2
CODES = 64
DUTY_CODES = (0, 32, 63)

# Codes change 1.3 ns after a source rising edge, so the bias has 1.9 ns
# before the next edge enters the line, and every code holds three periods
# because the delay at ss reaches 7 ns. Code 0 holds six periods after the
# left-out pulse so that the ramps recover from the operating point. The other
# duty-cycle codes hold a period more so that a whole settled pulse fits.
CODE_LAG = 1.3e-9
SETTLE = 1.9e-9
DWELLS = [(4 if code in DUTY_CODES else 3) * PERIOD for code in range(CODES)]
START = FIRST_EDGE + (GAP + 6) * PERIOD + CODE_LAG
CHANGES = list(START + np.concatenate([[0.0], np.cumsum(DWELLS[:-1])]))
STOP = CHANGES[-1] + DWELLS[-1]

DECK = """
* ------------------------------------------------------------------------------
* Supplies, reference and clock
* ------------------------------------------------------------------------------
vdut  vdut  0 {{vdd}}
vdd   vdd   0 {{vdd}}
vref  vref  0 {{vdd}}
iref  vref  ibias 20u
rref  vref  ibias 1meg
iref2 vref  idll  20u
rref2 vref  idll  1meg

{clock}
rclk  clksrc clkin 50
xbuf  clkin inp inn vdd 0 clkbuf

* ------------------------------------------------------------------------------
* Code counter, one code a dwell
* ------------------------------------------------------------------------------
{bits}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdac d0 d1 d2 d3 d4 d5 ibias ictl vdut 0 phase_dac
xvdl inp inn c0p c0n ictl vdut 0 phase_delay

* ------------------------------------------------------------------------------
* Loads: first clock cell, PFD reference, lock detector c0
* ------------------------------------------------------------------------------
vctl  vset  0 {{vdd/2}}
rctl  vset  vctl 10k
xbias vctl idll vbn vbp vdd 0 dll_bias
xcell c0p c0n cmid c1p c1n vbn vbp vdd 0 clock_cell

* next clock cell and flop clock input on each output
xgp1 vdd c1p vdd vdd sg13_lv_pmos w=2.9u l=0.13u ng=1 m=1
xgn1 0   c1p 0   0   sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1
xgp2 vdd c1n vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=1 m=1
xgn2 0   c1n 0   0   sg13_lv_nmos w=2.1u l=0.13u ng=1 m=1

* PFD reference input stage and its next gate
xpr1 pfdb c0p  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xnr1 pfdb c0p  0   0   sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xpr2 vdd  pfdb vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
xnr2 0    pfdb 0   0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* lock detector c0 input stages (three inverters) and their next gates
xpl1 lockb c0p   vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
xnl1 lockb c0p   0   0   sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
xpl2 vdd   lockb vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1 m=1
xnl2 0     lockb 0   0   sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1

.tran 20p {stop}
.control
set wr_singlescale
set wr_vecnames
run
meas tran idut avg i(vdut) from={start} to={stop}
wrdata phase_waves.txt v(inp) v(inn) v(c0p) v(c0n)
.endc
"""


def clock_sources():
    pulses = []
    for pulse in range(int(STOP / PERIOD) + 1):
        if pulse == GAP:
            continue
        start = FIRST_EDGE + pulse * PERIOD
        pulses.append("%.6g {0} %.6g {1} %.6g {1} %.6g {0}"
                      % (start, start + EDGE, start + PERIOD / 2, start + PERIOD / 2 + EDGE))
    points = "0 {0} " + " ".join(pulses)
    return "vclk  clksrc 0 pwl(%s)" % points.format("0", "{vdd}")


def bit_sources():
    lines = []
    for bit in range(6):
        points = ["0 0"]
        for code, time in enumerate(CHANGES[1:], start=1):
            old, new = ((code - 1) >> bit) & 1, (code >> bit) & 1
            if old != new:
                points.append("%.6g {%d*vdd} %.6g {%d*vdd}" % (time - EDGE / 2, old, time + EDGE / 2, new))
        lines.append("vd%d sd%d 0 pwl(%s)" % (bit, bit, " ".join(points)))
        lines.append("rd%d sd%d d%d 1k" % (bit, bit, bit))
    return "\n".join(lines)


def main():
    bench = ngspice.Bench()
    body = DECK.format(clock=clock_sources(), bits=bit_sources(), stop="%.6g" % STOP, start="%.6g" % START)
    deck = bench.deck("phase.sp", "phase delay over the 64 DAC codes", body, levels=["clock_cell"])
    log = ngspice.run(deck)
    supply = ngspice.measures(log, ["idut"])["idut"]

    names = ["v(inp)", "v(inn)", "v(c0p)", "v(c0n)"]
    traces = ngspice.read_wrdata(bench.folder / "phase_waves.txt", names)
    level = bench.vdd / 2
    bounds = [0.0] + CHANGES[1:] + [STOP]
    edges = {}
    for side in ("p", "n"):
        for rise in (True, False):
            edge = "rising" if rise else "falling"
            inputs = waves.crossings(traces["time"], traces["v(in%s)" % side], level, edge)
            outputs = waves.crossings(traces["time"], traces["v(c0%s)" % side], level, edge)
            edges[side, rise] = phase.paired_delays(inputs, outputs, PERIOD)
    delays = phase.code_delays(*edges["p", True], bounds, SETTLE) * 1e12
    result = phase.figures(delays)

    duty = {}
    for code in DUTY_CODES:
        for side in ("p", "n"):
            high = phase.high_time(edges[side, True], edges[side, False], bounds[code], bounds[code + 1], SETTLE)
            duty[side, code] = high / PERIOD * 100
    duty_error = max(abs(value - 50.0) for value in duty.values()) * PERIOD / 100 * 1e12

    for code, delay in enumerate(delays):
        print("code_delay_ps_%d = %.2f" % (code, delay))
    for name in ("range_ui", "step_max_ps", "step_min_ps"):
        print("%s = %.4f" % (name, result[name]))
    print("direction = %d" % result["direction"])
    for code in DUTY_CODES:
        for side in ("p", "n"):
            print("duty_pct_%s_%d = %.2f" % (side, code, duty[side, code]))
    print("duty_error_ps = %.2f" % duty_error)
    print("supply_ma = %.4f" % (-supply * 1e3))
    print("cpu_s = %.1f" % ngspice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waves.WaveformError) as error:
        print("phase: %s" % error, file=sys.stderr)
        sys.exit(1)
