# ==============================================================================
# test_logic_benches.py     logic and reset bench measurements
# ==============================================================================

import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


reset = load("reset_bench", ROOT / "benches" / "reset.py")
logic = load("logic_bench", ROOT / "benches" / "logic.py")
cases = load("logic_cases", ROOT / "tests" / "logic" / "test_logic.py")
word_source = load("word_source", ROOT / "tests" / "logic" / "word_source.py")


# ------------------------------------------------------------------------------
# Reset bench result line
# ------------------------------------------------------------------------------

def test_reset_parse_counts_unknown_bits():
    checks, mask, async_set = reset.parse("noise\nreset_tb checks 72 unknown 0010010 async_dll_rst 1\n")
    assert (checks, len(mask), mask.count("1"), async_set) == (72, 7, 2, 1)


def test_reset_parse_rejects_garbled_and_missing_lines():
    with pytest.raises(reset.ResetError):
        reset.parse("reset_tb checks 72 unknown 00x0 async_dll_rst 1")
    with pytest.raises(reset.ResetError):
        reset.parse("")
    with pytest.raises(reset.ResetError):
        reset.parse("reset_tb checks 0 unknown 0000 async_dll_rst 1")
    two = "reset_tb checks 2 unknown 00 async_dll_rst 1\n" * 2
    with pytest.raises(reset.ResetError):
        reset.parse(two)


# ------------------------------------------------------------------------------
# Reset bench on the netlist
# ------------------------------------------------------------------------------

CASE_FOLDER = ROOT / "tests" / "cases"
SMALL_NETLIST = CASE_FOLDER / "reset_netlist_small.v"
SMALL_CELLS = CASE_FOLDER / "reset_cells_small.v"
SMALL_BENCH = CASE_FOLDER / "reset_tb_small.sv"


def small_ports():
    return reset.cell_ports(SMALL_CELLS.read_text())


def test_reset_registers_split_by_reset_pin():
    driven, tied, cells = reset.registers(SMALL_NETLIST.read_text(), small_ports())
    assert driven == ["\\state[0]$_DFF_PN0_", "\\count[0]$_DFFSR_PNN_", "_10_"]
    assert tied == ["\\held.value$_DFFE_PP_", "_7_", "_8_", "_9_"]
    assert cells == 10


def test_reset_registers_fail_on_garbled_or_foreign_netlist():
    text = SMALL_NETLIST.read_text()
    ports = small_ports()
    with pytest.raises(reset.ResetError):
        reset.registers(text.replace(".RESET_B(rst_n)", ".RESET_B(rst_n) @"), ports)
    with pytest.raises(reset.ResetError):
        reset.registers(text.replace("sg13g2_inv_1", "sg13g2_inv_9"), ports)
    with pytest.raises(reset.ResetError):
        reset.registers(text.replace("endmodule", ""), ports)
    with pytest.raises(reset.ResetError):
        reset.registers(text.replace("module ormatch_logic", "module other"), ports)
    with pytest.raises(reset.ResetError):
        reset.registers(text + "module ormatch_logic(a);\n  input a;\nendmodule\n", ports)
    with pytest.raises(reset.ResetError):
        reset.registers(text.replace(".CLK(clk),\n    .D(d),\n    .Q(q[0])", "clk, d, q[0]"), ports)
    with pytest.raises(reset.ResetError):
        reset.cell_ports("// no cells\n")


def test_reset_missing_inputs_fail(tmp_path, monkeypatch):
    with pytest.raises(reset.ResetError):
        reset.read(tmp_path / "none.v", "the netlist")
    (tmp_path / "empty.v").write_text("\n")
    with pytest.raises(reset.ResetError):
        reset.read(tmp_path / "empty.v", "the netlist")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(reset.ResetError):
        reset.cell_models()
    monkeypatch.setattr(reset, "FLOW_CONFIG", tmp_path / "flow" / "config.mk")
    with pytest.raises(reset.ResetError, match="flow configuration"):
        reset.synthesise(tmp_path)
    monkeypatch.setattr(reset, "FLOW_CONFIG", SMALL_NETLIST)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(reset.ResetError, match="FLOW_HOME"):
        reset.synthesise(tmp_path)


def test_reset_synthesis_fails_on_flow_error_or_absent_netlist(tmp_path, monkeypatch):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    monkeypatch.setattr(reset, "FLOW_CONFIG", SMALL_NETLIST)
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    (flow_home / "Makefile").write_text("synth:\n\texit 3\n")
    with pytest.raises(reset.ResetError, match="synth step failed"):
        reset.synthesise(tmp_path / "failed")
    (flow_home / "Makefile").write_text("synth:\n\ttrue\n")
    with pytest.raises(reset.ResetError, match="0 netlists"):
        reset.synthesise(tmp_path / "empty")


def test_reset_checker_refers_to_each_q():
    text = reset.checker(["\\held.value$_DFFE_PP_", "_7_"])
    assert "localparam int REGISTERS = 2;" in text
    assert "assign q[0] = reset_tb.dut.\\held.value$_DFFE_PP_ .Q;" in text
    assert "assign q[1] = reset_tb.dut._7_.Q;" in text
    with pytest.raises(reset.ResetError):
        reset.checker([])


def test_reset_checker_line_names_unknown_registers():
    assert reset.parse_registers("reset_registers samples 3 registers 4 unknown 0100\n", 4, 3) == [1]
    assert reset.parse_registers("x\nreset_registers samples 3 registers 4 unknown 0011", 4, 3) == [2, 3]
    assert reset.parse_registers("reset_registers samples 3 registers 4 unknown 0000", 4, 3) == []


def test_reset_checker_line_fails_when_missing_garbled_or_short():
    with pytest.raises(reset.ResetError):
        reset.parse_registers("", 4, 3)
    with pytest.raises(reset.ResetError):
        reset.parse_registers("reset_registers samples 3 registers 4 unknown 01x0", 4, 3)
    with pytest.raises(reset.ResetError):
        reset.parse_registers("reset_registers samples 3 registers 4 unknown 010", 4, 3)
    with pytest.raises(reset.ResetError):
        reset.parse_registers("reset_registers samples 3 registers 3 unknown 010", 4, 3)
    with pytest.raises(reset.ResetError):
        reset.parse_registers("reset_registers samples 2 registers 4 unknown 0100", 4, 3)
    with pytest.raises(reset.ResetError):
        reset.parse_registers("reset_registers samples 3 registers 4 unknown 0100\n" * 2, 4, 3)


def test_reset_netlist_run_in_icarus(tmp_path):
    result = reset.check_netlist(SMALL_NETLIST, [SMALL_CELLS], tmp_path, SMALL_BENCH)
    assert (result["checks"], result["mask"], result["cells"]) == (2, "10", 10)
    assert result["unknown_reset"] == ["_10_"]
    assert result["unknown_unreset"] == ["\\held.value$_DFFE_PP_", "_7_", "_8_", "_9_"]


def netlist_result(mask, unknown_reset, unknown_unreset):
    return {"checks": 74, "mask": mask, "async_set": 1, "cells": 31000,
            "reset": ["a", "b", "c"], "unreset": ["d", "e"],
            "unknown_reset": unknown_reset, "unknown_unreset": unknown_unreset}


def test_reset_report_counts_both_runs():
    lines = reset.report(72, "0010", 1, netlist_result("1100", [], ["e"]))
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert lines[0] == "unknown unreset register e"
    assert (figures["output_bits"], figures["unknown_bits"], figures["netlist_unknown_bits"]) == ("4", "3", "2")
    assert (figures["netlist_registers"], figures["netlist_unknown_registers"]) == ("3", "0")
    assert (figures["netlist_unreset_registers"], figures["netlist_unknown_unreset"]) == ("2", "1")
    figures = dict(line.split(" = ") for line in reset.report(72, "0111", 1, netlist_result("0000", ["b"], []))
                   if " = " in line)
    assert (figures["unknown_bits"], figures["netlist_unknown_registers"]) == ("3", "1")


def test_reset_judge_fails_on_unknown_register_or_unequal_runs():
    reset.judge(74, "0000", netlist_result("0000", [], []))
    with pytest.raises(reset.ResetError):
        reset.judge(74, "0000", netlist_result("0000", ["c"], []))
    with pytest.raises(reset.ResetError):
        reset.judge(74, "0000", netlist_result("0000", [], ["d"]))
    with pytest.raises(reset.ResetError):
        reset.judge(74, "0000", netlist_result("000", [], []))
    with pytest.raises(reset.ResetError):
        reset.judge(72, "0000", netlist_result("0000", [], []))


# ------------------------------------------------------------------------------
# Logic bench results
# ------------------------------------------------------------------------------

RESULTS = """<testsuites><testsuite name="all">
<testcase classname="test_logic" name="first"/>
<testcase classname="test_logic" name="second"><failure message="bad"/></testcase>
<testcase classname="test_logic" name="third"><error message="crash"/></testcase>
</testsuite></testsuites>"""


def test_logic_results_split_passed_and_missed(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    passed, missed = logic.read_results(path, ["first", "second", "third"])
    assert passed == ["first"]
    assert missed == ["second", "third"]


def test_logic_results_fail_on_absent_case_or_file(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    with pytest.raises(logic.LogicBenchError):
        logic.read_results(path, ["first", "fourth"])
    with pytest.raises(logic.LogicBenchError):
        logic.read_results(tmp_path / "none.xml", ["first"])


def test_listed_misses_are_reported_not_counted():
    counted, known, fixed = logic.split_listed(["second", "third"], ["first", "fourth"],
                                               {"third": "known", "fourth": "known"})
    assert (counted, known, fixed) == (["second"], ["third"], ["fourth"])


def test_case_figures_read_from_their_case_line():
    lines = ["case other: loop_error_peak_ps = 1.0", "case jitter: a = 2 loop_error_peak_ps = 80.1 b = 3"]
    assert logic.case_figures(lines, {"jitter": ("loop_error_peak_ps",)}) == {"loop_error_peak_ps": 80.1}
    assert logic.case_figures(lines, {"absent": ("loop_error_peak_ps",)}) == {}


def test_case_figures_fail_on_missing_or_garbled_value():
    with pytest.raises(logic.LogicBenchError):
        logic.case_figures(["case jitter: a = 2"], {"jitter": ("loop_error_peak_ps",)})
    with pytest.raises(logic.LogicBenchError):
        logic.case_figures(["case jitter: loop_error_peak_ps = n/a"], {"jitter": ("loop_error_peak_ps",)})


def test_case_names_only_cocotb_tests_in_order(tmp_path):
    path = tmp_path / "cases.py"
    path.write_text("import cocotb\n\n@cocotb.test()\nasync def late(dut):\n    pass\n\n"
                    "async def unmarked(dut):\n    pass\n\n@cocotb.test\nasync def early(dut):\n    pass\n")
    assert logic.case_names(path) == ["late", "early"]
    assert len(logic.case_names()) >= 6


# ------------------------------------------------------------------------------
# Received bits against those sent
# ------------------------------------------------------------------------------

class FakeDriver:
    def __init__(self, sent, received):
        self.link = word_source.WordSource()
        self.link.sent = list(sent)
        self.rx_bits = list(received)


PRBS = [int(bit) for bit in word_source.prbs7(127)] * 8


def test_compare_bits_counts_a_flipped_bit():
    received = PRBS[50:800]
    received[300] ^= 1
    assert cases.compare_bits(FakeDriver(PRBS, received)) == (1, 750)


def test_compare_bits_sees_a_lost_bit():
    received = PRBS[50:400] + PRBS[401:800]
    wrong, _ = cases.compare_bits(FakeDriver(PRBS, received))
    assert wrong > 100


def test_compare_bits_fails_on_garbage():
    rng = np.random.default_rng(3)
    received = [int(bit) for bit in rng.integers(0, 2, 500)]
    with pytest.raises(cases.CaseError):
        cases.compare_bits(FakeDriver(PRBS, received))


def test_wrap_step_of_a_slip():
    assert [cases.wrap_step(b, True) for b in range(4)] == [4, 3, 2, 1]
    assert [cases.wrap_step(b, False) for b in range(4)] == [1, 2, 3, 4]


# ------------------------------------------------------------------------------
# Direct word source
# ------------------------------------------------------------------------------

def test_word_source_prbs7_recurrence_and_period():
    bits = word_source.prbs7(254)
    assert bits[:127] == bits[127:]
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 254))
    assert sum(bits[:127]) == 64


def test_word_source_margins_of_a_centred_and_a_late_sample():
    source = word_source.WordSource(rj_ps=0.0, offset_ps=0.0)
    source.sample_times = [[1200.0, 1350.0]]
    assert source.margins(0, 0) == (400.0, 400.0, 400.0)
    early, late, plain = source.margins(0, 1)
    assert (early, late, plain) == (550.0, 250.0, 250.0)


def test_word_source_delay_follows_the_dac_direction():
    plain = word_source.WordSource(step_ps_per_code=25.0)
    reversed_ = word_source.WordSource(step_ps_per_code=25.0, dac_reversed=True)
    assert plain.delay_ps(10) - plain.delay_ps(9) == 25.0
    assert reversed_.delay_ps(10) - reversed_.delay_ps(9) == -25.0


# ------------------------------------------------------------------------------
# Table ends
# ------------------------------------------------------------------------------

def steps_of(first, gain, count):
    return {k: first + gain * (k - 1) for k in range(1, count + 1)}


def test_table_ends_of_fragments_shorter_than_a_step():
    # 5 codes below step 1 and 2 above step 8 at 8 codes a step
    table = steps_of(5, 8, 8)
    low, high, low_code, high_code = cases.table_ends(table, 8)
    assert low == 960 - 640
    assert high == 8 * 1024 + 256 + 64
    assert (low_code, high_code) == (0, 63)


@pytest.mark.parametrize("first, count, codes", [(10, 7, (2, 63)), (1, 8, (0, 63)), (1, 6, (0, 49))])
def test_table_ends_stop_a_step_out_of_a_long_fragment(first, count, codes):
    table = steps_of(first, 8, count)
    low, high, low_code, high_code = cases.table_ends(table, count)
    assert (low_code, high_code) == codes
    assert low == (0 if first >= 8 else 960 - 1024 * first // 8)
    assert high == count * 1024 + (1023 if high_code < 63 else 1024 * (63 - table[count]) // 8 + 64)


def test_table_ends_of_unequal_end_gains_in_both_orders():
    table = {1: 4, 2: 10, 3: 20, 4: 30, 5: 40, 6: 52}
    low, high, _, _ = cases.table_ends(table, 6)
    assert (low, high) == (960 - 1024 * 4 // 6, 6 * 1024 + 1024 * 11 // 12 + 64)
    swapped = {1: 9, 2: 21, 3: 31, 4: 41, 5: 51, 6: 57}
    low, high, _, _ = cases.table_ends(swapped, 6)
    assert (low, high) == (960 - 1024 * 9 // 12, 6 * 1024 + 1023)


def test_table_ends_of_a_missing_step_fail():
    with pytest.raises(KeyError):
        cases.table_ends({1: 4, 3: 20}, 3)


# ------------------------------------------------------------------------------
# DAC range sweeps
# ------------------------------------------------------------------------------

def sweep_run(offset, state, words=None, errors=0, bits=0):
    return {"offset_ps": float(offset), "state": state, "words_to_locked": words,
            "prbs_errors": errors, "prbs_bits": bits}


def test_ranged_law_spans_the_range_with_the_nominal_shape():
    nominal = cases.nominal
    law = nominal.dac_law(1.951 * 800.0)
    assert abs((law[0] - law[-1]) - 1560.8) < 0.05
    plain = nominal.dac_law()
    ratios = [(a - b) / (c - d) for a, b, c, d in zip(law, law[1:], plain, plain[1:])]
    assert max(ratios) - min(ratios) < 0.01
    assert abs(np.mean(ratios) - 1560.8 / nominal.DAC_RANGE_PS) < 0.01
    assert (law[0] - law[1]) > 2 * (law[-2] - law[-1])
    params = cases.ranged_params(1.6)
    assert abs(abs(params.dac_ps[0] - params.dac_ps[-1]) - 1280.0) < 0.05


@pytest.mark.parametrize("range_ps", [0.0, -100.0, float("nan")])
def test_ranged_law_fails_on_a_range_that_is_not_positive(range_ps):
    with pytest.raises(ValueError):
        cases.nominal.dac_law(range_ps)


def test_sweep_figures_count_and_pick_the_slowest_lock_in_both_orders():
    runs = [sweep_run(0, "LOCKED", 2400, 0, 448), sweep_run(25, "CAL_FAIL"), sweep_run(50, "LOCKED", 2378, 1, 600)]
    for order in (runs, runs[::-1]):
        figures = cases.sweep_figures(order, 3.0)
        assert (figures["offsets"], figures["locked"], figures["failed_offsets_ps"]) == (3, 2, "25")
        assert (figures["most_words_to_locked"], figures["prbs_errors"], figures["least_prbs_bits"]) == (2400, 1, 448)
    assert cases.sweep_figures([sweep_run(0, "LOCKED", 2378, 0, 448)], 1.0)["failed_offsets_ps"] == "none"


def test_sweep_figures_fail_on_an_empty_or_garbled_sweep():
    with pytest.raises(cases.CaseError):
        cases.sweep_figures([], 1.0)
    with pytest.raises(cases.CaseError):
        cases.sweep_figures([sweep_run(0, "LOCKING")], 1.0)
    with pytest.raises(cases.CaseError):
        cases.sweep_figures([{"state": "LOCKED"}], 1.0)


# ------------------------------------------------------------------------------
# Restarts after an elastic overflow
# ------------------------------------------------------------------------------

def test_restarts_follow_each_overflow_to_locked():
    records = [(10, "LOCKED", 0), (11, "LOCKED", 1), (12, "PHASE_LOCK", 0), (13, "PHASE_LOCK", 0),
               (14, "LOCKED", 0), (15, "LOCKED", 0), (16, "LOCKED", 1), (17, "PHASE_LOCK", 0)]
    events = cases.restarts(records)
    assert [event["overflow_word"] for event in events] == [11, 16]
    assert events[0]["states_after"] == ["LOCKED", "PHASE_LOCK", "LOCKED"]
    assert events[0]["relocked_word"] == 14
    assert (events[1]["states_after"], events[1]["relocked_word"]) == (["LOCKED", "PHASE_LOCK"], None)


def test_restarts_see_a_restart_that_never_locks_and_none_without_overflow():
    records = [(1, "LOCKED", 1), (2, "DLL_WAIT", 0), (3, "DAC_CAL", 0)]
    assert cases.restarts(records)[0]["states_after"] == ["LOCKED", "DLL_WAIT", "DAC_CAL"]
    assert cases.restarts([(1, "LOCKED", 0), (2, "LOCKED", 0)]) == []


def test_restarts_fail_on_a_garbled_record():
    with pytest.raises(cases.CaseError):
        cases.restarts([(1, "LOCKED", 2)])
    with pytest.raises(cases.CaseError):
        cases.restarts([(1, "RUNNING", 0)])
