#!/usr/bin/env python3
import importlib.util
import math
import os
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from model import margin  # noqa: E402
from santilo import characterise, measure, ngspice, ring  # noqa: E402
from santilo.measure import UI, MeasurementError  # noqa: E402
from santilo.decks import (IBIAS, OPTIONS, PERIOD, START, WORD, bias_sources, bus_end, clock_lane,  # noqa: E402
                           clock_sources, code_pins, cpu_seconds, deck, inner_net, pad_esd, pwl,
                           ring_input_capacitance, serial_pwl, static_pins, write_control)

DATA_DELAY = 0.5e-9  # d0..d7 change this long after clk200 rises
RESET = 5e-9
SEEDS = {"victim": 0x7F, "aggressor_a": 0x35, "aggressor_b": 0x5A}

MID_CODE = 32
SCAN_CODES = [8, 16, 24, 32, 40, 48, 56]
SCAN_STEP = 25e-9
SCAN_LOCK = 35e-9  # extra time on the first scanned code for the ring to start and lock
SCAN_AVERAGE = 10e-9  # ck0 edges averaged at the end of each code's step
EYE_RUN = 45e-9
EYE_BEGIN = START + 3 * WORD

# From power-up at an end code the ring pulls into lock slowly, as it sits near its lock edge: at tt, code 56 on
# the ring with the DAC on its own bias diode, rx_clk200 was still 60 ps from its final phase at 40 ns and within
# 15 ps from 60 ns.
LOCK = 60e-9
LANE_STOP = LOCK + 32 * WORD + UI + 0.1e-9  # 32 rx_clk200 rises, 256 bits, at any phase of rx_clk200
MINIMUM_BITS = 254
WANDER_LIMIT = 0.1 * UI  # rx_clk200 phase, peak to peak over the compared words

PAD_CORE_PORT = 1  # pad_esd: pad core vdd vss
PHASE_LOAD = 30e-15  # slicer clock pin, retimer clock buffer and wire on each phase in the scan

# Slicer probes in the lane, ck0 to ck270 in slicer order
PHASES = ("ck0", "ck90", "ck180", "ck270")
CLOCK_PAD = ("v(clock_far)", "v(vref)")
PINS = [f"v(xlane.xreceive.{name})" for name in PHASES]
OUTPUTS = [(f"v(xlane.xreceive.xslicer{index}.outn)", f"v(xlane.xreceive.xslicer{index}.outp)")
           for index in range(len(PHASES))]


def bench_module(name):
    specification = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


model_bench = bench_module("model")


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


# DECKS


# DETUNE SCAN

def scan_codes():
    """Code schedule: the first code also covers start-up and lock."""
    schedule = []
    begin = 0.0
    for index, code in enumerate(SCAN_CODES):
        length = SCAN_STEP + (SCAN_LOCK if index == 0 else 0.0)
        schedule.append((code, begin, begin + length))
        begin += length
    return schedule


def code_sources(schedule, band):
    """Band pins static, code pins stepped by PWL through 1 kohm."""
    lines = static_pins({f"band{bit}": band >> bit & 1 for bit in range(7)}, "pin_")
    for bit in range(6):
        changes = [(begin, code >> bit & 1) for code, begin, _ in schedule[1:]]
        lines.append(f"vcode{bit} code{bit}_source 0 {pwl(changes, schedule[0][0] >> bit & 1)}")
        lines.append(f"rcode{bit} code{bit}_source code{bit} 1k")
    return lines


def sampling_phases(folder, band, capacitance):
    """ck0 phase of a ring on the bus end, modulo one UI after the transmit grid, for each scanned code."""
    schedule = scan_codes()
    stop = schedule[-1][2]
    body = [*clock_sources(), *bias_sources(), *clock_lane("clock_vdd", capacitance),
            "* RING AT THE BUS END",
            "vdata_vdd data_vdd 0 {vdd}",
            *code_sources(schedule, band), *static_pins({"inject_enable": 1}, "pin_"),
            f"xring {bus_end('p')} {bus_end('n')} inject_enable ibias band0 band1 band2 band3 band4 band5 band6 "
            "code0 code1 code2 code3 code4 code5 ck0_ring ck90_ring ck180_ring ck270_ring data_vdd 0 ring",
            *[f"cphase{angle} ck{angle}_ring 0 {PHASE_LOAD:.3e}" for angle in (0, 90, 180, 270)]]
    control = ["save v(ck0_ring)", f"tran 5p {stop:.4e} 0 20p", *write_control("scan.txt", ["v(ck0_ring)"]),
               *ngspice.STATISTICS]
    ngspice.run(deck("lane detune scan", body, control), folder, "scan")
    table = ngspice.read_table(Path(folder) / "scan.txt", ["time", "v(ck0_ring)"])
    edges = measure.crossings(table["time"], table["v(ck0_ring)"], ngspice.supply_vdd() / 2, +1)
    phases = {}
    for code, _, end in schedule:
        chosen = edges[(edges > end - SCAN_AVERAGE) & (edges <= end)]
        if chosen.size >= 3 and numpy.all(numpy.abs(numpy.diff(chosen) - PERIOD) < 0.02 * PERIOD):
            phases[code] = ring.circular_mean(chosen - START, UI)
    if not phases:
        raise MeasurementError("the ring locked at none of the scanned codes")
    return phases


def circular_distance(first, second, period):
    difference = (first - second) % period
    return min(difference, period - difference)


def eye_centre(folder):
    """Eye centre at the slicer input and the launch phase at the transmit pad, both after the transmit grid."""
    words = prbs_words(int(EYE_RUN / WORD) + 1, SEEDS["victim"])
    body = [*clock_sources(), *data_sources(words), *bias_sources(),
            "* DATA PATH",
            "vdata_vdd data_vdd 0 {vdd}",
            "xtransmit d0 d1 d2 d3 d4 d5 d6 d7 clk200 ck0 ck90 ck180 ck270 tx_pad data_vdd 0 tx_lane",
            "xchannel quiet_a tx_pad quiet_b_near quiet_a_far rx_pad quiet_b 0 channel_coupled",
            "rquiet_a quiet_a 0 50", "rquiet_b quiet_b 0 50",
            pad_esd("pad_a_far", "quiet_a_far", "data_vdd"),
            pad_esd("pad_b_near", "quiet_b_near", "data_vdd"),
            "xpad rx_pad slicer_in data_vdd 0 pad_esd",
            *[f"xslicer{index} slicer_in vref 0 q{index} data_vdd 0 slicer" for index in range(4)]]
    control = ["save v(slicer_in) v(tx_pad)", f"tran 5p {EYE_RUN:.4e} 0 20p",
               *write_control("eye_centre.txt", ["v(slicer_in)", "v(tx_pad)"]), *ngspice.STATISTICS]
    ngspice.run(deck("lane eye centre", body, control), folder, "eye_centre")
    table = ngspice.read_table(Path(folder) / "eye_centre.txt", ["time", "v(slicer_in)", "v(tx_pad)"])
    level = ngspice.supply_vdd() / 2
    received = measure.eye(table["time"], table["v(slicer_in)"], level, EYE_BEGIN, EYE_RUN, reference=START)
    launched = measure.eye(table["time"], table["v(tx_pad)"], level, EYE_BEGIN, EYE_RUN, reference=START)
    return received.centre, (launched.centre - UI / 2) % UI


def choose_code(phases, centre):
    return min(phases, key=lambda code: (circular_distance(phases[code], centre, UI), abs(code - MID_CODE)))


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
                                                      *CLOCK_PAD, *PINS, *[name for pair in OUTPUTS for name in pair]]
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


def timing_margin(times, slicer_input, pins, vdd, start, stop):
    """Timing margin of the transistor lane by the model's own rule, the slicer input's mid-supply crossings
    against the rises of each slicer's clock pin from start to stop."""
    if len(pins) != len(PHASES):
        raise MeasurementError(f"{len(pins)} slicer clock pins given, not {len(PHASES)}")
    return margin.waveform_margin(times, slicer_input, vdd / 2, slicer_edges(times, pins, vdd, start, stop), UI)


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


def scanned_ui(phases, code):
    """Scanned ck0 phase of code against the mid code's in UI, unwrapped over the scanned codes between them, each
    step taken within half a UI. The scan reads phases modulo a UI, and the deskew range spans close to 2 UI."""
    if MID_CODE not in phases or code not in phases:
        raise MeasurementError(f"the scan has no locked phase at code {MID_CODE} or {code}")
    step = 1 if code > MID_CODE else -1
    path = [scanned for scanned in SCAN_CODES if step * MID_CODE <= step * scanned <= step * code]
    path = sorted(path, key=lambda scanned: step * scanned)
    missing = [scanned for scanned in path if scanned not in phases]
    if missing:
        raise MeasurementError(f"the scan did not lock at code {missing[0]}, between code {MID_CODE} and {code}")
    moved = sum(math.remainder(phases[after] - phases[before], UI) for before, after in zip(path, path[1:]))
    return moved / UI


def expected_decisions(phases, code):
    """Pad to decision delay of each slicer at code by the model bench's rule: its guess at the mid code, moved by
    the scanned phase of code."""
    return [model_bench.CLOCK_DELAY_GUESS_S + (tap + scanned_ui(phases, code)) * UI for tap in range(len(PHASES))]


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
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", f"corner of {ngspice.header().name}")
    vdd = ngspice.supply_vdd()

    # band and detune codes
    band, free_running = ring.band_code(folder)
    capacitance = ring_input_capacitance(folder, band, MID_CODE, "lane")
    phases = sampling_phases(folder, band, capacitance)
    centre, launch = eye_centre(folder)
    code = choose_code(phases, centre)
    print(f"band_code = {band}")
    print(f"free_running_mhz = {free_running:.2f}")
    print(f"inject_capacitance_ff = {capacitance * 1e15:.2f}")
    for scanned in SCAN_CODES:
        if scanned in phases:
            print(f"ck0_phase_code{scanned}_ps = {phases[scanned] * 1e12:.1f}")
        else:
            print(f"note: the ring was not locked at the end of detune code {scanned}")
    print(f"eye_centre_ps = {centre * 1e12:.1f}")
    print(f"detune_code = {code}")
    print("note: band and detune codes are provisional, from this bench's own scan, until the logic's training exists")

    # whole lane
    text, words, vectors = lane_deck(band, code, capacitance, launch)
    before = cpu_seconds()
    log = ngspice.run(text, folder, "lane", minutes=60)
    lane_cpu = cpu_seconds() - before
    steps = time_points(log)
    table = ngspice.read_table(folder / "lane.txt", ["time", *vectors])
    figures = analyse(table, words, vdd, vectors[9])
    for name in ("prbs7_errors", "prbs7_bits", "latency_bits"):
        print(f"{name} = {figures[name]}")
    print(f"eye_width_ui = {figures['eye_width_ui']:.3f}")
    print(f"energy_pj_per_bit = {figures['energy_pj_per_bit']:.3f}")
    print(f"rx_clk200_wander_ps = {figures['clock_wander'] * 1e12:.1f}")
    print(f"rx_clk200_drift_ps = {figures['clock_drift'] * 1e12:.1f}")

    # timing margin and sampling instants
    # Clock edges stop a word before the window's end so that each one has a crossing after it (PRBS7 runs are
    # at most 7 bits), and pad rises two words before it so that each one's decisions lie within the run.
    begin, end = figures["window"]
    pins = [table[name] for name in PINS]
    timing = timing_margin(table["time"], table[vectors[9]], pins, vdd, begin, end - WORD)
    for side, seconds, ui in (("left", timing.early_s, timing.early_ui), ("right", timing.late_s, timing.late_ui),
                              (None, timing.smallest_s, timing.smallest_ui)):
        name = f"margin_{side}" if side else "margin"
        print(f"{name}_ps = {seconds * 1e12:.1f}")
        print(f"{name}_ui = {ui:.4f}")
    print(f"note: {PHASES[timing.early_slicer]} sets the left margin and {PHASES[timing.late_slicer]} the right")
    pad = table[CLOCK_PAD[0]] - table[CLOCK_PAD[1]]
    outputs = [(table[negative], table[positive]) for negative, positive in OUTPUTS]
    instants = sampling_instants(table["time"], pad, pins, outputs, vdd, begin, end - 2 * WORD,
                                 expected_decisions(phases, code))
    for name, ((pin, pin_spread), (decision, decision_spread), (one, _), (zero, _)) in zip(PHASES, instants):
        print(f"pad_to_pin_{name}_ps = {pin * 1e12:.1f}")
        print(f"pad_to_pin_{name}_spread_ps = {pin_spread * 1e12:.1f}")
        print(f"pad_to_decision_{name}_ps = {decision * 1e12:.1f}")
        print(f"pad_to_decision_{name}_spread_ps = {decision_spread * 1e12:.1f}")
        print(f"pad_to_decision_one_{name}_ps = {one * 1e12:.1f}")
        print(f"pad_to_decision_zero_{name}_ps = {zero * 1e12:.1f}")

    print(f"simulated_ns = {sum(found['simulated_s'] for found in ngspice.transients(folder).values()) * 1e9:.1f}")
    print(f"lane_cpu_s = {lane_cpu:.1f}")
    print(f"lane_accepted_points = {steps['accepted']}")
    print(f"lane_rejected_points = {steps['rejected']}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")

    # The figures stand without the plot, so a missing matplotlib is a note, not a failure.
    try:
        eye_plot(folder / "eye.png", table["time"], table[vectors[9]], figures["window"], vdd,
                 f"{corner} schematic, ngspice transient")
    except ImportError:
        print("note: eye.png not written because matplotlib is not installed")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError, ImportError, OSError) as error:
        print(f"lane bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
