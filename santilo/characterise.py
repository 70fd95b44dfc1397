"""Block measurements for the lane model: lock edges and the model's ring table from measured codes, code
settling, slicer aperture and offset, and the clock pad to slicer decision delay."""

import math

import numpy

from santilo import ring
from santilo.measure import MeasurementError, crossings

UI_PER_PERIOD = 4
TAU_GRID_S = [0.25e-9 * 1.5 ** n for n in range(16)]  # 0.25 to 110 ns

# Pad to ck0 decision at the mid code, to pick the decision that belongs to a pad rise; 1.12 to 1.48 ns measured
# at tt, ss and ff. A pick a period off shows as a spread over codes and slicers beyond half a UI, which raises.
CLOCK_DELAY_GUESS_S = 1.3e-9
PIN_TO_DECISION_S = 200e-12  # longest clock pin to decision; 44 to 45 ps at tt


# LOCK EDGES

def lock_edges(free_hz, phase_ui, mid=ring.MID_CODE):
    """Free-running frequencies (Hz) of the lower and upper lock edge, each midway between the last locked and
    the first unlocked measured code outward from the mid code, as the model takes them from a ring table; None
    on a side whose locked run reaches its last measured code. Also the edge's uncertainty, half the distance."""
    if phase_ui.get(mid) is None:
        raise MeasurementError(f"code {mid} is not locked")
    missing = [code for code in phase_ui if code not in free_hz]
    if missing:
        raise MeasurementError(f"codes {missing} have no free-running frequency")
    edges = []
    for sense in (-1, 1):
        side = sorted((code for code in phase_ui if (code - mid) * sense > 0), key=lambda code: abs(code - mid))
        last, edge = mid, None
        for code in side:
            if phase_ui[code] is None:
                edge = ((free_hz[last] + free_hz[code]) / 2, abs(free_hz[last] - free_hz[code]) / 2)
                break
            last = code
        edges.append(edge)
    return edges


# LOCKED PHASES

def anchored_phases(lags_s, anchor_ui, ui, clock_period):
    """Locked phases (UI) of a sweep that starts at its anchor code, shifted so that the anchor takes anchor_ui,
    its phase from another run. lags_s holds each code's settled lag (s) in the order held, or None where the code
    did not hold; that code and every one after it stay None."""
    codes = list(lags_s)
    if not codes or lags_s[codes[0]] is None:
        raise MeasurementError("the sweep's anchor code did not lock")
    anchor = lags_s[codes[0]]
    phases, ended = {}, False
    for code in codes:
        ended = ended or lags_s[code] is None
        phases[code] = None if ended else anchor_ui + math.remainder(lags_s[code] - anchor, clock_period) / ui
    return phases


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


def table_rows(free_hz, phase_ui, steps, centre_hz=None, lock_range_hz=None, mid=ring.MID_CODE, codes=64):
    """Rows (code, locked, phase_ui, settling_ps, dwell_ns, free_running_mhz) of a ring table from the measured
    codes.

    phase_ui maps each measured code to its locked phase (UI against the mid code) or None. A code between two
    measured locked codes is locked, and one between the last locked and the first unlocked measured code is
    locked when its free-running frequency lies inside the lock edge midway between theirs. A phase not measured
    is interpolated linearly in Adler's theta, given the centre and lock range, or else linearly in frequency,
    and carried on at a clock period a turn beyond the measured codes. steps maps the codes entered by a
    one-code step to (settling_ps, dwell_ns); the others are left empty.
    """
    frequency = interpolated_frequencies(free_hz, range(codes))
    low, high = lock_edges(free_hz, phase_ui, mid)
    locked = set()
    for code in range(codes):
        if code in phase_ui:
            inside = phase_ui[code] is not None
        else:
            inside = (low is None or frequency[code] > low[0]) and (high is None or frequency[code] < high[0])
        if inside:
            locked.add(code)
    run = {mid}
    for sense in (-1, 1):
        code = mid + sense
        while code in locked:
            run.add(code)
            code += sense
    if centre_hz is None:
        def position(code):
            return frequency[code]
        slope = None
    else:
        def position(code):
            return math.asin(max(-1.0, min(1.0, (frequency[code] - centre_hz) / lock_range_hz)))
        slope = -UI_PER_PERIOD / (2 * math.pi)
    known = sorted((position(code), phase_ui[code]) for code in run if code in phase_ui)
    places = [value for value, _ in known]
    phases = [value for _, value in known]
    rows = []
    for code in range(codes):
        phase = ""
        if code in run:
            if code in phase_ui:
                value = phase_ui[code]
            elif places[0] <= position(code) <= places[-1]:
                value = float(numpy.interp(position(code), places, phases))
            else:
                end = 0 if position(code) < places[0] else -1
                local = slope
                if local is None:
                    neighbour = 1 if end == 0 else -2
                    local = (phases[neighbour] - phases[end]) / (places[neighbour] - places[end])
                value = phases[end] + local * (position(code) - places[end])
            phase = f"{value:.4f}"
        settling, dwell = steps.get(code, ("", ""))
        rows.append([str(code), "1" if code in run else "0", phase,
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


def sweep_by_sense(plan, decided, start, period, ui):
    """Offsets, bits and delays of the planned data edges, gathered by sense over the slicers.

    plan holds (cycle, slicer, offset, rising) for each data edge, placed offset after the slicer's clock rise in
    that cycle; decided maps each slicer to its decisions (clock s, bit, delay s), whose clock rises fall at start
    plus the slicer's quarter phase plus whole periods. A planned edge whose decision is missing raises."""
    found = {}
    for slicer, decisions_found in decided.items():
        for rise, bit, delay in decisions_found:
            found[(slicer, round((rise - start - slicer * ui) / period))] = (bit, delay)
    result = {}
    for rising in (True, False):
        chosen = [(offset, *found[(slicer, cycle)]) for cycle, slicer, offset, edge in plan
                  if edge == rising and (slicer, cycle) in found]
        if len(chosen) != sum(1 for *_, edge in plan if edge == rising):
            raise MeasurementError("a slicer decision is missing")
        result[rising] = tuple(zip(*chosen)) if chosen else ((), (), ())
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


def pin_delays(pad_edges, pin_edges, decision_edges, period, expected, longest):
    """Mean delay from each pad rise to the clock pin's rise before the decision picked as pad_delays picks it,
    and the mean delay from that pin rise to the decision (s). A decision with no pin rise within longest before
    it raises."""
    pad_edges = numpy.asarray(pad_edges, dtype=float)
    pin_edges = numpy.asarray(pin_edges, dtype=float)
    decision_edges = numpy.asarray(decision_edges, dtype=float)
    if pad_edges.size < 2 or pin_edges.size < 2 or decision_edges.size < 2:
        raise MeasurementError("too few pad rises, pin rises or decisions")
    to_pin, to_decision = [], []
    for pad in pad_edges:
        near = decision_edges[numpy.abs(decision_edges - pad - expected) < period / 2]
        if near.size != 1:
            continue
        before = pin_edges[pin_edges < near[0]]
        if before.size == 0 or near[0] - before[-1] > longest:
            raise MeasurementError(f"no clock pin rise within {longest * 1e12:.0f} ps before the decision at "
                                   f"{near[0] * 1e9:.3f} ns")
        to_pin.append(before[-1] - pad)
        to_decision.append(near[0] - before[-1])
    if len(to_pin) < 2:
        raise MeasurementError("fewer than two pad rises have a decision near the expected delay")
    return float(numpy.mean(to_pin)), float(numpy.mean(to_decision))


def source_delay(pad_edges, first_rise, period):
    """Delay from the forwarded clock's source rises (first_rise plus whole periods) to the pad's rises, on the
    circle of one period; a spread of more than a tenth of a period raises."""
    pad_edges = numpy.asarray(pad_edges, dtype=float)
    if pad_edges.size < 2 or not numpy.all(numpy.isfinite(pad_edges)):
        raise MeasurementError("too few pad rises")
    delay = ring.circular_mean(pad_edges - first_rise, period)
    wrapped = (pad_edges - first_rise - delay + period / 2) % period - period / 2
    if numpy.ptp(wrapped) > period / 10:
        raise MeasurementError(f"the pad's rises spread by {numpy.ptp(wrapped) * 1e12:.0f} ps against the source")
    return delay


def sampling_delays(pin_delays_s, phase_ui, sampling_offset_s, ui):
    """The lane model's clock delay and each slicer's spacing error from the pad to clock pin delays by (code,
    tap): pin delay plus the slicer's sampling offset less (tap + locked phase) UI, averaged over codes and taps,
    and each tap's own mean less that."""
    if not pin_delays_s:
        raise MeasurementError("no pad to pin delays")
    taps = sorted({tap for _, tap in pin_delays_s})
    codes = sorted({code for code, _ in pin_delays_s})
    if any((code, tap) not in pin_delays_s for code in codes for tap in taps):
        raise MeasurementError("a code lacks a tap's pad to pin delay")
    missing = [code for code in codes if phase_ui.get(code) is None]
    if missing:
        raise MeasurementError(f"codes {missing} have no locked phase")
    sampling = {(code, tap): delay + sampling_offset_s - (tap + phase_ui[code]) * ui
                for (code, tap), delay in pin_delays_s.items()}
    clock_delay = float(numpy.mean(list(sampling.values())))
    spacing = [float(numpy.mean([sampling[(code, tap)] for code in codes])) - clock_delay for tap in taps]
    return clock_delay, spacing
