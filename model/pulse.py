# ==============================================================================
# pulse.py                  channel and front-end pulse response
# ==============================================================================

import functools

import numpy as np

from ormatch import channel as host
from model import ctle

UI_PS     = 800.0
SWING_V   = 0.8           # V, driver EMF each side of zero, differential
EDGE_PS   = 80.0          # driver edge, 0 to 100 %
STEP_PS   = 5.0           # FFT time step
POINTS    = 16384         # FFT length, 81.9 ns window
START_PS  = 2000.0        # pulse start inside the window
TAIL      = 1e-3          # cursor cut-off against the peak
COARSE    = 5             # fine grid points a coarse interval


@functools.lru_cache(maxsize=None)
def line(name):
    lines = {item.name: item for item in host.channels()}
    if name not in lines:
        raise ValueError("no channel %r; known: %s" % (name, ", ".join(sorted(lines))))
    return lines[name]


@functools.lru_cache(maxsize=None)
def channel_transfer(name):
    """Frequencies (Hz) and differential pad voltage over driver EMF of one channel."""
    freq = np.arange(POINTS // 2 + 1) / (POINTS * STEP_PS * 1e-12)
    transfer = host.ladder_transfer(line(name), np.maximum(freq, 1.0))
    transfer[0] = transfer[0].real
    return freq, transfer


def pulse(name, params, code):
    """Time (ps) and CTLE output (V) of one isolated 1 UI bit of the driver, EMF +-SWING_V."""
    freq, transfer = channel_transfer(name)
    front = ctle.response(params, code, np.maximum(freq, 1.0))
    front[0] = abs(front[0])
    gain = transfer * front
    time, volts = host.pulse_from_s21(freq, gain, 1.0, UI_PS * 1e-12, EDGE_PS * 1e-12,
                                      START_PS * 1e-12)
    return time * 1e12, volts * SWING_V


class Cursors:
    """Pulse samples on a grid that spans one UI around each bit boundary."""

    def __init__(self, name, params, code, grid_ps=4.0):
        time, volts = pulse(name, params, code)
        self._build(time, volts, grid_ps, "%s at code %d" % (name, code))

    @classmethod
    def from_pulse(cls, time, volts, grid_ps=4.0):
        """Cursors of a given pulse: time (ps) and volts of one isolated bit."""
        cursors = cls.__new__(cls)
        cursors._build(np.asarray(time, dtype=float), np.asarray(volts, dtype=float), grid_ps, "pulse")
        return cursors

    def _build(self, time, volts, grid_ps, label):
        if time.ndim != 1 or time.shape != volts.shape or time.size < 16 or np.any(np.diff(time) <= 0):
            raise ValueError("%s: a pulse needs rising time and matching volts" % label)
        peak = int(np.argmax(np.abs(volts)))
        significant = np.flatnonzero(np.abs(volts) > TAIL * abs(volts[peak]))
        first, last = time[significant[0]], time[significant[-1]]
        self.peak_ps = time[peak]
        self.time, self.volts = time, volts

        # Boundary reference: where a lone rising edge from a long run of zeros crosses
        offsets = np.arange(-60, 61) * UI_PS
        def step(t):
            levels = np.where(offsets >= 0, 1.0, -1.0)
            return np.sum(levels * np.interp(t - offsets, time, volts, left=0.0, right=0.0))
        search = np.arange(first - 2 * UI_PS, self.peak_ps + UI_PS, 1.0)
        values = np.array([step(t) for t in search])
        above = np.flatnonzero(values >= 0)
        if above.size == 0:
            raise ValueError("%s: the step response never crosses zero" % label)
        k = above[0]
        self.reference_ps = float(search[k - 1] + values[k - 1] / (values[k - 1] - values[k]))

        # Cursor span: bit i + k affects boundary i for k from -past to +future
        self.past = int(np.ceil((last - self.reference_ps) / UI_PS)) + 1
        self.future = int(np.ceil((self.reference_ps - first) / UI_PS)) + 1
        self.grid_ps = grid_ps
        self.tau = np.arange(-UI_PS / 2, UI_PS / 2 + grid_ps / 2, grid_ps)
        ks = np.arange(-self.past, self.future + 1)
        self.matrix = np.interp(self.reference_ps + self.tau[None, :] - ks[:, None] * UI_PS,
                                time, volts, left=0.0, right=0.0)
        self.amplitude_v = float(abs(volts[peak]))
        self.ratio = COARSE
        self.coarse = np.ascontiguousarray(self.matrix[:, ::COARSE])
