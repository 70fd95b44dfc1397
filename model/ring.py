"""Injection-locked ring of one lane: Adler's phase, the detune code's settling and the ring bench's table."""

import bisect
import csv
import math
import re
from pathlib import Path

CLOCK_HZ = 400e6
CLOCK_PERIOD_S = 1 / CLOCK_HZ
UI_PER_PERIOD = 4
UI_S = CLOCK_PERIOD_S / UI_PER_PERIOD
CODES = 64
MID_CODE = 32
COLUMNS = ("code", "locked", "phase_ui", "settling_ps", "dwell_ns", "free_running_mhz")
BIAS_UNITS = 114  # ring_bias units with the band code at zero, one more a band LSB
SETTLED_PS = 1.0  # the ring bench's settling bound on the lag
SETTLED_SPAN_S = 10e-9  # over the code's last 10 ns
END_MARGIN = 1.005  # least lock range of a one-sided fit, of the one that just holds the end code
STEPS_A_PERIOD = 4  # integration steps of the settling fit
TAU_GRID_S = [0.5e-9 * 1.5 ** n for n in range(14)]  # 0.5 to 97 ns


class TableError(ValueError):
    pass


# ADLER

def detune(free_running_hz, clock_hz=CLOCK_HZ, offset_hz=0.0):
    """Free-running detuning of the ring from the injected clock (rad/s), less the injection-off offset."""
    return 2 * math.pi * (free_running_hz - clock_hz - offset_hz)


def dtheta_dt(theta, detune, lock_range):
    return detune - lock_range * math.sin(theta)


def steady_theta(detune, lock_range):
    """Stable locked phase (rad), or None past the lock edge."""
    if lock_range <= 0 or abs(detune) >= lock_range:
        return None
    return math.asin(detune / lock_range)


def beat_frequency_hz(detune, lock_range):
    """Slip rate of the ring past the lock edge; zero inside it."""
    if abs(detune) <= lock_range:
        return 0.0
    return math.sqrt(detune * detune - lock_range * lock_range) / (2 * math.pi)


def theta_after(theta, detune, lock_range, duration_s):
    """Phase after duration_s at constant detune, the exact solution of dtheta_dt.

    With u = tan(theta / 2), Adler's equation is a Riccati equation in u, so u moves by a Moebius map whose
    matrix is exp(A t), A = [[-L/2, D/2], [-D/2, L/2]]. The map gives theta modulo 2 pi only; the whole turns
    are recovered because the true change lies within lock_range * duration_s of detune * duration_s, which
    must stay below pi.
    """
    if lock_range == 0:
        return theta + detune * duration_s
    reach = lock_range * abs(duration_s)
    if reach >= 3.0:
        half = theta_after(theta, detune, lock_range, duration_s / 2)
        return theta_after(half, detune, lock_range, duration_s / 2)
    k_squared = (lock_range * lock_range - detune * detune) / 4
    if k_squared > 0:
        k = math.sqrt(k_squared)
        even, odd = math.cosh(k * duration_s), math.sinh(k * duration_s) / k
    elif k_squared < 0:
        k = math.sqrt(-k_squared)
        even, odd = math.cos(k * duration_s), math.sin(k * duration_s) / k
    else:
        even, odd = 1.0, duration_s
    sine, cosine = math.sin(theta / 2), math.cos(theta / 2)
    sine_after = even * sine + odd * (-lock_range * sine + detune * cosine) / 2
    cosine_after = even * cosine + odd * (-detune * sine + lock_range * cosine) / 2
    drift = theta + detune * duration_s
    change = 2 * math.atan2(sine_after, cosine_after) - drift
    return drift + change - 2 * math.pi * math.floor(change / (2 * math.pi) + 0.5)


# SETTLING AND BAND

def lagged(start, target, elapsed_s, tau_s):
    """First-order lag from start towards target, elapsed_s after the step."""
    if tau_s <= 0 or elapsed_s == math.inf:
        return target
    return target + (start - target) * math.exp(-elapsed_s / tau_s)


def band_scale(band, table_band):
    """Free-running frequency at a band code against the table's band code, the frequency taken proportional to
    the ring's bias current."""
    return (BIAS_UNITS + band) / (BIAS_UNITS + table_band)


# TAP PHASE

class TapPhase:
    """Lag of ck0 behind the injected clock (UI against the mid code) as a monotone function of theta.

    Interpolated between the table's locked codes, and across the unstable half-turn from the last locked code
    to the first one a turn later, so that each whole turn of theta moves the lag by a clock period, earlier.
    """

    def __init__(self, thetas, phases_ui):
        if len(thetas) < 2 or any(b <= a for a, b in zip(thetas, thetas[1:])):
            raise TableError("the locked codes' Adler phases must rise with code")
        if any(b >= a for a, b in zip(phases_ui, phases_ui[1:])):
            raise TableError("the locked phase must fall with code")
        self.thetas = list(thetas) + [thetas[0] + 2 * math.pi]
        self.phases = list(phases_ui) + [phases_ui[0] - UI_PER_PERIOD]
        self.first = thetas[0]

    def theta(self, phase_ui):
        """Inverse of phase_ui."""
        turns = math.floor((self.phases[0] - phase_ui) / UI_PER_PERIOD)
        reduced = phase_ui + UI_PER_PERIOD * turns
        index = len(self.phases) - 1
        while index > 1 and self.phases[index - 1] <= reduced:
            index -= 1
        theta_a, theta_b = self.thetas[index - 1], self.thetas[index]
        phase_a, phase_b = self.phases[index - 1], self.phases[index]
        return theta_a + (theta_b - theta_a) * (reduced - phase_a) / (phase_b - phase_a) + 2 * math.pi * turns

    def phase_ui(self, theta):
        turns = math.floor((theta - self.first) / (2 * math.pi))
        reduced = theta - 2 * math.pi * turns
        index = min(bisect.bisect_right(self.thetas, reduced), len(self.thetas) - 1)
        theta_a, theta_b = self.thetas[index - 1], self.thetas[index]
        phase_a, phase_b = self.phases[index - 1], self.phases[index]
        return phase_a + (phase_b - phase_a) * (reduced - theta_a) / (theta_b - theta_a) - UI_PER_PERIOD * turns


# TABLE

def _number(text, name, code, path):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path}: garbled {name} at code {code}: {text!r}") from None
    if not math.isfinite(value):
        raise TableError(f"{path}: {name} at code {code} is not finite")
    return value


def _optional(text, name, code, path):
    return None if text.strip() == "" else _number(text, name, code, path)


class RingTable:
    """The ring bench's 64-code table at one corner and the Adler fit it gives.

    The lock edges lie midway between the free-running frequencies of the last locked and first unlocked code
    on each side. With both edges in the table the lock range is half their distance and the offset their mean
    less the clock. With one edge (the locked run reaches an end code) the lock range is the one for which the
    phase falls against theta at a clock period a turn over the locked codes, as it does at the corners with two
    edges, but no less than 0.5 % above the least that keeps the end code locked; the offset then follows from
    the edge.
    """

    def __init__(self, codes, locked, phase_ui, settling_ps, dwell_ns, free_running_hz, band, corner, source=""):
        self.codes = list(codes)
        self.locked = [bool(value) for value in locked]
        self.phase_ui = list(phase_ui)
        self.settling_ps = list(settling_ps)
        self.dwell_ns = list(dwell_ns)
        self.free_running_hz = list(free_running_hz)
        self.band = band
        self.corner = corner
        self.source = source
        self._check()
        self.locked_codes = [code for code in self.codes if self.locked[code]]
        self.lock_range_hz, self.offset_hz = self._fit()
        self.lock_range = 2 * math.pi * self.lock_range_hz
        thetas = [self.theta(code) for code in self.locked_codes]
        self.tap = TapPhase(thetas, [self.phase_ui[code] for code in self.locked_codes])
        self._taus = None

    @classmethod
    def from_csv(cls, path):
        path = Path(path)
        text = path.read_text()
        header = [line for line in text.splitlines() if line.startswith("#")]
        corner = re.search(r"--corner (\w+)", " ".join(header))
        band = re.search(r"band code (\d+)", " ".join(header))
        if not corner or not band:
            raise TableError(f"{path}: the header names no corner or no band code")
        body = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
        rows = list(csv.reader(body))
        if not rows or tuple(name.strip() for name in rows[0]) != COLUMNS:
            raise TableError(f"{path}: columns must be {', '.join(COLUMNS)}")
        values = {name: [] for name in COLUMNS}
        for row in rows[1:]:
            if len(row) != len(COLUMNS):
                raise TableError(f"{path}: row {row} does not have {len(COLUMNS)} fields")
            code = row[0].strip()
            if not code.isdigit():
                raise TableError(f"{path}: garbled code {code!r}")
            code = int(code)
            if row[1].strip() not in ("0", "1"):
                raise TableError(f"{path}: locked at code {code} must be 0 or 1")
            values["code"].append(code)
            values["locked"].append(row[1].strip() == "1")
            values["phase_ui"].append(_optional(row[2], "phase_ui", code, path))
            values["settling_ps"].append(_optional(row[3], "settling_ps", code, path))
            values["dwell_ns"].append(_optional(row[4], "dwell_ns", code, path))
            values["free_running_mhz"].append(_number(row[5], "free_running_mhz", code, path))
        return cls(values["code"], values["locked"], values["phase_ui"], values["settling_ps"], values["dwell_ns"],
                   [mhz * 1e6 for mhz in values["free_running_mhz"]], int(band.group(1)), corner.group(1), str(path))

    def clipped(self, low_code, high_code):
        """The same table with every code outside low_code to high_code made unlocked."""
        inside = [self.locked[code] and low_code <= code <= high_code for code in self.codes]
        phases = [phase if keep else None for phase, keep in zip(self.phase_ui, inside)]
        return RingTable(self.codes, inside, phases, self.settling_ps, self.dwell_ns, self.free_running_hz,
                         self.band, self.corner, f"{self.source} clipped to codes {low_code} to {high_code}")

    def _check(self):
        where = self.source or "ring table"
        if self.codes != list(range(CODES)):
            raise TableError(f"{where}: the table must hold codes 0 to {CODES - 1} once each, in order")
        if not self.locked[MID_CODE]:
            raise TableError(f"{where}: code {MID_CODE} is not locked")
        run = [code for code in self.codes if self.locked[code]]
        if run != list(range(run[0], run[-1] + 1)):
            raise TableError(f"{where}: the locked codes must be one run")
        for code in run:
            if self.phase_ui[code] is None:
                raise TableError(f"{where}: locked code {code} has no phase")
        if abs(self.phase_ui[MID_CODE]) > 1e-9:
            raise TableError(f"{where}: the phase at code {MID_CODE} must be zero")
        for a, b in zip(run, run[1:]):
            if self.phase_ui[b] >= self.phase_ui[a]:
                raise TableError(f"{where}: the locked phase does not fall from code {a} to code {b}")
        for a, b in zip(self.codes, self.codes[1:]):
            if self.free_running_hz[b] <= self.free_running_hz[a]:
                raise TableError(f"{where}: the free-running frequency does not rise from code {a} to code {b}")

    def lock_edges_hz(self):
        """Free-running frequencies of the lower and upper lock edge, each None where the locked run reaches the
        end of the table."""
        first, last = self.locked_codes[0], self.locked_codes[-1]
        frequency = self.free_running_hz
        low = (frequency[first - 1] + frequency[first]) / 2 if first > 0 else None
        high = (frequency[last] + frequency[last + 1]) / 2 if last < CODES - 1 else None
        return low, high

    def _fit(self):
        low, high = self.lock_edges_hz()
        if low is not None and high is not None:
            return (high - low) / 2, (high + low) / 2 - CLOCK_HZ
        if low is None and high is None:
            raise TableError(f"{self.source}: every code locks, so the table has no lock edge")
        frequencies = [self.free_running_hz[code] for code in self.locked_codes]
        phases = [self.phase_ui[code] for code in self.locked_codes]
        edge = high if high is not None else low
        side = 1 if high is not None else -1
        far = frequencies[0] if side > 0 else frequencies[-1]
        least = abs(edge - far) / 2

        def slope(lock_range_hz):
            offset = edge - side * lock_range_hz - CLOCK_HZ
            thetas = [math.asin((f - CLOCK_HZ - offset) / lock_range_hz) for f in frequencies]
            mean_theta, mean_phase = sum(thetas) / len(thetas), sum(phases) / len(phases)
            covariance = sum((t - mean_theta) * (p - mean_phase) for t, p in zip(thetas, phases))
            return covariance / sum((t - mean_theta) ** 2 for t in thetas)

        target = -UI_PER_PERIOD / (2 * math.pi)
        low_range, high_range = least * END_MARGIN, least * 20
        if slope(low_range) <= target:
            return low_range, edge - side * low_range - CLOCK_HZ
        if slope(high_range) >= target:
            raise TableError(f"{self.source}: no lock range gives a phase slope of a clock period a turn")
        for _ in range(100):
            middle = (low_range + high_range) / 2
            if slope(middle) > target:
                low_range = middle
            else:
                high_range = middle
        lock_range_hz = (low_range + high_range) / 2
        return lock_range_hz, edge - side * lock_range_hz - CLOCK_HZ

    def theta(self, code, scale=1.0):
        """Settled locked phase (rad) at a code, or None where the code does not lock."""
        return steady_theta(detune(self.free_running_hz[code] * scale, CLOCK_HZ, self.offset_hz * scale),
                            self.lock_range * scale)

    def settled_phase_ui(self, code):
        """Settled lag of ck0 at a code (UI against the mid code), from the fitted Adler phase."""
        theta = self.theta(code)
        if theta is None:
            raise ValueError(f"code {code} does not lock at {self.corner}")
        return self.tap.phase_ui(theta)

    @property
    def settling_taus_s(self):
        """Time constant of the detune's first-order lag at each locked code (seconds by code), fitted so that the
        model's lag of ck0 after the code's step has the spread that the bench read when it left the code.

        The bench steps outward from the mid code, so each code is entered settled from its neighbour nearer the
        mid code, and it holds a code until the lag's spread over the last 10 ns is within 1 ps, reading once a
        clock period. The model's lag follows the lagged detune through Adler's equation, so the ring's own
        response (time constant 1 / (lock_range cos theta)) is not counted twice. A code that read settled at the
        first check only bounds the time constant and is left out; a code whose step Adler's equation alone
        settles no faster than the bench saw gets zero.
        """
        if self._taus is None:
            dwells = [self.dwell_ns[code] for code in self.locked_codes
                      if code != MID_CODE and self.dwell_ns[code] is not None]
            first_check = min(dwells, default=0.0)
            self._taus = {}
            for code in self.locked_codes:
                if code == MID_CODE or self.dwell_ns[code] is None or self.dwell_ns[code] <= first_check:
                    continue
                previous = code + 1 if code < MID_CODE else code - 1
                spread = self.settling_ps[code] if self.settling_ps[code] else SETTLED_PS
                tau = self._fitted_tau(previous, code, self.dwell_ns[code] * 1e-9, spread)
                if tau is not None:
                    self._taus[code] = tau
            if not self._taus:
                raise TableError(f"{self.source}: no code step gives a settling time constant")
        return self._taus

    @property
    def settling_tau_typical_s(self):
        ordered = sorted(self.settling_taus_s.values())
        return ordered[len(ordered) // 2]

    @property
    def settling_tau_worst_s(self):
        return max(self.settling_taus_s.values())

    def step_lag_spread_ps(self, previous, code, held_s, tau_s, span_s=SETTLED_SPAN_S):
        """Spread of the model's lag of ck0 over the last span_s of code held_s after a step from previous."""
        start = detune(self.free_running_hz[previous], CLOCK_HZ, self.offset_hz)
        target = detune(self.free_running_hz[code], CLOCK_HZ, self.offset_hz)
        theta = steady_theta(start, self.lock_range)
        step = CLOCK_PERIOD_S / STEPS_A_PERIOD
        lags = []
        for index in range(round(held_s / step)):
            now = (index + 0.5) * step
            theta = theta_after(theta, lagged(start, target, now, tau_s), self.lock_range, step)
            if (index + 1) % STEPS_A_PERIOD == 0 and (index + 1) * step > held_s - span_s - step / 2:
                lags.append(self.tap.phase_ui(theta) * UI_S * 1e12)
        return max(lags) - min(lags)

    def _fitted_tau(self, previous, code, dwell_s, spread_ps):
        def spread(tau):
            return self.step_lag_spread_ps(previous, code, dwell_s, tau)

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
        for _ in range(12):
            middle = (below + above) / 2
            if spread(middle) >= spread_ps:
                above = middle
            else:
                below = middle
        return (below + above) / 2
