# ==============================================================================
# test_rtl_lint.py          logic RTL through Verilator lint and Yosys
# ==============================================================================

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
MISSING_RESET = ROOT / "tests" / "cases" / "reset_missing.sv"

# register cells that Yosys makes after proc from a register with an
# asynchronous reset or set
RESET_REGISTERS = {"$adff", "$adffe", "$aldff", "$aldffe"}


def run(command):
    tool = shutil.which(command[0])
    if tool is None:
        pytest.fail("%s is not on PATH" % command[0])
    environment = dict(os.environ, TMPDIR="/tmp")
    return subprocess.run(command, capture_output=True, text=True, timeout=600, env=environment)


def test_rtl_present():
    assert any(path.endswith("ormatch_logic.sv") for path in SOURCES)


def test_verilator_lint_all_warnings_clean():
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "ormatch_logic"] + SOURCES)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr


def test_yosys_reads_and_checks():
    script = "read_slang %s --top ormatch_logic; hierarchy -top ormatch_logic; proc; check -assert" % " ".join(SOURCES)
    result = run(["yosys", "-q", "-p", script])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "latch" not in (result.stdout + result.stderr).lower()


def registers_without_reset(sources, top):
    """Register cells after Yosys proc that have no asynchronous reset, by type (one cell a register)."""
    script = ("read_slang -D SYNTHESIS --ignore-assertions %s --top %s; proc; flatten; opt_clean; "
              "tee -o /dev/stdout stat" % (" ".join(str(source) for source in sources), top))
    result = run(["yosys", "-q", "-p", script])
    if result.returncode:
        raise RuntimeError("yosys failed on %s:\n%s" % (top, (result.stdout + result.stderr)[-2000:]))
    counts = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s+(\d+)\s+(\$\w+)\s*$", line)
        if match:
            counts[match.group(2)] = counts.get(match.group(2), 0) + int(match.group(1))
    registers = {name: number for name, number in counts.items() if "ff" in name or "latch" in name}
    if not registers:
        raise RuntimeError("yosys listed no register of %s" % top)
    return {name: number for name, number in registers.items() if name not in RESET_REGISTERS}


def test_every_logic_register_has_its_reset():
    assert registers_without_reset(SOURCES, "ormatch_logic") == {}


def test_register_left_out_of_reset_is_found():
    assert registers_without_reset([MISSING_RESET], "reset_missing") == {"$dffe": 1}


def test_register_check_fails_without_its_source():
    with pytest.raises(RuntimeError):
        registers_without_reset([ROOT / "tests" / "cases" / "no_such_file.sv"], "reset_missing")
