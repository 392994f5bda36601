# ==============================================================================
# reset.py                  logic outputs after rst_n, Icarus
# ==============================================================================
"""Every output bit of ormatch_logic checked for X and Z around rst_n."""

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
RESULT = re.compile(r"^reset_tb checks (\d+) unknown ([01]+) async_dll_rst ([01])$")


class ResetError(RuntimeError):
    pass


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600,
                                stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ResetError("%s timed out" % command[0])
    (folder / ("%s.log" % pathlib.Path(command[0]).name)).write_text(result.stdout + result.stderr)
    if result.returncode:
        raise ResetError("%s failed:\n%s" % (command[0], (result.stdout + result.stderr)[-2000:]))
    return result.stdout


def parse(output):
    """Checks, the unknown bit mask and the dll_rst check from the bench's result line."""
    found = [RESULT.match(line.strip()) for line in output.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise ResetError("expected one result line from the reset bench, found %d" % len(found))
    checks, mask, async_set = found[0].groups()
    if int(checks) == 0:
        raise ResetError("the reset bench made no check")
    return int(checks), mask, int(async_set)


def main():
    started = time.process_time()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError("%s is not on PATH" % tool)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ResetError("no RTL in rtl/")

    image = folder / "reset.vvp"
    run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)] + sources + [str(BENCH)], folder)
    checks, mask, async_set = parse(run(["vvp", "-n", str(image)], folder))

    print("checks = %d" % checks)
    print("output_bits = %d" % len(mask))
    print("unknown_bits = %d" % mask.count("1"))
    print("dll_rst_async = %d" % async_set)
    print("cpu_s = %.2f" % (child_cpu_seconds() + time.process_time() - started))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ResetError as error:
        print("reset: %s" % error, file=sys.stderr)
        sys.exit(1)
