import math
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, RisingEdge
from cocotb.utils import get_sim_time

from model.lane import eye_centre_error_ui
from model.ring import band_scale
from slice_tables import SPREAD_SKEWS_UI, boundary_codes, clipped_table
from slice_harness import (BAND_COUNT_CYCLES, BAND_DONE, BAND_FAIL, BAND_START, BAND_TARGET, CHECK_CLEAR,
                           CLOSURE_S, CONTROL, CORNERS, COUNT, FIFO_ERROR, LANE_ALIGN,
                           LANE_BAND, LANE_COUNT, LANE_DETUNE, LANE_ERRORS, LANE_FAIL, LANE_SELECT, LANES,
                           PATTERN_SHIFT, PIPELINE, SETTLE, SETTLE_EDGE, STATUS, TIMEOUT, TRAIN_CYCLES,
                           TRAIN_DONE, TRAIN_START, UI_SPAN, Slice, make_lane, ring_table, unsigned, write_figure)

SKEWS_UI = (-0.6, -0.45, -0.3, 0.0, 0.3, 0.45, 0.5)
PRBS7 = 1 << PATTERN_SHIFT
TOLERANCE_UI = 0.1
TRACE_LANE = 1  # skew -0.45 UI on the whole table, two boundaries in range
TRANSISTOR_SKEW_FF_UI = 0.277  # the fraction of the transistor lane's skew on the model bench at ff
MID_CODE = 32
TARGET_HZ = 400e6

# Centring after the search: three passes of the 64-code phase table, the two-scale fit (16 lanes, 7 products,
# 10 quotient bits and a cycle to set the scales) and a cycle each to set the span and the codes
CENTRING_CYCLES = 3 * 64 + 16 + 7 + 10 + 1 + 2


# TRAINING

def training_lanes(corner, settling_tau_s=None, skews=None):
    """Fourteen skewed lanes (whole and clipped tables), a lane with no transitions and one that never locks; or
    with skews given, one lane on the whole table at each."""
    table = ring_table(corner)
    closure_s = CLOSURE_S[corner]
    specs = []
    if skews is not None:
        specs = [dict(table=table, skew_ui=skew, good=True, clipped=False) for skew in skews]
    else:
        for clipped in (False, True):
            for skew in SKEWS_UI:
                lane_table = clipped_table(table, skew) if clipped else table
                specs.append(dict(table=lane_table, skew_ui=skew, good=True, clipped=clipped))
        specs.append(dict(table=table, skew_ui=0.0, good=False, clipped=False, transitions=False))
        specs.append(dict(table=table, skew_ui=0.0, good=False, clipped=False, locks=False))
    models = []
    for index, spec in enumerate(specs):
        models.append(make_lane(spec["table"], skew_ui=spec["skew_ui"], closure_s=closure_s, seed=100 + index,
                                settling_tau_s=settling_tau_s, transitions=spec.get("transitions", True),
                                locks=spec.get("locks", True)))
    return table, specs, models


async def record_visits(dut, visits):
    """What each searching lane saw at every code: code, alignment, stable, checker errors and ring count."""
    train = dut.u_deskew_train
    while True:
        await RisingEdge(train.decide)
        detune = unsigned(dut.detune_o)
        align = unsigned(train.align_i)
        stable = unsigned(train.align_stable_i)
        errors = unsigned(train.check_errors_i)
        counts = unsigned(train.ring_count_i)
        searching = unsigned(train.searching)
        for lane in range(LANES):
            if not (searching >> lane) & 1:
                continue
            visits[lane].append(((detune >> (6 * lane)) & 0x3F, (align >> (7 * lane)) & 0x7F,
                                 (stable >> lane) & 1, (errors >> (16 * lane)) & 0xFFFF,
                                 (counts >> (16 * lane)) & 0xFFFF))


async def run_training(dut, corner, settling_tau_s=None, skews=None):
    table, specs, models = training_lanes(corner, settling_tau_s, skews)
    bench = Slice(dut, models)
    await bench.start()
    await bench.set_bands([table.band] * LANES)
    await bench.write(CONTROL, PRBS7)
    await ClockCycles(dut.clk100_i, 50)

    visits = [[] for _ in range(LANES)]
    recorder = cocotb.start_soon(record_visits(dut, visits))
    timeout = await bench.read(TIMEOUT)
    start_ps = get_sim_time("ps")
    await bench.write(CONTROL, PRBS7 | TRAIN_START)
    await bench.wait_status(TRAIN_DONE, timeout + 500)
    elapsed_us = (get_sim_time("ps") - start_ps) * 1e-6
    recorder.cancel()

    train_cycles = await bench.read(TRAIN_CYCLES)
    lane_fail = await bench.read(LANE_FAIL)
    fifo_error = await bench.read(FIFO_ERROR)
    codes = await bench.detune_codes()

    # The trained codes carry PRBS7 with a clean checker
    await bench.write(CONTROL, PRBS7 | CHECK_CLEAR)
    await ClockCycles(dut.clk100_i, 100)
    errors = [await bench.lane_register(lane, LANE_ERRORS) for lane in range(LANES)]
    fifo_after = await bench.read(FIFO_ERROR)

    training_us = train_cycles * 0.01
    train = dut.u_deskew_train
    dut._log.info(f"{corner}: scales {int(train.scale_early_q.value) / 256:.3f} early and "
                  f"{int(train.scale_late_q.value) / 256:.3f} late (fit used {int(train.scaled_q.value)}), "
                  f"UI span {int(train.ui_span_q.value)}/512 UI")
    dut._log.info(f"{corner}: training took {train_cycles} clk100 cycles ({training_us:.2f} us, "
                  f"{elapsed_us:.2f} us to the status poll), LANE_FAIL {lane_fail:#06x}, FIFO_ERROR {fifo_error:#06x}")

    problems = []
    worst_ui = 0.0
    for lane, spec in enumerate(specs):
        lane_table = spec["table"]
        code = codes[lane]
        failed = bool((lane_fail >> lane) & 1)
        seen = " ".join(f"{c}:{a}/{s}/{e}/{n}" for c, a, s, e, n in visits[lane])
        if spec["good"]:
            error_ui = eye_centre_error_ui(lane_table, code, spec["skew_ui"]) if lane_table.locked[code] else math.inf
            boundaries = ", ".join(f"{b:.2f}" for b in boundary_codes(lane_table, spec["skew_ui"]))
            dut._log.info(f"lane {lane:2d} skew {spec['skew_ui']:+.2f} UI {'clipped' if spec['clipped'] else 'whole'}"
                          f" table, boundaries at codes {boundaries}: code {code}, {error_ui:.3f} UI from an eye "
                          f"centre, flagged {failed}, errors after {errors[lane]}, codes seen (code:align/stable/"
                          f"errors/count) {seen}")
            worst_ui = max(worst_ui, abs(error_ui))
            if failed:
                problems.append(f"lane {lane} flagged")
            if not abs(error_ui) <= TOLERANCE_UI:
                problems.append(f"lane {lane} at code {code}, {error_ui:.3f} UI from an eye centre")
            if (fifo_error >> lane) & 1 or (fifo_after >> lane) & 1:
                problems.append(f"lane {lane} FIFO flag after training")
            if errors[lane]:
                problems.append(f"lane {lane} {errors[lane]} checker errors after training")
        else:
            dut._log.info(f"lane {lane:2d} ({'no transitions' if not spec.get('transitions', True) else 'no lock'}):"
                          f" code {code}, flagged {failed}, codes seen {seen}")
            if not failed or code != MID_CODE:
                problems.append(f"lane {lane} not flagged at code {MID_CODE} (code {code}, flagged {failed})")
    if train_cycles > timeout + 50:
        problems.append(f"training took {train_cycles} cycles against a time-out of {timeout}")
    return training_us, worst_ui, problems, dict(specs=specs, visits=visits, codes=codes)


def write_trace(path, record, lane):
    """One lane's visits as CSV for the training plot, with its skew, table boundaries and trained code."""
    spec = record["specs"][lane]
    boundaries = " ".join(f"{b:.2f}" for b in boundary_codes(spec["table"], spec["skew_ui"]))
    lines = [f"# lane {lane}, skew {spec['skew_ui']:+.2f} UI, {'clipped' if spec['clipped'] else 'whole'} table "
             f"{spec['table'].corner}, written by the logic bench's training_tt case",
             f"# boundaries {boundaries}",
             f"# trained {record['codes'][lane]}",
             "visit,code,alignment,stable,errors,count"]
    for visit, (code, alignment, stable, errors, count) in enumerate(record["visits"][lane]):
        lines.append(f"{visit},{code},{alignment},{stable},{errors},{count}")
    Path(path).write_text("\n".join(lines) + "\n")


@cocotb.test()
async def band_trim(dut):
    """Every lane ends at the band code nearest 400 MHz, several with the target 0.9 LSB above a code."""
    table = ring_table("tt_025C_1v80")
    random = np.random.default_rng(7)
    # Band positions of 400 MHz over the corners' trimmed codes (23 to 88) and 10 % beyond
    positions = [6.9, 13.2, 19.9, 27.4, 33.9, 40.3, 46.6, 52.9, 59.7, 66.1, 72.9, 79.3, 85.8, 92.2, 99.9, 110.4]
    positions = [position + random.uniform(-0.02, 0.02) for position in positions]
    scale = [TARGET_HZ / (table.free_running_hz[MID_CODE] * band_scale(position, table.band))
             for position in positions]
    models = [make_lane(table, skew_ui=0.0, closure_s=CLOSURE_S["tt_025C_1v80"], seed=200 + lane,
                        frequency_scale=scale[lane]) for lane in range(LANES)]
    expected = []
    for model in models:
        errors = [abs(model.band_frequency_hz(band, MID_CODE) - TARGET_HZ) for band in range(128)]
        expected.append(int(np.argmin(errors)))

    bench = Slice(dut, models)
    await bench.start()
    assert await bench.read(BAND_COUNT_CYCLES) == 256
    assert await bench.read(BAND_TARGET) == 512
    start_ps = get_sim_time("ps")
    await bench.write(CONTROL, BAND_START)
    inject_low = False
    for _ in range(20):
        await ClockCycles(dut.clk100_i, 5)
        inject_low = inject_low or unsigned(dut.inject_enable_o) == 0
    await bench.wait_status(BAND_DONE, 4000, poll_cycles=200)
    trim_us = (get_sim_time("ps") - start_ps) * 1e-6
    await ClockCycles(dut.clk100_i, 2)

    bands = await bench.band_codes()
    band_fail = await bench.read(BAND_FAIL)
    inject = unsigned(dut.inject_enable_o)
    dut._log.info(f"band trim took {trim_us:.2f} us, BAND_FAIL {band_fail:#06x}, inject_enable {inject:#06x}")
    problems = []
    for lane in range(LANES):
        near = models[lane].band_frequency_hz(expected[lane], MID_CODE) / 1e6
        got = models[lane].band_frequency_hz(bands[lane], MID_CODE) / 1e6
        dut._log.info(f"lane {lane:2d}: 400 MHz at band {positions[lane]:.2f}, trimmed to {bands[lane]} "
                      f"({got:.2f} MHz), nearest {expected[lane]} ({near:.2f} MHz)")
        if bands[lane] != expected[lane]:
            problems.append(f"lane {lane} at band {bands[lane]} against {expected[lane]}")
    assert inject_low, "inject_enable never went low during the trim"
    assert inject == (1 << LANES) - 1, f"inject_enable {inject:#06x} after the trim"
    assert band_fail == 0, f"BAND_FAIL {band_fail:#06x}"
    assert not problems, "; ".join(problems)


@cocotb.test()
async def training_tt(dut):
    training_us, worst_ui, problems, record = await run_training(dut, "tt_025C_1v80")
    write_trace(Path(os.environ["LOGIC_FIGURES"]).with_name("training_trace_tt.csv"), record, TRACE_LANE)
    write_figure("centre_error_tt_ui", f"{worst_ui:.3f}")
    write_figure("training_us", f"{training_us:.2f}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def training_ss(dut):
    training_us, worst_ui, problems, _ = await run_training(dut, "ss_105C_1v71")
    write_figure("centre_error_ss_ui", f"{worst_ui:.3f}")
    write_figure("training_ss_us", f"{training_us:.2f}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def training_ff(dut):
    training_us, worst_ui, problems, _ = await run_training(dut, "ff_n40C_1v89")
    write_figure("centre_error_ff_ui", f"{worst_ui:.3f}")
    write_figure("training_ff_us", f"{training_us:.2f}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def training_ff_spread(dut):
    """The ff table with the model bench's skews, where most lanes see one boundary and the centring leans on
    the table's shape up to half a UI from code 32."""
    skews = [TRANSISTOR_SKEW_FF_UI, *SPREAD_SKEWS_UI]
    training_us, worst_ui, problems, _ = await run_training(dut, "ff_n40C_1v89", skews=skews)
    write_figure("centre_error_ff_spread_ui", f"{worst_ui:.3f}")
    write_figure("training_ff_spread_us", f"{training_us:.2f}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def training_slowest_settling(dut):
    """Every code step settles with the slowest time constant that any corner's dwell column gives."""
    worst_s = max(ring_table(corner).settling_tau_worst_s for corner in CORNERS)
    dut._log.info(f"settling time constant {worst_s * 1e9:.1f} ns")
    training_us, worst_ui, problems, _ = await run_training(dut, "tt_025C_1v80", settling_tau_s=worst_s)
    write_figure("centre_error_slowest_settling_ui", f"{worst_ui:.3f}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def register_access(dut):
    """Every read-write register written and read back, read-only ones read, an unmapped address reads 0."""
    bench = Slice(dut, None)
    await bench.start()
    problems = []

    defaults = {BAND_COUNT_CYCLES: 256, BAND_TARGET: 512, SETTLE: 8, SETTLE_EDGE: 12, PIPELINE: 10, COUNT: 16,
                TIMEOUT: 2000, UI_SPAN: 256, LANE_SELECT: 0, CONTROL: 0}
    for address, value in defaults.items():
        got = await bench.read(address)
        if got != value:
            problems.append(f"register {address:#04x} resets to {got} against {value}")

    widths = {BAND_COUNT_CYCLES: 16, BAND_TARGET: 16, SETTLE: 8, SETTLE_EDGE: 8, PIPELINE: 8, COUNT: 8,
              TIMEOUT: 16, UI_SPAN: 10, LANE_SELECT: 4}
    for address, width in widths.items():
        for value in (0x5A5A & ((1 << width) - 1), 0xA5A5 & ((1 << width) - 1)):
            await bench.write(address, value)
            got = await bench.read(address)
            if got != value:
                problems.append(f"register {address:#04x} reads {got:#x} after {value:#x}")
        await bench.write(address, defaults[address])

    for pattern in (2, 1, 0):
        await bench.write(CONTROL, pattern << PATTERN_SHIFT)
        got = await bench.read(CONTROL)
        if got != pattern << PATTERN_SHIFT:
            problems.append(f"CONTROL reads {got:#x} after pattern {pattern}")

    # Band and detune of a lane: manual overrides, read back through LANE_SELECT and seen on the ports
    for lane, band, detune in ((3, 0x55, 0x2A), (12, 0x2A, 0x15)):
        await bench.write(LANE_SELECT, lane)
        await bench.write(LANE_BAND, band)
        await bench.write(LANE_DETUNE, detune)
        got_band = await bench.read(LANE_BAND)
        got_detune = await bench.read(LANE_DETUNE)
        port_band = (await bench.band_codes())[lane]
        port_detune = (await bench.detune_codes())[lane]
        if (got_band, got_detune, port_band, port_detune) != (band, detune, band, detune):
            problems.append(f"lane {lane}: band {got_band}/{port_band} and detune {got_detune}/{port_detune} "
                            f"against {band} and {detune}")

    for address in (STATUS, LANE_FAIL, BAND_FAIL, FIFO_ERROR, LANE_ERRORS, LANE_ALIGN, LANE_COUNT, TRAIN_CYCLES):
        before = await bench.read(address)
        await bench.write(address, 0xFFFF)
        after = await bench.read(address)
        dut._log.info(f"read-only {address:#04x}: {before:#06x}, {after:#06x} after a write of 0xffff")
        if address in (LANE_FAIL, BAND_FAIL, TRAIN_CYCLES, STATUS) and after != before:
            problems.append(f"read-only register {address:#04x} changed from {before:#x} to {after:#x} on a write")

    for address in (0x14, 0x20, 0x3F):
        await bench.write(address, 0xFFFF)
        got = await bench.read(address)
        if got != 0:
            problems.append(f"unmapped address {address:#04x} reads {got:#x}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def training_time_out(dut):
    """With a time-out shorter than the search, the lanes still searching are flagged at code 32 and the training
    ends at the time-out."""
    table, specs, models = training_lanes("tt_025C_1v80")
    bench = Slice(dut, models)
    await bench.start()
    await bench.set_bands([table.band] * LANES)
    await bench.write(CONTROL, PRBS7)
    timeout = 300
    await bench.write(TIMEOUT, timeout)
    await ClockCycles(dut.clk100_i, 50)

    searching = []
    await bench.write(CONTROL, PRBS7 | TRAIN_START)
    while not searching:
        await RisingEdge(dut.clk100_i)
        if unsigned(dut.u_deskew_train.cycles_q) >= timeout:
            searching = [int(lane.u_lane.state_q.value) in (1, 2, 3) for lane in
                         (getattr(dut.u_deskew_train, f"gen_lane[{index}]") for index in range(LANES))]
    await bench.wait_status(TRAIN_DONE, timeout + 200, poll_cycles=10)
    train_cycles = await bench.read(TRAIN_CYCLES)
    lane_fail = await bench.read(LANE_FAIL)
    codes = await bench.detune_codes()
    dut._log.info(f"time-out {timeout}: training took {train_cycles} cycles, {sum(searching)} lanes searching at "
                  f"the time-out, LANE_FAIL {lane_fail:#06x}, codes {codes}")

    settle_edge = await bench.read(SETTLE_EDGE)
    pipeline = await bench.read(PIPELINE)
    assert any(searching), "no lane was still searching at the time-out, so the case tests nothing"
    assert train_cycles <= timeout + CENTRING_CYCLES + settle_edge + pipeline + 4, (
        f"training took {train_cycles} cycles")
    for lane in range(LANES):
        if searching[lane]:
            assert (lane_fail >> lane) & 1 and codes[lane] == MID_CODE, (
                f"lane {lane} searching at the time-out but flagged {(lane_fail >> lane) & 1} at code {codes[lane]}")
