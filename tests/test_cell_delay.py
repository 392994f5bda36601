# ==============================================================================
# test_cell_delay.py        clock cell delay from two waveforms
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

PATH = pathlib.Path(__file__).resolve().parent.parent / "tools" / "window_cell_delay.py"
SPEC = importlib.util.spec_from_file_location("window_cell_delay", PATH)
cell = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cell)

PERIOD = 3.2e-9


def square(time, shift):
    phase = np.mod(time - shift, PERIOD)
    return np.where(phase < PERIOD / 2, 1.2, 0.0) * np.clip(phase / 50e-12, 0, 1)


def waves(delay):
    time = np.linspace(0, 4 * PERIOD, 40001)
    return time, square(time, 0.8e-9), square(time, 0.8e-9 + delay)


@pytest.mark.parametrize("delay", [200e-12, 400e-12])
def test_known_delay(delay):
    time, start, end = waves(delay)
    assert cell.cell_delay(time, start, end, 0.6, PERIOD) == pytest.approx(delay, abs=2e-12)


def test_swapped_waves_give_the_rest_of_the_period():
    time, start, end = waves(300e-12)
    assert cell.cell_delay(time, end, start, 0.6, PERIOD) == pytest.approx(PERIOD - 300e-12, abs=2e-12)


def test_flat_output_raises():
    time, start, end = waves(300e-12)
    with pytest.raises(cell.DelayError):
        cell.cell_delay(time, start, np.zeros_like(end), 0.6, PERIOD)


def test_garbled_wave_raises():
    time, start, end = waves(300e-12)
    end[10] = np.nan
    with pytest.raises(cell.waves.WaveformError):
        cell.cell_delay(time, start, end, 0.6, PERIOD)
