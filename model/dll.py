# ==============================================================================
# dll.py                    DLL of the clock chain, period by period
# ==============================================================================

import bisect

import numpy as np
from scipy.interpolate import PchipInterpolator

PERIOD_PS = 3200.0
TABLE_STEP_V = 1e-3


class ChainLaw:
    """Chain delay (ps) against vctl (V): monotonic through the swept points, linear past them."""

    def __init__(self, vctl_v, delay_ps):
        self.vctl = np.asarray(vctl_v, dtype=float)
        self.delay = np.asarray(delay_ps, dtype=float)
        curve = PchipInterpolator(self.vctl, self.delay)
        self.low = self.vctl[0] - 0.5
        self.high = self.vctl[-1] + 0.5
        grid = np.arange(self.low, self.high + TABLE_STEP_V, TABLE_STEP_V)
        values = curve(np.clip(grid, self.vctl[0], self.vctl[-1]))
        first = (self.delay[1] - self.delay[0]) / (self.vctl[1] - self.vctl[0])
        last = (self.delay[-1] - self.delay[-2]) / (self.vctl[-1] - self.vctl[-2])
        below, above = grid < self.vctl[0], grid > self.vctl[-1]
        values[below] = self.delay[0] + first * (grid[below] - self.vctl[0])
        values[above] = self.delay[-1] + last * (grid[above] - self.vctl[-1])
        self.table = values.tolist()
        self.slope = (np.gradient(values, TABLE_STEP_V)).tolist()
        self.lock_v = float(PchipInterpolator(self.delay, self.vctl)(2 * PERIOD_PS))

    def _index(self, vctl):
        position = (min(max(vctl, self.low), self.high) - self.low) / TABLE_STEP_V
        index = min(int(position), len(self.table) - 2)
        return index, position - index

    def __call__(self, vctl):
        index, fraction = self._index(vctl)
        return self.table[index] + fraction * (self.table[index + 1] - self.table[index])

    def gain(self, vctl):
        """Slope (ps/V) at vctl."""
        return self.slope[self._index(vctl)[0]]


class PumpLaw:
    """Up and down currents (uA) against vctl (V), linear between measured points."""

    def __init__(self, vctl_v, up_ua, down_ua):
        self.vctl = list(vctl_v)
        self.up = list(up_ua)
        self.down = list(down_ua)

    def __call__(self, vctl):
        points = self.vctl
        if vctl <= points[0]:
            return self.up[0], self.down[0]
        if vctl >= points[-1]:
            return self.up[-1], self.down[-1]
        index = bisect.bisect_right(points, vctl) - 1
        fraction = (vctl - points[index]) / (points[index + 1] - points[index])
        return (self.up[index] + fraction * (self.up[index + 1] - self.up[index]),
                self.down[index] + fraction * (self.down[index + 1] - self.down[index]))


class Dll:
    """Charge pump, filter and lock detector, updated once a clock period.

    c16 of period m is the c0 edge of period m - 2 delayed by the chain, so
    the detector sees the chain error plus the c0 phase change over two
    periods, which is why a slip shows as a DLL error.
    """

    def __init__(self, params, locked=False):
        self.chain = ChainLaw(params.dll_vctl_v, params.dll_delay_ps)
        self.pump = PumpLaw(params.dll_pump_vctl_v, params.dll_pump_up_ua, params.dll_pump_dn_ua)
        self.filter_pf = params.dll_filter_pf
        self.start_v = params.dll_start_v
        self.reset_step_v = params.dll_reset_ua * PERIOD_PS * 1e-6 / params.dll_filter_pf
        self.acquire = params.dll_lock_acquire_ps
        self.release = params.dll_lock_release_ps
        self.vctl = self.chain.lock_v if locked else self.start_v
        self.lock = 1 if locked else 0
        self.error_ps = 0.0

    def delay_ps(self):
        return self.chain(self.vctl)

    def step(self, reset, c0_now_ps, c0_before_ps):
        """Advance one period; c0 phases (ps) of this period and of two periods before."""
        if reset:
            self.lock = 0
            self.error_ps = 0.0
            # the reset sink only pulls vctl down, towards the start point
            self.vctl = max(self.start_v, self.vctl - self.reset_step_v)
            return
        error = self.chain(self.vctl) - 2 * PERIOD_PS + c0_before_ps - c0_now_ps
        error = min(max(error, -PERIOD_PS), PERIOD_PS)
        self.error_ps = error
        up, down = self.pump(self.vctl)
        charge = (-up * error if error < 0 else -down * error) * 1e-6
        self.vctl += charge / self.filter_pf
        if abs(error) <= self.acquire:
            self.lock = 1
        elif abs(error) > self.release:
            self.lock = 0


def lock_periods(params, limit=100000):
    """Clock periods from the release of dll_rst at the start point to dll_lock."""
    dll = Dll(params)
    for period in range(limit):
        dll.step(False, 0.0, 0.0)
        if dll.lock:
            return period + 1
    raise ValueError("the DLL does not lock within %d periods" % limit)
