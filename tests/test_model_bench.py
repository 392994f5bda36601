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


def test_deck_times_add_retries_and_keep_a_failed_run(monkeypatch):
    clock = iter([0.0, 4.0, 10.0, 11.5, 20.0, 27.0])
    monkeypatch.setattr(ngspice, "cpu_seconds", lambda: next(clock))

    def run(deck):
        if deck.endswith("bad.sp"):
            raise ngspice.SimulationError("bad.sp failed")
        return "log"

    times = bench.DeckTimes(run)
    assert times("/runs/sweep0.sp") == "log"
    times("/runs/sweep0.sp")
    with pytest.raises(ngspice.SimulationError):
        times("/runs/bad.sp")
    assert times.seconds == {"sweep0": 5.5, "bad": 7.0}


def test_parked_figures_give_both_ends_and_the_swing():
    import types
    import numpy as np
    from model import ber, jitter
    law = types.SimpleNamespace(dac_ps=list(2000.0 - 25.0 * np.arange(64)))
    estimate = ber.Estimate(log10_rate=-40.0, bits=100, slips=0, early_ps=200.0, late_ps=150.0,
                            sigma_ps=10.0)
    run = jitter.Run(estimate=estimate, offset_ps=-12.5, sj_phase=0.0, start_code=20, lock_code=20,
                     lock_ps=1505.0, code_min=11, code_max=28, phase_min_ps=-230.0, phase_max_ps=250.0,
                     peak_error_ps=60.0, slips=1, lost_or_repeated=2, value_errors=0,
                     hunting_ps=20.0, plain_ps=100.0)
    printed = {}
    bench.parked_figures(law, {"steepest": (20, run)}, printed.__setitem__)
    # the loop's range is the whole law, 425 to 2000 ps, since the table
    # reaches the end codes
    assert printed["jtol_high_end_steepest_ui"] == pytest.approx(0.61875)
    assert printed["jtol_low_end_steepest_ui"] == pytest.approx(1.35)
    assert (printed["jtol_swing_low_steepest_ps"], printed["jtol_swing_high_steepest_ps"]) == (230.0, 250.0)
    assert (printed["jtol_code_min_steepest"], printed["jtol_code_max_steepest"]) == (11, 28)
    assert printed["jtol_slips_steepest"] == 3


def test_a_parked_run_off_its_code_fails_the_row(monkeypatch):
    from model import ber, jitter
    estimate = ber.Estimate(log10_rate=-40.0, bits=100, slips=0, early_ps=200.0, late_ps=150.0,
                            sigma_ps=10.0)
    monkeypatch.setattr(jitter, "parked_codes", lambda params: (14, 44))

    def parked(params, ctle_code, latency, gain, code, **options):
        if code == 14:
            raise jitter.JitterError("parked run at code 14 locked at code 17")
        return estimate

    runs, failed = bench.parked_runs(None, 3, 5, 3 / 32, False, parked=parked)
    assert runs == {"flattest": (44, estimate)}
    assert failed == {"steepest": "parked run at code 14 locked at code 17"}
    held = [type("Run", (), {"estimate": estimate})()]
    assert bench.jitter_rate(held, failed) == 0.0
    assert bench.jitter_rate(held, {}) == -40.0


def test_no_code_inside_the_range_fails_both_parked_runs(monkeypatch):
    from model import jitter

    def no_code(params):
        raise jitter.JitterError("no code lies 0.40 UI inside the loop's range")

    monkeypatch.setattr(jitter, "parked_codes", no_code)
    runs, failed = bench.parked_runs(None, 3, 5, 3 / 32, False)
    assert runs == {} and list(failed) == ["parked"]


def test_the_row_takes_the_worst_run_in_either_order():
    from model import ber
    low = ber.Estimate(log10_rate=-40.0, bits=100, slips=0, early_ps=200.0, late_ps=150.0, sigma_ps=10.0)
    high = ber.Estimate(log10_rate=-13.0, bits=100, slips=0, early_ps=90.0, late_ps=80.0, sigma_ps=10.0)
    runs = [type("Run", (), {"estimate": item})() for item in (low, high)]
    assert bench.jitter_rate(runs, {}) == -13.0
    assert bench.jitter_rate(runs[::-1], {}) == -13.0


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


def run_checks(monkeypatch, tmp_path, boundary_seen, bench_errors=0, **replay):
    from model.params import Params
    from ormatch import training
    replayed = {"seam_word": 26169, "replay_checked": 136, "replay_model_bits": 8,
                "replay_in_sync": True, "replay_boundaries": [3], "replay_phase_codes": [30],
                "replay_errors": 0, "replay_lane_bits": 128}
    replayed.update(replay)
    monkeypatch.setattr(training, "replay", lambda *arguments, **options: replayed)
    boundary, values = lane_values(boundary_seen)
    values["bench_errors"] = bench_errors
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
    assert printed["margin_error_pct"] == max(printed["margin_error_early_pct"],
                                              printed["margin_error_late_pct"])
    assert printed["margin_error_early_pct"] == pytest.approx(
        abs(printed["model_early_ps"] - 400.0) / 4.0)


@pytest.mark.parametrize("bench_errors, replay_errors", [(0, 3), (5, 0)])
def test_lane_errors_come_from_the_rtl_checker(monkeypatch, tmp_path, bench_errors, replay_errors):
    _, printed = run_checks(monkeypatch, tmp_path, 3, bench_errors=bench_errors,
                            replay_errors=replay_errors)
    assert printed["errors"] == replay_errors
    assert printed["bench_errors"] == bench_errors


def test_lane_bits_count_only_while_the_checker_is_in_sync(monkeypatch, tmp_path):
    _, printed = run_checks(monkeypatch, tmp_path, 3, replay_in_sync=False)
    assert (printed["bits"], printed["replay_in_sync"]) == (0, 0)
    _, printed = run_checks(monkeypatch, tmp_path, 3, replay_lane_bits=120)
    assert (printed["bits"], printed["replay_in_sync"]) == (120, 1)


def test_lane_checks_fail_when_the_lane_boundary_differs(monkeypatch, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="boundaries differ: trained 3, lane 2, model 3"):
        run_checks(monkeypatch, tmp_path, 2)
