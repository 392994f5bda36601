# ==============================================================================
# reset.py                  logic after rst_n, RTL and netlist
# ==============================================================================
"""Every output bit of ormatch_logic checked for X and Z around rst_n, on the RTL
and on the netlist of the flow's synthesis step, whose reset registers are
checked too."""

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
FLOW_CONFIG = ROOT / "flow" / "config.mk"
CELL_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")
TOP = "ormatch_logic"

RESULT = re.compile(r"^reset_tb checks (\d+) unknown ([01]+) async_dll_rst ([01])$")
REGISTER_RESULT = re.compile(r"^reset_registers samples (\d+) registers (\d+) unknown ([01]+)$")

# pins that make a cell a register, and those that reset or set it
CLOCK_PINS = ("CLK", "GATE", "GATE_N")
RESET_PINS = ("RESET_B", "SET_B")
TIE_CELLS = {"sg13g2_tiehi": "L_HI", "sg13g2_tielo": "L_LO"}

SYNTH_SECONDS = 600
SIMULATION_SECONDS = 300


class ResetError(RuntimeError):
    pass


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResetError("%s %s is missing" % (what, path))
    text = path.read_text()
    if not text.strip():
        raise ResetError("%s %s is empty" % (what, path))
    return text


def run(command, folder, log=None, timeout=SIMULATION_SECONDS, env=None, cwd=None):
    log = log or "%s.log" % pathlib.Path(command[0]).name
    try:
        result = subprocess.run(command, cwd=cwd or folder, capture_output=True, text=True,
                                timeout=timeout, stdin=subprocess.DEVNULL, env=env)
    except subprocess.TimeoutExpired:
        raise ResetError("%s timed out after %d s" % (command[0], timeout))
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode:
        raise ResetError("%s failed:\n%s" % (command[0], (result.stdout + result.stderr)[-2000:]))
    return result.stdout


# ------------------------------------------------------------------------------
# Result lines
# ------------------------------------------------------------------------------

def one_line(output, pattern, what):
    found = [pattern.match(line.strip()) for line in output.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise ResetError("expected one result line from %s, found %d" % (what, len(found)))
    return found[0].groups()


def parse(output):
    """Checks, the unknown bit mask and the dll_rst check from the bench's result line."""
    checks, mask, async_set = one_line(output, RESULT, "the reset bench")
    if int(checks) == 0:
        raise ResetError("the reset bench made no check")
    return int(checks), mask, int(async_set)


def parse_registers(output, registers, checks):
    """Indices of the registers seen unknown, from the register checker's result line."""
    samples, count, mask = one_line(output, REGISTER_RESULT, "the register checker")
    if int(count) != registers or len(mask) != registers:
        raise ResetError("the register checker reports %s registers in a mask of %d, not %d"
                         % (count, len(mask), registers))
    if int(samples) != checks:
        raise ResetError("the register checker sampled %s times at %d checks" % (samples, checks))
    return [index for index, bit in enumerate(mask) if bit == "1"]


# ------------------------------------------------------------------------------
# Netlist registers
# ------------------------------------------------------------------------------

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<attribute>\(\*.*?\*\))
    | (?P<escaped>\\\S+)
    | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<string>"[^"\n]*")
    | (?P<symbol>[()\[\]{}.,;:=\#])
""", re.S | re.X)

DECLARATIONS = ("input", "output", "inout", "wire", "reg", "supply0", "supply1")
CONSTANT = re.compile(r"^1'[bBhHdD]([01])$")


def tokens(text):
    position, line, found = 0, 1, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise ResetError("netlist line %d: cannot read %r" % (line, text[position:position + 20]))
        kind = match.lastgroup
        if kind not in ("space", "comment", "attribute"):
            found.append((kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


def cell_ports(text):
    """Port names of every cell in the cell models."""
    ports = {}
    for name, listed in re.findall(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;", text, re.M):
        ports[name] = [port.strip() for port in listed.split(",") if port.strip()]
    if not ports:
        raise ResetError("the cell models define no cell")
    return ports


class Reader:
    def __init__(self, text):
        self.items = tokens(text)
        self.at = 0

    def peek(self):
        if self.at >= len(self.items):
            raise ResetError("netlist ends inside a statement")
        return self.items[self.at]

    def take(self, expected=None):
        kind, value, line = self.peek()
        if expected is not None and value != expected:
            raise ResetError("netlist line %d: expected %r, read %r" % (line, expected, value))
        self.at += 1
        return value

    def skip_to(self, symbol):
        while self.take() != symbol:
            pass

    def expression(self, ends):
        """Tokens of one net expression up to a closing symbol at depth zero."""
        parts, depth = [], 0
        while True:
            kind, value, line = self.peek()
            if depth == 0 and value in ends:
                if not parts:
                    raise ResetError("netlist line %d: empty expression" % line)
                return " ".join(parts)
            if value in "({[":
                depth += 1
            elif value in ")}]":
                depth -= 1
            parts.append(value)
            self.at += 1


def read_netlist(text, ports):
    """Instances {name: (cell, {pin: net})} and aliases {net: net} of the one top module."""
    reader = Reader(text)
    modules = []
    while reader.at < len(reader.items):
        reader.take("module")
        modules.append(reader.take())
        reader.skip_to(";")
        instances, aliases = {}, {}
        while True:
            kind, value, line = reader.peek()
            if value == "endmodule":
                reader.take()
                break
            if value in DECLARATIONS:
                reader.skip_to(";")
            elif value == "assign":
                reader.take()
                left = reader.expression("=")
                reader.take("=")
                aliases[left] = reader.expression(";")
                reader.take(";")
            elif kind in ("name", "escaped"):
                cell = reader.take()
                if cell not in ports:
                    raise ResetError("netlist line %d: %s is not in the cell models" % (line, cell))
                if reader.peek()[1] == "#":
                    raise ResetError("netlist line %d: a parameter on cell %s" % (line, cell))
                name = reader.take()
                reader.take("(")
                pins = {}
                while reader.peek()[1] != ")":
                    reader.take(".")
                    pin = reader.take()
                    reader.take("(")
                    pins[pin] = reader.expression(")") if reader.peek()[1] != ")" else None
                    reader.take(")")
                    if reader.peek()[1] == ",":
                        reader.take()
                reader.take(")")
                reader.take(";")
                if name in instances:
                    raise ResetError("netlist line %d: instance %s twice" % (line, name))
                instances[name] = (cell, pins)
            else:
                raise ResetError("netlist line %d: unexpected %r" % (line, value))
    if modules != [TOP]:
        raise ResetError("expected the one flat module %s in the netlist, read %s"
                         % (TOP, ", ".join(modules) or "none"))
    return instances, aliases


def tied(net, ties, aliases):
    """Whether a pin's net is a constant or a tie cell's output, through assigns."""
    for _ in range(len(aliases) + 1):
        if net is None:
            return False
        if CONSTANT.match(net.replace(" ", "")) or net in ties:
            return True
        if net not in aliases:
            return False
        net = aliases[net]
    raise ResetError("assigns in the netlist form a loop at %s" % net)


def registers(text, ports):
    """(reset, unreset, cells): names of the registers with a reset or set pin that
    is not tied off, of the others, and the number of cells."""
    instances, aliases = read_netlist(text, ports)
    ties = {pins.get(TIE_CELLS[cell]) for cell, pins in instances.values() if cell in TIE_CELLS}
    reset, unreset = [], []
    for name, (cell, pins) in instances.items():
        cell_pins = ports[cell]
        if "Q" not in cell_pins or not any(pin in cell_pins for pin in CLOCK_PINS):
            continue
        driven = [pin for pin in RESET_PINS
                  if pin in cell_pins and not tied(pins.get(pin), ties, aliases)]
        (reset if driven else unreset).append(name)
    return reset, unreset, len(instances)


def reference(name):
    return "reset_tb.dut.%s%s.Q" % (name, " " if name.startswith("\\") else "")


def checker(names):
    """The register checker: every listed register's Q sampled at each check of reset_tb."""
    if not names:
        raise ResetError("no register to check")
    lines = [
        "// " + "=" * 78,
        "// reset_registers.sv        register Q after rst_n, generated",
        "// " + "=" * 78,
        "",
        "`timescale 1ns/1ps",
        "",
        "module reset_registers;",
        "",
        "    localparam int REGISTERS = %d;" % len(names),
        "",
        "    logic [0:REGISTERS-1] q;",
        "    logic [0:REGISTERS-1] unknown = '0;",
        "    int                   samples = 0;",
        "",
    ]
    lines += ["    assign q[%d] = %s;" % (index, reference(name)) for index, name in enumerate(names)]
    lines += [
        "",
        "    always @(reset_tb.checks) begin",
        "        for (int i = 0; i < REGISTERS; i++)",
        "            if (q[i] === 1'bx || q[i] === 1'bz) unknown[i] = 1'b1;",
        "        samples++;",
        "    end",
        "",
        "    final $display(\"reset_registers samples %0d registers %0d unknown %b\",",
        "                   samples, REGISTERS, unknown);",
        "",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def synthesise(folder):
    """1_2_yosys.v of the flow's synth step, made in the bench's own folder."""
    if not FLOW_CONFIG.is_file():
        raise ResetError("the flow configuration %s is missing" % FLOW_CONFIG)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise ResetError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    if shutil.which("make") is None:
        raise ResetError("make is not on PATH")

    # One core, a short TMPDIR and a real TERM, since abc hangs without the last two.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["TMPDIR"] = "/tmp"
    env["NUM_CORES"] = "1"
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"

    work = folder / "flow"
    work.mkdir(parents=True, exist_ok=True)
    try:
        run(["make", "-f", str(pathlib.Path(flow_home) / "Makefile"), "DESIGN_CONFIG=%s" % FLOW_CONFIG,
             "WORK_HOME=%s" % work, "NUM_CORES=1", "synth"],
            folder, log="synth.log", timeout=SYNTH_SECONDS, env=env, cwd=work)
    except ResetError as error:
        raise ResetError("the flow's synth step failed, see synth.log: %s" % error) from None
    netlists = sorted(work.glob("results/*/*/*/1_2_yosys.v"))
    if len(netlists) != 1:
        raise ResetError("the synth step left %d netlists 1_2_yosys.v in %s" % (len(netlists), work))
    return netlists[0]


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ResetError("PDK_ROOT is not set")
    folder = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in CELL_MODELS]
    for path in paths:
        read(path, "the cell model")
    return paths


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder, sources, tops=("reset_tb",)):
    folder.mkdir(parents=True, exist_ok=True)
    sources = [pathlib.Path(path).resolve() for path in sources]
    image = folder / "reset.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)]
    for top in tops:
        command += ["-s", top]
    run(command + [str(path) for path in sources], folder)
    return run(["vvp", "-n", str(image)], folder)


def check_netlist(netlist, models, folder, bench=BENCH):
    """Output bits and registers of a netlist after rst_n, from one gate-level run."""
    ports = cell_ports("\n".join(read(path, "the cell model") for path in models))
    reset, unreset, cells = registers(read(netlist, "the netlist"), ports)

    names = reset + unreset
    folder.mkdir(parents=True, exist_ok=True)
    checker_path = folder / "reset_registers.sv"
    checker_path.write_text(checker(names))

    output = simulate(folder, list(models) + [netlist, bench, checker_path],
                      ("reset_tb", "reset_registers"))
    checks, mask, async_set = parse(output)
    unknown = parse_registers(output, len(names), checks)
    return {
        "checks": checks, "mask": mask, "async_set": async_set, "cells": cells,
        "reset": reset, "unreset": unreset,
        "unknown_reset": [names[index] for index in unknown if index < len(reset)],
        "unknown_unreset": [names[index] for index in unknown if index >= len(reset)],
    }


def report(checks, mask, async_set, netlist):
    """Figure lines of both runs, after the names of unknown netlist registers."""
    # Registers whose reset is tied off have no reset value to check, so they are
    # listed by name (a register left out of its reset branch lands here).
    lines = ["unknown unreset register %s" % name for name in netlist["unknown_unreset"]]
    lines += ["unknown reset register %s" % name for name in netlist["unknown_reset"]]
    figures = [
        ("checks",                    checks),
        ("output_bits",               len(mask)),
        ("unknown_bits",              mask.count("1") + netlist["mask"].count("1")),
        ("dll_rst_async",             async_set),
        ("netlist_checks",            netlist["checks"]),
        ("netlist_output_bits",       len(netlist["mask"])),
        ("netlist_unknown_bits",      netlist["mask"].count("1")),
        ("netlist_dll_rst_async",     netlist["async_set"]),
        ("netlist_registers",         len(netlist["reset"])),
        ("netlist_unknown_registers", len(netlist["unknown_reset"])),
        ("netlist_unreset_registers", len(netlist["unreset"])),
        ("netlist_unknown_unreset",   len(netlist["unknown_unreset"])),
        ("cells",                     netlist["cells"]),
    ]
    return lines + ["%s = %d" % figure for figure in figures]


def judge(checks, mask, netlist):
    if netlist["unknown_reset"]:
        raise ResetError("%d reset registers of the netlist are unknown after rst_n, first %s"
                         % (len(netlist["unknown_reset"]), netlist["unknown_reset"][0]))
    # Every register of the logic has a reset branch, so one whose reset pin
    # synthesis tied off is a register left out of its branch.
    if netlist["unknown_unreset"]:
        raise ResetError("%d registers with a tied-off reset are unknown after rst_n, first %s"
                         % (len(netlist["unknown_unreset"]), netlist["unknown_unreset"][0]))
    if len(netlist["mask"]) != len(mask):
        raise ResetError("the netlist run checked %d output bits, the RTL run %d"
                         % (len(netlist["mask"]), len(mask)))
    if netlist["checks"] != checks:
        raise ResetError("the netlist run made %d checks, the RTL run %d, so the APB read took"
                         " a different time" % (netlist["checks"], checks))


def main():
    started = time.process_time()
    wall = time.monotonic()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError("%s is not on PATH" % tool)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ResetError("no RTL in rtl/")

    checks, mask, async_set = parse(simulate(folder / "rtl", sources + [BENCH]))
    netlist = check_netlist(synthesise(folder), cell_models(), folder / "netlist")

    print("\n".join(report(checks, mask, async_set, netlist)))
    print("cpu_s = %.2f" % (child_cpu_seconds() + time.process_time() - started))
    print("wall_s = %.2f" % (time.monotonic() - wall))
    judge(checks, mask, netlist)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ResetError as error:
        print("reset: %s" % error, file=sys.stderr)
        sys.exit(1)
