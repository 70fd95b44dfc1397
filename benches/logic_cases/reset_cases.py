import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, Timer

from slice_harness import CLK100_PS, CLK200_PS, LANES, write_figure

OUTPUTS = ("serial_data_o", "band_o", "detune_o", "inject_enable_o", "rx_data_o", "read_data_o")


async def lane_clocks(dut):
    """Every lane clock at 200 MHz, a quarter period off clk200, as the retimers give it once the rings run."""
    await Timer(CLK200_PS // 4, "ps")
    while True:
        dut.lane_clock_i.value = (1 << LANES) - 1
        await Timer(CLK200_PS // 2, "ps")
        dut.lane_clock_i.value = 0
        await Timer(CLK200_PS // 2, "ps")


@cocotb.test()
async def outputs_known_after_reset(dut):
    """Reset held with every clock running, released, and every output bit known 20 clk100 cycles later."""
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
    cocotb.start_soon(lane_clocks(dut))
    await ClockCycles(dut.clk100_i, 10)
    await FallingEdge(dut.clk100_i)
    dut.rst_ni.value = 1
    await ClockCycles(dut.clk100_i, 20)
    await FallingEdge(dut.clk100_i)

    unknowns = 0
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        count = sum(text.count(letter) for letter in "xzuw-")
        if count:
            dut._log.info(f"{name}: {count} unknown bits ({text})")
        unknowns += count
    dut._log.info(f"{unknowns} unknown output bits")
    write_figure("reset_unknowns", unknowns)
    assert unknowns == 0, f"{unknowns} output bits unknown 20 clk100 cycles after reset"
