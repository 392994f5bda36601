# ==============================================================================
# lock.py                   DLL lock detector decks and measurements
# ==============================================================================

import numpy as np

from ormatch import deck_parts, ngspice, waves

PERIOD = 3.2e-9
SOURCE_EDGE = 60e-12
START = 0.5e-9
TIME_STEP = 50e-12
LOGIC_WIRE = 20e-15

# A window test unlocks in the first period (c16 a quarter period early), then
# runs the offset under test (acquire) or two clean periods and then the
# offset (hold). A comparison at c0 edge m is registered at edge m + 1 and
# read before edge m + 2.
UNLOCK = -PERIOD / 4
ACQUIRE_PERIODS = 4
HOLD_CLEAN = 2
HOLD_PERIODS = 7

HOLD_STEPS = 3
QUARTER_STEPS = 5
FILLED = 4
ACQUIRE_SCAN = np.arange(10e-12, 75e-12, 4e-12)
HOLD_RANGE = (200e-12, 1000e-12)
QUARTER_RANGE = (0.0, 400e-12)


class LockError(waves.WaveformError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def pulses(rises, vdd, width=PERIOD / 2):
    """PWL of positive pulses of the given width at each mid-rail rise time, and its inverse."""
    points = [(0.0, 0.0)]
    for rise in rises:
        start = rise - SOURCE_EDGE / 2
        if start <= points[-1][0]:
            raise LockError("source edges overlap at %.4g s" % rise)
        points += [(start, 0.0), (start + SOURCE_EDGE, vdd),
                   (start + width, vdd), (start + width + SOURCE_EDGE, 0.0)]
    invert = [(time, vdd - value) for time, value in points]
    text = lambda items: "pwl(%s)" % " ".join("%.5g %.5g" % item for item in items)
    return text(points), text(invert)


BODY = """
%(stim_inv)s

* supplies and bias at the start point: 20 uA into iref with a 1 Mohm shunt
%(bias)s

* c0, c4 and c16 from their own sources, each through kit inverters and a cell
%(sources)s

* detector, and the logic's synchroniser input behind a route
xlock c0 c4 c16 lock vdd 0 dll_lock
xsync lock vss sync vdd 0 tspc_flop
cw_lock lock 0 %(wire)s

%(run)s
"""

PROBES = ["v(c0)", "v(c4)", "v(c16)", "v(lock)"]

TAP = """
vs_%(tap)s_p s_%(tap)s_p 0 %(inverse)s
vs_%(tap)s_n s_%(tap)s_n 0 %(direct)s
xi_%(tap)s_p s_%(tap)s_p i_%(tap)s_p vdd 0 stim_inv
xi_%(tap)s_n s_%(tap)s_n i_%(tap)s_n vdd 0 stim_inv
xcell_%(tap)s i_%(tap)s_p i_%(tap)s_n %(tap)s %(tap)s_n vbn vbp vdd 0 delay_cell
xnext_%(tap)s %(tap)s %(tap)s_n next_%(tap)s_p next_%(tap)s_n vbn vbp vdd 0 delay_cell
"""


def edges(periods, phase=None, chain=None, quarter=None):
    """Rise times of the c0, c4 and c16 sources for a run of periods.

    phase(n) shifts c0 edge n, chain(n) is the delay from c0 edge n to the
    c16 edge it makes and quarter(n) that to its c4 edge; a chain locked at
    two periods has chain 2 T and quarter T / 2. The chain is taken as full
    at the start, so c16 and c4 edges of the c0 edges before the first are
    in the run too.
    """
    phase = phase or (lambda n: 0.0)
    chain = chain or (lambda n: 2 * PERIOD)
    quarter = quarter or (lambda n: PERIOD / 2)
    c0_at = lambda n: START + n * PERIOD + phase(max(n, 0))
    stop = c0_at(periods - 1) + PERIOD
    c0 = np.array([c0_at(n) for n in range(periods)])
    c4 = np.array([c0_at(n) + quarter(n) for n in range(-FILLED, periods)])
    c16 = np.array([c0_at(n) + chain(n) for n in range(-FILLED, periods)])
    keep = lambda rises: rises[(rises > SOURCE_EDGE) & (rises < stop - PERIOD / 2)]
    return c0, keep(c4), keep(c16), stop


def lock_deck(bench, name, c0, c4, c16, stop):
    sources = []
    for tap, rises in (("c0", c0), ("c4", c4), ("c16", c16)):
        direct, inverse = pulses(rises, bench.vdd)
        sources.append(TAP % dict(tap=tap, direct=direct, inverse=inverse))
    body = BODY % dict(stim_inv=deck_parts.stim_inv(), bias=deck_parts.chain_bias("0"),
                       sources="\n".join(sources), wire="%gf" % (LOGIC_WIRE * 1e15),
                       run=deck_parts.transient("%g" % TIME_STEP, "%g" % stop, name, PROBES))
    return bench.deck(name + ".sp", "lock bench: %s" % name, body)


# ------------------------------------------------------------------------------
# Reading the detector
# ------------------------------------------------------------------------------

def lock_by_period(time, c0, lock, vdd, skip=PERIOD / 4):
    """lock just before each rising c0 edge, from the second edge on, as 0 or 1.

    The output register is clocked by c0, so lock is read where it has had
    most of a period to settle. A level between 20 % and 80 % of vdd at a
    reading fails.
    """
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise LockError("vdd is not a number")
    if not vdd > 0:
        raise LockError("vdd must be positive")
    clock = waves.crossings(time, c0, vdd / 2, "rising")
    time, lock = waves.checked(time, lock)
    if clock.size < 2:
        raise LockError("fewer than two c0 edges")
    readings = []
    for edge in clock[1:]:
        level = float(np.interp(edge - skip, time, lock))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise LockError("lock is at %.3f V before the c0 edge at %.4g s" % (level, edge))
        readings.append(1 if level >= 0.8 * vdd else 0)
    return np.array(readings, dtype=int)


def pin_offsets(time, c0, c16, vdd):
    """c16 less c0 at the detector pins, the nearest c16 rise to each c0 rise."""
    first = waves.crossings(time, c0, vdd / 2, "rising")
    second = waves.crossings(time, c16, vdd / 2, "rising")
    if first.size == 0 or second.size == 0:
        raise LockError("c0 or c16 never rises")
    return np.array([second[np.argmin(np.abs(second - edge))] - edge for edge in first])


def run(bench, name, c0, c4, c16, stop):
    """lock readings by period and the c16 offset at the pins at each c0 edge."""
    ngspice.run(lock_deck(bench, name, c0, c4, c16, stop))
    wave = ngspice.read_wrdata(bench.folder / (name + ".dat"), PROBES)
    readings = lock_by_period(wave["time"], wave["v(c0)"], wave["v(lock)"], bench.vdd)
    return readings, pin_offsets(wave["time"], wave["v(c0)"], wave["v(c16)"], bench.vdd)


def bisect(locked, low, high, steps):
    """Largest source offset for which locked(offset) holds, between low and high.

    locked returns whether the detector locked and the pin offset of the
    comparison. locked(low) must hold and locked(high) must not, so a window
    that never closes or never opens fails. The result is the pin offset of
    the last locked probe and of the first one that did not lock.
    """
    passed, offset_low = locked(low)
    if not passed:
        raise LockError("the detector does not lock at %.4g s" % low)
    failed, offset_high = locked(high)
    if failed:
        raise LockError("the detector still locks at %.4g s" % high)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        passed, offset = locked(middle)
        if passed:
            low, offset_low = middle, offset
        else:
            high, offset_high = middle, offset
    return offset_low, offset_high


# ------------------------------------------------------------------------------
# Bench cases
# ------------------------------------------------------------------------------

def scan(probe, offsets):
    """Largest pin offset that locked, the smallest that did not, and the misses below it.

    The window is scanned and not bisected, because a TSPC check can capture
    a late edge again beyond its first miss, so the window need not be one
    interval.
    """
    locked, missed = [], []
    for offset in offsets:
        passed, pin = probe(offset)
        (locked if passed else missed).append(pin)
    if not locked:
        raise LockError("the detector never locks in the scan")
    edge = max(locked)
    beyond = [pin for pin in missed if pin > edge]
    if not beyond:
        raise LockError("the detector still locks at the end of the scan")
    return edge, min(beyond), sum(1 for pin in missed if pin < edge)


def acquire_window(bench, sign, counter):
    """Largest c16 offset of one sign from which the detector asserts, by a scan."""
    def locked(offset):
        counter[0] += 1
        chain = lambda n: 2 * PERIOD + (UNLOCK if n < 1 else sign * offset)
        c0, c4, c16, stop = edges(ACQUIRE_PERIODS, chain=lambda n: chain(n + 2))
        readings, offsets = run(bench, "acquire%02d" % counter[0], c0, c4, c16, stop)
        if readings[0]:
            raise LockError("the detector did not unlock with c16 a quarter period early")
        return bool(readings[-1]), abs(offsets[1])
    return scan(locked, ACQUIRE_SCAN)


def hold_window(bench, sign, counter):
    """Largest c16 offset of one sign that the detector holds once locked."""
    def locked(offset):
        counter[0] += 1
        def chain(n):
            if n < 1:
                return 2 * PERIOD + UNLOCK
            return 2 * PERIOD + (sign * offset if n > HOLD_CLEAN else 0.0)
        c0, c4, c16, stop = edges(HOLD_PERIODS, chain=lambda n: chain(n + 2))
        readings, offsets = run(bench, "hold%02d" % counter[0], c0, c4, c16, stop)
        if readings[0] or not readings[HOLD_CLEAN]:
            raise LockError("the detector did not unlock and then assert from a clean lock")
        return bool(np.all(readings[HOLD_CLEAN:])), abs(offsets[HOLD_CLEAN + 1])
    low, _ = bisect(locked, HOLD_RANGE[0], HOLD_RANGE[1], HOLD_STEPS)
    return low


def quarter_window(bench, sign, counter):
    """Largest c4 offset of one sign from half a period after c0 at which the detector asserts.

    c16 is on c0 throughout; the first period unlocks with c16 a quarter
    period early. The offset is that of the sources, since c4 is compared
    with the falling edge of c0.
    """
    def locked(offset):
        counter[0] += 1
        chain = lambda n: 2 * PERIOD + (UNLOCK if n < 1 else 0.0)
        quarter = lambda n: PERIOD / 2 + sign * offset
        c0, c4, c16, stop = edges(ACQUIRE_PERIODS, chain=lambda n: chain(n + 2), quarter=quarter)
        readings, _ = run(bench, "quarter%02d" % counter[0], c0, c4, c16, stop)
        if readings[0]:
            raise LockError("the detector did not unlock with c16 a quarter period early")
        return bool(readings[-1]), offset
    low, _ = bisect(locked, QUARTER_RANGE[0], QUARTER_RANGE[1], QUARTER_STEPS)
    return low


HARMONICS = (1, 3, 4)
HARMONIC_PERIODS = 6
RAMP_FROM = 6
RAMP_PERIODS = 16
RAMP_STEP = 100e-12
RAMP_GAP = 6
RAMP_TAIL = 4


def harmonics(bench, counter):
    """Readings of lock after the first when the chain holds one, three or four periods."""
    results = {}
    for count in HARMONICS:
        counter[0] += 1
        c0, c4, c16, stop = edges(HARMONIC_PERIODS, chain=lambda n: count * PERIOD,
                                  quarter=lambda n: count * PERIOD / 4)
        readings, _ = run(bench, "harmonic%d" % count, c0, c4, c16, stop)
        results[count] = int(np.sum(readings[1:]))
    return results


def ramp_phase(n):
    """c0 phase of a slip one way and back: 100 ps a period for sixteen periods each."""
    up = min(max(n - RAMP_FROM, 0), RAMP_PERIODS)
    down = min(max(n - RAMP_FROM - RAMP_PERIODS - RAMP_GAP, 0), RAMP_PERIODS)
    return RAMP_STEP * (up - down)


def slip(bench, counter):
    """lock readings from an unlocked start through both ramps, the chain fixed at two periods.

    With the chain fixed, c16 lies 200 ps from c0 for the whole of each ramp,
    which a closed DLL would start to correct.
    """
    counter[0] += 1
    periods = RAMP_FROM + 2 * RAMP_PERIODS + RAMP_GAP + RAMP_TAIL
    chain = lambda n: 2 * PERIOD + (UNLOCK if n + 2 < 1 else 0.0)
    c0, c4, c16, stop = edges(periods, phase=ramp_phase, chain=chain)
    readings, offsets = run(bench, "slip", c0, c4, c16, stop)
    return readings, offsets


def slip_figures(readings):
    """First reading of lock and the readings of 0 after it."""
    readings = np.asarray(readings)
    found = np.flatnonzero(readings == 1)
    if found.size == 0:
        raise LockError("the detector never asserts")
    first = int(found[0])
    return first, int(np.count_nonzero(readings[first:] == 0))
