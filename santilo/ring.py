"""Injection-locked ring: decks, band trim search and the phase arithmetic of its runs."""

import math
import re
from pathlib import Path

import numpy

from santilo import decks, measure, ngspice

CLOCK_HZ = 400e6
COUNT_CLOCK_HZ = 100e6  # clk100, a quarter of the forwarded clock
COUNT_CYCLES = 256  # clk100 cycles a band decision
BAND_BITS = 7
DETUNE_BITS = 6
BUS_LANES = 16
BUS_WIRE_F = 200e-15
INJECTION_INPUT_F = 8e-15  # one lane's inject_p pin, injection enabled (7.6 fF in an ac run at tt)
SOURCE_OHMS = 100
EDGE_S = 100e-12
# The clock receiver's bus end swings rail to rail with 74 ps edges (20-80 %), and its n line switches later
# than its p line (phases bench, tt_025C_1v80, schematic), so the bench clock's n side is delayed the same way.
# With the skew, the settled locked phase at codes 0, 8 and 56 came within 0.023 UI of a ring at the end of the
# real clock path at all three corners, against 0.033 UI without it.
N_LATE_RISE_S = 56e-12  # inject_n falls this long after inject_p rises (97 ps at ss, 10 ps at ff)
N_LATE_FALL_S = 86e-12  # inject_n rises this long after inject_p falls (111 ps at ss, 76 ps at ff)
PHASE_LOAD_F = 30e-15  # slicer clock pin, retimer clock buffer and wire on each phase
CODE_OHMS = 1000
CODE_EDGE_S = 60e-12
MID_CODE = 32
UI_S = 0.25 / CLOCK_HZ  # 1 UI is 90 degrees of the forwarded clock
STEP_S = 20e-12  # time step ceiling; 30 ps moves the phase table by 1.5 %
RING_PATH = Path(__file__).resolve().parent.parent / "spice" / "ring.spice"


# CROSSINGS AND PHASE

def crossings(time, signal, level=0.0):
    """Times of rising crossings of level, linearly interpolated."""
    return measure.crossings(time, signal, level, +1)


def period(edges, start=0.0):
    """Mean spacing of rising edges after start; needs three edges or more."""
    edges = numpy.asarray(edges)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise ValueError(f"{edges.size} edges after {start:g} s, too few for a period")
    return float(numpy.mean(numpy.diff(edges)))


def lags(reference, edges, start=0.0):
    """Delay from each reference edge after start to the next edge of the other signal."""
    reference = numpy.asarray(reference)
    edges = numpy.asarray(edges)
    delays = []
    for time in reference[reference >= start]:
        later = edges[edges > time]
        if later.size:
            delays.append(later[0] - time)
    if len(delays) < 2:
        raise ValueError("fewer than two edges follow the reference")
    return numpy.asarray(delays)


def locked(reference, edges, start, tolerance=0.002):
    """True when the edges keep the reference's period and a steady lag (within tolerance of a period)."""
    clock = period(reference, start)
    delay = lags(reference, edges, start)
    return abs(period(edges, start) - clock) < tolerance * clock and numpy.ptp(delay) < 5 * tolerance * clock


# SLIPS AND LOCK EDGES

def circular_mean(values, period):
    """Mean of values on a circle of the given period, in [0, period)."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ValueError("no finite values to average")
    angles = 2 * math.pi * values / period
    mean = math.atan2(float(numpy.sin(angles).sum()), float(numpy.cos(angles).sum()))
    return (mean / (2 * math.pi)) % 1.0 * period


def slip_phase(reference, edges):
    """Times of the reference edges and the phase of the edges behind them, in cycles, free of wraps.

    The phase is the reference's edge count less the edges' own cycle count, interpolated at each reference
    edge, so it grows by one at each slip of a slower ring and holds while the reference is chirped. Modulo
    one, it is the delay to the next edge over the edges' local period.
    """
    reference = numpy.asarray(reference, dtype=float)
    edges = numpy.asarray(edges, dtype=float)
    if reference.ndim != 1 or edges.ndim != 1 or reference.size < 2 or edges.size < 2:
        raise ValueError("too few edges for a phase")
    if numpy.any(numpy.diff(reference) <= 0) or numpy.any(numpy.diff(edges) <= 0):
        raise ValueError("edges must rise in time")
    index = numpy.nonzero((reference >= edges[0]) & (reference <= edges[-1]))[0]
    if index.size < 2:
        raise ValueError("fewer than two reference edges fall among the edges")
    cycles = numpy.interp(reference[index], edges, numpy.arange(edges.size, dtype=float))
    return reference[index], index - cycles


class Slipping(ValueError):
    pass


def lock_time(times, phases, settle, tail=6):
    """Time at which a ring entering lock from outside stops slipping, or None if it never slipped.

    The phase runs in one direction while the ring slips, and turns back once the clock is inside the lock
    range, so the turning point is the first instant of lock. At least one whole slip must come before it,
    and tail reference edges after it, or else the run shows no approach from outside.
    """
    times = numpy.asarray(times, dtype=float)
    phases = numpy.asarray(phases, dtype=float)
    if times.size != phases.size or times.size < tail + 2:
        raise ValueError("too few phase samples")
    chosen = times >= settle
    times, phases = times[chosen], phases[chosen]
    if times.size < tail + 2:
        raise ValueError("too few phase samples after the settling time")
    drift = phases[-1] - phases[0]
    if abs(drift) < 1:
        return None
    sense = math.copysign(1.0, drift)
    turn = int(numpy.argmax(sense * phases))
    if sense * (phases[turn] - phases[0]) < 1:
        return None
    if turn > times.size - 1 - tail:
        raise Slipping("the ring was still slipping at the end of the chirp")
    return float(times[turn])


def beat(times, phases, settle):
    """Mean slip rate (Hz) over the whole cycles that the phase runs after settle, or None below one cycle.

    The phase of a slipping ring runs unevenly within a cycle, so the rate is taken between two instants at the
    same phase only.
    """
    times = numpy.asarray(times, dtype=float)
    phases = numpy.asarray(phases, dtype=float)
    if times.size != phases.size or times.size < 2:
        raise ValueError("too few phase samples")
    chosen = times >= settle
    times, phases = times[chosen], phases[chosen]
    if times.size < 2:
        raise ValueError("too few phase samples after the settling time")
    sense = math.copysign(1.0, phases[-1] - phases[0])
    run = numpy.maximum.accumulate(sense * (phases - phases[0]))
    cycles = math.floor(run[-1])
    if cycles < 1:
        return None
    index = int(numpy.argmax(run >= cycles))
    end = numpy.interp(cycles, run[index - 1:index + 1], times[index - 1:index + 1])
    return cycles / (end - times[0])


def beat_edges(low, high):
    """Lock edges from Adler's relation through one slipping point on each side, each (clock Hz, beat Hz).

    Outside lock the mean beat is the square root of detuning squared less lock range squared, which fixes the
    centre and the range from two points.
    """
    (low_hz, low_beat), (high_hz, high_beat) = low, high
    if not 0 < low_hz < high_hz or low_beat <= 0 or high_beat <= 0:
        raise ValueError("a low and a higher clock frequency, each with a positive beat, are needed")
    centre = (low_hz + high_hz) / 2 + (low_beat ** 2 - high_beat ** 2) / (2 * (high_hz - low_hz))
    square = (centre - low_hz) ** 2 - low_beat ** 2
    if not low_hz < centre < high_hz or square <= 0:
        raise ValueError("the beats fit no lock range between the two clock frequencies")
    lock_range = math.sqrt(square)
    return centre - lock_range, centre + lock_range


def chirp_profile(points):
    """Checked (time, frequency) knees of a chirp, frequency linear between them and held after the last."""
    points = numpy.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[0] < 2 or points.shape[1] != 2:
        raise ValueError("a chirp needs two or more (time, frequency) knees")
    if points[0, 0] != 0 or numpy.any(numpy.diff(points[:, 0]) <= 0) or numpy.any(points[:, 1] <= 0):
        raise ValueError("chirp knees must start at time 0, rise in time and keep a positive frequency")
    return points


def chirp_frequency(time, points):
    points = chirp_profile(points)
    return float(numpy.interp(time, points[:, 0], points[:, 1]))


def chirp_edges(points, step=5e-12):
    """Crossings (50 % points) of a square wave following the chirp's knees up to the last; even entries rise."""
    points = chirp_profile(points)
    time = numpy.arange(0.0, points[-1, 0] + step / 2, step)
    frequency = numpy.interp(time, points[:, 0], points[:, 1])
    cycles = numpy.concatenate([[0.0], numpy.cumsum((frequency[1:] + frequency[:-1]) / 2 * step)])
    halves = numpy.arange(0.0, cycles[-1], 0.5)
    return list(numpy.interp(halves, cycles, time))


# PHASE TABLE AND DESKEW

def code_phases(reference, edges, schedule, window, clock_period=1 / CLOCK_HZ, tolerance=0.02):
    """Locked phase of edges behind the reference over the last window of each code, or None if it slipped.

    schedule holds (code, begin, end). A code counts as slipping when the phase moves by half a cycle or more
    over the code, or by more than tolerance (in cycles) within the window.
    """
    reference = numpy.asarray(reference, dtype=float)
    edges = numpy.asarray(edges, dtype=float)
    times, cycles = slip_phase(reference, edges)
    result = {}
    for code, begin, end in schedule:
        inside = cycles[(times >= begin) & (times < end)]
        last = cycles[(times >= end - window) & (times < end)]
        if inside.size < 3 or last.size < 2:
            raise ValueError(f"too few clock edges during code {code}")
        slipped = numpy.ptp(inside) >= 0.5 or numpy.ptp(last) > tolerance
        result[code] = None if slipped else circular_mean(last % 1.0 * clock_period, clock_period)
    return result


def relative_ui(phases, clock_period=1 / CLOCK_HZ, mid=MID_CODE):
    """Phases in seconds against the mid code's, wrapped to half a clock period, in UI; unlocked stays None."""
    if phases.get(mid) is None:
        raise ValueError(f"code {mid} is not locked")
    ui = clock_period / 4
    return {code: None if value is None else math.remainder(value - phases[mid], clock_period) / ui
            for code, value in phases.items()}


def joined(table, mid=MID_CODE):
    """Sorted locked codes joined to the mid code, as a sweep outward from it keeps them."""
    run = [mid]
    for step in (-1, 1):
        code = mid + step
        while table.get(code) is not None:
            run.append(code)
            code += step
    return sorted(run)


def deskew(table, mid=MID_CODE, reach=0.5):
    """Early and late reach (UI, magnitudes), worst step (UI) within the deskew range, and the range's end codes.

    Only the locked codes joined to the mid code count, as a sweep outward from it would keep them. The deskew
    range runs from the locked code nearest -reach to the one nearest +reach.
    """
    if table.get(mid) is None:
        raise ValueError(f"code {mid} is not locked")
    run = joined(table, mid)
    values = [table[code] for code in run]
    early = max(0.0, -min(values))
    late = max(0.0, max(values))
    first = min(run, key=lambda code: (abs(table[code] + reach), abs(code - mid)))
    last = min(run, key=lambda code: (abs(table[code] - reach), abs(code - mid)))
    low, high = min(first, last), max(first, last)
    steps = [abs(table[code + 1] - table[code]) for code in range(low, high)]
    return early, late, max(steps, default=0.0), (low, high)


def step_spread(table, low, high):
    """Smallest step (UI) between adjacent codes from low to high, and the largest over it; inf when a step is
    zero."""
    if high <= low or any(table.get(code) is None for code in range(low, high + 1)):
        raise ValueError(f"codes {low} to {high} are not all locked")
    steps = [abs(table[code + 1] - table[code]) for code in range(low, high)]
    smallest = min(steps)
    return smallest, (max(steps) / smallest if smallest > 0 else math.inf)


def open_ends(entered, low, high, codes=1 << DETUNE_BITS):
    """Ends of the deskew range low to high whose step outward was not measured, because the sweep never entered the
    code beyond them; an end at the first or last code has no such step."""
    return [end for end, beyond in ((low, low - 1), (high, high + 1)) if 0 <= beyond < codes and beyond not in entered]


def monotonic(table, mid=MID_CODE):
    """Whether the phase falls at every step over the locked codes joined to the mid code."""
    codes = joined(table, mid)
    return all(table[later] < table[earlier] for earlier, later in zip(codes[:-1], codes[1:]))


# SETTLED SWEEPS

def edge_lags(reference, edges, clock_period=1 / CLOCK_HZ):
    """Times of the edges after the first reference edge and the delay of each from the reference edge before
    it, modulo the clock period."""
    reference = numpy.asarray(reference, dtype=float)
    edges = numpy.asarray(edges, dtype=float)
    if reference.ndim != 1 or edges.ndim != 1 or reference.size < 1:
        raise ValueError("no reference edges")
    if numpy.any(numpy.diff(reference) <= 0) or numpy.any(numpy.diff(edges) <= 0):
        raise ValueError("edges must rise in time")
    edges = edges[edges >= reference[0]]
    before = reference[numpy.searchsorted(reference, edges, side="right") - 1]
    return edges, numpy.mod(edges - before, clock_period)


def settling(times, lags, since, end, span=10e-9, clock_period=1 / CLOCK_HZ):
    """Spread of the lag over the last span of a code held from since to end; None when the code has no edges that
    far back.

    The lag is taken as the mean of each two neighbouring edges, from the last pair before end back to the pair
    centred nearest span before it. A locked ring in a transient can alternate between two edge lags about 1 ps
    apart from period to period (the crossings interpolated on a time-step pattern that repeats every two
    periods, at ff, code 35), which is no movement of its phase. The lag of a code step can overshoot and turn
    back, so the spread, not the change between the two ends, is taken.
    """
    times = numpy.asarray(times, dtype=float)
    lags = numpy.asarray(lags, dtype=float)
    chosen = (times > since) & (times <= end)
    times, lags = times[chosen], lags[chosen]
    if times.size < 3:
        return None
    moves = numpy.remainder(lags - lags[-1] + clock_period / 2, clock_period) - clock_period / 2
    centres = (times[1:] + times[:-1]) / 2
    means = (moves[1:] + moves[:-1]) / 2
    earlier = int(numpy.argmin(numpy.abs(centres - (centres[-1] - span))))
    if abs(centres[earlier] - (centres[-1] - span)) > clock_period / 4:
        return None
    return float(numpy.ptp(means[earlier:]))


def held_lag(times, lags, since, end, span=10e-9, clock_period=1 / CLOCK_HZ):
    """Mean lag over the last span of a code held from since to end, in [0, clock_period); None when the code has no
    edges there. The lags are taken about the last one, so a lag near a whole period is not split by the wrap."""
    times = numpy.asarray(times, dtype=float)
    lags = numpy.asarray(lags, dtype=float)
    chosen = lags[(times > max(since, end - span)) & (times <= end)]
    if chosen.size == 0:
        return None
    moves = numpy.remainder(chosen - chosen[-1] + clock_period / 2, clock_period) - clock_period / 2
    return float((chosen[-1] + moves.mean()) % clock_period)


class Stepper:
    """Codes stepped one at a time in the order given, each held until its lag has settled.

    check() takes the latest edge and its lag once a clock period and returns the code to step to, or None to
    hold. A code has settled once its lag has stayed within settled over the last span. A code other than
    the first that slips (its lag runs a quarter of a clock period) or has not settled within longest clock
    periods ends the sweep, and so does the last code once it has settled. With dwell given (seconds), each
    code after the first is held exactly that long instead, and the sweep runs through every code. bounds, when
    given, maps a code to its own (settled, span) in place of the sweep's. reach, when given (seconds), ends the
    sweep one code after the first code that settles at least that far from the first code's settled lag; that
    code is kept in beyond, with its offset (seconds) in beyond_offset.
    """

    def __init__(self, codes, settled=1e-12, span=10e-9, longest=48, first_longest=80, dwell=None,
                 clock_period=1 / CLOCK_HZ, bounds=None, reach=None):
        if not codes:
            raise ValueError("a sweep needs codes")
        self.codes = list(codes)
        self.bounds = dict(bounds or {})
        self.default_bound = (settled, span)
        self.settled, self.span, self.clock_period = settled, span, clock_period
        self.longest, self.first_longest = longest, first_longest
        self.dwell = dwell
        self.reach = reach
        self.origin = None  # settled lag of the first code
        self.beyond, self.beyond_offset = None, None
        self.records = []  # (code, since, end, status)
        self.readings = []  # lag spread over the last span at the end of each record, or None
        self.done = False
        self._enter(0, 0.0)

    @property
    def code(self):
        return self.codes[self.index]

    def _enter(self, index, time):
        self.index, self.since = index, time
        self.times, self.lags, self.travel = [], [], 0.0
        self.settled, self.span = self.bounds.get(self.code, self.default_bound)

    def _finish(self, time, status):
        self.records.append((self.code, self.since, time, status))
        self.readings.append(settling(self.times, self.lags, self.since, time, self.span, self.clock_period))
        past = self.beyond is not None
        if status == "settled" and self.reach is not None and not past:
            lag = held_lag(self.times, self.lags, self.since, time, self.span, self.clock_period)
            if self.index == 0:
                self.origin = lag
            elif abs(offset := math.remainder(lag - self.origin, self.clock_period)) >= self.reach:
                self.beyond, self.beyond_offset = self.code, offset
        ended = past or status in ("slipped", "unsettled") or self.index + 1 == len(self.codes)
        if ended:
            self.done = True
            return None
        self._enter(self.index + 1, time)
        return self.code

    def check(self, time, edge, lag):
        if self.done:
            raise ValueError("the sweep has ended")
        if edge > self.since and (not self.times or edge > self.times[-1] + self.clock_period / 4):
            if self.lags:
                self.travel += math.remainder(lag - self.lags[-1], self.clock_period)
            self.times.append(edge)
            self.lags.append(lag)
        held = round((time - self.since) / self.clock_period)
        first = self.index == 0
        change = settling(self.times, self.lags, self.since, time, self.span, self.clock_period)
        quiet = change is not None and change <= self.settled
        if self.dwell is not None and not first:
            return self._finish(time, "held") if time - self.since >= self.dwell - self.clock_period / 2 else None
        if quiet and (self.dwell is None or time - self.since >= self.dwell - self.clock_period / 2):
            return self._finish(time, "settled")
        if not first and abs(self.travel) > self.clock_period / 4:
            return self._finish(time, "slipped")
        if held >= (self.first_longest if first else self.longest):
            return self._finish(time, "unsettled")
        return None


def run_stepped(text, folder, name, columns, table, stepper, crossings, alter, first_check, stop, step=STEP_S,
                minutes=60):
    """Run a transient of the circuit in text (a deck with no analysis) in an interactive ngspice, reading the lag
    of an edge behind the reference once a clock period and stepping the code when stepper says so.

    crossings holds the reference's expression (rising through zero), and the edge's vector and level, and
    alter(code) the commands that set a code. The run ends when the stepper has ended, and then the columns
    (name to expression) are written to table. Returns the log; an ngspice error, a failed check, a non-zero exit
    or the time-out raises.
    """
    saves = sorted({node for expression in columns.values() for node in re.findall(r"v\([^()]*\)|@[^\s()*/+-]+",
                                                                                    expression)})
    clock = stepper.clock_period
    # meas keeps seven digits of a result, which at 1 us is 0.1 ps, so the lag is measured as one TRIG to TARG
    # interval, from the last reference edge before the edge as edge_lags takes it on the table.
    reference, edge, level = crossings
    sample = [f"meas tran check_edge when {edge}={level:g} rise=last",
              f"let check_from = check_edge - {clock:.6e}",
              f"let check_near = check_edge - {clock / 2:.6e}",
              f"let check_reference = {reference}",
              "meas tran check_lag trig check_reference val=0 rise=1 td=$&check_from "
              f"targ {edge} val={level:g} rise=1 td=$&check_near",
              "let check_time = time[length(time)-1]",
              "print check_time check_edge check_lag"]
    with ngspice.Session(text, folder, name, minutes) as session:
        session.send([f"source {name}.sp", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saves)}"])
        start, target = f"tran {step:g} {stop:g}", first_check
        while not stepper.done:
            reply = session.send([f"stop when time > {target:.6e}", start, *sample])
            if re.search(r"(?im)^\s*error\b|failed", reply):
                raise ngspice.SimulationError(f"{name}: the check at {target * 1e9:.2f} ns failed")
            values = dict(re.findall(r"(?m)^(check_\w+)\s*=\s*(\S+)\s*$", reply))
            try:
                now, edge, lag = (float(values[key]) for key in ("check_time", "check_edge", "check_lag"))
            except (KeyError, ValueError):
                raise ngspice.SimulationError(f"{name}: no lag read at {target * 1e9:.2f} ns") from None
            if now < target:
                raise ngspice.SimulationError(f"{name}: the transient ended at {now * 1e9:.2f} ns before the sweep")
            code = stepper.check(now, edge, lag % clock)
            session.send(["delete all", *(alter(code) if code is not None else [])])
            start, target = "resume", target + clock
        write = [f"let {column} = {expression}" for column, expression in columns.items()]
        session.send([*write, f"wrdata {table} {' '.join(columns)}", *ngspice.STATISTICS])
        return session.finish()


def code_alters(name, vdd):
    """alter commands for the code sources of a ring instance built with altered=True."""
    return lambda code: [f"alter vcode{bit}_{name} dc = {vdd * (code >> bit & 1):g}" for bit in range(DETUNE_BITS)]


def period_average(time, signal, reference, start, end):
    """Mean of signal over the whole periods between the first and last reference edges within start to end."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    reference = numpy.asarray(reference, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal rows of two or more samples")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise ValueError("time or signal holds NaN or infinite values")
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("time runs backwards")
    inside = reference[(reference >= start) & (reference <= end)]
    if inside.size < 2:
        raise ValueError(f"fewer than two reference edges between {start:g} and {end:g} s")
    first, last = inside[0], inside[-1]
    if first < time[0] or last > time[-1]:
        raise ValueError("the periods reach beyond the samples")
    chosen = (time > first) & (time < last)
    points = numpy.concatenate([[first], time[chosen], [last]])
    ends = numpy.interp([first, last], time, signal)
    values = numpy.concatenate([[ends[0]], signal[chosen], [ends[1]]])
    return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(points)) / (last - first))


# BAND SEARCH

def count(frequency_hz):
    """Ring cycles counted in the logic's window."""
    return math.floor(frequency_hz / COUNT_CLOCK_HZ * COUNT_CYCLES)


def search(count_at, target=None, bits=BAND_BITS):
    """The logic's band search: successive approximation keeping counts at or below target, then the nearer of c and c+1."""
    target = count(CLOCK_HZ) if target is None else target
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if count_at(trial) <= target:
            code = trial
    if code + 1 < (1 << bits) and abs(count_at(code + 1) - target) < abs(count_at(code) - target):
        code += 1
    return code


def interpolate(codes, frequencies):
    """Frequency against band code through the simulated codes, quadratic in code."""
    codes = numpy.asarray(codes, dtype=float)
    frequencies = numpy.asarray(frequencies, dtype=float)
    if codes.size < 3 or codes.size != frequencies.size:
        raise ValueError("three codes or more, each with a frequency, are needed")
    if numpy.any(numpy.diff(frequencies[numpy.argsort(codes)]) <= 0):
        raise ValueError("frequency does not rise with band code")
    polynomial = numpy.polynomial.Polynomial.fit(codes, frequencies, 2)
    return lambda code: float(polynomial(code))


# DECKS

def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def square_pwl(edges, first, edge=EDGE_S):
    """PWL text of a 0/vdd square wave with the given 50 % crossings, starting at level first (0 or 1)."""
    return decks.pwl([(time, (index + 1 + first) % 2) for index, time in enumerate(edges)], first, edge)


def instance(name, band, detune, enable, clock_hz=CLOCK_HZ, initial=None, clock_edges=None, bias_scale=1.0,
             ramp=None, altered=False):
    """One ring with its own supply, bias sink, logic ties and injection bus; nodes are suffixed _name.

    detune is a code, or a list of (time, code) with the first at time 0 for a code stepped through 1 kohm.
    enable is True or False, or the time at which inject_enable rises through 1 kohm. clock_edges, when given,
    are the forwarded clock's crossings (first one rising) in place of clock_hz. ramp, when given, is the (start,
    rise time) of the supply and the bias current, both from zero; the forwarded clock runs from the start.
    altered gives each code bit a DC source (vcode{bit}_name, through 1 kohm) that alter can step.
    """
    high = f"vdd_{name}"
    steps = detune if isinstance(detune, list) else [(0.0, detune)]
    ties = [high if bit else "0" for bit in bits(band, BAND_BITS)]
    ties += [f"code{bit}_{name}" for bit in range(DETUNE_BITS)]
    half = 0.5 / clock_hz
    bus = BUS_WIRE_F + (BUS_LANES - 1) * INJECTION_INPUT_F
    if clock_edges is None:
        clock_p = f"pulse(0 {{vdd}} 0 {EDGE_S:g} {EDGE_S:g} {half - EDGE_S:g} {2 * half:g})"
        clock_n = (f"pulse({{vdd}} 0 {N_LATE_RISE_S:g} {EDGE_S:g} {EDGE_S:g} "
                   f"{half - EDGE_S + N_LATE_FALL_S - N_LATE_RISE_S:g} {2 * half:g})")
    else:
        late = [time + (N_LATE_FALL_S if index % 2 else N_LATE_RISE_S) for index, time in enumerate(clock_edges)]
        clock_p, clock_n = square_pwl(clock_edges, 0), square_pwl(late, 1)
    supply, current = "{vdd}", f"{decks.IBIAS * bias_scale:g}"
    if ramp is not None:
        start, rise = ramp
        supply = f"pwl(0 0 {start:g} 0 {start + rise:g} {{vdd}})"
        current = f"pwl(0 0 {start:g} 0 {start + rise:g} {decks.IBIAS * bias_scale:g})"
    lines = [
        f"Vdd_{name} vdd_{name} 0 {supply}",
        f"Ibias_{name} ibias_{name} 0 {current}",
        f"Rbias_{name} ibias_{name} 0 {decks.IBIAS_SHUNT:g}",
        f"Vclock_p_{name} clock_p_{name} 0 {clock_p}",
        f"Vclock_n_{name} clock_n_{name} 0 {clock_n}",
        f"Rclock_p_{name} clock_p_{name} inject_p_{name} {SOURCE_OHMS}",
        f"Rclock_n_{name} clock_n_{name} inject_n_{name} {SOURCE_OHMS}",
        f"Cbus_p_{name} inject_p_{name} 0 {bus:g}",
        f"Cbus_n_{name} inject_n_{name} 0 {bus:g}",
        f"Xring_{name} inject_p_{name} inject_n_{name} enable_{name} ibias_{name} {' '.join(ties)} "
        f"ck0_{name} ck90_{name} ck180_{name} ck270_{name} vdd_{name} 0 ring",
    ]
    lines += [f"Cload{phase}_{name} ck{phase}_{name} 0 {PHASE_LOAD_F:g}" for phase in (0, 90, 180, 270)]
    if isinstance(enable, bool):
        lines.append(f"Renable_{name} enable_{name} {high if enable else '0'} {CODE_OHMS}")
    else:
        lines.append(f"Venable_{name} enable_source_{name} 0 {decks.pwl([(enable, 1)], 0, CODE_EDGE_S)}")
        lines.append(f"Renable_{name} enable_source_{name} enable_{name} {CODE_OHMS}")
    for bit in range(DETUNE_BITS):
        if altered:
            lines.append(f"Vcode{bit}_{name} code{bit}_source_{name} 0 dc {{vdd*{steps[0][1] >> bit & 1}}}")
            lines.append(f"Rcode{bit}_{name} code{bit}_source_{name} code{bit}_{name} {CODE_OHMS}")
            continue
        if len(steps) == 1:
            lines.append(f"Rcode{bit}_{name} code{bit}_{name} {high if steps[0][1] >> bit & 1 else '0'} {CODE_OHMS}")
            continue
        changes = [(time, code >> bit & 1) for time, code in steps[1:]]
        lines.append(f"Vcode{bit}_{name} code{bit}_source_{name} 0 "
                     f"{decks.pwl(changes, steps[0][1] >> bit & 1, CODE_EDGE_S)}")
        lines.append(f"Rcode{bit}_{name} code{bit}_source_{name} code{bit}_{name} {CODE_OHMS}")
    if initial:
        lines.append(".ic " + " ".join(f"v(xring_{name}.{node})={value:g}" for node, value in initial.items()))
    return lines


def saved(vectors):
    """Node voltages that the vector expressions name."""
    return sorted({node for expression in vectors.values() for node in re.findall(r"v\([^()]*\)", expression)})


def deck(title, block, stop, vectors, table, operating_point="", step=STEP_S, options=""):
    """A transient deck over one ring instance that writes the named vectors to table.

    Each ring gets its own deck because rings that are not synchronous share every time step in one deck. Only
    the nodes that the vectors name are kept. options, when given, is an .options line.
    """
    lines = [f"* {title}", f".include {ngspice.header()}", f".include {ngspice.netlist()}", f".include {RING_PATH}", ""]
    lines += block + ([options] if options else [])
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if operating_point:
        lines += ["op", operating_point]
    if stop:
        lines += [f"save {' '.join(saved(vectors))}", f"tran {step:g} {stop:g}"]
        lines += [f"let {name} = {expression}" for name, expression in vectors.items()]
        lines += [f"wrdata {table} {' '.join(vectors)}", *ngspice.STATISTICS]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_all(folder, jobs):
    """Run (name, deck) pairs one after another, a deck being its text or a function of folder and name; returns
    each log by name.

    signoff runs as many benches at once as the machine has cores, so a bench that ran two decks at once put
    up to 11 ngspice processes on 8 cores, and every deck's CPU time grew with the contention.
    """
    return {name: deck(folder, name) if callable(deck) else ngspice.run(deck, folder, name) for name, deck in jobs}


def run_checked(text, folder, name, stop, vectors, table, done, checks, step=STEP_S, minutes=30, resolution=None):
    """Run a transient of the circuit in text (a deck with no analysis) up to stop, in an interactive ngspice that
    writes the vectors to table at each check time and ends the run at the first check where done() is true.

    step is the time step ceiling, and resolution, when given, the transient's own step (tran resolution stop 0
    step). The output up to a check is the same as that of one uninterrupted run. Returns the log; an ngspice
    error, a non-zero exit or the time-out raises.
    """
    write = [f"let {vector} = {expression}" for vector, expression in vectors.items()]
    write.append(f"wrdata {table} {' '.join(vectors)}")
    with ngspice.Session(text, folder, name, minutes) as session:
        session.send([f"source {name}.sp", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saved(vectors))}"])
        start = f"tran {step:g} {stop:g}" if resolution is None else f"tran {resolution:g} {stop:g} 0 {step:g}"
        for time in sorted(time for time in checks if time < stop):
            session.send([f"stop when time > {time:g}", start, *write])
            if done():
                break
            session.send(["delete all"])
            start = "resume"
        else:
            session.send([start, *write])
        session.send(ngspice.STATISTICS)
        return session.finish()


def free_running_deck(name, band, detune=32, stop=30e-9, initial=None, bias_scale=1.0, step=STEP_S):
    vectors = {"ring3": f"v(xring_{name}.ring3_p)-v(xring_{name}.ring3_n)"}
    block = instance(name, band, detune, False, initial=initial or {"ring0_p": 1.4, "ring0_n": 1.0},
                     bias_scale=bias_scale)
    return deck(f"ring free-running at band {band}, detune {detune}", block, stop, vectors, f"{name}.txt", step=step)


def frequency_from(folder, name, settle):
    table = ngspice.read_table(Path(folder) / f"{name}.txt", ["time", "ring3"])
    return 1 / period(crossings(table["time"], table["ring3"]), settle)


def free_running(folder, bands, detune=32, stop=30e-9, settle=15e-9, bias_scale=1.0):
    """Free-running frequency (injection off) at each band code, a deck each."""
    names = {band: f"ring_band{band}" for band in bands}
    run_all(folder, [(name, free_running_deck(name, band, detune, stop, bias_scale=bias_scale))
                     for band, name in names.items()])
    return {band: frequency_from(folder, name, settle) for band, name in names.items()}


def band_code(folder, detune_code=32):
    """Band code that the logic's search would choose at this corner, and the free-running MHz there."""
    return search_band(folder, detune_code, {})


def search_band(folder, detune_code, known, bias_scale=1.0, stop=30e-9, settle=15e-9):
    """As band_code, reusing known free-running frequencies (band code to Hz) at this detune code."""
    measured = dict(known)

    def free_running_at(bands):
        return free_running(folder, [band for band in bands if band not in measured], detune_code, stop, settle,
                            bias_scale)

    measured.update(free_running_at((0, 64, 127)))
    model = interpolate(list(measured), list(measured.values()))
    guess = min(search(lambda code: count(model(code))), (1 << BAND_BITS) - 2)
    measured.update(free_running_at((guess, guess + 1)))
    band = search(lambda code: count(measured[code] if code in measured else model(code)))
    measured.update(free_running_at((band,)))
    return band, measured[band] / 1e6
