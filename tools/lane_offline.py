#!/usr/bin/env python3
# ==============================================================================
# lane_offline.py           margin comparison again from a lane run folder
# ==============================================================================

import argparse
import json
import pathlib
import sys
import types

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from model import blocks, compare, instants
from model.params import Params
from model.pulse import START_PS
from ormatch import lane, lane_run, ngspice, waves
from ormatch import lane_measure as measure


def lane_frame_s(model_ps):
    """A model time (ps) in the lane deck's time (s)."""
    return (np.asarray(model_ps, dtype=float) - START_PS) * 1e-12 + lane_run.DATA_START


def load(folder, params_path=None):
    folder = pathlib.Path(folder)
    notes = json.loads((folder / "blocks.json").read_text())
    corner = folder.name
    vdd = ngspice.CORNERS[corner][3]
    params = Params.load(params_path or folder / "model_params.json")
    trained = json.loads((folder / "rtl_lane" / "training.json").read_text())
    wave = ngspice.read_wrdata(folder / "clock_entry.dat", ["v(clk_p)"])
    entry = blocks.clock_entry_delay(wave["time"], wave["v(clk_p)"], vdd)
    origin = compare.lane_frame((blocks.CLOCK_RISE / 2 + entry) * 1e12, lane_run.DATA_START * 1e12)
    names = (["v(clk_rt)", "v(dll_lock)", "v(xrx.ctle_p)", "v(xrx.ctle_n)", "i(vdd_ip)"]
             + ["v(%s)" % port for port in lane.WORD_PORTS] + lane.tap_probes())
    try:
        waves_ = ngspice.read_wrdata(folder / "lane.dat", names + lane.path_probes())
    except ngspice.SimulationError:
        waves_ = ngspice.read_wrdata(folder / "lane.dat", names)
    return {"folder": folder, "notes": notes, "corner": corner, "vdd": vdd, "params": params,
            "trained": trained, "entry_s": entry, "origin_ps": origin, "waves": waves_}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="lane run folder (spec/lane/CORNER)")
    parser.add_argument("--params", help="model parameters in place of the run's own")
    parser.add_argument("--stages", action="store_true", help="print the stage comparison")
    arguments = parser.parse_args(argv)
    run = load(arguments.folder, arguments.params)
    trained, params, vdd = run["trained"], run["params"], run["vdd"]
    boundary = int(trained["boundary"])

    bits = measure.prbs7(lane_run.BITS_SENT)
    values = lane_run.figures(bits, run["waves"], vdd, boundary)
    print("lane eye %.1f mV %.3f UI, dll_lock min %.3f V, bench errors %d"
          % (values["eye_height_mv"], values["eye_width_ui"], values["dll_lock_min_v"],
             values["bench_errors"]))
    sets = [("run's parameters", params)]
    if "chain_fall_ps" in params.tree:
        tree = {key: value for key, value in params.to_dict().items()
                if key not in ("chain_fall_ps", "chain_delay_ps")}
        sets.insert(0, ("without the chain fall and the chain at lock", Params.from_dict(tree)))
    if "chain_fall_ps" in params.tree and "chain_delay_ps" not in params.tree:
        latency = closed_latencies(run)
        tree = params.to_dict()
        tree["chain_delay_ps"] = latency["clock_delays_ps"][-1]
        sets.append(("and its chain at lock", Params.from_dict(tree)))
    if "chain_fall_ps" not in params.tree and (run["folder"] / "closed.dat").is_file():
        latency = closed_latencies(run)
        tree = params.to_dict()
        tree["chain_fall_ps"] = [fall - rise for rise, fall in
                                 zip(latency["data_delays_ps"], latency["data_fall_delays_ps"])]
        sets.append(("with the steps deck's chain fall", Params.from_dict(tree)))
        tree["chain_delay_ps"] = latency["clock_delays_ps"][-1]
        sets.append(("and its chain at lock", Params.from_dict(tree)))
    for label, chosen in sets:
        side = compare_once(run, values, chosen, label)
    if arguments.stages:
        run["params"] = sets[-1][1]
        stage_report(run, values, side)
    return 0


def compare_once(run, values, params, label):
    trained = run["trained"]
    ctle_code, phase_code = int(trained["ctle_code"]), int(trained["phase_code"])
    boundary = int(trained["boundary"])
    side = compare.model_distances(params, ctle_code, phase_code, run["origin_ps"], values["picks"])
    figures = compare.agreement(side.distances, values["distances"])
    print()
    print(label)
    print("corner %s, codes %d / %d, boundary trained %d, lane %d, model %d (candidates %s)"
          % (run["corner"], ctle_code, phase_code, boundary, values["lane_boundary"], side.boundary,
             side.candidates))
    for name, distances in (("lane", values["distances"]), ("model", side.distances)):
        print("%-5s early %7.1f ps (stage %2d, bit %3d)  late %7.1f ps (stage %2d, bit %3d)"
              % (name, distances.early_ps, distances.early_stage, distances.early_bit,
                 distances.late_ps, distances.late_stage, distances.late_bit))
    for name in ("early_error_ps", "late_error_ps", "margin_error_early_pct",
                 "margin_error_late_pct", "margin_error_pct"):
        print("%-24s %8.2f" % (name, figures[name]))
    return side


# ------------------------------------------------------------------------------
# Stage comparison
# ------------------------------------------------------------------------------

def closed_latencies(run):
    """Tap latencies from c0 and from the data input, read again from the steps deck's waves."""
    from ormatch import chain_decks
    bench = types.SimpleNamespace(folder=run["folder"], vdd=run["vdd"], corner=run["corner"])
    found = chain_decks.measure_closed(bench, run["notes"]["chain sweep"]["lock_vctl"], 5)
    results = found["results"]
    return {name: (np.cumsum(results[edge][key]) * 1e12).tolist()
            for name, edge, key in (("clock_delays_ps", "rise", "clock_delays"),
                                    ("data_delays_ps", "rise", "data_delays"),
                                    ("data_fall_delays_ps", "fall", "data_delays"))}


def stage_report(run, values, side):
    data = run["waves"]
    time, vdd, params = data["time"], run["vdd"], run["params"]
    if "v(xrx.data_p)" not in data:
        print("stage note: this lane.dat holds no limiter output or c0, so only the taps are compared")
        return
    timed = np.asarray(values["timed"])
    half = vdd / 2

    # Lane edges
    source = lane.CLOCK_EDGE / 0.8 / 2 + lane.PERIOD * np.arange(int(time[-1] / lane.PERIOD) + 1)
    clk_p = waves.crossings(time, data["v(xrx.clk_p)"], half, "rising")
    c0 = waves.crossings(time, data["v(xrx.c0_p)"], half, "rising")
    differential = data["v(xrx.data_p)"] - data["v(xrx.data_n)"]
    limited = {edge: waves.crossings(time, differential, 0.0, edge) for edge in ("rising", "falling")}
    single = {edge: waves.crossings(time, data["v(xrx.data_p)"], half, edge) for edge in ("rising", "falling")}
    ctle = data["v(xrx.ctle_p)"] - data["v(xrx.ctle_n)"]
    ctle_edges = {edge: waves.crossings(time, ctle, 0.0, edge) for edge in ("rising", "falling")}
    taps = lane.tap_nodes()

    # Clock path of every compared word
    first = timed[:, 0]
    word_c0 = instants.edge_before(first, c0, lane.PERIOD)
    # The variable delay is about two periods, so each edge is paired near the model's delay
    code = int(run["trained"]["phase_code"])
    guess = params.dac_ps[code] * 1e-12
    word_clk = instants.edge_before(word_c0 - guess + lane.PERIOD / 2, clk_p, lane.PERIOD)
    word_src = instants.edge_before(word_clk - run["entry_s"] + lane.PERIOD / 2, source, lane.PERIOD)
    entry = word_clk - word_src
    dac = word_c0 - word_clk
    print("clock entry  lane %7.1f ps (pp %.1f)  model %7.1f ps"
          % (np.mean(entry) * 1e12, np.ptp(entry) * 1e12, run["entry_s"] * 1e12))
    print("variable delay at code %d  lane %7.1f ps (pp %.1f)  model %7.1f ps"
          % (code, np.mean(dac) * 1e12, np.ptp(dac) * 1e12, params.dac_ps[code]))

    # Limiter
    settle = lane_run.READ_START - 8 * lane.PERIOD
    for edge in ("rising", "falling"):
        inputs = ctle_edges[edge][ctle_edges[edge] > settle]
        delay = instants.delays_after(inputs, limited[edge], 0.0, 0.75 * lane.UI)
        offset = instants.delays_after(limited[edge], single[edge], -lane.UI / 4, lane.UI / 4)
        # A slow CTLE edge can cross zero three times, so the median is printed
        print("limiter %-7s lane %6.1f ps (median, %d paired)  model %6.1f ps   data_p at vdd/2 "
              "less the differential crossing %+.1f ps"
              % (edge, np.nanmedian(delay) * 1e12, int(np.sum(np.isfinite(delay))),
                 params.limiter_delay_ps, np.nanmean(offset) * 1e12))

    # CTLE output crossings against the model's
    link = side.link
    polarity = np.array(link.cross_polarity)
    skew = np.where(polarity == 1, 0.0, params.fall_skew_ps)
    model_ctle = lane_frame_s(np.array(link.cross_det) - params.limiter_delay_ps - skew)
    for edge, flag in (("rising", 1), ("falling", 0)):
        chosen = model_ctle[(polarity == flag) & (model_ctle > settle) & (model_ctle < time[-1] - 1e-9)]
        gap = instants.delays_after(chosen, ctle_edges[edge], -lane.UI / 3, lane.UI / 3)
        print("CTLE %-7s crossings: lane less model %+6.1f ps (sd %.1f, %d paired)"
              % (edge, np.nanmean(gap) * 1e12, np.nanstd(gap) * 1e12, int(np.sum(np.isfinite(gap)))))

    # Per stage: clock and data latencies and the sample instant in limiter output time
    notes = run["notes"].get("steps", {})
    if "clock_delays_ps" not in notes and (run["folder"] / "closed.dat").is_file():
        notes = dict(notes, **closed_latencies(run))
    clock_steps = notes.get("clock_delays_ps")
    data_steps = notes.get("data_delays_ps")
    data_falls = notes.get("data_fall_delays_ps")
    offsets = (np.concatenate(([0.0], np.cumsum(params.steps_ps[:15]))) + params.first_increment_ps) * params.chain_scale
    print()
    print("stage  C lane  C steps  D rise lane (pp)  D fall lane (pp)  D steps r/f     "
          "C-D lane r/f     C-D model  instant model-lane r/f")
    located = compare.own_picks(link, range(len(link.sample_times)), side.boundary)
    shifts = set()
    for bit, word, stage in values["word_picks"]:
        shifts.add(located[(bit, stage)] - word)
    if len(shifts) != 1:
        raise SystemExit("lane and model words do not pair one to one: %s" % sorted(shifts))
    shift = shifts.pop()
    lane_words = range(timed.shape[0])
    expected = 200e-12
    for stage in range(1, 17):
        data_node, clock_node = taps[stage - 1]
        clock = timed[:, stage - 1]
        c_lane = clock - word_c0
        rows = {}
        for edge in ("rising", "falling"):
            tap = waves.crossings(time, data["v(%s)" % data_node], half, edge)
            inputs = limited[edge][(limited[edge] > word_c0[0] - 2 * lane.PERIOD)
                                   & (limited[edge] < timed[-1, -1])]
            rows[edge] = instants.delays_after(inputs, tap, max(expected - 400e-12, 0.0),
                                               expected + 400e-12)
        expected = np.nanmean(rows["rising"]) + 200e-12
        model = lane_frame_s([link.sample_times[word + shift][stage - 1] for word in lane_words])

        # Lane instant in limiter output time, with each polarity's own mean data latency
        instant = {edge: clock - np.nanmean(rows[edge]) for edge in rows}
        spread = {edge: (np.nanmax(rows[edge]) - np.nanmin(rows[edge])) * 1e12 for edge in rows}
        print("%5d  %6.1f  %7s  %6.1f (%5.1f)    %6.1f (%5.1f)    %13s  %6.1f / %6.1f  %9.1f  "
              "%+6.1f / %+6.1f"
              % (stage, np.mean(c_lane) * 1e12,
                 "%.1f" % clock_steps[stage - 1] if clock_steps else "-",
                 np.nanmean(rows["rising"]) * 1e12, spread["rising"],
                 np.nanmean(rows["falling"]) * 1e12, spread["falling"],
                 "%.1f/%.1f" % (data_steps[stage - 1], data_falls[stage - 1]) if data_steps else "-",
                 (np.mean(c_lane) - np.nanmean(rows["rising"])) * 1e12,
                 (np.mean(c_lane) - np.nanmean(rows["falling"])) * 1e12,
                 offsets[stage - 1],
                 np.mean(model - instant["rising"]) * 1e12,
                 np.mean(model - instant["falling"]) * 1e12))

    decision_report(run, values)


def decision_report(run, values):
    """Where the lane's flops decide, from the words and the chain outputs near each transition."""
    data, params = run["waves"], run["params"]
    time, half = data["time"], run["vdd"] / 2
    timed = np.asarray(values["timed"])
    samples = measure.word_samples(np.array(values["words"]))
    print()
    print("flop decision at the chain outputs: crossing less clock edge, taken and not taken")
    for edge, level in (("rising", 1), ("falling", 0)):
        taken, missed = [], []
        for stage, (data_node, _) in enumerate(lane.tap_nodes(), 1):
            tap = waves.crossings(time, data["v(%s)" % data_node], half, edge)
            for word in range(timed.shape[0]):
                clock = timed[word, stage - 1]
                near = tap[np.abs(tap - clock - 50e-12) < 250e-12]
                for crossing in near:
                    offset = (crossing - clock) * 1e12
                    (taken if samples[word, stage - 1] == level else missed).append(offset)
        polarity = "rise" if level else "fall"
        model = (params.flop[polarity][1] - params.flop[polarity][0]) / 2
        if level == 0:
            model += params.chain_fall_ps[0] - params.fall_skew_ps
        print("%-7s taken up to %+6.1f ps, missed from %+6.1f ps (%d / %d), model decides at %+6.1f ps"
              % (edge, max(taken) if taken else float("nan"), min(missed) if missed else float("nan"),
                 len(taken), len(missed), model))


if __name__ == "__main__":
    sys.exit(main())
