# ==============================================================================
# test_phase.py              phase delay measurement
# ==============================================================================

import numpy as np
import pytest

from ormatch import ngspice, phase, phase_decks

PERIOD = 3.2e-9


def square(time, delay, period=PERIOD, edge=50e-12):
    """Rail-to-rail clock with linear edges, first rising edge at delay."""
    phase_time = np.mod(time - delay, period)
    rise = np.clip(phase_time / edge, 0, 1)
    fall = np.clip((phase_time - period / 2) / edge, 0, 1)
    wave = np.where(phase_time < period / 2, rise, 1 - fall)
    return np.where(time < delay, 0.0, wave)


# ------------------------------------------------------------------------------
# Design range
# ------------------------------------------------------------------------------

def test_design_margins_known_ranges():
    margins, least = phase.design_margins({"nom": {"range_ui": 1.95}, "high": {"range_ui": 1.80}})
    assert margins["nom"] == pytest.approx(0.10)
    assert margins["high"] == pytest.approx(-0.05)
    assert least == "high"


@pytest.mark.parametrize("ranges, least", [((1.90, 2.10), "low"), ((2.10, 1.90), "high")])
def test_design_margins_least_in_both_orders(ranges, least):
    figures = {"low": {"range_ui": ranges[0]}, "high": {"range_ui": ranges[1]}}
    margins, found = phase.design_margins(figures)
    assert found == least
    assert margins[found] == pytest.approx(0.05)


@pytest.mark.parametrize("figures", [{}, {"nom": {}}, {"nom": {"range_ui": float("nan")}}, {"nom": None}])
def test_design_margins_garbled(figures):
    with pytest.raises(phase.MeasurementError):
        phase.design_margins(figures)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_falling_table():
    delays = 5000.0 - 20.0 * np.arange(64)
    result = phase.figures(delays)
    assert result["range_ui"] == pytest.approx(63 * 20 / 800)
    assert result["direction"] == -1
    assert result["step_max_ps"] == pytest.approx(20)
    assert result["step_min_ps"] == pytest.approx(20)


def test_figures_rising_table_catches_factor_two():
    delays = 4000.0 + 40.0 * np.arange(64)
    result = phase.figures(delays)
    assert result["direction"] == 1
    assert result["range_ui"] == pytest.approx(3.15)
    assert result["step_max_ps"] == pytest.approx(40)


@pytest.mark.parametrize("steps", [[10.0, 30.0, 20.0], [30.0, 10.0, 20.0], [20.0, 30.0, 10.0]])
def test_figures_unequal_steps_any_order(steps):
    delays = np.concatenate([[1000.0], 1000.0 - np.cumsum(steps)])
    result = phase.figures(delays)
    assert result["step_max_ps"] == pytest.approx(30)
    assert result["step_min_ps"] == pytest.approx(10)
    assert result["range_ui"] == pytest.approx(60 / 800)


def test_figures_non_monotonic_is_negative():
    delays = np.array([1000.0, 980.0, 985.0, 950.0])
    result = phase.figures(delays)
    assert result["direction"] == -1
    assert result["step_min_ps"] == pytest.approx(-5)
    assert result["step_max_ps"] == pytest.approx(35)


@pytest.mark.parametrize("delays", [[], [1000.0], [1000.0, np.nan, 980.0], [[1.0, 2.0], [3.0, 4.0]]])
def test_figures_garbled(delays):
    with pytest.raises(phase.MeasurementError):
        phase.figures(np.array(delays, dtype=float))


# ------------------------------------------------------------------------------
# Duty cycle
# ------------------------------------------------------------------------------

def pulses(count, high, delay_rise, delay_fall):
    launch_rise = 1e-9 + PERIOD * np.arange(count)
    launch_fall = launch_rise + PERIOD / 2
    rising = (launch_rise, np.full(count, delay_rise))
    falling = (launch_fall, np.full(count, delay_fall - (PERIOD / 2 - high)))
    return rising, falling


def test_high_time_known_pulse():
    rising, falling = pulses(6, 1.4e-9, 5.0e-9, 5.0e-9)
    assert phase.high_time(rising, falling, 0.0, 20e-9, 0.5e-9) == pytest.approx(1.4e-9)
    rising, falling = pulses(6, 0.8e-9, 5.0e-9, 5.0e-9)
    assert phase.high_time(rising, falling, 0.0, 20e-9, 0.5e-9) == pytest.approx(0.8e-9)


def test_high_time_takes_last_settled_pulse():
    launch_rise = 1e-9 + PERIOD * np.arange(4)
    rising = (launch_rise, np.full(4, 2e-9))
    falling = (launch_rise + PERIOD / 2, np.array([2.1e-9, 2.1e-9, 2.3e-9, 2.3e-9]))
    # falling edges leave at 4.7, 7.9, 11.3 and 14.5 ns, the third is the last inside 12 ns
    assert phase.high_time(rising, falling, 0.0, 12e-9, 0.5e-9) == pytest.approx(1.9e-9)
    assert phase.high_time(rising, falling, 0.0, 9e-9, 0.5e-9) == pytest.approx(1.7e-9)


def test_high_time_swapped_edges_differ():
    rising, falling = pulses(6, 1.4e-9, 5.0e-9, 5.0e-9)
    assert phase.high_time(falling, rising, 0.0, 20e-9, 0.5e-9) == pytest.approx(PERIOD - 1.4e-9)


def test_high_time_without_settled_pulse_fails():
    rising, falling = pulses(6, 1.4e-9, 5.0e-9, 5.0e-9)
    with pytest.raises(phase.MeasurementError, match="no settled"):
        phase.high_time(rising, falling, 0.0, 6.0e-9, 0.5e-9)
    with pytest.raises(phase.MeasurementError):
        phase.high_time((np.array([]), np.array([])), falling, 0.0, 20e-9, 0.5e-9)


def test_high_time_when_no_whole_pulse_fits():
    launch = 1e-9 + PERIOD * np.arange(4)
    rising = (launch, np.full(4, 6.0e-9))
    falling = (launch + PERIOD / 2, np.full(4, 6.1e-9))
    # the rising edge launched at 4.2 ns leaves after the window, so the 1 ns pulse counts
    assert phase.high_time(rising, falling, 0.0, 9.6e-9, 0.5e-9) == pytest.approx(1.7e-9)
    falling = (launch + PERIOD / 2, np.full(4, 5.9e-9))
    assert phase.high_time(rising, falling, 0.0, 9.6e-9, 0.5e-9) == pytest.approx(1.5e-9)


# ------------------------------------------------------------------------------
# Phase deck log
# ------------------------------------------------------------------------------

def deck_log(points, names, skip=None, value=1e-9):
    lines = ["Circuit: clock variable delay", "No. of Data Rows : 812"]
    for case, (scale, code) in enumerate(points):
        for name in names:
            key = phase_decks.run_name(case, code, name)
            if key != skip:
                lines.append("%s = %g" % (key, value * (code + 1)))
    return "\n".join(lines)


def test_parse_reads_every_point():
    points = [(1.0, 0), (1.0, 63), (0.95, 0)]
    result = phase_decks.parse(deck_log(points, ("rise_p", "static")), points, ("rise_p", "static"))
    assert result[1.0, 63]["rise_p"] == pytest.approx(64e-9)
    assert result[0.95, 0]["static"] == pytest.approx(1e-9)


def test_parse_missing_value_fails():
    points = [(1.0, 0), (1.0, 63)]
    log = deck_log(points, ("rise_p",), skip=phase_decks.run_name(1, 63, "rise_p"))
    with pytest.raises(ngspice.SimulationError, match="rise_p_1_63"):
        phase_decks.parse(log, points, ("rise_p",))


def test_parse_refuses_a_negative_delay():
    points = [(1.0, 5)]
    with pytest.raises(ngspice.SimulationError):
        phase_decks.parse(deck_log(points, ("rise_p",), value=-1e-9), points, ("rise_p",))


def test_parse_refuses_garbled_line():
    points = [(1.0, 5)]
    log = "rise_p_0_5 = failed!\n"
    with pytest.raises(ngspice.SimulationError):
        phase_decks.parse(log, points, ("rise_p",))


def test_anchors_hold_ends_and_first_steps_at_every_scale():
    chosen = phase_decks.anchors(list(range(64)), [0.95, 1.0])
    for scale in (0.95, 1.0):
        codes = [code for point_scale, code in chosen if point_scale == scale]
        assert codes == [0, 1, 2, 16, 32, 48, 63]


def bit_levels(code, vdd=1.2):
    """Bit line levels that the swept code sources give at one vcode value."""
    levels = []
    for bit in range(phase_decks.BITS):
        expression = phase_decks.CODE_BIT % (bit, bit, 2 ** bit, 2 ** (bit + 1))
        expression = expression.split("v = ", 1)[1].replace("{vdd}", repr(vdd)).replace("v(code)", repr(code))
        levels.append(eval(expression, {"floor": np.floor}))
    return levels


def test_swept_code_lines_give_the_binary_digits():
    # 37 is bits 0, 2 and 5, and 6 is bits 1 and 2
    assert bit_levels(37) == [1.2, 0, 1.2, 0, 0, 1.2]
    assert bit_levels(6) == [0, 1.2, 1.2, 0, 0, 0]
    assert bit_levels(63 + 1e-9) == [1.2] * 6 and bit_levels(-1e-9) == [0] * 6
    lines = phase_decks.code_lines(swept=True).splitlines()
    assert lines[0] == "vcode code 0 dc 0" and "rd5 sd5 d5 1000" in lines
    assert "vd0 sd0 0 dc 0" in phase_decks.code_lines().splitlines()


def test_control_sets_the_code_and_iref():
    text = "\n".join(phase_decks.control(1.2, [(1.05, 37)], 10e-9))
    assert "alter @vcode[dc] = 37" in text
    assert "alter @iiref[dc] = 2.1e-05" in text


def test_parse_refuses_a_negative_early_delay():
    points = [(1.0, 5)]
    with pytest.raises(ngspice.SimulationError):
        phase_decks.parse(deck_log(points, ("rise_p_early",), value=-1e-9), points, ("rise_p_early",))


def test_control_reads_early_and_late_edges():
    text = "\n".join(phase_decks.control(1.2, [(1.0, 3)], 20e-9, full=[(1.0, 3)], late=5))
    assert "rise_p_early_0_3 trig v(inp) val=0.6 rise=1 targ v(c0p) val=0.6 rise=1" in text
    assert "rise_p_0_3 trig v(inp) val=0.6 rise=5 targ v(c0p) val=0.6 rise=5" in text


def test_control_numbers_the_cases_from_first():
    text = "\n".join(phase_decks.control(1.2, [(1.0, 3), (0.95, 3)], 20e-9, first=4))
    assert "meas tran rise_p_4_3 " in text and "meas tran rise_p_5_3 " in text
    assert "rise_p_0_3" not in text


def test_static_sweeps_write_one_file_a_scale():
    lines = phase_decks.static_sweeps("deck", [0, 5, 63], [0.95, 1.0])
    assert lines.count("dc vcode 0 63 1") == 2
    assert lines.index("alter @iiref[dc] = 1.9e-05") < lines.index("wrdata deck_static_0.dat static")
    assert lines.index("alter @iiref[dc] = 2e-05") < lines.index("wrdata deck_static_1.dat static")


def write_static(path, codes, values):
    rows = ["v-sweep static"] + ["%.10e %.10e" % (code, value) for code, value in zip(codes, values)]
    path.write_text("\n".join(rows) + "\n")


def test_read_static_picks_the_codes_of_each_scale(tmp_path):
    write_static(tmp_path / "deck_static_0.dat", range(2, 6), [1e-4, 2e-4, 3e-4, 4e-4])
    write_static(tmp_path / "deck_static_1.dat", range(2, 6), [5e-4, 6e-4, 7e-4, 8e-4])
    static = phase_decks.read_static(tmp_path, "deck", [2, 4, 5], [0.95, 1.0])
    assert static[0.95, 4] == pytest.approx(3e-4) and static[1.0, 2] == pytest.approx(5e-4)
    assert static[1.0, 5] == pytest.approx(8e-4) and (1.0, 3) not in static


@pytest.mark.parametrize("codes, values", [(range(2, 5), [1e-4, 2e-4, 3e-4]),
                                           ([2, 3, 5, 6], [1e-4, 2e-4, 3e-4, 4e-4]),
                                           (range(2, 6), [1e-4, -2e-4, 3e-4, 4e-4]),
                                           (range(2, 6), [1e-4, np.nan, 3e-4, 4e-4])])
def test_read_static_refuses_a_short_shifted_or_garbled_sweep(tmp_path, codes, values):
    write_static(tmp_path / "deck_static_0.dat", codes, values)
    with pytest.raises(ngspice.SimulationError):
        phase_decks.read_static(tmp_path, "deck", [2, 5], [1.0])


def test_read_static_of_a_missing_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        phase_decks.read_static(tmp_path, "deck", [2, 5], [1.0])


# ------------------------------------------------------------------------------
# Settling after a code step
# ------------------------------------------------------------------------------

def step_edges(tau, count=30, before=5000.0, after=4000.0, step_at=20e-9):
    launch = 0.3e-9 + PERIOD * np.arange(count)
    delays = np.where(launch < step_at, before,
                      after + (before - after) * np.exp(-(launch - step_at) / tau))
    return launch, delays


def test_settling_known_decay():
    launch, delays = step_edges(5e-9)
    before, final, settled = phase.settling(launch, delays, 20e-9, 1.0)
    assert before == pytest.approx(5000.0)
    assert final == pytest.approx(4000.0, abs=0.01)
    # 1000 ps falls below 1 ps after 5 ns * ln(1000) = 34.5 ns; the next edge is launched 34.7 ns after
    assert settled == pytest.approx(34.7, abs=0.01)


def test_settling_catches_a_factor_two_in_tau():
    launch, delays = step_edges(10e-9, count=40)
    assert phase.settling(launch, delays, 20e-9, 1.0)[2] == pytest.approx(69.9, abs=0.01)


def test_settling_upward_step():
    launch, delays = step_edges(5e-9, before=4000.0, after=5000.0)
    before, final, settled = phase.settling(launch, delays, 20e-9, 1.0)
    assert (before, round(final)) == (4000.0, 5000)
    assert settled == pytest.approx(34.7, abs=0.01)


def test_settling_refuses_an_unsettled_run():
    launch, delays = step_edges(50e-9)
    with pytest.raises(phase.MeasurementError, match="not settled"):
        phase.settling(launch, delays, 20e-9, 1.0)


@pytest.mark.parametrize("launch, delays", [([], []), ([1e-9, 2e-9], [1.0, 2.0]),
                                            ([0, 1e-9, 2e-9, 3e-9], [1.0, np.nan, 1.0, 1.0])])
def test_settling_garbled(launch, delays):
    with pytest.raises(phase.MeasurementError):
        phase.settling(launch, delays, 1.5e-9, 1.0)


def test_late_rise_run_stops_on_the_fifth_rising_edge():
    lines = phase_decks.control(1.2, [(1.0, 3)], 23e-9, late=5)
    conditions = [line[len("stop when "):] for line in lines if line.startswith("stop when")]
    # a start low, then five rises with a fall between each
    assert conditions == ["v(c0p) < 0.3000"] + ["v(c0p) > 0.9000", "v(c0p) < 0.3000"] * 4 + ["v(c0p) > 0.9000"]
    assert lines.count("resume >>& point_0_3.tran") == 9
    assert "tran 10p 2.3e-08 0 2e-11 >& point_0_3.tran" in lines
    copy = [index for index, line in enumerate(lines) if line.startswith("shell sed")]
    measure = [index for index, line in enumerate(lines) if line.startswith("meas tran rise_p_0_3")]
    assert len(copy) == 1 and copy[0] < measure[0]
    assert "supply" not in "\n".join(lines)
    # every breakpoint is gone before the next point
    assert lines[copy[0] - 1] == "delete all"


def test_late_rise_run_measures_rise_p_alone():
    rising = "\n".join(phase_decks.control(1.2, [(1.0, 3)], 23e-9))
    assert "meas tran rise_p_0_3 " in rising and "fall_p" not in rising and "high_p" not in rising
    full = "\n".join(phase_decks.control(1.2, [(1.0, 3)], 23e-9, full=[(1.0, 3)]))
    assert "stop when" not in full and "meas tran supply_0_3 avg supply" in full
    assert "meas tran low_n_0_3 " in full


def line_delay(static):
    return 2e-9 + 1e-13 / static


def fake_run(runs):
    def run(bench, name, codes, scales, full, rising):
        runs[name] = (list(full), list(rising))
        static = {(scale, code): 1e-6 * (code + 10) * scale for scale in scales for code in codes}
        measured = {}
        for scale, code in full + rising:
            delay = line_delay(static[scale, code])
            names = phase_decks.FULL_NAMES if (scale, code) in full else phase_decks.RISE_NAMES
            measured[scale, code] = {edge: -1e-3 if edge == "supply" else delay for edge in names}
        return static, measured
    return run


def test_sweep_runs_full_points_and_rising_anchors_in_one_deck(monkeypatch):
    runs = {}
    monkeypatch.setattr(phase_decks, "run", fake_run(runs))
    result = phase_decks.sweep(None, range(64), (0.95, 1.0), full=[(1.0, 32), (1.0, 0)])
    full, rising = runs["phase_codes"]
    assert full == [(1.0, 0), (1.0, 32)]
    assert len(rising) == 12 and (0.95, 32) in rising and (1.0, 32) not in rising
    # interpolated and rising codes hold the rising delays alone, the full points every edge
    assert set(result[0.95, 7]) == {"rise_p", "rise_p_early", "measured", "static"}
    assert set(result[1.0, 16]) == {"rise_p", "rise_p_early", "measured", "static"} and result[1.0, 16]["measured"]
    assert "high_p" in result[1.0, 32] and result[1.0, 32]["supply"] == pytest.approx(1e-3)
    # a delay linear in the inverse current is interpolated exactly, at each scale on its own anchors
    assert result[0.95, 7]["rise_p"] == pytest.approx(line_delay(17e-6 * 0.95), rel=1e-9)
    assert result[1.0, 7]["rise_p"] == pytest.approx(line_delay(17e-6), rel=1e-9)
    assert result[1.0, 7]["static"] == pytest.approx(17e-6)


def test_sweep_refuses_a_full_point_off_the_anchors(monkeypatch):
    monkeypatch.setattr(phase_decks, "run", fake_run({}))
    with pytest.raises(ngspice.SimulationError, match="anchor"):
        phase_decks.sweep(None, range(64), (1.0,), full=[(1.0, 31)])


class OpBench:
    def __init__(self, folder):
        self.folder = folder
        self.bodies = {}

    def deck(self, name, title, body, levels=()):
        self.bodies[name] = body
        return self.folder / name


def test_nodeset_leaves_out_the_code_node(tmp_path, monkeypatch):
    bench = OpBench(tmp_path)
    printed = "code = 0.000000e+00\nc0p = 1.2e-07\nvcode#branch = 0\nsd3 = 0\n"
    monkeypatch.setattr(ngspice, "run", lambda deck: (tmp_path / "phase_codes.op").write_text(printed))
    assert phase_decks.nodeset(bench, "phase_codes") == ".nodeset v(c0p)=1.2e-07 v(sd3)=0"
    assert "vcode code 0 dc 0" in bench.bodies["phase_codes_op.sp"]
