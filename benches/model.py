#!/usr/bin/env python3
# ==============================================================================
# model.py                  block parameters, link model and lane comparison
# ==============================================================================

import argparse
import json
import math
import os
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np

from model import ber, blocks, compare, dac, dll, jitter, limiter, stability
from model.link import Link
from model.params import Params, ParamsError
from ormatch import deck_parts, lane, ngspice, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNELS = {"host15": ROOT / "channel" / "host15.spice", "host18": ROOT / "channel" / "host18.spice"}
WORD_US = 6.4e-3
PERIOD_US = 3.2e-3
TRAIN_WORDS = 20000
RJ_PS = 10.0
SJ_UI_PP = 0.5
SJ_HZ = 1e6

# ------------------------------------------------------------------------------
# Block measurements of this corner
# ------------------------------------------------------------------------------

# Source offsets. D and clock reach the pins through matched tap cells, so the
# coarse grid is centred on the source offset of zero.
FLOP_COARSE_STEP = 50e-12
FLOP_COARSE = np.arange(-250e-12, 251e-12, FLOP_COARSE_STEP)
FLOP_FINE_MARGIN = 12.5e-12
FLOP_FINE_POINTS = 11
FLOP_SLOW = 1.2

# The steps are averaged over five locked periods, one less than the steps
# bench. At tt each of the sixteen steps moved by less than its standard error
# over the window (at most 1.22 ps), and the closed run is 3.2 ns shorter.
CLOSED_PERIODS = 5


def measure_ctle(bench):
    deck = bench.deck("ctle_ac.sp", "model bench: CTLE and limiter AC of every code",
                      blocks.ctle_ac_body(), levels=["ctle"])
    ngspice.run(deck)
    return blocks.read_ctle_ac(bench.folder)


def measure_limiter(bench):
    deck = bench.deck("limiter_tran.sp", "model bench: limiter delay behind the host channel",
                      blocks.limiter_tran_body(CHANNELS["host15"]), levels=["ctle"])
    ngspice.run(deck)
    wave = ngspice.read_wrdata(bench.folder / "limiter_tran.dat", ["ctle", "data", "v(data_p)"])
    delay = blocks.limiter_delay(wave["time"], wave["ctle"], wave["data"], blocks.LIMITER_SETTLE)
    gain = blocks.limiter_gain(wave["time"], wave["ctle"], wave["data"], blocks.LIMITER_SETTLE)
    settled = wave["time"] > 10e-9
    swing = float(np.ptp(wave["v(data_p)"][settled]))
    return {"gain": round(gain, 4), "delay_ps": round(delay * 1e12, 3), "swing_v": round(swing, 4)}


def flop_run(bench, name, rise, fall, vctl):
    """Outcomes and D pin delays of each polarity; the outcomes hold the measured offsets."""
    body, names = blocks.flop_body(rise, fall, deck_parts.chain_bias("%.4f" % vctl))
    ngspice.run(bench.deck(name + ".sp", "model bench: flop aperture, %s" % name, body, levels=["clock_cell"]))
    probes = ["v(clk)"]
    for _, _, q in names:
        probes += ["v(%s)" % q, "v(d%s)" % q[1:], "v(di%s_p)" % q[1:], "v(di%s_n)" % q[1:]]
    wave = ngspice.read_wrdata(bench.folder / "flop.dat", probes)
    flops = [(wave["v(%s)" % q], wave["v(d%s)" % q[1:]], polarity == "rise") for polarity, _, q in names]
    outcomes = blocks.flop_outcomes(wave["time"], wave["v(clk)"], flops, bench.vdd)
    pins = {"rise": [], "fall": []}
    for polarity, _, q in names:
        pins[polarity].append(blocks.pin_delay(wave["time"], wave["v(di%s_p)" % q[1:]], wave["v(di%s_n)" % q[1:]],
                                               wave["v(d%s)" % q[1:]], bench.vdd, polarity == "rise"))
    split = len(rise)
    return outcomes[:split], outcomes[split:], pins


def measure_flop(bench, vctl):
    """Coarse offsets find each polarity's decision, fine ones around it the aperture.

    The clock-to-q of the earliest coarse edge, far ahead of the clock, is
    the settled one of both runs, so the aperture does not move with the
    fine grid. The fall skew is the mean over the D pins of both runs.
    """
    rise, fall, coarse_pins = flop_run(bench, "flop_coarse", FLOP_COARSE, FLOP_COARSE, vctl)
    fine, settled = {}, {}
    for polarity, outcomes in (("rise", rise), ("fall", fall)):
        taken = [new for _, new, _ in outcomes]
        if not taken[0] or taken[-1]:
            raise blocks.BlockError("flop %s decision lies outside the coarse offsets" % polarity)
        settled[polarity] = outcomes[0][2]
        flip = taken.index(False)

        # At ss a falling edge can be taken slowly over more than one coarse
        # step, so the fine run starts at the latest clean coarse edge.
        clean = max(k for k in range(flip) if outcomes[k][2] <= FLOP_SLOW * settled[polarity])
        fine[polarity] = np.linspace(FLOP_COARSE[clean] - FLOP_FINE_MARGIN,
                                     FLOP_COARSE[flip] + FLOP_FINE_MARGIN, FLOP_FINE_POINTS)
    rise, fall, fine_pins = flop_run(bench, "flop_fine", fine["rise"], fine["fall"], vctl)
    result = {}
    for polarity, outcomes in (("rise", rise), ("fall", fall)):
        setup, hold = blocks.aperture(outcomes, FLOP_SLOW, settled[polarity])
        result[polarity] = {"setup_ps": round(setup * 1e12, 3), "hold_ps": round(hold * 1e12, 3)}
    skew = blocks.pin_skew(coarse_pins["rise"] + fine_pins["rise"], coarse_pins["fall"] + fine_pins["fall"])
    return result, skew


def measure_pump(bench):
    deck = bench.deck("pump.sp", "model bench: charge-pump currents and filter", blocks.pump_body(bench.vdd))
    ngspice.run(deck)
    dc = ngspice.read_wrdata(bench.folder / "pump_dc.dat", ["iup", "idn", "irst"])
    ac = ngspice.read_wrdata(bench.folder / "pump_ac.dat", ["zre", "zim"])
    impedance = complex(ac["zre"][0], ac["zim"][0]) / 1e-6
    return blocks.pump_fragment(dc["v-sweep"], dc["iup"], dc["idn"], dc["irst"], impedance)


class DeckTimes:
    """CPU seconds of the ngspice runs, by deck name, retries included."""

    def __init__(self, run):
        self.run = run
        self.seconds = {}

    def __call__(self, deck, *arguments, **options):
        before = ngspice.cpu_seconds()
        try:
            return self.run(deck, *arguments, **options)
        finally:
            name = pathlib.Path(deck).stem
            self.seconds[name] = self.seconds.get(name, 0.0) + ngspice.cpu_seconds() - before


def measure(bench, log):
    """Every block parameter of this corner, as a parameter tree."""
    # The shared deck modules call ngspice.run, so the split is taken there
    decks = DeckTimes(ngspice.run)
    ngspice.run = decks
    try:
        return measure_blocks(bench, log, decks)
    finally:
        ngspice.run = decks.run


def measure_blocks(bench, log, decks):
    from ormatch import chain_decks, phase_decks

    # Each part prints its own CPU seconds and those of its decks, so a run
    # that stops still shows them
    last = [cpu_seconds()]
    printed = set()

    def spent(name):
        now = cpu_seconds()
        print_figure("cpu_%s_s" % name, now - last[0])
        for deck in sorted(set(decks.seconds) - printed):
            print_figure("cpu_deck_%s_s" % deck, decks.seconds[deck])
            printed.add(deck)
        sys.stdout.flush()
        log("cpu_%s_s" % name, now - last[0])
        log("cpu_deck_s", decks.seconds)
        last[0] = now

    ctle, small_signal = measure_ctle(bench)
    log("ctle", ctle)
    log("limiter_ac_gain", small_signal)
    spent("ctle")
    limiter = measure_limiter(bench)
    log("limiter", limiter)
    spent("limiter")
    pump = measure_pump(bench)
    log("pump", pump)
    spent("pump")
    codes = np.asarray(phase_decks.code_delays(bench), dtype=float)
    log("dac", codes.tolist())
    spent("dac")
    print_figure("cpu_own_decks_s", cpu_seconds())

    vctl, points, delays = chain_decks.lock_vctl(bench, ends=True)
    log("chain sweep", {"lock_vctl": vctl, "points": list(points), "delays": list(delays)})
    spent("sweep")

    # the flop's taps run at the lock point
    flop, skew = measure_flop(bench, vctl)
    log("flop", flop)
    log("fall_skew_ps", skew * 1e12)
    spent("flop")
    locked = chain_decks.locked_steps(bench, vctl, measure=CLOSED_PERIODS)
    steps = [float(step) for step in locked["steps_ps"]]
    results = locked["results"]
    latency = {name: [round(float(value) * 1e12, 3) for value in np.cumsum(results[edge][key])]
               for name, edge, key in (("clock_delays_ps", "rise", "clock_delays"),
                                       ("data_delays_ps", "rise", "data_delays"),
                                       ("data_fall_delays_ps", "fall", "data_delays"))}
    log("steps", dict({"steps_ps": steps, "steps_fall_ps": [float(step) for step in locked["steps_fall_ps"]],
                       "span_ns": float(locked["span_ns"])}, **latency))
    spent("steps")
    clock_span = float(np.sum(results["rise"]["clock_delays"][1:]))
    log("clock_span_ps", clock_span * 1e12)

    # The reset sink pulls vctl to vss, below the swept points, so the start
    # point's delay comes from the sweep's first segment.
    tree = {
        "source": "measured by the model bench at corner %s (schematic blocks through "
                  "SIGNOFF_HEADER and SIGNOFF_NETLIST)" % bench.corner,
        "corner": bench.corner,
        "ctle": ctle,
        "limiter": limiter,
        "steps_ps": steps[:15] + [3200.0 - sum(steps[:15])],
        "dac": {"delay_ps": [round(float(value), 3) for value in codes], "settle_ps": 800.0},
        "flop": flop,
        "dll": {
            "vctl_v": [round(float(v), 5) for v in points],
            "delay_ps": [round(float(d) * 1e12, 3) for d in delays],
            "pump_vctl_v": pump["pump_vctl_v"],
            "pump_up_ua": pump["pump_up_ua"],
            "pump_dn_ua": pump["pump_dn_ua"],
            "filter_pf": pump["filter_pf"],
            "reset_ua": pump["reset_ua"],
            "start_v": 0.0,
            "lock_acquire_ps": 30.0,
            "lock_release_ps": 60.0,
        },
        "fall_skew_ps": round(skew * 1e12, 3),
        "chain_fall_ps": [round(fall - rise, 3) for rise, fall in
                          zip(latency["data_delays_ps"], latency["data_fall_delays_ps"])],
        "clock_span_ps": round(clock_span * 1e12, 3),
        "chain_delay_ps": round(float(np.sum(results["rise"]["clock_delays"])) * 1e12, 3),
        "measured_gap_ps": steps[15],
        "first_increment_ps": round(float(locked["span_ns"]) * 1e3 - sum(steps[:15]), 3),
        "lock_vctl": vctl,
    }
    return tree


# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------

def loop_settings(result):
    """Loop latency d and tracked polarity from the training run, gain K from the RTL's parameters."""
    from ormatch import training
    latency = result.get("latency_words")
    if latency is None:
        raise ngspice.SimulationError("training gives no loop latency")
    settings = training.parameters()
    falling = result.get("falling_only")
    if falling is None:
        raise ngspice.SimulationError("training gives no tracked polarity")
    for name in ("GAIN_NUMERATOR", "GAIN_SHIFT"):
        if name not in settings:
            raise ngspice.SimulationError("the RTL parameters hold no %s" % name)
    gain = settings["GAIN_NUMERATOR"] / 2 ** settings["GAIN_SHIFT"]
    return int(round(latency)), float(gain), bool(falling)


def train(params_path, folder, channel="host15", options=None):
    from ormatch import training
    options = dict(options or {})
    if channel != "host15":
        options["channel"] = channel
    return training.train(str(params_path), str(folder), link_options=options or None,
                          max_words=TRAIN_WORDS)


def transition_spread_ps(params, ctle_code, channel="host15"):
    """rms spread of crossing times about each one's nominal boundary, random jitter included."""
    link = Link(params, channel=channel, rj_ps=0.0, dll_locked=True)
    link.set_codes(ctle_code, 32)
    for _ in range(400):
        link.next_word()
    return float(math.sqrt(np.var(link.crossing_deviations_ps()) + RJ_PS ** 2))


def jitter_row(params, ctle_code, latency, gain, falling_only, channel="host15"):
    runs = []
    for offset, phase in jitter.start_phases():
        runs.append(jitter.run(params, ctle_code, latency, gain, channel=channel, offset_ps=offset,
                               sj_phase=phase, rj_ps=RJ_PS, sj_ui_pp=SJ_UI_PP, sj_hz=SJ_HZ,
                               falling_only=falling_only))
    return runs


def parked_runs(params, ctle_code, latency, gain, falling_only, parked=jitter.parked):
    """Jitter runs with the loop locked at the steepest and the flattest DAC codes.

    A loop that cannot be held at its code (no code inside its range, a slip
    while it locks, a lock away from the code) fails that run, which the row
    then counts at a rate of one, so that the row fails on a figure.
    """
    result, failed = {}, {}
    try:
        codes = jitter.parked_codes(params)
    except jitter.JitterError as error:
        return result, {"parked": str(error)}
    for name, code in zip(("steepest", "flattest"), codes):
        try:
            result[name] = (code, parked(params, ctle_code, latency, gain, code, rj_ps=RJ_PS,
                                         sj_ui_pp=SJ_UI_PP, sj_hz=SJ_HZ, falling_only=falling_only))
        except jitter.JitterError as error:
            failed[name] = str(error)
    return result, failed


def jitter_rate(runs, failed):
    """log10 error rate of the row: the worst run, or 0 when a parked run failed."""
    if failed:
        return 0.0
    return ber.worst([run.estimate for run in runs]).log10_rate


def parked_figures(params, parked, print_figure):
    """Where each parked run locked, what it held under jitter and how near it came to a slip."""
    low, high = jitter.loop_ends_ps(params)
    for name, (code, run) in parked.items():
        print_figure("jtol_code_%s" % name, code)
        print_figure("jtol_lock_code_%s" % name, run.lock_code)
        print_figure("jtol_code_min_%s" % name, run.code_min)
        print_figure("jtol_code_max_%s" % name, run.code_max)
        print_figure("jtol_offset_%s_ps" % name, run.offset_ps)
        print_figure("jtol_low_end_%s_ui" % name, (run.lock_ps - low) / jitter.UI_PS)
        print_figure("jtol_high_end_%s_ui" % name, (high - run.lock_ps) / jitter.UI_PS)
        print_figure("jtol_swing_low_%s_ps" % name, -run.phase_min_ps)
        print_figure("jtol_swing_high_%s_ps" % name, run.phase_max_ps)
        print_figure("jtol_peak_error_%s_ps" % name, run.peak_error_ps)
        print_figure("jtol_slips_%s" % name, run.slips + run.lost_or_repeated)
        print_figure("jtol_ber_log10_%s" % name, run.estimate.log10_rate)


def model_figures(params, params_path, folder, print_figure):
    result = train(params_path, folder / "rtl")
    latency, gain, falling = loop_settings(result)
    print_figure("loop_latency_words", latency)
    print_figure("loop_gain", gain)
    print_figure("loop_falling_only", int(falling))
    print("loop source: rtl (d and the tracked polarity from ormatch.training, K from the RTL; the "
          "jitter runs use the Python equivalent of the loop with them)")
    print_figure("trained_state_locked", int(result["state"] == "LOCKED"))
    print_figure("trained_ctle_code", result["ctle_code"])
    print_figure("trained_phase_code", result["phase_code"])

    # Lock time
    dll_periods = dll.lock_periods(params)
    print_figure("dll_lock_us", dll_periods * PERIOD_US)
    words = result["words_to_locked"]
    if words is None:
        print("lock note: LOCKED not reached in %d words, lock_us is that bound" % TRAIN_WORDS)
        words = TRAIN_WORDS
    print_figure("lock_us", words * WORD_US)

    # Jitter tolerance
    ctle_code = int(result["ctle_code"])
    runs = jitter_row(params, ctle_code, latency, gain, falling)
    for index, run in enumerate(runs):
        print_figure("jtol_ber_log10_phase%d" % index, run.estimate.log10_rate)
        print_figure("jtol_slips_phase%d" % index, run.slips + run.lost_or_repeated)
    print_figure("jtol_peak_error_ps", max(run.peak_error_ps for run in runs))
    parked, failed = parked_runs(params, ctle_code, latency, gain, falling)
    parked_figures(params, parked, print_figure)
    for name, reason in failed.items():
        print("jtol note: %s run failed (%s), counted at a rate of one" % (name, reason))
    print_figure("jtol_parked_failed", len(failed))
    everything = runs + [run for _, run in parked.values()]
    print_figure("jtol_bits", sum(run.estimate.bits for run in everything))
    print_figure("jtol_lost_or_repeated", sum(run.lost_or_repeated for run in everything))
    print_figure("jtol_value_errors", sum(run.value_errors for run in everything))
    print_figure("margin_early_ps", min(run.estimate.early_ps for run in everything))
    print_figure("margin_late_ps", min(run.estimate.late_ps for run in everything))
    print_figure("hunting_ps", max(run.hunting_ps for run in everything))
    print("jtol note: estimate for Gaussian random jitter of %g ps rms with %g UIpp sinusoidal "
          "jitter at %g MHz, from margins of every recovered bit, lost or repeated bits counted"
          % (RJ_PS, SJ_UI_PP, SJ_HZ / 1e6))
    print_figure("jtol_ber_log10", jitter_rate(everything, failed))

    # Stability beside the linear bound
    spread = transition_spread_ps(params, ctle_code)
    delays = dac.law(params)
    moves = dac.steps(delays)
    steps = {"steepest": moves[dac.steepest_code(delays)], "flattest": moves[dac.flattest_code(delays)]}
    for name, value in stability.summary(latency, gain, spread, steps).items():
        if name not in ("latency_words", "loop_gain"):
            print_figure("stability_" + name, value)

    # Stretch: host18
    result18 = train(params_path, folder / "rtl", channel="host18")
    code18 = int(result18["ctle_code"])
    print_figure("ctle_code_host18", code18)
    _, _, falling18 = loop_settings(result18)
    runs18 = jitter_row(params, code18, latency, gain, falling18, channel="host18")
    print("ber18 note: host18 with the jitter of the jitter row, CTLE code from training on host18")
    print_figure("ber18_log10", ber.worst([run.estimate for run in runs18]).log10_rate)
    return result


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return ngspice.cpu_seconds() + own.ru_utime + own.ru_stime


def print_figure(name, value):
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        print("%s = %d" % (name, value))
    else:
        print("%s = %.6g" % (name, value))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--lane", action="store_true", help="go on to the transistor lane")
    arguments = parser.parse_args(argv)
    bench = ngspice.Bench()

    notes = {}

    def log(name, value):
        notes[name] = value
        (bench.folder / "blocks.json").write_text(json.dumps(notes, indent=1, default=float) + "\n")

    tree = measure(bench, log)
    params = Params.from_dict(tree)
    params_path = bench.folder / "model_params.json"
    params.save(params_path)
    print_figure("limiter_delay_ps", params.limiter_delay_ps)
    print_figure("limiter_gain", params.limiter_gain)
    print_figure("limiter_full_swing_mv", limiter.full_swing_input_v(params) * 1e3)
    print_figure("flop_rise_setup_ps", params.flop["rise"][0])
    print_figure("flop_rise_hold_ps", params.flop["rise"][1])
    print_figure("flop_fall_setup_ps", params.flop["fall"][0])
    print_figure("flop_fall_hold_ps", params.flop["fall"][1])
    print_figure("pump_up_ua", float(np.median(params.dll_pump_up_ua)))
    print_figure("pump_dn_ua", float(np.median(params.dll_pump_dn_ua)))
    print_figure("filter_pf", params.dll_filter_pf)
    print_figure("gap_ps", params.steps_ps[15])
    print_figure("fall_skew_ps", params.fall_skew_ps)
    print_figure("dac_range_ps", max(params.dac_ps) - min(params.dac_ps))

    print_figure("cpu_blocks_s", cpu_seconds())
    if arguments.lane:
        lane_figures(bench, params, params_path, tree, print_figure)
    else:
        model_figures(params, params_path, bench.folder, print_figure)
    print_figure("cpu_s", cpu_seconds())


def lane_figures(bench, params, params_path, tree, print_figure):
    """Train on the model in the lane's own timing, run the transistor lane at those codes, replay its words."""
    from ormatch import lane_run

    vctl = tree["lock_vctl"]
    deck = bench.deck("clock_entry.sp", "model bench: clock source to the variable delay",
                      blocks.clock_entry_body())
    ngspice.run(deck)
    wave = ngspice.read_wrdata(bench.folder / "clock_entry.dat", ["v(clk_p)"])
    entry = blocks.clock_entry_delay(wave["time"], wave["v(clk_p)"], bench.vdd)
    origin = compare.lane_frame((blocks.CLOCK_RISE / 2 + entry) * 1e12, lane_run.DATA_START * 1e12)
    print_figure("clock_entry_ps", entry * 1e12)

    # Training on the model
    options = {"clock_origin_ps": origin}
    folder = bench.folder / "rtl_lane"
    result = train(params_path, folder, options=options)
    ctle_code, phase_code = int(result["ctle_code"]), int(result["phase_code"])
    boundary = int(result["boundary"])
    print_figure("lane_trained_locked", int(result["state"] == "LOCKED"))
    print_figure("ctle_code", ctle_code)
    print_figure("phase_code", phase_code)
    print_figure("trained_boundary", boundary)
    print_figure("trained_falling_only", int(result["falling_only"]))
    print_figure("lock_vctl", vctl)
    if result["state"] != "LOCKED":
        raise ngspice.SimulationError("training on the model ended in %s" % result["state"])

    # Transistor lane at the trained codes
    plots = os.environ.get("ORMATCH_PLOTS")
    eye_png = pathlib.Path(plots) / ("eye_%s.png" % bench.corner) if plots else bench.folder / "eye.png"
    values = lane_run.run(bench, ctle_code, phase_code, vctl, boundary, eye_png=eye_png)
    lane_checks(folder, params, params_path, tree, result, values, options, print_figure)


def lane_checks(folder, params, params_path, tree, result, values, options, print_figure):
    """Lane figures, the RTL replay of the lane's words and the model on the same picks."""
    from ormatch import lane_run, training

    ctle_code, phase_code = int(result["ctle_code"]), int(result["phase_code"])
    boundary = int(result["boundary"])
    (folder / "lane_words.json").write_text(json.dumps(
        {key: values[key] for key in ("words", "first_bit", "picks", "lane_boundary")}) + "\n")
    print_figure("lane_boundary", values["lane_boundary"])
    print_figure("lane_first_bit", values["first_bit"])
    print_figure("bench_errors", values["bench_errors"])
    print_figure("dll_lock_min_v", values["dll_lock_min_v"])
    for name in ("eye_height_mv", "eye_width_ui", "eye_width_80mv_ui", "energy_pj_per_bit",
                 "words_read"):
        print_figure(name, values[name])
    print("eye note: widths at 0 V and with an inner opening of %g mV about 0 V, at the CTLE "
          "output; the driver's edges are %g ps from 0 to 100 %%"
          % (lane_run.EYE_OPENING * 1e3, lane.DRIVER_EDGE * 1e12))
    print_figure("lane_cpu_s", values["cpu_s"])

    # The RTL's own picks and checker on the transistor words
    before = training.child_cpu_seconds()
    replayed = training.replay(params_path, folder, result, values["words"], values["first_bit"],
                               link_options=options)
    print_figure("replay_cpu_s", training.child_cpu_seconds() - before)
    print_figure("replay_seam_word", replayed["seam_word"])
    print_figure("replay_checked_bits", replayed["replay_checked"])
    print_figure("replay_model_bits", replayed["replay_model_bits"])
    print_figure("replay_in_sync", int(replayed["replay_in_sync"]))
    print("replay note: the RTL boundary over the lane words was %s and its phase code %s"
          % (replayed["replay_boundaries"], replayed["replay_phase_codes"]))
    print_figure("errors", replayed["replay_errors"])
    print_figure("bits", replayed["replay_lane_bits"] if replayed["replay_in_sync"] else 0)

    # Signed distances of the same picks in the model, unscaled
    lane_distances = values["distances"]
    side = compare.model_distances(params, ctle_code, phase_code, options["clock_origin_ps"],
                                   values["picks"])
    model_distances = side.distances
    print_figure("model_boundary", side.boundary)
    print_figure("model_boundary_tied", int(len(side.candidates) > 1))
    for name, distances in (("lane", lane_distances), ("model", model_distances)):
        print_figure("%s_early_ps" % name, distances.early_ps)
        print_figure("%s_early_stage" % name, distances.early_stage)
        print_figure("%s_late_ps" % name, distances.late_ps)
        print_figure("%s_late_stage" % name, distances.late_stage)
    print_figure("lane_clock_span_ps", values["clock_span_ps"])
    print_figure("steps_clock_span_ps", tree["clock_span_ps"])
    if len({boundary, values["lane_boundary"], side.boundary}) != 1:
        raise ngspice.SimulationError("boundaries differ: trained %d, lane %d, model %d"
                                      % (boundary, values["lane_boundary"], side.boundary))
    figures = compare.agreement(model_distances, lane_distances)
    print_figure("margin_ps", lane_distances.least_ps)
    print_figure("model_margin_ps", model_distances.least_ps)
    print_figure("early_error_ps", figures["early_error_ps"])
    print_figure("late_error_ps", figures["late_error_ps"])
    print_figure("margin_error_early_pct", figures["margin_error_early_pct"])
    print_figure("margin_error_late_pct", figures["margin_error_late_pct"])
    print_figure("margin_error_pct", figures["margin_error_pct"])


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waves.WaveformError, ParamsError, ImportError,
            blocks.BlockError, ber.EstimateError, jitter.JitterError, compare.ComparisonError,
            RuntimeError) as error:
        print("model: %s" % error, file=sys.stderr)
        sys.exit(1)
