# ==============================================================================
# extraction.py             net capacitance of an extracted netlist
# ==============================================================================

import re
import sys

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
GROUNDS = {"0", "gnd"}


class ExtractionError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ExtractionError("capacitance %r is not a number" % text)
    number, suffix = match.groups()
    scale = 1.0
    if suffix:
        key = suffix[0].lower()
        if key not in UNITS or suffix.lower() not in (key, key + "f"):
            raise ExtractionError("capacitance %r has an unknown unit" % text)
        scale = UNITS[key]
    return float(number) * scale


def net_capacitance(text):
    """Total capacitance of every net in farads, ground and coupling summed."""
    totals = {}
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line[0] not in "cC" or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ExtractionError("line %d: capacitor with %d fields" % (number, len(fields)))
        first, second = fields[1], fields[2]
        farads = value(fields[3])
        if farads < 0:
            raise ExtractionError("line %d: negative capacitance" % number)
        for net in (first, second):
            if net.lower() not in GROUNDS:
                totals[net] = totals.get(net, 0.0) + farads
        count += 1
    if count == 0:
        raise ExtractionError("no capacitor in the netlist")
    return totals


def couplings(text):
    """Capacitance in farads between every two nets, keyed by the sorted pair."""
    pairs = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ExtractionError("line %d: capacitor with %d fields" % (number, len(fields)))
        farads = value(fields[3])
        if farads < 0:
            raise ExtractionError("line %d: negative capacitance" % number)
        first, second = fields[1], fields[2]
        if first == second or first.lower() in GROUNDS or second.lower() in GROUNDS:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + farads
    if not pairs:
        raise ExtractionError("no coupling capacitor in the netlist")
    return pairs


def read(path):
    with open(path) as handle:
        return net_capacitance(handle.read())


def total(totals, *nets):
    missing = [net for net in nets if net not in totals]
    if missing:
        raise ExtractionError("no capacitance for net %s" % ", ".join(missing))
    return sum(totals[net] for net in nets)


# ------------------------------------------------------------------------------
# Window hops and taps
# ------------------------------------------------------------------------------

# Nets of the flat window netlist. Every hop runs from the p pin of one cell
# to the n pin of the next and from its n pin to the p pin, so a hop is named
# by the output pin that drives it. Its net keeps the polarity of that pin
# behind a straight cell and takes the other one behind a crossed cell (data
# cells 1 and 3, the second clock halves). The hop out of stage 3 runs into
# the next window, so in a tiled row it is the output port net plus the input
# port net. Taps are named by polarity, so p is the flop tap of every cell and
# n its spare tap.
OTHER = {"p": "n", "n": "p"}


def window_nets(stage, side):
    if side not in OTHER:
        raise ExtractionError("side %r is neither p nor n" % side)
    other = OTHER[side]
    data_net = side if stage % 2 == 0 else other
    data = ["d%d%s" % (stage, data_net)] if stage < 3 else ["dout_" + data_net, "din_" + data_net]
    middle = ["m0" + side] if stage == 0 else ["xc%d_mid%s" % (stage, side)]
    second = ["c%d%s" % (stage, other)] if stage < 3 else ["cout_" + other, "cin_" + other]
    return {"data": data, "clock_first": middle, "clock_second": second,
            "tap_data": ["td%d%s" % (stage, side)], "tap_clock": ["tc%d%s" % (stage, side)]}


def window_table(totals):
    rows = []
    for stage in range(4):
        for side in ("p", "n"):
            nets = window_nets(stage, side)
            femto = {key: total(totals, *names) * 1e15 for key, names in nets.items()}
            femto["stage"] = stage
            femto["side"] = side
            rows.append(femto)
    return rows


def format_table(rows):
    lines = ["%-6s %-4s %9s %9s %9s %9s %9s %9s %9s %9s" % (
        "stage", "side", "data", "clock1", "clock2", "d1", "d2", "tap_d", "tap_c", "d_tap")]
    for row in rows:
        lines.append("%-6d %-4s %9.2f %9.2f %9.2f %+9.2f %+9.2f %9.2f %9.2f %+9.2f" % (
            row["stage"], row["side"], row["data"], row["clock_first"], row["clock_second"],
            row["clock_first"] - row["data"], row["clock_second"] - row["data"],
            row["tap_data"], row["tap_clock"], row["tap_clock"] - row["tap_data"]))
    return "\n".join(lines)


# Ramp nodes of the twelve tap cells, with the clock cells of stages 1 to 3
# flattened through clock_tap_cell.
def ramp_cells():
    cells = ["xd%d" % stage for stage in range(4)] + ["xc0a", "xc0b"]
    for stage in range(1, 4):
        cells += ["xc%d_xfirst" % stage, "xc%d_xsecond" % stage]
    return cells


def ramp_table(totals):
    rows = []
    for cell in ramp_cells():
        rows.append({"cell": cell, "rp": total(totals, cell + "_rp") * 1e15,
                     "rn": total(totals, cell + "_rn") * 1e15})
    return rows


def worst_ramp(rows):
    if not rows:
        raise ExtractionError("no ramp node")
    return max(max(row["rp"], row["rn"]) for row in rows)


def format_ramps(rows):
    lines = ["%-14s %9s %9s" % ("cell", "rp", "rn")]
    for row in rows:
        lines.append("%-14s %9.2f %9.2f" % (row["cell"], row["rp"], row["rn"]))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Inner nets of data cells and clock halves
# ------------------------------------------------------------------------------

INNER_NETS = ("rp", "rn", "lp", "ln", "xp", "xn", "yp", "yn", "vp", "vn")


def inner_table(totals):
    """Wiring of each inner net (fF) over the data cells and over the clock halves."""
    cells = ramp_cells()
    data = [cell for cell in cells if cell.startswith("xd")]
    clock = [cell for cell in cells if not cell.startswith("xd")]
    rows = []
    for net in INNER_NETS:
        in_data = [total(totals, "%s_%s" % (cell, net)) * 1e15 for cell in data]
        in_clock = [total(totals, "%s_%s" % (cell, net)) * 1e15 for cell in clock]
        rows.append({"net": net, "data_min": min(in_data), "data_max": max(in_data),
                     "clock_min": min(in_clock), "clock_max": max(in_clock),
                     "difference": sum(in_data) / len(in_data) - sum(in_clock) / len(in_clock)})
    return rows


def worst_inner(rows):
    if not rows:
        raise ExtractionError("no inner net row")
    return max((row["difference"] for row in rows), key=abs)


def format_inner(rows):
    lines = ["%-5s %9s %9s %9s %9s %9s" % ("net", "data_min", "data_max", "clock_min", "clock_max", "d")]
    for row in rows:
        lines.append("%-5s %9.3f %9.3f %9.3f %9.3f %+9.3f" % (
            row["net"], row["data_min"], row["data_max"], row["clock_min"], row["clock_max"], row["difference"]))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Ramp coupling inside the tap cells
# ------------------------------------------------------------------------------

# When the ramp of one side falls, the other side's ramp rises at once and
# joins x and y of that side to their still high outputs, so those two nodes
# rise against the falling ramp and their coupling counts twice. The rising
# ramp also lifts v of the falling side, the source of its input device, so
# that coupling counts against the falling side too. The ramp's own x, y and
# both v nodes stay put and count once.
def between(pairs, first, second):
    return pairs.get(tuple(sorted((first, second))), 0.0)


def ramp_coupling(pairs, cell):
    nets = {net for key in pairs for net in key}
    row = {"cell": cell}
    for side, far in (("p", "n"), ("n", "p")):
        ramp = "%s_r%s" % (cell, side)
        if ramp not in nets:
            raise ExtractionError("no coupling on ramp node %s" % ramp)
        against = (sum(between(pairs, ramp, "%s_%s%s" % (cell, node, far)) for node in "xy")
                   + between(pairs, "%s_r%s" % (cell, far), "%s_v%s" % (cell, side)))
        quiet = (sum(between(pairs, ramp, "%s_%s%s" % (cell, node, side)) for node in "xy")
                 + sum(between(pairs, ramp, "%s_v%s" % (cell, end)) for end in "pn"))
        row["against_" + side] = against * 1e15
        row["quiet_" + side] = quiet * 1e15
        row["load_" + side] = (2.0 * against + quiet) * 1e15
    row["skew"] = row["load_n"] - row["load_p"]
    return row


def ramp_coupling_table(pairs):
    return [ramp_coupling(pairs, cell) for cell in ramp_cells()]


def worst_skew(rows):
    if not rows:
        raise ExtractionError("no ramp coupling row")
    return max((row["skew"] for row in rows), key=abs)


def format_ramp_coupling(rows):
    lines = ["%-14s %9s %9s %9s %9s %9s" % ("cell", "against_p", "quiet_p", "against_n", "quiet_n", "skew")]
    for row in rows:
        lines.append("%-14s %9.2f %9.2f %9.2f %9.2f %+9.2f" % (
            row["cell"], row["against_p"], row["quiet_p"], row["against_n"], row["quiet_n"], row["skew"]))
    return "\n".join(lines)


# Hops between windows of a row, where the ports of window k carry the
# prefix wk_: data hop wk_din, clock hop wk_cin, for k from 1 on.
def row_table(totals, windows=4):
    rows = []
    for index in range(1, windows):
        for side in ("p", "n"):
            data = total(totals, "w%d_din_%s" % (index, side)) * 1e15
            clock = total(totals, "w%d_cin_%s" % (index, side)) * 1e15
            rows.append({"window": index, "side": side, "data": data, "clock": clock})
    return rows


def main_row(path):
    rows = row_table(read(path))
    print("hops between windows of a row, fF")
    print("%-7s %-4s %9s %9s %9s" % ("window", "side", "data", "clock", "d"))
    for row in rows:
        print("%-7d %-4s %9.2f %9.2f %+9.2f" % (
            row["window"], row["side"], row["data"], row["clock"], row["clock"] - row["data"]))
    print("row_hop_difference_fF = %.3f" % max(abs(row["clock"] - row["data"]) for row in rows))


def main(argv):
    if len(argv) == 3 and argv[1] == "--row":
        main_row(argv[2])
        return
    if len(argv) != 2:
        raise SystemExit("usage: python -m ormatch.extraction [--row] EXTRACTED.spice")
    rows = window_table(read(argv[1]))
    print("capacitance in fF, ground and coupling summed; side is the driving pin of a hop and the flop (p) or\n"
          "spare (n) tap; d1, d2 are clock half hop less data hop")
    print(format_table(rows))
    worst_hop = max(max(abs(row["clock_first"] - row["data"]), abs(row["clock_second"] - row["data"]))
                    for row in rows)
    worst_tap = max(abs(row["tap_clock"] - row["tap_data"]) for row in rows)
    print("hop_difference_fF = %.3f" % worst_hop)
    print("tap_difference_fF = %.3f" % worst_tap)
    ramps = ramp_table(read(argv[1]))
    print("ramp node wiring in fF, ground and coupling summed")
    print(format_ramps(ramps))
    print("ramp_worst_fF = %.3f" % worst_ramp(ramps))
    inner = inner_table(read(argv[1]))
    print("inner nets in fF, ground and coupling summed; d is the data cell mean less the clock half mean")
    print(format_inner(inner))
    print("inner_difference_fF = %.3f" % worst_inner(inner))
    with open(argv[1]) as handle:
        coupled = ramp_coupling_table(couplings(handle.read()))
    print("ramp coupling to x, y and v of its own cell in fF; skew is n less p, against counted twice")
    print(format_ramp_coupling(coupled))
    print("ramp_skew_fF = %.3f" % worst_skew(coupled))


if __name__ == "__main__":
    main(sys.argv)
