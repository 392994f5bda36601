# ==============================================================================
# test_model_dll.py         DLL lock, reset and detector
# ==============================================================================

import math

import pytest

from model import dll
from model.params import Params

from test_model_link import NOMINAL


def linear_params(slope_ps_per_v=4000.0, pump_ua=20.0, filter_pf=10.0, up_ua=None):
    tree = Params.load(NOMINAL).to_dict()
    tree["dll"].update({
        "vctl_v": [0.0, 1.0],
        "delay_ps": [4800.0, 4800.0 + slope_ps_per_v],
        "pump_vctl_v": [0.0, 1.0],
        "pump_up_ua": [up_ua or pump_ua] * 2,
        "pump_dn_ua": [pump_ua] * 2,
        "filter_pf": filter_pf,
        "start_v": 0.0,
    })
    return Params.from_dict(tree)


def expected_periods(params, slope, pump, filter_pf):
    # each period removes the fraction I S / C of the error, from -1600 ps to the
    # window, and the detector reads the error of the period that follows
    fraction = pump * slope * 1e-6 / filter_pf
    return math.ceil(math.log(params.dll_lock_acquire_ps / 1600.0) / math.log(1 - fraction)) + 1


def test_lock_time_of_a_linear_chain():
    params = linear_params()
    assert dll.lock_periods(params) == expected_periods(params, 4000.0, 20.0, 10.0)


def test_half_the_pump_current_takes_twice_as_long_about():
    fast = dll.lock_periods(linear_params(pump_ua=20.0))
    slow = dll.lock_periods(linear_params(pump_ua=10.0))
    assert slow / fast == pytest.approx(2.0, rel=0.05)


def test_only_the_up_current_acts_from_the_start_point():
    # the chain starts short, so only up pulses come until lock
    params = linear_params(up_ua=5.0)
    assert dll.lock_periods(params) == expected_periods(params, 4000.0, 5.0, 10.0)


def test_reset_pulls_vctl_down_at_the_sink_current():
    params = linear_params()
    loop = dll.Dll(params, locked=True)
    start = loop.vctl
    loop.step(True, 0.0, 0.0)
    step = params.dll_reset_ua * 1e-6 * 3.2e-9 / (params.dll_filter_pf * 1e-12)
    assert start - loop.vctl == pytest.approx(step, rel=1e-9)
    assert loop.lock == 0
    for _ in range(100000):
        loop.step(True, 0.0, 0.0)
    assert loop.vctl == params.dll_start_v


def test_detector_holds_lock_over_its_wider_window():
    params = linear_params()
    loop = dll.Dll(params, locked=True)
    loop.step(False, 0.0, 0.0)
    assert loop.lock == 1
    # c0 moved 45 ps in two periods: inside the release window, outside acquisition
    loop.step(False, 45.0, 0.0)
    assert loop.lock == 1
    loop.step(False, 100.0, 0.0)
    assert loop.lock == 0
    # back inside the release window but outside acquisition: still unlocked
    loop.step(False, 0.0, 45.0)
    assert loop.lock == 0


def test_sweep_that_misses_two_periods_fails():
    tree = Params.load(NOMINAL).to_dict()
    tree["dll"]["delay_ps"] = [3000.0, 3500.0, 4000.0, 4500.0, 5000.0]
    with pytest.raises(Exception, match="two periods"):
        Params.from_dict(tree)
