# ==============================================================================
# test_flow.py              flow bench report parsers
# ==============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

# The report texts were printed by this flow and bench on a small stand-in
# for ormatch_logic with the same ports and constraints.
SLOW = (CASES / "flow_sta_slow.log").read_text()
FAST = (CASES / "flow_sta_fast.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
REPAIR = (CASES / "flow_repair.log").read_text()


# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------

def test_worst_slack_reads_setup_and_hold_of_each_corner():
    assert flow.parse_worst_slack(SLOW) == {"setup": 0.3117, "hold": 0.2759}
    assert flow.parse_worst_slack(FAST) == {"setup": 1.0421, "hold": 0.1106}


def test_worst_slack_keeps_its_kind_in_either_order():
    text = "worst slack min -0.0210\nworst slack max 1.5000\n"
    assert flow.parse_worst_slack(text) == {"setup": 1.5, "hold": -0.021}
    text = "worst slack max -0.0210\nworst slack min 1.5000\n"
    assert flow.parse_worst_slack(text) == {"setup": -0.021, "hold": 1.5}


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 0.3117\n",
    "worst slack min 0.2759\n",
    "worst slack max INF\nworst slack min 0.2759\n",
    "worst slack max 0.31.17\nworst slack min 0.2759\n",
    "worst slack max 0.3117\nworst slack max 0.3000\nworst slack min 0.2759\n",
])
def test_worst_slack_missing_garbled_or_repeated_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slack(text)


# ------------------------------------------------------------------------------
# Clock skew
# ------------------------------------------------------------------------------

def test_clock_skew_takes_the_larger_of_setup_and_hold_of_one_clock():
    assert flow.parse_clock_skew(SLOW, "clk_rt") == pytest.approx(0.1015)
    assert flow.parse_clock_skew(FAST, "clk_rt") == pytest.approx(0.0477)
    assert flow.parse_clock_skew(SLOW, "pclk") == pytest.approx(0.0936)


def skew_report(setup, hold):
    return ("Clock clk_rt\n 0.5000 source latency a/CLK ^\n-0.4000 target latency b/CLK ^\n"
            "--------------\n %.4f setup skew\n\n"
            "Clock pclk\n--------------\n 0.9000 setup skew\n\n"
            "Clock clk_rt\n--------------\n %.4f hold skew\n" % (setup, hold))


def test_clock_skew_picks_the_worst_in_both_orders():
    assert flow.parse_clock_skew(skew_report(0.2, -0.05), "clk_rt") == pytest.approx(0.2)
    assert flow.parse_clock_skew(skew_report(0.05, -0.2), "clk_rt") == pytest.approx(0.2)


def test_clock_skew_missing_or_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_clock_skew(SLOW, "clk_word")
    with pytest.raises(flow.FlowError):
        flow.parse_clock_skew("Clock clk_rt\n--------------\n n/a setup skew\n", "clk_rt")
    with pytest.raises(flow.FlowError):
        flow.parse_clock_skew("", "clk_rt")


# ------------------------------------------------------------------------------
# Area, tagged values and worst paths
# ------------------------------------------------------------------------------

def test_area_and_tagged_values():
    assert flow.parse_design_area(SLOW) == 37348.0
    assert flow.parse_tagged(SLOW, "cells") == 2774
    assert flow.parse_tagged(SLOW, "clk_rt_period") == 3.0
    assert flow.parse_tagged(SLOW, "word_inputs") == 17
    assert flow.parse_tagged(SLOW, "word_input_delay_cells") == 0


def test_area_and_tagged_values_missing_or_garbled_fail():
    with pytest.raises(flow.FlowError):
        flow.parse_design_area("Design area n/a um^2 36% utilization.\n")
    with pytest.raises(flow.FlowError):
        flow.parse_tagged(SLOW, "flops")
    with pytest.raises(flow.FlowError):
        flow.parse_tagged("ormatch cells many\n", "cells")


def test_worst_paths_name_start_end_and_slack():
    paths = flow.parse_worst_paths(SLOW.split("ormatch worst paths", 1)[1])
    assert len(paths) == 30
    assert ("pair[0]$_DFFE_PN0P_/Q", "accumulator[21]$_DFFE_PN0P_/D", 0.3117) in paths
    assert ("paddr[0]", "control[20]$_DFFE_PN0P_/D", 1.2377) in paths
    assert min(slack for _, _, slack in paths) == 0.2759


# ------------------------------------------------------------------------------
# Route and repair logs
# ------------------------------------------------------------------------------

def test_route_violations_are_those_after_the_last_iteration():
    assert flow.parse_route_violations(ROUTE) == 0
    later = ROUTE + "[INFO DRT-0199]   Number of violations = 12.\n"
    assert flow.parse_route_violations(later) == 12
    falling = ("[INFO DRT-0199]   Number of violations = 12.\n"
               "[INFO DRT-0199]   Number of violations = 3.\n")
    assert flow.parse_route_violations(falling) == 3


def test_route_log_missing_count_or_unrouted_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(ROUTE + "[ERROR] Design has unrouted nets.\n")


def test_repair_counts_buffers_and_hold_buffers_of_both_steps():
    assert flow.parse_repair(REPAIR) == (12 + 92, 41)


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

def test_sdc_gives_the_word_period_and_derate():
    period, derate = flow.parse_sdc((ROOT / "flow" / "constraint.sdc").read_text())
    assert period == 6.0
    assert derate == pytest.approx(5.0)


@pytest.mark.parametrize("early, late, derate", [(0.93, 1.05, 5.0), (0.95, 1.07, 5.0), (0.97, 1.05, 3.0),
                                                  (0.95, 1.02, 2.0)])
def test_sdc_derate_is_the_smaller_side(early, late, derate):
    text = "set word_period 6.4\nset_timing_derate -late %s\nset_timing_derate -early %s\n" % (late, early)
    assert flow.parse_sdc(text) == (6.4, pytest.approx(derate))


@pytest.mark.parametrize("text", [
    "set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n",
    "set word_period six\nset_timing_derate -early 0.95\nset_timing_derate -late 1.05\n",
    "set word_period 6.0\nset_timing_derate -early 0.95\n",
    "set word_period 6.0\nset_timing_derate -early\nset_timing_derate -late 1.05\n",
    "set word_period 6.0\nset_timing_derate -early -late 0.95\n",
])
def test_sdc_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_sdc(text)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def corner(setup, hold, skew, period=3.0, cells=100, delays=0):
    return {"setup": setup, "hold": hold, "skew": skew, "area": 1000.0, "period": period,
            "cells": cells, "input_delays": delays, "paths": []}


def test_figures_keep_each_corner_and_check_apart():
    corners = {"slow": corner(-0.25, 0.5, 0.125), "fast": corner(2.0, -0.0625, 0.0375, delays=3)}
    rows = dict(flow.figures(6.0, 5.0, 7, (10, 20), corners))
    assert rows["period_ns"] == "6.000"
    assert rows["setup_slack_slow_ns"] == "-0.2500"
    assert rows["hold_slack_slow_ns"] == "0.5000"
    assert rows["setup_slack_fast_ns"] == "2.0000"
    assert rows["hold_slack_fast_ns"] == "-0.0625"
    assert rows["clock_skew_slow_ns"] == "0.1250"
    assert rows["clock_skew_fast_ns"] == "0.0375"
    assert (rows["repair_buffers"], rows["hold_buffers"]) == ("10", "20")
    assert rows["route_violations"] == "7"
    assert rows["word_input_delay_cells"] == "3"


def test_figures_refuse_a_clock_off_the_word_period_or_a_missing_corner():
    with pytest.raises(flow.FlowError):
        flow.figures(6.0, 5.0, 0, (0, 0), {"slow": corner(1, 1, 0, period=6.0), "fast": corner(1, 1, 0)})
    with pytest.raises(flow.FlowError):
        flow.figures(6.0, 5.0, 0, (0, 0), {"slow": corner(1, 1, 0)})
