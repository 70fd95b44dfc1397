#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from model import margin, measured  # noqa: E402
from santilo import characterise, measure, ngspice, ring  # noqa: E402
from santilo.measure import UI, MeasurementError  # noqa: E402
from santilo.decks import (IBIAS, OPTIONS, PERIOD, START, WORD, bias_sources, bus_end, clock_lane,  # noqa: E402
                           clock_sources, code_pins, cpu_seconds, deck, inner_net, pad_esd, pwl,
                           ring_input_capacitance, serial_pwl, static_pins, write_control)
from santilo.benches import bench_module  # noqa: E402

DATA_DELAY = 0.5e-9  # d0..d7 change this long after clk200 rises
RESET = 5e-9
SEEDS = margin.SEEDS
MID_CODE = ring.MID_CODE

# The words are compared from LOCK. From power-up on the trained codes ck0 settled within SETTLED of its final
# phase by 49.7, 27.4 and 9.0 ns at tt, ss and ff (codes 17, 26 and 48), and rx_clk200 wandered by the same 22 to
# 38 ps over the compared words whether they began at 40, 50 or 60 ns. An end code pulls in more slowly, since it
# sits near its lock edge.
LOCK = 50e-9
LANE_STOP = LOCK + 32 * WORD + UI + 0.1e-9  # 32 rx_clk200 rises, 256 bits, at any phase of rx_clk200
MINIMUM_BITS = 254
WANDER_LIMIT = 0.1 * UI  # rx_clk200 phase, peak to peak over the compared words
# ck0 counts as settled within SETTLED of its final phase, averaged over AVERAGED_EDGES rises, since the data move
# each rise by about 3 ps and the average still wanders by 2 ps over the compared words at ss.
SETTLED = 3e-12
AVERAGED_EDGES = 8
FINAL_EDGES = 16  # ck0 rises that give the final phase

# PRBS7 repeats every 127 bits, an odd count, so 127 ring periods put every bit of the pattern at every slicer.
PATTERN_BITS = 127
MODEL_CYCLES = PATTERN_BITS
SAMPLING_LIMIT = 20e-12  # model against transistor sampling instants, as the design review asks

PAD_CORE_PORT = 1  # pad_esd: pad core vdd vss

# Slicer probes in the lane, ck0 to ck270 in slicer order
PHASES = ("ck0", "ck90", "ck180", "ck270")
CLOCK_PAD = ("v(clock_far)", "v(vref)")
TRANSMIT_PAD = "v(tx_pad)"
PINS = [f"v(xlane.xreceive.{name})" for name in PHASES]
OUTPUTS = [(f"v(xlane.xreceive.xslicer{index}.outn)", f"v(xlane.xreceive.xslicer{index}.outp)")
           for index in range(len(PHASES))]
TRAINING_FIGURES = "training.figures"


model_bench = bench_module("model")
logic_bench = bench_module("logic")


# SOURCES

def prbs_words(count, seed):
    bits = measure.prbs7(8 * count, seed)
    return [bits[8 * word:8 * word + 8] for word in range(count)]


def data_sources(words):
    """d0..d7 through 1 kohm, word w applied 0.5 ns after the clk200 rise before the one that takes it."""
    lines = ["* TRANSMIT DATA"]
    for bit in range(8):
        changes = [(START + (word - 1) * WORD + DATA_DELAY, words[word][bit]) for word in range(1, len(words))]
        lines.append(f"vd{bit} d{bit}_source 0 {pwl(changes, words[0][bit])}")
        lines.append(f"rd{bit} d{bit}_source d{bit} 1k")
    return lines


def aggressor_sources(count, offset, pad=pad_esd):
    """Aggressor A from the near end and B from the far end, PRBS7 through 50 ohm, pads at the undriven ends."""
    first = measure.prbs7(count, SEEDS["aggressor_a"])
    second = measure.prbs7(count, SEEDS["aggressor_b"])
    return ["* AGGRESSORS",
            f"vaggressor_a aggressor_a_source 0 {serial_pwl(first, START + offset)}",
            "raggressor_a aggressor_a_source a_near 50",
            f"vaggressor_b aggressor_b_source 0 {serial_pwl(second, START + offset)}",
            "raggressor_b aggressor_b_source b_far 50",
            pad("pad_a_far", "a_far", "aggressor_vdd"),
            pad("pad_b_near", "b_near", "aggressor_vdd"),
            "vaggressor_vdd aggressor_vdd 0 {vdd}"]


# WHOLE LANE

def lane_deck(band, code, capacitance, aggressor_offset, stop=LANE_STOP):
    words = prbs_words(int(stop / WORD) + 2, SEEDS["victim"])
    core = inner_net("rx_lane", "pad_esd", PAD_CORE_PORT)
    slicer = f"v(xlane.xreceive.{core})"
    pins = code_pins(band, code) | {"inject_enable": 1}
    body = [*clock_sources(), *data_sources(words), *bias_sources(), *clock_lane("clock_vdd", capacitance),
            *aggressor_sources(int(stop / UI) + 2, aggressor_offset),
            "* DATA LANE",
            "vdata_vdd data_vdd 0 {vdd}",
            f"vreset reset_source 0 {pwl([(RESET, 0)], 1)}",
            "rreset reset_source reset 1k",
            *static_pins(pins, "pin_"),
            "xchannel a_near tx_pad b_near a_far rx_pad b_far 0 channel_coupled",
            "xlane d0 d1 d2 d3 d4 d5 d6 d7 clk200 ck0 ck90 ck180 ck270 tx_pad rx_pad vref "
            f"{bus_end('p')} {bus_end('n')} inject_enable ibias band0 band1 band2 band3 band4 band5 band6 "
            "code0 code1 code2 code3 code4 code5 reset rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rx_clk200 "
            "data_vdd 0 lane"]
    vectors = [f"v(rxd{bit})" for bit in range(8)] + ["v(rx_clk200)", slicer, "i(vdata_vdd)", "i(vclock_vdd)",
                                                      *CLOCK_PAD, *PINS, *[name for pair in OUTPUTS for name in pair],
                                                      TRANSMIT_PAD]
    # A 50 ps step ceiling: every edge is still resolved by the error control, and quiet stretches cost less.
    control = ["save " + " ".join(vectors), f"tran 5p {stop:.4e} 0 50p", "rusage all",
               *write_control("lane.txt", vectors), *ngspice.STATISTICS]
    return deck("lane on transistors with its clock lane and aggressors", body, control), words, vectors


def received_stream(times, rxd, clock, vdd, start):
    """Bits of rxd0..rxd7 at each rising rx_clk200 crossing after start; the stream index counts whole
    clk200 periods of the transmit grid, so a latency found against it is in bits of time."""
    level = vdd / 2
    edges = measure.crossings(times, clock, level, +1)
    edges = edges[(edges > start) & (edges < times[-1] - UI)]
    if edges.size < 2:
        raise MeasurementError(f"rx_clk200 rises {edges.size} times after {start * 1e9:.0f} ns")
    spacing = numpy.diff(edges)
    if numpy.any(numpy.abs(spacing - WORD) > 0.1 * WORD):
        raise MeasurementError(f"rx_clk200 periods from {spacing.min() * 1e9:.3f} to {spacing.max() * 1e9:.3f} ns, "
                               "so the ring is not locked")
    bits = []
    for edge in edges:
        bits.extend(int(numpy.interp(edge, times, column) > level) for column in rxd)
    first = 8 * math.floor((edges[0] - START) / WORD)
    return bits, first, edges


def clock_phase(edges):
    """Peak-to-peak wander and first-to-last drift of rx_clk200's rising edges against the transmit word grid."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.size < 8:
        raise MeasurementError(f"{edges.size} rx_clk200 rises are too few to judge lock")
    reference = ring.circular_mean(edges - START, WORD)
    offsets = (edges - START - reference + WORD / 2) % WORD - WORD / 2
    return offsets.max() - offsets.min(), offsets[-4:].mean() - offsets[:4].mean()


def time_points(log):
    """Accepted and rejected time points from the resource report that ends a transient log."""
    counts = {}
    for kind in ("accepted", "rejected"):
        match = re.search(rf"(?im)^\s*{kind} timepoints\s*=\s*(\d+)\s*$", log)
        if not match:
            raise MeasurementError(f"the lane log reports no {kind} time points")
        counts[kind] = int(match.group(1))
    return counts


def sent_stream(words):
    return [bit for word in words for bit in word]


def analyse(table, words, vdd, slicer):
    """Figures of a lane run from its table of rxd, rx_clk200, slicer input and supply currents."""
    times = table["time"]
    rxd = [table[f"v(rxd{bit})"] for bit in range(8)]
    bits, first, edges = received_stream(times, rxd, table["v(rx_clk200)"], vdd, LOCK)
    wander, drift = clock_phase(edges)
    if wander > WANDER_LIMIT:
        raise MeasurementError(f"rx_clk200 wanders {wander * 1e12:.1f} ps over the compared words, so the ring "
                               "has not locked")
    result = measure.compare(sent_stream(words), bits, first)
    window = (edges[0] - WORD, edges[-1])
    opening = measure.eye(times, table[slicer], vdd / 2, *window, reference=START)
    energy = measure.energy_pj_per_bit(times, -table["i(vdata_vdd)"], -table["i(vclock_vdd)"], edges[0], edges[-1],
                                       8 * (edges.size - 1), vdd, IBIAS)
    return {"prbs7_errors": result.errors, "prbs7_bits": result.bits, "eye_width_ui": opening.width_ui,
            "energy_pj_per_bit": energy, "latency_bits": result.latency, "window": window,
            "clock_wander": wander, "clock_drift": drift}


# TIMING MARGIN AND SAMPLING INSTANTS

def slicer_edges(times, pins, vdd, start, stop):
    """Rising mid-supply crossings of each slicer's clock pin from start to stop."""
    edges = []
    for name, values in zip(PHASES, pins, strict=True):
        rises = measure.crossings(times, values, vdd / 2, +1)
        rises = rises[(rises >= start) & (rises <= stop)]
        if rises.size < 2:
            raise MeasurementError(f"{name} rises {rises.size} times at its slicer from {start * 1e9:.1f} to "
                                   f"{stop * 1e9:.1f} ns")
        edges.append(rises)
    return edges


def timing_margin(times, slicer_input, pins, vdd, start, stop, sampling_offset_s=0.0, threshold_offset_s=0.0):
    """Timing margin of the transistor lane by the model's own rule: the slicer input's mid-supply crossings
    against each slicer's sampling instant, its clock pin's rise from start to stop plus sampling_offset_s. A
    rising crossing counts threshold_offset_s later and a falling one as much earlier, as the model moves them."""
    if len(pins) != len(PHASES):
        raise MeasurementError(f"{len(pins)} slicer clock pins given, not {len(PHASES)}")
    for name, value in (("sampling offset", sampling_offset_s), ("threshold offset", threshold_offset_s)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or abs(value) > UI / 2:
            raise MeasurementError(f"the slicer's {name} {value!r} is not a time within half a UI")
    level = vdd / 2
    moved = [measure.crossings(times, slicer_input, level, sense) + margin.crossing_shift_s(threshold_offset_s,
                                                                                            sense > 0)
             for sense in (+1, -1)]
    crossings = numpy.sort(numpy.concatenate(moved))
    instants = [rises + sampling_offset_s for rises in slicer_edges(times, pins, vdd, start, stop)]
    return margin.timing_margin(crossings, instants, UI)


def sampling_instants(times, pad, pins, outputs, vdd, start, stop, expected):
    """Delays from each clock pad rise between start and stop to each slicer's clock pin rise, to its decision,
    and to its decisions of a one and of a zero alone, each as (mean, spread), in slicer order. The decision taken
    for a pad rise is the one near expected (one a slicer), as the model bench picks it, and the pin rise the one
    that launched that decision."""
    if not len(pins) == len(outputs) == len(expected) == len(PHASES):
        raise MeasurementError("the sampling instants need a clock pin, two outputs and a guess for every slicer")
    pads = ring.crossings(times, pad)
    pads = pads[(pads >= start) & (pads <= stop)]
    result = []
    for pin, (negative, positive), guess in zip(pins, outputs, expected):
        found = characterise.decisions(times, pin, negative, positive, vdd, start)
        rises = numpy.array([rise for rise, _, _ in found])
        bits = numpy.array([bit for _, bit, _ in found])
        delays = numpy.array([delay for _, _, delay in found])
        decision = characterise.pad_delays(pads, rises + delays, PERIOD, guess)
        clock = characterise.pad_delays(pads, rises, PERIOD, decision[0] - float(numpy.median(delays)))
        one, zero = (characterise.pad_delays(pads, (rises + delays)[bits == bit], PERIOD, guess) for bit in (1, 0))
        result.append((clock, decision, one, zero))
    return result


def settling(edges, lock, period=PERIOD, tolerance=SETTLED, final=FINAL_EDGES, average=AVERAGED_EDGES):
    """Settling of a clock from its edges: the first edge from which every run of average edges keeps its mean
    within tolerance of the final phase (the circular mean of the last final edges against the period's grid),
    None when the final edges themselves do not, and that mean's error from the first edge after lock."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 * final or not numpy.all(numpy.isfinite(edges)):
        raise MeasurementError(f"{edges.size} clock edges are too few to find the settled phase")
    if numpy.any(numpy.diff(edges) <= 0):
        raise MeasurementError("clock edges run backwards")
    if not edges[0] <= lock <= edges[-final]:
        raise MeasurementError(f"no clock edge at {lock * 1e9:.1f} ns, before the final ones")
    reference = ring.circular_mean(edges[-final:], period)
    errors = (edges - reference + period / 2) % period - period / 2
    means = numpy.convolve(errors, numpy.full(average, 1 / average), "valid")
    outside = numpy.flatnonzero(numpy.abs(means) > tolerance)
    at_lock = float(means[min(numpy.searchsorted(edges, lock), means.size - 1)])
    if outside.size and outside[-1] >= edges.size - final - average + 1:
        return None, at_lock
    return (float(edges[outside[-1] + 1]) if outside.size else float(edges[0])), at_lock


# MODEL AGAINST TRANSISTORS

def trained_codes(path):
    """Band and detune codes of lane 0, the transistor lane, from the training's figure file."""
    try:
        figures = logic_bench.figure_file(path)
    except logic_bench.BenchError as error:
        raise MeasurementError(f"the training gave no codes: {error}") from None
    codes = []
    for name, highest in (("band_code_trained", 127), ("detune_code_trained", 63)):
        value = figures.get(name)
        if value is None or not math.isfinite(value) or value != round(value) or not 0 <= value <= highest:
            raise MeasurementError(f"the training gave {name} = {value}, not a code from 0 to {highest}")
        codes.append(int(value))
    return tuple(codes)


def aggressor_offset_s(parameters, found):
    """Launch of the aggressors' bits after the transmit grid, modulo a UI, where the model launches them with the
    victim's: the model puts the victim's mean data crossing at the clock pad's rise, found.reference_s after
    the victim's launch, and clock and data leave through identical cells."""
    source = parameters.get("source_delay_s")
    reference = getattr(found, "reference_s", None)
    for name, value in (("source_delay_s", source), ("the data's crossing delay", reference)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not 0 < value < 10e-9:
            raise MeasurementError(f"{name} {value!r} is not a delay")
    return (source - reference) % UI


def transmit_alignment(times, pad, vdd, sent, offset, start, stop):
    """The aggressors' bit index less the victim's at the transmit pad, modulo the PRBS7 period, and the pad's
    mean crossing after the aggressors' launch grid (START + offset + whole UI). Each mid-supply crossing of the
    pad from start to stop belongs to the aggressor bit launched nearest it, and exactly one lead must match every
    crossing to a transition of the sent bits, in number and in direction."""
    events = sorted((time, sense) for sense in (+1, -1) for time in measure.crossings(times, pad, vdd / 2, sense)
                    if start <= time <= stop)
    if len(events) < 16:
        raise MeasurementError(f"the transmit pad crosses mid supply {len(events)} times from {start * 1e9:.1f} to "
                               f"{stop * 1e9:.1f} ns")
    places = (numpy.array([time for time, _ in events]) - START - offset) / UI
    slots = numpy.floor(places + 0.5).astype(int)
    senses = numpy.array([sense for _, sense in events])
    sent = numpy.asarray(sent, dtype=int)
    leads = []
    for lead in range(PATTERN_BITS):
        index = slots - lead
        if index.min() < 1 or index.max() >= sent.size:
            continue
        moves = sent[index] - sent[index - 1]
        transitions = numpy.count_nonzero(numpy.diff(sent[index.min() - 1:index.max() + 1]))
        if numpy.array_equal(moves, senses) and transitions == len(events):
            leads.append(lead)
    if len(leads) != 1:
        raise MeasurementError(f"the transmit pad's crossings match the sent bits at {len(leads)} leads, not one")
    return leads[0], float(numpy.mean(places - slots)) * UI


def model_instants(parameters, phase_ui):
    """The model's sampling instant of each slicer after the clock pad's rise, with ck0 at phase_ui (UI against
    the mid code): its clock delay, the tap, the phase and the slicer's spacing error."""
    delay = parameters.get("clock_delay_s")
    errors = parameters.get("spacing_errors_s")
    values = [delay, phase_ui, *(errors if isinstance(errors, list) else [None])]
    if (not isinstance(errors, list) or len(errors) != len(PHASES)
            or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values)):
        raise MeasurementError("the model's clock delay, spacing errors or phase is missing or not a number")
    return [delay + (tap + phase_ui) * UI + errors[tap] for tap in range(len(PHASES))]


def instant_differences(model, transistor):
    """Transistor less model sampling instant of each slicer."""
    if len(model) != len(PHASES) or len(transistor) != len(PHASES):
        raise MeasurementError(f"sampling instants need {len(PHASES)} slicers on both sides")
    if not all(math.isfinite(value) for value in [*model, *transistor]):
        raise MeasurementError("a sampling instant is not a number")
    return [late - early for early, late in zip(model, transistor)]


def margin_error_pct(model_ui, transistor_ui):
    """The model's error on timing margin against the transistors', in percent of the transistors'."""
    for name, value in (("model", model_ui), ("transistor", transistor_ui)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"the {name} margin {value!r} is not a number")
    if not transistor_ui > 0:
        raise MeasurementError(f"the transistor margin {transistor_ui:.4f} UI leaves no margin to compare with")
    return 100 * abs(model_ui - transistor_ui) / transistor_ui


def eye_plot(path, times, values, window, vdd, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(4.8, 3.2), dpi=100)
    inside = (times >= window[0]) & (times <= window[1])
    times, values = times[inside], values[inside]
    fold = 2 * UI
    slot = numpy.floor((times - START) / fold)
    for index in numpy.unique(slot):
        chosen = slot == index
        axes.plot(((times[chosen] - START) % fold) * 1e12, values[chosen], color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axhline(vdd / 2, color="gray", linewidth=0.6, linestyle="--")
    axes.set_xlim(0, fold * 1e12)
    axes.set_xlabel("time after the transmit grid (ps)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# MAIN

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).absolute()
    corner = os.environ.get("SIGNOFF_CORNER", f"corner of {ngspice.header().name}")
    vdd = ngspice.supply_vdd()

    # MODEL AND TRAINING
    measurement_cpu = model_bench.measurements(folder)
    before = model_bench.cpu_s()
    failed = model_bench.training(folder)
    training_cpu = model_bench.cpu_s() - before
    for case in failed:
        print(f"note: training case {case} failed; the lane runs on the codes it wrote")
    band, code = trained_codes(folder / TRAINING_FIGURES)
    table, parameters = measured.read(folder)
    steps = measured.responses(parameters)
    found = measured.crossings(parameters, steps)
    offset = aggressor_offset_s(parameters, found)
    print(f"aggressor_offset_ps = {offset * 1e12:.1f}")
    print("note: the aggressors launch where the model launches them, with the victim's bits, found from the clock "
          "source to pad delay less the model's data crossing delay")

    # WHOLE LANE
    capacitance = ring_input_capacitance(folder, band, MID_CODE, "lane", name="lane_inject_capacitance")
    text, words, vectors = lane_deck(band, code, capacitance, offset)
    before = cpu_seconds()
    log = ngspice.run(text, folder, "lane", minutes=60)
    lane_cpu = cpu_seconds() - before
    points = time_points(log)
    table_lane = ngspice.read_table(folder / "lane.txt", ["time", *vectors])
    times, slicer = table_lane["time"], table_lane[vectors[9]]
    figures = analyse(table_lane, words, vdd, vectors[9])
    print(f"inject_capacitance_ff = {capacitance * 1e15:.2f}")
    for name in ("prbs7_errors", "prbs7_bits", "latency_bits"):
        print(f"{name} = {figures[name]}")
    print(f"eye_width_ui = {figures['eye_width_ui']:.3f}")
    print(f"energy_pj_per_bit = {figures['energy_pj_per_bit']:.3f}")
    print(f"rx_clk200_wander_ps = {figures['clock_wander'] * 1e12:.1f}")
    print(f"rx_clk200_drift_ps = {figures['clock_drift'] * 1e12:.1f}")
    pins = [table_lane[name] for name in PINS]
    settled, at_lock = settling(measure.crossings(times, pins[0], vdd / 2, +1), LOCK)
    if settled is None:
        print(f"note: ck0 moves by more than {SETTLED * 1e12:.0f} ps over its last {FINAL_EDGES} rises")
    else:
        print(f"ck0_settled_ns = {settled * 1e9:.1f}")
    print(f"ck0_error_at_lock_ps = {at_lock * 1e12:.1f}")
    if abs(at_lock) > SETTLED:
        print(f"note: ck0 is still {at_lock * 1e12:+.1f} ps from its final phase when the words are compared")
    print(f"note: words compared from {LOCK * 1e9:.0f} ns; ck0 is settled from the first rise after which every "
          f"{AVERAGED_EDGES} rises average within {SETTLED * 1e12:.0f} ps of its final phase")

    # TIMING MARGIN
    # Clock edges stop a word before the window's end so that each one has a crossing after it (PRBS7 runs are
    # at most 7 bits), and pad rises two words before it so that each one's decisions lie within the run.
    begin, end = figures["window"]
    lead, launch = transmit_alignment(times, table_lane[TRANSMIT_PAD], vdd, sent_stream(words), offset, begin, end)
    print(f"aggressor_lead_bits = {lead}")
    print(f"transmit_pad_after_aggressors_ps = {launch * 1e12:.1f}")
    print("note: the model's aggressor bits meet the victim's as the lane's transmit pad shows them")
    transistor = timing_margin(times, slicer, pins, vdd, begin, end - WORD, parameters["sampling_offset_s"],
                               parameters["threshold_offset_s"])
    if lead:
        found = measured.crossings(parameters, steps, lead=lead)
    model = measured.margin_at(table, parameters, found, band, code, MODEL_CYCLES)
    for side, result in (("model", model), ("transistor", transistor)):
        print(f"margin_{side}_early_ui = {result.early_ui:.4f}")
        print(f"margin_{side}_late_ui = {result.late_ui:.4f}")
        print(f"margin_{side}_ui = {result.smallest_ui:.4f}")
        print(f"margin_{side}_ps = {result.smallest_s * 1e12:.1f}")
        print(f"note: {side} margin set by {PHASES[result.early_slicer]} before its sampling instant and "
              f"{PHASES[result.late_slicer]} after it")
    print(f"margin_error_pct = {margin_error_pct(model.smallest_ui, transistor.smallest_ui):.2f}")
    print("note: both margins are taken at each slicer's sampling instant, its clock pin's mid-supply rise plus the "
          "slicer's sampling offset from the model bench, with rising crossings moved by its threshold offset and "
          f"falling ones the other way; the model over {MODEL_CYCLES} ring periods, the transistors over the "
          "compared words")

    # SAMPLING INSTANTS
    pad = table_lane[CLOCK_PAD[0]] - table_lane[CLOCK_PAD[1]]
    outputs = [(table_lane[negative], table_lane[positive]) for negative, positive in OUTPUTS]
    expected = model_instants(parameters, measured.settled_phase_ui(table, band, code))
    instants = sampling_instants(times, pad, pins, outputs, vdd, begin, end - 2 * WORD, expected)
    offset_s = parameters["sampling_offset_s"]
    differences = instant_differences(expected, [pin + offset_s for (pin, _), *_ in instants])
    for name, model_s, difference, ((pin, pin_spread), (decision, spread), (one, _), (zero, _)) in zip(
            PHASES, expected, differences, instants):
        print(f"sampling_model_{name}_ps = {model_s * 1e12:.1f}")
        print(f"sampling_transistor_{name}_ps = {(pin + offset_s) * 1e12:.1f}")
        print(f"sampling_difference_{name}_ps = {difference * 1e12:.1f}")
        print(f"pad_to_pin_{name}_ps = {pin * 1e12:.1f}")
        print(f"pad_to_pin_{name}_spread_ps = {pin_spread * 1e12:.1f}")
        print(f"pad_to_decision_{name}_ps = {decision * 1e12:.1f}")
        print(f"pad_to_decision_{name}_spread_ps = {spread * 1e12:.1f}")
        print(f"pad_to_decision_one_{name}_ps = {one * 1e12:.1f}")
        print(f"pad_to_decision_zero_{name}_ps = {zero * 1e12:.1f}")
    worst = max(differences, key=abs)
    print(f"sampling_difference_worst_ps = {abs(worst) * 1e12:.1f}")
    if abs(worst) > SAMPLING_LIMIT:
        print(f"note: a sampling instant lies {worst * 1e12:+.1f} ps from the model's, against "
              f"{SAMPLING_LIMIT * 1e12:.0f} ps")
    print("note: sampling instants run from the clock pad's rise to the clock pin's rise plus the sampling offset, "
          "for a one and a zero alike; the decisions are printed beside them, and a zero comes later")

    # CPU
    lane_ns = ngspice.transients(folder)["lane"]["simulated_s"] * 1e9
    print(f"lane_simulated_ns = {lane_ns:.1f}")
    print(f"lane_cpu_s = {lane_cpu:.1f}")
    print(f"lane_accepted_points = {points['accepted']}")
    print(f"lane_rejected_points = {points['rejected']}")
    print(f"measurement_cpu_s = {measurement_cpu:.1f}")
    print(f"training_cpu_s = {training_cpu:.1f}")
    print(f"bench_cpu_s = {model_bench.cpu_s():.1f}")
    print("note: bench_cpu_s counts this script's own time with its simulators'")

    # The figures stand without the plot, so a missing matplotlib is a note, not a failure.
    try:
        eye_plot(folder / "eye.png", times, slicer, figures["window"], vdd,
                 f"{corner} schematic, ngspice transient")
    except ImportError:
        print("note: eye.png not written because matplotlib is not installed")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError, ImportError, OSError, logic_bench.BenchError) as error:
        print(f"lane bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
