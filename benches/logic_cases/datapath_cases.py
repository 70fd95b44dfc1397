import os
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

UI = 625  # ps, 1.6 Gb/s
CLK100 = 10_000
CLK200 = 5_000
LANE_PHASE = 2_500
PATTERN_USER, PATTERN_PRBS7, PATTERN_PRBS31 = 0, 1, 2
NO_ALIGN = 127

OUTPUTS = ("serial_data_o", "rx_data_o", "rx_valid_o", "fifo_overflow_o", "fifo_underflow_o", "check_errors_o",
           "align_o", "align_stable_o", "ring_count_o", "count_done_o")

FIGURES = Path(os.environ.get("LOGIC_FIGURES", "datapath.figures"))
FIGURES.write_text("")


def record(name, value):
    with FIGURES.open("a") as stream:
        stream.write(f"{name} = {value}\n")


def prbs_bits(order, tap, count):
    """Fibonacci sequence from the all-ones state, new bit = s[order-1] ^ s[tap-1]."""
    state = (1 << order) - 1
    bits = []
    for _ in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & ((1 << order) - 1)
        bits.append(bit)
    return bits


def words_of(bits, width):
    return [sum(bit << index for index, bit in enumerate(bits[start:start + width]))
            for start in range(0, len(bits) - width + 1, width)]


# CLOCKS AND RESET
class Clocks:
    def __init__(self, dut, lane_period=CLK200):
        self.dut = dut
        self.lane_period = lane_period
        self.clk200 = None
        self.lane = None

    async def start(self, lane_phase=LANE_PHASE):
        Clock(self.dut.clk100_i, CLK100, unit="step", impl="gpi").start()
        self.clk200 = Clock(self.dut.clk200_i, CLK200, unit="step", impl="gpi")
        self.clk200.start()
        if lane_phase:
            await Timer(lane_phase, unit="step")
        self.start_lane()

    def start_lane(self, period=None):
        self.lane_period = period or self.lane_period
        self.lane = Clock(self.dut.lane_clock_i, self.lane_period, unit="step", impl="gpi")
        self.lane.start()

    async def restart_lane(self, phase):
        """Starts the lane clock phase ps after a clk100 rising edge."""
        await RisingEdge(self.dut.clk100_i)
        if phase:
            await Timer(phase, unit="step")
        self.start_lane()

    async def stop_lane(self):
        await RisingEdge(self.dut.lane_clock_i)
        self.lane.stop()
        await Timer(self.lane_period // 2, unit="step")
        self.dut.lane_clock_i.value = 0

    async def shift_lane(self, shift):
        """Moves the lane clock later by shift ps without losing or adding an edge."""
        await self.stop_lane()
        await Timer(self.lane_period - self.lane_period // 2 + shift, unit="step")
        self.start_lane()

    async def retune_lane(self, period):
        await self.stop_lane()
        await Timer(period - period // 2, unit="step")
        self.start_lane(period)


def drive_idle(dut, pattern=PATTERN_PRBS7):
    dut.tx_data_i.value = 0
    dut.pattern_i.value = pattern
    dut.lane_data_i.value = 0
    dut.fifo_recentre_i.value = 0
    dut.check_clear_i.value = 0
    dut.count_gate_i.value = 0


async def reset(dut):
    await RisingEdge(dut.clk100_i)
    dut.rst_ni.value = 0
    await ClockCycles(dut.clk100_i, 4)
    await FallingEdge(dut.clk100_i)
    dut.rst_ni.value = 1
    await ClockCycles(dut.clk100_i, 4)


async def pulse(dut, signal):
    await FallingEdge(dut.clk100_i)
    signal.value = 1
    await FallingEdge(dut.clk100_i)
    signal.value = 0


async def clear_checker(dut):
    await pulse(dut, dut.check_clear_i)


async def recentre(dut):
    await pulse(dut, dut.fifo_recentre_i)


async def settle(dut, cycles=64):
    """Waits for the FIFO to fill and the checker to lock, then clears the count."""
    await ClockCycles(dut.clk100_i, cycles)
    await clear_checker(dut)
    await ClockCycles(dut.clk100_i, 4)


def read(dut, name):
    value = getattr(dut, name).value
    assert value.is_resolvable, f"{name} is {value}"
    return int(value)


# LOOPBACK
class Loopback:
    """Serial words from serial_data_o back to lane_data_i, delayed by whole bits and retimed to the lane clock.

    serial_data_o is read half a clk200 cycle after the edge that launched it. Each lane clock edge takes the
    8 bits that end at the bit then on the line, less a fixed pipeline of Offset ps and the delay in bits, so a
    later lane clock edge takes later bits, as a later sampling point does.
    """

    Offset = 8_000

    def __init__(self, dut, delay=0):
        self.dut = dut
        self.delay = delay
        self.bits = bytearray()
        self.origin = None
        self.flip = None        # index of a bit to invert once
        self.flip_time = None   # lane clock edge at which the flipped bit is taken
        cocotb.start_soon(self.capture())
        cocotb.start_soon(self.retime())

    async def capture(self):
        edge = FallingEdge(self.dut.clk200_i)
        while True:
            await edge
            value = self.dut.serial_data_o.value
            if not value.is_resolvable:
                continue
            if self.origin is None:
                self.origin = get_sim_time("step") - CLK200 // 2
            word = int(value)
            self.bits.extend((word >> index) & 1 for index in range(8))

    async def retime(self):
        edge = RisingEdge(self.dut.lane_clock_i)
        while True:
            await edge
            if self.origin is None:
                continue
            newest = (get_sim_time("step") - self.origin - self.Offset) // UI - self.delay
            word = 0
            for index in range(8):
                position = newest - 8 + index
                if 0 <= position < len(self.bits):
                    bit = self.bits[position]
                    if position == self.flip:
                        bit ^= 1
                        self.flip = None
                        self.flip_time = get_sim_time("step")
                    word |= bit << index
            self.dut.lane_data_i.value = word

    def boundary(self, lane_phase):
        """Bit offset of a lane word's first bit against a serial word's first bit."""
        return (lane_phase - self.Offset) // UI - self.delay


async def stream(dut, words):
    """Lane words straight from a list, one a lane clock edge, for the cases that need only a valid PRBS."""
    edge = RisingEdge(dut.lane_clock_i)
    signal = dut.lane_data_i
    count = len(words)
    index = 0
    while True:
        await edge
        signal.value = words[index]
        index = (index + 1) % count


PRBS7_LANE_WORDS = words_of(prbs_bits(7, 6, 127 * 8), 8)


async def start(dut, pattern=PATTERN_PRBS7, lane_period=CLK200, lane_phase=LANE_PHASE):
    drive_idle(dut, pattern)
    dut.rst_ni.value = 0
    clocks = Clocks(dut, lane_period)
    await clocks.start(lane_phase)
    await reset(dut)
    return clocks


# CASES
@cocotb.test()
async def reset_outputs_known(dut):
    drive_idle(dut)
    dut.rst_ni.value = 0
    clocks = Clocks(dut)
    await clocks.start()
    await ClockCycles(dut.lane_clock_i, 4)
    await ClockCycles(dut.clk200_i, 4)
    await ClockCycles(dut.clk100_i, 4)
    dut.rst_ni.value = 1
    await ClockCycles(dut.clk100_i, 4)
    await ClockCycles(dut.clk200_i, 4)
    await ClockCycles(dut.lane_clock_i, 4)
    await FallingEdge(dut.clk100_i)
    unknown = []
    for name in OUTPUTS:
        value = getattr(dut, name).value
        dut._log.info("after reset %s = %s", name, value)
        if not value.is_resolvable:
            unknown.append(name)
    assert not unknown, f"unknown after reset: {unknown}"


async def prbs_through_gearboxes(dut, pattern, order, tap):
    await start(dut, pattern)
    loop = Loopback(dut, delay=3)
    await settle(dut)
    await ClockCycles(dut.clk100_i, 2000)
    await FallingEdge(dut.clk100_i)
    errors = read(dut, "check_errors_o")
    assert errors == 0, f"{errors} errors over 2000 words"
    assert read(dut, "rx_valid_o") == 1
    assert not read(dut, "fifo_overflow_o") and not read(dut, "fifo_underflow_o")

    # The line must carry x^order + x^tap + 1 with bit 0 first. A checker that merely matches a wrong generator
    # would pass everything else.
    bits = loop.bits[-1500:]
    assert any(bits)
    wrong = sum(bits[n] != bits[n - order] ^ bits[n - tap] for n in range(order, len(bits)))
    assert wrong == 0, f"{wrong} transmitted bits break x^{order} + x^{tap} + 1"

    # One flipped bit gives three checker errors
    loop.flip = len(loop.bits) + 64
    while loop.flip is not None:
        await RisingEdge(dut.clk100_i)
    latency = await first_change(dut, "check_errors_o", loop.flip_time)
    await ClockCycles(dut.clk100_i, 2000)
    await FallingEdge(dut.clk100_i)
    errors = read(dut, "check_errors_o")
    dut._log.info("one flipped bit gave %d errors, counted %s clk100 cycles after it reached lane_data_i", errors,
                  latency)
    assert errors == 3, f"one flipped bit gave {errors} errors, not 3"
    assert latency is not None
    return latency


@cocotb.test()
async def prbs7_through_gearboxes(dut):
    latency = await prbs_through_gearboxes(dut, PATTERN_PRBS7, 7, 6)
    record("datapath_flip_latency_cycles", latency)


@cocotb.test()
async def prbs31_through_gearboxes(dut):
    await prbs_through_gearboxes(dut, PATTERN_PRBS31, 31, 28)


@cocotb.test()
async def user_data_through_gearboxes(dut):
    await start(dut, PATTERN_USER)
    loop = Loopback(dut, delay=5)
    generator = np.random.default_rng(7)
    sent = [int(word) for word in generator.integers(0, 1 << 16, 1200)]
    received = []

    async def send():
        for word in sent:
            await FallingEdge(dut.clk100_i)
            dut.tx_data_i.value = word

    async def collect():
        while True:
            await RisingEdge(dut.clk100_i)
            if dut.rx_valid_o.value == 1:
                received.append(int(dut.rx_data_o.value))

    cocotb.start_soon(collect())
    await send()
    await ClockCycles(dut.clk100_i, 40)

    # The lane keeps every bit in order, but its words start at an arbitrary bit of the sent words: the retimer's
    # word boundary, known here from the loopback, plus 0 or 8 bits from the 8:16 pairing
    sent_bits = np.array([(word >> index) & 1 for word in sent for index in range(16)], dtype=np.uint8)
    received_bits = np.array([(word >> index) & 1 for word in received for index in range(16)], dtype=np.uint8)
    window = received_bits[64 * 16:1064 * 16]
    shifts = [shift for shift in range(-64 * 16, 64 * 16)
              if np.array_equal(window, sent_bits[64 * 16 + shift:1064 * 16 + shift])]
    boundary = loop.boundary(LANE_PHASE)
    dut._log.info("received bit n is sent bit n + %s; the loopback's boundary is %d bits", shifts, boundary)
    assert len(shifts) == 1, f"user data matched at shifts {shifts}"
    assert (shifts[0] - boundary) % 8 == 0, f"shift {shifts[0]} is not the loopback's boundary {boundary} mod 8"


@cocotb.test()
async def fifo_across_lane_phase(dut):
    started = time.process_time()
    cocotb.start_soon(stream(dut, PRBS7_LANE_WORDS))
    clocks = await start(dut, lane_phase=0)

    # clk200 serves only the transmit side, which the stream stands in for here, and is stopped to save simulation
    # time. The lane clock's phase is taken from the clk100 edges, which are clk200's rising edges.
    clocks.clk200.stop()
    failures = []
    for step in range(21):
        phase = step * 500
        await clocks.stop_lane()
        await clocks.restart_lane(phase)
        await reset(dut)
        await settle(dut)
        await ClockCycles(dut.clk100_i, 10_000)
        await FallingEdge(dut.clk100_i)
        state = {name: read(dut, name) for name in
                 ("check_errors_o", "fifo_overflow_o", "fifo_underflow_o", "align_stable_o", "rx_valid_o", "align_o")}
        dut._log.info("lane clock phase %d ps: %s", phase, state)
        if (state["check_errors_o"] or state["fifo_overflow_o"] or state["fifo_underflow_o"]
                or not state["align_stable_o"] or not state["rx_valid_o"] or state["align_o"] == NO_ALIGN):
            failures.append((phase, state))
    cpu = time.process_time() - started
    record("datapath_phase_sweep_cpu_s", round(cpu, 1))
    dut._log.info("21 phases of 10^4 words took %.1f CPU s", cpu)
    assert not failures, f"words lost or repeated at {failures}"


async def steady_align(dut, cycles=200):
    """Alignment after a clear, with the checker error free and the alignment unchanged over cycles."""
    await settle(dut)
    await ClockCycles(dut.clk100_i, cycles)
    await FallingEdge(dut.clk100_i)
    errors = read(dut, "check_errors_o")
    align = read(dut, "align_o")
    assert errors == 0, f"{errors} errors"
    assert align != NO_ALIGN
    assert read(dut, "align_stable_o") == 1
    return align


@cocotb.test()
async def word_boundary_shift(dut):
    await start(dut)
    loop = Loopback(dut)
    reference = await steady_align(dut)
    moves = []
    for shift in range(1, 8):
        loop.delay = shift
        await reset(dut)
        align = await steady_align(dut)
        moves.append((align - reference) % 127)
    dut._log.info("alignment %d at shift 0, moves %s for longer loop delays of 1 to 7 bits", reference, moves)
    assert moves == list(range(1, 8)), f"alignment moved by {moves} for delays of 1 to 7 bits"


async def first_change(dut, name, since, limit=64):
    """clk100 cycles from since to the first rising edge after which the output has changed."""
    before = read(dut, name)
    for _ in range(limit):
        await RisingEdge(dut.clk100_i)
        edge = get_sim_time("step")
        await FallingEdge(dut.clk100_i)
        if read(dut, name) != before:
            return (edge - since) / CLK100
    return None


@cocotb.test()
async def sampling_point_and_recentre(dut):
    clocks = await start(dut)
    Loopback(dut)
    reference = await steady_align(dut)

    # Sampling point one UI later, sixteen times over, which carries the lane clock through a whole clk100
    # cycle. Latencies run from the first lane clock edge that carries the move, at which lane_data_i takes the
    # later bits.
    moves, align_latencies, errors_latencies = [], [], []
    for _ in range(16):
        await clocks.shift_lane(UI)
        moved_at = get_sim_time("step")
        errors_change = cocotb.start_soon(first_change(dut, "check_errors_o", moved_at))
        align_latencies.append(await first_change(dut, "align_o", moved_at))
        errors_latencies.append(await errors_change)
        later = await steady_align(dut)
        moves.append((later - reference) % 127)
        reference = later
    dut._log.info("sampling point one UI later, 16 times: alignment moves %s", moves)
    dut._log.info("clk100 cycles from lane_data_i to align_o %s, to check_errors_o %s", align_latencies,
                  errors_latencies)
    assert moves == [126] * 16, f"a later sampling point moved the alignment by {moves}, not -1 (126)"
    assert None not in align_latencies and None not in errors_latencies
    record("datapath_align_latency_cycles", max(align_latencies))
    record("datapath_errors_latency_cycles", max(errors_latencies))

    # The sixteen moves delayed the lane clock by a whole word, which the FIFO took from its occupancy. Re-centres
    # restore it and keep the alignment but for whole words of 16 bits.
    moves = []
    restarts = []
    settled = []
    for offset in range(4):
        await ClockCycles(dut.clk100_i, 13 + offset)
        await recentre(dut)

        # Cycles are counted from the clk100 edge that takes the pulse
        valid, aligns = [], []
        for _ in range(40):
            await FallingEdge(dut.clk100_i)
            valid.append(read(dut, "rx_valid_o"))
            aligns.append(read(dut, "align_o"))
        assert 1 in valid, "the FIFO did not restart after a re-centre"
        restarts.append(valid.index(1) + 1)
        settled.append(max(cycle for cycle in range(1, 40) if aligns[cycle] != aligns[cycle - 1]) + 1)
        assert all(valid[restarts[-1] - 1:]), "the FIFO missed a word after its restart"

        align = await steady_align(dut)
        move = (align - reference) % 127
        words = next((k for k in range(-2, 3) if (16 * k) % 127 == move), None)
        moves.append(words)
        assert words is not None, f"a re-centre moved the alignment by {move}, not a multiple of 16"
    dut._log.info("re-centres moved the alignment by %s words of 16 bits; rx_valid_o returned after %s clk100 "
                  "cycles and align_o settled after %s", moves, restarts, settled)
    record("datapath_recentre_cycles", max(restarts))
    record("datapath_recentre_align_cycles", max(settled))


async def ring_count(dut, cycles=256):
    """Count of one gate of cycles clk100 cycles, and the clk100 cycles from the gate's fall to count_done_o."""
    await FallingEdge(dut.clk100_i)
    dut.count_gate_i.value = 1
    await ClockCycles(dut.clk100_i, 2)
    await FallingEdge(dut.clk100_i)
    assert read(dut, "count_done_o") == 0, "count_done_o stayed high into a new gate"
    await ClockCycles(dut.clk100_i, cycles - 2)
    await FallingEdge(dut.clk100_i)
    dut.count_gate_i.value = 0
    for wait in range(1, 65):
        await FallingEdge(dut.clk100_i)
        if read(dut, "count_done_o"):
            return read(dut, "ring_count_o"), wait
    raise AssertionError("count_done_o did not rise")


@cocotb.test()
async def ring_counter(dut):
    clocks = await start(dut)
    counts = {}
    waits = []
    for period, expected in ((5000, 512), (5102, 502), (4902, 522)):
        await clocks.retune_lane(period)
        counts[period], wait = await ring_count(dut)
        waits.append(wait)
        assert abs(counts[period] - expected) <= 1, f"{counts[period]} counts at {period} ps, not {expected}"
    await clocks.retune_lane(5000)
    stale, _ = await ring_count(dut)
    await clocks.stop_lane()
    stopped, stopped_wait = await ring_count(dut)
    await clear_checker(dut)
    await ClockCycles(dut.clk100_i, 16)
    await FallingEdge(dut.clk100_i)
    assert read(dut, "align_stable_o") == 0, "a lane with a stopped clock reads as aligned"
    dut._log.info("counts %s by lane clock period in ps, %d before the clock stopped, %d after", counts, stale,
                  stopped)
    dut._log.info("count_done_o rose %s clk100 cycles after the gate fell, %d with the clock stopped", waits,
                  stopped_wait)
    assert stopped in (0, 1), f"a stopped lane clock gave {stopped}"
    record("datapath_count_done_cycles", max(waits))
    record("datapath_count_timeout_cycles", stopped_wait)


@cocotb.test()
async def fifo_flags(dut):
    cocotb.start_soon(stream(dut, PRBS7_LANE_WORDS))
    clocks = await start(dut)
    await settle(dut)
    assert not read(dut, "fifo_overflow_o") and not read(dut, "fifo_underflow_o")

    flags = {}
    for name, period in (("fast", 4900), ("slow", 5100)):
        await clocks.retune_lane(period)
        await ClockCycles(dut.clk100_i, 1000)
        await FallingEdge(dut.clk100_i)
        flags[name] = (read(dut, "fifo_overflow_o"), read(dut, "fifo_underflow_o"))
        await clocks.retune_lane(CLK200)
        await recentre(dut)
        await ClockCycles(dut.clk100_i, 200)
        await FallingEdge(dut.clk100_i)
        cleared = (read(dut, "fifo_overflow_o"), read(dut, "fifo_underflow_o"))
        dut._log.info("lane clock 2 %% %s: overflow, underflow %s, after a re-centre %s", name, flags[name], cleared)
        assert cleared == (0, 0), f"a re-centre left the flags at {cleared}"
    assert flags["fast"][0] == 1, "a fast lane clock did not set overflow"
    assert flags["slow"][1] == 1, "a slow lane clock did not set underflow"
