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
# pair from its falling-edge capture); the finder register, the phase
# accumulator and phase_code's own register add RTL_WORDS, so the loop
# latency d is FORWARD_WORDS + RTL_WORDS.
GAIN_NUMERATOR = 3
GAIN_SHIFT = 5
FORWARD_WORDS = 2
RTL_WORDS = 3

WORD_NS = 6.4
RT_NS = 3.2
PCLK_NS = 7.3
WORD_LAUNCH_NS = 0.3

# APB offsets
CTRL = 0x00
STATUS = 0x04
CTLE = 0x08
PHASE = 0x0C
PRBS_ERRORS = 0x10
PRBS_BITS = 0x14
TIMEOUTS = 0x18
STARTUP = 0x1C


BUILDS = {}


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


def build(folder, jobs=2):
    """Verilator build of the bench top; returns the runner."""
    from cocotb_tools import runner as cocotb_runner
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = int(jobs)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = cocotb_runner.get_runner("verilator")
    runner.build(sources=rtl_sources(), hdl_toplevel="ormatch_tb", build_dir=folder / "sim",
                 parameters=parameters(), build_args=["-O2", "-Wno-fatal", "--assert"],
                 log_file=folder / "build.log")
    BUILDS[str(folder.resolve())] = runner
    return runner


def built(folder, jobs=2):
    """The runner of this process's build in folder, built now if there is none."""
    runner = BUILDS.get(str(pathlib.Path(folder).resolve()))
    return runner if runner is not None else build(folder, jobs)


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
        self.substitutes = {}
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
        from cocotb.triggers import RisingEdge, Timer
        dut = self.dut
        # The first word goes out at the release, 0.1 ns after a clk_rt edge;
        # every later one a retimer's clock-to-q after its edge.
        while self.running:
            if int(dut.clk_word.value):
                self._word()
            dut.word.value = self.next_word()
            self.link_words += 1
            await RisingEdge(dut.clk_rt)
            await Timer(WORD_LAUNCH_NS, unit="ns")

    def next_word(self):
        """The link's next word, or the word put in its place for this index."""
        word = self.link.next_word()
        return self.substitutes.pop(self.link_words, word)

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
            "boundary": self.inner("boundary"),
            "loop_phase": self.inner("phase"),
            "elastic_fill": self.inner("elastic.fill"),
            "link_words": self.link_words,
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
    async def trained_driver(dut, request):
        """The driver after a training run from rst_n and its locked words."""
        link = make_link(request["params"], request.get("link_options"))
        driver = Driver(dut, link)
        await driver.start()
        await driver.train(request["max_words"])
        if driver.state == "LOCKED":
            await driver.wait_words(request.get("locked_words", 512))
        return driver

    @_cocotb.test()
    async def training(dut):
        """One training run from rst_n, as train() asks for it through the environment."""
        request = json.loads(os.environ["ORMATCH_TRAINING"])
        driver = await trained_driver(dut, request)
        result = driver.result()
        pathlib.Path(request["output"]).write_text(json.dumps(result))
        print_trace(driver.trace)

    @_cocotb.test()
    async def lane_replay(dut):
        """The training run again, then the lane's words at a seam where the PRBS runs on."""
        request = json.loads(os.environ["ORMATCH_REPLAY"])
        driver = await trained_driver(dut, request)
        result = {"trained": driver.result()}
        result["trained"].pop("trace")
        problem = replay_mismatch(result["trained"], request["trained"])
        if problem is None:
            seam = Seam(driver, request["words"], request["first_bit"])
            driver.hooks.append(seam)
            await driver.wait_words(seam.words_needed())
            result.update(seam.result())
        else:
            result["error"] = problem
        pathlib.Path(request["output"]).write_text(json.dumps(result))


# ------------------------------------------------------------------------------
# Replay of lane words
# ------------------------------------------------------------------------------

# A pair fed after word call c reaches the checker's counters by call c + 5:
# widening, finder, elastic buffer, the checker's byte register and its
# counters take one clk_word each.
REPLAY_LATENCY_CALLS = 5
REPLAY_TAIL_CALLS    = 8
PRBS_PERIOD          = 127
BIT_STEP_INVERSE     = 32       # 4 x 32 = 1 modulo 127

REPLAY_KEYS = ("state", "ctle_code", "phase_code", "boundary", "falling_only", "link_words")


def replay_mismatch(replayed, trained):
    """Why the replayed training differs from the training run, or None."""
    for key in REPLAY_KEYS:
        if key not in trained:
            return "the training result holds no %s" % key
        if replayed.get(key) != trained[key]:
            return "the replay reached %s = %r, the training run %r" % (key, replayed.get(key),
                                                                        trained[key])
    return None


def seam_word(next_word, last_bit, first_bit):
    """Index of the first lane word: a pair's first word at or after next_word whose pick continues the PRBS.

    last_bit is the bit sent that word next_word - 1 picks first, first_bit
    the one that the lane's word 0 picks first; each word is four bits on.
    """
    step = (first_bit - last_bit) * BIT_STEP_INVERSE % PRBS_PERIOD
    word = next_word - 1 + step
    if word < next_word:
        word += PRBS_PERIOD
    if (word - next_word) % 2:
        word += PRBS_PERIOD
    return word


def seam_window(boundary, lane_words):
    """Pairs whose bytes hold lane picks, and the model picks among them.

    With b at 0 or 1 the first pick of a pair lies in the two samples before
    it, so the lane's picks spread over one pair more.
    """
    pairs = lane_words // 2 + (1 if boundary < 2 else 0)
    return pairs, 8 * pairs - 4 * lane_words


class Seam:
    """A driver hook that puts the lane's words in at a seam and logs the checker."""

    def __init__(self, driver, words, first_bit):
        self.driver = driver
        self.words = [int(word) for word in words]
        self.first_bit = int(first_bit)
        self.boundary = driver.inner("boundary")
        self.pick = (self.boundary + 2) % 4
        self.seam = None
        self.seam_call = None
        self.log = []

    def words_needed(self):
        pairs, _ = seam_window(self.boundary, len(self.words))
        return PRBS_PERIOD + len(self.words) // 2 + pairs + REPLAY_LATENCY_CALLS + REPLAY_TAIL_CALLS

    def __call__(self, driver):
        if self.seam is None:
            last = driver.link.bit_at(driver.link_words - 1, self.pick)
            self.seam = seam_word(driver.link_words, last, self.first_bit)
            for index, word in enumerate(self.words):
                driver.substitutes[self.seam + index] = word
        if driver.link_words == self.seam:
            self.seam_call = driver.words
        self.log.append((driver.words, driver.link_words, driver.inner("prbs7.errors"),
                         driver.inner("prbs7.checked"), driver.inner("prbs7.in_sync"),
                         driver.inner("boundary"), int(driver.dut.phase_code.value)))

    def result(self):
        if self.seam_call is None:
            return {"error": "the seam at word %s was never reached" % self.seam}
        model_bit = self.driver.link.bit_at(self.seam, self.pick) % PRBS_PERIOD
        if model_bit != self.first_bit % PRBS_PERIOD:
            return {"error": "the model picks bit %d at the seam, the lane bit %d"
                             % (model_bit, self.first_bit % PRBS_PERIOD)}
        calls = {entry[0]: entry for entry in self.log}
        pairs, model_bits = seam_window(self.boundary, len(self.words))
        start = self.seam_call + REPLAY_LATENCY_CALLS - 1
        stop = start + pairs
        if start not in calls or stop not in calls:
            return {"error": "the checker log does not reach call %d" % stop}
        window = [calls[call] for call in range(start, stop + 1)]
        lane = [entry for entry in self.log
                if self.seam <= entry[1] <= self.seam + len(self.words)]
        checked = window[-1][3] - window[0][3]
        return {
            "seam_word": self.seam,
            "seam_call": self.seam_call,
            "replay_errors": window[-1][2] - window[0][2],
            "replay_checked": checked,
            "replay_model_bits": model_bits,
            "replay_lane_bits": max(0, checked - model_bits),
            "replay_in_sync": all(entry[4] for entry in window),
            "replay_boundaries": sorted(set(entry[5] for entry in lane)),
            "replay_phase_codes": sorted(set(entry[6] for entry in lane)),
            "checker_log": self.log,
        }


def run_case(folder, jobs, testcase, variable, name, request):
    """Run one cocotb case of this module on the folder's build; the JSON result it writes."""
    runner = built(folder, jobs)
    output = folder / ("%s.json" % name)
    if output.exists():
        output.unlink()
    request = dict(request, output=str(output))
    # the runner hands the simulator this process's sys.path as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner.test(test_module="ormatch.training", hdl_toplevel="ormatch_tb", testcase=testcase,
                build_dir=folder / "sim", test_dir=folder,
                extra_env={variable: json.dumps(request)},
                results_xml=str(folder / ("%s.xml" % name)), log_file=folder / ("%s.log" % name))
    if not output.is_file():
        raise TrainingError("the %s run wrote no result; see %s" % (name, folder / ("%s.log" % name)))
    return json.loads(output.read_text())


def replay(params_path, folder, trained, words, first_bit, link_options=None, max_words=20000,
           locked_words=512, jobs=2):
    """Train again from rst_n, feed words (n integers) from the seam on; the checker's figures.

    trained is train()'s result, which the replay must reach again, and
    first_bit the index of the bit sent that word 0 picks first.
    """
    params_path = pathlib.Path(params_path).resolve()
    folder = pathlib.Path(folder).resolve()
    words = [int(word) for word in words]
    if len(words) < 2 or len(words) % 2 or any(not 0 <= word < 1 << 16 for word in words):
        raise TrainingError("the replay needs an even count of 16-bit words")
    request = {"params": str(params_path), "link_options": link_options or {},
               "max_words": int(max_words), "locked_words": int(locked_words),
               "trained": {key: trained.get(key) for key in REPLAY_KEYS},
               "words": words, "first_bit": int(first_bit)}
    result = run_case(folder, jobs, "lane_replay", "ORMATCH_REPLAY", "replay", request)
    if "error" in result:
        raise TrainingError("replay: %s" % result["error"])
    return result


def print_trace(trace):
    """The state changes of a trace; every code change is in training_trace.csv."""
    print("training trace (word, state, ctle_code, phase_code)")
    last = None
    for word, state, ctle, phase in trace:
        if state != last:
            print("  %6d %-12s %d %2d" % (word, state, ctle, phase))
            last = state


def train(params_path, folder, link_options=None, max_words=20000, locked_words=512, jobs=2):
    """Train the logic on the model from rst_n; see the interfaces for the keys."""
    params_path = pathlib.Path(params_path).resolve()
    if not params_path.is_file():
        raise TrainingError("parameter file %s is missing" % params_path)
    folder = pathlib.Path(folder).resolve()
    request = {"params": str(params_path), "link_options": link_options or {},
               "max_words": int(max_words), "locked_words": int(locked_words)}
    result = run_case(folder, jobs, "training", "ORMATCH_TRAINING", "training", request)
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
