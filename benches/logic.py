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
    for line in log.splitlines():
        if line.startswith("case ") or line.startswith("  "):
            print(line)
    passed, missed = read_results(results, expected)

    for name in missed:
        print("miss %s" % name)
    print("failures = %d" % len(missed))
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
