"""Quarter-phase spacing, locked phase and duty of the injected clock from transient waveforms."""

import math
import re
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


# SETTLING OF A STEPPED CODE

class Window(NamedTuple):
    lag: float  # ck0 after the bus edge, seconds
    scatter: float  # spread of that lag over the window's edges
    spacings: list


def wrapped(value, period):
    """value moved into half a period either side of zero."""
    return value - period * math.floor(value / period + 0.5)


def window_figures(bus, edges, period):
    """Lag, its scatter and the four paired spacings from the first rising edges of the bus and of each phase
    after one window start, all lists of equally many edges (four in the bench)."""
    period = _period(period)
    if len(edges) != 4:
        raise MeasurementError(f"{len(edges)} phases given, four needed")
    bus = _edges("bus", bus, 2)
    arrays = [_edges(name, values, 2) for name, values in zip(PHASES, edges)]
    if any(array.size != bus.size for array in arrays):
        raise MeasurementError("the bus and the phases have unequal edge counts")
    first = (arrays[0][0] - bus[0]) % period
    differences = [wrapped(arrays[0][index] - bus[index] - first, period) for index in range(1, bus.size)]
    low, high = min([0.0, *differences]), max([0.0, *differences])
    lag = first + sum(differences) / bus.size
    return Window(lag, high - low, paired_spacings(arrays, period))


class Verdict(NamedTuple):
    settled: bool
    slipped: bool
    drift: float
    change: float


class Settling:
    """Checks a held code once a period: settled once its lag and its four spacings stop moving over one span,
    slipped once its lag has travelled a whole UI or it has been held for the longest dwell.

    The history runs on across a code step, so the first comparisons after a step still see the code before."""

    def __init__(self, period, span_checks, minimum_dwell, longest_dwell, lock_tolerance, settled_lag,
                 settled_spacing, slip, travel_after):
        self.period = _period(period)
        self.history = [None] * span_checks
        self.minimum_dwell, self.longest_dwell = minimum_dwell, longest_dwell
        self.lock_tolerance, self.settled_lag, self.settled_spacing = lock_tolerance, settled_lag, settled_spacing
        self.slip, self.travel_after = slip, travel_after
        self.since, self.travel = 0.0, 0.0

    def start(self, time):
        self.since, self.travel = time, 0.0

    def check(self, time, window, judge_slips=True):
        """Verdict at time from the window measured then, or None when its edges could not be measured."""
        dwell = time - self.since
        previous, earlier = self.history[0], self.history[-1]
        self.history = [window] + self.history[:-1]
        drift = change = math.inf
        if window is not None:
            if previous is not None and dwell > self.travel_after - 1e-12:
                self.travel += wrapped(window.lag - previous.lag, self.period)
            if earlier is not None:
                drift = abs(wrapped(window.lag - earlier.lag, self.period))
                change = max(abs(now - then) for now, then in zip(window.spacings, earlier.spacings))
        settled = (window is not None and dwell > self.minimum_dwell - 1e-12
                   and window.scatter < self.lock_tolerance and drift < self.settled_lag
                   and change < self.settled_spacing)
        slipped = not settled and ((judge_slips and abs(self.travel) > self.slip)
                                   or dwell > self.longest_dwell)
        return Verdict(settled, slipped, drift, change)


# CODE PLANS

def _reach(phase):
    return math.inf if phase is None else abs(phase)


def _side_codes(taken, side, mid):
    return [code for code in taken if (code - mid) * side > 0]


def cautious_range(phases, mid=32, margin=0.01):
    """Codes of the deskew range while stepping: as deskew_range, but a code past half a UI is taken as the
    end only when it is nearer by more than margin, so that the range never counts a code that the recheck on
    the written table puts out of it. phases maps each code to its phase in UI, or None when unlocked."""
    locked = {code: value for code, value in phases.items() if value is not None}
    if mid not in locked:
        raise MeasurementError(f"the mid code {mid} is not among the locked codes")

    def nearest(target):
        return min(locked, key=lambda code: (abs(locked[code] - target) + (margin if abs(locked[code]) >= 0.5
                                                                            else 0.0), abs(code - mid)))

    low, high = sorted((nearest(-0.5), nearest(0.5)))
    return sorted(code for code in locked if low <= code <= high)


STEP_SPREAD = (0.8, 1.25)  # a step next to a measured one; the tables' steps near the ends stray about 15 % code to code


def _local_step(taken, side, code, slope=None, mid=32):
    """Phase step (UI a code) at code: the secant to the nearest other locked code within three codes on the side,
    else slope, else the secant to the nearest locked code on the side or the mid code."""
    others = [other for other in _side_codes(taken, side, mid) if other != code and taken[other] is not None]
    near = [other for other in others if abs(other - code) <= 3]
    if not near and slope:
        return slope
    other = min(near or others or [mid], key=lambda other: abs(other - code))
    reach = 0.0 if other == mid else abs(taken[other])
    return abs(abs(taken[code]) - reach) / abs(code - other)


def _could_be_nearer(reach, step, distance, outward):
    """Whether a code one step outward (or inward) of a code at reach could lie nearer half a UI than distance,
    its step anywhere in STEP_SPREAD of step."""
    sense = 1 if outward else -1
    low, high = sorted(reach + sense * step * factor for factor in STEP_SPREAD)
    nearest = 0.0 if low <= 0.5 <= high else min(abs(low - 0.5), abs(high - 0.5))
    return nearest < distance


def end_next(taken, side, start, slope=None, mid=32, last=63):
    """Next code on one side while looking for the code nearest half a UI, starting at start; None once it is
    found. taken maps each code measured so far to its phase in UI, None for a code that did not lock.

    The measured code nearest half a UI ends the side once neither neighbour could be nearer, a neighbour not yet
    measured being taken a local step away (see _local_step), give or take STEP_SPREAD. A code more than a step
    and a half from half a UI moves by the whole distance at that step. A side with no locked code walks one code
    inward from its innermost."""
    codes = _side_codes(taken, side, mid)
    if not codes:
        return start
    locked = [code for code in codes if taken[code] is not None]
    if not locked:
        inner = min(codes, key=lambda code: abs(code - mid)) - side
        return None if inner == mid or inner in taken else inner
    best = min(locked, key=lambda code: (abs(abs(taken[code]) - 0.5), abs(code - mid)))
    reach = abs(taken[best])
    distance = abs(reach - 0.5)
    step = _local_step(taken, side, best, slope, mid)
    if step > 0 and distance > 1.5 * step:
        target = min(last, max(0, best + side * round((0.5 - reach) / step)))
        if target not in taken and (target - mid) * side > 0:
            return target
    choices = []
    for outward in (True, False):
        code = best + side * (1 if outward else -1)
        if code in taken or not 0 <= code <= last or (code - mid) * side <= 0:
            continue
        if step > 0 and _could_be_nearer(reach, step, distance, outward):
            choices.append((abs(reach + (1 if outward else -1) * step - 0.5), code))
    return min(choices)[1] if choices else None


def stride_next(taken, order, side, mid=32, last=63, first_stride=8, wanted=3):
    """Next code on one side of a corner run, stepping outward towards half a UI with a stride from the slope of
    the last two codes. The side ends at a code short of half a UI from which the next code outward can't be
    nearer to it at that slope (see end_next), or, once a code passes half a UI, where end_next ends it with no
    slope of its own. A side whose slope leaves it well short of half a UI at its end code is spread over wanted
    codes. order lists the codes in the order measured."""
    codes = [code for code in order if (code - mid) * side > 0]
    if not codes:
        return mid + side * first_stride
    if any(_reach(taken[code]) >= 0.5 for code in codes):
        return end_next(taken, side, codes[0], None, mid, last)
    end = last if side > 0 else 0
    code = codes[-1]
    if code == end:
        return None
    previous = codes[-2] if len(codes) > 1 else mid
    reach, distance, gap = abs(taken[code]), abs(end - code), abs(code - previous)
    slope = (reach - (0.0 if previous == mid else abs(taken[previous]))) / gap
    steps = first_stride
    if slope > 0 and not _could_be_nearer(reach, slope, 0.5 - reach, True):
        return None
    if slope > 0:
        steps = min(first_stride, math.floor(0.7 * (0.5 - reach) / slope))
        if reach + slope * distance < 0.35:
            left = max(1, wanted - len(codes))
            steps = math.ceil(distance / left)
    return min(last, max(0, code + side * max(1, steps)))


def widest_gap(codes):
    """Code in the middle of the widest gap between neighbouring codes of a sorted range, or None when every
    gap is a single code; the gap nearer the low end wins a tie."""
    best = None
    for low, high in zip(codes[:-1], codes[1:]):
        if high - low >= 2 and (best is None or high - low > best[1] - best[0]):
            best = (low, high)
    return None if best is None else (best[0] + best[1]) // 2


def crossing(taken, side, mid=32):
    """Distance in codes from the mid code at which one side's phase crosses half a UI, interpolated between its
    outermost code short of half a UI and its innermost locked code past it, and the phase step between those
    two (UI a code); the outermost code's distance and None when the side has no locked code past half a UI."""
    codes = _side_codes(taken, side, mid)
    inside = [code for code in codes if _reach(taken[code]) < 0.5]
    if not inside:
        raise MeasurementError(f"no code on the {'up' if side > 0 else 'down'} side is locked within half a UI")
    inner = max(inside, key=lambda code: abs(code - mid))
    past = [code for code in codes if _reach(taken[code]) >= 0.5 and abs(code - mid) > abs(inner - mid)]
    outer = min(past, key=lambda code: abs(code - mid), default=None)
    if outer is None or taken[outer] is None:
        return float(abs(inner - mid)), None
    step = (abs(taken[outer]) - abs(taken[inner])) / abs(outer - inner)
    return abs(inner - mid) + (0.5 - abs(taken[inner])) / step, step


class Plan:
    """Codes measured so far, with their phases, in the order taken."""

    def __init__(self, mid, last):
        self.mid, self.last = mid, last
        self.taken, self.order = {}, []

    def record(self, code, phase):
        self.taken[code] = phase
        self.order.append(code)


class CornerPlan(Plan):
    """Codes of a corner run: the up side outward from the mid code by strides from its own slope; then the down
    side, entered from the up side's last code, with the codes that the range still needs spread up to the up
    side's crossing of half a UI mirrored and a code at that crossing, outward by strides from there while short
    of half a UI, and its own end code found as in a mismatch sample; then codes filled into the widest
    gaps until the range holds minimum codes."""

    def __init__(self, minimum, mid=32, last=63, first_stride=8, wanted=3, margin=0.01):
        super().__init__(mid, last)
        self.minimum = minimum
        self.first_stride, self.wanted, self.margin = first_stride, wanted, margin
        self.second = None  # inner codes, first code at the mirrored crossing, phase step there

    def next(self):
        if self.mid not in self.taken:
            return self.mid
        code = stride_next(self.taken, self.order, 1, self.mid, self.last, self.first_stride, self.wanted)
        if code is not None and code not in self.taken:
            return code
        if self.second is None:
            distance, step = crossing(self.taken, 1, self.mid)
            needed = max(1, self.minimum - len(cautious_range(self.taken, self.mid, self.margin)))
            inner = [self.mid - round(distance * index / needed) for index in range(1, needed)]
            start = max(0, self.mid - round(distance))
            self.second = ([code for code in dict.fromkeys(inner) if start < code < self.mid], start, step)
        inner, start, step = self.second
        if any(_reach(self.taken[code]) >= 0.5 for code in _side_codes(self.taken, -1, self.mid)):
            code = end_next(self.taken, -1, start, step, self.mid, self.last)
            if code is not None:
                return code
        else:
            for code in [*inner, start]:
                if code not in self.taken:
                    return code
            code = stride_next(self.taken, self.order, -1, self.mid, self.last, self.first_stride, self.wanted)
            if code is not None and code not in self.taken:
                return code
        codes = cautious_range(self.taken, self.mid, self.margin)
        if len(codes) >= self.minimum:
            return None
        return widest_gap([code for code in sorted(self.taken) if codes[0] <= code <= codes[-1]])


class SamplePlan(Plan):
    """Codes of a mismatch sample: the mid code, the code nearest -0.5 UI found from the nominal code nearest it
    and the nominal phase step there (UI a code), the code nearest +0.5 UI likewise, then the codes of the nominal
    worst spacing."""

    def __init__(self, early, late, worst, slopes, mid=32, last=63):
        super().__init__(mid, last)
        self.starts = [(1, early, slopes[0]), (-1, late, slopes[1])]
        self.worst = list(worst)

    def next(self):
        if self.mid not in self.taken:
            return self.mid
        for side, start, slope in self.starts:
            code = end_next(self.taken, side, start, slope, self.mid, self.last)
            if code is not None:
                return code
        return next((code for code in self.worst if code not in self.taken), None)


def band_step(measured, start, slope, target, resolution, last=127):
    """Next band codes to run for the logic's band search near a known band, or the band itself.

    measured maps band code to free-running frequency (Hz); the logic counts a frequency as its whole multiples
    of resolution (Hz), and target is the count of the forwarded clock. While the frequency rises with the
    code, the logic's search (successive approximation keeping counts at or below target, then the nearer of c
    and c + 1) ends at the highest code c counted at or below target, so two neighbouring codes around target
    settle it. The first code run is start; the next pair is placed on the line through the two measured codes
    nearest target, or with slope (Hz a code) from one. Returns (band, None) once settled, else (None, codes to
    run)."""
    if not measured:
        return None, [start]
    codes = sorted(measured)
    frequencies = [measured[code] for code in codes]
    if not all(math.isfinite(value) and value > 0 for value in frequencies):
        raise MeasurementError(f"free-running frequencies {frequencies} are not positive")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasurementError(f"frequency does not rise with band code over {codes}")
    counts = {code: math.floor(measured[code] / resolution) for code in codes}
    below = [code for code in codes if counts[code] <= target]
    above = [code for code in codes if counts[code] > target]
    if below and (max(below) == last or max(below) + 1 in above):
        low = max(below)
        if low < last and abs(counts[low + 1] - target) < abs(counts[low] - target):
            return low + 1, None
        return low, None
    if above and min(above) == 0 and not below:
        if 1 not in measured:
            return None, [1]
        return (1 if abs(counts[1] - target) < abs(counts[0] - target) else 0), None
    wanted = (target + 1) * resolution  # lowest frequency counted past target
    nearest = sorted(codes, key=lambda code: abs(counts[code] - target))[:2]
    if len(nearest) == 2 and nearest[0] != nearest[1]:
        (first, second) = sorted(nearest)
        slope = (measured[second] - measured[first]) / (second - first)
    reference = nearest[0]
    guess = math.floor(reference + (wanted - measured[reference]) / slope)
    if below:
        guess = max(guess, max(below))
    if above:
        guess = min(guess, min(above) - 1)
    guess = min(max(guess, 0), last - 1)
    return None, [code for code in (guess, guess + 1) if code not in measured]


def mismatch_sample(header):
    """True when the corner's header (its text) switches device mismatch on, as signoff writes it for each
    mismatch sample; a header that does not say fails."""
    found = re.findall(r"(?im)^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", header)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise MeasurementError(f"the header sets MC_MM_SWITCH {len(found)} times, as {found}, not once to 0 or 1")
    return found[0] == "1"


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


# SUPPLY

def energy_per_bit(times, current, vdd, start, stop, ui=UI):
    """Energy a bit (J) that a supply source delivers between start and stop: its charge times vdd over the bits
    in the window. current is the source's branch current as ngspice gives it, negative while it delivers."""
    times, current = numpy.asarray(times, dtype=float), numpy.asarray(current, dtype=float)
    if times.ndim != 1 or times.shape != current.shape or times.size < 2:
        raise MeasurementError("supply current and time need equally many points")
    if not (numpy.all(numpy.isfinite(current)) and numpy.all(numpy.diff(times) > 0)):
        raise MeasurementError("supply current is not finite on rising times")
    if not (times[0] <= start < stop <= times[-1]):
        raise MeasurementError(f"window {start} to {stop} lies outside the waveform")
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"supply {vdd!r} is not a positive voltage")
    inside = (times > start) & (times < stop)
    points = numpy.concatenate(([start], times[inside], [stop]))
    values = numpy.interp(points, times, current)
    charge = -float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(points)) / 2)
    if charge <= 0:
        raise MeasurementError(f"the supply took {charge:.3e} C back over the window, so it delivered nothing")
    return charge * vdd / ((stop - start) / ui)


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
