# ==============================================================================
# flow.py                   routed logic, slack at the slow and fast corners
# ==============================================================================
"""ormatch_logic through flow/run.sh, then timed again from the routed database."""

import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "ormatch_logic"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report parsers
# ------------------------------------------------------------------------------

def single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("expected one %s, found %d" % (what, len(found)))
    return found[0]


def parse_worst_slack(text):
    """Worst setup and hold slack (ns) from report_worst_slack -max and -min."""
    slack = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        value = single(r"^worst slack %s (\S+)\s*$" % kind, text, "worst %s slack" % check)
        if not re.fullmatch(NUMBER, value):
            raise FlowError("worst %s slack reads %r" % (check, value))
        slack[check] = float(value)
    return slack


def parse_clock_skew(text, clock):
    """Largest setup or hold skew (ns) of one clock from report_clock_skew."""
    skews = []
    for block in re.split(r"^(?=Clock \S+\s*$)", text, flags=re.MULTILINE):
        if not re.match(r"Clock %s\s*$" % re.escape(clock), block, re.MULTILINE):
            continue
        found = re.findall(r"^\s*(%s) (setup|hold) skew\s*$" % NUMBER, block, re.MULTILINE)
        if len(found) != 1:
            raise FlowError("clock %s has %d skew lines in one report" % (clock, len(found)))
        skews.append(abs(float(found[0][0])))
    if not skews:
        raise FlowError("no skew of clock %s" % clock)
    return max(skews)


def parse_design_area(text):
    return float(single(r"^Design area (%s) um\^2 " % NUMBER, text, "design area"))


def parse_tagged(text, name):
    """A value that the bench's own Tcl printed as 'ormatch NAME VALUE'."""
    value = single(r"^ormatch %s (\S+)\s*$" % re.escape(name), text, "'ormatch %s' line" % name)
    if not re.fullmatch(NUMBER, value):
        raise FlowError("ormatch %s reads %r" % (name, value))
    return float(value)


def parse_worst_paths(text):
    """(start, end, slack) rows of report_checks -format summary."""
    rows = []
    for line in text.splitlines():
        match = re.match(r"^(\S+) \([^)]*\)\s+(\S+) \([^)]*\)\s+(%s)\s*$" % NUMBER, line)
        if match:
            rows.append((match.group(1), match.group(2), float(match.group(3))))
    return rows


def parse_route_violations(text):
    """DRC violations after the detailed router's last iteration."""
    found = re.findall(r"Number of violations = (\d+)\.?\s*$", text, re.MULTILINE)
    if not found:
        raise FlowError("the detailed-route log holds no violation count")
    if "Design has unrouted nets" in text:
        raise FlowError("the detailed-route log reports unrouted nets")
    return int(found[-1])


def parse_repair(text):
    """Buffers and hold buffers that repair_timing reported inserting."""
    hold = sum(int(count) for count in re.findall(r"RSZ-0032\] Inserted (\d+) hold buffers", text))
    setup = sum(int(count) for count in re.findall(r"RSZ-0040\] Inserted (\d+) buffers", text))
    return setup, hold


def parse_sdc(text):
    """Word period (ns) and the smaller of the early and late derates (%)."""
    period = single(r"^\s*set\s+word_period\s+(\S+)\s*$", text, "word_period")
    if not re.fullmatch(NUMBER, period) or float(period) <= 0:
        raise FlowError("word_period reads %r" % period)

    derates = {"early": [], "late": []}
    for line in re.findall(r"^\s*set_timing_derate\b(.*)$", text, re.MULTILINE):
        words = line.split()
        kinds = [kind for kind in derates if "-" + kind in words]
        values = [word for word in words if re.fullmatch(NUMBER, word)]
        if len(kinds) != 1 or len(values) != 1:
            raise FlowError("set_timing_derate%s is not one early or late factor" % line)
        derates[kinds[0]].append(float(values[0]))
    if not derates["early"] or not derates["late"]:
        raise FlowError("the SDC has no early and late set_timing_derate")
    early = max(derates["early"])
    late = min(derates["late"])
    return float(period), 100.0 * min(1.0 - early, late - 1.0)


# ------------------------------------------------------------------------------
# Timing of the routed database, one corner at a time
# ------------------------------------------------------------------------------

STA = r"""
read_liberty {liberty}
read_db {database}
set ::clock_tree_built 1
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_clock_skew -setup -digits 4
report_clock_skew -hold -digits 4
report_design_area

puts "ormatch clk_rt_period [get_property [get_clocks clk_rt] period]"

set logic 0
foreach instance [[ord::get_db_block] getInsts] {{
    if {{![[$instance getMaster] isFiller] && [[$instance getMaster] getType] ne "CORE_WELLTAP"}} {{
        incr logic
    }}
}}
puts "ormatch cells $logic"

# hold buffers and delay cells in the buffer chains behind the word inputs
proc delay_cells {{net depth}} {{
    set count 0
    if {{$depth > 16}} {{
        return $count
    }}
    foreach iterm [$net getITerms] {{
        set instance [$iterm getInst]
        set master [[$instance getMaster] getName]
        if {{![$iterm isInputSignal] || ![regexp {{buf|dlygate}} $master]}} {{
            continue
        }}
        if {{[string match hold* [$instance getName]] || [string match *dlygate* $master]}} {{
            incr count
        }}
        foreach output [$instance getITerms] {{
            if {{[$output isOutputSignal] && [$output getNet] ne "NULL"}} {{
                incr count [delay_cells [$output getNet] [expr {{$depth + 1}}]]
            }}
        }}
    }}
    return $count
}}
set delays 0
set inputs 0
foreach bterm [[ord::get_db_block] getBTerms] {{
    if {{[regexp {{^(word\[\d+\]|clk_word)$}} [$bterm getName]]}} {{
        incr inputs
        incr delays [delay_cells [$bterm getNet] 0]
    }}
}}
puts "ormatch word_inputs $inputs"
puts "ormatch word_input_delay_cells $delays"

puts "ormatch worst paths"
report_checks -path_delay max -group_path_count 5 -format summary -digits 4
report_checks -path_delay min -group_path_count 5 -format summary -digits 4
exit
"""


def openroad(script, log, folder):
    command = ["openroad", "-threads", "1", "-no_init", "-no_splash", "-exit", str(script)]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = log.read_text()
    if result.returncode:
        raise FlowError("openroad failed on %s:\n%s" % (script.name, text[-2000:]))
    if re.search(r"^\[ERROR ", text, re.MULTILINE):
        raise FlowError("openroad reported an error in %s:\n%s" % (log.name, text[-2000:]))
    return text


def time_corner(corner, results, folder):
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError("the flow left no %s" % name)
    liberty = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    script = folder / ("sta_%s.tcl" % corner)
    script.write_text(STA.format(liberty=liberty, database=results / "6_final.odb", sdc=SDC,
                                 spef=results / "6_final.spef"))
    text = openroad(script, folder / ("sta_%s.log" % corner), folder)
    figures = parse_worst_slack(text)
    figures["skew"] = parse_clock_skew(text, "clk_rt")
    figures["area"] = parse_design_area(text)
    figures["period"] = parse_tagged(text, "clk_rt_period")
    figures["cells"] = int(parse_tagged(text, "cells"))
    figures["input_delays"] = int(parse_tagged(text, "word_input_delay_cells"))
    if parse_tagged(text, "word_inputs") != 17:
        raise FlowError("the routed database has %d of the 17 word inputs" % parse_tagged(text, "word_inputs"))
    figures["paths"] = parse_worst_paths(text.split("ormatch worst paths", 1)[-1])
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(folder):
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    log = folder / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run([str(SCRIPT), str(folder)], cwd=ROOT, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode:
        raise FlowError("flow/run.sh failed:\n%s" % log.read_text()[-3000:])


def read(path):
    if not path.is_file():
        raise FlowError("the flow left no %s" % path.name)
    return path.read_text(errors="replace")


def figures(period, derate, violations, repair, corners):
    """The bench's figures, in print order, from the parsed reports."""
    for corner in LIBERTY:
        if corner not in corners:
            raise FlowError("the %s corner was not timed" % corner)
        if abs(2.0 * corners[corner]["period"] - period) > 1e-6:
            raise FlowError("clk_rt reads %g ns at the %s corner against a word period of %g ns"
                            % (corners[corner]["period"], corner, period))
    rows = [("period_ns", "%.3f" % period), ("derate_pct", "%.2f" % derate)]
    for corner in LIBERTY:
        rows.append(("setup_slack_%s_ns" % corner, "%.4f" % corners[corner]["setup"]))
        rows.append(("hold_slack_%s_ns" % corner, "%.4f" % corners[corner]["hold"]))
    rows.append(("route_violations", "%d" % violations))
    rows.append(("cells", "%d" % corners["slow"]["cells"]))
    rows.append(("area_um2", "%.0f" % corners["slow"]["area"]))
    for corner in LIBERTY:
        rows.append(("clock_skew_%s_ns" % corner, "%.4f" % corners[corner]["skew"]))
    rows.append(("repair_buffers", "%d" % repair[0]))
    rows.append(("hold_buffers", "%d" % repair[1]))
    rows.append(("word_input_delay_cells", "%d" % max(corners[corner]["input_delays"] for corner in LIBERTY)))
    return rows


def main():
    started = time.process_time()
    wall = time.monotonic()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    run_flow(folder)
    results = folder / "results" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"

    period, derate = parse_sdc(read(results / "1_2_yosys.sdc"))
    violations = parse_route_violations(read(logs / "5_2_route.log"))
    repair = parse_repair(read(logs / "4_1_cts.log") + read(logs / "5_1_grt.log"))
    corners = {corner: time_corner(corner, results, folder) for corner in LIBERTY}

    # worst paths of a missed corner, for the log
    for corner, timing in corners.items():
        if min(timing["setup"], timing["hold"]) < 0:
            for start, end, slack in timing["paths"]:
                print("flow: %s corner %s -> %s slack %.4f ns" % (corner, start, end, slack),
                      file=sys.stderr)

    for name, value in figures(period, derate, violations, repair, corners):
        print("%s = %s" % (name, value))
    print("cpu_s = %.1f" % (child_cpu_seconds() + time.process_time() - started))
    print("wall_s = %.1f" % (time.monotonic() - wall))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print("flow: %s" % error, file=sys.stderr)
        sys.exit(1)
