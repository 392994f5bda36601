# ==============================================================================
# lane_run.py                transistor lane run and its figures
# ==============================================================================

import pathlib
import sys

from ormatch import lane, ngspice
from ormatch import lane_measure as measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNELS = ROOT / "channel"

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

# The deck stops once the words that hold the compared bits are read. Each of
# them is read 50 ps before its clk_rt edge, and the first edge after
# READ_START comes up to one period later. A word's samples are taken from
# about three periods before its read. With the read from 16.8 ns, dll_lock
# rose at 18.5 ns at tt, after the first three words had been sampled (lane
# run of commit 1932b7c, schematic), so the read starts four periods later:
# three for those words and one for a slower corner. At ss, the slowest
# corner, the bits now reach the pads at 11.47 ns and dll_lock rises at
# 15.96 ns. The first compared word is sampled from 22.49 ns and read at
# 32.19 ns, and the last is read at 131.38 ns (whole check of 99fd4a4).
BITS_COMPARED = 127
WORDS         = 32          # 128 picks, every fourth sample from (b + 2) mod 4
BITS_SENT     = 172
DRIVER_START  = 0.1e-9      # s, driver leaves its idle level in the deck
DATA_START    = DRIVER_START - lane.LEAD  # s, the same in the channel's own frame
READ_START    = 29.6e-9     # s, first word read: DLL locked and pipeline settled
TAIL          = 0.3e-9      # s, after the last clk_rt edge read
EYE_SETTLE    = 19.2e-9     # s, after DATA_START: 6.5 ns after the bits reach the pads
LEVELS        = ("ctle", "clock_cell", "window", "sampler", "ormatch_rx")
STOP          = READ_START + WORDS * lane.PERIOD + TAIL
OP_FAILED     = "operating point could not be simulated"


def channel_file(channel="host15"):
    path = CHANNELS / ("%s.spice" % channel)
    if not path.is_file():
        raise ngspice.SimulationError("channel %s is missing" % path)
    return path


# ------------------------------------------------------------------------------
# CTLE code rule
# ------------------------------------------------------------------------------

def ctle_rule(bench, channel="host15"):
    """CTLE code and the flatness (dB) of every code from an AC run of this corner."""
    body = "\n".join([".include %s" % channel_file(channel), lane.ctle_rule_body(channel)])
    deck = bench.deck("ctle_rule.sp", "Ormatch lane, CTLE code rule", body, ["ctle"])
    return lane.ctle_rule(ngspice.run(deck))


# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

def transient(bench, ctle_code, phase_code, vctl, channel="host15", leaves=None, options=None,
              probes=()):
    """Run the lane deck in the bench folder and return the bits sent and the waveforms."""
    folder = pathlib.Path(bench.folder)
    bits = measure.prbs7(BITS_SENT)
    driver = lane.driver_pwl(bits, DRIVER_START)
    includes = [".include %s" % channel_file(channel)]
    if options:
        includes.append(".options %s" % options)
    if leaves:
        includes.insert(0, ".include %s" % leaves)

    # Where one way finds no operating point, the deck runs again with the next
    # (lane.OP_STARTS).
    starts = list(lane.OP_STARTS)
    for index, start in enumerate(starts):
        body = lane.deck_body(driver, STOP, channel=channel, ctle_code=ctle_code,
                              phase_code=phase_code, vctl=vctl, probes=probes, op_start=start)
        deck = bench.deck("lane.sp", "Ormatch lane, PRBS7 through the %s channel" % channel,
                          "\n".join(includes + [body]), LEVELS)
        try:
            ngspice.run(deck)
            break
        except ngspice.SimulationError:
            log = deck.with_suffix(".log")
            if index + 1 == len(starts) or OP_FAILED not in (log.read_text() if log.is_file() else ""):
                raise
            print("lane: no operating point from %s, so the deck runs again from %s"
                  % (start, starts[index + 1]), file=sys.stderr)
    names = (["v(clk_rt)", "v(dll_lock)", "v(xrx.ctle_p)", "v(xrx.ctle_n)", "i(vdd_ip)"]
             + ["v(%s)" % port for port in lane.WORD_PORTS] + list(probes))
    return bits, ngspice.read_wrdata(folder / "lane.dat", names)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The driver's edges are 80 ps from 0 to 100 %. The eye is read at 0 V and
# with an inner opening of 80 mV, centred on 0 V.
EYE_OPENING = 0.080


def figures(bits, waves, vdd, boundary, eye_png=None):
    """Words, picks at the trained boundary b, eye, energy and signed distances of the lane."""
    time = waves["time"]
    taps = [waves["v(%s)" % port] for port in lane.WORD_PORTS]
    words, edges = measure.read_words(time, waves["v(clk_rt)"], taps, vdd, start=READ_START)
    if len(words) < WORDS:
        raise measure.MeasurementError("%d words read, fewer than %d" % (len(words), WORDS))
    words, edges = words[:WORDS], edges[:WORDS + 1]
    own = measure.recover_bits(words, bits, BITS_COMPARED)
    trained = measure.recover_bits(words, bits, BITS_COMPARED, boundary=boundary)
    first_bit = measure.first_pick_bit(trained)
    picks = measure.lane_picks(boundary, first_bit, WORDS)

    differential = waves["v(xrx.ctle_p)"] - waves["v(xrx.ctle_n)"]
    eye = measure.measure_eye(time, differential, bits, DATA_START, EYE_SETTLE)
    if eye_png:
        measure.write_eye_png(eye, eye_png)

    # Energy over the words compared, from the IP's own supply only
    energy = measure.energy_per_bit(time, {"vdd": -waves["i(vdd_ip)"]}, vdd, edges[0], edges[-1])

    # Clock edge of every pick, and the DLL locked from the first of them
    clocks, rising, falling, datas = [], {}, {}, []
    for stage, (data_node, clock_node) in enumerate(lane.tap_nodes(), 1):
        clocks.append(measure.crossings(time, waves["v(%s)" % clock_node], vdd / 2, "rising"))
        datas.append(waves["v(%s)" % data_node])
        rising[stage] = measure.crossings(time, datas[-1], vdd / 2, "rising")
        falling[stage] = measure.crossings(time, datas[-1], vdd / 2, "falling")
    timed = measure.word_edges(clocks, datas, time, words, vdd)
    lock = check_lock(time, waves["v(dll_lock)"], vdd, timed, edges)

    def distances_of(picked):
        clocked = [(bit, stage, timed[word, stage - 1]) for bit, word, stage in picked]
        return measure.signed_distances(clocked, rising, falling, bits)

    distances = distances_of(picks)

    # Transitions that all fall on one sample leave two boundaries whose picks
    # sit one sample apart about the same edge, so the lane's own boundary is
    # the one whose picks keep more distance to their bits' crossings.
    candidates = measure.boundary_candidates(own.histogram)
    lane_boundary = own.boundary
    if len(candidates) > 1:
        least = {}
        for b in candidates:
            recovery = measure.recover_bits(words, bits, BITS_COMPARED, boundary=b)
            if recovery.errors == 0:
                found = distances_of(measure.lane_picks(b, measure.first_pick_bit(recovery), WORDS))
                least[b] = min(found.early_ps, found.late_ps)
        if least:
            lane_boundary = measure.settled_boundary(list(least), least)

    # The DLL starts at its swept lock point, so its chain delay is printed
    span = measure.chain_span(clocks[0], clocks[-1], timed[0, 0], edges[-1], 15 * lane.PERIOD / 8)
    return {
        "words": [int(sum(int(bit) << index for index, bit in enumerate(word))) for word in words],
        "first_bit": first_bit,
        "picks": [(bit, stage) for bit, _, stage in picks],
        "lane_boundary": lane_boundary,
        "bench_errors": trained.errors,
        "bench_bits": trained.bits,
        "eye_height_mv": eye.height_mv,
        "eye_width_ui": eye.width_ui,
        "eye_width_80mv_ui": measure.inner_width_ui(eye, EYE_OPENING),
        "energy_pj_per_bit": energy,
        "distances": distances,
        "timed": timed,
        "word_picks": picks,
        "dll_lock_min_v": lock,
        "clock_span_ps": span * 1e12,
        "words_read": WORDS,
    }


def check_lock(time, dll_lock, vdd, timed, edges):
    """Least dll_lock level (V) from the first compared sample's clock edge to the last word read."""
    return measure.check_high(time, dll_lock, vdd, timed[0, 0], edges[-1], "dll_lock")


def run(bench, ctle_code, phase_code, vctl, boundary, eye_png=None, channel="host15", leaves=None,
        options=None):
    """Whole transistor lane with these codes and the DLL started at vctl (V); figures by name."""
    before = ngspice.cpu_seconds()
    bits, waves = transient(bench, ctle_code, phase_code, vctl, channel, leaves, options,
                            probes=lane.tap_probes() + lane.path_probes())
    values = figures(bits, waves, bench.vdd, boundary, eye_png)
    values["cpu_s"] = ngspice.cpu_seconds() - before
    return values


# ------------------------------------------------------------------------------
# Lane folder outside signoff
# ------------------------------------------------------------------------------

class LocalBench:
    """A lane folder with a development header, for decks that signoff does not run."""

    def __init__(self, folder, corner):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.spice"
        self.header.write_text(ngspice.local_header(corner))
        self.corner = corner
        self.vdd = ngspice.CORNERS[corner][3]

    def deck(self, name, title, body, levels=()):
        lines = [title, ".include %s" % self.header]
        lines += [".include %s" % (ngspice.LEVELS / ("%s.spice" % level)) for level in levels]
        lines += [body, ".end"]
        path = self.folder / name
        path.write_text("\n".join(lines) + "\n")
        return path
