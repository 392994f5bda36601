# ==============================================================================
# compare.py                model sampling margin against the transistor lane
# ==============================================================================

import dataclasses

import numpy as np

from model.link import Link, PERIOD_PS, UI_PS
from model.pulse import START_PS
from ormatch import lane_measure


@dataclasses.dataclass
class Margin:
    least_ps:  float
    stage:     int
    boundary:  int
    errors:    int
    bits:      int
    stages:    list


def lane_frame(clock_edge_ps, data_start_ps):
    """Clock origin in the model's frame for a lane whose first bit leaves the driver at data_start_ps."""
    return clock_edge_ps + START_PS - data_start_ps


def scaled_chain(params, chain_scale):
    """Parameters with every stage increment scaled, as in a chain whose cells are all that much longer."""
    scale = float(chain_scale)
    if not np.isfinite(scale) or not 0.9 < scale < 1.1:
        raise ValueError("chain scale %r lies outside 0.9 to 1.1" % (chain_scale,))
    tree = params.to_dict()
    inner = [step * scale for step in params.steps_ps[:15]]
    tree["steps_ps"] = inner + [PERIOD_PS - sum(inner)]
    tree["first_increment_ps"] = params.first_increment_ps * scale
    return type(params).from_dict(tree)


def sampling_margin(params, ctle_code, phase_code, clock_origin_ps, first_bit, count,
                    channel="host15", chain_scale=1.0):
    """Least distance (ps) from a picked stage's sample to the nearest data crossing, fixed codes.

    The codes stay as the lane holds them, without random or sinusoidal
    jitter, and the bits are picked as the lane's own recovery picks them.
    chain_scale is the lane's clock chain delay over that of the deck the
    steps came from, because the lane's DLL is not settled when it is read.
    """
    if chain_scale != 1.0:
        params = scaled_chain(params, chain_scale)
    link = Link(params, channel=channel, rj_ps=0.0, dll_locked=True, clock_origin_ps=clock_origin_ps)
    link.set_codes(ctle_code, phase_code)
    start = first_bit * UI_PS + START_PS
    stop = (first_bit + count + 4) * UI_PS + START_PS
    words = []
    while not link.sample_times or link.sample_times[-1][-1] < stop + 2 * PERIOD_PS:
        words.append(link.next_word())
    first_word = next(index for index, times in enumerate(link.sample_times) if times[0] >= start)
    sent = np.array(link.sent_bits())
    recovery = lane_measure.recover_bits(np.array(words[first_word:]), sent, count)

    least = None
    for stage in recovery.picked_stages:
        for word in range(first_word, len(words)):
            time = link.sample_times[word][stage - 1]
            if not start <= time <= stop:
                continue
            distance = link.margins(word, stage - 1)[2]
            if least is None or distance < least[0]:
                least = (distance, stage)
    if least is None:
        raise ValueError("no picked sample lies in the compared bits")
    return Margin(least_ps=float(least[0]), stage=least[1], boundary=recovery.boundary,
                  errors=recovery.errors, bits=recovery.bits, stages=recovery.picked_stages)
