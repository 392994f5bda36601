# ==============================================================================
# test_window_ground.py     couplings moved to ground in a netlist copy
# ==============================================================================

import importlib.util
import pathlib

import pytest

from ormatch import extraction

PATH = pathlib.Path(__file__).resolve().parent.parent / "tools" / "window_ground.py"
SPEC = importlib.util.spec_from_file_location("window_ground", PATH)
ground = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ground)

CASE = (pathlib.Path(__file__).parent / "cases" / "ramp_coupling.spice").read_text()


def test_matched_couplings_grounded_and_totals_kept():
    text, count, farads = ground.ground_couplings(CASE, r"^xa_r[pn] xa_[xy][pn]$")
    assert count == 6
    assert farads == pytest.approx(1.4e-15)
    pairs = extraction.couplings(text)
    assert ("xa_rp", "xa_yn") not in pairs and ("xa_rn", "xa_xp") not in pairs
    assert pairs[("xa_rn", "xa_vn")] == pytest.approx(0.6e-15)
    assert pairs[("xa_rn", "xa_rp")] == pytest.approx(0.5e-15)
    before = extraction.net_capacitance(CASE)
    after = extraction.net_capacitance(text)
    for net in ("xa_rp", "xa_rn", "xa_yp", "xa_xn"):
        assert after[net] == pytest.approx(before[net])
    assert after["vss"] == pytest.approx(before["vss"] + 2.8e-15)


def test_pair_matched_in_reverse_order():
    # C5 is written xa_xp xa_rn
    _, count, farads = ground.ground_couplings(CASE, r"^xa_rn xa_xp$")
    assert count == 1 and farads == pytest.approx(0.3e-15)


def test_supply_capacitors_left_alone():
    _, count, _ = ground.ground_couplings(CASE, r"^xa_r[pn] ")
    assert count == 10


def test_no_match_raises():
    with pytest.raises(ground.GroundError):
        ground.ground_couplings(CASE, r"^nowhere ")


def test_garbled_value_raises():
    with pytest.raises(extraction.ExtractionError):
        ground.ground_couplings("C1 xa_rp xa_yn 1x\n", r"^xa_rp ")


def test_load_added_to_matched_nets_inside_the_subcircuit():
    text, nets = ground.load_nets(CASE, r"xa_r[pn]", 0.7e-15)
    assert nets == ["xa_rn", "xa_rp"]
    assert text.index("Cload") < text.index(".ends")
    before = extraction.net_capacitance(CASE)
    after = extraction.net_capacitance(text)
    assert after["xa_rp"] - before["xa_rp"] == pytest.approx(0.7e-15)
    assert after["xa_rn"] - before["xa_rn"] == pytest.approx(0.7e-15)
    assert after["xa_yp"] == pytest.approx(before["xa_yp"])


def test_load_pattern_matches_whole_names():
    _, nets = ground.load_nets(CASE, r"xa_rn", 0.7e-15)
    assert nets == ["xa_rn"]
    with pytest.raises(ground.GroundError):
        ground.load_nets(CASE, r"xa_r", 0.7e-15)


@pytest.mark.parametrize("farads", [0.0, -0.7e-15])
def test_load_not_positive_raises(farads):
    with pytest.raises(ground.GroundError):
        ground.load_nets(CASE, r"xa_rn", farads)


def test_load_without_ends_raises():
    with pytest.raises(ground.GroundError):
        ground.load_nets("C1 xa_rp xa_yn 1f\n", r"xa_rp", 0.7e-15)


def test_load_garbled_value_raises():
    with pytest.raises(extraction.ExtractionError):
        ground.load_nets("C1 xa_rp xa_yn 1x\n.ends\n", r"xa_rp", 0.7e-15)
