# ==============================================================================
# link.py                   bit-by-bit link seen from the logic
# ==============================================================================

import bisect
import importlib
import math

import numpy as np

from model import dac, flop, sampler
from model.dll import Dll
from model.pulse import Cursors
from ormatch.lane_measure import prbs7

UI_PS       = 800.0
PERIOD_PS   = 3200.0
WORD_PS     = 2 * PERIOD_PS
BLOCK_BITS  = 64
PARK_CODE   = 32
CTLE_START  = 4

# Forward path in clock periods. A code registered at a clk_word edge moves
# the c0 edge of the next period (the DAC settles within it), and a word
# leaves the retimer three periods after its c0 edge: two periods of chain
# and one of retiming.
DAC_PERIODS     = 1
RETIME_PERIODS  = 3


class LinkError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Bit sources
# ------------------------------------------------------------------------------

class Bits:
    """Bits sent, by index; a line idles at bit 0's level before index 0."""

    def __init__(self, bits):
        self.function = None
        self.stored = []
        self.iterator = None
        self.cyclic = False
        if bits is None:
            self.stored = [int(bit) for bit in prbs7(127)]
            self.cyclic = True
        elif callable(bits):
            self.function = bits
        else:
            self.iterator = iter(bits)

    def _check(self, bit, index):
        if bit not in (0, 1, True, False):
            raise LinkError("bit %d is %r, not 0 or 1" % (index, bit))
        return int(bit)

    def __call__(self, index):
        if self.cyclic and self.iterator is None and self.function is None:
            return self.stored[index % len(self.stored)]
        index = max(index, 0)
        if self.function is not None:
            return self._check(self.function(index), index)
        if self.cyclic:
            return self.stored[index % len(self.stored)]
        while index >= len(self.stored) and self.iterator is not None:
            try:
                self.stored.append(self._check(next(self.iterator), len(self.stored)))
            except StopIteration:
                self.iterator = None
                if not self.stored:
                    raise LinkError("the bit sequence is empty")
                self.cyclic = True
        return self.stored[index % len(self.stored)] if self.cyclic else self.stored[index]

    def levels(self, first, count):
        return np.array([2 * self(index) - 1 for index in range(first, first + count)], dtype=float)


def resolve(spread):
    """A spread callable, or one named "module:function" so that it can pass through JSON."""
    if spread is None or callable(spread):
        return spread
    if isinstance(spread, str) and spread.count(":") == 1:
        module, name = spread.split(":")
        function = getattr(importlib.import_module(module), name, None)
        if callable(function):
            return function
    raise LinkError("spread %r is neither callable nor a module:function name" % (spread,))


# ------------------------------------------------------------------------------
# Link
# ------------------------------------------------------------------------------

class Link:
    """Channel, CTLE, limiter, sampler, DAC and DLL of one corner, word by word."""

    def __init__(self, params, channel="host15", bits=None, seed=1, rj_ps=10.0, sj_ui_pp=0.0,
                 sj_hz=1e6, sj_phase=0.0, offset_ps=0.0, drift_ps_per_word=0.0,
                 dac_reversed=False, spread=None, dll_locked=False, grid_ps=4.0,
                 clock_origin_ps=None):
        if rj_ps < 0 or sj_ui_pp < 0:
            raise LinkError("jitter must not be negative")
        self.params = params
        self.channel = channel
        self.bits = Bits(bits)
        self.rng = np.random.default_rng(seed)
        self.rj_ps = float(rj_ps)
        self.offset_ps = float(offset_ps)
        self.drift = float(drift_ps_per_word) / WORD_PS
        self.spread = resolve(spread)
        self.grid_ps = grid_ps
        self.set_jitter(sj_ui_pp, sj_hz, sj_phase)

        self.dac = dac.law(params, dac_reversed)
        self.offsets = sampler.offsets(params.steps_ps, params.chain_scale).tolist()
        self.decision = {flop.RISE: flop.decision_ps(params, flop.RISE),
                         flop.FALL: flop.decision_ps(params, flop.FALL)}
        self.cursors = {}
        self.latency_words = (DAC_PERIODS + RETIME_PERIODS) / 2

        # Controls as registered
        self.ctle_code = CTLE_START
        self.phase_code = PARK_CODE
        self.dll_rst = 0
        self.dll = Dll(params, locked=dll_locked)
        self.settle = math.exp(-PERIOD_PS / params.dac_settle_ps) if params.dac_settle_ps > 0 else 0.0
        # Sample 0 of c0 edge m lies at m T + c0 + origin in data time at the
        # limiter output. With clock_origin_ps (the clock source edge ahead of
        # the variable delay, in the pulse's own time frame) the origin adds
        # the first stage increment; otherwise code 32 samples on a boundary.
        if clock_origin_ps is None:
            self.origin_ps = (self._cursors(CTLE_START).reference_ps + params.limiter_delay_ps
                              - self.dac[PARK_CODE])
        else:
            self.origin_ps = float(clock_origin_ps) + params.first_increment_ps * params.chain_scale

        # State of each c0 edge, from edge -RETIME_PERIODS on
        scale = self.dll.delay_ps() / (2 * PERIOD_PS)
        self.edge = -1
        self.c0_ps = [self.dac[PARK_CODE]] * RETIME_PERIODS
        self.scale = [scale] * RETIME_PERIODS
        self.codes = [(CTLE_START, PARK_CODE)] * RETIME_PERIODS
        self.locks = [self.dll.lock] * RETIME_PERIODS

        # Crossings in decision order: deterministic and total time, decision
        # time, polarity (1 rising) and the boundary each belongs to
        self.cross_det = []
        self.cross_total = []
        self.cross_decision = []
        self.cross_polarity = []
        self.cross_boundary = []
        self.next_boundary = -BLOCK_BITS
        self.ctle_spans = [(-10 ** 9, CTLE_START)]

        # Delivered words and their sample times (ps)
        self.sample_times = []
        self.words = []

    # --------------------------------------------------------------------------
    # Controls
    # --------------------------------------------------------------------------

    def set_codes(self, ctle_code, phase_code, dll_rst=0):
        """Registered analog controls; the DAC and DLL see them from the next c0 edge."""
        ctle_code, phase_code, dll_rst = int(ctle_code), int(phase_code), int(bool(dll_rst))
        if not 0 <= ctle_code < 8 or not 0 <= phase_code < 64:
            raise LinkError("codes out of range: ctle %d phase %d" % (ctle_code, phase_code))
        if ctle_code != self.ctle_code:
            self.ctle_code = ctle_code
            boundary = self._boundary_after(self._edge_time(self.edge + 1))
            self.ctle_spans.append((boundary, ctle_code))
            self._truncate(boundary)
        self.phase_code, self.dll_rst = phase_code, dll_rst

    def set_jitter(self, sj_ui_pp=0.0, sj_hz=1e6, sj_phase=0.0):
        """Sinusoidal jitter of the data from the crossings not yet sampled on.

        The sine starts at sj_phase at that time and the data holds its value
        at sj_phase before it, so turning it on adds no step.
        """
        self.sj_ps = float(sj_ui_pp) * UI_PS / 2
        self.sj_rad_per_ps = 2 * math.pi * float(sj_hz) * 1e-12
        self.sj_phase = float(sj_phase)
        self.sj_on_ps = 0.0
        if getattr(self, "cross_det", None):
            now = self._edge_time(self.edge + 1)
            self.sj_on_ps = now
            self._truncate(self._boundary_after(now))

    def dll_lock(self):
        """Lock detector output of the current clock period."""
        return self.dll.lock

    def sent_bits(self, count=None, start=0):
        """Bits sent from index start on, at most count and no further than sampled so far."""
        sampled = 0
        if self.sample_times:
            sampled = max(0, self._bit_index(self.sample_times[-1][-1]) + 1)
        stop = sampled if count is None else min(sampled, start + int(count))
        return [self.bits(index) for index in range(start, stop)]

    # --------------------------------------------------------------------------
    # Words
    # --------------------------------------------------------------------------

    def next_word(self):
        """The next 16-sample word on clk_rt, bit 0 earliest, as the retimer delivers it."""
        self._clock_edge()
        index = self.edge
        times = self._samples(index)
        self._cover(times[-1] + UI_PS)

        decision = self.cross_decision
        polarity = self.cross_polarity
        word = 0
        for k, time in enumerate(times):
            position = bisect.bisect_left(decision, time)
            if position and polarity[position - 1]:
                word |= 1 << k
        self.sample_times.append(times)
        self.words.append(word)
        return word

    def _clock_edge(self):
        """DAC and DLL over the next clock period."""
        self.edge += 1
        target = self.dac[self.phase_code]
        c0 = target + (self.c0_ps[-1] - target) * self.settle
        self.c0_ps.append(c0)
        self.scale.append(self.dll.delay_ps() / (2 * PERIOD_PS))
        self.codes.append((self.ctle_code, self.phase_code))
        self.dll.step(self.dll_rst, c0, self.c0_ps[-3])
        self.locks.append(self.dll.lock)

    def _samples(self, index):
        """Sample times (ps, data time at the limiter output) of the word delivered now."""
        slot = index  # list slot of edge index - RETIME_PERIODS
        c0 = self.c0_ps[slot]
        start = (index - RETIME_PERIODS) * PERIOD_PS + c0 + self.origin_ps
        scale = self.scale[slot]
        return [start + offset * scale for offset in self.offsets]

    def _edge_time(self, index):
        return index * PERIOD_PS + self.origin_ps + self.dac[self.phase_code]

    # --------------------------------------------------------------------------
    # Crossings
    # --------------------------------------------------------------------------

    def _cursors(self, code):
        if code not in self.cursors:
            self.cursors[code] = Cursors(self.channel, self.params, code, self.grid_ps)
        return self.cursors[code]

    def _code_at(self, boundary):
        code = self.ctle_spans[0][1]
        for first, value in self.ctle_spans:
            if boundary >= first:
                code = value
        return code

    def _bit_index(self, time):
        """Bit whose nominal span holds a data time (ps), jitter and offset taken out."""
        cursors = self._cursors(self._code_at(0))
        start = cursors.reference_ps + self.params.limiter_delay_ps
        shifted = time - self._shift(time)
        return int(math.floor((shifted - start) / UI_PS))

    def _boundary_after(self, time):
        return self._bit_index(time) + 2

    def _shift(self, time):
        """Deterministic data offset (ps) at a time: offset, drift and sinusoidal jitter."""
        value = self.offset_ps + self.drift * time
        if self.sj_ps:
            value += self.sj_ps * math.sin(self.sj_rad_per_ps * max(time - self.sj_on_ps, 0.0)
                                           + self.sj_phase)
        return value

    def _truncate(self, boundary):
        """Drop every crossing from a boundary on, so it is made again."""
        if boundary >= self.next_boundary:
            return
        # Random jitter can reorder crossings of neighbouring boundaries, so
        # the tail is filtered rather than cut at one index.
        start = max(0, bisect.bisect_left(self.cross_boundary, boundary) - 16)
        names = ("cross_det", "cross_total", "cross_decision", "cross_polarity", "cross_boundary")
        tail = [i for i in range(start, len(self.cross_boundary)) if self.cross_boundary[i] < boundary]
        for name in names:
            values = getattr(self, name)
            values[start:] = [values[i] for i in tail]
        self.next_boundary = boundary

    def _cover(self, time):
        while True:
            cursors = self._cursors(self._code_at(self.next_boundary))
            reach = ((self.next_boundary - 1) * UI_PS + cursors.reference_ps
                     + self.params.limiter_delay_ps + self.offset_ps - 2 * self.sj_ps
                     - abs(self.drift) * abs(time) - 10 * UI_PS)
            if reach > time:
                return
            self._block()

    def _block(self):
        """Crossings of the next BLOCK_BITS boundaries."""
        first = self.next_boundary
        code = self._code_at(first)
        count = BLOCK_BITS
        for start, _ in self.ctle_spans:
            if first < start < first + count:
                count = start - first
        cursors = self._cursors(code)
        levels = self.bits.levels(first - cursors.past, count + cursors.past + cursors.future)
        window = np.lib.stride_tricks.sliding_window_view(levels, cursors.past + cursors.future + 1)
        rows_all = np.ascontiguousarray(window)
        coarse = rows_all @ cursors.coarse

        # Sign changes on the coarse grid, then the crossing on the fine grid
        above = coarse >= 0
        rows, cols = np.nonzero(above[:, 1:] != above[:, :-1])
        fine_cols = cols[:, None] * cursors.ratio + np.arange(cursors.ratio + 1)[None, :]
        fine = np.einsum("rk,krj->rj", rows_all[rows], cursors.matrix[:, fine_cols])
        positive = fine >= 0
        change = np.argmax(positive[:, 1:] != positive[:, :-1], axis=1)
        pick = np.arange(rows.size)
        v0, v1 = fine[pick, change], fine[pick, change + 1]
        tau = cursors.tau[fine_cols[pick, change]] + v0 / (v0 - v1) * cursors.grid_ps
        base = (first + rows) * UI_PS + cursors.reference_ps + self.params.limiter_delay_ps
        times = base + tau
        rising = above[rows, cols + 1].astype(int)

        # Falling edges at the flop pins, then jitter
        times = times + np.where(rising == 1, 0.0, self.params.fall_skew_ps)
        det = times + self.offset_ps + self.drift * times
        if self.sj_ps:
            since = np.maximum(times - self.sj_on_ps, 0.0)
            det = det + self.sj_ps * np.sin(self.sj_rad_per_ps * since + self.sj_phase)
        if self.spread is not None and times.size:
            extra = np.asarray(self.spread(code, self.rng, times.size), dtype=float)
            if extra.shape != times.shape:
                raise LinkError("spread gave %s offsets for %d crossings" % (extra.shape, times.size))
            det = det + extra
        total = det + self.rng.normal(0.0, self.rj_ps, times.size) if self.rj_ps else det
        decision = total - np.where(rising == 1, self.decision[flop.RISE], self.decision[flop.FALL])

        order = np.argsort(decision, kind="stable")
        boundary = (first + rows)[order]
        self._append(det[order], total[order], decision[order], rising[order], boundary)
        self.next_boundary = first + count

    def _append(self, det, total, decision, rising, boundary):
        # Jitter can carry a crossing ahead of one made earlier; the decision
        # list stays sorted and the later crossing then wins the level.
        if self.cross_decision and decision.size and decision[0] < self.cross_decision[-1]:
            merged = sorted(zip(self.cross_decision + decision.tolist(),
                                self.cross_det + det.tolist(),
                                self.cross_total + total.tolist(),
                                self.cross_polarity + rising.tolist(),
                                self.cross_boundary + boundary.tolist()))
            self.cross_decision = [item[0] for item in merged]
            self.cross_det = [item[1] for item in merged]
            self.cross_total = [item[2] for item in merged]
            self.cross_polarity = [item[3] for item in merged]
            self.cross_boundary = [item[4] for item in merged]
            return
        self.cross_decision += decision.tolist()
        self.cross_det += det.tolist()
        self.cross_total += total.tolist()
        self.cross_polarity += rising.tolist()
        self.cross_boundary += boundary.tolist()

    # --------------------------------------------------------------------------
    # Margins of picked samples
    # --------------------------------------------------------------------------

    def margins(self, word, sample):
        """Early, late and plain margin (ps) of one delivered sample, from the crossings without random jitter."""
        if not 0 <= word < len(self.sample_times) or not 0 <= sample < 16:
            raise LinkError("no delivered sample %d of word %d" % (sample, word))
        clock = self.sample_times[word][sample]
        det = self.cross_det
        # crossings near the clock, in deterministic time
        position = bisect.bisect_left(self.cross_decision, clock)
        low, high = max(0, position - 8), min(len(det), position + 8)
        before = [(det[i], self.cross_polarity[i]) for i in range(low, high)
                  if det[i] - self.decision[self.cross_polarity[i]] < clock]
        after = [(det[i], self.cross_polarity[i]) for i in range(low, high)
                 if det[i] - self.decision[self.cross_polarity[i]] >= clock]
        early = late = plain_early = plain_late = math.inf
        if before:
            time, polarity = max(before)
            early = flop.early_margin_ps(self.params, clock, time, polarity)
            plain_early = clock - time
        if after:
            time, polarity = min(after)
            late = flop.late_margin_ps(self.params, clock, time, polarity)
            plain_late = time - clock
        return early, late, min(abs(plain_early), abs(plain_late))

    def tap_crossings(self, stage):
        """Rising and falling crossings (ps, data time) at the chain output of a stage, random jitter left out."""
        if not 1 <= stage <= 16:
            raise LinkError("no stage %r" % (stage,))
        det = np.array(self.cross_det)
        polarity = np.array(self.cross_polarity, dtype=int)
        falling = det[polarity == 0] - self.params.fall_skew_ps + self.params.chain_fall_ps[stage - 1]
        return np.sort(det[polarity == 1]), np.sort(falling)

    def crossing_deviations_ps(self):
        """Every crossing made so far less its boundary's lone-edge time, random jitter left out."""
        deviations = []
        for det, boundary in zip(self.cross_det, self.cross_boundary):
            cursors = self._cursors(self._code_at(boundary))
            nominal = boundary * UI_PS + cursors.reference_ps + self.params.limiter_delay_ps
            deviations.append(det - nominal)
        return deviations

    def bit_at(self, word, sample):
        """Index of the bit sent that a delivered sample lies in."""
        return self._bit_index(self.sample_times[word][sample])

    def sent(self, index):
        return self.bits(index)
