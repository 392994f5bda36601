# ==============================================================================
# test_model_bench.py       loop settings read by the model bench
# ==============================================================================

import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ormatch import ngspice

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_loop_settings_from_the_training_run():
    assert bench.loop_settings({"latency_words": 5, "falling_only": 1}) == (5, 3 / 32, True)
    assert bench.loop_settings({"latency_words": 5.0, "falling_only": 0}) == (5, 3 / 32, False)


@pytest.mark.parametrize("result, missing", [({"falling_only": 1}, "latency"),
                                             ({"latency_words": 5}, "polarity")])
def test_loop_settings_fail_on_a_missing_figure(result, missing):
    with pytest.raises(ngspice.SimulationError, match=missing):
        bench.loop_settings(result)
