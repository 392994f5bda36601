# ==============================================================================
# lane_measure.py            lane figures from waveforms and words
# ==============================================================================
"""PRBS7, eye, bit recovery, energy and sampling margin of the lane."""

import dataclasses

import numpy as np

from ormatch.waves import WaveformError, crossings

UI              = 800e-12
PERIOD          = 3.2e-9
SAMPLES_PER_BIT = 4
WORD_SAMPLES    = 16


class MeasurementError(WaveformError):
    pass


class EyeClosed(MeasurementError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _series(name, values, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("%s is not numeric" % name)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError("%s must be a non-empty 1-D array" % name)
    if length is not None and array.size != length:
        raise MeasurementError("%s has %d points against %d" % (name, array.size, length))
    if not np.all(np.isfinite(array)):
        raise MeasurementError("%s holds NaN or inf" % name)
    return array


def _time(name, values, minimum=2):
    time = _series(name, values)
    if time.size < minimum:
        raise MeasurementError("%s has %d points, fewer than %d" % (name, time.size, minimum))
    if np.any(np.diff(time) < 0):
        raise MeasurementError("%s runs backwards" % name)
    return time


def _waveform(time, signals):
    """Checked time and signals with repeated time points merged."""
    time = _time("time", time)
    arrays = {name: _series(str(name), values, time.size) for name, values in signals.items()}

    # wrdata prints time to a fixed number of digits, so two close points of a
    # long run can carry one time stamp. The first of them is kept.
    keep = np.concatenate(([True], np.diff(time) > 0))
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("time holds fewer than two distinct points")
    return time[keep], {name: array[keep] for name, array in arrays.items()}


def _bits(name, values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError("%s must be a non-empty 1-D array" % name)
    if not np.all((array == 0) | (array == 1)):
        raise MeasurementError("%s holds values other than 0 and 1" % name)
    return array.astype(np.uint8)


def _number(name, value, low=None, strict=True):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError("%s is not a number" % name)
    if not np.isfinite(value):
        raise MeasurementError("%s is not finite" % name)
    if low is not None and (value <= low if strict else value < low):
        raise MeasurementError("%s = %g is out of range" % (name, value))
    return value


# ------------------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    """count bits of PRBS7 (x^7 + x^6 + 1) from a 7-bit nonzero seed, newest state bit in bit 0."""
    if int(count) != count or count < 1:
        raise MeasurementError("count must be a positive integer")
    if int(seed) != seed or not 0 < seed < 128:
        raise MeasurementError("seed must be 1 to 127")
    state = int(seed)
    bits = np.empty(int(count), dtype=np.uint8)
    for n in range(bits.size):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[n] = new
    return bits


def check_prbs7(bits, inverted=False):
    """Self-synchronising PRBS7 check of a bit stream (0/1); returns (errors, bits checked)."""
    stream = _bits("bits", bits)
    if stream.size < 8:
        raise MeasurementError("a PRBS7 check needs at least 8 bits")
    if inverted:
        stream = 1 - stream

    # Prediction from the last seven bits
    predicted = stream[1:-6] ^ stream[:-7]
    errors = predicted != stream[7:]

    # PRBS7 never holds seven zeros, and a dead line would check clean through
    # them, so every bit predicted from that state counts as an error.
    window = np.lib.stride_tricks.sliding_window_view(stream[:-1], 7)
    errors |= ~window.any(axis=1)
    return int(np.count_nonzero(errors)), int(errors.size)


# ------------------------------------------------------------------------------
# Crossings and words
# ------------------------------------------------------------------------------



def read_words(time, clock, taps, vdd, before=50e-12, start=None):
    """Words (n x 16, sample 0 first) read before (s) each rising clk_rt edge after start (s); time (s), clock and taps (V), vdd (V)."""
    vdd = _number("vdd", vdd, 0.0)
    before = _number("before", before, 0.0, strict=False)
    if len(taps) != WORD_SAMPLES:
        raise MeasurementError("a word needs %d taps, not %d" % (WORD_SAMPLES, len(taps)))
    named = {"word%d" % bit: tap for bit, tap in enumerate(taps)}
    time, signals = _waveform(time, dict(named, clock=clock))
    clock = signals["clock"]
    levels = [signals["word%d" % bit] for bit in range(WORD_SAMPLES)]

    # Rising clk_rt edges
    first = time[0] + before
    if start is not None:
        first = max(first, _number("start", start))
    edges = crossings(time, clock, vdd / 2, "rising")
    edges = edges[edges >= first]
    if edges.size == 0:
        raise MeasurementError("no rising clk_rt edge after %.3f ns" % (first * 1e9))

    # Levels ahead of each edge
    values = np.array([np.interp(edges - before, time, level) for level in levels]).T
    undefined = (values > 0.3 * vdd) & (values < 0.7 * vdd)
    if np.any(undefined):
        row, bit = np.argwhere(undefined)[0]
        raise MeasurementError("word%d reads %.3f V at %.3f ns, neither low nor high"
                               % (bit, values[row, bit], (edges[row] - before) * 1e9))
    return (values > vdd / 2).astype(np.uint8), edges


# ------------------------------------------------------------------------------
# Eye at the CTLE output
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Eye:
    height_mv:     float
    width_ui:      float
    best_phase_ui: float
    centre_ui:     float
    delay:         float
    ui:            float
    phases:        np.ndarray
    folded:        np.ndarray
    labels:        np.ndarray
    indices:       np.ndarray

    @property
    def open(self):
        return self.width_ui > 0 and self.height_mv > 0


def _find_delay(time, voltage, bits, start, first, ui=UI, max_delay=32 * UI):
    """Delay (s) from start (s) that best aligns voltage (V) from first (s) on with the NRZ of bits."""
    # Received signal on a uniform grid
    step = ui / 16
    count = int((time[-1] - first) / step) + 1
    if count < 32:
        raise MeasurementError("the waveform after the settling time is too short")
    received = np.interp(first + step * np.arange(count), time, voltage)
    received = received - received.mean()
    if np.ptp(received) <= 0:
        raise MeasurementError("the waveform is flat")

    # Sent NRZ over every lag
    lags = int(round(max_delay / step))
    reference_time = first + step * (np.arange(count + lags) - lags)
    index = np.floor((reference_time - start) / ui).astype(int)
    inside = (index >= 0) & (index < bits.size)
    reference = np.where(inside, 2.0 * bits[np.clip(index, 0, bits.size - 1)] - 1.0, 0.0)

    score = np.correlate(reference, received, "valid")
    best = int(np.argmax(score))
    if score[best] <= 0:
        raise MeasurementError("the bits sent are not found in the waveform")
    return (lags - best) * step


def _widest_run(phases, opening):
    """Width and centre (s) of the widest phase range where opening > 0, edges interpolated."""
    inside = opening > 0
    if not inside.any():
        return 0.0, None
    if inside[0] or inside[-1]:
        raise MeasurementError("the eye runs past the folded range, so the delay is wrong")
    change = np.flatnonzero(np.diff(inside.astype(int)))
    best = (0.0, None)
    for rise, fall in zip(change[::2], change[1::2]):
        left = phases[rise] - opening[rise] * (phases[rise + 1] - phases[rise]) \
            / (opening[rise + 1] - opening[rise])
        right = phases[fall] - opening[fall] * (phases[fall + 1] - phases[fall]) \
            / (opening[fall + 1] - opening[fall])
        if right - left > best[0]:
            best = (right - left, 0.5 * (left + right))
    return best


def measure_eye(time, voltage, bits, start, settle, ui=UI, delay=None, max_delay=32 * UI,
                points=128, min_bits=32):
    """Eye of a differential voltage (V) against time (s) for bits sent from start (s), folded after settle (s)."""
    time, signals = _waveform(time, {"voltage": voltage})
    voltage = signals["voltage"]
    sent = _bits("bits", bits)
    ui = _number("ui", ui, 0.0)
    start = _number("start", start)
    settle = _number("settle", settle, 0.0, strict=False)
    if int(points) != points or points < 16:
        raise MeasurementError("points must be an integer of at least 16")
    points = int(points)

    # Delay of channel and receiver
    first = start + settle
    if first >= time[-1]:
        raise MeasurementError("the settling time runs past the waveform")
    if delay is None:
        delay = _find_delay(time, voltage, sent, start, first, ui, max_delay)
    delay = _number("delay", delay)
    base = start + delay

    # The fold spans three UI to keep the whole eye when the delay found is off
    # by up to one UI.
    phases = np.arange(-points, 2 * points) * (ui / points)
    index = np.arange(sent.size)
    bit_start = base + index * ui
    index = index[(bit_start + phases[0] >= first) & (bit_start + phases[-1] <= time[-1])]
    if index.size < min_bits:
        raise MeasurementError("only %d bits can be folded, fewer than %d" % (index.size, min_bits))
    labels = sent[index]
    if labels.all() or not labels.any():
        raise MeasurementError("the folded bits are all equal")
    folded = np.interp(base + index[:, None] * ui + phases[None, :], time, voltage)

    # Opening at every phase
    ones = folded[labels == 1].min(axis=0)
    zeros = folded[labels == 0].max(axis=0)
    height = ones - zeros
    best = int(np.argmax(height))
    width, centre = _widest_run(phases, np.minimum(ones, -zeros))
    if centre is None:
        centre = phases[best]
    return Eye(height_mv=float(height[best] * 1e3), width_ui=float(width / ui),
               best_phase_ui=float(phases[best] / ui), centre_ui=float(centre / ui),
               delay=float(delay), ui=ui, phases=phases, folded=folded, labels=labels,
               indices=index)


def eye_height_mv(time, voltage, bits, start, settle, **options):
    """Vertical opening (mV) at the best phase, zero or negative when closed; arguments as measure_eye."""
    return measure_eye(time, voltage, bits, start, settle, **options).height_mv


def eye_width_ui(time, voltage, bits, start, settle, **options):
    """Horizontal opening (UI) at the zero threshold; raises EyeClosed when no phase is open."""
    eye = measure_eye(time, voltage, bits, start, settle, **options)
    if eye.width_ui <= 0:
        raise EyeClosed("the eye is closed (height %.1f mV)" % eye.height_mv)
    return eye.width_ui


def inner_width_ui(eye, opening_v):
    """Horizontal opening (UI) where every one stays above +opening_v/2 and every zero below -opening_v/2."""
    opening_v = _number("opening", opening_v, 0.0, strict=False)
    ones = eye.folded[eye.labels == 1].min(axis=0)
    zeros = eye.folded[eye.labels == 0].max(axis=0)
    width, _ = _widest_run(eye.phases, np.minimum(ones, -zeros) - opening_v / 2)
    return float(width / eye.ui)


def write_eye_png(eye, path, title="CTLE output"):
    """Small PNG of a measured eye, two UI wide, centred on its opening."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    phase = eye.phases / eye.ui - eye.centre_ui
    window = np.abs(phase) <= 1.0

    # Traces by level sent
    figure = Figure(figsize=(4.0, 3.0), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    for level, colour in ((1, "tab:blue"), (0, "tab:orange")):
        traces = eye.folded[eye.labels == level][:, window]
        axes.plot(phase[window], traces.T * 1e3, color=colour, linewidth=0.5, alpha=0.25)

    # Best phase and width
    axes.axvline(eye.best_phase_ui - eye.centre_ui, color="tab:red", linewidth=0.8)
    if eye.width_ui > 0:
        axes.hlines(0.0, -eye.width_ui / 2, eye.width_ui / 2, color="tab:red", linewidth=1.5)

    axes.set_xlim(-1.0, 1.0)
    axes.set_xlabel("phase (UI)")
    axes.set_ylabel("differential (mV)")
    axes.set_title("%s: %.0f mV, %.2f UI" % (title, eye.height_mv, eye.width_ui), fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(str(path))
    return path


# ------------------------------------------------------------------------------
# Bit recovery from retimed words
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Recovery:
    errors:    int
    bits:      int
    boundary:  int
    offset:    int
    inverted:  bool
    histogram: np.ndarray
    recovered: np.ndarray
    words:     np.ndarray
    stages:    np.ndarray

    @property
    def picked_stages(self):
        return sorted(set(int(stage) for stage in self.stages))


def word_samples(words):
    """Samples (n x 16, 0/1) from n x 16 bits or from n integer words with sample 0 in bit 0."""
    array = np.asarray(words)
    if array.ndim == 1:
        if array.size == 0 or array.dtype.kind not in "iu":
            raise MeasurementError("words must be non-empty integers or an n x 16 array")
        if np.any(array < 0) or np.any(array >= 1 << WORD_SAMPLES):
            raise MeasurementError("a word lies outside 16 bits")
        return ((array[:, None] >> np.arange(WORD_SAMPLES)) & 1).astype(np.uint8)
    if array.ndim != 2 or array.shape[0] == 0 or array.shape[1] != WORD_SAMPLES:
        raise MeasurementError("words must be an n x %d array" % WORD_SAMPLES)
    if not np.all((array == 0) | (array == 1)):
        raise MeasurementError("words hold values other than 0 and 1")
    return array.astype(np.uint8)


def widen(samples):
    """Pairs of 16-sample words (n x 16) as 32-sample words, the earlier word first; an odd last word is dropped."""
    pairs = samples.shape[0] // 2
    return samples[:2 * pairs].reshape(pairs, 2 * WORD_SAMPLES)


def drop_isolated(stream):
    """Sample stream (0/1) with every sample that differs from both neighbours set to them."""
    result = stream.copy()
    middle = stream[1:-1]
    isolated = (stream[:-2] == stream[2:]) & (middle != stream[:-2])
    result[1:-1][isolated] = stream[:-2][isolated]
    return result


def transition_histogram(stream):
    """Counts of transitions first seen at each sample position modulo 4."""
    first = np.flatnonzero(stream[1:] != stream[:-1]) + 1
    return np.bincount(first % SAMPLES_PER_BIT, minlength=SAMPLES_PER_BIT)


def boundary_candidates(histogram):
    """Every boundary b (0 to 3) whose pair of samples b and b + 1 holds the most transitions."""
    # The phase loop balances half of the transitions at b and half at b + 1,
    # so b is chosen by the pair it opens. Where the transitions fall on one
    # sample, the pairs on both sides of it hold them all.
    histogram = np.asarray(histogram)
    pair = histogram + np.roll(histogram, -1)
    return [b for b in range(SAMPLES_PER_BIT) if pair[b] == pair.max()]


def boundary_sample(histogram):
    """Boundary b (0 to 3) from a transition histogram."""
    # A tie goes to the sample with more transitions of its own, then to the
    # lower index.
    histogram = np.asarray(histogram)
    return max(boundary_candidates(histogram), key=lambda b: (histogram[b], -b))


def settled_boundary(candidates, least_distance):
    """The boundary among tied candidates whose own picks keep the larger least distance.

    least_distance maps each candidate to the smaller of the early and late
    distance of its picks; equal distances go to the lower index.
    """
    if not candidates:
        raise MeasurementError("no boundary to choose from")
    missing = [b for b in candidates if b not in least_distance]
    if missing:
        raise MeasurementError("no distance for boundary %s" % ", ".join(map(str, missing)))
    distances = {b: _number("least distance of boundary %d" % b, least_distance[b]) for b in candidates}
    return max(sorted(candidates), key=lambda b: (distances[b], -b))


def align(recovered, sent, count, allow_inverted=False):
    """Offset into sent (0/1) of recovered bit 0 with the fewest errors over count bits; (errors, offset, inverted)."""
    if recovered.size < count:
        raise MeasurementError("%d bits recovered, fewer than the %d to compare"
                               % (recovered.size, count))
    if sent.size < count:
        raise MeasurementError("%d bits sent, fewer than the %d to compare" % (sent.size, count))
    windows = np.lib.stride_tricks.sliding_window_view(sent, count)
    errors = np.count_nonzero(windows != recovered[:count], axis=1)
    offset = int(np.argmin(errors))
    result = (int(errors[offset]), offset, False)
    if allow_inverted:
        flipped = count - errors
        other = int(np.argmin(flipped))
        if flipped[other] < result[0]:
            result = (int(flipped[other]), other, True)
    return result


def recover_bits(words, sent, count, skip_words=0, allow_inverted=False, min_transitions=16,
                 boundary=None):
    """Bits picked from retimed words (see word_samples) and compared with sent (0/1) over count bits after skip_words.

    The picks follow boundary (0 to 3) where it is given and the transition
    histogram otherwise.
    """
    samples = word_samples(words)
    sent = _bits("sent", sent)
    if int(count) != count or count < 1:
        raise MeasurementError("count must be a positive integer")
    if int(skip_words) != skip_words or skip_words < 0:
        raise MeasurementError("skip_words must be a non-negative integer")
    count, skip_words = int(count), int(skip_words)
    if samples.shape[0] - skip_words < 2:
        raise MeasurementError("fewer than two words after the start-up words")

    # Widened and filtered samples
    stream = drop_isolated(widen(samples[skip_words:]).reshape(-1))
    histogram = transition_histogram(stream)
    if histogram.sum() < min_transitions:
        raise MeasurementError("%d transitions, fewer than %d" % (histogram.sum(), min_transitions))
    if boundary is None:
        b = boundary_sample(histogram)
    elif boundary in range(SAMPLES_PER_BIT):
        b = int(boundary)
    else:
        raise MeasurementError("boundary %r is not 0 to 3" % (boundary,))

    # Pick and align
    picked = np.arange(b + 2, stream.size, SAMPLES_PER_BIT)
    recovered = stream[picked]
    errors, offset, inverted = align(recovered, sent, count, allow_inverted)
    picked = picked[:count]
    return Recovery(errors=errors, bits=count, boundary=b, offset=offset, inverted=inverted,
                    histogram=histogram, recovered=recovered,
                    words=skip_words + picked // WORD_SAMPLES,
                    stages=picked % WORD_SAMPLES + 1)


def lane_picks(boundary, first_bit, words):
    """(bit sent, word, stage) of every pick in words retimed words at boundary b.

    first_bit is the bit sent that sample (b + 2) mod 4 of word 0 lies in.
    """
    if boundary not in range(SAMPLES_PER_BIT):
        raise MeasurementError("boundary %r is not 0 to 3" % (boundary,))
    if int(words) != words or words < 1:
        raise MeasurementError("words must be a positive integer")
    first = (int(boundary) + 2) % SAMPLES_PER_BIT
    positions = np.arange(first, int(words) * WORD_SAMPLES, SAMPLES_PER_BIT)
    return [(int(first_bit) + index, int(position // WORD_SAMPLES), int(position % WORD_SAMPLES) + 1)
            for index, position in enumerate(positions)]


def first_pick_bit(recovery):
    """Bit sent that sample (b + 2) mod 4 of the first word lies in, from a recovery without skipped words."""
    return recovery.offset - (1 if recovery.boundary >= 2 else 0)


def word_edges(clock_edges, taps, time, words, vdd, stage_step=PERIOD / 8, min_match=0.85,
               min_lead=0.2):
    """Clock edge (s) of every sample of every word (n x 16), found from the data taps.

    Word k's stage 1 sample is taken on a stage 1 edge, and stage s takes
    its sample on the edge nearest (s - 1) stage_step (s) later. The first
    edge is the one whose tap levels best reproduce the words, by min_lead
    of the samples over any other.
    """
    samples = word_samples(words)
    vdd = _number("vdd", vdd, 0.0)
    stage_step = _number("stage_step", stage_step, 0.0)
    if len(clock_edges) != WORD_SAMPLES or len(taps) != WORD_SAMPLES:
        raise MeasurementError("a word needs %d clock and data taps" % WORD_SAMPLES)
    time, signals = _waveform(time, {"tap%d" % stage: tap for stage, tap in enumerate(taps)})
    edges = [_time("clock edges of stage %d" % (stage + 1), clock_edges[stage], 1)
             for stage in range(WORD_SAMPLES)]
    count = samples.shape[0]
    if edges[0].size < count:
        raise MeasurementError("%d stage 1 edges for %d words" % (edges[0].size, count))

    # A tap read at the clock edge misses some samples taken near a crossing,
    # because the flop decides a setup time ahead of the edge: 5.3 % of them
    # at ss (lane run of commit ced94f9, schematic).
    best, other = None, 0.0
    for first in range(edges[0].size - count + 1):
        starts = edges[0][first:first + count]
        timed = np.empty((count, WORD_SAMPLES))
        for stage in range(WORD_SAMPLES):
            target = starts + stage * stage_step
            index = np.clip(np.searchsorted(edges[stage], target), 1, edges[stage].size - 1)
            nearer = np.where(np.abs(edges[stage][index - 1] - target)
                              < np.abs(edges[stage][index] - target), index - 1, index)
            timed[:, stage] = edges[stage][nearer] if edges[stage].size > 1 else edges[stage][0]
        if np.any(np.abs(timed - starts[:, None] - stage_step * np.arange(WORD_SAMPLES)) > PERIOD / 4):
            continue
        levels = np.array([np.interp(timed[:, stage], time, signals["tap%d" % stage])
                           for stage in range(WORD_SAMPLES)]).T > vdd / 2
        matches = float(np.mean(levels == samples.astype(bool)))
        if best is None or matches > best[0]:
            other = best[0] if best is not None else other
            best = (matches, timed)
        else:
            other = max(other, matches)
    if best is None or best[0] < min_match or best[0] - other < min_lead:
        raise MeasurementError("no clock edges reproduce the words (best %.3f of the samples, "
                               "next %.3f)" % (0.0 if best is None else best[0], other))
    return best[1]


def check_high(time, signal, vdd, start, stop, name):
    """Raise unless signal (V) stays above vdd/2 from start to stop (s)."""
    time, signals = _waveform(time, {name: signal})
    vdd = _number("vdd", vdd, 0.0)
    start = _number("start", start)
    stop = _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the %s window %.3f to %.3f ns lies outside the waveform"
                               % (name, start * 1e9, stop * 1e9))
    inside = (time >= start) & (time <= stop)
    level = np.concatenate(([np.interp(start, time, signals[name])], signals[name][inside],
                            [np.interp(stop, time, signals[name])]))
    low = int(np.argmin(level))
    if level[low] <= vdd / 2:
        moment = np.concatenate(([start], time[inside], [stop]))[low]
        raise MeasurementError("%s is %.3f V at %.3f ns, inside the compared words"
                               % (name, level[low], moment * 1e9))
    return float(level[low])


# ------------------------------------------------------------------------------
# Signed distances of the picks
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Distances:
    early_ps:    float
    early_stage: int
    early_bit:   int
    late_ps:     float
    late_stage:  int
    late_bit:    int
    stages:      list

    @property
    def least_ps(self):
        return min(self.early_ps, self.late_ps)


def _nearest(crossings, target, ui, what):
    if crossings.size == 0:
        raise MeasurementError("no %s crossing" % what)
    index = int(np.argmin(np.abs(crossings - target)))
    if abs(crossings[index] - target) >= ui:
        raise MeasurementError("no %s crossing within a UI of %.3f ns" % (what, target * 1e9))
    return float(crossings[index])


def signed_distances(picks, rising, falling, sent, ui=UI):
    """Least early and late distance (ps) of picked clock edges to their own bit's crossings.

    picks holds (bit sent, stage, clock edge in s); rising and falling map a
    stage to its data crossings (s). Early is the clock less the crossing
    into the bit and late the crossing out of it less the clock, so a clock
    outside its bit reads negative. A bit with no transition on one side
    has no distance on it.
    """
    sent = _bits("sent", sent)
    ui = _number("ui", ui, 0.0)
    if not picks:
        raise MeasurementError("no pick to measure")
    early = late = None
    for bit, stage, clock in picks:
        if not 1 <= bit < sent.size - 1:
            raise MeasurementError("bit %d has no bit sent on both sides" % bit)
        clock = _number("clock edge", clock)
        edges = {1: _time("rising crossings of stage %d" % stage, rising[stage], 1),
                 0: _time("falling crossings of stage %d" % stage, falling[stage], 1)}
        if sent[bit - 1] != sent[bit]:
            into = _nearest(edges[int(sent[bit])], clock - ui / 2, ui, "leading")
            if early is None or clock - into < early[0]:
                early = (clock - into, stage, bit)
        if sent[bit + 1] != sent[bit]:
            out = _nearest(edges[int(sent[bit + 1])], clock + ui / 2, ui, "trailing")
            if late is None or out - clock < late[0]:
                late = (out - clock, stage, bit)
    if early is None or late is None:
        raise MeasurementError("the picks hold no transition on one side")
    return Distances(early_ps=early[0] * 1e12, early_stage=early[1], early_bit=early[2],
                     late_ps=late[0] * 1e12, late_stage=late[1], late_bit=late[2],
                     stages=sorted(set(int(stage) for _, stage, _ in picks)))


# ------------------------------------------------------------------------------
# Energy per bit
# ------------------------------------------------------------------------------

def _supplies(currents):
    if isinstance(currents, dict):
        items = list(currents.items())
    else:
        try:
            array = np.asarray(currents, dtype=float)
        except (TypeError, ValueError):
            raise MeasurementError("currents are not numeric")
        if array.ndim == 1:
            array = array[None, :]
        items = [("supply%d" % number, row) for number, row in enumerate(array)]
    if not items:
        raise MeasurementError("no supply current given")
    return items


def supply_energy(time, currents, vdd, start, stop, ui=UI):
    """Energy (pJ/bit) of each supply current (A, drawn by the IP from vdd in V) over start to stop (s)."""
    supplies = dict(_supplies(currents))
    time, supplies = _waveform(time, supplies)
    vdd = _number("vdd", vdd, 0.0)
    ui = _number("ui", ui, 0.0)
    start = _number("start", start)
    stop = _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the window %.3f to %.3f ns lies outside the waveform"
                               % (start * 1e9, stop * 1e9))
    bits = (stop - start) / ui
    if bits < 1:
        raise MeasurementError("the window holds less than one bit")

    # Charge over the window
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    energy = {}
    for name, current in supplies.items():
        charge = np.trapezoid(np.interp(grid, time, current), grid)
        if charge < 0:
            raise MeasurementError("supply %s delivers charge to vdd, so its sign is wrong" % name)
        energy[name] = vdd * charge / bits * 1e12
    return energy


def energy_per_bit(time, currents, vdd, start, stop, ui=UI):
    """Total energy (pJ/bit) of the supply currents; arguments as supply_energy."""
    return float(sum(supply_energy(time, currents, vdd, start, stop, ui).values()))


# ------------------------------------------------------------------------------
# Chain delay
# ------------------------------------------------------------------------------

def chain_span(first, last, start, stop, nominal):
    """Mean delay (s) from each rising edge (s) of one clock tap in start to stop to its edge at a later tap.

    An edge pairs with the later tap's edge within a quarter period of
    nominal (s) after it, so an edge of the wrong period or a swapped pair
    of taps finds none.
    """
    first = _time("first tap edges", first, 1)
    last = _time("last tap edges", last, 1)
    start = _number("start", start)
    stop = _number("stop", stop)
    nominal = _number("nominal", nominal, 0.0)
    first = first[(first >= start) & (first <= stop)]
    index = np.searchsorted(last, first + nominal - PERIOD / 4)
    valid = index < last.size
    delays = last[index[valid]] - first[valid]
    delays = delays[delays < nominal + PERIOD / 4]
    if delays.size < 2:
        raise MeasurementError("only %d clock edges pair within a quarter period of %.3f ns"
                               % (delays.size, nominal * 1e9))
    return float(np.mean(delays))
