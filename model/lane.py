"""One lane for the logic's testbench: transmitted bits in, rx_clk200 edges and retimer words out."""

import math
import random as random_module

from model import ring, sampling
from model.ring import CLOCK_HZ, CLOCK_PERIOD_S, MID_CODE, UI_PER_PERIOD, UI_S, theta_after

WORD_BITS = 8
WORD_S = WORD_BITS * UI_S  # clk200 period
LATENCY_UI = 16  # clk200 launch to the slicer, whole UI
UNLOCKED_SCALE = 1.15  # free-running frequency of a ring that never locks
KEPT_BITS = 4096  # transmitted bits kept behind the sampling point
EDGE_TOLERANCE_S = 1e-15
QUIET_RAD = 1e-4
UI_A_RADIAN = UI_PER_PERIOD / (2 * math.pi)
SETTLED_TAUS = 40  # a lag this many time constants old has reached its target to 4e-18


def eye_centre_error_ui(table, code, skew_ui):
    """Distance (UI) from the settled phase of ck0 at code to the nearest eye centre, for a lane of skew_ui."""
    position = table.settled_phase_ui(code) + skew_ui
    return abs(position - round(position))


class LaneModel:
    """A lane's ring, slicers and retimer, bit by bit.

    The forwarded clock rises at multiples of 2.5 ns. The eye centre of bit k of the line (bit i of the word
    launched at w * 5 ns is bit 8 w + i) reaches the slicers at (k + 16) UI + clock_delay_s - skew_ui UI, so
    that ck0 of a ring settled at code 32 decides skew_ui after an eye centre. The ring's phase against the
    clock is stepped once a clock period by the exact solution of Adler's equation, with the detune of that
    period; a change of code, band or injection takes effect at the next clock period.

    clock_jitter is a TransmitJitter whose slot 4 n delays the clock's rising edge of period n. The clock is
    injected once a period, at its rising edge, so the falling edge's slot 4 n + 2 is not used. The ring's
    edge can't jump when the clock's does, so its lag behind the clock takes up the clock's move, and Adler's
    equation then pulls it back. A data crossing takes its jitter from its crossings object, by the slot
    nearest its boundary in the clock pad's time, which is the clock's slot of the same launch in a lane whose
    clock and data share cells and lines.
    """

    def __init__(self, table, skew_ui=0.0, closure_s=sampling.CLOSURE_S, seed=1, settling_tau_s=None,
                 frequency_scale=1.0, clock_delay_s=sampling.CLOCK_DELAY_S, transitions=True, locks=True,
                 word_parity=None, aperture_s=sampling.APERTURE_S, offsets_s=(0.0,) * 4,
                 spacing_errors_s=(0.0,) * 4, clock_jitter=None, crossings=None):
        if word_parity not in (None, 0, 1):
            raise ValueError("word_parity must be 0, 1 or None")
        if len(offsets_s) != sampling.TAPS or len(spacing_errors_s) != sampling.TAPS:
            raise ValueError("offsets_s and spacing_errors_s need one value a tap")
        self.table = table
        self.tap_phase_ui = table.tap.phase_ui
        self.skew_ui = skew_ui
        self.random = random_module.Random(seed)
        self.settling_tau_s = settling_tau_s
        self.frequency_scale = frequency_scale * (1.0 if locks else UNLOCKED_SCALE)
        self.clock_delay_s = clock_delay_s
        self.transitions = transitions
        self.locks = locks
        self.word_parity = self.random.randrange(2) if word_parity is None else word_parity
        self.aperture_s = aperture_s
        self.offsets_s = tuple(offsets_s)
        self.spacing_errors_s = tuple(spacing_errors_s)
        self.tap_delays_s = [sampling.sampling_instant_s(0.0, tap, clock_delay_s, spacing_errors_s[tap])
                             for tap in range(sampling.TAPS)]
        self.clock_jitter = clock_jitter
        self.crossings = crossings if crossings is not None else sampling.UniformClosure(closure_s)
        self.data_start_s = LATENCY_UI * UI_S + clock_delay_s - skew_ui * UI_S

        # settings
        self.band = table.band
        self.code = MID_CODE
        self.injection = True
        target = self.band_frequency_hz(self.band, self.code)
        self.frequency_start_hz, self.frequency_target_hz = target, target
        self.frequency_since_s, self.frequency_tau_s = 0.0, 0.0

        # ring state at the clock grid
        self.period, self.grid_s = 0, 0.0
        self.clock_shift_s = self._clock_shift_s(0)  # delay of the clock's rising edge this period
        theta = ring.steady_theta(*self._detune_and_lock_range(0.0))
        self.theta = 0.0 if theta is None else theta
        self.free_running, self.free_lag_ui = False, 0.0
        self._start_step()
        self.cycle = -1  # last ring period whose edge is known
        self.edges = {}
        self.last_lag_s = 0.0
        self.word_cycle = None  # ring period of the last rx_clk200 edge handed out

        # line
        self.line = []
        self.line_first = None  # bit index of line[0]
        self.sent_first = None
        self.crossing_cache = {}

    # SETTINGS

    def band_frequency_hz(self, band, code):
        """Free-running frequency of this lane's ring at a band and detune code."""
        return (self.table.free_running_hz[code] * ring.band_scale(band, self.table.band)
                * self.frequency_scale)

    def _retarget(self, time_s, tau_s):
        self.frequency_start_hz = self.frequency_hz(time_s)
        self.frequency_target_hz = self.band_frequency_hz(self.band, self.code)
        self.frequency_since_s, self.frequency_tau_s = time_s, tau_s

    def set_detune(self, code, time_s):
        if not 0 <= code < ring.CODES:
            raise ValueError(f"detune code {code} out of range")
        self.code = code
        self._retarget(time_s, self._tau_s(code))

    def set_band(self, code, time_s):
        if not 0 <= code < 128:
            raise ValueError(f"band code {code} out of range")
        self.band = code
        self._retarget(time_s, self._tau_s(None))

    def set_injection(self, on, time_s):
        self.injection = bool(on)

    def _tau_s(self, code):
        if self.settling_tau_s is not None:
            return self.settling_tau_s
        return self.table.settling_taus_s.get(code, self.table.settling_tau_typical_s)

    # RING

    def frequency_hz(self, time_s):
        """Free-running frequency of the ring at time_s, the last setting reached through its first-order lag."""
        elapsed = time_s - self.frequency_since_s
        if elapsed > SETTLED_TAUS * self.frequency_tau_s:
            return self.frequency_target_hz
        return ring.lagged(self.frequency_start_hz, self.frequency_target_hz, max(0.0, elapsed),
                           self.frequency_tau_s)

    def _detune_and_lock_range(self, time_s):
        frequency = self.frequency_hz(time_s)
        if not self.injection:
            return ring.detune(frequency), 0.0
        scale = ring.band_scale(self.band, self.table.band) * self.frequency_scale
        lock_range = self.table.lock_range * scale if self.locks else 0.0
        return ring.detune(frequency, CLOCK_HZ, self.table.offset_hz * scale), lock_range

    def _start_step(self):
        self.step_detune, self.step_lock_range = self._detune_and_lock_range(self.grid_s + CLOCK_PERIOD_S / 2)
        free = self.step_lock_range == 0
        if free != self.free_running:
            self._change_edge_map(free)

    def _change_edge_map(self, free):
        """Switch the edges between the tap phase of a locked ring and the even spacing of a free one, keeping the
        edge where it is. An injected ring's taps sit at the tap phase of theta behind the clock as it arrives;
        without injection theta only counts turns against the ideal clock, so theta is mapped back through the
        inverse tap phase when injection returns."""
        shift_ui = self.clock_shift_s / UI_S
        if free:
            self.free_lag_ui = self.tap_phase_ui(self.theta) + shift_ui + self.theta * UI_A_RADIAN
        else:
            self.theta = self.table.tap.theta(self.free_lag_ui - self.theta * UI_A_RADIAN - shift_ui)
        self.free_running = free

    def lag_ui(self, theta):
        """Lag of ck0 behind the ideal clock (UI against the mid code) at ring phase theta."""
        if self.free_running:
            return self.free_lag_ui - theta * UI_A_RADIAN
        return self.tap_phase_ui(theta) + self.clock_shift_s / UI_S

    def _theta_after(self, theta, duration_s):
        """theta_after with this clock period's detune; a phase that moves less than 1e-4 rad a period (0.04 ps)
        is stepped by Euler's rule, whose fixed point is the exact locked phase."""
        rate = ring.dtheta_dt(theta, self.step_detune, self.step_lock_range)
        if abs(rate) * CLOCK_PERIOD_S < QUIET_RAD:
            return theta + rate * duration_s
        return theta_after(theta, self.step_detune, self.step_lock_range, duration_s)

    def _clock_shift_s(self, period):
        return 0.0 if self.clock_jitter is None else self.clock_jitter.at(UI_PER_PERIOD * period)

    def _advance(self):
        self.theta = self._theta_after(self.theta, CLOCK_PERIOD_S)
        self.period += 1
        self.grid_s = self.period * CLOCK_PERIOD_S
        shift = self._clock_shift_s(self.period)
        if shift != self.clock_shift_s:
            if not self.free_running:
                move_ui = (shift - self.clock_shift_s) / UI_S
                self.theta = self.table.tap.theta(self.tap_phase_ui(self.theta) - move_ui)
            self.clock_shift_s = shift
        self._start_step()

    def theta_at(self, time_s):
        """Ring phase (rad, unwrapped) against the clock as it arrives, or against the ideal clock while free."""
        while time_s >= self.grid_s + CLOCK_PERIOD_S:
            self._advance()
        return self._theta_after(self.theta, time_s - self.grid_s)

    def _ring_edge_s(self, cycle):
        """Time of the ring's ck0 edge that starts ring period cycle: t = cycle T + tap phase(theta(t)) UI.

        Solved by iteration from the last edge's lag, which converges at once on a settled ring.
        """
        base = cycle * CLOCK_PERIOD_S
        time = base + self.last_lag_s
        for _ in range(8):
            lag = self.lag_ui(self.theta_at(time)) * UI_S
            moved = abs(base + lag - time)
            time = base + lag
            if moved < EDGE_TOLERANCE_S:
                break
        self.last_lag_s = lag
        return time

    def ring_edge_s(self, cycle):
        """Time of the ring's ck0 edge that starts ring period cycle; the last 8 periods are kept."""
        if cycle not in self.edges and cycle <= self.cycle:
            raise RuntimeError(f"ring period {cycle} is past")
        while self.cycle < cycle:
            self.cycle += 1
            self.edges[self.cycle] = self._ring_edge_s(self.cycle)
            self.edges.pop(self.cycle - 8, None)
        return self.edges[cycle]

    # LINE

    def send(self, time_s, bits):
        """Take the 8 bits put on serial_data at the clk200 rise at time_s (an int, bit 0 earliest, or 8 bits)."""
        word = round(time_s / WORD_S)
        if abs(time_s - word * WORD_S) > 1e-12:
            raise ValueError(f"a word must be launched at a clk200 rise, not at {time_s} s")
        if isinstance(bits, int):
            if not 0 <= bits < 1 << WORD_BITS:
                raise ValueError(f"word {bits} out of range")
            values = [(bits >> index) & 1 for index in range(WORD_BITS)]
        else:
            values = [int(bit) for bit in bits]
            if len(values) != WORD_BITS or any(bit not in (0, 1) for bit in values):
                raise ValueError("a word is 8 bits of 0 or 1")
        first = word * WORD_BITS
        if self.line_first is None:
            self.line_first = self.sent_first = first
        elif first != self.line_first + len(self.line):
            raise ValueError(f"words must be sent one a clk200 period in order; got the word at {time_s} s")
        self.line.extend(values)
        if len(self.line) > 2 * KEPT_BITS:
            self.line = self.line[KEPT_BITS:]
            self.line_first += KEPT_BITS
            self.crossing_cache = {key: value for key, value in self.crossing_cache.items()
                                   if key >= self.line_first}

    def bit(self, index):
        """Transmitted bit index of the line; low before the first word sent."""
        if self.sent_first is None:
            raise RuntimeError("no word has been sent yet")
        if index < self.sent_first:
            return 0
        if index < self.line_first:
            raise RuntimeError(f"bit {index} is no longer kept")
        offset = index - self.line_first
        if offset >= len(self.line):
            raise RuntimeError(f"bit {index} has not been sent yet: send the words before asking for the next word")
        return self.line[offset]

    def data_crossing_s(self, index, before, after):
        """Crossing from bit index - 1 to bit index at the slicers, drawn once."""
        crossing = self.crossing_cache.get(index)
        if crossing is None:
            boundary = self.data_start_s + (index - 0.5) * UI_S
            depth = getattr(self.crossings, "history_bits", 0)
            if depth:
                history = [self.bit(earlier) for earlier in range(index - depth + 1, index + 1)]
                crossing = self.crossings.crossing_s(boundary, before, after, self.random, index=index,
                                                     history=history, slot=round(boundary / UI_S))
            else:
                crossing = self.crossings.crossing_s(boundary, before, after, self.random)
            self.crossing_cache[index] = crossing
        return crossing

    def sample(self, tap, sample_s):
        """Bit that the slicer on tap decides at sample_s."""
        if not self.transitions:
            return 0
        later = math.floor((sample_s - self.data_start_s) / UI_S) + 1
        offset = later - self.line_first if self.line_first is not None else -1
        if 1 <= offset < len(self.line):
            before, after = self.line[offset - 1], self.line[offset]
        else:
            before, after = self.bit(later - 1), self.bit(later)
        if before == after:
            return before
        return sampling.sampled_bit(sample_s, self.data_crossing_s(later, before, after), before, after, self.random,
                                    self.aperture_s, self.offsets_s[tap])

    def cycle_bits(self, cycle):
        """The four bits decided on ck0 to ck270 in ring period cycle."""
        edge = self.ring_edge_s(cycle)
        sample = self.sample
        delays = self.tap_delays_s
        return [sample(0, edge + delays[0]), sample(1, edge + delays[1]), sample(2, edge + delays[2]),
                sample(3, edge + delays[3])]

    # RETIMER

    def reset_divider(self, parity=None):
        """Restart the divide-by-two at a new parity against the ring periods (drawn from the seed when None),
        from the next word on."""
        if parity not in (None, 0, 1):
            raise ValueError("parity must be 0, 1 or None")
        self.word_parity = self.random.randrange(2) if parity is None else parity

    def next_word(self):
        """Next rx_clk200 rising edge (s) and the 8 bits, bit 0 earliest, presented from it until the next.

        rx_clk200 rises at ck90's decision in every other ring period, the periods of word_parity, and presents
        the bits decided in the two ring periods before.
        """
        if self.word_cycle is None:
            cycle = 2 + self.word_parity
        else:
            cycle = self.word_cycle + 2
            if cycle % 2 != self.word_parity:
                cycle += 1
        edge = self.ring_edge_s(cycle)
        word = self.cycle_bits(cycle - 2) + self.cycle_bits(cycle - 1)
        self.word_cycle = cycle
        return edge + UI_S + self.clock_delay_s, word
