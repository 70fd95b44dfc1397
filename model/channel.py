"""Step responses of the coupled stripline with the lane's pads and sources, and the waveform at the slicer."""

import math
from typing import NamedTuple

import numpy

from channel import stripline
from model.ring import UI_S
from santilo.measure import prbs7

STEP_S = 1e-12  # grid of the inverse FFT
# The victim's step is within 1e-4 of its final value 7.7 ns after the edge and within 1e-5 after 14 ns, so
# 15 ns after the edge leaves the wrap-round of the inverse FFT below 1e-4 (a 40 ns record moves it by 9e-5).
# A 0.5 ps grid moves the step by 5e-6 and its 50 % delay by 0.002 ps.
RECORD_S = 20e-9
PAD_F = 200e-15  # pad_esd with its diodes and wire
SOURCE_OHM = 50.0  # SST driver and the bench's aggressor sources
DRIVER_EDGE_S = 47e-12  # 20-80 %, driver bench at tt
AGGRESSOR_RAMP_S = 60e-12  # bench PWL, 0 to 100 %
LINEAR_20_80 = 0.6  # 20-80 % of a linear ramp as a fraction of the whole ramp
COARSE_S = 8e-12  # first search for a data crossing; the slope at vref allows no second crossing this close
SETTLED = 1e-4  # least change of a settled step over the record's last nanosecond, and most before the edge

# line order in every vector: aggressor A, victim, aggressor B
A, VICTIM, B = 0, 1, 2


class End(NamedTuple):
    """Termination of one line end: a source of unit EMF through source_ohm (None for none), and a capacitor."""
    source_ohm: float | None
    capacitance_f: float


# The lane testbench's ends: the victim's driver and pad at the near end, the open receiver's pad at the far end;
# aggressor A driven from the near end, aggressor B from the far end, each with a pad at its other end.
LANE_NEAR = (End(SOURCE_OHM, 0.0), End(SOURCE_OHM, PAD_F), End(None, PAD_F))
LANE_FAR = (End(None, PAD_F), End(None, PAD_F), End(SOURCE_OHM, 0.0))


# COUPLED LINE
NEIGHBOURS = numpy.array([[0.0, 1.0, 0.0], [1.0, 0.0, 1.0], [0.0, 1.0, 0.0]])
# Z and Y are both polynomials in NEIGHBOURS, so its eigenvectors are the modes at every frequency.
MODE_COUPLING, MODES = numpy.linalg.eigh(NEIGHBOURS)


def sinhc(x):
    small = numpy.abs(x) < 1e-8
    safe = numpy.where(small, 1.0, x)
    return numpy.where(small, 1.0 + x * x / 6, numpy.sinh(safe) / safe)


def chain_matrix(frequency, skin=None):
    """Chain matrix of the three coupled lines, shape (frequencies, 6, 6), taking [V; I] at the near end to
    [V; I] at the far end with both currents flowing towards the far end."""
    skin = stripline.fit_skin() if skin is None else skin
    frequency = numpy.asarray(frequency, dtype=float)[:, None]
    omega = 2 * math.pi * frequency
    coupling = stripline.COUPLING * MODE_COUPLING[None, :]

    # per-unit-length series impedance and shunt admittance of each mode
    series = (stripline.DC_RESISTANCE + skin * numpy.sqrt(frequency) * (1 + 1j)
              + 1j * omega * stripline.INDUCTANCE * (1 + coupling))
    shunt = omega * stripline.CAPACITANCE * (1 - coupling) * (1j + stripline.LOSS_TANGENT)
    length = stripline.LENGTH
    propagation = numpy.sqrt(series * shunt) * length
    cosh = numpy.cosh(propagation)
    shape = sinhc(propagation)

    # mode by mode: V(l) = cosh V(0) - Z sinh I(0), I(l) = -sinh/Z V(0) + cosh I(0)
    def to_lines(diagonal):
        return numpy.einsum("ik,fk,jk->fij", MODES, diagonal, MODES)

    upper = numpy.concatenate([to_lines(cosh), to_lines(-series * length * shape)], axis=2)
    lower = numpy.concatenate([to_lines(-shunt * length * shape), to_lines(cosh)], axis=2)
    return numpy.concatenate([upper, lower], axis=1)


def _admittances(ends, omega):
    """Admittance to ground of each end and the source admittance that carries its unit EMF."""
    source = numpy.array([0.0 if end.source_ohm is None else 1 / end.source_ohm for end in ends])
    capacitance = numpy.array([end.capacitance_f for end in ends])
    for end in ends:
        if end.source_ohm is not None and not end.source_ohm > 0:
            raise ValueError(f"source resistance {end.source_ohm} must be positive")
        if not end.capacitance_f >= 0:
            raise ValueError(f"end capacitance {end.capacitance_f} must not be negative")
    return source[None, :] + 1j * omega[:, None] * capacitance[None, :], source


def end_voltages(frequency, driven, near=LANE_NEAR, far=LANE_FAR, skin=None):
    """Voltages at the near and far ends of the three lines, each (frequencies, 3), for a unit EMF in the source
    of one end: driven is ("near" or "far", line)."""
    side, line = driven
    if side not in ("near", "far") or line not in (A, VICTIM, B) or len(near) != 3 or len(far) != 3:
        raise ValueError(f"no end {driven} on three lines")
    if (near if side == "near" else far)[line].source_ohm is None:
        raise ValueError(f"end {driven} has no source to drive")
    frequency = numpy.asarray(frequency, dtype=float)
    omega = 2 * math.pi * frequency
    chain = chain_matrix(frequency, skin)
    v_v, v_i, i_v, i_i = chain[:, :3, :3], chain[:, :3, 3:], chain[:, 3:, :3], chain[:, 3:, 3:]
    near_load, near_source = _admittances(near, omega)
    far_load, far_source = _admittances(far, omega)

    # Currents into the line at the near end a - Yn Vn, out of it at the far end Yf Vf - b
    drive_near = numpy.zeros((frequency.size, 3), dtype=complex)
    drive_far = numpy.zeros((frequency.size, 3), dtype=complex)
    if side == "near":
        drive_near[:, line] = near_source[line]
    else:
        drive_far[:, line] = far_source[line]
    near_diagonal = near_load[:, :, None] * numpy.eye(3)
    far_diagonal = far_load[:, :, None] * numpy.eye(3)
    system = far_diagonal @ (v_v - v_i @ near_diagonal) - (i_v - i_i @ near_diagonal)
    right = ((i_i - far_diagonal @ v_i) @ drive_near[:, :, None])[:, :, 0] + drive_far
    near_voltage = numpy.linalg.solve(system, right[:, :, None])[:, :, 0]
    far_voltage = ((v_v - v_i @ near_diagonal) @ near_voltage[:, :, None] + v_i @ drive_near[:, :, None])[:, :, 0]
    return near_voltage, far_voltage


def insertion_loss_db(frequency, port_ohm=stripline.PORT, skin=None):
    """Insertion loss of the victim between port_ohm ports, the aggressors in port_ohm at both ends."""
    near = (End(port_ohm, 0.0),) * 3
    far = (End(port_ohm, 0.0),) * 3
    _, far_voltage = end_voltages(numpy.atleast_1d(frequency), ("near", VICTIM), near, far, skin)
    return -20 * numpy.log10(numpy.abs(2 * far_voltage[:, VICTIM]))


# STEP RESPONSES
def step_response(frequency, transfer, ramp_s, step_s=STEP_S, record_s=RECORD_S):
    """Time grid and step response, for an EMF ramp of ramp_s centred on time 0, of a transfer function given on
    the first bins of the record's FFT grid (zero above them). Time 0 sits a quarter of the record from its start
    so that no response wraps round."""
    count = int(round(record_s / step_s))
    if count < 1000 or count % 2:
        raise ValueError(f"a record of {record_s} s on a {step_s} s grid is too short or odd")
    grid = numpy.fft.rfftfreq(count, step_s)
    frequency = numpy.asarray(frequency, dtype=float)
    if frequency.size < 2 or frequency.size > grid.size or not numpy.allclose(frequency, grid[:frequency.size],
                                                                             rtol=0, atol=1e-6 * grid[1]):
        raise ValueError("the transfer function must be given on the record's FFT grid from 0 Hz")
    if not ramp_s > 0:
        raise ValueError(f"ramp {ramp_s} must be positive")
    lead = count // 4
    spectrum = numpy.zeros(grid.size, dtype=complex)
    # The running sum of impulse samples integrates to half a step past each sample, so half a step of delay
    # is added to the lead.
    spectrum[:frequency.size] = (numpy.asarray(transfer) * numpy.sinc(frequency * ramp_s)
                                 * numpy.exp(-2j * math.pi * frequency * (lead + 0.5) * step_s))
    time = (numpy.arange(count) - lead) * step_s
    step = numpy.cumsum(numpy.fft.irfft(spectrum, count))
    last_nanosecond = int(round(1e-9 / step_s))
    if abs(step[0]) > SETTLED or abs(step[-1] - step[-last_nanosecond]) > SETTLED:
        raise ValueError("the step has not settled within the record, so the record must grow")
    return time, step


def record_frequencies(step_s=STEP_S, record_s=RECORD_S):
    return numpy.fft.rfftfreq(int(round(record_s / step_s)), step_s)


class Responses(NamedTuple):
    time: numpy.ndarray  # s, from the source's 50 % point
    victim: numpy.ndarray  # victim's receiver pad, per volt of the victim's EMF
    far_end: numpy.ndarray  # aggressor A at the victim's receiver pad, per volt of A's EMF
    near_end: numpy.ndarray  # aggressor B at the victim's receiver pad, per volt of B's EMF


def step_responses(edge_s=DRIVER_EDGE_S, aggressor_ramp_s=AGGRESSOR_RAMP_S, step_s=STEP_S, record_s=RECORD_S,
                   near=LANE_NEAR, far=LANE_FAR, skin=None):
    """Step responses at the victim's receiver pad: its own for a driver of 20-80 % edge_s (a linear ramp), the
    far-end crosstalk of A and the near-end crosstalk of B for ramps of aggressor_ramp_s."""
    if not edge_s > 0:
        raise ValueError(f"edge {edge_s} must be positive")
    frequency = record_frequencies(step_s, record_s)
    _, own = end_voltages(frequency, ("near", VICTIM), near, far, skin)
    _, from_a = end_voltages(frequency, ("near", A), near, far, skin)
    _, from_b = end_voltages(frequency, ("far", B), near, far, skin)
    time, victim = step_response(frequency, own[:, VICTIM], edge_s / LINEAR_20_80, step_s, record_s)
    _, far_end = step_response(frequency, from_a[:, VICTIM], aggressor_ramp_s, step_s, record_s)
    _, near_end = step_response(frequency, from_b[:, VICTIM], aggressor_ramp_s, step_s, record_s)
    return Responses(time, victim, far_end, near_end)


def crossing_time(time, values, level):
    """First time values rise through level, interpolated."""
    above = numpy.flatnonzero(values >= level)
    if above.size == 0 or above[0] == 0:
        raise ValueError(f"the response never rises through {level:g}")
    index = above[0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


# SUPERPOSITION
def transitions(bits, jitter_rms_s=0.0, duty_s=0.0, seed=1, ui_s=UI_S, start_s=0.0):
    """Times and signed sizes (+1 rising, -1 falling) of the transitions of a bit sequence, bit n launched at
    start_s + n UI, each moved by a seeded Gaussian of jitter_rms_s and by +duty_s/2 rising, -duty_s/2 falling."""
    bits = numpy.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not numpy.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a sequence of at least two 0s and 1s")
    if not jitter_rms_s >= 0:
        raise ValueError(f"jitter rms {jitter_rms_s} must not be negative")
    index = numpy.flatnonzero(numpy.diff(bits)) + 1
    sizes = (bits[index] - bits[index - 1]).astype(float)
    jitter = numpy.random.default_rng(seed).normal(0.0, jitter_rms_s, bits.size)[index] if jitter_rms_s else 0.0
    return start_s + index * ui_s + jitter + sizes * duty_s / 2, sizes


def superpose(time, response_time, response, first_level, launches, sizes):
    """first_level plus each transition's step response at its launch time."""
    waveform = numpy.full(time.shape, float(first_level))
    for launch, size in zip(launches, sizes):
        waveform += size * numpy.interp(time - launch, response_time, response, left=0.0, right=response[-1])
    return waveform


def slicer_input(time, bits, responses, vdd, aggressor_a=None, aggressor_b=None, jitter_rms_s=0.0, duty_s=0.0,
                 seed=1, ui_s=UI_S, aggressor_offset_s=0.0):
    """Waveform at the victim's receiver pad: the victim's transitions with their jitter, plus the aggressors'
    bench PRBS (no jitter) launched aggressor_offset_s after the victim's bit grid."""
    launches, sizes = transitions(bits, jitter_rms_s, duty_s, seed, ui_s)
    waveform = superpose(time, responses.time, responses.victim, vdd * bits[0], launches, vdd * sizes)
    for pattern, response in ((aggressor_a, responses.far_end), (aggressor_b, responses.near_end)):
        if pattern is None:
            continue
        launches, sizes = transitions(pattern, ui_s=ui_s, start_s=aggressor_offset_s)
        waveform += superpose(time, responses.time, response, 0.0, launches, vdd * sizes)
    return waveform


# CROSSINGS FOR THE LANE MODEL
class ChannelCrossings:
    """Data crossings at the slicer where the superposed waveform crosses vref: the victim's recent bits with
    their transmit jitter and both aggressors' bench PRBS, bit k of each launched at k UI. The lane model passes
    the transmitted history up to the later bit of each transition, and the launch slot of that transition in
    jitter, a TransmitJitter; each earlier bit of the history takes the slot as many UI before.

    Crossings are returned against the eye centre of a PRBS7 record without jitter (the midpoint of its earliest
    and latest crossing), so that the eye centre stays where the lane model puts it.
    """

    def __init__(self, responses, vdd, aggressor_a=None, aggressor_b=None, jitter=None, duty_s=0.0,
                 history_bits=16, ui_s=UI_S, aggressor_offset_s=0.0):
        if history_bits < 2 or (history_bits + 2) * ui_s > responses.time[-1]:
            raise ValueError(f"{history_bits} bits of history do not fit the step responses' record")
        if abs(aggressor_offset_s) > ui_s:
            raise ValueError("the aggressors' offset must lie within a UI")
        self.responses = responses
        self.vdd = vdd
        self.patterns = [None if pattern is None else numpy.asarray(pattern, dtype=int)
                         for pattern in (aggressor_a, aggressor_b)]
        self.jitter = jitter
        self.duty_s = duty_s
        self.history_bits = history_bits
        self.ui_s = ui_s
        self.aggressor_offset_s = aggressor_offset_s
        self.delay_s = crossing_time(responses.time, responses.victim, 0.5)
        self.table_start = responses.time[0]
        self.table_step = responses.time[1] - responses.time[0]
        self.table_span = responses.time.size * self.table_step
        self.table_values = numpy.concatenate([responses.victim, responses.far_end, responses.near_end])
        self.aggressor_cache = {}
        self.coarse = numpy.arange(-ui_s / 2, ui_s / 2, COARSE_S)
        self.fine = numpy.arange(0.0, COARSE_S + STEP_S / 2, STEP_S)
        self.reference_s = self.eye_centre_s()

    def eye_centre_s(self, bits=None):
        """Midpoint of the earliest and latest crossing, each from its bit's nominal launch, over a PRBS7 record
        without jitter. The eye centre is half a UI later."""
        bits = prbs7(127 + self.history_bits) if bits is None else bits
        offsets = []
        for index in range(self.history_bits - 1, len(bits)):
            history = bits[index - self.history_bits + 1:index + 1]
            if history[-1] != history[-2]:
                offsets.append(self.crossing_from_history(index, history, jitter=False))
        return (min(offsets) + max(offsets)) / 2

    def _aggressor_transitions(self, index, count):
        """Launches from the nominal launch of bit index, table offsets and signed sizes of the aggressors'
        transitions from bit index - count to bit index + 1; one bit past the victim's, since B's crosstalk comes
        without the line's delay."""
        key = tuple(index % pattern.size for pattern in self.patterns if pattern is not None) + (count,)
        found = self.aggressor_cache.get(key)
        if found is None:
            launches, offsets, sizes = [], [], []
            for group, pattern in ((1, self.patterns[0]), (2, self.patterns[1])):
                if pattern is None:
                    continue
                bits = pattern[numpy.arange(index - count, index + 2) % pattern.size]
                changes = numpy.flatnonzero(numpy.diff(bits)) + 1
                launches.append((changes - count) * self.ui_s + self.aggressor_offset_s)
                offsets.append(numpy.full(changes.size, group * self.table_span))
                sizes.append(self.vdd * (bits[changes] - bits[changes - 1]))
            found = tuple(numpy.concatenate(parts) if parts else numpy.zeros(0) for parts in (launches, offsets, sizes))
            self.aggressor_cache[key] = found
        return found

    def _offset(self, time, start_level, launches, sizes, rising):
        """Waveform less vref at the times, positive past the crossing."""
        position = (time[None, :] - launches[:, None] - self.table_start) / self.table_step
        below = position.astype(int)
        fraction = position - below
        steps = self.table_values[below] * (1 - fraction) + self.table_values[below + 1] * fraction
        values = start_level + sizes @ steps
        return values - self.vdd / 2 if rising else self.vdd / 2 - values

    def crossing_from_history(self, index, history, jitter=True, slot=None):
        """Crossing time, from the nominal launch of bit index, of the transition into bit index; history holds
        the victim's bits up to and including bit index, earliest first. The transition into bit index is
        launched in slot, index unless given."""
        history = numpy.asarray(history)
        if history.size < 2 or not numpy.all((history == 0) | (history == 1)) or history[-1] == history[-2]:
            raise ValueError("history must end in a transition of 0s and 1s")
        changes = numpy.flatnonzero(numpy.diff(history)) + 1
        sizes = (history[changes] - history[changes - 1]).astype(float)
        launches = (changes - history.size + 1) * self.ui_s + sizes * self.duty_s / 2
        if jitter and self.jitter is not None:
            first_slot = (index if slot is None else slot) - history.size + 1
            launches += [self.jitter.at(first_slot + change) for change in changes]
        aggressor_launches, aggressor_offsets, aggressor_sizes = self._aggressor_transitions(index, history.size)

        # The three responses sit end to end in one table, each group moved by its own offset.
        launches = numpy.concatenate([launches, aggressor_launches - aggressor_offsets])
        sizes = numpy.concatenate([self.vdd * sizes, aggressor_sizes])
        start_level, rising = float(history[0] * self.vdd), bool(history[-1] > history[-2])

        # the crossing nearest the step's own delay on a coarse grid, then on the fine grid within it
        time = self.delay_s + self.coarse
        offset = self._offset(time, start_level, launches, sizes, rising)
        cross = numpy.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
        if cross.size == 0:
            raise ValueError(f"transition {index} does not cross vref within half a UI of the step's delay")
        time = time[cross[numpy.argmin(numpy.abs(time[cross] - self.delay_s))]] + self.fine
        offset = self._offset(time, start_level, launches, sizes, rising)
        pick = numpy.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
        fraction = -offset[pick] / (offset[pick + 1] - offset[pick])
        return time[pick] + fraction * (time[pick + 1] - time[pick])

    def crossing_s(self, boundary_s, before, after, random, index=None, history=None, slot=None):
        """Crossing at the slicer of the transition at boundary_s, launched in slot; random is the lane's and is
        not used."""
        if index is None or history is None:
            raise ValueError("the channel's crossings need the bit index and the transmitted history")
        if len(history) != self.history_bits or history[-1] != after or history[-2] != before:
            raise ValueError("history does not end in the transition asked for")
        return boundary_s + self.crossing_from_history(index, history, slot=slot) - self.reference_s
