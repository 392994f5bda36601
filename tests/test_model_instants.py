# ==============================================================================
# test_model_instants.py    edge pairing of the stage comparison
# ==============================================================================

import numpy as np
import pytest

from model import instants


def test_edge_before_takes_the_latest_edge_within_reach():
    edges = np.array([1.0, 4.0, 7.0])
    assert instants.edge_before([4.5, 7.0, 9.9], edges, 3.0).tolist() == [4.0, 7.0, 7.0]
    with pytest.raises(instants.PairingError, match="more than"):
        instants.edge_before([11.0], edges, 3.0)
    with pytest.raises(instants.PairingError, match="no edge before"):
        instants.edge_before([0.5], edges, 3.0)


def test_delays_after_pair_each_input_in_its_window():
    inputs = np.array([0.0, 10.0, 20.0])
    outputs = np.array([2.0, 3.0, 12.5, 35.0])
    delays = instants.delays_after(inputs, outputs, 1.0, 4.0)
    assert delays[:2].tolist() == [2.0, 2.5] and np.isnan(delays[2])
    assert instants.delays_after(inputs, outputs, 2.0, 4.0)[0] == 3.0
    assert instants.delays_after([13.0], outputs, -1.0, 1.0).tolist() == [-0.5]


def test_pairing_rejects_garbage():
    with pytest.raises(instants.PairingError, match="must not fall"):
        instants.delays_after([2.0, 1.0], [3.0], 0.0, 1.0)
    with pytest.raises(instants.PairingError, match="finite"):
        instants.edge_before([1.0], [np.nan], 1.0)
    with pytest.raises(instants.PairingError, match="empty"):
        instants.delays_after([1.0], [2.0], 1.0, 1.0)
    with pytest.raises(instants.PairingError, match="no edges"):
        instants.edge_before([1.0], [], 1.0)
