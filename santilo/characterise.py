"""Block measurements for the lane model: Adler fit of the locked codes, the model's ring table, code settling,
slicer aperture and offset, and the clock pad to slicer decision delay."""

import math

import numpy

from santilo import ring
from santilo.measure import MeasurementError, crossings

UI_PER_PERIOD = 4
FIT_ROUNDS = 8
FIT_POINTS = 41
FIT_RMS_UI = 0.05  # worst rms error of a fit that is taken as Adler's relation
TAU_GRID_S = [0.25e-9 * 1.5 ** n for n in range(16)]  # 0.25 to 110 ns


# ADLER FIT

def adler_phase_ui(frequency_hz, centre_hz, lock_range_hz, intercept_ui):
    """Locked lag of ck0 (UI) at a free-running frequency: a clock period later for each turn of theta."""
    ratio = (numpy.asarray(frequency_hz, dtype=float) - centre_hz) / lock_range_hz
    return intercept_ui - UI_PER_PERIOD / (2 * math.pi) * numpy.arcsin(ratio)


def _fit_points(free_hz, phase_ui):
    codes = sorted(code for code in phase_ui if phase_ui[code] is not None)
    missing = [code for code in codes if code not in free_hz]
    if missing:
        raise MeasurementError(f"locked codes {missing} have no free-running frequency")
    if len(codes) < 3:
        raise MeasurementError(f"{len(codes)} locked codes, three or more are needed for an Adler fit")
    frequencies = numpy.array([free_hz[code] for code in codes], dtype=float)
    phases = numpy.array([phase_ui[code] for code in codes], dtype=float)
    if not (numpy.all(numpy.isfinite(frequencies)) and numpy.all(numpy.isfinite(phases))):
        raise MeasurementError("a frequency or phase of the fit is not finite")
    if numpy.any(numpy.diff(frequencies) <= 0):
        raise MeasurementError("the free-running frequency does not rise with code over the locked codes")
    return codes, frequencies, phases


def adler_fit(free_hz, phase_ui, unlocked=(), worst_rms_ui=FIT_RMS_UI):
    """Centre (free-running Hz at theta = 0), one-sided lock range (Hz), intercept (UI) and rms error (UI) of the
    locked phases against their free-running frequencies by Adler's relation.

    free_hz and phase_ui map codes to values, a phase of None marking a code that did not lock. The lock range
    must cover every locked code and, where unlocked codes are given, no unlocked one. The intercept is solved in
    closed form, and centre and range by a grid that is narrowed round its best point. A fit whose rms error
    exceeds worst_rms_ui raises.
    """
    codes, frequencies, phases = _fit_points(free_hz, phase_ui)
    outside = numpy.array([free_hz[code] for code in unlocked], dtype=float)
    span = frequencies[-1] - frequencies[0]
    if span <= 0:
        raise MeasurementError("the locked codes span no frequency")

    # The lock range is searched between the least that covers the locked codes and the most that leaves out the
    # unlocked ones (or four spans more), as a fraction of that interval, so that a narrow interval is not missed.
    def lock_range_of(centre, fraction):
        least = float(numpy.max(numpy.abs(frequencies - centre)))
        most = float(numpy.min(numpy.abs(outside - centre))) if outside.size else least + 4 * span
        if most <= least:
            return None
        return least + fraction * (most - least)

    def error(centre, fraction):
        lock_range = lock_range_of(centre, fraction)
        if lock_range is None:
            return math.inf, 0.0, 0.0
        shape = adler_phase_ui(frequencies, centre, lock_range, 0.0)
        intercept = float(numpy.mean(phases - shape))
        return float(numpy.sqrt(numpy.mean((phases - shape - intercept) ** 2))), lock_range, intercept

    centres = (frequencies[0], frequencies[-1])
    fractions = (1e-6, 1.0 - 1e-6)
    best = (math.inf, 0.0, 0.0, 0.0, 0.0)
    for _ in range(FIT_ROUNDS):
        for centre in numpy.linspace(*centres, FIT_POINTS):
            for fraction in numpy.linspace(*fractions, FIT_POINTS):
                rms, lock_range, intercept = error(centre, fraction)
                if rms < best[0]:
                    best = (rms, float(centre), lock_range, intercept, float(fraction))
        if not math.isfinite(best[0]):
            raise MeasurementError("no lock range covers the locked codes and leaves out the unlocked ones")
        centre_step = (centres[1] - centres[0]) / (FIT_POINTS - 1)
        fraction_step = (fractions[1] - fractions[0]) / (FIT_POINTS - 1)
        centres = (best[1] - 2 * centre_step, best[1] + 2 * centre_step)
        fractions = (max(best[4] - 2 * fraction_step, 1e-9), min(best[4] + 2 * fraction_step, 1.0 - 1e-9))
    best = best[:4]
    rms, centre, lock_range, intercept = best
    if rms > worst_rms_ui:
        raise MeasurementError(f"the locked phases miss Adler's relation by {rms:.3f} UI rms")
    return centre, lock_range, intercept, rms


# RING TABLE FOR THE MODEL

def interpolated_frequencies(free_hz, codes=range(64)):
    """Free-running frequency at every code, linear between the measured codes, which must include both ends."""
    measured = sorted(free_hz)
    if not measured or measured[0] > min(codes) or measured[-1] < max(codes):
        raise MeasurementError("the measured codes must include both end codes")
    values = [free_hz[code] for code in measured]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise MeasurementError("the free-running frequency does not rise with code")
    return {code: float(numpy.interp(code, measured, values)) for code in codes}


def table_rows(free_hz, phase_ui, steps, centre_hz, lock_range_hz, mid=ring.MID_CODE, codes=64):
    """Rows (code, locked, phase_ui, settling_ps, dwell_ns, free_running_mhz) of a ring table from the measured
    codes.

    phase_ui maps each measured code to its locked phase (UI against the mid code) or None. A code between two
    measured locked codes is locked; one beyond the last measured locked code of a side is locked while Adler's
    relation keeps it inside the lock range, up to the first measured unlocked code. A phase not measured is
    interpolated in theta between the measured codes, or carried on at a clock period a turn beyond them.
    steps maps the codes entered by a one-code step to (settling_ps, dwell_ns); the others are left empty.
    """
    frequency = interpolated_frequencies(free_hz, range(codes))
    if phase_ui.get(mid) is None:
        raise MeasurementError(f"code {mid} is not locked")

    def theta(code):
        return math.asin(max(-1.0, min(1.0, (frequency[code] - centre_hz) / lock_range_hz)))

    locked = {mid}
    for sense in (-1, 1):
        code = mid + sense
        while 0 <= code < codes:
            if code in phase_ui:
                if phase_ui[code] is None:
                    break
            else:
                beyond = any((other - code) * sense > 0 and phase_ui[other] is not None for other in phase_ui)
                if not beyond and abs(frequency[code] - centre_hz) >= lock_range_hz:
                    break
            locked.add(code)
            code += sense
    known = sorted((theta(code), phase_ui[code]) for code in locked if code in phase_ui)
    thetas = [value for value, _ in known]
    phases = [value for _, value in known]
    slope = -UI_PER_PERIOD / (2 * math.pi)
    rows = []
    for code in range(codes):
        phase = ""
        if code in locked:
            if code in phase_ui:
                value = phase_ui[code]
            elif thetas[0] <= theta(code) <= thetas[-1]:
                value = float(numpy.interp(theta(code), thetas, phases))
            else:
                end = 0 if theta(code) < thetas[0] else -1
                value = phases[end] + slope * (theta(code) - thetas[end])
            phase = f"{value:.4f}"
        settling, dwell = steps.get(code, ("", ""))
        rows.append([str(code), "1" if code in locked else "0", phase,
                     f"{settling:.3f}" if settling != "" else "", f"{dwell:.1f}" if dwell != "" else "",
                     f"{frequency[code] / 1e6:.3f}"])
    return rows


# SETTLING

def settling_tau_s(table, previous, code, dwell_s, spread_ps):
    """Time constant of the detune's first-order lag for a step from previous to code, as the model defines it:
    the one for which the model's lag of ck0, dwell_s after the step, spreads by spread_ps over its last 10 ns.
    Zero where Adler's equation alone settles no faster; None beyond the longest time constant tried."""
    def spread(tau):
        return table.step_lag_spread_ps(previous, code, dwell_s, tau)

    if spread(0.0) >= spread_ps:
        return 0.0
    below = 0.0
    for tau in TAU_GRID_S:
        if spread(tau) >= spread_ps:
            break
        below = tau
    else:
        return None
    above = tau
    for _ in range(14):
        middle = (below + above) / 2
        if spread(middle) >= spread_ps:
            above = middle
        else:
            below = middle
    return (below + above) / 2


# SLICER

def decisions(time, clock, positive, negative, vdd, start=0.0):
    """Each clock rise after start with the slicer's decision: (clock s, bit, delay s), the bit 1 where the
    positive side's output (outn) falls through mid supply first, the delay from the clock's mid-supply rise.
    A clock rise after which neither output falls within the period raises."""
    time = numpy.asarray(time, dtype=float)
    rises = crossings(time, clock, vdd / 2, +1)
    rises = rises[rises >= start]
    if rises.size < 2:
        raise MeasurementError("fewer than two clock rises")
    period = float(numpy.median(numpy.diff(rises)))
    ones = crossings(time, positive, vdd / 2, -1)
    zeros = crossings(time, negative, vdd / 2, -1)
    result = []
    for rise in rises:
        if rise + period > time[-1]:
            break
        one = ones[(ones > rise) & (ones < rise + period)]
        zero = zeros[(zeros > rise) & (zeros < rise + period)]
        if not one.size and not zero.size:
            raise MeasurementError(f"no decision after the clock rise at {rise * 1e9:.3f} ns")
        first_one = one[0] if one.size else math.inf
        first_zero = zero[0] if zero.size else math.inf
        bit = 1 if first_one < first_zero else 0
        result.append((float(rise), bit, float(min(first_one, first_zero) - rise)))
    return result


def aperture(offsets, bits, delays, rising, late):
    """Flip point (s), aperture (s) and the settled decision delay (s) of data edges placed at offsets from the
    clock rise.

    A data edge placed well before the clock is decided as the new bit, one well after as the old, and the flip
    point is midway between the last offset decided new and the first decided old. The settled delay is the
    median delay of the offsets more than a third of the sweep from the flip point, and the aperture the width of
    the offsets whose decision comes more than late after it, with one offset step added.
    """
    offsets = numpy.asarray(offsets, dtype=float)
    bits = numpy.asarray(bits, dtype=int)
    delays = numpy.asarray(delays, dtype=float)
    if offsets.ndim != 1 or offsets.size < 5 or bits.shape != offsets.shape or delays.shape != offsets.shape:
        raise MeasurementError("offsets, bits and delays must be equal rows of five or more")
    order = numpy.argsort(offsets)
    offsets, bits, delays = offsets[order], bits[order], delays[order]
    new = 1 if rising else 0
    early = bits == new
    if not early[0] or early[-1]:
        raise MeasurementError("the sweep does not reach from a new-bit decision to an old-bit one")
    flips = numpy.nonzero(early[:-1] != early[1:])[0]
    if flips.size != 1:
        raise MeasurementError(f"the decision flips {flips.size} times over the sweep")
    flip = float((offsets[flips[0]] + offsets[flips[0] + 1]) / 2)
    far = numpy.abs(offsets - flip) > (offsets[-1] - offsets[0]) / 3
    if numpy.count_nonzero(far) < 2:
        raise MeasurementError("too few offsets far from the flip point")
    settled = float(numpy.median(delays[far]))
    slow = offsets[delays > settled + late]
    step = float(numpy.min(numpy.diff(offsets)))
    width = float(slow[-1] - slow[0]) + step if slow.size else step
    return flip, width, settled


# CLOCK PAD TO DECISION

def pad_delays(pad_edges, decision_edges, period, expected):
    """Mean delay from each pad rise to the decision that follows it by about expected (within half a period),
    and its spread (s)."""
    pad_edges = numpy.asarray(pad_edges, dtype=float)
    decision_edges = numpy.asarray(decision_edges, dtype=float)
    if pad_edges.size < 2 or decision_edges.size < 2:
        raise MeasurementError("too few pad rises or decisions")
    delays = []
    for pad in pad_edges:
        near = decision_edges[numpy.abs(decision_edges - pad - expected) < period / 2]
        if near.size == 1:
            delays.append(near[0] - pad)
    if len(delays) < 2:
        raise MeasurementError("fewer than two pad rises have a decision near the expected delay")
    return float(numpy.mean(delays)), float(numpy.ptp(delays))
