# ==============================================================================
# jitter.py                 jitter tolerance runs of the model
# ==============================================================================

import dataclasses
import math

import numpy as np

from model import ber, dac
from model.link import Link, UI_PS
from model.loop import PhaseLoop

ACQUIRE_UPDATES = 600          # clk_word updates before the loop centres
CENTRE_UPDATES  = 200
HUNT_UPDATES    = 400          # locked, no sinusoidal jitter
MEASURE_UPDATES = 2500         # with sinusoidal jitter, 16 periods of 1 MHz
START_PHASES    = 8


@dataclasses.dataclass
class Run:
    estimate:       ber.Estimate
    offset_ps:      float
    sj_phase:       float
    code_min:       int
    code_max:       int
    slips:          int
    lost_or_repeated: int
    value_errors:   int
    hunting_ps:     float
    plain_ps:       float


def run(params, ctle_code, latency_words, gain, channel="host15", offset_ps=0.0, sj_phase=0.0,
        rj_ps=10.0, sj_ui_pp=0.5, sj_hz=1e6, start_code=32, seed=1, centre=True,
        measure_updates=MEASURE_UPDATES, spread=None, falling_only=False):
    """Lock, centre, hunt, then apply sinusoidal jitter and estimate the error rate."""
    link = Link(params, channel=channel, rj_ps=rj_ps, offset_ps=offset_ps, seed=seed,
                dll_locked=True, spread=spread)
    link.set_codes(ctle_code, start_code)
    loop = PhaseLoop(link, latency_words, gain, ctle_code, start_code, falling_only=falling_only)
    loop.run(ACQUIRE_UPDATES)
    if centre:
        loop.centre()
    loop.run(CENTRE_UPDATES)

    # Hunting of the locked loop
    first = len(link.c0_ps)
    loop.run(HUNT_UPDATES)
    c0 = np.asarray(link.c0_ps[first:])
    hunting = float(np.ptp(c0) / 2)

    # Sinusoidal jitter once locked; picks from one loop latency on
    link.set_jitter(sj_ui_pp, sj_hz, sj_phase)
    slips_before = loop.slips
    loop.run(int(math.ceil(latency_words)) + 1)
    first_pick = len(loop.picks)
    codes_from = len(link.codes)
    loop.run(measure_updates)

    early, late, plain, indices, value_errors = [], [], [], [], 0
    for word, sample, value in loop.recovered(first_pick)[:-2]:
        margin = link.margins(word, sample)
        early.append(margin[0])
        late.append(margin[1])
        plain.append(margin[2])
        index = link.bit_at(word, sample)
        indices.append(index)
        value_errors += int(value != link.sent(index))
    steps = np.diff(indices)
    lost = int(np.sum(np.abs(steps - 1)))
    codes = [code for _, code in link.codes[codes_from:]]
    # A slip in LOCKED counts as an error even when the Python loop keeps
    # every bit through it, because the logic's own slip is not simulated here.
    slips = loop.slips - slips_before
    estimate = ber.estimate(early, late, rj_ps, lost + slips)
    return Run(estimate=estimate, offset_ps=offset_ps, sj_phase=sj_phase, code_min=min(codes),
               code_max=max(codes), slips=slips, lost_or_repeated=lost,
               value_errors=value_errors, hunting_ps=hunting, plain_ps=float(min(plain)))


def start_phases(count=START_PHASES):
    """Data offsets over one UI; the sinusoidal jitter starts rising and falling in turn."""
    return [(k * UI_PS / count, math.pi * (k % 2)) for k in range(count)]


def parked_codes(params, guard_ui=0.4):
    """Steepest and flattest DAC codes at least guard_ui from either end of the range."""
    delays = np.asarray(dac.law(params), dtype=float)
    low, high = delays.min(), delays.max()
    inside = [code for code in range(delays.size - 1)
              if low + guard_ui * UI_PS <= delays[code] <= high - guard_ui * UI_PS
              and low + guard_ui * UI_PS <= delays[code + 1] <= high - guard_ui * UI_PS]
    if not inside:
        raise ValueError("no code lies %.2f UI inside the range" % guard_ui)
    steps = np.abs(np.diff(delays))
    return max(inside, key=lambda c: steps[c]), min(inside, key=lambda c: steps[c])
