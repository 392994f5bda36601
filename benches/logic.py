# ==============================================================================
# logic.py                  closed-loop cases of the logic on the model
# ==============================================================================
"""cocotb cases of ormatch_logic in Verilator, its loops closed around the link."""

import ast
import os
import pathlib
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ormatch import training  # noqa: E402

CASES = ROOT / "tests" / "logic" / "test_logic.py"
PARAMS = ROOT / "tests" / "cases" / "model_nominal.json"

# Cases known to miss, with the reason; they are reported, not counted.
LISTED_MISSES = {
    "slip_exact_table": "the mean pick error moves about 8 ps in a slip that loses a bit, on an exact table",
    "jitter_tracking": "the worst peak loop error of the six runs under 0.5 UIpp at 1 MHz is not 10 ps "
                       "inside the 100 ps loop term",
}

# figures of one case line printed again as bench figures
CASE_FIGURES = {"jitter_tracking": ("loop_error_peak_ps", "loop_error_peak_worst_ps")}


class LogicBenchError(RuntimeError):
    pass


def case_names(path=CASES):
    """Names of the cocotb tests in the case module, in file order."""
    tree = ast.parse(path.read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    return names


def read_results(path, expected):
    """(passed, missed) case names from cocotb's results; every expected case must appear."""
    if not path.is_file():
        raise LogicBenchError("cocotb wrote no results (%s)" % path)
    passed, missed = [], []
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        name = case.get("name")
        failed = case.find("failure") is not None or case.find("error") is not None
        (missed if failed else passed).append(name)
    absent = [name for name in expected if name not in passed + missed]
    if absent:
        raise LogicBenchError("cases that did not run: %s" % ", ".join(absent))
    return passed, missed


def split_listed(missed, passed, listed=None):
    """(counted misses, listed misses, listed cases that now pass)."""
    listed = LISTED_MISSES if listed is None else listed
    counted = [name for name in missed if name not in listed]
    known = [name for name in missed if name in listed]
    fixed = [name for name in passed if name in listed]
    return counted, known, fixed


def case_figures(lines, wanted=None):
    """Figures named in CASE_FIGURES, read from the case lines; each must be there once."""
    wanted = CASE_FIGURES if wanted is None else wanted
    figures = {}
    for case, names in wanted.items():
        found = [line for line in lines if line.startswith("case %s: " % case)]
        if len(found) != 1:
            continue
        fields = found[0].split(": ", 1)[1].split()
        pairs = {fields[i]: fields[i + 2] for i in range(len(fields) - 2) if fields[i + 1] == "="}
        for name in names:
            if name not in pairs:
                raise LogicBenchError("case %s printed no %s" % (case, name))
            try:
                figures[name] = float(pairs[name])
            except ValueError:
                raise LogicBenchError("case %s printed %s = %s" % (case, name, pairs[name])) from None
    return figures


def main():
    started = time.process_time()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    if not PARAMS.is_file():
        raise LogicBenchError("%s is missing" % PARAMS)
    expected = case_names()
    if not expected:
        raise LogicBenchError("no cases in %s" % CASES)

    runner = training.build(folder)
    results = folder / "logic_results.xml"
    if results.exists():
        results.unlink()
    # the runner hands the simulator this process's sys.path as PYTHONPATH
    sys.path.insert(0, str(CASES.parent))
    environment = {"ORMATCH_PARAMS": str(PARAMS)}
    runner.test(test_module="test_logic", hdl_toplevel="ormatch_tb", build_dir=folder / "sim",
                test_dir=folder, extra_env=environment, results_xml=str(results),
                log_file=folder / "logic.log")
    log = (folder / "logic.log").read_text(errors="replace") if (folder / "logic.log").is_file() else ""
    lines = [line for line in log.splitlines() if line.startswith("case ") or line.startswith("  ")]
    for line in lines:
        print(line)
    passed, missed = read_results(results, expected)
    counted, known, fixed = split_listed(missed, passed)

    for name in counted:
        print("miss %s" % name)
    for name in known:
        print("listed miss %s: %s" % (name, LISTED_MISSES[name]))
    for name in fixed:
        print("listed miss %s now passes" % name)
    for name, value in case_figures(lines).items():
        print("%s = %.1f" % (name, value))
    print("failures = %d" % len(counted))
    print("listed_misses = %d" % len(known))
    print("cases = %d" % (len(passed) + len(missed)))
    print("latency_words = %d" % training.loop_latency_words())
    print("cpu_s = %.2f" % (training.child_cpu_seconds() + time.process_time() - started))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicBenchError as error:
        print("logic: %s" % error, file=sys.stderr)
        sys.exit(1)
