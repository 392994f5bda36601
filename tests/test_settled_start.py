# ==============================================================================
# test_settled_start.py     settled start reader and one-block mismatch
# ==============================================================================
import importlib.util
import pathlib
import types

import numpy as np
import pytest

from ormatch import ngspice, steps
from ormatch import chain_decks as decks

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = decks.PERIOD
LAUNCH = decks.CLOCK_START + 30e-12
# first edge out of the operating point 80 ps long, edges 3 to 5 average 4.42 ns
DELAYS = np.array([4.50, 4.47, 4.40, 4.42, 4.44, 4.43]) * 1e-9


def edges(delays=DELAYS):
    c0 = LAUNCH + np.arange(len(delays)) * PERIOD
    return c0, c0 + np.asarray(delays)


def clock(time, rises, width=PERIOD / 2, edge=60e-12, vdd=1.2):
    """Trapezoid pulses of the given width whose mid-level rising crossings fall at rises."""
    level = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        level += vdd * (up - down)
    return level


def write_run(folder, c0, c16, name="start", stop=22e-9):
    """A run file whose c16 pulses are 150 ps short, so a falling-edge reader reads 150 ps early."""
    time = np.arange(0, stop, 5e-12)
    columns = {tap: np.zeros_like(time) for tap in decks.clock_taps()}
    columns["cin_p"] = clock(time, c0)
    columns["xs.c16p"] = clock(time, c16, width=PERIOD / 2 - 150e-12)
    header = ["time"] + ["v(%s)" % tap for tap in columns]
    data = np.column_stack([time] + list(columns.values()))
    np.savetxt(folder / ("%s.dat" % name), data, header=" ".join(header), comments="")
    return types.SimpleNamespace(folder=folder, vdd=1.2)


# ------------------------------------------------------------------------------
# Edge lists
# ------------------------------------------------------------------------------

def test_settled_delay_is_the_mean_of_edges_three_to_five():
    c0, c16 = edges()
    assert decks.settled_delay(c0, c16) == pytest.approx(4.42e-9, abs=0.05e-12)
    # edges 2 to 4 and the first edge read 10 and 80 ps off
    assert decks.settled_delay(c0, c16, 2, 4) == pytest.approx(4.43e-9, abs=0.05e-12)
    assert decks.settled_delay(c0, c16, 1, 1) == pytest.approx(4.50e-9, abs=0.05e-12)


def test_settled_delay_scales_with_the_chain():
    c0, c16 = edges(2 * DELAYS)
    assert decks.settled_delay(c0, c16) == pytest.approx(8.84e-9, abs=0.05e-12)


def test_swapped_taps_fail():
    c0, c16 = edges()
    with pytest.raises(steps.StepError, match="before the c0 edge"):
        decks.settled_delay(c16, c0)


def test_missing_or_extra_edge_fails():
    c0, c16 = edges()
    with pytest.raises(steps.StepError, match="disagree"):
        decks.settled_delay(c0, np.delete(c16, 3))
    with pytest.raises(steps.StepError, match="disagree"):
        decks.settled_delay(np.delete(c0, 3), c16)
    # an early c16 edge before the first launch
    with pytest.raises(steps.StepError, match="before the c0 edge"):
        decks.settled_delay(c0, np.concatenate([[LAUNCH - 0.1e-9], c16]))
    with pytest.raises(steps.StepError, match="edges 3 to 5"):
        decks.settled_delay(c0[:4], c16[:4])
    with pytest.raises(steps.StepError, match="edges 3 to 5"):
        decks.settled_delay(c0, [])


# ------------------------------------------------------------------------------
# Run files
# ------------------------------------------------------------------------------

def test_run_file_gives_the_first_and_settled_delays(tmp_path):
    bench = write_run(tmp_path, *edges())
    first, settled = decks.settled_edge_delay(bench, "start")
    assert first == pytest.approx(4.50e-9, abs=0.1e-12)
    assert settled == pytest.approx(4.42e-9, abs=0.1e-12)


def test_short_run_asks_for_a_longer_one(tmp_path):
    c0, c16 = edges()
    bench = write_run(tmp_path, c0, c16[:4], stop=c16[3] + 1e-9)
    assert decks.settled_edge_delay(bench, "start") is None


def test_run_file_without_a_clock_or_a_column_fails(tmp_path):
    c0, c16 = edges()
    bench = write_run(tmp_path, [], c16)
    with pytest.raises(steps.StepError, match="no clock edge"):
        decks.settled_edge_delay(bench, "start")
    with pytest.raises(ngspice.SimulationError, match="missing"):
        decks.settled_edge_delay(bench, "other")
    path = tmp_path / "start.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("v(xs.c16p)", "v(xs.c15p)")] + lines[1:]) + "\n")
    with pytest.raises(ngspice.SimulationError, match="no column"):
        decks.settled_edge_delay(bench, "start")


# ------------------------------------------------------------------------------
# Mismatch in one block
# ------------------------------------------------------------------------------

def load_dll_bench():
    spec = importlib.util.spec_from_file_location("dll_bench", ROOT / "benches" / "dll.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


NETLIST = """.subckt dll_bias vctl ibias vbn vbp vdd vss
XMN0 ibias ibias vss vss sg13_lv_nmos w=2u l=4u ng=1 m=4
.ends
.subckt delay_cell inp inn outp outn vbn vbp vdd vss
XMNSp vp vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2
XMPWp rp inp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
rwire vp vss 1k
.ends delay_cell
xdac_diode idac idac 0 0 sg13_lv_nmos w=8u l=4u ng=1 m=1
xc1 a b c d vbn vbp vdd 0 delay_cell
"""


def test_only_the_kept_block_draws_mismatch():
    dll = load_dll_bench()
    lines = dll.without_mismatch(NETLIST, ("dll_bias",)).splitlines()
    off = [line.split()[0] for line in lines if line.endswith(" mm_ok=0")]
    assert off == ["XMNSp", "XMPWp", "xdac_diode"]
    lines = dll.without_mismatch(NETLIST, ("delay_cell",)).splitlines()
    off = [line.split()[0] for line in lines if line.endswith(" mm_ok=0")]
    assert off == ["XMN0", "xdac_diode"]
    assert "rwire vp vss 1k" in lines and "xc1 a b c d vbn vbp vdd 0 delay_cell" in lines


def test_selected_deck_includes_its_own_copies(tmp_path):
    dll = load_dll_bench()
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".option seed=3\n")
    cells.write_text(NETLIST)
    bench = ngspice.Bench(dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(tmp_path),
                               SIGNOFF_CORNER="ff", SIGNOFF_VDD="1.26", SIGNOFF_TEMP="-40"))
    path = dll.SelectedMismatch(bench, ("delay_cell",)).deck("x.sp", "title", "xm a b 0 0 sg13_lv_pmos w=1u")
    text = path.read_text()
    assert ".include %s\n" % header in text and ".include %s\n" % (tmp_path / "selected_cells.spice") in text
    assert "xm a b 0 0 sg13_lv_pmos w=1u mm_ok=0" in text
    assert (tmp_path / "selected_cells.spice").read_text().count("mm_ok=0") == 2
