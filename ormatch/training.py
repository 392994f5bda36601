# ==============================================================================
# training.py               ormatch_logic trained around the link model
# ==============================================================================
"""Verilator build of the logic, its cocotb driver around a Link, and train()."""

import json
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH_TOP = ROOT / "tests" / "logic" / "ormatch_tb.sv"

STATES = {0: "IDLE", 1: "DLL_WAIT", 2: "DAC_CAL", 3: "CTLE_SEARCH", 4: "CTLE_PICK",
          5: "PHASE_LOCK", 6: "LOCKED", 8: "DLL_FAIL", 9: "CAL_FAIL", 10: "EYE_FAIL",
          11: "PHASE_FAIL"}
FAILURES = {"DLL_FAIL", "CAL_FAIL", "EYE_FAIL", "PHASE_FAIL"}

# RTL parameters. FORWARD_WORDS is the path from phase_code to the finder,
# the link's two words (the widening register takes the second word of a
# pair straight from the retimer); the finder register, the phase
# accumulator and phase_code's own register add RTL_WORDS, so the loop
# latency d is FORWARD_WORDS + RTL_WORDS.
GAIN_NUMERATOR = 3
GAIN_SHIFT = 5
FORWARD_WORDS = 2
RTL_WORDS = 3

WORD_NS = 6.4
RT_NS = 3.2
PCLK_NS = 7.3

# APB offsets
CTRL = 0x00
STATUS = 0x04
CTLE = 0x08
PHASE = 0x0C
PRBS_ERRORS = 0x10
PRBS_BITS = 0x14
TIMEOUTS = 0x18
STARTUP = 0x1C


class TrainingError(RuntimeError):
    pass


def loop_latency_words():
    return FORWARD_WORDS + RTL_WORDS


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise TrainingError("no RTL in %s" % RTL)
    return sources + [BENCH_TOP]


def parameters():
    return {"GAIN_NUMERATOR": GAIN_NUMERATOR, "GAIN_SHIFT": GAIN_SHIFT,
            "FORWARD_WORDS": FORWARD_WORDS}


def build(folder):
    """Verilator build of the bench top; returns the runner."""
    from cocotb_tools import runner as cocotb_runner
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 2
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = cocotb_runner.get_runner("verilator")
    runner.build(sources=rtl_sources(), hdl_toplevel="ormatch_tb", build_dir=folder / "sim",
                 parameters=parameters(), build_args=["-O2", "-Wno-fatal"],
                 log_file=folder / "build.log")
    return runner


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# cocotb driver
# ------------------------------------------------------------------------------

class Driver:
    """Clocks, reset, link closure and APB of one ormatch_logic run."""

    # the driver of the run before, stopped when a new one starts
    active = None

    def __init__(self, dut, link, pclk_ns=PCLK_NS):
        self.dut = dut
        self.link = link
        self.pclk_ns = pclk_ns
        self.words = 0
        self.state = "IDLE"
        self.trace = []
        self.rx_bits = []
        self.codes = []
        self.lock_force = None
        self.hooks = []
        self.words_to_locked = None
        self.released_at = None
        self.link_words = 0
        self.running = False

    def inner(self, name):
        node = self.dut.dut
        for part in name.split("."):
            node = getattr(node, part)
        return int(node.value)

    async def start(self):
        import cocotb
        from cocotb.clock import Clock
        from cocotb.triggers import Timer
        if Driver.active is not None:
            Driver.active.running = False
        Driver.active = self
        self.running = True
        dut = self.dut
        dut.rst_n.value = 0
        dut.presetn.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.word.value = 0
        dut.dll_lock.value = 0
        Clock(dut.clk_rt, RT_NS, unit="ns").start()
        await Timer(1.7, unit="ns")
        Clock(dut.pclk, self.pclk_ns, unit="ns").start()
        await Timer(40, unit="ns")
        dut.rst_n.value = 1
        dut.presetn.value = 1
        self.released_at = 0
        cocotb.start_soon(self._run())

    async def _run(self):
        from cocotb.triggers import FallingEdge
        dut = self.dut
        while self.running:
            await FallingEdge(dut.clk_rt)
            if not self.running:
                break
            if int(dut.clk_word.value):
                self._word()
            dut.word.value = self.link.next_word()
            self.link_words += 1

    def _word(self):
        dut = self.dut
        ctle = int(dut.ctle_code.value)
        phase = int(dut.phase_code.value)
        reset = int(dut.dll_rst.value)
        self.link.set_codes(ctle, phase, reset)
        lock = self.link.dll_lock()
        if self.lock_force is not None:
            forced = self.lock_force(self.words)
            if forced is not None:
                lock = forced
        dut.dll_lock.value = int(lock)
        state = STATES.get(self.inner("sequencer.state"), "UNKNOWN")
        if int(dut.rx_valid.value):
            data = int(dut.rx_data.value)
            self.rx_bits.extend((data >> i) & 1 for i in range(8))
        if not self.trace or state != self.trace[-1][1] or (ctle, phase) != self.trace[-1][2:]:
            self.trace.append((self.words, state, ctle, phase))
        if state == "LOCKED" and self.words_to_locked is None:
            self.words_to_locked = self.words
        self.codes.append(phase)
        self.state = state
        for hook in list(self.hooks):
            hook(self)
        self.words += 1

    async def wait_words(self, count):
        from cocotb.triggers import RisingEdge
        for _ in range(int(count)):
            await RisingEdge(self.dut.clk_word)

    async def wait_state(self, names, max_words):
        from cocotb.triggers import RisingEdge
        names = {names} if isinstance(names, str) else set(names)
        for _ in range(int(max_words)):
            if self.state in names:
                return self.state
            await RisingEdge(self.dut.clk_word)
        return self.state

    async def train(self, max_words=20000):
        return await self.wait_state({"LOCKED"} | FAILURES, max_words)

    # ------------------------------------------------------------------------
    # APB on pclk
    # ------------------------------------------------------------------------

    async def apb(self, address, data=None, max_cycles=64):
        from cocotb.triggers import RisingEdge, ReadOnly
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.paddr.value = address
        dut.pwrite.value = int(data is not None)
        dut.pwdata.value = 0 if data is None else data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        for _ in range(max_cycles):
            await RisingEdge(dut.pclk)
            await ReadOnly()
            if int(dut.pready.value):
                value = int(dut.prdata.value)
                await RisingEdge(dut.pclk)
                dut.psel.value = 0
                dut.penable.value = 0
                return value
        raise TrainingError("APB access to 0x%02x got no pready in %d cycles" % (address, max_cycles))

    async def read(self, address):
        return await self.apb(address)

    async def write(self, address, data):
        await self.apb(address, data)

    # ------------------------------------------------------------------------
    # Results
    # ------------------------------------------------------------------------

    def result(self):
        return {
            "state": self.state,
            "ctle_code": int(self.dut.ctle_code.value),
            "phase_code": int(self.dut.phase_code.value),
            "words_to_locked": self.words_to_locked,
            "latency_words": loop_latency_words(),
            "prbs_errors": self.inner("prbs7.errors"),
            "prbs_bits": self.inner("prbs7.checked"),
            "falling_only": self.inner("falling_only"),
            "trace": [list(item) for item in self.trace],
        }


def make_link(params_path, link_options=None):
    sys.path.insert(0, str(ROOT))
    from model.link import Link
    from model.params import Params
    return Link(Params.load(str(params_path)), **(link_options or {}))


try:
    import cocotb as _cocotb
except ImportError:  # only train() callers without cocotb reach this
    _cocotb = None

if _cocotb is not None:
    @_cocotb.test()
    async def training(dut):
        """One training run from rst_n, as train() asks for it through the environment."""
        request = json.loads(os.environ["ORMATCH_TRAINING"])
        link = make_link(request["params"], request.get("link_options"))
        driver = Driver(dut, link)
        await driver.start()
        await driver.train(request["max_words"])
        if driver.state == "LOCKED":
            await driver.wait_words(request.get("locked_words", 512))
        result = driver.result()
        pathlib.Path(request["output"]).write_text(json.dumps(result))
        print_trace(driver.trace)


def print_trace(trace):
    """The state changes of a trace; every code change is in training_trace.csv."""
    print("training trace (word, state, ctle_code, phase_code)")
    last = None
    for word, state, ctle, phase in trace:
        if state != last:
            print("  %6d %-12s %d %2d" % (word, state, ctle, phase))
            last = state


def train(params_path, folder, link_options=None, max_words=20000, locked_words=512):
    """Train the logic on the model from rst_n; see the interfaces for the keys."""
    params_path = pathlib.Path(params_path).resolve()
    if not params_path.is_file():
        raise TrainingError("parameter file %s is missing" % params_path)
    folder = pathlib.Path(folder).resolve()
    runner = build(folder)
    output = folder / "training.json"
    if output.exists():
        output.unlink()
    request = {"params": str(params_path), "link_options": link_options or {},
               "max_words": int(max_words), "locked_words": int(locked_words),
               "output": str(output)}
    # the runner hands the simulator this process's sys.path as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {"ORMATCH_TRAINING": json.dumps(request)}
    runner.test(test_module="ormatch.training", hdl_toplevel="ormatch_tb",
                build_dir=folder / "sim", test_dir=folder, extra_env=environment,
                results_xml=str(folder / "training.xml"), log_file=folder / "training.log")
    if not output.is_file():
        raise TrainingError("the training run wrote no result; see %s" % (folder / "training.log"))
    result = json.loads(output.read_text())
    result["trace"] = [tuple(item) for item in result["trace"]]
    write_trace(result["trace"], folder / "training_trace.csv")
    return result


def write_trace(trace, path):
    """Every change of state or code, one a line, for a plot of the training."""
    lines = ["word,state,ctle_code,phase_code"]
    lines += ["%d,%s,%d,%d" % tuple(item) for item in trace]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params")
    parser.add_argument("folder")
    parser.add_argument("--max-words", type=int, default=20000)
    args = parser.parse_args(argv)
    result = train(args.params, args.folder, max_words=args.max_words)
    print_trace(result["trace"])
    for key in ("state", "ctle_code", "phase_code", "words_to_locked", "latency_words",
                "prbs_errors", "prbs_bits"):
        print("%s = %s" % (key, result[key]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
