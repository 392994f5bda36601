# ==============================================================================
# test_extraction.py        net capacitance of extracted netlists
# ==============================================================================

import pathlib

import pytest

from ormatch import extraction

CASES = pathlib.Path(__file__).parent / "cases"


def test_known_netlist():
    totals = extraction.read(CASES / "extracted_small.spice")
    assert totals["a"] == pytest.approx(1.75e-15)
    assert totals["b"] == pytest.approx(2.36e-15)
    assert totals["y"] == pytest.approx(0.51e-15)
    assert totals["vss"] == pytest.approx(3.5e-15)
    assert "0" not in totals


def test_units_and_exponents_agree():
    text = "C1 a b 2f\nC2 a b 2e-15\nC3 a b 0.002p\n"
    assert extraction.net_capacitance(text)["a"] == pytest.approx(6e-15)


def test_sum_of_nets():
    totals = extraction.read(CASES / "extracted_small.spice")
    assert extraction.total(totals, "a", "y") == pytest.approx(2.26e-15)


def test_missing_net_raises():
    totals = extraction.read(CASES / "extracted_small.spice")
    with pytest.raises(extraction.ExtractionError):
        extraction.total(totals, "a", "nowhere")


@pytest.mark.parametrize("line", ["C1 a b", "C1 a b two", "C1 a b 1.5q", "C1 a b -1f"])
def test_garbled_line_raises(line):
    with pytest.raises(extraction.ExtractionError):
        extraction.net_capacitance("C0 a 0 1f\n" + line + "\n")


def test_no_capacitor_raises():
    with pytest.raises(extraction.ExtractionError):
        extraction.net_capacitance("X0 a b c d sg13_lv_nmos\n")


def window_totals(data, first, second, tap_data, tap_clock):
    totals = {}
    for stage in range(4):
        for side in "pn":
            for key, names in extraction.window_nets(stage, side).items():
                amount = {"data": data, "clock_first": first, "clock_second": second,
                          "tap_data": tap_data, "tap_clock": tap_clock}[key]
                for name in names:
                    totals[name] = amount / len(names)
    return totals


@pytest.mark.parametrize("data, clock", [(3e-15, 1e-15), (1e-15, 3e-15)])
def test_window_table_signs(data, clock):
    rows = extraction.window_table(window_totals(data, clock, clock, 2e-15, 2.5e-15))
    for row in rows:
        assert row["clock_first"] - row["data"] == pytest.approx((clock - data) * 1e15)
        assert row["tap_clock"] - row["tap_data"] == pytest.approx(0.5)


def test_window_table_port_hop_adds_both_ports():
    totals = window_totals(2e-15, 2e-15, 2e-15, 1e-15, 1e-15)
    totals["dout_n"] += 1e-15
    rows = extraction.window_table(totals)
    last = [row for row in rows if row["stage"] == 3 and row["side"] == "p"][0]
    assert last["data"] == pytest.approx(3.0)
    other = [row for row in rows if row["stage"] == 3 and row["side"] == "n"][0]
    assert other["data"] == pytest.approx(2.0)


def test_window_table_missing_stage_net_raises():
    totals = window_totals(2e-15, 2e-15, 2e-15, 1e-15, 1e-15)
    del totals["xc2_midn"]
    with pytest.raises(extraction.ExtractionError):
        extraction.window_table(totals)


def test_hops_pair_by_driving_pin_across_crossed_cells():
    assert extraction.window_nets(0, "p")["data"] == ["d0p"]
    assert extraction.window_nets(1, "p")["data"] == ["d1n"]
    assert extraction.window_nets(1, "n")["data"] == ["d1p"]
    assert extraction.window_nets(2, "p")["clock_first"] == ["xc2_midp"]
    assert extraction.window_nets(0, "p")["clock_second"] == ["c0n"]
    assert extraction.window_nets(3, "p")["data"] == ["dout_n", "din_n"]
    assert extraction.window_nets(3, "n")["clock_second"] == ["cout_p", "cin_p"]
    assert extraction.window_nets(1, "p")["tap_data"] == ["td1p"]
    assert extraction.window_nets(1, "n")["tap_clock"] == ["tc1n"]


def test_crossed_data_cell_is_read_from_its_n_net():
    totals = window_totals(2e-15, 2e-15, 2e-15, 1e-15, 1e-15)
    totals["d1n"] = 5e-15
    totals["c1p"] = 4e-15
    rows = {(row["stage"], row["side"]): row for row in extraction.window_table(totals)}
    assert rows[(1, "p")]["data"] == pytest.approx(5.0)
    assert rows[(1, "n")]["data"] == pytest.approx(2.0)
    assert rows[(1, "n")]["clock_second"] == pytest.approx(4.0)
    assert rows[(1, "p")]["clock_second"] == pytest.approx(2.0)


def test_unknown_side_raises():
    with pytest.raises(extraction.ExtractionError):
        extraction.window_nets(1, "x")


@pytest.mark.parametrize("data, clock", [(3e-15, 1e-15), (1e-15, 3e-15)])
def test_row_table_signs(data, clock):
    totals = {}
    for index in range(4):
        for side in "pn":
            totals["w%d_din_%s" % (index, side)] = data
            totals["w%d_cin_%s" % (index, side)] = clock
    rows = extraction.row_table(totals)
    assert len(rows) == 6
    for row in rows:
        assert row["clock"] - row["data"] == pytest.approx((clock - data) * 1e15)


def test_row_table_missing_window_raises():
    totals = {"w1_din_p": 1e-15, "w1_cin_p": 1e-15}
    with pytest.raises(extraction.ExtractionError):
        extraction.row_table(totals)


# ------------------------------------------------------------------------------
# Ramp nodes
# ------------------------------------------------------------------------------
def ramp_totals(rp, rn):
    totals = {}
    for cell in extraction.ramp_cells():
        totals[cell + "_rp"] = rp
        totals[cell + "_rn"] = rn
    return totals


def test_ramp_cells_cover_every_tap_cell():
    cells = extraction.ramp_cells()
    assert len(cells) == 12 and len(set(cells)) == 12
    assert "xc0a" in cells and "xc3_xsecond" in cells


@pytest.mark.parametrize("rp, rn", [(2e-15, 5e-15), (5e-15, 2e-15)])
def test_ramp_worst_in_both_orders(rp, rn):
    rows = extraction.ramp_table(ramp_totals(rp, rn))
    assert rows[0]["rp"] == pytest.approx(rp * 1e15)
    assert extraction.worst_ramp(rows) == pytest.approx(5.0)


def test_ramp_one_cell_worse():
    totals = ramp_totals(1e-15, 1e-15)
    totals["xc2_xfirst_rn"] = 4e-15
    assert extraction.worst_ramp(extraction.ramp_table(totals)) == pytest.approx(4.0)


def test_ramp_missing_node_raises():
    totals = ramp_totals(1e-15, 1e-15)
    del totals["xd3_rp"]
    with pytest.raises(extraction.ExtractionError):
        extraction.ramp_table(totals)


def test_ramp_empty_raises():
    with pytest.raises(extraction.ExtractionError):
        extraction.worst_ramp([])


# ------------------------------------------------------------------------------
# Inner nets
# ------------------------------------------------------------------------------
def inner_totals(data, clock):
    totals = {}
    for cell in extraction.ramp_cells():
        for net in extraction.INNER_NETS:
            totals["%s_%s" % (cell, net)] = data if cell.startswith("xd") else clock
    return totals


@pytest.mark.parametrize("data, clock", [(2.1e-15, 2e-15), (2e-15, 2.1e-15)])
def test_inner_difference_is_data_less_clock(data, clock):
    rows = extraction.inner_table(inner_totals(data, clock))
    assert [row["net"] for row in rows] == list(extraction.INNER_NETS)
    for row in rows:
        assert row["difference"] == pytest.approx((data - clock) * 1e15)
        assert row["data_min"] == pytest.approx(data * 1e15)
        assert row["clock_max"] == pytest.approx(clock * 1e15)


def test_inner_difference_averages_each_group():
    totals = inner_totals(2e-15, 2e-15)
    totals["xd1_lp"] = 2.4e-15
    totals["xc2_xsecond_lp"] = 2.8e-15
    row = [row for row in extraction.inner_table(totals) if row["net"] == "lp"][0]
    assert row["difference"] == pytest.approx(0.1 - 0.1)
    assert row["data_max"] == pytest.approx(2.4)
    assert row["clock_max"] == pytest.approx(2.8)
    totals["xc2_xsecond_lp"] = 2e-15
    row = [row for row in extraction.inner_table(totals) if row["net"] == "lp"][0]
    assert row["difference"] == pytest.approx(0.1)


@pytest.mark.parametrize("differences, worst", [((0.01, -0.03), -0.03), ((-0.03, 0.01), -0.03), ((0.02, 0.04), 0.04)])
def test_worst_inner_by_magnitude_in_both_orders(differences, worst):
    rows = [{"difference": value} for value in differences]
    assert extraction.worst_inner(rows) == pytest.approx(worst)


def test_inner_missing_net_or_empty_raises():
    totals = inner_totals(2e-15, 2e-15)
    del totals["xc1_xfirst_vn"]
    with pytest.raises(extraction.ExtractionError):
        extraction.inner_table(totals)
    with pytest.raises(extraction.ExtractionError):
        extraction.worst_inner([])


# ------------------------------------------------------------------------------
# Ramp coupling
# ------------------------------------------------------------------------------
def test_couplings_sum_both_orders_and_skip_ground():
    pairs = extraction.couplings((CASES / "ramp_coupling.spice").read_text())
    assert pairs[("xa_rp", "xa_yn")] == pytest.approx(0.25e-15)
    assert ("0", "xa_rn") not in pairs and ("xa_rn", "0") not in pairs
    assert pairs[("vss", "xa_rp")] == pytest.approx(1e-15)


def test_ramp_coupling_known_cell():
    pairs = extraction.couplings((CASES / "ramp_coupling.spice").read_text())
    row = extraction.ramp_coupling(pairs, "xa")
    assert row["against_p"] == pytest.approx(0.35)
    assert row["quiet_p"] == pytest.approx(0.65)
    assert row["against_n"] == pytest.approx(1.2)
    assert row["quiet_n"] == pytest.approx(0.6)
    assert row["load_p"] == pytest.approx(1.35)
    assert row["load_n"] == pytest.approx(3.0)
    assert row["skew"] == pytest.approx(1.65)


def mirrored(text):
    swap = {"p": "n", "n": "p"}
    out = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0][0] == "C":
            fields[1:3] = [net[:-1] + swap[net[-1]] if net.startswith("xa_") else net for net in fields[1:3]]
            line = " ".join(fields)
        out.append(line)
    return "\n".join(out)


def test_ramp_skew_changes_sign_with_sides_swapped():
    text = (CASES / "ramp_coupling.spice").read_text()
    row = extraction.ramp_coupling(extraction.couplings(mirrored(text)), "xa")
    assert row["skew"] == pytest.approx(-1.65)
    assert row["against_p"] == pytest.approx(1.2)


@pytest.mark.parametrize("skews, worst", [((0.2, -0.9), -0.9), ((-0.9, 0.2), -0.9), ((0.3, 1.1), 1.1)])
def test_worst_skew_by_magnitude_in_both_orders(skews, worst):
    rows = [{"skew": skew} for skew in skews]
    assert extraction.worst_skew(rows) == pytest.approx(worst)


def test_ramp_coupling_missing_cell_raises():
    pairs = extraction.couplings((CASES / "ramp_coupling.spice").read_text())
    with pytest.raises(extraction.ExtractionError):
        extraction.ramp_coupling(pairs, "xb")


def test_ramp_coupling_table_missing_window_cell_raises():
    pairs = extraction.couplings((CASES / "ramp_coupling.spice").read_text())
    with pytest.raises(extraction.ExtractionError):
        extraction.ramp_coupling_table(pairs)


@pytest.mark.parametrize("text", ["C1 a b\n", "C1 a b 1x\n", "C1 a b -1f\n", "X0 a b c d sg13_lv_nmos\n",
                                  "C1 a 0 1f\n"])
def test_couplings_garbled_or_empty_raises(text):
    with pytest.raises(extraction.ExtractionError):
        extraction.couplings(text)


def test_worst_skew_empty_raises():
    with pytest.raises(extraction.ExtractionError):
        extraction.worst_skew([])
