# ==============================================================================
# instants.py               edge pairing for the stage comparison
# ==============================================================================

import numpy as np


class PairingError(ValueError):
    pass


def _edges(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise PairingError("%s must be a list of finite times" % name)
    if np.any(np.diff(values) < 0):
        raise PairingError("%s must not fall" % name)
    return values


def edge_before(targets, edges, within):
    """The latest edge at or before each target and no more than within (s) ahead of it."""
    targets = np.asarray(targets, dtype=float)
    edges = _edges("edges", edges)
    if edges.size == 0:
        raise PairingError("no edges to pair")
    index = np.searchsorted(edges, targets, side="right") - 1
    if np.any(index < 0):
        raise PairingError("a target at %.4g s has no edge before it" % targets[index < 0][0])
    found = edges[index]
    if np.any(targets - found > within):
        far = int(np.argmax(targets - found))
        raise PairingError("the edge before %.4g s lies %.4g s ahead, more than %.4g s"
                           % (targets[far], targets[far] - found[far], within))
    return found


def delays_after(inputs, outputs, low, high):
    """Delay (s) from each input to the first output more than low and at most high after it, NaN where none."""
    inputs = _edges("inputs", inputs)
    outputs = _edges("outputs", outputs)
    if high <= low:
        raise PairingError("the window %.4g to %.4g s is empty" % (low, high))
    index = np.searchsorted(outputs, inputs + low, side="right")
    delays = np.full(inputs.size, np.nan)
    valid = index < outputs.size
    delays[valid] = outputs[index[valid]] - inputs[valid]
    delays[delays > high] = np.nan
    return delays
