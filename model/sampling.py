"""Slicer sampling of a lane: sampling instants of the quarter phases and the bit each slicer decides."""

import math

from model.ring import UI_S

APERTURE_S = 22e-12  # slicer block bench, tt
CLOSURE_S = 30e-12  # at the slicer, 25 to 40 ps on the schematic
CLOCK_DELAY_S = 0.7e-9  # clock pad to slicer decision
TAPS = 4  # ck0, ck90, ck180, ck270


def sampling_instant_s(ring_edge_s, tap, clock_delay_s=CLOCK_DELAY_S, spacing_error_s=0.0):
    """Decision time of the slicer on tap (0 to 3 for ck0 to ck270) in the ring period that starts at ring_edge_s."""
    return ring_edge_s + tap * UI_S + clock_delay_s + spacing_error_s


def later_bit(sample_s, first_centre_s):
    """Index of the later bit at the bit boundary nearest sample_s, bit 0's eye centre at first_centre_s."""
    return math.floor((sample_s - first_centre_s) / UI_S) + 1


def crossing_shift_s(offset_s, rising):
    """Move of a crossing as a slicer sees it: a positive offset raises the threshold, so a rising edge reaches it
    later and a falling edge earlier."""
    return offset_s if rising else -offset_s


def sampled_bit(sample_s, crossing_s, before, after, random, aperture_s=APERTURE_S, offset_s=0.0):
    """Bit a slicer decides at sample_s near the crossing from bit before to bit after.

    A sample within half the aperture of the crossing is a coin toss from random.
    """
    if before == after:
        return before
    crossing_s += crossing_shift_s(offset_s, after > before)
    if abs(sample_s - crossing_s) < aperture_s / 2:
        return 1 if random.random() < 0.5 else 0
    return before if sample_s < crossing_s else after


class UniformClosure:
    """Crossings of the data at the slicer: each transition drawn once, uniform over the closure about its bit
    boundary. The channel's own response replaces this object when it is characterised; it takes the boundary
    time and the bits on both sides."""

    def __init__(self, closure_s=CLOSURE_S):
        if closure_s < 0:
            raise ValueError("the closure can't be negative")
        self.closure_s = closure_s

    def crossing_s(self, boundary_s, before, after, random):
        return boundary_s + (random.random() - 0.5) * self.closure_s
