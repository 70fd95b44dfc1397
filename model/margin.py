"""Timing margin at the slicers and eye width at the slicer input, as the lane testbench measures them."""

from typing import NamedTuple

import numpy

from model.ring import UI_S
from model.sampling import TAPS
from santilo import measure
from santilo.measure import MeasurementError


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
    """Timing margin over the four slicers, each side and the smaller of the two, with the slicer that sets it."""
    if len(slicer_edges) != TAPS:
        raise MeasurementError(f"{len(slicer_edges)} slicers given, not {TAPS}")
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


def eye_width_ui(time, values, level, start, stop, reference=0.0, ui_s=UI_S):
    """Eye width at the slicer input by the lane testbench's rule: one UI less the spread of the level crossings
    folded on the UI grid."""
    return measure.eye(time, values, level, start, stop, ui=ui_s, reference=reference)
