"""Output impedance, launched edges and delays of the SST driver."""

import math
from typing import NamedTuple

import numpy

from santilo.measure import MeasurementError, _waveform, crossings


class Step(NamedTuple):
    middle: float  # time of the 50 % point
    transition: float  # 20-80 % time
    start: float
    top: float


def chord_impedance(light, heavy, rail):
    """Output impedance from the pad voltage under two loads tied to the same rail, each given as
    (load ohms, pad volts); the pad must sag towards the rail as the load gets heavier."""
    try:
        (light_load, light_pad), (heavy_load, heavy_pad) = light, heavy
        values = [float(value) for value in (light_load, light_pad, heavy_load, heavy_pad, rail)]
    except (TypeError, ValueError):
        raise MeasurementError(f"loads {light!r} and {heavy!r} are not (ohms, volts) pairs") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a load, pad voltage or rail is not finite")
    light_load, light_pad, heavy_load, heavy_pad, rail = values
    if not 0 < heavy_load < light_load:
        raise MeasurementError(f"heavy load {heavy_load} ohm is not below light load {light_load} ohm")
    light_current = (light_pad - rail) / light_load
    heavy_current = (heavy_pad - rail) / heavy_load
    if heavy_current == light_current:
        raise MeasurementError("both loads draw the same current, so the pad is not driven")
    impedance = -(heavy_pad - light_pad) / (heavy_current - light_current)
    if not impedance > 0:
        raise MeasurementError(f"pad moved away from the rail under the heavier load ({light_pad:.4f} V to "
                               f"{heavy_pad:.4f} V), so the driver is not driving that state")
    return impedance


def launched_steps(times, values, vdd, direction, before, after, start=0.0):
    """Steps the driver launches into an unterminated line, one for each pad crossing of a quarter swing from
    the rail it leaves. The step runs from the pad level `before` the crossing to its level `after` it, which
    must fall inside the line's round trip so that the reflection is not part of the step."""
    times, values = _waveform(times, values)
    if direction not in (1, -1):
        raise MeasurementError(f"direction {direction!r} is neither +1 nor -1")
    if not (vdd > 0 and 0 < before and 0 < after):
        raise MeasurementError(f"vdd {vdd}, before {before} or after {after} is not positive")
    level = vdd / 4 if direction > 0 else 3 * vdd / 4
    steps = []
    for quarter in crossings(times, values, level, direction):
        if quarter - before < max(start, times[0]) or quarter + after > times[-1]:
            continue
        low, high = numpy.interp([quarter - before, quarter + after], times, values)
        height = (high - low) * direction
        if not 0.3 * vdd < height < 0.8 * vdd:
            raise MeasurementError(f"step of {height:.3f} V at {quarter * 1e9:.3f} ns is not a wave launched "
                                   f"into a line from a matched source ({vdd:.2f} V supply)")
        inside = (times >= quarter - before) & (times <= quarter + after)
        window_times, window_values = times[inside], values[inside]
        points = {}
        for fraction in (0.2, 0.5, 0.8):
            found = crossings(window_times, window_values, low + fraction * (high - low), direction)
            if found.size == 0:
                raise MeasurementError(f"step at {quarter * 1e9:.3f} ns never crosses {fraction:.0%}")
            points[fraction] = found
        # the last 20 % crossing before the first 80 % crossing bounds a step that wobbles on its way up
        rise_end = points[0.8][0]
        rise_start = points[0.2][points[0.2] <= rise_end]
        if rise_start.size == 0:
            raise MeasurementError(f"step at {quarter * 1e9:.3f} ns reaches 80 % before 20 %")
        steps.append(Step(float(points[0.5][0]), float(rise_end - rise_start[-1]), float(low), float(high)))
    if not steps:
        raise MeasurementError(f"the pad launches no {'rising' if direction > 0 else 'falling'} step after "
                               f"{start * 1e9:.3f} ns")
    return steps


def delays(times, values, vdd, direction, steps):
    """Delay from the driver input's mid-supply crossing to the 50 % point of each launched step."""
    edges = crossings(times, values, vdd / 2, direction)
    result = []
    for step in steps:
        earlier = edges[edges < step.middle]
        if earlier.size == 0:
            raise MeasurementError(f"no input edge precedes the step at {step.middle * 1e9:.3f} ns")
        result.append(step.middle - earlier[-1])
    return result


def worst(values, name):
    """Largest of a set of figures; an empty or non-finite set fails."""
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not numpy.all(numpy.isfinite(array)):
        raise MeasurementError(f"{name} has no finite values to choose from")
    return float(array.max())
