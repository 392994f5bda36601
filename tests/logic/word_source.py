# ==============================================================================
# word_source.py            direct sample words for the logic bench
# ==============================================================================
"""Sample words from a bit stream, with the Link interface of the model.

The bench uses it for the stimulus that the model's Link has no hook for:
single displaced crossings, a pick position read against known crossings,
and dll_lock forced during a slip.
"""

import numpy as np

UI_PS = 800.0
STEP_PS = 200.0
PERIOD_PS = 3200.0
SAMPLES = 16


def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1, each bit the XOR of the bits 6 and 7 before it."""
    state = [(seed >> i) & 1 for i in range(7)]
    bits = []
    for _ in range(count):
        bit = state[-6] ^ state[-7]
        state.append(bit)
        state.pop(0)
        bits.append(bit)
    return bits


class WordSource:
    def __init__(self, bits=None, seed=1, rj_ps=10.0, offset_ps=0.0, drift_ps_per_word=0.0,
                 dac_reversed=False, spread=None, crossing_offset=None, step_ps_per_code=25.0,
                 latency_words=2, lock_words=200, code_periods=None):
        self.rng = np.random.default_rng(seed)
        self.rj_ps = rj_ps
        self.offset_ps = offset_ps
        self.drift_ps_per_word = drift_ps_per_word
        self.dac_reversed = dac_reversed
        self.spread = spread
        self.crossing_offset = crossing_offset
        self.step_ps_per_code = step_ps_per_code
        self.latency_words = latency_words
        self.lock_words = lock_words
        self.pattern = prbs7(127) if bits is None else bits
        self.ctle_code = 4
        self.codes = [0] * (latency_words + 1)
        self.code_periods = code_periods
        self.period_codes = [0] * ((code_periods or 0) + 1)
        self.dll_rst = 1
        self.released = 0
        self.clock_word = 0
        self.rt_index = 0
        self.drift = 0.0
        self.sent = []
        self.crossings = {}
        self.lock_override = None
        self.words = []
        self.sample_times = []

    # ------------------------------------------------------------------------
    # Link interface
    # ------------------------------------------------------------------------

    def set_codes(self, ctle_code, phase_code, dll_rst=0):
        self.ctle_code = int(ctle_code)
        self.codes.append(int(phase_code))
        self.codes.pop(0)
        if dll_rst:
            self.released = 0
        else:
            self.released += 1
        self.dll_rst = int(dll_rst)
        self.clock_word += 1
        self.drift += self.drift_ps_per_word

    def dll_lock(self):
        if self.lock_override is not None:
            return int(self.lock_override(self.clock_word))
        return int(not self.dll_rst and self.released >= self.lock_words)

    def delay_ps(self, code):
        code = 63 - code if self.dac_reversed else code
        return code * self.step_ps_per_code

    def next_word(self):
        # With code_periods, as in the link: the code set by the last word
        # moves the next clock edge, whose word comes code_periods clock periods later.
        code = self.codes[0]
        if self.code_periods is not None:
            self.period_codes.append(self.codes[-1])
            self.period_codes.pop(0)
            code = self.period_codes[0]
        start = self.rt_index * PERIOD_PS + self.delay_ps(code) - self.drift
        times = [start + k * STEP_PS for k in range(SAMPLES)]
        word = 0
        for k, time in enumerate(times):
            if self.level(time):
                word |= 1 << k
        self.rt_index += 1
        self.words.append(word)
        self.sample_times.append(times)
        return word

    def margins(self, word, sample):
        """Early, late and plain margin (ps) of a delivered sample from the crossings without random jitter."""
        time = self.sample_times[word][sample]
        index = int(np.floor((time - self.offset_ps) / UI_PS))
        before = index * UI_PS + self.offset_ps
        after = before + UI_PS
        early, late = time - before, after - time
        return early, late, min(early, late)

    def sent_bits(self, count):
        return self.sent[:count]

    # ------------------------------------------------------------------------
    # Data line
    # ------------------------------------------------------------------------

    def bit(self, index):
        while len(self.sent) <= index:
            position = len(self.sent)
            if callable(self.pattern):
                value = int(self.pattern(position))
            else:
                value = int(self.pattern[position % len(self.pattern)])
            self.sent.append(value)
        return self.sent[index]

    def crossing(self, index):
        """Time of the boundary that starts bit index, in ps."""
        if index not in self.crossings:
            # a crossing's own offset, where one is given, replaces the spread
            offset = self.offset_ps + self.rj_ps * self.rng.standard_normal()
            own = self.crossing_offset(index) if self.crossing_offset is not None else None
            if own is not None:
                offset += own
            elif self.spread is not None:
                offset += float(self.spread(self.ctle_code, self.rng, 1)[0])
            self.crossings[index] = index * UI_PS + offset
            if len(self.crossings) > 4096:
                for old in sorted(self.crossings)[:1024]:
                    del self.crossings[old]
        return self.crossings[index]

    def level(self, time):
        index = int(np.floor(time / UI_PS))
        if index < 1:
            return 0
        if time < self.crossing(index):
            index -= 1
        elif time >= self.crossing(index + 1):
            index += 1
        return self.bit(index)
