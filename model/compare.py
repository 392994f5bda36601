# ==============================================================================
# compare.py                model sampling margin against the transistor lane
# ==============================================================================

import numpy as np

from model.link import Link, UI_PS
from model.pulse import START_PS
from ormatch import lane_measure

MARGIN_STAGES = 16


class ComparisonError(ValueError):
    pass


def lane_frame(clock_edge_ps, data_start_ps):
    """Clock origin in the model's frame for a lane whose first bit leaves the driver at data_start_ps."""
    return clock_edge_ps + START_PS - data_start_ps


def fixed_link(params, ctle_code, phase_code, clock_origin_ps, channel="host15"):
    """The link at fixed codes with a settled DLL and no random jitter, as the lane holds it."""
    link = Link(params, channel=channel, rj_ps=0.0, dll_locked=True, clock_origin_ps=clock_origin_ps)
    link.set_codes(ctle_code, phase_code)
    return link


def model_distances(params, ctle_code, phase_code, clock_origin_ps, boundary, picks,
                    channel="host15"):
    """Model boundary and signed distances of the lane's picks, as (bit sent, stage) pairs.

    Each bit must be picked on the same stage as in the lane, and the
    lane's boundary must be the model's own, from its transition histogram
    over those bits. Where the model's transitions fall on one sample, both
    boundaries beside it are its own, and the lane's is taken if it is one of
    them.
    """
    picks = [(int(bit), int(stage)) for bit, stage in picks]
    if not picks:
        raise ComparisonError("no pick to compare")
    first = min(bit for bit, _ in picks)
    last = max(bit for bit, _ in picks)
    link = fixed_link(params, ctle_code, phase_code, clock_origin_ps, channel)

    # Words up to two bits past the last pick
    words = []
    while not words or link.bit_at(len(words) - 1, 0) <= last + 2:
        words.append(link.next_word())
    located = {}
    for word in range(len(words)):
        for sample in range(MARGIN_STAGES):
            located.setdefault((link.bit_at(word, sample), sample + 1), word)

    # The model's own boundary over the compared words
    inside = [word for word in range(len(words))
              if first <= link.bit_at(word, 0) and link.bit_at(word, MARGIN_STAGES - 1) <= last]
    if len(inside) % 2:
        inside = inside[:-1]
    sent = np.array([link.sent(index) for index in range(last + 3)], dtype=np.uint8)
    histogram = lane_measure.transition_histogram(lane_measure.drop_isolated(
        lane_measure.word_samples(np.array([words[word] for word in inside])).reshape(-1)))
    own = lane_measure.boundary_candidates(histogram)
    if boundary not in own:
        raise ComparisonError("the model's boundary is %s, the lane's %d (transitions %s)"
                              % (" or ".join(map(str, own)), boundary, histogram.tolist()))
    own = boundary

    timed = []
    for bit, stage in picks:
        if (bit, stage) not in located:
            raise ComparisonError("the model does not pick bit %d on stage %d" % (bit, stage))
        timed.append((bit, stage, link.sample_times[located[(bit, stage)]][stage - 1] * 1e-12))
    polarity = np.array(link.cross_polarity)
    times = np.array(link.cross_det) * 1e-12
    rising = {stage: np.sort(times[polarity == 1]) for stage in range(1, MARGIN_STAGES + 1)}
    falling = {stage: np.sort(times[polarity == 0]) for stage in range(1, MARGIN_STAGES + 1)}
    distances = lane_measure.signed_distances(timed, rising, falling, sent, UI_PS * 1e-12)
    return own, distances


def agreement(model, lane):
    """Model margin less the transistors' (%), with the early and late differences (ps)."""
    if model.stages != lane.stages:
        raise ComparisonError("the model picks stages %s, the lane %s" % (model.stages, lane.stages))
    if lane.least_ps <= 0:
        raise ComparisonError("the lane's margin is %.1f ps, so a sample lies outside its bit"
                              % lane.least_ps)
    return {
        "margin_error_pct": abs(model.least_ps - lane.least_ps) / lane.least_ps * 100.0,
        "early_error_ps": model.early_ps - lane.early_ps,
        "late_error_ps": model.late_ps - lane.late_ps,
    }
