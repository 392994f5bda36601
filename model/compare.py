# ==============================================================================
# compare.py                model sampling margin against the transistor lane
# ==============================================================================

import dataclasses

import numpy as np

from model.link import Link, UI_PS
from model.pulse import START_PS
from ormatch import lane_measure

MARGIN_STAGES = 16
SAMPLES_PER_BIT = 4


class ComparisonError(ValueError):
    pass


@dataclasses.dataclass
class ModelSide:
    boundary:   int
    candidates: list
    picks:      list
    distances:  lane_measure.Distances
    link:       Link
    timed:      list


def lane_frame(clock_edge_ps, data_start_ps):
    """Clock origin in the model's frame for a lane whose first bit leaves the driver at data_start_ps."""
    return clock_edge_ps + START_PS - data_start_ps


def fixed_link(params, ctle_code, phase_code, clock_origin_ps, channel="host15"):
    """The link at fixed codes with a settled DLL and no random jitter, as the lane holds it."""
    link = Link(params, channel=channel, rj_ps=0.0, dll_locked=True, clock_origin_ps=clock_origin_ps)
    link.set_codes(ctle_code, phase_code)
    return link


def own_picks(link, words, boundary):
    """(bit sent, stage) -> word of every sample that the model picks at a boundary."""
    first = (int(boundary) + 2) % SAMPLES_PER_BIT
    picks = {}
    for word in words:
        for sample in range(first, MARGIN_STAGES, SAMPLES_PER_BIT):
            picks.setdefault((link.bit_at(word, sample), sample + 1), word)
    return picks


def model_distances(params, ctle_code, phase_code, clock_origin_ps, picks, channel="host15"):
    """The model's own boundary and picks over the lane's bits, and the signed distances there.

    picks are the lane's (bit sent, stage) pairs. The model must pick every
    one of those bits on the same stage at a boundary of its own transition
    histogram. Where the model's transitions fall on one sample, two
    boundaries hold them all, and the one whose picks are the lane's is taken.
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

    # Own boundary over the compared words
    inside = [word for word in range(len(words))
              if first <= link.bit_at(word, 0) and link.bit_at(word, MARGIN_STAGES - 1) <= last]
    if len(inside) % 2:
        inside = inside[:-1]
    if not inside:
        raise ComparisonError("no whole model word lies within bits %d to %d" % (first, last))
    histogram = lane_measure.transition_histogram(lane_measure.drop_isolated(
        lane_measure.word_samples(np.array([words[word] for word in inside])).reshape(-1)))
    candidates = lane_measure.boundary_candidates(histogram)

    # Own picks against the lane's
    chosen = {b: own_picks(link, range(len(words)), b) for b in candidates}
    matched = [b for b in candidates if all(pick in chosen[b] for pick in picks)]
    if not matched:
        missing = [pick for pick in picks if pick not in chosen[candidates[0]]]
        raise ComparisonError("the model's boundary is %s (transitions %s) and it does not pick "
                              "bit %d on stage %d as the lane does"
                              % (" or ".join(map(str, candidates)), histogram.tolist(), *missing[0]))
    boundary = matched[0]
    located = chosen[boundary]

    # Signed distances at the model's own sample instants
    timed = [(bit, stage, link.sample_times[located[(bit, stage)]][stage - 1] * 1e-12)
             for bit, stage in picks]
    sent = np.array([link.sent(index) for index in range(last + 3)], dtype=np.uint8)
    rising, falling = {}, {}
    for stage in range(1, MARGIN_STAGES + 1):
        up, down = link.tap_crossings(stage)
        rising[stage], falling[stage] = up * 1e-12, down * 1e-12
    distances = lane_measure.signed_distances(timed, rising, falling, sent, UI_PS * 1e-12)
    stages = sorted(set(stage for bit, stage in located if first <= bit <= last))
    distances = dataclasses.replace(distances, stages=stages)
    return ModelSide(boundary=boundary, candidates=candidates, picks=sorted(located),
                     distances=distances, link=link, timed=timed)


def agreement(model, lane):
    """Early and late distances of the model against the same sides of the lane.

    margin_error_pct is the worse of the two side errors, each against the
    lane's own distance on that side.
    """
    if model.stages != lane.stages:
        raise ComparisonError("the model picks stages %s, the lane %s" % (model.stages, lane.stages))
    for side in ("early", "late"):
        if getattr(lane, side + "_ps") <= 0:
            raise ComparisonError("the lane's %s distance is %.1f ps, so a sample lies outside "
                                  "its bit" % (side, getattr(lane, side + "_ps")))
    early = abs(model.early_ps - lane.early_ps) / lane.early_ps * 100.0
    late = abs(model.late_ps - lane.late_ps) / lane.late_ps * 100.0
    return {
        "margin_error_pct": max(early, late),
        "margin_error_early_pct": early,
        "margin_error_late_pct": late,
        "least_error_pct": abs(model.least_ps - lane.least_ps) / lane.least_ps * 100.0,
        "early_error_ps": model.early_ps - lane.early_ps,
        "late_error_ps": model.late_ps - lane.late_ps,
    }
