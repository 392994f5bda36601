# ==============================================================================
# test_lane_replay.py       lane words replayed through the RTL checker
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.params import Params
from model import compare
from ormatch import lane_run, training

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.json"
LANE_WORDS = 32
LEAD_WORDS = 20

# The typical corner's parameters from the lane bench, in its clock frame
# (clock entry 190.571 ps), trained to boundary 3 before the calibration
# table reached the DAC's end codes, and train to 0 with it. With the clock
# one sample later they train to 2, and the nominal ones to 1, so both seam
# windows are replayed.
LANE_TT = ROOT / "tests" / "cases" / "model_lane_tt.json"
LANE_ORIGIN = compare.lane_frame(62.5 + 190.571, lane_run.DATA_START * 1e12)
NOMINAL_ORIGIN = LANE_ORIGIN + 200.0
CASES = {"nominal": (NOMINAL, NOMINAL_ORIGIN), "lane_tt": (LANE_TT, LANE_ORIGIN),
         "lane_tt_late": (LANE_TT, LANE_ORIGIN + 200.0)}
LANE_TT_MISS = pytest.mark.xfail(strict=True, reason="listed miss: with the calibration table "
                                 "reaching the end codes these parameters train to boundary 0")


# ------------------------------------------------------------------------------
# Seam arithmetic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("next_word, last_bit, first_bit", [(100, 5, 9), (101, 5, 9), (100, 120, 3),
                                                            (7, 0, 126), (50, 40, 40)])
def test_seam_continues_the_prbs_on_a_first_word(next_word, last_bit, first_bit):
    word = training.seam_word(next_word, last_bit, first_bit)
    assert word >= next_word
    assert (word - next_word) % 2 == 0
    assert (last_bit + 4 * (word - next_word + 1) - first_bit) % 127 == 0
    assert word < next_word + 2 * 127


@pytest.mark.parametrize("boundary, pairs, model_bits", [(0, 17, 8), (1, 17, 8), (2, 16, 0), (3, 16, 0)])
def test_seam_window(boundary, pairs, model_bits):
    assert training.seam_window(boundary, LANE_WORDS) == (pairs, model_bits)


def test_replay_mismatch_names_the_figure():
    trained = {"state": "LOCKED", "ctle_code": 5, "phase_code": 26, "boundary": 3,
               "falling_only": 0, "link_words": 100}
    assert training.replay_mismatch(dict(trained), trained) is None
    assert "phase_code" in training.replay_mismatch(dict(trained, phase_code=27), trained)
    missing = dict(trained)
    del missing["boundary"]
    assert "no boundary" in training.replay_mismatch(trained, missing)


def test_replay_rejects_odd_or_wide_words(tmp_path):
    for words in ([1, 2, 3], [1 << 16, 0], [5]):
        with pytest.raises(training.TrainingError, match="16-bit words"):
            training.replay(NOMINAL, tmp_path, {}, words, 0)


# ------------------------------------------------------------------------------
# RTL replay of model words in the lane's place
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def build_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("replay")


@pytest.fixture(scope="module")
def trained(build_folder):
    results = {}

    def result(case):
        if case not in results:
            params, origin = CASES[case]
            options = {"clock_origin_ps": origin} if origin is not None else None
            results[case] = training.train(params, build_folder, link_options=options, jobs=1)
            assert results[case]["state"] == "LOCKED"
        return results[case]
    return result


def lane_words(case, result):
    """Words of the fixed-code model at the trained codes, and the bit that word 0 picks first."""
    params, origin = CASES[case]
    link = compare.fixed_link(Params.load(params), result["ctle_code"], result["phase_code"], origin)
    words = [link.next_word() for _ in range(LEAD_WORDS + LANE_WORDS)][LEAD_WORDS:]
    pick = (result["boundary"] + 2) % 4
    return words, link.bit_at(LEAD_WORDS, pick), pick


@pytest.mark.parametrize("case, boundary", [("nominal", 1), pytest.param("lane_tt", 3, marks=LANE_TT_MISS),
                                            ("lane_tt_late", 2)])
def test_replay_counts_a_wrong_bit_at_either_end_of_the_lane_words(build_folder, trained, case,
                                                                   boundary):
    result = trained(case)
    assert result["boundary"] == boundary
    words, first_bit, pick = lane_words(case, result)

    # A wrong bit is three samples wide, because the widening filter drops one alone
    last = pick + 4 * ((15 - pick) // 4)
    words[0] ^= 0b111 << max(pick - 1, 0) if pick else 0b11
    words[-1] ^= 0b111 << min(last - 1, 13)
    params, origin = CASES[case]
    options = {"clock_origin_ps": origin} if origin is not None else None
    replayed = training.replay(params, build_folder, result, words, first_bit, link_options=options)
    pairs, model_bits = training.seam_window(result["boundary"], LANE_WORDS)
    assert replayed["replay_in_sync"]
    assert replayed["replay_checked"] == 8 * pairs
    assert replayed["replay_lane_bits"] == 4 * LANE_WORDS
    assert replayed["replay_errors"] == 2
    assert replayed["replay_boundaries"] == [result["boundary"]]
