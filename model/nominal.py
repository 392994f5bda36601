# ==============================================================================
# nominal.py                nominal block parameters from the first cut
# ==============================================================================

import argparse
import sys

import numpy as np

from model.params import Params

SOURCE = ("nominal: written by `python -m model.nominal` from the first-cut schematic figures "
          "at the typical corner given in the README and the design documents (steps bench, "
          "phase bench, flop and DLL entries of the design failures, CTLE boost at ss); "
          "the CTLE table is a two-stage zero-pole model sized to those boosts, not a "
          "simulation")

# ------------------------------------------------------------------------------
# First-cut figures
# ------------------------------------------------------------------------------

CTLE_DEGENERATION = 330.0          # ohm, at code 7 the zero sits near 135 MHz
CTLE_CAP_PF       = (0.1, 0.5)     # fixed part and one code unit
CTLE_RATIO        = 2.6            # 1 + gm Rs / 2 of each stage
CTLE_OUTPUT_HZ    = 3.0e9
CTLE_GAIN         = 2.6            # high-frequency gain of each stage
STEP_PS           = 201.3          # span 3.221 ns at tt
DAC_UNITS         = 105            # DAC offset in units
DAC_RANGE_PS      = 1557.6         # 1.947 UI at tt
DAC_FIXED_PS      = 500.0


def ctle_table():
    freq = np.geomspace(1e6, 20e9, 88)
    s = 2j * np.pi * freq
    gains, phases = [], []
    for code in range(8):
        cap = (CTLE_CAP_PF[0] + code * CTLE_CAP_PF[1]) * 1e-12
        zero = 1 / (CTLE_DEGENERATION * cap)
        stage = (CTLE_GAIN / CTLE_RATIO * (1 + s / zero)
                 / (1 + s / (zero * CTLE_RATIO)) / (1 + s / (2 * np.pi * CTLE_OUTPUT_HZ)))
        response = stage ** 2
        gains.append(np.round(20 * np.log10(np.abs(response)), 4).tolist())
        phases.append(np.round(np.degrees(np.unwrap(np.angle(response))), 3).tolist())
    return freq.round(1).tolist(), gains, phases


def dac_law(range_ps=DAC_RANGE_PS):
    if not range_ps > 0:
        raise ValueError("a DAC range of %r ps" % (range_ps,))
    scale = range_ps / (1 / DAC_UNITS - 1 / (DAC_UNITS + 63))
    return [round(DAC_FIXED_PS + scale / (DAC_UNITS + code), 2) for code in range(64)]


def tree():
    freq, gains, phases = ctle_table()
    inner = [STEP_PS] * 15
    return {
        "source": SOURCE,
        "corner": "tt",
        "ctle": {"freq_hz": freq, "gain_db": gains, "phase_deg": phases},
        "limiter": {"gain": 30.0, "delay_ps": 120.0, "swing_v": 1.2},
        "steps_ps": inner + [round(3200.0 - sum(inner), 3)],
        "dac": {"delay_ps": dac_law(), "settle_ps": 800.0},
        "flop": {"rise": {"setup_ps": -5.0, "hold_ps": 15.0},
                 "fall": {"setup_ps": 50.0, "hold_ps": -40.0}},
        "dll": {
            "vctl_v": [0.3, 0.45, 0.6, 0.75, 0.9],
            "delay_ps": [5600.0, 5800.0, 6150.0, 6750.0, 7700.0],
            "pump_vctl_v": [0.3, 0.6, 0.9],
            "pump_up_ua": [21.0, 20.0, 19.0],
            "pump_dn_ua": [19.5, 20.0, 20.6],
            "filter_pf": 10.0,
            "start_v": 0.0,
            "reset_ua": 6.75,
            "lock_acquire_ps": 30.0,
            "lock_release_ps": 60.0,
        },
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.nominal")
    parser.add_argument("output", help="JSON file to write")
    arguments = parser.parse_args(argv)
    params = Params.from_dict(tree())
    params.save(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
