# ==============================================================================
# test_model_bench.py       loop settings read by the model bench
# ==============================================================================

import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ormatch import lane_run, ngspice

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


# ------------------------------------------------------------------------------
# Lane checks after the transistor run
# ------------------------------------------------------------------------------

LANE_TT = ROOT / "tests" / "cases" / "model_lane_tt.json"
LANE_ORIGIN = 62.5 + 190.571 + 2000.0 - lane_run.DATA_START * 1e12
LEAD_WORDS = 10


def lane_values(boundary_seen):
    """Figures of a lane exactly like the typical model, at the trained codes 4 and 30."""
    import numpy as np
    from model import compare
    from model.params import Params
    from ormatch import lane_measure

    link = compare.fixed_link(Params.load(LANE_TT), 4, 30, LANE_ORIGIN)
    words = np.array([link.next_word() for _ in range(LEAD_WORDS + 34)][LEAD_WORDS:LEAD_WORDS + 32])
    sent = np.array([link.sent(index) for index in range(200)])
    recovery = lane_measure.recover_bits(words, sent, 127)
    first_bit = lane_measure.first_pick_bit(recovery)
    picks = lane_measure.lane_picks(recovery.boundary, first_bit, 32)
    distances = lane_measure.Distances(early_ps=400.0, early_stage=3, early_bit=first_bit + 1,
                                       late_ps=280.0, late_stage=7, late_bit=first_bit + 2,
                                       stages=sorted(set(stage for _, _, stage in picks)))
    values = {"words": [int(word) for word in words],
              "first_bit": first_bit, "picks": [(bit, stage) for bit, _, stage in picks],
              "lane_boundary": boundary_seen, "bench_errors": 0, "dll_lock_min_v": 1.2,
              "eye_height_mv": 436.0, "eye_width_ui": 0.946, "eye_width_80mv_ui": 0.89,
              "energy_pj_per_bit": 10.7, "words_read": 32, "cpu_s": 1.0, "distances": distances,
              "clock_span_ps": 5985.6}
    return recovery.boundary, values


def run_checks(monkeypatch, tmp_path, boundary_seen):
    from model.params import Params
    from ormatch import training
    replayed = {"seam_word": 26169, "replay_checked": 136, "replay_model_bits": 8,
                "replay_in_sync": True, "replay_boundaries": [3], "replay_phase_codes": [30],
                "replay_errors": 0, "replay_lane_bits": 128}
    monkeypatch.setattr(training, "replay", lambda *arguments, **options: replayed)
    boundary, values = lane_values(boundary_seen)
    printed = {}
    result = {"ctle_code": 4, "phase_code": 30, "boundary": boundary}
    bench.lane_checks(tmp_path, Params.load(LANE_TT), LANE_TT, {"clock_span_ps": 6026.8}, result, values,
                      {"clock_origin_ps": LANE_ORIGIN},
                      lambda name, value: printed.__setitem__(name, value))
    return boundary, printed


def test_lane_checks_print_the_replay_and_the_same_boundary(monkeypatch, tmp_path):
    boundary, printed = run_checks(monkeypatch, tmp_path, 3)
    assert boundary == 3
    assert (printed["errors"], printed["bits"]) == (0, 128)
    assert printed["model_boundary"] == printed["lane_boundary"] == 3
    assert printed["margin_ps"] == 280.0
    assert 0.0 <= printed["margin_error_pct"] < 100.0


def test_lane_checks_fail_when_the_lane_boundary_differs(monkeypatch, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="boundaries differ: trained 3, lane 2, model 3"):
        run_checks(monkeypatch, tmp_path, 2)
