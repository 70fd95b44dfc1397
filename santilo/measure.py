"""Bit comparison, eye width and energy from lane waveforms."""

import math
from typing import NamedTuple

import numpy

UI = 625e-12


class MeasurementError(ValueError):
    pass


class Comparison(NamedTuple):
    errors: int
    bits: int
    latency: int


class Eye(NamedTuple):
    width_ui: float
    centre: float  # seconds after the reference, modulo one UI
    crossings: int


# INPUT CHECKS

def _samples(name, values, minimum=1):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{name} needs at least {minimum} values, got shape {array.shape}")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def _bits(name, values, minimum=1):
    array = _samples(name, values, minimum)
    if not numpy.all((array == 0) | (array == 1)):
        raise MeasurementError(f"{name} holds values other than 0 and 1")
    return array.astype(numpy.int8)


def _waveform(times, values):
    times = _samples("times", times, 2)
    values = _samples("values", values, 2)
    if times.size != values.size:
        raise MeasurementError(f"{times.size} times against {values.size} values")
    if numpy.any(numpy.diff(times) < 0):
        raise MeasurementError("times run backwards")
    return times, values


# PRBS7

def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1 from a non-zero 7-bit state, the new feedback bit being the output."""
    if not isinstance(seed, int) or not 0 < seed < 128:
        raise MeasurementError(f"PRBS7 seed {seed!r} is not a non-zero 7-bit state")
    if not isinstance(count, int) or count < 0:
        raise MeasurementError(f"PRBS7 length {count!r} is not a count")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


# BIT COMPARISON

def compare(sent, received, first=0, minimum_bits=127):
    """Errors of received against sent at the best latency, where received[k] is stream bit first + k
    and stream bit j is taken as sent[j - latency]."""
    sent = _bits("sent bits", sent)
    received = _bits("received bits", received)
    count = received.size
    if count < minimum_bits:
        raise MeasurementError(f"{count} bits compared, fewer than {minimum_bits}")
    if not isinstance(first, (int, numpy.integer)) or first < 0:
        raise MeasurementError(f"first stream index {first!r} is not a count")

    # latencies that keep the whole window inside the sent stream
    lowest = max(0, first + count - sent.size)
    if first < lowest + 1:
        raise MeasurementError("the sent stream leaves fewer than two latencies to choose from")
    windows = numpy.lib.stride_tricks.sliding_window_view(sent, count)
    starts = numpy.arange(first - lowest, -1, -1)  # latency lowest, lowest + 1, ... first
    errors = numpy.count_nonzero(windows[starts] != received, axis=1)

    best = int(numpy.argmin(errors))
    # A latency whose sent window equals the best one (a PRBS period away) is the same answer, not a rival.
    rivals = numpy.any(windows[starts] != windows[starts[best]], axis=1)
    if not numpy.any(rivals):
        raise MeasurementError("every latency compares the same sent bits")
    runner_up = int(errors[rivals].min())
    if runner_up - errors[best] < count / 4:
        raise MeasurementError(f"best latency has {errors[best]} errors against {runner_up} at the next, "
                               f"so no latency is clearly right")
    return Comparison(int(errors[best]), count, lowest + best)


# CROSSINGS AND EYE

def crossings(times, values, level, direction=0):
    """Times where values cross level by linear interpolation; direction +1 rising, -1 falling, 0 both."""
    times, values = _waveform(times, values)
    if not math.isfinite(level):
        raise MeasurementError("crossing level is not finite")
    offset = values - level
    before, after = offset[:-1], offset[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before >= 0) & (after < 0)
    chosen = {1: rising, -1: falling, 0: rising | falling}[direction]
    index = numpy.flatnonzero(chosen)
    fraction = -before[index] / (after[index] - before[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def eye(times, values, level, start, stop, ui=UI, reference=0.0, minimum_crossings=16):
    """Eye width in UI and eye centre from the spread of level crossings folded on the UI grid."""
    if not start < stop:
        raise MeasurementError(f"empty eye window {start} to {stop}")
    edges = crossings(times, values, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < minimum_crossings:
        raise MeasurementError(f"{edges.size} crossings in the eye window, fewer than {minimum_crossings}")

    angles = 2 * math.pi * numpy.mod((edges - reference) / ui, 1.0)
    mean = math.atan2(numpy.sin(angles).sum(), numpy.cos(angles).sum())
    deviation = numpy.angle(numpy.exp(1j * (angles - mean)))
    spread = (deviation.max() - deviation.min()) / (2 * math.pi)
    centre = numpy.mod(mean / (2 * math.pi) + 0.5, 1.0) * ui
    return Eye(1.0 - spread, float(centre), int(edges.size))


# ENERGY

def charge(times, current, start, stop):
    """Integral of current from start to stop, interpolating the ends."""
    times, current = _waveform(times, current)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"window {start} to {stop} is not inside {times[0]} to {times[-1]}")
    inside = (times > start) & (times < stop)
    grid = numpy.concatenate(([start], times[inside], [stop]))
    values = numpy.concatenate((numpy.interp([start], times, current), current[inside],
                                numpy.interp([stop], times, current)))
    return float(numpy.sum(numpy.diff(grid) * (values[:-1] + values[1:]) / 2))


def energy_pj_per_bit(times, data_current, clock_current, start, stop, bits, vdd, ibias, clock_share=1 / 16):
    """Energy per bit in pJ; currents are those drawn from the data lane's and clock lane's supplies."""
    if not bits > 0:
        raise MeasurementError(f"{bits} bits in the energy window")
    if not (vdd > 0 and ibias >= 0):
        raise MeasurementError(f"vdd {vdd} or ibias {ibias} out of range")
    data_charge = charge(times, data_current, start, stop)
    clock_charge = charge(times, clock_current, start, stop)
    if data_charge <= 0 or clock_charge < 0:
        raise MeasurementError(f"supply charges {data_charge} and {clock_charge} C are not drawn from the supplies")
    energy = vdd * (data_charge + clock_share * clock_charge) + ibias * vdd * (stop - start)
    return energy / bits * 1e12
