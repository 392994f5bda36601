#!/usr/bin/env python3
# ==============================================================================
# lane.py                    PRBS7 through channel and transistor lane
# ==============================================================================

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))


from ormatch import chain_decks, lane, ngspice, waves
from ormatch import lane_measure as measure

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

BITS_COMPARED = 127
BITS_SENT     = 156
DATA_START    = 6e-9        # s, driver leaves its idle level
READ_START    = 20e-9       # s, first word read: DLL and pipeline settled
TAIL          = 3e-9        # s, after the last bit
EYE_SETTLE    = 12e-9       # s, after DATA_START, before the eye is folded
LEVELS        = ("ctle", "clock_cell", "window", "sampler", "ormatch_rx")


def transient(bench_deck, folder, ctle_code, phase_code, vctl, channel_file, leaves=None,
              options=None, probes=()):
    """Run the lane deck and return its waveforms and the bits sent."""
    bits = measure.prbs7(BITS_SENT)
    times, values = lane.driver_pwl(bits, DATA_START)
    lane.write_pwl(folder / "driver.txt", times, values)
    stop = DATA_START + BITS_SENT * lane.UI + TAIL
    body = lane.deck_body("driver.txt", stop, ctle_code=ctle_code, phase_code=phase_code,
                          vctl=vctl, probes=probes)
    includes = [".include %s" % channel_file]
    if options:
        includes.append(".options %s" % options)
    if leaves:
        includes.insert(0, ".include %s" % leaves)
    deck = bench_deck("lane.sp", "Ormatch lane, PRBS7 through the host channel",
                      "\n".join(includes + [body]), LEVELS)
    ngspice.run(deck)
    names = (["v(clk_rt)", "v(xrx.ctle_p)", "v(xrx.ctle_n)", "i(vdd_ip)"]
             + ["v(%s)" % port for port in lane.WORD_PORTS] + list(probes))
    return bits, ngspice.read_wrdata(folder / "lane.dat", names)


def figures(bits, waves, vdd, eye_png=None):
    """Errors, bits, eye and energy of one lane run."""
    time = waves["time"]
    taps = [waves["v(%s)" % port] for port in lane.WORD_PORTS]
    words, edges = measure.read_words(time, waves["v(clk_rt)"], taps, vdd, start=READ_START)
    recovery = measure.recover_bits(words, bits, BITS_COMPARED)

    differential = waves["v(xrx.ctle_p)"] - waves["v(xrx.ctle_n)"]
    eye = measure.measure_eye(time, differential, bits, DATA_START, EYE_SETTLE)
    if eye_png:
        measure.write_eye_png(eye, eye_png)

    # Energy over the words compared, from the IP's own supply only
    first = edges[0]
    stop = edges[min(len(edges) - 1, BITS_COMPARED // 4 + 1)]
    energy = measure.energy_per_bit(time, {"vdd": -waves["i(vdd_ip)"]}, vdd, first, stop)
    values = {
        "errors": recovery.errors,
        "bits": recovery.bits,
        "boundary": recovery.boundary,
        "eye_height_mv": eye.height_mv,
        "eye_width_ui": eye.width_ui,
        "energy_pj_per_bit": energy,
        "words_read": len(words),
    }

    # Transistor sampling margin of the compared bits
    if lane.tap_probes()[0] in waves:
        clocks, datas = [], []
        for data_node, clock_node in lane.tap_nodes():
            clocks.append(measure.crossings(time, waves["v(%s)" % clock_node], vdd / 2, "rising"))
            datas.append(measure.crossings(time, waves["v(%s)" % data_node], vdd / 2, "both"))
        first_word = edges[0] - 3 * lane.PERIOD
        last_word = edges[min(len(edges) - 1, recovery.words.max())]
        margin = measure.sampling_margin(clocks, datas, recovery.picked_stages, first_word, last_word)
        values["margin_ps"] = margin.least_ps
        values["margin_stage"] = margin.stage
    return values


def report(values):
    for name, value in values.items():
        if isinstance(value, float):
            print("%s = %.6g" % (name, value))
        else:
            print("%s = %d" % (name, value))


# ------------------------------------------------------------------------------
# Behavioural development lane
# ------------------------------------------------------------------------------

class LocalBench:
    """A lane folder outside signoff, for the behavioural development lane."""

    def __init__(self, folder, corner):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.spice"
        self.header.write_text(ngspice.local_header(corner))

    def deck(self, name, title, body, levels=()):
        lines = [title, ".include %s" % self.header]
        lines += [".include %s" % (ngspice.LEVELS / ("%s.spice" % level)) for level in levels]
        lines += [body, ".end"]
        path = self.folder / name
        path.write_text("\n".join(lines) + "\n")
        return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", metavar="FOLDER",
                        help="run the behavioural development lane in FOLDER")
    arguments = parser.parse_args()
    channel_file = ROOT / "channel" / "host15.spice"

    if arguments.behavioural:
        bench = LocalBench(arguments.behavioural, "tt")
        leaves = ROOT / "benches" / "behavioural" / "leaves.spice"
        bits, waves = transient(bench.deck, bench.folder, 4, 32, None, channel_file, leaves,
                                options="method=gear")
        values = figures(bits, waves, 1.2, bench.folder / "eye.png")
        values["cpu_s"] = ngspice.cpu_seconds()
        report(values)
        return

    bench = ngspice.Bench()

    # Block measurements of this corner
    rule = bench.deck("ctle_rule.sp", "Ormatch lane, CTLE code rule",
                      "\n".join([".include %s" % channel_file, lane.ctle_rule_body()]), ["ctle"])
    ctle_code, flatness = lane.ctle_rule(ngspice.run(rule))
    vctl = chain_decks.lock_vctl(bench)[0]
    phase_code = lane.PHASE_CODE

    # Transistor lane
    bits, waves = transient(bench.deck, bench.folder, ctle_code, phase_code, vctl, channel_file,
                            probes=lane.tap_probes())
    plots = os.environ.get("ORMATCH_PLOTS")
    eye_png = pathlib.Path(plots) / ("eye_%s.png" % bench.corner) if plots else bench.folder / "eye.png"
    values = figures(bits, waves, bench.vdd, eye_png)
    values["ctle_code"] = ctle_code
    values["ctle_flatness_db"] = float(flatness[ctle_code])
    values["phase_code"] = phase_code
    values["lock_vctl"] = vctl
    values["cpu_s"] = ngspice.cpu_seconds()
    report(values)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waves.WaveformError) as error:
        print("lane: %s" % error, file=sys.stderr)
        sys.exit(1)
