# ==============================================================================
# params.py                 block parameters of the link model
# ==============================================================================

import copy
import json
import math
import pathlib

CODES_CTLE = 8
CODES_DAC  = 64
STEPS      = 16
UI_PS      = 800.0
PERIOD_PS  = 3200.0


class ParamsError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Field checks
# ------------------------------------------------------------------------------

def _get(tree, path):
    node = tree
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ParamsError("parameter %s is missing" % path)
        node = node[key]
    return node


def _number(tree, path, low=None, high=None):
    value = _get(tree, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError("parameter %s is not a number: %r" % (path, value))
    value = float(value)
    if not math.isfinite(value):
        raise ParamsError("parameter %s is not finite" % path)
    if low is not None and value < low:
        raise ParamsError("parameter %s = %g lies below %g" % (path, value, low))
    if high is not None and value > high:
        raise ParamsError("parameter %s = %g lies above %g" % (path, value, high))
    return value


def _numbers(tree, path, length=None, low=None, high=None, node=None):
    values = _get(tree, path) if node is None else node
    if not isinstance(values, list) or not values:
        raise ParamsError("parameter %s is not a list of numbers" % path)
    if length is not None and len(values) != length:
        raise ParamsError("parameter %s has %d values, %d needed" % (path, len(values), length))
    result = []
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamsError("parameter %s[%d] is not a finite number: %r" % (path, index, value))
        if low is not None and value < low:
            raise ParamsError("parameter %s[%d] = %g lies below %g" % (path, index, value, low))
        if high is not None and value > high:
            raise ParamsError("parameter %s[%d] = %g lies above %g" % (path, index, value, high))
        result.append(float(value))
    return result


def _rising(path, values):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ParamsError("parameter %s does not rise" % path)


# ------------------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------------------

class Params:
    """Checked block parameters of one corner, kept as the JSON tree they came from."""

    def __init__(self, tree):
        self.tree = copy.deepcopy(tree)
        self._check()

    @classmethod
    def from_dict(cls, tree):
        if not isinstance(tree, dict):
            raise ParamsError("parameters must be a JSON object, not %s" % type(tree).__name__)
        return cls(tree)

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise ParamsError("parameter file %s is missing" % path)
        try:
            tree = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParamsError("parameter file %s is not JSON: %s" % (path, error))
        return cls.from_dict(tree)

    def to_dict(self):
        return copy.deepcopy(self.tree)

    def save(self, path):
        pathlib.Path(path).write_text(json.dumps(self.tree, indent=1) + "\n")

    def _check(self):
        tree = self.tree
        source = _get(tree, "source")
        if not isinstance(source, str) or not source.strip():
            raise ParamsError("parameter source must say where the values come from")
        self.source = source
        self.corner = str(tree.get("corner", "unknown"))

        # CTLE response of each code, pad to CTLE output
        self.ctle_freq_hz = _numbers(tree, "ctle.freq_hz", low=1.0)
        _rising("ctle.freq_hz", self.ctle_freq_hz)
        count = len(self.ctle_freq_hz)
        for name in ("gain_db", "phase_deg"):
            rows = _get(tree, "ctle." + name)
            if not isinstance(rows, list) or len(rows) != CODES_CTLE:
                raise ParamsError("parameter ctle.%s needs %d codes" % (name, CODES_CTLE))
            checked = [_numbers(tree, "ctle.%s[%d]" % (name, code), count, node=row)
                       for code, row in enumerate(rows)]
            setattr(self, "ctle_" + name, checked)

        # Limiter
        self.limiter_gain = _number(tree, "limiter.gain", low=1.0)
        self.limiter_delay_ps = _number(tree, "limiter.delay_ps", low=0.0)
        self.limiter_swing_v = _number(tree, "limiter.swing_v", low=0.01)

        # Sampler steps of the locked chain, word boundary last
        self.steps_ps = _numbers(tree, "steps_ps", STEPS, low=1.0)
        self.first_increment_ps = float(tree.get("first_increment_ps", self.steps_ps[15]))
        span = sum(self.steps_ps)
        if abs(span - PERIOD_PS) > 1.0:
            raise ParamsError("the sixteen steps add to %.1f ps, not one period of %.0f ps"
                              % (span, PERIOD_PS))

        # The steps deck's chain still moves under data while it measures (c16
        # - c0 went from 0.3 to 69 ps over its window at tt), so its increments
        # are scaled from the c0 to c16 delay it measured to the locked two periods.
        self.chain_delay_ps = (_number(tree, "chain_delay_ps", 1.8 * PERIOD_PS, 2.2 * PERIOD_PS)
                               if "chain_delay_ps" in tree else 2 * PERIOD_PS)
        self.chain_scale = 2 * PERIOD_PS / self.chain_delay_ps

        # A falling data edge reaches the flop pins one NAND delay behind a
        # rising one, because each data cell's output falls only after its
        # other output has risen. The nominal first cut carries no skew.
        self.fall_skew_ps = (_number(tree, "fall_skew_ps", -200.0, 200.0)
                             if "fall_skew_ps" in tree else 0.0)

        # The chain outputs that the lane's taps read keep that NAND delay,
        # although the tap cells take it out at the pins. Without the steps
        # deck's figure the chain outputs are taken to fall as the pins do.
        self.chain_fall_ps = (_numbers(tree, "chain_fall_ps", STEPS, -200.0, 200.0)
                              if "chain_fall_ps" in tree else [self.fall_skew_ps] * STEPS)

        # DAC law
        self.dac_ps = _numbers(tree, "dac.delay_ps", CODES_DAC, low=0.0)
        self.dac_settle_ps = _number(tree, "dac.settle_ps", low=0.0)

        # Flop aperture of each data polarity
        self.flop = {}
        for edge in ("rise", "fall"):
            setup = _number(tree, "flop.%s.setup_ps" % edge, -400.0, 400.0)
            hold = _number(tree, "flop.%s.hold_ps" % edge, -400.0, 400.0)
            if setup + hold < 0:
                raise ParamsError("flop %s aperture setup %g + hold %g is negative" % (edge, setup, hold))
            self.flop[edge] = (setup, hold)

        # DLL
        self.dll_vctl_v = _numbers(tree, "dll.vctl_v", low=-0.1, high=2.0)
        _rising("dll.vctl_v", self.dll_vctl_v)
        self.dll_delay_ps = _numbers(tree, "dll.delay_ps", len(self.dll_vctl_v), low=1.0)
        _rising("dll.delay_ps", self.dll_delay_ps)
        self.dll_pump_vctl_v = _numbers(tree, "dll.pump_vctl_v", low=-0.1, high=2.0)
        _rising("dll.pump_vctl_v", self.dll_pump_vctl_v)
        points = len(self.dll_pump_vctl_v)
        self.dll_pump_up_ua = _numbers(tree, "dll.pump_up_ua", points, low=0.0)
        self.dll_pump_dn_ua = _numbers(tree, "dll.pump_dn_ua", points, low=0.0)
        self.dll_filter_pf = _number(tree, "dll.filter_pf", low=0.01)
        self.dll_start_v = _number(tree, "dll.start_v", -0.1, 2.0)
        self.dll_reset_ua = _number(tree, "dll.reset_ua", low=0.01)
        self.dll_lock_acquire_ps = _number(tree, "dll.lock_acquire_ps", low=1.0)
        self.dll_lock_release_ps = _number(tree, "dll.lock_release_ps", low=self.dll_lock_acquire_ps)
        if not min(self.dll_delay_ps) < 2 * PERIOD_PS < max(self.dll_delay_ps):
            raise ParamsError("two periods lie outside the swept chain delays %.0f to %.0f ps"
                              % (min(self.dll_delay_ps), max(self.dll_delay_ps)))
