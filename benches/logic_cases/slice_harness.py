import heapq
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).absolute().parent.parent.parent
TABLES = ROOT / "tests" / "cases"
CORNERS = ("tt_025C_1v80", "ss_105C_1v71", "ff_n40C_1v89")
LANES = 16
CLK100_PS = 10000
CLK200_PS = 5000
PS = 1e-12

# Lane clock edges and words go onto the ports on a 250 ps grid, so that lanes share simulator events. The
# model samples at its own edge times; the grid only moves when the datapath sees them, by less than 250 ps.
GRID_PS = 250

# Closure between two bits at the slicer, from the schematic lane at each corner
CLOSURE_S = {"tt_025C_1v80": 23.8e-12, "ss_105C_1v71": 38.8e-12, "ff_n40C_1v89": 29.4e-12}

# REGISTER MAP
CONTROL = 0x00
STATUS = 0x01
LANE_FAIL = 0x02
BAND_FAIL = 0x03
FIFO_ERROR = 0x04
BAND_COUNT_CYCLES = 0x05
BAND_TARGET = 0x06
SETTLE = 0x07
SETTLE_EDGE = 0x08
PIPELINE = 0x09
COUNT = 0x0A
TIMEOUT = 0x0B
UI_SPAN = 0x0C
LANE_SELECT = 0x0D
LANE_BAND = 0x0E
LANE_DETUNE = 0x0F
LANE_ERRORS = 0x10
LANE_ALIGN = 0x11
LANE_COUNT = 0x12
TRAIN_CYCLES = 0x13

BAND_START = 1 << 0
TRAIN_START = 1 << 1
FIFO_RECENTRE = 1 << 2
CHECK_CLEAR = 1 << 3
PATTERN_SHIFT = 4

BAND_BUSY = 1 << 0
TRAIN_BUSY = 1 << 1
BAND_DONE = 1 << 2
TRAIN_DONE = 1 << 3


def ring_table(corner):
    from model.ring import RingTable

    return RingTable.from_csv(TABLES / f"ring_table_{corner}.csv")


def write_figure(name, value):
    """A figure line for the bench runner, in the file that LOGIC_FIGURES names."""
    path = os.environ.get("LOGIC_FIGURES")
    if not path:
        raise RuntimeError("LOGIC_FIGURES is not set, so the figure has nowhere to go")
    with open(path, "a") as figures:
        figures.write(f"{name} = {value}\n")


def unsigned(handle):
    """A vector's value as an int, with unknown bits read as zero (before reset has reached them)."""
    value = handle.value
    try:
        return int(value)
    except ValueError:
        return int(str(value).lower().replace("x", "0").replace("z", "0"), 2)


def on_grid(time_ps):
    return -int(-time_ps // GRID_PS) * GRID_PS


def word_value(bits):
    """A lane model's word (bit 0 earliest) as lane_data_i's byte."""
    value = 0
    for index, bit in enumerate(bits):
        value |= bit << index
    return value


class Slice:
    """santilo_logic between cocotb's clocks, its register bus and one LaneModel a lane."""

    def __init__(self, dut, lanes):
        if lanes is not None and len(lanes) != LANES:
            raise ValueError(f"{len(lanes)} lane models for {LANES} lanes")
        self.dut = dut
        self.lanes = lanes
        self.clock_bits = 0
        self.data_bits = 0
        self.band = [None] * LANES
        self.detune = [None] * LANES
        self.inject = [None] * LANES
        self.log = dut._log
        self.origin_ps = 0

    # CLOCKS AND RESET

    async def start(self, reset_cycles=8):
        """Clocks from a multiple of clk100's period, which is time zero of the lane models."""
        dut = self.dut
        now_ps = get_sim_time("ps")
        self.origin_ps = -(-now_ps // CLK100_PS) * CLK100_PS
        if self.origin_ps > now_ps:
            await Timer(self.origin_ps - now_ps, "ps")
        dut.rst_ni.value = 0
        dut.lane_clock_i.value = 0
        dut.lane_data_i.value = 0
        dut.tx_data_i.value = 0
        dut.address_i.value = 0
        dut.write_data_i.value = 0
        dut.write_i.value = 0
        dut.read_i.value = 0
        Clock(dut.clk100_i, CLK100_PS, "ps", impl="gpi").start(start_high=True)
        Clock(dut.clk200_i, CLK200_PS, "ps", impl="gpi").start(start_high=True)
        await ClockCycles(dut.clk100_i, reset_cycles)
        await FallingEdge(dut.clk100_i)
        dut.rst_ni.value = 1
        await FallingEdge(dut.clk100_i)
        if self.lanes is None:
            return
        self.read_controls()
        cocotb.start_soon(self.transmit())
        cocotb.start_soon(self.watch_controls())
        await ClockCycles(dut.clk100_i, 4)
        cocotb.start_soon(self.receive())

    # LANE MODELS

    async def transmit(self):
        """Each clk200 word to its lane model, read at the falling edge after the rise that launched it."""
        serial = self.dut.serial_data_o
        while True:
            await FallingEdge(self.dut.clk200_i)
            launch_s = (get_sim_time("ps") - self.origin_ps - CLK200_PS // 2) * PS
            word = unsigned(serial)
            for index, lane in enumerate(self.lanes):
                lane.send(launch_s, (word >> (8 * index)) & 0xFF)

    def read_controls(self):
        now_s = (get_sim_time("ps") - self.origin_ps) * PS
        band = unsigned(self.dut.band_o)
        detune = unsigned(self.dut.detune_o)
        inject = unsigned(self.dut.inject_enable_o)
        for index, lane in enumerate(self.lanes):
            value = (band >> (7 * index)) & 0x7F
            if value != self.band[index]:
                self.band[index] = value
                lane.set_band(value, now_s)
            value = (detune >> (6 * index)) & 0x3F
            if value != self.detune[index]:
                self.detune[index] = value
                lane.set_detune(value, now_s)
            value = bool((inject >> index) & 1)
            if value != self.inject[index]:
                self.inject[index] = value
                lane.set_injection(value, now_s)

    async def watch_controls(self):
        """band_o, detune_o and inject_enable_o are clk100 registers, so they are read once a cycle."""
        while True:
            await FallingEdge(self.dut.clk100_i)
            self.read_controls()

    async def receive(self):
        """Every lane's rx_clk200 and retimer word, in time order from one queue.

        The word of an edge goes onto lane_data_i at the clock's fall after it, half a period away from both
        edges, so the datapath takes it at the next rise as it would take a retimer word.
        """
        dut = self.dut
        origin = self.origin_ps
        events = []
        for index, lane in enumerate(self.lanes):
            edge_s, word = lane.next_word()
            heapq.heappush(events, (on_grid(origin + edge_s / PS), index, 1, word_value(word)))
        while True:
            time_ps, index, rising, word = heapq.heappop(events)
            now_ps = get_sim_time("ps")
            if time_ps > now_ps:
                await Timer(time_ps - now_ps, "ps")
            while True:
                if rising:
                    self.clock_bits |= 1 << index
                    edge_s, next_word = self.lanes[index].next_word()
                    next_ps = on_grid(origin + edge_s / PS)
                    next_word = word_value(next_word)
                    fall_ps = on_grid(time_ps + (next_ps - time_ps) / 2)
                    heapq.heappush(events, (fall_ps, index, 0, word))
                    heapq.heappush(events, (next_ps, index, 1, next_word))
                else:
                    self.clock_bits &= ~(1 << index)
                    shift = 8 * index
                    self.data_bits = (self.data_bits & ~(0xFF << shift)) | (word << shift)
                if not events or events[0][0] != time_ps:
                    break
                time_ps, index, rising, word = heapq.heappop(events)
            dut.lane_data_i.value = self.data_bits
            dut.lane_clock_i.value = self.clock_bits

    # REGISTER BUS

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk100_i)
        dut.address_i.value = address
        dut.write_data_i.value = data
        dut.write_i.value = 1
        await FallingEdge(dut.clk100_i)
        dut.write_i.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk100_i)
        dut.address_i.value = address
        dut.read_i.value = 1
        await FallingEdge(dut.clk100_i)
        dut.read_i.value = 0
        return unsigned(dut.read_data_o)

    async def lane_register(self, lane, address):
        await self.write(LANE_SELECT, lane)
        return await self.read(address)

    async def set_bands(self, bands):
        for index, band in enumerate(bands):
            await self.write(LANE_SELECT, index)
            await self.write(LANE_BAND, band)

    async def wait_status(self, flag, limit_cycles, poll_cycles=50):
        """Cycles until STATUS shows flag, polled on the bus; the case fails past limit_cycles."""
        start_ps = get_sim_time("ps")
        while True:
            await ClockCycles(self.dut.clk100_i, poll_cycles)
            status = await self.read(STATUS)
            elapsed = (get_sim_time("ps") - start_ps) // CLK100_PS
            if status & flag:
                return elapsed
            assert elapsed < limit_cycles, f"STATUS {status:#06x} lacks {flag:#x} after {elapsed} clk100 cycles"

    async def detune_codes(self):
        detune = unsigned(self.dut.detune_o)
        return [(detune >> (6 * index)) & 0x3F for index in range(LANES)]

    async def band_codes(self):
        band = unsigned(self.dut.band_o)
        return [(band >> (7 * index)) & 0x7F for index in range(LANES)]


def make_lane(table, **options):
    from model.lane import LaneModel

    return LaneModel(table, **options)
