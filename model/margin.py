"""Timing margin at the slicers and eye width at the slicer input, as the lane testbench measures them."""

import math
import resource
import sys
from typing import NamedTuple

import numpy

from model import channel
from model.lane import WORD_S
from model.ring import UI_S
from model.sampling import TAPS, crossing_shift_s
from santilo import measure
from santilo.measure import MeasurementError

SEEDS = {"victim": 0x7F, "aggressor_a": 0x35, "aggressor_b": 0x5A}  # the lane testbench's PRBS7 seeds
SETTLING_BITS = 32
COMPARED_BITS = 256
RUN_BITS = 16  # beyond the sampled bits, to find the crossings that bound a run


class Margin(NamedTuple):
    early_s: float  # latest crossing before a clock edge to the edge
    late_s: float  # edge to the earliest crossing after it
    smallest_s: float
    early_slicer: int
    late_slicer: int
    early_ui: float
    late_ui: float
    smallest_ui: float


def _sorted_times(name, values):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not numpy.all(numpy.isfinite(array)):
        raise MeasurementError(f"{name} must be a non-empty list of finite times")
    if numpy.any(numpy.diff(array) < 0):
        raise MeasurementError(f"{name} run backwards")
    return array


def slicer_margin(crossings, edges):
    """Smallest time from the latest crossing before each edge to the edge, and from the edge to the earliest
    crossing after it. Every edge must have a crossing on both sides."""
    crossings = _sorted_times("crossings", crossings)
    edges = _sorted_times("clock edges", edges)
    after = numpy.searchsorted(crossings, edges, side="right")
    if after[0] == 0 or after[-1] == crossings.size:
        raise MeasurementError("a clock edge has no crossing before or after it, so its margin is unknown")
    early = edges - crossings[after - 1]
    late = crossings[after] - edges
    return float(early.min()), float(late.min())


def timing_margin(crossings, slicer_edges, ui_s=UI_S):
    """Timing margin over the four slicers, each side and the smaller of the two, with the slicer that sets it.
    crossings is one list for every slicer, or four lists where slicer offsets move them."""
    if len(slicer_edges) != TAPS:
        raise MeasurementError(f"{len(slicer_edges)} slicers given, not {TAPS}")
    if len(crossings) == TAPS and all(numpy.ndim(item) == 1 for item in crossings):
        sides = [slicer_margin(own, edges) for own, edges in zip(crossings, slicer_edges)]
    else:
        sides = [slicer_margin(crossings, edges) for edges in slicer_edges]
    early_slicer = min(range(TAPS), key=lambda slicer: sides[slicer][0])
    late_slicer = min(range(TAPS), key=lambda slicer: sides[slicer][1])
    early, late = sides[early_slicer][0], sides[late_slicer][1]
    smallest = min(early, late)
    return Margin(early, late, smallest, early_slicer, late_slicer, early / ui_s, late / ui_s, smallest / ui_s)


def waveform_margin(time, values, level, slicer_edges, ui_s=UI_S):
    """Timing margin of a waveform's level crossings against the four slicers' clock edges."""
    return timing_margin(measure.crossings(time, values, level), slicer_edges, ui_s)


def quarter_rate_edges(first_s, count, ui_s=UI_S, spacing_errors_s=(0.0,) * TAPS):
    """Clock edges of the four slicers: slicer j at first_s + (4 n + j) UI plus its spacing error."""
    if len(spacing_errors_s) != TAPS:
        raise MeasurementError(f"{len(spacing_errors_s)} spacing errors given, not {TAPS}")
    return [first_s + (TAPS * numpy.arange(count) + slicer) * ui_s + spacing_errors_s[slicer]
            for slicer in range(TAPS)]


def lane_timing(lane, words, first_cycle, last_cycle):
    """Sampling instants of a lane model's four slicers (a list a slicer) over ring periods first_cycle to
    last_cycle, and its data crossings (by the index of the later bit) from well before the first to well after
    the last, within the words (lists of 8 bits, one a clk200 period from time 0) sent to the fresh lane.

    The words are sent as the periods need them and the crossings drawn as they go, because the lane keeps only
    the last few thousand bits.
    """
    edges = [[] for _ in range(TAPS)]
    crossings = {}
    sent, next_index = 0, None
    for cycle in range(first_cycle, last_cycle + 1):
        ring_edge = lane.ring_edge_s(cycle)
        samples = [ring_edge + delay for delay in lane.tap_delays_s]
        for tap in range(TAPS):
            edges[tap].append(samples[tap])

        # every transition from well before the first sample to well after the last, within the bits sent, so
        # that a run of equal bits at either end still finds its crossing
        wanted = math.ceil((samples[-1] - lane.data_start_s) / UI_S) + RUN_BITS
        while sent < len(words) and (sent == 0 or lane.line_first + len(lane.line) <= wanted):
            lane.send(sent * WORD_S, words[sent])
            sent += 1
        if next_index is None:
            next_index = math.floor((samples[0] - lane.data_start_s) / UI_S) - RUN_BITS
        highest = min(wanted, lane.line_first + len(lane.line) - 1)
        for index in range(next_index, highest + 1):
            before, after = lane.bit(index - 1), lane.bit(index)
            if before != after:
                crossings[index] = lane.data_crossing_s(index, before, after)
        next_index = max(next_index, highest + 1)
    return edges, crossings


def lane_margin(lane, words, first_cycle, last_cycle):
    """Timing margin of a lane model's four slicers at its own sampling instants over ring periods first_cycle
    to last_cycle (lane_timing). Each slicer sees the lane's crossings moved by its own offset."""
    edges, crossings = lane_timing(lane, words, first_cycle, last_cycle)
    return slicer_timing_margin(lane, edges, crossings)


def slicer_timing_margin(lane, edges, crossings):
    """Timing margin of lane_timing's sampling instants and crossings, each slicer with the lane's offset."""
    shifted = [[] for _ in range(TAPS)]
    for index, crossing in crossings.items():
        rising = lane.bit(index) > lane.bit(index - 1)
        for tap in range(TAPS):
            shifted[tap].append(crossing + crossing_shift_s(lane.offsets_s[tap], rising))
    return timing_margin([sorted(own) for own in shifted], edges)


def eye_width_ui(time, values, level, start, stop, reference=0.0, ui_s=UI_S):
    """Eye width at the slicer input by the lane testbench's rule: one UI less the spread of the level crossings
    folded on the UI grid."""
    return measure.eye(time, values, level, start, stop, ui=ui_s, reference=reference)


# LANE FIGURES


def lane_figures(responses, vdd, jitter_rms_s=0.0, duty_s=0.0, aggressors=True, seed=1, ui_s=UI_S):
    """Eye width and timing margin at the slicer input over the lane testbench's 256 PRBS7 bits, the slicers
    clocked at the eye centre."""
    count = SETTLING_BITS + COMPARED_BITS + 1
    victim, first, second = (numpy.array(measure.prbs7(count, SEEDS[name]))
                             for name in ("victim", "aggressor_a", "aggressor_b"))
    time = numpy.arange(0.0, count * ui_s, channel.STEP_S)
    values = channel.slicer_input(time, victim, responses, vdd, *((first, second) if aggressors else (None, None)),
                                  jitter_rms_s=jitter_rms_s, duty_s=duty_s, seed=seed, ui_s=ui_s)
    start, stop = SETTLING_BITS * ui_s, (count - 1) * ui_s
    eye = eye_width_ui(time, values, vdd / 2, start, stop, ui_s=ui_s)
    first_edge = start + (eye.centre - start) % ui_s + ui_s
    edges = quarter_rate_edges(first_edge, COMPARED_BITS // TAPS - 1, ui_s)
    return eye, waveform_margin(time, values, vdd / 2, edges, ui_s)


if __name__ == "__main__":
    # driver bench 20-80 % edges and supplies of run 13
    corners = {"tt_025C_1v80": (47.0e-12, 1.80), "ss_105C_1v71": (57.4e-12, 1.71), "ff_n40C_1v89": (38.3e-12, 1.89)}
    jitter = float(sys.argv[1]) if len(sys.argv) > 1 else 0.0
    for corner, (edge, vdd) in corners.items():
        before = resource.getrusage(resource.RUSAGE_SELF).ru_utime
        responses = channel.step_responses(edge)
        eye, result = lane_figures(responses, vdd, jitter_rms_s=jitter)
        alone, _ = lane_figures(responses, vdd, jitter_rms_s=jitter, aggressors=False)
        cpu = resource.getrusage(resource.RUSAGE_SELF).ru_utime - before
        print(f"{corner} edge {edge * 1e12:.1f} ps jitter {jitter * 1e12:.1f} ps rms: eye {eye.width_ui:.4f} UI "
              f"({alone.width_ui:.4f} without aggressors), margin early {result.early_ui:.4f} late "
              f"{result.late_ui:.4f} smallest {result.smallest_ui:.4f} UI, cpu {cpu:.2f} s")
