# ==============================================================================
# test_window.py            window steps, polarity gaps and levels
# ==============================================================================

import numpy as np
import pytest

from ormatch import ngspice
from ormatch import window as measure

PERIOD = 3.2e-9
UNIT = 0.8e-9
PS = 1e-12


# ------------------------------------------------------------------------------
# Synthetic flop pins
# ------------------------------------------------------------------------------

def pins(first, spacing, count, cells):
    """Edge times of the pin ahead and of stages 0 to 3, each cell delay added in turn."""
    edges = first + spacing * np.arange(count)
    found = [edges]
    for cell in cells:
        edges = edges + cell
        found.append(edges)
    return found


def window_steps(data_cells, clock_cells=(400 * PS,) * 4):
    data = pins(0.5e-9, 2 * UNIT, 12, data_cells)
    clock = pins(0.2e-9, PERIOD, 6, clock_cells)
    return measure.stage_steps(data, clock, UNIT / 2, PERIOD / 2)


# ------------------------------------------------------------------------------
# Steps and step error
# ------------------------------------------------------------------------------

def test_equal_cells_give_four_200_ps_steps():
    found, data, clock = window_steps([200 * PS] * 4)
    assert np.allclose(found, [200 * PS] * 4, atol=0.01 * PS)
    assert np.allclose(data, 200 * PS) and np.allclose(clock, 400 * PS)


def test_one_fast_data_cell_gives_a_230_ps_step_and_an_error_of_30_ps():
    found, _, _ = window_steps([200 * PS, 200 * PS, 170 * PS, 200 * PS])
    assert found[2] == pytest.approx(230 * PS, abs=0.01 * PS)
    assert measure.step_error(found) == pytest.approx(30 * PS, abs=0.01 * PS)


def test_a_slow_clock_cell_moves_its_own_step_only():
    found, _, _ = window_steps([200 * PS] * 4, [400 * PS, 430 * PS, 400 * PS, 400 * PS])
    assert found[1] == pytest.approx(230 * PS, abs=0.01 * PS)
    assert np.allclose(np.delete(found, 1), 200 * PS, atol=0.01 * PS)


@pytest.mark.parametrize("steps_ps, worst", [
    ([200, 180, 225, 200], 25),
    ([200, 225, 180, 200], 25),
    ([212, 200, 200, 169], 31),
    ([169, 200, 200, 212], 31),
])
def test_step_error_is_the_worst_in_either_order(steps_ps, worst):
    assert measure.step_error(np.array(steps_ps) * PS) == pytest.approx(worst * PS)


def test_step_error_of_both_directions_takes_the_worse():
    rising, falling = np.array([200, 205, 200, 200]) * PS, np.array([200, 200, 188, 200]) * PS
    assert measure.step_error(np.concatenate([rising, falling])) == pytest.approx(12 * PS)
    assert measure.step_error(np.concatenate([falling, rising])) == pytest.approx(12 * PS)


def test_clock_less_data_sign_is_kept():
    found, _, _ = window_steps([300 * PS] * 4)
    assert np.allclose(found, 100 * PS, atol=0.01 * PS)
    assert measure.step_error(found) == pytest.approx(100 * PS)


def test_swapped_pins_fail():
    data = pins(0.5e-9, 2 * UNIT, 12, [200 * PS] * 4)
    clock = pins(0.2e-9, PERIOD, 6, [400 * PS] * 4)
    data[1], data[2] = data[2], data[1]
    with pytest.raises(measure.WindowError, match="pair"):
        measure.stage_steps(data, clock, UNIT / 2, PERIOD / 2)
    data = pins(0.5e-9, 2 * UNIT, 12, [200 * PS] * 4)
    clock[3], clock[4] = clock[4], clock[3]
    with pytest.raises(measure.WindowError, match="pair"):
        measure.stage_steps(data, clock, UNIT / 2, PERIOD / 2)


def test_missing_or_garbled_pins_fail():
    data = pins(0.5e-9, 2 * UNIT, 12, [200 * PS] * 4)
    clock = pins(0.2e-9, PERIOD, 6, [400 * PS] * 4)
    with pytest.raises(measure.WindowError, match="5 needed"):
        measure.stage_steps(data[:4], clock, UNIT / 2, PERIOD / 2)
    with pytest.raises(measure.WindowError, match="no edges"):
        measure.stage_steps(data[:3] + [np.array([])] + data[4:], clock, UNIT / 2, PERIOD / 2)
    garbled = [edges.copy() for edges in clock]
    garbled[2][1] = np.nan
    with pytest.raises(measure.WindowError, match="NaN"):
        measure.stage_steps(data, garbled, UNIT / 2, PERIOD / 2)
    with pytest.raises(measure.WindowError, match="numeric"):
        measure.stage_steps(data[:4] + [["x", "y"]], clock, UNIT / 2, PERIOD / 2)
    for steps in ([], [200 * PS] * 3, [200 * PS, np.nan, 200 * PS, 200 * PS]):
        with pytest.raises(measure.WindowError):
            measure.step_error(steps)


def test_clock_cell_delay_over_four_cells():
    clock = pins(0.2e-9, PERIOD, 6, [390 * PS, 400 * PS, 410 * PS, 420 * PS])
    assert measure.clock_cell_delay(clock[0], clock[4], 4, 0.0, UNIT / 2) == pytest.approx(405 * PS)


def test_a_chain_slower_than_a_period_is_read_as_such():
    clock = pins(0.2e-9, PERIOD, 6, [1900 * PS] * 4)
    later = clock[4][clock[4] < 20e-9]
    assert measure.clock_cell_delay(clock[0], later, 4, 0.0, UNIT / 2) == pytest.approx(1900 * PS)


def test_clock_cell_delay_reads_from_its_start_and_fails_on_lost_edges():
    clock = pins(0.2e-9, PERIOD, 6, [400 * PS] * 4)
    late = clock[4].copy()
    late[:2] += 30 * PS
    assert measure.clock_cell_delay(clock[0], late, 4, 2 * PERIOD, UNIT / 2) == pytest.approx(400 * PS)
    with pytest.raises(measure.WindowError, match="do not pair"):
        measure.clock_cell_delay(clock[0], np.delete(clock[4], 1), 4, 0.0, UNIT / 2)
    with pytest.raises(measure.WindowError, match="needed"):
        measure.clock_cell_delay(clock[0], clock[4], 4, 5 * PERIOD, UNIT / 2)
    with pytest.raises(measure.WindowError, match="do not pair"):
        measure.clock_cell_delay(clock[4], clock[0], 4, 0.0, UNIT / 2)


# ------------------------------------------------------------------------------
# Polarity gap
# ------------------------------------------------------------------------------

def gap_edges(rise_delay, fall_delay, count=10):
    rises = 0.5e-9 + 2 * UNIT * np.arange(count)
    falls = rises + UNIT
    return rises, falls, rises + rise_delay, falls + fall_delay


def test_gap_is_falling_less_rising():
    rises, falls, pin_rise, pin_fall = gap_edges(1000 * PS, 1007 * PS)
    gap = measure.polarity_gap(rises, falls, pin_rise, pin_fall, 0.0, 20e-9, UNIT / 2)
    assert gap == pytest.approx(7 * PS, abs=0.01 * PS)


def test_swapped_polarity_turns_the_sign():
    rises, falls, pin_rise, pin_fall = gap_edges(1000 * PS, 1007 * PS)
    swapped = measure.polarity_gap(falls, rises, pin_fall, pin_rise, 0.0, 20e-9, UNIT / 2)
    assert swapped == pytest.approx(-7 * PS, abs=0.01 * PS)


def test_gap_reads_only_its_window():
    rises, falls, pin_rise, pin_fall = gap_edges(1000 * PS, 1004 * PS)
    pin_fall[:3] += 20 * PS
    gap = measure.polarity_gap(rises, falls, pin_rise, pin_fall, falls[3] - 1e-12, 20e-9, UNIT / 2)
    assert gap == pytest.approx(4 * PS, abs=0.01 * PS)


def test_lost_edge_or_short_window_fails():
    rises, falls, pin_rise, pin_fall = gap_edges(1000 * PS, 1000 * PS)
    with pytest.raises(measure.WindowError, match="do not pair"):
        measure.polarity_gap(rises, falls, pin_rise, np.delete(pin_fall, 2), 0.0, 20e-9, UNIT / 2)
    with pytest.raises(measure.WindowError, match="needed"):
        measure.polarity_gap(rises, falls, pin_rise, pin_fall, 19e-9, 20e-9, UNIT / 2)
    with pytest.raises(measure.WindowError, match="no edges"):
        measure.polarity_gap(rises, falls, [], pin_fall, 0.0, 20e-9, UNIT / 2)


# ------------------------------------------------------------------------------
# Levels that the cell netlist already defines
# ------------------------------------------------------------------------------

EXTRACTED = """* extracted window
.subckt window din_p din_n dout_p dout_n cin_p cin_n cout_p cout_n cmid q0 q1 q2 q3 vbn vbp vdd vss
X0 vdd xd0_outp vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt tap_cell inp inn outp outn tp tn vbn vbp vdd vss
.ends tap_cell
"""


def test_extracted_window_drops_the_window_level_only():
    levels = ["clock_cell", "window", "sampler"]
    assert ngspice.own_levels(EXTRACTED, levels) == ["clock_cell", "sampler"]
    assert ngspice.own_levels(EXTRACTED.upper(), levels) == ["clock_cell", "sampler"]


def test_schematic_cells_keep_every_level():
    cells = ".subckt tap_cell inp inn outp outn tp tn vbn vbp vdd vss\n.ends\n* window is a level\n"
    assert ngspice.own_levels(cells, ["clock_cell", "window"]) == ["clock_cell", "window"]
    assert ngspice.own_levels("", ["window"]) == ["window"]


def test_bench_deck_leaves_out_the_defined_window(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(EXTRACTED)
    bench = ngspice.Bench(dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt",
                               SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27"))
    text = bench.deck("deck.sp", "title", "* body", levels=["clock_cell", "window"]).read_text()
    assert "clock_cell.spice" in text
    assert "window.spice" not in text


# ------------------------------------------------------------------------------
# Window net names in both views
# ------------------------------------------------------------------------------

def test_window_nets_keep_their_names_in_both_views():
    for flat in (None, False, True):
        assert ngspice.window_node("xs.xwin1", "td0p", flat) == "xs.xwin1.td0p"
        assert ngspice.window_node("xs.xwin2", "c1p", flat) == "xs.xwin2.c1p"


def test_leaf_nets_take_the_flat_name_of_the_extraction():
    assert ngspice.window_node("xs.xwin1", "xc1.midn", True) == "xs.xwin1.xc1_midn"
    assert ngspice.window_node("xs.xwin1", "xd0.rp", True) == "xs.xwin1.xd0_rp"
    assert ngspice.window_node("xs.xwin3", "xc2.xfirst.rp", True) == "xs.xwin3.xc2_xfirst_rp"
    assert ngspice.window_node("xs.xwin1", "xc1.midn", False) == "xs.xwin1.xc1.midn"


def test_leaf_net_without_a_view_or_a_garbled_name_fails():
    with pytest.raises(ngspice.SimulationError, match="view"):
        ngspice.window_node("xs.xwin1", "xc1.midn")
    for window, net in (("xs.xwin1", ""), ("xs.xwin1", "xc1..midn"), ("", "td0p"), ("xs.xwin1", "xc1. midn")):
        with pytest.raises(ngspice.SimulationError):
            ngspice.window_node(window, net, True)


SCHEMATIC = """.subckt window din_p din_n dout_p dout_n cin_p cin_n cout_p cout_n cmid q0 q1 q2 q3 vbn vbp vdd vss
xd0  din_p din_n d0p d0n td0p td0n vbn vbp vdd vss tap_cell
xcvbn vbn vss cap_cmim w=25u l=25u m=2
.ends window
.subckt tap_cell inp inn outp outn tp tn vbn vbp vdd vss
.ends tap_cell
"""


def test_extracted_window_is_read_from_the_cell_netlist():
    assert ngspice.extracted_window(EXTRACTED)
    assert not ngspice.extracted_window(SCHEMATIC)
    assert not ngspice.extracted_window(".subckt tap_cell a b\n.ends\n")
    assert ngspice.subckt_text(SCHEMATIC, "window").splitlines()[-1] == ".ends window"
    with pytest.raises(ngspice.SimulationError, match="no .ends"):
        ngspice.extracted_window(".subckt window a b\nX0 a b vss vss sg13_lv_nmos w=1u l=0.13u\n")


def test_sampler_nodesets_name_the_mid_nets_of_each_view():
    from ormatch import chain_decks
    plain, flat = chain_decks.nodesets(False), chain_decks.nodesets(True)
    assert "v(xs.xwin1.xc1.midn)={vdd}" in plain and "xc1_midn" not in plain
    assert "v(xs.xwin4.xc3_midn)={vdd}" in flat and "xc3.midn" not in flat
    assert "v(xs.xwin2.m0n)={vdd}" in flat and "v(xs.xwin2.m0n)={vdd}" in plain
    assert plain.count("v(") == flat.count("v(")


# ------------------------------------------------------------------------------
# Drawn window in the runs outside signoff
# ------------------------------------------------------------------------------

def test_local_bench_takes_the_extraction_of_the_drawn_window(tmp_path, monkeypatch):
    (tmp_path / "build" / "xschem").mkdir(parents=True)
    (tmp_path / "build" / "extracted").mkdir()
    (tmp_path / "build" / "xschem" / "tap_cell.spice").write_text(".subckt tap_cell a\n.ends\n")
    (tmp_path / "build" / "xschem" / "window.spice").write_text("* a schematic window that must not be read\n")
    (tmp_path / "build" / "extracted" / "window.spice").write_text(EXTRACTED)
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    bench = ngspice.local_bench("tt", tmp_path / "run", ["tap_cell", "window"], header="* header\n")
    assert ngspice.extracted_window(bench.cells)
    assert "must not be read" not in bench.cells and ".subckt tap_cell a" in bench.cells
    # the deck then leaves spice/window.spice out and keeps the levels above it
    assert ngspice.own_levels(bench.cells, ["clock_cell", "window", "sampler"]) == ["clock_cell", "sampler"]


def test_local_bench_without_the_extraction_fails(tmp_path, monkeypatch):
    (tmp_path / "build" / "xschem").mkdir(parents=True)
    (tmp_path / "build" / "xschem" / "window.spice").write_text(SCHEMATIC)
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)
    with pytest.raises(ngspice.SimulationError, match="make extracted"):
        ngspice.local_bench("tt", tmp_path / "run", ["window"], header="* header\n")
    with pytest.raises(ngspice.SimulationError, match="make netlists"):
        ngspice.local_bench("tt", tmp_path / "run", ["no_such_cell"], header="* header\n")


# ------------------------------------------------------------------------------
# Window bench neighbourhood
# ------------------------------------------------------------------------------

def load_window_bench():
    import importlib.util
    import pathlib
    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "window.py"
    spec = importlib.util.spec_from_file_location("window_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_cell(name):
    bench = load_window_bench()
    for line in bench.WINDOW_BENCH.splitlines():
        if line.split()[:1] == [name]:
            return line.split()
    raise AssertionError("no %s in the window bench" % name)


def test_cells_ahead_are_crossed_as_stage_3_and_cells_behind_straight():
    assert bench_cell("xdahead")[1:7] == ["dt_in_n", "dt_in_p", "din_n", "din_p", "tda_n", "tda_p"]
    assert bench_cell("xcahead1")[1:5] == ["ck_in_p", "ck_in_n", "cma_p", "cma_n"]
    assert bench_cell("xcahead2")[1:7] == ["cma_n", "cma_p", "cin_n", "cin_p", "tca_n", "tca_p"]
    assert bench_cell("xdnext")[1:5] == ["dout_p", "dout_n", "dnext_p", "dnext_n"]
    assert bench_cell("xcnext")[1:5] == ["cout_p", "cout_n", "cnext_p", "cnext_n"]


WIRED = """.subckt window din_p din_n dout_p dout_n cin_p cin_n cout_p cout_n cmid q0 q1 q2 q3 vbn vbp vdd vss
X0 vdd xd0_outp vss vss sg13_lv_nmos w=1u l=0.13u
C0 din_p vss 2f
C1 dout_p vss 9f
C2 din_n dout_n 1f
C3 dout_n vss 7f
.ends
"""


def test_hops_between_windows_take_the_part_beyond_the_edge():
    from types import SimpleNamespace
    bench = load_window_bench()
    fake = SimpleNamespace(cells=WIRED)
    pairs = [("din_p", "dout_p"), ("dout_p", "din_p"), ("din_n", "dout_n")]
    lines = bench.wires(fake, pairs, "cw").splitlines()
    assert [line.split()[1] for line in lines] == ["din_p", "dout_p", "din_n"]
    assert [float(line.split()[3].rstrip("f")) for line in lines] == pytest.approx([9.0, 2.0, 8.0])


def test_every_hop_between_windows_is_copied_on_both_sides():
    bench = load_window_bench()
    ahead = dict(bench.AHEAD_WIRES)
    behind = dict(bench.BEHIND_WIRES)
    for side in "pn":
        assert ahead["din_" + side] == "dout_" + side and behind["dout_" + side] == "din_" + side
        assert ahead["cin_" + side] == "cout_" + side and behind["cout_" + side] == "cin_" + side


def test_wires_on_the_schematic_or_a_missing_net():
    from types import SimpleNamespace
    from ormatch import extraction
    bench = load_window_bench()
    assert bench.wires(SimpleNamespace(cells=SCHEMATIC), [("din_p", "dout_p")], "cw").startswith("*")
    with pytest.raises(extraction.ExtractionError):
        bench.wires(SimpleNamespace(cells=WIRED), [("cin_p", "cout_p")], "cw")
