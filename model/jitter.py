# ==============================================================================
# jitter.py                 jitter tolerance runs of the model
# ==============================================================================

import dataclasses
import math

import numpy as np

from model import ber, dac
from model.link import Link, PARK_CODE, RETIME_PERIODS, UI_PS
from model.loop import Calibration, PhaseLoop

ACQUIRE_UPDATES = 600          # clk_word updates before the loop centres
CENTRE_UPDATES  = 200
HUNT_UPDATES    = 400          # locked, no sinusoidal jitter
MEASURE_UPDATES = 2500         # with sinusoidal jitter, 16 periods of 1 MHz
START_PHASES    = 8
HOLD_CODES      = 1            # lock code within this of the parked one
GUARD_UI        = 0.4


class JitterError(ValueError):
    pass


@dataclasses.dataclass
class Run:
    estimate:       ber.Estimate
    offset_ps:      float
    sj_phase:       float
    start_code:     int
    lock_code:      int
    lock_ps:        float
    code_min:       int
    code_max:       int
    phase_min_ps:   float
    phase_max_ps:   float
    peak_error_ps:  float
    slips:          int
    lost_or_repeated: int
    value_errors:   int
    hunting_ps:     float
    plain_ps:       float


def _start(params, ctle_code, latency_words, gain, channel, offset_ps, rj_ps, start_code, seed,
           spread, falling_only):
    link = Link(params, channel=channel, rj_ps=rj_ps, offset_ps=offset_ps, seed=seed,
                dll_locked=True, spread=spread)
    link.set_codes(ctle_code, start_code)

    # The link's history holds PARK_CODE. Its first words are skipped so that
    # the loop finds its bit boundary at the start code.
    if start_code != PARK_CODE:
        for _ in range(RETIME_PERIODS + 1):
            link.next_word()
    loop = PhaseLoop(link, latency_words, gain, ctle_code, start_code, falling_only=falling_only)
    return link, loop


def _sj_ps(link, time):
    if not link.sj_ps:
        return 0.0
    return link.sj_ps * math.sin(link.sj_rad_per_ps * max(time - link.sj_on_ps, 0.0) + link.sj_phase)


def run(params, ctle_code, latency_words, gain, channel="host15", offset_ps=0.0, sj_phase=0.0,
        rj_ps=10.0, sj_ui_pp=0.5, sj_hz=1e6, start_code=PARK_CODE, seed=1, centre=True,
        measure_updates=MEASURE_UPDATES, spread=None, falling_only=False):
    """Lock, centre, hunt, then apply sinusoidal jitter and estimate the error rate."""
    link, loop = _start(params, ctle_code, latency_words, gain, channel, offset_ps, rj_ps,
                        start_code, seed, spread, falling_only)
    loop.run(ACQUIRE_UPDATES)
    if centre:
        loop.centre()
    loop.run(CENTRE_UPDATES)

    # Hunting of the locked loop
    first = len(link.c0_ps)
    codes_from = len(link.codes)
    loop.run(HUNT_UPDATES)
    c0 = np.asarray(link.c0_ps[first:])
    hunting = float(np.ptp(c0) / 2)
    lock_ps = float(np.mean(c0))
    lock_code = int(np.median([code for _, code in link.codes[codes_from:]]))

    # Sinusoidal jitter once locked; picks from one loop latency on
    link.set_jitter(sj_ui_pp, sj_hz, sj_phase)
    slips_before = loop.slips
    calibration = loop.calibration
    settle = int(math.ceil(latency_words)) + 1
    phases, errors = [], [calibration.low + loop.phase * calibration.step_ps - lock_ps]
    for update in range(settle + measure_updates):
        if update == settle:
            first_pick, codes_from = len(loop.picks), len(link.codes)
        loop.step()

        # Commanded phase against the data's own shift, as the slip test sees
        # it. The error is kept up to the first slip, which moves the phase
        # by one UI on purpose.
        phase_ps = calibration.low + loop.phase * calibration.step_ps - lock_ps
        if update >= settle:
            phases.append(phase_ps)
        if loop.slips == slips_before:
            errors.append(phase_ps - _sj_ps(link, link.sample_times[-1][-1]))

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
    return Run(estimate=estimate, offset_ps=offset_ps, sj_phase=sj_phase, start_code=int(start_code),
               lock_code=lock_code, lock_ps=lock_ps, code_min=min(codes), code_max=max(codes),
               phase_min_ps=float(min(phases)), phase_max_ps=float(max(phases)),
               peak_error_ps=float(np.max(np.abs(errors))), slips=slips, lost_or_repeated=lost,
               value_errors=value_errors, hunting_ps=hunting, plain_ps=float(min(plain)))


def start_phases(count=START_PHASES):
    """Data offsets over one UI; the sinusoidal jitter starts rising and falling in turn."""
    return [(k * UI_PS / count, math.pi * (k % 2)) for k in range(count)]


# ------------------------------------------------------------------------------
# Parked runs
# ------------------------------------------------------------------------------

def loop_ends_ps(params):
    """Clock delays (ps) at which the loop slips, low end first."""
    calibration = Calibration(dac.law(params))
    return calibration.low, calibration.low + calibration.span_samples() * calibration.step_ps


def parked_codes(params, guard_ui=GUARD_UI):
    """Steepest and flattest DAC codes at least guard_ui inside the loop's own range."""
    delays = np.asarray(dac.law(params), dtype=float)
    low, high = loop_ends_ps(params)
    low, high = low + guard_ui * UI_PS, high - guard_ui * UI_PS
    inside = [code for code in range(delays.size - 1)
              if low <= delays[code] <= high and low <= delays[code + 1] <= high]
    if not inside:
        raise JitterError("no code lies %.2f UI inside the loop's range" % guard_ui)
    steps = np.abs(np.diff(delays))
    return max(inside, key=lambda c: steps[c]), min(inside, key=lambda c: steps[c])


def parked_offset_ps(params, ctle_code, latency_words, gain, code, channel="host15", rj_ps=10.0,
                     seed=1, spread=None, falling_only=False):
    """Data offset (ps) that puts a stable point of the loop on code.

    The loop settles where the data's own alignment puts it, so a lock with
    no offset is measured and the offset is that point's distance from the
    code. A data shift of x moves every stable point by x.
    """
    link, loop = _start(params, ctle_code, latency_words, gain, channel, 0.0, rj_ps, code, seed,
                        spread, falling_only)
    loop.run(ACQUIRE_UPDATES)
    first = len(link.c0_ps)
    loop.run(CENTRE_UPDATES)
    if loop.slips:
        raise JitterError("the loop slipped while it locked from code %d" % code)
    return float(link.dac[code] - np.mean(link.c0_ps[first:]))


def require_held(result):
    """Fail a parked run that locked away from its code or never swung through it."""
    if abs(result.lock_code - result.start_code) > HOLD_CODES:
        raise JitterError("parked run at code %d locked at code %d"
                          % (result.start_code, result.lock_code))
    if not result.code_min <= result.start_code <= result.code_max:
        raise JitterError("parked run at code %d held codes %d to %d"
                          % (result.start_code, result.code_min, result.code_max))
    return result


def parked(params, ctle_code, latency_words, gain, code, channel="host15", rj_ps=10.0,
           sj_ui_pp=0.5, sj_hz=1e6, seed=1, measure_updates=MEASURE_UPDATES, spread=None,
           falling_only=False):
    """Jitter run with the loop locked at code, checked to hold it."""
    offset = parked_offset_ps(params, ctle_code, latency_words, gain, code, channel=channel,
                              rj_ps=rj_ps, seed=seed, spread=spread, falling_only=falling_only)
    result = run(params, ctle_code, latency_words, gain, channel=channel, offset_ps=offset,
                 rj_ps=rj_ps, sj_ui_pp=sj_ui_pp, sj_hz=sj_hz, start_code=code, seed=seed,
                 centre=False, measure_updates=measure_updates, spread=spread,
                 falling_only=falling_only)
    return require_held(result)
