import importlib.util
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from santilo.measure import UI, MeasurementError  # noqa: E402

specification = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches/lane.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

VDD = 1.8
PERIOD = 4 * UI
STEP = 1e-12
EDGE = 20e-12
FIRST = 2e-9  # first data crossing
CYCLES = 12
STOP = FIRST + (CYCLES + 2) * PERIOD


def levels(times, rises, falls, initial=0.0):
    """0 to vdd waveform with linear EDGE-long edges centred on each rise and fall time, a rise while high or a
    fall while low doing nothing."""
    points = [(times[0], initial)]
    for time, new in sorted([(rise, VDD) for rise in rises] + [(fall, 0.0) for fall in falls]):
        if new != points[-1][1]:
            points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, new)]
    points.append((times[-1], points[-1][1]))
    return numpy.interp(times, *zip(*points))


def clock(times, rises):
    rises = numpy.asarray(rises)
    return levels(times, rises, rises + PERIOD / 2)


@pytest.fixture(scope="module")
def times():
    return numpy.arange(0.0, STOP, STEP)


def alternating_data(times):
    """1010... at the slicer input, crossing mid supply at FIRST + k UI."""
    crossings = FIRST + UI * numpy.arange(4 * (CYCLES + 2))
    return levels(times, crossings[0::2], crossings[1::2])


def slicer_pins(times, delays):
    """Clock pin of slicer j rising delays[j] after the data crossing FIRST + (4 n + j) UI."""
    return [clock(times, FIRST + (4 * numpy.arange(CYCLES + 1) + tap) * UI + delay)
            for tap, delay in enumerate(delays)]


@pytest.mark.parametrize("delays, left_slicer, right_slicer", [
    ((300e-12, 250e-12, 350e-12, 320e-12), 1, 2),
    ((350e-12, 320e-12, 300e-12, 250e-12), 3, 0),
])
def test_margin_known_answer_in_both_orders(times, delays, left_slicer, right_slicer):
    found = bench.timing_margin(times, alternating_data(times), slicer_pins(times, delays), VDD, FIRST + UI,
                                FIRST + CYCLES * PERIOD)
    assert found.early_s == pytest.approx(250e-12, abs=0.01e-12)
    assert found.late_s == pytest.approx(UI - 350e-12, abs=0.01e-12)
    assert found.smallest_s == pytest.approx(250e-12, abs=0.01e-12)
    assert found.early_ui == pytest.approx(0.4, abs=1e-4)
    assert found.late_ui == pytest.approx(0.44, abs=1e-4)
    assert (found.early_slicer, found.late_slicer) == (left_slicer, right_slicer)


@pytest.mark.parametrize("sampling, threshold", [(30e-12, 5e-12), (30e-12, -5e-12), (-20e-12, 5e-12)])
def test_margin_at_the_sampling_instant_with_the_threshold_offset(times, sampling, threshold):
    # Every pin 300 ps after its crossing: the instant is 300 ps plus the sampling offset after the latest
    # crossing, and a rising crossing moves by the threshold offset one way, a falling one the other.
    found = bench.timing_margin(times, alternating_data(times), slicer_pins(times, [300e-12] * 4), VDD, FIRST + UI,
                                FIRST + CYCLES * PERIOD, sampling, threshold)
    assert found.early_s == pytest.approx(300e-12 + sampling - abs(threshold), abs=0.01e-12)
    assert found.late_s == pytest.approx(UI - 300e-12 - sampling - abs(threshold), abs=0.01e-12)


def test_margin_threshold_offset_delays_rising_crossings(times):
    # Slicers 0 and 2 sample after a rising crossing, 1 and 3 after a falling one.
    delays = (300e-12, 250e-12, 300e-12, 300e-12)
    later = bench.timing_margin(times, alternating_data(times), slicer_pins(times, delays), VDD, FIRST + UI,
                                FIRST + CYCLES * PERIOD, 0.0, 40e-12)
    earlier = bench.timing_margin(times, alternating_data(times), slicer_pins(times, delays), VDD, FIRST + UI,
                                  FIRST + CYCLES * PERIOD, 0.0, -40e-12)
    assert (later.early_s, later.early_slicer) == (pytest.approx(260e-12, abs=0.01e-12), 0)
    assert (earlier.early_s, earlier.early_slicer) == (pytest.approx(210e-12, abs=0.01e-12), 1)


@pytest.mark.parametrize("sampling, threshold", [(float("nan"), 0.0), (0.0, None), (UI, 0.0)])
def test_margin_refuses_a_garbled_offset(times, sampling, threshold):
    with pytest.raises(MeasurementError):
        bench.timing_margin(times, alternating_data(times), slicer_pins(times, [300e-12] * 4), VDD, FIRST + UI,
                            FIRST + CYCLES * PERIOD, sampling, threshold)


def test_margin_takes_the_smaller_side(times):
    found = bench.timing_margin(times, alternating_data(times), slicer_pins(times, [500e-12] * 4), VDD, FIRST + UI,
                                FIRST + CYCLES * PERIOD)
    assert found.smallest_s == pytest.approx(125e-12, abs=0.01e-12)
    assert found.smallest_ui == pytest.approx(0.2, abs=1e-4)


def test_margin_needs_four_pins(times):
    with pytest.raises(MeasurementError):
        bench.timing_margin(times, alternating_data(times), slicer_pins(times, [300e-12] * 4)[:3], VDD, FIRST,
                            STOP)


def test_margin_refuses_a_dead_pin(times):
    pins = slicer_pins(times, [300e-12] * 4)
    pins[2] = numpy.zeros(times.size)
    with pytest.raises(MeasurementError):
        bench.timing_margin(times, alternating_data(times), pins, VDD, FIRST + UI, FIRST + CYCLES * PERIOD)


def test_margin_refuses_garbled_input(times):
    data = alternating_data(times)
    data[1000] = numpy.nan
    with pytest.raises(MeasurementError):
        bench.timing_margin(times, data, slicer_pins(times, [300e-12] * 4), VDD, FIRST + UI, FIRST + CYCLES * PERIOD)


def test_margin_refuses_an_edge_with_no_crossing_after_it(times):
    data = alternating_data(times)
    data[times > FIRST + 6 * PERIOD] = data[numpy.searchsorted(times, FIRST + 6 * PERIOD)]
    with pytest.raises(MeasurementError):
        bench.timing_margin(times, data, slicer_pins(times, [300e-12] * 4), VDD, FIRST + UI, FIRST + CYCLES * PERIOD)


# SAMPLING INSTANTS

PAD_FIRST = 1e-9
PIN_DELAY = 1.1e-9  # ck0, so that ck180 and ck270 come more than a clock period after their pad rise
DECISION = 120e-12


def sampling_waveforms(times, decision_delays=(DECISION, DECISION)):
    """Pad crossing vref at PAD_FIRST + k PERIOD, slicer j's pin PIN_DELAY + j UI later, and its outn falling (a
    one) decision_delays[0] after the pin on even cycles, outp (a zero) decision_delays[1] after it on odd ones."""
    cycles = numpy.arange(CYCLES + 2)
    pads = PAD_FIRST + cycles * PERIOD
    pad = levels(times, pads, pads + PERIOD / 2) - VDD / 2
    pins, outputs = [], []
    for tap in range(4):
        rises = pads + PIN_DELAY + tap * UI
        pins.append(clock(times, rises))
        falls = {0: rises[0::2] + decision_delays[0], 1: rises[1::2] + decision_delays[1]}
        outputs.append(tuple(levels(times, rises + PERIOD / 2, falls[side], VDD) for side in (0, 1)))
    return pad, pins, outputs


def guesses(moved=0.0):
    return [PIN_DELAY + DECISION + tap * UI + moved for tap in range(4)]


@pytest.mark.parametrize("moved", [0.0, 0.9 * UI, -0.9 * UI])
def test_sampling_instants_known_answer(times, moved):
    pad, pins, outputs = sampling_waveforms(times)
    found = bench.sampling_instants(times, pad, pins, outputs, VDD, PAD_FIRST, PAD_FIRST + 8 * PERIOD,
                                    guesses(moved))
    for tap, ((pin, pin_spread), (decision, decision_spread), (one, _), (zero, _)) in enumerate(found):
        assert pin == pytest.approx(PIN_DELAY + tap * UI, abs=0.01e-12)
        assert decision == pytest.approx(PIN_DELAY + tap * UI + DECISION, abs=0.01e-12)
        assert one == pytest.approx(decision, abs=0.01e-12)
        assert zero == pytest.approx(decision, abs=0.01e-12)
        assert pin_spread == pytest.approx(0.0, abs=0.01e-12)
        assert decision_spread == pytest.approx(0.0, abs=0.01e-12)


def test_sampling_instants_spread_of_unequal_decisions(times):
    pad, pins, outputs = sampling_waveforms(times, (100e-12, 160e-12))
    found = bench.sampling_instants(times, pad, pins, outputs, VDD, PAD_FIRST, PAD_FIRST + 8 * PERIOD, guesses())
    (pin, _), (decision, spread), (one, one_spread), (zero, zero_spread) = found[1]
    assert pin == pytest.approx(PIN_DELAY + UI, abs=0.01e-12)
    assert decision == pytest.approx(PIN_DELAY + UI + 130e-12, abs=4e-12)
    assert spread == pytest.approx(60e-12, abs=0.01e-12)
    assert one == pytest.approx(PIN_DELAY + UI + 100e-12, abs=0.01e-12)
    assert zero == pytest.approx(PIN_DELAY + UI + 160e-12, abs=0.01e-12)
    assert one_spread == pytest.approx(0.0, abs=0.01e-12)
    assert zero_spread == pytest.approx(0.0, abs=0.01e-12)


def test_sampling_instants_refuse_a_slicer_that_never_decides_a_zero(times):
    pad, pins, outputs = sampling_waveforms(times)
    negative, _ = outputs[2]
    outputs[2] = (negative, numpy.full(times.size, VDD))
    with pytest.raises(MeasurementError):
        bench.sampling_instants(times, pad, pins, outputs, VDD, PAD_FIRST, PAD_FIRST + 8 * PERIOD, guesses())


def test_sampling_instants_refuse_a_slicer_that_never_decides(times):
    pad, pins, outputs = sampling_waveforms(times)
    outputs[3] = (numpy.full(times.size, VDD), numpy.full(times.size, VDD))
    with pytest.raises(MeasurementError):
        bench.sampling_instants(times, pad, pins, outputs, VDD, PAD_FIRST, PAD_FIRST + 8 * PERIOD, guesses())


def test_sampling_instants_refuse_a_dead_pad(times):
    _, pins, outputs = sampling_waveforms(times)
    with pytest.raises(MeasurementError):
        bench.sampling_instants(times, numpy.full(times.size, -VDD / 2), pins, outputs, VDD, PAD_FIRST,
                                PAD_FIRST + 8 * PERIOD, guesses())


def test_sampling_instants_need_every_slicer(times):
    pad, pins, outputs = sampling_waveforms(times)
    with pytest.raises(MeasurementError):
        bench.sampling_instants(times, pad, pins[:3], outputs[:3], VDD, PAD_FIRST, PAD_FIRST + 8 * PERIOD,
                                guesses()[:3])


# SETTLING OF THE RING

def settling_edges(errors):
    return bench.START + PERIOD * numpy.arange(len(errors)) + 1.1e-9 + numpy.asarray(errors)


def test_settling_known_answer():
    # 7 ps low over edges 0 to 29, so the last window of 8 that averages beyond 3 ps starts at edge 26
    errors = numpy.zeros(80)
    errors[:30] = -7e-12
    edges = settling_edges(errors)
    settled, at_lock = bench.settling(edges, edges[20] - 1e-12)
    assert settled == pytest.approx(edges[27], abs=1e-15)
    assert at_lock == pytest.approx(-7e-12, abs=1e-16)
    _, at_lock = bench.settling(edges, edges[26] - 1e-12)
    assert at_lock == pytest.approx(-3.5e-12, abs=1e-16)


def test_settling_averages_the_data_jitter_and_keeps_the_sign():
    errors = numpy.tile([3e-12, -3e-12], 40)
    errors[10:20] += 7e-12  # beyond 3 ps from windows that hold 4 of these edges or more
    edges = settling_edges(errors)
    settled, at_lock = bench.settling(edges, edges[12] - 1e-12)
    assert settled == pytest.approx(edges[17], abs=1e-15)
    assert at_lock == pytest.approx(7e-12, abs=1e-16)
    mirrored = settling_edges(-errors)
    settled, at_lock = bench.settling(mirrored, mirrored[12] - 1e-12)
    assert settled == pytest.approx(mirrored[17], abs=1e-15)
    assert at_lock == pytest.approx(-7e-12, abs=1e-16)


def test_settling_across_the_period_boundary():
    # final phase just after the grid, with early edges just before it: a small error, not a period
    errors = numpy.full(40, 1e-12 - 1.1e-9)
    errors[5] = -3e-12 - 1.1e-9
    edges = settling_edges(errors)
    settled, at_lock = bench.settling(edges, edges[0])
    assert settled == pytest.approx(edges[0], abs=1e-15)
    assert at_lock == pytest.approx(-0.5e-12, abs=1e-16)


def test_settling_is_none_while_the_ring_still_moves():
    edges = settling_edges(numpy.linspace(-100e-12, 0.0, 40))
    settled, at_lock = bench.settling(edges, edges[0])
    assert settled is None
    assert -75e-12 < at_lock < -65e-12


@pytest.mark.parametrize("edges, lock", [(settling_edges(numpy.zeros(10)), 0.0),
                                         (settling_edges(numpy.zeros(40))[::-1], 10e-9),
                                         (numpy.append(settling_edges(numpy.zeros(40)), numpy.nan), 10e-9),
                                         (settling_edges(numpy.zeros(40)), 0.0),
                                         (settling_edges(numpy.zeros(40)), 1e-6)])
def test_settling_refuses_too_few_or_garbled_edges(edges, lock):
    with pytest.raises(MeasurementError):
        bench.settling(edges, lock)


# TRAINED CODES

def figure_file(folder, text):
    path = folder / "training.figures"
    path.write_text(text)
    return path


def test_trained_codes_from_the_figures(tmp_path):
    path = figure_file(tmp_path, "training_us = 12.1200\nband_code_trained = 49\ndetune_code_trained = 17\n"
                                 "margin_ui = 0.4735\n")
    assert bench.trained_codes(path) == (49, 17)


@pytest.mark.parametrize("text", ["band_code_trained = 49\n", "detune_code_trained = 17\n",
                                  "band_code_trained = 49\ndetune_code_trained = 17.5\n",
                                  "band_code_trained = 128\ndetune_code_trained = 17\n",
                                  "band_code_trained = 49\ndetune_code_trained = -1\n",
                                  "band_code_trained = 49\ndetune_code_trained = nan\n",
                                  "band_code_trained = 49\ndetune_code_trained seventeen\n",
                                  "band_code_trained = 49\ndetune_code_trained = x\n", ""])
def test_missing_or_garbled_training_codes_are_refused(tmp_path, text):
    with pytest.raises(MeasurementError):
        bench.trained_codes(figure_file(tmp_path, text))


def test_no_training_figures_is_refused(tmp_path):
    with pytest.raises(MeasurementError):
        bench.trained_codes(tmp_path / "training.figures")


# AGGRESSORS

class Found:
    def __init__(self, reference_s):
        self.reference_s = reference_s


def test_aggressors_launch_the_data_crossing_delay_before_the_clock_pad():
    assert bench.aggressor_offset_s({"source_delay_s": 726.4e-12}, Found(215.0e-12)) == pytest.approx(
        511.4e-12, abs=1e-16)
    assert bench.aggressor_offset_s({"source_delay_s": 1.1e-9}, Found(0.2e-9)) == pytest.approx(
        0.9e-9 - UI, abs=1e-16)
    assert bench.aggressor_offset_s({"source_delay_s": 0.2e-9}, Found(0.3e-9)) == pytest.approx(
        UI - 0.1e-9, abs=1e-16)


@pytest.mark.parametrize("parameters, found", [({}, Found(0.2e-9)), ({"source_delay_s": float("nan")}, Found(0.2e-9)),
                                               ({"source_delay_s": 0.7e-9}, Found(None)),
                                               ({"source_delay_s": 0.7e-9}, object())])
def test_aggressor_offset_refuses_a_missing_delay(parameters, found):
    with pytest.raises(MeasurementError):
        bench.aggressor_offset_s(parameters, found)


# MODEL AGAINST TRANSISTORS

MODEL = {"clock_delay_s": 1.2649e-9, "spacing_errors_s": [2e-12, 4.5e-12, -4e-12, -2.5e-12]}


def test_model_instants_add_the_tap_the_phase_and_the_spacing_error():
    found = bench.model_instants(MODEL, 0.25)
    expected = [1.2649e-9 + (tap + 0.25) * UI + MODEL["spacing_errors_s"][tap] for tap in range(4)]
    assert found == pytest.approx(expected, abs=1e-16)
    assert found[0] == pytest.approx(1423.15e-12, abs=0.01e-12)
    assert bench.model_instants(MODEL, -0.4)[3] == pytest.approx(1.2649e-9 + 2.6 * UI - 2.5e-12, abs=1e-16)


@pytest.mark.parametrize("parameters, phase", [({"spacing_errors_s": [0.0] * 4}, 0.0),
                                               ({**MODEL, "spacing_errors_s": [0.0] * 3}, 0.0),
                                               ({**MODEL, "clock_delay_s": "1.26 ns"}, 0.0),
                                               (MODEL, float("nan")), (MODEL, None)])
def test_model_instants_refuse_missing_parameters(parameters, phase):
    with pytest.raises(MeasurementError):
        bench.model_instants(parameters, phase)


def test_instant_differences_are_transistor_less_model():
    model = [1.0e-9, 1.6e-9, 2.2e-9, 2.9e-9]
    transistor = [1.01e-9, 1.59e-9, 2.2e-9, 2.93e-9]
    assert bench.instant_differences(model, transistor) == pytest.approx([10e-12, -10e-12, 0.0, 30e-12], abs=1e-16)
    assert bench.instant_differences(transistor, model) == pytest.approx([-10e-12, 10e-12, 0.0, -30e-12],
                                                                         abs=1e-16)


@pytest.mark.parametrize("model, transistor", [([1e-9] * 3, [1e-9] * 4), ([1e-9] * 4, [1e-9] * 3 + [math.nan])])
def test_instant_differences_need_every_slicer(model, transistor):
    with pytest.raises(MeasurementError):
        bench.instant_differences(model, transistor)


def test_margin_error_is_against_the_transistor_margin():
    assert bench.margin_error_pct(0.40, 0.50) == pytest.approx(20.0, abs=1e-9)
    assert bench.margin_error_pct(0.50, 0.40) == pytest.approx(25.0, abs=1e-9)
    assert bench.margin_error_pct(0.4735, 0.4735) == pytest.approx(0.0, abs=1e-9)
    assert bench.margin_error_pct(0.2, 0.1) == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("model, transistor", [(None, 0.4), (0.4, None), (math.nan, 0.4), (0.4, math.inf),
                                               (0.4, 0.0), (0.4, -0.1), ("0.4", 0.4)])
def test_margin_error_refuses_a_missing_or_empty_margin(model, transistor):
    with pytest.raises(MeasurementError):
        bench.margin_error_pct(model, transistor)


# TRANSMIT ALIGNMENT

def transmit_pad(sent, lead, offset, delay, stop):
    """The victim's bit n crossing mid supply at START + offset + (n + lead) UI + delay, bit 0 leaving at time 0."""
    times = numpy.arange(0.0, stop, STEP)
    moves = [bench.START + offset + (index + lead) * UI + delay for index in range(1, len(sent))]
    rises = [time for time, index in zip(moves, range(1, len(sent))) if sent[index] > sent[index - 1]]
    falls = [time for time, index in zip(moves, range(1, len(sent))) if sent[index] < sent[index - 1]]
    return times, levels(times, rises, falls, VDD * sent[0])


ALIGNMENT_STOP = 120e-9
SENT = bench.sent_stream(bench.prbs_words(30, bench.SEEDS["victim"]))


@pytest.mark.parametrize("lead, offset, delay", [(0, 501e-12, 16e-12), (5, 100e-12, -100e-12), (126, 0.0, 250e-12),
                                                 (40, 600e-12, -300e-12)])
def test_transmit_alignment_known_answer(lead, offset, delay):
    times, pad = transmit_pad(SENT, lead, offset, delay, ALIGNMENT_STOP)
    found, launch = bench.transmit_alignment(times, pad, VDD, SENT, offset, 20e-9, 110e-9)
    assert found == lead
    assert launch == pytest.approx(delay, abs=0.01e-12)


def test_transmit_alignment_refuses_a_wrong_bit():
    sent = list(SENT)
    times, pad = transmit_pad(sent, 3, 200e-12, 10e-12, ALIGNMENT_STOP)
    sent[100] ^= 1
    with pytest.raises(MeasurementError):
        bench.transmit_alignment(times, pad, VDD, sent, 200e-12, 20e-9, 110e-9)


def test_transmit_alignment_refuses_an_inverted_pad_and_a_quiet_one():
    times, pad = transmit_pad(SENT, 3, 200e-12, 10e-12, ALIGNMENT_STOP)
    with pytest.raises(MeasurementError):
        bench.transmit_alignment(times, VDD - pad, VDD, SENT, 200e-12, 20e-9, 110e-9)
    with pytest.raises(MeasurementError):
        bench.transmit_alignment(times, numpy.zeros(times.size), VDD, SENT, 200e-12, 20e-9, 110e-9)
