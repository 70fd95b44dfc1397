import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles
from cocotb.utils import get_sim_time

from model import measured
from model.jitter import TransmitJitter
from model.ring import UI_S
from model.sampling import UniformClosure
from slice_tables import SPREAD_SKEWS_UI
from slice_harness import (BAND_DONE, BAND_FAIL, BAND_START, CHECK_CLEAR, CONTROL, FIFO_ERROR, LANE_ERRORS,
                           LANE_FAIL, LANES, PATTERN_SHIFT, TIMEOUT, TRAIN_CYCLES, TRAIN_DONE, TRAIN_START, Slice,
                           make_lane, write_figure)

PRBS7 = 1 << PATTERN_SHIFT
TOLERANCE_UI = 0.1
TRIM_LIMIT_CYCLES = 4000
SEED = 300

# Margin over 1024 ring periods (4096 bits) after the code has settled, and the jitter's displacements over as
# many
MARGIN_CYCLES = 1024
JITTER_CYCLES = 1024
INPUT_JITTER_RMS_S = 10e-12  # the stretch row's injected input jitter
BANDLIMITED_CORNER_HZ = 2e6  # first-order low pass, well inside the ring's 20 to 36 MHz


def slice_lanes(table, parameters, found):
    """Lane 0 is the transistor lane on the channel's crossings; the others carry the channel's closure as a
    uniform spread, which costs a twentieth of the crossings' time."""
    closure = UniformClosure(measured.closure_s(found))
    options = measured.lane_options(parameters)
    models = [measured.transistor_lane(table, parameters, found, seed=SEED)]
    for index, skew in enumerate(SPREAD_SKEWS_UI, start=1):
        models.append(make_lane(table, skew_ui=skew, crossings=closure, seed=SEED + index, **options))
    return models


def skews(parameters):
    return [measured.transistor_skew_ui(parameters), *SPREAD_SKEWS_UI]


def margin_figures(table, parameters, steps, band, code):
    """Timing margin of lane 0 at its trained codes without jitter, and its estimate at 1e-12 under transmit
    jitter that reaches the data and the forwarded clock alike.

    The estimate is the jitter-free margin less Q(1e-12) times the rms displacement of each data crossing against
    the sampling edge that judges it, both runs on the same bits and the displacement taken as Gaussian. It is
    given for two spectra of INPUT_JITTER_RMS_S, each one sequence seeded with SEED:

    * white from one launch edge to the next, which a crossing and its sampling edge never share, because the
      clock edges that placed the sampling edge left about a clock delay before the crossing (margin_1e12_ui, the
      stretch row's figure);
    * white through a first-order low pass at BANDLIMITED_CORNER_HZ, which the ring tracks except for the
      filter's skirt above the ring's bandwidth (margin_1e12_bandlimited_ui).
    """
    clean = measured.timing_at(table, parameters, measured.crossings(parameters, steps), band, code, MARGIN_CYCLES)
    reference = clean if JITTER_CYCLES == MARGIN_CYCLES else measured.timing_at(
        table, parameters, measured.crossings(parameters, steps), band, code, JITTER_CYCLES)
    figures = {"margin_ui": clean.margin.smallest_ui, "margin_early_ui": clean.margin.early_ui,
               "margin_late_ui": clean.margin.late_ui, "margin_bits": 4 * MARGIN_CYCLES,
               "jitter_bits": 4 * JITTER_CYCLES, "q_1e12": measured.q_factor()}
    spectra = {"": TransmitJitter("white", INPUT_JITTER_RMS_S, seed=SEED),
               "_bandlimited": TransmitJitter("lowpass", INPUT_JITTER_RMS_S, BANDLIMITED_CORNER_HZ, seed=SEED)}
    for suffix, jitter in spectra.items():
        jittered = measured.common_jitter_timing(table, parameters, steps, band, code, JITTER_CYCLES, jitter)
        found = measured.displacement(reference, jittered)
        figures |= {f"margin_jitter{suffix}_ui": jittered.margin.smallest_ui,
                    f"sampling_jitter{suffix}_ps": found.sampling_rms_s * 1e12,
                    f"displacement{suffix}_ps": found.rms_s * 1e12,
                    f"margin_1e12{suffix}_ui": measured.margin_at_rate_s(reference.margin.smallest_s,
                                                                         found.rms_s) / UI_S}
    return figures


@cocotb.test()
async def training_on_model(dut):
    """Band trim and training of the 16 lanes on the model bench's ring table and parameters."""
    table, parameters = measured.read(Path(os.environ["MODEL_DIR"]))
    steps = measured.responses(parameters)
    found = measured.crossings(parameters, steps)
    lanes = slice_lanes(table, parameters, found)
    bench = Slice(dut, lanes)
    await bench.start()

    # BAND TRIM
    start_ps = get_sim_time("ps")
    await bench.write(CONTROL, BAND_START)
    await bench.wait_status(BAND_DONE, TRIM_LIMIT_CYCLES, poll_cycles=200)
    trim_us = (get_sim_time("ps") - start_ps) * 1e-6
    bands = await bench.band_codes()
    band_fail = await bench.read(BAND_FAIL)

    # TRAINING
    await bench.write(CONTROL, PRBS7)
    await ClockCycles(dut.clk100_i, 50)
    timeout = await bench.read(TIMEOUT)
    await bench.write(CONTROL, PRBS7 | TRAIN_START)
    await bench.wait_status(TRAIN_DONE, timeout + 500)
    train_cycles = await bench.read(TRAIN_CYCLES)
    lane_fail = await bench.read(LANE_FAIL)
    fifo_error = await bench.read(FIFO_ERROR)
    codes = await bench.detune_codes()

    # The trained codes carry PRBS7 with a clean checker
    await bench.write(CONTROL, PRBS7 | CHECK_CLEAR)
    await ClockCycles(dut.clk100_i, 100)
    errors = [await bench.lane_register(lane, LANE_ERRORS) for lane in range(LANES)]

    positions = [measured.sampling_position_ui(skew, measured.settled_phase_ui(table, band, code))
                 for skew, band, code in zip(skews(parameters), bands, codes)]
    train = dut.u_deskew_train
    dut._log.info(f"scales {int(train.scale_early_q.value) / 256:.3f} early and "
                  f"{int(train.scale_late_q.value) / 256:.3f} late (fit used {int(train.scaled_q.value)}), UI span "
                  f"{int(train.ui_span_q.value)}/512 UI")
    for lane in range(LANES):
        unit = getattr(train, f"gen_lane[{lane}]").u_lane
        sides = (("early", unit.found_early_q, unit.early_halves_q), ("late", unit.found_late_q, unit.late_halves_q))
        boundaries = [f"{side} {int(halves.value) / 2:.1f}" for side, flag, halves in sides if int(flag.value)]
        dut._log.info(f"lane {lane:2d} skew {skews(parameters)[lane]:+.3f} UI: band {bands[lane]}, boundaries at "
                      f"{', '.join(boundaries) or 'none'}, code {codes[lane]}, {positions[lane]:+.3f} UI from an eye "
                      f"centre, flagged {(lane_fail >> lane) & 1}, {errors[lane]} checker errors after training")

    # FIGURES
    figures = {"band_trim_us": trim_us, "training_us": train_cycles * 0.01, "band_code_trained": bands[0],
               "detune_code_trained": codes[0], "lane0_skew_ui": measured.transistor_skew_ui(parameters),
               "lane0_centre_error_ui": positions[0], "centre_error_worst_ui": max(abs(value) for value in positions),
               "lanes_flagged": bin(lane_fail).count("1"), "closure_ps": measured.closure_s(found) * 1e12}
    for parity in (0, 1):
        lane = measured.transistor_lane(table, parameters, found, whole_ui=True, word_parity=parity)
        lane.set_band(bands[0], 0.0)
        lane.set_detune(codes[0], 0.0)
        figures[f"lane0_latency_parity{parity}_bits"] = measured.latency_bits(lane, parameters["source_delay_s"])
    figures["lane0_eye_centre_after_grid_ps"] = (
        (parameters["source_delay_s"] + measured.PAD_TO_SLICER_S + UI_S / 2) % UI_S * 1e12)
    figures |= margin_figures(table, parameters, steps, bands[0], codes[0])
    for name, value in figures.items():
        write_figure(name, f"{value:.4f}" if isinstance(value, float) else value)

    problems = []
    if band_fail:
        problems.append(f"BAND_FAIL {band_fail:#06x}")
    if lane_fail:
        problems.append(f"LANE_FAIL {lane_fail:#06x}")
    if fifo_error:
        problems.append(f"FIFO_ERROR {fifo_error:#06x}")
    for lane in range(LANES):
        if not abs(positions[lane]) <= TOLERANCE_UI:
            problems.append(f"lane {lane} trained {positions[lane]:+.3f} UI from an eye centre")
        if errors[lane]:
            problems.append(f"lane {lane} {errors[lane]} checker errors after training")
    if train_cycles > timeout:
        problems.append(f"training took {train_cycles} cycles against a time-out of {timeout}")
    write_figure("training_problems", len(problems))
    assert not problems, "; ".join(problems)
