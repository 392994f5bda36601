# ==============================================================================
# test_waves.py             level crossings
# ==============================================================================

import numpy as np
import pytest

from ormatch import waves
from ormatch.waves import WaveformError


def test_crossings_by_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert waves.crossings(time, voltage, 0.6, "rising") == pytest.approx([0.5])
    assert waves.crossings(time, voltage, 0.6, "falling") == pytest.approx([2.5])
    assert waves.crossings(time, voltage, 0.3, "both") == pytest.approx([0.25, 2.75])


def test_crossings_of_a_fine_ramp():
    time = np.linspace(0, 10e-9, 10001)
    phase = np.mod(time - 1e-9, 3.2e-9)
    wave = np.clip(phase / 50e-12, 0, 1) - np.clip((phase - 1.6e-9) / 50e-12, 0, 1)
    rising = waves.crossings(time, wave, 0.5, "rising")
    falling = waves.crossings(time, wave, 0.5, "falling")
    assert rising[:3] == pytest.approx([1.025e-9, 4.225e-9, 7.425e-9], abs=1e-13)
    assert falling[:2] == pytest.approx([2.625e-9, 5.825e-9], abs=1e-13)


def test_repeated_time_stamp_keeps_the_first_point():
    time = [0.0, 1.0, 1.0, 2.0]
    voltage = [0.0, 1.0, 0.0, 1.0]
    assert waves.crossings(time, voltage, 0.5, "rising") == pytest.approx([0.5])


@pytest.mark.parametrize("time, voltage", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([1.0, 1.0], [0.0, 1.0]),
    (["a", "b"], [0.0, 1.0]),
])
def test_crossings_reject_garbage(time, voltage):
    with pytest.raises(WaveformError):
        waves.crossings(time, voltage, 0.5)


def test_crossings_reject_unknown_edge():
    with pytest.raises(WaveformError):
        waves.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
