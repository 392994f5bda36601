# ==============================================================================
# test_rtl_lint.py          logic RTL through Verilator lint and Yosys
# ==============================================================================

import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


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
