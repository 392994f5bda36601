# ==============================================================================
# loop.py                   Python equivalent of the phase loop
# ==============================================================================
# The recovery rules of the logic for long model runs: widening, isolated
# sample filter, first transition of each bit in b - 2 to b + 2, error
# (j - b - 1/2), pick b + 2, accumulator at gain K in sample steps, on the
# falling transitions only when the search chose so, the calibration table
# to phase_code, and a slip of one UI at either end of the range. The loop
# latency d, the gain K and that choice are given by the caller, taken from
# the RTL.

import math
from collections import deque

import numpy as np

STEP_PS        = 200.0
SAMPLES_PER_UI = 4
WORD_SAMPLES   = 16
SLIP_PS_PER_UPDATE = 100.0


class LoopError(ValueError):
    pass


class Calibration:
    """Codes of every sample step of clock delay, as DAC_CAL records them, with the direction."""

    def __init__(self, delays, step_ps=STEP_PS):
        delays = np.asarray(delays, dtype=float)
        self.direction = 1 if delays[-1] > delays[0] else -1
        order = delays[:: self.direction] if self.direction > 0 else delays[::-1]
        codes = np.arange(delays.size)[:: self.direction] if self.direction > 0 else np.arange(delays.size)[::-1]
        self.low, self.high = float(order[0]), float(order[-1])
        self.centre = 0.5 * (self.low + self.high)
        if not self.high - self.low >= step_ps:
            raise LoopError("the DAC law spans %.0f ps, less than one sample step" % (self.high - self.low))

        # Table entries: the whole code nearest to every sample step from the
        # low end, then the end code at the top of the range, less than a
        # step above the last whole step, so that the loop reaches it
        steps = int((self.high - self.low) // step_ps)
        entry_ps = list(self.low + step_ps * np.arange(steps + 1))
        entry_code = [codes[int(np.argmin(np.abs(order - target)))] for target in entry_ps]
        if self.high - entry_ps[-1] > 1e-6 * step_ps:
            entry_ps.append(self.high)
            entry_code.append(codes[-1])
        self.entry_ps = np.array(entry_ps)
        self.entry_code = np.array(entry_code, dtype=float)
        self.entry_phase = (self.entry_ps - self.low) / step_ps
        self.step_ps = step_ps

    def span_samples(self):
        return float(self.entry_phase[-1])

    def code(self, phase):
        """phase_code for a clock delay of phase sample steps above the low end."""
        position = min(max(phase, 0.0), self.span_samples())
        index = min(int(np.searchsorted(self.entry_phase, position, side="right")) - 1, self.entry_code.size - 2)
        fraction = (position - self.entry_phase[index]) / (self.entry_phase[index + 1] - self.entry_phase[index])
        value = self.entry_code[index] + fraction * (self.entry_code[index + 1] - self.entry_code[index])
        return int(round(value))


class PhaseLoop:
    """Bit picker and phase loop around a Link, one clk_word update per call of step()."""

    def __init__(self, link, latency_words, gain, ctle_code, start_code=None, falling_only=False):
        if gain <= 0:
            raise LoopError("loop gain must be positive")
        self.link = link
        self.gain = float(gain)
        self.falling_only = bool(falling_only)
        self.ctle_code = int(ctle_code)
        self.calibration = Calibration(link.dac)
        logic_words = int(round(latency_words - link.latency_words))
        if logic_words < 1:
            raise LoopError("loop latency %g words is shorter than the link's own %g"
                            % (latency_words, link.latency_words))
        self.logic_words = logic_words
        self.latency_words = latency_words
        start = link.phase_code if start_code is None else int(start_code)
        self.phase = self._phase_of_code(start)
        self.commanded = self.phase
        self.pipeline = deque([link.phase_code] * logic_words)
        self.boundary = None
        self.slip_target = None
        self.slips = 0

        # The ramp of a slip reaches the samples one loop latency after it
        # is commanded, and the bit boundary follows it then.
        self.ramps = deque([0.0] * int(round(latency_words)))
        self.ramp_shift = 0.0

        # Sample stream from the first word read by the loop on
        self.word_base = len(link.words)
        self.raw = []
        self.filtered = []
        self.next_bit = None
        self.picks = []
        self.track = []

    def _phase_of_code(self, code):
        delay = self.link.dac[code]
        return (delay - self.calibration.low) / self.calibration.step_ps

    # --------------------------------------------------------------------------
    # One word clock
    # --------------------------------------------------------------------------

    def run(self, updates):
        for _ in range(updates):
            self.step()

    def step(self):
        """Two words from the link, the bits they hold, and the next phase_code."""
        for _ in range(2):
            word = self.link.next_word()
            self.raw.extend((word >> k) & 1 for k in range(WORD_SAMPLES))
        self._filter()
        if self.boundary is None:
            self.boundary = self._initial_boundary()
            self.next_bit = self.boundary + SAMPLES_PER_UI * 2
        self._follow_ramp()
        errors = self._bits()
        self._update(errors)
        self.track.append((self.phase, self.link.phase_code))

    def _filter(self):
        raw, filtered = self.raw, self.filtered
        # each sample needs its right-hand neighbour, so the newest one waits
        for n in range(len(filtered), len(raw) - 1):
            if 0 < n and raw[n - 1] == raw[n + 1] != raw[n]:
                filtered.append(raw[n - 1])
            else:
                filtered.append(raw[n])

    def _initial_boundary(self):
        stream = self.filtered
        counts = [0] * SAMPLES_PER_UI
        for n in range(1, len(stream)):
            if stream[n] != stream[n - 1]:
                counts[n % SAMPLES_PER_UI] += 1
        pairs = [counts[b] + counts[(b + 1) % SAMPLES_PER_UI] for b in range(SAMPLES_PER_UI)]
        return max(range(SAMPLES_PER_UI), key=lambda b: (pairs[b], counts[b], -b))

    def _follow_ramp(self):
        # a clock moved later by one sample shows every transition one sample earlier
        self.ramp_shift += self.ramps.popleft()
        while self.ramp_shift >= 0.5:
            self.next_bit -= 1
            self.ramp_shift -= 1.0
        while self.ramp_shift <= -0.5:
            self.next_bit += 1
            self.ramp_shift += 1.0

    def _bits(self):
        """Errors of the bits whose windows are complete; their picks are kept."""
        stream = self.filtered
        errors = []
        while self.next_bit + 2 < len(stream):
            q = self.next_bit
            for p in range(max(q - 2, 1), q + 3):
                if stream[p] != stream[p - 1]:
                    if not (self.falling_only and stream[q + 2]):
                        errors.append(p - q - 0.5)
                    break
            self.picks.append(q + 2)
            self.next_bit += SAMPLES_PER_UI
        return errors

    def _update(self, errors):
        """Accumulator, slip ramp and the code registered for the link."""
        ramp = 0.0
        if self.slip_target is None and errors:
            self.phase += self.gain * sum(errors) / len(errors)
        if self.slip_target is None and not 0.0 <= self.phase <= self.calibration.span_samples():
            self.slip_target = self.phase - math.copysign(SAMPLES_PER_UI, self.phase)
            self.slips += 1
        if self.slip_target is not None:
            limit = SLIP_PS_PER_UPDATE / self.calibration.step_ps
            gap = self.slip_target - self.phase
            ramp = math.copysign(min(abs(gap), limit), gap)
            self.phase += ramp
            if abs(gap) <= limit:
                self.slip_target = None
        self.ramps.append(ramp)
        self.pipeline.append(self.calibration.code(self.phase))
        self.link.set_codes(self.ctle_code, self.pipeline.popleft())

    def centre(self, tolerance=1.0):
        """Move the phase by whole sample steps to within tolerance steps of the range centre.

        Before LOCKED no bit is delivered, so the bit boundary simply follows.
        """
        middle = self.calibration.span_samples() / 2
        steps = 0
        while abs(self.phase + steps - middle) > tolerance:
            steps += 1 if self.phase + steps < middle else -1
        if steps:
            self.slip_target = self.phase + steps
        return steps

    def settled(self):
        return self.slip_target is None

    # --------------------------------------------------------------------------
    # Recovered bits
    # --------------------------------------------------------------------------

    def recovered(self, first_pick=0):
        """(word, sample, value) of every pick from first_pick on."""
        result = []
        for n in self.picks[first_pick:]:
            word, sample = divmod(n, WORD_SAMPLES)
            result.append((self.word_base + word, sample, self.filtered[n]))
        return result
