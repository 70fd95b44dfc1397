"""Quarter-phase spacing, locked phase and duty of the injected clock from transient waveforms."""

import math
from typing import NamedTuple

import numpy

from santilo.measure import UI, MeasurementError, crossings

PHASES = ("ck0", "ck90", "ck180", "ck270")
SPACINGS = ("ck0_ck90", "ck90_ck180", "ck180_ck270", "ck270_ck0")
LOCK_TOLERANCE = 20e-12  # lag scatter over a window that still counts as locked


class Worst(NamedTuple):
    error: float  # seconds
    code: int
    spacing: str


class DeskewRange(NamedTuple):
    early: int  # locked code nearest -0.5 UI
    late: int  # locked code nearest +0.5 UI
    codes: list


# EDGES

def rising_edges(times, values, level, start, stop):
    """Rising crossings of level between start and stop."""
    if not start < stop:
        raise MeasurementError(f"empty window {start} to {stop}")
    edges = crossings(times, values, level, +1)
    return edges[(edges >= start) & (edges <= stop)]


def _edges(name, values, minimum=2):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} edges are not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} edges, fewer than {minimum}")
    if not numpy.all(numpy.isfinite(array)) or numpy.any(numpy.diff(array) <= 0):
        raise MeasurementError(f"{name} edges are not finite and rising in time")
    return array


def _period(period):
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise MeasurementError(f"clock period {period!r} is not a positive time")
    return float(period)


def lags(reference, edges, period):
    """Delay from each reference edge to the next edge of the other signal; reference edges after the last edge
    of the other signal are left out, and a gap of a period or more fails."""
    reference = _edges("reference", reference)
    edges = _edges("signal", edges, 1)
    period = _period(period)
    index = numpy.searchsorted(edges, reference, side="right")
    inside = index < edges.size
    delays = edges[index[inside]] - reference[inside]
    if delays.size < 1:
        raise MeasurementError("no edge follows the reference")
    if numpy.any(delays >= period):
        raise MeasurementError("an edge is missing: a reference edge has none within a period")
    return delays


# SPACING

def spacings(edges, period):
    """Mean spacings ck0 to ck90, ck90 to ck180, ck180 to ck270 and ck270 to the next ck0 from the rising edges of
    the four phases (a list in that order) over one window."""
    if len(edges) != 4:
        raise MeasurementError(f"{len(edges)} phases given, four needed")
    period = _period(period)
    values = []
    for index in range(4):
        first = _edges(PHASES[index], edges[index])
        second = _edges(PHASES[(index + 1) % 4], edges[(index + 1) % 4])
        if abs(float(numpy.mean(numpy.diff(first))) - period) > 0.05 * period:
            raise MeasurementError(f"{PHASES[index]} does not repeat at the clock period")
        values.append(float(numpy.mean(lags(first, second, period))))
    return values


def spacing_error(values, period):
    """Largest deviation of the four spacings from a quarter period."""
    period = _period(period)
    try:
        values = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("spacings are not numeric") from None
    if values.shape != (4,) or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError(f"four finite spacings are needed, got {values.tolist()}")
    return float(numpy.max(numpy.abs(values - period / 4)))


def worst_spacing(table, period):
    """The largest spacing error over codes, with its code and spacing name; table maps code to four spacings."""
    if not table:
        raise MeasurementError("no code has spacings")
    period = _period(period)
    worst = None
    for code in sorted(table):
        spacing_error(table[code], period)
        for name, value in zip(SPACINGS, table[code]):
            error = abs(value - period / 4)
            if worst is None or error > worst.error:
                worst = Worst(float(error), int(code), name)
    return worst


def paired_spacings(edges, period):
    """Mean spacings from the j-th rising edge of each phase to the j-th of the next, each taken modulo the period,
    over four lists of equally many edges (ck0, ck90, ck180, ck270 in that order)."""
    if len(edges) != 4:
        raise MeasurementError(f"{len(edges)} phases given, four needed")
    period = _period(period)
    arrays = [_edges(name, values, 1) for name, values in zip(PHASES, edges)]
    if len({array.size for array in arrays}) != 1:
        raise MeasurementError(f"the phases have {[array.size for array in arrays]} edges, not equally many")
    return [float(numpy.mean((arrays[(index + 1) % 4] - arrays[index]) % period)) for index in range(4)]


def settled(earlier, later, tolerance):
    """True when no spacing moved by tolerance or more from the earlier window to the later one."""
    changes = []
    for name, values in (("earlier", earlier), ("later", later)):
        try:
            array = numpy.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise MeasurementError(f"{name} spacings are not numeric") from None
        if array.shape != (4,) or not numpy.all(numpy.isfinite(array)):
            raise MeasurementError(f"four finite {name} spacings are needed, got {array.tolist()}")
        changes.append(array)
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise MeasurementError(f"settling tolerance {tolerance!r} is not a positive time")
    return bool(numpy.max(numpy.abs(changes[1] - changes[0])) < tolerance)


# LOCK AND PHASE

def locked(reference, edges, period, tolerance=LOCK_TOLERANCE):
    """True when the edges keep the reference's mean period within a quarter of tolerance and their lag moves by
    less than tolerance."""
    reference = _edges("reference", reference, 3)
    edges = _edges("signal", edges, 3)
    period = _period(period)
    if abs(float(numpy.mean(numpy.diff(edges))) - float(numpy.mean(numpy.diff(reference)))) > tolerance / 4:
        return False
    try:
        delays = lags(reference, edges, period)
    except MeasurementError:
        return False
    delays = numpy.unwrap(2 * math.pi * delays / period) * period / (2 * math.pi)
    return bool(numpy.ptp(delays) < tolerance)


def lag(reference, edges, period):
    """Circular mean delay from the reference edges to the next edges, in [0, period)."""
    angles = 2 * math.pi * lags(reference, edges, _period(period)) / period
    mean = math.atan2(numpy.sin(angles).sum(), numpy.cos(angles).sum())
    return (mean / (2 * math.pi)) % 1.0 * period


def relative_ui(delay, mid_delay, period, ui=UI):
    """Phase of delay against mid_delay in UI, wrapped into half a period either side."""
    period = _period(period)
    if not all(math.isfinite(value) for value in (delay, mid_delay)):
        raise MeasurementError("delays must be finite")
    return math.remainder(delay - mid_delay, period) / ui


def deskew_range(phases, mid=32):
    """Locked codes from the one nearest -0.5 UI to the one nearest +0.5 UI; phases maps each locked code to its
    phase in UI against the mid code. A tie goes to the code nearer the mid code."""
    if mid not in phases:
        raise MeasurementError(f"the mid code {mid} is not among the locked codes")
    for code, value in phases.items():
        if not math.isfinite(value):
            raise MeasurementError(f"code {code} has no finite phase")

    def nearest(target):
        return min(phases, key=lambda code: (abs(phases[code] - target), abs(code - mid)))

    early, late = nearest(-0.5), nearest(0.5)
    low, high = sorted((early, late))
    return DeskewRange(early, late, sorted(code for code in phases if low <= code <= high))


def second_side(phases, minimum, mid=32):
    """Codes beyond the mid code that the second side must add to the deskew range; phases maps each locked
    code of the first side, the mid code among them, to its phase in UI."""
    return minimum - len(deskew_range(phases, mid).codes)


# DUTY

def duty(times, values, start, stop, level=0.0):
    """High time over period of a signal around level, averaged over the whole cycles between start and stop."""
    rising = crossings(times, values, level, +1)
    falling = crossings(times, values, level, -1)
    rising = rising[(rising >= start) & (rising <= stop)]
    falling = falling[(falling >= start) & (falling <= stop)]
    if rising.size < 3:
        raise MeasurementError(f"{rising.size} rising crossings in the duty window, fewer than 3")
    highs = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling crossings in the cycle from {begin:.4e} s")
        highs.append((inside[0] - begin) / (end - begin))
    return float(numpy.mean(highs))


def duty_error_pct(times, values, start, stop, level=0.0):
    return abs(duty(times, values, start, stop, level) - 0.5) * 100


# MISMATCH SPREAD

class Spread(NamedTuple):
    samples: int
    mean: float
    sigma: float
    worst: float


def spread(values, samples):
    """Mean, sample standard deviation and largest value of a figure over exactly the expected samples."""
    try:
        values = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("sample values are not numeric") from None
    if values.ndim != 1 or values.size != samples or samples < 2:
        raise MeasurementError(f"{values.size} sample values, {samples} expected")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("a sample value is not finite")
    return Spread(int(values.size), float(numpy.mean(values)), float(numpy.std(values, ddof=1)), float(values.max()))


def sample_values(path, row):
    """Values of one row's mismatch samples from a signoff values.csv."""
    import csv

    with open(path, newline="") as stream:
        return [float(line["value"]) for line in csv.DictReader(stream)
                if line["row"] == row and "sample" in line["where"]]


def main(arguments):
    """spread VALUES_CSV ROW SAMPLES OUTPUT: writes the spread of a mismatch row to a text file."""
    if len(arguments) != 4:
        raise SystemExit("usage: python -m santilo.phases VALUES_CSV ROW SAMPLES OUTPUT")
    path, row, samples, output = arguments
    result = spread(sample_values(path, row), int(samples))
    text = (f"{row} over {result.samples} mismatch samples, typical corner\n"
            f"mean = {result.mean:.2f} ps\nsigma = {result.sigma:.2f} ps\nworst = {result.worst:.2f} ps\n")
    with open(output, "w") as stream:
        stream.write(text)
    print(text, end="")


if __name__ == "__main__":
    import sys

    try:
        main(sys.argv[1:])
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        raise SystemExit(f"spread not written: {error}")
